"""Bit comparison and timing margins of the demux bench, from its waveforms."""

import math

import numpy as np

import prbs

PHASES = 8
# d_k is sliced at phase 2k and e_k at phase 2k + 1
INPUTS = [f"{kind}{k}" for k in range(4) for kind in "de"]
INPUT_PHASE = {f"d{k}": 2 * k for k in range(4)} | {f"e{k}": 2 * k + 1 for k in range(4)}
# the flop clock that samples each input, an inverted phase
SAMPLED_BY = {name: "c2" if INPUT_PHASE[name] < 4 else "c6" for name in INPUTS}
# dq_j then eq_j, sixteen bits in the order the slicers took them
OUTPUTS = [f"{kind}q{j}" for j in range(8) for kind in "de"]
FIRST_HALF = ["a0", "a1", "a2", "a3"]
# the word read at the rising edge of clk250 after phase 6 of ring period m + 3 holds periods m and m + 1
LATENCY_PERIODS = 3.75
# the divided clock's own delay behind that phase edge, taken before rounding to a period
CLOCK_DELAY = 0.3e-9
# an align flop takes its input over about this window around its clock's 50 % point
ALIGN_WINDOW = (-100e-12, 150e-12)


class DemuxError(RuntimeError):
    pass


def stream(count, state):
    """The bits the eight slicers take in phase order, PRBS7 from `state`."""
    return prbs.prbs_bits(7, count, state)


def check_waves(waves, names):
    """Time and every named vector present, equal in length, finite, and time rising."""
    if "time" not in waves:
        raise DemuxError("the waveforms hold no time vector")
    time = np.asarray(waves["time"], dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.diff(time) > 0):
        raise DemuxError("the time vector is not a rising series of two or more points")
    missing = [name for name in names if name not in waves]
    if missing:
        raise DemuxError(f"the waveforms lack {', '.join(missing)}")
    for name in ["time", *names]:
        values = np.asarray(waves[name], dtype=float)
        if values.shape != time.shape:
            raise DemuxError(f"{name} holds {values.size} points against {time.size} of time")
        if not np.all(np.isfinite(values)):
            raise DemuxError(f"{name} holds a value that is not a number")


def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, values, instants):
    return np.interp(instants, time, values)


def words(waves, vdd, after):
    """The sixteen outputs at every rising edge of clk250 after `after`, as (time, bits) with each bit
    0, 1 or None where the output lies between 30 and 70 % of the supply."""
    time = np.asarray(waves["time"], dtype=float)
    edges = crossings(time, waves["clk250"], vdd / 2, +1)
    edges = edges[edges > after]
    read = []
    for edge in edges:
        bits = []
        for name in OUTPUTS:
            level = float(at(time, waves[name], edge)) / vdd
            bits.append(1 if level > 0.7 else 0 if level < 0.3 else None)
        read.append((float(edge), bits))
    return read


def compare(read, bits, first_edge, period):
    """Bit errors and bits compared of words against the slicers' stream at the demux's fixed latency.

    A word read at time t holds stream bits 8m to 8m + 15, with m the ring period that the latency
    puts before t; an undecided output counts as an error.
    """
    if not read:
        raise DemuxError("no word was read")
    errors = checked = 0
    first_wrong = None
    for time, word in read:
        periods = (time - first_edge - LATENCY_PERIODS * period - CLOCK_DELAY) / period
        m = math.floor(periods + 0.5)
        if m < 0 or 8 * m + 16 > len(bits):
            raise DemuxError(f"the word at {time * 1e9:.3f} ns falls outside the {len(bits)} bits sent")
        expected = bits[8 * m:8 * m + 16]
        wrong = sum(got != want for got, want in zip(word, expected))
        if wrong and first_wrong is None:
            first_wrong = (time, word, expected)
        errors += wrong
        checked += len(expected)
    return errors, checked, first_wrong


def input_margins(waves, vdd, after):
    """Worst setup and hold of the eight inputs to the flop clock that samples them: from the input's
    90 % settle point to the clock's 50 % rise, and from that rise to the input's next 10 % start."""
    time = np.asarray(waves["time"], dtype=float)
    setups, holds = [], []
    for name in INPUTS:
        clock = crossings(time, waves[f"xdemux.{SAMPLED_BY[name]}"], vdd / 2, +1)
        clock = clock[clock > after]
        data = waves[name]
        settle = np.sort(np.concatenate([crossings(time, data, 0.9 * vdd, +1), crossings(time, data, 0.1 * vdd, -1)]))
        start = np.sort(np.concatenate([crossings(time, data, 0.1 * vdd, +1), crossings(time, data, 0.9 * vdd, -1)]))
        for sample in clock:
            before = settle[settle < sample]
            later = start[start > sample]
            if before.size:
                setups.append(sample - before[-1])
            if later.size:
                holds.append(later[0] - sample)
    if not setups or not holds:
        raise DemuxError("no input changed around its sampling edges")
    return min(setups), min(holds)


def output_margins(waves, vdd, edges):
    """Worst time from the last change of any output to a rising edge of clk250, and from that edge
    to the next change, all at half the supply."""
    time = np.asarray(waves["time"], dtype=float)
    setups, holds = [], []
    for name in OUTPUTS:
        changes = np.sort(np.concatenate([crossings(time, waves[name], vdd / 2, +1),
                                          crossings(time, waves[name], vdd / 2, -1)]))
        for edge in edges:
            before = changes[changes < edge]
            later = changes[changes > edge]
            if before.size:
                setups.append(edge - before[-1])
            if later.size:
                holds.append(later[0] - edge)
    if not setups or not holds:
        raise DemuxError("no output changed around the compared edges of clk250")
    return min(setups), min(holds)


def align_margin(waves, vdd, after):
    """Worst distance from half the supply of a first-half flop output (a0 to a3) over the window in
    which the c6 flops take it, which is when c2 falls and the flop's output stage goes dynamic."""
    time = np.asarray(waves["time"], dtype=float)
    clock = crossings(time, waves["xdemux.c6"], vdd / 2, +1)
    clock = clock[clock > after]
    if not clock.size:
        raise DemuxError("c6 never rises in the compared span")
    worst = math.inf
    for name in FIRST_HALF:
        values = np.asarray(waves[f"xdemux.{name}"], dtype=float)
        for edge in clock:
            start, stop = edge + ALIGN_WINDOW[0], edge + ALIGN_WINDOW[1]
            inside = (time > start) & (time < stop)
            window = np.concatenate([at(time, values, [start, stop]), values[inside]])
            high = at(time, values, start) > vdd / 2
            margin = (window.min() - vdd / 2) if high else (vdd / 2 - window.max())
            worst = min(worst, float(margin))
    return worst


def phase_edges(waves, vdd, after):
    """Fastest 10 to 90 % rise or fall of any phase at the demux's pins."""
    time = np.asarray(waves["time"], dtype=float)
    fastest = math.inf
    for k in range(PHASES):
        values = waves[f"ph{k}"]
        for direction in (+1, -1):
            low = crossings(time, values, 0.1 * vdd, direction)
            high = crossings(time, values, 0.9 * vdd, direction)
            starts, ends = (low, high) if direction > 0 else (high, low)
            starts = starts[starts > after]
            for begin in starts:
                done = ends[ends > begin]
                if done.size:
                    fastest = min(fastest, float(done[0] - begin))
    if math.isinf(fastest):
        raise DemuxError("no phase edge in the compared span")
    return fastest


def decision_delays(waves, vdd, after, period):
    """Least and greatest delay from a phase's 50 % rise to a change of its slicer output at 50 %."""
    time = np.asarray(waves["time"], dtype=float)
    delays = []
    for name in INPUTS:
        clock = crossings(time, waves[f"ph{INPUT_PHASE[name]}"], vdd / 2, +1)
        changes = np.sort(np.concatenate([crossings(time, waves[name], vdd / 2, +1),
                                          crossings(time, waves[name], vdd / 2, -1)]))
        for change in changes[changes > after]:
            earlier = clock[clock < change]
            if earlier.size and change - earlier[-1] < period / 2:
                delays.append(change - earlier[-1])
    if not delays:
        raise DemuxError("no slicer output changed within half a period of its phase")
    return min(delays), max(delays)


def clock_rate(waves, name, vdd, after):
    time = np.asarray(waves["time"], dtype=float)
    edges = crossings(time, waves[name], vdd / 2, +1)
    edges = edges[edges > after]
    if edges.size < 3:
        raise DemuxError(f"{name} rises fewer than three times after reset")
    return 1 / float(np.diff(edges).mean())


def release(waves, vdd):
    edges = crossings(waves["time"], waves["rstn"], vdd / 2, +1)
    if not edges.size:
        raise DemuxError("rstn never rises")
    return float(edges[0])
