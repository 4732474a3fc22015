model isf: qc_vco into its /2 at a fixed control voltage, supply stepped, then small charge kicks into one ring node
.param band=3 vc=0.325 tmax=0.7p tstop=13n vmid=0.325
.csparam tstop={tstop}
.csparam tmax={tmax}
.option method=trap

* supply to the ring: steps for its sensitivity, set by the bench
vdd vdd 0 {vdd}
vdv vddd 0 {vdd}

* control voltage held stiff: the pump and filter noise are counted apart, and the ring's own kickback
* would walk a weakly held vctrl through the run
vvc vcs 0 dc {vc}
rvc vcs vctrl 100
cvc vctrl 0 2p

* centring input at vpre_mid, held as stiffly; the bench gives the level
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

* charge kicks into ring node n1, set by the bench
ikick 0 xvco.n1 pwl(0 0 1n 0)

.control
set wr_singlescale
set wr_vecnames
tran $&tmax $&tstop 0 $&tmax
wrdata isf.txt v(xvco.n1) v(xvco.n2) v(xvco.n3) v(vctrl) v(vdd)
echo bench done
.endc
.end
