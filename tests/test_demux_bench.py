import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import demux_bench as bench  # noqa: E402
import demux_figures as figures  # noqa: E402
import spice_run  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
PERIOD = 2e-9
FIRST = 1e-9
STEP = 5e-12


def square(time, rises, width, edge=20e-12):
    """A trapezoid pulse train from 0 to VDD, rising at each of rises for width."""
    values = np.zeros_like(time)
    for start in rises:
        values = np.maximum(values, np.clip((time - start + edge / 2) / edge, 0, 1)
                            * np.clip((start + width + edge / 2 - time) / edge, 0, 1))
    return VDD * values


def demux_outputs(bits, periods, shift=0, swap=None):
    """Waves of clk250 and the sixteen outputs of an ideal demux at the bench's latency; shift moves
    the stream by that many bits and swap exchanges two outputs."""
    time = np.arange(0, FIRST + (periods + 5) * PERIOD, STEP)
    reads = [FIRST + (m + figures.LATENCY_PERIODS) * PERIOD + figures.CLOCK_DELAY for m in range(0, periods, 2)]
    waves = {"time": time, "clk250": square(time, reads, PERIOD)}
    for position, name in enumerate(figures.OUTPUTS):
        levels = np.zeros_like(time)
        for m, read in zip(range(0, periods, 2), reads):
            # outputs change half a clk250 period before the edge that reads them
            begin = read - PERIOD
            levels[time >= begin] = bits[8 * m + position + shift]
        waves[name] = VDD * levels
    if swap:
        first, second = swap
        waves[first], waves[second] = waves[second], waves[first]
    return waves


def test_stream_is_prbs7_from_its_state():
    bits = figures.stream(300, 0x5A)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))
    assert bits[:127] == bits[127:254]
    assert figures.stream(20, 0x5A) != figures.stream(20, 0x7F)


def test_input_and_output_maps():
    assert figures.INPUT_PHASE == {"d0": 0, "e0": 1, "d1": 2, "e1": 3, "d2": 4, "e2": 5, "d3": 6, "e3": 7}
    assert figures.OUTPUTS[:4] == ["dq0", "eq0", "dq1", "eq1"] and figures.OUTPUTS[-1] == "eq7"
    assert [name for name in figures.INPUTS if figures.SAMPLED_BY[name] == "c2"] == ["d0", "e0", "d1", "e1"]


def test_known_word_stream_compares_clean():
    bits = figures.stream(8 * 20 + 32, 0x5A)
    waves = demux_outputs(bits, 20)
    read = figures.words(waves, VDD, 0)
    assert len(read) == 10
    errors, checked, first_wrong = figures.compare(read, bits, FIRST, PERIOD)
    assert (errors, checked, first_wrong) == (0, 160, None)


@pytest.mark.parametrize("shift", [1, -1, 8, 16])
def test_shifted_stream_fails(shift):
    bits = figures.stream(8 * 20 + 48, 0x5A)
    waves = demux_outputs(bits[16:], 20, shift=shift)
    errors, checked, first_wrong = figures.compare(figures.words(waves, VDD, 0), bits[16:], FIRST, PERIOD)
    assert errors > 10 and checked == 160 and first_wrong is not None


@pytest.mark.parametrize("swap", [("dq0", "eq0"), ("dq3", "dq4"), ("eq6", "eq7")])
def test_swapped_outputs_fail(swap):
    bits = figures.stream(8 * 20 + 32, 0x5A)
    waves = demux_outputs(bits, 20, swap=swap)
    errors, _, _ = figures.compare(figures.words(waves, VDD, 0), bits, FIRST, PERIOD)
    assert errors > 5


def test_undecided_output_is_an_error():
    bits = figures.stream(8 * 20 + 32, 0x5A)
    waves = demux_outputs(bits, 20)
    waves["dq5"] = np.full_like(waves["time"], VDD / 2)
    read = figures.words(waves, VDD, 0)
    assert all(word[10] is None for _, word in read)
    errors, _, _ = figures.compare(read, bits, FIRST, PERIOD)
    assert errors == len(read)


def test_compare_needs_words_inside_the_stream():
    with pytest.raises(figures.DemuxError):
        figures.compare([], [0] * 64, FIRST, PERIOD)
    with pytest.raises(figures.DemuxError):
        figures.compare([(FIRST + 30 * PERIOD, [0] * 16)], [0] * 64, FIRST, PERIOD)
    with pytest.raises(figures.DemuxError):
        figures.compare([(FIRST, [0] * 16)], [0] * 64, FIRST, PERIOD)


def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.2, 1.2, 0.0])
    assert figures.crossings(time, values, 0.3, +1) == pytest.approx([0.25])
    assert figures.crossings(time, values, 0.3, -1) == pytest.approx([2.75])


def margin_waves(first_change, second_change):
    """Inputs that change at the given times after their phase's rise in alternate periods, c2 and
    c6 rising six phase steps after d0 and two after d2."""
    time = np.arange(0, 12e-9, STEP)
    waves = {"time": time}
    for name, phase in figures.INPUT_PHASE.items():
        rise = FIRST + phase * PERIOD / 8
        waves[f"ph{phase}"] = square(time, [rise + m * PERIOD for m in range(5)], PERIOD / 2, 100e-12)
        # up in even periods after second_change, down in odd ones after first_change
        ups = [rise + m * PERIOD + second_change for m in (0, 2, 4)]
        waves[name] = square(time, ups, PERIOD + first_change - second_change, 40e-12)
    waves["xdemux.c2"] = square(time, [FIRST + 6 * PERIOD / 8 + m * PERIOD for m in range(5)], PERIOD / 2)
    waves["xdemux.c6"] = square(time, [FIRST + 2 * PERIOD / 8 + m * PERIOD for m in range(6)], PERIOD / 2)
    return waves


@pytest.mark.parametrize("delays", [(300e-12, 400e-12), (400e-12, 300e-12)])
def test_input_margins_take_the_worst_in_either_order(delays):
    waves = margin_waves(*delays)
    setup, hold = figures.input_margins(waves, VDD, 0)
    # e1 and e3 are taken three steps after their phase, 750 ps, and a 40 ps edge settles 16 ps late
    assert setup == pytest.approx(750e-12 - 400e-12 - 16e-12, abs=6e-12)
    assert hold > 700e-12
    fastest, slowest = figures.decision_delays(waves, VDD, 0, PERIOD)
    assert fastest == pytest.approx(300e-12, abs=6e-12)
    assert slowest == pytest.approx(400e-12, abs=6e-12)


def test_input_margins_need_changes():
    waves = margin_waves(300e-12, 300e-12)
    for name in figures.INPUTS:
        waves[name] = np.zeros_like(waves["time"])
    with pytest.raises(figures.DemuxError):
        figures.input_margins(waves, VDD, 0)
    with pytest.raises(figures.DemuxError):
        figures.decision_delays(waves, VDD, 0, PERIOD)


@pytest.mark.parametrize("order", [0, 1])
def test_align_margin_finds_the_deepest_droop(order):
    time = np.arange(0, 6e-9, STEP)
    edge = 3e-9
    waves = {"time": time, "xdemux.c6": square(time, [edge], PERIOD / 2)}
    high = np.full_like(time, VDD)
    high[(time > edge) & (time < edge + 60e-12)] = 0.9
    low = np.zeros_like(time)
    low[(time > edge - 50e-12) & (time < edge)] = 0.2
    pair = [high, low] if order else [low, high]
    for k, name in enumerate(figures.FIRST_HALF):
        waves[f"xdemux.{name}"] = pair[k % 2]
    # the high output drops 0.3 V to 0.9 V, 0.3 V above half the supply, and the low one rises to 0.2 V
    assert figures.align_margin(waves, VDD, 0) == pytest.approx(0.3, abs=1e-9)


def test_align_margin_ignores_changes_outside_the_window():
    time = np.arange(0, 6e-9, STEP)
    waves = {"time": time, "xdemux.c6": square(time, [3e-9], PERIOD / 2)}
    step = np.where(time > 3.5e-9, VDD, 0.0)
    for name in figures.FIRST_HALF:
        waves[f"xdemux.{name}"] = step
    assert figures.align_margin(waves, VDD, 0) == pytest.approx(VDD / 2)


@pytest.mark.parametrize("edges", [(100e-12, 60e-12), (60e-12, 100e-12)])
def test_phase_edges_take_the_fastest(edges):
    time = np.arange(0, 8e-9, 1e-12)
    waves = {"time": time}
    for k in range(figures.PHASES):
        waves[f"ph{k}"] = square(time, [2e-9, 5e-9], 1e-9, edges[k % 2] / 0.8)
    assert figures.phase_edges(waves, VDD, 0) == pytest.approx(60e-12, abs=2e-12)


def test_output_margins_known_answer():
    bits = figures.stream(8 * 20 + 32, 0x5A)
    waves = demux_outputs(bits, 20)
    read = [time for time, _ in figures.words(waves, VDD, 0)]
    setup, hold = figures.output_margins(waves, VDD, read)
    # each change sits half a clk250 period before a read, 10 ps of edge to half swing
    assert setup == pytest.approx(PERIOD, abs=15e-12)
    assert hold == pytest.approx(PERIOD, abs=15e-12)


def test_clock_rate_known_answer():
    time = np.arange(0, 40e-9, STEP)
    waves = {"time": time, "clk250": square(time, np.arange(1e-9, 40e-9, 4e-9), 2e-9)}
    assert figures.clock_rate(waves, "clk250", VDD, 0) == pytest.approx(250e6, rel=1e-6)
    with pytest.raises(figures.DemuxError):
        figures.clock_rate(waves, "clk250", VDD, 35e-9)


def test_check_waves_refuses_bad_vectors():
    time = np.linspace(0, 1e-9, 11)
    good = {"time": time, "clk250": np.zeros(11)}
    figures.check_waves(good, ["clk250"])
    with pytest.raises(figures.DemuxError, match="lack"):
        figures.check_waves(good, ["clk250", "clk125"])
    with pytest.raises(figures.DemuxError):
        figures.check_waves({"time": time, "clk250": np.zeros(10)}, ["clk250"])
    with pytest.raises(figures.DemuxError):
        figures.check_waves({"time": time[::-1], "clk250": np.zeros(11)}, ["clk250"])
    with pytest.raises(figures.DemuxError):
        figures.check_waves({"clk250": np.zeros(11)}, ["clk250"])


def test_missing_vector_in_a_rawfile_fails():
    waves = bench.load(CASES / "demux_missing_c6.raw")
    with pytest.raises(figures.DemuxError, match="xdemux.c6"):
        bench.measure(waves, figures.stream(200, bench.SEED_STATE), VDD)


def test_garbled_rawfiles_fail():
    waves = bench.load(CASES / "demux_nan.raw")
    with pytest.raises(figures.DemuxError, match="clk250"):
        bench.measure(waves, figures.stream(200, bench.SEED_STATE), VDD)
    with pytest.raises(spice_run.SpiceError):
        bench.load(CASES / "demux_cut.raw")
    with pytest.raises(spice_run.SpiceError):
        bench.load(CASES / "demux_absent.raw")


def test_flat_waves_read_no_reset():
    time = np.linspace(0, 1e-9, 11)
    waves = {"time": time, "rstn": np.zeros(11)}
    with pytest.raises(figures.DemuxError, match="rstn"):
        figures.release(waves, VDD)


def test_slicer_outputs_follow_their_own_phase():
    bits = figures.stream(figures.PHASES * bench.PERIODS + 16, bench.SEED_STATE)
    lines = bench.slicer_outputs(bits, VDD)
    source = next(line for line in lines if line.startswith("be1 "))
    numbers = [float(word) for word in source.split("pwl(time,")[1].rstrip(")").split(",")]
    times, levels = numbers[0::2], numbers[1::2]
    first = next(m for m in range(bench.PERIODS) if bits[8 * m + 3])
    middle = (times[1] + times[2]) / 2
    assert levels[1] == 0 and levels[2] == pytest.approx(VDD)
    assert middle == pytest.approx(bench.phase_rise(3) + first * PERIOD + bench.DECISION_DELAY - bench.DRIVER_DELAY)
    # the last segment is flat, since a behavioural pwl goes on along it
    assert levels[-1] == levels[-2] and times[-1] > bench.stop_time()


def test_deck_drives_every_port_and_saves_the_probes():
    bits = figures.stream(figures.PHASES * bench.PERIODS + 16, bench.SEED_STATE)
    text = bench.deck("header.spice", "cells.spice", bits, VDD)
    instance = " ".join(line.lstrip("+ ") for line in text.splitlines() if line.startswith(("xdemux", "+ dq0")))
    assert instance.split()[1:9] == ["d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"]
    assert instance.split()[-4:] == ["clk125", "vdd_demux", "0", "demux"]
    assert "rppd" in text and "sg13g2_buf_4" in text and "v(xdemux.c6)" in text
    assert text.count("sg13g2_buf_1") == 8 + 18


def test_check_inputs_refuses_another_corner_or_no_transistors():
    header = ".lib cornerMOSlv.lib mos_tt\n.param vdd=1.2\n"
    netlist = ".subckt demux a b\nxn a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    bench.check_inputs(header, netlist, "tt", 1.2)
    with pytest.raises(bench.BenchError):
        bench.check_inputs(header, netlist, "ss", 1.2)
    with pytest.raises(bench.BenchError):
        bench.check_inputs(header, netlist, "tt", 1.14)
    with pytest.raises(bench.BenchError):
        bench.check_inputs(header, ".subckt demux a b\nr1 a b 1k\n.ends\n", "tt", 1.2)
