# frontend: output reset opening before the feedback reset

## 1. Failure

`make mismatch` at commit a393489 gave a supply rejection of 68.0 dB for ss_cold sample 1, against the specification's 70 dB; sample 2 gave 74.23 dB, and both ff_hot samples more than 96 dB (`signoff sim mismatch/mismatch.toml psrr --corner ss_cold,ff_hot --samples 2 -j 5`, 2026-12-25, extracted core, other blocks schematic). The output record held a clean 10 kHz tone of about 80 uV on an output offset of -0.9 mV, so the rejection was lost at the tone, not to a glitch or a drift.

## 2. Cause

The offset bench of the same two samples at ss_cold, run at 1.62 V and at 1.66 V (`signoff sim mismatch/mismatch.toml offset --corner ss_cold --samples 2 --at vdd=1.62,1.66`), gave -45.29 and -28.78 uV for sample 1, 0.41 uV per mV of supply, which is the 68 dB. Copies of that deck in which one block at a time ran from a fixed 1.62 V while VDD was 1.66 V left the sensitivity unchanged for every block but the clock driver, and within the clock driver for every pair but RST. Driving only the output reset switches from a 1.62 V-swing copy of RST moved sample 1 by 26 uV, most of the supply term.

RST drives the VG and CF reset switches (nfet_01v8, sources at VREF_AZ = 0.45 V) and the output reset switches (LVT gates at VREF_CHOP, mid-supply) from one edge. By their thresholds, on the falling edge the LVT bridge stops conducting first, while CF is still held at VREF_AZ, so the differential step of its channel charge lands on AMPP and AMPN and Cf stores it. Once the buffers take over, the loop restores the charge on VG and CF, not the output, so that step stays as offset, and its size follows the gate swing and so the supply. The mismatch samples make the step differential.

## 3. Fix

The output reset switches now run from a delayed copy of RST and RSTB, made by four inverters in the frontend. Their first gate starts to move 0.13 ns (ff, 125 C) to 0.28 ns (ss, -40 C) after RST has fallen to 10% of VDD (the clkdrv pair on 150 fF, tt, ss_cold and ff_hot). The buffers take over a clock later, so the delay costs nothing. The output step now falls on a network whose VG and CF nodes float, and the loop overwrites it.

The same runs after the change, first attempt:

| Run (ss_cold, extracted core, other blocks schematic) | Sample 1 | Sample 2 |
|---|---|---|
| offset at 1.62 V, before | -45.29 uV | 27.92 uV |
| offset at 1.66 V, before | -28.78 uV | 25.49 uV |
| offset at 1.62 V, after | -14.19 uV | 27.59 uV |
| offset at 1.66 V, after | -13.10 uV | 19.25 uV |
| psrr with mismatch, before | 68.0 dB | 74.23 dB |
| psrr with mismatch, after | 89.25 dB | 77.3 dB |

`make mismatch` at commit 9f6a154 (doc/mismatch.md), against the same target at a393489, gave the figures below.

| make mismatch | Before | After |
|---|---|---|
| psrr with mismatch, ss_cold samples 1 and 2 | 68.0, 74.23 dB | 89.25, 77.3 dB |
| psrr with mismatch, ff_hot samples 1 and 2 | 103.7, 96.29 dB | 104.3, 93.79 dB |
| offset, 32 samples at ff_hot: mean and sigma of the signed offset | -12.6, 10.07 uV | -10.77, 10.71 uV |
| offset, 32 samples at ff_hot: worst | 35.88 uV | 28.72 uV |
| offset drift, 32 samples at ff_hot: worst | 0.8122 uV/ms | 1.294 uV/ms (sample 32, signoff/pending) |

The psrr figures of the first table come from `signoff sim mismatch/mismatch.toml psrr --corner ss_cold --samples 2 -j 2`, 2026-12-25. What is left of the supply term in sample 2 is the mismatch of the VG and CF switches' own charge, which the dummies cancel only as far as the devices match.

## 4. A resistive delay, tried and not taken

A delay of two resistors alone was tried in place of the inverters, to save the simulation time of sixteen devices that switch: xhigh_po of 330 kOhm into RSTO and 180 kOhm into RSTOB at tt, with the switches' own gates as the capacitance. It delays the output switches about as far (their gates move by 10 % of VDD 0.3 ns after RST has fallen to 10 % at ss_cold and at ff_hot, against 0.28 and 0.13 ns for the inverters), and the offset deck of tt sample 1 ran with 42,426 time points in 196.9 s, against 43,826 in 207.7 s for the inverters and 42,247 in 188.3 s before the change (the three run side by side with signoff's start-up file). But the N and P gates of each switch then reach mid-supply about 1 ns apart (2.1 and 1.1 ns at ss_cold), so the two halves of each transmission gate no longer open together, which is the one difference in kind from the inverters. The same psrr run with mismatch at ss_cold read 72.78 dB (sample 2) and 77.87 dB (sample 1) against 77.3 and 89.25 dB for the inverters, and the offset bench gave -2.701 and -21.71 uV at 1.62 V, -9.465 and -15.02 uV at 1.66 V (`signoff sim mismatch/mismatch.toml psrr --corner ss_cold --samples 2 -j 2` and the offset run of section 2, 2026-12-25). The inverters stay.

