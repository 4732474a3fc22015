import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spur  # noqa: E402
from qclk import bench, spice  # noqa: E402
from qclk.measure import MeasureError, fm_sideband_dbc, fourier, harmonic, segment  # noqa: E402

T = 4e-9
RNG = np.random.default_rng(7)


def uneven(periods=1, points=3000):
    """sample times over whole periods, dense and sparse stretches as a simulator gives them"""
    inner = np.sort(RNG.uniform(0, periods * T, points))
    return np.concatenate([[0.0], inner, [periods * T]])


def wave(t, a1=0.0, a2=0.0, phase=0.0, level=0.3, drift=0.0):
    return (level + a1 * np.cos(2 * np.pi * t / T + phase) + a2 * np.cos(4 * np.pi * t / T)
            + drift * t / T)


# harmonics

def test_harmonic_known_amplitude_on_uneven_steps():
    t = uneven()
    assert harmonic(t, wave(t, a1=1e-4, phase=0.4), T) == pytest.approx(1e-4, rel=1e-3)


def test_harmonic_catches_a_factor_of_two():
    t = uneven()
    assert harmonic(t, wave(t, a1=2e-4), T) == pytest.approx(2e-4, rel=1e-3)
    assert harmonic(t, wave(t, a1=5e-5), T) == pytest.approx(5e-5, rel=1e-3)


def test_harmonic_orders_apart():
    t = uneven()
    v = wave(t, a1=1e-4, a2=3e-5)
    assert harmonic(t, v, T, 1) == pytest.approx(1e-4, rel=1e-3)
    assert harmonic(t, v, T, 2) == pytest.approx(3e-5, rel=1e-3)
    v = wave(t, a1=3e-5, a2=1e-4)
    assert harmonic(t, v, T, 1) == pytest.approx(3e-5, rel=1e-3)
    assert harmonic(t, v, T, 2) == pytest.approx(1e-4, rel=1e-3)


def test_fourier_phase_and_sign():
    t = np.linspace(0, T, 2001)
    assert fourier(t, wave(t, a1=1e-4), T) == pytest.approx(1e-4, abs=1e-9)
    assert fourier(t, wave(t, a1=-1e-4), T) == pytest.approx(-1e-4, abs=1e-9)
    assert fourier(t, 0.3 + 1e-4 * np.sin(2 * np.pi * t / T), T) == pytest.approx(-1e-4j, abs=1e-9)


def test_harmonic_ignores_level_and_steady_drift():
    t = uneven()
    plain = harmonic(t, wave(t, a1=1e-4), T)
    assert harmonic(t, wave(t, a1=1e-4, level=0.6, drift=5e-4), T) == pytest.approx(plain, rel=1e-6)
    assert harmonic(t, wave(t, drift=5e-4), T) < 1e-10


def test_harmonic_over_two_periods():
    t = uneven(periods=2)
    assert harmonic(t, wave(t, a1=1e-4), T) == pytest.approx(1e-4, rel=1e-3)


def test_harmonic_of_a_pulse_train():
    # one 1 mV pulse of a quarter period a period: first harmonic 2 mV sin(pi/4) / pi
    t = np.linspace(0, T, 4001)
    v = np.where((t > T / 4) & (t < T / 2), 1e-3, 0.0)
    assert harmonic(t, v, T) == pytest.approx(2e-3 * math.sin(math.pi / 4) / math.pi, rel=2e-3)


@pytest.mark.parametrize("span", [1.3, 0.999, 2.5])
def test_harmonic_needs_whole_periods(span):
    t = np.linspace(0, span * T, 3001)
    with pytest.raises(MeasureError):
        harmonic(t, wave(t, a1=1e-4), T)


def test_harmonic_too_short():
    t = np.linspace(0, 0.5 * T, 301)
    with pytest.raises(MeasureError):
        harmonic(t, wave(t, a1=1e-4), 0.5 * T, 2, per_period=1000)
    t = np.linspace(0, T, 5)
    with pytest.raises(MeasureError):
        harmonic(t, wave(t, a1=1e-4), T)


@pytest.mark.parametrize("case", ["nan", "back", "length", "none", "text", "order", "period"])
def test_harmonic_garbled(case):
    t = np.linspace(0, T, 501)
    v = wave(t, a1=1e-4)
    args = {"t": t, "v": v, "period": T, "order": 1}
    if case == "nan":
        args["v"] = np.where(t > T / 2, np.nan, v)
    elif case == "back":
        args["t"] = np.concatenate([t[:100], t[99:-1]])
    elif case == "length":
        args["v"] = v[:-1]
    elif case == "none":
        args["v"] = None
    elif case == "text":
        args["v"] = ["a"] * t.size
    elif case == "order":
        args["order"] = 0
    else:
        args["period"] = -T
    with pytest.raises(MeasureError):
        harmonic(**args)


def test_segment_interpolates_its_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    times, values = segment(t, 2 * t, 0.5, 2.25)
    assert times == pytest.approx([0.5, 1.0, 2.0, 2.25])
    assert values == pytest.approx([1.0, 2.0, 4.0, 4.5])
    with pytest.raises(MeasureError):
        segment(t, 2 * t, -0.5, 2.0)
    with pytest.raises(MeasureError):
        segment(t, 2 * t, 2.0, 1.0)


# sideband

def test_sideband_known():
    # 10 GHz/V with 100 uV at 250 MHz: index 4e-3, each sideband 2e-3
    assert fm_sideband_dbc(10e9, 1e-4, 250e6) == pytest.approx(-53.979, abs=1e-3)


def test_sideband_scales():
    base = fm_sideband_dbc(10e9, 1e-4, 250e6)
    assert fm_sideband_dbc(10e9, 2e-4, 250e6) - base == pytest.approx(6.0206, abs=1e-4)
    assert fm_sideband_dbc(20e9, 1e-4, 250e6) - base == pytest.approx(6.0206, abs=1e-4)
    assert fm_sideband_dbc(10e9, 1e-4, 500e6) - base == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("args", [(0, 1e-4, 250e6), (10e9, 0, 250e6), (10e9, -1e-4, 250e6), (-10e9, 1e-4, 250e6),
                                  (10e9, 1e-4, 0), (10e9, np.nan, 250e6), (10e9, None, 250e6), (10e9, 0.05, 250e6)])
def test_sideband_bad_input(args):
    with pytest.raises(MeasureError):
        fm_sideband_dbc(*args)


# gain and lock point

def test_kvco_known_and_sign():
    assert spur.kvco(7.9e9, 8.1e9, 0.37, 0.38) == pytest.approx(20e9)
    assert spur.kvco(7.95e9, 8.05e9, 0.37, 0.38) == pytest.approx(10e9)
    with pytest.raises(MeasureError):
        spur.kvco(8.1e9, 7.9e9, 0.37, 0.38)
    with pytest.raises(MeasureError):
        spur.kvco(7.9e9, 8.1e9, 0.38, 0.37)
    with pytest.raises(MeasureError):
        spur.kvco(7.9e9, 8.1e9, 0.38, 0.38)


def test_next_guess_exact_on_an_exponential():
    f = lambda x: 7e9 * math.exp(1.8 * (x - 0.3))  # noqa: E731
    x = spur.next_guess([(0.30, f(0.30)), (0.35, f(0.35))], 8e9)
    assert f(x) == pytest.approx(8e9, rel=1e-12)
    x = spur.next_guess([(0.35, f(0.35)), (0.30, f(0.30))], 8e9)
    assert f(x) == pytest.approx(8e9, rel=1e-12)
    with pytest.raises(MeasureError):
        spur.next_guess([(0.3, 8e9)], 8e9)
    with pytest.raises(MeasureError):
        spur.next_guess([(0.3, 8e9), (0.35, 8e9)], 8e9)


def test_lock_axis_both_ways():
    assert spur.lock_axis(7.3e9, 7.8e9, 8e9) == "vctrl"
    assert spur.lock_axis(7.7e9, 8.5e9, 8e9) == "vcen"
    assert spur.lock_axis(8.6e9, 9.4e9, 8e9) == "vcen"
    with pytest.raises(MeasureError):
        spur.lock_axis(7.8e9, 7.3e9, 8e9)


class FakeRing:
    """f = f0(band) exp(g (vctrl - 0.3) + g_cen (vcen - 0.3)), counting its calls"""

    def __init__(self, mids, gain=1.5, gain_cen=2.0):
        self.mids, self.gain, self.gain_cen, self.calls = mids, gain, gain_cen, []

    def f(self, band, vctrl, vcen):
        return self.mids[band] * math.exp(self.gain * (vctrl - 0.3) + self.gain_cen * (vcen - 0.3))

    def __call__(self, band, vctrl, vcen, period):
        self.calls.append((band, vctrl, vcen))
        f = self.f(band, vctrl, vcen)
        assert 1 / f <= 1.12 * period, "period allowance too short"
        return dict(f=f, vs=0.19, cs=0.012)


BANDS = [3.6e9, 4.0e9, 4.5e9, 5.1e9, 5.9e9, 7.7e9, 8.6e9, 11e9]


def test_band_as_the_search_gives_it():
    band, seen = spur.choose_band(FakeRing(BANDS), 0.3)
    assert band == 5
    assert seen[5] == pytest.approx(7.7e9)
    lower = list(BANDS)
    lower[5], lower[6] = 7.4e9, 8.3e9
    band, _ = spur.choose_band(FakeRing(lower), 0.3)
    assert band == 6


def test_lock_point_centred_when_the_ring_is_fast():
    ring = FakeRing(BANDS)
    point = spur.lock_point(ring, 6, BANDS[6], 0.3)
    assert point["axis"] == "vcen"
    assert point["vctrl"] == pytest.approx(0.3 + spur.CENT_OFFSET)
    assert point["f"] == pytest.approx(8e9, rel=spur.FREQ_TOL)
    f_low = ring.f(6, point["vctrl"] - spur.STEP, point["vcen"])
    f_high = ring.f(6, point["vctrl"] + spur.STEP, point["vcen"])
    assert point["kvco"] == pytest.approx((f_high - f_low) / (2 * spur.STEP))
    assert point["kvco"] == pytest.approx(1.5 * point["f"], rel=1e-3)


def test_lock_point_uncentred_when_the_ring_is_slow():
    ring = FakeRing([0, 0, 0, 0, 0, 6.5e9, 0, 0])
    point = spur.lock_point(ring, 5, 6.5e9, 0.3)
    assert point["axis"] == "vctrl"
    assert point["vcen"] == pytest.approx(0.3)
    assert point["vctrl"] > 0.3 + spur.CENT_OFFSET
    assert point["f"] == pytest.approx(8e9, rel=spur.FREQ_TOL)


# offset and charge

def test_static_offset_sign_and_size():
    assert spur.static_offset(-200e-18, -100e-6, 100e-6) == pytest.approx(2e-12)
    assert spur.static_offset(200e-18, 100e-6, 100e-6) == pytest.approx(-2e-12)
    assert spur.static_offset(-200e-18, 200e-6, 200e-6) == pytest.approx(1e-12)
    with pytest.raises(MeasureError):
        spur.static_offset(-200e-18, 0, 0)


def test_net_charge_known():
    t = np.linspace(0, 2 * T, 101)
    vctrl = 0.3 + 1e-3 * t / T
    vz = 0.3 + 2e-3 * t / T
    charge = spur.net_charge(t, vctrl, vz, 0.5 * T, 1.5 * T, 26.5e-12, 0.76e-12)
    assert charge == pytest.approx(0.76e-12 * 1e-3 + 26.5e-12 * 2e-3)


def test_zero_charge_on_a_straight_line():
    other = {"charge": 25e-18, "c1": 6e-6 - 1e-6j}
    line = lambda q: other["c1"] + (q - other["charge"]) * (0.3e-6 - 0.2e-6j) / 1e-18  # noqa: E731
    last = {"charge": -3e-18, "c1": line(-3e-18)}
    assert spur.zero_charge(other, last, "c1") == pytest.approx(line(0.0))
    assert spur.zero_charge(last, other, "c1") == pytest.approx(line(0.0))
    still = {"charge": 0.0, "c1": 5e-6}
    assert spur.zero_charge(still, still, "c1") == 5e-6
    with pytest.raises(MeasureError):
        spur.zero_charge(last, dict(last), "c1")


def test_cycle_figures_from_a_synthetic_lock():
    vdd = 0.7
    t = np.sort(np.concatenate([np.linspace(0, 14e-9, 14001), spur.TREF + spur.PERIOD * np.arange(4) + 1e-13]))
    phase = 2 * np.pi * (t - spur.TREF) / spur.PERIOD
    pulse = np.where(((t - spur.TREF) % spur.PERIOD < 50e-12) & (t > spur.TREF - 1e-12), vdd, 0.0)
    wave = {"time": t, "v(vctrl)": 0.35 + 8e-6 * np.cos(phase) + 3e-6 * np.cos(2 * phase) + 1e-6 * t / spur.PERIOD,
            "v(xlpf.vz)": 0.35 + 1e-6 * t / spur.PERIOD, "v(up)": pulse, "v(dn)": pulse,
            "v(mlo)": np.zeros_like(t), "v(mhi)": np.zeros_like(t)}
    rows = spur.cycle_figures(wave, 3, 26.5e-12, 0.76e-12, vdd)
    for row in rows:
        assert abs(row["c1"]) == pytest.approx(8e-6, rel=2e-3)
        assert abs(row["c2"]) == pytest.approx(3e-6, rel=5e-3)
        assert row["charge"] == pytest.approx(27.26e-12 * 1e-6, rel=1e-3)
        assert row["up"] == 1 and row["dn"] == 1
        assert row["flags"] == 0.0


def test_breakpoints_cover_the_edges():
    stop = 13e-9
    text = spur.breakpoints(stop)
    assert text.startswith("pwl(") and text.endswith(")")
    numbers = [float(x) for x in text[4:-1].split()]
    times = np.array(numbers[0::2])
    assert np.all(np.diff(times) > 0) and times[-1] < stop
    for edge in spur.TREF + spur.PERIOD * np.arange(3):
        for begin, end, step in spur.RISE:
            near = times[(times > edge + begin - 1e-15) & (times < edge + end - 1e-15)]
            assert near.size == pytest.approx((end - begin) / step, abs=1)
            assert np.diff(near).max() == pytest.approx(step, rel=1e-3)


def test_windows_whole_periods_before_each_edge():
    windows = spur.windows(3)
    assert len(windows) == 3
    for k, (start, stop) in enumerate(windows):
        assert stop - start == pytest.approx(spur.PERIOD)
        assert start == pytest.approx(spur.TREF + k * spur.PERIOD - spur.LEAD)


# logs and headers

def test_nodeset_from_the_initial_solution():
    log = ("Initial Transient Solution\n--------------------------\n\nNode                                   Voltage\n"
           "----                                   -------\nvdd                                        0.7\n"
           "xbias.vbp                            0.412345678\nvdd#branch                      -0.0004\n\nNo. of Data Rows : 10\n")
    text = spur.nodeset(log)
    assert text == ".nodeset v(vdd)=0.7 v(xbias.vbp)=0.412346"
    with pytest.raises(spice.SimError):
        spur.nodeset("No. of Data Rows : 10\n")


def test_header_temperature():
    assert spur.header_temp("* tt\n.temp -40\n.param vdd=0.7\n") == -40
    with pytest.raises(spice.SimError):
        spur.header_temp("* tt\n.param vdd=0.7\n")


def test_ring_deck_window_holds_the_periods_it_counts():
    # rises counted after the settle, the periods in f_ring and the run's length after the settle must agree,
    # with room for a period 12 % over tper, the most the benches accept
    text = spur.RING_DECK.read_text()
    first = int(re.search(r"meas tran ta when v\(xvco\.n1\)=\$&vhalf rise=(\d+) td=\$settle", text).group(1))
    last = int(re.search(r"meas tran tb when v\(xvco\.n1\)=\$&vhalf rise=(\d+) td=\$settle", text).group(1))
    counted = int(re.search(r"let f_ring = (\d+)/\(tb - ta\)", text).group(1))
    length = float(re.search(r"let tstop = settle \+ ([\d.]+)\*tper", text).group(1))
    assert first == 1 and counted == last - first
    assert last * 1.12 <= length
    # the step can be set alone, and by default is tper over steps
    assert re.search(r"(?m)^\.param tstep=\{tper/steps\}$", text)
    bench.set_params(text, tstep="1e-12", tsettle="0.8e-9", tper="1e-10")
