#!/usr/bin/env python3
"""DAC code and sampling phase error of the transistor lane against time."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import logic_start  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "signoff" / "gauro.sim.lane" / "spec" / "lane" / "typ"


def read_phase(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_training: {path}: no such file; run the lane bench first")
    table = numpy.loadtxt(path, comments="#", ndmin=2)
    if table.shape[1] != 2 or len(table) < 2:
        raise SystemExit(f"plot_training: {path}: expected two columns of time and phase error")
    return table[:, 0], table[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN), help="folder of a lane bench run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "training_trace.png"))
    options = parser.parse_args(argv)
    run = Path(options.run)

    time, error = read_phase(run / "training.csv")
    try:
        rows = logic_start.read_trace(run / "training_logic.txt")
    except RuntimeError as problem:
        raise SystemExit(f"plot_training: {problem}") from None
    trace_time = numpy.array([row["time_ns"] for row in rows])
    code = numpy.array([row["code"] for row in rows])
    integral = numpy.array([row["integral_q8"] for row in rows]) / 256

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.step(trace_time, code, where="post", label="DAC code")
    upper.plot(trace_time, integral, ".", markersize=3, label="integral (LSB)")
    upper.set_ylabel("code")
    upper.legend(loc="best", fontsize=8)
    upper.grid(alpha=0.3)

    lower.plot(time * 1e9, error, ".", markersize=2)
    lower.axhline(0, color="gray", linewidth=0.8)
    lower.set_ylabel("data phase error (UI)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)

    figure.suptitle(f"Transistor lane at the {run.name} corner, 2 GBd +300 ppm, loop closed through d_cosim", fontsize=10)
    figure.tight_layout()
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.out, dpi=120)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
