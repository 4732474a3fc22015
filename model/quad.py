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
