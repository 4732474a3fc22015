import math

import numpy as np

from qclk import measure
from qclk.measure import MeasureError


def cycles(t, node, level, start=None, stop=None):
    """rising edges, and for each cycle between two of them its frequency and mid time, inside a window"""
    rises = measure.edges(t, node, level, "rise", need=3)
    if start is not None:
        rises = rises[rises >= start]
    if stop is not None:
        rises = rises[rises <= stop]
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising edges between {start} and {stop} s, 3 needed")
    return rises, 1 / np.diff(rises), 0.5 * (rises[1:] + rises[:-1])


def cycle_means(t, value, rises):
    """mean of value over each cycle between successive rising edges (trapezoid)"""
    t = np.asarray(t, float)
    value = np.asarray(value, float)
    area = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(t))])
    at = np.interp(rises, t, area)
    return np.diff(at) / np.diff(rises)


def samples_per_cycle(t, rises):
    """fewest time points inside one cycle"""
    index = np.searchsorted(np.asarray(t, float), rises)
    return int(np.min(np.diff(index)))


def cycle_moments(t, value, begin, end, centre, order):
    """mean of (value - centre)^k over one cycle from begin to end, for k = 0 to order (trapezoid rule)"""
    inside = (t > begin) & (t < end)
    times = np.concatenate([[begin], t[inside], [end]])
    offset = np.interp(times, t, value) - centre
    return [np.trapezoid(offset**k, times) / (end - begin) for k in range(order + 1)]


def ramp_curve(t, node, vctrl, level, start, turn, stop, grid, order=3):
    """frequency at each grid voltage from a ramp up from start to turn and back down until stop, the two
    sweeps averaged in ln f; the average cancels the ring's lag behind the ramp to first order

    a cycle's frequency is the mean of f(vctrl) over the cycle, so at each grid voltage the order + 1 nearest
    cycles of a sweep fix a polynomial whose mean over each of them is its frequency; on a slow band, where a
    cycle spans 0.1 V of a 2 ns ramp, this keeps the bend that a line between cycle means flattens"""
    t = np.asarray(t, float)
    vctrl = np.asarray(vctrl, float)
    rises, freq, mid = cycles(t, node, level)
    volts = cycle_means(t, vctrl, rises)
    grid = np.asarray(grid, float)
    logs = []
    for part in ((mid > start) & (mid < turn), (mid > turn) & (mid < stop)):
        index = np.flatnonzero(part)
        index = index[np.argsort(volts[index])]
        v = volts[index]
        if v.size < order + 1:
            raise MeasureError(f"{v.size} cycles on one side of the ramp, {order + 1} needed")
        if grid[0] < v[0] or grid[-1] > v[-1]:
            raise MeasureError(f"a sweep covers {v[0]:.3f} to {v[-1]:.3f} V, not the grid's {grid[0]:.3f} to {grid[-1]:.3f} V")

        # the cycles that bracket the grid; at the turn and the flat ends the ring may lag or stand still
        low = np.searchsorted(v, grid[0], side="right") - 1
        high = np.searchsorted(v, grid[-1], side="left")
        if np.any(np.diff(v[low:high + 1]) <= 0) or np.any(np.diff(freq[index[low:high + 1]]) <= 0):
            raise MeasureError("the ring frequency does not rise with the control voltage on one sweep")
        sweep = []
        for x in grid:
            first = min(max(int(np.searchsorted(v, x)) - (order + 1) // 2, 0), v.size - order - 1)
            near = index[first:first + order + 1]
            # cycles piled up where the control stands still (the tail) leave the fit undetermined
            if np.min(np.diff(volts[near])) < 0.005:
                raise MeasureError(f"the ring frequency does not rise with the control voltage near {x:.3f} V: "
                                   "cycles there lie within 5 mV of each other")
            moments = np.array([cycle_moments(t, vctrl, rises[k], rises[k + 1], x, order) for k in near])
            coefficients = np.linalg.solve(moments, freq[near])
            if not coefficients[0] > 0:
                raise MeasureError(f"no positive frequency fits the cycles about {x:.3f} V")
            sweep.append(math.log(coefficients[0]))
        logs.append(np.array(sweep))
    return np.exp(0.5 * (logs[0] + logs[1])), np.exp(0.5 * np.abs(logs[0] - logs[1]))


def pulse_overlap(t, up, dn, level, after):
    """time both up and dn stay above level in the last pulse pair that starts after the given time"""
    up_rise, up_fall = (measure.edges(t, up, level, kind, need=0) for kind in ("rise", "fall"))
    dn_rise, dn_fall = (measure.edges(t, dn, level, kind, need=0) for kind in ("rise", "fall"))
    up_rise, dn_rise = up_rise[up_rise > after], dn_rise[dn_rise > after]
    if up_rise.size == 0 or dn_rise.size == 0:
        raise MeasureError("no up or no dn pulse after the release")
    start = max(up_rise[-1], dn_rise[-1])
    ends = [f[f > start] for f in (up_fall, dn_fall)]
    if ends[0].size == 0 or ends[1].size == 0:
        raise MeasureError("the last up or dn pulse does not end inside the run")
    width = min(ends[0][0], ends[1][0]) - start
    if width <= 0:
        raise MeasureError("up and dn do not overlap: the pfd saw unequal edges")
    return float(width)


def delay_after(cause, effect):
    """mean delay of each effect edge after the last cause edge before it"""
    cause = np.asarray(cause, float)
    effect = np.asarray(effect, float)
    effect = effect[effect > cause[0]] if cause.size else effect
    if cause.size == 0 or effect.size == 0:
        raise MeasureError("no cause or no effect edges")
    before = cause[np.searchsorted(cause, effect) - 1]
    return float(np.mean(effect - before))


def grid_fit(rises):
    """start, period and alternation of the edge times t = start + n period + alternation (-1)^n, and the rms
    residual; the /2 loads the ring differently on alternate cycles"""
    rises = np.asarray(rises, float)
    if rises.size < 6:
        raise MeasureError(f"{rises.size} edges for a period, 6 needed")
    n = np.arange(rises.size)
    a = np.column_stack([np.ones(n.size), n, (-1.0) ** n])
    (start, period, alternation), *_ = np.linalg.lstsq(a, rises, rcond=None)
    residual = rises - a @ np.array([start, period, alternation])
    return float(start), float(period), float(alternation), float(np.sqrt(np.mean(residual**2)))


def kick_shifts(rises, kicks, start, period, alternation=0.0, settle=1.5, guard=0.2):
    """edge shift that each kick adds: the mean deviation from the unkicked grid of the edges settled after a
    kick and before the next, less the one before it; positive when the kick delays the edges"""
    rises = np.asarray(rises, float)
    kicks = np.asarray(kicks, float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= (settle + guard) * period):
        raise MeasureError("kicks must be at least two and further apart than the settling span")
    n = np.round((rises - start) / period)
    deviation = rises - (start + n * period + alternation * (-1.0) ** n)
    ends = np.append(kicks[1:] - guard * period, kicks[-1] + (kicks[1] - kicks[0]) - guard * period)
    levels = []
    for kick, end in zip(kicks, ends):
        inside = (rises > kick + settle * period) & (rises < end)
        if not np.any(inside):
            raise MeasureError(f"no settled edge after the kick at {kick:g} s")
        levels.append(float(np.mean(deviation[inside])))
    return np.diff(np.concatenate([[0.0], levels]))


def fit_flicker(freq, density, top=1e8):
    """white level and flicker coefficient of a one-sided density w + k / f, least squares up to top"""
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    use = freq <= top
    if np.count_nonzero(use) < 3 or np.any(~np.isfinite(density[use])) or np.any(density[use] <= 0):
        raise MeasureError("a noise density needs 3 finite, positive points")
    a = np.column_stack([np.ones(np.count_nonzero(use)), 1 / freq[use]])
    # relative weights: each point counts by its own size
    weights = 1 / density[use]
    (white, flicker), *_ = np.linalg.lstsq(a * weights[:, None], density[use] * weights, rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def ring_noise(phases, shifts, charge, node_phases, white, flicker, period, nodes=3):
    """timing-jitter rate c (s^2/s) and flicker coefficient b (s^2) of the free ring, from the impulse
    sensitivity h = shift / charge of one node and that node's noise at points of the cycle; the other
    nodes are the same shifted by a third of a cycle, so their parts are equal

    white: sigma^2 a cycle = nodes * sum h^2 (w / 2) dt, c = sigma^2 / period
    flicker: s_x(f) = nodes * <h sqrt(k)>^2 / (f (2 pi f)^2) = b / f^3
    """
    phases = np.asarray(phases, float) % 1.0
    order = np.argsort(phases)
    phases, sensitivity = phases[order], np.asarray(shifts, float)[order] / charge
    at = np.interp(np.asarray(node_phases, float) % 1.0, phases, sensitivity, period=1.0)
    white = np.asarray(white, float)
    flicker = np.asarray(flicker, float)
    step = period / at.size
    variance = nodes * float(np.sum(at**2 * white / 2) * step)
    mean = float(np.mean(at * np.sqrt(flicker)))
    return variance / period, nodes * mean**2 / (4 * math.pi**2), at


def integrator_transfer(vcen, i_plus, i_minus, step, at, least_gain=100.0):
    """gm of the centring integrator at vcen = at, from its output current into a held vcen with its input
    step / 2 either side of the reference; and the span of vcen about at where the dc gain gm / go stays at
    least least_gain, go being the output conductance"""
    vcen, i_plus, i_minus = (np.asarray(a, float) for a in (vcen, i_plus, i_minus))
    if vcen.ndim != 1 or vcen.size < 5 or i_plus.shape != vcen.shape or i_minus.shape != vcen.shape:
        raise MeasureError("the integrator's sweeps need 5 points each, on one vcen grid")
    if not (np.all(np.isfinite(vcen)) and np.all(np.isfinite(i_plus)) and np.all(np.isfinite(i_minus))):
        raise MeasureError("the integrator's sweeps hold a value that is not finite")
    if np.any(np.diff(vcen) <= 0) or not vcen[0] < at < vcen[-1]:
        raise MeasureError("the vcen sweep does not rise through the reference")
    gm = (i_plus - i_minus) / step
    go = -np.gradient(0.5 * (i_plus + i_minus), vcen)
    gain = np.where(go > 0, gm / np.where(go > 0, go, 1.0), np.inf)
    gm_at = float(np.interp(at, vcen, gm))
    if not gm_at > 0:
        raise MeasureError(f"the integrator's gm at {at:.3f} V is {gm_at:.3g} S: its output falls as its input rises")
    gain_at = float(np.interp(at, vcen, np.minimum(gain, 1e12)))
    if least_gain is None:
        return dict(gm=gm_at, gain=gain_at)
    good = (gain >= least_gain) & (gm > 0)
    k = int(np.argmin(np.abs(vcen - at)))
    if not good[k]:
        raise MeasureError(f"the integrator's dc gain at {at:.3f} V is under {least_gain:g}")

    def edge(direction):
        j = k
        while 0 <= j + direction < vcen.size and good[j + direction]:
            j += direction
        if not 0 <= j + direction < vcen.size:
            return float(vcen[j])
        a, b = j, j + direction
        # gain at the last good point and the first short one, in log
        ga, gb = math.log(gain[a]), math.log(max(gain[b], 1e-30)) if gm[b] > 0 else -math.inf
        if not math.isfinite(gb) or not math.isfinite(ga):
            return float(vcen[a])
        fraction = (ga - math.log(least_gain)) / (ga - gb)
        return float(vcen[a] + fraction * (vcen[b] - vcen[a]))

    low, high = edge(-1), edge(+1)
    inside = (vcen >= low) & (vcen <= high)
    return dict(gm=gm_at, swing_lo=low, swing_hi=high, gain=gain_at, gm_span=float(gm[inside].max() / gm[inside].min()))


def zero_crossing(x, y):
    """x where y crosses zero going up; exactly one crossing"""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.ndim != 1 or x.size < 2 or y.shape != x.shape or not np.all(np.isfinite(y)):
        raise MeasureError("a crossing needs two finite sweeps of one length")
    above = y > 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size != 1:
        raise MeasureError(f"{changes.size} zero crossings, one expected")
    k = int(changes[0])
    if y[k + 1] < y[k]:
        raise MeasureError(f"the sweep falls through zero at {x[k]:.4g}")
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
