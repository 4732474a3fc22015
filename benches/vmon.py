import argparse
import sys

import numpy as np

from qclk import bench, spice

STEP = 1e-12
EDGE = 50e-12
VPRE_LO = 0.15
VPRE_HI = 0.50
TEMPS = (-40, 25, 125)

DECK = """vmon bench
vsup vdd 0 {{vdd}}
vgnd vss 0 0
vmon vddm 0 {{vdd}}

* reference clock with real edges
vck sck 0 pulse(0 {{vdd}} {edge} 20p 20p 1.98n 4n)
xd1 vdd vss sck d1 drv_inv
xd2 vdd vss d1 clk drv_inv

* control voltage on part of the loop filter, presets from buffered sources
vc sc 0 {vctrl}
rc sc vctrl 1k
cc vctrl 0 1p
vl sl 0 dc {vpre_lo}
rl sl vpre_lo 1k
cl vpre_lo 0 100f
vh sh 0 dc {vpre_hi}
rh sh vpre_hi 1k
ch vpre_hi 0 100f

xmon vddm vss clk vctrl vpre_lo vpre_hi lo hi qc_vmon
* two logic inputs
clo lo 0 0.5f
chi hi 0 0.5f

.subckt drv_inv vdd vss a y
nn y a vss vss nmos_lvt l=20n nfin=3
np y a vdd vdd pmos_lvt l=20n nfin=3
.ends drv_inv

.control
* vectors made before the first analysis live in the constant plot and survive every tran
let vdd = {vdd}
let blow = 0
let bhigh = 0
let n = 0
let mid = 0
let d = 0
let up = 0
let trip = 0
{control}
echo bench done
.endc
.end
"""


def bisect(tag, flag, low, high, steps, tstop):
    """vctrl at which the flag changes; lo is high below it, hi is high above it"""
    return f"""let blow = {low}
let bhigh = {high}
let n = 0
while n < {steps}
let mid = (blow + bhigh) / 2
alter vc dc = mid
tran {STEP:.3g} {tstop:.4g} 0 {STEP:.3g}
let d = v({flag})[length(v({flag})) - 1]
if d > 0.25 * vdd
if d < 0.75 * vdd
echo error: monitor undecided
end
end
let up = 0
if d > vdd / 2
let up = 1
end
if up eq {1 if flag == 'lo' else 0}
let blow = mid
else
let bhigh = mid
end
let n = n + 1
end
let trip = (blow + bhigh) / 2
echo trip {tag} $&trip"""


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


def run(corner, tag, control, vdd, temp=None, vctrl=None):
    folder = bench.folder("vmon", corner, tag)
    folder.mkdir(parents=True, exist_ok=True)
    text = DECK.format(edge=f"{EDGE:.3g}", vctrl=vctrl or "dc 0.3", vpre_lo=VPRE_LO, vpre_hi=VPRE_HI,
                       vdd=vdd, control=control)
    deck = folder / "deck.sp"
    deck.write_text(text)
    figures = spice.run(bench.compose(deck, corner, temp, cells=["qc_vmon"]), folder, "vmon")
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
    tstop = EDGE + 0.5e-9

    # thresholds at the corner's temperature and at both ends of the range
    own = spice.corners()[corner]["temp"]
    errors = {"lo": [], "hi": []}
    for temp in sorted(set(TEMPS) - {25} | {own}):
        control = "\n".join([bisect("lo", "lo", 0.10, 0.20, 10, tstop), bisect("hi", "hi", 0.45, 0.55, 10, tstop)])
        figures, log = run(corner, f"thr_{temp}", control, vdd, temp=temp)
        cpu += figures["_cpu_s"]
        trips = spice.tagged(log, "trip")
        low = check_trip(trips.get("lo", np.nan), 0.10, 0.20, 10)
        high = check_trip(trips.get("hi", np.nan), 0.45, 0.55, 10)
        errors["lo"].append((low - VPRE_LO) * 1e3)
        errors["hi"].append((high - VPRE_HI) * 1e3)
        print(f"# {temp} C: lo threshold {low * 1e3:.2f} mV, hi threshold {high * 1e3:.2f} mV")

    # flags over the whole range at 250 MHz, held for each cycle
    levels = [0.0, 0.14, 0.33, 0.51, vdd]
    want = [(1, 0), (1, 0), (0, 0), (0, 1), (0, 1)]
    first = EDGE + 1e-9
    points = [f"0 {levels[0]}"]
    for k in range(1, len(levels)):
        t = first + (k - 1) * 4e-9
        points += [f"{t:.6e} {levels[k - 1]}", f"{t + 20e-12:.6e} {levels[k]}"]
    stop = EDGE + 4e-9 * len(levels)
    control = f"""tran {STEP:.3g} {stop + 0.5e-9:.4g} 0 {STEP:.3g}
meas tran idd avg i(vmon) from={EDGE:.4g} to={stop:.4g}
set wr_singlescale
set wr_vecnames
wrdata window.txt v(clk) v(lo) v(hi)"""
    figures, log = run(corner, "window", control, vdd, vctrl="pwl " + " ".join(points))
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
