# noise: estimate without the low-pass

## 1. Failure

The noise estimate held the core only: the reset kT/C of the input network and the folded noise of the core op-amp. Cs and Cfb of the first low-pass integrator are sampled in LA and LB, and each sample keeps the kT/C of its capacitor and the wideband noise of both low-pass op-amps at that instant. With 0.53 pF each the kT/C alone is 8 k T / C differential at the low-pass output, 12.5 uV rms a sample referred to the input, or 28 nV/rtHz at 400 kHz (27 C).

## 2. Estimate

The noise bench now holds the low-pass in LA, with static phases and the same op-amps. A probe sums the voltages across Cs and Cfb, P side less N side, which is their charge over Cfb. Its .noise, integrated from 100 kHz and taken twice a half-period (LA and LB), gives vn_lpf_nv. The probe holds the kT/C of the switches as well, so vn_lpf_amp_nv is what remains of vn_lpf_nv after the hand figure vn_lpf_ktc_nv = 4 k T (Cs + Cfb) / (gain Cs)^2 taken at 400 kHz. vn_nv is now the root sum of squares of vn_ktc_nv, vn_fold_nv and vn_lpf_nv. The estimate assumes that the LB sample is as large as the LA sample, and it leaves out the kT/C of Cc, Ce and Cd, which enters at the second integrator.

## 3. Figures

The table below gives the noise bench with the low-pass op-amps at 10 uA, before the core was resized (schematic, 2026-12-24, `signoff sim signoff/bantam.toml noise --corner tt,ss_cold,ff_hot`), in nV/rtHz.

| Corner | vn_ktc_nv | vn_fold_nv | vn_lpf_ktc_nv | vn_lpf_amp_nv | vn_lpf_nv | vn_nv |
|---|---|---|---|---|---|---|
| tt | 46.9 | 106.5 | 27.9 | 45.4 | 53.3 | 128.0 |
| ss_cold | 39.0 | 105.3 | 23.0 | 22.1 | 32.0 | 116.8 |
| ff_hot | 57.9 | 134.3 | 34.6 | 63.1 | 72.0 | 163.0 |

The low-pass share is above the 30 nV/rtHz that a 10 % margin on the specification's 120 nV/rtHz leaves it at 125 C, and most of it is the wideband noise of the op-amps, which the switches sample with a bandwidth of some tens of MHz.

With the resized core (doc/failures/core-folded-noise.md), drawn and extracted, the `.ci/run` of 2026-12-24 gives the figures below.

| Corner | vn_ktc_nv | vn_fold_nv | vn_lpf_ktc_nv | vn_lpf_amp_nv | vn_lpf_nv | vn_nv |
|---|---|---|---|---|---|---|
| tt | 47.0 | 64.7 | 27.9 | 45.4 | 53.3 | 96.1 |
| ss_cold | 39.2 | 60.0 | 23.1 | 22.1 | 32.0 | 78.5 |
| ff_hot | 58.4 | 73.0 | 34.5 | 62.9 | 71.7 | 117.8 |

The specification's 120 nV/rtHz is met at every corner, with 1.8 % of margin at ff_hot.

## 4. Open

A scratch transient (schematic, tt, 2026-12-24) tried 100 kOhm of res_high_po in series with Cs, Cfb and Cd, with Cs and Cfb at 8 units and poles at 0.41. By hand, with the op-amp density read from the same bench, that gives about 30 nV/rtHz at ff_hot, but it was not run through the noise bench. The resistors keep the output moving at the end of LA, so the held gain fell to 0.9976 of the input and the mean over chop periods to 0.9926 at tt, and with 50 kOhm the mean fell to 0.988 at ss_cold, which would miss gain_avg. The low-pass noise stays open until an op-amp with less wideband noise, or a sampling bandwidth that does not cost the output its settling, is found.
