"""A loop bench started from a supply ramp in two runs.

The ramp deck brings the supply up over --ramp seconds with RST high and the clock stopped, at a
step that suits a circuit with nothing clocked, and writes every node's voltage 50 ns before the
clock starts. The loop deck then goes on from that state with its own solver settings: its
supply and RST stand at their values from its start, its clock starts at 50 ns, and RST falls
--release later, by default 75 ns, halfway between the second and third rising edges. Both decks include the same
cells under the same header, so a mismatch sample draws alike in both. The loop deck's figures
are printed again, and --readout reads its waveforms with ctdsm.readout.

A single run of the harness steps at the loop's 1 ns limit through the 1.55 us that it waits for
the DAC's bias, and clocks 5.5 cycles before RST falls; in an offset sample the two took 29 % and
14 % of the steps. Here the ramp deck's step is the ramp's thousandth, and never under 10 ns.
"""

import argparse
import os
import re
import shlex
import sys
from pathlib import Path

from . import blocks, readout

RAMP_DECK = "benches/ramp.sp"
STATE = "state.ic"
CLOCK_AFTER_RAMP_S = 1.95e-6       # by default RST falls 2.025 us after the ramp
LOOP_CLOCK = "50n"                 # the loop deck's clock start
RECORDED = re.compile(r"^\*\s*Recorded at simulation time:\s*(\S+)\s*$", re.MULTILINE)
NODE = re.compile(r"^\.ic v\([^)]+\) = \S+\s*$", re.MULTILINE)
ASSIGNMENT = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
# a .meas result: the value, then where ngspice measured it
MEASURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+(?:from|to|at|targ|trig)=\s*\S+)+\s*$")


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


def assignments(items):
    """{name: value} from NAME=VALUE strings."""
    found = {}
    for item in items:
        match = ASSIGNMENT.match(item)
        if match is None:
            raise ValueError(f"not a NAME=VALUE parameter: {item!r}")
        found[match.group(1)] = match.group(2)
    return found


def measures(log):
    """{name: value} of the .meas results in an ngspice log."""
    return {match.group(1): float(match.group(2)) for match in map(MEASURE.match, log.splitlines()) if match}


def main(argv=None):
    parser = argparse.ArgumentParser(description="a loop bench started from a supply ramp")
    parser.add_argument("deck", help="the loop deck, which includes benches/modulator.spice")
    parser.add_argument("--ramp", type=float, default=100e-6, help="supply ramp time, seconds")
    parser.add_argument("--clock", type=float, default=None,
                        help="clock start from the ramp's start, seconds (default: 1.95 us after the ramp)")
    parser.add_argument("--release", type=float, default=75e-9,
                        help="RST falls this long after the clock starts, seconds, halfway between two edges")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE set in both decks")
    parser.add_argument("--readout", default=None, help="arguments of ctdsm.readout for the loop deck's waveforms")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(blocks.setting("SIGNOFF_DIR"))
        params = assignments(arguments.param)
        clock = arguments.ramp + CLOCK_AFTER_RAMP_S if arguments.clock is None else arguments.clock
        halves = arguments.release / 25e-9
        if not (abs(halves - round(halves)) < 1e-6 and round(halves) % 2 == 1):
            raise ValueError(f"RST at {arguments.release:g} s after the clock does not fall halfway between two edges")
        if not clock > arguments.ramp + 50e-9:
            raise ValueError(f"the clock at {clock:g} s starts before the {arguments.ramp:g} s ramp has ended")
        ramp = blocks.run_deck("ramp", folder, RAMP_DECK,
                               overrides={**params, "t_ramp": f"{arguments.ramp:g}", "t_clock": f"{clock:g}"})
        state = folder / "ramp" / STATE
        check_state(state, arguments.ramp)
        ends = blocks.require(ramp, "ramp", "vcm_end_v", "x1_cm_v", "x2_cm_v")
        printed = blocks.run_deck("loop", folder, arguments.deck, includes=[state],
                               overrides={**params, "supply_start": "{vdd}", "t_clock": LOOP_CLOCK,
                                          "t_release": f"{{t_clock + {arguments.release:g}}}"})
        loop = {**measures((folder / "loop" / "run.log").read_text()), **printed}
    except (blocks.BlockError, readout.ReadoutError, OSError, ValueError) as error:
        print(f"error: {error}")
        return 1

    for name, value in zip(("vcm_end_v", "x1_cm_v", "x2_cm_v"), ends):
        print(f"{name} = {value:.4f}")
    for name, value in loop.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
    if arguments.readout is None:
        return 0
    try:
        return readout.main(shlex.split(arguments.readout) + ["--file", str(folder / "loop" / "codes.txt")])
    except readout.ReadoutError as error:
        print(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
