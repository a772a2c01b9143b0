# core: folded wideband noise over the limit at 125 C

## 1. Failure

The noise estimate read 146.3 nV/rtHz at ff_hot, 116.3 at tt and 112.3 at ss_cold against at most 120, with 134.3 nV/rtHz of it in the folded op-amp term at ff_hot (`signoff run`, schematic).

## 2. Cause

Three causes were found with per-device noise totals from .noise between 100 kHz and 1 GHz at ff_hot (scratch runs of the noise deck with `print all` of the integrated noise).

- The noise deck held the virtual ground through 1 GOhm. At 125 C the junction leakage pulled the op-amp inputs 0.25 V below VREF_AZ and put the input pair in triode (0.13 V of source-drain voltage), which lowered its gm. In operation the reset returns the virtual ground to VREF_AZ every half-period.
- The first-stage loads, W/L = 3/2 and 4/2, carried 49% of the folded variance, thermal and 1/f alike, against 11% for the input pair.
- Half of the remaining variance lay in a peak near 50 MHz, led by the second-stage input devices and the GN diode. The GN mirror pole sat near the output-stage loop, and the 0.45 pF inner Miller capacitor left that loop lightly damped.

## 3. Fix

- The deck holds the virtual ground through 100 MOhm, whose corner is near 70 Hz.
- The input pair and its tail are doubled (80/1 at 30 uA each), and so are the outer Miller capacitors (2.4 pF), so the kT/C of the folded op-amp noise halves at the same bandwidth.
- The fixed loads are 10/4 at 25 uA, long for low gm and low 1/f. The common-mode loads keep their small 4/2 gate (see core-cm-loop-load-gate.md).
- The GN branch runs at 10 uA with a 12/0.5 diode, and the inner Miller capacitor is 1.35 pF.

The estimate then reads 80.1 nV/rtHz at tt, 73.2 at ss_cold and 94.4 at ff_hot, before the low-pass term is added (`signoff sim` of the noise bench, schematic core). The supply current rises from 305 to 332 uA at tt (chain bench).
