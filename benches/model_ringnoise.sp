model ring noise: qc_vco with its ring nodes held at points of its cycle, noise current into n1
.param band=3 vc=0.325 vmid=0.325

vdd vdd 0 {vdd}
vdv vddd 0 {vdd}
vvc vctrl 0 dc {vc}
vcn vcen 0 dc {vmid}
vpd pd 0 0

* band code
vb0 b0s 0 dc {vdd*(band - 2*floor(band/2))}
rb0 b0s b0 1k
vb1 b1s 0 dc {vdd*(floor(band/2) - 2*floor(band/4))}
rb1 b1s b1 1k
vb2 b2s 0 dc {vdd*floor(band/4)}
rb2 b2s b2 1k

xvco vdd 0 vctrl b0 b1 b2 pd ck vcen qc_vco
xdiv2 vddd 0 ck pd i q qc_div2
Nli_n il i 0 0 nmos_lvt l=20n nfin=4
Nli_p il i vddd vddd pmos_lvt l=20n nfin=4
Nlq_n ql q 0 0 nmos_lvt l=20n nfin=4
Nlq_p ql q vddd vddd pmos_lvt l=20n nfin=4

* ring nodes held at one point of the cycle; the current into n1 is read through a noiseless ccvs
vh1 xvco.n1 0 dc 0.35 ac 1
vh2 xvco.n2 0 dc 0.35
vh3 xvco.n3 0 dc 0.35
hsense sense 0 vh1 1

.control
set wr_singlescale
set wr_vecnames
* node voltages at the points of the cycle, set by the bench
compose level1 values 0.35
compose level2 values 0.35
compose level3 values 0.35
let k = 0
while k < length(level1)
  let x1 = level1[k]
  let x2 = level2[k]
  let x3 = level3[k]
  alter vh1 dc = $&x1
  alter vh2 dc = $&x2
  alter vh3 dc = $&x3
  noise v(sense) vh1 dec 2 1e4 1e9
  setplot previous
  wrdata ringnoise.txt onoise_spectrum
  set appendwrite
  setplot const
  destroy all
  let k = k + 1
end
echo points $&k
echo bench done
.endc
.end
