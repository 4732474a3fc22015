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

RESULTS_TABLE

Random jitter, bandwidth, phase margin and lock time come from the model, which is not built yet.
The reasons for every open row are in `signoff/pending`, the design-review table in
`doc/design_review.rst`, and the failures met on the way in `doc/failures.rst`. The blocks' ports
and their own bench figures are in `doc/blocks.rst`.
