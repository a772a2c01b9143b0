refs check: reference levels, bias currents, output impedance and charge kicks
* ---------------------------------------------------------------------------
* refs_check.sp   reference and bias mirror check
* ---------------------------------------------------------------------------

* models and cells come from signoff, or from make checks at tt

* ---------------------------------------------------------------------------
* Supply, bias and loads
* ---------------------------------------------------------------------------

* bias source with 10 MOhm output resistance
VDD   vdd   0     {vdd}
VMEAS vdd   vddr  0
IB    ibias 0     5u
RB    ibias 0     10meg
XDUT  vddr  0     ibias vaz vchop ibc ibm ibl1 ibl2 refs

* dummy diode loads of the bias ports
VMC   vdd   sc    0
VMM   vdd   sm    0
VML1  vdd   sl1   0
VML2  vdd   sl2   0
XLC   ibc   ibc   sc   vdd  sky130_fd_pr__pfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58
XLM   ibm   ibm   sm   vdd  sky130_fd_pr__pfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58
XLL1  ibl1  ibl1  sl1  vdd  sky130_fd_pr__pfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58
XLL2  ibl2  ibl2  sl2  vdd  sky130_fd_pr__pfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58

* ---------------------------------------------------------------------------
* Disturbances
* ---------------------------------------------------------------------------

* 0.3 pC each way on VREF_AZ, the peak common-mode charge of one VG reset
IKAZ  vaz   0     dc 0 ac 0 PWL(0 0 20u 0 20.01u 6u 20.05u 6u 20.06u 0 30u 0 30.01u -6u 30.05u -6u 30.06u 0)

* 0.1 pC each way on VREF_CHOP, then a steady 1 uA pumped in from 35 us
IKCH  vchop 0     dc 0 ac 0 PWL(0 0 22u 0 22.01u 2u 22.05u 2u 22.06u 0 32u 0 32.01u -2u 32.05u -2u 32.06u 0
+                               35u 0 35.1u -1u 40u -1u)

* 44 pF of virtual ground left 1.09 V below VREF_AZ by a 1.2 V fall of the
* input common mode, put back on VREF_AZ at 36 us for one 234 ns reset
VPRE  pre   0     -0.64
VPC   pc    0     PWL(0 1 35u 1 35.01u 0)
VRC   rc    0     PWL(0 0 36u 0 36.001u 1 36.234u 1 36.235u 0)
SPRE  pre   vgm   pc    0  swreset
CVG   vgm   0     44p
SRST  vgm   vgr   rc    0  swreset
RRST  vgr   vaz   500
.model swreset sw vt=0.5 vh=0.1 ron=10 roff=1e12

* unit test currents for the impedance sweep
IZAZ  0     vaz   dc 0 ac 1
IZCH  0     vchop dc 0 ac 1

.control
set num_threads=1

* output impedance
ac dec 20 10 100e6
let z_az   = mag(v(vaz))
let z_chop = mag(v(vchop))
meas ac z_az_dc     find z_az   at=10
meas ac z_az_400k   find z_az   at=400e3
meas ac z_az_6m4    find z_az   at=6.4e6
meas ac z_chop_dc   find z_chop at=10
meas ac z_chop_400k find z_chop at=400e3
meas ac z_chop_6m4  find z_chop at=6.4e6
echo "z_az_dc_ohm = $&z_az_dc"
echo "z_az_400k_ohm = $&z_az_400k"
echo "z_az_6m4_ohm = $&z_az_6m4"
echo "z_chop_dc_ohm = $&z_chop_dc"
echo "z_chop_400k_ohm = $&z_chop_400k"
echo "z_chop_6m4_ohm = $&z_chop_6m4"

* levels, currents and kicks
save vaz vchop vgm ibias vdd vmeas#branch vmc#branch vmm#branch vml1#branch vml2#branch
tran 5n 40u
let vdd_v = v(vdd)[length(vdd)-1]
meas tran vref_az_v   find v(vaz) at=19.9u
meas tran vref_chop_v find v(vchop) at=19.9u
meas tran ibias_v     find v(ibias) at=19.9u
meas tran idd_refs    avg vmeas#branch from=15u to=19.9u
meas tran i_ibc       avg vmc#branch from=15u to=19.9u
meas tran i_ibm       avg vmm#branch from=15u to=19.9u
meas tran i_ibl1      avg vml1#branch from=15u to=19.9u
meas tran i_ibl2      avg vml2#branch from=15u to=19.9u
meas tran az_min      min v(vaz) from=20u to=21u
meas tran az_max      max v(vaz) from=30u to=31u
meas tran az_sink_end find v(vaz) at=20.312u
meas tran az_src_end  find v(vaz) at=30.312u
meas tran ch_min      min v(vchop) from=22u to=23u
meas tran ch_max      max v(vchop) from=32u to=33u
meas tran ch_pumped   find v(vchop) at=39.9u
meas tran fall_min    min v(vaz) from=36u to=37u
meas tran fall_rel    find v(vgm) at=36.234u
meas tran fall_next   find v(vaz) at=38.734u

let chop_err_mv   = (vref_chop_v - vdd_v/2)*1e3
let az_kick_mv    = vref_az_v - az_min
if az_max - vref_az_v > vref_az_v - az_min
  let az_kick_mv = az_max - vref_az_v
end
let az_kick_mv    = az_kick_mv*1e3
let az_left_mv    = abs(az_sink_end - vref_az_v)
if abs(az_src_end - vref_az_v) > az_left_mv
  let az_left_mv = abs(az_src_end - vref_az_v)
end
let az_left_mv    = az_left_mv*1e3
let chop_kick_mv  = vref_chop_v - ch_min
if ch_max - vref_chop_v > chop_kick_mv
  let chop_kick_mv = ch_max - vref_chop_v
end
let chop_kick_mv  = chop_kick_mv*1e3
let chop_pump_mv  = (ch_pumped - vref_chop_v)*1e3
let az_fall_min_v   = fall_min
let az_fall_rel_mv  = abs(fall_rel - vref_az_v)*1e3
let az_fall_next_mv = abs(fall_next - vref_az_v)*1e3
let idd_total_ua  = (idd_refs + i_ibc + i_ibm + i_ibl1 + i_ibl2)*1e6
let idd_ua        = idd_refs*1e6
let ibc_ua        = i_ibc*1e6
let ibm_ua        = i_ibm*1e6
let ibl1_ua       = i_ibl1*1e6
let ibl2_ua       = i_ibl2*1e6

echo "vref_az_v = $&vref_az_v"
echo "vref_chop_v = $&vref_chop_v"
echo "vref_chop_err_mv = $&chop_err_mv"
echo "ibias_v = $&ibias_v"
echo "ibc_ua = $&ibc_ua"
echo "ibm_ua = $&ibm_ua"
echo "ibl1_ua = $&ibl1_ua"
echo "ibl2_ua = $&ibl2_ua"
echo "refs_own_ua = $&idd_ua"
echo "refs_total_ua = $&idd_total_ua"
echo "az_kick_mv = $&az_kick_mv"
echo "az_left_mv = $&az_left_mv"
echo "chop_kick_mv = $&chop_kick_mv"
echo "chop_pump_mv = $&chop_pump_mv"
echo "az_fall_min_v = $&az_fall_min_v"
echo "az_fall_rel_mv = $&az_fall_rel_mv"
echo "az_fall_next_mv = $&az_fall_next_mv"
.endc
.end
