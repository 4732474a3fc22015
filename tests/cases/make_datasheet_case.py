import json
import math
import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CASE = HERE / "datasheet"
RUN = CASE / "run"
CORNERS = {"tt": 25, "ss_hot": 125, "ff_cold": -40}
F_REF = 250e6

LIMITS = '''kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, cscale = 1.0, cwire = 0.15e-15 }

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125
params = { rscale = 1.2, cscale = 1.2, cwire = 0.15e-15 }

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.735
temp = -40
params = { rscale = 0.8, cscale = 0.8, cwire = 0.15e-15 }

[[spec]]
name = "range_low"
figure = "bands.iq_min_ghz"
max = 3.25
unit = "GHz"
at = { temp = [-40, 125] }

[[spec]]
name = "band_overlap"
figure = "bands.overlap_min_pct"
min = 1.0
unit = "%"
at = { temp = [-40, 125] }

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 3.0
unit = "us"

[[spec]]
name = "phase_margin"
figure = "model.pm_min_deg"
min = 50.0
unit = "deg"

[[spec]]
name = "random_jitter"
figure = "model.rj_ps"
max = 4.0
unit = "ps rms"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 40.0
unit = "mW"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "quadrature_error"
figure = "quad.trimmed_error_deg"
max = 3.0
unit = "deg"

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
reason = "the flow times its own corners"

[[spec]]
name = "supply_jitter"
figure = "model.supply_jitter_ps"
unit = "ps rms"
stretch = true
'''

# range_low and band_overlap have their worst at the first temperature at one corner and at the second at another
BANDS = {"tt": {-40: (3.10, 5.0), 125: (3.00, 4.0)}, "ss_hot": {-40: (3.20, 2.0), 125: (3.05, 6.0)},
         "ff_cold": {-40: (2.90, 0.5), 125: (3.30, 3.0)}}
MODEL = {"tt": dict(lock_time_us=2.34, lock_time_m=16, pm_min_deg=39.36, supply_jitter_ps=60.0),
         "ss_hot": dict(lock_time_us=2.5, lock_time_m=14, pm_min_deg=31.65, supply_jitter_ps=181.3),
         "ff_cold": dict(lock_time_us=2.1, lock_time_m=13, pm_min_deg=46.95, supply_jitter_ps=51.5)}
JITTER_SCALE = {"tt": 1.0, "ss_hot": 1.3, "ff_cold": 0.9}
QUAD = {"tt": [(1, 26, 2.01), (2, 32, -1.2)], "ss_hot": [(3, 26, 0.8), (4, 32, -2.26)],
        "ff_cold": [(5, 26, 1.56), (6, 32, 1.1)]}
# signoff/pending of the case: a spec row's reason and the project's own row of the mismatch run
PENDING = """# rows of the case not met
qclk:spec:phase_margin   model bench: 31.65 deg worst (ss_hot)

quad_yield   make mc at tt, 64 seeds: 10 over 3 deg after trim (worst 5.60 deg, N = 32); the I-Q duty difference
"""


def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [",".join(header)] + [",".join(x if isinstance(x, str) else f"{x:.6g}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def noise(scale):
    """five points of each source's density, and the rms of each over them (trapezoid)"""
    f = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    parts = {"ring": 1e-32 * scale / (f / 1e4) ** 2, "pump": 4e-33 * scale * np.exp(-f / 3e7),
             "bias": 1e-38 * scale * np.ones(5), "r1": 2e-33 * scale * np.exp(-f / 2e7),
             "cent": 1e-34 * scale * np.exp(-f / 1e6)}
    rows = [(f[k], *(float(f"{parts[n][k]:.6g}") for n in parts)) for k in range(5)]
    table = np.array(rows)
    rms = {n: math.sqrt(float(np.trapezoid(table[:, k + 1], table[:, 0]))) for k, n in enumerate(parts)}
    return rows, rms


def main():
    if CASE.exists():
        shutil.rmtree(CASE)
    (CASE).mkdir()
    (CASE / "limits.toml").write_text(LIMITS)
    values, items = [], []

    # bands, at both temperatures of every corner
    for corner, temps in BANDS.items():
        for temp, (low, overlap) in temps.items():
            where = f"{corner} temp={temp}"
            values += [("range_low", where, low, "GHz"), ("band_overlap", where, overlap, "%")]
            log = RUN / "spec" / "bands" / f"{corner}_temp_{temp}" / "command.log"
            log.parent.mkdir(parents=True)
            log.write_text(f"window 0.050 to 0.600 V: ring into its divider, schematic, {corner} at {temp} C\n"
                           f"iq_min_ghz = {low}\noverlap_min_pct = {overlap}\ncpu_min = 0.1\n")

    # model, with the plot files
    for corner, figures in MODEL.items():
        temp = CORNERS[corner]
        rows, rms = noise(JITTER_SCALE[corner])
        total = math.sqrt(sum(v**2 for v in rms.values()))
        lines = [f"# model bench at {corner}: block figures from schematic decks benches/model_*.sp, rows from "
                 f"the model", "vpre_lo_v = 0.1500", "vpre_mid_v = 0.3250", "vpre_hi_v = 0.5000",
                 "# random jitter: an estimate from device noise",
                 *(f"rj_{name}_ps = {value * 1e12:.6f}" for name, value in rms.items()), "rj_n = 32",
                 f"# lock time: the rtl's sequence in icarus around the model, worst at M {figures['lock_time_m']}",
                 f"lock_time_m = {figures['lock_time_m']}", f"pm_min_deg = {figures['pm_min_deg']}",
                 f"rj_ps = {total * 1e12:.6f}", f"supply_jitter_ps = {figures['supply_jitter_ps']}",
                 f"lock_time_us = {figures['lock_time_us']}", "cpu_min = 1.0"]
        folder = RUN / "spec" / "model" / corner
        (folder / "model").mkdir(parents=True)
        (folder / "command.log").write_text("\n".join(lines) + "\n")
        for name in ("lock_time_us", "pm_min_deg", "supply_jitter_ps"):
            row = {"lock_time_us": "lock_time", "pm_min_deg": "phase_margin", "supply_jitter_ps": "supply_jitter"}
            unit = {"lock_time_us": "us", "pm_min_deg": "deg", "supply_jitter_ps": "ps rms"}[name]
            values.append((row[name], corner, figures[name], unit))
        values.append(("random_jitter", corner, float(f"{total * 1e12:.6f}"), "ps rms"))
        write_csv(folder / "model" / "noise.csv", ["f_hz", "ring_s2hz", "pump_s2hz", "bias_s2hz", "r1_s2hz",
                                                   "cent_s2hz"], rows)
        tuning = []
        for band in range(8):
            for volts in (0.1, 0.3, 0.5):
                tuning.append((float(temp), band, volts, (6.0 + 0.3 * band + 2.0 * volts) * 1e9))
        write_csv(folder / "model" / "tuning.csv", ["temp_c", "band", "vctrl_v", "ring_hz"], tuning)
        m = figures["lock_time_m"]
        trace = []
        states = ["bias"] * 3 + ["search"] * 3 + ["acquire"] * 2
        for k, state in enumerate(states):
            t = figures["lock_time_us"] * k / (len(states) - 1)
            locked = int(k == len(states) - 1)
            trace.append((t, state, 4, 8, 2 if state != "acquire" else 0, 0.325, 0.325,
                          2 * m * F_REF * (1 - 0.02 * (len(states) - 1 - k)), 2 * m * F_REF, locked))
        write_csv(folder / "model" / f"lock_m{m}.csv", ["t_us", "state", "band", "code", "presel", "vctrl_v",
                                                        "vcen_v", "ring_hz", "target_hz", "lock"], trace)

    # power
    log = RUN / "spec" / "power" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("whole ip on transistors at tt (schematic), locked\ntotal_mw = 1.737\ncpu_min = 1\n")
    values.append(("power", "tt", 1.737, "mW"))

    # quad, with one trim file a seed
    for corner, cases in QUAD.items():
        lines = ["quad bench: /2, mixers, buffers, detector and comparator on transistors, schematic"]
        for seed, n, trimmed in cases:
            lines.append(f"seed {seed} n {n}: band 4 vctrl 0.3000 ring duty 50.00 %, untrimmed rise +4.000 fall "
                         f"+3.000 deg, os_zero 8 normal 9 swapped 9 centre 9 os_track 8 track codes [9, 9], "
                         f"trim_error 0, trimmed {trimmed:+.3f} deg at codes [9], step 1.000 deg a count, detector "
                         f"zero at +0.100 deg, ripple at the decisions 0.050 deg, decisions 10 on transistors and "
                         f"8 by the model, 4.00 cpu min, 17.0 ms a point")
            steps = [(1, 8, 0, 1, 8, 1, "", ""), (2, 8, 0, 0, 8, 1, 4.0, 3.0), (3, 12, 0, 0, 8, 0, "", ""),
                     (4, 10, 0, 0, 8, 0, "", ""), (5, 9, 0, 0, 8, 1, trimmed, trimmed - 0.5)]
            write_csv(RUN / "spec" / "quad" / corner / "quad" / f"n{n}_s{seed}" / "trim.csv",
                      ["decision", "code", "swap", "az", "os", "dec", "error_rise_deg", "error_fall_deg"], steps)
        worst = max(abs(trimmed) for _, _, trimmed in cases)
        lines += [f"trimmed_error_deg = {worst}", "cpu_min = 8"]
        (RUN / "spec" / "quad" / corner / "command.log").write_text("\n".join(lines) + "\n")
        values.append(("quadrature_error", corner, worst, "deg"))
    (CASE / "pending").write_text(PENDING)

    write_csv(RUN / "spec" / "values.csv", ["row", "where", "value", "unit", "netlist"],
              [(r, w, v, u, "schematic") for r, w, v, u in values])
    items = [
        dict(name="range_low", status="fail", text="3.3 GHz (at most 3.25) at ff_cold temp=125"),
        dict(name="band_overlap", status="fail", text="0.5 % (at least 1) at ff_cold temp=-40",
             pending="the overlap at ff_cold is short by half a count"),
        dict(name="lock_time", status="pass", text="2.5 us (at most 3) at ss_hot"),
        dict(name="phase_margin", status="fail", text="31.65 deg (at least 50) at ss_hot",
             pending="model bench: 31.65 deg worst (ss_hot)"),
        dict(name="random_jitter", status="pass", text="at most 4"),
        dict(name="power", status="pass", text="1.737 mW (at most 40) at tt"),
        dict(name="quadrature_error", status="pass", text="2.26 deg (at most 3) at ss_hot"),
        dict(name="flow_violations", status="fail", text="1 of 1 runs gave no value",
             pending="flow script not built yet"),
    ]
    report = dict(version="1.6c", name="qclk", top=None, verdict="FAIL", release=False, not_run=[], figures={},
                  checks={"lock": dict(status="pass", items=[dict(name="files", status="pass", text="")]),
                          "spec": dict(status="fail", items=items, figures={}, notes=[])}, inputs={})
    (RUN / "report.json").write_text(json.dumps(report, indent=1) + "\n")

    # a stand-in for the flow's picture, 4 x 4 pixels
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure = plt.figure(figsize=(0.04, 0.04), dpi=100)
    figure.savefig(CASE / "routed.png")
    plt.close(figure)


if __name__ == "__main__":
    main()
