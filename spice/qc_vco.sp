.subckt qc_vco vdd vss vctrl b0 b1 b2 pd ck vcen

* power-down and band inversions
Nen_p en pd vdd vdd pmos_lvt l=20n nfin=8 $ tail gates load it, sized for a quick start
Nen_n en pd vss vss nmos_lvt l=20n nfin=8 $ tail gates load it, sized for a quick start
Nb0_p b0n b0 vdd vdd pmos_lvt l=20n nfin=2 $ static band bit
Nb0_n b0n b0 vss vss nmos_lvt l=20n nfin=2 $ static band bit
Nb1_p b1n b1 vdd vdd pmos_lvt l=20n nfin=2 $ static band bit
Nb1_n b1n b1 vss vss nmos_lvt l=20n nfin=2 $ static band bit
Nb2_p b2n b2 vdd vdd pmos_lvt l=20n nfin=2 $ static band bit
Nb2_n b2n b2 vss vss nmos_lvt l=20n nfin=2 $ static band bit

* ring
Np1 n2 n1 vdd vdd pmos_lvt l=40n nfin=192 $ twice min length for flicker, fast rise against the starved fall
Nn1 n2 n1 vs vss nmos_lvt l=40n nfin=256 $ twice min length for flicker, stronger than the tail
Np2 n3 n2 vdd vdd pmos_lvt l=40n nfin=192 $ as stage one
Nn2 n3 n2 vs vss nmos_lvt l=40n nfin=256 $ as stage one
Np3 n1 n3 vdd vdd pmos_lvt l=40n nfin=192 $ as stage one
Nn3 n1 n3 vs vss nmos_lvt l=40n nfin=256 $ as stage one
Nstop n1 en vdd vdd pmos_lvt l=20n nfin=2 $ parks the ring high in power-down, where the open tail leaves no path to vss

* tail
* every tail device is a multiple of 32 fins, because qc_mixer's replica tails are these over 32
Nfix vs en vss vss nmos_lvt l=100n nfin=32 $ small fixed share, long so its fall with heat offsets the rise of the others
Nslvt vs vctrl cs vss nmos_slvt l=40n nfin=96 $ low threshold, gain at the bottom of the window
Nrvt vs vctrl cs vss nmos_rvt l=40n nfin=128 $ high threshold, gain at the top of the window
Ncslvt vs vcen cs vss nmos_slvt l=40n nfin=160 $ centring copy, most of the tail at vpre_mid so vcen reaches far both ways
Ncrvt vs vcen cs vss nmos_rvt l=40n nfin=192 $ centring copy of nrvt, same share
Noff cs en vss vss nmos_lvt l=20n nfin=480 $ opens the control and centring paths in power-down, wide for a small drop

* load and bands
* a band cap is switched in when its bit is low, so band 7 carries only the fixed load
Cf1 n1 vss {52f*cscale} $ fixed load, band 7 top above 8.4 ghz at ss_hot
Cf2 n2 vss {52f*cscale} $ as node one
Cf3 n3 vss {52f*cscale} $ as node one
Cb1_0 n1 s1_0 {29f*cscale} $ band lsb, 11 % least overlap
Cb1_1 n1 s1_1 {58f*cscale} $ twice the lsb
Cb1_2 n1 s1_2 {116f*cscale} $ four lsb, band 0 bottom below 6.2 ghz at ff_cold
Cb2_0 n2 s2_0 {29f*cscale} $ as node one
Cb2_1 n2 s2_1 {58f*cscale} $ as node one
Cb2_2 n2 s2_2 {116f*cscale} $ as node one
Cb3_0 n3 s3_0 {29f*cscale} $ as node one
Cb3_1 n3 s3_1 {58f*cscale} $ as node one
Cb3_2 n3 s3_2 {116f*cscale} $ as node one
Ns1_0 s1_0 b0n vss vss nmos_lvt l=20n nfin=32 $ on-resistance times cap well under a stage delay
Ns1_1 s1_1 b1n vss vss nmos_lvt l=20n nfin=64 $ scaled with its cap
Ns1_2 s1_2 b2n vss vss nmos_lvt l=20n nfin=128 $ scaled with its cap
Ns2_0 s2_0 b0n vss vss nmos_lvt l=20n nfin=32 $ as node one
Ns2_1 s2_1 b1n vss vss nmos_lvt l=20n nfin=64 $ as node one
Ns2_2 s2_2 b2n vss vss nmos_lvt l=20n nfin=128 $ as node one
Ns3_0 s3_0 b0n vss vss nmos_lvt l=20n nfin=32 $ as node one
Ns3_1 s3_1 b1n vss vss nmos_lvt l=20n nfin=64 $ as node one
Ns3_2 s3_2 b2n vss vss nmos_lvt l=20n nfin=128 $ as node one

* ac-coupled output buffer
Cc n3 x {50f*cscale} $ coupling corner 1.3 ghz, under the slowest band
Rb x vb {2.5k*rscale} $ bias from the duty loop, pole above its crossover
Nxa_p y x vdd vdd pmos_lvt l=20n nfin=6 $ light load on the ring node
Nxa_n y x vss vss nmos_lvt l=20n nfin=6 $ light load on the ring node
Nxb_p ck y vdd vdd pmos_lvt l=20n nfin=12 $ drives the divider and wire
Nxb_n ck y vss vss nmos_lvt l=20n nfin=12 $ drives the divider and wire

* duty loop
* ck is averaged by one pole only, because a second pole made the loop ring for 4 ns after start-up
Rsp ck sp {20k*rscale} $ 0.4 ns average, ripple offset about 0.2 % at 3.5 ghz
Csp sp vss {20f*cscale} $ 0.4 ns average
Rrt vdd sn {40k*rscale} $ mid-rail reference, 9 ua
Rrb sn sr {40k*rscale} $ matches the upper half
Csn sn vss {10f*cscale} $ settles the reference in 0.2 ns
Nref sr en vss vss nmos_lvt l=20n nfin=8 $ opens the divider in power-down, drop under 2 mv
Nda1 d1 sn t vss nmos_slvt l=80n nfin=16 $ low threshold for headroom at mid-rail inputs, long for gain
Nda2 vb sp t vss nmos_slvt l=80n nfin=16 $ matches its pair
Ndl1 d1 d1 vdd vdd pmos_lvt l=80n nfin=16 $ mirror load, long for gain
Ndl2 vb d1 vdd vdd pmos_lvt l=80n nfin=16 $ mirror load, long for gain
Ndt t en vss vss nmos_lvt l=40n nfin=16 $ tail current sets the slew from power-down
Rz vb vz {3k*rscale} $ damping zero
Cvb vz vss {150f*cscale} $ loop integrator, settles within 0.5 % in 2.5 ns
Cvp vb vss {20f*cscale} $ ripple at vb
Nvb vb pd vss vss nmos_lvt l=20n nfin=2 $ holds the buffer input low in power-down

* wire
Cw_en en vss {cwire}
Cw_b0n b0n vss {cwire}
Cw_b1n b1n vss {cwire}
Cw_b2n b2n vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_vs vs vss {cwire}
Cw_cs cs vss {cwire}
Cw_s1_0 s1_0 vss {cwire}
Cw_s1_1 s1_1 vss {cwire}
Cw_s1_2 s1_2 vss {cwire}
Cw_s2_0 s2_0 vss {cwire}
Cw_s2_1 s2_1 vss {cwire}
Cw_s2_2 s2_2 vss {cwire}
Cw_s3_0 s3_0 vss {cwire}
Cw_s3_1 s3_1 vss {cwire}
Cw_s3_2 s3_2 vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_sr sr vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_t t vss {cwire}
Cw_vb vb vss {cwire}
Cw_vz vz vss {cwire}
.ends qc_vco
