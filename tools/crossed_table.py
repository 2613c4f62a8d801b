#!/usr/bin/env python3
"""Table of the crossed-corner runs from the captures that `make crossed` leaves in build/crossed."""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)=({NUMBER}(?:\.\.{NUMBER}(?:\(sigma [^)]*\))?)?|none)$")
ROW = re.compile(r"^row (\w+), ([a-z ]+): (.*)$")
CPU = re.compile(rf"^cpu_s = ({NUMBER}) \+ ({NUMBER})$")
EXIT = re.compile(r"^exit = (\d+)$")


class TableError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    stretch: bool = False

    def limits(self):
        words = [f"{word} {bar:g}" for word, bar in (("at least", self.min), ("at most", self.max)) if bar is not None]
        return ", ".join(words)

    def within(self, value):
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)


@dataclass
class Run:
    crossing: str
    config: str
    bench: str
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    cpu_s: float | None = None
    exit: int | None = None

    @property
    def verdict(self):
        if self.failures:
            return "fails"
        if any(status.startswith("missed") for _, status, _, gates in self.rows if gates):
            return "misses"
        return "holds" if self.rows else "measured"


def read_config(path, seen=()):
    """Every table of a signoff configuration with its included files, [[spec]] rows added up."""
    path = Path(path)
    if path.resolve() in seen:
        raise TableError(f"{path} includes itself")
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: {error}") from None
    included = config.pop("include", [])
    specs, corners = [], []
    for other in [included] if isinstance(included, str) else included:
        part = read_config(ROOT / other if not Path(other).is_absolute() else other, (*seen, path.resolve()))
        specs += part["spec"]
        corners += part["corner"]
    named = {corner["name"] for corner in corners}
    corners += [corner for corner in config.get("corner", []) if corner["name"] not in named]
    return {"spec": specs + config.get("spec", []), "corner": corners}


def rows_of(config, bench):
    rows = []
    for entry in config["spec"]:
        source, _, quantity = entry.get("figure", "").rpartition(".")
        if source == bench:
            rows.append(Row(entry["name"], quantity, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                            bool(entry.get("stretch", False))))
    return rows


def parse_figures(text):
    """name=value pairs of signoff's summary line, and how many it left out; a value that is none or
    unreadable is a failure."""
    figures, failures = {}, []
    hidden = re.search(r" and (\d+) more$", text)
    if hidden:
        text = text[:hidden.start()]
    for word in text.split(", "):
        match = FIGURE.match(word.strip())
        if not match:
            failures.append(f"unread figure '{word.strip()}'")
            continue
        if match[2] == "none":
            failures.append(f"{match[1]} printed no number")
        figures[match[1]] = match[2]
    return figures, failures, int(hidden[1]) if hidden else 0


def logged_figures(folder):
    """name = number lines of every command log under a run folder, for figures that the summary
    line left out, as one value or as the least and greatest over the logs (mismatch samples)."""
    values = {}
    logs = sorted(Path(folder).glob("spec/*/*/command.log"))
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            if match := re.fullmatch(rf"(\w+) = ({NUMBER})", line.strip()):
                values.setdefault(match[1], []).append(match[2])
    figures = {}
    for name, found in values.items():
        numbers = sorted(found, key=float)
        figures[name] = numbers[0] if len(set(map(float, numbers))) == 1 else f"{numbers[0]}..{numbers[-1]}"
        if len(found) < len(logs):
            figures[name] += f" ({len(found)} of {len(logs)} runs)"
    return figures


@dataclass
class Capture:
    cpu_s: float | None = None
    exit: int | None = None
    rows: dict = field(default_factory=dict)
    summaries: list = field(default_factory=list)
    errors: list = field(default_factory=list)


def scan_capture(text, bench):
    """What a captured `signoff sim` run printed: the wrapper's CPU and exit lines, the rows that signoff
    judged, the bench's result lines as (label, summary) and signoff's errors."""
    capture = Capture()
    for line in text.splitlines():
        if match := CPU.match(line):
            capture.cpu_s = float(match[1]) + float(match[2])
        elif match := EXIT.match(line):
            capture.exit = int(match[1])
        elif match := ROW.match(line):
            capture.rows[match[1]] = (match[2], match[3])
        elif line.startswith(f"{bench} ") and ": " in line:
            capture.summaries.append(tuple(line.split(": ", 1)))
        elif line.startswith("SIGNOFF ERROR"):
            capture.errors.append(line)
    return capture


def read_capture(path, crossing, config, bench, rows):
    """One run of `signoff sim` as `make crossed` captured it, judged against the bench's rows."""
    run = Run(crossing, config, bench)
    path = Path(path)
    if not path.is_file():
        run.failures.append("not run: no capture")
        return run
    capture = scan_capture(path.read_text(errors="replace"), bench)
    run.cpu_s, run.exit = capture.cpu_s, capture.exit
    run.failures += capture.errors
    summaries, printed = capture.summaries, capture.rows
    if run.exit is None:
        run.failures.append("the capture ends before signoff did")
    if not summaries:
        run.failures.append("signoff printed no result of the bench")

    for label, summary in summaries:
        if "=" not in summary:
            run.failures.append(summary)
            continue
        if re.match(r"\d+ of \d+ runs failed", summary):
            run.failures.append(summary)
            continue
        figures, failures, hidden = parse_figures(summary)
        run.figures.update(figures)
        # a mismatch run may print a figure in some samples only, which signoff shows as none
        absent = [name for name, value in figures.items() if value == "none"]
        logged = logged_figures(path.with_suffix("")) if hidden or (absent and label.endswith(" mismatch")) else {}
        if label.endswith(" mismatch"):
            for name in absent:
                if name in logged:
                    run.figures[name] = logged[name]
                    failures.remove(f"{name} printed no number")
        run.failures += failures
        if hidden:
            run.figures.update({name: value for name, value in logged.items() if name not in run.figures})
            if len(logged) < len(figures) + hidden:
                run.failures.append(f"{hidden} figures that signoff did not show are not all in the command logs")
    if summaries and not run.figures and not run.failures:
        run.failures.append("no figure")

    for row in rows:
        gates = not row.stretch
        if row.name in printed:
            status, text = printed[row.name]
            run.rows.append((row.name, status, text, gates))
            if status == "not measured" and gates:
                run.failures.append(f"{row.name}: {text}")
        elif row.figure in run.figures:
            value = run.figures[row.figure]
            if not re.fullmatch(NUMBER, value):
                run.failures.append(f"{row.name}: {value} is no single value")
                continue
            # a row with mismatch samples is left out of a nominal run; its limit is applied here
            status = ("met" if row.within(float(value)) else "missed") + " at nominal"
            run.rows.append((row.name, status, f"{value} {row.unit} ({row.limits()})".replace("  ", " "), gates))
        elif gates and not run.failures:
            run.failures.append(f"{row.name}: no figure {row.figure}")

    if run.exit not in (None, 0) and not run.failures and run.verdict != "misses":
        run.failures.append(f"signoff sim exited with {run.exit}")
    return run


def corner_table(config, crossings):
    known = {corner["name"]: corner for corner in config["corner"]}
    lines = ["| Crossing | MOS | res, cap, hbt | Supply | Temperature |", "|---|---|---|---|---|"]
    for name in crossings:
        if name not in known:
            raise TableError(f"no corner {name} in the crossed configuration")
        corner = known[name]
        passives = ", ".join(dict.fromkeys(corner.get(part, "typ") for part in ("res", "cap", "hbt")))
        lines.append(f"| {name} | {corner['process']} | {passives} | {corner['vdd']:g} V | {corner['temp']:g} °C |")
    return lines


def describe(run):
    rows = "<br>".join(f"{name} {status}: {text}" + " (stretch)" * (not gates) for name, status, text, gates in run.rows)
    figures = ", ".join(f"{name}={value}" for name, value in run.figures.items())
    failures = "; ".join(run.failures)
    cpu = f"{run.cpu_s:.0f}" if run.cpu_s is not None else "no figure"
    return f"| {run.crossing} | {run.verdict} | {rows or ' '} | {figures or ' '} | {failures or ' '} | {cpu} |"


def write_table(runs, corners, command, commit, when):
    lines = [
        "# Crossed corners",
        "",
        f"Written by `tools/crossed_table.py` from the runs of `{command}` on {commit}, {when}. "
        "Each run is `signoff sim crossed/CONFIG.toml BENCH --corner CROSSING -j 1`, and CPU is the user and "
        "system time of that whole command. A row with mismatch samples is judged by signoff only with its "
        "samples, so in a run with `--samples 0` its limit is applied here to the nominal figure.",
        "",
        *corners,
        "",
    ]
    for entry in dict.fromkeys((run.config, run.bench) for run in runs):
        config, bench = entry
        lines += [f"## {bench} ({config})", "",
                  "| Crossing | Verdict | Rows | Figures | Failures | CPU s |", "|---|---|---|---|---|---|"]
        lines += [describe(run) for run in runs if (run.config, run.bench) == entry]
        lines.append("")
    failed = [run for run in runs if run.verdict in ("fails", "misses")]
    total = sum(run.cpu_s for run in runs if run.cpu_s is not None)
    lines += ["## Summary", "",
              f"{len(runs)} runs, {len(runs) - len(failed)} hold, {len(failed)} fail or miss, {total:.0f} CPU s in all.", ""]
    for run in failed:
        reason = "; ".join(run.failures) or "; ".join(f"{name} {status}" for name, status, _, gates in run.rows
                                                      if gates and status.startswith("missed"))
        lines.append(f"- {run.bench} ({run.config}) at {run.crossing}: {run.verdict}, {reason}")
    return "\n".join(lines).rstrip() + "\n"


def git_commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise TableError(f"git could not name the commit: {error}") from None
    return f"commit {head}" + " with uncommitted changes" * bool(dirty)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="build/crossed")
    parser.add_argument("--crossings", required=True, help="corner names, space separated")
    parser.add_argument("--benches", required=True, help="CONFIG.BENCH entries, space separated")
    parser.add_argument("--command", required=True, help="the make command, as the table should name it")
    parser.add_argument("--out", required=True)
    parser.add_argument("--configs", default=str(ROOT / "crossed"), help="folder of the crossed configurations")
    parser.add_argument("--commit", help="in place of asking git")
    parser.add_argument("--when", help="in place of the present time")
    args = parser.parse_args(argv)

    crossings, entries = args.crossings.split(), args.benches.split()
    if not crossings or not entries:
        raise TableError("no crossing or no bench given")
    configs = {}
    runs = []
    for entry in entries:
        config, _, bench = entry.partition(".")
        if not bench:
            raise TableError(f"{entry} is not CONFIG.BENCH")
        if config not in configs:
            configs[config] = read_config(Path(args.configs) / f"{config}.toml")
        rows = rows_of(configs[config], bench)
        for crossing in crossings:
            runs.append(read_capture(Path(args.folder) / crossing / f"{entry}.txt", crossing, config, bench, rows))
    corners = corner_table(next(iter(configs.values())), crossings)
    when = args.when or datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = write_table(runs, corners, args.command, args.commit or git_commit(), when)
    Path(args.out).write_text(text)
    failed = sum(run.verdict in ("fails", "misses") for run in runs)
    print(f"crossed: {len(runs)} runs, {failed} fail or miss; table in {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"crossed table: {error}", file=sys.stderr)
        sys.exit(1)
