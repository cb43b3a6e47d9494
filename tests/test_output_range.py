"""Known answers of the op-amp output-range sweep, from test copies of the first integrator's loop deck."""

import pytest
from benchsim import ROOT, simulate

CORE = "x1 vdd 0 rst inp inn vgp vgn aip ain outp outn x2 x2 cmref ib1 int1_core"


def clipping(positive, negative):
    """The deck with the integrator replaced by a 60 dB amplifier that clips softly at +positive and -negative
    volts of differential output: out = limit tanh(1000 in / limit), whose gain halves at limit/sqrt(2)."""
    text = (ROOT / "benches" / "int1_loop.sp").read_text().replace("../spice/", f"{ROOT}/spice/")
    assert text.count(CORE) == 1
    amplifier = "\n".join([
        "rinp inp vgp 20k",
        "rinn inn vgn 20k",
        "rvgp vgp 0 1meg",
        "rvgn vgn 0 1meg",
        f".func clip(x) {{x > 0 ? {positive}*tanh(1000*x/{positive}) : {negative}*tanh(1000*x/{negative})}}",
        "boutp outp 0 v=0.9 + 0.5*clip(v(aip) - v(ain))",
        "boutn outn 0 v=0.9 - 0.5*clip(v(aip) - v(ain))",
    ])
    text = text.replace(CORE, amplifier)
    return "\n".join(line for line in text.splitlines() if not line.startswith(("icms", "icmc"))) + "\n"


def window_missed(limit):
    """The clipping deck with its upper 10 mV window moved 0.5 V towards the centre, so that it ends
    below the half-gain point."""
    text = clipping(limit, limit)
    end = "let upper_end = -2 + 0.1*upper\n"
    assert text.count(end) == 1
    return text.replace(end, "let upper_end = -2 + 0.1*upper - 0.5\n")


def test_range_is_the_half_gain_point_of_the_smaller_side(tmp_path):
    figures = simulate(tmp_path, {
        "range_one_volt": clipping(1.0, 1.0),
        "range_two_volts": clipping(2.0, 2.0),
        "range_positive_smaller": clipping(0.8, 1.2),
        "range_negative_smaller": clipping(1.2, 0.8),
        "range_beyond_sweep": clipping(4.0, 4.0),
        "range_window_missed": window_missed(1.0),
    })
    assert figures["range_one_volt"]["output_range_v"] == pytest.approx(0.7071, abs=0.015)
    assert figures["range_two_volts"]["output_range_v"] == pytest.approx(1.4142, abs=0.015)
    assert figures["range_positive_smaller"]["output_range_v"] == pytest.approx(0.5657, abs=0.015)
    assert figures["range_negative_smaller"]["output_range_v"] == pytest.approx(0.5657, abs=0.015)
    assert "output_range_v" not in figures["range_beyond_sweep"]
    # a 10 mV window that ends below the half-gain point is swept again from the centre
    assert figures["range_window_missed"]["output_range_v"] == pytest.approx(0.7071, abs=0.015)
