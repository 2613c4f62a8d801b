import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_inputs as mi  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# files

def test_missing_file_raises(tmp_path):
    with pytest.raises(mi.InputError, match="no such file"):
        mi.read_columns(tmp_path / "none.txt", ("re",))


def test_garbled_table_raises():
    with pytest.raises(mi.InputError, match="not a table"):
        mi.read_columns(CASES / "link_ctle_garbled.txt", ("gain_re", "gain_im"), least=1)


def test_missing_column_raises():
    with pytest.raises(mi.InputError, match="no column"):
        mi.read_columns(CASES / "link_noise_flat.txt", ("gain_re",))


# ctle fit

def test_ctle_fit_finds_gain_zero_and_poles():
    fit = mi.ctle_fit(CASES / "link_ctle_ac.txt")
    assert fit["a0"] == pytest.approx(0.9, rel=0.03)
    assert fit["fz"] == pytest.approx(230e6, rel=0.05)
    assert fit["fp1"] == pytest.approx(1.1e9, rel=0.08)
    assert fit["fp2"] == pytest.approx(2.6e9, rel=0.08)
    assert fit["fit_error_db"] < 0.1


def test_ctle_fit_of_doubled_gain_doubles_a0():
    columns = mi.read_columns(CASES / "link_ctle_ac.txt", ("gain_re", "gain_im"))
    gain = 2 * (columns["gain_re"] + 1j * columns["gain_im"])
    assert mi.fit_zero_poles(columns["frequency"], gain)["a0"] == pytest.approx(1.8, rel=0.03)


def test_ctle_with_swapped_outputs_raises():
    with pytest.raises(mi.InputError, match="swapped"):
        mi.ctle_fit(CASES / "link_ctle_ac_swapped.txt")


def test_ctle_fit_with_too_few_points_raises():
    with pytest.raises(mi.InputError, match="too few"):
        mi.fit_zero_poles(np.array([1e8, 1e9]), np.array([1.0, 2.0]))


# noise

def test_flat_noise_integrates_to_density_times_root_bandwidth():
    rms = mi.integrated_noise(CASES / "link_noise_flat.txt", 1e6, 1e10)
    assert rms == pytest.approx(1e-8 * math.sqrt(1e10 - 1e6), rel=1e-3)


def test_noise_outside_the_run_raises():
    with pytest.raises(mi.InputError, match="covers"):
        mi.integrated_noise(CASES / "link_noise_flat.txt", 1e5, 1e10)


def test_negative_noise_raises(tmp_path):
    text = (CASES / "link_noise_flat.txt").read_text().replace("1.0000000000e-08", "-1.0e-08", 1)
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(mi.InputError, match="negative"):
        mi.integrated_noise(tmp_path / "noise.txt", 1e6, 1e10)


# step responses

def lowpass_step(time, tau, swing, ramp, gain):
    """A ramp from -swing/2 to +swing/2 centred at 0 through gain / (1 + s tau), by hand."""
    start, stop = -ramp / 2, ramp / 2
    slope = swing / ramp
    level = np.full_like(time, -swing / 2 * gain)
    during = (time > start) & (time <= stop)
    after = time > stop
    age = time[during] - start
    level[during] += gain * slope * (age - tau * (1 - np.exp(-age / tau)))
    age = time[after] - start
    level[after] += gain * slope * (ramp - tau * np.exp(-age / tau) * (np.exp(ramp / tau) - 1))
    return level


def test_step_from_ac_matches_a_lowpass_by_hand():
    columns = mi.read_columns(CASES / "link_response_lowpass.txt", ("re", "im"))
    time, level = mi.step_from_ac(columns["frequency"], columns["re"] + 1j * columns["im"], 1.6, 100e-12,
                                  5e-12, 12e-9, 0.5e-9)
    expected = lowpass_step(time, 1 / (2 * math.pi * 1e9), 1.6, 100e-12, 0.8)
    assert len(time) == 2401 and time[1] == pytest.approx(5e-12)
    assert level[0] == pytest.approx(expected[0], abs=2e-3)
    assert level[-1] == pytest.approx(0.64, abs=1e-3)
    assert np.abs(level - expected).max() < 5e-3


def test_step_from_ac_of_an_inverting_response_falls():
    columns = mi.read_columns(CASES / "link_response_lowpass.txt", ("re", "im"))
    time, level = mi.step_from_ac(columns["frequency"], -(columns["re"] + 1j * columns["im"]), 1.6, 100e-12,
                                  5e-12, 12e-9, 0.5e-9)
    assert level[-1] == pytest.approx(-0.64, abs=1e-3)
    with pytest.raises(mi.InputError, match="falls"):
        mi.check_settled(time, level, 500e-12)


def test_step_from_ac_needs_a_grid_from_zero():
    columns = mi.read_columns(CASES / "link_response_lowpass.txt", ("re", "im"))
    with pytest.raises(mi.InputError, match="uniform frequency grid"):
        mi.step_from_ac(columns["frequency"][1:], columns["re"][1:], 1.6, 100e-12, 5e-12, 12e-9, 0.5e-9)


def test_step_from_ac_with_a_too_short_window_raises():
    frequency = np.arange(801) * 50e6
    # a pole at 5 MHz rings far beyond the 20 ns window
    response = 1 / (1 + 1j * frequency / 5e6)
    with pytest.raises(mi.InputError, match="died out"):
        mi.step_from_ac(frequency, response, 1.6, 100e-12, 5e-12, 12e-9, 0.5e-9)


def test_victim_still_moving_raises():
    time = np.arange(2401) * 5e-12
    victim = -0.3 + 0.6 * (1 - np.exp(-time / 8e-9))
    with pytest.raises(mi.InputError, match="still moves"):
        mi.check_settled(time, victim, 500e-12)


def test_responses_from_ac_reads_three_files():
    path = CASES / "link_response_lowpass.txt"
    result = mi.responses_from_ac([path, path, path], 1.6, 100e-12, 5e-12, 12e-9, 0.5e-9, 500e-12)
    assert set(result) == {"time_s", "victim_v", "aggressor1_v", "aggressor2_v"}
    assert result["victim_v"][-1] == pytest.approx(0.64, abs=1e-3)


# slicer thresholds

def clock_wave(time, period, first, vdd):
    phase = ((time - first) % period) / period
    return np.where((time >= first) & (phase < 0.5), vdd, 0.0)


def test_search_steps_and_thresholds_from_a_log():
    steps = mi.search_steps((CASES / "link_search.log").read_text(), 1.2)
    assert sorted(steps) == [24, 32, 40] and len(steps[32]) == 5
    # highest level read 0 is -0.00887 (output -4.37 mV), lowest read 1 is -0.00823 (-4.06 mV)
    assert mi.search_threshold(steps[32]) == pytest.approx(-4.215e-3)
    assert mi.search_threshold(steps[40]) == pytest.approx(12.495e-3)
    assert mi.search_threshold(steps[24]) == pytest.approx(-12.495e-3)
    lsb = mi.trim_lsb([-1e-3] * 2, [mi.search_threshold(steps[40]), mi.search_threshold(steps[24])], [8, -8])
    assert lsb == pytest.approx(12.495e-3 / 8)


def test_search_cut_short_or_garbled_raises():
    text = (CASES / "link_search.log").read_text()
    with pytest.raises(mi.InputError, match="end"):
        mi.search_steps(text.replace("search_done", ""), 1.2)
    with pytest.raises(mi.InputError, match="garbled"):
        mi.search_steps(text.replace("-0.00250", "x"), 1.2)


def test_search_that_never_flips_or_is_not_monotonic_raises():
    with pytest.raises(mi.InputError, match="outside the search"):
        mi.search_threshold([(0.01, True, 0.005), (0.0, True, 0.0)])
    with pytest.raises(mi.InputError, match="monotonic"):
        mi.search_threshold([(0.01, False, 0.005), (0.0, True, 0.0)])


def test_trim_lsb_is_the_mean_shift_per_code():
    before = [0.1e-3, -0.2e-3, 0.0, 0.3e-3]
    after = [b + step * 1.8e-3 for b, step in zip(before, (8, -8, 8, -8))]
    assert mi.trim_lsb(before, after, [8, -8, 8, -8]) == pytest.approx(1.8e-3)


def test_trim_that_moves_the_wrong_way_raises():
    with pytest.raises(mi.InputError, match="lowered"):
        mi.trim_lsb([0.0, 0.0], [-14e-3, 14e-3], [8, -8])


def test_trim_steps_that_differ_raise():
    with pytest.raises(mi.InputError, match="differs"):
        mi.trim_lsb([0.0, 0.0], [14e-3, -4e-3], [8, -8])


# decision delay

def slicer_run(delay, invert=False):
    time = np.arange(0, 30e-9, 2e-12)
    clock = clock_wave(time, 2e-9, 1e-9, 1.2)
    # input flips every 3.1 ns with 100 ps edges between +-0.3 V
    level = 0.3 * np.sign(np.sin(np.pi * (time - 0.5e-9) / 3.1e-9))
    level = np.convolve(level, np.ones(50) / 50, mode="same")
    edges = 1e-9 + 2e-9 * np.arange(15)
    decided = np.interp(edges, time, level) > 0
    output = np.zeros_like(time)
    state = False
    for edge, decision in zip(edges, decided):
        if decision != state:
            state = decision
        output[time >= edge + delay] = 1.2 if state != invert else 0.0
    return time, clock, output, level


def test_decision_delay_is_clock_edge_to_output_change():
    time, clock, output, level = slicer_run(85e-12)
    delays = mi.decision_delays(time, clock, output, level, 1.2, 2e-9, 1.2e-9)
    assert len(delays) >= 5
    assert np.median(delays) == pytest.approx(85e-12 + 1e-12, abs=2e-12)


def test_spike_between_edges_sets_no_threshold():
    time, clock, output, level = slicer_run(85e-12)
    # a short overshoot of twice the level, away from every clock edge
    level = level + np.where((time > 11.4e-9) & (time < 11.5e-9), 0.6, 0.0)
    delays = mi.decision_delays(time, clock, output, level, 1.2, 2e-9, 1.2e-9)
    assert len(delays) >= 5


def test_decision_against_the_input_raises():
    time, clock, output, level = slicer_run(85e-12, invert=True)
    with pytest.raises(mi.InputError, match="turned"):
        mi.decision_delays(time, clock, output, level, 1.2, 2e-9, 1.2e-9)


def test_still_input_raises():
    time = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(mi.InputError, match="does not move"):
        mi.decision_delays(time, clock_wave(time, 2e-9, 1e-9, 1.2), np.zeros_like(time), np.zeros_like(time),
                           1.2, 2e-9, 1.2e-9)


# the model's input folder

BLOCKS = {"corner": "typ", "vdd": 1.2, "temp_c": 27.0, "ctle_a0": 0.99, "ctle_fz_hz": 2.3e8, "ctle_fp1_hz": 1e9,
          "ctle_fp2_hz": 1.1e9, "decision_delay_s": 9e-11, "ring_settle_s": 1.5e-9, "slicer_noise_v_rms": 1.3e-3,
          "trim_lsb_v": 1.8e-3, "response_step_s": 5e-12}


def test_blocks_file_holds_every_key_in_order(tmp_path):
    mi.write_blocks(tmp_path, BLOCKS)
    lines = (tmp_path / "blocks.txt").read_text().splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(mi.BLOCK_KEYS)
    assert "ctle_a0 = 0.99" in lines and "corner = typ" in lines


def test_blocks_with_a_missing_or_bad_value_raise(tmp_path):
    with pytest.raises(mi.InputError, match="lacks"):
        mi.write_blocks(tmp_path, {key: value for key, value in BLOCKS.items() if key != "trim_lsb_v"})
    with pytest.raises(mi.InputError, match="positive"):
        mi.write_blocks(tmp_path, BLOCKS | {"ring_settle_s": -1e-9})
    with pytest.raises(mi.InputError, match="finite"):
        mi.write_blocks(tmp_path, BLOCKS | {"ctle_a0": float("nan")})


def test_responses_file_on_a_uniform_grid(tmp_path):
    time = np.arange(20) * 5e-12
    mi.write_responses(tmp_path, {"time_s": time, "victim_v": time, "aggressor1_v": -time, "aggressor2_v": time})
    lines = (tmp_path / "responses.csv").read_text().splitlines()
    assert lines[0] == "time_s,victim_v,aggressor1_v,aggressor2_v" and len(lines) == 21
    with pytest.raises(mi.InputError, match="uniform"):
        mi.write_responses(tmp_path, {"time_s": time ** 2, "victim_v": time, "aggressor1_v": time,
                                      "aggressor2_v": time})


def test_slicers_file_needs_eight(tmp_path):
    mi.write_slicers(tmp_path, [0.5e-3] * 8)
    assert (tmp_path / "slicers.csv").read_text().splitlines()[1] == "0,0.0005"
    with pytest.raises(mi.InputError, match="8"):
        mi.write_slicers(tmp_path, [0.0] * 7)


def test_ring_table_checks():
    table = mi.check_ring_table(CASES / "link_ring_table_small.csv", bands=2, codes=4)
    assert table[1, 3] == pytest.approx(4.5e8 * 1.1 * 1.0009, rel=1e-6)
    with pytest.raises(mi.InputError, match="missing"):
        mi.check_ring_table(CASES / "link_ring_table_gap.csv", bands=2, codes=4)
    with pytest.raises(mi.InputError, match="garbled"):
        mi.check_ring_table(CASES / "link_ring_table_garbled.csv", bands=2, codes=4)


def test_ring_ranges_are_read_with_the_kept_range():
    ranges = mi.check_ring_ranges(CASES / "link_ring_ranges.csv")
    assert ranges["kept"] == 3
    assert ranges["f_hz"][0] == pytest.approx(2.44e8) and ranges["f_hz"][7] == pytest.approx(9.26e8)
    assert len(ranges["f_hz"]) == 8


def test_ring_ranges_refuse_bad_files(tmp_path):
    with pytest.raises(mi.InputError, match="no such file"):
        mi.check_ring_ranges(tmp_path / "none.csv")
    with pytest.raises(mi.InputError, match="garbled"):
        mi.check_ring_ranges(CASES / "link_ring_ranges_garbled.csv")
    lines = (CASES / "link_ring_ranges.csv").read_text().splitlines()

    def refused(rows, message):
        path = tmp_path / "ranges.csv"
        path.write_text("\n".join(rows) + "\n")
        with pytest.raises(mi.InputError, match=message):
            mi.check_ring_ranges(path)

    refused(["range,f_hz"] + [line.rsplit(",", 1)[0] for line in lines[1:]], "header")
    refused(lines[:-1], "1 of 8 ranges missing")
    refused(lines + ["7,9.30e+08,0"], "range 7 given twice")
    refused([lines[0]] + [line[:-1] + "1" if line.startswith("6,") else line for line in lines[1:]],
            "2 ranges marked kept")
    refused([lines[0]] + [line[:-1] + "0" if line.startswith("3,") else line for line in lines[1:]],
            "0 ranges marked kept")
    refused([lines[0]] + [line[:-1] + "2" if line.startswith("3,") else line for line in lines[1:]], "out of range")
    refused([lines[0]] + ["13," + line.split(",", 1)[1] if line.startswith("5,") else line for line in lines[1:]],
            "out of range")
    # probes 2 and 3 swapped, in either order of the rows
    swapped = [lines[0], lines[1], lines[2], "2,4.32e+08,0", "3,3.57e+08,1"] + lines[5:]
    refused(swapped, "do not rise")
    refused([swapped[0]] + swapped[1:][::-1], "do not rise")


def test_ring_ranges_in_any_row_order_are_read(tmp_path):
    lines = (CASES / "link_ring_ranges.csv").read_text().splitlines()
    path = tmp_path / "reversed.csv"
    path.write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")
    ranges = mi.check_ring_ranges(path)
    assert ranges["kept"] == 3 and ranges["f_hz"][4] == pytest.approx(5.23e8)


def test_ring_anchors_are_read_in_band_order():
    anchors = mi.read_anchors(CASES / "link_ring_anchors.txt")
    assert [(row["band"], row["code"]) for row in anchors] == [(13, 567), (14, 438)]
    assert anchors[0]["offset_ppm"] == pytest.approx(1017.3)
    assert anchors[1]["f_hz"] == pytest.approx(500.7e6)
    assert [row["shunt"] for row in anchors] == [True, False]


def test_ring_anchors_refuse_bad_files(tmp_path):
    with pytest.raises(mi.InputError, match="garbled"):
        mi.read_anchors(CASES / "link_ring_anchors_garbled.txt")
    with pytest.raises(mi.InputError, match="no such file"):
        mi.read_anchors(tmp_path / "none.txt")
    lines = (CASES / "link_ring_anchors.txt").read_text().splitlines()
    swapped = tmp_path / "swapped.txt"
    swapped.write_text("\n".join([lines[0], lines[2], lines[1]]) + "\n")
    with pytest.raises(mi.InputError, match="rising band order"):
        mi.read_anchors(swapped)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("\n".join([lines[0], lines[1].replace("1017.3", "-1017.3")]) + "\n")
    with pytest.raises(mi.InputError, match="does not follow"):
        mi.read_anchors(wrong)
    for flag in ("2", "yes", ""):
        odd = tmp_path / "odd.txt"
        odd.write_text("\n".join([lines[0], lines[1][:-1] + flag]) + "\n")
        with pytest.raises(mi.InputError, match="garbled"):
            mi.read_anchors(odd)
    empty = tmp_path / "empty.txt"
    empty.write_text(lines[0] + "\n")
    with pytest.raises(mi.InputError, match="one or two"):
        mi.read_anchors(empty)


# the model's figures

def test_model_figures_are_read_by_name():
    figures = mi.read_figures((CASES / "link_figures.txt").read_text(), ("lock_time_us", "margin_ui_1e15"))
    assert figures["lock_time_us"] == 71.5 and figures["log10_ber_poles_high"] == -19.8


def test_missing_or_garbled_model_figures_raise():
    text = (CASES / "link_figures_garbled.txt").read_text()
    with pytest.raises(mi.InputError, match="not a number"):
        mi.read_figures(text, ("margin_ui_1e15",))
    with pytest.raises(mi.InputError, match="not finite"):
        mi.read_figures(text, ("log10_ber_poles_low",))
    with pytest.raises(mi.InputError, match="no eye"):
        mi.read_figures(text, ("eye",))
