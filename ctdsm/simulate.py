"""Time-domain run of a loop at its sampling instants, exact between samples."""

import numpy as np
from scipy.linalg import expm

from .loop import _held_input, state_space

LEVELS = 7  # 3 bits: v in {+-1/7, +-3/7, +-5/7, +-1}


def thresholds_of(offsets=None):
    """The seven thresholds at 0, +-2/7, +-4/7, +-6/7, plus their errors (lowest first) when given."""
    thresholds = np.arange(-3, 4) * 2.0 / LEVELS
    return thresholds if offsets is None else thresholds + np.asarray(offsets)


def quantize(y, offsets=None):
    """3-bit mid-rise quantizer of full scale 1.

    offsets, when given, are the seven thresholds' errors (thermometer order, lowest first)."""
    ones = int(np.sum(y > thresholds_of(offsets)))
    return (2 * ones - LEVELS) / LEVELS, ones


def run(loop, cycles, amplitude=0.0, frequency=0.0, dc=0.0, phase=0.0, offsets=None, weights=None, held=None):
    """Simulate cycles samples with u(t) = dc + held[n] + amplitude sin(2 pi frequency t + phase), t in Ts.

    held, when given, is an input of one value a cycle, held from one sampling instant to the next.

    weights, when given, are the seven main-DAC units' relative currents (mean 1).
    Returns (v, y, x, ones): the output, quantizer input, state at each sample and the count of ones.
    """
    a, bu, bv, cx = state_space(loop)
    size = a.shape[0]
    phi = expm(a)
    late = _held_input(a, bv, loop.tau, 1.0)
    early = expm(a * (1.0 - loop.tau)) @ _held_input(a, bv, 0.0, loop.tau)
    held_u = _held_input(a, bu, 0.0, 1.0)
    omega = 2.0 * np.pi * frequency
    tone = np.zeros(size, dtype=complex)
    if amplitude:
        tone = np.linalg.solve(1j * omega * np.eye(size) - a, (np.exp(1j * omega) * np.eye(size) - phi) @ bu)
    units = np.ones(LEVELS) if weights is None else np.asarray(weights, dtype=float)
    thresholds = thresholds_of(offsets)
    dac_levels = [(np.sum(units[:count]) - np.sum(units[count:])) / LEVELS for count in range(LEVELS + 1)]

    # input at each sampling instant, and its drive of the state over the following cycle
    steps = np.arange(cycles)
    level = dc + (np.asarray(held, dtype=float)[:cycles] if held is not None else np.zeros(cycles))
    u = level + amplitude * np.sin(omega * steps + phase)
    drive = level[:, None] * held_u
    if amplitude:
        drive = drive + amplitude * np.imag(np.exp(1j * (omega * steps + phase))[:, None] * tone)

    state = np.zeros(size)
    previous_dac, previous_direct = 0.0, 0.0
    v, y, ones = (np.zeros(cycles) for _ in range(3))
    x = np.zeros((cycles, size))
    for n in range(cycles):
        y[n] = cx @ state - loop.d * previous_direct + loop.b * u[n]
        count = int(np.count_nonzero(y[n] > thresholds))
        ones[n] = count
        v[n] = (2 * count - LEVELS) / LEVELS
        x[n] = state
        state = phi @ state + late * dac_levels[count] + early * previous_dac + drive[n]
        previous_dac, previous_direct = dac_levels[count], v[n]
    return v, y, x, ones
