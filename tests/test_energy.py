import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import energy  # noqa: E402

CASES = Path(__file__).parent / "cases"


def table():
    return energy.read_table(CASES / "lane_supply_currents.txt")


def supplies(columns):
    return {name: value for name, value in columns.items() if name.startswith("i(")}


def test_constant_current_gives_known_energy():
    columns = table()
    total, parts = energy.energy_per_bit(columns["time"], {"ctle": columns["i(v.xlane.vsense_ctle)"]}, 1.2, 2e9, 0, 10e-9)
    assert total == pytest.approx(1.2, rel=1e-9)


def test_ramp_is_averaged_over_uneven_steps():
    columns = table()
    total, parts = energy.energy_per_bit(columns["time"], supplies(columns), 1.2, 2e9, 0, 10e-9)
    assert parts["i(v.xlane.vsense_ring)"] == pytest.approx(3.0, rel=1e-9)
    assert total == pytest.approx(4.2, rel=1e-9)


def test_window_inside_the_run():
    columns = table()
    total, parts = energy.energy_per_bit(columns["time"], supplies(columns), 1.2, 2e9, 0, 4e-9)
    assert parts["i(v.xlane.vsense_ring)"] == pytest.approx(1.2, rel=1e-9)
    total, parts = energy.energy_per_bit(columns["time"], supplies(columns), 1.2, 2e9, 1.2e-9, 2.7e-9)
    assert parts["i(v.xlane.vsense_ring)"] == pytest.approx(1.95 * 1.2 / 2, rel=1e-9)


def test_bit_rate_and_supply_scale():
    columns = table()
    full = energy.energy_per_bit(columns["time"], supplies(columns), 1.2, 2e9, 0, 10e-9)[0]
    half_rate = energy.energy_per_bit(columns["time"], supplies(columns), 1.2, 1e9, 0, 10e-9)[0]
    assert half_rate == pytest.approx(2 * full)


def test_sink_current_counts_against_the_total():
    time = numpy.array([0, 1e-9])
    total, parts = energy.energy_per_bit(time, {"a": numpy.array([-4e-3, -4e-3]), "b": numpy.array([1e-3, 1e-3])}, 1.0, 1e9, 0, 1e-9)
    assert total == pytest.approx(3.0)
    assert parts["b"] == pytest.approx(-1.0)


def test_positive_current_is_refused():
    time = numpy.array([0, 1e-9])
    with pytest.raises(energy.EnergyError, match="no power"):
        energy.energy_per_bit(time, {"a": numpy.array([2e-3, 2e-3])}, 1.2, 2e9, 0, 1e-9)


def test_window_outside_the_run_fails():
    columns = table()
    with pytest.raises(energy.EnergyError, match="outside the run"):
        energy.energy_per_bit(columns["time"], supplies(columns), 1.2, 2e9, 0, 20e-9)


def test_garbled_table_fails():
    with pytest.raises(energy.EnergyError, match="unreadable number"):
        energy.read_table(CASES / "lane_supply_garbled.txt")


def test_missing_table_fails():
    with pytest.raises(energy.EnergyError, match="no such file"):
        energy.read_table(CASES / "lane_absent.txt")


def test_command(capsys):
    assert energy.main([str(CASES / "lane_supply_currents.txt"), "--vdd", "1.2", "--bit-rate", "2e9", "--start", "0", "--stop", "1e-8"]) == 0
    assert "energy_pj_per_bit = 4.2000" in capsys.readouterr().out
