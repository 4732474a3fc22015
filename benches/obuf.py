import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from qclk import bench, spice  # noqa: E402
from mixer import EDGE, crossings, duty, inverter, spacing, window  # noqa: E402

TITLE = "output buffer bench: I and Q buffers, each to four flops, 10 fF of wire and the detector"
FREQS = (3.25e9, 4.0e9)
CYCLES = 6


def transition(t, v, low, high, rising):
    """10-90 % times: each first-level crossing paired with the next second-level crossing"""
    start = crossings(t, v, low if rising else high, rising)
    stop = crossings(t, v, high if rising else low, rising)
    pos = np.searchsorted(stop, start, side="right")
    ok = pos < len(stop)
    if not np.any(ok):
        raise ValueError("no complete edge")
    return start[ok], stop[pos[ok]] - start[ok]


def deck(freq, t_end):
    period = 1 / freq
    text = ["Vdd vdd 0 {vdd}", "Vbuf vddb 0 {vdd}"]
    for side, delay in (("i", 0.0), ("q", period / 4)):
        start = 100e-12 + delay
        text.append(f"V{side} s{side} 0 pulse({{vdd}} 0 {start} {EDGE} {EDGE} {period / 2 - EDGE} {period})")
        text.append(inverter(f"d{side}", f"s{side}", f"x{side}", 2) + inverter(f"e{side}", f"x{side}", f"in_{side}", 3))
        text.append(f"Cw_in{side} in_{side} 0 {{cwire}}")
        text.append(f"xbuf{side} vddb 0 in_{side} ck_{side} qc_obuf")
        text.append(f"Cwire{side} ck_{side} 0 {{10e-15*cscale}}")
        for n in range(4):
            text.append(f"xff{side}{n} 0 vddb ck_{side} qn_{side}{n} qn_{side}{n} DFFHQNx1_ASAP7_75t_R")
    if (spice.ROOT / "spice" / "qc_qdet.sp").exists():
        text.append("Vswap swap 0 0\nxdet vdd 0 ck_i ck_q swap avp avn qc_qdet")
        load = "qc_qdet"
    else:
        text.append(inverter("deti", "ck_i", "det_i", 2) + inverter("detq", "ck_q", "det_q", 2))
        load = "inverter"
    text += [".save v(in_i) v(in_q) v(ck_i) v(ck_q) i(vbuf)", ".control", "set wr_singlescale\nset wr_vecnames",
             f"tran 1p {t_end} 0 1p", "wrdata wave.txt v(in_i) v(in_q) v(ck_i) v(ck_q) i(vbuf)", "echo bench done",
             ".endc", ".end"]
    return TITLE + "\n" + "\n".join(text) + "\n", load


def figures_of(wave, vdd, freq, start):
    period = 1 / freq
    t = wave["time"]
    fig = {}
    for side in "iq":
        v = wave[f"v(ck_{side})"]
        vin = wave[f"v(in_{side})"]
        at, rise = transition(t, v, 0.1 * vdd, 0.9 * vdd, True)
        fig[f"rise_ps_{side}"] = window(at, rise, start, t[-1]) * 1e12
        at, fall = transition(t, v, 0.1 * vdd, 0.9 * vdd, False)
        fig[f"fall_ps_{side}"] = window(at, fall, start, t[-1]) * 1e12
        up = crossings(t, v, vdd / 2, True)
        down = crossings(t, v, vdd / 2, False)
        at, d = duty(up, down, period)
        fig[f"duty_pct_{side}"] = window(at, d, start, t[-1])
        at, d = duty(crossings(t, vin, vdd / 2, True), crossings(t, vin, vdd / 2, False), period)
        fig[f"duty_in_pct_{side}"] = window(at, d, start, t[-1])
        for k, edge in enumerate(("rise", "fall")):
            at, deg = spacing(crossings(t, vin, vdd / 2, k == 0), up if k == 0 else down, period)
            fig[f"delay_{edge}_ps_{side}"] = window(at, deg, start, t[-1]) * period / 360 * 1e12
    keep = t > start
    fig["power_mw"] = -np.trapezoid(wave["i(vbuf)"][keep], t[keep]) / np.ptp(t[keep]) * vdd * 1e3
    return fig


def selftest():
    """known edges, both orders, garbled input"""
    t = np.arange(0, 1e-9, 0.25e-12)
    ramp = np.clip((t % 250e-12 - 20e-12) / 20e-12, 0, 1) * 0.7
    ramp = np.where(t % 250e-12 < 150e-12, ramp, np.clip(1 - (t % 250e-12 - 150e-12) / 40e-12, 0, 1) * 0.7)
    _, rise = transition(t, ramp, 0.07, 0.63, True)
    _, fall = transition(t, ramp, 0.07, 0.63, False)
    assert np.allclose(rise, 16e-12, atol=0.3e-12), rise
    assert np.allclose(fall, 32e-12, atol=0.3e-12), fall
    assert fall.mean() > rise.mean()
    try:
        transition(t, np.zeros_like(t), 0.07, 0.63, True)
    except ValueError:
        pass
    else:
        raise AssertionError("flat waveform accepted")
    try:
        transition(t[:-1], ramp, 0.07, 0.63, True)
    except ValueError:
        print("selftest passed")
        return 0
    raise AssertionError("garbled waveform accepted")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.env_corner())
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args(argv)
    vdd = spice.corners()[args.corner]["vdd"]
    figures, cpu = {}, 0.0
    for freq in FREQS:
        name = f"{freq / 1e9:.2f}".replace(".", "g")
        period = 1 / freq
        t_end = 0.1e-9 + (CYCLES + 0.5) * period
        text, load = deck(freq, t_end)
        tag = f"run{name}"
        folder = bench.folder("obuf", args.corner, tag)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "source.sp").write_text(text)
        result = bench.run_deck("obuf", args.corner, temp=args.temp, tag=tag, deck=folder / "source.sp")
        cpu += result["_cpu_s"]
        wave = spice.read_wrdata(folder / "wave.txt", ["v(in_i)", "v(in_q)", "v(ck_i)", "v(ck_q)", "i(vbuf)"])
        for key, value in figures_of(wave, vdd, freq, 0.1e-9 + 2 * period).items():
            figures[f"{key}_{name}"] = value
    edges = [v for k, v in figures.items() if k.startswith(("rise_ps", "fall_ps"))]
    figures["edge_max_ps"] = max(edges)
    figures["duty_error_max_pct"] = max(abs(v - 50) for k, v in figures.items() if k.startswith("duty_pct"))
    figures["power_both_mw"] = figures["power_mw_4g00"]
    figures["cpu_min"] = cpu / 60
    print(f"detector load: {load}; schematic, corner {args.corner}, temperature "
          f"{args.temp if args.temp is not None else 'of the corner'}; power is both buffers with their flops")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    if "--selftest" in sys.argv:
        sys.exit(selftest())
    sys.exit(main())
