"""Idac bench: every code at DC into the ring's diode, code-step settling and glitch, and headroom."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import idac_figures as figures  # noqa: E402
import spice_run  # noqa: E402

# codes held HOLD_NS each; the steps judged are a 16-code carry, the mid-scale carry and a kick of two
CODES = [447, 448, 447, 511, 512, 514, 512, 511]
STEPS = [(447, 448), (448, 447), (511, 512), (512, 511), (512, 514), (514, 512)]
HOLD_NS = 2.25
TAIL_NS = 0.25
EDGE_NS = 0.05
SETTLE_MINUTES = 2

# devices whose headroom is printed at code 1023, by level
LEVELS = {
    "offset": ["xcore.xoffset"],
    "segment": [f"xcore.xseg{k}" for k in range(figures.SEGMENTS)],
    "cascode": [f"xcore.xcas{k}" for k in range(figures.SEGMENTS)],
    "finger": [f"xcore.xfin{k}" for k in range(figures.FINGERS)],
    "lsb": [f"xcore.xlsb{j}" for j in range(figures.LSB_UNITS)],
}


def fail(message):
    print(f"idac_bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"{', '.join(missing)} not set")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"]))


def bit_wave(codes, bit, vdd):
    level = (codes[0] >> bit) & 1
    points = [f"0 {level * vdd}"]
    for index, code in enumerate(codes[1:], start=1):
        new = (code >> bit) & 1
        if new != level:
            time = index * HOLD_NS
            points += [f"{time:.3f}n {level * vdd}", f"{time + EDGE_NS:.3f}n {new * vdd}"]
            level = new
    return " ".join(points)


def settle_deck(header, netlist, vdd, codes, data_name):
    lines = [
        "idac code steps into the ring's diode",
        f".include {header.resolve()}",
        f".include {netlist.resolve()}",
        "",
        f"vsupply vdd 0 {vdd}",
    ]
    lines += figures.bias_lines(vdd)
    lines += figures.load_lines(netlist.read_text())
    lines.append("cw_iin iin 0 10f")
    lines.append("xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 r0 r1 r2 iout iref vdd 0 idac")
    lines += figures.code_buffers(vdd)
    lines += figures.range_buffers(figures.NOMINAL_RANGE)
    lines += [f"vcode{bit} a{bit} 0 pwl({bit_wave(codes, bit, vdd)})" for bit in range(figures.BITS)]
    stop = len(codes) * HOLD_NS
    lines += [
        "",
        # the 1% band of a one-LSB step is 0.3 nA on 100 uA, far below the default tolerances
        ".option reltol=1e-5 abstol=1e-14",
        # the trapezoidal rule leaves about 57 nA of numerical ringing on iout after a step
        ".option method=gear",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=12",
        f"tran 10p {stop:.3f}n 0 100p",
        f"wrdata {data_name} i(vmeas) {figures.gate_probes()}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), stop * 1e-9


def headroom_lines():
    """Control lines that print each level's vds and vdsat at the last point of the whole-cell check."""
    lines = []
    for devices in LEVELS.values():
        for device in devices:
            instance = f"@n.xidac.{device}.nsg13_lv_pmos"
            lines.append(f'echo "headroom {device} vds = $&{instance}[vds] vdsat = $&{instance}[vdss]"')
    return lines


def main():
    header, netlist, vdd, folder = environment()
    text = netlist.read_text()
    for cell in ("idac", "bias", "ring"):
        try:
            figures.subckt_body(text, cell)
        except figures.FigureError as error:
            fail(str(error))

    try:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        currents, supply = figures.run_sweep(header, netlist, vdd, folder)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        sweep_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        results = figures.figures(currents)
        results["power_uw"] = supply[figures.MID_CODE] * vdd * 1e6
        # the check ends at code 1023, where each level's headroom is printed
        results["cell_core_lsb"], check_log = figures.run_check(header, netlist, vdd, folder, currents,
                                                                after=headroom_lines())

        deck, stop = settle_deck(header, netlist, vdd, CODES, "idac_steps.txt")
        spice_run.run(folder, "idac_steps", deck, expect=["idac_steps.txt"], tstop=stop, minutes=SETTLE_MINUTES)
        wave = figures.read_table(folder / "idac_steps.txt", ["i"] + figures.core_ports())
        # the decoder at the end of every hold, against the pattern the sweep gave the core
        ends = (np.arange(len(CODES)) + 1) * HOLD_NS * 1e-9 - EDGE_NS * 1e-9
        gates = np.array([[np.interp(end, wave["time"], wave[port]) for port in figures.core_ports()]
                          for end in ends])
        figures.check_decoder(gates, CODES, vdd)
        _, _, lsb = figures.linearity(currents)
        worst = 0.0
        largest = 0.0
        for index in range(1, len(CODES)):
            if (CODES[index - 1], CODES[index]) not in STEPS:
                continue
            start = index * HOLD_NS * 1e-9
            took, _ = figures.settle_time(wave["time"], wave["i"], start, start + HOLD_NS * 1e-9, TAIL_NS * 1e-9)
            glitch = figures.step_excursion(wave["time"], wave["i"], start, start + HOLD_NS * 1e-9,
                                            TAIL_NS * 1e-9, lsb)
            print(f"glitch_{CODES[index - 1]}_{CODES[index]}_lsb = {glitch:.4g}")
            largest = max(largest, glitch)
            # a step still moving in the tail is printed at the hold time, a bound it exceeds
            if took == float("inf"):
                print(f"idac_bench: {CODES[index - 1]} to {CODES[index]} has not settled within "
                      f"{HOLD_NS - TAIL_NS:g} ns", file=sys.stderr)
                took = HOLD_NS * 1e-9
            print(f"settle_{CODES[index - 1]}_{CODES[index]}_ns = {took * 1e9:.4g}")
            worst = max(worst, took)
        results["settle_ns"] = worst * 1e9
        results["glitch_lsb"] = largest

        for level, margin in figures.headroom(check_log, LEVELS).items():
            results[f"headroom_{level}_mv"] = margin * 1e3
    except (figures.FigureError, spice_run.SpiceError) as error:
        fail(str(error))

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sweep_cpu_s = {sweep_cpu:.4g}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.4g}")


if __name__ == "__main__":
    main()
