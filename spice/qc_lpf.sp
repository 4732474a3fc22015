.subckt qc_lpf vctrl vss
R1 vctrl vz {3k*rscale} $ icp.r1 near 0.26 v at mid code: 10 mhz crossover at the ring's 1.1 /v
C1 vz vss {26.5p*cscale} $ zero at a fifth of the crossover
C2 vctrl vss {0.76p*cscale} $ pole at 7x the crossover, c1 about 35 c2
Cw_vz vz vss {cwire} $ wire load
.ends qc_lpf
