* ---------------------------------------------------------------------------
* cmfb.spice   dual resistive-sense common-mode loops of the core
* ---------------------------------------------------------------------------

.subckt cmfb VDD VSS AMPP AMPN AZP AZN VREF_CHOP VREF_AZ CMC_CHOP CMC_AZ IBM
+ E1 E1B E2 E2B AZ AZB

* bias reference, 5 uA from IBM
XMB0  IBM  IBM  VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit PMOS, 5 uA
XMB1  VBN  IBM  VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2  VBN  VBN  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit NMOS, 5 uA

* ---------------------------------------------------------------------------
* Chop loop, amplifier outputs against VREF_CHOP
* ---------------------------------------------------------------------------

* sense divider
XRS1  AMPP SENC VSS sky130_fd_pr__res_high_po w=0.35 l=400 $ about 400 kOhm, light load on the outputs
XRS2  AMPN SENC VSS sky130_fd_pr__res_high_po w=0.35 l=400
XCS1  AMPP SENC sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ bypasses the divider pole
XCS2  AMPN SENC sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* error pair, LVT NMOS because VREF_CHOP sits at mid-supply
* Each side has its own tail and the degeneration resistor joins the two
* sources, so it costs no headroom at 1.62 V and -40 C.
XMT1  SSC  VBN  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XMT2  SRC  VBN  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD1  SSC  SRC  VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kOhm, keeps the loop below the core's second pole
XMS1  DSC  SENC SSC  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near weak inversion at 5 uA
XMR1  DRC  VREF_CHOP SRC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1  DSC  DSC  VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMP2  DRC  DRC  VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3  CDC  DRC  VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The core's common-mode loads are W/L = 4/2 and mirror this diode by two.
XMD1  CDC  CDC  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the core's common-mode load

* hold while the CHP3 buffers are off
XMH1  CDC  E1   CMC_CHOP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT gates, low resistance at 0.8 V and -40 C
XMH2  CDC  E1B  CMC_CHOP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH3  CDC  E2   CMC_CHOP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH4  CDC  E2B  CMC_CHOP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCH1  CMC_CHOP VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* ---------------------------------------------------------------------------
* Autozero loop, autozero outputs against VREF_AZ
* ---------------------------------------------------------------------------

* sense divider
XRS3  AZP  SENA VSS sky130_fd_pr__res_high_po w=0.35 l=400
XRS4  AZN  SENA VSS sky130_fd_pr__res_high_po w=0.35 l=400
XCS3  AZP  SENA sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS4  AZN  SENA sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* error pair, PMOS LVT because VREF_AZ is 0.45 V
XMT3  SSA  IBM  VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
XMT4  SRA  IBM  VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRD2  SSA  SRA  VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm, the autozero loop has more margin
XMS2  CDA  SENA SSA  SSA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own well, 0.36 V of tail room cold
XMR2  DRA  VREF_AZ SRA SRA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XMD3 is a little narrower than half of the core's common-mode load. In
* the window the core needs CMG near 0.74 V at ff and 125 C, which a
* 2/2 diode reaches only with both tails steered into it, and the autozero
* outputs then settled 160 mV below VREF_AZ, near VSS with mismatch.
XMD2  DRA  DRA  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.75 l=2 ad=0.51 as=0.51 pd=4.08 ps=4.08 $ balances XMD3
XMD3  CDA  CDA  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.75 l=2 ad=0.51 as=0.51 pd=4.08 ps=4.08 $ autozero outputs within 50 mV of VREF_AZ at every corner

* hold outside the autozero window
XMH5  CDA  AZ   CMC_AZ VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH6  CDA  AZB  CMC_AZ VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCH2  CMC_AZ VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* estimated wire loads
CWS1  SENC VSS 10f $ estimated wire load
CWS2  SENA VSS 10f $ estimated wire load

.ends cmfb
