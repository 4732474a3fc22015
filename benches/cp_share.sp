pump charge per equal up and dn pulse pair
.param code=8 psel=2
.option gminsteps=0 itl1=400

.subckt drv vdd vss a x xb
Nn1 n1 a vss vss nmos_lvt l=20n nfin=2
Np1 n1 a vdd vdd pmos_lvt l=20n nfin=2
Nn2 x n1 vss vss nmos_lvt l=20n nfin=4
Np2 x n1 vdd vdd pmos_lvt l=20n nfin=4
Nn3 xb x vss vss nmos_lvt l=20n nfin=4
Np3 xb x vdd vdd pmos_lvt l=20n nfin=4
.ends drv

vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ibn ibm ibc vlo vmid vhi qc_bias
Nlm ibm ibm 0 0 nmos_lvt l=60n nfin=4
Nlc ibc ibc 0 0 nmos_lvt l=60n nfin=4

* one 50 ps pulse pair at 6 ns
vua ua 0 pulse(0 {vdd} 6n 20p 20p 30p 20n 1)
rua ua uar 300
xdu vdd 0 uar up upb drv
vda da 0 pulse(0 {vdd} 6n 20p 20p 30p 20n 1)
rda da dar 300
xdd vdd 0 dar dn dnb drv

vc0 c0a 0 {vdd*(code-2*floor(code/2))}
vc1 c1a 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2a 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3a 0 {vdd*floor(code/8)}
rc0 c0a c0 300
rc1 c1a c1 300
rc2 c2a c2 300
rc3 c3a c3 300

* preset holds vctrl until 1 ns
vp0 p0a 0 pwl(0 {vdd*(psel-2*floor(psel/2))} 1n {vdd*(psel-2*floor(psel/2))} 1.03n 0)
vp1 p1a 0 pwl(0 {vdd*floor(psel/2)} 1n {vdd*floor(psel/2)} 1.03n 0)
rp0 p0a p0 300
rp1 p1a p1 300

xcp vdd 0 up upb dn dnb c0 c1 c2 c3 ibn p0 p1 vlo vmid vhi vctrl qc_cp
xlpf vctrl 0 qc_lpf

.control
set wr_singlescale
set wr_vecnames
tran 1p 9.5n 0 1p
wrdata share.txt v(vctrl) v(xlpf.vz) v(up) v(dn) v(xcp.vdum)
echo bench done
.endc
.end
