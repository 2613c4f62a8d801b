"""Ring frequency table f(band, code) from the idac's DC currents and short ring runs."""

import math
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
# a conductance to ground on every node for a loaded run that finds no operating point without it: the lane's
# circuit at ss, bcs passives, 1.14 V and -40 C found none by any of ngspice's methods from any state of the
# ring tried, and finds one with this; at ff, wcs passives, -40 C it moved a loaded anchor by +24 ppm
# (1e12 ohm moved it by +315 ppm, 1e14 by +2 ppm and did not help)
SHUNT_OHM = 1e13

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
BAND_RATIO = 1.035
SLOPE_GUESS = 0.9
PERIODS = 1.25

# anchors: the lane's ring at 2 GBd and +300 ppm, four data samples a period
ANCHOR_HZ = 2e9 * (1 + 300e-6) / 4
# the sequencer counts clk250 against the 125 MHz reference, so its range search aims at 500 MHz
# whatever the far end's offset
SEARCH_HZ = 500e6
# a start from the running pattern settles to within about 30 ppm after 7 ns on an ideal idac. The
# idac and the loads settle for longer (still 154 ppm high at 12 to 16 ns at typ), so the lane's
# circuit starts from the state of the unloaded run at its band instead, which reads within 20 ppm of
# the settled frequency from 6 ns on
ANCHOR_NS = 11.0
ANCHOR_FROM_NS = 7.0
LOADED_NS = 12.0
LOADED_FROM_NS = 6.0

# the model bench's shorter sweeps, whose errors the anchors take out near the lock; a band switch
# dips the frequency for several ns while the ring's bias recovers, 1.7% at slow after 1.2 ns
LEAN_LEAD_NS = 3.0
LEAN_SETTLE_NS = 4.5

# data at the pads, common mode and swing a side of the bench transmitter; the toggle moves by
# 0.618 of its cycle every ring period, so even a short window sees every input state at the slicers
PAD_COMMON_MODE = 0.8
PAD_SWING = 0.4
DATA_TOGGLE_HZ = 0.809e9

# code step from mid-scale at band 8, on the idac and at the end of a sweep whose last band is the middle one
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


def ideal_source(codes, currents):
    """A current source into iout that follows a code schedule [(time ns, code), ...] with the given
    current at every code, stepping over EDGE_NS."""
    values = [float(currents[code]) for _, code in codes]
    if not all(value > 0 and math.isfinite(value) for value in values):
        raise ValueError("an ideal idac current must be positive and finite")
    if len(codes) == 1:
        return f"iidac vdd_idac iout dc {values[0]:.9e}"
    points = [(0.0, values[0])]
    for (time, _), before, after in zip(codes[1:], values[:-1], values[1:]):
        points += [(time, before), (time + EDGE_NS, after)]
    return "iidac vdd_idac iout pwl " + " ".join(f"{time:.4f}n {value:.9e}" for time, value in points)


def pwl_source(name, node, points, vdd):
    if len(points) == 1:
        return f"v{name} {node} 0 {points[0][1] * vdd:.4g}"
    body = " ".join(f"{time:.4f}n {level * vdd:.4g}" for time, level in points)
    return f"v{name} {node} 0 pwl {body}"


# deck

def deck(header, netlist, vdd, stop_ns, data_path, band=MID_BAND, code=MID_CODE, en=(), kick=(),
         initial=None, saves=(), loads=True, data=False, ideal=None, range_code=idac_figures.NOMINAL_RANGE,
         shunt=False):
    """A transient deck of ring, idac and bias with eight slicers and the demux as loads.

    band and code are a value or a schedule [(0, value), (time ns, value), ...]; en and kick are
    lists of (time ns, level) after their start levels (en 1, kick 0). initial maps ring node
    names to volts for .ic, so the run starts with the bias at its operating point. With data
    (and loads), rx_term and the ctle drive the slicer inputs from data at the pads, the ctle
    takes the bias block's ictle in place of its stand-in, and the control lines and unused slicer
    outputs carry their wire loads, as in the lane. With ideal (the idac's
    DC current at every code, only without the loads), an ideal source that follows the code
    schedule with those currents takes the place of the idac, its code lines and the bias block.
    range_code is a value or a schedule of the idac's range lines. shunt puts SHUNT_OHM from every node
    to ground.
    """
    if ideal is not None and loads:
        raise ValueError("an ideal idac goes without the loads")
    bands = band if isinstance(band, list) else [(0.0, band)]
    codes = code if isinstance(code, list) else [(0.0, code)]
    ranges = range_code if isinstance(range_code, list) else [(0.0, range_code)]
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
    ]
    if loads:
        lines += ["vrstn rstn_in 0 0", "xbrstn rstn rstn_in vdd 0 sg13g2_buf_1"]
    for bit in range(4):
        points = level_wave(bit_changes(bands, bit), (bands[0][1] >> bit) & 1)
        lines.append(pwl_source(f"b{bit}", f"b{bit}_in", points, vdd))
        lines.append(f"xbb{bit} b{bit} b{bit}_in vdd 0 sg13g2_buf_1")
    if ideal is None:
        for bit in range(10):
            points = level_wave(bit_changes(codes, bit), (codes[0][1] >> bit) & 1)
            lines.append(pwl_source(f"c{bit}", f"c{bit}_in", points, vdd))
            lines.append(f"xbc{bit} c{bit} c{bit}_in vdd 0 sg13g2_buf_1")
        for bit in range(3):
            points = level_wave(bit_changes(ranges, bit), (ranges[0][1] >> bit) & 1)
            lines.append(pwl_source(f"r{bit}", f"r{bit}_in", points, vdd))
            lines.append(f"xbr{bit} r{bit} r{bit}_in vdd 0 sg13g2_buf_1")
    if loads:
        lines += ["xbtrimhi trim_hi vdd vdd 0 sg13g2_buf_1", "xbtrimlo trim_lo 0 vdd 0 sg13g2_buf_1"]
    lines += ["", "* clocking under test, the probe is a 0 V source for the dac current"]
    if ideal is None:
        lines += ["xbias ictle iref vdd 0 bias", "xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 r0 r1 r2 iout iref vdd_idac 0 idac"]
    else:
        lines.append(ideal_source(codes, ideal))
    lines += [
        "vprobe iout iin 0",
        f"{RING} iin en kick b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring 0 ring",
        "",
    ]
    outputs = ["d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3"] if loads else []
    if ideal is None and not (loads and data):
        lines += [
            "* ctle bias input stands in as its nmos diode",
            "xctlediode ictle ictle 0 0 sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u",
            "",
        ]
    if loads and data:
        toggle = f"{PAD_SWING}*tanh(5*sin({2 * math.pi * DATA_TOGGLE_HZ:.6e}*time))"
        lines += [
            "* front end from the pads, the ctle output on the slicer inputs as in the lane",
            f"btx_p tx_p 0 v={PAD_COMMON_MODE}+{toggle}",
            f"btx_n tx_n 0 v={PAD_COMMON_MODE}-{toggle}",
            "rtx_p tx_p padp 50",
            "rtx_n tx_n padn 50",
            "xterm padp padn inp inn vtt vdd 0 rx_term",
            "xctle inp inn vtt in_hi in_lo cal ictle vdd 0 ctle",
            "vcal cal_in 0 0",
            "xbcal cal cal_in vdd 0 sg13g2_buf_4",
            "cw_outp in_hi 0 30f",
            "cw_outn in_lo 0 30f",
            "cw_vtt vtt 0 10f",
            "",
            "* slicers, data on even phases and edges on odd ones",
        ]
    elif loads:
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
    if loads and data:
        controls = ["en", "kick", "rstn", "cal"] + [f"b{bit}" for bit in range(4)] + [f"c{bit}" for bit in range(10)]
        controls += [f"r{bit}" for bit in range(3)]
        lines += [f"cw_{line} {line} 0 30f" for line in controls]
        lines += [f"cw_{output}b {output}b 0 2f" for output in outputs]
    if initial:
        lines += ["", ".ic " + " ".join(f"v({RING}.{node})={volts:.6g}" for node, volts in initial.items())]
    vectors = [f"ph{k}" for k in range(8)] + ["i(vprobe)"] + [f"v({RING}.{node})" for node in saves]
    lines += [
        "",
        OPTIONS + (f" rshunt={SHUNT_OHM:g}" if shunt else ""),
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


# start run from the running pattern

def start_run(header, netlist, vdd, folder, band=MID_BAND, code=MID_CODE, name="reference_start", ideal=None,
              range_code=idac_figures.NOMINAL_RANGE):
    """Frequency and the ring's inner nodes at the last rising edge of ph0 of a short run without the
    loads, started from RUNNING (with ideal, on an ideal idac, see deck)."""
    columns, cpu = simulate(header, netlist, vdd, folder, name, START_NS, saves=SNAPSHOT_NODES,
                            band=band, code=code, initial=levels(RUNNING, vdd), loads=False, ideal=ideal,
                            range_code=range_code)
    start, stop = (START_NS - SPACING_WINDOW_NS) * 1e-9, START_NS * 1e-9
    return {"f_hz": rf.frequency(rf.phase_edges(columns, vdd), start, stop),
            "snapshot": last_edge_state(columns, vdd, START_NS - SPACING_WINDOW_NS, START_NS, name), "cpu_s": cpu}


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


def band_sweep(header, netlist, vdd, folder, code, bands, initial, segment_list, step_to=None, settle=None,
               ideal=None, range_code=idac_figures.NOMINAL_RANGE):
    """Frequency of each band at one code from one run that switches the band every segment.

    With step_to, the code steps there at the end of the last segment and the run goes on for the
    settled window, so the last band's segment is the window before the step. With ideal, an ideal
    idac stands in (see deck).
    """
    schedule = [(0.0, bands[0])] + [(start, band) for band, start, _ in segment_list[1:]]
    end = segment_list[-1][2]
    codes = code if step_to is None else [(0.0, code), (end, step_to)]
    stop = end if step_to is None else end + STEP_AFTER_NS[1]
    columns, cpu = simulate(header, netlist, vdd, folder, f"sweep_{code}", stop,
                            band=schedule, code=codes, initial=initial, loads=False, ideal=ideal,
                            range_code=range_code)
    edges = rf.phase_edges(columns, vdd)
    if settle is None:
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


# range probes

RANGES = idac_figures.RANGES
MID_RANGE = idac_figures.NOMINAL_RANGE
RANGE_CURRENTS_NAME = "range_currents"
# the probe run starts from the running pattern at range 0 and steps up one range at a time, because the
# ring settles about twice as fast after a rise of its current as after a fall
PROBE_ORDER = list(range(RANGES))
PROBE_LEAD_NS = 10.0
PROBE_SETTLE_NS = 8.0
PROBE_PERIODS = 1.25
# above the first range the ring's slope falls to 0.75 at slow and lower at the top ranges, so those
# windows are sized as if it were 0.5; the 0.9 guess kept the range 7 window under one period at slow
PROBE_SLOPE_ABOVE = 0.5
RANGES_CSV = "ring_ranges.csv"


def range_currents_deck(header, netlist, vdd, code, data_name):
    """The idac's steering core with its bias block into the ring's diode at one code, one range a sweep
    point, its gates at their rails as in the idac's DC sweep."""
    netlist_text = Path(netlist).read_text()
    idac_figures.check_core(netlist_text)
    lines = [
        "idac core and bias at every range into the ring's diode",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        f"vsupply vdd 0 {vdd}",
    ]
    lines += idac_figures.bias_lines(vdd)
    lines += idac_figures.load_lines(netlist_text)
    lines += [f"vcode code 0 {code}", "vindex index 0 0"]
    lines += idac_figures.gate_sources(vdd)
    lines += [f"brange{k} range{k} 0 v={vdd}*u(v(index)-{k}+0.5)" for k in range(1, RANGES)]
    gates = [f"gate_{port}" for port in idac_figures.core_ports()] + [f"range{k}" for k in range(1, RANGES)]
    gates.append(idac_figures.FILTER_ENGAGED)
    lines.append(f"xcore {' '.join(gates)} iout iref vdd 0 {idac_figures.CORE_NAME}")
    lines += [
        "",
        idac_figures.SWEEP_OPTIONS,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=12",
        f"dc vindex 0 {RANGES - 1} 1",
        f"wrdata {data_name} i(vmeas)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def range_currents(header, netlist, vdd, folder, code=MID_CODE):
    """The DC current in A that the idac and its bias give the ring's diode at one code, at every range,
    from the steering core as in the idac's DC sweep."""
    data = f"{RANGE_CURRENTS_NAME}.txt"
    try:
        spice_run.run(Path(folder), RANGE_CURRENTS_NAME, range_currents_deck(header, netlist, vdd, code, data),
                      expect=[data], minutes=idac_figures.CELL_MINUTES)
        currents = idac_figures.read_rows(Path(folder) / data, RANGES, 1)[:, 0]
    except (spice_run.SpiceError, idac_figures.FigureError) as error:
        raise rf.FigureError(str(error)) from None
    if not np.all(currents > 0) or not np.all(np.diff(currents) > 0):
        raise rf.FigureError(f"the idac's current does not rise with the range: {currents.tolist()}")
    return currents


def probe_segments(currents, period, first=MID_RANGE, order=PROBE_ORDER, lead=PROBE_LEAD_NS,
                   settle=PROBE_SETTLE_NS, periods=PROBE_PERIODS):
    """(range, start ns, stop ns, settled ns) of each range of the probe run, from the period measured
    at range first, scaled to each range's current with the slope guess."""
    result = []
    time = 0.0
    for index, code in enumerate(order):
        wait = lead if index == 0 else settle
        slope = SLOPE_GUESS if currents[code] <= currents[first] else PROBE_SLOPE_ABOVE
        length = wait + periods * period * (currents[first] / currents[code]) ** slope + EDGE_NS
        result.append((code, time, time + length, time + wait))
        time += length
    return result


def probe_run(header, netlist, vdd, folder, band=MID_BAND, code=MID_CODE):
    """Band and code at every range: the ring on the DC current that the idac and bias give at each
    range, in turn in one run.

    A short run at the search's first range gives the period that sizes the segments. Returns the
    frequencies, the snapshot of the ring's nodes at the end of each range's segment, the currents
    and the CPU time of each run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    currents = range_currents(header, netlist, vdd, folder, code)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = {"range_currents": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime}

    # the ideal source takes each range's current, indexed by the range in place of the code
    start = start_run(header, netlist, vdd, folder, band=band, code=MID_RANGE, ideal=currents, name="probe_start")
    spent["probe_start"] = start["cpu_s"]
    segment_list = probe_segments(currents, 1e9 / start["f_hz"])
    schedule = [(0.0, segment_list[0][0])] + [(begin, value) for value, begin, _, _ in segment_list[1:]]
    stop = segment_list[-1][2]
    columns, spent["range_probes"] = simulate(header, netlist, vdd, folder, "range_probes", stop,
                                              saves=SNAPSHOT_NODES, band=band, code=schedule,
                                              initial=levels(RUNNING, vdd), loads=False, ideal=currents)
    edges = rf.phase_edges(columns, vdd)
    probes, snapshots = {}, {}
    for value, _, end, settled in segment_list:
        window = (settled * 1e-9, (end - EDGE_NS) * 1e-9)
        if not rf.running(edges, *window, least=1):
            raise rf.FigureError(f"range {value}: the ring does not run from {settled:.2f} to {end - EDGE_NS:.2f} ns")
        probes[value] = rf.frequency(edges, *window)
        snapshots[value] = last_edge_state(columns, vdd, settled, end - EDGE_NS, f"range {value}")
    return {"probes": probes, "snapshots": snapshots, "currents": currents, "cpu_s": spent}


def range_probes(header, netlist, vdd, folder, band=MID_BAND, code=MID_CODE):
    """Frequency in Hz of the ring at band 8 and mid-scale code at every range 0 to 7, {range: f_hz}.

    The idac and its bias give their DC current at every range into the ring's diode, and one run
    feeds the ring those currents in turn (see probe_run).
    """
    return probe_run(header, netlist, vdd, folder, band, code)["probes"]


def write_ranges(path, probes, kept):
    """ring_ranges.csv: range,f_hz,kept with kept 1 on the kept range alone."""
    if sorted(probes) != list(range(RANGES)) or kept not in probes:
        raise rf.FigureError(f"need a frequency at every range 0 to {RANGES - 1} and the kept one among them")
    lines = ["range,f_hz,kept"]
    lines += [f"{code},{probes[code]:.9e},{int(code == kept)}" for code in range(RANGES)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_ranges(path):
    """({range: f_hz}, kept) from a ring_ranges.csv, every range once and exactly one kept."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise rf.FigureError(f"cannot read {path}: {error}") from None
    if not lines or lines[0].replace(" ", "") != "range,f_hz,kept":
        raise rf.FigureError(f"{path}: the header is not range,f_hz,kept")
    probes, kept = {}, []
    for line in lines[1:]:
        words = line.split(",")
        try:
            if len(words) != 3:
                raise ValueError
            code, value, flag = int(words[0]), float(words[1]), int(words[2])
        except ValueError:
            raise rf.FigureError(f"{path}: garbled row {line!r}") from None
        if code in probes or not 0 <= code < RANGES:
            raise rf.FigureError(f"{path}: range {code} is repeated or out of 0 to {RANGES - 1}")
        if not (math.isfinite(value) and value > 0) or flag not in (0, 1):
            raise rf.FigureError(f"{path}: bad frequency or kept flag in {line!r}")
        probes[code] = value
        if flag:
            kept.append(code)
    if sorted(probes) != list(range(RANGES)):
        raise rf.FigureError(f"{path}: ranges {sorted(set(range(RANGES)) - set(probes))} are missing")
    if len(kept) != 1:
        raise rf.FigureError(f"{path}: {len(kept)} rows are kept, not one")
    return probes, kept[0]


# code step on the idac

# band 8 at mid-scale steps up by 64 codes once the idac has settled from the start. The run starts
# from the ring's state in the probe run at the same current, from which the idac settles to within
# about 100 ppm in 6 ns at typ (10 ns from the running pattern). The settled window starts 14 ns after
# the step, because the idac's own buses recover over more than 10 ns, slowest at slow. Each window
# holds 2.25 periods, so every phase rises at least twice inside it.
IDAC_LEAD_NS = 6.0
IDAC_AFTER_NS = 14.0
IDAC_WINDOW_PERIODS = 2.25
# the settled window may still move by this share of the step between its halves
SETTLED_SHARE = 0.02


def cycle_count(phase, start, stop, at):
    """Cycles of one phase at time at, from a line through its rising edges between start and stop,
    counted as the index of each edge in the whole run."""
    phase = np.asarray(phase, dtype=float)
    inside = np.nonzero((phase >= start) & (phase <= stop))[0]
    if len(inside) < 2:
        raise rf.FigureError(f"a phase rises fewer than twice between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    slope, offset = np.polyfit(phase[inside] - at, inside.astype(float), 1)
    return offset, slope


def step_lag(edges, step, before, after, rising=True):
    """Settling of the frequency after a step at time step, as the time constant of the first-order
    response with the same phase lag.

    before and after are (start, stop) windows of the steady frequency either side. Each phase is
    counted along a line through its edges in either window, and the two lines are taken to the
    step: the cycles between them over the step in frequency is the time that the ring lost against
    an instant step, delay and slow tail included. rising says which way the step must move the
    frequency. Returns the lag in s, both frequencies and the 10 to 90% time constant.
    """
    if not before[0] < before[1] <= step < after[0] < after[1]:
        raise rf.FigureError("the windows must lie before and after the step, in order")
    f_before = rf.frequency(edges, *before)
    f_after = rf.frequency(edges, *after)
    if abs(f_after / f_before - 1) < 1e-3:
        raise rf.FigureError("the frequency moved by less than 0.1% at the step")
    if (f_after > f_before) != rising:
        raise rf.FigureError(f"the frequency moved from {f_before:.6e} to {f_after:.6e} Hz, against the step")
    times, values = rf.period_samples(rf.window(edges, *after))
    middle = (after[0] + after[1]) / 2
    if not (np.any(times < middle) and np.any(times >= middle)):
        raise rf.FigureError("the settled window is too short for a period in each half")
    drift = values[times >= middle].mean() - values[times < middle].mean()
    if abs(drift) > SETTLED_SHARE * abs(f_after - f_before):
        raise rf.FigureError(f"the frequency still moves by {abs(drift) / f_after * 1e6:.0f} ppm "
                             "inside the settled window")
    lags = []
    for phase in edges:
        early, _ = cycle_count(phase, *before, step)
        late, _ = cycle_count(phase, *after, step)
        lags.append((early - late) / (f_after - f_before))
    lag = float(np.mean(lags))
    if not 0 < lag < after[0] - step:
        raise rf.FigureError(f"a lag of {lag * 1e9:.3f} ns does not lie between the step and the settled window")
    response = rf.step_response(edges, step, before, after)
    return {"settle_s": lag, "f_before": f_before, "f_after": f_after, "tau_s": response["tau_s"],
            "delay_s": response["delay_s"]}


def idac_step(header, netlist, vdd, folder, range_code, period, initial, band=MID_BAND, code=MID_CODE,
              step_to=STEP_CODE):
    """A code step on the idac and its bias, the ring unloaded, judged by step_lag. period (ns) is the
    ring's period before the step, which sizes the windows, and initial the ring's state at the start
    (see deck)."""
    window = IDAC_WINDOW_PERIODS * period
    at = IDAC_LEAD_NS + window
    stop = at + IDAC_AFTER_NS + window
    columns, cpu = simulate(header, netlist, vdd, folder, "idac_step", stop, band=band,
                            code=[(0.0, code), (at, step_to)], initial=initial, loads=False, range_code=range_code)
    ns = 1e-9
    result = step_lag(rf.phase_edges(columns, vdd), at * ns, (IDAC_LEAD_NS * ns, at * ns),
                      ((at + IDAC_AFTER_NS) * ns, stop * ns), rising=step_to > code)
    return {**result, "band": band, "codes": (code, step_to), "range": range_code, "cpu_s": cpu}


# anchors with the lane's loads

def anchor_points(table, target_hz):
    """(band, code) of the bands whose mid-scale frequency lies next below and next above the target,
    each at its code nearest the target.

    The logic's band search keeps the band whose mid-scale count is nearest the target, so the loop
    locks in one of these two whichever way a close count falls.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] <= MID_CODE or not np.all(np.isfinite(table)) or not np.all(table > 0):
        raise rf.FigureError("the table must hold positive frequencies of every band up to mid-scale")
    mids = table[:, MID_CODE]
    below = [band for band in range(len(mids)) if mids[band] <= target_hz]
    above = [band for band in range(len(mids)) if mids[band] > target_hz]
    bands = []
    if below:
        bands.append(max(below, key=lambda band: mids[band]))
    if above:
        bands.append(min(above, key=lambda band: mids[band]))
    return [(band, int(np.argmin(np.abs(np.log(table[band] / target_hz))))) for band in sorted(bands)]


def anchored(table, ratios, largest=0.01):
    """The table scaled band by band by the measured over tabled frequency at the anchors.

    An anchored band takes its own ratio, a band between two anchors the ratio interpolated across
    bands, and a band outside them the nearest anchor's. A ratio further than largest from 1 means
    that the sweeps and the anchor do not measure the same ring, and fails.
    """
    if not ratios:
        raise rf.FigureError("no anchor")
    bands = sorted(ratios)
    values = np.array([ratios[band] for band in bands], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(np.abs(values - 1) > largest):
        raise rf.FigureError(f"anchor ratios {values.tolist()} lie further than {largest:.0%} from the sweeps")
    scale = np.interp(np.arange(table.shape[0]), bands, values)
    return np.asarray(table, dtype=float) * scale[:, None]


def code_curve(mids, currents, slope):
    """f(band, code) from each band's mid-scale frequency and one slope d ln f / d ln I, at every
    code's current."""
    mids = np.asarray(mids, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size <= MID_CODE or not np.all(np.isfinite(currents)) or not np.all(currents > 0):
        raise rf.FigureError("the idac currents must be positive and finite up to mid-scale and beyond")
    if not np.all(np.isfinite(mids)) or not np.all(mids > 0) or not 0 < slope < 3:
        raise rf.FigureError(f"mid-scale frequencies must be positive and the slope {slope} between 0 and 3")
    return mids[:, None] * (currents[None, :] / currents[MID_CODE]) ** slope


def anchor(header, netlist, vdd, folder, band, code, loads=True, ideal=None, range_code=idac_figures.NOMINAL_RANGE,
           initial=None):
    """Frequency at one band and code from a run of its own, measured once the start has settled, with
    the CPU time, the ring's state at its last rising edge of ph0, and whether the run needed SHUNT_OHM.

    The run starts from initial, by default as the lane's snapshot is (RUNNING and every bias at its
    operating point). With loads, the slicers, the demux and the wires are loaded as in the lane, and
    the ctle drives the slicers from data at the pads. With ideal (only without the loads), an ideal
    idac stands in (see deck). A run that finds no operating point is run once more with SHUNT_OHM on
    every node, and the CPU time is that of the second run."""
    name = f"anchor_{band}_{code}" + ("" if loads else "_bare")
    start, stop = (LOADED_FROM_NS, LOADED_NS) if loads else (ANCHOR_FROM_NS, ANCHOR_NS)
    settings = dict(saves=SNAPSHOT_NODES, band=band, code=code, initial=initial or levels(RUNNING, vdd), loads=loads,
                    data=loads, ideal=ideal, range_code=range_code)
    (columns, cpu), shunt = spice_run.unless_no_operating_point(
        lambda: simulate(header, netlist, vdd, folder, name, stop, **settings),
        lambda: simulate(header, netlist, vdd, folder, name, stop, shunt=True, **settings))
    edges = rf.phase_edges(columns, vdd)
    window = (start * 1e-9, stop * 1e-9)
    # two periods or more: every phase must rise, and frequency() needs two rises of at least one phase
    if not rf.running(edges, *window, least=1):
        raise rf.FigureError(f"{name}: the ring does not run from {start} ns on")
    return rf.frequency(edges, *window), cpu, last_edge_state(columns, vdd, start, stop, name), shunt


# largest distance between the probe at the kept range and the idac's own run before its step
PROBE_AGREEMENT = 0.005
# a bare anchor moved by this many codes or fewer is taken along the table instead of being run again
NEAR_CODES = 4


def anchor_runs(header, netlist, vdd, folder, table, target_hz, spent, ideal=None,
                range_code=idac_figures.NOMINAL_RANGE):
    """The anchors of anchor_points, each with its frequency.

    Every anchor is run without the loads (on an ideal idac with ideal). The nearer band's code is
    then found again on the table scaled to those runs, which puts it within a code of the lock, and
    that band and code is run as the lane has it (loads=True, on the idac at range_code), from the
    state of the nearer band's unloaded run. Without the loads it is run again there only when the
    code moved by more than NEAR_CODES, and otherwise taken from its first run along the table. The
    ratio of the two carries the loads and the real idac's current against its DC sweep to the other
    anchor, because the lane's circuit costs four times as much and both move neighbouring bands
    alike.
    """
    points = anchor_points(table, target_hz)
    nearest = min(points, key=lambda point: abs(math.log(table[point[0], MID_CODE] / target_hz)))[0]
    bare, states, shunts = {}, {}, {}
    for band, code in points:
        bare[band, code], spent[f"anchor_{band}_{code}_bare"], states[band], shunts[band, code] = anchor(
            header, netlist, vdd, folder, band, code, loads=False, ideal=ideal)
    scaled = anchored(table, {band: bare[band, code] / table[band, code] for band, code in points})
    code = int(np.argmin(np.abs(np.log(scaled[nearest] / target_hz))))
    first = dict(points)[nearest]
    if abs(code - first) <= NEAR_CODES:
        bare[nearest, code] = bare[nearest, first] * table[nearest, code] / table[nearest, first]
    else:
        bare[nearest, code], spent[f"anchor_{nearest}_{code}_bare"], states[nearest], shunts[nearest, code] = anchor(
            header, netlist, vdd, folder, nearest, code, loads=False, ideal=ideal)
    loaded, spent[f"anchor_{nearest}_{code}"], _, shunted = anchor(header, netlist, vdd, folder, nearest, code,
                                                                   range_code=range_code, initial=states[nearest])
    ratio = loaded / bare[nearest, code]
    points = [(nearest, code) if band == nearest else (band, other) for band, other in points]
    # a shunted run in the ratio or behind an anchor's own frequency marks every anchor
    shunted = shunted or any(shunts.values())
    return [{"band": band, "code": other, "f_hz": bare[band, other] * ratio,
             "sweep_hz": float(table[band, other]), "load_ppm": (ratio - 1) * 1e6, "shunt": shunted}
            for band, other in points]


def characterise(header, netlist, vdd, folder, anchor_hz):
    """Everything behind the model bench's table: the range probes and the range that the search keeps,
    idac currents, the band sweep, a code step on the idac and the anchors, all at the kept range.

    The mid-scale sweep runs on an ideal idac that follows the DC sweep, from the probe run's state at
    the kept range. The code step on the idac itself at band 8 (idac_step) gives the ring's settling
    and the slope that every band follows from its mid-scale frequency. The bands either side of
    anchor_hz are then run again at their code nearest it (see anchor_runs), and the table is scaled
    to them.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probe = probe_run(header, netlist, vdd, folder)
    spent = dict(probe["cpu_s"])
    kept, probed = rf.range_search(probe["probes"], SEARCH_HZ)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    currents = np.array(idac_figures.sweep_currents(header, netlist, vdd, folder, range_code=kept))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent["idac"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    middle = segments(GRAY_BANDS, MID_CODE, 1e9 / probe["probes"][kept], LEAN_LEAD_NS, LEAN_SETTLE_NS, currents)
    mids, _, spent[f"sweep_{MID_CODE}"] = band_sweep(header, netlist, vdd, folder, MID_CODE, GRAY_BANDS,
                                                     probe["snapshots"][kept], middle, settle=LEAN_SETTLE_NS,
                                                     ideal=currents, range_code=kept)
    settle = idac_step(header, netlist, vdd, folder, kept, 1e9 / probe["probes"][kept], probe["snapshots"][kept])
    spent["idac_step"] = settle["cpu_s"]
    settle["slope"] = rf.log_slope(settle["f_before"], settle["f_after"], currents[MID_CODE], currents[STEP_CODE])
    settle["probe_ppm"] = (settle["f_before"] / probe["probes"][kept] - 1) * 1e6
    if abs(settle["probe_ppm"]) > PROBE_AGREEMENT * 1e6:
        raise rf.FigureError(f"at range {kept} the idac runs the ring {settle['probe_ppm']:+.0f} ppm off its probe")
    mid_row = np.array([mids[band] for band in range(BANDS)])
    table = code_curve(mid_row, currents, settle["slope"])

    anchors = anchor_runs(header, netlist, vdd, folder, table, anchor_hz, spent, ideal=currents, range_code=kept)
    table = anchored(table, {entry["band"]: entry["f_hz"] / entry["sweep_hz"] for entry in anchors})
    return {"currents": currents, "range": kept, "probed": probed, "probes": probe["probes"],
            "snapshot": probe["snapshots"][kept], "measured": mid_row, "table": table, "cpu_s": spent,
            "settle": settle, "anchors": anchors}


def write_table(path, table):
    with open(path, "w") as handle:
        handle.write("band,code,f_hz\n")
        for band in range(table.shape[0]):
            for code in range(table.shape[1]):
                handle.write(f"{band},{code},{table[band, code]:.9e}\n")
    return Path(path)


def write_anchors(path, anchors):
    lines = ["band,code,sweep_hz,f_hz,offset_ppm,shunt"]
    lines += [f"{entry['band']},{entry['code']},{entry['sweep_hz']:.6f},{entry['f_hz']:.6f},"
              f"{(entry['f_hz'] / entry['sweep_hz'] - 1) * 1e6:.1f},{int(entry['shunt'])}" for entry in anchors]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


SETTLE_NAME = "ring_settle.txt"


def write_settle(path, settle):
    """The settling of the idac's code step: ring_settle_s, which the model takes, and what it came from."""
    lines = [f"ring_settle_s = {settle['settle_s']:.6e}",
             f"tau_10_90_s = {settle['tau_s']:.6e}",
             f"delay_10_s = {settle['delay_s']:.6e}",
             f"band = {settle['band']}",
             f"code_from = {settle['codes'][0]}",
             f"code_to = {settle['codes'][1]}",
             f"range = {settle['range']}",
             f"slope = {settle['slope']:.4f}",
             f"probe_ppm = {settle['probe_ppm']:.0f}"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def build_table(header, netlist, vdd, folder, anchor_hz=ANCHOR_HZ):
    """ring_table.csv in folder, f(band, code) at the corner of header at the range that the search
    keeps; returns its path.

    The same runs also write, beside it, ring_ranges.csv (band 8 at mid-scale at every range, and the
    range kept), ring_settle.txt (the settling of a code step on the idac, see write_settle),
    ring_anchors.txt (the anchors against the sweeps), ring_snapshot.txt (band 8 and code 512 at the
    kept range, from the probe run) and ring_cpu.txt (CPU seconds of each run).
    """
    folder = Path(folder)
    result = characterise(header, netlist, vdd, folder, anchor_hz)
    write_snapshot(folder / "ring_snapshot.txt", result["snapshot"], MID_BAND, MID_CODE)
    write_settle(folder / SETTLE_NAME, result["settle"])
    write_anchors(folder / "ring_anchors.txt", result["anchors"])
    write_ranges(folder / RANGES_CSV, result["probes"], result["range"])
    (folder / "ring_cpu.txt").write_text("".join(f"{name} = {cpu:.1f}\n" for name, cpu in result["cpu_s"].items()))
    return write_table(folder / "ring_table.csv", result["table"])


def read_settle(folder):
    """ring_settle_s in s from the ring_settle.txt that build_table wrote in folder."""
    path = Path(folder) / SETTLE_NAME
    try:
        text = path.read_text()
    except OSError as error:
        raise rf.FigureError(f"{path}: no ring_settle_s ({error})") from None
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals or not name.strip() or name.strip() in values:
            raise rf.FigureError(f"{path}: garbled line {line!r}")
        values[name.strip()] = value.strip()
    try:
        settle = float(values["ring_settle_s"])
    except (KeyError, ValueError):
        raise rf.FigureError(f"{path}: no ring_settle_s in {text.strip()!r}") from None
    if not 0 < settle < 1e-6:
        raise rf.FigureError(f"{path}: ring_settle_s = {settle} lies outside 0 to 1 us")
    return settle
