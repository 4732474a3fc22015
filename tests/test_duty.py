import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty  # noqa: E402

FREQ = 3.25e9
PERIOD = 1 / FREQ
VDD = 0.7
RAMP = 20e-12


def square(t, rises, falls):
    """a clock with straight 20 ps edges through the given mid-swing times"""
    v = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        up = np.clip((t - rise) / RAMP + 0.5, 0, 1)
        down = np.clip((t - fall) / RAMP + 0.5, 0, 1)
        v += up - down
    return VDD * v


def wave(codes, duty_by_code, spacing_by_code, delay=0.35 * PERIOD):
    """the /2 outputs and the flop clocks of a run stepping through codes; the cycle in which a code is
    retimed carries a wrong duty, so only the clean cycle after it gives the answer"""
    events, stop = duty.schedule(0.0, FREQ, codes)
    t = np.arange(0.0, stop + PERIOD, 0.5e-12)
    count = int(stop / PERIOD) + 2
    in_i = [(k * PERIOD, (k + 0.5) * PERIOD) for k in range(count)]
    in_q = [(a + PERIOD / 4, b + PERIOD / 4) for a, b in in_i]
    ck = {"i": [], "q": []}
    for side, inputs in (("i", in_i), ("q", in_q)):
        for rise, _ in inputs:
            applied = [code for step, code in events if step < rise - 0.5 * PERIOD]
            code = applied[-1] if applied else codes[0]
            high, spacing = duty_by_code[code][side], spacing_by_code[code]
            start = rise + delay + (spacing / 360 * PERIOD - PERIOD / 4 if side == "q" else 0.0)
            retimed = any(rise - 0.5 * PERIOD <= step < rise + 0.5 * PERIOD for step, _ in events[1:])
            ck[side].append((start, start + (0.45 if retimed else high / 100) * PERIOD))
    columns = {"time": t,
               "v(in_i)": square(t, *zip(*in_i)), "v(in_q)": square(t, *zip(*in_q)),
               "v(ck_i)": square(t, *zip(*ck["i"])), "v(ck_q)": square(t, *zip(*ck["q"]))}
    return columns, events, stop


# thermometer bits

def test_bits_follow_the_code_on_i_and_its_complement_on_q():
    sources = duty.bit_sources([(0.0, 3), (1e-9, 12)], vdd="0.7")
    assert sources["Vti3"] == "pwl(0.0000e+00 0.7)"
    assert sources["Vti4"] == "pwl(0.0000e+00 0 1.0000e-09 0 1.0100e-09 0.7)"
    assert sources["Vtq12"] == "pwl(0.0000e+00 0.7 1.0000e-09 0.7 1.0100e-09 0)"
    assert sources["Vtq13"] == "pwl(0.0000e+00 0)"
    assert len(sources) == 30


@pytest.mark.parametrize("events", [[(0.0, 16)], [(0.0, -1)], [(0.0, 7.5)], [(0.0, 3), (1e-9, 8), (0.5e-9, 2)]])
def test_bits_refuse_bad_codes_and_steps_out_of_order(events):
    with pytest.raises(ValueError):
        duty.bit_sources(events)


# deck editing and mismatch

def test_set_cell_replaces_one_instance_only():
    text = "xmixi vdd 0 in_i mix_i qc_mixer\nxmixq vdd 0 in_q mix_q qc_mixer\n"
    new = duty.set_cell(text, "xmixq", "mc1_xmixq")
    assert new == "xmixi vdd 0 in_i mix_i qc_mixer\nxmixq vdd 0 in_q mix_q mc1_xmixq\n"
    with pytest.raises(KeyError):
        duty.set_cell(text, "xmix", "mc1")


def test_unseeded_finds_a_draw_inside_a_comment():
    text = ("NM0 a b c d nmos_rvt nfin=2 delvtrand=0.004\n"
            "NM1 a b c d nmos_rvt nfin=2 $X=0.071 $Y=0.027 delvtrand=0.004\n"
            "NM2 a b c d nmos_rvt nfin=2\n"
            "Nq a b c d nmos_lvt nfin=1 delvtrand=-0.01 $ unit weight\n"
            "\n* NM3 comment line\n")
    assert duty.unseeded(text) == ["NM1", "NM2"]


def test_chip_gives_every_transistor_its_own_draw():
    cells, text, devices = duty.chip(5)
    assert set(cells) == set(duty.OWN) | set(duty.FLOPS)
    assert len(set(cells.values())) == len(cells)
    assert duty.unseeded(text) == []
    shifts = [float(line.split("delvtrand=")[1].split()[0]) for line in text.splitlines() if line[:1] == "N"]
    assert len(shifts) == devices > 700
    assert 0.008 < np.std(shifts) < 0.012
    assert duty.chip(6)[1] != text and duty.chip(5)[1] == text


# code steps and clean cycles

def test_schedule_steps_a_tenth_of_a_period_after_rising_edges_of_i():
    events, stop = duty.schedule(0.1e-9, FREQ, [0, 7])
    first = events[0][0]
    assert first >= duty.START and (first - 0.1e-9) / PERIOD % 1 == pytest.approx(0.1, abs=1e-9)
    assert events[1][0] - first == pytest.approx(duty.HOLD * PERIOD, rel=1e-12)
    assert [code for _, code in events] == [0, 7]
    assert stop > events[1][0] + duty.HOLD * PERIOD


def test_clean_cycle_skips_the_cycle_in_which_the_code_is_retimed():
    in_rise = np.arange(10) * PERIOD
    ck_rise = in_rise + 100e-12
    ck_fall = ck_rise + 0.52 * PERIOD
    step = 3.1 * PERIOD
    rise, fall = duty.clean_cycle(in_rise, ck_rise, ck_fall, step, step + 2 * PERIOD, PERIOD)
    assert rise == pytest.approx(4 * PERIOD + 100e-12)
    assert (fall - rise) / PERIOD == pytest.approx(0.52)

    # a step while the input is low is retimed on the next high phase, so the answer is one later
    rise, _ = duty.clean_cycle(in_rise, ck_rise, ck_fall, 3.6 * PERIOD, 5.6 * PERIOD, PERIOD)
    assert rise == pytest.approx(5 * PERIOD + 100e-12)


def test_clean_cycle_refuses_missing_and_garbled_edges():
    in_rise = np.arange(10) * PERIOD
    ck_rise = in_rise + 100e-12
    ck_fall = ck_rise + 0.5 * PERIOD
    step = 3.1 * PERIOD
    cases = [
        (in_rise[:3], ck_rise, ck_fall, step, step + 2 * PERIOD),
        (in_rise, ck_rise, ck_fall, step, step + 1.2 * PERIOD),
        (in_rise, ck_rise[:4], ck_fall, step, step + 2 * PERIOD),
        (in_rise, ck_rise, ck_fall[:4], step, step + 2 * PERIOD),
        (in_rise, np.sort(np.r_[ck_rise, ck_rise + 10e-12]), ck_fall, step, step + 2 * PERIOD),
        (np.delete(in_rise, 3), ck_rise, ck_fall, step, step + 2 * PERIOD),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            duty.clean_cycle(*case, PERIOD)


# duty and spacing of a whole run

def test_code_figures_known_answers():
    codes = [0, 7, 8, 15]
    duties = {0: {"i": 48.0, "q": 51.0}, 7: {"i": 49.5, "q": 50.5}, 8: {"i": 50.5, "q": 49.0}, 15: {"i": 52.5, "q": 47.5}}
    spacings = {0: 97.0, 7: 90.5, 8: 89.5, 15: 83.0}
    columns, events, stop = wave(codes, duties, spacings)
    rows = duty.code_figures(columns, VDD, FREQ, events, stop)
    assert [r["code"] for r in rows] == codes
    for r in rows:
        assert r["duty_i"] == pytest.approx(duties[r["code"]]["i"], abs=0.01)
        assert r["duty_q"] == pytest.approx(duties[r["code"]]["q"], abs=0.01)
        assert r["error_rise"] == pytest.approx(spacings[r["code"]] - 90, abs=0.02)
        high = {side: duties[r["code"]][side] for side in "iq"}
        assert r["error_fall"] == pytest.approx(spacings[r["code"]] - 90 + 3.6 * (high["q"] - high["i"]), abs=0.02)
        for side in "iq":
            assert r[f"rise_ps_{side}"] == pytest.approx(0.8 * RAMP * 1e12, abs=0.05)
            assert r[f"fall_ps_{side}"] == pytest.approx(0.8 * RAMP * 1e12, abs=0.05)


def test_code_figures_swapped_clocks_read_the_complement():
    codes = [0, 15]
    duties = {0: {"i": 48.0, "q": 51.0}, 15: {"i": 52.5, "q": 47.5}}
    columns, events, stop = wave(codes, duties, {0: 95.0, 15: 85.0})
    columns["v(ck_i)"] = VDD - columns["v(ck_i)"]
    columns["v(ck_q)"] = VDD - columns["v(ck_q)"]
    rows = duty.code_figures(columns, VDD, FREQ, events, stop)
    assert rows[0]["duty_i"] != pytest.approx(48.0, abs=0.5)
    assert rows[1]["duty_q"] != pytest.approx(47.5, abs=0.5)


def test_code_figures_refuse_a_stuck_clock_and_a_short_run():
    duties = {0: {"i": 50.0, "q": 50.0}, 7: {"i": 50.0, "q": 50.0}}
    columns, events, stop = wave([0, 7], duties, {0: 95.0, 7: 90.0})
    stuck = dict(columns)
    stuck["v(ck_q)"] = np.where(columns["time"] > events[1][0], 0.0, columns["v(ck_q)"])
    with pytest.raises(ValueError):
        duty.code_figures(stuck, VDD, FREQ, events, stop)
    keep = columns["time"] < events[1][0] + 1.2 * PERIOD
    short = {key: value[keep] for key, value in columns.items()}
    with pytest.raises(ValueError):
        duty.code_figures(short, VDD, FREQ, events, stop)
    garbled = dict(columns)
    garbled["v(ck_i)"] = np.full_like(columns["time"], np.nan)
    with pytest.raises(ValueError):
        duty.code_figures(garbled, VDD, FREQ, events, stop)


# trimmed code

def test_trim_code_is_the_code_just_above_the_crossing():
    crossing, centre = duty.trim_code([0, 7, 8, 15], [8.0, 0.5, -0.6, -8.0])
    assert crossing == pytest.approx(7 + 0.5 / 1.1)
    assert centre == 8
    crossing, centre = duty.trim_code([0, 7, 8, 15], [8.0, 3.0, 2.0, -6.0])
    assert crossing == pytest.approx(8 + 2.0 / 8.0 * 7)
    assert centre == 10
    assert duty.neighbours(crossing) == [9, 10]


def test_trim_code_in_either_order_of_codes():
    codes, errors = [0, 7, 8, 15, 5], [8.0, 0.9, -0.2, -8.0, 2.4]
    forward = duty.trim_code(codes, errors)
    backward = duty.trim_code(codes[::-1], errors[::-1])
    assert forward == backward
    assert forward[0] == pytest.approx(7 + 0.9 / 1.1) and forward[1] == 8


def test_trim_code_on_an_exact_code_and_past_either_end():
    assert duty.trim_code([0, 7, 8, 15], [7.0, 0.0, -1.0, -8.0])[1] == 7
    crossing, centre = duty.trim_code([0, 7, 8, 15], [-1.0, -8.0, -9.0, -16.0])
    assert crossing == -math.inf and centre == 1 and duty.neighbours(crossing) == [0]
    crossing, centre = duty.trim_code([0, 7, 8, 15], [16.0, 9.0, 8.0, 1.0])
    assert crossing == math.inf and centre == 15 and duty.neighbours(crossing) == [15]


@pytest.mark.parametrize("codes, errors", [
    ([0, 7, 8, 15], [-8.0, -0.5, 0.6, 8.0]),
    ([0, 7, 8, 15], [8.0, -0.5, 0.6, -8.0]),
    ([0, 7, 7, 15], [8.0, 0.5, 0.4, -8.0]),
    ([0, 7, 8, 15], [8.0, float("nan"), -0.6, -8.0]),
    ([7], [0.5]),
    ([0, 7, 8], [8.0, 0.5]),
])
def test_trim_code_refuses_a_rising_double_or_garbled_error(codes, errors):
    with pytest.raises(ValueError):
        duty.trim_code(codes, errors)


# worst duty error

def test_worst_error_in_both_orders_and_signs():
    low = {"code": 0, "duty_i": 47.2, "duty_q": 50.4}
    high = {"code": 15, "duty_i": 50.1, "duty_q": 52.5}
    for rows in ([low, high], [high, low]):
        error, row, side = duty.worst_error(rows)
        assert error == pytest.approx(2.8) and row is low and side == "i"
    swapped = [{"code": 0, "duty_i": 50.4, "duty_q": 47.2}, {"code": 15, "duty_i": 52.5, "duty_q": 50.1}]
    for rows in (swapped, swapped[::-1]):
        error, row, side = duty.worst_error(rows)
        assert error == pytest.approx(2.8) and row["code"] == 0 and side == "q"


def test_worst_error_refuses_nothing_and_nan():
    with pytest.raises(ValueError):
        duty.worst_error([])
    with pytest.raises(ValueError):
        duty.worst_error([{"code": 0, "duty_i": float("nan"), "duty_q": 50.0}])
    with pytest.raises(KeyError):
        duty.worst_error([{"code": 0, "duty_i": 50.0}])


def test_edge_length_takes_the_edge_across_the_crossing():
    starts, lengths = [1e-9, 2e-9, 3e-9], [16e-12, 30e-12, 20e-12]
    assert duty.edge_length(starts, lengths, 2.015e-9) == pytest.approx(30e-12)
    assert duty.edge_length(starts[::-1], lengths[::-1], 1.008e-9) == pytest.approx(16e-12)
    with pytest.raises(ValueError):
        duty.edge_length(starts, lengths, 2.5e-9)
    with pytest.raises(ValueError):
        duty.edge_length([1e-9, 1.001e-9], [16e-12, 16e-12], 1.008e-9)


def result(seed, rows, crossing, centre):
    return {"seed": seed, "freqs": {26: {"rows": rows, "crossing": crossing, "centre": centre, "band": 4,
                                         "vctrl": 0.37, "runs": 1}}}


def test_report_takes_the_worst_seed_in_either_order(capsys):
    edges = {"rise_ps_i": 30.0, "rise_ps_q": 31.0, "fall_ps_i": 20.0, "fall_ps_q": 19.0}
    calm = result(1, [{"code": 7, "duty_i": 50.2, "duty_q": 50.3, "error_rise": 0.4, "error_fall": 0.8, **edges},
                      {"code": 8, "duty_i": 50.1, "duty_q": 50.4, "error_rise": -0.6, "error_fall": -0.1, **edges}], 7.6, 8)
    rough = result(2, [{"code": 7, "duty_i": 48.9, "duty_q": 49.6, "error_rise": 1.0, "error_fall": 1.2, **edges},
                       {"code": 8, "duty_i": 51.3, "duty_q": 50.2, "error_rise": -0.2, "error_fall": -0.1, **edges,
                        "rise_ps_q": 52.0}], 7.9, 8)
    for results in ([calm, rough], [rough, calm]):
        figures = duty.report(results)
        assert figures["worst_error_pct"] == pytest.approx(1.3)
        assert figures["dq_minus_di_max_pct"] == pytest.approx(1.1)
        assert figures["dq_minus_di_trim_max_pct"] == pytest.approx(1.1)
        assert figures["duty_code_change_max_pct_n26"] == pytest.approx(2.4)
        assert figures["rise_max_ps_n26"] == pytest.approx(52.0) and figures["fall_max_ps_n26"] == pytest.approx(20.0)
    assert "seed 2 n26 code  8: duty i 51.300 % q 50.200 %, q less i -1.100 %" in capsys.readouterr().out


def test_seed_list_takes_a_count_or_a_range():
    assert duty.seed_list("3") == [1, 2, 3]
    assert duty.seed_list("17-20") == [17, 18, 19, 20]
    for bad in ("0", "5-4", "0-3", "a", "1-", "-3", "2.5"):
        with pytest.raises(ValueError):
            duty.seed_list(bad)
