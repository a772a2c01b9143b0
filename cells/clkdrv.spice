* ---------------------------------------------------------------------------
* clkdrv.spice   phase drivers with matched true and complement
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Complementary pair driver
* ---------------------------------------------------------------------------
* The true path has two inverters and an always-on transmission gate, the
* complement path three inverters, so both see the same number of stages.
* Weak cross-coupled inverters between the two pre-driver nodes pull their
* crossings together across corners.

.subckt clkdrv_pair VDD VSS D OUT OUTB

* input stages, the true one wider because it also drives the gate
XMT0N  tin   D     VSS   VSS  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMT0P  tin   D     VDD   VDD  sky130_fd_pr__pfet_01v8  w=4.5  l=0.15  ad=1.305  as=1.305  pd=9.58   ps=9.58
XMC0N  cin   D     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMC0P  cin   D     VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98   ps=2.98

* delay-matching gate, sized with the true input stage for equal crossings
XMTGN  tin   VDD   tpre  VSS  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMTGP  tin   VSS   tpre  VDD  sky130_fd_pr__pfet_01v8  w=4.5  l=0.15  ad=1.305  as=1.305  pd=9.58   ps=9.58
XMC1N  cpre  cin   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMC1P  cpre  cin   VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.4  l=0.15  ad=0.696  as=0.696  pd=5.38   ps=5.38

* crossing keepers, weak against the paths
XMKTN  tpre  cpre  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMKTP  tpre  cpre  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78   ps=1.78
XMKCN  cpre  tpre  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMKCP  cpre  tpre  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78   ps=1.78

* output drivers, about 0.4 ns edges on 200 fF at ss, -40 C
XMTFN  OUT   tpre  VSS   VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMTFP  OUT   tpre  VDD   VDD  sky130_fd_pr__pfet_01v8  w=8    l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XMCFN  OUTB  cpre  VSS   VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMCFP  OUTB  cpre  VDD   VDD  sky130_fd_pr__pfet_01v8  w=8    l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58

.ends clkdrv_pair

* ---------------------------------------------------------------------------
* Pin buffer
* ---------------------------------------------------------------------------

.subckt clkdrv_buf VDD VSS D OUT

* input inverter
XMB0N  mid   D     VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMB0P  mid   D     VDD   VDD  sky130_fd_pr__pfet_01v8  w=2.4  l=0.15  ad=0.696  as=0.696  pd=5.38   ps=5.38

* output stage, about 2 ns edges on the 1 pF pin at ss, -40 C
XMB1N  OUT   mid   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMB1P  OUT   mid   VDD   VDD  sky130_fd_pr__pfet_01v8  w=9    l=0.15  ad=2.61   as=2.61   pd=18.58  ps=18.58

.ends clkdrv_buf

* ---------------------------------------------------------------------------
* Clock driver
* ---------------------------------------------------------------------------

.subckt clkdrv VDD VSS P1_D P2_D E1_D E2_D RST_D INZ_D INS_D LA_D LB_D AZ_D
+ AZS_D HOLD_D READY_D P1 P1B P2 P2B E1 E1B E2 E2B RST RSTB INZ INZB INS INSB
+ LA LAB LB LBB AZ AZB AZS AZSB HOLD READY

* chop phases
XP1     VDD VSS P1_D   P1   P1B   clkdrv_pair
XP2     VDD VSS P2_D   P2   P2B   clkdrv_pair
XE1     VDD VSS E1_D   E1   E1B   clkdrv_pair
XE2     VDD VSS E2_D   E2   E2B   clkdrv_pair

* network reset and input
XRST    VDD VSS RST_D  RST  RSTB  clkdrv_pair
XINZ    VDD VSS INZ_D  INZ  INZB  clkdrv_pair
XINS    VDD VSS INS_D  INS  INSB  clkdrv_pair

* low-pass
XLA     VDD VSS LA_D   LA   LAB   clkdrv_pair
XLB     VDD VSS LB_D   LB   LBB   clkdrv_pair

* autozero
XAZ     VDD VSS AZ_D   AZ   AZB   clkdrv_pair
XAZS    VDD VSS AZS_D  AZS  AZSB  clkdrv_pair

* status pins
XHOLD   VDD VSS HOLD_D  HOLD   clkdrv_buf
XREADY  VDD VSS READY_D READY  clkdrv_buf

.ends clkdrv
