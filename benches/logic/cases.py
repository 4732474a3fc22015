import copy
import os
import traceback

import cocotb
import numpy as np

from expect import WINDOW, CaseError, centring_tau, check, counts, nearest_bands
from harness import (BAND, BYPASS, CONTROL, DIVIDER, FORCE, HOLD, LOCK_LIMIT_S, PUMP, STATES, STATUS, TRACK, TRIM,
                     Harness, record)
from model.params import load
from model.pumpcode import code_from_delta
from model.quad import calibrate
from model.tuning import Curve
from qclk.plotdata import LockTrace

READY_LIMIT = 400
TRACK_CYCLES = 240
# temperature ramps run over this many centring time constants, then hold at the far end
RAMP_TAUS = 4
HOLD_TAUS = 2
# one band-window count (1.6 %) at the ring's gain about vpre_mid
NEAR_MID = 0.010
# vctrl above vpre_mid once the ring needs more than vcen's reach
PAST_REACH = 0.05
# reference cycles from cen_en falling to the next band window, for vcen to return to vpre_mid
CEN_WAIT = 64
FAILED = STATES.index("failed")
CALIBRATE = STATES.index("calibrate")
SEARCH = STATES.index("search")


def parameters():
    path = os.environ.get("QC_PARAMS")
    if not path:
        raise CaseError("QC_PARAMS is not set")
    return load(path)


def with_quad(params, **changes):
    params = copy.deepcopy(params)
    params.quad.update(changes)
    return params


def lock_cycles(h):
    return int(LOCK_LIMIT_S * h.params.f_ref)


def case(function):
    name = function.__name__

    @cocotb.test(name=name, timeout_time=100, timeout_unit="us")
    async def run(tb):
        figures = {}
        try:
            await function(tb, figures)
        except Exception as error:
            record(name, False, figures, f"{type(error).__name__}: {error}")
            if not isinstance(error, CaseError):
                traceback.print_exc()
            raise
        record(name, True, figures)

    return run


def within_step(h, figures, what):
    error = h.settled_error_deg()
    figures[f"{what}_code"] = h.row["code"]
    figures[f"{what}_error_deg"] = round(error, 3)
    check(abs(error) <= h.quad.step, f"{what}: code {h.row['code']} leaves {error:+.2f} deg, over one step "
          f"({h.quad.step:.2f} deg)")


async def trim_fields(h):
    value = await h.read(TRIM)
    return dict(code=value & 15, os_track=value >> 4 & 15, normal=value >> 8 & 15, swapped=value >> 12 & 15,
                os_zero=value >> 16 & 15)


async def locked_start(h, figures):
    """reset, search and lock inside the lock limit on the nearest band, pump code from its table"""
    await h.start()
    row = await h.until(lambda r: r["lock"] or r["cal_error"], lock_cycles(h), "lock")
    check(not row["cal_error"], "cal_error on a reachable target")
    figures["lock_time_us"] = round(h.lock_time_s() * 1e6, 4)
    figures["phase_error_at_lock_ps"] = round(row["phase_error"] * 1e12, 1)
    check(h.lock_time_s() <= LOCK_LIMIT_S, f"lock after {h.lock_time_s() * 1e6:.3f} us")

    expected = nearest_bands(h.params, h.m, h.loop.freq_scale)
    figures["band"] = row["b"]
    check(row["b"] in expected, f"band {row['b']} chosen, nearest at vpre_mid: {expected}")

    pump = await h.read(PUMP)
    code, delta = pump & 15, pump >> 8 & 63
    figures["pump_code"], figures["delta"] = code, delta
    check(code == code_from_delta(delta), f"pump code {code} for a count difference {delta}, "
          f"table gives {code_from_delta(delta)}")
    band_counts = await h.read(BAND)
    mid, far = band_counts >> 8 & 255, band_counts >> 16 & 255
    far_volts = h.params.vpre_hi if mid < WINDOW else h.params.vpre_lo
    ideal = abs(counts(h.params, h.m, far_volts, h.loop.freq_scale)[row["b"]]
                - counts(h.params, h.m, h.params.vpre_mid, h.loop.freq_scale)[row["b"]])
    figures["delta_ideal"] = round(ideal, 2)
    check(abs(delta - ideal) <= max(2.0, 0.15 * ideal), f"count difference {delta} against {ideal:.1f} from the curves")
    return row


def stepping(h):
    """the quad bench's stepping of the trim sequence, on a copy of this case's detector and comparator"""
    quad = copy.copy(h.quad)

    def decide(di, swap, az, os):
        quad.di, quad.swap, quad.az, quad.os = di, swap, az, os
        return quad.decide()

    return calibrate(decide)


async def calibrated(h, figures):
    row = await h.until(lambda r: r["ready"] or not r["lock"], READY_LIMIT, "ready")
    check(row["ready"], f"lock lost during calibration ({STATES[row['state']]})")
    figures["ready_time_us"] = round((h.now_ps - h.release_ps) * 1e-6, 4)
    fields = await trim_fields(h)
    figures.update(pass_normal=fields["normal"], pass_swapped=fields["swapped"], os_zero=fields["os_zero"],
                   os_track=fields["os_track"])
    stepped = stepping(h)
    for name in ("os_zero", "normal", "swapped", "os_track"):
        check(stepped[name] == fields[name], f"stepped {name} {stepped[name]} against the rtl's {fields[name]}")
    return fields


def stepping_holds(h, figures):
    """the stepped sequence ends tracking at the code the rtl holds"""
    code = stepping(h)["code"]
    figures["stepped_code"] = code
    check(code == h.row["code"], f"stepped track ends at {code}, the rtl at {h.row['code']}")


async def start_and_trim(tb, figures, m, **quad):
    params = parameters()
    h = Harness(tb, params, m, **quad)
    await locked_start(h, figures)
    await calibrated(h, figures)
    await h.during(TRACK_CYCLES, lambda r: r["lock"] and r["ready"], "lock")
    check(not h.row["cal_error"] and not h.row["trim_error"], "error flag after a normal start")
    within_step(h, figures, "tracked")
    stepping_holds(h, figures)
    phase = h.row["phase_error"]
    figures["phase_error_ps"] = round(phase * 1e12, 2)
    check(abs(phase) < 20e-12, f"phase error {phase * 1e12:.1f} ps in lock")
    check(not h.row["lo"] and not h.row["hi"], f"vctrl {h.row['vctrl']:.3f} V outside the window in lock")
    return h


@case
async def start_n26(tb, figures):
    await start_and_trim(tb, figures, 13)


@case
async def start_n32(tb, figures):
    await start_and_trim(tb, figures, 16)


async def unreachable(tb, figures, m, band, volts, count):
    params = parameters()
    h = Harness(tb, params, m)
    h.loop.freq_scale = count / counts(params, m, volts)[band]
    figures["freq_scale"] = round(h.loop.freq_scale, 4)
    claims = []
    h.hooks.append(lambda h, r: claims.append(r["cycle"]) if r["lock"] or r["ready"] else None)
    await h.start()
    row = await h.until(lambda r: r["state"] == FAILED, lock_cycles(h), "failed state")
    figures["band"] = row["b"]
    check(row["cal_error"], "failed without cal_error")
    check(row["b"] == band, f"search ended on band {row['b']}, not {band}")
    await h.during(300, lambda r: r["rst"] and r["state"] == FAILED and r["cal_error"], "failed state held")
    status = await h.read(STATUS)
    check(status & 0b1011 == 0b0010, f"status {status:#x}: cal_error alone expected")
    check(not claims, f"lock or ready claimed at cycles {claims[:5]}")


@case
async def no_band_reaches_slow(tb, figures):
    params = parameters()
    await unreachable(tb, figures, 16, 7, params.vpre_hi, 0.9 * WINDOW)


@case
async def no_band_reaches_fast(tb, figures):
    params = parameters()
    await unreachable(tb, figures, 13, 0, params.vpre_lo, 1.1 * WINDOW)


@case
async def detector_offset(tb, figures):
    params = parameters()
    step = params.quad["step_deg_m16"]
    h = Harness(tb, with_quad(params, det_offset_deg=2 * step), 16)
    await locked_start(h, figures)
    fields = await calibrated(h, figures)
    check(abs(fields["swapped"] - fields["normal"]) >= 3, "the passes do not show the offset")
    figures["normal_pass_error_deg"] = round(h.quad.error_deg(min(fields["normal"] + 1, 15)), 3)
    await h.during(TRACK_CYCLES, lambda r: r["lock"] and r["ready"], "lock")
    within_step(h, figures, "tracked")
    stepping_holds(h, figures)


@case
async def half_step(tb, figures):
    params = parameters()
    step = params.quad["step_deg_m16"]
    offset_mv = 1e3 * (params.quad["det_gain"] * params.quad["det_offset_deg"] + 1.5 * params.quad["os_step"])
    h = Harness(tb, params, 16, untrimmed_deg=0.45 * step, offset_mv=offset_mv)
    await locked_start(h, figures)
    await calibrated(h, figures)
    check(not h.row["trim_error"], "trim_error on a reachable code")
    codes = set()
    h.hooks.append(lambda h, r: codes.add(r["code"]))
    await h.during(TRACK_CYCLES, lambda r: r["lock"] and r["ready"], "lock")
    figures["codes_in_track"] = sorted(codes)
    check(len(codes) <= 2, f"track wanders over codes {sorted(codes)}")
    within_step(h, figures, "tracked")
    stepping_holds(h, figures)


@case
async def hold_during_pass(tb, figures):
    params = parameters()
    h = Harness(tb, params, 16)
    await locked_start(h, figures)
    await h.until(lambda r: r["state"] == CALIBRATE and not r["az"] and not r["swap"], 100, "first pass")
    await h.write(CONTROL, HOLD | 1 << 4)
    moves = []
    h.hooks.append(lambda h, r: moves.append(r["di"]) if not r["ready"] else None)
    fields = await calibrated(h, figures)
    check(len(set(moves)) > 2, "the pass stopped at the HOLD write")
    check(h.row["mode_applied"] == HOLD, "HOLD not applied after the calibration")
    centre = min((fields["normal"] + fields["swapped"] + 2) // 2, 15)
    check(h.row["code"] == centre, f"held code {h.row['code']}, calibration centre {centre}")

    # codes stay frozen while quadrature drifts by three steps
    h.quad.untrimmed += 3 * h.quad.step
    await h.during(TRACK_CYCLES, lambda r: r["code"] == centre and r["di"] == centre and r["lock"], "frozen code")
    await h.write(CONTROL, TRACK | 1 << 4)
    await h.cycles(TRACK_CYCLES)
    within_step(h, figures, "tracked_after_hold")


@case
async def bypass_and_back(tb, figures):
    params = parameters()
    h = Harness(tb, params, 14)
    await locked_start(h, figures)
    await calibrated(h, figures)
    await h.cycles(60)
    code = h.row["code"]
    await h.write(CONTROL, BYPASS | 1 << 4)
    await h.cycles(2)
    await h.during(60, lambda r: r["di"] == 8 and r["ti"] == 0xff and r["tq"] == 0x7f, "bypass codes")
    await h.write(FORCE, 1 << 26 | 3 << 16 | 8 << 8 | 4)
    await h.cycles(2)
    await h.during(30, lambda r: r["di"] == 8, "bypass over a forced code")
    await h.write(CONTROL, TRACK | 1 << 4)
    await h.cycles(2)
    await h.during(30, lambda r: r["di"] == 3 and r["code"] == code, "forced code")
    await h.write(FORCE, 3 << 16 | 8 << 8 | 4)
    await h.cycles(2)
    check(h.row["di"] == code, f"track resumed at {h.row['di']}, not at its code {code}")
    await h.during(TRACK_CYCLES, lambda r: r["lock"] and r["ready"], "lock")
    within_step(h, figures, "tracked")


@case
async def lock_loss_relock(tb, figures):
    params = parameters()
    h = Harness(tb, params, 15)
    row = await locked_start(h, figures)
    await calibrated(h, figures)
    first_band = row["b"]
    figures["first_band"] = first_band

    # the ring speeds up by a band and a half at once
    h.loop.freq_scale = 1.35
    step_ps = h.now_ps
    row = await h.until(lambda r: not r["lock"], 200, "loss of lock")
    figures["loss_detect_ns"] = round((h.now_ps - step_ps) * 1e-3, 1)
    await h.cycles(4)
    status = await h.read(STATUS)
    check(status >> 5 & 1, f"lock_lost not set (status {status:#x}, {STATES[row['state']]})")
    row = await h.until(lambda r: r["ready"], 3 * lock_cycles(h), "relock")
    figures["relock_us"] = round((h.now_ps - step_ps) * 1e-6, 3)
    figures["band"] = row["b"]
    check(row["b"] in nearest_bands(params, 15, 1.35), f"relocked on band {row['b']} from {first_band}")
    await h.during(TRACK_CYCLES, lambda r: r["lock"] and not r["lo"] and not r["hi"], "lock in the window")
    within_step(h, figures, "tracked")


@case
async def lock_timeout_retry(tb, figures):
    params = parameters()
    m = 16
    mids = counts(params, m, params.vpre_mid)
    band = min(range(7), key=lambda b: abs(mids[b] + mids[b + 1] - 2 * WINDOW) / mids[b])

    # target a little nearer the lower band, whose curve then stops short of it above vpre_mid
    scale = 2 * WINDOW / (mids[band] + mids[band + 1]) * 1.01
    target = 2 * m * params.f_ref / scale
    params = copy.deepcopy(params)
    row = params.ring_freq[band]
    for k, volts in enumerate(params.ring_volts):
        if volts > params.vpre_mid:
            row[k] = min(row[k], 0.97 * target * (1 + 1e-3 * k))
    for k in range(1, len(row)):
        row[k] = max(row[k], row[k - 1] * (1 + 1e-4))
    h = Harness(tb, params, m)
    h.loop.freq_scale = scale
    await h.start()
    row = await h.until(lambda r: r["lock"] or r["cal_error"], 2 * lock_cycles(h), "lock")
    check(not row["cal_error"], "cal_error where the neighbour reaches")
    status = await h.read(STATUS)
    figures.update(first_band=band, band=row["b"], lock_time_us=round(h.lock_time_s() * 1e6, 3))
    check(status >> 6 & 1, "lock without a retry")
    check(row["b"] == band + 1, f"locked on band {row['b']}, the neighbour is {band + 1}")
    await calibrated(h, figures)
    await h.during(TRACK_CYCLES // 2, lambda r: r["lock"] and not r["lo"] and not r["hi"], "lock in the window")


@case
async def trim_range_end(tb, figures):
    params = parameters()
    h = Harness(tb, params, 16, untrimmed_deg=9 * params.quad["step_deg_m16"])
    await locked_start(h, figures)
    fields = await calibrated(h, figures)
    check(h.row["trim_error"], "no trim_error with quadrature beyond code 15")
    check(fields["normal"] == 15, f"normal pass ended at {fields['normal']}")
    await h.during(TRACK_CYCLES // 2, lambda r: r["lock"] and r["ready"] and r["trim_error"] and r["code"] == 15,
                   "trim at the end of its range")
    status = await h.read(STATUS)
    check(status & 0b1111 == 0b1101, f"status {status:#x}: lock, trim_error and ready expected")


@case
async def forced_codes(tb, figures):
    params = parameters()
    h = Harness(tb, params, 16)
    band = nearest_bands(params, 16, slack=0.0)[0]
    visited = set()
    h.hooks.append(lambda h, r: visited.add(r["state"]))
    await h.start()
    await h.write(FORCE, 1 << 25 | 1 << 24 | 8 << 16 | 10 << 8 | band)
    check(h.row["state"] == 0, "codes forced after the bias wait")
    row = await h.until(lambda r: r["lock"] or r["cal_error"], lock_cycles(h), "lock")
    figures.update(band=row["b"], icp=row["icp"], lock_time_us=round(h.lock_time_s() * 1e6, 3))
    check(SEARCH not in visited, "band search ran with the band forced")
    check(row["b"] == band and row["icp"] == 10, f"band {row['b']}, pump code {row['icp']} under forced codes")
    await h.until(lambda r: r["ready"], READY_LIMIT, "ready")
    await h.during(60, lambda r: r["lock"] and r["b"] == band and r["icp"] == 10, "lock on forced codes")


@case
async def register_writes(tb, figures):
    params = parameters()
    h = Harness(tb, params, 16)
    await h.start()
    await h.until(lambda r: r["state"] == SEARCH, 100, "band search")
    state = h.row["state"]
    for address, data in ((DIVIDER, 17), (DIVIDER, 12), (CONTROL, 3), (FORCE, 16 << 16), (FORCE, 8), (0x1c, 1)):
        await h.write(address, data)
        status = await h.read(STATUS)
        check(status >> 4 & 1, f"write {data:#x} to {address:#x} not flagged")
        await h.write(STATUS, 1 << 4)
        check(not (await h.read(STATUS)) >> 4 & 1, "bad-write flag not cleared")
    check(await h.read(DIVIDER) == 16, "M changed by a bad write")
    check(await h.read(FORCE) == 4 | 8 << 8 | 8 << 16, "forced codes changed by a bad write")
    check(await h.read(CONTROL) == 1 << 4, "mode changed by a bad write")
    check(h.row["state"] >= state and h.row["m"] == 3, "sequence disturbed by a bad write")
    row = await h.until(lambda r: r["lock"], lock_cycles(h), "lock")
    check(row["b"] in nearest_bands(params, 16), f"band {row['b']} after bad writes")

    # a good write of M runs the search again, its first window after vcen's wait
    await h.cycles(2)
    check(h.row["cen_en"], "cen_en low in lock")
    await h.write(DIVIDER, 13)
    release = h.now_ps
    await h.until(lambda r: not r["cen_en"], 20, "restart")
    fall = h.cen_falls[-1]
    check(await h.read(DIVIDER) == 13, "M not written")
    h.m = 13
    row = await h.until(lambda r: r["window"], 200, "band window after the restart")
    figures["wait_cycles"] = row["cycle"] - fall
    check(row["cycle"] - fall >= CEN_WAIT, f"band window {row['cycle'] - fall} cycles after cen_en fell")
    row = await h.until(lambda r: r["lock"], lock_cycles(h), "lock at the new M")
    figures.update(relock_us=round((h.now_ps - release) * 1e-6, 3), band=row["b"])
    check(row["m"] == 0, "m code not 0 for M = 13")
    check(row["b"] in nearest_bands(params, 13), f"band {row['b']} for M = 13")
    await h.until(lambda r: r["ready"], READY_LIMIT, "ready")
    await h.during(60, lambda r: r["lock"], "lock")


class Drift:
    """freq_scale that turns the 25 C curve of one band into its curve at a temperature ramped from
    start to end, at the loop's own control voltage"""

    def __init__(self, params, band, start, end, cycles, extra):
        self.temps = sorted([params.temp, *params.ring_other])
        rows = {params.temp: params.ring_freq[band], **{t: r[band] for t, r in params.ring_other.items()}}
        self.curves = {t: Curve(params.ring_volts, rows[t]) for t in self.temps}
        self.here = self.curves[params.temp]
        self.start, self.end, self.cycles, self.extra = start, end, cycles, extra
        self.begin = None

    def __call__(self, h):
        fraction = 0.0 if self.begin is None else min((h.cycle - self.begin) / self.cycles, 1.0)
        temp = self.start + (self.end - self.start) * fraction
        volts = h.loop.vctrl
        ratios = [self.curves[t].freq(volts) / self.here.freq(volts) for t in self.temps]
        return self.extra * float(np.interp(temp, self.temps, ratios))


def ramp_cycles(h, band, taus):
    """reference cycles for a span of centring time constants"""
    tau = centring_tau(h.params, band)
    return round(taus * tau * h.params.f_ref), tau


def watch(h):
    """cycles that lose lock, leave the window or drop cen_en from here on"""
    seen = dict(drops=[], outside=[], cen_low=[])
    h.hooks.append(lambda h, r: seen["drops"].append(r["cycle"]) if not r["lock"] else None)
    h.hooks.append(lambda h, r: seen["outside"].append(r["cycle"]) if r["lo"] or r["hi"] else None)
    h.hooks.append(lambda h, r: seen["cen_low"].append(r["cycle"]) if not r["cen_en"] else None)
    return seen


def held(seen, what):
    for name, text in (("drops", "lock dropped"), ("outside", "vctrl left the window"),
                       ("cen_low", "cen_en low")):
        check(not seen[name], f"{what}: {text} at cycles {seen[name][:3]} ({len(seen[name])} cycles)")


async def drift(tb, figures, start, end):
    params = parameters()
    check(len(params.ring_other) >= 2, "ring curves at the temperature ends are missing from the parameters")
    m = 16
    start, end = (min(params.ring_other), max(params.ring_other))[::1 if start == "cold" else -1]
    mids = counts(params, m, params.vpre_mid)

    # worst-placed lock point: the target at a switch point, on the side the drift pushes, at the
    # pair of bands whose curves take it furthest from vpre_mid at the far end without centring
    placements = []
    for band in range(7):
        if not all(params.ring_other[t][b] for t in (start, end) for b in (band, band + 1)):
            continue
        at = {t: [Curve(params.ring_volts, params.ring_other[t][b]).freq(params.vpre_mid)
                  / Curve(params.ring_volts, params.ring_freq[b]).freq(params.vpre_mid) for b in (band, band + 1)]
              for t in (start, end)}
        slower = at[end][0] < at[start][0]
        low, high = mids[band] * at[start][0], mids[band + 1] * at[start][1]
        chosen = band if slower else band + 1
        extra = (2 * WINDOW + (2.5 if slower else -2.5)) / (low + high)
        scale = Drift(params, chosen, start, end, 1, extra)
        target = 2 * m * params.f_ref / extra
        placements.append((scale.curves[end].solve(target), scale.curves[start].solve(target), chosen, scale))
    check(placements, "no pair of bands has curves at both temperature ends")
    volts_end, volts_start, chosen, scale = max(placements, key=lambda p: abs(p[0] - params.vpre_mid))
    figures.update(band=chosen, start_c=start, end_c=end, vctrl_start=round(volts_start, 3),
                   vctrl_end_uncentred=round(volts_end, 3))

    h = Harness(tb, params, m)
    h.scale = scale
    scale.cycles, tau = ramp_cycles(h, chosen, RAMP_TAUS)
    figures.update(tau_us=round(tau * 1e6, 2), ramp_us=round(scale.cycles / params.f_ref * 1e6, 1))
    await h.start()
    row = await h.until(lambda r: r["lock"], lock_cycles(h), "lock")
    check(row["b"] == chosen, f"locked on band {row['b']}, the worst-placed point is on {chosen}")
    await h.until(lambda r: r["ready"], READY_LIMIT, "ready")
    figures["vctrl_at_ready"] = round(h.row["vctrl"], 3)

    # ramp, then hold at the far end while the centring settles
    scale.begin = h.cycle
    seen = watch(h)
    hold, _ = ramp_cycles(h, chosen, HOLD_TAUS)
    furthest = []
    h.hooks.append(lambda h, r: furthest.append(abs(r["vctrl"] - params.vpre_mid)))
    await h.cycles(scale.cycles + hold)
    figures.update(vctrl_worst_off_mid=round(max(furthest), 3), vctrl_final=round(h.row["vctrl"], 4),
                   vcen_final=round(h.row["vcen"], 4), vpre_mid=round(params.vpre_mid, 4),
                   cent_offset_mv=round(h.loop.cent_offset * 1e3, 2))
    held(seen, "ramp")

    # the integrator centres vctrl on vpre_mid plus its own offset
    off = h.row["vctrl"] - params.vpre_mid - h.loop.cent_offset
    check(abs(off) <= NEAR_MID, f"vctrl {off * 1e3:+.1f} mV from its centring point after {HOLD_TAUS} time "
          f"constants at the far end")


@case
async def drift_cold_to_hot(tb, figures):
    await drift(tb, figures, "cold", "hot")


@case
async def drift_hot_to_cold(tb, figures):
    await drift(tb, figures, "hot", "cold")


def slew_limit(params):
    """the most vcen can move in one reference cycle: the integrator's gm into C with the whole supply
    across its input"""
    return params.cent["gm"] / params.cent["c"] * params.vdd / params.f_ref


@case
async def modes_after_drift(tb, figures):
    """lock at -40 C, ramp to 125 C, then TRACK, BYPASS, HOLD and TRACK by register writes while the
    centring is still moving vcen"""
    params = parameters()
    check(len(params.ring_other) >= 2, "ring curves at the temperature ends are missing from the parameters")
    m = 16
    cold, hot = min(params.ring_other), max(params.ring_other)
    mids = counts(params, m, params.vpre_mid)
    measured = [b for b in range(8) if params.ring_other[cold][b] and params.ring_other[hot][b]]
    at_cold = {b: mids[b] * Curve(params.ring_volts, params.ring_other[cold][b]).freq(params.vpre_mid)
               / Curve(params.ring_volts, params.ring_freq[b]).freq(params.vpre_mid) for b in measured}
    band = min(measured, key=lambda b: abs(at_cold[b] - WINDOW))
    scale = Drift(params, band, cold, hot, 1, 1.0)
    h = Harness(tb, params, m)
    h.scale = scale
    scale.cycles, tau = ramp_cycles(h, band, RAMP_TAUS)
    figures.update(tau_us=round(tau * 1e6, 2), ramp_us=round(scale.cycles / params.f_ref * 1e6, 1))
    await h.start()
    status = await h.read(STATUS)
    check(not status >> 7 & 1, f"status {status:#x}: cen_en before lock")
    row = await h.until(lambda r: r["lock"], lock_cycles(h), "lock")
    figures["band"] = row["b"]
    await h.until(lambda r: r["ready"], READY_LIMIT, "ready")

    limit = slew_limit(params)
    steps = []
    h.hooks.append(lambda h, r: steps.append(abs(r["vcen"] - h.previous["vcen"])))
    seen = watch(h)
    scale.begin = h.cycle
    await h.cycles(scale.cycles)
    figures["vcen_at_hot"] = round(h.row["vcen"], 4)
    check(abs(h.row["vcen"] - params.vpre_mid) > 4 * limit, f"vcen {h.row['vcen']:.4f} V still at vpre_mid after the "
          f"ramp, so a reset of it would not show")

    # every mode in turn, each long enough for its codes to settle
    codes = {}
    for mode, name in ((TRACK, "track"), (BYPASS, "bypass"), (HOLD, "hold"), (TRACK, "track_again")):
        await h.write(CONTROL, mode | 1 << 4)
        await h.cycles(4)
        check(h.row["mode_applied"] == mode, f"mode {name} not applied")
        codes[name] = h.row["di"]
        await h.cycles(TRACK_CYCLES // 2)
        figures[f"vcen_{name}"] = round(h.row["vcen"], 4)
    check(codes["bypass"] == 8, f"bypass drives code {codes['bypass']}")
    status = await h.read(STATUS)
    figures.update(vcen_step_max_mv=round(max(steps) * 1e3, 4), vcen_step_limit_mv=round(limit * 1e3, 4))
    check(status >> 7 & 1 and status & 1, f"status {status:#x}: lock and cen_en expected")
    check(max(steps) <= limit, f"vcen stepped {max(steps) * 1e3:.2f} mV in one cycle, over {limit * 1e3:.3f} mV")
    held(seen, "modes after the ramp")


@case
async def relock_from_reach_end(tb, figures):
    """the ring slows past the centring's reach: vcen rests at the top of its swing with vctrl still in
    the window, then vctrl leaves it; the search must wait for vcen to return and choose the band for
    the new speed"""
    params = parameters()
    m = 15
    h = Harness(tb, params, m)
    row = await locked_start(h, figures)
    await h.until(lambda r: r["ready"], READY_LIMIT, "ready")
    band = row["b"]
    top = params.cent["swing_hi"]
    cent = Curve(params.cent_volts, params.cent_row(band))
    ring = Curve(params.ring_volts, params.ring_freq[band])
    reach = float(cent.freq(top) - cent.freq(params.vpre_mid))
    target = 2 * m * params.f_ref
    beyond = target / (float(ring.freq(params.vpre_mid + PAST_REACH)) + reach)
    end = 0.95 * target / (float(ring.freq(params.vpre_hi)) + reach)
    cycles, tau = ramp_cycles(h, band, RAMP_TAUS)
    figures.update(tau_us=round(tau * 1e6, 2), scale_beyond=round(beyond, 4), scale_end=round(end, 4),
                   reach_pct=round(100 * reach / target, 1))
    ramp = dict(begin=h.cycle, cycles=cycles, start=1.0, end=beyond)

    def scale(h):
        done = min((h.cycle - ramp["begin"]) / ramp["cycles"], 1.0)
        return ramp["start"] + (ramp["end"] - ramp["start"]) * done

    h.scale = scale

    # just past the reach: vcen goes to the top of its swing and stays there in lock
    seen = watch(h)
    await h.until(lambda r: r["vcen"] >= top - 1e-3, cycles + 2 * ramp_cycles(h, band, HOLD_TAUS)[0],
                  "vcen at the top of its swing")
    await h.cycles(60)
    figures.update(top_us=round((h.cycle - ramp["begin"]) / params.f_ref * 1e6, 2),
                   vctrl_at_top=round(h.row["vctrl"], 4))
    held(seen, "vcen at the top of its swing")

    # further on, vctrl leaves the window and lock is lost
    ramp.update(begin=h.cycle, cycles=ramp_cycles(h, band, 1)[0], start=beyond, end=end)
    await h.until(lambda r: not r["cen_en"], 3 * ramp["cycles"], "loss of lock")
    fall = h.cen_falls[-1]
    figures["vcen_at_loss"] = round(h.previous["vcen"], 4)
    check(h.previous["vcen"] >= top - 1e-3, f"vcen {h.previous['vcen']:.4f} V off the top of its swing at the loss")
    row = await h.until(lambda r: r["window"], 3 * lock_cycles(h), "band window after the loss")
    figures["wait_cycles"] = row["cycle"] - fall
    check(row["cycle"] - fall >= CEN_WAIT, f"band window {row['cycle'] - fall} cycles after cen_en fell")
    check(abs(row["vcen"] - params.vpre_mid) <= 0.005, f"vcen {row['vcen']:.4f} V at the first band window")
    row = await h.until(lambda r: r["lock"], 3 * lock_cycles(h), "relock")
    figures.update(relock_us=round((row["cycle"] - fall) / params.f_ref * 1e6, 3), band=row["b"], first_band=band)
    expected = nearest_bands(params, m, end)
    check(row["b"] in expected, f"relocked on band {row['b']}, nearest at vpre_mid: {expected}")
    await h.until(lambda r: r["ready"], READY_LIMIT, "ready")
    await h.during(60, lambda r: r["lock"] and r["cen_en"] and not r["lo"] and not r["hi"], "lock in the window")


@cocotb.test(timeout_time=100, timeout_unit="us")
async def lock_time(tb):
    """normal start at the parameters and M given by the caller, reset release to the lock flag; the
    quadrature figures are not needed before lock, so the comparator is left out"""
    figures = {}
    try:
        params = parameters()
        m = int(os.environ["QC_M"])
        h = Harness(tb, params, m, quadrature=False)
        trace = LockTrace()
        if os.environ.get("QC_TRACE"):
            h.hooks.append(trace)
        await h.start()
        row = await h.until(lambda r: r["lock"] or r["cal_error"], 2 * lock_cycles(h), "lock")
        check(not row["cal_error"], "cal_error")
        figures.update(lock_time_s=h.lock_time_s(), band=row["b"], code=row["icp"])
        if trace.rows:
            trace.write(os.environ["QC_TRACE"], STATES)
    except Exception as error:
        record("lock_time", False, figures, f"{type(error).__name__}: {error}")
        raise
    record("lock_time", True, figures)
