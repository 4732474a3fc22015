Design review
=============

The plan was reviewed three times before circuits were built on it: once as first written
(DR-1 to DR-12), once more from the specification and the plan alone (DR-13 to DR-17), and once on
the changed plan that the second round led to (DR-18 to DR-27). Each row keeps the failing case,
its severity, the fix or the reason for none, the test or run that covers it, and its status.
Status names the part that will carry a fix that is not built yet, and the row of signoff/pending
that keeps it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 18 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR-1
     - Zero at fc/4 and pole at 4 fc leave 50.6 deg with the sampling delay, and the closed-loop
       bandwidth reaches 30.3 MHz with 2 dB of peaking.
     - high
     - Crossover 10 MHz, zero at fc/5, pole at 7 fc (C1 about 35 C2).
     - model rows bandwidth_low, bandwidth_high, phase_margin with R and C swept apart
     - filter set from the measured ring gain; model rows pending (model)
   * - DR-2
     - A constant-gm pump current goes as 1/R^2, so Icp.R1 spreads 1/R and the loop gain spreads
       about 3.7:1 with coarse codes.
     - high
     - Unit current from a fraction of VDD over a replica of R1; code steps of at most 19 %; code
       from a per-band gain table.
     - cp bench: Icp.R1 at rscale 0.8, 1.0, 1.2
     - built (qc_bias, qc_cp)
   * - DR-3
     - The band search cannot fail, fights its own preset, and releases the PFD at a random phase.
     - high
     - Buffered presets, PFD held in rst during the search, one-edge release, neighbour and
       far-preset windows, lock timeout with one retry.
     - logic bench cases for each exit; lock_time row
     - presets and rst built; sequence pending (logic)
   * - DR-4
     - Locked at 125 C near a band edge and cooled to -40 C, vctrl leaves the window while the count
       still reports lock.
     - high
     - Band nearest the target at vpre_mid, drift reported by the bands bench, qc_vmon window
       flags, a centring path when drift is large (see DR-14).
     - model drift case with the logic
     - qc_vmon built; drift case pending (model, logic)
   * - DR-5
     - At 0.665 V and vctrl 0.55 V the up source has 115 mV of headroom, so up and down part by
       about 20 %.
     - high
     - Replica-biased pump with an error amplifier, long sources, window taken from the ss_hot
       headroom.
     - cp bench match against vctrl at the largest code; bands bench takes its window from it
     - built (qc_cp, bands bench)
   * - DR-6
     - The XOR average nulls the mean of rising and falling spacing, so a code-dependent duty
       leaves the rising spacing off.
     - high
     - Budget the I-Q duty difference at 0.4 %, mixer duty independent of code within 0.2 %.
     - quad bench reports rising and falling spacing; duty bench reports d_I - d_Q
     - mixer bench reports duty against code; quad and duty pending
   * - DR-7
     - A swap after the averagers cancels only the comparator; offsets eat the range; the mean
       rounds twice.
     - high
     - Swap at the detector's inputs, StrongARM offset trim, one rounding (superseded by DR-13).
     - quad bench under the seeds: untrimmed, per-pass and trimmed errors
     - swap and trim built (qc_qdet, qc_comp); quad pending
   * - DR-8
     - At ff_cold and N = 26 the trim range falls short of the untrimmed error.
     - high
     - Mixer delay from a replica of a ring stage, ring duty within 1.5 % at the /2 input.
     - quad bench at N = 26 and 32 at each corner
     - replica built (qc_mixer); quad pending
   * - DR-9
     - TRACK or HOLD during a pass freezes a biased code, and a clipped pass sets no flag.
     - medium
     - Passes only before ready, HOLD deferred while a pass runs, trim_error at 0 or 15.
     - logic bench cases
     - pending (logic)
   * - DR-10
     - A binary step 7 to 8 flips four bits on both mixers with 10-30 ps of skew, so one spacing
       can be off by 10.8 deg for a cycle.
     - high
     - Fifteen equal cells, code retimed in the mixer by its own clock (see DR-16).
     - mixer bench: step 7 to 8 swept across the clock edge, bits skewed
     - built (qc_mixer, mixer bench)
   * - DR-11
     - The duty bench leaves out the mixers, so a seed trimmed to code 0 or 15 reads 1.9 % where
       the flops see 3.1 %.
     - medium
     - Duty bench from the /2 through both mixers and buffers to the flops.
     - duty bench
     - pending (duty)
   * - DR-12
     - A 700-device loop deck at 1 ps for 0.4 us takes 30-70 min a corner.
     - high
     - Four flops an output, cost per time point measured first, the two-run form above the
       budget.
     - loop bench prints point_ms, full_loop_est_min and cpu_min; CI prints every bench's CPU
     - built; the whole deck costs 42-55 ms a point and the whole loop would take 88-98 CPU
       minutes, so the two-run form runs; the loop bench still takes about 36 CPU minutes a
       corner and CI about 200 in all, over the 25-minute and 150-minute budgets (loop bench,
       schematic, all three corners)

Second review
-------------

These cases were worked from the specification and the plan alone, with no simulation. Each held
for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 18 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR-13
     - With two counts of detector offset, calibration applies 8 and stores a half-difference of 2,
       but TRACK in one polarity integrates until the applied code is 10: 2.1 deg off on top of the
       budget, and the quad row judges the searched code, not TRACK.
     - high
     - Correct the offset ahead of the decision: the comparator's offset code is set so that both
       polarities cross at the same mixer code (rule of DR-22), TRACK keeps it, and the quad row is
       judged after TRACK settles.
     - quad bench under the seeds, judged after TRACK; logic bench case with a detector offset
     - not built yet (logic, quad)
   * - DR-14
     - Bands 18 % wide with 5 % overlap can leave the lock point 6 % off centre, so 5 % of drift
       after a cold lock takes vctrl out of the window while the half-band rule sees no need for
       centring.
     - high
     - Centring whenever the drift exceeds the margin measured from each band's switch point to
       the window end less one count (DR-24); the drift case starts from the worst-placed lock
       point in both directions.
     - bands bench margins; model drift case with the logic
     - not built yet (model, logic)
   * - DR-15
     - Mismatch alone gives 0.55 % sigma of I-Q duty difference, 2 deg either side for the rising
       and falling spacing at two sigma, which neither the XOR average nor the mixers can remove.
     - high
     - A duty trim in one output path, calibrated through the averagers and comparator before
       quadrature, with the corrections of DR-19 to DR-21.
     - duty and quad benches under the seeds
     - not built yet (duty, quad)
   * - DR-16
     - A binary step 7 to 8 sampled inside 20 ps of bit skew moves 7 or 8 cells for a cycle, and
       locked clocks repeat the unlucky phase at every such step.
     - high
     - Fifteen thermometer bits from the logic's flops, each retimed in the mixer, so one count
       changes one bit.
     - mixer bench: 7 to 8, 8 to 7 and 3 to 8 at six offsets across a period, bits skewed 20 ps
     - built; worst excursion 0.42 / 0.41 / 0.39 deg against steps of 1.00 / 0.88 / 1.20 deg at
       4 GHz at tt / ss_hot / ff_cold, within one step at every corner (mixer bench, schematic)
   * - DR-17
     - I-Q spacing equals the ring clock's high time, so 4 % of ring duty error is 7.2 deg and the
       trim stops short, while no bench measured ring duty.
     - high
     - Measure the ring duty at ck over bands, window and temperature, under the mismatch seeds,
       and drive the quad bench with the worst high and low duty of the corner.
     - vco bench (duty at ck); quad bench
     - ring duty built without mismatch: worst 0.47 % (vco bench, schematic, ss_hot); seeds and
       quad pending

Review of the changed plan
--------------------------

The plan changed after the second review (thermometer mixer codes, offset correction ahead of the
decision, a duty trim, a measured centring rule, ring duty under mismatch, an offset-linear pump
code, the loop bench's two-run form) and was reviewed again from the specification and the changed
plan alone, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 18 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR-18
     - A replica of one inverting ring stage gives the delayed copy the opposite polarity, so the
       two groups of cells fight and nothing is interpolated.
     - high
     - Both copies pass through the same number of inverting stages.
     - mixer bench step and range
     - built: two replica stages on each copy; step 1.00-1.14 deg at tt (mixer bench, schematic)
   * - DR-19
     - The duty trim calibrated at codes 8 and 7 is left behind when quadrature moves the code to
       2 or 13, where 0.5 % of mixer duty change per side gives 0.73 % of I-Q difference and
       3.07 deg in all.
     - medium
     - Hold each mixer's duty change over codes 0 to 15 to 0.1 %, or repeat the duty trim after
       the search.
     - mixer bench duty against code; duty bench at codes 0, 8, 15
     - mixer duty change 0.08 % (tt), 0.16 % (ff_cold), 0.49 % (ss_hot, open)
   * - DR-20
     - The duty comparison sends ck_i and ck_q through different gates and averagers, so their
       offsets stay, and an 8-code trim leaves 0.23 % of quantisation.
     - medium
     - A duty mode in qc_qdet that puts ck_i and ck_q on one averager each and exchanges them for a
       second decision; 4 bits where the step would exceed 0.25 %.
     - duty bench under the seeds with an averager offset over 3 mV
     - not built yet (duty)
   * - DR-21
     - A trim that moves one edge of ck_q moves its mean delay by up to 2.9 deg, which the
       quadrature range must then absorb.
     - low
     - Move both edges by equal and opposite amounts; an identical trim cell at its reset code in
       the I buffer.
     - quad bench at the lowest and highest duty codes
     - not built yet (duty, quad)
   * - DR-22
     - With a 4 mV offset step no offset code may give equal crossings in both polarities, so a
       search for equality never ends or flags a good part.
     - medium
     - Keep the offset code where the sign of (normal minus swapped crossing) changes, or the
       midpoint of the two flip codes at the normal crossing; trim_error at 0 or 15 with no change.
     - logic bench case with a code within half a step of quadrature
     - not built yet (logic)
   * - DR-23
     - The changed sequence needs about 39 decisions, 3.9 us, 1.25 million time points for the
       quad bench.
     - medium
     - Midpoint search and chopped duty trim (22 decisions); one quad run for each N and duty.
     - CI prints each run's CPU
     - not built yet (quad); cost now measured at 66 ms a point for the whole deck (loop bench)
   * - DR-24
     - The centring margin assumes vpre_mid sits at every band's centre; with 1.67:1 of gain
       across a band the lock point can sit outside the window with no drift at all.
     - medium
     - Compute the margin from measured band frequencies at the window ends and the switch points,
       less one count, at each temperature.
     - bands bench prints each pair's margin; model drift case from the worst
     - not built yet (bands margins, model)
   * - DR-25
     - Ten cycles started exactly in lock have nothing to correct, and the integral path moves
       vctrl less than the solver's tolerance.
     - low
     - Start the ten cycles with fb 20 ps late and step the reference mid-run so that fb turns
       early; judge the fb edge against the reference both ways.
     - loop bench, transistor part
     - built (loop bench)
   * - DR-26
     - A 27-minute whole loop keeps the single-run form against a 25-minute longest-run budget.
     - low
     - Switch to the two-run form above 25 CPU minutes.
     - loop bench prints full_loop_est_min and form
     - built (loop bench)
   * - DR-27
     - 10 mV of threshold mismatch in a replica's starving devices gives about 9 % sigma of step,
       so a seed 2.8 sigma low leaves a range of 6 deg.
     - low
     - Several parallel starving devices in each replica, biased well above threshold.
     - quad bench prints the step for every seed
     - open: the replica is a 1/32 copy of the ring stage; seeds not run (quad)

Review of the first loop
------------------------

After the loop locked on transistors, the landed blocks, benches and documents were read again with
the loop numbers recomputed by a linear sweep (open loop with the half-period sampling delay, R and
C apart by 20 %).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 18 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR-28
     - The ring's relative gain varies 2.35:1 across the window inside one band at tt, while the
       10-25 MHz window allows only 2.14:1 of loop gain with R and C apart. Code 8 gives
       10.1-28.2 MHz over the lock points that band choice and drift reach.
     - high
     - Show the spread with the model's sweep first, then fix the design at its cause: keep the
       lock point in a narrower part of the window, linearise the starving input, or make the pump
       current track the ring.
     - model rows bandwidth_low and bandwidth_high over those lock points with the logic's own
       code rule; vco bench prints the gain spread
     - open: shown by the model bench at every corner (bandwidth 7.07-45.21 MHz, phase margin
       43.00-52.86 deg, loop gain spread 4.8-7.5:1; model) and by the vco bench (gain spread
       5.2:1 at tt, 78:1 at ss_hot, 6.2:1 at ff_cold; schematic); three attempts in
       doc/failures.rst; pending (bandwidth rows, ring_gain, centring)
   * - DR-29
     - The logic releases /M a flop delay after a reference edge and /M's first edge follows
       0.2-0.45 ns later, so the PFD holds DN for most of a period and acquisition starts 3.7 ns
       off; the loop bench hid it by placing the reference against a measured fb edge.
     - medium-high
     - /M's first output a full count after its release; the settling run starts from the logic's
       release timing.
     - divm bench prints the first count; settling run from the release; model lock time from
       reset with the logic's sequence
     - built: qc_divm gives its first fb edge on the M-th I edge after the release at every M,
       released in either half of the I cycle (divm bench at tt, ss_hot, ff_cold, schematic); the
       settling run and the ten cycles start from the logic's release, and the first fb edge comes
       after 16 I edges at every corner (loop bench, CI run); lock time from reset with the RTL's
       own sequence 2.236 us at every corner (model bench, CI run)
   * - DR-30
     - The detector's ripple at 2 f_IQ is sampled at the same phase by a comparator clocked from
       the reference, so it stays as an offset of up to 0.575 deg that the swap does not cancel.
     - medium-high
     - A third averaging pole, or a decision every second reference cycle, and TRACK hysteresis
       against the largest step (1.32 deg at ff_cold, 3.25 GHz).
     - qdet bench at ff_cold, 3.25 GHz, comparator at 250 MHz locked to the clocks, swap 0 and 1,
       eight reference phases
     - built: third averaging pole and 3-fin XOR gates in qc_qdet; worst ripple offset at the
       comparator's decisions 0.205 deg at ff_cold (0.354 deg peak to peak), 0.061 deg at tt,
       0.022 deg at ss_hot, against 0.3 deg of the quadrature budget (0.595 deg and 1.08 deg peak
       to peak at ff_cold with the two-pole averager); settling after one count 2.15-4.75 ns,
       inside the 8 ns the logic leaves between a code change and the decision it uses (qdet
       bench, ``python3 benches/qdet.py --corner C``, schematic); the logic's TRACK dead band is
       one offset code each way, 1.28 deg wide at tt figures, narrower than the 1.32 deg step at
       ff_cold, so TRACK can alternate there unless the hysteresis register is set to 2
   * - DR-31
     - The quadrature deck costs 26-44 ms a point, so a whole calibration is 48-132 CPU minutes a
       seed, corner and N.
     - high
     - Each decision a short transient from a settled state at its code, the transistor comparator
       choosing each decision, the bench stepping the logic's own sequence; few seeds in CI and
       64 in ``make mc``.
     - quad bench prints its cost per point and CPU minutes per seed
     - open: quad bench not built; the rule stands in its signoff/pending row
   * - DR-32
     - CI already used 144-199 CPU minutes before the model, logic, quadrature, duty, spur and flow
       benches and the fault reruns, against about 220 on a 2-core machine in 120 minutes.
     - high
     - At most 200 CPU minutes with fault reruns and no bench over 40 a corner: band points from
       ring-only decks, one script for the model and loop benches, faults aimed at short benches.
     - CI prints each bench's CPU minutes and the sum; the README records the last whole run
     - built: CI prints each bench's CPU minutes and their sum; the last whole run took 104.9 CPU
       minutes with the fault reruns (bands 8.3 over nine runs, loop 19.1-24.1 a corner, model
       3.0-3.7 a corner, power 6.3, logic 0.8, fault reruns 14.2), about 35 minutes of wall time on
       8 cores
   * - DR-33
     - qc_vmon's two clocked comparators kick vctrl at 250 MHz, an estimated -44 dBc, more than the
       pump's mismatch and leakage, and the planned spur bench leaves the monitor out.
     - medium
     - The spur bench clocks the monitor.
     - spur bench with qc_vmon clocked, at both temperature ends
     - open: spur bench not built; the rule stands in its signoff/pending row

Review of the proposed centring change
--------------------------------------

The model and the bands and vco benches showed that the bandwidth rows miss at every corner and
that a lock made at one temperature end leaves the control window before the other end (DR-14,
DR-28). A change was then proposed: a gm-C integrator (qc_cent) driving a second starving device in
the ring's tail, holding vctrl at vpre_mid after lock, with the pump code chosen for the gain at
vpre_mid from two count windows at vpre_lo and vpre_hi. It was reviewed from the specification, its
limits, the plan and the change alone, with hand calculations and no circuit simulation, before
anything was built. The findings below stand against that change, so it is revised before it is
built.

.. list-table::
   :header-rows: 1
   :widths: 6 38 7 22 17 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR-34
     - Pump code after centring, with calibration at 25 C and operation at 125 C. The code is the centred secant times a shape factor taken at tt, and it is not updated once centring starts. At a fixed temperature the count stays true, because the vcen share cancels in c_hi - c_lo and the PLL holds the total tail current at lock. Over temperature it does not stay true, because centring returns vctrl to vpre_mid while the ring's curve moves under it. On the fitted curve slid by the plan's drift, the tt shape factor is wrong by 1.38:1 to 1.61:1 at the temperature ends, and the loop gain with the code fixed spans 1.45:1 to 2.0:1 (hand calculation). Three terms are independent of that assumption (hand calculation). The code table's 19 % steps give 1.19:1. Count quantisation gives 1.14:1, because c_hi - c_lo is only 27 to 30 counts and each window is good to one count. The integrator's input offset is 14 mV sigma from 10 mV a device, and at -42 mV the gain falls from 1.8 to 1.42 /V by linear interpolation of the plan's figures, which gives 1.27:1. These three take 1.72:1 of the 2.14:1, and the plan's own mid-window spread of 1.4 to 1.9 /V brings the total to 2.34:1. Worst case found is loop gain 0.36 of design (calibration at 25 C, 125 C, offset -42 mV), which gives a closed-loop bandwidth of 5.5 to 6.6 MHz and a phase margin of 49 deg (48 deg with the centring zero at 100 kHz) against 10 MHz and 50 deg. Without the offset the same case gives 0.61 of design and 9.1 to 10.1 MHz.
     - high
     - Drop the tt shape factor. Measure the gain on a narrow secant about the centring point (about +-50 mV) with a resolution under 2 %, for example by counting I (N/2 counts for each fb count) or by longer windows inside the lock-time budget. Centre where the ring's gain peaks rather than at vpre_mid, so that offset and drift act only in second order, or let vcen scale the vctrl devices' share together with the total tail current. Size the integrator's input pair for an offset under 10 mV at 3 sigma.
     - vco bench with g at vctrl = vpre_mid and vcen at its centred value, every band, -40, 25 and 125 C, each corner. Model sweep over calibration temperature, operating temperature, integrator offset seeds, N, bands and R, C +-20 %, with the logic's own code. logic bench case that calibrates at one temperature end and ramps to the other.
     - open: the change is not built
   * - DR-35
     - Lock time after the lo and hi windows. vctrl is forced to vpre_lo, then to vpre_hi, and C1 follows through R1 with R1.C1 = 80 ns at tt and 115 ns at ss_hot (zero at fc/5, R and C +20 %). At ss_hot C1 ends the hi window 0.143 V above vpre_mid, and the 0.13 us settle (1.1 time constants) leaves 46 mV at release, which is 8 % of frequency at 1.8 /V instead of the band residual that the acquisition figure assumes (hand calculation). The plan's items (0.15, 0.82, 0.27, 0.54, 0.13 and 0.42 us) add to 2.33 us, not 2.5 us. Acquisition with lock detect also falls from 0.75 us in the architecture to 0.42 us, and no reason is given. Recomputed at ss_hot with a settle to 5 mV (0.39 us), lock takes 2.58 us with the plan's acquisition figure and 2.91 us with the architecture's, and 3.10 us with a settle to 1 mV (hand calculation). The retry on the adjacent band then adds a timeout and a second acquisition.
     - high
     - Keep C1 at vpre_mid while vctrl is preset to vpre_lo and vpre_hi. Precharge C1's top plate through its own switch and open it on the release edge, so that no settle is needed. Otherwise budget the settle at 4 time constants at ss_hot (0.46 us). Restate every lock-time item from the model at each corner.
     - model lock_time at ss_hot and ff_cold with R and C at both ends and the worst N, with the lo and hi windows in the logic's sequence. logic bench check that vctrl and C1 are within 5 mV of vpre_mid at PFD release.
     - open: the change is not built
   * - DR-36
     - Centring range in the plan's own drift case. Lock is made at -40 C near a band's switch point, and at 125 C the ring needs vctrl 0.567 V. With centring, vcen must supply that band's f(0.567 V)/f(0.323 V). Up to vpre_hi alone this is 25 % by the trapezoid rule on the plan's figures (1.8 /V at mid, 0.77 /V at the top), and the fitted curve gives 31 % to vpre_hi and 36 % to 0.567 V (hand calculation). vcen is sized for about +-20 %. In general the need is the drift plus half a band step, and half a band step is 5.8 % for a 2.2x span in seven equal steps (hand calculation). vcen saturates and vctrl settles about 64 mV above vpre_mid on the fitted curve, or 110 mV with a 3 sigma offset. That is outside the lock points the model sweep takes (vpre_mid plus the residual). qc_vmon watches vctrl against vpre_lo and vpre_hi only, so nothing reports the saturation.
     - medium
     - Size the vcen device for drift plus half the largest band step plus the integrator offset at every corner. Its share at the reset level must also cover the downward need. Add a status flag for vcen near either end of its range, and have the model sweep take the saturated lock point.
     - bands bench with vctrl at vpre_mid and vcen at both range ends, every band, -40 and 125 C, each corner, compared with the lock points of the drift case. Model drift case in both directions (lock at -40 C near a switch point and ramp to 125 C, and the reverse) at every N, reporting vcen and vctrl at the end.
     - open: the change is not built
   * - DR-37
     - Mixer step under centring. The mixers' delayed copy is biased from vctrl as a replica of a ring stage (DR-8), and it does not see vcen. With centring, vctrl stays at vpre_mid while vcen carries the correction, so the replica's delay no longer tracks the period. The error equals the centring correction, which is up to +-20 % by the plan's figure. Take ff_cold at 3.25 GHz, calibrated at -40 C on a band that runs 5.8 % slow at vpre_mid. The step grows from 1.32 to 1.40 deg, above the hysteresis set against 1.32 deg (DR-30), so TRACK can toggle between two codes. At -20 % the trim range shrinks from +-8 to +-6.4 deg against an untrimmed +-6 deg. At +20 % the one-count term of the quadrature residual becomes 1.28 deg and the residual 2.80 deg against 3 deg (hand calculation on the architecture's budget). Quadrature calibration also runs while vcen is still slewing after en rises (at least 1.6 us time constant against a 0.8 us calibration), so the code is found on a moving step.
     - medium
     - Give qc_mixer a vcen port and place the same vcen device in its replica tail, at the same ratio to the vctrl devices as in the ring.
     - quad bench with vcen at its reset level, at both range ends and at the centred value, at both temperature ends, N = 26 and 32, with the step measured per count. duty bench at the same vcen values. logic bench case in TRACK after a band residual of +-6 %, asserting that the code does not toggle.
     - open: the change is not built
   * - DR-38
     - vcen at reset release and at relock. C_cen is 24 pF at ss_hot and starts at 0 V, and the band search's first window follows the 0.15 us bias settle. With the plan's average vcen gain (+-20 % over 0.15 to 0.55 V, about 1 /V), one count (1.56 %) equals 15.6 mV of vcen. To be within that in 0.15 us, vcen needs a time constant under 50 ns. The switch and the vpre_mid buffer together must then stay under 2.1 kohm, and the buffer that also presets vctrl must deliver 7.8 pC (52 uA on average) (hand calculation). On relock vcen starts up to 0.23 V away. The plan names only a transistor switch and no wait, so the search can choose a band on a wrong count. The lock point then sits off mid or outside the window, which costs a retry and lock time.
     - medium
     - Size the reset switch and the vpre_mid buffer for these figures at ss_hot, or give C_cen its own precharge. Add a wait after en falls (or a comparator on vcen against vpre_mid) before the first window, and carry it in the lock-time budget.
     - qc_cent bench with en low from vcen at 0 V and at 0.55 V, at ss_hot and ff_cold, measuring the time to within 15 mV of vpre_mid. logic bench relock case with vcen starting at a range end.
     - open: the change is not built
   * - DR-39
     - en in BYPASS. The plan keeps en high in TRACK and HOLD and does not say what it does in BYPASS. Suppose en follows the mode, and BYPASS is written after a lock at -40 C and a warm-up to 125 C. vcen then returns to its reset level, and the ring needs vctrl 0.567 V (the plan's figure), above vpre_hi. Lock is lost in a mode that should only park the mixers.
     - medium
     - en falls only on reset, power-down and loss of lock. Mode writes never change it.
     - logic bench case that locks cold on the model, ramps to 125 C and steps through TRACK, BYPASS, HOLD and TRACK, asserting en high, vcen continuous and no loss of lock.
     - open: the change is not built
   * - DR-40
     - Integrator noise. The plan says that C_cen filters the integrator's noise above its unity-gain frequency. With the PLL closed, the transfer from the integrator's input noise to ring timing is flat instead. It is 1.36 ps/mV from about 200 kHz to 1 MHz, falls to 0.14 ps/mV at 10 kHz, and rolls off only above the loop zero (hand calculation with 100 kHz unity gain, 1.8 /V, 10 MHz crossover and 2 MHz zero). It scales with the unity-gain frequency. An input flicker of 6.1 uV/rtHz at 1 kHz adds 0.5 ps rms over 10 kHz to 100 MHz (hand calculation). The room left is 2.86 ps RSS to the 4 ps row and 1.08 ps to the 3 ps stretch row, counted from the architecture's 2.8 ps. The model injects ring and pump noise only, so model.rj_ps would leave this source out. The vcen device's own flicker is counted only if the ring's noise bench biases it at the vcen values that occur in use.
     - low
     - Run qc_cent .noise at each corner, inject its input-referred noise at vcen in the model, and add a line for it to the jitter budget. Run the ring's .noise and impulse sensitivity with vcen at both range ends.
     - qc_cent .noise at tt, ss_hot and ff_cold. model.rj_ps at the worst corner with the unity-gain frequency at its largest.
     - open: the change is not built
   * - DR-41
     - CI time. The plan gives no CPU figure for the new block bench or for the changed model and benches. The coverage that DR-34, DR-36 and DR-37 need adds 32 ring transients a corner to the bands bench (8 bands, 2 vcen ends, 2 temperature ends), on top of its 48 (8 bands, 2 window ends, 3 temperatures). The gain points at vpre_mid come in addition, so that bench grows by two thirds or more (hand count). The plan gives no cost per time point, so the minutes cannot be computed from it. The loop deck also has to carry qc_cent on transistors, because the specification allows no ideal source between the IP's analog blocks.
     - low
     - Measure the cost of each changed bench at ss_hot before landing, and restate the CI line against 200 CPU minutes in all and 40 a corner. In the loop deck, preset vcen at its centred value from the vco bench by an initial condition, with en high.
     - CI timing log of every bench at each corner. loop at ss_hot with qc_cent on transistors.
     - open: the change is not built

Several checks found no fault, all of them hand calculations. With the centring zero at 100 kHz the phase margin at the low-gain edge of the sweep falls from 57.7 to 56.9 deg. It falls to 55.7 deg at 250 kHz and to 50.0 deg at 1 MHz, and the allowed gain spread stays at 2.14:1 to 2.17:1. The 100 kHz bound must therefore hold at every corner and at every vcen value. With en high the open loop is of type 3 and its phase crosses -180 deg near 450 kHz with 40 dB of gain in hand. It would take a loss of loop gain of that size to destabilise it, and en falls on loss of lock. The centring loop seen through the closed PLL is a single integrator with almost 90 deg of margin. The centring lags a temperature ramp by the vctrl drift rate over its unity-gain frequency. At 0.12 V over 165 C and 100 kHz, any ramp slower than 165 C in 38 us keeps that lag under 5 mV, so temperature drift at physical rates is tracked. Note that the plan bounds the centring bandwidth from above only and names no ramp rate for the model's residual.

Three items were not checked. The headroom of qc_cent and of the 0.15 to 0.55 V vcen range at ss_hot and ff_cold needs device thresholds that the documents read do not give. The same holds for the vcen device's downward reach, which is its share of tail current at the reset level. Power and the reference spur were not recomputed beyond noting that the change adds no switching at the reference rate.

Status of earlier findings after the logic and the model
--------------------------------------------------------

The logic, the logic bench and the model bench close or narrow several earlier findings. The rows
above keep their first status; the present one is below. Logic figures come from
``python3 benches/logic.py`` on ``model/figures/tt.toml`` (model on schematic block figures, 15
cases, no failure).

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - id
     - status
   * - DR-3
     - Built in the logic: PFD held in rst through the search, mid preset, neighbour and far-preset
       windows, one-edge release of PFD, preset and /M, 256-cycle lock timeout with one retry on the
       other band of the pair, then cal_error. Cases no_band_reaches_slow, no_band_reaches_fast
       (cal_error at band 7 and band 0, no lock or ready at any cycle) and lock_timeout_retry (lock
       on the neighbour at 3.388 us) pass. Lock time 2.236 us at M = 13 to 16 with the tt and the
       ss_hot figures (benches/logic.lock_time); ff_cold not run by the logic.
   * - DR-4
     - Built in the logic: lo or hi held for 8 cycles drops lock at once, and a window with lo or
       hi in it is never a good one. Drift cases: lock claimed for at most 12 cycles with vctrl
       outside the window (checked).
   * - DR-9
     - Built: HOLD waits for the running calibration and holds the calibrated centre; trim_error
       when a pass or an offset search ends at 0 or 15, or TRACK would pass them. Cases
       hold_during_pass and trim_range_end pass.
   * - DR-13
     - Built in the logic: the offset code kept for TRACK is the midpoint of the flip codes of both
       polarities at the centre code. Case detector_offset (two counts): the normal pass alone
       would leave -2.40 deg, TRACK ends at -0.40 deg. The quad bench's judgement after TRACK is
       not the logic's.
   * - DR-14
     - Drift cases run from the worst-placed switch point among bands 2 to 6 (the bands with
       curves at -40 and 125 C). Hot to cold holds lock (vctrl 0.271 to 0.207 V, band 6). Cold to
       hot does not: vctrl would need 0.567 V at 125 C on band 5, above vpre_hi (0.498 V), so lock
       is dropped and regained by a new search. Open for the centring path, since built (see the
       review of the centring change, second form, below).
   * - DR-16
     - Built: ti1..ti15 and tq1..tq15 leave flops; the logic bench checks every cycle that both
       are thermometer codes with tq the complement of ti.
   * - DR-22
     - Built: the offset search at the centre always ends in 8 decisions; case half_step
       (quadrature 0.45 of a step above a code, comparator offset half an offset code from any
       cancelling code) ends with no trim_error on codes 8 and 9, 0.45 deg.
   * - DR-29
     - The logic releases PFD, preset and /M on one reference edge after 32 cycles of /M held at
       vpre_mid; the lock detector's first window opens 4 cycles after the release.
   * - DR-30
     - Built: each decision uses the comparator's result from the second reference edge after the
       codes change, three cycles a decision. The logic bench draws a decision at random whenever
       the codes changed in the two cycles before the comparator's edge; a copy with a one-cycle
       wait failed all four quadrature cases tried (start_n26, start_n32, detector_offset,
       half_step). TRACK dead band one offset code each way by default (1.28 deg wide at the tt
       figures): at ff_cold and 3.25 GHz the 1.32 deg step is wider, so TRACK can move between the
       two codes either side of quadrature; a hysteresis of 2 (register) stops that.
   * - DR-14 (bands)
     - The ring drifts 17.4-21.3 % at fixed band and vctrl over -40 to 125 C against lock margins of
       0.23-6.75 %, so a lock made at one temperature end leaves the window before the other at
       every corner (vco bench: drift_margin_min_pct -2.13, -7.60, -2.87 % at tt, ss_hot, ff_cold;
       centring_needed 1; schematic). The centring path is needed. It was built in its second form
       (DR-42 to DR-49, below).
   * - DR-24
     - Built: the bands bench prints every band's switch-point margin from the measured window ends
       and the points at vpre_mid, less one count, at its temperature. margin_min_pct at -40, 25,
       125 C: tt 8.34, 8.99, 4.33 %; ss_hot 0.33, 1.79, 1.16 %; ff_cold 7.89, 11.79, 6.80 %
       (bands, schematic).

Review of the centring change, second form
------------------------------------------

The first form's findings (DR-34 to DR-41) led to a second form of the change. It keeps the centring
point at vpre_mid, because with the integrator's offset that point gives the smallest gain spread
over temperature (the ring's df/dvctrl is free of temperature near 0.25 V but rises steeply there,
model curves at tt, ss_hot and ff_cold at -40, 25 and 125 C). It adds no count window and keeps the
pump-code rule as built, so the bandwidth rows stay open with the model's figures. It resets vcen to
the buffered vpre_mid through a transmission gate while en is low, puts a copy of the vctrl devices
on vcen in the ring's tail and in both mixer replicas at 1/32, and has the logic raise en (cen_en)
when lock is first declared and drop it only on reset, power-down and loss of lock. The second form
was reviewed from the specification, its limits, the architecture and the changed plan alone, with
hand calculations and no circuit simulation, before anything was built. Status gives what the build
then did about each finding.

.. list-table:: Findings
   :header-rows: 1
   :widths: 7 43 8 24 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-42
     - Phase margin with the centring offset. The plan gives a loop-gain spread of 3.9 to 4.2:1 with a
       ±45 mV centring offset (plan) and lists only the bandwidth rows. If the table factor holds the
       least bandwidth at 10 MHz, the top of a 4.2:1 spread is 2.77 times nominal gain with a margin
       of 42.3° and a bandwidth of 56.7 MHz, and 3.9:1 gives 44.5° (hand). Scaled from the plan's own
       50.0° at 3.58:1, the top gain rises 17 % and the margin falls to about 47° (hand). The
       centring integrator removes another 0.1° there (hand). The phase margin row (at least 50°,
       limits) therefore fails at the highest-gain band, N and passive setting, and the plan does
       not list it.
     - high
     - Set the table factor by the margin, so that the highest loop gain stays at or below 2.1 times
       nominal (hand), and list bandwidth_low as unmet with its figure (7.5 MHz at 4.2:1 and 8.1 MHz
       at 3.9:1, hand). The rows can only close when the whole spread is under 2.15:1 (hand). With
       the plan's 1.62:1 gain spread and a 1.19:1 code step, the next gain measurement must then be
       good to ±5 % (hand).
     - make model with the centring integrator in the open loop, printing model.pm_min_deg per lock
       point. signoff run on the models configuration shows phase_margin met and bandwidth_low
       printed as unmet with its best figure.
   * - DR-43
     - Loop at the uncentred lock point. Centring is off until lock (plan), so the loop acquires and
       is declared locked wherever band choice leaves vctrl, up to half a band step (5 to 15 %,
       plan) plus one count from vpre_mid. It stays there until the centring settles, which takes
       27 µs at the plan's 30 kHz bound and longer at slower corners (hand). It also sits away from
       vpre_mid whenever vcen is at an end of its swing. The pump code is now set for vpre_mid, yet
       the sweep takes only vpre_mid and ±3σ of the offset. Over every lock point that band choice
       and drift reach, the plan gives 4.8 to 7.5:1, and with the least bandwidth held at 10 MHz this
       gives 38° at 4.8:1 and 22° at 7.5:1 (hand). No table factor holds 50° at both ends of a spread
       above 5.5:1 (hand).
     - high
     - Add to the sweep the lock points that band choice leaves (half the largest step plus one
       count on each side of vpre_mid, centring off) and the lock points with vcen at either end of
       its swing, and choose the table factor over all of them. If 50° cannot hold there, keep the
       as-built code for the lock point until the centring has settled, timed by a counter in the
       sequencer, and then apply the vpre_mid code.
     - make model prints the margin and bandwidth at each of these lock points. The logic bench cold
       start case checks the code change after the settling count.
   * - DR-44
     - Centring offset and the choice of vpre_mid. Under the specification's mismatch model (10 mV
       sigma per device, whatever its size) the integrator's offset comes from the input pair and
       the pmos mirror alike. That is about 20 mV sigma and 60 mV at 3σ (hand, similar gm/I in both
       pairs), against the plan's ±45 mV. The plan's 1.62:1 is for ±45 mV about 0.31 V, although
       vpre_mid runs to 0.340 V (plan). A ±60 mV window about 0.31 V reaches down to 0.25 V, the
       same low end as the plan's 0.29 V case at 2.03:1, so the gain spread is about 2:1
       (extrapolated from the plan's figures). With the 1.19:1 code step this is 2.4:1, above the
       2.15:1 that the bandwidth rows allow (hand), so no gain measurement can close them. The
       offset's share of the reach need also grows from about 8 % to about 11 % (hand, scaled).
     - high
     - Chop the integrator's input pair and load at a low division of the reference, or give it an
       offset trim that the sequencer sets with en low. Budget the offset from the cent bench's
       fixed seeds, and recompute the gain spread at each corner's own vpre_mid.
     - cent bench prints the offset over the fixed seeds at each corner. make model sweeps ±3σ of
       that offset and prints the spread per band. The bands bench prints the reach need with the
       new offset.
   * - DR-45
     - Downward reach at ss_hot (0.665 V, 125 °C) with vpre_mid at 0.306 V. A five-transistor
       integrator with an nmos pair at that common mode needs about 4kT/q (137 mV at 125 °C) across
       its tail and across the input device, so vcen stops following below about 0.27 V (hand, pair
       Vgs of 0.17 V assumed). Pulling the ring down by 36 % needs vcen at 0.19 to 0.25 V (hand, copy
       share 0.45 to 0.6 of the tail). The vco bench prints the reach over a forced 0.1 to 0.6 V and
       so overstates it. The need also leaves out the band window's count quantum (1/64, 1.6 %), and
       nothing flags vcen at an end, so a lost reach shows only as a bandwidth change.
     - medium
     - Use an integrator whose output reaches 0.15 V at ss_hot, for example a symmetrical OTA with a
       push-pull mirror output. Take the reach over the swing in which the cent bench measures a DC
       gain of at least 100, and add one count to the need. Flag vcen at its ends with a second
       qc_vmon on vcen, read in the status register.
     - cent bench at ss_hot and ff_cold prints the usable swing. The vco bench prints reach against
       need over that swing at every corner, at N = 26 in band 0 and N = 32 in band 7 as well. A
       logic bench case with vcen held at an end checks the flag.
   * - DR-46
     - The model's centring path at the ends of its reach. The model's ring adds S_cen (vcen -
       vpre_mid) with S_cen measured at vpre_mid (plan). Over a ±36 % reach the copy's current is far
       from linear. At the lower end S_cen falls to 0.24 to 0.50 of its value at vpre_mid and the
       needed excursion is 1.4 to 1.7 times the linear figure. At the upper end S_cen is 1.4 to 1.6
       times higher (hand). The drift cases are the only runs that show lock held from -40 to 125 °C
       with centring on, and with a linear S_cen they misplace vcen, miss its end of swing and
       misstate the centring's speed.
     - medium
     - Fit the model's ring to a table of frequency over vctrl and vcen for each band and temperature
       end, taken from the vco bench's reach points, and take the centring gain from that table at
       the present vcen.
     - make model prints the model's vcen at the end of both drift ramps beside the vco bench's
       value for the same frequency, within 10 mV. The logic bench drift cases are run again.
   * - DR-47
     - Resetting vcen on relock and at power-up. Reaching 5 mV in 100 ns from 0.6 V with C_cen at
       12 pF (cscale 1.2) needs a transmission gate under 2.0 kΩ at mid-rail at ss_hot, where each
       device has only about 0.33 V of gate drive (hand). The buffered vpre_mid must then supply
       144 µA at the first instant (hand), at the same time as it presets vctrl for the band search.
       The 32-cycle wait is 128 ns, which leaves 28 ns over the 100 ns only if the buffer does not
       sag. At power-up vcen starts from 0 V (4.1 time constants, hand) and can only follow once
       vpre_mid is up, and the plan does not show that the 0.15 µs bias wait (architecture) covers
       both. A vcen error left at the first band window shifts the count, whose resolution is one
       count (1.6 %).
     - medium
     - Show the settling with qc_bias's buffer and the pump's preset on transistors together, from
       0 V, 0.1 V and 0.6 V at ss_hot and ff_cold. Set the relock wait and the bias wait from that
       result with margin. A 64-cycle wait at reset would add 0.13 µs, giving about 2.37 µs against
       the 3 µs lock row (hand, from the plan's 2.24 µs). Bound the gate's off-state leakage at
       125 °C so that the centring error it causes stays under 1 mV.
     - cent bench transient prints vcen and vctrl errors at the first band window for each start
       value. The logic bench relock case and cold start case print lock time.
   * - DR-48
     - Quadrature after trim while the centring moves. Quadrature calibration runs about 0.8 µs after
       lock (architecture), long before the centring settles, and HOLD then freezes the code while
       vcen moves the ring current by up to ±36 % (plan). The mixer replica's vcen copy and vctrl
       device each carry 10 mV sigma, so the replica's current drifts from the ring's by about 7 to
       11 % of a step at 1σ as vcen moves (hand, 0.36 times a 20 to 30 % copy error at gm/I of
       15/V). With up to 5.6 counts of trim for a 6° untrimmed error (architecture) the spacing moves
       0.4 to 0.65° at 1σ and over 1° for the worst of 64 seeds (hand). The residual budget is
       already 2.6° against the 3° row (architecture, limits). The quad and duty benches hold vcen
       at a single value.
     - medium
     - Start quadrature calibration only after the centring has settled, by a count of eight time
       constants at the slowest corner or by vctrl entering an inner window about vpre_mid. Run the
       quad and duty benches with the trimmed code at both vcen reach ends, with the mixers' vctrl
       moved to hold the frequency.
     - quad bench (CI seeds, and 64 seeds in make mc) prints quad.trimmed_error_deg at vpre_mid and
       at both reach ends, the worst being the figure. A logic bench case enters HOLD at ready after
       a lock at a window end.
   * - DR-49
     - Run length of the transistor loop deck. If cen_en rises in the loop deck when the logic
       declares lock, the run has not settled until the centring has, at least 27 µs at the plan's
       30 kHz bound (hand). The plan gives no lower bound. The centring gain spreads by about 40 to
       75 times over corners, temperature and vcen (hand, from gm/I over temperature 1.7, C_cen 1.5,
       bias current over R and mobility about 5, S_cen over the reach 3 to 6), so the slowest corner
       may take milliseconds. Within the 40 minutes a corner that the architecture allows, 27 µs on
       transistors at 8 GHz needs a cost under 1.5 minutes a simulated microsecond (hand).
     - medium
     - State the centring's unity-gain range from the cent bench. Hold cen_en low in the transistor
       deck through its forced-code register and say so in the loop log. Show the centring in closed
       loop by the specification's two-run form, with the behavioural ring fitted with its vcen
       input and qc_cent on transistors, run for eight time constants at that corner.
     - signoff run at each corner prints the loop deck's CPU time and simulated length. The cent
       bench prints the unity gain at both ends of vcen's swing.

.. list-table:: Answers to the first findings
   :header-rows: 1
   :widths: 10 10 80

   * - finding
     - holds
     - where it does not
   * - DR-34
     - no
     - The offset is about 60 mV at 3σ rather than 45 mV, and the spread is quoted at 0.31 V although
       vpre_mid reaches 0.340 V (DR-44). The phase margin row fails as well as the bandwidth rows
       and is not listed (DR-42).
   * - DR-35
     - yes
     - No band window is added, and centring is off until lock, so lock time from reset is unchanged
       apart from the reset wait for vcen (DR-47).
   * - DR-36
     - in part
     - The reach is printed, but over a forced swing that the integrator cannot reach at ss_hot, with
       the smaller offset and without the count quantum, and no flag shows vcen at an end (DR-44,
       DR-45).
   * - DR-37
     - in part
     - The copy is added to the replica, but replica mismatch makes the step drift as vcen moves,
       and no bench moves vcen after trim (DR-48).
   * - DR-38
     - in part
     - The 100 ns figure needs a 2.0 kΩ gate and 144 µA from a buffer that also presets vctrl, the
       wait leaves 28 ns of margin, and the start from 0 V at power-up is not shown (DR-47).
   * - DR-39
     - yes
     - Mode writes never change cen_en, and BYPASS and HOLD act on the mixer codes alone.
   * - DR-40
     - yes
     - The noise sensitivity computed here is below the plan's figure, and the phase lag at crossover
       is small (see below).
   * - DR-41
     - in part
     - With qc_cent in the loop deck the run length is set by the centring, which is not bounded
       from below (DR-49).

The following were checked and showed no fault. The sign of the centring loop is right, because vcen
rises when vctrl is above vpre_mid, adds tail current and lets the PLL bring vctrl down, given nmos
tail devices as the 0.15 to 0.50 V window implies (architecture). The centring loop itself has about
90° of margin, because the closed PLL passes its correction with unit gain at 30 kHz. Its phase lag at
the PLL crossover is 0.1 to 0.3° (hand). The jitter sensitivity to qc_cent's input noise is 0.40 to
0.68 ps/mV at 100 kHz and 0.12 to 0.21 ps/mV at 30 kHz (hand, relative ring gain 0.50 to 0.86 /V from
the architecture's Icp·R1), which is below the plan's 1.4 and 0.42 ps/mV, and a sub-microampere pair
adds well under 0.1 ps of white noise (hand). The reference spur gains no new source, because vcen
moves slowly and nothing new switches at the reference rate. Power stays far inside the 40 mW row
(limits) and the 9 mW budget (architecture), although the plan's "under 2 µA" leaves out the 10 µA
reference branch of ibn_mix (plan), about 7 µW in all (hand). Lock time from reset keeps its 2.24 µs
(plan), subject to DR-47. Charge injection from the gate onto 10 pF is about 0.2 mV (hand).

The following were not checked. No circuit, bench, model or logic run was made, so every figure
marked (hand) is an estimate that the named benches must confirm. The ring's f(vctrl) tables were not
available, so the gain spreads are the plan's, and they come from today's ring rather than the resized
one with the vcen copy. ASAP7 threshold and leakage figures were assumed rather than read from the kit,
which leaves the integrator swing (DR-45) and the gate leakage (DR-47) as estimates. The mixer
replica's scale against a ring stage is not stated in the documents read, so the 1/32 copy could not
be matched to it. The vpre_mid buffer's drive, the flicker noise of qc_cent and the behaviour of
register writes to N or band while cen_en is high are not described in those documents and were not
assessed. The register-transfer logic was not read.

Status of the second form's findings after the build
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second form was built: qc_cent (``spice/qc_cent.sp``, cent bench), the vcen copies in qc_vco
and both qc_mixer replica tails, cen_en from qc_seq, the centring integrator in the model and its
sweep. Cent figures are from ``python3 benches/cent.py --corner C`` and model figures from
``python3 benches/model.py --corner C`` (model on schematic block figures measured in the same run),
both at tt, ss_hot and ff_cold on the circuits as committed; logic figures from ``make logic`` on the
regenerated ``model/figures/tt.toml``.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - id
     - status
   * - DR-42
     - Shown, not met. pm_min_deg is 39.36, 31.65 and 46.95 deg at tt, ss_hot and ff_cold (43.00 deg
       worst before centring), bw_min_mhz 8.20, 7.00, 9.05 and bw_max_mhz 60.78, 59.46, 55.43. The
       margin is printed for every lock point with the centring zero in the open loop. The rows stay
       in signoff/pending.
   * - DR-43
     - Closed in the model. The sweep takes the uncentred lock point at each calibration
       temperature, the centred points at vpre_mid plus the integrator's nominal offset and 3 sigma
       either side at every running temperature, and vcen at the end of its swing where the centred
       point needs more (none did). The logic keeps one pump code; a second code after the centring
       settles is not built.
   * - DR-44
     - Measured, not closed. The integrator's offset is 17.0, 16.9 and 17.3 mV sigma over 20 seeds
       (cent bench), 3 sigma about 51 mV in the model's sweep. Under that offset the centred lock
       point moves on the vctrl devices' near-exponential gain, and the ring's gain there runs
       0.90-2.51 /V. This, with a code chosen at calibration, spreads the loop gain 6.8-9.5:1, more
       than without centring (4.8-7.5:1). No chopping or trim is built.
   * - DR-45
     - Measured, not met at ss_hot. The swing with a dc gain of at least 100 is 0.14-0.53 V at tt,
       0.19-0.415 V at ss_hot and 0.11-0.61 V at ff_cold. The vco bench's reach against the need
       (drift, half the band's larger step, one count, 45 mV times the gain) falls short by 0.59,
       7.02 and 5.75 %, and covers the targets that the band search gives each band by 5.84, 6.85
       and 8.54 %. No comparator flags vcen at an end of its swing (listed under centring).
   * - DR-46
     - Closed in the model. The model takes the ring's frequency over vcen per band and temperature
       from a ramp deck (``benches/model_ringcen.sp``), within 0.5 % of the vco bench's static
       points from 0.29 to 0.55 V at tt.
   * - DR-47
     - Built and measured. C_cen is 2 pF x cscale and the reset gate one fin, so vcen is within
       5 mV of vpre_mid 98.9, 171.7 and 52.6 ns after en falls (90.7, 155.8, 48.9 ns from 0 V) and
       102.3, 170.6, 56.5 ns after qc_bias powers up, inside the 64-cycle (256 ns) wait that the
       logic now keeps after cen_en falls and at reset. vpre_mid dips by up to 196 mV at ff_cold
       while the gate conducts and recovers in the same time. The preset of vctrl from the same
       buffer is not in the cent deck. Lock time is 2.340 us at every corner (2.236 us before).
   * - DR-48
     - Open. Quadrature calibration still runs before the centring settles. The mixer bench at tt
       shows the replica step following the period with vcen moved (-2.8 and -3.3 % at vcen 0.15 V
       for the same period, -1.5 % at 0.55 V). The quadrature bench, with vcen at both reach ends,
       is listed under quad.
   * - DR-49
     - Met in part. The loop deck holds cen_en low, as the logic does until lock (lock_typical met
       at tt, model_agreement 7.18 %). With 2 pF the centring's unity gain is 11.3-37.3, 8.4-39.9
       and 30.3-59.1 kHz at tt, ss_hot and ff_cold, and the PLL's crossover at least 194, 154 and
       129 times higher (model). The closed centring loop is shown in the logic bench's drift
       cases on the model, not on transistors.
   * - DR-14
     - Closed on the model. With centring, both drift cases (worst-placed switch point, ramp over
       four centring time constants, hold for two) keep lock and vctrl in the window at every
       cycle, and vctrl ends within 0.4 mV of vpre_mid plus the offset. Lock at one end of the
       window is then not lost at the other end. The resized tail alone cuts the ring's drift at
       fixed vctrl and vpre_mid from 17-21 % to 2.6-4.4 % over -40 to 125 C (vco bench
       drift_margin_min_pct -0.42, 2.23 and 5.62 % with vcen held at vpre_mid).
   * - new
     - The centring's own slew sets a static phase error after lock while vcen moves: -19.4 ps in
       the logic bench's start_n26 with 1 pF against the case's 20 ps bound. With 2 pF the centring
       is half as fast, and start_n26 and start_n32 give -11.0 and 10.2 ps (``make logic``, 17
       cases, no failure).

Status after the quadrature, duty and spur benches
--------------------------------------------------

The quad, duty and spur benches now run in CI at every corner (``doc/quadrature.rst``,
``doc/spur.rst``), and ``make mc`` runs the quad bench over 64 seeds (``doc/mc.rst``). Quad figures
below come from ``make mc`` at tt (64 seeds, schematic); duty figures from
``python3 benches/duty.py --corner C`` (seed 1, schematic); spur figures from
``python3 benches/spur.py --corner C --temp T`` (schematic).

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - id
     - status
   * - DR-6
     - Built: the quad bench judges the rising and the falling spacing at the flops and takes the
       worse, and the duty bench prints d_Q - d_I. Not met: d_Q - d_I at the trimmed code is
       0.84, 0.98 and 0.90 % at tt, ss_hot and ff_cold for seed 1 against the 0.4 % budget, and the
       rise-fall gap has a sigma of 2.1-2.7 deg over 64 seeds.
   * - DR-7, DR-13
     - Built and run on transistors: the comparator's offset search, both passes and the offset
       codes where both polarities flip, then tracking until the code holds. The row is judged on
       the tracked code. Seeds whose detector reads zero away from quadrature show it: the spacing
       at the detector's zero has a sigma of 0.7-0.8 deg (worst 1.79 deg), from mismatch in the
       detector's split inverters ahead of the swap, which the swap does not cancel.
   * - DR-8, DR-17
     - Measured: the quad bench clocks the /2 at each seed's own ring duty, 45.9-54.3 % over 64 seeds
       at tt, against the +-1.5 % the budget assumed. The untrimmed error has a sigma of 5.2-6.0 deg
       (worst 12.3 deg), and 11 of 64 seeds end at a code range end (trim_error). Open.
   * - DR-11
     - Built: the duty bench runs the /2, both mixers, both buffers, four kit flops on each and the
       detector's inputs, every transistor with its own draw, at codes 0, 7, 8, 15 and each seed's
       trimmed code. The row misses at ff_cold (3.62 %, seed 1, CI run) and is listed.
   * - DR-15
     - Measured, not built: the I-Q duty difference is 0.84-0.98 % for seed 1 and comes mostly from
       the mixers' replica stages (0.42 of 0.75 % at tt, mismatch on one group at a time). Two
       finger variants of the mixer and buffer devices gave no clear gain (``doc/failures.rst``).
       The duty trim stays listed (duty_trim), with 10 of 64 seeds over 3 deg after trim.
   * - DR-19, DR-20, DR-21
     - Open with DR-15: the duty change over the codes run is 0.80, 1.16 and 0.80 % at tt, ss_hot
       and ff_cold for seed 1 (CI run), and 0.05, 0.28 and 0.21 % without mismatch (duty bench with
       ``--nominal``), against 0.1 %.
   * - DR-27
     - Measured: the step is 0.66-1.57 deg a count over 64 seeds at tt (0.68-0.70 deg at ss_hot for
       the CI seeds), and the range at ss_hot about +-5 deg. Open.
   * - DR-30
     - Measured in the quad bench: the difference at the averagers at each transistor decision,
       against the settled level, is printed in degrees (ripple at the decisions) for every seed.
   * - DR-31
     - Built: one decision a short run from a settled checkpoint, the transistor comparator taking
       every decision within 3 mV plus what is not known of the trip, the model the rest with their
       margins logged; the bench prints its cost per point (15-21 ms) and CPU minutes per seed
       (2.5-4.7). Two seeds a corner run in CI, one at each N.
   * - DR-33
     - Closed: the spur bench clocks qc_vmon by the reference on vctrl. Its kickback sets most of the
       static phase offset (2.76 against 0.20 ps with its clock held low) but moves the first
       harmonic only from 7.49 to 7.68 uV, and the worst spur is -68.54 dBc (tt, 25 C).
   * - DR-48
     - Open: the trimmed code with vcen at both reach ends is not run (quad_reach in
       signoff/pending).

Third review of the built design
--------------------------------

The built design after logic, model, corners and matching was read again: the netlists of the
ring, the converter candidate, the pump, bias, /2, mixer and buffer, the model's loop equations
(held against a separate linear loop over a gain of 0.65-2.5 /V with R and C apart), the pending
list, the failure notes, the mismatch runs, one whole CI run in a fresh clone and the settling
waveform at tt. One fresh reader worked the proposed ring and pump change. DR-50 to DR-54 are
findings on that change, DR-55 to DR-62 on the built design and its checks.

.. list-table::
   :header-rows: 1
   :widths: 7 43 8 24 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-50
     - A pump copied from the ring current still follows the converter's slope and eps
       (dln f / dln I, 0.55-0.8 for a top-fed ring). The slope rises by a third toward the window
       top at tt and by up to 80 % at ss, 125 C, so with the 1.19 code step the loop gain spreads
       2.3:1 at tt and 3.1:1 at ss_hot against 2.14:1. At ss_hot the top source has about 0.17 V
       across it and leaves saturation.
     - high
     - Copies drain-equalised, the pump's copy from a replica of the top source held at the ring's
       supply node, and a measured code on top of the self-bias (the far-window count then reads
       64 eps ln(I_far/I_mid)).
     - vco bench: dI/dvctrl and eps at every lock point and corner; model sweep
   * - DR-51
     - A vctrl-dependent pump current steepens acquisition. A half-band residual gives 1-2 ns
       pulses, as long as R1 C2, and with an internal gain dIcp/dv R1 of 0.25-0.64 the up and down
       steps differ 1.7-4.6:1; at 0.64 an up step reaches 0.72 V.
     - high
     - An RC of 50-100 ns on the pump copy's gate, so Icp follows the average vctrl and not each
       pulse; the model carries it.
     - lock time at the highest internal gain from both far presets; loop bench at every corner
   * - DR-52
     - The converter candidate's offset (15 k) and bias (20 k) branches tie 0.22 mA/V to vdd on
       0.12-0.19 mA, 0.6-1.4 /V in frequency, no better than the built ring's 1.25 /V.
     - high (supply)
     - Offset and sink currents from qc_bias's core; the top source's output conductance boosted
       where headroom allows.
     - vco bench: 10 mV at 1 MHz on vdd at ss_hot, relative supply gain
   * - DR-53
     - The converter's noise (about 2 ps against 0.23 ps from the ring) cannot be brought to the
       ring's within the power budget (76 times the branch current).
     - medium
     - Budget the converter against the jitter row: at most 2.5 ps rms in all at the worst corner
       for at most 1 mW more; .noise and impulse sensitivity at ss_hot at the real drain voltage.
     - model.rj_ps by source
   * - DR-54
     - The ring duty loop's pair and mirror offset (14-17 mV sigma) is a duty error of 2.0-2.4 %
       sigma (45.9-54.3 % over 64 seeds), 5.2-6.0 deg sigma of spacing against a mixer range of
       about +-5.2 deg at ss_hot, so about a quarter of the seeds end at a code end.
     - high
     - A reference DAC on the duty loop's mid-rail node, about +-4 % in steps of 0.5 % or less,
       set by the calibration before the mixer search.
     - make mc: 64 seeds at tt, 16 at ss_hot and ff_cold, none at a code end
   * - DR-55
     - The chain's duty is corrected by a fixed buffer skew that holds at tt only. At ff_cold and
       3.25 GHz the chain runs 52.3-52.8 % without mismatch and 53.62 % with it.
     - high
     - Each stage's duty made right where it arises (mixer output stage and its replica copies
       loaded alike), the buffer balanced.
     - duty bench with --nominal within 50 +- 1 % at every corner, then under the seeds
   * - DR-56
     - .ci/run stops with "missing tool" where Icarus is absent, though it is a Debian package.
     - medium
     - .ci/run installs what a package manager supplies (Icarus, the Python packages) and checks
       the rest.
     - .ci/run on a clean clone with an empty HOME
   * - DR-57
     - The div2, pfd and vmon decks are Python strings inside their drivers and cannot be run with
       ngspice alone.
     - low
     - Each deck in benches/NAME.sp, the driver only sets parameters and reads results.
     - each bench deck runs in ngspice
   * - DR-58
     - With the wire load doubled, signoff sim failed the power bench at ff_cold on the reference
       driver's operating point, so make wireload recorded no power figure.
     - medium
     - A stated initial condition or softer driver edges.
     - make wireload gives power at every corner
   * - DR-59
     - The supply-induced jitter and the untrimmed quadrature error were goals on bench figures,
       which the sign-off's goals check does not read.
     - medium
     - The limits now give both as stretch rows with no limit (supply_jitter,
       quadrature_untrimmed).
     - the sign-off prints both stretch rows at every corner
   * - DR-60
     - A clean-clone CI run of 99f1e55 took 71 minutes of wall time on 8 cores and 274.4 CPU
       minutes, past what a 2-core machine holds in 120 minutes; the same tree listed 130-185 in
       other runs.
     - high
     - At most 150 CPU minutes in a clean-clone run: the settling run stops at the model's settling
       time plus a stated margin, check cycles and the power run no longer than needed, faults on
       the shortest bench that turns their row.
     - .ci/run's listing and sum, with the wall time, in the README
   * - DR-61
     - model.rj_ps leaves out the /2, mixers and buffers, which sit after the loop, so their noise
       reaches the serializer unfiltered (budget 0.5 and 1.2 ps).
     - high
     - .noise and impulse sensitivity of the /2, a mixer at codes 0, 8 and 15 and a buffer, added
       at the I/Q outputs by source.
     - model.rj_ps names every source
   * - DR-62
     - The comparator's offset trim spans +-26.3 mV against 13.4 mV sigma. Over twelve seeds
       outside the project's, 5 of 12 missed 3 deg after trim at ss_hot (worst 6.75 deg) and 2 of
       12 at ff_cold, one seed at each with the offset trim at code 15.
     - high
     - An offset trim of at least 4 sigma with its step under half the detector's step, or a
       comparator with less offset.
     - make mc at ss_hot and ff_cold prints each seed's offset code, none at a range end

Status after the flow, the datasheet and the CPU cuts:

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - id
     - status
   * - DR-50, DR-51, DR-52, DR-53
     - Open. The ring and pump change is built in its sixth form on the branch ring14, not in place
       (ring_gain and supply_jitter in signoff/pending); its benches do not pass yet
       (doc/failures.rst, "Ring and pump change, first build"). On that branch (schematic, the vco
       and cp benches run there one corner at a time, not under signoff run) the copies are
       drain-equalised (DR-50; a within 0.397-0.400 of 0.4 over the window at the three corners),
       the pump's unit follows the ring's current through a 49-105 ns RC and is held in the
       windows (DR-51), the converter's tails come from qc_bias's core and the relative supply
       gain is 0.013 /V at most at ss_hot (DR-52), and the converter's jitter share is 3.11 ps at
       vpre_lo, ss_hot, against its 2.1 ps line (DR-53, estimate from device noise). The bandwidth
       and margin rows stay pending with the present ring's figures.
   * - DR-54, DR-55
     - Open (duty_dac, duty_balance, duty_cycle and quad_yield in signoff/pending).
   * - DR-56
     - Built: .ci/run installs Icarus with apt-get where it is not on PATH, installs the Python
       packages, and checks ngspice, signoff, make, OpenROAD and Yosys. On this machine Icarus is on
       PATH, so the apt-get branch was not taken in the clean-clone run.
   * - DR-57
     - Built: benches/div2.sp, pfd.sp, vmon.sp and vmon_window.sp are plain decks that the drivers
       only parameterise and read. Each was run in ngspice as it stands at tt, and every figure of
       the three benches at tt is the same as before but two, which moved in the last printed digit
       through the exact period and pwl times (doc/blocks.rst).
   * - DR-58
     - Built: the power bench holds ck_i, ck_q and every flop's qn low for the operating point, which
       had failed on the driven flops (the reference driver was only where ngspice stopped). With
       cwire 0.30 fF at ff_cold it gives 2.916 mW (``signoff sim`` of the power bench, schematic).
       make wireload was not run again.
   * - DR-59
     - Built: the locked limits copied in, supply_jitter and quadrature_untrimmed print at every
       corner, and the two 'tool:' rows left signoff/pending.
   * - DR-60
     - Not met. The CI run of f665e01 (fresh clone, empty HOME, four benches at once on 8 cores)
       listed 203.2 CPU minutes with the fault reruns, against 256.7 for f23e98d and 274.4 for
       99f1e55, and no bench over 30 a corner (loop 25.4 at ss_hot). The settling run stops at 1.2
       times the model's settling time and ten cycles, the power run averages one reference cycle,
       and the model, loop, quad, duty, bands, spur and logic benches were made cheaper without
       dropping a check (doc/failures.rst, CI time). What is left is mostly the ten transistor
       cycles at the 2 ps step that ff_cold needs (44 minutes over three corners), the flow bench
       and its fault (30) and the model bench and its fault (36); the two circuit faults' rows
       are met by no cheaper bench (ci_budget in signoff/pending).
   * - DR-61
     - Open (jitter_path in signoff/pending).
   * - DR-62
     - Open (comp_trim, crossing_comp_trim in signoff/pending).

Review of the ring and pump change
----------------------------------

The third review's findings DR-50 to DR-53 led to a written change of the ring and the pump. The
ring's three inverters take their pmos sources from an internal supply node vr, fed from vdd by one
pmos top source whose gate is shared with the device of a voltage-to-current converter, so that
I = a vctrl / Rv with no offset term. The converter's amplifier and sink currents come from
qc_bias's core, and its copy is drain-equalised to vr. The pump's unit is a replica of the top
source held at vr, into a diode whose gate reaches the unit sinks through an RC of 50-100 ns, with
the 4-bit code kept. The mixer replicas take their own copies of the top source, the centring path
goes if the window covers the reach budget, and the pump code is set from the ratio of the far and
mid counts, which with I proportional to vctrl reads eps = d ln f / d ln I against a ratio of two
preset voltages. The filter was planned with crossover at four times the zero and the C2 pole at
four times the crossover. The budgets were a loop-gain spread of at most 1.8:1, 55 deg designed,
2.5 ps rms of jitter, 0.3 /V of relative supply gain at ss_hot and 2.5 mW at tt.

The change was reviewed from the specification, its limits and the written change alone, before
anything was built, with hand calculations and 15 short ngspice runs on the kit. These runs used
a test ring of the reviewer's own (three 12-fin lvt inverters, 6 fF a node, an ideal feed for
characterisation), so their currents are in scaled units and eps and vr are estimates for that
device density. The sampling delay was taken as exp(-sT/2) with T = 4 ns.

.. list-table:: Findings
   :header-rows: 1
   :widths: 7 43 8 24 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-63
     - Filter ratios of 4 and 4 cannot give 50 deg with the sampling delay and the vr pole. With
       1.8:1 of gain spread and R, C at 0.8-1.2 moving the zero and the C2 pole by 0.64-1.44, the
       centre crossover must be 7.75 MHz or more for 10 MHz of bandwidth at the low end; the
       margin is 56.3 deg at the centre and 51.1 deg at the high end with slow R and C, and
       45.9 deg with the vr pole at ten times the highest crossover (48.4 deg at twenty).
     - high (phase_margin)
     - Zero at crossover / 6-8 and the C2 pole at 6-8 times crossover (57.0 and 61.6 deg,
       bandwidth 10.1-21.9 MHz at 8 and 8), with the vr pole and the converter's closed-loop
       bandwidth at least 20 times the highest crossover, both in the margin; the spur again.
     - model margin sweep over spread, R and C with the delay, vr pole and converter; spur bench
   * - DR-64
     - One input pair cannot cover the window, and a complementary pair hands over at vpre_mid.
       About 1 uA a fin needs Vgs 0.17-0.22 V (nmos slvt) and Vsg 0.21-0.27 V (pmos slvt) at ss,
       125 C and ff, -40 C, so an nmos pair works above 0.28-0.32 V and a pmos pair below
       0.355-0.365 V, while the presets reach 0.142 V and 0.525 V at the supply ends. The
       handover lies on vpre_mid (0.309-0.341 V), where 20 mV sigma between the pairs is about
       20 % sigma of local dI/dvctrl.
     - high (slope budget)
     - One pmos slvt pair and the window moved to about 0.14-0.33 V with the presets refitted:
       current still spans 2.3:1, about 1.8:1 in frequency.
     - converter bench: dI/dvctrl over the window at ss_hot and ff_cold under the seeds
   * - DR-65
     - The copy ratios under 10 mV a device are far outside 5 %. At ss_hot with 0.12 V across a
       100 nm pmos, gm/I is 4.9-10.3 /V (10-19 /V at ff_cold), so 14 mV sigma across a pair is
       7-14 % sigma (14-27 % at ff_cold) and the equaliser's offset adds 5-8 %; top source,
       replica, sink and up mirrors together are about 20-35 % sigma, which the count ratio does
       not see.
     - high (bandwidth, margin under the seeds)
     - Each copy and each equalising input built from separately instanced unit devices, at least
       about 35 on the smaller side (about 1.7 % sigma), or a loop-gain measurement in the
       calibration.
     - vco and cp benches over the seeds, printing each copy ratio
   * - DR-66
     - The count-ratio code misses 12 %, and the change's own parts add up to 2.0:1. One count on
       each 64-cycle window gives -10 to +13 % of eps on the low side and -14 to +15 % on the high
       side; a table by count difference reads the same eps 4-6 % off for c_mid 61-67; eps at
       vpre_mid is 0.726 at -40 C and 0.642 at 125 C, so a code set at one end is 12 % off at the
       other; a 42 mV converter offset at 3 sigma scales the measured eps by 0.84-1.25.
     - high (loop gain)
     - A finer count (the divider's state at both window edges, about 1/2000), a table by the log
       of the count ratio, temperature budgeted or eps measured again at relock, the converter's
       offset at most 3 mV at 3 sigma.
     - logic-bench cases at one count off on each side and at c_mid 61 and 67; model calibrated
       cold and run hot and the reverse
   * - DR-67
     - At the window's top the top source leaves saturation at one crossing and the drain
       equaliser has no room at another: \|Vds\| 0.039 V at ss, 125 C with R at 0.8, and at ff,
       -40 C with R at 1.2 vr is 0.471 V, below vctrl at 0.525 V. About the top fifth of the
       window is then flat, the high-side count reads low and the code goes to its end.
     - medium (range, code)
     - The top source sized for the low-R crossing, and the window moved down (DR-64) so vr -
       vctrl is at least 0.1 V everywhere.
     - vco bench at both crossings: top source \|Vds\|, vr - vctrl, dI/dvctrl
   * - DR-68
     - The supply gain rests on the converter's loop gain. With the top source's gate fixed, a
       10 mV step on vdd gives 3.0 /V with og referred to ground and 1.47 /V with og following
       vdd (ss, 125 C), against 1.25 /V built. 0.3 /V needs a converter loop gain of at least 9 at
       1 MHz, and one stage gives about 4-12.
     - medium (supply)
     - A two-stage converter amplifier, with its stability over the og pole (top source, replica
       and the 15 mixer copies), node r and the nested equaliser loop.
     - ac analysis of the converter loop at ss_hot; supply gain at vpre_lo, vpre_mid and vpre_hi
   * - DR-69
     - The converter's noise uses up the jitter budget. The noise gain eps / vctrl is about 2.2 /V
       at vpre_mid and 4.7-5.3 /V at vpre_lo. At 0.15 mW Rv is at least 2.4-2.9 kohm (8 nV/rtHz
       at 125 C), giving 1.7 ps near vpre_mid, 2.6 ps with an equal amplifier noise, 2.9 ps with
       the path after the loop, and 3.8-5.7 ps locked at vpre_lo.
     - medium (random_jitter)
     - Rv at most 1.2 kohm (about 0.15 mW more), the amplifier at 5 nV/rtHz or less with its
       flicker, lock kept near vpre_mid.
     - .noise of the converter into the model at ss_hot, at vpre_mid and vpre_lo
   * - DR-70
     - og can wind up at enable (reasoning, not run). With the equaliser parked off, the
       amplifier drives og toward ground while the converter's current is blocked, and the top
       source gives the ring its full current, about 1.5-2 times the window top, over 12 GHz.
     - low-medium (lock_time)
     - The equaliser parked on; the main amplifier released after the equaliser loop.
     - enable transient at ss_hot and ff_cold: og, vr and ring frequency to the first window
   * - DR-71
     - The pump copy's RC at loop close. With the far window counted last, Iu starts 54 % high or
       low and takes 84-170 ns to come within 10 %; from the high side the gain is 2.07 times the
       centre and the margin 42-47 deg (4 and 4 filter), from the low side the bandwidth
       4.5-4.8 MHz.
     - low (lock_time)
     - The mid window counted last, so Iu has 256 ns at vpre_mid (0.3-4 % left).
     - model lock from both far presets with a 100 ns RC and R, C at 1.2

Found without a failing case: eps stays 0.60-0.83 over the window and corners, not near 1 in weak
inversion; the ratio of local to secant eps is 0.94-0.96 below vpre_mid and 1.03-1.04 above it,
within 2.6 % over seven cases, so one constant a side absorbs it; drift at fixed current is +2 %
near mid and +12 % at the lowest currents, so a window of 2.2:1 at ss_hot covers the 1.2:1 that
reach needs once DR-67 is mended, and the centring path can go; the RC is no small-signal pole;
bandwidth at 1.8:1 spread is 10.0-20.4 MHz. Not checked in the review: the ac-coupled buffer at
the ring's smaller swing (vr 0.36-0.53 V), the mixer replicas across bands, the spur with a weaker
C2 pole, the duty and quadrature rows, flicker of the top source and amplifiers, ripple on vr,
logic timing, power-down leakage and CPU time.

The findings led to a second form of the change. Its window moves down to presets at 0.20, 0.30
and 0.45 VDD for one pmos slvt input pair (DR-64, DR-67), the converter gets a two-stage amplifier
with Rv at most 0.6 kohm (DR-68, DR-69), every copy is built from separately instanced units
(DR-65), the equaliser is parked on at power-down and released first (DR-70), the pump code comes
from a fine count that reads /M's state at the window's end and from the logarithm of the count
ratio, with the mid window counted last (DR-66, DR-71), the filter's zero and C2 pole sit at
seven times below and above crossover (DR-63), and qc_cent goes with its logic. A second fresh
reviewer worked that form from the specification, its limits and the written change alone, with
hand calculations and 19 short ngspice runs (six kept) on a stand-in ring of its own (three 64-fin
lvt stages, 35 fF a node, an ideal feed for characterisation), so its ring figures are estimates
for that ring.

.. list-table:: Findings on the second form
   :header-rows: 1
   :widths: 7 43 8 24 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-72
     - A converter loop gain of 20 at 1 MHz lets the converter take the margin. A single-pole
       converter that just meets it closes near 20 MHz, inside the PLL's loop: with filter ratios
       of 7, the sampling delay and the vr pole at 400 MHz, the margin is 34-50 deg over the ends
       of a 1.8:1 spread with R, C at 0.8 and 1.2, and 53.5 deg with the converter at 100 MHz.
     - high (phase_margin, bandwidth_high)
     - The converter's closed-loop -3 dB at 20 times the highest crossover or more (300 MHz) at
       its weakest point, 60 deg of its own margin where gm Rv is highest (Pconv's gain spreads
       about 4:1 over the window and corners); og's load is 20-45 fF.
     - converter ac bench at ss_hot at the window's bottom and ff_cold at its top, every og load
       on; its response in the model
   * - DR-73
     - eps drifts with temperature more than the budget allows. At fixed current eps falls 11-12 %
       from -40 to 125 C at every corner (0.739 to 0.653 at tt, 0.4 mA); calibrated at one end and
       run at the other, with lock within 19 % of the mid current, eps over its calibrated value
       spans 0.84-1.20 (1.35:1) against 1.19:1 budgeted. The budget's eps terms were added as
       root-sum-square although drift and code step are systematic: added linearly the parts give
       1.74:1, and with 1.35:1 for eps 1.98:1, where bandwidth runs 10.2-24.2 MHz with an ideal
       converter (9.7-26.1 MHz at 2.2:1). The code step is 3 % only with 6 + code at 17 or more.
     - high (bandwidth rows, loop gain)
     - eps measured again when the temperature moves (the monitor or a drift count), or eps(T)
       fitted in the model with a slope a side; 6 + code held at 16 or more; the budget added
       linearly for systematic parts.
     - model calibrated at -40 C and run at 125 C and the reverse, lock anywhere in the reach band
   * - DR-74
     - The copies' mismatch budget does not follow from 10 mV an instance. pmos gm/Id is 16 /V at
       ss_hot at 1 uA a fin to 28 /V at ff_cold (nmos up to 34 /V), 16-34 % a unit. Ptop / Pconv
       cancels from the loop gain, but Prep / Pconv at 36 and 36 units is 3.8-6.7 % sigma and the
       sink mirror about as much, 16-30 % at 3 sigma against 6 %; 2 % needs 190-400 instances a
       side. A mixer replica at Ptop / 32 is about one instance, 16-28 % of its current.
     - high (loop gain, quadrature, duty)
     - Instance counts sized from the simulated gm/Id, or Icp / I measured in the calibration (a
       pump pulse train counted at the ring); the mixer replicas fed from a shared larger copy.
     - copy-ratio bench under the seeds at ff_cold and ss_hot, window bottom and top
   * - DR-75
     - Converter and top-source noise use up the jitter row at the window's bottom. Rv and a
       5 nV/rtHz amplifier give 1.71 ps at tt, vpre_mid and 2.69 ps at ss_hot, 0.133 V, against
       1.5 ps budgeted; Ptop and Pconv each add a shot-like floor sqrt(2q / I) of 2.9-4.2e-8
       /rtHz, so the three give 3.1 ps at tt, mid and 4.2 ps at ss_hot, vpre_lo, before ring,
       pump, bias, filter and the path after the loop (hand calculation at the low-gain end).
       0.6 kohm at 0.21 V is 9 % noisier than 1.2 kohm at 0.325 V.
     - high (random_jitter)
     - More converter current (Rv about 0.2 kohm, a about 0.4), the amplifier at 3 nV/rtHz or
       less, Ptop's floor budgeted against the ring current, checked at vpre_lo at ss_hot.
     - noise of converter, Ptop and Pconv at vpre_lo at ss_hot through the model
   * - DR-76
     - The vr stack leaves about 2 % for Ptop and Pcas together. vr spans 0.33-0.60 V: Ptop's
       0.08 V at ss, 125 C, R 0.8, 0.665 V at the window's top needs the mid current at most
       0.388 mA (stand-in ring), and vr - vctrl of 0.1 V at ff, 125 C, R 1.2, 0.735 V needs it at
       least 0.372 mA; 3 sigma of a breaks one or the other. Ptop is never saturated in this kit
       (I at 0.08 V over I at 0.3 V is 0.72-0.80).
     - medium-high (range, lock)
     - No saturation rule, since the copy is drain-equalised: \|Vds\| at least 0.05 V with og's
       range checked; or the window's top from the least vr less 0.1 V; or a or Rv trimmed at
       start.
     - vco bench at both crossings at the window's top, under the seeds
   * - DR-77
     - The converter's offset in the count ratio is larger below vpre_mid. At 3 sigma of 13.5 mV
       the measured eps is off by -7.3 / +8.6 % on the low side (+9.1 % at 0.665 V) and 5 % on the
       high side; with ten-unit loads the offset is about 7.0 mV sigma, -11 / +15 % on the low
       side.
     - medium (eps budget)
     - The code from the high side only, or an auto-zeroed amplifier, or at least 40 units for
       pair and loads.
     - converter offset under the seeds; model with 3 sigma offset on each side
   * - DR-78
     - The pump's sinks change their current with vctrl, and no count sees it. nmos gds/Id is
       0.67-0.94 /V at 1-3 uA a fin; with the sinks near vctrl and the diode at its Vgs
       (0.20-0.34 V), Icp moves 13-19 % over the window and 3 % over the reach band, and the
       diode's Vgs moves 55 mV from -40 to 125 C, another 4-5 % after calibration.
     - medium (loop gain)
     - The diode's drain held at vctrl by a replica leg and its buffer.
     - cp bench: Icp / I over the window and both temperatures within 2 %
   * - DR-79
     - The supply budget does not add up: 0.3 /V gives 12-39 ps rms after the loop (12-42 ps
       scaled from the built figures), so 10 ps needs 0.07 /V; a converter loop gain of 20 at
       1 MHz gives an estimated 0.23-1.0 /V.
     - medium (supply_jitter, stretch)
     - 0.07 /V required; the converter of DR-72 (loop gain of about 300 at 1 MHz) gives about
       0.035 /V (estimate).
     - vco bench at ss_hot at the three presets
   * - DR-80
     - The fine count can be a whole fb period off or leave /M in an illegal state. An odd M
       (13, 15) needs a skipped state where two bits flip at once, where a sample can decode to an
       unused code or two edges off; an integer count and a fraction through separate
       synchronisers disagree at a wrap by 1/64 (3.9 % in eps); releasing /M asynchronously each
       window can leave a plain Johnson ring in a wrong-modulus cycle.
     - medium (eps budget, lock)
     - Both parts from one sample with wrap correction, the skipped and unused codes decoded, a
       self-correcting ring, /M released through a synchroniser on its own clock.
     - logic cases with the sample at the wrap, at the skip and from an illegal state
   * - DR-81
     - Lock time has no budget, and the new sequence is tight: bias 0.2 us, band search
       3 x 256 ns, the far preset on C1 (85-170 pF) 0.1-0.3 us, far window 0.26 us, wait and mid
       window 0.51 us, acquisition and lock 0.5-0.7 us, 2.4-2.8 us in all (estimates); a linear
       band search passes 3.6 us.
     - low-medium (lock_time)
     - A lock-time row in the budget with the preset buffers' settling (within 0.8 mV).
     - model lock time at N 26 and 32 from both presets

Found without a failing case in the second form: the pmos pair at the window's top at ss, -40 C,
0.665 V (\|Vgs\| 0.247 V at 1 uA a fin, 0.119 V left for the tail); band coverage (1.63:1 at
vpre_mid, eight bands of about 10.4 %); drift at fixed current (-1 to +7.7 %); eps 0.58-0.80; the
fine count's quantisation (0.5 % in eps); the copy's RC as no small-signal pole; the spur with the
C2 pole at seven times crossover (about -55 dBc, estimate); og's load; start-up, where Cvr charges
in about 0.1 ns. Not checked: the two-stage amplifier and the nested equaliser loop (no circuit
exists), the ac-coupled buffer and duty loop at a 0.33 V swing, power at tt, the mixer topology's
share of the quadrature and duty rows, power-down leakage and the pump-code table.

Status: neither form is built. DR-63 to DR-81 are open under ring_gain in signoff/pending. The
second review shows that a converter-fed ring with a count-set code does not close the loop-gain
budget by itself: temperature drift of eps (DR-73), the copies' mismatch (DR-74) and the
converter's noise (DR-75) each take most of it. A third form would have to measure the loop gain
itself in the calibration (Icp / I and eps together) and again when the temperature moves, and size
the converter for noise and bandwidth first.

A third form keeps the second's ring, converter, window and fine count, and replaces the far-preset
count with a measurement of the crossover itself: with vctrl held at vpre_mid and the PFD held, the
logic counts a window with a calibration current Ical = Icp / m (m about 8) off and one with it
steered into the converter's node r, where it moves the ring's current by a Ical. The counted step
is then proportional to eps a (6 + code) / (k_cp m), which the form took as the crossover over
2 pi f_ref scaled by Rv / R1, so eps at the calibrating temperature, the code and the pump's own
mirrors are in it and the passive spread cancels. The converter was resized for noise and
bandwidth (Rv about 0.2 kohm, a about 0.4, 3 nV/rtHz, closed-loop -3 dB of 300 MHz or more), the
top source's saturation rule dropped, the mixers fed from one shared copy, the filter ratios set
at 8, and the budget added linearly. A third fresh reviewer worked it from the specification, its
limits and the written form alone, with hand calculations and 7 short ngspice runs on toy benches
of its own (an ideal feed into its ring), so its simulated figures are estimates.

.. list-table:: Findings on the third form
   :header-rows: 1
   :widths: 7 43 8 24 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-82
     - The crossover formula drops 1/(2 pi): the detector and pump give Icp / (2 pi) per radian, so
       omega_c = Icp R1 Kvco / (2 pi N) and the step is (omega_c / f_ref) Rv / (R1 m). A target
       taken from the written formula puts the crossover 2 pi low (1.6 MHz for 10 MHz); R1 sized
       from it makes the true step 25 %, not 4 %. Corrected, Rv of 0.2 kohm, m of 8 and a 4 % step
       need R1 about 157 ohm, C1 about 0.81 nF, C2 about 13 pF and Icp about 1.14 times the ring's
       current (0.48 mA at tt), none of which the form states.
     - high (bandwidth rows, filter)
     - The formula corrected, with R1, C1, C2, k_cp and the target count derived in one place.
     - model calibration case: the counted step against the model's own crossover at codes 0, 8, 15
   * - DR-83
     - The equalisers' offset moves both copy ratios after calibration when the top sources run
       near triode. At ss, 125 C, 0.665 V, gds/I is 17-19 /V at 50 mV, 7-8.6 /V at 100 mV and
       3.6-5.1 /V at 150 mV; with 14-17 mV sigma of equaliser offset, a and Prep / Ptop are each
       about 26 % a sigma off at the window's top and drift about 6 % a sigma over the reach band
       (18 % at 3 sigma); at 3 sigma Pconv's \|Vds\| falls to 0-5 mV and the converter stops
       regulating.
     - high (loop gain, reach)
     - Ptop, Pconv and Prep at \|Vds\| of 0.15 V or more everywhere, or the equalisers from 16 units
       or more each, and the residual in the budget.
     - converter and vco benches under the seeds at ss_hot: a and Prep / Ptop at the three presets
   * - DR-84
     - The calibration step is regenerative and settles through the pump copy's RC. Ical raises the
       ring's current, which raises Prep's copy and Ical again, so the step reads a beta /
       (1 - a beta), about 7 % high at code 8 and 11 % at code 15; the copy's RC settles with a
       time constant of 32-144 ns over the passive spread, so counting at once reads 3.8-6.3 % high
       and waiting five time constants takes the sequence to 3.9 us against 3 us.
     - medium (step reading, lock_time)
     - The pump unit's filtered gate held on a sampled capacitor during the windows, or Ical from
       a separate unfiltered replica.
     - logic and model case at both RC ends and codes 8 and 15, step within 1 %
   * - DR-85
     - Ical does not hold the pump's own mirror errors: with 14 sink units of 36 instances and one
       36-instance Ical mirror, Ical / Icp is about 2.2 % sigma (6.7 % at 3 sigma) at ff, -40 C;
       the up sources (in lock the gain is the smaller of up and down, up to 10 % apart at the range
       edge) and the sinks' drain voltage against node r's (2-3 % a sigma) are outside the step.
     - medium-high (loop gain)
     - Calibrate with the pump's own up or down current steered into node r at a known duty, or
       Ical large in units with its switch and drain matched.
     - cp bench under the seeds: Ical m / Icp and Iup / Idn at vpre_mid and the reach ends
   * - DR-86
     - eps changes more with temperature than its line: at the same current (420 uA, tt) the
       frequency is flat (6.102 GHz at -40 C, 6.110 GHz at 125 C) but eps is 0.650 cold and 0.556
       hot (1.17:1, 1.16-1.18:1 at the window's ends), so a cold calibration run hot loses about
       15 % of loop gain from eps alone.
     - medium (loop gain)
     - About 1.2:1 budgeted for temperature, or a re-measurement on a temperature trigger with the
       codes held.
     - vco bench eps at -40 and 125 C at each corner; model calibrated at one end and run at the
       other
   * - DR-87
     - The budget closes only because items are missing: the listed items give 1.48:1 added
       linearly, but with temperature (+3.5 %), regeneration (2 %), Ical against the sinks (7 %),
       up against down (5 %) and the equalisers' drift (18 %) at 3 sigma the spread is near 3.4:1,
       against about 2.1:1 that 10-25 MHz with 50 deg allows.
     - medium (bandwidth rows, margin)
     - The budget redone after DR-83 to DR-85 are mended.
     - model sweep with every copy at 3 sigma and both temperature orders
   * - DR-88
     - Code step and count resolution pass their lines at the gain ends: 6 + code of 16-21 covers
       1.31:1 against eps of 0.53-0.83 (about 1.57:1), so at the high-gain end 6 + code falls to
       about 13 (3.8 % steps), and at the low-gain end the step at code 8 is 2.7 %, read within
       4.5 % with one count of 1 / (64 x 13).
     - low-medium (code, reading)
     - Five code bits, or a 128-cycle window (lock time), with the check window iterating.
     - logic bench at both code ends with M = 13

Found without a failing case in the third form: the converter's finite gain (about 0.3 % at a loop
gain of 300); its offset, which cancels in both the crossover and the step and moves the window by
5-7 %; linearity at a 4 % step (about -1.5 %, systematic); margin of 65-70 deg with the zero and
pole over the RC spread; the reference spur (about -43 dBc with 10 % mismatch and a 50 ps reset,
estimate); acquisition over half a band step (about 30 ns); the start-up order. Near misses
(estimates): converter, Ptop, Pconv and Rv noise 1.3-1.5 ps at ss_hot and vpre_lo against 1.5 ps,
and power 2.6-3.2 mW at tt against the form's 2.5 mW (the specification allows 40 mW). Not checked:
supply gain to 0.07 /V, duty and quadrature with the ring's swing at vr, the fine count's decode,
relock, the ff_cold ring run.

Status: no form is built. DR-63 to DR-88 are open under ring_gain in signoff/pending. The third
review leaves the crossover measurement as the way to take eps and the code into the calibration,
but it must be made with the pump's own up and down currents (DR-85), without the copy's
regeneration (DR-84), with the top sources held out of triode (DR-83) and with the filter and
target derived from the corrected formula (DR-82).

A fourth form takes those four points. In the crossover windows the pump's own up source and
then its own down sink are switched, continuously for a whole window each, into the converter's
node r through a third steering branch, while a switch in the pump unit's RC holds its gate. The
step is then s = eps a Icp / I, about 3.3 %, and omega_c = s f_ref R1 / Rv, with
omega_c = (Icp / 2 pi) R1 Kvco / N. The code has five bits (Icp = Iu (32 + code)), the top sources
keep 0.15 V, the equalisers have 16 units a side, and the design point is stated: fc 11 MHz, x =
a Icp / I = 0.05, Rv 0.2 kohm, R1 1.7 kohm, C1 68 pF, C2 1.07 pF. Its budget, added linearly, is
1.62:1. A fourth fresh reviewer worked it from the specification, its limits and the written form
alone, with a frequency-domain loop model (the sampling delay, the vr pole at 400 MHz and the
converter at 300 MHz) and four ngspice runs at ss, so its ring figures are estimates.

.. list-table:: Findings on the fourth form
   :header-rows: 1
   :widths: 7 43 8 24 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-89
     - The design point places the crossover at 11 MHz, but the row bounds the closed-loop -3 dB,
       about 1.7 times higher: 18.4 MHz at the centre, 24.7 MHz at the spread's high end
       (+23.6 %), 25.1 MHz with R and C at 1.2, and 26.3 MHz with the count error of DR-90. The
       -3 dB spreads 1.95:1 over a 1.62:1 loop-gain spread. The formula and the numbers themselves
       check.
     - high (bandwidth_high)
     - The centre crossover at about 9.5 MHz (R1 1.5 kohm, C1 88 pF, C2 1.37 pF, or a lower x),
       which gives 10.1-22.5 MHz over a 29 % spread; the bandwidth stated as closed-loop.
     - model bw_min_mhz and bw_max_mhz over loop gain 0.71-1.29 times, R and C at 0.8 and 1.2
   * - DR-90
     - The fine count reads the 3.3 % step to about 7 %, not 2 %. At M = 13 one count is 1/832 of
       f, so the step is 27 counts; a window can be one count off at its release and one at its
       sample, and the step is a difference of two windows (3.7 % even with a perfect release). The
       budget then reaches 29 %, 1.82:1, and doubling the windows takes the lock time to 3.87 us.
     - high (loop gain, bandwidth)
     - The /2's I and Q states sampled too at each window's end, for a count of 1/(256 M) (1.9 %),
       through the same synchroniser.
     - logic bench at M = 13 with counts at the worst release and sample phases, the code within
       one step
   * - DR-91
     - vr runs out of headroom at ss, 125 C, 0.665 V with R at 0.8: the window's top draws 0.75 mA
       (0.50 mA at ss_hot), and with vr rising as I^0.47 (ngspice, slvt ring fed by a current) vr is
       about 0.62 V, leaving Ptop 0.045 V; gds/I is 27 /V at 0.035 V against the 3.6-5.1 /V
       budgeted (6.8 /V at 0.125 V), so a 10.6 mV equaliser offset at 3 sigma moves the copy ratio
       about 29 %, and a Ptop sized for og 0.255 V there reaches only 0.62 mA, so the window's top
       above vctrl 0.25 V has no gain. The form's expected vr of 0.36-0.53 V also contradicts its
       0.515 V rule (ring sizes assumed).
     - medium (loop gain, window, crossings)
     - Ring and Ptop sized for the highest current at the weakest devices, I = a 0.45 vdd / (0.8 Rv)
       at ss, 125 C, 0.665 V, with 0.15 V kept there.
     - vco bench at that crossing: Ptop \|Vds\|, dI/dvctrl and the copy ratio under the seeds
   * - DR-92
     - The converter's noise line leaves out Rv. At ss_hot, vpre_lo (0.133 V), Rv 240 ohm, the
       relative current noise is 2.26e-8 (amplifier), 1.73e-8 (Rv), 2.44e-8 (Ptop) and 1.54e-8
       (Pconv) /rtHz, 4.05e-8 in all, about 1.8 ps through the loop at fc 8.3 MHz (1.64 ps without
       Rv) against 1.5 ps (estimates; the 4 ps limit holds).
     - medium (jitter budget)
     - Rv's noise budgeted, with vctrl raised at the window's bottom or more current in Ptop and
       Pconv against the ring's.
     - model jitter by source at ss_hot, vpre_lo, from the converter bench's .noise
   * - DR-93
     - The windows' sign and the check window are undefined. Up current into r lowers the ring's
       current (Rv's current is fixed at vctrl / Rv), so the up window reads -s and the down window
       +s, and a signed smaller-of-two always picks up; the check window is not held, so it reads
       s / (1 + x) or s / (1 - x), 3-4 % off depending on the RC.
     - low (code, logic)
     - Magnitudes compared with the sign stated; the unit gate held through the check window too.
     - logic bench with signed counts in both orders; the cp bench's hold in the check window

Found without a failing case in the fourth form: the loop-gain formula (N, band and process drop
out), margin of at least 59 deg over the spread and R, C at 0.8-1.2 (model), the smaller-current
rule for a tri-state detector, the RC as no small-signal pole, the code range (0.76-1.5 times the
target, eps about 0.49-0.98), slew in acquisition, the spur from pump mismatch, and power (about
2 mW for converter and ring at tt). Not checked: the converter's stability and its 300 MHz, charge
injection and droop on the held gate, band overlap after the band capacitors are resized, duty and
quadrature with the swing at vr, the supply gain of 0.07 /V, start-up timing.

Status: no form is built. DR-63 to DR-93 are open under ring_gain in signoff/pending. The fourth
form's findings are on its sizing and arithmetic (DR-89 to DR-93), with fixes that keep its
structure, so a fifth form followed.

A fifth form takes those fixes: the crossover centred at 9.7 MHz (R1 1.5 kohm, C1 88 pF,
C2 1.37 pF) with the bandwidth rows judged on the closed-loop -3 dB, presets at 0.25, 0.35 and
0.45 VDD so the window's bottom is less noisy, the /2's I and Q levels sampled with /M's state at
each window's end, the ring and top source sized for 0.75 mA at ss, 125 C, 0.665 V with R at 0.8,
the up window read as -s and the down window as +s and compared in magnitude, the pump unit's gate
held through the check window too, and the converter's noise line at 1.8 ps with Rv in it. A
fifth fresh reviewer worked it from the specification, its limits and the written form alone,
with linear hand models and three ngspice checks of single devices, so its gain, bandwidth and
jitter figures are estimates.

.. list-table:: Findings on the fifth form
   :header-rows: 1
   :widths: 7 43 8 24 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-94
     - The temperature line is half what it should be. Calibrated at one end and run at the other,
       eps moves 1.2:1, so the gain is +20 / -16.7 %, not 9 %; with the other items added linearly
       (14.6 %) the gain runs 0.687-1.346 (1.96:1), where the closed-loop -3 dB is 9.80 MHz at the
       low end (9.82 MHz with R C at 1.44) and 24.6 MHz at the high end. The -3 dB over crossover is
       1.48 at low gain and 1.92 at high gain, not 1.7 throughout.
     - high (bandwidth_low)
     - The spread budgeted in closed-loop -3 dB; the other items capped at about 9.6 % (count 1 %,
       equalisers 3 %, slope 4 %, code 1.6 %), giving about 11.0-22.6 MHz; or eps given a set
       temperature coefficient.
     - model calibrated at -40 C and run at 125 C and the reverse, every other term at its end, R C
       at 0.64 and 1.44: bw_min and bw_max
   * - DR-95
     - The fine count does not see where /M starts: released on an edge of its own clock, /M starts
       anywhere in one I period after the reference edge, up to 4 quarter-period counts that only
       the window's end sample does not catch, so a step at M = 13 is off by up to 5 of 108 counts
       (4.6 %), 8.3 % if the synchroniser resolves a period late.
     - medium (step reading, bandwidth_low with DR-94)
     - /M's state and the I and Q levels sampled at the window's start too, or /M left running and
       the samples differenced.
     - logic bench with the release at every I phase and a late synchroniser, the step within two
       counts
   * - DR-96
     - The converter's input pair leaves its range below the window's top at ss, -40 C, 0.665 V.
       \|Vgs\| of a pmos_slvt fin at 1 uA is 0.158 V at ss, 125 C, 0.243 V at ss, -40 C and 0.224 V
       at ff, -40 C, so with the tail's 0.152 V the pair works up to about 0.27 V there, below
       vpre_hi (0.299 V); the upward reach falls from about 18 % to about 10 % in frequency and the
       monitor at vpre_hi does not see it (the tail's voltage cold is assumed).
     - high (range_high, reach, lock_every_corner)
     - Both amplifier inputs shifted down by a matched divider with r kept at vctrl, or the window
       lowered at low supply, and the monitor below the converter's limit.
     - converter bench at ss, -40 C, 0.665 V to vpre_hi plus 30 mV; bands at ss, -40 C
   * - DR-97
     - The converter's noise passes its 1.8 ps line at vpre_lo (0.166 V, R at 1.2, 0.277 mA, 8 GHz,
       125 C): amplifier 1.8e-8, Rv 1.4e-8, Ptop 2.0-2.4e-8 and Pconv 1.3-1.5e-8 /rtHz give
       1.86-2.05 ps at the lowest gain and 1.6-1.7 ps at the centre (estimates; the 2.5 ps total
       and the 4 ps row hold).
     - low-medium (jitter budget)
     - The converter budgeted at 2.1 ps, or more ring current at the window's bottom.
     - model jitter by source at vpre_lo, R at 1.2, ss_hot, lowest gain
   * - DR-98
     - The form's expected vr (up to 0.53 V) contradicts its rule of 0.515 V at 0.665 V: at 0.53 V
       the copies keep 0.135 V, where gds/I is 4.1-5.3 /V, at the edge of the 3.6-5.1 /V relied on.
     - low (copy ratios, og headroom)
     - The ring sized for vr at or below 0.515 V at 0.75 mA, ss, 125 C.
     - vco bench at ss, 125 C, 0.665 V, R at 0.8, vpre_hi: each copy's \|Vds\|

Found without a failing case in the fifth form: the loop-gain formula and the design point
(6.09e7 rad/s, 88 pF, 1.37 pF), margin of 59.6 deg or more over gain 0.687-1.375 and R C
0.64-1.44, the windows' signs (chord bias about 1 % at a 5 % current step), the smaller-step rule,
x unchanged by the ring's current at vpre_mid, 0.75 mA at ss, and the lock-time sum (2.77 us;
acquisition from 3 % within 19 ps in 643 ns at the lowest gain, which fits only with a short
lock-detect count). Not checked: power, the spur with the weaker C2 pole, the mixer copies (1-2
units each at Ptop / 32, about 10 % current sigma), droop of the held gate, the converter's
stability, band step against reach.

Status: no form is built. DR-63 to DR-98 are open under ring_gain in signoff/pending. The fifth
review leaves the structure standing and two points to settle before a build: eps's temperature
drift against the bandwidth window (DR-94), which a set temperature coefficient or a tighter split
of the other items must answer, and the converter's input range at ss, -40 C (DR-96).

A sixth form answers those points. The other items of the gain spread are split more tightly
(reading 1.1 %, code 1.6 %, slope and eps over the reach band 4 %, Icp over the reach band 1 %,
equalisers 3 %), with eps's full 1.2:1 counted, and the bandwidth is budgeted in closed-loop -3 dB
(DR-94). The converter's pmos input pair runs at 0.25 uA a fin from a wide tail at about 0.1 V
(DR-96). /M runs free and each window is the difference of a start and an end sample (DR-95). The
converter is budgeted at 2.1 ps (DR-97), and the ring is sized for vr at or below 0.515 V at
0.75 mA (DR-98). A sixth fresh reviewer worked it from the specification, its limits and the
written form alone, with hand models in Python and ngspice runs of its own devices and stand-in
ring (ideal current into vr) on the kit, so its ring, gain and bandwidth figures are estimates.

.. list-table:: Findings on the sixth form
   :header-rows: 1
   :widths: 7 43 8 24 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-99
     - vr cannot meet both of its rules with one ring size. Sized for vr 0.515 V at ss, 125 C,
       0.665 V, 0.75 mA (66 slvt fins, 0.516 V simulated), the ring gives vr - vctrl of 0.040 V at
       ff, 125 C, 0.735 V, R at 1.2, window top (0.1 V wanted), and sized for 0.1 V there it leaves
       Ptop 0.054 V at ss, 125 C, where it cannot carry 0.75 mA.
     - high (lock_every_corner, range rows, copy ratio)
     - Pcas run as a regulated resistor with about 40-50 mV across it, Ptop kept at 0.12 V or
       more (gds/I 6.5 /V, copy drift 3.9 % at 3 sigma)
     - vco bench at both cases: vr, Ptop's and Pcas's \|Vds\|, copy ratio under the seeds
   * - DR-100
     - Lock time: the 1.1 % reading needs 108 reference cycles a window, so four windows take
       1.73 us and the sum is 3.40 us against 3 us.
     - high (lock_time)
     - Two windows (up and down) of 96 cycles, no off or check window, step normalised by the sum
       of the two counts (DR-107); 2.57 us in all
     - model lock_time with the logic's window counts; logic bench's cycle count of calibration
   * - DR-101
     - The fine count's fields are sampled with skew between them: /M's state changes a
       clock-to-q after I, the fb count tens of ps after /M wraps, so a reference edge in the gap
       reads a consistent but wrong value, a whole fb period off in about 1 % of samples (hand Monte
       Carlo with assumed delays); one such sample moves the code by about 7 and the -3 dB to
       9.1-9.6 or 28.1-28.5 MHz.
     - high (bandwidth_low, bandwidth_high)
     - Redundant decode: fb counted on both of its edges and /M's state also latched on I's
       falling edge, the stable copy picked from /M's state and the I and Q levels
     - logic bench with each field's delay and the reference phase swept in 5 ps steps over an fb
       period: the decoded count equals the true one at every phase
   * - DR-102
     - The high end of the bandwidth has about 3 % of gain to spare, not 9 %: at gain 1.328 and RC
       at 1.44 the -3 dB is 24.1 MHz; 25 MHz is reached at 1.366 and 10 MHz at 0.691, and the
       design point is not at the centre of that span.
     - medium (bandwidth_high)
     - Design gain at the geometric centre of 0.691-1.366 (0.97 of the sixth form's point), with
       DR-101 and DR-103 in the spread
     - model bw_max, calibrated hot and run cold, R and C at 1.2, each term at its end
   * - DR-103
     - With up-down mismatch d the loop settles where only one pulse widens, so the small-signal
       gain is min(Iup, Idn), not the mean: at d = 10 % the low end falls from 0.744 to 0.707 and
       the -3 dB to 10.28 MHz.
     - medium (bandwidth_low)
     - d bounded to 4 % over the window and under the seeds, -d/2 counted at the low end
     - cp bench under the seeds; model with a static mismatch and a real reset pulse
   * - DR-104
     - Acquisition in 0.7 us is tight at ss_hot with RC at 1.44: 0.58-0.79 us to 20 ps from a
       3-10 % error before the lock detector's count; neither the criterion nor the release error is
       given.
     - medium (lock_time)
     - Criterion and release error (half a band step and a count) stated, 0.9 us or more left for
       acquisition and detection
     - model lock_time at ss_hot with the worst release error and the logic's detector
   * - DR-105
     - The drain equaliser's input noise reaches the ring's current through gds/I and is left out
       of the converter's share: 0.57-1.76 ps at the lowest gain, so the share is 2.06-2.65 ps
       against 2.1 ps (estimate).
     - medium-low (jitter budget; random_jitter stretch row)
     - The equaliser's loop slowed to 1 MHz or less, so the PLL takes out its noise, or its pair
       sized for 3.5 nV/rtHz
     - converter noise with the equaliser in, at vpre_lo and vpre_hi, ss_hot
   * - DR-106
     - The named currents already take 2.1 mW at tt with lock at vpre_hi (converter branch
       1.58 mA, ring 0.63 mA, the amplifier's pair at 3 nV/rtHz 0.24 mA), above the form's power
       line once dividers, mixers and buffers are added.
     - low (power line of the plan; the 40 mW row is far)
     - Budget recomputed from the built blocks
     - power bench at tt, 8 GHz
   * - DR-107
     - The step's normalisation is not stated: compared with a nominal count it is off by the
       band's offset from N f_ref, a few percent.
     - low (bandwidth rows)
     - s = (count_down - count_up) / (count_down + count_up)
     - logic bench with the band's frequency 5 % off N f_ref
   * - DR-108
     - ngspice converged to a false operating point for a 940-fin slvt pair at ss, -40 C (gate
       current 2.3e18 A, \|Vgs\| 0.05 V); a bench at ss, -40 C could read it as a pass.
     - low (bench integrity)
     - Benches that read an operating point check the gate currents and fail otherwise
     - converter range run at ss, -40 C with the check
   * - DR-109
     - The usable range for the range rows is taken from the pump (0.05-0.635 V), but the ring's
       current stops following vctrl well inside it (Ptop at 0.15 V near 0.75-0.8 mA at ss_hot, the
       pair's gm at half near 0.50 V at ss, -40 C).
     - low-medium (range_high)
     - Range bounded by the converter's gm, Ptop's saturation and the pump's matching
     - bands bench with Kvco and Ptop's \|Vds\| at the range ends

Found without a failing case in the sixth form: margin of 59.3 deg or more over gain 0.744-1.328
and RC 0.64-1.44 with the delay, vr pole and converter; eps's temperature ratio 1.157-1.166
(simulated, within the 1.2 budgeted); drift at fixed current 0.955-1.087; eps at vpre_mid
0.56-0.72, so the code lands at about 11-24; the input pair at 0.25 uA a fin (\|Vgs\| 0.200 V at
ss, -40 C, gm at vpre_hi plus 30 mV 93-95 % of its mid value); vr 0.516 V at ss, 125 C, 0.75 mA;
Ptop's gds/I 4.4 /V at 0.15 V; og's load 18-21 fF from Ptop and Pconv; vr ripple 3.5-7.7 mV with
0.4 pF; reach -17.7 to -21.8 % and +14.7 to +19.4 % from vpre_mid; the converter's four noise
items at 1.61-1.98 ps; the pair's gate leakage 0.11 nA or less. Not checked: the converter's and
equalisers' loops, the enable sequence, the supply gain, the spur with the weaker C2 pole, the band
step, the mixer copies, the pump's RC and hold, the ring's own noise, the logic, the flow and the
runs' CPU time.

Status: the sixth form is built on the branch ring14 with the fixes of DR-100, DR-101, DR-103's
bench, DR-107, DR-108's gate-current check and DR-109's bench taken in; DR-99's wide Pcas and DR-105's slow equaliser are not
built. Its benches do not pass yet (doc/failures.rst, "Ring and pump change, first build").
Two tests ran on that branch: DR-101's logic-bench cases decoded every sample of a whole fb period
in 5 ps steps with each field's delay at its ends, and DR-100's sequence locked 1.940 us after
reset; both ran on the model's design-point figures, not on measured ones. DR-109's bands bench
ran at the three corners (Kvco and Ptop's \|Vds\| printed, every bands row met, schematic). The
rest have not run. DR-63 to DR-109 stay open under ring_gain in signoff/pending.
