import argparse
import os
from concurrent.futures import ProcessPoolExecutor, as_completed
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.append(str(Path(__file__).resolve().parent))
from qclk import bench, measure, plotdata, spice  # noqa: E402
from model.quad import calibrate  # noqa: E402

HERE = Path(__file__).resolve().parent
SIGMA = 0.010
CELLS = ["qc_div2", "qc_mixer", "qc_obuf", "qc_qdet", "qc_comp"]
INSTANCES = {"xdiv": "qc_div2", "xmixi": "qc_mixer", "xmixq": "qc_mixer", "xbufi": "qc_obuf",
             "xbufq": "qc_obuf", "xdet": "qc_qdet", "xcomp": "qc_comp"}
CI_SEEDS = {"tt": {26: 1, 32: 2}, "ss_hot": {26: 3, 32: 4}, "ff_cold": {26: 5, 32: 6}}
F_REF = 250e6
EDGE = 10e-12
RESET = 0.21e-9
SOURCE_DELAY = 100e-12
# largest time step: 1.5 ps at n = 26 moved the spacing under 0.05 deg from 1 ps at every corner (0.045 at
# ss_hot); at n = 32 it moved 0.10 deg at ff_cold, and 1.25 ps moved n = 26 0.08 deg there
TMAX = {26: 1.5e-12, 32: 1e-12}

# the reference edge that clocks the comparator sits where the pfd holds it in lock, a /m
# clock-to-output after a rising edge of i at the /2
DECISION_PHASE = 50e-12
START_PERIODS = 3
RETIME_PERIODS = 1
# a settling run is 3 periods with or without a new code, its first retiming the code: after a code step
# the third period's fixed point is 0.035 mV and its spacing 0.002 deg from a fourth's (tt, seed 1), while
# the second period's is up to 1.95 mV from the third's (ss_hot, seed 4), so no period is spare
SETTLE_PERIODS = 3
QUICK_LEAD = 0.08e-9
# a decision run stops when the comparator has resolved (56-122 ps after its edge), else at the tail
QUICK_TAIL = 0.2e-9
DECIDED = r"v\(xcomp\.o[pn]i\)"
SLOW_TAIL = 0.8e-9
SETTLED_V = 0.3e-3
LOADING_STEP = 0.03
# the model answers a decision whose predicted margin to the comparator's trip is this far beyond what
# is not known of it: about one count of detector output, and the trip from the offset code's step
FAR_V = 3e-3
TRIP_START = 0.6
OS_STEP_SPREAD = 0.12
PRIOR_COUNT_V = 9.5e-3
OS_STEP_V = {"tt": 5.70e-3, "ss_hot": 5.62e-3, "ff_cold": 6.44e-3}
SETTLE_TRIES = 3
HYSTERESIS = 1
TRACK_JUDGED = 4
START_BAND = {"tt": {26: 4, 32: 5}, "ss_hot": {26: 6, 32: 7}, "ff_cold": {26: 2, 32: 3}}
RAMP_END = 5e-9
RAMP_SETTLED = 1.5e-9
RAMP_DUTY_CYCLES = 3
RAMP_CYCLES = 10
AVERAGERS = {"p": ("xdet.mp", "xdet.kp", "avp"), "n": ("xdet.mn", "xdet.kn", "avn")}
WAVES = ["v(in_i)", "v(ck_i)", "v(ck_q)", "v(xdet.xp)", "v(xdet.xn)", "v(xdet.mp)", "v(xdet.mn)", "v(xdet.kp)",
         "v(xdet.kn)", "v(avp)", "v(avn)", "v(ref)", "v(dec)"]


class QuadError(RuntimeError):
    pass


def window_mean(t, v, start, stop):
    """time average of v over [start, stop], trapezoidal"""
    try:
        times, values = measure.segment(t, v, start, stop)
    except measure.MeasureError as error:
        raise QuadError(str(error)) from None
    return float(np.trapezoid(values, times) / (stop - start))


def spacing_errors(t, vi, vq, level, period, start):
    """rising and falling spacing of q after i, less 90 degrees, averaged over the edges after start"""
    errors = {}
    for kind in ("rise", "fall"):
        i = measure.edges(t, vi, level, kind)
        q = measure.edges(t, vq, level, kind)
        i = i[(i > start) & (i < t[-1] - 0.5 * period)]
        if i.size < 1:
            raise QuadError(f"no {kind} edge of i after {start:.4g} s")
        errors[kind] = measure.spacing_deg(i, q, period) - 90.0
    return errors


class ClockPath:
    """one seed's divider, mixers, buffers, detector and comparator, run from checkpoints"""

    def __init__(self, corner, seed, n, band, vctrl, duty, folder, temp=None):
        self.corner = corner
        self.seed = seed
        self.n = n
        self.band = band
        self.vctrl = vctrl
        self.duty = duty
        self.folder = Path(folder)
        self.temp = temp
        self.vdd = spice.corners()[corner]["vdd"] if not os.environ.get("SIGNOFF_HEADER") else header_vdd()
        self.ring = 1.0 / (n * F_REF)
        self.period = 2 * self.ring
        self.cpu = 0.0
        self.points = 0
        self.runs = 0
        self.time = 0.0
        self.settled = {}
        self.log = []
        self.costs = []
        copies, names = [], {}
        for k, (instance, cell) in enumerate(INSTANCES.items()):
            name, text = spice.mismatch_flat(cell, 1000 * seed + k, SIGMA, name=f"mc_{seed}_{instance}")
            copies.append(text)
            names[instance] = name
        self.copies = "\n".join(copies)
        self.names = names
        self.k = None
        self.os_zero = None
        self.near = 0
        self.far = 0
        self.corner_name = corner
        self.os_step = OS_STEP_V.get(corner, 5.7e-3)
        self.offset = None
        self.fits = {0: [], 1: []}
        self.spacing = {}
        self.decisions = {}
        self.sampled = []

    def deck(self, length, controls, state=None, tdec=None):
        text = (HERE / "quad.sp").read_text()
        shift = self.time % self.ring
        values = dict(ring=f"{self.ring:.6e}", duty=f"{self.duty:.5f}", edge=f"{EDGE:.4e}", trst=f"{RESET:.4e}",
                      band=self.band, vc=f"{self.vctrl:.4f}", tstop=f"{length:.6e}",
                      tmax=f"{TMAX.get(self.n, min(TMAX.values())):.3e}",
                      tdec=f"{(tdec if tdec is not None else 1.0):.6e}", decide=int(tdec is not None), **controls)
        text = bench.set_params(text, **values)
        text = text.replace("pulse(0 {vdd} 100p {edge}", f"pulse(0 {{vdd}} {SOURCE_DELAY - shift:.6e} {{edge}}")
        if state is not None:
            text = bench.set_source(text, "Vrst", "dc {vdd}")
            ics = [f"v({node})={value:.9g}" for node, value in state.items()]
            text = re.sub(r"(?m)^\.ic .*$", "\n".join(".ic " + " ".join(ics[i:i + 8]) for i in range(0, len(ics), 8)),
                          text)
        for instance, name in self.names.items():
            text, count = re.subn(rf"(?m)^({instance} .* ){INSTANCES[instance]}$", rf"\g<1>{name}", text)
            if count != 1:
                raise QuadError(f"no instance {instance} in the quad deck")
        return text

    def run(self, tag, length, controls, state=None, tdec=None):
        text = bench.compose_text(self.deck(length, controls, state, tdec), self.corner, self.temp, extra=self.copies)
        folder = self.folder / f"r{self.runs:03d}_{tag}"
        self.runs += 1
        cpu = spice.run(text, folder, "quad", stop=None if tdec is None else DECIDED)["_cpu_s"]
        wave = spice.read_wrdata(folder / "wave.txt", WAVES)
        points = wave["time"].size
        self.cpu += cpu
        self.points += points
        self.costs.append((tag, points, cpu))
        end = final_state(folder / "state.txt") if tdec is None else None
        wave["time"] = wave["time"] + self.time
        self.time += length
        return wave, end

    def figures(self, wave, periods=2):
        """spacing, duty and the averagers against their own drive over the last whole periods"""
        t = wave["time"]
        stop = t[-1]
        start = stop - periods * self.period
        level = self.vdd / 2
        out = spacing_errors(t, wave["v(ck_i)"], wave["v(ck_q)"], level, self.period, t[0] + 0.5 * self.period)
        for name in ("xdet.xp", "xdet.xn", "avp", "avn"):
            out[name] = window_mean(t, wave[f"v({name})"], start, stop)
        out["drive"] = out["xdet.xp"] - out["xdet.xn"]
        out["held"] = out["avp"] - out["avn"]
        return out


    def mean_levels(self, wave, start, stop):
        return {node: window_mean(wave["time"], wave[f"v({node})"], start, stop)
                for node in ("xdet.xp", "xdet.xn", "xdet.mp", "xdet.mn", "avp", "avn")}

    def start(self, k=None):
        """the path from reset at code 8 in the normal polarity, the averagers near mid supply"""
        controls = dict(di=8, swap=0, az=0, os=8, icp=f"{0.45 * self.vdd:.4f}", icn=f"{0.5 * self.vdd:.4f}")
        wave, end = self.run("start", START_PERIODS * self.period, controls)
        level = self.vdd / 2
        rise = measure.edges(wave["time"], wave["v(in_i)"], level, "rise")
        self.in_rise = float(rise[-1])
        self.state = end
        self.levels = self.mean_levels(wave, wave["time"][-1] - self.period, wave["time"][-1])
        lead = (self.in_rise + DECISION_PHASE - self.time) % self.period
        if lead > QUICK_LEAD:
            # a short run moves every later checkpoint to a fixed lead before the decision phase
            wave, self.state = self.run("align", lead - QUICK_LEAD, dict(di=8, swap=0, az=0, os=8), state=self.state)
        else:
            wave, self.state = self.run("align", lead - QUICK_LEAD + self.period, dict(di=8, swap=0, az=0, os=8),
                                        state=self.state)
        self.lead = QUICK_LEAD
        if k is None:
            self.loading()
        else:
            self.k = dict(k)
            self.fits[0].append((8, {side: self.fixed_point(side, self.levels) for side in "pn"}))

    def loading(self):
        """each gate's mean output against its averager's first node, from two levels, and the level
        where the two agree at code 8"""
        points = []
        for step in (0.0, LOADING_STEP):
            state = dict(self.state)
            for side, nodes in AVERAGERS.items():
                for node in nodes:
                    state[node] = self.levels[f"xdet.m{side}"] + step
            saved = self.time
            wave, _ = self.run("load", 2 * self.period, dict(di=8, swap=0, az=0, os=8), state=state)
            self.time = saved
            stop = wave["time"][-1]
            points.append(self.mean_levels(wave, stop - self.period, stop))
        self.k, fixed = {}, {}
        for side in "pn":
            drive = points[1][f"xdet.x{side}"] - points[0][f"xdet.x{side}"]
            held = points[1][f"xdet.m{side}"] - points[0][f"xdet.m{side}"]
            self.k[side] = drive / held
            if not 0.0 < self.k[side] < 0.8:
                raise QuadError(f"gate loading slope {self.k[side]:.3f} on side {side} is out of reason")
            fixed[side] = self.fixed_point(side, points[0])
        self.fits[0].append((8, fixed))
        self.log.append(f"loading slope k_p {self.k['p']:.3f} k_n {self.k['n']:.3f}")

    def fixed_point(self, side, levels):
        """averager level at which the gate's mean output equals it"""
        k = self.k[side]
        return (levels[f"xdet.x{side}"] - k * levels[f"xdet.m{side}"]) / (1 - k)

    def shifted(self, state, targets, means):
        """the state with each averager node moved by a constant, so its ripple is kept"""
        out = dict(state)
        for side, nodes in AVERAGERS.items():
            for node in nodes:
                out[node] = state[node] + targets[side] - means[node]
        return out

    def guess(self, code, swap):
        """settled averager levels expected at a code, and how far they may be off, from the states
        settled so far; before two codes are settled a count moves each side by half the prior"""
        own = self.fits[swap]
        other = self.fits[1 - swap]
        sign = -1.0 if swap == 0 else 1.0
        if len(own) >= 2:
            codes = np.array([c for c, _ in own], float)
            value = {side: float(np.polyval(np.polyfit(codes, [v[side] for _, v in own], 1), code)) for side in "pn"}
            return value, 2e-3
        if own:
            c0, v0 = own[-1]
            step = sign * PRIOR_COUNT_V / 2 * (code - c0)
            return {"p": v0["p"] + step, "n": v0["n"] - step}, 2e-3 + 0.4 * abs(2 * step)
        if other:
            mirror, spread = self.guess(code, 1 - swap)
            return {"p": mirror["n"], "n": mirror["p"]}, spread + 4e-3
        raise QuadError("no settled state to start from")

    def settle(self, code, swap):
        """runs the path at a code and polarity until the ripple has built, then moves the averagers to
        the levels where each gate's mean output equals its averager's, the settled state"""
        key = (code, swap)
        if key in self.settled:
            return self.settled[key]
        periods = SETTLE_PERIODS
        guess, _ = self.guess(code, swap)
        state = dict(self.state)
        for side, nodes in AVERAGERS.items():
            for node in nodes:
                state[node] = guess[side]
        wave, end = self.run(f"c{code}s{swap}", periods * self.period, dict(di=code, swap=swap, az=0, os=8),
                             state=state)
        stop = wave["time"][-1]
        spans = [(stop - (j + 1) * self.period, stop - j * self.period) for j in range(periods - RETIME_PERIODS)]
        levels = [self.mean_levels(wave, *span) for span in spans]
        last = levels[0]
        targets = {side: self.fixed_point(side, last) for side in "pn"}
        means = {node: window_mean(wave["time"], wave[f"v({node})"], *spans[0])
                 for nodes in AVERAGERS.values() for node in nodes}
        errors = spacing_errors(wave["time"], wave["v(ck_i)"], wave["v(ck_q)"], self.vdd / 2, self.period,
                                stop - (periods - RETIME_PERIODS) * self.period)
        entry = {"state": self.shifted(end, targets, means), "time": self.time, "targets": targets,
                 "moved": max(abs(targets[s] - last[f"xdet.m{s}"]) for s in "pn"), **errors}
        self.settled[key] = entry
        if self.fits[swap] and self.fits[swap][0][0] == code and len(self.fits[swap]) == 1 and code == 8 and swap == 0:
            self.fits[swap] = []
        self.fits[swap].append((code, targets))
        self.spacing[code] = errors
        self.state = end
        return entry

    def zeroed(self, os_zero):
        """after the offset search the trip at os_zero is within about half a step of zero"""
        self.os_zero = os_zero
        self.offset = [-TRIP_START * self.os_step, TRIP_START * self.os_step]

    def trip(self, os):
        """range of the comparator's trip at an offset code, from the decisions taken so far"""
        if self.os_zero is None:
            return -np.inf, np.inf
        moved = (os - self.os_zero) * self.os_step
        spread = OS_STEP_SPREAD * abs(moved)
        return self.offset[0] + moved - spread, self.offset[1] + moved + spread

    def bound(self, os, level, dec):
        """a transistor decision puts the trip below or above the level the comparator saw"""
        if self.os_zero is None:
            return
        moved = (os - self.os_zero) * self.os_step
        spread = OS_STEP_SPREAD * abs(moved)
        if dec:
            self.offset[1] = max(self.offset[0], min(self.offset[1], level - moved + spread))
        else:
            self.offset[0] = min(self.offset[1], max(self.offset[0], level - moved - spread))

    def decide(self, code, swap, az, os):
        """the transistor comparator's decision at a reference edge, from the settled state"""
        key = (code, swap, az, os)
        if key in self.decisions:
            return self.decisions[key]
        if not az:
            if (code, swap) in self.settled:
                levels, spread = self.settled[(code, swap)]["targets"], 0.0
            else:
                levels, spread = self.guess(code, swap)
            level = levels["p"] - levels["n"]
            low, high = self.trip(os)
            if level - spread - high > FAR_V:
                dec = 1
            elif low - level - spread > FAR_V:
                dec = 0
            else:
                dec = None
            if dec is not None:
                self.decisions[key] = dec
                self.far += 1
                self.log.append(f"decision code {code} swap {swap} os {os}: dec {dec} by the model, detector "
                                f"{level * 1e3:+.1f} +- {spread * 1e3:.1f} mV, trip {low * 1e3:+.1f} to "
                                f"{high * 1e3:+.1f} mV")
                return dec
        self.near += 1
        entry = self.settle(code, swap)
        for tail in (QUICK_TAIL, SLOW_TAIL):
            saved = self.time
            self.time = entry["time"]
            wave, _ = self.run(f"d{code}s{swap}a{az}o{os}", self.lead + tail, dict(di=code, swap=swap, az=az, os=os),
                               state=entry["state"], tdec=self.lead)
            self.time = saved
            ref = measure.edges(wave["time"], wave["v(ref)"], self.vdd / 2, "rise")
            if ref.size != 1:
                raise QuadError(f"{ref.size} comparator clock edges in a decision run")
            level = wave["v(dec)"][-1] / self.vdd
            if not 0.1 < level < 0.9:
                break
        else:
            raise QuadError(f"the comparator left dec at {level:.2f} of the supply {SLOW_TAIL * 1e9:.1f} ns after "
                            f"its edge, undecided")
        at = float(np.interp(ref[0], wave["time"], wave["v(avp)"] - wave["v(avn)"]))
        dec = int(level > 0.5)
        if not az:
            self.bound(os, at, dec)
            self.sampled.append((swap, at - (entry["targets"]["p"] - entry["targets"]["n"])))
        self.decisions[key] = dec
        self.log.append(f"decision code {code} swap {swap} az {az} os {os}: dec {dec}, avp-avn {at * 1e3:+.3f} mV, "
                        f"settled {1e3 * (entry['targets']['p'] - entry['targets']['n']):+.3f} mV")
        return dec


def header_vdd():
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    m = re.search(r"(?m)^\.param vdd=([-+0-9.eE]+)", text)
    if not m:
        raise QuadError("the signoff header gives no vdd")
    return float(m.group(1))


def final_state(path):
    """node voltages at the end of a run, internal device nodes left to the operating point"""
    path = Path(path)
    if not path.exists():
        raise QuadError(f"no state file {path}")
    head = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(head) or data.shape[0] < 2:
        raise QuadError(f"state file {path} is garbled")
    return {name: float(value) for name, value in zip(head[1:], data[-1, 1:]) if "#" not in name and name != "time"}


def ring_curve(corner, temp, band, seed, folder):
    """frequency and duty at ck against vctrl of this seed's ring into its /2, over a slow vctrl ramp"""
    text = bench.set_params((HERE / "mixer_ring.sp").read_text(), band=band, tend=f"{RAMP_END:.4e}")
    copies = []
    for instance, cell, k in (("xvco", "qc_vco", 7), ("xdiv", "qc_div2", 0)):
        name, netlist = spice.mismatch_flat(cell, 1000 * seed + k, SIGMA, name=f"mc_{seed}_{instance}")
        text, count = re.subn(rf"(?m)^({instance} .* ){cell}$", rf"\g<1>{name}", text)
        if count != 1:
            raise QuadError(f"no instance {instance} in the ring deck")
        copies.append(netlist)
    folder = Path(folder) / f"ring_b{band}"
    result = spice.run(bench.compose_text(text, corner, temp, extra="\n".join(copies)), folder, "ring")
    wave = spice.read_wrdata(folder / "wave.txt", ["v(ck)", "v(vctrl)"])
    vctrl, freq, duty = ring_cycles(wave["time"], wave["v(ck)"], wave["v(vctrl)"], RAMP_SETTLED)
    if freq.size < RAMP_CYCLES:
        raise QuadError(f"ring did not run in band {band}")
    return vctrl, freq, duty, result["_cpu_s"]


def ring_cycles(time, ck, vctrl, after):
    """control voltage, frequency and duty (%) of each whole ring cycle that starts after a time"""
    level = float(np.max(ck) + np.min(ck)) / 2
    rise = measure.edges(time, ck, level, "rise")
    fall = measure.edges(time, ck, level, "fall")
    rise = rise[rise > after]
    if rise.size < 2:
        raise QuadError("fewer than two ring cycles")
    start, stop = rise[:-1], rise[1:]
    after_fall = np.searchsorted(fall, start)
    keep = after_fall < fall.size
    start, stop = start[keep], stop[keep]
    high = fall[after_fall[keep]] - start
    if np.any(high >= stop - start):
        raise QuadError("a ring cycle has no falling edge")
    return np.interp(start, time, vctrl), 1 / (stop - start), 100 * high / (stop - start)


def ring_point(corner, temp, target, seed, folder, band):
    """band and vctrl at which this seed's ring runs at the target nearest the window middle, and its duty"""
    cpu, tried = 0.0, {}
    for _ in range(8):
        if band not in tried:
            tried[band] = ring_curve(corner, temp, band, seed, folder)
            cpu += tried[band][3]
        vctrl, freq, duty, _ = tried[band]
        if target < freq.min() and band > 0:
            band -= 1
        elif target > freq.max() and band < 7:
            band += 1
        else:
            break
    vctrl, freq, duty, _ = tried[band]
    if not freq.min() <= target <= freq.max():
        raise QuadError(f"no band of seed {seed}'s ring runs at {target / 1e9:.3f} GHz")
    near = np.argsort(np.abs(freq - target))[:RAMP_DUTY_CYCLES]
    return band, float(np.interp(target, freq, vctrl)), float(np.mean(duty[near])), cpu


def detector_zero(fits, spacing):
    """spacing error at the flops where the detector, both polarities taken together, reads zero"""
    lines = []
    for swap in (0, 1):
        points = fits[swap]
        if len(points) < 2:
            return float("nan")
        codes = [c for c, _ in points]
        lines.append(np.polyfit(codes, [v["p"] - v["n"] for _, v in points], 1))
    slope, offset = (lines[0] - lines[1]) / 2
    if slope >= 0 or len(spacing) < 2:
        return float("nan")
    zero = -offset / slope
    codes = sorted(spacing)
    means = [(spacing[c]["rise"] + spacing[c]["fall"]) / 2 for c in codes]
    return float(np.polyval(np.polyfit(codes, means, 1), zero))


def detector_gain(fits, spacing):
    """detector output a degree of mean spacing, both polarities taken together"""
    shared = [c for c, _ in fits[0] if c in dict(fits[1]) and c in spacing]
    if len(shared) < 2:
        codes = sorted(spacing)
        lines = []
        for swap in (0, 1):
            if len(fits[swap]) < 2:
                return float("nan")
            lines.append(np.polyfit([c for c, _ in fits[swap]], [v["p"] - v["n"] for _, v in fits[swap]], 1)[0])
        means = [(spacing[c]["rise"] + spacing[c]["fall"]) / 2 for c in codes]
        return float((lines[0] - lines[1]) / 2 / np.polyfit(codes, means, 1)[0]) if len(codes) >= 2 else float("nan")
    normal, swapped = dict(fits[0]), dict(fits[1])
    level = [(normal[c]["p"] - normal[c]["n"] - swapped[c]["p"] + swapped[c]["n"]) / 2 for c in shared]
    means = [(spacing[c]["rise"] + spacing[c]["fall"]) / 2 for c in shared]
    return float(np.polyfit(means, level, 1)[0])


def finite_worst(values):
    """largest magnitude among the values that were measured; cases that measured none are nan"""
    kept = [abs(v) for v in values if np.isfinite(v)]
    return max(kept) if kept else float("nan")


def worst(values):
    return float(max(values, key=abs))


def run_case(corner, temp, n, seed, folder, k=None):
    target = n * F_REF
    band, vctrl, duty, ring_cpu = ring_point(corner, temp, target, seed, folder, START_BAND.get(corner, START_BAND['tt'])[n])
    path = ClockPath(corner, seed, n, band, vctrl, duty / 100, folder, temp)
    path.cpu += ring_cpu
    path.start(k)

    steps = plotdata.TrimSteps(path.decide)
    result = calibrate(steps, hysteresis=HYSTERESIS, zeroed=path.zeroed)
    held = sorted(set(result["track_codes"][-TRACK_JUDGED:]))
    for code in held:
        path.settle(code, 0)
    steps.write(Path(folder) / plotdata.TRIM, path.spacing)
    codes = sorted(path.spacing)
    means = [(path.spacing[c]["rise"] + path.spacing[c]["fall"]) / 2 for c in codes]
    step = -float(np.polyfit(codes, means, 1)[0]) if len(codes) >= 2 else float("nan")
    trimmed = worst([path.spacing[c][edge] for c in held for edge in ("rise", "fall")])
    untrimmed = worst([path.spacing[8][edge] for edge in ("rise", "fall")])
    return dict(seed=seed, n=n, band=band, vctrl=vctrl, ring_duty=duty, untrimmed=untrimmed,
                detector=detector_zero(path.fits, path.spacing),
                ripple=(max(abs(d) for _, d in path.sampled) / detector_gain(path.fits, path.spacing)
                        if path.sampled else float("nan")),
                untrimmed_rise=path.spacing[8]["rise"], untrimmed_fall=path.spacing[8]["fall"], trimmed=trimmed,
                held=held, step=step, result=result, near=path.near, far=path.far, cpu=path.cpu,
                points=path.points, runs=path.runs, log=path.log, k=path.k, costs=path.costs, ring_cpu=ring_cpu,
                spacing={c: path.spacing[c] for c in codes})


def report(row):
    seed, n, r = row["seed"], row["n"], row["result"]
    for line in row["log"]:
        print(f"  seed {seed} n {n}: {line}")
    print(f"seed {seed} n {n}: band {row['band']} vctrl {row['vctrl']:.4f} ring duty {row['ring_duty']:.2f} %, "
          f"untrimmed rise {row['untrimmed_rise']:+.3f} fall {row['untrimmed_fall']:+.3f} deg, "
          f"os_zero {r['os_zero']} normal {r['normal']} swapped {r['swapped']} centre {r['centre']} "
          f"os_track {r['os_track']} track codes {r['track_codes']}, trim_error {int(r['trim_error'])}, "
          f"trimmed {row['trimmed']:+.3f} deg at codes {row['held']}, step {row['step']:.3f} deg a count, "
          f"detector zero at {row['detector']:+.3f} deg, ripple at the decisions {row['ripple']:.3f} deg, "
          f"decisions {row['near']} on transistors and {row['far']} by the model, "
          f"{row['cpu'] / 60:.2f} cpu min, {1e3 * row['cpu'] / max(row['points'], 1):.1f} ms a point")
    for code, s in row["spacing"].items():
        print(f"  seed {seed} n {n}: code {code} rise {s['rise']:+.3f} fall {s['fall']:+.3f} deg")
    groups = {"ring": [0, row["ring_cpu"]]}
    for tag, points, cpu in row["costs"]:
        kind = {"s": "start", "a": "align", "l": "loading", "c": "settle", "d": "decision"}[tag[0]]
        groups.setdefault(kind, [0, 0.0])
        groups[kind][0] += 1
        groups[kind][1] += cpu
    print(f"  seed {seed} n {n}: cpu by run " + ", ".join(f"{kind} {count} in {cpu:.0f} s"
                                                        for kind, (count, cpu) in groups.items()))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.env_corner())
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--seeds", default=None, help="seeds as first-last or a,b,c; odd seeds run at n = 26, even at 32")
    parser.add_argument("-j", type=int, default=1, help="parallel seeds")
    args = parser.parse_args(argv)
    corner = args.corner
    if args.seeds is None:
        cases = [(n, seed) for n, seed in CI_SEEDS.get(corner, CI_SEEDS["tt"]).items()]
    else:
        if "-" in args.seeds:
            low, high = (int(x) for x in args.seeds.split("-"))
            seeds = range(low, high + 1)
        else:
            seeds = [int(x) for x in args.seeds.split(",")]
        cases = [(26 if seed % 2 else 32, seed) for seed in seeds]
    base = bench.folder("quad", corner)
    print(f"quad bench: /2, mixers, buffers, detector and comparator on transistors, schematic, corner {corner}, "
          f"temperature {args.temp if args.temp is not None else 'of the corner'}")
    print(f"mismatch: every transistor of every instance carries delvtrand drawn at {SIGMA * 1e3:.0f} mV sigma, "
          f"fixed seeds {sorted({s for _, s in cases})}; the /2 is clocked at the seed's own ring duty")
    print("decisions: the logic's trim sequence stepped case by case as the logic bench checks against the rtl; "
          "every decision within reach of the trip taken by the transistor comparator at a reference edge from "
          "the settled state, the rest by the model with their margins logged")
    rows, failed = [], []
    if args.j > 1:
        with ProcessPoolExecutor(max_workers=args.j) as pool:
            jobs = {pool.submit(run_case, corner, args.temp, n, seed, base / f"n{n}_s{seed}"): (n, seed)
                    for n, seed in cases}
            for job in as_completed(jobs):
                n, seed = jobs[job]
                try:
                    rows.append(job.result())
                except (QuadError, spice.SimError, measure.MeasureError, ValueError) as error:
                    failed.append((seed, n, error))
                    print(f"seed {seed} n {n}: failed: {error}", flush=True)
                    continue
                report(rows[-1])
                sys.stdout.flush()
    else:
        k = None
        for n, seed in cases:
            try:
                rows.append(run_case(corner, args.temp, n, seed, base / f"n{n}_s{seed}", k))
            except Exception:
                times = os.times()
                print(f"cpu_min = {(times.user + times.system + times.children_user + times.children_system) / 60:.6g}")
                raise
            k = k or rows[-1]["k"]
            report(rows[-1])
    if failed:
        print(f"failed_cases = {len(failed)}")
    if not rows:
        raise QuadError("no seed finished")
    cpu = sum(r["cpu"] for r in rows)
    points = sum(r["points"] for r in rows)
    figures = {
        "trimmed_error_deg": abs(worst([r["trimmed"] for r in rows])),
        "untrimmed_error_deg": abs(worst([r["untrimmed"] for r in rows])),
        "trim_errors": sum(int(r["result"]["trim_error"]) for r in rows),
        "step_min_deg": min(r["step"] for r in rows),
        "step_max_deg": max(r["step"] for r in rows),
        "ripple_at_decisions_deg": finite_worst([r["ripple"] for r in rows]),
        "detector_zero_worst_deg": finite_worst([r["detector"] for r in rows]),
        "seeds": len(rows),
        "cost_ms_per_point": 1e3 * cpu / max(points, 1),
        "cpu_min_per_seed": cpu / 60 / len(rows),
    }
    for n in (26, 32):
        part = [r for r in rows if r["n"] == n]
        if part:
            figures[f"trimmed_error_deg_n{n}"] = abs(worst([r["trimmed"] for r in part]))
            figures[f"untrimmed_error_deg_n{n}"] = abs(worst([r["untrimmed"] for r in part]))
    figures["cpu_min"] = (cpu + os.times().user + os.times().system) / 60
    for key, value in figures.items():
        if np.isfinite(value):
            print(f"{key} = {value:.6g}")
        else:
            print(f"# {key}: no seed measured it")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
