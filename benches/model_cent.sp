model cent: qc_bias and qc_cent, vctrl through the filter's resistance from a dc level, vcen held
.param vc=0.325
* the default 1 gohm shunt on every node would carry a visible share of the block's nanoamp branches
.option rshunt=1e11
.csparam vddc={vdd}

vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ibcp ibn ibc vlo vmid vhi qc_bias
Nlp ibcp ibcp 0 0 nmos_lvt l=60n nfin=4
Nlc ibc ibc 0 0 nmos_lvt l=60n nfin=4

* enable through a gate's output resistance
ven ens 0 {vdd}
ren ens en 1k

* vctrl from a dc level through r1; noisy=0 keeps the source's resistance out of the integrator's noise
vvc vcs 0 dc {vc} ac 1
rvc vcs vctrl 3k noisy=0
xcent vdd 0 ibn vctrl vmid en vcen qc_cent

* next stage: the ring's vcen input, the ring parked by its power-down (the mixers' copies are 1/32 of it)
vvd vdv 0 {vdd}
xvco vdv 0 vctrl 0 0 vdv vdv ck vcen qc_vco

* vcen held; the integrator's current is read through a noiseless ccvs
vout vcen 0 dc {vc} ac 0
hsense sense 0 vout 1

.control
set wr_singlescale
set wr_vecnames
op
let vm = v(vmid)
echo vpre_mid = $&vm
let stop = vddc - 0.05
let plus = vm + 0.005
let minus = vm - 0.005
set vm = $&vm
set stop = $&stop
set plus = $&plus
set minus = $&minus

* output current over vcen, vctrl 5 mV either side of vpre_mid
alter vvc dc = $plus
dc vout 0.05 $stop 0.005
wrdata cent_plus.txt i(vout)
alter vvc dc = $minus
dc vout 0.05 $stop 0.005
wrdata cent_minus.txt i(vout)

* capacitance at vcen from its admittance at 1 mhz, vcen and vctrl at vpre_mid
alter vvc dc = $vm
alter vout dc = $vm
alter vvc acmag = 0
alter vout acmag = 1
ac lin 1 1e6 1e6
let cap = -imag(i(vout)) / (2 * pi * 1e6)
echo cent_cap = $&cap

* noise referred to vctrl
alter vvc acmag = 1
alter vout acmag = 0
noise v(sense) vvc dec 5 1e2 1e8
setplot previous
wrdata cent_noise.txt inoise_spectrum
setplot const
echo bench done
.endc
.end
