import importlib.util
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# the model package must come before benches/model.py, which shares its name
sys.path[:0] = [str(ROOT)]
from qclk import bench, measure, spice  # noqa: E402
from qclk.pll import BENCHES, CYCLES, F_REF, M_CODE, N, RELEASE, T_CQ, edges_of, preset, transistor_deck  # noqa: E402
from model.tuning import Curve  # noqa: E402

M = 13 + M_CODE
I_PERIOD = 2 / (N * F_REF)
TOLERANCE = 5e-12
FIRST_SPAN = 4.5e-9
# 1e-4 of frequency moves fb by 0.4 ps a reference cycle
RING_TOLERANCE = 1e-4
FULL_LIMIT_MIN = 25.0

# settling run: the sine starts at t = 0 and the reference edge that releases the loop follows it
SETTLE_TREF = 20e-12
# 15 ps with chgtol 1e-16 (loop_settle.sp), so the step follows the drivers' edges and the limit holds only
# between them: every phase error within 0.26 ps of 10 ps steps and the same settling time at each corner, with
# 22-24 % fewer points (10 ps was within 0.21 ps of a 1.5 ps run at tt). 20 ps lost the time step at ff_cold
# where the slow sine crosses the fb driver's threshold, and 10 ps without chgtol lost it at tt
SETTLE_TMAX = 15e-12
# the run lasts this many times the model's settling time, then ten cycles more. The transistors settled at
# 0.95 to 1.03 times the model's time (tt 339.9 and, at 3 ps, 367.9 against 356.0 ns, ss_hot 535.9 against
# 564.0, ff_cold 175.9 against 184.0), so 1.2 leaves 40 ns or more at every corner, 18 % off the run at tt
SETTLE_MARGIN = 1.2

# ten cycles and the ring and dividers that set their vctrl, at one step: 2.5 ps saved 23 % at tt and
# moved no phase error by more than 0.8 ps, but lost the time step in the ring and dividers at ff_cold. There
# the matrix turns singular on one switching edge and stays so while the step is cut to 3e-24 s; the edge
# moves with any change of tolerance or method, and none tried kept every run clear
CHECK_TMAX = 2e-12
STEP_AT = 6
# fb's first edge follows the release by the time to the first I edge (up to one I period), then M - 1
# I periods and /M's delay; the reference is advanced by one I period so that fb starts late whatever the
# I phase. fb then lags by at most T_CQ + I_PERIOD + 48 ps (/M's slowest delay, ss_hot at 125 C, divm
# bench) = 348 ps, and a 400 ps step of the reference turns it early from any start.
ADVANCE = I_PERIOD
STEP = 400e-12


def oscillator(curve):
    """the sine model standing in for ring and dividers: the band's measured ring curve over n, in 5 mv steps"""
    volts = np.linspace(0.0, 0.7, 141)
    cntl = " ".join(f"{v:.4f}" for v in volts)
    freq = " ".join(f"{f:.6e}" for f in curve.freq(volts) / N)
    return f".model fbsine sine(cntl_array=[{cntl}] freq_array=[{freq}] out_low=0 out_high={{vdd}})"


def release_time(data, vdd):
    falls = measure.edges(data["time"], data["v(rst)"], vdd / 2, "fall")
    if falls.size != 1:
        raise measure.MeasureError(f"rst falls {falls.size} times, once expected")
    return float(falls[0])


def settling_run(corner, folder, p, curve, vdd, stop):
    text = bench.set_params((BENCHES / "loop_settle.sp").read_text(), tstop=f"{stop:.6g}", tmax=f"{SETTLE_TMAX:.6g}",
                            tref=f"{SETTLE_TREF:.6g}", tcq=f"{T_CQ:.6g}", code=p["code"])
    text = re.sub(r"(?m)^\.model fbsine .*$", oscillator(curve), text)
    figures = spice.run(bench.compose_text(text, corner), folder / "settle", "settle")
    data = spice.read_wrdata(folder / "settle" / "settle.dat", ["time", "v(ref)", "v(fb)", "v(fbs)", "v(vctrl)", "v(rst)"])
    release = release_time(data, vdd)
    ref, fb = edges_of(data, "v(ref)", vdd), edges_of(data, "v(fb)", vdd)
    ref, fb = ref[ref > release], fb[fb > release]
    times, errors = measure.phase_error(ref, fb)

    # the squaring driver's delay, sine through mid-swing to fb
    sine = edges_of(data, "v(fbs)", vdd)
    causes = sine[np.searchsorted(sine, fb) - 1]
    result = dict(ref=ref, fb=fb, times=times, errors=errors, release=release, stop=stop, cpu=figures["_cpu_s"],
                  points=figures["_points"], vctrl_start=float(data["v(vctrl)"][0]),
                  vctrl=float(data["v(vctrl)"][-1]), driver=float(np.mean(fb - causes)),
                  window=measure.phase_window(ref, fb, CYCLES), settle=float("nan"), reason="")
    try:
        result["settle"] = measure.settling_time(times, errors, TOLERANCE, start=release, tail=CYCLES)
    except measure.MeasureError as error:
        result["reason"] = str(error)
    return result


def first_fb(corner, folder, p, vc0, vdd, tag="first", tmax=CHECK_TMAX, release_at=RELEASE):
    """first fb edge after the dividers' release and the I frequency, from ring and dividers alone, at the
    ten cycles' time step so that the two see the same ring"""
    release = release_at + T_CQ
    text = bench.set_params((BENCHES / "loop_first.sp").read_text(), tstop=f"{release + FIRST_SPAN:.6g}",
                            tmax=f"{tmax:.6g}", trel=f"{release:.6g}", band=p["band"], mcode=M_CODE, vc0=vc0)
    figures = spice.run(bench.compose_text(text, corner), folder / tag, "first")
    data = spice.read_wrdata(folder / tag / "first.dat", ["time", "v(fb)", "v(i)"])
    fb = edges_of(data, "v(fb)", vdd)
    fb = fb[fb > release]
    if fb.size == 0:
        raise measure.MeasureError("no fb edge after the dividers' release")
    i = edges_of(data, "v(i)", vdd)
    i = i[i > release + 1.5e-9]
    if i.size < 8:
        raise measure.MeasureError(f"{i.size} I edges in the frequency window, 8 needed")
    return float(fb[0]), (i.size - 1) / (i[-1] - i[0]), figures


def lock_voltage(corner, folder, p, vc0, vdd, tmax=CHECK_TMAX, release_at=RELEASE):
    """vctrl at which the ring on transistors runs at n f_ref within RING_TOLERANCE: a step on the measured
    gain, then a secant, three runs at most"""
    target = N * F_REF / 2
    volts, errors, cpu = [vc0], [], 0.0
    for step in range(3):
        tfirst, f_i, figures = first_fb(corner, folder, p, volts[-1], vdd, f"first{step}", tmax, release_at)
        cpu += figures["_cpu_s"]
        errors.append(f_i / target - 1)
        if abs(errors[-1]) <= RING_TOLERANCE or step == 2:
            break
        if step == 0:
            volts.append(volts[0] - errors[0] / p["gain"])
        else:
            slope = (errors[1] - errors[0]) / (volts[1] - volts[0])
            volts.append(volts[1] - errors[1] / slope)
    print("ring and dividers on transistors: I " +
          ", ".join(f"{e * 100:+.3f} % at {v:.4f} V" for v, e in zip(volts, errors)))
    return volts[-1], tfirst, errors[-1], cpu


def check_rises():
    """the release edge, then ten reference edges advanced by one I period and stepped late after STEP_AT"""
    rises = RELEASE + np.arange(CYCLES + 1) / F_REF
    rises[1:] -= ADVANCE
    rises[STEP_AT:] += STEP
    return rises


def ten_cycles(corner, folder, p, vc0, vdd, tmax=CHECK_TMAX, tag="check"):
    rises = check_rises()
    stop = rises[-1] + 0.3e-9
    text = transistor_deck(p, vc0, stop, rises[0], rises, tmax=tmax)
    figures = spice.run(bench.compose_text(text, corner), folder / tag, "loop")
    names = ["time", "v(ref)", "v(rst)", "v(xtop.fb)", "v(xtop.i)", "v(xtop.q)"]
    data = spice.read_wrdata(folder / tag / "loop.dat", names)
    release = release_time(data, vdd)
    ref, fb = edges_of(data, "v(ref)", vdd), edges_of(data, "v(xtop.fb)", vdd)
    ref, fb = ref[ref > release], fb[fb > release]
    i, q = edges_of(data, "v(xtop.i)", vdd), edges_of(data, "v(xtop.q)", vdd)
    times, errors = measure.phase_error(ref, fb)
    if times.size != CYCLES or ref.size != CYCLES:
        raise measure.MeasureError(f"{times.size} of {ref.size} reference edges paired with fb, {CYCLES} expected")

    late, early = errors[:STEP_AT - 1], errors[STEP_AT - 1:]
    i_counts, q_counts = measure.counts_between(i, fb), measure.counts_between(q, fb)
    first = measure.first_count(release, i, fb)
    tail = i[i > fb[0]]
    return dict(ref=ref, fb=fb, times=times, errors=errors, late=late, early=early, release=release,
                first=first, i_counts=i_counts, q_counts=q_counts,
                sign_ok=int(late[0] > 0 and late[-1] < late[0] and early[0] < 0 and early[-1] > early[0]),
                count_ok=int(len(i_counts) == CYCLES - 1 and set(i_counts) == {M} and set(q_counts) == {M}),
                f_i=(tail.size - 1) / (tail[-1] - tail[0]), f_q=float(1 / np.mean(np.diff(q[q > fb[0]]))),
                cpu=figures["_cpu_s"], points=figures["_points"], stop=stop)


# the model against the transistors

def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_edges(params, p, vctrl, hold, release, refs):
    """fb edges of the model released on a reference edge at release, then stepped at refs"""
    from model.loop import Loop
    loop = Loop(params, M, p["band"], p["code"], vctrl)
    loop.pfd_reset = loop.div_reset = True
    loop.preset = hold
    loop.step(release - 1 / F_REF)
    loop.pfd_reset = loop.div_reset = False
    loop.preset = None
    edges = []
    for t in [release, *refs]:
        # an edge earlier than the model's time replays the last span, so its later fb edges are new
        if loop.t is not None and t < loop.t:
            edges = [e for e in edges if e < t]
        edges += loop.step(t)
    return np.array(edges)


def model_run(params, p, vctrl, hold, refs, first, guess):
    """the model from the transistors' start: /M released where its first fb edge meets theirs"""
    release = guess
    for _ in range(10):
        fb = model_edges(params, p, vctrl, hold, release, refs)
        after = fb[fb > release]
        if after.size == 0:
            raise measure.MeasureError("the model gives no fb edge after its release")
        shift = first - after[0]
        release += shift
        if abs(shift) < 1e-14:
            return model_edges(params, p, vctrl, hold, release, refs), release
    raise measure.MeasureError(f"the model's first fb edge stays {shift * 1e12:.3f} ps from the transistors'")


def model_settling(params, p):
    """the model's settling time from the settling run's start, which sets that run's length"""
    refs = SETTLE_TREF + np.arange(1, 2500) / F_REF
    fb = model_edges(params, p, params.vpre_mid, "mid", SETTLE_TREF, refs)
    times, errors = measure.phase_error(refs, fb)
    return measure.settling_time(times, errors, TOLERANCE, start=SETTLE_TREF, tail=CYCLES)


def cpu_seconds(start):
    """this process and its ngspice runs since start"""
    now = os.times()
    return sum(getattr(now, k) - getattr(start, k) for k in ("user", "system", "children_user", "children_system"))


def main():
    start = os.times()
    corner = bench.corner_arg()
    vdd = spice.corners()[corner]["vdd"]
    folder = bench.folder("loop", corner)

    p = preset(corner, folder)
    print(f"the logic's start at {corner}, from ring and dividers at the presets: band {p['band']}, counts "
          f"{p['count_mid']} at vpre_mid and {p['count_far']} at vpre_{p['far']}, pump code {p['code']}")

    params, model_cpu = model_bench().measure(corner, folder / "model", bands=(p["band"],), noise=False)
    curve = Curve(params.ring_volts, params.ring_freq[p["band"]])
    vlock = float(curve.solve(N * F_REF))
    p = dict(p, vlock=vlock, gain=float(curve.gain(vlock)))
    model_settle = model_settling(params, p)
    stop = SETTLE_TREF + T_CQ + SETTLE_MARGIN * model_settle + (CYCLES + 1) / F_REF
    print(f"model at {corner} (block benches in this run, {model_cpu / 60:.2f} cpu minutes): settles in "
          f"{model_settle * 1e9:.0f} ns, so the settling run lasts {stop * 1e9:.0f} ns")

    settle = settling_run(corner, folder, p, curve, vdd, stop)
    window = settle["window"]
    settle_ok = int(window.ok and not settle["reason"])
    print(f"settling run (pfd, pump, filter, bias on transistors; ring and dividers a sine on band {p['band']}'s "
          f"ring curve, measured at {corner} in this run), from the release: "
          f"{settle['reason'] or window.reason or 'settled'}")

    vc0, _, f_error, first_cpu = lock_voltage(corner, folder, p, settle["vctrl"], vdd)
    check = ten_cycles(corner, folder, p, vc0, vdd)
    print("ten cycles on transistors from the release: phase error " +
          " ".join(f"{e * 1e12:+.1f}" for e in check["errors"]) + " ps")
    print(f"  first fb edge after {check['first']} I edges; I edges per fb cycle {sorted(set(check['i_counts']))}, "
          f"Q {sorted(set(check['q_counts']))}; correction of the right sign: {'yes' if check['sign_ok'] else 'no'}")

    point_ms = 1e3 * check["cpu"] / max(check["points"], 1)
    whole_s = RELEASE + (settle["settle"] if settle_ok else stop) + (CYCLES + 1) / F_REF
    full_min = whole_s * check["points"] / check["stop"] * point_ms / 6e4
    form_ok = int(full_min > FULL_LIMIT_MIN)
    if not form_ok:
        print(f"the whole loop would take {full_min:.1f} cpu minutes, within {FULL_LIMIT_MIN:.0f}: the two-run form "
              f"does not apply")
    lock_ok = int(settle_ok and check["count_ok"] and check["sign_ok"] and form_ok)

    # the model from both starts
    settle_refs = settle["ref"][settle["ref"] <= settle["times"][-1]]
    fb_model, model_release = model_run(params, p, params.vpre_mid, "mid", settle_refs, settle["fb"][0],
                                        settle["release"])
    settle_step = abs(measure.worst(settle["errors"]))
    settle_gap = measure.error_gap(settle_refs, settle["fb"], fb_model)
    check_model, check_release = model_run(params, p, vc0, None, check["ref"], check["fb"][0], check["release"])
    check_gap = measure.error_gap(check["ref"], check["fb"], check_model)
    _, check_errors = measure.phase_error(check["ref"], check_model)
    print("model over the ten cycles: phase error " + " ".join(f"{e * 1e12:+.1f}" for e in check_errors) + " ps")

    print("form = 2")
    print(f"band = {p['band']}")
    print(f"count_mid = {p['count_mid']}")
    print(f"count_far = {p['count_far']}")
    print(f"pump_code = {p['code']}")
    print(f"divider_m = {M}")
    print(f"gain_per_v = {p['gain']:.4f}")
    print(f"vctrl_model_v = {p['vlock']:.4f}")
    print(f"vctrl_preset_v = {settle['vctrl_start']:.4f}")
    print(f"vctrl_settled_v = {settle['vctrl']:.4f}")
    print(f"vctrl_transistor_v = {vc0:.4f}")
    print(f"ring_error_pct = {f_error * 100:.4f}")
    print(f"settle_driver_ps = {settle['driver'] * 1e12:.2f}")
    print(f"settle_run_ns = {stop * 1e9:.1f}")
    print(f"settle_lock_ok = {settle_ok}")
    print(f"settle_mean_ps = {window.mean * 1e12:.3f}")
    print(f"settle_spread_ps = {window.spread * 1e12:.3f}")
    print(f"err_initial_ps = {settle['errors'][0] * 1e12:.2f}")
    print(f"err_peak_ps = {settle_step * 1e12:.2f}")
    print(f"err_final_ps = {window.mean * 1e12:.3f}")
    print(f"settle_ns = {settle['settle'] * 1e9:.1f}")
    print(f"check_first_count = {check['first']}")
    print(f"check_err_late_first_ps = {check['late'][0] * 1e12:.3f}")
    print(f"check_err_late_last_ps = {check['late'][-1] * 1e12:.3f}")
    print(f"check_err_early_first_ps = {check['early'][0] * 1e12:.3f}")
    print(f"check_err_early_last_ps = {check['early'][-1] * 1e12:.3f}")
    print(f"check_count_ok = {check['count_ok']}")
    print(f"check_sign_ok = {check['sign_ok']}")
    print(f"check_f_i_ghz = {check['f_i'] / 1e9:.6f}")
    print(f"check_f_q_ghz = {check['f_q'] / 1e9:.6f}")
    print(f"model_settle_ns = {model_settle * 1e9:.1f}")
    print(f"model_release_settle_ps = {(model_release - settle['release']) * 1e12:.2f}")
    print(f"model_release_check_ps = {(check_release - check['release']) * 1e12:.2f}")
    print(f"model_settle_gap_ps = {settle_gap * 1e12:.3f}")
    print(f"model_check_gap_ps = {check_gap * 1e12:.3f}")
    print(f"model_settle_error_pct = {100 * settle_gap / settle_step:.2f}")
    print(f"model_check_error_pct = {100 * check_gap / STEP:.2f}")
    print(f"model_error_pct = {100 * max(settle_gap / settle_step, check_gap / STEP):.2f}")
    print(f"point_ms = {point_ms:.2f}")
    print(f"full_loop_est_min = {full_min:.2f}")
    print(f"ring_cpu_min = {p['cpu'] / 60:.2f}")
    print(f"model_cpu_min = {model_cpu / 60:.2f}")
    print(f"settle_cpu_min = {settle['cpu'] / 60:.2f}")
    print(f"first_cpu_min = {first_cpu / 60:.2f}")
    print(f"check_cpu_min = {check['cpu'] / 60:.2f}")
    print(f"lock_ok = {lock_ok}")
    print(f"cpu_min = {cpu_seconds(start) / 60:.2f}")


if __name__ == "__main__":
    main()
