# bantam-chop

bantam-chop is a current-sense amplifier for the shunt of a coulomb counter, built on the SKY130 1.8 V supply (sky130A). It amplifies the shunt voltage by exactly 20 and holds its untrimmed input offset under 100 uV while the chip's switching logic shares its supply. It is a switched-capacitor amplifier on a three-stage fully differential switched op-amp, with chopper stabilization and autozeroing, after Yoshida et al., "A 1 V Low-Noise CMOS Amplifier Using Autozeroing and Chopper Stabilization Technique", sections 2 and 3.

## 1. Block diagram

The signal path runs from the shunt pins through the input network and the switched op-amp to the low-pass. Every block is a hand-written SPICE subcircuit in cells/, and the sequencer is SystemVerilog in rtl/.

```
             INZ/INS             CHP1 (P1/P2)                CHP3 (E1/E2)
 INP --1k--+  +----------+  VGP   +------------------------------+  AMPP  +-----------+
           +->| frontend |------->| core                         |------->| lpf_net   |--> OUTP
 INN --1k--+  | Cin 20pF |  VGN   |  PMOS LVT pair + nulling pair |  AMPN  | 2 x       |--> OUTN
              | Cf 1pF   |<-------|  parallel second stages, HNMC |------->| lpf_opamp |
              | resets   | CFP/CFN|  4 + 2 class-AB buffers       |        +-----------+
              +----------+  CHP2  |  replica bias, hold caps      |          LA / LB
                                  +------------------------------+
                                     ^ CMC_CHOP, CMC_AZ   ^ AZ, AZS
                                  +------+  +------+  +------------+  +--------+
                                  | cmfb |  | refs |  | bantam_seq |->| clkdrv |--> phases
                                  +------+  +------+  +------------+  +--------+
                                               ^ IBIAS   ^ CLK, RST_N, AZ_SEL
```

## 2. Results

The table below holds every row of signoff/bantam.toml: the locked rows of the specification first, then the rows of the project's own from the design review (doc/design_review.rst). Every figure comes from the schematic, with estimated wire loads and no extracted layout. The worst column gives the corner or sample that is furthest from the limit.

| Row | Limit | Typical (tt) | Worst | Met | Run |
|---|---|---|---|---|---|
| function_tt | 19.8 to 20.2 V/V, tt | 20.003 | | yes | B |
| function | 19.8 to 20.2 V/V | 20.003 | 19.987 (ff_hot) | yes | B |
| gain | 19.8 to 20.2 V/V | 19.990 | 19.966 (ss_cold) | yes | B |
| offset | at most 100 uV, 8 samples | 15.99 | 23.82 (ff_hot) | yes | C |
| noise | at most 120 nV/rtHz | 116.3 | 146.3 (ff_hot) | no | A |
| psrr | at least 70 dB | 117.8 | 115.7 (ss_cold) | yes | A |
| pm_az | at least 50 deg | 84.2 | 84.2 (tt, ss_cold) | yes | A |
| pm_chop | at least 50 deg | 107.3 | 102.1 (ff_hot) | yes | A |
| settle | at most 5 us | 1.00 | 1.08 (ss_cold) | yes | A |
| idd | at most 500 uA, tt | 304.7 | | yes | B |
| dr | at least 68 dB (model) | | | not built | |
| offset_stretch | at most 30 uV, 8 samples | 15.99 | 23.82 (ff_hot) | yes | C |
| psrr_stretch | at least 80 dB | 117.8 | 115.7 (ss_cold) | yes | A |
| pm_cmfb | at least 50 deg | 58.6 | 55.9 (ff_hot) | yes | A |
| lpf_pm | at least 50 deg | 64.9 | 62.5 (ff_hot) | yes | A |
| lpf_pm_cm | at least 50 deg | 107.9 | 105.6 (ff_hot) | yes | A |
| model_gain | at most 0.1 dB | | | not built | |
| seq_bench, seq_checks, seq_reset | 0 failures, 100 checks, 0 unknown outputs | | | not built | |
| seq_route and the four slack rows | 0 violations, slack of 0 ns or more | | | not built | |
| gain_drift | at most 0.01 % | 0.0009 | 0.0014 (ff_hot) | yes | B |
| offset_drift | at most 1 uV/ms, 8 samples | 5.36 | 5.36 (tt sample 6) | no | C |
| tail_headroom | at least 0.2 V, ss_cold | 0.79 | 0.417 (ss_cold) | yes | A |
| recovery_cm | at most 10 us, ss_cold | | 8.36 (ss_cold) | yes | A |
| recovery_overload | at most 10 us, ss_cold | | 3.36 (ss_cold) | yes | A |
| window_gain | at most 0.01 %, ff_hot | | 0.0031 (ff_hot) | yes | D |
| az_hold_fs_gain | 19.8 to 20.2 V/V, ss at 125 C, 2 samples | | 19.874 | yes | E |
| psrr_mismatch | at least 70 dB, tt, 2 samples | | 99.75 | yes | E |

The runs are listed below. All of them are ngspice 45 on the sky130A models with the sequencer in Icarus through d_cosim.

| Run | What was run |
|---|---|
| A | `signoff run signoff/bantam.toml`, whole, 2026-12-24. Its psrr figures were read again from the saved waveforms after a fix of the tone window check (doc/failures/psrr-window-rounding.md) |
| B | `signoff sim` of the chain bench at tt, ss_cold and ff_hot, 2026-12-24, after the step timing fix (doc/failures/chain-gain-drift-settling.md) |
| C | `signoff sim` of the offset bench, 8 samples at each corner, 2026-12-24, with both reads after the low-pass start-up |
| D | `signoff sim` of the window bench at ff_hot, 2026-12-24 |
| E | `signoff sim` of az_hold at ss_cold with 125 C and of psrr at tt, 2 mismatch samples each, 2026-12-24 |

Rows marked no or not built are listed in signoff/pending, together with the parts that are not built yet (the model, the sequencer's own bench and flow, the drawn core and three of the four planted faults). The chain bench at tt takes about 187,000 time points and 17 minutes of analysis time (run B), and each psrr run about 310,000 time points and 33 minutes (run A).

## 3. Using the project

The project needs `signoff`, the sign-off tool of this design flow (`signoff help`), together with ngspice 45 with d_cosim, Icarus Verilog and the sky130A kit under `PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The main job, the chain bench at the typical corner, runs with:

```
make sim CORNER=tt TEMP=27 VDD=1.8 BENCH=chain
```

The tests, which are what `.ci/run` calls, run with:

```
make test
```

`make test` runs the unit tests of the bench measurements (pytest), the Icarus bench of the sequencer, and `signoff run signoff/bantam.toml` whole. `.ci/run` installs what is missing first and prints signoff/pending at the end.

The targets below run outside CI. Their results are recorded in doc/.

| Target | What it does |
|---|---|
| `make tables` | sweeps the kit MOSFETs at the channel lengths used in cells/ at tt, ss_cold and ff_hot, into build/tables/ (gm/ID, ID/W, gm/gds, fT) |
| `make size` | derives the input pair, the output devices and two switches from those tables and prints them beside cells/ |
| `make checks` | runs the block check decks of tests/cases/ at tt |
| `make crossings` | runs each block's shortest bench and the supply ripple bench from crossings/crossings.toml, and writes doc/crossings.md |
| `make mismatch` | runs the offset bench over 32 samples at one corner and psrr with mismatch at ss_cold and ff_hot, and writes doc/mismatch.md |

## 4. Pins

The IP has the pins below.

| Pin | Kind | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with switching logic |
| INP, INN | analog in | shunt voltage, 120 mVpp differential full scale |
| OUTP, OUTN | analog out | low-pass output, 2.4 Vpp differential full scale, common mode VDD/2, load 2 pF per side |
| IBIAS | analog in | 5 uA sunk by the chip's reference |
| CLK | digital in | 6.4 MHz master clock |
| RST_N | digital in | active-low reset, release starts with an autozero window |
| AZ_SEL1, AZ_SEL0 | digital in | autozero period of 64, 256, 1024 or 4096 chop periods |
| READY | digital out | output valid after the first window and the low-pass settling |
| HOLD | digital out | output held during an autozero window |

The low-pass output is updated in cycles 10 to 14 of each 16-cycle half-period and is held from cycle 15 to cycle 9 of the next. A converter after it must read it in that held part, and the benches read it at cycle 8.5.

## 5. Files

The files are laid out as below.

| Path | Contents |
|---|---|
| cells/ | one block per file, and the top level bantam.spice |
| rtl/ | sequencer and its d_cosim wrapper |
| benches/ | ngspice benches, their shared fixture and measure.py, which turns their waveforms into figures |
| layout/ | the core's layout script (make layout), the finger merge of its extraction (make extract) and the picture script (make layout-png) |
| signoff/ | configurations of the amplifier and of the drawn core, the copy of the locked limits, and the pending list |
| sizing/ | device tables and key sizes (make tables, make size) |
| crossings/ | configuration and report of the crossings run |
| mismatch/ | configuration and report of the long mismatch runs |
| tests/ | unit tests of the Python scripts, the sequencer bench, block check decks (cases/) and planted faults (faults/) |
| doc/ | design review, the notes on design failures, the core layout (layout.md), the solver settings and their comparison (simulation-options.md), and the crossings and mismatch records |
