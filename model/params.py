import math
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

BANDS = 8


class ParamError(ValueError):
    pass


# name: (low, high, unit); every figure must lie inside its range
RANGES = {
    "f_ref": (1e6, 1e10, "Hz"),
    "vdd": (0.5, 1.0, "V"),
    "temp": (-55.0, 150.0, "C"),
    "rscale": (0.5, 2.0, ""),
    "cscale": (0.5, 2.0, ""),
    "r1": (100.0, 1e6, "ohm"),
    "c1": (1e-15, 1e-9, "F"),
    "c2": (1e-16, 1e-9, "F"),
    "i_unit": (1e-8, 1e-3, "A"),
    "mismatch": (-0.5, 0.5, ""),
    "leakage": (-1e-6, 1e-6, "A"),
    "r_preset": (1.0, 1e7, "ohm"),
    "t_reset": (0.0, 1e-9, "s"),
    "t_div": (0.0, 2e-9, "s"),
    "vpre_lo": (0.0, 1.0, "V"),
    "vpre_mid": (0.0, 1.0, "V"),
    "vpre_hi": (0.0, 1.0, "V"),
}

QUAD_RANGES = {
    "step_deg_m13": (0.05, 10.0, "deg"),
    "step_deg_m16": (0.05, 10.0, "deg"),
    "det_gain": (1e-4, 1.0, "V/deg"),
    "det_offset_deg": (-45.0, 45.0, "deg"),
    "os_step": (1e-5, 0.1, "V"),
    "untrimmed_deg": (-45.0, 45.0, "deg"),
    "comp_offset_sigma": (0.0, 0.2, "V"),
}

NOISE_RANGES = {
    "ring_white": (0.0, 1e-12, "s^2/s"),
    "ring_flicker": (0.0, 1e-12, "s^2"),
    "pump_white": (0.0, 1e-18, "A^2/Hz"),
    "pump_flicker": (0.0, 1e-15, "A^2"),
    "pump_off_white": (0.0, 1e-18, "A^2/Hz"),
    "bias_white": (0.0, 1e-18, "A^2/Hz"),
    "bias_flicker": (0.0, 1e-15, "A^2"),
    "supply_gain": (-100.0, 100.0, "1/V"),
    "noise_band": (0, BANDS - 1, ""),
    "noise_vctrl": (0.0, 1.0, "V"),
}

CENT_RANGES = {
    "gm": (1e-10, 1e-4, "S"),
    "c": (1e-14, 1e-9, "F"),
    "offset": (-0.2, 0.2, "V"),
    "offset_sigma": (0.0, 0.2, "V"),
    "noise_white": (0.0, 1e-10, "V^2/Hz"),
    "noise_flicker": (0.0, 1e-6, "V^2"),
    "swing_lo": (0.0, 1.0, "V"),
    "swing_hi": (0.0, 1.0, "V"),
}


@dataclass
class Params:
    corner: str
    run: str
    source: str
    f_ref: float
    vdd: float
    temp: float
    rscale: float
    cscale: float
    r1: float
    c1: float
    c2: float
    i_unit: float
    mismatch: float
    leakage: float
    r_preset: float
    t_reset: float
    t_div: float
    vpre_lo: float
    vpre_mid: float
    vpre_hi: float
    icp: list
    ring_volts: list
    ring_freq: list
    ring_other: dict = field(default_factory=dict)
    quad: dict | None = None
    noise: dict | None = None
    cent: dict | None = None
    cent_volts: list = field(default_factory=list)
    cent_freq: list = field(default_factory=list)
    cent_other: dict = field(default_factory=dict)

    def preset_volts(self, name):
        return {"lo": self.vpre_lo, "mid": self.vpre_mid, "hi": self.vpre_hi}[name]

    def pump_current(self, code):
        """measured pump current of a code; close to i_unit (6 + code)"""
        return self.icp[code]

    def measured_bands(self):
        return [band for band, row in enumerate(self.ring_freq) if row]

    def cent_row(self, band, temp=None):
        """ring frequency over vcen at vctrl = vpre_mid, at the corner's temperature or a measured end"""
        if self.cent is None:
            raise ParamError(f"centring figures are missing from the {self.corner} parameters")
        rows = self.cent_freq if temp is None or temp == self.temp else self.cent_other.get(float(temp))
        if rows is None or not rows[band]:
            raise ParamError(f"cent_ring band {band} at {self.temp if temp is None else temp:g} C was not measured "
                             f"in the {self.corner} parameters")
        return rows[band]

    def cent_gain(self, band, temp=None):
        """d f / d vcen at vctrl = vcen = vpre_mid, Hz/V"""
        from model.tuning import Curve
        curve = Curve(self.cent_volts, self.cent_row(band, temp))
        return float(curve.freq(self.vpre_mid) * curve.gain(self.vpre_mid))


def _number(table, name, ranges, where):
    if name not in table:
        raise ParamError(f"{where}{name} is missing")
    value = table[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamError(f"{where}{name} is not a number: {value!r}")
    value = float(value)
    low, high, unit = ranges[name]
    if not math.isfinite(value) or not low <= value <= high:
        raise ParamError(f"{where}{name} = {value:g} {unit} is outside {low:g} to {high:g}")
    return value


def _text(table, name):
    value = table.get(name)
    if not isinstance(value, str) or not value.strip():
        raise ParamError(f"{name} is missing or empty")
    return value


def _table(volts, freqs, where):
    if not isinstance(volts, list) or len(volts) < 3:
        raise ParamError(f"{where} volts must list at least 3 control voltages")
    if not isinstance(freqs, list) or len(freqs) != BANDS:
        raise ParamError(f"{where} must hold {BANDS} bands")
    try:
        volts = [float(v) for v in volts]
        rows = [[float(f) for f in row] for row in freqs]
    except (TypeError, ValueError):
        raise ParamError(f"{where} holds a value that is not a number") from None
    if any(not math.isfinite(v) for v in volts) or any(b <= a for a, b in zip(volts, volts[1:])):
        raise ParamError(f"{where} volts are not finite and strictly increasing")
    if volts[0] < 0 or volts[-1] > 1.0:
        raise ParamError(f"{where} volts leave 0 to 1 V")
    if not any(rows):
        raise ParamError(f"{where} holds no measured band")
    for band, row in enumerate(rows):
        # a band left out of the measurement is an empty row
        if not row:
            continue
        if len(row) != len(volts):
            raise ParamError(f"{where} band {band} has {len(row)} points for {len(volts)} voltages")
        if any(not math.isfinite(f) or not 1e8 <= f <= 1e11 for f in row):
            raise ParamError(f"{where} band {band} holds a frequency outside 0.1 to 100 GHz")
        if any(b <= a for a, b in zip(row, row[1:])):
            raise ParamError(f"{where} band {band} does not rise with the control voltage")
    return volts, rows


def _icp(values):
    if not isinstance(values, list) or len(values) != 16:
        raise ParamError("icp must list the pump current of each of the 16 codes")
    try:
        values = [float(v) for v in values]
    except (TypeError, ValueError):
        raise ParamError("icp holds a value that is not a number") from None
    if any(not math.isfinite(v) or not 1e-7 <= v <= 1e-2 for v in values):
        raise ParamError("icp holds a current outside 0.1 uA to 10 mA")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ParamError("icp does not rise with the code")
    return values


def check(params):
    """every figure present and in range, presets ordered; raises ParamError naming the figure"""
    table = {f.name: getattr(params, f.name) for f in fields(params)}
    for name in RANGES:
        _number(table, name, RANGES, "")
    for name in ("corner", "run", "source"):
        _text(table, name)
    if not params.vpre_lo < params.vpre_mid < params.vpre_hi < params.vdd:
        raise ParamError("vpre_lo, vpre_mid, vpre_hi are not ordered below vdd")
    _icp(params.icp)
    _table(params.ring_volts, params.ring_freq, "ring_freq")
    for temp, rows in params.ring_other.items():
        _table(params.ring_volts, rows, f"ring_other.{temp}")
    if params.quad is not None:
        for name in QUAD_RANGES:
            _number(params.quad, name, QUAD_RANGES, "quad.")
    if params.noise is not None:
        for name in NOISE_RANGES:
            _number(params.noise, name, NOISE_RANGES, "noise.")
    if params.cent is not None:
        for name in CENT_RANGES:
            _number(params.cent, name, CENT_RANGES, "cent.")
        if not params.cent["swing_lo"] < params.vpre_mid < params.cent["swing_hi"] <= params.vdd:
            raise ParamError("cent.swing_lo, vpre_mid, cent.swing_hi are not ordered below vdd")
        _table(params.cent_volts, params.cent_freq, "cent_ring")
        for temp, rows in params.cent_other.items():
            _table(params.cent_volts, rows, f"cent_ring_other.{temp}")
    elif params.cent_freq or params.cent_other:
        raise ParamError("cent_ring is given without the cent figures")
    return params


def _by_temperature(data, group, volts):
    """a group of frequency tables on the given voltages, keyed by temperature"""
    tables = {}
    for key, rows in data.get(group, {}).items():
        try:
            temp = float(key)
        except ValueError:
            raise ParamError(f"{group}.{key} is not a temperature") from None
        tables[temp] = _table(volts, rows, f"{group}.{key}")[1]
    return tables


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamError(f"cannot read {path}: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParamError(f"{path} is garbled: {error}") from None

    values = {}
    for name in RANGES:
        values[name] = _number(data, name, RANGES, "")
    for name in ("corner", "run", "source"):
        values[name] = _text(data, name)

    values["icp"] = _icp(data.get("icp"))
    ring = data.get("ring")
    if not isinstance(ring, dict):
        raise ParamError("ring is missing")
    values["ring_volts"], values["ring_freq"] = _table(ring.get("volts"), ring.get("freq"), "ring")
    values["ring_other"] = _by_temperature(data, "ring_other", values["ring_volts"])

    cent_ring = data.get("cent_ring")
    if cent_ring is not None:
        if not isinstance(cent_ring, dict):
            raise ParamError("cent_ring is not a table")
        values["cent_volts"], values["cent_freq"] = _table(cent_ring.get("volts"), cent_ring.get("freq"), "cent_ring")
        values["cent_other"] = _by_temperature(data, "cent_ring_other", values["cent_volts"])
    elif "cent_ring_other" in data:
        raise ParamError("cent_ring_other is given without cent_ring")

    for group, ranges in (("quad", QUAD_RANGES), ("noise", NOISE_RANGES), ("cent", CENT_RANGES)):
        if group in data:
            if not isinstance(data[group], dict):
                raise ParamError(f"{group} is not a table")
            values[group] = {name: _number(data[group], name, ranges, f"{group}.") for name in ranges}
        else:
            values[group] = None
    return check(Params(**values))


def _toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(v) for v in value) + "]"
    return repr(float(value))


def _temperature_lines(group, tables):
    if not tables:
        return []
    lines = ["", f"[{group}]"]
    for temp, rows in sorted(tables.items()):
        lines.append(f'"{temp:g}" = [')
        lines += [f"  {_toml_value(row)}," for row in rows]
        lines.append("]")
    return lines


def dump(params, path, comment=""):
    check(params)
    lines = [f"# {line}" for line in comment.splitlines()]
    for name in ("corner", "run", "source"):
        lines.append(f"{name} = {_toml_value(getattr(params, name))}")
    for name, (low, high, unit) in RANGES.items():
        lines.append(f"{name} = {_toml_value(getattr(params, name))}" + (f"  # {unit}" if unit else ""))
    lines.append(f"icp = {_toml_value(params.icp)}  # A, codes 0 to 15")
    for group, ranges in (("quad", QUAD_RANGES), ("noise", NOISE_RANGES), ("cent", CENT_RANGES)):
        values = getattr(params, group)
        if values is not None:
            lines += ["", f"[{group}]"]
            lines += [f"{name} = {_toml_value(values[name])}" + (f"  # {ranges[name][2]}" if ranges[name][2] else "")
                      for name in ranges]
    lines += ["", "[ring]", f"volts = {_toml_value(params.ring_volts)}", "freq = ["]
    lines += [f"  {_toml_value(row)}," for row in params.ring_freq]
    lines.append("]")
    lines += _temperature_lines("ring_other", params.ring_other)
    if params.cent is not None:
        lines += ["", "[cent_ring]", f"volts = {_toml_value(params.cent_volts)}", "freq = ["]
        lines += [f"  {_toml_value(row)}," for row in params.cent_freq]
        lines.append("]")
        lines += _temperature_lines("cent_ring_other", params.cent_other)
    Path(path).write_text("\n".join(lines) + "\n")
