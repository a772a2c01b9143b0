bantam-chop offset: input offset after autozero and chopping
* ---------------------------------------------------------------------------
* offset.sp   input-referred offset and its drift
* ---------------------------------------------------------------------------

.param tone_amp = 0
.param az_sel1  = 0
.param az_sel0  = 0
.param vcm_in   = 0.1

.options klu

.include $ROOT/cells/bantam.spice
.include $ROOT/benches/fixture.inc

* The low-pass start-up after the first window dies out by about 90 us, so
* both offset reads come later.
Vshp   shp   0     {vcm_in}
Vshn   shn   0     {vcm_in}

.control
set num_threads=1
save v(outp) v(outn)
tran 20n 150u
let vout = v(outp) - v(outn)
wrdata offset.dat vout
let time_points = length(vout)
print time_points
rusage time
.endc

.end
