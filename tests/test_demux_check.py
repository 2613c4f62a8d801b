import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import demux_logic_check as check  # noqa: E402


def test_prbs7_recurrence_and_period():
    bits = check.prbs7(300)
    assert bits[:14] == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))


def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert check.crossings(time, values, 0.3, +1) == pytest.approx([0.25])
    assert check.crossings(time, values, 0.3, -1) == pytest.approx([2.75])
    assert check.crossings(time, values, 0.9, +1) == pytest.approx([0.75])


def test_crossings_reject_bad_arrays():
    with pytest.raises(check.CheckError):
        check.crossings([0.0, 1.0], [0.0], 0.5, +1)


@pytest.mark.parametrize("settle, start", [([1.0, 3.2], [1.3, 4.1]), ([3.2, 1.0], [4.1, 1.3])])
def test_window_margins_take_the_worst_in_either_order(settle, start):
    samples = np.array([2.0, 4.0])
    setup, hold = check.window_margins(samples, samples, settle, start)
    assert setup == pytest.approx(0.8)
    assert hold == pytest.approx(0.1)


def test_window_margins_need_transitions():
    with pytest.raises(check.CheckError):
        check.window_margins([2.0], [2.0], [], [])


def test_slicer_outputs_late_and_early_edges():
    ui = 500e-12
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 1]
    late = check.slicer_outputs(bits, ui, late=True)
    early = check.slicer_outputs(bits, ui, late=False)
    # e0 of cycle 0 sits between bits 0 and 1, so only the late clock moves it in cycle 0
    ring = 4 * ui
    assert late["e0"][0][0] < check.FIRST_EDGE + ring and late["e0"][1][1] == 1
    assert early["e0"][0][0] > check.FIRST_EDGE + ring
    # d1 is bit 1, switching a slicer delay after ph2 of cycle 0
    start, level = late["d1"][0]
    assert level == 0 and late["d1"][1][1] == 1
    middle = start + check.SLICER_EDGE / 2
    assert check.FIRST_EDGE + ui + 99e-12 < middle < check.FIRST_EDGE + ui + 251e-12


def test_word_offsets_pick_the_sampled_copy():
    ui = 500e-12
    bits = check.prbs7(400)
    word = sum(bits[140 + i] << i for i in range(16))
    late_enough = check.FIRST_EDGE + (140 + 15) * ui + 1e-9
    assert check.word_offsets([word], bits, [late_enough], ui) == [140]
    assert check.word_offsets([word], bits, [late_enough + 127 * ui], ui) == [140 + 127]
    assert check.word_offsets([word ^ 1], bits[:100], [1e-6], ui) == [None]


def test_read_waves_missing_and_garbled(tmp_path):
    with pytest.raises(check.CheckError, match="no waveforms"):
        check.read_waves(tmp_path / "waves.txt", ["a"])
    path = tmp_path / "waves.txt"
    path.write_text("time v(a) i(vdemux)\n0 1 2\n1 2\n")
    with pytest.raises(check.CheckError):
        check.read_waves(path, ["a"])
    path.write_text("time v(a) i(vdemux)\n0 1 2\n1 2 3\n")
    with pytest.raises(check.CheckError, match="columns"):
        check.read_waves(path, ["a", "b"])
