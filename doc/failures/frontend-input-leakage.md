# frontend: input gate leakage near VDD at ff, 125 C

## 1. Failure

At ff, 1.98 V, 125 C the closed-loop gain of the capacitor network falls when the input common mode approaches VDD. The figures below come from the schematic, using tests/cases/frontend_check.sp with the ff_hot model header, the common mode edited per row, and 60 mV differential through 1 kOhm per side. The op-amp is the deck's ideal stand-in with 100 dB of gain, so the expected result is 19.9958.

The gain at each common mode is listed below.

| Common mode | Gain |
|---|---|
| 0 V | 19.987 |
| VDD/2 | 19.996 |
| VDD - 0.2 V | 19.958 |
| VDD - 0.1 V | 19.666 |
| VDD - 0.03 V | 18.829 |

At tt with the common mode at VDD the gain is 19.991, and at ss, 1.62 V, -40 C it is 19.996 over the whole range.

## 2. Cause

While INS is asserted, the P-side INZ gate is off between the outer plate XP (at INP) and INN. Its pfet_01v8_lvt has its gate at VDD, and at ff, 125 C the 24/0.35 device conducts 1.6 uA with its source at VDD and 2.6 uA with its source 30 mV above VDD (operating point, ff_hot header). That current flows through both 1 kOhm source resistors, so the plate sees the differential input minus twice the drop. Near 0 V the nfet_01v8_lvt leaks in the same way, but only about 12 nA.

## 3. Status

Not fixed. The LVT PMOS cannot be replaced, because a standard pfet_01v8 leaves a dead band of up to 90 kOhm between 0.9 V and 1.2 V at ss, 1.62 V, -40 C (DC sweep of one gate). A longer or narrower LVT PMOS reduces the leakage by less than the factor of 100 needed. The gate would have to be driven above VDD, as in a bootstrapped input stage. Until then, the input common mode must stay at least 0.2 V below VDD for the gain to hold within 0.2% at ff, 125 C.
