import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossed_table as table  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = table.read_config(CASES / "crossed_small.toml")


def read(case, bench, crossing="slow_cold"):
    return table.read_capture(CASES / case, crossing, "crossed_small", bench, table.rows_of(CONFIG, bench))


def test_run_that_holds():
    run = read("crossed_eye_holds.txt", "eye")
    assert run.verdict == "holds" and run.failures == []
    assert run.figures["width_ui"] == "0.8281" and run.figures["height_mv"] == "644.8"
    assert run.rows == [("ctle_eye_width", "met on the schematic", "0.8281 UI (at least 0.4) at slow_cold", True)]
    assert run.cpu_s == pytest.approx(119.366) and run.exit == 0


def test_missed_row_misses():
    run = read("crossed_eye_missed.txt", "eye", "fast_hot")
    assert run.verdict == "misses" and run.failures == []
    assert run.rows[0][1] == "missed on the schematic"


@pytest.mark.parametrize("case", ["crossed_demux_failed.txt", "crossed_demux_no_figure.txt", "crossed_demux_none.txt"])
def test_failed_or_empty_runs_fail(case):
    run = read(case, "demux")
    assert run.verdict == "fails" and run.failures


def test_cut_capture_fails():
    run = read("crossed_eye_cut.txt", "eye", "fast_hot")
    assert run.verdict == "fails"
    assert "ends before signoff did" in run.failures[0]


def test_missing_capture_fails(tmp_path):
    run = table.read_capture(tmp_path / "absent.txt", "slow_cold", "crossed_small", "eye", table.rows_of(CONFIG, "eye"))
    assert run.verdict == "fails" and "not run" in run.failures[0]


@pytest.mark.parametrize("case, verdict", [("crossed_slicer_high.txt", "misses"), ("crossed_slicer_low.txt", "holds")])
def test_nominal_figure_against_a_lone_max(case, verdict):
    run = read(case, "slicer")
    assert run.verdict == verdict
    assert run.rows[0][1] == ("missed" if verdict == "misses" else "met") + " at nominal"


@pytest.mark.parametrize("width, verdict", [("0.39", "misses"), ("0.41", "holds")])
def test_nominal_figure_against_a_lone_min(tmp_path, width, verdict):
    capture = tmp_path / "eye.txt"
    capture.write_text(f"eye slow_cold: width_ui={width}, cpu_s=10\ncpu_s = 10 + 0\nexit = 0\n")
    run = table.read_capture(capture, "slow_cold", "crossed_small", "eye", table.rows_of(CONFIG, "eye"))
    assert run.verdict == verdict


def test_exit_code_alone_fails(tmp_path):
    capture = tmp_path / "eye.txt"
    capture.write_text("eye slow_cold: width_ui=0.8, cpu_s=10\ncpu_s = 10 + 0\nexit = 1\n")
    run = table.read_capture(capture, "slow_cold", "crossed_small", "eye", table.rows_of(CONFIG, "eye"))
    assert run.verdict == "fails" and "exited with 1" in run.failures[0]


def test_unread_figure_fails():
    figures, failures, hidden = table.parse_figures("width_ui=0.8, height_mv=12 mV")
    assert figures == {"width_ui": "0.8"} and failures and hidden == 0


def test_hidden_figures_come_from_the_command_log(tmp_path):
    capture = tmp_path / "fast_hot" / "crossed_small.ring.txt"
    logs = tmp_path / "fast_hot" / "crossed_small.ring" / "spec" / "ring" / "fast_hot"
    logs.mkdir(parents=True)
    shutil.copy(CASES / "crossed_ring_hidden.txt", capture)
    shutil.copy(CASES / "crossed_ring_command.log", logs / "command.log")
    run = table.read_capture(capture, "fast_hot", "crossed_small", "ring", table.rows_of(CONFIG, "ring"))
    assert run.figures["f_max_mhz"] == "650.5" and run.figures["range_kept"] == "4"
    assert run.figures["coverage_pct"] == "100"
    assert run.verdict == "holds"


def test_hidden_figures_without_a_log_fail(tmp_path):
    capture = tmp_path / "crossed_small.ring.txt"
    shutil.copy(CASES / "crossed_ring_hidden.txt", capture)
    run = table.read_capture(capture, "fast_hot", "crossed_small", "ring", table.rows_of(CONFIG, "ring"))
    assert run.verdict == "fails"


def test_stretch_row_gates_nothing():
    rows = table.rows_of(CONFIG, "ring")
    assert [(row.name, row.stretch) for row in rows] == [("ring_600", True)]


def test_table_names_command_commit_and_every_failure(tmp_path):
    build = tmp_path / "build"
    for crossing, case in (("slow_cold", "crossed_demux_failed.txt"), ("fast_hot", "crossed_demux_none.txt")):
        (build / crossing).mkdir(parents=True)
        shutil.copy(CASES / case, build / crossing / "crossed_small.demux.txt")
    shutil.copy(CASES / "crossed_slicer_low.txt", build / "slow_cold" / "crossed_small.slicer.txt")
    out = tmp_path / "crossed.md"
    table.main([str(build), "--crossings", "slow_cold fast_hot", "--benches", "crossed_small.demux crossed_small.slicer",
                "--command", "make crossed CROSSED=x", "--out", str(out), "--configs", str(CASES),
                "--commit", "commit 1234567", "--when", "2026-12-20 23:00 UTC"])
    text = out.read_text()
    assert "`make crossed CROSSED=x` on commit 1234567, 2026-12-20 23:00 UTC" in text
    assert "| slow_cold | fails |" in text and "| fast_hot | fails |" in text
    assert "| slow_cold | holds |" in text
    # the slicer never ran at fast_hot, and that is a failure too
    assert "slicer (crossed_small) at fast_hot: fails, not run: no capture" in text
    # 98.9 + 96.4 + 29.354 CPU s
    assert "4 runs, 1 hold, 3 fail or miss, 225 CPU s in all" in text
    assert "| ss | wcs | 1.14 V | -40 °C |" in text


def test_unknown_crossing_or_garbled_config_fails(tmp_path):
    with pytest.raises(table.TableError):
        table.corner_table(CONFIG, ["nowhere"])
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(table.TableError):
        table.read_config(garbled)
    with pytest.raises(table.TableError):
        table.main([str(tmp_path), "--crossings", "slow_cold", "--benches", "eye", "--command", "make crossed",
                    "--out", str(tmp_path / "out.md"), "--configs", str(CASES), "--commit", "commit 1"])


def test_project_configurations_include_the_signoff_ones():
    for name in ("gauro", "ring"):
        config = table.read_config(ROOT / "crossed" / f"{name}.toml")
        corners = {corner["name"]: corner for corner in config["corner"]}
        assert {"slow_cold", "fast_hot", "fast_hot_low", "slow_cold_bcs", "fast_cold_wcs"} <= set(corners)
        assert (corners["fast_hot_low"]["process"], corners["fast_hot_low"]["vdd"], corners["fast_hot_low"]["res"]) \
            == ("ff", 1.14, "bcs")
        assert config["spec"], f"crossed/{name}.toml brings no row"


def mismatch_run(tmp_path, logs):
    capture = tmp_path / "crossed_small.idac.txt"
    shutil.copy(CASES / "crossed_idac_mismatch.txt", capture)
    for number, log in enumerate(logs, 1):
        folder = tmp_path / "crossed_small.idac" / "spec" / "idac" / f"fast_hot_sample_{number}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / log, folder / "command.log")
    config = {"spec": [{"name": "idac_dnl_min", "figure": "idac.dnl_min", "min": -0.5, "samples": 2}], "corner": []}
    return table.read_capture(capture, "fast_hot", "crossed_small", "idac", table.rows_of(config, "idac"))


def test_figure_of_some_samples_comes_from_their_logs(tmp_path):
    run = mismatch_run(tmp_path, ["crossed_idac_sample_1.log", "crossed_idac_sample_2.log"])
    assert run.figures["glitch_447_448_lsb"] == "144 (1 of 2 runs)"
    assert run.verdict == "holds"


def test_figure_of_no_sample_fails(tmp_path):
    run = mismatch_run(tmp_path, ["crossed_idac_sample_2.log", "crossed_idac_sample_2.log"])
    assert run.verdict == "fails" and "glitch_447_448_lsb printed no number" in run.failures
