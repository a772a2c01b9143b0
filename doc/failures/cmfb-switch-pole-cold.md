# cmfb: switch resistance pole at -40 C

## 1. Failure

At ss_cold the common-mode loops had 16 degrees (cmchop) and 10 degrees (cmaz) of phase margin, with a pole near 0.5 MHz that tt did not show (stability testbench, schematic).

## 2. Cause

The hold switches in the cmfb and the CMC_CHOP and CMC_AZ selector in the core were single standard-threshold NMOS devices passing about 0.8 V. At 1.62 V and -40 C their gate drive is barely above threshold, and their resistance with the 0.5 pF hold capacitors and the common-mode load gates formed the pole.

## 3. Fix

These switches are transmission gates of nfet_01v8_lvt and pfet_01v8_lvt devices.
