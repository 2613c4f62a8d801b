"""Channel figures from ngspice wrdata files: loss, crosstalk and pulse against the FFT of S21."""

import pathlib

import numpy as np


class ChannelDataError(ValueError):
    pass


def read_wrdata(path, vectors):
    """Columns of a wrdata file with `vectors` vectors. Returns (scale, [values]), complex
    for an AC file (scale, re, im per vector) and real for a transient file (scale, value)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ChannelDataError(f"{path}: no such wrdata file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ChannelDataError(f"{path}: not a numeric wrdata table ({error})") from None
    if table.shape[0] < 2:
        raise ChannelDataError(f"{path}: holds {table.shape[0]} rows, too few to measure")
    if not np.all(np.isfinite(table)):
        raise ChannelDataError(f"{path}: holds values that are not finite")
    columns = table.shape[1]
    if columns == 3 * vectors:
        scale = table[:, 0]
        values = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]
        scales = [table[:, 3 * k] for k in range(vectors)]
    elif columns == 2 * vectors:
        scale = table[:, 0]
        values = [table[:, 2 * k + 1] for k in range(vectors)]
        scales = [table[:, 2 * k] for k in range(vectors)]
    else:
        raise ChannelDataError(f"{path}: {columns} columns do not hold {vectors} vectors")
    if any(not np.array_equal(other, scale) for other in scales):
        raise ChannelDataError(f"{path}: vectors disagree on the sweep or time scale")
    if np.any(np.diff(scale) <= 0):
        raise ChannelDataError(f"{path}: the scale column does not increase")
    return scale, values


def gain_db_at(freqs, response, freq):
    """|response| in dB at `freq`, interpolated in magnitude between sweep points."""
    if not freqs[0] <= freq <= freqs[-1]:
        raise ChannelDataError(f"{freq:g} Hz is outside the sweep {freqs[0]:g} to {freqs[-1]:g} Hz")
    return 20 * np.log10(np.interp(freq, freqs, np.abs(response)))


def fft_pulse(freqs, s21, time, stimulus, step):
    """Far-end voltage for the open-circuit source voltage `stimulus` (sampled at `time`,
    piecewise linear), by FFT of the transmission `s21`. Source and load match the reference
    impedance, so the far end sees half the open-circuit voltage times s21.

    The sweep must be linear from 0 Hz. The period is 1/df, so the response must settle
    within it, and the response is taken as zero above the last swept frequency.
    Returns a uniform time grid of spacing `step` and the response on it.
    """
    freqs = np.asarray(freqs)
    if freqs[0] != 0.0:
        raise ChannelDataError("the AC sweep must start at 0 Hz")
    spacing = freqs[1] - freqs[0]
    if not np.allclose(np.diff(freqs), spacing, rtol=1e-6, atol=0):
        raise ChannelDataError("the AC sweep must be linear")
    period = 1.0 / spacing
    if time[-1] - time[0] > period:
        raise ChannelDataError(f"the transient ({time[-1] - time[0]:g} s) is longer than 1/df ({period:g} s)")
    count = int(round(period / step))
    grid = time[0] + np.arange(count) * step
    # the stimulus holds its last value, so work on its change from the first value
    held = np.interp(grid, time, stimulus - stimulus[0])
    held[grid > time[-1]] = 0.0
    if abs(stimulus[-1] - stimulus[0]) > 1e-9 * np.max(np.abs(stimulus - stimulus[0])):
        raise ChannelDataError("the stimulus must return to its first value (a pulse, not a step)")
    spectrum = np.fft.rfft(held)
    bins = np.fft.rfftfreq(count, step)
    transfer = 0.5 * (np.interp(bins, freqs, s21.real, right=0.0) + 1j * np.interp(bins, freqs, s21.imag, right=0.0))
    return grid, np.fft.irfft(spectrum * transfer, count)


def pulse_error_pct(time, output, reference_time, reference):
    """Largest deviation of the transient pulse from the FFT pulse, in % of the FFT pulse's peak."""
    peak = np.max(np.abs(reference))
    if peak <= 0:
        raise ChannelDataError("the FFT pulse is zero")
    inside = (reference_time >= time[0]) & (reference_time <= time[-1])
    simulated = np.interp(reference_time[inside], time, output - output[0])
    return 100.0 * np.max(np.abs(simulated - reference[inside])) / peak


def read_ac(path):
    freqs, (response,) = read_wrdata(path, 1)
    if not np.iscomplexobj(response):
        raise ChannelDataError(f"{path}: not an AC file (no imaginary column)")
    return freqs, response


def channel_figures(folder, freq=1e9, step=1e-12):
    """loss_1ghz_db, [fext_1ghz_db for each aggressor pair], pulse_fft_error_pct."""
    folder = pathlib.Path(folder)
    freqs, s21 = read_ac(folder / "channel_s21.txt")
    fext = []
    for name in ("channel_fext1.txt", "channel_fext2.txt"):
        other_freqs, response = read_ac(folder / name)
        if not np.array_equal(other_freqs, freqs):
            raise ChannelDataError(f"{folder / name}: sweep differs from the S21 sweep")
        fext.append(gain_db_at(freqs, response, freq))
    time, (stimulus, output) = read_wrdata(folder / "channel_pulse.txt", 2)
    if np.iscomplexobj(output):
        raise ChannelDataError(f"{folder / 'channel_pulse.txt'}: not a transient file")
    loss = -gain_db_at(freqs, s21, freq)
    grid, reference = fft_pulse(freqs, s21, time, stimulus, step)
    error = pulse_error_pct(time, output, grid, reference)
    return loss, fext, error
