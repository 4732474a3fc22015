import re

import numpy as np

from qclk import bench, measure, ring, spice

F_REF = 250e6
N = 32
M_CODE = 3
CODES = (8, 7)
CROSSOVER = 10e6
LEVEL_FRACTION = 0.5
CYCLES = 10
# the dividers leave reset here, after the ring and its duty loop have settled
RELEASE = 3e-9
BENCHES = spice.ROOT / "benches"


def filter_values():
    """r1, c1 and c2 of qc_lpf at unit scale, read from its netlist"""
    text = (spice.ROOT / "spice" / "qc_lpf.sp").read_text()
    scale = {"k": 1e3, "p": 1e-12, "f": 1e-15, "n": 1e-9}
    values = {}
    for name in ("R1", "C1", "C2"):
        m = re.search(rf"(?m)^{name} \S+ \S+ \{{([\d.]+)([kpfn])\*[rc]scale\}}", text)
        if not m:
            raise ValueError(f"qc_lpf has no {name} of the form {{value*scale}}")
        values[name] = float(m.group(1)) * scale[m.group(2)]
    return values["R1"], values["C1"], values["C2"]


R1, C1, C2 = filter_values()
# pump current per unit of code at rscale 1: icp.r1 = 0.525 v at code 8 with r1 = 6 kohm (cp bench, tt)
UNIT_CURRENT = 0.525 / 6e3 / 14


def pump_current(code):
    """nominal pump current of a code, amperes, as the logic's table assumes"""
    return UNIT_CURRENT * (6 + code)


def pump_code(gain):
    """code whose nominal current gives the crossover for this relative gain"""
    wanted = 2 * np.pi * CROSSOVER / (F_REF * gain * R1)
    return int(np.argmin([abs(np.log(pump_current(c) / wanted)) for c in range(16)]))


def edges_of(data, name, vdd):
    return measure.edges(data["time"], data[name], LEVEL_FRACTION * vdd, "rise")


def preset(corner, folder, n=N):
    """band nearest the target at mid control voltage, then vctrl and gain in it, as the logic sets them"""
    target = n * F_REF
    table, cpu = ring.points(corner, folder / "bands", range(8), [325], tag="bands")
    band = min(range(8), key=lambda b: abs(np.log(table[(b, 325)] / target)))
    sides = [230, 420]
    curve, cpu2 = ring.points(corner, folder / "curve", [band], sides, tag="curve")
    curve[(band, 325)] = table[(band, 325)]
    millivolts = sorted(sides + [325])
    coefficients = ring.fit([mv / 1e3 for mv in millivolts], [curve[(band, mv)] for mv in millivolts])
    vlock, gain = ring.solve(coefficients, target)
    return dict(band=band, vlock=vlock, gain=gain, code=pump_code(gain), fit=coefficients, cpu=cpu + cpu2)


def transistor_deck(p, vc0, tstop, tref, rises=None):
    """the whole ip deck; rises, if given, are the reference's rising edges in place of its pulse train"""
    text = bench.set_params((BENCHES / "loop.sp").read_text(), tstop=f"{tstop:.6g}", tref=f"{tref:.6g}", trel=f"{RELEASE:.6g}",
                            band=p["band"], code=p["code"], mcode=M_CODE, di=CODES[0], dq=CODES[1], vc0=vc0)
    if rises is not None:
        text = bench.set_source(text, "vrefs", reference_pwl(rises))
    return text


def reference_pwl(rises, edge=20e-12, vdd="{vdd}"):
    """a reference with 50 % duty and the given rising edges, as a piecewise-linear source"""
    half = 0.5 / F_REF
    points = ["0 0"]
    for t in rises:
        t0 = t - edge / 2
        points += [f"{t0:.6e} 0", f"{t0 + edge:.6e} {vdd}", f"{t0 + half:.6e} {vdd}", f"{t0 + half + edge:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"
