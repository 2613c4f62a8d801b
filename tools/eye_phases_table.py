#!/usr/bin/env python3
"""Page of the eye bench's aggressor phase sweep and PRBS15 runs at slow, from the captures that
`make eye-phases` and `make eye-prbs15` leave (mk/eye.mk)."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
from crossed_table import NUMBER, TableError, parse_figures, read_config, rows_of, scan_capture  # noqa: E402

TREE = re.compile(r"^tree = (.+)$")
LOAD = re.compile(rf"^load = ({NUMBER}) ({NUMBER}) ({NUMBER}) on (\d+) cores$")
NEEDED = ("width_ui", "height_mv", "eye_bits")


@dataclass
class Run:
    name: str
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    cpu_s: float | None = None
    exit: int | None = None
    tree: str | None = None
    load: tuple | None = None

    @property
    def width(self):
        return float(self.figures["width_ui"])

    @property
    def height(self):
        return float(self.figures["height_mv"])

    @property
    def missed(self):
        return [name for name, (status, _) in self.rows.items() if status.startswith("missed")]


def read_capture(path, name, asked, rows=()):
    """One run of `signoff sim ... eye` as mk/eye.mk captured it. `asked` holds the figures that the
    bench must print back (its phases, pattern and first bit), so a run that ignored its parameters
    fails; `rows` are the row names that signoff must judge."""
    run = Run(name)
    path = Path(path)
    if not path.is_file():
        run.failures.append("not run: no capture")
        return run
    text = path.read_text(errors="replace")
    capture = scan_capture(text, "eye")
    run.cpu_s, run.exit, run.rows = capture.cpu_s, capture.exit, capture.rows
    run.failures += [error.strip() for error in capture.errors]
    summaries = [summary for _, summary in capture.summaries]
    for line in text.splitlines():
        if match := TREE.match(line):
            run.tree = match[1].strip()
        elif match := LOAD.match(line):
            run.load = (float(match[1]), float(match[2]), float(match[3]), int(match[4]))
    if run.exit is None:
        run.failures.append("the capture ends before signoff did")
    if len(summaries) != 1:
        run.failures.append(f"signoff printed {len(summaries)} results of the eye bench, not one")
        return run

    summary = summaries[0]
    if "=" not in summary or re.match(r"\d+ of \d+ runs failed", summary):
        run.failures.append(summary.strip()[:200])
        return run
    figures, failures, hidden = parse_figures(summary)
    run.failures += failures
    if hidden:
        run.failures.append(f"signoff left {hidden} figures out of its summary")
    run.figures = figures
    for name in NEEDED + tuple(asked):
        if name not in figures:
            run.failures.append(f"no figure {name}")
        elif not re.fullmatch(NUMBER, figures[name]):
            run.failures.append(f"{name} = {figures[name]} is no single number")
    for name, value in asked.items():
        if re.fullmatch(NUMBER, figures.get(name, "")) and not math.isclose(float(figures[name]), value, abs_tol=1e-9):
            run.failures.append(f"the bench ran at {name} = {figures[name]}, asked {value:g}")
    for row in rows:
        if row not in run.rows:
            run.failures.append(f"signoff judged no row {row}")
        elif run.rows[row][0] == "not measured":
            run.failures.append(f"{row}: {run.rows[row][1]}")
    if run.exit not in (None, 0) and not run.failures and not run.missed:
        run.failures.append(f"signoff sim exited with {run.exit}")
    return run


def eye_limits(config):
    """Least width and height of the eye rows, from the configuration."""
    limits = {}
    for row in rows_of(config, "eye"):
        if row.figure in ("width_ui", "height_mv") and row.min is not None:
            limits[row.figure] = (row.name, row.min)
    if set(limits) != {"width_ui", "height_mv"}:
        raise TableError("the configuration has no eye rows with a least width_ui and height_mv")
    return limits


def margin(run, limits):
    """The eye's smaller share of its least width or height; the run below 1 misses a row."""
    return min(run.width / limits["width_ui"][1], run.height / limits["height_mv"][1])


def worst(runs, limits):
    """The run with the smallest margin; ties go to the narrower eye, then to the lower one."""
    if not runs:
        raise TableError("no run to judge")
    if broken := [run.name for run in runs if run.failures]:
        raise TableError(f"{len(broken)} of {len(runs)} runs failed ({', '.join(broken)})")
    return min(runs, key=lambda run: (margin(run, limits), run.width, run.height))


def trees(runs):
    """The working trees of the runs, in the order of the runs."""
    found = list(dict.fromkeys(run.tree for run in runs if run.tree))
    if not found:
        return "a tree that the captures do not name"
    return "the working tree of " + ", then of ".join(f"commit {tree}" for tree in found)


def loads(runs):
    """The machine's load as the captures give it, at the end of each run."""
    found = [run.load for run in runs if run.load]
    if not found:
        return "The captures give no load average of the machine."
    low = min(load[1] for load in found)
    high = max(load[1] for load in found)
    cores = sorted({load[3] for load in found})
    spread = f"{low:.1f}" if low == high else f"{low:.1f} to {high:.1f}"
    return (f"The 5-minute load average at the end of the runs was {spread} on {' or '.join(map(str, cores))} cores"
            + ("." if len(found) == len(runs) else f" ({len(found)} of {len(runs)} captures give it)."))


def status(run):
    if run.failures:
        return "fails: " + "; ".join(run.failures)
    if run.missed:
        return "misses " + ", ".join(run.missed)
    return "holds"


def cpu(run):
    return f"{run.cpu_s:.0f}" if run.cpu_s is not None else "no figure"


def sweep_section(runs, limits, bench_phases):
    lines = ["## Aggressor phases", "",
             f"Written from the captures of `make eye-phases` on {trees(runs)}.", "",
             "| Aggressor 1 (UI) | Aggressor 2 (UI) | Width (UI) | Height (mV) | Result | CPU s |",
             "|---|---|---|---|---|---|"]
    for run in runs:
        first, second = run.name.split("_")
        width = run.figures.get("width_ui", " ") if not run.failures else " "
        height = run.figures.get("height_mv", " ") if not run.failures else " "
        lines.append(f"| {first} | {second} | {width} | {height} | {status(run)} | {cpu(run)} |")
    lines.append("")
    total = sum(run.cpu_s for run in runs if run.cpu_s is not None)
    try:
        found = worst(runs, limits)
    except TableError as error:
        lines += [f"No worst phase is named, because {error}. The runs took {total:.0f} CPU s.", ""]
        return lines, None, False
    narrow = min(runs, key=lambda run: run.width)
    low = min(runs, key=lambda run: run.height)
    first, second = found.name.split("_")
    width_row, width_min = limits["width_ui"]
    height_row, height_min = limits["height_mv"]
    lines.append(
        f"The worst pair is aggressor 1 at {first} UI and aggressor 2 at {second} UI, with {found.figures['width_ui']} UI "
        f"and {found.figures['height_mv']} mV. It is the run with the smallest margin, the lesser of the width over "
        f"{width_min:g} UI ({width_row}) and the height over {height_min:g} mV ({height_row}). The narrowest eye is "
        f"{narrow.figures['width_ui']} UI at {narrow.name.replace('_', ' and ')} UI, the lowest "
        f"{low.figures['height_mv']} mV at {low.name.replace('_', ' and ')} UI. "
        f"The {len(runs)} runs took {total:.0f} CPU s. {loads(runs)}")
    matched = f"{bench_phases[0]:g}_{bench_phases[1]:g}" in {run.name for run in runs if
                                                           math.isclose(margin(run, limits), margin(found, limits))}
    lines += ["", f"The eye bench runs by default at {bench_phases[0]:g} and {bench_phases[1]:g} UI "
                  f"(AGGRESSOR_PHASES in benches/eye_bench.py), "
              + ("which is the worst pair of this sweep." if matched else
                 "which is not the worst pair of this sweep, so CI does not run the worst phase."), ""]
    return lines, found, matched


def prbs15_section(runs, limits, bits):
    lines = ["## PRBS15", "",
             f"Written from the captures of `make eye-prbs15` on {trees(runs)}. Each run sends {bits} bits of "
             "PRBS15, starting at the given bit of the sequence from the all-ones state, and judges all but the first 8.",
             "", "| First bit | Bits judged | Aggressor phases (UI) | Width (UI) | Height (mV) | Result | CPU s |",
             "|---|---|---|---|---|---|---|"]
    for run in runs:
        done = not run.failures
        phases = (f"{run.figures['aggressor1_phase_ui']} and {run.figures['aggressor2_phase_ui']}" if done else " ")
        cells = [run.figures.get(name, " ") if done else " " for name in ("eye_bits", "width_ui", "height_mv")]
        lines.append(f"| {run.name} | {cells[0]} | {phases} | {cells[1]} | {cells[2]} | {status(run)} | {cpu(run)} |")
    lines.append("")
    total = sum(run.cpu_s for run in runs if run.cpu_s is not None)
    try:
        found = worst(runs, limits)
    except TableError as error:
        lines += [f"No PRBS15 eye is given, because {error}. The runs took {total:.0f} CPU s.", ""]
        return lines, None
    phases = {(run.figures["aggressor1_phase_ui"], run.figures["aggressor2_phase_ui"]) for run in runs}
    if len(phases) > 1:
        lines += ["The runs were made at different aggressor phases, so no PRBS15 eye is given.", ""]
        return lines, None
    narrow = min(runs, key=lambda run: run.width)
    low = min(runs, key=lambda run: run.height)
    judged = sum(int(float(run.figures["eye_bits"])) for run in runs)
    lines += [f"Over the {len(runs)} runs ({judged} bits judged, {total:.0f} CPU s) the PRBS15 eye is "
              f"{narrow.figures['width_ui']} UI wide (run from bit {narrow.name}) and {low.figures['height_mv']} mV "
              f"high (run from bit {low.name}). {loads(runs)}", ""]
    return lines, (narrow, low)


INTRO = ("The eye bench (`benches/eye_bench.py`, bench eye of `signoff/gauro.toml`) is run at the slow corner "
         "on the schematics of rx_term, ctle, bias and slicer. An aggressor's phase is where its edges sit "
         "after the victim's at the transmitter, in fractions of a UI, and the three pairs of the package trace "
         "have equal delay. Every run is `signoff sim signoff/gauro.toml eye --corner slow -j 1` with the "
         "bench's parameters given by `--at`, and its CPU time is the user and system time of that whole "
         "command. Width and height are at the CTLE output, from the transistor runs.")


def write_page(sweep, prbs15, limits, bench_phases, bits):
    sweep_lines, found, matched = sweep_section(sweep, limits, bench_phases)
    prbs_lines, _ = prbs15_section(prbs15, limits, bits)
    text = "\n".join(["# Eye over aggressor phases and PRBS15", "", INTRO, "", *sweep_lines, *prbs_lines])
    return text.rstrip() + "\n", found, matched


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--phases", required=True, help="phases of the sweep, UI, space separated")
    parser.add_argument("--first-bits", required=True, help="first bits of the PRBS15 runs, space separated")
    parser.add_argument("--bits", type=int, required=True, help="bits sent in each PRBS15 run")
    parser.add_argument("--sweep", required=True, help="folder of the sweep's captures")
    parser.add_argument("--prbs15", required=True, help="folder of the PRBS15 captures")
    parser.add_argument("--out", required=True)
    parser.add_argument("--need", choices=("sweep", "prbs15"), required=True, help="the part whose failure fails")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "gauro.toml"))
    parser.add_argument("--bench-phases", help="A,B in place of the bench's own default")
    args = parser.parse_args(argv)

    phases = args.phases.split()
    first_bits = args.first_bits.split()
    if not phases or not first_bits:
        raise TableError("no phase or no first bit given")
    for word in phases + first_bits:
        if not re.fullmatch(NUMBER, word):
            raise TableError(f"{word!r} is not a number")
    if args.bench_phases:
        bench_phases = tuple(float(word) for word in args.bench_phases.split(","))
    else:
        import eye_bench
        bench_phases = eye_bench.AGGRESSOR_PHASES
    config = read_config(args.config)
    limits = eye_limits(config)
    rows = [name for name, _ in limits.values()]

    sweep = []
    for first in phases:
        for second in phases:
            name = f"{first}_{second}"
            asked = {"aggressor1_phase_ui": float(first), "aggressor2_phase_ui": float(second), "prbs_order": 7}
            sweep.append(read_capture(Path(args.sweep) / f"{name}.txt", name, asked, rows))
    prbs15 = [read_capture(Path(args.prbs15) / f"{bit}.txt", bit, {"prbs_order": 15, "first_bit": float(bit)}, rows)
              for bit in first_bits]

    text, found, matched = write_page(sweep, prbs15, limits, bench_phases, args.bits)
    Path(args.out).write_text(text)

    for run in sweep if args.need == "sweep" else prbs15:
        figures = f"width {run.figures['width_ui']} UI, height {run.figures['height_mv']} mV" if not run.failures else status(run)
        print(f"eye {args.need} {run.name}: {figures}, cpu {cpu(run)} s")
    if args.need == "sweep":
        if found is None:
            print(f"eye-phases: no worst pair, a run failed; page in {args.out}", file=sys.stderr)
            return 1
        print(f"eye-phases: worst pair {found.name.replace('_', ' and ')} UI, {found.figures['width_ui']} UI and "
              f"{found.figures['height_mv']} mV; page in {args.out}")
        if not matched:
            print(f"eye-phases: the bench's default {bench_phases} is not the worst pair", file=sys.stderr)
            return 1
        return 0
    if any(run.failures for run in prbs15):
        print(f"eye-prbs15: a run failed; page in {args.out}", file=sys.stderr)
        return 1
    print(f"eye-prbs15: page in {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"eye phases table: {error}", file=sys.stderr)
        sys.exit(1)
