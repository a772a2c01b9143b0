# core: input pair in triode at 125 C

## 1. Failure

At ff_hot (ff, 1.98 V, 125 C) the open-loop gain of the core was 63 dB at rest and the differential loop crossed 0 dB at 0.29 MHz instead of 1.2 MHz (stability testbench and a scratch full-swing run, schematic).

## 2. Cause

The first-stage outputs N1A and N1B sit at the gate-source voltage of the second-stage input devices. With standard-threshold devices that was 0.67 V, while the input pair's sources sat at 0.72 V (gates at 0.45 V), so the input pair had 57 mV of source-drain voltage.

## 3. Fix

The second-stage input devices, their bias diode and the PMOS-gate current sinks are nfet_01v8_lvt, W/L = 16/2, which lowers N1A and N1B to 0.42 V at ff_hot. The input pair was lengthened from 0.5 um to 1 um, which raises its sources and cuts its output conductance. The input pair now keeps at least 0.34 V of source-drain voltage at every corner, and the open-loop gain at full-scale swing is 95 dB at ff_hot and 103 dB at tt and ss_cold (scratch full-swing runs, schematic).
