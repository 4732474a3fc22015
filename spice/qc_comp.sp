.subckt qc_comp vdd vss clk inp inn az os0 os1 os2 os3 ibn dec
* the strongarm needs no bias, so ibn only ends in a diode that keeps the bias branch in saturation

* bias termination
Nbias ibn ibn vss vss nmos_lvt l=40n nfin=2 $ diode for the 10 ua unit, unused
* the resistor keeps ibn defined at the operating point, where the diode alone leaves it singular
Rbias ibn vss {100k*rscale}

* input switches, az ties both gates to inp
Nazi azb az vss vss nmos_lvt l=20n nfin=1 $ static control
Npazi azb az vdd vdd pmos_lvt l=20n nfin=1 $ static control
Nsw1 inp vdd gp vss nmos_lvt l=20n nfin=1 $ always on, matches the inn path
Npsw1 inp vss gp vdd pmos_lvt l=20n nfin=1 $ always on, matches the inn path
Nsw2 inn vss gp vss nmos_lvt l=20n nfin=1 $ always off, matches the gn load
Npsw2 inn vdd gp vdd pmos_lvt l=20n nfin=1 $ always off, matches the gn load
Nsw3 inn azb gn vss nmos_lvt l=20n nfin=1 $ inn to its gate when az is low
Npsw3 inn az gn vdd pmos_lvt l=20n nfin=1 $ inn to its gate when az is low
Nsw4 inp az gn vss nmos_lvt l=20n nfin=1 $ inp to both gates when az is high
Npsw4 inp azb gn vdd pmos_lvt l=20n nfin=1 $ inp to both gates when az is high

* strongarm
Ntail ts clk vss vss nmos_lvt l=20n nfin=4 $ fast discharge of the tail
Nip dp gp ts vss nmos_lvt l=20n nfin=4 $ input pair, gain over the latch offset
Nin dn gn ts vss nmos_lvt l=20n nfin=4 $ input pair, gain over the latch offset
Nlp on op dp vss nmos_lvt l=20n nfin=2 $ regeneration
Nln op on dn vss nmos_lvt l=20n nfin=2 $ regeneration
Nplp on op vdd vdd pmos_lvt l=20n nfin=2 $ regeneration
Npln op on vdd vdd pmos_lvt l=20n nfin=2 $ regeneration
Nprp on clk vdd vdd pmos_lvt l=20n nfin=1 $ reset within half a reference cycle
Nprn op clk vdd vdd pmos_lvt l=20n nfin=1 $ reset within half a reference cycle
Nprdp dp clk vdd vdd pmos_lvt l=20n nfin=1 $ reset of the integration nodes
Nprdn dn clk vdd vdd pmos_lvt l=20n nfin=1 $ reset of the integration nodes

* offset trim in offset binary, each bit moving its weight of gate capacitance between dp and dn
Ntr0 os0b os0 vss vss nmos_lvt l=20n nfin=1 $ static control
Nptr0 os0b os0 vdd vdd pmos_lvt l=20n nfin=1 $ static control
Ntr1 os1b os1 vss vss nmos_lvt l=20n nfin=1 $ static control
Nptr1 os1b os1 vdd vdd pmos_lvt l=20n nfin=1 $ static control
Ntr2 os2b os2 vss vss nmos_lvt l=20n nfin=1 $ static control
Nptr2 os2b os2 vdd vdd pmos_lvt l=20n nfin=1 $ static control
Ntr3 os3b os3 vss vss nmos_lvt l=20n nfin=1 $ static control
Nptr3 os3b os3 vdd vdd pmos_lvt l=20n nfin=1 $ static control
Ncp0 os0b dp os0w vss nmos_lvt l=30n nfin=1 $ varactor, one lsb
Ncn0 os0 dn os0t vss nmos_lvt l=30n nfin=1 $ varactor, one lsb
Ncp1 os1b dp os1w vss nmos_lvt l=30n nfin=2 $ varactor, two lsb
Ncn1 os1 dn os1t vss nmos_lvt l=30n nfin=2 $ varactor, two lsb
Ncp2 os2b dp os2w vss nmos_lvt l=30n nfin=4 $ varactor, four lsb
Ncn2 os2 dn os2t vss nmos_lvt l=30n nfin=4 $ varactor, four lsb
Ncp3 os3b dp os3w vss nmos_lvt l=30n nfin=8 $ varactor, eight lsb
Ncn3 os3 dn os3t vss nmos_lvt l=30n nfin=8 $ varactor, eight lsb

* half an lsb lower trip while az is high, so the successive approximation lands on the nearest code
Naz2 azb2 az vss vss nmos_lvt l=20n nfin=1 $ static control
Npaz2 azb2 az vdd vdd pmos_lvt l=20n nfin=1 $ static control
Nchn azb dn azb2 vss nmos_lvt l=30n nfin=1 $ varactor, half an lsb on dn during az

* varactor drains from their own drivers, because the osdi model goes singular at the
* operating point when drain and source sit at exactly one voltage
Ntw0 os0w os0 vss vss nmos_lvt l=20n nfin=1 $ static control
Nptw0 os0w os0 vdd vdd pmos_lvt l=20n nfin=1 $ static control
Ntt0 os0t os0b vss vss nmos_lvt l=20n nfin=1 $ static control
Nptt0 os0t os0b vdd vdd pmos_lvt l=20n nfin=1 $ static control
Ntw1 os1w os1 vss vss nmos_lvt l=20n nfin=1 $ static control
Nptw1 os1w os1 vdd vdd pmos_lvt l=20n nfin=1 $ static control
Ntt1 os1t os1b vss vss nmos_lvt l=20n nfin=1 $ static control
Nptt1 os1t os1b vdd vdd pmos_lvt l=20n nfin=1 $ static control
Ntw2 os2w os2 vss vss nmos_lvt l=20n nfin=1 $ static control
Nptw2 os2w os2 vdd vdd pmos_lvt l=20n nfin=1 $ static control
Ntt2 os2t os2b vss vss nmos_lvt l=20n nfin=1 $ static control
Nptt2 os2t os2b vdd vdd pmos_lvt l=20n nfin=1 $ static control
Ntw3 os3w os3 vss vss nmos_lvt l=20n nfin=1 $ static control
Nptw3 os3w os3 vdd vdd pmos_lvt l=20n nfin=1 $ static control
Ntt3 os3t os3b vss vss nmos_lvt l=20n nfin=1 $ static control
Nptt3 os3t os3b vdd vdd pmos_lvt l=20n nfin=1 $ static control

* buffers rest low in reset, so the strongarm sees the same load whatever the last decision
Nbp1 opi op vss vss nmos_lvt l=20n nfin=1 $ light, equal load on op and on
Npbp1 opi op vdd vdd pmos_lvt l=20n nfin=1 $ light, equal load on op and on
Nbn1 oni on vss vss nmos_lvt l=20n nfin=1 $ light, equal load on op and on
Npbn1 oni on vdd vdd pmos_lvt l=20n nfin=1 $ light, equal load on op and on

* nor latch holds dec for the whole cycle
Nsa1 q opi vss vss nmos_lvt l=20n nfin=1 $ minimum, set once a cycle
Nsa2 q qb vss vss nmos_lvt l=20n nfin=1 $ minimum, set once a cycle
Npsa1 q opi x1 vdd pmos_lvt l=20n nfin=1 $ minimum, set once a cycle
Npsa2 x1 qb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, set once a cycle
Nsb1 qb oni vss vss nmos_lvt l=20n nfin=1 $ minimum, set once a cycle
Nsb2 qb q vss vss nmos_lvt l=20n nfin=1 $ minimum, set once a cycle
Npsb1 qb oni x2 vdd pmos_lvt l=20n nfin=1 $ minimum, set once a cycle
Npsb2 x2 q vdd vdd pmos_lvt l=20n nfin=1 $ minimum, set once a cycle
Nob dec qb vss vss nmos_lvt l=20n nfin=2 $ drives the logic input
Npob dec qb vdd vdd pmos_lvt l=20n nfin=2 $ drives the logic input
Nod qd q vss vss nmos_lvt l=20n nfin=2 $ dummy, equal latch loads
Npod qd q vdd vdd pmos_lvt l=20n nfin=2 $ dummy, equal latch loads

* wire load
Cw_azb azb vss {cwire}
Cw_azb2 azb2 vss {cwire}
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_ts ts vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_op op vss {cwire}
Cw_on on vss {cwire}
Cw_os0b os0b vss {cwire}
Cw_os1b os1b vss {cwire}
Cw_os2b os2b vss {cwire}
Cw_os3b os3b vss {cwire}
Cw_os0w os0w vss {cwire}
Cw_os0t os0t vss {cwire}
Cw_os1w os1w vss {cwire}
Cw_os1t os1t vss {cwire}
Cw_os2w os2w vss {cwire}
Cw_os2t os2t vss {cwire}
Cw_os3w os3w vss {cwire}
Cw_os3t os3t vss {cwire}
Cw_opi opi vss {cwire}
Cw_oni oni vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_qd qd vss {cwire}
.ends qc_comp
