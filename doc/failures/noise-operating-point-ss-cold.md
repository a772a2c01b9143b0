# noise bench: operating point not found at ss_cold

## 1. Failure

With the core drawn in mirror image (doc/failures/core-layout-clock-coupling.md), the noise bench gave no value at ss_cold in `.ci/run` at commit 3a90ae6. ngspice reported that dynamic gmin stepping, true gmin stepping and source stepping had failed, and then that the transient operating point failed with too small a time step. The model's two benches failed at the same corner, because their block run "loop" is built from the noise deck. The noise bench passed at tt and ff_hot, and every transient bench passed at every corner.

## 2. Cause

The deck holds three networks: the closed loop in PH1, a second core with its buffers off that reads the capacitance at the virtual ground, and the low-pass held in LA. Copies of the deck run at ss_cold with signoff's ngspice settings (ngbehavior=hsa) found the operating point of each network alone and of any two together. Only the three together failed. The second network is an open-loop op-amp, whose high gain makes Newton's steps poor. Capacitors play no part in an operating point, and the new extraction differs from the former one at DC only in the source and drain order of side B's fingers and in their junction areas, so the deck was already close to the default limit of 100 Newton iterations. Why the new netlist crosses it was not traced further.

## 3. Fix

The deck sets `.options itl1=500`. The operating point of the three networks is then found directly, in 14 s of analysis at ss_cold against 160 to 200 s for the failed attempts. The limit changes only how long Newton may iterate, not the solution: at tt and ff_hot the bench reads the same figures as before (95.92 and 117.7 nV/rtHz), and at ss_cold it reads 78.48 nV/rtHz (`signoff sim signoff/bantam.toml noise --corner tt,ss_cold,ff_hot`). The model's dynamic range at ss_cold reads 74.62 dB (`signoff sim signoff/bantam.toml model_dr --corner ss_cold`).
