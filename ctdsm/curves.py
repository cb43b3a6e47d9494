"""Datasheet curves of the model from a model run: SNDR against amplitude at the measured point
and at the worst corner of the box, and |NTF| over the box. The run's printed parameters are
read back, so the curves are those of the circuit that the run simulated.
"""

import argparse
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import blocks, coefficients, design, model, sizing  # noqa: E402
from .loop import ntf  # noqa: E402

AMPLITUDES_DBFS = np.concatenate([np.arange(-60.0, -2.5, 3.0), [-2.0, -1.5, -1.0, -0.5, 0.0]])


def circuit_of_run(figures):
    """The model's circuit from the figures a model run printed."""
    def pair(name):
        return tuple(figures[name.format(k)] for k in (1, 2))

    try:
        return model.Circuit(
            rc_ratio=pair("rc_ratio_int{}"),
            resonator_ratio=figures["resonator_ratio"],
            gbw_hz=tuple(value * 1e6 for value in pair("gbw_int{}_mhz")),
            pole_hz=tuple(value * 1e6 for value in pair("pole_int{}_mhz")),
            dc_gain=tuple(10 ** (value / 20) for value in pair("dc_gain_int{}_db")),
            delay_ts=figures["eld_ns"] * 1e-9 * design.SAMPLE_RATE_HZ,
            fall_delay_ts=figures["eld_fall_ns"] * 1e-9 * design.SAMPLE_RATE_HZ,
            dac_units=tuple(figures[f"dac_unit_{k}"] for k in range(1, 8)),
            thresholds=tuple(figures[f"threshold_error_{k}_mv"] / figures["node_scale_mv"] for k in range(1, 8)),
            noise_fs=figures["noise_uv"] * 1e-6 / sizing.FULL_SCALE,
            a=pair("a{}_node"),
            b=figures["b_node"],
            d=figures["d_node"],
            eld_units=tuple(figures[f"eld_unit_{k}"] for k in range(1, 8)),
            node_scale_v=figures["node_scale_mv"] / 1e3,
        )
    except KeyError as missing:
        raise SystemExit(f"the run printed no {missing}") from None


def run_figures(folder):
    logs = sorted(Path(folder).rglob("command.log"))
    if not logs:
        raise SystemExit(f"no command.log under {folder}")
    return blocks.parse(logs[0].read_text(), str(logs[0]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the model bench at one corner")
    parser.add_argument("sndr_png")
    parser.add_argument("ntf_png")
    parser.add_argument("--label", default="tt")
    arguments = parser.parse_args()

    table = coefficients.read("design/coefficients.toml")
    nominal = model.nominal_of(table)
    circuit = circuit_of_run(run_figures(arguments.folder))
    corners = model.box_corners(circuit)
    name, _ = model.worst(model.peak_sndr(nominal, circuit))
    worst = circuit if name == "measured" else corners[name]

    figure, axis = plt.subplots(figsize=(6, 4))
    for label, point in ((f"measured point ({arguments.label})", circuit), (f"worst box corner ({name})", worst)):
        loop = model.loop_of(nominal, point)
        values = [model.tone_sndr(loop, point, 10 ** (level / 20)) for level in AMPLITUDES_DBFS]
        axis.plot(AMPLITUDES_DBFS, values, marker=".", lw=1, label=label)
    axis.axhline(57, color="grey", ls="--", lw=0.8)
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR in 625 kHz (dB)")
    axis.set_title(f"Model with the {arguments.label} block parameters, 202.6 kHz tone, 8192 cycles", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.sndr_png, dpi=80)

    frequency = np.logspace(3, math.log10(design.SAMPLE_RATE_HZ / 2), 300)
    z = np.exp(2j * np.pi * frequency / design.SAMPLE_RATE_HZ)
    figure, axis = plt.subplots(figsize=(6, 4))
    for label, point in corners.items():
        axis.semilogx(frequency, 20 * np.log10(np.abs(ntf(model.loop_of(nominal, point), z))), lw=0.7, color="tab:blue", alpha=0.5)
    axis.semilogx(frequency, 20 * np.log10(np.abs(ntf(model.loop_of(nominal, circuit), z))), lw=1.5, color="black",
                  label=f"measured point ({arguments.label})")
    axis.plot([], [], color="tab:blue", alpha=0.5, label="eight corners of the box")
    axis.axvline(625e3, color="grey", ls="--", lw=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|NTF| (dB)")
    axis.set_title("Noise transfer function over the declared box (model)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.ntf_png, dpi=80)


if __name__ == "__main__":
    main()
