"""The -6 dBFS tone on transistors and in the model at the same corner.

The transistor loop runs the tone deck. The model runs the same tone closed loop from the same
release, with the block parameters that this command simulates itself, and the two quantizer-input
rms values over the measured window are compared. The model's loop filter is also replayed open
loop on the transistors' own codes and input, restarted from their state every 32 cycles, and its
quantizer input is compared with theirs cycle by cycle.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, coefficients, model, readout, sizing
from .simulate import replay, run, state_of

TONE_DECK = "benches/tone.sp"
TONE_FS = 0.5                 # as in the tone deck
TONE_HZ = 390.625e3
POINTS = 50                   # input points a cycle in the replay, one per ns
SLOPE_SPAN_S = 0.5e-9
SEGMENT = 32                  # cycles of open-loop replay between restarts, two thirds of the resonance


def model_window(nominal, circuit, clock, release, first, cycles, period):
    """The model's y over the measured window. The model's quantizer starts at the run's first
    clock edge with the integrators in reset, which lets them go at release; first is the
    window's first edge."""
    before = clock[clock < release]
    if len(before) == 0:
        raise readout.ReadoutError("no clock edge before RST falls")
    start = float(before[0])
    hold = len(before) - 1
    fraction = (release - before[-1]) / period
    skip = int(round((first - start) / period))
    total = skip + cycles
    loop = model.loop_of(nominal, circuit)
    _, y, _, _ = run(loop, total, amplitude=TONE_FS, frequency=TONE_HZ * period,
                     phase=2.0 * math.pi * TONE_HZ * start, offsets=circuit.thresholds,
                     weights=circuit.dac_units, eld_weights=circuit.eld_units,
                     held=model.thermal_noise(circuit, total), hold=hold, release=fraction)
    return y[skip:]


def input_points(record, edges, points=POINTS):
    """The input in full-scale units at points + 1 even instants across each cycle."""
    inp, inn = readout.require(record, *readout.VECTORS["input"])
    share = np.arange(points + 1) / points
    moments = edges[:-1, None] + share[None, :] * np.diff(edges)[:, None]
    return np.interp(moments, record["time"], inp - inn) / sizing.FULL_SCALE


def integrator_outputs(record, moment, sizes):
    """x1 and x2 at moment, in units of each integrator's output scale."""
    x1p, x1n, x2p, x2n = readout.require(record, *readout.VECTORS["states"])
    time = record["time"]
    return np.array([np.interp(moment, time, x1p - x1n) / sizes.output_scale[0],
                     np.interp(moment, time, x2p - x2n) / sizes.output_scale[1]])


def integrator_slopes(record, moment, sizes, period):
    """Rate of change of x1 and x2 at moment, in units of their output scales per period.

    The central difference spans SLOPE_SPAN_S each side. Both outputs run straight there, because
    the DACs switch some 4 ns after the edge and the comparators' kickback stays on the node."""
    time = readout.require(record, "time")[0]
    if moment - SLOPE_SPAN_S < time[0] or moment + SLOPE_SPAN_S > time[-1]:
        raise readout.ReadoutError(f"the run does not cover {moment:g} s +- {SLOPE_SPAN_S:g} s")
    before = integrator_outputs(record, moment - SLOPE_SPAN_S, sizes)
    after = integrator_outputs(record, moment + SLOPE_SPAN_S, sizes)
    return (after - before) * period / (2.0 * SLOPE_SPAN_S)


def replay_error_db(y_model, y_transistors, u):
    """rms of the model's y less the transistors', against the rms of the transistors' y - u."""
    y_model, y_transistors, u = (np.asarray(values, dtype=float) for values in (y_model, y_transistors, u))
    if not y_model.shape == y_transistors.shape == u.shape or y_model.ndim != 1 or len(u) == 0:
        raise ValueError("one model value, transistor value and input for each cycle")
    if not (np.all(np.isfinite(y_model)) and np.all(np.isfinite(y_transistors)) and np.all(np.isfinite(u))):
        raise ValueError("a value is not finite")
    reference = np.sqrt(np.mean((y_transistors - u) ** 2))
    if reference == 0:
        raise ValueError("the transistors' y equals u throughout")
    return float(20.0 * np.log10(np.sqrt(np.mean((y_model - y_transistors) ** 2)) / reference))


def segmented_replay(loop, ones, u, state_at, previous, weights=None, eld_weights=None, segment=None):
    """The replay's y, restarted every segment cycles from state_at(n), the state at cycle n.

    Run open loop over a whole window, the loop filter builds up near its resonance (49 cycles,
    close to the tone) whatever error follows the tone. A DAC delay that is off by dt puts c1 dt v
    into x1 each cycle, so 0.05 ns moved the figure of a 128-cycle replay by about 4 dB. A
    restart every SEGMENT cycles keeps that build-up out, while c1, d and the DAC still act on
    every cycle. Shorter segments hide the resonator: at 16 cycles g at half its value went
    unseen."""
    segment = SEGMENT if segment is None else segment
    if not (isinstance(segment, int) and segment >= 1):
        raise ValueError("a segment holds one cycle or more")
    ones = np.asarray(ones)
    pieces = []
    for first in range(0, len(ones), segment):
        before = previous if first == 0 else int(ones[first - 1])
        pieces.append(replay(loop, ones[first:first + segment], u[first:first + segment], state_at(first), before,
                             weights=weights, eld_weights=eld_weights))
    return np.concatenate(pieces) if pieces else np.zeros(0)


def replay_window(record, settle, cycles, threshold, loop, circuit, sizes):
    """(model's y, transistors' y, u at each edge) over the window, the model's loop filter driven
    by the transistors' codes and input from their state at the first edge of each segment."""
    if settle < 1:
        raise readout.ReadoutError("the replay takes the code of the cycle before the window")
    span = readout.window(record, readout.release(record, threshold), settle + cycles, threshold)
    edges, ones, previous = span.edges[settle:], span.ones[settle:], int(span.ones[settle - 1])
    u = input_points(record, edges)
    period = float(np.mean(np.diff(edges)))

    def state_at(n):
        return state_of(loop, integrator_outputs(record, edges[n], sizes),
                        integrator_slopes(record, edges[n], sizes, period))

    y_model = segmented_replay(loop, ones, u, state_at, previous,
                               weights=circuit.dac_units, eld_weights=circuit.eld_units)
    y_transistors = readout.node_before(record, edges[:-1], circuit.node_scale_v)
    return y_model, y_transistors, u[:, 0]


def rms_db(y):
    return float(20.0 * np.log10(np.sqrt(np.mean(np.asarray(y) ** 2))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=int, default=5)
    parser.add_argument("--cycles", type=int, default=128)
    parser.add_argument("--coefficients", default="design/coefficients.toml")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(blocks.setting("SIGNOFF_DIR"))
        threshold = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2.0
        table = coefficients.read(arguments.coefficients)
        period = 1.0 / table["design"]["sample_rate_hz"]

        # transistors
        blocks.run_deck("loop", folder, TONE_DECK, {"cycles": str(arguments.cycles)})
        record = readout.read_named(folder / "loop" / "codes.txt")
        span = readout.settled_window(record, arguments.settle, arguments.cycles, threshold)
        print(f"end_run_max = {readout.end_run_max(span.ones)}")
        print(f"decision_errors = {readout.decision_errors(record, span, threshold)}")
        print(f"cycles = {span.cycles}", flush=True)

        # model from its own block decks
        circuit, _ = blocks.measure(folder, table)
        nominal = model.nominal_of(table)
        for line in model.parameter_lines(nominal, circuit):
            print(line)
        y_transistors = readout.node_before(record, span.edges[:-1], circuit.node_scale_v)
        clock = readout.crossings(record["time"], readout.require(record, "xdut.clkb")[0], threshold, +1)
        release = readout.release(record, threshold)
        y_model = model_window(nominal, circuit, clock, release, float(span.edges[0]), arguments.cycles, period)
        replayed, replay_transistors, u = replay_window(record, arguments.settle, arguments.cycles, threshold,
                                                        model.loop_of(nominal, circuit), circuit, sizing.size(table))
        replay_error = replay_error_db(replayed, replay_transistors, u)
    except (blocks.BlockError, readout.ReadoutError, coefficients.CoefficientError, OSError, ValueError) as error:
        print(f"error: {error}")
        return 1

    print(f"qrms_tran_db = {rms_db(y_transistors):.4f}")
    print(f"qrms_model_db = {rms_db(y_model):.4f}")
    print(f"qrms_error_db = {rms_db(y_model) - rms_db(y_transistors):.4f}")
    print(f"replay_error_db = {replay_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
