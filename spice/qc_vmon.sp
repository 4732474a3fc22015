.subckt qc_vmon vdd vss clk vctrl vpre_lo vpre_hi lo hi

* clock for the pmos comparator
Nck1 clkb clk vss vss nmos_lvt l=20n nfin=2 $ drives one tail and four resets
Npck1 clkb clk vdd vdd pmos_lvt l=20n nfin=2 $ drives one tail and four resets

* pmos inputs near the low end, nmos inputs near the high end
xlow vdd vss clkb vctrl vpre_lo lo qc_vmon_below
xhigh vdd vss clk vctrl vpre_hi hi qc_vmon_above

Cw_clkb clkb vss {cwire}
.ends qc_vmon

.subckt qc_vmon_above vdd vss clk inp inn out
Ntail ts clk vss vss nmos_lvt l=20n nfin=2 $ fast discharge of the tail
Nip dp inp ts vss nmos_lvt l=20n nfin=2 $ small gate load on vctrl
Nin dn inn ts vss nmos_lvt l=20n nfin=2 $ small gate load on vctrl
Nlp on op dp vss nmos_lvt l=20n nfin=1 $ regeneration
Nln op on dn vss nmos_lvt l=20n nfin=1 $ regeneration
Nplp on op vdd vdd pmos_lvt l=20n nfin=1 $ regeneration
Npln op on vdd vdd pmos_lvt l=20n nfin=1 $ regeneration
Nprp on clk vdd vdd pmos_lvt l=20n nfin=1 $ reset within half a reference cycle
Nprn op clk vdd vdd pmos_lvt l=20n nfin=1 $ reset within half a reference cycle
Nprdp dp clk vdd vdd pmos_lvt l=20n nfin=1 $ reset of the integration nodes
Nprdn dn clk vdd vdd pmos_lvt l=20n nfin=1 $ reset of the integration nodes

* buffers rest low in reset, so the load on op and on does not depend on the last flag
Nbp1 opi op vss vss nmos_lvt l=20n nfin=1 $ minimum, equal loads
Npbp1 opi op vdd vdd pmos_lvt l=20n nfin=1 $ minimum, equal loads
Nbn1 oni on vss vss nmos_lvt l=20n nfin=1 $ minimum, equal loads
Npbn1 oni on vdd vdd pmos_lvt l=20n nfin=1 $ minimum, equal loads

* nor latch holds the flag for the cycle
Nsa1 q opi vss vss nmos_lvt l=20n nfin=1 $ minimum, a static flag
Nsa2 q qb vss vss nmos_lvt l=20n nfin=1 $ minimum, a static flag
Npsa1 q opi y1 vdd pmos_lvt l=20n nfin=1 $ minimum, a static flag
Npsa2 y1 qb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, a static flag
Nsb1 qb oni vss vss nmos_lvt l=20n nfin=1 $ minimum, a static flag
Nsb2 qb q vss vss nmos_lvt l=20n nfin=1 $ minimum, a static flag
Npsb1 qb oni y2 vdd pmos_lvt l=20n nfin=1 $ minimum, a static flag
Npsb2 y2 q vdd vdd pmos_lvt l=20n nfin=1 $ minimum, a static flag
Nob out qb vss vss nmos_lvt l=20n nfin=1 $ drives one logic input
Npob out qb vdd vdd pmos_lvt l=20n nfin=1 $ drives one logic input
Nod qd q vss vss nmos_lvt l=20n nfin=1 $ dummy, equal latch loads
Npod qd q vdd vdd pmos_lvt l=20n nfin=1 $ dummy, equal latch loads

Cw_ts ts vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_op op vss {cwire}
Cw_on on vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_opi opi vss {cwire}
Cw_oni oni vss {cwire}
Cw_qd qd vss {cwire}
.ends qc_vmon_above

.subckt qc_vmon_below vdd vss clkb inp inn out
Nptail ts clkb vdd vdd pmos_lvt l=20n nfin=2 $ fast charge of the tail
Npip dp inp ts vdd pmos_lvt l=20n nfin=2 $ small gate load on vctrl
Npin dn inn ts vdd pmos_lvt l=20n nfin=2 $ small gate load on vctrl
Nplp on op dp vdd pmos_lvt l=20n nfin=1 $ regeneration
Npln op on dn vdd pmos_lvt l=20n nfin=1 $ regeneration
Nlp on op vss vss nmos_lvt l=20n nfin=1 $ regeneration
Nln op on vss vss nmos_lvt l=20n nfin=1 $ regeneration
Nrp on clkb vss vss nmos_lvt l=20n nfin=1 $ reset within half a reference cycle
Nrn op clkb vss vss nmos_lvt l=20n nfin=1 $ reset within half a reference cycle
Nrdp dp clkb vss vss nmos_lvt l=20n nfin=1 $ reset of the integration nodes
Nrdn dn clkb vss vss nmos_lvt l=20n nfin=1 $ reset of the integration nodes

* buffers rest high in reset, so the load on op and on does not depend on the last flag
Nbp1 opi op vss vss nmos_lvt l=20n nfin=1 $ minimum, equal loads
Npbp1 opi op vdd vdd pmos_lvt l=20n nfin=1 $ minimum, equal loads
Nbn1 oni on vss vss nmos_lvt l=20n nfin=1 $ minimum, equal loads
Npbn1 oni on vdd vdd pmos_lvt l=20n nfin=1 $ minimum, equal loads

* nand latch holds the flag for the cycle
Nsa1 q oni x1 vss nmos_lvt l=20n nfin=1 $ minimum, a static flag
Nsa2 x1 qb vss vss nmos_lvt l=20n nfin=1 $ minimum, a static flag
Npsa1 q oni vdd vdd pmos_lvt l=20n nfin=1 $ minimum, a static flag
Npsa2 q qb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, a static flag
Nsb1 qb opi x2 vss nmos_lvt l=20n nfin=1 $ minimum, a static flag
Nsb2 x2 q vss vss nmos_lvt l=20n nfin=1 $ minimum, a static flag
Npsb1 qb opi vdd vdd pmos_lvt l=20n nfin=1 $ minimum, a static flag
Npsb2 qb q vdd vdd pmos_lvt l=20n nfin=1 $ minimum, a static flag
Nob out qb vss vss nmos_lvt l=20n nfin=1 $ drives one logic input
Npob out qb vdd vdd pmos_lvt l=20n nfin=1 $ drives one logic input
Nod qd q vss vss nmos_lvt l=20n nfin=1 $ dummy, equal latch loads
Npod qd q vdd vdd pmos_lvt l=20n nfin=1 $ dummy, equal latch loads

Cw_ts ts vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_op op vss {cwire}
Cw_on on vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_opi opi vss {cwire}
Cw_oni oni vss {cwire}
Cw_qd qd vss {cwire}
.ends qc_vmon_below
