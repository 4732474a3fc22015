import argparse
import sys
from pathlib import Path

import numpy as np

from qclk import bench, spice

BENCHES = Path(__file__).resolve().parent
VPRE_LO = 0.15
VPRE_HI = 0.50
LO_BRACKET = (0.10, 0.20)
HI_BRACKET = (0.45, 0.55)
STEPS = 10
# window levels between 0 and vdd
LEVELS = {"below_lo": 0.14, "middle": 0.33, "above_hi": 0.51}
TEMPS = (-40, 25, 125)


def check_trip(value, low, high, steps):
    if not np.isfinite(value):
        raise spice.SimError("threshold not measured")
    margin = (high - low) / 2 ** steps
    if value < low + margin or value > high - margin:
        raise spice.SimError(f"threshold {value:.4f} V at the edge of its bracket")
    return value


def flags_at(time, clk, flag, level, edges, delay=1.5e-9):
    """flag level a fixed delay after each clock rise"""
    above = clk > level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rises) < edges:
        raise spice.SimError("clock edges missing")
    return [int(np.interp(time[i] + delay, time, flag) > level) for i in rises[:edges]]


def run(corner, tag, deck, temp=None, **params):
    folder = bench.folder("vmon", corner, tag)
    text = bench.set_params((BENCHES / deck).read_text(), lo_preset=VPRE_LO, hi_preset=VPRE_HI, **params)
    figures = spice.run(bench.compose_text(text, corner, temp, cells=["qc_vmon"]), folder, "vmon")
    return figures, (folder / "vmon.log").read_text(errors="replace")


def selftest():
    time = np.linspace(0, 12e-9, 12001)
    clk = np.where((time % 4e-9) > 2e-9, 1.0, 0.0)
    flag = np.where(time > 7e-9, 1.0, 0.0)
    assert flags_at(time, clk, flag, 0.5, 3) == [0, 1, 1]
    assert flags_at(time, clk, flag, 0.5, 2, delay=0.5e-9) == [0, 0]
    try:
        flags_at(time, clk, flag, 0.5, 4)
    except spice.SimError:
        pass
    else:
        raise AssertionError("missing edge accepted")
    assert spice.tagged("trip lo 0.1503\ntrip x = 2\n", "trip") == {"lo": 0.1503}
    try:
        check_trip(0.19995, 0.10, 0.20, 10)
    except spice.SimError:
        pass
    else:
        raise AssertionError("bracket edge accepted")
    presets = dict(lo_preset=VPRE_LO, hi_preset=VPRE_HI)
    for deck, params in (("vmon.sp", dict(lo_from=LO_BRACKET[0], lo_to=LO_BRACKET[1], hi_from=HI_BRACKET[0],
                                           hi_to=HI_BRACKET[1], steps=STEPS)), ("vmon_window.sp", LEVELS)):
        text = (BENCHES / deck).read_text()
        assert bench.set_params(text, **presets, **params) == text, f"{deck} defaults differ from the bench's"
    print("selftest passed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.env_corner())
    parser.add_argument("--selftest", action="store_true")
    args = parser.parse_args()
    if args.selftest:
        selftest()
        return 0
    corner = args.corner
    vdd = spice.corners()[corner]["vdd"]
    cpu = 0.0

    # thresholds at the corner's temperature and at both ends of the range
    own = spice.corners()[corner]["temp"]
    errors = {"lo": [], "hi": []}
    for temp in sorted(set(TEMPS) - {25} | {own}):
        figures, log = run(corner, f"thr_{temp}", "vmon.sp", temp=temp, steps=STEPS, lo_from=LO_BRACKET[0],
                           lo_to=LO_BRACKET[1], hi_from=HI_BRACKET[0], hi_to=HI_BRACKET[1])
        cpu += figures["_cpu_s"]
        trips = spice.tagged(log, "trip")
        low = check_trip(trips.get("lo", np.nan), *LO_BRACKET, STEPS)
        high = check_trip(trips.get("hi", np.nan), *HI_BRACKET, STEPS)
        errors["lo"].append((low - VPRE_LO) * 1e3)
        errors["hi"].append((high - VPRE_HI) * 1e3)
        print(f"# {temp} C: lo threshold {low * 1e3:.2f} mV, hi threshold {high * 1e3:.2f} mV")

    # flags over the whole range at 250 MHz, held for each cycle
    levels = [0.0, *LEVELS.values(), vdd]
    want = [(1, 0), (1, 0), (0, 0), (0, 1), (0, 1)]
    figures, log = run(corner, "window", "vmon_window.sp", **LEVELS)
    cpu += figures["_cpu_s"]
    if "idd" not in figures:
        raise spice.SimError("supply current not measured")
    data = spice.read_wrdata(bench.folder("vmon", corner, "window") / "window.txt",
                             ["time", "v(clk)", "v(lo)", "v(hi)"])
    got_lo = flags_at(data["time"], data["v(clk)"], data["v(lo)"], vdd / 2, len(levels))
    got_hi = flags_at(data["time"], data["v(clk)"], data["v(hi)"], vdd / 2, len(levels))
    wrong = sum((a, b) != w for a, b, w in zip(got_lo, got_hi, want))
    for level, a, b in zip(levels, got_lo, got_hi):
        print(f"# vctrl {level:.3f} V: lo {a} hi {b}")

    print(f"lo_thr_err_mv = {max(errors['lo'], key=abs):.3f}")
    print(f"hi_thr_err_mv = {max(errors['hi'], key=abs):.3f}")
    print(f"window_errors = {wrong}")
    print(f"power_uw = {-figures['idd'] * vdd * 1e6:.3f}")
    print(f"cpu_min = {cpu / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
