#!/usr/bin/env python3
"""Slicer offset bench, run by signoff for each corner and mismatch sample."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import offset  # noqa: E402
import tx_gen  # noqa: E402

RING_PERIOD = 2e-9
FIRST_EDGE = 2e-9
TX_DELAY = 1e-9
TX_COMMON_MODE = 0.8
TRIM_VOTES = 3
SETTLE_EDGES = 5
LEVEL_RANGE = 0.2
LEVEL_STEPS = 9
# read q this long after its clock edge, and change the controls 50 ps later
READ_DELAY = 0.95e-9
OTHER_SLICERS_LOAD = "35f"
CLOCK_LOAD = "8f"
BLOCKS = ("rx_term", "ctle", "bias", "slicer")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(RuntimeError):
    pass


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


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"]
    for name in OSDI:
        path = osdi / name
        if not path.is_file():
            raise BenchError(f"kit model {path} is missing")
        lines.append(f"osdi '{path}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def edge(index):
    return FIRST_EDGE + index * RING_PERIOD


def schedule():
    """Clock edges of each trim step and of each threshold step; edge 0 is a warm-up decision."""
    trims = [[1 + TRIM_VOTES * step + vote for vote in range(TRIM_VOTES)] for step in range(offset.TRIM_BITS)]
    first_level = trims[-1][-1] + SETTLE_EDGES + 1
    levels = [first_level + step for step in range(LEVEL_STEPS + 1)]
    return trims, levels


def write_transmitter(folder, stop):
    bits = int(stop / 500e-12) + 8
    transmission = tx_gen.generate(tx_gen.TxSettings(bits=bits, seed=1, delay=TX_DELAY, rj=0.0,
                                                     common_mode=TX_COMMON_MODE))
    include = folder / "tx.sp"
    nodes = ("prbs_vp", "prbs_vn", "prbs_a1p", "prbs_a1n", "prbs_a2p", "prbs_a2n")
    tx_gen.write_include(transmission, include, nodes, source_resistors=False)
    return include


def set_trim(supply):
    lines = []
    for k in range(offset.TRIM_BITS):
        lines += [f"let bit = floor(code/{1 << k}) - 2*floor(code/{2 << k})",
                  f"let volts = {supply}*bit",
                  f"alter vtrim{k} dc = $&volts"]
    return lines


def control(supply):
    trims, levels = schedule()
    half = supply / 2
    lines = [".control", "set noaskquit", "let code = 32", ""]
    started = False

    def advance(index):
        nonlocal started
        command = "resume" if started else f"tran 10p {edge(levels[-1]) + RING_PERIOD:.4e} 0 25p"
        started = True
        return [f"stop when time = {edge(index) + READ_DELAY + 50e-12:.4e}", command]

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
        at = f"at={edge(index):.4e}"
        lines += [f"meas tran decision find v(q) at={edge(index) + READ_DELAY:.4e}",
                  f"meas tran outp_now find v(outp) {at}",
                  f"meas tran outn_now find v(outn) {at}",
                  f"meas tran inp_now find v(inp) {at}",
                  f"meas tran inn_now find v(inn) {at}",
                  "let vout = outp_now - outn_now",
                  "let vin = inp_now - inn_now",
                  f"echo level_step $&level $&decision {supply:g} $&vout $&vin",
                  f"if decision gt {half:g}",
                  "  let high = level",
                  "else",
                  "  let low = level",
                  "end", ""]
    lines += ["resume", "echo bench_done", ".endc"]
    return lines


def deck(header, netlist, include, supply):
    lines = [
        "* slicer offset bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'channel' / 'package_trace.sp'}",
        "vdd vdd 0 {vdd}",
        "",
        "* bench transmitter, the victim sends prbs7 or a steady level",
        f".include {include}",
        "vprbs prbs_on 0 dc 1",
        "vlevel level 0 dc 0",
        f"bvp vp_oc 0 v = {TX_COMMON_MODE} + v(prbs_on)*(v(prbs_vp)-{TX_COMMON_MODE}) + v(level)/2",
        f"bvn vn_oc 0 v = {TX_COMMON_MODE} + v(prbs_on)*(v(prbs_vn)-{TX_COMMON_MODE}) - v(level)/2",
    ]
    for line in ("a1p", "a1n", "a2p", "a2n"):
        lines.append(f"b{line} {line}_oc 0 v = {TX_COMMON_MODE} + v(prbs_on)*(v(prbs_{line})-{TX_COMMON_MODE})")
    for line in ("vp", "vn", "a1p", "a1n", "a2p", "a2n"):
        lines.append(f"rtx_{line} {line}_oc {line}_in 50")
    lines += [
        "",
        "* channel, aggressors ended in 50 ohm",
        "xchannel vp_in vn_in a1p_in a1n_in a2p_in a2n_in vp_out vn_out a1p_out a1n_out a2p_out a2n_out 0"
        " package_trace",
        f"vfar far 0 {TX_COMMON_MODE}",
        "rfar_a1p a1p_out far 50",
        "rfar_a1n a1n_out far 50",
        "rfar_a2p a2p_out far 50",
        "rfar_a2n a2n_out far 50",
        "",
        "* front end",
        "xterm vp_out vn_out inp inn vtt vdd 0 rx_term",
        "xctle inp inn vtt outp outn cal ictle vdd 0 ctle",
        "xbias ictle iref vdd 0 bias",
        "* load of iref, the idac's mirror diode",
        "xidac_diode iref iref vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u",
        "",
        "* wire and the other seven slicers' inputs, estimated",
        "cw_outp outp 0 30f",
        "cw_outn outn 0 30f",
        f"cs_outp outp 0 {OTHER_SLICERS_LOAD}",
        f"cs_outn outn 0 {OTHER_SLICERS_LOAD}",
        "",
        "* control bits through standard cells, trim at code 32 to start",
        f"vcal cal_in 0 dc {supply}",
        "xcalbuf cal cal_in vdd 0 sg13g2_buf_1",
    ]
    for k in range(offset.TRIM_BITS):
        lines += [f"vtrim{k} trim_in{k} 0 dc {supply if k == offset.TRIM_BITS - 1 else 0}",
                  f"xtrimbuf{k} t{k} trim_in{k} vdd 0 sg13g2_buf_1"]
    lines += [
        "",
        "* clock through a phase buffer",
        f"vclock clock_in 0 pulse(0 {{vdd}} {FIRST_EDGE - 15e-12:.4e} 30p 30p"
        f" {RING_PERIOD / 2 - 30e-12:.4e} {RING_PERIOD:.4e})",
        "xclockbuf clk clock_in vdd 0 sg13g2_buf_8",
        "* the demux's flop clock pins and wire, estimated",
        f"cw_clk clk 0 {CLOCK_LOAD}",
        "",
        "* slicer and its next stage",
        "xdut outp outn clk q qb t0 t1 t2 t3 t4 t5 vdd 0 slicer",
        "xload_q load_q q vdd 0 sg13g2_inv_1",
        "xload_qb load_qb qb vdd 0 sg13g2_inv_1",
        "",
        ".option klu",
        ".save v(q) v(outp) v(outn) v(inp) v(inn)",
    ]
    lines += control(supply)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice {name}.sp exited with {result.returncode}, see {folder / name}.log")
    for marker in ("Error", "error:", "Simulation interrupted", "Timestep too small", "failed!"):
        if marker in output:
            line = next(l for l in output.splitlines() if marker in l)
            raise BenchError(f"ngspice {name}.sp: {line.strip()}")
    if "bench_done" not in output.splitlines():
        raise BenchError(f"ngspice {name}.sp stopped before the end of its searches")
    return output


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not set to a number") from None
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    check_inputs(Path(header).read_text(), Path(netlist).read_text(), env["SIGNOFF_PROCESS"], supply)
    write_spiceinit(folder)
    trims, levels = schedule()
    include = write_transmitter(folder, edge(levels[-1]) + RING_PERIOD)
    log = run_ngspice(folder, "slicer", deck(header, netlist, include, supply))

    trim_steps, level_steps = offset.parse_log(log)
    code, at_rail = offset.trim_result(trim_steps)
    result = offset.residual(level_steps)
    if at_rail:
        print(f"# trim search ended at code {code}, a rail of the range")
    print(f"# flip at {result['flip_out'] * 1e3:.2f} mV, zero input at {result['zero_out'] * 1e3:.2f} mV, "
          f"ctle gain {result['gain']:.3f}, last step {result['resolution'] * 1e3:.3f} mV")
    print(f"trim_code = {code}")
    print(f"trim_at_rail = {int(at_rail)}")
    print(f"ctle_offset_out_mv = {abs(result['zero_out']) * 1e3:.4g}")
    print(f"offset_trimmed_mv = {abs(result['offset']) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, offset.OffsetError, ValueError, OSError) as error:
        print(f"slicer bench: {error}", file=sys.stderr)
        sys.exit(1)
