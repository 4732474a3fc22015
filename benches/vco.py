import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
# the project's root ahead of benches/, whose scripts would shadow its packages (model)
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import bands  # noqa: E402
from qclk import bench, measure, ring, spice  # noqa: E402

DECK = HERE / "vco.sp"
DUTY_POINTS = [0.15, 0.50]
STOP = {"tt": 3.7e-9, "ss_hot": 4.8e-9, "ff_cold": 3.7e-9}
FREQ_FROM = 1.0e-9
DUTY_SPAN = 1.1e-9
PD_FALL = 20e-12
OTHER_TEMPS = {"tt": [-40, 125], "ss_hot": [-40, 25], "ff_cold": [25, 125]}
TARGET_GHZ = 8.0
CURVE_POINTS = 9
TARGETS = (bands.RATIOS[0] * bands.F_REF, bands.RATIOS[-1] * bands.F_REF)


def deck_text(bands_list, points, stop):
    text = bench.set_params(DECK.read_text(), tstop=f"{stop:.4g}", pdfall=f"{PD_FALL:.4g}")
    text, count_b = re.subn(r"(?m)^(\s*foreach bb)( \d+)+$", lambda m: m.group(1) + "".join(f" {b}" for b in bands_list), text)
    text, count_v = re.subn(r"(?m)^(\s*foreach v)( [\d.]+)+$", lambda m: m.group(1) + "".join(f" {v:g}" for v in points), text)
    if count_b != 1 or count_v != 1:
        raise spice.SimError(f"{DECK.name} must hold one band loop and one voltage loop")
    return text


def analyse(path, vdd, with_duty=True, stop=3.7e-9):
    """frequency, duty at the divider input, ring power and start-up of one run"""
    w = spice.read_wrdata(path, ["time", "v(ck)", "v(pd)", "v(xvco.n1)", "i(vsup)"])
    t, ck = w["time"], w["v(ck)"]
    half = vdd / 2
    rises = measure.edges(t, ck, half, "rise", need=4)
    late = rises[rises >= FREQ_FROM]
    if late.size < 3:
        raise measure.MeasureError(f"{path.name}: {late.size} rising edges after {FREQ_FROM}")
    period = (late[-1] - late[0]) / (late.size - 1)
    span = t >= late[0]
    power = -np.trapezoid(w["i(vsup)"][span], t[span]) / (t[span][-1] - t[span][0]) * vdd

    # start-up: pd release to the first ck edge after which every period is within 5 % of the last ones
    release = measure.edges(t, w["v(pd)"], half, "fall")[0]
    periods = np.diff(rises)
    bad = np.flatnonzero(np.abs(periods / period - 1) > 0.05)
    first = rises[0] if bad.size == 0 else rises[bad[-1] + 1]
    result = {"f": 1 / period, "power": power, "start": first - release, "off": -w["i(vsup)"][0]}
    if not with_duty:
        return result
    tail = t >= stop - DUTY_SPAN
    duty = measure.duty(t[tail], ck[tail], half)

    # duty settling: per-cycle duty within 0.5 % of the final value
    falls = measure.edges(t, ck, half, "fall")
    cycles = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size == 1:
            cycles.append((end, 100 * (inside[0] - begin) / (end - begin)))
    settle = next((c[0] for k, c in enumerate(cycles) if all(abs(d - duty) <= 0.5 for _, d in cycles[k:])),
                  float("nan"))
    result.update(duty=duty, settle=settle - release)
    return result


def run_waves(corner, temp, tag, bands_list=range(8), points=DUTY_POINTS, stop=None, with_duty=True):
    """waveform runs of ring and divider; duty, power and start-up of each"""
    stop = stop or STOP[corner]
    folder = bench.folder("vco", corner, tag)
    figures = spice.run(bench.compose_text(deck_text(bands_list, points, stop), corner, temp), folder, "vco")
    vdd = spice.corners()[corner]["vdd"]
    table = {}
    for band in bands_list:
        for v in points:
            table[band, v] = analyse(folder / f"w-b{band}-{v:g}.txt", vdd, with_duty, stop)
    return table, figures["_cpu_s"]


def cost(corner):
    """cpu per 1000 time points of the ring alone, band 3 at mid window"""
    text = deck_text([3], [0.325], 3e-9).replace("xdiv vddd 0 ck 0 i q qc_div2\n", "")
    figures = spice.run(bench.compose_text(text, corner), bench.folder("vco", corner, "cost"), "vco")
    if figures["_points"] <= 0:
        raise spice.SimError("the cost run reports no time points")
    return 1000 * figures["_cpu_s"] / figures["_points"], figures["_cpu_s"]


def label(temp):
    return f"_t{'m' if temp < 0 else ''}{abs(temp):g}"


def curves_at(table, grid_mv, nbands=8):
    """a curve for each band, and the worst error of the curve at an inner point left out of it"""
    volts = np.array(grid_mv) / 1e3
    curves, worst = {}, 0.0
    for band in range(nbands):
        freqs = np.array([table[band, mv] for mv in grid_mv])
        curves[band] = ring.LogCurve(volts, freqs)
        for k in range(1, volts.size - 1):
            rest = np.arange(volts.size) != k
            guess = float(ring.frequency(ring.LogCurve(volts[rest], freqs[rest]), volts[k]))
            worst = max(worst, abs(guess / freqs[k] - 1))
    return curves, worst


def lock_plan(curves, windows, span=TARGETS, count=bands.COUNT):
    """for each calibration temperature t1 and band, the targets the search gives that band, and at each
    temperature t the margin of those targets to the band's window ends and the lock points inside it"""
    rows = []
    temps = sorted(curves)
    nbands = len(curves[temps[0]])
    for t1 in temps:
        mid = [float(ring.frequency(curves[t1][b], windows[t1]["mid"])) for b in range(nbands)]
        switch = bands.switch_points(mid)
        lower = np.concatenate([[0.0], switch * (1 - count)])
        upper = np.concatenate([switch * (1 + count), [np.inf]])
        for b in range(nbands):
            f_low, f_high = max(lower[b], span[0]), min(upper[b], span[1])
            if f_low > f_high:
                continue
            for t in temps:
                w, poly = windows[t], curves[t][b]
                bottom, top = (float(x) for x in ring.frequency(poly, [w["low"], w["high"]]))
                margin = 100 * min(top / f_high - 1, 1 - bottom / f_low)
                v_a = w["low"] if f_low <= bottom else ring.voltage_at(poly, f_low, w["low"], w["high"])
                v_b = w["high"] if f_high >= top else ring.voltage_at(poly, f_high, w["low"], w["high"])
                inside = v_a is not None and v_b is not None and v_a <= v_b
                rows.append(dict(t1=t1, band=b, t=t, f_low=f_low, f_high=f_high, margin=margin,
                                 v_a=v_a if inside else None, v_b=v_b if inside else None))
    return rows


def gain_spread(curves, rows, same_temperature=False):
    """per band, the largest over the smallest relative gain at the lock points the plan reaches"""
    spread = {}
    for band in sorted({r["band"] for r in rows}):
        gains = []
        for r in rows:
            if r["band"] != band or r["v_a"] is None or (same_temperature and r["t"] != r["t1"]):
                continue
            gains.extend(ring.relative_gain(curves[r["t"]][band], np.linspace(r["v_a"], r["v_b"], 25)))
        if gains:
            gains = np.array(gains)
            if np.any(gains <= 0):
                raise ValueError(f"band {band}: relative gain not positive over its lock points")
            spread[band] = (float(gains.max() / gains.min()), float(gains.min()), float(gains.max()))
    return spread


def drift(curves, windows, steps=41):
    """per band, the largest spread of frequency over temperature at a fixed vctrl in every window, in %,
    and f at the coldest over f at the hottest there"""
    temps = sorted(curves)
    low = max(windows[t]["low"] for t in temps)
    high = min(windows[t]["high"] for t in temps)
    if not low < high:
        raise ValueError("the windows at the temperatures share no vctrl")
    grid = np.linspace(low, high, steps)
    out = {}
    for band in curves[temps[0]]:
        f = np.array([ring.frequency(curves[t][band], grid) for t in temps])
        spread = 100 * (f.max(axis=0) / f.min(axis=0) - 1)
        k = int(np.argmax(spread))
        out[band] = (float(spread[k]), float(100 * (f[0, k] / f[-1, k] - 1)), float(grid[k]))
    return out


def write_curve(curves, grid_mv, corner):
    path = bench.folder("vco", corner) / "vco_tuning.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["band,vctrl_v,f_ghz"]
    lines += [f"{b},{mv / 1e3:g},{float(ring.frequency(curves[b], mv / 1e3)) / 1e9:.4f}" for b in sorted(curves) for mv in grid_mv]
    path.write_text("\n".join(lines) + "\n")
    return path


def plot(curves, window, corner):
    try:
        import matplotlib
    except ImportError:
        return "none"
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    volts = np.linspace(window["low"], window["high"], 50)
    fig, ax = plt.subplots(figsize=(6, 4))
    for band in sorted(curves):
        ax.plot(volts, ring.frequency(curves[band], volts) / 1e9, label=f"band {band}")
    ax.axhspan(TARGETS[0] / 1e9, TARGETS[1] / 1e9, color="0.9")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("ring frequency (GHz)")
    ax.legend(fontsize=7, ncol=2)
    ax.grid(True, alpha=0.3)
    path = bench.folder("vco", corner) / "vco_tuning.png"
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    return str(path)


def selftest():
    import tempfile

    vdd, period = 0.7, 125e-12
    t = np.arange(0, 3.7e-9, 0.25e-12)
    on = t >= 100e-12
    ck = np.where(on & (((t - 100e-12) % period) < 0.48 * period), vdd, 0.0)
    pd = np.where(t < PD_FALL, vdd, 0.0)
    supply = np.where(on, -1e-3, -1e-7)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "w-b0-0.15.txt"
        rows = np.column_stack([t, ck, pd, ck, supply])
        np.savetxt(path, rows, header="time v(ck) v(pd) v(xvco.n1) i(vsup)", comments="")
        r = analyse(path, vdd)
        rows[:, 1] = 0.0
        np.savetxt(path, rows, header="time v(ck) v(pd) v(xvco.n1) i(vsup)", comments="")
        try:
            analyse(path, vdd)
        except measure.MeasureError:
            pass
        else:
            raise AssertionError("a stopped clock was measured")
    assert abs(r["f"] * period - 1) < 1e-3, r
    assert abs(r["duty"] - 48) < 0.1, r
    assert abs(r["power"] - 0.7e-3) < 1e-6 and abs(r["off"] - 1e-7) < 1e-12, r
    assert abs(r["start"] - (100e-12 - PD_FALL)) < 2e-12, r
    print("selftest ok")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--selftest", action="store_true")
    args = parser.parse_args()
    if args.selftest:
        selftest()
        return
    corner = args.corner
    own = spice.corners()[corner]["temp"]
    temps = sorted([own] + OTHER_TEMPS[corner])
    cpu = 0.0

    # window and presets at each temperature, then one vctrl grid over them all
    windows = {}
    for temp in temps:
        windows[temp] = bands.window(corner, bench.folder("vco", corner, f"match{label(temp)}"), temp)
        cpu += windows[temp]["cpu"]
    low_mv = int(np.floor(min(w["low"] for w in windows.values()) * 1e3))
    high_mv = int(np.ceil(max(w["high"] for w in windows.values()) * 1e3))
    grid_mv = sorted({int(round(v)) for v in np.linspace(low_mv, high_mv, CURVE_POINTS)})

    # tuning curves from the ring deck
    curves, leave_out = {}, 0.0
    for temp in temps:
        table, seconds = ring.points(corner, bench.folder("vco", corner, f"curve{label(temp)}"), range(8), grid_mv,
                                     temp=temp, tag="ring")
        cpu += seconds
        curves[temp], worst = curves_at(table, grid_mv)
        leave_out = max(leave_out, worst)

    # duty, start-up and power from waveforms at ck
    waves = {}
    for temp in temps:
        waves[temp], seconds = run_waves(corner, temp, f"duty{label(temp)}")
        cpu += seconds
    # power at the band the search gives 8 GHz, where that band meets it
    here, w = curves[own], windows[own]
    band8 = min(range(8), key=lambda b: abs(float(ring.frequency(here[b], w["mid"])) - TARGET_GHZ * 1e9))
    v8 = ring.voltage_at(here[band8], TARGET_GHZ * 1e9, w["low"], w["high"])
    if v8 is None:
        raise spice.SimError(f"band {band8} does not reach {TARGET_GHZ} GHz inside the window")
    v8 = round(v8, 4)
    power8, seconds = run_waves(corner, own, "power", [band8], [v8], with_duty=False)
    cpu += seconds

    plan = lock_plan(curves, windows)
    spread = gain_spread(curves, plan)
    spread_choice = gain_spread(curves, plan, same_temperature=True)
    drifts = drift(curves, windows)
    used = sorted({r["band"] for r in plan})
    out = {}

    # tuning at the corner's temperature
    for band in range(8):
        bottom, middle, top = (float(x) for x in ring.frequency(here[band], [w["low"], w["mid"], w["high"]]))
        out[f"f_b{band}_lo_ghz"] = bottom / 1e9
        out[f"f_b{band}_mid_ghz"] = middle / 1e9
        out[f"f_b{band}_hi_ghz"] = top / 1e9
        out[f"span_b{band}"] = top / bottom
    for band in range(8):
        g = ring.relative_gain(here[band], np.linspace(w["low"], w["high"], 41))
        out[f"gain_b{band}_mid_per_v"] = float(ring.relative_gain(here[band], w["mid"]))
        out[f"gain_b{band}_per_v"] = float(np.log(out[f"span_b{band}"]) / (w["high"] - w["low"]))
        out[f"gain_b{band}_min_per_v"] = float(g.min())
        out[f"gain_b{band}_max_per_v"] = float(g.max())
    mean_gains = [out[f"gain_b{b}_per_v"] for b in range(8)]
    out["gain_band_spread"] = max(mean_gains) / min(mean_gains)
    out["gain_window_spread"] = max(out[f"gain_b{b}_max_per_v"] / out[f"gain_b{b}_min_per_v"] for b in range(8))
    out["span_min"] = min(out[f"span_b{b}"] for b in range(8))
    out["curve_leave_out_pct"] = 100 * leave_out

    # lock points that band choice and drift reach, their gain and the drift itself
    for band in used:
        out[f"gain_spread_b{band}"] = spread[band][0]
        out[f"gain_reach_b{band}_min_per_v"] = spread[band][1]
        out[f"gain_reach_b{band}_max_per_v"] = spread[band][2]
    worst_band = max(spread, key=lambda b: spread[b][0])
    out["gain_spread"] = spread[worst_band][0]
    out["gain_spread_band"] = worst_band
    out["gain_spread_choice"] = max(s[0] for s in spread_choice.values())
    for band in range(8):
        out[f"drift_b{band}_pct"] = drifts[band][0]
    drift_band = max(drifts, key=lambda b: drifts[b][0])
    out["drift_pct"] = drifts[drift_band][0]
    out["drift_band"] = drift_band
    out["drift_cold_over_hot_pct"] = drifts[drift_band][1]
    out["drift_used_pct"] = max(drifts[b][0] for b in used)
    same = [r for r in plan if r["t"] == r["t1"]]
    moved = [r for r in plan if r["t"] != r["t1"]]
    lock_worst = min(same, key=lambda r: r["margin"])
    drift_worst = min(moved, key=lambda r: r["margin"])
    out["lock_margin_min_pct"] = lock_worst["margin"]
    out["drift_margin_min_pct"] = drift_worst["margin"]
    out["centring_needed"] = float(drift_worst["margin"] < 0)

    # duty at the divider input
    duties = [r["duty"] for t in waves.values() for r in t.values()]
    out["duty_high_pct"] = max(duties)
    out["duty_low_pct"] = min(duties)
    out["duty_worst_pct"] = max(abs(d - 50) for d in duties)
    for temp in temps:
        name = "" if temp == own else label(temp)
        out[f"duty_worst_pct{name}"] = max(abs(r["duty"] - 50) for r in waves[temp].values())

    # power at 8 GHz, start-up and duty settling from pd release
    point = power8[band8, v8]
    out["power_band"] = band8
    out["power_vctrl_v"] = v8
    out["power_f_ghz"] = point["f"] / 1e9
    out["power_mw"] = point["power"] * 1e3
    out["power_max_mw"] = max(r["power"] for r in waves[own].values()) * 1e3
    out["pd_current_ua"] = max(r["off"] for t in waves.values() for r in t.values()) * 1e6
    out["startup_ps"] = max(r["start"] for r in waves[own].values()) * 1e12
    out["duty_settle_ns"] = max(r["settle"] for r in waves[own].values()) * 1e9

    out["cpu_per_1000_points_s"], seconds = cost(corner)
    cpu += seconds
    write_curve(here, grid_mv, corner)
    png = plot(here, w, corner)

    print(f"source = schematic, {corner}; curves at {', '.join(str(t) for t in temps)} C on vctrl "
          f"{', '.join(str(mv) for mv in grid_mv)} mV (ring deck), duty and power from waveforms at ck")
    for t in temps:
        print(f"window at {t} C: {windows[t]['low']:.3f} to {windows[t]['high']:.3f} V, vpre_mid {windows[t]['mid']:.3f} V")
    for r in plan:
        where = "" if r["v_a"] is None else f", lock points {r['v_a']:.3f} to {r['v_b']:.3f} V"
        print(f"band {r['band']} chosen at {r['t1']} C for {r['f_low'] / 1e9:.3f} to {r['f_high'] / 1e9:.3f} GHz: "
              f"at {r['t']} C margin {r['margin']:.2f} %{where}")
    print(f"least lock margin {lock_worst['margin']:.2f} %: band {lock_worst['band']} at {lock_worst['t']} C")
    print(f"least margin after drift {drift_worst['margin']:.2f} %: band {drift_worst['band']} chosen at "
          f"{drift_worst['t1']} C, then at {drift_worst['t']} C")
    print(f"plot: {png}")
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    own_cpu = os.times()
    print(f"cpu_min = {(cpu + own_cpu.user + own_cpu.system) / 60:.3f}")


if __name__ == "__main__":
    main()
