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


def turned_round(param):
    """A device parameter with its drain and source junction names exchanged."""
    key, equals, value = param.partition("=")
    swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    return swap.get(key.lower(), key) + equals + value


def ring_devices(netlist_text, nodes, names=None):
    """Transistors of the ring whose gate lies on one of nodes and whose drain or source lies on one of
    them, copied device by device with that terminal as the drain and the other on its rail as the
    source. names maps a ring node to the bench's node; vss becomes 0."""
    ports, lines = subckt_body(netlist_text, "ring")
    if len(ports) < 2 or ports[0].lower() != "iin" or ports[-1].lower() != "vss":
        raise FigureError(f"the ring's ports do not start with iin and end with vss: {' '.join(ports)}")
    bench = {"vss": "0", "vdd": "vdd", **{node: node for node in nodes}, **(names or {})}
    devices = []
    for line in lines:
        tokens = line.split()
        if not (tokens[0].lower().startswith("x") and len(tokens) > 5 and tokens[2] in nodes):
            continue
        if tokens[1] in nodes:
            inner, other, params = tokens[1], tokens[3], tokens[5:]
        elif tokens[3] in nodes:
            # an extracted netlist may give the source first
            inner, other, params = tokens[3], tokens[1], [turned_round(word) for word in tokens[5:]]
        else:
            continue
        if other not in ("vss", "vdd") or tokens[4] != other:
            raise FigureError(f"the ring's {tokens[0]} is not tied to vss or vdd: {line}")
        devices.append(" ".join([f"{tokens[0]}_ring", bench[inner], bench[tokens[2]], bench[other], bench[other]]
                                + params))
    return devices


def ring_diode(netlist_text, node="iin"):
    """The ring's own input diode, copied device by device onto the bench node."""
    devices = ring_devices(netlist_text, ("iin",), {"iin": node})
    if not devices:
        raise FigureError("the ring has no diode from iin to vss")
    for device in devices:
        if device.split()[3] != "0":
            raise FigureError(f"the ring's diode is not tied to vss: {device}")
    return devices


def load_lines(netlist_text):
    """Output current sense and the ring's diode."""
    return ["vmeas iout iin 0"] + ring_diode(netlist_text)


# Mismatch is drawn device by device in the order of the deck, so every deck that is compared with the
# sweep places the bias block and the ring's diode ahead of the idac and the code buffers after it, and
# the idac places its core ahead of its decoder; the core then gets the same draws in each deck.
def code_buffers(vdd):
    return [f"xdrive{bit} c{bit} a{bit} vdd_bias 0 sg13g2_buf_1" for bit in range(BITS)]


def bias_lines(vdd, sense=False):
    """Bias block on its own supply, its ctle output into the ctle's own tail diode; with sense, the
    reference current reaches iref through vmref."""
    return [
        f"vbias vdd_bias 0 {vdd}",
        f"xbias ictle {'irefsense' if sense else 'iref'} vdd_bias 0 bias",
        *(["vmref iref irefsense 0"] if sense else []),
        "xctlediode ictle ictle 0 0 sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u",
    ]


# steering core and its gate pattern

SEGMENTS = 8
FINGERS = 8
LSB_UNITS = 16
CORE_NAME = "idac_core"


def core_ports():
    """Gate ports of the steering core in order: thermometers t (value >= k), their complements tb,
    and active-low selects of the unit at the code, for segments and fingers; the lsb thermometer."""
    ports = []
    for group in ("seg", "fin"):
        ports += [f"{group}t{k}" for k in range(1, 8)] + [f"{group}tb{k}" for k in range(1, 8)]
        ports += [f"{group}sel{k}" for k in range(1, 7)]
    ports += [f"lsbt{m}" for m in range(1, LSB_UNITS)] + [f"lsbtb{m}" for m in range(1, LSB_UNITS)]
    return ports


RANGES = 8
NOMINAL_RANGE = 4


def range_ports():
    """Range thermometer ports of the steering core, rt k high from range k up."""
    return [f"rt{k}" for k in range(1, RANGES)]


# the core's reference filter is bypassed while fastb is low, after a range change; every deck that holds a
# range ties it high, as in operation
BYPASS_PORT = "fastb"
FILTER_ENGAGED = "vdd"


def range_rails(range_code):
    """The rail (vdd or vss) of every range port at a range code."""
    if not 0 <= range_code < RANGES:
        raise FigureError(f"range {range_code} is outside 0 to {RANGES - 1}")
    return ["vdd" if range_code >= k else "vss" for k in range(1, RANGES)]


def range_buffers(range_code):
    """Static kit buffers on r0 r1 r2 of the whole cell, from the rails."""
    if not 0 <= range_code < RANGES:
        raise FigureError(f"range {range_code} is outside 0 to {RANGES - 1}")
    return [f"xdriver{bit} r{bit} {'vdd_bias' if range_code >> bit & 1 else '0'} vdd_bias 0 sg13g2_buf_1"
            for bit in range(3)]


def range_groups(range_code):
    """Indices g of the reference diode's switched groups (xrefg0 to xrefg6) that are on at a range."""
    range_rails(range_code)
    return [group for group in range(RANGES - 1) if range_code <= group]


def level_devices(range_code):
    """Every level of the core with its devices that carry current at a range and code 1023, each as
    (instance, 'pmos' or 'nmos')."""
    groups = range_groups(range_code)
    pmos = lambda names: [(name, "pmos") for name in names]
    nmos = lambda names: [(name, "nmos") for name in names]
    keeps = ["xsegkeep", "xsegdumpkeep", "xfinkeep", "xfindumpkeep", "xkeep", "xreplicasrc"]
    return {
        "reference": pmos(["xref"] + [f"xrefg{group}" for group in groups]),
        "reference_cascode": pmos(["xrefcas"] + [f"xrefc{group}" for group in groups]),
        "offset": pmos(["xoffset"]),
        "offset_cascode": pmos(["xoffcas"]),
        "keep": pmos(keeps),
        "keep_cascode": pmos([f"{name}cas" for name in keeps[:4]] + ["xkeepcas", "xreplicacas"]),
        "segment": pmos([f"xseg{k}" for k in range(SEGMENTS)]),
        "cascode": pmos([f"xcas{k}" for k in range(SEGMENTS)]),
        "segout_stage": pmos(["xsegcas", "xsegload"]),
        "finout_stage": pmos(["xfincas", "xfinload"]),
        "finger": pmos([f"xfin{k}" for k in range(FINGERS)]),
        "lsb": pmos([f"xlsb{j}" for j in range(LSB_UNITS)]),
        "bias": pmos(["xcasbias", "xcassrc", "xsinksrc", "xfbsrc", "xlbsrc", "xfbref"]
                     + [f"xfbg{group}" for group in groups] + ["xfinrep", "xlsbrep", "xoutrep"])
        + nmos(["xcasdiode", "xcassink", "xsinkdiode", "xfinsink", "xlsbsink", "xoutsink", "xreplica", "xdump"]),
    }


def switch_devices(range_code):
    """The reference diode's group switches that are on at a range, each as (instance, 'pmos')."""
    return [(f"xrefs{group}", "pmos") for group in range_groups(range_code)]


def switch_drop(log_text, devices):
    """Largest |Vds| over the named switches from the 'headroom' lines, in V."""
    found = {}
    for device, vds, _ in HEADROOM_LINE.findall(log_text):
        try:
            found[device.lower()] = abs(float(vds))
        except ValueError:
            raise FigureError(f"garbled headroom line for {device}") from None
    missing = [device for device in devices if device.lower() not in found]
    if missing or not devices:
        raise FigureError(f"no drop printed for {', '.join(missing) or 'any switch'}")
    return max(found[device.lower()] for device in devices)


def headroom_lines(levels, instance="xidac.xcore"):
    """Control lines that print every device's vds and vdsat, for headroom()."""
    lines = []
    for devices in levels.values():
        for device, kind in devices:
            model = f"@n.{instance}.{device}.nsg13_lv_{kind}"
            lines.append(f'echo "headroom {device} vds = $&{model}[vds] vdsat = $&{model}[vdss]"')
    return lines


def split_code(code):
    if not 0 <= code < CODES:
        raise FigureError(f"code {code} is outside 0 to {CODES - 1}")
    return code >> 7, (code >> 4) & 7, code & 15


def core_levels(code):
    """Logic level (0 or 1) of every gate port of the core at a code."""
    levels = {}
    for group, value in zip(("seg", "fin", "lsb"), split_code(code)):
        top = 8 if group != "lsb" else LSB_UNITS
        for k in range(1, top):
            levels[f"{group}t{k}"] = int(value >= k)
            levels[f"{group}tb{k}"] = int(value < k)
        if group != "lsb":
            for k in range(1, 7):
                levels[f"{group}sel{k}"] = int(value != k)
    return levels


def gate_sources(vdd, node="code"):
    """B-sources that put every core gate at its rail for the code v(node), so no switch is half driven."""
    code = f"floor(v({node})+0.5)"
    values = {
        "seg": f"floor({code}/128)",
        "fin": f"(floor({code}/16)-8*floor({code}/128))",
        "lsb": f"({code}-16*floor({code}/16))",
    }
    lines = []
    for port in core_ports():
        group = port[:3]
        index = int(re.sub(r"^\D+", "", port))
        value = values[group]
        if port[3:].startswith("tb"):
            level = f"u({index}-0.5-{value})"
        elif port[3:].startswith("t"):
            level = f"u({value}-{index}+0.5)"
        else:
            level = f"(1-u({value}-{index}+0.5)*u({index}+0.5-{value}))"
        lines.append(f"bgate_{port} gate_{port} 0 v={vdd}*{level}")
    return lines


def check_core(netlist_text):
    ports, _ = subckt_body(netlist_text, CORE_NAME)
    expected = core_ports() + range_ports() + [BYPASS_PORT, "iout", "iref", "vdd", "vss"]
    if [port.lower() for port in ports] != expected:
        raise FigureError(f"the ports of {CORE_NAME} are not those the sweep drives: {' '.join(ports)}")


# dc sweep

# one lsb is 300 ppm of the output, so the default reltol of 1e-3 lets a point stop on the last one's answer.
# A range step moves the reference filter's node behind half a megohm, and one sample at ff, 105 C needed
# more than the default 50 iterations for such a point, after which ngspice's own fallback failed
SWEEP_OPTIONS = ".option reltol=1e-5 itl2=400 klu"
# an operating point starts afresh and needs a tenth of that to land within 0.02 LSB of the sweep; every
# check code of the whole cell falls back to gmin stepping, so the direct attempt is skipped
CHECK_OPTIONS = ".option reltol=1e-6 itl2=400 noopiter"
# a range deck that finds no operating point under KLU is run again under the sparse solver: each has failed
# where the other did not (KLU at range 0 on one mismatch sample at ff, bcs passives, 1.14 V and 105 C; sparse
# at range 4 on one at slow), and on a sample that both solve they agree within 1 ppm
RANGE_FALLBACK_OPTIONS = ".option reltol=1e-5 itl2=400 sparse"


def sweep_deck(header, netlist, vdd, data_name, range_code=NOMINAL_RANGE):
    """Every code on the steering core alone at one range, its gates at their final rails from ideal
    sources and its range ports tied to the rails."""
    netlist_text = Path(netlist).read_text()
    check_core(netlist_text)
    lines = [
        "idac dc sweep of every code, steering core into the ring's diode",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        f"vsupply vdd 0 {vdd}",
    ]
    lines += bias_lines(vdd)
    lines += load_lines(netlist_text)
    lines.append("vcode code 0 0")
    lines += gate_sources(vdd)
    gates = [f"gate_{port}" for port in core_ports()] + [rail.replace("vss", "0") for rail in range_rails(range_code)]
    gates.append(FILTER_ENGAGED)
    lines.append(f"xcore {' '.join(gates)} iout iref vdd 0 {CORE_NAME}")
    lines += [
        "",
        SWEEP_OPTIONS,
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
    currents = read_rows(path, CODES, 2)
    return currents[:, 0], -currents[:, 1]


def write_csv(path, currents):
    with open(path, "w") as handle:
        handle.write("code,i_a\n")
        for code, current in enumerate(currents):
            handle.write(f"{code},{current:.9e}\n")


def run_sweep(header, netlist, vdd, folder, range_code=NOMINAL_RANGE):
    """Output and supply current at every code of one range; idac_current.csv is written beside the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = f"{SWEEP_NAME}.txt"
    try:
        spice_run.run(folder, SWEEP_NAME, sweep_deck(header, netlist, vdd, data, range_code), expect=[data],
                      minutes=SWEEP_MINUTES)
    except spice_run.SpiceError as error:
        raise FigureError(str(error)) from None
    currents, supply = read_sweep(folder / data)
    write_csv(folder / CSV_NAME, currents)
    return currents, supply


def sweep_currents(header, netlist, vdd, folder, range_code=NOMINAL_RANGE):
    """The idac's DC output current in A at every code of one range, written to idac_current.csv in folder.

    header and netlist are the corner's kit header and a netlist that holds idac, bias and ring.
    """
    currents, _ = run_sweep(header, netlist, vdd, folder, range_code)
    return [float(current) for current in currents]


# ranges

RANGE_NAME = "idac_ranges"
RANGE_MINUTES = 2
# the window of code-512 currents whose ranges are judged: band 8 at mid-scale reaches its target on about
# 80 uA at ff, bcs, 105 C and about 135 uA at ss, wcs, -40 C, and the search keeps the nearer of two
# neighbours, so the kept range lies within one 1.25 step of those; at most the four ranges nearest the
# middle of the window are swept, to hold the bench's CPU
JUDGE_LOW = 65e-6
JUDGE_HIGH = 150e-6
JUDGE_MOST = 4


def range_deck(header, netlist, vdd, data_name, code=MID_CODE, options=SWEEP_OPTIONS):
    """The steering core at one code with its bias block, one range a sweep point, with the output and
    the reference current."""
    netlist_text = Path(netlist).read_text()
    check_core(netlist_text)
    split_code(code)
    lines = [
        "idac core at every range, output and reference current",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        f"vsupply vdd 0 {vdd}",
        "vindex index 0 0",
    ]
    lines += bias_lines(vdd, sense=True)
    lines += load_lines(netlist_text)
    lines.append(f"vcode code 0 {code}")
    lines += gate_sources(vdd)
    lines += [f"brange{k} range{k} 0 v={vdd}*u(v(index)-{k}+0.5)" for k in range(1, RANGES)]
    gates = [f"gate_{port}" for port in core_ports()] + [f"range{k}" for k in range(1, RANGES)] + [FILTER_ENGAGED]
    lines.append(f"xcore {' '.join(gates)} iout iref vdd 0 {CORE_NAME}")
    lines += [
        "",
        options,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=12",
        f"dc vindex 0 {RANGES - 1} 1",
        f"wrdata {data_name} i(vmeas) i(vmref)",
        f"alter vindex dc = {NOMINAL_RANGE}",
        *[line for step in (-SUPPLY_STEP, SUPPLY_STEP)
          for line in (f"alter vsupply dc = {vdd + step:.4f}", "op",
                       f'echo "supply {step * 1e3:+.0f} mV iout = $&i(vmeas) iref = $&i(vmref)"')],
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_ranges(path):
    """Output and reference current at every range from the range deck's wrdata file; the reference
    current flows out of iref into the bias block."""
    table = read_rows(path, RANGES, 2)
    return table[:, 0], table[:, 1]


SUPPLY_STEP = 0.03
SUPPLY_LINE = re.compile(r"^\s*supply\s+([-+]\d+)\s+mV\s+iout\s*=\s*(\S+)\s+iref\s*=\s*(\S+)\s*$", re.M)


def supply_sensitivity(log_text, nominal):
    """ppm/mV of iout/iref at the nominal range over the idac's own supply from the 'supply' lines of the
    range deck, against the ratio nominal at the bench's supply."""
    found = {}
    for step, output, reference in SUPPLY_LINE.findall(log_text):
        try:
            found[int(step)] = float(output) / float(reference)
        except (ValueError, ZeroDivisionError):
            raise FigureError(f"garbled supply line at {step} mV") from None
    steps = sorted(found)
    if len(steps) != 2 or steps[0] >= 0 or steps[1] <= 0:
        raise FigureError(f"need one supply point below and one above, got {steps}")
    if not (math.isfinite(nominal) and nominal > 0):
        raise FigureError(f"the nominal ratio {nominal} cannot scale the supply sensitivity")
    low, high = steps
    return (found[high] - found[low]) / nominal / (high - low) * 1e6


def run_ranges(header, netlist, vdd, folder, code=MID_CODE):
    """Output and reference current at every range, and the log with the supply points."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = f"{RANGE_NAME}.txt"
    def solve(options):
        return lambda: spice_run.run(folder, RANGE_NAME, range_deck(header, netlist, vdd, data, code, options),
                                     expect=[data], minutes=RANGE_MINUTES)

    try:
        result, fell_back = spice_run.unless_no_operating_point(solve(SWEEP_OPTIONS), solve(RANGE_FALLBACK_OPTIONS))
        if fell_back:
            print(f"{RANGE_NAME}: no operating point under KLU, run again under the sparse solver", file=sys.stderr)
    except spice_run.SpiceError as error:
        raise FigureError(str(error)) from None
    outputs, references = read_ranges(folder / data)
    return outputs, references, result.log


def range_figures(outputs, references):
    """iout/iref at every range and the smallest and largest ratio of neighbouring ranges."""
    outputs = np.asarray(outputs, dtype=float)
    references = np.asarray(references, dtype=float)
    if outputs.shape != (RANGES,) or references.shape != (RANGES,):
        raise FigureError(f"need {RANGES} output and reference currents")
    if not (np.all(np.isfinite(outputs)) and np.all(np.isfinite(references))):
        raise FigureError("range currents that are not finite")
    if np.any(outputs <= 0) or np.any(references <= 0):
        raise FigureError("the output and reference currents must be positive at every range")
    ratios = outputs[1:] / outputs[:-1]
    if np.any(ratios <= 1):
        raise FigureError(f"the output does not rise with the range: {outputs.tolist()}")
    results = {f"iout_per_iref_r{code}": float(outputs[code] / references[code]) for code in range(RANGES)}
    results["range_ratio_min"] = float(ratios.min())
    results["range_ratio_max"] = float(ratios.max())
    return results


def judged_ranges(outputs, low=JUDGE_LOW, high=JUDGE_HIGH, most=JUDGE_MOST):
    """Ranges whose code-512 current lies in the window, at most the given number nearest its middle, or
    the one range nearest the window if none lies in it; in rising order."""
    outputs = [float(value) for value in outputs]
    if len(outputs) != RANGES or not all(math.isfinite(value) and value > 0 for value in outputs):
        raise FigureError(f"need {RANGES} positive currents to choose the ranges")
    middle = math.sqrt(low * high)
    inside = [code for code, value in enumerate(outputs) if low <= value <= high]
    if inside:
        nearest = sorted(inside, key=lambda code: (abs(math.log(outputs[code] / middle)), code))[:most]
        return sorted(nearest)
    distance = [max(math.log(low / value), math.log(value / high)) for value in outputs]
    return [int(np.argmin(distance))]


def worst_over_ranges(per_range):
    """dnl_min and dnl_max over the judged ranges from {range: figures()}, with the range of each."""
    if not per_range:
        raise FigureError("no range was judged")
    low = min(per_range, key=lambda code: (per_range[code]["dnl_min"], code))
    high = max(per_range, key=lambda code: (per_range[code]["dnl_max"], -code))
    return {"dnl_min": per_range[low]["dnl_min"], "dnl_min_range": low,
            "dnl_max": per_range[high]["dnl_max"], "dnl_max_range": high}


# decoder and whole cell against the core

# code 0, the mid-scale carry and full scale; full scale comes last, because the headroom printed after
# the sweep is that of its last point
CELL_CODES = [0, 511, 512, 1023]
CELL_NAME = "idac_cell"
CELL_MINUTES = 2
CHECK_LSB = 0.02


def code_table(codes):
    """B-source of the node code, taking code k of the list at v(index) = k."""
    return "bcode code 0 v=pwl(v(index), " + ", ".join(f"{index}, {code}" for index, code in enumerate(codes)) + ")"


def bit_sources(vdd):
    """B-sources that put the inputs a0 to a9 of the code buffers at the bits of v(code)."""
    lines = []
    for bit in range(BITS):
        level = f"floor((v(code)+0.5)/{1 << bit})-2*floor((v(code)+0.5)/{1 << (bit + 1)})"
        lines.append(f"bbit{bit} a{bit} 0 v={vdd}*({level})")
    return lines


def gate_probes(instance="xidac"):
    return " ".join(f"v({instance}.{port})" for port in core_ports())


def cell_deck(header, netlist, vdd, codes, data_name, after=(), range_code=NOMINAL_RANGE):
    """The whole cell, decoder included, through kit buffers into the ring's diode, one code a sweep
    point, with the output current and every gate of the core; after holds control lines that run at
    the last point."""
    netlist_text = Path(netlist).read_text()
    check_core(netlist_text)
    lines = [
        "idac with its decoder at the check codes",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        f"vsupply vdd 0 {vdd}",
        "vindex index 0 0",
        code_table(codes),
    ]
    lines += bias_lines(vdd)
    lines += load_lines(netlist_text)
    lines.append("xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 r0 r1 r2 iout iref vdd 0 idac")
    lines += code_buffers(vdd)
    lines += range_buffers(range_code)
    lines += bit_sources(vdd)
    lines += [
        "",
        CHECK_OPTIONS,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=12",
        f"dc vindex 0 {len(codes) - 1} 1",
        f"wrdata {data_name} i(vmeas) {gate_probes()}",
        *after,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def load_numbers(path):
    """A whitespace table of numbers, failing on a missing or garbled file."""
    path = Path(path)
    if not path.exists():
        raise FigureError(f"{path} is missing")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FigureError(f"{path} is garbled: {error}") from None


def read_rows(path, rows, columns):
    """Columns after the index of a table whose first column counts 0 to rows - 1."""
    table = load_numbers(path)
    if table.shape != (rows, columns + 1):
        raise FigureError(f"{path} has {table.shape[0]} rows of {table.shape[1]} columns, not {rows} of {columns + 1}")
    if not np.all(np.isfinite(table)):
        raise FigureError(f"{path} holds currents that are not finite")
    if not np.array_equal(table[:, 0], np.arange(rows)):
        raise FigureError(f"{path} does not hold every code once")
    return table[:, 1:]


def decoder_errors(gates, codes, vdd):
    """(code, port) of every decoder output more than a quarter of vdd away from the core's pattern."""
    wrong = []
    for row, code in zip(gates, codes):
        levels = core_levels(code)
        for port, voltage in zip(core_ports(), row):
            if abs(voltage - levels[port] * vdd) > 0.25 * vdd:
                wrong.append((code, port))
    return wrong


def cell_against_core(cell_currents, core_currents, codes):
    """Largest distance of the whole cell's current from the core sweep at the check codes, in LSB."""
    core_currents = np.asarray(core_currents, dtype=float)
    _, _, lsb = linearity(core_currents)
    return float(np.max(np.abs(np.asarray(cell_currents, dtype=float) - core_currents[list(codes)]))) / lsb


def run_cell(header, netlist, vdd, folder, after=(), range_code=NOMINAL_RANGE):
    """The whole cell at CELL_CODES with its decoder checked against the core's gate pattern. Returns its
    current at each check code and the log, which holds what the control lines in after printed at the
    last code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = f"{CELL_NAME}.txt"
    try:
        result = spice_run.run(folder, CELL_NAME, cell_deck(header, netlist, vdd, CELL_CODES, data, after, range_code),
                               expect=[data], minutes=CELL_MINUTES)
    except spice_run.SpiceError as error:
        raise FigureError(str(error)) from None
    table = read_rows(folder / data, len(CELL_CODES), 1 + len(core_ports()))
    check_decoder(table[:, 1:], CELL_CODES, vdd)
    return table[:, 0], result.log


def check_cell(cell_currents, core_currents):
    """Distance in LSB of the whole cell from the core sweep, which must be within CHECK_LSB."""
    distance = cell_against_core(cell_currents, core_currents, CELL_CODES)
    if distance > CHECK_LSB:
        raise FigureError(f"the whole cell is {distance:.3f} LSB from the core sweep at a check code")
    return distance


def run_check(header, netlist, vdd, folder, core_currents, after=(), range_code=NOMINAL_RANGE):
    """The whole cell at CELL_CODES: its decoder must give the core's gate pattern and its current must
    lie within CHECK_LSB of the core sweep. Returns the distance in LSB and the log."""
    cell_currents, log = run_cell(header, netlist, vdd, folder, after, range_code)
    return check_cell(cell_currents, core_currents), log


def check_decoder(gates, codes, vdd):
    wrong = decoder_errors(gates, codes, vdd)
    if wrong:
        shown = ", ".join(f"{port} at {code}" for code, port in wrong[:6])
        raise FigureError(f"the decoder does not give the core's gate pattern: {shown}")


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
    table = load_numbers(path)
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


def step_excursion(time, current, start, stop, tail, lsb):
    """Largest distance in LSB by which the current leaves the range between its value before the step
    and its settled value, from start to stop, with both values taken as in settle_time."""
    if not (math.isfinite(lsb) and lsb > 0):
        raise FigureError(f"an LSB of {lsb} A cannot scale a glitch")
    time = np.asarray(time)
    current = np.asarray(current)
    before = (time > start - tail) & (time <= start)
    after = (time > stop - tail) & (time <= stop)
    window = (time > start) & (time <= stop)
    if before.sum() < 2 or after.sum() < 2 or window.sum() < 2:
        raise FigureError(f"too few points to take the glitch of the step at {start * 1e9:.2f} ns")
    low, high = sorted((current[before].mean(), current[after].mean()))
    inside = current[window]
    return float(max(0.0, inside.max() - high, low - inside.min())) / lsb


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
