"""The modulator's own loop: its variation box, its requirements and the coefficient search."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import differential_evolution

from .figures import Requirements, figures
from .loop import Loop
from .sfigure import LoopDelay, PolePlace, RcProduct, Search, diagonals, s_figure, varied

OSR = 16
BITS = 3
SAMPLE_RATE_HZ = 20e6
NOMINAL_DELAY = 0.1          # Ts/10
DESIGN_POLE_HZ = 60e6        # the first op-amp's GBW row
MAX_DC_NTF = 0.02
TARGET_S = 1.25
FLOOR_S = 1.15
SEED = 20                    # fixed seed of every optimiser run

AXES = (RcProduct("rc", 0.2), LoopDelay("eld", 0.5), PolePlace("pole", 0.2))
BOUNDS = ((0.5, 3.0), (0.2, 1.5), (0.0, 0.05), (0.0, 1.2))   # c1, c2, g, d


def pole_time(pole_hz):
    """tp in units of Ts for a pole at pole_hz."""
    return SAMPLE_RATE_HZ / (2.0 * np.pi * pole_hz)


def loop_of(c1, c2, g, d, pole_hz=DESIGN_POLE_HZ, tau=NOMINAL_DELAY):
    return Loop("second_order", (c1, c2), g=g, d=d, b=1.0 + d, tau=tau, tp=pole_time(pole_hz))


def requirements(guaranteed_snr_db):
    return Requirements(OSR, BITS, guaranteed_snr_db, max_dc_ntf=MAX_DC_NTF)


def box(rc_spread=0.2):
    """The variation box with the RC axis at rc_spread and the others as declared."""
    return (RcProduct("rc", rc_spread), *AXES[1:])


def worst_snr(loop, reach, steps=(0.5, 1.0), axes=AXES):
    """Lowest peak SNR on the corner diagonals out to reach, or -inf where another requirement breaks."""
    worst = np.inf
    for direction in [np.zeros(len(axes))] + diagonals(len(axes)):
        for distance in (*[reach * s for s in steps], reach):
            found = figures(varied(loop, axes, distance * direction), OSR, BITS)
            if not found.stable or found.msa < requirements(0).min_msa or found.dc_ntf > MAX_DC_NTF:
                return -np.inf
            worst = min(worst, found.peak_snr_db)
            if not direction.any():
                break
    return worst


@dataclass(frozen=True)
class Choice:
    c1: float
    c2: float
    g: float
    d: float
    guaranteed_snr_db: float
    s: float
    worst_direction: tuple


def _robust_start(reach, seed, axes):
    """Coefficients with the best worst-case SNR over the box scaled by reach."""
    def cost(x):
        value = worst_snr(loop_of(*x), reach, axes=axes)
        return 200.0 if not np.isfinite(value) else -value

    return differential_evolution(cost, BOUNDS, seed=seed, popsize=15, maxiter=60, tol=1e-6, polish=False).x


def _best_s(target_db, start, seed, search, axes):
    def cost(x):
        return -s_figure(loop_of(*x), axes, requirements(target_db), search)[0]

    population = np.random.default_rng(seed).uniform([b[0] for b in BOUNDS], [b[1] for b in BOUNDS], (24, len(BOUNDS)))
    population[0] = start
    found = differential_evolution(cost, BOUNDS, seed=seed, init=population, maxiter=25, tol=1e-6, polish=False)
    return found.x, -found.fun


def choose(search=Search(limit=3.0, stride=0.1, tolerance=2e-3), seed=SEED, step_db=0.25, log=print, axes=AXES):
    """The set with the highest guaranteed SNR (in steps of step_db) whose S over axes is at least TARGET_S."""
    start = _robust_start(TARGET_S, seed, axes)
    target = np.floor(worst_snr(loop_of(*start), TARGET_S, axes=axes) / step_db) * step_db
    log(f"robust start {np.round(start, 4)}, worst SNR {target:.2f} dB within {TARGET_S} of the box")
    while True:
        x, s = _best_s(target, start, seed, search, axes)
        log(f"guaranteed {target:.2f} dB: S {s:.3f} at {np.round(x, 4)}")
        if s >= TARGET_S:
            s, direction = s_figure(loop_of(*x), axes, requirements(target), search)
            return Choice(*map(float, x), float(target), float(s), tuple(float(v) for v in direction))
        start, target = x, target - step_db
