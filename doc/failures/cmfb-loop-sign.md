# cmfb: common-mode loop of the wrong sign

## 1. Failure

With the first cut of the cmfb, both amplifier outputs of the core sat at VDD in a static P1 operating point at tt (schematic, ngspice .op). The common-mode error amplifier drove CMC_CHOP up as the output common mode rose.

## 2. Cause

Each second stage of the core is non-inverting (its input device feeds a PMOS mirror), and the output stage inverts, so N1A to AMPP inverts. More current in the common-mode loads lowers N1A and N1B and so raises the outputs. The loop needs CMC_CHOP and CMC_AZ to fall when the sensed common mode rises.

## 3. Fix

The chop loop mirrors the current of its reference-side device into the CMC_CHOP diode, and the autozero loop takes CMC_AZ from the drain of its sense-side PMOS. The stability testbench measures both loops (cmchop, cmaz).
