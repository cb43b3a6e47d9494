"""Continuous-time loop filters and their exact sampled-data noise transfer function.

Time is normalised to the sampling period Ts. Each integrator is c/(s Ts) followed by a
parasitic pole 1/(1 + s tp), and may leak at a rate set by its op-amp's DC gain. The main DAC
and the direct path are NRZ and switch tau after the sampling edge, so at the sampling instant
both still hold the previous code.
"""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.linalg import expm, solve_discrete_lyapunov


@dataclass(frozen=True)
class Loop:
    """A feed-forward loop of integrators.

    topology "second_order": x1' = c1 (u - v - g x2), x2' = c2 x1, y = a1 x1 + a2 x2 - d v + b u
    topology "third_order":  x1' = c1 (u - v), x2' = c2 (x1 - g x3), x3' = c3 x2,
                             y = a1 x1 + a2 x2 + a3 x3 - d v + b u
    """

    topology: str
    c: tuple
    g: float
    d: float
    a: tuple = None
    b: float = 0.0
    tau: float = 0.0
    tau_fall: float = None   # delay of a falling code; None takes tau
    tp: float = 0.0          # or one pole time for each integrator
    leak: tuple = None       # each integrator's loss rate in 1/Ts: w' = in - leak w

    def __post_init__(self):
        orders = {"second_order": 2, "third_order": 3}
        if self.topology not in orders:
            raise ValueError(f"unknown topology {self.topology!r}")
        if len(self.c) != orders[self.topology]:
            raise ValueError(f"{self.topology} takes {orders[self.topology]} integrator coefficients")
        if self.a is None:
            object.__setattr__(self, "a", (1.0,) * len(self.c))
        if self.leak is None:
            object.__setattr__(self, "leak", (0.0,) * len(self.c))
        if len(self.leak) != len(self.c):
            raise ValueError("one leak rate for each integrator")
        if self.tau_fall is None:
            object.__setattr__(self, "tau_fall", self.tau)
        if not (0.0 <= self.tau < 1.0 and 0.0 <= self.tau_fall < 1.0):
            raise ValueError("the loop delay must lie within one sampling period")

    @property
    def order(self):
        return len(self.c)


def integrator_inputs(loop):
    """Matrices of the integrator inputs: in = M x + p u - q v, in units of 1/Ts."""
    n = loop.order
    coupling = np.zeros((n, n))
    if loop.topology == "second_order":
        coupling[0, 1] = -loop.g
        coupling[1, 0] = 1.0
    else:
        coupling[1, 0] = 1.0
        coupling[1, 2] = -loop.g
        coupling[2, 1] = 1.0
    scale = np.asarray(loop.c, dtype=float)
    from_input = np.zeros(n)
    from_input[0] = 1.0
    return scale[:, None] * coupling, scale * from_input, scale * from_input


def state_space(loop):
    """(A, Bu, Bv, Cx): x' = A x + Bu u + Bv v, and the loop filter's part of y is Cx x.

    The state holds each integrator's ideal output w and, behind the parasitic pole, its
    output x: w' = in - leak w, x' = (w - x)/tp. With tp = 0 the pole is left out.
    """
    coupling, from_input, from_dac = integrator_inputs(loop)
    n = loop.order
    poles = np.broadcast_to(np.asarray(loop.tp, dtype=float), (n,))
    if np.any(poles > 0) and not np.all(poles > 0):
        raise ValueError("either every integrator has a parasitic pole or none has")
    if not np.all(poles > 0):
        return coupling - np.diag(loop.leak), from_input, -from_dac, np.asarray(loop.a, dtype=float)
    size = 2 * n
    a = np.zeros((size, size))
    bu, bv, cx = np.zeros(size), np.zeros(size), np.zeros(size)
    for k in range(n):
        w, x = 2 * k, 2 * k + 1
        for j in range(n):
            a[w, 2 * j + 1] = coupling[k, j]
        a[w, w] = -loop.leak[k]
        bu[w], bv[w] = from_input[k], -from_dac[k]
        a[x, w], a[x, x] = 1.0 / poles[k], -1.0 / poles[k]
        cx[x] = loop.a[k]
    return a, bu, bv, cx


def _held_input(a, b, start, stop):
    """Integral of exp(a (stop - s)) b ds for s from start to stop, with b held constant."""
    size = a.shape[0]
    block = np.zeros((size + 1, size + 1))
    block[:size, :size] = a
    block[:size, size] = b
    return expm(block * (stop - start))[:size, size]


@dataclass(frozen=True)
class SampledLoop:
    """Closed loop at the sampling instants, with the quantizer as additive noise e.

    z = [x, v_previous]; z[n+1] = A z[n] + B e[n]; v[n] = C z[n] + e[n].
    """

    a: np.ndarray
    b: np.ndarray
    c: np.ndarray
    open_a: np.ndarray = field(repr=False)


def dac_drive(a, bv, tau, start=0.0):
    """(late, early): the drive of the state from start to Ts by this cycle's code, which the DAC
    takes from tau on, and by the last code, which it holds up to tau."""
    late = _held_input(a, bv, max(tau, start), 1.0)
    early = expm(a * (1.0 - tau)) @ _held_input(a, bv, start, tau) if start < tau else np.zeros(a.shape[0])
    return late, early


def sample(loop):
    """The loop at its sampling instants. A linear loop has one delay, so the DAC steps at tau
    whichever way the code moves; the time-domain runs take tau_fall for a falling code."""
    a, _, bv, cx = state_space(loop)
    size = a.shape[0]
    phi = expm(a)
    late, early = dac_drive(a, bv, loop.tau)
    open_a = np.zeros((size + 1, size + 1))
    open_a[:size, :size] = phi
    open_a[:size, size] = early
    b = np.append(late, 1.0)
    c = np.append(cx, -loop.d)
    return SampledLoop(open_a + np.outer(b, c), b, c, open_a)


def ntf_of(sampled, z):
    """NTF(z) of a sampled loop at the complex points z."""
    z = np.atleast_1d(np.asarray(z, dtype=complex))
    size = sampled.a.shape[0]
    systems = z.reshape(-1, 1, 1) * np.eye(size) - sampled.a
    right = np.broadcast_to(sampled.b, (systems.shape[0], size))[..., None]
    return (1.0 + np.linalg.solve(systems, right)[..., 0] @ sampled.c).reshape(z.shape)


def ntf(loop, z):
    return ntf_of(sample(loop), z)


def poles(loop):
    return np.linalg.eigvals(sample(loop).a)


def noise_gain_power_of(sampled):
    """(1/2 pi) of the integral of |NTF - 1|^2 over the circle, exactly, as the impulse response's energy."""
    gram = solve_discrete_lyapunov(sampled.a, np.outer(sampled.b, sampled.b))
    return float(sampled.c @ gram @ sampled.c)


def noise_gain_power(loop):
    return noise_gain_power_of(sample(loop))


def with_changes(loop, **changes):
    return replace(loop, **changes)
