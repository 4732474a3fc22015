import argparse
import sys

import numpy as np

from qclk import bench, spice

CELLS = ["qc_qdet", "qc_obuf", "qc_comp"]
COUNT_DEG = 1.07
SETTLE_MV = 0.5
RISE = 15e-12
STEP = 1e-12
GAIN_GUESS = 9e-3

DECK = """qdet bench
vsup vdd 0 {{vdd}}
vgnd vss 0 0

* clocks with real edges through the output buffers
vi si 0 pwl {pwl_i}
vq sq 0 pwl {pwl_q}
xbufi vdd vss si cki qc_obuf
xbufq vdd vss sq ckq qc_obuf
vs ss 0 dc {swap}
rs ss swap 1k

* four flop clock pins, as their measured capacitance, and 10 fF of wire
cfi cki 0 {flops:.4g}
cfq ckq 0 {flops:.4g}
cwi cki 0 10f
cwq ckq 0 10f

vdet vdd_det 0 {{vdd}}
xdet vdd_det vss cki ckq swap avp avn qc_qdet

* the comparator as the averager load, clocked at the reference just after segment ends
vref sr 0 pulse(0 {{vdd}} 2.6n 20p 20p 1.98n 4n)
xdr1 vdd vss sr dr1 drv_inv
xdr2 vdd vss dr1 ref drv_inv
xcomp vdd vss ref avp avn vss vss vss vss vss vss dec qc_comp
ibias vdd ibn 10u

.subckt drv_inv vdd vss a y
nn y a vss vss nmos_lvt l=20n nfin=3
np y a vdd vdd pmos_lvt l=20n nfin=3
.ends drv_inv

* start the averagers near their end values to shorten the run
.ic v(xdet.mp)={start_p:.4f} v(avp)={start_p:.4f} v(xdet.mn)={start_n:.4f} v(avn)={start_n:.4f}

.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
meas tran idd avg i(vdet) from={pstart} to={stop}
wrdata {wave} v(avp) v(avn)
echo bench done
.endc
.end
"""

FLOP_DECK = """flop clock pin capacitance
vsup vdd 0 {{vdd}}
vgnd vss 0 0
vc ck 0 dc {level} ac 1
xf vss vdd ck vss qn DFFHQNx1_ASAP7_75t_R
.control
ac lin 1 1g 1g
let cflop = -imag(i(vc)) / (2 * 3.14159265 * 1e9)
print cflop
echo bench done
.endc
.end
"""

CIN_DECK = """qdet input capacitance
vsup vdd 0 {{vdd}}
vgnd vss 0 0
vi cki 0 dc {level} ac 1
vq ckq 0 dc {level}
vs swap 0 dc 0
xdet vdd vss cki ckq swap avp avn qc_qdet
.control
ac lin 1 1g 1g
let cin = -imag(i(vi)) / (2 * 3.14159265 * 1e9)
print cin
echo bench done
.endc
.end
"""


def plan(freq, swap):
    """segments of (swap, spacing in degrees, length in seconds); swap 1 runs downwards so that
    the averager's lag moves the two crossings apart and cancels in their mean"""
    if swap == 1:
        return [(1, 100.0, 6.5e-9), (1, 90.0, 6e-9), (1, 80.0, 6e-9)]
    rows = [(0, 80.0, 6.5e-9), (0, 90.0, 6e-9), (0, 100.0, 6e-9)]
    if freq < 3.5e9:
        rows.insert(2, (0, 90.0 + COUNT_DEG, 10e-9))
    return rows


def square(freq, segments, spacing=True):
    """pwl points of a clock whose phase follows the segments; i when spacing is False"""
    period = 1.0 / freq
    vdd = "{vdd}"
    points = [(0.0, "0")]
    level = 0
    edge = 0
    bounds = np.cumsum([0.0] + [s[2] for s in segments])
    total = bounds[-1]
    while True:
        t = 10e-12 + edge * period / 2
        index = min(np.searchsorted(bounds, t, side="right") - 1, len(segments) - 1)
        if spacing:
            t += segments[index][1] / 360.0 * period
        if t + RISE >= total:
            break
        new = 1 - level
        points.append((t, vdd if level else "0"))
        points.append((t + RISE, vdd if new else "0"))
        level = new
        edge += 1
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise spice.SimError(f"no samples between {start} and {stop}")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def window_ripple(time, value, start, stop):
    grid = np.linspace(start, stop, 4001)
    wave = np.interp(grid, time, value)
    return float(wave.max() - wave.min())


def fit_line(spacing, diff):
    """gain in volts per degree and the spacing where the line crosses zero"""
    spacing = np.asarray(spacing, float)
    diff = np.asarray(diff, float)
    if len(spacing) < 2 or len(spacing) != len(diff) or not np.all(np.isfinite(diff)):
        raise ValueError("transfer needs two or more finite points")
    gain, intercept = np.polyfit(spacing, diff, 1)
    if gain == 0:
        raise ValueError("flat transfer")
    return float(gain), float(-intercept / gain)


def settle_time(time, value, step_at, period, tolerance):
    """time after step_at until the running mean over one clock period stays within tolerance of its end value"""
    width = 64
    grid = np.arange(step_at, time[-1], period / width)
    wave = np.interp(grid, time, value)
    if len(wave) < 8 * width:
        raise ValueError("too little waveform after the step")
    mean = np.convolve(wave, np.ones(width) / width, mode="valid")
    last, before = mean[-2 * width:].mean(), mean[-4 * width:-2 * width].mean()
    if abs(last - before) > tolerance / 2:
        raise ValueError("not settled at the end of the segment")
    outside = np.nonzero(np.abs(mean - last) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    return float((outside[-1] + width) * period / width)


def run_case(corner, freq, swap, flops):
    segments = plan(freq, swap)
    stop = sum(s[2] for s in segments)
    period = 1.0 / freq
    tag = f"{freq / 1e9:.2f}ghz_swap{swap}"
    folder = bench.folder("qdet", corner, tag)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corners()[corner]["vdd"]
    half = 0.5 * GAIN_GUESS * (segments[0][1] - 90.0) * (1 if swap == 0 else -1)
    start_p, start_n = 0.47 * vdd + half, 0.47 * vdd - half
    wave = "avg.txt"
    text = DECK.format(pwl_i=square(freq, segments, spacing=False), pwl_q=square(freq, segments),
                       swap="{vdd}" if swap else "0", flops=4 * flops, start_p=start_p, start_n=start_n,
                       step=f"{STEP:.3g}", stop=f"{stop:.6e}", pstart=f"{segments[0][2]:.6e}", wave=wave)
    deck = folder / "deck.sp"
    deck.write_text(text)
    figures = spice.run(bench.compose(deck, corner, cells=CELLS), folder, "qdet")
    if "idd" not in figures:
        raise spice.SimError("supply current not measured")
    data = spice.read_wrdata(folder / wave, ["time", "v(avp)", "v(avn)"])
    time = data["time"]
    diff = data["v(avp)"] - data["v(avn)"]

    window = round(0.6e-9 / period) * period
    bounds = np.cumsum([0.0] + [s[2] for s in segments])
    points = []
    ripple = 0.0
    settle = None
    for k, (_, spacing, _) in enumerate(segments):
        end = bounds[k + 1]
        points.append((spacing, window_mean(time, diff, end - window, end)))
        ripple = max(ripple, window_ripple(time, diff, end - window, end))
        if k > 0 and abs(spacing - segments[k - 1][1] - COUNT_DEG) < 1e-9:
            piece = (time >= bounds[k]) & (time <= end)
            settle = settle_time(time[piece], diff[piece], bounds[k], period, SETTLE_MV * 1e-3)
    spacing, value = zip(*points)
    gain, cross = fit_line(spacing, value)
    return {"gain": gain * 1e3, "cross": cross, "points": [(s, v * 1e3) for s, v in points],
            "ripple_mv": ripple * 1e3, "settle_ns": None if settle is None else settle * 1e9,
            "power_uw": -figures["idd"] * vdd * 1e6, "cpu_s": figures["_cpu_s"]}


def flop_cap(corner):
    caps, cpu = [], 0.0
    for level in ("0", "{vdd}"):
        folder = bench.folder("qdet", corner, f"flop_{'high' if level != '0' else 'low'}")
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "deck.sp"
        deck.write_text(FLOP_DECK.format(level=level))
        figures = spice.run(bench.compose(deck, corner, cells=["qc_qdet"]), folder, "flop")
        if "cflop" not in figures:
            raise spice.SimError("flop capacitance not printed")
        caps.append(figures.pop("cflop"))
        cpu += figures["_cpu_s"]
    return float(np.mean(caps)), cpu


def input_cap(corner):
    caps, cpu = [], 0.0
    for level in ("0", "{vdd}"):
        folder = bench.folder("qdet", corner, f"cin_{'high' if level != '0' else 'low'}")
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "deck.sp"
        deck.write_text(CIN_DECK.format(level=level))
        figures = spice.run(bench.compose(deck, corner, cells=["qc_qdet"]), folder, "cin")
        if "cin" not in figures:
            raise spice.SimError("input capacitance not printed")
        caps.append(figures.pop("cin"))
        cpu += figures["_cpu_s"]
    return float(np.mean(caps)), cpu


def selftest():
    spacing = [80, 90, 100]
    diff = [(s - 91.0) * 7.7e-3 for s in spacing]
    gain, cross = fit_line(spacing, diff)
    assert abs(gain - 7.7e-3) < 1e-9 and abs(cross - 91.0) < 1e-9
    gain, cross = fit_line(spacing[::-1], diff[::-1])
    assert abs(gain - 7.7e-3) < 1e-9 and abs(cross - 91.0) < 1e-9
    gain, cross = fit_line(spacing, [-d for d in diff])
    assert gain < 0 and abs(cross - 91.0) < 1e-9
    for bad in ([1.0], [0.0, float("nan"), 1.0]):
        try:
            fit_line(spacing[:len(bad)], bad)
        except ValueError:
            continue
        raise AssertionError("garbled transfer accepted")

    period = 1 / 6.5e9
    time = np.arange(0, 6e-9, period / 200)
    tau = 0.5e-9
    value = 8e-3 * (1 - np.exp(-time / tau)) + 1e-3 * np.sign(np.sin(2 * np.pi * time / period))
    found = settle_time(time, value, 0.0, period, 0.5e-3)
    expect = tau * np.log(8 / 0.5)
    assert abs(found - expect) < 0.1e-9, (found, expect)
    try:
        settle_time(time, 80e-3 * time / time[-1], 0.0, period, 0.5e-3)
    except ValueError:
        pass
    else:
        raise AssertionError("a ramp settled")
    assert abs(window_ripple(time, value, 4e-9, 6e-9) - 2e-3) < 0.1e-3
    print("selftest passed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.env_corner())
    parser.add_argument("--selftest", action="store_true")
    args = parser.parse_args()
    if args.selftest:
        selftest()
        return 0
    flops, cpu = flop_cap(args.corner)
    gains, offsets, ripples, settles, powers = [], [], [], [], []
    for freq in (3.25e9, 4.0e9):
        cross = {}
        for swap in (0, 1):
            r = run_case(args.corner, freq, swap, flops)
            cpu += r["cpu_s"]
            print(f"# {freq / 1e9:.2f} GHz swap {swap}: " + ", ".join(f"{s:g} deg {v:.2f} mV" for s, v in r["points"])
                  + f", gain {r['gain']:.3f} mV/deg, crossing {r['cross']:.3f} deg, ripple {r['ripple_mv']:.2f} mV")
            if (r["gain"] > 0) != (swap == 0):
                raise spice.SimError(f"detector sign wrong at swap {swap}")
            gains.append(abs(r["gain"]))
            cross[swap] = r["cross"]
            ripples.append(r["ripple_mv"])
            powers.append(r["power_uw"])
            if r["settle_ns"] is not None:
                settles.append(r["settle_ns"])
        name = f"{freq / 1e9:.2f}".replace(".", "g")
        print(f"offset_swap0_{name}_deg = {cross[0] - 90:.4f}")
        print(f"offset_swap1_{name}_deg = {cross[1] - 90:.4f}")
        offsets.append((cross[0] + cross[1]) / 2 - 90.0)
    if not settles:
        raise spice.SimError("no settling step was run")
    cin, used = input_cap(args.corner)
    cpu += used
    print(f"gain_mv_per_deg = {min(gains):.4f}")
    print(f"offset_deg = {max(offsets, key=abs):.4f}")
    print(f"ripple_mv = {max(ripples):.4f}")
    print(f"ripple_deg = {max(ripples) / min(gains):.4f}")
    print(f"settle_ns = {max(settles):.4f}")
    print(f"input_cap_ff = {cin * 1e15:.4f}")
    print(f"flop_clock_cap_ff = {flops * 1e15:.4f}")
    print(f"power_uw = {max(powers):.3f}")
    print(f"cpu_min = {cpu / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
