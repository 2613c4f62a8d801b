"""Fibonacci PRBS generators and a self-synchronising checker.

A PRBS of order n with polynomial x^n + x^m + 1 obeys b[k] = b[k-n] xor b[k-m].
"""

TAPS = {7: 6, 9: 5, 15: 14, 23: 18, 31: 28}


def prbs_bits(order, count, state=None):
    """`count` bits of PRBS`order`. `state` holds the last `order` bits sent, newest in bit 0."""
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}; known orders are {sorted(TAPS)}")
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {count!r}")
    mask = (1 << order) - 1
    state = mask if state is None else state
    if not 0 < state <= mask:
        raise ValueError(f"PRBS{order} state must be in 1..{mask}, got {state}")
    tap = TAPS[order]
    bits = []
    for _ in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def prbs_errors(bits, order):
    """Bits that break the PRBS recurrence, counted after the first `order` bits seed it.

    A single wrong bit is counted up to three times, once where it is received and once
    in each later bit whose prediction uses it.
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}; known orders are {sorted(TAPS)}")
    bits = list(bits)
    if len(bits) <= order:
        raise ValueError(f"need more than {order} bits to check PRBS{order}, got {len(bits)}")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    tap = TAPS[order]
    return sum(bits[k] != bits[k - order] ^ bits[k - tap] for k in range(order, len(bits)))
