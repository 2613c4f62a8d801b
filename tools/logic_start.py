#!/usr/bin/env python3
"""Start state and trace files of rx_logic under ngspice d_cosim."""

import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COSIM_IMAGE = ROOT / "build" / "rtl" / "rx_logic_cosim.vvp"
LANE_START_NAME = "lane_start.txt"
START_NAME = "logic_start.txt"
TRACE_NAME = "logic_trace.txt"
FORMAT = 3
FRACTION_BITS = 8
TRACK_STEP = 5

TRIM_FIELDS = [f"trim{k}" for k in range(8)]
# fields of the lane's start file that the logic loads, with their ranges
LOGIC_FIELDS = ([("band", 0, 15), ("code", 0, 1023), ("integral_q8", 0, (1 << (10 + FRACTION_BITS)) - 1),
                 ("sigma", 0, (1 << FRACTION_BITS) - 1), ("kick_gain", 1, 4)]
                + [(name, 0, 63) for name in TRIM_FIELDS] + [("locked", 0, 1), ("range", 0, 7)])
LANE_FIELDS = [name for name, _, _ in LOGIC_FIELDS] + ["phase_ui", "corner", "ring_f_hz"]
TRACE_COLUMNS = (["time_ns", "step", "locked", "band", "range", "code", "integral_q8", "sigma", "kick_gain"]
                 + TRIM_FIELDS + ["vote", "vote_sum", "kick_step", "data", "edge", "sync", "errors", "rail"])
HEX_COLUMNS = {"data", "edge"}

IO_INPUTS = ["refclk", "por_n", "clk250", "clk125"] + [f"dq{i}" for i in range(8)] + [f"eq{i}" for i in range(8)]
TRIM_PINS = [f"s{slicer}t{bit}" for slicer in range(8) for bit in range(6)]
RANGE_PINS = [f"r{i}" for i in range(3)]
IO_OUTPUTS = ([f"c{i}" for i in range(10)] + [f"b{i}" for i in range(4)] + RANGE_PINS
              + ["kick", "ring_en", "cal", "rstn"] + TRIM_PINS)
IO_DRIVERS = dict(
    [(f"c{i}", ("sg13g2_buf_1", "one dac decoder gate, static between updates")) for i in range(10)]
    + [(f"b{i}", ("sg13g2_buf_4", "band switches on all eight ring nodes")) for i in range(4)]
    + [(pin, ("sg13g2_buf_1", "range decoder gates in the idac, static between searches")) for pin in RANGE_PINS]
    + [("kick", ("sg13g2_buf_1", "one kick device in the ring")),
       ("ring_en", ("sg13g2_buf_1", "the ring's two enable switches, static between restarts")),
       ("cal", ("sg13g2_buf_4", "four ctle series switches and their ties")),
       ("rstn", ("sg13g2_buf_4", "reset of both demux dividers"))]
    + [(pin, ("sg13g2_buf_1", "one trim capacitor switch, static")) for pin in TRIM_PINS])


def default_start(**fields):
    """A start state at mid-scale with no trim, overridden by the given fields."""
    start = {"band": 8, "range": 4, "code": 512, "sigma": 0, "kick_gain": 2, "locked": 0,
             "phase_ui": 0.0, "corner": "typ", "ring_f_hz": 500e6}
    start.update({name: 32 for name in TRIM_FIELDS})
    unknown = set(fields) - set(LANE_FIELDS)
    if unknown:
        raise ValueError(f"unknown start fields: {', '.join(sorted(unknown))}")
    start.update(fields)
    if "integral_q8" not in start:
        start["integral_q8"] = start["code"] * (1 << FRACTION_BITS)
    return start


def _check_logic_fields(start):
    for name, low, high in LOGIC_FIELDS:
        if name not in start:
            raise ValueError(f"start state has no {name}")
        value = start[name]
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"{name} must be an integer, got {value!r}")
        if not low <= value <= high:
            raise ValueError(f"{name} = {value} is outside {low}..{high}")


def read_lane_start(path):
    """The lane's start file (lines `name = value`) as a dict; missing or garbled fields raise."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no start file")
    start = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not name or not value:
            raise RuntimeError(f"{path}:{number}: expected `name = value`: {line!r}")
        if name not in LANE_FIELDS:
            raise RuntimeError(f"{path}:{number}: unknown field {name}")
        if name in start:
            raise RuntimeError(f"{path}:{number}: {name} given twice")
        try:
            if name == "corner":
                start[name] = value
            elif name in ("phase_ui", "ring_f_hz"):
                start[name] = float(value)
                if not math.isfinite(start[name]):
                    raise ValueError
            else:
                start[name] = int(value)
        except ValueError:
            raise RuntimeError(f"{path}:{number}: unreadable value in {line!r}") from None
    missing = [name for name in LANE_FIELDS if name not in start]
    if missing:
        raise RuntimeError(f"{path}: missing fields {', '.join(missing)}")
    try:
        _check_logic_fields(start)
    except ValueError as error:
        raise RuntimeError(f"{path}: {error}") from None
    return start


def write_lane_start(path, start):
    """Write a start file in the lane's format."""
    _check_logic_fields(start)
    lines = [f"{name} = {start[name]}" for name in LANE_FIELDS]
    Path(path).write_text("\n".join(lines) + "\n")


def start_words(start):
    """The hex words that the cosim wrapper reads: format, the logic's fields, checksum."""
    _check_logic_fields(start)
    fields = [(name, start[name]) for name, _, _ in LOGIC_FIELDS]
    checksum = sum(value for _, value in fields) & 0xFFFF
    return [("format", FORMAT)] + fields + [("checksum", checksum)]


def write_start(path, start):
    """Write the wrapper's start file from a start state."""
    lines = [f"{value:x} // {name}" for name, value in start_words(start)]
    Path(path).write_text("\n".join(lines) + "\n")


def convert(lane_start, logic_start):
    """Convert the lane's start file into the wrapper's; returns the start state."""
    start = read_lane_start(lane_start)
    write_start(logic_start, start)
    return start


def _spice_list(head, names, width=100):
    lines = [head]
    for name in names:
        if len(lines[-1]) + 1 + len(name) > width:
            lines.append("+")
        lines[-1] += " " + name
    return lines


def io_netlist(start=None):
    """The rx_logic_io subcircuit; with a start state the static trim lines share one buffer per level."""
    trims = {}
    if start is not None:
        _check_logic_fields(start)
        trims = {pin: (start[f"trim{int(pin[1])}"] >> int(pin[3])) & 1 for pin in TRIM_PINS}
    # the first trim pin at each level feeds that level's shared buffer
    leaders = {}
    for pin, level in trims.items():
        leaders.setdefault(level, pin)
    bridged = [pin for pin in IO_OUTPUTS if pin not in trims or leaders[trims[pin]] == pin]

    lines = _spice_list(".subckt rx_logic_io", IO_INPUTS + IO_OUTPUTS + ["vdd", "vss"])
    lines += ["", "* receivers, one gate load on every clock and demux output"]
    lines += [f"xr_{pin} {pin}_r {pin} vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin"
              for pin in IO_INPUTS]
    lines += ["", "* bridges and the logic"]
    lines += _spice_list("aadc [", [f"{pin}_r" for pin in IO_INPUTS] + ["]"])
    lines += _spice_list("+ [", [f"{pin}_d" for pin in IO_INPUTS] + ["]", "logic_adc"])
    lines += _spice_list("acore [", [f"{pin}_d" for pin in IO_INPUTS] + ["]"])
    lines += _spice_list("+ [", [f"{pin}_o" for pin in IO_OUTPUTS] + ["]", "logic_core"])
    lines += _spice_list("adac [", [f"{pin}_o" for pin in bridged] + ["]"])
    lines += _spice_list("+ [", [f"{pin}_a" for pin in bridged] + ["]", "logic_dac"])
    lines += ["",
              "* equal thresholds keep the bridge from passing x, which Icarus would take as a clock edge",
              ".model logic_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p",
              '.model logic_core d_cosim simulation="ivlng" sim_args=["rx_logic_cosim.vvp"] delay=1p',
              ".model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p",
              "", "* drivers"]
    for pin in IO_OUTPUTS:
        if pin in trims:
            continue
        cell, reason = IO_DRIVERS[pin]
        lines.append(f"xd_{pin} {pin} {pin}_a vdd vss {cell} $ {reason}")
    for level, leader in sorted(leaders.items()):
        pins = [pin for pin in TRIM_PINS if trims[pin] == level]
        lines += ["", f"* trim lines at {level}, static from the start state, tied to one buffer"]
        lines.append(f"xd_trim{level} {leader} {leader}_a vdd vss sg13g2_buf_4 "
                     f"$ {len(pins)} static trim switches on one net, settled within the start-up")
        # a port cannot be named twice, so the other lines join the net through 0 V ties
        lines += [f"vtie_{pin} {pin} {leader} 0" for pin in pins if pin != leader]
    lines.append(".ends rx_logic_io")
    return "\n".join(lines) + "\n"


def write_io_netlist(path, start=None):
    """Write the rx_logic_io subcircuit (shared static trim buffers when a start state is given)."""
    Path(path).write_text(io_netlist(start))


def changed_trims(trace_rows, start):
    """Trim fields that leave the start state in any trace row; shared trim buffers need none."""
    _check_logic_fields(start)
    return [name for name in TRIM_FIELDS if any(row[name] != start[name] for row in trace_rows)]


def build_cosim():
    """Build the Icarus image of the cosim wrapper with the logic's own Makefile."""
    result = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "cosim"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not COSIM_IMAGE.is_file():
        raise RuntimeError("rx_logic cosim build failed:\n" + result.stdout + result.stderr)
    return COSIM_IMAGE


def stage(run_dir, start):
    """Put the cosim image and the wrapper's start file in an ngspice working folder."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(build_cosim(), run_dir / COSIM_IMAGE.name)
    write_start(run_dir / START_NAME, start)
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


def compare_first_row(trace_rows, start):
    """Fields of the trace's first row that differ from the start state (step must be track)."""
    if not trace_rows:
        raise RuntimeError("trace has no cycles")
    _check_logic_fields(start)
    first = trace_rows[0]
    differing = [name for name, _, _ in LOGIC_FIELDS if first[name] != start[name]]
    if first["step"] != TRACK_STEP:
        differing.append("step")
    return differing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lane_start", help="start file written by the model")
    parser.add_argument("run_dir", help="ngspice working folder")
    args = parser.parse_args()
    try:
        stage(args.run_dir, read_lane_start(args.lane_start))
    except (ValueError, RuntimeError) as error:
        sys.exit(f"logic_start: {error}")


if __name__ == "__main__":
    main()
