spur: pfd, pump, bias, filter, window monitor and centring input in lock, fb at the static phase offset
.param fref=250e6 tref=1n tspo=0 trel=0.5n code=15 vc0=0.3 vcen0={0.464*vdd} vs0=0.19 cs0=0.012
.param tstop=13n tmax=2p tquiet=0.4n probe=0
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam probe={probe}
.csparam tsum={tref+tquiet}
.csparam tend={tref+0.5/fref-0.1n}
* klu takes about 30 % less time on this deck than the default solver, figures within 0.2 %
.option method=trap klu

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* reference and fb through drivers on their own supply, fb late by tspo
vrefs refs 0 pulse(0 {vdd} {tref-10p} 20p 20p {0.5/fref-20p} {1/fref})
xdref refs ref vdrv 0 qc_bench_drv
vfbs fbs 0 pulse(0 {vdd} {tref+tspo-10p} 20p 20p {0.5/fref-20p} {1/fref})
xdfb fbs fb vdrv 0 qc_bench_drv

* time points: with none here tmax must stay near 2 ps, and the bench puts a train of breakpoints
* around each edge, so that tmax can be large between them
vbrk brk 0 dc 0
rbrk brk 0 1k

* pfd held at the operating point, released before the first edges
vrsts rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
xdrst rsts rst vdrv 0 qc_bench_drv

* static levels: bias on, no preset, centring on as after lock, pump code
vlo lo 0 0
vhi hi 0 {vdd}
rpd lo pd 1k
rps0 lo presel0 1k
rps1 lo presel1 1k
ren hi en 1k
vi0 i0s 0 dc {vdd*(code - 2*floor(code/2))}
ri0 i0s icp0 1k
vi1 i1s 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
ri1 i1s icp1 1k
vi2 i2s 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
ri2 i2s icp2 1k
vi3 i3s 0 dc {vdd*floor(code/8)}
ri3 i3s icp3 1k

* the blocks on vctrl, wired as in qc_top; the monitor runs on the reference
xbias vdd 0 pd ibn_cp ibn_mix ibn_cmp vpre_lo vpre_mid vpre_hi qc_bias
xpfd vdd 0 ref fb rst up upb dn dnb qc_pfd
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 ibn_cp presel0 presel1 vpre_lo vpre_mid vpre_hi vctrl qc_cp
xlpf vctrl 0 qc_lpf
xvmon vdd 0 ref vctrl vpre_lo vpre_hi mlo mhi qc_vmon
xcent vdd 0 ibn_mix vctrl vpre_mid en vcen qc_cent

* next stages: the ring's vctrl devices with the four mixer replicas of them (a 32nd each), at the tail
* levels of the ring runs; the same for vcen, as the cent bench loads it
Ntls tvs vctrl tcs 0 nmos_slvt l=40n nfin=108
Ntlr tvs vctrl tcs 0 nmos_rvt l=40n nfin=144
Ntcs tvs vcen tcs 0 nmos_slvt l=40n nfin=180
Ntcr tvs vcen tcs 0 nmos_rvt l=40n nfin=216
vtvs tvs 0 dc {vs0}
vtcs tcs 0 dc {cs0}

* the comparator's bias branch, a diode in its block
Nlc ibn_cmp ibn_cmp 0 0 nmos_lvt l=60n nfin=4

* monitor flags into one logic input each
clo mlo 0 0.5f
chi mhi 0 0.5f

* wire on the nets between blocks
cw_fb fb 0 {cwire}
cw_up up 0 {cwire}
cw_upb upb 0 {cwire}
cw_dn dn 0 {cwire}
cw_dnb dnb 0 {cwire}
cw_vctrl vctrl 0 {cwire}
cw_vcen vcen 0 {cwire}

* filter and centring integrator start in lock
.ic v(vctrl)={vc0} v(xlpf.vz)={vc0} v(vcen)={vcen0}
* monitor latches holding 'inside the window', where the operating point finds them metastable
.ic v(xvmon.xlow.q)=0 v(xvmon.xlow.qb)={vdd} v(xvmon.xhigh.q)=0 v(xvmon.xhigh.qb)={vdd}

.subckt qc_bench_drv in out vdd vss
nn1 mid in vss vss nmos_lvt l=20n nfin=2 $ kit-like driver, about 20 ps edges
np1 mid in vdd vdd pmos_lvt l=20n nfin=2 $ kit-like driver
nn2 out mid vss vss nmos_lvt l=20n nfin=4 $ second stage, twice the first
np2 out mid vdd vdd pmos_lvt l=20n nfin=4 $ second stage, twice the first
cw_mid mid vss {cwire}
cw_out out vss {cwire}
.ends qc_bench_drv

.control
set wr_singlescale
set wr_vecnames
save v(vctrl) v(xlpf.vz) v(vcen) v(ref) v(fb) v(up) v(dn) v(mlo) v(mhi) v(vpre_lo) v(vpre_mid) v(vpre_hi)
save @n.xcp.nsrc[ids] @n.xcp.nsnk[ids]
* probe=1 stops just after the operating point, for the presets alone
if probe > 0
  tran 1p 10p
else
  tran 1p $&tstop 0 $&tmax
end

* presets at the operating point, pump currents while both switches steer to the dummy node
let vlo0 = v(vpre_lo)[0]
let vmid0 = v(vpre_mid)[0]
let vhi0 = v(vpre_hi)[0]
echo vpre_lo_v = $&vlo0
echo vpre_mid_v = $&vmid0
echo vpre_hi_v = $&vhi0
if probe = 0
  meas tran iup avg @n.xcp.nsrc[ids] from=$&tsum to=$&tend
  meas tran idn avg @n.xcp.nsnk[ids] from=$&tsum to=$&tend
  echo icp_up_a = $&iup
  echo icp_dn_a = $&idn
  wrdata spur.txt v(vctrl) v(xlpf.vz) v(vcen) v(ref) v(fb) v(up) v(dn) v(mlo) v(mhi)
end
echo bench done
.endc
.end
