from pathlib import Path

import numpy as np
import pytest

from qclk.measure import (MeasureError, counts_between, duty, edges, error_gap, first_count, frequency, lock,
                          phase_error, phase_window, settling_time, spacing_deg, worst)

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 3.6e9
DELAY = 37e-12
MID = 0.35
PS = 1e-12


def load(name):
    return np.loadtxt(CASES / name, delimiter=",", comments="#", unpack=True)


@pytest.fixture(scope="module")
def square():
    return load("square_3g6_48pct.csv")


@pytest.fixture(scope="module")
def iq():
    return load("iq_3g6_93deg.csv")


# edges

def test_rising_edges_known(square):
    t, v = square
    found = edges(t, v, MID, "rise")
    assert found == pytest.approx(DELAY + PERIOD * np.arange(6), abs=0.01 * PS)


def test_falling_edges_known(square):
    t, v = square
    found = edges(t, v, MID, "fall")
    assert found == pytest.approx(DELAY + PERIOD * (0.48 + np.arange(6)), abs=0.01 * PS)


def test_edges_off_centre_level(square):
    t, v = square
    rise = edges(t, v, 0.07, "rise")[0]
    fall = edges(t, v, 0.07, "fall")[0]
    assert rise == pytest.approx(DELAY - 8 * PS, abs=0.01 * PS)
    assert fall == pytest.approx(DELAY + 0.48 * PERIOD + 8 * PS, abs=0.01 * PS)


def test_edges_need(square):
    t, v = square
    assert edges(t, v, MID, "rise", need=6).size == 6
    with pytest.raises(MeasureError):
        edges(t, v, MID, "rise", need=7)


def test_edges_level_out_of_swing(square):
    t, v = square
    with pytest.raises(MeasureError):
        edges(t, v, 0.9, "rise")


@pytest.mark.parametrize("t, v", [
    (None, [0, 1]),
    ([0, 1], None),
    ([], []),
    ([0.0], [1.0]),
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0, np.inf, 2], [0, 1, 0]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 1], [0, 1, 0]),
    (["0", "x", "2"], [0, 1, 0]),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]]),
])
def test_edges_garbled_input(t, v):
    with pytest.raises(MeasureError):
        edges(t, v, 0.5, "rise")


@pytest.mark.parametrize("name", ["square_nan.csv", "square_time_back.csv"])
def test_edges_garbled_case(name):
    t, v = load(name)
    with pytest.raises(MeasureError):
        edges(t, v, MID, "rise")


@pytest.mark.parametrize("kind", ["up", "Rise", "", None])
def test_edges_bad_kind(square, kind):
    t, v = square
    with pytest.raises(MeasureError):
        edges(t, v, MID, kind)


@pytest.mark.parametrize("level", [None, "half", np.nan])
def test_edges_bad_level(square, level):
    t, v = square
    with pytest.raises(MeasureError):
        edges(t, v, level, "rise")


# frequency and duty

def test_frequency_known(square):
    t, v = square
    assert frequency(t, v, MID) == pytest.approx(3.6e9, rel=1e-6)
    assert frequency(t, v, MID, skip=3) == pytest.approx(3.6e9, rel=1e-6)


def test_frequency_skip_leaves_out_start():
    periods = np.array([400, 250, 250, 250, 250]) * PS
    rises = np.concatenate([[0], np.cumsum(periods)])
    t = np.sort(np.concatenate([rises - 5 * PS, rises + 5 * PS, rises + 100 * PS, rises + 110 * PS]))
    v = np.tile([0.0, 1.0, 1.0, 0.0], rises.size)
    assert frequency(t, v, 0.5) == pytest.approx(5 / 1.4e-9, rel=1e-9)
    assert frequency(t, v, 0.5, skip=1) == pytest.approx(4e9, rel=1e-9)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.5, skip=5)


def test_duty_known(square):
    t, v = square
    assert duty(t, v, MID) == pytest.approx(48.0, abs=0.001)


def test_duty_inverted_is_complement(square):
    t, v = square
    assert duty(t, 0.7 - v, MID) == pytest.approx(52.0, abs=0.001)


def test_duty_of_i_and_q(iq):
    t, i, q = iq
    assert duty(t, i, MID) == pytest.approx(50.0, abs=0.001)
    assert duty(t, q, MID) == pytest.approx(49.0, abs=0.001)


def test_duty_needs_a_whole_period(square):
    t, v = square
    short = t < DELAY + 0.9 * PERIOD
    with pytest.raises(MeasureError):
        duty(t[short], v[short], MID)


def test_duty_garbled_case():
    t, v = load("square_nan.csv")
    with pytest.raises(MeasureError):
        duty(t, v, MID)


# phase error at the PFD

def decaying_pair(count=60, period=4e-9):
    ref = 1e-9 + period * np.arange(count)
    error = 2 * PS + 40 * PS * np.exp(-np.arange(count) / 8)
    return ref, ref + error, error


def test_phase_error_known():
    ref, fb, error = decaying_pair()
    times, found = phase_error(ref, fb)
    assert times == pytest.approx(ref, abs=1e-18)
    assert found == pytest.approx(error, abs=1e-3 * PS)
    assert found[0] == pytest.approx(42 * PS, abs=1e-3 * PS)


def test_phase_error_swapped_flips_sign():
    ref, fb, error = decaying_pair()
    times, found = phase_error(fb, ref)
    assert times == pytest.approx(fb, abs=1e-18)
    assert found == pytest.approx(-error, abs=1e-3 * PS)


def test_phase_error_fb_leading_is_negative():
    ref = 4e-9 * np.arange(20)
    times, found = phase_error(ref, ref - 7 * PS)
    assert found == pytest.approx(np.full(20, -7 * PS), abs=1e-3 * PS)


def test_phase_error_nearest_edge_beyond_half_period():
    ref = 4e-9 * np.arange(20)
    fb = ref + 2.5e-9
    times, found = phase_error(ref, fb)
    assert found == pytest.approx(np.full(found.size, -1.5e-9), abs=1e-3 * PS)


def test_phase_error_unpaired_ends_left_out():
    ref = 4e-9 * np.arange(20)
    fb = ref[5:15] + 3 * PS
    times, found = phase_error(ref, fb)
    assert times == pytest.approx(ref[5:15])
    assert found == pytest.approx(np.full(10, 3 * PS), abs=1e-3 * PS)


@pytest.mark.parametrize("ref, fb", [
    (None, [1.0]),
    ([1.0], None),
    ([], [1.0, 2.0]),
    ([1.0, 2.0], []),
    ([1.0, np.nan], [1.0, 2.0]),
    ([2.0, 1.0], [1.0, 2.0]),
    ([1.0, 2.0], ["a", "b"]),
])
def test_phase_error_garbled(ref, fb):
    with pytest.raises(MeasureError):
        phase_error(ref, fb)


# I/Q spacing

def test_spacing_rising_and_falling(iq):
    t, i, q = iq
    rising = spacing_deg(edges(t, i, MID, "rise"), edges(t, q, MID, "rise"), PERIOD)
    falling = spacing_deg(edges(t, i, MID, "fall"), edges(t, q, MID, "fall"), PERIOD)
    assert rising == pytest.approx(93.0, abs=0.01)
    assert falling == pytest.approx(89.4, abs=0.01)
    assert worst([rising - 90, falling - 90]) == pytest.approx(3.0, abs=0.01)


def test_spacing_swapped_channels(iq):
    t, i, q = iq
    swapped = spacing_deg(edges(t, q, MID, "rise"), edges(t, i, MID, "rise"), PERIOD)
    assert swapped == pytest.approx(267.0, abs=0.01)


def test_spacing_q_leading():
    i = 1e-9 + PERIOD * np.arange(10)
    assert spacing_deg(i, i + 80 / 360 * PERIOD, PERIOD) == pytest.approx(80.0, abs=1e-6)
    assert spacing_deg(i, i - 10 / 360 * PERIOD, PERIOD) == pytest.approx(-10.0, abs=1e-6)


def test_spacing_needs_the_period():
    i = 1e-9 + PERIOD * np.arange(10)
    q = i + PERIOD / 4
    assert spacing_deg(i, q, PERIOD) == pytest.approx(90.0, abs=1e-6)
    assert spacing_deg(i, q, 2 * PERIOD) == pytest.approx(45.0, abs=1e-6)


@pytest.mark.parametrize("i, q, period", [
    ([], [1e-9], PERIOD),
    ([1e-9], [], PERIOD),
    (None, [1e-9], PERIOD),
    ([1e-9, np.nan], [1e-9], PERIOD),
    ([1e-9], [1e-9], 0.0),
    ([1e-9], [1e-9], -PERIOD),
    ([1e-9], [1e-9], np.nan),
    ([1e-9], [1e-9], None),
    ([0.0], [1.0], PERIOD),
])
def test_spacing_garbled(i, q, period):
    with pytest.raises(MeasureError):
        spacing_deg(i, q, period)


# worst

@pytest.mark.parametrize("values, expected", [
    ([2.5, -3.1], -3.1),
    ([-3.1, 2.5], -3.1),
    ([3.1, -2.5], 3.1),
    ([-2.5, 3.1], 3.1),
    ([0.2, -0.1, 1.4, -1.3], 1.4),
    ([-1.3, 1.4, -0.1, 0.2], 1.4),
    ([-4.0], -4.0),
])
def test_worst(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("values", [None, [], [1.0, np.nan], ["x"]])
def test_worst_garbled(values):
    with pytest.raises(MeasureError):
        worst(values)


# settling

def test_settling_known():
    ref, fb, error = decaying_pair()
    assert settling_time(ref, error, 1 * PS) == pytest.approx(30 * 4e-9, abs=1e-15)
    assert settling_time(ref, error, 2 * PS) == pytest.approx(24 * 4e-9, abs=1e-15)


def test_settling_sign_and_start():
    ref, fb, error = decaying_pair()
    assert settling_time(ref, -error, 1 * PS) == pytest.approx(30 * 4e-9, abs=1e-15)
    assert settling_time(ref, error, 1 * PS, start=ref[10]) == pytest.approx(20 * 4e-9, abs=1e-15)


def test_settling_around_a_nonzero_final_value():
    times = np.arange(40) * 1e-9
    error = 10 * PS + np.where(np.arange(40) < 12, 5 * PS, 0.2 * PS)
    assert settling_time(times, error, 1 * PS) == pytest.approx(12e-9, abs=1e-15)


def test_settling_never():
    times = np.arange(40) * 1e-9
    error = 5 * PS * (-1.0) ** np.arange(40)
    with pytest.raises(MeasureError):
        settling_time(times, error, 1 * PS)


@pytest.mark.parametrize("times, errors, tolerance", [
    (np.arange(10.0), np.zeros(9), 1.0),
    (np.arange(10.0), np.r_[np.zeros(9), np.nan], 1.0),
    (np.arange(10.0)[::-1], np.zeros(10), 1.0),
    (np.arange(10.0), np.zeros(10), 0.0),
    (np.arange(10.0), np.zeros(10), None),
    (np.arange(3.0), np.zeros(3), 1.0),
    (None, np.zeros(10), 1.0),
])
def test_settling_garbled(times, errors, tolerance):
    with pytest.raises(MeasureError):
        settling_time(times, errors, tolerance)


# lock

F_REF = 250e6
T_REF = 1 / F_REF


def loop_edges(n=28, count=40, final=3 * PS, ripple=0.0, span=None):
    ref = 2e-9 + T_REF * np.arange(count)
    k = np.arange(count)
    fb = ref + final + 200 * PS * np.exp(-k / 3) + ripple * (-1.0) ** k
    t_iq = 2 / (n * F_REF)
    stop = ref[-1] + T_REF / 2 if span is None else span
    i = np.arange(0.3e-9, stop, t_iq)
    return ref, fb, i, i + t_iq / 4


def test_lock_known():
    ref, fb, i, q = loop_edges()
    result = lock(ref, fb, i, q, 28)
    assert result.lock_ok == 1, result.reason
    assert result.reason == ""
    assert result.mean_ps == pytest.approx(3.0, abs=0.05)
    assert result.spread_ps < 0.1
    assert result.f_i == pytest.approx(3.5e9, rel=1e-9)
    assert result.f_q == pytest.approx(3.5e9, rel=1e-9)
    assert result.figures()["f_i_ghz"] == pytest.approx(3.5, rel=1e-9)


def test_lock_fb_leading_keeps_sign():
    ref, fb, i, q = loop_edges(final=-3 * PS)
    result = lock(ref, fb, i, q, 28)
    assert result.lock_ok == 1
    assert result.mean_ps == pytest.approx(-3.0, abs=0.05)


def test_lock_wrong_n():
    ref, fb, i, q = loop_edges(n=28)
    for n in (27, 29, 56, 14):
        result = lock(ref, fb, i, q, n)
        assert result.lock_ok == 0
        assert "GHz wanted" in result.reason


def test_lock_offset_limit():
    for final, expected in ((25 * PS, 1), (35 * PS, 0), (-25 * PS, 1), (-35 * PS, 0)):
        ref, fb, i, q = loop_edges(final=final)
        result = lock(ref, fb, i, q, 28)
        assert result.lock_ok == expected, (final, result.reason)
        assert result.mean_ps == pytest.approx(final / PS, abs=0.05)


def test_lock_spread_limit():
    # 11 alternating errors have a mean of ripple / 11, so the spread is ripple 12 / 11
    ref, fb, i, q = loop_edges(ripple=4 * PS)
    result = lock(ref, fb, i, q, 28)
    assert result.lock_ok == 1
    assert result.spread_ps == pytest.approx(4 * 12 / 11, abs=0.02)

    ref, fb, i, q = loop_edges(ripple=6 * PS)
    result = lock(ref, fb, i, q, 28)
    assert result.lock_ok == 0
    assert result.spread_ps == pytest.approx(6 * 12 / 11, abs=0.02)
    assert "spread" in result.reason


def test_lock_not_yet_settled():
    ref, fb, i, q = loop_edges(count=14)
    result = lock(ref, fb, i, q, 28)
    assert result.lock_ok == 0
    assert "spread" in result.reason


def test_lock_run_ends_before_last_fb():
    ref, fb, i, q = loop_edges()
    result = lock(ref, fb[:-1], i, q, 28)
    assert result.lock_ok == 1, result.reason


def test_lock_fb_stops():
    ref, fb, i, q = loop_edges()
    result = lock(ref, fb[:30], i, q, 28)
    assert result.lock_ok == 0
    assert "lack an fb edge" in result.reason


def test_lock_fb_extra_edges():
    ref, fb, i, q = loop_edges()
    extra = np.sort(np.concatenate([fb, fb[-8:] + T_REF / 2]))
    result = lock(ref, extra, i, q, 28)
    assert result.lock_ok == 0
    assert "fb edges against" in result.reason


def test_lock_too_few_reference_edges():
    ref, fb, i, q = loop_edges(count=10)
    with pytest.raises(MeasureError):
        lock(ref, fb, i, q, 28)
    ref, fb, i, q = loop_edges(count=11)
    assert lock(ref, fb, i, q, 28).lock_ok in (0, 1)


def test_lock_no_iq_in_window():
    ref, fb, i, q = loop_edges(span=60e-9)
    with pytest.raises(MeasureError):
        lock(ref, fb, i, q, 28)
    with pytest.raises(MeasureError):
        lock(ref, fb, loop_edges()[2], q, 28)


@pytest.mark.parametrize("slot", [0, 1, 2, 3])
@pytest.mark.parametrize("bad", [None, [], "garbled", [np.nan]])
def test_lock_garbled(slot, bad):
    ref, fb, i, q = loop_edges()
    args = [ref, fb, i, q]
    args[slot] = bad
    with pytest.raises(MeasureError):
        lock(*args, 28)


@pytest.mark.parametrize("settings", [{"n": None}, {"n": 0}, {"n": 28, "f_ref": -1.0}, {"n": 28, "cycles": 0}])
def test_lock_bad_settings(settings):
    ref, fb, i, q = loop_edges()
    with pytest.raises(MeasureError):
        lock(ref, fb, i, q, **settings)


# phase window

def test_phase_window_known():
    ref, fb, _, _ = loop_edges(final=-4 * PS)
    window = phase_window(ref, fb, cycles=10)
    assert window.ok == 1
    assert window.mean == pytest.approx(-4 * PS, abs=0.05 * PS)
    assert window.spread == pytest.approx(0, abs=0.05 * PS)
    assert window.stop - window.start == pytest.approx(10 * 4e-9, rel=1e-9)


@pytest.mark.parametrize("where", [-2, -9])
def test_phase_window_spike_anywhere_in_window(where):
    ref, fb, _, _ = loop_edges(final=2 * PS)
    fb = fb.copy()
    fb[where] += 8 * PS
    window = phase_window(ref, fb, cycles=10)
    assert window.ok == 0
    assert window.spread > 5 * PS
    assert "spread" in window.reason


def test_phase_window_offset_beyond_limit():
    ref, fb, _, _ = loop_edges(final=35 * PS)
    window = phase_window(ref, fb, cycles=10)
    assert window.ok == 0
    assert window.mean == pytest.approx(35 * PS, abs=0.01 * PS)
    assert "mean" in window.reason


@pytest.mark.parametrize("ref, fb", [(None, [1e-9, 5e-9]), ([1e-9, 5e-9], []), ([1e-9, float("nan")], [1e-9, 5e-9])])
def test_phase_window_garbled(ref, fb):
    with pytest.raises(MeasureError):
        phase_window(ref, fb, cycles=1)


def test_phase_window_too_few_cycles():
    ref, fb, _, _ = loop_edges(count=8)
    with pytest.raises(MeasureError):
        phase_window(ref, fb, cycles=10)


# divider counts

I_PERIOD = 250 * PS


def divided(m, first, count=5, release=1.03e-9, delay=40 * PS):
    """an input clock from 1 ns and an output whose first edge follows the first-th input edge after release"""
    inputs = 1e-9 + I_PERIOD * np.arange(200)
    start = np.flatnonzero(inputs > release)[first - 1]
    return release, inputs, inputs[start + m * np.arange(count)] + delay


def test_first_count_full():
    release, inputs, outputs = divided(16, 16)
    assert first_count(release, inputs, outputs) == 16


def test_first_count_first_edge():
    release, inputs, outputs = divided(16, 1)
    assert first_count(release, inputs, outputs) == 1


def test_first_count_ignores_edges_before_release():
    release, inputs, outputs = divided(13, 13)
    earlier = np.concatenate([[release - 0.3e-9], outputs])
    assert first_count(release, inputs, earlier) == 13


def test_counts_between_known():
    _, inputs, outputs = divided(13, 13)
    assert counts_between(inputs, outputs) == [13, 13, 13, 13]


def test_counts_between_uneven():
    _, inputs, outputs = divided(16, 16)
    outputs = outputs.copy()
    outputs[2] += I_PERIOD
    assert counts_between(inputs, outputs) == [16, 17, 15, 16]


@pytest.mark.parametrize("release, inputs, outputs", [
    (None, [1e-9, 2e-9], [3e-9]),
    (0.5e-9, None, [3e-9]),
    (0.5e-9, [1e-9, 2e-9], []),
    (4e-9, [1e-9, 2e-9], [3e-9]),
    (0.5e-9, [2e-9, 1e-9], [3e-9]),
    (0.5e-9, [1e-9, np.nan], [3e-9]),
    (0.5e-9, [1e-9, 2e-9], [3e-9]),
])
def test_first_count_garbled(release, inputs, outputs):
    with pytest.raises(MeasureError):
        first_count(release, inputs, outputs)


@pytest.mark.parametrize("inputs, marks", [
    ([1e-9, 2e-9], [3e-9]),
    (None, [1e-9, 2e-9]),
    ([1e-9, 2e-9], [2e-9, 1e-9]),
    (["a", "b"], [1e-9, 2e-9]),
])
def test_counts_between_garbled(inputs, marks):
    with pytest.raises(MeasureError):
        counts_between(inputs, marks)


# gap between two runs

def two_runs():
    ref = 2e-9 + 4e-9 * np.arange(12)
    error = 300 * PS * np.exp(-np.arange(12) / 4)
    other = error.copy()
    other[3] += 11 * PS
    other[7] -= 23 * PS
    return ref, ref + error, ref + other


def test_error_gap_known():
    ref, fb, other = two_runs()
    assert error_gap(ref, fb, other) == pytest.approx(23 * PS, abs=1e-3 * PS)


def test_error_gap_either_order():
    ref, fb, other = two_runs()
    assert error_gap(ref, other, fb) == pytest.approx(error_gap(ref, fb, other), abs=1e-6 * PS)


def test_error_gap_early_fb_keeps_its_sign():
    ref, fb, _ = two_runs()
    early = ref - (fb - ref)
    assert error_gap(ref, fb, early) == pytest.approx(600 * PS, abs=1e-3 * PS)


def test_error_gap_unpaired_edge():
    ref, fb, other = two_runs()
    with pytest.raises(MeasureError):
        error_gap(ref, fb, other[:-2])


@pytest.mark.parametrize("slot", [0, 1, 2])
@pytest.mark.parametrize("bad", [None, [], [1e-9, float("nan")], [3e-9, 1e-9]])
def test_error_gap_garbled(slot, bad):
    runs = list(two_runs())
    runs[slot] = bad
    with pytest.raises(MeasureError):
        error_gap(*runs)
