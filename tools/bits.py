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


def errors_at(sent, received, shift, skip):
    """Errors and bits compared when received[i] stands for sent[i + shift], from received[skip] on."""
    errors = checked = 0
    for index in range(skip, len(received)):
        other = index + shift
        if other < 0 or other >= len(sent):
            continue
        checked += 1
        errors += received[index] != sent[other]
    return errors, checked


def align(sent, received, skip=0, shifts=range(-100, 101), least=128):
    """The shift with the fewest errors among those that compare at least `least` bits.

    A PRBS repeats, so the search range must stay shorter than its period to
    keep the answer unique. Ties go to the shift nearest zero.
    """
    best = None
    for shift in sorted(shifts, key=abs):
        errors, checked = errors_at(sent, received, shift, skip)
        if checked < least:
            continue
        if best is None or errors < best[1]:
            best = (shift, errors, checked)
    if best is None:
        raise BitError(f"no alignment compares {least} bits ({len(received)} received, {len(sent)} sent, {skip} skipped)")
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare received bits with the bits sent")
    parser.add_argument("sent")
    parser.add_argument("received")
    parser.add_argument("--skip", type=int, default=0, help="received bits left out at the start")
    parser.add_argument("--least", type=int, default=128, help="fewest bits that an alignment must compare")
    parser.add_argument("--max-shift", type=int, default=100)
    options = parser.parse_args(argv)
    try:
        sent, received = read_bits(options.sent), read_bits(options.received)
        shift, errors, checked = align(sent, received, options.skip, range(-options.max_shift, options.max_shift + 1), options.least)
    except BitError as error:
        print(f"bits: {error}", file=sys.stderr)
        return 1
    print(f"bit_shift = {shift}")
    print(f"bit_errors = {errors}")
    print(f"bits_checked = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
