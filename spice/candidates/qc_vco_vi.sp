.subckt qc_vco_amp vdd vss inp inn out tn tp
* nmos pair, active above about 0.3 v
Nn1 da inp sn vss nmos_lvt l=80n nfin=8 $ lvt shortens the overlap with the pmos pair, long for flicker
Nn2 db inn sn vss nmos_lvt l=80n nfin=8 $ matched to nn1
Nnt sn tn vss vss nmos_lvt l=80n nfin=8 $ copies the bias diode, about 20 ua
Nda da da vdd vdd pmos_lvt l=60n nfin=4 $ diode, 3x length for mirror accuracy
Ndb db db vdd vdd pmos_lvt l=60n nfin=4 $ matched to nda
Nma out da vdd vdd pmos_lvt l=60n nfin=4 $ sources the inp side current
Nmb dc db vdd vdd pmos_lvt l=60n nfin=4 $ folds the inn side current down
Ndc dc dc vss vss nmos_slvt l=60n nfin=4 $ diode
Nmc out dc vss vss nmos_slvt l=60n nfin=4 $ sinks the inn side current

* pmos pair, active below about 0.4 v
Np1 dd inp sp vdd pmos_slvt l=80n nfin=8 $ slvt takes inputs down to 0.15 v, long for flicker
Np2 de inn sp vdd pmos_slvt l=80n nfin=8 $ matched to np1
Npt sp tp vdd vdd pmos_lvt l=80n nfin=8 $ about 20 ua tail
Ndd dd dd vss vss nmos_slvt l=60n nfin=4 $ slvt diode keeps the pmos pair saturated at 0.15 v
Nde de de vss vss nmos_slvt l=60n nfin=4 $ matched to ndd
Nmd out dd vss vss nmos_slvt l=60n nfin=4 $ sinks the inp side current
Nme df de vss vss nmos_slvt l=60n nfin=4 $ folds the inn side current up
Ndf df df vdd vdd pmos_lvt l=60n nfin=4 $ diode
Nmf out df vdd vdd pmos_lvt l=60n nfin=4 $ sources the inn side current

Cw_sn sn vss {cwire}
Cw_sp sp vss {cwire}
Cw_da da vss {cwire}
Cw_db db vss {cwire}
Cw_dc dc vss {cwire}
Cw_dd dd vss {cwire}
Cw_de de vss {cwire}
Cw_df df vss {cwire}
.ends qc_vco_amp

.subckt qc_vco vdd vss vctrl b0 b1 b2 pd ck

* power-down and band inversions
Nen_p en pd vdd vdd pmos_lvt l=20n nfin=8 $ drives the power-down switches, sized for a quick start
Nen_n en pd vss vss nmos_lvt l=20n nfin=8 $ drives the power-down switches, sized for a quick start
Nb0_p b0n b0 vdd vdd pmos_lvt l=20n nfin=2 $ static band bit
Nb0_n b0n b0 vss vss nmos_lvt l=20n nfin=2 $ static band bit
Nb1_p b1n b1 vdd vdd pmos_lvt l=20n nfin=2 $ static band bit
Nb1_n b1n b1 vss vss nmos_lvt l=20n nfin=2 $ static band bit
Nb2_p b2n b2 vdd vdd pmos_lvt l=20n nfin=2 $ static band bit
Nb2_n b2n b2 vss vss nmos_lvt l=20n nfin=2 $ static band bit

* ring
Np1 n2 n1 vdd vdd pmos_lvt l=40n nfin=192 $ twice min length for flicker, fast rise against the starved fall
Nn1 n2 n1 vs vss nmos_slvt l=40n nfin=256 $ twice min length for flicker, slvt holds vs above 0.17 v so the tail stays saturated
Np2 n3 n2 vdd vdd pmos_lvt l=40n nfin=192 $ as stage one
Nn2 n3 n2 vs vss nmos_slvt l=40n nfin=256 $ as stage one
Np3 n1 n3 vdd vdd pmos_lvt l=40n nfin=192 $ as stage one
Nn3 n1 n3 vs vss nmos_slvt l=40n nfin=256 $ as stage one
Nstop n1 en vdd vdd pmos_lvt l=20n nfin=2 $ parks the ring high in power-down, where the open tail leaves no path to vss

* tail from a voltage-to-current converter
* the amplifier holds r at vctrl, so the tail follows vctrl with the slope of a resistor, not that of a device
* whose mobility moves 1.45 times over temperature
Rbias vdd bp {20k*rscale} $ about 20 ua for the amplifier and the sink
Nbsw bp pd bn vdd pmos_lvt l=20n nfin=4 $ opens the bias in power-down
Nbn bn bn vss vss nmos_lvt l=80n nfin=8 $ bias diode, unit of the amplifier tails
Nbo bn pd vss vss nmos_lvt l=20n nfin=1 $ holds the bias low in power-down
Nbpn tp bn vss vss nmos_lvt l=80n nfin=8 $ feeds the pmos tail diode
Nbpd tp tp vdd vdd pmos_lvt l=80n nfin=8 $ pmos tail diode

Xamp vdd vss r vctrl og bn tp qc_vco_amp
Cog og zc {60f*cscale} $ dominant pole, 64 deg margin at ff_cold mid window where both pairs work
Rzc zc vdd {1k*rscale} $ zero near 3 ghz
* at power-up ckick pulls og most of the way down from vdd, because the amplifier alone slews it for up to 1.9 ns
Nkp pdd en vdd vdd pmos_lvt l=20n nfin=4 $ power-down delayed past en, so nogu is off before the kick
Nkn pdd en vss vss nmos_lvt l=20n nfin=4 $ as nkp
Ckick og pdd {40f*cscale} $ 60 ff overshot og at ss_hot
Nogu og en vdd vdd pmos_lvt l=20n nfin=2 $ holds the pass devices off in power-down

Npv r og vdd vdd pmos_lvt l=80n nfin=192 $ weak inversion, so the 0.165 v left at the window top at ss nearly saturates it
Rv r vss {9.4k*rscale} $ sets the slope, a band span near 1.5 over the window
Ns r bn vss vss nmos_lvt l=200n nfin=32 $ about 30 ua more through npv for loop gain at the window bottom, long so r moves it little
Npm d og vdd vdd pmos_lvt l=80n nfin=384 $ twice npv
R0 vdd r0 {15k*rscale} $ offset current, sets the span with rv
Nr0 r0 pd d vdd pmos_lvt l=20n nfin=8 $ opens the offset in power-down

Nd d d vss vss nmos_lvt l=40n nfin=64 $ tail diode, an eighth of nt
Ndo d pd vss vss nmos_lvt l=20n nfin=2 $ holds the tail off in power-down
Nt vs d vss vss nmos_lvt l=40n nfin=512 $ about 3 ua a fin at the top, saturated with vs above 0.17 v

* load and bands
* a band cap is switched in when its bit is low, so band 7 carries only the fixed load
Cf1 n1 vss {38f*cscale} $ fixed load, band 7 top above 9.5 ghz at ss at -40 c
Cf2 n2 vss {38f*cscale} $ as node one
Cf3 n3 vss {38f*cscale} $ as node one
Cb1_0 n1 s1_0 {20f*cscale} $ band lsb, 18 % least overlap
Cb1_1 n1 s1_1 {40f*cscale} $ twice the lsb
Cb1_2 n1 s1_2 {80f*cscale} $ four lsb, band 0 bottom below 5.3 ghz at ff at 125 c
Cb2_0 n2 s2_0 {20f*cscale} $ as node one
Cb2_1 n2 s2_1 {40f*cscale} $ as node one
Cb2_2 n2 s2_2 {80f*cscale} $ as node one
Cb3_0 n3 s3_0 {20f*cscale} $ as node one
Cb3_1 n3 s3_1 {40f*cscale} $ as node one
Cb3_2 n3 s3_2 {80f*cscale} $ as node one
Ns1_0 s1_0 b0n vss vss nmos_lvt l=20n nfin=22 $ on-resistance times cap well under a stage delay
Ns1_1 s1_1 b1n vss vss nmos_lvt l=20n nfin=44 $ scaled with its cap
Ns1_2 s1_2 b2n vss vss nmos_lvt l=20n nfin=88 $ scaled with its cap
Ns2_0 s2_0 b0n vss vss nmos_lvt l=20n nfin=22 $ as node one
Ns2_1 s2_1 b1n vss vss nmos_lvt l=20n nfin=44 $ as node one
Ns2_2 s2_2 b2n vss vss nmos_lvt l=20n nfin=88 $ as node one
Ns3_0 s3_0 b0n vss vss nmos_lvt l=20n nfin=22 $ as node one
Ns3_1 s3_1 b1n vss vss nmos_lvt l=20n nfin=44 $ as node one
Ns3_2 s3_2 b2n vss vss nmos_lvt l=20n nfin=88 $ as node one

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
Cw_pdd pdd vss {cwire}
Cw_zc zc vss {cwire}
Cw_bp bp vss {cwire}
Cw_bn bn vss {cwire}
Cw_tp tp vss {cwire}
Cw_og og vss {cwire}
Cw_r r vss {cwire}
Cw_d d vss {cwire}
Cw_r0 r0 vss {cwire}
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
