import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import logic_start  # noqa: E402

TRACE_HEADER = "# rx_logic trace\n# time_ns data edge vote kick integral_q8 code sync errors sigma vote_sum\n"


def test_start_file_words_and_checksum(tmp_path):
    path = tmp_path / "logic_start.txt"
    logic_start.write_start(path, band=3, code=600, integral=600 * 256 + 77, sigma=5, kick_gain=4,
                            trims=[0, 1, 2, 3, 60, 61, 62, 63], loop=False, cal=True, hold=9)
    values = [int(line.split("//")[0], 16) for line in path.read_text().splitlines()]
    assert values[0] == 1
    assert values[1:9] == [3, 600, 600 * 256 + 77, 5, 4, 0, 1, 9]
    assert values[9:17] == [0, 1, 2, 3, 60, 61, 62, 63]
    assert values[17] == sum(values[1:17]) & 0xFFFF
    assert len(values) == 18


def test_integral_defaults_to_the_code():
    words = dict(logic_start.start_words(code=700))
    assert words["integral"] == 700 * 256
    assert words["trim_s7"] == 32


@pytest.mark.parametrize("field, value", [("band", 16), ("code", 1024), ("kick_gain", 0),
                                          ("kick_gain", 5), ("sigma", 256), ("code", 1.5)])
def test_out_of_range_start_fails(field, value):
    with pytest.raises(ValueError, match=field):
        logic_start.start_words(**{field: value})


def test_wrong_trim_count_fails():
    with pytest.raises(ValueError, match="8 codes"):
        logic_start.start_words(trims=[32] * 7)


def test_trace_rows(tmp_path):
    path = tmp_path / "logic_trace.txt"
    path.write_text(TRACE_HEADER + "100.100 aaaa 5555 1 2 131076 514 0 0 4 16\n"
                    "108.100 00ff ff00 -1 -2 131072 510 1 3 0 -5\n")
    rows = logic_start.read_trace(path)
    assert rows[0]["data"] == 0xAAAA and rows[0]["edge"] == 0x5555
    assert rows[0]["kick"] == 2 and rows[1]["kick"] == -2
    assert rows[1]["vote_sum"] == -5 and rows[1]["errors"] == 3
    assert rows[1]["time_ns"] == pytest.approx(108.1)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no logic trace"):
        logic_start.read_trace(tmp_path / "logic_trace.txt")


def test_start_error_in_trace_fails(tmp_path):
    path = tmp_path / "logic_trace.txt"
    path.write_text("error: logic_start.txt missing or garbled\n")
    with pytest.raises(RuntimeError, match="garbled"):
        logic_start.read_trace(path)


@pytest.mark.parametrize("line", ["100.1 aaaa 5555 1 2 131076 514 0 0 4\n",
                                  "100.1 zzzz 5555 1 2 131076 514 0 0 4 16\n"])
def test_garbled_trace_fails(tmp_path, line):
    path = tmp_path / "logic_trace.txt"
    path.write_text(TRACE_HEADER + line)
    with pytest.raises(RuntimeError):
        logic_start.read_trace(path)


def test_empty_trace_fails(tmp_path):
    path = tmp_path / "logic_trace.txt"
    path.write_text(TRACE_HEADER)
    with pytest.raises(RuntimeError, match="no cycles"):
        logic_start.read_trace(path)
