import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import ring_bench  # noqa: E402
import ring_figures as rf  # noqa: E402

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


def test_coverage_of_bands_in_either_order():
    assert rf.coverage([(440.0, 480.0), (470.0, 560.0)], 450.0, 550.0) == pytest.approx(100.0)
    assert rf.coverage([(560.0, 470.0), (480.0, 440.0)], 450.0, 550.0) == pytest.approx(100.0)
    assert rf.coverage([(440.0, 480.0), (500.0, 520.0)], 450.0, 550.0) == pytest.approx(50.0)
    assert rf.coverage([(500.0, 520.0), (440.0, 480.0)], 450.0, 550.0) == pytest.approx(50.0)
    assert rf.coverage([(300.0, 400.0)], 450.0, 550.0) == 0.0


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

def test_power_is_interpolated_between_bracketing_bands():
    points = [(450.0, 1.0e-3), (550.0, 2.0e-3), (400.0, 0.5e-3)]
    assert ring_bench.power_at(points, 500.0) == pytest.approx(1.5e-3)
    assert ring_bench.power_at(points[::-1], 500.0) == pytest.approx(1.5e-3)
    with pytest.raises(SystemExit):
        ring_bench.power_at([(300.0, 1e-3), (400.0, 2e-3)], 500.0)


def test_schedule_snakes_codes_and_covers_every_band():
    segments = ring_bench.schedule()
    assert len(segments) == ring_bench.BANDS * len(ring_bench.CODES)
    assert {(band, code) for band, code, _, _ in segments} == {
        (band, code) for band in range(ring_bench.BANDS) for code in ring_bench.CODES
    }
    for first, second in zip(segments[:-1], segments[1:]):
        assert second[2] == pytest.approx(first[3])
        if first[0] != second[0]:
            assert first[1] == second[1]


def test_bit_waves_follow_the_code():
    segments = [(0, 682, 10.0, 20.0), (0, 342, 20.0, 30.0)]
    waves = ring_bench.bit_waves(segments, 10, lambda s: s[1], 512)
    final = [points[-1][1] for points in waves]
    assert sum(bit << k for k, bit in enumerate(final)) == 342
    bit1 = waves[1]
    assert bit1 == [(0.0, 0), (10.0, 0), (10.0 + ring_bench.EDGE_NS, 1)]
    assert math.isclose(waves[9][-1][0], 20.0 + ring_bench.EDGE_NS)


def test_frequency_and_edges_from_a_file(tmp_path):
    columns = eight_phases(period=2e-9, stop=8e-9)
    path = tmp_path / "phases.txt"
    table = np.column_stack([item for k in range(8) for item in (columns["time"], columns[f"ph{k}"])])
    np.savetxt(path, table)
    frequency, edges = rf.frequency_and_edges(path, VDD, 2e-9, 8e-9)
    assert frequency == pytest.approx(500e6, rel=1e-4)
    assert edges[1][0] - edges[0][0] == pytest.approx(250e-12, abs=0.1e-12)
