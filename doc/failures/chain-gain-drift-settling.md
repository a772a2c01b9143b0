# chain: gain drift read from unequal low-pass settling

## 1. Failure

The first whole `signoff run` (schematic) missed the project row gain_drift at every corner: 0.0155 % at tt, 0.0142 % at ss_cold and 0.0169 % at ff_hot, against 0.01 %. The window bench read 0.58 % between its two gains at ff_hot, against the same limit (row window_gain).

## 2. Cause

The output follows each input step with the overshoot of the second-order low-pass (about 4 %) and then creeps to its final value, within 0.1 % at 34 us and within 0.01 % at about 44 us after the step (window bench waveform, ff_hot). The early gain of the chain bench was read on a +30 mV step held 70 us, and the late one on a step held 40 us, so the two reads carried different settling errors. The window bench read 19 to 29 us after one step and 34 to 44 us after the other.

## 3. Fix

The late +30 mV step of the chain bench is now held 70 us like the early one, so both reads see the same settling and their difference is drift alone. The window bench now holds every step 54 us and reads the last 10 us. The chain reruns (signoff sim, schematic) gave gain_drift 0.0009 % at tt, 0.00007 % at ss_cold and 0.0014 % at ff_hot, and the window rerun at ff_hot gave 0.0031 % (19.975 before the window, 19.974 after).
