"""Energy per bit from the supply currents of a transient run."""

import argparse
import sys
from pathlib import Path

import numpy


class EnergyError(ValueError):
    pass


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


def energy_per_bit(time, supplies, vdd, bit_rate, start, stop):
    """pJ per bit, in total and by supply, from the currents that each source delivers.

    ngspice gives a source's current as flowing into its positive terminal, so
    a supply that delivers power reads negative, and each one is negated here.
    """
    if not supplies:
        raise EnergyError("no supply currents")
    if vdd <= 0 or bit_rate <= 0:
        raise EnergyError(f"vdd {vdd:g} V and bit rate {bit_rate:g} b/s must be positive")
    parts = {name: -average(time, current, start, stop) * vdd / bit_rate * 1e12 for name, current in supplies.items()}
    total = sum(parts.values())
    if total <= 0:
        raise EnergyError(f"the supplies deliver no power ({total:g} pJ/bit); check the sign of the currents")
    return total, parts


def main(argv=None):
    parser = argparse.ArgumentParser(description="energy per bit from a wrdata table of supply currents")
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--bit-rate", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--prefix", default="i(v", help="columns taken as supply currents start with this")
    options = parser.parse_args(argv)
    try:
        table = read_table(options.table)
        supplies = {name: column for name, column in table.items() if name.startswith(options.prefix)}
        total, parts = energy_per_bit(table["time"], supplies, options.vdd, options.bit_rate, options.start, options.stop)
    except (EnergyError, KeyError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    for name, value in parts.items():
        print(f"# {name} {value:.4f} pJ/bit")
    print(f"energy_pj_per_bit = {total:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
