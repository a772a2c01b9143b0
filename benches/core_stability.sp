bantam-chop core, PH1 differential loop gain
* ---------------------------------------------------------------------------
* core_stability.sp   PH1 differential loop of the core alone
* ---------------------------------------------------------------------------

* The core runs in the PH1 chop state with static phases. Its loop is broken
* at the outputs and measured once with a series voltage and once with a
* shunt current, and the two are combined by Middlebrook's double-injection
* formula. The frontend cell closes the loop through Cf, the cmfb cell holds
* the output common mode, and each output carries the 1 pF low-pass sampling
* capacitor and 0.3 pF of route to it.

* A 100 MOhm servo sets the DC level of the virtual-ground and hold nodes,
* which float in this state. It acts below about 100 Hz.

.include $ROOT/cells/frontend.spice
.include $ROOT/cells/cmfb.spice

* ---------------------------------------------------------------------------
* Core in PH1 with its feedback network and load
* ---------------------------------------------------------------------------

.subckt ph1_loop VDD VAZ VCH IBC IBM params: vinj=1

* P1 and E1 closed, autozero and reset open
VON  ON   0 {vdd}
XC VDD 0 VGP VGN CFP CFN XP XN AZP AZN CMCC CMCA VAZ IBC
+ ON 0 0 ON ON 0 0 ON 0 ON 0 ON 0 ON core
XM VDD 0 YP YN AZP AZN VCH VAZ CMCC CMCA IBM ON 0 0 ON 0 ON cmfb

* series voltage or shunt current at the break
VBP  YP  XP  dc 0 ac {0.5*vinj}
VBN  YN  XN  dc 0 ac {-0.5*vinj}
IIP  0   YP  dc 0 ac {0.5*(1-vinj)}
IIN  0   YN  dc 0 ac {-0.5*(1-vinj)}

* frontend with the input switches on the shunt, 1 kOhm a side
XFE  VDD 0 SHP SHN VGP VGN CFP CFN YP YN VAZ VCH 0 ON 0 ON ON 0 frontend
RSHP SHP VCH 1k
RSHN SHN VCH 1k

* low-pass sampling capacitors and their route
XCLP YP  0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLN YN  0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
CWP  YP  0   0.3p
CWN  YN  0   0.3p

* DC servo of the floating nodes
ESP  SP  VAZ YP YN 0.5
ESN  SN  VAZ YN YP 0.5
RSP  SP  VGP 1e8
RSN  SN  VGN 1e8
RHP  XC.HP VAZ 1e8
RHN  XC.HN VAZ 1e8
RZP  AZP VAZ 1e8
RZN  AZN VAZ 1e8
.ends ph1_loop

* ---------------------------------------------------------------------------
* Supplies and the two injections
* ---------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VAZR vaz  0 0.45
VCHR vch  0 {vdd/2}
IB1  ib1  0 5u
IB2  ib2  0 5u
IB3  ib3  0 5u
IB4  ib4  0 5u

Xv   vdd vaz vch ib1 ib2 ph1_loop vinj=1
Xi   vdd vaz vch ib3 ib4 ph1_loop vinj=0

.control
set num_threads=1
op
ac dec 40 1 1e9
let tv = -(v(xv.xp) - v(xv.xn)) / (v(xv.yp) - v(xv.yn))
let ix = i(v.xi.vbp) - i(v.xi.vbn)
let ti = ix / (1 - ix)
let T = 1 / (1 / (1 + tv) + 1 / (1 + ti)) - 1
wrdata loop_ph1.dat T
rusage time
.endc
.end
