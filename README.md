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

The project needs ngspice 45 with the kit's OSDI BSIM-CMG models under `$PDK_ROOT/asap7`, Python
3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off tool installed on the
project's machines. Only a run whose last line reads SIGNOFF PASS is signed off.

The main job, the closed loop at the typical corner:

    python3 -m pip install -r requirements.txt && make loop

The tests:

    python3 -m pip install -r requirements.txt && make test

Other targets: `make loop CORNER=ss_hot`, `make bench BLOCK=vco CORNER=ff_cold` (blocks: bias, cp,
pfd, div2, divm, vco, mixer, obuf, qdet, comp, vmon, bands, power, loop), and `make signoff`, which
runs `signoff run signoff/qclk.toml`. `make model`, `make logic`, `make wireload` and
`make datasheet` are not built yet and exit with an error that says so.

## Results

Every locked row, from one `signoff run signoff/qclk.toml` of this tree (schematic, ngspice 45;
bands at -40, 25 and 125 C at each corner; the worst corner is given). Rows from the model, the
logic and the benches not built yet are pending, with their reasons in `signoff/pending`.

| row | limit | figure | corner | source | run | status |
|---|---|---|---|---|---|---|
| range_low | at most 3.25 GHz | 2.994 GHz | ff_cold, -40 C | schematic | bands | met |
| range_high | at least 4.0 GHz | 4.616 GHz | ss_hot, 125 C | schematic | bands | met |
| band_overlap | at least 1.0 % | 7.94 % | ss_hot, 125 C | schematic | bands | met |
| lock_time | at most 3.0 us | none | | model | model | pending: model not built |
| bandwidth_low | at least 10 MHz | none | | model | model | pending: model not built |
| bandwidth_high | at most 25 MHz | none | | model | model | pending: model not built |
| phase_margin | at least 50 deg | none | | model | model | pending: model not built |
| random_jitter | at most 4.0 ps rms | none | | model estimate from device noise | model | pending: model not built |
| quadrature_error | at most 3.0 deg | none | | schematic | quad | pending: quad bench not built |
| duty_cycle | at most 3.0 % | none | | schematic | duty | pending: duty bench not built |
| reference_spur | at most -35 dBc | none | | schematic | spur | pending: spur bench not built |
| power | at most 40 mW | 2.007 mW | tt | schematic | power | met |
| lock_typical | lock_ok at least 1 | 1 | tt | schematic, two-run form | loop | met |
| lock_every_corner | lock_ok at least 1 | 1 at each corner | tt, ss_hot, ff_cold | schematic, two-run form | loop | met |
| model_agreement | at most 20 % | none | | model against schematic | loop | pending: model not built |
| logic_bench, logic_cases | 0 failures, at least 8 cases | none | | | logic | pending: logic not built |
| reset_unknowns | 0 | none | | | reset | pending: logic not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | none | | | flow | pending: logic not built |
| random_jitter_stretch (stretch) | at most 3.0 ps rms | none | | model | model | printed only |

The loop runs in the specification's two-run form, because the whole IP deck costs 42-55 ms a
time point and a whole transistor loop would take 88-98 CPU minutes a corner (loop bench, cost
run). The settling run puts the PFD, pump, filter and bias on transistors and stands a sine
oscillator, on the ring curve measured at that corner, in for the ring and dividers; it starts
from a phase error of 280-306 ps and settles within 5 ps in 144-212 ns. The second run puts every
block on transistors for ten reference cycles from lock, with fb 20 ps late and then, after a
30 ps step of the reference, early: it shows 16 I and Q edges in every fb cycle and a correction of
the right sign both ways. The loop bench takes about 34-36 CPU minutes a corner; the whole CI run took 45 minutes of wall time and 199 CPU minutes on 8 cores.

Random jitter, bandwidth, phase margin and lock time come from the model, which is not built yet.
The reasons for every open row are in `signoff/pending`, the design-review table in
`doc/design_review.rst`, and the failures met on the way in `doc/failures.rst`. The blocks' ports
and their own bench figures are in `doc/blocks.rst`.
