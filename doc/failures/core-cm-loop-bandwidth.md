# core: common-mode loop faster than the differential loop

## 1. Failure

With 0.4 pF outer Miller capacitors the differential loop had 141 degrees of phase margin, but the chop common-mode loop crossed 0 dB near 30 MHz with 31 degrees (stability testbench, tt, schematic).

## 2. Cause

The differential loop closes through Cf with a feedback factor of about 1/22, while the common-mode loops sense the outputs directly. The common-mode loop gain is therefore about 22 times the differential one and reaches the output and second-stage poles.

A first measurement that broke the loop at CMC_CHOP gave a negative return ratio. The output common mode also returns through Cf to the virtual ground and through the input pair's tail to N1A and N1B, a positive path with a gain of several hundred, so only the sum of both paths is the loop that matters.

## 3. Fix

The outer Miller capacitors are 1.2 pF per output, which sets the op-amp near 25 MHz of unity gain, and the cmfb error pairs are degenerated (40 kOhm in the chop loop, 20 kOhm in the autozero loop). The stability testbench breaks every loop at the op-amp outputs and injects common mode there for the cmchop and cmaz labels.
