"""Residual slicer offset from the steps of a trim search and a threshold search.

The bench's ngspice control loop echoes one line a step:

    trim_step WEIGHT CODE ONES VOTES
    level_step LEVEL Q SUPPLY V_OUT V_IN

A trim step reads 1 when most of its decisions were 1. A level step reads 1 when q is above half
the supply, and V_OUT and V_IN are the ctle's output and input differentials at its clock edge.
"""

import math


TRIM_BITS = 6
TRIM_TOP = (1 << TRIM_BITS) - 1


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
            level, q, supply, v_out, v_in = _numbers(words[1:], 5, line)
            if supply <= 0:
                raise OffsetError(f"supply must be positive in {line!r}")
            levels.append({"level": level, "one": q > supply / 2, "v_out": v_out, "v_in": v_in})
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

    The flip lies midway between the highest level read as 0 and the lowest level read as 1, in
    the output differential seen at those clock edges. The first step is at level 0 after the
    front end has settled, and its small remaining input is taken out with the gain to the step
    farthest from it.
    """
    if len(levels) < 3:
        raise OffsetError(f"need at least 3 level steps, got {len(levels)}")
    zero = levels[0]
    if zero["level"] != 0:
        raise OffsetError(f"the first level step must be at level 0, got {zero['level']:g}")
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
    far = max(levels[1:], key=lambda step: abs(step["v_in"] - zero["v_in"]))
    span = far["v_in"] - zero["v_in"]
    if span == 0:
        raise OffsetError("the ctle input did not move with the level")
    gain = (far["v_out"] - zero["v_out"]) / span
    if gain <= 0:
        raise OffsetError(f"the ctle output moved against its input (gain {gain:.3g})")
    zero_out = zero["v_out"] - gain * zero["v_in"]
    flip = (below["v_out"] + above["v_out"]) / 2
    return {"offset": flip - zero_out, "gain": gain, "flip_out": flip, "zero_out": zero_out,
            "resolution": above["v_out"] - below["v_out"]}
