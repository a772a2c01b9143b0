* ---------------------------------------------------------------------------
* refs.spice   reference voltages and bias current mirrors
* ---------------------------------------------------------------------------

.subckt refs VDD VSS IBIAS VREF_AZ VREF_CHOP IBC IBM IBL1 IBL2

* ---------------------------------------------------------------------------
* PMOS mirror from IBIAS
* ---------------------------------------------------------------------------
* Unit device 8/2 at 2.5 uA. Long channel for matching, wide for a low VSG so
* the mirror outputs keep their headroom at 1.62 V, ss, -40 C.

* input diode, two units for 5 uA
XMPI1  IBIAS     IBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMPI2  IBIAS     IBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58

* NMOS reference branch, one unit
XMPN   nref      IBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58

* VREF_AZ setting resistor, two units
XMPR1  az_set    IBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMPR2  az_set    IBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58

* VREF_AZ buffer tail, one unit
XMPT   az_tail   IBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58

* VREF_AZ follower replica, one unit
XMPF   az_follow IBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58

* ---------------------------------------------------------------------------
* NMOS bias outputs
* ---------------------------------------------------------------------------
* Unit device 2/2 at 2.5 uA, each output two units for 5 uA.

XMNR   nref      nref   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58

XMBC1  IBC       nref   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMBC2  IBC       nref   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMBM1  IBM       nref   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMBM2  IBM       nref   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMBL11 IBL1      nref   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMBL12 IBL1      nref   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMBL21 IBL2      nref   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMBL22 IBL2      nref   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58

* VREF_CHOP buffer tail, one unit
XMNT   chop_tail nref   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58

* VREF_CHOP output sink, four units for 10 uA
XMNS1  VREF_CHOP nref   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMNS2  VREF_CHOP nref   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMNS3  VREF_CHOP nref   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMNS4  VREF_CHOP nref   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58

* ---------------------------------------------------------------------------
* VREF_AZ, 0.45 V
* ---------------------------------------------------------------------------
* Two-stage follower, PMOS input and NMOS output stage, with an NMOS source
* follower beside the output so that VREF_AZ sources as freely as it sinks.
* The VG reset kicks up to 0.3 pC of common-mode charge into VREF_AZ in
* either direction, and after a 1.2 V fall of the input common mode a reset
* must return about 48 pC within its 234 ns. 40 pF of MIM holds the node
* while the loop recovers. The source follower loads the output, so the loop
* has a gain of 20 to 40 and about 0.17 MHz of unity gain, and the output
* impedance stays below 100 Ohm at DC.

* 5 uA into 90 kOhm, filtered
XRAZ   az_set    VSS       VSS  sky130_fd_pr__res_high_po  w=0.35  l=89.5
XCRG   az_set    VSS       sky130_fd_pr__cap_mim_m3_1  w=22  l=22

* input pair, 16/2 for about 3 mV offset (1 sigma), feedback on the diode side
XMAI1  az_mirror VREF_AZ   az_tail  VDD  sky130_fd_pr__pfet_01v8_lvt w=16  l=2  ad=4.64   as=4.64   pd=32.58  ps=32.58
XMAI2  az_gate   az_set    az_tail  VDD  sky130_fd_pr__pfet_01v8_lvt w=16  l=2  ad=4.64   as=4.64   pd=32.58  ps=32.58

* mirror load, 4/4 so its mismatch stays below that of the input pair
XMAL1  az_mirror az_mirror VSS      VSS  sky130_fd_pr__nfet_01v8     w=4   l=4  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMAL2  az_gate   az_mirror VSS      VSS  sky130_fd_pr__nfet_01v8     w=4   l=4  ad=1.16   as=1.16   pd=8.58   ps=8.58

* output stage, 8x the load unit, sinks the 20 uA of the source follower
XMAO   VREF_AZ   az_gate   VSS      VSS  sky130_fd_pr__nfet_01v8     w=32  l=4  ad=9.28   as=9.28   pd=64.58  ps=64.58

* source follower replica, 2.5 uA through one follower unit into the setting
* resistor doubled, so its gate sits one VGS above a copy of 0.45 V
XRAF1  az_follow_src az_follow_mid VSS  sky130_fd_pr__res_high_po  w=0.35  l=89.5
XRAF2  az_follow_mid VSS           VSS  sky130_fd_pr__res_high_po  w=0.35  l=89.5
XMAR   az_follow az_follow az_follow_src VSS sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.5  ad=2.9  as=2.9  pd=20.58  ps=20.58

* 2 pF holds the follower gate against its own gate charge
XCAF   az_follow VSS       sky130_fd_pr__cap_mim_m3_1  w=31  l=31

* Source follower, eight units, 20 uA at rest, which XMAO sinks. LVT keeps
* the replica's PMOS unit out of triode at 1.62 V, -40 C. A fall of VREF_AZ
* opens the follower exponentially, to 3 to 7 mA with VREF_AZ at 0 V. Half as
* many units at rest left VG 35 to 50 mV short of VREF_AZ after the reset
* that follows a 1.2 V fall of the input common mode.
XMAF1  VDD       az_follow VREF_AZ  VSS  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMAF2  VDD       az_follow VREF_AZ  VSS  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMAF3  VDD       az_follow VREF_AZ  VSS  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMAF4  VDD       az_follow VREF_AZ  VSS  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMAF5  VDD       az_follow VREF_AZ  VSS  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMAF6  VDD       az_follow VREF_AZ  VSS  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMAF7  VDD       az_follow VREF_AZ  VSS  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMAF8  VDD       az_follow VREF_AZ  VSS  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58

* Miller compensation, 6 pF with 46 kOhm
XRAZC  az_gate   az_zero   VSS  sky130_fd_pr__res_high_po  w=0.35  l=45
XCAZC  az_zero   VREF_AZ   sky130_fd_pr__cap_mim_m3_1  w=55  l=55

* decoupling, 4 x 10 pF
XCAZ1  VREF_AZ   VSS       sky130_fd_pr__cap_mim_m3_1  w=70  l=70
XCAZ2  VREF_AZ   VSS       sky130_fd_pr__cap_mim_m3_1  w=70  l=70
XCAZ3  VREF_AZ   VSS       sky130_fd_pr__cap_mim_m3_1  w=70  l=70
XCAZ4  VREF_AZ   VSS       sky130_fd_pr__cap_mim_m3_1  w=70  l=70

* ---------------------------------------------------------------------------
* VREF_CHOP, VDD/2
* ---------------------------------------------------------------------------
* Two-stage follower, NMOS LVT input and PMOS output stage. The switched loads
* pump about 1 uA on average into VREF_CHOP, with short peaks of some hundred
* microamperes. The output sinks its 10 uA bias, ten times the average, and
* the 40 pF of MIM carries the peaks.

* divider, 800 kOhm a leg, filtered to both rails
XRCH   VDD       chop_set  VSS  sky130_fd_pr__res_high_po  w=0.35  l=800
XRCL   chop_set  VSS       VSS  sky130_fd_pr__res_high_po  w=0.35  l=800
XCCH   VDD       chop_set  sky130_fd_pr__cap_mim_m3_1  w=50  l=50
XCCL   chop_set  VSS       sky130_fd_pr__cap_mim_m3_1  w=50  l=50

* input pair, LVT for tail headroom at 0.81 V, 16/2 for about 2 mV offset
* (1 sigma) and feedback on the diode side
XMCI1  chop_mirror VREF_CHOP   chop_tail  VSS  sky130_fd_pr__nfet_01v8_lvt w=16  l=2  ad=4.64   as=4.64   pd=32.58  ps=32.58
XMCI2  chop_gate   chop_set    chop_tail  VSS  sky130_fd_pr__nfet_01v8_lvt w=16  l=2  ad=4.64   as=4.64   pd=32.58  ps=32.58

* mirror load, LVT so the input drains stay out of triode at ss, -40 C
XMCL1  chop_mirror chop_mirror VDD        VDD  sky130_fd_pr__pfet_01v8_lvt w=8   l=2  ad=2.32   as=2.32   pd=16.58  ps=16.58
XMCL2  chop_gate   chop_mirror VDD        VDD  sky130_fd_pr__pfet_01v8_lvt w=8   l=2  ad=2.32   as=2.32   pd=16.58  ps=16.58

* output stage, 8x the load unit for 10 uA at the mirror VSG
XMCO   VREF_CHOP   chop_gate   VDD        VDD  sky130_fd_pr__pfet_01v8_lvt w=64  l=2  ad=18.56  as=18.56  pd=128.58 ps=128.58

* Miller compensation, 6 pF with 61 kOhm
XRCHC  chop_gate   chop_zero   VSS  sky130_fd_pr__res_high_po  w=0.35  l=60
XCCHC  chop_zero   VREF_CHOP   sky130_fd_pr__cap_mim_m3_1  w=55  l=55

* decoupling, 2 x 10 pF to each rail so VREF_CHOP follows VDD/2 above the loop
XCCO1  VDD         VREF_CHOP   sky130_fd_pr__cap_mim_m3_1  w=70  l=70
XCCO2  VDD         VREF_CHOP   sky130_fd_pr__cap_mim_m3_1  w=70  l=70
XCCO3  VREF_CHOP   VSS         sky130_fd_pr__cap_mim_m3_1  w=70  l=70
XCCO4  VREF_CHOP   VSS         sky130_fd_pr__cap_mim_m3_1  w=70  l=70

.ends refs
