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
        {"band": 13, "code": 567, "sweep_hz": 500.0e6, "f_hz": 500.5e6},
        {"band": 14, "code": 438, "sweep_hz": 500.2e6, "f_hz": 500.1e6}])
    lines = path.read_text().splitlines()
    assert lines[0] == "band,code,sweep_hz,f_hz,offset_ppm"
    assert lines[1] == "13,567,500000000.000000,500500000.000000,1000.0"
    assert lines[2].endswith(",-199.9")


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
