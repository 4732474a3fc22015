.subckt qc_bias_amp vdd vss inp inn out tail
Nin1 d1 inp s vss nmos_slvt l=80n nfin=8 $ slvt pair keeps the tail in saturation at 0.325 v, long for gain
Nin2 out inn s vss nmos_slvt l=80n nfin=8 $ matched to nin1
Nld1 d1 d1 vdd vdd pmos_lvt l=60n nfin=2 $ same fin current as nr1, so d1 sits at vgr and the offset is small
Nld2 out d1 vdd vdd pmos_lvt l=60n nfin=2 $ matched to nld1
Ntail s tail vss vss nmos_lvt l=60n nfin=4 $ 2x the core diode, about 10 ua
Cw_d1 d1 vss {cwire} $ wire load
Cw_s s vss {cwire} $ wire load
.ends qc_bias_amp

.subckt qc_bias_bufn vdd vss tap out vbn
Nin1 d1 out s vss nmos_slvt l=80n nfin=8 $ feedback side, slvt keeps the tail in saturation
Nin2 o1 tap s vss nmos_slvt l=80n nfin=8 $ matched to nin1
Nld1 d1 d1 vdd vdd pmos_lvt l=80n nfin=8 $ mirror load, long for gain
Nld2 o1 d1 vdd vdd pmos_lvt l=80n nfin=8 $ matched to nld1
Ntail s vbn vss vss nmos_lvt l=60n nfin=4 $ 2x the core diode, about 10 ua
Nout out o1 vdd vdd pmos_lvt l=40n nfin=16 $ sources the preset load, 100 ua and more
Nsink out vbn vss vss nmos_lvt l=60n nfin=8 $ about 20 ua standing current
Cc o1 out {0.2p*cscale} $ miller compensation
Cw_d1 d1 vss {cwire} $ wire load
Cw_s s vss {cwire} $ wire load
Cw_o1 o1 vss {cwire} $ wire load
.ends qc_bias_bufn

.subckt qc_bias_bufp vdd vss tap out vbp
Nin1 d1 out s vdd pmos_slvt l=80n nfin=4 $ feedback side, narrow so the tail node sits high
Nin2 o1 tap s vdd pmos_slvt l=80n nfin=4 $ matched to nin1
Nld1 d1 d1 vss vss nmos_slvt l=80n nfin=8 $ slvt load keeps the input pair out of triode at 0.15 v
Nld2 o1 d1 vss vss nmos_slvt l=80n nfin=8 $ matched to nld1
Ntail s vbp vdd vdd pmos_lvt l=60n nfin=8 $ 2x the core pmos diode, about 10 ua
Nout out o1 vss vss nmos_slvt l=40n nfin=32 $ slvt and wide so o1 sits low, sinks the preset load
Nsrc out vbp vdd vdd pmos_lvt l=60n nfin=16 $ about 20 ua standing current
Cc o1 out {0.2p*cscale} $ miller compensation
Cw_d1 d1 vss {cwire} $ wire load
Cw_s s vss {cwire} $ wire load
Cw_o1 o1 vss {cwire} $ wire load
.ends qc_bias_bufp

.subckt qc_bias vdd vss pd ibn_cp ibn_mix ibn_cmp vpre_lo vpre_mid vpre_hi
* power down
Npdi1 pdb pd vss vss nmos_lvt l=20n nfin=1 $ logic inverter, minimum
Npdi2 pdb pd vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter, minimum
Npd1 vbp pdb vdd vdd pmos_lvt l=20n nfin=2 $ holds the core pmos gates high
Npd2 vbn pd vss vss nmos_lvt l=20n nfin=2 $ holds the core nmos gates low
Npd3 vgr pdb vdd vdd pmos_lvt l=20n nfin=2 $ turns the replica current off

* beta multiplier
Nb1 vbn vbn vss vss nmos_lvt l=60n nfin=2 $ core diode, about 2.5 ua a fin
Nb2 vbp vbn nr vss nmos_lvt l=60n nfin=8 $ 4x nb1 sets the multiplier ratio
Rb nr vss {13k*rscale} $ sets the core near 5 ua
Nb3 vbn vbp vdd vdd pmos_lvt l=60n nfin=4 $ 3x length so vdd barely moves the core
Nb4 vbp vbp vdd vdd pmos_lvt l=60n nfin=4 $ matched to nb3

* start-up
Nsu1 su pd vdd vdd pmos_rvt l=200n nfin=1 $ weak long pull-up, off in power down
Nsu2 su vbn vss vss nmos_lvt l=20n nfin=4 $ overpowers nsu1 once the core runs
Nsu3 vbp su vss vss nmos_lvt l=20n nfin=1 $ kicks the pmos gates low from the zero state
Nsu4 su pd vss vss nmos_lvt l=20n nfin=1 $ keeps the kick off in power down

* mirror outputs
Nmix ibn_mix vbp vdd vdd pmos_lvt l=60n nfin=8 $ 2x nb4, about 10 ua
Ncmp ibn_cmp vbp vdd vdd pmos_lvt l=60n nfin=8 $ 2x nb4, about 10 ua

* preset ladder, its middle tap also sets the pump unit
Ntop dtop pd vdd vdd pmos_lvt l=20n nfin=8 $ wide so its on resistance is 0.2 % of the ladder
Rl4 dtop dhi {80k*rscale} $ ladder at about 2.5 ua, taps at 0.214, 0.464, 0.714 vdd
Rl3 dhi dmid {70k*rscale} $ ladder
Rl2 dmid dlo {70k*rscale} $ ladder
Rl1 dlo vss {60k*rscale} $ ladder

* pump unit current k.vdd / r_rep
Xref vdd vss rx dmid vgr vbn qc_bias_amp $ forces the middle tap across rrep
Nr1 rx vgr vdd vdd pmos_lvt l=60n nfin=4 $ same length and current as nr2, with a drain near the pump diode voltage
Rrep rx vss {35k*rscale} $ scales with r1, so icp.r1 has no passive spread
Cr vgr vdd {0.25p*cscale} $ dominant pole of the replica loop
Nr2 ibn_cp vgr vdd vdd pmos_lvt l=60n nfin=4 $ matched to nr1

* preset buffers
Xlo vdd vss dlo vpre_lo vbp qc_bias_bufp $ pmos input for 0.15 v
Xmid vdd vss dmid vpre_mid vbn qc_bias_bufn $ nmos input
Xhi vdd vss dhi vpre_hi vbn qc_bias_bufn $ nmos input

Cw_pdb pdb vss {cwire} $ wire load
Cw_vbp vbp vss {cwire} $ wire load
Cw_vbn vbn vss {cwire} $ wire load
Cw_nr nr vss {cwire} $ wire load
Cw_su su vss {cwire} $ wire load
Cw_dtop dtop vss {cwire} $ wire load
Cw_dhi dhi vss {cwire} $ wire load
Cw_dmid dmid vss {cwire} $ wire load
Cw_dlo dlo vss {cwire} $ wire load
Cw_rx rx vss {cwire} $ wire load
Cw_vgr vgr vss {cwire} $ wire load
.ends qc_bias
