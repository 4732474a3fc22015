output buffer bench: I and Q buffers, each to four flops, 10 fF of wire and the detector
.param period=250p edge=10p tstop=2n
.csparam tstop={tstop}

Vdd vdd 0 {vdd}
Vbuf vddb 0 {vdd}

* i clock through two inverters
Vi si 0 pulse({vdd} 0 100p {edge} {edge} {period/2-edge} {period})
Ndin xi si 0 0 nmos_lvt l=20n nfin=2
Ndip xi si vdd vdd pmos_lvt l=20n nfin=2
Nein in_i xi 0 0 nmos_lvt l=20n nfin=3
Neip in_i xi vdd vdd pmos_lvt l=20n nfin=3
Cw_ini in_i 0 {cwire}
xbufi vddb 0 in_i ck_i qc_obuf
Cwirei ck_i 0 {10e-15*cscale}
xffi0 0 vddb ck_i qn_i0 qn_i0 DFFHQNx1_ASAP7_75t_R
xffi1 0 vddb ck_i qn_i1 qn_i1 DFFHQNx1_ASAP7_75t_R
xffi2 0 vddb ck_i qn_i2 qn_i2 DFFHQNx1_ASAP7_75t_R
xffi3 0 vddb ck_i qn_i3 qn_i3 DFFHQNx1_ASAP7_75t_R

* q a quarter period later
Vq sq 0 pulse({vdd} 0 {100p+period/4} {edge} {edge} {period/2-edge} {period})
Ndqn xq sq 0 0 nmos_lvt l=20n nfin=2
Ndqp xq sq vdd vdd pmos_lvt l=20n nfin=2
Neqn in_q xq 0 0 nmos_lvt l=20n nfin=3
Neqp in_q xq vdd vdd pmos_lvt l=20n nfin=3
Cw_inq in_q 0 {cwire}
xbufq vddb 0 in_q ck_q qc_obuf
Cwireq ck_q 0 {10e-15*cscale}
xffq0 0 vddb ck_q qn_q0 qn_q0 DFFHQNx1_ASAP7_75t_R
xffq1 0 vddb ck_q qn_q1 qn_q1 DFFHQNx1_ASAP7_75t_R
xffq2 0 vddb ck_q qn_q2 qn_q2 DFFHQNx1_ASAP7_75t_R
xffq3 0 vddb ck_q qn_q3 qn_q3 DFFHQNx1_ASAP7_75t_R

Vswap swap 0 0
xdet vdd 0 ck_i ck_q swap avp avn qc_qdet

.save v(in_i) v(in_q) v(ck_i) v(ck_q) i(vbuf)
.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 1p
wrdata wave.txt v(in_i) v(in_q) v(ck_i) v(ck_q) i(vbuf)
echo bench done
.endc
.end
