import argparse
import csv
import io
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
import textwrap
import tomllib
from pathlib import Path

import numpy as np

from qclk import mc, plotdata

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "qclk.limits.toml"
F_REF = 250e6

# what each bench's figures are, and words that its log must hold for that to be true of the run
SOURCES = {
    "bands": ("schematic", "schematic"),
    "model": ("model", "rows from the model"),
    "loop": ("schematic", "on transistors"),
    "quad": ("schematic", "schematic"),
    "duty": ("schematic", "schematic"),
    "spur": ("schematic", "schematic"),
    "power": ("schematic", "(schematic)"),
    "logic": ("model, rtl in Icarus", "(model)"),
    "reset": ("rtl in Icarus", "in icarus"),
    "flow": ("routed netlist, OpenROAD", "stock asap7 openroad flow"),
}
ROW_SOURCES = {
    "lock_time": ("model, the rtl's sequence in Icarus", "the rtl's sequence in icarus around the model"),
    "random_jitter": ("model, estimate from device noise", "an estimate from device noise"),
    "random_jitter_stretch": ("model, estimate from device noise", "an estimate from device noise"),
    "model_agreement": ("model against schematic", "model at"),
}

# rows run on a few seeds a corner in signoff; the mismatch run over many seeds (make mc) stands in
# signoff/pending under the project's own key when it misses
SAMPLED = {"quadrature_error": "quad_yield"}
SAMPLED_REASON = re.compile(r"make mc at (?P<corner>\w+), (?P<seeds>\d+) seeds: (?P<over>\d+) over "
                            r"(?P<limit>[0-9.]+) deg after trim \(worst (?P<worst>[0-9.]+) deg")
NUMBERS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight"}

TOP_PINS = [
    ("vdd", ["vdd"], "supply", "0.7 V +-5 %"),
    ("vss", ["vss"], "ground", ""),
    ("ref", ["ref"], "in", "250 MHz reference, also the clock of the comparator and the window monitor"),
    ("rst", ["rst"], "in", "holds the PFD idle"),
    ("rstm", ["rstm"], "in", "holds /M in reset"),
    ("pd", ["pd"], "in", "ring power-down, also holds the /2 in reset"),
    ("cen_en", ["cen_en"], "in", "enables the centring integrator"),
    ("b0-b2", ["b0", "b1", "b2"], "in", "ring band, 0 slowest"),
    ("icp0-icp3", ["icp0", "icp1", "icp2", "icp3"], "in", "pump code, Icp = Iu (6 + code)"),
    ("m0, m1", ["m0", "m1"], "in", "divider code, M = 13 + m0 + 2 m1"),
    ("presel0, presel1", ["presel0", "presel1"], "in", "vctrl preset: 01 vpre_lo, 10 vpre_mid, 11 vpre_hi, 00 none"),
    ("ti1-ti15", [f"ti{k}" for k in range(1, 16)], "in", "mixer code D on I, thermometer"),
    ("tq1-tq15", [f"tq{k}" for k in range(1, 16)], "in", "mixer code 15 - D on Q, thermometer"),
    ("swap", ["swap"], "in", "detector polarity"),
    ("az", ["az"], "in", "comparator inputs shorted"),
    ("os0-os3", ["os0", "os1", "os2", "os3"], "in", "comparator offset trim, a higher code raises the trip"),
    ("ck_i, ck_q", ["ck_i", "ck_q"], "out", "I and Q clocks, 3.25-4.0 GHz, each driving four serializer flops"),
    ("dec", ["dec"], "out", "comparator decision, taken on the rising edge of ref"),
    ("lo, hi", ["lo", "hi"], "out", "window monitor flags, vctrl below vpre_lo or above vpre_hi"),
]

CONDITIONS = [
    ("supply", "0.7 V +-5 % (0.665-0.735 V)"),
    ("junction temperature", "-40 to 125 C"),
    ("reference", "250 MHz"),
    ("feedback ratio N", "26-32 (M = 13-16 after the /2)"),
    ("ring", "6.5-8.0 GHz"),
    ("I and Q outputs", "3.25-4.0 GHz"),
]


class DatasheetError(RuntimeError):
    pass


# reading the run

def read_table(path, columns, numbers=(), blanks=()):
    """rows of a csv file with exactly these columns; numbers are parsed, a blank allowed only in blanks"""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != list(columns):
        raise DatasheetError(f"{path}: header {lines[0] if lines else 'missing'}, expected {','.join(columns)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(columns):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, {len(columns)} expected")
        row = dict(zip(columns, fields))
        for name in numbers:
            text = row[name].strip()
            if text == "" and name in blanks:
                row[name] = None
                continue
            try:
                row[name] = float(text)
            except ValueError:
                raise DatasheetError(f"{path} line {number}: {name} {text!r} is not a number") from None
            if not math.isfinite(row[name]):
                raise DatasheetError(f"{path} line {number}: {name} is {text}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def log_figures(text):
    """every 'name = number' line of a bench's log, by name, in order"""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures.setdefault(match.group(1), []).append(value)
    return figures


def where_folder(where):
    """spec/BENCH/<folder> of a values.csv place: 'tt' or 'ss_hot temp=125' (ss_hot_temp_125)"""
    return "_".join(part.replace("=", "_") for part in where.split())


def where_label(where):
    corner, *rest = where.split()
    parts = [corner]
    for part in rest:
        key, _, value = part.partition("=")
        parts.append(f"{value} C" if key == "temp" else part)
    return ", ".join(parts)


class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        path = self.folder / "report.json"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        try:
            report = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        for key in ("name", "verdict", "not_run", "checks"):
            if key not in report:
                raise DatasheetError(f"{path} has no {key}")
        if report["verdict"] not in ("PASS", "OPEN", "FAIL"):
            raise DatasheetError(f"{path}: verdict {report['verdict']}, not a whole run")
        if report["not_run"]:
            raise DatasheetError(f"{path}: checks {', '.join(report['not_run'])} not run, not a whole run")
        if "spec" not in report["checks"]:
            raise DatasheetError(f"{path} has no spec check")
        self.report = report
        self.items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
        self.values = {}
        for row in read_table(self.folder / "spec" / "values.csv", ["row", "where", "value", "unit", "netlist"],
                              numbers=["value"]):
            self.values.setdefault(row["row"], []).append(row)
        self.logs = {}

    def log(self, bench, where):
        key = (bench, where_folder(where))
        if key not in self.logs:
            path = self.folder / "spec" / bench / key[1] / "command.log"
            if not path.is_file():
                raise DatasheetError(f"{path} is missing")
            text = path.read_text(errors="replace")
            self.logs[key] = (path, text, log_figures(text))
        return self.logs[key]

    def figure(self, bench, where, name):
        path, _, figures = self.log(bench, where)
        values = figures.get(name, [])
        if len(values) != 1:
            raise DatasheetError(f"{path}: {name} printed {len(values)} times, once expected")
        return values[0]

    def folder_of(self, bench, where):
        return self.folder / "spec" / bench / where_folder(where) / bench


# results

def read_pending(path):
    """key and reason of each row of signoff/pending"""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    rows = {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip() or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path} line {number}: {parts[0]} has no reason")
        if parts[0] in rows:
            raise DatasheetError(f"{path} line {number}: {parts[0]} twice")
        rows[parts[0]] = parts[1].strip()
    return rows


def sampled_status(row, key, reason, seeds):
    """status of a row met on the CI seeds whose mismatch run, listed under key, misses"""
    found = SAMPLED_REASON.match(reason)
    if not found:
        raise DatasheetError(f"signoff/pending {key}: reason does not start 'make mc at CORNER, S seeds: K over "
                             f"L deg after trim (worst W deg': {reason[:80]!r}")
    if float(found["limit"]) != row["max"]:
        raise DatasheetError(f"signoff/pending {key}: judged at {found['limit']} deg, the row's limit is "
                             f"{row['max']:g}")
    if int(found["over"]) < 1 or int(found["over"]) > int(found["seeds"]):
        raise DatasheetError(f"signoff/pending {key}: {found['over']} of {found['seeds']} seeds over the limit")
    if float(found["worst"]) <= row["max"]:
        raise DatasheetError(f"signoff/pending {key}: worst {found['worst']} deg is within the limit")
    count = NUMBERS.get(seeds, str(seeds))
    return (f"missed under mismatch: {found['over']} of {found['seeds']} seeds at {found['corner']} over "
            f"{found['limit']} deg (worst {found['worst']} deg), listed as {key}; the {count} CI seeds a corner "
            f"meet it")


def ci_seeds(run, bench, corners):
    """seeds the bench ran at each corner, the same count at every one"""
    counts = set()
    for corner in corners:
        log, text, _ = run.log(bench, corner)
        try:
            counts.add(len(mc.quad_rows(text)))
        except mc.McError as error:
            raise DatasheetError(f"{log}: {error}") from None
    if len(counts) != 1 or 0 in counts:
        raise DatasheetError(f"the {bench} bench ran {sorted(counts)} seeds at its corners")
    return counts.pop()


def load_limits(path=LIMITS):
    data = tomllib.loads(Path(path).read_text())
    if not data.get("corner") or not data.get("spec"):
        raise DatasheetError(f"{path} has no corners or no rows")
    return data


def source_of(row, run, bench, where):
    """the row's source from the fixed table, held against what the bench's log says"""
    if row["name"] in ROW_SOURCES:
        source, words = ROW_SOURCES[row["name"]]
    elif bench in SOURCES:
        source, words = SOURCES[bench]
    else:
        raise DatasheetError(f"no source is known for bench {bench} (row {row['name']})")
    path, text, _ = run.log(bench, where)
    if words.lower() not in text.lower():
        raise DatasheetError(f"{path} does not say '{words}', so row {row['name']} cannot be called {source}")
    return source


def margin_of(row, value):
    """distance inside the limit, negative outside; None for a row with no limit"""
    margins = []
    if "max" in row:
        margins.append(row["max"] - value)
    if "min" in row:
        margins.append(value - row["min"])
    return min(margins) if margins else None


def worst_of(row, entries):
    """the entry nearest to or furthest past the limit; the largest where a row has none"""
    if "max" not in row and "min" not in row:
        return max(entries, key=lambda e: e["value"])
    return min(entries, key=lambda e: margin_of(row, e["value"]))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {fmt(row['min'])}{unit}")
    if "max" in row:
        parts.append(f"at most {fmt(row['max'])}{unit}")
    return ", ".join(parts) or "printed only"


def fmt(value, sign=False, digits=4):
    if value == int(value) and abs(value) < 1e6:
        text = str(int(value))
        return f"+{text}" if sign and value > 0 else text
    text = f"{value:.{digits}g}"
    return f"+{text}" if sign and value > 0 else text


def results(limits, run, project=None):
    """one line a row and corner it runs at: worst figure there, where, margin, source and status;
    project: the rows of signoff/pending by key, read for the rows in SAMPLED"""
    corners = [c["name"] for c in limits["corner"]]
    project = project or {}
    lines = []
    for row in limits["spec"]:
        name = row["name"]
        bench, _, figure = row["figure"].partition(".")
        stretch = bool(row.get("stretch"))
        item = run.items.get(name)
        if item is None and not stretch:
            raise DatasheetError(f"report.json has no spec item {name}")
        pending = item.get("pending") if item else None
        entries = run.values.get(name, [])
        allowed = row.get("corners", corners)
        key = SAMPLED.get(name)
        sampled = None
        if key in project and not stretch:
            sampled = sampled_status(row, key, project[key], ci_seeds(run, bench, allowed))
        for entry in entries:
            if entry["where"].split()[0] not in allowed:
                raise DatasheetError(f"values.csv: row {name} at {entry['where']}, which is not among its corners")
            if entry["unit"] != row.get("unit", ""):
                raise DatasheetError(f"values.csv: row {name} in {entry['unit']!r}, the limits say "
                                     f"{row.get('unit', '')!r}")
        for where in sorted({e["where"] for e in entries}):
            printed = sorted(run.log(bench, where)[2].get(figure, []))
            listed = sorted(e["value"] for e in entries if e["where"] == where)
            if len(printed) != len(listed) or not np.allclose(printed, listed, rtol=1e-6, atol=1e-12):
                raise DatasheetError(f"row {name} at {where}: values.csv has {listed}, the bench's log printed "
                                     f"{figure} = {printed}")
        row_lines = []
        for corner in allowed:
            here = [e for e in entries if e["where"].split()[0] == corner]
            line = dict(row=name, corner=corner, limit=limit_text(row), unit=row.get("unit", ""), bench=bench,
                        stretch=stretch, pending=pending, value=None, where=corner, margin=None, source="")
            if here:
                worst = worst_of(row, here)
                margin = margin_of(row, worst["value"])
                sources = {source_of(row, run, bench, e["where"]) for e in here}
                if len(sources) != 1:
                    raise DatasheetError(f"row {name} at {corner} has sources {sorted(sources)}")
                line.update(value=worst["value"], where=worst["where"], margin=margin, source=sources.pop(),
                            spread=(min(e["value"] for e in here), max(e["value"] for e in here)))
                met = margin is None or margin >= 0
                if stretch:
                    line["status"] = "stretch, printed only"
                elif met and sampled:
                    line.update(status=sampled, sampled=(key, project[key]))
                else:
                    line["status"] = "met" if met else ("missed, pending" if pending else "missed")
            else:
                line["status"] = ("stretch, no figure" if stretch else
                                  "no figure, pending" if pending else "no figure")
            row_lines.append(line)
        if not stretch:
            bad = [line for line in row_lines if line["value"] is None or (line["margin"] or 0) < 0]
            if item["status"] == "pass" and bad:
                raise DatasheetError(f"report.json says row {name} passed, but at {bad[0]['corner']} it is "
                                     f"{bad[0]['status']}")
            if item["status"] != "pass" and not bad:
                raise DatasheetError(f"report.json says row {name} {item['status']} ({item.get('text', '')}), but "
                                     f"every corner's figure meets the limit")
        lines += row_lines
    return lines


# plots

def plot_style():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7, "figure.dpi": 100})
    return plt


def save(plt, figure, path, run_name, source, command):
    """the figure with its run, source and command at its foot, in 128 colours to keep it small"""
    from PIL import Image, PngImagePlugin

    foot = textwrap.fill(f"{run_name}; {source}. Generated by {command}", int(figure.get_figwidth() * 26))
    figure.text(0.005, 0.005, foot, fontsize=6, color="0.35", ha="left", va="bottom")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    info = PngImagePlugin.PngInfo()
    for key, value in (("Title", path.name), ("Source", f"{run_name}; {source}"),
                       ("Description", f"generated by {command}")):
        info.add_text(key, value)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True, pnginfo=info)
    size = path.stat().st_size
    if size > 150e3:
        raise DatasheetError(f"{path} is {size / 1e3:.0f} kB, over 150 kB")


def corner_rows(limits):
    return [(c["name"], float(c["temp"])) for c in limits["corner"]]


def tuning_data(run, limits):
    out = {}
    for corner, temp in corner_rows(limits):
        path = run.folder_of("model", corner) / plotdata.TUNING
        rows = read_table(path, ["temp_c", "band", "vctrl_v", "ring_hz"], numbers=["temp_c", "band", "vctrl_v",
                                                                                  "ring_hz"])
        own = [r for r in rows if r["temp_c"] == temp]
        bands = sorted({int(r["band"]) for r in own})
        if bands != list(range(8)):
            raise DatasheetError(f"{path}: bands {bands} at {temp:g} C, 0 to 7 expected")
        presets = {name: run.figure("model", corner, f"vpre_{name}_v") for name in ("lo", "mid", "hi")}
        out[corner] = dict(temp=temp, rows=own, presets=presets)
    return out


def plot_tuning(plt, data, path, run_name, command):
    figure, axes = plt.subplots(1, len(data), figsize=(9, 3.2), sharey=True)
    for ax, (corner, d) in zip(np.atleast_1d(axes), data.items()):
        for band in range(8):
            rows = sorted((r for r in d["rows"] if r["band"] == band), key=lambda r: r["vctrl_v"])
            ax.plot([r["vctrl_v"] for r in rows], [r["ring_hz"] / 2e9 for r in rows], marker=".", ms=3,
                    label=f"band {band}")
        ax.axhspan(3.25, 4.0, color="0.9", zorder=0)
        for name, volts in d["presets"].items():
            ax.axvline(volts, color="0.5", lw=0.6, ls="--" if name != "mid" else ":")
        ax.set_title(f"{corner}, {d['temp']:g} C")
        ax.set_xlabel("vctrl (V)")
        ax.grid(alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("I/Q frequency, ring / 2 (GHz)")
    np.atleast_1d(axes)[-1].legend(loc="upper left", ncol=2)
    figure.suptitle("Tuning curves of every band, ring tables of the model bench (schematic decks)\nshaded: "
                    "3.25-4.0 GHz; dashed: vpre_lo and vpre_hi, dotted: vpre_mid")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(plt, figure, path, run_name, "schematic, ring tables measured by the model bench", command)


def worst_corner(run, limits, name, pick=max):
    """the corner whose model bench printed the largest (or least) figure; ties go to the first corner"""
    values = {corner: run.figure("model", corner, name) for corner, _ in corner_rows(limits)}
    best = pick(values.values())
    return next(corner for corner, value in values.items() if value == best), values


def lock_data(run, limits):
    corner, times = worst_corner(run, limits, "lock_time_us")
    m = int(run.figure("model", corner, "lock_time_m"))
    path = run.folder_of("model", corner) / plotdata.lock_name(m)
    columns = ["t_us", "state", "band", "code", "presel", "vctrl_v", "vcen_v", "ring_hz", "target_hz", "lock"]
    rows = read_table(path, columns, numbers=[c for c in columns if c != "state"])
    locked = [r for r in rows if r["lock"]]
    if not locked or abs(locked[0]["t_us"] - times[corner]) > 0.5e6 / F_REF:
        raise DatasheetError(f"{path}: lock at {locked[0]['t_us'] if locked else 'no'} us, the log says "
                             f"lock_time_us = {times[corner]}")
    return dict(corner=corner, m=m, lock_us=times[corner], rows=rows)


def plot_lock(plt, data, path, run_name, command):
    rows = data["rows"]
    t = np.array([r["t_us"] for r in rows])
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(8, 5.2), sharex=True,
                                                 gridspec_kw=dict(height_ratios=[2, 1.3, 1]))
    ring = np.array([r["ring_hz"] for r in rows])
    target = rows[0]["target_hz"]
    top.plot(t, ring / 2e9, lw=0.9, label="I/Q frequency (ring / 2)")
    top.axhline(target / 2e9, color="k", lw=0.6, ls="--", label=f"target, N = {2 * data['m']}")
    top.set_ylabel("GHz")
    top.legend(loc="lower right")
    middle.plot(t, [r["vctrl_v"] for r in rows], lw=0.9, label="vctrl")
    middle.plot(t, [r["vcen_v"] for r in rows], lw=0.9, label="vcen")
    middle.set_ylabel("V")
    middle.legend(loc="lower right")
    states = []
    for r in rows:
        if r["state"] not in states:
            states.append(r["state"])
    bottom.step(t, [states.index(r["state"]) for r in rows], where="post", lw=0.9, color="C0")
    bottom.set_yticks(range(len(states)))
    bottom.set_yticklabels(states, fontsize=6)
    bottom.set_ylim(-0.5, len(states) - 0.5)
    bottom.set_ylabel("sequencer state", color="C0")
    band = bottom.twinx()
    band.step(t, [r["band"] for r in rows], where="post", lw=0.9, color="C3")
    band.set_ylim(-0.5, 7.5)
    band.set_yticks(range(8))
    band.tick_params(labelsize=6)
    band.set_ylabel("band", color="C3")
    bottom.set_xlabel("time from reset release (us)")
    for ax in (top, middle, bottom):
        ax.axvline(data["lock_us"], color="0.4", lw=0.6, ls=":")
        ax.grid(alpha=0.3)
    figure.suptitle(f"Lock from reset at {data['corner']}, M = {data['m']}, the lock_time row's worst, lock at "
                    f"{data['lock_us']:.3f} us (dotted)\nthe rtl's sequence in Icarus around the model")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, path, run_name, "model with the rtl in Icarus", command)


NOISE_SOURCES = ["ring", "pump", "bias", "r1", "cent"]


def noise_data(run, limits):
    corner, _ = worst_corner(run, limits, "rj_ps")
    path = run.folder_of("model", corner) / plotdata.NOISE
    columns = ["f_hz"] + [f"{name}_s2hz" for name in NOISE_SOURCES]
    rows = read_table(path, columns, numbers=columns)
    f = np.array([r["f_hz"] for r in rows])
    if np.any(np.diff(f) <= 0):
        raise DatasheetError(f"{path}: frequencies do not rise")
    parts = {name: np.array([r[f"{name}_s2hz"] for r in rows]) for name in NOISE_SOURCES}
    rms = {name: math.sqrt(float(np.trapezoid(parts[name], f))) for name in NOISE_SOURCES}
    rms["total"] = math.sqrt(sum(v**2 for v in rms.values()))
    for name in NOISE_SOURCES + ["total"]:
        printed = run.figure("model", corner, "rj_ps" if name == "total" else f"rj_{name}_ps") * 1e-12
        if abs(rms[name] - printed) > max(0.005 * printed, 2e-16):
            raise DatasheetError(f"{path}: {name} integrates to {rms[name] * 1e12:.4f} ps, the log printed "
                                 f"{printed * 1e12:.4f} ps")
    n = int(run.figure("model", corner, "rj_n"))
    return dict(corner=corner, n=n, f=f, parts=parts, rms=rms)


def plot_noise(plt, data, path, run_name, command):
    carrier = data["n"] * F_REF / 2
    figure, ax = plt.subplots(figsize=(7, 4))
    total = sum(data["parts"].values())
    for name in NOISE_SOURCES + ["total"]:
        density = total if name == "total" else data["parts"][name]
        level = 10 * np.log10(np.maximum((2 * math.pi * carrier) ** 2 * density / 2, 1e-30))
        ax.semilogx(data["f"], level, lw=1.6 if name == "total" else 0.9, color="k" if name == "total" else None,
                    label=f"{name}: {data['rms'][name] * 1e12:.3g} ps rms")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel(f"L(f) at {carrier / 1e9:.2f} GHz I/Q (dBc/Hz)")
    ax.set_ylim(bottom=max(ax.get_ylim()[0], -200))
    ax.grid(alpha=0.3, which="both")
    ax.legend(title="integrated 10 kHz-100 MHz", loc="lower left")
    ax.set_title(f"Phase noise by source at {data['corner']}, N = {data['n']}, the worst case of the random_jitter "
                 f"row:\nan estimate from device noise, shaped by the closed loop (model); /2, mixers and buffers "
                 f"not included")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, path, run_name, "model, estimate from device noise", command)


def trim_data(run, limits):
    out = {}
    for corner, _ in corner_rows(limits):
        log, text, _ = run.log("quad", corner)
        try:
            cases = [row for row in mc.quad_rows(text) if "failed" not in row]
        except mc.McError as error:
            raise DatasheetError(f"{log}: {error}") from None
        if not cases:
            raise DatasheetError(f"{log} holds no finished seed")
        worst = max(cases, key=lambda row: abs(row["trimmed"]))
        seed, n, trimmed = worst["seed"], worst["n"], worst["trimmed"]
        path = run.folder_of("quad", corner) / f"n{n}_s{seed}" / plotdata.TRIM
        columns = ["decision", "code", "swap", "az", "os", "dec", "error_rise_deg", "error_fall_deg"]
        rows = read_table(path, columns, numbers=columns, blanks=("error_rise_deg", "error_fall_deg"))
        out[corner] = dict(seed=seed, n=n, trimmed=trimmed, rows=rows)
    return out


def plot_trim(plt, data, path, run_name, command):
    figure, axes = plt.subplots(1, len(data), figsize=(9, 3.7), sharey=True)
    errors = [r[f"error_{edge}_deg"] for d in data.values() for r in d["rows"] for edge in ("rise", "fall")
              if r[f"error_{edge}_deg"] is not None]
    span = max([3.5] + [abs(e) * 1.1 for e in errors])
    for ax, (corner, d) in zip(np.atleast_1d(axes), data.items()):
        rows = d["rows"]
        number = [r["decision"] for r in rows]
        for r in rows:
            if r["az"] or r["swap"]:
                ax.axvspan(r["decision"] - 0.5, r["decision"] + 0.5, lw=0, alpha=0.25,
                           color="C2" if r["az"] else "C9")
        ax.step(number, [r["code"] for r in rows], where="mid", lw=0.9, color="C0", label="code D")
        ax.set_ylim(-0.5, 15.5)
        ax.set_xlabel("decision")
        ax.grid(alpha=0.3)
        right = ax.twinx()
        for edge, marker in (("rise", "^"), ("fall", "v")):
            kept = [r for r in rows if r[f"error_{edge}_deg"] is not None]
            right.plot([r["decision"] for r in kept], [r[f"error_{edge}_deg"] for r in kept], marker, ms=3,
                       color="C3" if edge == "rise" else "C1", label=f"spacing error, {edge}")
        right.axhspan(-3, 3, color="0.5", alpha=0.12, lw=0)
        right.set_ylim(-span, span)
        if corner == list(data)[-1]:
            right.set_ylabel("I-to-Q spacing error at that code (deg)")
        ax.set_title(f"{corner}: seed {d['seed']}, N = {d['n']}, trimmed {d['trimmed']:+.2f} deg")
        if corner == list(data)[-1]:
            lines = ax.get_legend_handles_labels()
            more = right.get_legend_handles_labels()
            right.legend(lines[0] + more[0], lines[1] + more[1], loc="upper right")
    np.atleast_1d(axes)[0].set_ylabel("mixer code D")
    figure.suptitle("Quadrature trim, the logic's sequence one decision at a time on transistors under mismatch\n"
                    "quad bench, worst seed of each corner; spacing error where the code was settled on transistors\n"
                    "grey: +-3 deg, green: az (offset search), blue: swap")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(plt, figure, path, run_name, "schematic", command)


def routed_layout(run, path):
    """the flow bench's routed logic in this run, drawn by qclk.layout_png in the python that has klayout"""
    flow = (run.folder / "spec" / "flow" / "tt" / "flow").resolve()
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise DatasheetError("PYTHON_EXE, the python with the klayout module, is not set")
    done = subprocess.run([python, "-m", "qclk.layout_png", str(flow), "--out", str(Path(path).resolve()), "--width",
                           "540"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not Path(path).is_file():
        raise DatasheetError(f"qclk.layout_png on {flow} failed: {(done.stderr or done.stdout).strip()[-400:]}")


def plot_routed(plt, layout, path, run_name, command):
    image = plt.imread(str(layout))
    height, width = image.shape[:2]
    figure = plt.figure(figsize=(6.0, 0.8 + 5.4 * height / width))
    ax = figure.add_axes((0.05, 0.07, 0.9, 0.85))
    ax.imshow(image, interpolation="antialiased")
    ax.set_axis_off()
    figure.suptitle("qc_logic after the stock ASAP7 OpenROAD flow, routed (M1 grey, M2 to M7 in colour)")
    save(plt, figure, path, run_name, "routed layout of the flow bench", command)


# the document

def list_table(header, rows, widths, title=""):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1",
             f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        for k, cell in enumerate(row):
            mark = "   * -" if k == 0 else "     -"
            lines.append(f"{mark} {cell}" if str(cell) else mark)
    return "\n".join(lines)


def section_table(path, heading):
    """the first list-table under a heading of a reST file"""
    text = Path(path).read_text()
    match = re.search(rf"(?m)^{re.escape(heading)}\n-+\n(.*?)(?=^\S[^\n]*\n-+\n|\Z)", text, re.S)
    if not match:
        raise DatasheetError(f"{path} has no section {heading}")
    lines = match.group(1).splitlines()
    for start, line in enumerate(lines):
        if line.startswith(".. list-table::"):
            break
    else:
        raise DatasheetError(f"{path}: section {heading} has no list-table")
    block = [lines[start]]
    for line in lines[start + 1:]:
        if line.strip() and not line.startswith(" "):
            break
        block.append(line)
    return "\n".join(block).rstrip()


def block_diagram(path):
    match = re.search(r"(?ms)^```\n(.*?)^```", Path(path).read_text())
    if not match:
        raise DatasheetError(f"{path} holds no block diagram")
    return "::\n\n" + "\n".join("   " + line if line else "" for line in match.group(1).rstrip().splitlines())


def top_ports(path):
    text = Path(path).read_text()
    match = re.search(r"(?ms)^\.subckt qc_top (.*?)$(.*?)^(?!\+)", text)
    if not match:
        raise DatasheetError(f"{path} has no qc_top")
    ports = match.group(1).split() + [p for line in match.group(2).splitlines() if line.startswith("+")
                                      for p in line[1:].split()]
    listed = [p for _, group, _, _ in TOP_PINS for p in group]
    if ports != listed:
        raise DatasheetError(f"{path}: qc_top's ports {ports} are not the datasheet's {listed}")
    return ports


def logic_ports(path, table):
    ports = re.findall(r"(?m)^\s*(?:input|output)\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", Path(path).read_text())
    if not ports:
        raise DatasheetError(f"{path} has no ports")
    missing = [p for p in ports if f"``{p}" not in table]
    if missing:
        raise DatasheetError(f"doc/logic.rst's port table lacks {missing}")
    return ports


def results_table(lines, run_name):
    body = []
    previous = None
    for line in lines:
        unit = f" {line['unit']}" if line["unit"] and line["value"] is not None else ""
        figure = fmt(line["value"], digits=5) + unit if line["value"] is not None else "none"
        margin = fmt(line["margin"], sign=True) + unit if line["margin"] is not None else ""
        body.append([line["row"], where_label(line["where"]),
                     line["limit"] if line["row"] != previous else "", figure, margin, line["source"],
                     line["status"]])
        previous = line["row"]
    return list_table(["row", "corner", "limit", "figure", "margin", "source", "status"], body,
                      [18, 14, 16, 12, 9, 17, 14], f"Results, {run_name}")


def open_rows(lines, run):
    rows, seen = [], set()
    for line in lines:
        if line["pending"] and line["row"] not in seen:
            seen.add(line["row"])
            rows.append([line["row"], line["pending"]])
    for line in lines:
        if line.get("sampled") and line["sampled"][0] not in seen:
            seen.add(line["sampled"][0])
            rows.append(list(line["sampled"]))
    return rows


def checks_table(report):
    rows = []
    for name, check in report["checks"].items():
        items = check.get("items", [])
        passed = sum(item.get("status") == "pass" for item in items)
        listed = sum(bool(item.get("pending")) for item in items)
        rows.append([name, check.get("status", ""), f"{passed} of {len(items)}" if items else "",
                     str(listed) if listed else ""])
    return list_table(["check", "status", "items passed", "items pending"], rows, [20, 15, 20, 20])


def wrap(line, width=100):
    """prose lines folded at the width; tables, literal blocks and directives stay as they are"""
    if len(line) <= width or line.startswith((" ", "..", "::")):
        return line
    return textwrap.fill(line, width, break_long_words=False, break_on_hyphens=False)


def rst_image(name, caption):
    text = textwrap.fill(caption, 97, break_long_words=False, break_on_hyphens=False)
    return f".. figure:: {name}\n   :width: 100%\n\n" + textwrap.indent(text, "   ") + "\n"


def document(run, run_name, command, lines, pictures, limits, root=ROOT):
    logic_doc = root / "doc" / "logic.rst"
    port_table = section_table(logic_doc, "Ports")
    logic_ports(root / "rtl" / "qc_logic.sv", port_table)
    top_ports(root / "spice" / "qc_top.sp")
    corners = [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", f"{c['params']['rscale']:g}",
                f"{c['params']['cscale']:g}", f"{c['params']['cwire'] * 1e15:g}"] for c in limits["corner"]]
    report = run.report
    opened = open_rows(lines, run)
    missing = sorted({line["row"] for line in lines if line["value"] is None})
    parts = [
        f".. generated by {command}; edit qclk/datasheet.py, not this file",
        "",
        "rieka-quad datasheet",
        "====================",
        "",
        "rieka-quad is a quadrature clock generator for the transmitter of a 13 to 16 Gb/s quarter-rate serial "
        "link, on ASAP7 0.7 V FinFETs. A charge-pump PLL multiplies a 250 MHz reference by N = 26 to 32 in a "
        "three-stage current-starved ring with eight bands, and a divide-by-2 makes I and Q at 3.25 to 4.0 GHz. "
        "Each output passes through a phase-mixer delay cell and a buffer to the serializer flops. The mixers "
        "take complementary codes, and a detector and comparator let the logic trim the I-to-Q spacing to "
        "quadrature. The logic also runs the start-up, the band search, lock detection and the register port. "
        "The design is pre-layout, on the kit's predictive models.",
        "",
        "Block diagram",
        "-------------",
        "",
        block_diagram(root / "README.md"),
        "",
        "Pins",
        "----",
        "",
        "The analog IP is ``qc_top`` (``spice/qc_top.sp``). Its codes come from the logic, ``qc_logic`` "
        "(``rtl/qc_logic.sv``), whose ports connect to the like-named ports of ``qc_top`` bit by bit.",
        "",
        list_table(["pin", "dir", "function"], [[f"``{label}``", direction, text]
                                                for label, _, direction, text in TOP_PINS], [20, 10, 70]),
        "",
        "The ports of ``qc_logic``, with their values in reset:",
        "",
        port_table,
        "",
        "Registers",
        "---------",
        "",
        "Registers are 32 bits wide at word addresses on an APB-style port. A write whose value is out of range "
        "keeps the old value and sets ``bad_write``, as does a write to an address not listed.",
        "",
        section_table(logic_doc, "Registers"),
        "",
        "Modes",
        "-----",
        "",
        "The mode field of the control register selects how the mixer codes follow quadrature once the "
        "calibration has finished (``doc/logic.rst``).",
        "",
        section_table(logic_doc, "Modes"),
        "",
        "Operating conditions",
        "--------------------",
        "",
        list_table(["condition", "range"], [list(c) for c in CONDITIONS], [30, 70]),
        "",
        "Every row is judged at three corners. Resistors and capacitors are ideal and spread through rscale and "
        "cscale, and every local net carries cwire.",
        "",
        list_table(["corner", "process", "vdd (V)", "temp (C)", "rscale", "cscale", "cwire (fF)"], corners,
                   [16, 12, 12, 12, 12, 12, 14]),
        "",
        "Results",
        "-------",
        "",
        f"Every figure below comes from one whole run of ``signoff run signoff/qclk.toml`` ({run_name}), "
        f"which ended SIGNOFF {report['verdict']}. Each row is given at every corner it runs at, with the worst "
        f"figure there. For rows judged at several temperatures the temperature of the worst figure is named. "
        f"The margin is the distance inside the limit, and it is negative outside it. A model figure is the "
        f"model's, on block figures measured on the schematic in the same run at the same corner. A schematic "
        f"figure comes from transistors in ngspice on the schematic netlists, since nothing is drawn or "
        f"extracted on this kit. The source of each row is set by its bench and checked against what that "
        f"bench's log in the run says.",
        "",
        results_table(lines, run_name),
        "",
    ]
    if missing:
        parts += [f"The run gave no figure for {', '.join(missing)} at one corner or more, and the table shows "
                  f"none there.", ""]
    sampled = sorted({(line["sampled"][0], line["row"]) for line in lines if line.get("sampled")})
    if opened:
        parts += ["Rows that the run missed or could not measure stand in ``signoff/pending`` with these "
                  "reasons, as the run read them.", ""]
        for key, row in sampled:
            parts += [f"{key} is the project's own row for {row}'s mismatch run over many seeds (``make mc``, "
                      f"outside the run); its reason is read from ``signoff/pending`` of the checkout that made "
                      f"this datasheet.", ""]
        parts += [list_table(["row", "reason"], opened, [22, 78]), ""]
    parts += ["The checks of the run are listed below.", "", checks_table(report), "", "Plots", "-----", "",
              "Each plot names the run it comes from and whether its data is model or schematic.", ""]
    parts += [rst_image(name, caption) for name, caption in pictures]
    text = "\n".join(parts)
    return "\n".join(wrap(paragraph) for paragraph in text.split("\n")).rstrip() + "\n"


def generate(folder, run_name, out, command, root=ROOT, limits_path=LIMITS, layout=None, pending_path=None):
    """layout stands in for the flow bench's picture (tests); without it the run's own layout is drawn"""
    run = Run(folder)
    limits = load_limits(limits_path)
    lines = results(limits, run, read_pending(pending_path or root / "signoff" / "pending"))
    data = dict(tuning=tuning_data(run, limits), lock=lock_data(run, limits), noise=noise_data(run, limits),
                trim=trim_data(run, limits))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    plt = plot_style()
    with tempfile.TemporaryDirectory() as scratch:
        if layout is None:
            layout = Path(scratch) / "routed.png"
            routed_layout(run, layout)
        plot_routed(plt, layout, out / "datasheet_routed.png", run_name, command)
    plot_tuning(plt, data["tuning"], out / "datasheet_tuning.png", run_name, command)
    plot_lock(plt, data["lock"], out / "datasheet_lock.png", run_name, command)
    plot_noise(plt, data["noise"], out / "datasheet_noise.png", run_name, command)
    plot_trim(plt, data["trim"], out / "datasheet_trim.png", run_name, command)
    lock, noise = data["lock"], data["noise"]
    pictures = [
        ("datasheet_tuning.png", f"Tuning curves of every band at each corner's own temperature, as the model "
         f"bench measured them on the schematic ring deck ({run_name}; schematic)."),
        ("datasheet_lock.png", f"Lock from reset release at {lock['corner']}, M = {lock['m']}, the worst of the "
         f"lock_time row: the rtl's sequence in Icarus around the model, lock at {lock['lock_us']:.3f} us "
         f"({run_name}; model)."),
        ("datasheet_noise.png", f"Phase noise by source at {noise['corner']}, N = {noise['n']}, an estimate from "
         f"device noise shaped by the closed loop, {noise['rms']['total'] * 1e12:.3f} ps rms over 10 kHz to "
         f"100 MHz ({run_name}; model)."),
        ("datasheet_trim.png", f"Quadrature trim, code and spacing error at each decision of the logic's "
         f"sequence, worst seed of each corner on transistors ({run_name}; schematic)."),
        ("datasheet_routed.png", f"The logic after the stock ASAP7 OpenROAD flow, routed, from the flow bench "
         f"of the same run ({run_name}; routed layout)."),
    ]
    text = document(run, run_name, command, lines, pictures, limits, root)
    (out / "datasheet.rst").write_text(text)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qclk.datasheet",
                                     description="doc/datasheet.rst and its plots from a whole signoff run")
    parser.add_argument("folder", nargs="?", default="build/signoff/qclk")
    parser.add_argument("--run", required=True, help="the run's name, e.g. 'CI run of commit abc1234, fresh clone'")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    command = f"python3 -m qclk.datasheet {shlex.quote(args.folder)} --run {shlex.quote(args.run)}"
    try:
        generate(args.folder, args.run, args.out, command)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {Path(args.out) / 'datasheet.rst'} and its plots from {args.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
