"""Eye width and height of a sampled NRZ waveform.

The waveform is resampled onto a uniform grid of phases per unit interval and folded. With the
bits that were sent, the latency (whole bits) and the phase of the widest opening are searched,
and each sample is judged against the bit that it carries. Without bits, each unit interval is
decided by its sign at the phase where the folded waveform is largest, which is the usual blind
eye and reads optimistic on an eye that is closed.

Width is the open fraction of a unit interval at the threshold, as the contiguous run of phases
around the best one where every one lies above the threshold and every zero below it. Height is
the smallest one minus the largest zero at the best phase.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class EyeError(ValueError):
    pass


def read_waveform(path, columns=(0, 1, 2)):
    """Time and differential voltage from a whitespace table (time, p, n) or (time, diff)."""
    path = Path(path)
    if not path.is_file():
        raise EyeError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise EyeError(f"{path}: line {number} is not numbers: {line[:40]!r}") from None
    if len(rows) < 2:
        raise EyeError(f"{path}: fewer than two samples")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise EyeError(f"{path}: rows have {sorted(widths)} columns")
    table = np.array(rows)
    if len(columns) == 3:
        if table.shape[1] <= max(columns):
            raise EyeError(f"{path}: {table.shape[1]} columns, needs {max(columns) + 1}")
        return table[:, columns[0]], table[:, columns[1]] - table[:, columns[2]]
    if table.shape[1] <= max(columns):
        raise EyeError(f"{path}: {table.shape[1]} columns, needs {max(columns) + 1}")
    return table[:, columns[0]], table[:, columns[1]]


def check_waveform(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise EyeError("time and voltage must be one-dimensional and of equal length")
    if len(time) < 2:
        raise EyeError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise EyeError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise EyeError("time is not monotonic")
    return time, voltage


def fold(time, voltage, unit_interval, start, centre, phases):
    """Samples v[k, j] at start + k * unit_interval + centre + (j / phases - 1 / 2) * unit_interval.

    Row k is centred on `centre` after the start of unit interval k. Rows that run past the end
    of the waveform are dropped.
    """
    if unit_interval <= 0:
        raise EyeError("unit interval must be positive")
    offsets = centre + (np.arange(phases) / phases - 0.5) * unit_interval
    count = int(math.floor((time[-1] - start - offsets[-1]) / unit_interval)) + 1
    if start + offsets[0] < time[0]:
        raise EyeError("the first unit interval starts before the waveform")
    if count < 2:
        raise EyeError("the waveform after the start holds fewer than two unit intervals")
    grid = start + np.arange(count)[:, None] * unit_interval + offsets[None, :]
    return np.interp(grid, time, voltage)


def opening(folded, bits):
    """Per phase: smallest one, largest zero."""
    ones = bits.astype(bool)
    if ones.all() or not ones.any():
        raise EyeError("the bits hold only ones or only zeros")
    return folded[ones].min(axis=0), folded[~ones].max(axis=0)


def longest_run(is_open, circular):
    """Start and length of the longest run of True, wrapping around the end if circular."""
    count = len(is_open)
    if is_open.all():
        return 0, count
    best_start, best_length = 0, 0
    span = 2 * count if circular else count
    length = 0
    for index in range(span):
        if is_open[index % count]:
            length += 1
            if length > best_length:
                best_start, best_length = index - length + 1, length
        else:
            length = 0
    return best_start % count, min(best_length, count)


def judge(folded, bits, threshold, phases, circular):
    """Width (UI), best height, index of the eye centre."""
    low_of_ones, high_of_zeros = opening(folded, bits)
    heights = low_of_ones - high_of_zeros
    is_open = (low_of_ones > threshold) & (high_of_zeros < threshold)
    first, length = longest_run(is_open, circular)
    if length == 0:
        return 0.0, float(heights.max()), int(np.argmax(heights))
    return length / phases, float(heights.max()), int(first + length // 2) % phases


def assigned_bits(bits, count, first):
    index = first + np.arange(count)
    usable = (index >= 0) & (index < len(bits))
    chosen = np.zeros(count, dtype=int)
    chosen[usable] = bits[index[usable]]
    return chosen, usable


def measure(time, voltage, unit_interval, bits=None, start=0.0, threshold=0.0, phases=64,
            max_latency=64):
    """Eye width (UI), height (V), centre (s after a unit interval's start), latency (bits) and
    the count of unit intervals judged.

    Bit k of `bits` is taken to occupy the unit interval that starts at
    (k + latency) * unit_interval at the receiver, give or take the phase. Samples before
    `start` are ignored, so it should lie after the settling of the bench.
    """
    time, voltage = check_waveform(time, voltage)
    if unit_interval <= 0:
        raise EyeError("unit interval must be positive")
    # keep one unit interval before the first row for a centre that moves early
    start = unit_interval * math.ceil(max(start, time[0] + unit_interval) / unit_interval - 1e-9)
    coarse = fold(time, voltage, unit_interval, start, unit_interval / 2, phases)
    count = coarse.shape[0]
    first_ui = int(round(start / unit_interval))

    if bits is None:
        strength = np.abs(coarse - threshold).mean(axis=0)
        decided = (coarse[:, int(np.argmax(strength))] > threshold).astype(int)
        candidates = [(0, decided, np.ones(count, dtype=bool))]
    else:
        bits = np.asarray(bits)
        if bits.ndim != 1 or len(bits) == 0 or not np.isin(bits, (0, 1)).all():
            raise EyeError("bits must be a non-empty sequence of 0 and 1")
        candidates = []
        for latency in range(max_latency + 1):
            chosen, usable = assigned_bits(bits, count, first_ui - latency)
            if usable.sum() >= 16:
                candidates.append((latency, chosen, usable))
        if not candidates:
            raise EyeError("the bits do not cover 16 unit intervals of the waveform at any latency")

    best = None
    for latency, chosen, usable in candidates:
        try:
            width, height, middle = judge(coarse[usable], chosen[usable], threshold, phases, True)
        except EyeError:
            continue
        key = (width, height)
        if best is None or key > best[0]:
            best = (key, latency, middle)
    if best is None:
        raise EyeError("no latency gives both ones and zeros")
    _, latency, middle = best

    # refold around the eye centre, so that an eye across the fold is judged whole, and again
    # while the centre moves, because the first window may cut the eye short
    centre = (middle / phases) * unit_interval
    for _ in range(4):
        fine = fold(time, voltage, unit_interval, start, centre, phases)
        rows = min(count, fine.shape[0])
        if bits is None:
            chosen, usable = candidates[0][1][:rows], np.ones(rows, dtype=bool)
        else:
            chosen, usable = assigned_bits(bits, rows, first_ui - latency)
        width, height, middle = judge(fine[:rows][usable], chosen[usable], threshold, phases, False)
        shift = (middle - phases // 2) * unit_interval / phases
        if abs(shift) <= unit_interval / phases:
            break
        centre += shift
    return {"width_ui": width, "height": height, "centre": centre + shift, "latency": latency,
            "count": int(usable.sum())}


def read_bits(path):
    path = Path(path)
    if not path.is_file():
        raise EyeError(f"{path}: no such file")
    bits = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0]
        for word in line.split():
            if set(word) - {"0", "1"}:
                raise EyeError(f"{path}: line {number} holds {word[:20]!r}, not only 0 and 1")
            bits.extend(int(char) for char in word)
    if not bits:
        raise EyeError(f"{path}: no bits")
    return bits


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye width and height of a sampled waveform")
    parser.add_argument("waveform", help="table of time, p, n (or time, diff with --single)")
    parser.add_argument("--ui", type=float, required=True, help="unit interval, s")
    parser.add_argument("--bits", help="file of the bits sent (0 and 1)")
    parser.add_argument("--start", type=float, default=0.0, help="first time judged, s")
    parser.add_argument("--single", action="store_true", help="the table holds time and diff")
    args = parser.parse_args(argv)
    try:
        columns = (0, 1) if args.single else (0, 1, 2)
        time, voltage = read_waveform(args.waveform, columns)
        bits = read_bits(args.bits) if args.bits else None
        result = measure(time, voltage, args.ui, bits, start=args.start)
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    print(f"width_ui = {result['width_ui']:.4f}")
    print(f"height_mv = {result['height'] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
