pump currents against vctrl and code
.param upon=0 dnon=0 code=8 psel=0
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

* controls through driver stages
vua ua 0 {vdd*upon}
rua ua uar 300
xdu vdd 0 uar up upb drv
vda da 0 {vdd*dnon}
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
vp0 p0a 0 {vdd*(psel-2*floor(psel/2))}
vp1 p1a 0 {vdd*floor(psel/2)}
rp0 p0a p0 300
rp1 p1a p1 300

xcp vddc 0 up upb dn dnb c0 c1 c2 c3 ibn p0 p1 vlo vmid vhi vctrl qc_cp
vsw vctrl 0 dc 0.325

.control
set wr_singlescale
set wr_vecnames

* idle supply currents at code 8
alter vua dc = 0
alter vc3 dc = $&vddc
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
op
echo idle ibias $&i(vddb) ipump $&i(vddc) ibn $&@n.xcp.nd[ids] vdum $&v(xcp.vdum)
echo presets $&v(vlo) $&v(vmid) $&v(vhi)

* currents against vctrl at code 15
alter vua dc = $&vddc
alter vc0 dc = $&vddc
alter vc1 dc = $&vddc
alter vc2 dc = $&vddc
dc vsw 0.05 0.65 0.005
let iup = i(vsw)
wrdata up.txt iup
alter vua dc = 0
alter vda dc = $&vddc
dc vsw 0.05 0.65 0.005
let idn = -i(vsw)
wrdata dn.txt idn

* every code at 0.325 v
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = vddc * ($c % 2)
  let b1 = vddc * (floor($c / 2) % 2)
  let b2 = vddc * (floor($c / 4) % 2)
  let b3 = vddc * floor($c / 8)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vua dc = $&vddc
  alter vda dc = 0
  op
  echo code $c up $&i(vsw)
  alter vua dc = 0
  alter vda dc = $&vddc
  op
  echo code $c dn $&i(vsw)
end
echo bench done
.endc
.end
