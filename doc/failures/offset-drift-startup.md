# offset: drift read on the low-pass start-up

## 1. Failure

The first whole `signoff run` (schematic, 8 samples a corner) missed the project row offset_drift in most samples, up to 23.07 uV/ms at ss_cold, with reads at 60 to 80 us and 100 to 120 us.

## 2. Cause

After the first autozero window the output swings by several mV input-referred while the low-pass starts up, and it settles within 0.01 uV only at about 90 us (ss_cold sample 4, saved waveform of that run). The first read still held the tail of that start-up.

## 3. Fix

The offset bench now runs to 150 us and reads at 90 to 110 us and 130 to 150 us. The rerun (signoff sim, 8 samples a corner) gave at most 0.50 uV/ms in 23 of 24 samples. tt sample 6 still reads 5.36 uV/ms and stays listed in signoff/pending until its cause is found.
