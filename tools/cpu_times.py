#!/usr/bin/env python3
"""CPU time of every bench run that signoff left in its out folder, and the sum of each bench at each corner.

A command bench prints its own `cpu_s = N` (its ngspice runs and itself). For a deck bench the
figure comes from its post script's `cpu_s` or else from the analysis time that ngspice reports
at the end of run.log.
"""

import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)", re.M)


class CpuError(ValueError):
    pass


def point_cpu(folder):
    """CPU seconds of one run folder, and where the figure was found."""
    folder = Path(folder)
    for name in ("command.log", "post.log"):
        path = folder / name
        if path.is_file():
            found = FIGURE.findall(path.read_text(errors="replace"))
            if found:
                return float(found[-1]), name
    path = folder / "run.log"
    if path.is_file():
        found = ANALYSIS.findall(path.read_text(errors="replace"))
        if found:
            return sum(float(value) for value in found), "run.log"
    return None, None


def corner_of(point):
    """typ_sample_3 -> typ, slow -> slow, typ_vdd_1.2 -> typ."""
    return point.split("_", 1)[0]


def collect(out):
    """{bench: {point: (cpu_s or None, source)}} from OUT/spec/BENCH/POINT."""
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise CpuError(f"{spec}: no such folder, so signoff ran no bench there")
    found = defaultdict(dict)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            found[bench.name][point.name] = point_cpu(point)
    if not found:
        raise CpuError(f"{spec}: holds no bench run")
    return found


def check_seconds(out):
    """Wall seconds of each check in report.json, where there is one."""
    path = Path(out) / "report.json"
    if not path.is_file():
        return {}
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CpuError(f"{path}: unreadable ({error})") from None
    checks = report.get("checks", {})
    return {name: result.get("seconds") for name, result in checks.items() if isinstance(result, dict)}


def table(out):
    found = collect(out)
    lines = [f"CPU time of the bench runs in {out}", f"{'bench':<12} {'corner':<8} {'runs':>4} {'cpu_s':>9} {'worst run':>9}"]
    total, missing = 0.0, []
    for bench, points in found.items():
        corners = defaultdict(list)
        for point, (cpu, _) in points.items():
            if cpu is None:
                missing.append(f"{bench}/{point}")
            else:
                corners[corner_of(point)].append(cpu)
        for corner, values in corners.items():
            total += sum(values)
            lines.append(f"{bench:<12} {corner:<8} {len(values):>4} {sum(values):>9.1f} {max(values):>9.1f}")
    lines.append(f"{'all':<12} {'':<8} {'':>4} {total:>9.1f}  ({total / 60:.1f} CPU minutes)")
    for name, seconds in check_seconds(out).items():
        if isinstance(seconds, (int, float)):
            lines.append(f"check {name}: {seconds:.0f} s wall")
    if missing:
        lines.append("no CPU figure: " + ", ".join(missing))
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of each bench run in signoff's out folders")
    parser.add_argument("out", nargs="+", type=Path, help="signoff out folder, such as build/signoff/gauro")
    options = parser.parse_args(argv)
    status = 0
    for out in options.out:
        try:
            lines, missing = table(out)
        except CpuError as error:
            print(f"cpu_times: {error}", file=sys.stderr)
            status = 1
            continue
        print("\n".join(lines))
        status = status or int(bool(missing))
    return status


if __name__ == "__main__":
    sys.exit(main())
