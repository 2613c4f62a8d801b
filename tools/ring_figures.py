"""Frequency, phase and band figures of the ring from ngspice wrdata output."""

import math

import numpy as np


class FigureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file as a dict, with the time axis under "time".

    wrdata writes a time column before every vector, so a file of n vectors has
    2 n columns. Every time column must match the first one.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FigureError(f"cannot read wrdata file {path}: {error}") from error
    if data.shape[0] < 2:
        raise FigureError(f"{path} holds fewer than two time points")
    if data.shape[1] != 2 * len(names):
        raise FigureError(
            f"{path} has {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors"
        )
    time = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], time):
            raise FigureError(f"{path}: time column of {names[index]} differs from the first")
    if np.any(np.diff(time) <= 0):
        raise FigureError(f"{path}: time does not increase")
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path} contains values that are not finite")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def crossings(time, wave, threshold, rising=True):
    """Linearly interpolated times where the wave crosses the threshold."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1:
        raise FigureError("time and wave must be one-dimensional and of equal length")
    below = wave < threshold
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_edges(columns, vdd, count=8, prefix="ph"):
    """Rising edges at vdd/2 of ph0..ph7, as a list of arrays."""
    edges = []
    for phase in range(count):
        name = f"{prefix}{phase}"
        if name not in columns:
            raise FigureError(f"no vector {name} in the data")
        edges.append(crossings(columns["time"], columns[name], vdd / 2))
    return edges


def window(edges, start, stop):
    return [e[(e >= start) & (e <= stop)] for e in edges]


def frequency(edges, start, stop):
    """Mean frequency in Hz from the rising edges of every phase in a window.

    Each phase with two or more edges gives its own mean period, and the
    periods are averaged, so a fixed phase offset cancels.
    """
    periods = []
    for phase_edges_in in window(edges, start, stop):
        if len(phase_edges_in) >= 2:
            periods.append((phase_edges_in[-1] - phase_edges_in[0]) / (len(phase_edges_in) - 1))
    if not periods:
        raise FigureError(
            f"no phase has two rising edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns"
        )
    return 1.0 / float(np.mean(periods))


def phase_spacings(edges, start, stop):
    """Mean spacing in seconds from each phase k to phase k+1 (ph7 to the next ph0).

    Every full period in the window that starts at a ph0 edge contributes.
    """
    count = len(edges)
    inside = window(edges, start, stop)
    first = inside[0]
    sums = np.zeros(count)
    periods = 0
    for base, following in zip(first[:-1], first[1:]):
        times = [base]
        for phase in range(1, count):
            later = inside[phase][(inside[phase] > base) & (inside[phase] < following)]
            if len(later) != 1:
                break
            times.append(later[0])
        else:
            times.append(following)
            steps = np.diff(times)
            if np.any(steps <= 0):
                raise FigureError("phases are out of order")
            sums += steps
            periods += 1
    if periods == 0:
        raise FigureError(
            f"no full period of ordered phases between {start * 1e9:.2f} and {stop * 1e9:.2f} ns"
        )
    return sums / periods


def duty_cycles(columns, vdd, start, stop, count=8, prefix="ph"):
    """Share of each period that each phase spends above vdd/2, in percent."""
    duties = []
    for phase in range(count):
        name = f"{prefix}{phase}"
        if name not in columns:
            raise FigureError(f"no vector {name} in the data")
        up = crossings(columns["time"], columns[name], vdd / 2, rising=True)
        down = crossings(columns["time"], columns[name], vdd / 2, rising=False)
        up = up[(up >= start) & (up <= stop)]
        highs = []
        for first, second in zip(up[:-1], up[1:]):
            fall = down[(down > first) & (down < second)]
            if len(fall) != 1:
                raise FigureError(f"{name} has {len(fall)} falling edges in one period")
            highs.append((fall[0] - first) / (second - first))
        if not highs:
            raise FigureError(f"{name} has no full period in the window")
        duties.append(100.0 * float(np.mean(highs)))
    return duties


def transition_times(time, wave, vdd, start, stop, low=0.1, high=0.9):
    """Worst 10 to 90% rise and fall times in seconds within the window."""
    worst = []
    for rising, begin_level, end_level in ((True, low, high), (False, high, low)):
        begins = crossings(time, wave, begin_level * vdd, rising)
        ends = crossings(time, wave, end_level * vdd, rising)
        longest = 0.0
        for begin in begins[(begins >= start) & (begins <= stop)]:
            later = ends[ends > begin]
            if len(later):
                longest = max(longest, later[0] - begin)
        if longest == 0.0:
            raise FigureError("no complete rising and falling edge in the window")
        worst.append(longest)
    return worst[0], worst[1]


def mean_over(time, wave, start, stop):
    """Time average of a wave between two instants, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if stop <= start:
        raise FigureError("empty averaging window")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, wave)
    return float(np.trapezoid(values, grid) / (stop - start))


def log_slope(f_low, f_high, i_low, i_high):
    """d ln f / d ln I between two operating points."""
    for value in (f_low, f_high, i_low, i_high):
        if not value > 0:
            raise FigureError("frequencies and currents must be positive")
    if i_low == i_high:
        raise FigureError("the two currents are equal")
    return math.log(f_high / f_low) / math.log(i_high / i_low)


def coverage(bands, low, high):
    """Percentage of [low, high] inside the union of the bands' (lowest, highest) ranges."""
    if not high > low:
        raise FigureError("coverage range is empty")
    spans = sorted((min(a, b), max(a, b)) for a, b in bands)
    covered = 0.0
    reach = low
    for begin, end in spans:
        begin = max(begin, reach)
        end = min(end, high)
        if end > begin:
            covered += end - begin
            reach = end
    return 100.0 * covered / (high - low)


def neighbour_steps(mid_frequencies):
    """Ratio minus one, in percent, between each band and the next one up."""
    values = list(mid_frequencies)
    if len(values) < 2:
        raise FigureError("fewer than two bands")
    return [100.0 * (values[k + 1] / values[k] - 1.0) for k in range(len(values) - 1)]


def frequency_and_edges(path, vdd, start, stop, names=None):
    """Frequency in Hz and the rising edges of ph0..ph7 in a window of a wrdata file.

    names lists the file's vectors in order; by default the file holds ph0..ph7 alone.
    """
    names = names or [f"ph{k}" for k in range(8)]
    columns = read_wrdata(path, names)
    edges = window(phase_edges(columns, vdd), start, stop)
    return frequency(edges, start, stop), edges
