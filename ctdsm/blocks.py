"""Block simulations behind the model: each deck runs through signoff's header and cell netlist
at the corner and mismatch sample of the command that calls it, and its printed figures are read
back into the model's circuit parameters.
"""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import coefficients, design, sizing
from .simulate import LEVELS, thresholds_of

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "rc": ("benches/rc.sp", {}),
    "dac_units": ("benches/dac_units.sp", {}),
    "int1_loop": ("benches/int1_loop.sp", {}),
    "int2_loop": ("benches/int2_loop.sp", {}),
    # a short run of the ELD bench, read at its fifth edge (the code rises) and its sixth (it
    # falls); the toggle started high makes the edges
    # see the codes that a clock started at 50 ns saw
    "eld": ("benches/eld.sp", {"t_edge": "0.19u", "toggle": "-1"}),
    "noise": ("benches/noise.sp", {}),
    "thresholds": ("benches/thresholds.sp", {}),
    "summing_node": ("benches/summing_node.sp", {}),
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)(.*)$", re.IGNORECASE)
ANALYSIS = re.compile(r"^\s*\.(tran|op|ac|dc|noise|control|end)\b", re.IGNORECASE)
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|cannot (open|find)", re.IGNORECASE)


class BlockError(RuntimeError):
    pass


@dataclass(frozen=True)
class Circuit:
    """The analog errors of the loop at one corner and sample; the defaults are an ideal circuit.

    The summing node's a, b and d are in units of y, whose size at the node is node_scale_v; None
    takes the design's value."""

    rc_ratio: tuple = (1.0, 1.0)          # each integrator's RC over its design value
    resonator_ratio: float = 1.0          # g over its design value
    gbw_hz: tuple = (math.inf, math.inf)  # each op-amp's gain-bandwidth product at its load
    pole_hz: tuple = (math.inf, math.inf) # each integrator's loop crossover, beta GBW
    dc_gain: tuple = (math.inf, math.inf) # each op-amp's loaded DC gain, V/V
    delay_ts: float = design.NOMINAL_DELAY  # main DAC's step after a rising code, in Ts
    fall_delay_ts: float = None           # and after a falling one; None takes delay_ts
    dac_units: tuple = (1.0,) * LEVELS    # main-DAC units over VREF/R_ref
    thresholds: tuple = (0.0,) * LEVELS   # threshold errors, lowest first, full-scale units
    noise_fs: float = 0.0                 # in-band input-referred noise rms, full-scale units
    a: tuple = None                       # node gains from x1 and x2
    b: float = None                       # node gain from the input
    d: float = None                       # direct path, the mean ELD unit
    eld_units: tuple = (1.0,) * LEVELS    # ELD units over their mean
    node_scale_v: float = sizing.ALPHA    # differential node volts per unit of y
    output_range_v: tuple = (math.inf, math.inf)  # each op-amp's differential output range at its load


def design_rc(sizes):
    """Each integrator's design RC in seconds."""
    return (sizes.r1_ohm * sizes.c1_f, sizes.r2_ohm * sizes.c2_f)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set; the model runs as a signoff command bench")
    return value


def deck_text(deck, header, netlist, params=None, includes=(), overrides=None):
    """The deck with signoff's header, cells and any further files in front, its own includes made
    absolute and the values of its .param lines replaced where params names them. overrides go
    into a .param line of their own ahead of the deck's first analysis or control block, so they
    also set parameters that only an included file defines."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    if not lines:
        raise BlockError(f"{deck} is empty")
    body = [lines[0], f".include {header}", f".include {netlist}"]
    body += [f".include {Path(path).resolve()}" for path in includes]
    unused = dict(params or {})
    for line in lines[1:]:
        found = INCLUDE.match(line)
        if found and not Path(found.group(2)).is_absolute():
            line = f"{found.group(1)}{(deck.parent / found.group(2)).resolve()}{found.group(3)}"
        if line.lower().startswith(".param"):
            for name in list(unused):
                line, count = re.subn(rf"(?<![\w]){name}=(\{{[^}}]*\}}|\S+)", f"{name}={unused[name]}", line)
                if count:
                    unused.pop(name)
        body.append(line)
    if unused:
        raise BlockError(f"{deck} has no .param {', '.join(unused)}")
    if overrides:
        line = ".param " + " ".join(f"{name}={value}" for name, value in overrides.items())
        place = next((index for index, text in enumerate(body) if ANALYSIS.match(text)), None)
        if place is None:
            raise BlockError(f"{deck} has no analysis or control block to set {', '.join(overrides)} ahead of")
        body.insert(place, line)
    return "\n".join(body) + "\n"


def parse(log, name="deck"):
    """{figure: value} of every 'name = number' line; an ngspice error line fails the deck."""
    figures = {}
    for line in log.splitlines():
        if FAILURE.search(line):
            raise BlockError(f"{name}: {line.strip()}")
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def run_deck(name, folder, deck=None, params=None, includes=(), overrides=None):
    """Run one deck in folder/name/ and return its figures. ngspice finds signoff's start-up
    file (one thread, the kit's behaviour flags) through SPICE_USERINIT_DIR."""
    setting("SPICE_USERINIT_DIR")
    if deck is None:
        deck, params = DECKS[name]
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(deck_text(ROOT / deck, setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), params,
                                           includes, overrides))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / "run.log").write_text(log)
    if done.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {done.returncode} (see {work / 'run.log'})")
    return parse(log, name)


def require(figures, deck, *names):
    values = []
    for name in names:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise BlockError(f"{deck} printed no finite {name}")
        values.append(value)
    return values


def circuit_of(found, table):
    """The model's circuit from the figures of every deck, {deck: {figure: value}}."""
    sizes = sizing.size(table)
    r1, c1, rg, r2, c2 = require(found.get("rc", {}), "rc", "r1_kohm", "c1_pf", "rg_kohm", "r2_kohm", "c2_pf")
    rc_design = design_rc(sizes)
    rc_ratio = (r1 * 1e3 * c1 * 1e-12 / rc_design[0], r2 * 1e3 * c2 * 1e-12 / rc_design[1])
    resonator_ratio = (r1 * 1e3 / sizes.r1_ohm) / (rg * 1e3 / sizes.resonator_ohm)

    gbw1, pole1, gain1, range1 = require(found.get("int1_loop", {}), "int1_loop", "opamp_gbw_mhz", "gbw_mhz",
                                         "dc_gain_db", "output_range_v")
    gbw2, pole2, gain2, range2 = require(found.get("int2_loop", {}), "int2_loop", "opamp_gbw_mhz", "gbw_mhz",
                                         "dc_gain_db", "output_range_v")
    eld_ns, eld_fall_ns = require(found.get("eld", {}), "eld", "eld_ns", "eld_next_ns")

    # a unit against the current that the input resistor carries at full scale, VREF/(3.5 R1)
    units = require(found.get("dac_units", {}), "dac_units", *(f"unit_{k}_ua" for k in range(1, 8)))
    nominal_ua = sizing.VREF / (sizing.R_REF_OHM / sizing.R1_OHM * r1 * 1e3) * 1e6
    thresholds = require(found.get("thresholds", {}), "thresholds", *(f"threshold_{k}_mv" for k in range(1, 8)))
    ideal = thresholds_of()
    (noise_uv,) = require(found.get("noise", {}), "noise", "noise_uv")
    node = summing_node(found.get("summing_node", {}), table, sizes)

    return Circuit(
        rc_ratio=rc_ratio,
        resonator_ratio=resonator_ratio,
        gbw_hz=(gbw1 * 1e6, gbw2 * 1e6),
        pole_hz=(pole1 * 1e6, pole2 * 1e6),
        dc_gain=(10 ** (gain1 / 20), 10 ** (gain2 / 20)),
        delay_ts=eld_ns * 1e-9 * table["design"]["sample_rate_hz"],
        fall_delay_ts=eld_fall_ns * 1e-9 * table["design"]["sample_rate_hz"],
        dac_units=tuple(unit / nominal_ua for unit in units),
        thresholds=tuple(mv / 1e3 / node["node_scale_v"] - level for mv, level in zip(thresholds, ideal)),
        noise_fs=noise_uv * 1e-6 / sizing.FULL_SCALE,
        output_range_v=(range1, range2),
        **node,
    )


def summing_node(figures, table, sizes):
    """The node's a, b, d, ELD units and scale from the summing-node deck's figures.

    Every path's volts a unit at the node (its gain times the volts of one unit at its pin, over its
    design coefficient) would be the same in the designed summer. Their mean is the node's scale,
    and what is left of each path is its coefficient. A unit of y is then the scale's volts at the
    node, for the thresholds and the transistors' node alike."""
    loop = table["loop"]
    gain_input, gain_int1, gain_int2 = require(figures, "summing_node", "gain_input", "gain_int1", "gain_int2")
    steps = np.array(require(figures, "summing_node", *(f"eld_step_{k}_mv" for k in range(1, LEVELS + 1)))) / 1e3

    # volts at the node for one unit at each pin; an ELD unit moves the node by 2/7 of d a unit
    volts = {
        "input": gain_input * sizing.FULL_SCALE,
        "int1": gain_int1 * sizes.output_scale[0],
        "int2": gain_int2 * sizes.output_scale[1],
        "eld": -steps * LEVELS / 2.0,
    }
    if min(volts["input"], volts["int1"], volts["int2"]) <= 0 or np.any(volts["eld"] <= 0):
        raise BlockError("summing_node: a path reaches the node with the wrong sign or not at all")
    design_values = {"input": loop["b"], "int1": loop["a1"], "int2": loop["a2"], "eld": loop["d"]}
    scale = float(np.mean([np.mean(volts[name]) / design_values[name] for name in volts]))
    eld = volts["eld"] / scale
    return {
        "a": (volts["int1"] / scale, volts["int2"] / scale),
        "b": volts["input"] / scale,
        "d": float(np.mean(eld)),
        "eld_units": tuple(float(unit) for unit in eld / np.mean(eld)),
        "node_scale_v": scale,
    }


def measure(folder, table, decks=tuple(DECKS)):
    """Run every deck in folder and return (circuit, {deck: figures})."""
    found = {name: run_deck(name, folder) for name in decks}
    return circuit_of(found, table), found


def load_table(path="design/coefficients.toml"):
    return coefficients.read(ROOT / path)
