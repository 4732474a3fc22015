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
Verilog 13, Python 3.11 with the packages in `requirements.txt` (numpy, pytest, cocotb), and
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
| `make bench BLOCK=vco CORNER=ff_cold` | one block bench: bias, cp, pfd, div2, divm, vco, mixer, obuf, qdet, comp, vmon, bands, power, loop |
| `make bench BLOCK=pfd CORNER=ss_hot AT=temp=-40,rscale=0.8,cscale=0.8` | a block bench at a crossing of the corners' ranges (doc/crossings.rst) |
| `make model CORNER=tt` | the model bench: block figures measured at the corner, the model's rows |
| `make logic` | the logic bench (cocotb on Icarus around the model) and the Icarus reset test |
| `make signoff` | `signoff run signoff/qclk.toml` |

`make wireload` and `make datasheet` are not built yet and exit with an error that says so.

The design is described in `doc/blocks.rst` (blocks, ports, block figures), `doc/logic.rst` (logic,
registers, sequence, logic bench), `doc/model.rst` (model and model bench), `doc/loop.rst` (loop
bench and the model's agreement) and `doc/crossings.rst` (block benches at the crossings). The
design review is in `doc/design_review.rst` and the failures met on the way in `doc/failures.rst`.

## Results

RESULTS_TABLE
