#!/usr/bin/env python3
"""Plots the channel bench: loss and crosstalk against frequency, and the pulse against its FFT.

Without --folder it runs the channel bench at typical first and plots that run.
"""

import argparse
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from channel_figures import fft_pulse, read_ac, read_wrdata  # noqa: E402

RUN_FOLDER = ROOT / "build" / "signoff" / "gauro.sim.channel" / "spec" / "channel" / "typ"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=pathlib.Path, help="a channel run folder holding the wrdata files")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args()

    try:
        import matplotlib
    except ImportError:
        print("plot_channel: matplotlib is needed for the plots (pip install matplotlib)", file=sys.stderr)
        return 2
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = args.folder
    if folder is None:
        subprocess.run(["signoff", "sim", "signoff/gauro.toml", "channel", "--corner", "typ"], cwd=ROOT, check=True)
        folder = RUN_FOLDER
    args.out.mkdir(parents=True, exist_ok=True)

    # loss and crosstalk
    freqs, s21 = read_ac(folder / "channel_s21.txt")
    _, fext1 = read_ac(folder / "channel_fext1.txt")
    _, fext2 = read_ac(folder / "channel_fext2.txt")
    shown = (freqs > 0) & (freqs <= 20e9)
    figure, axis = plt.subplots(figsize=(7, 4.2))
    for response, label in ((s21, "victim Sdd21"), (fext1, "FEXT from aggressor pair 1"),
                            (fext2, "FEXT from aggressor pair 2")):
        axis.plot(freqs[shown] / 1e9, 20 * np.log10(np.abs(response[shown])), label=label)
    axis.axvline(1.0, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("magnitude (dB)")
    axis.set_title("package trace, channel model (ngspice AC, typical)")
    axis.set_ylim(-80, 0)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(args.out / "channel_loss.png", dpi=120)

    # pulse against the FFT of S21
    time, (stimulus, output) = read_wrdata(folder / "channel_pulse.txt", 2)
    grid, reference = fft_pulse(freqs, s21, time, stimulus, 1e-12)
    inside = grid <= time[-1]
    figure, axis = plt.subplots(figsize=(7, 4.2))
    axis.plot(time * 1e9, (stimulus - stimulus[0]) / 2, color="grey", linewidth=0.8, label="source / 2 (matched)")
    axis.plot(time * 1e9, output - output[0], label="transient")
    axis.plot(grid[inside] * 1e9, reference[inside], linestyle="--", label="inverse FFT of AC S21")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("far-end differential from its start (V)")
    axis.set_title("single 500 ps bit through the package trace, channel model")
    axis.set_xlim(0.5, 6)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(args.out / "channel_pulse.png", dpi=120)
    print(f"wrote {args.out / 'channel_loss.png'} and {args.out / 'channel_pulse.png'} from {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
