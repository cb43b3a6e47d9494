"""The verdict of the solver-setting study."""

import pytest

from ctdsm.convergence import CYCLES, REFERENCE, SETTLE, Point, clocked_cycles, per_cycle, read_usage, verdict


def points(cheap_cpu=100.0, dear_cpu=300.0, cheap_mean=0.05, cheap_errors=0):
    found = []
    for corner in ("tt", "slow"):
        found.append(Point(REFERENCE, corner, 0.0, mean_pct=0.0, errors=0, cpu_s=5000.0))
        found.append(Point("cheap", corner, 0.0, mean_pct=cheap_mean, errors=cheap_errors, cpu_s=cheap_cpu))
        found.append(Point("dear", corner, 0.0, mean_pct=-0.1, errors=0, cpu_s=dear_cpu))
    return found


def test_cheapest_agreeing_setting_in_both_orders():
    assert verdict(points())[1] == "cheap"
    assert verdict(points(cheap_cpu=400.0))[1] == "dear"
    assert verdict(list(reversed(points())))[1] == "cheap"


def test_a_decision_error_or_a_distant_mean_disagrees():
    assert verdict(points(cheap_errors=1))[1] == "dear"
    assert verdict(points(cheap_mean=0.25))[1] == "dear"
    assert verdict(points(cheap_mean=-0.25))[1] == "dear"
    assert verdict(points(cheap_errors=1))[0]["cheap"] == (2, 2, 200.0)


def test_a_failed_reference_lets_nothing_agree():
    found = points()
    found[0].note = "signoff sim failed"
    assert verdict(found)[1] == "none"
    found = [p for p in points() if p.setting != REFERENCE]
    assert verdict(found)[1] == "none"


LOG = """Transient analysis time = 24.5
Transient timepoints = 3012
Transient analysis time = 140.5
Transient timepoints = 11411
"""


def test_start_up_and_whole_run_read_from_the_log():
    assert read_usage(LOG) == (24.5, 140.5, 11411)
    point = Point("cheap", "tt", 0.0, cpu_s=140.5, startup_s=24.5)
    assert per_cycle(point) * clocked_cycles() == 116.0
    assert clocked_cycles() == pytest.approx(5.5 + SETTLE + CYCLES + 2)


def test_a_log_without_both_reports_fails():
    for log in ("", LOG.split("Transient analysis time = 140.5")[0], LOG.replace("24.5", "150.5")):
        with pytest.raises(ValueError):
            read_usage(log)


def test_a_setting_rejected_by_a_longer_run_never_agrees():
    assert verdict(points(), rejected={"cheap": "decision errors in 200 cycles"})[1] == "dear"
    assert verdict(points(), rejected={})[1] == "cheap"


def test_the_record_lists_the_long_runs(tmp_path, monkeypatch):
    from ctdsm import convergence

    monkeypatch.setattr(convergence, "LONG_RUNS", [("cheap", "slow", -0.5, 920.4, 35709, 3, "circuit of abc")])
    convergence.report(points(), tmp_path / "record.rst", "test")
    text = (tmp_path / "record.rst").read_text()
    assert "Long runs" in text
    for cell in ("     - slow", "     - -0.5", "     - 920", "     - 35709", "     - 3", "     - circuit of abc"):
        assert cell + "\n" in text.split("Long runs")[1]
