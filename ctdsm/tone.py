"""The -6 dBFS tone on transistors and in the model at the same corner.

The transistor loop runs the tone deck; the model runs the same tone from the same instant with
the block parameters that this command simulates itself, and the two quantizer-input rms values
over the measured window are compared.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, coefficients, model, readout
from .simulate import run

TONE_DECK = "benches/tone.sp"
TONE_FS = 0.5                 # as in the tone deck
TONE_HZ = 390.625e3


def model_window(nominal, circuit, start, first, cycles, period):
    """The model's y over the measured window, started from zero state at the clock edge start
    (the last one before RST falls); first is the window's first edge."""
    skip = int(round((first - start) / period))
    loop = model.loop_of(nominal, circuit)
    total = skip + cycles
    _, y, _, _ = run(loop, total, amplitude=TONE_FS, frequency=TONE_HZ * period,
                     phase=2.0 * math.pi * TONE_HZ * start, offsets=circuit.thresholds,
                     weights=circuit.dac_units, held=model.thermal_noise(circuit, total))
    return y[skip:]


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

        # transistors
        blocks.run_deck("loop", folder, TONE_DECK, {"cycles": str(arguments.cycles)})
        record = readout.read_named(folder / "loop" / "codes.txt")
        span = readout.settled_window(record, arguments.settle, arguments.cycles, threshold)
        y_transistors = readout.node_at(record, span.edges[:-1])
        print(f"end_run_max = {readout.end_run_max(span.ones)}")
        print(f"decision_errors = {readout.decision_errors(record, span, threshold)}")
        print(f"cycles = {span.cycles}")
        print(f"qrms_tran_db = {rms_db(y_transistors):.4f}", flush=True)

        # model from its own block decks
        circuit, _ = blocks.measure(folder, table)
        edges = readout.crossings(record["time"], readout.require(record, "xdut.clkb")[0], threshold, +1)
        release = readout.release(record, threshold)
        before = edges[edges <= release]
        if len(before) == 0:
            raise readout.ReadoutError("no clock edge before RST falls")
        period = 1.0 / table["design"]["sample_rate_hz"]
        nominal = model.nominal_of(table)
        y_model = model_window(nominal, circuit, float(before[-1]), float(span.edges[0]), arguments.cycles, period)
    except (blocks.BlockError, readout.ReadoutError, coefficients.CoefficientError, OSError) as error:
        print(f"error: {error}")
        return 1

    for line in model.parameter_lines(nominal, circuit):
        print(line)
    print(f"qrms_model_db = {rms_db(y_model):.4f}")
    print(f"qrms_error_db = {rms_db(y_model) - rms_db(y_transistors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
