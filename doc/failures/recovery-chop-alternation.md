# recovery: a settled chopped output read as unsettled

## 1. Failure

With the drawn core in the benches, the recovery bench at tt stopped with "waveform has not settled by the end of the run". The amplifier output alternated by about 2.7 mV between chop halves (-0.598 and -0.601 V on a -0.6 V output), which is over the 0.1 % band (`signoff sim signoff/bantam.toml recovery --corner tt`, extracted core).

## 2. Cause

A scratch run at tt with zero input read ±1.1 mV at the amplifier output on the extracted core, with the sign of the chop half, and 0.005 mV on the schematic. The charge that the drawn switches inject differs slightly between the halves, and the residual offset it leaves (about 55 uV at the input) is chopped. The low-pass removes it (the offset bench reads 1.65 uV at tt), but the settling measure held every read against the single last read.

## 3. Fix

`measure.py settle --phases 2` holds each read against the last read of its own chop phase, so the periodic steady state of a chopped output counts as settled, and a disturbance in either phase still counts (tests in tests/test_measure.py). The recovery benches pass at ss_cold and ff_hot with 8.36 us at worst (`.ci/run`, 2026-12-24).
