bantam-chop hold: autozero hold capacitor drift between windows
* ---------------------------------------------------------------------------
* hold.sp   drift of the autozero hold nodes at rest
* ---------------------------------------------------------------------------

* The core sits in the PH1 chop state with its autozero outputs parked, as
* between windows. The hold switches sample the parked outputs until 2 us
* and then hold. The drift from 10 us to 50 us is scaled to the longest
* autozero period, 4096 chop periods or 20.48 ms.

* ---------------------------------------------------------------------------
* Supply, bias and static phases
* ---------------------------------------------------------------------------

Vsup   vdd   0     {vdd}
Ibias  ibias 0     5u
Rbias  ibias 0     10meg

Vhi    hi    0     {vdd}
Vlo    lo    0     0

Xrefs  vdd 0 ibias vref_az vref_chop ibc ibm ibl1 ibl2 refs
Rl1    ibl1  vdd   200k
Rl2    ibl2  vdd   200k

* ---------------------------------------------------------------------------
* Closed loop in PH1, inputs at rest
* ---------------------------------------------------------------------------

Vshp   shp   0     0.1
Vshn   shn   0     0.1
Rinp   shp   inp   1k
Rinn   shn   inn   1k

Vazs   azs   0     pwl(0 {vdd} 2u {vdd} 2.001u 0)
Bazsb  azsb  0     v = {vdd} - v(azs)
Xcore  vdd 0 vgp vgn cfp cfn ampp ampn azp azn cmc_chop cmc_az vref_az ibc
+      hi lo lo hi hi lo lo hi lo hi azs azsb lo hi core
Xcmfb  vdd 0 ampp ampn azp azn vref_chop vref_az cmc_chop cmc_az ibm hi lo lo hi lo hi cmfb
Xfe    vdd 0 inp inn vgp vgn cfp cfn ampp ampn vref_az vref_chop lo hi lo hi hi lo frontend

Csp    ampp  0     1p
Csn    ampn  0     1p
Rvgp   vgp   vref_az 100meg
Rvgn   vgn   vref_az 100meg

.control
set num_threads=1
save v(xcore.hp) v(xcore.hn) v(azp) v(azn) v(vref_az)
tran 50n 50u
meas tran hp_start find v(xcore.hp) at=10u
meas tran hn_start find v(xcore.hn) at=10u
meas tran hp_end   find v(xcore.hp) at=50u
meas tran hn_end   find v(xcore.hn) at=50u
meas tran azp_v    find v(azp) at=50u
meas tran vref_v   find v(vref_az) at=50u
let scale = 20.48e-3 / 40e-6
let hold_cm_mv   = abs(1e3 * scale * ((hp_end + hn_end) - (hp_start + hn_start)) / 2)
let hold_diff_mv = abs(1e3 * scale * ((hp_end - hn_end) - (hp_start - hn_start)))
print hold_cm_mv hold_diff_mv
wrdata hold.dat v(xcore.hp) v(xcore.hn) v(azp) v(azn)
let time_points = length(v(xcore.hp))
print time_points
rusage time
.endc

.end
