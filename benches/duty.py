import argparse
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from qclk import bench, spice  # noqa: E402
import mixer  # noqa: E402
from obuf import transition  # noqa: E402

BENCHES = Path(__file__).resolve().parent
FREQS = (3.25e9, 4.0e9)
F_REF = 250e6
CODES = (0, 7, 8, 15)
HOLD = 2
TAIL = 0.3
STEP_PHASE = 0.1
# the codes start at the first rising edge of i after reset, the earliest: the first clean cycle reads its
# duty within 0.004 % of the same code 2.8 ns later (seed 1, n 26, tt)
START = 0.35e-9
EDGE = 10e-12
RESET = 0.21e-9
SIGMA = 0.010
CI_SEEDS = 1
# 1.25 ps: duty within 0.01 % and spacing within 0.05 deg of a 1 ps step at every corner; 1.5 ps moved the
# spacing 0.2 deg at ff_cold
TMAX = 1.25e-12
EXTRA_RUNS = 2
# the ring search starts on the band that a walk from band 3 ends on for 6.5 GHz: the same bands and vctrl
# with one to three ring curves fewer
START_BAND = {"tt": 4, "ss_hot": 6, "ff_cold": 1}
FLOP = "DFFHQNx1_ASAP7_75t_R"
CELLS = ["qc_div2", "qc_mixer", "qc_obuf", "qc_qdet"]
OWN = {"xdiv": ("qc_div2", 1), "xmixi": ("qc_mixer", 2), "xmixq": ("qc_mixer", 3),
       "xbufi": ("qc_obuf", 4), "xbufq": ("qc_obuf", 5), "xdet": ("qc_qdet", 6)}
FLOPS = [f"xff{side}{k}" for side in "iq" for k in range(4)]


def ring_runs(corner, tag, text, temp, names):
    """the mixer bench's deck runner, in this bench's own folder"""
    folder = bench.folder("duty", corner, tag)
    result = spice.run(bench.compose_text(text, corner, temp), folder, "duty")
    return spice.read_wrdata(folder / "wave.txt", names), result["_cpu_s"]


# ring_bias and input_phase run their decks through mixer.simulate, which writes into the mixer
# bench's folders; they run here instead, so that both benches can run at once
mixer.simulate = ring_runs


def bit_sources(events, vdd="{vdd}"):
    """pwl of every thermometer bit, i at the code of each event and q at 15 less it"""
    sources = {}
    for side in "iq":
        for k in range(1, 16):
            points, level = [], None
            for time, code in events:
                if not 0 <= code <= 15 or code != int(code):
                    raise ValueError(f"code {code} is not one of 0 to 15")
                d = code if side == "i" else 15 - code
                new = k <= d
                if level is None:
                    points.append((0.0, new))
                elif new != level:
                    if time <= points[-1][0]:
                        raise ValueError("code steps are not in time order")
                    points += [(time, level), (time + EDGE, new)]
                level = new
            sources[f"Vt{side}{k}"] = "pwl(" + " ".join(f"{t:.4e} {vdd if v else '0'}" for t, v in points) + ")"
    return sources


def set_cell(text, instance, cell):
    """a deck with one instance's subcircuit name replaced"""
    new, count = re.subn(rf"(?im)^({instance}\s.*\s)\S+[ \t]*$", lambda m: m.group(1) + cell, text)
    if count != 1:
        raise KeyError(f"the deck has no single instance {instance}")
    return new


def unseeded(text):
    """transistor lines whose delvtrand is missing or stands inside a comment"""
    bad = []
    for line in text.splitlines():
        if line[:1] and line[0] in "Nn":
            device = re.split(r"\s\$", line, maxsplit=1)[0]
            if not re.search(r"\sdelvtrand=[-+0-9.eE]+(\s|$)", device):
                bad.append(line.split()[0])
    return bad


def chip(seed):
    """mismatch copies of every instance of one chip: the subcircuit of each instance and their text"""
    cells, parts = {}, []
    for instance, (cell, k) in OWN.items():
        name, text = spice.mismatch_flat(cell, 1000 * seed + k, SIGMA, name=f"mc{seed}_{instance}")
        cells[instance] = name
        parts.append(text)

    kit = spice.kit_cell(FLOP)
    for k, instance in enumerate(FLOPS):
        name, text = spice.mismatch_flat(FLOP, 1000 * seed + 11 + k, SIGMA, text=kit, name=f"mc{seed}_{instance}")
        cells[instance] = name
        parts.append(text)
    text = "\n".join(parts)
    bad = unseeded(text)
    if bad:
        raise spice.SimError(f"{len(bad)} transistors carry no delvtrand, first {bad[0]}")
    devices = sum(1 for line in text.splitlines() if line[:1] == "N")
    return cells, text, devices


def schedule(phase, freq, codes):
    """code steps a tenth of a period after rising edges of i at the /2, HOLD periods apart, and the stop time"""
    period = 1 / freq
    t0 = phase + math.ceil((START - phase) / period) * period
    events = [(t0 + (k * HOLD + STEP_PHASE) * period, code) for k, code in enumerate(codes)]
    return events, events[-1][0] + (HOLD + TAIL) * period


def clean_cycle(in_rise, ck_rise, ck_fall, step, next_step, period):
    """rise and fall at the flops of the first cycle wholly under the code stepped at step; the
    mixer retimes its code while its input and output are high, so the cycle that follows is clean"""
    in_rise = np.asarray(in_rise, float)
    ck_rise = np.asarray(ck_rise, float)
    ck_fall = np.asarray(ck_fall, float)
    later = in_rise[in_rise > step + 0.5 * period]
    if len(later) == 0:
        raise ValueError(f"no input edge after the code step at {step:.4g}")
    start = later[0]
    before = in_rise[in_rise < start]
    if len(before) == 0 or abs(start - before[-1] - period) > 0.1 * period:
        raise ValueError(f"the input was not running a period before {start:.4g}, so the code may not be retimed")
    if start + 0.5 * period >= next_step:
        raise ValueError(f"the next code step at {next_step:.4g} comes inside the cycle at {start:.4g}")
    rise = ck_rise[(ck_rise > start) & (ck_rise < start + period)]
    if len(rise) != 1:
        raise ValueError(f"{len(rise)} rising edges at the flops in the period from {start:.4g}")
    fall = ck_fall[(ck_fall > rise[0]) & (ck_fall < rise[0] + period)]
    if len(fall) != 1:
        raise ValueError(f"{len(fall)} falling edges at the flops in the period from {rise[0]:.4g}")
    return float(rise[0]), float(fall[0])


def edge_length(starts, lengths, at):
    """10-90 % time of the one edge that spans the crossing at"""
    starts = np.asarray(starts, float)
    lengths = np.asarray(lengths, float)
    inside = (starts <= at) & (starts + lengths >= at)
    if np.count_nonzero(inside) != 1:
        raise ValueError(f"{np.count_nonzero(inside)} edges span the crossing at {at:.4g}")
    return float(lengths[inside][0])


def code_figures(wave, vdd, freq, events, stop):
    """duty, 10-90 % edges of i and q and the spacing errors, rising and falling, at every code of one run"""
    period = 1 / freq
    level = vdd / 2
    t = wave["time"]
    edges = {name: (mixer.crossings(t, wave[f"v({name})"], level, True), mixer.crossings(t, wave[f"v({name})"], level, False))
             for name in ("in_i", "in_q", "ck_i", "ck_q")}
    slopes = {side: [transition(t, wave[f"v(ck_{side})"], 0.1 * vdd, 0.9 * vdd, rising) for rising in (True, False)]
              for side in "iq"}
    rows = []
    for k, (step, code) in enumerate(events):
        next_step = events[k + 1][0] if k + 1 < len(events) else stop
        row = {"code": code}
        cycle = {}
        for side in "iq":
            rise, fall = clean_cycle(edges[f"in_{side}"][0], edges[f"ck_{side}"][0], edges[f"ck_{side}"][1],
                                     step, next_step, period)
            cycle[side] = (rise, fall)
            row[f"duty_{side}"] = float(mixer.duty([rise], [fall], period)[1][0])
            row[f"rise_ps_{side}"] = 1e12 * edge_length(*slopes[side][0], rise)
            row[f"fall_ps_{side}"] = 1e12 * edge_length(*slopes[side][1], fall)
        for n, edge in enumerate(("rise", "fall")):
            deg = mixer.spacing([cycle["i"][n]], [cycle["q"][n]], period)[1][0]
            row[f"error_{edge}"] = float(deg) - 90.0
        rows.append(row)
    return rows


def trim_code(codes, errors):
    """the crossing of the mean spacing error over code, and the code the calibration ends on: the
    passes keep the highest code whose spacing is too large and the centre lies one above it"""
    codes = np.asarray(codes, float)
    errors = np.asarray(errors, float)
    if len(codes) < 2 or len(codes) != len(errors) or not np.all(np.isfinite(errors)):
        raise ValueError("the crossing needs two or more codes with finite errors")
    order = np.argsort(codes)
    codes, errors = codes[order], errors[order]
    if np.any(np.diff(codes) == 0):
        raise ValueError("a code is given twice")
    above = errors > 0
    changes = np.flatnonzero(above[:-1] != above[1:])
    if len(changes) > 1 or (len(changes) == 1 and not above[changes[0]]):
        raise ValueError("the spacing error does not fall through zero once over the codes")
    if len(changes) == 0:
        crossing = -math.inf if not above[0] else math.inf
    else:
        i = changes[0]
        crossing = codes[i] + errors[i] / (errors[i] - errors[i + 1]) * (codes[i + 1] - codes[i])
    centre = min(max(math.ceil(crossing) if math.isfinite(crossing) else (0 if crossing < 0 else 16), 1), 15)
    return crossing, centre


def neighbours(crossing):
    """the codes on either side of the crossing inside 0 to 15"""
    if not math.isfinite(crossing):
        return [0] if crossing < 0 else [15]
    low = math.ceil(crossing) - 1
    return [c for c in (low, low + 1) if 0 <= c <= 15]


def worst_error(rows):
    """largest |duty - 50| over i and q of every row, with its row and side"""
    if not rows:
        raise ValueError("no duty to judge")
    found = None
    for row in rows:
        for side in "iq":
            value = row[f"duty_{side}"]
            if not math.isfinite(value):
                raise ValueError("duty is not finite")
            error = abs(value - 50.0)
            if found is None or error > found[0]:
                found = (error, row, side)
    return found


def run_codes(corner, tag, deck, cells, extra, freq, phase, codes):
    events, stop = schedule(phase, freq, codes)
    text = bench.set_params(deck, ring=f"{0.5 / freq:.6e}", edge=f"{EDGE:.4e}", trst=f"{RESET:.4e}",
                            tstop=f"{stop:.6e}", tmax=f"{TMAX:.3e}")
    for instance, cell in cells.items():
        text = set_cell(text, instance, cell)
    for name, value in bit_sources(events).items():
        text = bench.set_source(text, name, value)
    folder = bench.folder("duty", corner, tag)
    result = spice.run(bench.compose_text(text, corner, cells=CELLS, extra=extra), folder, "duty")
    wave = spice.read_wrdata(folder / "wave.txt", ["v(in_i)", "v(in_q)", "v(ck_i)", "v(ck_q)"])
    vdd = spice.corners()[corner]["vdd"]
    mixer.check_phase(wave, vdd, freq, phase)
    return code_figures(wave, vdd, freq, events, stop), result["_cpu_s"], result["_points"]


def one_seed(job):
    """every code run for one chip at both frequencies: 0, 7, 8 and 15, then the trimmed code,
    estimated again after each run until it has been run, with both codes beside the crossing when asked"""
    corner, seed, bias, phases, both = job
    cells, extra, devices = chip(seed) if seed else ({}, "", 0)
    deck = (BENCHES / "duty.sp").read_text()
    out = {"seed": seed, "devices": devices, "cpu_s": 0.0, "points": 0, "freqs": {}}
    for freq in FREQS:
        band, vctrl = bias[2 * freq]
        base = bench.set_params(deck, band=band, vc=f"{vctrl:.4f}")
        n = round(2 * freq / F_REF)
        rows, runs = [], 0
        todo = list(CODES)
        while todo:
            if runs > EXTRA_RUNS:
                raise spice.SimError(f"seed {seed} n{n}: the trimmed code kept moving after {EXTRA_RUNS} extra runs")
            found, used, points = run_codes(corner, f"seed{seed}_n{n}_run{runs}", base, cells, extra, freq,
                                            phases[freq], todo)
            rows += found
            out["cpu_s"] += used
            out["points"] += points
            runs += 1
            crossing, centre = trim_code([r["code"] for r in rows], [(r["error_rise"] + r["error_fall"]) / 2 for r in rows])
            done = {r["code"] for r in rows}
            todo = sorted({c for c in [centre] + (neighbours(crossing) if both else []) if c not in done})
        out["freqs"][n] = {"rows": sorted(rows, key=lambda r: r["code"]), "crossing": crossing, "centre": centre,
                           "band": band, "vctrl": vctrl, "runs": runs}
    return out


def report(results):
    """per-seed lines and the figures, over both frequencies and for each"""
    figures = {}
    every, trimmed = [], []
    for n in sorted({n for r in results for n in r["freqs"]}):
        rows_n, trim_n, change = [], [], []
        for r in results:
            f = r["freqs"][n]
            beside = neighbours(f["crossing"])
            for row in f["rows"]:
                mark = " trimmed" if row["code"] == f["centre"] else (" beside the crossing" if row["code"] in beside else "")
                print(f"seed {r['seed']} n{n} code {row['code']:2d}: duty i {row['duty_i']:.3f} % q {row['duty_q']:.3f} %, "
                      f"q less i {row['duty_q'] - row['duty_i']:+.3f} %, spacing error rise {row['error_rise']:+.3f} "
                      f"fall {row['error_fall']:+.3f} deg{mark}")
            print(f"seed {r['seed']} n{n}: crossing at code {f['crossing']:.2f}, trimmed code {f['centre']}, "
                  f"band {f['band']} vctrl {f['vctrl']:.4f} V, {f['runs']} runs")
            rows_n += f["rows"]
            trim_n += [row for row in f["rows"] if row["code"] == f["centre"]]
            change += [max(x[f"duty_{s}"] for x in f["rows"]) - min(x[f"duty_{s}"] for x in f["rows"]) for s in "iq"]
        error, row, side = worst_error(rows_n)
        print(f"n{n}: worst duty error {error:.3f} % on {side} at code {row['code']}")
        figures[f"worst_error_pct_n{n}"] = error
        figures[f"dq_minus_di_max_pct_n{n}"] = max(abs(x["duty_q"] - x["duty_i"]) for x in rows_n)
        figures[f"dq_minus_di_trim_max_pct_n{n}"] = max(abs(x["duty_q"] - x["duty_i"]) for x in trim_n)
        figures[f"duty_code_change_max_pct_n{n}"] = max(change)
        figures[f"duty_mean_pct_n{n}"] = float(np.mean([x[f"duty_{s}"] for x in rows_n for s in "iq"]))
        for edge in ("rise", "fall"):
            figures[f"{edge}_max_ps_n{n}"] = max(x[f"{edge}_ps_{s}"] for x in rows_n for s in "iq")
        every += rows_n
        trimmed += trim_n
    figures["worst_error_pct"] = worst_error(every)[0]
    figures["dq_minus_di_max_pct"] = max(abs(x["duty_q"] - x["duty_i"]) for x in every)
    figures["dq_minus_di_trim_max_pct"] = max(abs(x["duty_q"] - x["duty_i"]) for x in trimmed)
    return figures


def seed_list(text):
    """chip seeds from a count (1 to it) or a range such as 17-32"""
    first, dash, last = text.partition("-")
    try:
        seeds = list(range(int(first), int(last) + 1)) if dash else list(range(1, int(first) + 1))
    except ValueError:
        raise ValueError(f"seeds {text!r}: a count or a range such as 1-64") from None
    if not seeds or seeds[0] < 1:
        raise ValueError(f"seeds {text!r}: no seed, or one below 1")
    return seeds


def print_cpu():
    times = os.times()
    print(f"cpu_min = {(times.user + times.system + times.children_user + times.children_system) / 60:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.env_corner())
    parser.add_argument("--seeds", default=str(CI_SEEDS), help="chips: a count from seed 1, or a range such as 17-32")
    parser.add_argument("--neighbours", action="store_true", help="run both codes beside the crossing, not the trimmed one alone")
    parser.add_argument("--nominal", action="store_true", help="one chip without mismatch, reported as seed 0")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="seeds run in parallel")
    args = parser.parse_args(argv)
    corner = args.corner
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        seeds = [0] if args.nominal else seed_list(args.seeds)
    except ValueError as error:
        parser.error(str(error))

    bias, ring_cpu = mixer.ring_bias(corner, [2 * f for f in FREQS], start=START_BAND.get(corner, mixer.BAND))
    phases = {}
    for freq in FREQS:
        phases[freq], used = mixer.input_phase(corner, freq)
        ring_cpu += used
    jobs = [(corner, seed, bias, phases, args.neighbours) for seed in seeds]
    results, failed = [], []
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for job, future in [(job, pool.submit(one_seed, job)) for job in jobs]:
            try:
                results.append(future.result())
            except (spice.SimError, ValueError) as error:
                failed.append(f"seed {job[1]}: failed: {error}")
    if not results:
        print("\n".join(failed))
        print_cpu()
        return 1

    c = spice.corners()[corner]
    print(f"schematic, corner {corner} ({c['process']}, {c['vdd']} V, {c['temp']} C), clock from a ring-rate pulse "
          f"through two inverters into the /2; max step {TMAX * 1e12:g} ps")
    if args.nominal:
        print("no mismatch: every transistor at its nominal threshold (seed 0)")
    else:
        print(f"mismatch: every transistor of the /2, both mixers (each of their 15 cells its own), both buffers, the "
              f"eight flops and the detector carries its own delvtrand drawn at {SIGMA * 1e3:g} mV sigma; "
              f"chip seeds {seeds[0]} to {seeds[-1]}, instance seeds 1000 s + 1 to 6 (/2, mixer i, mixer q, "
              f"buffer i, buffer q, detector) and 1000 s + 11 to 18 (flops); {results[0]['devices']} transistors "
              f"a chip; the bench's clock and reset drivers and the /M input stand-in carry none")
    figures = report(results)
    if failed:
        print("\n".join(failed))
        print(f"{len(failed)} of {len(seeds)} seeds did not run through, so no figure is given")
        print_cpu()
        return 1
    spice_cpu = sum(r["cpu_s"] for r in results)
    points = sum(r["points"] for r in results)
    if not points:
        raise spice.SimError("the runs reported no time points")
    figures["seeds"] = 0 if args.nominal else len(seeds)
    figures["ms_per_point"] = 1e3 * spice_cpu / points
    figures["bias_cpu_min"] = ring_cpu / 60
    times = os.times()
    figures["cpu_min"] = (times.user + times.system + times.children_user + times.children_system) / 60
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
