bantam-chop noise: input noise estimate from .noise and the reset kT/C
* ---------------------------------------------------------------------------
* noise.sp   input noise density estimate
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figure is an estimate: .noise of the closed loop held in
* the PH1 chop configuration, folded by the 400 kHz sampling, plus the
* virtual-ground reset kT/C taken from the capacitance at VGP.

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
* Closed loop in PH1, Cin on INP
* ---------------------------------------------------------------------------

Vshp   shp   0     dc 0.1 ac 1
Vshn   shn   0     dc 0.1
Rinp   shp   inp   1k
Rinn   shn   inn   1k

Xcore  vdd 0 vgp vgn cfp cfn ampp ampn azp azn cmc_chop cmc_az vref_az ibc
+      hi lo lo hi hi lo lo hi lo hi lo hi lo hi core
Xcmfb  vdd 0 ampp ampn azp azn vref_chop vref_az cmc_chop cmc_az ibm hi lo lo hi lo hi cmfb
Xfe    vdd 0 inp inn vgp vgn cfp cfn ampp ampn vref_az vref_chop lo hi lo hi hi lo frontend

* low-pass sampling capacitors and wiring, estimate
Csp    ampp  0     1p
Csn    ampn  0     1p

* DC path for the virtual ground, which the reset sets in operation. At
* 125 C the junction leakage pulls a node held through 1 GOhm 0.25 V low and
* puts the input pair in triode, so the path is 100 MOhm (corner near 70 Hz).
Rvgp   vgp   vref_az 100meg
Rvgn   vgn   vref_az 100meg

* ---------------------------------------------------------------------------
* Capacitance at the virtual ground when the reset opens
* ---------------------------------------------------------------------------

* A second network, buffers off and outputs held as by the reset, is driven
* at VGP to read Cin and the total capacitance there.
Vcx    cxp   0     dc 0.1
Vcn    cxn   0     dc 0.1
Vvg    vgp2  0     dc 0.45 ac 1
Vvgn   vgn2  0     dc 0.45
Vop    ampp2 0     dc {vdd/2}
Von    ampn2 0     dc {vdd/2}
Xcore2 vdd 0 vgp2 vgn2 cfp2 cfn2 ampp2 ampn2 azp2 azn2 cmc_chop2 cmc_az2 vref_az ibc2
+      hi lo lo hi lo hi lo hi lo hi lo hi lo hi core
Xcmfb2 vdd 0 ampp2 ampn2 azp2 azn2 vref_chop vref_az cmc_chop2 cmc_az2 ibm2 lo hi lo hi lo hi cmfb
Xfe2   vdd 0 cxp cxn vgp2 vgn2 cfp2 cfn2 ampp2 ampn2 vref_az vref_chop lo hi lo hi hi lo frontend
Ib2    ibc2  0     5u
Ib3    ibm2  0     5u

.control
set num_threads=1
set sqrnoise=0
noise v(ampp,ampn) vshp dec 20 1 1g
setplot noise1
wrdata noise_spec.dat onoise_spectrum inoise_spectrum
ac lin 1 1k 1k
let cin  = abs(imag(i(vcx))) / (2*pi*1k)
let ctot = abs(imag(i(vvg))) / (2*pi*1k)



wrdata noise_caps.dat cin ctot
rusage time
.endc

.end
