spur ring: qc_vco into qc_div2 at one band, vctrl and vcen, period and tail levels
.param band=6 vc0=0.3 vcen0={0.464*vdd} tper=125p tsettle=0.8n steps=50
.param tstep={tper/steps}
.csparam vhalf={vdd/2}
.csparam tper={tper}
.csparam tsettle={tsettle}
.csparam tstep={tstep}
.option method=trap

vdd vdd 0 {vdd}

* control voltage through a tenth of r1 onto c2, centring input through the same onto qc_cent's c_cen
vvc vcs 0 dc {vc0}
rvc vcs vctrl {300*rscale}
cvc vctrl 0 {0.76p*cscale}
vce vces 0 dc {vcen0}
rce vces vcen {300*rscale}
cce vcen 0 {2p*cscale}

* band bits, static
vb0 b0s 0 dc {vdd*(band - 2*floor(band/2))}
rb0 b0s b0 1k
vb1 b1s 0 dc {vdd*(floor(band/2) - 2*floor(band/4))}
rb1 b1s b1 1k
vb2 b2s 0 dc {vdd*floor(band/4)}
rb2 b2s b2 1k

* ring started at its balanced operating point (n1 20 mv over mid-rail) with the duty loop's integrator and
* average at mid-rail, where they settle. A start from power-down kicked vctrl and vcen and began the duty loop
* at ground, which read starved band 7 0.6 % slow 1.6 ns on at ss_hot and -40 C.
vpd pds 0 dc 0
rpd pds pd 1k
.ic v(xvco.n1)={vdd/2+0.02} v(xvco.vb)={vdd/2} v(xvco.vz)={vdd/2} v(xvco.sp)={vdd/2}

* ring into qc_div2; i carries the input stage of /m, q its twin inside qc_div2
xvco vdd 0 vctrl b0 b1 b2 pd ck vcen qc_vco
xdiv2 vdd 0 ck pd i q qc_div2
Nmin mi i 0 0 nmos_lvt l=20n nfin=2
Nmip mi i vdd vdd pmos_lvt l=20n nfin=2
Cw_ck ck 0 {cwire}
Cw_i i 0 {cwire}
Cw_q q 0 {cwire}
Cw_mi mi 0 {cwire}

.control
* settle for tsettle and a period, then two periods, at tstep or 2 ps, as -40 C fails at 2.5 ps
let settle = tsettle + tper
let tstop = settle + 3.5*tper
let tmax = tstep
if tmax > 2e-12
  let tmax = 2e-12
end
set settle = $&settle
save v(xvco.n1) v(xvco.vs) v(xvco.cs)
tran $&tmax $&tstop 0 $&tmax
meas tran ta when v(xvco.n1)=$&vhalf rise=1 td=$settle
meas tran tb when v(xvco.n1)=$&vhalf rise=3 td=$settle
meas tran vs_avg avg v(xvco.vs) from=ta to=tb
meas tran cs_avg avg v(xvco.cs) from=ta to=tb
let f_ring = 2/(tb - ta)
echo f_ring = $&f_ring
echo vs_v = $&vs_avg
echo cs_v = $&cs_avg
echo bench done
.endc
.end
