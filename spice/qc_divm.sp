.subckt qc_divm vdd vss in m0 m1 rst fb

* input buffer, flops trigger on rising in
Nin1n inb in vss vss nmos_lvt l=20n nfin=2 $ light load on i, twin of the dummy in qc_div2
Nin1p inb in vdd vdd pmos_lvt l=20n nfin=2 $ light load on i, twin of the dummy in qc_div2
Nin2n clk inb vss vss nmos_lvt l=20n nfin=6 $ 42 flop clock fins
Nin2p clk inb vdd vdd pmos_lvt l=20n nfin=6 $ 42 flop clock fins
Cw_inb inb vss {cwire}
Cw_clk clk vss {cwire}

* reset holds the ring at t = 10000000, the state just after fb rises, so the first fb edge after
* release comes on the m-th input edge, a full count later. every flop's input agrees with its reset
* value, so the state holds while the input runs and while it rests low. flops 0 and 1 hold y low
* rather than pulling q: their output then stays put until the first whole input cycle after release,
* so the count starts there wherever the release falls in the cycle
Nrsn rstb rst vss vss nmos_lvt l=20n nfin=1 $ static input
Nrsp rstb rst vdd vdd pmos_lvt l=20n nfin=1 $ static input
Cw_rstb rstb vss {cwire}

* twisted ring of inverting tspc flops, odd stages hold t(k) inverted
* flop 0
Nf0a p0 d0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf0b x0 clk p0 vdd pmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf0c x0 d0 vss vss nmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf0d y0 clk w0 vdd pmos_lvt l=20n nfin=2 $ precharge in the low half, two in series
Nf0k w0 rst vdd vdd pmos_lvt l=20n nfin=2 $ no precharge in reset, two in series
Nf0j y0 rst vss vss nmos_lvt l=20n nfin=1 $ reset holds y low, so q stays high
Nf0e y0 x0 e0 vss nmos_lvt l=20n nfin=2 $ fast evaluate beats the output glitch
Nf0f e0 clk vss vss nmos_lvt l=20n nfin=2 $ fast evaluate beats the output glitch
Nf0g q0 y0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum output stage
Nf0h q0 clk s0 vss nmos_lvt l=20n nfin=1 $ minimum output stage
Nf0i s0 y0 vss vss nmos_lvt l=20n nfin=1 $ minimum output stage
Cw_p0 p0 vss {cwire}
Cw_x0 x0 vss {cwire}
Cw_y0 y0 vss {cwire}
Cw_e0 e0 vss {cwire}
Cw_w0 w0 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_s0 s0 vss {cwire}

* flop 1
Nf1a p1 q0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf1b x1 clk p1 vdd pmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf1c x1 q0 vss vss nmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf1d y1 clk w1 vdd pmos_lvt l=20n nfin=2 $ precharge in the low half, two in series
Nf1k w1 rst vdd vdd pmos_lvt l=20n nfin=2 $ no precharge in reset, two in series
Nf1j y1 rst vss vss nmos_lvt l=20n nfin=1 $ reset holds y low, so q stays high
Nf1e y1 x1 e1 vss nmos_lvt l=20n nfin=2 $ fast evaluate beats the output glitch
Nf1f e1 clk vss vss nmos_lvt l=20n nfin=2 $ fast evaluate beats the output glitch
Nf1g q1 y1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum output stage
Nf1h q1 clk s1 vss nmos_lvt l=20n nfin=1 $ minimum output stage
Nf1i s1 y1 vss vss nmos_lvt l=20n nfin=1 $ minimum output stage
Cw_p1 p1 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_w1 w1 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_s1 s1 vss {cwire}

* flop 2
Nf2a p2 q1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf2b x2 clk p2 vdd pmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf2c x2 q1 vss vss nmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf2d y2 clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge in the low half
Nf2e y2 x2 e2 vss nmos_lvt l=20n nfin=2 $ fast evaluate beats the output glitch
Nf2f e2 clk vss vss nmos_lvt l=20n nfin=2 $ fast evaluate beats the output glitch
Nf2g q2 y2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum output stage
Nf2h q2 clk s2 vss nmos_lvt l=20n nfin=1 $ minimum output stage
Nf2i s2 y2 vss vss nmos_lvt l=20n nfin=1 $ minimum output stage
Nf2r q2 rst vss vss nmos_lvt l=20n nfin=1 $ reset, minimum
Cw_p2 p2 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_s2 s2 vss {cwire}

* flop 3
Nf3a p3 q2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf3b x3 clk p3 vdd pmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf3c x3 q2 vss vss nmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf3d y3 clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge in the low half
Nf3e y3 x3 e3 vss nmos_lvt l=20n nfin=2 $ fast evaluate beats the output glitch
Nf3f e3 clk vss vss nmos_lvt l=20n nfin=2 $ fast evaluate beats the output glitch
Nf3g q3 y3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum output stage
Nf3h q3 clk s3 vss nmos_lvt l=20n nfin=1 $ minimum output stage
Nf3i s3 y3 vss vss nmos_lvt l=20n nfin=1 $ minimum output stage
Nf3r q3 rstb vdd vdd pmos_lvt l=20n nfin=1 $ reset, minimum
Cw_p3 p3 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_s3 s3 vss {cwire}

* flop 4
Nf4a p4 q3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf4b x4 clk p4 vdd pmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf4c x4 q3 vss vss nmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf4d y4 clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge in the low half
Nf4e y4 x4 e4 vss nmos_lvt l=20n nfin=2 $ fast evaluate beats the output glitch
Nf4f e4 clk vss vss nmos_lvt l=20n nfin=2 $ fast evaluate beats the output glitch
Nf4g q4 y4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum output stage
Nf4h q4 clk s4 vss nmos_lvt l=20n nfin=1 $ minimum output stage
Nf4i s4 y4 vss vss nmos_lvt l=20n nfin=1 $ minimum output stage
Nf4r q4 rst vss vss nmos_lvt l=20n nfin=1 $ reset, minimum
Cw_p4 p4 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_y4 y4 vss {cwire}
Cw_e4 e4 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_s4 s4 vss {cwire}

* flop 5
Nf5a p5 q4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf5b x5 clk p5 vdd pmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf5c x5 q4 vss vss nmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf5d y5 clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge in the low half
Nf5e y5 x5 e5 vss nmos_lvt l=20n nfin=2 $ fast evaluate beats the output glitch
Nf5f e5 clk vss vss nmos_lvt l=20n nfin=2 $ fast evaluate beats the output glitch
Nf5g q5 y5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum output stage
Nf5h q5 clk s5 vss nmos_lvt l=20n nfin=1 $ minimum output stage
Nf5i s5 y5 vss vss nmos_lvt l=20n nfin=1 $ minimum output stage
Nf5r q5 rstb vdd vdd pmos_lvt l=20n nfin=1 $ reset, minimum
Cw_p5 p5 vss {cwire}
Cw_x5 x5 vss {cwire}
Cw_y5 y5 vss {cwire}
Cw_e5 e5 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_s5 s5 vss {cwire}

* flop 6
Nf6a p6 q5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf6b x6 clk p6 vdd pmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf6c x6 q5 vss vss nmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf6d y6 clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge in the low half
Nf6e y6 x6 e6 vss nmos_lvt l=20n nfin=2 $ fast evaluate beats the output glitch
Nf6f e6 clk vss vss nmos_lvt l=20n nfin=2 $ fast evaluate beats the output glitch
Nf6g q6 y6 vdd vdd pmos_lvt l=20n nfin=1 $ minimum output stage
Nf6h q6 clk s6 vss nmos_lvt l=20n nfin=1 $ minimum output stage
Nf6i s6 y6 vss vss nmos_lvt l=20n nfin=1 $ minimum output stage
Nf6r q6 rst vss vss nmos_lvt l=20n nfin=1 $ reset, minimum
Cw_p6 p6 vss {cwire}
Cw_x6 x6 vss {cwire}
Cw_y6 y6 vss {cwire}
Cw_e6 e6 vss {cwire}
Cw_q6 q6 vss {cwire}
Cw_s6 s6 vss {cwire}

* flop 7
Nf7a p7 q6 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf7b x7 clk p7 vdd pmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf7c x7 q6 vss vss nmos_lvt l=20n nfin=1 $ minimum, data has a whole cycle
Nf7d y7 clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge in the low half
Nf7e y7 x7 e7 vss nmos_lvt l=20n nfin=2 $ fast evaluate beats the output glitch
Nf7f e7 clk vss vss nmos_lvt l=20n nfin=2 $ fast evaluate beats the output glitch
Nf7g q7 y7 vdd vdd pmos_lvt l=20n nfin=1 $ minimum output stage
Nf7h q7 clk s7 vss nmos_lvt l=20n nfin=1 $ minimum output stage
Nf7i s7 y7 vss vss nmos_lvt l=20n nfin=1 $ minimum output stage
Nf7r q7 rstb vdd vdd pmos_lvt l=20n nfin=1 $ reset, minimum
Cw_p7 p7 vss {cwire}
Cw_x7 x7 vss {cwire}
Cw_y7 y7 vss {cwire}
Cw_e7 e7 vss {cwire}
Cw_q7 q7 vss {cwire}
Cw_s7 s7 vss {cwire}

* taps in true polarity
Nt5n t5 q5 vss vss nmos_lvt l=20n nfin=1 $ minimum, static tap
Nt5p t5 q5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static tap
Nt7n t7 q7 vss vss nmos_lvt l=20n nfin=1 $ minimum, static tap
Nt7p t7 q7 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static tap
Nm1n m1b m1 vss vss nmos_lvt l=20n nfin=1 $ static select
Nm1p m1b m1 vdd vdd pmos_lvt l=20n nfin=1 $ static select
Cw_t5 t5 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_m1b m1b vss {cwire}

* ring length: last and next-to-last taps, 8 stages when m1 is high
Nl1n t7 m1 last vss nmos_lvt l=20n nfin=1 $ minimum pass gate, static select
Nl1p t7 m1b last vdd pmos_lvt l=20n nfin=1 $ minimum pass gate, static select
Nl2n q6 m1b last vss nmos_lvt l=20n nfin=1 $ minimum pass gate, static select
Nl2p q6 m1 last vdd pmos_lvt l=20n nfin=1 $ minimum pass gate, static select
Nl3n q6 m1 prev vss nmos_lvt l=20n nfin=1 $ minimum pass gate, static select
Nl3p q6 m1b prev vdd pmos_lvt l=20n nfin=1 $ minimum pass gate, static select
Nl4n t5 m1b prev vss nmos_lvt l=20n nfin=1 $ minimum pass gate, static select
Nl4p t5 m1 prev vdd pmos_lvt l=20n nfin=1 $ minimum pass gate, static select
Cw_last last vss {cwire}
Cw_prev prev vss {cwire}

* feedback d0 = last (prev + m0), even length when m0 is high; low in reset, as flop 0 holds
Ng1 g last g1 vss nmos_lvt l=20n nfin=1 $ minimum, a whole cycle to settle
Ng2 g1 prev vss vss nmos_lvt l=20n nfin=1 $ minimum, a whole cycle to settle
Ng3 g1 m0 vss vss nmos_lvt l=20n nfin=1 $ minimum, a whole cycle to settle
Ng6 g last vdd vdd pmos_lvt l=20n nfin=2 $ two in series at worst
Ng7 g3 prev vdd vdd pmos_lvt l=20n nfin=2 $ two in series at worst
Ng8 g m0 g3 vdd pmos_lvt l=20n nfin=2 $ two in series at worst
Ng9 d0 g vss vss nmos_lvt l=20n nfin=1 $ minimum, one flop input
Ng10 d0 g vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one flop input
Cw_g g vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_d0 d0 vss {cwire}

* fb from the glitch-free first-stage node of flop 1, high in reset
Nfbn fb x1 vss vss nmos_lvt l=20n nfin=2 $ drives the detector fb input
Nfbp fb x1 vdd vdd pmos_lvt l=20n nfin=2 $ drives the detector fb input
.ends qc_divm
