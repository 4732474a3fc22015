import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bands  # noqa: E402
from qclk import ring  # noqa: E402

C = 1 / 64


def test_switch_points_midway():
    assert bands.switch_points([4e9, 6e9, 9e9]) == pytest.approx([5e9, 7.5e9])


@pytest.mark.parametrize("mid", [[6e9, 4e9], [4e9, 4e9], [4e9], [4e9, np.nan], [-1.0, 4e9], [[4e9, 5e9]]])
def test_switch_points_bad_input(mid):
    with pytest.raises(ValueError):
        bands.switch_points(mid)


def test_pair_margin_known():
    # switch at 110: band 0 may be chosen up to 111.72, band 1 down to 108.28
    switch, top, bottom = bands.pair_margins([90, 104], [100, 120], [115, 135])
    assert switch == pytest.approx([110])
    assert top == pytest.approx([100 * (115 / 111.71875 - 1)], abs=1e-9)
    assert top[0] == pytest.approx(2.937, abs=1e-3)
    assert bottom == pytest.approx([100 * (1 - 104 / 108.28125)], abs=1e-9)
    assert bottom[0] == pytest.approx(3.954, abs=1e-3)


def test_pair_margin_count_matters():
    # without the count: 115/110 and 104/110 alone
    _, top, bottom = bands.pair_margins([90, 104], [100, 120], [115, 135], count=0)
    assert top[0] == pytest.approx(4.545, abs=1e-3)
    assert bottom[0] == pytest.approx(5.455, abs=1e-3)


def test_pair_margin_negative_when_band_falls_short():
    # band 0 tops out below the switch point: the lock point would lie outside its window
    _, top, bottom = bands.pair_margins([90, 100], [100, 120], [108, 135])
    assert top[0] < 0 < bottom[0]


@pytest.mark.parametrize("low, mid, high", [
    ([90, 104, 1], [100, 120], [115, 135]),
    ([90, 104], [100, 120], [85, 135]),
    ([90, np.nan], [100, 120], [115, 135]),
])
def test_pair_margin_bad_input(low, mid, high):
    with pytest.raises(ValueError):
        bands.pair_margins(low, mid, high)


def test_choices():
    mid = [100, 120, 140]
    assert bands.choices(mid, 100) == [0]
    assert bands.choices(mid, 130.5) == [1, 2]
    assert bands.choices(mid, 128.5) == [1, 2]
    assert bands.choices(mid, 127.0) == [1]
    assert bands.choices(mid, 1000) == [2]


def three_bands(order):
    """pair 0/1 has 2.0 % and pair 1/2 5.0 % of margin before a count is taken off, or the other way"""
    low = np.array([80.0, 0.0, 0.0])
    mid = np.array([100.0, 120.0, 140.0])
    high = np.array([0.0, 0.0, 170.0])
    first, second = order
    high[0], low[1] = 110 * (1 + first / 100), 110 * (1 - first / 100)
    high[1], low[2] = 130 * (1 + second / 100), 130 * (1 - second / 100)
    return low, mid, high


@pytest.mark.parametrize("order, pair", [((2.0, 5.0), 0), ((5.0, 2.0), 1)])
def test_margins_pick_worst_pair_both_orders(order, pair):
    low, mid, high = three_bands(order)
    m = bands.margins(low, mid, high, span=(105, 135))
    assert m["used"] == [0, 1]
    margin, band, at, worst = m["least"]
    assert worst == pair
    assert margin == pytest.approx(min(m["pairs"]))
    assert margin == pytest.approx(100 * (1.02 / (1 + C) - 1), abs=1e-6)
    assert band == pair and at == pytest.approx((110, 130)[pair] * (1 + C))


def test_margins_only_pairs_among_targets():
    low, mid, high = three_bands((2.0, 5.0))
    m = bands.margins(low, mid, high, span=(125, 135))
    assert m["used"] == [1]
    assert m["least"][3] == 1


def test_margins_range_end_sets_least():
    # band 1 takes every target up to 132, where it is 3.4 % under its top; band 2 from 128 is 3.5 % over its bottom
    low, mid, high = three_bands((5.0, 5.0))
    m = bands.margins(low, mid, high, span=(115, 132))
    margin, band, at, pair = m["least"]
    assert pair == -1 and band == 1 and at == pytest.approx(132)
    assert margin == pytest.approx(100 * (136.5 / 132 - 1))
    assert min(e[0] for e in m["ends"] if e[3] == 1) == pytest.approx(100 * (1 - 123.5 / (130 * (1 - C))))


def test_margins_no_switch_among_targets():
    low, mid, high = three_bands((2.0, 5.0))
    m = bands.margins(low, mid, high, span=(135, 150))
    assert m["used"] == []
    assert m["least"][3] == -1
    assert m["least"][0] == pytest.approx(100 * min(1 - low[2] / 135, high[2] / 150 - 1))


@pytest.mark.parametrize("top1, bottom2, band", [(133.0, 125.0, 1), (136.0, 127.0, 2)])
def test_target_margin_worst_choice(top1, bottom2, band):
    # 130 lies on the switch of bands 1 and 2, so either may be chosen and the worse one stands
    low, mid, high = [80.0, 100.0, bottom2], [100.0, 120.0, 140.0], [112.0, top1, 170.0]
    margin, chosen = bands.target_margin(low, mid, high, 130)
    assert chosen == band
    expected = 100 * (top1 / 130 - 1) if band == 1 else 100 * (1 - bottom2 / 130)
    assert margin == pytest.approx(expected)
    assert bands.target_margin(low, mid, high, 100) == pytest.approx((12.0, 0))


def test_ring_deck_lists():
    text, b, mv = ring.deck_text([7, 0, 3], [500, 150])
    assert b == [0, 3, 7] and mv == [150, 500]
    assert "foreach bb 0 3 7\n" in text and "foreach mv 150 500\n" in text


@pytest.mark.parametrize("b, mv", [([], [150]), ([0], []), ([8], [150]), ([-1], [150])])
def test_ring_deck_bad_lists(b, mv):
    with pytest.raises(ValueError):
        ring.deck_text(b, mv)


def test_ring_deck_without_loops(tmp_path, monkeypatch):
    deck = tmp_path / "ring.sp"
    deck.write_text("ring\n.control\nfor bb 0 1\n.endc\n")
    monkeypatch.setattr(ring, "DECK", deck)
    with pytest.raises(Exception, match="band loop"):
        ring.deck_text([0], [150])


def test_ring_deck_sweeps_vcen_with_vctrl_held():
    text, _, _ = ring.deck_text([3], [190, 310], sweep="vcen", vctrl=0.3065, vcen=0.31)
    assert "    alter vce dc = $&vv\n" in text and "alter vvc" not in text
    assert ".param vc0=0.3065 vcen0=0.31\n" in text
    text, _, _ = ring.deck_text([3], [190, 310], vcen=0.3065)
    assert "    alter vvc dc = $&vv\n" in text and ".param vc0=0.325 vcen0=0.3065\n" in text
    with pytest.raises(ValueError):
        ring.deck_text([3], [190], sweep="vdd")


def fake_rings(monkeypatch, table):
    calls = []

    def ring_point(folder, corner, band, vctrl, vcen, period, step):
        calls.append((band, vctrl, period, step))
        return table[(band, vctrl)], 1.0, 10

    monkeypatch.setattr(bands, "ring_point", ring_point)
    return calls


def test_window_points_sizing(monkeypatch):
    # bands step by a ratio that grows with the band, as the switched caps give
    volts = {"low": 0.15, "mid": 0.3, "high": 0.45}
    base = {0.15: 2e9, 0.3: 2.4e9, 0.45: 3.4e9}
    table = {(b, v): f * math.prod(1.1 + 0.03 * k for k in range(b)) for v, f in base.items() for b in range(8)}
    calls = fake_rings(monkeypatch, table)
    freqs, cpu, points = bands.window_points("x", "tt", volts, 0.3)
    assert len(calls) == 24 and cpu == 24.0 and points == 240
    for band, vctrl, period, step in calls:
        name = {0.15: "low", 0.3: "mid", 0.45: "high"}[vctrl]
        assert freqs[(band, name)] == table[(band, vctrl)]
        if band == 0 and vctrl == 0.15:
            assert period == bands.FIRST_PERIOD and step == pytest.approx(bands.FIRST_PERIOD / bands.RING_STEPS)
        elif band == 0:
            below = 0.15 if vctrl == 0.3 else 0.3
            assert period == pytest.approx(1 / table[(0, below)])
        else:
            # the step from the band below, the length from the last ratio between bands
            slower = 1 / table[(band - 1, vctrl)]
            assert step == pytest.approx(slower / bands.RING_STEPS)
            ratio = table[(band - 1, vctrl)] / table[(band - 2, vctrl)] if band >= 2 else 1.0
            assert period == pytest.approx(slower / ratio)
            assert period < slower or band == 1
            # never shorter than the period it is for
            assert period >= 1 / table[(band, vctrl)]
