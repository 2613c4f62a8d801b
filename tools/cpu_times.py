#!/usr/bin/env python3
"""CPU time of every bench run in the run folders of the sign-off configurations, and the sum of each bench
at each corner.

A command bench prints its own `cpu_s = N` (its ngspice runs and itself). For a deck bench the
figure comes from its post script's `cpu_s` or else from the analysis time that ngspice reports
at the end of run.log.
"""

import argparse
import json
import os
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)", re.M)
RUNS = Path("build/signoff")


class CpuError(ValueError):
    pass


def run_folder(config, runs=RUNS):
    """The folder that `signoff run CONFIG` writes: RUNS/NAME, NAME from the configuration or its file name."""
    config = Path(config)
    try:
        name = tomllib.loads(config.read_text()).get("name", config.stem)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CpuError(f"{config}: unreadable configuration ({error})") from None
    if not isinstance(name, str) or not name or "$" in name:
        raise CpuError(f"{config}: name {name!r} does not give one run folder")
    return Path(runs) / name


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


MISMATCH_SAMPLE = re.compile(r"_sample_\d+$")


def corner_of(point):
    """typ_sample_3 -> typ, slow_cold -> slow_cold, fast_hot_sample_2 -> fast_hot."""
    return MISMATCH_SAMPLE.sub("", point)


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
    """Wall seconds of each check in report.json, which every finished run writes."""
    path = Path(out) / "report.json"
    if not path.is_file():
        raise CpuError(f"{path}: no such file, so the run did not finish")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CpuError(f"{path}: unreadable ({error})") from None
    checks = report.get("checks", {})
    return {name: result.get("seconds") for name, result in checks.items() if isinstance(result, dict)}


def machine():
    """Core count and load average of the machine that prints the table."""
    one, five, fifteen = os.getloadavg()
    return (f"machine: {os.cpu_count()} cores, load average {one:.2f}, {five:.2f} and {fifteen:.2f} "
            f"over the last 1, 5 and 15 minutes")


def table(out):
    found = collect(out)
    seconds = check_seconds(out)
    lines = [f"CPU time of the bench runs in {out}", machine(),
             f"{'bench':<12} {'corner':<10} {'runs':>4} {'cpu_s':>9} {'worst run':>9}"]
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
            lines.append(f"{bench:<12} {corner:<10} {len(values):>4} {sum(values):>9.1f} {max(values):>9.1f}")
    lines.append(f"{'all':<12} {'':<10} {'':>4} {total:>9.1f}  ({total / 60:.1f} CPU minutes)")
    for name, wall in seconds.items():
        if isinstance(wall, (int, float)) and wall >= 1:
            lines.append(f"check {name}: {wall:.0f} s wall")
    if missing:
        lines.append("no CPU figure: " + ", ".join(missing))
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of each bench run of the sign-off configurations")
    parser.add_argument("config", nargs="+", type=Path, help="signoff configuration, such as signoff/gauro.toml")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder that holds signoff's run folders")
    options = parser.parse_args(argv)
    status = 0
    for config in options.config:
        try:
            folder = run_folder(config, options.runs)
            lines, missing = table(folder)
        except CpuError as error:
            print(f"cpu_times: {error}", file=sys.stderr)
            status = 1
            continue
        print("\n".join(lines))
        if missing:
            print(f"cpu_times: {folder}: {len(missing)} of its runs printed no CPU figure", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
