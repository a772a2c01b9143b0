* ---------------------------------------------------------------------------
* core.spice   switched op-amp with chopper and autozero paths
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Class-AB output buffer with its gate and Miller switches
* ---------------------------------------------------------------------------

* An off buffer parks its PMOS gate at VDD and its NMOS gate at VSS.
.subckt core_buffer VDD VSS GP GN OUT EN ENB

* gate switches
XMGPN GP  EN  PG  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switches, gate loads only
XMGPP GP  ENB PG  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU  PG  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN  GN  EN  NG  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD  NG  ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* push-pull pair
XMOP  OUT PG  VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ gm/ID near 18 at 50 uA, cold
XMON  OUT NG  VSS VSS sky130_fd_pr__nfet_01v8 w=60  l=0.5  ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 10x the gn diode, 50 uA

* inner Miller, local to the buffer
XCM2  PG  OUT sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.35 pF, damps the output-stage peak near 50 MHz that the 400 kHz sampling folds
.ends core_buffer

* ---------------------------------------------------------------------------
* Switched op-amp
* ---------------------------------------------------------------------------

.subckt core VDD VSS VGP VGN CFP CFN AMPP AMPN AZP AZN CMC_CHOP CMC_AZ VREF_AZ IBC
+ P1 P1B P2 P2B E1 E1B E2 E2B AZ AZB AZS AZSB RST RSTB

* bias reference, 5 uA from IBC
XMB0  IBC  IBC  VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit PMOS, 5 uA
XMB1  VBN1 IBC  VDD  VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, so the load diode is wide enough to mirror without narrow-width error
XMB2  VBN1 VBN1 VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches first-stage fixed loads
XMB3  VBN2 IBC  VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB4  VBN2 VBN2 VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches second-stage input

* class-AB replica, one tenth of a buffer
XMR1  RGN  IBC  VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA
XMR2  RGN  RGN  VSS  VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the gn diodes
XMR3  VBPR RGN  VSS  VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output NMOS over 10
XMR4  VBPR VBPR VDD  VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ output PMOS over 10

* chopper CHP1, VG to op-amp inputs
XMC1A VGP  P1   INA  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its charge mismatch is the offset budget
XMC1B VGN  P1   INB  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1C VGP  P2   INB  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1D VGN  P2   INA  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* chopper CHP2, Cf inner plates to op-amp inputs
XMC2A CFP  P1   INA  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2B CFN  P1   INB  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2C CFP  P2   INB  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2D CFN  P2   INA  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input short, autozero and reset
XMS1  INA  AZ   VREF_AZ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.2 V of gate drive at 0.45 V
XMS2  INB  AZ   VREF_AZ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3  INA  RST  VREF_AZ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4  INB  RST  VREF_AZ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------

* Side A of the op-amp is driven from the drain of the INB device, so that
* side A falls when INA rises.
XMT   TAIL IBC  VDD  VDD sky130_fd_pr__pfet_01v8 w=102 l=2 ad=29.58 as=29.58 pd=204.58 ps=204.58 $ 60 uA, gm of the pair against the 2.4 pF outer Miller sets the noise
XM1A  N1B  INA  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ long for gain, raises the tail above N1 at 125 C
XM1B  N1A  INB  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* nulling pair, about a tenth of the main gm
XMTN  TAILN IBC VDD  VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, keeps the load split balanced
XMNA  N1B  HP   TAILN TAILN sky130_fd_pr__pfet_01v8_lvt w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion, a tenth of the main gm
XMNB  N1A  HN   TAILN TAILN sky130_fd_pr__pfet_01v8_lvt w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitors and their sampling switches
XMH1  AZP  AZS  HP   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, low leakage onto the hold node
XMH2  AZN  AZS  HN   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCH1  HP   VSS  sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF
XCH2  HN   VSS  sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* Outside the window the autozero outputs are parked at VREF_AZ, the level
* that the autozero CM loop holds them at, so the open hold switches see a
* few millivolts instead of a floating drain and leak far less at 125 C.
XMZP  AZP  AZB  VREF_AZ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, only leakage to carry
XMZN  AZN  AZB  VREF_AZ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads, fixed part and common-mode part
XML1A N1A  VBN1 VSS  VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 25 uA, long for low gm and 1/f, the loads lead the noise
XML1B N1B  VBN1 VSS  VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLCA N1A  CMG  VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, twice the cmfb diode, small gate keeps the CM loop pole high
XMLCB N1B  CMG  VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode control, chop loop or autozero loop
* LVT transmission gates, because plain NMOS switches at 0.8 V are a
* megohm at 1.62 V and -40 C and put a pole in the common-mode loop.
XMX1  CMC_CHOP AZB CMG VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT for gate drive at 0.8 V, cold
XMX2  CMC_CHOP AZ  CMG VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX3  CMC_AZ   AZ  CMG VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX4  CMC_AZ   AZB CMG VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Second stages
* ---------------------------------------------------------------------------

* The input device feeds a PMOS mirror, so each second stage is
* non-inverting and the outer Miller loop is negative for both the
* differential and the common mode. GP is the high-gain node, GN a diode
* that the output NMOS mirrors.
XM2A  D2A  N1A  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ LVT, holds N1 low enough for the input pair at 125 C
XM3A  D2A  D2A  VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror, 5 uA per branch
XM4A  GPA  D2A  VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5A  GPA  VBN2 VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sets the class-AB current
XM6A  GNA  D2A  VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, moves the GN pole above the loop
XM7A  GNA  GNA  VSS  VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ a fifth of the output NMOS

XM2B  D2B  N1B  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3B  D2B  D2B  VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4B  GPB  D2B  VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5B  GPB  VBN2 VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM6B  GNB  D2B  VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7B  GNB  GNB  VSS  VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* preset the PMOS gate nodes to the replica level during reset
XMP1  GPA  RST  VBPR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
XMP2  GPB  RST  VBPR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Output buffers, CHP3 and autozero
* ---------------------------------------------------------------------------

XO1A VDD VSS GPA GNA AMPP E1 E1B core_buffer
XO1B VDD VSS GPB GNB AMPN E1 E1B core_buffer
XO2A VDD VSS GPA GNA AMPN E2 E2B core_buffer
XO2B VDD VSS GPB GNB AMPP E2 E2B core_buffer
XOZA VDD VSS GPA GNA AZP  AZ AZB  core_buffer
XOZB VDD VSS GPB GNB AZN  AZ AZB  core_buffer

* ---------------------------------------------------------------------------
* Outer Miller capacitors, one per output
* ---------------------------------------------------------------------------

* Each plate is switched to the first-stage node of the side that drives its
* output. An idle plate is parked at VBN2, the quiescent level of N1A and
* N1B, so that it dumps little charge when it is connected again.
XCOP  AMPP OMP sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ 2.4 pF, kT/C of the folded op-amp noise
XSP1  OMP  E1  N1A  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, 1 kOhm against 1.2 pF
XSP2  OMP  E2  N1B  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3  OMP  E1B OMPS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP4  OMPS E2B VBN2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XCON  AMPN OMN sky130_fd_pr__cap_mim_m3_1 w=34 l=34
XSN1  OMN  E1  N1B  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2  OMN  E2  N1A  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3  OMN  E1B OMNS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN4  OMNS E2B VBN2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XCOZP AZP  OZP sky130_fd_pr__cap_mim_m3_1 w=34 l=34
XSZP1 OZP  AZ  N1A  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSZP2 OZP  AZB VBN2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XCOZN AZN  OZN sky130_fd_pr__cap_mim_m3_1 w=34 l=34
XSZN1 OZN  AZ  N1B  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSZN2 OZN  AZB VBN2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends core
