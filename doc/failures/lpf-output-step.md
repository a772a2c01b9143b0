# lpf-net: output dip at the start of LB

## 1. Failure

In the first netlist the second integrator took the first integrator output through a branch that was live in LB, while its damping and input branches delivered their charge at the start of LB. The low-pass output then dipped by 0.29 V on a 1.2 V differential output at the start of every LB and recovered after about 300 ns. Averaged over a half-period, the output was 1.9% below its settled value (tt, schematic, scratch transient of lpf_net with two lpf_opamp instances).

## 2. Cause

The first integrator stores its op-amp offset by running at unity gain in LA, so its output starts each LB at VDD/2 and needs about 150 ns to reach its value. The charge through Cc followed that output, while the charge through Ce and Cd arrived at once, and the second op-amp followed the difference. A slow switch on Ce and Cd only moved the error from -1.9% to -1.0% at tt and to +1.0% at ss_cold.

## 3. Fix

The second integrator now moves only in LA. Cc samples the first integrator output at the end of LB and is emptied into the summing node in LA, and Ce and Cd are emptied in LB and placed between their source and the summing node in LA. The output stays flat from cycle 15 of one half-period to cycle 9 of the next, including LB.

## 4. Remaining behaviour

A step remains at the start of LA, when Cfb and Ce connect to the outputs (about 0.23 V for 0.1 us, settled by cycle 14). The held read is taken in cycles 0 to 9 of a half-period. The mean over whole chop periods is held by the project row gain_avg (doc/failures/lpf-average-gain.md).
