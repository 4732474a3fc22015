div2 bench: ring buffer clock into the divider, divm and mixer inputs as loads
.param ghz=8 cycles=28 release=0.5n
.param period={1n/ghz} edge={min(20p, period/5)} tstop={cycles*period + release}
.csparam tstop={tstop}

.subckt div2_inv a y vdd vss nf=3
Nn y a vss vss nmos_lvt l=20n nfin={nf}
Np y a vdd vdd pmos_lvt l=20n nfin={nf}
.ends

vdd vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vss vss 0 0

* ring output buffer: pulse with real edges through two inverters
vck ck0 0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
xc1 ck0 ck1 vdd vss div2_inv nf=3
xc2 ck1 ck vdd vss div2_inv nf=8
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release + 20p} 0)

xdiv vdd_div vss ck rst i q qc_div2

* loads: the input stages of qc_divm (on i) and of qc_mixer (on each), gate for gate
xm1 i m1 vdd vss div2_inv nf=2
xm2 m1 m2 vdd vss div2_inv nf=6
cm2 m2 0 {1e-15*cscale}
xli1 i li1 vdd vss div2_inv nf=4
xli2 i li2 vdd vss div2_inv nf=2
xli3 i li3 vdd vss div2_inv nf=3
xlq1 q lq1 vdd vss div2_inv nf=4
xlq2 q lq2 vdd vss div2_inv nf=2
xlq3 q lq3 vdd vss div2_inv nf=3
cli i 0 {0.5e-15*cscale}
clq q 0 {0.5e-15*cscale}

.control
tran 0.25p $&tstop 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ck) v(i) v(q) i(vdiv)
echo bench done
.endc
.end
