import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from qclk import bench, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent

PERIOD = 4e-9
EDGE = 20e-12
LEADS_PS = [0, 5, 20, 100, -5, -20, -100]
OTHER_END = {"tt": None, "ss_hot": -40, "ff_cold": 125}


def pwl(edges, level=0):
    """pwl points of a source stepping between 0 and vdd, each step an EDGE ramp; edges: (time, level)"""
    supply = ("0", "{vdd}")
    points = [f"0 {supply[level]}"]
    for time, value in edges:
        points.append(f"{time * 1e9:.6g}n {supply[level]}")
        points.append(f"{(time + EDGE) * 1e9:.6g}n {supply[value]}")
        level = value
    return "pwl(" + " ".join(points) + ")"


def schedule():
    """one reference cycle per lead, then two cycles held in rst with a 100 ps lead"""
    leads = [0, 0] + LEADS_PS + [100, 100]
    ref, fb = [], []
    for k, lead in enumerate(leads):
        start = (k + 0.25) * PERIOD
        ref += [(start, 1), (start + PERIOD / 2, 0)]
        fb += [(start + lead * 1e-12, 1), (start + lead * 1e-12 + PERIOD / 2, 0)]
    hold_start = (len(leads) - 2) * PERIOD
    # rst is high at the operating point, as the sequencer holds it from power-up
    rst = [(0.5e-9, 0), (hold_start, 1)]
    sources = {"vref": pwl(ref), "vfb": pwl(fb), "vrst": pwl(rst, 1)}
    return leads, sources, hold_start, len(leads) * PERIOD


def deck():
    """the bench deck with its sources and stop time set from the schedule"""
    _, sources, _, stop = schedule()
    text = bench.set_params((BENCHES / "pfd.sp").read_text(), tstop=stop)
    for name, value in sources.items():
        text = bench.set_source(text, name, value)
    return text


def crossings(t, v, level):
    """rising and falling crossing times by linear interpolation"""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times[above[index + 1]], times[~above[index + 1]]


def high_time(t, v, level, start, stop):
    """time spent above level inside [start, stop)"""
    inside = (t >= start) & (t < stop)
    tt, vv = t[inside], v[inside]
    if len(tt) < 2:
        raise spice.SimError("window without samples")
    v0, v1, dt = vv[:-1], vv[1:], np.diff(tt)
    low, high = np.minimum(v0, v1), np.maximum(v0, v1)
    share = np.clip((high - level) / np.maximum(high - low, 1e-12), 0.0, 1.0)
    share[low > level] = 1.0
    return float(np.sum(dt * share))


def selftest():
    t = np.linspace(0, 10e-9, 20001)
    v = np.clip(np.abs((t % 2e-9) - 1e-9) * 7e9 - 3.15, 0.0, 0.7)
    rise, fall = crossings(t, v, 0.35)
    assert len(rise) == 5 and len(fall) == 5
    assert abs(high_time(t, v, 0.35, 0, 2e-9) - 1.0e-9) < 1e-12
    text = (BENCHES / "pfd.sp").read_text()
    for name, value in schedule()[1].items():
        assert bench.set_source(text, name, value) == text, f"pfd.sp {name} differs from the schedule"
    print("selftest ok")


def run(corner, temp=None):
    vdd = spice.corners()[corner]["vdd"]
    leads, _, hold_start, _ = schedule()
    tag = "t%s" % ("nom" if temp is None else temp)
    folder = bench.folder("pfd", corner, tag)
    figures = spice.run(bench.compose_text(deck(), corner, temp), folder, "pfd")
    w = spice.read_wrdata(folder / "wave.txt", ["time", "v(up)", "v(dn)", "v(upb)", "v(dnb)", "i(vpfd)"])
    t, up, dn = w["time"], w["v(up)"], w["v(dn)"]
    half = vdd / 2

    out = {}
    widths = {}
    for k, lead in enumerate(leads[:-2]):
        start = k * PERIOD
        stop_k = start + PERIOD
        u = high_time(t, up, half, start, stop_k)
        d = high_time(t, dn, half, start, stop_k)
        both = high_time(t, np.minimum(up, dn), half, start, stop_k)
        if k >= 1:
            widths.setdefault(lead, []).append((u, d, both))
    u0, d0, both0 = widths[0][0]
    out["reset_ps"] = both0 * 1e12
    out["up_ps_aligned"] = u0 * 1e12
    out["dn_ps_aligned"] = d0 * 1e12
    nets = {}
    for lead in LEADS_PS:
        u, d, _ = widths[lead][-1]
        nets[lead] = (u - d) * 1e12
        out[f"net_ps_lead_{'m' if lead < 0 else 'p'}{abs(lead)}"] = nets[lead]

    # the up and dn loads differ, so widths at half supply carry a fixed offset; linearity is judged after it
    offset = nets[0]
    out["transfer_offset_ps"] = offset
    errors = [abs(net - offset - lead) for lead, net in nets.items()]
    errors += [float("inf") for lead, net in nets.items() if lead and np.sign(net - offset) != np.sign(lead)]
    out["transfer_err_ps"] = max(errors)

    # complement skew: upb crossing against up crossing, dnb against dn
    skews = []
    for true, bar in (("v(up)", "v(upb)"), ("v(dn)", "v(dnb)")):
        t_rise, t_fall = crossings(t, w[true], half)
        b_rise, b_fall = crossings(t, w[bar], half)
        for mine, theirs in ((t_rise, b_fall), (t_fall, b_rise)):
            for edge in mine:
                near = theirs[np.abs(theirs - edge) < 30e-12]
                if len(near):
                    skews.append(near[0] - edge)
    out["complement_skew_ps"] = max(np.abs(skews)) * 1e12
    out["complement_skew_mean_ps"] = float(np.mean(skews)) * 1e12
    out["min_pulse_ps"] = min(min(v[0], v[1]) for x in widths.values() for v in x) * 1e12

    hold = (t > hold_start + 0.2e-9)
    out["hold_peak_v"] = float(max(up[hold].max(), dn[hold].max()))
    out["hold_ok"] = 1.0 if out["hold_peak_v"] < 0.1 * vdd else 0.0
    busy = (t > PERIOD) & (t < hold_start)
    out["power_uw"] = float(-np.trapezoid(w["i(vpfd)"][busy], t[busy]) / (t[busy][-1] - t[busy][0]) * vdd * 1e6)
    out["cpu_s"] = figures["_cpu_s"]
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--selftest", action="store_true")
    args = parser.parse_args()
    if args.selftest:
        selftest()
        return
    temps = [None] + ([OTHER_END[args.corner]] if OTHER_END[args.corner] is not None else [])
    results = {}
    for temp in temps:
        label = "" if temp is None else f"_t{'m' if temp < 0 else ''}{abs(temp)}"
        for key, value in run(args.corner, temp).items():
            results[key + label] = value
    print("source = schematic")
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_min = {sum(v for k, v in results.items() if k.startswith('cpu_s')) / 60:.2f}")


if __name__ == "__main__":
    main()
