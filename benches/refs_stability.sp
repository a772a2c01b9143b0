bantam-chop refs stability: loop gain of the VREF_AZ and VREF_CHOP followers
* ---------------------------------------------------------------------------
* refs_stability.sp   reference follower loop gains
* ---------------------------------------------------------------------------

* Each follower feeds its output straight back to its inverting gate, so the
* feedback factor is exactly one. A current injected into the setting node
* (az_set, chop_set) gives the closed-loop gain H = A / (1 + A) from that
* gate to the output, and the loop gain is A = H / (1 - H). Each follower is
* measured unloaded and with the switched load that it sees in a reset.

* ---------------------------------------------------------------------------
* Supply and four copies of the block
* ---------------------------------------------------------------------------

VDD   vdd   0     {vdd}

.subckt refs_loaded VDD AZ CHOP params: RAZ=1g CAZ=1f RCH=1g CCH=1f
Ib    ibias 0     5u
Rb    ibias 0     10meg
X     VDD 0 ibias AZ CHOP ibc ibm ibl1 ibl2 refs
XLC   ibc   ibc   VDD  VDD  sky130_fd_pr__pfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58
XLM   ibm   ibm   VDD  VDD  sky130_fd_pr__pfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58
XLL1  ibl1  ibl1  VDD  VDD  sky130_fd_pr__pfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58
XLL2  ibl2  ibl2  VDD  VDD  sky130_fd_pr__pfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58
RLA   AZ    la    {RAZ}
CLA   la    0     {CAZ}
RLC   CHOP  lc    {RCH}
CLC   lc    0     {CCH}
.ends refs_loaded

* unloaded, and in a reset: VG (2 x 22 pF) through its switches on VREF_AZ,
* the output reset and low-pass capacitors on VREF_CHOP
Xfree vdd az_free chop_free refs_loaded RAZ=1g  CAZ=1f  RCH=1g  CCH=1f
Xrst  vdd az_rst  chop_rst  refs_loaded RAZ=500 CAZ=44p RCH=1k  CCH=10p

Iaz   0     xfree.x.az_set    dc 0 ac 1
Iazr  0     xrst.x.az_set     dc 0 ac 1

* VREF_CHOP is measured in two more copies, so no injection disturbs the other loop
Xcfree vdd azc_free cfree refs_loaded RAZ=1g  CAZ=1f  RCH=1g  CCH=1f
Xcrst  vdd azc_rst  crst  refs_loaded RAZ=500 CAZ=44p RCH=1k  CCH=10p
Ich   0     xcfree.x.chop_set dc 0 ac 1
Ichr  0     xcrst.x.chop_set  dc 0 ac 1

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.control
set num_threads=1
ac dec 40 10 1e9

let h = v(az_free) / v(xfree.x.az_set)
let T = h / (1 - h)
wrdata loop_az.dat T
let h = v(az_rst) / v(xrst.x.az_set)
let T = h / (1 - h)
wrdata loop_az_reset.dat T
let h = v(cfree) / v(xcfree.x.chop_set)
let T = h / (1 - h)
wrdata loop_chop.dat T
let h = v(crst) / v(xcrst.x.chop_set)
let T = h / (1 - h)
wrdata loop_chop_reset.dat T
rusage time
.endc
.end
