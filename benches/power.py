import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
# the model package must come before benches/model.py, which shares its name
sys.path[:0] = [str(HERE.parent), str(HERE)]
from loop import lock_voltage  # noqa: E402
from qclk import bench, measure, spice  # noqa: E402
from qclk.pll import F_REF, T_CQ, preset, transistor_deck  # noqa: E402

FLOP_LOADS = """* serializer flops, four on each clock, toggling
xfi1 0 vdd ck_i qi1 qi1 DFFHQNx1_ASAP7_75t_R
xfi2 0 vdd ck_i qi2 qi2 DFFHQNx1_ASAP7_75t_R
xfi3 0 vdd ck_i qi3 qi3 DFFHQNx1_ASAP7_75t_R
xfi4 0 vdd ck_i qi4 qi4 DFFHQNx1_ASAP7_75t_R
xfq1 0 vdd ck_q qq1 qq1 DFFHQNx1_ASAP7_75t_R
xfq2 0 vdd ck_q qq2 qq2 DFFHQNx1_ASAP7_75t_R
xfq3 0 vdd ck_q qq3 qq3 DFFHQNx1_ASAP7_75t_R
xfq4 0 vdd ck_q qq4 qq4 DFFHQNx1_ASAP7_75t_R
cfi ck_i 0 {10f*cwire/0.15f}
cfq ck_q 0 {10f*cwire/0.15f}
* the flops start with clock and qn low: left free, no solver found the operating point at ff_cold with
* the wire load doubled
.ic v(ck_i)=0 v(ck_q)=0 v(qi1)=0 v(qi2)=0 v(qi3)=0 v(qi4)=0 v(qq1)=0 v(qq2)=0 v(qq3)=0 v(qq4)=0
"""
# the average starts this long after the release, with /m counting, and spans one reference cycle, the
# period of every block's activity; its second half must agree with the whole within DRIFT_LIMIT
WAIT = 0.5e-9
DRIFT_LIMIT = 0.01
# the first-edge runs and the whole ip release the dividers and the pfd at 1.5 ns, not at the loop bench's
# 3 ns: released at 3 ns, the supply current at tt was flat within 0.15 % from 1 ns, and the ring's duty
# loop settles within 0.5 % in about 2 ns
RELEASE_AT = 1.5e-9


def with_flops(text):
    start = text.index("* serializer flops as their clock-pin capacitance")
    end = text.index("cfq ck_q 0", start)
    end = text.index("\n", end) + 1
    return text[:start] + FLOP_LOADS + text[end:]


def main():
    corner = bench.corner_arg()
    vdd = spice.corners()[corner]["vdd"]
    folder = bench.folder("power", corner)
    p = preset(corner, folder)

    # the reference lined up with fb, so the loop holds 8 GHz through the averaging window
    vc0, tfirst, _, first_cpu = lock_voltage(corner, folder, p, p["vlock"], vdd, tmax=2e-12, release_at=RELEASE_AT)
    start = RELEASE_AT + T_CQ + WAIT
    stop = start + 1 / F_REF
    rises = tfirst + np.arange(3) / F_REF
    text = with_flops(transistor_deck(p, vc0, stop, rises[0], rises, release=RELEASE_AT))
    figures = spice.run(bench.compose_text(text, corner), folder / "top", "loop")
    data = spice.read_wrdata(folder / "top" / "loop.dat", ["time", "v(xtop.i)", "i(vdd)"])

    t = data["time"]
    inside = t >= start
    current = -np.trapezoid(data["i(vdd)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
    late = t >= (start + stop) / 2
    drift = -np.trapezoid(data["i(vdd)"][late], t[late]) / (t[late][-1] - t[late][0]) / current - 1
    f_ring = 2 * measure.frequency(t[inside], data["v(xtop.i)"][inside], 0.5 * vdd)

    print(f"whole ip on transistors at {corner} (schematic), band {p['band']}, vctrl {vc0:.4f} V, locked, "
          f"one reference cycle from {start * 1e9:.2f} ns, the first fb edge at {tfirst * 1e9:.2f} ns inside it; "
          f"serializer flops driven, bench drivers on their own supply")
    print(f"f_ring_ghz = {f_ring / 1e9:.4f}")
    print(f"second_half_pct = {100 * drift:+.3f}")
    print(f"total_mw = {1e3 * vdd * current:.3f}")
    print(f"cpu_min = {(p['cpu'] + first_cpu + figures['_cpu_s']) / 60:.2f}")

    if not tfirst < stop:
        raise measure.MeasureError(f"the first fb edge at {tfirst * 1e9:.2f} ns falls after the window")
    if abs(drift) > DRIFT_LIMIT:
        raise measure.MeasureError(f"the second half's average lies {100 * drift:+.2f} % from the whole window's")


if __name__ == "__main__":
    main()
