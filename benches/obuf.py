import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from qclk import bench, spice  # noqa: E402
from mixer import EDGE, crossings, duty, spacing, window  # noqa: E402

BENCHES = Path(__file__).resolve().parent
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
    return bench.set_params((BENCHES / "obuf.sp").read_text(), period=f"{1 / freq:.6e}", edge=f"{EDGE:.4e}",
                            tstop=f"{t_end:.6e}")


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
        tag = f"run{name}"
        folder = bench.folder("obuf", args.corner, tag)
        result = spice.run(bench.compose_text(deck(freq, t_end), args.corner, args.temp), folder, "obuf")
        cpu += result["_cpu_s"]
        wave = spice.read_wrdata(folder / "wave.txt", ["v(in_i)", "v(in_q)", "v(ck_i)", "v(ck_q)", "i(vbuf)"])
        for key, value in figures_of(wave, vdd, freq, 0.1e-9 + 2 * period).items():
            figures[f"{key}_{name}"] = value
    edges = [v for k, v in figures.items() if k.startswith(("rise_ps", "fall_ps"))]
    figures["edge_max_ps"] = max(edges)
    figures["duty_error_max_pct"] = max(abs(v - 50) for k, v in figures.items() if k.startswith("duty_pct"))
    figures["power_both_mw"] = figures["power_mw_4g00"]
    figures["cpu_min"] = cpu / 60
    print(f"detector load: qc_qdet; schematic, corner {args.corner}, temperature "
          f"{args.temp if args.temp is not None else 'of the corner'}; power is both buffers with their flops")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    if "--selftest" in sys.argv:
        sys.exit(selftest())
    sys.exit(main())
