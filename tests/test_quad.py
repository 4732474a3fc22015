import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
import quad  # noqa: E402
from model.quad import calibrate, midpoint, search  # noqa: E402

PERIOD = 250e-12


def trapezoid(time, rise, fall, edge=10e-12, vdd=0.7):
    """a clock rising at rise and falling at fall in every period, with linear edges"""
    corners, levels = [], []
    for start in np.arange(-2 * PERIOD, time[-1] + 2 * PERIOD, PERIOD):
        corners += [start + rise, start + rise + edge, start + fall, start + fall + edge]
        levels += [0.0, vdd, vdd, 0.0]
    return np.interp(time, corners, levels)


def clocks(lag_rise, lag_fall, stop=2e-9, step=0.25e-12):
    """i at 50 %; q rising lag_rise and falling lag_fall degrees after i"""
    time = np.arange(0, stop, step)
    i = trapezoid(time, 0.0, 0.5 * PERIOD)
    q = trapezoid(time, lag_rise / 360 * PERIOD, 0.5 * PERIOD + lag_fall / 360 * PERIOD)
    return time, i, q


# spacing

def test_spacing_errors_known_answer():
    time, i, q = clocks(93.0, 88.0)
    errors = quad.spacing_errors(time, i, q, 0.35, PERIOD, 0.3e-9)
    assert errors["rise"] == pytest.approx(3.0, abs=0.02)
    assert errors["fall"] == pytest.approx(-2.0, abs=0.02)


def test_spacing_errors_of_swapped_clocks_are_gross():
    time, i, q = clocks(95.0, 95.0)
    errors = quad.spacing_errors(time, q, i, 0.35, PERIOD, 0.3e-9)
    assert abs(errors["rise"]) > 90 and abs(errors["fall"]) > 90


def test_spacing_errors_fail_without_edges():
    time = np.arange(0, 1e-9, 1e-12)
    flat = np.zeros_like(time)
    with pytest.raises(Exception):
        quad.spacing_errors(time, flat, flat, 0.35, PERIOD, 0.1e-9)


# means over a window

def test_window_mean_of_a_ramp_and_a_square():
    time = np.linspace(0, 1e-9, 1001)
    assert quad.window_mean(time, time * 1e9, 0.2e-9, 0.6e-9) == pytest.approx(0.4, abs=1e-9)
    square = np.where((time % 0.1e-9) < 0.025e-9, 1.0, 0.0)
    assert quad.window_mean(time, square, 0.2e-9, 0.6e-9) == pytest.approx(0.25, abs=0.01)


def test_window_mean_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(quad.QuadError):
        quad.window_mean(time, time, 0.5e-9, 2e-9)
    with pytest.raises(quad.QuadError):
        quad.window_mean(time, time, 0.6e-9, 0.5e-9)


# checkpoints

def test_final_state_keeps_nodes_and_drops_internal_and_time(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text(" time avp n.x1.nn1#di time xdet.mp\n 0 0.1 0.2 0 0.3\n 1e-10 0.4 0.5 1e-10 0.6\n")
    assert quad.final_state(path) == {"avp": 0.4, "xdet.mp": 0.6}


def test_final_state_missing_or_garbled_fails(tmp_path):
    with pytest.raises(quad.QuadError):
        quad.final_state(tmp_path / "none.txt")
    path = tmp_path / "state.txt"
    path.write_text(" time avp\n 0 0.1\n")
    with pytest.raises(quad.QuadError):
        quad.final_state(path)
    path.write_text(" time avp xdet.mp\n 0 0.1 0.2\n 1 0.3\n")
    with pytest.raises(Exception):
        quad.final_state(path)


# worst of several

def test_worst_keeps_sign_in_both_orders():
    assert quad.worst([1.5, -2.5, 2.0]) == -2.5
    assert quad.worst([-2.5, 1.5, 2.0]) == -2.5
    assert quad.worst([2.6, -2.5]) == 2.6


# the stepped trim sequence

def settled_detector(crossing, offset=0.0, comparator=0.0, count=1.0, os_step=0.5):
    """decisions of a linear detector whose normal output falls by count a code and crosses at crossing"""
    def decide(di, swap, az, os):
        trip = comparator + (os - 8) * os_step
        if az:
            return int(0.0 > trip - 0.5 * os_step)
        level = (crossing - di) * count
        return int((level if swap == 0 else -level) + offset > trip)
    return decide


def test_search_finds_the_last_kept_code():
    assert search(lambda value: int(value <= 11), 1) == 11
    assert search(lambda value: int(value > 4), 0) == 4


def test_midpoint_rounds_up_and_clips():
    assert midpoint(6, 7) == 7
    assert midpoint(6, 6) == 7
    assert midpoint(15, 15) == 15


@pytest.mark.parametrize("crossing", [4.3, 10.6])
def test_calibrate_lands_next_to_the_crossing_in_both_directions(crossing):
    result = calibrate(settled_detector(crossing))
    assert result["normal"] == int(crossing)
    assert result["swapped"] == int(crossing)
    assert abs(result["code"] - crossing) < 1.0
    assert not result["trim_error"]


def test_calibrate_cancels_a_detector_offset():
    result = calibrate(settled_detector(7.5, offset=2.0))
    assert result["normal"] != result["swapped"]
    assert abs(result["code"] - 7.5) < 1.0


def test_calibrate_flags_a_crossing_past_the_range():
    result = calibrate(settled_detector(16.5))
    assert result["trim_error"]
    assert result["code"] == 15


# ring cycles

def test_ring_cycles_duty_and_frequency():
    time = np.arange(0, 3e-9, 0.25e-12)
    ck = trapezoid(time, 0.0, 0.48 * PERIOD)
    vctrl = 0.2 + 0.1 * time / 3e-9
    volts, freq, duty = quad.ring_cycles(time, ck, vctrl, 0.5e-9)
    assert freq == pytest.approx(1 / PERIOD, rel=1e-4)
    assert duty == pytest.approx(48.0, abs=0.05)
    assert np.all(np.diff(volts) > 0)
    _, _, high = quad.ring_cycles(time, trapezoid(time, 0.0, 0.53 * PERIOD), vctrl, 0.5e-9)
    assert high == pytest.approx(53.0, abs=0.05)


def test_ring_cycles_fail_on_a_stopped_ring():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(Exception):
        quad.ring_cycles(time, np.zeros_like(time), time, 0.1e-9)


def test_detector_zero_reads_the_spacing_where_both_polarities_agree():
    # normal output 10 mV a count falling through zero at 9.5 with 2 mV of own offset
    fits = {0: [(c, {"p": 0.5 * (10e-3 * (9.5 - c) + 2e-3), "n": -0.5 * (10e-3 * (9.5 - c) + 2e-3)}) for c in (8, 10)],
            1: [(c, {"p": 0.5 * (-10e-3 * (9.5 - c) + 2e-3), "n": -0.5 * (-10e-3 * (9.5 - c) + 2e-3)}) for c in (9, 11)]}
    spacing = {c: {"rise": 1.2 * (10.0 - c) + 0.5, "fall": 1.2 * (10.0 - c) - 0.5} for c in (8, 9, 10, 11)}
    assert quad.detector_zero(fits, spacing) == pytest.approx(0.6, abs=1e-6)
    assert np.isnan(quad.detector_zero({0: fits[0], 1: fits[1][:1]}, spacing))


def test_detector_gain_from_shared_codes_and_from_lines():
    fits = {0: [(c, {"p": 0.5 * 8.6e-3 * (9.5 - c), "n": -0.5 * 8.6e-3 * (9.5 - c)}) for c in (8, 10)],
            1: [(c, {"p": -0.5 * 8.6e-3 * (9.5 - c), "n": 0.5 * 8.6e-3 * (9.5 - c)}) for c in (8, 10)]}
    spacing = {c: {"rise": 1.0 * (9.5 - c) + 0.3, "fall": 1.0 * (9.5 - c) - 0.3} for c in (8, 10)}
    assert quad.detector_gain(fits, spacing) == pytest.approx(8.6e-3, rel=1e-6)
    fits[1] = [(c, v) for c, v in fits[1]]
    fits[1][1] = (11, {"p": -0.5 * 8.6e-3 * (9.5 - 11), "n": 0.5 * 8.6e-3 * (9.5 - 11)})
    assert quad.detector_gain(fits, spacing) == pytest.approx(8.6e-3, rel=1e-6)


def test_finite_worst_skips_unmeasured_cases_in_both_orders():
    assert quad.finite_worst([0.288, float("nan"), -0.3]) == pytest.approx(0.3)
    assert quad.finite_worst([float("nan"), -0.3, 0.288]) == pytest.approx(0.3)
    assert np.isnan(quad.finite_worst([float("nan")]))


# decision runs end at their stop condition

def test_stopped_log_drops_only_the_pause_of_a_met_condition():
    stopped = ("2 : condition met: stop  when v(xcomp.oni) > 0.63 when v(xcomp.opi) < 0.07 when v(dec) > 0.63\n"
               "doAnalyses: pause requested\n\ntran simulation interrupted\nbench done\n")
    quad.spice.check_log(quad.spice.stopped_log(stopped, quad.DECIDED), 0, "quad.log")
    for text in ("doAnalyses: pause requested\n\ntran simulation interrupted\nbench done\n",
                 stopped.replace("bench done", "Error: timestep too small\nbench done"),
                 stopped + "tran simulation interrupted\n"):
        with pytest.raises(quad.spice.SimError):
            quad.spice.check_log(quad.spice.stopped_log(text, quad.DECIDED), 0, "quad.log")
