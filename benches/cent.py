import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from qclk import bench, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
CELLS = ["qc_bias", "qc_cent"]
SIGMA = 0.010
SEEDS = 20
GAIN_FLOOR = 100.0
SPAN_LOW, SPAN_HIGH = 0.15, 0.55
BAND = 0.005
WAIT = 256e-9
TDROP = 20e-9


def check_wave(*arrays):
    """equal lengths, finite values, at least two points"""
    lengths = {len(a) for a in arrays}
    if len(lengths) != 1 or lengths.pop() < 2:
        raise ValueError("waveforms of unequal length or too short")
    for a in arrays:
        if not np.all(np.isfinite(a)):
            raise ValueError("waveform holds a non-finite value")


def check_time(time):
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")


def transconductance(i_plus, i_minus, vin_plus, vin_minus):
    """gm from two output-current sweeps at input differences either side of zero"""
    i_plus, i_minus, vin_plus, vin_minus = (np.asarray(a, float) for a in (i_plus, i_minus, vin_plus, vin_minus))
    check_wave(i_plus, i_minus, vin_plus, vin_minus)
    step = vin_plus - vin_minus
    if np.any(step <= 0):
        raise ValueError("the plus sweep's input difference is not above the minus sweep's")
    return (i_plus - i_minus) / step


def dc_gain(vcen, gm, current):
    """gm over the output conductance, the current being what the block sources into vcen"""
    vcen, gm, current = (np.asarray(a, float) for a in (vcen, gm, current))
    check_wave(vcen, gm, current)
    check_time(vcen)
    conductance = -np.gradient(current, vcen)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = np.where(conductance > 0, gm / conductance, np.inf)
    return gain


def swing(vcen, gain, middle, floor=GAIN_FLOOR):
    """ends of the run of points where the gain is at least floor, about middle or else about the
    gain's peak; a run of one point at the peak when the gain never reaches floor"""
    vcen, gain = np.asarray(vcen, float), np.asarray(gain, float)
    if len(vcen) != len(gain) or len(vcen) < 2 or np.any(np.isnan(gain)) or not np.all(np.isfinite(vcen)):
        raise ValueError("garbled gain curve")
    check_time(vcen)
    if not vcen[0] <= middle <= vcen[-1]:
        raise ValueError("middle outside the sweep")
    centre = int(np.argmin(np.abs(vcen - middle)))
    if gain[centre] < floor:
        centre = int(np.argmax(gain))
    if gain[centre] < floor:
        return vcen[centre], vcen[centre]
    low = centre
    while low > 0 and gain[low - 1] >= floor:
        low -= 1
    high = centre
    while high < len(vcen) - 1 and gain[high + 1] >= floor:
        high += 1
    return vcen[low], vcen[high]


def gm_span(vcen, gm, low=SPAN_LOW, high=SPAN_HIGH):
    """largest over smallest gm between low and high"""
    vcen, gm = np.asarray(vcen, float), np.asarray(gm, float)
    check_wave(vcen, gm)
    check_time(vcen)
    if vcen[0] > low or vcen[-1] < high:
        raise ValueError("the sweep does not cover the span")
    inside = gm[(vcen >= low - 1e-9) & (vcen <= high + 1e-9)]
    if np.any(inside <= 0):
        raise ValueError("gm not positive over the span")
    return float(inside.max() / inside.min())


def zero_crossing(vin, current):
    """input difference at which the output current crosses zero, rising; exactly one crossing"""
    vin, current = np.asarray(vin, float), np.asarray(current, float)
    check_wave(vin, current)
    check_time(vin)
    above = current > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if len(index) != 1:
        raise ValueError(f"{len(index)} zero crossings of the output current")
    k = index[0]
    if above[k]:
        raise ValueError("output current falls with the input: the sign is swapped")
    return float(vin[k] - current[k] * (vin[k + 1] - vin[k]) / (current[k + 1] - current[k]))


def edge(time, wave, level, rising, after=0.0):
    """first crossing of level in the given direction after a time, interpolated"""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    check_wave(time, wave)
    check_time(time)
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    for i in index:
        if bool(above[i + 1]) != rising or time[i + 1] <= after:
            continue
        return float(time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]))
    raise ValueError("no such edge")


def settle_time(time, wave, reference, band, start):
    """time from start until the wave stays within band of the reference to the end of the run"""
    time, wave, reference = (np.asarray(a, float) for a in (time, wave, reference * np.ones_like(time)))
    check_wave(time, wave, reference)
    check_time(time)
    if not time[0] <= start < time[-1]:
        raise ValueError("start outside the run")
    outside = np.abs(wave - reference) > band
    if outside[-1]:
        raise ValueError("not settled by the end of the run")
    late = np.nonzero(outside & (time >= start))[0]
    if not len(late):
        return 0.0
    return float(time[late[-1] + 1] - start)


def dip(time, wave, start):
    """largest excursion of the wave from its value at start, after start"""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    check_wave(time, wave)
    check_time(time)
    if not time[0] <= start < time[-1]:
        raise ValueError("start outside the run")
    base = np.interp(start, time, wave)
    return float(np.max(np.abs(wave[time >= start] - base)))


def noise_at(freq, spectrum, at):
    """spectral density at a frequency, interpolated on log axes"""
    freq, spectrum = np.asarray(freq, float), np.asarray(spectrum, float)
    check_wave(freq, spectrum)
    check_time(freq)
    if np.any(spectrum <= 0) or np.any(freq <= 0):
        raise ValueError("noise spectrum not positive")
    if not freq[0] <= at <= freq[-1]:
        raise ValueError("frequency outside the analysis")
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(spectrum))))


def worst_reset(resets):
    """worst settling of the two ends of the swing, worst dip and error left over every start"""
    missing = {"zero", "low", "high"} - set(resets)
    if missing:
        raise ValueError(f"no reset run from {sorted(missing)}")
    values = np.array([resets[name] for name in ("zero", "low", "high")], float)
    if values.shape != (3, 3) or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("garbled reset figures")
    return dict(settle=float(values[1:, 0].max()), dip=float(values[:, 1].max()), left=float(values[:, 2].max()))


def offset_figures(offsets):
    """sigma and largest magnitude of the offsets over the seeds"""
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or len(offsets) < 2 or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets missing or garbled")
    return float(np.std(offsets, ddof=1)), float(np.max(np.abs(offsets)))


def run(corner, tag, cell=None, **params):
    """one deck with its parameters set; a mismatch copy of the block stands in when cell is given"""
    folder = bench.folder("cent", corner, tag)
    text = bench.set_params((BENCHES / "cent.sp").read_text(), **params)
    extra = ""
    if cell is not None:
        name, extra = cell
        text, count = re.subn(r"(?m)^(xcent .* vcen) qc_cent$", rf"\1 {name}", text)
        if count != 1:
            raise KeyError("the deck has no single qc_cent instance")
    figures = spice.run(bench.compose_text(text, corner, cells=CELLS, extra=extra), folder, "cent")
    log = (folder / "cent.log").read_text(errors="replace")
    return figures, log, folder


def characterise(corner, vdd):
    figures, log, folder = run(corner, "dc", mode=1)
    values = {**spice.tagged(log, "supply"), **spice.tagged(log, "level")}
    missing = {"on", "off", "cap", "vpre_mid"} - set(values)
    if missing:
        raise spice.SimError(f"dc run printed no {sorted(missing)}")
    sweeps = {}
    for tag in ("0", "p", "n"):
        data = spice.read_wrdata(folder / f"dc_{tag}.txt", ["i(vf)", "v(vctrl)", "v(vpre_mid)"])
        scale = [key for key in data if key not in ("i(vf)", "v(vctrl)", "v(vpre_mid)")]
        sweeps[tag] = (data[scale[0]], data["i(vf)"], data["v(vctrl)"] - data["v(vpre_mid)"])
    vcen = sweeps["0"][0]
    if not (np.allclose(sweeps["p"][0], vcen) and np.allclose(sweeps["n"][0], vcen)):
        raise spice.SimError("the dc sweeps do not share their vcen points")

    # current into the holding source's positive node is what the block sources into vcen
    source = {tag: sweep[1] for tag, sweep in sweeps.items()}
    gm = transconductance(source["p"], source["n"], sweeps["p"][2], sweeps["n"][2])
    gain = dc_gain(vcen, gm, source["0"])
    middle = vdd / 2
    low, high = swing(vcen, gain, middle)
    ends = [float(np.interp(v, vcen, gain)) for v in (0.15, vdd - 0.15)]
    inside = (vcen >= low - 1e-9) & (vcen <= high + 1e-9)
    hold = float(np.max(np.abs(source["0"][inside] / gm[inside])))
    peak = int(np.argmax(gain))
    return dict(gm=float(np.interp(middle, vcen, gm)), span=gm_span(vcen, gm),
                gain=float(np.interp(middle, vcen, gain)), low=low, high=high, ends=ends,
                peak=(float(gain[peak]), float(vcen[peak])), hold=hold,
                gm_low=float(np.interp(low, vcen, gm)), gm_high=float(np.interp(high, vcen, gm)),
                cap=values["cap"], on=values["on"], off=values["off"], vpre_mid=values["vpre_mid"],
                cpu=figures["_cpu_s"])


def offset(corner, tag, cell=None):
    figures, log, folder = run(corner, tag, mode=2, cell=cell)
    data = spice.read_wrdata(folder / "offset.txt", ["i(vf)", "v(vctrl)", "v(vpre_mid)"])
    vin = data["v(vctrl)"] - data["v(vpre_mid)"]
    current = data["i(vf)"]
    found = zero_crossing(vin, current)
    slope = float(np.interp(found, vin, np.gradient(current, vin)))
    return found, slope, figures["_cpu_s"]


def noise(corner):
    figures, log, folder = run(corner, "noise", mode=3)
    data = spice.read_wrdata(folder / "noise.txt", ["inoise_spectrum"])
    scale = [key for key in data if key != "inoise_spectrum"][0]
    return (noise_at(data[scale], data["inoise_spectrum"], 1e3), noise_at(data[scale], data["inoise_spectrum"], 1e5),
            figures["_cpu_s"])


def reset(corner, tag, vdd, vstart, powerup=False):
    params = dict(mode=4, rhold=1e15, vstart=vstart, tdrop=TDROP, tstop=TDROP + WAIT + 64e-9)
    if powerup:
        params.update(enstart=0, pdstart=1, tstop=1e-6)
    figures, log, folder = run(corner, tag, **params)
    data = spice.read_wrdata(folder / "reset.txt", ["time", "v(vcen)", "v(vpre_mid)", "v(en)", "v(pd)"])
    time, vcen, vmid = data["time"], data["v(vcen)"], data["v(vpre_mid)"]
    if powerup:
        start = edge(time, data["v(pd)"], vdd / 2, rising=False)
        final = vmid[-1]
        settle = max(settle_time(time, vcen, final, BAND, start), settle_time(time, vmid, final, BAND, start))
        return settle, 0.0, 0.0, figures["_cpu_s"]
    start = edge(time, data["v(en)"], vdd / 2, rising=False)
    settle = settle_time(time, vcen, vmid, BAND, start)
    left = abs(np.interp(start + WAIT, time, vcen - vmid))
    return settle, dip(time, vmid, start), left, figures["_cpu_s"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.env_corner())
    parser.add_argument("--seeds", type=int, default=SEEDS)
    args = parser.parse_args()
    corner = args.corner
    vdd = spice.corners()[corner]["vdd"]
    cpu = 0.0

    print("# schematic: qc_cent and qc_bias on transistors, vctrl through r1, vcen loaded by the vcen copies")
    dc = characterise(corner, vdd)
    cpu += dc["cpu"]
    print(f"# vpre_mid {dc['vpre_mid']:.4f} V, dc gain {dc['gain']:.0f} at vcen {vdd / 2:.3f} V")
    if dc["peak"][0] < GAIN_FLOOR:
        print(f"# dc gain below {GAIN_FLOOR:.0f} at every vcen, at most {dc['peak'][0]:.1f} at {dc['peak'][1]:.3f} V, "
              "so the swing figures give that one point")
    print(f"# dc gain {dc['ends'][0]:.0f} at vcen 0.15 V, {dc['ends'][1]:.0f} at {vdd - 0.15:.3f} V")
    print(f"# gm {dc['gm_low'] * 1e6:.4f} uS at vcen {dc['low']:.3f} V, "
          f"{dc['gm_high'] * 1e6:.4f} uS at {dc['high']:.3f} V")

    nominal, _, seconds = offset(corner, "offset")
    cpu += seconds
    offsets, slopes = [], []
    for seed in range(1, args.seeds + 1):
        found, slope, seconds = offset(corner, f"seed{seed}", cell=spice.mismatch_copy("qc_cent", seed, SIGMA))
        cpu += seconds
        offsets.append(found)
        slopes.append(slope)
        print(f"# seed {seed}: offset {found * 1e3:+.2f} mV, gm {slope * 1e6:.4f} uS")
    offsets = np.array(offsets)
    print(f"# offset over {args.seeds} seeds, delvtrand at {SIGMA * 1e3:.0f} mV sigma on every transistor of qc_cent")

    noise_1k, noise_100k, seconds = noise(corner)
    cpu += seconds
    print("# noise referred to vctrl from .noise at vcen mid-range, qc_bias's vpre_mid and ibn noise included")

    resets = {}
    for name, vstart in (("zero", 0.0), ("low", 0.1), ("high", vdd - 0.1)):
        settle, sag, left, seconds = reset(corner, f"reset_{name}", vdd, vstart)
        cpu += seconds
        resets[name] = (settle, sag, left)
        print(f"# reset from {vstart:.3f} V: {settle * 1e9:.1f} ns to {BAND * 1e3:.0f} mV, vpre_mid moves "
              f"{sag * 1e3:.2f} mV, {left * 1e3:.3f} mV left {WAIT * 1e9:.0f} ns after en falls")
    worst = worst_reset(resets)
    powerup, _, _, seconds = reset(corner, "powerup", vdd, 0.0, powerup=True)
    cpu += seconds

    ugf = dc["gm"] / (2 * np.pi * dc["cap"])
    print(f"cent_gm_us = {dc['gm'] * 1e6:.4f}")
    print(f"cent_gm_span = {dc['span']:.3f}")
    print(f"cent_c_pf = {dc['cap'] * 1e12:.4f}")
    print(f"cent_ugf_khz = {ugf / 1e3:.3f}")
    print(f"cent_ugf_low_khz = {dc['gm_low'] / (2 * np.pi * dc['cap']) / 1e3:.3f}")
    print(f"cent_ugf_high_khz = {dc['gm_high'] / (2 * np.pi * dc['cap']) / 1e3:.3f}")
    print(f"cent_gain_mid = {dc['gain']:.1f}")
    print(f"cent_swing_low_v = {dc['low']:.3f}")
    print(f"cent_swing_high_v = {dc['high']:.3f}")
    print(f"cent_offset_mv_nominal = {nominal * 1e3:.3f}")
    print(f"cent_hold_err_mv = {dc['hold'] * 1e3:.3f}")
    sigma, largest = offset_figures(offsets)
    print(f"cent_offset_mv_sigma = {sigma * 1e3:.3f}")
    print(f"cent_offset_mv_max = {largest * 1e3:.3f}")
    print(f"cent_seed_gm_span = {max(slopes) / min(slopes):.3f}")
    print(f"cent_reset_ns = {worst['settle'] * 1e9:.2f}")
    print(f"cent_reset_zero_ns = {resets['zero'][0] * 1e9:.2f}")
    print(f"cent_reset_left_mv = {worst['left'] * 1e3:.3f}")
    print(f"cent_vpre_dip_mv = {worst['dip'] * 1e3:.3f}")
    print(f"cent_powerup_ns = {powerup * 1e9:.2f}")
    print(f"cent_current_ua = {dc['on'] * 1e6:.4f}")
    print(f"cent_leak_na = {dc['off'] * 1e9:.3f}")
    print(f"cent_noise_uv_1k = {noise_1k * 1e6:.4f}")
    print(f"cent_noise_nv_100k = {noise_100k * 1e9:.2f}")
    print(f"cpu_min = {cpu / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
