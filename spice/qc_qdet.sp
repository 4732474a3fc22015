.subckt qc_qdet vdd vss cki ckq swap avp avn

* true and complement of each clock
xspliti vdd vss cki it ic qc_qdet_split
xsplitq vdd vss ckq qt qc qc_qdet_split

* swap control
Nns1 swapb swap vss vss nmos_lvt l=20n nfin=1 $ static control
Nps1 swapb swap vdd vdd pmos_lvt l=20n nfin=1 $ static control

* swap exchanges q and q-bar ahead of both gates, i passes a crossbar held straight
xcrossq vdd vss qt qc swap swapb b bb qc_qdet_cross
xcrossi vdd vss it ic vss vdd a ab qc_qdet_cross

* xor into avp, xnor (b and bb exchanged) into avn
xgatep vdd vss a ab b bb xp qc_qdet_xor
xgaten vdd vss a ab bb b xn qc_qdet_xor

* three-pole averagers, because the comparator samples the 2 f_iq ripple at one fixed phase
Rp1 xp mp {6.4k*rscale}
Cp1 mp vss {30f*cscale}
Rp2 mp kp {21k*rscale}
Cp2 kp vss {14f*cscale}
Rp3 kp avp {86k*rscale}
Cp3 avp vss {5f*cscale}
Rn1 xn mn {6.4k*rscale}
Cn1 mn vss {30f*cscale}
Rn2 mn kn {21k*rscale}
Cn2 kn vss {14f*cscale}
Rn3 kn avn {86k*rscale}
Cn3 avn vss {5f*cscale}

* wire load
Cw_it it vss {cwire}
Cw_ic ic vss {cwire}
Cw_qt qt vss {cwire}
Cw_qc qc vss {cwire}
Cw_swapb swapb vss {cwire}
Cw_a a vss {cwire}
Cw_ab ab vss {cwire}
Cw_b b vss {cwire}
Cw_bb bb vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_mp mp vss {cwire}
Cw_mn mn vss {cwire}
Cw_kp kp vss {cwire}
Cw_kn kn vss {cwire}
.ends qc_qdet

.subckt qc_qdet_split vdd vss x t c
Nn1 xb x vss vss nmos_lvt l=20n nfin=4 $ light against the flop clocks, fast into the pair
Np1 xb x vdd vdd pmos_lvt l=20n nfin=4 $ light against the flop clocks, fast into the pair
Nn2 t xb vss vss nmos_lvt l=20n nfin=4 $ sharp edges into the 3-fin gates, else an i-q offset at ss_hot
Np2 t xb vdd vdd pmos_lvt l=20n nfin=4 $ sharp edges into the 3-fin gates, else an i-q offset at ss_hot
Nn3 xb vdd c vss nmos_lvt l=20n nfin=4 $ pass gate delay near the inverter
Np3 xb vss c vdd pmos_lvt l=20n nfin=4 $ pass gate delay near the inverter
Nn4 c t vss vss nmos_lvt l=20n nfin=1 $ weak keeper aligns the pair
Np4 c t vdd vdd pmos_lvt l=20n nfin=1 $ weak keeper aligns the pair
Nn5 t c vss vss nmos_lvt l=20n nfin=1 $ weak keeper aligns the pair
Np5 t c vdd vdd pmos_lvt l=20n nfin=1 $ weak keeper aligns the pair
Cw_xb xb vss {cwire}
.ends qc_qdet_split

.subckt qc_qdet_cross vdd vss t c s sb y yb
Nn1 t sb y vss nmos_lvt l=20n nfin=4 $ low resistance into the gate pins
Np1 t s y vdd pmos_lvt l=20n nfin=4 $ low resistance into the gate pins
Nn2 c s y vss nmos_lvt l=20n nfin=4 $ low resistance into the gate pins
Np2 c sb y vdd pmos_lvt l=20n nfin=4 $ low resistance into the gate pins
Nn3 c sb yb vss nmos_lvt l=20n nfin=4 $ low resistance into the gate pins
Np3 c s yb vdd pmos_lvt l=20n nfin=4 $ low resistance into the gate pins
Nn4 t s yb vss nmos_lvt l=20n nfin=4 $ low resistance into the gate pins
Np4 t sb yb vdd pmos_lvt l=20n nfin=4 $ low resistance into the gate pins
.ends qc_qdet_cross

.subckt qc_qdet_xor vdd vss a ab b bb y
Nn1 y a n1 vss nmos_lvt l=20n nfin=3 $ both orders of each pair, low output resistance
Nn2 n1 b vss vss nmos_lvt l=20n nfin=3 $ both orders of each pair, low output resistance
Nn3 y b n2 vss nmos_lvt l=20n nfin=3 $ both orders of each pair, low output resistance
Nn4 n2 a vss vss nmos_lvt l=20n nfin=3 $ both orders of each pair, low output resistance
Nn5 y ab n3 vss nmos_lvt l=20n nfin=3 $ both orders of each pair, low output resistance
Nn6 n3 bb vss vss nmos_lvt l=20n nfin=3 $ both orders of each pair, low output resistance
Nn7 y bb n4 vss nmos_lvt l=20n nfin=3 $ both orders of each pair, low output resistance
Nn8 n4 ab vss vss nmos_lvt l=20n nfin=3 $ both orders of each pair, low output resistance
Np1 y ab p1 vdd pmos_lvt l=20n nfin=3 $ both orders of each pair, low output resistance
Np2 p1 b vdd vdd pmos_lvt l=20n nfin=3 $ both orders of each pair, low output resistance
Np3 y b p2 vdd pmos_lvt l=20n nfin=3 $ both orders of each pair, low output resistance
Np4 p2 ab vdd vdd pmos_lvt l=20n nfin=3 $ both orders of each pair, low output resistance
Np5 y a p3 vdd pmos_lvt l=20n nfin=3 $ both orders of each pair, low output resistance
Np6 p3 bb vdd vdd pmos_lvt l=20n nfin=3 $ both orders of each pair, low output resistance
Np7 y bb p4 vdd pmos_lvt l=20n nfin=3 $ both orders of each pair, low output resistance
Np8 p4 a vdd vdd pmos_lvt l=20n nfin=3 $ both orders of each pair, low output resistance
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_p4 p4 vss {cwire}
.ends qc_qdet_xor
