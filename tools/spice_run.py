"""One ngspice run in a run folder, with its errors, time-out, outputs and CPU time checked."""

import math
import os
import re
import resource
import shutil
import subprocess
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy

# a measure that finds nothing prints both of these and keeps its old value
FAILED_MEASURE = re.compile(r"^\s*(?:error:\s*measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
ERROR = re.compile(
    r"^\s*(?:error|fatal)\b(?!\s*=)|error:|timestep too small|simulation\(s\) aborted|interrupted due to error|"
    r"unknown subckt|can't find|could not find|cannot open|unable to open|no such (?:vector|command|variable|file)|"
    r"is not a valid .* line, ignored|^\s*undefined parameter|too (?:few|many) parameters for subcircuit",
    re.I)
NOTE = re.compile(r"^\s*note:", re.I)
# the tail of every run, used to catch an ngspice that was killed before it finished
FINISHED = re.compile(r"^Total (?:analysis|elapsed) time|^Note: Simulation executed from \.control section|"
                      r"^ngspice-\d+ done", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# wall-clock guard against an ngspice that waits without using CPU
WALL_FACTOR = 4
WALL_EXTRA_S = 60

spent = 0.0


class SpiceError(RuntimeError):
    pass


# what ngspice prints when every way to an operating point, or to a point of a dc sweep, has failed
NO_OPERATING_POINT = "operating point could not be simulated"


def unless_no_operating_point(first, second):
    """first(), or second() when first() stops because ngspice found no operating point; returns its
    result and whether second() ran. Any other error, and any error of second(), goes on up."""
    try:
        return first(), False
    except SpiceError as error:
        if NO_OPERATING_POINT not in str(error):
            raise
    return second(), True


@dataclass
class Result:
    log: str
    cpu_s: float
    vectors: dict | None = None
    failed: list = field(default_factory=list)
    wall_s: float = 0.0


def failed_measures(text):
    names = []
    for line in text.splitlines():
        match = FAILED_MEASURE.match(line)
        if match:
            names.append((match[1] or match[2]).lower())
    return list(dict.fromkeys(names))


def errors(text, may_fail=()):
    """Lines of a log that void the run; a failed measure counts unless it is in may_fail."""
    allowed = {name.lower() for name in may_fail}
    found = []
    for line in text.splitlines():
        match = FAILED_MEASURE.match(line)
        if match:
            if (match[1] or match[2]).lower() not in allowed:
                found.append(line.strip())
        elif ERROR.search(line) and not NOTE.match(line):
            found.append(line.strip())
    return found


def read_raw(path):
    """Vectors of a binary ngspice rawfile by lower-case name (the first plot only); complex for ac."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no rawfile")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SpiceError(f"{path}: not a binary rawfile")
    header = data[:mark].decode(errors="replace")
    try:
        variables = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
        points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
        flags = re.search(r"Flags:\s*(.*)", header)[1]
        names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[1], re.M)
    except (TypeError, IndexError):
        raise SpiceError(f"{path}: unreadable header") from None
    if len(names) != variables or variables == 0:
        raise SpiceError(f"{path}: header names {len(names)} of {variables} variables")
    complex_data = "complex" in flags
    size = 16 if complex_data else 8
    payload = data[mark + 8:]
    body = numpy.frombuffer(payload[:len(payload) // size * size], dtype="<c16" if complex_data else "<f8")
    if points == 0 or body.size < variables * points:
        raise SpiceError(f"{path}: holds {body.size // variables} of {points} points")
    table = body[:variables * points].reshape(points, variables)
    vectors = {name.lower(): table[:, index].copy() for index, name in enumerate(names)}
    if complex_data:
        scale = names[0].lower()
        vectors[scale] = vectors[scale].real
    return vectors


def table_end(path):
    """First column of the last row of a text table (wrdata)."""
    rows = [line.split() for line in Path(path).read_text(errors="replace").splitlines()]
    rows = [row for row in rows if row and re.fullmatch(NUMBER, row[0])]
    if not rows:
        raise SpiceError(f"{path}: no rows of numbers")
    return float(rows[-1][0])


def printed_end(text):
    """Largest time of the tables that ngspice's print wrote into the log."""
    times = [float(match[1]) for match in re.finditer(rf"^\d+\t({NUMBER})\t", text, re.M)]
    if not times:
        raise SpiceError("the log holds no printed table to check the stop time against")
    return max(times)


def kit_startup(folder, pdk_root=None):
    """For a run outside signoff: the kit's start-up file and one thread, written into FOLDER
    (never the run folder), and the environment that makes ngspice read it."""
    if not (pdk_root or os.environ.get("PDK_ROOT")):
        raise SpiceError("PDK_ROOT is not set, so the kit cannot be found")
    root = Path(pdk_root or os.environ["PDK_ROOT"])
    source = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SpiceError(f"{source}: no start-up file of the kit")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(source.read_text() + "\nset num_threads=1\n")
    return {"SPICE_USERINIT_DIR": str(folder.resolve()), "PDK_ROOT": str(root), "PDK": "ihp-sg13g2"}


def _limit(seconds):
    def apply():
        resource.setrlimit(resource.RLIMIT_CPU, (seconds, seconds + 5))
    return apply


def run(folder, name, deck, expect=(), raw=None, tstop=None, minutes=10, may_fail=(), env=None):
    """Writes deck to FOLDER/NAME.sp and runs `ngspice -b` on it in FOLDER.

    The run is killed after `minutes` of CPU time. Expected files (and the rawfile) are removed
    first and must exist afterwards. With tstop, the transient must reach it in the rawfile, else
    in every expected table, else in the log's printed table. env adds to the environment (see
    kit_startup); under signoff it is not needed.
    """
    global spent
    folder = Path(folder)
    if not folder.is_dir():
        raise SpiceError(f"{folder}: no such run folder")

    # a local start-up file would hide the one that signoff passes through SPICE_USERINIT_DIR
    if (folder / ".spiceinit").exists():
        raise SpiceError(f"{folder / '.spiceinit'} would override the start-up file of SPICE_USERINIT_DIR")

    if env and Path(env.get("SPICE_USERINIT_DIR", "/")).resolve() == folder.resolve():
        raise SpiceError(f"{folder}: the start-up file must not sit in the run folder")

    outputs = list(expect) + ([raw] if raw else [])
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"

    # stdbuf keeps a message on stderr from landing inside a printed number
    command = ["ngspice", "-b", f"{name}.sp"]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL"] + command
    seconds = max(1, math.ceil(minutes * 60))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = clock.monotonic()
    with open(log_path, "w") as log_file:
        child = subprocess.Popen(command, cwd=folder, stdout=log_file, stderr=subprocess.STDOUT,
                                 stdin=subprocess.DEVNULL, preexec_fn=_limit(seconds),
                                 env=None if env is None else {**os.environ, **env})
        try:
            code = child.wait(timeout=seconds * WALL_FACTOR + WALL_EXTRA_S)
        except subprocess.TimeoutExpired:
            child.kill()
            code = child.wait()
    wall = clock.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    spent += cpu
    text = log_path.read_text(errors="replace")
    where = f"see {log_path}"

    if code in (-9, -24) and cpu >= seconds - 1:
        raise SpiceError(f"{name}: ngspice ran past {minutes:g} CPU minutes and was stopped; {where}")
    if code < 0:
        raise SpiceError(f"{name}: ngspice was killed by signal {-code} after {cpu:.0f} CPU s "
                         f"and {wall:.0f} s; {where}")
    found = errors(text, may_fail)
    if found:
        raise SpiceError(f"{name}: ngspice: {' | '.join(found[:3])}; {where}")
    if code != 0:
        raise SpiceError(f"{name}: ngspice exited with {code}; {where}")
    if not FINISHED.search(text):
        raise SpiceError(f"{name}: the log ends before ngspice finished; {where}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SpiceError(f"{name}: ngspice wrote no {', '.join(missing)}; {where}")

    vectors = read_raw(folder / raw) if raw else None
    if tstop is not None:
        if vectors is not None:
            if "time" not in vectors:
                raise SpiceError(f"{name}: {raw} holds no transient")
            ends = {raw: float(vectors["time"][-1])}
        elif expect:
            ends = {output: table_end(folder / output) for output in expect}
        else:
            ends = {"the printed table": printed_end(text)}
        short = {source: end for source, end in ends.items() if end < tstop * (1 - 1e-6) - 1e-15}
        if short:
            source, end = next(iter(short.items()))
            raise SpiceError(f"{name}: the transient stopped at {end:.6g} s of {tstop:.6g} s in {source}; {where}")
    return Result(log=text, cpu_s=cpu, vectors=vectors, failed=failed_measures(text), wall_s=wall)
