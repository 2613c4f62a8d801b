#!/usr/bin/env python3
"""Logic bench: the Icarus reset test and the model's logic bench on the hand-made inputs, with
reset_unknowns, failures, cases and cpu_s for both together."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic_reset  # noqa: E402

MODEL_BENCH = ROOT / "build" / "model" / "logic_bench"
MODEL_CASES = ROOT / "build" / "model" / "cases" / "typ"
MODEL_SOURCES = ROOT / "model"
MODEL_TIMEOUT_S = 900
CASE_FILES = ("blocks.txt", "responses.csv", "ring_table.csv", "ring_ranges.csv", "slicers.csv")
# cases that a build of the bench must hold, so that an older binary cannot pass without them
REQUIRED_CASES = ("range_highest_table_x0.45", "range_lowest_table_x2.20", "drift_342_to_rail_0",
                  "drift_682_to_rail_1023", "vote_to_code_latency")

VERDICT = re.compile(r"^# (\S+): (pass|FAIL), (.*)$")


class BenchError(RuntimeError):
    pass


def single(text, name, pattern):
    found = re.findall(rf"^{name} = ({pattern})$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"model logic bench printed {len(found)} readable '{name}' lines, not one")
    return found[0]


def parse_model_log(text):
    """Verdicts, cases, failures and cpu_s of the model's logic bench; a missing or garbled line raises."""
    cases = int(single(text, "cases", r"\d+"))
    failures = int(single(text, "failures", r"\d+"))
    cpu_s = float(single(text, "cpu_s", r"[0-9]+(?:\.[0-9]*)?"))
    verdicts = []
    for line in text.splitlines():
        if not line.startswith("#"):
            continue
        match = VERDICT.match(line)
        if not match:
            raise BenchError(f"model logic bench verdict garbled: {line!r}")
        verdicts.append((match.group(1), match.group(2) == "pass", match.group(3)))
    if cases == 0:
        raise BenchError("model logic bench ran no case")
    if len(verdicts) != cases:
        raise BenchError(f"model logic bench counts {cases} cases but gives {len(verdicts)} verdicts")
    failed = sum(1 for _, passed, _ in verdicts if not passed)
    if failed != failures:
        raise BenchError(f"model logic bench counts {failures} failures but {failed} verdicts fail")
    return {"cases": cases, "failures": failures, "cpu_s": cpu_s, "verdicts": verdicts}


def summary(reset_log, model_log, cpu_s, required=()):
    """Comment lines and the four figures; either log missing or unreadable, or a required case
    missing from the model's log, raises."""
    if not reset_log:
        raise BenchError("the reset test left no log")
    if not model_log:
        raise BenchError("the model logic bench left no log")
    try:
        unknowns = logic_reset.parse_reset_log(reset_log)
    except RuntimeError as error:
        raise BenchError(str(error)) from error
    model = parse_model_log(model_log)
    names = [name for name, _, _ in model["verdicts"]]
    missing = [name for name in required if name not in names]
    if missing:
        raise BenchError(f"model logic bench ran no case {', '.join(missing)}")
    lines = ["# reset test: " + line for line in reset_log.splitlines() if line.startswith("unknown ")]
    lines += [f"# {name}: {'pass' if passed else 'FAIL'}, {detail}" for name, passed, detail in model["verdicts"]]
    lines += [f"reset_unknowns = {unknowns}", f"failures = {model['failures']}", f"cases = {model['cases']}",
              f"cpu_s = {cpu_s:.1f}"]
    return lines


def cpu_used():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def stale_sources():
    rtl = logic_reset.rtl_sources()
    # the unit tests are no part of the bench's binary
    model = [path for path in sorted(MODEL_SOURCES.glob("*.cpp")) + sorted(MODEL_SOURCES.glob("*.hpp"))
             if path.name != "test_model.cpp"]
    built = MODEL_BENCH.stat().st_mtime
    return [str(Path(path).relative_to(ROOT)) for path in rtl + [str(path) for path in model]
            if Path(path).stat().st_mtime > built]


# the model is built by make, never here, so a missing or stale binary fails
def run_model():
    if not MODEL_BENCH.is_file():
        raise BenchError(f"{MODEL_BENCH.relative_to(ROOT)} is missing; build it with make -C model")
    newer = stale_sources()
    if newer:
        raise BenchError(f"{MODEL_BENCH.relative_to(ROOT)} is older than {', '.join(newer)}; "
                         "rebuild it with make -C model")
    if not all((MODEL_CASES / name).is_file() for name in CASE_FILES):
        made = subprocess.run(["make", "-s", "-C", str(ROOT / "model"), "cases"], capture_output=True, text=True)
        if made.returncode != 0:
            raise BenchError("make -C model cases failed:\n" + made.stdout + made.stderr)
    result = subprocess.run([str(MODEL_BENCH), str(MODEL_CASES)], capture_output=True, text=True,
                            timeout=MODEL_TIMEOUT_S)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        Path(folder, "model_logic_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model logic bench exited with {result.returncode}:\n" + result.stdout + result.stderr)
    return result.stdout


def main():
    errors = []
    reset_log = model_log = None
    try:
        reset_log = logic_reset.run()
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        errors.append(f"reset test: {error}")
    try:
        model_log = run_model()
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        errors.append(f"model logic bench: {error}")
    try:
        lines = summary(reset_log, model_log, cpu_used(), REQUIRED_CASES)
    except BenchError as error:
        errors.append(str(error))
    # the logs go to stderr, so that no figure of a part that failed is read
    if errors:
        for text in (reset_log, model_log):
            if text:
                print(text, file=sys.stderr)
        sys.exit("logic_bench: " + "\nlogic_bench: ".join(errors))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
