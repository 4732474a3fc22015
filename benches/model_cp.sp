model cp: bias and pump at the lock point, currents, leakage, presets and noise
.param code=8 vc=0.325 full=1
.csparam vddc={vdd}
.csparam full={full}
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

* switch controls and code through driver stages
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
vp0 p0a 0 0
vp1 p1a 0 0
rp0 p0a p0 300
rp1 p1a p1 300

* vctrl held at the lock point; the pump's current is read through a noiseless ccvs
xcp vdd 0 up upb dn dnb c0 c1 c2 c3 ibn p0 p1 vlo vmid vhi vctrl qc_cp
vsw vctrl 0 dc {vc} ac 1
hsense sense 0 vsw 1

.control
set wr_singlescale
set wr_vecnames

* presets, and leakage with every switch off
op
echo presets = $&v(vlo) $&v(vmid) $&v(vhi)
echo leak_a = $&i(vsw)

* up and down at the pump code
alter vua dc = $&vddc
op
echo up_a = $&i(vsw)
alter vua dc = 0
alter vda dc = $&vddc
op
echo dn_a = $&i(vsw)

* both on, as in the reset pulse, then idle: noise current into vctrl
if full > 0
alter vua dc = $&vddc
noise v(sense) vsw dec 2 1e4 1e9 1
setplot previous
wrdata noise_on.txt all
alter vua dc = 0
alter vda dc = 0
noise v(sense) vsw dec 2 1e4 1e9
setplot previous
wrdata noise_off.txt onoise_spectrum
setplot const
end
alter vua dc = 0
alter vda dc = 0

* every code, up only: down matches it within the mismatch at the pump code
if full > 0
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
  op
  echo code $c up $&i(vsw)
end
end
alter vua dc = 0

* mid preset against a vctrl 20 mV either side of it
if full > 0
alter vp1 dc = $&vddc
let vplus = v(vmid) + 0.02
alter vsw dc = $&vplus
op
echo preset_plus = $&v(vctrl) $&i(vsw)
let vminus = v(vmid) - 0.02
alter vsw dc = $&vminus
op
echo preset_minus = $&v(vctrl) $&i(vsw)
end
echo bench done
.endc
.end
