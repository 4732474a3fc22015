mixer bench: phase of the /2 output after reset
.param ring=153.846p edge=10p trst=0.21n

Vdd vdd 0 {vdd}
Vck cks 0 pulse(0 {vdd} 100p {edge} {edge} {ring/2-edge} {ring})
Nck1n ckb cks 0 0 nmos_lvt l=20n nfin=2
Nck1p ckb cks vdd vdd pmos_lvt l=20n nfin=2
Nck2n ck ckb 0 0 nmos_lvt l=20n nfin=4
Nck2p ck ckb vdd vdd pmos_lvt l=20n nfin=4
Vrst rsts 0 pwl(0 0 {trst} 0 {trst+edge} {vdd})
Nrstn rst rsts 0 0 nmos_lvt l=20n nfin=1
Nrstp rst rsts vdd vdd pmos_lvt l=20n nfin=1
xdiv vdd 0 ck rst in_i in_q qc_div2
Cw_ck ck 0 {cwire}
Cw_i in_i 0 {cwire}
Cw_q in_q 0 {cwire}

* the mixers' input load
Nlin load_i in_i 0 0 nmos_lvt l=20n nfin=4
Nlip load_i in_i vdd vdd pmos_lvt l=20n nfin=4
Nlqn load_q in_q 0 0 nmos_lvt l=20n nfin=4
Nlqp load_q in_q vdd vdd pmos_lvt l=20n nfin=4

.save v(in_i)
.control
set wr_singlescale
set wr_vecnames
tran 1p 1.5n 0 1p
wrdata wave.txt v(in_i)
echo bench done
.endc
.end
