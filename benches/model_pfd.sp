model pfd: aligned reference and fb edges into the pfd, which drives the pump at the lock point
.param period=1n edge=20p vc=0.325 code=8
.csparam tstop={1.8*period}
.option method=trap gminsteps=0 itl1=400

.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=3
Np y a vdd vdd pmos_lvt l=20n nfin=3
.ends inv

vdd vdd 0 {vdd}
vpd pd 0 0

* reference and fb with equal edges through two inverters each; rst released after the operating point
vref ref0 0 pulse(0 {vdd} {0.5*period} {edge} {edge} {0.5*period-edge} {period})
vfb fb0 0 pulse(0 {vdd} {0.5*period} {edge} {edge} {0.5*period-edge} {period})
vrst rst 0 pwl(0 {vdd} {0.2*period} {vdd} {0.2*period+edge} 0)
xr1 ref0 ref1 vdd 0 inv
xr2 ref1 ref vdd 0 inv
xf1 fb0 fb1 vdd 0 inv
xf2 fb1 fb vdd 0 inv

xpfd vdd 0 ref fb rst up upb dn dnb qc_pfd

* the pump it drives, on its bias, into the filter
xbias vdd 0 pd ibn ibm ibc vlo vmid vhi qc_bias
Nlm ibm ibm 0 0 nmos_lvt l=60n nfin=4
Nlc ibc ibc 0 0 nmos_lvt l=60n nfin=4
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*floor(code/8)}
xcp vdd 0 up upb dn dnb c0 c1 c2 c3 ibn 0 0 vlo vmid vhi vctrl qc_cp
vvc vcs 0 dc {vc}
rvc vcs vctrl 100k
xlpf vctrl 0 qc_lpf

.control
set wr_singlescale
set wr_vecnames
tran 0.5p $&tstop 0 1p
wrdata pfd.txt v(ref) v(fb) v(up) v(dn)
echo bench done
.endc
.end
