import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from qclk import bench, measure, spice

WINDOW = (0.15, 0.50)
CURVE = [0.15, 0.2667, 0.3833, 0.50]
STOP = {"tt": 3.7e-9, "ss_hot": 4.8e-9, "ff_cold": 3.7e-9}
STOP_MID = 2.6e-9
FREQ_FROM = 1.0e-9
DUTY_SPAN = 1.1e-9
PD_FALL = 20e-12
OTHER_TEMPS = {"tt": [-40, 125], "ss_hot": [-40, 25], "ff_cold": [25, 125]}
TARGET_GHZ = 8.0

DECK = """vco bench, every band at {points}
.param vc=0.3 k0=0 k1=0 k2=0

vsup vdd 0 {{vdd}}
vaux vdda 0 {{vdd}}
vdiv vddd 0 {{vdd}}

* control voltage through the loop filter's impedance
vvc vcs 0 {{vc}}
rvc vcs vctrl {{1k*rscale}}
cvc vctrl 0 {{10p*cscale}}

* band bits, static
vk0 k0s 0 {{vdd*k0}}
vk1 k1s 0 {{vdd*k1}}
vk2 k2s 0 {{vdd*k2}}
rk0 k0s b0 1k
rk1 k1s b1 1k
rk2 k2s b2 1k

* power-down released through two inverters
vpd pds 0 pulse({{vdd}} 0 {pd_fall} 10p 10p 1u 2u)
Nd1p pdn pds vdda vdda pmos_lvt l=20n nfin=3
Nd1n pdn pds 0 0 nmos_lvt l=20n nfin=3
Nd2p pd pdn vdda vdda pmos_lvt l=20n nfin=3
Nd2n pd pdn 0 0 nmos_lvt l=20n nfin=3

xvco vdd 0 vctrl b0 b1 b2 pd ck qc_vco

* next stage
xdiv vddd 0 ck 0 i q qc_div2

.control
set wr_singlescale
set wr_vecnames
foreach k2 0 1
alterparam k2=$k2
foreach k1 0 1
alterparam k1=$k1
foreach k0 0 1
alterparam k0=$k0
foreach v {points}
alterparam vc=$v
reset
tran 1p {stop} 0 1p
set fn = "w-{{$k2}}{{$k1}}{{$k0}}-{{$v}}.txt"
wrdata $fn v(ck) v(pd) v(xvco.n1) i(vsup)
end
end
end
end
echo bench done
.endc
.end
"""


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


def run_temp(corner, temp, points, tag, stop=None, with_duty=True):
    stop = stop or STOP[corner]
    folder = bench.folder("vco", corner, tag)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(DECK.format(points=" ".join(f"{v:g}" for v in points), stop=f"{stop:.3g}",
                                pd_fall=f"{PD_FALL:.3g}"))
    figures = bench.run_deck("vco", corner, temp=temp, tag=tag, deck=deck)
    vdd = spice.corners()[corner]["vdd"]
    table = {}
    for band in range(8):
        for v in points:
            name = folder / f"w-{band >> 2 & 1}{band >> 1 & 1}{band & 1}-{v:g}.txt"
            table[band, v] = analyse(name, vdd, with_duty, stop)
    return table, figures


def cost(corner):
    """cpu per 1000 time points of the ring alone, band 3 at mid window"""
    folder = bench.folder("vco", corner, "cost")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    text = DECK.format(points="0.325", stop="3n", pd_fall=f"{PD_FALL:.3g}")
    text = text.replace("xdiv vddd 0 ck 0 i q qc_div2\n", "")
    text = text.replace("foreach k2 0 1", "foreach k2 0").replace("foreach k1 0 1", "foreach k1 1")
    text = text.replace("foreach k0 0 1", "foreach k0 1")
    deck.write_text(text)
    figures = bench.run_deck("vco", corner, tag="cost", deck=deck)
    if figures["_points"] <= 0:
        raise spice.SimError("the cost run reports no time points")
    return 1000 * figures["_cpu_s"] / figures["_points"]


def label(temp):
    return f"_t{'m' if temp < 0 else ''}{abs(temp)}"


def overlap_pct(table, points):
    """least overlap of adjacent bands, as a share of the upper band's lowest frequency"""
    lo, hi = points[0], points[-1]
    shares = [100 * (table[b, hi]["f"] - table[b + 1, lo]["f"]) / table[b + 1, lo]["f"] for b in range(7)]
    return min(shares)


def gains(table, points):
    """dlnf/dV between neighbouring curve points, per band"""
    out = {}
    for band in range(8):
        f = [table[band, v]["f"] for v in points]
        out[band] = [math.log(f[k + 1] / f[k]) / (points[k + 1] - points[k]) for k in range(len(points) - 1)]
    return out


def write_curve(table, corner):
    """tuning curves as text, for plotting where matplotlib is missing"""
    path = bench.folder("vco", corner) / "vco_tuning.csv"
    lines = ["band,vctrl_v,f_ghz"]
    lines += [f"{band},{v:g},{table[band, v]['f'] / 1e9:.4f}" for band in range(8) for v in CURVE]
    path.write_text("\n".join(lines) + "\n")
    return path


def plot(tables, corner):
    write_curve(tables["curve"], corner)
    try:
        import matplotlib
    except ImportError:
        return "none"
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    table = tables["curve"]
    fig, ax = plt.subplots(figsize=(6, 4))
    for band in range(8):
        ax.plot(CURVE, [table[band, v]["f"] / 1e9 for v in CURVE], marker="o", label=f"band {band}")
    ax.axhspan(6.5, 8.0, color="0.9")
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
        path = Path(folder) / "w-000-0.15.txt"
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

    table = {(b, v): {"f": 1e9 * (1 + 0.2 * b) * (1 + v)} for b in range(8) for v in (0.15, 0.5)}
    share = 100 * (1.5 * 1.0 - 1.2 * 1.15) / (1.2 * 1.15)
    assert abs(overlap_pct(table, [0.15, 0.5]) - min(share, 100 * (2.4 * 1.5 - 2.6 * 1.15) / (2.6 * 1.15))) < 1e-9
    slope = gains(table, [0.15, 0.5])
    assert abs(slope[0][0] - math.log(1.5 / 1.15) / 0.35) < 1e-9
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

    tables, cpu = {}, 0.0
    tables[None], figures = run_temp(corner, None, [CURVE[0], CURVE[-1]], "curve")
    cpu += figures["_cpu_s"]
    middle, figures = run_temp(corner, None, CURVE[1:-1], "middle", STOP_MID, with_duty=False)
    cpu += figures["_cpu_s"]
    for temp in OTHER_TEMPS[corner]:
        tables[temp], figures = run_temp(corner, temp, [WINDOW[0], WINDOW[1]], f"ends{label(temp)}")
        cpu += figures["_cpu_s"]
    lo, hi = WINDOW
    out = {}

    # tuning at the corner's temperature
    table = {**tables[None], **middle}
    for band in range(8):
        out[f"f_b{band}_lo_ghz"] = table[band, lo]["f"] / 1e9
        out[f"f_b{band}_hi_ghz"] = table[band, hi]["f"] / 1e9
    for band in range(8):
        out[f"span_b{band}"] = table[band, hi]["f"] / table[band, lo]["f"]
    slope = gains(table, CURVE)
    for band in range(8):
        out[f"gain_b{band}_per_v"] = math.log(out[f"span_b{band}"]) / (hi - lo)
        out[f"gain_b{band}_min_per_v"] = min(slope[band])
        out[f"gain_b{band}_max_per_v"] = max(slope[band])
    mean_gains = [out[f"gain_b{b}_per_v"] for b in range(8)]
    every = [g for b in range(8) for g in slope[b]]
    out["gain_band_spread"] = max(mean_gains) / min(mean_gains)
    out["gain_window_spread"] = max(every) / min(every)
    out["span_min"] = min(out[f"span_b{b}"] for b in range(8))
    out["span_total"] = table[7, hi]["f"] / table[0, lo]["f"]

    # every temperature
    ends = [WINDOW[0], WINDOW[1]]
    for temp in OTHER_TEMPS[corner]:
        for band in range(8):
            out[f"f_b{band}_lo_ghz{label(temp)}"] = tables[temp][band, lo]["f"] / 1e9
            out[f"f_b{band}_hi_ghz{label(temp)}"] = tables[temp][band, hi]["f"] / 1e9
        out[f"span_min{label(temp)}"] = min(tables[temp][b, hi]["f"] / tables[temp][b, lo]["f"] for b in range(8))
        out[f"gain_b3_per_v{label(temp)}"] = math.log(tables[temp][3, hi]["f"] / tables[temp][3, lo]["f"]) / (hi - lo)
    out["iq_min_ghz"] = max(t[0, lo]["f"] for t in tables.values()) / 2e9
    out["iq_max_ghz"] = min(t[7, hi]["f"] for t in tables.values()) / 2e9
    out["overlap_min_pct"] = min(overlap_pct(tables[None], CURVE), *(overlap_pct(tables[t], ends) for t in OTHER_TEMPS[corner]))

    # duty at the divider input
    duties = [r["duty"] for t in tables.values() for r in t.values()]
    out["duty_high_pct"] = max(duties)
    out["duty_low_pct"] = min(duties)
    out["duty_worst_pct"] = max(abs(d - 50) for d in duties)
    for temp in tables:
        name = "" if temp is None else label(temp)
        d = [r["duty"] for r in tables[temp].values()]
        out[f"duty_worst_pct{name}"] = max(abs(x - 50) for x in d)

    # power at 8 GHz, interpolated along the band nearest to it
    best = min(((b, v) for b in range(8) for v in CURVE), key=lambda k: abs(table[k]["f"] / 1e9 - TARGET_GHZ))
    band = best[0]
    f = np.array([table[band, v]["f"] for v in CURVE]) / 1e9
    p = np.array([table[band, v]["power"] for v in CURVE]) * 1e3
    out["power_band"] = band
    out["power_mw"] = float(np.interp(TARGET_GHZ, f, p))
    out["power_max_mw"] = max(r["power"] for r in table.values()) * 1e3
    out["pd_current_ua"] = max(r["off"] for t in tables.values() for r in t.values()) * 1e6

    # start-up and duty loop settling from pd release, worst over the corner's runs
    out["startup_ps"] = max(r["start"] for r in tables[None].values()) * 1e12
    out["duty_settle_ns"] = max(r["settle"] for r in tables[None].values()) * 1e9

    out["cpu_per_1000_points_s"] = cost(corner)
    out["cpu_min"] = cpu / 60
    png = plot({"curve": table}, corner)
    print("source = schematic")
    print(f"plot: {png}")
    for key, value in out.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
