"""Chooses the loop coefficients by S-figure selection and writes the coefficient file."""

import argparse

from . import coefficients, design
from .figures import figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="design/coefficients.toml")
    parser.add_argument("--rc-spread", type=float, default=None,
                        help="search over an RC axis of this spread instead of the declared 0.2")
    arguments = parser.parse_args()

    axes = design.AXES if arguments.rc_spread is None else design.box(arguments.rc_spread)
    choice = design.choose(axes=axes)
    loop = design.loop_of(choice.c1, choice.c2, choice.g, choice.d)
    nominal = figures(loop, design.OSR, design.BITS)
    coefficients.write(
        arguments.out,
        {"c1": choice.c1, "c2": choice.c2, "g": choice.g, "d": choice.d, "b": loop.b, "a1": 1.0, "a2": 1.0},
        {"osr": design.OSR, "bits": design.BITS, "sample_rate_hz": design.SAMPLE_RATE_HZ,
         "delay_ts": design.NOMINAL_DELAY, "pole_hz": design.DESIGN_POLE_HZ},
        {"s_figure": choice.s, "guaranteed_snr_db": choice.guaranteed_snr_db, "nominal_snr_db": nominal.peak_snr_db,
         "msa": nominal.msa, "dc_ntf": nominal.dc_ntf},
        "make coefficients (python3 -m ctdsm.search)" if arguments.rc_spread is None else
        f"python3 -m ctdsm.search --rc-spread {arguments.rc_spread:g}, not adopted", choice.worst_direction)
    print(f"wrote {arguments.out}: S {choice.s:.3f}, guaranteed {choice.guaranteed_snr_db:.2f} dB, "
          f"nominal {nominal.peak_snr_db:.2f} dB, MSA {nominal.msa:.3f}, |NTF(1)| {nominal.dc_ntf:.4f}")


if __name__ == "__main__":
    main()
