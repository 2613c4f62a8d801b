#!/usr/bin/env python3
"""Start state and trace files of rx_logic under ngspice d_cosim."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COSIM_IMAGE = ROOT / "build" / "rtl" / "rx_logic_cosim.vvp"
START_NAME = "logic_start.txt"
TRACE_NAME = "logic_trace.txt"
FORMAT = 1
FRACTION_BITS = 8
TRACE_COLUMNS = ["time_ns", "data", "edge", "vote", "kick", "integral_q8", "code",
                 "sync", "errors", "sigma", "vote_sum"]
HEX_COLUMNS = {"data", "edge"}


def _check_range(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low}..{high}")
    return value


def start_words(band=8, code=512, integral=None, sigma=0, kick_gain=2, trims=None,
                loop=True, cal=False, hold=8):
    """The words of the start file, in the order the cosim wrapper reads them."""
    _check_range("code", code, 0, 1023)
    if integral is None:
        integral = code << FRACTION_BITS
    if trims is None:
        trims = [32] * 8
    trims = list(trims)
    if len(trims) != 8:
        raise ValueError(f"trims needs 8 codes (s0..s7), got {len(trims)}")
    fields = [
        ("band", _check_range("band", band, 0, 15)),
        ("code", _check_range("code", code, 0, 1023)),
        ("integral", _check_range("integral", integral, 0, (1 << (10 + FRACTION_BITS)) - 1)),
        ("sigma", _check_range("sigma", sigma, 0, (1 << FRACTION_BITS) - 1)),
        ("kick_gain", _check_range("kick_gain", kick_gain, 1, 4)),
        ("loop", int(bool(loop))),
        ("cal", int(bool(cal))),
        ("hold", _check_range("hold", hold, 0, 255)),
    ]
    fields += [(f"trim_s{k}", _check_range(f"trims[{k}]", value, 0, 63))
               for k, value in enumerate(trims)]
    checksum = sum(value for _, value in fields) & 0xFFFF
    return [("format", FORMAT)] + fields + [("checksum", checksum)]


def write_start(path, **state):
    """Write the start file; integral is in units of 2^-8 DAC LSB (code * 256 if omitted)."""
    lines = [f"{value:x} // {name}" for name, value in start_words(**state)]
    Path(path).write_text("\n".join(lines) + "\n")


def build_cosim():
    """Build the Icarus image of the cosim wrapper with the logic's own Makefile."""
    result = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "cosim"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not COSIM_IMAGE.is_file():
        raise RuntimeError("rx_logic cosim build failed:\n" + result.stdout + result.stderr)
    return COSIM_IMAGE


def stage(run_dir, **state):
    """Put the cosim image and a start file in an ngspice working folder."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(build_cosim(), run_dir / COSIM_IMAGE.name)
    write_start(run_dir / START_NAME, **state)
    trace = run_dir / TRACE_NAME
    if trace.exists():
        trace.unlink()


def read_trace(path):
    """Rows of a trace as dicts; a missing, failed or garbled trace raises."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no logic trace, the cosim did not run")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("error"):
            raise RuntimeError(f"{path}:{number}: {line}")
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != len(TRACE_COLUMNS):
            raise RuntimeError(f"{path}:{number}: expected {len(TRACE_COLUMNS)} columns: {line!r}")
        row = {}
        try:
            for name, text in zip(TRACE_COLUMNS, parts):
                if name == "time_ns":
                    row[name] = float(text)
                elif name in HEX_COLUMNS:
                    row[name] = int(text, 16)
                else:
                    row[name] = int(text)
        except ValueError:
            raise RuntimeError(f"{path}:{number}: unreadable value in {line!r}") from None
        rows.append(row)
    if not rows:
        raise RuntimeError(f"{path}: trace has no cycles")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--code", type=int, default=512)
    parser.add_argument("--integral", type=int)
    parser.add_argument("--sigma", type=int, default=0)
    parser.add_argument("--kick-gain", type=int, default=2)
    parser.add_argument("--trims", type=int, nargs=8)
    parser.add_argument("--open-loop", action="store_true")
    parser.add_argument("--cal", action="store_true")
    parser.add_argument("--hold", type=int, default=8)
    args = parser.parse_args()
    try:
        stage(args.run_dir, band=args.band, code=args.code, integral=args.integral,
              sigma=args.sigma, kick_gain=args.kick_gain, trims=args.trims,
              loop=not args.open_loop, cal=args.cal, hold=args.hold)
    except (ValueError, RuntimeError) as error:
        sys.exit(f"logic_start: {error}")


if __name__ == "__main__":
    main()
