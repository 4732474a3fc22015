model div: ring-rate clock through an inverter driver into the /2 and the /m, whose fb drives the pfd
.param period=140p edge=15p trel=0.2n tstop=3.8n tmax=1.5p
.csparam tstop={tstop}
.csparam tmax={tmax}
.option method=trap

.subckt inv a y vdd vss nf=3
Nn y a vss vss nmos_lvt l=20n nfin={nf}
Np y a vdd vdd pmos_lvt l=20n nfin={nf}
.ends inv

vdd vdd 0 {vdd}
vlo lo 0 0

* clock at the ring's rate, driven as the ring's output buffer drives it
vck ck0 0 pulse(0 {vdd} 20p {edge} {edge} {0.5*period-edge} {period})
xd1 ck0 ck1 vdd 0 inv nf=6
xd2 ck1 ck vdd 0 inv nf=12

* /2 held only briefly; /m at 13 released after it
vrs rs 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0)
vrm rm 0 pwl(0 {vdd} {trel} {vdd} {trel+edge} 0)
xdiv2 vdd 0 ck rs i q qc_div2
xdivm vdd 0 i lo lo rm fb qc_divm

* next stages: mixer inputs on i and q, the pfd's fb input
Nli_n il i 0 0 nmos_lvt l=20n nfin=4
Nli_p il i vdd vdd pmos_lvt l=20n nfin=4
Nlq_n ql q 0 0 nmos_lvt l=20n nfin=4
Nlq_p ql q vdd vdd pmos_lvt l=20n nfin=4
xpfd vdd 0 lo fb vdd up upb dn dnb qc_pfd

.control
set wr_singlescale
set wr_vecnames
tran $&tmax $&tstop 0 $&tmax
wrdata div.txt v(ck) v(i) v(fb)
echo bench done
.endc
.end
