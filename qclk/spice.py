import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
KIT_CELLS = PDK / "netlist" / "asap7sc7p5t_28_R.sp"
OSDI = PDK / "models" / "osdi" / "bsimcmg.osdi"
LIMITS = ROOT / "signoff" / "qclk.limits.toml"


class SimError(RuntimeError):
    pass


def tagged(log, word):
    """values printed as 'WORD TAG VALUE' in a log, by tag"""
    found = {}
    for line in log.splitlines():
        m = re.match(rf"^{word} (\S+) ([-+0-9.eE]+)\s*$", line.strip())
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def mismatch_copy(cell, seed, sigma=0.010):
    """a copy of spice/CELL.sp named mc_CELL_SEED, with delvtrand drawn at sigma on every transistor"""
    text = (ROOT / "spice" / f"{cell}.sp").read_text()
    name = f"mc_{cell.removeprefix('qc_')}_{seed}"
    lines = re.sub(rf"\b{cell}\b", name, text).splitlines()
    devices = [i for i, line in enumerate(lines) if line[:1] == "N"]
    if not devices:
        raise SimError(f"spice/{cell}.sp holds no transistor")
    shifts = np.random.default_rng(seed).normal(0.0, sigma, len(devices))
    for i, shift in zip(devices, shifts):
        device, mark, reason = lines[i].partition(" $ ")
        lines[i] = f"{device} delvtrand={shift:.6f}" + (f" $ {reason}" if mark else "")
    return name, "\n".join(lines)


def subckt_blocks(text):
    """lines of each .subckt in a netlist, by name"""
    blocks, name = {}, None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            name = line.split()[1]
            if name in blocks:
                raise SimError(f"subckt {name} is defined twice")
            blocks[name] = [line]
        elif name is not None:
            blocks[name].append(line)
            if low.startswith(".ends"):
                name = None
    if name is not None:
        raise SimError(f"subckt {name} has no .ends")
    return blocks


def mismatch_flat(cell, seed, sigma=0.010, text=None, name=None):
    """a copy of CELL in which every instance of its own child cells is a copy of its own, so that
    every transistor of every instance gets its own delvtrand drawn at sigma"""
    blocks = subckt_blocks(text if text is not None else (ROOT / "spice" / f"{cell}.sp").read_text())
    if cell not in blocks:
        raise SimError(f"no subckt {cell} in its netlist")
    rng = np.random.default_rng(seed)
    out, count = [], [0]

    def copy(sub, new):
        lines = []
        for line in blocks[sub]:
            words = line.split()
            if line.strip().lower().startswith(".subckt"):
                line = " ".join([words[0], new] + words[2:])
            elif line.strip().lower().startswith(".ends"):
                line = f".ends {new}"
            elif line[:1] == "N":
                # the draw goes ahead of the first comment field, whether ' $ reason' or the kit's '$X='
                device, mark, rest = line.partition("$")
                line = f"{device.rstrip()} delvtrand={rng.normal(0.0, sigma):.6f}" + (f" ${rest}" if mark else "")
                count[0] += 1
            elif line[:1] and line[0] in "Xx":
                device, mark, reason = line.partition(" $ ")
                parts = device.split()
                if parts[-1] in blocks:
                    child = f"{new}_{parts[0].lower()}"
                    copy(parts[-1], child)
                    line = " ".join(parts[:-1] + [child]) + (f" $ {reason}" if mark else "")
            lines.append(line)
        out.append("\n".join(lines))

    name = name or f"mc_{cell.removeprefix('qc_')}_{seed}"
    copy(cell, name)
    if not count[0]:
        raise SimError(f"{cell} holds no transistor")
    return name, "\n\n".join(out) + "\n"


def limit_corners():
    with open(LIMITS, "rb") as f:
        table = tomllib.load(f)
    return {c["name"]: c for c in table["corner"]}


def parse_at(text, table):
    """values of a crossing such as 'temp=-40,vdd=0.665', each inside the range the corners span"""
    ranges = {"temp": [c["temp"] for c in table.values()], "vdd": [c["vdd"] for c in table.values()]}
    for c in table.values():
        for key, value in c["params"].items():
            ranges.setdefault(key, []).append(value)
    values = {}
    for item in text.split(","):
        key, sep, word = (part.strip() for part in item.partition("="))
        if not sep or key not in ranges:
            raise SimError(f"crossing item {item.strip()!r}: expected one of {sorted(ranges)}=number")
        if key in values:
            raise SimError(f"crossing sets {key} twice")
        try:
            value = float(word)
        except ValueError:
            raise SimError(f"crossing item {item.strip()!r} has no number") from None
        low, high = min(ranges[key]), max(ranges[key])
        # the wire-load study doubles cwire, so a crossing may too
        if key == "cwire":
            high *= 2
        if not low - 1e-9 * abs(low) <= value <= high + 1e-9 * abs(high):
            raise SimError(f"crossing {key}={word} lies outside the corners' range {low:g} to {high:g}")
        values[key] = value
    return values


def crossing():
    """the crossing given by QCLK_AT for a run outside signoff; empty when unset"""
    text = os.environ.get("QCLK_AT", "").strip()
    if not text:
        return {}
    if os.environ.get("SIGNOFF_HEADER"):
        raise SimError("QCLK_AT is for runs outside signoff, where signoff's own header must stand: unset it")
    return parse_at(text, limit_corners())


def crossing_label():
    return "_".join(f"{key}{value:g}" for key, value in crossing().items())


def corners():
    """the corners of the limits file, each moved to the crossing when QCLK_AT gives one"""
    table = limit_corners()
    moved = crossing()
    for c in table.values():
        for key, value in moved.items():
            if key in ("temp", "vdd"):
                c[key] = value
            else:
                c["params"][key] = value
    return table


def corner_header(name, temp=None, **params):
    c = corners()[name]
    values = dict(c["params"])
    values.update(params)
    label = crossing_label()
    lines = [f"* {name}" + (f" at {label}" if label else ""),
             f".include {PDK}/models/ngspice/7nm_{c['process'].upper()}.pm",
             f".temp {c['temp'] if temp is None else temp}",
             f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in values.items()]
    return "\n".join(lines) + "\n"


def header(corner="tt", temp=None, **params):
    """the corner's models and parameters; signoff's own header when it runs the bench"""
    given = os.environ.get("SIGNOFF_HEADER")
    if not given:
        return corner_header(corner, temp, **params)
    crossing()
    text = Path(given).read_text()
    if temp is not None:
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    for key, value in params.items():
        text, count = re.subn(rf"(?m)^\.param {key}=.*$", f".param {key}={value}", text)
        if not count:
            text += f".param {key}={value}\n"
    return text


def env_corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def kit_subckts():
    cells, name, body = {}, None, []
    for line in KIT_CELLS.read_text().splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            name, body = line.split()[1], [line]
        elif low.startswith(".ends"):
            body.append(f".ends {name}")
            cells[name] = body
            name = None
        elif name is not None:
            body.append(line)
    return cells


def kit_cell(name, cells=None):
    """a kit cell with its parasitic children, devices renamed for the osdi models"""
    cells = cells or kit_subckts()
    out, seen = [], set()

    def add(cell):
        if cell in seen:
            return
        seen.add(cell)
        body = cells[cell]
        joined = []
        for line in body:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            if line[:1].lower() == "x":
                add(line.split()[-1])
        text = []
        for line in joined:
            if line[:1] and line[0] in "Mm":
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            text.append(line)
        out.extend(text + [""])

    add(name)
    return "\n".join(out)


def own_cells():
    return sorted(p.stem for p in (ROOT / "spice").glob("qc_*.sp") if p.stem != "qc_top")


def netlist(cells=None, kit=("DFFHQNx1_ASAP7_75t_R",)):
    """leaf cells; signoff's netlist when it runs the bench"""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    parts = [(ROOT / "spice" / f"{c}.sp").read_text() for c in (cells or own_cells())]
    if kit:
        library = kit_subckts()
        parts += [kit_cell(k, library) for k in kit]
    return "\n".join(parts)


def top_cells():
    return (ROOT / "spice" / "qc_top.sp").read_text()


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {osdi}\n"


def run(deck, folder, name="run", timeout_s=3600, stop=None):
    """runs one ngspice deck in its own folder; returns the printed figures. A deck with a stop condition
    names its vector in stop (a regular expression)"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    t0 = os.times()
    with open(log, "w") as out:
        proc = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, timeout=timeout_s)
    t1 = os.times()
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    text = log.read_text(errors="replace")
    check_log(stopped_log(text, stop) if stop else text, proc.returncode, log)
    figures = parse_figures(text)
    figures["_cpu_s"] = cpu
    figures["_points"] = count_points(text)
    return figures


def stopped_log(text, vector):
    """ngspice reports a run that its stop condition ended as interrupted: only that line is dropped, and only
    after the condition on vector was met"""
    if re.search(rf"(?m)^\d+ : condition met: stop\s+when {vector}", text):
        return re.sub(r"(?m)^tran simulation interrupted\n", "", text, count=1)
    return text


# a singular-matrix warning that gmin stepping recovers from is not an error: the osdi devices
# raise it on nodes that carry no current, and the run goes on to a good operating point
ERRORS = re.compile(r"(?im)^(error|.*\berror:|.*fatal|.*timestep too small"
                    r"|.*no such|.*unknown subckt|.*could not find|.*simulation interrupted"
                    r"|.*solution failed|.*aborted|.*iteration limit|.*no such vector"
                    r"|.*measurement .* failed|.*meas.*failed)")


def check_log(text, code, log):
    if code != 0:
        raise SimError(f"ngspice exited {code}, see {log}")
    bad = [line.strip() for line in text.splitlines() if ERRORS.match(line) and not FIGURE.match(line)]
    if bad:
        raise SimError(f"{bad[0]} (see {log})")
    if "bench done" not in text:
        raise SimError(f"the run did not reach its end, see {log}")


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+[A-Za-z%]+|\s+\w+\s*=.*)?$")


def parse_figures(text):
    """figures printed before the deck's closing line; ngspice's own report follows it"""
    figures = {}
    for line in text.split("bench done", 1)[0].splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1).lower()] = float(m.group(2))
    return figures


def count_points(text):
    m = re.search(r"No\. of Data Rows\s*:\s*(\d+)", text)
    return int(m.group(1)) if m else 0


def read_wrdata(path, names):
    """columns written by wrdata with wr_singlescale and wr_vecnames"""
    path = Path(path)
    if not path.exists():
        raise SimError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimError(f"waveform file {path} is garbled: {error}") from None
    head = path.read_text().split("\n", 1)[0].split()
    if data.shape[0] < 2 or data.shape[1] != len(head):
        raise SimError(f"waveform file {path} is empty or garbled")
    columns = {h.lower(): data[:, i] for i, h in enumerate(head)}
    missing = [n for n in names if n.lower() not in columns]
    if missing:
        raise SimError(f"{path} lacks {missing}")
    return columns
