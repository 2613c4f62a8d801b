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
    assert parts["ring"] == pytest.approx(3.0, rel=1e-9)
    assert total == pytest.approx(4.2, rel=1e-9)


def test_window_inside_the_run():
    columns = table()
    total, parts = energy.energy_per_bit(columns["time"], supplies(columns), 1.2, 2e9, 0, 4e-9)
    assert parts["ring"] == pytest.approx(1.2, rel=1e-9)
    total, parts = energy.energy_per_bit(columns["time"], supplies(columns), 1.2, 2e9, 1.2e-9, 2.7e-9)
    assert parts["ring"] == pytest.approx(1.95 * 1.2 / 2, rel=1e-9)


def test_bit_rate_and_supply_scale():
    columns = table()
    full = energy.energy_per_bit(columns["time"], supplies(columns), 1.2, 2e9, 0, 10e-9)[0]
    half_rate = energy.energy_per_bit(columns["time"], supplies(columns), 1.2, 1e9, 0, 10e-9)[0]
    assert half_rate == pytest.approx(2 * full)


def test_reversed_sense_fails():
    time = numpy.array([0, 1e-9])
    with pytest.raises(energy.EnergyError, match="b draws no power.*reversed"):
        energy.energy_per_bit(time, {"a": numpy.array([-4e-3, -4e-3]), "b": numpy.array([1e-3, 1e-3])}, 1.0, 1e9, 0, 1e-9)
    with pytest.raises(energy.EnergyError, match="a draws no power"):
        energy.energy_per_bit(time, {"a": numpy.array([2e-3, 2e-3])}, 1.2, 2e9, 0, 1e-9)


LANE = """vsense_term vdd_term vdd 0
vsense_ctle vdd_ctle vdd 0
VSENSE_ring vdd_ring vdd 0
vsense_logic vdd_logic vdd 0
xbias ictle iref vdd_bias vss bias
"""


def lane_supplies(drop=None):
    blocks = {"term": -1e-3, "ctle": -2e-3, "ring": -3e-3, "logic": 0.0}
    return {f"i(v.xlane.vsense_{name})": numpy.array([value, value]) for name, value in blocks.items() if name != drop}


def test_blocks_match_the_lane_senses():
    time = numpy.array([0, 1e-9])
    senses = energy.sense_blocks(LANE)
    assert senses == ["ctle", "logic", "ring", "term"]
    total, parts = energy.energy_per_bit(time, lane_supplies(), 1.0, 1e9, 0, 1e-9, senses=senses, bits=1)
    assert total == pytest.approx(6.0)
    assert parts["logic"] == 0
    with pytest.raises(energy.EnergyError, match=r"dropped \['ring'\]"):
        energy.energy_per_bit(time, lane_supplies(drop="ring"), 1.0, 1e9, 0, 1e-9, senses=senses)
    extra = lane_supplies() | {"i(v.xlane.vsense_idac)": numpy.array([-1e-3, -1e-3])}
    with pytest.raises(energy.EnergyError, match=r"not sensed \['idac'\]"):
        energy.energy_per_bit(time, extra, 1.0, 1e9, 0, 1e-9, senses=senses)


def test_the_real_lane_senses_every_block():
    lane = Path(__file__).resolve().parents[1] / "lane" / "lane.sp"
    assert {"term", "ctle", "bias", "slicers", "ring", "idac", "demux", "logic"} <= set(energy.sense_blocks(lane))


def test_doubled_rate_fails_against_the_bits():
    time = numpy.array([0, 10e-9])
    supplies = {"ctle": numpy.array([-2e-3, -2e-3])}
    total, _ = energy.energy_per_bit(time, supplies, 1.2, 2e9, 0, 10e-9, bits=20)
    assert total == pytest.approx(1.2)
    with pytest.raises(energy.EnergyError, match="not the 4e\\+09"):
        energy.energy_per_bit(time, supplies, 1.2, 4e9, 0, 10e-9, bits=20)
    with pytest.raises(energy.EnergyError, match="not the 1e\\+09"):
        energy.energy_per_bit(time, supplies, 1.2, 1e9, 0, 10e-9, bits=20)


def test_logic_is_pending_until_the_flow_reports_it():
    time = numpy.array([0, 1e-9])
    supplies = lane_supplies()
    assert list(energy.pending_blocks(supplies)) == ["logic"]
    assert energy.pending_blocks(supplies, reported={"logic": 0.5}) == {}
    total, parts = energy.energy_per_bit(time, supplies, 1.0, 1e9, 0, 1e-9, reported={"logic": 0.5})
    assert parts["logic"] == pytest.approx(0.5)
    assert total == pytest.approx(6.5)
    with pytest.raises(energy.EnergyError, match="reported for logic is 0"):
        energy.energy_per_bit(time, supplies, 1.0, 1e9, 0, 1e-9, reported={"logic": 0.0})


def test_command_names_the_pending_logic(tmp_path, capsys):
    path = tmp_path / "supplies.txt"
    path.write_text("time i(v.xlane.vsense_ctle) i(v.xlane.vsense_logic)\n0 -2e-3 0\n1e-8 -2e-3 0\n")
    lane = tmp_path / "lane.sp"
    lane.write_text("vsense_ctle a b 0\nvsense_logic c d 0\n")
    assert energy.main([str(path), "--vdd", "1.2", "--bit-rate", "2e9", "--start", "0", "--stop", "1e-8",
                        "--lane", str(lane), "--bits", "20"]) == 0
    out = capsys.readouterr().out
    assert "# logic pending:" in out and "energy_pj_per_bit = 1.2000" in out
    lane.write_text("vsense_ctle a b 0\nvsense_logic c d 0\nvsense_ring e f 0\n")
    assert energy.main([str(path), "--vdd", "1.2", "--bit-rate", "2e9", "--start", "0", "--stop", "1e-8",
                        "--lane", str(lane)]) == 1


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
