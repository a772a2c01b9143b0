# refs: VREF_CHOP pumped by its switched loads

## 1. Failure

VREF_CHOP was made as VDD/2 by a 400 kOhm + 400 kOhm res_high_po divider with 5 pF to each rail, a source of about 200 kOhm. In the first simulation of the whole amplifier it drifted well above VDD/2, and the output common mode of the amplifier drifted with it. VREF_AZ, a source follower with 10 pF that sinks only its 5 uA bias, took spikes of up to 15 mV at each reset.

The table below gives the drift in the chain bench, run as a standalone ngspice deck for 40 us (schematic, with the other cells as they stood at the time of the run, averages over 35 to 40 us).

| Corner  | VREF_CHOP - VDD/2 (mean) | Output common mode - VDD/2 | Average current pushed into VREF_CHOP |
|---------|--------------------------|----------------------------|---------------------------------------|
| tt      | +75 mV (+244 mV at 15 to 20 us) | +83 mV              | 0.35 uA                               |
| ss_cold | +302 mV                  | +593 mV                    | 1.4 uA                                |

At 1.62 V, ss, -40 C a 0.6 V swing per side about VDD/2 leaves no room for such a shift.

## 2. Cause

Apart from the error-pair gate of the chop loop in cmfb, every load on VREF_CHOP is a switched capacitor: the output reset of the frontend (AMPP and AMPN, 2.5 pF each, in cycles 1 and 2), the sampling and feedback capacitors of lpf_net returned to VCM in LA and LB, and the refresh capacitors of the switched-capacitor CMFB in both lpf_opamp instances. Each half-period these capacitors return a net charge, which averages to a current of 0.2 to 2 uA into the node. Through 200 kOhm this is a DC shift of up to some hundred millivolts, and the output common mode follows it. The charge per event (up to about 0.5 pC) also gave steps of 20 to 60 mV on 10 pF, and the divider took microseconds to recover.

## 3. Fix

Both references are now driven by two-stage Miller followers built from kit devices. The divider (now 800 kOhm a leg) and the 90 kOhm setting resistor only set the follower inputs, so no load current flows through them.

The followers are summarized in the table below.

| Item                 | VREF_AZ                               | VREF_CHOP                                  |
|----------------------|---------------------------------------|--------------------------------------------|
| Input pair           | pfet_01v8_lvt 16/2, 2.5 uA tail       | nfet_01v8_lvt 16/2, 2.5 uA tail            |
| Output stage         | nfet_01v8 CS, sinks freely, sources 10 uA | pfet_01v8_lvt CS, sources freely, sinks 10 uA |
| Compensation         | 6 pF with 46 kOhm                     | 6 pF with 61 kOhm                          |
| Decoupling (MIM)     | 40 pF to VSS                          | 20 pF to VDD and 20 pF to VSS              |

The output stage of VREF_CHOP sinks ten times the average current that the loads push in, and the decoupling carries the short peaks. The decoupling of VREF_CHOP is split between the rails so that the node follows VDD/2 above the loop bandwidth. The current of refs itself rose from 19.8 uA to 39.2 uA at tt (operating point, schematic).

## 4. Results

The loop gain was taken with the feedback opened at the inverting gate (ngspice .ac, schematic), with 5 pF (VREF_AZ) and 10 pF (VREF_CHOP) behind 1 kOhm added as a switched-load estimate. The table below gives the phase margin.

| Corner  | VREF_AZ PM | VREF_AZ unity gain | VREF_CHOP PM | VREF_CHOP unity gain |
|---------|------------|--------------------|--------------|----------------------|
| tt      | 81 deg     | 0.50 MHz           | 80 deg       | 0.66 MHz             |
| ss_cold | 87 deg     | 0.60 MHz           | 86 deg       | 0.81 MHz             |
| ff_hot  | 73 deg     | 0.44 MHz           | 72 deg       | 0.54 MHz             |

With 30 pF behind 300 Ohm instead, the lowest margin is 61 deg (VREF_AZ, ff_hot). In a start-up run of refs alone (ngspice transient, schematic, supply ramp of 1 us), VREF_AZ is within 1 mV of its final value by 5 us and VREF_CHOP within 1 mV of VDD/2 by 9 us at tt (6 us and 10 us at ss_cold).

The table below gives the output impedance from tests/cases/refs_check.sp (schematic).

| Corner  | VREF_AZ at DC | at 400 kHz | at 6.4 MHz | VREF_CHOP at DC | at 400 kHz | at 6.4 MHz |
|---------|---------------|------------|------------|-----------------|------------|------------|
| tt      | 72 Ohm        | 3.6 kOhm   | 690 Ohm    | 101 Ohm         | 3.0 kOhm   | 700 Ohm    |
| ss_cold | 59 Ohm        | 2.7 kOhm   | 630 Ohm    | 92 Ohm          | 2.2 kOhm   | 640 Ohm    |
| ff_hot  | 110 Ohm       | 4.9 kOhm   | 760 Ohm    | 169 Ohm         | 4.2 kOhm   | 770 Ohm    |

The table below gives the references in the chain bench after the fix (standalone ngspice deck, 40 us, schematic, 35 to 40 us). The reset release is taken at the cycle 3 clock edge.

| Corner  | VREF_CHOP - VDD/2 mean | peak       | at reset release | VREF_AZ peak | VREF_AZ at reset release | Output common mode - VDD/2 |
|---------|------------------------|------------|------------------|--------------|--------------------------|----------------------------|
| tt      | +0.1 mV                | +11.7 mV   | +3.9 mV          | +4.8 mV      | -0.5 mV                  | +14 mV                     |
| ss_cold | +0.0 mV                | +9.4 mV    | +5.8 mV          | +5.5 mV      | -1.1 mV                  | +31 mV                     |
| ff_hot  | +0.1 mV                | +8.1 mV    | +2.9 mV          | +4.2 mV      | -0.5 mV                  | -1 mV                      |

The peak on VREF_CHOP comes from the output reset at the start of each half-period and decays within about 0.3 us. The follower offset from mismatch is not in these figures. A 16-sample mismatch run at tt (op only) gave a standard deviation of 2.3 mV for VREF_CHOP and 3.2 mV for VREF_AZ.
