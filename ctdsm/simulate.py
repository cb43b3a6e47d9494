"""Time-domain run of a loop at its sampling instants, exact between samples."""

import numpy as np
from scipy.linalg import expm

from .loop import _held_input, dac_drive, state_space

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


def levels_of(weights=None):
    """A DAC's output for each count of ones, from its seven units' relative weights (mean 1)."""
    units = np.ones(LEVELS) if weights is None else np.asarray(weights, dtype=float)
    if units.shape != (LEVELS,) or not np.all(np.isfinite(units)):
        raise ValueError(f"a DAC takes {LEVELS} finite unit weights")
    return np.array([(np.sum(units[:count]) - np.sum(units[count:])) / LEVELS for count in range(LEVELS + 1)])


def dac_drives(a, bv, loop, start=0.0):
    """{direction: (late, early)} of dac_drive from start to Ts. A rising code steps at tau and a
    falling one at tau_fall; an unchanged code drives alike either way."""
    return {"rise": dac_drive(a, bv, loop.tau, start), "fall": dac_drive(a, bv, loop.tau_fall, start)}


def tone_drive(a, bu, omega, start=0.0):
    """Complex drive of the state by exp(j omega t) from start to the next sampling instant.

    The integral of exp(a (1 - s)) bu exp(j omega s) over [start, 1] is
    (j omega - a)^-1 (exp(j omega) - exp(a (1 - start)) exp(j omega start)) bu."""
    size = a.shape[0]
    ending = np.exp(1j * omega) * np.eye(size) - expm(a * (1.0 - start)) * np.exp(1j * omega * start)
    return np.linalg.solve(1j * omega * np.eye(size) - a, ending @ bu)


def run(loop, cycles, amplitude=0.0, frequency=0.0, dc=0.0, phase=0.0, offsets=None, weights=None, held=None,
        eld_weights=None, hold=0, release=0.0):
    """Simulate cycles samples with u(t) = dc + held[n] + amplitude sin(2 pi frequency t + phase), t in Ts.

    held, when given, is an input of one value a cycle, held from one sampling instant to the next.
    weights and eld_weights, when given, are the seven main-DAC and ELD units' relative currents
    (mean 1). The integrators are held at zero over the first hold cycles and let go at release
    (a fraction of a cycle) after the sampling instant hold; the quantizer and DACs run throughout.
    Returns (v, y, x, ones): the output, quantizer input, state at each sample and the count of ones.
    """
    if not 0.0 <= release < 1.0:
        raise ValueError("the release must fall within a cycle")
    a, bu, bv, cx = state_space(loop)
    size = a.shape[0]
    phi = expm(a)
    drives = dac_drives(a, bv, loop)
    held_u = _held_input(a, bu, 0.0, 1.0)
    omega = 2.0 * np.pi * frequency
    tone = tone_drive(a, bu, omega) if amplitude else np.zeros(size, dtype=complex)
    thresholds = thresholds_of(offsets)
    dac_levels, direct_levels = levels_of(weights), levels_of(eld_weights)

    # the cycle of the release integrates only from the release on
    if release > 0.0:
        first_drives = dac_drives(a, bv, loop, release)
        first_held_u = _held_input(a, bu, release, 1.0)
        first_tone = tone_drive(a, bu, omega, release) if amplitude else np.zeros(size, dtype=complex)

    # input at each sampling instant, and its drive of the state over the following cycle
    steps = np.arange(cycles)
    level = dc + (np.asarray(held, dtype=float)[:cycles] if held is not None else np.zeros(cycles))
    u = level + amplitude * np.sin(omega * steps + phase)
    rotation = np.exp(1j * (omega * steps + phase))
    drive = level[:, None] * held_u
    if amplitude:
        drive = drive + amplitude * np.imag(rotation[:, None] * tone)

    state = np.zeros(size)
    previous_dac, previous_direct, previous_count = 0.0, 0.0, None
    v, y, ones = (np.zeros(cycles) for _ in range(3))
    x = np.zeros((cycles, size))
    for n in range(cycles):
        y[n] = cx @ state - loop.d * previous_direct + loop.b * u[n]
        count = int(np.count_nonzero(y[n] > thresholds))
        ones[n] = count
        v[n] = (2 * count - LEVELS) / LEVELS
        x[n] = state
        direction = "fall" if previous_count is not None and count < previous_count else "rise"
        if n < hold:
            pass
        elif n == hold and release > 0.0:
            late, early = first_drives[direction]
            state = late * dac_levels[count] + early * previous_dac + level[n] * first_held_u
            if amplitude:
                state = state + amplitude * np.imag(rotation[n] * first_tone)
        else:
            late, early = drives[direction]
            state = phi @ state + late * dac_levels[count] + early * previous_dac + drive[n]
        previous_dac, previous_direct, previous_count = dac_levels[count], direct_levels[count], count
    return v, y, x, ones


def state_of(loop, outputs, slopes=None):
    """The loop's state vector with each integrator's output given, and its rate of change per
    sampling period when the loop has parasitic poles.

    Behind a pole of time tp the output x follows the ideal integrator's w by x' = (w - x)/tp, so
    w = x + tp x'. A loaded integrator is rarely at rest at a sampling instant, and taking w equal
    to x there leaves an error of tp x' in w that the open loop carries for good."""
    a, _, _, _ = state_space(loop)
    outputs = np.asarray(outputs, dtype=float)
    if outputs.shape != (loop.order,) or not np.all(np.isfinite(outputs)):
        raise ValueError(f"the loop takes {loop.order} finite integrator outputs")
    if a.shape[0] == loop.order:
        return outputs.copy()
    if slopes is None:
        raise ValueError("behind a parasitic pole the state needs each output's slope")
    slopes = np.asarray(slopes, dtype=float)
    if slopes.shape != (loop.order,) or not np.all(np.isfinite(slopes)):
        raise ValueError(f"the loop takes {loop.order} finite output slopes")
    poles = np.broadcast_to(np.asarray(loop.tp, dtype=float), (loop.order,))
    return np.column_stack([outputs + poles * slopes, outputs]).ravel()


def replay(loop, ones, u, start, previous, weights=None, eld_weights=None):
    """Quantizer input of the loop filter driven open loop by a given code sequence and input.

    ones[n] is the count of ones decided at sampling instant n and previous the count decided
    one cycle before the first. u[n] holds the input at m + 1 evenly spaced points from instant n
    to instant n + 1, taken as linear between them. start is the state at the first instant.
    """
    ones = np.asarray(ones)
    u = np.asarray(u, dtype=float)
    if ones.ndim != 1 or u.ndim != 2 or u.shape[0] != len(ones) or u.shape[1] < 2:
        raise ValueError("one row of input points for each code")
    if not np.all(np.isfinite(u)) or np.any((ones < 0) | (ones > LEVELS)) or not 0 <= previous <= LEVELS:
        raise ValueError("an input point is not finite or a code is out of range")
    a, bu, bv, cx = state_space(loop)
    size = a.shape[0]
    state = np.asarray(start, dtype=float)
    if state.shape != (size,):
        raise ValueError(f"the loop's state has {size} entries")
    phi = expm(a)
    drives = dac_drives(a, bv, loop)
    dac_levels, direct_levels = levels_of(weights), levels_of(eld_weights)

    # a linear piece of input over [0, h]: the drive of its start value and of its rise
    pieces = u.shape[1] - 1
    h = 1.0 / pieces
    block = np.zeros((size + 2, size + 2))
    block[:size, :size] = a * h
    block[:size, size] = bu * h
    block[size, size + 1] = 1.0
    grown = expm(block)
    level_drive, rise_drive = grown[:size, size], grown[:size, size + 1]
    carry = [expm(a * (1.0 - (j + 1) * h)) for j in range(pieces)]
    from_level = np.array([matrix @ level_drive for matrix in carry])
    from_rise = np.array([matrix @ rise_drive for matrix in carry])
    drive = u[:, :-1] @ from_level + np.diff(u, axis=1) @ from_rise

    y = np.zeros(len(ones))
    previous = int(previous)
    for n, count in enumerate(ones.astype(int)):
        y[n] = cx @ state - loop.d * direct_levels[previous] + loop.b * u[n, 0]
        late, early = drives["fall" if count < previous else "rise"]
        state = phi @ state + late * dac_levels[count] + early * dac_levels[previous] + drive[n]
        previous = count
    return y
