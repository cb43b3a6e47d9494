"""Known answers of the loop, its NTF and its figures."""

import numpy as np
import pytest

from ctdsm import design
from ctdsm.figures import Requirements, figures, step
from ctdsm.loop import Loop, ntf, poles
from ctdsm.simulate import quantize, run

# NRZ second-order loop with no delay, pole or resonator: c1 + c1 c2 / 2 = 2 and c1 c2 = 1
# give exactly NTF = (1 - 1/z)^2.
EXACT = Loop("second_order", (1.5, 2.0 / 3.0), g=0.0, d=0.0)


def closed_form_in_band_gain(osr):
    band = np.pi / osr
    return (6.0 * band - 8.0 * np.sin(band) + np.sin(2.0 * band)) / np.pi


def test_exact_ntf():
    z = np.exp(1j * np.linspace(0.01, np.pi, 7))
    assert np.allclose(ntf(EXACT, z), (1.0 - 1.0 / z) ** 2, atol=1e-9)
    assert np.allclose(np.abs(poles(EXACT)), 0.0, atol=1e-5)


@pytest.mark.parametrize("osr", [8, 16, 32])
def test_in_band_noise_of_second_order_ntf(osr):
    found = figures(EXACT, osr, 3)
    assert found.in_band_gain == pytest.approx(closed_form_in_band_gain(osr), rel=1e-6)
    assert found.in_band_noise == pytest.approx(closed_form_in_band_gain(osr) * (2 / 7) ** 2 / 12, rel=1e-6)


def test_noise_gain_and_msa_of_second_order_ntf():
    """NTF - 1 = -2/z + 1/z^2 has energy 5, so the MSA is 1 - 1.5 sqrt(5 D^2/12)."""
    found = figures(EXACT, 16, 3)
    assert found.noise_gain == pytest.approx(5.0, rel=1e-6)
    assert found.msa == pytest.approx(1.0 - 1.5 * np.sqrt(5.0 * step(3) ** 2 / 12.0), rel=1e-6)


def test_resonator_dc_noise_gain():
    """NTF(1) = g / (1 + g (1 + d)) for the resonator loop."""
    loop = design.loop_of(0.9, 1.0, 0.02, 0.4)
    assert figures(loop, 16, 3).dc_ntf == pytest.approx(0.02 / (1 + 0.02 * 1.4), rel=1e-3)


def test_unstable_set_is_reported():
    loop = Loop("second_order", (3.0, 2.0), g=0.0, d=0.0, tau=0.1)
    assert np.max(np.abs(poles(loop))) > 1.0
    assert not figures(loop, 16, 3).stable
    assert Requirements(16, 3, 0.0).failures(loop) == ["stability"]


def test_quantizer_levels_and_thresholds():
    assert quantize(0.01)[0] == pytest.approx(1 / 7)
    assert quantize(-0.01)[0] == pytest.approx(-1 / 7)
    assert quantize(2 / 7 + 1e-6)[0] == pytest.approx(3 / 7)
    assert quantize(5.0)[0] == 1.0 and quantize(-5.0)[0] == -1.0
    assert quantize(0.01, offsets=[0, 0, 0, 0.02, 0, 0, 0])[0] == pytest.approx(-1 / 7)


@pytest.mark.parametrize("dc", [-0.5, 0.25, 0.5])
def test_simulated_dc_gain_is_one(dc):
    loop = design.loop_of(0.86, 0.99, 0.02, 0.4)
    v, _, _, _ = run(loop, 3000, dc=dc)
    assert v[200:].mean() == pytest.approx(dc, abs=2e-3)


def test_simulated_spectrum_follows_the_ntf():
    """A -6 dBFS tone comes out at -6 dBFS, and the in-band noise lies near eq. 13's estimate."""
    loop = design.loop_of(0.86, 0.99, 0.02, 0.4)
    cycles = 8192
    v, _, _, _ = run(loop, cycles, amplitude=0.5, frequency=31 / cycles)
    spectrum = np.abs(np.fft.rfft(v * np.hanning(cycles))) ** 2 / np.sum(np.hanning(cycles) ** 2) * 2 / cycles
    tone = spectrum[29:34].sum()
    assert 10 * np.log10(tone / 0.5 ** 2 * 2) == pytest.approx(0.0, abs=0.2)
    band = cycles // (2 * 16)
    noise = spectrum[1:band].sum() - spectrum[29:34].sum()
    assert noise == pytest.approx(figures(loop, 16, 3).in_band_noise, rel=0.5)


def test_integrators_held_until_the_release():
    """Released halfway through cycle 2 with u = 0.3 and the code 5 (3/7) held, x1 gains
    c1 (u - 3/7)/2 by the next instant and x2 gains c2 c1 (u - 3/7)/8."""
    loop = Loop("second_order", (0.8, 0.9), g=0.0, d=0.0, b=1.0, tau=0.1)
    _, _, x, ones = run(loop, 4, dc=0.3, hold=2, release=0.5)
    assert np.all(x[:3] == 0) and ones[2] == 5
    error = 0.3 - 3 / 7
    assert x[3] == pytest.approx([0.8 * error / 2, 0.9 * 0.8 * error / 8])
    with pytest.raises(ValueError):
        run(loop, 4, dc=0.3, hold=2, release=1.0)
