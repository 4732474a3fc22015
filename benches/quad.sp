quad: /2, both mixers, buffers and detector under the seeds, the comparator deciding at one reference edge
.param ring=153.846p duty=0.5 edge=10p trst=0.21n band=3 vc=0.325 vcen={0.464*vdd} di=8 swap=0 az=0 os=8
.param tdec=1.5n tstop=1.8n tmax=1p icp=0.35 icn=0.35 cflop=1.56f decide=0
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam tgrid={tstop/4}
.csparam decide={decide}
.csparam vhigh={0.9*vdd}
.csparam vlow={0.1*vdd}
.option method=trap

Vdd vdd 0 {vdd}

* control and centring voltages and band bits, as the ring sees them
Vvc vcs 0 {vc}
Rvc vcs vctrl 2k
Cvc vctrl 0 {100e-15*cscale}
Vce vces 0 {vcen}
Rce vces vcen 2k
Cce vcen 0 {100e-15*cscale}
Vb0 bs0 0 {vdd*(band-2*floor(band/2))}
Vb1 bs1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 bs2 0 {vdd*floor(band/4)}
Rb0 bs0 b0 1k
Rb1 bs1 b1 1k
Rb2 bs2 b2 1k

* ring-rate clock with the ring's duty through two inverters into the /2, reset released at trst
Vck cks 0 pulse(0 {vdd} 100p {edge} {edge} {ring*duty-edge} {ring})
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

* the /m input stage on i, as the /2's own dummy on q
Nmn mi in_i 0 0 nmos_lvt l=20n nfin=2
Nmp mi in_i vdd vdd pmos_lvt l=20n nfin=2
Cw_mi mi 0 {cwire}

* thermometer codes from the logic, i at di and q at 15-di
Vti1 sti1 0 {vdd*(di>=1)}
Vti2 sti2 0 {vdd*(di>=2)}
Vti3 sti3 0 {vdd*(di>=3)}
Vti4 sti4 0 {vdd*(di>=4)}
Vti5 sti5 0 {vdd*(di>=5)}
Vti6 sti6 0 {vdd*(di>=6)}
Vti7 sti7 0 {vdd*(di>=7)}
Vti8 sti8 0 {vdd*(di>=8)}
Vti9 sti9 0 {vdd*(di>=9)}
Vti10 sti10 0 {vdd*(di>=10)}
Vti11 sti11 0 {vdd*(di>=11)}
Vti12 sti12 0 {vdd*(di>=12)}
Vti13 sti13 0 {vdd*(di>=13)}
Vti14 sti14 0 {vdd*(di>=14)}
Vti15 sti15 0 {vdd*(di>=15)}
Vtq1 stq1 0 {vdd*(15-di>=1)}
Vtq2 stq2 0 {vdd*(15-di>=2)}
Vtq3 stq3 0 {vdd*(15-di>=3)}
Vtq4 stq4 0 {vdd*(15-di>=4)}
Vtq5 stq5 0 {vdd*(15-di>=5)}
Vtq6 stq6 0 {vdd*(15-di>=6)}
Vtq7 stq7 0 {vdd*(15-di>=7)}
Vtq8 stq8 0 {vdd*(15-di>=8)}
Vtq9 stq9 0 {vdd*(15-di>=9)}
Vtq10 stq10 0 {vdd*(15-di>=10)}
Vtq11 stq11 0 {vdd*(15-di>=11)}
Vtq12 stq12 0 {vdd*(15-di>=12)}
Vtq13 stq13 0 {vdd*(15-di>=13)}
Vtq14 stq14 0 {vdd*(15-di>=14)}
Vtq15 stq15 0 {vdd*(15-di>=15)}
Rti1 sti1 ti1 1k
Rti2 sti2 ti2 1k
Rti3 sti3 ti3 1k
Rti4 sti4 ti4 1k
Rti5 sti5 ti5 1k
Rti6 sti6 ti6 1k
Rti7 sti7 ti7 1k
Rti8 sti8 ti8 1k
Rti9 sti9 ti9 1k
Rti10 sti10 ti10 1k
Rti11 sti11 ti11 1k
Rti12 sti12 ti12 1k
Rti13 sti13 ti13 1k
Rti14 sti14 ti14 1k
Rti15 sti15 ti15 1k
Rtq1 stq1 tq1 1k
Rtq2 stq2 tq2 1k
Rtq3 stq3 tq3 1k
Rtq4 stq4 tq4 1k
Rtq5 stq5 tq5 1k
Rtq6 stq6 tq6 1k
Rtq7 stq7 tq7 1k
Rtq8 stq8 tq8 1k
Rtq9 stq9 tq9 1k
Rtq10 stq10 tq10 1k
Rtq11 stq11 tq11 1k
Rtq12 stq12 tq12 1k
Rtq13 stq13 tq13 1k
Rtq14 stq14 tq14 1k
Rtq15 stq15 tq15 1k

* mixers
xmixi vdd 0 in_i ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9 ti10 ti11 ti12 ti13 ti14 ti15 vctrl b0 b1 b2 vcen mix_i qc_mixer
xmixq vdd 0 in_q tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 vctrl b0 b1 b2 vcen mix_q qc_mixer
Cw_mixi mix_i 0 {cwire}
Cw_mixq mix_q 0 {cwire}

* buffers into four flop clock pins as their measured capacitance, 10 fF of wire and the detector
xbufi vdd 0 mix_i ck_i qc_obuf
xbufq vdd 0 mix_q ck_q qc_obuf
Cfi ck_i 0 {cflop}
Cfq ck_q 0 {cflop}
Cwirei ck_i 0 {10e-15*cscale}
Cwireq ck_q 0 {10e-15*cscale}
Vsw sws 0 {vdd*swap}
Rsw sws swap 1k
xdet vdd 0 ck_i ck_q swap avp avn qc_qdet

* comparator on a reference edge at tdec through two inverters, offset code and az from the logic
Vref refs 0 pwl(0 0 {tdec-10p} 0 {tdec+10p} {vdd})
Nr1n refb refs 0 0 nmos_lvt l=20n nfin=3
Nr1p refb refs vdd vdd pmos_lvt l=20n nfin=3
Nr2n ref refb 0 0 nmos_lvt l=20n nfin=3
Nr2p ref refb vdd vdd pmos_lvt l=20n nfin=3
Vaz azs 0 {vdd*az}
Raz azs az 1k
Vos0 os0s 0 {vdd*(os-2*floor(os/2))}
Vos1 os1s 0 {vdd*(floor(os/2)-2*floor(os/4))}
Vos2 os2s 0 {vdd*(floor(os/4)-2*floor(os/8))}
Vos3 os3s 0 {vdd*floor(os/8)}
Ros0 os0s os0 1k
Ros1 os1s os1 1k
Ros2 os2s os2 1k
Ros3 os3s os3 1k
Rib vdd ibn 40k
xcomp vdd 0 ref avp avn az os0 os1 os2 os3 ibn dec qc_comp

* averagers near their settled means; a run from a checkpoint replaces this line with every node
.ic v(xdet.mp)={icp} v(xdet.kp)={icp} v(avp)={icp} v(xdet.mn)={icn} v(xdet.kn)={icn} v(avn)={icn}

* a decision run stops once the strongarm has regenerated and the latch holds its answer; every other run
* leaves its state at the end, every node, as the next run's start
.control
set wr_singlescale
set wr_vecnames
if $&decide
stop when v(xcomp.opi) > $&vhigh when v(xcomp.oni) < $&vlow when v(dec) < $&vlow
stop when v(xcomp.oni) > $&vhigh when v(xcomp.opi) < $&vlow when v(dec) > $&vhigh
end
tran $&tgrid $&tstop 0 $&tmax
wrdata wave.txt v(in_i) v(ck_i) v(ck_q) v(xdet.xp) v(xdet.xn) v(xdet.mp) v(xdet.mn) v(xdet.kp) v(xdet.kn)
+ v(avp) v(avn) v(ref) v(dec)
if $&decide = 0
linearize
wrdata state.txt all
end
echo bench done
.endc
.end
