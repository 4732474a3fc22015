qdet bench: input capacitance of the detector
.param level=0

vsup vdd 0 {vdd}
vgnd vss 0 0
vi cki 0 dc {level*vdd} ac 1
vq ckq 0 dc {level*vdd}
vs swap 0 dc 0
xdet vdd vss cki ckq swap avp avn qc_qdet

.control
ac lin 1 1g 1g
let cin = -imag(i(vi)) / (2 * 3.14159265 * 1e9)
print cin
echo bench done
.endc
.end
