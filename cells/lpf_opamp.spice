* ---------------------------------------------------------------------------
* lpf_opamp.spice   two-stage Miller op-amp of the low-pass
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------

* The first stage has its own common mode set by diode loads, and CMS trims
* only the output sinks, so the common-mode loop has one stage. The bleed
* sinks keep current in the loads when the input pair is off, which removes
* a stable state with both outputs and inputs at VSS.
.subckt lpf_amp VDD VSS INP INN OUTP OUTN CMS VBN IBL

* bias
XMPB  IBL IBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode on the 5 uA from refs, LVT leaves the refs mirror 0.75 V cold
XMPM  VBN IBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of IBL
XMNB  VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NMOS reference, 2.5 uA, weak inversion

* input pair
XMT   TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4x reference, 10 uA, twice the slew into the Miller capacitors
XM1   N1P INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ LVT for a VDD/2 input at 1.62 V
XM2   N1N INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ LVT for a VDD/2 input at 1.62 V

* first-stage loads
XMBP  N1P VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bleed, keeps the loads on with the pair off
XMBN  N1N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bleed, keeps the loads on with the pair off
XM3A  N1P N1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ diode, sets the common mode
XM4A  N1N N1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ diode, sets the common mode
XM3B  N1P N1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30.6 l=1 ad=8.87 as=8.87 pd=61.78 ps=61.78 $ cross pair at 0.85 of the diode, gain x6
XM4B  N1N N1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30.6 l=1 ad=8.87 as=8.87 pd=61.78 ps=61.78 $ cross pair at 0.85 of the diode, gain x6

* output stage
XM6   OUTP N1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 1.5x the loads, about 10 uA, gm/ID 18 cold
XM7   OUTN N1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 1.5x the loads, about 10 uA, gm/ID 18 cold
XM8   OUTP CMS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4x reference at CMS = VBN, sinks the LA charge of Ce and Cfb
XM9   OUTN CMS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4x reference at CMS = VBN, sinks the LA charge of Ce and Cfb

* estimated wire loads
CWN1P N1P VSS 10f
CWN1N N1N VSS 10f

* Miller compensation
XRZP  N1P ZP VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ zero nulling, about 1.5/gm6
XRZN  N1N ZN VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ zero nulling, about 1.5/gm6
XCCP  ZP OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, 60 deg in every configuration at ff_hot
XCCN  ZN OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, 60 deg in every configuration at ff_hot
.ends lpf_amp

* ---------------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* ---------------------------------------------------------------------------

* The refresh capacitors are charged to VCM - VBN in PB and put across the
* sense capacitors in PA, when the second integrator output moves anyway.
* Both phases low leaves the loop holding.
.subckt lpf_cmfb VDD VSS OUTP OUTN CMS VCM VBN PA PAB PB PBB

* CMS has no DC path of its own. A long NMOS at zero gate drive keeps it from
* floating in the operating point, which still starts with both outputs near
* VDD. The refresh capacitors then need about 30 us to reach VCM.
CWCMS CMS VSS 10f $ estimated wire load
XMLK  CMS VBN VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.68 ps=1.68 $ leakage only, off once CMS >= VBN

* sense capacitors
XCSP  OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ against the gates of XM8 and XM9
XCSN  OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ against the gates of XM8 and XM9

* refresh capacitors
XCRP  RTP RBP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ as the sense capacitor, the CM error halves in each transfer
XCRN  RTN RBN sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ as the sense capacitor, the CM error halves in each transfer

* refresh in PB
XSRP1 RTP PB  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSRP2 RTP PBB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSRN1 RTN PB  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSRN2 RTN PBB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSRP3 RBP PB  VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSRN3 RBN PB  VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* transfer in PA
XSTP1 RTP PA  OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSTP2 RTP PAB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSTN1 RTN PA  OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSTN2 RTN PAB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSTP3 RBP PA  CMS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSTN3 RBN PA  CMS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends lpf_cmfb

* ---------------------------------------------------------------------------
* Op-amp
* ---------------------------------------------------------------------------

.subckt lpf_opamp VDD VSS INP INN OUTP OUTN VCM IBL PA PAB PB PBB
XAMP  VDD VSS INP INN OUTP OUTN CMS VBN IBL lpf_amp
XCMFB VDD VSS OUTP OUTN CMS VCM VBN PA PAB PB PBB lpf_cmfb
.ends lpf_opamp
