import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cent  # noqa: E402

VCEN = np.arange(0.05, 0.651, 0.005)


# transconductance and gain

def test_transconductance_from_two_sweeps():
    gm = 0.2e-6
    vin = np.full_like(VCEN, 2e-3)
    plus, minus = gm * vin + 1e-9, -gm * vin + 1e-9
    assert cent.transconductance(plus, minus, vin, -vin) == pytest.approx(np.full_like(VCEN, gm), rel=1e-9)


def test_transconductance_sweeps_swapped():
    vin = np.full_like(VCEN, 2e-3)
    with pytest.raises(ValueError):
        cent.transconductance(np.zeros_like(VCEN), np.zeros_like(VCEN), -vin, vin)


def test_dc_gain_known():
    gm = np.full_like(VCEN, 0.2e-6)
    current = 1e-9 - 2e-9 * (VCEN - 0.35)
    assert cent.dc_gain(VCEN, gm, current) == pytest.approx(np.full_like(VCEN, 100.0), rel=1e-9)


def test_dc_gain_rising_current_is_infinite():
    gm = np.full_like(VCEN, 0.2e-6)
    assert np.all(np.isinf(cent.dc_gain(VCEN, gm, 1e-9 * VCEN)))


def gain_curve(low, high):
    return np.where((VCEN >= low - 1e-9) & (VCEN <= high + 1e-9), 150.0, 60.0)


def test_swing_ends():
    assert cent.swing(VCEN, gain_curve(0.18, 0.45), 0.35) == pytest.approx((0.18, 0.45), abs=1e-9)
    assert cent.swing(VCEN, gain_curve(0.25, 0.60), 0.35) == pytest.approx((0.25, 0.60), abs=1e-9)


def test_swing_stops_at_first_gap():
    gain = gain_curve(0.10, 0.60)
    gain[np.argmin(np.abs(VCEN - 0.20))] = 99.0
    assert cent.swing(VCEN, gain, 0.35)[0] == pytest.approx(0.205, abs=1e-9)


def test_swing_about_the_peak_when_mid_range_is_low():
    gain = gain_curve(0.45, 0.55)
    assert cent.swing(VCEN, gain, 0.35) == pytest.approx((0.45, 0.55), abs=1e-9)


def test_swing_one_point_when_the_gain_never_reaches_the_floor():
    gain = 90.0 - 1000 * (VCEN - 0.33) ** 2
    assert cent.swing(VCEN, gain, 0.35) == pytest.approx((0.33, 0.33), abs=1e-9)
    assert cent.swing(VCEN, 90.0 - 1000 * (VCEN - 0.40) ** 2, 0.35) == pytest.approx((0.40, 0.40), abs=1e-9)


@pytest.mark.parametrize("case", ["nan", "short", "backwards", "outside"])
def test_swing_garbled(case):
    vcen, gain, middle = VCEN.copy(), gain_curve(0.2, 0.5), 0.35
    if case == "nan":
        gain[10] = np.nan
    elif case == "short":
        gain = gain[:-1]
    elif case == "backwards":
        vcen = vcen[::-1]
    else:
        middle = 0.8
    with pytest.raises(ValueError):
        cent.swing(vcen, gain, middle)


@pytest.mark.parametrize("order", [1, -1])
def test_gm_span_both_orders(order):
    gm = np.linspace(0.1e-6, 0.3e-6, len(VCEN))[::order]
    inside = gm[(VCEN >= 0.15 - 1e-9) & (VCEN <= 0.55 + 1e-9)]
    assert cent.gm_span(VCEN, gm) == pytest.approx(inside.max() / inside.min(), rel=1e-9)
    assert cent.gm_span(VCEN, gm) == pytest.approx(2.0, rel=1e-6)


def test_gm_span_needs_the_whole_span():
    with pytest.raises(ValueError):
        cent.gm_span(VCEN[VCEN > 0.2], np.ones(np.count_nonzero(VCEN > 0.2)))


# offset

def test_zero_crossing_known_offset():
    vin = np.arange(-0.12, 0.1205, 0.001)
    current = 0.2e-6 * np.tanh((vin - 0.0173) / 0.06)
    assert cent.zero_crossing(vin, current) == pytest.approx(0.0173, abs=2e-5)
    assert cent.zero_crossing(vin, 0.2e-6 * np.tanh((vin + 0.031) / 0.06)) == pytest.approx(-0.031, abs=2e-5)


def test_zero_crossing_swapped_sign():
    vin = np.arange(-0.12, 0.1205, 0.001)
    with pytest.raises(ValueError):
        cent.zero_crossing(vin, -0.2e-6 * np.tanh(vin / 0.06))


@pytest.mark.parametrize("case", ["none", "two", "nan", "backwards"])
def test_zero_crossing_garbled(case):
    vin = np.arange(-0.12, 0.1205, 0.001)
    current = 0.2e-6 * np.tanh(vin / 0.06)
    if case == "none":
        current = current + 1e-6
    elif case == "two":
        current = 1e-9 - 0.2e-6 * vin ** 2
    elif case == "nan":
        current[40] = np.nan
    else:
        vin = vin[::-1]
    with pytest.raises(ValueError):
        cent.zero_crossing(vin, current)


@pytest.mark.parametrize("order", [1, -1])
def test_offset_figures_both_orders(order):
    offsets = np.array([0.010, -0.030, 0.005, 0.020])[::order]
    sigma, largest = cent.offset_figures(offsets)
    assert sigma == pytest.approx(np.std(offsets, ddof=1))
    assert largest == pytest.approx(0.030)


@pytest.mark.parametrize("offsets", [[], [0.01], [0.01, np.nan]])
def test_offset_figures_garbled(offsets):
    with pytest.raises(ValueError):
        cent.offset_figures(offsets)


# reset

def reset_wave(start, target=0.32, tau=15e-9, drop=20e-9):
    time = np.arange(0, 300e-9, 0.1e-9)
    wave = np.where(time < drop, start, target + (start - target) * np.exp(-(time - drop) / tau))
    return time, wave


def test_settle_time_known():
    time, wave = reset_wave(0.6)
    expected = 15e-9 * np.log(0.28 / 0.005)
    assert cent.settle_time(time, wave, 0.32, 0.005, 20e-9) == pytest.approx(expected, abs=0.2e-9)
    time, wave = reset_wave(0.1)
    assert cent.settle_time(time, wave, 0.32, 0.005, 20e-9) == pytest.approx(15e-9 * np.log(0.22 / 0.005), abs=0.2e-9)


def test_settle_time_counts_a_late_excursion():
    time, wave = reset_wave(0.6)
    wave[(time > 150e-9) & (time < 151e-9)] += 0.01
    assert cent.settle_time(time, wave, 0.32, 0.005, 20e-9) == pytest.approx(131e-9, abs=0.2e-9)


@pytest.mark.parametrize("case", ["unsettled", "nan", "backwards", "start"])
def test_settle_time_garbled(case):
    time, wave = reset_wave(0.6, tau=200e-9)
    start = 20e-9
    if case == "nan":
        time, wave = reset_wave(0.6)
        wave[100] = np.nan
    elif case == "backwards":
        time, wave = reset_wave(0.6)
        time = time[::-1]
    elif case == "start":
        time, wave = reset_wave(0.6)
        start = 1e-6
    with pytest.raises(ValueError):
        cent.settle_time(time, wave, 0.32, 0.005, start)


def test_edge_falling_only():
    time = np.arange(0, 40e-9, 1e-12)
    en = np.clip((30e-9 - time) / 40e-12, 0, 1) * 0.7
    assert cent.edge(time, en, 0.35, rising=False) == pytest.approx(30e-9 - 20e-12, abs=1e-12)
    with pytest.raises(ValueError):
        cent.edge(time, en, 0.35, rising=True)


def test_dip_either_sign():
    time = np.arange(0, 100e-9, 0.1e-9)
    base = np.full_like(time, 0.32)
    up = base + 0.06 * np.exp(-((time - 40e-9) / 5e-9) ** 2)
    down = base - 0.04 * np.exp(-((time - 40e-9) / 5e-9) ** 2)
    assert cent.dip(time, up, 20e-9) == pytest.approx(0.06, abs=1e-4)
    assert cent.dip(time, down, 20e-9) == pytest.approx(0.04, abs=1e-4)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_reset_both_orders(order):
    resets = {"zero": (90e-9, 0.07, 1e-4), order[0]: (60e-9, 0.02, 3e-4), order[1]: (80e-9, 0.05, 2e-4)}
    worst = cent.worst_reset(resets)
    assert worst["settle"] == pytest.approx(80e-9)
    assert worst["dip"] == pytest.approx(0.07)
    assert worst["left"] == pytest.approx(3e-4)


@pytest.mark.parametrize("resets", [{"low": (1e-9, 0, 0), "high": (1e-9, 0, 0)},
                                    {"zero": (1e-9, 0, 0), "low": (np.nan, 0, 0), "high": (1e-9, 0, 0)},
                                    {"zero": (1e-9, 0, 0), "low": (1e-9, 0), "high": (1e-9, 0, 0)}])
def test_worst_reset_garbled(resets):
    with pytest.raises(ValueError):
        cent.worst_reset(resets)


# noise and log

def test_noise_at_log_interpolation():
    freq = np.logspace(2, 6, 41)
    spectrum = 3e-7 * np.sqrt(1 + 1e4 / freq)
    assert cent.noise_at(freq, spectrum, 1e3) == pytest.approx(3e-7 * np.sqrt(11), rel=1e-9)
    assert cent.noise_at(freq, spectrum, 3e4) == pytest.approx(3e-7 * np.sqrt(1 + 1 / 3), rel=1e-3)


@pytest.mark.parametrize("case", ["outside", "zero", "nan"])
def test_noise_at_garbled(case):
    freq = np.logspace(2, 6, 41)
    spectrum = np.full_like(freq, 3e-7)
    at = 1e3
    if case == "outside":
        at = 1e7
    elif case == "zero":
        spectrum[5] = 0.0
    else:
        spectrum[5] = np.nan
    with pytest.raises(ValueError):
        cent.noise_at(freq, spectrum, at)
