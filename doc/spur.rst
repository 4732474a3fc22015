Reference spur
==============

The reference spur is read at the oscillator from the ripple that the locked loop leaves on vctrl at
the reference rate and from the ring's gain at the lock point. The spur bench (``benches/spur.py``,
decks ``benches/spur.sp`` and ``benches/spur_ring.sp``) makes both figures in the same run, on the
schematic, and prints ``ref_spur_dbc`` for the specification's row reference_spur (at most -35 dBc).
Signoff runs it at every corner and at -40, 25 and 125 C. By hand it takes a temperature as well:
``python3 benches/spur.py --corner tt --temp -40``.

Lock deck
---------

qc_pfd, qc_cp with qc_bias, qc_lpf, qc_vmon and qc_cent are on transistors and wired as in qc_top.
The reference (250 MHz) and fb each come from a pulse source with 20 ps edges through a two-inverter
driver. fb runs at the reference frequency with a fixed lag, as the divider gives it in lock. The
monitor is clocked by the reference, so the kickback of its two comparators reaches vctrl at the
reference rate. qc_cent has en high, as after lock. The ring's vctrl devices and the four mixer
replicas of them (a 32nd each) load vctrl, and the same devices' vcen copies load vcen, with drain and
source held at the ring's own tail levels from the ring runs. The comparator's bias branch is a diode
and each monitor flag drives 0.5 fF. The filter capacitors and vcen start at the lock point (``.ic``),
so no acquisition is simulated.

The lag that makes the pump's net charge per reference cycle zero is the static phase offset. A first
run at no lag gives the net charge of one cycle (from C1 and C2), and its ratio to the pump current
gives a second lag. A second run at that lag gives the slope of charge against lag from its first
cycle and the periodic charge from its second. The lock run then goes to the lag where the two meet
zero charge and runs three cycles. Its last two cycles must agree within 3 % and its net charge must
stay under that of 0.05 ps of pump current. What charge is left (0.3 to 2.3 aC in the runs below) is
taken out of the harmonics along the straight line through the second run's periodic cycle and the
lock run's last, which the pump and filter keep linear over such lags. The printed offset is the lag
at zero charge on that line.

The ripple's harmonics come from one reference period of vctrl, starting 0.1 ns before a reference
edge, with the line through the period's end values taken off (``qclk.measure.fourier``). The spur is
the narrow-band sideband 20 log10(Kvco A1 / (2 f_ref)), and the second harmonic's figure
20 log10(Kvco A2 / (4 f_ref)) is printed for information (``qclk.measure.fm_sideband_dbc``).

Ring runs and lock point
------------------------

Each ring run is qc_vco into qc_div2 and the input stage of /M, with vctrl through 300 ohm onto C2 and
vcen through 300 ohm onto C_cen. The ring starts from its balanced operating point with the duty loop
at mid-rail, and after 0.8 ns and a period the deck times two periods, at a step of a 50th of a period
and at most 2 ps. The band is the one the logic's search returns for N = 32
(8.0 GHz) from counts at vctrl = vcen = vpre_mid (``model.search.band_search``), which is the band
whose count, and so whose frequency at vpre_mid, is nearest the target.

The lock point is the worst in service for the product of gain and ripple. At a fixed frequency the
ring's gain rises with vctrl, because the vctrl devices' transconductance does (tt, band 6, scratch
ring runs of ``benches/ring.sp``: 10.7 GHz/V at the uncentred lock point near 0.272 V, 17.4 GHz/V at
vpre_mid with vcen moved, 24.4 GHz/V at vpre_mid + 52 mV in the bench). Once qc_cent has settled, a
part sits at vpre_mid plus the integrator's input offset, up to 52 mV at three sigma (cent bench,
17.0-17.3 mV sigma over 20 seeds). The bench therefore takes the higher of that point, with vcen moved
to give 8.0 GHz, and the uncentred lock point, with vcen at vpre_mid, which lies higher when the
ring at vpre_mid + 52 mV is still short of 8.0 GHz. The search for the lock point stops within 2 % of
8.0 GHz, where the gain moves about 1 % for each % of frequency. Kvco is the slope between vctrl 5 mV
either side of it.

The pump runs at code 15, its largest. The pump's own charge errors grow with its current, while the
monitor, the leakage and the centring input do not depend on it. At the tt lock point scratch runs of
the lock deck gave A1 7.64, 7.51 and 7.42 uV at codes 15, 8 and 0. The code the logic takes from its
pump table was not run.

Results
-------

Schematic, ngspice 45, from ``python3 benches/spur.py --corner C`` at each corner's own temperature
and ``python3 benches/spur.py --corner C --temp T`` at the others. The axis says which input moved the
lock point (vcen: vctrl at vpre_mid + 52 mV; vctrl: vcen at vpre_mid).

.. list-table::
   :header-rows: 1
   :widths: 11 7 6 7 9 9 9 9 8 8 8 8 8

   * - corner
     - temp (C)
     - band
     - axis
     - vctrl / vcen (V)
     - f (GHz)
     - Kvco (GHz/V)
     - Icp (uA)
     - offset (ps)
     - A1 (uV)
     - A2 (uV)
     - spur (dBc)
     - second (dBc)
   * - tt
     - -40
     - 6
     - vcen
     - 0.3759 / 0.2300
     - 8.128
     - 29.41
     - 126.7
     - 2.54
     - 5.98
     - 4.80
     - -69.07
     - -77.00
   * - tt
     - 25
     - 6
     - vcen
     - 0.3756 / 0.2254
     - 8.009
     - 24.36
     - 128.7
     - 2.76
     - 7.68
     - 5.73
     - -68.54
     - -77.11
   * - tt
     - 125
     - 5
     - vctrl
     - 0.3939 / 0.3230
     - 7.981
     - 8.26
     - 134.6
     - 2.93
     - 11.49
     - 9.50
     - -74.44
     - -82.11
   * - ss_hot
     - -40
     - 7
     - vctrl
     - 0.3702 / 0.3076
     - 7.996
     - 18.81
     - 96.6
     - 3.36
     - 5.71
     - 4.79
     - -73.36
     - -80.90
   * - ss_hot
     - 25
     - 7
     - vctrl
     - 0.3833 / 0.3072
     - 7.985
     - 13.87
     - 98.2
     - 3.61
     - 7.59
     - 6.76
     - -73.53
     - -80.56
   * - ss_hot
     - 125
     - 7
     - vctrl
     - 0.3786 / 0.3065
     - 7.979
     - 8.82
     - 102.2
     - 3.74
     - 10.12
     - 8.51
     - -74.96
     - -82.49
   * - ff_cold
     - -40
     - 2
     - vcen
     - 0.3921 / 0.3065
     - 7.937
     - 18.69
     - 171.2
     - 2.10
     - 6.42
     - 5.91
     - -72.40
     - -79.14
   * - ff_cold
     - 25
     - 2
     - vcen
     - 0.3919 / 0.3235
     - 7.966
     - 13.30
     - 173.8
     - 2.31
     - 8.57
     - 6.86
     - -72.85
     - -80.79
   * - ff_cold
     - 125
     - 2
     - vcen
     - 0.3914 / 0.3311
     - 7.984
     - 8.27
     - 180.8
     - 2.47
     - 13.78
     - 9.48
     - -72.85
     - -82.11

The worst figure is -68.54 dBc at tt, 25 C, 33.5 dB inside the limit of -35 dBc. The window
monitor sets most of the static phase offset. With its clock held low (a scratch run of the lock deck
at the tt lock point) the net charge at no lag is -27.7 aC a cycle against -376 aC clocked, and the
offset 0.20 ps against 2.76 ps. Its charge arrives with the reference edge and the PFD returns it there,
so A1 moves only from 7.49 to 7.68 uV.

The lock runs set a breakpoint every 2 ps from 15 ps before to 100 ps after each rising reference
edge and every 4 ps to 150 ps, every 2 ps from 10 ps before to 40 ps after each falling edge (the
monitor's reset) and around the release, and let the step grow to 200 ps between them. At the tt lock
point the same three runs at 1 ps everywhere gave A1 7.643 uV and A2 5.706 uV against the bench's
7.677 and 5.728 uV, and an offset of 2.770 against 2.759 ps. Ring frequencies at a 2.5 ps step sat 0.07 %
below those at 1 ps and Kvco within 0.4 % (tt, band 6, scratch runs of the ring deck).

Each run takes six ring runs (about 7 400 to 8 000 time points) and four lock-deck runs (about 3 500
points). On a machine loaded by other benches the ring points cost 1.4 to 2.1 ms and the lock points
4.1 to 6.4 ms, and a run 0.44 to 0.66 CPU minutes, 4.95 for the nine (``cpu_min``, ``ring_point_ms``,
``lock_point_ms`` in each log).

Not covered
-----------

The band is the one the search gives at the run's own temperature. A band chosen at another
temperature and kept through a drift is not run. The ring and mixer loads on vctrl are the tail devices
held at the ring's mean tail levels, so the ring's own kickback at its running frequency is left out,
which lies far above the reference rate. The supply is ideal, no mismatch is drawn, and the pump code
is 15 rather than the logic's own.
