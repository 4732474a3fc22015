pump leakage into vctrl with every switch off
.param code=15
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

vua ua 0 0
rua ua uar 300
xdu vdd 0 uar up upb drv
vda da 0 0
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
rp0 0 p0 300
rp1 0 p1 300

xcp vdd 0 up upb dn dnb c0 c1 c2 c3 ibn p0 p1 vlo vmid vhi vctrl qc_cp
vsw vctrl 0 dc 0.325

.control
set wr_singlescale
set wr_vecnames
dc vsw 0.1 0.6 0.025
wrdata leak.txt i(vsw)
echo bench done
.endc
.end
