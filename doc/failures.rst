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
   * - Preset of vctrl to vpre_mid takes 123 ns at ss_hot (open)
     - The 32-fin mid preset switch; a 64-fin switch broke the operating point at tt.
     - Not fixed; the band search's preset wait must allow it.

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
   * - Detector settling 6.5 ns at ss_hot and ripple 1.15 deg at ff_cold (open)
     - With R and C at +-20 % a two-pole averager cannot meet both at every corner.
     - Not fixed; one decision every second reference cycle is the candidate for the logic.
   * - Trim successive approximation landed one code low
     - The residual lay between minus one step and zero.
     - Half a step of varactor switched by az.
   * - Trim range 2.6 sigma
     - 24 nm varactors.
     - 30 nm varactors, 3.0 sigma.
   * - Comparator latch singular at ff_cold
     - Latch stack nodes carry no current at -40 C.
     - A recovered singular-matrix warning is no longer an error; not rerun since.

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
