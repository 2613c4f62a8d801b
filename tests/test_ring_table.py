import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import ring_figures as rf  # noqa: E402
import ring_table as rt  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def power_table(mids, codes=1024, slope=0.25):
    """Bands at the given mid-scale frequencies, each rising by slope over the codes."""
    code = np.arange(codes)
    return np.array([mid * (1 + slope * (code - 512) / codes) for mid in mids])


# anchor points

def test_anchors_bracket_the_target_at_its_nearest_code():
    table = power_table([480e6, 495e6, 510e6, 525e6])
    points = rt.anchor_points(table, 500e6)
    assert [band for band, _ in points] == [1, 2]
    for band, code in points:
        assert abs(table[band, code] / 500e6 - 1) < 0.25 / 1024
    # 500 MHz lies 1.01% above band 1's mid-scale, about 41 codes up
    assert points[0][1] == pytest.approx(512 + 41, abs=1)
    assert points[1][1] == pytest.approx(512 - 80, abs=1)


def test_anchors_follow_frequency_not_band_order():
    table = power_table([525e6, 510e6, 495e6, 480e6])
    assert [band for band, _ in rt.anchor_points(table, 500e6)] == [1, 2]


def test_one_anchor_when_every_band_lies_on_one_side():
    table = power_table([600e6, 620e6, 640e6])
    assert rt.anchor_points(table, 500e6) == [(0, 0)]
    assert rt.anchor_points(power_table([420e6, 440e6]), 500e6) == [(1, 1023)]


def test_anchor_points_refuse_a_bad_table():
    with pytest.raises(rf.FigureError):
        rt.anchor_points(np.full((2, 100), 5e8), 5e8)
    table = power_table([480e6, 520e6])
    table[0, 7] = -1
    with pytest.raises(rf.FigureError):
        rt.anchor_points(table, 5e8)


# scaling to the anchors

def test_anchored_bands_take_their_own_ratio_and_the_rest_follow():
    table = power_table([470e6, 480e6, 490e6, 500e6, 510e6, 520e6])
    scaled = rt.anchored(table, {2: 1.001, 4: 1.003})
    ratio = scaled[:, 300] / table[:, 300]
    assert ratio == pytest.approx([1.001, 1.001, 1.001, 1.002, 1.003, 1.003], abs=1e-12)
    assert np.allclose(scaled / table, ratio[:, None])


def test_anchored_in_either_order_of_the_ratios():
    table = power_table([470e6, 480e6, 490e6])
    low_first = rt.anchored(table, {0: 0.999, 2: 1.002})
    high_first = rt.anchored(table, {2: 1.002, 0: 0.999})
    assert np.array_equal(low_first, high_first)
    assert (low_first[1] / table[1])[0] == pytest.approx(1.0005)


def test_anchored_refuses_a_far_or_missing_anchor():
    table = power_table([470e6, 480e6])
    with pytest.raises(rf.FigureError, match="further"):
        rt.anchored(table, {0: 1.02})
    with pytest.raises(rf.FigureError, match="further"):
        rt.anchored(table, {1: 0.98})
    with pytest.raises(rf.FigureError, match="no anchor"):
        rt.anchored(table, {})


# decks

def test_anchor_deck_has_data_at_the_slicers_and_the_lane_wires():
    text = rt.deck("header.spice", "cells.spice", 1.2, 14.0, "out.txt", band=14, code=440, data=True)
    assert "btx_p tx_p 0 v=0.8+0.4*tanh(5*sin(5.083097e+09*time))" in text
    assert "btx_n tx_n 0 v=0.8-0.4*tanh(5*sin(5.083097e+09*time))" in text
    assert "xctle inp inn vtt in_hi in_lo cal ictle vdd 0 ctle" in text
    assert "vinhi" not in text and "xctlediode" not in text
    for line in ("cw_b3 b3 0 30f", "cw_c9 c9 0 30f", "cw_kick kick 0 30f", "cw_cal cal 0 30f", "cw_e3b e3b 0 2f"):
        assert line in text
    plain = rt.deck("header.spice", "cells.spice", 1.2, 14.0, "out.txt", band=14, code=440)
    assert "vinhi in_hi_src 0 0.82" in plain and "xctlediode" in plain and "xctle " not in plain and "cw_b3" not in plain
    bare = rt.deck("header.spice", "cells.spice", 1.2, 14.0, "out.txt", loads=False, data=True)
    assert "btx_p" not in bare and "xdemux" not in bare
    assert "xbtrimhi" not in bare and "xbrstn" not in bare and "xbtrimhi" in plain and "xbrstn" in plain


def test_range_lines_follow_a_static_range_or_a_schedule():
    static = rt.deck("header.spice", "cells.spice", 1.2, 10.0, "out.txt", loads=False, range_code=6)
    assert "vr0 r0_in 0 0" in static and "vr1 r1_in 0 1.2" in static and "vr2 r2_in 0 1.2" in static
    stepped = rt.deck("header.spice", "cells.spice", 1.2, 30.0, "out.txt", loads=False,
                      range_code=[(0.0, 3), (10.0, 4)])
    for bit, (before, after) in enumerate([(1.2, 0), (1.2, 0), (0, 1.2)]):
        assert f"vr{bit} r{bit}_in 0 pwl 0.0000n {before:.4g} 10.0000n {before:.4g} 10.0500n {after:.4g}" in stepped


def test_anchor_aims_at_the_lane_rate():
    assert rt.ANCHOR_HZ == pytest.approx(500.15e6)


# files beside the table

def test_settle_file_round_trip_and_refusals(tmp_path):
    (tmp_path / "ring_settle.txt").write_text("ring_settle_s = 1.650957e-09\n")
    assert rt.read_settle(tmp_path) == pytest.approx(1.650957e-9)
    (tmp_path / "ring_settle.txt").write_text("ring_settle_s = fast\n")
    with pytest.raises(rf.FigureError):
        rt.read_settle(tmp_path)
    (tmp_path / "ring_settle.txt").write_text("ring_settle_s = -1e-9\n")
    with pytest.raises(rf.FigureError):
        rt.read_settle(tmp_path)
    with pytest.raises(rf.FigureError):
        rt.read_settle(tmp_path / "none")


def test_anchor_file_rows(tmp_path):
    path = rt.write_anchors(tmp_path / "ring_anchors.txt", [
        {"band": 13, "code": 567, "sweep_hz": 500.0e6, "f_hz": 500.5e6, "shunt": True},
        {"band": 14, "code": 438, "sweep_hz": 500.2e6, "f_hz": 500.1e6, "shunt": False}])
    lines = path.read_text().splitlines()
    assert lines[0] == "band,code,sweep_hz,f_hz,offset_ppm,shunt"
    assert lines[1] == "13,567,500000000.000000,500500000.000000,1000.0,1"
    assert lines[2].endswith(",-199.9,0")


# the model bench's table

def test_code_curve_follows_the_slope_from_mid_scale():
    currents = np.linspace(90e-6, 130e-6, 1024)
    table = rt.code_curve([400e6, 500e6], currents, 0.9)
    assert table[:, 512] == pytest.approx([400e6, 500e6])
    assert table[1, 0] == pytest.approx(500e6 * (90e-6 / currents[512]) ** 0.9)
    assert table[0, 1023] / table[0, 512] == pytest.approx(table[1, 1023] / table[1, 512])
    assert np.all(np.diff(table, axis=1) > 0)


def test_code_curve_follows_a_falling_current_too():
    currents = np.linspace(130e-6, 90e-6, 1024)
    table = rt.code_curve([500e6], currents, 1.1)
    assert np.all(np.diff(table, axis=1) < 0)
    assert table[0, 0] == pytest.approx(500e6 * (130e-6 / currents[512]) ** 1.1)


def test_code_curve_refuses_bad_input():
    currents = np.linspace(90e-6, 130e-6, 1024)
    with pytest.raises(rf.FigureError):
        rt.code_curve([500e6], currents, 0.0)
    with pytest.raises(rf.FigureError):
        rt.code_curve([-500e6], currents, 0.9)
    bad = currents.copy()
    bad[3] = 0
    with pytest.raises(rf.FigureError):
        rt.code_curve([500e6], bad, 0.9)


def test_ideal_idac_deck_drops_the_idac_its_code_lines_and_the_bias():
    currents = np.linspace(90e-6, 130e-6, 1024)
    text = rt.deck("header.spice", "cells.spice", 1.2, 10.0, "out.txt", band=[(0.0, 3), (5.0, 4)],
                   loads=False, ideal=currents)
    assert f"iidac vdd_idac iout dc {currents[512]:.9e}" in text
    for gone in ("xidac", "xbias", "xbc0", "vc0", "xctlediode"):
        assert gone not in text
    assert "vprobe iout iin 0" in text and "xbb2" in text
    with pytest.raises(ValueError):
        rt.deck("header.spice", "cells.spice", 1.2, 10.0, "out.txt", ideal=currents)


def test_ideal_idac_follows_the_code_schedule():
    currents = np.linspace(90e-6, 130e-6, 1024)
    line = rt.ideal_source([(0.0, 512), (20.0, 576), (30.0, 500)], currents)
    assert line.startswith("iidac vdd_idac iout pwl 0.0000n ")
    words = line.split()[4:]
    times = [float(word[:-1]) for word in words[0::2]]
    values = [float(word) for word in words[1::2]]
    assert times == [0.0, 20.0, 20.0 + rt.EDGE_NS, 30.0, 30.0 + rt.EDGE_NS]
    assert values == pytest.approx([currents[512], currents[512], currents[576], currents[576], currents[500]])
    bad = currents.copy()
    bad[576] = -1e-6
    with pytest.raises(ValueError):
        rt.ideal_source([(0.0, 512), (20.0, 576)], bad)


# range probes

def phase_waves(time, cycles, vdd=1.2):
    """ph0..ph7 as sine waves that rise through vdd/2 each time the cycle count passes k/8."""
    return {f"ph{k}": vdd / 2 * (1 + np.sin(2 * np.pi * (cycles - k / 8))) for k in range(8)}


def test_probe_segments_rise_a_range_at_a_time_and_follow_the_current():
    currents = 100e-6 * 1.25 ** (np.arange(8) - 4)
    segments = rt.probe_segments(currents, 2.0)
    assert [value for value, *_ in segments] == list(range(8))
    first, begin, end, settled = segments[0]
    assert (begin, settled) == (0.0, rt.PROBE_LEAD_NS)
    assert end - settled == pytest.approx(rt.PROBE_PERIODS * 2.0 * 1.25 ** (4 * rt.SLOPE_GUESS) + rt.EDGE_NS)
    for (_, _, end, _), (_, begin, stop, settled) in zip(segments[:-1], segments[1:]):
        assert begin == end and settled == begin + rt.PROBE_SETTLE_NS
    middle = segments[4]
    assert middle[2] - middle[3] == pytest.approx(rt.PROBE_PERIODS * 2.0 + rt.EDGE_NS)


def test_probe_run_reads_each_range_from_its_settled_window(tmp_path, monkeypatch):
    currents = 100e-6 * 1.25 ** (np.arange(8) - 4)
    truth = {code: 500e6 * 1.21 ** (code - 4) for code in range(8)}
    monkeypatch.setattr(rt, "range_currents", lambda *args: currents)
    monkeypatch.setattr(rt, "start_run", lambda *args, **kwargs: {"f_hz": 500e6, "snapshot": {}, "cpu_s": 1.0})

    def fake_simulate(header, netlist, vdd, folder, name, stop_ns, saves=(), code=None, **settings):
        assert name == "range_probes" and settings["ideal"] is currents
        time = np.arange(0, stop_ns * 1e-9, 2e-12)
        schedule = code
        rate = np.zeros_like(time)
        for (begin, value), (end, _) in zip(schedule, schedule[1:] + [(np.inf, None)]):
            # every range starts 20% slow and settles within 2 ns, long before its window
            inside = (time >= begin * 1e-9) & (time < end * 1e-9)
            rate[inside] = truth[value] * (1 - 0.2 * np.exp(-(time[inside] - begin * 1e-9) / 0.4e-9))
        cycles = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))])
        columns = {"time": time, **phase_waves(time, cycles)}
        columns.update({node: np.zeros_like(time) for node in saves})
        return columns, 2.0

    monkeypatch.setattr(rt, "simulate", fake_simulate)
    result = rt.probe_run("header.spice", "cells.spice", 1.2, tmp_path)
    assert sorted(result["probes"]) == list(range(8))
    for code in range(8):
        assert result["probes"][code] == pytest.approx(truth[code], rel=1e-4)
    assert set(result["snapshots"]) == set(range(8))
    assert result["cpu_s"]["range_probes"] == 2.0


def test_range_currents_deck_steps_the_range_thermometer():
    text = rt.range_currents_deck("header.spice", str(CASES / "ring_cells_idac.spice"), 1.2, 512, "out.txt")
    assert "brange1 range1 0 v=1.2*u(v(index)-1+0.5)" in text
    assert "brange7 range7 0 v=1.2*u(v(index)-7+0.5)" in text
    assert "vcode code 0 512" in text and "dc vindex 0 7 1" in text
    assert " range1 range2 range3 range4 range5 range6 range7 vdd iout iref vdd 0 idac_core" in text


def write_rows(folder, rows):
    def fake_run(run_folder, name, deck, expect=(), **settings):
        (Path(run_folder) / expect[0]).write_text(rows)
    return fake_run


def test_range_currents_must_rise_with_the_range(tmp_path, monkeypatch):
    netlist = str(CASES / "ring_cells_idac.spice")
    rising = "".join(f"{k} {50e-6 * 1.25 ** k:.6e}\n" for k in range(8))
    monkeypatch.setattr(rt.spice_run, "run", write_rows(tmp_path, rising))
    assert rt.range_currents("header.spice", netlist, 1.2, tmp_path)[7] == pytest.approx(50e-6 * 1.25 ** 7)
    swapped = "".join(f"{k} {50e-6 * 1.25 ** (7 - k):.6e}\n" for k in range(8))
    monkeypatch.setattr(rt.spice_run, "run", write_rows(tmp_path, swapped))
    with pytest.raises(rf.FigureError, match="does not rise"):
        rt.range_currents("header.spice", netlist, 1.2, tmp_path)
    monkeypatch.setattr(rt.spice_run, "run", write_rows(tmp_path, "0 1e-5\n1 fast\n"))
    with pytest.raises(rf.FigureError):
        rt.range_currents("header.spice", netlist, 1.2, tmp_path)


# ring_ranges.csv

def test_ranges_file_round_trip(tmp_path):
    probes = {code: 300e6 * 1.21 ** code for code in range(8)}
    path = rt.write_ranges(tmp_path / rt.RANGES_CSV, probes, 3)
    lines = path.read_text().splitlines()
    assert lines[0] == "range,f_hz,kept"
    assert lines[4] == "3,5.314683000e+08,1"
    assert [line[-1] for line in lines[1:]] == ["0", "0", "0", "1", "0", "0", "0", "0"]
    read, kept = rt.read_ranges(path)
    assert kept == 3
    assert read == pytest.approx(probes, rel=1e-9)


def test_ranges_file_known_answer():
    probes, kept = rt.read_ranges(CASES / "ring_ranges_typ.csv")
    assert kept == 4
    assert probes[4] == pytest.approx(514.535e6, rel=1e-5)
    assert probes[0] < probes[4] < probes[7]


@pytest.mark.parametrize("name, message", [
    ("ring_ranges_garbled.csv", "garbled"),
    ("ring_ranges_two_kept.csv", "2 rows are kept"),
    ("ring_ranges_none_kept.csv", "0 rows are kept"),
    ("ring_ranges_missing.csv", "missing"),
    ("ring_ranges_repeated.csv", "repeated"),
    ("ring_ranges_none.csv", "cannot read"),
])
def test_ranges_file_refusals(name, message):
    with pytest.raises(rf.FigureError, match=message):
        rt.read_ranges(CASES / name)


def test_ranges_writer_refuses_a_short_set_or_a_stray_kept(tmp_path):
    with pytest.raises(rf.FigureError):
        rt.write_ranges(tmp_path / rt.RANGES_CSV, {code: 5e8 for code in range(7)}, 3)
    with pytest.raises(rf.FigureError):
        rt.write_ranges(tmp_path / rt.RANGES_CSV, {code: 5e8 for code in range(8)}, 8)


# settling of a code step

def step_edges(f_before, f_after, step, delay, tau, stop=40e-9):
    """Rising edges of ph0..ph7 for a frequency that steps at step, after a dead time delay, as a first
    order response of time constant tau."""
    time = np.arange(0, stop, 1e-12)
    after = np.clip(time - step - delay, 0, None)
    rate = np.where(time < step + delay, f_before, f_after - (f_after - f_before) * np.exp(-after / tau))
    cycles = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))])
    return rf.phase_edges({"time": time, **phase_waves(time, cycles)}, 1.2)


NS = 1e-9
BEFORE = (10 * NS, 14 * NS)
AFTER = (30 * NS, 36 * NS)


def test_step_lag_is_dead_time_plus_time_constant():
    edges = step_edges(500e6, 510e6, 14 * NS, 1.0 * NS, 2.0 * NS)
    result = rt.step_lag(edges, 14 * NS, BEFORE, AFTER)
    assert result["settle_s"] == pytest.approx(3.0 * NS, rel=0.02)
    assert result["f_before"] == pytest.approx(500e6, rel=1e-5)
    assert result["f_after"] == pytest.approx(510e6, rel=1e-4)
    assert result["tau_s"] == pytest.approx(2.0 * NS, rel=0.1)
    assert 0.8 * NS < result["delay_s"] < 1.2 * NS


def test_step_lag_of_a_falling_step_in_its_own_direction():
    edges = step_edges(510e6, 500e6, 14 * NS, 0.0, 4.0 * NS, stop=46e-9)
    result = rt.step_lag(edges, 14 * NS, BEFORE, (36 * NS, 46 * NS), rising=False)
    assert result["settle_s"] == pytest.approx(4.0 * NS, rel=0.02)


def test_step_lag_refuses_a_step_against_its_direction_or_swapped_windows():
    edges = step_edges(510e6, 500e6, 14 * NS, 1.0 * NS, 2.0 * NS)
    with pytest.raises(rf.FigureError, match="against the step"):
        rt.step_lag(edges, 14 * NS, BEFORE, AFTER)
    edges = step_edges(500e6, 510e6, 14 * NS, 1.0 * NS, 2.0 * NS)
    with pytest.raises(rf.FigureError, match="in order"):
        rt.step_lag(edges, 14 * NS, AFTER, BEFORE)
    with pytest.raises(rf.FigureError, match="in order"):
        rt.step_lag(edges, 12 * NS, BEFORE, AFTER)


def test_step_lag_refuses_a_window_that_has_not_settled():
    edges = step_edges(500e6, 510e6, 14 * NS, 1.0 * NS, 8.0 * NS)
    with pytest.raises(rf.FigureError, match="still moves"):
        rt.step_lag(edges, 14 * NS, BEFORE, AFTER)


def test_step_lag_refuses_no_step():
    edges = step_edges(500e6, 500.1e6, 14 * NS, 1.0 * NS, 2.0 * NS)
    with pytest.raises(rf.FigureError, match="less than 0.1%"):
        rt.step_lag(edges, 14 * NS, BEFORE, AFTER)


def test_settle_file_written_for_the_model(tmp_path):
    settle = {"settle_s": 4.2e-9, "tau_s": 2.2e-9, "delay_s": 2.0e-9, "band": 8, "codes": (512, 576), "range": 4,
              "slope": 0.861, "probe_ppm": 790.4}
    rt.write_settle(tmp_path / rt.SETTLE_NAME, settle)
    assert rt.read_settle(tmp_path) == pytest.approx(4.2e-9)
    lines = (tmp_path / rt.SETTLE_NAME).read_text().splitlines()
    assert lines[0] == "ring_settle_s = 4.200000e-09"
    for line in ("range = 4", "code_to = 576", "probe_ppm = 790", "slope = 0.8610"):
        assert line in lines
    (tmp_path / rt.SETTLE_NAME).write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(rf.FigureError, match="no ring_settle_s"):
        rt.read_settle(tmp_path)
    (tmp_path / rt.SETTLE_NAME).write_text("\n".join(lines + [lines[0]]) + "\n")
    with pytest.raises(rf.FigureError, match="garbled"):
        rt.read_settle(tmp_path)
    (tmp_path / rt.SETTLE_NAME).write_text("\n".join(lines + ["band 8"]) + "\n")
    with pytest.raises(rf.FigureError, match="garbled"):
        rt.read_settle(tmp_path)


# anchors near the lock

def fake_anchors(table, offset, monkeypatch, shunted=None):
    """anchor() replaced by the table raised by offset without the loads and by 200 ppm more with them;
    returns the list of runs it was asked for."""
    runs = []

    def fake(header, netlist, vdd, folder, band, code, loads=True, ideal=None, range_code=4, initial=None):
        runs.append((band, code, loads, range_code, initial))
        shunt = (band, code, loads) == shunted
        return table[band, code] * (1 + offset) * (1.0002 if loads else 1.0), 1.0, {"state": (band, code)}, shunt

    monkeypatch.setattr(rt, "anchor", fake)
    return runs


def test_a_bare_anchor_moved_by_a_few_codes_is_taken_along_the_table(monkeypatch):
    table = power_table([480e6, 495e6, 510e6, 525e6])
    runs = fake_anchors(table, 5e-4, monkeypatch)
    anchors = rt.anchor_runs("h", "n", 1.2, ".", table, 500e6, {}, ideal=np.ones(1024), range_code=6)
    assert [run[2] for run in runs] == [False, False, True]
    loaded = runs[-1]
    first = next(run for run in runs if run[0] == loaded[0] and not run[2])
    assert loaded[3] == 6 and 0 < abs(loaded[1] - first[1]) <= rt.NEAR_CODES
    assert loaded[4] == {"state": first[:2]}
    for entry in anchors:
        assert entry["f_hz"] / table[entry["band"], entry["code"]] == pytest.approx(1.0005 * 1.0002, rel=1e-9)
        assert entry["load_ppm"] == pytest.approx(200, abs=0.01)


def test_the_loaded_anchor_is_the_band_nearest_the_target_in_both_orders(monkeypatch):
    # 500 MHz lies 1.0% above band 1 and 2.0% below band 2, then 2.0% above and 0.6% below
    for mids, nearest in (([480e6, 495e6, 510e6, 525e6], 1), ([480e6, 490e6, 503e6, 525e6], 2)):
        table = power_table(mids)
        runs = fake_anchors(table, 5e-4, monkeypatch)
        rt.anchor_runs("h", "n", 1.2, ".", table, 500e6, {}, ideal=np.ones(1024))
        assert sorted(run[0] for run in runs if not run[2]) == [1, 2]
        assert [run[0] for run in runs if run[2]] == [nearest]


def test_a_bare_anchor_moved_further_is_run_again(monkeypatch):
    table = power_table([480e6, 495e6, 510e6, 525e6])
    runs = fake_anchors(table, 3e-3, monkeypatch)
    rt.anchor_runs("h", "n", 1.2, ".", table, 500e6, {}, ideal=np.ones(1024), range_code=2)
    assert [run[2] for run in runs] == [False, False, False, True]
    assert runs[2][:2] == runs[3][:2] and runs[3][3] == 2 and runs[3][4] == {"state": runs[2][:2]}


def test_ranges_file_reads_as_the_model_bench_reads_it(tmp_path):
    import model_inputs
    probes = {code: 300e6 * 1.21 ** code for code in range(8)}
    checked = model_inputs.check_ring_ranges(rt.write_ranges(tmp_path / rt.RANGES_CSV, probes, 5))
    assert checked["kept"] == 5
    assert checked["f_hz"] == pytest.approx([probes[code] for code in range(8)], rel=1e-9)



# the loaded anchor's start

def ring_columns(stop_ns, f_hz=500e6, step=2e-12):
    """A ring at f_hz with every saved node at zero."""
    time = np.arange(0, stop_ns * 1e-9, step)
    columns = {"time": time, **phase_waves(time, f_hz * time)}
    columns.update({node: np.zeros_like(time) for node in rt.SNAPSHOT_NODES})
    return columns


def failing_runs(monkeypatch, fails, message="Error: The operating point could not be simulated successfully."):
    """simulate() that fails with message on its first `fails` calls; returns the shunt setting of each call."""
    calls = []

    def fake(header, netlist, vdd, folder, name, stop_ns, saves=(), shunt=False, **settings):
        calls.append(shunt)
        if len(calls) <= fails:
            raise rt.spice_run.SpiceError(f"{name}: ngspice: {message}")
        return ring_columns(stop_ns), 3.0

    monkeypatch.setattr(rt, "simulate", fake)
    return calls


def test_an_anchor_without_an_operating_point_is_run_again_with_the_shunt(monkeypatch):
    calls = failing_runs(monkeypatch, 1)
    f_hz, cpu, state, shunt = rt.anchor("h", "n", 1.2, ".", 8, 512)
    assert calls == [False, True] and shunt is True and cpu == 3.0
    assert f_hz == pytest.approx(500e6, rel=1e-6) and set(state) == set(rt.SNAPSHOT_NODES)
    calls = failing_runs(monkeypatch, 0)
    assert rt.anchor("h", "n", 1.2, ".", 8, 512)[3] is False and calls == [False]


def test_an_anchor_stops_at_another_error_or_a_second_failure(monkeypatch):
    calls = failing_runs(monkeypatch, 1, message="Error: timestep too small")
    with pytest.raises(rt.spice_run.SpiceError, match="timestep too small"):
        rt.anchor("h", "n", 1.2, ".", 8, 512)
    assert calls == [False]
    calls = failing_runs(monkeypatch, 2)
    with pytest.raises(rt.spice_run.SpiceError, match="operating point"):
        rt.anchor("h", "n", 1.2, ".", 8, 512)
    assert calls == [False, True]


def test_the_shunt_goes_into_the_deck_options_alone():
    plain = rt.deck("h.spice", "n.spice", 1.2, 12.0, "a.txt").splitlines()
    shunted = rt.deck("h.spice", "n.spice", 1.2, 12.0, "a.txt", shunt=True).splitlines()
    assert rt.OPTIONS in plain and f"{rt.OPTIONS} rshunt=1e+13" in shunted
    assert [line for line in plain if line != rt.OPTIONS] == [line for line in shunted if "rshunt" not in line]


def test_a_shunted_run_marks_every_anchor_in_both_orders(monkeypatch):
    table = power_table([480e6, 495e6, 510e6, 525e6])
    for shunted in (None, (1, 0, False)):
        fake_anchors(table, 5e-4, monkeypatch, shunted=shunted)
        assert [entry["shunt"] for entry in rt.anchor_runs("h", "n", 1.2, ".", table, 500e6, {},
                                                            ideal=np.ones(1024))] == [False, False]
    points = rt.anchor_points(table, 500e6)
    for band, code in points:
        for loads in (False, True):
            runs = fake_anchors(table, 5e-4, monkeypatch, shunted=(band, code, loads))
            anchors = rt.anchor_runs("h", "n", 1.2, ".", table, 500e6, {}, ideal=np.ones(1024))
            ran = any(run[:3] == (band, code, loads) for run in runs)
            assert [entry["shunt"] for entry in anchors] == [ran, ran]
