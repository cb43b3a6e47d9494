"""The committed coefficient file and the sizes derived from it."""

from pathlib import Path

import pytest

from ctdsm import coefficients, design, sizing
from ctdsm.figures import figures
from ctdsm.sfigure import Search, s_figure

ROOT = Path(__file__).resolve().parent.parent
CHOSEN = ROOT / "design" / "coefficients.toml"


@pytest.fixture(scope="module")
def chosen():
    table = coefficients.read(CHOSEN)
    loop = table["loop"]
    return table, design.loop_of(loop["c1"], loop["c2"], loop["g"], loop["d"])


def test_chosen_set_meets_dc_noise_gain(chosen):
    _, loop = chosen
    assert figures(loop, 16, 3).dc_ntf <= design.MAX_DC_NTF


def test_chosen_set_has_its_recorded_s(chosen):
    table, loop = chosen
    s, _ = s_figure(loop, design.AXES, design.requirements(table["figures"]["guaranteed_snr_db"]), Search(limit=3.0))
    print(f"S = {s:.3f} at {table['figures']['guaranteed_snr_db']} dB guaranteed")
    assert s >= design.TARGET_S - 0.005
    assert s == pytest.approx(table["figures"]["s_figure"], abs=0.01)


def test_recorded_figures_match(chosen):
    table, loop = chosen
    found = figures(loop, 16, 3)
    assert found.peak_snr_db == pytest.approx(table["figures"]["nominal_snr_db"], abs=0.01)
    assert found.msa == pytest.approx(table["figures"]["msa"], abs=1e-4)
    assert table["loop"]["b"] == pytest.approx(1 + table["loop"]["d"], rel=1e-5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(coefficients.CoefficientError):
        coefficients.read(tmp_path / "absent.toml")


def test_garbled_file_fails():
    with pytest.raises(coefficients.CoefficientError, match="c2"):
        coefficients.read(ROOT / "tests" / "cases" / "coefficients_garbled.toml")


def test_file_that_is_not_toml_fails(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text("[loop\nc1 = 1\n")
    with pytest.raises(coefficients.CoefficientError):
        coefficients.read(path)


def test_sizes_follow_their_equations(chosen):
    table, loop = chosen
    sizes = sizing.size(table)
    ts = 1 / table["design"]["sample_rate_hz"]
    # c1/Ts = 1/(scale1 R1 C1), and the DAC full scale equals the input's: 7 I_u R1 = 1 V
    assert ts / (sizes.output_scale[0] * sizes.r1_ohm * sizes.c1_f) == pytest.approx(loop.c[0], rel=1e-9)
    assert 7 * sizes.unit_current_a * sizes.r1_ohm == pytest.approx(1.0, rel=1e-9)
    # the node resistance and ELD current give d at alpha = 0.2
    d = float(sizes.eld_ratio) * sizes.unit_current_a * 7 * sizes.node_ohm / sizing.ALPHA
    assert d == pytest.approx(loop.d, rel=1e-9)
    conductance = sum(1 / value for value in sizes.summer_ohm.values())
    assert 1 / conductance == pytest.approx(sizes.node_ohm, rel=1e-9)
    assert sizes.node_ohm <= 5e3
