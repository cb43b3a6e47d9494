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


def test_ramp_needs_signoff_settings(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ramp.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().out
