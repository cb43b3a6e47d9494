import pytest

from ctdsm import recovery

LOG = """powerup_ramp_3us fast: vcm_end_v=0.9739, x1_cm_v=0.9324, x2_cm_v=0.9838, code_error_pct=-0.4762, mean_code=5.2333, decision_errors=0, cycles=60
row ramp_code, met on the schematic: -0.4762 % of full scale (at least -1, at most 1) at fast
overload slow overload_fs=-1.5: code_error_pct=-35.238, mean_code=4.0167, decision_errors=60, cycles=60
Not a sign-off.
"""


def test_points_are_read_with_their_corner_and_overload(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    points = recovery.read_points(log, ("powerup_ramp_3us", "overload"))
    assert set(points) == {("powerup_ramp_3us", "fast", None), ("overload", "slow", -1.5)}
    assert points[("overload", "slow", -1.5)]["code_error_pct"] == pytest.approx(-35.238)
    assert points[("powerup_ramp_3us", "fast", None)]["vcm_end_v"] == pytest.approx(0.9739)


def test_a_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("decision_errors=60", "decision_errors 60"))
    with pytest.raises(SystemExit):
        recovery.read_points(log, ("overload",))


def test_a_missing_point_or_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    points = recovery.read_points(log, ("overload",))
    with pytest.raises(SystemExit):
        recovery.check(points, recovery.expected(("overload",), ("slow", "fast"), (-1.5,)))
    del points[("overload", "slow", -1.5)]["cycles"]
    with pytest.raises(SystemExit):
        recovery.check(points, [("overload", "slow", -1.5)])


@pytest.mark.parametrize("error, decisions, holds", [(-0.95, 0, True), (0.95, 0, True), (-1.05, 0, False),
                                                     (1.05, 0, False), (0.0, 1, False)])
def test_a_point_holds_within_one_percent_and_no_decision_error(error, decisions, holds):
    assert recovery.verdict({"code_error_pct": error, "decision_errors": decisions}) is holds


def test_a_command_with_quotes_survives_the_written_configuration(tmp_path):
    import tomllib
    from ctdsm import study
    command = 'python3 -m ctdsm.ramp benches/dc.sp --readout "dc --input 0.5 --settle 5 --cycles 60"'
    path = study.write_configuration(tmp_path / "c.toml", ["signoff/dsm.toml"], [("bench", {"name": "b", "command": command})])
    assert tomllib.loads(path.read_text())["bench"][0]["command"] == command


def test_an_overload_point_is_judged_on_its_settled_code_error():
    assert recovery.verdict({"code_error_pct": -1.43, "settled_code_error_pct": -0.2, "decision_errors": 0})
    assert not recovery.verdict({"code_error_pct": 0.0, "settled_code_error_pct": -35.0, "decision_errors": 0})
