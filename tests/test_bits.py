import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bits  # noqa: E402

CASES = Path(__file__).parent / "cases"


def sent():
    return bits.read_bits(CASES / "lane_sent_prbs7.txt")


def test_reads_all_bits():
    assert len(sent()) == 200


def test_one_flipped_bit_is_one_error():
    reference = sent()
    received = reference[7:]
    received[60] ^= 1
    assert bits.align(reference, received, skip=0, least=128) == (7, 1, 193)


def test_two_flipped_bits_are_two_errors():
    reference = sent()
    received = reference[7:]
    received[60] ^= 1
    received[61] ^= 1
    assert bits.align(reference, received, least=128)[1] == 2


def test_finds_shift_either_way():
    reference = sent()
    late = [0] * 9 + reference[:180]
    assert bits.align(reference, late, least=128)[:2] == (-9, 0)
    early = reference[23:]
    assert bits.align(reference, early, least=128)[:2] == (23, 0)


def test_skipped_bits_are_not_counted():
    reference = sent()
    received = reference[3:]
    received[2] ^= 1
    received[5] ^= 1
    assert bits.align(reference, received, skip=10, least=128) == (3, 0, 187)


def test_inverted_stream_is_all_errors():
    reference = sent()
    received = [1 - bit for bit in reference[5:]]
    shift, errors, checked = bits.align(reference, received, least=128)
    assert errors > checked // 3


def test_too_few_bits_fails():
    reference = sent()
    with pytest.raises(bits.BitError, match="compares 128 bits"):
        bits.align(reference, reference[:100], least=128)


def test_garbled_file_fails():
    with pytest.raises(bits.BitError, match="line 2"):
        bits.read_bits(CASES / "lane_bits_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(bits.BitError, match="no such file"):
        bits.read_bits(CASES / "lane_absent.txt")


def test_command_prints_figures(tmp_path, capsys):
    received = sent()[4:]
    received[100] ^= 1
    path = tmp_path / "received.txt"
    path.write_text("".join(map(str, received)))
    assert bits.main([str(CASES / "lane_sent_prbs7.txt"), str(path)]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 1" in out and "bit_shift = 4" in out


def test_command_fails_on_garbage(capsys):
    assert bits.main([str(CASES / "lane_sent_prbs7.txt"), str(CASES / "lane_bits_garbled.txt")]) == 1
    assert "line 2" in capsys.readouterr().err
