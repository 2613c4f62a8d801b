"""Ring frequency table f(band, code) from the idac's DC currents and short ring runs."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring_figures as rf  # noqa: E402
import idac_figures  # noqa: E402
import spice_run  # noqa: E402

BANDS = 16
CODES = 1024
MID_BAND = 8
MID_CODE = 512

# the lane's own step and tolerances, so that the table and the lane share the same trtol bias
TRAN_STEP = "25p"
CONTROL = ["set num_threads=1", "set xtrtol=7"]
OPTIONS = ".option klu"

PHASE_WIRE = "20f"
EDGE_NS = 0.05
RING = "xring"
CORE_NODES = [f"{half}{k}" for k in range(4) for half in "pn"]
SNAPSHOT_NODES = CORE_NODES + [
    f"{prefix}_{half}{k}" for prefix in ("top", "bot", "ltop", "lbot") for k in range(4) for half in "pn"
] + [f"{prefix}{k}" for prefix in ("pa", "pb") for k in range(8)]

# ring node levels as fractions of vdd: running with stage 0 in mid-transition, and latched
RUNNING = {"p0": 0.0, "n0": 1.0, "p1": 1.0, "n1": 0.0, "p2": 0.0, "n2": 1.0, "p3": 1.0, "n3": 0.0}
LATCHED = {"p0": 1.0, "n0": 1.0, "p1": 0.0, "n1": 0.0, "p2": 1.0, "n2": 1.0, "p3": 0.0, "n3": 0.0}

# runs behind the table
TABLE_CODES = (0, MID_CODE, CODES - 1)
START_NS = 5.0
REFERENCE_NS = 5.0
SPACING_WINDOW_NS = 3.5

# every band at mid-scale, in Gray order so that each switch moves one band bit
GRAY_BANDS = [band ^ (band >> 1) for band in range(BANDS)]
# three bands at the end codes, the others follow from them
END_BANDS = [0, 8, 15]
LEAD_NS = 5.0
SETTLE_NS = 2.0
END_SETTLE_NS = 3.0
# nominal ratio between neighbouring bands and slope against current, only for segment lengths
BAND_RATIO = 1.027
SLOPE_GUESS = 0.9
PERIODS = 1.15

# code step at the end of the mid-scale sweep, whose last band is the middle one
STEP_CODE = MID_CODE + 64
STEP_AFTER_NS = (10.0, 14.0)
PROBES_NS = (4.0, 8.0)

# control waves

def level_wave(changes, start):
    """PWL points (ns, level) of a 0/1 line that starts at start and flips at each (time, level)."""
    points = [(0.0, start)]
    level = start
    for time, new in sorted(changes):
        if new != level:
            points.append((time, level))
            points.append((time + EDGE_NS, new))
            level = new
    return points


def bit_changes(schedule, bit):
    """(time, level) of one bit of a value schedule [(time ns, value), ...]."""
    return [(time, (value >> bit) & 1) for time, value in schedule[1:]]


def pwl_source(name, node, points, vdd):
    if len(points) == 1:
        return f"v{name} {node} 0 {points[0][1] * vdd:.4g}"
    body = " ".join(f"{time:.4f}n {level * vdd:.4g}" for time, level in points)
    return f"v{name} {node} 0 pwl {body}"


# deck

def deck(header, netlist, vdd, stop_ns, data_path, band=MID_BAND, code=MID_CODE, en=(), kick=(),
         initial=None, saves=(), loads=True):
    """A transient deck of ring, idac and bias with eight slicers and the demux as loads.

    band and code are a value or a schedule [(0, value), (time ns, value), ...]; en and kick are
    lists of (time ns, level) after their start levels (en 1, kick 0). initial maps ring node
    names to volts for .ic, so the run starts with the bias at its operating point.
    """
    bands = band if isinstance(band, list) else [(0.0, band)]
    codes = code if isinstance(code, list) else [(0.0, code)]
    lines = [
        "ring run: ring and idac with slicers and demux as loads",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies",
        f"vring vdd_ring 0 {vdd}",
        f"vdac vdd_idac 0 {vdd}",
        f"vload vdd 0 {vdd}",
        "",
        "* control from the logic through kit cells",
        pwl_source("en", "en_in", level_wave(en, 1), vdd),
        "xben en en_in vdd 0 sg13g2_buf_1",
        pwl_source("kick", "kick_in", level_wave(kick, 0), vdd),
        "xbkick kick kick_in vdd 0 sg13g2_buf_1",
        "vrstn rstn_in 0 0",
        "xbrstn rstn rstn_in vdd 0 sg13g2_buf_1",
    ]
    for bit in range(4):
        points = level_wave(bit_changes(bands, bit), (bands[0][1] >> bit) & 1)
        lines.append(pwl_source(f"b{bit}", f"b{bit}_in", points, vdd))
        lines.append(f"xbb{bit} b{bit} b{bit}_in vdd 0 sg13g2_buf_1")
    for bit in range(10):
        points = level_wave(bit_changes(codes, bit), (codes[0][1] >> bit) & 1)
        lines.append(pwl_source(f"c{bit}", f"c{bit}_in", points, vdd))
        lines.append(f"xbc{bit} c{bit} c{bit}_in vdd 0 sg13g2_buf_1")
    lines += [
        "xbtrimhi trim_hi vdd vdd 0 sg13g2_buf_1",
        "xbtrimlo trim_lo 0 vdd 0 sg13g2_buf_1",
        "",
        "* clocking under test, the probe is a 0 V source for the dac current",
        "xbias ictle iref vdd 0 bias",
        "xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 iout iref vdd_idac 0 idac",
        "vprobe iout iin 0",
        f"{RING} iin en kick b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring 0 ring",
        "",
        "* ctle bias input stands in as its nmos diode",
        "xctlediode ictle ictle 0 0 sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u",
        "",
    ]
    outputs = ["d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3"] if loads else []
    if loads:
        lines += [
            "* slicer inputs at the ctle common mode, 40 mV apart, through 200 ohm",
            "vinhi in_hi_src 0 0.82",
            "vinlo in_lo_src 0 0.78",
            "xrinhi in_hi_src in_hi 0 rppd w=1u l=0.6u",
            "xrinlo in_lo_src in_lo 0 rppd w=1u l=0.6u",
            "",
            "* slicers, data on even phases and edges on odd ones",
        ]
    for phase, output in enumerate(outputs):
        inp, inn = ("in_hi", "in_lo") if phase // 2 % 2 == 0 else ("in_lo", "in_hi")
        lines.append(
            f"xs{phase} {inp} {inn} ph{phase} {output} {output}b "
            "trim_lo trim_lo trim_lo trim_lo trim_lo trim_hi vdd 0 slicer"
        )
    lines += [] if not loads else [
        "xdemux d0 d1 d2 d3 e0 e1 e2 e3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rstn",
        "+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 clk250 clk125 vdd 0 demux",
        "",
        "* wire loads, estimated as in the lane",
        "cw_iout iout 0 10f",
        "cw_iref iref 0 30f",
        "cw_ictle ictle 0 15f",
    ]
    lines += [f"cw_ph{phase} ph{phase} 0 {PHASE_WIRE}" for phase in range(8)]
    lines += [f"cw_{output} {output} 0 15f" for output in outputs]
    if initial:
        lines += ["", ".ic " + " ".join(f"v({RING}.{node})={volts:.6g}" for node, volts in initial.items())]
    vectors = [f"ph{k}" for k in range(8)] + ["i(vprobe)"] + [f"v({RING}.{node})" for node in saves]
    lines += [
        "",
        OPTIONS,
        f".tran {TRAN_STEP} {stop_ns:.3f}n",
        ".control",
        *CONTROL,
        "save " + " ".join(vectors) + " i(vring) i(vdac)",
        "run",
        f"wrdata {data_path} " + " ".join(vectors) + " i(vring) i(vdac)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def column_names(saves=()):
    return [f"ph{k}" for k in range(8)] + ["i_dac_out"] + list(saves) + ["i_ring", "i_idac"]


# run

def simulate(header, netlist, vdd, folder, name, stop_ns, saves=(), minutes=10, **settings):
    """Write, run and read one deck; returns (columns, cpu seconds)."""
    folder = Path(folder)
    data = f"{name}.txt"
    stop_ns = round(stop_ns, 3)
    text = deck(header, netlist, vdd, stop_ns, data, saves=saves, **settings)
    result = spice_run.run(folder, name, text, expect=[data], tstop=stop_ns * 1e-9, minutes=minutes)
    columns = rf.read_wrdata(folder / data, column_names(saves))
    return columns, result.cpu_s


def levels(fractions, vdd):
    return {node: value * vdd for node, value in fractions.items()}


# reference run with the real loads

def reference(header, netlist, vdd, folder, band=MID_BAND, code=MID_CODE, loads=True, name="reference"):
    """Frequency, phase spacings and a snapshot at one band and code, with every load.

    A short run without the loads starts the ring from RUNNING and gives the start state of the
    loaded run, whose first 1.5 ns are left out because the loads start from their operating
    point. The snapshot holds the ring's inner nodes at the last rising edge of ph0, when ph0
    crosses vdd/2.
    """
    columns, cpu = simulate(header, netlist, vdd, folder, f"{name}_start", START_NS, saves=SNAPSHOT_NODES,
                            band=band, code=code, initial=levels(RUNNING, vdd), loads=False)
    start_state = last_edge_state(columns, vdd, START_NS - SPACING_WINDOW_NS, START_NS, name)
    columns, loaded_cpu = simulate(header, netlist, vdd, folder, name, REFERENCE_NS, saves=SNAPSHOT_NODES,
                                   band=band, code=code, initial=start_state, loads=loads)
    start, stop = (REFERENCE_NS - SPACING_WINDOW_NS) * 1e-9, REFERENCE_NS * 1e-9
    edges = rf.phase_edges(columns, vdd)
    return {
        "f_hz": rf.frequency(edges, start, stop),
        "spacings_s": rf.phase_spacings(edges, start, stop),
        "snapshot": last_edge_state(columns, vdd, REFERENCE_NS - SPACING_WINDOW_NS, REFERENCE_NS, name),
        "power_w": -vdd * (rf.mean_over(columns["time"], columns["i_ring"], start, stop)
                           + rf.mean_over(columns["time"], columns["i_idac"], start, stop)),
        "cpu_s": cpu + loaded_cpu,
    }


def last_edge_state(columns, vdd, start_ns, stop_ns, name):
    """The ring's inner nodes at the last rising edge of ph0 in a window."""
    edges = rf.window(rf.phase_edges(columns, vdd), start_ns * 1e-9, stop_ns * 1e-9)[0]
    if len(edges) < 1:
        raise rf.FigureError(f"{name}: ph0 does not rise between {start_ns} and {stop_ns} ns")
    return rf.value_at_edge(columns["time"], {node: columns[node] for node in SNAPSHOT_NODES}, edges[-1])


def write_snapshot(path, snapshot, band, code, corner=""):
    lines = [f"band = {band}", f"code = {code}"] + ([f"corner = {corner}"] if corner else [])
    lines += [f"{node} = {volts:.6f}" for node, volts in snapshot.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def snapshot(header, netlist, vdd, folder, band=MID_BAND, code=MID_CODE):
    """ring_snapshot.txt in folder: the ring's inner nodes at a rising edge of ph0, at one band and code."""
    result = reference(header, netlist, vdd, folder, band, code, loads=False, name=f"snapshot_{band}_{code}")
    return write_snapshot(Path(folder) / "ring_snapshot.txt", result["snapshot"], band, code)


# band sweeps without the loads

def segments(bands, code, period, lead, settle, currents):
    """(band, start ns, stop ns) of each band of a sweep, long enough for the settling and one period.

    period is the measured period at the middle band and code, scaled for the guess of each band.
    """
    scale = (currents[MID_CODE] / currents[code]) ** SLOPE_GUESS
    result = []
    time = lead
    for band in bands:
        length = settle + PERIODS * period * scale * BAND_RATIO ** (MID_BAND - band) + EDGE_NS
        result.append((band, time, time + length))
        time += length
    return result


def band_sweep(header, netlist, vdd, folder, code, bands, initial, segment_list, step_to=None):
    """Frequency of each band at one code from one run that switches the band every segment.

    With step_to, the code steps there at the end of the last segment and the run goes on for the
    settled window, so the last band's segment is the window before the step.
    """
    schedule = [(0.0, bands[0])] + [(start, band) for band, start, _ in segment_list[1:]]
    end = segment_list[-1][2]
    codes = code if step_to is None else [(0.0, code), (end, step_to)]
    stop = end if step_to is None else end + STEP_AFTER_NS[1]
    columns, cpu = simulate(header, netlist, vdd, folder, f"sweep_{code}", stop,
                            band=schedule, code=codes, initial=initial, loads=False)
    edges = rf.phase_edges(columns, vdd)
    settle = SETTLE_NS if code == MID_CODE else END_SETTLE_NS
    frequencies = {band: rf.frequency(edges, (start + settle) * 1e-9, (stop_band - EDGE_NS) * 1e-9)
                   for band, start, stop_band in segment_list}
    step = None
    if step_to is not None:
        ns = 1e-9
        last = segment_list[-1]
        step = rf.step_response(edges, end * ns, ((last[1] + settle) * ns, (end - EDGE_NS) * ns),
                                ((end + STEP_AFTER_NS[0]) * ns, stop * ns), probes=[p * ns for p in PROBES_NS])
    return frequencies, step, cpu


def characterise(header, netlist, vdd, folder):
    """Everything behind the table: idac currents, the loaded reference run, the band sweeps and a code step."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    currents = np.array(idac_figures.sweep_currents(header, netlist, vdd, folder))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = {"idac": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime}
    ref = reference(header, netlist, vdd, folder)
    spent["reference"] = ref["cpu_s"]
    period = 1e9 / ref["f_hz"]

    start_state = ref["snapshot"]
    middle = segments(GRAY_BANDS, MID_CODE, period, LEAD_NS, SETTLE_NS, currents)
    mids, step, spent[f"sweep_{MID_CODE}"] = band_sweep(header, netlist, vdd, folder, MID_CODE, GRAY_BANDS,
                                                        start_state, middle, step_to=STEP_CODE)
    ends = {}
    for code, bands in ((0, END_BANDS), (CODES - 1, END_BANDS[::-1])):
        segment_list = segments(bands, code, period, LEAD_NS, END_SETTLE_NS, currents)
        ends[code], _, spent[f"sweep_{code}"] = band_sweep(header, netlist, vdd, folder, code, bands,
                                                           start_state, segment_list)
    mid_row = np.array([mids[band] for band in range(BANDS)])
    measured = np.column_stack([
        rf.across_bands(mid_row, END_BANDS, [ends[0][band] for band in END_BANDS]),
        mid_row,
        rf.across_bands(mid_row, END_BANDS, [ends[CODES - 1][band] for band in END_BANDS]),
    ])
    table = rf.table_from_codes(currents, TABLE_CODES, measured)
    step["slope"] = rf.log_slope(step["f_before"], step["f_after"], currents[MID_CODE], currents[STEP_CODE])
    return {"currents": currents, "reference": ref, "measured": measured, "table": table, "cpu_s": spent,
            "ends": ends, "step": step}


def write_table(path, table):
    with open(path, "w") as handle:
        handle.write("band,code,f_hz\n")
        for band in range(table.shape[0]):
            for code in range(table.shape[1]):
                handle.write(f"{band},{code},{table[band, code]:.9e}\n")
    return Path(path)


def build_table(header, netlist, vdd, folder):
    """ring_table.csv in folder, f(band, code) at the corner of header; returns its path.

    The same runs also give ring_snapshot.txt at band 8 and code 512 and ring_settle.txt, the
    time constant of the frequency after a code step (ring_settle_s = seconds), beside it.
    """
    result = characterise(header, netlist, vdd, folder)
    write_snapshot(Path(folder) / "ring_snapshot.txt", result["reference"]["snapshot"], MID_BAND, MID_CODE)
    (Path(folder) / "ring_settle.txt").write_text(f"ring_settle_s = {result['step']['tau_s']:.6e}\n")
    return write_table(Path(folder) / "ring_table.csv", result["table"])


def ring_settle_s(header, netlist, vdd, folder):
    """Time constant of the ring frequency after a code step at the middle band, from its 10% and 90% times.

    It takes the runs of the whole table; build_table writes the same figure to ring_settle.txt.
    """
    return characterise(header, netlist, vdd, folder)["step"]["tau_s"]
