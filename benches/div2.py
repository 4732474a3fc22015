import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from qclk import bench, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent

SWEEP_GHZ = [3, 4, 6.5, 8, 12, 16, 20]
DETAIL_GHZ = [6.5, 8]
CYCLES = 28
SETTLE = 8
RELEASE = 0.5e-9
OTHER_END = {"tt": [-40, 125], "ss_hot": [-40], "ff_cold": [125]}


def crossings(t, v, level):
    """rising and falling crossing times by linear interpolation"""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times[above[index + 1]], times[~above[index + 1]]


def high_time(rise, fall):
    """mean time from each rising edge to the next falling edge"""
    highs = [fall[fall > edge][0] - edge for edge in rise if np.any(fall > edge)]
    return float(np.mean(highs))


def edges_after(times, start):
    return times[times >= start]


def analyse(t, ck, i, q, vdd, period, start):
    """division check, spacing of q after i against the ck edges, duty of i and q"""
    half = vdd / 2
    window = t >= start
    ck_r, ck_f = (edges_after(x, start) for x in crossings(t, ck, half))
    i_r, i_f = (edges_after(x, start) for x in crossings(t, i, half))
    q_r, q_f = (edges_after(x, start) for x in crossings(t, q, half))
    result = {"ok": 0.0}
    swing = min(i[window].max(), q[window].max()) - max(i[window].min(), q[window].min())
    if min(len(i_r), len(i_f), len(q_r), len(q_f)) < 4 or swing < 0.8 * vdd:
        return result
    periods = np.concatenate([np.diff(i_r), np.diff(q_r)])
    if np.max(np.abs(periods / (2 * period) - 1)) > 0.02:
        return result
    out_period = float(np.mean(periods))

    # spacing: each q edge against the i edge before it, ideal is the ck high time
    ck_high = high_time(ck_r, ck_f)
    spacing = []
    for q_edges, i_edges in ((q_r, i_r), (q_f, i_f)):
        for edge in q_edges:
            before = i_edges[i_edges < edge]
            if len(before):
                spacing.append(edge - before[-1])
    spacing = np.array(spacing)
    if np.max(np.abs(spacing / out_period - 0.25)) > 0.1:
        return result

    result.update({
        "ok": 1.0,
        "iq_spacing_err_deg": float(np.max(np.abs(spacing - ck_high))) / out_period * 360,
        "iq_spacing_mean_err_deg": float(np.mean(spacing - ck_high)) / out_period * 360,
        "ck_duty_pct": ck_high / period * 100,
        "duty_i_pct": high_time(i_r, i_f) / out_period * 100,
        "duty_q_pct": high_time(q_r, q_f) / out_period * 100,
    })
    result["duty_diff_pct"] = abs(result["duty_i_pct"] - result["duty_q_pct"])
    result["delay_ps"] = float(np.mean([edge - ck_r[ck_r < edge][-1] for edge in np.concatenate([i_r, i_f])
                                        if np.any(ck_r < edge)])) * 1e12
    return result


def selftest():
    period, vdd = 125e-12, 0.7
    t = np.arange(0, 40 * period, 0.25e-12)
    ck = vdd * ((t % period) < period / 2)
    i = vdd * ((t % (2 * period)) < period)
    q = vdd * (((t - period / 2) % (2 * period)) < period)
    r = analyse(t, ck, i, q, vdd, period, 8 * period)
    assert r["ok"] == 1.0 and r["iq_spacing_err_deg"] < 0.5 and abs(r["duty_i_pct"] - 50) < 0.5, r
    r = analyse(t, ck, i, i, vdd, period, 8 * period)
    assert r["ok"] == 0.0
    text = (BENCHES / "div2.sp").read_text()
    assert bench.set_params(text, ghz=8, cycles=CYCLES) == text, "div2.sp defaults differ from the 8 ghz run"
    print("selftest ok")


def run(corner, ghz, temp=None):
    vdd = spice.corners()[corner]["vdd"]
    period = 1e-9 / ghz
    tag = f"f{ghz}_t{'nom' if temp is None else temp}"
    folder = bench.folder("div2", corner, tag)
    text = bench.set_params((BENCHES / "div2.sp").read_text(), ghz=ghz, cycles=CYCLES, release=RELEASE)
    figures = spice.run(bench.compose_text(text, corner, temp), folder, "div2")
    w = spice.read_wrdata(folder / "wave.txt", ["time", "v(ck)", "v(i)", "v(q)", "i(vdiv)"])
    t = w["time"]
    start = RELEASE + SETTLE * period
    result = analyse(t, w["v(ck)"], w["v(i)"], w["v(q)"], vdd, period, start)
    span = t >= start
    result["power_mw"] = float(-np.trapezoid(w["i(vdiv)"][span], t[span]) / (t[-1] - start) * vdd * 1e3)
    held = (t > RELEASE - 0.2e-9) & (t < RELEASE)
    result["rst_ok"] = 1.0 if min(w["v(i)"][held].min(), w["v(q)"][held].min()) > 0.9 * vdd else 0.0
    result["cpu_s"] = figures["_cpu_s"]
    return result


def sweep(corner, temp, freqs):
    results = {ghz: run(corner, ghz, temp) for ghz in freqs}
    working = [ghz for ghz in freqs if results[ghz]["ok"] == 1.0]
    out = {}
    if 8 in working:
        low = high = freqs.index(8)
        while low > 0 and results[freqs[low - 1]]["ok"] == 1.0:
            low -= 1
        while high < len(freqs) - 1 and results[freqs[high + 1]]["ok"] == 1.0:
            high += 1
        out["f_min_ghz"] = freqs[low]
        out["f_max_ghz"] = freqs[high]
    else:
        out["f_min_ghz"] = float("nan")
        out["f_max_ghz"] = float("nan")
    out["f_min_is_sweep_end"] = 1.0 if out["f_min_ghz"] == freqs[0] else 0.0
    out["f_max_is_sweep_end"] = 1.0 if out["f_max_ghz"] == freqs[-1] else 0.0
    for ghz in DETAIL_GHZ:
        r = results[ghz]
        label = str(ghz).replace(".", "g")
        for key in ("iq_spacing_err_deg", "duty_i_pct", "duty_q_pct", "duty_diff_pct", "ck_duty_pct"):
            out[f"{key}_{label}"] = r.get(key, float("nan"))
    worst = [results[g] for g in DETAIL_GHZ if results[g]["ok"] == 1.0]
    out["iq_spacing_err_deg"] = max((r["iq_spacing_err_deg"] for r in worst), default=float("nan"))
    out["duty_diff_pct"] = max((r["duty_diff_pct"] for r in worst), default=float("nan"))
    out["duty_err_pct"] = max((max(abs(r["duty_i_pct"] - 50), abs(r["duty_q_pct"] - 50)) for r in worst),
                              default=float("nan"))
    out["delay_ps"] = results[8].get("delay_ps", float("nan"))
    out["rst_ok"] = results[8]["rst_ok"]
    out["power_mw"] = results[8]["power_mw"]
    out["cpu_s"] = sum(r["cpu_s"] for r in results.values())
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--selftest", action="store_true")
    args = parser.parse_args()
    if args.selftest:
        selftest()
        return
    results = dict(sweep(args.corner, None, SWEEP_GHZ))
    for temp in OTHER_END[args.corner]:
        label = f"_t{'m' if temp < 0 else ''}{abs(temp)}"
        for key, value in sweep(args.corner, temp, [4, 6.5, 8, 12]).items():
            results[key + label] = value
    print("source = schematic")
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_min = {sum(v for k, v in results.items() if k.startswith('cpu_s')) / 60:.2f}")


if __name__ == "__main__":
    main()
