"""Output code and spectrum of a tone run, as a small PNG."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .readout import normalised, read_named, settled_window  # noqa: E402

PERIOD = 50e-9
BAND_HZ = 625e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run folder of the tone bench (searched for codes.txt)")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--settle", type=int, default=5)
    parser.add_argument("--cycles", type=int, default=128)
    arguments = parser.parse_args()

    found = sorted(Path(arguments.folder).rglob("codes.txt"))
    if not found:
        raise SystemExit(f"no codes.txt under {arguments.folder}")
    record = read_named(found[0])
    threshold = arguments.vdd / 2
    v = normalised(settled_window(record, arguments.settle, arguments.cycles, threshold).ones)
    cycles = len(v)

    taper = np.hanning(cycles)
    power = np.abs(np.fft.rfft(v * taper)) ** 2 / np.sum(taper) ** 2 * 4
    frequency = np.fft.rfftfreq(cycles, PERIOD)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5))
    shown = slice(0, min(cycles, 200))
    top.step(np.arange(cycles)[shown], v[shown], where="post", lw=0.8)
    top.set_xlabel("cycle")
    top.set_ylabel("output (full scale)")
    bottom.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-20), lw=0.8)
    bottom.axvline(BAND_HZ, color="grey", ls="--", lw=0.8)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel(f"dBFS (Hann, {cycles} points)")
    figure.suptitle("Transistor loop (schematic, DAC array extracted), tt, -6 dBFS tone at 390.6 kHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=80)


if __name__ == "__main__":
    main()
