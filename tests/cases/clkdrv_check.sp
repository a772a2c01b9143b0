clkdrv check: skew, edges, delay and charge of the phase drivers
* ---------------------------------------------------------------------------
* clkdrv_check.sp   phase driver skew and edge check
* ---------------------------------------------------------------------------

* models and cells come from signoff, or from make checks at tt

* Every input takes the same 1 ns pulse, so the worst pair sets each figure.
* supply and stimulus
VDD   vdd  0  {vdd}
VIN   din  0  PWL(0 0 10n 0 11n {vdd} 30n {vdd} 31n 0)
XDUT  vdd 0 din din din din din din din din din din din din din
+ p1 p1b p2 p2b e1 e1b e2 e2b rst rstb inz inzb ins insb la lab lb lbb az azb azs azsb hold ready clkdrv

* gate and wiring loads of the phase lines
CP1   p1   0 100f
CP1B  p1b  0 100f
CP2   p2   0 100f
CP2B  p2b  0 100f
CE1   e1   0 150f
CE1B  e1b  0 150f
CE2   e2   0 150f
CE2B  e2b  0 150f
CRS   rst  0 100f
CRSB  rstb 0 100f
CIZ   inz  0 200f
CIZB  inzb 0 200f
CIS   ins  0 200f
CISB  insb 0 200f
CLA   la   0 150f
CLAB  lab  0 150f
CLB   lb   0 150f
CLBB  lbb  0 150f
CAZ   az   0 100f
CAZB  azb  0 100f
CAS   azs  0 100f
CASB  azsb 0 100f
CHO   hold  0 1p
CRE   ready 0 1p

.control
set num_threads=1
save din p1 p1b p2 p2b e1 e1b e2 e2b rst rstb inz inzb ins insb la lab lb lbb az azb azs azsb hold ready vdd#branch
tran 10p 60n
let v0  = v(din)[length(din)-1]
let vh  = maximum(v(din))/2
let vlo = maximum(v(din))*0.1
let vhi = maximum(v(din))*0.9
* A failed measure keeps its old value, so each starts from a value that fails.
let skew = 0
let edge = 0
let delay = 0
foreach s p1 p2 e1 e2 rst inz ins la lb az azs
  let ta = 1
  let tb = -1
  let tc = 1
  let td = -1
  let r1 = 1
  let f1 = 1
  let r2 = 1
  let f2 = 1
  meas tran ta when v($s)=$&vh rise=1
  meas tran tb when v({$s}b)=$&vh fall=1
  meas tran tc when v($s)=$&vh fall=1
  meas tran td when v({$s}b)=$&vh rise=1
  let sk1 = ta - tb
  let sk2 = tc - td
  if abs(sk1) > skew
    let skew = abs(sk1)
  end
  if abs(sk2) > skew
    let skew = abs(sk2)
  end
  if ta - 10.5n > delay
    let delay = ta - 10.5n
  end
  if tc - 30.5n > delay
    let delay = tc - 30.5n
  end
  meas tran r1 trig v($s) val=$&vlo rise=1 targ v($s) val=$&vhi rise=1
  meas tran f1 trig v($s) val=$&vhi fall=1 targ v($s) val=$&vlo fall=1
  meas tran r2 trig v({$s}b) val=$&vlo rise=1 targ v({$s}b) val=$&vhi rise=1
  meas tran f2 trig v({$s}b) val=$&vhi fall=1 targ v({$s}b) val=$&vlo fall=1
  foreach t r1 f1 r2 f2
    if $t > edge
      let edge = $t
    end
  end
end
let hr = 1
let hf = 1
meas tran hr trig v(hold) val=$&vlo rise=1 targ v(hold) val=$&vhi rise=1
meas tran hf trig v(hold) val=$&vhi fall=1 targ v(hold) val=$&vlo fall=1
let skew_ps = skew*1e12
let edge_ps = edge*1e12
let delay_ps = delay*1e12
let pin_edge_ps = hr*1e12
if hf > hr
  let pin_edge_ps = hf*1e12
end
meas tran qsw integ vdd#branch from=5n to=55n
let charge_fc = -qsw*1e15
echo "clk_skew_ps = $&skew_ps"
echo "clk_edge_ps = $&edge_ps"
echo "clk_delay_ps = $&delay_ps"
echo "pin_edge_ps = $&pin_edge_ps"
echo "clk_charge_fc = $&charge_fc"
meas tran ileak avg vdd#branch from=45n to=60n
let leak_na = -ileak*1e9
echo "clk_leak_na = $&leak_na"
.endc
.end
