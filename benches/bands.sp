bands: pump match at the largest code against vctrl, and the presets
.csparam vddc={vdd}
.option gminsteps=0 itl1=400

.subckt drv vdd vss a x xb
Nn1 n1 a vss vss nmos_lvt l=20n nfin=2
Np1 n1 a vdd vdd pmos_lvt l=20n nfin=2
Nn2 x n1 vss vss nmos_lvt l=20n nfin=4
Np2 x n1 vdd vdd pmos_lvt l=20n nfin=4
Nn3 xb x vss vss nmos_lvt l=20n nfin=4
Np3 xb x vdd vdd pmos_lvt l=20n nfin=4
.ends drv

* bias and pump on their own supplies
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vddb 0 pd ibn ibm ibc vlo vmid vhi qc_bias
Nlm ibm ibm 0 0 nmos_lvt l=60n nfin=4
Nlc ibc ibc 0 0 nmos_lvt l=60n nfin=4

* up or down through driver stages, code 15, no preset
vua ua 0 0
rua ua uar 300
xdu vdd 0 uar up upb drv
vda da 0 0
rda da dar 300
xdd vdd 0 dar dn dnb drv
vcode c 0 {vdd}
rc0 c c0 300
rc1 c c1 300
rc2 c c2 300
rc3 c c3 300
vp p 0 0
rp0 p p0 300
rp1 p p1 300

xcp vddc 0 up upb dn dnb c0 c1 c2 c3 ibn p0 p1 vlo vmid vhi vctrl qc_cp
vsw vctrl 0 dc 0.325

.control
set wr_singlescale
set wr_vecnames

op
echo presets $&v(vlo) $&v(vmid) $&v(vhi)
echo vpre_lo_v = $&v(vlo)
echo vpre_mid_v = $&v(vmid)
echo vpre_hi_v = $&v(vhi)

alter vua dc = $&vddc
dc vsw 0.05 0.65 0.005
let iup = i(vsw)
wrdata up.txt iup

alter vua dc = 0
alter vda dc = $&vddc
dc vsw 0.05 0.65 0.005
let idn = -i(vsw)
wrdata dn.txt idn
echo bench done
.endc
.end
