import math

import numpy as np
import pytest

from model import extract, linear, search
from qclk.measure import MeasureError

# ring waveforms

def square(t, freq, duty=0.5, phase=0.0):
    """a rail-to-rail clock with 2 ps edges, frequency varying with time when freq is an array"""
    cycles = np.cumsum(np.concatenate([[0.0], 0.5 * (freq[1:] + freq[:-1]) * np.diff(t)])) + phase
    return 0.7 * np.clip(((cycles % 1.0) < duty) * 1.0, 0, 1)


def ramp_wave(lag=0.0):
    t = np.arange(0.0, 5.4e-9, 0.1e-12)
    v = np.interp(t, [0, 1.2e-9, 3.2e-9, 5.2e-9, 5.4e-9], [0.0, 0.0, 0.7, 0.0, 0.0])
    seen = np.interp(t - lag, t, v)
    f = 6e9 * np.exp(1.2 * (seen - 0.3))
    # a clean square wave; the edge is its step between samples
    return t, 0.7 - square(t, f), v


def test_ramp_curve_known_curve():
    t, node, v = ramp_wave()
    grid = [0.1, 0.3, 0.5]
    freqs, split = extract.ramp_curve(t, node, v, 0.35, 1.2e-9, 3.2e-9, 5.2e-9, grid)
    assert freqs == pytest.approx([6e9 * math.exp(1.2 * (g - 0.3)) for g in grid], rel=2e-3)


def test_ramp_curve_cancels_lag():
    t, node, v = ramp_wave(lag=40e-12)
    freqs, split = extract.ramp_curve(t, node, v, 0.35, 1.2e-9, 3.2e-9, 5.2e-9, [0.3])
    assert split[0] > 1.005
    assert freqs[0] == pytest.approx(6e9, rel=2e-3)


def test_ramp_curve_slow_ring_on_a_bend():
    # about 0.1 V a cycle: a line between cycle means reads up to 0.6 % off this curve
    t = np.arange(0.0, 5.6e-9, 0.1e-12)
    v = np.interp(t, [0, 1.2e-9, 3.2e-9, 5.2e-9, 5.6e-9], [0.0, 0.0, 0.7, 0.0, 0.0])

    def curve(x):
        return 3e9 * (1 + 0.6 / (1 + np.exp(-(np.asarray(x) - 0.3) / 0.1)))

    grid = [0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5]
    freqs, _ = extract.ramp_curve(t, 0.7 - square(t, curve(v)), v, 0.35, 1.2e-9, 3.2e-9, 5.6e-9, grid)
    assert freqs == pytest.approx(curve(grid), rel=1.5e-3)


def test_ramp_curve_cycles_piled_at_the_foot_fail():
    # the down ramp stops at 0.09 V, just under the grid, and its last cycles pile up there
    t = np.arange(0.0, 5.8e-9, 0.1e-12)
    v = np.interp(t, [0, 1.2e-9, 3.2e-9, 4.9e-9, 5.8e-9], [0.0, 0.0, 0.7, 0.09, 0.09])
    node = 0.7 - square(t, 6e9 * np.exp(1.2 * (v - 0.3)))
    with pytest.raises(MeasureError, match="does not rise"):
        extract.ramp_curve(t, node, v, 0.35, 1.2e-9, 3.2e-9, 5.8e-9, [0.1, 0.3, 0.5])


def test_ramp_curve_needs_the_grid_covered():
    t, node, v = ramp_wave()
    with pytest.raises(MeasureError, match="covers"):
        extract.ramp_curve(t, node, v, 0.35, 1.2e-9, 3.2e-9, 5.2e-9, [0.1, 0.8])


def test_ramp_curve_stopped_ring_fails():
    t, _, v = ramp_wave()
    with pytest.raises(MeasureError):
        extract.ramp_curve(t, np.zeros_like(t), v, 0.35, 1.2e-9, 3.2e-9, 5.2e-9, [0.3])


# pfd and dividers

def pulses(t, starts, widths):
    v = np.zeros_like(t)
    for s, w in zip(starts, widths):
        v[(t >= s) & (t < s + w)] = 0.7
    return v


def test_pulse_overlap_known_width():
    t = np.arange(0, 3e-9, 0.5e-12)
    up = pulses(t, [0.5e-9, 1.5e-9], [50e-12, 43e-12])
    dn = pulses(t, [0.5e-9, 1.51e-9], [50e-12, 40e-12])
    assert extract.pulse_overlap(t, up, dn, 0.35, 1.2e-9) == pytest.approx(33e-12, abs=1e-12)
    assert extract.pulse_overlap(t, dn, up, 0.35, 1.2e-9) == pytest.approx(33e-12, abs=1e-12)


def test_pulse_overlap_apart_fails():
    t = np.arange(0, 3e-9, 0.5e-12)
    with pytest.raises(MeasureError):
        extract.pulse_overlap(t, pulses(t, [1.5e-9], [20e-12]), pulses(t, [1.6e-9], [20e-12]), 0.35, 1.2e-9)
    with pytest.raises(MeasureError):
        extract.pulse_overlap(t, np.zeros_like(t), pulses(t, [1.6e-9], [20e-12]), 0.35, 1.2e-9)


def test_delay_after():
    cause = np.arange(10) * 140e-12
    assert extract.delay_after(cause, cause[2:] + 15e-12) == pytest.approx(15e-12)
    assert extract.delay_after(cause, np.array([1.0e-9 + 100e-12])) == pytest.approx(1.1e-9 - 980e-12)
    with pytest.raises(MeasureError):
        extract.delay_after(cause, np.array([]))


# impulse sensitivity

def test_grid_fit_with_alternation():
    n = np.arange(12)
    rises = 1e-9 + n * 125e-12 + 8e-15 * (-1.0) ** n
    start, period, alternation, residual = extract.grid_fit(rises)
    assert period == pytest.approx(125e-12, rel=1e-9) and alternation == pytest.approx(8e-15, rel=1e-6)
    assert residual < 1e-18
    with pytest.raises(MeasureError):
        extract.grid_fit(rises[:4])


def test_kick_shifts_known_signs():
    period = 125e-12
    n = np.arange(80)
    kicks = 2e-9 + period * (3 * np.arange(5) + 0.3)
    shifts = [0.2e-12, -0.1e-12, 0.05e-12, -0.3e-12, 0.0]
    rises = 1.5e-9 + n * period
    for kick, shift in zip(kicks, shifts):
        rises = np.where(rises > kick + 0.5 * period, rises + shift, rises)
    got = extract.kick_shifts(rises, kicks, 1.5e-9, period)
    assert got == pytest.approx(shifts, abs=1e-17)


def test_fit_flicker_known():
    f = 10.0 ** np.arange(4, 9.5, 0.5)
    white, flicker = extract.fit_flicker(f, 2e-22 + 3e-16 / f)
    assert white == pytest.approx(2e-22, rel=1e-6) and flicker == pytest.approx(3e-16, rel=1e-6)
    with pytest.raises(MeasureError):
        extract.fit_flicker(f, np.full(f.size, np.nan))
    with pytest.raises(MeasureError):
        extract.fit_flicker(f, np.where(f > 1e6, 2e-22, 0.0))


def test_ring_noise_known():
    period = 125e-12
    phases = (np.arange(20) + 0.5) / 20
    # half the cycle sensitive at +200 s/C, half at -100 s/C
    shifts = np.where(phases < 0.5, 200.0, -100.0) * 1e-15
    white = np.full(20, 2e-22)
    flicker = np.full(20, 1e-16)
    rate, coefficient, h = extract.ring_noise(phases, shifts, 1e-15, phases, white, flicker, period)
    variance = 3 * (0.5 * 200.0**2 + 0.5 * 100.0**2) * 1e-22 * period
    assert rate == pytest.approx(variance / period, rel=1e-9)
    assert coefficient == pytest.approx(3 * (50.0 * 1e-8) ** 2 / (4 * math.pi**2), rel=1e-9)
    # the sign of the mean survives: flipped shifts give the same coefficient
    assert extract.ring_noise(phases, -shifts, 1e-15, phases, white, flicker, period)[1] == pytest.approx(coefficient)


# linear view

R1, C1, C2, F_REF = 3e3, 26.5e-12, 0.76e-12, 250e6


def icp_for(crossover, gain):
    return 1 / abs(linear.open_loop(crossover, 1.0, R1, C1, C2, gain, F_REF))


def test_margins_closed_form():
    icp = icp_for(10e6, 1.1)
    m = linear.margins(icp, R1, C1, C2, 1.1, F_REF)
    w = 2 * math.pi * 10e6
    series = R1 * C1 * C2 / (C1 + C2)
    expected = math.degrees(math.atan(w * R1 * C1) - math.atan(w * series) - w / (2 * F_REF))
    assert m["crossover"] == pytest.approx(10e6, rel=1e-6)
    assert m["margin"] == pytest.approx(expected, abs=1e-6)

    f = np.logspace(6, 8.5, 200001)
    loop = linear.open_loop(f, icp, R1, C1, C2, 1.1, F_REF)
    closed = np.abs(loop / (1 + loop))
    brute = f[np.flatnonzero(closed >= 1 / math.sqrt(2))[-1]]
    assert m["bandwidth"] == pytest.approx(brute, rel=1e-4)


def test_margins_grow_with_the_gain():
    low = linear.margins(icp_for(10e6, 1.1), R1, C1, C2, 1.1, F_REF)
    high = linear.margins(icp_for(10e6, 1.1), R1, C1, C2, 2.2, F_REF)
    assert high["bandwidth"] > 1.6 * low["bandwidth"]
    assert high["crossover"] == pytest.approx(2 * low["crossover"], rel=0.15)


def test_jitter_open_loop_known():
    f = linear.noise_grid(1e4, 1e8, 20001)
    zero = np.zeros(f.size)
    parts = linear.jitter_parts(f, zero, 2e-17, 0.0, 0.0, 0.0, 0.0, 0.0, 80e-6, F_REF, R1, C1, C2, 1.5, 25.0)
    assert parts["ring"] == pytest.approx(math.sqrt(2e-17 / (2 * math.pi**2) * (1 / 1e4 - 1 / 1e8)), rel=1e-3)
    assert parts["pump"] == 0.0


def test_pump_jitter_in_band_known():
    f = linear.noise_grid(1e4, 1e6, 20001)
    huge = np.full(f.size, 1e9 + 0j)
    parts = linear.jitter_parts(f, huge, 0.0, 0.0, 1e-22, 0.0, 0.0, 0.01, 80e-6, F_REF, R1, C1, C2, 1.5, 25.0)
    expected = math.sqrt(0.01 * 1e-22 / (80e-6 * F_REF) ** 2 * (1e6 - 1e4))
    assert parts["pump"] == pytest.approx(expected, rel=1e-6)


def test_supply_jitter_known():
    assert linear.supply_jitter(0.0, 2.0, 10e-3, 1e6) == pytest.approx(2.0 * 10e-3 / (2 * math.pi * 1e6))
    assert linear.supply_jitter(9.0, -2.0, 10e-3, 1e6) == pytest.approx(2.0 * 10e-3 / (2 * math.pi * 1e6) / 10)


# the logic's band search

def counts_from(table):
    return lambda band: table[band]


@pytest.mark.parametrize("table, band", [
    ([40, 45, 50, 55, 60, 66, 72, 80], 5),
    ([40, 45, 50, 55, 61, 67, 72, 80], 4),
    ([70, 75, 80, 85, 90, 95, 100, 105], 0),
    ([10, 15, 20, 25, 30, 35, 40, 45], 7),
    ([40, 45, 50, 55, 62, 66, 72, 80], 4),
])
def test_band_search_nearest(table, band):
    assert search.band_search(counts_from(table))[0] == band


def test_band_search_ties():
    # equal distances: a band above 64 is kept against its lower neighbour only when counted last
    assert search.band_search(counts_from([40, 45, 50, 55, 60, 68, 72, 80]))[0] == 4
    assert search.band_search(counts_from([40, 45, 50, 55, 61, 67, 72, 80]))[0] == 4


def test_calibrate_code_and_error():
    mid = [40, 45, 50, 55, 60, 66, 72, 80]
    cal = search.calibrate(counts_from(mid), lambda band, far: mid[band] - 12 if far == "lo" else mid[band] + 12)
    assert (cal["band"], cal["far"], cal["delta"], cal["code"], cal["cal_error"]) == (5, "lo", 12, 7, False)
    slow = [20, 22, 24, 26, 28, 30, 32, 34]
    cal = search.calibrate(counts_from(slow), lambda band, far: slow[band] + 10)
    assert cal["band"] == 7 and cal["cal_error"] is True


def test_count():
    assert search.count(8e9, 32, 250e6) == 64
    assert search.count(8e9 * 0.999, 32, 250e6) == 63
    assert search.count(7e9, 26, 250e6) == 68


# the bench's readers

def bench_module():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def noise_file(path, scale=1.0):
    """an ngspice wrdata noise file: two pump devices and one bias device whose squares add to the spectrum"""
    f = np.array([1e4, 1e6, 1e8])
    pump_a = np.sqrt(1e-22 + 1e-18 / f)
    pump_b = np.sqrt(0.5e-22 + 0.0 * f)
    bias = np.sqrt(0.2e-22 + 2e-19 / f)
    spectrum = np.sqrt(pump_a**2 + pump_b**2 + bias**2)
    head = ["frequency", "frequency", "inoise_spectrum", "onoise_n.xcp.na", "onoise_n.xcp.na_id",
            "onoise_n.xcp.nb", "onoise_n.xbias.nc", "onoise_n.xbias.nc_1overf", "onoise_spectrum"]
    rows = np.column_stack([f, f, spectrum, pump_a, 0.9 * pump_a, pump_b, bias, 0.5 * bias, scale * spectrum])
    lines = [" " + " ".join(head)] + [" " + " ".join(f"{v:.10e}" for v in r) for r in rows]
    path.write_text("\n".join(lines) + "\n")
    return f, bias**2, spectrum**2


def test_device_split_known(tmp_path):
    bench = bench_module()
    f, bias, total = noise_file(tmp_path / "noise.txt")
    freq, spectrum, part = bench.device_split(tmp_path / "noise.txt", "n.xbias.")
    assert freq == pytest.approx(f)
    assert spectrum == pytest.approx(total, rel=1e-9)
    assert part == pytest.approx(bias, rel=1e-9)
    assert bench.device_split(tmp_path / "noise.txt", "n.xcp.")[2] == pytest.approx(total - bias, rel=1e-9)


def test_device_split_bad_input(tmp_path):
    bench = bench_module()
    noise_file(tmp_path / "noise.txt", scale=1.5)
    with pytest.raises(bench.spice.SimError, match="add up"):
        bench.device_split(tmp_path / "noise.txt", "n.xbias.")
    with pytest.raises(bench.spice.SimError):
        bench.device_split(tmp_path / "none.txt", "n.xbias.")


MIXER = """3g25: band 3 vctrl 0.3741
code 7.000 spacing_rise 91.716 mean_rise 105.238 spacing_fall 91.423 mean_fall 105.519
code 8.000 spacing_rise 90.600 mean_rise 105.238 spacing_fall 90.200 mean_fall 105.520
4g00: band 4 vctrl 0.4224
code 8.000 spacing_rise 91.000 mean_rise 114.968 spacing_fall 90.600 mean_fall 111.884
step_deg_3g25 = 1.14
step_deg_4g00 = 1.00
"""
QDET = "gain_mv_per_deg = 8.9\noffset_swap0_3g25_deg = 0.01\noffset_swap1_3g25_deg = -0.03\n"
COMP = "trim_step_mv = 5.7\noffset_sigma_mv = 14.0\n"


def test_quad_figures_known():
    q = bench_module().quad_figures(dict(mixer=MIXER, qdet=QDET, comp=COMP))
    assert q["step_deg_m13"] == 1.14 and q["step_deg_m16"] == 1.00
    assert q["untrimmed_deg"] == pytest.approx(0.6)
    assert q["det_gain"] == pytest.approx(8.9e-3) and q["det_offset_deg"] == pytest.approx(-0.02)
    assert q["os_step"] == pytest.approx(5.7e-3) and q["comp_offset_sigma"] == pytest.approx(14e-3)


def test_quad_figures_missing():
    bench = bench_module()
    with pytest.raises(bench.spice.SimError, match="trim_step_mv"):
        bench.quad_figures(dict(mixer=MIXER, qdet=QDET, comp="offset_sigma_mv = 14.0\n"))
    with pytest.raises(bench.spice.SimError, match="code 8"):
        bench.quad_figures(dict(mixer=MIXER.replace("code 8.000", "code 9.000"), qdet=QDET, comp=COMP))


def test_worst_case_both_orders():
    bench = bench_module()
    cases = [dict(bandwidth=12e6, margin=61.0), dict(bandwidth=31e6, margin=48.0)]
    for order in (cases, cases[::-1]):
        assert bench.worst(order, "bandwidth", max)["bandwidth"] == 31e6
        assert bench.worst(order, "bandwidth", min)["bandwidth"] == 12e6
        assert bench.worst(order, "margin", min)["margin"] == 48.0


def test_kick_shifts_bad_input():
    period = 125e-12
    rises = 1.5e-9 + np.arange(40) * period
    with pytest.raises(MeasureError):
        extract.kick_shifts(rises, np.array([2e-9, 2.1e-9]), 1.5e-9, period)
    with pytest.raises(MeasureError, match="no settled edge"):
        extract.kick_shifts(rises, np.array([2e-9, 2.5e-9, 9e-9]), 1.5e-9, period)


# the centring integrator

def integrator_sweeps(gm=400e-9, go=2e-9, sign=1.0):
    """output current into vcen held, input 5 mV either side; go rises tenfold towards 0.1 V and 0.6 V"""
    vcen = np.arange(0.05, 0.6501, 0.005)
    conductance = go * (1 + np.exp((vcen - 0.6) / 0.02) + np.exp((0.1 - vcen) / 0.02))
    mean = -np.concatenate([[0.0], np.cumsum(0.5 * (conductance[1:] + conductance[:-1]) * np.diff(vcen))])
    return vcen, mean + sign * gm * 0.005, mean - sign * gm * 0.005


def test_integrator_transfer_known():
    vcen, plus, minus = integrator_sweeps()
    got = extract.integrator_transfer(vcen, plus, minus, 0.01, 0.33)
    assert got["gm"] == pytest.approx(400e-9, rel=1e-9)
    assert got["gain"] == pytest.approx(200, rel=0.01)
    # gain 100 where the added conductance equals go: 0.1 V and 0.6 V
    assert got["swing_lo"] == pytest.approx(0.1, abs=0.004)
    assert got["swing_hi"] == pytest.approx(0.6, abs=0.004)
    assert got["gm_span"] == pytest.approx(1.0)
    wider = extract.integrator_transfer(vcen, plus, minus, 0.01, 0.33, least_gain=50)
    assert wider["swing_lo"] < got["swing_lo"] - 0.01 and wider["swing_hi"] > got["swing_hi"] + 0.01


def test_integrator_transfer_bad_input():
    vcen, plus, minus = integrator_sweeps(sign=-1.0)
    with pytest.raises(MeasureError, match="falls"):
        extract.integrator_transfer(vcen, plus, minus, 0.01, 0.33)
    vcen, plus, minus = integrator_sweeps(go=10e-9)
    with pytest.raises(MeasureError, match="under 100"):
        extract.integrator_transfer(vcen, plus, minus, 0.01, 0.33)
    vcen, plus, minus = integrator_sweeps()
    plus[40] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        extract.integrator_transfer(vcen, plus, minus, 0.01, 0.33)
    vcen, plus, minus = integrator_sweeps()
    with pytest.raises(MeasureError):
        extract.integrator_transfer(vcen[:3], plus[:3], minus[:3], 0.01, 0.06)
    with pytest.raises(MeasureError, match="reference"):
        extract.integrator_transfer(vcen, plus, minus, 0.01, 0.7)


def test_zero_crossing():
    x = np.linspace(0.2, 0.45, 251)
    assert extract.zero_crossing(x, 3e-7 * (x - 0.3312)) == pytest.approx(0.3312, abs=1e-9)
    with pytest.raises(MeasureError, match="falls"):
        extract.zero_crossing(x, -3e-7 * (x - 0.3312))
    with pytest.raises(MeasureError, match="0 zero"):
        extract.zero_crossing(x, 3e-7 * (x + 0.1))
    with pytest.raises(MeasureError, match="2 zero"):
        extract.zero_crossing(x, (x - 0.25) * (x - 0.4))
    with pytest.raises(MeasureError):
        extract.zero_crossing(x, np.full(x.size, np.nan))


def test_cent_jitter_flat_between_the_unity_gain_and_the_zero():
    # open loop well above one: x = k_c (gm / c) v_n / (f_ring w^2 l), with l = a / s^2 flat in w^2 l
    f = linear.noise_grid(1e4, 1e6, 2001)
    s = 2j * math.pi * f
    a = (2 * math.pi * 10e6) ** 2
    loop = a / s**2
    got = linear.cent_jitter(f, loop, 1e-14, 0.0, 2e9, 2e5, 8e9)
    level = 2e9 * 2e5 / (8e9 * a)
    assert got == pytest.approx(level * math.sqrt(1e-14 * (1e6 - 1e4)), rel=1e-3)
    assert linear.cent_jitter(f, loop, 1e-14, 0.0, 4e9, 2e5, 8e9) == pytest.approx(2 * got, rel=1e-9)


def test_centring_zero_in_the_margin():
    icp = icp_for(10e6, 1.1)
    bare = linear.margins(icp, R1, C1, C2, 1.1, F_REF)
    with_cent = linear.margins(icp, R1, C1, C2, 1.1, F_REF, cent_ugf=30e3)
    # a zero 300 times below the crossover costs atan(1/300) of the margin
    assert bare["margin"] - with_cent["margin"] == pytest.approx(math.degrees(math.atan(30e3 / bare["crossover"])), rel=0.02)
    assert with_cent["crossover"] == pytest.approx(bare["crossover"], rel=1e-3)


# the sweep's lock points and gain

class Stub:
    """ring curves by temperature: 125 C runs 10 % slow at every control and vcen"""

    def __init__(self, params):
        from model.tuning import Curve
        self.curves = {t: {b: Curve(params.ring_volts, [f * k for f in row]) for b, row in enumerate(params.ring_freq)}
                       for t, k in ((25.0, 1.0), (125.0, 0.9))}
        self.cents = {t: {b: Curve(params.cent_volts, [f * k for f in row]) for b, row in enumerate(params.cent_freq)}
                      for t, k in ((25.0, 1.0), (125.0, 0.9))}

    def __call__(self, temp, band):
        return self.curves[temp][band]

    def cent(self, temp, band):
        return self.cents[temp][band]

    def rate(self, temp):
        return 20e3


def centred_params(**cent):
    from test_model import centred
    p = centred()
    p.cent.update(cent)
    p.extra = dict(spread={0.8: 1.0, 1.0: 1.0, 1.2: 1.0})
    return p


def test_lock_points_known():
    bench = bench_module()
    p = centred_params()
    points = bench.lock_points(p, Stub(p), [25.0, 125.0], 28, 25.0, 3)
    first = points[0]
    # band 3 is 7 GHz at vpre_mid: calibration leaves vctrl there
    assert (first["kind"], first["vctrl"]) == ("uncentred", pytest.approx(0.325, abs=1e-6))
    hot = [q for q in points if q["t_run"] == 125.0 and q["k"] == 0][0]
    assert hot["kind"] == "centred" and hot["vctrl"] == pytest.approx(0.327)
    # vcen makes up 10 %: 0.4 (exp(1.1 (vcen - 0.325)) - 1) 0.9 = 1 - 0.9 exp(1.1 * 0.002)
    need = 0.325 + math.log(1 + (1 - 0.9 * math.exp(1.1 * 0.002)) / 0.36) / 1.1
    assert hot["vcen"] == pytest.approx(need, abs=2e-3)
    cold = [q for q in points if q["t_run"] == 25.0 and q["k"] == 3][0]
    assert cold["vctrl"] == pytest.approx(0.325 + 0.002 + 0.045) and cold["vcen"] < 0.325


def test_lock_points_at_the_end_of_the_swing():
    bench = bench_module()
    p = centred_params(swing_hi=0.35)
    hot = [q for q in bench.lock_points(p, Stub(p), [25.0, 125.0], 28, 25.0, 3) if q["t_run"] == 125.0]
    assert all(q["kind"] == "end" and q["vcen"] == 0.35 and q["need"] > 0.35 for q in hot)
    # the ring meets the target with vctrl above vpre_mid: 0.9 (exp(1.1 (v - 0.325)) + 0.4 (exp(1.1 * 0.025) - 1)) = 1
    volts = 0.325 + math.log(1 / 0.9 - 0.4 * (math.exp(1.1 * 0.025) - 1)) / 1.1
    assert hot[0]["vctrl"] == pytest.approx(volts, abs=1e-3)


def test_sweep_gain_on_a_known_curve():
    bench = bench_module()
    p = centred_params()
    cases, outside, failed, points = bench.sweep(p, Stub(p), [25.0, 125.0])
    assert cases and not failed
    for case in cases:
        target = case["n"] * 250e6
        scale = 0.9 if case["t_run"] == 125.0 else 1.0
        band_freq = 7e9 * 1.12 ** (case["band"] - 3) * scale * math.exp(1.1 * (case["vctrl"] - 0.325))
        # d f / d vctrl over the target, not the relative slope of the band's own curve
        assert case["gain"] == pytest.approx(1.1 * band_freq / target, rel=2e-3)
        if case["kind"] == "end":
            assert case["cent_ugf"] == 0.0
        else:
            slope = 0.4 * 1.1 * 7e9 * 1.12 ** (case["band"] - 3) * scale * math.exp(1.1 * (case["vcen"] - 0.325))
            assert case["cent_ugf"] == pytest.approx(20e3 * slope / (1.1 * band_freq), rel=0.02)
