* ---------------------------------------------------------------------------
* fixture.inc   supply, bias, clock, reset and load of the amplifier
* ---------------------------------------------------------------------------
* A deck sets tone_amp (0 for a clean supply), az_sel1 and az_sel0 (in volts)
* and drives the shunt nodes shp and shn, then includes this file.

* ---------------------------------------------------------------------------
* Supply through 1 Ohm with the chip's decoupling
* ---------------------------------------------------------------------------

Vsup   sup   0     dc {vdd} sin({vdd} {tone_amp} 10k)
Rsup   sup   vdd   1
Cdec   vdd   0     1n

* ---------------------------------------------------------------------------
* Bias from a mirror, clock and reset through their source impedance
* ---------------------------------------------------------------------------

Ibias  ibias 0     5u
Rbias  ibias 0     10meg

Vclk   clk_s 0     pulse(0 {vdd} 0 1n 1n 77.125n 156.25n)
Rclk   clk_s clk   50
Vrst   rst_s 0     pwl(0 0 1u 0 1.001u {vdd})
Rrst   rst_s rstn  50
Vsel1  sel1  0     {az_sel1}
Vsel0  sel0  0     {az_sel0}

* ---------------------------------------------------------------------------
* Shunt, 1 kOhm a side, and the amplifier with its load
* ---------------------------------------------------------------------------

Rinp   shp   inp   1k
Rinn   shn   inn   1k

Xdut   vdd 0 inp inn outp outn ibias clk rstn sel1 sel0 ready hold bantam
Cloadp outp  0     2p
Cloadn outn  0     2p
