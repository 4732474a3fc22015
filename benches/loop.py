import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from qclk import bench, measure, spice  # noqa: E402
from qclk.pll import BENCHES, CYCLES, F_REF, M_CODE, N, RELEASE, edges_of, preset, transistor_deck  # noqa: E402

ERROR_START = 300e-12
ERROR_CHECK = 20e-12
STEP_AT = 5
STEP = -30e-12
FIRST_SPAN = 4.5e-9
COST_STOP = 2e-9
TOLERANCE = 5e-12
# above this many cpu minutes for the whole transistor loop, the two-run form
FULL_LIMIT_MIN = 25.0


def oscillator(p, vc0):
    """the sine model standing in for ring and dividers, and its frequency at vc0"""
    f0, f1, f2, v0 = p["fit"]
    volts = np.linspace(0.0, 0.7, 29)
    freqs = np.maximum(f0 + f1 * (volts - v0) + f2 * (volts - v0) ** 2, 0.05 * f0) / N
    cntl = " ".join(f"{v:.4f}" for v in volts)
    freq = " ".join(f"{f:.6e}" for f in freqs)
    line = f".model fbsine sine(cntl_array=[{cntl}] freq_array=[{freq}] out_low=0 out_high={{vdd}})"
    return line, float(np.interp(vc0, volts, freqs))


def settling_run(corner, folder, p, vdd):
    model, f_start = oscillator(p, p["vlock"])
    # the sine rises through mid-swing at whole periods from zero; the driver adds about 10 ps
    tref = 2 / f_start + 10e-12 - ERROR_START
    text = bench.set_params((BENCHES / "loop_settle.sp").read_text(), tstop="320n", tref=f"{tref:.6e}",
                            trel=f"{tref - 1e-9:.6e}", code=p["code"], vc0=p["vlock"])
    text = re.sub(r"(?m)^\.model fbsine .*$", model, text)
    figures = spice.run(bench.compose_text(text, corner), folder / "settle", "settle")
    data = spice.read_wrdata(folder / "settle" / "settle.dat", ["time", "v(ref)", "v(fb)", "v(vctrl)"])
    ref, fb = edges_of(data, "v(ref)", vdd), edges_of(data, "v(fb)", vdd)
    ref = ref[ref > tref - 0.1e-9]
    times, errors = measure.phase_error(ref, fb)
    return dict(times=times, errors=errors, window=measure.phase_window(ref, fb, CYCLES),
                settle=measure.settling_time(times, errors, TOLERANCE, start=times[0], tail=CYCLES),
                cpu=figures["_cpu_s"], points=figures["_points"], vctrl=float(data["v(vctrl)"][-1]))


def first_fb(corner, folder, p, vc0, vdd, tag="first"):
    """first fb edge after the dividers' reset and the I frequency, from ring and dividers alone"""
    text = bench.set_params((BENCHES / "loop_first.sp").read_text(), tstop=f"{RELEASE + FIRST_SPAN:.6g}",
                            trel=f"{RELEASE:.6g}", band=p["band"], mcode=M_CODE, vc0=vc0)
    figures = spice.run(bench.compose_text(text, corner), folder / tag, "first")
    data = spice.read_wrdata(folder / tag / "first.dat", ["time", "v(fb)", "v(i)"])
    fb = edges_of(data, "v(fb)", vdd)
    fb = fb[fb > RELEASE]
    if fb.size == 0:
        raise measure.MeasureError("no fb edge after the dividers' reset")
    i = edges_of(data, "v(i)", vdd)
    i = i[i > RELEASE + 1.5e-9]
    if i.size < 8:
        raise measure.MeasureError(f"{i.size} I edges in the frequency window, 8 needed")
    return float(fb[0]), (i.size - 1) / (i[-1] - i[0]), figures


def lock_voltage(corner, folder, p, vc0, vdd):
    """vctrl at which the ring on transistors runs at n f_ref: a step on the fitted gain, then a secant"""
    target = N * F_REF / 2
    volts, errors, cpu = [vc0], [], 0.0
    for step in range(3):
        tfirst, f_i, figures = first_fb(corner, folder, p, volts[-1], vdd, f"first{step}")
        cpu += figures["_cpu_s"]
        errors.append(f_i / target - 1)
        if step == 0:
            volts.append(volts[0] - errors[0] / p["gain"])
        elif step == 1:
            slope = (errors[1] - errors[0]) / (volts[1] - volts[0])
            volts.append(volts[1] - errors[1] / slope)
    print("ring and dividers on transistors: I " +
          ", ".join(f"{e * 100:+.3f} % at {v:.4f} V" for v, e in zip(volts, errors)))
    return volts[-1], tfirst, errors[-1], cpu


def transistor_run(corner, folder, p, vc0, rises, tag, vdd):
    tstop = rises[-1] + 0.5 / F_REF
    text = transistor_deck(p, vc0, tstop, rises[0], rises)
    figures = spice.run(bench.compose_text(text, corner), folder / tag, "loop")
    names = ["time", "v(ref)", "v(xtop.fb)", "v(xtop.i)", "v(xtop.q)", "v(xtop.vctrl)"]
    data = spice.read_wrdata(folder / tag / "loop.dat", names)
    return {name: edges_of(data, name, vdd) for name in names[1:5]}, figures


def counts(edges):
    """I and Q rising edges in each fb period, all of them M x 2 for the right count"""
    fb = edges["v(xtop.fb)"]
    return [[int(np.count_nonzero((edges[name] >= a) & (edges[name] < b))) for a, b in zip(fb[:-1], fb[1:])]
            for name in ("v(xtop.i)", "v(xtop.q)")]


def main():
    corner = bench.corner_arg()
    vdd = spice.corners()[corner]["vdd"]
    folder = bench.folder("loop", corner)
    cpu = 0.0

    p = preset(corner, folder)
    cpu += p["cpu"]
    print(f"preset from the ring deck at {corner}: band {p['band']}, pump code {p['code']}, "
          f"vctrl {p['vlock']:.4f} V, relative gain {p['gain']:.3f} /V")

    settle = settling_run(corner, folder, p, vdd)
    cpu += settle["cpu"]
    window = settle["window"]
    print(f"settling run (pfd, pump, filter, bias on transistors; ring and dividers a phase integrator fitted "
          f"at {corner}): {window.reason or 'settled'}")

    # cost of a time point on the whole deck, the reference held low
    cost = spice.run(bench.compose_text(transistor_deck(p, p["vlock"], COST_STOP, 1.0), corner), folder / "cost", "loop")
    cpu += cost["_cpu_s"]
    point_ms = 1e3 * cost["_cpu_s"] / max(cost["_points"], 1)
    points_per_s = cost["_points"] / COST_STOP
    whole_s = RELEASE + settle["settle"] + (CYCLES + 1) / F_REF
    full_min = whole_s * points_per_s * point_ms / 6e4
    print(f"cost run (whole ip deck, {COST_STOP * 1e9:.0f} ns, {cost['_points']} points): {point_ms:.1f} ms a point, "
          f"whole loop estimated at {full_min:.0f} cpu minutes")
    form = 1 if full_min <= FULL_LIMIT_MIN else 2
    vc0, tfirst, f_error, first_cpu = lock_voltage(corner, folder, p, p["vlock"] if form == 1 else settle["vctrl"], vdd)
    cpu += first_cpu

    if form == 1:
        count = int(np.ceil(whole_s * F_REF)) + 1
        rises = tfirst - ERROR_START + np.arange(count) / F_REF
        edges, figures = transistor_run(corner, folder, p, vc0, rises, "whole", vdd)
        cpu += figures["_cpu_s"]
        result = measure.lock(edges["v(ref)"], edges["v(xtop.fb)"], edges["v(xtop.i)"], edges["v(xtop.q)"],
                              N, F_REF, CYCLES)
        times, errors = measure.phase_error(edges["v(ref)"], edges["v(xtop.fb)"])
        lock_ok = result.lock_ok
        settle_s = measure.settling_time(times, errors, TOLERANCE, start=times[0], tail=CYCLES)
        err_first, err_last = errors[0], result.mean_ps * 1e-12
        print(f"whole loop on transistors: {result.reason or 'locked'}")
    else:
        # ten cycles from lock: fb late first, then a reference step makes it early
        rises = tfirst - ERROR_CHECK + np.arange(CYCLES + 1) / F_REF
        rises[STEP_AT:] -= STEP
        edges, figures = transistor_run(corner, folder, p, vc0, rises, "check", vdd)
        cpu += figures["_cpu_s"]
        times, errors = measure.phase_error(edges["v(ref)"], edges["v(xtop.fb)"])
        late, early = errors[:STEP_AT], errors[STEP_AT:]
        sign_ok = int(late[0] > 0 and late[-1] < late[0] and early[0] < 0 and early[-1] > early[0])
        i_counts, q_counts = counts(edges)
        count_ok = int(len(i_counts) >= CYCLES - 1 and set(i_counts) == {N // 2} and set(q_counts) == {N // 2})
        f_i = 1 / np.mean(np.diff(edges["v(xtop.i)"][-N * CYCLES // 2:]))
        f_q = 1 / np.mean(np.diff(edges["v(xtop.q)"][-N * CYCLES // 2:]))
        print("ten cycles on transistors from lock: phase error " +
              " ".join(f"{e * 1e12:+.1f}" for e in errors) + " ps")
        print(f"  I edges per fb cycle {sorted(set(i_counts))}, Q {sorted(set(q_counts))}, "
              f"correction of the right sign: {'yes' if sign_ok else 'no'}")
        print(f"check_err_late_first_ps = {late[0] * 1e12:.3f}")
        print(f"check_err_late_last_ps = {late[-1] * 1e12:.3f}")
        print(f"check_err_early_first_ps = {early[0] * 1e12:.3f}")
        print(f"check_err_early_last_ps = {early[-1] * 1e12:.3f}")
        print(f"check_count_ok = {count_ok}")
        print(f"check_sign_ok = {sign_ok}")
        print(f"check_f_i_ghz = {f_i / 1e9:.6f}")
        print(f"check_f_q_ghz = {f_q / 1e9:.6f}")
        lock_ok = int(window.ok and count_ok and sign_ok)
        settle_s = settle["settle"]
        err_first, err_last = settle["errors"][0], window.mean

    print(f"form = {form}")
    print(f"band = {p['band']}")
    print(f"pump_code = {p['code']}")
    print(f"divider_m = {13 + M_CODE}")
    print(f"gain_per_v = {p['gain']:.4f}")
    print(f"vctrl_preset_v = {p['vlock']:.4f}")
    print(f"vctrl_settled_v = {settle['vctrl']:.4f}")
    print(f"vctrl_transistor_v = {vc0:.4f}")
    print(f"ring_error_pct = {f_error * 100:.4f}")
    print(f"settle_lock_ok = {window.ok}")
    print(f"settle_mean_ps = {window.mean * 1e12:.3f}")
    print(f"settle_spread_ps = {window.spread * 1e12:.3f}")
    print(f"err_initial_ps = {err_first * 1e12:.2f}")
    print(f"err_final_ps = {err_last * 1e12:.3f}")
    print(f"settle_ns = {settle_s * 1e9:.1f}")
    print(f"point_ms = {point_ms:.2f}")
    print(f"full_loop_est_min = {full_min:.2f}")
    print(f"cpu_min = {cpu / 60:.2f}")
    print(f"lock_ok = {lock_ok}")


if __name__ == "__main__":
    main()
