# lpf-opamp: stable state with outputs at VSS

## 1. Failure

The first version of lpf_opamp set its first-stage PMOS load current from CMS through an NMOS copy and a PMOS mirror, with an NMOS (nfet_01v8_lvt) input pair. Its operating point at ss_cold (plain ngspice .op of the op-amp at unity gain, schematic) came out with both outputs and both inputs near VSS, the tail at about 0 V and CMS at 0.1 mV. In that state the input pair is off, the loads carry no current, the output PMOS devices are off and the common-mode loop has no gain, so the state holds. The integrators of the low-pass put the op-amp at unity gain in LA, so the same state can be reached in operation.

## 2. Cause

Every path from CMS to the outputs went through the first stage, whose current needs the input pair to conduct. With the inputs tied to the outputs, a low output turns the pair off and removes the only pull-up.

## 3. Fix

The first stage now has diode loads with a cross-coupled pair at 0.85 of the diode width, which sets its own common mode, and two bleed sinks of about 0.6 uA keep the loads conducting when the pair is off. CMS drives only the output sinks, so the common-mode loop is one stage and a low output lowers CMS, turns the sinks off and lets the output PMOS devices pull up. An operating point of lpf_amp at unity gain, with CMS driven from an ideal common-mode loop, then gives outputs at 0.809 V (ss_cold), 0.900 V (tt) and 0.992 V (ff_hot), and with the switched-capacitor loop the outputs start at VDD instead of VSS (plain ngspice .op, schematic).
