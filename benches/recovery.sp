bantam-chop recovery: common-mode step and overload
* ---------------------------------------------------------------------------
* recovery.sp   amplifier recovery after a disturbance
* ---------------------------------------------------------------------------

* Both amplifiers share the supply, clock and reset of the fixture. Each
* has its own 5 uA bias, because a shared source would give each half.
* The Icarus run of the sequencer can be loaded only once per ngspice
* process, so the second amplifier is the top level without its sequencer
* and takes the phases of the first one (xdut.*_a).
.param tone_amp = 0
.param az_sel1  = 0
.param az_sel0  = 0
.param vcm_over = 0.1

.include $ROOT/cells/bantam.spice
.include $ROOT/benches/fixture.inc

* ---------------------------------------------------------------------------
* Second amplifier, bantam.spice without the sequencer
* ---------------------------------------------------------------------------

.subckt bantam_analog VDD VSS INP INN OUTP OUTN IBIAS
+      P1_A P2_A E1_A E2_A RST_A INZ_A INS_A LA_A LB_A AZ_A AZS_A HOLD_A READY_A

Xdrv  VDD VSS P1_A P2_A E1_A E2_A RST_A INZ_A INS_A LA_A LB_A AZ_A AZS_A HOLD_A READY_A
+     P1 P1B P2 P2B E1 E1B E2 E2B RST RSTB INZ INZB INS INSB LA LAB LB LBB AZ AZB AZS AZSB
+     HOLD READY clkdrv
Xrefs VDD VSS IBIAS VREF_AZ VREF_CHOP IBC IBM IBL1 IBL2 refs
Xcore VDD VSS VGP VGN CFP CFN AMPP AMPN AZP AZN CMC_CHOP CMC_AZ VREF_AZ IBC
+     P1 P1B P2 P2B E1 E1B E2 E2B AZ AZB AZS AZSB RST RSTB core
Xcmfb VDD VSS AMPP AMPN AZP AZN VREF_CHOP VREF_AZ CMC_CHOP CMC_AZ IBM E1 E1B E2 E2B AZ AZB cmfb
Xfe   VDD VSS INP INN VGP VGN CFP CFN AMPP AMPN VREF_AZ VREF_CHOP RST RSTB INZ INZB INS INSB frontend
Xlpfn VDD VSS AMPP AMPN VREF_CHOP LA LAB LB LBB A1P A1N Y1P Y1N A2P A2N OUTN OUTP lpf_net
Xlpf1 VDD VSS A1P A1N Y1P Y1N VREF_CHOP IBL1 LA LAB LB LBB lpf_opamp
Xlpf2 VDD VSS A2P A2N OUTN OUTP VREF_CHOP IBL2 LA LAB LB LBB lpf_opamp

.ends bantam_analog

* ---------------------------------------------------------------------------
* Common-mode step, 0 to 1.2 V at 60 us
* ---------------------------------------------------------------------------

Vcm    cm    0     pwl(0 0  60u 0  61u 1.2  100u 1.2)
Bshp   shp   0     v = v(cm) + 0.015
Bshn   shn   0     v = v(cm) - 0.015

* ---------------------------------------------------------------------------
* Overload, 150 mV from 50 us to 60 us
* ---------------------------------------------------------------------------

Vover  over_diff 0 pwl(0 0.03  50u 0.03  51u 0.15  60u 0.15  61u 0.03  100u 0.03)
Bovp   over_shp  0 v = {vcm_over} + 0.5*v(over_diff)
Bovn   over_shn  0 v = {vcm_over} - 0.5*v(over_diff)

Ibover over_ibias 0         5u
Rbover over_ibias 0         10meg
Rovp   over_shp   over_inp  1k
Rovn   over_shn   over_inn  1k

Xover  vdd 0 over_inp over_inn over_outp over_outn over_ibias
+      xdut.p1_a xdut.p2_a xdut.e1_a xdut.e2_a xdut.rst_a xdut.inz_a xdut.ins_a
+      xdut.la_a xdut.lb_a xdut.az_a xdut.azs_a xdut.hold_a xdut.ready_a
+      bantam_analog
Covp   over_outp  0         2p
Covn   over_outn  0         2p

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.control
set num_threads=1
save v(xdut.ampp) v(xdut.ampn) v(xover.ampp) v(xover.ampn) v(outp) v(outn) v(over_outp) v(over_outn)
tran 20n 100u
let amp_cm   = v(xdut.ampp) - v(xdut.ampn)
let amp_over = v(xover.ampp) - v(xover.ampn)
let out_cm   = v(outp) - v(outn)
let out_over = v(over_outp) - v(over_outn)
wrdata settle_cm.dat amp_cm
wrdata settle_overload.dat amp_over
wrdata lowpass.dat out_cm out_over
let time_points = length(amp_cm)
print time_points
rusage time
.endc

.end
