import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import idac_settle  # noqa: E402
import range_settle  # noqa: E402
import ring_noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SettleError = range_settle.SettleError
VDD = 1.2
UP = ring_noise.STEP_UP_S
BACK = ring_noise.STEP_BACK_S
STOP = ring_noise.STEP_STOP_S
WAIT = range_settle.WAIT_S
COUNT = range_settle.COUNT_S

# the hand-made step is 100 uA, 25 % more from UP, and from BACK 100 uA * (1 + RISE exp(-t / TAU) +
# TAIL exp(-t / TAIL_TAU)). fastb falls FALL after UP and rises BYPASS after BACK, each over FASTB_EDGE
SETTLED = 100e-6
RISE = 0.2
TAU = 100e-9
TAIL = -0.004
TAIL_TAU = 1e-6
EDGE = 50e-12
FALL = 3e-9
BYPASS = 2.3e-6
FASTB_EDGE = 1e-9
GRID = 1e-9


def deviation(after):
    return RISE * np.exp(-after / TAU) + TAIL * np.exp(-after / TAIL_TAU)


def fastb_wave(time, fall, rise):
    """fastb high at rest, falling through half the supply at `fall` and rising through it at `rise`."""
    half = FASTB_EDGE / 2
    points = [0, fall - half, fall + half, rise - half, rise + half, STOP]
    return np.interp(time, points, [VDD, VDD, 0, 0, VDD, VDD])


def case(bypass=BYPASS):
    """The step on a 1 ns grid that also holds every knee of the current and of fastb."""
    knees = [UP, UP + EDGE, BACK, BACK + EDGE]
    for edge in (UP + FALL, BACK + bypass):
        knees += [edge - FASTB_EDGE / 2, edge + FASTB_EDGE / 2]
    grid = np.linspace(0, STOP, round(STOP / GRID) + 1)
    apart = np.min(np.abs(grid[:, None] - np.array(knees)[None, :]), axis=1) > 1e-12
    time = np.sort(np.concatenate((grid[apart], knees)))
    current = np.where(time <= UP, SETTLED, 1.25 * SETTLED)
    after = time > BACK
    current[after] = SETTLED * (1 + deviation(time[after] - BACK))
    return {"time": time, "current": current, "fastb": fastb_wave(time, UP + FALL, BACK + bypass),
            "irefq": np.full_like(time, 0.78)}


def write_case(path, wave):
    columns = [wave[name] for name in ("time", *range_settle.COLUMNS)]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def error_pct(start, stop):
    """Closed form of the mean's error over start to stop after the step back, in %."""
    def mean(amplitude, tau):
        return amplitude * tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau))
    return abs(mean(RISE, TAU) + mean(TAIL, TAIL_TAU)) * 100


def residual_pct(after):
    return abs(deviation(after)) * 100


# count window

def test_count_window_known_answer():
    results = range_settle.figures(case(), VDD, UP, BACK)
    assert results["count_error_pct"] == pytest.approx(error_pct(WAIT, WAIT + COUNT), rel=1e-4)
    assert results["count_error_pct"] == pytest.approx(0.1218, abs=1e-4)
    assert results["error_128ns_pct"] == pytest.approx(residual_pct(WAIT), rel=1e-6)
    assert results["settled_ua"] == pytest.approx(100.0)


def test_doubled_deviation_doubles_the_error():
    wave = case()
    after = wave["time"] > BACK
    wave["current"][after] = SETTLED + 2 * (wave["current"][after] - SETTLED)
    results = range_settle.figures(wave, VDD, UP, BACK)
    assert results["count_error_pct"] == pytest.approx(2 * error_pct(WAIT, WAIT + COUNT), rel=1e-4)
    assert results["residual_pct"] == pytest.approx(2 * residual_pct(BYPASS + 1e-6), rel=1e-6)


def test_window_from_the_edge_is_not_the_count():
    results = range_settle.figures(case(), VDD, UP, BACK - WAIT)
    assert results["count_error_pct"] == pytest.approx(error_pct(0, COUNT), rel=1e-3)
    assert results["count_error_pct"] != pytest.approx(error_pct(WAIT, WAIT + COUNT), rel=0.1)


def test_window_before_the_edge_is_not_the_count():
    results = range_settle.figures(case(), VDD, UP, BACK - 0.5e-6)
    assert results["count_error_pct"] > 5


def test_mean_of_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert range_settle.mean_between(time, 2 * time, 0.5, 3.5) == pytest.approx(4.0)
    with pytest.raises(SettleError, match="outside"):
        range_settle.mean_between(time, time, 1.0, 4.5)
    with pytest.raises(SettleError, match="outside"):
        range_settle.mean_between(time, time, 3.0, 2.0)


# residual

def test_residual_known_answer():
    results = range_settle.figures(case(), VDD, UP, BACK)
    assert results["residual_pct"] == pytest.approx(0.4 * math.exp(-3.3), rel=1e-6)
    assert results["residual_pct"] != pytest.approx(residual_pct(BYPASS), rel=0.1)


def test_residual_follows_the_rise():
    results = range_settle.figures(case(bypass=2.8e-6), VDD, UP, BACK)
    assert results["residual_pct"] == pytest.approx(residual_pct(3.8e-6), rel=1e-6)
    assert results["bypass_us"] == pytest.approx(2.8, abs=1e-6)


def test_residual_after_the_run_fails():
    with pytest.raises(SettleError, match="outside the run"):
        range_settle.figures(case(bypass=5.5e-6), VDD, UP, BACK)


# bypass

def test_bypass_from_the_step_back_to_the_rise():
    assert range_settle.figures(case(), VDD, UP, BACK)["bypass_us"] == pytest.approx(2.3, abs=1e-6)


def test_pulse_at_the_step_back_is_not_the_end():
    wave = case()
    wave["fastb"][(wave["time"] > BACK) & (wave["time"] < BACK + 2e-9)] = VDD
    assert range_settle.figures(wave, VDD, UP, BACK)["bypass_us"] == pytest.approx(2.3, abs=1e-6)


def test_fastb_low_at_rest_fails():
    wave = case()
    wave["fastb"][wave["time"] <= UP + FALL] = 0
    with pytest.raises(SettleError, match="already low at the step up"):
        range_settle.figures(wave, VDD, UP, BACK)


def test_fastb_that_never_falls_fails():
    wave = case()
    wave["fastb"][wave["time"] > UP] = VDD
    with pytest.raises(SettleError, match="never falls"):
        range_settle.figures(wave, VDD, UP, BACK)


def test_fastb_that_falls_only_at_the_step_back_fails():
    wave = case()
    wave["fastb"] = fastb_wave(wave["time"], BACK + FALL, BACK + BYPASS)
    with pytest.raises(SettleError, match="never falls between"):
        range_settle.figures(wave, VDD, UP, BACK)


@pytest.mark.parametrize("rise", [UP + 1e-6, BACK + 30e-9])
def test_fastb_high_after_the_step_back_fails(rise):
    wave = case()
    wave["fastb"] = fastb_wave(wave["time"], UP + FALL, rise)
    with pytest.raises(SettleError, match="not low 50 ns after the step back"):
        range_settle.figures(wave, VDD, UP, BACK)


def test_fastb_that_never_rises_fails():
    wave = case()
    wave["fastb"][wave["time"] > BACK] = 0
    with pytest.raises(SettleError, match="still low"):
        range_settle.figures(wave, VDD, UP, BACK)


# range step

def test_step_of_a_range_passes():
    assert range_settle.figures(case(), VDD, UP, BACK)["step_pct"] == pytest.approx(25.0, abs=1e-9)


@pytest.mark.parametrize("level", [1.05, 0.75, 1.5])
def test_step_outside_a_range_step_fails(level):
    wave = case()
    held = (wave["time"] > UP) & (wave["time"] <= BACK)
    wave["current"][held] = level * SETTLED
    with pytest.raises(SettleError, match="range step moves"):
        range_settle.figures(wave, VDD, UP, BACK)


def test_rest_off_the_operating_point_fails():
    wave = case()
    wave["current"][0] = 0.99 * SETTLED
    with pytest.raises(SettleError, match="before the step up"):
        range_settle.figures(wave, VDD, UP, BACK)


# files

@pytest.mark.parametrize("name, message", [
    ("idac_settle_missing.txt", "missing"),
    ("idac_settle_cut.txt", "ends at 3.0000 us"),
    ("idac_settle_garbled.txt", "garbled"),
])
def test_bad_waveform_fails(name, message):
    with pytest.raises(SettleError, match=message):
        range_settle.read_wave(CASES / name, STOP)


def test_written_waveform_reads_back(tmp_path):
    write_case(tmp_path / "step.txt", case())
    results = range_settle.figures(range_settle.read_wave(tmp_path / "step.txt", STOP), VDD, UP, BACK)
    assert results == pytest.approx(range_settle.figures(case(), VDD, UP, BACK), rel=1e-9)


def test_waveform_without_the_operating_point_fails(tmp_path):
    wave = case()
    write_case(tmp_path / "late.txt", {name: values[1:] for name, values in wave.items()})
    with pytest.raises(SettleError, match="not at the operating point"):
        range_settle.read_wave(tmp_path / "late.txt", STOP)


# deck

RING = """.subckt ring iin en vdd vss
xbdiode iin iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbleg vbp iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbpdiode vbp vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=32 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends ring
"""


def step_deck(tmp_path, range_code):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING)
    header = tmp_path / "header.spice"
    header.write_text("* typ\n")
    return ring_noise.range_step_deck(header, netlist, VDD, range_code).splitlines()


def test_step_deck_drives_the_one_bit_that_changes(tmp_path):
    lines = step_deck(tmp_path, 4)
    assert "vrstep0 rstep0 0 pwl(0 0 5e-07 0 5.0005e-07 1.2 2.7e-06 1.2 2.70005e-06 0)" in lines
    assert "xdriver0 r0 rstep0 vdd 0 sg13g2_buf_1" in lines
    assert "xdriver1 r1 0 vdd 0 sg13g2_buf_1" in lines and "xdriver2 r2 vdd vdd 0 sg13g2_buf_1" in lines
    assert not any(line.startswith(("vrstep1", "vrstep2")) for line in lines)
    assert "vcode code 0 512" in lines and not any(line.startswith(("vindex", "bcode")) for line in lines)
    assert "tran 1e-09 8.7e-06 0 5e-09" in lines and "set num_threads=1" in lines
    assert any(line.startswith(".option klu") for line in lines)
    assert "wrdata idac_settle.txt i(vmeas) v(xidac.fastb) v(xidac.xcore.irefq)" in lines


def test_step_deck_across_a_carry_drives_every_bit(tmp_path):
    lines = step_deck(tmp_path, 3)
    assert "vrstep0 rstep0 0 pwl(0 1.2 5e-07 1.2 5.0005e-07 0 2.7e-06 0 2.70005e-06 1.2)" in lines
    assert "vrstep1 rstep1 0 pwl(0 1.2 5e-07 1.2 5.0005e-07 0 2.7e-06 0 2.70005e-06 1.2)" in lines
    assert "vrstep2 rstep2 0 pwl(0 0 5e-07 0 5.0005e-07 1.2 2.7e-06 1.2 2.70005e-06 0)" in lines
    assert all(f"xdriver{bit} r{bit} rstep{bit} vdd 0 sg13g2_buf_1" in lines for bit in range(3))


def test_step_deck_from_the_top_range_fails(tmp_path):
    with pytest.raises(ring_noise.NoiseError, match="no range above"):
        step_deck(tmp_path, 7)


# bench

def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert idac_settle.main() == 1
    assert "not run by signoff" in capsys.readouterr().err
