from qclk import wireload


def test_margin_is_positive_where_met_for_both_kinds_of_row():
    assert wireload.margin({"max": 3.0}, 2.5) == 0.5
    assert wireload.margin({"max": 3.0}, 3.5) == -0.5
    assert wireload.margin({"min": 50.0}, 52.0) == 2.0
    assert wireload.margin({"min": 50.0}, 48.0) == -2.0


def test_table_marks_a_row_missing_at_one_load(monkeypatch):
    monkeypatch.setattr(wireload, "rows", lambda: [{"name": "duty_cycle", "figure": "duty.worst_error_pct", "max": 3.0}])
    found = {"0.15": {("duty_cycle", "tt"): 1.5}, "0.30": {}}
    lines = wireload.table(found, ["duty"])
    assert lines == [["duty_cycle", "tt", "1.5", "+1.5", "not run", "", ""]]
    found["0.30"][("duty_cycle", "tt")] = 2.0
    assert wireload.table(found, ["duty"])[0][-1] == "-0.5"


def test_benches_without_corners_are_left_out():
    benches = wireload.analog_benches()
    assert "logic" not in benches and "reset" not in benches
    assert "loop" in benches and "bands" in benches
