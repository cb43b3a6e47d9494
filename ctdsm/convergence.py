"""Convergence study of the loop benches' solver settings; writes doc/convergence.rst.

Each candidate setting and a much tighter reference run the closed loop with no mismatch at zero
and at -0.5 of full scale, at the typical and the slow corner, through signoff sim. Every run is
read with the loop readout: the state-corrected mean output (the long-run mean that the window
predicts, so that trajectories which part after many cycles still compare), the decision errors
and the CPU seconds that the run took.
"""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import coefficients, readout, sizing, study

ROOT = study.ROOT
OUT = ROOT / "build" / "convergence"
INCLUDE = ["signoff/dsm.limits.toml", "signoff/frontend.toml", "signoff/quantizer.toml", "signoff/dacs.toml"]
SETTLE = 5
CYCLES = 20
PERIOD = 50e-9
AGREEMENT_PCT = 0.2

# name: (solver line, print step and step limit of the transient); ngspice also limits the
# step to the print step
SETTINGS = {
    "gear_chgtol_1e-15": (".option method=gear klu chgtol=1e-15", "0.5n", "1n"),
    "gear_default_chgtol": (".option method=gear klu", "0.5n", "1n"),
    "gear_default_chgtol_2n": (".option method=gear klu", "2n", "2n"),
    "reference": (".option method=gear klu reltol=1e-4 chgtol=1e-17", "0.1n", "0.1n"),
}
REFERENCE = "reference"

# Settings that agreed in the window but showed decision errors in a loop bench's longer run
REJECTED = {}
# What benches/solver.spice holds, and why, where that differs from the cheapest agreeing setting
ADOPTED = ("gear_default_chgtol", "the 2 ns variant cost only 8 % less CPU over the three long runs (5 % "
           "more at tt, 13 and 14 % less at slow and fast), a difference that other work on the machine can "
           "make, and the study covers DC inputs alone while the loop benches include a tone")

# The dc deck's own window (200 cycles after 5 settling ones) at the default chgtol, through
# signoff sim with a copy of benches/solver.spice that holds the setting, each run on a core of its own.
# (setting, corner, input, CPU s, time points, decision errors, run)
LONG_RUNS = [
    ("gear_default_chgtol", "tt", 0.0, 836, 33852, 14, "circuit of 8b82cb9, kit cells before CLKD, no capacitor on CLKN"),
    ("gear_default_chgtol", "tt", 0.0, 861, 38582, 0, "circuit of df31987"),
    ("gear_default_chgtol", "slow", -0.5, 920, 35709, 0, "circuit of df31987"),
    ("gear_default_chgtol", "fast", 0.5, 987, 36361, 0, "circuit of df31987"),
    ("gear_default_chgtol_2n", "tt", 0.0, 902, 34066, 0, "circuit of df31987"),
    ("gear_default_chgtol_2n", "slow", -0.5, 799, 32354, 0, "circuit of df31987"),
    ("gear_default_chgtol_2n", "fast", 0.5, 850, 32087, 0, "circuit of df31987"),
]
CORNERS = ("tt", "slow")
INPUTS = (0.0, -0.5)

# The run pauses where the clock starts, so that ngspice counts the start-up's CPU seconds apart.
DECK = """convergence: closed loop at a DC input, solver setting {name}
.include {benches}/modulator.spice
.param vin_fs=0 settle={settle} cycles={cycles}
{options}

.tran {print_step} {{t_stop}} 0 {step}
.control
set wr_vecnames
set wr_singlescale
save {vectors}
stop when time > {t_clock}
run
rusage trantime tranpoints
delete all
resume
rusage trantime tranpoints
wrdata codes.txt {vectors}
.endc
.end
"""
T_CLOCK = 1.75e-6
T_RELEASE = T_CLOCK + 275e-9          # halfway between two clock edges


def clocked_cycles():
    """Clock periods from the clock's start to the end of the run, as modulator.spice sets them."""
    return (T_RELEASE - T_CLOCK) / PERIOD + SETTLE + CYCLES + 2


def bench_name(setting):
    return "convergence_" + setting.replace("-", "_").replace(".", "_")


def write_configuration():
    """Decks of every setting and a configuration that holds the project's cells and them."""
    vectors = " ".join(f"v({name})" for group in readout.VECTORS.values() for name in group)
    tables = [("cell", {"name": "summer", "schematic": "build/xschem/summer.spice"})]
    for setting, (options, print_step, step) in SETTINGS.items():
        deck = OUT / f"{bench_name(setting)}.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(DECK.format(name=setting, benches=ROOT / "benches", settle=SETTLE, cycles=CYCLES,
                                    options=options, print_step=print_step, step=step, vectors=vectors,
                                    t_clock=f"{T_CLOCK:g}"))
        tables.append(("bench", {"name": bench_name(setting), "deck": str(deck.relative_to(ROOT)), "minutes": 240}))
    return study.write_configuration(OUT / "convergence.toml", INCLUDE, tables)


@dataclass
class Point:
    setting: str
    corner: str
    vin: float
    mean_pct: float = float("nan")
    code_pct: float = float("nan")
    errors: int = -1
    cpu_s: float = float("nan")
    startup_s: float = float("nan")
    points: int = 0
    note: str = ""


def folder_of(point):
    return OUT / f"{point.setting}_{point.corner}_{point.vin:+.1f}"


def run_point(configuration, point):
    folder = folder_of(point)
    status, _ = study.simulate(configuration, [bench_name(point.setting)], [point.corner], folder,
                               at=f"vin_fs={point.vin}")
    if status != 0:
        point.note = f"signoff sim failed (status {status}, see {folder.name}.log)"
    return point


def read_point(point):
    """Fills a point from its run folder: the record and ngspice's own count of CPU seconds."""
    found = sorted(folder_of(point).rglob("codes.txt"))
    if not found:
        point.note = point.note or "no record"
        return point
    try:
        measure(point, readout.read_named(found[0]))
        log = (found[0].parent / "run.log").read_text()
        point.startup_s, point.cpu_s, point.points = read_usage(log)
    except (readout.ReadoutError, ValueError, OSError) as error:
        point.note = str(error)
    return point


def read_usage(log):
    """(start-up CPU s, whole run's CPU s, time points) from the two rusage reports in a run.log."""
    times = [float(t) for t in re.findall(r"Transient analysis time = ([0-9.eE+-]+)", log)]
    points = [int(n) for n in re.findall(r"Transient timepoints = ([0-9]+)", log)]
    if len(times) != 2 or len(points) != 2 or not 0 < times[0] < times[1]:
        raise ValueError("run.log lacks the start-up and the whole run's CPU time")
    return times[0], times[1], points[1]


def per_cycle(point):
    """CPU seconds a clocked cycle, start-up taken off."""
    return (point.cpu_s - point.startup_s) / clocked_cycles()


def measure(point, record):
    threshold = float(np.max(record["xdut.clkb"])) / 2
    span = readout.settled_window(record, SETTLE, CYCLES, threshold)
    table = coefficients.read(ROOT / "design" / "coefficients.toml")
    offset = readout.loop_offset(record, span, table)
    # window mean corrected for the state change, minus the input
    point.mean_pct = 100 * (offset.input_side - table["loop"]["g"] * readout_mean_x2(record, span, table))
    point.code_pct = readout.code_error_pct(span.ones, point.vin)
    point.errors = readout.decision_errors(record, span, threshold)


def readout_mean_x2(record, span, table):
    sizes = sizing.size(table)
    x2p, x2n = readout.require(record, "xdut.x2p", "xdut.x2n")
    start, stop = (readout.dac_update(record, edge) for edge in span.edges[[0, -1]])
    return readout.time_mean(record["time"], x2p - x2n, start, stop) / sizes.output_scale[1]


def verdict(points, rejected=None):
    """({setting: (points that fail, points, CPU seconds)}, the cheapest setting that agrees or "none").

    A point fails where it has a note or a decision error, or lies more than AGREEMENT_PCT from the
    reference's mean at the same corner and input; a reference that failed itself lets nothing agree,
    and a setting that a longer run rejected never agrees."""
    rejected = REJECTED if rejected is None else rejected
    reference = {(p.corner, p.vin): p for p in points if p.setting == REFERENCE}
    trusted = {key: p for key, p in reference.items() if not p.note and p.errors == 0}
    states = {}
    for setting in dict.fromkeys(p.setting for p in points if p.setting != REFERENCE):
        own = [p for p in points if p.setting == setting]
        bad = [p for p in own if p.note or p.errors != 0 or (p.corner, p.vin) not in trusted
               or not abs(p.mean_pct - trusted[(p.corner, p.vin)].mean_pct) <= AGREEMENT_PCT]
        states[setting] = (len(bad), len(own), sum(p.cpu_s for p in own))
    agreeing = [(cpu, setting) for setting, (bad, _, cpu) in states.items() if not bad and setting not in rejected]
    return states, (min(agreeing)[1] if agreeing else "none")


def circuit_commit():
    """Short hash of the last commit that changed the circuit's schematics or netlists."""
    result = subprocess.run(["git", "log", "-1", "--format=%h", "--", "xschem", "spice", "benches/modulator.spice"],
                            cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def report(points, path, command):
    by_key = {(p.setting, p.corner, p.vin): p for p in points}
    lines = [
        "Convergence of the loop benches' solver settings",
        "=================================================",
        "",
        f"Generated by ``{command}`` (``ctdsm/convergence.py``); do not edit by hand.",
        "",
        f"Each run is the schematic of the whole modulator (circuit of commit {circuit_commit()}) "
        "through ``signoff sim`` with no mismatch, "
        f"read over a window of {CYCLES} cycles after {SETTLE} settling ones, {clocked_cycles()} clocked "
        "cycles in all after the start-up. The window is the dc deck's with a shorter count, so that "
        "the reference's four runs end within an hour on three cores. *Mean* is the long-run mean output "
        "that the window predicts (window mean corrected for the first integrator's state change), "
        "minus the input, in percent of full scale; *window* is the plain window mean minus the "
        "input. *Errors* counts cycles with a decision error. CPU seconds are ngspice's own count for "
        "the whole run. The run pauses where the clock starts, so the start-up's share is known, and "
        "*CPU s a cycle* is the rest over the clocked cycles. Each run had a core of its own, with "
        "two other runs of the study and other work beside it on the eight cores. A setting agrees "
        f"where every point is within {AGREEMENT_PCT} % of full scale of the reference's mean and "
        "shows no decision error.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Setting",
        "     - ngspice options",
        "     - Print step and step limit",
    ]
    for setting, (options, print_step, step) in SETTINGS.items():
        lines += [f"   * - {setting}", f"     - ``{options.replace('.option ', '')}``", f"     - {print_step}, {step}"]
    lines += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Setting",
        "     - Corner",
        "     - Input",
        "     - Mean (%)",
        "     - Window (%)",
        "     - Errors",
        "     - CPU s",
        "     - Start-up CPU s",
        "     - CPU s a cycle",
        "     - Time points",
        "     - Against reference (%)",
    ]
    for p in points:
        reference = by_key.get((REFERENCE, p.corner, p.vin))
        against = p.mean_pct - reference.mean_pct if reference else float("nan")
        lines += [f"   * - {p.setting}", f"     - {p.corner}", f"     - {p.vin:+.1f}", f"     - {p.mean_pct:+.3f}",
                  f"     - {p.code_pct:+.3f}", f"     - {p.errors if p.errors >= 0 else 'n/a'}",
                  f"     - {p.cpu_s:.0f}", f"     - {p.startup_s:.0f}", f"     - {per_cycle(p):.2f}",
                  f"     - {p.points}",
                  f"     - {against:+.3f}" if p.setting != REFERENCE else "     - "]
    if LONG_RUNS:
        lines += ["", "Long runs", "---------", "",
                  "A decision error can be rare enough to miss the study's window, so a setting is adopted "
                  "only after the dc bench's 200 cycles after 5 settling ones. Each run is one ``signoff sim`` "
                  "of the dc deck with a copy of ``benches/solver.spice`` that holds the setting, on a core "
                  "of its own with other work beside it. CPU seconds are ngspice's count for the whole run "
                  "(212.5 clocked cycles and the start-up).",
                  "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Setting", "     - Corner", "     - Input", "     - CPU s", "     - Time points",
                  "     - Errors", "     - Run"]
        for setting, corner, vin, cpu_s, time_points, errors, run in LONG_RUNS:
            lines += [f"   * - {setting}", f"     - {corner}", f"     - {vin:+.1f}", f"     - {cpu_s:.0f}",
                      f"     - {time_points}", f"     - {errors}", f"     - {run}"]
    lines += ["", "Verdict", "-------", ""]
    states, choice = verdict(points)
    for setting, (bad, total, cpu) in states.items():
        state = "agrees" if not bad else f"fails at {bad} of {total} points"
        lines.append(f"* ``{setting}``: {state}, {cpu:.0f} CPU seconds in all.")
        if setting in REJECTED:
            lines.append(f"  Rejected by a longer run: {REJECTED[setting]}.")
    for p in points:
        if p.note:
            lines.append(f"* {p.setting} at {p.corner}, {p.vin:+.1f}: {p.note}")
    lines += ["", f"Cheapest setting that agrees: ``{choice}``.", ""]
    if ADOPTED[0] != choice:
        lines += [f"Adopted in ``benches/solver.spice``: ``{ADOPTED[0]}``, because {ADOPTED[1]}.", ""]
    path.write_text("\n".join(lines))
    return choice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--only", nargs="*", default=None, help="run these settings; read the others' earlier runs")
    parser.add_argument("--out", default=str(ROOT / "doc" / "convergence.rst"))
    arguments = parser.parse_args(argv)

    configuration = write_configuration()
    points = [Point(s, c, v) for s in SETTINGS for c in CORNERS for v in INPUTS]
    chosen = [p for p in points if arguments.only is None or p.setting in arguments.only]
    # the slowest first, so that the pool ends together
    order = sorted(chosen, key=lambda p: p.setting != REFERENCE)
    started = time.time()
    with ThreadPoolExecutor(arguments.workers) as pool:
        list(pool.map(lambda p: run_point(configuration, p), order))
    for point in points:
        read_point(point)
    choice = report(points, Path(arguments.out), "make convergence")
    print(f"{len(chosen)} runs in {time.time() - started:.0f} s; cheapest agreeing setting: {choice}")
    return 0 if choice != "none" else 1


if __name__ == "__main__":
    sys.exit(main())
