from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


def _series(values, name):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise MeasureError(f"{name} is not numeric: {err}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} {value!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def _edge_times(values, name):
    array = _series(values, name)
    if array.size and np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _period(edge_times, name):
    if edge_times.size < 2:
        raise MeasureError(f"{name} needs at least 2 edges for a period, got {edge_times.size}")
    return float(np.median(np.diff(edge_times)))


def edges(t, v, level, kind="rise", need=1):
    """crossing times of level, interpolated linearly between samples"""
    t = _series(t, "time")
    v = _series(v, "signal")
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points, signal {v.size}")
    if t.size < 2:
        raise MeasureError(f"a waveform needs at least 2 points, got {t.size}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    level = _number(level, "level")

    below = v < level
    if kind == "rise":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    elif kind == "fall":
        index = np.flatnonzero(~below[:-1] & below[1:])
    else:
        raise MeasureError(f"kind must be rise or fall, not {kind!r}")
    if index.size < need:
        raise MeasureError(f"{index.size} {kind} edges through {level}, {need} needed")

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip=0):
    """mean frequency over whole cycles between rising edges, after skipping the first ones"""
    rises = edges(t, v, level, "rise", need=skip + 2)[skip:]
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty(t, v, level, skip=0):
    """high time over whole periods from rising edge to rising edge, percent"""
    rises = edges(t, v, level, "rise", need=skip + 2)[skip:]
    falls = edges(t, v, level, "fall")
    start, stop = rises[0], rises[-1]
    inside = falls[(falls > start) & (falls < stop)]
    periods = rises.size - 1
    if inside.size != periods:
        raise MeasureError(f"{inside.size} falling edges within {periods} periods")

    # a fall must sit inside each period, or the edges are out of step
    if np.any(inside >= rises[1:]) or np.any(inside <= rises[:-1]):
        raise MeasureError("falling edges do not alternate with rising edges")
    return 100.0 * np.sum(inside - rises[:-1]) / (stop - start)


def phase_error(ref_edges, fb_edges):
    """for each reference edge, its nearest fb edge minus itself; positive when fb lags"""
    ref = _edge_times(ref_edges, "reference edges")
    fb = _edge_times(fb_edges, "fb edges")
    if ref.size == 0 or fb.size == 0:
        raise MeasureError("no reference or no fb edges")

    after = np.clip(np.searchsorted(fb, ref), 1, max(fb.size - 1, 1))
    before = after - 1
    late = fb[np.minimum(after, fb.size - 1)]
    early = fb[before]
    nearest = np.where(np.abs(late - ref) < np.abs(ref - early), late, early)
    errors = nearest - ref

    # reference edges beyond either end of the fb train have no partner
    if ref.size >= 2:
        keep = np.abs(errors) <= 0.5 * _period(ref, "reference edges")
        ref, errors = ref[keep], errors[keep]
    if ref.size == 0:
        raise MeasureError("no reference edge has an fb edge within half a period")
    return ref, errors


def spacing_deg(i_edges, q_edges, period):
    """mean delay of Q after I in degrees of the period, 90 ideal, from edges of one kind"""
    i = _edge_times(i_edges, "I edges")
    q = _edge_times(q_edges, "Q edges")
    period = _number(period, "period")
    if period <= 0:
        raise MeasureError(f"period must be positive, not {period}")
    if i.size == 0 or q.size == 0:
        raise MeasureError("no I or no Q edges")

    target = i + period / 4
    after = np.clip(np.searchsorted(q, target), 0, q.size - 1)
    before = np.maximum(after - 1, 0)
    nearest = np.where(np.abs(q[after] - target) < np.abs(target - q[before]), q[after], q[before])
    degrees = 360.0 * (nearest - i) / period

    # I edges with no Q edge within half a period of their target are at the ends of the run
    keep = np.abs(degrees - 90.0) <= 180.0
    if not np.any(keep):
        raise MeasureError("no I edge has a Q edge within half a period")
    return float(np.mean(degrees[keep]))


def worst(values):
    """the entry of largest magnitude, sign kept; the first one on a tie"""
    array = _series(values, "values")
    if array.size == 0:
        raise MeasureError("no values to choose from")
    return float(array[np.argmax(np.abs(array))])


def settling_time(times, errors, tolerance, start=None, tail=5):
    """time from start until the error stays within tolerance of its mean over the last tail samples"""
    times = _edge_times(times, "times")
    errors = _series(errors, "errors")
    if times.size != errors.size:
        raise MeasureError(f"{times.size} times against {errors.size} errors")
    if _number(tolerance, "tolerance") <= 0:
        raise MeasureError(f"tolerance must be positive, not {tolerance}")
    start = times[0] if start is None else _number(start, "start")
    chosen = times >= start
    times, errors = times[chosen], errors[chosen]
    if times.size < tail + 1:
        raise MeasureError(f"{times.size} samples after start, at least {tail + 1} needed")

    final = np.mean(errors[-tail:])
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first > times.size - tail:
        raise MeasureError(f"the error is not settled within {tolerance} over the last {tail} samples")
    return float(times[first] - start)


@dataclass
class PhaseWindow:
    ok: int
    mean: float
    spread: float
    start: float
    stop: float
    reason: str = ""


def phase_window(ref_edges, fb_edges, cycles=10, span=5e-12, offset=30e-12):
    """the PFD's error over the last reference cycles: within span of its mean, the mean within offset"""
    ref = _edge_times(ref_edges, "reference edges")
    fb = _edge_times(fb_edges, "fb edges")
    if fb.size == 0:
        raise MeasureError("no fb edges")
    try:
        good = cycles >= 1 and span > 0 and offset > 0
    except TypeError:
        good = False
    if not good:
        raise MeasureError(f"bad settings cycles={cycles} span={span} offset={offset}")

    # the run can stop between the last reference edge and its fb edge
    if ref.size and ref[-1] > fb[-1]:
        ref = ref[:-1]
    if ref.size < cycles + 1:
        raise MeasureError(f"{ref.size} reference edges, {cycles + 1} needed")
    window = ref[-(cycles + 1):]
    start, stop = window[0], window[-1]

    times, errors = phase_error(ref, fb)
    errors = errors[times >= start]
    partners = times[times >= start] + errors
    reasons = []
    if errors.size < window.size:
        reasons.append(f"{window.size - errors.size} of the last {window.size} reference edges lack an fb edge")
    else:
        between = np.count_nonzero((fb >= partners.min()) & (fb <= partners.max()))
        if between != window.size:
            reasons.append(f"{between} fb edges against {window.size} reference edges")
    if errors.size:
        mean = float(np.mean(errors))
        spread = float(np.max(np.abs(errors - mean)))
    else:
        mean = spread = float("nan")
    if spread > span:
        reasons.append(f"phase error spread {spread * 1e12:.2f} ps over {span * 1e12:.2f} ps")
    if abs(mean) > offset:
        reasons.append(f"mean phase error {mean * 1e12:.2f} ps beyond {offset * 1e12:.2f} ps")
    return PhaseWindow(int(not reasons), mean, spread, float(start), float(stop), "; ".join(reasons))


@dataclass
class LockResult:
    lock_ok: int
    mean_ps: float
    spread_ps: float
    f_i: float
    f_q: float
    reason: str = ""

    def figures(self):
        return {"lock_ok": self.lock_ok, "mean_ps": self.mean_ps, "spread_ps": self.spread_ps,
                "f_i_ghz": self.f_i / 1e9, "f_q_ghz": self.f_q / 1e9}


def _window_frequency(edge_times, start, stop, name):
    inside = edge_times[(edge_times >= start) & (edge_times <= stop)]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} {name} edges in the last reference cycles, 2 needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def lock(ref_edges, fb_edges, i_edges, q_edges, n, f_ref=250e6, cycles=10, span=5e-12,
         offset=30e-12, ftol=1e-3):
    """lock over the last reference cycles: PFD error steady and small, I and Q at n f_ref / 2"""
    i = _edge_times(i_edges, "I edges")
    q = _edge_times(q_edges, "Q edges")
    try:
        good = n > 0 and f_ref > 0 and cycles >= 1
    except TypeError:
        good = False
    if not good:
        raise MeasureError(f"bad settings n={n} f_ref={f_ref} cycles={cycles}")
    window = phase_window(ref_edges, fb_edges, cycles, span, offset)

    f_i = _window_frequency(i, window.start, window.stop, "I")
    f_q = _window_frequency(q, window.start, window.stop, "Q")
    target = n * f_ref / 2
    reasons = [window.reason] if window.reason else []
    for name, value in (("I", f_i), ("Q", f_q)):
        if abs(value / target - 1) > ftol:
            reasons.append(f"{name} at {value / 1e9:.5f} GHz, {target / 1e9:.5f} GHz wanted")

    return LockResult(int(not reasons), window.mean * 1e12, window.spread * 1e12, f_i, f_q, "; ".join(reasons))


def counts_between(edge_times, marks):
    """edges of one clock in each interval [marks[k], marks[k+1])"""
    edge_times = _edge_times(edge_times, "clock edges")
    marks = _edge_times(marks, "marks")
    if marks.size < 2:
        raise MeasureError(f"{marks.size} marks, at least 2 needed for an interval")
    return [int(np.count_nonzero((edge_times >= a) & (edge_times < b))) for a, b in zip(marks[:-1], marks[1:])]


def first_count(release, input_edges, output_edges):
    """input edges from release to the first output edge after it, that edge's own cause included"""
    release = _number(release, "release")
    inputs = _edge_times(input_edges, "input edges")
    outputs = _edge_times(output_edges, "output edges")
    after = outputs[outputs > release]
    if after.size == 0:
        raise MeasureError("no output edge after the release")
    if inputs.size == 0 or inputs[-1] < after[0]:
        raise MeasureError("the input edges stop before the first output edge")
    return int(np.count_nonzero((inputs > release) & (inputs < after[0])))


def error_gap(ref_edges, fb_edges, other_fb_edges):
    """largest difference between two runs' phase errors at the same reference edges, every edge paired in both"""
    ref = _edge_times(ref_edges, "reference edges")
    times, errors = phase_error(ref, fb_edges)
    other_times, other_errors = phase_error(ref, other_fb_edges)
    if times.size < ref.size or other_times.size < ref.size:
        raise MeasureError(f"{min(times.size, other_times.size)} of {ref.size} reference edges paired in both runs")
    return float(np.max(np.abs(other_errors - errors)))


def _record(t, v):
    t = _series(t, "time")
    v = _series(v, "signal")
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points, signal {v.size}")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("time must hold at least 2 points and rise strictly")
    return t, v


def segment(t, v, start, stop):
    """the record from start to stop, with values interpolated at both ends"""
    t, v = _record(t, v)
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"{start:.4g} to {stop:.4g} s lies outside the record, {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return times, values


def fourier(t, v, period, order=1, per_period=8):
    """complex peak amplitude of one harmonic of a record spanning whole periods, phase taken from the
    record's start, with the straight line through its end values taken off first, so that a steady drift
    adds nothing; exact for the samples joined by straight lines, so the steps may be uneven"""
    t, v = _record(t, v)
    period = _number(period, "period")
    if period <= 0:
        raise MeasureError(f"period must be positive, not {period}")
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 1:
        raise MeasureError(f"order must be a whole number from 1, not {order!r}")
    span = t[-1] - t[0]
    periods = round(span / period)
    if periods < 1 or abs(span / period - periods) > 1e-6:
        raise MeasureError(f"the record spans {span / period:.6f} periods, not a whole number")
    if t.size - 1 < per_period * order * periods:
        raise MeasureError(f"{t.size} samples over {periods} periods are too few for harmonic {order}")

    x = t - t[0]
    y = v - v[0] - (v[-1] - v[0]) * x / span
    a = 2j * np.pi * order / period
    h = np.diff(x)
    slope = np.diff(y) / h
    whole = -np.expm1(-a * h) / a
    ramp = (whole - h * np.exp(-a * h)) / a
    return complex(2 * np.sum(np.exp(-a * x[:-1]) * (y[:-1] * whole + slope * ramp)) / span)


def harmonic(t, v, period, order=1, per_period=8):
    """peak amplitude of one harmonic, as fourier gives it"""
    return abs(fourier(t, v, period, order, per_period))


def fm_sideband_dbc(gain, amplitude, f_mod):
    """each first sideband of a carrier whose tuning input carries amplitude (V peak) at f_mod, against
    the carrier; gain in Hz/V; narrow-band form, so the modulation index must stay under 1"""
    gain, amplitude, f_mod = (_number(x, name) for x, name in ((gain, "gain"), (amplitude, "amplitude"),
                                                                   (f_mod, "modulation frequency")))
    if gain <= 0 or amplitude <= 0 or f_mod <= 0:
        raise MeasureError(f"gain {gain}, amplitude {amplitude} and frequency {f_mod} must be positive")
    index = gain * amplitude / f_mod
    if index >= 1:
        raise MeasureError(f"modulation index {index:.3f}: the narrow-band form does not hold")
    return float(20 * np.log10(index / 2))
