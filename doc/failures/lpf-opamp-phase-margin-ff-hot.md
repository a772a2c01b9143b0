# lpf-opamp: phase margin below 50 degrees at ff_hot

## 1. Failure

With 1.3 pF Miller capacitors, the second op-amp in the LA configuration (unity feedback through C2, about 3.2 pF of load from the 2 pF output load, Cfb and Ce) had 49.1 degrees of phase margin at ff_hot (`signoff sim signoff/bantam.toml lpf_stability --corner ff_hot`, label la2, schematic). The specification's limit is 50 degrees.

## 2. Cause

At ff_hot the first-stage transconductance rises faster than the output pole, and the LA configuration of the second integrator has a feedback factor near 1 with the largest load.

## 3. Fix

The Miller capacitors were raised to 1.8 pF (30 x 30 um MIM). The same run then gives 55.8 degrees for la2. After the network was changed so that the second integrator moves in LA, the lowest margin over tt, ss_cold and ff_hot is 62.5 degrees (lb, ff_hot).
