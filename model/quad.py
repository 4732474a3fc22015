import numpy as np

from model.params import ParamError

MID = 8


class Quad:
    """mixers at codes di and 15-di, xor/xnor averager and the offset-trimmed comparator, settled"""

    def __init__(self, params, m, seed=0, untrimmed_deg=None, offset_mv=None):
        if params.quad is None:
            raise ParamError(f"quadrature figures are missing from the {params.corner} parameters")
        if m not in (13, 14, 15, 16):
            raise ValueError(f"m must be 13 to 16, not {m}")
        q = params.quad
        self.params = params
        self.m = m
        self.step = q["step_deg_m13"] + (q["step_deg_m16"] - q["step_deg_m13"]) * (m - 13) / 3
        self.untrimmed = q["untrimmed_deg"] if untrimmed_deg is None else float(untrimmed_deg)
        rng = np.random.default_rng(seed)
        self.offset = rng.normal(0.0, q["comp_offset_sigma"]) if offset_mv is None else 1e-3 * float(offset_mv)
        self.di = MID
        self.swap = 0
        self.az = 0
        self.os = MID

    def error_deg(self, di):
        """spacing of q after i less 90 degrees; a larger di delays i, so the spacing shrinks"""
        if di not in range(16):
            raise ValueError(f"di must be 0 to 15, not {di}")
        return self.untrimmed - self.step * (di - MID)

    def residual_offset(self):
        """comparator trip after the trim code, volts; a set bit raises it"""
        if self.os not in range(16):
            raise ValueError(f"os must be 0 to 15, not {self.os}")
        return self.offset + (self.os - MID) * self.params.quad["os_step"]

    def detector(self):
        """avp - avn, volts; swap turns the signal round while the averagers' own offset stays"""
        q = self.params.quad
        sign = -1.0 if self.swap else 1.0
        return q["det_gain"] * (sign * self.error_deg(self.di) + q["det_offset_deg"])

    def decide(self):
        if self.swap not in (0, 1) or self.az not in (0, 1):
            raise ValueError(f"swap {self.swap} and az {self.az} must be 0 or 1")
        # az shorts the inputs and drops the trip by half a trim step, so a search lands on the nearest code
        if self.az:
            return int(0.0 > self.residual_offset() - 0.5 * self.params.quad["os_step"])
        return int(self.detector() > self.residual_offset())


def midpoint(low, high):
    """the logic's rounded midpoint of two 4-bit codes"""
    return min(15, (low + high + 2) >> 1)


def search(decide, keep_on):
    """four successive-approximation decisions from the top bit; keep_on is the decision that keeps a bit"""
    value = 0
    for position in range(4):
        trial = value | (8 >> position)
        if decide(trial) == keep_on:
            value = trial
    return value


def calibrate(decide, hysteresis=1, votes=2, pairs=12, zeroed=None):
    """the logic's trim sequence stepped on decide(di, swap, az, os) -> 0 or 1: comparator offset with
    the inputs shorted, one pass in each polarity, offset codes where both polarities flip at the centre
    code and their midpoint, then track in the normal polarity until it holds"""
    out = {"trim_error": False, "trace": []}

    def ask(di, swap, az, os):
        dec = int(decide(di, swap, az, os))
        out["trace"].append((di, swap, az, os, dec))
        return dec

    def ends(value):
        if value in (0, 15):
            out["trim_error"] = True
        return value

    os_zero = ends(search(lambda os: ask(8, 0, 1, os), 1))
    if zeroed is not None:
        zeroed(os_zero)
    normal = ends(search(lambda di: ask(di, 0, 0, os_zero), 1))
    swapped = ends(search(lambda di: ask(di, 1, 0, os_zero), 0))
    centre = midpoint(normal, swapped)
    flip_normal = ends(search(lambda os: ask(centre, 0, 0, os), 1))
    flip_swapped = ends(search(lambda os: ask(centre, 1, 0, os), 1))
    os_track = midpoint(flip_normal, flip_swapped)
    raised = min(15, os_track + hysteresis)
    lowered = max(0, os_track - hysteresis)

    # the first pair is taken at the stored code, later pairs at the raised one
    code, count, first_os, applied = centre, 0, os_track, [centre]
    for _ in range(pairs):
        first = ask(code, 0, 0, first_os)
        second = ask(code, 0, 0, lowered)
        first_os = raised
        if first and second:
            count = count + 1 if count > 0 else 1
        elif not first and not second:
            count = count - 1 if count < 0 else -1
        else:
            count = 0
        if count == votes:
            count = 0
            if code == 15:
                out["trim_error"] = True
            else:
                code += 1
        elif count == -votes:
            count = 0
            if code == 0:
                out["trim_error"] = True
            else:
                code -= 1
        applied.append(code)
    out.update(os_zero=os_zero, normal=normal, swapped=swapped, centre=centre, flip_normal=flip_normal,
               flip_swapped=flip_swapped, os_track=os_track, code=code, track_codes=applied)
    return out
