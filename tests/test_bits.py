import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bits  # noqa: E402
import prbs  # noqa: E402

CASES = Path(__file__).parent / "cases"


def sent():
    return bits.read_bits(CASES / "lane_sent_prbs7.txt")


def long_sent():
    return prbs.prbs_bits(7, 400)


def test_reads_all_bits():
    assert len(sent()) == 200
    assert sent() == long_sent()[:200]


def test_one_flipped_bit_is_one_error():
    reference = long_sent()
    received = reference[7:307]
    received[60] ^= 1
    assert bits.align(reference, received, shifts=range(0, 90)) == (7, 1, 300 - 0)


def test_two_flipped_bits_are_two_errors():
    reference = long_sent()
    received = reference[7:307]
    received[60] ^= 1
    received[61] ^= 1
    assert bits.align(reference, received, shifts=range(0, 90))[1] == 2


def test_period_alias_keeps_its_errors():
    # the review's case: received from bit 110 with three flipped bits near its start aligned at
    # -17 (110 less one period) with no error, because the shift -17 left those bits out
    reference = long_sent()
    received = reference[110:360]
    for index in (2, 9, 15):
        received[index] ^= 1
    with pytest.raises(bits.BitError, match="whole period"):
        bits.align(reference, received, shifts=range(-100, 101))
    with pytest.raises(bits.BitError, match="before the first bit sent"):
        bits.align(reference, received, shifts=range(-60, 61))
    assert bits.align(reference, received, shifts=range(50, 170)) == (110, 3, 400 - 169)
    shift, errors, checked = bits.align(reference, received, skip=17, shifts=range(-17, 100))
    assert (shift, errors) == (-17, 0) and checked == 250 - 17


def test_every_shift_compares_the_same_bits():
    reference = long_sent()
    received = reference[40:360]
    received[290] ^= 1
    # the bit at 290 lies past the end that the latest shift reaches, so no shift sees it
    assert bits.align(reference, received, shifts=range(0, 120)) == (40, 0, 400 - 119)
    assert bits.align(reference, received, shifts=range(0, 60)) == (40, 1, 320)


def test_finds_shift_either_way():
    reference = long_sent()
    late = [0] * 9 + reference[:250]
    assert bits.align(reference, late, skip=9, shifts=range(-9, 60))[:2] == (-9, 0)
    early = reference[23:280]
    assert bits.align(reference, early, shifts=range(0, 100))[:2] == (23, 0)


def test_skipped_bits_are_not_counted():
    reference = long_sent()
    received = reference[3:253]
    received[2] ^= 1
    received[5] ^= 1
    assert bits.align(reference, received, skip=10, shifts=range(0, 40)) == (3, 0, 240)


def test_inverted_stream_is_all_errors():
    reference = long_sent()
    received = [1 - bit for bit in reference[5:300]]
    shift, errors, checked = bits.align(reference, received, shifts=range(0, 100))
    assert errors > checked // 3


def test_too_few_bits_fails():
    reference = long_sent()
    with pytest.raises(bits.BitError, match="fewer than 128"):
        bits.align(reference, reference[:100], shifts=range(0, 10))
    with pytest.raises(bits.BitError, match="no shift"):
        bits.align(reference, reference, shifts=[])


def test_garbled_file_fails():
    with pytest.raises(bits.BitError, match="line 2"):
        bits.read_bits(CASES / "lane_bits_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(bits.BitError, match="no such file"):
        bits.read_bits(CASES / "lane_absent.txt")


def test_command_prints_figures(tmp_path, capsys):
    received = long_sent()[4:300]
    received[100] ^= 1
    path = tmp_path / "received.txt"
    path.write_text("".join(map(str, received)))
    sent_path = tmp_path / "sent.txt"
    sent_path.write_text("".join(map(str, long_sent())))
    assert bits.main([str(sent_path), str(path)]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 1" in out and "bit_shift = 4" in out


def test_command_fails_on_garbage(capsys):
    assert bits.main([str(CASES / "lane_sent_prbs7.txt"), str(CASES / "lane_bits_garbled.txt")]) == 1
    assert "line 2" in capsys.readouterr().err
