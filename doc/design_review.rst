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
     - built (loop bench)
