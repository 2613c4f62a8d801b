"""Idac bench: every range at mid-scale, every code at DC at the ranges judged, code steps and headroom."""

import os
import re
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


def first_sample(header):
    """True unless signoff's header names a mismatch sample other than the first."""
    lines = header.read_text().splitlines()
    match = re.match(r"^\*.*\bsample\s+(\d+)\s*$", lines[0]) if lines else None
    return match is None or int(match[1]) == 1


def show(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}", flush=True)


def finish(sweep_cpu):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sweep_cpu_s = {sweep_cpu:.4g}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.4g}")


def settle_deck(header, netlist, vdd, codes, data_name, range_code=figures.NOMINAL_RANGE):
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
    lines += figures.range_buffers(range_code)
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


def main():
    header, netlist, vdd, folder = environment()
    text = netlist.read_text()
    for cell in ("idac", "bias", "ring"):
        try:
            figures.subckt_body(text, cell)
        except figures.FigureError as error:
            fail(str(error))

    try:
        # every range at code 512, then the full sweep at the ranges that the range search can keep here
        outputs, references, range_log = figures.run_ranges(header, netlist, vdd, folder)
        results = figures.range_figures(outputs, references)
        results["iout_per_iref"] = results[f"iout_per_iref_r{figures.NOMINAL_RANGE}"]
        results["iout_per_iref_ppm_per_mv"] = figures.supply_sensitivity(range_log, results["iout_per_iref"])
        judged = figures.judged_ranges(outputs)
        results["ranges_judged_low"] = min(judged)
        results["ranges_judged_high"] = max(judged)

        # the top judged range carries the most current, so the whole cell, the headroom of every level at
        # code 1023 and the code steps run there; the figures so far are printed before the sweeps, which
        # stop on their CPU limit where the core needs gmin stepping at every code
        top = max(judged)
        levels = figures.level_devices(top)
        switches = figures.switch_devices(top)
        lines = figures.headroom_lines({**levels, "switch": switches})
        cell_currents, cell_log = figures.run_cell(header, netlist, vdd, folder / f"range{top}", after=lines,
                                                   range_code=top)
        margins = figures.headroom(cell_log, {name: [device for device, _ in devices]
                                              for name, devices in levels.items()})
        for level, margin in margins.items():
            results[f"headroom_{level}_mv"] = margin * 1e3
        # the top ranges switch no group in
        if switches:
            results["reference_switch_mv"] = figures.switch_drop(cell_log, [device for device, _ in switches]) * 1e3
        show(results)
        results.clear()

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        per_range = {}
        sweeps = {}
        for range_code in judged:
            sweeps[range_code] = figures.run_sweep(header, netlist, vdd, folder / f"range{range_code}", range_code)
            per_range[range_code] = figures.figures(sweeps[range_code][0])
            for name, value in per_range[range_code].items():
                results[f"{name}_r{range_code}"] = value
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        sweep_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        results.update(figures.worst_over_ranges(per_range))
        currents, supply = sweeps[top]
        results["power_uw"] = supply[figures.MID_CODE] * vdd * 1e6
        results["cell_core_lsb"] = figures.check_cell(cell_currents, currents)

        # the code steps take about 30 CPU s, so they run on the first mismatch sample alone
        if not first_sample(header):
            show(results)
            finish(sweep_cpu)
            return
        deck, stop = settle_deck(header, netlist, vdd, CODES, "idac_steps.txt", top)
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
    except (figures.FigureError, spice_run.SpiceError) as error:
        fail(str(error))

    show(results)
    finish(sweep_cpu)


if __name__ == "__main__":
    main()
