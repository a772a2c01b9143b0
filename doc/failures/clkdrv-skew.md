# clkdrv: complement skew at ss, -40 C

## 1. Failure

The first cut of the pair driver had equal 1/0.15 and 2.4/0.15 devices in the input inverter and the always-on transmission gate, and 3/0.15 and 7/0.15 output devices. The true output crossed up to 104 ps after its complement on the 200 fF INZ and INS lines at ss, 1.62 V, -40 C, and 66 ps at tt (schematic, clkdrv scratch transient, 1 ns input edges).

## 2. Cause

The true path (inverter, gate, inverter) was slower than the complement path (three inverters), most of all on the rising output, where the 7 um PMOS drove against a 3 um NMOS on the other side.

## 3. Fix

The input inverter and the gate of the true path were widened to 1.5/0.15 and 4.5/0.15, and the output PMOS to 8/0.15. The worst skew over all pairs is now 45 ps at tt, 42 ps at ss, -40 C and 40 ps at ff, 125 C (tests/cases/clkdrv_check.sp, clk_skew_ps). With the real gate loads of the network, INS and INSB cross within 67 ps over the input range (tests/cases/frontend_check.sp, ins_skew_ps).
