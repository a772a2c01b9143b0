bantam-chop core and common-mode loop stability
* ---------------------------------------------------------------------------
* stability.sp   loop gain of the core in chop and autozero states
* ---------------------------------------------------------------------------

* Each loop is broken at the op-amp outputs and measured twice, with a
* series voltage and with a shunt current, and the two are combined by
* Middlebrook's double-injection formula. A voltage injection alone reads
* Zout/Zload above 10 MHz, where the class-AB output impedance rises.

* The common-mode loops are broken at the same place with common-mode
* injection. The output common mode also returns through Cf and the input
* pair's tail, and only the sum of both paths is the loop that matters.

* A servo through 100 MOhm sets the DC state of the floating virtual-ground
* and hold nodes. It acts below about 100 Hz and is sized against junction
* leakage at 125 C, which pulls a node held through 10 GOhm off by 0.4 V.

* The frontend cell supplies Cin, Cf, the input gates and the reset
* switches. The low-pass sampling capacitor is a 1 pF kit MIM instance.

* ---------------------------------------------------------------------------
* Chop state, static P and E phases
* ---------------------------------------------------------------------------

.subckt chop_loop VDD VAZ VCH IB1 IB2 params: ph1=1 dm=1 cm=0 vinj=1

* phases
VP1  P1   0 {ph1*vdd}
VP1B P1B  0 {(1-ph1)*vdd}
VP2  P2   0 {(1-ph1)*vdd}
VP2B P2B  0 {ph1*vdd}
VE1  E1   0 {ph1*vdd}
VE1B E1B  0 {(1-ph1)*vdd}
VE2  E2   0 {(1-ph1)*vdd}
VE2B E2B  0 {ph1*vdd}
VAZ  AZ   0 0
VAZB AZB  0 {vdd}
VAZS AZS  0 0
VASB AZSB 0 {vdd}
VRST RST  0 0
VRSB RSTB 0 {vdd}
VINZ INZ  0 0
VIZB INZB 0 {vdd}
VINS INS  0 {vdd}
VISB INSB 0 0

XC VDD 0 VGP VGN CFP CFN XP XN AZP AZN CMCC CMCA VAZ IB1
+ P1 P1B P2 P2B E1 E1B E2 E2B AZ AZB AZS AZSB RST RSTB core
XM VDD 0 YP YN AZP AZN VCH VAZ CMCC CMCA IB2 E1 E1B E2 E2B AZ AZB cmfb

* break at the outputs, differential or common-mode injection
VBP  YP  XP  dc 0 ac {vinj*(0.5*dm+0.5*cm)}
VBN  YN  XN  dc 0 ac {vinj*(-0.5*dm+0.5*cm)}
IIP  0   YP  dc 0 ac {(1-vinj)*(0.5*dm+0.5*cm)}
IIN  0   YN  dc 0 ac {(1-vinj)*(-0.5*dm+0.5*cm)}

* frontend, shunt modelled as 1 kOhm per side
XFE  VDD 0 SHP SHN VGP VGN CFP CFN YP YN VAZ VCH RST RSTB INZ INZB INS INSB frontend
RSHP SHP VCH 1k
RSHN SHN VCH 1k

* low-pass sampling capacitor and the wiring to it
XCLP YP  0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLN YN  0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
CWP  YP  0   0.3p $ estimated wire load, route to the low-pass
CWN  YN  0   0.3p $ estimated wire load, route to the low-pass

* DC servo and held nodes
ESP  SP  VAZ YP YN 0.5
ESN  SN  VAZ YN YP 0.5
RSP  SP  VGP 1e8
RSN  SN  VGN 1e8
RHP  XC.HP VAZ 1e8
RHN  XC.HN VAZ 1e8
RZP  AZP VAZ 1e8
RZN  AZN VAZ 1e8
.ends chop_loop

* ---------------------------------------------------------------------------
* Autozero state
* ---------------------------------------------------------------------------

* The nulling loop is closed inside the core through its AZS switches, so
* AZS is held low here and the loop is closed by an identical switch in this
* deck, with the break between AZP/AZN and that switch.
.subckt az_loop VDD VAZ VCH IB1 IB2 params: dm=1 cm=0 vinj=1

VP1  P1   0 0
VP1B P1B  0 {vdd}
VP2  P2   0 0
VP2B P2B  0 {vdd}
VE1  E1   0 0
VE1B E1B  0 {vdd}
VE2  E2   0 0
VE2B E2B  0 {vdd}
VAZ  AZ   0 {vdd}
VAZB AZB  0 0
VAZS AZS  0 0
VASB AZSB 0 {vdd}
VRST RST  0 0
VRSB RSTB 0 {vdd}
VINZ INZ  0 {vdd}
VIZB INZB 0 0
VINS INS  0 0
VISB INSB 0 {vdd}

XC VDD 0 VGP VGN CFP CFN AMPP AMPN XP XN CMCC CMCA VAZ IB1
+ P1 P1B P2 P2B E1 E1B E2 E2B AZ AZB AZS AZSB RST RSTB core
XM VDD 0 AMPP AMPN YP YN VCH VAZ CMCC CMCA IB2 E1 E1B E2 E2B AZ AZB cmfb

* break at the autozero outputs, differential or common-mode injection
VBP  YP  XP  dc 0 ac {vinj*(0.5*dm+0.5*cm)}
VBN  YN  XN  dc 0 ac {vinj*(-0.5*dm+0.5*cm)}
IIP  0   YP  dc 0 ac {(1-vinj)*(0.5*dm+0.5*cm)}
IIN  0   YN  dc 0 ac {(1-vinj)*(-0.5*dm+0.5*cm)}
XMSP YP  VDD XC.HP 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN YN  VDD XC.HN 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* idle frontend and low-pass sampling capacitors
XFE  VDD 0 SHP SHN VGP VGN CFP CFN AMPP AMPN VAZ VCH RST RSTB INZ INZB INS INSB frontend
RSHP SHP  VCH 1k
RSHN SHN  VCH 1k
XCLP AMPP 0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLN AMPN 0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
RGP  VGP  VAZ 1e8
RGN  VGN  VAZ 1e8
RFP  CFP  VAZ 1e8
RFN  CFN  VAZ 1e8
ROP  AMPP VCH 1e8
RON  AMPN VCH 1e8
.ends az_loop

* ---------------------------------------------------------------------------
* Supplies and the five loops
* ---------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VAZR vaz  0 0.45
VCHR vch  0 {vdd/2}

IB1   ib1   0 5u
IB2   ib2   0 5u
IB3   ib3   0 5u
IB4   ib4   0 5u
IB5   ib5   0 5u
IB6   ib6   0 5u
IB7   ib7   0 5u
IB8   ib8   0 5u
IB9   ib9   0 5u
IB10  ib10  0 5u
IB11  ib11  0 5u
IB12  ib12  0 5u
IB13  ib13  0 5u
IB14  ib14  0 5u
IB15  ib15  0 5u
IB16  ib16  0 5u
IB17  ib17  0 5u
IB18  ib18  0 5u
IB19  ib19  0 5u
IB20  ib20  0 5u

Xph1v    vdd vaz vch ib1  ib2  chop_loop ph1=1 dm=1 cm=0 vinj=1
Xph1i    vdd vaz vch ib3  ib4  chop_loop ph1=1 dm=1 cm=0 vinj=0
Xph2v    vdd vaz vch ib5  ib6  chop_loop ph1=0 dm=1 cm=0 vinj=1
Xph2i    vdd vaz vch ib7  ib8  chop_loop ph1=0 dm=1 cm=0 vinj=0
Xcmchopv vdd vaz vch ib9  ib10 chop_loop ph1=1 dm=0 cm=1 vinj=1
Xcmchopi vdd vaz vch ib11 ib12 chop_loop ph1=1 dm=0 cm=1 vinj=0
Xazv     vdd vaz vch ib13 ib14 az_loop dm=1 cm=0 vinj=1
Xazi     vdd vaz vch ib15 ib16 az_loop dm=1 cm=0 vinj=0
Xcmazv   vdd vaz vch ib17 ib18 az_loop dm=0 cm=1 vinj=1
Xcmazi   vdd vaz vch ib19 ib20 az_loop dm=0 cm=1 vinj=0

.control
set num_threads=1
op
let tail_vsd_v = abs(v(vdd) - v(xph1v.xc.tail))
print tail_vsd_v
ac dec 40 1 1e9

* differential loops
let tv = -(v(xph1v.xp) - v(xph1v.xn)) / (v(xph1v.yp) - v(xph1v.yn))
let ix = i(v.xph1i.vbp) - i(v.xph1i.vbn)
let ti = ix / (1 - ix)
let T = 1 / (1 / (1 + tv) + 1 / (1 + ti)) - 1
wrdata loop_ph1.dat T

let tv = -(v(xph2v.xp) - v(xph2v.xn)) / (v(xph2v.yp) - v(xph2v.yn))
let ix = i(v.xph2i.vbp) - i(v.xph2i.vbn)
let ti = ix / (1 - ix)
let T = 1 / (1 / (1 + tv) + 1 / (1 + ti)) - 1
wrdata loop_ph2.dat T

let tv = -(v(xazv.xp) - v(xazv.xn)) / (v(xazv.yp) - v(xazv.yn))
let ix = i(v.xazi.vbp) - i(v.xazi.vbn)
let ti = ix / (1 - ix)
let T = 1 / (1 / (1 + tv) + 1 / (1 + ti)) - 1
wrdata loop_az.dat T

* common-mode loops
let tv = -(v(xcmchopv.xp) + v(xcmchopv.xn)) / (v(xcmchopv.yp) + v(xcmchopv.yn))
let ix = i(v.xcmchopi.vbp) + i(v.xcmchopi.vbn)
let ti = ix / (1 - ix)
let T = 1 / (1 / (1 + tv) + 1 / (1 + ti)) - 1
wrdata loop_cmchop.dat T

let tv = -(v(xcmazv.xp) + v(xcmazv.xn)) / (v(xcmazv.yp) + v(xcmazv.yn))
let ix = i(v.xcmazi.vbp) + i(v.xcmazi.vbn)
let ti = ix / (1 - ix)
let T = 1 / (1 / (1 + tv) + 1 / (1 + ti)) - 1
wrdata loop_cmaz.dat T
rusage time
.endc
.end
