Model
=====

The model steps the phase-locked loop from one reference or feedback edge to the next. It stands in
for the analog blocks in the logic bench and in the lock-time run, and its linear view gives the
bandwidth, phase margin and jitter rows. Every figure it uses is measured at the corner, in the same
run, by the schematic decks ``benches/model_*.sp`` that ``benches/model.py`` drives.

Loop
----

``model.loop.Loop`` keeps the filter's two node voltages, the ring's phase in cycles, the PFD's state
and the divider's next count. Between two events the pump current :math:`I` is constant, and the
filter (R1 from vctrl to the C1 node, C2 across vctrl) is updated in closed form. With
:math:`Q = C_1 v_z + C_2 v` and :math:`d = v - v_z`,

.. math::

   Q(t) = Q_0 + I t, \qquad
   d(t) = d_\infty + (d_0 - d_\infty)\, e^{-t/\tau}, \qquad
   d_\infty = \frac{I R_1 C_1}{C_1 + C_2}, \qquad
   \tau = R_1 \frac{C_1 C_2}{C_1 + C_2}

and :math:`v = (Q + C_1 d)/(C_1 + C_2)`. A preset adds a conductance from vctrl to the preset
voltage, and the two-node system is then solved through its eigenvalues. The pump current does not
depend on vctrl, and vctrl is clamped to the rails, where the pump runs out of compliance.

The ring phase is :math:`\phi(t) = \int f_b(v(t))\,dt`, with :math:`f_b` the band's measured curve:
a monotone cubic through :math:`\ln f` at the table's voltages, straight in :math:`\ln f` beyond its
ends. The integral is taken by three-point Gauss-Legendre on pieces of at most 50 ps, and an fb edge
is found by Newton's method where the phase reaches the next count of 2M ring cycles. The fb edge
follows the ring edge by the divider delay. The tri-state PFD sets up on a reference edge and dn on
an fb edge, and clears both the reset delay after the second one. The pump sources
:math:`I_{cp}(1 + m/2)` and sinks :math:`I_{cp}(1 - m/2)`, with :math:`m` the measured mismatch and
the leakage added throughout.

The logic releases the PFD just after a reference edge, so the model's PFD misses that edge, and
/M gives its first fb edge a full count after its release.

The ring's second input, vcen, is driven by the centring integrator qc_cent. With cen_en set,

.. math::

   \frac{dv_{cen}}{dt} = \frac{g_m}{C_{cen}} \left(\bar v_{ctrl} - v_{pre,mid} - v_{os}\right)

with :math:`\bar v_{ctrl}` the mean of vctrl over the last reference cycle. vcen is updated once a
reference cycle, which is exact enough because the centring loop's unity gain (at most 60 kHz over
the sweep) is thousands of reference cycles long. vcen is clipped to the integrator's measured
swing. With cen_en clear it is back at vpre_mid at the next reference edge. The ring's frequency is

.. math::

   f = \left(f_b(v_{ctrl}) + F_b(v_{cen}) - F_b(v_{pre,mid})\right) k_T

where :math:`F_b` is the band's frequency over vcen with vctrl at vpre_mid (a monotone cubic in
:math:`\ln f`, like :math:`f_b`) and :math:`k_T` is freq_scale. Over the reach the vcen share is far
from linear, so the table is used rather than its slope at vpre_mid. With ``noise=True`` the
integrator's input noise (white and flicker, as for the ring) is added to the cycle's mean error.

With ``noise=True`` the ring's white jitter is drawn for every ring cycle (variance
:math:`c/f` a cycle) and its flicker enters as a fractional frequency built from one first-order
process a decade from 1 kHz to 100 MHz. Each pump pulse adds a charge with variance
:math:`S_{on} t_{on}/2`, and the idle pump :math:`S_{off} T_{ref}/2` a cycle. Supply ripple
(``ripple = (volts, hertz)``) scales the ring frequency by its measured supply gain. Every draw
comes from ``numpy.random.default_rng(seed)``.

.. list-table:: Loop controls and readings
   :header-rows: 1
   :widths: 18 14 68

   * - name
     - kind
     - meaning
   * - band, code, m
     - control
     - ring band 0 to 7, pump code 0 to 15, /M ratio 13 to 16
   * - pfd_reset
     - control
     - PFD held idle; the first reference edge after it falls is missed
   * - div_reset
     - control
     - /M held; its first fb edge comes a full count after the release
   * - preset
     - control
     - None, "lo", "mid" or "hi": vctrl tied to that preset through the measured preset resistance
   * - pd
     - control
     - ring stopped, pump and presets off
   * - freq_scale
     - control
     - multiplies the ring frequency (temperature drift)
   * - cen_en
     - control
     - centring on; clear at construction
   * - cent_offset
     - argument
     - the integrator's input offset for this instance (V), 0 by default
   * - step(t_ref)
     - call
     - takes the reference edge at t_ref and runs to t_ref + 1/f_ref; returns the fb edges made since
       the last call. An early reference edge replays the last span from its saved state.
   * - vctrl, lo, hi
     - reading
     - control voltage; below vpre_lo and above vpre_hi at the last reference edge
   * - vcen
     - reading
     - the centring integrator's output, vpre_mid at construction
   * - phase_error
     - reading
     - fb edge less the reference edge of the same PFD pulse, positive when fb is late

``model.quad.Quad`` gives the settled detector and comparator. The spacing error at I code
:math:`d_i` is :math:`e_0 - s (d_i - 8)`, with :math:`s` the measured step per count at the ratio. The
detector gives :math:`g(\pm e + e_d)`, the sign turning with swap, and the comparator decides 1 when
that exceeds its offset plus :math:`(os - 8)` trim steps. With az set the inputs are shorted and the
trip drops by half a step.

Parameters
----------

``model.params`` reads and writes them as TOML. A missing, garbled or out-of-range figure raises
``ParamError`` naming it. ``model/figures/tt.toml`` is generated by
``python3 benches/model.py --corner tt --write-figures model/figures/tt.toml``.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - figure
     - meaning
     - measured by
   * - ring_volts, ring_freq
     - ring frequency per band at 0.10 to 0.55 V, a ramp of vctrl up and down with the up and down
       sweeps averaged in ln f
     - ``model_ring.sp``: qc_vco into qc_div2, whose outputs see the /M and mixer gates
   * - ring_other
     - the same at the other temperature ends, for the bands the sweep reaches
     - ``model_ring.sp`` at that temperature
   * - icp, i_unit
     - pump current of every code at 0.325 V (mean of up and down); i_unit = icp[8]/14
     - ``model_cp.sp``: qc_bias and qc_cp, switches through inverter drivers
   * - mismatch, leakage
     - (up - down) over their mean at code 8; current into vctrl with the switches off
     - ``model_cp.sp``
   * - vpre_lo, vpre_mid, vpre_hi, r_preset
     - presets, and the mid preset's resistance from vctrl forced 20 mV either side
     - ``model_cp.sp``
   * - t_reset
     - overlap of up and dn for equal reference and fb edges
     - ``model_pfd.sp``: qc_pfd driving qc_cp on its bias into qc_lpf
   * - t_div
     - ring edge to i edge plus i edge to fb edge, at 7.25 GHz
     - ``model_div.sp``: qc_div2 and qc_divm driven by inverters, fb into qc_pfd
   * - r1, c1, c2
     - qc_lpf's values times the corner's rscale and cscale
     - read from ``spice/qc_lpf.sp``
   * - noise: ring_white, ring_flicker
     - :math:`c` (s²/s) and :math:`b` (s²) of the free ring's time jitter,
       :math:`S_x = c/(2\pi^2 f^2) + b/f^3`
     - ``model_isf.sp`` and ``model_ringnoise.sp``, below
   * - noise: pump_white, pump_flicker, bias_white, bias_flicker, pump_off_white
     - current noise into vctrl with up and down on at code 8 (W + K/f, A²/Hz), the bias devices' share
       of it, and the idle pump's
     - ``model_cp.sp``, ``.noise`` with device contributions
   * - noise: supply_gain
     - :math:`d\ln f/dV_{DD}` of the ring at the lock point, ±10 mV steps
     - ``model_isf.sp``
   * - cent: gm, c
     - qc_cent's transconductance with vcen held at vpre_mid and vctrl 5 mV either side of it, and the
       capacitance at vcen from its admittance at 1 MHz
     - ``model_cent.sp``: qc_bias and qc_cent, vctrl through 3 kohm from a DC level, the ring's vcen
       input as the load
   * - cent: swing_lo, swing_hi
     - the span of vcen about vpre_mid in which the DC gain :math:`g_m/g_o` is at least 100
     - ``model_cent.sp``, vcen swept with vctrl 5 mV either side of vpre_mid
   * - cent: offset, offset_sigma
     - vctrl less vpre_mid where the output current into vcen held at vpre_mid is zero, for the
       nominal block and its standard deviation over 20 fixed seeds with every transistor's threshold
       drawn at 10 mV sigma
     - ``model_centoff.sp``
   * - cent: noise_white, noise_flicker
     - input-referred noise of qc_cent on qc_bias, :math:`W + K/f` (V²/Hz)
     - ``model_cent.sp``, ``.noise`` to vctrl
   * - cent_volts, cent_freq, cent_other
     - ring frequency per band over vcen with vctrl at vpre_mid, at the swing's ends, vpre_mid and two
       points between on each side, at the corner's temperature (every band) and at the ends (the bands
       the sweep reaches); the centring gain :math:`dF_b/dv_{cen}` at vpre_mid is read from it
     - ``model_ringcen.sp``: qc_vco into qc_div2, vcen ramped up and down
   * - quad
     - step per count at 3.25 and 4 GHz, untrimmed error at code 8, detector gain and offset, comparator
       trim step and offset sigma
     - the mixer, qdet and comp benches, only for the figures file

Ring noise
----------

The ring's impulse sensitivity comes from one transient at the lock point (``model_isf.sp``, 200
points a cycle): after 2.5 ns of settling the edges of ring node n1 are fitted to a grid with an
alternating term (the /2 loads alternate cycles), and then 20 kicks of 1 fC, three cycles apart and
spread over one cycle in phase, each move the later edges by :math:`\Delta t_j`. The sensitivity is
:math:`h = \Delta t / q`. The three ring nodes are held at 20 points of one quiet cycle in
``model_ringnoise.sp``, and ``.noise`` gives the current into n1 (fitted as :math:`W + K/f`). The
other two nodes are the same shifted by a third of a cycle, so

.. math::

   c = \frac{3}{T} \sum_j h_j^2 \frac{W_j}{2} \frac{T}{20}, \qquad
   b = \frac{3 \langle h \sqrt{K} \rangle^2}{4\pi^2}.

This is an estimate from device noise: ngspice has no periodic noise analysis, and its devices are
silent in transient. Cross-correlation between nodes (the shared tail) is left out.

Pump code
---------

``model/pumpcode.py`` holds the logic's rule: from the fb counts in 64 reference cycles at vpre_mid
and at the far preset, :math:`\delta = |c_{far} - c_{mid}|` and

.. math::

   code = \mathrm{clamp}\left(\mathrm{round}\left(\frac{K}{\delta}\right) - 6, 0, 15\right), \qquad
   K = \frac{2\pi \cdot 10\,\mathrm{MHz} \cdot 64 \cdot 0.175\,\mathrm{V}}{f_{ref}\, i_{unit} R_1} = 150.13

with :math:`i_{unit} R_1 = 18.75` mV (87.5 µA at code 8 over 14 units, 3 kohm; the bench prints the
corner's own, 18.22 to 19.72 mV). ``python3 -m model.pumpcode`` prints the table that
``rtl/qc_pump_table.svh`` holds.

Linear view and rows
--------------------

.. math::

   L(s) = I_{cp}\, Z(s)\, \frac{g f_{ref}}{s}\, e^{-s/(2 f_{ref})}, \qquad
   Z(s) = \frac{1 + s R_1 C_1}{s (C_1 + C_2)(1 + s R_1 C_1 C_2/(C_1 + C_2))}

with :math:`g = (df_b/dv_{ctrl})/f_{target}` at the lock point. The vcen share adds in parallel, so
the loop holds the total at the target, and the gain is that of the vctrl devices alone at that
point. The centring path puts :math:`v_{cen} = (g_m/C_{cen} s)\, v_{ctrl}` beside vctrl at the
ring, which multiplies :math:`L` by :math:`1 + \omega_u/s` with

.. math::

   \frac{\omega_u}{2\pi} = \frac{g_m}{2\pi C_{cen}} \, \frac{dF_b/dv_{cen}}{df_b/dv_{ctrl}}

the centring loop's unity gain (cent_ugf). It is zero where vcen is at the end of its swing. The
bandwidth is where :math:`|L/(1+L)|` last falls through :math:`1/\sqrt 2`, and the margin is
:math:`180° + \arg L` where :math:`|L| = 1`.

The sweep takes N = 26, 28, 30 and 32. At each calibration temperature (the corner's own and the
ends, -40 and 125 C) the logic's search and code rule run on the ring measured there: band search at
vpre_mid, then the far preset and the code. With that band and code the loop runs at these lock
points:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - kind
     - lock point
   * - uncentred
     - where calibration left vctrl, vcen still at vpre_mid, at the calibration temperature (the
       loop sits there until the centring has settled)
   * - centred
     - at every temperature, vctrl at vpre_mid plus the integrator's offset (nominal and
       :math:`\pm 3\sigma`), vcen where the ring meets the target
   * - end
     - where that needs vcen beyond its swing: vcen at the end, vctrl where the ring then meets the
       target

A lock point outside vpre_lo to vpre_hi loses lock at the monitor and is listed, not swept. R and C
are each set to 0.8, 1.0 and 1.2 of the corner's own, and the pump current follows R as measured
(code 8 at rscale 0.8 and 1.2 of the corner's).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - row
     - definition
   * - lock_time_us
     - reset release to the lock flag, worst over M = 13 to 16: the logic's RTL in Icarus under cocotb
       around ``Loop`` with the corner's measured parameters (``benches/logic.lock_time``)
   * - bw_min_mhz, bw_max_mhz
     - least and greatest closed-loop -3 dB bandwidth over the sweep
   * - pm_min_deg
     - least phase margin over the sweep, sampling delay included
   * - rj_ps
     - random jitter at the I/Q edges, 10 kHz to 100 MHz, worst over the lock points of N = 26 and 32
       calibrated at the corner's temperature and the passive spread; an estimate from device noise
   * - rj_ring_ps, rj_pump_ps, rj_bias_ps, rj_r1_ps, rj_cent_ps
     - its parts: ring times :math:`|1/(1+L)|^2`; pump and bias current noise over the on-time
       (:math:`t_{reset} f_{ref}`), referred as :math:`T_{ref}/I_{cp}` and times
       :math:`|L/(1+L)|^2`; R1's thermal noise through :math:`C_1/(C_1 + C_2 + sR_1C_1C_2)` to vctrl;
       qc_cent's input noise :math:`v_n` through
       :math:`x = (dF_b/dv_{cen})(g_m/C_{cen})\, v_n / (f\, s^2 (1 + L))`, flat between the centring
       unity gain and the loop's zero; :math:`L` holds the centring at vcen = vpre_mid
   * - cent_ugf_khz_min, cent_ugf_khz_max
     - the centring loop's unity gain over the sweep's uncentred and centred lock points, with the
       integrator's rate measured at the run temperature; cent_crossover_ratio_min is the least ratio
       of the loop's crossover to it
   * - supply_jitter_ps
     - rms time deviation for 10 mV at 1 MHz on the ring's supply, through supply_gain and
       :math:`|1/(1+L)|`; supply_jitter_pp_ps is its peak-to-peak

Each row is printed with the ratio, band, code, lock point, temperatures and R and C of its worst
case.

Results
-------

Model figures, from the model bench of the CI run of commit ca813b8 (``signoff run
signoff/qclk.toml``, which runs ``python3 benches/model.py`` at each corner), with block figures
measured on the schematic in the same run, with qc_cent (C_cen 2 pF) and the ring's vcen input in
place. ``model/figures/tt.toml`` was written by ``python3 benches/model.py --corner tt
--write-figures model/figures/tt.toml`` on the same circuits, the quadrature figures taken from the
mixer, qdet and comp benches' output of an earlier run of this tree.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - lock_time_us
     - 2.340
     - 2.340
     - 2.340
     - at most 3.0
   * - bw_min_mhz
     - 8.20
     - 7.00
     - 9.05
     - at least 10
   * - bw_max_mhz
     - 60.78
     - 59.46
     - 55.43
     - at most 25
   * - pm_min_deg
     - 39.36
     - 31.65
     - 46.95
     - at least 50
   * - rj_ps (estimate from device noise)
     - 0.82
     - 1.11
     - 0.86
     - at most 4.0 (stretch 3.0)
   * - rj_ring_ps / rj_pump_ps / rj_r1_ps / rj_cent_ps
     - 0.40 / 0.38 / 0.60 / 0.07
     - 0.97 / 0.31 / 0.43 / 0.12
     - 0.34 / 0.35 / 0.71 / 0.05
     -
   * - rj_bias_ps
     - 0.0003
     - 0.0008
     - 0.0002
     -
   * - supply_jitter_ps (rms), pp
     - 60.0 / 169.8
     - 181.3 / 512.7
     - 51.5 / 145.6
     - reported
   * - loop gain spread over the sweep
     - 8.08
     - 9.54
     - 6.77
     -
   * - gain_min_per_v / gain_max_per_v
     - 0.95 / 2.66
     - 0.53 / 2.70
     - 0.90 / 2.05
     -
   * - cent_ugf_khz_min / max
     - 11.3 / 37.3
     - 8.4 / 39.9
     - 30.3 / 59.1
     - at most 30 (plan)
   * - cent_crossover_ratio_min
     - 194.1
     - 154.2
     - 128.9
     - at least 300 (plan)
   * - sweep_vcen_at_end / sweep_outside_window
     - 0 / 0
     - 0 / 0
     - 0 / 0
     -
   * - cpu_min
     - 9.72
     - 7.13
     - 10.52
     -

The bandwidth rows and the margin miss at every corner. With the centring the loop no longer drifts
away from vpre_mid, but it runs at vpre_mid plus the integrator's offset, and 3 sigma of that (51 to
52 mV) spans about 0.25 to 0.39 V over the corners, where the ring's gain runs from 0.5 to 2.7 /V.
The pump code is set at calibration from the count secant, so the loop gain spreads 6.8 to 9.5:1
over the lock points, against 2.14:1 that the rows allow. The least margin is at the highest gain
(offset at +3 sigma, calibrated hot and run cold) at tt and ss_hot, and at the lowest gain (offset
at -3 sigma, calibrated cold and run hot) at ff_cold. No lock point leaves the presets' window, and
no centred point needs vcen beyond the integrator's swing.

The ring's vcen gain at vpre_mid is 1.4 to 1.7 times its vctrl gain, so the centring loop runs
faster than gm / (2 pi C) alone. With C_cen at 1 pF its unity gain was 17 to 118 kHz, only 65 times
below the crossover at ff_cold (model bench at each corner on that circuit). With 2 pF it is 8.4 to
59.1 kHz over the sweep, above the plan's 30 kHz at ff_cold but at least 129 times below the loop's
crossover, and its zero is in every printed margin (at most about 0.9 deg).

The centring figures of qc_cent, measured by the model decks in the same runs:

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - note
   * - cent_gm_us
     - 0.1867
     - 0.1436
     - 0.2413
     -
   * - cent_c_pf
     - 2.006
     - 2.405
     - 1.606
     -
   * - cent_rate_khz (gm / 2 pi C)
     - 14.8
     - 9.5
     - 23.9
     -
   * - cent_dc_gain
     - 371
     - 230
     - 468
     -
   * - cent_swing_low_v / high
     - 0.139 / 0.558
     - 0.197 / 0.461
     - 0.110 / 0.626
     -
   * - cent_need_low_v / high
     - 0.226 / 0.410
     - 0.211 / 0.393
     - 0.292 / 0.404
     -
   * - cent_offset_mv / sigma / max
     - 0.1 / 17.0 / 36.1
     - 0.1 / 16.9 / 35.7
     - 0.1 / 17.2 / 36.4
     -
   * - cent_noise_white_nv / 1k
     - 148 / 283
     - 181 / 375
     - 86 / 205
     -

The ring's table over vcen in ``model/figures/tt.toml`` agrees with the vco bench's static points at
tt (``python3 benches/vco.py --corner tt``, every band, vctrl at vpre_mid) within 0.5 % of frequency
and 3 mV of vcen from 0.29 to 0.55 V. At 0.15 V, near the bottom of the swing where the curve is
flat, it reads up to 0.7 % fast, which is up to 16 mV of vcen in bands 0 to 4.

Not included or not run: the random jitter leaves out the /2, the mixers and the buffers; the ring's
noise is measured at the lock points of N = 26 and 32 only, with vcen at vpre_mid; the pump noise is
measured at code 8 and scaled with the code's current; the pump current, the presets and the
integrator's swing and offset at the temperature ends are taken as the corner's own. The quadrature
figures come from the mixer, qdet and comp benches at tt only, without mismatch. The model's vcen at
the end of the logic bench's drift ramps was not compared with the vco bench.

The fault ``tests/faults/lpf_c2_tenfold.patch`` enters C2 as 7.6 pF, which puts the filter's pole
under the crossover. Before the centring it gave pm_min_deg = 19.85 deg at tt (model), against
52.86 deg without it. It was not run again with the centring, where the margin misses at every
corner without the fault.

Each band's table over vctrl comes from one 2 ns ramp, read up and down with the tail that the deck
already simulates. A cycle's frequency is the mean of f over that cycle, so at each grid voltage a
cubic through the four nearest cycle means is solved for f, where a straight line between means
read 0.4 to 1.8 % off an 8 ns ramp. The cubic reads within 0.09 % (band 5) and 0.6 % (band 0) of it
at tt. The vcen ramp lasts at least 14 ring cycles and 2 ns, and vcen tables are taken at the
corner's temperature only for the bands that the search picks there. A ramp that stalls at 1.5 ps
at one temperature starts the later ramps at that temperature at the finer step. The bench costs
5.3, 5.0 and 6.1 CPU minutes at tt, ss_hot and ff_cold (``signoff sim`` of the model bench, one
corner at a time on a shared machine), against 11.7, 8.7 and 11.6 before. The ramps over vctrl
take 1.7 minutes of it at tt, those over vcen 1.3, the two kick runs 1.0 and the lock-time runs
0.4. The kick run's period at the table's lock point is within 0.12 % of its target at every
corner and N (0.27 % before).
``measure(corner, folder, bands, noise)`` in ``benches/model.py`` gives the loop bench the same
parameters for one band, without the centring.
