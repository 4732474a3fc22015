Crossings
=========

The three corners of the limits file move process, supply, temperature and the passive spread
together. Before the corners count as closed, each block's own bench is also run once, outside CI,
at four crossings of the specification's ranges, where a process corner meets the other end of the
temperature range, the low supply or the other end of the passive spread. Every figure below is a
schematic figure (ngspice 45, the kit's BSIM-CMG models) from one run of each bench at each
crossing, on the circuits and benches of commit eab3d3c with only the override below added.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 12 36

   * - crossing
     - process
     - junction
     - supply
     - R and C
     - command
   * - slow, cold
     - ss
     - -40 C
     - 0.665 V
     - 1.2
     - ``make bench BLOCK=x CORNER=ss_hot AT=temp=-40``
   * - fast, hot, low supply
     - ff
     - 125 C
     - 0.665 V
     - 0.8
     - ``make bench BLOCK=x CORNER=ff_cold AT=temp=125,vdd=0.665``
   * - slow, passives low
     - ss
     - 125 C
     - 0.665 V
     - 0.8
     - ``make bench BLOCK=x CORNER=ss_hot AT=rscale=0.8,cscale=0.8``
   * - fast, passives high
     - ff
     - -40 C
     - 0.735 V
     - 1.2
     - ``make bench BLOCK=x CORNER=ff_cold AT=rscale=1.2,cscale=1.2``

The runs gave all four values (for example ``AT=temp=-40,vdd=0.665,rscale=1.2,cscale=1.2``), which
is the same crossing written out in full, through ``python3 -m qclk.bench x --corner ss_hot --at
...``, the command that ``make bench`` runs.

Running a bench at a crossing
-----------------------------

``AT`` (or the environment variable ``QCLK_AT``, which it sets) names some of ``temp``, ``vdd``,
``rscale``, ``cscale`` and ``cwire``. Each value must lie inside the range that the three corners
span (cwire up to twice its corner value, as in the wire-load study), and a garbled, repeated or
out-of-range item stops the bench before anything runs. The override moves the corner's own entry,
so both the deck's header and the bench's Python (its half-supply thresholds and power figures)
see the crossing. A value that a bench sets for itself still stands, such as a fixed temperature
end or the pump bench's rscale sweep. Runs land in ``build/bench/<block>/<corner>+<values>/``, apart
from the corner's own runs. ``QCLK_AT`` is refused while signoff's header is set, so a signoff run
is never moved by it.

Several benches run temperature ends of their own. At a crossing their unsuffixed figures come from
the crossing's temperature, and the ends run at the crossing's supply and passives.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - bench
     - temperatures at a crossing
   * - bias, vmon
     - the crossing's temperature, then whichever of -40 and 125 C it is not
   * - cp
     - the crossing's temperature, windows also at the other end, leakage always at 125 C; the dc
       figures come from the run at the crossing's rscale
   * - pfd, div2, divm
     - the crossing's temperature, then the end fixed by corner name (-40 C for ss_hot, 125 C for
       ff_cold); at the slow, cold and the fast, hot crossings that end repeats the crossing's own
       temperature and its figures are the same run twice
   * - vco
     - the crossing's temperature, then the ends fixed by corner name (ss_hot: -40 and 25 C,
       ff_cold: 25 and 125 C); its iq_min, iq_max and overlap figures are the worst over all three
   * - mixer, obuf, qdet, comp, loop first edge
     - the crossing's temperature only

Results
-------

Targets are the blocks' design targets (the budgets of the plan and the rows of
``doc/design_review.rst``) or, where no target is written, the figure at the corners in
``doc/blocks.rst``. A figure without a written target is marked "no target" and judged only for
function, "note" points to the notes below, and "open" marks an item already open at the corners.

.. list-table::
   :header-rows: 1
   :widths: 9 21 14 11 11 11 11 12

   * - block
     - figure
     - target
     - ss, -40 C
     - ff, 125 C, 0.665 V
     - ss, R C 0.8
     - ff, R C 1.2
     - status
   * - bias
     - start-up, currents within 1 % and presets within 5 mV (ns)
     - at most 152 (the sequence's bias wait)
     - 26.9
     - 7.4
     - 11.8
     - 28.6
     - pass
   * - bias
     - presets lo, mid, hi against 0.214, 0.464, 0.714 VDD (mV)
     - no target
     - -1.0, -1.0, -1.7
     - -4.0, -1.8, -4.4
     - -4.4, -3.6, -10.0
     - -0.6, -0.6, -1.0
     - note
   * - cp
     - up and down within 10 % at code 15 (V)
     - covers 0.15-0.50
     - 0.05-0.60
     - 0.055-0.59
     - 0.065-0.55
     - 0.05-0.645
     - pass
   * - cp
     - up-down mismatch over 0.15-0.50 V (%)
     - at most 5
     - 0.04
     - 0.78
     - 1.32
     - 0.07
     - pass
   * - cp
     - largest code step (%), monotonic
     - at most 19
     - 15.9, yes
     - 14.2, yes
     - 14.7, yes
     - 16.0, yes
     - pass
   * - cp
     - Icp.R1 spread over rscale 0.8-1.2 (%)
     - corners 1.5-4.1
     - 2.6
     - 2.7
     - 4.1
     - 1.5
     - pass
   * - cp
     - leakage into vctrl at 125 C (nA)
     - corners 5.2-6.0
     - 5.2
     - 6.8
     - 4.2
     - 6.2
     - pass
   * - cp
     - vctrl within 5 mV of vpre_mid from 0 V (ns)
     - before the first band-search window, 200 ns after reset
     - 217
     - 90
     - 121
     - 130
     - miss at ss, -40 C
   * - pfd
     - reset pulse (ps)
     - 30-60
     - 47.9
     - 41.6
     - 57.1
     - 32.0
     - pass
   * - pfd
     - transfer error after the fixed offset (ps), up and dn held low by rst
     - no target, hold
     - 0.75, held
     - 1.06, held
     - 1.10, held
     - 0.73, held
     - pass
   * - div2
     - divides from 3 to 20 GHz
     - 6.5-8 GHz at least
     - yes
     - yes
     - yes
     - yes
     - pass
   * - div2
     - I-Q duty difference / worst duty error at 6.5 and 8 GHz (%)
     - at most 0.2 / 0.5
     - 0.052 / 0.10
     - 0.018 / 0.07
     - 0.017 / 0.14
     - 0.026 / 0.08
     - pass
   * - div2
     - I-Q spacing error (deg)
     - at most 0.5
     - 0.49
     - 0.11
     - 0.14
     - 0.20
     - pass
   * - divm
     - every M at 3.25 and 4 GHz, M = 13 and 16 at 6 and 12 GHz
     - divides
     - yes
     - yes
     - yes
     - yes
     - pass
   * - divm
     - input edges from release to the first fb edge
     - a full count (DR-29)
     - 1
     - 1
     - 1
     - 1
     - open, as at the corners
   * - vco
     - I/Q at band 0, 0.15 V and at band 7, 0.50 V (GHz)
     - at most 3.25 and at least 4.0
     - 1.13, 5.53
     - 2.33, 8.33
     - 1.49, 5.85
     - 2.11, 9.29
     - pass
   * - vco
     - least band overlap (%) / least band span
     - at least 5 / 1.18
     - 11.9 / 1.44
     - 13.1 / 1.33
     - 10.7 / 1.34
     - 12.4 / 1.41
     - pass
   * - vco
     - worst ring duty error at ck (%)
     - at most 1.5
     - 0.33
     - 0.22
     - 0.47
     - 0.70
     - pass
   * - vco
     - duty loop settled within 0.5 % after release (ns)
     - inside the bench's run (4.8 ns ss, 3.7 ns ff)
     - 4.02
     - 1.93
     - 2.13
     - undecided; 3.85 in an 8 ns run
     - miss at ff, R C 1.2
   * - vco
     - relative gain spread inside a band over 0.15-0.50 V
     - at most 2.14 (DR-28)
     - 2.89
     - 2.79
     - 2.67
     - 3.12
     - miss, DR-28 open
   * - vco
     - ring and buffer power at 8 GHz (mW)
     - 2 at tt (power row at tt only)
     - 1.25
     - 1.93
     - 1.20
     - 3.17
     - note
   * - mixer
     - step per count (deg of I/Q)
     - at most 1.07; DR-30 holds 1.32
     - 0.99 (3.25 GHz), 0.88 (4 GHz)
     - 1.20 (3.25 GHz)
     - 0.85 (4 GHz)
     - 1.29 (3.25 GHz)
     - within 1.32, over 1.07 at ff
   * - mixer
     - spacing range over codes 0-15 (deg)
     - at least 12 (untrimmed +-6)
     - 14.3, 12.5
     - 17.0
     - 12.4
     - 19.3
     - pass
   * - mixer
     - duty change over codes (%)
     - at most 0.2 (DR-6)
     - 0.32, 0.27
     - 0.31
     - 0.28
     - 0.10
     - miss at three
   * - mixer
     - duty at the flops through the buffer (%)
     - 50 +- 2.0 (divider, mixer and buffer shares)
     - 48.9, 48.5
     - 51.8
     - 50.2
     - 52.2
     - miss at ff, R C 1.2 (ff_cold 52.5)
   * - mixer
     - code step across the edge, worst excursion (deg)
     - less than one step
     - 0.36
     - not run
     - not run
     - not run
     - pass where run
   * - obuf
     - rise / fall into the flops at 4 GHz (ps)
     - no target; ss_hot 52.1 / 31.5
     - 40.0 / 26.2
     - 24.6 / 16.1
     - 38.3 / 23.3
     - 24.1 / 16.8
     - pass
   * - qdet
     - gain (mV/deg)
     - no target; corners 8.74-8.99
     - 8.65
     - 8.54
     - 9.72
     - 8.60
     - pass
   * - qdet
     - settling to 0.5 mV after one count (ns)
     - at most 8 (a decision every second reference cycle)
     - 6.47
     - 2.81
     - 3.67
     - 4.92
     - pass
   * - qdet
     - ripple (deg) / offset with swap (deg)
     - at most 0.3 / 0.5
     - 0.36 / 0.03
     - 0.96 / 0.00
     - 0.69 / 0.04
     - 0.34 / 0.02
     - ripple miss, DR-30 open
   * - comp
     - trim half range / offset sigma (mV) / cover
     - at least 3.0 sigma
     - 26.3 / 13.4 / 1.96
     - 57.6 / 13.9 / 4.14
     - 42.0 / 14.0 / 3.00
     - 48.3 / 14.0 / 3.45
     - miss at ss, -40 C
   * - comp
     - seeds trimmed
     - 20 of 20
     - 16; seed 17 (39 mV) out of reach, bench stopped
     - 20
     - 20
     - 20
     - miss at ss, -40 C
   * - comp
     - largest residual after trim / half the largest step (mV)
     - residual at most half a step
     - 2.12 / 1.85
     - 4.88 / 4.14
     - 3.38 / 2.93
     - 4.63 / 3.47
     - miss at all four (tt 3.88 / 3.07)
   * - comp
     - transfer errors at +-0.2, 0.5 and 2 mV / decision at 15 mV (ps)
     - 0 / no target
     - 0 / 78
     - 0 / 46
     - 0 / 64
     - 0 / 24
     - pass
   * - vmon
     - threshold error lo / hi (mV), wrong window flags
     - corners within 0.93, 0
     - 0.15 / 0.15, 0
     - 0.34 / 0.15, 0
     - 0.15 / 0.15, 0
     - 0.93 / 0.24, 0
     - pass
   * - loop first edge
     - band, vctrl at 8 GHz on transistors (V), first fb after release (ns)
     - inside 0.15-0.50 V, fb present
     - 7, 0.241, 0.26
     - 3, 0.325, 0.11
     - 6, 0.286, 0.13
     - 4, 0.287, 0.22
     - pass

The vco's duty figure at ff with R and C at 1.2 was taken while the duty loop was still settling
(see below). The buffer's own duty from a 50 % input (47.1-48.2 %) is not judged alone, because the
buffer is sized to trim the mixer's long high time; the chain is judged by the mixer's duty at the
flops.

Misses
------

**Pump preset at ss, -40 C.** vctrl reaches vpre_mid within 5 mV 217 ns after the preset is selected
from 0 V (slower than the 32-cycle wait at ss_hot too, an open entry in ``doc/failures.rst``). The
logic's sequence (``rtl/qc_seq.sv`` as it stood at these runs) starts its first band-search window
200 ns after reset, after a bias wait of 38 reference cycles and two band settling waits of 6, so
the preset has about 170 ns once the bias is up (27 ns here). At 176 ns vctrl is still 6.9 mV low
and C1 77 mV low. The tail is vctrl following C1 through R1 behind the preset switch. At the ring's
relative gain of about 1.2 /V the error is about 0.8 % of frequency at the window's start and under
a quarter of a count averaged over the 64-cycle window, so the search is not thrown off, but the
5 mV criterion is missed.

**vco duty loop at ff with R and C at 1.2.** The bench's run ends at 3.7 ns at ff_cold, and here
the duty loop overshoots to 72-76 % and settles within 0.5 % only at 3.85 ns (the bench's deck at
0.15 V in every band, run to 8 ns), against 1.86 ns and a 62 % peak in the same 8 ns run at
ff_cold itself. The duty loop's resistors and capacitors all scale, so its time constants grow
1.44 times, and the bench prints an undecided settling time and measures duty on a tail that is
still moving. The block works; the bench's run length is the
bench owner's to set for the slowest loop.

**Mixer duty against code.** The duty of each output moves 0.27-0.32 % over the codes at three
crossings against 0.2 %, as at ss_hot (0.49 %, open in ``doc/failures.rst``). As there, the
rising and falling steps differ, by 9-13 % here (the rising step larger at ss, -40 C, the falling
step larger at both crossings with R and C at 0.8).

**Duty at the flops at ff.** The mixer and buffer chain gives 52.2 % at 3.25 GHz with R and C at
1.2, 2.2 % from 50 % before any mismatch, against 2.0 % for the divider, mixer and buffer together.
This is not the crossing's own: the same sweep at ff_cold, run here for comparison, gives 52.5 %
(``python3 benches/mixer.py --corner ff_cold --freqs 3.25 --no-glitch``, which also gives the step
of 1.32 deg and duty change of 0.16 % recorded in ``doc/blocks.rst``). The buffer alone lowers the
duty by 1.8 % here (48.2 % from a 50 % input), so the mixer's output sits near 54 %.

**Comparator trim at ss, -40 C.** The offset trim spans only +-26.3 mV (+-42.1 mV at ss_hot,
125 C), while the offset sigma stays at 13.4 mV, so the trim covers 1.96 sigma. Seed 17's offset
(39 mV) is beyond code 0, its residual lands at the edge of the bench's +-8 mV bracket and the bench
stops before printing its figures, so the range and sigma above come from its printed trip points
and the 17 seed offsets. The trim is made of MOS varactors between the trim bits and the
integration nodes, whose switched capacitance depends on the threshold, highest at ss and -40 C.
The cause was not traced further.

**Comparator residual.** At every crossing the largest residual after the successive approximation
exceeds half the largest trim step, so some seeds land one code from the nearest (at ff, 125 C,
0.665 V seed 14 keeps -4.88 mV where the next code gives +2.8 mV). The residuals lean negative,
which points at the half-step varactor switched by az. The corner shares it: the comp bench run
here at tt for comparison (``make bench BLOCK=comp CORNER=tt``, 4.55 CPU minutes) leaves 3.88 mV
against half of a 6.14 mV step, with the trim range (+-42.7 mV) and offset sigma (14.0 mV) of
``doc/blocks.rst``.

**Open items that the crossings repeat.** The ring's gain spread inside a band (2.67-3.12, DR-28),
the detector's ripple (0.34-0.96 deg, DR-30), /M's first edge one input edge after release (DR-29)
and the mixer step over 1.07 deg at ff (1.20-1.29 deg, within the 1.32 deg that DR-30 carries)
all stand as at the corners. The detector's ripple is largest with R and C at 0.8 (0.96 deg at
ff, 125 C and 0.69 deg at ss, 125 C), where the averager's poles sit highest.

Second run of qc_divm and qc_qdet
---------------------------------

qc_divm (first fb edge a full count after release, DR-29) and qc_qdet (third averaging pole,
DR-30) changed after the crossings above, so both benches were run again at the four crossings on
the circuits of commit 2f93d0e (``python3 -m qclk.bench divm|qdet --corner C --at ...`` with all four
values written out, schematic). Targets as above.

.. list-table::
   :header-rows: 1
   :widths: 9 21 14 11 11 11 11 12

   * - block
     - figure
     - target
     - ss, -40 C
     - ff, 125 C, 0.665 V
     - ss, R C 0.8
     - ff, R C 1.2
     - status
   * - divm
     - every M at 3.25, 4 and 6 GHz, M = 13 and 16 at 12 GHz
     - divides
     - yes
     - yes
     - yes
     - yes
     - pass
   * - divm
     - input edges from release to the first fb edge, M = 13 to 16
     - M (DR-29)
     - M
     - M
     - M
     - M
     - pass
   * - divm
     - delay at 3.25 GHz (ps)
     - no target
     - 39.8
     - 33.7
     - 46.1
     - 26.6
     - pass
   * - qdet
     - gain (mV/deg)
     - no target
     - 8.41
     - 8.18
     - 9.08
     - 8.50
     - pass
   * - qdet
     - settling to 0.5 mV after one count (ns)
     - at most 8
     - 4.63
     - 2.22
     - 2.53
     - 4.39
     - pass
   * - qdet
     - ripple (deg) / offset from the ripple (deg) / offset with swap (deg)
     - at most 0.3 / no target / 0.5
     - 0.05 / 0.02 / 0.05
     - 0.35 / 0.20 / 0.04
     - 0.29 / 0.16 / 0.08
     - 0.07 / 0.02 / 0.03
     - ripple miss at ff, 125 C, 0.665 V
   * - divm, qdet
     - CPU minutes of the run
     - 
     - 9.9, 13.8
     - 10.0, 14.0
     - 10.7, 13.0
     - 10.6, 12.8
     - 

The third pole cuts the ripple from 0.36-0.96 deg to 0.05-0.35 deg. At the fast, hot, low-supply
crossing it still reads 0.35 deg against 0.3 deg, and the offset it leaves after averaging is
0.20 deg, the same as DR-30's 0.205 deg at ff_cold. That miss is listed in signoff/pending
(crossing_qdet_ripple). The runs ran two at a time while other work shared the machine.

Notes
-----

The high preset sits 10 mV low at ss, 125 C with R and C at 0.8 (4.4 mV low at ss_hot, which the
slow, cold run gives as its 125 C end). The ladder's taps are ratios of like resistors, so the error
is not the resistors' own, and its cause was not traced. It narrows the usable window by 10 mV at
its top, where the range rows keep a wide margin (I/Q 5.85 GHz at the top of band 7 here).

The ring and buffer draw 3.17 mW at 8 GHz at ff with R and C at 1.2 (2.13 mW at ff_cold), because
the band capacitors scale with cscale and the ring needs more current for the same frequency. The
power row is set at tt only.

Not run
-------

The mixer bench costs 21.2 CPU minutes at the slow, cold crossing, so at the other three only its
code sweep ran, at one frequency and without the code-step run across the edge: 4 GHz at ss with
R and C at 0.8 (the smaller step and range), 3.25 GHz at both ff crossings (the larger step)
(``QCLK_AT=... python3 benches/mixer.py --corner C --freqs F --no-glitch``). The loop's first-edge
figures come from the loop bench's own preset and lock-voltage steps (``qclk.pll.preset`` and
``lock_voltage`` of ``benches/loop.py``, ring, /2 and /M on transistors), without its settling and
ten-cycle runs. The bands, power and loop benches were not run at the crossings, because they
judge rows at the corners and are not block benches, and the quad, duty and spur benches are not
built yet. Blocks changed after eab3d3c (qc_divm, qc_qdet
and the benches of vco, divm, qdet and comp were being changed while these runs were made) were not
run again then. qc_divm and qc_qdet were run again later (below). The vco and comp benches were not.

Cost
----

CPU minutes of each run (bench and its ngspice children, measured by ``/usr/bin/time``):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - bench
     - ss, -40 C
     - ff, 125 C, 0.665 V
     - ss, R C 0.8
     - ff, R C 1.2
   * - bias
     - 1.03
     - 0.95
     - 0.96
     - 0.84
   * - cp
     - 1.86
     - 1.79
     - 1.70
     - 1.94
   * - pfd
     - 0.99
     - 1.35
     - 1.27
     - 1.51
   * - div2
     - 1.40
     - 1.63
     - 1.83
     - 1.68
   * - divm
     - 2.91
     - 3.61
     - 3.05
     - 4.23
   * - vco
     - 6.15
     - 6.62
     - 7.33
     - 6.09
   * - mixer
     - 21.19 (whole)
     - 8.28 (sweep)
     - 6.80 (sweep)
     - 6.45 (sweep)
   * - obuf
     - 1.30
     - 1.10
     - 1.13
     - 1.23
   * - qdet
     - 6.04
     - 4.29
     - 5.03
     - 4.83
   * - comp
     - 6.88 (stopped at seed 17)
     - 5.67
     - 5.29
     - 3.67
   * - vmon
     - 0.81
     - 0.72
     - 0.78
     - 0.71
   * - loop first edge
     - 4.65
     - 5.02
     - 5.78
     - 4.38

The comparison runs at the corners took 8.23 CPU minutes (mixer sweep at ff_cold, 3.25 GHz), 4.55
(comp at tt), and 1.42 and 1.26 (the vco deck at 0.15 V run to 8 ns, at ff_cold and at ff with R
and C at 1.2). All runs together took about 192 CPU minutes, two at a time.
