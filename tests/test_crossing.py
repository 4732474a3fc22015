import pytest

from qclk import bench, spice
from qclk.spice import SimError

SLOW_COLD = "temp=-40,vdd=0.665,rscale=0.8,cscale=0.8"


@pytest.fixture(autouse=True)
def outside_signoff(monkeypatch):
    # set before deleting, so that the value bench.main writes is undone too
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "QCLK_AT"):
        monkeypatch.setenv(name, "")
        monkeypatch.delenv(name)


def lines(text):
    return set(text.splitlines())


def test_header_at_crossing(monkeypatch):
    monkeypatch.setenv("QCLK_AT", SLOW_COLD)
    head = lines(spice.header("ss_hot"))
    assert {".temp -40.0", ".param vdd=0.665", ".param rscale=0.8", ".param cscale=0.8"} <= head
    assert ".temp 125" not in head and ".param rscale=1.2" not in head
    assert any(line.endswith("7nm_SS.pm") for line in head)


def test_header_keeps_the_rest_of_the_corner(monkeypatch):
    monkeypatch.setenv("QCLK_AT", "temp=125, vdd=0.665")
    head = lines(spice.header("ff_cold"))
    assert {".temp 125.0", ".param vdd=0.665", ".param rscale=0.8", ".param cscale=0.8"} <= head
    assert any(line.endswith("7nm_FF.pm") for line in head)


def test_header_without_crossing():
    head = lines(spice.header("ss_hot"))
    assert {".temp 125", ".param vdd=0.665", ".param rscale=1.2", ".param cscale=1.2"} <= head


def test_bench_values_stand_over_crossing(monkeypatch):
    monkeypatch.setenv("QCLK_AT", SLOW_COLD)
    head = lines(spice.header("ss_hot", temp=125, rscale=1.0))
    assert {".temp 125", ".param vdd=0.665", ".param rscale=1.0", ".param cscale=0.8"} <= head


def test_corners_moved(monkeypatch):
    monkeypatch.setenv("QCLK_AT", "vdd=0.665,rscale=1.2")
    c = spice.corners()["ff_cold"]
    assert c["vdd"] == 0.665 and c["temp"] == -40 and c["params"]["rscale"] == 1.2
    assert c["params"]["cscale"] == 0.8 and c["process"] == "ff"
    assert spice.limit_corners()["ff_cold"]["vdd"] == 0.735


def test_wire_load_doubled(monkeypatch):
    monkeypatch.setenv("QCLK_AT", "cwire=0.3e-15")
    assert ".param cwire=3e-16" in lines(spice.header("tt"))


@pytest.mark.parametrize("text", [
    "temp", "temp=", "temp=cold", "tmp=-40", "temp=-40,temp=25", "temp=-40,", ",temp=-40",
    "temp=-40;vdd=0.665", "vdd=0.6", "vdd=6.65", "temp=150", "temp=-41", "rscale=1.3", "cscale=0.7",
    "temp=nan", "vdd=inf", "cwire=0.4e-15", "process=ss", "temp==-40",
])
def test_garbled_crossing_fails(monkeypatch, text):
    monkeypatch.setenv("QCLK_AT", text)
    with pytest.raises(SimError):
        spice.header("ss_hot")
    with pytest.raises(SimError):
        spice.corners()


def test_crossing_refused_under_signoff(monkeypatch, tmp_path):
    given = tmp_path / "header.sp"
    given.write_text("* signoff\n.temp 125\n.param vdd=0.665\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(given))
    assert ".temp 125" in spice.header("ss_hot")
    monkeypatch.setenv("QCLK_AT", "temp=-40")
    with pytest.raises(SimError):
        spice.header("ss_hot")
    with pytest.raises(SimError):
        spice.corners()


def test_crossing_has_its_own_folder(monkeypatch):
    plain = bench.folder("pfd", "ss_hot", "tnom")
    monkeypatch.setenv("QCLK_AT", SLOW_COLD)
    moved = bench.folder("pfd", "ss_hot", "tnom")
    assert moved != plain and moved.parent.name == "ss_hot+temp-40_vdd0.665_rscale0.8_cscale0.8"
    monkeypatch.setenv("QCLK_AT", "rscale=0.8,cscale=0.8")
    assert bench.folder("pfd", "ss_hot", "tnom") != moved


def test_main_refuses_garbled_at(monkeypatch):
    with pytest.raises(SimError):
        bench.main(["nobench", "--corner", "ss_hot", "--at", "temp=cold"])


def test_main_sets_crossing(monkeypatch, capsys):
    assert bench.main(["nobench", "--corner", "ss_hot", "--at", "temp=-40"]) == 2
    assert "ss_hot at temp -40 c, vdd 0.665 v" in capsys.readouterr().out
