"""The idac's output current after a range step and back, as the range and band searches count it."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import idac_figures  # noqa: E402
import ring_noise  # noqa: E402
import spice_run  # noqa: E402

# the searches write a setting, wait 16 reference cycles and count clk250 over the next 256
REFERENCE_PERIOD_S = 8e-9
WAIT_S = 16 * REFERENCE_PERIOD_S
COUNT_S = 256 * REFERENCE_PERIOD_S
# a range step is about 25 %, so a step outside these shows that the range did not move as it should
STEP_LOW_PCT = 15
STEP_HIGH_PCT = 40
# the current before the step up must repeat the operating point, which is the settled reference
REST_PCT = 0.05
# fastb can pulse high for about a nanosecond at the step back, as the detector passes from one edge's node
# to the other's, so it is judged low this long after the edge and still before the searches count
LOW_AFTER_S = 50e-9
# the filter takes tens of us to remove what is left when the bypass ends, so the searches after the range
# search see the error this long after fastb rises
RESIDUAL_AFTER_S = 1e-6
COLUMNS = ("current", "fastb", "irefq")
MINUTES = 4


class SettleError(ValueError):
    pass


def read_wave(path, stop):
    """Time, output current, fastb and irefq of the step run's table, which must start at the operating
    point and reach stop."""
    try:
        wave = idac_figures.read_table(path, COLUMNS)
    except idac_figures.FigureError as error:
        raise SettleError(str(error)) from None
    if wave["time"][0] != 0:
        raise SettleError(f"{path} starts at {wave['time'][0]:.6g} s, not at the operating point")
    if wave["time"][-1] < stop * (1 - 1e-9):
        raise SettleError(f"{path} ends at {wave['time'][-1] * 1e6:.4f} us, before {stop * 1e6:.4f} us")
    return wave


def value_at(time, values, at):
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise SettleError(f"{at * 1e6:.4f} us lies outside the run's {time[0] * 1e6:.4f} to {time[-1] * 1e6:.4f} us")
    return float(np.interp(at, time, values))


def mean_between(time, values, start, stop):
    """Time average from start to stop, trapezoidal over the run's own points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (start < stop and time[0] <= start and stop <= time[-1]):
        raise SettleError(f"the window {start * 1e6:.4f} to {stop * 1e6:.4f} us lies outside the run's "
                          f"{time[0] * 1e6:.4f} to {time[-1] * 1e6:.4f} us")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2 / (stop - start))


def crossing(time, values, level, after, falling):
    """First time after `after` at which values cross level in the given direction, by linear
    interpolation between the points either side, or None."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    beyond = values < level if falling else values >= level
    candidates = np.nonzero(beyond & (time > after))[0]
    for index in candidates:
        if index == 0 or beyond[index - 1]:
            continue
        start, end = values[index - 1], values[index]
        return float(time[index - 1] + (level - start) * (time[index] - time[index - 1]) / (end - start))
    return None


def bypass_end(time, fastb, up, back, vdd):
    """Time at which fastb rises above half the supply after the step back, ending the bypass. fastb
    must be high at the step up, fall before the step back, be low LOW_AFTER_S after it and rise again
    before the run ends."""
    level = vdd / 2
    if value_at(time, fastb, up) < level:
        raise SettleError(f"fastb is already low at the step up at {up * 1e6:.4f} us, so the filter is not "
                          "engaged at rest")
    fall = crossing(time, fastb, level, up, falling=True)
    if fall is None or fall > back:
        raise SettleError(f"fastb never falls between the range edges at {up * 1e6:.4f} and {back * 1e6:.4f} us, "
                          "so the filter is never bypassed")
    check = back + LOW_AFTER_S
    if value_at(time, fastb, check) >= level:
        raise SettleError(f"fastb is not low {LOW_AFTER_S * 1e9:.0f} ns after the step back at "
                          f"{back * 1e6:.4f} us, so the filter is engaged while the searches count")
    rise = crossing(time, fastb, level, check, falling=False)
    if rise is None:
        raise SettleError(f"fastb is still low when the run ends at {time[-1] * 1e6:.4f} us")
    return rise


def figures(wave, vdd, up, back):
    """Figures of the step run: the range steps up at `up` and back at `back`, and the operating point
    at time 0 gives the settled current of the first range."""
    time, current = wave["time"], wave["current"]
    settled = float(current[0])
    if not (math.isfinite(settled) and settled > 0):
        raise SettleError(f"the operating point's current is {settled} A")
    if not (WAIT_S < up < back):
        raise SettleError(f"steps at {up * 1e6:.4f} and {back * 1e6:.4f} us leave no rest before them")
    rest = (mean_between(time, current, up - WAIT_S, up) / settled - 1) * 100
    if abs(rest) > REST_PCT:
        raise SettleError(f"the current before the step up is {rest:.3f} % off the operating point's")

    step = (mean_between(time, current, back - WAIT_S, back) / settled - 1) * 100
    if not STEP_LOW_PCT <= step <= STEP_HIGH_PCT:
        raise SettleError(f"the range step moves the current by {step:.2f} %, not {STEP_LOW_PCT} to "
                          f"{STEP_HIGH_PCT} %")

    start = back + WAIT_S
    counted = mean_between(time, current, start, start + COUNT_S)
    rise = bypass_end(time, wave["fastb"], up, back, vdd)
    residual = value_at(time, current, rise + RESIDUAL_AFTER_S)
    return {
        "count_error_pct": abs(counted / settled - 1) * 100,
        "error_128ns_pct": abs(value_at(time, current, start) / settled - 1) * 100,
        "residual_pct": abs(residual / settled - 1) * 100,
        "bypass_us": (rise - back) * 1e6,
        "step_pct": step,
        "settled_ua": settled * 1e6,
    }


def measure(header, netlist, vdd, range_code, folder, env=None):
    """The step run from range_code to the next range and back in folder; returns its figures and CPU
    seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = ring_noise.range_step_deck(header, netlist, vdd, range_code)
        result = spice_run.run(folder, ring_noise.STEP_NAME, text, expect=[ring_noise.STEP_FILE],
                               tstop=ring_noise.STEP_STOP_S, minutes=MINUTES, env=env)
    except (ring_noise.NoiseError, idac_figures.FigureError, spice_run.SpiceError) as error:
        raise SettleError(str(error)) from None
    wave = read_wave(folder / ring_noise.STEP_FILE, ring_noise.STEP_STOP_S)
    return figures(wave, vdd, ring_noise.STEP_UP_S, ring_noise.STEP_BACK_S), result.cpu_s
