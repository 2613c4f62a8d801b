import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import link_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CELLS = Path(__file__).resolve().parent.parent / "cells"


def corner_env(monkeypatch, tmp_path, process, temperature, netlist):
    values = {"SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": temperature,
              "SIGNOFF_PROCESS": process, "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_HEADER": str(CASES / "eye_header_slow.spice"), "SIGNOFF_NETLIST": str(netlist)}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return link_bench.Corner()


# the demux as signoff writes it: its own subcircuits first, the top holding only instances
DEMUX = """.subckt demux_flop d qb ck vdd vss
xp1 n1 d vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends demux_flop
.subckt demux d0 qb0 ph0 vdd vss
xflop0 d0 qb0 ph0 vdd vss demux_flop
.ends demux
"""


def all_cells(tmp_path, demux=DEMUX):
    path = tmp_path / "cells.spice"
    path.write_text("".join((CELLS / f"{cell}.sp").read_text() for cell in link_bench.BLOCKS if cell != "demux")
                    + demux)
    return path


def test_slow_corner_with_every_block_passes(monkeypatch, tmp_path):
    corner_env(monkeypatch, tmp_path, "ss", "105", all_cells(tmp_path)).check()


def test_header_of_another_corner_fails(monkeypatch, tmp_path):
    with pytest.raises(link_bench.BenchError, match="ff MOS corner"):
        corner_env(monkeypatch, tmp_path, "ff", "105", all_cells(tmp_path)).check()
    with pytest.raises(link_bench.BenchError, match="temperature -40"):
        corner_env(monkeypatch, tmp_path, "ss", "-40", all_cells(tmp_path)).check()


def test_block_of_instances_without_kit_devices_fails(monkeypatch, tmp_path):
    netlist = all_cells(tmp_path, DEMUX.replace("sg13_lv_pmos", "pmos_ideal"))
    with pytest.raises(link_bench.BenchError, match="demux .* holds no kit device"):
        corner_env(monkeypatch, tmp_path, "ss", "105", netlist).check()


def test_netlist_without_a_block_fails(monkeypatch, tmp_path):
    with pytest.raises(link_bench.BenchError, match="no subcircuit ctle"):
        corner_env(monkeypatch, tmp_path, "ss", "105", CASES / "eye_cells_no_ctle.spice").check()


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(link_bench.BenchError, match="SIGNOFF_HEADER"):
        link_bench.Corner()


def test_searches_read_every_step_once():
    lines, stop, delays_from = link_bench.search_control(1.2, 1.0)
    echoes = [line for line in lines if line.startswith("echo search_step")]
    assert len(echoes) == len(link_bench.SEARCHES) * link_bench.SEARCH_STEPS
    assert lines[-1] == "echo search_done"
    # the first level of the untrimmed search is 0, the middle of a range symmetric about it
    assert "let low = -0.02" in lines and "let high = 0.02" in lines
    assert delays_from < stop - link_bench.DELAY_CYCLES * link_bench.RING_PERIOD


BATHTUB = "aggressor_seed,shift_ui,log10_ber\n1,-0.020,-40.1\n1,0.000,-52.3\n1,0.020,-38.7\n2,0.000,-47.0\n"


def fake_model(tmp_path, status, write_start, bathtub=BATHTUB):
    script = tmp_path / "gauro_model"
    start = 'mkdir -p "$3" && echo "band = 8" > "$3/lane_start.txt"' if write_start else "true"
    if bathtub is not None:
        (tmp_path / "bathtub_written.csv").write_text(bathtub)
        start += f' && cp {tmp_path / "bathtub_written.csv"} "$3/bathtub.csv"'
    script.write_text(f"#!/bin/sh\n{start}\ncat {CASES / 'link_figures.txt'}\nexit {status}\n")
    script.chmod(0o755)
    return script


class Folder:
    def __init__(self, path):
        self.folder = path
        self.cpu = {}


def test_model_figures_and_start_file(monkeypatch, tmp_path):
    monkeypatch.setattr(link_bench, "MODEL_BINARY", fake_model(tmp_path, 0, True))
    figures, start = link_bench.run_model(Folder(tmp_path), tmp_path)
    assert figures["lock_time_us"] == 71.5 and start.read_text() == "band = 8\n"


def test_bathtub_rows_are_read_in_order_of_the_file(tmp_path):
    path = tmp_path / "bathtub.csv"
    path.write_text(BATHTUB)
    rows = link_bench.check_bathtub(path)
    assert rows[0] == (1, -0.02, -40.1) and rows[-1] == (2, 0.0, -47.0) and len(rows) == 4


def test_model_without_its_bathtub_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(link_bench, "MODEL_BINARY", fake_model(tmp_path, 0, True, bathtub=None))
    with pytest.raises(link_bench.BenchError, match="no .*bathtub.csv"):
        link_bench.run_model(Folder(tmp_path), tmp_path)


@pytest.mark.parametrize("text, message", [
    ("seed,shift,rate\n1,0.000,-52.3\n", "header"),
    ("aggressor_seed,shift_ui,log10_ber\n1,0.000,x\n", "not a row"),
    ("aggressor_seed,shift_ui,log10_ber\n1,0.000\n", "not a row"),
    ("aggressor_seed,shift_ui,log10_ber\n1,0.000,3.0\n", "not a row"),
    ("aggressor_seed,shift_ui,log10_ber\n1,0.000,-52.3\n2,0.020,-47.0\n", "shift 0"),
    ("aggressor_seed,shift_ui,log10_ber\n", "shift 0"),
])
def test_garbled_bathtub_fails(monkeypatch, tmp_path, text, message):
    monkeypatch.setattr(link_bench, "MODEL_BINARY", fake_model(tmp_path, 0, True, bathtub=text))
    with pytest.raises(link_bench.BenchError, match=message):
        link_bench.run_model(Folder(tmp_path), tmp_path)


def test_model_that_never_locked_has_figures_but_no_start(monkeypatch, tmp_path):
    monkeypatch.setattr(link_bench, "MODEL_BINARY", fake_model(tmp_path, 1, False))
    figures, start = link_bench.run_model(Folder(tmp_path), tmp_path)
    assert figures["margin_ui_1e15"] == 0.182 and start is None
    with pytest.raises(link_bench.BenchError, match="never locked"):
        link_bench.lane_stage(start, figures)


def test_model_that_kept_another_range_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(link_bench, "MODEL_BINARY", fake_model(tmp_path, 3, False))
    with pytest.raises(link_bench.BenchError, match="exited with 3"):
        link_bench.run_model(Folder(tmp_path), tmp_path)


def test_model_that_fails_or_writes_no_start_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(link_bench, "MODEL_BINARY", fake_model(tmp_path, 2, True))
    with pytest.raises(link_bench.BenchError, match="exited with 2"):
        link_bench.run_model(Folder(tmp_path), tmp_path)
    monkeypatch.setattr(link_bench, "MODEL_BINARY", fake_model(tmp_path, 0, False))
    with pytest.raises(link_bench.BenchError, match="no .*lane_start.txt"):
        link_bench.run_model(Folder(tmp_path), tmp_path)



def ring_folder(monkeypatch, tmp_path, ranges=True):
    """A ring folder with the small table of two bands and four codes, and the range probes beside it."""
    check = link_bench.mi.check_ring_table
    monkeypatch.setattr(link_bench.mi, "check_ring_table", lambda path: check(path, bands=2, codes=4))
    folder = tmp_path / "ring"
    folder.mkdir()
    (folder / "ring_table.csv").write_text((CASES / "link_ring_table_small.csv").read_text())
    if ranges:
        (folder / "ring_ranges.csv").write_text((CASES / ranges).read_text())
    inputs = tmp_path / "inputs"
    inputs.mkdir()
    return folder / "ring_table.csv", inputs


def test_ring_inputs_copy_the_table_and_its_ranges(monkeypatch, tmp_path):
    table, inputs = ring_folder(monkeypatch, tmp_path, "link_ring_ranges.csv")
    frequencies, ranges = link_bench.ring_inputs(table, inputs)
    assert frequencies[1, 3] == pytest.approx(4.5e8 * 1.1 * 1.0009, rel=1e-6)
    assert ranges["kept"] == 3
    assert (inputs / "ring_ranges.csv").read_text() == (CASES / "link_ring_ranges.csv").read_text()
    assert (inputs / "ring_table.csv").read_text() == table.read_text()


def test_ring_inputs_without_ranges_fail(monkeypatch, tmp_path):
    table, inputs = ring_folder(monkeypatch, tmp_path, None)
    with pytest.raises(link_bench.mi.InputError, match="ring_ranges.csv: no such file"):
        link_bench.ring_inputs(table, inputs)
    assert not (inputs / "ring_ranges.csv").exists()


def test_ring_inputs_with_garbled_ranges_fail(monkeypatch, tmp_path):
    table, inputs = ring_folder(monkeypatch, tmp_path, "link_ring_ranges_garbled.csv")
    with pytest.raises(link_bench.mi.InputError, match="garbled"):
        link_bench.ring_inputs(table, inputs)
