mixer bench: ring tuning in one band for the mixer bias
.param band=3 tend=8n vcen={0.464*vdd}
.csparam tend={tend}

Vdd vdd 0 {vdd}
Vvc vcs 0 pwl(0 0.15 1n 0.15 {tend} 0.5)
Rvc vcs vctrl 2k
Vce vces 0 {vcen}
Rce vces vcen 2k
Cce vcen 0 {1.2p*cscale}
Vb0 bs0 0 {vdd*(band-2*floor(band/2))}
Vb1 bs1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 bs2 0 {vdd*floor(band/4)}
Rb0 bs0 b0 1k
Rb1 bs1 b1 1k
Rb2 bs2 b2 1k
Vpd pds 0 0
Rpd pds pd 1k
xvco vdd 0 vctrl b0 b1 b2 pd ck vcen qc_vco
Cw_ck ck 0 {cwire}
Vrst rsts 0 0
Rrst rsts rst 1k
xdiv vdd 0 ck rst i q qc_div2

.save v(ck) v(vctrl)
.control
set wr_singlescale
set wr_vecnames
tran 1p $&tend 0 1p
wrdata wave.txt v(ck) v(vctrl)
echo bench done
.endc
.end
