lpf_stability: loop gain of the low-pass op-amps in LA, LB and common mode
* ---------------------------------------------------------------------------
* lpf_stability.sp   low-pass op-amp loop gains, both phases
* ---------------------------------------------------------------------------

* Loops are opened by Middlebrook double injection (a voltage run and a
* current run), so the loading on both sides of each break is kept. The
* common-mode copies build each op-amp from its two halves (lpf_amp and
* lpf_cmfb, exactly lpf_opamp) to open the loop at CMS. Inductors of 1e12 H
* give the floating summing nodes and CMS their DC levels and are open from
* 10 Hz up. Labels: la, lb for op-amp 1, la2, lb2 for op-amp 2, cm, cmb,
* cm2, cm2b for the common-mode loops in LA and LB.

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------

VDD   vdd    0 {vdd}
VCM   vcm    0 {vdd/2}
VAP   ampp_s 0 {vdd/2}
VAN   ampn_s 0 {vdd/2}
RAP   ampp_s ampp 1k
RAN   ampn_s ampn 1k

* ---------------------------------------------------------------------------
* LA configuration, differential loops
* ---------------------------------------------------------------------------

* phases
Vla_a   la_a  0 {vdd}
Vlab_a  lab_a 0 0
Vlb_a   lb_a  0 0
Vlbb_a  lbb_a 0 {vdd}

* network and load
Xnet_a vdd 0 ampp ampn vcm la_a lab_a lb_a lbb_a a1p_a a1n_a y1p_a y1n_a a2p_a a2n_a y2p_a y2n_a lpf_net
XCLP_a y2p_a 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
XCLN_a y2n_a 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

* op-amp 1
Ib1_a   ibl1_a 0 5u
Rb1_a   ibl1_a 0 10meg
Xop1_a  vdd 0 a1p_a a1n_a o1p_a o1n_a vcm ibl1_a la_a lab_a lb_a lbb_a lpf_opamp

* break at the outputs
Vd1p_a  y1p_a o1p_a dc 0 ac 0
Vd1n_a  y1n_a o1n_a dc 0 ac 0 180
Id1p_a  0 y1p_a dc 0 ac 0
Id1n_a  0 y1n_a dc 0 ac 0 180

* DC paths
Ecm1_a  e1_a 0 vol='v(xop1_a.vbn)+10*((v(o1p_a)+v(o1n_a))/2-v(vcm))'
Lcm1_a  e1_a xop1_a.cms 1e12
Lxp1_a  y1p_a a1n_a 1e12
Lxn1_a  y1n_a a1p_a 1e12

* op-amp 2
Ib2_a   ibl2_a 0 5u
Rb2_a   ibl2_a 0 10meg
Xop2_a  vdd 0 a2p_a a2n_a o2p_a o2n_a vcm ibl2_a la_a lab_a lb_a lbb_a lpf_opamp

* break at the outputs
Vd2p_a  y2p_a o2p_a dc 0 ac 0
Vd2n_a  y2n_a o2n_a dc 0 ac 0 180
Id2p_a  0 y2p_a dc 0 ac 0
Id2n_a  0 y2n_a dc 0 ac 0 180

* DC paths
Ecm2_a  e2_a 0 vol='v(xop2_a.vbn)+10*((v(o2p_a)+v(o2n_a))/2-v(vcm))'
Lcm2_a  e2_a xop2_a.cms 1e12
Lxp2_a  y2p_a a2n_a 1e12
Lxn2_a  y2n_a a2p_a 1e12

* ---------------------------------------------------------------------------
* LB configuration, differential loops
* ---------------------------------------------------------------------------

* phases
Vla_b   la_b  0 0
Vlab_b  lab_b 0 {vdd}
Vlb_b   lb_b  0 {vdd}
Vlbb_b  lbb_b 0 0

* network and load
Xnet_b vdd 0 ampp ampn vcm la_b lab_b lb_b lbb_b a1p_b a1n_b y1p_b y1n_b a2p_b a2n_b y2p_b y2n_b lpf_net
XCLP_b y2p_b 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
XCLN_b y2n_b 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

* op-amp 1
Ib1_b   ibl1_b 0 5u
Rb1_b   ibl1_b 0 10meg
Xop1_b  vdd 0 a1p_b a1n_b o1p_b o1n_b vcm ibl1_b la_b lab_b lb_b lbb_b lpf_opamp

* break at the outputs
Vd1p_b  y1p_b o1p_b dc 0 ac 0
Vd1n_b  y1n_b o1n_b dc 0 ac 0 180
Id1p_b  0 y1p_b dc 0 ac 0
Id1n_b  0 y1n_b dc 0 ac 0 180

* DC paths
Ecm1_b  e1_b 0 vol='v(xop1_b.vbn)+10*((v(o1p_b)+v(o1n_b))/2-v(vcm))'
Lcm1_b  e1_b xop1_b.cms 1e12
Lxp1_b  y1p_b a1n_b 1e12
Lxn1_b  y1n_b a1p_b 1e12

* op-amp 2
Ib2_b   ibl2_b 0 5u
Rb2_b   ibl2_b 0 10meg
Xop2_b  vdd 0 a2p_b a2n_b o2p_b o2n_b vcm ibl2_b la_b lab_b lb_b lbb_b lpf_opamp

* break at the outputs
Vd2p_b  y2p_b o2p_b dc 0 ac 0
Vd2n_b  y2n_b o2n_b dc 0 ac 0 180
Id2p_b  0 y2p_b dc 0 ac 0
Id2n_b  0 y2n_b dc 0 ac 0 180

* DC paths
Ecm2_b  e2_b 0 vol='v(xop2_b.vbn)+10*((v(o2p_b)+v(o2n_b))/2-v(vcm))'
Lcm2_b  e2_b xop2_b.cms 1e12
Lxp2_b  y2p_b a2n_b 1e12
Lxn2_b  y2n_b a2p_b 1e12

* ---------------------------------------------------------------------------
* LA configuration, common-mode loops
* ---------------------------------------------------------------------------

* phases
Vla_c   la_c  0 {vdd}
Vlab_c  lab_c 0 0
Vlb_c   lb_c  0 0
Vlbb_c  lbb_c 0 {vdd}

* network and load
Xnet_c vdd 0 ampp ampn vcm la_c lab_c lb_c lbb_c a1p_c a1n_c y1p_c y1n_c a2p_c a2n_c y2p_c y2n_c lpf_net
XCLP_c y2p_c 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
XCLN_c y2n_c 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

* op-amp 1 in halves
Ib1_c   ibl1_c 0 5u
Rb1_c   ibl1_c 0 10meg
Xamp1_c vdd 0 a1p_c a1n_c y1p_c y1n_c c1b_c vbn1_c ibl1_c lpf_amp
Xcmf1_c vdd 0 y1p_c y1n_c c1a_c vcm vbn1_c la_c lab_c lb_c lbb_c lpf_cmfb

* break at CMS
Vc1_c   c1b_c c1a_c dc 0 ac 0
Ic1_c   0 c1b_c dc 0 ac 0

* DC paths
Ecm1_c  e1_c 0 vol='v(vbn1_c)+10*((v(y1p_c)+v(y1n_c))/2-v(vcm))'
Lcm1_c  e1_c c1a_c 1e12
Lxp1_c  y1p_c a1n_c 1e12
Lxn1_c  y1n_c a1p_c 1e12

* op-amp 2 in halves
Ib2_c   ibl2_c 0 5u
Rb2_c   ibl2_c 0 10meg
Xamp2_c vdd 0 a2p_c a2n_c y2p_c y2n_c c2b_c vbn2_c ibl2_c lpf_amp
Xcmf2_c vdd 0 y2p_c y2n_c c2a_c vcm vbn2_c la_c lab_c lb_c lbb_c lpf_cmfb

* break at CMS
Vc2_c   c2b_c c2a_c dc 0 ac 0
Ic2_c   0 c2b_c dc 0 ac 0

* DC paths
Ecm2_c  e2_c 0 vol='v(vbn2_c)+10*((v(y2p_c)+v(y2n_c))/2-v(vcm))'
Lcm2_c  e2_c c2a_c 1e12
Lxp2_c  y2p_c a2n_c 1e12
Lxn2_c  y2n_c a2p_c 1e12

* ---------------------------------------------------------------------------
* LB configuration, common-mode loops
* ---------------------------------------------------------------------------

* phases
Vla_d   la_d  0 0
Vlab_d  lab_d 0 {vdd}
Vlb_d   lb_d  0 {vdd}
Vlbb_d  lbb_d 0 0

* network and load
Xnet_d vdd 0 ampp ampn vcm la_d lab_d lb_d lbb_d a1p_d a1n_d y1p_d y1n_d a2p_d a2n_d y2p_d y2n_d lpf_net
XCLP_d y2p_d 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
XCLN_d y2n_d 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

* op-amp 1 in halves
Ib1_d   ibl1_d 0 5u
Rb1_d   ibl1_d 0 10meg
Xamp1_d vdd 0 a1p_d a1n_d y1p_d y1n_d c1b_d vbn1_d ibl1_d lpf_amp
Xcmf1_d vdd 0 y1p_d y1n_d c1a_d vcm vbn1_d la_d lab_d lb_d lbb_d lpf_cmfb

* break at CMS
Vc1_d   c1b_d c1a_d dc 0 ac 0
Ic1_d   0 c1b_d dc 0 ac 0

* DC paths
Ecm1_d  e1_d 0 vol='v(vbn1_d)+10*((v(y1p_d)+v(y1n_d))/2-v(vcm))'
Lcm1_d  e1_d c1a_d 1e12
Lxp1_d  y1p_d a1n_d 1e12
Lxn1_d  y1n_d a1p_d 1e12

* op-amp 2 in halves
Ib2_d   ibl2_d 0 5u
Rb2_d   ibl2_d 0 10meg
Xamp2_d vdd 0 a2p_d a2n_d y2p_d y2n_d c2b_d vbn2_d ibl2_d lpf_amp
Xcmf2_d vdd 0 y2p_d y2n_d c2a_d vcm vbn2_d la_d lab_d lb_d lbb_d lpf_cmfb

* break at CMS
Vc2_d   c2b_d c2a_d dc 0 ac 0
Ic2_d   0 c2b_d dc 0 ac 0

* DC paths
Ecm2_d  e2_d 0 vol='v(vbn2_d)+10*((v(y2p_d)+v(y2n_d))/2-v(vcm))'
Lcm2_d  e2_d c2a_d 1e12
Lxp2_d  y2p_d a2n_d 1e12
Lxn2_d  y2n_d a2p_d 1e12

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.control
set num_threads=1
op

* la
alter @vd1p_a[acmag]=0.5
alter @vd1n_a[acmag]=0.5
ac dec 20 10 1g
let tv = -(v(o1p_a)-v(o1n_a))/(v(y1p_a)-v(y1n_a))
alter @vd1p_a[acmag]=0
alter @vd1n_a[acmag]=0
alter @id1p_a[acmag]=0.5
alter @id1n_a[acmag]=0.5
ac dec 20 10 1g
let ti = (i(vd1p_a)-i(vd1n_a))/(1-(i(vd1p_a)-i(vd1n_a)))
let T = (ac1.tv*ti-1)/(ac1.tv+ti+2)
wrdata loop_la.dat T
alter @id1p_a[acmag]=0
alter @id1n_a[acmag]=0

* la2
alter @vd2p_a[acmag]=0.5
alter @vd2n_a[acmag]=0.5
ac dec 20 10 1g
let tv = -(v(o2p_a)-v(o2n_a))/(v(y2p_a)-v(y2n_a))
alter @vd2p_a[acmag]=0
alter @vd2n_a[acmag]=0
alter @id2p_a[acmag]=0.5
alter @id2n_a[acmag]=0.5
ac dec 20 10 1g
let ti = (i(vd2p_a)-i(vd2n_a))/(1-(i(vd2p_a)-i(vd2n_a)))
let T = (ac3.tv*ti-1)/(ac3.tv+ti+2)
wrdata loop_la2.dat T
alter @id2p_a[acmag]=0
alter @id2n_a[acmag]=0

* lb
alter @vd1p_b[acmag]=0.5
alter @vd1n_b[acmag]=0.5
ac dec 20 10 1g
let tv = -(v(o1p_b)-v(o1n_b))/(v(y1p_b)-v(y1n_b))
alter @vd1p_b[acmag]=0
alter @vd1n_b[acmag]=0
alter @id1p_b[acmag]=0.5
alter @id1n_b[acmag]=0.5
ac dec 20 10 1g
let ti = (i(vd1p_b)-i(vd1n_b))/(1-(i(vd1p_b)-i(vd1n_b)))
let T = (ac5.tv*ti-1)/(ac5.tv+ti+2)
wrdata loop_lb.dat T
alter @id1p_b[acmag]=0
alter @id1n_b[acmag]=0

* lb2
alter @vd2p_b[acmag]=0.5
alter @vd2n_b[acmag]=0.5
ac dec 20 10 1g
let tv = -(v(o2p_b)-v(o2n_b))/(v(y2p_b)-v(y2n_b))
alter @vd2p_b[acmag]=0
alter @vd2n_b[acmag]=0
alter @id2p_b[acmag]=0.5
alter @id2n_b[acmag]=0.5
ac dec 20 10 1g
let ti = (i(vd2p_b)-i(vd2n_b))/(1-(i(vd2p_b)-i(vd2n_b)))
let T = (ac7.tv*ti-1)/(ac7.tv+ti+2)
wrdata loop_lb2.dat T
alter @id2p_b[acmag]=0
alter @id2n_b[acmag]=0

* cm
alter @vc1_c[acmag]=1
ac dec 20 10 1g
let tv = -v(c1a_c)/v(c1b_c)
alter @vc1_c[acmag]=0
alter @ic1_c[acmag]=1
ac dec 20 10 1g
let ti = i(vc1_c)/(1-i(vc1_c))
let T = (ac9.tv*ti-1)/(ac9.tv+ti+2)
wrdata loop_cm.dat T
alter @ic1_c[acmag]=0

* cm2
alter @vc2_c[acmag]=1
ac dec 20 10 1g
let tv = -v(c2a_c)/v(c2b_c)
alter @vc2_c[acmag]=0
alter @ic2_c[acmag]=1
ac dec 20 10 1g
let ti = i(vc2_c)/(1-i(vc2_c))
let T = (ac11.tv*ti-1)/(ac11.tv+ti+2)
wrdata loop_cm2.dat T
alter @ic2_c[acmag]=0

* cmb
alter @vc1_d[acmag]=1
ac dec 20 10 1g
let tv = -v(c1a_d)/v(c1b_d)
alter @vc1_d[acmag]=0
alter @ic1_d[acmag]=1
ac dec 20 10 1g
let ti = i(vc1_d)/(1-i(vc1_d))
let T = (ac13.tv*ti-1)/(ac13.tv+ti+2)
wrdata loop_cmb.dat T
alter @ic1_d[acmag]=0

* cm2b
alter @vc2_d[acmag]=1
ac dec 20 10 1g
let tv = -v(c2a_d)/v(c2b_d)
alter @vc2_d[acmag]=0
alter @ic2_d[acmag]=1
ac dec 20 10 1g
let ti = i(vc2_d)/(1-i(vc2_d))
let T = (ac15.tv*ti-1)/(ac15.tv+ti+2)
wrdata loop_cm2b.dat T
alter @ic2_d[acmag]=0
rusage time
.endc
.end
