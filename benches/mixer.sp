mixer bench: two mixers at codes D and 15-D from the /2, each to its buffer, flops and the detector
.param ring=153.846p edge=10p trst=0.21n band=3 vc=0.325 vcen={0.464*vdd} tstop=10n
.csparam tstop={tstop}

Vdd vdd 0 {vdd}
Vmix vddm 0 {vdd}

* control and centring voltages and band bits, as the ring sees them; vcen at vpre_mid unless the bench moves it
Vvc vcs 0 {vc}
Rvc vcs vctrl 2k
Vce vces 0 {vcen}
Rce vces vcen 2k
Cvc vctrl 0 {100e-15*cscale}
Vb0 bs0 0 {vdd*(band-2*floor(band/2))}
Vb1 bs1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 bs2 0 {vdd*floor(band/4)}
Rb0 bs0 b0 1k
Rb1 bs1 b1 1k
Rb2 bs2 b2 1k

* ring-rate clock through two inverters into the /2, reset released at trst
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

* thermometer bits from inverters, each source inverted
Vti1 sti1 0 dc {vdd}
Nti1n ti1 sti1 0 0 nmos_lvt l=20n nfin=1
Nti1p ti1 sti1 vdd vdd pmos_lvt l=20n nfin=1
Vti2 sti2 0 dc {vdd}
Nti2n ti2 sti2 0 0 nmos_lvt l=20n nfin=1
Nti2p ti2 sti2 vdd vdd pmos_lvt l=20n nfin=1
Vti3 sti3 0 dc {vdd}
Nti3n ti3 sti3 0 0 nmos_lvt l=20n nfin=1
Nti3p ti3 sti3 vdd vdd pmos_lvt l=20n nfin=1
Vti4 sti4 0 dc {vdd}
Nti4n ti4 sti4 0 0 nmos_lvt l=20n nfin=1
Nti4p ti4 sti4 vdd vdd pmos_lvt l=20n nfin=1
Vti5 sti5 0 dc {vdd}
Nti5n ti5 sti5 0 0 nmos_lvt l=20n nfin=1
Nti5p ti5 sti5 vdd vdd pmos_lvt l=20n nfin=1
Vti6 sti6 0 dc {vdd}
Nti6n ti6 sti6 0 0 nmos_lvt l=20n nfin=1
Nti6p ti6 sti6 vdd vdd pmos_lvt l=20n nfin=1
Vti7 sti7 0 dc {vdd}
Nti7n ti7 sti7 0 0 nmos_lvt l=20n nfin=1
Nti7p ti7 sti7 vdd vdd pmos_lvt l=20n nfin=1
Vti8 sti8 0 dc {vdd}
Nti8n ti8 sti8 0 0 nmos_lvt l=20n nfin=1
Nti8p ti8 sti8 vdd vdd pmos_lvt l=20n nfin=1
Vti9 sti9 0 dc {vdd}
Nti9n ti9 sti9 0 0 nmos_lvt l=20n nfin=1
Nti9p ti9 sti9 vdd vdd pmos_lvt l=20n nfin=1
Vti10 sti10 0 dc {vdd}
Nti10n ti10 sti10 0 0 nmos_lvt l=20n nfin=1
Nti10p ti10 sti10 vdd vdd pmos_lvt l=20n nfin=1
Vti11 sti11 0 dc {vdd}
Nti11n ti11 sti11 0 0 nmos_lvt l=20n nfin=1
Nti11p ti11 sti11 vdd vdd pmos_lvt l=20n nfin=1
Vti12 sti12 0 dc {vdd}
Nti12n ti12 sti12 0 0 nmos_lvt l=20n nfin=1
Nti12p ti12 sti12 vdd vdd pmos_lvt l=20n nfin=1
Vti13 sti13 0 dc {vdd}
Nti13n ti13 sti13 0 0 nmos_lvt l=20n nfin=1
Nti13p ti13 sti13 vdd vdd pmos_lvt l=20n nfin=1
Vti14 sti14 0 dc {vdd}
Nti14n ti14 sti14 0 0 nmos_lvt l=20n nfin=1
Nti14p ti14 sti14 vdd vdd pmos_lvt l=20n nfin=1
Vti15 sti15 0 dc {vdd}
Nti15n ti15 sti15 0 0 nmos_lvt l=20n nfin=1
Nti15p ti15 sti15 vdd vdd pmos_lvt l=20n nfin=1
Vtq1 stq1 0 dc {vdd}
Ntq1n tq1 stq1 0 0 nmos_lvt l=20n nfin=1
Ntq1p tq1 stq1 vdd vdd pmos_lvt l=20n nfin=1
Vtq2 stq2 0 dc {vdd}
Ntq2n tq2 stq2 0 0 nmos_lvt l=20n nfin=1
Ntq2p tq2 stq2 vdd vdd pmos_lvt l=20n nfin=1
Vtq3 stq3 0 dc {vdd}
Ntq3n tq3 stq3 0 0 nmos_lvt l=20n nfin=1
Ntq3p tq3 stq3 vdd vdd pmos_lvt l=20n nfin=1
Vtq4 stq4 0 dc {vdd}
Ntq4n tq4 stq4 0 0 nmos_lvt l=20n nfin=1
Ntq4p tq4 stq4 vdd vdd pmos_lvt l=20n nfin=1
Vtq5 stq5 0 dc {vdd}
Ntq5n tq5 stq5 0 0 nmos_lvt l=20n nfin=1
Ntq5p tq5 stq5 vdd vdd pmos_lvt l=20n nfin=1
Vtq6 stq6 0 dc {vdd}
Ntq6n tq6 stq6 0 0 nmos_lvt l=20n nfin=1
Ntq6p tq6 stq6 vdd vdd pmos_lvt l=20n nfin=1
Vtq7 stq7 0 dc {vdd}
Ntq7n tq7 stq7 0 0 nmos_lvt l=20n nfin=1
Ntq7p tq7 stq7 vdd vdd pmos_lvt l=20n nfin=1
Vtq8 stq8 0 dc {vdd}
Ntq8n tq8 stq8 0 0 nmos_lvt l=20n nfin=1
Ntq8p tq8 stq8 vdd vdd pmos_lvt l=20n nfin=1
Vtq9 stq9 0 dc {vdd}
Ntq9n tq9 stq9 0 0 nmos_lvt l=20n nfin=1
Ntq9p tq9 stq9 vdd vdd pmos_lvt l=20n nfin=1
Vtq10 stq10 0 dc {vdd}
Ntq10n tq10 stq10 0 0 nmos_lvt l=20n nfin=1
Ntq10p tq10 stq10 vdd vdd pmos_lvt l=20n nfin=1
Vtq11 stq11 0 dc {vdd}
Ntq11n tq11 stq11 0 0 nmos_lvt l=20n nfin=1
Ntq11p tq11 stq11 vdd vdd pmos_lvt l=20n nfin=1
Vtq12 stq12 0 dc {vdd}
Ntq12n tq12 stq12 0 0 nmos_lvt l=20n nfin=1
Ntq12p tq12 stq12 vdd vdd pmos_lvt l=20n nfin=1
Vtq13 stq13 0 dc {vdd}
Ntq13n tq13 stq13 0 0 nmos_lvt l=20n nfin=1
Ntq13p tq13 stq13 vdd vdd pmos_lvt l=20n nfin=1
Vtq14 stq14 0 dc {vdd}
Ntq14n tq14 stq14 0 0 nmos_lvt l=20n nfin=1
Ntq14p tq14 stq14 vdd vdd pmos_lvt l=20n nfin=1
Vtq15 stq15 0 dc {vdd}
Ntq15n tq15 stq15 0 0 nmos_lvt l=20n nfin=1
Ntq15p tq15 stq15 vdd vdd pmos_lvt l=20n nfin=1

* mixers
xmixi vddm 0 in_i ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9 ti10 ti11 ti12 ti13 ti14 ti15 vctrl b0 b1 b2 vcen mix_i qc_mixer
xmixq vddm 0 in_q tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 vctrl b0 b1 b2 vcen mix_q qc_mixer

* buffers, wire, four flops each and the detector
xbufi vdd 0 mix_i ck_i qc_obuf
Cw_mixi mix_i 0 {cwire}
Cwirei ck_i 0 {10e-15*cscale}
xffi0 0 vdd ck_i dff_i qn_i0 DFFHQNx1_ASAP7_75t_R
xffi1 0 vdd ck_i dff_i qn_i1 DFFHQNx1_ASAP7_75t_R
xffi2 0 vdd ck_i dff_i qn_i2 DFFHQNx1_ASAP7_75t_R
xffi3 0 vdd ck_i dff_i qn_i3 DFFHQNx1_ASAP7_75t_R
Vdi dff_i 0 0
xbufq vdd 0 mix_q ck_q qc_obuf
Cw_mixq mix_q 0 {cwire}
Cwireq ck_q 0 {10e-15*cscale}
xffq0 0 vdd ck_q dff_q qn_q0 DFFHQNx1_ASAP7_75t_R
xffq1 0 vdd ck_q dff_q qn_q1 DFFHQNx1_ASAP7_75t_R
xffq2 0 vdd ck_q dff_q qn_q2 DFFHQNx1_ASAP7_75t_R
xffq3 0 vdd ck_q dff_q qn_q3 DFFHQNx1_ASAP7_75t_R
Vdq dff_q 0 0
Vswap swap 0 0
xdet vdd 0 ck_i ck_q swap avp avn qc_qdet

.save v(in_i) v(in_q) v(ck_i) v(ck_q) i(vmix)
.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 1p
wrdata wave.txt v(in_i) v(in_q) v(ck_i) v(ck_q) i(vmix)
echo bench done
.endc
.end
