# refs: VREF_AZ collapsed after a falling input common mode

## 1. Failure

A 1.2 V to 0 V step of the input common mode (recovery bench, third amplifier, step at 60 to 61 us) took both virtual-ground nodes to -0.56 V at ss_cold and -0.42 V at ff_hot. At the next reset VREF_AZ fell to -0.05 V and left VG 0.53 V below its level at release. VREF_AZ then needed two more half-periods and overshot to 0.71 V. The table below gives VG against VREF_AZ at the end of the three resets after the step (signoff sim of the recovery bench, 2026-12-24, schematic).

| Corner | VREF_AZ | First reset | Second reset | Third reset | VREF_AZ range | recovery_cm_fall_us |
|---------|---------|-------------|--------------|-------------|---------------|---------------------|
| ss_cold | 0.484 V | -531 mV | -286 mV | -14 mV | -0.05 to 0.71 V | 3.36 |
| ff_hot | 0.432 V | -438 mV | -115 mV | -39 mV | -0.02 to 0.61 V | 5.86 |

The amplifier output stayed within 0.1% at ss_cold, because the input pair still worked with its gates near 0 V. At ff_hot the sample after the first reset was 16% low. Both figures met the 10 us row, so the case cost a half-period of output at ff_hot and disturbed every user of VREF_AZ for 5 us.

## 2. Cause

The VREF_AZ follower sank through its NMOS output stage but sourced only the 10 uA of its PMOS current sources. Returning about 46 pC to the two 22 pF nodes within the 234 ns reset needs some 200 uA. The 40 pF of decoupling shared its charge with VG instead, and the loop then slewed back on 10 uA.

## 3. Fix

The four PMOS current sources were replaced by an NMOS source follower of eight nfet_01v8_lvt units (W/L = 10/0.5 each) from VDD to VREF_AZ. Its gate is biased by a replica: one PMOS bias unit (2.5 uA) through one follower unit into twice the setting resistor, so the gate sits one VGS above a copy of 0.45 V, and a 2 pF MIM holds it. The follower carries 20 uA at rest, which the NMOS output stage sinks through the loop, and it sources some milliamperes as soon as VREF_AZ falls. The current of refs rose from 39.2 uA to 54.7 uA at tt (refs_check.sp).

## 4. Results

The table below gives the same case after the fix (signoff sim of the recovery bench at ss_cold and ff_hot, 2026-12-24, schematic).

| Corner | First reset | Second reset | Third reset | VREF_AZ range | recovery_cm_fall_us | recovery_cm_us |
|---------|-------------|--------------|-------------|---------------|---------------------|----------------|
| ss_cold | -35 mV | -2 mV | 0 mV | 0.34 to 0.50 V | 3.36 | 5.86 (8.36 before) |
| ff_hot | -18 mV | 0 mV | 0 mV | 0.27 to 0.45 V | 3.36 | 0 |

The loop gain of the follower fell to 20 to 42 at DC, because the source follower loads the output, and its phase margin is 97.9 degrees or more at tt, ss_cold and ff_hot, unloaded and with 44 pF behind 500 Ohm (benches/refs_stability.sp). The output impedance is 42 Ohm at DC at tt, against 72 Ohm before. In tests/cases/refs_check.sp a 44 pF node at -0.64 V, returned in one 234 ns reset, is left 12 mV (tt) to 19 mV (ff_hot) short of VREF_AZ. With four follower units (10 uA at rest) it was left 37 to 52 mV short, and with the old stage 553 mV short at tt.
