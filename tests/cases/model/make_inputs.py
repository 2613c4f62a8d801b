#!/usr/bin/env python3
"""Hand-made model inputs for one corner: a lossy channel with two aggressors, a banded ring table,
its range probes and the ring's frequency noise."""

import math
import sys
from pathlib import Path

STEP = 5e-12
LENGTH = 25e-9
DELAY = 0.6e-9
RAMP = 100e-12
SWING = 0.74
FAST_POLES = (0.8e9, 3.0e9)
TAIL_POLE = 0.16e9
TAIL_SHARE = 0.15
FEXT = (4e-12, 5e-12)

BLOCKS = {
    "corner": "typ",
    "vdd": 1.2,
    "temp_c": 27,
    "ctle_a0": 0.986,
    "ctle_fz_hz": 231e6,
    "ctle_fp1_hz": 1018e6,
    "ctle_fp2_hz": 1019e6,
    "decision_delay_s": 90e-12,
    "ring_settle_s": 2e-9,
    "slicer_noise_v_rms": 1.0e-3,
    "trim_lsb_v": 1.8e-3,
    "response_step_s": STEP,
}
OFFSETS_MV = (6.0, -4.0, 11.0, -9.0, 3.0, -14.0, 8.0, -2.0)

# the table stands for range 4, and a range step of 1.25 in current moves band 8 by about 1.21
KEPT_RANGE = 4
RANGE_STEP = 1.21

# a hand-made spectrum, not from a noise run: flat below the corner, then falling as f^-0.4, near the level
# that the noise bench reads on the ring
NOISE_FLAT = 2.4e-7
NOISE_CORNER_HZ = 2e6
NOISE_SLOPE = -0.4


def low_pass(values, f_hz):
    decay = math.exp(-2 * math.pi * f_hz * STEP)
    out, state = [], 0.0
    for value in values:
        state = value + (state - value) * decay
        out.append(state)
    return out


def responses():
    count = int(round(LENGTH / STEP)) + 1
    time = [k * STEP for k in range(count)]
    ramp = [min(max((t - DELAY) / RAMP, 0.0), 1.0) for t in time]
    fast = ramp
    for pole in FAST_POLES:
        fast = low_pass(fast, pole)
    tail = low_pass(fast, TAIL_POLE)
    victim = [SWING * ((1 - TAIL_SHARE) * a + TAIL_SHARE * b) for a, b in zip(fast, tail)]
    slope = [(victim[min(k + 1, count - 1)] - victim[max(k - 1, 0)]) / (2 * STEP) for k in range(count)]
    return time, victim, [FEXT[0] * s for s in slope], [FEXT[1] * s for s in slope]


def ring_frequency(band, code):
    middle = 340e6 * 1.055 ** band
    carry = 0.2 * (code // 16)
    return middle * (1 + 0.15 * (code + carry - 512) / 512)


def range_probe(range_code):
    return ring_frequency(8, 512) * RANGE_STEP ** (range_code - KEPT_RANGE)


def ring_noise(f_hz):
    return NOISE_FLAT * min(1.0, (f_hz / NOISE_CORNER_HZ) ** NOISE_SLOPE)


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "blocks.txt").write_text("".join(f"{name} = {value}\n" for name, value in BLOCKS.items()))
    time, victim, first, second = responses()
    rows = ["time_s,victim_v,aggressor1_v,aggressor2_v"]
    rows += [f"{t:.6e},{v:.6e},{a:.6e},{b:.6e}" for t, v, a, b in zip(time, victim, first, second)]
    (folder / "responses.csv").write_text("\n".join(rows) + "\n")
    rows = ["band,code,f_hz"]
    rows += [f"{band},{code},{ring_frequency(band, code):.7e}" for band in range(16) for code in range(1024)]
    (folder / "ring_table.csv").write_text("\n".join(rows) + "\n")
    rows = ["range,f_hz,kept"]
    rows += [f"{r},{range_probe(r):.7e},{int(r == KEPT_RANGE)}" for r in range(8)]
    (folder / "ring_ranges.csv").write_text("\n".join(rows) + "\n")
    rows = ["slicer,offset_v"] + [f"{k},{mv * 1e-3:.4e}" for k, mv in enumerate(OFFSETS_MV)]
    (folder / "slicers.csv").write_text("\n".join(rows) + "\n")
    rows = ["frequency_hz,fractional_fm_per_rthz"]
    rows += [f"{10 ** (k / 10):.6e},{ring_noise(10 ** (k / 10)):.4e}" for k in range(30, 91)]
    (folder / "ring_noise.csv").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_inputs.py FOLDER")
    write(sys.argv[1])
