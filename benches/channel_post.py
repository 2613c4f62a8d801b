#!/usr/bin/env python3
"""Prints the channel bench's figures from the wrdata files in $SIGNOFF_DIR."""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
from channel_figures import ChannelDataError, channel_figures  # noqa: E402


def analysis_cpu(log):
    """CPU seconds that ngspice reports for its analyses at the end of the deck's log."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise ChannelDataError(f"{log}: no such log")
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log.read_text(errors="replace"), re.M)
    if not found:
        raise ChannelDataError(f"{log}: ngspice reported no analysis time")
    return float(found[-1])


def figures(folder):
    """Printed names and values, in order; fext_1ghz_db once for each aggressor pair."""
    loss, fext, error = channel_figures(folder)
    lines = [("loss_1ghz_db", loss, 4)] + [("fext_1ghz_db", value, 3) for value in fext]
    return lines + [("pulse_fft_error_pct", error, 3), ("cpu_s", analysis_cpu(pathlib.Path(folder) / "run.log"), 2)]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("channel_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = figures(pathlib.Path(folder))
    except ChannelDataError as problem:
        print(f"channel_post: {problem}", file=sys.stderr)
        return 1
    for name, value, digits in lines:
        print(f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
