import copy
import math

import numpy as np

from model.params import ParamError
from model.tuning import Curve

# three-point gauss-legendre on [0, 1]
NODES = np.array([0.5 - math.sqrt(0.15), 0.5, 0.5 + math.sqrt(0.15)])
WEIGHTS = np.array([5.0, 8.0, 5.0]) / 18.0
# the ring phase is integrated on pieces no longer than this; the control voltage moves little inside one
PIECE = 50e-12
# flicker of the ring frequency as a sum of first-order processes, one a decade
FLICKER_CORNERS = 10.0 ** np.arange(3.0, 9.0)


class Filter:
    """r1 in series with c1, c2 across, fed by a constant current over each span; exact update"""

    def __init__(self, r1, c1, c2):
        self.r1, self.c1, self.c2 = r1, c1, c2

    def span(self, v, vz, current, conductance=0.0, target=0.0):
        """v(t) and vz(t) as a + b t + sum c exp(lambda t), from v, vz at t = 0"""
        r1, c1, c2 = self.r1, self.c1, self.c2
        if conductance == 0.0:
            total = c1 + c2
            tau = r1 * c1 * c2 / total
            d0 = v - vz
            d_end = current * r1 * c1 / total
            q0 = c1 * vz + c2 * v
            slope = current / total
            return Span((q0 + c1 * d_end) / total, slope, [(c1 * (d0 - d_end) / total, -1 / tau)],
                        (q0 - c2 * d_end) / total, slope, [(-c2 * (d0 - d_end) / total, -1 / tau)])

        # a preset ties vctrl to target through a conductance
        a = np.array([[-(1 / r1 + conductance) / c2, 1 / (r1 * c2)], [1 / (r1 * c1), -1 / (r1 * c1)]])
        b = np.array([(current + conductance * target) / c2, 0.0])
        final = -np.linalg.solve(a, b)
        rates, vectors = np.linalg.eig(a)
        weights = np.linalg.solve(vectors, np.array([v, vz]) - final)
        terms_v = [(vectors[0, k] * weights[k], rates[k]) for k in range(2)]
        terms_z = [(vectors[1, k] * weights[k], rates[k]) for k in range(2)]
        return Span(final[0], 0.0, terms_v, final[1], 0.0, terms_z)


class Span:
    def __init__(self, a, b, terms, az, bz, terms_z):
        self.a, self.b, self.terms = float(a), float(b), [(float(c), float(r)) for c, r in terms]
        self.az, self.bz, self.terms_z = float(az), float(bz), [(float(c), float(r)) for c, r in terms_z]

    def v(self, t):
        t = np.asarray(t, float)
        return self.a + self.b * t + sum(c * np.exp(r * t) for c, r in self.terms)

    def vz(self, t):
        return self.az + self.bz * t + sum(c * math.exp(r * t) for c, r in self.terms_z)

    def integral(self, t):
        """integral of v from 0 to t"""
        return self.a * t + 0.5 * self.b * t * t + sum(c * math.expm1(r * t) / r for c, r in self.terms)


class Loop:
    """the pll edge by edge: pfd with its reset delay, pump, exact filter, ring phase, /2 and /m, and the
    centring integrator on the ring's vcen input"""

    def __init__(self, params, m, band, code, vctrl, seed=0, noise=False, cent_offset=0.0):
        self.params = params
        self.curves = [Curve(params.ring_volts, row) if row else None for row in params.ring_freq]
        self.cent_curves = [Curve(params.cent_volts, row) if row else None for row in params.cent_freq or [[]] * 8]
        self.filter = Filter(params.r1, params.c1, params.c2)
        if noise and params.noise is None:
            raise ParamError(f"noise figures are missing from the {params.corner} parameters")
        self.noise = bool(noise)
        self.rng = np.random.default_rng(seed)

        self.m, self.band, self.code = m, band, code
        self.pfd_reset = False
        self.div_reset = False
        self.preset = None
        self.pd = False
        self.freq_scale = 1.0
        self.ripple = None
        self.cen_en = False

        self.cent_offset = float(cent_offset)
        self._vcen = params.vpre_mid
        self._shift = 0.0
        self._area = 0.0
        self._span_time = 0.0
        self.cent_flicker = np.zeros(FLICKER_CORNERS.size)

        self._v = float(vctrl)
        self._vz = float(vctrl)
        self.t = None
        self.phase = 0.0
        self.target = None
        self.up = False
        self.dn = False
        self.reset_at = None
        self.pending = []
        self.refs = []
        self.edges = []
        self.phase_error = float("nan")
        self.lo = self.hi = False
        self.flicker = np.zeros(FLICKER_CORNERS.size)
        self.pulse_start = None
        self._snapshot = None
        self.t_start = True
        self.missed = False
        self._check_controls()
        self._on = self._controls()

    # controls and readings

    @property
    def vctrl(self):
        return self._v

    @property
    def vcen(self):
        return self._vcen

    def _check_controls(self):
        if self.m not in (13, 14, 15, 16):
            raise ValueError(f"m must be 13 to 16, not {self.m}")
        if self.band not in range(8) or self.code not in range(16):
            raise ValueError(f"band {self.band} or code {self.code} out of range")
        if self.curves[int(self.band)] is None:
            raise ParamError(f"band {self.band} was not measured in the {self.params.corner} parameters")
        if self.preset not in (None, "lo", "mid", "hi"):
            raise ValueError(f"preset must be None, lo, mid or hi, not {self.preset!r}")
        if not self.freq_scale > 0:
            raise ValueError(f"freq_scale must be positive, not {self.freq_scale}")
        if self.cen_en and self.cent_curves[int(self.band)] is None:
            self.params.cent_row(int(self.band))

    def _controls(self):
        for name in ("m", "band", "code"):
            value = getattr(self, name)
            if isinstance(value, bool) or int(value) != value:
                raise ValueError(f"{name} must be a whole number, not {value!r}")
        return dict(m=int(self.m), band=int(self.band), code=int(self.code), pfd_reset=bool(self.pfd_reset),
                    div_reset=bool(self.div_reset), preset=self.preset, pd=bool(self.pd),
                    freq_scale=float(self.freq_scale), ripple=self.ripple, cen_en=bool(self.cen_en))

    # ring

    def _freq(self, v, t):
        on = self._on
        if on["pd"]:
            return np.zeros_like(np.asarray(v, float))
        v = np.minimum(np.maximum(v, 0.0), self.params.vdd)
        f = (self.curves[on["band"]].freq(v) + self._shift) * on["freq_scale"]
        if on["ripple"] is not None:
            if self.params.noise is None:
                raise ParamError(f"supply sensitivity is missing from the {self.params.corner} parameters")
            amplitude, rate = on["ripple"]
            f = f * (1 + self.params.noise["supply_gain"] * amplitude * np.sin(2 * math.pi * rate * np.asarray(t)))
        if self.noise:
            f = f * (1 + self.flicker.sum())
        return f

    def _integral(self, span, t0, a, b):
        """ring cycles from a to b, times relative to the span's start t0"""
        if b <= a:
            return 0.0
        x = a + (b - a) * NODES
        return float((b - a) * np.dot(WEIGHTS, self._freq(span.v(x), t0 + x)))

    def _cross(self, span, t0, duration, need):
        """time into the span at which the ring has run need more cycles, or None"""
        count = max(1, int(math.ceil(duration / PIECE)))
        bounds = np.linspace(0.0, duration, count + 1)
        x = bounds[:-1, None] + np.diff(bounds)[:, None] * NODES[None, :]
        cycles = np.diff(bounds) * (self._freq(span.v(x), t0 + x) @ WEIGHTS)
        total = np.concatenate([[0.0], np.cumsum(cycles)])
        if total[-1] < need:
            return None, total[-1]
        k = int(np.searchsorted(total, need) - 1)
        k = min(max(k, 0), count - 1)
        low, high = bounds[k], bounds[k + 1]
        guess = low + (high - low) * (need - total[k]) / max(cycles[k], 1e-300)
        for _ in range(6):
            rate = float(self._freq(span.v(guess), t0 + guess))
            error = total[k] + self._integral(span, t0, low, guess) - need
            guess = min(max(guess - error / rate, low), high)
        return guess, need

    # pfd and pump

    def _current(self):
        p = self.params
        if self._on["pd"]:
            return 0.0
        icp = p.pump_current(self._on["code"])
        current = p.leakage
        if self.up:
            current += icp * (1 + p.mismatch / 2)
        if self.dn:
            current -= icp * (1 - p.mismatch / 2)
        return current

    def _pfd_edge(self, t, which):
        if self._on["pfd_reset"] or self._on["pd"] or self.reset_at is not None:
            return
        if which == "ref":
            self.up = True
        else:
            self.dn = True
        if self.pulse_start is None:
            self.pulse_start = t
        if self.up and self.dn:
            self.reset_at = t + self.params.t_reset
            # the pair that ends the pulse: fb late when the reference came first
            self.phase_error = t - self.pulse_start if which == "fb" else self.pulse_start - t

    def _pump_noise(self, t):
        """charge noise of the pulse just ended, and of the idle pump over the cycle"""
        n = self.params.noise
        on = t - self.pulse_start
        variance = 0.5 * n["pump_white"] * on + 0.5 * n["pump_off_white"] / self.params.f_ref
        self._v += self.rng.normal(0.0, math.sqrt(variance)) / self.params.c2

    # time

    def _next_target(self, v):
        """ring phase of the next fb edge: a whole count of 2m ring cycles on, with the ring's jitter"""
        cycles = 2 * self._on["m"]
        if not self.noise:
            return self.target + cycles
        f = float(self._freq(v, self.t))
        per_cycle = math.sqrt(self.params.noise["ring_white"] / max(f, 1.0))
        shift = float(self.rng.normal(0.0, per_cycle, cycles).sum())
        return self.target + cycles + f * shift

    def _advance(self, t_end):
        p = self.params
        while self.t < t_end:
            events = [t_end] + ([self.reset_at] if self.reset_at is not None else []) + self.pending[:1]
            t_next = min(events)
            current = self._current()
            preset = self._on["preset"]
            hold = preset is not None and not self._on["pd"]
            span = self.filter.span(self._v, self._vz, current, 1 / p.r_preset if hold else 0.0,
                                    p.preset_volts(preset) if hold else 0.0)
            duration = t_next - self.t
            if self.target is not None:
                at, cycles = self._cross(span, self.t, duration, self.target - self.phase)
            else:
                at, cycles = None, self._integral(span, self.t, 0.0, duration)
            if at is not None:
                duration = at
            self._area += span.integral(duration)
            self._span_time += duration
            self._v, self._vz = float(span.v(duration)), span.vz(duration)
            self._v = min(max(self._v, 0.0), p.vdd)
            self._vz = min(max(self._vz, 0.0), p.vdd)
            self.phase += cycles
            self.t += duration

            if at is not None:
                self.phase = self.target
                self.pending.append(self.t + p.t_div)
                self.pending.sort()
                self.target = self._next_target(self._v)
                continue
            if self.reset_at is not None and self.t >= self.reset_at:
                self.up = self.dn = False
                self.reset_at = None
                if self.noise:
                    self._pump_noise(self.t)
                self.pulse_start = None
            if self.pending and self.t >= self.pending[0]:
                edge = self.pending.pop(0)
                self.edges.append(edge)
                if self._on["pfd_reset"] and self.refs:
                    self.phase_error = edge - min(self.refs, key=lambda r: abs(edge - r))
                self._pfd_edge(edge, "fb")

    def _centre(self, was, controls):
        """vcen over the cycle just ended; the centring is far slower than the pll (its unity gain 65 times
        or more below the crossover), so one update a reference cycle from the cycle's mean vctrl is enough"""
        p = self.params
        if not controls["cen_en"]:
            self._vcen = p.vpre_mid
        elif was["cen_en"] and self._span_time > 0:
            c = p.cent
            error = self._area / self._span_time - p.vpre_mid - self.cent_offset
            if self.noise:
                error += self._cent_noise(self._span_time)
            self._vcen += c["gm"] / c["c"] * error * self._span_time
            self._vcen = min(max(self._vcen, c["swing_lo"]), c["swing_hi"])
        self._area = self._span_time = 0.0
        band = controls["band"]
        if self._vcen == p.vpre_mid:
            self._shift = 0.0
        else:
            curve = self.cent_curves[band]
            if curve is None:
                p.cent_row(band)
            self._shift = float(curve.freq(self._vcen) - curve.freq(p.vpre_mid))

    def _cent_noise(self, span):
        """the integrator's input noise averaged over the span: white, and flicker as one process a decade"""
        c = self.params.cent
        variance = c["noise_flicker"] * math.log(10.0) * np.ones(FLICKER_CORNERS.size)
        decay = np.exp(-2 * math.pi * FLICKER_CORNERS * span)
        self.cent_flicker = (self.cent_flicker * decay
                             + self.rng.normal(0.0, 1.0, FLICKER_CORNERS.size) * np.sqrt(variance * (1 - decay**2)))
        return float(self.cent_flicker.sum()) + self.rng.normal(0.0, math.sqrt(c["noise_white"] / (2 * span)))

    def _apply(self, controls):
        was, self._on = self._on, controls
        self._centre(was, controls)
        # the logic releases the pfd just after a reference edge, so the pfd misses that edge
        self.missed = self.t_start or (was["pfd_reset"] and not controls["pfd_reset"])
        self.t_start = False
        if controls["pfd_reset"] or controls["pd"]:
            self.up = self.dn = False
            self.reset_at = None
            self.pulse_start = None
        if controls["div_reset"] or controls["pd"]:
            self.target = None
            self.pending = [e for e in self.pending if e <= self.t]
        elif self.target is None or was["div_reset"] or was["pd"]:
            # /m restarts: its first fb edge a full count after the release
            self.target = self.phase + 2 * controls["m"]

    def _flicker_step(self, dt):
        n = self.params.noise
        # equal variance a decade gives a one-sided spectrum of fractional frequency of level / f
        level = n["ring_flicker"] * 4 * math.pi**2
        variance = level * math.log(10.0) * np.ones(FLICKER_CORNERS.size)
        decay = np.exp(-2 * math.pi * FLICKER_CORNERS * dt)
        self.flicker = self.flicker * decay + self.rng.normal(0.0, 1.0, FLICKER_CORNERS.size) * np.sqrt(variance * (1 - decay**2))

    def step(self, t_ref):
        """the reference edge at t_ref, then on to t_ref + 1/f_ref; fb edges in that span"""
        t_ref = float(t_ref)
        period = 1 / self.params.f_ref
        controls = self._controls()
        self._check_controls()

        if self.t is None:
            self.t = t_ref
        elif t_ref < self.t - 1e-18 and self._snapshot is not None:
            # an early reference edge: replay the last span from its start, then take the edge
            state, rng_state, previous = self._snapshot
            self.__dict__.update(copy.deepcopy(state))
            self.rng.bit_generator.state = rng_state
            self._advance(previous["t_ref"])
            self._apply(previous["controls"])
            self._take_ref(previous["t_ref"])
            self._advance(t_ref)
        elif t_ref < self.t - 1e-18:
            raise ValueError(f"reference edge at {t_ref} before the model's time {self.t}")

        self.edges = []
        keep = {k: v for k, v in self.__dict__.items()
                if k not in ("params", "curves", "cent_curves", "filter", "rng", "_snapshot")}
        self._snapshot = (copy.deepcopy(keep), copy.deepcopy(self.rng.bit_generator.state),
                          dict(controls=controls, t_ref=t_ref))
        self._advance(t_ref)
        self._apply(controls)
        self._take_ref(t_ref)
        self._advance(t_ref + period)
        return [float(e) for e in self.edges]

    def _take_ref(self, t_ref):
        p = self.params
        self.lo = self._v < p.vpre_lo
        self.hi = self._v > p.vpre_hi
        self.refs = (self.refs + [t_ref])[-3:]
        if self.noise:
            self._flicker_step(1 / p.f_ref)
        if not self.missed:
            self._pfd_edge(t_ref, "ref")
