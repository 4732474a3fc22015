import argparse
import re
import sys
from pathlib import Path

import numpy as np

from qclk import spice

QUAD_LINE = re.compile(
    r"^seed (?P<seed>\d+) n (?P<n>\d+): band \d+ vctrl [-0-9.]+ ring duty (?P<ring>[-0-9.]+) %, "
    r"untrimmed rise (?P<urise>[-+0-9.]+) fall (?P<ufall>[-+0-9.]+) deg, .*trim_error (?P<flag>[01]), "
    r"trimmed (?P<trimmed>[-+0-9.]+) deg at codes \[(?P<codes>[0-9, ]+)\], step (?P<step>[-0-9.na]+) deg a count, "
    r"detector zero at (?P<detector>[-+0-9.na]+) deg, (?:ripple at the decisions [-+0-9.na]+ deg, )?"
    r".*, (?P<cpu>[0-9.]+) cpu min")
FAILED_LINE = re.compile(r"^seed (?P<seed>\d+) n (?P<n>\d+): failed: (?P<why>.+)$")
LIMIT_DEG = 3.0
DUTY_LINE = re.compile(r"^seed (?P<seed>\d+) n(?P<n>\d+) code +(?P<code>\d+): duty i (?P<i>[0-9.]+) % "
                       r"q (?P<q>[0-9.]+) %, q less i (?P<gap>[-+0-9.]+) %(?P<rest>.*)$")
DUTY_LIMIT_PCT = 3.0


class McError(ValueError):
    pass


def quad_rows(text):
    """one row a seed and n from the quad bench's log, a failed case as a row with its reason; a log
    with no such line fails"""
    rows = []
    for line in text.splitlines():
        failed = FAILED_LINE.match(line)
        if failed:
            rows.append(dict(seed=int(failed["seed"]), n=int(failed["n"]), failed=failed["why"]))
            continue
        m = QUAD_LINE.match(line)
        if m:
            rows.append(dict(seed=int(m["seed"]), n=int(m["n"]), ring=float(m["ring"]), urise=float(m["urise"]),
                             ufall=float(m["ufall"]), flag=int(m["flag"]), trimmed=float(m["trimmed"]),
                             codes=m["codes"], step=float(m["step"]), detector=float(m["detector"]),
                             cpu=float(m["cpu"])))
        elif line.startswith("seed "):
            raise McError(f"unparsed seed line: {line[:80]}")
    if not rows:
        raise McError("no seed lines in the quad log")
    if "cpu_min = " not in text:
        raise McError("the quad log has no closing figures, so the run did not finish")
    return rows


def duty_rows(text):
    """worst duty error of each seed and n over its codes, and its q less i at the trimmed code"""
    found = {}
    for line in text.splitlines():
        m = DUTY_LINE.match(line)
        if not m:
            if re.match(r"^seed \d+ n\d+ code", line):
                raise McError(f"unparsed duty line: {line[:80]}")
            continue
        key = (int(m["seed"]), int(m["n"]))
        row = found.setdefault(key, dict(seed=key[0], n=key[1], worst=0.0, trimmed_gap=None))
        row["worst"] = max(row["worst"], abs(float(m["i"]) - 50), abs(float(m["q"]) - 50))
        if "trimmed" in m["rest"]:
            row["trimmed_gap"] = float(m["gap"])
    if not found:
        raise McError("no duty lines in the duty log")
    if "cpu_min = " not in text:
        raise McError("the duty log has no closing figures, so the run did not finish")
    return list(found.values())


def duty_summary(rows):
    out = {}
    for n in sorted({r["n"] for r in rows}):
        part = [r for r in rows if r["n"] == n]
        gaps = [r["trimmed_gap"] for r in part if r["trimmed_gap"] is not None]
        out[n] = dict(seeds=len(part), worst=max(r["worst"] for r in part),
                      over=[r["seed"] for r in part if r["worst"] > DUTY_LIMIT_PCT],
                      gap_sigma=float(np.std(gaps)) if gaps else float("nan"),
                      gap_worst=max(abs(g) for g in gaps) if gaps else float("nan"))
    return out


def summary(rows):
    out = {}
    for n in sorted({r["n"] for r in rows}):
        lost = [r["seed"] for r in rows if r["n"] == n and "failed" in r]
        part = [r for r in rows if r["n"] == n and "failed" not in r]
        if not part:
            out[n] = dict(seeds=0, lost=lost)
            continue
        untrimmed = [max(r["urise"], r["ufall"], key=abs) for r in part]
        gap = [r["urise"] - r["ufall"] for r in part]
        out[n] = dict(seeds=len(part), lost=lost, trimmed_worst=max(abs(r["trimmed"]) for r in part),
                      over=[r["seed"] for r in part if abs(r["trimmed"]) > LIMIT_DEG],
                      flagged=[r["seed"] for r in part if r["flag"]],
                      untrimmed_worst=max(abs(u) for u in untrimmed), untrimmed_sigma=float(np.std(untrimmed)),
                      gap_sigma=float(np.std(gap)), gap_worst=max(abs(g) for g in gap),
                      step_min=min(r["step"] for r in part), step_max=max(r["step"] for r in part),
                      ring_low=min(r["ring"] for r in part), ring_high=max(r["ring"] for r in part),
                      detector_sigma=float(np.nanstd([r["detector"] for r in part])),
                      detector_worst=float(np.nanmax(np.abs([r["detector"] for r in part]))),
                      cpu=sum(r["cpu"] for r in part))
    return out


def write_duty(found, lines, run):
    lines += ["", f"{run} ran the duty bench over its own seeds (each seed its own chip, both N) at codes 0, 7,",
              "8 and 15 and each seed's trimmed code, at the flops of both outputs.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - figure"]
    ns = sorted(found)
    lines += [f"     - N = {n}" for n in ns]
    for label, form in (("seeds", lambda s: str(s["seeds"])),
                        ("worst duty error over the codes (%)", lambda s: f"{s['worst']:.2f}"),
                        ("seeds over 3 %", lambda s: ", ".join(str(v) for v in s["over"]) or "none"),
                        ("q less i at the trimmed code, sigma / worst (%)",
                         lambda s: f"{s['gap_sigma']:.2f} / {s['gap_worst']:.2f}")):
        lines.append(f"   * - {label}")
        lines += [f"     - {form(found[n])}" for n in ns]
    return lines


def write(found, corner, path, command, duty=None, duty_run=""):
    lines = [".. generated by python3 -m qclk.mc from the logs of make mc; do not edit", "",
             "Mismatch runs", "=============", "",
             f"{command} ran the quad bench over many seeds at {corner}, on the schematics, outside CI.",
             "Every transistor of every instance carries its own threshold offset drawn at 10 mV sigma. The",
             "rise-fall gap is the rising spacing error less the falling one, which the averaging detector",
             "splits evenly and no code removes.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - figure"]
    ns = sorted(found)
    lines += [f"     - N = {n}" for n in ns]
    table = [("seeds finished", "seeds", "{}"), ("seeds that failed to run", "lost", "{}"), ("worst trimmed error (deg)", "trimmed_worst", "{:.2f}"),
             ("seeds over 3 deg", "over", "{}"), ("seeds with trim_error", "flagged", "{}"),
             ("worst untrimmed error (deg)", "untrimmed_worst", "{:.2f}"),
             ("untrimmed error sigma (deg)", "untrimmed_sigma", "{:.2f}"),
             ("rise-fall gap sigma / worst (deg)", ("gap_sigma", "gap_worst"), "{:.2f} / {:.2f}"),
             ("step a count, least / most (deg)", ("step_min", "step_max"), "{:.3f} / {:.3f}"),
             ("ring duty at the /2, least / most (%)", ("ring_low", "ring_high"), "{:.2f} / {:.2f}"),
             ("spacing where the detector reads zero, sigma / worst (deg)", ("detector_sigma", "detector_worst"),
              "{:.2f} / {:.2f}"),
             ("cpu minutes", "cpu", "{:.1f}")]
    for label, key, form in table:
        lines.append(f"   * - {label}")
        for n in ns:
            s = found[n]
            if not s["seeds"] and key not in ("seeds", "lost"):
                lines.append("     - none")
                continue
            if isinstance(key, tuple):
                value = form.format(*(s[k] for k in key))
            elif isinstance(s[key], list):
                value = ", ".join(str(v) for v in s[key]) or "none"
            else:
                value = form.format(s[key])
            lines.append(f"     - {value}")
    if duty is not None:
        lines = write_duty(duty, lines, duty_run)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="qclk.mc")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--log", action="append", default=None,
                        help="quad logs in order; a later log's row for a seed and n replaces an earlier one")
    parser.add_argument("--doc", default="doc/mc.rst")
    parser.add_argument("--duty-log", action="append", default=None, help="duty logs; their seeds add up")
    parser.add_argument("--duty-run", default=None, help="the command that made the duty logs, if not make mc")
    args = parser.parse_args(argv)
    logs = [Path(p) for p in (args.log or [spice.ROOT / "build" / "mc" / f"quad_{args.corner}.log"])]
    rows, rerun = {}, []
    for k, log in enumerate(logs):
        if not log.exists():
            raise SystemExit(f"no {log}: run make mc first")
        for row in quad_rows(log.read_text()):
            if k and (row["seed"], row["n"]) in rows:
                rerun.append(row["seed"])
            rows[(row["seed"], row["n"])] = row
    found = summary(list(rows.values()))
    command = f"``make mc CORNER={args.corner}``"
    if rerun:
        seeds = ",".join(str(s) for s in sorted(rerun))
        command += (f" (seeds {seeds} ran again with ``python3 benches/quad.py --corner {args.corner} --seeds "
                    f"{seeds}``, after the fix that their first run called for, doc/failures.rst)")
    duty_logs = [Path(p) for p in (args.duty_log or [spice.ROOT / "build" / "mc" / f"duty_{args.corner}.log"])]
    duty_found = {}
    for log in duty_logs:
        if not log.exists():
            raise SystemExit(f"no {log}: run make mc first")
        for row in duty_rows(log.read_text()):
            duty_found[(row["seed"], row["n"])] = row
    duty = duty_summary(list(duty_found.values()))
    write(found, args.corner, spice.ROOT / args.doc, command, duty,
          f"``{args.duty_run}``" if args.duty_run else f"``make mc CORNER={args.corner}``")
    for n, s in found.items():
        print(n, s)
    return 0


if __name__ == "__main__":
    sys.exit(main())
