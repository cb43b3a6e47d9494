"""Reads the modulator's output code and states from a transistor-level run.

A run writes its waveforms with ngspice's wrdata: for each saved vector a column pair of
time and value. The thermometer bits are read once a cycle, half a period after the
clock's rising edge, where the retimed code is settled.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import coefficients, sizing
from .sizing import ALPHA

LEVELS = 7


class ReadoutError(ValueError):
    pass


def read_wrdata(path, count):
    """(time, values[count, samples]) from a wrdata file of count vectors."""
    path = Path(path)
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReadoutError(f"{path}: {error}") from None
    if table.shape[1] != 2 * count or table.shape[0] < 2:
        raise ReadoutError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {2 * count} columns")
    time = table[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(table)):
        raise ReadoutError(f"{path}: time runs backwards or a value is not finite")
    return time, table[:, 1::2].T


def sample_times(first_edge, period, count, phase=0.5):
    return first_edge + (np.arange(count) + phase) * period


def ones_count(time, bits, times, threshold):
    """Number of thermometer bits above threshold at each of times."""
    if times[0] < time[0] or times[-1] > time[-1]:
        raise ReadoutError("the run does not cover every sampling instant")
    levels = np.array([np.interp(times, time, bit) for bit in bits])
    return np.sum(levels > threshold, axis=0)


def normalised(ones):
    """Output in full-scale units: (2 n - 7)/7."""
    return (2.0 * np.asarray(ones) - LEVELS) / LEVELS


def code_error_pct(ones, input_fs):
    """Mean output minus the input, in percent of full scale."""
    return float((np.mean(normalised(ones)) - input_fs) * 100.0)


def end_run_max(ones):
    """Longest run of cycles that hold one end code (all zeros or all ones)."""
    longest = current = 0
    previous = None
    for value in np.asarray(ones):
        ends = value in (0, LEVELS)
        current = current + 1 if ends and value == previous else int(ends)
        longest = max(longest, current)
        previous = value
    return longest


def state_corrected_mean(ones, first_state, last_state, charge_scale):
    """Long-run mean output estimated from a short window of codes and the first integrator's state.

    Whatever the window's mean output leaves of the first integrator's input is left on C1,
    so the long-run mean is the window's mean plus the change of the first integrator's
    differential output (V) times charge_scale = R1 C1 / Ts (full-scale units per V), over the
    cycles. The state is read at the clock edges that open and close the window.
    """
    cycles = len(ones)
    if cycles == 0:
        raise ReadoutError("no cycles in the window")
    return float(np.mean(normalised(ones)) + (last_state - first_state) * charge_scale / cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a modulator run")
    parser.add_argument("figure", choices=["dc", "tone", "offset"])
    parser.add_argument("--file", default="codes.txt")
    parser.add_argument("--first-edge", type=float, required=True, help="first measured clock edge, s")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--period", type=float, default=50e-9)
    parser.add_argument("--input", type=float, default=None, help="DC input in full-scale units")
    parser.add_argument("--coefficients", default="design/coefficients.toml")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2.0
    vectors = {"dc": 7, "tone": 9, "offset": 9}[arguments.figure]
    time, values = read_wrdata(folder / arguments.file, vectors)
    times = sample_times(arguments.first_edge, arguments.period, arguments.cycles)
    ones = ones_count(time, values[:7], times, threshold)

    if arguments.figure == "dc":
        if arguments.input is None:
            parser.error("dc needs --input")
        print(f"code_error_pct = {code_error_pct(ones, arguments.input):.4f}")
        print(f"mean_code = {np.mean(ones):.4f}")
    elif arguments.figure == "tone":
        edges = times - arguments.period * 0.5
        node = np.interp(edges, time, values[7] - values[8])
        print(f"end_run_max = {end_run_max(ones)}")
        print(f"qrms_tran_db = {20 * np.log10(np.sqrt(np.mean(node ** 2)) / ALPHA):.4f}")
    else:
        table = coefficients.read(arguments.coefficients)
        sizes = sizing.size(table)
        charge_scale = sizes.r1_ohm * sizes.c1_f * table["design"]["sample_rate_hz"]
        window = arguments.first_edge + np.array([0, arguments.cycles]) * arguments.period
        state = np.interp(window, time, values[7] - values[8])
        estimate = state_corrected_mean(ones, state[0], state[1], charge_scale)
        print(f"offset_mv = {estimate * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
