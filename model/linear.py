import math

import numpy as np

BOLTZMANN = 1.380649e-23


def open_loop(f, icp, r1, c1, c2, gain, f_ref, cent_ugf=0.0):
    """loop gain icp z(s) g f_ref / s with the pfd's half-period sampling delay; g = dlnf/dv

    the centring path adds vcen = (gm / c) / s vctrl in parallel with vctrl at the ring, so the ring's gain
    becomes g (1 + w_u / s), with w_u / 2 pi = cent_ugf the centring loop's unity gain (0 when it is off)"""
    f = np.asarray(f, float)
    s = 2j * math.pi * f
    series = r1 * c1 * c2 / (c1 + c2)
    z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * series))
    return icp * z * gain * f_ref / s * np.exp(-s / (2 * f_ref)) * (1 + cent_ugf / (1j * f))


def phase_deg(f, r1, c1, c2, f_ref, cent_ugf=0.0):
    """phase of the loop gain, unwrapped: two integrators, the zero, the pole, the delay and the centring zero"""
    f = np.asarray(f, float)
    w = 2 * math.pi * f
    series = r1 * c1 * c2 / (c1 + c2)
    return np.degrees(-math.pi + np.arctan(w * r1 * c1) - np.arctan(w * series) - w / (2 * f_ref)
                      - np.arctan(cent_ugf / f))


def _bisect(function, low, high, iterations=80):
    """root of function between low and high, on a log scale; function(low) and function(high) differ in sign"""
    f_low = function(low)
    for _ in range(iterations):
        mid = math.sqrt(low * high)
        f_mid = function(mid)
        if (f_mid > 0) == (f_low > 0):
            low, f_low = mid, f_mid
        else:
            high = mid
    return math.sqrt(low * high)


def margins(icp, r1, c1, c2, gain, f_ref, cent_ugf=0.0):
    """crossover, phase margin (deg), closed-loop -3 dB bandwidth and peaking (dB)"""
    args = (icp, r1, c1, c2, gain, f_ref, cent_ugf)
    grid = np.logspace(3, math.log10(f_ref / 2), 1500)
    magnitude = np.abs(open_loop(grid, *args))
    above = np.flatnonzero(magnitude >= 1)
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ValueError("the loop gain has no crossover below half the reference")
    k = above[-1]
    crossover = _bisect(lambda f: abs(open_loop(f, *args)) - 1, grid[k], grid[k + 1])
    margin = 180 + float(phase_deg(crossover, r1, c1, c2, f_ref, cent_ugf))

    closed = np.abs(open_loop(grid, *args) / (1 + open_loop(grid, *args)))
    low = np.flatnonzero(closed >= 1 / math.sqrt(2))
    if low.size == 0 or low[-1] == grid.size - 1:
        raise ValueError("the closed loop does not fall 3 dB below half the reference")
    k = low[-1]

    def excess(f):
        h = open_loop(f, *args)
        return abs(h / (1 + h)) - 1 / math.sqrt(2)

    bandwidth = _bisect(excess, grid[k], grid[k + 1])
    return dict(crossover=crossover, margin=margin, bandwidth=bandwidth, peaking=20 * math.log10(closed.max()))


def noise_grid(low=10e3, high=100e6, points=2000):
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate(f, density):
    """rms of a one-sided density over the grid, trapezoid"""
    return math.sqrt(float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(f))))


def jitter_parts(f, loop, ring_white, ring_flicker, pump_white, pump_flicker, pump_off, duty, icp, f_ref,
                 r1, c1, c2, gain, temp_c):
    """rms time jitter (s) at the ring's edges by source, each shaped by the closed loop

    ring: s_x = c / (2 pi^2 f^2) + b / f^3, high-passed by 1 / (1 + l)
    pump: current noise over its on-time, referred to the pfd input as t_ref / icp, low-passed by l / (1 + l)
    r1: thermal noise in series with r1 reaches vctrl through c1 / (c1 + c2 + s r1 c1 c2), then the ring
    """
    s = 2j * math.pi * f
    high = np.abs(1 / (1 + loop)) ** 2
    low = np.abs(loop / (1 + loop)) ** 2
    ring = (ring_white / (2 * math.pi**2 * f**2) + ring_flicker / f**3) * high
    current = duty * pump_white + duty**2 * pump_flicker / f + pump_off
    pump = current / (icp * f_ref) ** 2 * low
    to_vctrl = np.abs(c1 / (c1 + c2 + s * r1 * c1 * c2)) ** 2
    kelvin = temp_c + 273.15
    resistor = 4 * BOLTZMANN * kelvin * r1 * to_vctrl * (gain / (2 * math.pi * f)) ** 2 * high
    return {"ring": integrate(f, ring), "pump": integrate(f, pump), "r1": integrate(f, resistor)}


def cent_jitter(f, loop, noise_white, noise_flicker, cent_gain, rate, freq):
    """rms time jitter (s) at the ring's edges from the centring integrator's input noise

    vcen = -(gm / c) v_n / (s + w_u t) and the ring's phase error (cent_gain vcen / s) / (1 + l) together give
    x = cent_gain (gm / c) v_n / (freq s^2 (1 + l (1 + w_u / s))); loop is that whole loop gain, centring in it;
    flat between the centring unity gain and the pll's zero"""
    s = 2j * math.pi * f
    transfer = np.abs(cent_gain * rate / (freq * s**2 * (1 + loop))) ** 2
    return integrate(f, (noise_white + noise_flicker / f) * transfer)


def supply_jitter(loop_at, supply_gain, amplitude, rate):
    """peak time deviation (s) for a sinusoidal ripple on the ring's supply, after the loop"""
    return abs(supply_gain) * amplitude / (2 * math.pi * rate) * abs(1 / (1 + loop_at))
