from pathlib import Path

import numpy as np

from qclk import bench, spice

DECK = spice.ROOT / "benches" / "ring.sp"


def points(corner, folder, bands, millivolts, temp=None, tag="ring"):
    """ring frequency in hz for each band and control voltage, from the ring deck"""
    text = DECK.read_text()
    text = text.replace("foreach vv 150 325 500", "foreach vv " + " ".join(str(int(v)) for v in millivolts))
    text = text.replace("foreach bb 0 1 2 3 4 5 6 7", "foreach bb " + " ".join(str(int(b)) for b in bands))
    figures = spice.run(bench.compose_text(text, corner, temp), Path(folder), tag)
    table = {}
    for band in bands:
        for mv in millivolts:
            key = f"f_b{int(band)}_v{int(mv)}"
            if key not in figures:
                raise spice.SimError(f"the ring deck printed no {key}")
            table[(int(band), int(mv))] = figures[key]
    return table, figures["_cpu_s"]


def fit(volts, freqs):
    """quadratic f(v) about the middle point: f0, f1, f2, v0"""
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    v0 = float(np.median(volts))
    f2, f1, f0 = np.polyfit(volts - v0, freqs, 2)
    return float(f0), float(f1), float(f2), v0


def solve(coefficients, target):
    """control voltage where the fitted curve meets target, and the relative gain there"""
    f0, f1, f2, v0 = coefficients
    roots = np.roots([f2, f1, f0 - target]) if abs(f2) > 0 else np.array([(target - f0) / f1])
    real = [r.real for r in np.atleast_1d(roots) if abs(r.imag) < 1e-12]
    if not real:
        raise ValueError(f"the ring curve never reaches {target / 1e9:.3f} GHz")
    dv = min(real, key=abs)
    slope = f1 + 2 * f2 * dv
    return v0 + dv, slope / target
