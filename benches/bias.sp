bias currents, presets, power down and start-up
.option gminsteps=0 itl1=400

.subckt drv vdd vss a x xb
Nn1 n1 a vss vss nmos_lvt l=20n nfin=2
Np1 n1 a vdd vdd pmos_lvt l=20n nfin=2
Nn2 x n1 vss vss nmos_lvt l=20n nfin=4
Np2 x n1 vdd vdd pmos_lvt l=20n nfin=4
Nn3 xb x vss vss nmos_lvt l=20n nfin=4
Np3 xb x vdd vdd pmos_lvt l=20n nfin=4
.ends drv

vddb vddb 0 {vdd}
vdd vdd 0 {vdd}

* power down released at 2 ns
vpd pda 0 pwl(0 {vdd} 2n {vdd} 2.03n 0)
rpd pda pdr 300
xdp vdd 0 pdr pd pdb drv

* breakpoints every 1 ps around the release edge hold the time step down there only
vbrk brk 0 pulse(0 1m 1.99n 0.2p 0.2p 0.3p 1p 200)
rbrk brk 0 1k

xbias vddb 0 pd ibn ibm ibc vlo vmid vhi qc_bias

* consumers: the pump with its filter, and mixer and comparator diodes
Nlm ibm ibm 0 0 nmos_lvt l=60n nfin=4
Nlc ibc ibc 0 0 nmos_lvt l=60n nfin=4
xcp vdd 0 0 vdd 0 vdd 0 0 0 vdd ibn 0 0 vlo vmid vhi vctrl qc_cp
xlpf vctrl 0 qc_lpf

.control
set wr_singlescale
set wr_vecnames
op
echo off ibias $&i(vddb) icp $&@n.xcp.nd[ids] imix $&@nlm[ids] icmp $&@nlc[ids]
save @n.xcp.nd[ids] @nlm[ids] @nlc[ids] vlo vmid vhi i(vddb) pd
tran 10p 80n 0 10p
wrdata start.txt @n.xcp.nd[ids] @nlm[ids] @nlc[ids] vlo vmid vhi i(vddb) pd
echo bench done
.endc
.end
