bantam-chop model: low-pass step response for the model's coefficients
* ---------------------------------------------------------------------------
* lpf_block.sp   low-pass and its op-amps driven by amplifier levels
* ---------------------------------------------------------------------------
* model/bench.py puts the corner's header and cells ahead of this deck.
* The phases are the sequencer's: 16 cycles of 156.25 ns a half-period,
* LB high in cycles 0.5 to 9 and LA in 10.5 to 15, rising edges half a
* cycle late as the sequencer makes them.

.param tclk  = 156.25n
.param thalf = {16*tclk}

* ---------------------------------------------------------------------------
* Supply, bias and references
* ---------------------------------------------------------------------------

Vsup   sup   0     {vdd}
Rsup   sup   vdd   1
Cdec   vdd   0     1n
Ibias  ibias 0     5u
Rbias  ibias 0     10meg

Xrefs  vdd 0 ibias vref_az vref_chop ibc ibm ibl1 ibl2 refs
Rlc    ibc   vdd   200k
Rlm    ibm   vdd   200k

* ---------------------------------------------------------------------------
* Phases through 50 Ohm with 1 ns edges
* ---------------------------------------------------------------------------

Vla    la_s  0     pulse(0 {vdd}  {10.5*tclk} 1n 1n {4.5*tclk-1n} {thalf})
Vlab   lab_s 0     pulse({vdd} 0  {10.5*tclk} 1n 1n {4.5*tclk-1n} {thalf})
Vlb    lb_s  0     pulse(0 {vdd}  {0.5*tclk}  1n 1n {8.5*tclk-1n} {thalf})
Vlbb   lbb_s 0     pulse({vdd} 0  {0.5*tclk}  1n 1n {8.5*tclk-1n} {thalf})
Rla    la_s  la    50
Rlab   lab_s lab   50
Rlb    lb_s  lb    50
Rlbb   lbb_s lbb   50

* ---------------------------------------------------------------------------
* Amplifier levels through the buffers' output resistance
* ---------------------------------------------------------------------------

* Levels change at the start of a half-period, as the switched op-amp's
* output does after its reset.
Vlev   lev   0     pwl(0 0  10u 0  10.001u 0.6  30u 0.6  30.001u -0.6  50u -0.6  50.001u 1.2
+                      70u 1.2  70.001u -1.2  90u -1.2  90.001u 0.3  110u 0.3)
Bampp  ampp_s 0    v = v(vref_chop) + 0.5*v(lev)
Bampn  ampn_s 0    v = v(vref_chop) - 0.5*v(lev)
Rampp  ampp_s ampp 1k
Rampn  ampn_s ampn 1k

* ---------------------------------------------------------------------------
* Low-pass with the output load
* ---------------------------------------------------------------------------

Xlpfn  vdd 0 ampp ampn vref_chop la lab lb lbb a1p a1n y1p y1n a2p a2n outn outp lpf_net
Xlpf1  vdd 0 a1p a1n y1p y1n vref_chop ibl1 la lab lb lbb lpf_opamp
Xlpf2  vdd 0 a2p a2n outn outp vref_chop ibl2 la lab lb lbb lpf_opamp
Cloadp outp  0     2p
Cloadn outn  0     2p

.control
set num_threads=1
save v(outp) v(outn) v(lev)
tran 20n 110u
let vout = v(outp) - v(outn)
let vin  = v(lev)
wrdata lpf_block.dat vout vin
let time_points = length(vout)
print time_points
rusage time
.endc

.end
