import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from qclk import bench, measure, spice  # noqa: E402

RATIOS = (13, 14, 15, 16)
BAND_GHZ = [3.25, 4.0, 6.0]
SPEED_GHZ = [12.0]
# release in the input's high half, its low half and on its falling edge: the first count must not care
RESET_CYCLES = {3.25: 2.25, 4.0: 2.75, 6.0: 2.5, 12.0: 2.5}
PERIODS = 2
# the first fb edge comes a full count after release, then PERIODS more counts and a margin
COUNTS = (PERIODS + 1) * max(RATIOS) + 3
OTHER_END = {"tt": [], "ss_hot": [-40], "ff_cold": [125]}


def analyse(t, rst, clock, fb, vdd, ratio):
    """first count from the release, counts of the following fb periods, fb steady in reset"""
    half = vdd / 2
    release = measure.edges(t, rst, half, "fall")[-1]
    ins = measure.edges(t, clock, half, "rise", need=2)
    fbs = measure.edges(t, fb, half, "rise")
    held = (t > release / 2) & (t < release)
    swing = float(fb[held].max() - fb[held].min())
    result = {"ok": 0.0, "held": 1.0 if swing < 0.1 * vdd else 0.0, "fb_reset_v": float(np.mean(fb[held])),
              "release": release}
    after = fbs[fbs > release]
    if after.size < PERIODS + 1:
        return result
    counts = measure.counts_between(ins, after)
    first = measure.first_count(release, ins, fbs)
    result.update({
        "ok": 1.0 if first == ratio and all(c == ratio for c in counts) and result["held"] == 1.0 else 0.0,
        "first_count": float(first),
        "delay_ps": float(np.mean([f - ins[ins < f][-1] for f in after])) * 1e12,
        "counts": counts,
    })
    return result


def selftest():
    period, vdd = 250e-12, 0.7
    t = np.arange(0, 30e-9, 1e-12)
    clock = vdd * ((t % period) < period / 2)
    release = 2.6e-9
    rst = vdd * (t < release)
    fb_edges = 23 * period + period * np.arange(6) * 13 + 126e-12
    fb = vdd * np.array([np.any((x >= fb_edges) & (x < fb_edges + period * 6)) for x in t])
    r = analyse(t, rst, clock, fb, vdd, 13)
    assert r["ok"] == 1.0 and r["first_count"] == 13 and abs(r["delay_ps"] - 126) < 2, r
    assert analyse(t, rst, clock, fb, vdd, 14)["ok"] == 0.0
    early = vdd * np.array([np.any((x >= fb_edges - 12 * period) & (x < fb_edges - 6 * period)) for x in t])
    assert analyse(t, rst, clock, early, vdd, 13)["first_count"] == 1
    print("selftest ok")


def run(corner, ghz, temp=None):
    vdd = spice.corners()[corner]["vdd"]
    tag = f"f{ghz}_t{'nom' if temp is None else temp}"
    folder = bench.folder("divm", corner, tag)
    text = bench.set_params((spice.ROOT / "benches" / "divm.sp").read_text(), ghz=ghz, cycles=RESET_CYCLES[ghz],
                            counts=COUNTS)
    figures = spice.run(bench.compose_text(text, corner, temp), folder, "divm")
    names = ["time", "v(rst)"] + [f"{p}({s}{m})" for m in RATIOS for p, s in (("v", "in"), ("v", "fb"), ("i", "vs"))]
    w = spice.read_wrdata(folder / "wave.txt", names)
    t = w["time"]
    out = {"cpu_s": figures["_cpu_s"]}
    for m in RATIOS:
        r = analyse(t, w["v(rst)"], w[f"v(in{m})"], w[f"v(fb{m})"], vdd, m)
        busy = t > r["release"] + 2e-9 / ghz
        r["power_mw"] = float(-np.trapezoid(w[f"i(vs{m})"][busy], t[busy]) / (t[busy][-1] - t[busy][0]) * vdd * 1e3)
        out[m] = r
    return out


def sweep(corner, temp, bands, speeds):
    """every ratio at the band frequencies and up the speed list"""
    out, cpu, base = {}, 0.0, {}
    for ghz in bands:
        r = run(corner, ghz, temp)
        cpu += r.pop("cpu_s")
        base[ghz] = r
        label = f"{ghz:g}".replace(".", "g")
        for m in RATIOS:
            out[f"m{m}_ok_{label}"] = r[m]["ok"]
    for m in RATIOS:
        out[f"m{m}_ok"] = min(base[g][m]["ok"] for g in bands)
    top = max(bands) if all(out[f"m{m}_ok"] == 1.0 for m in RATIOS) else 0.0
    for ghz in speeds:
        if top == 0.0:
            break
        r = run(corner, ghz, temp)
        cpu += r.pop("cpu_s")
        if not all(r[m]["ok"] == 1.0 for m in RATIOS):
            break
        top = ghz
    out["f_max_ghz"] = top
    out["f_max_is_sweep_end"] = 1.0 if top == (speeds or bands)[-1] else 0.0
    every = [base[g][m] for g in bands for m in RATIOS]
    for m in RATIOS:
        counts = {base[g][m].get("first_count", float("nan")) for g in bands}
        out[f"first_count_m{m}"] = counts.pop() if len(counts) == 1 else float("nan")
    out["fb_reset_v_min"] = min(r["fb_reset_v"] for r in every)
    for ghz in bands:
        label = f"{ghz:g}".replace(".", "g")
        delays = [base[ghz][m].get("delay_ps", float("nan")) for m in RATIOS]
        out[f"delay_ps_{label}"] = max(delays)
        out[f"delay_min_ps_{label}"] = min(delays)
    out["power_mw"] = max(base[4.0][m]["power_mw"] for m in RATIOS) if 4.0 in base else float("nan")
    out["cpu_s"] = cpu
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--selftest", action="store_true")
    args = parser.parse_args()
    if args.selftest:
        selftest()
        return
    results = dict(sweep(args.corner, None, BAND_GHZ, SPEED_GHZ))
    for temp in OTHER_END[args.corner]:
        label = f"_t{'m' if temp < 0 else ''}{abs(temp)}"
        for key, value in sweep(args.corner, temp, [4.0, 6.0], []).items():
            results[key + label] = value
    print("source = schematic")
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_min = {sum(v for k, v in results.items() if k.startswith('cpu_s')) / 60:.2f}")


if __name__ == "__main__":
    main()
