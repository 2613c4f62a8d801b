#!/usr/bin/env python3
"""Bench transmitter: seeded PWL sources for the victim pair and both aggressor pairs.

The include holds, for each line, a PWL source of the open-circuit voltage and by default
its own 50 ohm series resistor to the line's node. With --no-source-resistors the sources
drive the nodes directly and the deck must add 50 ohm a side itself.
"""

import argparse
import dataclasses
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from prbs import TAPS, prbs_bits  # noqa: E402

PAIRS = ("victim", "aggressor1", "aggressor2")
DEFAULT_NODES = ("vp_in", "vn_in", "a1p_in", "a1n_in", "a2p_in", "a2n_in")
LINE_NAMES = ("vp", "vn", "a1p", "a1n", "a2p", "a2n")
SOURCE_RESISTANCE = 50.0
AGGRESSOR_ORDER = 15
PATTERNS = tuple(f"prbs{order}" for order in sorted(TAPS))


@dataclasses.dataclass
class TxSettings:
    rate: float = 2.0e9
    ppm: float = 0.0
    bits: int = 400
    seed: int = 1
    delay: float = 1e-9
    amplitude: float = 1.6
    common_mode: float = 0.8
    edge: float = 60e-12
    dcd: float = 0.05
    rj: float = 0.018
    aggressors: bool = True
    pattern: str = "prbs7"
    victim_state: int = 0
    # each aggressor's phase in fractions of a UI, in place of the one drawn from the seed
    aggressor_phases: tuple | None = None

    def check(self):
        def finite(name, low, high):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
            if not low <= value <= high:
                raise ValueError(f"{name} = {value!r} is outside {low:g} to {high:g}")

        finite("rate", 1e8, 1e10)
        finite("ppm", -1e4, 1e4)
        finite("delay", 0.0, 1e-6)
        finite("amplitude", 1e-3, 5.0)
        finite("common_mode", -5.0, 5.0)
        finite("edge", 1e-12, 1e-9)
        finite("dcd", 0.0, 0.4)
        finite("rj", 0.0, 0.1)
        if isinstance(self.bits, bool) or not isinstance(self.bits, int) or self.bits < 2:
            raise ValueError(f"bits must be an integer of at least 2, got {self.bits!r}")
        if self.pattern not in PATTERNS:
            raise ValueError(f"pattern must be one of {', '.join(PATTERNS)}, got {self.pattern!r}")
        if isinstance(self.seed, bool) or not isinstance(self.seed, int) or self.seed < 0:
            raise ValueError(f"seed must be a non-negative integer, got {self.seed!r}")
        if self.ramp >= 0.5 * self.unit_interval:
            raise ValueError(f"edges of {self.edge:g} s (20 to 80%) are too slow for a UI of {self.unit_interval:g} s")
        if self.delay < self.ramp:
            raise ValueError(f"delay must be at least one ramp ({self.ramp:g} s)")
        if self.aggressor_phases is not None:
            phases = self.aggressor_phases
            if (not isinstance(phases, tuple) or len(phases) != len(PAIRS) - 1
                    or not all(isinstance(phase, (int, float)) and not isinstance(phase, bool)
                               and math.isfinite(phase) and 0 <= phase < 1 for phase in phases)):
                raise ValueError(f"aggressor_phases must be {len(PAIRS) - 1} numbers in 0 to 1 UI, got {phases!r}")

    @property
    def unit_interval(self):
        return 1.0 / (self.rate * (1.0 + self.ppm * 1e-6))

    @property
    def ramp(self):
        """Full 0 to 100% ramp of a linear edge whose 20 to 80% time is `edge`."""
        return self.edge / 0.6


@dataclasses.dataclass
class PairSignal:
    bits: list
    phase: float
    crossings: list
    rising: list
    times: np.ndarray
    differential: np.ndarray


@dataclasses.dataclass
class Transmission:
    settings: TxSettings
    pairs: dict


def _pair_signal(settings, bits, phase, rng):
    ui = settings.unit_interval
    half = settings.amplitude / 2
    levels = [half if bit else -half for bit in bits]
    times, values = [0.0], [levels[0]]
    crossings, rising = [], []
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        up = bits[k] == 1
        # ones are shortened by the duty-cycle distortion
        skew = (0.5 if up else -0.5) * settings.dcd
        crossing = settings.delay + (k + phase + skew + settings.rj * rng.standard_normal()) * ui
        start, end = crossing - settings.ramp / 2, crossing + settings.ramp / 2
        if start <= times[-1]:
            raise ValueError(f"edges overlap near {crossing:.4g} s; jitter or ramp too large for the UI")
        times += [start, end]
        values += [levels[k - 1], levels[k]]
        crossings.append(crossing)
        rising.append(up)
    return PairSignal(list(bits), phase, crossings, rising, np.array(times), np.array(values))


def generate(settings=None, **overrides):
    settings = dataclasses.replace(settings or TxSettings(), **overrides)
    settings.check()
    streams = np.random.SeedSequence(settings.seed).spawn(len(PAIRS))
    pairs = {}
    for index, (name, stream) in enumerate(zip(PAIRS, streams)):
        rng = np.random.default_rng(stream)
        if name == "victim":
            order = int(settings.pattern[4:])
            # state 0 means all ones
            bits = prbs_bits(order, settings.bits, settings.victim_state or (1 << order) - 1)
            phase = 0.0
        elif settings.aggressors:
            state = int(rng.integers(1, 1 << AGGRESSOR_ORDER))
            # drawn even when the phase is given, so that the seed's jitter draws stay the same
            phase = float(rng.uniform(0.0, 1.0))
            if settings.aggressor_phases is not None:
                phase = float(settings.aggressor_phases[index - 1])
            bits = prbs_bits(AGGRESSOR_ORDER, settings.bits, state)
        else:
            bits, phase = [0] * settings.bits, 0.0
        signal = _pair_signal(settings, bits, phase, rng)
        if name != "victim" and not settings.aggressors:
            signal.times, signal.differential = np.array([0.0]), np.array([0.0])
        pairs[name] = signal
    return Transmission(settings, pairs)


def write_include(transmission, path, nodes=DEFAULT_NODES, source_resistors=True, prefix="tx", behavioural=False):
    """With behavioural, each line is a B source v = pwl(time, ...), whose corners are no
    breakpoints of the transient, so ngspice does not cut its step at every edge."""
    if len(nodes) != 6:
        raise ValueError(f"need six nodes (vp vn a1p a1n a2p a2n), got {len(nodes)}")
    settings = transmission.settings
    lines = [f"* generated by tools/tx_gen.py ({describe(settings)})"]
    for index, pair in enumerate(PAIRS):
        signal = transmission.pairs[pair]
        for side, sign in ((0, 1.0), (1, -1.0)):
            line = LINE_NAMES[2 * index + side]
            node = nodes[2 * index + side]
            source_node = f"{prefix}_{line}_oc" if source_resistors else node
            voltages = settings.common_mode + sign * signal.differential / 2
            if behavioural:
                # past its last point the B source's pwl runs on along the last segment, so a final
                # point holds the level
                points = [f"{t:.6e}, {v:.6f}" for t, v in zip(signal.times, voltages)]
                points.append(f"{max(1.0, 2 * signal.times[-1]):.6e}, {voltages[-1]:.6f}")
                lines.append(f"b{prefix}_{line} {source_node} 0 v=pwl(time,")
                for start in range(0, len(points), 4):
                    tail = "," if start + 4 < len(points) else ")"
                    lines.append("+ " + ", ".join(points[start:start + 4]) + tail)
            else:
                points = [f"{t:.6e} {v:.6f}" for t, v in zip(signal.times, voltages)]
                lines.append(f"v{prefix}_{line} {source_node} 0 pwl(")
                for start in range(0, len(points), 4):
                    lines.append("+ " + " ".join(points[start:start + 4]))
                lines.append("+ )")
            if source_resistors:
                lines.append(f"r{prefix}_{line} {source_node} {node} {SOURCE_RESISTANCE:g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def write_bits(transmission, path):
    settings = transmission.settings
    victim = transmission.pairs["victim"]
    lines = [f"# generated by tools/tx_gen.py ({describe(settings)})", "# index ui_start_s bit"]
    for k, bit in enumerate(victim.bits):
        lines.append(f"{k} {settings.delay + k * settings.unit_interval:.9e} {bit}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def describe(settings):
    return (f"{settings.pattern}, rate {settings.rate:g} Bd, {settings.ppm:+g} ppm, {settings.bits} bits, seed {settings.seed}, "
            f"delay {settings.delay:g} s, {settings.amplitude:g} Vppd open circuit, cm {settings.common_mode:g} V, "
            f"edge {settings.edge:g} s 20-80%, dcd {settings.dcd:g} UIpp, rj {settings.rj:g} UI rms, "
            f"aggressors {'on' if settings.aggressors else 'quiet'}")


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A float with an optional SPICE scale suffix (2g, 1n, 60p)."""
    lowered = text.strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix) and lowered[:-len(suffix)]:
            try:
                return float(lowered[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the bench transmitter's PWL include and its victim bit list.")
    defaults = TxSettings()
    parser.add_argument("--rate", type=spice_number, default=defaults.rate, help="baud")
    parser.add_argument("--ppm", type=spice_number, default=defaults.ppm, help="far-end offset, + is faster")
    parser.add_argument("--bits", type=int, default=defaults.bits)
    parser.add_argument("--seed", type=int, default=defaults.seed)
    parser.add_argument("--pattern", default=defaults.pattern, choices=PATTERNS, help="victim pattern")
    parser.add_argument("--delay", type=spice_number, default=defaults.delay, help="start of the first UI, s")
    parser.add_argument("--amplitude", type=spice_number, default=defaults.amplitude, help="Vppd open circuit")
    parser.add_argument("--common-mode", type=spice_number, default=defaults.common_mode)
    parser.add_argument("--edge", type=spice_number, default=defaults.edge, help="20 to 80%% edge time, s")
    parser.add_argument("--dcd", type=spice_number, default=defaults.dcd, help="UIpp")
    parser.add_argument("--rj", type=spice_number, default=defaults.rj, help="UI rms")
    parser.add_argument("--quiet-aggressors", action="store_true")
    parser.add_argument("--nodes", nargs=6, default=list(DEFAULT_NODES), metavar="NODE",
                        help="vp vn a1p a1n a2p a2n")
    parser.add_argument("--no-source-resistors", action="store_true")
    parser.add_argument("--prefix", default="tx")
    parser.add_argument("--behavioural", action="store_true", help="B sources v = pwl(time, ...), no breakpoints")
    parser.add_argument("--out", required=True, help="ngspice include to write")
    parser.add_argument("--bits-out", required=True, help="victim bit list to write")
    args = parser.parse_args(argv)

    settings = TxSettings(rate=args.rate, ppm=args.ppm, bits=args.bits, seed=args.seed, delay=args.delay,
                          amplitude=args.amplitude, common_mode=args.common_mode, edge=args.edge, dcd=args.dcd,
                          rj=args.rj, aggressors=not args.quiet_aggressors, pattern=args.pattern)
    try:
        transmission = generate(settings)
    except ValueError as error:
        parser.error(str(error))
    write_include(transmission, args.out, args.nodes, not args.no_source_resistors, args.prefix,
                  args.behavioural)
    write_bits(transmission, args.bits_out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
