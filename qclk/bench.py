import argparse
import os
import re
import resource
import runpy
import sys
from pathlib import Path

from qclk import spice


# the osdi devices leave internal nodes (thermal, drain) with no dc path, so the matrix is singular
# without rshunt; 1 gohm is far below any bias current here
OPTIONS = ".option rshunt=1e9"


def compose(deck_path, corner, temp=None, cells=None, extra="", **params):
    return compose_text(Path(deck_path).read_text(), corner, temp, cells, extra, **params)


def compose_text(text, corner, temp=None, cells=None, extra="", **params):
    """title line, corner header, leaf cells, then the deck's body"""
    title, body = text.split("\n", 1)
    top = spice.top_cells() if "qc_top" in body else ""
    return "\n".join([title, spice.header(corner, temp, **params), OPTIONS, spice.netlist(cells), top, extra, body])


def set_params(text, **values):
    """a deck with some of its own .param defaults replaced"""
    lines = text.split("\n")
    done = set()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".param "):
            continue
        for name, value in values.items():
            new, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value:.12g}" if isinstance(value, float) else f"{name}={value}", line)
            if count:
                line = new
                done.add(name)
        lines[index] = line
    missing = set(values) - done
    if missing:
        raise KeyError(f"the deck has no .param {sorted(missing)}")
    return "\n".join(lines)


def set_source(text, name, value):
    """a deck with the value of one of its sources replaced"""
    new, count = re.subn(rf"(?im)^({name}\s+\S+\s+\S+\s+).*$", lambda m: m.group(1) + value, text)
    if count != 1:
        raise KeyError(f"the deck has no single source {name}")
    return new


def corner_arg(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(spice.corners()))
    return parser.parse_args(argv).corner


def folder(block, corner, tag=""):
    base = os.environ.get("SIGNOFF_DIR")
    if base:
        return Path(base) / (tag or block)
    label = spice.crossing_label()
    return spice.ROOT / "build" / "bench" / block / (f"{corner}+{label}" if label else corner) / tag


def command_folder(name, default):
    """a command bench's own folder: under signoff's run folder, else the given one"""
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / name if base else Path(default)


def cpu_seconds():
    """this process and its finished children"""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_deck(block, corner, temp=None, tag="", deck=None, **params):
    deck = deck or spice.ROOT / "benches" / f"{block}.sp"
    text = compose(deck, corner, temp, **params)
    return spice.run(text, folder(block, corner, tag), block)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="qclk.bench")
    parser.add_argument("block")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--at", default="", help="a crossing, e.g. temp=-40,vdd=0.665 (runs outside signoff only)")
    args = parser.parse_args(argv)
    if args.at:
        os.environ["QCLK_AT"] = args.at
    moved = spice.crossing()
    if moved:
        c = spice.corners()[args.corner]
        print(f"# crossing: {args.corner} at temp {c['temp']:g} c, vdd {c['vdd']:g} v, "
              + ", ".join(f"{key} {value:g}" for key, value in c["params"].items()))
    script = spice.ROOT / "benches" / f"{args.block}.py"
    deck = spice.ROOT / "benches" / f"{args.block}.sp"
    if script.exists():
        sys.argv = [str(script), "--corner", args.corner]
        runpy.run_path(str(script), run_name="__main__")
        return 0
    if not deck.exists():
        print(f"no bench for block {args.block}", file=sys.stderr)
        return 2
    figures = run_deck(args.block, args.corner)
    for key, value in figures.items():
        if not key.startswith("_"):
            print(f"{key} = {value:.6g}")
    print(f"cpu_min = {figures['_cpu_s'] / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
