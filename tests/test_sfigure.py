"""The S-figure against the third-order example of De Vuyst, Rombouts and Gielen, section III-D."""

import numpy as np
import pytest

from ctdsm.figures import Requirements, figures
from ctdsm.loop import Loop
from ctdsm.sfigure import Coefficient, local_s, s_figure, smallest

PAPER_POLE = 1.0 / (2.0 * np.pi * 2.0)   # parasitic pole at 2 fs
PAPER_DELAY = 0.5                        # the example's explicit half-cycle delay
AXES = [Coefficient("coefficient", 0.2)]
REQUIREMENTS = Requirements(osr=16, bits=3, guaranteed_snr_db=75.5)


def paper_loop(c1, c2, c3, g, d):
    return Loop("third_order", (c1, c2, c3), g=g, d=d, tau=PAPER_DELAY, tp=PAPER_POLE)


FLAT = paper_loop(1.6845, 0.5927, 0.2588, g=0.1508, d=0.7236)
OPTIMAL = paper_loop(2.0252, 0.3805, 0.6289, g=0.1532, d=0.8435)

# Boundary distances of section III-D: (set, requirement, direction, published distance)
BOUNDARIES = [
    ("flat", "snr", -1, 0.24), ("flat", "msa", 1, 0.64), ("flat", "stability", 1, 1.45),
    ("optimal", "snr", -1, 1.0), ("optimal", "msa", 1, 1.0), ("optimal", "stability", 1, 3.2),
]
# Reproduction misses: our exact sampled-data NTF puts these boundaries about 0.05 further out.
MISSES = {("optimal", "snr", -1), ("optimal", "msa", 1)}
SETS = {"flat": FLAT, "optimal": OPTIMAL}


def test_flat_set_s_figure():
    s, direction = s_figure(FLAT, AXES, REQUIREMENTS)
    print(f"maximally flat set: S = {s:.3f} (published 0.24), worst direction {direction}")
    assert s == pytest.approx(0.24, abs=0.02)
    assert direction == (-1.0,)


@pytest.mark.xfail(strict=True, reason="listed miss: S comes out 1.047 against the published 1.00")
def test_optimal_set_s_figure():
    s, _ = s_figure(OPTIMAL, AXES, REQUIREMENTS)
    print(f"optimal set: S = {s:.3f} (published 1.00)")
    assert s == pytest.approx(1.0, abs=0.02)


def test_optimal_set_is_the_more_robust():
    assert s_figure(OPTIMAL, AXES, REQUIREMENTS)[0] > 4 * s_figure(FLAT, AXES, REQUIREMENTS)[0]


@pytest.mark.parametrize("name, published", [("flat", 76.8), ("optimal", 77.4)])
def test_nominal_peak_snr(name, published):
    found = figures(SETS[name], 16, 3).peak_snr_db
    print(f"{name} set: nominal peak SNR {found:.2f} dB (published {published})")
    assert found == pytest.approx(published, abs=0.1)


@pytest.mark.parametrize("name, requirement, direction, published", [
    pytest.param(*row, marks=pytest.mark.xfail(strict=True, reason="listed miss")) if row[:3] in MISSES else row
    for row in BOUNDARIES])
def test_boundary_distance(name, requirement, direction, published):
    found = local_s(SETS[name], AXES, REQUIREMENTS, [direction], only=[requirement])
    print(f"{name} set, {requirement} boundary at {direction * found:+.3f} (published {direction * published:+.2f})")
    assert found == pytest.approx(published, abs=0.02)


def test_smallest_local_s_wins_in_either_order():
    pairs = [(0.7, "a"), (0.3, "b"), (0.5, "c")]
    assert smallest(pairs) == (0.3, "b")
    assert smallest(reversed(pairs)) == (0.3, "b")


def test_s_figure_takes_the_worse_side():
    """The flat set fails on its SNR at -0.24 and its MSA at +0.64: the smaller is S."""
    low = local_s(FLAT, AXES, REQUIREMENTS, [-1])
    high = local_s(FLAT, AXES, REQUIREMENTS, [1])
    assert low < high
    assert s_figure(FLAT, AXES, REQUIREMENTS)[0] == pytest.approx(min(low, high))


def test_failing_nominal_gives_zero():
    strict = Requirements(osr=16, bits=3, guaranteed_snr_db=90.0)
    assert s_figure(FLAT, AXES, strict)[0] == 0.0
