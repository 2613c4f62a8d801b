#!/usr/bin/env python3
"""Eye bench of the front end: bench TX, package trace with both aggressors, rx_term, ctle and
bias, with the eight slicers clocked as the ctle's load. Prints the eye at the ctle output and
the ctle's small-signal figures."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import eye  # noqa: E402
import tx_gen  # noqa: E402

UNIT_INTERVAL = 500e-12
RING_PERIOD = 2e-9
TX_DELAY = 1e-9
SETTLE = 4e-9
BITS = 136
AGGRESSOR_SEEDS = (1,)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(RuntimeError):
    pass


def worst(results):
    """Narrowest width and lowest height over a list of eyes (they may come from different runs)."""
    if not results:
        raise ValueError("no eye to judge")
    return {"width_ui": min(r["width_ui"] for r in results),
            "height": min(r["height"] for r in results)}


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def check_inputs(header, netlist):
    """The header must be this corner's and every block of the bench a transistor netlist."""
    process = os.environ.get("SIGNOFF_PROCESS", "")
    temperature = os.environ.get("SIGNOFF_TEMP", "")
    text = Path(header).read_text()
    if not process or f"cornerMOSlv.lib mos_{process}" not in text:
        raise BenchError(f"{header} does not load the {process or 'unset'} MOS corner")
    temperatures = [line.split()[1] for line in text.splitlines() if line.startswith(".temp ")]
    try:
        matched = any(float(value) == float(temperature) for value in temperatures)
    except ValueError:
        matched = False
    if not matched:
        raise BenchError(f"{header} does not set the temperature {temperature or 'unset'}")
    cells = Path(netlist).read_text().lower().split(".subckt ")[1:]
    found = {cell.split()[0]: cell.split(".ends")[0] for cell in cells}
    for name in ("rx_term", "ctle", "bias", "slicer"):
        if name not in found:
            raise BenchError(f"{netlist} holds no subcircuit {name}")
        if "sg13_lv_" not in found[name] and name != "rx_term":
            raise BenchError(f"{name} in {netlist} holds no kit transistor")
    if "rppd" not in found["rx_term"] or "diodevdd" not in found["rx_term"]:
        raise BenchError(f"rx_term in {netlist} holds no kit resistor or esd diode")


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"]
    for name in OSDI:
        path = osdi / name
        if not path.is_file():
            raise BenchError(f"kit model {path} is missing")
        lines.append(f"osdi '{path}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def front_end(header, netlist, clocks_running):
    """The lines shared by both decks: rx_term, ctle, bias, the slicers and their clocks."""
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'channel' / 'package_trace.sp'}",
        "* own supplies, so that each block's current can be read",
        "vdd vdd 0 {vdd}",
        "vdd_term vdd_term 0 {vdd}",
        "vdd_ctle vdd_ctle 0 {vdd}",
        "vdd_bias vdd_bias 0 {vdd}",
        "",
        "* channel, aggressors ended in 50 ohm at the far end",
        "xchannel vp_in vn_in a1p_in a1n_in a2p_in a2n_in vp_out vn_out a1p_out a1n_out a2p_out a2n_out 0"
        " package_trace",
        "vfar far 0 0.8",
        "rfar_a1p a1p_out far 50",
        "rfar_a1n a1n_out far 50",
        "rfar_a2p a2p_out far 50",
        "rfar_a2n a2n_out far 50",
        "",
        "* front end",
        "xterm vp_out vn_out inp inn vtt vdd_term 0 rx_term",
        "xctle inp inn vtt outp outn cal ictle vdd_ctle 0 ctle",
        "xbias ictle iref vdd_bias 0 bias",
        "* the idac's mirror diode stands in as the load of iref",
        "xidac_diode iref iref vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u",
        "",
        "* control bits from standard cells, cal low, trims at code 32",
        "xtielo low vdd 0 sg13g2_tielo",
        "xtiehi high vdd 0 sg13g2_tiehi",
        "xcalbuf cal low vdd 0 sg13g2_buf_1",
        "xtrim0 trim0 low vdd 0 sg13g2_buf_1",
        "xtrim5 trim5 high vdd 0 sg13g2_buf_1",
        "",
        "* wire loads from the ctle to the slicers, estimated",
        "cw_outp outp 0 30f",
        "cw_outn outn 0 30f",
        "",
        "* eight slicers, each clocked through a phase buffer and loaded by the next stage",
    ]
    for phase in range(8):
        if clocks_running:
            delay = phase * RING_PERIOD / 8
            lines.append(f"vphase{phase} phase_in{phase} 0 pulse(0 {{vdd}} {delay:.4e} 30p 30p"
                         f" {RING_PERIOD / 2 - 30e-12:.4e} {RING_PERIOD:.4e})")
        else:
            lines.append(f"vphase{phase} phase_in{phase} 0 0")
        lines += [
            f"xphase{phase} ph{phase} phase_in{phase} vdd 0 sg13g2_buf_4",
            f"xslicer{phase} outp outn ph{phase} q{phase} qb{phase}"
            f" trim0 trim0 trim0 trim0 trim0 trim5 vdd 0 slicer",
            f"xload_q{phase} load_q{phase} q{phase} vdd 0 sg13g2_inv_1",
            f"xload_qb{phase} load_qb{phase} qb{phase} vdd 0 sg13g2_inv_1",
        ]
    return lines


def transient_deck(header, netlist, include, stop):
    lines = ["* eye bench, transient"]
    lines += front_end(header, netlist, clocks_running=True)
    lines += [
        "",
        "* bench transmitter",
        f".include {include}",
        "",
        ".option klu",
        ".save v(outp) v(outn) v(inp) v(inn)",
        ".control",
        f"tran 10p {stop:.4e} 0 40p",
        "wrdata wave.txt v(outp) v(outn) v(inp) v(inn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ac_deck(header, netlist):
    lines = ["* eye bench, ctle small signal"]
    lines += front_end(header, netlist, clocks_running=False)
    lines += [
        "",
        "* bench transmitter at its common mode with a differential ac drive",
        "vtx_vp tx_vp 0 dc 0.8 ac 0.5",
        "vtx_vn tx_vn 0 dc 0.8 ac -0.5",
        "rtx_vp tx_vp vp_in 50",
        "rtx_vn tx_vn vn_in 50",
        "vtx_a1 tx_a 0 0.8",
        "rtx_a1p tx_a a1p_in 50",
        "rtx_a1n tx_a a1n_in 50",
        "rtx_a2p tx_a a2p_in 50",
        "rtx_a2n tx_a a2n_in 50",
        "",
        ".control",
        "op",
        "print v(outp) v(outn) v(vtt) i(vdd_term) i(vdd_ctle) i(vdd_bias)",
        "ac dec 40 1meg 20g",
        "wrdata ac.txt vr(outp) vi(outp) vr(outn) vi(outn) vr(inp) vi(inp) vr(inn) vi(inn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, deck, expect):
    (folder / f"{name}.sp").write_text(deck)
    for path in expect:
        (folder / path).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice {name}.sp exited with {result.returncode}, see {folder / name}.log")
    for marker in ("Error", "error:", "Simulation interrupted", "Timestep too small"):
        if marker in text:
            line = next(l for l in text.splitlines() if marker in l)
            raise BenchError(f"ngspice {name}.sp: {line.strip()}")
    for path in expect:
        if not (folder / path).is_file():
            raise BenchError(f"ngspice {name}.sp wrote no {path}")
    return text


def read_table(path, columns):
    if not Path(path).is_file():
        raise BenchError(f"{path}: no such file")
    try:
        table = np.loadtxt(path)
    except ValueError as error:
        raise BenchError(f"{path}: not a table of numbers ({error})") from None
    if table.ndim != 2 or table.shape[1] < 2 * columns or len(table) < 10:
        raise BenchError(f"{path}: expected {columns} wrdata columns, got shape {table.shape}")
    return table


def ctle_response(path):
    """Frequency and differential gain (outp - outn) / (inp - inn)."""
    # wrdata puts the scale before every vector: f, re(outp), f, im(outp), f, re(outn), ...
    table = read_table(path, 8)
    frequency = table[:, 0]
    values = [table[:, 4 * k + 1] + 1j * table[:, 4 * k + 3] for k in range(4)]
    return frequency, (values[0] - values[1]) / (values[2] - values[3])


def fit_zero_poles(frequency, gain, low=1e7, high=4e9):
    """A0, fz, fp1, fp2 of A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), fitted to the magnitude in dB.

    The stage has a second pole close to the first, so a free linear fit returns a complex pair.
    The model wants real poles, so the fit searches a log grid of real ones, then refines it.
    """
    pick = (frequency >= low) & (frequency <= high)
    if pick.sum() < 8:
        raise BenchError("too few ac points to fit the ctle")
    f = frequency[pick]
    target = 20 * np.log10(np.abs(gain[pick]))

    def shape(fz, fp1, fp2):
        ratio = lambda corner: 10 * np.log10(1 + (f[None, :] / corner[:, None]) ** 2)
        return ratio(fz) - ratio(fp1) - ratio(fp2)

    centre = np.log10([3e8, 1e9, 3e9])
    span = 1.5
    for _ in range(6):
        axes = [np.linspace(c - span, c + span, 25) for c in centre]
        grid = np.array(np.meshgrid(*axes, indexing="ij")).reshape(3, -1)
        grid = grid[:, grid[1] <= grid[2]]
        curves = shape(*(10 ** grid))
        offset = (target[None, :] - curves).mean(axis=1)
        error = np.abs(target[None, :] - curves - offset[:, None]).max(axis=1)
        best = int(np.argmin(error))
        centre = grid[:, best]
        span /= 4
    fz, fp1, fp2 = 10 ** centre
    return {"a0": float(10 ** (offset[best] / 20)), "fz": float(fz), "fp1": float(fp1),
            "fp2": float(fp2), "fit_error_db": float(error[best])}


def operating_point(log, names):
    values = {}
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            values[words[0].strip()] = float(words[1])
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the ac run printed no {', '.join(missing)}")
    return values


def small_signal(folder, header, netlist):
    log = run_ngspice(folder, "ac", ac_deck(header, netlist), ["ac.txt"])
    point = operating_point(log, ("v(outp)", "v(outn)", "v(vtt)", "i(vdd_term)", "i(vdd_ctle)",
                                  "i(vdd_bias)"))
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(supply):
        raise BenchError("SIGNOFF_VDD is not set")
    frequency, gain = ctle_response(folder / "ac.txt")
    magnitude = 20 * np.log10(np.abs(gain))
    dc = float(np.interp(math.log10(1e6), np.log10(frequency), magnitude))
    at_1g = float(np.interp(9.0, np.log10(frequency), magnitude))
    figures = {"ctle_output_cm_v": (point["v(outp)"] + point["v(outn)"]) / 2, "vtt_v": point["v(vtt)"],
               "term_power_mw": -point["i(vdd_term)"] * supply * 1e3,
               "ctle_power_mw": -point["i(vdd_ctle)"] * supply * 1e3,
               "bias_power_mw": -point["i(vdd_bias)"] * supply * 1e3,
               "ctle_dc_gain_db": dc, "ctle_peaking_db": at_1g - dc,
               "ctle_peak_frequency_ghz": float(frequency[np.argmax(magnitude)] / 1e9)}
    fit = fit_zero_poles(frequency, gain)
    figures.update({"ctle_fit_a0": fit["a0"], "ctle_fit_fz_mhz": fit["fz"] / 1e6,
                    "ctle_fit_fp1_mhz": fit["fp1"] / 1e6, "ctle_fit_fp2_mhz": fit["fp2"] / 1e6,
                    "ctle_fit_error_db": fit["fit_error_db"]})
    return figures


def one_eye(folder, header, netlist, seed):
    name = f"eye_seed{seed}"
    include = folder / f"tx_seed{seed}.sp"
    bits_path = folder / f"bits_seed{seed}.txt"
    # the row is the deterministic eye, random jitter is the model's
    transmission = tx_gen.generate(tx_gen.TxSettings(bits=BITS, seed=seed, delay=TX_DELAY, rj=0.0))
    tx_gen.write_include(transmission, include)
    tx_gen.write_bits(transmission, bits_path)
    stop = TX_DELAY + BITS * UNIT_INTERVAL
    run_ngspice(folder, name, transient_deck(header, netlist, include, stop), ["wave.txt"])
    wave = folder / f"wave_seed{seed}.txt"
    (folder / "wave.txt").rename(wave)
    table = read_table(wave, 4)
    if table[-1, 0] < stop - UNIT_INTERVAL:
        raise BenchError(f"{wave} ends at {table[-1, 0]:.3e} s, before {stop:.3e} s")
    bits = transmission.pairs["victim"].bits
    # bit k starts at TX_DELAY + k UI, so shift the time axis to put bit 0 at zero
    time = table[:, 0] - TX_DELAY
    result = eye.measure(time, table[:, 1] - table[:, 3], UNIT_INTERVAL, bits,
                         start=SETTLE, max_latency=8)
    pads = eye.measure(time, table[:, 5] - table[:, 7], UNIT_INTERVAL, bits,
                       start=SETTLE, max_latency=8)
    return result, pads


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    write_spiceinit(folder)
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    check_inputs(header, netlist)

    figures = small_signal(folder, header, netlist)
    eyes, inputs = [], []
    for seed in AGGRESSOR_SEEDS:
        result, pads = one_eye(folder, header, netlist, seed)
        eyes.append(result)
        inputs.append(pads)
        print(f"# aggressor seed {seed}: width {result['width_ui']:.3f} UI, "
              f"height {result['height'] * 1e3:.1f} mV at the ctle output")
    ctle = worst(eyes)
    pads = worst(inputs)
    figures.update({"width_ui": ctle["width_ui"], "height_mv": ctle["height"] * 1e3,
                    "eye_bits": min(r["count"] for r in eyes),
                    "input_width_ui": pads["width_ui"], "input_height_mv": pads["height"] * 1e3})
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, eye.EyeError, ValueError, OSError) as error:
        print(f"eye bench: {error}", file=sys.stderr)
        sys.exit(1)
