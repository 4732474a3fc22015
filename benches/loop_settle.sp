loop settling: pfd, pump, filter and bias on transistors from the logic's release, ring and dividers as a fitted oscillator
.param tstop=800n tmax=2p tref=20p tcq=50p fref=250e6 code=8
.csparam tstop={tstop}
.csparam tmax={tmax}
* the bench drivers' 0.15 ff nodes hold far less than the default chgtol, so the time step would never
* follow their edges: at 1e-16 it does, and a larger tmax holds between the edges
.option method=trap klu chgtol=1e-16

vdd vdd 0 {vdd}

* reference through a driver; its edge at tref releases the loop
vrefs refs 0 pulse(0 {vdd} {tref-10p} 20p 20p {0.5/fref-20p} {1/fref})
xdref refs ref vdd 0 qc_bench_drv

* the logic's release, a flop's clock-to-q after that edge: pfd reset and mid preset fall together
vrsts rsts 0 pwl(0 {vdd} {tref+tcq-10p} {vdd} {tref+tcq+10p} 0)
xdrst rsts rst vdd 0 qc_bench_drv
xdmid rsts presel1 vdd 0 qc_bench_drv
vlo lo 0 0
rps0 lo presel0 1k
rpd lo pd 1k

* pump code
vi0 i0s 0 dc {vdd*(code - 2*floor(code/2))}
ri0 i0s icp0 1k
vi1 i1s 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
ri1 i1s icp1 1k
vi2 i2s 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
ri2 i2s icp2 1k
vi3 i3s 0 dc {vdd*floor(code/8)}
ri3 i3s icp3 1k

* transistor blocks; vctrl starts on vpre_mid from the operating point
xbias vdd 0 pd ibn_cp ibn_mix ibn_cmp vpre_lo vpre_mid vpre_hi qc_bias
xpfd vdd 0 ref fb rst up upb dn dnb qc_pfd
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 ibn_cp presel0 presel1 vpre_lo vpre_mid vpre_hi vctrl qc_cp
xlpf vctrl 0 qc_lpf
cw_vctrl vctrl 0 {cwire}
cw_fb fb 0 {cwire}

* ring and dividers: a sine at the ring's fitted frequency over n, rising through mid-swing at t = 0,
* squared by the driver; its edge there falls inside the pfd's reset, so the first fb edge the pfd
* sees comes one whole period later, as /m gives it after a full count
afb vctrl fbs fbsine
.model fbsine sine(cntl_array=[0 0.7] freq_array=[200e6 300e6] out_low=0 out_high=0.7)
xdfb fbs fb vdd 0 qc_bench_drv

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
.save v(ref) v(fb) v(fbs) v(vctrl) v(rst)
.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 $&tmax
wrdata settle.dat v(ref) v(fb) v(fbs) v(vctrl) v(rst)
echo bench done
.endc
.end
