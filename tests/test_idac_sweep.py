import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import idac_sweep  # noqa: E402

CODES = idac_sweep.CODES
OFFSET = 88e-6
LSB = 31.25e-9


def staircase(weights=None):
    """Currents of an ideal DAC, or of one with its own bit weights in LSB."""
    weights = weights or [1 << bit for bit in range(idac_sweep.BITS)]
    codes = np.arange(CODES)
    units = sum(((codes >> bit) & 1) * weight for bit, weight in enumerate(weights))
    return OFFSET + LSB * units


def log_text(currents):
    lines = ["Circuit: idac sweep", ""]
    for code, current in enumerate(currents):
        lines += [f"code {code}", f"i(vmeas) = {current:.10e}"]
        if code == idac_sweep.MID_CODE:
            lines.append(f"i(vsupply) = {-1.9e-4:.10e}")
    return "\n".join(lines) + "\n"


# dnl

def test_ideal_staircase():
    results = idac_sweep.figures(staircase())
    assert results["dnl_min_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert results["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    mid = OFFSET + 512 * LSB
    assert results["lsb_ppm"] == pytest.approx(LSB / mid * 1e6)
    assert results["span_low_pct"] == pytest.approx((OFFSET / mid - 1) * 100)
    assert results["span_high_pct"] == pytest.approx(((OFFSET + 1023 * LSB) / mid - 1) * 100)


def test_missing_code_gives_minus_one():
    currents = staircase()
    currents[300:] -= LSB
    currents[301:] += LSB
    results = idac_sweep.figures(currents)
    assert results["dnl_min_lsb"] == pytest.approx(-1.0, abs=1e-6)
    assert results["dnl_min_code"] == 300
    assert results["dnl_max_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert results["dnl_max_code"] == 301


def test_doubled_lsb_is_caught():
    weights = [2] + [1 << bit for bit in range(1, idac_sweep.BITS)]
    results = idac_sweep.figures(staircase(weights))
    assert results["dnl_max_lsb"] > 0.9
    assert results["dnl_min_lsb"] < -0.9


def test_uniform_step_scale_is_not_an_error():
    results = idac_sweep.figures(OFFSET + 2 * (staircase() - OFFSET))
    assert abs(results["dnl_min_lsb"]) < 1e-9
    assert abs(results["dnl_max_lsb"]) < 1e-9
    assert results["lsb_ppm"] == pytest.approx(2 * LSB / (OFFSET + 1024 * LSB) * 1e6)


@pytest.mark.parametrize("first, second", [(100, 700), (700, 100)])
def test_worst_step_does_not_depend_on_order(first, second):
    currents = staircase()
    currents[first:] -= 0.3 * LSB
    currents[second:] -= 0.6 * LSB
    currents[-1] += 0.9 * LSB
    results = idac_sweep.figures(currents)
    assert results["dnl_min_lsb"] == pytest.approx(-0.6, abs=1e-6)
    assert results["dnl_min_code"] == second
    assert results["dnl_max_lsb"] == pytest.approx(0.9, abs=1e-6)


def test_falling_current_fails():
    with pytest.raises(idac_sweep.SweepError, match="does not rise"):
        idac_sweep.figures(staircase()[::-1])


# log parsing

def test_log_round_trip():
    currents, supply = idac_sweep.parse_log(log_text(staircase()))
    assert currents == pytest.approx(staircase(), rel=1e-9)
    assert supply == pytest.approx(1.9e-4)


def test_garbled_current_fails():
    text = log_text(staircase()).replace("code 17\ni(vmeas) = ", "code 17\ni(vmeas) = x", 1)
    with pytest.raises(idac_sweep.SweepError, match="garbled current at code 17"):
        idac_sweep.parse_log(text)


def test_missing_current_fails():
    lines = log_text(staircase()).splitlines()
    index = lines.index("code 40")
    del lines[index + 1]
    with pytest.raises(idac_sweep.SweepError, match="first is code 40"):
        idac_sweep.parse_log("\n".join(lines))


def test_empty_log_fails():
    with pytest.raises(idac_sweep.SweepError, match="1024 codes have no current"):
        idac_sweep.parse_log("Error: no such vector\n")
