#!/usr/bin/env python3
"""Transistor demux with rx_logic in d_cosim, driven by stand-in slicer outputs."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import logic_start  # noqa: E402
import spice_run  # noqa: E402

CORNERS = {"typ": ("tt", 1.2, 27), "slow": ("ss", 1.14, 105), "fast": ("ff", 1.26, -40)}
DATA_INPUTS = ["d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"]
SAMPLED_BY = {"d0": 2, "e0": 2, "d1": 2, "e1": 2, "d2": 6, "e2": 6, "d3": 6, "e3": 6}
OUTPUTS = [f"dq{i}" for i in range(8)] + [f"eq{i}" for i in range(8)]
FIRST_EDGE = 1.0e-9
SLICER_DELAYS = (100e-12, 175e-12, 250e-12)
SLICER_EDGE = 50e-12
PHASE_EDGE = 40e-12


class CheckError(RuntimeError):
    pass


def prbs7(count):
    """PRBS7 bits, b(n) = b(n-6) xor b(n-7), from the all-ones state."""
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(bit)
        state = ((state << 1) | bit) & 0x7F
    return bits


def slicer_outputs(bits, ui, late=True):
    """PWL points of the eight stand-in slicer outputs for a clock late or early on the line."""
    ring = 4 * ui
    cycles = len(bits) // 4 - 1
    waves = {}
    for k in range(4):
        for kind, phase in (("d", 2 * k), ("e", 2 * k + 1)):
            points = []
            level = 0
            for m in range(cycles):
                n = 4 * m + k
                if kind == "d":
                    value = bits[n]
                else:
                    value = bits[n + 1] if late else bits[n]
                if value != level:
                    start = FIRST_EDGE + m * ring + phase * ring / 8 + SLICER_DELAYS[(n + phase) % 3]
                    start -= SLICER_EDGE / 2
                    points.append((start, level))
                    points.append((start + SLICER_EDGE, value))
                    level = value
            waves[f"{kind}{k}"] = points
    return waves


def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise CheckError("crossings needs two equal arrays of at least two points")
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window_margins(sample_times, close_times, settle_times, start_times):
    """Worst setup (sample minus last settle) and hold (next start minus close) of one signal."""
    settle_times = np.sort(np.asarray(settle_times, dtype=float))
    start_times = np.sort(np.asarray(start_times, dtype=float))
    setups, holds = [], []
    for sample, close in zip(sample_times, close_times):
        before = settle_times[settle_times < sample]
        after = start_times[start_times > close]
        if before.size:
            setups.append(sample - before[-1])
        if after.size:
            holds.append(after[0] - close)
    if not setups or not holds:
        raise CheckError("no transition of the signal around its sampling edges")
    return min(setups), min(holds)


def signal_margins(time, clock, data, vdd, begin):
    """Setup from the 90 % settle point and hold from the 10 % start, against a flop clock's rising edge."""
    samples = crossings(time, clock, vdd / 2, +1)
    samples = samples[samples > begin]
    settle = np.concatenate([crossings(time, data, 0.9 * vdd, +1), crossings(time, data, 0.1 * vdd, -1)])
    start = np.concatenate([crossings(time, data, 0.1 * vdd, +1), crossings(time, data, 0.9 * vdd, -1)])
    return window_margins(samples, samples, settle, start)


def word_offsets(words, bits, times, ui):
    """Stream offset of each 16-bit word (bit 0 earliest), the latest one sampled before its time."""
    offsets = []
    for word, when in zip(words, times):
        found = None
        for position in range(len(bits) - 16):
            if FIRST_EDGE + (position + 15) * ui > when:
                break
            if all(bits[position + i] == (word >> i) & 1 for i in range(16)):
                found = position
        offsets.append(found)
    return offsets


def deck(corner, bits, ui, late, stop):
    process, vdd, temp = CORNERS[corner]
    ring = 4 * ui
    lines = [
        "demux with rx_logic in d_cosim, stand-in slicers and ring phases",
        f".lib cornerMOSlv.lib mos_{process}",
        ".include sg13g2_stdcell.spice",
        f".include {ROOT / 'cells' / 'demux.sp'}",
        f".include {ROOT / 'lane' / 'rx_logic_io.sp'}",
        f".param vdd={vdd}",
        f".temp {temp}",
        "vdd vdd 0 {vdd}",
        "vdemux vdd_demux 0 {vdd}",
        "",
        "* ring phases through 100 ohm with a slicer clock input and 100 um of wire each",
    ]
    for k in range(8):
        delay = FIRST_EDGE + k * ring / 8 - PHASE_EDGE / 2
        lines.append(f"vph{k} phs{k} 0 pulse(0 {{vdd}} {delay:.4e} {PHASE_EDGE:.3e} {PHASE_EDGE:.3e} "
                     f"{ring / 2 - PHASE_EDGE:.4e} {ring:.4e})")
        lines.append(f"rph{k} phs{k} ph{k} 100")
        lines.append(f"cslicer_ph{k} ph{k} 0 5f")
        lines.append(f"cw_ph{k} ph{k} 0 20f")
    lines.append("")
    lines.append("* slicer outputs through 1 kohm, the sr latch inverter, with 80 um of wire")
    for name, points in slicer_outputs(bits, ui, late).items():
        text = " ".join(f"{t:.5e} {v * vdd:g}" for t, v in points)
        lines.append(f"v{name} {name}s 0 pwl(0 0 {text})")
        lines.append(f"r{name} {name}s {name} 1k")
        lines.append(f"cw_{name} {name} 0 15f")
    lines += [
        "",
        "* reference clock and power-on reset through 50 ohm",
        "vref refs 0 pulse(0 {vdd} 3n 50p 50p 3.95n 8n)",
        "rref refs refclk 50",
        "vpor pors 0 pwl(0 0 10n 0 10.1n {vdd})",
        "rpor pors por_n 50",
        "",
        "xdemux d0 d1 d2 d3 e0 e1 e2 e3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rstn",
        "+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 clk250 clk125 vdd_demux 0 demux",
        "xlogic refclk por_n clk250 clk125 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7",
        "+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 b0 b1 b2 b3 r0 r1 r2 kick ring_en cal rstn",
        "+ " + " ".join(f"s{s}t{t}" for s in range(8) for t in range(6)) + " vdd 0 rx_logic_io",
        "",
        "* demux outputs and divided clocks to the logic, 100 um",
    ]
    for name in OUTPUTS + ["clk250", "clk125"]:
        lines.append(f"cw_{name} {name} 0 15f")
    probes = probe_names()
    lines += [
        "",
        ".control",
        f"tran 5p {stop:.4e} 0 10p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt " + " ".join(f"v({name})" for name in probes) + " i(vdemux)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_waves(path, probes):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no waveforms, the simulation did not finish")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise CheckError(f"{path}: unreadable waveforms ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(probes) + 2:
        raise CheckError(f"{path}: expected {len(probes) + 2} columns")
    waves = {"time": data[:, 0], "i_demux": data[:, -1]}
    for index, name in enumerate(probes):
        waves[name] = data[:, index + 1]
    return waves


def analyse(waves, rows, bits, ui, vdd, late):
    time = waves["time"]
    ring = 4 * ui
    figures = {}

    # sampling of the slicer outputs, from 40 ns on
    begin = 40e-9
    setups, holds = [], []
    for name in DATA_INPUTS:
        phase = SAMPLED_BY[name]
        setup, hold = signal_margins(time, waves[f"xdemux.c{phase}"], waves[name], vdd, begin)
        setups.append(setup)
        holds.append(hold)
    figures["slicer_setup_ps"] = min(setups) * 1e12
    figures["slicer_hold_ps"] = min(holds) * 1e12

    # outputs at the logic's clk250, once the dividers run
    release = crossings(time, waves["rstn"], vdd / 2, +1)
    if not release.size:
        raise CheckError("rstn never rose")
    start = release[0] + 4 * ring
    clock = crossings(time, waves["clk250"], vdd / 2, +1)
    clock = clock[clock > start]
    if clock.size < 4:
        raise CheckError("clk250 does not run after reset")
    setups, holds = [], []
    for name in OUTPUTS:
        edges = np.concatenate([crossings(time, waves[name], vdd / 2, +1),
                                crossings(time, waves[name], vdd / 2, -1)])
        setup, hold = window_margins(clock[:-1], clock[:-1], edges, edges)
        setups.append(setup)
        holds.append(hold)
    figures["output_setup_ps"] = min(setups) * 1e12
    figures["output_hold_ps"] = min(holds) * 1e12
    period = np.diff(clock).mean()
    figures["clk250_mhz"] = 1e-6 / period
    clock125 = crossings(time, waves["clk125"], vdd / 2, +1)
    clock125 = clock125[clock125 > start]
    figures["clk125_mhz"] = 1e-6 / np.diff(clock125).mean() if clock125.size > 2 else 0.0
    late_by = [c125 - clock[np.searchsorted(clock, c125) - 1] for c125 in clock125[1:]]
    figures["clk125_after_clk250_ps"] = float(np.mean(late_by)) * 1e12 if late_by else 0.0

    # words against the stream, after the words the logic ignores
    valid = rows[4:]
    if len(valid) < 8:
        raise CheckError(f"only {len(valid)} words traced")
    times = [row["time_ns"] * 1e-9 for row in valid]
    offsets = word_offsets([row["data"] for row in valid], bits, times, ui)
    if offsets[0] is None:
        raise CheckError("the first data word is nowhere in the stream")
    base = offsets[0]
    data_errors = edge_errors = 0
    for j, row in enumerate(valid):
        position = base + 16 * j
        for i in range(16):
            data_errors += ((row["data"] >> i) & 1) != bits[position + i]
            expected_edge = bits[position + i + 1] if late else bits[position + i]
            edge_errors += ((row["edge"] >> i) & 1) != expected_edge
    figures["words_checked"] = len(valid)
    figures["data_bit_errors"] = data_errors
    figures["edge_bit_errors"] = edge_errors
    figures["prbs_sync"] = valid[-1]["sync"]
    figures["prbs_errors"] = valid[-1]["errors"]
    figures["code_first"] = valid[0]["code"]
    figures["code_last"] = valid[-1]["code"]
    figures["integral_step_q8"] = (valid[-1]["integral_q8"] - valid[0]["integral_q8"]) / (len(valid) - 1)
    figures["votes_late"] = sum(row["vote"] > 0 for row in valid)
    figures["votes_early"] = sum(row["vote"] < 0 for row in valid)

    # latency, from the slicer sample of a word's last bit to the dac code edge after its trace line
    last_bit = base + 15
    sample = FIRST_EDGE + last_bit * ui
    update = times[0] + 4e-9
    figures["latency_last_bit_clk125"] = (update - sample) / 8e-9
    figures["latency_first_bit_clk125"] = (update - sample + 15 * ui) / 8e-9

    # dac pins through their kit buffers, midway between a traced line and the next update
    readable = [row for row in valid if row["time_ns"] * 1e-9 + 2e-9 < time[-1]]
    if not readable:
        raise CheckError("the run ends before any dac pins can be read")
    index = np.searchsorted(time, readable[-1]["time_ns"] * 1e-9 + 2e-9)
    figures["code_pins"] = sum(int(waves[f"c{i}"][index] > vdd / 2) << i for i in range(10))
    figures["code_pin_errors"] = int(figures["code_pins"] != readable[-1]["code"])

    # demux power over the second half
    half = time > time[-1] / 2
    figures["demux_power_mw"] = float(np.trapezoid(-waves["i_demux"][half], time[half])
                                      / (time[half][-1] - time[half][0]) * vdd * 1e3)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typ")
    parser.add_argument("--ui-ps", type=float, default=500.0)
    parser.add_argument("--early", action="store_true", help="edge samples from an early clock")
    parser.add_argument("--stop-ns", type=float, default=450.0)
    parser.add_argument("--run-dir")
    parser.add_argument("--analyse-only", action="store_true", help="read the waves of an earlier run")
    args = parser.parse_args()

    ui = args.ui_ps * 1e-12
    stop = args.stop_ns * 1e-9
    vdd = CORNERS[args.corner][1]
    late = not args.early
    run_dir = Path(args.run_dir or ROOT / "build" / "demux_logic" / args.corner)
    bits = prbs7(int(stop / ui) + 64)
    try:
        if not args.analyse_only:
            simulate(run_dir, args.corner, bits, ui, late, stop)
        waves = read_waves(run_dir / "waves.txt", probe_names())
        rows = logic_start.read_trace(run_dir / logic_start.TRACE_NAME)
        figures = analyse(waves, rows, bits, ui, vdd, late)
    except (CheckError, RuntimeError, ValueError) as error:
        sys.exit(f"demux_logic_check: {error}")
    report(figures, late)


def probe_names():
    return (["clk250", "clk125", "rstn"] + OUTPUTS + DATA_INPUTS
            + ["xdemux.c2", "xdemux.c6"] + [f"c{i}" for i in range(10)])


def simulate(run_dir, corner, bits, ui, late, stop):
    logic_start.stage(run_dir, logic_start.default_start(band=8, code=512, kick_gain=2))
    (run_dir / ".spiceinit").unlink(missing_ok=True)
    startup = spice_run.kit_startup(run_dir.parent / "spiceinit")
    try:
        spice_run.run(run_dir, "check", deck(corner, bits, ui, late, stop), expect=["waves.txt"],
                      tstop=stop, minutes=60, env=startup)
    except spice_run.SpiceError as error:
        raise CheckError(str(error)) from None


def failures(figures, late):
    step = 4 if late else -4
    found = [
        figures["slicer_setup_ps"] < 150 and "slicer output sampled under 150 ps after it settles",
        figures["slicer_hold_ps"] < 0 and "slicer output changes before its flop closes",
        figures["output_setup_ps"] < 150 and "outputs settle under 150 ps before clk250",
        figures["output_hold_ps"] < 150 and "outputs change under 150 ps after clk250",
        figures["data_bit_errors"] and "data words differ from the stream",
        figures["edge_bit_errors"] and "edge words differ from the stream",
        figures["prbs_sync"] != 1 and "prbs checker not synchronised",
        figures["prbs_errors"] and "prbs checker counted errors",
        figures["integral_step_q8"] != step and "integral did not move 2^-6 lsb a word the right way",
        figures["code_pin_errors"] and "dac pins differ from the logic's code",
    ]
    return [text for text in found if text]


def report(figures, late):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    found = failures(figures, late)
    for text in found:
        print("FAIL", text)
    print(f"check_failures = {len(found)}")
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main()
