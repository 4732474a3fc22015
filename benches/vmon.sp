vmon bench: lo and hi thresholds by bisection on vctrl
.param edge=50p lo_preset=0.15 hi_preset=0.5
.param lo_from=0.1 lo_to=0.2 hi_from=0.45 hi_to=0.55 steps=10
.csparam vsupply={vdd} tstop={edge + 0.5n} steps={steps}
.csparam lo_from={lo_from} lo_to={lo_to} hi_from={hi_from} hi_to={hi_to}

vsup vdd 0 {vdd}
vgnd vss 0 0
vmon vddm 0 {vdd}

* reference clock with real edges
vck sck 0 pulse(0 {vdd} {edge} 20p 20p 1.98n 4n)
xd1 vdd vss sck d1 drv_inv
xd2 vdd vss d1 clk drv_inv

* control voltage on part of the loop filter, presets from buffered sources
vc sc 0 dc 0.3
rc sc vctrl 1k
cc vctrl 0 1p
vl sl 0 dc {lo_preset}
rl sl vpre_lo 1k
cl vpre_lo 0 100f
vh sh 0 dc {hi_preset}
rh sh vpre_hi 1k
ch vpre_hi 0 100f

xmon vddm vss clk vctrl vpre_lo vpre_hi lo hi qc_vmon
* two logic inputs
clo lo 0 0.5f
chi hi 0 0.5f

.subckt drv_inv vdd vss a y
nn y a vss vss nmos_lvt l=20n nfin=3
np y a vdd vdd pmos_lvt l=20n nfin=3
.ends drv_inv

.control
* vectors made before the first analysis live in the constant plot and survive every tran
let blow = 0
let bhigh = 0
let n = 0
let mid = 0
let d = 0
let trip = 0

* lo is high below its threshold, one decision a run
let blow = lo_from
let bhigh = lo_to
let n = 0
while n < steps
  let mid = (blow + bhigh) / 2
  alter vc dc = mid
  tran 1p $&tstop 0 1p
  let d = v(lo)[length(v(lo)) - 1]
  if d > 0.25 * vsupply
    if d < 0.75 * vsupply
      echo error: monitor undecided
    end
  end
  if d > vsupply / 2
    let blow = mid
  else
    let bhigh = mid
  end
  let n = n + 1
end
let trip = (blow + bhigh) / 2
echo trip lo $&trip

* hi is high above its threshold
let blow = hi_from
let bhigh = hi_to
let n = 0
while n < steps
  let mid = (blow + bhigh) / 2
  alter vc dc = mid
  tran 1p $&tstop 0 1p
  let d = v(hi)[length(v(hi)) - 1]
  if d > 0.25 * vsupply
    if d < 0.75 * vsupply
      echo error: monitor undecided
    end
  end
  if d > vsupply / 2
    let bhigh = mid
  else
    let blow = mid
  end
  let n = n + 1
end
let trip = (blow + bhigh) / 2
echo trip hi $&trip

echo bench done
.endc
.end
