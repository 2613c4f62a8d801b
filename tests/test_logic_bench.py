import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import logic_bench  # noqa: E402

MODEL_LOG = (CASES / "logic_bench_model.log").read_text()
RESET_CLEAN = (CASES / "logic_reset_clean.log").read_text()
RESET_UNKNOWN = (CASES / "logic_reset_unknown.log").read_text()


def figures(lines):
    found = {}
    for line in lines:
        if not line.startswith("#"):
            name, value = line.split(" = ")
            assert name not in found
            found[name] = value
    return found


def test_model_log_counts_cases_and_failures():
    model = logic_bench.parse_model_log(MODEL_LOG)
    assert (model["cases"], model["failures"], model["cpu_s"]) == (3, 1, 2.5)
    assert [name for name, passed, _ in model["verdicts"] if not passed] == ["drift_to_rail"]


@pytest.mark.parametrize("name", ["cases", "failures", "cpu_s"])
def test_missing_result_line_fails(name):
    text = "\n".join(line for line in MODEL_LOG.splitlines() if not line.startswith(name + " ="))
    with pytest.raises(logic_bench.BenchError, match=f"0 readable '{name}'"):
        logic_bench.parse_model_log(text)


def test_repeated_result_line_fails():
    with pytest.raises(logic_bench.BenchError, match="2 readable 'failures'"):
        logic_bench.parse_model_log(MODEL_LOG + "failures = 0\n")


def test_garbled_result_line_fails():
    with pytest.raises(logic_bench.BenchError, match="'failures'"):
        logic_bench.parse_model_log(MODEL_LOG.replace("failures = 1", "failures = one"))


def test_garbled_verdict_fails():
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.parse_model_log((CASES / "logic_bench_model_garbled.log").read_text())


def test_verdicts_short_of_the_cases_fail():
    text = MODEL_LOG.replace("cases = 3", "cases = 4")
    with pytest.raises(logic_bench.BenchError, match="4 cases but gives 3"):
        logic_bench.parse_model_log(text)


def test_failures_unlike_the_verdicts_fail():
    text = MODEL_LOG.replace("failures = 1", "failures = 0")
    with pytest.raises(logic_bench.BenchError, match="0 failures but 1"):
        logic_bench.parse_model_log(text)


def test_no_case_fails():
    with pytest.raises(logic_bench.BenchError, match="no case"):
        logic_bench.parse_model_log("cases = 0\nfailures = 0\ncpu_s = 0.1\n")


def test_both_parts_give_one_line_each():
    lines = logic_bench.summary(RESET_UNKNOWN, MODEL_LOG, 12.34)
    assert figures(lines) == {"reset_unknowns": "2", "failures": "1", "cases": "3", "cpu_s": "12.3"}
    assert "# drift_to_rail: FAIL, rail raised 0, back to band search 0, final step 5" in lines
    assert sum(line.startswith("# reset test: unknown ") for line in lines) == 2


def test_required_cases_must_be_in_the_log():
    assert figures(logic_bench.summary(RESET_CLEAN, MODEL_LOG, 1.0, ("drift_to_rail",)))["cases"] == "3"
    with pytest.raises(logic_bench.BenchError, match="no case drift_342_to_rail_0"):
        logic_bench.summary(RESET_CLEAN, MODEL_LOG, 1.0, ("drift_to_rail", "drift_342_to_rail_0"))
    with pytest.raises(logic_bench.BenchError, match="no case drift_342_to_rail_0"):
        logic_bench.summary(RESET_CLEAN, MODEL_LOG, 1.0, ("drift_342_to_rail_0", "drift_to_rail"))


def test_log_without_the_latency_case_fails():
    others = [name for name in logic_bench.REQUIRED_CASES if name != "vote_to_code_latency"]
    verdicts = "".join(f"# {name}: pass, held\n" for name in others)
    text = verdicts + MODEL_LOG.replace("cases = 3", f"cases = {3 + len(others)}")
    assert "vote_to_code_latency" in logic_bench.REQUIRED_CASES
    with pytest.raises(logic_bench.BenchError, match="no case vote_to_code_latency$"):
        logic_bench.summary(RESET_CLEAN, text, 1.0, logic_bench.REQUIRED_CASES)
    latency = "# vote_to_code_latency: pass, 2.550 clk125 cycles\n"
    text = verdicts + latency + MODEL_LOG.replace("cases = 3", f"cases = {4 + len(others)}")
    assert figures(logic_bench.summary(RESET_CLEAN, text, 1.0, logic_bench.REQUIRED_CASES))["failures"] == "1"


def test_clean_parts_read_zero():
    assert figures(logic_bench.summary(RESET_CLEAN, MODEL_LOG, 1.0))["reset_unknowns"] == "0"


@pytest.mark.parametrize("reset_log, model_log, message", [
    (None, MODEL_LOG, "reset test left no log"),
    (RESET_CLEAN, None, "model logic bench left no log"),
    (RESET_CLEAN, "", "model logic bench left no log"),
])
def test_missing_part_fails(reset_log, model_log, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.summary(reset_log, model_log, 1.0)


def test_reset_log_cut_short_fails():
    with pytest.raises(logic_bench.BenchError, match="no single result"):
        logic_bench.summary((CASES / "logic_reset_cut.log").read_text(), MODEL_LOG, 1.0)


def test_model_crash_fails(tmp_path, monkeypatch):
    binary = tmp_path / "logic_bench"
    binary.write_text("#!/bin/sh\necho 'cases = 1'\nkill -SEGV $$\n")
    binary.chmod(0o755)
    (tmp_path / "typ").mkdir()
    for name in logic_bench.CASE_FILES:
        (tmp_path / "typ" / name).write_text("")
    monkeypatch.setattr(logic_bench, "MODEL_BENCH", binary)
    monkeypatch.setattr(logic_bench, "MODEL_CASES", tmp_path / "typ")
    monkeypatch.setattr(logic_bench, "stale_sources", lambda: [])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(logic_bench.BenchError, match="exited with -11"):
        logic_bench.run_model()


def test_missing_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "MODEL_BENCH", tmp_path / "logic_bench")
    monkeypatch.setattr(logic_bench, "ROOT", tmp_path)
    with pytest.raises(logic_bench.BenchError, match="missing"):
        logic_bench.run_model()
