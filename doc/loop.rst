Closed loop
===========

The loop testbench (``benches/loop.py``, signoff bench ``loop``, ``make loop CORNER=corner``) shows
that the phase-locked loop reaches and holds lock from the state in which the logic leaves it. A
whole loop on transistors would cost 58-117 CPU minutes a corner (the whole IP deck takes 30-34 ms a
time point), so the bench runs in the specification's two-run form: a settling run with the ring
and dividers as a behavioural oscillator, and ten reference cycles with every block on transistors.
``lock_ok`` is 1 when the settling run settles and the ten cycles show the right count and a
correction of the right sign both ways. The same bench compares the model with both runs.

The whole loop's cost is estimated from the ten cycles' own cost a time point. If the estimate fell
to 25 CPU minutes or below, the whole loop would be the required form, and the bench then fails
with that reason.

Release
-------

The logic leaves the loop with the PFD held in reset, vctrl tied to vpre_mid by the pump's preset
switch and /M held in reset, in the band that its search picked and with the pump code from its
table. It releases all three on one reference edge, a clock-to-q of its release flop after that
edge. The bench releases 50 ps after the reference edge, through drivers alike, within the kit
DFFHQNx1's clock-to-q at tt (47-65 ps for 5-20 ps of clock slew into 0.7-2.9 fF, from its Liberty
file).

qc_divm's reset holds its twisted ring in the state just after fb rises, so fb is high in reset and
its first rising edge comes on the M-th I edge after the release, as in a locked loop. The PFD arms
on a low input, so neither the release edge nor the high fb in reset gives it an edge. The first
edge then falls within one I period of the reference edge that follows the release.

.. list-table:: /M after its release (divm bench, schematic)
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - I edges from release to the first fb edge, M = 13 to 16, released in the high half, the low
       half and on the falling edge of I
     - M
     - M
     - M
   * - every M at 3.25, 4 and 6 GHz
     - divides
     - divides
     - divides
   * - /M delay, I to fb (ps), at the corner's temperature / at its other end
     - 34.4
     - 46.1 / 39.8
     - 26.6 / 30.7

Settling run
------------

The PFD, pump, filter and bias are transistors (``benches/loop_settle.sp``). An XSPICE sine
oscillator stands in for the ring and both dividers. Its frequency follows the chosen band's ring
curve over N, as the model bench measures it in the same run (one ramp, ten points from 0.10 to
0.55 V, a monotone cubic in ln f, tabulated every 5 mV), and a bench driver squares it. The sine
rises through mid-swing at t = 0, and the reference edge that releases the loop follows 20 ps
later. The sine's own edge at t = 0 falls inside the PFD's reset, so its first counted edge comes a
whole period later, as /M gives it.

The band and code are the logic's own. The ring deck gives every band's frequency at vpre_mid and
the chosen band's at vpre_lo and vpre_hi. ``model.search`` turns them into the counts of a 64-cycle
window, runs the logic's search on them, and ``model.pumpcode`` picks the code from the count
difference at the far preset. vctrl starts on vpre_mid from the operating point, through the preset
switch.

The run lasts 1.2 times the settling time that the model shows from the same start, plus ten
reference cycles. The transistors have settled at 0.95 to 1.03 times the model's time (tt 339.9
ns, and 367.9 ns with the former fixed 3 ps step, against 356.0 ns, ss_hot 535.9 against 564.0 ns,
ff_cold 175.9 against 184.0 ns), so the margin leaves 40 ns or more at every corner. The run has
settled when every later phase error lies within 5 ps of the mean of the last ten, the last ten lie
within 5 ps of each other, and that mean lies within 30 ps of zero. The settling time is counted
from the release.

The time step is at most 15 ps, and chgtol is lowered to 1e-16 so that the step follows the edges
of the bench drivers, whose 0.15 fF nodes hold less charge than the default chgtol. Over the first
100 ns at tt, every phase error with a 10 ps limit lies within 0.21 ps of a run at a fixed 1.5 ps
step, where the former fixed 3 ps step was 1.48 ps off. On the settling decks of the CI run of
f23e98d, a 15 ps limit puts every phase error within 0.26 ps of the 10 ps runs, with the same
settling time and 22 to 24 % fewer points at each corner. A 20 ps limit lost the time step at
ff_cold, and a 10 ps limit with the default chgtol lost it at tt.

Ten cycles
----------

Every block is a transistor (``benches/loop.sp``), with the serializer flops as their clock-pin
capacitance. vctrl starts at the voltage where the ring and dividers alone run at N f_ref, found on
``benches/loop_first.sp`` at the same time step by a step on the measured gain and a secant, to
1e-4 of frequency. The dividers and the PFD are released on the reference edge at 3 ns, after the
ring and its duty loop have settled.

The first fb edge follows the release by the time to the first I edge, up to one I period, then by
M - 1 I periods and /M's delay. The reference after the release is therefore advanced by one I
period (250 ps), so fb starts late whatever the I phase. fb then lags by at most 50 + 250 + 46 =
346 ps, with 46 ps the slowest /M delay (ss_hot at 125 C). At the sixth reference edge the reference
steps 400 ps late, which turns fb early from any start. The run is judged on 16 I and 16 Q edges in
every fb cycle, on the first error late and falling, and on the first error after the step early and
rising. The first count from the release is printed but not judged here, because the divm bench
judges it at a known release phase.

The ten cycles and the ring and dividers runs that set their vctrl use the same 2 ps step, so that
the two see the same ring. Ten-cycle runs of the same deck at tt at 2.5 ps and at 2 ps differ by at
most 0.8 ps in any phase error, and the 2.5 ps run cost 23 % less, but 2.5 ps lost the time step in
the ring and dividers deck at ff_cold (with either solver, and with chgtol at 1e-16), and 4 ps lost
it at tt. All three loop decks use the KLU solver and keep only the vectors they write. KLU puts
every I and Q edge of the first 4 ns of the ten cycles at tt within 0.001 ps of the default
solver's, at a third less CPU in that run. Over the whole ten cycles at tt a time point took 40.4 ms
against 51.1 ms before, both on a loaded machine.

Agreement with the model
------------------------

``benches/model.py``'s ``measure`` gives the model's parameters at the corner in the same run,
with the ring measured in the chosen band only. ``model.loop.Loop`` then runs from the start of
each transistor run, with the same band, code and starting vctrl, and is stepped on that run's own
reference edges. The I phase at the release is not a model parameter, so the model's PFD and /M are
released on the reference edge that puts the model's first fb edge on the transistors' first fb
edge, found by iteration. The first compared errors are then equal, and the figure judges the
response that follows.

.. list-table:: Compared runs
   :header-rows: 1
   :widths: 16 30 26 28

   * - run
     - model's start
     - compared cycles
     - the step
   * - settling run
     - vpre_mid preset held until the release, the logic's band and code
     - every reference edge from the release to the end of the run
     - the largest phase error of the transistor run: the initial phase error, carried on by the
       frequency error at vpre_mid
   * - ten cycles
     - the transistors' lock voltage, no preset
     - the ten reference edges, with the advance and the 400 ps step
     - the reference step, 400 ps

For each run the gap is the largest difference between the model's and the transistors' fb phase
error at the same reference edge, and every edge must pair in both. ``model_error_pct`` is the
larger of the two gaps, each as a percentage of its own step.

Results
-------

Schematic runs are on the kit's models in ngspice 45. Each figure comes from the loop bench in the
CI run of commit f665e01 (``signoff run``, fresh clone) at the corner of its column.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 28

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - run, source
   * - lock_ok
     - 1
     - 1
     - 1
     - both runs, schematic
   * - band, pump code
     - 6, 9
     - 7, 8
     - 2, 2
     - ring deck and ``model.search``, schematic
   * - window counts at vpre_mid / at the far preset
     - 69 / 59
     - 58 / 69
     - 62 / 81
     - ring deck, schematic
   * - vctrl at the release, vpre_mid through the preset (V)
     - 0.3236
     - 0.3065
     - 0.3401
     - settling run, schematic
   * - phase error at the first reference edge (ps)
     - -313.4
     - +381.0
     - +112.2
     - settling run, schematic
   * - largest phase error, the settling run's step (ps)
     - 700.6
     - 1056.0
     - 351.3
     - settling run, schematic
   * - settling time to 5 ps from the release (ns)
     - 339.9
     - 535.9
     - 175.9
     - settling run, schematic
   * - settling time to 5 ps from the release (ns)
     - 356.0
     - 564.0
     - 184.0
     - model from the same start
   * - length of the settling run (ns)
     - 471.3
     - 720.9
     - 264.9
     - 1.2 times the model's settling time and ten cycles
   * - mean / spread of the last ten phase errors (ps)
     - -3.84 / 0.44
     - -1.75 / 0.25
     - -2.44 / 0.54
     - settling run, schematic
   * - vctrl of the ten cycles (V); ring and dividers off N f_ref (%)
     - 0.2681; 0.0012
     - 0.3770; 0.0001
     - 0.3571; 0.0055
     - ring and dividers, schematic
   * - I edges from the release to the first fb edge
     - 16
     - 16
     - 15
     - ten cycles, schematic
   * - phase error, first and fifth edge, fb late (ps)
     - +130.7, +42.0
     - +281.4, +100.3
     - +88.4, +30.0
     - ten cycles, schematic
   * - phase error, first and fifth edge after the 400 ps step (ps)
     - -366.0, -29.7
     - -328.7, -78.0
     - -376.2, -50.3
     - ten cycles, schematic
   * - model gap, settling run (ps; % of its step)
     - 24.5; 3.50
     - 12.6; 1.20
     - 4.7; 1.33
     - model against schematic
   * - model gap, ten cycles (ps; % of 400 ps)
     - 10.1; 2.52
     - 16.9; 4.23
     - 9.1; 2.28
     - model against schematic
   * - model_error_pct (limit at most 20 %)
     - 3.50
     - 4.23
     - 2.28
     - model against schematic
   * - whole IP deck, cost a time point (ms); whole loop estimated (CPU minutes)
     - 40.7; 132
     - 37.7; 185
     - 42.8; 80
     - ten cycles

Costs
-----

.. list-table:: CPU minutes a corner (loop bench; former settings from ``signoff sim`` at tt, the rest from the CI run of f665e01, four benches at once on 8 cores)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - part
     - tt, former settings
     - tt
     - ss_hot
     - ff_cold
   * - ring deck, every band at vpre_mid and the chosen band at vpre_lo, vpre_hi
     - 0.54
     - 0.66
     - 0.76
     - 0.84
   * - model parameters (``measure``, chosen band only)
     - 0.61
     - 0.99
     - 1.05
     - 1.14
   * - settling run
     - 11.97
     - 5.54
     - 8.38
     - 3.59
   * - ring and dividers for the lock voltage (two or three runs)
     - 0.94
     - 1.41
     - 1.28
     - 0.84
   * - ten cycles
     - 18.61
     - 14.85
     - 13.75
     - 15.60
   * - whole bench, with the model runs and this process (``cpu_min``)
     - 32.90
     - 23.65
     - 25.44
     - 22.20

The former settings were a settling run of 1.5 times the model's settling time at a fixed 3 ps step
(194542 time points at tt) and the default solver with every vector kept. The settling run now takes
about 48,300 time points at tt with its 15 ps limit (62,777 at 10 ps). The ten cycles take most of the bench, because their 2 ps step is the
coarsest that the ring and dividers deck holds at ff_cold and the ten reference cycles are the
specification's. A clean-clone CI run listed 27.4, 38.9 and 32.6 CPU minutes at ff_cold, tt and ss_hot
with the former settings, and the run of f23e98d (10 ps limit) 26.7, 28.6 and 30.5.

The bench took 34-36 CPU minutes a corner before the two-run form. The ring deck has since become
cheaper, the separate cost run is gone because the ten cycles give their own cost a point, the lock
voltage starts from the settled vctrl, and the ten cycles end 0.3 ns after their tenth reference
edge.

Not run: the wire-load doubling (``--at cwire=0.3e-15``) and the specification's crossings of
corner and temperature were not run with this bench.

The power bench shares ``loop.sp`` and ``lock_voltage``. It averages the supply current over one
reference cycle from 0.5 ns after the release, with /M counting, and the average over the second
half of that window must lie within 1 % of the whole. Its runs release the loop at 1.5 ns, not at
the loop bench's 3 ns. It gave 1.736 mW at tt (second half +0.19 %, 5.03 CPU minutes, CI run of
f665e01) and 2.917 mW at ff_cold with cwire at 0.30 fF (second half -0.48 %, 5.49 CPU minutes,
``signoff sim``), schematic. The same tt deck run 4 ns further gave 1.737 mW over
the former window, one reference cycle from 0.5 ns after the first fb edge. The flops start with
their clocks and qn held low for the operating point, without which no operating point was found
at ff_cold with the doubled wire load.
