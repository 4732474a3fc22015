import argparse
import hashlib
import json
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "benches" / "logic"
FIGURES = ROOT / "model" / "figures" / "tt.toml"
TOP = "tb_qc_logic"
CASES = ["start_n26", "start_n32", "no_band_reaches_slow", "no_band_reaches_fast", "detector_offset", "half_step",
         "hold_during_pass", "bypass_and_back", "lock_loss_relock", "lock_timeout_retry", "trim_range_end",
         "register_writes", "forced_codes", "drift_cold_to_hot", "drift_hot_to_cold", "modes_after_drift",
         "relock_from_reach_end"]

sys.path[:0] = [str(ROOT), str(HERE)]
from qclk import bench  # noqa: E402


class BenchError(RuntimeError):
    pass


def work_folder():
    return bench.command_folder("logic", ROOT / "build" / "logic")


_built = {}


def simulator():
    """icarus build of the rtl and its testbench, once a process"""
    folder = work_folder()
    if folder in _built:
        return _built[folder]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} (Icarus) is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [HERE / "tb_qc_logic.sv"]
    if not (ROOT / "rtl" / "qc_pump_table.svh").is_file():
        raise BenchError("rtl/qc_pump_table.svh is missing")
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, includes=[ROOT / "rtl"], hdl_toplevel=TOP, build_dir=folder / "sim",
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"icarus build failed ({error}), see {folder / 'build.log'}") from None
    _built[folder] = runner
    return runner


def half_period_ns(params_path):
    from model.params import ParamError, load
    try:
        params = load(params_path)
    except ParamError as error:
        raise BenchError(f"{params_path}: {error}") from None
    return 0.5e9 / params.f_ref, params


def run(params_path, testcases, folder, environment=None):
    """run testcases in one simulation; returns {name: (passed, figures, reason)}; raises when it cannot run"""
    folder.mkdir(parents=True, exist_ok=True)
    runner = simulator()
    half, _ = half_period_ns(params_path)
    records = folder / "cases.jsonl"
    results = folder / "results.xml"
    for path in (records, results):
        path.unlink(missing_ok=True)
    env = dict(QC_PARAMS=str(Path(params_path).resolve()), QC_RESULTS=str(records), **(environment or {}))
    try:
        runner.test(test_module="cases", hdl_toplevel=TOP, testcase=testcases, plusargs=[f"+half_ns={half:.6f}"],
                    extra_env=env, build_dir=work_folder() / "sim",
                    test_dir=folder, results_xml=str(results), log_file=folder / "sim.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"simulation failed ({error}), see {folder / 'sim.log'}") from None
    if not results.is_file():
        raise BenchError(f"no results from the simulation, see {folder / 'sim.log'}")

    return outcome(testcases, results, records)


def outcome(testcases, results, records):
    """{case: (passed, figures, reason)} from cocotb's results and the cases' own records; passed is
    None for a case that crashed or never ran"""
    try:
        tree = ElementTree.parse(results)
    except (ElementTree.ParseError, OSError) as error:
        raise BenchError(f"{results} cannot be read: {error}") from None
    verdicts = {}
    for case in tree.iter("testcase"):
        bad = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        verdicts[case.get("name")] = not bad
    details = {}
    if Path(records).is_file():
        for line in Path(records).read_text().splitlines():
            try:
                entry = json.loads(line)
                details[entry["case"]] = (bool(entry["passed"]), dict(entry["figures"]), str(entry["reason"]))
            except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
                raise BenchError(f"{records}: garbled line {line!r}: {error}") from None

    found = {}
    for name in testcases:
        if name not in verdicts:
            found[name] = (None, {}, "did not run")
        elif name not in details:
            found[name] = (None, {}, "crashed before recording a result")
        else:
            passed, figures, reason = details[name]
            if not passed and not reason.startswith("CaseError"):
                found[name] = (None, figures, reason)
            else:
                found[name] = (verdicts[name] and passed, figures, reason)
    return found


def lock_time(params_path, m, trace=None):
    """seconds from reset release to the lock flag, normal start, the rtl around the model; with trace, a
    file that gets one row a reference cycle up to lock"""
    if m not in (13, 14, 15, 16):
        raise ValueError(f"m must be 13 to 16, not {m}")
    key = hashlib.sha1(str(Path(params_path).resolve()).encode()).hexdigest()[:10]
    folder = work_folder() / "lock_time" / f"{key}_m{m}"
    environment = dict(QC_M=str(m), **({"QC_TRACE": str(Path(trace).resolve())} if trace else {}))
    outcome = run(params_path, ["lock_time"], folder, environment)["lock_time"]
    passed, figures, reason = outcome
    if not passed or "lock_time_s" not in figures:
        raise BenchError(f"no lock at M = {m} with {params_path}: {reason}")
    return float(figures["lock_time_s"])


def main():
    parser = argparse.ArgumentParser(description="logic bench: the rtl's sequences closed around the model")
    parser.add_argument("--params", default=str(FIGURES))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args()
    cases = args.case or CASES
    unknown = [c for c in cases if c not in CASES]
    if unknown:
        print(f"error: unknown cases {unknown}", file=sys.stderr)
        return 2

    try:
        _, params = half_period_ns(args.params)
        print(f"# logic bench: rtl in Icarus under cocotb around model.loop.Loop and model.quad.Quad")
        print(f"# parameters {args.params}: corner {params.corner}, run {params.run} (model)")
        outcome = run(args.params, cases, work_folder() / "cases")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failures = crashes = 0
    for name in cases:
        passed, figures, reason = outcome[name]
        word = "pass" if passed else ("crash" if passed is None else "fail")
        failures += not passed
        crashes += passed is None
        shown = " ".join(f"{k}={v}" for k, v in figures.items())
        print(f"# {name:<22} {word:<5} {shown}")
        if not passed:
            print(f"#   {reason}")
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"cpu_min = {bench.cpu_seconds() / 60:.3f}")
    if crashes:
        print(f"error: {crashes} cases crashed or did not run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
