"""Idac DC sweep over every code, and the figures taken from the idac bench's runs."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402

BITS = 10
CODES = 1 << BITS
MID_CODE = 512
CSV_NAME = "idac_current.csv"
SWEEP_NAME = "idac_sweep"
SWEEP_MINUTES = 4
SETTLE_FRACTION = 0.01


class FigureError(Exception):
    pass


# loads

def subckt_body(text, name):
    """Port names and device lines of one subcircuit in a netlist."""
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.I | re.S)
    if not match:
        raise FigureError(f"no subcircuit {name} in the netlist")
    lines = []
    for line in match.group(2).splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return match.group(1).split(), lines


def ring_diode(netlist_text, node="iin"):
    """The ring's own input diode, copied device by device onto the bench node."""
    ports, lines = subckt_body(netlist_text, "ring")
    if len(ports) < 2 or ports[0].lower() != "iin" or ports[-1].lower() != "vss":
        raise FigureError(f"the ring's ports do not start with iin and end with vss: {' '.join(ports)}")
    devices = []
    for line in lines:
        tokens = line.split()
        if tokens[0].lower().startswith("x") and len(tokens) > 5 and tokens[1] == "iin" and tokens[2] == "iin":
            if tokens[3] != "vss" or tokens[4] != "vss":
                raise FigureError(f"the ring's diode is not tied to vss: {line}")
            devices.append(" ".join([f"{tokens[0]}_ring", node, node, "0", "0"] + tokens[5:]))
    if not devices:
        raise FigureError("the ring has no diode from iin to vss")
    return devices


def bias_lines(vdd):
    """Bias block on its own supply, its ctle output into the ctle's own tail diode."""
    return [
        f"vbias vdd_bias 0 {vdd}",
        "xbias ictle iref vdd_bias 0 bias",
        "xctlediode ictle ictle 0 0 sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u",
    ]


# dc sweep

def code_source(bit, vdd):
    """Bit of the swept code as a voltage, from the sweep source v(code)."""
    def level(shift):
        return f"floor((v(code)+0.5)/{1 << shift})"
    return f"bcode{bit} a{bit} 0 v={vdd}*({level(bit)}-2*{level(bit + 1)})"


def sweep_deck(header, netlist, vdd, data_name):
    netlist_text = Path(netlist).read_text()
    lines = [
        "idac dc sweep of every code into the ring's diode",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        f"vsupply vdd 0 {vdd}",
    ]
    lines += bias_lines(vdd)
    lines.append("vcode code 0 0")
    for bit in range(BITS):
        lines.append(code_source(bit, vdd))
        lines.append(f"xdrive{bit} c{bit} a{bit} vdd_bias 0 sg13g2_buf_1")
    lines += [
        "xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 iout iref vdd 0 idac",
        "vmeas iout iin 0",
    ]
    lines += ring_diode(netlist_text)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=12",
        f"dc vcode 0 {CODES - 1} 1",
        f"wrdata {data_name} i(vmeas) i(vsupply)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_sweep(path):
    """Output and supply current at every code from the sweep's wrdata file."""
    path = Path(path)
    if not path.exists():
        raise FigureError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FigureError(f"{path} is garbled: {error}") from None
    if table.shape != (CODES, 3):
        raise FigureError(f"{path} has {table.shape[0]} rows of {table.shape[1]} columns, not {CODES} of 3")
    if not np.array_equal(table[:, 0], np.arange(CODES)) or not np.all(np.isfinite(table)):
        raise FigureError(f"{path} does not hold every code once with finite currents")
    return table[:, 1], -table[:, 2]


def write_csv(path, currents):
    with open(path, "w") as handle:
        handle.write("code,i_a\n")
        for code, current in enumerate(currents):
            handle.write(f"{code},{current:.9e}\n")


def run_sweep(header, netlist, vdd, folder):
    """Output and supply current at every code; idac_current.csv is written beside the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = f"{SWEEP_NAME}.txt"
    try:
        spice_run.run(folder, SWEEP_NAME, sweep_deck(header, netlist, vdd, data), expect=[data],
                      minutes=SWEEP_MINUTES)
    except spice_run.SpiceError as error:
        raise FigureError(str(error)) from None
    currents, supply = read_sweep(folder / data)
    write_csv(folder / CSV_NAME, currents)
    return currents, supply


def sweep_currents(header, netlist, vdd, folder):
    """The idac's DC output current in A at every code, written to idac_current.csv in folder.

    header and netlist are the corner's kit header and a netlist that holds idac, bias and ring.
    """
    currents, _ = run_sweep(header, netlist, vdd, folder)
    return [float(current) for current in currents]


# linearity

def linearity(currents):
    """DNL of every step (entry k - 1 for the step into code k) and INL of every code, in LSB of the
    end-point line, with that LSB in A."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise FigureError(f"need {CODES} finite currents, got {currents.size}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise FigureError("the current does not rise from the first code to the last")
    dnl = np.diff(currents) / lsb - 1.0
    inl = (currents - currents[0]) / lsb - np.arange(CODES)
    return dnl, inl, lsb


def figures(currents):
    """Worst DNL both ways with their codes, worst INL, span around mid-scale and LSB in ppm."""
    dnl, inl, lsb = linearity(currents)
    low = int(np.argmin(dnl))
    high = int(np.argmax(dnl))
    mid = float(currents[MID_CODE])
    return {
        "dnl_min": float(dnl[low]),
        "dnl_min_code": low + 1,
        "dnl_max": float(dnl[high]),
        "dnl_max_code": high + 1,
        "inl_max": float(np.max(np.abs(inl))),
        "lsb_ppm": lsb / mid * 1e6,
        "span_low_pct": (currents[0] / mid - 1.0) * 100.0,
        "span_high_pct": (currents[-1] / mid - 1.0) * 100.0,
        "mid_ua": mid * 1e6,
    }


# code-step settling

def read_table(path, columns):
    """Columns of a wrdata table written with wr_singlescale: time then the named vectors."""
    path = Path(path)
    if not path.exists():
        raise FigureError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FigureError(f"{path} is garbled: {error}") from None
    if table.shape[1] != len(columns) + 1 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise FigureError(f"{path} is not a finite table of time and {len(columns)} columns")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise FigureError(f"{path} has a time column that does not rise")
    return {"time": table[:, 0], **{name: table[:, index + 1] for index, name in enumerate(columns)}}


def settle_time(time, current, start, stop, tail):
    """Time from start until the current stays within SETTLE_FRACTION of the step, and the step.

    The step is taken from the mean over the tail before start to the mean over the tail before stop.
    A current still outside the band in the tail gives math.inf.
    """
    time = np.asarray(time)
    current = np.asarray(current)
    before = (time > start - tail) & (time <= start)
    after = (time > stop - tail) & (time <= stop)
    if before.sum() < 2 or after.sum() < 2:
        raise FigureError(f"too few points to settle the step at {start * 1e9:.2f} ns")
    initial = current[before].mean()
    final = current[after].mean()
    step = final - initial
    if step == 0:
        raise FigureError(f"the step at {start * 1e9:.2f} ns does not move the current")
    window = (time > start) & (time <= stop)
    outside = np.abs(current[window] - final) > SETTLE_FRACTION * abs(step)
    times = time[window]
    if not outside.any():
        return 0.0, step
    last = np.nonzero(outside)[0][-1]
    if times[last] > stop - tail:
        return math.inf, step
    return float(times[last + 1] - start), step


# headroom

HEADROOM_LINE = re.compile(r"^\s*headroom\s+(\S+)\s+vds\s*=\s*(\S+)\s+vdsat\s*=\s*(\S+)\s*$", re.M)


def headroom(log_text, levels):
    """Smallest |Vds| less |Vdsat| of each level, from 'headroom DEVICE vds = X vdsat = Y' lines."""
    found = {}
    for device, vds, vdsat in HEADROOM_LINE.findall(log_text):
        try:
            found[device.lower()] = abs(float(vds)) - abs(float(vdsat))
        except ValueError:
            raise FigureError(f"garbled headroom line for {device}") from None
    result = {}
    for level, devices in levels.items():
        missing = [device for device in devices if device.lower() not in found]
        if missing:
            raise FigureError(f"no headroom printed for {', '.join(missing)}")
        result[level] = min(found[device.lower()] for device in devices)
    return result
