qdet bench: buffered i and q into the detector, the comparator on its outputs
.param swap=0 cflop=1.56f startp=0.35 startn=0.35 tstop=10n pstart=2n
.csparam tstop={tstop} pstart={pstart}

vsup vdd 0 {vdd}
vgnd vss 0 0

* clocks with real edges through the output buffers
vi si 0 pwl(0 0 1n 0)
vq sq 0 pwl(0 0 1n 0)
xbufi vdd vss si cki qc_obuf
xbufq vdd vss sq ckq qc_obuf
vs ss 0 dc {swap*vdd}
rs ss swap 1k

* four flop clock pins as their measured capacitance, and 10 fF of wire
cfi cki 0 {cflop}
cfq ckq 0 {cflop}
cwi cki 0 {10f*cscale}
cwq ckq 0 {10f*cscale}

vdet vdd_det 0 {vdd}
xdet vdd_det vss cki ckq swap avp avn qc_qdet

* comparator on the reference through two inverters, trim at mid code
vref sr 0 pulse(0 {vdd} 2.6n 20p 20p 1.98n 4n)
xdr1 vdd vss sr dr1 drv_inv
xdr2 vdd vss dr1 ref drv_inv
vos3 os3 0 {vdd}
ibias vdd ibn 10u
xcomp vdd vss ref avp avn vss vss vss vss os3 ibn dec qc_comp

.subckt drv_inv vdd vss a y
Nn y a vss vss nmos_lvt l=20n nfin=3
Np y a vdd vdd pmos_lvt l=20n nfin=3
.ends drv_inv

* averagers started near their end values to shorten the run
.ic v(xdet.mp)={startp} v(xdet.kp)={startp} v(avp)={startp} v(xdet.mn)={startn} v(xdet.kn)={startn} v(avn)={startn}

.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 1p
meas tran idd avg i(vdet) from=$&pstart to=$&tstop
wrdata avg.txt v(avp) v(avn) v(ref)
echo bench done
.endc
.end
