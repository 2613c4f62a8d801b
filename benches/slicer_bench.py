#!/usr/bin/env python3
"""Slicer offset bench, run by signoff for each corner and mismatch sample."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import offset  # noqa: E402
import spice_run  # noqa: E402
import tx_gen  # noqa: E402

RING_PERIOD = 2e-9
PHASES = 8
FIRST_EDGE = 1.5e-9
TX_DELAY = 0.2e-9
TX_COMMON_MODE = 0.8
TRIM_VOTES = 1
SETTLE_EDGES = 1
# open circuit at the transmitter, about 17 mV at the ctle output, past the row's 12 mV
LEVEL_RANGE = 0.035
LEVEL_STEPS = 6
# ring node edges, 10 to 90%, about half a stage delay
RING_EDGE = 120e-12
# read q this long after its clock edge, and change the controls 50 ps later
READ_DELAY = 0.95e-9
# the ctle output is averaged over this window, centred where ph0 samples and inside the 2 ns that a
# level is held, because at that instant it rides on the slicer's own clock-edge kickback, which moves
# it by 1 to 1.6 mV within 50 ps and with the decisions that the slicers hold
MEAN_WINDOW = 1e-9
MINUTES = 4
LOG = "slicer.log"
# ngspice can step over a "stop when time =" and run on to the end, so a run that passed a stop is made
# again with every stop a little later (once at slow with one mismatch sample)
STOP_AFTER_READ = 50e-12
STOP_SHIFTS = (0.0, 10e-12, 20e-12)
MISSED_STOP = "would set breakpoint in the past"
BLOCKS = ("rx_term", "ctle", "bias", "slicer")

RING = ROOT / "cells" / "ring.sp"
DEMUX = ROOT / "cells" / "demux.sp"


class BenchError(RuntimeError):
    pass


def phase_buffer(path=RING):
    """The devices of the ring's phase buffer 0 as a bench subcircuit from a ring node to a clock,
    so that the bench clocks the slicers exactly as the ring does."""
    text = Path(path).read_text()
    found = re.search(r"^\*\s*phase buffer 0\s*\n((?:x.*\n)+)", text, re.M | re.I)
    if not found:
        raise BenchError(f"{path}: no device block under '* phase buffer 0'")
    devices = [line.split() for line in found[1].splitlines()]
    drains = {words[1] for words in devices}
    gates = {words[2] for words in devices}
    inputs, outputs = sorted(gates - drains), sorted(drains - gates)
    if len(inputs) != 1 or len(outputs) != 1 or len(devices) < 2:
        raise BenchError(f"{path}: phase buffer 0 is not a chain from one ring node to one clock")
    rename = {inputs[0]: "node", outputs[0]: "clock"}
    lines = [".subckt bench_phase_buffer node clock vdd vss"]
    for line in found[1].splitlines():
        words = line.split()
        words[1:5] = [rename.get(word, word) for word in words[1:5]]
        lines.append(" ".join(words))
    lines += [f"cw_{node} {node} vss 1f $ as the ring's estimate" for node in sorted(drains - set(outputs))]
    return lines + [".ends bench_phase_buffer"]


def second_load(path=DEMUX):
    """The demux's clock inverter, which every phase drives besides its slicer, with its flops."""
    text = Path(path).read_text()
    found = re.search(r"^\.subckt demux_clock (\w+) (\w+) vdd vss\s*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"{path}: no subcircuit demux_clock with ports ph ck vdd vss")
    return ([f".subckt bench_second_load {found[1]} vdd vss", found[3].rstrip(),
             f"cflops {found[2]} vss 25f $ eight flop clock pins, the demux's estimate",
             ".ends bench_second_load"])


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def check_inputs(header, netlist, process, supply):
    """The corner's models in the header and every block of the bench as transistors."""
    if f" mos_{process}" not in header:
        raise BenchError(f"the header does not load the {process} MOS models")
    declared = [line.split("=", 1)[1].split()[0] for line in header.splitlines()
                if line.replace(" ", "").lower().startswith(".paramvdd=")]
    if len(declared) != 1 or abs(float(declared[0]) - supply) > 1e-9:
        raise BenchError(f"the header's vdd {declared} does not match SIGNOFF_VDD = {supply}")
    for cell in BLOCKS:
        body = subcircuit(netlist, cell)
        if "sg13_lv_" not in body and "rppd" not in body:
            raise BenchError(f"{cell} holds no kit device")


def subcircuit(netlist, cell):
    lines = netlist.splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            for end in range(start + 1, len(lines)):
                if lines[end].lower().startswith(".ends"):
                    return "\n".join(lines[start + 1:end])
            break
    raise BenchError(f"the netlist has no complete subcircuit {cell}")


def edge(index):
    """Rising clock edge of the slicer under test (phase 0)."""
    return FIRST_EDGE + index * RING_PERIOD


def schedule():
    """Clock edges of each trim step and of each threshold step; the slicer under test is
    clocked once before edge 0, at time zero."""
    trims = [[TRIM_VOTES * step + vote for vote in range(TRIM_VOTES)] for step in range(offset.TRIM_BITS)]
    first_level = trims[-1][-1] + SETTLE_EDGES + 1
    levels = [first_level + step for step in range(LEVEL_STEPS + 1)]
    return trims, levels


def stop_time():
    return edge(schedule()[1][-1]) + READ_DELAY + 100e-12


def write_transmitter(folder, stop):
    bits = int(stop / 500e-12) + 8
    transmission = tx_gen.generate(tx_gen.TxSettings(bits=bits, seed=1, delay=TX_DELAY, rj=0.0,
                                                     common_mode=TX_COMMON_MODE, aggressors=False))
    include = folder / "tx.sp"
    nodes = ("prbs_vp", "prbs_vn", "prbs_a1p", "prbs_a1n", "prbs_a2p", "prbs_a2n")
    tx_gen.write_include(transmission, include, nodes, source_resistors=False, behavioural=True)
    return include


def set_trim(supply):
    lines = []
    for k in range(offset.TRIM_BITS):
        lines += [f"let bit = floor(code/{1 << k}) - 2*floor(code/{2 << k})",
                  f"let volts = {supply}*bit",
                  f"alter vtrim{k} dc = $&volts"]
    return lines


def control(supply, shift=0.0):
    trims, levels = schedule()
    half = supply / 2
    lines = [".control", "set noaskquit", "let code = 32", ""]
    started = False

    def advance(index):
        nonlocal started
        command = "resume" if started else f"tran 10p {stop_time():.4e} 0 40p"
        started = True
        return [f"stop when time = {edge(index) + READ_DELAY + STOP_AFTER_READ + shift:.4e}", command]

    lines.append("* trim search with the ctle inputs open and the far end sending")
    weight = 1 << (offset.TRIM_BITS - 1)
    for step, edges in enumerate(trims):
        if step > 0:
            lines += ["let code = code + " + str(weight)] + set_trim(supply)
        lines += advance(edges[-1])
        reads = []
        for vote, index in enumerate(edges):
            lines.append(f"meas tran vote{vote} find v(q) at={edge(index) + READ_DELAY:.4e}")
            reads.append(f"(vote{vote} gt {half:g})")
        lines += [f"let ones = {' + '.join(reads)}",
                  f"echo trim_step {weight} $&code $&ones {len(edges)}",
                  f"if ones lt {len(edges) / 2:g}",
                  f"  let code = code - {weight}",
                  "end", ""]
        weight //= 2
    lines += set_trim(supply)

    lines += ["* threshold search with the final trim, inputs closed, the victim steady and the aggressors quiet",
              "alter vcal dc = 0",
              "alter vprbs dc = 0",
              f"let low = -{LEVEL_RANGE}",
              f"let high = {LEVEL_RANGE}",
              "let level = 0"]
    for step, index in enumerate(levels):
        if step > 0:
            lines += ["let level = (low + high) / 2"]
        lines += ["alter vlevel dc = $&level"]
        lines += advance(index)
        # the ctle output as the slicer samples it, at its own clock edge behind the phase buffer
        at = "at=$&clock_at"
        lines += [f"meas tran clock_at when v(ph0)={half:g} rise=1 from={edge(index) - 100e-12:.4e}",
                  f"meas tran decision find v(q) at={edge(index) + READ_DELAY:.4e}",
                  f"meas tran outp_now find v(outp) {at}",
                  f"meas tran outn_now find v(outn) {at}",
                  f"meas tran inp_now find v(inp) {at}",
                  f"meas tran inn_now find v(inn) {at}",
                  "let vout = outp_now - outn_now",
                  "let vin = inp_now - inn_now",
                  f"let window_start = clock_at - {MEAN_WINDOW / 2:g}",
                  f"let window_end = clock_at + {MEAN_WINDOW / 2:g}",
                  "meas tran outp_mean avg v(outp) from=$&window_start to=$&window_end",
                  "meas tran outn_mean avg v(outn) from=$&window_start to=$&window_end",
                  "meas tran inp_mean avg v(inp) from=$&window_start to=$&window_end",
                  "meas tran inn_mean avg v(inn) from=$&window_start to=$&window_end",
                  "let out_mean = outp_mean - outn_mean",
                  "let in_mean = inp_mean - inn_mean",
                  f"echo level_step $&level $&decision {supply:g} $&vout $&vin $&out_mean $&in_mean",
                  f"if decision gt {half:g}",
                  "  let high = level",
                  "else",
                  "  let low = level",
                  "end", ""]
    lines += ["resume", "echo bench_done", ".endc"]
    return lines


def clocks(supply):
    """Eight ring-node drives on their phases, each through a copy of the ring's phase buffer,
    loaded as in the lane by its slicer, a second load and the phase line."""
    # a smooth node waveform (tanh of a sine), because the corners of a pulse source would each
    # set a breakpoint, eight to a nanosecond, and cut the time step at every one
    omega = 2 * math.pi / RING_PERIOD
    steepness = 2.2 / (omega * RING_EDGE)
    lines = []
    for phase in range(PHASES):
        # the buffer inverts three times, so its node falls as the clock rises
        rise = FIRST_EDGE + phase * RING_PERIOD / PHASES - RING_PERIOD / 2
        lines += [
            f"bnode{phase} node_src{phase} 0 v = {supply / 2:g}*(1 + tanh({steepness:.4f}*sin({omega:.6e}*(time - {rise:.4e}))))",
            f"rnode{phase} node_src{phase} node{phase} 2k",
            f"xbuffer{phase} node{phase} ph{phase} vdd 0 bench_phase_buffer",
            f"xsecond{phase} ph{phase} vdd 0 bench_second_load",
            f"cw_ph{phase} ph{phase} 0 20f",
        ]
    return lines


def slicers():
    """The slicer under test on ph0 with its own trim lines, and the other seven at code 32 on
    the other phases, data slicers on even phases and edge slicers on odd ones."""
    lines = ["xdut outp outn ph0 q qb t0 t1 t2 t3 t4 t5 vdd 0 slicer",
             "xload_q load_q q vdd 0 sg13g2_inv_1",
             "xload_qb load_qb qb vdd 0 sg13g2_inv_1",
             "cw_q q 0 15f",
             "cw_qb qb 0 2f"]
    for phase in range(1, PHASES):
        lines += [f"xslicer{phase} outp outn ph{phase} q{phase} qb{phase} low low low low low high vdd 0 slicer",
                  "* a demux flop's data input and the route, estimated",
                  f"cw_q{phase} q{phase} 0 17f",
                  f"cw_qb{phase} qb{phase} 0 2f"]
    return lines


def deck(header, netlist, include, supply, shift=0.0):
    lines = [
        "* slicer offset bench",
        f".include {header}",
        f".include {netlist}",
        *phase_buffer(),
        *second_load(),
        "vdd vdd 0 {vdd}",
        "",
        "* bench transmitter straight at the pads, prbs7 or a steady level",
        f".include {include}",
        "vprbs prbs_on 0 dc 1",
        "vlevel level 0 dc 0",
        f"bvp vp_oc 0 v = {TX_COMMON_MODE} + v(prbs_on)*(v(prbs_vp)-{TX_COMMON_MODE}) + v(level)/2",
        f"bvn vn_oc 0 v = {TX_COMMON_MODE} + v(prbs_on)*(v(prbs_vn)-{TX_COMMON_MODE}) - v(level)/2",
        "rtx_vp vp_oc vp_out 50",
        "rtx_vn vn_oc vn_out 50",
        "",
        "* front end",
        "xterm vp_out vn_out inp inn vtt vdd 0 rx_term",
        "xctle inp inn vtt outp outn cal ictle vdd 0 ctle",
        "xbias ictle iref vdd 0 bias",
        "* load of iref, the idac's mirror diode",
        "xidac_diode iref iref vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u",
        "* ctle output bus past the eight slicers, as in the lane",
        "cw_outp outp 0 30f",
        "cw_outn outn 0 30f",
        "",
        "* control bits through standard cells, trim at code 32 to start",
        f"vcal cal_in 0 dc {supply}",
        "xcalbuf cal cal_in vdd 0 sg13g2_buf_1",
    ]
    for k in range(offset.TRIM_BITS):
        lines += [f"vtrim{k} trim_in{k} 0 dc {supply if k == offset.TRIM_BITS - 1 else 0}",
                  f"xtrimbuf{k} t{k} trim_in{k} vdd 0 sg13g2_buf_1"]
    lines += [
        "* static trims of the other seven slicers, one shared buffer for each level",
        "xtielo tie_low vdd 0 sg13g2_tielo",
        "xtiehi tie_high vdd 0 sg13g2_tiehi",
        "xlowbuf low tie_low vdd 0 sg13g2_buf_1",
        "xhighbuf high tie_high vdd 0 sg13g2_buf_1",
        "",
        "* ring phases",
        *clocks(supply),
        "",
        "* slicers",
        *slicers(),
        "",
        # the direct operating point failed in every sample tried and gmin stepping found it, so
        # noopiter skips the failed attempt (about 100 iterations) for the same point
        ".option klu noopiter",
        ".save v(q) v(ph0) v(outp) v(outn) v(inp) v(inn)",
    ]
    lines += control(supply, shift)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def figures(folder):
    """Printed figures from the bench's log in the run folder."""
    log = Path(folder) / LOG
    if not log.is_file():
        raise BenchError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    if "bench_done" not in text.splitlines():
        raise BenchError(f"{log}: the run stopped before the end of its searches")
    if MISSED_STOP in text:
        raise BenchError(f"{log}: the run passed a stop, so later steps read a finished run")
    trim_steps, level_steps = offset.parse_log(text)
    code, at_rail = offset.trim_result(trim_steps)
    result = offset.residual(level_steps)
    return {"trim_code": code, "trim_at_rail": int(at_rail),
            "ctle_offset_out_mv": abs(result["zero_out"]) * 1e3,
            "offset_trimmed_mv": abs(result["offset"]) * 1e3,
            "flip_mv": result["flip_out"] * 1e3, "ctle_gain": result["gain"],
            "resolution_mv": result["resolution"] * 1e3}


def sample_inputs(run):
    """Header, cell netlist, MOS corner and supply of one sample from the run folder that signoff left."""
    header, netlist = Path(run) / "header.spice", Path(run) / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    text = header.read_text()
    processes = set(re.findall(r"\smos_(tt|ss|ff|sf|fs)(?:_mismatch)?\b", text))
    supplies = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    if len(processes) != 1 or len(supplies) != 1:
        raise BenchError(f"{header}: no single MOS corner and vdd ({sorted(processes)}, {supplies})")
    return str(header.resolve()), str(netlist.resolve()), processes.pop(), float(supplies[0])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Slicer offset bench, run by signoff for each corner and sample.")
    parser.add_argument("--again", metavar="RUN",
                        help="run one sample again outside signoff, from the header and cells in its run folder")
    parser.add_argument("--out", metavar="FOLDER", help="run folder for --again")
    options = parser.parse_args(arguments)

    if options.again:
        if not options.out:
            parser.error("--again needs --out")
        folder = Path(options.out).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist, process, supply = sample_inputs(options.again)
        startup = spice_run.kit_startup(folder / "startup")
    else:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"]).resolve()
        try:
            supply = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise BenchError("SIGNOFF_VDD is not set to a number") from None
        header, netlist, process = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_PROCESS"]
        startup = None
    check_inputs(Path(header).read_text(), Path(netlist).read_text(), process, supply)
    include = write_transmitter(folder, stop_time())
    for shift in STOP_SHIFTS:
        spice_run.run(folder, "slicer", deck(header, netlist, include, supply, shift), minutes=MINUTES, env=startup)
        if MISSED_STOP not in (folder / LOG).read_text(errors="replace"):
            break
        print(f"# the run passed a stop with the stops {shift * 1e12:.0f} ps later; run again")

    values = figures(folder)
    if values["trim_at_rail"]:
        print(f"# trim search ended at code {values['trim_code']}, a rail of the range")
    print(f"# flip at {values['flip_mv']:.2f} mV, ctle gain {values['ctle_gain']:.3f}, "
          f"last step {values['resolution_mv']:.3f} mV")
    for name in ("trim_code", "trim_at_rail"):
        print(f"{name} = {values[name]}")
    for name in ("ctle_offset_out_mv", "offset_trimmed_mv"):
        print(f"{name} = {values[name]:.4g}")
    print(f"cpu_s = {spice_run.spent:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice_run.SpiceError, offset.OffsetError, ValueError, OSError) as error:
        print(f"slicer bench: {error}", file=sys.stderr)
        print(f"cpu_s = {spice_run.spent:.1f}")
        sys.exit(1)
