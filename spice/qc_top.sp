* rst holds the pfd idle, rstm resets the dividers: the band search counts fb with the pfd held
.subckt qc_top vdd vss ref rst rstm pd cen_en b0 b1 b2 icp0 icp1 icp2 icp3 m0 m1 presel0 presel1
+ ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9 ti10 ti11 ti12 ti13 ti14 ti15
+ tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15
+ swap az os0 os1 os2 os3 ck_i ck_q dec lo hi

* bias and presets (the mixers take their bias from vctrl, so ibn_mix feeds the centring integrator)
xbias vdd vss pd ibn_cp ibn_mix ibn_cmp vpre_lo vpre_mid vpre_hi qc_bias

* phase-locked loop
xpfd vdd vss ref fb rst up upb dn dnb qc_pfd
xcp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 ibn_cp presel0 presel1 vpre_lo vpre_mid vpre_hi vctrl qc_cp
xlpf vctrl vss qc_lpf
xvco vdd vss vctrl b0 b1 b2 pd ck vcen qc_vco
* cen_en stays low until lock, so vcen sits at vpre_mid through search and acquisition
xcent vdd vss ibn_mix vctrl vpre_mid cen_en vcen qc_cent
* the /2 is held in reset only while the ring is powered down: /m resets cleanly only while its
* input clock runs, and the master-slave order already puts i ahead of q
xdiv2 vdd vss ck pd i q qc_div2
xdivm vdd vss i m0 m1 rstm fb qc_divm
xvmon vdd vss ref vctrl vpre_lo vpre_hi lo hi qc_vmon

* quadrature path
xmixi vdd vss i ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9 ti10 ti11 ti12 ti13 ti14 ti15 vctrl b0 b1 b2 vcen mi qc_mixer
xmixq vdd vss q tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 vctrl b0 b1 b2 vcen mq qc_mixer
xbufi vdd vss mi ck_i qc_obuf
xbufq vdd vss mq ck_q qc_obuf
xdet vdd vss ck_i ck_q swap avp avn qc_qdet
xcomp vdd vss ref avp avn az os0 os1 os2 os3 ibn_cmp dec qc_comp

* wire load on the nets between blocks
cw_ck ck vss {cwire}
cw_i i vss {cwire}
cw_q q vss {cwire}
cw_fb fb vss {cwire}
cw_up up vss {cwire}
cw_upb upb vss {cwire}
cw_dn dn vss {cwire}
cw_dnb dnb vss {cwire}
cw_vctrl vctrl vss {cwire}
cw_vcen vcen vss {cwire}
cw_mi mi vss {cwire}
cw_mq mq vss {cwire}
cw_avp avp vss {cwire}
cw_avn avn vss {cwire}
.ends qc_top
