import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "qc_logic"
PORT = re.compile(r"^\s*(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)\s*,?\s*$")
CHECKS = ("in_reset", "at_release", "after_10_cycles")


class ResetError(RuntimeError):
    pass


def work_folder():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "reset" if base else ROOT / "build" / "logic" / "reset"


def ports(source):
    """(direction, range, name) of each port of the top module, in order; any other line is an error"""
    text = Path(source).read_text()
    match = re.search(rf"^module\s+{TOP}\s*\((.*?)^\);", text, re.S | re.M)
    if not match:
        raise ResetError(f"no port list of {TOP} in {source}")
    found = []
    for line in match.group(1).splitlines():
        if not line.strip():
            continue
        parsed = PORT.match(line)
        if not parsed:
            raise ResetError(f"unparsed port line in {source}: {line.strip()!r}")
        found.append((parsed.group(1), parsed.group(2) or "", parsed.group(3)))
    if not any(d == "output" for d, _, _ in found):
        raise ResetError(f"{TOP} has no outputs")
    for needed in ("refclk", "rst_n"):
        if needed not in [n for _, _, n in found]:
            raise ResetError(f"{TOP} has no {needed} port")
    return found


def testbench(found):
    lines = ["`timescale 1ns / 1ps", "", "module tb_reset;", ""]
    for direction, width, name in found:
        if name == "rst_n":
            lines.append("  logic rst_n;")
        elif direction == "input":
            lines.append(f"  logic {width} {name} = '0;")
        else:
            lines.append(f"  wire {width} {name};")
    lines += ["", f"  {TOP} dut (.*);", "", "  always #2 refclk = ~refclk;", ""]
    lines.append("  task automatic check(input string stage);")
    for direction, _, name in found:
        if direction == "output":
            lines.append(f'    if (^{name} === 1\'bx) $display("unknown %s {name} %b", stage, {name});')
    lines += ["  endtask", ""]

    # rst_n starts unknown, so its fall is an edge for every asynchronous reset
    lines += ["  initial begin",
              "    #1 rst_n = 1'b0;",
              "    repeat (4) @(posedge refclk);",
              f'    #1 check("{CHECKS[0]}");',
              "    rst_n = 1'b1;",
              "    @(posedge refclk);",
              f'    #1 check("{CHECKS[1]}");',
              "    repeat (10) @(posedge refclk);",
              f'    #1 check("{CHECKS[2]}");',
              '    $display("reset test done");',
              "    $finish(0);",
              "  end", "", "endmodule"]
    return "\n".join(lines) + "\n"


def simulate(folder, sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} (Icarus) is not on PATH")
    image = folder / "tb_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-s", "tb_reset", "-o", str(image),
                            *map(str, sources)], capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ResetError(f"iverilog failed:\n{build.stderr}")
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "sim.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise ResetError(f"vvp failed with code {sim.returncode}:\n{sim.stderr}")
    return sim.stdout


def unknown_outputs(log, found):
    outputs = {n for d, _, n in found if d == "output"}
    if "reset test done" not in log:
        raise ResetError("the simulation did not reach its end")
    unknown = {}
    for line in log.splitlines():
        if line.startswith("unknown "):
            parts = line.split()
            if len(parts) != 4 or parts[1] not in CHECKS or parts[2] not in outputs:
                raise ResetError(f"unparsed line {line!r}")
            unknown.setdefault(parts[2], []).append(parts[1])
        elif line.strip() and line.strip() != "reset test done" and not line.startswith("VCD"):
            raise ResetError(f"unexpected simulator output {line!r}")
    return unknown


def main():
    parser = argparse.ArgumentParser(description="reset test: every output of the logic known after reset")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the rtl")
    args = parser.parse_args()
    rtl = Path(args.rtl)
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found = ports(rtl / f"{TOP}.sv")
        tb = folder / "tb_reset.sv"
        tb.write_text(testbench(found))
        log = simulate(folder, sorted(rtl.glob("*.sv")) + [tb])
        unknown = unknown_outputs(log, found)
    except (ResetError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    outputs = [n for d, _, n in found if d == "output"]
    print(f"# reset test: {TOP} in Icarus, {len(outputs)} outputs checked in reset, at release and 10 cycles on")
    for name in outputs:
        if name in unknown:
            print(f"# {name}: unknown {', '.join(unknown[name])}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"unknown_outputs = {len(unknown)}")
    print(f"cpu_min = {sum(u.ru_utime + u.ru_stime for u in usage) / 60:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
