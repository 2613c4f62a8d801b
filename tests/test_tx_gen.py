import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import tx_gen  # noqa: E402
from prbs import prbs_bits, prbs_errors  # noqa: E402

CASES = ROOT / "tests" / "cases"


def crossing_offsets(signal, settings):
    """Crossings minus their nominal UI boundary, in UI, for rising and falling edges."""
    ui = settings.unit_interval
    boundaries = [k for k in range(1, len(signal.bits)) if signal.bits[k] != signal.bits[k - 1]]
    offsets = np.array([(t - settings.delay) / ui - k - signal.phase for t, k in zip(signal.crossings, boundaries)])
    rising = np.array(signal.rising)
    return offsets[rising], offsets[~rising]


def level_crossing(times, values, level, after):
    for k in range(1, len(times)):
        if times[k] > after and (values[k - 1] - level) * (values[k] - level) < 0:
            return times[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1])
    raise AssertionError("no crossing")


@pytest.mark.parametrize("index", [0, 1])
def test_edge_is_60ps_from_20_to_80_percent(index):
    tx = tx_gen.generate(bits=40, rj=0.0)
    victim = tx.pairs["victim"]
    times, values = victim.times, victim.differential
    crossing = victim.crossings[index]
    high, low = values.max(), values.min()
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    start = crossing - 100e-12
    first, second = (lower, upper) if victim.rising[index] else (upper, lower)
    edge = level_crossing(times, values, second, start) - level_crossing(times, values, first, start)
    assert edge == pytest.approx(60e-12, abs=0.2e-12)


def test_amplitude_into_100_ohm(tmp_path):
    tx = tx_gen.generate(bits=40)
    victim = tx.pairs["victim"].differential
    assert victim.max() - victim.min() == pytest.approx(1.6)
    path = tmp_path / "tx.inc"
    tx_gen.write_include(tx, path)
    text = path.read_text()
    body = text[text.index("vtx_vp "):text.index("rtx_vp ")]
    levels = {float(v) for v in re.findall(r"\d\.\d+e[-+]\d+ (\d\.\d+)", body)}
    assert levels == {0.4, 1.2}
    assert "rtx_vp tx_vp_oc vp_in 50" in text
    assert "rtx_a2n tx_a2n_oc a2n_in 50" in text


def test_amplitude_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    tx = tx_gen.generate(bits=12, rj=0.0, dcd=0.0)
    tx_gen.write_include(tx, tmp_path / "tx.inc")
    deck = tmp_path / "amplitude.sp"
    deck.write_text("tx amplitude into 100 ohm\n.include tx.inc\n"
                    "rload vp_in vn_in 100\nrcm vp_in 0 1meg\n"
                    "ra1 a1p_in a1n_in 100\nra2 a2p_in a2n_in 100\nra1c a1p_in 0 1meg\nra2c a2p_in 0 1meg\n"
                    ".control\ntran 1p 7n\nlet d = v(vp_in) - v(vn_in)\n"
                    "meas tran top max d\nmeas tran bottom min d\nprint top - bottom\n.endc\n.end\n")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    match = re.search(r"top - bottom = ([-+0-9.e]+)", result.stdout)
    assert match, result.stdout[-2000:] + result.stderr[-2000:]
    assert float(match.group(1)) == pytest.approx(0.8, rel=0.002)


def test_behavioural_sources_match_the_pwl_sources(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    tx = tx_gen.generate(bits=40, seed=3)
    tx_gen.write_include(tx, tmp_path / "b.inc", behavioural=True)
    tx_gen.write_include(tx, tmp_path / "v.inc", prefix="tv", nodes=("wp", "wn", "w1p", "w1n", "w2p", "w2n"))
    text = (tmp_path / "b.inc").read_text()
    assert "btx_vp tx_vp_oc 0 v=pwl(time," in text and " pwl(\n" not in text
    loads = "".join(f"r{a}{b} {a} {b} 100\nr{a}g {a} 0 1meg\n" for a, b in
                    (("vp_in", "vn_in"), ("a1p_in", "a1n_in"), ("a2p_in", "a2n_in"), ("wp", "wn"), ("w1p", "w1n"),
                     ("w2p", "w2n")))
    (tmp_path / "same.sp").write_text("b and v sources\n.include b.inc\n.include v.inc\n" + loads +
                                      ".control\ntran 1p 22n\nlet x = v(vp_in) - v(vn_in) - v(wp) + v(wn)\n"
                                      "let y = v(a2p_in) - v(w2p)\nmeas tran big max x\nmeas tran small min x\n"
                                      "meas tran aggressor max y\n.endc\n.end\n")
    result = subprocess.run([ngspice, "-b", "same.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = {name: float(value) for name, value in re.findall(r"^(big|small|aggressor)\s*=\s*([-+0-9.e]+)",
                                                              result.stdout, re.M)}
    assert set(found) == {"big", "small", "aggressor"}, result.stdout[-2000:] + result.stderr[-2000:]
    assert max(abs(value) for value in found.values()) < 1e-6


def test_quiet_behavioural_source_holds_its_level(tmp_path):
    tx = tx_gen.generate(bits=20, aggressors=False)
    tx_gen.write_include(tx, tmp_path / "tx.inc", behavioural=True)
    text = (tmp_path / "tx.inc").read_text()
    assert "btx_a1p tx_a1p_oc 0 v=pwl(time,\n+ 0.000000e+00, 0.800000, 1.000000e+00, 0.800000)\n" in text


def test_duty_cycle_distortion_shortens_ones():
    tx = tx_gen.generate(bits=2000, rj=0.0, dcd=0.05)
    rising, falling = crossing_offsets(tx.pairs["victim"], tx.settings)
    assert np.allclose(rising, 0.025) and np.allclose(falling, -0.025)


def test_random_jitter_statistics():
    tx = tx_gen.generate(bits=20000, dcd=0.0, rj=0.018)
    rising, falling = crossing_offsets(tx.pairs["victim"], tx.settings)
    offsets = np.concatenate([rising, falling])
    assert len(offsets) > 9000
    assert np.std(offsets) == pytest.approx(0.018, rel=0.05)
    assert abs(np.mean(offsets)) < 0.001


@pytest.mark.parametrize("ppm", [300.0, -300.0])
def test_ppm_sets_the_unit_interval(ppm, tmp_path):
    tx = tx_gen.generate(bits=100, ppm=ppm, rj=0.0, dcd=0.0)
    expected = 1 / (2e9 * (1 + ppm * 1e-6))
    assert tx.settings.unit_interval == pytest.approx(expected, rel=1e-12)
    path = tmp_path / "bits.txt"
    tx_gen.write_bits(tx, path)
    table = np.loadtxt(path)
    assert np.allclose(np.diff(table[:, 1]), expected, rtol=1e-6)
    # a faster far end has the shorter UI
    assert (expected < 500e-12) == (ppm > 0)
    assert list(table[:, 2].astype(int)) == tx.pairs["victim"].bits


def test_rate_of_2g4():
    tx = tx_gen.generate(rate=2.4e9, bits=50)
    assert tx.settings.unit_interval == pytest.approx(1 / 2.4e9)


def test_seed_repeats_and_new_seed_differs(tmp_path):
    paths = []
    for seed in (5, 5, 6):
        path = tmp_path / f"tx_{len(paths)}.inc"
        tx_gen.write_include(tx_gen.generate(bits=200, seed=seed), path)
        paths.append(path.read_text())
    assert paths[0] == paths[1]
    assert paths[0] != paths[2]
    same, other = tx_gen.generate(bits=200, seed=5), tx_gen.generate(bits=200, seed=6)
    assert same.pairs["victim"].bits == other.pairs["victim"].bits
    assert same.pairs["aggressor1"].phase != other.pairs["aggressor1"].phase


def test_aggressors_are_independent():
    tx = tx_gen.generate(bits=500)
    first, second = tx.pairs["aggressor1"], tx.pairs["aggressor2"]
    assert first.bits != second.bits
    assert first.bits != tx.pairs["victim"].bits
    assert 0 <= first.phase < 1 and 0 <= second.phase < 1 and first.phase != second.phase


def test_given_aggressor_phases_replace_the_drawn_ones_and_keep_the_jitter():
    drawn = tx_gen.generate(bits=300, seed=3, rj=0.018)
    for phases in ((0.2, 0.7), (0.7, 0.2)):
        given = tx_gen.generate(bits=300, seed=3, rj=0.018, aggressor_phases=phases)
        assert given.pairs["victim"].times.tolist() == drawn.pairs["victim"].times.tolist()
        for name, phase in zip(("aggressor1", "aggressor2"), phases):
            assert given.pairs[name].phase == phase
            assert given.pairs[name].bits == drawn.pairs[name].bits
            # the same jitter draws, so every edge moves by the change of phase alone
            shift = (np.array(given.pairs[name].crossings) - np.array(drawn.pairs[name].crossings))
            expected = (phase - drawn.pairs[name].phase) * given.settings.unit_interval
            assert np.allclose(shift, expected, rtol=0, atol=1e-18)


@pytest.mark.parametrize("phases", [(0.1,), (0.1, 0.2, 0.3), (0.1, 1.0), (-0.1, 0.2), (0.1, float("nan")),
                                    (True, 0.2), [0.1, 0.2], ("0.1", 0.2)])
def test_garbled_aggressor_phases_fail(phases):
    with pytest.raises(ValueError, match="aggressor_phases"):
        tx_gen.generate(bits=50, aggressor_phases=phases)


def test_quiet_aggressors_hold_common_mode(tmp_path):
    tx = tx_gen.generate(bits=50, aggressors=False)
    path = tmp_path / "tx.inc"
    tx_gen.write_include(tx, path)
    text = path.read_text()
    assert "vtx_a1p tx_a1p_oc 0 pwl(\n+ 0.000000e+00 0.800000\n+ )" in text


def test_pwl_times_increase(tmp_path):
    path = tmp_path / "tx.inc"
    tx_gen.write_include(tx_gen.generate(bits=400, rate=2.4e9, seed=3), path)
    for block in path.read_text().split("pwl(")[1:]:
        times = [float(t) for t in re.findall(r"(\d\.\d+e[-+]\d+) \d\.\d+", block.split(")")[0])]
        assert np.all(np.diff(times) > 0)


def test_victim_is_prbs7():
    bits = tx_gen.generate(bits=300).pairs["victim"].bits
    assert prbs_errors(bits, 7) == 0
    assert bits[:127] == bits[127:254]


@pytest.mark.parametrize("overrides, message", [
    ({"rate": -2e9}, "rate"),
    ({"rate": float("nan")}, "rate"),
    ({"bits": 1}, "bits"),
    ({"bits": 2.5}, "bits"),
    ({"dcd": -0.1}, "dcd"),
    ({"seed": -1}, "seed"),
    ({"edge": 200e-12}, "too slow"),
    ({"delay": 10e-12}, "delay"),
])
def test_garbled_parameters_fail(overrides, message):
    with pytest.raises(ValueError, match=message):
        tx_gen.generate(**overrides)


def test_command_line(tmp_path):
    script = str(ROOT / "tools" / "tx_gen.py")
    good = subprocess.run([sys.executable, script, "--rate", "2g", "--ppm", "300", "--bits", "20", "--delay", "1n",
                           "--out", str(tmp_path / "tx.inc"), "--bits-out", str(tmp_path / "bits.txt")],
                          capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert len(np.loadtxt(tmp_path / "bits.txt")) == 20
    for bad in (["--rate", "abc"], ["--bits", "0"], ["--rj", "1"]):
        result = subprocess.run([sys.executable, script, *bad, "--out", str(tmp_path / "x.inc"),
                                 "--bits-out", str(tmp_path / "x.txt")], capture_output=True, text=True)
        assert result.returncode != 0
        assert "error" in result.stderr


def test_prbs7_sequence():
    bits = prbs_bits(7, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[k] == bits[k - 7] ^ bits[k - 6] for k in range(7, 254))
    assert [int(b) for b in open(CASES / "tx_prbs7_first_bits.txt").read().split()] == bits[:32]


def test_prbs15_period():
    bits = prbs_bits(15, 2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384


def test_prbs_checker_counts_a_flipped_bit():
    bits = prbs_bits(7, 100)
    bits[50] ^= 1
    assert prbs_errors(bits, 7) == 3


@pytest.mark.parametrize("call", [
    lambda: prbs_bits(8, 10),
    lambda: prbs_bits(7, 10, state=0),
    lambda: prbs_errors([0, 1, 2] * 10, 7),
    lambda: prbs_errors([1] * 5, 7),
])
def test_prbs_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()


def test_victim_pattern_choice():
    bits = tx_gen.generate(bits=300, pattern="prbs9").pairs["victim"].bits
    assert prbs_errors(bits, 9) == 0
    assert prbs_errors(bits, 7) > 0
    with pytest.raises(ValueError, match="pattern"):
        tx_gen.generate(pattern="prbs8")
