import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from qclk import bench, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
EDGE = 50e-12
SIGMA = 0.010
SEEDS = 20
TRANSFER_MV = [2.0, -2.0, 0.5, -0.5, 0.2, -0.2]


def check_trip(value, low, high, steps):
    """a trip within one final interval of its bracket's edge lies outside the bracket"""
    if not np.isfinite(value):
        raise spice.SimError("trip point not measured")
    margin = (high - low) / 2 ** steps
    if value < low + margin or value > high - margin:
        raise spice.SimError(f"trip point {value * 1e3:.2f} mV at the edge of its bracket")
    return value


def run(corner, tag, deck="comp.sp", cell=None, sources=None, **params):
    """one deck with its parameters set; a mismatch copy of the comparator stands in when cell is given"""
    folder = bench.folder("comp", corner, tag)
    text = bench.set_params((BENCHES / deck).read_text(), **params)
    for name, value in (sources or {}).items():
        text = bench.set_source(text, name, value)
    extra = ""
    if cell is not None:
        name, extra = cell
        text, count = re.subn(r"(?m)^(xcomp .* dec) qc_comp$", rf"\1 {name}", text)
        if count != 1:
            raise KeyError("the deck has no single comparator instance")
    figures = spice.run(bench.compose_text(text, corner, cells=["qc_comp"], extra=extra), folder, "comp")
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


def decision_times(time, clk, dec, level, edges, dec_level=None):
    """clk rise to the first dec change through dec_level (level when not given) after it, one per clock edge"""
    dec_level = level if dec_level is None else dec_level
    rises = crossings(time, clk, level, True)
    changes = np.sort(np.concatenate([crossings(time, dec, dec_level, True), crossings(time, dec, dec_level, False)]))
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
    slow = np.clip((time - 2.1e-9) / 0.2e-9, 0, 1) * 0.4 + 0.55
    assert abs(decision_times(time, clk, slow, 0.5, 1, 0.8)[0] - 225e-12) < 2e-12
    assert np.isnan(decision_times(time, clk, slow, 0.5, 1)[0])
    assert abs(crossings(time, time, 5e-9, True)[0] - 5e-9) < 1e-12
    assert len(crossings(time, time, 5e-9, False)) == 0
    log = "trip c0 -1.5e-02\ntrip c15 2.0e-02\nnoise = 3\ntrip bad x\n"
    assert spice.tagged(log, "trip") == {"c0": -0.015, "c15": 0.02}
    for value in (0.0799, float("nan")):
        try:
            check_trip(value, -0.08, 0.08, 10)
        except spice.SimError:
            continue
        raise AssertionError("bracket edge accepted")
    name, text = spice.mismatch_copy("qc_comp", 3, SIGMA)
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
    figures, log = run(corner, "window", mode=1)
    cpu += figures["_cpu_s"]
    first = []
    for name, toward in (("low", 0.25), ("high", 0.75)):
        data = spice.read_wrdata(bench.folder("comp", corner, "window") / f"window_{name}.txt",
                                 ["time", "v(clk)", "v(dec)"])
        first.append(decision_times(data["time"], data["v(clk)"], data["v(dec)"], cm, 1, toward * vdd)[0])
    if np.any(np.isnan(first)):
        raise spice.SimError("no decision in a window run")
    tdec = EDGE + 4 * max(first) + 50e-12
    print(f"# decision window {max(first) * 1e12:.1f} ps at 30 mV, runs stop at {tdec * 1e12:.0f} ps")

    # trim sweep, the ends first, then each code bracketed from a straight line between them
    figures, log = run(corner, "trim_ends", mode=2, tdec=tdec, codelo=0, codehi=15, codestep=15, tripa=0.0,
                       tripb=0.0, span=0.08, steps=10)
    cpu += figures["_cpu_s"]
    ends = spice.tagged(log, "trip")
    low, high = (check_trip(ends.get(k, np.nan), -0.08, 0.08, 10) for k in ("c0", "c15"))
    guess = {code: low + (high - low) * code / 15 for code in range(1, 15)}
    span = max(0.004, abs(high - low) / 15)
    figures, log = run(corner, "trim", mode=2, tdec=tdec, codelo=1, codehi=14, codestep=1, tripa=low, tripb=high,
                       span=span, steps=6)
    cpu += figures["_cpu_s"]
    trips = spice.tagged(log, "trip")
    trip = np.array([low] + [check_trip(trips.get(f"c{code}", np.nan), guess[code] - span, guess[code] + span, 6)
                             for code in range(1, 15)] + [high])
    steps = np.diff(trip)
    if np.any(steps <= 0):
        raise spice.SimError("trim not monotonic")
    print("# trip by code (mV): " + " ".join(f"{v * 1e3:.2f}" for v in trip))

    # transfer at 250 MHz around the trip of code 8, flop load
    values = [trip[8] + v * 1e-3 for v in TRANSFER_MV]
    pstop = EDGE + 4e-9 * len(values)
    figures, log = run(corner, "transfer", deck="comp_transfer.sp", tstop=pstop + 0.5e-9, pstart=EDGE, pstop=pstop,
                       sources={"vp": staircase(values, cm, 1), "vn": staircase(values, cm, -1)})
    cpu += figures["_cpu_s"]
    if "idd" not in figures:
        raise spice.SimError("supply current not measured")
    power_uw = -figures["idd"] * vdd * 1e6
    data = spice.read_wrdata(bench.folder("comp", corner, "transfer") / "transfer.txt", ["time", "v(clk)", "v(dec)"])
    rises = crossings(data["time"], data["v(clk)"], cm, True)[:len(values)]
    if len(rises) < len(values):
        raise spice.SimError("clock edges missing")
    errors = 0
    for k, t in enumerate(rises):
        level = np.interp(t + 1.5e-9, data["time"], data["v(dec)"])
        want = values[k] > trip[8]
        errors += int((level > cm) != want)
        print(f"# transfer {TRANSFER_MV[k]:+.1f} mV from the trip: dec {int(level > cm)}")
    # the first decision starts from the operating point, where dec rests above cm
    times = decision_times(data["time"], data["v(clk)"], data["v(dec)"], cm, len(values))[1:]
    if np.any(np.isnan(times)):
        raise spice.SimError("a transfer decision did not come within 1 ns")

    # mismatch seeds: untrimmed offset, trim by successive approximation with az, residual
    offsets, residuals, codes = [], [], []
    for seed in range(1, args.seeds + 1):
        figures, log = run(corner, f"seed{seed}", mode=3, tdec=tdec, cell=spice.mismatch_copy("qc_comp", seed, SIGMA))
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
