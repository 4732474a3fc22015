duty bench: /2, both mixers, buffers and flops under mismatch, codes stepped in one transient
.param ring=153.846p edge=10p trst=0.21n band=3 vc=0.325 vcen={0.464*vdd} tstop=4n tmax=1p
.csparam tstop={tstop}
.csparam tmax={tmax}
.option method=trap
* klu takes a fifth less cpu a time point than the default solver
.option klu

* the path powers up from zero with vctrl and vcen at their levels, because no solver finds the
* operating point for every seed and code: the cells' retimed bits float until the first clock
Vdd vdd 0 pwl(0 0 50p {vdd})
.ic v(vctrl)={vc} v(vcen)={vcen}

* control and centring voltages and band bits for the mixers' replica tails
Vvc vcs 0 {vc}
Rvc vcs vctrl 2k
Cvc vctrl 0 {100e-15*cscale}
Vce vces 0 {vcen}
Rce vces vcen 2k
Vb0 bs0 0 {vdd*(band-2*floor(band/2))}
Vb1 bs1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 bs2 0 {vdd*floor(band/4)}
Rb0 bs0 b0 1k
Rb1 bs1 b1 1k
Rb2 bs2 b2 1k

* ring-rate clock through two inverters into the /2, reset released at trst
* a 50 % source is enough because both edges of i and q come from rising ck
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
Cw_ckb ckb 0 {cwire}
Cw_rst rst 0 {cwire}
Cw_i in_i 0 {cwire}
Cw_q in_q 0 {cwire}

* /m input on i, the same inverter as the /2's own dummy on q
Nmin mi in_i 0 0 nmos_lvt l=20n nfin=2
Nmip mi in_i vdd vdd pmos_lvt l=20n nfin=2
Cw_mi mi 0 {cwire}

* thermometer bits, i at d and q at 15-d
Vti1 ti1s 0 dc {vdd}
Rti1 ti1s ti1 1k
Vti2 ti2s 0 dc {vdd}
Rti2 ti2s ti2 1k
Vti3 ti3s 0 dc {vdd}
Rti3 ti3s ti3 1k
Vti4 ti4s 0 dc {vdd}
Rti4 ti4s ti4 1k
Vti5 ti5s 0 dc {vdd}
Rti5 ti5s ti5 1k
Vti6 ti6s 0 dc {vdd}
Rti6 ti6s ti6 1k
Vti7 ti7s 0 dc {vdd}
Rti7 ti7s ti7 1k
Vti8 ti8s 0 dc {vdd}
Rti8 ti8s ti8 1k
Vti9 ti9s 0 dc 0
Rti9 ti9s ti9 1k
Vti10 ti10s 0 dc 0
Rti10 ti10s ti10 1k
Vti11 ti11s 0 dc 0
Rti11 ti11s ti11 1k
Vti12 ti12s 0 dc 0
Rti12 ti12s ti12 1k
Vti13 ti13s 0 dc 0
Rti13 ti13s ti13 1k
Vti14 ti14s 0 dc 0
Rti14 ti14s ti14 1k
Vti15 ti15s 0 dc 0
Rti15 ti15s ti15 1k
Vtq1 tq1s 0 dc {vdd}
Rtq1 tq1s tq1 1k
Vtq2 tq2s 0 dc {vdd}
Rtq2 tq2s tq2 1k
Vtq3 tq3s 0 dc {vdd}
Rtq3 tq3s tq3 1k
Vtq4 tq4s 0 dc {vdd}
Rtq4 tq4s tq4 1k
Vtq5 tq5s 0 dc {vdd}
Rtq5 tq5s tq5 1k
Vtq6 tq6s 0 dc {vdd}
Rtq6 tq6s tq6 1k
Vtq7 tq7s 0 dc {vdd}
Rtq7 tq7s tq7 1k
Vtq8 tq8s 0 dc 0
Rtq8 tq8s tq8 1k
Vtq9 tq9s 0 dc 0
Rtq9 tq9s tq9 1k
Vtq10 tq10s 0 dc 0
Rtq10 tq10s tq10 1k
Vtq11 tq11s 0 dc 0
Rtq11 tq11s tq11 1k
Vtq12 tq12s 0 dc 0
Rtq12 tq12s tq12 1k
Vtq13 tq13s 0 dc 0
Rtq13 tq13s tq13 1k
Vtq14 tq14s 0 dc 0
Rtq14 tq14s tq14 1k
Vtq15 tq15s 0 dc 0
Rtq15 tq15s tq15 1k

* mixers
xmixi vdd 0 in_i ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9 ti10 ti11 ti12 ti13 ti14 ti15 vctrl b0 b1 b2 vcen mix_i qc_mixer
xmixq vdd 0 in_q tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 vctrl b0 b1 b2 vcen mix_q qc_mixer
Cw_mixi mix_i 0 {cwire}
Cw_mixq mix_q 0 {cwire}

* buffers, wire, four flops each with d tied low, and the detector
xbufi vdd 0 mix_i ck_i qc_obuf
Cwirei ck_i 0 {10e-15*cscale}
xffi0 0 vdd ck_i 0 qn_i0 DFFHQNx1_ASAP7_75t_R
xffi1 0 vdd ck_i 0 qn_i1 DFFHQNx1_ASAP7_75t_R
xffi2 0 vdd ck_i 0 qn_i2 DFFHQNx1_ASAP7_75t_R
xffi3 0 vdd ck_i 0 qn_i3 DFFHQNx1_ASAP7_75t_R
xbufq vdd 0 mix_q ck_q qc_obuf
Cwireq ck_q 0 {10e-15*cscale}
xffq0 0 vdd ck_q 0 qn_q0 DFFHQNx1_ASAP7_75t_R
xffq1 0 vdd ck_q 0 qn_q1 DFFHQNx1_ASAP7_75t_R
xffq2 0 vdd ck_q 0 qn_q2 DFFHQNx1_ASAP7_75t_R
xffq3 0 vdd ck_q 0 qn_q3 DFFHQNx1_ASAP7_75t_R
Vswap swaps 0 0
Rswap swaps swap 1k
xdet vdd 0 ck_i ck_q swap avp avn qc_qdet

.save v(in_i) v(in_q) v(ck_i) v(ck_q)
.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 $&tmax uic
wrdata wave.txt v(in_i) v(in_q) v(ck_i) v(ck_q)
echo bench done
.endc
.end
