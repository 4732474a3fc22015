import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
# the project's root ahead of benches/, whose scripts would shadow its packages (model)
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import cp  # noqa: E402
from qclk import bench, spice  # noqa: E402

TOP_CODE = 15
F_REF = 250e6
RATIOS = (26, 28, 30, 32)
# the band search counts fb over 64 reference cycles, so one count is 1/64 of the frequency
COUNT = 1 / 64
RING_DECK = HERE / "spur_ring.sp"
RING_CELLS = ["qc_vco", "qc_div2"]
# period allowance of the first point, band 0 at the window's bottom, inside the ring deck's 12 % for the
# slowest of them (582 ps at ss_hot and -40 C)
FIRST_PERIOD = 600e-12
# 0.8 ns and a period to settle read the period within 0.1 % of a run of 2.5 to 8 ns (band 0's bottom and
# band 7's ends at ss_hot and -40 C, band 7's top at ff_cold and 125 C), and a hundred steps a period, as in
# the vco bench's ring deck
RING_SETTLE = 0.8e-9
RING_STEPS = 100


def window(corner, folder, temp=None):
    """usable vctrl window and the presets, from the pump at its largest code"""
    text = bench.compose(HERE / "bands.sp", corner, temp)
    figures = spice.run(text, folder, "match")
    up = spice.read_wrdata(folder / "up.txt", ["v-sweep", "iup"])
    dn = spice.read_wrdata(folder / "dn.txt", ["v-sweep", "idn"])
    low, high, _ = cp.match_window(up["v-sweep"], up["iup"], dn["idn"])
    for name in ("vpre_lo_v", "vpre_mid_v", "vpre_hi_v"):
        if name not in figures:
            raise spice.SimError(f"the match deck printed no {name}")
    vpre_lo, vpre_mid, vpre_hi = figures["vpre_lo_v"], figures["vpre_mid_v"], figures["vpre_hi_v"]
    if not vpre_lo < vpre_mid < vpre_hi:
        raise spice.SimError(f"presets out of order: {vpre_lo}, {vpre_mid}, {vpre_hi} V")

    # the monitor flags lock lost outside vpre_lo to vpre_hi, so the window ends there at the latest
    low, high = max(low, vpre_lo), min(high, vpre_hi)
    if not low < vpre_mid < high:
        raise spice.SimError(f"vpre_mid {vpre_mid:.3f} V lies outside the window {low:.3f} to {high:.3f} V")
    return dict(low=low, high=high, mid=vpre_mid, vpre_lo=vpre_lo, vpre_hi=vpre_hi, cpu=figures["_cpu_s"])


def ring_point(folder, corner, band, vctrl, vcen, period, step):
    """ring frequency of one band at one vctrl with vcen held, from a run sized for a period up to this one"""
    text = bench.set_params(RING_DECK.read_text(), band=int(band), vc0=f"{vctrl:.6f}", vcen0=f"{vcen:.6f}",
                            tper=f"{period:.4e}", tsettle=f"{RING_SETTLE:.4e}", tstep=f"{step:.4e}")
    figures = spice.run(bench.compose_text(text, corner, cells=RING_CELLS), folder, "ring")
    if "f_ring" not in figures:
        raise spice.SimError(f"the ring run printed no f_ring (see {folder})")
    f = figures["f_ring"]
    if not 0.5e9 < f < 50e9 or 1 / f > 1.12 * period:
        raise spice.SimError(f"ring at band {band} and {vctrl:.4f} V: {f:.5g} Hz, sized for {period * 1e12:.0f} ps")
    return f, figures["_cpu_s"], figures["_points"]


def window_points(folder, corner, volts, vcen):
    """every band's ring frequency at the window's ends and at vpre_mid, each run's step set from a slower point:
    the band below at the same voltage, or for band 0 its point below; from band 2 on the run is as long as the
    last step between bands predicts, because that step grows with the band"""
    freqs, cpu, points = {}, 0.0, 0
    names = list(volts)
    for band in range(8):
        for index, name in enumerate(names):
            if band:
                slower = 1 / freqs[(band - 1, name)]
            elif index:
                slower = 1 / freqs[(0, names[index - 1])]
            else:
                slower = FIRST_PERIOD
            period = slower * freqs[(band - 2, name)] / freqs[(band - 1, name)] if band >= 2 else slower
            freqs[(band, name)], used, rows = ring_point(Path(folder) / f"b{band}_{name}", corner, band, volts[name],
                                                          vcen, period, slower / RING_STEPS)
            cpu += used
            points += rows
    return freqs, cpu, points


def switch_points(mid):
    """targets at which the search turns from one band to the next: midway between their counts at vpre_mid"""
    mid = np.asarray(mid, float)
    if mid.ndim != 1 or mid.size < 2 or not np.all(np.isfinite(mid)) or np.any(mid <= 0):
        raise ValueError("band frequencies at vpre_mid must be positive, finite and at least two")
    if np.any(np.diff(mid) <= 0):
        raise ValueError("band frequencies at vpre_mid must rise with the band")
    return 0.5 * (mid[:-1] + mid[1:])


def pair_margins(low, mid, high, count=COUNT):
    """for each adjacent pair, in % of the target: how near the lock point comes to the lower band's top end
    and to the upper band's bottom end, with the choice off by one count either way"""
    low, high = np.asarray(low, float), np.asarray(high, float)
    switch = switch_points(mid)
    if low.shape != high.shape or low.size != switch.size + 1:
        raise ValueError("each band needs a window bottom and top")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))) or np.any(high <= low) or np.any(low <= 0):
        raise ValueError("each band's window bottom must be positive and below its top")
    top = 100 * (high[:-1] / (switch * (1 + count)) - 1)
    bottom = 100 * (1 - low[1:] / (switch * (1 - count)))
    return switch, top, bottom


def choices(mid, target, count=COUNT):
    """bands the search may return for a target: the nearest at vpre_mid, and the next one within a count"""
    switch = switch_points(mid)
    lower = np.concatenate([[0.0], switch * (1 - count)])
    upper = np.concatenate([switch * (1 + count), [np.inf]])
    return [b for b in range(len(lower)) if lower[b] <= target <= upper[b]]


def target_margin(low, mid, high, target, count=COUNT):
    """worst distance, in % of the target, from the lock point to an end of the window of the chosen band"""
    worst = None
    for b in choices(mid, target, count):
        margin = 100 * min(high[b] / target - 1, 1 - low[b] / target)
        if worst is None or margin < worst[0]:
            worst = (margin, b)
    return worst


def margins(low, mid, high, span=(RATIOS[0] * F_REF, RATIOS[-1] * F_REF), count=COUNT):
    """pair margins, and for every band the search may give a target in span, how near those targets come
    to its window ends; the least of these is set at a switch point (pair) or at an end of span (pair -1)"""
    switch, top, bottom = pair_margins(low, mid, high, count)
    lower = np.concatenate([[0.0], switch * (1 - count)])
    upper = np.concatenate([switch * (1 + count), [np.inf]])
    ends = []
    for b in range(switch.size + 1):
        f_low, f_high = max(lower[b], span[0]), min(upper[b], span[1])
        if f_low > f_high:
            continue
        pair_high = b if f_high == upper[b] else -1
        pair_low = b - 1 if f_low == lower[b] else -1
        ends.append((100 * (high[b] / f_high - 1), b, f_high, pair_high))
        ends.append((100 * (1 - low[b] / f_low), b, f_low, pair_low))
    used = sorted({e[3] for e in ends if e[3] >= 0})
    return dict(switch=switch, top=top, bottom=bottom, pairs=np.minimum(top, bottom), used=used,
                least=min(ends), ends=ends)


def main():
    corner = bench.corner_arg()
    folder = bench.folder("bands", corner)
    temp = spice.header(corner).split(".temp ")[1].split()[0]

    w = window(corner, folder / "match")
    low_mv, mid_mv, high_mv = int(np.ceil(w["low"] * 1e3)), int(round(w["mid"] * 1e3)), int(np.floor(w["high"] * 1e3))

    # every band at both ends of the window and at vpre_mid, where the search counts; vcen at vpre_mid
    volts = {"low": low_mv / 1e3, "mid": mid_mv / 1e3, "high": high_mv / 1e3}
    freqs, cpu, points = window_points(folder / "ring", corner, volts, w["mid"])
    low = np.array([freqs[(b, "low")] for b in range(8)])
    mid = np.array([freqs[(b, "mid")] for b in range(8)])
    high = np.array([freqs[(b, "high")] for b in range(8)])
    overlaps = 100 * (high[:-1] - low[1:]) / low[1:]
    spans = 100 * (high / low - 1)
    m = margins(low, mid, high)

    print(f"window {w['low']:.3f} to {w['high']:.3f} V: pump match at code {TOP_CODE} within 10 % inside the monitor's "
          f"presets {w['vpre_lo']:.3f} and {w['vpre_hi']:.3f} V; ring into its divider, schematic, {corner} at {temp} C, "
          f"each point its own run")
    for b in range(8):
        print(f"band {b}: {low[b] / 1e9:.3f}, {mid[b] / 1e9:.3f}, {high[b] / 1e9:.3f} GHz ring at "
              f"{low_mv}, {mid_mv}, {high_mv} mV, span {spans[b]:.1f} %")
    for b in range(7):
        print(f"bands {b}/{b + 1}: switch at {m['switch'][b] / 1e9:.3f} GHz, lock point {m['top'][b]:.2f} % under "
              f"band {b}'s top, {m['bottom'][b]:.2f} % over band {b + 1}'s bottom, one count taken off"
              + (", among the targets" if b in m["used"] else ""))
    margin, band, at, pair = m["least"]
    where = "an end of the targets" if pair < 0 else f"the switch point of bands {pair} and {pair + 1}"
    print(f"least margin {margin:.2f} %: band {band} for {at / 1e9:.3f} GHz, at {where}")

    print(f"window_lo_v = {w['low']:.4f}")
    print(f"window_hi_v = {w['high']:.4f}")
    print(f"vpre_mid_v = {w['mid']:.4f}")
    for b in range(8):
        print(f"f_b{b}_lo_ghz = {low[b] / 1e9:.5f}")
        print(f"f_b{b}_mid_ghz = {mid[b] / 1e9:.5f}")
        print(f"f_b{b}_hi_ghz = {high[b] / 1e9:.5f}")
    for b in range(8):
        print(f"band{b}_span_pct = {spans[b]:.2f}")
    for b in range(7):
        print(f"switch_b{b}_ghz = {m['switch'][b] / 1e9:.5f}")
        print(f"margin_b{b}_pct = {m['pairs'][b]:.2f}")
    print(f"margin_min_pct = {margin:.2f}")
    print(f"margin_band = {band}")
    print(f"margin_at_ghz = {at / 1e9:.4f}")
    print(f"margin_pair = {pair}")
    for n in RATIOS:
        worst, band = target_margin(low, mid, high, n * F_REF)
        print(f"n{n}_band = {band}")
        print(f"n{n}_margin_pct = {worst:.2f}")
    print(f"span_min_pct = {spans.min():.2f}")
    print(f"iq_min_ghz = {low[0] / 2e9:.4f}")
    print(f"iq_max_ghz = {high[7] / 2e9:.4f}")
    print(f"overlap_min_pct = {overlaps.min():.2f}")
    own = os.times()
    print(f"cpu: pump match {w['cpu'] / 60:.2f} min, ring {cpu / 60:.2f} min, {points} points, script {(own.user + own.system) / 60:.2f} min")
    print(f"cpu_min = {(cpu + w['cpu'] + own.user + own.system) / 60:.2f}")


if __name__ == "__main__":
    main()
