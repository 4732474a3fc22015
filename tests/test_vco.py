import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import vco  # noqa: E402
from qclk import ring  # noqa: E402

VOLTS = np.linspace(0.15, 0.50, 71)


def curve(f0, gain, bend=0.0, v0=0.325):
    """a curve through ln f = ln f0 + gain (v - v0) + bend (v - v0)^2, sampled every 5 mV"""
    return ring.LogCurve(VOLTS, f0 * np.exp(gain * (VOLTS - v0) + bend * (VOLTS - v0) ** 2))


def test_curve_through_points_and_gain():
    volts = np.array([0.15, 0.25, 0.35, 0.5])
    freqs = 6e9 * np.exp(1.5 * (volts - 0.15))
    c = ring.LogCurve(volts, freqs)
    assert ring.frequency(c, volts) == pytest.approx(freqs, rel=1e-12)
    assert ring.frequency(c, 0.3) == pytest.approx(6e9 * np.exp(1.5 * 0.15), rel=1e-12)
    assert ring.relative_gain(c, [0.15, 0.2, 0.5]) == pytest.approx([1.5, 1.5, 1.5], rel=1e-12)


def test_curve_gain_follows_bend():
    c = curve(7e9, 1.2, bend=0.8)
    assert ring.frequency(c, 0.325) == pytest.approx(7e9, rel=1e-6)
    assert ring.relative_gain(c, 0.325) == pytest.approx(1.2, rel=1e-3)
    assert ring.relative_gain(c, 0.425) == pytest.approx(1.2 + 2 * 0.8 * 0.1, rel=1e-3)


def test_curve_keeps_flat_step_monotone():
    # a shelf between steep parts: the curve must not dip or overshoot between the points
    volts = np.array([0.15, 0.2, 0.25, 0.3, 0.35])
    freqs = np.array([5e9, 6e9, 6.01e9, 6.02e9, 7e9])
    c = ring.LogCurve(volts, freqs)
    fine = np.linspace(0.15, 0.35, 401)
    assert np.all(np.diff(ring.frequency(c, fine)) >= -1e-6)
    assert np.all(ring.relative_gain(c, fine) >= -1e-9)


def test_curve_outside_points():
    c = curve(7e9, 1.0)
    with pytest.raises(ValueError, match="outside"):
        ring.frequency(c, 0.6)


@pytest.mark.parametrize("volts, freqs", [
    ([0.15, 0.3], [5e9, 6e9]),
    ([0.15, 0.3, 0.5], [5e9, 6e9, np.nan]),
    ([0.15, 0.3, 0.5], [5e9, 6e9, -1.0]),
    ([0.5, 0.3, 0.15], [5e9, 6e9, 7e9]),
    ([0.15, 0.3, 0.5], [5e9, 6e9]),
])
def test_curve_bad_input(volts, freqs):
    with pytest.raises(ValueError):
        ring.LogCurve(volts, freqs)


def test_voltage_at():
    poly = curve(5e9, 1.0)
    assert ring.voltage_at(poly, 5e9 * np.exp(0.1), 0.15, 0.50) == pytest.approx(0.425, abs=1e-9)
    assert ring.voltage_at(poly, 5e9 * np.exp(0.2), 0.15, 0.50) is None
    assert ring.voltage_at(poly, 5e9 * np.exp(-0.2), 0.15, 0.50) is None


def test_voltage_at_falling_curve():
    with pytest.raises(ValueError, match="does not rise"):
        ring.voltage_at(curve(5e9, -1.0), 5e9, 0.15, 0.50)


def window(low=0.15, mid=0.325, high=0.50):
    return {"low": low, "mid": mid, "high": high}


@pytest.mark.parametrize("cold, hot, spread, signed", [(1.1, 1.0, 10.0, 10.0), (1.0, 1.1, 10.0, -100 / 11)])
def test_drift_known(cold, hot, spread, signed):
    curves = {-40: {0: curve(cold * 6e9, 1.0)}, 125: {0: curve(hot * 6e9, 1.0)}}
    result = vco.drift(curves, {-40: window(), 125: window()})
    assert result[0][0] == pytest.approx(spread, abs=1e-6)
    assert result[0][1] == pytest.approx(signed, abs=1e-6)


@pytest.mark.parametrize("cross, where, signed", [(0.20, 0.50, np.exp(-0.12) - 1), (0.45, 0.15, np.exp(0.12) - 1)])
def test_drift_worst_voltage_both_ends(cross, where, signed):
    # the curves cross at one voltage and part by exp(0.4 x 0.3) at the far window end
    curves = {-40: {0: curve(6e9, 1.0, v0=cross)}, 125: {0: curve(6e9, 1.4, v0=cross)}}
    spread, cold_over_hot, at = vco.drift(curves, {-40: window(), 125: window()})[0]
    assert spread == pytest.approx(100 * (np.exp(0.12) - 1), abs=1e-6)
    assert at == pytest.approx(where)
    assert cold_over_hot == pytest.approx(100 * signed, abs=1e-6)


def test_drift_worst_band_both_orders():
    windows = {-40: window(), 125: window()}
    for slow in (0, 1):
        curves = {-40: {0: curve(6e9, 1.0), 1: curve(7e9, 1.0)}, 125: {0: curve(6e9 / 1.05, 1.0), 1: curve(7e9 / 1.05, 1.0)}}
        curves[125][slow] = curve((6e9, 7e9)[slow] / 1.2, 1.0)
        result = vco.drift(curves, windows)
        assert max(result, key=lambda b: result[b][0]) == slow
        assert result[slow][0] == pytest.approx(20.0, abs=1e-6)
        assert result[1 - slow][0] == pytest.approx(5.0, abs=1e-6)


def test_drift_windows_apart():
    curves = {-40: {0: curve(6e9, 1.0)}, 125: {0: curve(6e9, 1.0)}}
    with pytest.raises(ValueError):
        vco.drift(curves, {-40: window(0.15, 0.2, 0.25), 125: window(0.30, 0.35, 0.40)})


def bands_at(scale):
    """two bands, 20 % apart at vpre_mid, each spanning exp(0.35) over the window, all scaled by scale"""
    return {0: curve(6.5e9 * scale, 1.0), 1: curve(7.8e9 * scale, 1.0)}


def test_lock_plan_margins_known():
    curves = {25: bands_at(1.0)}
    rows = vco.lock_plan(curves, {25: window()}, span=(6.5e9, 8.0e9))
    switch = 0.5 * (6.5e9 + 7.8e9)
    assert [(r["band"], r["t1"], r["t"]) for r in rows] == [(0, 25, 25), (1, 25, 25)]
    band0, band1 = rows
    assert band0["f_low"] == pytest.approx(6.5e9) and band0["f_high"] == pytest.approx(switch * (1 + 1 / 64))
    top0 = 6.5e9 * np.exp(0.175)
    assert band0["margin"] == pytest.approx(100 * min(top0 / band0["f_high"] - 1, 1 - 6.5e9 * np.exp(-0.175) / 6.5e9))
    bottom1 = 7.8e9 * np.exp(-0.175)
    assert band1["margin"] == pytest.approx(100 * min(7.8e9 * np.exp(0.175) / 8.0e9 - 1, 1 - bottom1 / (switch * (1 - 1 / 64))))
    assert band1["v_a"] == pytest.approx(0.325 + np.log(switch * (1 - 1 / 64) / 7.8e9), abs=1e-9)
    assert band1["v_b"] == pytest.approx(0.325 + np.log(8.0e9 / 7.8e9), abs=1e-9)


@pytest.mark.parametrize("temps", [(-40, 125), (125, -40)])
def test_lock_plan_drift_loses_lock(temps):
    # the ring runs 25 % slower at the second temperature: band 1, chosen for 8 GHz at the first, tops out short
    first, second = temps
    curves = {first: bands_at(1.0), second: bands_at(1 / 1.25)}
    rows = vco.lock_plan(curves, {first: window(), second: window()}, span=(6.5e9, 8.0e9))
    lost = [r for r in rows if r["t1"] == first and r["t"] == second and r["band"] == 1]
    assert len(lost) == 1
    top = 7.8e9 / 1.25 * np.exp(0.175)
    assert lost[0]["margin"] == pytest.approx(100 * (top / 8.0e9 - 1))
    assert lost[0]["margin"] < 0
    assert lost[0]["v_b"] == pytest.approx(0.50)


def test_gain_spread_known():
    # gain 1 + 2 (v - 0.325): from 0.65 at 0.15 V to 1.35 at 0.5 V
    curves = {25: {0: curve(6e9, 1.0, bend=1.0)}}
    rows = [dict(t1=25, t=25, band=0, v_a=0.15, v_b=0.50)]
    spread, low, high = vco.gain_spread(curves, rows)[0]
    assert low == pytest.approx(0.65, rel=1e-3) and high == pytest.approx(1.35, rel=1e-3)
    assert spread == pytest.approx(1.35 / 0.65, rel=2e-3)


@pytest.mark.parametrize("first", [0.15, 0.45])
def test_gain_spread_reach_both_orders(first):
    curves = {25: {0: curve(6e9, 1.0, bend=1.0)}, 125: {0: curve(5e9, 1.0, bend=1.0)}}
    other = 0.60 - first
    rows = [dict(t1=25, t=25, band=0, v_a=first, v_b=first + 0.05),
            dict(t1=25, t=125, band=0, v_a=other, v_b=other + 0.05)]
    spread, low, high = vco.gain_spread(curves, rows)[0]
    assert low == pytest.approx(0.65, rel=1e-3) and high == pytest.approx(1.35, rel=1e-3)
    assert spread == pytest.approx(1.35 / 0.65, rel=2e-3)
    choice = vco.gain_spread(curves, rows, same_temperature=True)[0]
    a, b = 1 + 2 * (first - 0.325), 1 + 2 * (first + 0.05 - 0.325)
    assert choice[0] == pytest.approx(b / a, rel=2e-3)


def test_gain_spread_skips_lost_lock():
    curves = {25: {0: curve(6e9, 1.0, bend=1.0)}}
    rows = [dict(t1=25, t=25, band=0, v_a=None, v_b=None), dict(t1=25, t=25, band=0, v_a=0.3, v_b=0.35)]
    spread, low, high = vco.gain_spread(curves, rows)[0]
    assert low == pytest.approx(0.95, rel=1e-3) and high == pytest.approx(1.05, rel=1e-3)


def test_leave_out_error():
    grid = [150, 200, 250, 300, 350, 400, 450, 500]
    straight = {(0, mv): 6e9 * np.exp(1.2 * mv / 1e3) for mv in grid}
    _, error = vco.curves_at(straight, grid, nbands=1)
    assert error < 1e-12
    shelf = dict(straight)
    shelf[0, 300] *= 1.02
    _, error = vco.curves_at(shelf, grid, nbands=1)
    assert 0.015 < error < 0.03


def test_reach_known():
    up, down = vco.reach([6e9, 3e9], [8e9, 4e9], [10e9, 4.4e9])
    assert up == pytest.approx([25.0, 10.0])
    assert down == pytest.approx([25.0, 25.0])


@pytest.mark.parametrize("low, mid, high", [([8e9], [8e9], [9e9]), ([7e9], [8e9], [7.9e9]), ([7e9], [8e9], [np.nan]),
                                            ([7e9, 1e9], [8e9], [9e9]), ([], [], [])])
def test_reach_bad_input(low, mid, high):
    with pytest.raises(ValueError):
        vco.reach(low, mid, high)


def test_half_steps_take_the_larger_side():
    # steps of 10 % and 30 %: the middle band takes half the larger, the ends their only one
    assert vco.half_steps([10.0, 11.0, 14.3]) == pytest.approx([5.0, 15.0, 15.0])
    assert vco.half_steps([10.0, 13.0, 14.3]) == pytest.approx([15.0, 15.0, 5.0])


@pytest.mark.parametrize("mid", [[10.0], [10.0, 10.0], [11.0, 10.0], [10.0, np.inf]])
def test_half_steps_bad_input(mid):
    with pytest.raises(ValueError):
        vco.half_steps(mid)


@pytest.mark.parametrize("cold, hot", [(11.0, 10.0), (10.0, 11.0)])
def test_centring_need_drift_direction(cold, hot):
    # one band pair, ring 10 % slower at one end: the up need carries the drift at the slower end, the down
    # need at the faster end, each on top of half the 20 % step, one count and the offset times the gain
    mids = {-40: [cold, 1.2 * cold], 125: [hot, 1.2 * hot]}
    gains = {-40: [1.0, 1.0], 125: [2.0, 2.0]}
    need = vco.centring_need(mids, gains, offset=0.05, count=0.01)
    slow, fast = (125, -40) if cold > hot else (-40, 125)
    rest = {-40: 10 + 1 + 5, 125: 10 + 1 + 10}
    assert need[slow][0] == pytest.approx([10 + rest[slow]] * 2)
    assert need[slow][1] == pytest.approx([rest[slow]] * 2)
    assert need[fast][0] == pytest.approx([rest[fast]] * 2)
    assert need[fast][1] == pytest.approx([100 / 11 + rest[fast]] * 2)


def test_centring_need_bad_input():
    with pytest.raises(ValueError):
        vco.centring_need({25: [1.0, 2.0]}, {125: [1.0, 1.0]})
    with pytest.raises(ValueError):
        vco.centring_need({25: [1.0, 2.0]}, {25: [1.0, 0.0]})
    with pytest.raises(ValueError):
        vco.centring_need({25: [1.0, 2.0]}, {25: [1.0]})


def test_target_need_both_sides():
    assert vco.target_need(8e9, 1.0, 8.8e9, offset=0.04) == pytest.approx((14.0, 4.0))
    assert vco.target_need(8e9, 1.0, 6e9, offset=0.04) == pytest.approx((4.0, 29.0))
    with pytest.raises(ValueError):
        vco.target_need(0.0, 1.0, 6e9)
