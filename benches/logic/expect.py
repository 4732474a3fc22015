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
