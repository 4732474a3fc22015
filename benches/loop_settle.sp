loop settling: pfd, pump, filter and bias on transistors, ring and dividers as a fitted oscillator
.param tstop=400n tref=7.7n trel=6.7n fref=250e6 code=8 vc0=0.3
.csparam tstop={tstop}

vdd vdd 0 {vdd}

* reference through a driver, first edge at tref
vrefs refs 0 pulse(0 {vdd} {tref-10p} 20p 20p {0.5/fref-20p} {1/fref})
xdref refs ref vdd 0 qc_bench_drv

* pfd held in reset until trel
vrsts rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
xdrst rsts rst vdd 0 qc_bench_drv

* pump code, presets off
vi0 i0s 0 dc {vdd*(code - 2*floor(code/2))}
ri0 i0s icp0 1k
vi1 i1s 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
ri1 i1s icp1 1k
vi2 i2s 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
ri2 i2s icp2 1k
vi3 i3s 0 dc {vdd*floor(code/8)}
ri3 i3s icp3 1k
vlo lo 0 0
rpd lo pd 1k
rps0 lo presel0 1k
rps1 lo presel1 1k

* transistor blocks
xbias vdd 0 pd ibn_cp ibn_mix ibn_cmp vpre_lo vpre_mid vpre_hi qc_bias
xpfd vdd 0 ref fb rst up upb dn dnb qc_pfd
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 ibn_cp presel0 presel1 vpre_lo vpre_mid vpre_hi vctrl qc_cp
xlpf vctrl 0 qc_lpf

* ring and dividers: a sine at the ring's fitted frequency over n, squared by the driver
afb vctrl fbs fbsine
.model fbsine sine(cntl_array=[0 0.7] freq_array=[200e6 300e6] out_low=0 out_high=0.7)
xdfb fbs fb vdd 0 qc_bench_drv
.ic v(vctrl)={vc0} v(xlpf.vz)={vc0}

.subckt qc_bench_drv in out vdd vss
nn1 mid in vss vss nmos_lvt l=20n nfin=2 $ kit-like driver, about 20 ps edges
np1 mid in vdd vdd pmos_lvt l=20n nfin=2 $ kit-like driver
nn2 out mid vss vss nmos_lvt l=20n nfin=4 $ second stage, twice the first
np2 out mid vdd vdd pmos_lvt l=20n nfin=4 $ second stage, twice the first
.ends qc_bench_drv

.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 2p
wrdata settle.dat v(ref) v(fb) v(vctrl)
echo bench done
.endc
.end
