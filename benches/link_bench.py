#!/usr/bin/env python3
"""Link model bench: the blocks measured at the corner, the model run on them, and as `lane` the
transistor lane from the model's start state."""

import argparse
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import model_inputs as mi  # noqa: E402
import ring_noise  # noqa: E402
import ring_table  # noqa: E402
import spice_run  # noqa: E402

BLOCKS = ("rx_term", "ctle", "slicer", "ring", "idac", "demux", "bias")
UNIT_INTERVAL = 500e-12
RING_PERIOD = 2e-9

# bench transmitter: 800 mVppd into 100 ohm from 50 ohm a side, 60 ps edges (20 to 80%)
TX_COMMON_MODE = 0.8
TX_SIDE_SWING = 0.4
TX_RAMP = 60e-12 / 0.6

# responses at the ctle input
RESPONSE_GRID = 5e-12
RESPONSE_LENGTH = 24 * UNIT_INTERVAL
RESPONSE_LEAD = 0.5e-9
RESPONSE_SPACING = 50e6
RESPONSE_TOP = 20e9

# slicer searches
CLOCK_FIRST = 1e-9
READ_DELAY = 0.9e-9
TRIM_MID = 32
TRIM_STEP = 8
SEARCH_STEPS = 7
DELAY_CYCLES = 4
# trim code of slicer 0 and the range searched at the ctle output
SEARCHES = ((TRIM_MID, -10e-3, 10e-3), (TRIM_MID + TRIM_STEP, 0.0, 32e-3), (TRIM_MID - TRIM_STEP, -32e-3, 0.0))

DECISION_WINDOW = 1.2e-9
SEARCH_MAX_STEP = 100e-12

# slicer k is clocked by this phase, data slicers first, as in the lane
PHASE_OF = (0, 2, 4, 6, 1, 3, 5, 7)

# the slicer's own input noise is not simulated: ngspice has no periodic noise analysis and its
# devices are silent in transient, so a stated figure is added to the ctle's output noise
SLICER_OWN_NOISE = 1.0e-3

MODEL_BINARY = ROOT / "build" / "model" / "gauro_model"
MODEL_MINUTES = 5
MODEL_FIGURES = ("lock_time_us", "log10_ber_poles_low", "log10_ber_poles_high", "margin_ui_1e15")
BATHTUB_HEADER = "aggressor_seed,shift_ui,log10_ber"


class BenchError(RuntimeError):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


# the corner

class Corner:
    def __init__(self):
        names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER",
                 "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        self.name = os.environ["SIGNOFF_CORNER"]
        try:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except ValueError:
            raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
        self.process = os.environ.get("SIGNOFF_PROCESS", "")
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        for path in (self.header, self.netlist, self.folder):
            if not path.exists():
                raise BenchError(f"{path}: no such file or folder")
        self.cpu = {}

    def check(self, blocks=BLOCKS):
        """The header must be this corner's and every block of blocks a netlist of kit devices."""
        header = self.header.read_text()
        if self.process and f" mos_{self.process}" not in header:
            raise BenchError(f"{self.header} does not load the {self.process} MOS corner")
        temperatures = [line.split()[1] for line in header.splitlines() if line.startswith(".temp ")]
        if not any(abs(float(value) - self.temp) < 1e-9 for value in temperatures):
            raise BenchError(f"{self.header} does not set the temperature {self.temp:g}")
        cells = {}
        for chunk in self.netlist.read_text().lower().split(".subckt ")[1:]:
            cells[chunk.split()[0]] = chunk.split(".ends")[0]

        def kit_devices(name, seen=()):
            body = cells.get(name, "")
            if "sg13_lv_" in body or "rppd" in body:
                return True
            inner = {line.split()[-1] for line in body.splitlines() if line.startswith("x") and len(line.split()) > 1}
            return any(kit_devices(cell, seen + (name,)) for cell in inner if cell in cells and cell not in seen)

        for cell in blocks:
            if cell not in cells:
                raise BenchError(f"{self.netlist} holds no subcircuit {cell}")
            if not kit_devices(cell):
                raise BenchError(f"{cell} in {self.netlist} holds no kit device")


def simulate(corner, name, lines, expect, tstop=None, minutes=5):
    deck = "\n".join([f"* model bench, {name}", f".include {corner.header}", f".include {corner.netlist}"]
                     + lines + [".end", ""])
    try:
        result = spice_run.run(corner.folder, name, deck, expect=expect, tstop=tstop, minutes=minutes)
    except spice_run.SpiceError as error:
        raise BenchError(str(error)) from None
    corner.cpu[name] = result.cpu_s
    say(f"{name}: {result.cpu_s:.1f} CPU s")
    return result


# deck pieces

def front_end(clocks, trims):
    """rx_term, ctle and bias behind the pads, the eight slicers on the ctle output with their
    clock buffers and next stages. clocks maps a phase to its source line (node clock_in<phase>),
    trims maps a trim bus name to its six source lines (nodes <bus>_in<bit>): bus ta for slicer 0
    and bus tb for the other seven."""
    lines = [
        "xterm padp padn inp inn vtt vdd 0 rx_term",
        "xctle inp inn vtt outp outn cal ictle vdd 0 ctle",
        "xbias ictle iref vdd 0 bias",
        "xidac_diode iref iref vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u"
        " $ the idac's mirror diode, the load of iref",
        "xtielo low vdd 0 sg13g2_tielo",
        "xcalbuf cal low vdd 0 sg13g2_buf_1",
        "cw_outp outp 0 30f $ ctle output bus past eight slicers, as in the lane",
        "cw_outn outn 0 30f $ ctle output bus past eight slicers, as in the lane",
    ]
    for bus, sources in trims.items():
        lines += sources
        lines += [f"xtrim_{bus}{bit} {bus}{bit} {bus}_in{bit} vdd 0 sg13g2_buf_1" for bit in range(6)]
        lines += [f"cw_{bus}{bit} {bus}{bit} 0 30f $ trim line, as in the lane" for bit in range(6)]
    for phase in range(8):
        lines += [clocks[phase],
                  f"xphase{phase} ph{phase} clock_in{phase} vdd 0 sg13g2_buf_4",
                  f"cw_ph{phase} ph{phase} 0 20f $ phase line, as in the lane"]
    for slicer, phase in enumerate(PHASE_OF):
        bus = "ta" if slicer == 0 else "tb"
        bits = " ".join(f"{bus}{bit}" for bit in range(6))
        lines += [f"xs{slicer} outp outn ph{phase} q{slicer} qb{slicer} {bits} vdd 0 slicer",
                  f"xload_q{slicer} load_q{slicer} q{slicer} vdd 0 sg13g2_inv_1",
                  f"xload_qb{slicer} load_qb{slicer} qb{slicer} vdd 0 sg13g2_inv_1",
                  f"cw_q{slicer} q{slicer} 0 15f $ slicer output to the demux, as in the lane"]
    return lines


def trim_sources(bus, code, vdd):
    """Six DC sources for a trim bus at one code."""
    return [f"v{bus}{bit} {bus}_in{bit} 0 dc {vdd * ((code >> bit) & 1):g}" for bit in range(6)]


def still_clocks():
    return {phase: f"vclock{phase} clock_in{phase} 0 0" for phase in range(8)}


def ctle_small_signal(corner):
    """The ctle's differential gain from its input pins to its output, and its output noise."""
    lines = ["vdd vdd 0 {vdd}",
             "vtx_p tx_p 0 dc 0.8 ac 0.5",
             "vtx_n tx_n 0 dc 0.8 ac 0.5 180",
             "rtx_p tx_p padp 50 $ bench source impedance",
             "rtx_n tx_n padn 50 $ bench source impedance"]
    codes = {bus: trim_sources(bus, TRIM_MID, corner.vdd) for bus in ("ta", "tb")}
    lines += front_end(still_clocks(), codes)
    # .noise needs the sparse solver, so no klu here
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 20 1meg 20g",
        "let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))",
        "let gain_re = real(gain)",
        "let gain_im = imag(gain)",
        "wrdata ctle_ac.txt gain_re gain_im",
        "noise v(outp, outn) vtx_p dec 10 1meg 20g",
        "setplot noise1",
        "wrdata ctle_noise.txt onoise_spectrum",
        ".endc",
    ]
    simulate(corner, "ctle_small_signal", lines, ["ctle_ac.txt", "ctle_noise.txt"])
    fit = mi.ctle_fit(corner.folder / "ctle_ac.txt")
    noise = mi.integrated_noise(corner.folder / "ctle_noise.txt")
    return fit, noise


def responses(corner):
    """Step of each pair at the ctle input, from the linear response of channel, pads and front end
    at their operating point, one pair driven at a time."""
    lines = [
        ".include " + str(ROOT / "channel" / "package_trace.sp"),
        "vdd vdd 0 {vdd}",
        "xchannel vp_in vn_in a1p_in a1n_in a2p_in a2n_in padp padn a1p_out a1n_out a2p_out a2n_out 0"
        " package_trace",
        "vfar far 0 0.8",
        "rfar_a1p a1p_out far 50 $ aggressor far end, terminated as the victim",
        "rfar_a1n a1n_out far 50 $ aggressor far end, terminated as the victim",
        "rfar_a2p a2p_out far 50 $ aggressor far end, terminated as the victim",
        "rfar_a2n a2n_out far 50 $ aggressor far end, terminated as the victim",
    ]
    for line in ("vp", "vn", "a1p", "a1n", "a2p", "a2n"):
        lines += [f"vtx_{line} tx_{line} 0 dc {TX_COMMON_MODE} ac 0",
                  f"rtx_{line} tx_{line} {line}_in 50 $ bench source impedance"]
    codes = {bus: trim_sources(bus, TRIM_MID, corner.vdd) for bus in ("ta", "tb")}
    lines += front_end(still_clocks(), codes)
    frequencies = int(round(RESPONSE_TOP / RESPONSE_SPACING)) + 1
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    files = []
    for pair, (plus, minus) in zip(mi.RESPONSE_COLUMNS, (("vp", "vn"), ("a1p", "a1n"), ("a2p", "a2n"))):
        # half a volt a side in opposite phase is one volt of open-circuit differential
        lines += [f"alter @vtx_{name}[acmag] = 0" for name in ("vp", "vn", "a1p", "a1n", "a2p", "a2n")]
        lines += [f"alter @vtx_{plus}[acmag] = 0.5", f"alter @vtx_{minus}[acmag] = 0.5",
                  f"alter @vtx_{minus}[acphase] = 180",
                  f"ac lin {frequencies} 0 {RESPONSE_TOP:.6g}",
                  "let re = real(v(inp) - v(inn))",
                  "let im = imag(v(inp) - v(inn))",
                  f"wrdata response_{pair}.txt re im"]
        files.append(f"response_{pair}.txt")
    lines.append(".endc")
    simulate(corner, "responses", lines, files)
    return mi.responses_from_ac([corner.folder / name for name in files], 4 * TX_SIDE_SWING, TX_RAMP,
                                RESPONSE_GRID, RESPONSE_LENGTH, RESPONSE_LEAD, UNIT_INTERVAL)


def search_edge(index):
    return CLOCK_FIRST + index * RING_PERIOD


def search_control(vdd, a0):
    """ngspice control lines for the threshold searches of slicer 0, one decision a clock cycle.

    Each search sets slicer 0's trim code, waits a cycle, then halves the range of the
    transmitter's level at every decision. The level changes 50 ps after a decision is read,
    about 1 ns before the next clock edge.
    """
    scale = 2 / a0
    lines = ["set wr_singlescale", "set wr_vecnames"]
    index = 1
    started = False
    stop = search_edge(1 + len(SEARCHES) * (1 + SEARCH_STEPS) + DELAY_CYCLES) + RING_PERIOD

    def advance(edge):
        nonlocal started
        command = "resume" if started else f"tran 10p {stop:.4e} 0 {SEARCH_MAX_STEP:g}"
        started = True
        return [f"stop when time = {search_edge(edge) + READ_DELAY + 50e-12:.4e}", command]

    for code, low, high in SEARCHES:
        lines += [f"alter vta{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(6)]
        lines += [f"let low = {low * scale:.6g}", f"let high = {high * scale:.6g}"]
        lines += advance(index)
        index += 1
        for _ in range(SEARCH_STEPS):
            lines += ["let level = (low + high) / 2", "alter vlevel dc = $&level"]
            lines += advance(index)
            lines += [f"meas tran decision find v(q0) at={search_edge(index) + READ_DELAY:.4e}",
                      f"meas tran outp_now find v(outp) at={search_edge(index):.4e}",
                      f"meas tran outn_now find v(outn) at={search_edge(index):.4e}",
                      "let output = outp_now - outn_now",
                      f"echo search_step {code} $&level $&decision $&output",
                      f"if decision gt {vdd / 2:g}",
                      "  let high = level",
                      "else",
                      "  let low = level",
                      "end"]
            index += 1
    # full data levels of either sign, one a cycle, for the decision delay
    for cycle in range(DELAY_CYCLES):
        sign = 1 if cycle % 2 == 0 else -1
        lines += [f"alter vlevel dc = {sign * 2 * TX_SIDE_SWING:g}"]
        lines += advance(index)
        index += 1
    lines += ["resume", "echo search_done"]
    return lines, stop, search_edge(index - DELAY_CYCLES) - RING_PERIOD / 2


def slicer_thresholds(corner, a0):
    """Threshold of slicer 0 at mid code and TRIM_STEP codes either side, by binary searches of the
    ctle input level, with the other seven slicers as its load. The ctle output at the clock edge
    is taken as the level that slicer 0 saw."""
    lines = ["vdd vdd 0 {vdd}",
             "vlevel level 0 dc 0",
             f"btx_p tx_p_oc 0 v = {TX_COMMON_MODE} + v(level) / 2",
             f"btx_n tx_n_oc 0 v = {TX_COMMON_MODE} - v(level) / 2",
             "rtx_p tx_p_oc padp 50 $ bench source impedance",
             "rtx_n tx_n_oc padn 50 $ bench source impedance"]
    codes = {bus: trim_sources(bus, TRIM_MID, corner.vdd) for bus in ("ta", "tb")}
    clocks = still_clocks()
    clocks[0] = (f"vclock0 clock_in0 0 pulse(0 {{vdd}} {CLOCK_FIRST - 15e-12:.4e} 30p 30p "
                 f"{RING_PERIOD / 2 - 30e-12:.4e} {RING_PERIOD:.4e})")
    lines += front_end(clocks, codes)
    control, stop, delays_from = search_control(corner.vdd, a0)
    lines += [".option klu", ".save v(outp) v(outn) v(q0) v(ph0)", ".control"] + control + [
        "let level = v(outp) - v(outn)",
        "wrdata slicer_search.txt level v(ph0) v(q0)",
        ".endc"]
    result = simulate(corner, "slicer_search", lines, ["slicer_search.txt"], tstop=stop)
    steps = mi.search_steps(result.log, corner.vdd)
    thresholds = {code: mi.search_threshold(steps[code]) for code, _, _ in SEARCHES}
    lsb = mi.trim_lsb([thresholds[TRIM_MID]] * 2,
                      [thresholds[TRIM_MID + TRIM_STEP], thresholds[TRIM_MID - TRIM_STEP]], [TRIM_STEP, -TRIM_STEP])
    columns = mi.read_columns(corner.folder / "slicer_search.txt", ("level", "v(ph0)", "v(q0)"))
    delays = mi.decision_delays(columns["time"], columns["v(ph0)"], columns["v(q0)"], columns["level"], corner.vdd,
                                delays_from, DECISION_WINDOW)
    if len(delays) < DELAY_CYCLES - 2:
        raise BenchError(f"only {len(delays)} of {DELAY_CYCLES} full-level decisions changed the slicer output")
    return {"offset_v": thresholds[TRIM_MID], "trim_lsb_v": lsb, "decision_delay_s": float(np.median(delays)),
            "decision_delay_spread_s": float(np.ptp(delays))}


# the model

def measure_blocks(corner):
    """Every block figure of the model's input folder, from runs at this corner."""
    inputs = corner.folder / "model_inputs"
    inputs.mkdir(parents=True, exist_ok=True)
    fit, ctle_noise = ctle_small_signal(corner)
    response = responses(corner)
    slicer = slicer_thresholds(corner, fit["a0"])

    # the ring's table, its range probes and its code step come from one call of the ring's own function,
    # in a folder of their own
    ring_folder = corner.folder / "ring"
    ring_folder.mkdir(parents=True, exist_ok=True)
    before = children_cpu()
    table = ring_table.build_table(str(corner.header), str(corner.netlist), corner.vdd, ring_folder)
    corner.cpu["ring_table"] = children_cpu() - before
    frequencies, ranges = ring_inputs(Path(table), inputs)
    settle = ring_table.read_settle(ring_folder)
    anchors = mi.read_anchors(ring_folder / "ring_anchors.txt")

    # the clock path's noise at the range the table was measured at
    clock_noise, cpu, spectrum = ring_noise.measure(corner.header, corner.netlist, corner.vdd, ranges["kept"],
                                                    table, corner.folder / "ring_noise")
    corner.cpu["ring_noise"] = sum(cpu.values())
    say(f"ring_noise: {corner.cpu['ring_noise']:.1f} CPU s")
    noise_input(spectrum, inputs)

    noise = math.hypot(ctle_noise, SLICER_OWN_NOISE)
    blocks = {"corner": corner.name, "vdd": corner.vdd, "temp_c": corner.temp, "ctle_a0": fit["a0"],
              "ctle_fz_hz": fit["fz"], "ctle_fp1_hz": fit["fp1"], "ctle_fp2_hz": fit["fp2"],
              "decision_delay_s": slicer["decision_delay_s"], "ring_settle_s": settle,
              "slicer_noise_v_rms": noise, "trim_lsb_v": slicer["trim_lsb_v"], "response_step_s": RESPONSE_GRID}
    mi.write_blocks(inputs, blocks)
    mi.write_responses(inputs, response)
    # one slicer is measured: the eight are one cell with one load, and the corner has no mismatch
    mi.write_slicers(inputs, [slicer["offset_v"]] * 8)

    victim = response["victim_v"]
    crosstalk = max(np.abs(response["aggressor1_v"]).max(), np.abs(response["aggressor2_v"]).max())
    figures = {
        "ctle_a0": fit["a0"], "ctle_fz_mhz": fit["fz"] / 1e6, "ctle_fp1_mhz": fit["fp1"] / 1e6,
        "ctle_fp2_mhz": fit["fp2"] / 1e6, "ctle_fit_error_db": fit["fit_error_db"],
        "ctle_noise_mv_rms": ctle_noise * 1e3, "slicer_noise_mv_rms": noise * 1e3,
        "slicer_offset_mv": slicer["offset_v"] * 1e3, "trim_lsb_mv": slicer["trim_lsb_v"] * 1e3,
        "decision_delay_ps": slicer["decision_delay_s"] * 1e12,
        "decision_delay_spread_ps": slicer["decision_delay_spread_s"] * 1e12,
        "ring_f_mid_mhz": frequencies[8, 512] / 1e6, "ring_f_min_mhz": frequencies.min() / 1e6,
        "ring_f_max_mhz": frequencies.max() / 1e6,
        "response_swing_mv": (victim[-1] - victim[0]) * 1e3, "response_crosstalk_mv": crosstalk * 1e3,
    }
    figures |= {f"ring_range{code}_mhz": frequency / 1e6 for code, frequency in enumerate(ranges["f_hz"])}
    figures |= clock_noise
    for place, anchor in zip(("low", "high"), anchors) if len(anchors) == 2 else zip(("only",), anchors):
        figures[f"ring_anchor_{place}_band"] = anchor["band"]
        figures[f"ring_anchor_{place}_code"] = anchor["code"]
        figures[f"ring_anchor_{place}_mhz"] = anchor["f_hz"] / 1e6
        figures[f"ring_anchor_{place}_sweep_ppm"] = anchor["offset_ppm"]
    # 1 when a run behind the anchors found its operating point only with a shunt on every node (ring_table.SHUNT_OHM)
    figures["ring_anchor_shunt"] = int(any(anchor["shunt"] for anchor in anchors))
    return inputs, figures


def ring_inputs(table, inputs):
    """Copy the ring table and the range probes beside it into the model's input folder; either missing
    or garbled raises. Returns the table as an array and the probes."""
    frequencies = mi.check_ring_table(table)
    ranges = mi.check_ring_ranges(table.with_name("ring_ranges.csv"))
    (inputs / "ring_table.csv").write_text(table.read_text())
    (inputs / "ring_ranges.csv").write_text(table.with_name("ring_ranges.csv").read_text())
    return frequencies, ranges


def noise_input(spectrum, inputs):
    """Copy the ring's noise spectrum into the model's input folder; a missing or garbled one raises."""
    ring_noise.read_csv(spectrum)
    (inputs / ring_noise.CSV_NAME).write_text(Path(spectrum).read_text())


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_model(corner, inputs):
    """The model on the input folder; its figures, and the start file that it writes."""
    if not MODEL_BINARY.is_file():
        raise BenchError(f"{MODEL_BINARY} is not built (make -C model)")
    out = corner.folder / "model_run"
    start_file = out / "lane_start.txt"
    start_file.unlink(missing_ok=True)
    before = children_cpu()
    try:
        done = subprocess.run([str(MODEL_BINARY), str(inputs), "--out", str(out)], capture_output=True, text=True,
                              timeout=MODEL_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model ran past {MODEL_MINUTES} minutes") from None
    corner.cpu["model"] = children_cpu() - before
    (corner.folder / "model.log").write_text(done.stdout + done.stderr)
    # exit status 1 is a model that never locked: its figures stand, but it has no start state
    if done.returncode not in (0, 1):
        tail = " | ".join((done.stderr or done.stdout).strip().splitlines()[-3:])
        raise BenchError(f"the model exited with {done.returncode}: {tail}")
    figures = mi.read_figures(done.stdout, MODEL_FIGURES)
    if done.returncode == 0 and not start_file.is_file():
        raise BenchError(f"the model wrote no {start_file}")
    if done.returncode == 0:
        check_bathtub(out / "bathtub.csv")
    return figures, start_file if done.returncode == 0 else None


def check_bathtub(path):
    """The bathtub that margin_ui_1e15 is read from, as the model writes it: every row a number, and each
    aggressor seed with its row at no shift. Returns the rows as (seed, shift_ui, log10_ber)."""
    if not path.is_file():
        raise BenchError(f"the model wrote no {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != BATHTUB_HEADER:
        raise BenchError(f"{path}: the header must be {BATHTUB_HEADER}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            seed, shift, rate = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise BenchError(f"{path}:{number}: not a row of seed, shift and log10 rate: {line!r}") from None
        if len(fields) != 3 or not (math.isfinite(shift) and math.isfinite(rate)) or rate > 0 or abs(shift) > 0.5:
            raise BenchError(f"{path}:{number}: not a row of seed, shift and log10 rate: {line!r}")
        rows.append((seed, shift, rate))
    seeds = {seed for seed, _, _ in rows}
    centred = {seed for seed, shift, _ in rows if shift == 0}
    if not rows or seeds != centred:
        raise BenchError(f"{path}: every aggressor seed needs its row at shift 0")
    return rows


def lane_stage(start_file, model):
    if start_file is None:
        raise BenchError("the model never locked, so it wrote no start state for the lane")
    try:
        import lane_run
    except ImportError as error:
        raise BenchError(f"the lane stage needs benches/lane_run.py ({error})") from None
    try:
        return lane_run.run_lane(dict(os.environ), start_file, model)
    except lane_run.LaneError as error:
        # a lane that ran but did not hold its phase still prints what it measured
        report(getattr(error, "figures", None) or {})
        raise BenchError(f"lane: {error}") from None


def report(figures):
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stage", choices=("model", "lane"))
    options = parser.parse_args(argv)
    started = time.process_time()
    try:
        corner = Corner()
        corner.check()
        say(f"link bench: block runs at {corner.name}")
        inputs, blocks = measure_blocks(corner)
        say(f"link bench: model at {corner.name}")
        model, start_file = run_model(corner, inputs)
        figures = {name: model[name] for name in MODEL_FIGURES}
        # the model's own cpu_s is left out, because cpu_model_s counts the same run
        figures |= {name: value for name, value in model.items() if name not in MODEL_FIGURES + ("cpu_s",)}
        figures |= blocks
        figures |= {f"cpu_{name}_s": value for name, value in corner.cpu.items()}
        figures["cpu_s"] = time.process_time() - started + children_cpu()
        if options.stage == "lane":
            figures = {f"model_{name}": value for name, value in figures.items()}
            say(f"link bench: lane at {corner.name}")
            figures |= lane_stage(start_file, model)
            figures["cpu_s"] = time.process_time() - started + children_cpu()
    except (BenchError, mi.InputError, spice_run.SpiceError, ValueError, OSError) as error:
        say(f"link bench: {type(error).__name__}: {error}")
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
