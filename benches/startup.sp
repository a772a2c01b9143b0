bantam-chop core start-up from a supply ramp
* ---------------------------------------------------------------------------
* startup.sp   replica bias settling after a supply ramp
* ---------------------------------------------------------------------------

* The frontend cell supplies Cin, Cf and the reset switches. The low-pass
* sampling capacitor is a 1 pF kit MIM instance.

* ---------------------------------------------------------------------------
* Supply, references and bias currents
* ---------------------------------------------------------------------------

VSUP vsup 0 pwl(0 0 1u {vdd})
RSUP vsup vdd 1
XCD  vdd  0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=10 $ 200 pF decoupling

VAZR vaz 0 pwl(0 0 1u 0.45)
RCH1 vdd vch 100k
RCH2 vch 0   100k

* The bias ports are sunk by an NMOS mirror as in the reference block, so
* they never go below VSS while the supply is low. The mirror's own
* reference is powered from a steady bench supply.
VREFS vref 0 1.8
IREF  vref nref 5u
XMRF  nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIC  ibc  nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIM  ibm  nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ROC   ibc  0 10meg
ROM   ibm  0 10meg

* ---------------------------------------------------------------------------
* Core in the chop state of P1
* ---------------------------------------------------------------------------

Xcore vdd 0 vgp vgn cfp cfn ampp ampn azp azn cmcc cmca vaz ibc
+ vdd 0 0 vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd core
Xcmfb vdd 0 ampp ampn azp azn vch vaz cmcc cmca ibm vdd 0 0 vdd 0 vdd cmfb

Xfe  vdd 0 shp shn vgp vgn cfp cfn ampp ampn vaz vch 0 vdd 0 vdd vdd 0 frontend
RSHP shp  vch 1k
RSHN shn  vch 1k
XCLP ampp 0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLN ampn 0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
CWP  ampp 0   0.3p $ estimated wire load, route to the low-pass
CWN  ampn 0   0.3p $ estimated wire load, route to the low-pass

.control
set num_threads=1
tran 5n 10u
meas tran replica_v find v(xcore.vbpr) at=10u
wrdata settle_replica.dat v(xcore.vbpr)
let time_points = length(v(xcore.vbpr))
print time_points
rusage time
.endc
.end
