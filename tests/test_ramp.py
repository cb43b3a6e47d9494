import pytest

from ctdsm import blocks, ramp, readout

STATE = """* Intermediate Transient Solution
* Circuit: ramp
* Recorded at simulation time: 0.0001017
.ic v(vdd) = 1.97927
.ic v(xdut.xbias.na) = 0.599397
"""


def test_state_written_after_the_ramp_gives_its_time(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text(STATE)
    assert ramp.check_state(path, 100e-6) == pytest.approx(101.7e-6)


def test_state_written_before_the_ramp_ended_fails(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text(STATE)
    with pytest.raises(readout.ReadoutError, match="before"):
        ramp.check_state(path, 1e-3)


@pytest.mark.parametrize("text", ["", STATE.replace(".ic", "*ic"), STATE.replace("0.0001017", "soon"),
                                  "\n".join(line for line in STATE.splitlines() if "Recorded" not in line)])
def test_missing_or_garbled_state_fails(tmp_path, text):
    path = tmp_path / "state.ic"
    path.write_text(text)
    with pytest.raises(readout.ReadoutError):
        ramp.check_state(path, 100e-6)
    with pytest.raises(readout.ReadoutError):
        ramp.check_state(tmp_path / "absent.ic", 100e-6)


def test_deck_text_places_further_files_after_the_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vin_fs=0\n.end\n")
    lines = blocks.deck_text(deck, "/h.spice", "/n.spice", {"vin_fs": "0.5"}, includes=[tmp_path / "state.ic"]).splitlines()
    assert lines[:4] == ["title", ".include /h.spice", ".include /n.spice", f".include {tmp_path / 'state.ic'}"]
    assert ".param vin_fs=0.5" in lines


def test_overrides_come_after_the_included_harness_and_ahead_of_the_analysis(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include harness.spice\n.param cycles=200\n.tran 1n 1u\n.control\nrun\n.endc\n.end\n")
    lines = blocks.deck_text(deck, "/h.spice", "/n.spice", overrides={"t_clock": "50n", "supply_start": "{vdd}"}).splitlines()
    assert lines.index(".param t_clock=50n supply_start={vdd}") == lines.index(".tran 1n 1u") - 1
    assert lines.index(".param t_clock=50n supply_start={vdd}") > lines.index(".param cycles=200")


def test_overrides_need_an_analysis_to_go_ahead_of(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1k\n")
    with pytest.raises(blocks.BlockError):
        blocks.deck_text(deck, "/h.spice", "/n.spice", overrides={"t_clock": "50n"})


def test_parameters_are_read_as_name_value_pairs():
    assert ramp.assignments(["vin_fs=-0.5", "cycles=60"]) == {"vin_fs": "-0.5", "cycles": "60"}
    for item in ("vin_fs", "=0.5", "vin fs=0.5"):
        with pytest.raises(ValueError):
            ramp.assignments([item])


def test_ramp_needs_signoff_settings(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ramp.main(["benches/dc.sp"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().out


def test_a_clock_inside_the_ramp_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ramp.main(["benches/dc.sp", "--ramp", "100e-6", "--clock", "50e-6"]) == 1
    assert "before" in capsys.readouterr().out


@pytest.mark.parametrize("release", ["100e-9", "80e-9", "0"])
def test_a_release_off_the_middle_between_two_edges_fails(monkeypatch, tmp_path, capsys, release):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ramp.main(["benches/dc.sp", "--release", release]) == 1
    assert "halfway" in capsys.readouterr().out


def test_measure_results_are_read_with_where_they_were_taken():
    log = """power_mw            =  2.285630e+00 from=  2.750000e-07 to=  1.275000e-06
vcm_error_mv        =  -1.215153e+00 from=  2.750000e-07 to=  1.275000e-06
delay               =  4.273100e-09 targ=  2.947310e-07 trig=  2.900000e-07
vdd#branch          =  -3.1e-03
Total analysis time (seconds) = 85.5
"""
    assert ramp.measures(log) == {"power_mw": pytest.approx(2.28563), "vcm_error_mv": pytest.approx(-1.215153),
                                  "delay": pytest.approx(4.2731e-9)}
