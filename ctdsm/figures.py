"""Figures of a loop from its NTF: in-band noise, maximum stable amplitude and peak SNR.

Equation numbers are those of De Vuyst, Rombouts and Gielen, "A Rigorous Approach to the
Robust Design of Continuous-Time Sigma-Delta Modulators", section III-C.
"""

from dataclasses import dataclass

import numpy as np

from .loop import noise_gain_power_of, ntf_of, sample

# Gauss-Legendre nodes for the in-band integral
NODES, WEIGHTS = np.polynomial.legendre.leggauss(96)


def step(bits, full_scale=1.0):
    """Quantizer step, eq. 15."""
    return 2.0 * full_scale / (2 ** bits - 1)


@dataclass(frozen=True)
class Figures:
    stable: bool
    in_band_gain: float      # (1/pi) x integral of |NTF|^2 over the band
    noise_gain: float        # (1/2 pi) x integral of |NTF - 1|^2 over the circle
    dc_ntf: float            # |NTF(1)|
    bits: int

    @property
    def in_band_noise(self):
        """In-band quantization noise power, eq. 13, full scale 1."""
        return self.in_band_gain * step(self.bits) ** 2 / 12.0

    @property
    def msa(self):
        """Maximum stable amplitude, eq. 14, from the rms of (NTF - 1) Q at the quantizer input."""
        if not self.stable:
            return -np.inf
        return 1.0 - 1.5 * np.sqrt(self.noise_gain * step(self.bits) ** 2 / 12.0)

    @property
    def peak_snr_db(self):
        """Peak SNR of a sine at the MSA, eq. 12."""
        if self.msa <= 0:
            return -np.inf
        return float(10.0 * np.log10(self.msa ** 2 / 2.0 / self.in_band_noise))


def figures(loop, osr, bits):
    sampled = sample(loop)
    stable = bool(np.max(np.abs(np.linalg.eigvals(sampled.a))) < 1.0)
    band = np.pi / osr
    omega = (NODES + 1.0) * band / 2.0
    in_band = float(np.sum(WEIGHTS * np.abs(ntf_of(sampled, np.exp(1j * omega))) ** 2) * band / 2.0 / np.pi)
    noise = noise_gain_power_of(sampled) if stable else np.inf
    return Figures(stable, in_band, noise, float(abs(ntf_of(sampled, 1.0)[0])), bits)


def peak_snr_db(loop, osr, bits):
    return figures(loop, osr, bits).peak_snr_db


def msa(loop, bits):
    return figures(loop, 16, bits).msa


def dc_gain(loop):
    return figures(loop, 16, 3).dc_ntf


def is_stable(loop):
    return figures(loop, 16, 3).stable


@dataclass(frozen=True)
class Requirements:
    """Eq. 17 to 19, and optionally a bound on |NTF(1)|."""

    osr: int
    bits: int
    guaranteed_snr_db: float
    min_msa: float = 1.0 / np.sqrt(2.0)
    max_dc_ntf: float = None

    def failures(self, loop):
        """The names of the requirements that the loop breaks; an empty list when it meets them all."""
        found = figures(loop, self.osr, self.bits)
        if not found.stable:
            return ["stability"]
        broken = []
        if found.peak_snr_db < self.guaranteed_snr_db:
            broken.append("snr")
        if found.msa < self.min_msa:
            broken.append("msa")
        if self.max_dc_ntf is not None and found.dc_ntf > self.max_dc_ntf:
            broken.append("dc_ntf")
        return broken
