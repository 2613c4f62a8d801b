"""Bit comparison of a received stream against the bits sent."""

import argparse
import sys
from pathlib import Path


class BitError(ValueError):
    pass


def parse_bits(text, source="bits"):
    bits = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0]
        for word in line.split():
            if set(word) - {"0", "1"}:
                raise BitError(f"{source}: line {number} holds {word[:20]!r}, not only 0 and 1")
            bits.extend(int(char) for char in word)
    if not bits:
        raise BitError(f"{source}: no bits")
    return bits


def read_bits(path):
    path = Path(path)
    if not path.is_file():
        raise BitError(f"{path}: no such file")
    return parse_bits(path.read_text(), str(path))


def errors_at(sent, received, shift, indices):
    """Errors when received[i] stands for sent[i + shift], over the given received indices."""
    return sum(received[index] != sent[index + shift] for index in indices)


def align(sent, received, skip=0, shifts=range(0, 100), least=128, period=127):
    """Shift with the fewest errors, its errors and the bits compared.

    The window of shifts must be shorter than the PRBS period, or a shift one period away from
    the true one would also fit. Every shift is judged on the same received bits: all of them
    from `skip` on, cut at the end where the latest shift runs out of sent bits. Ties go to the
    shift nearest zero.
    """
    shifts = list(shifts)
    if not shifts:
        raise BitError("no shift to try")
    low, high = min(shifts), max(shifts)
    if high - low >= period:
        raise BitError(f"shifts {low} to {high} span a whole period of {period} bits, so a shift could alias")
    if skip + low < 0:
        raise BitError(f"shift {low} places received bit {skip} before the first bit sent")
    indices = range(skip, min(len(received), len(sent) - high))
    if len(indices) < least:
        raise BitError(f"the shifts {low} to {high} compare {max(len(indices), 0)} bits, fewer than {least} "
                       f"({len(received)} received, {len(sent)} sent, {skip} skipped)")
    best = None
    for shift in sorted(shifts, key=abs):
        errors = errors_at(sent, received, shift, indices)
        if best is None or errors < best[1]:
            best = (shift, errors, len(indices))
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare received bits with the bits sent")
    parser.add_argument("sent")
    parser.add_argument("received")
    parser.add_argument("--skip", type=int, default=0, help="received bits left out at the start")
    parser.add_argument("--least", type=int, default=128, help="fewest bits that an alignment must compare")
    parser.add_argument("--first-shift", type=int, default=0, help="smallest shift tried")
    parser.add_argument("--shifts", type=int, default=100, help="number of shifts tried, fewer than the period")
    parser.add_argument("--period", type=int, default=127, help="period of the PRBS sent")
    options = parser.parse_args(argv)
    try:
        sent, received = read_bits(options.sent), read_bits(options.received)
        shift, errors, checked = align(sent, received, options.skip,
                                         range(options.first_shift, options.first_shift + options.shifts),
                                         options.least, options.period)
    except BitError as error:
        print(f"bits: {error}", file=sys.stderr)
        return 1
    print(f"bit_shift = {shift}")
    print(f"bit_errors = {errors}")
    print(f"bits_checked = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
