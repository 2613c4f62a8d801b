import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import cpu_times  # noqa: E402


def write_point(out, bench, point, name, text):
    folder = out / "spec" / bench / point
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_sums_each_bench_at_each_corner(tmp_path, capsys):
    write_point(tmp_path, "slicer", "typ_sample_1", "command.log", "offset_trimmed_mv = 1.2\ncpu_s = 30.5\n")
    write_point(tmp_path, "slicer", "typ_sample_2", "command.log", "cpu_s = 12\ncpu_s = 40.0\n")
    write_point(tmp_path, "slicer", "slow_sample_1", "command.log", "cpu_s = 50\n")
    write_point(tmp_path, "channel", "typ", "run.log", "Total analysis time (seconds) = 2.5\n")
    write_point(tmp_path, "channel", "typ", "post.log", "loss_1ghz_db = 6.1\ncpu_s = 3.25\n")
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 321.0}}}))
    assert cpu_times.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    rows = {tuple(line.split()[:2]): line.split()[2:] for line in out.splitlines()}
    assert rows[("slicer", "typ")] == ["2", "70.5", "40.0"]
    assert rows[("slicer", "slow")] == ["1", "50.0", "50.0"]
    assert rows[("channel", "typ")] == ["1", "3.2", "3.2"]
    assert "123.8" in out and "check spec: 321 s wall" in out


def test_deck_without_post_figure_takes_ngspice_analysis_time(tmp_path):
    write_point(tmp_path, "channel", "typ", "run.log", "Total analysis time (seconds) = 2.5\n")
    assert cpu_times.point_cpu(tmp_path / "spec" / "channel" / "typ") == (2.5, "run.log")


def test_run_without_figure_is_named_and_fails(tmp_path, capsys):
    write_point(tmp_path, "ring", "typ", "command.log", "coverage_pct = 100\n")
    assert cpu_times.main([str(tmp_path)]) == 1
    assert "no CPU figure: ring/typ" in capsys.readouterr().out


def test_missing_out_folder_fails(tmp_path, capsys):
    assert cpu_times.main([str(tmp_path / "none")]) == 1
    assert "no such folder" in capsys.readouterr().err
    (tmp_path / "spec").mkdir()
    with pytest.raises(cpu_times.CpuError, match="no bench run"):
        cpu_times.collect(tmp_path)
