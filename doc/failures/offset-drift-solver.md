# offset: drift read from the solver's floor

## 1. Failure

`.ci/run` of 2026-12-24 (extracted core, offset bench at reltol = 1e-4, reads at 90 to 110 us and 130 to 150 us) missed the project row offset_drift in five of 24 samples, worst 3.21 uV/ms at ss_cold sample 3. In the five samples read (tt 1, 2 and 6, ss_cold 3, ff_hot 7) the held output was flat to a few thousandths of a uV (input-referred) from about 95 us to 120 us, and then moved by 0.03 to 0.13 uV within one or two chop periods and wandered on.

## 2. Cause

The solver, not the circuit. The run decks of tt samples 1 and 6 and ss_cold sample 3 were run again as they are, with the start-up file that signoff writes, once with reltol = 1e-3 and once with 1e-5 (150 us each):

| Sample | reltol | vos_signed_uv, reads of 90 to 105 and 105 to 120 us | largest move of a period's mean after 120 us, against 90 to 120 us | drift over whole periods, 90 to 150 us |
|---|---|---|---|---|
| tt 1 | 1e-4 | 4.408 | 0.003 uV | 0.053 uV/ms |
| tt 1 | 1e-3 | 4.470 | 0.028 uV | 0.092 uV/ms |
| tt 1 | 1e-5 | 4.472 | 0.002 uV | -0.042 uV/ms |
| tt 6 | 1e-4 | -25.757 | 0.034 uV | 0.736 uV/ms |
| tt 6 | 1e-3 | -25.924 | 0.051 uV | -0.364 uV/ms |
| tt 6 | 1e-5 | -25.747 | 0.010 uV | 0.175 uV/ms |
| ss_cold 3 | 1e-4 | -8.344 | 0.150 uV | 3.252 uV/ms |
| ss_cold 3 | 1e-3 | -11.046 | 0.020 uV | 0.309 uV/ms |
| ss_cold 3 | 1e-5 | -8.083 | 0.002 uV | -0.009 uV/ms |

At 1e-5 the period means move by at most 0.01 uV (tt sample 6, a slow settling of that size), so nothing in the circuit drifts by more than that in 60 us. At 1e-4 and 1e-3 the period means stay within 0.009 uV of each other from 90 to 120 us. In the CI run at 1e-4 the pattern of time steps repeats from one chop period to the next until 120 us and changes from period to period after it (ss_cold sample 3), and the held output moves with it. Why the pattern changes there is not known; 2^-13 s = 122.07 us, where the resolution of the simulated time halves, is near.

A fit over single half-periods also turned the alternation between the two chop halves (0.04 uV at 1e-5, 0.2 uV at 1e-3) into a slope.

## 3. Fix

The offset bench runs to 120 us and reads at 90 to 105 us and 105 to 120 us, after READY, where the steps still repeat. `measure.py offset` fits the drift to the means of whole chop periods (`period_slope`, with tests in tests/test_measure.py). Over 90 to 120 us the three samples above read at most 0.13 uV/ms in magnitude at any of the three tolerances.

The bench runs at the configuration's reltol = 1e-4 with trtol kept at ngspice's default of 7 (`set xtrtol=7`), chosen in doc/simulation-options.md, section 5. That comparison also found a drift that is not numerical: at 1e-5, ff_hot sample 7 settles slowly through the whole read and drifts by 1.11 uV/ms from 90 to 120 us, and the bench reads it as 1.02. Its cause was the autozero level at ff and 125 C, which left one hold node a few millivolts above VSS, where its switch leaks (doc/failures/cmfb-autozero-level-hot.md). With the autozero loop of cmfb fixed, the same deck drifts by 0.045 uV/ms.
