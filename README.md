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

RESULTS_TABLE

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
| signoff/ | configuration, the copy of the locked limits, and the pending list |
| tests/ | unit tests of measure.py, the sequencer bench, block check decks (cases/) and planted faults (faults/) |
| doc/ | design review and the notes on design failures |
