import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import cpu_times  # noqa: E402


@pytest.fixture(autouse=True)
def quiet_machine(monkeypatch):
    monkeypatch.setattr(cpu_times.os, "cpu_count", lambda: 8)
    monkeypatch.setattr(cpu_times.os, "getloadavg", lambda: (1.5, 2.25, 3.0))


def config(tmp_path, name="gauro", text='include = "signoff/gauro.limits.toml"\n'):
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


def write_point(out, bench, point, name, text):
    folder = out / "spec" / bench / point
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def write_report(out, seconds=321.0):
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": seconds}, "lock": {"seconds": 0.0}}}))


def test_sums_each_bench_at_each_corner(tmp_path, capsys):
    out = tmp_path / "runs" / "gauro"
    write_point(out, "slicer", "typ_sample_1", "command.log", "offset_trimmed_mv = 1.2\ncpu_s = 30.5\n")
    write_point(out, "slicer", "typ_sample_2", "command.log", "cpu_s = 12\ncpu_s = 40.0\n")
    write_point(out, "slicer", "slow_sample_1", "command.log", "cpu_s = 50\n")
    write_point(out, "slicer", "slow_sample_2", "command.log", "cpu_s = 20\n")
    write_point(out, "channel", "typ", "run.log", "Total analysis time (seconds) = 2.5\n")
    write_point(out, "channel", "typ", "post.log", "loss_1ghz_db = 6.1\ncpu_s = 3.25\n")
    write_report(out)
    assert cpu_times.main([str(config(tmp_path)), "--runs", str(tmp_path / "runs")]) == 0
    captured = capsys.readouterr()
    rows = {tuple(line.split()[:2]): line.split()[2:] for line in captured.out.splitlines()}
    assert rows[("slicer", "typ")] == ["2", "70.5", "40.0"]
    assert rows[("slicer", "slow")] == ["2", "70.0", "50.0"]
    assert rows[("channel", "typ")] == ["1", "3.2", "3.2"]
    assert "143.8" in captured.out and "check spec: 321 s wall" in captured.out
    assert "check lock" not in captured.out and captured.err == ""


def test_corners_with_underscores_stay_apart(tmp_path):
    write_point(tmp_path, "ring", "fast", "command.log", "cpu_s = 10\n")
    write_point(tmp_path, "ring", "fast_hot", "command.log", "cpu_s = 30\n")
    write_point(tmp_path, "idac", "slow_cold_sample_2", "command.log", "cpu_s = 7\n")
    write_point(tmp_path, "idac", "slow_cold_sample_1", "command.log", "cpu_s = 5\n")
    write_report(tmp_path)
    lines, missing = cpu_times.table(tmp_path)
    rows = {tuple(line.split()[:2]): line.split()[2:] for line in lines[3:]}
    assert missing == []
    assert rows[("ring", "fast")] == ["1", "10.0", "10.0"]
    assert rows[("ring", "fast_hot")] == ["1", "30.0", "30.0"]
    assert rows[("idac", "slow_cold")] == ["2", "12.0", "7.0"]


def test_table_states_the_cores_and_the_load(tmp_path):
    write_point(tmp_path, "ring", "typ", "command.log", "cpu_s = 10\n")
    write_report(tmp_path)
    lines, missing = cpu_times.table(tmp_path)
    assert missing == []
    assert lines[1] == "machine: 8 cores, load average 1.50, 2.25 and 3.00 over the last 1, 5 and 15 minutes"


def test_deck_without_post_figure_takes_ngspice_analysis_time(tmp_path):
    write_point(tmp_path, "channel", "typ", "run.log", "Total analysis time (seconds) = 2.5\n")
    assert cpu_times.point_cpu(tmp_path / "spec" / "channel" / "typ") == (2.5, "run.log")


def test_run_without_figure_is_named_and_fails(tmp_path, capsys):
    out = tmp_path / "runs" / "ring"
    write_point(out, "ring", "typ", "command.log", "coverage_pct = 100\n")
    write_point(out, "ring", "slow", "command.log", "cpu_s = 80\n")
    write_report(out)
    assert cpu_times.main([str(config(tmp_path, "ring")), "--runs", str(tmp_path / "runs")]) == 1
    captured = capsys.readouterr()
    assert "no CPU figure: ring/typ" in captured.out
    assert "1 of its runs printed no CPU figure" in captured.err


def test_reads_only_the_folders_of_the_configurations(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_point(runs / "ring", "ring", "typ", "command.log", "cpu_s = 10\n")
    write_report(runs / "ring")
    # extraction and crossed runs leave folders without bench runs beside the configurations' own
    (runs / "ring_extract" / "netlists").mkdir(parents=True)
    (runs / "lane" / "spec").mkdir(parents=True)
    assert cpu_times.main([str(config(tmp_path, "ring")), "--runs", str(runs)]) == 0
    captured = capsys.readouterr()
    assert "ring_extract" not in captured.out + captured.err and "lane" not in captured.out + captured.err


def test_run_folder_follows_the_configuration_name(tmp_path):
    assert cpu_times.run_folder(config(tmp_path, "ring"), "runs") == Path("runs/ring")
    named = config(tmp_path, "slice", 'name = "gauro"\ninclude = "signoff/gauro.limits.toml"\n')
    assert cpu_times.run_folder(named, "runs") == Path("runs/gauro")
    with pytest.raises(cpu_times.CpuError, match="one run folder"):
        cpu_times.run_folder(config(tmp_path, "uart", 'name = "uart-$variant"\n'), "runs")
    with pytest.raises(cpu_times.CpuError, match="unreadable"):
        cpu_times.run_folder(config(tmp_path, "garbled", "name = \n"), "runs")
    with pytest.raises(cpu_times.CpuError, match="unreadable"):
        cpu_times.run_folder(tmp_path / "missing.toml", "runs")


def test_missing_or_unfinished_run_fails(tmp_path, capsys):
    runs = tmp_path / "runs"
    assert cpu_times.main([str(config(tmp_path)), "--runs", str(runs)]) == 1
    assert "no such folder" in capsys.readouterr().err
    (runs / "gauro" / "spec").mkdir(parents=True)
    with pytest.raises(cpu_times.CpuError, match="no bench run"):
        cpu_times.collect(runs / "gauro")
    write_point(runs / "gauro", "ring", "typ", "command.log", "cpu_s = 10\n")
    assert cpu_times.main([str(config(tmp_path)), "--runs", str(runs)]) == 1
    assert "did not finish" in capsys.readouterr().err
    (runs / "gauro" / "report.json").write_text("{garbled")
    with pytest.raises(cpu_times.CpuError, match="unreadable"):
        cpu_times.table(runs / "gauro")
