* ---------------------------------------------------------------------------
* lpf_net.spice   capacitors and switches of the chop-ripple low-pass
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Switches and unit-capacitor groups
* ---------------------------------------------------------------------------

* LVT on both sides, because a standard-Vt gate has a dead band at VDD/2
* when VDD is 1.62 V and the die is cold.
.subckt lpf_sw A B EN ENB VDD VSS
XMN A EN  B VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 1 pF paths settle in LB
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 pF paths settle in LB
.ends lpf_sw

.subckt lpf_swl A B EN ENB VDD VSS
XMN A EN  B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with 2 to 4 pF
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with 2 to 4 pF
.ends lpf_swl

* The first pin of each group is the MIM top plate.
.subckt lpf_cap1 T B
XC1 T B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends lpf_cap1

.subckt lpf_cap2 T B
XC1 T B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC2 T B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends lpf_cap2

.subckt lpf_cap4 T B
XC1 T B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC2 T B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC3 T B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC4 T B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends lpf_cap4

.subckt lpf_cap8 T B
XC1 T B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC2 T B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC3 T B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC4 T B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC5 T B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC6 T B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC7 T B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC8 T B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends lpf_cap8

* ---------------------------------------------------------------------------
* Low-pass network
* ---------------------------------------------------------------------------

* Units per side (0.133 pF each):
*   Cs   4   input, first integrator      C1  24   first integrator
*   Cfb  4   output to first integrator   C2   6   second integrator
*   Cc  24   first to second integrator   Ce  10   damping
*   Cd   2   input, second integrator
* DC gain is Cs/Cfb. Cd = Cs*Cc/(2*C1) puts a zero at half the clock.
.subckt lpf_net VDD VSS AMPP AMPN VCM LA LAB LB LBB A1P A1N Y1P Y1N A2P A2N Y2P Y2N

* estimated wire loads
CWA1P A1P VSS 20f
CWA1N A1N VSS 20f
CWQ1P Q1P VSS 10f
CWQ1N Q1N VSS 10f
CWY1P Y1P VSS 30f
CWY1N Y1N VSS 30f
CWA2P A2P VSS 20f
CWA2N A2N VSS 20f
CWR2P R2P VSS 20f
CWR2N R2N VSS 20f
CWY2P Y2P VSS 30f
CWY2N Y2N VSS 30f

* ---------------------------------------------------------------------------
* First integrator
* ---------------------------------------------------------------------------

* The op-amp runs at unity gain in LA and stores its offset on the input
* plates. C1 keeps its charge on a floating plate at the output side,
* where the voltage does not move between phases. Y1P/Y1N are valid only
* in LB.

* P half
XSUP  Y1P A1N LA LAB VDD VSS lpf_sw
XSQP  Q1P Y1P LB LBB VDD VSS lpf_sw $ small, its channel charge lands on C1
XC1P1 A1N Q1P lpf_cap8
XC1P2 A1N Q1P lpf_cap8
XC1P3 A1N Q1P lpf_cap8
XCSP  A1N SIP lpf_cap4
XSSP1 SIP AMPP LA LAB VDD VSS lpf_sw
XSSP2 SIP VCM  LB LBB VDD VSS lpf_sw
XCFP  A1N FBP lpf_cap4
XSFP1 FBP Y2N LA LAB VDD VSS lpf_sw
XSFP2 FBP VCM LB LBB VDD VSS lpf_sw

* N half
XSUN  Y1N A1P LA LAB VDD VSS lpf_sw
XSQN  Q1N Y1N LB LBB VDD VSS lpf_sw
XC1N1 A1P Q1N lpf_cap8
XC1N2 A1P Q1N lpf_cap8
XC1N3 A1P Q1N lpf_cap8
XCSN  A1P SIN lpf_cap4
XSSN1 SIN AMPN LA LAB VDD VSS lpf_sw
XSSN2 SIN VCM  LB LBB VDD VSS lpf_sw
XCFN  A1P FBN lpf_cap4
XSFN1 FBN Y2P LA LAB VDD VSS lpf_sw
XSFN2 FBN VCM LB LBB VDD VSS lpf_sw

* ---------------------------------------------------------------------------
* Second integrator
* ---------------------------------------------------------------------------

* This integrator moves only in LA and holds through LB, so the output is
* still while the first integrator runs. Cc samples the first integrator
* output at the end of LB. Ce (damping) and Cd are emptied in LB and placed
* between their source and the summing node in LA. Cc, Ce and Cd share
* their switched plate (R2P, R2N).

* P half
XC2P1 A2N Y2P lpf_cap4
XC2P2 A2N Y2P lpf_cap2
XSRP1 R2P VCM LB LBB VDD VSS lpf_swl
XSRP2 R2P A2N LA LAB VDD VSS lpf_swl
XCCP1 R2P CLP lpf_cap8
XCCP2 R2P CLP lpf_cap8
XCCP3 R2P CLP lpf_cap8
XSCP1 CLP Y1P LB LBB VDD VSS lpf_swl
XSCP2 CLP VCM LA LAB VDD VSS lpf_swl
XCEP1 R2P ELP lpf_cap8
XCEP2 R2P ELP lpf_cap2
XSEP1 ELP VCM LB LBB VDD VSS lpf_sw
XSEP2 ELP Y2P LA LAB VDD VSS lpf_sw
XCDP  R2P DLP lpf_cap2
XSDP1 DLP VCM  LB LBB VDD VSS lpf_sw
XSDP2 DLP AMPN LA LAB VDD VSS lpf_sw

* N half
XC2N1 A2P Y2N lpf_cap4
XC2N2 A2P Y2N lpf_cap2
XSRN1 R2N VCM LB LBB VDD VSS lpf_swl
XSRN2 R2N A2P LA LAB VDD VSS lpf_swl
XCCN1 R2N CLN lpf_cap8
XCCN2 R2N CLN lpf_cap8
XCCN3 R2N CLN lpf_cap8
XSCN1 CLN Y1N LB LBB VDD VSS lpf_swl
XSCN2 CLN VCM LA LAB VDD VSS lpf_swl
XCEN1 R2N ELN lpf_cap8
XCEN2 R2N ELN lpf_cap2
XSEN1 ELN VCM LB LBB VDD VSS lpf_sw
XSEN2 ELN Y2N LA LAB VDD VSS lpf_sw
XCDN  R2N DLN lpf_cap2
XSDN1 DLN VCM  LB LBB VDD VSS lpf_sw
XSDN2 DLN AMPP LA LAB VDD VSS lpf_sw
.ends lpf_net
