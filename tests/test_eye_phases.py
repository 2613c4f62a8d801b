import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import eye_phases_table as table  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIMITS = table.eye_limits(table.read_config(ROOT / "signoff" / "gauro.toml"))
ROWS = ("ctle_eye_width", "ctle_eye_height")
ZERO = {"aggressor1_phase_ui": 0.0, "aggressor2_phase_ui": 0.0, "prbs_order": 7}


def capture(path, first, second, width, height, order=7, first_bit=0, cpu=110.0):
    """A capture as mk/eye.mk writes it, rows judged against 0.4 UI and 90 mV."""
    width_status = "met" if width >= 0.4 else "missed"
    height_status = "met" if height >= 90 else "missed"
    path.write_text(
        "tree = 1234abc\n"
        f"eye slow aggressor1_phase={first} aggressor2_phase={second}: ctle_output_cm_v=0.8014, "
        f"width_ui={width}, height_mv={height}, eye_bits=128, aggressor1_phase_ui={first}, "
        f"aggressor2_phase_ui={second}, prbs_order={order}, first_bit={first_bit}, cpu_s={cpu - 2}\n"
        f"row ctle_eye_width, {width_status} on the schematic: {width} UI (at least 0.4) at slow\n"
        f"row ctle_eye_height, {height_status} on the schematic: {height} mV (at least 90) at slow\n"
        f"cpu_s = {cpu} + 0.5\n"
        f"exit = {0 if width >= 0.4 and height >= 90 else 1}\n"
        "load = 3.10 4.25 4.40 on 8 cores\n")


def sweep(folder, values, phases=("0", "0.5")):
    """Captures of a 2 x 2 sweep, values as (width, height) in the order of the grid."""
    names = [f"{first}_{second}" for first in phases for second in phases]
    for name, (width, height) in zip(names, values):
        capture(folder / f"{name}.txt", *name.split("_"), width, height)


def page(tmp_path, need="sweep", bench="0.5,0", phases="0 0.5", first_bits="0 930"):
    out = tmp_path / "eye_phases.md"
    code = table.main(["--phases", phases, "--first-bits", first_bits, "--bits", "940", "--sweep", str(tmp_path),
                       "--prbs15", str(tmp_path / "prbs15"), "--out", str(out), "--need", need,
                       "--bench-phases", bench])
    return code, out.read_text()


def test_capture_of_a_real_run():
    run = table.read_capture(CASES / "eye_phases_holds.txt", "0_0", ZERO, ROWS)
    assert run.failures == [] and run.missed == []
    assert run.width == 0.8125 and run.height == 607.8
    assert run.cpu_s == pytest.approx(112.241)
    assert run.tree == "295be52 with uncommitted changes"
    assert table.margin(run, LIMITS) == pytest.approx(0.8125 / 0.40)


@pytest.mark.parametrize("case, message", [
    ("eye_phases_cut.txt", "ends before signoff did"),
    ("eye_phases_garbled.txt", "unread figure 'height_mv=6O7.8'"),
    ("eye_phases_other_phase.txt", "aggressor2_phase_ui = 0.6006, asked 0"),
])
def test_cut_garbled_or_misdirected_capture_fails(case, message):
    run = table.read_capture(CASES / case, "0_0", ZERO, ROWS)
    assert any(message in failure for failure in run.failures)


def test_missing_capture_fails(tmp_path):
    run = table.read_capture(tmp_path / "absent.txt", "0_0", ZERO, ROWS)
    assert run.failures == ["not run: no capture"]


def test_worst_is_the_smallest_margin_in_either_order(tmp_path):
    # the narrow eye keeps 1.25 of its width limit, the low one only 1.11 of its height limit
    narrow, low = (0.50, 600.0), (0.80, 100.0)
    for first, second in ((narrow, low), (low, narrow)):
        sweep(tmp_path, [(0.83, 610.0), first, second, (0.82, 605.0)])
        code, text = page(tmp_path, bench="0.5,0" if second == low else "0,0.5")
        assert code == 0
        worst_name = "0.5_0" if second == low else "0_0.5"
        assert f"The worst pair is aggressor 1 at {worst_name.split('_')[0]} UI and aggressor 2 at " \
               f"{worst_name.split('_')[1]} UI, with 0.8 UI and 100.0 mV" in text
        assert "The narrowest eye is 0.5 UI" in text and "the lowest 100.0 mV" in text
        assert "which is the worst pair of this sweep" in text


def test_ties_go_to_the_narrower_then_the_lower_eye():
    runs = []
    for name, width, height in (("a", 0.80, 400.0), ("b", 0.80, 300.0), ("c", 0.82, 200.0)):
        run = table.Run(name, figures={"width_ui": str(width), "height_mv": str(height)})
        runs.append(run)
    assert table.worst(runs, LIMITS).name == "b"
    assert table.worst(runs[::-1], LIMITS).name == "b"


def test_bench_default_that_is_not_the_worst_fails(tmp_path, capsys):
    sweep(tmp_path, [(0.83, 610.0), (0.80, 100.0), (0.82, 600.0), (0.82, 605.0)])
    code, text = page(tmp_path, bench="0,0")
    assert code == 1
    assert "not the worst pair of this sweep" in text
    assert "is not the worst pair" in capsys.readouterr().err


def test_sweep_with_a_missing_or_failed_run_names_no_worst(tmp_path):
    sweep(tmp_path, [(0.83, 610.0), (0.80, 100.0), (0.82, 600.0), (0.82, 605.0)])
    (tmp_path / "0.5_0.5.txt").unlink()
    code, text = page(tmp_path)
    assert code == 1
    assert "| 0.5 | 0.5 |   |   | fails: not run: no capture | no figure |" in text
    assert "No worst phase is named, because 1 of 4 runs failed (0.5_0.5)" in text
    (tmp_path / "0.5_0.5.txt").write_text((CASES / "eye_phases_garbled.txt").read_text())
    code, text = page(tmp_path)
    assert code == 1 and "No worst phase is named" in text


def test_missed_row_is_shown_and_can_be_the_worst(tmp_path):
    sweep(tmp_path, [(0.83, 610.0), (0.38, 500.0), (0.82, 600.0), (0.82, 605.0)])
    code, text = page(tmp_path, bench="0,0.5")
    assert code == 0
    assert "| 0 | 0.5 | 0.38 | 500.0 | misses ctle_eye_width | 110 |" in text


def test_prbs15_runs(tmp_path):
    sweep(tmp_path, [(0.83, 610.0), (0.80, 100.0), (0.82, 600.0), (0.82, 605.0)])
    folder = tmp_path / "prbs15"
    folder.mkdir()
    capture(folder / "0.txt", "0.5", "0", 0.79, 590.0, order=15, first_bit=0)
    capture(folder / "930.txt", "0.5", "0", 0.81, 570.0, order=15, first_bit=930)
    code, text = page(tmp_path, need="prbs15")
    assert code == 0
    assert "the PRBS15 eye is 0.79 UI wide (run from bit 0) and 570.0 mV high (run from bit 930)" in text
    capture(folder / "930.txt", "0.5", "0", 0.81, 570.0, order=7, first_bit=930)
    code, text = page(tmp_path, need="prbs15")
    assert code == 1 and "prbs_order = 7, asked 15" in text
    (folder / "930.txt").unlink()
    code, text = page(tmp_path, need="prbs15")
    assert code == 1 and "No PRBS15 eye is given" in text


def test_trees_are_named_in_the_order_of_the_runs():
    runs = [table.Run("a", tree="9c1f576 with uncommitted changes"), table.Run("b", tree="9a10674"),
            table.Run("c", tree="9c1f576 with uncommitted changes"), table.Run("d")]
    assert table.trees(runs) == "the working tree of commit 9c1f576 with uncommitted changes, then of commit 9a10674"
    assert table.trees([table.Run("e")]) == "a tree that the captures do not name"


def test_load_is_read_where_the_capture_gives_it(tmp_path):
    capture(tmp_path / "run.txt", "0", "0", 0.8, 600.0)
    run = table.read_capture(tmp_path / "run.txt", "0_0", ZERO, ROWS)
    assert run.load == (3.10, 4.25, 4.40, 8)
    older = table.read_capture(CASES / "eye_phases_holds.txt", "0_0", ZERO, ROWS)
    assert older.load is None
    assert table.loads([run, older]) == "The 5-minute load average at the end of the runs was 4.2 on 8 cores (1 of 2 captures give it)."
    assert table.loads([older]) == "The captures give no load average of the machine."
