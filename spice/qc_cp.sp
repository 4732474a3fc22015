.subckt qc_cp_amp vdd vss inp inn out tn tp
* nmos pair, active above about 0.25 v
Nn1 da inp sn vss nmos_slvt l=40n nfin=2 $ slvt pair works down to 0.2 v input
Nn2 db inn sn vss nmos_slvt l=40n nfin=2 $ matched to nn1
Nnt sn tn vss vss nmos_lvt l=120n nfin=8 $ about 6 ua tail, same length as the unit diode
Nda da da vdd vdd pmos_lvt l=60n nfin=2 $ diode, 3x length for mirror accuracy
Ndb db db vdd vdd pmos_lvt l=60n nfin=2 $ matched to nda
Nma out da vdd vdd pmos_lvt l=60n nfin=2 $ sources the inp side current
Nmb dc db vdd vdd pmos_lvt l=60n nfin=2 $ folds the inn side current down
Ndc dc dc vss vss nmos_slvt l=60n nfin=2 $ diode, slvt for input pair headroom
Nmc out dc vss vss nmos_slvt l=60n nfin=2 $ sinks the inn side current

* pmos pair, active below about 0.4 v
Np1 dd inp sp vdd pmos_slvt l=40n nfin=2 $ covers the input range below 0.3 v
Np2 de inn sp vdd pmos_slvt l=40n nfin=2 $ matched to np1
Npt sp tp vdd vdd pmos_lvt l=60n nfin=4 $ about 6 ua tail
Ndd dd dd vss vss nmos_slvt l=60n nfin=2 $ slvt diode keeps the pmos pair saturated at 0.15 v
Nde de de vss vss nmos_slvt l=60n nfin=2 $ matched to ndd
Nmd out dd vss vss nmos_slvt l=60n nfin=2 $ sinks the inp side current
Nme df de vss vss nmos_slvt l=60n nfin=2 $ folds the inn side current up
Ndf df df vdd vdd pmos_lvt l=60n nfin=2 $ diode
Nmf out df vdd vdd pmos_lvt l=60n nfin=2 $ sources the inn side current

Cw_sn sn vss {cwire} $ wire load
Cw_sp sp vss {cwire} $ wire load
Cw_da da vss {cwire} $ wire load
Cw_db db vss {cwire} $ wire load
Cw_dc dc vss {cwire} $ wire load
Cw_dd dd vss {cwire} $ wire load
Cw_de de vss {cwire} $ wire load
Cw_df df vss {cwire} $ wire load
.ends qc_cp_amp

.subckt qc_cp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 ibn presel0 presel1 vpre_lo vpre_mid vpre_hi vctrl
* unit reference
Nd ibn ibn vss vss nmos_lvt l=120n nfin=12 $ 6x min length, 12 fins so two dac fins are a sixth of ibn
Ntb vtp ibn vss vss nmos_lvt l=120n nfin=8 $ pmos tail bias, about 6 ua
Ntd vtp vtp vdd vdd pmos_lvt l=60n nfin=4 $ diode for the amplifier pmos tails

* code dac, i = iu (6 + code)
Nu0 x0 ibn vss vss nmos_lvt l=120n nfin=12 $ fixed six units set the 1/6 largest step, long against dibl
Ns0 dsum vdd x0 vss nmos_slvt l=20n nfin=12 $ always on, same drop as the switched units
Nu1 x1 ibn vss vss nmos_lvt l=120n nfin=2 $ bit 0, one unit
Ns1 dsum icp0 x1 vss nmos_slvt l=20n nfin=2 $ slvt at twice the unit fins keeps its drop to millivolts
Nu2 x2 ibn vss vss nmos_lvt l=120n nfin=4 $ bit 1, two units
Ns2 dsum icp1 x2 vss nmos_slvt l=20n nfin=4 $ slvt at twice the unit fins keeps its drop to millivolts
Nu3 x3 ibn vss vss nmos_lvt l=120n nfin=8 $ bit 2, four units
Ns3 dsum icp2 x3 vss nmos_slvt l=20n nfin=8 $ slvt at twice the unit fins keeps its drop to millivolts
Nu4 x4 ibn vss vss nmos_lvt l=120n nfin=16 $ bit 3, eight units
Ns4 dsum icp3 x4 vss nmos_slvt l=20n nfin=16 $ slvt at twice the unit fins keeps its drop to millivolts
Nfd dsum dsum vdd vdd pmos_lvt l=120n nfin=24 $ folds the dac current up, long against dibl
Nfm vbn dsum vdd vdd pmos_lvt l=120n nfin=24 $ matched to nfd
Nd2 vbn vbn vss vss nmos_lvt l=60n nfin=12 $ a quarter of the main sink

* main branch
Nsrc ps vbp vdd vdd pmos_lvt l=60n nfin=64 $ 3x length, 2 ua a fin at the top code for headroom
Nup ps upb vctrl vdd pmos_lvt l=20n nfin=40 $ up switch, wide so its drop moves little with current
Nupx ps up vdum vdd pmos_lvt l=20n nfin=40 $ steers to the dummy node while up is low
Nsnk ns vbn vss vss nmos_lvt l=60n nfin=48 $ 4x nd2, 3x length
Ndn ns dn vctrl vss nmos_lvt l=20n nfin=32 $ down switch, wide so its drop moves little with current
Ndnx ns dnb vdum vss nmos_lvt l=20n nfin=32 $ steers to the dummy node while dn is low

* replica at vctrl, a quarter of the main branch
Nrsrc rp vbp vdd vdd pmos_lvt l=60n nfin=16 $ quarter of nsrc
Nrup rp vss vrep vdd pmos_lvt l=20n nfin=10 $ quarter of nup, always on
Nrdn rn vdd vrep vss nmos_lvt l=20n nfin=8 $ quarter of ndn, always on
Nrsnk rn vbn vss vss nmos_lvt l=60n nfin=12 $ quarter of nsnk
Xerr vdd vss vrep vctrl vbp ibn vtp qc_cp_amp $ rail to rail input, holds vrep at vctrl
Cbp vbp vdd {1p*cscale} $ dominant pole of the replica loop, holds vbp against switch kicks

* dummy node buffer
Xdum vdd vss vctrl vdum vdum ibn vtp qc_cp_amp $ unity gain, holds vdum at vctrl
Cdum vdum vss {0.2p*cscale} $ dominant pole of the buffer, takes the steering kicks

* preset decode
Ni0n p0b presel0 vss vss nmos_lvt l=20n nfin=1 $ logic, minimum
Ni0p p0b presel0 vdd vdd pmos_lvt l=20n nfin=1 $ logic, minimum
Ni1n p1b presel1 vss vss nmos_lvt l=20n nfin=1 $ logic, minimum
Ni1p p1b presel1 vdd vdd pmos_lvt l=20n nfin=1 $ logic, minimum
Nlo1 slo presel1 vss vss nmos_lvt l=20n nfin=1 $ nor, minimum
Nlo2 slo p0b vss vss nmos_lvt l=20n nfin=1 $ nor, minimum
Nlo3 slo_m presel1 vdd vdd pmos_lvt l=20n nfin=2 $ nor stack, doubled
Nlo4 slo p0b slo_m vdd pmos_lvt l=20n nfin=2 $ nor stack, doubled
Nmi1 smid p1b vss vss nmos_lvt l=20n nfin=1 $ nor, minimum
Nmi2 smid presel0 vss vss nmos_lvt l=20n nfin=1 $ nor, minimum
Nmi3 smid_m p1b vdd vdd pmos_lvt l=20n nfin=2 $ nor stack, doubled
Nmi4 smid presel0 smid_m vdd pmos_lvt l=20n nfin=2 $ nor stack, doubled
Nhi1 shi p1b vss vss nmos_lvt l=20n nfin=1 $ nor, minimum
Nhi2 shi p0b vss vss nmos_lvt l=20n nfin=1 $ nor, minimum
Nhi3 shi_m p1b vdd vdd pmos_lvt l=20n nfin=2 $ nor stack, doubled
Nhi4 shi p0b shi_m vdd pmos_lvt l=20n nfin=2 $ nor stack, doubled
Nlob1 slob slo vss vss nmos_lvt l=20n nfin=1 $ logic, minimum
Nlob2 slob slo vdd vdd pmos_lvt l=20n nfin=1 $ logic, minimum
Nmib1 smidb smid vss vss nmos_lvt l=20n nfin=1 $ logic, minimum
Nmib2 smidb smid vdd vdd pmos_lvt l=20n nfin=1 $ logic, minimum
Nhib1 shib shi vss vss nmos_lvt l=20n nfin=1 $ logic, minimum
Nhib2 shib shi vdd vdd pmos_lvt l=20n nfin=1 $ logic, minimum

* preset switches
Ntlon vctrl slo vpre_lo vss nmos_lvt l=20n nfin=32 $ low on resistance at 0.15 v, leaks only nanoamps
Ntlop vctrl slob vpre_lo vdd pmos_lvt l=20n nfin=4 $ small, little use at 0.15 v
Ntmin vctrl smid vpre_mid vss nmos_lvt l=20n nfin=32 $ both halves weak at mid rail, wide for the preset time
Ntmip vctrl smidb vpre_mid vdd pmos_lvt l=20n nfin=32 $ both halves weak at mid rail, wide for the preset time
Nthin vctrl shi vpre_hi vss nmos_lvt l=20n nfin=4 $ small, little use at 0.5 v
Nthip vctrl shib vpre_hi vdd pmos_lvt l=20n nfin=32 $ low on resistance at 0.5 v, leaks only nanoamps

Cw_vtp vtp vss {cwire} $ wire load
Cw_x0 x0 vss {cwire} $ wire load
Cw_x1 x1 vss {cwire} $ wire load
Cw_x2 x2 vss {cwire} $ wire load
Cw_x3 x3 vss {cwire} $ wire load
Cw_x4 x4 vss {cwire} $ wire load
Cw_dsum dsum vss {cwire} $ wire load
Cw_vbn vbn vss {cwire} $ wire load
Cw_vbp vbp vss {cwire} $ wire load
Cw_ps ps vss {cwire} $ wire load
Cw_ns ns vss {cwire} $ wire load
Cw_vdum vdum vss {cwire} $ wire load
Cw_rp rp vss {cwire} $ wire load
Cw_rn rn vss {cwire} $ wire load
Cw_vrep vrep vss {cwire} $ wire load
Cw_p0b p0b vss {cwire} $ wire load
Cw_p1b p1b vss {cwire} $ wire load
Cw_slo slo vss {cwire} $ wire load
Cw_slo_m slo_m vss {cwire} $ wire load
Cw_smid smid vss {cwire} $ wire load
Cw_smid_m smid_m vss {cwire} $ wire load
Cw_shi shi vss {cwire} $ wire load
Cw_shi_m shi_m vss {cwire} $ wire load
Cw_slob slob vss {cwire} $ wire load
Cw_smidb smidb vss {cwire} $ wire load
Cw_shib shib vss {cwire} $ wire load
.ends qc_cp
