import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from qclk import bench, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
FREQS = (3.25e9, 4.0e9)
VCTRL = 0.325
BAND = 3
HOLD = 2
GLITCH_SKEW = 20e-12
EDGE = 10e-12
RESET = 0.21e-9


def bit_sources(events, skew_i=None, skew_q=None):
    """pwl of each thermometer bit's source, inverted because an inverter follows; events are (time, code of I)"""
    skew_i = skew_i or {}
    skew_q = skew_q or {}
    sources = {}
    for side in "iq":
        for k in range(1, 16):
            points = []
            level = None
            for n, (time, code) in enumerate(events):
                shift = (skew_i if side == "i" else skew_q).get((n, k), 0.0)
                d = code if side == "i" else 15 - code
                new = 1 if k <= d else 0
                if level is None:
                    points.append((0.0, new))
                elif new != level:
                    t = time + shift
                    points.append((t, level))
                    points.append((t + EDGE, new))
                level = new
            sources[f"Vt{side}{k}"] = "pwl(" + " ".join(f"{t:.4e} {'0' if v else '{vdd}'}" for t, v in points) + ")"
    return sources


def centring():
    """vcen for the mixers' and the ring's decks; their own vpre_mid unless the bench is given a level"""
    return {} if VCEN is None else {"vcen": f"{VCEN:.4f}"}


def deck(freq, events, t_end, band, vctrl, skew_i=None, skew_q=None):
    text = bench.set_params((BENCHES / "mixer.sp").read_text(), ring=f"{0.5 / freq:.6e}", edge=f"{EDGE:.4e}",
                            trst=f"{RESET:.4e}", band=band, vc=f"{vctrl:.4f}", tstop=f"{t_end:.6e}", **centring())
    for name, value in bit_sources(events, skew_i, skew_q).items():
        text = bench.set_source(text, name, value)
    return text


def crossings(t, v, level, rising):
    """interpolated times where v crosses level in one direction"""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not np.all(np.isfinite(v)):
        raise ValueError("waveform is empty or garbled")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def spacing(lead, lag, period):
    """degrees from each lead edge to the next lag edge"""
    lead = np.asarray(lead, float)
    lag = np.asarray(lag, float)
    if len(lead) == 0 or len(lag) == 0:
        raise ValueError("no edges")
    pos = np.searchsorted(lag, lead, side="right")
    ok = pos < len(lag)
    if not np.any(ok):
        raise ValueError("no lag edge after any lead edge")
    return lead[ok], (lag[pos[ok]] - lead[ok]) / period * 360.0


def duty(rise, fall, period):
    """high time over period for each rising edge followed by a falling edge"""
    rise = np.asarray(rise, float)
    fall = np.asarray(fall, float)
    pos = np.searchsorted(fall, rise, side="right")
    ok = pos < len(fall)
    if not np.any(ok):
        raise ValueError("no falling edge after any rising edge")
    return rise[ok], (fall[pos[ok]] - rise[ok]) / period * 100.0


def window(times, values, start, stop):
    keep = (times >= start) & (times < stop)
    if not np.any(keep):
        raise ValueError(f"no edge between {start:.4g} and {stop:.4g}")
    return float(np.mean(values[keep]))


def linearity(codes, values):
    """slope per count and largest deviation from the straight line"""
    codes = np.asarray(codes, float)
    values = np.asarray(values, float)
    if len(codes) < 3 or len(codes) != len(values):
        raise ValueError("too few codes")
    slope, offset = np.polyfit(codes, values, 1)
    return slope, float(np.max(np.abs(values - (slope * codes + offset))))


def edges(wave, vdd):
    level = vdd / 2
    t = wave["time"]
    out = {}
    for name in ("in_i", "in_q", "ck_i", "ck_q"):
        v = wave[f"v({name})"]
        out[name] = (crossings(t, v, level, True), crossings(t, v, level, False))
    return out


def sweep_figures(wave, vdd, freq, events):
    """spacing, mean phase and duty at each code; the code is retimed before the falling edge after its step"""
    period = 1 / freq
    e = edges(wave, vdd)
    rows = []
    for time, code in events:
        start = time + 0.5 * period
        stop = time + 2.0 * period
        row = {"code": code}
        for k, edge in enumerate(("rise", "fall")):
            at, deg = spacing(e["ck_i"][k], e["ck_q"][k], period)
            row[f"spacing_{edge}"] = window(at, deg, start, stop)
            at, di = spacing(e["in_i"][k], e["ck_i"][k], period)
            delay_i = window(at, di, start, stop)
            at, dq = spacing(e["in_q"][k], e["ck_q"][k], period)
            delay_q = window(at - period / 4, dq, start, stop)
            row[f"mean_{edge}"] = (delay_i + delay_q) / 2
        for side in "iq":
            at, d = duty(e[f"ck_{side}"][0], e[f"ck_{side}"][1], period)
            row[f"duty_{side}"] = window(at, d, start, stop)
        rows.append(row)
    codes = [r["code"] for r in rows]
    fig = {}
    steps, inls, spans = [], [], []
    for edge in ("rise", "fall"):
        values = [r[f"spacing_{edge}"] for r in rows]
        slope, inl = linearity(codes, values)
        steps.append(-slope)
        inls.append(inl)
        spans.append(max(values) - min(values))
    drift = max(max(r[f"mean_{e}"] for r in rows) - min(r[f"mean_{e}"] for r in rows) for e in ("rise", "fall"))
    duty_change = max(max(r[f"duty_{s}"] for r in rows) - min(r[f"duty_{s}"] for r in rows) for s in "iq")
    fig["step_deg"] = float(np.mean(steps))
    fig["step_min_deg"] = float(min(steps))
    fig["range_deg"] = float(min(spans))
    fig["inl_deg"] = float(max(inls))
    fig["mean_drift_deg"] = float(drift)
    fig["duty_code_pct"] = float(duty_change)
    fig["duty_pct"] = float(np.mean([r["duty_i"] for r in rows]))
    return fig, rows


REUSE = False
VCEN = None


def simulate(corner, tag, text, temp, names):
    """runs one deck in its folder, or with --reuse reads the waveform that the last run left there"""
    if VCEN is not None:
        tag = f"{tag}_vcen{VCEN * 1e3:.0f}"
    folder = bench.folder("mixer", corner, tag)
    folder.mkdir(parents=True, exist_ok=True)
    if REUSE:
        return spice.read_wrdata(folder / "wave.txt", names), 0.0
    result = spice.run(bench.compose_text(text, corner, temp), folder, "mixer")
    return spice.read_wrdata(folder / "wave.txt", names), result["_cpu_s"]


def ring_curve(corner, band, temp=None):
    """ring frequency against vctrl for one band, from a slow vctrl ramp on qc_vco"""
    text = bench.set_params((BENCHES / "mixer_ring.sp").read_text(), band=band, tend="8e-09", **centring())
    wave, used = simulate(corner, f"ring{band}", text, temp, ["v(ck)", "v(vctrl)"])
    vdd = spice.corners()[corner]["vdd"]
    rise = crossings(wave["time"], wave["v(ck)"], vdd / 2, True)
    keep = rise[1:] > 1.5e-9
    freq = 1 / np.diff(rise)[keep]
    vctrl = np.interp(rise[1:][keep], wave["time"], wave["v(vctrl)"])
    if len(freq) < 20:
        raise ValueError(f"ring did not run in band {band}")
    return vctrl, freq, used


def ring_bias(corner, targets, temp=None, low=0.18, high=0.47, start=BAND):
    """band and vctrl at which the ring runs at each target, nearest the window middle, the walk from start"""
    curves, cpu, found = {}, 0.0, {}
    band = start
    for target in targets:
        for _ in range(8):
            if band not in curves:
                vctrl, freq, used = ring_curve(corner, band, temp)
                curves[band] = (vctrl, freq)
                cpu += used
            vctrl, freq = curves[band]
            span = (np.interp(low, vctrl, freq), np.interp(high, vctrl, freq))
            if target < span[0] and band > 0:
                band -= 1
            elif target > span[1] and band < 7:
                band += 1
            else:
                break
        vctrl, freq = curves[band]
        # with vcen far from vpre_mid the bands can stop overlapping, and the search ends beside a gap
        if not freq.min() <= target <= freq.max():
            raise ValueError(f"no band runs at {target / 1e9:.3f} GHz: band {band} spans {freq.min() / 1e9:.3f} to "
                             f"{freq.max() / 1e9:.3f} GHz over its vctrl ramp")
        order = np.argsort(freq)
        found[target] = (band, float(np.interp(target, freq[order], vctrl[order])))
    return found, cpu


def transitions(freq, start, glitch):
    """the code steps of the glitch case and their bit skews"""
    period = 1 / freq
    events = [(0.0, 7)]
    skew_i, skew_q = {}, {}
    plan = [(8, 0), (7, 1), (8, 2), (7, 3), (8, 4), (7, 5), (3, 0), (8, 3)]
    for n, (code, sixth) in enumerate(plan, start=1):
        time = start + (4 * n + sixth / 6) * period
        events.append((time, code))
        for k in range(1, 16):
            if code == 8 and events[-2][1] == 3:
                skew_i[(n, k)] = (k - 4) * glitch / 4
                skew_q[(n, k)] = (k - 10) * glitch / 4
            else:
                skew_q[(n, k)] = glitch if code == 8 else -glitch
    return events, skew_i, skew_q


def glitch_figures(wave, vdd, freq, events):
    """largest excursion of the spacing outside the settled values of the codes on either side of each step"""
    period = 1 / freq
    e = edges(wave, vdd)
    end = wave["time"][-1] - 0.3 * period
    worst = 0.0
    for k in range(2):
        at, deg = spacing(e["ck_i"][k], e["ck_q"][k], period)
        settled = {}
        for n, (time, code) in enumerate(events[1:], start=1):
            for value, start, stop in ((events[n - 1][1], time - 1.6 * period, time - 0.55 * period),
                                       (code, time + 1.85 * period, min(time + 2.9 * period, end))):
                keep = (at >= start) & (at < stop)
                if np.any(keep):
                    settled.setdefault(value, []).extend(deg[keep])
        for n, (time, code) in enumerate(events[1:], start=1):
            old = events[n - 1][1]
            if old not in settled or code not in settled:
                raise ValueError(f"code {old if old not in settled else code} never settled")
            low = min(np.mean(settled[old]), np.mean(settled[code]))
            high = max(np.mean(settled[old]), np.mean(settled[code]))
            near = (at >= time - 0.55 * period) & (at < time + 1.85 * period)
            if not np.any(near):
                raise ValueError("no edge around a code step")
            excess = np.maximum(low - deg[near], deg[near] - high)
            worst = max(worst, float(np.max(excess)))
    return worst


def input_phase(corner, freq, temp=None):
    """time of the first rising edge of the mixer's input after reset, modulo the period"""
    text = bench.set_params((BENCHES / "mixer_phase.sp").read_text(), ring=f"{0.5 / freq:.6e}", edge=f"{EDGE:.4e}",
                            trst=f"{RESET:.4e}")
    tag = f"phase{freq / 1e9:.2f}".replace(".", "g")
    wave, used = simulate(corner, tag, text, temp, ["v(in_i)"])
    vdd = spice.corners()[corner]["vdd"]
    rise = crossings(wave["time"], wave["v(in_i)"], vdd / 2, True)
    rise = rise[rise > 0.6e-9]
    if len(rise) < 2:
        raise ValueError("the input clock did not start")
    return float(rise[0] % (1 / freq)), used


def check_phase(wave, vdd, freq, phase):
    rise = crossings(wave["time"], wave["v(in_i)"], vdd / 2, True)
    rise = rise[rise > 0.6e-9]
    error = (rise - phase) * freq
    if len(rise) == 0 or np.max(np.abs(error - np.round(error))) > 0.05:
        raise ValueError("the input phase differs from the one the code steps were placed on")


def selftest():
    """known answers on synthetic edges, both orders, and garbled input"""
    period = 250e-12
    t = np.arange(0, 2e-9, 0.5e-12)
    lead = np.where((t % period) < period / 2, 0.7, 0.0)
    lag = np.where(((t - period * 0.3) % period) < period * 0.55, 0.7, 0.0)
    lead_rise = crossings(t, lead, 0.35, True)
    lag_rise = crossings(t, lag, 0.35, True)
    lag_fall = crossings(t, lag, 0.35, False)
    _, deg = spacing(lead_rise, lag_rise, period)
    assert np.allclose(deg, 108.0, atol=1.0), deg
    _, deg = spacing(lag_rise, lead_rise, period)
    assert np.allclose(deg, 252.0, atol=1.0), deg
    _, d = duty(lag_rise, lag_fall, period)
    assert np.allclose(d, 55.0, atol=0.5), d
    slope, inl = linearity(range(16), [90 - 1.07 * k + (0.2 if k == 5 else 0) for k in range(16)])
    assert abs(slope + 1.07) < 0.02 and 0.15 < inl < 0.22, (slope, inl)
    slope, inl = linearity(range(16)[::-1], [90 - 1.07 * k for k in range(16)][::-1])
    assert abs(slope + 1.07) < 1e-6 and inl < 1e-9
    for bad in ((t, lead[:-1]), (t[::-1], lead), (t, np.full_like(t, np.nan)), ([], [])):
        try:
            crossings(bad[0], bad[1], 0.35, True)
        except ValueError:
            continue
        raise AssertionError("garbled waveform accepted")
    for bad in (([], lag_rise), (lead_rise, [])):
        try:
            spacing(bad[0], bad[1], period)
        except ValueError:
            continue
        raise AssertionError("missing edges accepted")
    try:
        window(lead_rise, lead_rise, 5e-9, 6e-9)
    except ValueError:
        print("selftest passed")
        return 0
    raise AssertionError("empty window accepted")


def run_case(corner, tag, text, temp):
    return simulate(corner, tag, text, temp, ["v(in_i)", "v(in_q)", "v(ck_i)", "v(ck_q)"])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.env_corner())
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--freqs", default="3.25,4.0")
    parser.add_argument("--mid", action="store_true", help="vctrl 0.325 V and band 3 instead of the ring's own bias")
    parser.add_argument("--no-glitch", action="store_true")
    parser.add_argument("--reuse", action="store_true", help="measure the waveforms of the last run again")
    parser.add_argument("--vcen", type=float, default=None,
                        help="vcen (V) for ring and mixers, with vctrl found again to hold the period; vpre_mid if not given")
    args = parser.parse_args(argv)
    global REUSE, VCEN
    REUSE = args.reuse
    VCEN = args.vcen
    corner = args.corner
    vdd = spice.corners()[corner]["vdd"]
    freqs = [float(f) * 1e9 for f in args.freqs.split(",")]
    figures, cpu = {}, 0.0
    if args.mid:
        bias = {2 * f: (BAND, VCTRL) for f in freqs}
    else:
        bias, cpu = ring_bias(corner, [2 * f for f in freqs], args.temp)
    sweeps = []
    for freq in freqs:
        name = f"{freq / 1e9:.2f}".replace(".", "g")
        band, vctrl = bias[2 * freq]
        print(f"{name}: band {band} vctrl {vctrl:.4f}")
        period = 1 / freq
        phase, used = input_phase(corner, freq, args.temp)
        cpu += used
        t0 = phase + np.ceil((0.6e-9 - phase) / period) * period
        events = [(t0 + (code * HOLD + 0.1) * period, code) for code in range(16)]
        t_end = t0 + (16 * HOLD + 0.3) * period
        text = deck(freq, events, t_end, band, vctrl)
        wave, used = run_case(corner, f"sweep{name}", text, args.temp)
        cpu += used
        check_phase(wave, vdd, freq, phase)
        fig, rows = sweep_figures(wave, vdd, freq, events)
        for r in rows:
            print(" ".join(f"{k} {v:.3f}" for k, v in r.items()))
        sweeps.append(fig)
        for key, value in fig.items():
            figures[f"{key}_{name}"] = value
        figures[f"band_{name}"] = band
        figures[f"vctrl_{name}"] = vctrl
        if "i(vmix)" in wave:
            keep = wave["time"] > t0
            power = -np.trapezoid(wave["i(vmix)"][keep], wave["time"][keep]) / np.ptp(wave["time"][keep]) * vdd
            figures[f"mixers_mw_{name}"] = power * 1e3
    figures["step_deg"] = float(np.mean([f["step_deg"] for f in sweeps]))
    figures["step_min_deg"] = float(min(f["step_min_deg"] for f in sweeps))
    figures["step_max_deg"] = float(max(f["step_deg"] for f in sweeps))
    figures["range_deg"] = float(min(f["range_deg"] for f in sweeps))
    figures["inl_deg"] = float(max(f["inl_deg"] for f in sweeps))
    figures["mean_drift_deg"] = float(max(f["mean_drift_deg"] for f in sweeps))
    figures["duty_code_pct"] = float(max(f["duty_code_pct"] for f in sweeps))
    if not args.no_glitch:
        freq = max(freqs)
        band, vctrl = bias[2 * freq]
        phase, used = input_phase(corner, freq, args.temp)
        start = phase + np.ceil((0.6e-9 - phase) * freq) / freq
        events, skew_i, skew_q = transitions(freq, start, GLITCH_SKEW)
        t_end = events[-1][0] + 3.5 / freq
        text = deck(freq, events, t_end, band, vctrl, skew_i, skew_q)
        wave, used = run_case(corner, "glitch", text, args.temp)
        cpu += used
        check_phase(wave, vdd, freq, phase)
        figures["step_glitch_deg"] = glitch_figures(wave, vdd, freq, events)
    if VCEN is not None:
        figures["vcen_v"] = VCEN
    figures["cpu_min"] = cpu / 60
    print(f"clock source: ring-rate pulse through the /2; schematic, corner {corner}, temperature {args.temp if args.temp is not None else 'of the corner'}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    if "--selftest" in sys.argv:
        sys.exit(selftest())
    sys.exit(main())
