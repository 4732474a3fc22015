comp bench: strongarm on the reference, inputs through the detector's output impedance
.param mode=1 tdec=0.5n codelo=0 codehi=15 codestep=15 tripa=0 tripb=0 span=0.08 steps=10
.csparam mode={mode} tdec={tdec} codelo={codelo} codehi={codehi} codestep={codestep}
.csparam tripa={tripa} tripb={tripb} span={span} steps={steps} vsupply={vdd}

vsup vdd 0 {vdd}
vgnd vss 0 0
vcmp vddc 0 {vdd}

* reference clock with real edges
vck sck 0 pulse(0 {vdd} 50p 20p 20p 1.98n 4n)
xd1 vdd vss sck d1 drv_inv
xd2 vdd vss d1 clk drv_inv

* inputs through the detector's last averaging stage
vp sp 0 dc {vdd/2}
vn sn 0 dc {vdd/2}
rp sp inp {50k*rscale}
cp inp 0 {10f*cscale}
rn sn inn {50k*rscale}
cn inn 0 {10f*cscale}

vaz az 0 dc 0
vo0 os0 0 dc 0
vo1 os1 0 dc 0
vo2 os2 0 dc 0
vo3 os3 0 dc 0
ibias vdd ibn dc 10u

xcomp vddc vss clk inp inn az os0 os1 os2 os3 ibn dec qc_comp
cdec dec 0 0.5f

.subckt drv_inv vdd vss a y
Nn y a vss vss nmos_lvt l=20n nfin=3
Np y a vdd vdd pmos_lvt l=20n nfin=3
.ends drv_inv

.control
* vectors made before the first analysis live in the constant plot and survive every tran
let cm = vsupply / 2
let lo = 0
let hi = 0
let nstep = 0
let mid = 0
let dlast = 0
let trip = 0
let trim = 0
let code = 0
let guess = 0
let stage = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
set wr_singlescale
set wr_vecnames

* decision window, one large decision of each sign at mid code
if mode = 1
  alter vo3 dc = vsupply
  alter vp dc = cm - 0.015
  alter vn dc = cm + 0.015
  tran 1p 1n 0 1p
  wrdata window_low.txt v(clk) v(dec)
  alter vp dc = cm + 0.015
  alter vn dc = cm - 0.015
  tran 1p 1n 0 1p
  wrdata window_high.txt v(clk) v(dec)
end

* trip point of each code by bisection, bracketed around a line from tripa at code 0 to tripb at 15
if mode = 2
  let code = codelo
  while code <= codehi
    let bit0 = vsupply * (code % 2)
    let bit1 = vsupply * (floor(code / 2) % 2)
    let bit2 = vsupply * (floor(code / 4) % 2)
    let bit3 = vsupply * floor(code / 8)
    alter vo0 dc = $&bit0
    alter vo1 dc = $&bit1
    alter vo2 dc = $&bit2
    alter vo3 dc = $&bit3
    let guess = tripa + (tripb - tripa) * code / 15
    let lo = guess - span
    let hi = guess + span
    let nstep = 0
    while nstep < steps
      let mid = (lo + hi) / 2
      alter vp dc = cm + mid / 2
      alter vn dc = cm - mid / 2
      tran 1p $&tdec 0 1p
      let dlast = v(dec)[length(v(dec)) - 1]
      if dlast > 0.25 * vsupply
        if dlast < 0.75 * vsupply
          echo error: comparator undecided
        end
      end
      if dlast > cm
        let hi = mid
      else
        let lo = mid
      end
      let nstep = nstep + 1
    end
    let trip = (lo + hi) / 2
    echo trip c$&code $&trip
    let code = code + codestep
  end
end

* offset at mid code, trim by successive approximation with az high, then the offset left
if mode = 3
  let stage = 0
  while stage < 2
    if stage = 0
      alter vo3 dc = vsupply
      let lo = -0.064
      let hi = 0.064
      let steps = 8
    else
      let lo = -0.008
      let hi = 0.008
      let steps = 6
    end
    let nstep = 0
    while nstep < steps
      let mid = (lo + hi) / 2
      alter vp dc = cm + mid / 2
      alter vn dc = cm - mid / 2
      tran 1p $&tdec 0 1p
      let dlast = v(dec)[length(v(dec)) - 1]
      if dlast > 0.25 * vsupply
        if dlast < 0.75 * vsupply
          echo error: comparator undecided
        end
      end
      if dlast > cm
        let hi = mid
      else
        let lo = mid
      end
      let nstep = nstep + 1
    end
    let trip = (lo + hi) / 2
    if stage = 0
      echo trip raw $&trip

      * a decision of 1 with az high means the trip is below zero, so the bit stays
      alter vaz dc = vsupply
      alter vp dc = cm
      alter vn dc = cm
      let trim = 0
      foreach bit 3 2 1 0
        alter vo{$bit} dc = vsupply
        tran 1p $&tdec 0 1p
        let dlast = v(dec)[length(v(dec)) - 1]
        if dlast > 0.25 * vsupply
          if dlast < 0.75 * vsupply
            echo error: comparator undecided
          end
        end
        if dlast < cm
          alter vo{$bit} dc = 0
        else
          let trim = trim + 2^$bit
        end
      end
      alter vaz dc = 0
      echo code sar $&trim
    else
      echo trip left $&trip
    end
    let stage = stage + 1
  end
end

echo bench done
.endc
.end
