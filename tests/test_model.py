import math

import numpy as np
import pytest

from model import pumpcode
from model.loop import Filter, Loop
from model.params import Params, ParamError, dump, load
from model.quad import Quad
from model.tuning import Curve

VOLTS = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]
PERIOD = 4e-9


def synthetic(**changes):
    """bands 12 % apart, band 3 at 7 GHz at 0.325 V, relative gain 1.1 /V everywhere"""
    freq = [[7e9 * 1.12 ** (b - 3) * math.exp(1.1 * (v - 0.325)) for v in VOLTS] for b in range(8)]
    values = dict(corner="tt", run="synthetic", source="synthetic", f_ref=250e6, vdd=0.7, temp=25.0,
                  rscale=1.0, cscale=1.0, r1=3e3, c1=26.5e-12, c2=0.76e-12, i_unit=6.25e-6, mismatch=0.0,
                  leakage=0.0, r_preset=2e3, t_reset=40e-12, t_div=100e-12, vpre_lo=0.15, vpre_mid=0.325,
                  icp=[6.25e-6 * (6 + code) for code in range(16)],
                  vpre_hi=0.5, ring_volts=list(VOLTS), ring_freq=freq,
                  quad=dict(step_deg_m13=1.14, step_deg_m16=1.0, det_gain=8.9e-3, det_offset_deg=0.0,
                            os_step=5.3e-3, untrimmed_deg=3.0, comp_offset_sigma=14e-3))
    values.update(changes)
    return Params(**values)


def centred(**changes):
    """synthetic, with a centring path whose gain at vpre_mid is 0.4 of the control's"""
    cent_freq = [[7e9 * 1.12 ** (b - 3) * (0.6 + 0.4 * math.exp(1.1 * (v - 0.325))) for v in VOLTS] for b in range(8)]
    values = dict(cent=dict(gm=50e-6, c=10e-12, offset=2e-3, offset_sigma=15e-3, noise_white=1e-14, noise_flicker=1e-12,
                            swing_lo=0.1, swing_hi=0.6),
                  cent_volts=list(VOLTS), cent_freq=cent_freq)
    values.update(changes)
    return synthetic(**values)


# filter

def test_filter_matches_closed_form():
    r1, c1, c2, current = 3e3, 26.5e-12, 0.76e-12, 80e-6
    span = Filter(r1, c1, c2).span(0.3, 0.3, current)
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    for t in (0.0, 1e-9, 5e-9, 40e-9):
        expected = 0.3 + current * t / total + current * r1 * c1**2 / total**2 * (1 - math.exp(-t / tau))
        assert span.v(t) == pytest.approx(expected, abs=1e-12)
        assert c1 * span.vz(t) + c2 * span.v(t) == pytest.approx(total * 0.3 + current * t, rel=1e-12)


def test_filter_preset_against_small_steps():
    r1, c1, c2, g, target = 3e3, 26.5e-12, 0.76e-12, 1 / 2e3, 0.45
    span = Filter(r1, c1, c2).span(0.2, 0.25, 10e-6, g, target)
    v, vz, dt = 0.2, 0.25, 1e-13
    for _ in range(50000):
        # midpoint steps
        dv = (10e-6 - (v - vz) / r1 - g * (v - target)) / c2
        dz = (v - vz) / (r1 * c1)
        vm, zm = v + dv * dt / 2, vz + dz * dt / 2
        v += (10e-6 - (vm - zm) / r1 - g * (vm - target)) / c2 * dt
        vz += (vm - zm) / (r1 * c1) * dt
    assert span.v(5e-9) == pytest.approx(v, abs=1e-6)
    assert span.vz(5e-9) == pytest.approx(vz, abs=1e-6)
    assert span.v(1e-5) == pytest.approx(target + 10e-6 / g, abs=1e-6)


# ring curve and phase

def test_curve_gain_and_solve():
    curve = Curve(VOLTS, [7e9 * math.exp(1.1 * (v - 0.325)) for v in VOLTS])
    assert curve.freq(0.325) == pytest.approx(7e9, rel=1e-4)
    assert curve.gain(0.33) == pytest.approx(1.1, rel=1e-3)
    assert curve.solve(8e9) == pytest.approx(0.325 + math.log(8 / 7) / 1.1, abs=1e-5)
    assert curve.freq(0.8) == pytest.approx(7e9 * math.exp(1.1 * 0.475), rel=1e-3)


def test_curve_rejects_a_falling_table():
    with pytest.raises(ValueError):
        Curve([0.1, 0.2, 0.3], [7e9, 6e9, 8e9])


def test_ring_phase_against_fine_sum():
    loop = Loop(synthetic(), 16, 3, 8, 0.3)
    span = loop.filter.span(0.3, 0.25, 100e-6)
    at, cycles = loop._cross(span, 0.0, 3e-9, 10.0)
    t = np.linspace(0.0, at, 200001)
    f = loop.curves[3].freq(span.v(t))
    assert np.sum(0.5 * (f[1:] + f[:-1]) * np.diff(t)) == pytest.approx(10.0, abs=1e-6)
    assert cycles == 10.0


# loop

def run(loop, count, step_at=None, step=0.0):
    errors = []
    for k in range(count):
        loop.step(1e-9 + k * PERIOD + (step if step_at is not None and k >= step_at else 0.0))
        errors.append(loop.phase_error)
    return np.array(errors)


def test_loop_locks_after_a_phase_step():
    p = synthetic()
    lock = Curve(VOLTS, p.ring_freq[3]).solve(8e9)
    loop = Loop(p, 16, 3, 8, lock)
    errors = run(loop, 500, step_at=250, step=200e-12)
    assert abs(errors[249]) < 1e-12
    # the reference comes 200 ps late, so fb is early by that much first
    assert errors[250] == pytest.approx(-200e-12, abs=5e-12)
    assert errors[251] > errors[250]
    assert abs(errors[-1]) < 1e-12
    assert loop.vctrl == pytest.approx(lock, abs=1e-4)


def test_late_fb_raises_vctrl():
    p = synthetic()
    lock = Curve(VOLTS, p.ring_freq[3]).solve(8e9)
    slow = Loop(p, 16, 3, 8, lock - 0.02)
    fast = Loop(p, 16, 3, 8, lock + 0.02)
    run(slow, 40)
    run(fast, 40)
    assert slow.vctrl > lock - 0.02
    assert fast.vctrl < lock + 0.02


def test_divider_release_gives_a_full_count():
    p = synthetic()
    loop = Loop(p, 13, 3, 8, 0.3)
    loop.div_reset = True
    loop.pfd_reset = True
    assert run(loop, 3).size == 3 and loop.step(1e-9 + 3 * PERIOD) == []
    loop.div_reset = False
    t_release = 1e-9 + 4 * PERIOD
    edges = loop.step(t_release) + loop.step(t_release + PERIOD)
    expected = t_release + 26 / float(loop.curves[3].freq(0.3)) + p.t_div
    assert edges[0] == pytest.approx(expected, abs=1e-13)


def test_preset_pulls_vctrl():
    loop = Loop(synthetic(), 16, 3, 8, 0.2)
    loop.pfd_reset = True
    loop.preset = "hi"
    run(loop, 300)
    assert loop.vctrl == pytest.approx(0.5, abs=1e-3)
    assert loop.hi is False and loop.lo is False
    loop.preset = "lo"
    loop.step(1e-9 + 300 * PERIOD)
    loop.step(1e-9 + 301 * PERIOD)
    assert loop.vctrl < 0.5


def test_noise_draws_repeat_with_the_seed():
    noise = dict(ring_white=1e-16, ring_flicker=1e-26, pump_white=1e-22, pump_flicker=1e-12, pump_off_white=1e-25,
                 bias_white=1e-24, bias_flicker=1e-14, supply_gain=0.5, noise_band=3, noise_vctrl=0.45)
    p = synthetic(noise=noise)
    lock = Curve(VOLTS, p.ring_freq[3]).solve(8e9)
    a = run(Loop(p, 16, 3, 8, lock, seed=4, noise=True), 60)
    b = run(Loop(p, 16, 3, 8, lock, seed=4, noise=True), 60)
    c = run(Loop(p, 16, 3, 8, lock, seed=5, noise=True), 60)
    quiet = run(Loop(p, 16, 3, 8, lock), 60)
    assert np.array_equal(a[1:], b[1:]) and not np.array_equal(a[1:], c[1:])
    assert 0 < np.std(a[1:] - quiet[1:]) < 5e-12


@pytest.mark.parametrize("scale", [1.02, 0.98])
def test_centring_returns_vctrl_to_mid(scale):
    # locked at vpre_mid; the ring steps by scale, the pll moves vctrl at once, and the centring brings it
    # back with tau = kv / (gm / c kc) = 1.1 / (5e6 * 0.44) = 0.5 us
    p = centred()
    assert p.cent_gain(3) == pytest.approx(0.44 * 7e9, rel=0.01)
    loop = Loop(p, 14, 3, 8, 0.325)
    loop.cen_en = True
    assert loop.vcen == 0.325
    volts = []
    for k in range(560):
        if k == 60:
            loop.freq_scale = scale
        loop.step(1e-9 + k * PERIOD)
        volts.append((loop.vctrl, loop.vcen))
    volts = np.array(volts)
    t = (np.arange(volts.shape[0]) - 60) * PERIOD
    # the pll moves vctrl against the step, then vcen takes the step over
    moved = volts[60:110, 0] - 0.325
    jump = moved[np.argmax(np.abs(moved))]
    assert math.copysign(1, jump) == -math.copysign(1, scale - 1) and abs(jump) > 0.01
    late = (t > 0.3e-6) & (t < 1.8e-6)
    tau = -1 / np.polyfit(t[late], np.log(np.abs(volts[late, 0] - 0.325)), 1)[0]
    assert tau == pytest.approx(0.5e-6, rel=0.2)
    assert abs(volts[-1, 0] - 0.325) < 0.05 * abs(jump)
    assert volts[-1, 1] - 0.325 == pytest.approx(-math.log(scale) / 0.44, rel=0.1)


def test_centring_offset_and_release():
    loop = Loop(centred(), 14, 3, 8, 0.325, cent_offset=0.02)
    loop.cen_en = True
    run(loop, 500)
    # vctrl settles at vpre_mid plus the offset, vcen below mid to hold the frequency
    assert loop.vctrl == pytest.approx(0.345, abs=2e-3)
    assert loop.vcen < 0.325 - 0.03
    loop.cen_en = False
    loop.step(1e-9 + 500 * PERIOD)
    assert loop.vcen == 0.325


def test_centring_clips_at_its_swing():
    loop = Loop(centred(cent=dict(centred().cent, swing_lo=0.3)), 14, 3, 8, 0.325)
    loop.cen_en = True
    loop.freq_scale = 1.05
    run(loop, 400)
    assert loop.vcen == 0.3
    assert loop.vctrl < 0.31


def test_centring_noise_repeats_with_the_seed():
    noise = dict(ring_white=0.0, ring_flicker=0.0, pump_white=0.0, pump_flicker=0.0, pump_off_white=0.0,
                 bias_white=0.0, bias_flicker=0.0, supply_gain=0.5, noise_band=3, noise_vctrl=0.325)
    p = centred(noise=noise)
    runs = []
    for seed in (4, 4, 5):
        loop = Loop(p, 14, 3, 8, 0.325, seed=seed, noise=True)
        loop.cen_en = True
        run(loop, 80)
        runs.append(loop.vcen)
    quiet = Loop(p, 14, 3, 8, 0.325)
    quiet.cen_en = True
    run(quiet, 80)
    assert runs[0] == runs[1] and runs[0] != runs[2]
    # white 1e-14 V^2/Hz over 80 cycles moves vcen by about (gm / c) sqrt(w t / 2) = 0.17 mV rms
    assert 1e-6 < abs(runs[0] - quiet.vcen) < 2e-3


def test_centring_without_figures_fails():
    loop = Loop(synthetic(), 16, 3, 8, 0.3)
    loop.cen_en = True
    with pytest.raises(ParamError, match="centring"):
        loop.step(1e-9)


def test_noise_without_figures_fails():
    with pytest.raises(ParamError, match="noise"):
        Loop(synthetic(), 16, 3, 8, 0.3, noise=True)


# pump code

def test_pump_code_table():
    assert pumpcode.K == pytest.approx(150.13, abs=0.01)
    assert pumpcode.code_from_delta(0) == 15
    assert pumpcode.code_from_delta(13) == 6
    assert pumpcode.code_from_delta(10) == 9
    assert pumpcode.code_from_delta(8) == 13
    assert pumpcode.code_from_delta(63) == 0
    codes = [pumpcode.code_from_delta(d) for d in range(1, 64)]
    assert all(b <= a for a, b in zip(codes, codes[1:]))
    for bad in (-1, 64, 3.0, True, None):
        with pytest.raises(ValueError):
            pumpcode.code_from_delta(bad)


def test_pump_code_sets_the_crossover():
    # a gain that the window reads as 13 counts gives about 10 MHz with its code
    gain = pumpcode.gain_estimate(13)
    code = pumpcode.code_from_delta(13)
    crossover = pumpcode.UNIT_DROP * (6 + code) * gain * pumpcode.F_REF / (2 * math.pi)
    assert crossover == pytest.approx(10e6, rel=0.05)


def test_pump_table_text():
    text = pumpcode.table()
    assert text.splitlines()[0].startswith("// generated by python3 -m model.pumpcode")
    assert "6'd13: pump_code_of = 4'd6;" in text and "6'd0: pump_code_of = 4'd15;" in text
    assert text.count("pump_code_of = 4'd") == 64


# parameters

def test_params_round_trip(tmp_path):
    path = tmp_path / "p.toml"
    dump(synthetic(ring_other={-40.0: synthetic().ring_freq}), path, "generated by a test")
    p = load(path)
    assert p.r1 == 3e3 and p.ring_freq[3][3] == pytest.approx(synthetic().ring_freq[3][3])
    assert p.quad["det_gain"] == 8.9e-3 and p.noise is None and -40.0 in p.ring_other


@pytest.mark.parametrize("edit, name", [
    (lambda s: s.replace("r1 = ", "r_one = "), "r1"),
    (lambda s: s.replace("t_reset = 4e-11", 't_reset = "fast"'), "t_reset"),
    (lambda s: s.replace("c2 = 7.6e-13", "c2 = -1.0"), "c2"),
    (lambda s: s.replace("det_gain = 0.0089", "det_gain = nan"), "det_gain"),
    (lambda s: s.split("[ring]")[0], "ring"),
    (lambda s: s.replace("vpre_mid = 0.325", "vpre_mid = 0.6"), "vpre"),
])
def test_params_bad_figure_named(tmp_path, edit, name):
    path = tmp_path / "p.toml"
    dump(synthetic(), path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(ParamError, match=name):
        load(path)


def test_params_cent_round_trip(tmp_path):
    path = tmp_path / "p.toml"
    dump(centred(cent_other={125.0: centred().cent_freq}), path)
    p = load(path)
    assert p.cent["gm"] == 50e-6 and p.cent_volts == VOLTS and 125.0 in p.cent_other
    assert p.cent_gain(3, 125.0) == pytest.approx(p.cent_gain(3))
    with pytest.raises(ParamError, match="band 3 at -40"):
        p.cent_row(3, -40.0)


@pytest.mark.parametrize("edit, name", [
    (lambda s: s.replace("gm = 5e-05", "g_m = 5e-05"), "cent.gm"),
    (lambda s: s.replace("c = 1e-11", 'c = "ten"'), "cent.c"),
    (lambda s: s.replace("offset_sigma = 0.015", "offset_sigma = -0.015"), "cent.offset_sigma"),
    (lambda s: s.replace("noise_flicker = 1e-12", "noise_flicker = inf"), "cent.noise_flicker"),
    (lambda s: s.replace("swing_hi = 0.6", "swing_hi = 0.3"), "swing"),
    (lambda s: s.split("[cent_ring]")[0], "cent_ring"),
    (lambda s: s.replace("[cent]", "[cent_figures]"), "cent"),
])
def test_params_bad_cent_figure_named(tmp_path, edit, name):
    path = tmp_path / "p.toml"
    dump(centred(), path)
    text = path.read_text()
    assert edit(text) != text
    path.write_text(edit(text))
    with pytest.raises(ParamError, match=name):
        load(path)


def test_params_garbled_or_missing(tmp_path):
    path = tmp_path / "p.toml"
    path.write_text("corner = tt\n[[[")
    with pytest.raises(ParamError, match="garbled"):
        load(path)
    with pytest.raises(ParamError, match="cannot read"):
        load(tmp_path / "none.toml")


# quadrature

def test_quad_decides_on_the_sign():
    quad = Quad(synthetic(), 13, offset_mv=0.0)
    assert quad.error_deg(8) == pytest.approx(3.0)
    assert quad.error_deg(11) == pytest.approx(3.0 - 3 * 1.14)
    quad.di = 10
    assert quad.decide() == 1
    quad.di = 11
    assert quad.decide() == 0
    quad.swap = 1
    assert quad.decide() == 1


def test_quad_offset_and_trim():
    quad = Quad(synthetic(), 16, offset_mv=12.0)
    quad.az = 1
    assert quad.decide() == 0
    quad.os = 5
    assert quad.residual_offset() == pytest.approx(12e-3 - 3 * 5.3e-3)
    assert quad.decide() == 1
    quad.os = 6
    assert quad.decide() == 1
    quad.os = 7
    assert quad.decide() == 0
    assert Quad(synthetic(), 16, seed=1).offset == Quad(synthetic(), 16, seed=1).offset
    assert Quad(synthetic(), 16, seed=1).offset != Quad(synthetic(), 16, seed=2).offset


def test_committed_figures_load():
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "model" / "figures" / "tt.toml"
    assert path.read_text().startswith("# generated by python3 benches/model.py --corner tt")
    p = load(path)
    assert p.corner == "tt" and p.measured_bands() == list(range(8))
    assert p.quad is not None and p.noise is not None
    assert 50e-6 < p.pump_current(8) < 150e-6
    assert p.cent is not None and all(p.cent_freq) and p.cent["swing_lo"] < p.vpre_mid < p.cent["swing_hi"]
    assert p.cent_gain(3) > 0
