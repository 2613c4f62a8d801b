#!/usr/bin/env python3
"""Icarus reset test of rx_logic: prints reset_unknowns, the outputs left unknown after reset."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic" / "reset_test.sv"
BUILD = ROOT / "build" / "logic"


def rtl_sources():
    result = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "sources"],
                            capture_output=True, text=True)
    names = result.stdout.split()
    if result.returncode != 0 or not names:
        raise RuntimeError("no rtl source list:\n" + result.stderr)
    return [str(ROOT / "rtl" / name) for name in names]


def parse_reset_log(text):
    """Outputs left unknown, from the reset test's log; a log that did not finish raises."""
    unknowns = re.findall(r"^reset_unknowns = (\d+)$", text, re.M)
    instants = re.findall(r"^checked_instants = (\d+)$", text, re.M)
    if len(unknowns) != 1 or len(instants) != 1:
        raise RuntimeError("reset test log has no single result line")
    if int(instants[0]) == 0:
        raise RuntimeError("reset test checked no instant")
    named = re.findall(r"^unknown (\w+) at ", text, re.M)
    if len(named) != int(unknowns[0]):
        raise RuntimeError(f"reset test names {len(named)} unknown outputs but counts {unknowns[0]}")
    return int(unknowns[0])


def run():
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "reset_test",
                            "-o", str(image), str(BENCH)] + rtl_sources(),
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError("reset test build failed:\n" + build.stdout + build.stderr)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (BUILD / "reset_test.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"reset test failed to run ({result.returncode}):\n" + result.stdout + result.stderr)
    return result.stdout


def main():
    try:
        log = run()
        count = parse_reset_log(log)
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic_reset: {error}")
    for line in log.splitlines():
        if line.startswith("unknown "):
            print(line)
    print(f"reset_unknowns = {count}")


if __name__ == "__main__":
    main()
