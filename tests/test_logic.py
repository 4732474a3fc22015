import importlib.util
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "logic")]

from expect import CaseError, centring_tau, counts, nearest_bands, thermometer  # noqa: E402
from model.params import ParamError  # noqa: E402


def module(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


logic = module("logic")
reset = module("reset")

VOLTS = [0.05, 0.15, 0.25, 0.325, 0.4, 0.5, 0.6]


def params(ratio=1.12):
    """band 3 at exactly 8 GHz at vpre_mid, bands ratio apart, relative gain 1.1 /V"""
    freq = [[8e9 * ratio ** (b - 3) * math.exp(1.1 * (v - 0.325)) for v in VOLTS] for b in range(8)]
    return SimpleNamespace(f_ref=250e6, vpre_mid=0.325, ring_volts=VOLTS, ring_freq=freq)


# thermometer codes

def test_thermometer_counts():
    assert thermometer(0, "ti") == 0
    assert thermometer(0b111, "ti") == 3
    assert thermometer(0x7FFF, "ti") == 15


@pytest.mark.parametrize("bits", [0b101, 0b110, 1 << 15, -1, True, "7"])
def test_thermometer_rejects(bits):
    with pytest.raises(CaseError):
        thermometer(bits, "ti")


# expected band

def test_counts_at_the_target():
    found = counts(params(), 16, 0.325)
    assert found[3] == pytest.approx(64.0, rel=1e-6)
    assert found[4] == pytest.approx(64.0 * 1.12, rel=1e-6)
    assert counts(params(), 13, 0.325)[3] == pytest.approx(64.0 * 16 / 13, rel=1e-6)


def test_nearest_band_either_side():
    # target 5 % above band 3's count: band 3 is nearer (3.2 counts) than band 4 (4.4 counts)
    assert nearest_bands(params(), 16, scale=1 / 1.05, slack=0.5) == [3]
    # target 7 % above: band 4 is nearer (1.3 counts) than band 3 (4.2 counts)
    assert nearest_bands(params(), 16, scale=1 / 1.07, slack=0.5) == [4]


def test_nearest_band_slack_keeps_both_at_a_switch_point():
    switch = 2 / (1 + 1.12)
    assert nearest_bands(params(), 16, scale=switch, slack=0.5) == [3, 4]


# centring time constant

def centred(ratio):
    """params() with a centring path whose gain is ratio times the ring's own at vpre_mid"""
    found = params()
    found.vpre_mid = 0.325
    found.cent = dict(gm=2e-6, c=10e-12)
    found.cent_gain = lambda band: ratio * 1.1 * 8e9 * 1.12 ** (band - 3)
    return found


def test_centring_tau_known_answer():
    # C / (gm 0.4) for a gain 0.4 of the ring's, the same in every band
    assert centring_tau(centred(0.4), 3) == pytest.approx(12.5e-6, rel=0.01)
    assert centring_tau(centred(0.4), 6) == pytest.approx(12.5e-6, rel=0.01)
    assert centring_tau(centred(0.8), 3) == pytest.approx(6.25e-6, rel=0.01)


def test_centring_tau_refuses_missing_or_wrong_sign():
    missing = params()
    missing.cent, missing.corner = None, "tt"
    with pytest.raises(ParamError):
        centring_tau(missing, 3)
    with pytest.raises(CaseError):
        centring_tau(centred(-0.4), 3)


# bench results

def test_outcome_sorts_pass_fail_crash():
    names = ["passes", "misses", "breaks", "silent", "recorded_pass_failed_run", "absent"]
    found = logic.outcome(names, CASES / "logic_results.xml", CASES / "logic_cases.jsonl")
    assert found["passes"] == (True, {"lock_time_us": 2.236, "band": 4}, "")
    assert found["misses"][0] is False
    assert found["breaks"][0] is None
    assert found["silent"][0] is None
    assert found["recorded_pass_failed_run"][0] is False
    assert found["absent"] == (None, {}, "did not run")


def test_outcome_garbled_records_fail():
    with pytest.raises(logic.BenchError):
        logic.outcome(["passes"], CASES / "logic_results.xml", CASES / "logic_cases_garbled.jsonl")


def test_outcome_missing_results_fail():
    with pytest.raises(logic.BenchError):
        logic.outcome(["passes"], CASES / "no_such_results.xml", CASES / "logic_cases.jsonl")


def test_outcome_without_records_is_no_pass():
    found = logic.outcome(["passes"], CASES / "logic_results.xml", CASES / "no_such_cases.jsonl")
    assert found["passes"][0] is None


# reset test

def test_ports_in_order():
    found = reset.ports(CASES / "logic_ports.sv")
    assert found == [("input", "", "refclk"), ("input", "", "rst_n"), ("input", "[7:0]", "paddr"),
                     ("output", "[31:0]", "prdata"), ("output", "", "pd"), ("output", "[15:1]", "ti")]
    text = reset.testbench(found)
    for name in ("prdata", "pd", "ti"):
        assert f"if (^{name} === 1'bx)" in text
    assert "logic rst_n;" in text


def test_ports_garbled_line_fails():
    with pytest.raises(reset.ResetError):
        reset.ports(CASES / "logic_ports_garbled.sv")


def test_unknown_outputs_counted_once_each():
    found = reset.ports(CASES / "logic_ports.sv")
    log = (CASES / "logic_reset.log").read_text().replace("swap", "pd").replace(" b ", " ti ")
    unknown = reset.unknown_outputs(log, found)
    assert unknown == {"pd": ["in_reset", "at_release"], "ti": ["in_reset"]}


def test_unknown_outputs_cut_log_fails():
    found = reset.ports(CASES / "logic_ports.sv")
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs((CASES / "logic_reset_cut.log").read_text(), found)


def test_unknown_outputs_foreign_name_fails():
    found = reset.ports(CASES / "logic_ports.sv")
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs((CASES / "logic_reset.log").read_text(), found)


def test_unknown_outputs_none():
    found = reset.ports(CASES / "logic_ports.sv")
    assert reset.unknown_outputs("reset test done\n", found) == {}
