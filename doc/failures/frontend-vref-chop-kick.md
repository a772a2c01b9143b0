# frontend: output reset kicks VREF_CHOP

## 1. Failure

With AMPP and AMPN each reset to VREF_CHOP through its own LVT gate, VREF_CHOP dipped by 44 mV at tt and 57 mV at ss, 1.62 V, -40 C at the start of each reset (schematic, network with refs, clock driver and ideal op-amp, 60 mV input).

## 2. Cause

At full scale the outputs sit 0.6 V below and above VDD/2, with 2.5 pF each. The NMOS of one gate and the PMOS of the other carry the two halves of the charge at different speeds, so the reference first absorbs the difference. Its 10 pF of decoupling and 200 kOhm divider take microseconds to recover.

## 3. Fix

A bridge gate between AMPP and AMPN carries the differential charge. The gates to VREF_CHOP were reduced to 1/0.15 and 1/0.35 and now carry only the common-mode residue. The dip fell to 5.7 mV at tt and 6.2 mV at ss, -40 C (tests/cases/frontend_check.sp, vref_chop_kick_mv), and the VREF_AZ disturbance fell from 15.7 mV to 7.7 mV at tt.
