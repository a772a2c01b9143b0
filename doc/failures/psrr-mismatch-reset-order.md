# frontend: output reset opening before the feedback reset

## 1. Failure

`make mismatch` at commit a393489 gave a supply rejection of 68.0 dB for ss_cold sample 1, against the specification's 70 dB; sample 2 gave 74.23 dB, and both ff_hot samples more than 96 dB (`signoff sim mismatch/mismatch.toml psrr --corner ss_cold,ff_hot --samples 2 -j 5`, 2026-12-25, extracted core, other blocks schematic). The output record held a clean 10 kHz tone of about 80 uV on an output offset of -0.9 mV, so the rejection was lost at the tone, not to a glitch or a drift.

## 2. Cause

The offset bench of the same two samples at ss_cold, run at 1.62 V and at 1.66 V (`signoff sim mismatch/mismatch.toml offset --corner ss_cold --samples 2 --at vdd=1.62,1.66`), gave -45.29 and -28.78 uV for sample 1, 0.41 uV per mV of supply, which is the 68 dB. Copies of that deck in which one block at a time ran from a fixed 1.62 V while VDD was 1.66 V left the sensitivity unchanged for every block but the clock driver, and within the clock driver for every pair but RST. Driving only the output reset switches from a 1.62 V-swing copy of RST moved sample 1 by 26 uV, most of the supply term.

RST drives the VG and CF reset switches (nfet_01v8, sources at VREF_AZ = 0.45 V) and the output reset switches (LVT gates at VREF_CHOP, mid-supply) from one edge. On the falling edge the LVT bridge stops conducting first, while CF is still held at VREF_AZ, so the differential step of its channel charge lands on AMPP and AMPN and Cf stores it. Once the buffers take over, the loop restores the charge on VG and CF, not the output, so that step stays as offset, and its size follows the gate swing and so the supply. The mismatch samples make the step differential.

## 3. Fix

The output reset switches now run from a delayed copy of RST and RSTB, made by four inverters in the frontend. Their first gate starts to move 0.13 ns (ff, 125 C) to 0.32 ns (ss, -40 C) after RST has fallen to 10% of VDD (the clkdrv pair on 150 fF, tt, ss_cold and ff_hot). The buffers take over a clock later, so the delay costs nothing. The output step now falls on a network whose VG and CF nodes float, and the loop overwrites it.

The same runs after the change, first attempt:

| Run (ss_cold, extracted core, other blocks schematic) | Sample 1 | Sample 2 |
|---|---|---|
| offset at 1.62 V, before | -45.29 uV | 27.92 uV |
| offset at 1.66 V, before | -28.78 uV | 25.49 uV |
| offset at 1.62 V, after | -14.19 uV | 27.59 uV |
| offset at 1.66 V, after | -13.10 uV | 19.25 uV |
| psrr with mismatch, before | 68.0 dB | 74.23 dB |
| psrr with mismatch, after | 89.25 dB | 77.3 dB |

The psrr figures come from `signoff sim mismatch/mismatch.toml psrr --corner ss_cold --samples 2 -j 2`, 2026-12-25. What is left of the supply term in sample 2 is the mismatch of the VG and CF switches' own charge, which the dummies cancel only as far as the devices match.
