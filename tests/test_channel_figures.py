import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from channel_figures import ChannelDataError, channel_figures, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQS = np.arange(4001) * 10e6
CORNER = 1e9
TAU = 1 / (2 * np.pi * CORNER)


def write_ac(path, response):
    table = np.column_stack([FREQS, response.real, response.imag])
    np.savetxt(path, table)


def trapezoid(time, start=1e-9, ramp=100e-12, top=400e-12, height=0.8):
    corners = [0.0, start, start + ramp, start + ramp + top, start + 2 * ramp + top, time[-1]]
    return np.interp(time, corners, [0, 0, height, height, 0, 0])


def rc_response(time, stimulus):
    """Exact first-order response to a piecewise-linear stimulus on the sample grid."""
    output = np.zeros_like(stimulus)
    for n in range(1, len(time)):
        step = time[n] - time[n - 1]
        slope = (stimulus[n] - stimulus[n - 1]) / step
        decay = np.exp(-step / TAU)
        settled = stimulus[n - 1] - slope * TAU
        output[n] = stimulus[n] - slope * TAU + (output[n - 1] - settled) * decay
    return output


def write_case(folder, gain=1.0, fext=(0.03, 0.02), output_scale=0.5, shift=0.0):
    """RC low-pass channel of corner 1 GHz: S21 = gain/(1 + jf/fc), loss 3.01 dB at 1 GHz."""
    s21 = gain / (1 + 1j * FREQS / CORNER)
    write_ac(folder / "channel_s21.txt", s21)
    write_ac(folder / "channel_fext1.txt", fext[0] * s21)
    write_ac(folder / "channel_fext2.txt", fext[1] * s21)
    time = np.arange(0, 10e-9, 1e-12)
    stimulus = trapezoid(time)
    output = output_scale * gain * rc_response(time, trapezoid(time - shift) if shift else stimulus)
    np.savetxt(folder / "channel_pulse.txt", np.column_stack([time, stimulus, time, output]))


def test_rc_channel_figures(tmp_path):
    write_case(tmp_path)
    loss, fext, error = channel_figures(tmp_path)
    assert loss == pytest.approx(10 * np.log10(2), abs=1e-3)
    assert fext[0] == pytest.approx(20 * np.log10(0.03 / np.sqrt(2)), abs=1e-3)
    assert fext[1] == pytest.approx(20 * np.log10(0.02 / np.sqrt(2)), abs=1e-3)
    assert error < 0.5


def test_aggressors_keep_their_order(tmp_path):
    write_case(tmp_path, fext=(0.02, 0.03))
    _, fext, _ = channel_figures(tmp_path)
    assert fext[0] < fext[1]
    assert fext[1] - fext[0] == pytest.approx(20 * np.log10(1.5), abs=1e-3)


def test_loss_of_twice_the_gain(tmp_path):
    write_case(tmp_path, gain=0.5)
    loss, _, error = channel_figures(tmp_path)
    assert loss == pytest.approx(10 * np.log10(2) + 20 * np.log10(2), abs=1e-3)
    assert error < 0.5


@pytest.mark.parametrize("scale", [1.0, 0.25, -0.5])
def test_pulse_of_wrong_size_or_sign_is_caught(tmp_path, scale):
    write_case(tmp_path, output_scale=scale)
    _, _, error = channel_figures(tmp_path)
    assert error > 45


def test_pulse_late_by_one_edge_is_caught(tmp_path):
    write_case(tmp_path, shift=100e-12)
    _, _, error = channel_figures(tmp_path)
    assert error > 10


def test_ideal_delay(tmp_path):
    delay = 230e-12
    s21 = 0.7 * np.exp(-2j * np.pi * FREQS * delay)
    for name in ("channel_s21.txt", "channel_fext1.txt", "channel_fext2.txt"):
        write_ac(tmp_path / name, s21)
    time = np.arange(0, 10e-9, 1e-12)
    stimulus = trapezoid(time)
    output = 0.5 * 0.7 * trapezoid(time - delay)
    np.savetxt(tmp_path / "channel_pulse.txt", np.column_stack([time, stimulus, time, output]))
    loss, _, error = channel_figures(tmp_path)
    assert loss == pytest.approx(-20 * np.log10(0.7), abs=1e-6)
    # the sweep stops at 40 GHz, which rounds the trapezoid's corners a little
    assert error < 2


def test_missing_file_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "channel_fext2.txt").unlink()
    with pytest.raises(ChannelDataError, match="no such wrdata file"):
        channel_figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_case(tmp_path)
    shutil.copy(CASES / "channel_garbled_s21.txt", tmp_path / "channel_s21.txt")
    with pytest.raises(ChannelDataError, match="not a numeric"):
        channel_figures(tmp_path)


def test_transient_file_in_place_of_ac_fails(tmp_path):
    write_case(tmp_path)
    shutil.copy(CASES / "channel_pulse_as_ac.txt", tmp_path / "channel_s21.txt")
    with pytest.raises(ChannelDataError, match="not an AC file"):
        channel_figures(tmp_path)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "odd.txt"
    np.savetxt(path, np.ones((5, 5)))
    with pytest.raises(ChannelDataError, match="columns"):
        read_wrdata(path, 1)


def test_post_fails_clearly_without_files(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "channel_post.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such wrdata file" in result.stderr
    assert "=" not in result.stdout


def test_post_prints_three_figures(tmp_path):
    write_case(tmp_path)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1.25\n\nTotal elapsed time (seconds) = 1.4\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "channel_post.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["loss_1ghz_db", "fext_1ghz_db", "fext_1ghz_db", "pulse_fft_error_pct", "cpu_s"]
    values = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()]
    # both aggressors are printed, so the row judges the worse one
    assert values[1] == pytest.approx(20 * np.log10(0.03 / np.sqrt(2)), abs=1e-3)
    assert values[2] == pytest.approx(20 * np.log10(0.02 / np.sqrt(2)), abs=1e-3)
    assert values[4] == 1.25


def test_post_fails_without_the_deck_log(tmp_path):
    write_case(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "channel_post.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0 and "run.log" in result.stderr


def test_generated_trace_is_up_to_date():
    result = subprocess.run([sys.executable, str(ROOT / "channel" / "gen_channel.py"), "--check",
                             str(ROOT / "channel" / "package_trace.sp")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr


def test_generated_trace_ports_and_names():
    text = (ROOT / "channel" / "package_trace.sp").read_text()
    assert text.startswith("* generated by channel/gen_channel.py")
    subckt = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert subckt.split()[1:] == ["package_trace", "vp_in", "vn_in", "a1p_in", "a1n_in", "a2p_in", "a2n_in",
                                  "vp_out", "vn_out", "a1p_out", "a1n_out", "a2p_out", "a2n_out", "ref"]
    words = {word.lower() for line in text.splitlines() if not line.startswith("*") for word in line.split()}
    assert "eq" not in words
    assert not words & {"ltra", "txl", "cpl"}
    # no lossy or coupled transmission-line elements (o, u, y, p)
    assert not [line for line in text.splitlines() if line[:1].lower() in ("o", "u", "y", "p")]
