# frontend: incomplete reset at ss, -40 C

## 1. Failure

The first cut used 1/0.15 NMOS switches for the virtual-ground reset and 1/0.15 and 2/0.35 LVT gates for the output reset. At ss, 1.62 V, -40 C with the common mode at 0.81 V, the gain of the capacitor network with an ideal op-amp was 20.027 instead of 19.996. At the end of the reset, 44 uV of differential voltage was left on the virtual-ground nodes and about 1 mV on the outputs (schematic, scratch transient of the network, clock driver and ideal op-amp). At tt the same run gave 19.996.

## 2. Cause

When INZ returns the P outer plate to INN at the start of the reset, up to 55 mV of differential step lands on 22 pF per side. With the body effect at 0.45 V, the 1 um switch was near 2 kOhm at ss, -40 C and settled only about 7 time constants in the 312 ns reset. The output gates were weaker still at mid-supply, where the final value of the reset lies.

## 3. Fix

The virtual-ground switches are now 3/0.15 with 1.5/0.15 dummies. A bridge gate of 8/0.15 and 8/0.35 LVT devices now shorts AMPP to AMPN during RST. The small gates to VREF_CHOP only set the common mode. The gain is then 19.996 at tt, ss, -40 C and ff, 125 C at mid-supply (tests/cases/frontend_check.sp with each header). The 20 uV offset budget for the reset still holds. Eight tt_mm draws (seeds 1 to 8, zero input, ideal op-amp) gave between -1.9 uV and 3.3 uV input-referred.
