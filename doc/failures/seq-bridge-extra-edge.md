# seq: extra clock edges through the input bridge

## 1. Failure

In the first whole-chain run (chain bench, tt, schematic) the low-pass update moved one clock cycle earlier in six of about one hundred half-periods. The half-period had become 15 cycles long, so the sequencer had counted one clock edge twice.

## 2. Cause

The adc_bridge in front of the sequencer had a band between in_low and in_high in which its output is unknown. When a time point of the analog solver fell inside that band, the logic saw 0, then X, then 1, and Verilog counts both 0 to X and X to 1 as a rising edge.

## 3. Fix

The bridge now has one threshold at VDD/2 (cells/bantam.spice), so a clock edge reaches the logic as exactly one transition. A 25 us rerun gave four half-periods of exactly 2.5 us between low-pass updates.
