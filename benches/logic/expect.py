from model.params import ParamError
from model.tuning import Curve

WINDOW = 64


class CaseError(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseError(message)


def thermometer(bits, name):
    """the count of a thermometer code held in an integer, t1 in bit 0; anything else is an error"""
    if isinstance(bits, bool) or not isinstance(bits, int) or not 0 <= bits < 1 << 15:
        raise CaseError(f"{name} is not a 15-bit code: {bits!r}")
    ones = bin(bits).count("1")
    check(bits == (1 << ones) - 1, f"{name} is not a thermometer code: {bits:015b}")
    return ones


def counts(params, m, volts, scale=1.0):
    """fb edges in one window for every band at one control voltage"""
    return [WINDOW * float(Curve(params.ring_volts, row).freq(volts)) * scale / (2 * m * params.f_ref)
            for row in params.ring_freq]


def nearest_bands(params, m, scale=1.0, slack=2.0):
    """bands whose count at vpre_mid lies within slack counts of the best one's distance from the target"""
    distance = [abs(c - WINDOW) for c in counts(params, m, params.vpre_mid, scale)]
    return [b for b, d in enumerate(distance) if d <= min(distance) + slack]


def centring_tau(params, band):
    """time constant of the centring loop in one band: the pll holds the ring at its target, so vcen
    moves vctrl by its gain over the ring's own, and C over gm times that ratio is left"""
    if params.cent is None:
        raise ParamError(f"centring figures are missing from the {params.corner} parameters")
    curve = Curve(params.ring_volts, params.ring_freq[band])
    slope = float(curve.freq(params.vpre_mid) * curve.gain(params.vpre_mid))
    ratio = params.cent_gain(band) / slope
    check(ratio > 0, f"centring gain {ratio:.3g} of the ring's in band {band} is not positive")
    return params.cent["c"] / (params.cent["gm"] * ratio)
