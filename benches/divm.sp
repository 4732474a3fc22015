divm bench: every ratio at one input frequency, reset released with the input running
.param ghz=4 cycles=2.5 counts=35
.param period={1n/ghz} edge={min(20p, period/5)} release={cycles*period}
.param tstop={release + counts*period}
.csparam tstop={tstop}
.option method=trap

.subckt divm_inv a y vdd vss nf=3
Nn y a vss vss nmos_lvt l=20n nfin={nf}
Np y a vdd vdd pmos_lvt l=20n nfin={nf}
Cw y vss {cwire}
.ends

* the detector's fb gates: one pmos fin and two nmos fins; without the wire on their output the
* solver lost its time step at ff_cold
.subckt divm_fbload a vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=1
Cw y vss {cwire}
.ends

vdd vdd 0 {vdd}
vss vss 0 0
vin in0 0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
vrst rsts 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
xrst1 rsts rstb vdd vss divm_inv nf=2
xrst2 rstb rst vdd vss divm_inv nf=2

* one copy per ratio: the /2 output stage as driver, a mixer input beside it, the detector's fb
* gates as load, each on its own supply for its power
vs13 vdd_13 0 {vdd}
xa13 in0 a13 vdd vss divm_inv nf=3
xb13 a13 in13 vdd vss divm_inv nf=4
xl13a in13 la13 vdd vss divm_inv nf=4
xl13b in13 lb13 vdd vss divm_inv nf=4
xdiv13 vdd_13 vss in13 vss vss rst fb13 qc_divm
xfb13 fb13 vdd vss divm_fbload

vs14 vdd_14 0 {vdd}
xa14 in0 a14 vdd vss divm_inv nf=3
xb14 a14 in14 vdd vss divm_inv nf=4
xl14a in14 la14 vdd vss divm_inv nf=4
xl14b in14 lb14 vdd vss divm_inv nf=4
xdiv14 vdd_14 vss in14 vdd vss rst fb14 qc_divm
xfb14 fb14 vdd vss divm_fbload

vs15 vdd_15 0 {vdd}
xa15 in0 a15 vdd vss divm_inv nf=3
xb15 a15 in15 vdd vss divm_inv nf=4
xl15a in15 la15 vdd vss divm_inv nf=4
xl15b in15 lb15 vdd vss divm_inv nf=4
xdiv15 vdd_15 vss in15 vss vdd rst fb15 qc_divm
xfb15 fb15 vdd vss divm_fbload

vs16 vdd_16 0 {vdd}
xa16 in0 a16 vdd vss divm_inv nf=3
xb16 a16 in16 vdd vss divm_inv nf=4
xl16a in16 la16 vdd vss divm_inv nf=4
xl16b in16 lb16 vdd vss divm_inv nf=4
xdiv16 vdd_16 vss in16 vdd vdd rst fb16 qc_divm
xfb16 fb16 vdd vss divm_fbload

.control
tran 0.25p $&tstop 0 1p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(rst) v(in13) v(fb13) i(vs13) v(in14) v(fb14) i(vs14) v(in15) v(fb15) i(vs15) v(in16) v(fb16) i(vs16)
echo bench done
.endc
.end
