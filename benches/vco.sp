vco: qc_vco into qc_div2, waveforms for duty, power and start-up at each band and control voltage
.param vc=0.3 band=0 pdfall=20p tstop=3.7n vcen={0.464*vdd}
.csparam tstop={tstop}
.option method=trap

vsup vdd 0 {vdd}
vaux vdda 0 {vdd}
vdiv vddd 0 {vdd}

* control voltage through the loop filter's impedance
vvc vcs 0 {vc}
rvc vcs vctrl {1k*rscale}
cvc vctrl 0 {10p*cscale}

* centring input at vpre_mid, as en low holds it, through qc_cent's c_cen
vce vces 0 {vcen}
rce vces vcen {1k*rscale}
cce vcen 0 {1.2p*cscale}

* band bits, static
vk0 k0s 0 {vdd*(band - 2*floor(band/2))}
vk1 k1s 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vk2 k2s 0 {vdd*floor(band/4)}
rk0 k0s b0 1k
rk1 k1s b1 1k
rk2 k2s b2 1k

* power-down released through two inverters
vpd pds 0 pulse({vdd} 0 {pdfall} 10p 10p 1u 2u)
Nd1p pdn pds vdda vdda pmos_lvt l=20n nfin=3
Nd1n pdn pds 0 0 nmos_lvt l=20n nfin=3
Nd2p pd pdn vdda vdda pmos_lvt l=20n nfin=3
Nd2n pd pdn 0 0 nmos_lvt l=20n nfin=3

xvco vdd 0 vctrl b0 b1 b2 pd ck vcen qc_vco

* next stage
xdiv vddd 0 ck 0 i q qc_div2

.control
set wr_singlescale
set wr_vecnames
foreach bb 0 1 2 3 4 5 6 7
  alterparam band=$bb
  foreach v 0.15 0.5
    alterparam vc=$v
    reset
    tran 1p $&tstop 0 1p
    set fn = "w-b{$bb}-{$v}.txt"
    wrdata $fn v(ck) v(pd) v(xvco.n1) i(vsup)
  end
end
echo bench done
.endc
.end
