import argparse

import numpy as np

from qclk import bench, spice

DECK = spice.ROOT / "benches" / "bias.sp"
RELEASE = 2e-9
QUIET = 15e-9
CURRENTS = (("ibn_cp_ua", "@n.xcp.nd[ids]"), ("ibn_mix_ua", "@nlm[ids]"), ("ibn_cmp_ua", "@nlc[ids]"))
PRESETS = (("vpre_lo_v", "vlo"), ("vpre_mid_v", "vmid"), ("vpre_hi_v", "vhi"))


def settle_time(t, x, band):
    """time after the power-down release at which x stays within band of its last value"""
    outside = np.flatnonzero(np.abs(x - x[-1]) > band)
    settled = (float(t[outside[-1] + 1]) if len(outside) else 0.0) - RELEASE
    if settled > t[-1] - RELEASE - QUIET:
        raise spice.SimError(f"bias not settled {QUIET * 1e9:.0f} ns before the end of the run")
    return settled


def figures_at(corner, temp, tag):
    figures = bench.run_deck("bias", corner, temp=temp, tag=tag, deck=DECK)
    folder = bench.folder("bias", corner, tag)
    names = [node for _, node in CURRENTS + PRESETS] + ["i(vddb)"]
    wave = spice.read_wrdata(folder / "start.txt", ["time"] + names)
    t = wave["time"]
    vdd = spice.corners()[corner]["vdd"]
    out = {}
    start = 0.0
    for name, node in CURRENTS:
        out[name] = 1e6 * float(wave[node][-1])
        start = max(start, settle_time(t, wave[node], 0.01 * abs(wave[node][-1])))
    for name, node in PRESETS:
        out[name] = float(wave[node][-1])
        start = max(start, settle_time(t, wave[node], 5e-3))
    out["bias_power_uw"] = 1e6 * vdd * abs(float(wave["i(vddb)"][-1]))

    off = [line.split() for line in (folder / "bias.log").read_text().splitlines() if line.startswith("off ")]
    if not off:
        raise spice.SimError(f"no power-down line in {folder}")
    words = off[0]
    out["pd_supply_na"] = 1e9 * abs(float(words[words.index("ibias") + 1]))
    out["pd_icp_na"] = 1e9 * abs(float(words[words.index("icp") + 1]))
    out["startup_ns"] = 1e9 * start
    return out, figures["_cpu_s"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.env_corner())
    corner = parser.parse_args().corner
    own = spice.corners()[corner]["temp"]

    figures, cpu = figures_at(corner, None, "own")
    for temp, suffix in ((-40, "m40c"), (125, "125c")):
        if temp == own:
            continue
        more, seconds = figures_at(corner, temp, suffix)
        cpu += seconds
        figures.update({f"{key}_{suffix}": value for key, value in more.items()})

    print(f"# schematic, corner {corner} at {own} c, then the temperature ends")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_min = {cpu / 60:.3f}")


if __name__ == "__main__":
    main()
