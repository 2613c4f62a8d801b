"""Ring bench: bands by codes, a code step, a restart from the latched state and the phase spacing."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import ring_figures as rf  # noqa: E402
import ring_table as rt  # noqa: E402
import spice_run  # noqa: E402

CELLS = ("ring", "idac", "bias", "slicer", "demux")
COVER_MHZ = (450.0, 550.0)
SLOPE_CODES = (342, 682)

# restart from the latched state, times in ns
# the enable stays low for 6 ns: 2.5 ns was too short at the slow corner
KICK_ONLY = (2.0, 4.0)
LATCH_CHECK = (4.0, 10.0)
EN_LOW = (10.0, 16.0)
KICK_RELEASE_NS = 18.0
RESTART_STOP_NS = 30.0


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


def restart_figures(edges):
    """Whether the latched ring stays latched through a kick alone, and how the enable restarts it."""
    ns = 1e-9
    latched_before = rf.silent(edges, 0.0, KICK_ONLY[0] * ns)
    kick_only = rf.running(edges, LATCH_CHECK[0] * ns, LATCH_CHECK[1] * ns, least=2)
    restarted = rf.running(edges, (RESTART_STOP_NS - 6.0) * ns, RESTART_STOP_NS * ns, least=2)
    results = {
        "latched_at_start": int(latched_before),
        "kick_only_runs": int(kick_only),
        "restart_ok": int(latched_before and restarted),
    }
    if restarted:
        results["restart_ns"] = rf.start_time(edges, EN_LOW[1] * ns, RESTART_STOP_NS * ns) / ns
    return results


# runs

def restart_run(header, netlist, vdd, folder):
    en = [(EN_LOW[0], 0), (EN_LOW[1], 1)]
    kick = [(KICK_ONLY[0], 1), (KICK_ONLY[1], 0), (EN_LOW[0], 1), (KICK_RELEASE_NS, 0)]
    columns, cpu = rt.simulate(header, netlist, vdd, folder, "restart", RESTART_STOP_NS, en=en, kick=kick,
                               initial=rt.levels(rt.LATCHED, vdd), loads=False)
    return rf.phase_edges(columns, vdd), cpu


def check_cells(netlist):
    text = Path(netlist).read_text()
    for cell in CELLS:
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I):
            raise BenchError(f"cell {cell} is missing from {netlist}")


def environment():
    values = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
        values[key] = os.environ[key]
    return Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"]), Path(values["SIGNOFF_DIR"]), \
        float(values["SIGNOFF_VDD"])


def bench(header, netlist, folder, vdd):
    result = rt.characterise(header, netlist, vdd, folder)
    table = rf.read_table(rt.write_table(folder / "ring_table.csv", result["table"]))
    snapshot = result["reference"]["snapshot"]
    rt.write_snapshot(folder / "ring_snapshot.txt", snapshot, rt.MID_BAND, rt.MID_CODE)
    edges, restart_cpu = restart_run(header, netlist, vdd, folder)

    figures = band_figures(result["currents"], table)
    figures.update(reference_figures(result["reference"]))
    figures.update(step_figures(result["step"]))
    figures.update(restart_figures(edges))
    spent = dict(result["cpu_s"], restart=restart_cpu)
    figures.update({f"cpu_{name}_s": value for name, value in spent.items()})
    return figures


def spacing_bench(header, netlist, folder, vdd):
    reference = rt.reference(header, netlist, vdd, folder)
    return {
        "spacing_error_ps": rf.spacing_error(reference["spacings_s"]) * 1e12,
        "f_mhz": reference["f_hz"] / 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spacing", action="store_true", help="only the phase spacing with the real loads")
    options = parser.parse_args()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        header, netlist, folder, vdd = environment()
        check_cells(netlist)
        if options.spacing:
            figures = spacing_bench(header, netlist, folder, vdd)
        else:
            figures = bench(header, netlist, folder, vdd)
    except (BenchError, rf.FigureError, spice_run.SpiceError) as error:
        fail(str(error))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
