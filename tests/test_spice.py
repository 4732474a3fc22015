import numpy as np
import pytest

from qclk import measure, spice
from qclk.spice import SimError, check_log, parse_figures, read_wrdata

# lines as ngspice 45 prints them in batch mode
MEAS_LINE = "tgood               =   1.69811e-09"
MEAS_FAILED = ["Error: measure  tf  when(WHEN) : out of interval",
               " meas tran tf when v(b)=3 rise=1 failed!"]
TAIL = ["Total analysis time (seconds) = 0.00249719", "Total elapsed time (seconds) = 0.007 ",
        "Total DRAM available = 24103.852 MB.", "Maximum ngspice program size =   16.801 MB.",
        "Stack = 0 bytes.", "Library pages =    1.875 MB."]


# figures

def test_figure_parsed():
    assert parse_figures("x = 1.5e-3\n") == {"x": 1.5e-3}


@pytest.mark.parametrize("line, name, value", [
    ("x = 1.5e-3", "x", 1.5e-3),
    ("  duty_I=49.25", "duty_i", 49.25),
    ("spread_ps = -.5 ps", "spread_ps", -0.5),
    ("f.i = +3.5E9", "f.i", 3.5e9),
    (MEAS_LINE, "tgood", 1.69811e-09),
])
def test_figure_forms(line, name, value):
    assert parse_figures(line) == {name: value}


@pytest.mark.parametrize("line", [
    "x = 1.5e-3abc",
    "x = 1.2.3",
    "x = ",
    "x = nan",
    "x == 3",
    "1x = 4",
    "x = 1.5e-3,",
    "v(out) = 0.35",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "tf = ",
    "",
])
def test_garbled_line_not_a_figure(line):
    assert parse_figures(line) == {}


def test_figures_among_other_lines():
    text = "\n".join(["Circuit: probe", "", MEAS_LINE, "lock_ok = 1", "mean_ps = -2.5", "bench done"])
    assert parse_figures(text) == {"tgood": 1.69811e-09, "lock_ok": 1.0, "mean_ps": -2.5}


def test_resource_report_not_figures():
    assert parse_figures("\n".join(TAIL)) == {}


# waveform files

def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_columns(tmp_path):
    path = write(tmp_path / "w.txt", " time v(a) v(b) \n 0 0 0.7 \n 1e-12 0.35 0.7 \n 2e-12 0.7 0 \n")
    columns = read_wrdata(path, ["v(a)", "V(B)"])
    assert columns["time"] == pytest.approx([0, 1e-12, 2e-12])
    assert columns["v(a)"] == pytest.approx([0, 0.35, 0.7])
    assert columns["v(b)"] == pytest.approx([0.7, 0.7, 0])


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(SimError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["", " time v(a) \n", " time v(a) \n 0 0 \n"])
def test_wrdata_empty(tmp_path, text):
    with pytest.raises(SimError):
        read_wrdata(write(tmp_path / "w.txt", text), ["v(a)"])


def test_wrdata_wrong_columns(tmp_path):
    path = write(tmp_path / "w.txt", " time v(a) \n 0 0 \n 1e-12 0.7 \n")
    with pytest.raises(SimError):
        read_wrdata(path, ["v(b)"])


def test_wrdata_header_and_rows_disagree(tmp_path):
    path = write(tmp_path / "w.txt", " time v(a) \n 0 0 0.7 \n 1e-12 0.7 0 \n")
    with pytest.raises(SimError):
        read_wrdata(path, ["v(a)"])


def test_wrdata_without_names(tmp_path):
    path = write(tmp_path / "w.txt", " 0 0 \n 1e-12 0.7 \n 2e-12 0.7 \n")
    with pytest.raises(SimError):
        read_wrdata(path, ["v(a)"])


@pytest.mark.parametrize("text", [" time v(a) \n 0 0 \n 1e-12 x \n", " time v(a) \n 0 0 \n 1e-12 \n 2e-12 0 \n"])
def test_wrdata_garbled_row(tmp_path, text):
    with pytest.raises(SimError):
        read_wrdata(write(tmp_path / "w.txt", text), ["v(a)"])


def test_wrdata_garbled_row_fails(tmp_path):
    path = write(tmp_path / "w.txt", " time v(a) \n 0 0 \n 1e-12 x \n")
    with pytest.raises((SimError, ValueError)):
        read_wrdata(path, ["v(a)"])


# logs

GOOD = "\n".join(["Circuit: probe", "No. of Data Rows : 532", MEAS_LINE, "bench done"] + TAIL)


def test_log_good():
    check_log(GOOD, 0, "run.log")
    assert spice.count_points(GOOD) == 532


def test_log_without_end():
    with pytest.raises(SimError):
        check_log(GOOD.replace("bench done", ""), 0, "run.log")


@pytest.mark.parametrize("line", MEAS_FAILED + [
    "Error on line 12 : v1 a 0 pulse(0 1",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"x1.a\"",
    "Error: &tf: no such variable.",
    "Warning: singular matrix:  check node x1.n3\ntran simulation(s) aborted",
    "Error: unknown subckt: x1 a b qc_nothere",
])
def test_log_error_line(line):
    with pytest.raises(SimError):
        check_log(GOOD.replace(MEAS_LINE, line), 0, "run.log")


@pytest.mark.parametrize("code", [1, -11, 2])
def test_log_nonzero_exit(code):
    with pytest.raises(SimError):
        check_log(GOOD, code, "run.log")


def test_log_recovered_singular_matrix():
    check_log(GOOD.replace(MEAS_LINE, "Warning: singular matrix:  check nodes x1.n3#t and vdd#branch\n"
                           "Note: Dynamic gmin stepping completed\n" + MEAS_LINE), 0, "run.log")


def test_log_figure_named_error():
    check_log(GOOD.replace(MEAS_LINE, "error_ps = 3.2"), 0, "run.log")


# a real run

DECK = """probe
va a 0 pulse(0 0.7 40p 20p 20p 380p 1n)
ra a b 100
rb b 0 100
.control
set wr_singlescale
set wr_vecnames
tran 1p 4.2n
meas tran tcross when v(a)=0.35 rise=2
wrdata wave.txt v(a) v(b)
echo bench done
.endc
.end
"""


def test_run_and_measure(tmp_path):
    figures = spice.run(DECK, tmp_path, "probe", timeout_s=60)
    assert figures["tcross"] == pytest.approx(1.05e-9, abs=0.01e-12)
    assert figures["_points"] > 4000
    columns = read_wrdata(tmp_path / "wave.txt", ["v(a)", "v(b)"])
    assert measure.frequency(columns["time"], columns["v(a)"], 0.35) == pytest.approx(1e9, rel=1e-6)
    assert measure.duty(columns["time"], columns["v(a)"], 0.35) == pytest.approx(40.0, abs=0.01)
    assert measure.duty(columns["time"], columns["v(b)"], 0.175) == pytest.approx(40.0, abs=0.01)


def test_run_failing_deck(tmp_path):
    with pytest.raises(SimError):
        spice.run(DECK.replace("rise=2", "rise=9"), tmp_path, "probe", timeout_s=60)


def test_tagged_takes_only_tagged_numbers():
    log = "supply on 2.1e-08\nsupply off 4e-10\nsupply x = 3\nlevel cap 1.2e-12\nsupply bad x\n"
    assert spice.tagged(log, "supply") == {"on": 2.1e-08, "off": 4e-10}
    assert spice.tagged(log, "level") == {"cap": 1.2e-12}
    assert spice.tagged("", "supply") == {}


@pytest.mark.parametrize("cell", ["qc_cent", "qc_comp"])
def test_mismatch_copy_shifts_every_transistor(cell):
    name, text = spice.mismatch_copy(cell, 5)
    lines = text.splitlines()
    assert f".subckt {name}" in text and cell not in text
    devices = [line for line in lines if line[:1] == "N"]
    assert devices and all("delvtrand=" in line for line in devices)
    shifts = [float(line.split("delvtrand=")[1].split()[0]) for line in devices]
    assert 0.002 < np.std(shifts) < 0.03
    assert spice.mismatch_copy(cell, 5) == (name, text)
    assert spice.mismatch_copy(cell, 6) != (name, text)


def test_mismatch_copy_of_a_cell_without_transistors():
    with pytest.raises(SimError):
        spice.mismatch_copy("qc_lpf", 1)


def test_mismatch_flat_gives_every_instance_its_own_draws():
    name, text = spice.mismatch_flat("qc_mixer", 4)
    shifts = [float(w.split("=")[1]) for w in text.split() if w.startswith("delvtrand=")]
    cells = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert name == "mc_mixer_4" and name in cells
    assert len(cells) == 16 and len(set(cells)) == 16
    assert len(shifts) == 46 + 15 * 12 and len(set(shifts)) > 0.97 * len(shifts)
    assert 0.007 < np.std(shifts) < 0.013
    assert spice.mismatch_flat("qc_mixer", 4) == (name, text)
    assert spice.mismatch_flat("qc_mixer", 5)[1] != text


def test_mismatch_flat_fails_on_a_missing_or_empty_cell():
    with pytest.raises(SimError):
        spice.mismatch_flat("qc_mixer", 1, text=".subckt other a b\n.ends other\n")
    with pytest.raises(SimError):
        spice.mismatch_flat("qc_lpf", 1)
    with pytest.raises(SimError):
        spice.subckt_blocks(".subckt a x y\nNa x y y y nmos_lvt\n")


def test_mismatch_flat_puts_the_draw_ahead_of_kit_comment_fields():
    text = spice.kit_cell("DFFHQNx1_ASAP7_75t_R")
    name, copy = spice.mismatch_flat("DFFHQNx1_ASAP7_75t_R", 2, text=text, name="mc_flop_2")
    devices = [line for line in copy.splitlines() if line[:1] == "N"]
    assert devices and all("delvtrand=" in line.split("$")[0] for line in devices)
    own = spice.mismatch_flat("qc_obuf", 2)[1]
    assert all(" $ " in line and "delvtrand=" in line.split("$")[0] for line in own.splitlines() if line[:1] == "N")
