behavioural loop: ring and dividers as a phase integrator, pfd and pump behavioural
.param fref=250e6 nratio=32 gain=0.6 fvco0=8.1e9 v0=0.325 err0=300e-12
.param icp=83e-6 r1=6k c1=13.3p c2=0.38p

* ring and dividers as one phase integrator, in reference cycles
bth 0 th i = (fvco0*(1 + gain*(v(vctrl) - v0)) - nratio*fref)/nratio
cth th 0 1
* dividers held in reset until just before the first reference edge
bfb fb 0 v = time < 3.9n ? 0 : {vdd}*0.5*(1 + tanh(40*sin(6.283185307*(time*fref + v(th) - err0*fref))))

* reference through a driver
vrefs refs 0 pulse(0 {vdd} 4n 20p 20p 2n 4n)
rref refs ref 200

* pfd
aref [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
aup one refd nset rst upd upn ff
adn one fbd nset rst dnd dnn ff
.model ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=5p fall_delay=5p)
aone one pull
.model pull d_pullup
aset nset pulld
.model pulld d_pulldown
aand [upd dnd] rst rstdly
.model rstdly d_and(rise_delay=40p fall_delay=10p)
ada [upd dnd] [up dn] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

* pump and filter
bcp 0 vctrl i = icp*(v(up) - v(dn))/{vdd}
xlpf vctrl 0 bhv_lpf
.subckt bhv_lpf vctrl vss
r1 vctrl n1 {r1*rscale}
c1 n1 vss {c1*cscale}
c2 vctrl vss {c2*cscale}
.ends
.ic v(vctrl)={v0} v(xlpf.n1)={v0} v(th)=0

.control
set wr_singlescale
set wr_vecnames
tran 2p 600n 0 5p uic
wrdata loop.dat v(ref) v(fb) v(vctrl)
echo bench done
.endc
.end
