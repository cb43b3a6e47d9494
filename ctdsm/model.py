"""Behavioural model of the modulator with the errors of its circuit.

Each error is a figure of a block simulation at one corner and mismatch sample (ctdsm.blocks).
An active-RC integrator on an op-amp of gain-bandwidth GBW and DC gain A0, whose feedback
factor at high frequency is beta, gives

    H(s) = -1/(s RC) x 1/(1 + 1/(2 pi GBW RC) + s/(2 pi beta GBW))

and, with finite A0, a pole at 1/(A0 RC). So each coefficient is c = c0 (RC0/RC) / (1 + 1/(2 pi
GBW RC)), the gain loss included, each integrator has its parasitic pole at beta GBW (the
crossover of its loop gain) and leaks at Ts/(A0 RC) per cycle. The loop then runs in time with
the sample's seven main-DAC unit currents, its seven quantizer thresholds, the summing node's
measured gains and seven ELD units, and the first integrator's in-band input-referred noise, a
.noise estimate, as a held white input.
"""

import argparse
import math
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy.signal.windows import hann

from . import blocks, coefficients, design, sizing
from .blocks import Circuit, design_rc
from .figures import Requirements, figures
from .loop import Loop
from .sfigure import Axis, Search, diagonals, s_figure as search_s, varied
from .simulate import LEVELS, run

CYCLES = 8192
SETTLE = 512
TONE_BIN = 83                 # 202.6 kHz, below a third of the 625 kHz band edge
AMPLITUDES_DBFS = (-6.0, -4.0, -3.0, -2.5, -2.0, -1.5, -1.0, -0.5, 0.0)
THERMAL_NOISE_SEED = 625      # one noise record for every point and amplitude
SEARCH = Search(limit=3.0, stride=0.1, tolerance=2e-3)    # as in make coefficients


@dataclass(frozen=True)
class Nominal:
    """The designed loop: coefficients and each integrator's design RC in seconds."""

    c: tuple
    g: float
    d: float
    rc_s: tuple
    ts: float
    guaranteed_snr_db: float
    a: tuple = (1.0, 1.0)
    b: float = None
    output_scale: tuple = (1.0, 1.0)     # each integrator's output volts per unit of its state

    def __post_init__(self):
        if self.b is None:
            object.__setattr__(self, "b", 1.0 + self.d)


def nominal_of(table):
    loop = table["loop"]
    sizes = sizing.size(table)
    return Nominal((loop["c1"], loop["c2"]), loop["g"], loop["d"], design_rc(sizes),
                   1.0 / table["design"]["sample_rate_hz"], table["figures"]["guaranteed_snr_db"],
                   a=(loop["a1"], loop["a2"]), b=loop["b"], output_scale=sizes.output_scale)


def gain_loss(gbw_hz, rc_s):
    """An integrator's gain with an op-amp of finite GBW, against an ideal one."""
    return 1.0 / (1.0 + 1.0 / (2.0 * math.pi * gbw_hz * rc_s))


def loop_of(nominal, circuit):
    rc = tuple(rc0 * ratio for rc0, ratio in zip(nominal.rc_s, circuit.rc_ratio))
    if min(rc) <= 0:
        raise ValueError("RC product at or below zero")
    c = tuple(c0 * rc0 / value * gain_loss(gbw, value)
              for c0, rc0, value, gbw in zip(nominal.c, nominal.rc_s, rc, circuit.gbw_hz))
    poles = tuple(pole_time(pole) / nominal.ts for pole in circuit.pole_hz)
    leak = tuple(nominal.ts / (gain * value) for gain, value in zip(circuit.dc_gain, rc))
    return Loop("second_order", c, g=nominal.g * circuit.resonator_ratio,
                d=nominal.d if circuit.d is None else circuit.d,
                a=nominal.a if circuit.a is None else circuit.a,
                b=nominal.b if circuit.b is None else circuit.b,
                tau=circuit.delay_ts, tau_fall=circuit.fall_delay_ts, tp=poles, leak=leak)


def pole_time(pole_hz):
    """Time constant of a pole, in seconds; zero for an ideal op-amp."""
    return 0.0 if math.isinf(pole_hz) else 1.0 / (2.0 * math.pi * pole_hz)


# the declared box: RC product within 20 %, delay Ts/10 within 50 %, GBW (and so the pole) within 20 %

class BoxRc(Axis):
    def apply(self, circuit, delta):
        factor = 1.0 + self.spread * delta
        if factor <= 0:
            raise ValueError("RC product at or below zero")
        return replace(circuit, rc_ratio=tuple(ratio * factor for ratio in circuit.rc_ratio))


class BoxDelay(Axis):
    def apply(self, circuit, delta):
        return with_delay(circuit, circuit.delay_ts * (1.0 + self.spread * delta))


def with_delay(circuit, delay_ts):
    """The circuit with its DAC delay moved to delay_ts, a falling code's step as far behind a
    rising one's as measured."""
    if circuit.fall_delay_ts is None:
        return replace(circuit, delay_ts=delay_ts)
    return replace(circuit, delay_ts=delay_ts, fall_delay_ts=circuit.fall_delay_ts - circuit.delay_ts + delay_ts)


class BoxPole(Axis):
    def apply(self, circuit, delta):
        factor = 1.0 + self.spread * delta
        return replace(circuit, gbw_hz=tuple(gbw * factor for gbw in circuit.gbw_hz),
                       pole_hz=tuple(pole * factor for pole in circuit.pole_hz))


BOX = (BoxRc("rc", 0.2), BoxDelay("eld", 0.5), BoxPole("pole", 0.2))


@dataclass(frozen=True)
class CircuitRequirements:
    """The coefficient search's requirements, judged on the loop that a circuit makes."""

    nominal: Nominal
    base: Requirements

    def failures(self, circuit):
        return self.base.failures(loop_of(self.nominal, circuit))


def box_centre(circuit, delay_ts=design.NOMINAL_DELAY):
    """The circuit moved to the centre of the declared box, keeping its measured GBW and DC gain."""
    return with_delay(replace(circuit, rc_ratio=(1.0, 1.0)), delay_ts)


def s_figure(nominal, circuit, delay_ts=None):
    """(S, worst direction) over the declared box, as the coefficient search finds it.

    The box sits at the design RC with its delay axis around delay_ts (default: the circuit's
    measured delay), and its pole axis around the measured GBW, which sets both the pole and the
    gain loss. The other measured errors (resistor ratios, DC gain, mismatch, noise) stay out, as
    they did in the search."""
    centre = Circuit(gbw_hz=circuit.gbw_hz, pole_hz=circuit.pole_hz,
                     delay_ts=circuit.delay_ts if delay_ts is None else delay_ts)
    requirements = CircuitRequirements(nominal, design.requirements(nominal.guaranteed_snr_db))
    return search_s(centre, BOX, requirements, SEARCH)


def sndr_db(v, tone_bin, osr=design.OSR):
    """In-band SNDR of a coherent tone in bin tone_bin, Hann window, DC bins left out."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or len(v) < 4 * osr or not 2 <= tone_bin < len(v) // (2 * osr) - 1:
        raise ValueError("the record is too short or the tone is out of band")
    spectrum = np.abs(np.fft.rfft(v * hann(len(v), sym=False))) ** 2
    band = len(v) // (2 * osr)
    signal = spectrum[tone_bin - 1:tone_bin + 2].sum()
    noise = spectrum[2:band + 1].sum() - signal
    return float(10.0 * np.log10(signal / noise))


def thermal_noise(circuit, count, seed=THERMAL_NOISE_SEED):
    """Held white input whose in-band rms is the circuit's noise."""
    return np.random.default_rng(seed).normal(0.0, circuit.noise_fs * math.sqrt(design.OSR), count)


def tone_sndr(loop, circuit, amplitude, cycles=CYCLES, settle=SETTLE, tone_bin=TONE_BIN):
    v, _, _, _ = run(loop, settle + cycles, amplitude=amplitude, frequency=tone_bin / cycles,
                     offsets=circuit.thresholds, weights=circuit.dac_units, eld_weights=circuit.eld_units,
                     held=thermal_noise(circuit, settle + cycles))
    return sndr_db(v[settle:], tone_bin)


def peak_of(loop, circuit, amplitudes_dbfs=AMPLITUDES_DBFS, **run_options):
    """(peak SNDR, its amplitude in dBFS) over the amplitude sweep."""
    found = [(tone_sndr(loop, circuit, 10 ** (level / 20), **run_options), level) for level in amplitudes_dbfs]
    return max(found)


def box_corners(circuit):
    """{name: circuit} at the eight corners of the declared box."""
    centre = box_centre(circuit)
    corners = {}
    for direction in diagonals(len(BOX)):
        name = " ".join(f"{axis.name}{'+' if sign > 0 else '-'}" for axis, sign in zip(BOX, direction))
        corners[name] = varied(centre, BOX, direction)
    return corners


def worst(results):
    """(name, value) of the smallest value; ties keep the first seen."""
    if not results:
        raise ValueError("no point was simulated")
    return min(results.items(), key=lambda item: item[1][0])


def peak_sndr(nominal, circuit, **run_options):
    """{point: (peak SNDR, amplitude)} at the measured point and the box's corners."""
    points = {"measured": circuit, **box_corners(circuit)}
    return {name: peak_of(loop_of(nominal, point), point, **run_options) for name, point in points.items()}


def swing_at_msa(nominal, circuit, cycles=CYCLES, settle=SETTLE, tone_bin=TONE_BIN):
    """(MSA of the loop's NTF, each integrator's largest sampled differential output in volts for a
    tone at that amplitude)."""
    loop = loop_of(nominal, circuit)
    msa = figures(loop, design.OSR, design.BITS).msa
    if not msa > 0:
        return msa, (math.inf, math.inf)
    _, _, states, _ = run(loop, settle + cycles, amplitude=msa, frequency=tone_bin / cycles,
                          offsets=circuit.thresholds, weights=circuit.dac_units, eld_weights=circuit.eld_units,
                          held=thermal_noise(circuit, settle + cycles))
    outputs = states[settle:, 1::2] if states.shape[1] == 2 * len(loop.c) else states[settle:]
    peaks = np.abs(outputs).max(axis=0)
    return msa, tuple(float(peak * scale) for peak, scale in zip(peaks, nominal.output_scale))


def parameter_lines(nominal, circuit):
    """The circuit's parameters as figure lines."""
    loop = loop_of(nominal, circuit)
    rc = [rc0 * ratio for rc0, ratio in zip(nominal.rc_s, circuit.rc_ratio)]
    lines = []
    for k in range(2):
        lines.append(f"rc_ratio_int{k + 1} = {circuit.rc_ratio[k]:.5f}")
        lines.append(f"gbw_int{k + 1}_mhz = {circuit.gbw_hz[k] / 1e6:.3f}")
        lines.append(f"pole_int{k + 1}_mhz = {circuit.pole_hz[k] / 1e6:.3f}")
        lines.append(f"gain_loss_int{k + 1} = {gain_loss(circuit.gbw_hz[k], rc[k]):.5f}")
        lines.append(f"dc_gain_int{k + 1}_db = {20 * math.log10(circuit.dc_gain[k]):.2f}")
        lines.append(f"c{k + 1}_effective = {loop.c[k]:.5f}")
    lines.append(f"resonator_ratio = {circuit.resonator_ratio:.5f}")
    lines.append(f"node_scale_mv = {circuit.node_scale_v * 1e3:.3f}")
    lines += [f"a{k + 1}_node = {loop.a[k]:.5f}" for k in range(2)]
    lines.append(f"b_node = {loop.b:.5f}")
    lines.append(f"d_node = {loop.d:.5f}")
    lines += [f"eld_unit_{k + 1} = {unit:.5f}" for k, unit in enumerate(circuit.eld_units)]
    lines.append(f"eld_ns = {circuit.delay_ts * nominal.ts * 1e9:.4f}")
    lines.append(f"eld_fall_ns = {loop.tau_fall * nominal.ts * 1e9:.4f}")
    units = np.asarray(circuit.dac_units)
    lines.append(f"dac_gain = {units.mean():.5f}")
    lines.append(f"dac_unit_spread_pct = {100 * units.std(ddof=1) / units.mean():.4f}")
    lines += [f"dac_unit_{k + 1} = {unit:.5f}" for k, unit in enumerate(units)]
    lines += [f"threshold_error_{k + 1}_mv = {1e3 * circuit.node_scale_v * error:.3f}" for k, error in enumerate(circuit.thresholds)]
    lines.append(f"noise_uv = {circuit.noise_fs * sizing.FULL_SCALE * 1e6:.2f}")
    lines += [f"output_range_int{k + 1}_v = {value:.3f}" for k, value in enumerate(circuit.output_range_v)]
    return lines


def report(nominal, circuit):
    """Figure lines of the model at one corner and sample."""
    lines = parameter_lines(nominal, circuit)
    s, direction = s_figure(nominal, circuit)
    lines.append(f"s_figure = {s:.4f}")
    lines.append("s_figure worst direction (rc, eld, pole): " + " ".join(f"{value:+.0f}" for value in direction))
    lines.append(f"s_figure_nominal_delay = {s_figure(nominal, circuit, design.NOMINAL_DELAY)[0]:.4f}")
    lines.append(f"dc_ntf = {figures(loop_of(nominal, circuit), design.OSR, design.BITS).dc_ntf:.5f}")
    msa, swings = swing_at_msa(nominal, circuit)
    lines.append(f"msa_measured = {msa:.4f}")
    lines += [f"swing_int{k + 1}_v = {swing:.4f}" for k, swing in enumerate(swings)]

    results = peak_sndr(nominal, circuit)
    for name, (value, level) in results.items():
        lines.append(f"point {name}: peak {value:.2f} dB at {level:g} dBFS")
    name, (value, level) = worst(results)
    box = {key: item for key, item in results.items() if key != "measured"}
    lines.append(f"worst point: {name}")
    lines.append(f"peak_sndr_measured_db = {results['measured'][0]:.3f}")
    lines.append(f"peak_sndr_box_db = {worst(box)[1][0]:.3f}")
    lines.append(f"peak_amplitude_dbfs = {level:g}")
    lines.append(f"peak_sndr_db = {value:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's figures at the corner and sample signoff sets")
    parser.add_argument("--coefficients", default="design/coefficients.toml")
    parser.add_argument("--folder", default=None, help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.folder or blocks.setting("SIGNOFF_DIR")
        table = coefficients.read(arguments.coefficients)
        circuit, _ = blocks.measure(folder, table)
    except (blocks.BlockError, coefficients.CoefficientError, OSError) as error:
        print(f"error: {error}")
        return 1
    for line in report(nominal_of(table), circuit):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
