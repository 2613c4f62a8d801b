#!/usr/bin/env python3
"""Demux bench: eight slicer outputs retimed from the ring's phases with 100 ps edges, every bit compared."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import demux_figures as figures  # noqa: E402
import spice_run  # noqa: E402

RING_PERIOD = 2e-9
FIRST_EDGE = 1e-9
# 10 to 90 %, slowed from the ring buffers' own edges
PHASE_EDGE = 100e-12
# clock edge to q at half swing, the slicer at the slow corner with its input at 0.75 V
DECISION_DELAY = 340e-12
# the kit buffer that stands in for the slicer's output adds about this much at typical
DRIVER_DELAY = 100e-12
SLICER_EDGE = 50e-12
SEED_STATE = 0x5A
# reset leaves the reference domain at a time with no relation to the ring
RELEASE = 5.3e-9
PERIODS = 28
MINUTES = 4
BLOCKS = ("demux",)
# at least the PRBS7 period of 127 bits
LEAST_BITS = 128


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def check_inputs(header, netlist, process, supply):
    """The corner's models in the header and the demux as transistors."""
    if f" mos_{process}" not in header:
        raise BenchError(f"the header does not load the {process} MOS models")
    declared = [line.split("=", 1)[1].split()[0] for line in header.splitlines()
                if line.replace(" ", "").lower().startswith(".paramvdd=")]
    if len(declared) != 1 or abs(float(declared[0]) - supply) > 1e-9:
        raise BenchError(f"the header's vdd {declared} does not match SIGNOFF_VDD = {supply}")
    for cell in BLOCKS:
        lines = netlist.splitlines()
        starts = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
        if not starts or not any("sg13_lv_" in line for line in lines[starts[0]:]):
            raise BenchError(f"the netlist holds no {cell} of kit devices")


def phase_rise(k):
    return FIRST_EDGE + k * RING_PERIOD / figures.PHASES


def stop_time():
    return FIRST_EDGE + PERIODS * RING_PERIOD


def phase_sources(supply):
    """Each phase a smooth node waveform (tanh of a sine) behind the phase line's source resistance,
    loaded by its slicer's clock devices and 100 um of wire. A pulse source would set a breakpoint at
    each of its corners, 32 to a ring period."""
    omega = 2 * math.pi / RING_PERIOD
    steepness = 2.197 / (omega * PHASE_EDGE)
    lines = []
    for k in range(figures.PHASES):
        lines += [
            f"bph{k} phs{k} 0 v = {supply / 2:g}*(1 + tanh({steepness:.4f}*sin({omega:.6e}*(time - {phase_rise(k):.4e}))))",
            f"xrph{k} phs{k} ph{k} 0 rppd w=2u l=1.5u $ about 200 ohm, a ring phase buffer's output",
            f"xtail{k} 0 ph{k} 0 0 sg13_lv_nmos w=10u l=0.13u ng=4 as=2.7p ad=1.9p ps=15.8u pd=10.5u $ slicer tail gate",
            f"xpre{k} vdd ph{k} vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.1p ad=0.8p ps=8.1u pd=5.5u $ slicer precharge gates",
            f"cw_ph{k} ph{k} 0 20f",
        ]
    return lines


def slicer_outputs(bits, supply):
    """Each input from a kit buffer whose input switches a decision delay after its own phase, less
    the buffer's delay, with the stream's bit for that phase and period."""
    lines = []
    for name in figures.INPUTS:
        k = figures.INPUT_PHASE[name]
        points = [(0.0, 0)]
        level = 0
        for m in range(PERIODS):
            value = bits[figures.PHASES * m + k]
            if value != level:
                middle = phase_rise(k) + m * RING_PERIOD + DECISION_DELAY - DRIVER_DELAY
                points += [(middle - SLICER_EDGE / 2, level), (middle + SLICER_EDGE / 2, value)]
                level = value
        # a behavioural pwl goes on along its last segment, so it ends on a flat one
        points.append((stop_time() + RING_PERIOD, level))
        text = ", ".join(f"{t:.5e}, {v * supply:g}" for t, v in points)
        lines += [f"b{name} {name}_in 0 v = pwl(time, {text})",
                  f"xdrive_{name} {name} {name}_in vdd 0 sg13g2_buf_1",
                  f"cw_{name} {name} 0 15f"]
    return lines


def deck(header, netlist, bits, supply):
    nets = [f"d{k}" for k in range(4)] + [f"e{k}" for k in range(4)] + [f"ph{k}" for k in range(8)]
    outputs = figures.OUTPUTS
    saved = (["ph0", "ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7", "rstn", "clk250", "clk125"]
             + figures.INPUTS + outputs + [f"xdemux.{name}" for name in ["c2", "c6", *figures.FIRST_HALF]])
    lines = [
        "* demux bench",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "vdemux vdd_demux 0 {vdd}",
        "",
        "* ring phases",
        *phase_sources(supply),
        "",
        "* slicer outputs, 80 um each",
        *slicer_outputs(bits, supply),
        "",
        "* reset from the logic's buffer, 200 um",
        f"brstn rstn_in 0 v = pwl(time, 0, 0, {RELEASE:.4e}, 0, {RELEASE + 30e-12:.4e}, {supply:g}, "
        f"{stop_time() + RING_PERIOD:.4e}, {supply:g})",
        "xdrive_rstn rstn rstn_in vdd 0 sg13g2_buf_4",
        "cw_rstn rstn 0 30f",
        "",
        "xdemux " + " ".join(nets) + " rstn",
        "+ " + " ".join(f"dq{j}" for j in range(8)) + " " + " ".join(f"eq{j}" for j in range(8))
        + " clk250 clk125 vdd_demux 0 demux",
        "",
        "* logic receivers, 100 um each",
    ]
    for name in outputs + ["clk250", "clk125"]:
        lines += [f"xreceive_{name} {name}_r {name} vdd 0 sg13g2_buf_1",
                  f"cw_{name} {name} 0 {'20f' if name.startswith('clk') else '15f'}"]
    lines += [
        "",
        # the flops' dynamic nodes have no path at DC, and with ss transistors at -40 C the operating
        # point found none; 1 Tohm from every node to ground gives them one, and no edge moved at typ
        ".option klu rshunt=1e12",
        ".save " + " ".join(f"v({name})" for name in saved) + " i(vdemux)",
        ".control",
        f"tran 5p {stop_time():.4e} 0 10p",
        "write demux.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def load(path):
    """Waveforms of a rawfile by node name, v(...) taken off."""
    vectors = spice_run.read_raw(path)
    return {name[2:-1] if name.startswith("v(") else name: vector for name, vector in vectors.items()}


def measure(waves, bits, supply):
    """Every figure of the bench from its waveforms. The words read at the first two rising edges of
    clk250 after the release are left out, as the logic's rx reset synchroniser leaves them out."""
    names = (["rstn", "clk250", "clk125", "xdemux.c2", "xdemux.c6"] + [f"ph{k}" for k in range(8)]
             + figures.INPUTS + figures.OUTPUTS + [f"xdemux.{name}" for name in figures.FIRST_HALF])
    figures.check_waves(waves, names)
    released = figures.release(waves, supply)
    read = figures.words(waves, supply, released)[2:]
    errors, checked, first_wrong = figures.compare(read, bits, FIRST_EDGE, RING_PERIOD)
    if checked < LEAST_BITS:
        raise BenchError(f"only {checked} bits compared, fewer than {LEAST_BITS}")
    begin = FIRST_EDGE + RING_PERIOD
    setup, hold = figures.input_margins(waves, supply, begin)
    output_setup, output_hold = figures.output_margins(waves, supply, [time for time, _ in read])
    running = released + 4 * RING_PERIOD
    fastest, slowest = figures.decision_delays(waves, supply, begin, RING_PERIOD)
    values = {
        "bit_errors": errors,
        "bits_checked": checked,
        "input_setup_ps": setup * 1e12,
        "input_hold_ps": hold * 1e12,
        "output_setup_ps": output_setup * 1e12,
        "output_hold_ps": output_hold * 1e12,
        "align_margin_mv": figures.align_margin(waves, supply, begin) * 1e3,
        "phase_edge_ps": figures.phase_edges(waves, supply, begin) * 1e12,
        "decision_delay_min_ps": fastest * 1e12,
        "decision_delay_max_ps": slowest * 1e12,
        "clk250_mhz": figures.clock_rate(waves, "clk250", supply, running) * 1e-6,
        "clk125_mhz": figures.clock_rate(waves, "clk125", supply, running) * 1e-6,
    }
    if values["phase_edge_ps"] < 0.95 * PHASE_EDGE * 1e12:
        raise BenchError(f"a phase edge at the demux took {values['phase_edge_ps']:.0f} ps, "
                         f"faster than the {PHASE_EDGE * 1e12:.0f} ps the bench must give")
    return values, first_wrong


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    supply = float(env["SIGNOFF_VDD"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    check_inputs(Path(header).read_text(), Path(netlist).read_text(), env["SIGNOFF_PROCESS"], supply)
    bits = figures.stream(figures.PHASES * PERIODS + 16, SEED_STATE)
    spice_run.run(folder, "demux", deck(header, netlist, bits, supply), raw="demux.raw",
                  tstop=stop_time(), minutes=MINUTES)
    waves = load(folder / "demux.raw")

    values, first_wrong = measure(waves, bits, supply)
    if first_wrong:
        time, word, expected = first_wrong
        show = "".join("x" if bit is None else str(bit) for bit in word)
        print(f"# first wrong word at {time * 1e9:.3f} ns: {show} against {''.join(map(str, expected))}")
    time, current = waves["time"], -waves["i(vdemux)"]
    values["power_uw"] = float(((current[1:] + current[:-1]) / 2 * (time[1:] - time[:-1])).sum()
                               / (time[-1] - time[0])) * supply * 1e6
    for name in ("bit_errors", "bits_checked"):
        print(f"{name} = {values[name]}")
    for name, value in values.items():
        if name not in ("bit_errors", "bits_checked"):
            print(f"{name} = {value:.4g}")
    print(f"cpu_s = {spice_run.spent:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, figures.DemuxError, spice_run.SpiceError, ValueError, OSError) as error:
        print(f"demux bench: {error}", file=sys.stderr)
        print(f"cpu_s = {spice_run.spent:.1f}")
        sys.exit(1)
