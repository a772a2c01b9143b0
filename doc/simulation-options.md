# Simulation options of the transient benches

## 1. Settings

The transient benches of the whole amplifier set their own solver options on top of the configuration's reltol = 1e-4, as listed below. The noise deck and the small-signal benches keep the defaults, because KLU breaks .noise.

| Bench | Options in the deck | Reason |
|---|---|---|
| chain, window, az_hold, psrr, recovery, recovery_fall, overload | `.options klu reltol=1e-3` | gain, settling and tone figures agree with reltol = 1e-4 well inside their limits |
| offset | `.options klu` and `set xtrtol=7` (trtol 7), run to 120 us | offset within 0.1 uV of runs at reltol = 1e-5, and the drift over or under the limit as at 1e-5, in the four samples compared; section 5 |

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

With reltol = 1e-3 the held offset wanders by up to 0.3 uV at the input from one read to the next after about 120 us (offset sample 6). The offset bench kept reltol = 1e-4 for that reason until section 5 showed that 1e-4 does the same after about 120 us.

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

The specification reads the tone over five of its periods, so the psrr bench reads it from 60 us, after the low-pass start-up, to 560 us. For a while it read two periods from 90 us and stopped at 290 us, which the table below (the 560 us run of 2026-12-24 at tt, merged extraction, deck options above, one waveform) showed to give the same figure; the five-period read is back because it is the specification's. A rerun of the CI run deck of psrr at tt to 560 us (merged extraction after the mirror fingers were redrawn, with signoff's start-up file) read 110.9 dB over five periods from 60 us and 110.8 dB over two from 90 us, in 1136 s of analysis with seven other runs on the machine.

| Read | tone_out_uv | psrr_db |
|---|---|---|
| five periods from 60 us (the read now) | 1.823 | 100.8 |
| two periods from 90 us | 1.825 | 100.8 |
| two periods from 260 us | 1.814 | 100.8 |
| three periods from 90 us | 1.820 | 100.8 |

## 5. Offset bench

The offset bench reads the offset at 90 to 105 us and 105 to 120 us and fits the drift to the whole chop periods of 90 to 120 us (doc/failures/offset-drift-solver.md). Its solver settings were chosen from the runs below, all on the merged extraction with signoff's start-up file, each cell giving vos_signed_uv and drift_uv_per_ms as the bench reads them now. The 1e-4 column is CI run A of 2026-12-24 (150 us runs, read again with the new windows). The other runs are copies of those run decks with the deck's reltol changed, or `signoff sim signoff/bantam.toml offset` with the deck of each column: 1e-3 to 150 us for tt 1, tt 6 and ss_cold 3 and to 120 us for the rest; 3e-4, 2e-4 and "1e-4, trtol 7" to 120 us; 1e-5 to 150 us for tt 1, tt 6 and ss_cold 3 and to 120 us for ff_hot 7.

ngspice lowers trtol from its default of 7 to 1 for the whole circuit when XSPICE devices are present (its log says "Reducing trtol to 1 for xspice 'A' devices"), which makes the truncation-error control seven times tighter than the default; the d_cosim sequencer is such a device. `set xtrtol=7` in the deck keeps the default ("Override trtol to 7").

| Sample | 1e-3 | 3e-4 | 2e-4 | 1e-4 | 1e-4, trtol 7 | 1e-5 |
|---|---|---|---|---|---|---|
| tt 1 | 4.470, 0.018 |  |  | 4.408, 0.012 | 4.482, 0.002 | 4.472, 0.014 |
| tt 2 | -12.622, 0.407 | -12.493, 0.183 | -12.782, 0.014 | -12.706, 0.034 | -12.934, 0.424 |  |
| tt 3 | -8.846, 0.159 |  |  | -8.855, 0.007 | -8.848, 0.243 |  |
| tt 4 | 1.006, 0.697 | 0.750, 0.045 | 0.735, 0.039 | 0.745, 0.029 | 0.721, 0.082 |  |
| tt 5 | -11.437, 0.433 |  |  | -11.615, 0.018 | -11.643, 0.014 |  |
| tt 6 | -25.924, 0.031 |  |  | -25.757, 0.040 | -25.655, 0.502 | -25.747, 0.099 |
| tt 7 | -9.889, 1.264 | -9.892, 0.190 | -10.031, 0.083 | -9.954, 0.019 | -9.864, 0.133 |  |
| tt 8 | -21.922, 0.113 |  |  | -22.081, 0.058 | -22.051, 0.025 |  |
| ss_cold 2 | 28.649, 0.137 | 27.890, 0.883 | 28.484, 0.118 | 28.250, 0.346 | 28.222, 0.151 |  |
| ss_cold 3 | -11.046, 0.123 | -9.339, 0.064 | -8.620, 0.054 | -8.344, 0.033 | -8.099, 0.043 | -8.083, 0.014 |
| ss_cold 4 |  |  | 37.920, 0.025 | 38.061, 0.205 |  |  |
| ss_cold 5 |  |  | -35.350, 0.282 | -35.321, 0.163 |  |  |
| ff_hot 6 |  | -35.302, 0.048 |  | -35.317, 0.038 |  |  |
| ff_hot 7 |  | -16.087, 0.296 | -16.062, 1.414 | -16.052, 0.760 | -16.069, 1.022 | -16.062, 1.108 |

- reltol = 1e-3 is off by 2.96 uV in the offset of ss_cold sample 3, and the low-pass start-up leaves a numerical ripple of about 0.1 uV in the period means until about 95 us (tt 7 reads 1.26 uV/ms, and 0.02 at 1e-4).
- At 1e-5, ff_hot sample 7 drifts by 1.11 uV/ms: its period means settle slowly through the whole window (-16.075 uV around 89 us to -16.049 uV around 119 us). 2e-4 and "1e-4, trtol 7" read it over the limit too (1.41 and 1.02), while 3e-4 and 1e-4 read it under (0.30 and 0.76). The drift came from a hold node near VSS (doc/failures/cmfb-autozero-level-hot.md), which the autozero loop of cmfb no longer allows.
- "1e-4, trtol 7" reads the offset of the four samples run at 1e-5 within 0.09 uV (tt 6) and every other sample within 0.23 uV of 1e-4 (tt 2). Its drift scatters by up to 0.5 uV/ms (tt 6 reads 0.50 against 0.10 at 1e-5).
- Time points in 120 us: about 42,700 at "1e-4, trtol 7", 54,800 at 2e-4, 50,000 at 3e-4, 64,000 at 1e-4 (trtol 1); the former 150 us runs at 1e-4 held about 80,000.

The bench takes the configuration's reltol = 1e-4 with trtol 7, which costs about 0.53x of a former 150 us run by time points. All these runs shared the machine with up to eleven others, so their analysis times compare only roughly (288 to 314 s for the eight tt runs at "1e-4, trtol 7" with six runs on the machine).

With the delayed output reset (doc/failures/psrr-mismatch-reset-order.md), four decks of the bench were rerun at reltol = 1e-5 with signoff's start-up file, 2026-12-25: three of run F and sample 32 of `make mismatch` (run M), the one sample of those 32 whose drift read over the limit. The offsets agree within 0.43 uV, and the drift scatters as above, by up to 1.27 uV/ms.

| Deck | "1e-4, trtol 7": offset (uV), drift (uV/ms), time points | 1e-5: offset (uV), drift (uV/ms), time points |
|---|---|---|
| tt sample 1 (run F) | 6.98, 0.0063, 43,826 | 6.972, 0.0547, 71,779 |
| ss_cold sample 5 (run F) | 53.16, 0.162, 44,434 | 53.59, 0.0354, 73,596 |
| ff_hot sample 4 (run F) | -23.78, 0.192, 43,848 | -23.82, 0.0001, 70,448 |
| ff_hot sample 32 (run M) | -13.69, 1.294, 43,775 | -13.71, 0.0199, 69,957 |

At 1e-5 a run takes about 1.6x the time points and 1.4x the analysis time with eight runs on the machine.

The same trtol 7 was tried on two benches at reltol = 1e-3 and not taken: the chain at tt read gain 19.9837 against 19.9859, gain_drift_pct 0.0024 against 0.0011 and idd 398.9 against 400.6 uA with 0.72x the time points, and psrr at tt read 91.18 dB against 110.9 dB.

Device bypass (`.options bypass=1`) was also tried, and not taken: on a 20 us cut of the offset deck at tt sample 1, run without signoff's start-up file, it cut the analysis time to 0.59x but let the held output move by 0.05 uV inside the autozero window, where it is flat without it, and on the psrr deck at tt (560 us, reltol = 1e-3) it read 74.6 dB against 110.9 dB without it.
