import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import eye  # noqa: E402
import eye_bench  # noqa: E402
import prbs  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UI = 500e-12


def prbs7(count):
    return np.array(prbs.prbs_bits(7, count))


def nrz(bits, amplitude=0.2, rise=60e-12, skew=0.0, post=0.0, delay=0.0, step=2e-12):
    """Linear edges centred on the bit boundaries, rising edges late by skew and falling edges
    early by skew, plus a post-cursor of `post` volts."""
    levels = amplitude * (2 * bits - 1) + post * (2 * np.roll(bits, 1) - 1)
    levels[0] = amplitude * (2 * bits[0] - 1)
    times, values = [0.0], [levels[0]]
    for k in range(1, len(bits)):
        shift = skew if levels[k] > levels[k - 1] else -skew
        edge = delay + k * UI + shift
        times += [edge - rise / 2, edge + rise / 2]
        values += [levels[k - 1], levels[k]]
    time = np.arange(0, delay + len(bits) * UI, step)
    return time, np.interp(time, times, values)


def test_clean_eye_is_full_and_twice_the_amplitude():
    bits = prbs7(200)
    time, voltage = nrz(bits)
    result = eye.measure(time, voltage, UI, bits, start=10 * UI)
    assert result["height"] == pytest.approx(0.4, abs=1e-3)
    assert result["width_ui"] > 0.95
    assert result["latency"] == 0


def test_skewed_edges_narrow_the_eye_by_twice_the_skew():
    bits = prbs7(200)
    time, voltage = nrz(bits, skew=50e-12)
    result = eye.measure(time, voltage, UI, bits, start=10 * UI, phases=100)
    assert result["width_ui"] == pytest.approx(0.80, abs=0.02)
    assert result["height"] == pytest.approx(0.4, abs=1e-3)


def test_post_cursor_closes_height_and_latency_is_found():
    bits = prbs7(300)
    time, voltage = nrz(bits, amplitude=0.2, post=0.05, delay=7.3 * UI)
    result = eye.measure(time, voltage, UI, bits, start=20 * UI)
    assert result["height"] == pytest.approx(0.3, abs=2e-3)
    assert result["latency"] == 7
    assert result["centre"] % UI == pytest.approx(0.8 * UI, abs=0.1 * UI)


def test_swapped_polarity_reads_closed():
    bits = prbs7(200)
    time, voltage = nrz(bits)
    result = eye.measure(time, -voltage, UI, bits, start=10 * UI)
    assert result["width_ui"] == 0
    assert result["height"] < 0


def test_blind_eye_matches_known_bits_on_an_open_eye():
    bits = prbs7(200)
    time, voltage = nrz(bits, skew=25e-12, delay=0.4 * UI)
    blind = eye.measure(time, voltage, UI, None, start=10 * UI, phases=100)
    known = eye.measure(time, voltage, UI, bits, start=10 * UI, phases=100)
    assert blind["width_ui"] == pytest.approx(known["width_ui"], abs=0.011)
    assert blind["height"] == pytest.approx(known["height"], abs=1e-3)


def test_waveform_file_and_garbled_inputs(tmp_path):
    bits = prbs7(100)
    time, voltage = nrz(bits)
    table = np.column_stack([time, 0.8 + voltage / 2, 0.8 - voltage / 2])
    path = tmp_path / "wave.txt"
    np.savetxt(path, table)
    read_time, read_voltage = eye.read_waveform(path)
    assert np.allclose(read_voltage, voltage)
    with pytest.raises(eye.EyeError, match="no such file"):
        eye.read_waveform(tmp_path / "missing.txt")
    with pytest.raises(eye.EyeError, match="not numbers"):
        eye.read_waveform(CASES / "eye_garbled.txt")
    with pytest.raises(eye.EyeError, match="columns"):
        eye.read_waveform(CASES / "eye_ragged.txt")
    with pytest.raises(eye.EyeError, match="not only 0 and 1"):
        eye.read_bits(CASES / "eye_bits_garbled.txt")
    with pytest.raises(eye.EyeError, match="not finite"):
        eye.measure(time, np.where(time > 5e-9, np.nan, voltage), UI, bits)
    with pytest.raises(eye.EyeError, match="fewer than two unit intervals"):
        eye.measure(time[:100], voltage[:100], UI, bits)
    assert eye.main([str(tmp_path / "missing.txt"), "--ui", "5e-10"]) == 1


def test_worst_case_is_picked_in_either_order():
    narrow = {"width_ui": 0.41, "height": 0.120}
    low = {"width_ui": 0.55, "height": 0.095}
    for order in ([narrow, low], [low, narrow]):
        worst = eye_bench.worst(order)
        assert worst["width_ui"] == 0.41
        assert worst["height"] == 0.095
    with pytest.raises(ValueError, match="no eye"):
        eye_bench.worst([])


def ctle_table(path, gain, frequency):
    """An ac table as the bench's wrdata writes it, one scale column and named vectors."""
    inp = 0.5 * np.ones_like(gain)
    columns, names = [frequency], ["frequency"]
    for node, value in (("outp", gain * inp), ("outn", -gain * inp), ("inp", inp), ("inn", -inp)):
        columns += [value.real, value.imag]
        names += [f"vr({node})", f"vi({node})"]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def test_fit_returns_the_zero_and_poles_it_was_given(tmp_path):
    frequency = np.geomspace(1e6, 2e10, 400)
    s = 2j * np.pi * frequency
    gain = 0.8 * (1 + s / (2 * np.pi * 250e6)) / ((1 + s / (2 * np.pi * 3e9)) * (1 + s / (2 * np.pi * 800e6)))
    path = tmp_path / "ac.txt"
    ctle_table(path, gain, frequency)
    read_frequency, read_gain = eye_bench.ctle_response(path)
    assert np.allclose(read_gain, gain)
    fit = eye_bench.fit_zero_poles(read_frequency, read_gain)
    assert fit["a0"] == pytest.approx(0.8, rel=0.02)
    assert fit["fz"] == pytest.approx(250e6, rel=0.03)
    assert fit["fp1"] == pytest.approx(800e6, rel=0.03)
    assert fit["fp2"] == pytest.approx(3e9, rel=0.03)
    assert fit["fit_error_db"] < 0.05


def test_ac_table_that_is_short_or_garbled_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency vr(outp) vi(outp)\n1e6 0.5 0.0\n")
    with pytest.raises(eye_bench.BenchError, match="named columns"):
        eye_bench.ctle_response(path)
    with pytest.raises(eye_bench.BenchError, match="not a table"):
        eye_bench.ctle_response(CASES / "eye_garbled.txt")
    with pytest.raises(eye_bench.BenchError, match="no such file"):
        eye_bench.ctle_response(tmp_path / "missing.txt")


def test_bench_refuses_a_wrong_corner_or_a_missing_block(monkeypatch, tmp_path):
    header = CASES / "eye_header_slow.spice"
    cells = CASES / "eye_cells_no_ctle.spice"
    complete = tmp_path / "cells.spice"
    complete.write_text(cells.read_text() + ".subckt ctle inp inn vtt outp outn cal ibias vdd vss\n"
                        "xm1 outn gp sp vss sg13_lv_nmos w=40u l=0.18u\n.ends ctle\n")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    eye_bench.check_inputs(header, complete)
    with pytest.raises(eye_bench.BenchError, match="no subcircuit ctle"):
        eye_bench.check_inputs(header, cells)
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    with pytest.raises(eye_bench.BenchError, match="temperature -40"):
        eye_bench.check_inputs(header, complete)
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    with pytest.raises(eye_bench.BenchError, match="ff MOS corner"):
        eye_bench.check_inputs(header, complete)


# figures of a whole run folder

def ctle_gain(frequency):
    s = 2j * np.pi * frequency
    return 0.8 * (1 + s / (2 * np.pi * 250e6)) / ((1 + s / (2 * np.pi * 3e9)) * (1 + s / (2 * np.pi * 800e6)))


def write_seed(folder, seed, output, pads, bits, unit_interval=UI):
    """Bits file as tx_gen writes it and a wave table as the transient deck writes it."""
    lines = ["# generated for a test", "# index ui_start_s bit"]
    lines += [f"{k} {eye_bench.TX_DELAY + k * unit_interval:.9e} {bit}" for k, bit in enumerate(bits)]
    (folder / f"bits_seed{seed}.txt").write_text("\n".join(lines) + "\n")
    time, out = output
    _, inp = pads
    table = np.column_stack([time + eye_bench.TX_DELAY, 0.8 + out / 2, 0.8 - out / 2, 0.8 + inp / 2, 0.8 - inp / 2])
    np.savetxt(folder / f"wave_seed{seed}.txt", table, fmt="%.6e", header="time v(outp) v(outn) v(inp) v(inn)",
               comments="")


def run_folder(folder, order=(1, 2)):
    """Seed 1 has the narrow ctle eye (0.8 UI, 200 mV), seed 2 the low one (150 mV); the ctle
    input is wide open and three times as tall in both."""
    bits = prbs7(60)
    ctle_table(folder / "ac.txt", ctle_gain(np.geomspace(1e6, 2e10, 174)), np.geomspace(1e6, 2e10, 174))
    (folder / "ac.log").write_text((CASES / "eye_run_ac.log").read_text())
    write_seed(folder, order[0], nrz(bits, amplitude=0.1, skew=50e-12, step=5e-12),
               nrz(bits, amplitude=0.3, step=5e-12), bits)
    write_seed(folder, order[1], nrz(bits, amplitude=0.075, step=5e-12), nrz(bits, amplitude=0.225, step=5e-12), bits)
    return bits


def test_run_figures_take_the_worst_seed_at_the_ctle_output(tmp_path):
    for order in ((1, 2), (2, 1)):
        run_folder(tmp_path, order)
        figures = eye_bench.figures(tmp_path, 1.2, seeds=(1, 2))
        assert figures["width_ui"] == pytest.approx(0.80, abs=0.02)
        assert figures["height_mv"] == pytest.approx(150, abs=1)
        assert figures["input_height_mv"] == pytest.approx(450, abs=2)
        assert figures["input_width_ui"] > 0.9


def test_run_figures_of_the_small_signal_run(tmp_path):
    run_folder(tmp_path)
    figures = eye_bench.figures(tmp_path, 1.2, seeds=(1, 2))
    assert figures["term_power_mw"] == pytest.approx(0.30)
    assert figures["ctle_power_mw"] == pytest.approx(1.20)
    assert figures["bias_power_mw"] == pytest.approx(0.15)
    assert figures["ctle_output_cm_v"] == pytest.approx(0.81)
    assert figures["ctle_fit_fz_mhz"] == pytest.approx(250, rel=0.03)
    assert figures["ctle_dc_gain_db"] == pytest.approx(20 * np.log10(0.8), abs=0.05)


def test_run_at_another_rate_fails(tmp_path):
    bits = run_folder(tmp_path)
    time, voltage = nrz(bits, step=5e-12)
    write_seed(tmp_path, 2, (2 * time, voltage), (2 * time, voltage), bits, unit_interval=2 * UI)
    with pytest.raises(eye_bench.BenchError, match="sent at 1e\\+09 Bd"):
        eye_bench.figures(tmp_path, 1.2, seeds=(1, 2))


def test_run_with_a_missing_or_short_file_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "wave_seed2.txt").unlink()
    with pytest.raises(eye_bench.BenchError, match="wave_seed2.txt: no such file"):
        eye_bench.figures(tmp_path, 1.2, seeds=(1, 2))
    run_folder(tmp_path)
    (tmp_path / "ac.log").write_text("v(outp) = 0.8\n")
    with pytest.raises(eye_bench.BenchError, match="printed no v\\(outn\\)"):
        eye_bench.figures(tmp_path, 1.2, seeds=(1, 2))
    run_folder(tmp_path)
    text = (tmp_path / "wave_seed1.txt").read_text().replace("v(outp)", "v(xctle.outp)")
    (tmp_path / "wave_seed1.txt").write_text(text)
    with pytest.raises(eye_bench.BenchError, match="no column v\\(outp\\)"):
        eye_bench.figures(tmp_path, 1.2, seeds=(1, 2))
    with pytest.raises(eye_bench.BenchError, match="no seed"):
        eye_bench.figures(tmp_path, 1.2, seeds=())


# aggressor phases and pattern

def test_phases_parse_as_two_fractions_of_a_ui():
    assert eye_bench.parse_phases("0.25,0.5") == (0.25, 0.5)
    for text, message in (("0.25", "give two"), ("0.25,1", "0 to 1 UI"), ("-0.1,0", "0 to 1 UI"),
                          ("a,0", "not numbers"), ("nan,0", "0 to 1 UI")):
        with pytest.raises(eye_bench.BenchError, match=message):
            eye_bench.parse_phases(text)


def test_options_win_over_signoff_parameters_and_defaults_stand_alone():
    environ = {"SIGNOFF_AGGRESSOR1_PHASE": "0.25", "SIGNOFF_AGGRESSOR2_PHASE": "0.75", "SIGNOFF_PRBS": "15.0",
               "SIGNOFF_EYE_BITS": "940.0", "SIGNOFF_FIRST_BIT": "930.0"}
    assert eye_bench.stimulus([], environ) == eye_bench.Stimulus((0.25, 0.75), 15, 940, 930)
    chosen = eye_bench.stimulus(["--aggressor-phases", "0.5,0", "--pattern", "prbs7", "--bits", "200"], environ)
    assert chosen == eye_bench.Stimulus((0.5, 0.0), 7, 200, 930)
    assert eye_bench.stimulus([], {}) == eye_bench.Stimulus(eye_bench.AGGRESSOR_PHASES, 7, eye_bench.BITS, 0)
    with pytest.raises(eye_bench.BenchError, match="set both"):
        eye_bench.stimulus([], {"SIGNOFF_AGGRESSOR2_PHASE": "0.5"})
    with pytest.raises(eye_bench.BenchError, match="PRBS7 or PRBS15"):
        eye_bench.stimulus([], {"SIGNOFF_PRBS": "9"})
    with pytest.raises(eye_bench.BenchError, match="whole number"):
        eye_bench.stimulus([], {"SIGNOFF_EYE_BITS": "940.5"})
    with pytest.raises(eye_bench.BenchError, match="at least 32"):
        eye_bench.stimulus(["--bits", "16"], {})


def test_default_phases_lie_on_the_sweep_grid():
    grid = (0.0, 0.25, 0.5, 0.75)
    assert all(phase in grid for phase in eye_bench.AGGRESSOR_PHASES)


def test_victim_starts_at_the_asked_bit_of_the_sequence():
    # PRBS7 from the all-ones state starts 0000001
    assert eye_bench.victim_state(7, 7) == 1
    assert eye_bench.victim_state(7, 0) == 0
    for order, first in ((7, 20), (15, 930), (15, 4650)):
        state = eye_bench.victim_state(order, first)
        assert prbs.prbs_bits(order, 50, state) == prbs.prbs_bits(order, first + 50)[first:]
    transmission = eye_bench.transmission_of(1, eye_bench.Stimulus((0.0, 0.5), 15, 64, 930))
    assert transmission.pairs["victim"].bits == prbs.prbs_bits(15, 994)[930:]


def test_aggressor_edges_move_to_their_own_phase():
    chosen = eye_bench.Stimulus((0.25, 0.75), 7, 64, 0)
    transmission = eye_bench.transmission_of(1, chosen)
    for name, phase in (("aggressor1", 0.25), ("aggressor2", 0.75)):
        signal = transmission.pairs[name]
        assert signal.phase == phase
        for crossing, rising in zip(signal.crossings, signal.rising):
            # ones are shortened by the duty-cycle distortion
            skew = 0.025 if rising else -0.025
            place = (crossing - eye_bench.TX_DELAY) / UI - skew
            assert place - round(place - phase) == pytest.approx(phase, abs=1e-9)
        ramps = (signal.times[1::2] + signal.times[2::2]) / 2
        assert np.allclose(ramps, signal.crossings)
        assert signal.times[0] == 0
    swapped = eye_bench.transmission_of(1, eye_bench.Stimulus((0.75, 0.25), 7, 64, 0))
    assert swapped.pairs["victim"].times.tolist() == transmission.pairs["victim"].times.tolist()
    assert swapped.pairs["aggressor1"].bits == transmission.pairs["aggressor1"].bits
    shift = swapped.pairs["aggressor1"].times[1:] - transmission.pairs["aggressor1"].times[1:]
    assert np.allclose(shift / UI, 0.5, atol=1e-9)
    with pytest.raises(ValueError, match="aggressor_phases"):
        eye_bench.transmission_of(1, eye_bench.Stimulus((0.25, 1.0), 7, 64, 0))
