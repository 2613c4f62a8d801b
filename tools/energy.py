"""Energy per bit from the supply currents of a transient run."""

import argparse
import re
import sys
from pathlib import Path

import numpy


class EnergyError(ValueError):
    pass


# d_cosim draws no supply current, so the logic's power must come from the flow's power report
PENDING = {"logic": "the logic runs in d_cosim, which draws no supply current; pending until the flow reports its power"}


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise EnergyError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    try:
        rows = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise EnergyError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise EnergyError(f"{path}: rows do not have the {len(names)} columns that the header names")
    if not numpy.all(numpy.isfinite(rows)):
        raise EnergyError(f"{path}: holds a value that is not finite")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def average(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if stop <= start:
        raise EnergyError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise EnergyError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    if numpy.any(numpy.diff(time) < 0):
        raise EnergyError("time is not increasing")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate([[start], time[inside], [stop]])
    samples = numpy.interp(grid, time, value)
    return float(numpy.sum((samples[1:] + samples[:-1]) * numpy.diff(grid)) / 2 / (stop - start))


def block_name(key):
    """Block of a supply column (i(v.xlane.vsense_ring) or ring)."""
    found = re.search(r"vsense_(\w+)", key, re.I)
    return (found[1] if found else key).lower()


def sense_blocks(netlist):
    """Blocks that the lane netlist gives a sense source (vsense_BLOCK)."""
    text = Path(netlist).read_text() if isinstance(netlist, Path) else netlist
    return sorted(set(name.lower() for name in re.findall(r"^\s*vsense_(\w+)\s", text, re.M | re.I)))


def pending_blocks(supplies, reported=None):
    """Blocks whose power no sense source can read, with the reason, until their figure is reported."""
    reported = reported or {}
    names = {block_name(key) for key in supplies}
    return {block: reason for block, reason in PENDING.items() if block in names and block not in reported}


def energy_per_bit(time, supplies, vdd, bit_rate, start, stop, senses=None, bits=None, reported=None):
    """pJ per bit, in total and by block, from the currents that each sense source delivers.

    ngspice gives a source's current as flowing into its positive terminal, so a sense source
    whose block draws power reads negative, and each one is negated here. Every block must draw
    power, except those still pending. With senses, the blocks must be exactly the lane's sense
    sources. With bits, the count of bits in the window must agree with the rate. reported adds
    a block's power in mW from another tool (the logic's from the flow).
    """
    if not supplies:
        raise EnergyError("no supply currents")
    if vdd <= 0 or bit_rate <= 0:
        raise EnergyError(f"vdd {vdd:g} V and bit rate {bit_rate:g} b/s must be positive")
    reported = reported or {}

    # block list against the lane's senses
    names = {block_name(key): key for key in supplies}
    if len(names) != len(supplies):
        raise EnergyError(f"two supply columns name the same block: {sorted(supplies)}")
    if senses is not None:
        dropped = sorted(set(senses) - set(names))
        unknown = sorted(set(names) - set(senses))
        if dropped or unknown:
            raise EnergyError(f"the supplies do not match the lane's sense sources: dropped {dropped or 'none'}, "
                              f"not sensed {unknown or 'none'}")

    # rate against the bits in the window
    if bits is not None:
        expected = bit_rate * (stop - start)
        if abs(expected - bits) > max(2.0, 0.02 * bits):
            raise EnergyError(f"{bits} bits in {stop - start:g} s is {bits / (stop - start):.4g} b/s, "
                              f"not the {bit_rate:.4g} b/s given")

    parts = {block: -average(time, supplies[key], start, stop) * vdd / bit_rate * 1e12 for block, key in names.items()}
    waiting = pending_blocks(supplies, reported)
    sinking = sorted(block for block, value in parts.items() if value <= 0 and block not in waiting and block not in reported)
    if sinking:
        raise EnergyError(f"{', '.join(sinking)} draws no power ({', '.join(f'{parts[b]:.4g}' for b in sinking)} pJ/bit); "
                          f"a sense source may be reversed")
    for block, milliwatts in reported.items():
        if block not in names:
            raise EnergyError(f"power reported for {block}, which the lane does not sense")
        if milliwatts <= 0:
            raise EnergyError(f"power reported for {block} is {milliwatts:g} mW")
        parts[block] = milliwatts * 1e-3 / bit_rate * 1e12
    return sum(parts.values()), parts


def main(argv=None):
    parser = argparse.ArgumentParser(description="energy per bit from a wrdata table of supply currents")
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--bit-rate", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--prefix", default="i(v", help="columns taken as supply currents start with this")
    parser.add_argument("--lane", type=Path, help="lane netlist whose sense sources the columns must match")
    parser.add_argument("--bits", type=float, help="bits sent in the window, checked against the rate")
    options = parser.parse_args(argv)
    try:
        table = read_table(options.table)
        supplies = {name: column for name, column in table.items() if name.startswith(options.prefix)}
        senses = sense_blocks(options.lane) if options.lane else None
        total, parts = energy_per_bit(table["time"], supplies, options.vdd, options.bit_rate, options.start,
                                      options.stop, senses=senses, bits=options.bits)
    except (EnergyError, KeyError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    for name, value in parts.items():
        print(f"# {name} {value:.4f} pJ/bit")
    for name, reason in pending_blocks(supplies).items():
        print(f"# {name} pending: {reason}")
    print(f"energy_pj_per_bit = {total:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
