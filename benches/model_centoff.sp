model cent offset: qc_bias and one qc_cent with mismatch, vctrl swept about vpre_mid with vcen held there
.param vc=0.325
* the default 1 gohm shunt on every node would carry a visible share of the block's nanoamp branches
.option rshunt=1e11

vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ibcp ibn ibc vlo vmid vhi qc_bias
Nlp ibcp ibcp 0 0 nmos_lvt l=60n nfin=4
Nlc ibc ibc 0 0 nmos_lvt l=60n nfin=4
ven ens 0 {vdd}
ren ens en 1k
vvc vcs 0 dc {vc}
rvc vcs vctrl 3k
xcent vdd 0 ibn vctrl vmid en vcen qc_cent
vout vcen 0 dc {vc}

.control
set wr_singlescale
set wr_vecnames
op
let vm = v(vmid)
echo vpre_mid = $&vm
let low = vm - 0.12
let high = vm + 0.12
set vm = $&vm
set low = $&low
set high = $&high
alter vout dc = $vm
* 2 mv steps: every seed's crossing lies within 5 uv of the one on 1 mv steps (tt run)
dc vvc $low $high 0.002
wrdata centoff.txt i(vout)
echo bench done
.endc
.end
