#!/usr/bin/env python3
"""Frequency noise of the ring from the noise of its clock path: bias block, idac and the ring's input
stack, with the ring's figures of phase noise and jitter."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import idac_figures  # noqa: E402
import model_inputs as mi  # noqa: E402
import ring_figures as rf  # noqa: E402
import ring_table  # noqa: E402
import spice_run  # noqa: E402

BAND = 8
MID_CODE = 512
CODES = (480, MID_CODE, 544)
STACK_NODES = ("iin", "vbp")
# gate and drain of the three devices that the stack must hold: the diode, the leg and the pmos diode
STACK_KINDS = (("iin", "iin"), ("iin", "vbp"), ("vbp", "vbp"))

START_HZ = 1e3
STOP_HZ = 1e9
PER_DECADE = 10
POINT_HZ = 1e6
FIGURE_POINTS = {"1mhz": 1e6, "3mhz": 3e6, "10mhz": 10e6}
HIGH_PASS_HZ = 3e6
# the ring runs at a quarter of the 2 GBd rate
UI_PER_PERIOD = 4
GRID_PER_DECADE = 1000

CSV_NAME = "ring_noise.csv"
CSV_HEADER = "frequency_hz,fractional_fm_per_rthz"
POINTS_NAME = "ring_noise_points"
NOISE_NAME = "ring_noise"
SPECTRUM_FILE = "ring_fm.txt"
PARTS_FILE = "ring_fm_parts.raw"
IIN_FILE = "ring_iin.txt"
MINUTES = 2

# an operating point must land well inside the 2 to 3 mV that iin moves over the 64 codes, and the
# noise run's own one must repeat the first run's. Every code and every noise analysis falls back to
# gmin stepping, so the direct attempt is skipped. .noise fails under klu
OPTIONS = ".option sparse reltol=1e-6 noopiter"
AGREEMENT_V = 0.2e-3
# the parts of the breakdown must add up to the total power within this share
PARTS_SHARE = 0.01
BLOCKS = ("bias", "idac", "ring")

# range step
STEP_NAME = "idac_settle"
STEP_FILE = "idac_settle.txt"
STEP_UP_S = 0.5e-6
# the searches write every 2.2 us (16 and 256 reference cycles and a few for the next write). The bypass
# ends 1.4 to 3.5 us after the step back over the corners and crossings (3.5 us at ff with wcs passives and
# -40 C, where the detector's resistors and capacitors are largest), and the stop leaves 1 us after 5 us
STEP_BACK_S = 2.7e-6
STEP_STOP_S = 8.7e-6
STEP_EDGE_S = 50e-12
STEP_PRINT_S = 1e-9
STEP_MAX_S = 5e-9
# with gear, reltol=1e-4 and 5 ns steps the count's error and the residual lie within 0.001 % of a run at
# reltol=1e-5 and 1 ns steps at typ, slow and fast, for a third of its CPU
STEP_OPTIONS = ".option klu method=gear reltol=1e-4"


class NoiseError(ValueError):
    pass


# decks

def stack_lines(netlist_text):
    """The ring's diode, leg and pmos diode, copied device by device from the ring's netlist."""
    try:
        devices = idac_figures.ring_devices(netlist_text, STACK_NODES)
    except idac_figures.FigureError as error:
        raise NoiseError(str(error)) from None
    found = {(device.split()[2], device.split()[1]) for device in devices}
    missing = [f"gate {gate} drain {drain}" for gate, drain in STACK_KINDS if (gate, drain) not in found]
    if missing:
        raise NoiseError(f"the ring's input stack has no device with {', '.join(missing)}")
    return devices


def on_supply(lines):
    """Lines of the idac benches with their own bias supply taken onto vdd."""
    return [line.replace("vdd_bias", "vdd") for line in lines if not line.startswith("vbias ")]


def path_lines(netlist_text, vdd, range_code, index, stepped_bits=(), code=None):
    """The clock path as the lane has it, on one supply, at code CODES[k] while v(index) = k, or at code
    where it is given. The range buffers of stepped_bits take their input from node rstep<bit> in place
    of a rail."""
    # .noise needs an ac value on the source that it names as its input, though only its output is used
    lines = [f"vsupply vdd 0 dc {vdd} ac 1"]
    # a code taken from v(index) through the table costs a transient about 30 Newton iterations a step
    # at code 512, against 2 from a plain source
    if code is None:
        lines += [f"vindex index 0 {index}", idac_figures.code_table(CODES)]
    else:
        lines.append(f"vcode code 0 {code}")
    lines += ["", "* bias and idac by the lane's instance lines, their controls from kit buffers"]
    lines += on_supply(idac_figures.bias_lines(vdd))
    lines.append("xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 r0 r1 r2 iout iref vdd 0 idac")
    lines += stepped(on_supply(idac_figures.code_buffers(vdd) + idac_figures.range_buffers(range_code)), stepped_bits)
    lines += idac_figures.bit_sources(vdd)
    lines += ["cw_iref iref 0 30f", "cw_iout iout 0 10f", "vmeas iout iin 0", ""]
    # the starving units' gates and the extracted coupling capacitances are not copied
    lines.append("* the ring's input stack")
    lines += stack_lines(netlist_text)
    return lines


def stepped(lines, bits):
    lines = list(lines)
    for bit in bits:
        found = [row for row, line in enumerate(lines) if line.split()[:2] == [f"xdriver{bit}", f"r{bit}"]]
        if len(found) != 1:
            raise NoiseError(f"the clock path has {len(found)} range buffers on r{bit}, not one")
        tokens = lines[found[0]].split()
        tokens[2] = f"rstep{bit}"
        lines[found[0]] = " ".join(tokens)
    return lines


def deck(header, netlist, vdd, range_code, title, index, body, control, options=OPTIONS, stepped_bits=(),
         code=None):
    lines = [title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", ""]
    lines += path_lines(Path(netlist).read_text(), vdd, range_code, index, stepped_bits, code)
    lines += ["", *body, "", options, ".control", "set num_threads=1", "set wr_singlescale", "option numdgt=12",
              *control, ".endc", ".end", ""]
    return "\n".join(lines)


def points_deck(header, netlist, vdd, range_code):
    """V(iin) and V(vbp) at every code of CODES, one sweep point each."""
    return deck(header, netlist, vdd, range_code, "ring noise, operating points of the clock path", 0, [],
                [f"dc vindex 0 {len(CODES) - 1} 1", f"wrdata {POINTS_NAME}.txt v(iin) v(vbp) i(vmeas)"])


def noise_deck(header, netlist, vdd, range_code, gain_iin, gain_vbp):
    """Noise of v(fm), the ring's frequency in Hz from v(iin) and vdd - v(vbp) at half their gains each,
    over the span and at POINT_HZ with every device's part, and of v(iin) at POINT_HZ."""
    body = ["* measurement, outside the clock path",
            f"e1 fm mid iin 0 {gain_iin / 2:.9e}",
            f"e2 mid 0 vdd vbp {gain_vbp / 2:.9e}"]
    # a noise run over a span leaves its integral as the current plot, and a run of one point makes the
    # spectrum alone
    control = [
        "op",
        'echo "operating point iin = $&v(iin) vbp = $&v(vbp)"',
        f"noise v(fm) vsupply dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "setplot noise1",
        f"wrdata {SPECTRUM_FILE} onoise_spectrum",
        f"noise v(fm) vsupply lin 1 {POINT_HZ:g} {POINT_HZ:g} 1",
        "set filetype=ascii",
        f"write {PARTS_FILE} all",
        f"noise v(iin) vsupply lin 1 {POINT_HZ:g} {POINT_HZ:g}",
        f"wrdata {IIN_FILE} onoise_spectrum",
    ]
    return deck(header, netlist, vdd, range_code, "ring noise, frequency noise of the clock path",
                CODES.index(MID_CODE), body, control)


def range_step_deck(header, netlist, vdd, range_code):
    """Transient of the clock path at code MID_CODE with the range stepped from range_code to the next one
    at STEP_UP_S and back at STEP_BACK_S, each changing bit from a source with STEP_EDGE_S edges."""
    if not 0 <= range_code < idac_figures.RANGES - 1:
        raise NoiseError(f"range {range_code} has no range above it to step to")
    bits = [bit for bit in range(3) if (range_code ^ (range_code + 1)) >> bit & 1]
    body = ["* range step"]
    for bit in bits:
        before = vdd * (range_code >> bit & 1)
        after = vdd * ((range_code + 1) >> bit & 1)
        points = [(0, before), (STEP_UP_S, before), (STEP_UP_S + STEP_EDGE_S, after), (STEP_BACK_S, after),
                  (STEP_BACK_S + STEP_EDGE_S, before)]
        wave = " ".join(f"{time:.6g} {level:g}" for time, level in points)
        body.append(f"vrstep{bit} rstep{bit} 0 pwl({wave})")
    control = [f"tran {STEP_PRINT_S:g} {STEP_STOP_S:g} 0 {STEP_MAX_S:g}",
               f"wrdata {STEP_FILE} i(vmeas) v(xidac.{idac_figures.BYPASS_PORT}) v(xidac.xcore.irefq)"]
    return deck(header, netlist, vdd, range_code, "clock path, idac range step and back", None, body, control,
                STEP_OPTIONS, bits, MID_CODE)


# operating points and gains

def read_points(path):
    """V(iin), V(vbp) and the idac current at every code of CODES from the first run's table."""
    try:
        table = idac_figures.read_rows(path, len(CODES), 3)
    except idac_figures.FigureError as error:
        raise NoiseError(str(error)) from None
    return table[:, 0], table[:, 1], table[:, 2]


OPERATING_LINE = re.compile(r"^\s*operating point iin\s*=\s*(\S+)\s+vbp\s*=\s*(\S+)\s*$", re.M)


def noise_point(log_text, iin, vbp):
    """V(iin) and V(vbp) that the noise run printed before its analyses, which must lie within
    AGREEMENT_V of the first run's at the same code."""
    found = OPERATING_LINE.findall(log_text)
    if len(found) != 1:
        raise NoiseError(f"the noise run printed {len(found)} operating points, not one")
    try:
        values = [float(value) for value in found[0]]
    except ValueError:
        raise NoiseError(f"garbled operating point {found[0]}") from None
    if not all(math.isfinite(value) for value in values):
        raise NoiseError(f"operating point {values} is not finite")
    if max(abs(values[0] - iin), abs(values[1] - vbp)) > AGREEMENT_V:
        raise NoiseError(f"the noise run's operating point (iin {values[0]:.6f} V, vbp {values[1]:.6f} V) is not "
                         f"the first run's (iin {iin:.6f} V, vbp {vbp:.6f} V)")
    return values


def table_frequencies(table):
    """f0 at band 8 and code 512, and the frequencies at CODES, from the ring table's array."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] <= BAND or table.shape[1] <= max(CODES):
        raise NoiseError("the ring table holds no band 8 up to the codes of the noise bench")
    frequencies = table[BAND, list(CODES)]
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise NoiseError(f"the ring table's frequencies {frequencies.tolist()} are not positive")
    return float(table[BAND, MID_CODE]), frequencies


def rising_slope(rise, frequencies, name):
    rise = np.asarray(rise, dtype=float)
    if rise.shape != (len(CODES),) or not np.all(np.isfinite(rise)):
        raise NoiseError(f"need {len(CODES)} finite values of {name}")
    if np.any(np.diff(rise) <= 0):
        raise NoiseError(f"{name} does not rise with the code: {rise.tolist()}")
    return float(np.polyfit(rise, frequencies, 1)[0])


def gains(iin, vbp, frequencies, vdd):
    """df/dV(iin) and df/d(vdd - V(vbp)) in Hz/V over CODES, each the least-squares slope of the table's
    frequency against that voltage. Both voltages must rise with the code, as must the frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (len(CODES),) or not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0):
        raise NoiseError(f"the ring's frequency does not rise over codes {CODES}: {frequencies.tolist()}")
    gain_iin = rising_slope(iin, frequencies, "V(iin)")
    gain_vbp = rising_slope(vdd - np.asarray(vbp, dtype=float), frequencies, "vdd - V(vbp)")
    return gain_iin, gain_vbp


# spectra

def read_spectrum(path):
    """Frequency and density of a wrdata table of one noise spectrum over the span."""
    try:
        table = idac_figures.load_numbers(path)
    except idac_figures.FigureError as error:
        raise NoiseError(str(error)) from None
    points = round(math.log10(STOP_HZ / START_HZ)) * PER_DECADE + 1
    if table.shape != (points, 2):
        raise NoiseError(f"{path} has {table.shape[0]} rows of {table.shape[1]} columns, not {points} of 2")
    check_spectrum(table[:, 0], table[:, 1], path)
    if not (math.isclose(table[0, 0], START_HZ, rel_tol=1e-6) and math.isclose(table[-1, 0], STOP_HZ, rel_tol=1e-6)):
        raise NoiseError(f"{path} runs from {table[0, 0]:g} to {table[-1, 0]:g} Hz, not {START_HZ:g} to {STOP_HZ:g}")
    return table[:, 0], table[:, 1]


def check_spectrum(frequencies, values, where):
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != values.shape or frequencies.size < 2:
        raise NoiseError(f"{where}: need two or more frequencies, each with one density")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise NoiseError(f"{where}: a frequency or density is not finite")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise NoiseError(f"{where}: the frequencies are not positive and rising")
    if np.any(values <= 0):
        raise NoiseError(f"{where}: a density is not positive")
    return frequencies, values


def write_csv(path, frequencies, fractional):
    frequencies, fractional = check_spectrum(frequencies, fractional, path)
    lines = [CSV_HEADER] + [f"{frequency:.6e},{value:.6e}" for frequency, value in zip(frequencies, fractional)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_csv(path):
    """Frequency and fractional density of a ring_noise.csv; missing, garbled, unsorted, non-positive or
    shorter than two rows fails."""
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    if not lines or lines[0].replace(" ", "") != CSV_HEADER:
        raise NoiseError(f"{path}: the header is not {CSV_HEADER}")
    rows = []
    for line in lines[1:]:
        words = line.split(",")
        try:
            if len(words) != 2:
                raise ValueError
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise NoiseError(f"{path}: garbled row {line!r}") from None
    table = np.array(rows, dtype=float).reshape(-1, 2)
    return check_spectrum(table[:, 0], table[:, 1], path)


# figures

def loglog(frequencies, values, at):
    """Log-log interpolation of a spectrum; a frequency outside its span fails."""
    frequencies, values = check_spectrum(frequencies, values, "spectrum")
    at = np.asarray(at, dtype=float)
    if np.any(at < frequencies[0] * (1 - 1e-9)) or np.any(at > frequencies[-1] * (1 + 1e-9)):
        raise NoiseError(f"{at} Hz lies outside the spectrum's {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequencies), np.log(values)))


def phase_noise_dbc(fm_density, offset):
    """L(offset) in dBc/Hz from the one-sided frequency noise density in Hz/rtHz at that offset."""
    if not (math.isfinite(fm_density) and fm_density > 0 and offset > 0):
        raise NoiseError(f"a density of {fm_density} Hz/rtHz gives no phase noise")
    return 10 * math.log10(fm_density ** 2 / (2 * offset ** 2))


def jitter_cycles(frequencies, fm_density, corner=HIGH_PASS_HZ):
    """Rms phase in ring periods behind a first-order high-pass at corner, from the frequency noise
    density in Hz/rtHz over its span, on a fine log-log grid."""
    frequencies, fm_density = check_spectrum(frequencies, fm_density, "spectrum")
    decades = math.log10(frequencies[-1] / frequencies[0])
    grid = np.logspace(math.log10(frequencies[0]), math.log10(frequencies[-1]),
                       max(2, math.ceil(decades * GRID_PER_DECADE) + 1))
    grid[0], grid[-1] = frequencies[0], frequencies[-1]
    power = loglog(frequencies, fm_density, grid) ** 2
    integrand = power / (4 * math.pi ** 2 * (grid ** 2 + corner ** 2)) * grid
    steps = np.diff(np.log(grid))
    return math.sqrt(float(np.sum((integrand[1:] + integrand[:-1]) / 2 * steps)))


def figures(frequencies, fm_density, gain_iin, gain_vbp):
    """Figures of the ring's frequency noise density in Hz/rtHz."""
    results = {f"ring_fm_noise_hz_{name}": float(loglog(frequencies, fm_density, at))
               for name, at in FIGURE_POINTS.items()}
    results["ring_pn_dbc_1mhz"] = phase_noise_dbc(results["ring_fm_noise_hz_1mhz"], 1e6)
    results["ring_jitter_hp3mhz_ui"] = jitter_cycles(frequencies, fm_density) * UI_PER_PERIOD
    results["ring_dfdv_iin_mhz_per_mv"] = gain_iin / 1e9
    results["ring_dfdv_vbp_mhz_per_mv"] = gain_vbp / 1e9
    return results


# breakdown by block

def read_raw_point(path):
    """Every vector of an ascii rawfile of one point, by name; names may hold spaces."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    counts = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and key in ("No. Variables", "No. Points"):
            counts[key] = value.strip()
    try:
        variables, points = int(counts["No. Variables"]), int(counts["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = next(index for index, line in enumerate(lines) if line.startswith("Values:"))
    except (KeyError, ValueError, StopIteration):
        raise NoiseError(f"{path} is not an ascii rawfile") from None
    if points != 1:
        raise NoiseError(f"{path} holds {points} points, not one")
    names = [line.split("\t")[2] if len(line.split("\t")) > 3 else "" for line in lines[start:values_at]]
    if len(names) != variables or not all(names):
        raise NoiseError(f"{path} names {len(names)} of {variables} variables")
    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != variables + 1:
        raise NoiseError(f"{path} holds {len(words) - 1} of {variables} values")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise NoiseError(f"{path} holds a value that is not finite")
    return dict(zip(names, values))


def block_of(name):
    """bias, idac or ring for a device's noise part by its instance at the top of the deck."""
    top = name.split(".")[1] if name.count(".") >= 2 else ""
    if top in ("xbias", "xctlediode"):
        return "bias"
    if top == "xidac" or re.fullmatch(r"xdriver?\d+", top):
        return "idac"
    if top.endswith("_ring"):
        return "ring"
    raise NoiseError(f"the noise part {name} lies outside the clock path")


def shares(vectors):
    """Share in % of the output noise power of bias, idac and ring from one noise point's vectors.

    A device's own part is the vector named after the device alone; the vectors of its single sources
    carry that name with a suffix, and are left out."""
    if "onoise_spectrum" not in vectors:
        raise NoiseError("no onoise_spectrum among the noise parts")
    total = vectors["onoise_spectrum"] ** 2
    parts = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = [name for name in parts if not any(
        name[index] == "_" and name[:index] in parts for index in range(name.rfind(".") + 1, len(name)))]
    power = dict.fromkeys(BLOCKS, 0.0)
    for name in devices:
        power[block_of(name)] += vectors[name] ** 2
    summed = sum(power.values())
    if not total > 0 or abs(summed / total - 1) > PARTS_SHARE:
        raise NoiseError(f"the devices' parts add up to {summed:.4g} V^2/Hz against the total's {total:.4g}")
    return {block: 100 * value / summed for block, value in power.items()}


# runs

def kept_range(table_path):
    """The range kept by the ring's search, from the ring_ranges.csv beside the table."""
    try:
        _, kept = ring_table.read_ranges(Path(table_path).with_name(ring_table.RANGES_CSV))
    except rf.FigureError as error:
        raise NoiseError(str(error)) from None
    return kept


def run(folder, name, text, expect, env):
    try:
        return spice_run.run(folder, name, text, expect=expect, minutes=MINUTES, env=env)
    except spice_run.SpiceError as error:
        raise NoiseError(str(error)) from None


def measure(header, netlist, vdd, range_code, table_path, folder, env=None):
    """Both runs in folder, ring_noise.csv written there; returns the figures, the CPU seconds of each
    run and the csv's path."""
    if not 0 <= range_code < idac_figures.RANGES:
        raise NoiseError(f"range {range_code} is outside 0 to {idac_figures.RANGES - 1}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        table = mi.check_ring_table(table_path)
    except mi.InputError as error:
        raise NoiseError(str(error)) from None
    f0, frequencies = table_frequencies(table)

    first = run(folder, POINTS_NAME, points_deck(header, netlist, vdd, range_code), [f"{POINTS_NAME}.txt"], env)
    iin, vbp, _ = read_points(folder / f"{POINTS_NAME}.txt")
    gain_iin, gain_vbp = gains(iin, vbp, frequencies, vdd)

    second = run(folder, NOISE_NAME, noise_deck(header, netlist, vdd, range_code, gain_iin, gain_vbp),
                 [SPECTRUM_FILE, PARTS_FILE, IIN_FILE], env)
    middle = CODES.index(MID_CODE)
    noise_point(second.log, iin[middle], vbp[middle])
    spectrum_hz, fm_density = read_spectrum(folder / SPECTRUM_FILE)
    csv = write_csv(folder / CSV_NAME, spectrum_hz, fm_density / f0)

    results = figures(spectrum_hz, fm_density, gain_iin, gain_vbp)
    iin_noise = read_point(folder / IIN_FILE)
    results["ring_noise_iin_nv_1mhz"] = iin_noise * 1e9
    results |= {f"ring_fm_noise_share_{block}_pct": share
                for block, share in shares(read_raw_point(folder / PARTS_FILE)).items()}
    return results, {POINTS_NAME: first.cpu_s, NOISE_NAME: second.cpu_s}, csv


def read_point(path):
    """The density of a one-point noise spectrum at POINT_HZ."""
    try:
        table = idac_figures.load_numbers(path)
    except idac_figures.FigureError as error:
        raise NoiseError(str(error)) from None
    if table.shape != (1, 2) or not math.isclose(table[0, 0], POINT_HZ, rel_tol=1e-6):
        raise NoiseError(f"{path} is not one noise point at {POINT_HZ:g} Hz")
    if not (math.isfinite(table[0, 1]) and table[0, 1] > 0):
        raise NoiseError(f"{path} holds a density of {table[0, 1]}")
    return float(table[0, 1])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Frequency noise of the ring from its clock path. Outside "
                                     "signoff the kit's start-up file is used unless SPICE_USERINIT_DIR is set.")
    parser.add_argument("--header", required=True, help="the corner's kit header")
    parser.add_argument("--netlist", required=True, help="cells with bias, idac and the ring")
    parser.add_argument("--vdd", required=True, type=float)
    parser.add_argument("--range", type=int, help="idac range, by default the one kept in the ring_ranges.csv "
                        "beside the table")
    parser.add_argument("--table", required=True, help="the ring table, ring_table.csv")
    parser.add_argument("--out", required=True, help="run folder")
    options = parser.parse_args(arguments)
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        range_code = kept_range(options.table) if options.range is None else options.range
        env = None if os.environ.get("SPICE_USERINIT_DIR") else spice_run.kit_startup(folder / "startup")
        results, cpu, _ = measure(options.header, options.netlist, options.vdd, range_code, options.table,
                                  folder, env)
    except (NoiseError, spice_run.SpiceError) as error:
        print(f"ring noise: {error}", file=sys.stderr)
        return 1
    print(f"range = {range_code}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for name, value in cpu.items():
        print(f"cpu_{name}_s = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
