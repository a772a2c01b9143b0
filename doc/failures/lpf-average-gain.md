# lpf-opamp: gain read as a mean over chop periods

## 1. Failure

Read as the mean over whole chop periods, as a converter behind an anti-alias filter reads it, the chain gain was 19.93 on the +-30 mV steps and 19.83 on the +-60 mV steps at tt, and 19.86 and 19.75 at ss_cold. The held reads of the same runs gave 19.99 and 20.00 at tt, and 19.97 and 19.99 at ss_cold. The output moved up to 496 mV (differential) away from its held value within a half-period. These figures come from the chain runs of 2026-12-24 (`signoff sim signoff/bantam.toml chain`, schematic), read again with `measure.py chain --mean gain_avg=gain,fs_gain --excursion`. The project row gain_avg (19.8 to 20.2 V/V at every corner) now holds the mean.

## 2. Cause

Cfb and Ce connect to the second op-amp output at the start of LA with no charge, so the output shares charge with the second summing node and jumps by about 0.27 V towards VDD/2 (tt, full scale). An output above VDD/2 is pulled back by its PMOS device within some 30 ns. An output below VDD/2 is pulled back by the fixed sink of 5 uA, which slews for about 0.2 us and undershoots. The mean over the period is then about 1 % below the held value.

## 3. Attempts

The attempts below were run on a scratch transient of lpf_net with two lpf_opamp instances, the sequencer and clkdrv, driven by a behavioral amplifier output of +-1.2 V with its reset and a 20 mV chopped offset (schematic, tt, 2026-12-24). The table gives the mean over whole chop periods divided by the held read.

| Change | Mean over held |
|---|---|
| none | 0.9911 |
| cross pair of the first stage at 0.93 of the diode (three times the first-stage gain) | 0.9914 |
| 150 kOhm in series with Ce and 100 kOhm with Cfb | 1.029, with ringing through LA and a held gain of 0.942 |
| output stage at twice the current | 0.9963 |
| whole op-amp at twice the current, CMFB capacitors at 14 x 14 um | 0.9951 (0.9926 at ss_cold) |
| the same with the sinks driven class AB through 0.29 pF from the first stage | 0.9889 |

The first-stage gain does not matter, because the sink slews. A series resistor spreads the charge but leaves the output moving at the end of LA. The class-AB sink removes the undershoot but leaves a slow tail.

## 4. Fix

Both lpf_opamp instances now run at twice their former current: a 10 uA tail, the first-stage devices twice as wide, and output devices of 10 uA a side. The sinks then slew twice as fast. The lpf_stability bench gives at least 57.6 degrees (lpf_pm, ff_hot) and 106.5 degrees (lpf_pm_cm, ff_hot). The chain bench gives the figures below (schematic, 2026-12-24, `signoff sim signoff/bantam.toml chain --corner CORNER`).

| Corner | gain | fs_gain | gain_mean | fs_gain_mean (gain_avg) | excursion_mv | idd_ua |
|---|---|---|---|---|---|---|
| tt | 19.985 | 19.987 | 19.954 | 19.893 | 464.5 | 343.6 |

The output still jumps at the start of LA, so the mean stays below the held read. A held output stage, which leaves no switched capacitor on the pins, would remove the jump but needs a node between the second op-amp and the pins that the top level does not have.
