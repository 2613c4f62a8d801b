"""Residual slicer offset from the steps of a trim search and a threshold search.

The bench's ngspice control loop echoes one line a step:

    trim_step WEIGHT CODE ONES VOTES
    level_step LEVEL Q SUPPLY OUT_AT IN_AT OUT_MEAN IN_MEAN

A trim step reads 1 when most of its decisions were 1. A level step reads 1 when q is above half
the supply. OUT_AT and IN_AT are the ctle's output and input differentials where the slicer's clock
crosses half the supply, and OUT_MEAN and IN_MEAN their means over the bench's window around it.
"""

import math


TRIM_BITS = 6
TRIM_TOP = (1 << TRIM_BITS) - 1
ZERO_STEPS = 4
ZERO_SPREAD = 1.5e-3
MIN_GAIN = 0.5
MAX_GAIN = 3.0


class OffsetError(ValueError):
    pass


def _numbers(words, count, line):
    if len(words) != count:
        raise OffsetError(f"expected {count} numbers in {line!r}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise OffsetError(f"not a number in {line!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise OffsetError(f"non-finite value in {line!r}")
    return values


def parse_log(text):
    """Trim and level steps in the order the log gives them."""
    trims, levels = [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "trim_step":
            weight, code, ones, votes = _numbers(words[1:], 4, line)
            if votes < 1 or not 0 <= ones <= votes:
                raise OffsetError(f"impossible vote count in {line!r}")
            trims.append({"weight": int(weight), "code": int(code), "one": 2 * ones > votes})
        elif words[0] == "level_step":
            level, q, supply, out_at, in_at, v_out, v_in = _numbers(words[1:], 7, line)
            if supply <= 0:
                raise OffsetError(f"supply must be positive in {line!r}")
            levels.append({"level": level, "one": q > supply / 2, "v_out": v_out, "v_in": v_in,
                           "out_at": out_at, "in_at": in_at})
    return trims, levels


def trim_result(trims):
    """Final code of the binary search, and whether it ended at a rail of the range."""
    weights = [1 << bit for bit in reversed(range(TRIM_BITS))]
    if [step["weight"] for step in trims] != weights:
        raise OffsetError(f"trim search incomplete: weights {[s['weight'] for s in trims]}, expected {weights}")
    code = 0
    for step in trims:
        tried = code + step["weight"]
        if step["code"] != tried:
            raise OffsetError(f"trim step tried code {step['code']}, expected {tried}")
        # a slicer that reads 1 at zero input sits below zero, so it keeps the higher code
        if step["one"]:
            code = tried
    return code, code in (0, TRIM_TOP)


def residual(levels):
    """Ctle output differential at the slicer's flip, less that at zero ctle input differential.

    Every figure comes from the window means of a step, not from the values at the clock edge,
    which ride on the slicer's own kickback and moved the output at zero input of single steps by
    up to 1.8 mV. The flip lies midway between the highest level read as 0 and the lowest level
    read as 1, in the mean output differential of those steps. The ctle gain is the slope of a
    straight line through the output against the input over every step after the first. The
    output at zero input is the median over the last steps of the output less the gain times the
    input, because they come last after the end of calibration and move the level least, and the
    median keeps one step that moved from shifting it.
    """
    if len(levels) < ZERO_STEPS + 1:
        raise OffsetError(f"need at least {ZERO_STEPS + 1} level steps, got {len(levels)}")
    if levels[0]["level"] != 0:
        raise OffsetError(f"the first level step must be at level 0, got {levels[0]['level']:g}")
    zeros = [step for step in levels if not step["one"]]
    ones = [step for step in levels if step["one"]]
    if not zeros or not ones:
        side = "1" if ones else "0"
        raise OffsetError(f"the slicer read {side} at every level, so its flip lies outside the search range")
    below = max(zeros, key=lambda step: step["level"])
    above = min(ones, key=lambda step: step["level"])
    if below["level"] >= above["level"]:
        raise OffsetError(f"decisions are not monotonic in level: 0 at {below['level']:g} V, "
                          f"1 at {above['level']:g} V")

    # gain over every step after the first, zero from the last steps
    later = levels[1:]
    count = len(later)
    mean_in = sum(step["v_in"] for step in later) / count
    mean_out = sum(step["v_out"] for step in later) / count
    spread = sum((step["v_in"] - mean_in) ** 2 for step in later)
    if spread == 0:
        raise OffsetError("the ctle input did not move with the level")
    gain = sum((step["v_in"] - mean_in) * (step["v_out"] - mean_out) for step in later) / spread
    if not MIN_GAIN < gain < MAX_GAIN:
        raise OffsetError(f"the ctle gain from the level steps is {gain:.3g}, outside {MIN_GAIN:g} to {MAX_GAIN:g}")
    zeros_out = sorted(step["v_out"] - gain * step["v_in"] for step in levels[-ZERO_STEPS:])
    if zeros_out[-1] - zeros_out[0] > ZERO_SPREAD:
        raise OffsetError(f"the last {ZERO_STEPS} steps give outputs at zero input "
                          f"{zeros_out[0] * 1e3:.2f} to {zeros_out[-1] * 1e3:.2f} mV, so it is not known")
    middle = len(zeros_out) // 2
    zero_out = (zeros_out[middle] + zeros_out[-middle - 1]) / 2
    flip = (below["v_out"] + above["v_out"]) / 2
    return {"offset": flip - zero_out, "gain": gain, "flip_out": flip, "zero_out": zero_out,
            "resolution": above["v_out"] - below["v_out"]}
