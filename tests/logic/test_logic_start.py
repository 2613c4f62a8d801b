import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
LOGIC_CASES = Path(__file__).resolve().parent.parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import logic_start  # noqa: E402


def hex_values(path):
    return [int(line.split("//")[0], 16) for line in path.read_text().splitlines()]


def test_convert_keeps_the_logic_fields_in_order(tmp_path):
    start = logic_start.convert(LOGIC_CASES / "lane_start_typ.txt", tmp_path / "logic_start.txt")
    values = hex_values(tmp_path / "logic_start.txt")
    assert values[0] == 3
    assert values[1:6] == [11, 447, 114563, 17, 2]
    assert values[6:14] == [30, 33, 32, 29, 35, 31, 32, 34]
    assert values[14:16] == [1, 3]
    assert values[16] == sum(values[1:16]) & 0xFFFF
    assert len(values) == 17
    assert start["range"] == 3
    assert start["phase_ui"] == pytest.approx(-0.08)
    assert start["corner"] == "typ"
    assert start["ring_f_hz"] == pytest.approx(500.15e6)


def test_lane_start_round_trip(tmp_path):
    start = logic_start.default_start(band=3, code=700, trim5=63, locked=1, range=6)
    assert start["integral_q8"] == 700 * 256
    logic_start.write_lane_start(tmp_path / "lane_start.txt", start)
    assert "range = 6\n" in (tmp_path / "lane_start.txt").read_text()
    assert logic_start.read_lane_start(tmp_path / "lane_start.txt") == start


def test_default_start_is_range_4():
    assert logic_start.default_start()["range"] == 4


def test_garbled_lane_start_fails():
    with pytest.raises(RuntimeError, match="unreadable"):
        logic_start.read_lane_start(CASES / "lane_start_garbled.txt")


def test_missing_lane_start_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no start file"):
        logic_start.read_lane_start(tmp_path / "lane_start.txt")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("sigma = 17\n", ""), "missing fields sigma"),
    (lambda text: text + "hold = 3\n", "unknown field hold"),
    (lambda text: text + "band = 4\n", "given twice"),
    (lambda text: text.replace("code = 447", "code = 1024"), "code = 1024"),
    (lambda text: text.replace("kick_gain = 2", "kick_gain = 0"), "kick_gain = 0"),
    (lambda text: text.replace("trim3 = 29", "trim3 = 64"), "trim3 = 64"),
    (lambda text: text.replace("phase_ui = -0.08", "phase_ui = nan"), "unreadable"),
    (lambda text: text.replace("locked = 1", "locked"), "name = value"),
    (lambda text: text.replace("range = 3\n", ""), "missing fields range"),
    (lambda text: text.replace("range = 3", "range = 8"), "range = 8"),
    (lambda text: text.replace("range = 3", "range = -1"), "range = -1"),
    (lambda text: text.replace("range = 3", "range = 2.5"), "unreadable"),
])
def test_bad_lane_start_fails(tmp_path, edit, message):
    path = tmp_path / "lane_start.txt"
    path.write_text(edit((LOGIC_CASES / "lane_start_typ.txt").read_text()))
    with pytest.raises(RuntimeError, match=message):
        logic_start.read_lane_start(path)


def test_unknown_start_field_fails():
    with pytest.raises(ValueError, match="hold"):
        logic_start.default_start(hold=0)


def test_non_integer_start_fails():
    with pytest.raises(ValueError, match="code"):
        logic_start.start_words(logic_start.default_start(code=1.5, integral_q8=300))


def test_trace_rows():
    rows = logic_start.read_trace(LOGIC_CASES / "logic_trace_preset.txt")
    assert len(rows) == 2
    assert rows[0]["time_ns"] == pytest.approx(22.5)
    assert rows[0]["data"] == 0xA5C3 and rows[0]["edge"] == 0x5A3C
    assert rows[1]["vote"] == 1 and rows[1]["kick_step"] == 2 and rows[1]["vote_sum"] == 3
    assert rows[1]["integral_q8"] == 114567 and rows[0]["trim4"] == 35


def test_first_row_matches_the_start_file():
    rows = logic_start.read_trace(LOGIC_CASES / "logic_trace_preset.txt")
    start = logic_start.read_lane_start(LOGIC_CASES / "lane_start_typ.txt")
    assert logic_start.compare_first_row(rows, start) == []


def test_first_row_names_each_difference():
    rows = logic_start.read_trace(LOGIC_CASES / "logic_trace_preset.txt")
    start = logic_start.read_lane_start(LOGIC_CASES / "lane_start_typ.txt")
    assert logic_start.compare_first_row(rows, dict(start, code=448, trim3=30)) == ["code", "trim3"]
    assert logic_start.compare_first_row(rows, dict(start, range=4)) == ["range"]
    assert logic_start.compare_first_row(rows, dict(start, integral_q8=114563 - 1)) == ["integral_q8"]
    assert logic_start.compare_first_row(rows[1:], start) == ["code", "integral_q8", "sigma"]
    assert logic_start.compare_first_row([dict(rows[0], step=0, locked=0)], start) == ["locked", "step"]


def test_first_row_of_no_trace_fails():
    with pytest.raises(RuntimeError, match="no cycles"):
        logic_start.compare_first_row([], logic_start.default_start())


def test_missing_trace_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no logic trace"):
        logic_start.read_trace(tmp_path / "logic_trace.txt")


def test_start_error_in_trace_fails(tmp_path):
    path = tmp_path / "logic_trace.txt"
    path.write_text("error: logic_start.txt missing or garbled\n")
    with pytest.raises(RuntimeError, match="garbled"):
        logic_start.read_trace(path)


@pytest.mark.parametrize("edit", [lambda line: line.rsplit(" ", 1)[0],
                                  lambda line: line.replace("a5c3", "zzzz")])
def test_garbled_trace_fails(tmp_path, edit):
    lines = (LOGIC_CASES / "logic_trace_preset.txt").read_text().splitlines()
    lines[2] = edit(lines[2])
    path = tmp_path / "logic_trace.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError):
        logic_start.read_trace(path)


def test_empty_trace_fails(tmp_path):
    path = tmp_path / "logic_trace.txt"
    path.write_text("".join((LOGIC_CASES / "logic_trace_preset.txt").read_text().splitlines(True)[:2]))
    with pytest.raises(RuntimeError, match="no cycles"):
        logic_start.read_trace(path)


def test_io_netlist_file_is_the_generated_one():
    assert (ROOT / "lane" / "rx_logic_io.sp").read_text() == logic_start.io_netlist()


def test_io_netlist_ports_in_order():
    text = logic_start.io_netlist().replace("\n+", "")
    ports = text.splitlines()[0].split()[2:]
    assert ports[ports.index("kick") + 1] == "ring_en"
    assert ports[ports.index("b3") + 1:ports.index("kick")] == ["r0", "r1", "r2"]
    assert ports[:4] == ["refclk", "por_n", "clk250", "clk125"]
    assert ports[-2:] == ["vdd", "vss"] and len(ports) == 20 + 69 + 2


def test_io_netlist_drives_the_range_through_kit_buffers():
    lines = logic_start.io_netlist().splitlines()
    for bit in range(3):
        assert any(line.startswith(f"xd_r{bit} r{bit} r{bit}_a vdd vss sg13g2_buf_1 $") for line in lines)
    bridged = " ".join(lines).split("adac [")[1].split("]")[0].split()
    assert bridged[bridged.index("b3_o") + 1:bridged.index("kick_o")] == ["r0_o", "r1_o", "r2_o"]


def test_cosim_wrapper_reads_the_range_entry():
    text = (ROOT / "rtl" / "sim" / "rx_logic_cosim.sv").read_text()
    assert f"localparam int FORMAT = {logic_start.FORMAT};" in text
    assert f"localparam int ENTRIES = {len(logic_start.LOGIC_FIELDS) + 2};" in text
    assert ".preset_range(start[15][2:0])" in text
    assert [name for name, _, _ in logic_start.LOGIC_FIELDS].index("range") == 14


def test_shared_trims_tie_each_level_to_one_buffer():
    start = logic_start.default_start(trim0=1, trim7=62)
    text = logic_start.io_netlist(start)
    drivers = [line for line in text.splitlines() if line.startswith("xd_")]
    assert len(drivers) == 21 + 2
    assert "xd_trim1 s0t0 s0t0_a" in text and "xd_trim0 s0t1 s0t1_a" in text
    ties = [line.split()[1:3] for line in text.splitlines() if line.startswith("vtie_")]
    assert len(ties) == 46
    assert ["s7t1", "s0t0"] in ties and ["s7t0", "s0t1"] in ties and ["s1t5", "s0t0"] in ties
    assert ["s1t0", "s0t1"] in ties


def test_changed_trims_names_each_trim_that_moves():
    rows = logic_start.read_trace(LOGIC_CASES / "logic_trace_preset.txt")
    start = logic_start.read_lane_start(LOGIC_CASES / "lane_start_typ.txt")
    assert logic_start.changed_trims(rows, start) == []
    moved = [rows[0], dict(rows[1], trim2=40, trim6=0)]
    assert logic_start.changed_trims(moved, start) == ["trim2", "trim6"]


def test_trace_carries_the_range():
    rows = logic_start.read_trace(LOGIC_CASES / "logic_trace_preset.txt")
    assert [row["range"] for row in rows] == [3, 3]
    assert rows[0]["band"] == 11 and rows[0]["code"] == 447
