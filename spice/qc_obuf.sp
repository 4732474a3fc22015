.subckt qc_obuf vdd vss in out
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 $ weak fall, trims the replica's long high time
Np1 mid in vdd vdd pmos_lvt l=20n nfin=3 $ fanout four from the mixer
Nn2 out mid vss vss nmos_lvt l=20n nfin=12 $ wire and four flop clocks, strong fall for duty
Np2 out mid vdd vdd pmos_lvt l=20n nfin=10 $ wire and four flop clocks
Cw_mid mid vss {cwire}
.ends qc_obuf
