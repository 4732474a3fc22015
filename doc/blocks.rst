Blocks
======

Each block is one subcircuit in ``spice/``, with ``qc_top`` tying them together. Every figure below
is a schematic figure from the block's own bench (``make bench BLOCK=name CORNER=corner``), run at
tt, ss_hot and ff_cold with the listed temperature ends. Each bench is a plain ngspice deck in
``benches/`` (``name.sp`` or ``name_*.sp``), which its driver ``benches/name.py`` parameterises, runs
and reads. Resistors and capacitors are ideal and scaled by rscale and cscale, and every local net
carries cwire (0.15 fF). Benches drive clocks from pulse or pwl sources through inverter drivers and
load each block with its next stage.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - cell
     - ports, in order
     - function
   * - qc_bias
     - vdd vss pd ibn_cp ibn_mix ibn_cmp vpre_lo vpre_mid vpre_hi
     - beta-multiplier core with start-up; ibn_cp = 0.464 VDD / R_replica, so Icp.R1 carries no
       passive spread; presets at 0.214, 0.464 and 0.714 VDD through two-stage buffers; pd=1
       powers down
   * - qc_pfd
     - vdd vss ref fb rst up upb dn dnb
     - tri-state PFD on rising edges, reset through a 32-57 ps delay; rst=1 holds up and dn low
       and must be high at the operating point
   * - qc_cp
     - vdd vss up upb dn dnb icp0 icp1 icp2 icp3 ibn presel0 presel1 vpre_lo vpre_mid vpre_hi vctrl
     - replica-biased pump, I = Iu (6 + code); dummy branch held at vctrl by a unity-gain buffer;
       presel 01, 10, 11 ties vctrl to vpre_lo, vpre_mid, vpre_hi
   * - qc_lpf
     - vctrl vss
     - R1 = 3 kohm in series with C1 = 26.5 pF, C2 = 0.76 pF across
   * - qc_vco
     - vdd vss vctrl b0 b1 b2 pd ck vcen
     - three-stage ring starved on its nmos side, binary band capacitors (band 0 slowest), duty
       loop on the output buffer; pd=1 parks it with ck low; vcen drives a copy of the vctrl
       devices in the tail (the centring input), held at vpre_mid until lock
   * - qc_div2
     - vdd vss ck rst i q
     - two TSPC latches on ck and ckb; q lags i by one ck half period; held in reset by the
       ring's pd in qc_top
   * - qc_divm
     - vdd vss in m0 m1 rst fb
     - twisted TSPC ring, M = 13 + m0 + 2 m1; the first fb edge follows the first input edge
       after rst falls; rst must be released with the input clock running
   * - qc_mixer
     - vdd vss in t1 ... t15 vctrl b0 b1 b2 vcen out
     - 15 equal cells between an early and a late copy of in, each copy two replicas of a ring
       stage (same vctrl and band bits); thermometer code retimed in the cell while in and out are
       both high; delay grows with the code; the replica tails carry the ring's vcen copy over 32
   * - qc_cent
     - vdd vss ibn vctrl vpre_mid en vcen
     - gm-C integrator into 2 pF x cscale; vcen rises while vctrl is above vpre_mid; ibn is
       qc_bias's ibn_mix, degenerated down to a 10 nA tail; en low opens the tail and ties vcen to
       vpre_mid through a one-fin gate
   * - qc_obuf
     - vdd vss in out
     - two inverters to four DFFHQNx1 clock pins, 10 fF of wire and the detector
   * - qc_qdet
     - vdd vss cki ckq swap avp avn
     - XOR and XNOR of the buffered clocks, each through a three-pole averager; swap exchanges Q
       and Q-bar at the gates' inputs
   * - qc_comp
     - vdd vss clk inp inn az os0 os1 os2 os3 ibn dec
     - StrongARM with a NOR latch, decides on the rising edge of clk; az shorts the inputs; 4-bit
       varactor offset trim; ibn is terminated only
   * - qc_vmon
     - vdd vss clk vctrl vpre_lo vpre_hi lo hi
     - two clocked comparators, lo below vpre_lo and hi above vpre_hi; vctrl sees gates only
   * - qc_top
     - vdd vss ref rst rstm pd cen_en b0 b1 b2 icp0..3 m0 m1 presel0 presel1 ti1..15 tq1..15 swap az os0..3 ck_i ck_q dec lo hi
     - the IP; rst holds the PFD, rstm resets /M, the comparator and monitor run on ref, cen_en
       enables the centring integrator

Block figures
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - tt, 25 C
     - ss_hot, 125 C
     - ff_cold, -40 C
   * - ring, band 0 at 0.15 V / band 7 at 0.50 V (GHz)
     - 3.43 / 14.66
     - 2.09 / 9.38
     - 5.98 / 22.56
   * - ring relative gain at vpre_mid, over bands (1/V)
     - 1.40-1.67
     - 1.24-1.46 (125 C)
     - 1.45-1.79 (-40 C)
   * - ring relative gain spread over band choice and drift
     - 5.2:1
     - 78:1
     - 6.2:1
   * - ring drift at fixed band and vctrl, -40 to 125 C (%)
     - 19.6
     - 17.4
     - 21.3
   * - ring duty at ck, worst error (%)
     - 0.41
     - 0.47
     - 0.14
   * - ring and buffer power at 8 GHz, in the band the search picks (mW)
     - 1.47
     - 0.93
     - 2.44
   * - pump match window at code 15 (V)
     - 0.05-0.635
     - 0.055-0.58
     - 0.05-0.65
   * - pump mismatch over 0.15-0.50 V (%)
     - 0.18
     - 0.51
     - 0.08
   * - Icp at codes 0 / 8 / 15 (uA)
     - 39.3 / 87.5 / 127.1
     - 33.4 / 70.9 / 100.7
     - 51.1 / 115.0 / 168.4
   * - Icp.R1 spread over rscale 0.8-1.2 (%)
     - 2.3
     - 4.1
     - 1.5
   * - leakage into vctrl at 125 C (nA)
     - 5.6
     - 5.2
     - 6.0
   * - PFD reset pulse (ps)
     - 41.8
     - 57.1
     - 32.0
   * - /2 duty difference I-Q at 8 GHz (%)
     - 0.03
     - 0.014
     - 0.026
   * - /2 I-Q spacing error at 6.5 and 8 GHz (deg)
     - 0.22
     - 0.13
     - 0.21
   * - /M, every M at 3.25, 4 and 6 GHz
     - divides
     - divides
     - divides
   * - /M, first fb edge after release (input edges)
     - M, every M
     - M, every M
     - M, every M
   * - mixer step per count at 3.25 / 4 GHz (deg of I/Q)
     - 1.14 / 1.00
     - 0.98 / 0.88
     - 1.32 / 1.20
   * - mixer duty change over codes (%)
     - 0.13
     - 0.49
     - 0.16
   * - mixer and buffer duty at the flops, 3.25 / 4 GHz, mean over codes (%)
     - 50.2 / 49.3
     - 49.6 / 49.6
     - 52.5 / 50.9
   * - mixer code steps 7-8, 8-7 and 3-8 across the edge at 4 GHz, worst excursion (deg)
     - 0.42
     - 0.41
     - 0.39
   * - buffer rise / fall into the flops (ps)
     - 30.6 / 19.9
     - 52.9 / 31.9
     - 18.4 / 12.8
   * - detector gain (mV/deg)
     - 8.58
     - 8.58
     - 8.70
   * - detector offset left by the swap, worst of 3.25 and 4 GHz (deg)
     - 0.038
     - 0.076
     - 0.045
   * - detector settling to 0.5 mV after one count (ns)
     - 3.41
     - 4.75
     - 2.15
   * - detector ripple at the comparator's decisions, 3.25 GHz, worst / peak to peak (deg)
     - 0.061 / 0.093
     - 0.022 / 0.032
     - 0.205 / 0.354
   * - comparator offset sigma, 20 seeds / trim range (mV)
     - 14.0 / +-42.7
     - 14.0 / +-42.1
     - 13.9 / +-48.3
   * - comparator trim step, mean / largest (mV)
     - 5.70 / 6.14
     - 5.62 / 5.88
     - 6.44 / 7.14
   * - comparator offset left after the trim, worst of 20 seeds (mV)
     - 3.88
     - 3.38
     - 4.62
   * - centring integrator gm / (2 pi C_cen) (kHz) / C_cen (pF)
     - 14.7 / 2.02
     - 9.5 / 2.42
     - 23.6 / 1.63
   * - centring swing with dc gain of at least 100 (V)
     - 0.14-0.53
     - 0.19-0.415
     - 0.11-0.61
   * - centring offset sigma, 20 seeds (mV)
     - 17.0
     - 16.9
     - 17.3
   * - centring reset to 5 mV of vpre_mid after en falls, worst start (ns)
     - 98.9
     - 171.7
     - 52.6
   * - monitor threshold error lo / hi (mV)
     - 0.15 / 0.15
     - 0.15 / 0.15
     - 0.93 / 0.24

The oscillator and mixer rows were measured before the ring's tail was resized for the centring
input (fixed share 32 fins at 100 nm, vctrl devices 96/128 fins, vcen copy 160/192 fins). With vcen
at vpre_mid the bands bench gives the resized ring's range and overlap (README), and the vco bench's
reach and drift figures are in ``doc/failures.rst`` (centring input) and ``doc/design_review.rst``
(DR-45). The oscillator rows were not run again in full.

The mixer duty change at ss_hot, the buffer rise at ss_hot, the mixer and buffer duty at ff_cold and
3.25 GHz, and the comparator's residual offset (more than half a trim step at every corner) miss their
design targets and are listed in ``doc/failures.rst``.

The detector's ripple is measured where the comparator samples it. The reference is locked to the
clocks (13 I periods a reference period), so each decision sees the same ripple phase. The qdet
bench moves the reference edge by an eighth of a ring period at each of eight decisions, in both
swap states, and reads the averagers' difference at the comparator's clock edge against its mean
over the ripple periods before it. The worst of these offsets must stay within 0.3 deg, its share of
the quadrature budget. The same phase is read again at the end of each run and must agree within
0.05 deg. The logic uses the decision taken two reference edges after a code change, so the
settling figure has about 7.6 ns to fit in after the mixers retime the code.

The mixer rows come from mixer bench runs (``python3 benches/mixer.py --corner C``) made with the
detector before its input inverters were enlarged, 0.15-0.22 fF less on each buffer output. The
buffer rows were rerun with the final detector, which moved the edges by 0.3-0.8 ps on I and Q
alike and the duty at tt by 0.02 %.
