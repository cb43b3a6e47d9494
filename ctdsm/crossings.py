"""Each block's shortest benches at the crossings of the specification's ranges; writes doc/crossings.rst.

The crossings are corners that the sign-off configuration does not hold: slow transistors and cold
at the low supply, fast transistors and hot at the low supply, and the passives against the
transistors (slow transistors with low resistors and capacitors, fast ones with high). The
configuration written here includes signoff/dsm.toml, so every row of the project and of the
specification is judged again at each crossing, and the report lists each row's figure there.

The RC product is at its extremes where the sign-off corners are not: res_high_po's resistance
rises with temperature, so RC is highest hot with resistors and capacitors high and lowest cold
with them low. The error model runs there with its mismatch samples, and the coefficient search
runs once over a box that holds the measured RC of those two points and the three sign-off
corners. Its set is recorded, not adopted.
"""

import argparse
import csv
import math
import re
import sys
import time
from pathlib import Path

from . import blocks, coefficients, design, sizing, study
from .figures import figures as loop_figures

OUT = study.ROOT / "build" / "crossings"
CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"},
    "fast_hot_low_supply": {"process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"},
    "slow_passives_low": {"process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    "fast_passives_high": {"process": "ff", "vdd": 1.98, "temp": 85, "res": "high", "cap": "high"},
}
# the shortest bench of each block, and the loop's shortest (the ELD, node and power-up paths)
BENCHES = ("int1_loop", "int2_loop", "iref_loop", "startup", "headroom", "powerup", "dac_step", "dac_dc",
           "eld", "node_tau", "cmp_speed", "clk_delay")
FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")

EXTREMES = {
    "rc_high": {"process": "ss", "vdd": 1.62, "temp": 85, "res": "high", "cap": "high"},
    "rc_low": {"process": "ff", "vdd": 1.98, "temp": -40, "res": "low", "cap": "low"},
}
SIGNOFF_CORNERS = ("tt", "slow", "fast")
MODEL_FIGURES = ("peak_sndr_db", "s_figure", "msa_measured", "swing_int1_v", "swing_int2_v",
                 "output_range_int1_v", "output_range_int2_v", "rc_ratio_int1", "rc_ratio_int2", "eld_ns")


def read_rows(out):
    path = Path(out) / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"signoff sim wrote no {path}")
    with path.open() as stream:
        return list(csv.DictReader(stream))


JOBS_NOTE = "two simulations at a time"


def read_figures(log):
    """{(bench, crossing): "name=value, ..."} from the lines that signoff sim prints for each run."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURES.match(line)
        if match and match.group(1) in BENCHES and match.group(2) in CROSSINGS:
            found[(match.group(1), match.group(2))] = match.group(3)
    return found


def run_figures(log):
    """{name: value} of the 'name = number' lines of one run's log; an error line fails it."""
    try:
        return blocks.parse(Path(log).read_text(), str(log))
    except blocks.BlockError as error:
        raise SystemExit(str(error)) from None


def model_runs(out, corner):
    """{run: figures} of the model bench at one corner: the run without mismatch and each sample."""
    folder = Path(out) / "spec" / "model"
    runs = {}
    for path in sorted(folder.glob(f"{corner}*/command.log")):
        name = path.parent.name
        if name == corner or name.startswith(f"{corner}_sample_"):
            runs[name] = run_figures(path)
    if corner not in runs:
        raise SystemExit(f"the model bench left no run at {corner} in {folder}")
    missing = [(run, key) for run, found in runs.items() for key in MODEL_FIGURES if key not in found]
    if missing:
        raise SystemExit(f"the model bench printed no {missing[0][1]} in its run {missing[0][0]}")
    return runs


def rc_spread(ratios):
    """Smallest RC spread, in whole percent, of a box around the design RC that holds every ratio."""
    if not ratios:
        raise ValueError("no measured RC")
    return math.ceil(round(100 * max(abs(ratio - 1.0) for ratio in ratios), 6)) / 100


def rc_ratios(out, corners):
    """Each integrator's RC over its design value from the rc deck at each corner, {corner: (int1, int2)}."""
    design_rc = blocks.design_rc(sizing.size(coefficients.read(study.ROOT / "design" / "coefficients.toml")))
    found = {}
    for corner in corners:
        figures = run_figures(Path(out) / "spec" / "rc" / corner / "run.log")
        r1, c1, r2, c2 = blocks.require(figures, "rc", "r1_kohm", "c1_pf", "r2_kohm", "c2_pf")
        found[corner] = (r1 * c1 * 1e-9 / design_rc[0], r2 * c2 * 1e-9 / design_rc[1])
    return found


def extremes_lines(runs, ratios, spread, choice, wide_figures):
    lines = ["", "RC extremes", "-----------", "",
             "The error model ran with its block decks at the two RC extremes below, without mismatch and",
             "with five mismatch samples, as the peak SNDR row runs at the sign-off corners. Figures are from",
             "the model, its parameters from the schematic's block decks at that corner. The MSA is the",
             "estimate of the NTF at the measured point, and each integrator's swing is the largest sampled",
             "differential output of a tone at that MSA, against the op-amp's output range at its load",
             "(where its incremental gain falls to half).", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Point", "     - Process, supply, temperature, R and C"]
    for name, corner in EXTREMES.items():
        lines += [f"   * - {name}", f"     - {corner['process']}, {corner['vdd']} V, {corner['temp']} C, {corner['res']}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - Run", "     - RC int1, int2", "     - ELD (ns)", "     - Peak SNDR (dB)", "     - S",
              "     - MSA", "     - Swing int1 / range (V)", "     - Swing int2 / range (V)"]
    for corner, found in runs.items():
        for run, values in found.items():
            lines += [f"   * - {run}",
                      f"     - {values['rc_ratio_int1']:.3f}, {values['rc_ratio_int2']:.3f}",
                      f"     - {values['eld_ns']:.2f}",
                      f"     - {values['peak_sndr_db']:.2f}",
                      f"     - {values['s_figure']:.3f}",
                      f"     - {values['msa_measured']:.3f}",
                      f"     - {values['swing_int1_v']:.3f} / {values['output_range_int1_v']:.2f}",
                      f"     - {values['swing_int2_v']:.3f} / {values['output_range_int2_v']:.2f}"]
    worst = {corner: min(values["peak_sndr_db"] for values in found.values()) for corner, found in runs.items()}
    lines += ["", "Worst peak SNDR of each point, against the specification's 57 dB: "
              + ", ".join(f"{corner} {value:.2f} dB" for corner, value in worst.items()) + "."]
    lines += ["", "Measured RC over design (rc deck, schematic), with which the wider box is drawn:", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - RC int1", "     - RC int2"]
    for corner, (first, second) in ratios.items():
        lines += [f"   * - {corner}", f"     - {first:.3f}", f"     - {second:.3f}"]
    lines += ["", f"The coefficient search ran once over a box of RC within {100 * spread:.0f} % (delay and pole axes",
              "as declared), with the same requirements, seed and S target. It found the set below, which is",
              "recorded and not adopted:", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - c1", "     - c2", "     - g", "     - d", "     - S on that box", "     - Guaranteed SNR (dB)",
              "     - Nominal SNR (dB)", "     - MSA",
              f"   * - {choice.c1:.4f}", f"     - {choice.c2:.4f}", f"     - {choice.g:.5f}", f"     - {choice.d:.4f}",
              f"     - {choice.s:.3f}", f"     - {choice.guaranteed_snr_db:.2f}", f"     - {wide_figures.peak_snr_db:.2f}",
              f"     - {wide_figures.msa:.3f}"]
    return lines


def extremes(jobs, run=True):
    """The model at the RC extremes, the rc deck at the sign-off corners, and the search over the wider box."""
    status = "not recorded"
    if run:
        tables = [("corner", {"name": name, **corner}) for name, corner in EXTREMES.items()]
        tables.append(("bench", {"name": "rc", "deck": "benches/rc.sp"}))
        configuration = study.write_configuration(OUT / "extremes.toml", ["signoff/dsm.toml"], tables)
        status, _ = study.simulate(configuration, ["model"], list(EXTREMES), OUT / "extremes", jobs=jobs)
        (OUT / "extremes_status").write_text(f"{status}\n")
        study.simulate(configuration, ["rc"], list(SIGNOFF_CORNERS), OUT / "rc", jobs=jobs)
    elif (OUT / "extremes_status").exists():
        status = (OUT / "extremes_status").read_text().strip()
    runs = {corner: model_runs(OUT / "extremes", corner) for corner in EXTREMES}
    ratios = rc_ratios(OUT / "rc", SIGNOFF_CORNERS)
    for corner, found in runs.items():
        ratios[corner] = (found[corner]["rc_ratio_int1"], found[corner]["rc_ratio_int2"])
    spread = rc_spread([ratio for pair in ratios.values() for ratio in pair])
    choice = design.choose(axes=design.box(spread), log=lambda line: None)
    wide = loop_figures(design.loop_of(choice.c1, choice.c2, choice.g, choice.d), design.OSR, design.BITS)
    return runs, ratios, spread, choice, wide, status


def report(rows, figures, status, seconds, path, extra=()):
    lines = [
        "Crossings",
        "=========",
        "",
        "Generated by ``make crossings`` (``ctdsm/crossings.py``); do not edit by hand.",
        "",
        "Each block's shortest benches were run once on the schematic at the crossings below, which",
        "lie outside the three sign-off corners, and every row that those benches feed was judged there.",
        f"The run took {seconds / 60:.0f} minutes with {JOBS_NOTE}; the exit status of signoff sim was {status}.",
        "A row that the specification states at one corner only,",
        "such as the first op-amp's phase margin when slow and cold, is judged here at every crossing too.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process",
        "     - Supply (V)",
        "     - Temperature (C)",
        "     - Resistors and capacitors",
    ]
    for name, corner in CROSSINGS.items():
        lines += [f"   * - {name}", f"     - {corner['process']}", f"     - {corner['vdd']}", f"     - {corner['temp']}",
                  f"     - {corner['res']}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Where", "     - Figure", "     - Unit"]
    for row in sorted(rows, key=lambda row: (row["row"], row["where"])):
        lines += [f"   * - {row['row']}", f"     - {row['where']}", f"     - {row['value']}", f"     - {row['unit']}"]
    lines += ["", "Every figure that the benches printed:", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Bench", "     - Crossing", "     - Figures"]
    for (bench, crossing), text in sorted(figures.items()):
        lines += [f"   * - {bench}", f"     - {crossing}", f"     - {text}"]
    lines += list(extra)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report-only", action="store_true", help="write the report of the last run again")
    parser.add_argument("--out", default=str(study.ROOT / "doc" / "crossings.rst"))
    arguments = parser.parse_args(argv)

    tables = [("corner", {"name": name, **corner}) for name, corner in CROSSINGS.items()]
    if arguments.report_only:
        seconds = (OUT / "run.log").stat().st_mtime - (OUT / "crossings.toml").stat().st_mtime
        status = "not recorded" if not (OUT / "status").exists() else (OUT / "status").read_text().strip()
    else:
        configuration = study.write_configuration(OUT / "crossings.toml", ["signoff/dsm.toml"], tables)
        started = time.time()
        status, _ = study.simulate(configuration, BENCHES, list(CROSSINGS), OUT / "run", jobs=arguments.jobs)
        seconds = time.time() - started
        (OUT / "status").write_text(f"{status}\n")
    runs, ratios, spread, choice, wide, model_status = extremes(arguments.jobs, run=not arguments.report_only)
    extra = extremes_lines(runs, ratios, spread, choice, wide)
    extra.append(f"The model bench's signoff sim exited with {model_status} at the RC extremes.")
    report(read_rows(OUT / "run"), read_figures(OUT / "run.log"), status, seconds, Path(arguments.out), extra)
    return 0


if __name__ == "__main__":
    sys.exit(main())
