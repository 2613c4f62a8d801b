import os
import signal
import subprocess
import sys
import types
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lane_run  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = 500e-12


# start file

def test_start_file_is_read():
    start = lane_run.read_start(CASES / "lane_run_start.txt")
    assert start["band"] == 11 and start["code"] == 451
    assert start["integral_q8"] == 115500 and start["sigma"] == 37
    assert start["trims"] == [32, 30, 33, 32, 29, 35, 32, 31]
    assert start["phase_ui"] == pytest.approx(-0.012)
    assert start["ring_f_hz"] == pytest.approx(500.15e6)
    assert start["corner"] == "typ" and start["locked"] == 1 and start["range"] == 4


@pytest.mark.parametrize("edit, message", [
    (("code = 451", ""), "missing fields code"),
    (("code = 451", "code = 4x1"), "unreadable"),
    (("code = 451", "code = 1024"), "outside"),
    (("sigma = 37", "sigma = 37.5"), "unreadable"),
    (("phase_ui = -0.012", "phase_ui = 0.7"), "phase_ui = 0.7 is outside"),
    (("phase_ui = -0.012", "phase_ui = nan"), "unreadable"),
    (("ring_f_hz = 500.15e6", "ring_f_hz = -500.15e6"), "ring_f_hz"),
    (("band = 11", "band = 11\nband = 12"), "given twice"),
    (("band = 11", "band 11"), "name = value"),
    (("corner = typ", ""), "missing fields corner"),
])
def test_garbled_start_file_fails(tmp_path, edit, message):
    text = (CASES / "lane_run_start.txt").read_text().replace(*edit)
    path = tmp_path / "lane_start.txt"
    path.write_text(text)
    with pytest.raises(lane_run.LaneError, match=message):
        lane_run.read_start(path)


def test_missing_start_file_fails(tmp_path):
    with pytest.raises(lane_run.LaneError, match="no start file"):
        lane_run.read_start(tmp_path / "absent.txt")


# corner

def test_corner_from_dict_and_object(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* typ\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "105", "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    corner = lane_run.Corner(values)
    assert (corner.name, corner.vdd, corner.temp) == ("slow", 1.14, 105.0)
    short = types.SimpleNamespace(CORNER="fast", VDD=1.26, TEMP=-40, DIR=tmp_path, HEADER=header, NETLIST=netlist)
    assert lane_run.Corner(short).vdd == 1.26


def test_corner_without_netlist_fails(tmp_path):
    values = {"SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_HEADER": str(tmp_path / "h.spice")}
    with pytest.raises(lane_run.LaneError, match="NETLIST"):
        lane_run.Corner(values)


# netlists

def test_ring_instance_needs_the_agreed_ports():
    ring = ".subckt ring iin en kick b0 b1 b2 b3 ph0 ph1 ph2 ph3\n+ ph4 ph5 ph6 ph7 vdd vss\n.ends\n"
    assert lane_run.ring_instance(ring).startswith("xring iout en kick b0")
    without = ".subckt ring iin kick b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss\n.ends\n"
    with pytest.raises(lane_run.LaneError, match="not iin en kick"):
        lane_run.ring_instance(without)
    with pytest.raises(lane_run.LaneError, match="no subcircuit ring"):
        lane_run.ring_instance(".subckt idac c0 iout vdd vss\n.ends\n")


def state_vectors():
    names = ["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3", "top_p0", "top_n0", "bot_p0", "bot_n0", "vbp",
             "kickb", "pa0", "pb0"]
    vectors = {f"v(xring.{name})": numpy.full(2, 0.5) for name in names}
    ports = ["iout", "iref", "ictle", "kick", "en"] + [f"ph{k}" for k in range(8)] + [f"b{k}" for k in range(4)]
    vectors |= {f"v({name})": numpy.full(2, 1.0) for name in ports + [f"c{k}" for k in range(10)] + [f"r{k}" for k in range(3)]}
    vectors["v(xidac.seg3)"] = numpy.full(2, 0.3)
    vectors["v(xbias.vb)"] = numpy.full(2, 0.7)
    vectors["v(xbias.xr1.n)"] = numpy.zeros(2)
    vectors["v(xring.xmpp0.di)"] = numpy.zeros(2)
    vectors["v(xs0.outp)"] = numpy.zeros(2)
    vectors["v(dq0)"] = numpy.zeros(2)
    vectors["xring.n1#branch"] = numpy.zeros(2)
    return vectors


def test_state_nets_take_the_clocking_and_its_controls():
    nets = lane_run.state_nets(state_vectors())
    assert "xring.vbp" in nets and "xbias.vb" in nets and "ring_en" in nets and "c9" in nets and "iout" in nets
    assert "en" not in nets and "dq0" not in nets and "xs0.outp" not in nets and "xidac.seg3" not in nets
    assert not any("xmpp0" in net or "xr1" in net or "#" in net for net in nets)
    assert len(nets) == 16 + 1 + 5 + 8 + 4 + 10 + 3


def test_snapshot_without_enough_ring_nets_fails():
    vectors = {key: value for key, value in state_vectors().items() if key not in ("v(xring.pa0)", "v(xring.pb0)")}
    with pytest.raises(lane_run.LaneError, match="only 14 nets of the ring"):
        lane_run.state_nets(vectors)
    vectors = state_vectors()
    del vectors["v(c3)"]
    with pytest.raises(lane_run.LaneError, match="lacks the nets c3"):
        lane_run.state_nets(vectors)


# waveforms

def test_crossings_in_both_directions():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = numpy.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert lane_run.crossings(time, value, 0.25) == pytest.approx([0.25])
    assert lane_run.crossings(time, value, 0.25, rising=False) == pytest.approx([2.75])


def test_phase_error_sign_and_wrap():
    centre = 100e-12
    errors = lane_run.phase_errors([centre + 3 * UI + 50e-12, centre + 7 * UI - 75e-12], centre, UI)
    assert errors == pytest.approx([0.1, -0.15])
    assert lane_run.phase_errors([centre + 0.6 * UI], centre, UI) == pytest.approx([-0.4])


def ring_waves(frequency, stop, step=5e-12, vdd=1.2):
    time = numpy.arange(0, stop, step)
    waves = {"time": time}
    for phase in range(8):
        angle = 2 * numpy.pi * (frequency * time - phase / 8)
        waves[f"v(ph{phase})"] = vdd / 2 * (1 + numpy.sin(angle))
    return waves


def test_ring_frequency_and_sampling_instants():
    waves = ring_waves(500e6, 20e-9)
    assert lane_run.ring_frequency(waves, 1.2, 2e-9, 20e-9) == pytest.approx(500e6, rel=1e-5)
    instants = lane_run.sampling_instants(waves, 1.2, prefix="")
    assert numpy.diff(instants) == pytest.approx(numpy.full(len(instants) - 1, 0.5e-9), abs=0.1e-12)
    # ph0 rises where its sine crosses mid-rail upwards, at whole periods
    assert instants[0] == pytest.approx(0.0, abs=1e-12) or instants[0] == pytest.approx(0.5e-9, abs=1e-12)


def test_stopped_ring_fails():
    waves = {"time": numpy.linspace(0, 1e-8, 100)}
    waves |= {f"v(ph{phase})": numpy.zeros(100) for phase in range(8)}
    with pytest.raises(lane_run.LaneError, match="does not run"):
        lane_run.ring_frequency(waves, 1.2, 0, 1e-8)
    with pytest.raises(lane_run.LaneError, match="does not run"):
        lane_run.sampling_instants(waves, 1.2, prefix="")


# loop hold

def test_update_errors_average_each_word():
    word = 16 / (2e9 * 1.0003)
    instants = numpy.array([1, 2, 3, 11, 12, 13]) * word / 10
    errors = numpy.array([0.1, 0.1, 0.1, -0.2, -0.3, -0.1])
    means = lane_run.update_errors(instants, errors, [word * 0.35, word * 1.35])
    assert means == pytest.approx([0.1, -0.2])


def test_update_errors_count_a_slip_as_drift():
    word = 16 / (2e9 * 1.0003)
    instants = (numpy.arange(8) + 0.5) * word / 2
    errors = [-0.44, -0.46, -0.48, 0.49, 0.47, 0.45, 0.43, 0.41]
    means = lane_run.update_errors(instants, errors, (numpy.arange(4) + 1) * word)
    assert means == pytest.approx([-0.45, -0.495, -0.54, -0.58])
    end, limit, ok = lane_run.hold_verdict(numpy.concatenate([[-0.3] * 16, means]), 0.066)
    assert end == pytest.approx(-0.408125) and not ok


def test_update_without_samples_fails():
    with pytest.raises(lane_run.LaneError, match="no data sample"):
        lane_run.update_errors([1e-9], [0.0], [50e-9])


@pytest.mark.parametrize("sign", [1, -1])
def test_hold_verdict_in_both_directions(sign):
    held = [sign * 0.2] * 12 + [sign * 0.05] * 8
    end, limit, ok = lane_run.hold_verdict(held, 0.066)
    assert end == pytest.approx(sign * 0.05) and limit == pytest.approx(0.053) and ok
    drifting = [sign * 0.005 * k for k in range(20)]
    end, limit, ok = lane_run.hold_verdict(drifting, 0.066)
    assert end == pytest.approx(sign * 0.0775) and not ok


def test_hold_verdict_needs_its_updates_and_a_dither():
    with pytest.raises(lane_run.LaneError, match="only 19"):
        lane_run.hold_verdict([0.0] * 19, 0.066)
    with pytest.raises(lane_run.LaneError, match="only 7"):
        lane_run.hold_verdict([0.0] * 7, 0.066, least=0)
    with pytest.raises(lane_run.LaneError, match="not positive"):
        lane_run.hold_verdict([0.0] * 20, 0.0)


def pwl_points(lines):
    text = " ".join(line.lstrip("+ ") for line in lines)
    values = [float(value) for value in text.split("pwl(time,")[1].rstrip(")").split(",")]
    return numpy.array(values[0::2]), numpy.array(values[1::2])


def test_clock_source_edges_and_hold():
    times, levels = pwl_points(lane_run.clock_source("bclk", "clk", 1.2, 0.5e-9, 8e-9, 20e-9))
    assert numpy.all(numpy.diff(times) > 0)
    probes = numpy.array([0.4, 0.6, 4.4, 4.6, 8.4, 8.6, 12.6, 16.6]) * 1e-9
    assert numpy.interp(probes, times, levels) == pytest.approx([0, 1.2, 1.2, 0, 0, 1.2, 0, 1.2])
    assert numpy.interp(0.525e-9, times, levels) == pytest.approx(0.6)
    assert times[-1] > 1e-6 and levels[-1] == levels[-2] == 0


def test_clock_source_without_a_square_wave_fails():
    with pytest.raises(lane_run.LaneError, match="no square wave"):
        lane_run.clock_source("bclk", "clk", 1.2, 0.5e-9, 80e-12, 20e-9)
    with pytest.raises(lane_run.LaneError, match="no square wave"):
        lane_run.clock_source("bclk", "clk", 1.2, -1e-9, 8e-9, 20e-9)


def test_eye_width_error_against_the_lane():
    assert lane_run.eye_width_error_pct(0.80, 0.70) == pytest.approx(12.5)
    assert lane_run.eye_width_error_pct(0.70, 0.80) == pytest.approx(100 / 7)
    with pytest.raises(lane_run.LaneError):
        lane_run.eye_width_error_pct(0.0, 0.7)


# start phase

@pytest.mark.parametrize("target", [-0.08, 0.08, 0.3])
def test_transmitter_delay_puts_the_samplers_at_the_target(target):
    frequency = 1 / (4 * UI)
    edge, centre, handoff = 123e-12, 340e-12, 40e-9
    delay = lane_run.transmitter_delay(edge, frequency, centre, target, handoff, UI)
    assert 0.2e-9 <= delay < 0.2e-9 + UI
    instants = edge + numpy.arange(200) * UI
    near = instants[numpy.argmin(abs(instants - handoff))]
    assert lane_run.phase_errors([near], delay + centre, UI)[0] == pytest.approx(target, abs=1e-6)


def test_transmitter_delay_counts_the_ring_offset():
    # a ring 1000 ppm fast gains 40 ps (0.08 UI) over 40 ns, so the delay moves by as much
    slow = lane_run.transmitter_delay(0.0, 1 / (4 * UI), 300e-12, 0.0, 40e-9, UI)
    fast = lane_run.transmitter_delay(0.0, 1.001 / (4 * UI), 300e-12, 0.0, 40e-9, UI)
    shift = lane_run.wrap((slow - fast) / UI)
    assert shift == pytest.approx(0.08, abs=0.002)


# aperture

def sampled_slicers(delay, sweep=True, stop=24e-9, step=2e-12, vdd=1.2):
    """Clocks of a 500 MHz ring and slicer outputs that hold the sign of a square-ish input at each
    rising clock edge plus delay; the input's bit time is 2.5% short when sweep is set."""
    time = numpy.arange(0, stop, step)
    bit = UI / 1.025 if sweep else UI
    pattern = numpy.array([1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0] * 8)
    index = numpy.floor(time / bit).astype(int) % len(pattern)
    level = numpy.where(pattern[index] == 1, 1.0, -1.0)
    # 40 ps edges around each bit boundary
    differential = numpy.convolve(level, numpy.ones(20) / 20, mode="same") * 0.3
    clocks, outputs = [], []
    for phase in range(8):
        clock = vdd / 2 * (1 + numpy.sin(2 * numpy.pi * (500e6 * time - phase / 8 - 0.01)))
        edges = lane_run.crossings(time, clock, vdd / 2)
        decided = numpy.interp(edges + delay, time, differential) > 0
        held = numpy.zeros(len(time))
        for edge, value in zip(edges, decided):
            held[time >= edge + 100e-12] = vdd if value else 0.0
        clocks.append(clock)
        outputs.append(held)
    return time, differential, clocks, outputs


@pytest.mark.parametrize("delay", [20e-12, 65e-12, 110e-12])
def test_aperture_from_swept_transitions(delay):
    time, differential, clocks, outputs = sampled_slicers(delay)
    found = lane_run.aperture_delay(time, differential, clocks, outputs, 1.2, 2e-9, time[-1])
    assert found == pytest.approx(delay, abs=6e-12)


def test_aperture_without_a_sweep_fails():
    time, differential, clocks, outputs = sampled_slicers(65e-12, sweep=False)
    with pytest.raises(lane_run.LaneError):
        lane_run.aperture_delay(time, differential, clocks, outputs, 1.2, 2e-9, time[-1])


def test_aperture_from_too_few_decisions_fails():
    time, differential, clocks, outputs = sampled_slicers(65e-12, stop=6e-9)
    with pytest.raises(lane_run.LaneError, match="decisions"):
        lane_run.aperture_delay(time, differential, clocks, outputs, 1.2, 2e-9, time[-1])


# progress while signoff runs the bench

TRACE_HEAD = "# rx_logic trace, one line per clk125 cycle at its falling edge\n# time_ns step locked band\n"


def lane_folder(tmp_path, trace_rows=(), finished=()):
    """A bench's run folder with the ring table's decks done and the lane deck running."""
    folder = tmp_path / "typ"
    for name in ("ring/anchor_8_468", "snapshot/snapshot", "lane/lane"):
        deck = folder / f"{name}.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        stop = "190n" if name.endswith("lane") else "24n"
        deck.write_text(f"* {name}\n.tran 25p {stop}\n.end\n")
        (folder / f"{name}.log").write_text("Total analysis time (seconds) = 5\n" if name in finished else "")
    (folder / "lane" / "logic_trace.txt").write_text(TRACE_HEAD + "".join(f"{row} 5 1 8\n" for row in trace_rows))
    return folder


def test_simulated_time_is_the_last_trace_row(tmp_path):
    folder = lane_folder(tmp_path, trace_rows=("21.054", "29.047", "37.056"))
    assert lane_run.simulated_ns(folder / "lane") == pytest.approx(37.056)
    (folder / "lane" / "logic_trace.txt").write_text(TRACE_HEAD)
    assert lane_run.simulated_ns(folder / "lane") is None
    assert lane_run.simulated_ns(folder / "snapshot") is None


def test_progress_names_the_lane_and_its_simulated_time(tmp_path):
    folder = lane_folder(tmp_path, trace_rows=("21.054", "101.5"), finished=("ring/anchor_8_468", "snapshot/snapshot"))
    assert lane_run.deck_stop_ns(folder / "lane" / "lane.sp") == pytest.approx(190.0)
    assert lane_run.deck_stop_ns(folder / "snapshot" / "snapshot.sp") == pytest.approx(24.0)
    (folder / "snapshot" / "snapshot.sp").write_text(".tran 25p 1.9e-07\n")
    assert lane_run.deck_stop_ns(folder / "snapshot" / "snapshot.sp") == pytest.approx(190.0)
    (folder / "snapshot" / "snapshot.sp").write_text(".tran 25p 2x\n")
    assert lane_run.deck_stop_ns(folder / "snapshot" / "snapshot.sp") is None
    line = lane_run.progress(folder, 12.0)
    assert line == "progress: 12.0 min, lane/lane.sp simulated to 101.5 of 190.0 ns (logic trace)"
    (folder / "lane" / "logic_trace.txt").write_text(TRACE_HEAD)
    assert lane_run.progress(folder, 7.0) == ("progress: 7.0 min, lane/lane.sp before its first loop update, "
                                              "190.0 ns to simulate")


def test_progress_names_the_deck_that_runs_before_the_lane(tmp_path):
    folder = lane_folder(tmp_path, finished=("ring/anchor_8_468", "snapshot/snapshot", "lane/lane"))
    assert lane_run.progress(folder, 3.0) == "progress: 3.0 min, no deck running"
    (folder / "ring" / "anchor_8_468.log").write_text("")
    assert lane_run.progress(folder, 3.0) == "progress: 3.0 min, running ring/anchor_8_468.sp"
    assert "has not started" in lane_run.progress(tmp_path / "none", 0.0)


def test_follow_prints_stage_lines_and_skips_figures(tmp_path, capsys):
    folder = lane_folder(tmp_path)
    (folder / "command.log").write_text("link bench: block runs at typ\nctle_small_signal: 5.5 CPU s\n\n"
                                        "model_lock_time_us = 74.24\nlane: transistor lane, 190.0 ns\n")
    done = subprocess.Popen(["true"])
    done.wait()
    assert lane_run.process_ended(done.pid)
    lane_run.follow(folder, done.pid, every=0, poll=0)
    assert capsys.readouterr().out.splitlines() == ["link bench: block runs at typ", "ctle_small_signal: 5.5 CPU s",
                                                    "lane: transistor lane, 190.0 ns"]


def test_follow_ends_on_sigterm_after_a_last_look_at_the_log(tmp_path):
    assert not lane_run.process_ended(os.getpid())
    folder = lane_folder(tmp_path)
    (folder / "command.log").write_text("link bench: model at typ\n")
    follower = subprocess.Popen([sys.executable, str(ROOT / "benches" / "lane_run.py"), "--follow", str(folder),
                                 "--pid", str(os.getpid())], stdout=subprocess.PIPE, text=True)
    # the first line shows that the follower is in its loop
    assert follower.stdout.readline() == "link bench: model at typ\n"
    (folder / "command.log").write_text("link bench: model at typ\nlink bench: lane at typ\ncpu_s = 1084.7\n")
    follower.send_signal(signal.SIGTERM)
    out, _ = follower.communicate(timeout=30)
    assert follower.returncode == 0
    assert out.splitlines() == ["link bench: lane at typ"]


def test_follow_needs_a_pid_and_no_start_file(tmp_path):
    with pytest.raises(SystemExit):
        lane_run.main(["--follow", str(tmp_path)])
    with pytest.raises(SystemExit):
        lane_run.main(["start.txt", "--follow", str(tmp_path), "--pid", "1"])
    with pytest.raises(SystemExit):
        lane_run.main([])
