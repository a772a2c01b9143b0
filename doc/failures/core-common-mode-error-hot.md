# core: output common-mode error at 125 C and 1.62 V

## 1. Failure

At ff (1.62 V, 125 C) the chop outputs sat 57 mV below VREF_CHOP, and the full-scale swing reached down to 0.15 V (stability testbench operating point and a scratch full-swing run, schematic). The autozero outputs were off by up to 72 mV.

## 2. Cause

The common-mode loops are proportional, so their static error is the current that the common-mode loads must absorb divided by the transconductance of the degenerated error pair. The first-stage tail was a 1 um PMOS whose source-drain voltage runs from 0.42 V (ss_cold) to 1.23 V (ff_hot). Its current moved by several microamperes against the fixed NMOS loads, and the loop had to take up the difference.

## 3. Fix

The tail and every PMOS bias mirror in the core are 2 um long, and the tail width was set for 30 uA at tt. The tail current now varies by about 1% over the corners, and the chop output common mode stays within 34 mV of VREF_CHOP at every corner checked (tt, ss_cold, ff_hot, and ff and ss at 1.62 V and 125 C). The autozero loop's degeneration was halved to 20 kOhm, which leaves its phase margin above 56 degrees.
