# core layout: mirrors drawn in other finger widths than their references

## 1. Failure

With the drawn core in every bench, the full-scale gain at ss_cold fell to 18.23 (fs_gain and function rows) and the mean over chop periods to 18.12, while the ±30 mV gain stayed at 19.97 (`signoff sim signoff/bantam.toml chain --corner ss_cold`, extracted core). The schematic gave 19.97 on a full-scale step at the same corner.

## 2. Cause

A scratch run with a constant 60 mV input at ss_cold showed the amplifier output common mode at 1.07 V during amplification on the extracted core, against 0.88 V on the schematic and 0.81 V (VREF_CHOP) as the target. The high output then reached VDD and the amplifier left its loop. The layout script had folded each device by its row's finger limit alone, so the 5 uA reference XMB0 (8/2) was drawn in 4 um fingers and the tail XMT (102/2) in 8.5 um fingers, and the load diode XMB2 (4/4) in one 4 um finger against 5 um fingers in the loads XML1A and XML1B (10/4). The kit's threshold shift at a corner depends on the drawn finger width, so the tail and the fixed loads no longer carried the currents that the schematic gives, and the proportional common-mode loop took up the difference as an output error.

## 3. Fix

Mirrored devices are drawn in fingers of their reference's width (FINGER in layout/core_layout.py): 4 um for the IBC mirrors (4.25 um for the 102 um tail) and 2 um for the VBN1 loads and their diode. With that layout the same scratch run gives a 1.197 V differential output (gain 19.95) at an output common mode of 0.74 V, at ss_cold. DRC and LVS pass (`signoff run signoff/core.toml`).
