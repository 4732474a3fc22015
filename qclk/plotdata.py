import csv
import math
from pathlib import Path

import numpy as np

# files the benches leave in their own run folders for the datasheet's plots
TUNING = "tuning.csv"
NOISE = "noise.csv"
TRIM = "trim.csv"
BOLTZMANN = 1.380649e-23


def lock_name(m):
    return f"lock_m{m}.csv"


def write(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(header)
        for row in rows:
            if len(row) != len(header):
                raise ValueError(f"{path.name}: row of {len(row)} values under {len(header)} columns")
            writer.writerow([f"{v:.6g}" if isinstance(v, float) else v for v in row])


# tuning curves

def write_tuning(folder, params):
    """every band's ring curve at the corner's temperature, and the bands measured at the ends"""
    tables = {params.temp: params.ring_freq, **params.ring_other}
    rows = []
    for temp in sorted(tables):
        for band, freqs in enumerate(tables[temp]):
            for volts, freq in zip(params.ring_volts, freqs or []):
                rows.append((float(temp), band, float(volts), float(freq)))
    write(Path(folder) / TUNING, ["temp_c", "band", "vctrl_v", "ring_hz"], rows)


# lock transient, one row a reference cycle from the logic's harness

class LockTrace:
    def __init__(self):
        self.rows = []

    def __call__(self, h, row):
        if h.release_ps is None:
            return
        loop = h.loop
        ring = 0.0 if row["pd"] else float(loop.curves[row["b"]].freq(row["vctrl"])) * row["freq_scale"]
        self.rows.append(((row["t_ps"] - h.release_ps) * 1e-6, row["state"], row["b"], row["icp"], row["presel"],
                          float(row["vctrl"]), float(row["vcen"]), ring, 2.0 * h.m * h.params.f_ref, row["lock"]))

    def write(self, path, states):
        rows = [(t, states[s], *rest) for t, s, *rest in self.rows]
        write(path, ["t_us", "state", "band", "code", "presel", "vctrl_v", "vcen_v", "ring_hz", "target_hz", "lock"],
              rows)


# phase noise by source at the worst case of the jitter table

def noise_densities(f, loop, ring_white, ring_flicker, pump_white, pump_flicker, pump_off, bias_white, bias_flicker,
                    duty, icp, f_ref, r1, c1, c2, gain, temp_c, cent_white, cent_flicker, cent_gain, cent_rate, freq):
    """one-sided time-jitter densities (s^2/Hz) by source, as model.linear integrates them; the pump's own
    part is its whole density less the bias share"""
    s = 2j * math.pi * f
    high = np.abs(1 / (1 + loop)) ** 2
    low = np.abs(loop / (1 + loop)) ** 2
    refer = low / (icp * f_ref) ** 2
    ring = (ring_white / (2 * math.pi**2 * f**2) + ring_flicker / f**3) * high
    pump = (duty * (pump_white - bias_white) + duty**2 * (pump_flicker - bias_flicker) / f + pump_off) * refer
    bias = (duty * bias_white + duty**2 * bias_flicker / f) * refer
    to_vctrl = np.abs(c1 / (c1 + c2 + s * r1 * c1 * c2)) ** 2
    resistor = 4 * BOLTZMANN * (temp_c + 273.15) * r1 * to_vctrl * (gain / (2 * math.pi * f)) ** 2 * high
    cent = (cent_white + cent_flicker / f) * np.abs(cent_gain * cent_rate / (freq * s**2 * (1 + loop))) ** 2
    return dict(ring=ring, pump=pump, bias=bias, r1=resistor, cent=cent)


def write_noise(folder, params, rings, tables, worst, f_ref):
    """the densities of the worst row of benches/model.py jitter(), with no simulation of their own"""
    from model import linear

    n, kr, kc = worst["n"], worst["kr"], worst["kc"]
    ring = rings[n]
    code, band = ring["cal"]["code"], ring["cal"]["band"]
    share = params.icp[code] / params.icp[8]
    noise, cent = params.noise, params.cent
    vcen_gain = params.cent_gain(band)
    ugf = tables.rate(params.temp) * vcen_gain / (ring["gain"] * n * f_ref)
    icp = params.icp[code] * params.extra["spread"][kr]
    r1, c1, c2 = params.r1 * kr, params.c1 * kc, params.c2 * kc
    f = linear.noise_grid()
    loop = linear.open_loop(f, icp, r1, c1, c2, ring["gain"], f_ref, ugf)
    parts = noise_densities(f, loop, ring["ring_white"], ring["ring_flicker"], share * noise["pump_white"],
                            share * noise["pump_flicker"], noise["pump_off_white"], share * noise["bias_white"],
                            share * noise["bias_flicker"], params.t_reset * f_ref, icp, f_ref, r1, c1, c2,
                            ring["gain"], params.temp, cent["noise_white"], cent["noise_flicker"], vcen_gain,
                            cent["gm"] / cent["c"], n * f_ref)
    names = ["ring", "pump", "bias", "r1", "cent"]
    rows = [(float(f[k]), *(float(parts[name][k]) for name in names)) for k in range(f.size)]
    write(Path(folder) / NOISE, ["f_hz"] + [f"{name}_s2hz" for name in names], rows)


# quadrature trim, one row a comparator decision

class TrimSteps:
    """wraps a decide(code, swap, az, os) and keeps every decision the sequence asks for, in order"""

    def __init__(self, decide):
        self.decide = decide
        self.steps = []

    def __call__(self, code, swap, az, os):
        dec = self.decide(code, swap, az, os)
        self.steps.append((code, swap, az, os, dec))
        return dec

    def write(self, path, spacing):
        """spacing holds the i-to-q spacing error (deg) of every code settled on transistors"""
        rows = []
        for number, (code, swap, az, os, dec) in enumerate(self.steps, 1):
            measured = spacing.get(code, {})
            rows.append((number, code, swap, az, os, dec, measured.get("rise", ""), measured.get("fall", "")))
        write(path, ["decision", "code", "swap", "az", "os", "dec", "error_rise_deg", "error_fall_deg"], rows)
