import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import idac_figures  # noqa: E402
import ring_bench  # noqa: E402
import ring_figures as rf  # noqa: E402
import ring_table as rt  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
STEP = 1e-12


def square(time, period, delay, duty=0.5, edge=30e-12):
    """Trapezoid clock with linear edges of the given 0 to 100% time, rising at delay."""
    phase = np.mod(time - delay, period)
    high = duty * period
    wave = np.where(phase < edge, phase / edge, 1.0)
    wave = np.where(phase >= high, np.clip(1.0 - (phase - high) / edge, 0.0, 1.0), wave)
    return VDD * wave


def eight_phases(period=2e-9, stop=20e-9, shifts=None, duty=0.5):
    time = np.arange(0.0, stop, STEP)
    columns = {"time": time}
    for k in range(8):
        delay = 1e-9 + k * period / 8 + (shifts or {}).get(k, 0.0)
        columns[f"ph{k}"] = square(time, period, delay, duty)
    return columns


# crossings and frequency

def test_crossings_of_a_ramp_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.4, 1.2, 0.0])
    assert rf.crossings(time, wave, 0.6) == pytest.approx([1.25])
    assert rf.crossings(time, wave, 0.6, rising=False) == pytest.approx([2.5])


def test_frequency_of_eight_phases():
    columns = eight_phases(period=2e-9)
    edges = rf.phase_edges(columns, VDD)
    assert rf.frequency(edges, 3e-9, 19e-9) == pytest.approx(500e6, rel=1e-4)
    columns = eight_phases(period=1e-9)
    edges = rf.phase_edges(columns, VDD)
    assert rf.frequency(edges, 3e-9, 19e-9) == pytest.approx(1e9, rel=1e-4)


def test_frequency_fails_without_two_edges():
    columns = eight_phases(period=2e-9)
    edges = rf.phase_edges(columns, VDD)
    with pytest.raises(rf.FigureError, match="two rising edges"):
        rf.frequency(edges, 3.0e-9, 3.2e-9)


def test_phase_edges_need_every_phase():
    columns = eight_phases()
    del columns["ph5"]
    with pytest.raises(rf.FigureError, match="ph5"):
        rf.phase_edges(columns, VDD)


# spacing, duty and edges

def test_even_phases_have_no_spread():
    edges = rf.phase_edges(eight_phases(), VDD)
    spacings = rf.phase_spacings(edges, 3e-9, 19e-9)
    assert spacings == pytest.approx([250e-12] * 8, abs=0.1e-12)


def test_late_phase_widens_one_spacing_and_narrows_the_next():
    edges = rf.phase_edges(eight_phases(shifts={3: 5e-12}), VDD)
    spacings = rf.phase_spacings(edges, 3e-9, 19e-9)
    assert spacings[2] == pytest.approx(255e-12, abs=0.1e-12)
    assert spacings[3] == pytest.approx(245e-12, abs=0.1e-12)
    assert spacings.max() - spacings.min() == pytest.approx(10e-12, abs=0.2e-12)


def test_swapped_phases_are_refused():
    columns = eight_phases()
    columns["ph2"], columns["ph3"] = columns["ph3"], columns["ph2"]
    edges = rf.phase_edges(columns, VDD)
    with pytest.raises(rf.FigureError, match="out of order"):
        rf.phase_spacings(edges, 3e-9, 19e-9)


def test_duty_cycle_is_the_high_share():
    columns = eight_phases(duty=0.4)
    duties = rf.duty_cycles(columns, VDD, 3e-9, 19e-9)
    assert duties == pytest.approx([40.0] * 8, abs=0.05)


def test_transition_times_keep_rise_and_fall_apart():
    time = np.arange(0.0, 4e-9, STEP)
    rise, fall = 50e-12, 20e-12
    wave = np.interp(time, [0, 1e-9, 1e-9 + rise, 2.5e-9, 2.5e-9 + fall, 4e-9], [0, 0, VDD, VDD, 0, 0])
    measured_rise, measured_fall = rf.transition_times(time, wave, VDD, 0.0, 4e-9)
    assert measured_rise == pytest.approx(0.8 * rise, abs=1e-12)
    assert measured_fall == pytest.approx(0.8 * fall, abs=1e-12)


def test_mean_over_a_window():
    time = np.linspace(0.0, 10.0, 101)
    assert rf.mean_over(time, time, 2.0, 4.0) == pytest.approx(3.0)
    with pytest.raises(rf.FigureError):
        rf.mean_over(time, time, 4.0, 4.0)


# band figures

def test_log_slope_recovers_the_exponent_and_its_sign():
    assert rf.log_slope(100.0, 100.0 * 1.1 ** 0.8, 1.0, 1.1) == pytest.approx(0.8)
    assert rf.log_slope(100.0 * 1.1 ** 0.8, 100.0, 1.1, 1.0) == pytest.approx(0.8)
    assert rf.log_slope(100.0, 90.0, 1.0, 1.1) < 0
    with pytest.raises(rf.FigureError):
        rf.log_slope(100.0, 110.0, 1.0, 1.0)
    with pytest.raises(rf.FigureError):
        rf.log_slope(0.0, 110.0, 1.0, 1.1)


def ramp_table(lows, ratio=1.3, codes=64):
    """Bands whose frequency rises smoothly by ratio from its low end over the codes."""
    return np.array([low * ratio ** np.linspace(0.0, 1.0, codes) for low in lows])


def test_coverage_of_smooth_bands_in_either_order():
    table = ramp_table([400.0, 480.0])
    assert rf.coverage(table, 450.0, 550.0, 0.05) == pytest.approx(100.0)
    assert rf.coverage(table[::-1], 450.0, 550.0, 0.05) == pytest.approx(100.0)
    # 400 to 440 lies below the range, 520 to 572 covers its top 30 MHz
    table = ramp_table([400.0, 520.0], ratio=1.1)
    assert rf.coverage(table, 450.0, 550.0, 0.05) == pytest.approx(30.0)
    assert rf.coverage(table[::-1], 450.0, 550.0, 0.05) == pytest.approx(30.0)


def test_coverage_counts_a_jump_inside_a_band_as_a_gap():
    codes = 64
    band = 440.0 * (560.0 / 440.0) ** np.linspace(0.0, 1.0, codes)
    smooth = np.array([band])
    assert rf.coverage(smooth, 450.0, 550.0, 0.02) == pytest.approx(100.0)
    jumped = smooth.copy()
    jumped[0, 32:] *= 1.06
    before, after = jumped[0, 31], jumped[0, 32]
    expected = 100.0 - 100.0 * (min(after, 550.0) - before) / 100.0
    assert rf.coverage(jumped, 450.0, 550.0, 0.02) == pytest.approx(expected)
    # the same jump below the threshold is no gap
    assert rf.coverage(jumped, 450.0, 550.0, 0.07) == pytest.approx(100.0)


def test_coverage_of_a_falling_band_is_the_same():
    table = ramp_table([440.0], ratio=1.3)
    assert rf.coverage(table[:, ::-1], 450.0, 550.0, 0.05) == pytest.approx(rf.coverage(table, 450.0, 550.0, 0.05))


def test_coverage_refuses_bad_tables():
    with pytest.raises(rf.FigureError):
        rf.coverage(np.array([[450.0, np.nan]]), 450.0, 550.0, 0.05)
    with pytest.raises(rf.FigureError):
        rf.coverage(np.array([[450.0, -1.0]]), 450.0, 550.0, 0.05)
    with pytest.raises(rf.FigureError):
        rf.coverage(np.array([450.0, 500.0]), 450.0, 550.0, 0.05)
    with pytest.raises(rf.FigureError):
        rf.coverage(ramp_table([440.0]), 550.0, 450.0, 0.05)


def test_band_step_is_the_mean_log_ratio():
    mids = 400.0 * 1.05 ** np.arange(16)
    assert rf.band_step(mids) == pytest.approx(math.log(1.05))
    assert rf.band_step(mids[::-1]) == pytest.approx(math.log(1.05))
    with pytest.raises(rf.FigureError):
        rf.band_step([400.0])


def test_largest_code_step_names_band_and_code():
    table = ramp_table([400.0, 500.0])
    table[1, 40:] *= 1.03
    step, band, code = rf.largest_code_step(table)
    assert (band, code) == (1, 40)
    assert step == pytest.approx(math.log(1.03) + math.log(1.3) / 63)
    table = ramp_table([400.0, 500.0])
    table[0, 10:] *= 1.03
    assert rf.largest_code_step(table)[1:] == (0, 10)


def test_table_from_codes_recovers_a_power_law():
    codes = np.arange(1024)
    currents = 100e-6 * (0.85 + 0.3 * codes / 1023)
    slopes = np.array([0.9, 1.0])
    scale = np.array([400e6, 500e6])
    measured_codes = (0, 512, 1023)
    measured = np.array([[s * (currents[c] / 100e-6) ** k for c in measured_codes] for s, k in zip(scale, slopes)])
    table = rf.table_from_codes(currents, measured_codes, measured)
    expected = scale[:, None] * (currents[None, :] / 100e-6) ** slopes[:, None]
    assert table == pytest.approx(expected, rel=1e-9)
    # doubled frequencies double the table, doubled currents leave it alone
    assert rf.table_from_codes(currents, measured_codes, 2 * measured) == pytest.approx(2 * table, rel=1e-9)
    assert rf.table_from_codes(2 * currents, measured_codes, measured) == pytest.approx(table, rel=1e-9)
    # the measured codes may come in any order
    swapped = rf.table_from_codes(currents, measured_codes[::-1], measured[:, ::-1])
    assert swapped == pytest.approx(table, rel=1e-9)
    assert rf.table_from_codes(currents, measured_codes, measured[:, ::-1])[:, 0] != pytest.approx(table[:, 0])


def test_table_from_codes_refuses_bad_input():
    currents = np.linspace(85e-6, 115e-6, 1024)
    measured = np.full((2, 3), 5e8)
    with pytest.raises(rf.FigureError):
        rf.table_from_codes(currents, (0, 512, 1023), measured[:, :2])
    with pytest.raises(rf.FigureError):
        rf.table_from_codes(currents, (0, 512, 2048), measured)
    bad = currents.copy()
    bad[512] = bad[0]
    with pytest.raises(rf.FigureError):
        rf.table_from_codes(bad, (0, 512, 1023), measured)
    with pytest.raises(rf.FigureError):
        rf.table_from_codes(currents, (0, 512, 1023), -measured)


def test_neighbour_steps():
    assert rf.neighbour_steps([100.0, 110.0, 115.5]) == pytest.approx([10.0, 5.0])
    with pytest.raises(rf.FigureError):
        rf.neighbour_steps([100.0])


# wrdata files

def test_read_wrdata_case():
    columns = rf.read_wrdata(CASES / "ring_wrdata_two.txt", ["ph0", "ph4"])
    assert columns["time"][-1] == pytest.approx(4e-10)
    assert rf.crossings(columns["time"], columns["ph0"], 0.6) == pytest.approx([1e-10])
    assert rf.crossings(columns["time"], columns["ph4"], 0.6) == pytest.approx([3e-10])


def test_read_wrdata_refuses_bad_input(tmp_path):
    with pytest.raises(rf.FigureError, match="cannot read"):
        rf.read_wrdata(tmp_path / "missing.txt", ["ph0"])
    with pytest.raises(rf.FigureError):
        rf.read_wrdata(CASES / "ring_wrdata_garbled.txt", ["ph0", "ph4"])
    with pytest.raises(rf.FigureError, match="columns"):
        rf.read_wrdata(CASES / "ring_wrdata_two.txt", ["ph0", "ph4", "ph1"])
    with pytest.raises(rf.FigureError, match="time column"):
        rf.read_wrdata(CASES / "ring_wrdata_skewed.txt", ["ph0", "ph4"])


# bench helpers

def test_level_wave_flips_only_on_change():
    assert rt.level_wave([(5.0, 1), (7.0, 1), (9.0, 0)], 0) == [
        (0.0, 0), (5.0, 0), (5.0 + rt.EDGE_NS, 1), (9.0, 1), (9.0 + rt.EDGE_NS, 0)]
    assert rt.level_wave([], 1) == [(0.0, 1)]


def test_bit_changes_follow_the_code():
    schedule = [(0.0, 512), (10.0, 682), (20.0, 342)]
    final = sum(rt.level_wave(rt.bit_changes(schedule, bit), (512 >> bit) & 1)[-1][1] << bit for bit in range(10))
    assert final == 342
    assert rt.bit_changes(schedule, 1) == [(10.0, 1), (20.0, 1)]


def test_gray_bands_move_one_bit_and_end_at_the_middle_band():
    assert sorted(rt.GRAY_BANDS) == list(range(16))
    for first, second in zip(rt.GRAY_BANDS[:-1], rt.GRAY_BANDS[1:]):
        assert bin(first ^ second).count("1") == 1
    assert rt.GRAY_BANDS[-1] == rt.MID_BAND


def test_segments_grow_with_the_period():
    currents = np.linspace(90e-6, 130e-6, 1024)
    fast = rt.segments([15], 1023, 2.0, 3.0, 2.0, currents)
    slow = rt.segments([0], 0, 2.0, 3.0, 2.0, currents)
    assert fast[0][1] == slow[0][1] == 3.0
    assert slow[0][2] - slow[0][1] > fast[0][2] - fast[0][1]
    chain = rt.segments([0, 1, 3], 512, 2.0, 3.0, 2.0, currents)
    assert chain[1][1] == pytest.approx(chain[0][2])
    assert chain[0][2] - chain[0][1] >= 2.0 + rt.PERIODS * 2.0


def test_deck_names_the_ring_ports_in_order(tmp_path):
    text = rt.deck("header.spice", "cells.spice", 1.2, 10.0, "out.txt", band=[(0.0, 3), (5.0, 4)],
                   code=700, en=[(2.0, 0)], initial={"p0": 0.0}, loads=False)
    assert "xring iin en kick b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring 0 ring" in text
    assert ".ic v(xring.p0)=0" in text
    assert "set xtrtol=7" in text and ".option klu" in text and ".tran 25p" in text
    assert " slicer\n" not in text and " demux\n" not in text
    loaded = rt.deck("header.spice", "cells.spice", 1.2, 10.0, "out.txt")
    assert loaded.count(" slicer\n") == 8 and " demux\n" in loaded


def band_table(bands=16, codes=1024, low=330e6, ratio=1.03, span=1.3):
    lows = low * ratio ** np.arange(bands)
    return lows[:, None] * span ** np.linspace(0.0, 1.0, codes)[None, :]


def test_band_figures_known_answers():
    currents = np.linspace(85e-6, 115e-6, 1024)
    table = band_table()
    figures = ring_bench.band_figures(currents, table)
    assert figures["coverage_pct"] == pytest.approx(100.0)
    assert figures["f_max_mhz"] == pytest.approx(table.max() / 1e6)
    assert figures["band_15_high_mhz"] == pytest.approx(table[15, -1] / 1e6)
    assert figures["band_0_low_mhz"] == pytest.approx(330.0)
    assert figures["band_step_max_pct"] == pytest.approx(3.0)
    assert figures["half_band_step_pct"] == pytest.approx(100 * (1.03 ** 0.5 - 1))
    expected = math.log(table[0, 682] / table[0, 342]) / math.log(currents[682] / currents[342])
    assert figures["slope_min"] == pytest.approx(expected)
    assert figures["dac_span_low_pct"] == pytest.approx(100 * (1 - 85 / currents[512] * 1e-6))


def test_band_figures_find_a_jump_in_one_band():
    currents = np.linspace(85e-6, 115e-6, 1024)
    table = band_table(low=300e6, ratio=1.03, span=1.2)
    smooth = ring_bench.band_figures(currents, table)
    jumped = table.copy()
    band = int(np.argmin(np.abs(table[:, 500] - 500e6)))
    jumped[band, 500:] *= 1.025
    figures = ring_bench.band_figures(currents, jumped)
    assert figures["code_step_max_band"] == band and figures["code_step_max_code"] == 500
    assert figures["code_step_max_ppm"] > 25000
    assert smooth["code_step_max_ppm"] < 300
    # a jump above half a band step in the only band there opens a gap
    single = jumped.copy()
    single[band + 1:] *= 1.3
    single[:band] /= 1.3
    assert ring_bench.band_figures(currents, single)["coverage_pct"] < 100.0


def restart_case(frequency_at, period):
    times = ring_bench.restart_schedule(period)
    return ring_bench.restart_figures(edges_of(frequency_at, times["stop"] * 1e-9), period)


def test_restart_figures_read_latched_kick_and_restart():
    ns = 1e-9
    period = 1 / 450e6
    enable = ring_bench.restart_schedule(period)["en_low"][1]

    # the ring runs 3 ns after the enable rises, at its steady period from the start
    figures = restart_case(lambda t: np.where(t < (enable + 3.0) * ns, 0.0, 450e6), period)
    assert figures["latched_at_start"] == 1 and figures["kick_only_runs"] == 0 and figures["restart_ok"] == 1
    assert figures["restart_ns"] == pytest.approx(3.0 + period / ns, abs=0.01)
    assert figures["restart_settle_ns"] == pytest.approx(figures["restart_ns"], abs=0.01)

    figures = restart_case(np.zeros_like, period)
    assert figures["restart_ok"] == 0 and "restart_ns" not in figures

    figures = restart_case(lambda t: np.where(t < 3 * ns, 0.0, 450e6), period)
    assert figures["kick_only_runs"] == 1

    figures = restart_case(lambda t: np.full_like(t, 450e6), period)
    assert figures["latched_at_start"] == 0 and figures["restart_ok"] == 0


def test_restart_of_a_slow_ring_is_judged_from_its_periods():
    # a 4 ns period: two rising edges a phase in 6 ns are not guaranteed, a full period is
    ns = 1e-9
    period = 4e-9
    times = ring_bench.restart_schedule(period)
    assert times["latch_check"][1] - times["latch_check"][0] >= 2 * period / ns
    enable = times["en_low"][1]
    figures = restart_case(lambda t: np.where(t < (enable + 2.0) * ns, 0.0, 1 / period), period)
    assert figures["restart_ok"] == 1
    assert figures["restart_ns"] == pytest.approx(2.0 + period / ns, abs=0.01)

    figures = restart_case(lambda t: np.where(t < 3 * ns, 0.0, 1 / period), period)
    assert figures["kick_only_runs"] == 1


def test_reference_figures_take_the_worst_spacing():
    spacings = np.full(8, 250e-12)
    spacings[6] += 3e-12
    spacings[1] -= 3e-12
    figures = ring_bench.reference_figures({"f_hz": 500.05e6, "spacings_s": spacings, "power_w": 1.5e-3})
    assert figures["spacing_error_ps"] == pytest.approx(3.0)
    assert figures["spacing_error_ps"] == pytest.approx(
        ring_bench.reference_figures({"f_hz": 500e6, "spacings_s": spacings[::-1], "power_w": 0.0})["spacing_error_ps"])
    assert figures["f_mid_mhz"] == pytest.approx(500.05)
    assert figures["power_mw"] == pytest.approx(1.5)


def test_ring_table_file(tmp_path):
    table = band_table()
    path = rt.write_table(tmp_path / "ring_table.csv", table)
    lines = path.read_text().splitlines()
    assert lines[0] == "band,code,f_hz" and len(lines) == 1 + 16 * 1024
    band, code, frequency = lines[1 + 5 * 1024 + 7].split(",")
    assert (int(band), int(code)) == (5, 7) and float(frequency) == pytest.approx(table[5, 7], rel=1e-8)


def test_across_bands_follows_a_smooth_ratio():
    mids = 400e6 * 1.03 ** np.arange(16)
    ratio = 0.85 + 0.02 * np.log(mids / 400e6)
    bands = [0, 5, 10, 15]
    result = rf.across_bands(mids, bands, (mids * ratio)[bands])
    assert result == pytest.approx(mids * ratio, rel=1e-4)
    assert rf.across_bands(mids, bands[::-1], (mids * ratio)[bands[::-1]]) == pytest.approx(result)
    with pytest.raises(rf.FigureError):
        rf.across_bands(mids, [0], [300e6])
    with pytest.raises(rf.FigureError):
        rf.across_bands(mids, [0, 16], [300e6, 400e6])


def test_frequency_and_edges_from_a_file(tmp_path):
    columns = eight_phases(period=2e-9, stop=8e-9)
    path = tmp_path / "phases.txt"
    table = np.column_stack([item for k in range(8) for item in (columns["time"], columns[f"ph{k}"])])
    np.savetxt(path, table)
    frequency, edges = rf.frequency_and_edges(path, VDD, 2e-9, 8e-9)
    assert frequency == pytest.approx(500e6, rel=1e-4)
    assert edges[1][0] - edges[0][0] == pytest.approx(250e-12, abs=0.1e-12)


# code step, restart and spacing

def edges_of(frequency_at, stop, phases=8):
    """Rising edges of eight phases of a ring whose frequency follows frequency_at(t)."""
    time = np.arange(0.0, stop, 1e-12)
    phase = np.cumsum(frequency_at(time)) * 1e-12
    edges = []
    for k in range(phases):
        cycles = phase - k / phases
        index = np.nonzero(np.floor(cycles[1:]) > np.floor(cycles[:-1]))[0]
        edges.append(time[index + 1])
    return edges


def test_step_response_of_a_first_order_ring():
    tau, step = 2e-9, 8e-9

    def frequency_at(time):
        rise = np.where(time > step, 1.0 - np.exp(-(time - step) / tau), 0.0)
        return 400e6 + 20e6 * rise

    result = rf.step_response(edges_of(frequency_at, 28e-9), step, (5e-9, 8e-9), (20e-9, 28e-9))
    assert result["f_before"] == pytest.approx(400e6, rel=1e-4)
    assert result["f_after"] == pytest.approx(420e6, rel=2e-4)
    assert result["tau_s"] == pytest.approx(tau, rel=0.1)
    assert result["fractions"][0] == pytest.approx(1 - math.exp(-2), abs=0.03)
    assert result["fractions"][1] == pytest.approx(1 - math.exp(-4), abs=0.03)
    assert result["settle_s"] == pytest.approx(tau * math.log(10), rel=0.1)


def test_step_response_of_a_falling_step_and_of_no_step():
    step = 8e-9

    def falling(time):
        return np.where(time > step, 380e6, 400e6)

    result = rf.step_response(edges_of(falling, 24e-9), step, (5e-9, 8e-9), (16e-9, 24e-9))
    assert result["f_after"] < result["f_before"]
    assert result["settle_s"] < 3e-9
    with pytest.raises(rf.FigureError):
        rf.step_response(edges_of(lambda t: np.full_like(t, 400e6), 24e-9), step, (5e-9, 8e-9), (16e-9, 24e-9))


def test_restart_from_a_long_first_period():
    ns = 1e-9

    # 300 MHz from 3 ns after the enable (at 10 ns) for 6 ns, then 450 MHz
    def slow_first(time):
        return np.where(time < 13 * ns, 0.0, np.where(time < 19 * ns, 300e6, 450e6))

    edges = edges_of(slow_first, 32 * ns)
    assert not rf.running(edges, 0.0, 10 * ns)
    # ph0 rises at 16.333 ns (phase 1), 19.444 and every 2.222 ns after
    run, settle = rf.restart(edges, 10 * ns, 32 * ns, 1 / 450e6)
    assert run == pytest.approx(6.333 * ns, abs=0.01 * ns)
    assert settle == pytest.approx(9.444 * ns, abs=0.01 * ns)

    # judged against a steady period twice as long, no period settles
    assert rf.restart(edges, 10 * ns, 32 * ns, 2 / 450e6) is None

    # ph5 missing its rise in the first period leaves the second as the first full one
    missing = list(edges)
    missing[5] = edges[5][(edges[5] < 16.34 * ns) | (edges[5] > 19.44 * ns)]
    run, settle = rf.restart(missing, 10 * ns, 32 * ns, 1 / 450e6)
    assert run == pytest.approx(9.444 * ns, abs=0.01 * ns)
    assert settle == pytest.approx(9.444 * ns, abs=0.01 * ns)


def test_restart_of_a_ring_that_stays_latched():
    ns = 1e-9
    edges = edges_of(np.zeros_like, 40 * ns)
    assert rf.restart(edges, 10 * ns, 40 * ns, 2.4 * ns) is None

    # one lap of the phases after the enable and then silence is no restart
    def one_lap(time):
        return np.where((time > 12 * ns) & (time < 14.5 * ns), 450e6, 0.0)

    assert rf.restart(edges_of(one_lap, 40 * ns), 10 * ns, 40 * ns, 1 / 450e6) is None


def test_full_periods_need_every_phase_in_order():
    ns = 1e-9
    edges = edges_of(lambda t: np.full_like(t, 450e6), 20 * ns)
    _, lengths, full = rf.full_periods(edges, 0.0, 20 * ns)
    assert full.all() and np.allclose(lengths, 1 / 450e6, rtol=1e-3)

    swapped = list(edges)
    swapped[3], swapped[4] = edges[4], edges[3]
    assert not rf.full_periods(swapped, 0.0, 20 * ns)[2].any()
    missing = list(edges)
    missing[5] = edges[5][::2]
    assert not rf.full_periods(missing, 0.0, 20 * ns)[2].all()


def test_restart_refuses_garbled_input():
    ns = 1e-9
    edges = edges_of(lambda t: np.full_like(t, 450e6), 20 * ns)
    with pytest.raises(rf.FigureError):
        rf.restart(edges, 0.0, 20 * ns, 0.0)
    with pytest.raises(rf.FigureError):
        rf.restart(edges, 20 * ns, 10 * ns, 2.2 * ns)
    with pytest.raises(rf.FigureError):
        rf.restart(edges[:1], 0.0, 20 * ns, 2.2 * ns)
    garbled = list(edges)
    garbled[2] = np.array([1e-9, np.nan, 3e-9])
    with pytest.raises(rf.FigureError):
        rf.restart(garbled, 0.0, 20 * ns, 2.2 * ns)
    garbled[2] = edges[2][::-1]
    with pytest.raises(rf.FigureError):
        rf.restart(garbled, 0.0, 20 * ns, 2.2 * ns)
    with pytest.raises(ring_bench.BenchError):
        ring_bench.restart_schedule(float("nan"))


def test_spacing_error_in_both_orders():
    spacings = np.full(8, 250e-12)
    spacings[2] += 6e-12
    spacings[5] -= 6e-12
    assert rf.spacing_error(spacings) == pytest.approx(6e-12)
    assert rf.spacing_error(spacings[::-1]) == pytest.approx(6e-12)
    edges = rf.phase_edges(eight_phases(shifts={3: 5e-12}), VDD)
    assert rf.spacing_error(rf.phase_spacings(edges, 3e-9, 19e-9)) == pytest.approx(5e-12, abs=0.1e-12)
    with pytest.raises(rf.FigureError):
        rf.spacing_error(spacings[:7])


def test_value_at_edge():
    time = np.array([0.0, 1.0, 2.0])
    values = rf.value_at_edge(time, {"a": np.array([0.0, 1.0, 0.0]), "b": np.array([1.0, 1.0, 3.0])}, 1.5)
    assert values == {"a": pytest.approx(0.5), "b": pytest.approx(2.0)}
    with pytest.raises(rf.FigureError):
        rf.value_at_edge(time, {"a": time}, 3.0)


def test_snapshot_is_taken_at_the_last_rising_edge_of_ph0(tmp_path):
    columns = eight_phases(period=2e-9, stop=10e-9)
    for node in rt.SNAPSHOT_NODES:
        columns[node] = columns["time"] * 1e8
    state = rt.last_edge_state(columns, VDD, 4.0, 10.0, "case")
    last = rf.window(rf.phase_edges(columns, VDD), 4e-9, 10e-9)[0][-1]
    assert last == pytest.approx(9.015e-9, abs=2e-12)
    assert state["p0"] == pytest.approx(last * 1e8, rel=1e-6)
    path = rt.write_snapshot(tmp_path / "ring_snapshot.txt", state, 8, 512)
    lines = path.read_text().splitlines()
    assert lines[:2] == ["band = 8", "code = 512"]
    assert len(lines) == 2 + len(rt.SNAPSHOT_NODES)
    with pytest.raises(rf.FigureError):
        rt.last_edge_state(columns, VDD, 9.5, 9.9, "case")


def test_table_case_with_a_jump():
    table = rf.read_table(CASES / "ring_table_jump.csv")
    assert table.shape == (2, 16)
    assert table[1, 8] / table[1, 7] == pytest.approx(1.06 * 1.04 / 1.035)
    step, band, code = rf.largest_code_step(table)
    assert (band, code) == (1, 8)
    # band 0 spans 440 to 473 MHz, band 1 spans 480 to 496.8 and, past its jump, 529.15 to 546.96 MHz
    mhz = table / 1e6
    expected = (473.0 - 450.0) + (496.8 - 480.0) + (546.96 - 529.152)
    assert rf.coverage(mhz, 450.0, 550.0, 0.03) == pytest.approx(expected, abs=0.05)
    assert rf.coverage(mhz[::-1], 450.0, 550.0, 0.03) == pytest.approx(expected, abs=0.05)
    # with the jump allowed, 496.8 to 529.15 MHz counts too
    assert rf.coverage(mhz, 450.0, 550.0, 0.07) == pytest.approx(expected + 529.152 - 496.8, abs=0.05)


def test_table_case_refused_when_garbled_or_missing(tmp_path):
    with pytest.raises(rf.FigureError, match="garbled"):
        rf.read_table(CASES / "ring_table_garbled.csv")
    with pytest.raises(rf.FigureError, match="cannot read"):
        rf.read_table(tmp_path / "missing.csv")
    short = tmp_path / "short.csv"
    short.write_text("band,code,f_hz\n0,0,4e8\n0,1,4.1e8\n1,0,4.5e8\n")
    with pytest.raises(rf.FigureError, match="missing"):
        rf.read_table(short)


# decks of the ring bench

def test_held_idac_ties_the_core_to_the_rails_of_the_code(tmp_path):
    def gates(code):
        text = ring_bench.held_idac(CASES / "ring_cells_idac.spice", code, tmp_path).read_text()
        _, lines = idac_figures.subckt_body(text, "idac")
        assert len(lines) == 1 and "idac_decoder" in text and ".subckt ring" in text
        tokens = lines[0].split()
        assert tokens[-5:] == ["iout", "iref", "vdd", "vss", "idac_core"]
        ports = idac_figures.core_ports() + idac_figures.range_ports() + [idac_figures.BYPASS_PORT]
        assert len(tokens) == len(ports) + 6
        held = dict(zip(ports, tokens[1:-5]))
        assert held[idac_figures.BYPASS_PORT] == "vdd"
        return held

    # 512 is segment 4 with no finger and no lsb unit
    middle = gates(512)
    assert middle["segt4"] == "vdd" and middle["segt5"] == "vss"
    assert middle["segtb4"] == "vss" and middle["segtb5"] == "vdd"
    assert middle["segsel4"] == "vss" and middle["segsel3"] == "vdd"
    assert middle["fint1"] == "vss" and middle["lsbt1"] == "vss" and middle["lsbtb15"] == "vdd"
    assert gates(0)["segt1"] == "vss" and gates(1023)["segt7"] == "vdd" and gates(1023)["lsbt15"] == "vdd"


def test_held_idac_refuses_a_core_with_other_ports(tmp_path):
    with pytest.raises(ring_bench.BenchError):
        ring_bench.held_idac(CASES / "ring_cells_idac_garbled.spice", 512, tmp_path)
    ring_only = tmp_path / "ring_only.spice"
    ring_only.write_text(".subckt ring iin vss\n.ends ring\n")
    with pytest.raises(ring_bench.BenchError):
        ring_bench.held_idac(ring_only, 512, tmp_path)


def test_ring_first_moves_the_ring_ahead_of_every_instance():
    text = rt.deck("header.spice", "cells.spice", VDD, 5.0, "reference.txt")
    moved = ring_bench.ring_first(text)
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    after = [line.split()[0] for line in moved.splitlines() if line.startswith("x")]
    assert after[0] == "xring" and after[1:] == [name for name in instances if name != "xring"]
    def kept(deck):
        return sorted(line for line in deck.splitlines() if line and not line.startswith("*"))

    assert kept(moved) == kept(text)
    with pytest.raises(ring_bench.BenchError):
        ring_bench.ring_first(text.replace("xring ", "xother "))
    with pytest.raises(ring_bench.BenchError):
        ring_bench.ring_first(text + "xring iin en kick b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring 0 ring\n")


# range search

def ladder(low, ratio=1.21):
    return {code: low * ratio ** code for code in range(8)}


def test_range_search_keeps_the_range_nearest_the_target():
    # 300 MHz at range 0 puts 500 MHz between ranges 2 (439) and 3 (532), nearer 3
    kept, probed = rf.range_search(ladder(300e6), 500e6)
    assert kept == 3
    assert probed == [4, 2, 3, 1]


def test_range_search_reaches_both_ends():
    assert rf.range_search(ladder(600e6), 500e6)[0] == 0
    kept, probed = rf.range_search(ladder(100e6), 500e6)
    assert kept == 7 and probed[:3] == [4, 6, 7]


def test_range_search_compares_the_neighbours_in_both_orders():
    # the binary steps end on 5; 6 lies nearer the target than 5, and so does 4 when the ladder turns
    upper = {0: 100, 1: 200, 2: 300, 3: 400, 4: 450, 5: 470, 6: 505, 7: 600}
    assert rf.range_search(upper, 500)[0] == 6
    lower = {0: 100, 1: 200, 2: 300, 3: 400, 4: 495, 5: 440, 6: 520, 7: 600}
    kept, probed = rf.range_search(lower, 500)
    assert kept == 4 and probed == [4, 6, 5]


def test_range_search_refuses_missing_or_bad_frequencies():
    with pytest.raises(rf.FigureError, match="range 7"):
        rf.range_search({code: 1.0 for code in range(7)}, 1.0)
    with pytest.raises(rf.FigureError):
        rf.range_search({**ladder(300e6), 5: float("nan")}, 500e6)


# band figures with unequal bands

def uneven_table(slopes, ratios, currents, low=300e6):
    """Bands whose mid-scale frequencies step by the given ratios, each band with its own slope."""
    mids = low * np.cumprod([1.0] + list(ratios))
    scale = currents / currents[rt.MID_CODE]
    return mids[:, None] * scale[None, :] ** np.asarray(slopes)[:, None]


def test_band_figures_pick_the_worst_slope_and_step_in_both_orders():
    currents = np.linspace(85e-6, 115e-6, 1024)
    slopes = np.full(16, 0.85)
    slopes[3], slopes[12] = 0.74, 0.97
    ratios = np.full(15, 1.03)
    ratios[2], ratios[11] = 1.008, 1.055
    # bands 0 and 15 keep the common slope in both orders, so the table's ends are known
    lowest = 300.0 * (currents[0] / currents[rt.MID_CODE]) ** 0.85
    highest = 300.0 * np.prod(ratios) * (currents[-1] / currents[rt.MID_CODE]) ** 0.85
    for order in (slice(None), slice(None, None, -1)):
        figures = ring_bench.band_figures(currents, uneven_table(slopes[order], ratios[order], currents))
        assert figures["slope_min"] == pytest.approx(0.74, rel=1e-6)
        assert figures["slope_max"] == pytest.approx(0.97, rel=1e-6)
        assert figures["band_step_min_pct"] == pytest.approx(0.8)
        assert figures["band_step_max_pct"] == pytest.approx(5.5)
        assert figures["f_min_mhz"] == pytest.approx(lowest)
        assert figures["f_max_mhz"] == pytest.approx(highest)
    low = uneven_table(slopes, ratios, currents)
    assert ring_bench.band_figures(currents, low)["slope_band_3"] == pytest.approx(0.74, rel=1e-6)
    high = uneven_table(slopes[::-1], ratios[::-1], currents)
    assert ring_bench.band_figures(currents, high)["slope_band_12"] == pytest.approx(0.74, rel=1e-6)


def test_gaps_name_the_spans_that_no_band_reaches():
    table = ramp_table([400.0, 520.0], ratio=1.1)
    # 400 to 440 and 520 to 572: 450 to 520 is missing
    assert rf.gaps(table, 450.0, 550.0, 0.05) == [pytest.approx((450.0, 520.0))]
    assert rf.gaps(table[::-1], 450.0, 550.0, 0.05) == [pytest.approx((450.0, 520.0))]
    table = ramp_table([430.0, 480.0], ratio=1.05)
    assert rf.gaps(table, 450.0, 550.0, 0.05) == [pytest.approx((451.5, 480.0)), pytest.approx((504.0, 550.0))]
    assert rf.gaps(ramp_table([400.0, 480.0]), 450.0, 550.0, 0.05) == []


# range search figures

def test_search_maximum_takes_the_probes_or_the_top_of_the_kept_range():
    probes = ladder(300e6)
    table = band_table(low=330e6)
    top = table[-1, -1]
    # probes 4, 2, 3 and 1 run at most 439 MHz, below the table's top
    assert rf.search_maximum(probes, [4, 2, 3, 1], table) == pytest.approx(top)
    # a probe of range 7 faster than the top counts only when it was probed
    fast = {**probes, 7: 2 * top}
    assert rf.search_maximum(fast, [4, 6, 7], table) == pytest.approx(2 * top)
    assert rf.search_maximum(fast, [4, 2, 3, 1], table) == pytest.approx(top)
    assert rf.search_maximum(fast, [7, 6, 4], table) == pytest.approx(2 * top)


def test_search_maximum_refuses_missing_or_bad_input():
    table = band_table()
    with pytest.raises(rf.FigureError, match="range 7"):
        rf.search_maximum({code: 5e8 for code in range(7)}, [4], table)
    with pytest.raises(rf.FigureError):
        rf.search_maximum(ladder(300e6), [], table)
    with pytest.raises(rf.FigureError):
        rf.search_maximum(ladder(300e6), [8], table)
    bad = table.copy()
    bad[-1, -1] = np.nan
    with pytest.raises(rf.FigureError):
        rf.search_maximum(ladder(300e6), [4], bad)


def test_range_figures_print_the_search():
    table = band_table(low=330e6)
    probes = ladder(300e6)
    kept, probed = rf.range_search(probes, 500e6)
    figures = ring_bench.range_figures(probes, kept, probed, table)
    assert figures["range_kept"] == 3 and figures["range_probes"] == 4
    assert figures["range_0_mhz"] == pytest.approx(300.0) and figures["range_7_mhz"] == pytest.approx(300 * 1.21 ** 7)
    assert figures["f_search_max_mhz"] == pytest.approx(table[-1, -1] / 1e6)


def test_neighbours_follow_the_side_of_the_gap():
    assert rf.neighbours_for([], 4, 500.0) == []
    assert rf.neighbours_for([(450.0, 460.0)], 4, 500.0) == [3]
    assert rf.neighbours_for([(540.0, 550.0)], 4, 500.0) == [5]
    assert rf.neighbours_for([(450.0, 460.0), (540.0, 550.0)], 4, 500.0) == [3, 5]
    assert rf.neighbours_for([(450.0, 460.0)], 0, 500.0) == []
    assert rf.neighbours_for([(540.0, 550.0)], 7, 500.0) == []


def test_coverage_over_ranges_fills_a_gap_from_the_neighbour():
    # the kept range reaches 470 to 611 MHz, the range below it 388 to 505 MHz
    kept = ramp_table([470.0, 500.0], ratio=1.3, codes=1024) * 1e6
    lower = kept / 1.21
    alone = ring_bench.coverage_figures({4: kept})
    assert alone["coverage_pct"] == pytest.approx(80.0)
    assert alone["ranges_low"] == alone["ranges_high"] == 4
    union = ring_bench.coverage_figures({4: kept, 3: lower})
    assert union["coverage_pct"] == pytest.approx(100.0)
    assert (union["ranges_low"], union["ranges_high"]) == (3, 4)
    with pytest.raises(ring_bench.BenchError):
        ring_bench.coverage_figures({})


# drift at a fixed setting

def test_temperature_spread_is_end_to_end_over_the_27c_value():
    assert rf.temperature_spread({-40.0: 480e6, 27.0: 500e6, 105.0: 510e6}) == pytest.approx(6.0)
    # the same spread with the fastest end cold, and with 27 C in the middle of neither
    assert rf.temperature_spread({-40.0: 510e6, 27.0: 500e6, 105.0: 480e6}) == pytest.approx(6.0)
    assert rf.temperature_spread({-40.0: 490e6, 27.0: 500e6, 105.0: 505e6}) == pytest.approx(3.0)
    assert rf.temperature_spread({-40.0: 520e6, 27.0: 500e6, 105.0: 515e6}) == pytest.approx(4.0)


def test_temperature_spread_refuses_missing_or_bad_input():
    with pytest.raises(rf.FigureError):
        rf.temperature_spread({-40.0: 480e6, 105.0: 510e6})
    with pytest.raises(rf.FigureError):
        rf.temperature_spread({27.0: 500e6, 105.0: 510e6})
    with pytest.raises(rf.FigureError):
        rf.temperature_spread({-40.0: float("nan"), 27.0: 500e6, 105.0: 510e6})
    with pytest.raises(rf.FigureError):
        rf.temperature_spread({-40.0: -480e6, 27.0: 500e6, 105.0: 510e6})


def test_supply_slope_keeps_its_sign():
    # 1.2 MHz over 60 mV at 500 MHz is 2400 ppm, 40 ppm/mV
    assert rf.supply_slope(499.4e6, 500e6, 500.6e6, 0.03) == pytest.approx(40.0)
    assert rf.supply_slope(500.6e6, 500e6, 499.4e6, 0.03) == pytest.approx(-40.0)
    assert rf.supply_slope(499.4e6, 500e6, 500.6e6, 0.015) == pytest.approx(80.0)
    with pytest.raises(rf.FigureError):
        rf.supply_slope(499.4e6, 500e6, 500.6e6, 0.0)
    with pytest.raises(rf.FigureError):
        rf.supply_slope(499.4e6, float("inf"), 500.6e6, 0.03)


def test_drift_figures_print_the_supply_magnitude_and_its_sign():
    by_temp = {-40.0: 485e6, 27.0: 500e6, 105.0: 512e6}
    falling = ring_bench.drift_figures(by_temp, (501.5e6, 500e6, 498.5e6))
    assert falling["supply_slope_ppm_per_mv"] == pytest.approx(-100.0)
    assert falling["supply_ppm_per_mv"] == pytest.approx(100.0)
    rising = ring_bench.drift_figures(by_temp, (498.5e6, 500e6, 501.5e6))
    assert rising["supply_ppm_per_mv"] == pytest.approx(100.0) and rising["supply_slope_ppm_per_mv"] > 0
    assert falling["drift_temp_pct"] == pytest.approx(5.4)
    assert falling["drift_m40c_pct"] == pytest.approx(-3.0) and falling["drift_105c_pct"] == pytest.approx(2.4)
    assert falling["f_27c_mhz"] == pytest.approx(500.0)


def test_header_at_moves_only_the_temperature(tmp_path):
    path = ring_bench.header_at(CASES / "ring_header_typ.spice", tmp_path, -40.0)
    original = (CASES / "ring_header_typ.spice").read_text().splitlines()
    moved = path.read_text().splitlines()
    assert [line for line in moved if line not in original] == [".temp -40"]
    assert [line for line in original if line not in moved] == [".temp 27"]
    assert ring_bench.header_temp(path) == -40.0
    assert ring_bench.header_temp(CASES / "ring_header_typ.spice") == 27.0
    assert ring_bench.header_at(CASES / "ring_header_typ.spice", tmp_path, 105.0).name == "header_105c.spice"


def test_header_at_refuses_a_header_without_one_temperature(tmp_path):
    with pytest.raises(ring_bench.BenchError):
        ring_bench.header_at(CASES / "ring_header_garbled.spice", tmp_path, -40.0)
    assert ring_bench.header_temp(CASES / "ring_header_garbled.spice") is None
    bare = tmp_path / "bare.spice"
    bare.write_text(".lib cornerMOSlv.lib mos_tt\n")
    with pytest.raises(ring_bench.BenchError):
        ring_bench.header_at(bare, tmp_path, -40.0)
    with pytest.raises(OSError):
        ring_bench.header_at(tmp_path / "missing.spice", tmp_path, -40.0)


def test_drift_runs_are_asked_for_by_corner():
    assert ring_bench.drift_wanted("typ", None, "typ")
    assert not ring_bench.drift_wanted("typ", None, "slow")
    assert ring_bench.drift_wanted("typ,slow_cold", None, "slow_cold")
    assert ring_bench.drift_wanted("any", None, "fast_hot")
    assert not ring_bench.drift_wanted(None, None, "typ")
    assert not ring_bench.drift_wanted("", "", "typ")
    # the slice's configuration: every corner but its own slow and fast
    assert ring_bench.drift_wanted("any", "slow,fast", "typ")
    assert ring_bench.drift_wanted("any", "slow,fast", "slow_cold")
    assert not ring_bench.drift_wanted("any", "slow,fast", "slow")
    assert not ring_bench.drift_wanted("any", "slow, fast", "fast")


# slicer start

def test_slicers_start_from_their_reset_state():
    text = rt.deck("header.spice", "cells.spice", 1.14, 5.0, "reference.txt")
    started = ring_bench.slicer_start(text, 1.14)
    lines = [line for line in started.splitlines() if line.startswith(".ic v(xs")]
    assert len(lines) == 8
    assert "v(xs0.rn)=1.14" in lines[0] and "v(xs0.xn)=1.14" in lines[0]
    # slicers 0 and 1 see in_hi on inp and decide high, slicers 2 and 3 the opposite
    assert "v(xs0.q)=1.14" in lines[0] and "v(xs0.qb)=0" in lines[0]
    assert "v(xs2.q)=0" in lines[2] and "v(xs2.qb)=1.14" in lines[2]
    assert started.index(".ic v(xs0") < started.index(rt.OPTIONS) < started.index(".tran")
    unloaded = rt.deck("header.spice", "cells.spice", 1.14, 5.0, "start.txt", loads=False)
    assert ring_bench.slicer_start(unloaded, 1.14) == unloaded


def test_coverage_over_ranges_takes_the_smaller_band_step_as_threshold():
    codes = np.linspace(0.0, 1.0, 1024)
    # a range of two bands far apart, the upper one alone across 450 to 550 MHz with a 2% jump at code 300
    wide = np.array([330e6 * 1.3 ** codes, 400e6 * 1.9 ** codes])
    wide[1, 300:] *= 1.02
    # a range whose bands step by 1% and lie far below
    narrow = np.array([200e6 * 1.01 ** band * 1.1 ** codes for band in range(16)])
    gap = (wide[1, 300] - wide[1, 299]) / 1e6
    for tables in ({4: wide, 3: narrow}, {3: narrow, 4: wide}):
        # the jump exceeds half the 1% band step, not half the wide range's step
        assert ring_bench.coverage_figures(tables)["coverage_pct"] == pytest.approx(100.0 - gap)
    assert gap > 9.0
    assert ring_bench.coverage_figures({4: wide})["coverage_pct"] == pytest.approx(100.0)


def test_held_idac_refuses_devices_outside_the_core(tmp_path):
    text = (CASES / "ring_cells_idac.spice").read_text()
    extra = text.replace(".ends idac\n", "xcas iout cgate vdd vdd sg13_lv_pmos w=12u l=1u\n.ends idac\n", 1)
    path = tmp_path / "cells_extra.spice"
    path.write_text(extra)
    with pytest.raises(ring_bench.BenchError, match="more than its core"):
        ring_bench.held_idac(path, 512, tmp_path)
    assert ring_bench.held_idac(CASES / "ring_cells_idac.spice", 512, tmp_path).is_file()
