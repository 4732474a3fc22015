qdet bench: clock pin capacitance of one kit flop
.param level=0

vsup vdd 0 {vdd}
vgnd vss 0 0
vc ck 0 dc {level*vdd} ac 1
xf vss vdd ck vss qn DFFHQNx1_ASAP7_75t_R

.control
ac lin 1 1g 1g
let cflop = -imag(i(vc)) / (2 * 3.14159265 * 1e9)
print cflop
echo bench done
.endc
.end
