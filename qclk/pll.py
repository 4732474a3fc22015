import re

import numpy as np

from model import search
from qclk import bench, measure, ring, spice

F_REF = 250e6
N = 32
M_CODE = 3
CODES = (8, 7)
LEVEL_FRACTION = 0.5
CYCLES = 10
# the reference edge that releases the dividers and the pfd, after the ring and its duty loop have settled
RELEASE = 3e-9
# the logic's release flop, kit DFFHQNx1 clock to q at tt into 3 ff (liberty): about 60 ps, 10 of them
# in the bench's driver
T_CQ = 50e-12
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
# the presets as fractions of vdd (qc_bias)
PRESETS = {"lo": 0.214, "mid": 0.464, "hi": 0.714}


def edges_of(data, name, vdd):
    return measure.edges(data["time"], data[name], LEVEL_FRACTION * vdd, "rise")


def preset(corner, folder, n=N):
    """band, pump code and preset as the logic leaves them: its search and code rule on counts from ring and
    dividers at the presets"""
    vdd = spice.corners()[corner]["vdd"]
    millivolts = {name: int(round(1e3 * share * vdd)) for name, share in PRESETS.items()}
    table, cpu = ring.points(corner, folder / "bands", range(8), [millivolts["mid"]], tag="bands")

    def counts_mid(band):
        return search.count(table[(band, millivolts["mid"])], n, F_REF)

    def counts_far(band, far):
        return search.count(table[(band, millivolts[far])], n, F_REF)

    # both presets of the band the search picks: the far one for the pump code, both for the curve
    chosen, _ = search.band_search(counts_mid)
    curve, cpu2 = ring.points(corner, folder / "curve", [chosen], [millivolts["lo"], millivolts["hi"]], tag="curve")
    table.update(curve)
    logic = search.calibrate(counts_mid, counts_far)
    if logic["cal_error"]:
        raise ValueError(f"the band search finds {n * F_REF / 1e9:.2f} GHz out of reach at {corner}")
    band = logic["band"]
    volts = [millivolts[name] / 1e3 for name in ("lo", "mid", "hi")]
    coefficients = ring.fit(volts, [table[(band, int(round(v * 1e3)))] for v in volts])
    vlock, gain = ring.solve(coefficients, n * F_REF)
    return dict(logic, vlock=vlock, gain=gain, vpre_mid=volts[1], fit=coefficients, cpu=cpu + cpu2)


def transistor_deck(p, vc0, tstop, tref, rises=None, tmax=2e-12, release=RELEASE):
    """the whole ip deck, released a clock-to-q after the reference edge at release; rises, if given, are
    the reference's rising edges in place of its pulse train"""
    text = bench.set_params((BENCHES / "loop.sp").read_text(), tstop=f"{tstop:.6g}", tmax=f"{tmax:.6g}",
                            tref=f"{tref:.6g}", trel=f"{release + T_CQ:.6g}", band=p["band"], code=p["code"],
                            mcode=M_CODE, di=CODES[0], dq=CODES[1], vc0=vc0)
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
