# lpf-net: DC gain error from the C1 output switch

## 1. Failure

With wide transmission gates (NMOS 2/0.15, PMOS 4/0.35) between the first integrator output and the floating plate of C1, the DC gain of the low-pass was 1.0026 at tt (scratch transient at +1.2 V and -1.2 V differential input, schematic). The budget for the whole low-pass is 0.4%.

## 2. Cause

The switch opens at the end of LB with its channel charge set by the output level, and the part of that charge that lands on the floating plate changes the integrator state in every period. The error is proportional to the first integrator output, which is proportional to the input at DC, so it acts as a gain error.

## 3. Fix

The switch is now the small gate (NMOS 0.5/0.15, PMOS 1/0.35). The same transient gives 0.9995 at tt. With the final op-amp and network the gain is 0.9992 at tt, 0.9985 at ss_cold and 0.9989 at ff_hot, set mostly by the finite gain of the first op-amp.
