"""Ring bench: bands by codes, a code step, a restart from the latched state and the phase spacing."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import idac_figures as idf  # noqa: E402
import ring_figures as rf  # noqa: E402
import ring_table as rt  # noqa: E402
import spice_run  # noqa: E402

CELLS = ("ring", "idac", "bias", "slicer", "demux")
COVER_MHZ = (450.0, 550.0)
SLOPE_CODES = (342, 682)
# the range search aims band 8 at mid-scale at the lock frequency, four samples a period at 2 GBd
TARGET_HZ = 500e6

# drift at a fixed setting: the kept range, band 8 and code 512
DRIFT_TEMPS = (-40.0, 27.0, 105.0)
SUPPLY_STEP_V = 0.03
# the frequency falls for about 9 ns after a start from the running pattern while the bias settles; from
# 6 ns on it reads within 0.1% of a 24 ns run at typ, and a window of 6 ns holds a ring of 200 MHz
FIXED_NS = 12.0
FIXED_FROM_NS = 6.0
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)[ \t]*$", re.M | re.I)
# the code step runs on its own from the reference's state at band 8 and code 512
STEP_LEAD_NS = 1.0

# restart from the latched state, times in ns
# the enable stays low for 6 ns: 2.5 ns was too short at the slow corner
KICK_ONLY = (2.0, 4.0)
LATCH_CHECK_NS = 6.0
LATCH_CHECK_PERIODS = 2.2
EN_LOW_NS = 6.0
# the kick is held until the idac has recovered from the enable: released 2 ns after en rose,
# the ring latched again with ff transistors and wcs passives at -40 C
KICK_HOLD_NS = 10.0
# the run goes on for this long after en rises and then for some steady periods, so that the
# periods and not a count of edges judge the restart
RESTART_WAIT_NS = 12.0
RESTART_PERIODS = 4


class BenchError(RuntimeError):
    pass


def fail(message):
    print(f"ring_bench: {message}", file=sys.stderr)
    sys.exit(1)


# figures

def band_figures(currents, table):
    """Coverage, band edges, code steps and slopes from the per-code table."""
    mids = table[:, rt.MID_CODE]
    half_step = rf.band_step(mids) / 2
    results = {
        "coverage_pct": rf.coverage(table / 1e6, *COVER_MHZ, half_step),
        "f_max_mhz": float(table.max()) / 1e6,
        "f_min_mhz": float(table.min()) / 1e6,
        "half_band_step_pct": 100.0 * (np.exp(half_step) - 1.0),
    }
    step, band, code = rf.largest_code_step(table)
    results["code_step_max_ppm"] = 1e6 * (np.exp(step) - 1.0)
    results["code_step_max_band"] = band
    results["code_step_max_code"] = code
    steps = rf.neighbour_steps(mids)
    results["band_step_max_pct"] = max(steps)
    results["band_step_min_pct"] = min(steps)
    low, high = SLOPE_CODES
    slopes = [rf.log_slope(row[low], row[high], currents[low], currents[high]) for row in table]
    results["slope_min"] = min(slopes)
    results["slope_max"] = max(slopes)
    for band, row in enumerate(table):
        results[f"band_{band}_low_mhz"] = row[0] / 1e6
        results[f"band_{band}_mid_mhz"] = row[rt.MID_CODE] / 1e6
        results[f"band_{band}_high_mhz"] = row[-1] / 1e6
        results[f"slope_band_{band}"] = slopes[band]
    results["i_mid_ua"] = currents[rt.MID_CODE] * 1e6
    results["dac_span_low_pct"] = 100.0 * (1.0 - currents[0] / currents[rt.MID_CODE])
    results["dac_span_high_pct"] = 100.0 * (currents[-1] / currents[rt.MID_CODE] - 1.0)
    return results


def reference_figures(reference):
    """Frequency, spacing and power of the loaded run at the middle band and code."""
    return {
        "f_mid_mhz": reference["f_hz"] / 1e6,
        "spacing_error_ps": rf.spacing_error(reference["spacings_s"]) * 1e12,
        "power_mw": reference["power_w"] * 1e3,
    }


def step_figures(step):
    return {
        "step_f_before_mhz": step["f_before"] / 1e6,
        "step_f_after_mhz": step["f_after"] / 1e6,
        "step_settled_4ns_pct": 100.0 * step["fractions"][0],
        "step_settled_pct": 100.0 * step["fractions"][1],
        "step_settle_ns": step["settle_s"] * 1e9,
        "step_tau_ns": step["tau_s"] * 1e9,
        "step_slope": step["slope"],
    }


def range_figures(probes, kept, probed, table):
    """The range search at this corner: its probes, the range kept and the fastest frequency that the
    searches write (table holds the kept range's bands by codes in Hz)."""
    values = rf.range_probes_from(probes)
    results = {f"range_{code}_mhz": value / 1e6 for code, value in enumerate(values)}
    results["range_kept"] = kept
    results["range_probes"] = len(probed)
    results["f_search_max_mhz"] = rf.search_maximum(probes, probed, table) / 1e6
    return results


def coverage_figures(tables):
    """Coverage of 450 to 550 MHz over the union of the ranges characterised.

    tables maps each range to its bands by codes in Hz. A code step above half the smallest band step
    of any of them counts as a gap.
    """
    if not tables:
        raise BenchError("no range was characterised")
    half_step = min(rf.band_step(np.asarray(table)[:, rt.MID_CODE]) for table in tables.values()) / 2
    union = np.vstack([np.asarray(table, dtype=float) / 1e6 for table in tables.values()])
    return {
        "coverage_pct": rf.coverage(union, *COVER_MHZ, half_step),
        "ranges_low": min(tables),
        "ranges_high": max(tables),
    }


def drift_figures(by_temp, supply):
    """Spread over temperature and supply sensitivity at one fixed setting.

    by_temp maps -40, 27 and 105 C to Hz; supply holds the frequencies at -30 mV, nominal and +30 mV
    of every supply. The row takes the magnitude of the supply figure, which is also printed with its
    sign.
    """
    reference = by_temp.get(rf.REFERENCE_TEMP)
    results = {"drift_temp_pct": rf.temperature_spread(by_temp)}
    for temp, value in sorted(by_temp.items()):
        name = f"{temp:g}".replace("-", "m")
        results[f"f_{name}c_mhz"] = value / 1e6
        if temp != rf.REFERENCE_TEMP:
            results[f"drift_{name}c_pct"] = 100.0 * (value / reference - 1.0)
    slope = rf.supply_slope(*supply, SUPPLY_STEP_V)
    results["supply_slope_ppm_per_mv"] = slope
    results["supply_ppm_per_mv"] = abs(slope)
    return results


def restart_schedule(period):
    """Times in ns of the restart run for a ring of the given steady period in seconds.

    The kick check lasts long enough for two periods or more, so a ring that the kick alone
    restarts completes a full period in it however slow it runs.
    """
    if not (np.isfinite(period) and period > 0):
        raise BenchError(f"the steady period {period} is not positive")
    check_end = KICK_ONLY[1] + max(LATCH_CHECK_NS, LATCH_CHECK_PERIODS * period * 1e9)
    enable = check_end + EN_LOW_NS
    return {
        "latch_check": (KICK_ONLY[1], check_end),
        "en_low": (check_end, enable),
        "kick_release": enable + KICK_HOLD_NS,
        "stop": enable + RESTART_WAIT_NS + RESTART_PERIODS * period * 1e9,
    }


def restart_figures(edges, period):
    """Whether the latched ring stays latched through a kick alone, and how the enable restarts it.

    period is the ring's steady period in seconds at the run's band and code.
    """
    ns = 1e-9
    times = restart_schedule(period)
    latched_before = rf.silent(edges, 0.0, KICK_ONLY[0] * ns)
    kick_only = rf.full_periods(edges, times["latch_check"][0] * ns, times["latch_check"][1] * ns)[2].any()
    restarted = rf.restart(edges, times["en_low"][1] * ns, times["stop"] * ns, period)
    results = {
        "latched_at_start": int(latched_before),
        "kick_only_runs": int(kick_only),
        "restart_ok": int(latched_before and restarted is not None),
    }
    if restarted is not None:
        results["restart_ns"] = restarted[0] / ns
        results["restart_settle_ns"] = restarted[1] / ns
    return results


# runs

def ring_first(text):
    """The deck with the ring placed ahead of every other instance.

    The kit draws mismatch instance by instance in the order of the deck, so the ring's draws then
    stay the same whatever the other cells hold.
    """
    lines = text.splitlines()
    rings = [index for index, line in enumerate(lines) if line.startswith(f"{rt.RING} ")]
    supplies = [index for index, line in enumerate(lines) if line == "* supplies"]
    if len(rings) != 1 or len(supplies) != 1 or supplies[0] > rings[0]:
        raise BenchError("the ring deck does not hold one ring after its supplies")
    ring = lines.pop(rings[0])
    lines[supplies[0]:supplies[0]] = ["* ring first, for its mismatch draws", ring, ""]
    return "\n".join(lines) + "\n"


def slicer_start(text, vdd):
    """The deck with every slicer started by .ic as after its clock's low phase: rn, rp, xp and xn at vdd,
    and q holding the decision of its inputs (high when inp is in_hi).

    With static clocks the latch and output nodes have no defined DC level, and with ss transistors
    at -40 C the operating point failed on them. A slicer whose clock is high at the start evaluates
    once, within the first ns.
    """
    starts = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and re.fullmatch(r"xs\d+", words[0]) and words[-1] == "slicer":
            high = words[1] == "in_hi"
            levels = {"rn": vdd, "rp": vdd, "xp": vdd, "xn": vdd, "q": vdd if high else 0.0,
                      "qb": 0.0 if high else vdd}
            starts.append(".ic " + " ".join(f"v({words[0]}.{node})={volts:.6g}" for node, volts in levels.items()))
    if not starts:
        return text
    marker = "\n" + rt.OPTIONS + "\n"
    if text.count(marker) != 1:
        raise BenchError("the ring deck has no single options line to start the slicers ahead of")
    return text.replace(marker, "\n* slicers from their reset state\n" + "\n".join(starts) + marker)


def simulate(header, netlist, vdd, folder, name, stop_ns, saves=(), **settings):
    """ring_table.simulate with the ring first in the deck and the slicers started from their reset state."""
    data = f"{name}.txt"
    text = ring_first(rt.deck(header, netlist, vdd, stop_ns, data, saves=saves, **settings))
    text = slicer_start(text, vdd)
    result = spice_run.run(folder, name, text, expect=[data], tstop=stop_ns * 1e-9, minutes=10)
    return rf.read_wrdata(Path(folder) / data, rt.column_names(saves)), result.cpu_s


def start_state(header, netlist, vdd, folder, range_code, name="reference_start"):
    """Frequency and the ring's inner nodes at the last rising edge of ph0 of a short unloaded run from the
    running pattern at band 8 and code 512."""
    columns, cpu = simulate(header, netlist, vdd, folder, name, rt.START_NS, saves=rt.SNAPSHOT_NODES,
                            initial=rt.levels(rt.RUNNING, vdd), loads=False, range_code=range_code)
    start, stop = rt.START_NS - rt.SPACING_WINDOW_NS, rt.START_NS
    return {
        "f_hz": rf.frequency(rf.phase_edges(columns, vdd), start * 1e-9, stop * 1e-9),
        "snapshot": rt.last_edge_state(columns, vdd, start, stop, name),
        "cpu_s": cpu,
    }


def reference(header, netlist, vdd, folder, range_code=idf.NOMINAL_RANGE):
    """Frequency, phase spacings, snapshot and power at band 8 and code 512 with every load.

    As ring_table.reference: an unloaded run from the running pattern gives the state at its last
    rising edge of ph0, from which the loaded run starts.
    """
    ns = 1e-9
    started = start_state(header, netlist, vdd, folder, range_code)
    columns, cpu = simulate(header, netlist, vdd, folder, "reference", rt.REFERENCE_NS, saves=rt.SNAPSHOT_NODES,
                            initial=started["snapshot"], range_code=range_code)
    start, stop = (rt.REFERENCE_NS - rt.SPACING_WINDOW_NS) * ns, rt.REFERENCE_NS * ns
    edges = rf.phase_edges(columns, vdd)
    return {
        "f_hz": rf.frequency(edges, start, stop),
        "spacings_s": rf.phase_spacings(edges, start, stop),
        "snapshot": rt.last_edge_state(columns, vdd, start / ns, stop / ns, "reference"),
        "power_w": -vdd * (rf.mean_over(columns["time"], columns["i_ring"], start, stop)
                           + rf.mean_over(columns["time"], columns["i_idac"], start, stop)),
        "cpu_s": started["cpu_s"] + cpu,
    }


def restart_run(header, netlist, vdd, folder, period, range_code=idf.NOMINAL_RANGE):
    times = restart_schedule(period)
    en = [(times["en_low"][0], 0), (times["en_low"][1], 1)]
    kick = [(KICK_ONLY[0], 1), (KICK_ONLY[1], 0), (times["en_low"][0], 1), (times["kick_release"], 0)]
    columns, cpu = rt.simulate(header, netlist, vdd, folder, "restart", times["stop"], en=en, kick=kick,
                               initial=rt.levels(rt.LATCHED, vdd), loads=False, range_code=range_code)
    return rf.phase_edges(columns, vdd), cpu


def check_cells(netlist):
    text = Path(netlist).read_text()
    for cell in CELLS:
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I):
            raise BenchError(f"cell {cell} is missing from {netlist}")


def held_idac(netlist, code, folder, range_code=idf.NOMINAL_RANGE):
    """A copy of the netlist whose idac holds one code, its core's gates tied to the rails of that code.

    The decoder and the range change detector are left out, because in a run at a fixed code and range
    they only add static devices, and the reference filter stays engaged. Every analog device must
    therefore sit in the core: an idac whose top level holds anything but its core, its decoders and its
    range change detector is refused.
    """
    text = Path(netlist).read_text()
    try:
        idf.check_core(text)
        _, body = idf.subckt_body(text, "idac")
    except idf.FigureError as error:
        raise BenchError(str(error)) from None
    match = re.search(r"^\.subckt\s+idac\s+(.*?)$(.*?)^\.ends", text, re.M | re.I | re.S)
    if not match or [port.lower() for port in match.group(1).split()[-4:]] != ["iout", "iref", "vdd", "vss"]:
        raise BenchError(f"{netlist}: no idac subcircuit ending in iout iref vdd vss")
    kinds = sorted(line.split()[-1].lower() for line in body)
    if kinds.count(idf.CORE_NAME) != 1 or not set(kinds) <= {idf.CORE_NAME, "idac_decoder", "idac_range", "idac_settle"}:
        raise BenchError(f"{netlist}: the idac holds more than its core and decoders: {' '.join(kinds)}")
    levels = idf.core_levels(code)
    gates = " ".join(["vdd" if levels[port] else "vss" for port in idf.core_ports()] + idf.range_rails(range_code)
                     + [idf.FILTER_ENGAGED])
    path = Path(folder) / f"cells_code_{code}_range_{range_code}.spice"
    path.write_text(text[:match.start(2)] + f"\nxcore {gates} iout iref vdd vss {idf.CORE_NAME}\n"
                    + text[match.end(2):])
    return path


def cpu_since(before):
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def characterise(header, netlist, vdd, folder, range_code, with_step=True, loaded=True):
    """Idac currents, the reference run, the band sweeps and the code step at one range.

    The reference run and the band sweeps hold their code, so they run on the idac's core alone
    (see held_idac), which the restart run uses as well. The code step runs on the whole idac,
    because its decoder's glitches belong to the step. Without loaded, the sweeps start from the
    unloaded start run alone, as for a neighbouring range that only adds to the coverage.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    currents = np.array(idf.sweep_currents(header, netlist, vdd, folder, range_code=range_code))
    spent = {"idac": cpu_since(before)}
    held = held_idac(netlist, rt.MID_CODE, folder, range_code)
    if loaded:
        started = reference(header, held, vdd, folder, range_code)
    else:
        started = start_state(header, held, vdd, folder, range_code)
    spent["reference"] = started["cpu_s"]
    period = 1e9 / started["f_hz"]
    state = started["snapshot"]

    middle = rt.segments(rt.GRAY_BANDS, rt.MID_CODE, period, rt.LEAD_NS, rt.SETTLE_NS, currents)
    mids, _, spent[f"sweep_{rt.MID_CODE}"] = rt.band_sweep(header, held, vdd, folder, rt.MID_CODE, rt.GRAY_BANDS,
                                                           state, middle, range_code=range_code)
    ends = {}
    for code, bands in ((0, rt.END_BANDS), (rt.CODES - 1, rt.END_BANDS[::-1])):
        segment_list = rt.segments(bands, code, period, rt.LEAD_NS, rt.END_SETTLE_NS, currents)
        ends[code], _, spent[f"sweep_{code}"] = rt.band_sweep(
            header, held_idac(netlist, code, folder, range_code), vdd, folder, code, bands, state, segment_list,
            range_code=range_code)

    step = None
    if with_step:
        # a folder of its own, because band_sweep names its run after the code
        step_folder = folder / "step"
        step_folder.mkdir(exist_ok=True)
        segment_list = rt.segments([rt.MID_BAND], rt.MID_CODE, period, STEP_LEAD_NS, rt.SETTLE_NS, currents)
        _, step, spent["step"] = rt.band_sweep(header, netlist, vdd, step_folder, rt.MID_CODE, [rt.MID_BAND],
                                               state, segment_list, step_to=rt.STEP_CODE, range_code=range_code)
        step["slope"] = rf.log_slope(step["f_before"], step["f_after"], currents[rt.MID_CODE],
                                     currents[rt.STEP_CODE])

    mid_row = np.array([mids[band] for band in range(rt.BANDS)])
    measured = np.column_stack([
        rf.across_bands(mid_row, rt.END_BANDS, [ends[0][band] for band in rt.END_BANDS]),
        mid_row,
        rf.across_bands(mid_row, rt.END_BANDS, [ends[rt.CODES - 1][band] for band in rt.END_BANDS]),
    ])
    table = rf.table_from_codes(currents, rt.TABLE_CODES, measured)
    return {"currents": currents, "reference": started, "table": table, "step": step, "cpu_s": spent, "held": held}


def probe_ranges(header, netlist, vdd, folder):
    """Band 8 at code 512 at every range, as the range search probes them, and the CPU time spent."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    probes = rt.range_probes(header, netlist, vdd, Path(folder) / "ranges")
    return probes, cpu_since(before)


# drift runs

def header_at(header, folder, temp):
    """A copy of the corner's header with its temperature moved to temp.

    signoff's header sets the corner's temperature in one .temp line, so the copy replaces that line;
    every other line of the corner (models, passives, seed) stays.
    """
    text = Path(header).read_text()
    found = TEMP_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"{header} holds {len(found)} .temp lines, not one")
    path = Path(folder) / f"header_{temp:g}c.spice".replace("-", "m")
    path.write_text(TEMP_LINE.sub(f".temp {temp:g}", text))
    return path


def header_temp(header):
    found = TEMP_LINE.findall(Path(header).read_text())
    try:
        return float(found[0]) if len(found) == 1 else None
    except ValueError:
        return None


def fixed_runs(header, netlist, vdd, folder, range_code):
    """Band 8 at code 512 of one range at -40, 27 and 105 C and at -30 mV, 0 and +30 mV of every supply.

    Every run starts unloaded from the running pattern on the idac's core. The supply runs are made at
    the corner's own temperature, and a drift temperature equal to it shares its run.
    """
    folder = Path(folder) / "drift"
    folder.mkdir(parents=True, exist_ok=True)
    corner_temp = header_temp(header)
    if corner_temp is None:
        raise BenchError(f"{header} holds no single .temp line")
    held = held_idac(netlist, rt.MID_CODE, folder, range_code)
    spent = 0.0

    def run(name, run_header, supply):
        nonlocal spent
        columns, cpu = simulate(run_header, held, supply, folder, name, FIXED_NS,
                                initial=rt.levels(rt.RUNNING, supply), loads=False, range_code=range_code)
        spent += cpu
        return rf.frequency(rf.phase_edges(columns, supply), FIXED_FROM_NS * 1e-9, FIXED_NS * 1e-9)

    nominal = run("fixed_nominal", header, vdd)
    by_temp = {}
    for temp in DRIFT_TEMPS:
        if temp == corner_temp:
            by_temp[temp] = nominal
        else:
            by_temp[temp] = run(f"fixed_{temp:g}c".replace("-", "m"), header_at(header, folder, temp), vdd)
    supply = (run("fixed_supply_low", header, vdd - SUPPLY_STEP_V), nominal,
              run("fixed_supply_high", header, vdd + SUPPLY_STEP_V))
    return by_temp, supply, spent


def environment():
    values = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
        values[key] = os.environ[key]
    return Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"]), Path(values["SIGNOFF_DIR"]), \
        float(values["SIGNOFF_VDD"]), values["SIGNOFF_CORNER"]


def drift_wanted(corners, skipped, corner):
    """Whether the drift runs are made at this corner: corners is a comma list of names, or any, and
    skipped a comma list of names left out."""
    def names(text):
        return [name.strip() for name in (text or "").split(",") if name.strip()]

    return corner not in names(skipped) and ("any" in names(corners) or corner in names(corners))


def bench(header, netlist, folder, vdd, bands_only=False, drift=False):
    spent = {}
    probes, spent["range_probes"] = probe_ranges(header, netlist, vdd, folder)
    kept, probed = rf.range_search(probes, TARGET_HZ)
    result = characterise(header, netlist, vdd, folder, kept, with_step=not bands_only)
    table = rf.read_table(rt.write_table(folder / "ring_table.csv", result["table"]))
    snapshot = result["reference"]["snapshot"]
    rt.write_snapshot(folder / "ring_snapshot.txt", snapshot, rt.MID_BAND, rt.MID_CODE)
    figures = band_figures(result["currents"], table)
    figures["coverage_kept_pct"] = figures["coverage_pct"]
    figures.update(range_figures(probes, kept, probed, table))
    figures.update(reference_figures(result["reference"]))
    spent.update(result["cpu_s"])

    # a neighbouring range where the kept one leaves a gap
    tables = {kept: table}
    half_step = rf.band_step(table[:, rt.MID_CODE]) / 2
    missing = rf.gaps(table / 1e6, *COVER_MHZ, half_step)
    for other in rf.neighbours_for(missing, kept, table[rt.MID_BAND, rt.MID_CODE] / 1e6):
        neighbour = characterise(header, netlist, vdd, folder / f"range_{other}", other, with_step=False,
                                 loaded=False)
        tables[other] = neighbour["table"]
        spent.update({f"range_{other}_{name}": value for name, value in neighbour["cpu_s"].items()})
    figures.update(coverage_figures(tables))

    if not bands_only:
        period = 1.0 / table[rt.MID_BAND, rt.MID_CODE]
        edges, spent["restart"] = restart_run(header, result["held"], vdd, folder, period, kept)
        figures.update(step_figures(result["step"]))
        figures.update(restart_figures(edges, period))
    if drift:
        by_temp, supply, spent["drift"] = fixed_runs(header, netlist, vdd, folder, kept)
        figures.update(drift_figures(by_temp, supply))
    figures.update({f"cpu_{name}_s": value for name, value in spent.items()})
    return figures


def drift_bench(header, netlist, folder, vdd):
    """The range search and the drift runs alone."""
    spent = {}
    probes, spent["range_probes"] = probe_ranges(header, netlist, vdd, folder)
    kept, _ = rf.range_search(probes, TARGET_HZ)
    by_temp, supply, spent["drift"] = fixed_runs(header, netlist, vdd, folder, kept)
    figures = {"range_kept": kept}
    figures.update(drift_figures(by_temp, supply))
    figures.update({f"cpu_{name}_s": value for name, value in spent.items()})
    return figures


def spacing_bench(header, netlist, folder, vdd):
    result = reference(header, netlist, vdd, folder)
    return {
        "spacing_error_ps": rf.spacing_error(result["spacings_s"]) * 1e12,
        "f_mhz": result["f_hz"] / 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spacing", action="store_true", help="only the phase spacing with the real loads")
    parser.add_argument("--bands", action="store_true", help="only the bands, without the code step and restart")
    parser.add_argument("--drift", metavar="CORNERS",
                        help="add the drift and supply runs at these corners (comma list, or any)")
    parser.add_argument("--skip-drift", metavar="CORNERS", help="but not at these corners (comma list)")
    parser.add_argument("--drift-only", action="store_true", help="only the range search and the drift runs")
    parser.add_argument("--netlist", type=Path, help="netlist in place of $SIGNOFF_NETLIST, such as the ring "
                        "with its fixture from the schematics")
    options = parser.parse_args()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        header, netlist, folder, vdd, corner = environment()
        netlist = options.netlist or netlist
        check_cells(netlist)
        if options.spacing:
            figures = spacing_bench(header, netlist, folder, vdd)
        elif options.drift_only:
            figures = drift_bench(header, netlist, folder, vdd)
        else:
            figures = bench(header, netlist, folder, vdd, bands_only=options.bands,
                            drift=drift_wanted(options.drift, options.skip_drift, corner))
    except (BenchError, rf.FigureError, idf.FigureError, spice_run.SpiceError, OSError) as error:
        fail(str(error))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
