.subckt qc_mixer vdd vss in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vctrl b0 b1 b2 vcen out
* band bits
Nb0p b0n b0 vdd vdd pmos_lvt l=20n nfin=1 $ static band bit
Nb0n b0n b0 vss vss nmos_lvt l=20n nfin=1 $ static band bit
Nb1p b1n b1 vdd vdd pmos_lvt l=20n nfin=1 $ static band bit
Nb1n b1n b1 vss vss nmos_lvt l=20n nfin=1 $ static band bit
Nb2p b2n b2 vdd vdd pmos_lvt l=20n nfin=1 $ static band bit
Nb2n b2n b2 vss vss nmos_lvt l=20n nfin=1 $ static band bit
Cw_b0n b0n vss {cwire}
Cw_b1n b1n vss {cwire}
Cw_b2n b2n vss {cwire}

* early copy, two ring stages
Ne1p e1 in vdd vdd pmos_lvt l=40n nfin=6 $ ring stage over 32
Ne1n e1 in es vss nmos_lvt l=40n nfin=8 $ ring stage over 32
Ce1f e1 vss {1.625e-15*cscale} $ ring node load over 32
Ce1b0 e1 e1s0 {0.906e-15*cscale} $ ring band cap over 32
Ce1b1 e1 e1s1 {1.812e-15*cscale} $ ring band cap over 32
Ce1b2 e1 e1s2 {3.625e-15*cscale} $ ring band cap over 32
Ne1s0 e1s0 b0n vss vss nmos_lvt l=20n nfin=1 $ band switch over 32
Ne1s1 e1s1 b1n vss vss nmos_lvt l=20n nfin=2 $ band switch over 32
Ne1s2 e1s2 b2n vss vss nmos_lvt l=20n nfin=4 $ band switch over 32
Cw_e1 e1 vss {cwire}
Cw_e1s0 e1s0 vss {cwire}
Cw_e1s1 e1s1 vss {cwire}
Cw_e1s2 e1s2 vss {cwire}
Ne2p a e1 vdd vdd pmos_lvt l=40n nfin=6 $ ring stage over 32
Ne2n a e1 es vss nmos_lvt l=40n nfin=8 $ ring stage over 32
Ce2f a vss {1.625e-15*cscale} $ ring node load over 32
Ce2b0 a e2s0 {0.906e-15*cscale} $ ring band cap over 32
Ce2b1 a e2s1 {1.812e-15*cscale} $ ring band cap over 32
Ce2b2 a e2s2 {3.625e-15*cscale} $ ring band cap over 32
Ne2s0 e2s0 b0n vss vss nmos_lvt l=20n nfin=1 $ band switch over 32
Ne2s1 e2s1 b1n vss vss nmos_lvt l=20n nfin=2 $ band switch over 32
Ne2s2 e2s2 b2n vss vss nmos_lvt l=20n nfin=4 $ band switch over 32
Cw_a a vss {cwire}
Cw_e2s0 e2s0 vss {cwire}
Cw_e2s1 e2s1 vss {cwire}
Cw_e2s2 e2s2 vss {cwire}
Nefix es vdd vss vss nmos_lvt l=100n nfin=1 $ ring tail over 32
Neslvt es vctrl ec vss nmos_slvt l=40n nfin=3 $ ring tail over 32
Nervt es vctrl ec vss nmos_rvt l=40n nfin=4 $ ring tail over 32
Necslvt es vcen ec vss nmos_slvt l=40n nfin=5 $ ring centring copy over 32, so the step follows the period
Necrvt es vcen ec vss nmos_rvt l=40n nfin=6 $ ring centring copy over 32
Neoff ec vdd vss vss nmos_lvt l=20n nfin=15 $ ring tail over 32
Cw_es es vss {cwire}
Cw_ec ec vss {cwire}

* late copy, two ring stages with heavier nodes
Nl1p l1 in vdd vdd pmos_lvt l=40n nfin=6 $ ring stage over 32
Nl1n l1 in ls vss nmos_lvt l=40n nfin=8 $ ring stage over 32
Cl1f l1 vss {2.113e-15*cscale} $ ring node load over 32, 30 % heavier
Cl1b0 l1 l1s0 {1.178e-15*cscale} $ ring band cap over 32, 30 % heavier
Cl1b1 l1 l1s1 {2.356e-15*cscale} $ ring band cap over 32, 30 % heavier
Cl1b2 l1 l1s2 {4.713e-15*cscale} $ ring band cap over 32, 30 % heavier
Nl1s0 l1s0 b0n vss vss nmos_lvt l=20n nfin=1 $ band switch over 32
Nl1s1 l1s1 b1n vss vss nmos_lvt l=20n nfin=2 $ band switch over 32
Nl1s2 l1s2 b2n vss vss nmos_lvt l=20n nfin=4 $ band switch over 32
Cw_l1 l1 vss {cwire}
Cw_l1s0 l1s0 vss {cwire}
Cw_l1s1 l1s1 vss {cwire}
Cw_l1s2 l1s2 vss {cwire}
Nl2p b l1 vdd vdd pmos_lvt l=40n nfin=6 $ ring stage over 32
Nl2n b l1 ls vss nmos_lvt l=40n nfin=8 $ ring stage over 32
Cl2f b vss {2.113e-15*cscale} $ ring node load over 32, 30 % heavier
Cl2b0 b l2s0 {1.178e-15*cscale} $ ring band cap over 32, 30 % heavier
Cl2b1 b l2s1 {2.356e-15*cscale} $ ring band cap over 32, 30 % heavier
Cl2b2 b l2s2 {4.713e-15*cscale} $ ring band cap over 32, 30 % heavier
Nl2s0 l2s0 b0n vss vss nmos_lvt l=20n nfin=1 $ band switch over 32
Nl2s1 l2s1 b1n vss vss nmos_lvt l=20n nfin=2 $ band switch over 32
Nl2s2 l2s2 b2n vss vss nmos_lvt l=20n nfin=4 $ band switch over 32
Cw_b b vss {cwire}
Cw_l2s0 l2s0 vss {cwire}
Cw_l2s1 l2s1 vss {cwire}
Cw_l2s2 l2s2 vss {cwire}
Nlfix ls vdd vss vss nmos_lvt l=100n nfin=1 $ ring tail over 32
Nlslvt ls vctrl lc vss nmos_slvt l=40n nfin=3 $ ring tail over 32
Nlrvt ls vctrl lc vss nmos_rvt l=40n nfin=4 $ ring tail over 32
Nlcslvt ls vcen lc vss nmos_slvt l=40n nfin=5 $ ring centring copy over 32, so the step follows the period
Nlcrvt ls vcen lc vss nmos_rvt l=40n nfin=6 $ ring centring copy over 32
Nloff lc vdd vss vss nmos_lvt l=20n nfin=15 $ ring tail over 32
Cw_ls ls vss {cwire}
Cw_lc lc vss {cwire}

* switched cells
Xc1 vdd vss t1 c cb a b m qc_mixer_cell $ unit weight
Xc2 vdd vss t2 c cb a b m qc_mixer_cell $ unit weight
Xc3 vdd vss t3 c cb a b m qc_mixer_cell $ unit weight
Xc4 vdd vss t4 c cb a b m qc_mixer_cell $ unit weight
Xc5 vdd vss t5 c cb a b m qc_mixer_cell $ unit weight
Xc6 vdd vss t6 c cb a b m qc_mixer_cell $ unit weight
Xc7 vdd vss t7 c cb a b m qc_mixer_cell $ unit weight
Xc8 vdd vss t8 c cb a b m qc_mixer_cell $ unit weight
Xc9 vdd vss t9 c cb a b m qc_mixer_cell $ unit weight
Xc10 vdd vss t10 c cb a b m qc_mixer_cell $ unit weight
Xc11 vdd vss t11 c cb a b m qc_mixer_cell $ unit weight
Xc12 vdd vss t12 c cb a b m qc_mixer_cell $ unit weight
Xc13 vdd vss t13 c cb a b m qc_mixer_cell $ unit weight
Xc14 vdd vss t14 c cb a b m qc_mixer_cell $ unit weight
Xc15 vdd vss t15 c cb a b m qc_mixer_cell $ unit weight
Cw_m m vss {cwire}

* output
Nnq out m vss vss nmos_lvt l=20n nfin=4 $ threshold set for equal rise and fall steps
Npq out m vdd vdd pmos_lvt l=20n nfin=3 $ threshold set for equal rise and fall steps

* retime clock, high while in and out are both high
Npk1 cb in vdd vdd pmos_lvt l=20n nfin=2 $ nand, 15 pass gates
Npk2 cb out vdd vdd pmos_lvt l=20n nfin=2 $ nand, 15 pass gates
Nnk2 cb in kn vss nmos_lvt l=20n nfin=3 $ nand stack
Nnk1 kn out vss vss nmos_lvt l=20n nfin=3 $ nand stack
Nnc c cb vss vss nmos_lvt l=20n nfin=3 $ 15 pass gates
Npc c cb vdd vdd pmos_lvt l=20n nfin=3 $ 15 pass gates
Cw_cb cb vss {cwire}
Cw_kn kn vss {cwire}
Cw_c c vss {cwire}
.ends qc_mixer

.subckt qc_mixer_cell vdd vss d c cb a b m
* retime, t is held on its gates while the clock is low
Nsn d c t vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Nsp d cb t vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Nin tb t vss vss nmos_lvt l=20n nfin=1 $ minimum
Nip tb t vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Cw_t t vss {cwire}
Cw_tb tb vss {cwire}

* early leg, on while t is low
Nea1 pa t vdd vdd pmos_lvt l=20n nfin=1 $ unit weight
Nea2 m a pa vdd pmos_lvt l=20n nfin=1 $ unit weight
Nea3 m a na vss nmos_lvt l=20n nfin=1 $ unit weight
Nea4 na tb vss vss nmos_lvt l=20n nfin=1 $ unit weight
Cw_pa pa vss {cwire}
Cw_na na vss {cwire}

* late leg, on while t is high
Nlb1 pb tb vdd vdd pmos_lvt l=20n nfin=1 $ unit weight
Nlb2 m b pb vdd pmos_lvt l=20n nfin=1 $ unit weight
Nlb3 m b nb vss nmos_lvt l=20n nfin=1 $ unit weight
Nlb4 nb t vss vss nmos_lvt l=20n nfin=1 $ unit weight
Cw_pb pb vss {cwire}
Cw_nb nb vss {cwire}
.ends qc_mixer_cell
