Design failures
===============

Each failure met while the blocks and benches were built, with its cause and its fix. All runs are
schematic simulations in ngspice 45 on the kit's BSIM-CMG models. Entries marked open are still
listed in signoff/pending or in the block's own results.

Simulator and kit
-----------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - Operating point singular in every deck, kit flops included
     - The compiled BSIM-CMG devices leave internal nodes (thermal, drain) with no dc path.
     - ``.option rshunt=1e9`` in every deck (1 nA at 1 V, far below any bias current).
   * - Runs stopped with too small a time step wherever a behavioural edge met a transistor input
     - A B-source or XSPICE edge with 5 ps steps drives the kit devices into non-convergence; it
       was seen with a pulse, a tanh edge, d_osc and square sources alike.
     - The settling run takes its fb from the XSPICE ``sine`` oscillator, squared by a transistor
       driver, so no behavioural source has a fast edge.
   * - A failed ``.meas`` left a figure at zero
     - ngspice keeps an old or zero value after a failed measure.
     - Every run must print ``bench done`` and no error line, and a failed measure is an error.
   * - The resource report ``Stack = 0 bytes.`` was read as a figure
     - The figure parser took any ``name = number`` line.
     - Only lines before ``bench done`` are figures, and a unit word is allowed, a sentence is not.
   * - Operating point of the kit flops and the pump needed source stepping
     - Gmin stepping prints a singular-matrix warning on nodes carrying no current.
     - A recovered warning is not an error; an aborted or interrupted run still is.

Oscillator (qc_vco)
-------------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - Bands could not cover 6.2-8.4 GHz at both ss_hot and ff_cold with a 2.2x span
     - The ring runs 2.6 times faster at ff_cold than at ss_hot.
     - Binary band capacitors giving 4.3x in all, 1.35-1.48x a band.
   * - Gain from 0.2 to 1.6 /V across the window with one control device
     - One lvt tail device goes from weak to strong inversion inside the window.
     - slvt and rvt tail devices in parallel; 2.35:1 is left inside a band at tt (open).
   * - Duty at ck 1-2.5 % low
     - The duty loop compared ck with the buffer's inner node, then with a divider hung from the
       enable inverter, which dropped 30 mV.
     - A resistor divider from vdd with an nmos switch at its foot.
   * - Duty loop rang by 10 % for 4 ns after power-up
     - Two averaging poles in the loop.
     - One pole, a 3 kohm zero and a 16-fin amplifier tail.
   * - 87 uA in power-down
     - The ring was parked low by a small nmos against a 192-fin pmos.
     - Parked high by a pmos, with the tail open.

Pump, bias and filter (qc_cp, qc_bias, qc_lpf)
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - Bias core at 30 uA instead of 5 uA
     - Rb was chosen by a weak-inversion hand estimate.
     - Rb = 13 kohm from a sweep.
   * - Preset buffers 16-42 mV off at ss_hot
     - Single-stage buffers with low gain; the low buffer's input pair in triode.
     - Two-stage buffers with slvt output devices.
   * - Up and down 7.8-9 % apart at ss_hot
     - The first replica amplifier's pmos half went into triode.
     - A rail-to-rail current-mirror amplifier, 0.5 % left.
   * - Icp.R1 spread 4.99 % over rscale at ss_hot
     - Drain-induced barrier lowering in the code and fold mirrors.
     - Mirrors at l=120n, wider steering switches; 4.1 % left.
   * - Presets slew-limited at ss and -40 C
     - 1 pF of preset decoupling and a 0.5 pF compensation capacitor.
     - Decoupling removed, Cc = 0.2 pF; start-up under 27 ns.
   * - Crossover would sit at the bottom code of the pump
     - The ring's relative gain is 1.1 /V, not the 0.5-0.6 /V of the plan, so 10 MHz needs
       Icp.R1 of 0.23 V where the pump gives 0.53 V at mid code with 6 kohm.
     - R1 = 3 kohm, C1 = 26.5 pF, C2 = 0.76 pF; mid code then gives 0.26 V.
   * - Preset of vctrl settles to 5 mV only after the 32-cycle wait at ss_hot (open)
     - The 32-fin mid preset switch; a 64-fin switch broke the operating point at tt.
     - Not fixed; the sequence keeps its 32-cycle wait and takes the far count a few millivolts
       short of the preset (``doc/logic.rst``, start-up sequence).

PFD and dividers (qc_pfd, qc_div2, qc_divm)
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - PFD operating point failed or sat at a metastable half-supply state
     - With rst low and both inputs low the set nodes can store a state.
     - Weak keepers on the set nodes, and rst held high at the operating point in every deck.
   * - PFD reset pulse 64 ps at ss_hot
     - rvt devices, a series-pmos NOR and l=40n delay stages.
     - NAND of the buffered set nodes, all lvt, l=30n stages: 32-57 ps over corners.
   * - PFD outputs too weak
     - They were sized for small gates, but the pump switches are 40 and 32 fins.
     - nfin 12 output drivers, complement skew 1.8 ps.
   * - qc_div2 duty 50.5 % and spacing 0.6-0.9 deg late
     - The TSPC latch rises in two stages and falls in one; the ckb inverter was small.
     - Rising pmos nfin 4 and ckb inverter nfin 4: duty 50.0 +- 0.1 %, spacing within 0.5 deg.
   * - qc_divm stuck
     - An internal node named m1 shorted to the mode port.
     - Internal nodes renamed.
   * - qc_divm divided by 2 or 3 in place of 16 once it was driven by qc_div2
     - Both were held in one reset, so /M saw no clock while in reset and left it in an illegal
       state of its twisted ring; a pulse source that ran through the reset had hidden it.
     - qc_div2 is reset by the ring's pd alone (its master-slave order fixes I ahead of Q), so the
       /M input runs whenever its own reset is released. Tied low instead, the /2 left the whole
       deck's operating point without a solution at tt.
   * - One reset for PFD and dividers would stop fb during the band search
     - The search counts fb while the PFD is held.
     - qc_top has rst for the PFD and rstm for the dividers.

Phase mixers and buffers (qc_mixer, qc_obuf)
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - Duty followed the code with a one-stage replica
     - The ring starves only its falling edge, so one stage delays the two edges differently.
     - Two ring stages for each copy, the late copy's nodes 30 % heavier, no fixed cells.
   * - Step 0.71-0.78 deg when the bias matched the clock
     - The step was tuned at a fixed mid bias.
     - Bench biased from the ring's own tuning; late-copy load raised from 22 to 30 %.
   * - Duty moves 0.49 % with code at ss_hot (open)
     - Rising step 13 % larger than the falling step there.
     - Not fixed; candidate: split the late copy's extra load unequally.
   * - Buffer rise 52 ps at ss_hot (open)
     - The output pmos is short for 14 fF.
     - Not fixed; candidate p14/n16 and a retune of the chain's duty.

Detector, comparator and monitor (qc_qdet, qc_comp, qc_vmon)
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - Averager slower than planned
     - The XOR pull-up adds about 10 kohm to R1.
     - 15k/25f/50k/10f in place of 20k/30f/60k/10f.
   * - Trim successive approximation landed one code low
     - The residual lay between minus one step and zero.
     - Half a step of varactor switched by az.
   * - Trim range 2.6 sigma
     - 24 nm varactors.
     - 30 nm varactors, 3.0 sigma.

Loop benches
------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - A phase-integrator fb drove the settling run into too small a step
     - See the simulator entries above.
     - XSPICE sine oscillator on the fitted ring curve, squared by the bench driver.
   * - Settling run stopped with too small a step at ff_cold with 5 ps steps
     - The pump and PFD switching is stiff at -40 C; a sine reference did not help.
     - 2 ps steps in the settling run, and 320 ns of run in place of 600 ns to pay for it.
   * - The whole deck costs 66 ms a time point with eight kit flops
     - About 1150 BSIM-CMG devices and the flops' extracted networks.
     - The loop deck loads the buffers with the flops' Liberty clock-pin capacitance; the power
       bench keeps the flops.
   * - Settling run stopped with too small a step at tt with a 10 ps step limit
     - The bench drivers' 0.15 fF nodes hold less charge than the default chgtol, so the truncation
       error never shortened the step across their edges.
     - chgtol at 1e-16 in the settling deck. The step then follows the edges and runs up to 10 ps
       between them.
   * - The power bench found no operating point at ff_cold with the wire load doubled (trouble
       node xdref.mid)
     - The driven flops, each with qn tied to d, leave latches that gmin and source stepping do not
       resolve. With the KLU solver the same deck failed at 0.15 fF too, while the loop deck without
       the flops converged.
     - The flops start from a stated condition, ck_i, ck_q and every qn held low for the operating
       point. The bench gave 2.916 mW at ff_cold with 0.30 fF.

Model and model bench
---------------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - The model's first step after a release drove vctrl up by about 0.47 V and the loop slipped cycles
     - The PFD took the reference edge on which it was released, so up stayed on for a whole period
       until /M's first edge a full count later.
     - The logic releases the PFD just after that edge, so the model's PFD misses it (and the first edge
       after construction).
   * - Ring ramp stopped with too small a time step on vctrl
     - Trapezoidal steps at the ramp's corners stall at 1.5 ps steps at some bands and temperatures.
     - The bench reruns that band at two thirds of the step, and later ramps at the same temperature
       start at the finer step (4 of 6 ramps at -40 C stalled at 1.5 ps).
   * - Ramp curve rejected as not rising
     - At the top of the ramp the ring lags the turn, and at 0 V the curve is flat, so cycles there are
       out of order.
     - Only the cycles that bracket the grid (0.10 to 0.55 V) are checked and used; up and down sweeps
       are averaged in ln f, which takes out the lag to first order (0.5 to 1.2 % apart before it).
   * - Every charge kick gave a shift of the same sign
     - vctrl held through 1 Mohm on the filter was walked by the ring's own kickback, 4 mV over 10 ns.
     - vctrl held stiff (100 ohm, 2 pF) in the kick run; the pump and filter noise are counted apart.
   * - Grid of unkicked edges drifted by 80 fs a cycle
     - The supply steps ahead of the kicks left the output buffer's duty loop settling for 2.5 ns.
     - Supply steps after the kicks; the grid is fitted from 2.5 to 3.7 ns.
   * - Grid residual of 8 fs with nothing kicked
     - The /2 loads alternate ring cycles differently.
     - The grid is fitted with an alternating term.
   * - Pump currents from bit weights 2.8 % high at code 15
     - The code mirror's drain voltage moves with the total current.
     - Every code is measured at the lock-region vctrl.
   * - lock_time failed at once with the bench's parameters
     - The logic's harness built the quadrature model, whose figures the model bench does not measure.
     - The logic bench leaves the quadrature model out of its lock-time run.
   * - The ring tables' slope at the lock points that set the rows read 2.6 to 3.8 % low against
       8 ns ramps, and five of eight bands at tt reran their 2 ns ramp at 4 ns
     - A cycle's mean frequency was placed at the cycle's mean vctrl and the grid read on a straight
       line between cycles, which is 0.4 to 1.8 % off on a bent curve at 2 ns.
     - A cubic through the four nearest cycle means, solved for f at each grid voltage, and the
       ramp's simulated tail read too: within 0.9 % in slope and 0.12 % at the lock points, from one
       2 ns ramp (model bench, tt, ss_hot, ff_cold).
   * - benches/model.py imported itself in place of the model package
     - The script and the package share a name, and a script's own folder comes first on the path.
     - The repository root is put first.
   * - The path after the loop (ring buffer, /2, mixer at codes 0, 8, 15, buffer) could not be added to
       rj_ps: with the path held at seven points before each crossing and read by .noise, the /2
       read 2.8e5 ps at ff_cold, the path transient found no operating point at ss_hot, and with a
       zero start (uic, coupling cap charged to its mean) one held point at tt gave an admittance
       that did not rise from 10 kHz to 10 GHz, so its capacitance could not be read
     - The /2's dynamic nodes hold almost no conductance, and the decay taken before the first
       point used C/G without bound. A strongly driven node leaves too little susceptance against
       its conductance to read C from magnitudes alone. At tt the first try gave 0.057 ps for the
       path against 0.843 ps for the loop, at 1.25 CPU minutes a corner.
     - Not in place (jitter_path in signoff/pending). To try next: the decay bounded by the time
       since the node's previous crossing, C read from the phase of the admittance or at a higher
       frequency, and the operating point from the transient's own levels.

Logic
-----

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - The band output went unknown at the first fb edge in the logic bench
     - The testbench set ``rst_n`` to 0 in its declaration, so it never fell. The fb-domain counter
       has an asynchronous reset and no fb edge while ``rst_n`` is low, so it was never reset.
     - ``rst_n`` starts unknown in both testbenches, so its fall is an edge. The counter needs no
       clock in reset in silicon, where the reset is a level.
   * - The drift case saw lock claimed for 54 cycles with vctrl outside the window
     - Lock fell only after two bad 32-cycle windows, up to 96 cycles after ``lo`` or ``hi`` rose.
     - ``lo`` or ``hi`` held for 8 cycles drops lock at once.
   * - The comparator's offset searches in the model ran to an end
     - ``model/quad.py`` lowered the trip with a higher offset code, where ``qc_comp``'s varactors
       and the comp bench raise it, and it left out the half LSB that ``az`` takes off the trip.
     - The model follows the circuit (the trip rises with the code, half an LSB lower with az).
   * - The mode applied read back on bit 8 of the control register, where a write of 1 restarts the
       search
     - Field placement.
     - The mode applied reads on bits 13:12 and bit 8 reads 0.
   * - The loss-of-lock case read ``lock_lost`` as 0
     - The bench read the status register two cycles after the lock flag fell, before the
       sequencer's own edge had set the flag.
     - The bench reads the status four cycles later.
   * - The model bench's lock-time call failed on the tt figures
     - The lock-time run built the comparator model, which needs the quadrature figures that the
       model bench does not measure.
     - The lock-time run leaves the comparator out, since no decision is used before lock.

Band and ring benches
---------------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - The bands bench took 5.6-6.2 CPU minutes a run unloaded and up to 9.9 in CI, 60-81 over its
       nine runs
     - The ring deck carried the whole /M (112 of its 180 devices) behind qc_div2, ran every band
       for 5.5 ns at a 1 ps step and reloaded the models at each ``reset``, and the pump match came
       from the cp bench's deck, which also steps 16 codes through source-stepped operating points.
     - The ring deck (``benches/ring.sp``) keeps qc_div2 and loads i with a copy of /M's input
       inverter; bands and vctrl change by ``alter``; each run is sized from the slower run before
       it (1.2 ns plus two periods to settle, three periods measured, a step of a hundredth of a
       period between 1 and 2.5 ps). The pump match has its own deck (``benches/bands.sp``) with
       the presets and the two sweeps only. 0.89-0.95 CPU minutes a run for 24 ring points in
       place of 16 (bands bench at tt 25 C, ss_hot 125 C, ff_cold -40 C, schematic).
   * - The old ring deck read the top of the window 0.3-0.5 % low
     - vctrl came through 6 kohm and 0.38 pF (2.3 ns). When the ring starts, the tail's gate
       charge pulls vctrl 18 mV down, and it was still 10 mV low in the 1.5-3.5 ns over which the
       frequency was measured (band 7 at 0.5 V, tt: 68.51 ps there against 68.23 ps settled).
     - vctrl through 300 ohm (a tenth of R1) with the filter's C2 (0.76 pF), which still sets the
       ripple at the ring's frequency. vctrl settles within 0.2 mV in 1 ns, and the period
       measured after 1.2 ns plus two periods is within 0.04 % of a 12 ns run with R1 itself.
   * - Probe run stopped with too small a time step at ff_cold, -40 C
     - A 3 ps maximum step on the first, rough run; the kit devices at -40 C need 1 ps there, as the
       loop's settling run found before.
     - The probe runs at 1 ps for 2.5 ns, and no sized run takes a step over 2.5 ps.
   * - A cubic in ln f missed the measured tuning curve by 0.58 % (vco bench, tt)
     - The curve is S-shaped: the relative gain goes from 0.23 /V at the bottom of the window to
       1.8 /V in the middle and back to 0.77 /V at the top (band 0, -40 C, secants of 59 mV).
     - A monotone piecewise cubic (Fritsch and Carlson) through nine points of ln f; the bench
       prints the worst error at an inner point left out of it.
   * - bands.py failed to import while benches/model.py existed
     - The script's folder comes first on the module path, so ``import model`` in qclk.pll found
       benches/model.py and not the model package.
     - bands.py and vco.py put the project's root ahead of benches/.

Oscillator tail (qc_vco, converter-fed tail)
--------------------------------------------

These entries come from the work on a ring whose relative gain holds still as the lock point moves
with temperature. All runs are schematic simulations in ngspice 45, ring loaded by its /2, from
exploration decks that are not kept in the project (frequency from the rising edges of n1 after
1.5 ns, 1 ps step); the candidate itself is ``spice/candidates/qc_vco_vi.sp``. The drift spread is the largest ratio of relative gain d ln f/dv over the lock
points that one frequency reaches at -40, 25 and 125 C inside the 0.15-0.50 V window, read from a
cubic fit of ln f against vctrl through eight points.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - Present ring: drift spread 7.2 (band 0), 12.6 (band 3), 13.8 (band 7) at tt
       (present ring, tt at -40/25/125 C, schematic)
     - The tuning curve is S-shaped. Below about 0.25 V the slvt and rvt tail devices are in weak
       inversion and the fixed share carries the ring, so the gain is 0.41 /V; at the top vs falls
       to 80 mV and the tail devices enter triode, so it is 0.63 /V; in between it is 1.64 /V
       (band 0, 25 C, finite differences). Temperature moves the lock point from the steep part to a
       flat one.
     - The tail current is taken from a voltage-to-current converter (amplifier, pass pmos and
       resistor), so its slope is set by a resistor.
   * - A degenerated tail device driven by vctrl could not be linear over the window
       (DC sweeps of single devices, tt, -40/25/125 C)
     - An slvt device at l=40n carries 0.03-0.44 uA a fin at 0.15 V, and its gm at a fixed current
       moves 1.35-1.5 times over temperature in every inversion level. Degeneration needs gm.R of
       2 or more, so 0.17 V across the resistor, which neither the window nor vs (80-180 mV) allows.
     - Converter in its own branch with a mirror into the tail.
   * - Slvt ring nmos alone did not remove the S-shape (present tail, slvt ring nmos, band 3, tt):
       drift spread 13.6
     - The flat ends come from the tail devices, not from the ring.
     - Kept for the converter design, where it lifts vs by about 70 mV.
   * - Smaller ring nmos (96 fins) pulled vs below zero with an ideal current tail
       (characterisation deck, 125 C)
     - A weaker pull-down needs more gate drive, so its source sits lower.
     - Ring nmos 256 fins slvt, which holds vs above 0.178 V in every sweep.
   * - Converter slope rose 2 times at the window top (pass pmos 16 and 32 fins, DC, tt)
     - The pass pmos has 0.2 V (0.165 V at ss) across it at 0.5 V and left saturation, so its
       copy, which sees 0.4 V, carried more.
     - Pass pmos 192 fins at l=80n (weak inversion), copy 384 fins. The slope still rises toward
       0.5 V (by a third at tt, by up to 80 % at ss at 125 C), but at a fixed current it moves 8 %
       or less between -40 and 125 C, because the hot lock point sits lower.
   * - Converter slope 10 % low at 0.15 V and 125 C (DC, tt)
     - Loop gain falls to about 37 at the bottom of the window at hot, because the pass pmos carries
       only v/Rv and its gm.Rv is about v/(n.VT).
     - A 32-fin sink at r adds about 30 uA through the pass pmos; the bottom slope then holds within
       3 % over temperature.
   * - A slope bump at 0.10-0.15 V with the sink at l=80n (DC, tt)
     - The sink left saturation with r at 0.1-0.15 V.
     - Sink at l=200n.
   * - Converter loop phase margin 32 deg at ff_cold mid window, overshoot 74 % on a 10 mV step
       (AC loop-gain and step runs, vs held at 0.2 V)
     - Both input pairs conduct in mid window and the bias current is highest at ff_cold, so the
       unity-gain frequency reached 6.6 GHz against a second pole near 5-10 GHz.
     - Cog 60 fF with a 1 kohm zero and an lvt nmos pair; with the kick capacitor in place the
       margin is 64 deg or more at tt, ss_hot, ff_cold and the crossed temperatures.
   * - Start-up of the converter took 1.1-1.9 ns to 0.1 % (tt, ss_hot, ff_cold)
     - The amplifier slews og from vdd with about 20 uA into its gate load and Cog.
     - A 40 fF capacitor from power-down, delayed by one more inverter, kicks og down at release:
       0.65, 1.08 and 0.56 ns. 60 fF overshot at ss_hot (1.91 ns).
   * - Netlist would not load: device rz already exists
     - The new zero resistor took the duty loop's name.
     - Renamed rzc.

Crossings
---------

Failures met when each block's own bench ran at the specification's crossings (doc/crossings.rst).
All are open: the fix belongs to the block's owner.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - comp bench stopped at seed 17 at ss, -40 C, 0.665 V (trip at the edge of the residual's
       +-8 mV bracket)
     - The offset trim spans +-26.3 mV there (+-42.1 mV at ss_hot), 1.96 sigma of a 13.4 mV offset
       spread; seed 17's 39 mV is beyond code 0. The MOS varactors switch less capacitance at the
       higher threshold of ss at -40 C (likely; not traced further).
     - Not fixed (open): a trim whose range holds 3 sigma at ss, -40 C.
   * - comp residual after trim above half the largest step at every crossing
     - The successive approximation lands one code from the nearest for some seeds; the residuals
       lean negative, which points at the half-step varactor switched by az.
     - Not fixed (open); tt shows it too (3.88 mV against 3.07 mV).
   * - vco bench printed duty_settle_ns = nan at ff, -40 C, 0.735 V, R and C at 1.2
     - The duty loop's R and C scale, so it overshoots to 76 % and settles at 3.85 ns, after the
       bench's 3.7 ns run for ff_cold ends.
     - Not fixed (open): a run long enough for the slowest duty loop.
   * - Pump preset at ss, -40 C, 0.665 V takes 217 ns to reach vpre_mid within 5 mV
     - vctrl follows C1 through R1 behind the preset switch; the first band-search window opens
       200 ns after reset, with vctrl 6.9 mV low.
     - Not fixed (open), as at ss_hot.

Bandwidth and phase margin (rows bandwidth_low, bandwidth_high, phase_margin)
-----------------------------------------------------------------------------

The three rows miss at every corner. Each attempt is listed with the figure it reached and the run
that gave it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - attempt
     - design
     - result
     - cause and next step
   * - 1
     - Pump code from the gain that the logic measures in the chosen band: fb counts over 64
       reference cycles at vpre_mid and at the far preset, code from a table (model/pumpcode.py,
       rtl/qc_pump_table.svh).
     - Closed-loop bandwidth 7.37-36.27 MHz at tt, 9.54-41.95 MHz at ss_hot, 7.07-45.21 MHz at
       ff_cold; phase margin 52.86, 43.22 and 43.00 deg (model bench, model on schematic block
       figures, N = 26 to 32, calibration and operation at each temperature end, R and C at 0.8 to
       1.2).
     - The ring's tuning curve is S-shaped, so the secant reads 0.9-1.1 /V where mid-window lock
       points see 1.4-1.9 /V, and temperature drift after calibration moves the lock point by up
       to 0.12 V with the code fixed. The loop gain spreads 4.8-7.5:1 against the 2.14:1 that the
       rows allow (vco bench: gain spread 5.2:1 at tt, 78:1 at ss_hot, 6.2:1 at ff_cold).
   * - 2
     - A ring whose tail current comes from a voltage-to-current converter (amplifier, pass pmos
       and a 9.4 kohm resistor, mirrored about 15 times into the tail), so that df/dv is set by a
       resistor and holds still with temperature. Kept as a candidate in
       ``spice/candidates/qc_vco_vi.sp``, not in place.
     - Relative gain over the lock points that one frequency reaches from -40 to 125 C within
       1.11-1.22:1 in bands 0, 3 and 7 at tt, ss and ff (against 7.2-13.8:1 for the present ring by
       the same method); range 2.64 GHz I/Q at the bottom (ff, 125 C) and 4.77 GHz at the top (ss,
       -40 C); overlap at least 18.0 %; duty at ck within 0.76 %; 1.18 mW at 8 GHz, tt (scratch
       decks, ring loaded by its /2, schematic). Not run through the model, loop or mixer benches.
     - Not put in place because the converter's branches run at tens of uA: the tail current noise
       is 92 ppb/rtHz white against 7.2 for the present tail, and a first ring-noise run gives 3.4
       times the node noise, an estimate of about 2 ps of ring jitter against 0.23 ps (estimate from
       device noise, unsettled run). The mixers' replicas copy the old tail and would no longer
       track the ring. Next: raise the converter's currents, give qc_mixer the same tail, and run
       the model's jitter and the quad figures on it.
   * - 3
     - A slow centring path (gm-C integrator on a second starving input, vctrl held at vpre_mid
       after lock) with the code chosen for the gain at vpre_mid.
     - Reviewed before building, with eight findings (DR-34 to DR-41 in doc/design_review.rst).
       The worst case found by hand calculation still gives 5.5-6.6 MHz and 49 deg.
     - Not built in that form. Centring at vpre_mid leaves the shape of the curve and the
       integrator's offset in the loop gain. The change was revised (attempt 4).
   * - 4
     - The centring path built in its second form: qc_cent (gm-C integrator, 2 pF x cscale) on a
       copy of the vctrl devices in the ring's resized tail and in both mixer replicas, cen_en
       raised by the logic at lock, the pump code rule as built. Reviewed before building
       (DR-42 to DR-49).
     - Lock is held over -40 to 125 C (logic bench drift cases), but the loop figures are worse:
       bandwidth 8.20-60.78 MHz at tt, 7.00-59.46 MHz at ss_hot, 9.05-55.43 MHz at ff_cold; phase
       margin 39.36, 31.65 and 46.95 deg; loop gain spread 8.1, 9.5 and 6.8:1 (model bench, model on
       schematic block figures, sweep over N, calibration and running temperature, uncentred and
       centred lock points with the integrator's offset at 0 and +-3 sigma, R and C at 0.8 to 1.2).
     - The centred lock point is vpre_mid plus the integrator's offset (17 mV sigma). There the
       vctrl devices sit near threshold, so their gain follows the offset nearly exponentially
       (0.90-2.51 /V over the worst cases), and the code set at calibration on an uncentred secant
       swings from 0 to 13 between calibration temperatures. Next: an offset trim or chopping in
       qc_cent, and a pump code set after the centring settles from a gain measured at the centred
       point. The resized tail alone cuts the drift at fixed vctrl from 17-21 % to 2.6-4.4 %, which
       may let the centring act only near the window's ends (a further change, to be reviewed).
   * - 5
     - The converter-fed ring with a pump copied from it and the crossover measured at
       calibration (the sixth written form, reviewed six times, DR-63 to DR-109): Ptop 64 units
       and Pconv 160 (a = 0.4), Rv 200 ohm, pump unit from a 36-unit replica on og, code five bits,
       up and down windows steered into the converter's node r, fine count, filter 1.5 kohm, 88 pF,
       1.37 pF. Built on the branch ring14, not in place on main.
     - The blocks stand but their benches do not pass yet, so the model bench has given no row.
       From the block benches (schematic): a 0.397-0.400 and eps 0.66-0.77 over the window at the
       three corners, Icp / ring current 0.125 at every corner, up-down sigma 1.8-2.4 % under 16
       seeds. The model on the design point alone (not measured) gives 11.40-22.02 MHz and at
       least 61.6 deg.
     - The open points are listed under "Ring and pump change, first build" below. Next: finish
       the blocks, then the model bench at the three corners.

Ring and pump change, first build
---------------------------------

Failures met while the sixth form of the ring and pump change was built (on the branch ring14,
not in place on main). Every figure is schematic, from the block benches as they stand on that
branch, one corner a run.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - The converter latched at ss, -40 C when vctrl fell fast: og followed the first stage down
       and r ran to 0.52 V
     - The Miller second stage (then weaker than the first) pulled og up more slowly than the
       first stage pulled it down through the compensation capacitor.
     - The second stage runs 200 uA, more than the first stage's 160 uA.
   * - The drain equaliser could not reach Pcas's gate, and its added follower then drew 72 uA in
       power-down
     - The five-transistor amplifier's output range stops above the gate voltage Pcas needs.
     - An nmos follower after the amplifier, its input clamped in power-down.
   * - The converter's loop gain fell to 24 at the window's bottom at 125 C
     - The input pair's mirror load left the pair near triode there.
     - The load widened to 192 fins.
   * - vr - vctrl is 0.05 V at ff, 125 C, 0.735 V, R at 1.2, window top, and the equaliser leaves
       Pconv's drain 14 mV above vr there
     - Pcas's gate sits at its floor, so Pcas cannot drop less (DR-99). A wider Pcas (1280 fins)
       mends that case but moves a by -4.5 % at ss, 125 C, 0.665 V, window top, where the
       equaliser then cannot raise Pcas's gate far enough; 512 fins with a 32-fin follower keeps a
       within 0.8 % at both cases but its bands run did not converge.
     - Open: more gain and output range in the equaliser.
   * - The equaliser's offset is about 3.5 mV sigma, against 2 mV
     - 16 units a side under the project's per-instance threshold draw.
     - Open: about 50 units a side, or the loop slowed (DR-105).
   * - The converter's jitter share is 3.11 ps at vpre_lo, ss_hot, R at 1.2, against 2.1 ps
       (estimate from device noise: amplifier 2.21, Ptop 1.67, Pconv 1.06, Rv 0.89, equaliser
       0.35 ps); its input noise is 5.4-5.8 nV/rtHz at ss_hot against 3
     - Ptop, Pconv and Rv alone take 2.14 ps at the shared unit's gm/I. A first stage of twice the
       width (amplifier 1.58 ps, total 2.71 ps) latched at ss, -40 C on a fast fall of vctrl, and a
       second stage doubled with it oscillated at ff, -40 C, window top.
     - Open: a lower gm/I in the top unit (longer or degenerated) or a new split of the jitter
       budget.
   * - The vco bench's 10 mV supply step read 0.25-4.5 /V
     - The step was read before the converter settled, so it is no 1 MHz figure.
     - Two runs with the ring running, at vdd and at vdd + 10 mV through 0.5 ohm, each read over
       the last 1 ns of a 5 ns level: 0.0131, 0.0040 and -0.0024 /V at vpre_lo, vpre_mid and
       vpre_hi at ss_hot, against 0.07.
   * - The pump's up current moved about 2 % when a steering branch let its idle drain go
     - The idle drain ran to the rail and kicked the unit's gate by about 1.3 mV.
     - The idle side stays on the dummy node, whose buffer gained an output stage.
   * - The pump's up-source loop shifted its offset within the window
     - Its two-pair amplifier hands over between the pairs inside the window.
     - One pmos pair.
   * - The held gate drooped about 1 nA in the hold run
     - The simulator's 1 Gohm shunt on every node, not the circuit.
     - The hold deck raises the shunt to 1e13 ohm; droop then 0.04 % of Icp over 1.1 us at tt.
   * - The pump's hold run stopped at ss_hot ("timestep too small" at the first window edge) and
       found no starting point at ff_cold
     - Control edges of 1 ns shrank the time step until the standing ring left its balance point,
       and a node shunt of 1e10 ohm or more stalled ss_hot's first step.
     - Control edges of 10 ns and the default shunt: the run completes at the three corners. The
       held gate's droop it reads (1.4-2.6 % over 1.09 us) is mostly the 1 Gohm shunt (0.1 mV/us
       at tt with 1e12 ohm, not run at the other corners).
   * - Under 16 seeds the pump's 10 % matched range ended at 0.26-0.28 V at tt and ff_cold, under
       vpre_hi
     - The replica equaliser's single-instance loads gave it up to 24 mV of offset (seed 13), and
       with the standing ring's vr near 0.59 V it left its range, so the replica's drain ran to vdd.
     - Loads built from 8 units and every pump unit two devices in series: matched range
       0.12-0.40 V at tt and ff_cold, 0.16-0.36 V at ss_hot. The dc runs still see the standing
       ring's vr (0.52-0.62 V); no run with the ring running was made.
   * - The pump's up-down mismatch is 1.8-2.4 % sigma under 16 seeds, against 1.33 % (4 % at
       3 sigma, DR-103)
     - The units carry about 85 % of the variance.
     - Open: four times the units, or the up sources servoed onto the down sinks.
   * - The pump unit's RC runs 49-105 ns over the corners, against 50-100 ns
     - R and C at 0.8-1.2 move the product 0.64-1.44 (2.25:1), wider than the 2:1 window; a MOS gate
       capacitor moves 0.78-1.35 over ss and ff and leaks about 2 mV/us on the held gate.
     - Open: the window cannot hold as written.
   * - The mixer copies fed Ptop / 32 ran their supplies to 0.64 V against vr 0.517 V
     - A copy switches at half the ring's rate with two stages to the ring's three, so it needs
       about 1/96 of Ptop's current per ring stage over 32.
     - 4 and 5 units a copy, stages at 0.1875 of the ring's, loads trimmed so both supplies sit at
       vr (within 6 mV over the corners without mismatch).
   * - Under mismatch the quad bench's seed 1 read 29.8 deg after trim with trim_error at tt, and
       the duty bench 13.3 % (2.01 deg and 1.73 % with the present ring)
     - Seed 1's Q copies settle 45-55 mV below vr (4-5 units a copy), and the copies' outputs swing
       only up to their supply, so the cells' pmos never turns off and ck_q's duty falls to 38.5 %.
     - Ac-coupled level shifters to full swing, copies of 24 and 34 units with stages split into
       8 instances: without mismatch, duty 47.6-49.9 % at the buffer and a step of 1.2-1.3 deg a
       count at band 3 and 1.1-1.15 at band 7 (own decks at tt). Open: with mismatch the quad
       bench finds no operating point (cause not found); the copies' supplies sit 21-50 mV above
       vr; both mixers now take 0.81-0.87 mW, against 0.165 mW.
   * - With mismatch the quad bench found no operating point (singular matrix at a cell's pass
       gate, then NaN)
     - Each cell's held node t has no dc path while its retime pass gates are off; under mismatch
       the operating point put them off, so t floated inside the loop through the cell's legs, the
       output and the nand.
     - A weak keeper from tb back onto t in every cell: one mixer then converges at every input
       level. Open: two mismatched mixers side by side still need source stepping and the whole
       quad deck fails (cause not found).
   * - Lock came 2.688 us after reset on the design point, leaving 0.31 us to acquire
     - The band search counted whole fb edges in four 64-cycle windows (1.14 us).
     - The band search counts on the fine count in 16-cycle windows: lock 1.940 us after reset
       (logic bench on the design-point figures, not measured).
   * - The logic bench's drift case from cold to hot fails on the design-point figures
     - Its target now sits at the band's switch point (5 quarter periods from it); vctrl would end
       8 mV above vpre_hi. The old placement (about 2 %) passed with 1 mV to spare.
     - Open, kept as a listed miss until the measured curves give the reach.
   * - vctrl takes 0.35-0.84 us to reach vpre_mid after the preset, against the 0.2 us the lock
       time gives the bias (bias bench on the new qc_cp)
     - C1 is now 88 pF, and it charges through R1 and the preset switch (about 220 ohm), not from
       the buffer.
     - Open: a preset switch on C1's node as well.
   * - The vco bench took 10.5-13.7 CPU minutes a corner
     - Units instanced one by one cost about 2.5 times the m= form.
     - Nominal runs merge identical units into one instance with m=K; units that carry their own
       mismatch stay apart: 4.3-6.1 CPU minutes at ss_hot.
   * - The model bench needs about 40 CPU minutes a corner
     - Every operating point needs gmin stepping, and each band's ramp takes 1.5-2 minutes with
       the units instanced one by one.
     - Open.

Detector, comparator, mixers and buffers (qc_qdet, qc_comp, qc_mixer, qc_obuf)
------------------------------------------------------------------------------

Every figure is schematic, from ``python3 benches/NAME.py --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - The detector's ripple put a fixed offset of up to 0.595 deg on every decision at ff_cold
       and 3.25 GHz, 1.08 deg peak to peak over the reference phase, the same in both swap states
       (qdet bench ripple runs on the two-pole qc_qdet)
     - The XOR/XNOR ripple is at 2 f_iq = N f_ref, so a comparator clocked by the locked
       reference samples it at one phase every time, and the swap turns ripple and signal round
       together. The two-pole averager (15k/25f, 50k/10f behind the gate's 1-fin pull-up) left
       10.3 mV of differential ripple at ff_cold, where R and C are 20 % low.
     - A third pole (6.4k/30f, 21k/14f, 86k/5f) and XOR gates of 3 fins. Worst offset 0.205 deg
       at ff_cold (0.354 deg peak to peak), 0.061 deg at tt and 0.022 deg at ss_hot, against
       0.3 deg in the quadrature budget. Settling after one count 2.15 / 3.41 / 4.75 ns at
       ff_cold / tt / ss_hot, where it was 2.57 / 4.08 / 6.5 ns. Gain 8.58-8.70 mV/deg (8.74-8.99
       before). The detector draws 46-77 uW (40 uW at ff_cold before).
   * - A three-pole averager behind the 1-fin gates (6k/28f, 22k/10f, 60k/6f) cut the ripple at
       ff_cold to 0.19 deg but settled in 7.2 ns at ss_hot
     - The gate's pull-up adds about 10 kohm at tt and more at ss_hot, so the first pole spreads
       more over corners than R and C do: the two-pole detector settled in 2.57 ns at ff_cold and
       6.5 ns at ss_hot (2.5:1 against 2.25:1 from R and C alone).
     - XOR gates of 3 fins, the ladder chosen on a linear model fitted to the two-pole runs and
       checked by the bench at ff_cold and ss_hot.
   * - The 3-fin XOR gates gave the detector an offset that the swap does not remove: 0.28 deg at
       ss_hot and 4 GHz (0.08 deg at 3.25 GHz), with an unequal transfer (-98.3 and +93.3 mV at 80
       and 100 deg)
     - The split inverters and the crossbar pass gates (2 fins) drove three times the gate load
       and gave slow edges at ss_hot. Driving the i crossbar's controls through inverters like
       the q crossbar's changed nothing (0.34 deg), and 2-fin gates left 0.10 deg (swap 0 at 89
       and 91 deg, ss_hot, 4 GHz).
     - Split inverters and crossbar pass gates of 4 fins: 0.076 deg at ss_hot, 0.038-0.045 deg at
       tt and ff_cold. The detector's input capacitance rises from 0.15-0.22 fF to 0.31-0.43 fF.
   * - qdet bench: the 80, 90 and 100 deg points at ss_hot were read before they had settled, and
       the swap mean showed 0.31 deg of offset that was not there
     - Segments of 6-6.5 ns, while a 10 deg step (90 mV) needs about 11 ns at ss_hot to come
       within 0.1 mV. The bench relied on the two swap states lagging by equal amounts, which
       they do not.
     - Segments of 16 ns, and each point must agree within 0.1 mV with the same point one
       reference period earlier, since every comparator decision kicks the averagers by up to
       3 mV when its input is large. The bench fails otherwise.
   * - qdet bench: the ripple runs read 0.056 deg more at the first reference phase than when it
       came round again at tt
     - The first decision came 3 ns after the start, while the averagers still carried the
       clocks' start-up step of about 18 mV.
     - First decision at 8 ns. Each run repeats the first phase at its end and fails when the two
       differ by more than 0.05 deg (0.0004-0.0023 deg now).
   * - qdet bench: its comparator bias source drove 10 uA into a node with no other connection,
       and the comparator sat at trim code 0, the end of its range
     - The deck tied the comparator's ibn to vss and left the source's node open.
     - The source feeds the comparator's ibn termination, and the trim is at mid code (8).
   * - Runs of the new bench decks stopped with ``&tstop: no such variable``
     - A ``.param`` is not a vector in the control section.
     - ``.csparam`` copies the run lengths into the control section.
   * - comp bench: the decision window was taken from one of its two runs only
     - dec rests at 0.39 V, above mid-supply, at the operating point, so a first decision high
       never crosses vdd/2, and the bench took the larger of a number and a NaN.
     - The window is measured to 75 % of vdd for a high decision and 25 % for a low one, and both
       must decide. The transfer run's timing skips its first decision, which starts from the
       operating point.
   * - Comparator offset left after the trim is more than half a trim step on some seeds at every
       corner: 3.88 / 3.38 / 4.62 mV against steps of 5.70 / 5.62 / 6.44 mV at tt / ss_hot /
       ff_cold (open)
     - The residuals lean low (-3.9 to +2.9 mV at tt, -4.6 to +2.6 mV at ff_cold), so the half-lsb
       varactor that az switches onto dn, or the charge of the az switches, shifts the trip by
       about 1 mV more than intended.
     - Not fixed. Every residual is within one step (0.8 deg at the detector's gain), and the
       logic's TRACK hysteresis moves the threshold by whole trim codes.
   * - Mixer and buffer duty 52.3-52.6 % at the flops at ff_cold and 3.25 GHz (band 0, vctrl
       0.26 V), from 50.1 % at the /2 outputs (open)
     - The mixer's replica stages are starved on their falling edge only, and the buffer's weak
       first fall, which trims the replica's long high time at tt, does too much where the
       replica runs fast. The chain adds +2.2 to +2.5 % at ff_cold and 3.25 GHz, 0.0 to +0.2 % at
       tt and 3.25 GHz, -0.8 to -1.0 % at tt and 4 GHz and -0.6 to -0.9 % at ss_hot (mixer bench
       sweeps, mean over codes).
     - Not fixed. I and Q move together (0.24 % apart), so the spacing is not touched, but the
       duty budget gives the mixer 0.5 % and the buffer 1.0 %. The duty bench must judge it, and
       the duty trim (pending) or a buffer tuned per band is the candidate.

PFD and dividers, after the first loop
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - After release the first fb edge came on the first I edge, 0.2-0.45 ns later, so the PFD saw a
       DN pulse of most of a reference period (DR-29)
     - Reset put every stage of the twisted ring at t = 0, the state just before t0 rises.
     - Reset holds t = 10000000, the state just after fb rises. Flops 0 and 1 hold their dynamic
       node y low (an nmos on rst, and a pmos on rst in series with the precharge), and the feedback
       gate no longer takes rst. fb is high in reset and its first edge comes on the M-th I edge at
       every M (divm bench, schematic, tt, ss_hot and ff_cold with both temperature ends, released
       in the high half, the low half and on the falling edge of I).
   * - A version that held q of flops 0 and 1 high (a pmos on q, an nmos cutting the output stack)
       gave a first count of M - 1 when the release fell in the high half of I (loop bench, ss_hot,
       first fb edge 15 I edges after the release)
     - A TSPC output stage follows y while the clock is high, so the edge before the release was
       counted as soon as the reset let go of q.
     - Hold y instead of q, so the output stays put until the first whole input cycle after the
       release. The divm bench now releases in the high half, the low half and on the falling edge.
   * - The divm bench lost its time step at ff_cold on the first fb edge after the release (3.25 and
       4 GHz), with either reset
     - The bench's clock drivers and fb load were inverters whose outputs carried gate charge only;
       the same deck with the old divider, or with the release one cycle later, passed, so the fault
       was numerical and moved with the timing.
     - Every inverter output in the divm deck carries cwire, as every net in the blocks does; the
       bench passes at every corner with the default tolerances.

Loop benches, after the first loop
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - The settling run's sine was 1.7 % slow at the lock point at tt (ring and dividers on
       transistors, loop bench)
     - The sine followed a quadratic through the band's frequencies at vpre_lo, vpre_mid and vpre_hi,
       which bends away from the ring curve between them.
     - The sine follows the band's ring curve that the model bench measures in the same run (ten
       points from one ramp, monotone cubic in ln f), tabulated every 5 mV; the ring and dividers on
       transistors then run within 0.04 % of N f_ref at the settled vctrl (loop bench, all three corners).
   * - A settling run from the logic's release costs 1.2 (tt) to 1.9 (ff_cold) CPU seconds a
       nanosecond at a 2 ps step, and must run 300-600 ns
     - The start is now the band's frequency error at vpre_mid (2-3 %), not 300 ps of phase, and the
       tail decays with the filter zero (R1 C1, 51-115 ns over corners).
     - A 3 ps step moves the phase errors by at most 1.1 ps against 2 ps at tt and costs 36 % less.
       5 ps lost the time step at ff_cold at the release and 10 ps at tt on the first PFD reset. The
       run lasts 1.5 times the model's settling time from the same start, plus ten cycles, rather
       than one fixed length for every corner.
   * - The ten cycles at a 2.5 ps step (23 % cheaper than 2 ps at tt, phase errors within 0.8 ps) lost
       the time step in the ring and dividers deck at ff_cold; 4 ps lost it at tt
     - The same numerical fault as in the divm bench, at a ring or /2 edge; a wire load on the rst
       driver's output moved it to another cycle but did not remove it.
     - The ten cycles and the ring and dividers runs stay at 2 ps. Every bench driver in the loop
       decks carries cwire on its inner node and its output.

Centring integrator (qc_cent)
-----------------------------

Every figure is from ``python3 benches/cent.py --corner CORNER`` (schematic, ngspice 45), the first
forms on scratch copies of the same decks in build/cent/.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - DC gain read as 49 at tt where the devices give over 130, and the output current offset by
       about 1 nA
     - The decks' ``.option rshunt=1e9`` puts 1 nS from every node to ground, internal device nodes
       included, so vcen saw several nS against a 0.4 nS output conductance and 5 nA branches lost
       several percent.
     - The cent decks set ``rshunt=5e10``. The gain they print still includes those shunts and is a
       lower bound. Other decks that hold qc_cent at the default 1 gohm (the model deck, the loop
       deck) will read its gain and offset short in the same way.
   * - DC sweeps and the power-up run stopped with too small a step (node xbias.pdb) at -40 C,
       for some mismatch seeds at 1e11 and 1e12 ohm shunts
     - With femtoampere currents in qc_bias's power-down nodes at -40 C, Newton does not converge
       from the previous sweep point within the default iteration limits.
     - ``rshunt=5e10`` with ``itl1=400`` and ``itl2=500``. All 20 seeds converge at ff_cold and at
       tt -40 C.
   * - Power-up transient stopped with too small a step at the release of qc_bias's pd
     - Same as the bias bench's start-up: the time step collapses at the release edge.
     - The bias bench's 1 ps breakpoint source around the release edge.
   * - vpre_mid jumped by 196 to 234 mV when en fell (tt, 2 pF with an 8-fin 20 nm gate)
     - The gate shared C_cen's charge with vpre_mid at once, and the buffer's class-A sink (about
       20 uA) then slewed it back at 10 mV/ns.
     - C_cen cut to 1 pF with the tail scaled to it, and a one-fin 40 nm gate that saturates near
       10 uA. The move is now 61 mV at ss_hot and 97 mV at tt, and 195 mV at ff_cold, where the gate
       is strongest (listed, see the review notes).
   * - DC gain under 100 at ss_hot over most of the swing with a symmetrical OTA and a 43 % bleed
       (122 at mid-range, 65 at 0.15 V, 42 at 0.515 V)
     - In weak inversion at 125 C the output conductance at 0.15 V from a rail is
       exp(-Vds/Vt)/Vt, 0.44 /V of the current for the nmos and 0.64 /V for the pmos (measured),
       while the pair gives at most 1/Vt = 29 /V. With a 1:1 mirror the gain at 0.15 V cannot
       exceed about 45 to 65, and the pmos devices' channel-length modulation (0.24 /V at 0.3 V,
       whatever the length) held mid-range near 120.
     - Self-cascoded mirrors (long bottom device, top device 4x and 12x its width over length).
       Mid-range gain is now 183 at ss_hot with the ring's copies as load (a lower bound), but the
       ends are still short of 100 (open, see the review notes).
   * - The integrator sourced no current for any positive input on ff_cold seed 14 (a pmos bleed
       taking 43 % of each side), and a seed's gm fell to 0.006 uS with 30 %
     - The bleed current is a difference of two weak-inversion copies, and 10 mV moves such a copy
       by about 45 % at -40 C, so the bleed can take the whole of a side's current and starve its
       mirror.
     - Bleed removed. With 20 % no seed of 20 failed, but a 2.5 sigma seed would, so the gain
       comes from the self-cascodes instead.
   * - Transconductance spread 14:1 over 20 mismatch seeds at ff_cold and tt -40 C
     - The 11 nA tail was a weak-inversion copy of ibn's diode, so one device's 10 mV moved it by
       about 45 % at -40 C.
     - Both the ibn diode and the tail degenerated by 0.1 V (10 kohm and 10.5 Mohm, each x
       rscale). The spread is now 2.6:1 at ff_cold and 1.6:1 at ss_hot, what is left coming from
       the weak-inversion mirrors.
   * - The centring loop's unity gain reached 74 kHz at tt and 118 kHz at ff_cold with 1 pF, only
       65 times below the PLL's crossover (model bench), and the logic bench's start_n26 kept a
       static phase error of -19.4 ps against 20 ps while vcen moved after lock
     - The ring's vcen copy carries 1.4-1.7 times the gain of the vctrl devices, where the plan
       took 0.3-0.5, so the centring loop ran several times faster than gm / (2 pi C) alone.
     - C_cen raised to 2 pF x cscale: unity gain 11-37, 8-40 and 30-59 kHz at tt, ss_hot and
       ff_cold, at least 129 times below the crossover; the reset stays inside the 64-cycle wait
       (171.7 ns at ss_hot) and start_n26 keeps -11.0 ps.
   * - The offset run counted two zero crossings on a curve with one
     - The crossing test took the sign product of neighbouring samples, so a sample that sat
       exactly at zero was counted on both sides.
     - A crossing is counted where the current's being above zero changes between neighbouring
       samples, and a falling crossing is an error (swapped sign). tests/test_cent.py holds the
       cases.

Centring input (qc_vco and qc_mixer, vcen)
------------------------------------------

These entries come from sizing the ring's centring copy. All runs are schematic simulations in
ngspice 45 of the ring deck (benches/ring.sp, ring into its /2) with qc_vco's tail devices varied by
a scratch script (build/ring2/scan.py and cand.py), at ss_hot at 125 C and -40 C, bands 0, 6 and 7.
Reach is the frequency change at vctrl = vpre_mid as vcen goes from vpre_mid to 0.15 V or to
vdd - 0.15 V. Fin counts are given as fixed share, then vctrl devices (slvt/rvt), then copy
(slvt/rvt).

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - The copy placed beside the old tail gave too little reach: 13.2-17.9 % at 125 C with
       32 fins fixed at l=40n, vctrl 160/192 and copy 160/192 (cand.py D, ss_hot)
     - The ring is lightly starved. Its rise and the stage devices take most of the period, so
       a large tail current moves the period little, and a copy that only adds to the old fixed
       share works in that flat region.
     - The tail at vpre_mid was made smaller and most of it was given to the copy, so that the
       starved fall takes more of the period: 32 fins fixed at l=100n, vctrl 96/128, copy
       160/192.
   * - With no fixed device (vctrl 160/192, copy 160/192) the ring at vpre_mid ran 18 % faster at
       125 C than at -40 C, and at -40 C at the window's bottom it ran so slowly that the ring
       deck's 2.5 ns first run found no second edge (cand.py F, ss_hot)
     - The slvt and rvt devices near their threshold gain current with heat, while the fixed
       lvt device, driven to vdd, loses it. Without it nothing offsets that gain or sets a
       floor to the tail current.
     - A fixed device of 32 fins stays in. At l=100n it is weak enough to leave the copy most of
       the tail, and its loss with heat still offsets part of the others' gain (drift of
       f(vpre_mid) 4.9 % at ss_hot in band 7).
   * - Moving more of the control share into the copy (vctrl 64/96, copy 160/192) raised the
       reach to 28-30 %, but band 7's bottom at the window's low end lay 3.4 % above the 6/7
       switch point less one count at 125 C, so a target just above the switch would not lock
       (cand.py J2, ss_hot)
     - vctrl and vcen share one tail. The share that vcen gains in reach, vctrl loses in span
       below vpre_mid, and at ss_hot 125 C the 6/7 step (29 %) needs about 12.5 % of span below
       vpre_mid.
     - vctrl 96/128 was kept. With it the bands bench keeps every switch-point margin positive
       (least 0.35 % over band 7's bottom at ss_hot 125 C).
   * - The reach measured against the need of every band, in either direction (drift from any
       other temperature, half the band's larger step, one count and 45 mV times the relative
       gain at vpre_mid), falls short by 7.0 % at ss_hot (band 6, down, 125 C), 0.6 % at tt
       (band 7, up, 125 C) and 5.8 % at ff_cold (band 7, up, 125 C) (vco bench at each corner,
       swing 0.15 V to vdd - 0.15 V, schematic)
     - The same shared tail: within the switch-point margins above, no sizing tried gave more
       than about 25 % down and 22-26 % up at 125 C in bands 6 and 7, while that need reaches
       32 % at ss_hot. The offset term alone is 45 mV times 1.9 /V at 125 C.
     - Not fixed. Over the targets that the band search gives each band at each calibration
       temperature, which is what the loop meets, the reach exceeds the need by 5.84 % at tt,
       6.85 % at ss_hot and 8.54 % at ff_cold (cent_plan_margin_min_pct, same runs). The generic
       figure stays printed as unmet (cent_margin_min_pct).
   * - vctrl's own gain at vpre_mid depends on vcen: 1/f df/dvctrl is 3.25-4.09 /V with vcen at
       0.15 V, 1.28-1.76 /V at vpre_mid and 0.14-0.22 /V at vdd - 0.15 V over the bands and
       corners (vco bench, cent_vctrl_gain_b*, corner's own temperature), 18:1 to 26:1 in all.
       At tt 25 C with vcen at 0.55 V band 3 spans only 7.00-7.40 GHz over vctrl 0.18-0.49 V,
       so the bands stop overlapping and the mixer bench found no band for 6.5 or 8 GHz
       (mixer_ring.sp ramps, tt)
     - The copy shares the tail node vs with the vctrl devices. More copy current pulls vs down
       and the vctrl devices into triode, where their gm is small, while the ring's frequency
       saturates with tail current.
     - Not fixed; it is the shared tail that the change asks for. The bench prints the gain at
       both swing ends so that the loop's sweep can take it. The mixer bench now stops with an
       error when no band holds the target, where it used to bias the replica at the nearest
       band's end.

Logic, centring enable
----------------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - ``yosys -p "read_verilog -sv rtl/*.sv; synth -top qc_logic"`` stopped with a syntax error in
       ``qc_fbcount.sv``, ``qc_qcal.sv`` and ``qc_seq.sv`` before any centring change was read
     - Yosys's own Verilog front end does not take a ``return`` statement in a function. Icarus
       does, so the logic bench and the reset test never showed it.
     - Each of the five functions assigns its result to its own name. Synthesis then passes with no
       latch, and the logic bench gives the same figures as before apart from the longer bias wait.
   * - The first ``register_writes`` with centring failed with ``cen_en`` low in lock
     - The bench read ``cen_en`` on the cycle where the lock flag rose. ``cen_en`` is set by the
       sequencer's next edge, so it follows the lock flag one cycle late by design.
     - The case waits two cycles after lock before it checks ``cen_en`` and writes M. The harness
       checks the one-cycle relation on every cycle of every case.
   * - With the regenerated tt figures the drift cases chose lock points on the wrong side
     - The case took the ring to run slower when hot, as the ring without the vcen copy did. The
       resized ring runs 2.6 to 4.4 % faster at 125 C than at -40 C at vpre_mid in bands 4 to 6
       (model curves), so the worst-placed point was placed against the drift.
     - The direction is read from each band pair's curves at the two temperature ends, and the
       point furthest from vpre_mid at the far end is kept.
   * - ``relock_from_reach_end`` lost lock with vcen at 0.522 V, short of the top of its swing
       (0.558 V), on the tt figures
     - The ring was slowed past the reach in one ramp over four centring time constants. Near the
       top of the swing vcen's gain falls to 0.17 to 0.4 of its value at vpre_mid (model curves,
       DR-46), so the centring there is several times slower, and vctrl reached vpre_hi first.
     - The ring is first slowed to a point that needs vcen at the top with vctrl 50 mV above
       vpre_mid, the case waits in lock for vcen to reach the top, and only then slows it until
       vctrl leaves the window.

Model: the centring path
------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - qc_cent's DC gain read as 29 in the model's cent deck, against about 100 in the cent bench
     - The composed deck puts a 1 Gohm shunt on every node, and qc_cent's mirror branches run at a few
       nanoamps, so the shunts carried a visible share of their current.
     - ``model_cent.sp`` and ``model_centoff.sp`` set the shunt to 100 Gohm, as the cent bench does.
   * - The ring's ramp over vcen failed with a sweep that did not cover the grid, then with a curve that
       did not rise
     - The ramp was first narrowed to 50 mV either side of the integrator's swing. At the bottom of the
       ramp the ring runs slowest, so the last cycle of the down sweep fell after the ramp's end, and
       cycle by cycle the frequency was flat where the vcen devices are off.
     - vcen is ramped over 0 V to vdd as vctrl is, and a ramp twice as long is tried when a sweep has
       too few cycles to cover the grid or to rise.
   * - The model bench stopped at the 125 C end of tt on the integrator's swing
     - The swing (DC gain at least 100) was taken at every temperature, and at 125 C the gain at
       vpre_mid is about 90.
     - The swing is taken at the corner's own temperature, where Loop and the sweep use it. At the ends
       only the integrator's rate is needed, and its DC gain is printed there.
   * - The ring's table over vcen read up to 3.4 % fast at vcen = 0.15 V against the vco bench's static
       points at tt (50 mV of vcen in band 0)
     - At the bottom of the swing the ring is slowest and its vcen devices are turning on, so over a
       2 ns ramp the frequency of a cycle lags the cycle's mean vcen by more than the up and down
       average cancels.
     - vcen is ramped over 4 ns, half the rate of vctrl's ramp: band 0 then reads 0.9 % fast at 0.15 V
       and within 0.3 % from 0.29 to 0.55 V, for 1.5 times the cost of each ramp.


Quadrature bench (row quadrature_error)
---------------------------------------

Every figure is schematic, from ``python3 benches/quad.py --corner C`` or from scratch runs of its
own ``ClockPath`` at tt, N = 32, unless another corner is named.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - The averagers, started near their settled level by ``.ic``, were 150 mV apart 1.6 ns into
       the first decision run
     - For the first 0.5 ns, before the /2 runs, the gates hold their outputs at the rails and
       drag the averagers away.
     - Checkpoints: every node voltage at the end of a run starts the next (``.ic``), with the
       clock sources' phase carried on, so the path starts once. The averagers are then moved to
       their fixed point.
   * - The fixed point found from one run, with the gates' loading slope fitted over its own
       periods, left the averagers drifting 4 mV over the next three periods
     - The slope was poorly conditioned (0.52 against 0.32 from two levels).
     - Two 2-period runs 30 mV apart give the slope (0.32-0.41), once a bench run. After the move
       the difference drifts 0.3-0.5 mV over three periods.
   * - A comparator read 0.1 ns after its edge was still resolving (dec at 0.22 of the supply with
       7 mV at its inputs)
     - Slow regeneration near the trip.
     - dec is read 0.2 ns after the edge, and a run that has not resolved is repeated with 0.8 ns
       before it counts as undecided and the bench fails.
   * - Four of 64 seeds failed in ``make mc`` (three with an undefined duty parameter, one with a
       ring that ran too few cycles)
     - The ring's duty was averaged over the cycles within 1 % of the target, and a 4 ns vctrl ramp
       can leave none there; the ramp's cycle count check was set for an 8 ns ramp.
     - The duty is averaged over the three cycles nearest the target, and ten cycles suffice. The
       four seeds ran again after the fix. The other 60 seeds keep their first runs, whose duty came
       from the cycles within 1 % of the target.
   * - Ring duty at the /2 under the seeds 45.9-54.3 % (64 seeds at tt), untrimmed error sigma
       5.2-6.0 deg, 11 of 64 seeds ending at a code range end (open)
     - The duty is steady along the vctrl ramp, so it is the duty loop's offset and not its lag.
       The loop holds the mean of ck at mid-rail, while the /2 answers at its own thresholds, so
       mismatch in the output buffer's edge shapes moves the crossing duty.
     - Tried: the loop's input pair and mirror as four fingers each (each finger its own offset).
       Eight seeds at tt gave 46.4-52.3 % against 48.1-51.1 % without, no gain, so reverted. Open.
   * - Rising less falling spacing error (the rise-fall gap) sigma 2.1-2.7 deg over 64 seeds,
       seeds over 3 deg after trim (open)
     - I-Q duty difference at the flops (0.75-0.98 % for seed 1, duty bench), mostly from the
       mixers' replica stages, whose starved edges turn a device's threshold into delay. The
       averaging detector splits it evenly and no code removes it (DR-15).
     - Tried: the mixer's output inverter and both buffer stages as one-fin fingers (six seeds:
       gap sigma 2.9 against 2.5 deg), then the replica stages' devices as two-fin fingers (six
       seeds: rms 2.3 against 2.9 deg). Neither kept. The duty trim of DR-15 is not built.
   * - Step a count 0.68-0.70 deg at ss_hot against 0.98 and 0.88 before the ring's tail was resized
       for the centring input (mixer bench rows in doc/blocks.rst predate it), 0.66-1.57 deg over
       64 seeds at tt (open)
     - The replica tails follow the ring's resized tail at 1/32, and the early and late copies'
       delay difference no longer holds one fixed fraction of the period. Mismatch in the replicas'
       tails moves the step as DR-27 expected.
     - Not changed. The range at ss_hot is about +-5 deg.
   * - Datasheet and README gave quadrature_error as met at every corner while 10 of 64 seeds at
       tt miss it (worst 5.60 deg, ``make mc``)
     - The status was judged on the signoff run's two seeds a corner alone; quad_yield, the row of
       the 64-seed run, stood only in ``signoff/pending``.
     - ``qclk/datasheet.py`` reads quad_yield from ``signoff/pending`` and gives the row as missed
       under mismatch, with quad_yield in its list of pending rows; the README says the same.


Duty bench (row duty_cycle)
---------------------------

Failures met while the duty bench was built. All runs are schematic simulations in ngspice 45 on
the kit's BSIM-CMG models, with max step 1 ps unless the row says otherwise. Runs named "scratch"
were made by throw-away copies of the bench's own functions outside the repository, with the
same deck.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - The kit flops' mismatch copies carried no mismatch: a probe deck gave an nmos_rvt with
       ``delvtrand=0.2`` written after ``$X=0.071 $Y=0.027`` exactly the nominal drain current
       (4.248 uA against 38.8 uA with the parameter before the fields)
     - ``spice.kit_cell`` keeps the kit's ``$X=`` and ``$Y=`` fields on each device line, and
       ``spice.mismatch_flat`` appends ``delvtrand`` at the end of the line, where ngspice reads it
       as part of the comment. It puts the draw ahead of a comment only in the project's own form, a
       dollar sign with a space on each side.
     - The bench strips every ``$`` field from the kit text before it makes the copies, and refuses
       to run when any transistor line of a chip has no ``delvtrand`` ahead of its first ``$``
       (``unseeded``, tested). ``spice.mismatch_flat`` now also puts the draw ahead of the first
       comment field of any form (tested).
   * - The operating point failed, first with I at code 7 and Q at 8 for nominal devices at tt
       (default solver), then with klu for seed 12 at code 9 in a 16-seed run, and, after a
       ``.nodeset`` of every retimed bit at the first code, for seeds 4, 6 and 12 of 16 at tt.
       ``rshunt=1e8`` in place of 1e9 cured those three and failed 9 of 10 seeds at ss_hot, and
       2 and 3 of 16 at tt for other codes (operating-point-only runs). Gmin and source stepping
       and the transient operating point all failed, with singular-matrix warnings at mixer, flop
       and device thermal nodes
     - The mixer cells hold their retimed bits on gates that float while the clock is low, and the
       flops and the /2's latches add stored states, so the operating point is ill-posed and
       whether a solver setting finds it depends on the draws and the code.
     - The path powers up from zero: the supply ramps from 0 to VDD in 50 ps, the run starts with
       ``uic``, and vctrl and vcen (which stand in for the loop filter and the centring capacitor)
       start at their levels by ``.ic``. 0.5 ns runs from power-up went through for 32 seeds at
       tt (codes 0 and 9), 18 at ss_hot (codes 0 and 7) and 10 at ff_cold, the failing ones
       included. The first code's duty differs from an operating-point start by up to 0.020 %
       (Q at code 0, seed 1, tt), the later codes by under 0.004 %. klu is kept: with the
       operating point it took 102 s of CPU against 127 s for the same four-code run. A seed that
       fails no longer discards the others: the bench prints the seeds that ran and the one that
       failed, gives no figure and exits with an error.
   * - A larger max step moved the duty: against 0.5 ps, 2 ps moved it by up to 0.029 % (tt,
       3.25 GHz), 1.5 ps by up to 0.025 % and 0.16 deg of spacing (ff_cold, 4 GHz), 4 ps by 0.2 %
       (tt) and, with ``trtol=1``, 0.5 % (ff_cold). 1 ps stays within 0.010 % (scratch runs, nominal
       devices, codes 0, 7, 8, 15)
     - The step control does not keep the BSIM-CMG edges accurate on its own, so the edges follow
       the max step.
     - Max step stays at 1 ps. A time point then costs 24-30 ms of CPU with 748 transistors and
       the flops' parasitic networks.
   * - duty_cycle missed at ff_cold: 3.61 % on Q at code 0, N = 26, seed 1 (duty 53.61 %), 2.13 %
       at N = 32 (``python3 benches/duty.py --corner ff_cold``) (open)
     - The chain runs high at ff_cold and 3.25 GHz without mismatch: 52.41 % on I and 52.66 % on Q
       at code 8 (scratch run with inner nodes saved). The /2 gives 50.07 %, the mixer's replica
       copies a and b 52.18 %, the mixer output 53.88 %, and qc_obuf takes 1.5 % back to 52.41 %.
       At tt the same steps are 51.71 %, 52.80 % and 50.66 %, so qc_obuf's fixed skew cancels the
       excess at tt and not at the fast corner. The likely cause of the replicas' excess, not checked
       by a run, is that each copy's second stage drives the 15 cells' gates (30 fins) while its
       first stage drives the second (14 fins), so the second stage's starved fall, which sets the
       copy's falling edge, is the slower one. Mismatch adds about 1 % on Q for seed 1.
     - Not fixed (spice/ is not this bench's). Candidate: load e1 and l1 in qc_mixer like a and b
       (a dummy of the 15 cells' gate load), so that both starved falls of a copy see one load, then
       retune qc_obuf's skew to what is left.
   * - I-Q duty difference at the trimmed code 0.75-0.98 % against the 0.4 % budget of DR-6, seed 1
       at every corner (open)
     - Mismatch, mostly in the mixers' replica stages. Seed 1 at tt, N = 26, code 8, with mismatch
       on one group at a time (scratch runs): nominal Q less I 0.15 %; mixers add 0.48 % (their
       replica stages 0.42 %, the 15 cells 0.08 %, the output inverter under 0.05 %), the /2
       0.10 %, buffers and flops under 0.02 %. Each copy's edges pass a starved transition whose
       delay follows its devices' thresholds, and the project's mismatch is 10 mV a device
       whatever its size, so sizing cannot shrink it.
     - Not fixed. This is the case of DR-15, whose fix is the duty trim listed in signoff/pending
       (duty_trim).


Spur bench (row reference_spur)
-------------------------------

Every figure is schematic, ngspice 45, from ``python3 benches/spur.py --corner C`` or from scratch
copies of its lock and ring decks run at tt unless another corner is named. A1 is the first harmonic
of vctrl over one reference period.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - Lock deck stopped with too small a time step at the release and at the first reference edge
       with tmax 10 or 20 ps (tt); 5 ps ran
     - Large trapezoidal steps into the PFD's and monitor's fast nodes; the time step then collapses
       whatever the step after it.
     - A breakpoint train around each edge (a pwl source on a resistor), tmax 200 ps between the
       trains.
   * - Ripple 1.8 times too large at tmax 5 ps (A1 128.8 against 70.4 uV at 0.5 ps, fb at zero lag)
       and 7 % low at 2 ps
     - Charge through the pump's switching edges is not kept by coarse steps.
     - Breakpoints every 2 ps from 15 ps before to 100 ps after each rising edge and every 4 ps to
       150 ps, every 2 ps from 10 ps before to 40 ps after each falling edge. The bench's figures
       at the tt lock point then lie within 0.5 % of a run at 1 ps everywhere (A1 7.677 against
       7.643 uV, A2 5.728 against 5.706 uV).
   * - Time step collapsed 105 ps after the rising edge at ss_hot with the train ending at 90 ps
     - The monitor's comparators and the PFD's reset are slower at ss_hot.
     - The rising-edge train runs to 150 ps. A 4 ps step from 60 ps on read A1 4 % low at tt, so
       2 ps holds to 100 ps.
   * - The operating point found both of the monitor's latches metastable (q and qb at 0.34 V)
     - The latches hold their flag through the reset phase and have no preferred state at dc.
     - ``.ic`` on the latches in the state for vctrl inside the window.
   * - Second harmonic read 141 uV against 39 uV from the same waveform
     - The trapezoidal rule on the simulator's uneven steps, times the 0.3 V level of vctrl.
     - ``qclk.measure.fourier`` integrates the straight-line segments exactly, so a constant adds
       nothing, and takes off the line through the end values (steady drift).
   * - Net charge left at the offset was 21 aC a cycle when the offset came from the first cycle's
       charge over the pump current alone
     - The charge against fb lag is about 5 % steeper than the pump current, and the first cycle
       after the operating point is 2 to 8 aC off the periodic one.
     - A second run at that lag gives the slope from its first cycle and the periodic charge from
       its second; the lock run goes to the lag where they meet zero. What charge is left (0.3 to
       2.3 aC) is taken out along the line through that second cycle and the lock run's last.
   * - One cycle at the second lag left 13.5 aC at tt, -40 C
     - The first cycle's bias is larger at -40 C, and moving the harmonics to zero charge then
       shifted A1 by a third.
     - Two cycles at the second lag, as above.
   * - The ripple kept moving 2-4 % between the last two cycles at ss_hot, -40 C and tt, -40 C
       when read as it stands
     - The residual net charge changes from cycle to cycle by up to 1 aC, and A1 moves 0.4 uV for
       each aC.
     - The periodic check compares the last two cycles each taken to zero net charge (0.03 to 1.8 %).
   * - Ring runs stopped with too small a step at ff_cold, -40 C with a 2.5 ps step (band 2)
     - As in the ring deck's own rough run at -40 C.
     - The step is tper/50 and at most 2 ps. Kvco at 2.5 ps and at 1 ps differed by 0.4 % (tt).
   * - The lock runs spent 900 Newton iterations (1.7 s) in each operating point
     - Source stepping through qc_bias and qc_cent from a cold start.
     - ``.nodeset`` from the presets run's initial solution: 7 iterations.
   * - The search for the lock point needed three pairs of ring runs at tt
     - The first guess of vcen's gain was 1.6 times vctrl's, from the fin count; at the lock point
       the vcen copy sits lower and its gain is close to vctrl's.
     - vctrl's own gain as the first guess, a single run below the lock point before its partner
       above, and the lock point within 2 % of 8 GHz; six ring runs at every one of the nine
       cases.

CI time
-------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - failure
     - cause
     - fix
   * - The model bench took 8.7-11.7 CPU minutes a corner, and as much again under the
       lpf_c2_tenfold fault
     - Five of eight bands at tt failed their 2 ns ramp's read and ran again at 4 ns, the vcen ramps
       lasted 4 ns whatever the band, and vcen tables were taken for every band.
     - One 2 ns ramp read by a cubic through the cycle means, vcen ramps of 14 ring cycles, vcen
       tables only for the bands used: 5.0-6.1 minutes a corner (``signoff sim``, shared machine).
   * - The model bench took 8.1, 6.6 and 9.2 CPU minutes at tt, ss_hot and ff_cold (``signoff sim``,
       load 7 to 11 on eight cores), over 149,098, 101,439 and 148,390 time points
     - Ring, vcen and kick transients hold 97 % of the points. Every ramp at -40 C after the first runs
       at 1 ps, because trap loses the time step on vctrl at 1.5 ps at a time that moves from run to
       run (0.74 to 4.85 ns in band 4 at tt).
     - Not cut. chgtol 1e-16 in the ramp decks let one band 4 ramp through at 1.5 ps, but in the
       bench the first -40 C ramp still stalled at tt and ff_cold (points within 0.3 % of the old
       run), so it is not kept. trtol 1 and reltol 1e-4 each passed once, at 5,010 and 5,519 points
       against 5,623 at 1 ps.
   * - The fast bands' ramps took their step from 1.5 times the fastest cycle of the band below
     - A band's top is at most 1.28 times the one below (three corners, -40 to 125 C), so the fastest
       cycle of bands 5 to 7 got about 70 points where the bench asks for 55.
     - 1.3 times: ring points 60,615 to 59,266 at tt and 69,482 to 66,522 at ff_cold, none saved at
       ss_hot, where every band is at the 1.5 ps limit. Every figure at ff_cold is unchanged, and at tt
       the largest move is rj_ring_ps by 0.55 % (bandwidth and phase margin unchanged). The bench took
       7.95, 5.49 and 7.90 CPU minutes at a load of 3 to 5, over 147,749, 101,439 and 145,430 points.
   * - Further cuts of the model bench tried and not kept
     - A 3 ps step limit on a ring ramp gave 4,224 points against 3,756 at 1.5 ps, because the ring's
       edges set the step. KLU, and a ``.save`` of the two nodes read, took no less time a ramp. A
       0.7 ns settle before the ramp saved 13 % of a ramp but moved the foot of band 4's table from
       0.06 % to 0.19 % of an 8 ns ramp, and at 0.9 ns band 0 fell to its 4 ns rerun. The kick run
       with its quiet window 0.7 ns earlier and 0.8 ns supply holds saved 15 % but moved the ring's
       jitter rate by 30 % (tt, N 32).
     - None kept. The ring's jitter rate moves with the place of the quiet window, so the accuracy of
       rj_ring_ps is open.
   * - The settling run of the loop bench took 8-12 CPU minutes a corner at a fixed 3 ps step
     - The bench drivers' 0.15 fF nodes hold less charge than the default tolerance, so a larger step
       limit did not shorten the step across their edges, and 10 ps lost the time step at tt.
     - chgtol 1e-16 with a 10 ps limit, phase errors within 0.21 ps of a 1.5 ps run, and the run
       1.2 times the model's settling time plus ten cycles: 2.6-8.1 minutes.
   * - The ten transistor cycles stay at 14-15 CPU minutes a corner
     - About 1,040 BSIM-CMG devices at 40 ms a time point and a 2 ps step. 2.5 ps lost the time step
       at ff_cold with either solver and with chgtol 1e-16.
     - KLU in every loop deck (32 % less at tt, edges within 0.001 ps). Not cut further; the CPU
       budget stays open (ci_budget).
   * - The flow bench took 20 CPU minutes, 15 of them in detailed routing, and its fault as much
       again
     - The router reroutes every net in its first two passes (3.8 and 5.2 minutes) whatever the
       first pass leaves, and each of the 328 asynchronous-reset flops (DFFASRHQNx1) has its set
       input tied through its own tie cell (335 tie cells of 2,919 cells).
     - Utilisation 30 % and density 0.45 (no violation after four passes instead of six) and no
       metrics reports: 15.8-18.8 minutes. One shared tie cell, 20 % utilisation, M2-M4 only and
       ABC area mode were each slower, and so were fewer flops with asynchronous reset and a smaller
       core margin (below). The CPU budget stays open (ci_budget).
   * - Fewer asynchronous-reset flops did not shorten the flow bench's detailed route
     - With only the output flops, the reset synchroniser and the fb counter on the asynchronous
       reset (99 of 331) and the others reset synchronously from rst_sync_n, synthesis mapped those
       232 to DFFHQx4 (0.365 um\ :sup:`2` against 0.379) with their reset gating, so the netlist had
       2,391 cells and 312 um\ :sup:`2` instead of 2,246 and 302, and 2,641 nets instead of 2,817.
       The router's first pass still took 5.6 CPU minutes and left 562 violations, against 5.4 and
       539 (``signoff sim``, shared machine, stopped after that pass). DFFHQNx1 in
       place of DFFHQx4 gave 2,460 cells and 303 um\ :sup:`2` (synthesis only).
     - The RTL keeps its asynchronous reset. The changed RTL had passed the logic bench (17 of 17)
       and the reset test before it was taken back.
   * - A 0.5 um core margin instead of 2 um did not shorten the route either
     - The die fell from 35.7 to 32.7 um square (57 gcells a side instead of 62), but the first pass
       still took 5.6 CPU minutes and left 527 violations, so a pass costs by its nets and pins, not
       by its area (stopped after that pass).
     - The 2 um margin is kept. The flow bench took 20.5 CPU minutes on the same machine
       (tree 050f33f), 15.1 of them in detailed routing, whose passes took 5.4,
       6.3, 2.1 and 0.2 minutes and left 539, 44, 5 and 0 violations.
   * - The logic bench takes 7.1-7.6 CPU minutes
     - Under cocotb's profiler, ``drift_cold_to_hot`` spent 138 of the harness's 181 s in
       ``model.loop.Loop.step``, 86 s of them in ``tuning.Curve._hermite`` (275,000 calls of 0.3 ms,
       numpy on single values). The harness's 22 signal reads a cycle took 18 s.
     - One vector read a cycle in place of the 22 gave 0.44-0.46 CPU minutes for three cases against
       0.43-0.50 before, inside the spread of the load, and was taken back. The curve now evaluates
       each segment's cubic, built once, in plain floats for a single voltage and with numpy for an
       array, with the clip of vctrl done by minimum and maximum: ``start_n26`` and ``drift_cold_to_hot`` together
       took 1.43 CPU minutes instead of 2.29 with the same figures, and the curve's values agree with
       the old ones within 1e-14.
   * - The ten transistor cycles still lose the time step above 2 ps at ff_cold
     - Run on the CI decks of f23e98d with ngspice alone: at 3 ps the check deck stops at 0.36 ns and at
       2.5 ps the first ring and dividers run at 1.36 ns. On one switching edge the iteration fails, and
       from then on KLU finds the matrix singular (rank 194 of 513) at every retry while the step is cut
       to about 3e-24 s. vntol 1e-5, gmin 1e-10 and 1 fF on the driver's inner node each carried the 3 ps
       deck past 0.5 ns (no longer run), but vntol 1e-5 lost the operating point at tt. cshunt 1e-18 F
       carried the failing 2.5 ps run through and failed the next one, which had passed without it, and
       xmu 0.45 and gear failed sooner.
     - Not cut; the step stays 2 ps. The cycles take 3.8 iterations a point, and abstol 1e-9 saved 1 % of
       them, so the tolerances were left alone.
   * - The settling run held 10 ps steps between the drivers' edges, 70 % of its points
     - The step limit, not the charge tolerance, sets the step while pump and filter are quiet.
     - 15 ps. On the CI decks of f23e98d run alone, the points fell from 62,777, 92,511 and 37,192 to
       48,274, 70,723 and 29,021 (tt, ss_hot, ff_cold), with every phase error within 0.26 ps and the
       settling time unchanged. 20 ps lost the time step at ff_cold at 6.23 ns, where the slow sine
       crosses the fb driver's threshold. ``signoff sim`` (shared machine): settling run 5.88 and 7.69
       minutes at tt and ss_hot against 6.98 and 10.82 in the CI run, the bench 27.75 and 28.33. The ten
       cycles (17-18 minutes) still hold the bench above its aim (ci_budget).
   * - The bands bench lost its switch-point margins when its points were cut to the window's ends
     - The vpre_mid points, which the margins need, were left out to save a third of its runs.
     - The vpre_mid points are measured again, each its own run sized from a slower point.
   * - The bands bench took 1.43-1.86 CPU minutes a run (14.9 over nine) and the spur bench
       0.87-1.05 (8.8), most of it in ring runs
     - Each ring run started from power-down. The tail's gate charge kicked vctrl and vcen through
       their 300 ohm and the duty loop began at ground, so a run settled 1.2 ns and two periods and
       still read starved points slow. Band 7 at the window's bottom read 0.57 % under the same deck
       run for 8 ns (ss_hot, -40 C), and the spur bench's Kvco read 2.7 % high there. Each run timed
       three periods within 4.5 allowed ones, sized from the band below, 10-34 % slower.
     - The ring starts from its balanced operating point with the duty loop at mid-rail, settles
       0.8 ns and a period and times two periods. From band 2 on a run is as long as the last step
       between bands predicts (the steps grow with the band), at the old step, and only n1, vs and
       cs are saved. Frequencies lie within 0.1 % of 2.5-8 ns runs of the same deck. Ring points fell
       from 36,900-43,900 to 23,900-28,700 a bands run and from 7,400-8,000 to 5,000-5,400 a spur run
       (``signoff sim``, tt 25 C, ss_hot and ff_cold at -40 and 125 C, schematic). The starved points
       rose up to 0.57 %, overlap_min_pct fell from 7.69 to 7.23 % (ss_hot, 125 C), Kvco at ss_hot,
       -40 C is 18.30 GHz/V (18.31 from 1-4 ns runs, 18.81 before) and ref_spur_dbc moved at most
       0.28 dB. Run back to back at tt 25 C on a machine at load 6-9, the bands bench took 1.19-1.31
       CPU minutes (1.73-1.74 before) and the spur bench 0.82-0.84 (0.86-0.98). Each ring run still
       spends 0.4 s in its operating point (about 700 iterations of gmin stepping, which a
       ``.nodeset`` from the run before did not shorten), and the lock runs (3,520 points) are
       unchanged, so neither bench is yet under 0.8 and 0.5 minutes a run.
   * - Cheaper lock runs for the spur bench were tried and dropped
     - Each 2 ps breakpoint restarts the step at 0.2 ps, so the bursts give about 480 of the 500
       points a reference cycle.
     - Bursts at 4 ps halved the points but moved the net charge a cycle from -2.3 to +15.7 aC
       (ss_hot, -40 C), and without the release burst the run stopped at 0.53 ns with exit code 0.
       The bursts stay as they were.
   * - Other ring starts and KLU were tried for the ring runs and dropped
     - A hard start (n1 at 0 or at vdd/4, with or without vs and cs from the band below) settles the
       fast bands in 0.5 ns but leaves starved band 7 0.1-0.2 % slow for 1.5 ns. KLU gave no gain on
       this 100-device deck.
     - The balanced start with 0.8 ns to settle is kept.
   * - The power bench took 6.6 CPU minutes at tt (7.2 and 7.7 at tt and at ff_cold with cwire at
       0.30 fF in runs of their own on a loaded machine)
     - Its three first-edge runs and its whole-IP run released the dividers at the loop bench's 3 ns,
       so 3.55 ns of every 7.55 ns run came before the averaging window. Released at 3 ns, the supply
       current at tt was flat within 0.15 % from 1 ns on.
     - The power bench releases at 1.5 ns in all four runs and averages one reference cycle from
       2.05 ns. Points fell from 3,790 to 3,040 a first-edge run and from 3,796 to 3,046 in the
       whole-IP run (``signoff sim``, schematic). At tt total_mw stayed 1.736, second_half_pct went
       from +0.192 to +0.190 and f_ring_ghz from 7.9795 to 7.9792, at 5.87 CPU minutes. At ff_cold
       with cwire at 0.30 fF they went from 2.916 to 2.917, -0.466 to -0.480 and 7.9703 to 7.9723, at
       5.49 minutes. There the ring drifts 0.2 % over either window as vctrl leaves its preset. The
       preset's ring runs (18,800-20,600 points) and the whole IP at 2 ps over one reference cycle
       (2,000 points) remain, so 3.5 minutes is not reached.
   * - The duty bench takes 3.4-4.5 CPU minutes a corner, and its fault reruns it at all three
     - Two runs of 945 BSIM-CMG devices at a 1.25 ps step (2,250-2,710 points at 34-41 ms, 3.3
       iterations a point, 81 % of it device evaluation) make five sixths of it, and the ring curves
       for the mixers' bias (8,011 points each, one or two) most of the rest. Each code needs the
       cycle in which the mixer retimes it and one clean cycle, the first clean cycle is the earliest
       after reset, and the last measured edge ends 0.15 period before the run stops (ss_hot, n32).
     - Not cut. On the n26 deck at tt run alone, a 2.5 ps limit with trtol 1 gave 1,484 points
       instead of 2,699 but moved duty by up to 0.03 % and spacing by 0.13 deg, and 5 ps moved them
       0.24 % and 1.7 deg. Reltol 3e-3, or vntol 1e-5 with abstol 1e-11, saved 3 % of the iterations
       and nothing else. A ring curve at a 2 ps limit lost the time step at 2.3 ns.
   * - The quad bench took 7.0-8.5 CPU minutes a corner
     - Every decision run went on 0.2 ns past the comparator's edge, while the strongarm and its
       latch reach the rails 56-122 ps after it. The decision runs held 36-39 % of the points of the
       path decks.
     - A decision run stops (``stop when`` in the deck) at the first time point at which one
       strongarm output buffer is above 0.9 of the supply, the other below 0.1 and dec at the
       matching rail, and dec is read there. The points up to the stop are those of the old run, so
       the decisions, the levels at the edges and every figure are the same at tt, ss_hot and
       ff_cold. Decision points fell 32-40 % and path points 12-15 % (17,114 to 14,513 at tt);
       cpu_min 8.47 to 7.62 at tt, 9.03 to 7.35 at ss_hot and 9.06 to 7.63 at ff_cold
       (``signoff sim``, schematic, old and new run one after the other on a shared machine).
   * - The quad bench stays above 4 CPU minutes a corner
     - Device evaluation takes about 90 % of a time point, and KLU gave no gain on a settling deck.
       A settling run needs its three periods: the second period's fixed point is up to 1.95 mV from
       the third's (ss_hot, seed 4, CI decks of f23e98d). The other cuts (a shorter lead before the
       edge, a larger step in the decision runs, shorter loading runs) each move the levels at the
       edges, while most of the 71 transistor decisions of the three corners are taken at offset
       codes within about one offset step (6 mV) of their trips, so a shift of 0.1 mV can be
       expected to flip one or more (an estimate, not run).
     - Not cut further (ci_budget).
