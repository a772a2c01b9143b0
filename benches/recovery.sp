bantam-chop recovery: common-mode step and overload
* ---------------------------------------------------------------------------
* recovery.sp   amplifier recovery after a disturbance
* ---------------------------------------------------------------------------

* The three amplifiers share the supply, clock and reset of the fixture, and
* the other two take the phases of the first (benches/analog.inc). Each has
* its own 5 uA bias, because a shared source would split its current.
.param tone_amp = 0
.param az_sel1  = 0
.param az_sel0  = 0
.param vcm_over = 0.1

.include $ROOT/cells/bantam.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/analog.inc

* ---------------------------------------------------------------------------
* Common-mode step, 0 to 1.2 V at 60 us
* ---------------------------------------------------------------------------

Vcm    cm    0     pwl(0 0  60u 0  61u 1.2  100u 1.2)
Bshp   shp   0     v = v(cm) + 0.015
Bshn   shn   0     v = v(cm) - 0.015

* ---------------------------------------------------------------------------
* Common-mode step, 1.2 V to 0 V at 60 us
* ---------------------------------------------------------------------------

* The falling step takes the virtual ground about 1.1 V below VREF_AZ, and
* the next reset must return that charge through VREF_AZ.
Vcmf   cmf   0     pwl(0 1.2  60u 1.2  61u 0  100u 0)
Bfshp  fall_shp   0 v = v(cmf) + 0.015
Bfshn  fall_shn   0 v = v(cmf) - 0.015

Ibfall fall_ibias 0         5u
Rbfall fall_ibias 0         10meg
Rfp    fall_shp   fall_inp  1k
Rfn    fall_shn   fall_inn  1k

Xfall  vdd 0 fall_inp fall_inn fall_outp fall_outn fall_ibias
+      xdut.p1_a xdut.p2_a xdut.e1_a xdut.e2_a xdut.rst_a xdut.inz_a xdut.ins_a
+      xdut.la_a xdut.lb_a xdut.az_a xdut.azs_a xdut.hold_a xdut.ready_a
+      bantam_analog
Cfp    fall_outp  0         2p
Cfn    fall_outn  0         2p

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
save v(xdut.ampp) v(xdut.ampn) v(xover.ampp) v(xover.ampn) v(xfall.ampp) v(xfall.ampn)
save v(outp) v(outn) v(over_outp) v(over_outn) v(fall_outp) v(fall_outn)
save v(xfall.vgp) v(xfall.vgn) v(xfall.vref_az)
tran 20n 100u
let amp_cm   = v(xdut.ampp) - v(xdut.ampn)
let amp_fall = v(xfall.ampp) - v(xfall.ampn)
let amp_over = v(xover.ampp) - v(xover.ampn)
let out_cm   = v(outp) - v(outn)
let out_fall = v(fall_outp) - v(fall_outn)
let out_over = v(over_outp) - v(over_outn)
wrdata settle_cm.dat amp_cm
wrdata settle_cm_fall.dat amp_fall
wrdata settle_overload.dat amp_over
wrdata lowpass.dat out_cm out_fall out_over
wrdata fall_nodes.dat v(xfall.vgp) v(xfall.vgn) v(xfall.vref_az)
let time_points = length(amp_cm)
print time_points
rusage time
.endc

.end
