"""Ring and idac with their real loads: start-up, bands and codes in one transient."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring_figures as rf  # noqa: E402

BANDS = 16
CODES = (0, 342, 512, 682, 1023)
MID_BAND = 8
MID_CODE = 512
START_NS = 50.0
KICK_RELEASE_NS = 30.0
RESET_RELEASE_NS = 32.0
MID_WINDOW_NS = (38.0, 50.0)
SETTLE_NS = 3.0
MEASURE_NS = 4.0
EDGE_NS = 0.05
STEP = "25p"
PHASE_WIRE = "20f"
COVER_MHZ = (450.0, 550.0)
POWER_AT_MHZ = 500.0

ERROR_LINE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit",
    re.M,
)


def fail(message):
    print(f"ring_bench: {message}", file=sys.stderr)
    sys.exit(1)


def schedule():
    """(band, code, segment start, segment end) after the mid-band start-up.

    Bands go up and codes snake, so the current never jumps between bands.
    """
    segments = []
    time = START_NS
    for band in range(BANDS):
        codes = CODES if band % 2 == 0 else CODES[::-1]
        for code in codes:
            segments.append((band, code, time, time + SETTLE_NS + MEASURE_NS))
            time += SETTLE_NS + MEASURE_NS
    return segments


def bit_waves(segments, bits, value_of, start_value):
    """PWL points per bit, with an edge of EDGE_NS at every segment start."""
    waves = []
    for bit in range(bits):
        level = (start_value >> bit) & 1
        points = [(0.0, level)]
        for segment in segments:
            new = (value_of(segment) >> bit) & 1
            if new != level:
                points.append((segment[2], level))
                points.append((segment[2] + EDGE_NS, new))
                level = new
        waves.append(points)
    return waves


def pwl(name, node, points, vdd):
    body = " ".join(f"{t:.3f}n {level * vdd:.4g}" for t, level in points)
    return f"v{name} {node} 0 pwl {body}"


def deck(header, netlist, vdd, segments, data_path):
    stop = segments[-1][3]
    lines = [
        "ring bench: ring and idac with slicers and demux from a supply ramp",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, ramped",
        f"vring vdd_ring 0 pwl 0 0 1n {vdd}",
        f"vdac vdd_idac 0 pwl 0 0 1n {vdd}",
        f"vload vdd 0 pwl 0 0 1n {vdd}",
        "",
        "* control from the logic through kit cells",
        pwl("kick", "kick_in", [(0, 0), (1, 1), (KICK_RELEASE_NS, 1), (KICK_RELEASE_NS + EDGE_NS, 0)], vdd),
        "xbkick kick kick_in vdd 0 sg13g2_buf_1",
        pwl("rstn", "rstn_in", [(0, 0), (RESET_RELEASE_NS, 0), (RESET_RELEASE_NS + EDGE_NS, 1)], vdd),
        "xbrstn rstn rstn_in vdd 0 sg13g2_buf_1",
    ]
    for bit, points in enumerate(bit_waves(segments, 4, lambda s: s[0], MID_BAND)):
        lines.append(pwl(f"b{bit}", f"b{bit}_in", points, vdd))
        lines.append(f"xbb{bit} b{bit} b{bit}_in vdd 0 sg13g2_buf_1")
    for bit, points in enumerate(bit_waves(segments, 10, lambda s: s[1], MID_CODE)):
        lines.append(pwl(f"c{bit}", f"c{bit}_in", points, vdd))
        lines.append(f"xbc{bit} c{bit} c{bit}_in vdd 0 sg13g2_buf_1")
    lines += [
        "xbtrimhi trim_hi vdd vdd 0 sg13g2_buf_1",
        "xbtrimlo trim_lo 0 vdd 0 sg13g2_buf_1",
        "",
        "* clocking under test, the probe is a 0 V source for the dac current",
        "xbias ictle iref vdd 0 bias",
        "xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 iout iref vdd_idac 0 idac",
        "vprobe iout iin 0",
        "xring iin kick b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring 0 ring",
        "",
        "* ctle bias input stands in as its nmos diode",
        "xctlediode ictle ictle 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "",
        "* slicer inputs at the ctle common mode, 40 mV apart, through 200 ohm",
        "vinhi in_hi_src 0 0.82",
        "vinlo in_lo_src 0 0.78",
        "xrinhi in_hi_src in_hi 0 rppd w=1u l=0.6u",
        "xrinlo in_lo_src in_lo 0 rppd w=1u l=0.6u",
        "",
        "* slicers, data on even phases and edges on odd ones",
    ]
    outputs = ["d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3"]
    for phase, output in enumerate(outputs):
        inp, inn = ("in_hi", "in_lo") if phase // 2 % 2 == 0 else ("in_lo", "in_hi")
        lines.append(
            f"xs{phase} {inp} {inn} ph{phase} {output} {output}b trim_lo trim_lo trim_lo trim_lo trim_lo trim_hi vdd 0 slicer"
        )
    lines += [
        "xdemux d0 d1 d2 d3 e0 e1 e2 e3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rstn",
        "+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 clk250 clk125 vdd 0 demux",
        "",
        "* wire loads, estimated as in the lane",
        "cw_iout iout 0 10f",
        "cw_iref iref 0 30f",
        "cw_ictle ictle 0 15f",
    ]
    for phase in range(8):
        lines.append(f"cw_ph{phase} ph{phase} 0 {PHASE_WIRE}")
    for output in outputs:
        lines.append(f"cw_{output} {output} 0 15f")
    lines += [
        "",
        f".tran {STEP} {stop:.3f}n",
        ".control",
        "save ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 i(vring) i(vdac) i(vprobe)",
        "run",
        f"wrdata {data_path} ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 i(vring) i(vdac) i(vprobe)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


COLUMNS = [f"ph{k}" for k in range(8)] + ["i_ring", "i_idac", "i_dac_out"]


def figures(columns, vdd, segments):
    ns = 1e-9
    time = columns["time"]
    edges = rf.phase_edges(columns, vdd)
    supply = -(columns["i_ring"] + columns["i_idac"]) * vdd
    results = {}

    start, stop = MID_WINDOW_NS[0] * ns, MID_WINDOW_NS[1] * ns
    results["f_mid_mhz"] = rf.frequency(edges, start, stop) / 1e6
    spacings = rf.phase_spacings(edges, start, stop) * 1e12
    results["spacing_spread_ps"] = float(spacings.max() - spacings.min())
    duties = rf.duty_cycles(columns, vdd, start, stop)
    results["duty_min_pct"] = min(duties)
    results["duty_max_pct"] = max(duties)
    worst = 0.0
    for phase in range(8):
        worst = max(worst, *rf.transition_times(time, columns[f"ph{phase}"], vdd, start, stop))
    results["edge_max_ps"] = worst * 1e12

    table = {}
    for band, code, begin, end in segments:
        measure_start = (begin + SETTLE_NS) * ns
        measure_stop = end * ns
        table[band, code] = (
            rf.frequency(edges, measure_start, measure_stop) / 1e6,
            rf.mean_over(time, columns["i_dac_out"], measure_start, measure_stop),
            rf.mean_over(time, supply, measure_start, measure_stop),
        )
    for band, code in table:
        if table[band, code][1] <= 0:
            fail(f"dac current is not positive in band {band} at code {code}")

    results["coverage_pct"] = rf.coverage(
        [(table[b, CODES[0]][0], table[b, CODES[-1]][0]) for b in range(BANDS)], *COVER_MHZ
    )
    results["f_max_mhz"] = max(value[0] for value in table.values())
    results["f_min_mhz"] = min(value[0] for value in table.values())
    mids = [table[b, MID_CODE][0] for b in range(BANDS)]
    steps = rf.neighbour_steps(mids)
    results["band_step_max_pct"] = max(steps)
    results["band_step_min_pct"] = min(steps)
    slopes = []
    for band in range(BANDS):
        low, high = table[band, CODES[1]], table[band, CODES[3]]
        slope = rf.log_slope(low[0], high[0], low[1], high[1])
        slopes.append(slope)
        results[f"slope_band_{band}"] = slope
    results["slope_min"] = min(slopes)
    results["slope_max"] = max(slopes)
    spans = [100.0 * (table[b, CODES[-1]][1] / table[b, MID_CODE][1] - 1.0) for b in range(BANDS)]
    results["dac_span_high_pct"] = float(np.mean(spans))
    spans = [100.0 * (1.0 - table[b, CODES[0]][1] / table[b, MID_CODE][1]) for b in range(BANDS)]
    results["dac_span_low_pct"] = float(np.mean(spans))
    results["i_mid_ua"] = table[MID_BAND, MID_CODE][1] * 1e6
    for band in range(BANDS):
        results[f"band_{band}_low_mhz"] = table[band, CODES[0]][0]
        results[f"band_{band}_mid_mhz"] = table[band, MID_CODE][0]
        results[f"band_{band}_high_mhz"] = table[band, CODES[-1]][0]

    results["power_mw"] = power_at(
        [(table[b, MID_CODE][0], table[b, MID_CODE][2]) for b in range(BANDS)], POWER_AT_MHZ
    ) * 1e3
    return results


def power_at(points, target):
    """Power at the target frequency, interpolated between the two nearest bands around it."""
    points = sorted(points)
    for (f_low, p_low), (f_high, p_high) in zip(points[:-1], points[1:]):
        if f_low <= target <= f_high:
            return p_low + (p_high - p_low) * (target - f_low) / (f_high - f_low)
    fail(f"no two bands at mid code bracket {target} MHz")


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            fail(f"{key} is not set")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = netlist.read_text()
    for cell in ("ring", "idac", "bias", "slicer", "demux"):
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I):
            fail(f"cell {cell} is missing from {netlist}")

    segments = schedule()
    data = folder / "ring_bench.txt"
    if data.exists():
        data.unlink()
    deck_path = folder / "ring_bench.sp"
    deck_path.write_text(deck(header, netlist, vdd, segments, data))
    log_path = folder / "ring_bench.log"
    with open(log_path, "w") as log:
        run = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace")
    if run.returncode != 0:
        fail(f"ngspice exited with {run.returncode}, see {log_path}")
    match = ERROR_LINE.search(log_text)
    if match:
        fail(f"ngspice reported '{match.group(0).strip()}', see {log_path}")

    try:
        columns = rf.read_wrdata(data, COLUMNS)
        if columns["time"][-1] < segments[-1][3] * 1e-9 * 0.999:
            fail(f"transient stopped at {columns['time'][-1] * 1e9:.1f} ns")
        results = figures(columns, vdd, segments)
    except rf.FigureError as error:
        fail(str(error))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
