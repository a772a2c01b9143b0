hold leak check: autozero hold node drift at 125 C, slow corner
* ---------------------------------------------------------------------------
* hold_leak_check.sp   autozero hold node drift at 125 C
* ---------------------------------------------------------------------------

* The hold switch and capacitor of core.spice, with the switch off and
* no voltage across it. The drift is scaled to the longest autozero period,
* 4096 chop periods or 20.48 ms, for the preset of benches/az_hold.sp.
.lib @PDK_ROOT@/sky130A/libs.tech/ngspice/sky130.lib.spice ss_mm
.temp 125
.option seed=1

Vazp  azp   0     0.9
Vazn  azn   0     0.9
XMH1  azp   0     hp    0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2  azn   0     hn    0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCH1  hp    0     sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCH2  hn    0     sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ic v(hp)=0.9 v(hn)=0.9

.control
set num_threads=1
tran 10n 20u uic
meas tran hp_end find v(hp) at=20u
meas tran hn_end find v(hn) at=20u
let scale = 20.48e-3 / 20e-6
let hold_cm_mv   = 1e3 * scale * ((hp_end + hn_end) / 2 - 0.9)
let hold_diff_mv = 1e3 * scale * (hp_end - hn_end)
print hold_cm_mv hold_diff_mv
.endc

.end
