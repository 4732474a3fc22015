loop: the whole ip on transistors, pfd and dividers released together a clock-to-q after a reference edge
.param tstop=60n tmax=2p tref=3n trel=3.05n fref=250e6 band=3 code=8 mcode=3 di=8 dq=7 vc0=0.3
.csparam tstop={tstop}
.csparam tmax={tmax}
* klu gives the same edges as sparse to 0.001 ps and costs a fifth to a third less a point
.option method=trap klu

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* reference through a driver on its own supply, first edge at tref
vrefs refs 0 pulse(0 {vdd} {tref-10p} 20p 20p {0.5/fref-20p} {1/fref})
xdref refs ref vdrv 0 qc_bench_drv

* reset of pfd and dividers together; the ip is powered and biased from the operating point
vrsts rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
xdrst rsts rst vdrv 0 qc_bench_drv
vpds pds 0 dc 0
xdpd pds pd vdrv 0 qc_bench_drv

* band, pump code, divider ratio and presets from the logic
vb0 b0s 0 dc {vdd*(band - 2*floor(band/2))}
rb0 b0s b0 1k
vb1 b1s 0 dc {vdd*(floor(band/2) - 2*floor(band/4))}
rb1 b1s b1 1k
vb2 b2s 0 dc {vdd*floor(band/4)}
rb2 b2s b2 1k
vi0 i0s 0 dc {vdd*(code - 2*floor(code/2))}
ri0 i0s icp0 1k
vi1 i1s 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
ri1 i1s icp1 1k
vi2 i2s 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
ri2 i2s icp2 1k
vi3 i3s 0 dc {vdd*floor(code/8)}
ri3 i3s icp3 1k
vm0 m0s 0 dc {vdd*(mcode - 2*floor(mcode/2))}
rm0 m0s m0 1k
vm1 m1s 0 dc {vdd*floor(mcode/2)}
rm1 m1s m1 1k
vlo lo 0 0
rps0 lo presel0 1k
rps1 lo presel1 1k

* mixer codes, i at di and q at dq
vti1 ti1s 0 dc {di>=1 ? vdd : 0}
rti1 ti1s ti1 1k
vti2 ti2s 0 dc {di>=2 ? vdd : 0}
rti2 ti2s ti2 1k
vti3 ti3s 0 dc {di>=3 ? vdd : 0}
rti3 ti3s ti3 1k
vti4 ti4s 0 dc {di>=4 ? vdd : 0}
rti4 ti4s ti4 1k
vti5 ti5s 0 dc {di>=5 ? vdd : 0}
rti5 ti5s ti5 1k
vti6 ti6s 0 dc {di>=6 ? vdd : 0}
rti6 ti6s ti6 1k
vti7 ti7s 0 dc {di>=7 ? vdd : 0}
rti7 ti7s ti7 1k
vti8 ti8s 0 dc {di>=8 ? vdd : 0}
rti8 ti8s ti8 1k
vti9 ti9s 0 dc {di>=9 ? vdd : 0}
rti9 ti9s ti9 1k
vti10 ti10s 0 dc {di>=10 ? vdd : 0}
rti10 ti10s ti10 1k
vti11 ti11s 0 dc {di>=11 ? vdd : 0}
rti11 ti11s ti11 1k
vti12 ti12s 0 dc {di>=12 ? vdd : 0}
rti12 ti12s ti12 1k
vti13 ti13s 0 dc {di>=13 ? vdd : 0}
rti13 ti13s ti13 1k
vti14 ti14s 0 dc {di>=14 ? vdd : 0}
rti14 ti14s ti14 1k
vti15 ti15s 0 dc {di>=15 ? vdd : 0}
rti15 ti15s ti15 1k
vtq1 tq1s 0 dc {dq>=1 ? vdd : 0}
rtq1 tq1s tq1 1k
vtq2 tq2s 0 dc {dq>=2 ? vdd : 0}
rtq2 tq2s tq2 1k
vtq3 tq3s 0 dc {dq>=3 ? vdd : 0}
rtq3 tq3s tq3 1k
vtq4 tq4s 0 dc {dq>=4 ? vdd : 0}
rtq4 tq4s tq4 1k
vtq5 tq5s 0 dc {dq>=5 ? vdd : 0}
rtq5 tq5s tq5 1k
vtq6 tq6s 0 dc {dq>=6 ? vdd : 0}
rtq6 tq6s tq6 1k
vtq7 tq7s 0 dc {dq>=7 ? vdd : 0}
rtq7 tq7s tq7 1k
vtq8 tq8s 0 dc {dq>=8 ? vdd : 0}
rtq8 tq8s tq8 1k
vtq9 tq9s 0 dc {dq>=9 ? vdd : 0}
rtq9 tq9s tq9 1k
vtq10 tq10s 0 dc {dq>=10 ? vdd : 0}
rtq10 tq10s tq10 1k
vtq11 tq11s 0 dc {dq>=11 ? vdd : 0}
rtq11 tq11s tq11 1k
vtq12 tq12s 0 dc {dq>=12 ? vdd : 0}
rtq12 tq12s tq12 1k
vtq13 tq13s 0 dc {dq>=13 ? vdd : 0}
rtq13 tq13s tq13 1k
vtq14 tq14s 0 dc {dq>=14 ? vdd : 0}
rtq14 tq14s tq14 1k
vtq15 tq15s 0 dc {dq>=15 ? vdd : 0}
rtq15 tq15s tq15 1k

* centring off, as the logic holds it until lock is declared
rcen lo cen_en 1k

* detector and comparator idle, offset code at mid scale
rswap lo swap 1k
raz lo az 1k
ros0 lo os0 1k
ros1 lo os1 1k
ros2 lo os2 1k
vos3 os3s 0 dc {vdd}
ros3 os3s os3 1k

xtop vdd 0 ref rst rst pd cen_en b0 b1 b2 icp0 icp1 icp2 icp3 m0 m1 presel0 presel1
+ ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9 ti10 ti11 ti12 ti13 ti14 ti15
+ tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15
+ swap az os0 os1 os2 os3 ck_i ck_q dec mlo mhi qc_top

* serializer flops as their clock-pin capacitance (kit liberty, dffhqnx1 clk 0.475 ff) with their wire;
* the power bench drives the flops themselves, here they would double the cost of a time point
cfi ck_i 0 {4*0.475f + 10f*cwire/0.15f}
cfq ck_q 0 {4*0.475f + 10f*cwire/0.15f}

* control voltage preset near its locked value
.ic v(xtop.vctrl)={vc0} v(xtop.xlpf.vz)={vc0}
* ring kicked from one node, /2 latches set, so both decks start the ring alike
.ic v(xtop.xvco.n1)=0 v(xtop.xdiv2.qa)=0 v(xtop.xdiv2.qb)={vdd}

.subckt qc_bench_drv in out vdd vss
nn1 mid in vss vss nmos_lvt l=20n nfin=2 $ kit-like driver, about 20 ps edges
np1 mid in vdd vdd pmos_lvt l=20n nfin=2 $ kit-like driver
nn2 out mid vss vss nmos_lvt l=20n nfin=4 $ second stage, twice the first
np2 out mid vdd vdd pmos_lvt l=20n nfin=4 $ second stage, twice the first
* wire on both nodes: a node with gate charge alone lost the solver its time step at ff_cold
cw_mid mid vss {cwire}
cw_out out vss {cwire}
.ends qc_bench_drv

* only the written vectors are kept
.save v(ref) v(rst) v(xtop.fb) v(xtop.i) v(xtop.q) v(xtop.vctrl) v(ck_i) v(ck_q) i(vdd)
.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 $&tmax
wrdata loop.dat v(ref) v(rst) v(xtop.fb) v(xtop.i) v(xtop.q) v(xtop.vctrl) v(ck_i) v(ck_q) i(vdd)
echo bench done
.endc
.end
