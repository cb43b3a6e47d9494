"""The RC extremes' record: the box drawn around measured RC, and the model runs it reads."""

import pytest

from ctdsm import crossings


def test_box_holds_every_measured_ratio_in_whole_percent():
    assert crossings.rc_spread([0.735, 1.315, 1.0]) == pytest.approx(0.32)
    assert crossings.rc_spread([1.315, 0.735]) == pytest.approx(0.32)
    assert crossings.rc_spread([0.74, 1.10]) == pytest.approx(0.26)
    assert crossings.rc_spread([1.10, 0.74]) == pytest.approx(0.26)
    assert crossings.rc_spread([1.2]) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        crossings.rc_spread([])


def write_run(folder, name, figures):
    (folder / name).mkdir(parents=True)
    (folder / name / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items())
                                           + "worst point: rc+ eld- pole+\n")


def test_model_runs_are_read_with_their_samples(tmp_path):
    folder = tmp_path / "spec" / "model"
    full = {key: 1.5 for key in crossings.MODEL_FIGURES}
    write_run(folder, "rc_high", {**full, "peak_sndr_db": 58.25})
    write_run(folder, "rc_high_sample_1", {**full, "peak_sndr_db": 56.5})
    write_run(folder, "rc_low", full)
    runs = crossings.model_runs(tmp_path, "rc_high")
    assert set(runs) == {"rc_high", "rc_high_sample_1"}
    assert runs["rc_high"]["peak_sndr_db"] == 58.25
    assert runs["rc_high_sample_1"]["peak_sndr_db"] == 56.5


def test_a_missing_run_or_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "model"
    with pytest.raises(SystemExit):
        crossings.model_runs(tmp_path, "rc_high")
    figures = {key: 1.0 for key in crossings.MODEL_FIGURES if key != "msa_measured"}
    write_run(folder, "rc_high", figures)
    with pytest.raises(SystemExit):
        crossings.model_runs(tmp_path, "rc_high")
