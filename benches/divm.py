import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from qclk import bench, spice

RATIOS = {13: (0, 0), 14: (1, 0), 15: (0, 1), 16: (1, 1)}
BAND_GHZ = [3.25, 4.0]
SPEED_GHZ = [6.0, 12.0]
SPEED_RATIOS = [13, 16]
RESET_CYCLES = 2.5
PERIODS = 1
OTHER_END = {"tt": [], "ss_hot": [-40], "ff_cold": [125]}

HEAD = """divm bench at {ghz} GHz, every ratio
.subckt divm_inv a y vdd vss nf=3
Nn y a vss vss nmos_lvt l=20n nfin={{nf}}
Np y a vdd vdd pmos_lvt l=20n nfin={{nf}}
.ends

* the detector's fb gates: one pmos fin and two nmos fins
.subckt divm_fbload a vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=1
.ends

vdd vdd 0 {{vdd}}
vss vss 0 0
vin in0 0 pulse(0 {{vdd}} 0 {edge} {edge} {width} {period})
vrst rst 0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
"""

# one copy per ratio: the /2 output stage as driver, a mixer input beside it, the detector's fb gates as load
COPY = """
vs{m} vdd_{m} 0 {{vdd}}
xa{m} in0 a{m} vdd vss divm_inv nf=3
xb{m} a{m} in{m} vdd vss divm_inv nf=4
xl{m}a in{m} la{m} vdd vss divm_inv nf=4
xl{m}b in{m} lb{m} vdd vss divm_inv nf=4
xdiv{m} vdd_{m} vss in{m} {m0} {m1} rst fb{m} qc_divm
xfb{m} fb{m} vdd vss divm_fbload
"""

TAIL = """
.control
tran 0.25p {stop} 0 1p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(rst) {vectors}
echo bench done
.endc
.end
"""


def deck_text(ghz, ratios):
    period = 1e-9 / ghz
    edge = min(20e-12, period / 5)
    release = RESET_CYCLES * period
    stop = release + (2 + PERIODS * max(ratios) + 1) * period
    text = HEAD.format(ghz=ghz, edge=f"{edge:.4e}", width=f"{period / 2 - edge:.5e}",
                       period=f"{period:.5e}", release=f"{release:.5e}", release_end=f"{release + edge:.5e}")
    vectors = []
    for m in ratios:
        m0, m1 = RATIOS[m]
        text += COPY.format(m=m, m0="vdd" if m0 else "vss", m1="vdd" if m1 else "vss")
        vectors += [f"v(in{m})", f"v(fb{m})", f"i(vs{m})"]
    text += TAIL.format(stop=f"{stop:.5e}", vectors=" ".join(vectors))
    return text, period, release


def rising(t, v, level):
    """rising crossing times by linear interpolation"""
    index = np.nonzero((v[:-1] <= level) & (v[1:] > level))[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def analyse(t, clock, fb, vdd, release, ratio):
    """count from release to the first fb edge, fb period in input cycles, fb low in reset"""
    half = vdd / 2
    ins = rising(t, clock, half)
    fbs = rising(t, fb, half)
    held = t < release
    result = {"ok": 0.0, "held_low": 1.0 if fb[held & (t > release / 2)].max() < 0.1 * vdd else 0.0}
    fbs_after = fbs[fbs > release]
    if len(fbs_after) < PERIODS + 1:
        return result
    counts = [int(np.sum((ins > a) & (ins < b))) for a, b in zip(fbs_after[:-1], fbs_after[1:])]
    first = int(np.sum((ins > release) & (ins < fbs_after[0])))
    cause = ins[ins < fbs_after[0]][-1]
    result.update({
        "ok": 1.0 if all(c == ratio for c in counts) and result["held_low"] == 1.0 else 0.0,
        "first_count": float(first),
        "delay_ps": float(np.mean([f - ins[ins < f][-1] for f in fbs_after])) * 1e12,
        "counts": counts,
    })
    return result


def selftest():
    period, vdd, release = 250e-12, 0.7, 2.6e-9
    t = np.arange(0, 20e-9, 1e-12)
    clock = vdd * ((t % period) < period / 2)
    edges = 11 * period + period * np.arange(6) * 13 + 126e-12
    fb = vdd * np.array([np.any((x >= edges) & (x < edges + period * 6)) for x in t])
    r = analyse(t, clock, fb, vdd, release, 13)
    assert r["ok"] == 1.0 and r["first_count"] == 1 and abs(r["delay_ps"] - 126) < 2, r
    assert analyse(t, clock, fb, vdd, release, 14)["ok"] == 0.0
    print("selftest ok")


def run(corner, ghz, ratios, temp=None):
    vdd = spice.corners()[corner]["vdd"]
    text, period, release = deck_text(ghz, ratios)
    tag = f"f{ghz}_t{'nom' if temp is None else temp}"
    folder = bench.folder("divm", corner, tag)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    figures = bench.run_deck("divm", corner, temp=temp, tag=tag, deck=deck)
    names = ["time"] + [f"{p}({s}{m})" for m in ratios for p, s in (("v", "in"), ("v", "fb"), ("i", "vs"))]
    w = spice.read_wrdata(folder / "wave.txt", names)
    t = w["time"]
    out = {"cpu_s": figures["_cpu_s"]}
    busy = t > release + 2 * period
    for m in ratios:
        r = analyse(t, w[f"v(in{m})"], w[f"v(fb{m})"], vdd, release, m)
        out[m] = r
        r["power_mw"] = float(-np.trapezoid(w[f"i(vs{m})"][busy], t[busy]) / (t[busy][-1] - t[busy][0]) * vdd * 1e3)
    return out


def sweep(corner, temp, bands, speeds):
    """every ratio at the band frequencies, the fastest and slowest ratio up the speed list"""
    out, cpu = {}, 0.0
    base = {}
    for ghz in bands:
        r = run(corner, ghz, list(RATIOS), temp)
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
        r = run(corner, ghz, SPEED_RATIOS, temp)
        cpu += r.pop("cpu_s")
        if not all(r[m]["ok"] == 1.0 for m in SPEED_RATIOS):
            break
        top = ghz
    out["f_max_ghz"] = top
    out["f_max_is_sweep_end"] = 1.0 if top == (speeds or bands)[-1] else 0.0
    last = base[max(bands)]
    out["first_count"] = max(last[m].get("first_count", float("nan")) for m in RATIOS)
    out["first_count_min"] = min(last[m].get("first_count", float("nan")) for m in RATIOS)
    out["delay_ps"] = max(last[m].get("delay_ps", float("nan")) for m in RATIOS)
    out["power_mw"] = max(last[m]["power_mw"] for m in RATIOS)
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
        for key, value in sweep(args.corner, temp, [6.0], []).items():
            results[key + label] = value
    print("source = schematic")
    for key, value in results.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
