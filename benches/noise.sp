bantam-chop noise: input noise estimate from .noise and the reset kT/C
* ---------------------------------------------------------------------------
* noise.sp   input noise density estimate
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figure is an estimate: .noise of the closed loop held in
* the PH1 chop configuration, folded by the 400 kHz sampling, plus the
* virtual-ground reset kT/C taken from the capacitance at VGP.

* The three networks share one operating point. At ss_cold Newton needed
* more than its default 100 iterations for it once gmin and source stepping
* had given up, so it gets 500.
.options itl1=500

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

* ---------------------------------------------------------------------------
* Low-pass held in LA
* ---------------------------------------------------------------------------

* Cs and Cfb sample the first op-amp's summing node at the end of LA, where
* the op-amp runs at unity gain. The probe sums the voltages across both,
* P side less N side, which is their charge over Cfb for Cs = Cfb. It holds
* the kT/C of their switches and resistors and the noise of both op-amps as
* the sampling resistors filter it. Inductors of 1e12 H set CMS and the
* second summing node at DC only, as in the lpf_stability bench.
Vlpap  lpf_ampp 0  dc {vdd/2} ac 1
Vlpan  lpf_ampn 0  dc {vdd/2}
Xlpfn  vdd 0 lpf_ampp lpf_ampn vref_chop hi lo lo hi lpf_a1p lpf_a1n lpf_y1p lpf_y1n
+      lpf_a2p lpf_a2n lpf_y2p lpf_y2n lpf_net
Xlpf1  vdd 0 lpf_a1p lpf_a1n lpf_y1p lpf_y1n vref_chop lpf_ib1 hi lo lo hi lpf_opamp
Xlpf2  vdd 0 lpf_a2p lpf_a2n lpf_y2p lpf_y2n vref_chop lpf_ib2 hi lo lo hi lpf_opamp
Clpfp  lpf_y2p 0   2p
Clpfn  lpf_y2n 0   2p
Ilpf1  lpf_ib1 0   5u
Rlpf1  lpf_ib1 0   10meg
Ilpf2  lpf_ib2 0   5u
Rlpf2  lpf_ib2 0   10meg
Elpf1  lpf_e1  0   vol='v(xlpf1.vbn)+10*((v(lpf_y1p)+v(lpf_y1n))/2-v(vref_chop))'
Llpf1  lpf_e1  xlpf1.cms 1e12
Elpf2  lpf_e2  0   vol='v(xlpf2.vbn)+10*((v(lpf_y2p)+v(lpf_y2n))/2-v(vref_chop))'
Llpf2  lpf_e2  xlpf2.cms 1e12
Llpfp  lpf_y2p lpf_a2n 1e12
Llpfn  lpf_y2n lpf_a2p 1e12
Elpfq  lpf_q   0   vol='v(xlpfn.sip)+v(xlpfn.fbp)-v(xlpfn.sin)-v(xlpfn.fbn)-2*(v(lpf_a1n)-v(lpf_a1p))'

* Passive copies in LA give Cs and Cfb as the charge that AMPP and the
* output move into the first summing node, held with its op-amp output.
Vlcap  lpfc_ampp 0 dc {vdd/2} ac 1
Vlcan  lpfc_ampn 0 dc {vdd/2}
Vlcs   lpfc_a1n  0 dc {vdd/2}
Vlcsn  lpfc_a1p  0 dc {vdd/2}
Vlc2   lpfc_a2   0 dc {vdd/2}
Xlpfc  vdd 0 lpfc_ampp lpfc_ampn vref_chop hi lo lo hi lpfc_a1p lpfc_a1n lpfc_a1n lpfc_a1p
+      lpfc_a2 lpfc_a2 lpfc_a2 lpfc_a2 lpf_net
Vldy   lpfd_y2n  0 dc {vdd/2} ac 1
Vlda   lpfd_amp  0 dc {vdd/2}
Vlds   lpfd_a1n  0 dc {vdd/2}
Vldsn  lpfd_a1p  0 dc {vdd/2}
Vld2   lpfd_a2   0 dc {vdd/2}
Xlpfd  vdd 0 lpfd_amp lpfd_amp vref_chop hi lo lo hi lpfd_a1p lpfd_a1n lpfd_a1n lpfd_a1p
+      lpfd_a2 lpfd_a2 lpfd_a2 lpfd_y2n lpf_net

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

* low-pass
noise v(lpf_q) vlpap dec 20 1 1g
setplot previous
wrdata noise_lpf.dat onoise_spectrum
ac lin 1 1k 1k
let cs  = abs(imag(i(vlcs))) / (2*pi*1k)
let cfb = abs(imag(i(vlds))) / (2*pi*1k)
wrdata noise_lpf_caps.dat cs cfb
rusage time
.endc

.end
