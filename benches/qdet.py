import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from qclk import bench, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
CELLS = ["qc_qdet", "qc_obuf", "qc_comp"]
COUNT_DEG = 1.07
SETTLE_MV = 0.5
RISE = 15e-12
GAIN_GUESS = 9e-3
F_REF = 250e6
RIPPLE_M = 13
PHASES = 8
FIRST_REF = 8e-9
REPEAT_DEG = 0.05
SEGMENT = 16e-9
SETTLED_MV = 0.1


def plan(freq, swap):
    """segments of (swap, spacing in degrees, length in seconds), each long enough for a 10 degree
    step to settle at ss_hot; swap 1 runs downwards"""
    if swap == 1:
        return [(1, 100.0, SEGMENT), (1, 90.0, SEGMENT), (1, 80.0, SEGMENT)]
    rows = [(0, 80.0, SEGMENT), (0, 90.0, SEGMENT), (0, 100.0, SEGMENT)]
    if freq < 3.5e9:
        rows.insert(2, (0, 90.0 + COUNT_DEG, SEGMENT))
    return rows


def square(freq, segments, spacing=True):
    """pwl points of a clock whose phase follows the segments; i when spacing is False"""
    period = 1.0 / freq
    vdd = "{vdd}"
    points = [(0.0, "0")]
    level = 0
    edge = 0
    bounds = np.cumsum([0.0] + [s[2] for s in segments])
    total = bounds[-1]
    while True:
        t = 10e-12 + edge * period / 2
        index = min(np.searchsorted(bounds, t, side="right") - 1, len(segments) - 1)
        if spacing:
            t += segments[index][1] / 360.0 * period
        if t + RISE >= total:
            break
        new = 1 - level
        points.append((t, vdd if level else "0"))
        points.append((t + RISE, vdd if new else "0"))
        level = new
        edge += 1
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise spice.SimError(f"no samples between {start} and {stop}")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def window_ripple(time, value, start, stop):
    grid = np.linspace(start, stop, 4001)
    wave = np.interp(grid, time, value)
    return float(wave.max() - wave.min())


def fit_line(spacing, diff):
    """gain in volts per degree and the spacing where the line crosses zero"""
    spacing = np.asarray(spacing, float)
    diff = np.asarray(diff, float)
    if len(spacing) < 2 or len(spacing) != len(diff) or not np.all(np.isfinite(diff)):
        raise ValueError("transfer needs two or more finite points")
    gain, intercept = np.polyfit(spacing, diff, 1)
    if gain == 0:
        raise ValueError("flat transfer")
    return float(gain), float(-intercept / gain)


def settle_time(time, value, step_at, period, tolerance):
    """time after step_at until the running mean over one clock period stays within tolerance of its end value"""
    width = 64
    grid = np.arange(step_at, time[-1], period / width)
    wave = np.interp(grid, time, value)
    if len(wave) < 8 * width:
        raise ValueError("too little waveform after the step")
    mean = np.convolve(wave, np.ones(width) / width, mode="valid")
    last, before = mean[-2 * width:].mean(), mean[-4 * width:-2 * width].mean()
    if abs(last - before) > tolerance / 2:
        raise ValueError("not settled at the end of the segment")
    outside = np.nonzero(np.abs(mean - last) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    return float((outside[-1] + width) * period / width)


def reference_pwl(instants, vdd="{vdd}", rise=20e-12, high=1.98e-9):
    """pwl of the reference ahead of its two drivers, rising at each instant"""
    points = ["0 0"]
    for t in instants:
        points += [f"{t:.6e} 0", f"{t + rise:.6e} {vdd}", f"{t + rise + high:.6e} {vdd}",
                   f"{t + 2 * rise + high:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def ripple_instants(count, ring_period, ref_period=1 / F_REF, first=FIRST_REF, phases=PHASES):
    """reference edges one reference period apart, each moved a further 1/phases of a ring period"""
    return [first + k * ref_period + (k % phases) * ring_period / phases for k in range(count)]


def ripple_offsets(time, diff, instants, ripple_period, gain, periods=2, guard=25e-12):
    """spacing offset in degrees that the ripple puts on each decision: the difference at the instant
    less its mean over whole ripple periods just before it, over the signed gain in volts per degree"""
    time = np.asarray(time, float)
    diff = np.asarray(diff, float)
    if time.ndim != 1 or time.shape != diff.shape or len(time) < 2:
        raise ValueError("waveform is empty or garbled")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(diff))) or np.any(np.diff(time) <= 0):
        raise ValueError("waveform is not finite or its time does not increase")
    if not np.isfinite(gain) or gain == 0:
        raise ValueError("no detector gain")
    if len(instants) == 0:
        raise ValueError("no decision instants")
    out = []
    for t in instants:
        stop = t - guard
        start = stop - periods * ripple_period
        if start < time[0] or t > time[-1]:
            raise ValueError(f"decision at {t:.4g} s lies outside the waveform")
        inside = np.count_nonzero((time >= start) & (time <= stop))
        if inside < 20 * periods:
            raise ValueError(f"too few samples before the decision at {t:.4g} s")
        mean = np.mean(np.interp(np.linspace(start, stop, 400 * periods, endpoint=False), time, diff))
        out.append(-(float(np.interp(t, time, diff)) - mean) / gain)
    return np.array(out)


def worst_abs(values):
    """the value of largest magnitude, with its sign"""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(values[np.argmax(np.abs(values))])


def transient(corner, tag, swap, flops, tstop, pstart, start_p, start_n, sources):
    folder = bench.folder("qdet", corner, tag)
    folder.mkdir(parents=True, exist_ok=True)
    text = bench.set_params((BENCHES / "qdet.sp").read_text(), swap=swap, cflop=f"{flops:.6e}",
                            startp=f"{start_p:.5f}", startn=f"{start_n:.5f}", tstop=f"{tstop:.6e}",
                            pstart=f"{pstart:.6e}")
    for name, value in sources.items():
        text = bench.set_source(text, name, value)
    figures = spice.run(bench.compose_text(text, corner, cells=CELLS), folder, "qdet")
    if "idd" not in figures:
        raise spice.SimError("supply current not measured")
    data = spice.read_wrdata(folder / "avg.txt", ["time", "v(avp)", "v(avn)", "v(ref)"])
    return figures, data


def start_levels(vdd, spacing, swap):
    half = 0.5 * GAIN_GUESS * (spacing - 90.0) * (1 if swap == 0 else -1)
    return 0.47 * vdd + half, 0.47 * vdd - half


def run_case(corner, freq, swap, flops):
    segments = plan(freq, swap)
    stop = sum(s[2] for s in segments)
    period = 1.0 / freq
    vdd = spice.corners()[corner]["vdd"]
    start_p, start_n = start_levels(vdd, segments[0][1], swap)
    sources = {"vi": "pwl(" + square(freq, segments, spacing=False) + ")", "vq": "pwl(" + square(freq, segments) + ")"}
    figures, data = transient(corner, f"{freq / 1e9:.2f}ghz_swap{swap}", swap, 4 * flops, stop, segments[0][2],
                              start_p, start_n, sources)
    time = data["time"]
    diff = data["v(avp)"] - data["v(avn)"]

    window = round(0.6e-9 / period) * period
    bounds = np.cumsum([0.0] + [s[2] for s in segments])
    points = []
    ripple = 0.0
    settle = None
    for k, (_, spacing, _) in enumerate(segments):
        end = bounds[k + 1]
        points.append((spacing, window_mean(time, diff, end - window, end)))

        # compared one reference period back, because each comparator decision kicks the averagers
        drift = points[-1][1] - window_mean(time, diff, end - window - 1 / F_REF, end - 1 / F_REF)
        if abs(drift) > SETTLED_MV * 1e-3:
            raise spice.SimError(f"{spacing:g} deg at {freq / 1e9:.2f} GHz, swap {swap}: moved "
                                 f"{drift * 1e3:.2f} mV over the last reference period of its segment")
        ripple = max(ripple, window_ripple(time, diff, end - window, end))
        if k > 0 and abs(spacing - segments[k - 1][1] - COUNT_DEG) < 1e-9:
            piece = (time >= bounds[k]) & (time <= end)
            settle = settle_time(time[piece], diff[piece], bounds[k], period, SETTLE_MV * 1e-3)
    spacing, value = zip(*points)
    gain, cross = fit_line(spacing, value)
    return {"gain": gain * 1e3, "cross": cross, "points": [(s, v * 1e3) for s, v in points],
            "ripple_mv": ripple * 1e3, "settle_ns": None if settle is None else settle * 1e9,
            "power_uw": -figures["idd"] * vdd * 1e6, "cpu_s": figures["_cpu_s"]}


def run_ripple(corner, swap, flops, gain):
    """decisions of a comparator locked to the clocks, at eight phases across a ring period and the
    first again; gain is the signed detector gain at this frequency in volts per degree"""
    freq = RIPPLE_M * F_REF
    period = 1.0 / freq
    instants = ripple_instants(PHASES + 1, period / 2)
    stop = instants[-1] + 0.4e-9
    vdd = spice.corners()[corner]["vdd"]
    start_p, start_n = start_levels(vdd, 90.0, swap)
    segments = [(swap, 90.0, stop)]
    sources = {"vi": "pwl(" + square(freq, segments, spacing=False) + ")", "vq": "pwl(" + square(freq, segments) + ")",
               "vref": reference_pwl(instants)}
    figures, data = transient(corner, f"ripple_swap{swap}", swap, 4 * flops, stop, FIRST_REF - 1e-9,
                              start_p, start_n, sources)
    decided = crossings(data["time"], data["v(ref)"], vdd / 2)
    if len(decided) != len(instants):
        raise spice.SimError(f"{len(decided)} comparator clock edges, {len(instants)} expected")
    offsets = ripple_offsets(data["time"], data["v(avp)"] - data["v(avn)"], decided, period / 2, gain)
    return offsets, figures["_cpu_s"]


def crossings(time, wave, level):
    """rising crossings of level, interpolated"""
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise ValueError("waveform is empty or garbled")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) <= 0):
        raise ValueError("waveform is not finite or its time does not increase")
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def small_signal(corner, deck, name, tag):
    """a capacitance at both input levels, averaged"""
    values, cpu = [], 0.0
    for level in (0, 1):
        folder = bench.folder("qdet", corner, f"{tag}_{'high' if level else 'low'}")
        text = bench.set_params((BENCHES / deck).read_text(), level=level)
        figures = spice.run(bench.compose_text(text, corner, cells=["qc_qdet"]), folder, tag)
        if name not in figures:
            raise spice.SimError(f"{name} not printed")
        values.append(figures[name])
        cpu += figures["_cpu_s"]
    return float(np.mean(values)), cpu


def selftest():
    spacing = [80, 90, 100]
    diff = [(s - 91.0) * 7.7e-3 for s in spacing]
    gain, cross = fit_line(spacing, diff)
    assert abs(gain - 7.7e-3) < 1e-9 and abs(cross - 91.0) < 1e-9
    gain, cross = fit_line(spacing[::-1], diff[::-1])
    assert abs(gain - 7.7e-3) < 1e-9 and abs(cross - 91.0) < 1e-9
    gain, cross = fit_line(spacing, [-d for d in diff])
    assert gain < 0 and abs(cross - 91.0) < 1e-9
    for bad in ([1.0], [0.0, float("nan"), 1.0]):
        try:
            fit_line(spacing[:len(bad)], bad)
        except ValueError:
            continue
        raise AssertionError("garbled transfer accepted")

    period = 1 / 6.5e9
    time = np.arange(0, 6e-9, period / 200)
    tau = 0.5e-9
    value = 8e-3 * (1 - np.exp(-time / tau)) + 1e-3 * np.sign(np.sin(2 * np.pi * time / period))
    found = settle_time(time, value, 0.0, period, 0.5e-3)
    expect = tau * np.log(8 / 0.5)
    assert abs(found - expect) < 0.1e-9, (found, expect)
    try:
        settle_time(time, 80e-3 * time / time[-1], 0.0, period, 0.5e-3)
    except ValueError:
        pass
    else:
        raise AssertionError("a ramp settled")
    assert abs(window_ripple(time, value, 4e-9, 6e-9) - 2e-3) < 0.1e-3
    print("selftest passed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.env_corner())
    parser.add_argument("--selftest", action="store_true")
    args = parser.parse_args()
    if args.selftest:
        selftest()
        return 0
    flops, cpu = small_signal(args.corner, "qdet_flop.sp", "cflop", "flop")
    gains, offsets, ripples, settles, powers = [], [], [], [], []
    signed = {}
    for freq in (RIPPLE_M * F_REF, 4.0e9):
        cross = {}
        for swap in (0, 1):
            r = run_case(args.corner, freq, swap, flops)
            cpu += r["cpu_s"]
            print(f"# {freq / 1e9:.2f} GHz swap {swap}: " + ", ".join(f"{s:g} deg {v:.2f} mV" for s, v in r["points"])
                  + f", gain {r['gain']:.3f} mV/deg, crossing {r['cross']:.3f} deg, ripple {r['ripple_mv']:.2f} mV")
            if (r["gain"] > 0) != (swap == 0):
                raise spice.SimError(f"detector sign wrong at swap {swap}")
            gains.append(abs(r["gain"]))
            cross[swap] = r["cross"]
            ripples.append(r["ripple_mv"])
            powers.append(r["power_uw"])
            if r["settle_ns"] is not None:
                settles.append(r["settle_ns"])
            if freq == RIPPLE_M * F_REF:
                signed[swap] = r["gain"] * 1e-3
        name = f"{freq / 1e9:.2f}".replace(".", "g")
        print(f"offset_swap0_{name}_deg = {cross[0] - 90:.4f}")
        print(f"offset_swap1_{name}_deg = {cross[1] - 90:.4f}")
        offsets.append((cross[0] + cross[1]) / 2 - 90.0)
    if not settles:
        raise spice.SimError("no settling step was run")

    # ripple at the decisions of a comparator locked to the clocks
    ripple_all, ripple_pp, repeat = [], [], []
    for swap in (0, 1):
        found, used = run_ripple(args.corner, swap, flops, signed[swap])
        cpu += used
        for k, value in enumerate(found[:PHASES]):
            print(f"# ripple at {RIPPLE_M * F_REF / 1e9:.2f} GHz, swap {swap}, reference phase {k}/{PHASES} "
                  f"of a ring period: {value:+.4f} deg")
        ripple_all += list(found[:PHASES])
        ripple_pp.append(float(np.ptp(found[:PHASES])))
        repeat.append(abs(found[PHASES] - found[0]))
        print(f"ripple_offset_swap{swap}_deg = {worst_abs(found[:PHASES]):.4f}")

    if max(repeat) > REPEAT_DEG:
        raise spice.SimError(f"the first reference phase moved {max(repeat):.3f} deg when repeated, so the ripple runs "
                             "had not settled")

    cin, used = small_signal(args.corner, "qdet_cin.sp", "cin", "cin")
    cpu += used
    print(f"gain_mv_per_deg = {min(gains):.4f}")
    print(f"offset_deg = {max(offsets, key=abs):.4f}")
    print(f"ripple_mv = {max(ripples):.4f}")
    print(f"ripple_deg = {max(ripples) / min(gains):.4f}")
    print(f"ripple_offset_deg = {abs(worst_abs(ripple_all)):.4f}")
    print(f"ripple_pp_deg = {max(ripple_pp):.4f}")
    print(f"ripple_repeat_deg = {max(repeat):.4f}")
    print(f"settle_ns = {max(settles):.4f}")
    print(f"input_cap_ff = {cin * 1e15:.4f}")
    print(f"flop_clock_cap_ff = {flops * 1e15:.4f}")
    print(f"power_uw = {max(powers):.3f}")
    print(f"cpu_min = {cpu / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
