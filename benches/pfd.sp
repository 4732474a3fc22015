pfd bench: reset width, transfer and hold
.param tstop=44n
.csparam tstop={tstop}

.subckt pfd_inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=3
Np y a vdd vdd pmos_rvt l=20n nfin=3
.ends

vdd vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vss vss 0 0

* drivers: pwl with 20 ps edges through two kit-sized inverters
* ref leads fb by 0, 0, 0, 5, 20, 100, -5, -20 and -100 ps, a cycle each, then by 100 ps for two cycles in rst
vref ref0 0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0 5n 0 5.02n {vdd} 7n {vdd} 7.02n 0 9n 0 9.02n {vdd} 11n {vdd} 11.02n 0 13n 0 13.02n {vdd} 15n {vdd} 15.02n 0 17n 0 17.02n {vdd} 19n {vdd} 19.02n 0 21n 0 21.02n {vdd} 23n {vdd} 23.02n 0 25n 0 25.02n {vdd} 27n {vdd} 27.02n 0 29n 0 29.02n {vdd} 31n {vdd} 31.02n 0 33n 0 33.02n {vdd} 35n {vdd} 35.02n 0 37n 0 37.02n {vdd} 39n {vdd} 39.02n 0 41n 0 41.02n {vdd} 43n {vdd} 43.02n 0)
vfb fb0 0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0 5n 0 5.02n {vdd} 7n {vdd} 7.02n 0 9n 0 9.02n {vdd} 11n {vdd} 11.02n 0 13.005n 0 13.025n {vdd} 15.005n {vdd} 15.025n 0 17.02n 0 17.04n {vdd} 19.02n {vdd} 19.04n 0 21.1n 0 21.12n {vdd} 23.1n {vdd} 23.12n 0 24.995n 0 25.015n {vdd} 26.995n {vdd} 27.015n 0 28.98n 0 29n {vdd} 30.98n {vdd} 31n 0 32.9n 0 32.92n {vdd} 34.9n {vdd} 34.92n 0 37.1n 0 37.12n {vdd} 39.1n {vdd} 39.12n 0 41.1n 0 41.12n {vdd} 43.1n {vdd} 43.12n 0)
vrst rst 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0 36n 0 36.02n {vdd})
xr1 ref0 ref1 vdd vss pfd_inv
xr2 ref1 ref vdd vss pfd_inv
xf1 fb0 fb1 vdd vss pfd_inv
xf2 fb1 fb vdd vss pfd_inv

xpfd vdd_pfd vss ref fb rst up upb dn dnb qc_pfd

* the pump's switch gates: 40 pmos fins on up and upb, 32 nmos fins on dn and dnb, biased as in the pump
vmid mid 0 0.35
vps ps 0 0.55
vns ns 0 0.15
Nlu lu up ps vdd pmos_lvt l=20n nfin=40
Nlub lub upb ps vdd pmos_lvt l=20n nfin=40
Nld ld dn ns vss nmos_lvt l=20n nfin=32
Nldb ldb dnb ns vss nmos_lvt l=20n nfin=32
rlu lu mid 2k
rlub lub mid 2k
rld ld mid 2k
rldb ldb mid 2k

.control
tran 0.5p $&tstop 0 1p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ref) v(fb) v(up) v(dn) v(upb) v(dnb) v(rst) i(vpfd)
echo bench done
.endc
.end
