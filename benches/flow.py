import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from qclk import bench  # noqa: E402

DESIGN = "qc_logic"
STAGE = Path("asap7") / DESIGN / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
OUTPUTS = ("logs", "objects", "reports", "results")


class BenchError(RuntimeError):
    pass


def work_folder():
    return bench.command_folder("flow", ROOT / "build" / "flow")


def route_violations(path):
    """(drc, antenna) violations the detailed router left, from the metrics of its stage"""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    if not isinstance(metrics, dict):
        raise BenchError(f"{path}: not a table of metrics")
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise BenchError(f"{path}: no count {key} (found {value!r})")
        counts.append(value)
    return tuple(counts)


def slacks(path):
    """{(corner, check): slack in ps} from the slack step's report; every corner and check once"""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    found = {}
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise BenchError(f"{path}: unparsed line {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise BenchError(f"{path}: unparsed slack in {line!r}") from None
        # an unconstrained check reports a huge slack: nothing was timed
        if not abs(value) < 1e9:
            raise BenchError(f"{path}: no timed path in {line!r}")
        key = (fields[0], fields[1])
        if key in found:
            raise BenchError(f"{path}: {fields[0]} {fields[1]} given twice")
        found[key] = value
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in found]
    if missing:
        raise BenchError(f"{path}: no slack for {', '.join(missing)}")
    return found


def worst(found, check):
    """(slack in ps, corner) of the worse corner for one check"""
    return min((found[(corner, check)], corner) for corner in CORNERS)


def run_flow(folder):
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not os.environ.get("FLOW_HOME") or not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not name the OpenROAD flow")

    # make would keep stale stages of an earlier run
    folder.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        shutil.rmtree(folder / name, ignore_errors=True)
    log = folder / "flow.log"
    with open(log, "w") as out:
        done = subprocess.run(["sh", str(ROOT / "flow" / "run.sh"), str(folder)], stdout=out,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"the flow exited {done.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args()

    folder = work_folder()
    try:
        if not args.reports_only:
            run_flow(folder)
        logs = folder / "logs" / STAGE
        reports = folder / "reports" / STAGE
        results = folder / "results" / STAGE
        violations, antennas = route_violations(logs / "5_2_route.json")
        found = slacks(reports / "7_slack.rpt")
        layout = results / "6_final.gds"
        for path in (layout, results / "6_final.def", results / "6_final.odb"):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"cpu_min = {bench.cpu_seconds() / 60:.3f}")
        return 1

    setup, setup_corner = worst(found, "setup")
    hold, hold_corner = worst(found, "hold")
    print(f"# flow bench: stock ASAP7 OpenROAD flow of rtl/ (flow/config.mk, flow/constraint.sdc) in {folder}")
    print("# worst slack on 6_final.odb with 6_final.spef, 5 % derate, slow and fast library corners (ns)")
    for corner in CORNERS:
        setup_here, hold_here = (found[(corner, check)] / 1000 for check in CHECKS)
        print(f"#   {corner:<5} setup {setup_here:8.4f}   hold {hold_here:8.4f}")
    print(f"# worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"# detailed route: {violations} drc violations, {antennas} antenna nets")

    # paths for the datasheet's layout plot, relative to the run's folder
    where = folder / "layout.json"
    listed = {"top": DESIGN}
    listed.update({kind: str((results / f"6_final.{kind}").relative_to(folder)) for kind in ("gds", "def", "odb")})
    listed.update({"route_violations": violations + antennas, "setup_slack_ns": setup / 1000, "hold_slack_ns": hold / 1000})
    where.write_text(json.dumps(listed, indent=2) + "\n")
    print(f"# layout {layout}, listed in {where}")
    print(f"route_violations = {violations + antennas}")
    print(f"setup_slack_ns = {setup / 1000:.4f}")
    print(f"hold_slack_ns = {hold / 1000:.4f}")
    print(f"cpu_min = {bench.cpu_seconds() / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
