import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
import cp  # noqa: E402
from qclk import bench, ring, spice  # noqa: E402

TOP_CODE = 15


def main():
    corner = bench.corner_arg()
    folder = bench.folder("bands", corner)

    # usable window: up and down currents within 10 % at the largest code
    figures, where = cp.run(corner, "match", "dc")
    up = spice.read_wrdata(where / "up.txt", ["v-sweep", "iup"])
    dn = spice.read_wrdata(where / "dn.txt", ["v-sweep", "idn"])
    low, high, mismatch = cp.match_window(up["v-sweep"], up["iup"], dn["idn"])

    # the monitor flags lock lost outside vpre_lo to vpre_hi, so the window ends there at the latest
    presets = cp.log_lines(where, "presets")
    if len(presets) != 1:
        raise spice.SimError(f"the pump deck printed {len(presets)} preset lines, 1 expected")
    vpre_lo, vpre_hi = float(presets[0][1]), float(presets[0][3])
    low, high = max(low, vpre_lo), min(high, vpre_hi)
    low_mv, high_mv = int(np.ceil(low * 1e3)), int(np.floor(high * 1e3))

    # every band at both ends of the window
    table, cpu = ring.points(corner, folder, range(8), [low_mv, high_mv], tag="bands")
    ends = np.array([[table[(b, low_mv)], table[(b, high_mv)]] for b in range(8)])
    overlaps = [100 * (ends[b, 1] - ends[b + 1, 0]) / ends[b + 1, 0] for b in range(7)]
    spans = 100 * (ends[:, 1] / ends[:, 0] - 1)

    print(f"window {low:.3f} to {high:.3f} V: pump match at code {TOP_CODE} within 10 % inside the monitor's "
          f"presets {vpre_lo:.3f} and {vpre_hi:.3f} V; ring with its dividers, "
          f"schematic, {corner} at {spice.header(corner).split('.temp ')[1].split()[0]} C")
    for b in range(8):
        print(f"band {b}: {ends[b, 0] / 1e9:.3f} to {ends[b, 1] / 1e9:.3f} GHz ring, span {spans[b]:.1f} %")
    print(f"window_lo_v = {low:.4f}")
    print(f"window_hi_v = {high:.4f}")
    for b in range(8):
        print(f"band{b}_span_pct = {spans[b]:.2f}")
    print(f"span_min_pct = {spans.min():.2f}")
    print(f"iq_min_ghz = {ends[0, 0] / 2e9:.4f}")
    print(f"iq_max_ghz = {ends[7, 1] / 2e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.2f}")
    print(f"cpu_min = {(cpu + figures['_cpu_s']) / 60:.2f}")


if __name__ == "__main__":
    main()
