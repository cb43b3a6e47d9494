"""Derives every resistor, capacitor and DAC current of the circuit from the coefficient file.

Voltages are differential and normalised to the full scale u_FS = 1 V (2 VREF).
"""

import argparse
from dataclasses import dataclass
from fractions import Fraction

import numpy as np

from . import coefficients, design
from .simulate import run

VREF = 0.5
FULL_SCALE = 2 * VREF
UNIT_OHM = 10e3              # res_high_po W=1.41 L=42.2
R1_OHM = 2 * UNIT_OHM
R_REF_OHM = 3.5 * R1_OHM
R2_OHM = 8 * UNIT_OHM
ALPHA = 0.2                  # summing node volts per volt of y; sets the ladder's 28.57 mV steps
NODE_TARGET_OHM = 2.4e3          # with seven comparators the node time constant must stay under 1 ns
SWING_V = 0.5                # differential peak allowed for an integrator's sampled state
SHIFT_V = 0.2                # virtual grounds below VCM
# res_high_po at W = 1.41 um, tt: 230.3 ohm/um of length plus 277 ohm of contacts (an
# operating point of one device at 10, 42.2 and 80 um)
OHM_PER_UM = 230.3
CONTACT_OHM = 277.0
WIDTH_UM = 1.41


# res_high_po at W = 0.35 um, tt: 994.9 ohm/um plus 970 ohm, for the long resonator string
NARROW_OHM_PER_UM = 994.9
NARROW_CONTACT_OHM = 970.0
RESONATOR_SEGMENTS = 10
# cap_mim_m3_1: 2 fF/um2 on sides grown by 0.15 um
MIM_F_PER_UM2 = 2e-15
MIM_GROWTH_UM = 0.15


def mim_side_um(farads):
    """Side of a square cap_mim_m3_1 of the given capacitance."""
    return (farads / MIM_F_PER_UM2) ** 0.5 - MIM_GROWTH_UM


def length_um(ohms):
    """Drawn length of one res_high_po of width WIDTH_UM with the given resistance."""
    return (ohms - CONTACT_OHM) / OHM_PER_UM


@dataclass(frozen=True)
class Sizes:
    unit_current_a: float
    output_scale: tuple      # volts per normalised unit at each integrator output
    c1_f: float
    c2_f: float
    r1_ohm: float
    r2_ohm: float
    resonator_ohm: float
    eld_ratio: Fraction      # ELD unit current over I_u
    node_ohm: float
    summer_ohm: dict         # branch resistors per side: input, int1, int2, shunt to VCM
    sink2_a: float
    state_peaks: tuple

    def rows(self):
        yield "I_u (main DAC unit)", f"{self.unit_current_a * 1e6:.3f} uA"
        yield "output scale int1, int2", f"{self.output_scale[0]:g}, {self.output_scale[1]:g} V per unit"
        yield "R1 (int1 input, per side)", f"{self.r1_ohm / 1e3:.2f} kOhm"
        yield "C1 (int1, per side)", f"{self.c1_f * 1e12:.4f} pF (square of {mim_side_um(self.c1_f):.2f} um)"
        segment = self.resonator_ohm / RESONATOR_SEGMENTS
        yield "R_g (resonator, per side)", (f"{self.resonator_ohm / 1e3:.1f} kOhm ({RESONATOR_SEGMENTS} x L = "
                                            f"{(segment - NARROW_CONTACT_OHM) / NARROW_OHM_PER_UM:.2f} um at W = 0.35)")
        yield "R2 (int2 input, per side)", f"{self.r2_ohm / 1e3:.2f} kOhm"
        yield "C2 (int2, per side)", f"{self.c2_f * 1e12:.4f} pF (square of {mim_side_um(self.c2_f):.2f} um)"
        yield "int2 sink (per side)", f"{self.sink2_a * 1e6:.3f} uA"
        yield "ELD unit current", f"{float(self.eld_ratio):.3f} I_u = {float(self.eld_ratio) * self.unit_current_a * 1e6:.3f} uA"
        yield "summing node resistance", f"{self.node_ohm / 1e3:.3f} kOhm"
        for name, value in self.summer_ohm.items():
            yield f"summer branch {name}", f"{value / 1e3:.3f} kOhm (L = {length_um(value):.2f} um at W = {WIDTH_UM})"
        yield "sampled state peaks (normalised)", ", ".join(f"{peak:.3f}" for peak in self.state_peaks)


def state_peaks(loop, cycles=8192):
    """Largest sampled integrator outputs over DC inputs up to the MSA and a tone near it."""
    peaks = np.zeros(2)
    for dc in np.linspace(-0.8, 0.8, 9):
        _, _, states, _ = run(loop, 1024, dc=dc)
        peaks = np.maximum(peaks, np.abs(states[64:, 1::2]).max(axis=0))
    _, _, states, _ = run(loop, cycles, amplitude=0.8, frequency=67 / cycles)
    return tuple(np.maximum(peaks, np.abs(states[:, 1::2]).max(axis=0)))


def size(table):
    loop_table = table["loop"]
    loop = design.loop_of(loop_table["c1"], loop_table["c2"], loop_table["g"], loop_table["d"])
    ts = 1.0 / table["design"]["sample_rate_hz"]
    peaks = state_peaks(loop)
    scale = tuple(float(np.floor(SWING_V / peak * 4) / 4) for peak in peaks)

    unit = VREF / R_REF_OHM
    c1 = ts / (loop.c[0] * scale[0] * R1_OHM)
    c2 = scale[0] * ts / (scale[1] * loop.c[1] * R2_OHM)
    resonator = scale[1] * R1_OHM / loop.g

    # ELD unit as a small ratio of I_u that puts the node near its target resistance
    exact = loop.d * ALPHA * R1_OHM / NODE_TARGET_OHM
    eld_ratio = Fraction(exact).limit_denominator(5)
    node = loop.d * ALPHA * R1_OHM / float(eld_ratio)

    weights = {"input": loop.b, "int1": loop.a[0] / scale[0], "int2": loop.a[1] / scale[1]}
    weights["shunt"] = 1.0 / ALPHA - sum(weights.values())
    if weights["shunt"] < 0:
        raise ValueError("the summing weights exceed 1/alpha; raise the output scale")
    summer = {name: node / ALPHA / weight for name, weight in weights.items() if weight > 0}
    return Sizes(unit, scale, c1, c2, R1_OHM, R2_OHM, resonator, eld_ratio, node, summer,
                 SHIFT_V / R2_OHM, peaks)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("coefficients", nargs="?", default="design/coefficients.toml")
    arguments = parser.parse_args()
    sizes = size(coefficients.read(arguments.coefficients))
    width = max(len(name) for name, _ in sizes.rows())
    for name, value in sizes.rows():
        print(f"{name:<{width}}  {value}")


if __name__ == "__main__":
    main()
