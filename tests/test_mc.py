import pytest

from qclk import mc

LINE = ("seed 3 n 26: band 6 vctrl 0.3934 ring duty 52.85 %, untrimmed rise +4.675 fall +3.807 deg, os_zero 11 "
        "normal 11 swapped 11 centre 12 os_track 11 track codes [12, 12, 12], trim_error 0, trimmed +2.432 deg at "
        "codes [12], step 0.677 deg a count, detector zero at +1.500 deg, ripple at the decisions 0.050 deg, decisions 11 on transistors and 7 by the "
        "model, 4.05 cpu min, 17.9 ms a point")
OTHER = LINE.replace("seed 3", "seed 5").replace("+2.432 deg", "-3.250 deg").replace("trim_error 0", "trim_error 1")


def test_rows_and_summary_pick_the_worst_in_both_orders():
    for text in (LINE + "\n" + OTHER + "\ncpu_min = 8\n", OTHER + "\n" + LINE + "\ncpu_min = 8\n"):
        rows = mc.quad_rows(text)
        assert [r["seed"] for r in rows] in ([3, 5], [5, 3])
        s = mc.summary(rows)[26]
        assert s["trimmed_worst"] == pytest.approx(3.25)
        assert s["over"] == [5] and s["flagged"] == [5]
        assert s["untrimmed_worst"] == pytest.approx(4.675)
        assert s["detector_worst"] == pytest.approx(1.5)


def test_garbled_or_unfinished_logs_fail():
    with pytest.raises(mc.McError):
        mc.quad_rows("nothing here\n")
    with pytest.raises(mc.McError):
        mc.quad_rows(LINE.replace("trimmed +2.432", "trimmed ?") + "\ncpu_min = 1\n")
    with pytest.raises(mc.McError):
        mc.quad_rows(LINE + "\n")


def test_a_failed_case_is_kept_as_lost():
    text = LINE + "\nseed 7 n 26: failed: the comparator left dec at 0.40 of the supply\ncpu_min = 8\n"
    s = mc.summary(mc.quad_rows(text))[26]
    assert s["seeds"] == 1 and s["lost"] == [7]


DUTY = """seed 1 n26 code  0: duty i 50.655 % q 51.711 %, q less i +1.056 %, spacing error rise +7.640 fall +11.441 deg
seed 1 n26 code  8: duty i 50.541 % q 51.290 %, q less i +0.749 %, spacing error rise -1.516 fall +1.181 deg trimmed
seed 2 n26 code  0: duty i 46.500 % q 50.100 %, q less i +3.600 %, spacing error rise +7.640 fall +11.441 deg
seed 2 n26 code  8: duty i 50.000 % q 49.500 %, q less i -0.500 %, spacing error rise -1.516 fall +1.181 deg trimmed
cpu_min = 5
"""


def test_duty_rows_take_the_worst_code_of_each_seed_in_both_orders():
    for text in (DUTY, "\n".join(reversed(DUTY.strip().splitlines()[:-1])) + "\ncpu_min = 5\n"):
        s = mc.duty_summary(mc.duty_rows(text))[26]
        assert s["worst"] == pytest.approx(3.5)
        assert s["over"] == [2]
        assert s["gap_worst"] == pytest.approx(0.749)


def test_garbled_duty_log_fails():
    with pytest.raises(mc.McError):
        mc.duty_rows(DUTY.replace("duty i 50.655", "duty i x"))
    with pytest.raises(mc.McError):
        mc.duty_rows(DUTY.replace("cpu_min = 5", ""))
