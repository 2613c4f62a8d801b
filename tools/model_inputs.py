"""Block figures for the link model from ngspice output files, and the model's input folder."""

import math
from pathlib import Path

import numpy as np

BLOCK_KEYS = ("corner", "vdd", "temp_c", "ctle_a0", "ctle_fz_hz", "ctle_fp1_hz", "ctle_fp2_hz",
              "decision_delay_s", "ring_settle_s", "slicer_noise_v_rms", "trim_lsb_v", "response_step_s")
RESPONSE_COLUMNS = ("victim_v", "aggressor1_v", "aggressor2_v")
SLICERS = 8


class InputError(ValueError):
    pass


# files

def read_columns(path, names, least=8):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise InputError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise InputError(f"{path}: not a table of numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < least:
        raise InputError(f"{path}: expected at least {least} rows of {len(header)} numbers")
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path}: holds values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise InputError(f"{path}: {header[0]} does not increase")
    return {name: table[:, header.index(name)] for name in [header[0]] + list(names)}


def crossings(time, wave, level, rising=True):
    """Linearly interpolated times where the wave crosses a level in one direction."""
    wave = np.asarray(wave, float) - level
    before, after = wave[:-1], wave[1:]
    found = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    index = np.nonzero(found)[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


# ctle

def fit_zero_poles(frequency, gain, low=1e7, high=4e9):
    """A0, fz, fp1, fp2 of A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), fitted to the magnitude in dB.

    The stage has a second pole close to the first, so a free linear fit returns a complex pair.
    The model wants real poles, so the fit searches a log grid of real ones, then refines it.
    """
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain)
    if frequency.shape != gain.shape or frequency.ndim != 1:
        raise InputError("frequency and gain must be one-dimensional and of equal length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)):
        raise InputError("the ctle response holds values that are not finite")
    pick = (frequency >= low) & (frequency <= high)
    if pick.sum() < 8:
        raise InputError("too few ac points to fit the ctle")
    if np.any(np.abs(gain[pick]) == 0):
        raise InputError("the ctle gain is zero at some frequency")
    f = frequency[pick]
    target = 20 * np.log10(np.abs(gain[pick]))

    def shape(fz, fp1, fp2):
        ratio = lambda corner: 10 * np.log10(1 + (f[None, :] / corner[:, None]) ** 2)
        return ratio(fz) - ratio(fp1) - ratio(fp2)

    centre = np.log10([3e8, 1e9, 3e9])
    span = 1.5
    for _ in range(6):
        axes = [np.linspace(c - span, c + span, 25) for c in centre]
        grid = np.array(np.meshgrid(*axes, indexing="ij")).reshape(3, -1)
        grid = grid[:, grid[1] <= grid[2]]
        curves = shape(*(10 ** grid))
        offset = (target[None, :] - curves).mean(axis=1)
        error = np.abs(target[None, :] - curves - offset[:, None]).max(axis=1)
        best = int(np.argmin(error))
        centre = grid[:, best]
        span /= 4
    fz, fp1, fp2 = 10 ** centre
    return {"a0": float(10 ** (offset[best] / 20)), "fz": float(fz), "fp1": float(fp1),
            "fp2": float(fp2), "fit_error_db": float(error[best])}


def ctle_fit(path, low=1e7, high=4e9):
    """Fit of the ctle's differential gain, from a file of frequency, gain_re and gain_im."""
    columns = read_columns(path, ("gain_re", "gain_im"))
    gain = columns["gain_re"] + 1j * columns["gain_im"]
    if columns["gain_re"][0] <= 0:
        raise InputError(f"{path}: the ctle inverts at low frequency, so its outputs are swapped")
    return fit_zero_poles(columns["frequency"], gain, low, high)


# noise

def integrated_noise(path, low=1e6, high=1e10):
    """Rms of an output noise density (V/sqrt(Hz)) integrated over frequency from low to high.

    The power density is taken as linear in log frequency between the points of the run.
    """
    columns = read_columns(path, ("onoise_spectrum",))
    frequency, density = columns["frequency"], columns["onoise_spectrum"]
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise InputError(f"{path}: covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not {low:.3g} to {high:.3g} Hz")
    if np.any(density < 0):
        raise InputError(f"{path}: negative noise density")
    inside = frequency[(frequency > low) & (frequency < high)]
    grid = np.concatenate([[low], inside, [high]])
    # fill each interval so that a few points a decade integrate well
    fine = np.unique(np.concatenate([np.geomspace(a, b, 17) for a, b in zip(grid[:-1], grid[1:])]))
    power = np.interp(np.log(fine), np.log(frequency), density ** 2)
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(fine))))


# channel and pads

def step_from_ac(frequency, response, swing, ramp, grid_step, length, lead):
    """Step response on a uniform grid from a linear response on a uniform grid from 0 Hz.

    The step goes from -swing/2 to +swing/2 with a linear ramp of `ramp` centred at time 0. Its
    derivative is a pulse of area `swing` whose spectrum is swing sinc(f ramp); the product with
    the response is transformed back with the pulse `lead` seconds into the window and integrated
    from the level before the step, the response at 0 Hz times -swing/2.
    """
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.shape != response.shape or len(frequency) < 16:
        raise InputError("need at least 16 points of frequency and response of equal length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise InputError("the response holds values that are not finite")
    spacing = frequency[1] - frequency[0]
    if frequency[0] != 0 or spacing <= 0 or np.ptp(np.diff(frequency)) > 1e-6 * spacing:
        raise InputError("the response must lie on a uniform frequency grid from 0 Hz")
    count = int(round(1 / (grid_step * spacing)))
    if abs(count * grid_step * spacing - 1) > 1e-6:
        raise InputError(f"the time step {grid_step:g} s does not divide the window {1 / spacing:g} s")
    if count // 2 + 1 < len(frequency):
        raise InputError(f"the time step {grid_step:g} s is too coarse for {frequency[-1]:g} Hz")
    if lead + length > 0.75 / spacing:
        raise InputError(f"{lead + length:g} s does not fit well inside the window of {1 / spacing:g} s")
    spectrum = np.zeros(count // 2 + 1, complex)
    spectrum[:len(frequency)] = response * swing * np.sinc(frequency * ramp) * np.exp(-2j * np.pi * frequency * lead)
    spectrum[0] = spectrum[0].real
    slope = np.fft.irfft(spectrum, count)
    tail = slope[int(0.75 * count):]
    if np.abs(tail).sum() > 1e-3 * np.abs(slope).sum():
        raise InputError(f"the response has not died out within the window of {1 / spacing:g} s")
    level = -swing / 2 * response[0].real + np.cumsum(slope) - (slope + slope[0]) / 2
    start = int(round(lead / grid_step))
    points = int(round(length / grid_step)) + 1
    return np.arange(points) * grid_step, level[start:start + points]


def check_settled(time, victim, unit_interval, share=0.01):
    """The victim must rise, because the step goes from the low level to the high level, and must
    move by less than `share` of its swing over the last unit interval."""
    swing = victim[-1] - victim[0]
    if swing <= 0:
        raise InputError(f"the victim falls by {-swing:.3g} V on a rising step")
    tail = victim[time >= time[-1] - unit_interval]
    if np.ptp(tail) > share * swing:
        raise InputError(f"the victim still moves {np.ptp(tail) / swing:.2%} of its swing in the last unit interval")


def responses_from_ac(paths, swing, ramp, grid_step, length, lead, unit_interval):
    """The three step responses from three ac files of frequency, re and im of the differential
    at the ctle input for one volt of open-circuit differential at the pair that is driven."""
    result = {}
    for name, path in zip(RESPONSE_COLUMNS, paths):
        columns = read_columns(path, ("re", "im"))
        time, level = step_from_ac(columns["frequency"], columns["re"] + 1j * columns["im"], swing, ramp,
                                   grid_step, length, lead)
        result[name] = level
    result["time_s"] = time
    check_settled(time, result["victim_v"], unit_interval)
    return result


# slicers

def search_steps(log, vdd):
    """Steps of the threshold searches echoed by the bench's control loop, by trim code:

        search_step CODE LEVEL DECISION OUTPUT

    DECISION is the slicer output read after its clock edge and OUTPUT the ctle output
    differential at that edge. The log must end its searches with search_done.
    """
    steps = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "search_step":
            continue
        try:
            code, level, decision, output = int(words[1]), float(words[2]), float(words[3]), float(words[4])
        except (ValueError, IndexError):
            raise InputError(f"garbled search step {line!r}") from None
        if len(words) != 5 or not all(map(math.isfinite, (level, decision, output))):
            raise InputError(f"garbled search step {line!r}")
        steps.setdefault(code, []).append((level, decision > vdd / 2, output))
    if "search_done" not in log.split():
        raise InputError("the searches did not run to their end")
    if not steps:
        raise InputError("no search steps")
    return steps


def search_threshold(steps):
    """Ctle output differential midway between the highest level read as 0 and the lowest read as 1."""
    zeros = [step for step in steps if not step[1]]
    ones = [step for step in steps if step[1]]
    if not zeros or not ones:
        raise InputError(f"the slicer read {1 if ones else 0} at every level, so its threshold lies "
                         f"outside the search")
    below = max(zeros, key=lambda step: step[0])
    above = min(ones, key=lambda step: step[0])
    if below[0] >= above[0]:
        raise InputError(f"decisions are not monotonic in level: 0 at {below[0]:.4g}, 1 at {above[0]:.4g}")
    return float((below[2] + above[2]) / 2)


def trim_lsb(before, after, steps):
    """Threshold moved by one trim code, the mean over slicers of the shift over the code step.

    A higher code must raise the threshold, because the calibration keeps the higher code for a
    slicer that reads 1 at zero input.
    """
    if not (len(before) == len(after) == len(steps)) or not steps:
        raise InputError("need a threshold before and after for every slicer's code step")
    if any(step == 0 for step in steps):
        raise InputError("a code step of zero")
    shares = [(b - a) / step for a, b, step in zip(before, after, steps)]
    if any(share <= 0 for share in shares):
        raise InputError(f"a higher trim code lowered the threshold ({min(shares):.3g} V a code)")
    lsb = float(np.mean(shares))
    if max(shares) > 2 * min(shares):
        raise InputError(f"the trim step differs between slicers, {min(shares):.3g} to {max(shares):.3g} V")
    return lsb


# decision delay

def decision_delays(time, clock, output, level, vdd, start, window, settled=0.5):
    """Delay from each rising clock edge to the first change of the slicer output after it.

    Only edges where the input is at least `settled` of its largest magnitude at any edge count,
    so a spike between edges sets no threshold, and the output must turn towards the sign of the
    input.
    """
    time = np.asarray(time, float)
    edges = crossings(time, clock, vdd / 2)
    edges = edges[(edges >= start) & (edges + window <= time[-1])]
    if not len(edges):
        raise InputError(f"no clock edge after {start:.4g} s")
    samples = np.interp(edges, time, level)
    largest = np.abs(samples).max()
    if largest <= 0:
        raise InputError("the slicer input does not move")
    ups = crossings(time, output, vdd / 2)
    downs = crossings(time, output, vdd / 2, False)
    delays = []
    for edge, sample in zip(edges, samples):
        if abs(sample) < settled * largest:
            continue
        up = ups[(ups > edge) & (ups < edge + window)]
        down = downs[(downs > edge) & (downs < edge + window)]
        if not len(up) and not len(down):
            continue
        rising = len(up) and (not len(down) or up[0] < down[0])
        if bool(rising) != (sample > 0):
            raise InputError(f"the output turned {'up' if rising else 'down'} at {edge:.4g} s "
                             f"on an input of {sample:.3g} V")
        delays.append((up[0] if rising else down[0]) - edge)
    return delays


# the model's input folder

def format_value(value):
    if isinstance(value, str):
        if not value or any(ch.isspace() for ch in value):
            raise InputError(f"text value {value!r} is empty or holds spaces")
        return value
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise InputError(f"value {value!r} is not a finite number")
    return f"{value:.6g}" if isinstance(value, int) else f"{value:.9g}"


def write_blocks(folder, values):
    missing = [key for key in BLOCK_KEYS if key not in values]
    if missing:
        raise InputError(f"blocks.txt lacks {', '.join(missing)}")
    for key in BLOCK_KEYS:
        if key not in ("corner", "temp_c", "ctle_fz_hz") and not isinstance(values[key], str) and values[key] <= 0:
            raise InputError(f"{key} = {values[key]!r} must be positive")
    lines = [f"{key} = {format_value(values[key])}" for key in BLOCK_KEYS]
    (Path(folder) / "blocks.txt").write_text("\n".join(lines) + "\n")


def write_responses(folder, responses):
    time = responses["time_s"]
    steps = np.diff(time)
    if len(time) < 16 or np.ptp(steps) > 1e-6 * steps.mean():
        raise InputError("responses must lie on a uniform grid of at least 16 points")
    lines = ["time_s," + ",".join(RESPONSE_COLUMNS)]
    for index in range(len(time)):
        values = [responses[name][index] for name in RESPONSE_COLUMNS]
        lines.append(f"{time[index]:.6e}," + ",".join(f"{value:.6e}" for value in values))
    (Path(folder) / "responses.csv").write_text("\n".join(lines) + "\n")


def write_slicers(folder, offsets):
    if len(offsets) != SLICERS:
        raise InputError(f"need {SLICERS} slicer offsets, got {len(offsets)}")
    lines = ["slicer,offset_v"] + [f"{index},{format_value(float(value))}" for index, value in enumerate(offsets)]
    (Path(folder) / "slicers.csv").write_text("\n".join(lines) + "\n")


def check_ring_table(path, bands=16, codes=1024):
    """The ring table as written by the ring and idac benches: every band and code once, rising
    frequency with code inside each band."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].replace(" ", "") != "band,code,f_hz":
        raise InputError(f"{path}: header is not band,code,f_hz")
    table = np.full((bands, codes), np.nan)
    for line in lines[1:]:
        words = line.split(",")
        try:
            band, code, frequency = int(words[0]), int(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise InputError(f"{path}: garbled row {line!r}") from None
        if not (0 <= band < bands and 0 <= code < codes) or not math.isfinite(frequency) or frequency <= 0:
            raise InputError(f"{path}: row out of range {line!r}")
        table[band, code] = frequency
    if np.isnan(table).any():
        raise InputError(f"{path}: {int(np.isnan(table).sum())} of {bands * codes} rows missing")
    return table


RANGE_COLUMNS = ("range", "f_hz", "kept")


def check_ring_ranges(path, ranges=8):
    """The range probes written beside the ring table: band 8 at code 512 for every range once, rising
    with the range, and exactly one range marked kept (the range the table was measured at)."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].replace(" ", "") != ",".join(RANGE_COLUMNS):
        raise InputError(f"{path}: header is not {','.join(RANGE_COLUMNS)}")
    probes = np.full(ranges, np.nan)
    kept = []
    for line in lines[1:]:
        words = line.split(",")
        try:
            if len(words) != len(RANGE_COLUMNS):
                raise ValueError
            code, frequency, flag = int(words[0]), float(words[1]), int(words[2])
        except ValueError:
            raise InputError(f"{path}: garbled row {line!r}") from None
        if not 0 <= code < ranges or not math.isfinite(frequency) or frequency <= 0 or flag not in (0, 1):
            raise InputError(f"{path}: row out of range {line!r}")
        if not np.isnan(probes[code]):
            raise InputError(f"{path}: range {code} given twice")
        probes[code] = frequency
        if flag:
            kept.append(code)
    if np.isnan(probes).any():
        raise InputError(f"{path}: {int(np.isnan(probes).sum())} of {ranges} ranges missing")
    if len(kept) != 1:
        raise InputError(f"{path}: {len(kept)} ranges marked kept, needs exactly one")
    if np.any(np.diff(probes) <= 0):
        raise InputError(f"{path}: the probes do not rise with the range")
    return {"f_hz": probes, "kept": kept[0]}


ANCHOR_COLUMNS = ("band", "code", "sweep_hz", "f_hz", "offset_ppm", "shunt")


def read_anchors(path, bands=16, codes=1024):
    """The ring table's anchors (band, code, the sweeps' and the anchor run's frequency, their offset, and 1
    where a run behind them needed a shunt on every node to find its operating point, else 0) as written
    beside the table: one or two rows, in rising band order."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].replace(" ", "") != ",".join(ANCHOR_COLUMNS):
        raise InputError(f"{path}: header is not {','.join(ANCHOR_COLUMNS)}")
    anchors = []
    for line in lines[1:]:
        words = line.split(",")
        try:
            if len(words) != len(ANCHOR_COLUMNS):
                raise ValueError
            row = {"band": int(words[0]), "code": int(words[1])}
            row |= {name: float(word) for name, word in zip(ANCHOR_COLUMNS[2:5], words[2:5])}
            if words[5] not in ("0", "1"):
                raise ValueError
            row["shunt"] = words[5] == "1"
        except ValueError:
            raise InputError(f"{path}: garbled row {line!r}") from None
        if not (0 <= row["band"] < bands and 0 <= row["code"] < codes) or not (row["sweep_hz"] > 0 and row["f_hz"] > 0):
            raise InputError(f"{path}: row out of range {line!r}")
        if abs((row["f_hz"] / row["sweep_hz"] - 1) * 1e6 - row["offset_ppm"]) > 0.5:
            raise InputError(f"{path}: offset does not follow from the frequencies in {line!r}")
        anchors.append(row)
    if not 1 <= len(anchors) <= 2 or [row["band"] for row in anchors] != sorted({row["band"] for row in anchors}):
        raise InputError(f"{path}: needs one or two anchors in rising band order")
    return anchors


# the model's figures

def read_figures(text, required):
    """`name = value` lines printed by the model; every required name must be there as a number."""
    figures = {}
    for line in text.splitlines():
        if "=" not in line or line.lstrip().startswith("#"):
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if not name or " " in name:
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            if name in required:
                raise InputError(f"the model printed {name} = {value.strip()!r}, not a number") from None
    missing = [name for name in required if name not in figures]
    if missing:
        raise InputError(f"the model printed no {', '.join(missing)}")
    bad = [name for name in required if not math.isfinite(figures[name])]
    if bad:
        raise InputError(f"the model printed {', '.join(bad)} as not finite")
    return figures
