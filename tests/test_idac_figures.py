import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import idac_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CODES = idac_figures.CODES
OFFSET = 88e-6
LSB = 31.25e-9

RING = """.subckt ring iin en kick b0 ph0 vdd vss
xbdiode iin iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode
xbleg vbp iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leg
xen iin enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ enable
.ends ring
"""


def staircase(weights=None):
    """Currents of an ideal DAC, or of one with its own bit weights in LSB."""
    weights = weights or [1 << bit for bit in range(idac_figures.BITS)]
    codes = np.arange(CODES)
    units = sum(((codes >> bit) & 1) * weight for bit, weight in enumerate(weights))
    return OFFSET + LSB * units


def sweep_file(path, currents, supply=1.9e-4):
    rows = [f" {code:.6e}  {current:.12e}  {-supply:.12e}" for code, current in enumerate(currents)]
    path.write_text("\n".join(rows) + "\n")


# linearity

def test_ideal_staircase():
    results = idac_figures.figures(staircase())
    assert results["dnl_min"] == pytest.approx(0.0, abs=1e-9)
    assert results["dnl_max"] == pytest.approx(0.0, abs=1e-9)
    assert results["inl_max"] == pytest.approx(0.0, abs=1e-9)
    mid = OFFSET + 512 * LSB
    assert results["lsb_ppm"] == pytest.approx(LSB / mid * 1e6)
    assert results["span_low_pct"] == pytest.approx((OFFSET / mid - 1) * 100)
    assert results["span_high_pct"] == pytest.approx(((OFFSET + 1023 * LSB) / mid - 1) * 100)


def test_carry_that_loses_current():
    currents = staircase()
    currents[448:] -= 1.5 * LSB
    currents[-1] += 1.5 * LSB
    results = idac_figures.figures(currents)
    assert results["dnl_min"] == pytest.approx(-1.5, abs=0.01)
    assert results["dnl_min_code"] == 448


def test_doubled_lsb_is_caught():
    weights = [2] + [1 << bit for bit in range(1, idac_figures.BITS)]
    results = idac_figures.figures(staircase(weights))
    assert results["dnl_max"] == pytest.approx(1.0, abs=0.01)
    assert results["dnl_min"] == pytest.approx(-1.0, abs=0.01)


def test_uniform_scale_is_not_an_error():
    results = idac_figures.figures(OFFSET + 2 * (staircase() - OFFSET))
    assert abs(results["dnl_min"]) < 1e-9 and abs(results["dnl_max"]) < 1e-9


@pytest.mark.parametrize("first, second", [(100, 700), (700, 100)])
def test_worst_step_does_not_depend_on_order(first, second):
    currents = staircase()
    currents[first:] -= 0.3 * LSB
    currents[second:] -= 0.6 * LSB
    currents[-1] += 0.9 * LSB
    results = idac_figures.figures(currents)
    assert results["dnl_min"] == pytest.approx(-0.6, abs=0.01)
    assert results["dnl_min_code"] == second


@pytest.mark.parametrize("first, second", [(200, 900), (900, 200)])
def test_largest_step_does_not_depend_on_order(first, second):
    currents = staircase()
    currents[first:] += 0.4 * LSB
    currents[second:] += 0.8 * LSB
    results = idac_figures.figures(currents)
    assert results["dnl_max"] == pytest.approx(0.8, abs=0.01)
    assert results["dnl_max_code"] == second


def test_falling_current_fails():
    with pytest.raises(idac_figures.FigureError, match="does not rise"):
        idac_figures.figures(staircase()[::-1])


def test_short_sweep_fails():
    with pytest.raises(idac_figures.FigureError, match="need 1024"):
        idac_figures.figures(staircase()[:1000])


# sweep file

def test_sweep_round_trip(tmp_path):
    sweep_file(tmp_path / "sweep.txt", staircase())
    currents, supply = idac_figures.read_sweep(tmp_path / "sweep.txt")
    assert currents == pytest.approx(staircase(), rel=1e-9)
    assert supply[512] == pytest.approx(1.9e-4)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(idac_figures.FigureError, match="missing"):
        idac_figures.read_sweep(tmp_path / "sweep.txt")


def test_cut_sweep_fails(tmp_path):
    sweep_file(tmp_path / "sweep.txt", staircase()[:700])
    with pytest.raises(idac_figures.FigureError, match="700 rows"):
        idac_figures.read_sweep(tmp_path / "sweep.txt")


def test_garbled_sweep_fails(tmp_path):
    sweep_file(tmp_path / "sweep.txt", staircase())
    text = (tmp_path / "sweep.txt").read_text().replace("e-05", "e-O5", 1)
    (tmp_path / "sweep.txt").write_text(text)
    with pytest.raises(idac_figures.FigureError, match="garbled"):
        idac_figures.read_sweep(tmp_path / "sweep.txt")


def test_csv_has_every_code(tmp_path):
    idac_figures.write_csv(tmp_path / "idac_current.csv", staircase())
    lines = (tmp_path / "idac_current.csv").read_text().splitlines()
    assert lines[0] == "code,i_a" and len(lines) == CODES + 1
    assert float(lines[513].split(",")[1]) == pytest.approx(OFFSET + 512 * LSB, rel=1e-8)


# ring load

def test_ring_diode_is_copied_alone():
    devices = idac_figures.ring_diode(RING)
    assert devices == ["xbdiode_ring iin iin 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=8 "
                       "as=0.34p ad=0.34p ps=2.68u pd=2.68u"]


def test_ring_without_diode_fails():
    with pytest.raises(idac_figures.FigureError, match="no diode"):
        idac_figures.ring_diode(RING.replace("xbdiode iin iin", "xbdiode iin vbp"))


def test_missing_ring_fails():
    with pytest.raises(idac_figures.FigureError, match="no subcircuit ring"):
        idac_figures.ring_diode(".subckt idac a b\n.ends idac\n")


# settling

def test_settle_known_answer():
    wave = idac_figures.read_table(CASES / "idac_step.txt", ["i"])
    took, step = idac_figures.settle_time(wave["time"], wave["i"], 2e-9, 6e-9, 1e-9)
    assert step == pytest.approx(LSB, rel=1e-3)
    assert took == pytest.approx(2.10e-9, abs=1e-12)


def test_settle_falling_step_is_the_same():
    wave = idac_figures.read_table(CASES / "idac_step.txt", ["i"])
    took, step = idac_figures.settle_time(wave["time"], 2e-4 - wave["i"], 2e-9, 6e-9, 1e-9)
    assert step == pytest.approx(-LSB, rel=1e-3)
    assert took == pytest.approx(2.10e-9, abs=1e-12)


def test_unsettled_step_is_infinite():
    wave = idac_figures.read_table(CASES / "idac_step.txt", ["i"])
    took, _ = idac_figures.settle_time(wave["time"], wave["i"], 2e-9, 3e-9, 0.5e-9)
    assert math.isinf(took)


def test_garbled_step_table_fails():
    with pytest.raises(idac_figures.FigureError, match="garbled"):
        idac_figures.read_table(CASES / "idac_step_garbled.txt", ["i"])


def test_step_with_no_move_fails():
    wave = idac_figures.read_table(CASES / "idac_step.txt", ["i"])
    with pytest.raises(idac_figures.FigureError, match="does not move"):
        idac_figures.settle_time(wave["time"], np.full_like(wave["i"], 1e-4), 2e-9, 6e-9, 1e-9)


# headroom

@pytest.mark.parametrize("order", [["xseg1", "xseg2"], ["xseg2", "xseg1"]])
def test_headroom_takes_the_smallest(order):
    log = (CASES / "idac_headroom.log").read_text()
    result = idac_figures.headroom(log, {"offset": ["xoffset"], "segment": order})
    assert result["offset"] == pytest.approx(0.44)
    assert result["segment"] == pytest.approx(0.05)


def test_headroom_of_a_missing_device_fails():
    log = (CASES / "idac_headroom.log").read_text()
    with pytest.raises(idac_figures.FigureError, match="xseg3"):
        idac_figures.headroom(log, {"segment": ["xseg1", "xseg3"]})


def test_garbled_headroom_fails():
    log = (CASES / "idac_headroom.log").read_text().replace("0.64", "0.6.4")
    with pytest.raises(idac_figures.FigureError, match="garbled"):
        idac_figures.headroom(log, {"offset": ["xoffset"]})
