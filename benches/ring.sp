ring: qc_vco into qc_div2, every band at each control voltage
.csparam vddc={vdd}
.csparam vhalf={vdd/2}
.param vc0=0.325 vcen0={0.464*vdd}
.option method=trap

vdd vdd 0 {vdd}

* control voltage: the source stands for c1, c2 is the filter's own
* r is a tenth of r1, so the kick of the tail gates' charge at start-up is gone within a nanosecond;
* at the ring's frequency c2 alone sets the ripple, as in the filter
vvc vcs 0 dc {vc0}
rvc vcs vctrl {300*rscale}
cvc vctrl 0 {0.76p*cscale}

* centring input: the source stands for qc_cent, at vpre_mid as en low holds it unless the bench sweeps it
* in place of vctrl; c is qc_cent's own c_cen
vce vces 0 dc {vcen0}
rce vces vcen {300*rscale}
cce vcen 0 {1.2p*cscale}

* band bits, static
vb0 b0s 0 dc 0
rb0 b0s b0 1k
vb1 b1s 0 dc 0
rb1 b1s b1 1k
vb2 b2s 0 dc 0
rb2 b2s b2 1k

* ring parked by pd at the operating point, released after 50 ps
vpd pds 0 pwl(0 {vdd} 50p {vdd} 70p 0)
rpd pds pd 1k

* ring into qc_div2; i carries the input stage of /m, q its twin inside qc_div2
* the rest of /m is left out: behind that stage it moved the ring's period by under 0.001 ps
xvco vdd 0 vctrl b0 b1 b2 pd ck vcen qc_vco
xdiv2 vdd 0 ck pd i q qc_div2
Nmin mi i 0 0 nmos_lvt l=20n nfin=2
Nmip mi i vdd vdd pmos_lvt l=20n nfin=2
Cw_mi mi 0 {cwire}

.control
* the figures pass between runs in shell variables, because each tran makes a new plot
set slowest = 0

* bands upwards, voltages (vctrl or vcen) upwards: each run is faster than the one before it in its band,
* and a band's first run is faster than the first run of the band below
foreach bb 0 1 2 3 4 5 6 7
  let bit0 = vddc*($bb % 2)
  let bit1 = vddc*(floor($bb/2) % 2)
  let bit2 = vddc*floor($bb/4)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  set upper = $slowest
  set first = 1
  foreach mv 150 325 500
    let vv = $mv*1m
    alter vvc dc = $&vv

    * rough period of the first point from a short run; at -40 c steps over 1 ps fail here
    if $slowest = 0
      tran 1p 2.5n 0 1p
      meas tran pa when v(xvco.n1)=$&vhalf rise=1 td=0.7n
      meas tran pb when v(xvco.n1)=$&vhalf rise=2 td=0.7n
      let rough = 1.25*(pb - pa)
      set slowest = $&rough
      set upper = $&rough
    end

    * settle the duty loop and vctrl, then three cycles
    let settle = 1.2e-9 + 2*$upper
    let tstop = settle + 4.5*$upper
    let tmax = $upper/100
    if tmax < 1e-12
      let tmax = 1e-12
    end
    if tmax > 2.5e-12
      let tmax = 2.5e-12
    end
    set settle = $&settle
    tran $&tmax $&tstop 0 $&tmax
    meas tran ta when v(xvco.n1)=$&vhalf rise=1 td=$settle
    meas tran tb when v(xvco.n1)=$&vhalf rise=4 td=$settle
    let period = (tb - ta)/3
    let fr = 1/period
    echo f_b{$bb}_v{$mv} = $&fr

    set upper = $&period
    if $first > 0
      set slowest = $&period
      set first = 0
    end
  end
end
echo bench done
.endc
.end
