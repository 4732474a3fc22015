import argparse
from pathlib import Path

import numpy as np

from qclk import bench, spice
from qclk.pll import filter_values

HERE = Path(__file__).resolve().parent
R1, C1, C2 = filter_values()
MID_CODE = 8
MATCH_LIMIT = 0.10


def deck(name):
    return HERE / f"cp_{name}.sp"


def run(corner, tag, name, **params):
    figures = bench.run_deck("cp", corner, tag=tag, deck=deck(name), **params)
    return figures, bench.folder("cp", corner, tag)


def log_lines(folder, word):
    text = (folder / "cp.log").read_text(errors="replace")
    return [line.split() for line in text.splitlines() if line.startswith(word + " ")]


def match_window(vctrl, iup, idn, centre=0.325, limit=MATCH_LIMIT):
    """largest span around centre where |iup - idn| / mean stays within limit"""
    mismatch = np.abs(iup - idn) / (0.5 * (iup + idn))
    inside = mismatch <= limit
    k = int(np.argmin(np.abs(vctrl - centre)))
    if not inside[k]:
        raise spice.SimError(f"currents part by more than {100 * limit:.0f} % at {centre} v")
    lo = k
    while lo > 0 and inside[lo - 1]:
        lo -= 1
    hi = k
    while hi < len(vctrl) - 1 and inside[hi + 1]:
        hi += 1
    return float(vctrl[lo]), float(vctrl[hi]), mismatch


def code_currents(folder):
    up, dn = {}, {}
    for words in log_lines(folder, "code"):
        code, side, value = int(words[1]), words[2], abs(float(words[3]))
        (up if side == "up" else dn)[code] = value
    if sorted(up) != list(range(16)) or sorted(dn) != list(range(16)):
        raise spice.SimError(f"code sweep incomplete in {folder}")
    return np.array([0.5 * (up[c] + dn[c]) for c in range(16)])


def dc_figures(corner):
    out = {}
    cpu = 0.0
    icp_r1 = {}
    own = spice.corners()[corner]["params"]["rscale"]
    for rscale, tag in ((0.8, "dc_rs08"), (1.0, "dc_rs10"), (1.2, "dc_rs12")):
        figures, folder = run(corner, tag, "dc", rscale=rscale)
        cpu += figures["_cpu_s"]
        icp = code_currents(folder)
        icp_r1[rscale] = icp[MID_CODE] * R1 * rscale
        if abs(rscale - own) > 1e-9:
            continue

        up = spice.read_wrdata(folder / "up.txt", ["v-sweep", "iup"])
        dn = spice.read_wrdata(folder / "dn.txt", ["v-sweep", "idn"])
        vctrl = up["v-sweep"]
        lo, hi, mismatch = match_window(vctrl, up["iup"], dn["idn"])
        span = (vctrl >= 0.15 - 1e-9) & (vctrl <= 0.50 + 1e-9)
        out["window_lo_v"] = lo
        out["window_hi_v"] = hi
        out["match_worst_pct"] = 100 * float(mismatch[span].max())

        steps = icp[1:] / icp[:-1] - 1
        out["step_max_pct"] = 100 * float(steps.max())
        out["code_monotonic"] = float(np.all(steps > 0))
        out["icp_min_ua"] = 1e6 * float(icp.min())
        out["icp_max_ua"] = 1e6 * float(icp.max())
        out["icp_mid_ua"] = 1e6 * float(icp[MID_CODE])

        idle = log_lines(folder, "idle")
        if not idle:
            raise spice.SimError(f"no idle currents in {folder}")
        words = idle[0]
        vdd = spice.corners()[corner]["vdd"]
        out["bias_power_uw"] = 1e6 * vdd * abs(float(words[words.index("ibias") + 1]))
        out["pump_power_uw"] = 1e6 * vdd * abs(float(words[words.index("ipump") + 1]))
        out["ibn_cp_ua"] = 1e6 * float(words[words.index("ibn") + 1])

    if "window_lo_v" not in out:
        raise spice.SimError(f"corner {corner} has an rscale outside 0.8, 1.0, 1.2")
    nominal = icp_r1[1.0]
    out["icp_r1_v"] = nominal
    out["icp_r1_v_rs08"] = icp_r1[0.8]
    out["icp_r1_v_rs12"] = icp_r1[1.2]
    out["icp_r1_spread_pct"] = 100 * max(abs(icp_r1[0.8] / nominal - 1), abs(icp_r1[1.2] / nominal - 1))
    return out, cpu


def window_at(corner, temp, suffix):
    figures, folder = run(corner, f"dc_{suffix}", "dc", temp=temp)
    up = spice.read_wrdata(folder / "up.txt", ["v-sweep", "iup"])
    dn = spice.read_wrdata(folder / "dn.txt", ["v-sweep", "idn"])
    vctrl = up["v-sweep"]
    lo, hi, mismatch = match_window(vctrl, up["iup"], dn["idn"])
    span = (vctrl >= 0.15 - 1e-9) & (vctrl <= 0.50 + 1e-9)
    out = {f"window_lo_v_{suffix}": lo, f"window_hi_v_{suffix}": hi,
           f"match_worst_pct_{suffix}": 100 * float(mismatch[span].max())}
    return out, figures["_cpu_s"]


def share_figures(corner, icp_mid):
    figures, folder = run(corner, "share", "share", code=MID_CODE)
    cscale = spice.corners()[corner]["params"]["cscale"]
    wave = spice.read_wrdata(folder / "share.txt", ["time", "v(vctrl)", "v(xlpf.vz)", "v(up)", "v(dn)", "v(xcp.vdum)"])
    t = wave["time"]
    charge = cscale * (C2 * wave["v(vctrl)"] + C1 * wave["v(xlpf.vz)"])

    def at(x, when):
        return float(np.interp(when, t, x))

    drift = (at(charge, 5.5e-9) - at(charge, 2e-9)) / 3.5e-9
    pulse = at(charge, 9.5e-9) - at(charge, 5.5e-9) - drift * 4e-9
    busy = (t > 5.5e-9) & (t < 9.5e-9)
    out = {
        "share_q_fc": 1e15 * pulse,
        "spo_ps": 1e12 * pulse / icp_mid,
        "share_step_mv": 1e3 * (at(wave["v(vctrl)"], 6.4e-9) - at(wave["v(vctrl)"], 5.9e-9)),
        "dummy_dev_mv": 1e3 * float(np.abs(wave["v(xcp.vdum)"] - wave["v(vctrl)"])[busy].max()),
        "pulse_up_ps": 1e12 * pulse_width(t, wave["v(up)"]),
        "pulse_dn_ps": 1e12 * pulse_width(t, wave["v(dn)"]),
    }
    return out, figures["_cpu_s"]


def pulse_width(t, v):
    half = 0.5 * float(v.max())
    high = v > half
    edges = np.flatnonzero(np.diff(high.astype(int)))
    if len(edges) < 2:
        raise spice.SimError("pulse not found")
    rise, fall = edges[0], edges[1]
    cross = [np.interp(half, v[i:i + 2] if v[i] < v[i + 1] else v[i:i + 2][::-1],
                       t[i:i + 2] if v[i] < v[i + 1] else t[i:i + 2][::-1]) for i in (rise, fall)]
    return cross[1] - cross[0]


def leak_figures(corner):
    figures, folder = run(corner, "leak", "leak", temp=125)
    data = spice.read_wrdata(folder / "leak.txt", ["v-sweep", "i(vsw)"])
    span = (data["v-sweep"] >= 0.15 - 1e-9) & (data["v-sweep"] <= 0.50 + 1e-9)
    return {"leak_125c_na": 1e9 * float(np.abs(data["i(vsw)"][span]).max())}, figures["_cpu_s"]


def preset_figures(corner):
    figures, folder = run(corner, "preset", "preset")
    wave = spice.read_wrdata(folder / "preset.txt", ["time", "v(vctrl)", "v(xlpf.vz)", "v(vmid)"])
    t = wave["time"]
    start = 2e-9
    out = {}
    for name, node in (("preset_vctrl_ns", "v(vctrl)"), ("preset_c1_ns", "v(xlpf.vz)")):
        error = np.abs(wave[node] - wave["v(vmid)"])
        outside = np.flatnonzero(error > 5e-3)
        if len(outside) and outside[-1] == len(t) - 1:
            raise spice.SimError(f"{node} never settles within 5 mV of vpre_mid")
        out[name] = 1e9 * (float(t[outside[-1] + 1]) - start) if len(outside) else 0.0
    return out, figures["_cpu_s"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.env_corner())
    args = parser.parse_args()

    figures, cpu = dc_figures(args.corner)
    own = spice.corners()[args.corner]["temp"]
    for temp, suffix in ((-40, "m40c"), (125, "125c")):
        if temp != own:
            more, seconds = window_at(args.corner, temp, suffix)
            figures.update(more)
            cpu += seconds
    for part in (lambda: share_figures(args.corner, figures["icp_mid_ua"] * 1e-6),
                 lambda: leak_figures(args.corner),
                 lambda: preset_figures(args.corner)):
        more, seconds = part()
        figures.update(more)
        cpu += seconds

    print(f"# schematic, corner {args.corner} at {own} c, windows also at the other temperature ends, leakage at 125 c")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_min = {cpu / 60:.3f}")


if __name__ == "__main__":
    main()
