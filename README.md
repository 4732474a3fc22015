# rieka-quad

rieka-quad is a quadrature clock generator for the transmitter of a 13 to 16 Gb/s quarter-rate
serial link, on ASAP7 0.7 V FinFETs. A charge-pump PLL multiplies a 250 MHz reference by
N = 26 to 32 to 6.5-8.0 GHz in a three-stage current-starved ring. A TSPC divide-by-2 makes I and
Q at 3.25-4.0 GHz, and each passes through a phase-mixer delay cell and an inverter buffer to the
serializer flops. The two mixers take complementary thermometer codes (D on I, 15-D on Q), so the
I-to-Q spacing moves two steps per count while the mean phase into the serializer stays put. An
XOR/XNOR averaging detector and a StrongARM comparator sense the spacing.

The design is pre-layout on the kit's predictive models. Circuits are hand-written SPICE for
ngspice 45, one block a file in `spice/`, with plain ngspice decks and their Python drivers in
`benches/`.

```
 ref 250M -> PFD -> pump (replica, dummy buffer) -> vctrl -> ring, 3 stages, 3-bit bands -> ck 6.5-8 GHz
              ^          R1-C1 || C2 filter           |                                     |
              |                                       +-> monitor (vpre_lo, vpre_hi)        v
              +------------- TSPC /M (13..16) <------------- i ------------------------ TSPC /2
                                                                                        i |   | q
                                          ck_i <- buffer <- mixer (D)    <--------------+   |
                                          ck_q <- buffer <- mixer (15-D) <------------------+
                                   ck_i, ck_q -> XOR/XNOR average (swap) -> StrongARM (offset trim) -> dec
 bias: beta multiplier; pump unit current = k.VDD / R_replica; presets vpre_lo, vpre_mid, vpre_hi
```

## Setting up and running

The project needs ngspice 45 with the kit's OSDI BSIM-CMG models under `$PDK_ROOT/asap7`, Icarus
Verilog 13, Python 3.11 with the packages in `requirements.txt` (numpy, pytest, cocotb, matplotlib),
OpenROAD-flow-scripts with its Yosys and OpenROAD in `$FLOW_HOME`, KLayout's Python module in `$PYTHON_EXE`, and
`signoff`, the sign-off tool installed on the project's machines. Only a run whose last line reads
SIGNOFF PASS is signed off.

The main job, the closed loop at the typical corner:

    python3 -m pip install -r requirements.txt && make loop

The tests:

    python3 -m pip install -r requirements.txt && make test

Other targets:

| target | what it runs |
|---|---|
| `make loop CORNER=ss_hot` | the loop bench at a corner (tt, ss_hot, ff_cold) |
| `make bench BLOCK=vco CORNER=ff_cold` | one block bench: bias, cp, pfd, div2, divm, vco, cent, mixer, obuf, qdet, comp, vmon, bands, power, loop |
| `make bench BLOCK=pfd CORNER=ss_hot AT=temp=-40,rscale=0.8,cscale=0.8` | a block bench at a crossing of the corners' ranges (doc/crossings.rst) |
| `make model CORNER=tt` | the model bench: block figures measured at the corner, the model's rows |
| `make logic` | the logic bench (cocotb on Icarus around the model) and the Icarus reset test |
| `make flow` | the logic through the stock ASAP7 OpenROAD flow into `build/flow`: route violations, setup and hold slack at the slow and fast library corners (`doc/logic.rst`) |
| `make bench BLOCK=quad CORNER=tt` | the quadrature bench on transistors under its CI seeds (also duty, spur) |
| `make wireload` | every bench that runs at the corners again with the wire load doubled, through `signoff sim`, and `doc/wireload.rst` |
| `make mc CORNER=tt SEEDS=1-64` | the quad and duty benches over many seeds, outside CI, and `doc/mc.rst` |
| `make signoff` | `signoff run signoff/qclk.toml` |
| `make datasheet RUN='CI run of commit abc1234'` | `doc/datasheet.rst` and its plots from the whole run in `build/signoff/qclk`, named by RUN |


The datasheet is `doc/datasheet.rst`. The design is described in `doc/blocks.rst` (blocks, ports, block figures), `doc/logic.rst` (logic,
registers, sequence, logic bench), `doc/model.rst` (model and model bench), `doc/loop.rst` (loop
bench and the model's agreement), `doc/quadrature.rst` (quad and duty benches under mismatch),
`doc/spur.rst` (spur bench), `doc/mc.rst` (runs over many seeds), `doc/wireload.rst` (doubled wire
load) and `doc/crossings.rst` (block benches at the crossings). The
design review is in `doc/design_review.rst` and the failures met on the way in `doc/failures.rst`.

## Results

Every row's figure from one `signoff run signoff/qclk.toml` of commit f665e01 (`.ci/run` in a fresh
clone, empty HOME, CI=true, four benches at once on 8 cores), schematic block figures in ngspice 45;
the model rows are model figures on block figures measured in the same run at the same corner. The
worst corner is given. Rows not met stand in `signoff/pending` with their figures and reasons. The
same figures at every corner, with margins and plots, are in `doc/datasheet.rst`, generated from
that run.

| row | limit | figure | corner | source | bench | status |
|---|---|---|---|---|---|---|
| range_low | at most 3.25 GHz | 2.714 GHz | ff_cold, 125 C | schematic | bands | met |
| range_high | at least 4.0 GHz | 4.312 GHz | ss_hot, 125 C | schematic | bands | met |
| band_overlap | at least 1.0 % | 6.57 % | tt, 125 C | schematic | bands | met |
| lock_time | at most 3.0 us | 2.340 us | every corner | model, the logic's sequence in Icarus | model | met |
| bandwidth_low | at least 10 MHz | 7.15 MHz | ss_hot | model | model | pending (DR-28, DR-42, DR-50) |
| bandwidth_high | at most 25 MHz | 60.76 MHz | tt | model | model | pending (DR-28, DR-42, DR-50) |
| phase_margin | at least 50 deg | 30.95 deg | ss_hot | model | model | pending (DR-28, DR-42, DR-50) |
| random_jitter | at most 4.0 ps rms | 1.03 ps rms | ss_hot | model, estimate from device noise | model | met (the path after the loop not in it, DR-61) |
| quadrature_error | at most 3.0 deg | 2.30 deg | ss_hot | schematic, two seeds a corner, comparator on transistors | quad | missed under mismatch: 10 of 64 seeds at tt over 3 deg (worst 5.60 deg), listed as quad_yield; the two CI seeds a corner meet it |
| duty_cycle | at most 3.0 % | 3.63 % | ff_cold | schematic, seed 1 | duty | pending |
| reference_spur | at most -35 dBc | -68.58 dBc | tt, 25 C | schematic, with the ring's measured gain | spur | met |
| power | at most 40 mW | 1.736 mW | tt | schematic | power | met |
| lock_typical | lock_ok at least 1 | 1 | tt | schematic, two-run form | loop | met |
| lock_every_corner | lock_ok at least 1 | 1 at each corner | tt, ss_hot, ff_cold | schematic, two-run form | loop | met |
| model_agreement | at most 20 % | 4.23 % | ss_hot | model against schematic | loop | met |
| logic_bench, logic_cases | 0 failures, at least 8 cases | 0 failures, 17 cases | | model, RTL in Icarus | logic | met |
| reset_unknowns | 0 | 0 | | RTL in Icarus | reset | met |
| flow_violations | 0 | 0 | | routed layout, stock ORFS | flow | met |
| flow_setup_slack | at least 0 ns | 0.454 ns | slow library corner | routed layout, 5 % derate | flow | met |
| flow_hold_slack | at least 0 ns | 0.026 ns | fast library corner | routed layout, 5 % derate | flow | met |
| random_jitter_stretch (stretch) | at most 3.0 ps rms | 1.03 ps rms | ss_hot | model, estimate from device noise | model | met, printed only |
| supply_jitter (stretch) | reported | 175.7 ps rms | ss_hot | model | model | printed only |
| quadrature_untrimmed (stretch) | reported | 7.57 deg | ff_cold | schematic | quad | printed only |

The run ended SIGNOFF OPEN, and `.ci/run` exited 0: the lock check passed, spec 17 of 21 items
passed with the four misses listed (bandwidth_low, bandwidth_high, phase_margin, duty_cycle), and
the faults check passed 2 of 4. The logic fault (logic_far_preset) and the layout fault
(flow_fb_period_ns, the fb period written as 1.1 in an SDC that is in ps) were caught; the latter
gave a setup slack of -0.62 ns. The two circuit faults are listed, because the rows they aim at
miss without them. No run has ended SIGNOFF PASS, and none can while rows stand in
`signoff/pending`.

The logic goes through the stock ASAP7 OpenROAD flow by one short script (`flow/run.sh`, the
flow's own `flow/config.mk` and `flow/constraint.sdc`): synthesis on the slow library, repair at the
slow and fast corners, routed with no violation, and the slack taken from the routed layout's
parasitics with a 5 % derate (doc/logic.rst). The flow's `make lvs` fails as installed and is left
out.

The loop runs in the specification's two-run form. The settling run (PFD, pump, filter and bias on
transistors, a sine oscillator on the ring curve measured at that corner for the ring and dividers)
starts as the logic leaves the loop: band and pump code as the logic's search would choose them,
vctrl at vpre_mid, and PFD, presets and /M released on one reference edge, with /M's first edge a
full count later. The second run puts every block on transistors for ten reference cycles from the
same release, with a reference step of fixed size halfway that turns fb from late to early; it
checks 16 I and Q edges in every fb cycle and a correction of the right sign both ways. The model
runs from the same two starts, and model_agreement is its largest gap to the transistors as a share
of the step (doc/loop.rst). The centring integrator is held off in both runs, as the logic holds it
until lock.

The ring has a slow second tuning input, vcen, driven by a gm-C integrator (qc_cent) that the logic
enables once lock is declared, so that a lock made at one temperature end holds at the other
(DR-14: both drift cases of the logic bench keep lock and end with vctrl at vpre_mid). The same
change makes the loop's gain spread wider. The centred lock point sits at vpre_mid plus the
integrator's offset (17 mV sigma), where the near-threshold vctrl devices' gain follows the offset
almost exponentially, and the pump code set at calibration does not follow it. That is why the
bandwidth and phase-margin figures are worse than before the change (7.07-45.21 MHz and 43.00 deg).
The supply-induced jitter, 50.1-175.7 ps rms for 10 mV at 1 MHz, shows that the unregulated ring
needs its supply held. The ring and pump change that is planned for both (a converter-fed ring with
the pump's current copied from it, DR-50 to DR-53) is not built, and these rows stay in
`signoff/pending`. Three written forms of that change were reviewed before any build
(doc/design_review.rst, DR-63 to DR-88). The second review found that the converter-fed ring with a
count-set pump code does not hold the loop gain by itself: eps falls 11-12 % from -40 to 125 C after
calibration, the copies' mismatch reaches 16-30 % at 3 sigma, and the converter's noise alone takes
3.1-4.2 ps. The third form measures the crossover at calibration with a copy of the pump current
steered into the converter, and its review found that this copy, its regeneration through the
pump's filtered unit and the top sources' drift near triode still leave the loop gain spread near
3.4:1 against about 2.1:1. A fourth form steers the pump's own up and down currents into the
converter instead. The reviews of that form and of a fifth (DR-89 to DR-98) keep its structure and
leave two points before a build: eps's temperature drift against the bandwidth window, and the
converter's input range at ss, -40 C. A sixth form answers them, and its review (DR-99 to DR-109)
adds the ring's headroom at ff, 125 C, the lock-time sum and the fine count's sampling skew. That
form is built on the branch ring14 but is not in place: its block benches do not pass yet, with the
mixer copies under mismatch the worst (doc/failures.rst, "Ring and pump change, first build").

The quadrature row is judged on transistors: the /2, both mixers, both buffers, the detector and
the comparator, every transistor with its own threshold offset drawn at 10 mV sigma, the /2 clocked
at each seed's own ring duty. The bench steps the logic's trim sequence one decision at a time from
settled checkpoints, with the transistor comparator taking every decision near its trip
(doc/quadrature.rst). The two CI seeds of each corner meet the row (2.02, 2.30 and 1.56 deg at tt,
ss_hot and ff_cold). Over 64 seeds at tt (`make mc`, doc/mc.rst) 10 miss it, with 5.60 deg the
worst, and 11 end at a code range end. Three things add up there: the ring's duty at the /2 under
mismatch (45.9-54.3 %), which alone uses most of the trim range; the I-Q duty difference at the
flops (rise-fall gap sigma 2.1-2.7 deg), which no code removes and which the plan's duty trim
(DR-15) was meant for; and the detector's own mismatch ahead of the swap. The duty trim is not
built. The duty row misses at ff_cold (3.63 %), where the chain runs 52.3-52.8 % high without
mismatch. The duty part of `make mc` was run with 16 seeds, not 64 (worst 2.80 %). The spur row
is met with 33.6 dB in hand, the window monitor's kickback included.

`make wireload` (doc/wireload.rst) was last run on commit e9e22ed, with every bench that runs at the
corners again at 0.30 fF of wire load. No row changed its verdict; the largest moves were the
reference spur, 0.8-2.4 dB worse (-67.59 dBc worst), the quadrature row, 0.12-0.15 deg worse
(2.38 deg worst), and the duty row at ff_cold (3.69 %, still missed). Its power run at ff_cold
failed on the operating point, which came from the driven flops. The power bench now holds the
clocks and the flops' outputs low for the operating point, and gives 2.916 mW at ff_cold with
0.30 fF (`signoff sim` of the power bench). make wireload was not run again.

CI prints every bench's CPU minutes and their sum, and the budget is 150 with the fault reruns. The
run of f665e01 took 59 minutes of wall time in `signoff run` (about an hour for the whole `.ci/run`)
and listed 203.2 CPU minutes: loop 23.7, 25.4 and 22.2 at tt, ss_hot and ff_cold (the ten transistor
cycles 13.8-15.6 of each), flow 15.6, quad 6.1-7.2, model 5.1-6.8, duty 3.4-3.6, bands 9.0 over nine
runs, spur 6.6 over nine, power 5.0, logic 4.1, and the fault reruns 42.5 (flow 14.7, model 17.8,
duty 7.8, logic 2.3). No bench takes over 30 a corner. The sum is not met and stands in
`signoff/pending` (ci_budget); the run of f23e98d had listed 256.7. The cuts between the two runs
and the attempts that were not kept are in doc/failures.rst (CI time). Most of what is left is the
ten transistor cycles at the 2 ps step that ff_cold needs (44 minutes), the flow and its fault
(30) and the model bench and its fault (36). A run of commit 2fb93fd (the same circuits,
benches and model, with changes to the docs and one input check of the noise fit) gave the same
verdicts and figures and listed 197.5 CPU minutes in 56 minutes of wall time. The last whole run,
of commit 2cbffaa (the same circuits, benches and model again, with the tuning curve written once
and changes to the docs), gave the same verdicts and listed 169.4 CPU minutes in 48 minutes of
wall time: loop 18.4, 19.9 and 18.7 at tt, ss_hot and ff_cold, flow 14.2, model 4.5-6.0, quad
5.3-6.1 and the fault reruns 35.5 (flow 12.5, model 13.9, duty 6.9, logic 2.2). The runs of 2fb93fd and 2cbffaa ran the same benches on a machine under different
load, so the sum moves between runs by about a sixth; it is over 150 in every run so far.

The cent bench has no row, so signoff does not run it; `make bench BLOCK=cent` takes 1.4 CPU minutes
a corner.
