"""Reads the modulator's output code, its decisions and its offset from a transistor-level run.

A loop bench writes its waveforms with ngspice's wrdata under wr_vecnames and wr_singlescale:
a header of vector names, then a time column and one column a vector. The measured window
opens --settle cycles after RST falls, at a rising edge of the comparators' clock (CLKB), and
each cycle runs from one such edge to the next. The retimed code of a cycle is read halfway
through it, well after the delayed clock (CLKD) has loaded the flip-flops.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import coefficients, sizing
from .sizing import ALPHA

LEVELS = 7
THRESHOLDS = np.arange(-3, 4) * 2.0 / LEVELS     # quantizer thresholds in units of y
BITS = tuple(f"t{k}" for k in range(1, LEVELS + 1))
ALLOWANCE_S = 2e-9                                 # a retimed bit may move this long after CLKD rises
DAC_LAG_S = 1e-9                                 # CLKD's edge to the DAC's switching, flop and driver
# The comparators' clock edge starts about 0.12 ns ahead of CLKB's crossing and kicks the node
# out by some 18 % of itself before it, so the node's own value is read this long ahead.
NODE_LEAD_S = 0.5e-9

# vectors that every loop bench saves, as ngspice names them
VECTORS = {
    "bits": BITS,
    "reset": ("rst",),
    "clock": ("xdut.clkb", "xdut.clkd"),
    "node": ("xdut.yp", "xdut.yn"),
    "states": ("xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n"),
    "input": ("inp", "inn"),
}


class ReadoutError(ValueError):
    pass


def read_named(path):
    """{name: column} from a wrdata file with one header line of vector names; time is 'time'."""
    path = Path(path)
    try:
        with path.open() as stream:
            header = stream.readline().split()
            table = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReadoutError(f"{path}: {error}") from None
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
    if not names or names[0] != "time" or table.shape[1] != len(names) or table.shape[0] < 2:
        raise ReadoutError(f"{path}: header of {len(names)} names over {table.shape[1]} columns and {table.shape[0]} rows")
    if np.any(np.diff(table[:, 0]) < 0) or not np.all(np.isfinite(table)):
        raise ReadoutError(f"{path}: time runs backwards or a value is not finite")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def require(record, *names):
    missing = [name for name in names if name not in record]
    if missing:
        raise ReadoutError(f"the run did not save {', '.join(missing)}")
    return [record[name] for name in names]


def crossings(time, wave, level, direction=0):
    """Times at which wave crosses level (linear between points); direction +1 rising, -1 falling, 0 both."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


@dataclass(frozen=True)
class Window:
    edges: np.ndarray      # cycles + 1 sampling edges; cycle k runs from edges[k] to edges[k + 1]
    ones: np.ndarray       # retimed code of each cycle, as its count of ones

    @property
    def cycles(self):
        return len(self.ones)


def window(record, start, cycles, threshold):
    """The measured window of cycles sampling edges from the first CLKB rising edge after start."""
    time, clkb = record["time"], require(record, "xdut.clkb")[0]
    edges = crossings(time, clkb, threshold, +1)
    edges = edges[edges >= start][:cycles + 1]
    if len(edges) < cycles + 1:
        raise ReadoutError(f"the run has {max(len(edges) - 1, 0)} clock cycles after {start:g} s, {cycles} wanted")
    middles = 0.5 * (edges[:-1] + edges[1:])
    levels = np.array([np.interp(middles, time, bit) for bit in require(record, *BITS)])
    return Window(edges, np.sum(levels > threshold, axis=0))


def settled_window(record, settle, cycles, threshold):
    """The window of cycles that opens settle cycles after RST falls."""
    span = window(record, release(record, threshold), settle + cycles, threshold)
    return Window(span.edges[settle:], span.ones[settle:])


def release(record, threshold):
    """When RST falls for the last time."""
    falls = crossings(record["time"], require(record, "rst")[0], threshold, -1)
    if len(falls) == 0:
        raise ReadoutError("RST never falls in the run")
    return float(falls[-1])


def normalised(ones):
    """Output in full-scale units: (2 n - 7)/7."""
    return (2.0 * np.asarray(ones) - LEVELS) / LEVELS


def selected_level(y):
    """Count of ones that a quantizer with ideal thresholds gives for y (units of full scale)."""
    return np.sum(np.asarray(y)[..., None] > THRESHOLDS, axis=-1)


def wrong_codes(ones, y):
    """Cycles whose code is two levels or more from the level y selects, or one level off while
    y stands more than half a step (1/7) from the threshold between the two."""
    ones, y = np.asarray(ones), np.asarray(y)
    level = selected_level(y)
    apart = np.abs(ones - level)
    between = THRESHOLDS[np.clip(np.minimum(ones, level), 0, LEVELS - 1)]
    return (apart >= 2) | ((apart == 1) & (np.abs(y - between) > 1.0 / LEVELS))


def late_changes(record, edges, threshold, allowance=ALLOWANCE_S):
    """Cycles in which a retimed bit moves anywhere but within allowance after CLKD's rising edge."""
    time = record["time"]
    clkd = crossings(time, require(record, "xdut.clkd")[0], threshold, +1)
    moves = np.concatenate([crossings(time, bit, threshold) for bit in require(record, *BITS)])
    flagged = np.zeros(len(edges) - 1, dtype=bool)
    for k in range(len(edges) - 1):
        loads = clkd[(clkd > edges[k]) & (clkd < edges[k + 1])]
        for moment in moves[(moves >= edges[k]) & (moves < edges[k + 1])]:
            if not any(load <= moment <= load + allowance for load in loads):
                flagged[k] = True
    return flagged


def dac_update(record, edge):
    """When the DAC takes the code decided at edge: CLKD's next rising edge plus the flop and driver."""
    clkd = require(record, "xdut.clkd")[0]
    threshold = 0.5 * (np.max(clkd) + np.min(clkd))
    loads = crossings(record["time"], clkd, threshold, +1)
    loads = loads[loads > edge]
    if len(loads) == 0:
        raise ReadoutError(f"the run ends before the DAC takes the code decided at {edge:g} s")
    return loads[0] + DAC_LAG_S


def node_at(record, moments, scale=ALPHA):
    """Differential summing node at the given instants, in units of y of scale volts each. The
    decision checks read it at the design's scale, against which the ladder is drawn."""
    if not scale > 0:
        raise ReadoutError(f"node scale {scale} V a unit")
    yp, yn = require(record, *VECTORS["node"])
    return np.interp(moments, record["time"], yp - yn) / scale


def node_before(record, edges, scale=ALPHA):
    """The node just before each sampling edge, ahead of the comparators' kickback, in units of y."""
    return node_at(record, np.asarray(edges) - NODE_LEAD_S, scale)


def decision_errors(record, span, threshold):
    """Cycles of the window that hold a decision error of either kind."""
    y = node_at(record, span.edges[:-1])
    return int(np.sum(wrong_codes(span.ones, y) | late_changes(record, span.edges, threshold)))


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


def time_mean(time, wave, start, stop):
    """Mean of a waveform over [start, stop], trapezoidal between the saved points."""
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    w = np.interp(t, time, wave)
    return float(np.sum(0.5 * (w[1:] + w[:-1]) * np.diff(t)) / (stop - start))


@dataclass(frozen=True)
class Offset:
    """Input-referred offset of the loop, in units of full scale.

    The first integrator holds mean(v) = u + input_side - g mean(x2) - (its change)/(c1 N) over any
    window, so input_side follows from the window's codes, input, state change and mean x2. The
    quantizer-side offset is what the decisions add to y on average: mean(v) - mean(y). Through the
    loop's finite DC gain the two reach the output as (input_side + g quantizer_side)/(1 + g(1 + d)).
    """
    input_side: float
    quantizer_side: float
    g: float
    d: float

    @property
    def total(self):
        return (self.input_side + self.g * self.quantizer_side) / (1.0 + self.g * (1.0 + self.d))


def offset_of(mean_v, mean_u, x1_change, mean_x2, mean_y, c1, g, d, cycles):
    """Offset from a window's means (all in units of full scale or of the state)."""
    if cycles <= 0:
        raise ReadoutError("no cycles in the window")
    input_side = mean_v - mean_u + x1_change / (c1 * cycles) + g * mean_x2
    return Offset(input_side, mean_v - mean_y, g, d)


def loop_offset(record, span, table):
    """Offset of a transistor run over its window, with the circuit's own scales."""
    loop, sizes = table["loop"], sizing.size(table)
    time = record["time"]
    start, stop = (dac_update(record, edge) for edge in span.edges[[0, -1]])
    x1p, x1n, x2p, x2n = require(record, *VECTORS["states"])
    inp, inn = require(record, *VECTORS["input"])
    x1 = np.interp([start, stop], time, x1p - x1n) / sizes.output_scale[0]
    return offset_of(mean_v=float(np.mean(normalised(span.ones))),
                     mean_u=time_mean(time, inp - inn, start, stop) / sizing.FULL_SCALE,
                     x1_change=float(x1[1] - x1[0]),
                     mean_x2=time_mean(time, x2p - x2n, start, stop) / sizes.output_scale[1],
                     mean_y=float(np.mean(node_at(record, span.edges[:-1]))),
                     c1=loop["c1"], g=loop["g"], d=loop["d"], cycles=span.cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a modulator run")
    parser.add_argument("figure", choices=["dc", "tone", "offset"])
    parser.add_argument("--file", default="codes.txt")
    parser.add_argument("--settle", type=int, required=True, help="cycles between RST falling and the window")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--input", type=float, default=None, help="DC input in full-scale units")
    parser.add_argument("--first", type=int, default=None, help="dc: also the code error of the window's first cycles")
    parser.add_argument("--settled", action="store_true",
                        help="dc: also the long-run code error that the window predicts, corrected for the integrators' state")
    parser.add_argument("--coefficients", default="design/coefficients.toml")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2.0
    record = read_named(folder / arguments.file)
    span = settled_window(record, arguments.settle, arguments.cycles, threshold)

    if arguments.figure == "dc":
        if arguments.input is None:
            parser.error("dc needs --input")
        print(f"code_error_pct = {code_error_pct(span.ones, arguments.input):.4f}")
        print(f"mean_code = {np.mean(span.ones):.4f}")
        if arguments.first is not None:
            if not 0 < arguments.first <= span.cycles:
                parser.error(f"--first {arguments.first} is not within the window's {span.cycles} cycles")
            print(f"first_code_error_pct = {code_error_pct(span.ones[:arguments.first], arguments.input):.4f}")
        if arguments.settled:
            settled = loop_offset(record, span, coefficients.read(arguments.coefficients))
            print(f"settled_code_error_pct = {settled.total * 100.0:.4f}")
    elif arguments.figure == "tone":
        y = node_at(record, span.edges[:-1])
        print(f"end_run_max = {end_run_max(span.ones)}")
        print(f"qrms_tran_db = {20 * np.log10(np.sqrt(np.mean(y ** 2))):.4f}")
    else:
        offset = loop_offset(record, span, coefficients.read(arguments.coefficients))
        print(f"offset_mv = {offset.total * sizing.FULL_SCALE * 1e3:.4f}")
        print(f"input_side_mv = {offset.input_side * sizing.FULL_SCALE * 1e3:.4f}")
        print(f"quantizer_side_mv = {offset.quantizer_side * sizing.FULL_SCALE * 1e3:.4f}")
    print(f"decision_errors = {decision_errors(record, span, threshold)}")
    print(f"cycles = {span.cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
