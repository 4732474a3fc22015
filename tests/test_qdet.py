import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import qdet  # noqa: E402

RING = 1 / 6.5e9
GAIN = 9e-3


def rippled(amplitude=4.5e-3, level=3e-3, phase=0.0, stop=40e-9):
    time = np.arange(0, stop, 0.5e-12)
    return time, level + amplitude * np.sin(2 * np.pi * time / RING + phase)


# reference edges

def test_instants_step_an_eighth_of_a_ring_period():
    found = np.array(qdet.ripple_instants(9, RING))
    steps = np.diff(found) - 4e-9
    assert steps[:7] == pytest.approx(RING / 8, abs=1e-16)
    assert steps[7] == pytest.approx(-7 * RING / 8, abs=1e-16)
    assert (found[8] - found[0]) % RING == pytest.approx(0, abs=1e-16)


def test_reference_pwl_rises_at_each_instant():
    text = qdet.reference_pwl([3e-9, 7e-9], vdd="0.7")
    assert text.startswith("pwl(") and text.endswith(")")
    values = text[4:-1].split()
    pairs = list(zip([float(t) for t in values[0::2]], values[1::2]))
    assert np.all(np.diff([t for t, _ in pairs]) > 0)
    rises = [t for (t, v), (_, w) in zip(pairs, pairs[1:]) if v == "0" and w == "0.7"]
    assert rises == pytest.approx([3e-9, 7e-9], abs=1e-15)


# decision instants

def test_crossings_rising_only():
    time = np.arange(0, 10e-9, 1e-12)
    clock = np.clip(np.sin(2 * np.pi * (time - 1e-9) / 4e-9) * 5, -0.35, 0.35) + 0.35
    found = qdet.crossings(time, clock, 0.35)
    assert found == pytest.approx([1e-9, 5e-9, 9e-9], abs=1e-12)
    assert qdet.crossings(time, 0.7 - clock, 0.35) == pytest.approx([3e-9, 7e-9], abs=1e-12)


@pytest.mark.parametrize("case", ["nan", "short", "backwards"])
def test_crossings_garbled(case):
    time = np.arange(0, 10e-9, 1e-12)
    wave = np.sin(2 * np.pi * time / 4e-9)
    if case == "nan":
        wave[5] = np.nan
    elif case == "short":
        wave = wave[:-1]
    else:
        time = time[::-1]
    with pytest.raises(ValueError):
        qdet.crossings(time, wave, 0.0)


# ripple offsets

def test_offset_known_answer():
    time, diff = rippled()
    quarter = 10e-9 + RING / 4
    found = qdet.ripple_offsets(time, diff, [quarter, 10e-9], RING, GAIN)
    assert found == pytest.approx([-0.5, 0.0], abs=0.005)


def test_offset_follows_the_gain_sign():
    time, diff = rippled()
    quarter = 10e-9 + RING / 4
    assert qdet.ripple_offsets(time, diff, [quarter], RING, -GAIN)[0] == pytest.approx(0.5, abs=0.005)


def test_offset_ignores_the_level():
    time, diff = rippled(level=-40e-3)
    three = 10e-9 + 3 * RING / 4
    assert qdet.ripple_offsets(time, diff, [three], RING, GAIN)[0] == pytest.approx(0.5, abs=0.005)


def test_offset_scales_with_amplitude():
    time, diff = rippled(amplitude=9e-3)
    assert qdet.ripple_offsets(time, diff, [10e-9 + RING / 4], RING, GAIN)[0] == pytest.approx(-1.0, abs=0.01)


@pytest.mark.parametrize("case", ["nan", "short", "outside", "early", "gain", "none", "backwards"])
def test_offset_garbled(case):
    time, diff = rippled()
    instants, gain = [10e-9], GAIN
    if case == "nan":
        diff[100] = np.nan
    elif case == "short":
        diff = diff[:-1]
    elif case == "outside":
        instants = [50e-9]
    elif case == "early":
        instants = [0.1e-9]
    elif case == "gain":
        gain = 0.0
    elif case == "none":
        instants = []
    elif case == "backwards":
        time = time[::-1]
    with pytest.raises(ValueError):
        qdet.ripple_offsets(time, diff, instants, RING, gain)


def test_offset_needs_samples():
    time = np.array([0.0, 20e-9])
    with pytest.raises(ValueError):
        qdet.ripple_offsets(time, np.array([0.0, 1e-3]), [10e-9], RING, GAIN)


# worst

@pytest.mark.parametrize("values", [[0.1, -0.3, 0.2], [0.2, -0.3, 0.1]])
def test_worst_keeps_sign(values):
    assert qdet.worst_abs(values) == -0.3


@pytest.mark.parametrize("values", [[0.25, -0.2], [-0.2, 0.25]])
def test_worst_either_order(values):
    assert qdet.worst_abs(values) == 0.25


@pytest.mark.parametrize("values", [[], [0.1, np.nan]])
def test_worst_garbled(values):
    with pytest.raises(ValueError):
        qdet.worst_abs(values)
