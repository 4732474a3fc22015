Quadrature and duty under mismatch
==================================

The quadrature trim is judged on transistors with the comparator choosing every code that matters.
The quad bench (``benches/quad.py``, deck ``benches/quad.sp``) holds the /2, both mixers, both
output buffers, the detector and the comparator, each instance a copy of its cell in which every
transistor carries its own threshold offset drawn at 10 mV sigma from a fixed seed. The flops are
their clock-pin capacitance (1.56 fF for four) with 10 fF of wire, because the duty bench judges
them. The /2 is clocked at the ring frequency of the seed's N through two inverters, with the duty
that the seed's own ring has there: a short vctrl ramp on a mismatched copy of qc_vco into its /2
gives the band, the control voltage and the duty at the target frequency, and the mixers' replica
tails get the same band and control voltage.

Stepping the trim sequence
--------------------------

The logic's trim sequence needs about 40 decisions, each two reference cycles after a code change,
so a whole calibration on transistors would take over 300 ns of the deck at about 17 ms a time
point. The bench steps the sequence instead, one decision at a time, each from a settled state:

1. The path starts from reset at code 8 and runs three I periods. Every node voltage at the end of
   a run is a checkpoint, and the next run starts from it with the clock sources' phase carried
   on, so the path never starts again. A short run then places every later checkpoint 80 ps
   before the comparator's edge, which comes 50 ps after a rising edge of I at the /2, where the
   phase detector holds the reference in lock.
2. A settled state is the path at one code and polarity with each averager at its fixed point,
   the level at which the gate's mean output over an I period equals the averager's own. The
   gates load the first averager node (a mean-output slope of about 0.32 against the node at tt),
   so the fixed point is found from two short runs 30 mV apart, once a bench run. For each new code
   or polarity the path runs three I periods, and the three
   averager nodes are then moved by a constant each to the fixed point, which keeps the ripple
   that has built up. From such a state the difference at the averagers drifts by 0.3 to 0.5 mV
   over the next three periods, about the 0.5 mV that the logic's two-cycle wait allows.
3. A decision is a run from the settled checkpoint with the offset code, az and swap of that
   step, and one comparator edge. The run stops once the strongarm's two output buffers and dec are
   within a tenth of the supply of their rails, 56 to 122 ps after the edge, and dec is read there.
   A run that has not stopped 0.2 ns after the edge is read then (0.8 ns if it has not resolved),
   and a comparator still undecided fails the bench.
4. The sequence is the logic's own: offset search with the inputs shorted, a pass in each
   polarity, the offset codes where both polarities flip at the centre code and their midpoint,
   then tracking in the normal polarity with the hysteresis register at its reset value, until the
   code holds. ``model.quad.calibrate`` steps it, and the logic bench checks it against the RTL in
   every case that calibrates (the same passes, offset codes and tracked code from the same
   decisions).
5. A decision whose predicted margin to the comparator's trip is more than 3 mV beyond what is
   not known of it is answered by the model and logged with its margin: the detector level from
   the settled states so far (exact where the state is settled, otherwise a straight line over the
   codes settled, with its uncertainty), and the trip from the offset code, its step, and the
   bounds that the transistor decisions already taken put on it. Only decisions whose outcome is
   certain by that margin go to the model. Every decision near the trip, where the crossing, the
   centre, the offset codes and the tracked code are decided, is the transistor comparator's.

The row is judged on the code that tracking holds (DR-13), on the spacing at the flops, rising and
falling edges both (DR-6), against the settled run at that code. The untrimmed error is the same
figure at code 8, the reset code. The step is the slope of the mean spacing over the codes
settled. The spacing at which the detector reads zero (both polarities taken together) is printed
as the detector's own error, which the swap does not remove.

Duty bench
----------

The duty_cycle row is judged at the serializer flops, on I and Q after the /2, the phase mixers and
the output buffers, with every transistor of the path carrying its own threshold offset. The duty
bench (``benches/duty.py``, deck ``benches/duty.sp``) holds the /2, both mixers, both output
buffers, four kit flops (DFFHQNx1, D tied low) and 10 fF x cscale of wire on each buffer, and the
detector's inputs. The /M input on I is a two-fin inverter, the same as the /2's own dummy on Q.
A pulse at the ring frequency drives the /2 through two inverters. Its duty is 50 %, which is
enough because both edges of I and Q come from rising edges of the ring clock.

The mixers' replica tails see the ring's bias at the target. The mixer bench's ring search
(``benches/mixer_ring.sp``, a vctrl ramp on qc_vco into its /2) gives the band and vctrl at which
the ring runs at 2 f_IQ at the corner, and vcen is held at vpre_mid (0.464 VDD). Band bits, vctrl
and vcen enter through resistors, and the thermometer bits through 1 kohm.

Mismatch in the duty bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each chip seed s makes its own copy of every instance: the /2 (seed 1000 s + 1), the I and Q
mixers (+2, +3, each of their 15 cells a copy of its own), the I and Q buffers (+4, +5), the
detector (+6) and the eight flops (+11 to +18). Every transistor in these copies carries
``delvtrand`` drawn at 10 mV sigma. The bench refuses to run a chip in which a transistor line
carries no draw ahead of its first comment field. The clock and reset drivers and the /M input
stand-in are the bench's and carry none. The CI run uses seed 1, and ``--seeds 64 -j N`` runs 64
chips, N at a time. ``--nominal`` runs one chip without mismatch as seed 0.

Codes and measurement
~~~~~~~~~~~~~~~~~~~~~

I runs at code D and Q at 15 - D. One transient steps through codes 0, 7, 8 and 15, two I periods
each, with each step a tenth of a period after a rising edge of I at the /2. A mixer retimes its
code while its input and output are both high, so the cycle measured for each code is the first
one whose input rising edge comes more than half a period after the step. The bench checks that
the input ran a full period before that edge and that the next step comes after the cycle's input
falls. Duty is the high time at VDD/2 at ck_i and ck_q over the source period. The spacing errors
are the delays from each I edge to the next Q edge of the same kind, less 90 deg.

The trimmed code is estimated from the same runs. The detector nulls the mean of the rising and
falling spacing errors, so the crossing is where that mean falls through zero, interpolated
between the codes measured. The calibration's passes keep the highest code whose spacing is too
large, and the centre of the two passes lies one code above it, so the trimmed code is the code
just above the crossing (code 1 when no code is too large, 15 when every code is). Until that code
has been run, a further short transient runs it and the crossing is found again, at most twice.
``--neighbours`` runs both codes beside the crossing. Both N = 26 (3.25 GHz) and N = 32 (4.0 GHz)
run at every corner, with max step 1 ps.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - figure
     - meaning
   * - worst_error_pct
     - largest abs(duty - 50 %) of I and Q over every code, seed and N (the row)
   * - worst_error_pct_nN
     - the same at one N
   * - dq_minus_di_max_pct, _nN
     - largest abs(d_Q - d_I) over every code run
   * - dq_minus_di_trim_max_pct, _nN
     - largest abs(d_Q - d_I) at the seeds' trimmed codes
   * - duty_code_change_max_pct_nN
     - largest change of duty over the codes run, worst of I and Q and of the seeds
   * - duty_mean_pct_nN
     - mean duty of I and Q over the codes and seeds
   * - rise_max_ps_nN, fall_max_ps_nN
     - slowest 10-90 % edge at the flops over the cycles measured
   * - ms_per_point, bias_cpu_min, cpu_min
     - ngspice CPU a time point of the duty runs, CPU of the band search, CPU of the whole bench

Results
-------

Schematic figures from the CI run of commit e9e22ed (``signoff run signoff/qclk.toml`` in a fresh
clone), two seeds a corner for the quad bench, one at each N, and seed 1 for the duty bench. The
quadrature row is 3.0 deg at most and the duty row 3.0 % at most.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - quad bench
     - tt, N = 26
     - tt, N = 32
     - ss_hot, N = 26
     - ss_hot, N = 32
     - ff_cold, N = 26
     - ff_cold, N = 32
     - unit
   * - seed
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     -
   * - ring duty at the /2
     - 50.78
     - 53.61
     - 52.75
     - 49.68
     - 50.96
     - 46.10
     - %
   * - untrimmed, rise / fall
     - +2.01 / -0.99
     - +5.69 / +5.29
     - +4.52 / +3.65
     - +0.67 / +2.13
     - +6.58 / +6.63
     - -7.53 / -7.57
     - deg
   * - passes normal / swapped, centre
     - 8 / 7, 8
     - 13 / 13, 14
     - 11 / 11, 12
     - 7 / 8, 8
     - 13 / 13, 14
     - 0 / 0, 1
     -
   * - code held by tracking
     - 8
     - 13
     - 12
     - 8
     - 13
     - 0 (trim_error)
     -
   * - trimmed, worse edge
     - +2.01
     - -0.23
     - +2.26
     - +2.13
     - +1.56
     - +0.91
     - deg
   * - step a count
     - 1.372
     - 1.127
     - 0.680
     - 0.724
     - 1.224
     - 1.019
     - deg
   * - spacing at the detector's zero
     - +0.36
     - -0.57
     - +1.69
     - +1.22
     - -0.24
     - not found
     - deg
   * - decisions on transistors / by the model
     - 10 / 8
     - 14 / 8
     - 11 / 7
     - 13 / 7
     - 12 / 9
     - 11 / 11
     -
   * - CPU
     - 3.39
     - 2.36
     - 4.17
     - 2.14
     - 4.34
     - 1.97
     - min

The row is met at every corner for these seeds: 2.01, 2.26 and 1.56 deg at tt, ss_hot and ff_cold.
The untrimmed error reaches 7.57 deg (ff_cold, seed 6), where the search ends at code 0 and raises
trim_error, and the code left still meets the row. The worst edge after trim is set by the rise-fall
gap, which no code removes. At ss_hot the detector reads zero 1.2-1.7 deg from quadrature, its own
mismatch ahead of the swap. The bench took 5.77, 6.33 and 6.33 CPU minutes at tt, ss_hot and
ff_cold, at 12-19 ms a time point. Over 64 seeds at tt (``doc/mc.rst``) 10 seeds miss the row,
for the reasons listed in ``doc/failures.rst`` (quadrature bench); the row for them stands in
``signoff/pending`` as quad_yield.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - duty bench, seed 1
     - tt
     - ss_hot
     - ff_cold
   * - worst duty error, N = 26 / 32 (%)
     - 1.73 / 1.33
     - 0.98 / 1.13
     - 3.62 / 2.13 (missed)
   * - duty at the trimmed code, I / Q, N = 26 (%)
     - 50.54 / 51.29 (code 8)
     - 49.09 / 49.92 (code 8)
     - 52.19 / 53.09 (code 10)
   * - q less i at the trimmed code, worst of N (%)
     - 0.84
     - 0.98
     - 0.90
   * - CPU (min)
     - 3.22
     - 3.11
     - 2.57

The duty row misses at ff_cold, where the chain runs high without mismatch (52.4-52.7 % at
N = 26, duty bench with ``--nominal``) and seed 1 adds about 1 % on Q. The I-Q duty difference is
two to two and a half times the 0.4 % that the quadrature budget allows, and comes mostly from the
mixers' replica stages (DR-15).

Two figures of the mixers and buffers that were open before stay as they are. At ss_hot the duty
changes over the codes run by 0.18 and 0.28 % at N = 26 and 32 without mismatch
(``python3 benches/duty.py --corner ss_hot --nominal``) and by 1.07 and 1.16 % with seed 1 (CI run),
against the 0.2 % of the budget. The buffer's slowest rise into the flops is 53.1 ps at ss_hot
(fall 32.2 ps), against 30.7 ps at tt.

The duty bench carries the quadrature path's fault, ``tests/faults/obuf_pullup_copied.patch``: the
output buffer's pull-up entered with the first stage's 3 fins for 10. With it the duty bench read
12.1 % at tt and 6.0 % at ff_cold and lost its edges at ss_hot (fault rerun of the CI run of
e9e22ed). signoff cannot count it as caught while the duty row misses at ff_cold without it, so it
stands in ``signoff/pending`` until that row is met.
