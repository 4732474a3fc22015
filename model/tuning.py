import math
from bisect import bisect_left

import numpy as np


class Curve:
    """ring frequency against control voltage for one band: monotone cubic in ln f, straight beyond the ends"""

    def __init__(self, volts, freqs):
        self.volts = np.asarray(volts, float)
        self.log = np.log(np.asarray(freqs, float))
        if self.volts.size < 3 or self.volts.size != self.log.size:
            raise ValueError("a curve needs at least 3 points, one frequency each")
        if np.any(np.diff(self.volts) <= 0) or np.any(np.diff(self.log) <= 0):
            raise ValueError("a curve must rise with strictly increasing voltages")
        self.slopes = _pchip_slopes(self.volts, self.log)
        secants = np.diff(self.log) / np.diff(self.volts)
        self.outer = (secants[0], secants[-1])

        # each segment's cubic in s = (v - v_k) / h_k, also as plain floats for single voltages
        self._h = np.diff(self.volts)
        y0, y1 = self.log[:-1], self.log[1:]
        d0, d1 = self._h * self.slopes[:-1], self._h * self.slopes[1:]
        self._poly = np.array([y0, d0, 3 * (y1 - y0) - 2 * d0 - d1, 2 * (y0 - y1) + d0 + d1])
        self._lists = (self.volts.tolist(), self.log.tolist(), self._h.tolist(), self._poly.T.tolist())

    def _hermite(self, v):
        if isinstance(v, (float, int)):
            return self._hermite_scalar(float(v))
        v = np.asarray(v, float)
        x = self.volts
        k = np.minimum(np.maximum(np.searchsorted(x, v) - 1, 0), x.size - 2)
        s = (v - x[k]) / self._h[k]
        c0, c1, c2, c3 = self._poly[:, k]
        value = c0 + s * (c1 + s * (c2 + s * c3))
        slope = (c1 + s * (2 * c2 + s * 3 * c3)) / self._h[k]

        # straight in ln f beyond the measured ends, on the end segments' secants
        if v.size and (v.min() < x[0] or v.max() > x[-1]):
            below, above = v < x[0], v > x[-1]
            first, last = self.outer
            value = np.where(below, self.log[0] + first * (v - x[0]),
                             np.where(above, self.log[-1] + last * (v - x[-1]), value))
            slope = np.where(below, first, np.where(above, last, slope))
        return value, slope

    def _hermite_scalar(self, v):
        """the same curve for one voltage in plain floats: the model steps it once an edge"""
        x, y, h, poly = self._lists
        first, last = self.outer
        if v < x[0]:
            return y[0] + first * (v - x[0]), float(first)
        if v > x[-1]:
            return y[-1] + last * (v - x[-1]), float(last)
        k = min(max(bisect_left(x, v) - 1, 0), len(x) - 2)
        s = (v - x[k]) / h[k]
        c0, c1, c2, c3 = poly[k]
        return c0 + s * (c1 + s * (c2 + s * c3)), (c1 + s * (2 * c2 + s * 3 * c3)) / h[k]

    def freq(self, v):
        if isinstance(v, (float, int)):
            return math.exp(self._hermite_scalar(float(v))[0])
        return np.exp(self._hermite(v)[0])

    def gain(self, v):
        """relative gain dlnf/dv, 1/V"""
        return self._hermite(v)[1]

    def solve(self, target):
        """control voltage where the curve meets target (bisection then newton on ln f)"""
        goal = np.log(target)
        low, high = self.volts[0] - 1.0, self.volts[-1] + 1.0
        for _ in range(60):
            mid = 0.5 * (low + high)
            if float(self._hermite(mid)[0]) < goal:
                low = mid
            else:
                high = mid
        v = 0.5 * (low + high)
        for _ in range(3):
            value, slope = self._hermite(v)
            v -= (float(value) - goal) / float(slope)
        return float(v)


def _pchip_slopes(x, y):
    """fritsch-carlson slopes: the curve keeps the points' monotony with no overshoot"""
    h = np.diff(x)
    delta = np.diff(y) / h
    d = np.zeros_like(y)
    for k in range(1, x.size - 1):
        if delta[k - 1] * delta[k] <= 0:
            d[k] = 0.0
        else:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            d[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    d[0] = _end_slope(h[0], h[1], delta[0], delta[1])
    d[-1] = _end_slope(h[-1], h[-2], delta[-1], delta[-2])
    return d


def _end_slope(h0, h1, d0, d1):
    d = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
    if d * d0 <= 0:
        return 0.0
    if d0 * d1 <= 0 and abs(d) > abs(3 * d0):
        return 3 * d0
    return d
