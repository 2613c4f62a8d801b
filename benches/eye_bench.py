#!/usr/bin/env python3
"""Eye bench of the front end: bench TX, package trace with both aggressors, rx_term, ctle and
bias, with the eight slicers clocked as the ctle's load. Prints the eye at the ctle output and
the ctle's small-signal figures."""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import eye  # noqa: E402
import spice_run  # noqa: E402
from model_inputs import fit_zero_poles  # noqa: E402
from prbs import prbs_bits  # noqa: E402
import tx_gen  # noqa: E402

UNIT_INTERVAL = 500e-12
RING_PERIOD = 2e-9
TX_DELAY = 1e-9
SETTLE = 4e-9
# phases a UI at which the eye is judged, 3.9 ps apart
EYE_PHASES = 128
BITS = 136
AGGRESSOR_SEEDS = (1,)
# worst of the 4 x 4 sweep of both aggressors' phases at slow (make eye-phases, doc/eye_phases.md),
# on the working trees that the page names
AGGRESSOR_PHASES = (0.0, 0.25)
ORDERS = (7, 15)
MIN_BITS = 32
MINUTES = 6
OUTPUT = ("v(outp)", "v(outn)")
INPUT = ("v(inp)", "v(inn)")


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Stimulus:
    phases: tuple = AGGRESSOR_PHASES
    order: int = 7
    bits: int = BITS
    first_bit: int = 0


def parse_phases(text):
    """Both aggressors' phases as A,B in fractions of a UI, each in 0 to 1."""
    words = str(text).split(",")
    if len(words) != 2:
        raise BenchError(f"aggressor phases {text!r}: give two, as A,B")
    try:
        phases = tuple(float(word) for word in words)
    except ValueError:
        raise BenchError(f"aggressor phases {text!r} are not numbers") from None
    if not all(math.isfinite(phase) and 0 <= phase < 1 for phase in phases):
        raise BenchError(f"aggressor phases {text!r}: each must lie in 0 to 1 UI")
    return phases


def whole(name, text, low):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value) or value != int(value) or value < low:
        raise BenchError(f"{name} = {text!r} must be a whole number of at least {low}")
    return int(value)


def stimulus(argv=None, environ=None):
    """The bench's options, else the parameters that `signoff sim --at NAME=VALUE` hands over
    (aggressor1_phase, aggressor2_phase, prbs, eye_bits, first_bit), else the defaults."""
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(description="eye bench of the front end")
    parser.add_argument("--aggressor-phases", metavar="A,B", help="each aggressor's phase, fractions of a UI")
    parser.add_argument("--pattern", choices=[f"prbs{order}" for order in ORDERS], help="victim pattern")
    parser.add_argument("--bits", help="bits sent, the first 8 are not judged")
    parser.add_argument("--first-bit", help="bit of the victim's PRBS, from the all-ones state, sent first")
    args = parser.parse_args(argv)

    def given(option, parameter):
        return option if option is not None else environ.get(f"SIGNOFF_{parameter.upper()}")

    # --at takes one number a parameter, since its commas make a sweep
    phases = args.aggressor_phases
    split = [environ.get(f"SIGNOFF_AGGRESSOR{index}_PHASE") for index in (1, 2)]
    if phases is None and any(split):
        if not all(split):
            raise BenchError("set both aggressor1_phase and aggressor2_phase")
        phases = ",".join(split)
    order = given(args.pattern, "prbs")
    bits = given(args.bits, "eye_bits")
    first_bit = given(args.first_bit, "first_bit")
    chosen = Stimulus(
        phases=AGGRESSOR_PHASES if phases is None else parse_phases(phases),
        order=7 if order is None else whole("prbs", str(order).removeprefix("prbs"), 7),
        bits=BITS if bits is None else whole("eye_bits", bits, MIN_BITS),
        first_bit=0 if first_bit is None else whole("first_bit", first_bit, 0))
    if chosen.order not in ORDERS:
        raise BenchError(f"prbs = {chosen.order}: the bench sends {' or '.join(f'PRBS{order}' for order in ORDERS)}")
    return chosen


def victim_state(order, first_bit):
    """State that starts the PRBS at bit `first_bit` of the sequence sent from the all-ones state."""
    if first_bit == 0:
        return 0
    history = ([1] * order + prbs_bits(order, first_bit))[-order:]
    return sum(bit << index for index, bit in enumerate(reversed(history)))


def worst(results):
    """Narrowest width and lowest height over a list of eyes (they may come from different runs)."""
    if not results:
        raise ValueError("no eye to judge")
    return {"width_ui": min(r["width_ui"] for r in results),
            "height": min(r["height"] for r in results)}


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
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


def transient_deck(header, netlist, include, stop, wave):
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
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} v(outp) v(outn) v(inp) v(inn)",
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
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ac.txt vr(outp) vi(outp) vr(outn) vi(outn) vr(inp) vi(inp) vr(inn) vi(inn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# figures from the run's files

def read_named(path, names, rows=10):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise BenchError(f"{path}: empty")
    header = [word.lower() for word in lines[0].split()]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path}: not a table of numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < rows:
        raise BenchError(f"{path}: expected {len(header)} named columns and {rows} rows, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: holds a value that is not finite")
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    return {name: table[:, header.index(name)] for name in [header[0]] + list(names)}


def ctle_response(path):
    """Frequency and differential gain (outp - outn) / (inp - inn)."""
    names = [f"{part}({node})" for node in ("outp", "outn", "inp", "inn") for part in ("vr", "vi")]
    columns = read_named(path, names)
    frequency = columns["frequency"] if "frequency" in columns else None
    if frequency is None:
        raise BenchError(f"{path}: the scale is not frequency")
    value = {node: columns[f"vr({node})"] + 1j * columns[f"vi({node})"] for node in ("outp", "outn", "inp", "inn")}
    return frequency, (value["outp"] - value["outn"]) / (value["inp"] - value["inn"])


def operating_point(log, names):
    values = {}
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            try:
                values[words[0].strip()] = float(words[1])
            except ValueError:
                raise BenchError(f"the ac run printed {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the ac run printed no {', '.join(missing)}")
    return values


def read_sent(path):
    """Bits and the unit interval of the bits file that tx_gen writes (index, start of the UI, bit)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    rows = []
    for line in path.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            words = line.split()
            if len(words) != 3 or words[2] not in ("0", "1"):
                raise BenchError(f"{path}: {line[:40]!r} is not index, time and bit")
            rows.append((int(words[0]), float(words[1]), int(words[2])))
    if len(rows) < 16 or [row[0] for row in rows] != list(range(len(rows))):
        raise BenchError(f"{path}: holds {len(rows)} bits or skips an index")
    starts = np.array([row[1] for row in rows])
    steps = np.diff(starts)
    if np.ptp(steps) > 1e-3 * steps.mean():
        raise BenchError(f"{path}: the unit intervals are not even")
    return np.array([row[2] for row in rows]), float(steps.mean()), float(starts[0])


def small_signal(folder, supply):
    log = Path(folder) / "ac.log"
    if not log.is_file():
        raise BenchError(f"{log}: no such file")
    point = operating_point(log.read_text(errors="replace"),
                            ("v(outp)", "v(outn)", "v(vtt)", "i(vdd_term)", "i(vdd_ctle)", "i(vdd_bias)"))
    frequency, gain = ctle_response(Path(folder) / "ac.txt")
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


def seed_eyes(folder, seed):
    """Eyes at the ctle output and at its input for one seed's wave and bits."""
    bits, unit_interval, delay = read_sent(Path(folder) / f"bits_seed{seed}.txt")
    if abs(unit_interval / UNIT_INTERVAL - 1) > 1e-3:
        raise BenchError(f"the bits were sent at {1 / unit_interval:.4g} Bd, the bench judges {1 / UNIT_INTERVAL:.4g} Bd")
    columns = read_named(Path(folder) / f"wave_seed{seed}.txt", OUTPUT + INPUT)
    time = columns["time"] - delay
    result = eye.measure(time, columns[OUTPUT[0]] - columns[OUTPUT[1]], unit_interval, bits,
                         start=SETTLE, phases=EYE_PHASES, max_latency=8)
    pads = eye.measure(time, columns[INPUT[0]] - columns[INPUT[1]], unit_interval, bits,
                       start=SETTLE, phases=EYE_PHASES, max_latency=8)
    return result, pads


def eye_figures(folder, seeds=AGGRESSOR_SEEDS):
    if not seeds:
        raise BenchError("no seed to judge")
    eyes, inputs = [], []
    for seed in seeds:
        result, pads = seed_eyes(folder, seed)
        eyes.append(result)
        inputs.append(pads)
    ctle = worst(eyes)
    pads = worst(inputs)
    return {"width_ui": ctle["width_ui"], "height_mv": ctle["height"] * 1e3,
            "eye_bits": min(r["count"] for r in eyes),
            "input_width_ui": pads["width_ui"], "input_height_mv": pads["height"] * 1e3}


def figures(folder, supply, seeds=AGGRESSOR_SEEDS):
    """Every printed figure, from the files of the run folder."""
    return small_signal(folder, supply) | eye_figures(folder, seeds)


# runs

def transmission_of(seed, chosen):
    # the row is the deterministic eye, random jitter is the model's
    settings = tx_gen.TxSettings(bits=chosen.bits, seed=seed, delay=TX_DELAY, rj=0.0, rate=1 / UNIT_INTERVAL,
                                 pattern=f"prbs{chosen.order}",
                                 victim_state=victim_state(chosen.order, chosen.first_bit),
                                 aggressor_phases=chosen.phases)
    return tx_gen.generate(settings)


def run_seed(folder, header, netlist, seed, chosen):
    include = folder / f"tx_seed{seed}.sp"
    transmission = transmission_of(seed, chosen)
    tx_gen.write_include(transmission, include, behavioural=True)
    tx_gen.write_bits(transmission, folder / f"bits_seed{seed}.txt")
    stop = TX_DELAY + chosen.bits * UNIT_INTERVAL
    wave = f"wave_seed{seed}.txt"
    return spice_run.run(folder, f"eye_seed{seed}", transient_deck(header, netlist, include, stop, wave),
                         expect=[wave], tstop=stop, minutes=MINUTES * max(1, chosen.bits / BITS))


def main(argv=None):
    chosen = stimulus(argv)
    env = environment()
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    supply = float(env["SIGNOFF_VDD"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    check_inputs(header, netlist)

    spice_run.run(folder, "ac", ac_deck(header, netlist), expect=["ac.txt"], minutes=MINUTES)
    for seed in AGGRESSOR_SEEDS:
        run_seed(folder, header, netlist, seed, chosen)

    values = figures(folder, supply)
    values |= {"aggressor1_phase_ui": chosen.phases[0], "aggressor2_phase_ui": chosen.phases[1],
               "prbs_order": chosen.order, "first_bit": chosen.first_bit}
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {spice_run.spent:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice_run.SpiceError, eye.EyeError, ValueError, OSError) as failure:
        print(f"eye bench: {failure}", file=sys.stderr)
        print(f"cpu_s = {spice_run.spent:.1f}")
        sys.exit(1)
