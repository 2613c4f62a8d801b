#!/usr/bin/env python3
"""Prints the channel bench's figures from the wrdata files in $SIGNOFF_DIR."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from channel_figures import ChannelDataError, channel_figures  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("channel_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = pathlib.Path(folder)
    try:
        loss, fext, error = channel_figures(folder)
    except ChannelDataError as problem:
        print(f"channel_post: {problem}", file=sys.stderr)
        return 1
    print(f"loss_1ghz_db = {loss:.4f}")
    for value in fext:
        print(f"fext_1ghz_db = {value:.3f}")
    print(f"pulse_fft_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
