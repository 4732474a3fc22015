vmon window bench: lo and hi flags as vctrl steps from 0 to vdd, one level a 250 MHz cycle
.param edge=50p lo_preset=0.15 hi_preset=0.5 below_lo=0.14 middle=0.33 above_hi=0.51
.csparam tstart={edge} tend={edge + 20n} tstop={edge + 20.5n}

vsup vdd 0 {vdd}
vgnd vss 0 0
vmon vddm 0 {vdd}

* reference clock with real edges
vck sck 0 pulse(0 {vdd} {edge} 20p 20p 1.98n 4n)
xd1 vdd vss sck d1 drv_inv
xd2 vdd vss d1 clk drv_inv

* control voltage on part of the loop filter, each step 1 ns after a clock edge, presets from buffered sources
vc sc 0 pwl(0 0 {edge + 1n} 0 {edge + 1.02n} {below_lo} {edge + 5n} {below_lo} {edge + 5.02n} {middle}
+ {edge + 9n} {middle} {edge + 9.02n} {above_hi} {edge + 13n} {above_hi} {edge + 13.02n} {vdd})
rc sc vctrl 1k
cc vctrl 0 1p
vl sl 0 dc {lo_preset}
rl sl vpre_lo 1k
cl vpre_lo 0 100f
vh sh 0 dc {hi_preset}
rh sh vpre_hi 1k
ch vpre_hi 0 100f

xmon vddm vss clk vctrl vpre_lo vpre_hi lo hi qc_vmon
* two logic inputs
clo lo 0 0.5f
chi hi 0 0.5f

.subckt drv_inv vdd vss a y
nn y a vss vss nmos_lvt l=20n nfin=3
np y a vdd vdd pmos_lvt l=20n nfin=3
.ends drv_inv

.control
tran 1p $&tstop 0 1p
meas tran idd avg i(vmon) from=$&tstart to=$&tend
set wr_singlescale
set wr_vecnames
wrdata window.txt v(clk) v(lo) v(hi)
echo bench done
.endc
.end
