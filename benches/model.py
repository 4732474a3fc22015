import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
# the model package must come before this file, which shares its name
sys.path[:0] = [str(HERE.parent), str(HERE)]
from qclk import bench, plotdata, spice  # noqa: E402
from qclk.pll import filter_values  # noqa: E402
from model import extract, linear, pumpcode, search  # noqa: E402
from model.params import Params, check, dump  # noqa: E402
from model.tuning import Curve  # noqa: E402

F_REF = pumpcode.F_REF
GRID = [round(0.10 + 0.05 * k, 3) for k in range(10)]
# every band in one 2 ns ramp of vctrl: against an 8 ns ramp the table reads within 0.09 % in band 5 and
# 0.6 % in band 0 (tt run)
SETTLE, RAMP = 1.2e-9, 2e-9
# the decks run 0.4 ns past the ramp and the down sweep reads its last cycles there, so a slow band covers the
# grid's foot
TAIL = 0.4e-9
TMAX = 1.5e-12
FREQ_POINTS = 55
# each band's step from the band below, whose top it exceeds by at most 1.28 times (tt, ss_hot and ff_cold
# runs, -40 to 125 c); a band whose cycles then get fewer than 50 points runs again
BAND_RATIO = 1.3
JITTER_POINTS = 200
RATIOS = (26, 28, 30, 32)
ENDS = (-40.0, 125.0)
SPREAD = (0.8, 1.0, 1.2)
PUMP_VCTRL = 0.325
KICKS = 20
KICK_CHARGE = 1e-15
KICK_EVERY = 3
QUIET_START, QUIET_END = 2.5e-9, 3.7e-9
SUPPLY_STEP = 10e-3
SUPPLY_HOLD = 1.2e-9
# the ring's noise is measured at the lock points of the end ratios
NOISE_RATIOS = (26, 32)
RIPPLE = (10e-3, 1e6)
# centring: the integrator's input step, least dc gain of its swing, seeds
CENT_STEP = 0.01
CENT_LEAST_GAIN = 100.0
CENT_SEEDS = 20
SIGMA = 10e-3
OFFSETS = (-3, 0, 3)
# the ring over vcen is ramped over at least 14 of its cycles at vpre_mid, and 2 ns at the least: against an
# 8 ns ramp the table then reads within 0.33 % in band 5 (2 ns) and 0.26 % in band 0 (4 ns) (tt run)
CENT_CYCLES = 14
DECKS = HERE


class Cost:
    by_deck = {}
    points = {}


class Stalls:
    """the ring step that got past a stall, by corner and temperature; at -40 c four of the six ramps stalled
    at 1.5 ps, each part way through its run (tt run), so the runs after the first start at the finer step"""
    step = {}


def run(name, corner, folder, temp=None, params=None, sources=None, lists=None, cell=None, vmid=None, **header):
    """one model deck at the corner; lists replace its compose lines (vectors for the control block); a
    mismatch copy of a block stands in for its one instance when cell is given; a ring deck that holds vcen
    at a parameter vmid gets the measured vpre_mid"""
    text = (DECKS / f"model_{name}.sp").read_text()
    if vmid is not None and re.search(r"(?m)^\.param .*\bvmid=", text):
        params = dict(params or {}, vmid=f"{vmid:.6g}")
    extra = ""
    if cell is not None:
        block, copy, extra = cell
        text, count = re.subn(rf"(?m)^(x\S+ .*) {block}$", rf"\1 {copy}", text)
        if count != 1:
            raise KeyError(f"model_{name}.sp has no single {block} instance")
    text = bench.compose_text(text, corner, temp, extra=extra, **header)
    if params:
        text = bench.set_params(text, **params)
    for source, value in (sources or {}).items():
        text = bench.set_source(text, source, value)
    for line, values in (lists or {}).items():
        if line not in text:
            raise KeyError(f"model_{name}.sp has no line {line!r}")
        text = text.replace(line, line.rsplit(" ", 1)[0] + " " + " ".join(f"{v:.9g}" for v in values))
    figures = spice.run(text, folder, name)
    Cost.by_deck[name] = Cost.by_deck.get(name, 0.0) + figures["_cpu_s"]
    Cost.points[name] = Cost.points.get(name, 0) + figures["_points"]
    return figures


def corner_values(corner):
    c = spice.corners()[corner]
    return c["vdd"], float(c["temp"]), c["params"]["rscale"], c["params"]["cscale"]


# ring

def ring_band(corner, folder, band, temp=None, guess=None, deck="ring", node="v(vctrl)", grid=GRID, held=None,
              vmid=None, ramp=RAMP):
    """the band's frequency at the grid voltages, from one ramp up and down of vctrl (or of vcen, with vctrl
    held); a slow band whose cycles are too long for the ramp, or too few to rise cycle by cycle where the
    curve is flat, is run again with a ramp twice as long, a fast one with a finer step"""
    vdd = corner_values(corner)[0]
    held = held or {}
    tmax = TMAX if guess is None else min(TMAX, 1 / (FREQ_POINTS * guess))
    stall = (corner, corner_values(corner)[1] if temp is None else float(temp))
    tmax = min(tmax, Stalls.step.get(stall, tmax))
    for _ in range(4):
        where = folder / f"b{band}"
        try:
            run(deck, corner, where, temp, params=dict(band=band, tmax=f"{tmax:.4g}", tramp=f"{ramp:.4g}",
                                                       ttail=f"{TAIL:.4g}", **held), vmid=vmid)
        except spice.SimError as error:
            # trapezoidal steps at the ramp's corners can stall; a finer step gets through
            if "too small" not in (where / f"{deck}.log").read_text(errors="replace"):
                raise
            tmax *= 2 / 3
            Stalls.step[stall] = min(tmax, Stalls.step.get(stall, tmax))
            continue
        wave = spice.read_wrdata(where / "ramp.txt", ["time", "v(xvco.n1)", node])
        t = wave["time"]
        rises, freq, _ = extract.cycles(t, wave["v(xvco.n1)"], vdd / 2, SETTLE, SETTLE + 2 * ramp)
        if extract.samples_per_cycle(t, rises) < 50:
            tmax = 1 / (FREQ_POINTS * freq.max())
            continue
        try:
            table, split = extract.ramp_curve(t, wave["v(xvco.n1)"], wave[node], vdd / 2,
                                              SETTLE, SETTLE + ramp, SETTLE + 2 * ramp + TAIL, grid)
        except extract.MeasureError as error:
            if not any(text in str(error) for text in ("cycles on one side", "sweep covers", "does not rise")):
                raise
            ramp *= 2
            continue
        return [float(f) for f in table], float(freq.max()), float(split.max())
    raise spice.SimError(f"band {band}: no ramp run that ends, has 50 points a cycle and covers the grid")


def ring_table(corner, folder, bands, vmid, temp=None):
    rows, splits, fastest = [[] for _ in range(8)], [], None
    for band in sorted(bands):
        guess = None if fastest is None else BAND_RATIO * fastest
        rows[band], fastest, split = ring_band(corner, folder, band, temp, guess, vmid=vmid)
        splits.append(split)
    return rows, max(splits)


def cent_grid(params):
    """vcen points of the ring's table: the swing's ends, vpre_mid and two points between on each side"""
    low, high, mid = params.cent["swing_lo"], params.cent["swing_hi"], params.vpre_mid
    points = list(np.linspace(low, mid, 4)) + list(np.linspace(mid, high, 4))[1:]
    return [round(float(v), 4) for v in points]


def cent_band(corner, folder, band, params, curve, temp=None):
    """the band's frequency over vcen at vctrl = vpre_mid; curve is the band's ring curve over vctrl at the
    temperature, which sets the ramp and the step"""
    held = dict(vc=f"{params.vpre_mid:.6g}")
    ramp = max(RAMP, CENT_CYCLES / float(curve.freq(params.vpre_mid)))
    # vcen at the top of its ramp takes the ring to 1.07 to 1.09 times the top of the vctrl table (tt run)
    guess = 1.15 * float(np.exp(curve.log.max()))
    return ring_band(corner, folder / f"b{band}", band, temp, guess, deck="ringcen", node="v(vcen)",
                     grid=cent_grid(params), held=held, ramp=ramp)[0]


# centring integrator

def cent_cell(seed):
    return ("qc_cent", *spice.mismatch_copy("qc_cent", seed, SIGMA))


def cent_offset(corner, folder, tag, cell=None):
    """vctrl less vpre_mid where the integrator's current into vcen held at vpre_mid is zero"""
    figures = run("centoff", corner, folder / tag, cell=cell)
    if "vpre_mid" not in figures:
        raise spice.SimError(f"the offset deck printed no vpre_mid ({tag})")
    wave = spice.read_wrdata(folder / tag / "centoff.txt", ["v-sweep", "i(vout)"])
    return extract.zero_crossing(wave["v-sweep"], wave["i(vout)"]) - figures["vpre_mid"]


def centring(corner, folder, temp=None, noise=True):
    """gm at vpre_mid, capacitance at vcen and the input noise of qc_cent on qc_bias, the ring's vcen input as
    its load, and with the noise the swing where the dc gain is at least 100"""
    where = folder / ("cent" if temp is None else f"cent_t{temp:g}")
    figures = run("cent", corner, where, temp)
    for name in ("vpre_mid", "cent_cap"):
        if name not in figures:
            raise spice.SimError(f"the cent deck printed no {name}")
    plus = spice.read_wrdata(where / "cent_plus.txt", ["v-sweep", "i(vout)"])
    minus = spice.read_wrdata(where / "cent_minus.txt", ["v-sweep", "i(vout)"])
    if not np.array_equal(plus["v-sweep"], minus["v-sweep"]):
        raise spice.SimError("the cent deck's two vcen sweeps differ")
    transfer = extract.integrator_transfer(plus["v-sweep"], plus["i(vout)"], minus["i(vout)"], CENT_STEP,
                                           figures["vpre_mid"], CENT_LEAST_GAIN if noise else None)
    result = dict(transfer, c=figures["cent_cap"], vpre_mid=figures["vpre_mid"])
    if noise:
        wave = spice.read_wrdata(where / "cent_noise.txt", ["frequency", "inoise_spectrum"])
        result["noise_white"], result["noise_flicker"] = extract.fit_flicker(wave["frequency"],
                                                                             wave["inoise_spectrum"] ** 2)
    return result


def cent_measure(corner, folder, params, temps, every=False):
    """the centring figures at the corner, the integrator's rate at every temperature, and the offset over
    fixed seeds; fills params.cent and the ring's table over vcen at the corner's temperature in every band,
    or else in the bands the logic's search picks there (the sweep adds the others it needs)"""
    own = centring(corner, folder)
    rates = {params.temp: own["gm"] / (2 * math.pi * own["c"])}
    gains = {params.temp: own["gain"]}
    for temp in temps:
        if temp != params.temp:
            other = centring(corner, folder, temp, noise=False)
            rates[temp] = other["gm"] / (2 * math.pi * own["c"])
            gains[temp] = other["gain"]
    nominal = cent_offset(corner, folder / "centoff", "nominal")
    offsets = [cent_offset(corner, folder / "centoff", f"seed{seed}", cent_cell(seed)) for seed in range(1, CENT_SEEDS + 1)]
    params.cent = dict(gm=own["gm"], c=own["c"], offset=nominal, offset_sigma=float(np.std(offsets, ddof=1)),
                       noise_white=own["noise_white"], noise_flicker=own["noise_flicker"],
                       swing_lo=own["swing_lo"], swing_hi=own["swing_hi"])
    params.cent_volts = cent_grid(params)
    curves = [Curve(GRID, row) if row else None for row in params.ring_freq]
    if every:
        bands = [band for band in range(8) if curves[band]]
    else:
        bands = sorted({calibration(lambda band: curves[band], params, n)["band"] for n in RATIOS})
    params.cent_freq = [cent_band(corner, folder / "ringcen", band, params, curves[band]) if band in bands else []
                        for band in range(8)]
    params.extra["cent"] = dict(own, rates=rates, gains=gains, offsets=offsets)
    check(params)


# pump, pfd, dividers

def log_words(folder, name, word):
    text = (folder / f"{name}.log").read_text(errors="replace").split("bench done", 1)[0]
    return [line.split() for line in text.splitlines() if line.startswith(word + " ")]


def noise_columns(path):
    """columns of an ngspice noise file by name; the first of a repeated name is kept"""
    if not path.exists():
        raise spice.SimError(f"no noise file {path}")
    head = path.read_text().split("\n", 1)[0].split()
    data = spice.read_wrdata(path, head[:1])
    raw = np.loadtxt(path, skiprows=1, ndmin=2)
    columns = {}
    for index, name in enumerate(head):
        columns.setdefault(name.lower(), raw[:, index])
    return data[head[0].lower()], columns


TERMS = ("_1overf", "_corl", "_id", "_igb", "_igbd", "_igbs", "_igd", "_igs", "_rd", "_rg", "_rs", "_thermal")


def device_split(path, prefix):
    """density of every device (A^2/Hz) and of those whose name starts with prefix"""
    freq, columns = noise_columns(path)
    if "onoise_spectrum" not in columns:
        raise spice.SimError(f"{path} has no onoise_spectrum")
    devices = [n for n in columns if n.startswith("onoise_") and n != "onoise_spectrum" and not n.endswith(TERMS)]
    if not devices:
        raise spice.SimError(f"{path} holds no device contributions")
    total = sum(columns[n] ** 2 for n in devices)
    spectrum = columns["onoise_spectrum"] ** 2
    if np.max(np.abs(total / spectrum - 1)) > 0.01:
        raise spice.SimError(f"{path}: the devices' noise does not add up to the total")
    part = sum((columns[n] ** 2 for n in devices if n.startswith("onoise_" + prefix)), np.zeros_like(freq))
    return freq, spectrum, part


def pump(corner, folder, rscale):
    """pump currents at every code, mismatch, leakage, presets, preset resistance and noise at 0.325 V"""
    run("cp", corner, folder, params=dict(vc=PUMP_VCTRL))
    figures = {}
    for words in log_words(folder, "cp", "code"):
        figures[int(words[1])] = float(words[3])
    if sorted(figures) != list(range(16)):
        raise spice.SimError(f"the pump deck printed codes {sorted(figures)}, not 0 to 15")
    printed = spice.parse_figures((folder / "cp.log").read_text(errors="replace"))
    up, dn = printed["up_a"], -printed["dn_a"]
    mismatch = (up - dn) / (0.5 * (up + dn))
    icp = [figures[c] * (1 - mismatch / 2) for c in range(16)]
    presets = log_words(folder, "cp", "presets")
    plus, minus = log_words(folder, "cp", "preset_plus"), log_words(folder, "cp", "preset_minus")
    if len(presets) != 1 or len(plus) != 1 or len(minus) != 1:
        raise spice.SimError("the pump deck did not print its presets once each")
    vpre = [float(w) for w in presets[0][2:5]]
    r_preset = (float(plus[0][2]) - float(minus[0][2])) / abs(float(plus[0][3]) - float(minus[0][3]))

    freq, on, on_bias = device_split(folder / "noise_on.txt", "n.xbias.")
    off_freq, off_columns = noise_columns(folder / "noise_off.txt")
    white, flicker = extract.fit_flicker(freq, on)
    bias_white, bias_flicker = extract.fit_flicker(freq, on_bias)
    off_white, _ = extract.fit_flicker(off_freq, off_columns["onoise_spectrum"] ** 2)

    # the pump current's share of the passive spread: code 8 at rscale 0.8 and 1.2 of the corner's
    scale = {}
    for factor in (0.8, 1.2):
        where = folder.parent / f"cp_r{factor:g}"
        text = run("cp", corner, where, params=dict(vc=PUMP_VCTRL, full=0), rscale=f"{rscale * factor:.6g}")
        scale[factor] = 0.5 * (text["up_a"] - text["dn_a"]) / (0.5 * (up + dn))
    scale[1.0] = 1.0
    return dict(icp=icp, mismatch=mismatch, leakage=printed["leak_a"], vpre=vpre, r_preset=r_preset,
                pump_white=white, pump_flicker=flicker, bias_white=bias_white, bias_flicker=bias_flicker,
                pump_off_white=off_white, spread=scale)


def pfd_reset(corner, folder, vdd):
    period = 1e-9
    run("pfd", corner, folder, params=dict(period=f"{period:g}", vc=PUMP_VCTRL))
    wave = spice.read_wrdata(folder / "pfd.txt", ["time", "v(up)", "v(dn)"])
    return extract.pulse_overlap(wave["time"], wave["v(up)"], wave["v(dn)"], vdd / 2, 1.2 * period)


def divider_delay(corner, folder, vdd, freq):
    run("div", corner, folder, params=dict(period=f"{1 / freq:.5g}", tmax=f"{min(TMAX, 1 / (FREQ_POINTS * freq)):.4g}"))
    wave = spice.read_wrdata(folder / "div.txt", ["time", "v(ck)", "v(i)", "v(fb)"])
    edges = {name: extract.measure.edges(wave["time"], wave[name], vdd / 2, "rise", need=1) for name in ("v(ck)", "v(i)", "v(fb)")}
    return extract.delay_after(edges["v(ck)"], edges["v(i)"]) + extract.delay_after(edges["v(i)"], edges["v(fb)"])


# ring noise

def kick_source(times, charge, width=2e-12):
    peak = charge / (width / 2)
    points = ["0 0"]
    for t in times:
        points += [f"{t - width / 2:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + width / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def ring_noise(corner, folder, band, vctrl, freq, vmid):
    """impulse sensitivity from charge kicks in one transient, node noise from .noise at points of the
    cycle, and the supply sensitivity, all at one lock point; an estimate from device noise"""
    vdd = corner_values(corner)[0]
    period = 1 / freq
    kicks = QUIET_END + period * (KICK_EVERY * np.arange(KICKS) + (np.arange(KICKS) + 0.5) / KICKS)
    plus = kicks[-1] + KICK_EVERY * period
    minus = plus + SUPPLY_HOLD
    stop = minus + SUPPLY_HOLD
    supply = (f"pwl(0 {vdd:.6g} {plus:.4e} {vdd:.6g} {plus + 20e-12:.4e} {vdd + SUPPLY_STEP:.6g} {minus:.4e} "
              f"{vdd + SUPPLY_STEP:.6g} {minus + 20e-12:.4e} {vdd - SUPPLY_STEP:.6g})")
    where = folder / "isf"
    run("isf", corner, where, params=dict(band=band, vc=f"{vctrl:.6g}", tmax=f"{period / JITTER_POINTS:.4g}",
                                          tstop=f"{stop:.6g}"),
        sources=dict(vdd=supply, ikick=kick_source(kicks, KICK_CHARGE)), vmid=vmid)
    wave = spice.read_wrdata(where / "isf.txt", ["time", "v(xvco.n1)", "v(xvco.n2)", "v(xvco.n3)"])
    t, n1 = wave["time"], wave["v(xvco.n1)"]
    rises = extract.measure.edges(t, n1, vdd / 2, "rise", need=10)

    # supply sensitivity: ln f over the settled half of each step, +10 mV and -10 mV
    _, f_plus, _ = extract.cycles(t, n1, vdd / 2, minus - SUPPLY_HOLD / 2, minus)
    _, f_minus, _ = extract.cycles(t, n1, vdd / 2, stop - SUPPLY_HOLD / 2, stop)
    supply_gain = math.log(np.mean(f_plus) / np.mean(f_minus)) / (2 * SUPPLY_STEP)

    # the unkicked grid, then each kick's shift
    quiet = rises[(rises > QUIET_START) & (rises < kicks[0])]
    start, measured, alternation, residual = extract.grid_fit(quiet)
    if extract.samples_per_cycle(t, quiet) < JITTER_POINTS * 0.9:
        raise spice.SimError(f"fewer than {JITTER_POINTS * 0.9:.0f} points a cycle in the kick run")
    late = rises[(rises > quiet[0]) & (rises < plus)]
    shifts = extract.kick_shifts(late, kicks, start, measured, alternation)
    phases = (kicks - start) / measured

    # the three ring nodes at points of one quiet cycle
    points = (np.arange(KICKS) + 0.5) / KICKS
    times = quiet[-2] + points * measured
    levels = [np.interp(times, t, wave[f"v(xvco.n{k})"]) for k in (1, 2, 3)]
    noise_folder = folder / "noise"
    run("ringnoise", corner, noise_folder, params=dict(band=band, vc=f"{vctrl:.6g}"),
        lists={f"compose level{k} values 0.35": levels[k - 1] for k in (1, 2, 3)}, vmid=vmid)
    text = (noise_folder / "ringnoise.txt").read_text().strip().split("frequency")
    blocks = [np.loadtxt(block.split("\n", 1)[1].splitlines(), ndmin=2) for block in text if block.strip()]
    if len(blocks) != KICKS:
        raise spice.SimError(f"the ring noise deck gave {len(blocks)} points of the cycle, {KICKS} expected")
    fits = [extract.fit_flicker(b[:, 0], b[:, 1] ** 2) for b in blocks]
    white, flicker = zip(*fits)
    rate, coefficient, sensitivity = extract.ring_noise(phases, shifts, KICK_CHARGE, points, white, flicker, measured)
    return dict(ring_white=rate, ring_flicker=coefficient, supply_gain=supply_gain, period=measured,
                grid_residual=residual, shift_max=float(np.max(np.abs(shifts))),
                isf_max=float(np.max(np.abs(sensitivity))))


# parameters

def calibration(curves, params, n):
    """band and pump code as the logic finds them at vpre_mid and the far preset, on these curves"""
    def mid(band):
        return search.count(float(curves(band).freq(params.vpre_mid)), n, F_REF)

    def far(band, preset):
        return search.count(float(curves(band).freq(params.preset_volts(preset))), n, F_REF)

    return search.calibrate(mid, far)


def measure(corner, folder, bands=None, noise=False, ratio=32):
    """every block figure the model needs at the corner, from the model decks; noise figures at the lock
    point of the ratio given, in the band the logic's search picks; returns the parameters and cpu seconds"""
    if noise and bands is not None:
        raise ValueError("the noise figures need every band: the logic's search picks the band")
    start = os.times()
    folder = Path(folder)
    vdd, temp, rscale, cscale = corner_values(corner)
    r1, c1, c2 = filter_values()
    cp = pump(corner, folder / "cp", rscale)
    rows, split = ring_table(corner, folder / "ring", range(8) if bands is None else bands, cp["vpre"][1])
    t_reset = pfd_reset(corner, folder / "pfd", vdd)
    t_div = divider_delay(corner, folder / "div", vdd, 7.25e9)
    params = Params(corner=corner, run=f"python3 benches/model.py --corner {corner}", source="schematic",
                    f_ref=F_REF, vdd=vdd, temp=temp, rscale=rscale, cscale=cscale, r1=r1 * rscale, c1=c1 * cscale,
                    c2=c2 * cscale, i_unit=cp["icp"][8] / 14, mismatch=cp["mismatch"], leakage=cp["leakage"],
                    r_preset=cp["r_preset"], t_reset=t_reset, t_div=t_div, vpre_lo=cp["vpre"][0],
                    vpre_mid=cp["vpre"][1], vpre_hi=cp["vpre"][2], icp=cp["icp"], ring_volts=list(GRID), ring_freq=rows)
    params.extra = dict(ramp_split=split, spread=cp["spread"])
    if noise:
        curves = [Curve(GRID, row) for row in rows]
        cal = calibration(lambda b: curves[b], params, ratio)
        vlock = curves[cal["band"]].solve(ratio * F_REF)
        ring = ring_noise(corner, folder / f"noise_n{ratio}", cal["band"], vlock, ratio * F_REF, params.vpre_mid)
        params.noise = dict(ring_white=ring["ring_white"], ring_flicker=ring["ring_flicker"],
                            pump_white=cp["pump_white"], pump_flicker=cp["pump_flicker"],
                            pump_off_white=cp["pump_off_white"], bias_white=cp["bias_white"],
                            bias_flicker=cp["bias_flicker"], supply_gain=ring["supply_gain"],
                            noise_band=cal["band"], noise_vctrl=vlock)
        params.extra["ring"] = ring
    check(params)
    end = os.times()
    cpu = (end.user - start.user) + (end.system - start.system) + (end.children_user - start.children_user) \
        + (end.children_system - start.children_system)
    return params, cpu


# linear view

class Tables:
    """ring curves by temperature and band, over vctrl and over vcen; bands at the temperature ends are
    measured when first asked for"""

    def __init__(self, corner, folder, params):
        self.corner, self.folder, self.params = corner, folder, params
        self.curves = {params.temp: {b: Curve(GRID, row) for b, row in enumerate(params.ring_freq) if row}}
        self.cent_curves = {params.temp: {b: Curve(params.cent_volts, row) for b, row in enumerate(params.cent_freq) if row}}

    def __call__(self, temp, band):
        known = self.curves.setdefault(temp, {})
        if band not in known:
            row, _, _ = ring_band(self.corner, self.folder / f"ring_t{temp:g}", band, temp=temp,
                                  vmid=self.params.vpre_mid)
            known[band] = Curve(GRID, row)
            self.params.ring_other.setdefault(temp, [[] for _ in range(8)])[band] = row
        return known[band]

    def cent(self, temp, band):
        known = self.cent_curves.setdefault(temp, {})
        if band not in known:
            if temp == self.params.temp:
                row = cent_band(self.corner, self.folder / "ringcen", band, self.params, self(temp, band))
                self.params.cent_freq[band] = row
            else:
                row = cent_band(self.corner, self.folder / f"ringcen_t{temp:g}", band, self.params, self(temp, band),
                                temp)
                self.params.cent_other.setdefault(temp, [[] for _ in range(8)])[band] = row
            known[band] = Curve(self.params.cent_volts, row)
        return known[band]

    def rate(self, temp):
        """the integrator's gm / 2 pi c at the temperature, Hz"""
        return self.params.extra["cent"]["rates"][temp]


def lock_points(params, tables, temps, n, t_cal, band):
    """where the loop runs after a calibration at t_cal: locked where calibration left vctrl with vcen still at
    vpre_mid, and at every temperature centred on vpre_mid plus the integrator's offset (nominal and 3 sigma
    either side) or, where that needs vcen past its swing, with vcen at the end and vctrl wherever the ring
    then meets the target"""
    cent = params.cent
    target = n * F_REF
    points = [dict(kind="uncentred", t_run=t_cal, k=0, vctrl=tables(t_cal, band).solve(target),
                   vcen=params.vpre_mid, need=params.vpre_mid)]
    for t_run in temps:
        curve, shape = tables(t_run, band), tables.cent(t_run, band)
        base = float(shape.freq(params.vpre_mid))
        for k in OFFSETS:
            v = params.vpre_mid + cent["offset"] + k * cent["offset_sigma"]
            goal = base + target - float(curve.freq(v))
            need = shape.solve(goal) if goal > 0 else -math.inf
            if cent["swing_lo"] <= need <= cent["swing_hi"]:
                points.append(dict(kind="centred", t_run=t_run, k=k, vctrl=v, vcen=need, need=need))
                continue
            end = cent["swing_lo"] if need < cent["swing_lo"] else cent["swing_hi"]
            v = curve.solve(target - (float(shape.freq(end)) - base))
            points.append(dict(kind="end", t_run=t_run, k=k, vctrl=v, vcen=end, need=need))
    return points


def sweep(params, tables, temps):
    """bandwidth and margin over ratio, calibration temperature, every lock point the loop runs at after it
    (lock_points), and R and C apart at 0.8, 1 and 1.2 of the corner's own, with the pump code the logic picks
    at calibration; the relative gain at a lock point is the ring's d f / d vctrl there over the target,
    because vcen's share adds in parallel and the loop holds the total at the target"""
    spread = params.extra["spread"]
    cases, outside, failed, points = [], [], [], []
    for n in RATIOS:
        target = n * F_REF
        for t_cal in temps:
            cal = calibration(lambda band: tables(t_cal, band), params, n)
            if cal["cal_error"]:
                failed.append((n, t_cal))
                continue
            band = cal["band"]
            for point in lock_points(params, tables, temps, n, t_cal, band):
                point.update(n=n, t_cal=t_cal, band=band, code=cal["code"], delta=cal["delta"])
                points.append(point)
                v, t_run = point["vctrl"], point["t_run"]
                if not params.vpre_lo <= v <= params.vpre_hi:
                    outside.append(point)
                    continue
                curve = tables(t_run, band)
                slope = float(curve.freq(v) * curve.gain(v))
                gain = slope / target
                ugf = 0.0
                if point["kind"] != "end":
                    shape = tables.cent(t_run, band)
                    ugf = tables.rate(t_run) * float(shape.freq(point["vcen"]) * shape.gain(point["vcen"])) / slope
                for kr in SPREAD:
                    for kc in SPREAD:
                        icp = params.icp[cal["code"]] * spread[kr]
                        figures = linear.margins(icp, params.r1 * kr, params.c1 * kc, params.c2 * kc, gain, F_REF, ugf)
                        cases.append(dict(point, gain=gain, cent_ugf=ugf, kr=kr, kc=kc, icp=icp, **figures))
    return cases, outside, failed, points


def jitter(params, rings, tables):
    """random jitter at the corner's temperature, calibrated there, for each ratio and passive spread:
    ring, pump, bias, r1 and centring parts, each shaped by the closed loop with the centring in it; an
    estimate from device noise"""
    spread = params.extra["spread"]
    noise = params.noise
    cent = params.cent
    f = linear.noise_grid()
    rows = []
    for n, ring in rings.items():
        cal = ring["cal"]
        vlock, gain = ring["vctrl"], ring["gain"]
        share = params.icp[cal["code"]] / params.icp[8]
        duty = params.t_reset * F_REF
        vcen_gain = params.cent_gain(cal["band"])
        ugf = tables.rate(params.temp) * vcen_gain / (gain * n * F_REF)
        for kr in SPREAD:
            for kc in SPREAD:
                icp = params.icp[cal["code"]] * spread[kr]
                r1, c1, c2 = params.r1 * kr, params.c1 * kc, params.c2 * kc
                loop = linear.open_loop(f, icp, r1, c1, c2, gain, F_REF, ugf)
                common = dict(icp=icp, f_ref=F_REF, r1=r1, c1=c1, c2=c2, gain=gain, temp_c=params.temp, duty=duty)
                whole = linear.jitter_parts(f, loop, ring["ring_white"], ring["ring_flicker"],
                                            share * noise["pump_white"], share * noise["pump_flicker"],
                                            noise["pump_off_white"], **common)
                bias = linear.jitter_parts(f, loop, 0.0, 0.0, share * noise["bias_white"],
                                           share * noise["bias_flicker"], 0.0, **common)
                centring = linear.cent_jitter(f, loop, cent["noise_white"], cent["noise_flicker"], vcen_gain,
                                              cent["gm"] / cent["c"], n * F_REF)
                pump_only = math.sqrt(max(whole["pump"] ** 2 - bias["pump"] ** 2, 0.0))
                total = math.sqrt(whole["ring"] ** 2 + whole["pump"] ** 2 + whole["r1"] ** 2 + centring**2)
                at = linear.open_loop(RIPPLE[1], icp, r1, c1, c2, gain, F_REF, ugf)
                ripple = linear.supply_jitter(at, ring["supply_gain"], *RIPPLE)
                rows.append(dict(n=n, band=cal["band"], code=cal["code"], vctrl=vlock, kr=kr, kc=kc, total=total,
                                 ring=whole["ring"], pump=pump_only, bias=bias["pump"], r1=whole["r1"], cent=centring,
                                 cent_ugf=ugf, supply=ripple))
    return rows


def lock_times(params, folder):
    """reset release to lock at every m, the logic's rtl in icarus around the model with these parameters"""
    try:
        import logic
    except ImportError as error:
        return None, f"benches/logic.py cannot be imported ({error})"
    if not hasattr(logic, "lock_time"):
        return None, "benches/logic.py has no lock_time"
    path = folder / "params.toml"
    dump(params, path, f"block figures at {params.corner} from {params.run} (schematic), for the lock-time run")
    return {m: logic.lock_time(str(path), m, folder / plotdata.lock_name(m)) for m in (13, 14, 15, 16)}, ""


def worst(cases, key, pick):
    return pick(cases, key=lambda c: c[key])


KINDS = {"uncentred": "locked where calibration left vctrl, vcen at vpre_mid",
         "centred": "centred", "end": "vcen at the end of its swing"}


def describe(case):
    where = KINDS[case["kind"]] + (f" with the offset at {case['k']:+d} sigma" if case["kind"] != "uncentred" else "")
    return (f"N {case['n']}, calibrated at {case['t_cal']:g} C and run at {case['t_run']:g} C, {where}, "
            f"band {case['band']}, code {case['code']}, vctrl {case['vctrl']:.3f} V, vcen {case['vcen']:.3f} V, "
            f"gain {case['gain']:.3f} /V, R x{case['kr']:g} C x{case['kc']:g} of the corner's")


QUAD_BENCHES = {"mixer": ["--no-glitch"], "qdet": [], "comp": []}


def quad_commands(corner):
    return {name: ["python3", f"benches/{name}.py", "--corner", corner] + extra for name, extra in QUAD_BENCHES.items()}


def quad_figures(texts):
    """mixer step per count at 3.25 and 4 GHz (m 13 and 16), the untrimmed spacing error at code 8, detector gain
    and its own offset (the half that turns with swap), comparator trim step and offset sigma"""
    figures = {name: spice.parse_figures(text + "\nbench done") for name, text in texts.items()}
    need = {"mixer": ("step_deg_3g25", "step_deg_4g00"), "qdet": ("gain_mv_per_deg", "offset_swap0_3g25_deg",
            "offset_swap1_3g25_deg"), "comp": ("trim_step_mv", "offset_sigma_mv")}
    for name, keys in need.items():
        missing = [k for k in keys if k not in figures[name]]
        if missing:
            raise spice.SimError(f"the {name} bench printed no {missing}")
    spacings = []
    for line in texts["mixer"].splitlines():
        words = line.split()
        if len(words) > 5 and words[0] == "code" and float(words[1]) == 8:
            row = dict(zip(words[::2], words[1::2]))
            spacings += [float(row["spacing_rise"]), float(row["spacing_fall"])]
    if len(spacings) != 4:
        raise spice.SimError(f"the mixer bench printed {len(spacings) // 2} rows at code 8, 2 expected")
    qdet = figures["qdet"]
    return dict(step_deg_m13=figures["mixer"]["step_deg_3g25"], step_deg_m16=figures["mixer"]["step_deg_4g00"],
                det_gain=qdet["gain_mv_per_deg"] * 1e-3,
                det_offset_deg=(qdet["offset_swap1_3g25_deg"] - qdet["offset_swap0_3g25_deg"]) / 2,
                os_step=figures["comp"]["trim_step_mv"] * 1e-3, untrimmed_deg=float(np.mean(spacings)) - 90,
                comp_offset_sigma=figures["comp"]["offset_sigma_mv"] * 1e-3)


def quad_runs(corner, folder, given=None):
    """the mixer, detector and comparator benches' printed figures, run here or read from their saved output"""
    import subprocess
    texts = {}
    for name, command in quad_commands(corner).items():
        if given:
            texts[name] = (Path(given) / f"{name}.out").read_text()
            continue
        done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
        (folder / f"{name}.out").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise spice.SimError(f"{' '.join(command)} failed, see {folder / f'{name}.out'}")
        texts[name] = done.stdout
    return quad_figures(texts)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.env_corner(), choices=sorted(spice.corners()))
    parser.add_argument("--write-figures", default=None, help="write the measured parameters, with the "
                        "quadrature figures of the mixer, qdet and comp benches, to this file")
    parser.add_argument("--quad-outputs", default=None, help="a folder holding those three benches' output "
                        "(mixer.out, qdet.out, comp.out) from this tree, in place of running them")
    args = parser.parse_args()
    corner = args.corner
    folder = bench.folder("model", corner)
    vdd, temp, rscale, cscale = corner_values(corner)

    params, _ = measure(corner, folder, noise=True, ratio=NOISE_RATIOS[-1])
    print(f"# model bench at {corner} ({temp:g} C, {vdd:g} V, rscale {rscale:g}, cscale {cscale:g}): block figures "
          f"from schematic decks benches/model_*.sp, rows from the model")
    print(f"# ring table {GRID[0]:g} to {GRID[-1]:g} V, up and down ramps apart by at most "
          f"{100 * (params.extra['ramp_split'] - 1):.2f} % before averaging")
    print(f"pump_icp_code8_ua = {params.icp[8] * 1e6:.4f}")
    print(f"pump_unit_drop_mv = {params.i_unit * params.r1 * 1e3:.4f}")
    print(f"pump_table_unit_drop_mv = {pumpcode.UNIT_DROP * 1e3:.4f}")
    print(f"pump_mismatch_pct = {params.mismatch * 100:.4f}")
    print(f"pump_leak_na = {params.leakage * 1e9:.4f}")
    for factor in (0.8, 1.2):
        print(f"pump_icp_r1_spread_r{factor:g}_pct = {100 * (params.extra['spread'][factor] * factor - 1):.3f}")
    print(f"vpre_lo_v = {params.vpre_lo:.4f}")
    print(f"vpre_mid_v = {params.vpre_mid:.4f}")
    print(f"vpre_hi_v = {params.vpre_hi:.4f}")
    print(f"preset_ohm = {params.r_preset:.1f}")
    print(f"pfd_reset_ps = {params.t_reset * 1e12:.3f}")
    print(f"divider_delay_ps = {params.t_div * 1e12:.3f}")

    # the centring integrator and the ring over vcen
    temps = sorted({temp, *ENDS})
    cent_measure(corner, folder, params, temps, every=bool(args.write_figures))
    cent = params.cent
    own = params.extra["cent"]
    print(f"# centring: qc_cent on qc_bias (model_cent.sp), vctrl through 3 kohm, vcen held, the ring's vcen input "
          f"as its load; offset from {CENT_SEEDS} fixed seeds with every transistor's threshold drawn at "
          f"{SIGMA * 1e3:g} mV sigma (model_centoff.sp); the ring over vcen at vctrl = vpre_mid (model_ringcen.sp)")
    print(f"cent_gm_us = {cent['gm'] * 1e6:.5f}")
    print(f"cent_c_pf = {cent['c'] * 1e12:.4f}")
    print(f"cent_rate_khz = {own['rates'][temp] / 1e3:.4f}")
    for t in temps:
        if t != temp:
            label = f"m{-t:g}" if t < 0 else f"{t:g}"
            print(f"cent_rate_t{label}_khz = {own['rates'][t] / 1e3:.4f}")
    print(f"cent_dc_gain = {own['gain']:.1f}")
    for t in temps:
        if t != temp:
            label = f"m{-t:g}" if t < 0 else f"{t:g}"
            print(f"cent_dc_gain_t{label} = {own['gains'][t]:.1f}")
    print(f"cent_gm_span = {own['gm_span']:.4f}")
    print(f"cent_swing_low_v = {cent['swing_lo']:.4f}")
    print(f"cent_swing_high_v = {cent['swing_hi']:.4f}")
    print(f"cent_offset_mv = {cent['offset'] * 1e3:.4f}")
    print(f"cent_offset_sigma_mv = {cent['offset_sigma'] * 1e3:.4f}")
    print(f"cent_offset_max_mv = {max(abs(o) for o in own['offsets']) * 1e3:.4f}")
    print(f"cent_noise_white_nv = {math.sqrt(cent['noise_white']) * 1e9:.3f}")
    print(f"cent_noise_1k_nv = {math.sqrt(cent['noise_white'] + cent['noise_flicker'] / 1e3) * 1e9:.3f}")
    for band in [b for b, row in enumerate(params.cent_freq) if row]:
        curve = Curve(params.ring_volts, params.ring_freq[band])
        ratio = params.cent_gain(band) / float(curve.freq(params.vpre_mid) * curve.gain(params.vpre_mid))
        print(f"# band {band}: d f / d vcen {params.cent_gain(band) / 1e9:.4f} GHz/V at vpre_mid, "
              f"{ratio:.4f} of d f / d vctrl")

    # linear view over every lock point the loop runs at
    tables = Tables(corner, folder, params)
    cases, outside, failed, points = sweep(params, tables, temps)
    if not cases:
        raise spice.SimError("no lock point inside the window: the sweep has no case")
    print(f"# sweep: N {RATIOS}, band and code from the logic's search at each calibration temperature {temps}; "
          f"lock points where calibration left vctrl (vcen at vpre_mid), and in that band at every temperature "
          f"centred on vpre_mid plus the offset at {OFFSETS} sigma, or with vcen at the end of its swing where the "
          f"centring cannot reach; R and C each at {SPREAD} of the corner's own")
    seen = {}
    for c in cases:
        seen.setdefault((c["n"], c["t_cal"], c["t_run"], c["kind"], c["k"]), []).append(c)
    for (n, t_cal, t_run, kind, k), group in seen.items():
        c = group[0]
        low, high = min(g["bandwidth"] for g in group), max(g["bandwidth"] for g in group)
        print(f"#   N {n} cal {t_cal:g} C run {t_run:g} C {kind} {k:+d}: band {c['band']} delta {c['delta']} "
              f"code {c['code']} vctrl {c['vctrl']:.3f} V vcen {c['vcen']:.3f} V gain {c['gain']:.3f} /V: bandwidth "
              f"{low / 1e6:.2f} to {high / 1e6:.2f} MHz, margin from {min(g['margin'] for g in group):.1f} deg")
    for o in outside:
        print(f"#   N {o['n']} cal {o['t_cal']:g} C run {o['t_run']:g} C {o['kind']} {o['k']:+d}: band {o['band']} "
              f"lock point {o['vctrl']:.3f} V (vcen {o['vcen']:.3f} V) outside the presets, lock lost (monitor), "
              f"left out of the rows")
    for n, t_cal in failed:
        print(f"#   N {n} cal {t_cal:g} C: calibration error, target out of reach")
    gains = [c["gain"] for c in cases]
    active = [c for c in cases if c["cent_ugf"] > 0]
    needs = [p["need"] for p in points if p["kind"] != "uncentred"]
    print(f"sweep_cases = {len(cases)}")
    print(f"sweep_outside_window = {len(outside)}")
    print(f"sweep_cal_errors = {len(failed)}")
    print(f"sweep_vcen_at_end = {sum(p['kind'] == 'end' for p in points)}")
    print(f"cent_need_low_v = {min(needs):.4f}")
    print(f"cent_need_high_v = {max(needs):.4f}")
    print(f"gain_min_per_v = {min(gains):.4f}")
    print(f"gain_max_per_v = {max(gains):.4f}")
    print(f"loop_gain_spread = {max(c['icp'] * c['gain'] for c in cases) / min(c['icp'] * c['gain'] for c in cases):.4f}")
    print(f"cent_ugf_khz_min = {min(c['cent_ugf'] for c in active) / 1e3:.4f}")
    print(f"cent_ugf_khz_max = {max(c['cent_ugf'] for c in active) / 1e3:.4f}")
    print(f"cent_crossover_ratio_min = {min(c['crossover'] / c['cent_ugf'] for c in active):.1f}")
    rows = {"bw_min": worst(cases, "bandwidth", min), "bw_max": worst(cases, "bandwidth", max),
            "pm_min": worst(cases, "margin", min)}
    for name, case in rows.items():
        print(f"# {name}: {describe(case)}")
    for name, case in rows.items():
        print(f"{name}_n = {case['n']}")
        print(f"{name}_band = {case['band']}")
        print(f"{name}_code = {case['code']}")
        print(f"{name}_vctrl_v = {case['vctrl']:.4f}")
        print(f"{name}_vcen_v = {case['vcen']:.4f}")
        print(f"{name}_offset_sigmas = {case['k']}")
        print(f"{name}_temp_cal_c = {case['t_cal']:g}")
        print(f"{name}_temp_run_c = {case['t_run']:g}")
        print(f"{name}_rscale = {case['kr']:g}")
        print(f"{name}_cscale = {case['kc']:g}")
    print(f"crossover_min_mhz = {min(c['crossover'] for c in cases) / 1e6:.4f}")
    print(f"crossover_max_mhz = {max(c['crossover'] for c in cases) / 1e6:.4f}")
    print(f"peaking_max_db = {max(c['peaking'] for c in cases):.4f}")

    # jitter, an estimate from device noise
    rings = {}
    for n in NOISE_RATIOS:
        cal = calibration(lambda band: tables(temp, band), params, n)
        if cal["cal_error"]:
            raise spice.SimError(f"N {n}: the search finds no band at the corner's own temperature")
        curve = tables(temp, cal["band"])
        vlock = curve.solve(n * F_REF)
        if n == NOISE_RATIOS[-1]:
            ring = params.extra["ring"]
        else:
            ring = ring_noise(corner, folder / f"noise_n{n}", cal["band"], vlock, n * F_REF, params.vpre_mid)
        rings[n] = dict(ring, cal=cal, vctrl=vlock, gain=float(curve.gain(vlock)))
        print(f"# ring noise at N {n}: band {cal['band']} vctrl {vlock:.3f} V: jitter rate "
              f"{ring['ring_white']:.3e} s^2/s, flicker {ring['ring_flicker']:.3e} s^2, supply "
              f"{ring['supply_gain']:.3f} /V, kick shifts up to {ring['shift_max'] * 1e15:.1f} fs against a grid "
              f"residual of {ring['grid_residual'] * 1e15:.2f} fs")
    table = jitter(params, rings, tables)
    rj = max(table, key=lambda r: r["total"])
    plotdata.write_noise(folder, params, rings, tables, rj, F_REF)
    plotdata.write_tuning(folder, params)
    sj = max(table, key=lambda r: r["supply"])
    print("# random jitter: an estimate from device noise (.noise of the pump, bias and ring at points of its "
          "cycle, the ring's impulse sensitivity from charge kicks), 10 kHz to 100 MHz, shaped by the closed loop, "
          f"at the lock points of N {NOISE_RATIOS} calibrated at {temp:g} C with R and C each at {SPREAD} of the "
          "corner's, the centring in the loop at vcen = vpre_mid; qc_cent's input noise (.noise of model_cent.sp) "
          "reaches the ring through vcen; the /2, mixers and buffers are not included")
    noise = params.noise
    print(f"pump_noise_on_a2hz = {noise['pump_white']:.4e}")
    print(f"pump_noise_flicker_a2 = {noise['pump_flicker']:.4e}")
    print(f"bias_noise_on_a2hz = {noise['bias_white']:.4e}")
    print(f"pump_noise_off_a2hz = {noise['pump_off_white']:.4e}")
    print(f"# worst: N {rj['n']}, band {rj['band']}, code {rj['code']}, vctrl {rj['vctrl']:.3f} V, "
          f"R x{rj['kr']:g} C x{rj['kc']:g}")
    print(f"rj_ring_ps = {rj['ring'] * 1e12:.4f}")
    print(f"rj_pump_ps = {rj['pump'] * 1e12:.4f}")
    print(f"rj_bias_ps = {rj['bias'] * 1e12:.4f}")
    print(f"rj_r1_ps = {rj['r1'] * 1e12:.4f}")
    print(f"rj_cent_ps = {rj['cent'] * 1e12:.4f}")
    print(f"rj_cent_ugf_khz = {rj['cent_ugf'] / 1e3:.4f}")
    print(f"rj_n = {rj['n']}")
    print(f"rj_band = {rj['band']}")
    print(f"rj_code = {rj['code']}")
    print(f"rj_vctrl_v = {rj['vctrl']:.4f}")
    print(f"# supply: {RIPPLE[0] * 1e3:g} mV at {RIPPLE[1] / 1e6:g} MHz on the ring's supply, through its measured "
          f"sensitivity and the closed loop; worst at N {sj['n']}, band {sj['band']}, code {sj['code']}, "
          f"vctrl {sj['vctrl']:.3f} V, R x{sj['kr']:g} C x{sj['kc']:g}; rms of the sinusoidal time deviation")
    print(f"supply_jitter_pp_ps = {2 * sj['supply'] * 1e12:.4f}")

    if args.write_figures:
        folder.mkdir(parents=True, exist_ok=True)
        params.quad = quad_runs(corner, folder, args.quad_outputs)
        commands = "; ".join(" ".join(c) for c in quad_commands(corner).values())
        dump(params, Path(args.write_figures),
             f"generated by python3 benches/model.py --corner {corner} --write-figures {args.write_figures}\n"
             f"block figures measured at {corner} on the schematic decks benches/model_*.sp (schematic);\n"
             f"quad figures from {commands} (schematic, no mismatch)")

    # lock time, the logic's own sequence around the model
    times, reason = lock_times(params, folder)
    if times is None:
        print(f"# lock time not run: {reason}")
    else:
        m = max(times, key=times.get)
        print(f"# lock time: the rtl's sequence in icarus around the model, worst at M {m}: "
              + ", ".join(f"M {k} {v * 1e6:.3f} us" for k, v in times.items()))
        print(f"lock_time_m = {m}")

    print(f"bw_min_mhz = {rows['bw_min']['bandwidth'] / 1e6:.4f}")
    print(f"bw_max_mhz = {rows['bw_max']['bandwidth'] / 1e6:.4f}")
    print(f"pm_min_deg = {rows['pm_min']['margin']:.4f}")
    print(f"rj_ps = {rj['total'] * 1e12:.4f}")
    print(f"supply_jitter_ps = {sj['supply'] / math.sqrt(2) * 1e12:.4f}")
    if times is not None:
        print(f"lock_time_us = {max(times.values()) * 1e6:.4f}")
    end = os.times()
    cpu = end.user + end.system + end.children_user + end.children_system
    print("# cpu by deck: " + ", ".join(f"{name} {seconds / 60:.2f} min" for name, seconds in Cost.by_deck.items())
          + f"; lock-time runs and python {(cpu - sum(Cost.by_deck.values())) / 60:.2f} min")
    print("# time points by deck: " + ", ".join(f"{name} {count}" for name, count in Cost.points.items() if count))
    print(f"cpu_min = {cpu / 60:.3f}")


if __name__ == "__main__":
    main()
