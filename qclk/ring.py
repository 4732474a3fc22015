import re
from pathlib import Path

import numpy as np

from qclk import bench, spice

DECK = spice.ROOT / "benches" / "ring.sp"


def deck_text(bands, millivolts, sweep="vctrl", vctrl=None, vcen=None):
    """the ring deck with its band and voltage lists; both must rise, as the deck sizes each run from the last.
    The voltages are vctrl's, or vcen's with sweep="vcen"; the other input is held at the level given (vcen at
    the deck's vpre_mid and vctrl at 0.325 V when none is)"""
    bands = sorted({int(b) for b in bands})
    millivolts = sorted({int(v) for v in millivolts})
    if not bands or not millivolts or bands[0] < 0 or bands[-1] > 7:
        raise ValueError(f"bands {bands} and millivolts {millivolts}: bands 0 to 7 and at least one voltage wanted")
    if sweep not in ("vctrl", "vcen"):
        raise ValueError(f"sweep {sweep!r}: vctrl or vcen")
    text = DECK.read_text()
    text, count_b = re.subn(r"(?m)^(\s*foreach bb)( \d+)+$", lambda m: m.group(1) + "".join(f" {b}" for b in bands), text)
    text, count_v = re.subn(r"(?m)^(\s*foreach mv)( \d+)+$", lambda m: m.group(1) + "".join(f" {v}" for v in millivolts), text)
    if count_b != 1 or count_v != 1:
        raise spice.SimError(f"{DECK.name} must hold one band loop and one voltage loop")
    if sweep == "vcen":
        text, count = re.subn(r"(?m)^(\s*alter )vvc( dc = \$&vv)$", r"\1vce\2", text)
        if count != 1:
            raise spice.SimError(f"{DECK.name} must set vvc once in its voltage loop")
    held = {}
    if vctrl is not None:
        held["vc0"] = f"{float(vctrl):.5g}"
    if vcen is not None:
        held["vcen0"] = f"{float(vcen):.5g}"
    if held:
        text = bench.set_params(text, **held)
    return text, bands, millivolts


def points(corner, folder, bands, millivolts, temp=None, tag="ring", sweep="vctrl", vctrl=None, vcen=None):
    """ring frequency in hz for each band and voltage (vctrl's, or vcen's with sweep="vcen"), from the ring deck"""
    text, bands, millivolts = deck_text(bands, millivolts, sweep, vctrl, vcen)
    figures = spice.run(bench.compose_text(text, corner, temp), Path(folder), tag)
    table = {}
    for band in bands:
        for mv in millivolts:
            key = f"f_b{band}_v{mv}"
            if key not in figures:
                raise spice.SimError(f"the ring deck printed no {key}")
            if not 0.5e9 < figures[key] < 50e9:
                raise spice.SimError(f"{key} = {figures[key]:.4g} Hz is no ring frequency")
            table[(band, mv)] = figures[key]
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


class LogCurve:
    """ln f against vctrl through the measured points, monotone piecewise cubic (Fritsch and Carlson)"""

    def __init__(self, volts, freqs):
        volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
        if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 3:
            raise ValueError("three or more voltages and as many frequencies wanted")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))) or np.any(freqs <= 0):
            raise ValueError("frequencies must be positive and finite, voltages finite")
        if np.any(np.diff(volts) <= 0):
            raise ValueError("voltages must rise")
        x, y = volts, np.log(freqs)
        h = np.diff(x)
        delta = np.diff(y) / h
        d = np.zeros_like(x)
        for k in range(1, x.size - 1):
            if delta[k - 1] * delta[k] > 0:
                w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
                d[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
        d[0] = self._end(h[0], h[1], delta[0], delta[1])
        d[-1] = self._end(h[-1], h[-2], delta[-1], delta[-2])
        self.volts, self.logs, self.slopes = x, y, d

    @staticmethod
    def _end(h0, h1, d0, d1):
        d = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if np.sign(d) != np.sign(d0):
            return 0.0
        if np.sign(d0) != np.sign(d1) and abs(d) > 3 * abs(d0):
            return 3 * d0
        return d

    def _locate(self, v):
        v = np.asarray(v, float)
        span = self.volts[-1] - self.volts[0]
        if np.any(v < self.volts[0] - 1e-9 * span) or np.any(v > self.volts[-1] + 1e-9 * span):
            raise ValueError(f"vctrl outside the measured {self.volts[0]:.3f} to {self.volts[-1]:.3f} V")
        k = np.clip(np.searchsorted(self.volts, v, side="right") - 1, 0, self.volts.size - 2)
        h = self.volts[k + 1] - self.volts[k]
        return k, h, (v - self.volts[k]) / h

    def log(self, v):
        k, h, t = self._locate(v)
        y0, y1, d0, d1 = self.logs[k], self.logs[k + 1], self.slopes[k], self.slopes[k + 1]
        return ((2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * h * d0
                + (-2 * t**3 + 3 * t**2) * y1 + (t**3 - t**2) * h * d1)

    def gain(self, v):
        k, h, t = self._locate(v)
        y0, y1, d0, d1 = self.logs[k], self.logs[k + 1], self.slopes[k], self.slopes[k + 1]
        return ((6 * t**2 - 6 * t) * y0 / h + (3 * t**2 - 4 * t + 1) * d0
                + (-6 * t**2 + 6 * t) * y1 / h + (3 * t**2 - 2 * t) * d1)


def frequency(curve, volts):
    return np.exp(curve.log(volts))


def relative_gain(curve, volts):
    """1/f df/dv, per volt"""
    return curve.gain(volts)


def voltage_at(curve, target, low, high):
    """vctrl between low and high where the curve meets target; None where it lies outside"""
    grid = np.linspace(low, high, 41)
    if np.any(np.diff(curve.log(grid)) <= 0):
        raise ValueError(f"the ring curve does not rise from {low:.3f} to {high:.3f} V")
    goal = np.log(target)
    if not curve.log(low) <= goal <= curve.log(high):
        return None
    a, b = low, high
    for _ in range(60):
        c = 0.5 * (a + b)
        if curve.log(c) < goal:
            a = c
        else:
            b = c
    return 0.5 * (a + b)
