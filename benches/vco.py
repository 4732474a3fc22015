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
# qc_cent's usable output swing (dc gain at least 100) at each corner, taken at all three temperatures:
# 0.15 V to vdd - 0.15 V, the swing it must reach, until its bench gives final figures
CENT_SWING = {"tt": (0.15, 0.55), "ss_hot": (0.15, 0.515), "ff_cold": (0.15, 0.585)}
# the integrator's input offset at 3 sigma, which the centring leaves on vctrl
CENT_OFFSET = 0.045
# vcen step either side of vpre_mid for the centring gain
CENT_STEP_MV = 30


def deck_text(bands_list, points, stop, vcen=None):
    held = {} if vcen is None else {"vcen": f"{vcen:.5g}"}
    text = bench.set_params(DECK.read_text(), tstop=f"{stop:.4g}", pdfall=f"{PD_FALL:.4g}", **held)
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


def run_waves(corner, temp, tag, bands_list=range(8), points=DUTY_POINTS, stop=None, with_duty=True, vcen=None):
    """waveform runs of ring and divider; duty, power and start-up of each"""
    stop = stop or STOP[corner]
    folder = bench.folder("vco", corner, tag)
    figures = spice.run(bench.compose_text(deck_text(bands_list, points, stop, vcen), corner, temp), folder, "vco")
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


def reach(f_low, f_mid, f_high):
    """per band, % the ring moves at vctrl = vpre_mid as vcen goes from vpre_mid to the swing's top and bottom"""
    f_low, f_mid, f_high = (np.asarray(f, float) for f in (f_low, f_mid, f_high))
    if f_low.shape != f_mid.shape or f_high.shape != f_mid.shape or not f_mid.size:
        raise ValueError("each band needs a frequency at both swing ends and at vpre_mid")
    if not all(np.all(np.isfinite(f)) and np.all(f > 0) for f in (f_low, f_mid, f_high)):
        raise ValueError("frequencies must be positive and finite")
    if np.any(f_low >= f_mid) or np.any(f_high <= f_mid):
        raise ValueError("the ring must slow as vcen falls and speed up as it rises")
    return 100 * (f_high / f_mid - 1), 100 * (1 - f_low / f_mid)


def half_steps(mid):
    """per band, half the larger of its steps to the bands on either side at vpre_mid, in % of the lower band"""
    mid = np.asarray(mid, float)
    if mid.ndim != 1 or mid.size < 2 or not np.all(np.isfinite(mid)) or np.any(mid <= 0) or np.any(np.diff(mid) <= 0):
        raise ValueError("band frequencies at vpre_mid must be positive, finite, at least two and rising")
    steps = mid[1:] / mid[:-1] - 1
    below = np.concatenate([[0.0], steps])
    above = np.concatenate([steps, [0.0]])
    return 50 * np.maximum(below, above)


def centring_need(mids, gains, offset=CENT_OFFSET, count=bands.COUNT):
    """per temperature and band, the vcen reach needed up and down (%): the drift of f(vpre_mid) from any other
    temperature at which the lock was centred, half the band's larger step, one count of the band search, and
    the integrator's offset times the relative gain at vpre_mid. mids and gains map temperature to per-band
    f(vpre_mid) and 1/f df/dvctrl there"""
    temps = sorted(mids)
    if not temps or set(gains) != set(temps):
        raise ValueError("frequencies and gains at the same temperatures wanted")
    f = np.array([np.asarray(mids[t], float) for t in temps])
    g = np.array([np.asarray(gains[t], float) for t in temps])
    if f.shape != g.shape or not np.all(np.isfinite(g)) or np.any(g <= 0):
        raise ValueError("a positive gain for every band at every temperature wanted")
    steps = np.max([half_steps(row) for row in f], axis=0)
    need = {}
    for k, temp in enumerate(temps):
        up = np.max(np.maximum(f / f[k] - 1, 0), axis=0)
        down = np.max(np.maximum(1 - f / f[k], 0), axis=0)
        rest = steps + 100 * count + 100 * offset * g[k]
        need[temp] = (100 * up + rest, 100 * down + rest)
    return need


def target_need(f_mid, gain, target, offset=CENT_OFFSET):
    """vcen reach needed up and down (%) to centre a lock on target in a band running f_mid at vpre_mid"""
    if not (f_mid > 0 and target > 0 and gain > 0):
        raise ValueError("frequency, target and gain must be positive")
    return (100 * max(target / f_mid - 1, 0) + 100 * offset * gain,
            100 * max(1 - target / f_mid, 0) + 100 * offset * gain)


def write_cent(points, corner):
    path = bench.folder("vco", corner) / "vco_cent.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["temp_c,band,vctrl_v,vcen_v,f_ghz"]
    lines += [f"{t:g},{b},{vc:.4f},{ve:.4f},{f / 1e9:.5f}" for (t, b, vc, ve), f in sorted(points.items())]
    path.write_text("\n".join(lines) + "\n")
    return path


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
                                     temp=temp, tag="ring", vcen=windows[temp]["mid"])
        cpu += seconds
        curves[temp], worst = curves_at(table, grid_mv)
        leave_out = max(leave_out, worst)

    # duty, start-up and power from waveforms at ck
    waves = {}
    for temp in temps:
        waves[temp], seconds = run_waves(corner, temp, f"duty{label(temp)}", vcen=windows[temp]["mid"])
        cpu += seconds
    # power at the band the search gives 8 GHz, where that band meets it
    here, w = curves[own], windows[own]
    band8 = min(range(8), key=lambda b: abs(float(ring.frequency(here[b], w["mid"])) - TARGET_GHZ * 1e9))
    v8 = ring.voltage_at(here[band8], TARGET_GHZ * 1e9, w["low"], w["high"])
    if v8 is None:
        raise spice.SimError(f"band {band8} does not reach {TARGET_GHZ} GHz inside the window")
    v8 = round(v8, 4)
    power8, seconds = run_waves(corner, own, "power", [band8], [v8], with_duty=False, vcen=w["mid"])
    cpu += seconds

    # centring reach: vctrl at vpre_mid, vcen at the swing's ends and at vpre_mid in every band at each
    # temperature, and a step either side of vpre_mid at the corner's own for the centring gain
    swing = CENT_SWING[corner]
    cent, cent_points, cent_mid = {}, {}, {}
    for temp in temps:
        v_mid = windows[temp]["mid"]
        cent_mid[temp] = int(round(v_mid * 1e3))
        grid = [int(round(swing[0] * 1e3)), cent_mid[temp], int(round(swing[1] * 1e3))]
        if temp == own:
            grid += [cent_mid[temp] - CENT_STEP_MV, cent_mid[temp] + CENT_STEP_MV]
        if not grid[0] < cent_mid[temp] - CENT_STEP_MV < cent_mid[temp] + CENT_STEP_MV < grid[2]:
            raise spice.SimError(f"the swing {swing} does not hold vpre_mid {v_mid:.3f} V and its steps")
        cent[temp], seconds = ring.points(corner, bench.folder("vco", corner, f"cent{label(temp)}"), range(8), grid,
                                          temp=temp, tag="ring", sweep="vcen", vctrl=v_mid)
        cpu += seconds
        for (band, mv), f in cent[temp].items():
            cent_points[(temp, band, v_mid, mv / 1e3)] = f
    swing_mv = [int(round(v * 1e3)) for v in swing]

    # vctrl's own gain at vpre_mid with vcen at either end of the swing, at the corner's own temperature:
    # the copy shares the tail node with the vctrl devices, so it moves their gain
    end_gain = {}
    for k, v_end in enumerate(swing):
        around = [cent_mid[own] - CENT_STEP_MV, cent_mid[own] + CENT_STEP_MV]
        table, seconds = ring.points(corner, bench.folder("vco", corner, f"cent_end{k}"), range(8), around, temp=own,
                                     tag="ring", vcen=v_end)
        cpu += seconds
        end_gain[k] = [float(np.log(table[b, around[1]] / table[b, around[0]]) / (2 * CENT_STEP_MV * 1e-3))
                       for b in range(8)]
    mids = {t: [cent[t][b, cent_mid[t]] for b in range(8)] for t in temps}
    gains = {t: [float(ring.relative_gain(curves[t][b], windows[t]["mid"])) for b in range(8)] for t in temps}
    need = centring_need(mids, gains)
    reaches = {t: reach([cent[t][b, swing_mv[0]] for b in range(8)], mids[t], [cent[t][b, swing_mv[1]] for b in range(8)])
               for t in temps}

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

    # centring reach against need, each band at the temperature where it is least
    out["cent_swing_low_v"], out["cent_swing_high_v"] = swing
    worst = None
    for band in range(8):
        for k, way in enumerate(("up", "down")):
            rows = [(reaches[t][k][band] - need[t][k][band], t) for t in temps]
            margin, at = min(rows)
            out[f"cent_b{band}_reach_{way}_pct"] = reaches[at][k][band]
            out[f"cent_b{band}_need_{way}_pct"] = need[at][k][band]
            out[f"cent_b{band}_margin_{way}_pct"] = margin
            if worst is None or margin < worst[0]:
                worst = (margin, band, way, at)
    cent_worst = worst
    margin, band, way, at = worst
    for k, way_k in enumerate(("up", "down")):
        rows = [(reaches[t][k][b] - need[t][k][b], b, t) for b in range(8) for t in temps]
        _, b_k, t_k = min(rows)
        out[f"cent_reach_{way_k}_pct"] = reaches[t_k][k][b_k]
        out[f"cent_need_{way_k}_pct"] = need[t_k][k][b_k]
    out["cent_margin_min_pct"] = margin
    out["cent_margin_band"] = band
    out["cent_margin_temp_c"] = at
    out["cent_margin_up"] = float(way == "up")

    # the targets the search gives each band at each calibration temperature, centred at each temperature
    for r in plan:
        up = target_need(mids[r["t"]][r["band"]], gains[r["t"]][r["band"]], r["f_high"])[0]
        down = target_need(mids[r["t"]][r["band"]], gains[r["t"]][r["band"]], r["f_low"])[1]
        reach_up, reach_down = reaches[r["t"]][0][r["band"]], reaches[r["t"]][1][r["band"]]
        r.update(cent_need=(up, down), cent_reach=(reach_up, reach_down), cent_margin=min(reach_up - up, reach_down - down))
    plan_worst = min(plan, key=lambda r: r["cent_margin"])
    out["cent_plan_margin_min_pct"] = plan_worst["cent_margin"]
    out["cent_plan_band"] = plan_worst["band"]
    out["cent_plan_t_cal_c"] = plan_worst["t1"]
    out["cent_plan_t_run_c"] = plan_worst["t"]

    # the lowest target in band 0 and the highest in band 7 where the search can give them those bands, and
    # both in the band the search gives them at the corner's temperature
    used_for = {target: {r["band"] for r in plan if r["f_low"] <= target <= r["f_high"]} for target in TARGETS}
    cases = [(target, band) for target, band in ((TARGETS[0], 0), (TARGETS[1], 7)) if band in used_for[target]]
    for target in TARGETS:
        f_here = [float(ring.frequency(here[b], w["mid"])) for b in range(8)]
        chosen = min(bands.choices(f_here, target), key=lambda b: abs(f_here[b] / target - 1))
        if (target, chosen) not in cases:
            cases.append((target, chosen))
    for target, band in cases:
        n = int(round(target / bands.F_REF))
        rows = []
        for t in temps:
            up, down = target_need(mids[t][band], gains[t][band], target)
            rows.append((reaches[t][0][band] - up, "up", t, up, reaches[t][0][band]))
            rows.append((reaches[t][1][band] - down, "down", t, down, reaches[t][1][band]))
        margin, way, at, needed, reached = min(rows)
        name = f"cent_n{n}_b{band}"
        out[f"{name}_need_{way}_pct"] = needed
        out[f"{name}_reach_{way}_pct"] = reached
        out[f"{name}_margin_pct"] = margin

    # df/dvcen over df/dvctrl at vpre_mid, vcen at vpre_mid
    ratios = []
    for band in range(8):
        step = CENT_STEP_MV
        slope = (cent[own][band, cent_mid[own] + step] - cent[own][band, cent_mid[own] - step]) / (2 * step * 1e-3)
        ratio = slope / (gains[own][band] * mids[own][band])
        out[f"cent_gain_ratio_b{band}"] = ratio
        ratios.append(ratio)
    out["cent_gain_ratio"] = float(np.mean(ratios))
    for band in range(8):
        out[f"cent_vctrl_gain_b{band}_low_per_v"] = end_gain[0][band]
        out[f"cent_vctrl_gain_b{band}_high_per_v"] = end_gain[1][band]
    out["cent_vctrl_gain_spread"] = max(max(end_gain[0][b], end_gain[1][b], gains[own][b]) /
                                        min(end_gain[0][b], end_gain[1][b], gains[own][b]) for b in range(8))
    out["cent_gain_ratio_min"] = min(ratios)
    out["cent_gain_ratio_max"] = max(ratios)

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
    cent_csv = write_cent(cent_points, corner)
    png = plot(here, w, corner)

    print(f"source = schematic, {corner}; curves at {', '.join(str(t) for t in temps)} C on vctrl "
          f"{', '.join(str(mv) for mv in grid_mv)} mV (ring deck), duty and power from waveforms at ck")
    for t in temps:
        print(f"window at {t} C: {windows[t]['low']:.3f} to {windows[t]['high']:.3f} V, vpre_mid {windows[t]['mid']:.3f} V")
    for r in plan:
        where = "" if r["v_a"] is None else f", lock points {r['v_a']:.3f} to {r['v_b']:.3f} V"
        print(f"band {r['band']} chosen at {r['t1']} C for {r['f_low'] / 1e9:.3f} to {r['f_high'] / 1e9:.3f} GHz: "
              f"at {r['t']} C margin {r['margin']:.2f} %{where}; centring needs +{r['cent_need'][0]:.2f} / "
              f"-{r['cent_need'][1]:.2f} %, reaches +{r['cent_reach'][0]:.2f} / -{r['cent_reach'][1]:.2f} %")
    for target in TARGETS:
        for band in (0, 7):
            if band not in used_for[target] and (target, band) in ((TARGETS[0], 0), (TARGETS[1], 7)):
                print(f"N = {target / bands.F_REF:.0f} never falls in band {band} at {corner}: its centring is not printed")
    print(f"least lock margin {lock_worst['margin']:.2f} %: band {lock_worst['band']} at {lock_worst['t']} C")
    print(f"least margin after drift {drift_worst['margin']:.2f} %: band {drift_worst['band']} chosen at "
          f"{drift_worst['t1']} C, then at {drift_worst['t']} C")
    print(f"centring: vcen over {swing[0]:.3f} to {swing[1]:.3f} V (qc_cent's swing at {corner}) at vctrl = vpre_mid; "
          f"need = drift from any other temperature + half the band's larger step + one count + "
          f"{CENT_OFFSET * 1e3:.0f} mV times the relative gain")
    for t in temps:
        for b in range(8):
            print(f"band {b} at {t} C: f(vpre_mid) {mids[t][b] / 1e9:.4f} GHz, reach +{reaches[t][0][b]:.2f} / "
                  f"-{reaches[t][1][b]:.2f} %, need +{need[t][0][b]:.2f} / -{need[t][1][b]:.2f} %")
    print(f"least centring margin {cent_worst[0]:.2f} %: band {cent_worst[1]}, vcen {cent_worst[2]} at {cent_worst[3]} C")
    print(f"ring over vcen at vctrl = vpre_mid: {cent_csv}, one line per point as below")
    for (t, b, vc, ve), f in sorted(cent_points.items()):
        print(f"cent point: {t:g} C, band {b}, vctrl {vc:.4f} V, vcen {ve:.3f} V, {f / 1e9:.5f} GHz")
    print(f"plot: {png}")
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    own_cpu = os.times()
    print(f"cpu_min = {(cpu + own_cpu.user + own_cpu.system) / 60:.3f}")


if __name__ == "__main__":
    main()
