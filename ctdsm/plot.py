"""Output code and spectrum of a tone run, as a small PNG."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .readout import normalised, ones_count, read_wrdata, sample_times  # noqa: E402

FIRST_EDGE = 8.0001e-6
PERIOD = 50e-9
CYCLES = 512
BAND_HZ = 625e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run folder of the tone bench (searched for codes.txt)")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.8)
    arguments = parser.parse_args()

    found = sorted(Path(arguments.folder).rglob("codes.txt"))
    if not found:
        raise SystemExit(f"no codes.txt under {arguments.folder}")
    time, values = read_wrdata(found[0], 9)
    v = normalised(ones_count(time, values[:7], sample_times(FIRST_EDGE, PERIOD, CYCLES), arguments.vdd / 2))

    window = np.hanning(CYCLES)
    power = np.abs(np.fft.rfft(v * window)) ** 2 / np.sum(window) ** 2 * 4
    frequency = np.fft.rfftfreq(CYCLES, PERIOD)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5))
    shown = slice(0, 200)
    top.step(np.arange(CYCLES)[shown], v[shown], where="post", lw=0.8)
    top.set_xlabel("cycle")
    top.set_ylabel("output (full scale)")
    bottom.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-20), lw=0.8)
    bottom.axvline(BAND_HZ, color="grey", ls="--", lw=0.8)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("dBFS (Hann, 512 points)")
    figure.suptitle("Transistor loop (schematic), tt, -6 dBFS tone")
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=80)


if __name__ == "__main__":
    main()
