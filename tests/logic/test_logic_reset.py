import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import logic_reset  # noqa: E402


def test_clean_log_reads_zero():
    assert logic_reset.parse_reset_log((CASES / "logic_reset_clean.log").read_text()) == 0


def test_unknown_outputs_are_counted():
    assert logic_reset.parse_reset_log((CASES / "logic_reset_unknown.log").read_text()) == 2


def test_log_cut_short_fails():
    with pytest.raises(RuntimeError, match="no single result"):
        logic_reset.parse_reset_log((CASES / "logic_reset_cut.log").read_text())


def test_count_without_names_fails():
    with pytest.raises(RuntimeError, match="names 0"):
        logic_reset.parse_reset_log("checked_instants = 10\nreset_unknowns = 1\n")


def test_no_instant_checked_fails():
    with pytest.raises(RuntimeError, match="no instant"):
        logic_reset.parse_reset_log("checked_instants = 0\nreset_unknowns = 0\n")
