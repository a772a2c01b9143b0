# Simulation options of the transient benches

## 1. Settings

The transient benches of the whole amplifier set their own solver options on top of the configuration's reltol = 1e-4, as listed below. The noise deck and the small-signal benches keep the defaults, because KLU breaks .noise.

| Bench | Options in the deck | Reason |
|---|---|---|
| offset | `.options klu` | the drift row needs 0.04 uV of resolution at the input, which reltol = 1e-3 does not give |
| chain, window, az_hold, psrr, recovery, recovery_fall, overload | `.options klu reltol=1e-3` | gain, settling and tone figures agree with reltol = 1e-4 well inside their limits |

## 2. Comparison at the typical corner

Each bench was run at tt on the same netlist (the resized core of 2026-12-24, schematic core for chain and offset, extracted core for az_hold and psrr) once with the configuration's options alone (sparse solver, reltol = 1e-4) and once with the deck's options. The runs were made with `signoff sim` and a copy of its run deck with the extra options line, on a machine loaded with up to eight other simulations, so the times compare only roughly.

| Bench, figure | reltol = 1e-4, sparse | deck options | Difference |
|---|---|---|---|
| chain, gain | 19.9895 | 19.9891 | -0.002 % |
| chain, fs_gain | 20.0027 | 20.0015 | -0.006 % |
| chain, gain_late | 19.9897 | 19.9892 | -0.003 % |
| chain, gain_drift_pct | 0.00096 | 0.00019 | both under a tenth of the 0.01 % limit |
| chain, idd_ua | 331.5 | 331.5 | none |
| chain, time points and analysis time | 185,656 in 1147 s | 113,990 in 541 s | 0.47x |
| offset sample 6, vos_uv | 3.244 | 3.244 (KLU) | none, same 79,485 time points |
| offset sample 6, drift_uv_per_ms | 0.046 | 0.046 (KLU) | none; with reltol = 1e-3 it read 0.40 |
| offset sample 6, analysis time | 509 s | 372 s (KLU) | 0.73x |
| az_hold, fs_gain | 19.993 | 19.993 | none |
| az_hold, time points and analysis time | 80,760 in 933 s | 49,218 in 350 s | 0.37x |
| psrr, psrr_db | 100.9 | 102.1 | 1.2 dB at 100 dB, 31 dB above the limit |
| psrr, time points and analysis time | 305,356 in 3009 s | 192,769 in 1396 s | 0.46x |

The recovery figures were compared on the deck that held all three disturbances in three amplifiers before it was split into recovery, recovery_fall and overload (extracted core, merged fingers, 2026-12-24).

| Bench, figure | reltol = 1e-4, sparse | deck options | Difference |
|---|---|---|---|
| recovery_cm_us | 5.859 | 5.859 | none |
| recovery_cm_fall_us | 3.359 | 3.359 | none |
| recovery_overload_us | 3.359 | 3.359 | none |
| time points and analysis time | 57,658 in 3232 s | 35,538 in 1583 s | 0.49x |

With reltol = 1e-3 the held offset wanders by up to 0.3 uV at the input from one read to the next after about 120 us (offset sample 6), which is why the offset bench keeps reltol = 1e-4.

## 3. Merged extraction of the core

Magic extracts each finger of a folded device as a MOSFET of its own, which gives the drawn core 278 devices against 72 in cells/core.spice. `make extract` merges the fingers that share model, width, length and all four nets into one instance with m and mult set to their count (layout/merge_fingers.py). The kit then evaluates the drawn finger width, and its mismatch draw divides by the area of all fingers. Every configuration simulates that netlist. The comparison below was made at tt with the sizes of 2026-12-24 before the mirror fingers were redrawn (doc/failures/core-layout-mirror-fingers.md), with `signoff sim`, once on Magic's netlist and once on the merged one.

| Bench, figure | Magic's netlist | merged | Difference |
|---|---|---|---|
| chain, gain | 19.979 | 19.979 | none |
| chain, fs_gain | 19.984 | 19.984 | none |
| chain, gain_avg | 19.888 | 19.888 | none |
| chain, gain_drift_pct | 0.001496 | 0.001377 | both under a sixth of the 0.01 % limit |
| chain, idd_ua | 392.7 | 392.7 | none |
| chain, time points | 111,847 | 111,742 | -0.1 % |
| chain, analysis time | 925 s | 617 s | 0.67x, with up to ten other runs on the machine |
| offset (nominal), vos_uv | 1.649 | 1.649 | none |
| offset (nominal), drift_uv_per_ms | 0.0186 | 0.0351 | both under a twentieth of the 1 uV/ms limit |
| stability, pm_az, pm_chop, pm_cmfb | 81.73, 101.5, 66.41 deg | the same | none |
| startup, settle_us | 1.00 | 1.00 | none |

A 30 us cut of the offset deck at tt took 90.6 s of analysis on Magic's netlist and 72.1 s on the merged one (0.80x), and 51.5 s with the schematic core, run side by side on the same machine.

## 4. Supply rejection read

The psrr bench reads the tone over two of its periods from 90 us, after the low-pass start-up, and stops at 290 us. The 560 us run of 2026-12-24 at tt (merged extraction, deck options above) gave the figures below from one waveform.

| Read | tone_out_uv | psrr_db |
|---|---|---|
| five periods from 60 us (the former read) | 1.823 | 100.8 |
| two periods from 90 us (the read now) | 1.825 | 100.8 |
| two periods from 260 us | 1.814 | 100.8 |
| three periods from 90 us | 1.820 | 100.8 |
