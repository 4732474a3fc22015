.subckt qc_pfd vdd vss ref fb rst up upb dn dnb

* ref side: arm node and set node
Nua1 ua1 ref vdd vdd pmos_lvt l=20n nfin=1 $ precharge only, arm has a whole ref low half
Nua2 ua rsti ua1 vdd pmos_lvt l=20n nfin=1 $ series cut so reset never fights the precharge
Nua3 ua rsti vss vss nmos_lvt l=20n nfin=2 $ reset discharge sets the pulse tail
Nus1 su ua vdd vdd pmos_lvt l=20n nfin=2 $ pulls set node back on reset
Nus2 su ref us1 vss nmos_lvt l=20n nfin=2 $ late input at the top for a fast edge
Nus3 us1 ua vss vss nmos_lvt l=20n nfin=2 $ matches the top device
Nuk su u1 vdd vdd pmos_lvt l=60n nfin=1 $ weak keeper, holds the idle set node high
Cw_ua1 ua1 vss {cwire}
Cw_ua ua vss {cwire}
Cw_su su vss {cwire}
Cw_us1 us1 vss {cwire}

* fb side, same as the ref side
Nda1 da1 fb vdd vdd pmos_lvt l=20n nfin=1 $ precharge only, arm has a whole fb low half
Nda2 da rsti da1 vdd pmos_lvt l=20n nfin=1 $ series cut so reset never fights the precharge
Nda3 da rsti vss vss nmos_lvt l=20n nfin=2 $ reset discharge sets the pulse tail
Nds1 sd da vdd vdd pmos_lvt l=20n nfin=2 $ pulls set node back on reset
Nds2 sd fb ds1 vss nmos_lvt l=20n nfin=2 $ late input at the top for a fast edge
Nds3 ds1 da vss vss nmos_lvt l=20n nfin=2 $ matches the top device
Ndk sd d1 vdd vdd pmos_lvt l=60n nfin=1 $ weak keeper, holds the idle set node high
Cw_da1 da1 vss {cwire}
Cw_da da vss {cwire}
Cw_sd sd vss {cwire}
Cw_ds1 ds1 vss {cwire}

* both set: nand of the buffered set nodes
Nb1 bothb u1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, only the release edge uses it
Nb2 bothb d1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, only the release edge uses it
Nb3 bothb u1 b1 vss nmos_lvt l=20n nfin=2 $ series pull-down starts the reset
Nb4 b1 d1 vss vss nmos_lvt l=20n nfin=2 $ series pull-down starts the reset
Cw_b1 b1 vss {cwire}
Cw_bothb bothb vss {cwire}

* reset delay
Nr1n r1 bothb vss vss nmos_lvt l=30n nfin=1 $ lvt stages, least corner spread for 30-60 ps
Nr1p r1 bothb vdd vdd pmos_lvt l=30n nfin=1 $ lvt stages, least corner spread for 30-60 ps
Nr2n r2 r1 vss vss nmos_lvt l=30n nfin=1 $ lvt stages, least corner spread for 30-60 ps
Nr2p r2 r1 vdd vdd pmos_lvt l=30n nfin=1 $ lvt stages, least corner spread for 30-60 ps
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}

* reset or hold
* hold rst high at the operating point: with ref and fb low the set nodes can store a state, and
* the solver can stall between them
Nh1 rstb rst vss vss nmos_lvt l=20n nfin=1 $ static input
Nh2 rstb rst vdd vdd pmos_lvt l=20n nfin=1 $ static input
Nh3 rsti r2 vdd vdd pmos_lvt l=20n nfin=2 $ single pull-up ends the set pulses
Nh4 rsti rstb vdd vdd pmos_lvt l=20n nfin=2 $ hold pull-up
Nh5 rsti r2 h1 vss nmos_lvt l=20n nfin=3 $ series pull-down re-arms, drives six fins
Nh6 h1 rstb vss vss nmos_lvt l=20n nfin=3 $ series pull-down re-arms, drives six fins
Cw_rstb rstb vss {cwire}
Cw_rsti rsti vss {cwire}
Cw_h1 h1 vss {cwire}

* up and upb aligned: three inverters against inverter, pass gate, inverter
Nu1n u1 su vss vss nmos_lvt l=20n nfin=3 $ fanout three to the next stages
Nu1p u1 su vdd vdd pmos_lvt l=20n nfin=3 $ fanout three to the next stages
Nu2n u2 u1 vss vss nmos_lvt l=20n nfin=4 $ delay twin of the pass gate
Nu2p u2 u1 vdd vdd pmos_lvt l=20n nfin=4 $ delay twin of the pass gate
Nu3n up u2 vss vss nmos_lvt l=20n nfin=12 $ drives a 40-fin pump switch gate
Nu3p up u2 vdd vdd pmos_lvt l=20n nfin=12 $ drives a 40-fin pump switch gate
Nu4n u1 vdd u3 vss nmos_lvt l=20n nfin=2 $ always-on pass gate matches one inverter
Nu4p u1 vss u3 vdd pmos_lvt l=20n nfin=2 $ always-on pass gate matches one inverter
Nu5n upb u3 vss vss nmos_lvt l=20n nfin=12 $ drives a 40-fin pump switch gate
Nu5p upb u3 vdd vdd pmos_lvt l=20n nfin=12 $ drives a 40-fin pump switch gate
Cw_u1 u1 vss {cwire}
Cw_u2 u2 vss {cwire}
Cw_u3 u3 vss {cwire}

* dn and dnb, same as up
Nd1n d1 sd vss vss nmos_lvt l=20n nfin=3 $ fanout three to the next stages
Nd1p d1 sd vdd vdd pmos_lvt l=20n nfin=3 $ fanout three to the next stages
Nd2n d2 d1 vss vss nmos_lvt l=20n nfin=4 $ delay twin of the pass gate
Nd2p d2 d1 vdd vdd pmos_lvt l=20n nfin=4 $ delay twin of the pass gate
Nd3n dn d2 vss vss nmos_lvt l=20n nfin=12 $ drives a 32-fin pump switch gate
Nd3p dn d2 vdd vdd pmos_lvt l=20n nfin=12 $ drives a 32-fin pump switch gate
Nd4n d1 vdd d3 vss nmos_lvt l=20n nfin=2 $ always-on pass gate matches one inverter
Nd4p d1 vss d3 vdd pmos_lvt l=20n nfin=2 $ always-on pass gate matches one inverter
Nd5n dnb d3 vss vss nmos_lvt l=20n nfin=12 $ drives a 32-fin pump switch gate
Nd5p dnb d3 vdd vdd pmos_lvt l=20n nfin=12 $ drives a 32-fin pump switch gate
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
.ends qc_pfd
