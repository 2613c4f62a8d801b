import math
import re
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


def test_extracted_diode_with_its_source_first_is_turned_round():
    extracted = (".subckt ring iin en vss\n"
                 "X64 vss iin iin vss sg13_lv_nmos ad=0.2p pd=1.7u as=0.1p ps=1.4u w=1u l=0.5u m=8\n"
                 "X9 bot iin vss vss sg13_lv_nmos ad=0.19p as=0.19p w=1u l=0.5u m=20\n"
                 ".ends ring\n")
    assert idac_figures.ring_diode(extracted) == ["X64_ring iin iin 0 0 sg13_lv_nmos as=0.2p ps=1.7u ad=0.1p "
                                                  "pd=1.4u w=1u l=0.5u m=8"]


def test_diode_to_another_node_fails():
    with pytest.raises(idac_figures.FigureError, match="not tied to vss"):
        idac_figures.ring_diode(RING.replace("xbdiode iin iin vss vss", "xbdiode vbp iin iin vss"))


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


def test_glitch_known_answer():
    wave = idac_figures.read_table(CASES / "idac_step.txt", ["i"])
    glitch = idac_figures.step_excursion(wave["time"], wave["i"], 2e-9, 6e-9, 1e-9, LSB)
    # the peak of 100.295776 uA lies 8.465 LSB above the settled 100.03125 uA
    assert glitch == pytest.approx(8.465, abs=0.01)


def test_glitch_of_a_falling_step_is_the_same():
    wave = idac_figures.read_table(CASES / "idac_step.txt", ["i"])
    glitch = idac_figures.step_excursion(wave["time"], 2e-4 - wave["i"], 2e-9, 6e-9, 1e-9, LSB)
    assert glitch == pytest.approx(8.465, abs=0.01)


def test_glitch_inside_the_step_is_zero():
    time = np.arange(121) * 5e-11
    current = np.where(time > 2.025e-9, 1e-4 + 4 * LSB, 1e-4)
    assert idac_figures.step_excursion(time, current, 2e-9, 6e-9, 1e-9, LSB) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("spike, dip", [(3.0, 7.0), (7.0, 3.0)])
def test_glitch_takes_the_larger_side(spike, dip):
    time = np.arange(121) * 5e-11
    current = np.where(time > 2.025e-9, 1e-4 + LSB, 1e-4)
    current[42] = 1e-4 + (1 + spike) * LSB
    current[44] = 1e-4 - dip * LSB
    glitch = idac_figures.step_excursion(time, current, 2e-9, 6e-9, 1e-9, LSB)
    assert glitch == pytest.approx(max(spike, dip))


def test_glitch_with_too_few_points_fails():
    time = np.array([0.0, 1e-9, 5e-9])
    with pytest.raises(idac_figures.FigureError, match="too few points"):
        idac_figures.step_excursion(time, np.array([1e-4, 1e-4, 1.1e-4]), 2e-9, 6e-9, 1e-9, LSB)


@pytest.mark.parametrize("lsb", [0.0, -LSB, float("nan")])
def test_glitch_without_a_valid_lsb_fails(lsb):
    wave = idac_figures.read_table(CASES / "idac_step.txt", ["i"])
    with pytest.raises(idac_figures.FigureError, match="cannot scale"):
        idac_figures.step_excursion(wave["time"], wave["i"], 2e-9, 6e-9, 1e-9, lsb)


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


# steering core gates

def evaluate_source(line, code):
    """Value of one gate B-source at a code, with ngspice's floor and unit step."""
    expression = line.split("v=", 1)[1].replace("v(code)", str(code))
    return eval(expression, {"floor": math.floor, "u": lambda x: 1.0 if x > 0 else 0.0})


def test_levels_at_a_finger_carry():
    levels = idac_figures.core_levels(400)
    assert [levels[f"segt{k}"] for k in range(1, 8)] == [1, 1, 1, 0, 0, 0, 0]
    assert [levels[f"segsel{k}"] for k in range(1, 7)] == [1, 1, 0, 1, 1, 1]
    assert [levels[f"fint{k}"] for k in range(1, 8)] == [1, 0, 0, 0, 0, 0, 0]
    assert levels["finsel1"] == 0 and levels["lsbt1"] == 0 and levels["lsbtb1"] == 1


def test_levels_at_the_ends():
    bottom = idac_figures.core_levels(0)
    top = idac_figures.core_levels(CODES - 1)
    for port in idac_figures.core_ports():
        if "sel" in port:
            assert bottom[port] == 1 and top[port] == 1
        elif "tb" in port:
            assert bottom[port] == 1 and top[port] == 0
        else:
            assert bottom[port] == 0 and top[port] == 1


def test_code_outside_the_range_fails():
    with pytest.raises(idac_figures.FigureError, match="outside"):
        idac_figures.core_levels(CODES)


@pytest.mark.parametrize("code", [0, 1, 15, 16, 127, 128, 383, 384, 447, 448, 511, 512, 514, 1008, 1023])
def test_sources_give_the_levels(code):
    levels = idac_figures.core_levels(code)
    lines = idac_figures.gate_sources(1.2)
    assert len(lines) == len(idac_figures.core_ports())
    for port, line in zip(idac_figures.core_ports(), lines):
        assert evaluate_source(line, code) == pytest.approx(1.2 * levels[port]), port


CORE = ".subckt idac_core {ports} " + idac_figures.BYPASS_PORT + " iout iref vdd vss\n.ends idac_core\n"


def test_core_ports_are_checked():
    ports = idac_figures.core_ports() + idac_figures.range_ports()
    idac_figures.check_core(CORE.format(ports=" ".join(ports)))
    swapped = [ports[1], ports[0]] + ports[2:]
    with pytest.raises(idac_figures.FigureError, match="not those the sweep drives"):
        idac_figures.check_core(CORE.format(ports=" ".join(swapped)))
    without_bypass = CORE.format(ports=" ".join(ports)).replace(" " + idac_figures.BYPASS_PORT, "")
    with pytest.raises(idac_figures.FigureError, match="not those the sweep drives"):
        idac_figures.check_core(without_bypass)


def test_sweep_deck_drives_the_core(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE.format(ports=" ".join(idac_figures.core_ports() + idac_figures.range_ports())) + RING)
    deck = idac_figures.sweep_deck(header, netlist, 1.2, "sweep.txt")
    assert "idac_core" in deck and "xidac" not in deck and "sg13g2_buf_1" not in deck
    assert ".option reltol=1e-5" in deck and "dc vcode 0 1023 1" in deck


# decoder and whole cell

def gate_rows(codes, vdd=1.2):
    return np.array([[vdd * idac_figures.core_levels(code)[port] for port in idac_figures.core_ports()]
                     for code in codes])


def test_right_decoder_passes():
    assert idac_figures.decoder_errors(gate_rows([0, 511, 512]), [0, 511, 512], 1.2) == []


@pytest.mark.parametrize("first, second", [("segt4", "segtb4"), ("segtb4", "segt4")])
def test_swapped_decoder_outputs_are_caught(first, second):
    rows = gate_rows([511, 512])
    ports = idac_figures.core_ports()
    a, b = ports.index(first), ports.index(second)
    rows[1, [a, b]] = rows[1, [b, a]]
    wrong = idac_figures.decoder_errors(rows, [511, 512], 1.2)
    assert sorted(wrong) == sorted([(512, first), (512, second)])
    with pytest.raises(idac_figures.FigureError, match="gate pattern"):
        idac_figures.check_decoder(rows, [511, 512], 1.2)


def test_half_driven_gate_is_caught():
    rows = gate_rows([447])
    rows[0, 0] = 0.6
    assert idac_figures.decoder_errors(rows, [447], 1.2) == [(447, idac_figures.core_ports()[0])]


def test_cell_against_core_known_answer():
    core = staircase()
    cell = core[[0, 511, 512]] + np.array([0.0, -0.01, 0.004]) * LSB
    assert idac_figures.cell_against_core(cell, core, [0, 511, 512]) == pytest.approx(0.01, rel=1e-3)


def test_short_check_table_fails(tmp_path):
    path = tmp_path / "cell.txt"
    path.write_text("0 1e-4 1.2\n1 1.1e-4 0\n")
    with pytest.raises(idac_figures.FigureError, match="not 3 of"):
        idac_figures.read_rows(path, 3, 2)


# ranges

UNITS = [61, 49, 39, 31, 25, 20, 16, 13]


def range_outputs(reference=50e-6, units=58):
    """Output current of a DAC whose units all take the reference diode's share at every range."""
    return np.array([reference * units / diode for diode in UNITS])


def range_file(path, outputs, references):
    rows = [f" {code:.6e}  {output:.12e}  {reference:.12e}"
            for code, (output, reference) in enumerate(zip(outputs, references))]
    path.write_text("\n".join(rows) + "\n")


def test_range_rails_rise_with_the_range():
    assert idac_figures.range_rails(0) == ["vss"] * 7
    assert idac_figures.range_rails(3) == ["vdd"] * 3 + ["vss"] * 4
    assert idac_figures.range_rails(7) == ["vdd"] * 7


@pytest.mark.parametrize("range_code", [-1, 8])
def test_range_outside_the_code_fails(range_code):
    with pytest.raises(idac_figures.FigureError, match="outside"):
        idac_figures.range_rails(range_code)


def test_range_buffers_give_the_bits():
    lines = idac_figures.range_buffers(6)
    assert [line.split()[2] for line in lines] == ["0", "vdd_bias", "vdd_bias"]


def test_groups_on_below_their_range():
    assert idac_figures.range_groups(0) == list(range(7))
    assert idac_figures.range_groups(4) == [4, 5, 6]
    assert idac_figures.range_groups(7) == []


def test_levels_list_the_groups_that_are_on():
    levels = idac_figures.level_devices(5)
    assert [device for device, _ in levels["reference"]] == ["xref", "xrefg5", "xrefg6"]
    assert [device for device, _ in levels["reference_cascode"]] == ["xrefcas", "xrefc5", "xrefc6"]
    assert ("xreplica", "nmos") in levels["bias"]
    assert len(levels["lsb"]) == 16


def test_headroom_lines_name_the_model_of_each_device():
    lines = idac_figures.headroom_lines({"bias": [("xcassrc", "pmos"), ("xcassink", "nmos")]})
    assert "@n.xidac.xcore.xcassrc.nsg13_lv_pmos[vds]" in lines[0]
    assert "@n.xidac.xcore.xcassink.nsg13_lv_nmos[vdss]" in lines[1]


def test_sensed_bias_reaches_iref_through_vmref():
    lines = idac_figures.bias_lines(1.2, sense=True)
    assert "xbias ictle irefsense vdd_bias 0 bias" in lines
    assert "vmref iref irefsense 0" in lines
    assert "xbias ictle iref vdd_bias 0 bias" in idac_figures.bias_lines(1.2)


def test_range_figures_known_answer():
    outputs = range_outputs()
    results = idac_figures.range_figures(outputs, np.full(8, 50e-6))
    assert results["iout_per_iref_r4"] == pytest.approx(58 / 25)
    assert results["iout_per_iref_r0"] == pytest.approx(58 / 61)
    assert results["range_ratio_min"] == pytest.approx(16 / 13)
    assert results["range_ratio_max"] == pytest.approx(39 / 31)


def test_range_that_does_not_rise_fails():
    outputs = range_outputs()
    outputs[5] = outputs[4]
    with pytest.raises(idac_figures.FigureError, match="does not rise"):
        idac_figures.range_figures(outputs, np.full(8, 50e-6))


def test_missing_range_current_fails():
    with pytest.raises(idac_figures.FigureError, match="need 8"):
        idac_figures.range_figures(range_outputs()[:7], np.full(7, 50e-6))


def test_reference_flowing_the_wrong_way_fails():
    with pytest.raises(idac_figures.FigureError, match="positive"):
        idac_figures.range_figures(range_outputs(), np.full(8, -50e-6))


def test_range_file_round_trip(tmp_path):
    references = 50e-6 + np.arange(8) * 1e-7
    range_file(tmp_path / "ranges.txt", range_outputs(), references)
    outputs, read = idac_figures.read_ranges(tmp_path / "ranges.txt")
    assert outputs == pytest.approx(range_outputs(), rel=1e-9)
    assert read == pytest.approx(references, rel=1e-9)
    assert outputs[0] < outputs[4] < outputs[7]


def test_missing_range_file_fails(tmp_path):
    with pytest.raises(idac_figures.FigureError, match="missing"):
        idac_figures.read_ranges(tmp_path / "ranges.txt")


def test_garbled_range_file_fails(tmp_path):
    range_file(tmp_path / "ranges.txt", range_outputs(), np.full(8, 50e-6))
    text = (tmp_path / "ranges.txt").read_text().replace("e-05", "e-O5", 1)
    (tmp_path / "ranges.txt").write_text(text)
    with pytest.raises(idac_figures.FigureError, match="garbled"):
        idac_figures.read_ranges(tmp_path / "ranges.txt")


def test_short_range_file_fails(tmp_path):
    range_file(tmp_path / "ranges.txt", range_outputs()[:6], np.full(6, 50e-6))
    with pytest.raises(idac_figures.FigureError, match="6 rows"):
        idac_figures.read_ranges(tmp_path / "ranges.txt")


def test_judged_ranges_in_the_window():
    # 47.5, 59.2, 74.4, 93.5, 116, 145, 181, 223 uA; four lie in 65 to 150 uA, 145 is the farthest
    # from their middle of 98.7 uA
    outputs = range_outputs(reference=50e-6)
    assert idac_figures.judged_ranges(outputs) == [2, 3, 4, 5]
    assert idac_figures.judged_ranges(outputs, most=3) == [2, 3, 4]


def test_judged_range_nearest_the_middle():
    # 93.5 uA is nearest 98.7 uA; scaled by 1.2, 89.3 uA at range 2 is nearer than 112 uA at range 3
    outputs = range_outputs(reference=50e-6)
    assert idac_figures.judged_ranges(outputs, most=1) == [3]
    assert idac_figures.judged_ranges(outputs * 1.2, most=1) == [2]


def test_judged_range_nearest_the_window_when_none_is_in_it():
    outputs = range_outputs(reference=10e-6)
    assert idac_figures.judged_ranges(outputs) == [7]
    outputs = range_outputs(reference=200e-6)
    assert idac_figures.judged_ranges(outputs) == [0]


def test_judged_ranges_need_every_range():
    with pytest.raises(idac_figures.FigureError, match="positive"):
        idac_figures.judged_ranges(list(range_outputs()[:7]) + [float("nan")])


@pytest.mark.parametrize("order", [[3, 4], [4, 3]])
def test_worst_over_ranges_in_both_orders(order):
    figures = {3: {"dnl_min": -0.2, "dnl_max": 0.3}, 4: {"dnl_min": -0.1, "dnl_max": 0.6}}
    result = idac_figures.worst_over_ranges({code: figures[code] for code in order})
    assert result == {"dnl_min": -0.2, "dnl_min_range": 3, "dnl_max": 0.6, "dnl_max_range": 4}


def test_worst_over_no_range_fails():
    with pytest.raises(idac_figures.FigureError, match="no range"):
        idac_figures.worst_over_ranges({})


def test_range_deck_sweeps_every_range(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    ports = idac_figures.core_ports() + idac_figures.range_ports()
    netlist.write_text(RING + CORE.format(ports=" ".join(ports)))
    deck = idac_figures.range_deck(header, netlist, 1.2, "ranges.txt")
    assert "dc vindex 0 7 1" in deck
    assert "wrdata ranges.txt i(vmeas) i(vmref)" in deck
    assert "brange7 range7 0 v=1.2*u(v(index)-7+0.5)" in deck
    assert "vcode code 0 512" in deck


# supply sensitivity of iout/iref

SUPPLY_LOG = """Circuit: idac core at every range
supply -30 mV iout = 1.1e-04 iref = 5.5e-05
supply +30 mV iout = 1.1066e-04 iref = 5.5e-05
"""


def test_supply_sensitivity_known_answer():
    # 0.6% over 60 mV is 100 ppm/mV
    assert idac_figures.supply_sensitivity(SUPPLY_LOG, 2.0) == pytest.approx(100.0)


def test_supply_sensitivity_with_the_lines_turned_round():
    lines = SUPPLY_LOG.splitlines()
    turned = "\n".join([lines[0], lines[2], lines[1]])
    assert idac_figures.supply_sensitivity(turned, 2.0) == pytest.approx(100.0)


def test_falling_ratio_gives_a_negative_sensitivity():
    log = SUPPLY_LOG.replace("1.1066e-04", "1.0934e-04")
    assert idac_figures.supply_sensitivity(log, 2.0) == pytest.approx(-100.0)


def test_missing_supply_point_fails():
    with pytest.raises(idac_figures.FigureError, match="one supply point"):
        idac_figures.supply_sensitivity(SUPPLY_LOG.splitlines()[1], 2.0)


def test_garbled_supply_point_fails():
    with pytest.raises(idac_figures.FigureError, match="garbled"):
        idac_figures.supply_sensitivity(SUPPLY_LOG.replace("1.1e-04", "1.1e-O4"), 2.0)


def test_range_deck_steps_the_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    ports = idac_figures.core_ports() + idac_figures.range_ports()
    netlist.write_text(RING + CORE.format(ports=" ".join(ports)))
    deck = idac_figures.range_deck(header, netlist, 1.2, "ranges.txt")
    assert "alter vindex dc = 4" in deck
    assert "alter vsupply dc = 1.1700" in deck and "alter vsupply dc = 1.2300" in deck
    assert 'echo "supply -30 mV iout = $&i(vmeas) iref = $&i(vmref)"' in deck


# reference switches

def test_switches_on_below_their_range():
    assert idac_figures.switch_devices(5) == [("xrefs5", "pmos"), ("xrefs6", "pmos")]
    assert idac_figures.switch_devices(7) == []


@pytest.mark.parametrize("order", [["xseg1", "xseg2"], ["xseg2", "xseg1"]])
def test_switch_drop_takes_the_largest(order):
    log = (CASES / "idac_headroom.log").read_text()
    found = dict(re.findall(r"headroom (\S+) vds = (\S+)", log))
    assert idac_figures.switch_drop(log, order) == pytest.approx(max(abs(float(found[name])) for name in order))


def test_switch_drop_of_a_missing_switch_fails():
    log = (CASES / "idac_headroom.log").read_text()
    with pytest.raises(idac_figures.FigureError, match="xrefs6"):
        idac_figures.switch_drop(log, ["xrefs6"])


def test_switch_drop_of_no_switch_fails():
    with pytest.raises(idac_figures.FigureError, match="any switch"):
        idac_figures.switch_drop("", [])


def test_garbled_switch_drop_fails():
    log = (CASES / "idac_headroom.log").read_text().replace("0.64", "0.6.4")
    with pytest.raises(idac_figures.FigureError, match="garbled"):
        idac_figures.switch_drop(log, ["xoffset"])


def fake_range_runs(tmp_path, monkeypatch, fails, message):
    """spice_run.run that fails with message on its first `fails` calls and writes a range file after;
    returns the option line of every deck that it was given."""
    options = []

    def fake(folder, name, deck, expect=(), minutes=None, **kwargs):
        options.append(next(line for line in deck.splitlines() if line.startswith(".option")))
        if len(options) <= fails:
            raise idac_figures.spice_run.SpiceError(f"{name}: ngspice: {message}")
        range_file(Path(folder) / expect[0], range_outputs(), np.full(8, 50e-6))
        return idac_figures.spice_run.Result(cpu_s=1.0, log="")

    monkeypatch.setattr(idac_figures.spice_run, "run", fake)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING + CORE.format(ports=" ".join(idac_figures.core_ports() + idac_figures.range_ports())))
    return header, netlist, options


def test_range_deck_without_an_operating_point_is_run_again_under_the_sparse_solver(tmp_path, monkeypatch):
    header, netlist, options = fake_range_runs(tmp_path, monkeypatch, 1,
                                               "Error: The operating point could not be simulated successfully.")
    outputs, _, _ = idac_figures.run_ranges(header, netlist, 1.2, tmp_path / "run")
    assert options == [idac_figures.SWEEP_OPTIONS, idac_figures.RANGE_FALLBACK_OPTIONS]
    assert "klu" in options[0] and "sparse" in options[1]
    assert outputs == pytest.approx(range_outputs())
    header, netlist, options = fake_range_runs(tmp_path, monkeypatch, 0, "")
    idac_figures.run_ranges(header, netlist, 1.2, tmp_path / "run")
    assert options == [idac_figures.SWEEP_OPTIONS]


def test_range_deck_stops_at_another_error_or_a_second_failure(tmp_path, monkeypatch):
    header, netlist, options = fake_range_runs(tmp_path, monkeypatch, 1, "Error: no such file")
    with pytest.raises(idac_figures.FigureError, match="no such file"):
        idac_figures.run_ranges(header, netlist, 1.2, tmp_path / "run")
    assert len(options) == 1
    header, netlist, options = fake_range_runs(tmp_path, monkeypatch, 2,
                                               "Error: The operating point could not be simulated successfully.")
    with pytest.raises(idac_figures.FigureError, match="operating point"):
        idac_figures.run_ranges(header, netlist, 1.2, tmp_path / "run")
    assert len(options) == 2
