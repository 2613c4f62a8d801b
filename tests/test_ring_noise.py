import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import link_bench  # noqa: E402
import ring_noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NoiseError = ring_noise.NoiseError

RING = """.subckt ring iin en kick b0 ph0 vdd vss
xbdiode iin iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode
xbleg vbp iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leg
xbpdiode vbp vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=32 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xenn iin enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ enable
xenp vbp en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ enable
xspp0 top_p0 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=20 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsnp0 bot_p0 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ring
"""

IDAC = ".subckt idac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 r0 r1 r2 iout iref vdd vss\n.ends idac\n"


def flat(level, low=1e3, high=1e9, per_decade=10):
    frequencies = np.logspace(math.log10(low), math.log10(high), round(math.log10(high / low)) * per_decade + 1)
    return frequencies, np.full(frequencies.size, level)


# jitter and phase noise

def test_flat_density_gives_its_closed_form():
    frequencies, density = flat(115.0)
    fc = ring_noise.HIGH_PASS_HZ
    span = math.atan(frequencies[-1] / fc) - math.atan(frequencies[0] / fc)
    exact = math.sqrt(115.0 ** 2 / (4 * math.pi ** 2 * fc) * span)
    assert ring_noise.jitter_cycles(frequencies, density) == pytest.approx(exact, rel=1e-5)
    assert exact == pytest.approx(math.sqrt(115.0 ** 2 / (8 * math.pi * fc)), rel=2e-3)


def test_jitter_in_unit_intervals():
    frequencies, density = flat(115.0)
    results = ring_noise.figures(frequencies, density, 4e9, 3.5e9)
    assert results["ring_jitter_hp3mhz_ui"] == pytest.approx(0.0529, rel=0.01)
    doubled = ring_noise.figures(frequencies, 2 * density, 4e9, 3.5e9)
    assert doubled["ring_jitter_hp3mhz_ui"] != pytest.approx(0.0529, rel=0.01)


def test_phase_noise_and_densities_at_the_offsets():
    frequencies, density = flat(115.0)
    results = ring_noise.figures(frequencies, density, 4e9, 3.5e9)
    assert results["ring_pn_dbc_1mhz"] == pytest.approx(10 * math.log10(115.0 ** 2 / 2e12), abs=1e-9)
    assert results["ring_pn_dbc_1mhz"] == pytest.approx(-81.80, abs=0.01)
    assert results["ring_fm_noise_hz_3mhz"] == pytest.approx(115.0)
    assert results["ring_dfdv_iin_mhz_per_mv"] == pytest.approx(4.0)
    assert results["ring_dfdv_vbp_mhz_per_mv"] == pytest.approx(3.5)


def test_falling_density_gives_its_closed_form():
    # a density of 1/f is exact under log-log interpolation, and S/(f^2 (f^2 + fc^2)) has a closed integral
    low, high, fc = 1e3, 1e9, ring_noise.HIGH_PASS_HZ
    level = 2e9
    frequencies = np.array([low, high])
    density = level / frequencies
    integral = ((1 / low - 1 / high) - (math.atan(high / fc) - math.atan(low / fc)) / fc) / fc ** 2
    exact = math.sqrt(level ** 2 / (4 * math.pi ** 2) * integral)
    assert ring_noise.jitter_cycles(frequencies, density) == pytest.approx(exact, rel=1e-4)


def test_high_pass_weights_the_noise_above_its_corner():
    frequencies = np.array([1e3, 1e4, 2e4, 5e6, 1e7, 1e8, 2e8, 1e9])
    low = ring_noise.jitter_cycles(frequencies, np.array([400.0, 400.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]))
    high = ring_noise.jitter_cycles(frequencies, np.array([1.0, 1.0, 1.0, 1.0, 400.0, 400.0, 1.0, 1.0]))
    assert high > 5 * low


def test_log_log_interpolation_at_a_known_point():
    frequencies = np.array([1e6, 1e7])
    density = np.array([100.0, 10.0])
    assert ring_noise.loglog(frequencies, density, 3e6) == pytest.approx(100.0 / 3)
    assert ring_noise.loglog(frequencies, density, 1e7) == pytest.approx(10.0)
    with pytest.raises(NoiseError, match="outside"):
        ring_noise.loglog(frequencies, density, 2e7)


def test_no_phase_noise_from_a_zero_density():
    with pytest.raises(NoiseError, match="no phase noise"):
        ring_noise.phase_noise_dbc(0.0, 1e6)


# gains

IIN = np.array([0.490, 0.491, 0.492])
VBP = np.array([0.5800, 0.5788, 0.5776])
RING_HZ = np.array([496e6, 500e6, 504e6])


def test_gains_from_three_points():
    gain_iin, gain_vbp = ring_noise.gains(IIN, VBP, RING_HZ, 1.2)
    assert gain_iin == pytest.approx(4e9, rel=1e-6)
    assert gain_vbp == pytest.approx(4e6 / 1.2e-3, rel=1e-6)


def test_gains_from_the_first_run_and_a_table():
    iin, vbp, current = ring_noise.read_points(CASES / "ring_noise_points.txt")
    assert current[1] == pytest.approx(107.242e-6, rel=1e-5)
    table = np.full((16, 1024), 4e8)
    table[8, [480, 512, 544]] = [4.96e8, 5.00e8, 5.04e8]
    f0, frequencies = ring_noise.table_frequencies(table)
    assert f0 == 5.00e8
    gain_iin, gain_vbp = ring_noise.gains(iin, vbp, frequencies, 1.2)
    assert gain_iin == pytest.approx(8e6 / (iin[2] - iin[0]), rel=0.01)
    assert gain_vbp == pytest.approx(8e6 / (vbp[0] - vbp[2]), rel=0.01)


def test_swapped_nodes_fail():
    with pytest.raises(NoiseError, match=r"V\(iin\) does not rise"):
        ring_noise.gains(VBP, IIN, RING_HZ, 1.2)


def test_swapped_sign_fails():
    with pytest.raises(NoiseError, match="frequency does not rise"):
        ring_noise.gains(IIN, VBP, RING_HZ[::-1], 1.2)
    with pytest.raises(NoiseError, match=r"vdd - V\(vbp\) does not rise"):
        ring_noise.gains(IIN, 1.2 - VBP, RING_HZ, 1.2)


def test_cut_operating_points_fail():
    with pytest.raises(NoiseError, match="not 3 of 4"):
        ring_noise.read_points(CASES / "ring_noise_points_cut.txt")


def test_kept_range_beside_the_table(tmp_path):
    (tmp_path / "ring_ranges.csv").write_text((CASES / "link_ring_ranges.csv").read_text())
    assert ring_noise.kept_range(tmp_path / "ring_table.csv") == 3
    (tmp_path / "ring_ranges.csv").write_text((CASES / "link_ring_ranges_garbled.csv").read_text())
    with pytest.raises(NoiseError, match="ring_ranges.csv"):
        ring_noise.kept_range(tmp_path / "ring_table.csv")
    (tmp_path / "ring_ranges.csv").unlink()
    with pytest.raises(NoiseError, match="cannot read"):
        ring_noise.kept_range(tmp_path / "ring_table.csv")


def test_range_outside_the_trim_fails(tmp_path):
    with pytest.raises(NoiseError, match="range 8 is outside"):
        ring_noise.measure("header", "cells", 1.2, 8, CASES / "ring_noise_garbled.csv", tmp_path)


def test_table_without_band_8_fails():
    with pytest.raises(NoiseError, match="no band 8"):
        ring_noise.table_frequencies(np.full((8, 1024), 5e8))


# device copy

STACK = [
    "xbpdiode_ring vbp vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=32 as=0.85p ad=0.85p ps=5.68u pd=5.68u",
    "xbleg_ring vbp iin 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
    "xbdiode_ring iin iin 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
]


def test_stack_in_schematic_order():
    assert sorted(ring_noise.stack_lines(RING)) == sorted(STACK)


def test_stack_in_extracted_order_is_turned_round():
    devices = ring_noise.stack_lines((CASES / "ring_noise_extracted.spice").read_text())
    assert devices == [
        "X7_ring vbp vbp vdd vdd sg13_lv_pmos as=5.0e-13 ps=3.1e-06 ad=4.8e-13 pd=2.9e-06 w=2.5u l=0.5u m=32",
        "X54_ring vbp iin 0 0 sg13_lv_nmos as=2.0e-13 ps=1.5e-06 ad=1.9e-13 pd=1.4e-06 w=1u l=0.5u m=32",
        "X64_ring iin iin 0 0 sg13_lv_nmos as=2.3e-13 ps=1.7e-06 ad=1.9e-13 pd=1.4e-06 w=1u l=0.5u m=8",
    ]


def test_stack_without_its_leg_fails():
    with pytest.raises(NoiseError, match="gate iin drain vbp"):
        ring_noise.stack_lines(RING.replace("xbleg vbp iin vss", "xbleg vbq iin vss"))


def test_stack_device_off_the_rails_fails():
    with pytest.raises(NoiseError, match="not tied to vss or vdd"):
        ring_noise.stack_lines(RING.replace("xbpdiode vbp vbp vdd vdd", "xbpdiode vbp vbp vdd2 vdd"))


def test_decks_hold_the_lane_lines_on_one_supply(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING + IDAC)
    header = tmp_path / "header.spice"
    header.write_text("* typ\n")
    points = ring_noise.points_deck(header, netlist, 1.2, 4)
    noise = ring_noise.noise_deck(header, netlist, 1.2, 4, 4e9, 3.5e9)
    for deck in (points, noise):
        lines = deck.splitlines()
        assert [line for line in lines if line.startswith("v") and " vdd 0 " in line] == ["vsupply vdd 0 dc 1.2 ac 1"]
        assert "vdd_bias" not in deck and "klu" not in deck
        assert "xbias ictle iref vdd 0 bias" in lines
        assert "xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 r0 r1 r2 iout iref vdd 0 idac" in lines
        assert "cw_iref iref 0 30f" in lines and "cw_iout iout 0 10f" in lines
        assert "xdriver2 r2 vdd vdd 0 sg13g2_buf_1" in lines and "xdriver0 r0 0 vdd 0 sg13g2_buf_1" in lines
        assert all(line in lines for line in STACK)
        assert not any(line.startswith(("xspp0", "xsnp0", "xenn", "xenp")) for line in lines)
    assert "vindex index 0 0" in points and "dc vindex 0 2 1" in points
    assert "vindex index 0 1" in noise
    assert "e1 fm mid iin 0 2.000000000e+09" in noise and "e2 mid 0 vdd vbp 1.750000000e+09" in noise
    assert ".option sparse" in noise


# files

def test_csv_written_and_read_back(tmp_path):
    frequencies, density = flat(2.3e-7)
    density[30:] = 1e-7
    path = ring_noise.write_csv(tmp_path / "ring_noise.csv", frequencies, density)
    assert path.read_text().splitlines()[0] == "frequency_hz,fractional_fm_per_rthz"
    read_frequencies, read_density = ring_noise.read_csv(path)
    assert read_frequencies == pytest.approx(frequencies, rel=1e-6)
    assert read_density == pytest.approx(density, rel=1e-6)


def test_csv_writer_refuses_a_zero_density(tmp_path):
    frequencies, density = flat(2.3e-7)
    density[5] = 0
    with pytest.raises(NoiseError, match="not positive"):
        ring_noise.write_csv(tmp_path / "ring_noise.csv", frequencies, density)
    assert not (tmp_path / "ring_noise.csv").exists()


@pytest.mark.parametrize("name, message", [
    ("ring_noise_garbled.csv", "garbled row"),
    ("ring_noise_unsorted.csv", "not positive and rising"),
    ("ring_noise_negative.csv", "density is not positive"),
    ("ring_noise_one_row.csv", "two or more"),
    ("ring_noise_no_header.csv", "header"),
    ("ring_noise_missing.csv", "cannot read"),
])
def test_bad_csv_fails(name, message):
    with pytest.raises(NoiseError, match=message):
        ring_noise.read_csv(CASES / name)


def test_spectrum_over_the_span(tmp_path):
    frequencies, density = flat(120.0)
    np.savetxt(tmp_path / "ring_fm.txt", np.column_stack([frequencies, density]))
    read_frequencies, read_density = ring_noise.read_spectrum(tmp_path / "ring_fm.txt")
    assert read_frequencies[0] == pytest.approx(1e3) and read_density[-1] == pytest.approx(120.0)
    np.savetxt(tmp_path / "ring_fm.txt", np.column_stack([frequencies / 10, density]))
    with pytest.raises(NoiseError, match="not 1000 to 1e\\+09"):
        ring_noise.read_spectrum(tmp_path / "ring_fm.txt")


@pytest.mark.parametrize("name, message", [
    ("ring_noise_fm_cut.txt", "12 rows"),
    ("ring_noise_fm_garbled.txt", "garbled"),
    ("ring_noise_fm_missing.txt", "missing"),
])
def test_cut_or_garbled_spectrum_fails(name, message):
    with pytest.raises(NoiseError, match=message):
        ring_noise.read_spectrum(CASES / name)


def test_noise_run_repeats_the_first_operating_point():
    log = (CASES / "ring_noise_run.log").read_text()
    assert ring_noise.noise_point(log, 0.49263, 0.58259) == pytest.approx([0.492629, 0.582588])
    with pytest.raises(NoiseError, match="not the first run's"):
        ring_noise.noise_point(log, 0.49263, 0.58300)
    with pytest.raises(NoiseError, match="not the first run's"):
        ring_noise.noise_point(log, 0.58259, 0.49263)


@pytest.mark.parametrize("name, message", [
    ("ring_noise_run_cut.log", "printed 0 operating points"),
    ("ring_noise_run_garbled.log", "garbled"),
])
def test_cut_or_garbled_noise_log_fails(name, message):
    with pytest.raises(NoiseError, match=message):
        ring_noise.noise_point((CASES / name).read_text(), 0.49263, 0.58259)


def test_one_point_density(tmp_path):
    (tmp_path / "ring_iin.txt").write_text(" 1.00000000e+06  3.50354e-08 \n")
    assert ring_noise.read_point(tmp_path / "ring_iin.txt") == pytest.approx(3.50354e-08)
    (tmp_path / "ring_iin.txt").write_text(" 1.00000000e+05  3.50354e-08 \n")
    with pytest.raises(NoiseError, match="not one noise point"):
        ring_noise.read_point(tmp_path / "ring_iin.txt")


# breakdown

def test_shares_by_block():
    shares = ring_noise.shares(ring_noise.read_raw_point(CASES / "ring_noise_parts.raw"))
    assert shares == pytest.approx({"bias": 60.0, "idac": 30.0, "ring": 10.0})


def test_parts_that_miss_the_total_fail():
    vectors = ring_noise.read_raw_point(CASES / "ring_noise_parts.raw")
    vectors["onoise_spectrum"] = 50.0
    with pytest.raises(NoiseError, match="add up"):
        ring_noise.shares(vectors)


@pytest.mark.parametrize("name, message", [
    ("ring_noise_parts_cut.raw", "holds 13 of 17 values"),
    ("ring_noise_parts_outside.raw", "outside the clock path"),
    ("ring_noise_points.txt", "not an ascii rawfile"),
])
def test_bad_parts_fail(name, message):
    with pytest.raises(NoiseError, match=message):
        ring_noise.shares(ring_noise.read_raw_point(CASES / name))


# model inputs

def test_spectrum_is_copied_into_the_inputs(tmp_path):
    frequencies, density = flat(2.3e-7)
    spectrum = ring_noise.write_csv(tmp_path / "ring_noise.csv", frequencies, density)
    inputs = tmp_path / "inputs"
    inputs.mkdir()
    link_bench.noise_input(spectrum, inputs)
    assert (inputs / "ring_noise.csv").read_text() == spectrum.read_text()


def test_garbled_spectrum_is_not_copied(tmp_path):
    inputs = tmp_path / "inputs"
    inputs.mkdir()
    with pytest.raises(NoiseError, match="garbled"):
        link_bench.noise_input(CASES / "ring_noise_garbled.csv", inputs)
    assert not (inputs / "ring_noise.csv").exists()
