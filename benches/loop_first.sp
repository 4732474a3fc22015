loop first edge: ring and dividers on transistors at a control voltage, fb after the release and the I frequency
.param tstop=6n tmax=2p trel=3n band=3 mcode=3 vc0=0.3 vmid={0.464*vdd}
.csparam tstop={tstop}
.csparam tmax={tmax}
* klu gives the same edges as sparse to 0.001 ps and costs a fifth to a third less a point
.option method=trap klu

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* release of the dividers; power on from the operating point, as in the loop deck
vrsts rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
xdrst rsts rst vdrv 0 qc_bench_drv
vpds pds 0 dc 0
xdpd pds pd vdrv 0 qc_bench_drv

* band and divider ratio
vb0 b0s 0 dc {vdd*(band - 2*floor(band/2))}
rb0 b0s b0 1k
vb1 b1s 0 dc {vdd*(floor(band/2) - 2*floor(band/4))}
rb1 b1s b1 1k
vb2 b2s 0 dc {vdd*floor(band/4)}
rb2 b2s b2 1k
vm0 m0s 0 dc {vdd*(mcode - 2*floor(mcode/2))}
rm0 m0s m0 1k
vm1 m1s 0 dc {vdd*floor(mcode/2)}
rm1 m1s m1 1k

* ring and dividers with the filter holding vctrl; the mixers' input load is left out
xlpf vctrl 0 qc_lpf
* centring input at vpre_mid, as en low holds it through acquisition
vcn vcns 0 dc {vmid}
rcn vcns vcen 1k
ccn vcen 0 {1.2p*cscale}
xvco vdd 0 vctrl b0 b1 b2 pd ck vcen qc_vco
xdiv2 vdd 0 ck pd i q qc_div2
xdivm vdd 0 i m0 m1 rst fb qc_divm
.ic v(vctrl)={vc0} v(xlpf.vz)={vc0}
* ring kicked from one node, /2 latches set, as in the loop deck
.ic v(xvco.n1)=0 v(xdiv2.qa)=0 v(xdiv2.qb)={vdd}

.subckt qc_bench_drv in out vdd vss
nn1 mid in vss vss nmos_lvt l=20n nfin=2 $ kit-like driver, about 20 ps edges
np1 mid in vdd vdd pmos_lvt l=20n nfin=2 $ kit-like driver
nn2 out mid vss vss nmos_lvt l=20n nfin=4 $ second stage, twice the first
np2 out mid vdd vdd pmos_lvt l=20n nfin=4 $ second stage, twice the first
* wire on both nodes: a node with gate charge alone lost the solver its time step at ff_cold
cw_mid mid vss {cwire}
cw_out out vss {cwire}
.ends qc_bench_drv

* only the written vectors are kept
.save v(fb) v(i)
.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 $&tmax
wrdata first.dat v(fb) v(i)
echo bench done
.endc
.end
