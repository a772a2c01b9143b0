# psrr: tone window rejected at the last time point

## 1. Failure

The first whole `signoff run` gave no psrr figure at tt and ss_cold. measure.py stopped with "tone window 6e-05:0.00056 lies outside the run", although both runs ended at exactly 560 us.

## 2. Cause

The end of the window, 60 us plus five periods of 10 kHz, came out one rounding step above 560e-6 in floating point, and the check compared that end with the last time point.

## 3. Fix

The check now tests the sampling grid that the DFT reads, whose last point lies one sample inside the window. A unit test reads a tone from a run that ends exactly at the window end, and another one fails a run that ends 10 us short. The saved waveforms of that run, read again with the fix, gave 117.8 dB at tt and 115.7 dB at ss_cold (schematic, no mismatch).
