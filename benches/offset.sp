bantam-chop offset: input offset after autozero and chopping
* ---------------------------------------------------------------------------
* offset.sp   input-referred offset and its drift
* ---------------------------------------------------------------------------

.param tone_amp = 0
.param az_sel1  = 0
.param az_sel0  = 0
.param vcm_in   = 0.1

* reltol = 2e-4 read the offset of ss_cold sample 3 and ff_hot sample 7
* within 0.6 uV of runs at 1e-5, and the drift of ff_hot sample 7 over the
* limit as 1e-5 does (1.41 and 1.11 uV/ms), where 1e-4 and 3e-4 read it
* under; at 1e-3 the low-pass start-up leaves a numerical ripple of 0.1 uV
* until about 95 us (doc/simulation-options.md).
* At 1e-3 and 1e-4 the held output moves by 0.03 to 0.15 uV after about
* 120 us, which runs at 1e-5 do not show, so the run ends at 120 us
* (doc/failures/offset-drift-solver.md).
.options klu reltol=2e-4

.include $ROOT/cells/bantam.spice
.include $ROOT/benches/fixture.inc

* The low-pass start-up after the first window dies out by about 90 us, when
* READY rises, so both offset reads come later: 90 to 105 us and 105 to
* 120 us, and the drift is fitted over the six whole chop periods.
Vshp   shp   0     {vcm_in}
Vshn   shn   0     {vcm_in}

.control
set num_threads=1
save v(outp) v(outn)
tran 20n 120u
let vout = v(outp) - v(outn)
wrdata offset.dat vout
let time_points = length(vout)
print time_points
rusage time
.endc

.end
