import struct
import types
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import lane_bench  # noqa: E402


def test_rising_and_falling_crossings():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = numpy.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert lane_bench.crossings(time, value, 0.25) == pytest.approx([0.25])
    assert lane_bench.crossings(time, value, 0.25, rising=False) == pytest.approx([2.75])


def test_phase_error_sign_and_wrap():
    ui = 500e-12
    centre = 100e-12
    late = centre + 3 * ui + 50e-12
    early = centre + 7 * ui - 75e-12
    errors = lane_bench.phase_errors([late, early], centre, ui)
    assert errors == pytest.approx([0.1, -0.15])
    assert lane_bench.phase_errors([centre + 0.6 * ui], centre, ui) == pytest.approx([-0.4])


def rawfile(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_rawfile_is_read(tmp_path):
    rawfile(tmp_path / "wave.raw", ["time", "v(xlane.ph0)"], [[0, 0.1], [1e-9, 1.1], [2e-9, 0.2]])
    vectors = lane_bench.read_raw(tmp_path / "wave.raw")
    assert vectors["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert vectors["v(xlane.ph0)"] == pytest.approx([0.1, 1.1, 0.2])


def test_short_rawfile_fails(tmp_path):
    rawfile(tmp_path / "wave.raw", ["time", "v(a)"], [[0, 0.1], [1e-9, 1.1]], points=5)
    with pytest.raises(lane_bench.LaneError, match="holds 2 of 5 points"):
        lane_bench.read_raw(tmp_path / "wave.raw")


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(lane_bench.LaneError, match="no rawfile"):
        lane_bench.read_raw(tmp_path / "absent.raw")


def prerun_result(edges, launch, centre, ui):
    return {"band": 9, "code": 500, "frequency": 500e6, "launch": launch, "centre": centre,
            "offset": float(numpy.mean(lane_bench.phase_errors(edges, launch + centre, ui))),
            "time": float(numpy.mean(edges)), "kick": 20e-9, "decision": 150e-12, "eye": {"width_ui": 0.8}}


@pytest.mark.parametrize("start", [0.0, 0.15, -0.15])
def test_delay_puts_samplers_at_the_chosen_phase(start):
    ui = 500e-12
    edges = 30e-9 + 137e-12 + numpy.arange(8) * ui
    run = prerun_result(edges, 0.2e-9, 690e-12, ui)
    options = types.SimpleNamespace(start_offset_ui=start)
    figures, delay = lane_bench.start_state(run, 500, 100e3, options, ui)
    assert delay >= run["launch"] and delay < run["launch"] + ui
    errors = lane_bench.phase_errors(edges, delay + run["centre"], ui)
    assert errors == pytest.approx(numpy.full(8, start), abs=1e-9)


def test_faster_start_code_moves_the_samplers_early():
    ui = 500e-12
    edges = 30e-9 + numpy.arange(8) * ui
    run = prerun_result(edges, 0.2e-9, 690e-12, ui)
    options = types.SimpleNamespace(start_offset_ui=0.0)
    _, same = lane_bench.start_state(run, 500, 100e3, options, ui)
    _, faster = lane_bench.start_state(run, 510, 100e3, options, ui)
    # 2000 ppm for the 13.5 ns since the kick makes the edges 0.054 UI early
    assert (same - faster) / ui == pytest.approx(0.002 * (run["time"] - run["kick"]) / ui, rel=1e-6)


def fake_ring(frequency_of):
    def prerun(corner, band, code, options, unit_interval):
        return {"band": band, "code": code, "frequency": frequency_of(band, code)}
    return prerun


def choose_options(**given):
    settings = dict(band=9, code=512, band_step=0.06, preruns=4, code_tolerance=3)
    settings.update(given)
    return types.SimpleNamespace(**settings)


def test_code_search_reaches_the_target(monkeypatch):
    ui = 1 / (2e9 * 1.0003)
    monkeypatch.setattr(lane_bench, "prerun", fake_ring(lambda band, code: 480e6 * (1 + 0.06 * (band - 9)) * (1 + 4e-4 * (code - 512))))
    run, code, slope = lane_bench.choose_clock(None, choose_options(), ui)
    target = 1 / (4 * ui)
    assert run["band"] == 9
    assert abs(480e6 * (1 + 4e-4 * (code - 512)) / target - 1) < 4 * 4e-4


def test_far_band_is_stepped(monkeypatch):
    ui = 1 / (2e9 * 1.0003)
    monkeypatch.setattr(lane_bench, "prerun", fake_ring(lambda band, code: 420e6 * 1.06 ** (band - 9) * (1 + 3e-4 * (code - 512))))
    run, code, slope = lane_bench.choose_clock(None, choose_options(), ui)
    assert run["band"] == 12


def test_jump_past_the_target_fails(monkeypatch):
    ui = 1 / (2e9 * 1.0003)
    def ring(band, code):
        return (508e6 if code >= 512 else 470e6) * (1 + 3e-4 * (code - 512))
    monkeypatch.setattr(lane_bench, "prerun", fake_ring(ring))
    with pytest.raises(lane_bench.LaneError, match="jumps|no band and code"):
        lane_bench.choose_clock(None, choose_options(preruns=12), ui)


def test_received_bits_in_time_order():
    corner = types.SimpleNamespace(vdd=1.2)
    time = numpy.arange(0, 20e-9, 10e-12)
    clock = numpy.where((time % 4e-9) < 2e-9, 0.0, 1.2)
    vectors = {"time": time, "v(xlane.clk250)": clock}
    words = [[1, 0, 0, 1, 1, 1, 0, 0], [0, 1, 1, 0, 1, 0, 1, 0], [1, 1, 1, 0, 0, 0, 1, 0], [0, 0, 1, 1, 0, 1, 1, 1]]
    for k in range(8):
        level = numpy.zeros_like(time)
        for index, word in enumerate(words):
            # word k is steady from 1 ns before its clock edge to 3 ns after
            level[(time >= 4e-9 * index) & (time < 4e-9 * (index + 1))] = 1.2 * word[k]
        vectors[f"v(xlane.dq{k})"] = numpy.roll(level, 100)
    edges, received = lane_bench.received_bits(corner, vectors, 1e-9)
    assert edges[:3] == pytest.approx([2e-9, 6e-9, 10e-9], abs=2e-11)
    assert received[:24] == words[0] + words[1] + words[2]
