import argparse
import re
import sys

import numpy as np

from qclk import bench, spice

STEP = 1e-12
EDGE = 50e-12
SIGMA = 0.010
SEEDS = 20
RESOLUTION = 0.25e-3
TRANSFER_MV = [2.0, -2.0, 0.5, -0.5, 0.2, -0.2]

DECK = """comp bench
vsup vdd 0 {{vdd}}
vgnd vss 0 0
vcmp vddc 0 {{vdd}}

* reference clock with real edges
vck sck 0 pulse(0 {{vdd}} {edge} 20p 20p 1.98n 4n)
xd1 vdd vss sck d1 drv_inv
xd2 vdd vss d1 clk drv_inv

* inputs through the detector's output resistance and capacitance
vp sp 0 {inp}
vn sn 0 {inn}
rp sp inp {{50k*rscale}}
cp inp 0 {{10f*cscale}}
rn sn inn {{50k*rscale}}
cn inn 0 {{10f*cscale}}

vaz az 0 dc 0
vo0 os0 0 dc 0
vo1 os1 0 dc 0
vo2 os2 0 dc 0
vo3 os3 0 dc 0
ibias vdd ibn dc 10u

xcomp vddc vss clk inp inn az os0 os1 os2 os3 ibn dec {cell}
{load}

.subckt drv_inv vdd vss a y
nn y a vss vss nmos_lvt l=20n nfin=3
np y a vdd vdd pmos_lvt l=20n nfin=3
.ends drv_inv

{cells}
.control
* vectors made before the first analysis live in the constant plot and survive every tran
let vdd = {vdd}
let cm = {cm}
let lo = 0
let hi = 0
let n = 0
let mid = 0
let d = 0
let trip = 0
let trim = 0
let rest = 0
{control}
echo bench done
.endc
.end
"""

FLOP_LOAD = "xff vss vdd clk dec qn DFFHQNx1_ASAP7_75t_R"
CAP_LOAD = "cdec dec 0 0.5f"


def set_code(code):
    return "\n".join(f"alter vo{bit} dc = {'vdd' if code >> bit & 1 else 0}" for bit in range(4))


def decide(tstop):
    """one decision from the operating point; d is dec at the end, undecided is an error"""
    return f"""tran {STEP:.3g} {tstop:.4g} 0 {STEP:.3g}
let d = v(dec)[length(v(dec)) - 1]
if d > 0.25 * vdd
if d < 0.75 * vdd
echo error: comparator undecided
end
end"""


def bisect(tag, low, high, steps, tstop):
    """trip point: the inp - inn at which dec changes, by bisection; prints 'trip TAG value'"""
    return f"""let lo = {low}
let hi = {high}
let n = 0
while n < {steps}
let mid = (lo + hi) / 2
alter vp dc = cm + mid / 2
alter vn dc = cm - mid / 2
{decide(tstop)}
if d > cm
let hi = mid
else
let lo = mid
end
let n = n + 1
end
let trip = (lo + hi) / 2
echo trip {tag} $&trip"""


def successive(tag, tstop):
    """offset trim with az high, msb first; a decision of 1 means the trip is below zero, so the bit stays"""
    lines = ["alter vaz dc = vdd", "alter vp dc = cm", "alter vn dc = cm", set_code(0), "let trim = 0"]
    for bit in (3, 2, 1, 0):
        lines += [f"alter vo{bit} dc = vdd", decide(tstop), "if d < cm", f"alter vo{bit} dc = 0", "else",
                  f"let trim = trim + {2 ** bit}", "end"]
    lines += ["alter vaz dc = 0", f"echo code {tag} $&trim"]
    return "\n".join(lines)


def parse(log, word):
    """values printed as 'WORD TAG VALUE' in the log"""
    found = {}
    for line in log.splitlines():
        m = re.match(rf"^{word} (\S+) ([-+0-9.eE]+)\s*$", line.strip())
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def check_trip(value, low, high, steps):
    """a trip within one final interval of its bracket's edge lies outside the bracket"""
    if not np.isfinite(value):
        raise spice.SimError("trip point not measured")
    margin = (high - low) / 2 ** steps
    if value < low + margin or value > high - margin:
        raise spice.SimError(f"trip point {value * 1e3:.2f} mV at the edge of its bracket")
    return value


def mismatch_cell(seed):
    """a copy of qc_comp with delvtrand drawn at 10 mV sigma on every transistor"""
    text = (spice.ROOT / "spice" / "qc_comp.sp").read_text()
    name = f"mc_comp_{seed}"
    text = re.sub(r"\bqc_comp\b", name, text)
    lines = text.splitlines()
    devices = [i for i, line in enumerate(lines) if line[:1] == "N"]
    shifts = np.random.default_rng(seed).normal(0.0, SIGMA, len(devices))
    for i, shift in zip(devices, shifts):
        device, _, reason = lines[i].partition(" $ ")
        lines[i] = f"{device} delvtrand={shift:.6f} $ {reason}"
    return name, "\n".join(lines)


def run(corner, tag, control, vdd, cell="qc_comp", cells="", load=CAP_LOAD, inp=None, inn=None):
    folder = bench.folder("comp", corner, tag)
    folder.mkdir(parents=True, exist_ok=True)
    cm = vdd / 2
    text = DECK.format(edge=f"{EDGE:.3g}", inp=inp or f"dc {cm}", inn=inn or f"dc {cm}", cell=cell,
                       load=load, cells=cells, vdd=vdd, cm=cm, control=control)
    deck = folder / "deck.sp"
    deck.write_text(text)
    figures = spice.run(bench.compose(deck, corner, cells=["qc_comp"]), folder, "comp")
    log = (folder / "comp.log").read_text(errors="replace")
    return figures, log


def staircase(values, cm, sign, period=4e-9, first=EDGE + 1e-9):
    """pwl of cm + sign * value / 2, each value held from just after one decision to just after the next"""
    points = [f"0 {cm + sign * values[0] / 2:.6g}"]
    for k in range(1, len(values)):
        t = first + (k - 1) * period
        points.append(f"{t:.6e} {cm + sign * values[k - 1] / 2:.6g}")
        points.append(f"{t + 20e-12:.6e} {cm + sign * values[k] / 2:.6g}")
    return "pwl " + " ".join(points)


def crossings(time, wave, level, rising=True):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in index:
        if rising != bool(above[i + 1]):
            continue
        t0, t1, v0, v1 = time[i], time[i + 1], wave[i], wave[i + 1]
        out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(out)


def decision_times(time, clk, dec, level, edges):
    """clk rise to the first dec change after it, one per clock edge"""
    rises = crossings(time, clk, level, True)
    changes = np.sort(np.concatenate([crossings(time, dec, level, True), crossings(time, dec, level, False)]))
    out = []
    for t in rises[:edges]:
        later = changes[(changes > t) & (changes < t + 1e-9)]
        out.append(later[0] - t if len(later) else np.nan)
    return np.array(out)


def selftest():
    time = np.linspace(0, 10e-9, 10001)
    clk = np.where((time % 4e-9) > 2e-9, 1.0, 0.0)
    dec = np.where(((time - 2.1e-9) % 8e-9) < 4e-9, 1.0, 0.0) * (time > 2.1e-9)
    found = decision_times(time, clk, dec, 0.5, 2)
    assert np.allclose(found, [100e-12, 100e-12], atol=2e-12), found
    assert np.isnan(decision_times(time, clk, np.zeros_like(time), 0.5, 1)[0])
    assert abs(crossings(time, time, 5e-9, True)[0] - 5e-9) < 1e-12
    assert len(crossings(time, time, 5e-9, False)) == 0
    log = "trip c0 -1.5e-02\ntrip c15 2.0e-02\nnoise = 3\ntrip bad x\n"
    assert parse(log, "trip") == {"c0": -0.015, "c15": 0.02}
    for value in (0.0799, float("nan")):
        try:
            check_trip(value, -0.08, 0.08, 10)
        except spice.SimError:
            continue
        raise AssertionError("bracket edge accepted")
    name, text = mismatch_cell(3)
    assert f".subckt {name}" in text and text.count("delvtrand=") == sum(l[:1] == "N" for l in text.splitlines())
    print("selftest passed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.env_corner())
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--selftest", action="store_true")
    args = parser.parse_args()
    if args.selftest:
        selftest()
        return 0
    corner = args.corner
    vdd = spice.corners()[corner]["vdd"]
    cm = vdd / 2
    cpu = 0.0

    # decision window from two large decisions, one of each sign
    lines = [set_code(8), "set wr_singlescale", "set wr_vecnames"]
    for name, sign in (("low", -1), ("high", 1)):
        lines += [f"alter vp dc = cm + {sign * 0.015}", f"alter vn dc = cm - {sign * 0.015}",
                  f"tran {STEP:.3g} 1n 0 {STEP:.3g}", f"wrdata window_{name}.txt v(clk) v(dec)"]
    figures, log = run(corner, "window", "\n".join(lines), vdd)
    cpu += figures["_cpu_s"]
    first = []
    for name in ("low", "high"):
        data = spice.read_wrdata(bench.folder("comp", corner, "window") / f"window_{name}.txt",
                                 ["time", "v(clk)", "v(dec)"])
        first.append(decision_times(data["time"], data["v(clk)"], data["v(dec)"], cm, 1)[0])
    if np.all(np.isnan(first)):
        raise spice.SimError("no decision in the window runs")
    tstop = EDGE + 4 * np.nanmax(first) + 50e-12
    print(f"# decision window {np.nanmax(first) * 1e12:.1f} ps at 15 mV, runs stop at {tstop * 1e12:.0f} ps")

    # trim sweep, the ends first, then each code bracketed from a straight line between them
    control = []
    for code in (0, 15):
        control += [set_code(code), bisect(f"c{code}", -0.08, 0.08, 10, tstop)]
    figures, log = run(corner, "trim_ends", "\n".join(control), vdd)
    cpu += figures["_cpu_s"]
    ends = parse(log, "trip")
    low, high = (check_trip(ends.get(k, np.nan), -0.08, 0.08, 10) for k in ("c0", "c15"))
    guess = {code: low + (high - low) * code / 15 for code in range(1, 15)}
    span = max(0.004, abs(high - low) / 15)
    control = []
    for code in range(1, 15):
        control += [set_code(code), bisect(f"c{code}", guess[code] - span, guess[code] + span, 6, tstop)]
    figures, log = run(corner, "trim", "\n".join(control), vdd)
    cpu += figures["_cpu_s"]
    trips = parse(log, "trip")
    trip = np.array([low] + [check_trip(trips.get(f"c{code}", np.nan), guess[code] - span, guess[code] + span, 6)
                             for code in range(1, 15)] + [high])
    steps = np.diff(trip)
    if np.any(steps <= 0):
        raise spice.SimError("trim not monotonic")
    print("# trip by code (mV): " + " ".join(f"{v * 1e3:.2f}" for v in trip))

    # transfer at 250 MHz around the trip of code 8, flop load
    values = [trip[8] + v * 1e-3 for v in TRANSFER_MV]
    control = f"""{set_code(8)}
tran {STEP:.3g} {EDGE + 4e-9 * len(values) + 0.5e-9:.4g} 0 {STEP:.3g}
meas tran idd avg i(vcmp) from={EDGE:.4g} to={EDGE + 4e-9 * len(values):.4g}
set wr_singlescale
set wr_vecnames
wrdata transfer.txt v(clk) v(dec)"""
    figures, log = run(corner, "transfer", control, vdd, load=FLOP_LOAD,
                       inp=staircase(values, cm, 1), inn=staircase(values, cm, -1))
    cpu += figures["_cpu_s"]
    if "idd" not in figures:
        raise spice.SimError("supply current not measured")
    power_uw = -figures["idd"] * vdd * 1e6
    data = spice.read_wrdata(bench.folder("comp", corner, "transfer") / "transfer.txt", ["time", "v(clk)", "v(dec)"])
    rises = crossings(data["time"], data["v(clk)"], cm, True)[:len(values)]
    errors = 0
    for k, t in enumerate(rises):
        level = np.interp(t + 1.5e-9, data["time"], data["v(dec)"])
        want = values[k] > trip[8]
        errors += int((level > cm) != want)
        print(f"# transfer {TRANSFER_MV[k]:+.1f} mV from the trip: dec {int(level > cm)}")
    if len(rises) < len(values):
        raise spice.SimError("clock edges missing")
    times = decision_times(data["time"], data["v(clk)"], data["v(dec)"], cm, len(values))

    # mismatch seeds: untrimmed offset, trim by successive approximation with az, residual
    offsets, residuals, codes = [], [], []
    for seed in range(1, args.seeds + 1):
        name, text = mismatch_cell(seed)
        control = "\n".join([set_code(8), bisect("raw", -0.064, 0.064, 8, tstop), successive("sar", tstop)])
        figures, log = run(corner, f"seed{seed}", control + "\n" + "\n".join([
            "let rest = trim", *[f"if rest >= {2 ** b}\nalter vo{b} dc = vdd\nlet rest = rest - {2 ** b}\nelse\nalter vo{b} dc = 0\nend"
                              for b in (3, 2, 1, 0)],
            bisect("left", -0.008, 0.008, 6, tstop)]), vdd, cell=name, cells=text)
        cpu += figures["_cpu_s"]
        raw = check_trip(parse(log, "trip").get("raw", np.nan), -0.064, 0.064, 8)
        left = check_trip(parse(log, "trip").get("left", np.nan), -0.008, 0.008, 6)
        code = parse(log, "code").get("sar")
        if code is None:
            raise spice.SimError(f"seed {seed}: no trim code")
        offsets.append(raw)
        residuals.append(left)
        codes.append(int(code))
        print(f"# seed {seed}: offset {raw * 1e3:+.2f} mV, code {int(code)}, residual {left * 1e3:+.2f} mV")

    offsets = np.array(offsets)
    sigma = float(np.std(offsets - trip[8], ddof=1))
    half_range = (trip[15] - trip[0]) / 2
    print(f"trim_range_mv = {half_range * 1e3:.3f}")
    print(f"trim_step_mv = {np.mean(steps) * 1e3:.3f}")
    print(f"trim_step_max_mv = {np.max(steps) * 1e3:.3f}")
    print(f"offset_nominal_mv = {(trip[7] + trip[8]) / 2 * 1e3:.3f}")
    print(f"offset_mean_mv = {np.mean(offsets - trip[8]) * 1e3:.3f}")
    print(f"offset_sigma_mv = {sigma * 1e3:.3f}")
    print(f"offset_max_mv = {np.max(np.abs(offsets - trip[8])) * 1e3:.3f}")
    print(f"trim_cover_sigma = {half_range / sigma:.3f}")
    print(f"residual_mv_max = {np.max(np.abs(residuals)) * 1e3:.3f}")
    print(f"trim_codes_at_end = {sum(c in (0, 15) for c in codes)}")
    print(f"transfer_errors = {errors}")
    print(f"decision_ps = {np.nanmax(times) * 1e12:.2f}")
    print(f"power_uw = {power_uw:.3f}")
    print(f"cpu_min = {cpu / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
