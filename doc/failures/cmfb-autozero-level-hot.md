# cmfb: autozero outputs below VREF_AZ at ff and 125 C

## 1. Failure

The offset drift of ff_hot sample 7 was 1.022 uV/ms in CI (run C), against the project's limit of 1 uV/ms, while every other sample drifted by less than half of that. A run of the same deck to 300 us, with the hold nodes saved, showed the cause. The offset moved by 0.9 to 1.0 uV/ms through the whole run, and the differential voltage of the hold capacitors moved by 25 to 30 mV/ms. HP sat at 6 mV and HN at 55 mV, so HP leaked towards its parked switch drain while HN stayed still.

The autozero window of the same deck, cut to 20 us, gave the levels below (extracted core, other blocks schematic, 2026-12-25). The autozero CM loop is meant to hold AZP and AZN at VREF_AZ.

| Corner | Mismatch | AZP, AZN in the window (V) | VREF_AZ (V) | CMC_AZ (V) |
|---|---|---|---|---|
| tt | none | 0.423 | 0.458 | 0.773 |
| ss_cold | none | 0.480 | 0.485 | 0.804 |
| ff_hot | none | 0.271 | 0.434 | 0.739 |
| ff_hot | sample 7 | 0.006, 0.055 | 0.423 | 0.739 |

## 2. Cause

In the window the core's common-mode loads need CMG near 0.74 V at ff and 125 C. The 2/2 diode XMD3 in cmfb reaches that voltage only with both 5 uA tails of the error pair steered into it, so the pair ran out of range and the autozero outputs settled where the core left them, 160 mV below VREF_AZ. With the mismatch of sample 7 the autozero correction of -49 mV then put HP a few millivolts above VSS. Its hold switch, an nfet_01v8 with its gate at VSS, sees only that voltage as gate-source bias, and at 125 C its subthreshold current charges the 2 pF hold capacitor by about 30 mV/ms. The nulling pair and the chopping together divide that change by about 3 x 10^4 at the input (0.20 uV of offset for 5.9 mV on the hold capacitors between 72 and 292 us), which leaves 1 uV/ms.

## 3. Attempts

Each change was run on the 20 us window deck at the three corners without mismatch. The table gives the autozero level less VREF_AZ.

| Change | tt | ss_cold | ff_hot |
|---|---|---|---|
| none (XMD2 and XMD3 2/2) | -35 mV | -5 mV | -163 mV |
| degeneration XRD2 of 5 kOhm instead of 20 kOhm | | | -129 mV |
| XMD2 and XMD3 1/2 | | | +265 mV |
| XMD2 and XMD3 1.5/2 | +74 mV | +100 mV | +72 mV |
| XMD2 and XMD3 1.75/2 | +19 mV | +46 mV | -30 mV |

## 4. Fix

XMD2 and XMD3 are now 1.75/2, so the error pair stays in range at every corner and the autozero outputs settle within 50 mV of VREF_AZ. The 120 us offset deck of ff_hot sample 7 then gives 14.05 uV and a drift of 0.045 uV/ms. The stability bench gives pm_cmfb of 65.1, 62.7 and 67.6 degrees at tt, ss_cold and ff_hot (`signoff sim signoff/bantam.toml stability --corner tt,ss_cold,ff_hot`, 2026-12-25).
