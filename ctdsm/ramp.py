"""The modulator's start from a slow supply ramp.

The ramp deck brings the supply up over --ramp seconds with RST high and the clock stopped, at a
step that suits a circuit with nothing clocked, and writes every node's voltage 50 ns before the
clock starts. The release deck goes on from that state with the loop benches' own solver
settings: the clock starts, RST falls 2 us after the end of the ramp, and the mean code over the
window is read as the dc bench reads it.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import blocks, readout

RAMP_DECK = "benches/ramp.sp"
RELEASE_DECK = "benches/ramp_release.sp"
STATE = "state.ic"
RECORDED = re.compile(r"^\*\s*Recorded at simulation time:\s*(\S+)\s*$", re.MULTILINE)
NODE = re.compile(r"^\.ic v\([^)]+\) = \S+\s*$", re.MULTILINE)


def check_state(path, ramp_s):
    """The state file's recorded time, after refusing a file that is missing, holds no node or
    was written before the ramp ended."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise readout.ReadoutError(f"no state from the ramp: {error}") from None
    recorded = RECORDED.search(text)
    if recorded is None or not NODE.search(text):
        raise readout.ReadoutError(f"{path} holds no recorded time or no node voltage")
    try:
        moment = float(recorded.group(1))
    except ValueError:
        raise readout.ReadoutError(f"{path}: recorded time {recorded.group(1)!r}") from None
    if not moment >= ramp_s:
        raise readout.ReadoutError(f"{path} was recorded at {moment:g} s, before the {ramp_s:g} s ramp ended")
    return moment


def main(argv=None):
    parser = argparse.ArgumentParser(description="the modulator's start from a slow supply ramp")
    parser.add_argument("--ramp", type=float, default=100e-6, help="supply ramp time, seconds")
    parser.add_argument("--input", type=float, default=0.5, help="DC input in full-scale units")
    parser.add_argument("--settle", type=int, default=5)
    parser.add_argument("--cycles", type=int, default=60)
    arguments = parser.parse_args(argv)

    try:
        folder = Path(blocks.setting("SIGNOFF_DIR"))
        threshold = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2.0
        ramp = blocks.run_deck("ramp", folder, RAMP_DECK, {"t_ramp": f"{arguments.ramp:g}",
                                                           "vin_fs": f"{arguments.input:g}"})
        state = folder / "ramp" / STATE
        check_state(state, arguments.ramp)
        ends = blocks.require(ramp, "ramp", "vcm_end_v", "x1_cm_v", "x2_cm_v")
        blocks.run_deck("release", folder, RELEASE_DECK,
                        {"vin_fs": f"{arguments.input:g}", "settle": str(arguments.settle),
                         "cycles": str(arguments.cycles)}, includes=[state])
        record = readout.read_named(folder / "release" / "codes.txt")
        span = readout.settled_window(record, arguments.settle, arguments.cycles, threshold)
        errors = readout.decision_errors(record, span, threshold)
    except (blocks.BlockError, readout.ReadoutError, OSError, ValueError) as error:
        print(f"error: {error}")
        return 1

    for name, value in zip(("vcm_end_v", "x1_cm_v", "x2_cm_v"), ends):
        print(f"{name} = {value:.4f}")
    print(f"code_error_pct = {readout.code_error_pct(span.ones, arguments.input):.4f}")
    print(f"mean_code = {np.mean(span.ones):.4f}")
    print(f"decision_errors = {errors}")
    print(f"cycles = {span.cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
