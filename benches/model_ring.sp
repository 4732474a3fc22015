model ring: qc_vco into its /2, control voltage swept up then down
.param band=3 vstart=0 vstop={vdd} tsettle=1.2n tramp=2n ttail=0.4n tmax=1.5p vmid=0.325
.csparam tstop={tsettle+2*tramp+ttail}
.csparam tmax={tmax}
.option method=trap

vdd vdd 0 {vdd}
vdv vddd 0 {vdd}

* control voltage through the filter's impedance; the frequency is read against v(vctrl) at the gates
vvc vcs 0 pwl(0 {vstart} {tsettle} {vstart} {tsettle+tramp} {vstop} {tsettle+2*tramp} {vstart})
rvc vcs vctrl 100
cvc vctrl 0 2p

* centring input at vpre_mid, as en low holds it; the bench gives the level
vcn vcns 0 dc {vmid}
rcn vcns vcen 100
ccn vcen 0 2p

* band code and power-down
vb0 b0s 0 dc {vdd*(band - 2*floor(band/2))}
rb0 b0s b0 1k
vb1 b1s 0 dc {vdd*(floor(band/2) - 2*floor(band/4))}
rb1 b1s b1 1k
vb2 b2s 0 dc {vdd*floor(band/4)}
rb2 b2s b2 1k
vpd pds 0 pwl(0 {vdd} 50p {vdd} 70p 0)
rpd pds pd 1k

* ring into the /2, whose outputs see the /m and mixer input gates
xvco vdd 0 vctrl b0 b1 b2 pd ck vcen qc_vco
xdiv2 vddd 0 ck pd i q qc_div2
Nli_n il i 0 0 nmos_lvt l=20n nfin=4
Nli_p il i vddd vddd pmos_lvt l=20n nfin=4
Nlq_n ql q 0 0 nmos_lvt l=20n nfin=4
Nlq_p ql q vddd vddd pmos_lvt l=20n nfin=4

.control
set wr_singlescale
set wr_vecnames
tran $&tmax $&tstop 0 $&tmax
wrdata ramp.txt v(xvco.n1) v(vctrl)
echo bench done
.endc
.end
