#!/usr/bin/env python3
"""The transistor lane from the model's start file."""

import argparse
import math
import os
import re
import shutil
import signal
import sys
import time as clock
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import bits as bitcheck  # noqa: E402
import energy  # noqa: E402
import eye  # noqa: E402
import logic_start  # noqa: E402
from model_inputs import crossings  # noqa: E402
import spice_run  # noqa: E402
import tx_gen  # noqa: E402

BAUD = 2.0e9
PPM = 300e-6
BITS = 300
SEED = 7
START_UP = 40e-9
# middle of the first word that the loop votes on; the logic closes its loop about 21 ns after por_n
FIRST_WORD = 17e-9
REFCLK_HZ = 125e6
STEP = "25p"
DATA_PHASES = (0, 2, 4, 6)
SLICER_OUTPUTS = {0: "d0", 1: "e0", 2: "d1", 3: "e1", 4: "d2", 5: "e2", 6: "d3", 7: "e3"}
WORD_UI = 16

# start offset from the model's phase, early at typ and fast, late at slow
START_OFFSET_UI = {"typ": -0.08, "fast": -0.08, "slow": 0.08}

# (2 * 3 + 1) kicks of 0.0094 UI, the loop's limit cycle with three updates of latency
DESIGN_DITHER_UI_PP = 0.066
HOLD_MARGIN_UI = 0.02
END_UPDATES = 8
# the first update, eleven to settle in or run away, and the eight that are judged
LEAST_UPDATES = 20

# free ring from a running pattern on its core nets, with every bias at its operating point
RUNNING_STATE = {"p0": 0.0, "n0": 1.0, "p1": 1.0, "n1": 0.0, "p2": 0.0, "n2": 1.0, "p3": 1.0, "n3": 0.0}
SNAPSHOT_STOP = 24e-9
SNAPSHOT_WINDOW = 8e-9
SNAPSHOT_EYE_FROM = 3e-9
SNAPSHOT_TX_DELAY = 0.2e-9
# its transmitter runs 2.5% fast, so that the data transitions sweep a whole UI across the clock edges
SNAPSHOT_RATE = 1.025 * BAUD


class LaneError(RuntimeError):
    pass


class LaneHoldError(LaneError):
    """The lane ran, but its loop did not hold the phase or did not start from the start file."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def say(text):
    print(text, file=sys.stderr, flush=True)


# start file

def read_start(path):
    """The start file's fields, read as the logic reads them, with the phase and frequency checked."""
    try:
        start = logic_start.read_lane_start(path)
    except (RuntimeError, ValueError) as error:
        raise LaneError(str(error)) from None
    if not -0.5 <= start["phase_ui"] <= 0.5:
        raise LaneError(f"{path}: phase_ui = {start['phase_ui']} is outside -0.5 to 0.5")
    if not 1e8 <= start["ring_f_hz"] <= 2e9:
        raise LaneError(f"{path}: ring_f_hz = {start['ring_f_hz']} is outside 100 MHz to 2 GHz")
    start["trims"] = [start[f"trim{k}"] for k in range(8)]
    return start


def read_figures(path):
    """name = value lines of a figures file, as floats where they parse."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = (part.strip() for part in line.partition("="))
        if equals and name:
            try:
                figures[name] = float(value)
            except ValueError:
                figures[name] = value
    return figures


def model_figure(figures, name):
    for key in (name, f"model.{name}", f"model_{name}"):
        if figures and key in figures:
            return float(figures[key])
    return None


# corner

class Corner:
    FIELDS = ("CORNER", "VDD", "TEMP", "DIR", "HEADER", "NETLIST")

    def __init__(self, corner_env):
        values = {}
        for field in self.FIELDS:
            for key in (f"SIGNOFF_{field}", field):
                found = corner_env.get(key) if isinstance(corner_env, dict) else getattr(corner_env, key, None)
                if found not in (None, ""):
                    values[field] = found
                    break
        missing = [field for field in self.FIELDS if field not in values]
        if missing:
            raise LaneError("corner lacks " + ", ".join(missing))
        self.name = str(values["CORNER"])
        self.vdd = float(values["VDD"])
        self.temp = float(values["TEMP"])
        self.folder = Path(values["DIR"]).resolve()
        self.header = Path(values["HEADER"]).resolve()
        self.netlist = Path(values["NETLIST"]).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise LaneError(f"{path}: no such file")
        self.cpu = 0.0


# waveforms

def wrap(value):
    """Into [-0.5, 0.5)."""
    return (numpy.asarray(value, float) + 0.5) % 1.0 - 0.5


def phase_errors(instants, centre, unit_interval):
    """Sampling instants against eye centres at centre + k UI, in UI; positive is late."""
    return wrap((numpy.asarray(instants, float) - centre) / unit_interval)


def sampling_instants(vectors, vdd, prefix="xlane."):
    """Rising edges of the data phases, in time order."""
    time = vectors["time"]
    edges = []
    for phase in DATA_PHASES:
        name = f"v({prefix}ph{phase})"
        if name not in vectors:
            raise LaneError(f"no waveform {name}")
        edges.append(crossings(time, vectors[name], vdd / 2))
    merged = numpy.sort(numpy.concatenate(edges))
    if len(merged) < 8:
        raise LaneError("the ring does not run")
    return merged


def ring_frequency(vectors, vdd, start, stop, prefix=""):
    """Mean frequency of the eight phases over a window, from their rising edges."""
    time = vectors["time"]
    periods = []
    for phase in range(8):
        edges = crossings(time, vectors[f"v({prefix}ph{phase})"], vdd / 2)
        edges = edges[(edges >= start) & (edges <= stop)]
        periods += list(numpy.diff(edges))
    if len(periods) < 8:
        raise LaneError(f"the ring does not run between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return 1 / float(numpy.mean(periods))


def aperture_delay(time, differential, clocks, outputs, vdd, start, stop, delays=None, settle=0.45e-9):
    """Delay from a clock's rising edge to the instant at which its slicer effectively samples.

    Each decision (the output settle after the edge) is compared with the sign of the CTLE output
    at the edge plus each trial delay. Decisions far from a data transition agree at every delay,
    so the answer rests on those near a transition, and the input must sweep its transitions
    across the clock edges. The delay is the middle of the run of trial delays with the most
    agreements, which must be narrow."""
    if delays is None:
        delays = numpy.arange(-150e-12, 300.5e-12, 2e-12)
    time, differential = numpy.asarray(time, float), numpy.asarray(differential, float)
    agree = numpy.zeros(len(delays))
    count = 0
    for clock, output in zip(clocks, outputs):
        edges = crossings(time, clock, vdd / 2)
        edges = edges[(edges >= start) & (edges + settle <= stop)]
        decided = numpy.interp(edges + settle, time, output) > vdd / 2
        for index, delay in enumerate(delays):
            agree[index] += numpy.sum(decided == (numpy.interp(edges + delay, time, differential) > 0))
        count += len(edges)
    if count < 64:
        raise LaneError(f"only {count} slicer decisions to find the sampling instant from")
    best = numpy.nonzero(agree >= agree.max() - 0.5)[0]
    if best[-1] - best[0] + 1 != len(best):
        raise LaneError("the slicers agree best with the input at two separate delays")
    if best[0] == 0 or best[-1] == len(delays) - 1:
        raise LaneError("the slicers agree best at the end of the delays tried")
    if delays[best[-1]] - delays[best[0]] > 40e-12:
        raise LaneError(f"the slicers agree equally well from {delays[best[0]] * 1e12:.0f} to "
                        f"{delays[best[-1]] * 1e12:.0f} ps, so the transitions do not sweep the clock edges")
    return float((delays[best[0]] + delays[best[-1]]) / 2)


def update_errors(instants, errors, update_times):
    """Mean phase error of the samples taken in each loop update (the word before each trace row).

    The errors are unwrapped in time order first, so a loop that slips a whole UI reads as having
    drifted a UI and not as being back at the eye centre, and a word across the slip is not split."""
    instants, errors = numpy.asarray(instants, float), numpy.asarray(errors, float)
    order = numpy.argsort(instants)
    unwrapped = numpy.empty_like(errors)
    unwrapped[order] = numpy.unwrap(errors[order], period=1.0)
    means = []
    for end in update_times:
        begin = end - WORD_UI / (BAUD * (1 + PPM))
        inside = (instants > begin) & (instants <= end)
        if not inside.any():
            raise LaneError(f"no data sample in the word before {end * 1e9:.2f} ns")
        means.append(float(numpy.mean(unwrapped[inside])))
    return numpy.array(means)


def hold_verdict(update_means, dither_ui_pp, count=END_UPDATES, margin=HOLD_MARGIN_UI, least=LEAST_UPDATES):
    """Mean error over the last updates and its limit; the loop holds when the first is within the second."""
    update_means = numpy.asarray(update_means, float)
    if len(update_means) < max(count, least):
        raise LaneError(f"only {len(update_means)} loop updates, fewer than {max(count, least)}")
    if not dither_ui_pp > 0:
        raise LaneError(f"dither {dither_ui_pp} UI is not positive")
    end = float(numpy.mean(update_means[-count:]))
    limit = dither_ui_pp / 2 + margin
    return end, limit, abs(end) <= limit


def eye_width_error_pct(lane_width, model_width):
    if not (lane_width > 0 and model_width > 0):
        raise LaneError(f"eye widths must be positive (lane {lane_width}, model {model_width})")
    return abs(lane_width - model_width) / lane_width * 100


# transmitter delay

def transmitter_delay(edge_at_zero, ring_f_hz, eye_centre, target_ui, handoff, unit_interval):
    """Delay of the transmitter's first UI that puts the data samplers target_ui from the eye centre
    (positive late) at the hand-off.

    edge_at_zero: a data phase's rising edge, relative to the lane's t = 0, of a ring that runs at
    ring_f_hz from t = 0. eye_centre: eye centre at the CTLE output after the launch of a bit.
    """
    step = 1 / (4 * ring_f_hz)
    count = math.floor((handoff - edge_at_zero) / step)
    instant = edge_at_zero + count * step
    # instant - (delay + eye_centre + k UI) = target_ui UI
    delay = (instant - eye_centre - target_ui * unit_interval) % unit_interval
    # the transmitter needs a ramp's time before its first edge
    return delay + unit_interval if delay < 0.2e-9 else delay


# ngspice

def run_deck(corner, folder, name, text, tstop, minutes):
    try:
        result = spice_run.run(folder, name, text, raw=f"{name}.raw", tstop=tstop, minutes=minutes)
    except spice_run.SpiceError as error:
        raise LaneError(str(error)) from None
    corner.cpu += result.cpu_s
    say(f"{name}: {tstop * 1e9:.1f} ns in {result.cpu_s:.0f} CPU s, {result.cpu_s / (tstop * 1e9):.2f} s a ns")
    vectors = result.vectors
    vectors["cpu_s"] = result.cpu_s
    return vectors


def control(tstop, saves, raw):
    # d_cosim makes ngspice cut trtol to 1 at every analysis, and only xtrtol undoes it
    return [
        ".option klu",
        f".tran {STEP} {tstop:.6g}",
        f".save {saves}",
        ".control",
        "set xtrtol=7",
        "set filetype=binary",
        "run",
        "rusage all",
        f"write {raw}",
        ".endc",
        ".end",
        "",
    ]


def subckt_ports(netlist_text, name):
    lines = netlist_text.lower().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0] == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise LaneError(f"no subcircuit {name} in the netlist")


RING_PORTS = ["iin", "en", "kick", "b0", "b1", "b2", "b3"] + [f"ph{k}" for k in range(8)] + ["vdd", "vss"]


def ring_instance(netlist_text):
    ports = subckt_ports(netlist_text, "ring")
    if ports != RING_PORTS:
        raise LaneError(f"the ring's ports are {' '.join(ports)}, not {' '.join(RING_PORTS)}")
    return "xring iout en kick b0 b1 b2 b3 " + " ".join(f"ph{k}" for k in range(8))


# stage 1: the free ring at the start band and code, with the front end

def snapshot_deck(corner, start, include_tx):
    text = corner.netlist.read_text()
    vdd = corner.vdd
    lines = [
        "* ring snapshot: ring, idac and bias at the start band and code, with slicers, demux and front end",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{ROOT / "channel" / "package_trace.sp"}"',
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* control bits through kit cells",
        "xtiehi high vdd 0 sg13g2_tiehi",
        "xtielo low vdd 0 sg13g2_tielo",
        "xd_kick kick low vdd 0 sg13g2_buf_1",
        "xd_en en high vdd 0 sg13g2_buf_1",
        "cw_en en 0 30f",
        "xd_rstn rstn low vdd 0 sg13g2_buf_4",
        "xd_cal cal low vdd 0 sg13g2_buf_4",
    ]
    for bit in range(4):
        level = "high" if start["band"] >> bit & 1 else "low"
        lines.append(f"xd_b{bit} b{bit} {level} vdd 0 sg13g2_buf_4")
    for bit in range(10):
        level = "high" if start["code"] >> bit & 1 else "low"
        lines.append(f"xd_c{bit} c{bit} {level} vdd 0 sg13g2_buf_1")
    for bit in range(3):
        level = "high" if start["range"] >> bit & 1 else "low"
        lines.append(f"xd_r{bit} r{bit} {level} vdd 0 sg13g2_buf_1")
    lines += ["xd_trim_high trim_high high vdd 0 sg13g2_buf_4", "xd_trim_low trim_low low vdd 0 sg13g2_buf_4"]
    lines += [
        "",
        "* blocks as in the lane",
        "xterm padp padn inp inn vtt vdd 0 rx_term",
        "xbias ictle iref vdd 0 bias",
        "xctle inp inn vtt outp outn cal ictle vdd 0 ctle",
        "xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 r0 r1 r2 iout iref vdd 0 idac",
        ring_instance(text) + " vdd 0 ring",
        "xdemux d0 d1 d2 d3 e0 e1 e2 e3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rstn",
        "+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 clk250 clk125 vdd 0 demux",
    ]
    outputs = ["d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3"]
    for phase, output in enumerate(outputs):
        slicer = phase // 2 + (4 if phase % 2 else 0)
        trims = " ".join("trim_high" if start["trims"][slicer] >> bit & 1 else "trim_low" for bit in range(6))
        lines.append(f"xs{slicer} outp outn ph{phase} {output} {output}b {trims} vdd 0 slicer")
    lines += ["", "* wire loads as in the lane"]
    loads = {"outp": "30f", "outn": "30f", "vtt": "10f", "ictle": "15f", "iref": "30f", "iout": "10f"}
    loads |= {f"ph{k}": "20f" for k in range(8)}
    loads |= {name: "15f" for name in outputs} | {f"{name}b": "2f" for name in outputs}
    loads |= {f"dq{k}": "15f" for k in range(8)} | {f"eq{k}": "15f" for k in range(8)}
    loads |= {"clk250": "20f", "clk125": "20f", "cal": "30f", "kick": "30f", "rstn": "30f"}
    loads |= {f"b{k}": "30f" for k in range(4)} | {f"c{k}": "30f" for k in range(10)}
    loads |= {f"r{k}": "30f" for k in range(3)}
    loads |= {"trim_high": "720f", "trim_low": "720f"}
    lines += [f"cw_{net} {net} 0 {value}" for net, value in loads.items()]
    lines += [
        "",
        "* bench transmitter and channel",
        f'.include "{include_tx}"',
        "xchannel vp_in vn_in a1p_in a1n_in a2p_in a2n_in padp padn a1p_out a1n_out a2p_out a2n_out 0 package_trace",
        "vaggressor_cm aggressor_cm 0 0.8",
        "ra1p a1p_out aggressor_cm 50",
        "ra1n a1n_out aggressor_cm 50",
        "ra2p a2p_out aggressor_cm 50",
        "ra2n a2n_out aggressor_cm 50",
        "",
        "* the ring starts running, not from its latched state",
        ".ic " + " ".join(f"v(xring.{node})={level * vdd:.4g}" for node, level in RUNNING_STATE.items()),
        "",
    ]
    return lines


# nets of the snapshot deck whose voltages start the lane, and their names in the lane
# the idac's own nets are left to the operating point: they are static at the held code, and each .ic
# node costs the operating point a scan of every circuit node at each iteration
STATE_BLOCKS = ("xring", "xbias")
STATE_PORTS = {"iout": "iout", "iref": "iref", "ictle": "ictle", "kick": "kick", "en": "ring_en"}
STATE_PORTS |= {f"ph{k}": f"ph{k}" for k in range(8)} | {f"b{k}": f"b{k}" for k in range(4)}
STATE_PORTS |= {f"c{k}": f"c{k}" for k in range(10)} | {f"r{k}": f"r{k}" for k in range(3)}


def state_nets(vectors):
    """Voltages of the ring's and the bias block's own nets and of the clocking's ports, by their name
    inside the lane.

    Nets inside a block's devices and inside the idac are left out. The control lines are included
    because the logic's bridges read zero at the operating point, so without them the idac would
    start at code 0 and the ring's bias would settle for several ns after t = 0."""
    nets = {}
    for name, value in vectors.items():
        bare = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in bare:
            continue
        block, dot, rest = bare.partition(".")
        if dot and block in STATE_BLOCKS and rest and "." not in rest:
            nets[f"{block}.{rest}"] = value
        elif not dot and bare in STATE_PORTS:
            nets[STATE_PORTS[bare]] = value
    ring = [net for net in nets if net.startswith("xring.")]
    if len(ring) < 16:
        raise LaneError(f"the snapshot holds only {len(ring)} nets of the ring")
    missing = sorted(set(STATE_PORTS.values()) - set(nets))
    if missing:
        raise LaneError(f"the snapshot lacks the nets {', '.join(missing)}")
    return nets


def ring_snapshot(corner, start, unit_interval):
    """The free ring at the start band and code: its nets at one instant, its frequency, the data
    phases' edges relative to that instant, and the eye centre at the CTLE output."""
    folder = corner.folder / "snapshot"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    sweep_interval = 1 / SNAPSHOT_RATE
    count = int(SNAPSHOT_STOP / sweep_interval) + 4
    transmission = tx_gen.generate(tx_gen.TxSettings(rate=SNAPSHOT_RATE, bits=count, seed=SEED,
                                                     delay=SNAPSHOT_TX_DELAY))
    tx_gen.write_include(transmission, folder / "tx.spice", behavioural=True)
    lines = snapshot_deck(corner, start, folder / "tx.spice")
    text = "\n".join(lines + control(SNAPSHOT_STOP, "all", "snapshot.raw"))
    vectors = run_deck(corner, folder, "snapshot", text, SNAPSHOT_STOP, minutes=30)
    time = vectors["time"]

    frequency = ring_frequency(vectors, corner.vdd, SNAPSHOT_STOP - SNAPSHOT_WINDOW, SNAPSHOT_STOP)
    nets = state_nets(vectors)
    index = int(numpy.searchsorted(time, SNAPSHOT_STOP - 0.5e-9))
    instant = float(time[index])
    edges = []
    for phase in DATA_PHASES:
        rising = crossings(time, vectors[f"v(ph{phase})"], corner.vdd / 2)
        rising = rising[rising <= instant]
        if not len(rising):
            raise LaneError(f"ph{phase} never rises in the snapshot run")
        edges.append(float(rising[-1]) - instant)
    voltages = {net: float(value[index]) for net, value in nets.items()}

    differential = vectors["v(outp)"] - vectors["v(outn)"]
    found = eye.measure(time - SNAPSHOT_TX_DELAY, differential, sweep_interval,
                        numpy.array(transmission.pairs["victim"].bits), start=SNAPSHOT_EYE_FROM - SNAPSHOT_TX_DELAY,
                        max_latency=8)
    # the centre sits half a UI past the crossings, so it is moved to the lane's UI
    centre = found["latency"] * sweep_interval + found["centre"] + (unit_interval - sweep_interval) / 2
    clocks = [vectors[f"v(ph{phase})"] for phase in range(8)]
    outputs = [vectors[f"v({SLICER_OUTPUTS[phase]})"] for phase in range(8)]
    aperture = aperture_delay(time, differential, clocks, outputs, corner.vdd, SNAPSHOT_EYE_FROM, time[-1])
    say(f"snapshot: ring {frequency / 1e6:.4f} MHz, nets at {instant * 1e9:.3f} ns, eye centre "
        f"{centre * 1e12:.1f} ps after launch, slicers sample {aperture * 1e12:.1f} ps after their clock")
    return {"frequency": frequency, "voltages": voltages, "edges": edges, "instant": instant,
            "eye_centre": centre, "aperture": aperture, "cpu_s": vectors["cpu_s"]}


# stage 2: the whole lane

def stage_logic(folder, start_file, start, image):
    """The cosim image, the converted start file and the logic's interface netlist, whose static trim
    lines share one kit buffer per level."""
    shutil.copy(image, folder / logic_start.COSIM_IMAGE.name)
    try:
        logic_start.convert(start_file, folder / logic_start.START_NAME)
        logic_start.write_io_netlist(folder / "rx_logic_io.sp", start)
    except (RuntimeError, ValueError) as error:
        raise LaneError(str(error)) from None
    (folder / logic_start.TRACE_NAME).unlink(missing_ok=True)
    return folder / "rx_logic_io.sp"


def clock_source(name, node, vdd, first_edge, period, tstop, ramp=50e-12):
    """A square wave as a B source v = pwl(time, ...), whose corners are no breakpoints, held low past the run."""
    if not 0 < ramp < period / 2 or first_edge < 0:
        raise LaneError(f"{name}: no square wave with period {period:g} s, ramp {ramp:g} s, "
                        f"first edge {first_edge:g} s")
    points = [(0.0, 0.0)]
    edge = first_edge
    while edge < tstop:
        points += [(edge, 0.0), (edge + ramp, vdd), (edge + period / 2, vdd), (edge + period / 2 + ramp, 0.0)]
        edge += period
    points.append((edge + 1e-6, 0.0))
    pairs = [f"{moment:.6g}, {level:.4g}" for moment, level in points]
    lines = [f"{name} {node} 0 v=pwl(time,"]
    for index in range(0, len(pairs), 4):
        tail = "," if index + 4 < len(pairs) else ")"
        lines.append("+ " + ", ".join(pairs[index:index + 4]) + tail)
    return lines


def lane_deck(corner, paths, start, snapshot, tstop, por_release, refclk_edge):
    period = 1 / REFCLK_HZ
    # the reference clock and por_n are B sources too, because a pulse source's corners are breakpoints
    lines = [
        f"* gauro lane at {corner.name}, started from band {start['band']} code {start['code']}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{paths["lane"]}"',
        f'.include "{ROOT / "channel" / "package_trace.sp"}"',
        f'.include "{paths["logic_io"]}"',
        "",
        "vdd vdd 0 {vdd}",
        *clock_source("brefclk", "refclk_src", corner.vdd, refclk_edge, period, tstop),
        "rrefclk refclk_src refclk 50",
        f"bpor por_src 0 v=pwl(time, 0, 0, {por_release:.4g}, {corner.vdd:.4g}, 1, {corner.vdd:.4g})",
        "rpor por_src por_n 50",
        "xlane padp padn refclk por_n vdd 0 lane",
        "",
        '.include "tx.spice"',
        "xchannel vp_in vn_in a1p_in a1n_in a2p_in a2n_in padp padn a1p_out a1n_out a2p_out a2n_out 0 package_trace",
        "vaggressor_cm aggressor_cm 0 0.8",
        "ra1p a1p_out aggressor_cm 50",
        "ra1n a1n_out aggressor_cm 50",
        "ra2p a2p_out aggressor_cm 50",
        "ra2n a2n_out aggressor_cm 50",
        "",
        "* the clocking starts as the free ring ran at the snapshot",
    ]
    lines += [f".ic v(xlane.{net})={value:.6g}" for net, value in sorted(snapshot["voltages"].items())]
    names = [f"ph{k}" for k in range(8)] + ["outp", "outn", "clk250", "clk125", "kick", "rstn", "iout"]
    names += [f"dq{k}" for k in range(8)] + [f"c{k}" for k in range(10)] + list(SLICER_OUTPUTS.values())
    saves = " ".join(f"v(xlane.{name})" for name in names)
    saves += " " + " ".join(f"i(v.xlane.vsense_{block})" for block in energy.sense_blocks(Path(paths["lane"])))
    return "\n".join(lines + control(tstop, saves, "lane.raw"))


def received_bits(vectors, vdd, after):
    """dq0..dq7 at each rising edge of clk250 after a time, in time order."""
    time, half = vectors["time"], vdd / 2
    edges = crossings(time, vectors["v(xlane.clk250)"], half)
    edges = edges[edges > after]
    if len(edges) < 3:
        raise LaneError(f"only {len(edges)} clk250 edges after {after * 1e9:.1f} ns")
    words = numpy.stack([(numpy.interp(edges - 5e-12, time, vectors[f"v(xlane.dq{k})"]) > half).astype(int)
                         for k in range(8)], axis=1)
    return edges, words.reshape(-1).tolist()


def run_lane(corner_env, start_file, model_figures=None, paths=None, offset_ui=None, bits=BITS):
    """Figures of the lane at one corner, from the model's start file. Raises LaneHoldError (with the
    figures) when the loop does not hold the phase or does not start from the start file, and
    LaneError on any other failure."""
    try:
        return lane(corner_env, start_file, model_figures, paths, offset_ui, bits)
    except LaneError:
        raise
    except (bitcheck.BitError, energy.EnergyError, eye.EyeError, RuntimeError, ValueError, KeyError, OSError) as error:
        raise LaneError(f"{type(error).__name__}: {error}") from None


def lane(corner_env, start_file, model_figures, paths, offset_ui, bits):
    started = clock.process_time()
    corner = Corner(corner_env)
    start = read_start(start_file)
    if start["corner"] != corner.name:
        raise LaneError(f"{start_file} is for the {start['corner']} corner, not {corner.name}")
    paths = dict(paths or {})
    paths.setdefault("lane", ROOT / "lane" / "lane.sp")
    if "cosim" not in paths:
        paths["cosim"] = logic_start.build_cosim()
    for key in ("lane", "cosim"):
        if not Path(paths[key]).is_file():
            raise LaneError(f"{paths[key]}: no such file")
    corner.folder.mkdir(parents=True, exist_ok=True)
    unit_interval = 1 / (BAUD * (1 + PPM))
    if offset_ui is None:
        offset_ui = START_OFFSET_UI.get(corner.name, -0.08)
    figures = {"start_band": start["band"], "start_code": start["code"], "model_phase_ui": start["phase_ui"],
               "ring_f_start_hz": start["ring_f_hz"]}

    # free ring at the start state
    say(f"lane: snapshot of the free ring at band {start['band']}, code {start['code']}, {SNAPSHOT_STOP * 1e9:.0f} ns")
    snapshot = ring_snapshot(corner, start, unit_interval)
    figures["cpu_s_snapshot"] = snapshot["cpu_s"]
    figures["ring_f_snapshot_hz"] = snapshot["frequency"]
    figures["ring_f_snapshot_error_ppm"] = (snapshot["frequency"] / start["ring_f_hz"] - 1) * 1e6
    figures["eye_centre_ps"] = snapshot["eye_centre"] * 1e12
    figures["aperture_ps"] = snapshot["aperture"] * 1e12

    # transmitter delay for the chosen start phase
    handoff = FIRST_WORD
    target = start["phase_ui"] + offset_ui
    delay = transmitter_delay(snapshot["edges"][0] + snapshot["aperture"], snapshot["frequency"],
                              snapshot["eye_centre"], target, handoff, unit_interval)
    figures["tx_delay_ps"] = delay * 1e12
    figures["start_target_ui"] = target

    # the lane
    folder = corner.folder / "lane"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    paths["logic_io"] = stage_logic(folder, start_file, start, Path(paths["cosim"]))
    tstop = START_UP + bits * unit_interval
    count = int((tstop - delay) / unit_interval) + 2
    transmission = tx_gen.generate(tx_gen.TxSettings(rate=BAUD, ppm=PPM * 1e6, bits=count, seed=SEED, delay=delay))
    tx_gen.write_include(transmission, folder / "tx.spice", behavioural=True)
    tx_gen.write_bits(transmission, folder / "tx_bits.txt")
    sent = transmission.pairs["victim"].bits
    text = lane_deck(corner, paths, start, snapshot, tstop, por_release=50e-12, refclk_edge=0.5e-9)
    before = corner.cpu
    say(f"lane: transistor lane, {tstop * 1e9:.1f} ns from the model's start state")
    vectors = run_deck(corner, folder, "lane", text, tstop, minutes=60)
    figures["cpu_s_lane"] = corner.cpu - before
    figures["cpu_s_per_ns"] = (corner.cpu - before) / (tstop * 1e9)
    try:
        trace = logic_start.read_trace(folder / logic_start.TRACE_NAME)
        differing = logic_start.compare_first_row(trace, start)
        changed = logic_start.changed_trims(trace, start)
    except RuntimeError as error:
        raise LaneError(str(error)) from None
    figures |= lane_figures(corner, vectors, sent, trace, start, delay, snapshot["aperture"], unit_interval,
                            model_figures, paths["lane"])
    # the stage's own python: transmitters, rawfiles and every measurement
    figures["cpu_s_python"] = clock.process_time() - started
    figures["cpu_s"] = corner.cpu + figures["cpu_s_python"]
    figures["cpu_s_per_bit"] = figures["cpu_s"] / figures["bits_checked"]

    if differing:
        raise LaneHoldError("the logic's first trace row differs from the start file in " + ", ".join(differing),
                            figures)
    if changed:
        raise LaneHoldError("the logic changed the trims " + ", ".join(changed) + ", which the lane holds static",
                            figures)
    if not figures["phase_held"]:
        raise LaneHoldError(f"the loop does not hold the phase: mean error {figures['phase_error_end_ui']:+.3f} UI "
                            f"over the last {END_UPDATES} updates, limit {figures['phase_limit_ui']:.3f} UI", figures)
    return figures


def lane_figures(corner, vectors, sent, trace, start, delay, aperture, unit_interval, model_figures,
                 lane_netlist):
    figures = {}
    time = vectors["time"]
    differential = vectors["v(xlane.outp)"] - vectors["v(xlane.outn)"]

    # hand-off at the logic's first word, bits from then on
    handoff = trace[0]["time_ns"] * 1e-9
    figures["handoff_ns"] = handoff * 1e9
    found = eye.measure(time - delay, differential, unit_interval, numpy.array(sent), start=handoff - delay,
                        max_latency=12)
    centre = delay + found["latency"] * unit_interval + found["centre"]
    figures["eye_width_ui"] = found["width_ui"]
    figures["eye_height_mv"] = found["height"] * 1e3

    edges, received = received_bits(vectors, corner.vdd, handoff)
    first_sent = int(round((edges[0] - centre) / unit_interval))
    guess = first_sent - 8
    shift, errors, checked = bitcheck.align(sent, received, skip=16, shifts=range(guess - 40, guess + 40), least=120)
    figures["bit_errors"] = errors
    figures["bits_checked"] = checked
    figures["bit_shift"] = shift

    # phase per loop update
    # The lane's edge decisions sit near the transitions while the loop tracks, so they fix the
    # sampling instant more closely than the snapshot. A lane whose edges never meet one keeps the
    # snapshot's.
    clocks = [vectors[f"v(xlane.ph{phase})"] for phase in range(8)]
    outputs = [vectors[f"v(xlane.{SLICER_OUTPUTS[phase]})"] for phase in range(8)]
    try:
        aperture = aperture_delay(time, differential, clocks, outputs, corner.vdd, handoff, time[-1])
        figures["aperture_lane_ps"] = aperture * 1e12
    except LaneError as error:
        say(f"lane: sampling instant from the snapshot, because {error}")
    instants = sampling_instants(vectors, corner.vdd) + aperture
    errors_ui = phase_errors(instants, centre, unit_interval)
    rows = [row for row in trace if row["time_ns"] * 1e-9 <= time[-1]]
    updates = numpy.array([row["time_ns"] * 1e-9 for row in rows])
    means = update_errors(instants, errors_ui, updates)
    dither = model_figure(model_figures, "dither_ui_pp") or DESIGN_DITHER_UI_PP
    end, limit, held = hold_verdict(means, dither)
    figures["phase_error_start_ui"] = float(means[0])
    figures["start_offset_ui"] = float(means[0]) - start["phase_ui"]
    figures["phase_error_end_ui"] = end
    figures["phase_dither_ui_pp"] = float(numpy.ptp(means[len(means) // 2:]))
    figures["dither_ui_pp"] = dither
    figures["phase_limit_ui"] = limit
    figures["phase_held"] = int(held)
    figures["loop_updates"] = len(means)

    model_width = model_figure(model_figures, "eye_width_ui")
    if model_width is not None:
        figures["model_eye_width_ui"] = model_width
        figures["eye_width_error_pct"] = eye_width_error_pct(found["width_ui"], model_width)

    # energy over the received words, every sense source of the lane
    window = (edges[2], edges[-1])
    senses = energy.sense_blocks(Path(lane_netlist))
    supplies = {block: vectors[f"i(v.xlane.vsense_{block})"] for block in senses}
    total, parts = energy.energy_per_bit(time, supplies, corner.vdd, BAUD * (1 + PPM), *window, senses=senses,
                                         bits=8 * (len(edges) - 3))
    figures["energy_pj_per_bit"] = total
    for block, value in parts.items():
        figures[f"energy_{block}_pj_per_bit"] = value
    for block in energy.pending_blocks(supplies):
        say(f"energy: {block} pending, {energy.PENDING[block]}")

    synced = [row for row in rows if row["sync"]]
    figures["checker_words"] = len(synced)
    if synced:
        figures["checker_errors"] = synced[-1]["errors"] - synced[0]["errors"]

    with open(corner.folder / "training.csv", "w") as table:
        table.write("# time_s phase_error_ui\n")
        for instant, value in zip(instants, errors_ui):
            table.write(f"{instant:.6e} {value:.5f}\n")
    shutil.copy(corner.folder / "lane" / logic_start.TRACE_NAME, corner.folder / "training_logic.txt")
    with open(corner.folder / "updates.csv", "w") as table:
        table.write("# time_s phase_error_ui vote code\n")
        for row, value in zip(rows, means):
            table.write(f"{row['time_ns'] * 1e-9:.6e} {value:.5f} {row['vote']} {row['code']}\n")
    return figures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


# progress of a run under signoff, which shows a bench's output only once it has finished

FOLLOW_EVERY_S = 60
FOLLOW_POLL_S = 2
FIGURE_LINE = re.compile(r"^\w+ = \S")
TRAN_STOP = re.compile(rf"^\.tran\s+\S+\s+({spice_run.NUMBER})([a-z]*)", re.M | re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "s": 1.0}


def process_ended(pid):
    """True once the process is gone or a zombie that its parent has not reaped yet."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return True
    return stat.rpartition(")")[2].split()[0] == "Z"


def running_deck(folder):
    """The newest deck under a bench's run folder whose ngspice log has not finished, or None."""
    decks = sorted(Path(folder).rglob("*.sp"), key=lambda path: path.stat().st_mtime, reverse=True)
    for deck in decks:
        log = deck.with_suffix(".log")
        if not log.is_file() or not spice_run.FINISHED.search(log.read_text(errors="replace")):
            return deck
    return None


def deck_stop_ns(deck):
    found = TRAN_STOP.search(Path(deck).read_text(errors="replace"))
    if not found or found[2][:1].lower() not in SCALE:
        return None
    return float(found[1]) * SCALE[found[2][:1].lower()] * 1e9


def simulated_ns(folder):
    """Time of the last row that the logic wrote into its trace while the lane runs, or None."""
    path = Path(folder) / logic_start.TRACE_NAME
    if not path.is_file():
        return None
    times = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words and not line.startswith("#"):
            try:
                times.append(float(words[0]))
            except ValueError:
                pass
    return max(times) if times else None


def progress(folder, minutes):
    """One line on where a run stands: the deck that ngspice runs and, for the lane, its simulated time."""
    head = f"progress: {minutes:.1f} min"
    if not Path(folder).is_dir():
        return f"{head}, signoff has not started the bench yet"
    deck = running_deck(folder)
    if deck is None:
        return f"{head}, no deck running"
    name = deck.relative_to(folder)
    reached, stop = simulated_ns(deck.parent), deck_stop_ns(deck)
    if deck.name != "lane.sp":
        return f"{head}, running {name}"
    if reached is None:
        total = f", {stop:.1f} ns to simulate" if stop else ""
        return f"{head}, {name} before its first loop update{total}"
    total = f" of {stop:.1f} ns" if stop else ""
    return f"{head}, {name} simulated to {reached:.1f}{total} (logic trace)"


def follow(folder, pid, every=FOLLOW_EVERY_S, poll=FOLLOW_POLL_S, out=None, stop=lambda: False):
    """Print the stage lines of FOLDER/command.log as they come, and a progress line every `every`
    seconds, until the process pid ends or stop() is true."""
    folder, out = Path(folder), out or sys.stdout
    started = clock.monotonic()
    shown, reported = 0, started
    while True:
        ended = stop() or process_ended(pid)
        log = folder / "command.log"
        lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
        for line in lines[shown:]:
            if line.strip() and not FIGURE_LINE.match(line):
                print(line, file=out, flush=True)
        shown = max(shown, len(lines))
        if ended:
            return
        now = clock.monotonic()
        if now - reported >= every:
            print(progress(folder, (now - started) / 60), file=out, flush=True)
            reported = now
        clock.sleep(poll)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("start_file", nargs="?")
    parser.add_argument("--follow", type=Path, help="print the progress of the bench run in this folder")
    parser.add_argument("--pid", type=int, help="with --follow, the signoff process to follow until it ends")
    parser.add_argument("--model-figures", help="name = value lines of the model at this corner")
    parser.add_argument("--offset-ui", type=float, help="start this far from the model's phase (positive late)")
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--lane", help="lane netlist in place of lane/lane.sp")
    parser.add_argument("--cosim", help="built cosim image in place of a fresh build")
    options = parser.parse_args(argv)
    if options.follow:
        if options.pid is None or options.start_file:
            parser.error("--follow takes --pid and no start file")
        # make ends the follower with SIGTERM once signoff has finished, after a last look at the log
        ending = []
        signal.signal(signal.SIGTERM, lambda *_: ending.append(True))
        follow(options.follow, options.pid, stop=lambda: bool(ending))
        return 0
    if not options.start_file:
        parser.error("a start file is needed")
    paths = {key: Path(value) for key, value in (("lane", options.lane), ("cosim", options.cosim)) if value}
    try:
        model = read_figures(options.model_figures) if options.model_figures else None
        figures = run_lane(dict(os.environ), options.start_file, model, paths, options.offset_ui, options.bits)
    except LaneHoldError as error:
        report(error.figures)
        say(f"lane: FAIL: {error}")
        return 1
    except LaneError as error:
        say(f"lane: {error}")
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
