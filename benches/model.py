import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
# the model package must come before this file, which shares its name
sys.path[:0] = [str(HERE.parent), str(HERE)]
from qclk import bench, spice  # noqa: E402
from qclk.pll import filter_values  # noqa: E402
from model import extract, linear, pumpcode, search  # noqa: E402
from model.params import Params, check, dump  # noqa: E402
from model.tuning import Curve  # noqa: E402

F_REF = pumpcode.F_REF
GRID = [round(0.10 + 0.05 * k, 3) for k in range(10)]
SETTLE, RAMP = 1.2e-9, 2e-9
TMAX = 1.5e-12
FREQ_POINTS = 55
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
DECKS = HERE


class Cost:
    by_deck = {}


def run(name, corner, folder, temp=None, params=None, sources=None, lists=None, **header):
    """one model deck at the corner; lists replace its compose lines (vectors for the control block)"""
    text = bench.compose(DECKS / f"model_{name}.sp", corner, temp, **header)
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
    return figures


def corner_values(corner):
    c = spice.corners()[corner]
    return c["vdd"], float(c["temp"]), c["params"]["rscale"], c["params"]["cscale"]


# ring

def ring_band(corner, folder, band, temp=None, guess=None):
    """the band's frequency at the grid voltages, from one ramp up and down; a slow band whose cycles are
    too long for the ramp is run again with a ramp twice as long, a fast one with a finer step"""
    vdd = corner_values(corner)[0]
    tmax = TMAX if guess is None else min(TMAX, 1 / (FREQ_POINTS * guess))
    ramp = RAMP
    for _ in range(4):
        where = folder / f"b{band}"
        try:
            run("ring", corner, where, temp, params=dict(band=band, tmax=f"{tmax:.4g}", tramp=f"{ramp:.4g}"))
        except spice.SimError as error:
            # trapezoidal steps at the ramp's corners can stall; a finer step gets through
            if "too small" not in (where / "ring.log").read_text(errors="replace"):
                raise
            tmax *= 2 / 3
            continue
        wave = spice.read_wrdata(where / "ramp.txt", ["time", "v(xvco.n1)", "v(vctrl)"])
        t = wave["time"]
        rises, freq, _ = extract.cycles(t, wave["v(xvco.n1)"], vdd / 2, SETTLE, SETTLE + 2 * ramp)
        if extract.samples_per_cycle(t, rises) < 50:
            tmax = 1 / (FREQ_POINTS * freq.max())
            continue
        try:
            table, split = extract.ramp_curve(t, wave["v(xvco.n1)"], wave["v(vctrl)"], vdd / 2,
                                              SETTLE, SETTLE + ramp, SETTLE + 2 * ramp, GRID)
        except extract.MeasureError as error:
            if "cycles on one side" not in str(error) and "sweep covers" not in str(error):
                raise
            ramp *= 2
            continue
        return [float(f) for f in table], float(freq.max()), float(split.max())
    raise spice.SimError(f"band {band}: no ramp run that ends, has 50 points a cycle and covers the grid")


def ring_table(corner, folder, bands, temp=None):
    rows, splits, fastest = [[] for _ in range(8)], [], None
    for band in sorted(bands):
        guess = None if fastest is None else 1.5 * fastest
        rows[band], fastest, split = ring_band(corner, folder, band, temp, guess)
        splits.append(split)
    return rows, max(splits)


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


def ring_noise(corner, folder, band, vctrl, freq):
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
        sources=dict(vdd=supply, ikick=kick_source(kicks, KICK_CHARGE)))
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
        lists={f"compose level{k} values 0.35": levels[k - 1] for k in (1, 2, 3)})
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
    rows, split = ring_table(corner, folder / "ring", range(8) if bands is None else bands)
    cp = pump(corner, folder / "cp", rscale)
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
        ring = ring_noise(corner, folder / f"noise_n{ratio}", cal["band"], vlock, ratio * F_REF)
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
    """ring curves by temperature and band; bands at the temperature ends are measured when first asked for"""

    def __init__(self, corner, folder, params):
        self.corner, self.folder, self.params = corner, folder, params
        self.curves = {params.temp: {b: Curve(GRID, row) for b, row in enumerate(params.ring_freq) if row}}

    def __call__(self, temp, band):
        known = self.curves.setdefault(temp, {})
        if band not in known:
            row, _, _ = ring_band(self.corner, self.folder / f"ring_t{temp:g}", band, temp=temp)
            known[band] = Curve(GRID, row)
            self.params.ring_other.setdefault(temp, [[] for _ in range(8)])[band] = row
        return known[band]


def sweep(params, tables, temps):
    """bandwidth and margin over ratio, calibration temperature, drift to every temperature, and R and C
    apart at 0.8, 1 and 1.2 of the corner's own, with the pump code the logic picks at calibration"""
    spread = params.extra["spread"]
    cases, outside, failed = [], [], []
    for n in RATIOS:
        for t_cal in temps:
            cal = calibration(lambda band: tables(t_cal, band), params, n)
            if cal["cal_error"]:
                failed.append((n, t_cal))
                continue
            for t_run in temps:
                curve = tables(t_run, cal["band"])
                vlock = curve.solve(n * F_REF)
                if not params.vpre_lo <= vlock <= params.vpre_hi:
                    outside.append(dict(n=n, t_cal=t_cal, t_run=t_run, band=cal["band"], vctrl=vlock))
                    continue
                gain = float(curve.gain(vlock))
                for kr in SPREAD:
                    for kc in SPREAD:
                        icp = params.icp[cal["code"]] * spread[kr]
                        figures = linear.margins(icp, params.r1 * kr, params.c1 * kc, params.c2 * kc, gain, F_REF)
                        cases.append(dict(n=n, t_cal=t_cal, t_run=t_run, band=cal["band"], code=cal["code"],
                                          delta=cal["delta"], vctrl=vlock, gain=gain, kr=kr, kc=kc, icp=icp, **figures))
    return cases, outside, failed


def jitter(params, rings, tables):
    """random jitter at the corner's temperature, calibrated there, for each ratio and passive spread:
    ring, pump, bias and r1 parts, each shaped by the closed loop; an estimate from device noise"""
    spread = params.extra["spread"]
    noise = params.noise
    f = linear.noise_grid()
    rows = []
    for n, ring in rings.items():
        cal = ring["cal"]
        vlock, gain = ring["vctrl"], ring["gain"]
        share = params.icp[cal["code"]] / params.icp[8]
        duty = params.t_reset * F_REF
        for kr in SPREAD:
            for kc in SPREAD:
                icp = params.icp[cal["code"]] * spread[kr]
                r1, c1, c2 = params.r1 * kr, params.c1 * kc, params.c2 * kc
                loop = linear.open_loop(f, icp, r1, c1, c2, gain, F_REF)
                common = dict(icp=icp, f_ref=F_REF, r1=r1, c1=c1, c2=c2, gain=gain, temp_c=params.temp, duty=duty)
                whole = linear.jitter_parts(f, loop, ring["ring_white"], ring["ring_flicker"],
                                            share * noise["pump_white"], share * noise["pump_flicker"],
                                            noise["pump_off_white"], **common)
                bias = linear.jitter_parts(f, loop, 0.0, 0.0, share * noise["bias_white"],
                                           share * noise["bias_flicker"], 0.0, **common)
                pump_only = math.sqrt(max(whole["pump"] ** 2 - bias["pump"] ** 2, 0.0))
                total = math.sqrt(whole["ring"] ** 2 + whole["pump"] ** 2 + whole["r1"] ** 2)
                at = linear.open_loop(RIPPLE[1], icp, r1, c1, c2, gain, F_REF)
                ripple = linear.supply_jitter(at, ring["supply_gain"], *RIPPLE)
                rows.append(dict(n=n, band=cal["band"], code=cal["code"], vctrl=vlock, kr=kr, kc=kc, total=total,
                                 ring=whole["ring"], pump=pump_only, bias=bias["pump"], r1=whole["r1"], supply=ripple))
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
    return {m: logic.lock_time(str(path), m) for m in (13, 14, 15, 16)}, ""


def worst(cases, key, pick):
    return pick(cases, key=lambda c: c[key])


def describe(case):
    return (f"N {case['n']}, calibrated at {case['t_cal']:g} C and run at {case['t_run']:g} C, band {case['band']}, "
            f"code {case['code']}, vctrl {case['vctrl']:.3f} V, gain {case['gain']:.3f} /V, "
            f"R x{case['kr']:g} C x{case['kc']:g} of the corner's")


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

    # linear view over the lock points that band choice and drift reach
    temps = sorted({temp, *ENDS})
    tables = Tables(corner, folder, params)
    cases, outside, failed = sweep(params, tables, temps)
    if not cases:
        raise spice.SimError("no lock point inside the window: the sweep has no case")
    print(f"# sweep: N {RATIOS}, band and code from the logic's search at each calibration temperature {temps}, "
          f"lock points in that band at every temperature (the band's ramp measured there), R and C each at "
          f"{SPREAD} of the corner's own")
    seen = {}
    for c in cases:
        seen.setdefault((c["n"], c["t_cal"], c["t_run"]), []).append(c)
    for (n, t_cal, t_run), group in seen.items():
        c = group[0]
        low, high = min(g["bandwidth"] for g in group), max(g["bandwidth"] for g in group)
        print(f"#   N {n} cal {t_cal:g} C run {t_run:g} C: band {c['band']} delta {c['delta']} code {c['code']} "
              f"vctrl {c['vctrl']:.3f} V gain {c['gain']:.3f} /V: bandwidth {low / 1e6:.2f} to {high / 1e6:.2f} MHz, "
              f"margin from {min(g['margin'] for g in group):.1f} deg")
    for o in outside:
        print(f"#   N {o['n']} cal {o['t_cal']:g} C run {o['t_run']:g} C: band {o['band']} lock point "
              f"{o['vctrl']:.3f} V outside the presets, lock lost (monitor), left out of the rows")
    for n, t_cal in failed:
        print(f"#   N {n} cal {t_cal:g} C: calibration error, target out of reach")
    gains = [c["gain"] for c in cases]
    print(f"sweep_cases = {len(cases)}")
    print(f"sweep_outside_window = {len(outside)}")
    print(f"sweep_cal_errors = {len(failed)}")
    print(f"gain_min_per_v = {min(gains):.4f}")
    print(f"gain_max_per_v = {max(gains):.4f}")
    print(f"loop_gain_spread = {max(c['icp'] * c['gain'] for c in cases) / min(c['icp'] * c['gain'] for c in cases):.4f}")
    rows = {"bw_min": worst(cases, "bandwidth", min), "bw_max": worst(cases, "bandwidth", max),
            "pm_min": worst(cases, "margin", min)}
    for name, case in rows.items():
        print(f"# {name}: {describe(case)}")
    for name, case in rows.items():
        print(f"{name}_n = {case['n']}")
        print(f"{name}_band = {case['band']}")
        print(f"{name}_code = {case['code']}")
        print(f"{name}_vctrl_v = {case['vctrl']:.4f}")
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
            ring = ring_noise(corner, folder / f"noise_n{n}", cal["band"], vlock, n * F_REF)
        rings[n] = dict(ring, cal=cal, vctrl=vlock, gain=float(curve.gain(vlock)))
        print(f"# ring noise at N {n}: band {cal['band']} vctrl {vlock:.3f} V: jitter rate "
              f"{ring['ring_white']:.3e} s^2/s, flicker {ring['ring_flicker']:.3e} s^2, supply "
              f"{ring['supply_gain']:.3f} /V, kick shifts up to {ring['shift_max'] * 1e15:.1f} fs against a grid "
              f"residual of {ring['grid_residual'] * 1e15:.2f} fs")
    table = jitter(params, rings, tables)
    rj = max(table, key=lambda r: r["total"])
    sj = max(table, key=lambda r: r["supply"])
    print("# random jitter: an estimate from device noise (.noise of the pump, bias and ring at points of its "
          "cycle, the ring's impulse sensitivity from charge kicks), 10 kHz to 100 MHz, shaped by the closed loop, "
          f"at the lock points of N {NOISE_RATIOS} calibrated at {temp:g} C with R and C each at {SPREAD} of the "
          "corner's; the /2, mixers and buffers are not included")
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
    print(f"cpu_min = {cpu / 60:.3f}")


if __name__ == "__main__":
    main()
