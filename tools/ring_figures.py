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

    Every rising edge of phase k in the window whose next edge of phase k+1 also lies in the
    window contributes, so a window of a little over one period gives every spacing once.
    """
    count = len(edges)
    inside = window(edges, start, stop)
    spacings = []
    for phase in range(count):
        following = inside[(phase + 1) % count]
        own = inside[phase]
        steps = []
        for edge in own:
            later = following[following > edge]
            if len(later) == 0:
                continue
            again = own[own > edge]
            if len(again) and again[0] < later[0]:
                raise FigureError("phases are out of order")
            steps.append(later[0] - edge)
        if not steps:
            raise FigureError(
                f"no edge of ph{phase} followed by ph{(phase + 1) % count} between "
                f"{start * 1e9:.2f} and {stop * 1e9:.2f} ns"
            )
        spacings.append(float(np.mean(steps)))
    spacings = np.array(spacings)
    if abs(spacings.sum() * frequency(edges, start, stop) - 1.0) > 0.25:
        raise FigureError("phases are out of order: their spacings do not add up to one period")
    return spacings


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


def band_step(mid_frequencies):
    """Mean ratio between neighbouring bands at mid-scale, as a natural log."""
    values = np.asarray(mid_frequencies, dtype=float)
    if values.size < 2 or not np.all(values > 0):
        raise FigureError("need two or more positive band frequencies")
    return abs(math.log(values[-1] / values[0])) / (values.size - 1)


def covered_spans(table, largest_step):
    """Frequency spans reached by stepping one code inside a band.

    table holds f(band, code) with codes along the last axis. A step between neighbouring codes
    larger than largest_step (natural log) leaves a gap, so its span is not counted.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] < 2:
        raise FigureError("the table needs bands by at least two codes")
    if not np.all(np.isfinite(table)) or not np.all(table > 0):
        raise FigureError("the table holds frequencies that are not positive and finite")
    low = np.minimum(table[:, :-1], table[:, 1:])
    high = np.maximum(table[:, :-1], table[:, 1:])
    kept = np.log(high / low) <= largest_step
    return low[kept], high[kept]


def gaps(table, low, high, largest_step):
    """Spans (begin, end) of [low, high] that no band reaches without a gap between codes, in order."""
    if not high > low:
        raise FigureError("coverage range is empty")
    begins, ends = covered_spans(table, largest_step)
    order = np.argsort(begins)
    missing = []
    reach = low
    for begin, end in zip(begins[order], ends[order]):
        if begin > reach and reach < high:
            missing.append((float(reach), float(min(begin, high))))
        reach = max(reach, end)
    if reach < high:
        missing.append((float(reach), float(high)))
    return missing


def coverage(table, low, high, largest_step):
    """Share in percent of [low, high] that some band reaches without a gap between codes."""
    missing = sum(end - begin for begin, end in gaps(table, low, high, largest_step))
    return 100.0 * (1.0 - missing / (high - low))


def largest_code_step(table):
    """Largest step between neighbouring codes in any band (natural log), with its band and upper code."""
    table = np.asarray(table, dtype=float)
    steps = np.abs(np.diff(np.log(table), axis=1))
    band, code = np.unravel_index(int(np.argmax(steps)), steps.shape)
    return float(steps[band, code]), int(band), int(code) + 1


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


def period_samples(edges):
    """Frequency of every single period of every phase, placed at the middle of its period.

    Returns (times, frequencies) sorted by time.
    """
    times, values = [], []
    for phase in edges:
        phase = np.asarray(phase, dtype=float)
        if len(phase) >= 2:
            times.append((phase[1:] + phase[:-1]) / 2)
            values.append(1.0 / np.diff(phase))
    if not times:
        raise FigureError("no phase has two rising edges")
    times = np.concatenate(times)
    values = np.concatenate(values)
    order = np.argsort(times)
    return times[order], values[order]


def step_response(edges, step, before, after, probes=(4e-9, 8e-9), settled=0.9):
    """Frequency response to a step at time step.

    before and after are (start, stop) windows for the frequency before the step and the
    settled one. Returns the two frequencies, the settled fraction at each probe time after the
    step, the time after the step from which the response stays above the fraction settled, and
    the time constant from the 10% and 90% times of a first-order response.
    """
    times, values = period_samples(edges)
    first = frequency(edges, *before)
    final = frequency(edges, *after)
    if abs(final / first - 1.0) < 1e-3:
        raise FigureError("the frequency moved by less than 0.1% at the step")
    fraction = (values - first) / (final - first)
    inside = (times > step) & (times < after[0])
    if np.count_nonzero(inside) < 4:
        raise FigureError("too few periods between the step and the settled window")
    result = {"f_before": first, "f_after": final}
    result["fractions"] = [float(np.interp(step + probe, times[inside], fraction[inside])) for probe in probes]
    result["settle_s"] = crossing_after(times[inside] - step, fraction[inside], settled)
    t10 = crossing_after(times[inside] - step, fraction[inside], 0.1, first=True)
    t90 = crossing_after(times[inside] - step, fraction[inside], 0.9)
    result["tau_s"] = (t90 - t10) / math.log(9.0)
    result["delay_s"] = t10
    return result


def crossing_after(times, fraction, level, first=False):
    """Time at which the fraction crosses level upwards: the first crossing, or the last one so
    that it stays above from there on. Interpolated linearly."""
    above = fraction >= level
    if not above[-1]:
        raise FigureError(f"the response is not above {level:g} at the end")
    if first:
        index = int(np.argmax(above))
    else:
        below = np.nonzero(~above)[0]
        index = 0 if len(below) == 0 else int(below[-1]) + 1
    if index == 0:
        return float(times[0])
    t0, t1 = times[index - 1], times[index]
    f0, f1 = fraction[index - 1], fraction[index]
    return float(t0 + (level - f0) / (f1 - f0) * (t1 - t0))


def running(edges, start, stop, least=3):
    """True when every phase rises at least least times between start and stop."""
    return all(len(e) >= least for e in window(edges, start, stop))


def silent(edges, start, stop):
    """True when no phase rises between start and stop."""
    return all(len(e) == 0 for e in window(edges, start, stop))


def full_periods(edges, start, stop):
    """Every period of ph0 between start and stop, and whether it is full.

    A period runs from one rising edge of ph0 to the next, and it is full when every other phase
    rises exactly once inside it, in ring order. Returns (begins, lengths, full) as arrays.
    """
    if len(edges) < 2:
        raise FigureError("need the rising edges of two or more phases")
    checked = []
    for phase in edges:
        values = np.asarray(phase, dtype=float)
        if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise FigureError("rising edges must be finite and increasing")
        checked.append(values)
    if not stop > start:
        raise FigureError("empty window")
    inside = window(checked, start, stop)
    rising = inside[0]
    full = []
    for first, second in zip(rising[:-1], rising[1:]):
        order = [phase[(phase > first) & (phase < second)] for phase in inside[1:]]
        full.append(all(len(times) == 1 for times in order)
                    and bool(np.all(np.diff([times[0] for times in order]) > 0)))
    return rising[:-1], np.diff(rising), np.array(full, dtype=bool)


def restart(edges, enable, stop, period, tolerance=0.05, least=2):
    """How the ring restarts after its enable rises at enable, from its periods up to stop.

    period is the ring's steady period. Returns None when the run does not end with least full
    periods within tolerance of it. Otherwise returns the time from enable to the first full period,
    and to the first full period from which every period is full and within tolerance.
    """
    if not (math.isfinite(period) and period > 0):
        raise FigureError(f"the steady period {period} is not positive")
    begins, lengths, full = full_periods(edges, enable, stop)
    good = full & (np.abs(lengths / period - 1.0) <= tolerance)
    bad = np.nonzero(~good)[0]
    settled = 0 if len(bad) == 0 else int(bad[-1]) + 1
    if len(good) - settled < least:
        return None
    return float(begins[np.argmax(full)] - enable), float(begins[settled] - enable)


def spacing_error(spacings):
    """Largest distance of a phase spacing from an eighth of the period, in the spacings' unit."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.size != 8 or not np.all(spacings > 0):
        raise FigureError("need eight positive phase spacings")
    return float(np.max(np.abs(spacings - spacings.sum() / 8)))


def value_at_edge(time, waves, edge):
    """Voltages of every wave at one instant, interpolated linearly."""
    if not time[0] <= edge <= time[-1]:
        raise FigureError("the instant lies outside the run")
    return {name: float(np.interp(edge, time, wave)) for name, wave in waves.items()}


def table_from_codes(currents, codes, frequencies):
    """f(band, code) for every code from the frequencies measured at a few codes.

    currents holds the idac's DC current at every code. In each band, ln f is the polynomial in
    ln I through the measured codes (a quadratic through three), evaluated at every code's current.
    """
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    codes = list(codes)
    if currents.ndim != 1 or not np.all(np.isfinite(currents)) or not np.all(currents > 0):
        raise FigureError("the idac currents must be positive and finite")
    if frequencies.ndim != 2 or frequencies.shape[1] != len(codes) or len(codes) < 2:
        raise FigureError("need the frequency of every band at each of two or more codes")
    if not np.all(np.isfinite(frequencies)) or not np.all(frequencies > 0):
        raise FigureError("the measured frequencies must be positive and finite")
    if any(not 0 <= code < currents.size for code in codes):
        raise FigureError("a measured code lies outside the idac sweep")
    x = np.log(currents[codes])
    if np.any(np.diff(np.sort(x)) <= 0):
        raise FigureError("two measured codes carry the same current")
    centre = x.mean()
    table = np.empty((frequencies.shape[0], currents.size))
    for band, row in enumerate(frequencies):
        fit = np.polyfit(x - centre, np.log(row), len(codes) - 1)
        table[band] = np.exp(np.polyval(fit, np.log(currents) - centre))
    return table


def across_bands(mids, bands, values):
    """Frequency of every band at another code, from a few bands measured there.

    The log ratio to the band's mid-scale frequency is taken as a quadratic in the log of the
    mid-scale frequency (a line through two bands) and evaluated for every band.
    """
    mids = np.asarray(mids, dtype=float)
    values = np.asarray(values, dtype=float)
    bands = list(bands)
    if len(bands) != values.size or len(bands) < 2:
        raise FigureError("need a frequency at each of two or more bands")
    if not np.all(np.isfinite(mids)) or not np.all(mids > 0) or not np.all(np.isfinite(values)) \
            or not np.all(values > 0):
        raise FigureError("frequencies must be positive and finite")
    if any(not 0 <= band < mids.size for band in bands):
        raise FigureError("a measured band does not exist")
    x = np.log(mids[bands])
    ratio = np.log(values / mids[bands])
    fit = np.polyfit(x, ratio, min(2, len(bands) - 1))
    return mids * np.exp(np.polyval(fit, np.log(mids)))


def read_table(path):
    """f(band, code) in Hz from a ring table file with the header band,code,f_hz, every row once."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read ring table {path}: {error}") from error
    if not lines or lines[0].replace(" ", "") != "band,code,f_hz":
        raise FigureError(f"{path}: the header is not band,code,f_hz")
    rows = {}
    for line in lines[1:]:
        words = line.split(",")
        try:
            band, code, value = int(words[0]), int(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise FigureError(f"{path}: garbled row {line!r}") from None
        if (band, code) in rows:
            raise FigureError(f"{path}: band {band} code {code} appears twice")
        rows[band, code] = value
    if not rows:
        raise FigureError(f"{path} holds no rows")
    bands = max(band for band, _ in rows) + 1
    codes = max(code for _, code in rows) + 1
    if len(rows) != bands * codes:
        raise FigureError(f"{path}: {bands * codes - len(rows)} rows are missing")
    table = np.empty((bands, codes))
    for (band, code), value in rows.items():
        table[band, code] = value
    return table


# range search of the sequencer

RANGES = 8
FIRST_RANGE = 4


def range_search(frequencies, target):
    """The range that the sequencer keeps and every range it probes on the way, from band 8 at mid-scale.

    frequencies maps each range 0 to 7 to its frequency. The search sets the range bits from the top,
    keeping a bit whose probe runs slow, then probes the neighbours of the result and keeps the range
    nearest the target, the lower one on a tie. Returns (kept, probed) with probed in probe order.
    """
    values = range_probes_from(frequencies)
    if not (math.isfinite(target) and target > 0):
        raise FigureError("the target must be positive and finite")
    probed = []
    result = 0
    for bit in (2, 1, 0):
        code = result | 1 << bit
        probed.append(code)
        if values[code] < target:
            result = code
    candidates = [code for code in (result - 1, result, result + 1) if 0 <= code < RANGES]
    probed += [code for code in candidates if code not in probed]
    kept = min(candidates, key=lambda code: (abs(values[code] - target), code))
    return kept, probed


def range_probes_from(frequencies):
    """The probe frequencies as a list over ranges 0 to 7, each positive and finite."""
    missing = [code for code in range(RANGES) if code not in frequencies]
    if missing:
        raise FigureError(f"no frequency for range {missing[0]}")
    values = [float(frequencies[code]) for code in range(RANGES)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise FigureError("range frequencies must be positive and finite")
    return values


def search_maximum(frequencies, probed, table):
    """Fastest frequency that the searches write: the range probes, then band 15 at code 1023 of the
    kept range's table (bands by codes)."""
    values = range_probes_from(frequencies)
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise FigureError("the table needs bands by codes")
    top = float(table[-1, -1])
    if not (math.isfinite(top) and top > 0):
        raise FigureError("the table's top band and code is not a positive frequency")
    if not probed or any(code not in range(RANGES) for code in probed):
        raise FigureError(f"the probed ranges {list(probed)} are not ranges 0 to {RANGES - 1}")
    return max([values[code] for code in probed] + [top])


def neighbours_for(missing, kept, kept_middle):
    """The ranges next to the kept one that a coverage gap asks for.

    A gap below the kept range's band 8 at mid-scale needs the slower range below it, one above needs
    the faster range above it, where such a range exists.
    """
    wanted = []
    if any(begin < kept_middle for begin, _ in missing) and kept > 0:
        wanted.append(kept - 1)
    if any(end > kept_middle for _, end in missing) and kept < RANGES - 1:
        wanted.append(kept + 1)
    return wanted


# drift at a fixed setting

REFERENCE_TEMP = 27.0


def temperature_spread(frequencies):
    """End-to-end spread in percent of the frequencies at each temperature, over the 27 C one.

    frequencies maps temperatures in C to Hz and must hold 27 C and two or more others.
    """
    if REFERENCE_TEMP not in frequencies or len(frequencies) < 3:
        raise FigureError("the spread needs 27 C and two other temperatures")
    values = np.array([float(value) for value in frequencies.values()])
    if not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise FigureError("frequencies must be positive and finite")
    return 100.0 * float(values.max() - values.min()) / float(frequencies[REFERENCE_TEMP])


def supply_slope(f_low, f_nominal, f_high, step_v):
    """Frequency change in ppm per mV of supply, with its sign, from runs at -step_v, 0 and +step_v."""
    for value in (f_low, f_nominal, f_high):
        if not (math.isfinite(value) and value > 0):
            raise FigureError("frequencies must be positive and finite")
    if not step_v > 0:
        raise FigureError("the supply step must be positive")
    return 1e6 * (f_high - f_low) / f_nominal / (2.0 * step_v * 1e3)
