cent bench: integrator on qc_bias, vctrl through r1, vcen held and its current read, or let go for the reset
.param mode=1 dvin=2m span=0.12 vstep=5m rhold=1m vstart=0.1 enstart=1 pdstart=0 tdrop=20n tstop=320n
.csparam mode={mode} dvin={dvin} span={span} vstep={vstep} vsupply={vdd} tstop={tstop}
* the default 1 gohm shunt on every node would carry a visible share of the block's nanoamp branches, and
* 100 gohm leaves some mismatch seeds without a dc solution at -40 c. the gain it reads is a lower bound
.option rshunt=5e10 itl1=400 itl2=500

vsup vdd 0 {vdd}
vgnd vss 0 0
vcsup vddc 0 {vdd}

* power down, released at 2 ns in the power-up run and held low otherwise
vpd spd 0 dc {pdstart*vdd} pwl(0 {pdstart*vdd} 2n {pdstart*vdd} 2.02n 0)
xp1 vdd vss spd pd1 drv_inv
xp2 vdd vss pd1 pd drv_inv

* breakpoints every 1 ps around the release edge hold the time step down there only
vbrk brk 0 pulse(0 1m 1.99n 0.2p 0.2p 0.3p 1p 200)
rbrk brk 0 1k

* bias with its other consumers, the pump's and the comparator's diodes
xbias vdd vss pd ibcp ibn ibcmp vpre_lo vpre_mid vpre_hi qc_bias
Nlcp ibcp ibcp vss vss nmos_lvt l=60n nfin=4
Nlcmp ibcmp ibcmp vss vss nmos_lvt l=60n nfin=4

* enable from a logic gate, falling at tdrop in the reset runs
ven sen 0 dc {enstart*vdd} pwl(0 {enstart*vdd} {tdrop} {enstart*vdd} {tdrop+20p} 0)
xd1 vdd vss sen en1 drv_inv
xd2 vdd vss en1 en drv_inv

* vctrl from a dc level through r1; noisy=0 keeps the source's resistance out of the integrator's noise
vc sc 0 dc 0.32 ac 1
rc sc vctrl {3k*rscale} noisy=0

xcent vddc vss ibn vctrl vpre_mid en vcen qc_cent

* next stage, the ring's and the mixers' vcen copies
Nrs rs vcen vss vss nmos_slvt l=40n nfin=180 $ the ring's 160-fin copy and four mixer replica copies of 5
Nrr rs vcen vss vss nmos_rvt l=40n nfin=216 $ the ring's 192-fin copy and four mixer replica copies of 6
vrs rs 0 dc 0.15

* vcen held through rhold and its current read through a noiseless ccvs; rhold opens for the reset runs
vf vhold 0 dc 0.35 ac 0
rhold vhold vcen {rhold} noisy=0
hsense sense 0 vf 1
.ic v(vcen)={vstart}

.subckt drv_inv vdd vss a y
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends drv_inv

.control
* vectors made before the first analysis live in the constant plot and survive every analysis
let vm = 0
let mid = vsupply / 2
let top = vsupply - 0.05
let vin = 0
let lo = 0
let hi = 0
let cap = 0
let ion = 0
let ioff = 0
set wr_singlescale
set wr_vecnames

if mode < 4
  alter vf dc = $&mid
  op
  let vm = v(vpre_mid)
  echo level vpre_mid $&vm
end

* output current over vcen at vctrl = vpre_mid and dvin either side
if mode = 1
  let ion = -i(vcsup)
  echo supply on $&ion
  alter vc dc = $&vm
  dc vf 0.05 $&top $&vstep
  wrdata dc_0.txt i(vf) v(vctrl) v(vpre_mid)
  let vin = vm + dvin
  alter vc dc = $&vin
  dc vf 0.05 $&top $&vstep
  wrdata dc_p.txt i(vf) v(vctrl) v(vpre_mid)
  let vin = vm - dvin
  alter vc dc = $&vin
  dc vf 0.05 $&top $&vstep
  wrdata dc_n.txt i(vf) v(vctrl) v(vpre_mid)

  * capacitance at vcen from its admittance at 1 mhz
  alter vc dc = $&vm
  alter vf dc = $&mid
  alter vc acmag = 0
  alter vf acmag = 1
  ac lin 1 1e6 1e6
  let cap = -imag(i(vf)) / (2 * pi * 1e6)
  echo level cap $&cap

  * en low, vcen at vpre_mid as the gate holds it
  alter ven dc = 0
  alter vf dc = $&vm
  op
  let ioff = -i(vcsup)
  echo supply off $&ioff
end

* current over vctrl about vpre_mid, vcen at mid-range
if mode = 2
  let lo = vm - span
  let hi = vm + span
  dc vc $&lo $&hi 1m
  wrdata offset.txt i(vf) v(vctrl) v(vpre_mid)
end

* noise referred to vctrl, vcen at mid-range
if mode = 3
  alter vc dc = $&vm
  alter vc acmag = 1
  alter vf acmag = 0
  noise v(sense) vc dec 10 1e2 1e6
  setplot previous
  wrdata noise.txt inoise_spectrum
  setplot const
end

* en falls with vcen let go from vstart, or qc_bias powers up with en low
if mode = 4
  tran 20p $&tstop 0 100p
  wrdata reset.txt v(vcen) v(vpre_mid) v(en) v(pd)
end

echo bench done
.endc
.end
