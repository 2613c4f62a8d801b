#!/usr/bin/env python3
"""The lane bench: start state from runs of the lane's start-up, then the whole transistor lane."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import bits as bitcheck  # noqa: E402
import energy  # noqa: E402
import eye  # noqa: E402
import logic_start  # noqa: E402
import tx_gen  # noqa: E402

BAUD = 2.0e9
PPM = 300e-6
BITS = 400

# corners at which the lane has been brought up; elsewhere the bench fails at once instead of
# spending an hour of CPU on a start state that was never tried there
BROUGHT_UP = ("typ",)
REFCLK_HZ = 125e6
SEED = 7
BLOCKS = ["term", "ctle", "bias", "slicers", "ring", "idac", "demux", "logic"]
LSB_GUESS = 300e-6


class LaneError(RuntimeError):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


# waveform helpers

def read_raw(path):
    """Vectors of a binary ngspice rawfile of a transient run, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise LaneError(f"{path}: no rawfile, the run wrote nothing")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise LaneError(f"{path}: not a binary rawfile")
    header = data[:mark].decode(errors="replace")
    variables = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[1], re.M)
    if len(names) != variables or "complex" in header.split("Flags:", 1)[1].split("\n", 1)[0]:
        raise LaneError(f"{path}: unexpected header")
    body = numpy.frombuffer(data[mark + 8:], dtype="<f8")
    if body.size < variables * points:
        raise LaneError(f"{path}: holds {body.size // variables} of {points} points")
    table = body[:variables * points].reshape(points, variables)
    return {name.lower(): table[:, index].copy() for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    value = numpy.asarray(value, float) - level
    before, after = value[:-1], value[1:]
    found = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    index = numpy.nonzero(found)[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def levels_at(time, value, instants, threshold):
    return (numpy.interp(instants, time, value) > threshold).astype(int)


def wrap(value):
    """Into [-0.5, 0.5)."""
    return (numpy.asarray(value, float) + 0.5) % 1.0 - 0.5


def phase_errors(edges, centre, unit_interval):
    """Sampling edges against eye centres at centre + k UI, in UI; positive is late."""
    return wrap((numpy.asarray(edges, float) - centre) / unit_interval)


# the corner

class Corner:
    def __init__(self, options):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                                     "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise LaneError("not set: " + " ".join(missing))
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise LaneError(f"{path}: no such file")
        self.standins = [ROOT / "lane" / "standins" / f"{name}.sp" for name in options.standin]
        for path in self.standins:
            if not path.is_file():
                raise LaneError(f"{path}: no such stand-in")
        self.cpu = 0.0


# decks

def deck_text(corner, title, body):
    parts = [f"* {title}", f'.include "{corner.header}"']
    parts += [f'.include "{path}"' for path in corner.standins]
    parts += [f'.include "{corner.netlist}"', f'.include "{ROOT / "lane" / "lane.sp"}"',
              f'.include "{ROOT / "channel" / "package_trace.sp"}"']
    parts += [f'.include "{ROOT / "lane" / "rx_logic_io.sp"}"']
    return "\n".join(parts + body + [".end", ""])


def supply_and_reference(por_release=1.5e-9):
    # the supply ramps up with the logic in reset, so the ring powers up kicked;
    # the reference and power-on reset come from the bench through 50 ohm with real edges
    period = 1 / REFCLK_HZ
    return [
        "vdd vdd 0 pwl(0 0 1n {vdd})",
        f"vrefclk refclk_src 0 pulse(0 {{vdd}} {period / 4:.4g} 50p 50p {period / 2 - 50e-12:.4g} {period:.4g})",
        "rrefclk refclk_src refclk 50",
        f"vpor por_src 0 pwl(0 0 {por_release:.4g} 0 {por_release + 50e-12:.4g} {{vdd}})",
        "rpor por_src por_n 50",
        "xlane padp padn refclk por_n vdd 0 lane",
    ]


def probes(extra=()):
    names = [f"ph{k}" for k in range(8)] + list(extra)
    return " ".join(f"v(xlane.{name})" for name in names)


def run_deck(corner, folder, name, text, tstop, saves, minutes=60):
    control = [
        f".tran 25p {tstop:.6g}",
        f".save {saves}",
        ".control",
        "set filetype=binary",
        "run",
        "write wave.raw",
        ".endc",
    ]
    text = text.replace(".end\n", "\n".join(control) + "\n.end\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise LaneError(f"{name}: ngspice ran past {minutes} minutes") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    corner.cpu += used
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                        r"unable to open|can't find|could not find|unknown subckt|no such", line, re.I)]
    if done.returncode != 0 or bad:
        raise LaneError(f"{name}: ngspice failed (exit {done.returncode}): {' | '.join(bad[:3])}; see {log}")
    vectors = read_raw(folder / "wave.raw")
    if vectors["time"][-1] < tstop * 0.999:
        raise LaneError(f"{name}: the run stopped at {vectors['time'][-1]:.4g} s of {tstop:.4g} s")
    vectors["cpu_s"] = used
    return vectors


# the lane with its transmitter

def lane_body(folder, delay, count):
    settings = tx_gen.TxSettings(rate=BAUD, ppm=PPM * 1e6, bits=count, seed=SEED, delay=delay)
    transmission = tx_gen.generate(settings)
    tx_gen.write_include(transmission, folder / "tx.spice")
    tx_gen.write_bits(transmission, folder / "tx_bits.txt")
    body = supply_and_reference() + [
        '.include "tx.spice"',
        "xchannel vp_in vn_in a1p_in a1n_in a2p_in a2n_in padp padn a1p_out a1n_out a2p_out a2n_out 0 package_trace",
        "* far ends of the aggressor pairs, terminated as the victim",
        "vaggressor_cm aggressor_cm 0 0.8",
        "ra1p a1p_out aggressor_cm 50",
        "ra1n a1n_out aggressor_cm 50",
        "ra2p a2p_out aggressor_cm 50",
        "ra2n a2n_out aggressor_cm 50",
    ]
    return body, transmission.pairs["victim"].bits


def lane_saves():
    names = ["outp", "outn", "clk250", "clk125", "kick", "rstn"] + [f"dq{k}" for k in range(8)]
    names += ["d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"]
    return probes(names[:]) + " " + " ".join(f"i(v.xlane.vsense_{block})" for block in BLOCKS)


def run_lane(corner, name, band, code, delay, tstop, count, trace=True):
    folder = corner.folder / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    logic_start.stage(folder, band=band, code=code, hold=0)
    body, sent = lane_body(folder, delay, count)
    text = deck_text(corner, name, body)
    vectors = run_deck(corner, folder, name, text, tstop, lane_saves(), minutes=180)
    return vectors, sent, logic_start.read_trace(folder / logic_start.TRACE_NAME) if trace else None


def ring_running(corner, vectors):
    """Data-phase rising edges once the ring swings rail to rail."""
    time = vectors["time"]
    edges = []
    for phase in (0, 2, 4, 6):
        edges.append(crossings(time, vectors[f"v(xlane.ph{phase})"], corner.vdd / 2))
    merged = numpy.sort(numpy.concatenate(edges))
    if len(merged) < 8:
        raise LaneError("the ring does not run")
    return merged


def eye_centre(corner, vectors, sent, delay, unit_interval, start):
    """Eye centre at the CTLE output, in seconds after the launch of a bit, modulo whole bits."""
    time = vectors["time"] - delay
    voltage = vectors["v(xlane.outp)"] - vectors["v(xlane.outn)"]
    result = eye.measure(time, voltage, unit_interval, numpy.array(sent), start=start - delay)
    return result["centre"] + result["latency"] * unit_interval, result


def decision_delay(corner, vectors):
    """Mean delay from a data phase's rising edge to the next change of its slicer's output."""
    time, half = vectors["time"], corner.vdd / 2
    delays = []
    for slicer, phase in enumerate((0, 2, 4, 6)):
        edges = crossings(time, vectors[f"v(xlane.ph{phase})"], half)
        output = vectors[f"v(xlane.d{slicer})"]
        changes = numpy.sort(numpy.concatenate([crossings(time, output, half), crossings(time, output, half, False)]))
        for edge in edges:
            later = changes[(changes > edge) & (changes < edge + 1.5e-9)]
            if len(later):
                delays.append(later[0] - edge)
    if len(delays) < 4:
        raise LaneError(f"only {len(delays)} slicer decisions follow a data phase")
    return float(numpy.median(delays))


def received_bits(corner, vectors, after):
    """dq0..dq7 at each rising edge of clk250 after a time, in time order."""
    time, half = vectors["time"], corner.vdd / 2
    edges = crossings(time, vectors["v(xlane.clk250)"], half)
    edges = edges[edges > after]
    if len(edges) < 3:
        raise LaneError(f"only {len(edges)} clk250 edges after {after * 1e9:.1f} ns")
    words = numpy.stack([levels_at(time, vectors[f"v(xlane.dq{k})"], edges - 5e-12, half) for k in range(8)], axis=1)
    return edges, words.reshape(-1).tolist()


def lane_figures(corner, vectors, sent, trace, delay, centre, unit_interval, options):
    figures = {}
    time = vectors["time"]

    # hand-off, where the loop starts from its start state
    rows = [row for row in trace]
    handoff = rows[0]["time_ns"] * 1e-9 + 3 / (BAUD / 16)
    edges, received = received_bits(corner, vectors, handoff)

    # alignment near the latency that the timing gives
    first_sent = (edges[0] - delay - centre) / unit_interval
    guess = int(math.floor(first_sent)) - 12
    skip = 16
    shift, errors, checked = bitcheck.align(sent, received, skip=skip, shifts=range(guess - 60, guess + 60),
                                            least=options.least)
    figures["bit_errors"] = errors
    figures["bits_checked"] = checked
    first = skip // 8
    last_word = min(len(edges) - 1, (len(sent) - 1 - shift) // 8)
    window = (edges[first] - 8 * unit_interval, edges[last_word])

    # energy over the compared bits
    supplies = {block: vectors[f"i(v.xlane.vsense_{block})"] for block in BLOCKS}
    total, parts = energy.energy_per_bit(time, supplies, corner.vdd, BAUD * (1 + PPM), *window)
    figures["energy_pj_per_bit"] = total
    for block, value in parts.items():
        figures[f"energy_{block}_pj_per_bit"] = value

    # phase of the data samplers against the eye centres
    samples = ring_running(corner, vectors)
    errors_ui = phase_errors(samples, delay + centre, unit_interval)
    begin = samples >= window[0]
    start_set = errors_ui[begin][:8]
    end_set = errors_ui[samples <= window[1]][-8:]
    figures["phase_error_start_ui"] = float(numpy.mean(start_set))
    figures["phase_error_end_ui"] = float(numpy.mean(end_set))
    tracked = errors_ui[begin & (samples <= window[1])]
    figures["phase_dither_ui_pp"] = float(numpy.ptp(tracked[len(tracked) // 2:]))

    # eye at the ctle output over the same bits
    result = eye.measure(time - delay, vectors["v(xlane.outp)"] - vectors["v(xlane.outn)"], unit_interval,
                         numpy.array(sent), start=window[0] - delay)
    figures["eye_width_ui"] = result["width_ui"]
    figures["eye_height_mv"] = result["height"] * 1e3

    # the logic's own checker
    synced = [row for row in rows if row["sync"]]
    if not synced:
        raise LaneError("the logic's PRBS checker never synchronised")
    figures["checker_errors"] = synced[-1]["errors"] - synced[0]["errors"]
    figures["checker_words"] = len(synced)

    with open(corner.folder / "training.csv", "w") as table:
        table.write("# time_s phase_error_ui\n")
        for instant, value in zip(samples, errors_ui):
            table.write(f"{instant:.6e} {value:.5f}\n")
    shutil.copy(corner.folder / "lane" / logic_start.TRACE_NAME, corner.folder / "training_logic.txt")
    return figures


# ring frequency and phase from short runs of the lane itself

def prerun(corner, band, code, options, unit_interval):
    """The lane's start-up at one band and code: the ring's settled frequency, and the phase of its
    data samplers against the eye centre at the CTLE output."""
    launch = 0.2e-9
    tstop = options.kick_ns * 1e-9 + options.prerun_ns * 1e-9
    name = f"prerun_b{band}_c{code}"
    vectors, sent, _ = run_lane(corner, name, band, code, launch, tstop, int(tstop / unit_interval) + 2, False)
    return analyse_prerun(corner, name, band, code, vectors, sent, launch, tstop, options, unit_interval)


def analyse_prerun(corner, name, band, code, vectors, sent, launch, tstop, options, unit_interval):
    time = vectors["time"]
    kick = crossings(time, vectors["v(xlane.kick)"], corner.vdd / 2, False)
    if not len(kick) or kick[0] > tstop - 8e-9:
        raise LaneError(f"{name}: the logic did not release the ring's kick 8 ns before the end")
    window = tstop - options.window_ns * 1e-9
    periods = []
    for phase in range(8):
        edges = crossings(time, vectors[f"v(xlane.ph{phase})"], corner.vdd / 2)
        periods += list(numpy.diff(edges[edges > window]))
    if len(periods) < 8:
        raise LaneError(f"{name}: the ring does not run at the end of the run")
    samples = ring_running(corner, vectors)
    settled = samples[samples > window]
    centre, found = eye_centre(corner, vectors, sent, launch, unit_interval, kick[0])
    result = {
        "band": band, "code": code, "frequency": 1 / float(numpy.mean(periods)), "launch": launch,
        "centre": centre, "eye": found, "offset": float(numpy.mean(phase_errors(settled, launch + centre, unit_interval))),
        "time": float(numpy.mean(settled)), "kick": kick[0], "decision": decision_delay(corner, vectors),
    }
    say(f"{name}: {result['frequency'] / 1e6:.3f} MHz, kick released at {kick[0] * 1e9:.2f} ns, eye centre "
        f"{centre * 1e12:.1f} ps after launch, samplers {result['offset']:+.3f} UI from it, {vectors['cpu_s']:.0f} s")
    return result


def choose_clock(corner, options, unit_interval):
    """Band and code for the far end's rate, by runs of the lane's start-up: a band step where the
    mid-scale frequency is over 5% off, then steps on the code between the nearest runs on either
    side of the target (a secant until the target is bracketed)."""
    target = 1 / (4 * unit_interval)
    band, code = options.band, options.code
    runs = []
    for _ in range(options.preruns):
        run = prerun(corner, band, code, options, unit_interval)
        error = math.log(target / run["frequency"])
        if not runs and abs(error) > 0.05:
            step = int(round(error / math.log(1 + options.band_step)))
            band = min(15, max(0, band + (step or (1 if error > 0 else -1))))
            continue
        runs.append(run)
        below = [other for other in runs if other["frequency"] <= target]
        above = [other for other in runs if other["frequency"] > target]
        if below and above:
            pair = (max(below, key=lambda other: other["frequency"]), min(above, key=lambda other: other["frequency"]))
        elif len(runs) >= 2:
            pair = tuple(sorted(runs, key=lambda other: abs(other["frequency"] - target))[:2])
        else:
            pair = None
        if pair and pair[0]["code"] != pair[1]["code"]:
            slope = (pair[1]["frequency"] - pair[0]["frequency"]) / (pair[1]["code"] - pair[0]["code"])
        else:
            slope = run["frequency"] * LSB_GUESS
        if slope <= 0:
            raise LaneError(f"ring frequency falls with code in band {band}")
        step = int(round((target - run["frequency"]) / slope))
        if abs(target - run["frequency"]) <= options.code_tolerance * LSB_GUESS * target:
            return run, code + step, slope
        if any(other["code"] == code + step for other in runs):
            raise LaneError(f"band {band} jumps from {pair[0]['frequency'] / 1e6:.2f} MHz at code {pair[0]['code']} "
                            f"to {pair[1]['frequency'] / 1e6:.2f} MHz at code {pair[1]['code']}, past the target")
        code += step
        if not 0 <= code <= 1023:
            raise LaneError(f"code {code} for band {band} is outside the DAC")
    raise LaneError(f"no band and code within {options.code_tolerance} codes of {target / 1e6:.3f} MHz "
                    f"after {options.preruns} runs of the start-up")


def start_state(run, code, slope, options, unit_interval):
    """Figures of the start and the transmitter's delay that puts the data samplers at the eye
    centre (or the chosen offset from it), allowing for the small change of frequency from the
    pre-run's code to the start code since the code was loaded."""
    drift = slope * (code - run["code"]) / run["frequency"]
    offset = run["offset"] - drift * (run["time"] - run["kick"]) / unit_interval
    figures = {
        "start_band": run["band"],
        "start_code": code,
        "ring_f_prerun_mhz": run["frequency"] / 1e6,
        "ring_f_start_mhz": (run["frequency"] + slope * (code - run["code"])) / 1e6,
        "ring_lsb_ppm": slope / run["frequency"] * 1e6,
        "ring_to_decision_ps": run["decision"] * 1e12,
        "prerun_eye_width_ui": run["eye"]["width_ui"],
    }
    delay = run["launch"] + ((offset - options.start_offset_ui) % 1.0) * unit_interval
    figures["tx_delay_ps"] = delay * 1e12
    return figures, delay


def whole_lane(corner, band, code, delay, centre, options, unit_interval):
    tstop = delay + options.bits * unit_interval
    before = corner.cpu
    vectors, sent, trace = run_lane(corner, "lane", band, code, delay, tstop, options.bits)
    figures = {"cpu_s_per_bit": (corner.cpu - before) / options.bits}
    figures |= lane_figures(corner, vectors, sent, trace, delay, centre, unit_interval, options)
    (corner.folder / "lane" / "wave.raw").unlink()
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start-offset-ui", type=float, default=0.0,
                        help="start the data samplers this far from the eye centre (positive is late)")
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--least", type=int, default=128, help="fewest bits compared")
    # the first try sits below mid-scale, because the ring jumps by about 6% between codes 511 and 512
    parser.add_argument("--band", type=int, default=11, help="first band tried")
    parser.add_argument("--code", type=int, default=448, help="first code tried")
    parser.add_argument("--band-step", type=float, default=0.06, help="expected ratio between bands, less one")
    parser.add_argument("--preruns", type=int, default=4, help="most runs of the start-up")
    parser.add_argument("--code-tolerance", type=int, default=3, help="nominal LSBs (300 ppm) off target that end the search")
    parser.add_argument("--window-ns", type=float, default=8.0, help="frequency window at the end of a pre-run")
    parser.add_argument("--kick-ns", type=float, default=28.0, help="latest release of the kick by the logic")
    parser.add_argument("--prerun-ns", type=float, default=17.0, help="pre-run past the kick")
    parser.add_argument("--standin", action="append", default=[], help="block replaced by its stand-in (debug only)")
    parser.add_argument("--stop-after", choices=["prerun"])
    options = parser.parse_args(argv)

    try:
        corner = Corner(options)
        if corner.name not in BROUGHT_UP:
            raise LaneError(f"the lane has not been brought up at the {corner.name} corner yet, so it is not run there")
        if corner.standins:
            say("stand-ins in use: " + ", ".join(options.standin))
        unit_interval = 1 / (BAUD * (1 + PPM))
        figures = {}

        # band, code and start phase from the lane's own start-up
        run, code, slope = choose_clock(corner, options, unit_interval)
        figures, delay = start_state(run, code, slope, options, unit_interval)
        if options.stop_after == "prerun":
            return report(figures)
        figures |= whole_lane(corner, run["band"], code, delay, run["centre"], options, unit_interval)
        return report(figures)
    except (LaneError, bitcheck.BitError, energy.EnergyError, eye.EyeError, RuntimeError, ValueError, KeyError) as error:
        say(f"lane: {type(error).__name__}: {error}")
        return 1


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
