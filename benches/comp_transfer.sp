comp bench: decisions at 250 MHz on a staircase around the trip, a kit flop on dec
.param tstop=25n pstart=50p pstop=24.5n
.csparam tstop={tstop} pstart={pstart} pstop={pstop}

vsup vdd 0 {vdd}
vgnd vss 0 0
vcmp vddc 0 {vdd}

* reference clock with real edges
vck sck 0 pulse(0 {vdd} 50p 20p 20p 1.98n 4n)
xd1 vdd vss sck d1 drv_inv
xd2 vdd vss d1 clk drv_inv

* inputs through the detector's last averaging stage
vp sp 0 dc {vdd/2}
vn sn 0 dc {vdd/2}
rp sp inp {50k*rscale}
cp inp 0 {10f*cscale}
rn sn inn {50k*rscale}
cn inn 0 {10f*cscale}

* trim at mid code
vaz az 0 dc 0
vo0 os0 0 dc 0
vo1 os1 0 dc 0
vo2 os2 0 dc 0
vo3 os3 0 dc {vdd}
ibias vdd ibn dc 10u

xcomp vddc vss clk inp inn az os0 os1 os2 os3 ibn dec qc_comp
xff vss vdd clk dec qn DFFHQNx1_ASAP7_75t_R

.subckt drv_inv vdd vss a y
Nn y a vss vss nmos_lvt l=20n nfin=3
Np y a vdd vdd pmos_lvt l=20n nfin=3
.ends drv_inv

.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 1p
meas tran idd avg i(vcmp) from=$&pstart to=$&pstop
wrdata transfer.txt v(clk) v(dec)
echo bench done
.endc
.end
