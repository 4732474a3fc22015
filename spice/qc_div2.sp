.subckt qc_div2 vdd vss ck rst i q

* clock split, pass gate matches the inverter
Nsn ckb ck vss vss nmos_lvt l=20n nfin=4 $ four latch clock fins, edge set against the pass gate
Nsp ckb ck vdd vdd pmos_lvt l=20n nfin=4 $ four latch clock fins, edge set against the pass gate
Ntn ck vdd cka vss nmos_lvt l=20n nfin=2 $ always-on pass gate sized to the inverter delay
Ntp ck vss cka vdd pmos_lvt l=20n nfin=2 $ always-on pass gate sized to the inverter delay
Cw_cka cka vss {cwire}
Cw_ckb ckb vss {cwire}

* latch a, transparent while cka is high
Na1 xa da vdd vdd pmos_lvt l=20n nfin=2 $ precharges x while the clock is low
Na2 xa cka ma1 vss nmos_lvt l=20n nfin=2 $ clocked pull-down of x
Na3 ma1 da vss vss nmos_lvt l=20n nfin=2 $ data pull-down of x
Na4 qa xa vdd vdd pmos_lvt l=20n nfin=4 $ speeds the two-stage rise to 50 % duty
Na5 qa cka ma2 vss nmos_lvt l=20n nfin=2 $ one-stage fall, kept small for 50 % duty
Na6 ma2 xa vss vss nmos_lvt l=20n nfin=2 $ one-stage fall, kept small for 50 % duty
Cw_xa xa vss {cwire}
Cw_ma1 ma1 vss {cwire}
Cw_qa qa vss {cwire}
Cw_ma2 ma2 vss {cwire}

* latch b, same as a on ckb
Nb1 xb qa vdd vdd pmos_lvt l=20n nfin=2 $ precharges x while the clock is low
Nb2 xb ckb mb1 vss nmos_lvt l=20n nfin=2 $ clocked pull-down of x
Nb3 mb1 qa vss vss nmos_lvt l=20n nfin=2 $ data pull-down of x
Nb4 qb xb vdd vdd pmos_lvt l=20n nfin=4 $ speeds the two-stage rise to 50 % duty
Nb5 qb ckb mb2 vss nmos_lvt l=20n nfin=2 $ one-stage fall, kept small for 50 % duty
Nb6 mb2 xb vss vss nmos_lvt l=20n nfin=2 $ one-stage fall, kept small for 50 % duty
Cw_xb xb vss {cwire}
Cw_mb1 mb1 vss {cwire}
Cw_qb qb vss {cwire}
Cw_mb2 mb2 vss {cwire}

* feedback, rst forces latch a low while ck runs
Nf1 f1 qb vdd vdd pmos_lvt l=20n nfin=2 $ same gate load as latch b puts on qa
Nf2 da rst f1 vdd pmos_lvt l=20n nfin=2 $ nor series pair
Nf3 da qb vss vss nmos_lvt l=20n nfin=2 $ same gate load as latch b puts on qa
Nf4 da rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, off in use
Cw_f1 f1 vss {cwire}
Cw_da da vss {cwire}

* outputs, equal drivers and equal loads
Noin i qa vss vss nmos_lvt l=20n nfin=4 $ one mixer input and the /m input
Noip i qa vdd vdd pmos_lvt l=20n nfin=4 $ one mixer input and the /m input
Noqn q qb vss vss nmos_lvt l=20n nfin=4 $ one mixer input and the dummy
Noqp q qb vdd vdd pmos_lvt l=20n nfin=4 $ one mixer input and the dummy
Nmn mq q vss vss nmos_lvt l=20n nfin=2 $ dummy of the /m input stage on q
Nmp mq q vdd vdd pmos_lvt l=20n nfin=2 $ dummy of the /m input stage on q
Cw_mq mq vss {cwire}
.ends qc_div2
