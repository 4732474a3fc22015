import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
# the project's root ahead of benches/, whose scripts would shadow its packages (model)
sys.path.insert(0, str(HERE.parent))
from model import search  # noqa: E402
from qclk import bench, measure, spice  # noqa: E402
from qclk.pll import filter_values  # noqa: E402

LOCK_DECK = HERE / "spur.sp"
RING_DECK = HERE / "spur_ring.sp"
LOCK_CELLS = ["qc_bias", "qc_pfd", "qc_cp", "qc_lpf", "qc_vmon", "qc_cent"]
RING_CELLS = ["qc_vco", "qc_div2"]

F_REF = 250e6
PERIOD = 1 / F_REF
RATIO = 32
TARGET = RATIO * F_REF

# lock point: vctrl at least vpre_mid plus three sigma of qc_cent's input offset (17.0-17.3 mV sigma over
# 20 seeds in the cent bench), where a centred part sits for good; the ring's gain at a fixed frequency
# rises with vctrl, so the higher of that and the uncentred lock point is the worse
CENT_OFFSET = 0.052
STEP = 0.005
# the lock point within 2 % of the target: the gain there moves about 1 % for each % of frequency
FREQ_TOL = 0.02
RUNS = 4
# pump code 15, the largest: the pump's own charge errors grow with its current, and the other sources on
# vctrl (monitor, leakage, centring input) do not depend on it
CODE = 15
# the first band of the search runs with a period allowance for the slowest ring at any corner
FIRST_PERIOD = 400e-12
BAND_RATIO = 1.6

# lock runs: breakpoints around each reference edge, the release and the monitor's reset on the falling
# edge, tmax between them; each burst is (from, to, step) about its edge. ss_hot needs small steps until
# 150 ps after the rising edge, or the time step collapses there
TREF = 1e-9
TREL = 0.5e-9
TMAX = 200e-12
RISE = [(-15e-12, 100e-12, 2e-12), (100e-12, 150e-12, 4e-12)]
FALL = [(-10e-12, 40e-12, 2e-12)]
RELEASE = [(-10e-12, 60e-12, 2e-12)]
# a period window starts this long before a reference edge, where nothing switches
LEAD = 0.1e-9
CYCLES = 3
PSS_TOL = 0.03
# residual net charge per cycle after the offset, against the charge of one picosecond of pump current
RESIDUAL_PS = 0.05


def number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    return value


def kvco(f_minus, f_plus, v_minus, v_plus):
    """oscillator gain in Hz/V from two points either side of the lock point"""
    values = [number(x, name) for x, name in ((f_minus, "f_minus"), (f_plus, "f_plus"),
                                                       (v_minus, "v_minus"), (v_plus, "v_plus"))]
    f_minus, f_plus, v_minus, v_plus = values
    if v_plus <= v_minus:
        raise measure.MeasureError(f"the voltages {v_minus} and {v_plus} V must rise")
    if f_minus <= 0 or f_plus <= f_minus:
        raise measure.MeasureError(f"the ring must speed up with vctrl: {f_minus:.6g} then {f_plus:.6g} Hz")
    return (f_plus - f_minus) / (v_plus - v_minus)


def next_guess(points, target):
    """the input at which ln f meets ln target, through the last two (input, frequency) points"""
    if len(points) < 2:
        raise measure.MeasureError("two points are needed")
    (x0, f0), (x1, f1) = points[-2], points[-1]
    if x1 == x0 or f0 <= 0 or f1 <= 0 or f1 == f0:
        raise measure.MeasureError(f"no slope through {points[-2]} and {points[-1]}")
    return x1 + (math.log(target) - math.log(f1)) * (x1 - x0) / (math.log(f1) - math.log(f0))


def lock_axis(f_mid, f_high, target):
    """which input the lock point moves: vctrl with vcen at vpre_mid when the ring at vpre_mid plus the
    offset is still under the target (the uncentred lock point lies higher), else vcen with vctrl there"""
    f_mid, f_high, target = (number(x, n) for x, n in ((f_mid, "f_mid"), (f_high, "f_high"), (target, "target")))
    if f_high <= f_mid:
        raise measure.MeasureError(f"the ring must speed up with vctrl: {f_mid:.6g} then {f_high:.6g} Hz")
    return "vctrl" if f_high < target else "vcen"


def net_charge(t, vctrl, vz, start, stop, c1, c2):
    """charge gained by the filter's two capacitors from start to stop"""
    t = np.asarray(t, float)
    q = c2 * np.asarray(vctrl, float) + c1 * np.asarray(vz, float)
    _, ends = measure.segment(t, q, start, stop)
    return float(ends[-1] - ends[0])


def static_offset(charge, i_up, i_dn):
    """fb lag (s) that cancels a net charge per cycle, for a pump of these currents (positive: fb late)"""
    charge = number(charge, "charge")
    i_up, i_dn = abs(number(i_up, "i_up")), abs(number(i_dn, "i_dn"))
    if i_up <= 0 or i_dn <= 0:
        raise measure.MeasureError(f"pump currents {i_up} and {i_dn} A must not be zero")
    return -charge / (0.5 * (i_up + i_dn))


def windows(cycles, tref=TREF, period=PERIOD, lead=LEAD):
    return [(tref + k * period - lead, tref + (k + 1) * period - lead) for k in range(cycles)]


def burst(edge, parts):
    return [t for begin, end, step in parts for t in np.arange(edge + begin, edge + end, step)]


def breakpoints(stop, tref=TREF, period=PERIOD, trel=TREL):
    """a pwl with a corner at every step of the bursts around the release and each reference edge"""
    times = burst(trel, RELEASE)
    k = 0
    while tref + k * period + RISE[0][0] < stop:
        edge = tref + k * period
        times += burst(edge, RISE) + burst(edge + period / 2, FALL)
        k += 1
    times = sorted(t for t in set(np.round(times, 15)) if 0 < t < stop)
    corners = ["0 0"] + [f"{t:.6e} {1e-3 if i % 2 == 0 else 0:g}" for i, t in enumerate(times)]
    return "pwl(" + " ".join(corners) + ")"


def nodeset(log):
    """.nodeset lines from the initial transient solution that ngspice prints, a start for later
    operating points of the same deck"""
    _, mark, rest = log.partition("Initial Transient Solution")
    nodes = []
    for line in rest.splitlines()[5:] if mark else []:
        words = line.split()
        if len(words) != 2:
            break
        if "#" not in words[0]:
            nodes.append(f"v({words[0]})={float(words[1]):.6g}")
    if not nodes:
        raise spice.SimError("no initial transient solution in the presets run")
    return "\n".join(".nodeset " + " ".join(nodes[k:k + 8]) for k in range(0, len(nodes), 8))


def header_temp(text):
    m = re.search(r"(?m)^\.temp\s+(\S+)", text)
    if not m:
        raise spice.SimError("the header sets no temperature")
    return float(m.group(1))


class Ring:
    """ring-only runs at one corner and temperature, each point its own run"""

    def __init__(self, corner, temp, folder):
        self.corner, self.temp, self.folder = corner, temp, folder
        self.count, self.cpu, self.points = 0, 0.0, 0

    def __call__(self, band, vctrl, vcen, period):
        text = bench.set_params(RING_DECK.read_text(), band=int(band), vc0=f"{vctrl:.6f}",
                                vcen0=f"{vcen:.6f}", tper=f"{period:.4e}")
        self.count += 1
        figures = spice.run(bench.compose_text(text, self.corner, self.temp, cells=RING_CELLS),
                            self.folder / f"ring{self.count}", "ring")
        self.cpu += figures["_cpu_s"]
        self.points += figures["_points"]
        for name in ("f_ring", "vs_v", "cs_v"):
            if name not in figures:
                raise spice.SimError(f"the ring run printed no {name} (see {self.folder / f'ring{self.count}'})")
        f = figures["f_ring"]
        if not 0.5e9 < f < 50e9 or 1 / f > 1.12 * period:
            raise spice.SimError(f"ring at band {band}, {vctrl:.4f} V, vcen {vcen:.4f} V: {f:.5g} Hz")
        print(f"# ring band {band} vctrl {vctrl:.4f} V vcen {vcen:.4f} V: {f / 1e9:.5f} GHz")
        return dict(f=f, vs=figures["vs_v"], cs=figures["cs_v"])


def choose_band(ring, vmid):
    """the band the logic's search returns for the target at vpre_mid, and each band's frequency there"""
    seen = {}

    def frequency(band):
        if band not in seen:
            if not seen:
                period = FIRST_PERIOD
            else:
                near = min(seen, key=lambda b: abs(b - band))
                period = BAND_RATIO ** max(near - band, 0) / seen[near]
            seen[band] = ring(band, vmid, vmid, period)["f"]
        return seen[band]

    band, _ = search.band_search(lambda b: search.count(frequency(b), RATIO, F_REF))
    return band, seen


def lock_point(ring, band, f_mid, vmid):
    """lock point at the target, its gain and the ring's tail levels there; each step runs the point below
    the lock point first and the one above only once the pair's centre comes within the tolerance"""
    high = vmid + CENT_OFFSET
    f_high = ring(band, high, vmid, 1.1 / min(f_mid, TARGET))["f"]
    axis = lock_axis(f_mid, f_high, TARGET)
    # vctrl's relative gain over the offset, also the first guess of vcen's: the vcen copy is larger but sits lower
    gain = math.log(f_high / f_mid) / CENT_OFFSET
    if axis == "vctrl":
        points = [(vmid, f_mid), (high, f_high)]
        guess = next_guess(points, TARGET)
    else:
        points = [(vmid, f_high)]
        guess = vmid + math.log(TARGET / f_high) / gain
    for _ in range(RUNS):
        if not 0.05 < guess < 0.65:
            raise spice.SimError(f"band {band}: the search for {TARGET / 1e9:g} GHz left the supply, {axis} {guess:.3f} V")
        vctrl, vcen = (guess, vmid) if axis == "vctrl" else (high, guess)
        low_point = ring(band, vctrl - STEP, vcen, 1.1 / TARGET)
        centre = low_point["f"] * math.exp(gain * STEP)
        if abs(centre / TARGET - 1) <= FREQ_TOL:
            high_point = ring(band, vctrl + STEP, vcen, 1.1 / TARGET)
            centre = math.sqrt(low_point["f"] * high_point["f"])
            if abs(centre / TARGET - 1) <= FREQ_TOL:
                slope = kvco(low_point["f"], high_point["f"], vctrl - STEP, vctrl + STEP)
                tail = {key: 0.5 * (low_point[key] + high_point[key]) for key in ("vs", "cs")}
                return dict(axis=axis, vctrl=vctrl, vcen=vcen, f=centre, kvco=slope, f_high=f_high, **tail)
        points.append((guess, centre))
        guess = next_guess(points, TARGET)
    raise spice.SimError(f"band {band}: the ring did not come within {100 * FREQ_TOL:g} % of "
                         f"{TARGET / 1e9:g} GHz in {RUNS} steps")


class Lock:
    """pfd, pump, bias, filter, monitor and centring input at a fixed fb lag"""

    def __init__(self, corner, temp, folder):
        self.corner, self.temp, self.folder = corner, temp, folder
        self.cpu, self.points, self.nodeset = 0.0, 0, ""

    def _run(self, tag, **params):
        text = bench.set_params(LOCK_DECK.read_text(), code=CODE, **params)
        stop = float(params.get("tstop", 0))
        if stop:
            text = bench.set_source(text, "vbrk", breakpoints(stop))
        text = bench.compose_text(text, self.corner, self.temp, cells=LOCK_CELLS, extra=self.nodeset)
        figures = spice.run(text, self.folder / tag, "spur")
        self.cpu += figures["_cpu_s"]
        self.points += figures["_points"]
        for name in ("vpre_lo_v", "vpre_mid_v", "vpre_hi_v"):
            if name not in figures:
                raise spice.SimError(f"the lock run printed no {name} (see {self.folder / tag})")
        return figures

    def presets(self):
        """vpre_lo, vpre_mid and vpre_hi at the operating point"""
        figures = self._run("presets", probe=1)
        self.nodeset = nodeset((self.folder / "presets" / "spur.log").read_text(errors="replace"))
        return figures["vpre_lo_v"], figures["vpre_mid_v"], figures["vpre_hi_v"]

    def __call__(self, tag, point, spo, cycles):
        stop = windows(cycles)[-1][1] + 20e-12
        figures = self._run(tag, tspo=f"{spo:.6e}", tstop=f"{stop:.6e}", tmax=f"{TMAX:.3e}", tref=f"{TREF:.3e}",
                            trel=f"{TREL:.3e}", vc0=f"{point['vctrl']:.6f}", vcen0=f"{point['vcen']:.6f}",
                            vs0=f"{point['vs']:.6f}", cs0=f"{point['cs']:.6f}")
        for name in ("icp_up_a", "icp_dn_a"):
            if name not in figures:
                raise spice.SimError(f"the lock run printed no {name} (see {self.folder / tag})")
        names = ["time", "v(vctrl)", "v(xlpf.vz)", "v(up)", "v(dn)", "v(mlo)", "v(mhi)"]
        return figures, spice.read_wrdata(self.folder / tag / "spur.txt", names)


def cycle_figures(wave, cycles, c1, c2, vdd):
    """per window: net charge, first and second harmonic of vctrl, pump pulses and monitor flags"""
    t = wave["time"]
    rows = []
    for start, stop in windows(cycles):
        times, values = measure.segment(t, wave["v(vctrl)"], start, stop)
        inside = (t >= start) & (t <= stop)
        rows.append(dict(
            charge=net_charge(t, wave["v(vctrl)"], wave["v(xlpf.vz)"], start, stop, c1, c2),
            c1=measure.fourier(times, values, PERIOD, 1),
            c2=measure.fourier(times, values, PERIOD, 2),
            up=measure.edges(t[inside], wave["v(up)"][inside], vdd / 2, "rise", need=0).size,
            dn=measure.edges(t[inside], wave["v(dn)"][inside], vdd / 2, "rise", need=0).size,
            flags=float(max(np.max(wave["v(mlo)"][inside]), np.max(wave["v(mhi)"][inside]))),
        ))
    return rows


def zero_charge(other, last, key):
    """a harmonic of the lock run at zero net charge, along the straight line through it and another
    periodic cycle at a nearby lag, against their net charge; pump and filter are linear over such lags"""
    span = last["charge"] - other["charge"]
    if abs(span) < 1e-21:
        if abs(last["charge"]) < 1e-21:
            return last[key]
        raise measure.MeasureError("the two cycles give the same net charge")
    return last[key] - last["charge"] * (last[key] - other[key]) / span


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.env_corner(), choices=sorted(spice.corners()))
    parser.add_argument("--temp", type=float, help="junction temperature in C, for runs outside signoff")
    args = parser.parse_args()
    if args.temp is not None and os.environ.get("SIGNOFF_HEADER"):
        raise spice.SimError("--temp is for runs outside signoff, where signoff's own header must stand")
    corner = args.corner
    head = spice.header(corner, args.temp)
    temp = header_temp(head)
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", head).group(1))
    cscale = float(re.search(r"(?m)^\.param cscale=(\S+)", head).group(1))
    _, c1, c2 = filter_values()
    c1, c2 = c1 * cscale, c2 * cscale
    folder = bench.folder("spur", corner, "" if args.temp is None else f"t{temp:g}")
    print(f"# schematic, corner {corner} at {temp:g} C: pfd, pump with bias, filter, monitor and centring input "
          f"on transistors in lock at {TARGET / 1e9:g} GHz (n = {RATIO}), pump code {CODE}; ring gain from "
          f"ring-only runs of qc_vco into qc_div2")

    # presets, band the search gives at vpre_mid, lock point and ring gain
    lock = Lock(corner, args.temp, folder)
    ring = Ring(corner, args.temp, folder)
    vlo, vmid, vhi = lock.presets()
    band, mids = choose_band(ring, vmid)
    point = lock_point(ring, band, mids[band], vmid)
    if not vlo < point["vctrl"] < vhi:
        raise spice.SimError(f"lock point {point['vctrl']:.4f} V lies outside the monitor's window {vlo:.4f} to {vhi:.4f} V")
    print(f"# band {band} ({mids[band] / 1e9:.4f} GHz at vpre_mid {vmid:.4f} V), lock point by {point['axis']}: "
          f"vctrl {point['vctrl']:.4f} V, vcen {point['vcen']:.4f} V, {point['f'] / 1e9:.4f} GHz")

    # offset: a first cycle at no lag and one at the lag that its net charge and the pump's current ask for
    # give the slope; a second cycle at that lag, nearly periodic, gives the lag of the lock run
    figures, wave = lock("search0", point, 0.0, 1)
    first = cycle_figures(wave, 1, c1, c2, vdd)[0]
    guess = static_offset(first["charge"], figures["icp_up_a"], figures["icp_dn_a"])
    _, wave = lock("search1", point, guess, 2)
    second, settled = cycle_figures(wave, 2, c1, c2, vdd)
    slope = (second["charge"] - first["charge"]) / guess
    if slope <= 0:
        raise measure.MeasureError(f"net charge must grow with the fb lag: {first['charge']:.4g} C at 0 s, "
                                   f"{second['charge']:.4g} C at {guess:.4g} s")
    spo = guess - settled["charge"] / slope
    print(f"# offset search: {first['charge'] * 1e18:.2f} aC at 0 ps, {second['charge'] * 1e18:.2f} then "
          f"{settled['charge'] * 1e18:.2f} aC at {guess * 1e12:.4f} ps")
    figures, wave = lock("lock", point, spo, CYCLES)
    rows = cycle_figures(wave, CYCLES, c1, c2, vdd)
    icp = 0.5 * (abs(figures["icp_up_a"]) + abs(figures["icp_dn_a"]))
    last, before = rows[-1], rows[-2]

    for k, row in enumerate(rows):
        print(f"# cycle {k}: net charge {row['charge'] * 1e18:.2f} aC, a1 {abs(row['c1']) * 1e6:.3f} uV "
              f"({abs(zero_charge(settled, row, 'c1')) * 1e6:.3f} at zero charge), a2 {abs(row['c2']) * 1e6:.3f} uV, "
              f"up {row['up']}, dn {row['dn']}")
    if any(row["up"] != 1 or row["dn"] != 1 for row in rows):
        raise spice.SimError("the pfd did not give one up and one dn pulse in every reference cycle")
    if any(row["flags"] > 0.5 * vdd for row in rows):
        raise spice.SimError("the window monitor flagged vctrl outside its window")
    # the last two cycles, each moved to zero net charge, must agree
    a1, a1_before = (abs(zero_charge(settled, row, "c1")) for row in (last, before))
    change = abs(a1 / a1_before - 1)
    if change > PSS_TOL:
        raise spice.SimError(f"vctrl's ripple moved {100 * change:.2f} % in the last cycle, not yet periodic")
    if abs(last["charge"]) > RESIDUAL_PS * 1e-12 * icp:
        raise spice.SimError(f"net charge {last['charge'] * 1e18:.2f} aC a cycle left at the offset")

    a2 = abs(zero_charge(settled, last, "c2"))
    offset = spo - last["charge"] * (spo - guess) / (last["charge"] - settled["charge"])
    spur = measure.fm_sideband_dbc(point["kvco"], a1, F_REF)
    spur2 = measure.fm_sideband_dbc(point["kvco"], a2, 2 * F_REF)
    own = os.times()
    cpu = ring.cpu + lock.cpu + own.user + own.system

    print(f"band = {band}")
    print(f"pump_code = {CODE}")
    print(f"f_lock_ghz = {point['f'] / 1e9:.5f}")
    print(f"vctrl_lock_v = {point['vctrl']:.4f}")
    print(f"vcen_lock_v = {point['vcen']:.4f}")
    print(f"kvco_ghz_per_v = {point['kvco'] / 1e9:.4f}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"spo_ps = {offset * 1e12:.4f}")
    print(f"run_spo_ps = {spo * 1e12:.4f}")
    print(f"residual_charge_ac = {last['charge'] * 1e18:.3f}")
    print(f"ripple_change_pct = {100 * change:.3f}")
    print(f"a1_run_uv = {abs(last['c1']) * 1e6:.4f}")
    print(f"a1_uv = {a1 * 1e6:.4f}")
    print(f"a2_uv = {a2 * 1e6:.4f}")
    print(f"ref_spur2_dbc = {spur2:.2f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"ring_point_ms = {1e3 * ring.cpu / ring.points:.3f}")
    print(f"lock_point_ms = {1e3 * lock.cpu / lock.points:.3f}")
    print(f"cpu: {ring.count} ring runs {ring.cpu / 60:.3f} min, {ring.points} points; lock runs {lock.cpu / 60:.3f} min, "
          f"{lock.points} points")
    print(f"cpu_min = {cpu / 60:.3f}")


if __name__ == "__main__":
    main()
