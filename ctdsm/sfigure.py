"""The S-figure: the largest normalised variation cube around the nominal loop inside which
every requirement holds, taken along the cube's corner diagonals (De Vuyst, Rombouts and
Gielen, section IV-A and IV-B).
"""

import itertools
from dataclasses import dataclass, replace

import numpy as np

from .loop import Loop


@dataclass(frozen=True)
class Axis:
    """One normalised variation: at delta = +-1 the parameter sits at the edge of its range."""

    name: str
    spread: float

    def apply(self, loop, delta):
        raise NotImplementedError


class RcProduct(Axis):
    """The RC product grows by spread x delta, so every integrator coefficient divides by it."""

    def apply(self, loop, delta):
        factor = 1.0 + self.spread * delta
        if factor <= 0:
            raise ValueError("RC product at or below zero")
        return replace(loop, c=tuple(c / factor for c in loop.c))


class Coefficient(Axis):
    """The integrator coefficients grow by spread x delta (the reference paper's axis, eq. 4)."""

    def apply(self, loop, delta):
        return replace(loop, c=tuple(c * (1.0 + self.spread * delta) for c in loop.c))


class LoopDelay(Axis):
    """Excess loop delay around its nominal value."""

    def apply(self, loop, delta):
        return replace(loop, tau=loop.tau * (1.0 + self.spread * delta))


class PolePlace(Axis):
    """The integrators' parasitic pole frequency 1/(2 pi tp) moves by spread x delta."""

    def apply(self, loop, delta):
        return replace(loop, tp=loop.tp / (1.0 + self.spread * delta))


def varied(loop, axes, deltas):
    for axis, delta in zip(axes, deltas):
        loop = axis.apply(loop, delta)
    return loop


def breaks(loop, axes, requirements, deltas, only=None):
    try:
        failures = requirements.failures(varied(loop, axes, deltas))
    except (ValueError, np.linalg.LinAlgError):
        return True
    return bool([name for name in failures if only is None or name in only])


@dataclass(frozen=True)
class Search:
    """A coarse sweep up to limit in steps of stride, then bisection to tolerance."""

    limit: float = 4.0
    stride: float = 0.1
    tolerance: float = 1e-3


def local_s(loop, axes, requirements, direction, search=Search(), only=None):
    """Distance along direction (a vector of +-1) to the first broken requirement, capped at search.limit."""
    direction = np.asarray(direction, dtype=float)
    if breaks(loop, axes, requirements, 0 * direction, only):
        return 0.0
    passed = 0.0
    for distance in np.arange(search.stride, search.limit + search.stride / 2, search.stride):
        if breaks(loop, axes, requirements, distance * direction, only):
            failed = distance
            break
        passed = distance
    else:
        return search.limit
    while failed - passed > search.tolerance:
        middle = (passed + failed) / 2.0
        if breaks(loop, axes, requirements, middle * direction, only):
            failed = middle
        else:
            passed = middle
    return (passed + failed) / 2.0


def diagonals(count):
    return [np.array(signs) for signs in itertools.product((-1.0, 1.0), repeat=count)]


def s_figure(loop, axes, requirements, search=Search()):
    """(S, direction): the smallest local S over the corner diagonals and where it lies."""
    return smallest((local_s(loop, axes, requirements, direction, search), tuple(direction))
                    for direction in diagonals(len(axes)))


def smallest(pairs):
    """The pair with the smallest first value; ties keep the first one seen."""
    best = None
    for pair in pairs:
        if best is None or pair[0] < best[0]:
            best = pair
    if best is None:
        raise ValueError("no local S was computed")
    return best
