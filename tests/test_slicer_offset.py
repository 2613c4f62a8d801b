import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
BENCHES = ROOT / "benches"
sys.path.insert(0, str(TOOLS))
sys.path.insert(0, str(BENCHES))
import offset  # noqa: E402
import slicer_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def trim_log(threshold_at_code):
    """Log lines of the bench's binary search on a slicer whose threshold (V) is given by code."""
    lines, code = [], 0
    for bit in reversed(range(offset.TRIM_BITS)):
        weight = 1 << bit
        tried = code + weight
        one = threshold_at_code(tried) < 0
        lines.append(f"trim_step {weight} {tried} {3 if one else 0} 3")
        if one:
            code = tried
    return lines


def level_log(threshold_out, ctle_offset_out, gain=1.2, input_at_zero=2e-4, steps=12, span=0.2, kick=None):
    """Log lines of the threshold search on a ctle of the given gain and output offset, driven
    through a divider of 0.5 from the level, with a slicer flipping at threshold_out. The output
    at the clock edge differs from the window mean by kick(previous decision), if given."""
    low, high, level, lines, before = -span, span, 0.0, [], None
    for step in range(steps):
        if step:
            level = (low + high) / 2
        v_in = 0.5 * level + input_at_zero
        v_out = gain * v_in + ctle_offset_out
        out_at = v_out + (kick(before) if kick else 0.0)
        one = v_out > threshold_out
        lines.append(f"level_step {level:.9g} {1.2 if one else 0.0} 1.2 {out_at:.9g} {v_in:.9g} {v_out:.9g} {v_in:.9g}")
        if one:
            high = level
        else:
            low = level
        before = one
    return lines


def test_residual_is_threshold_less_ctle_offset():
    _, levels = offset.parse_log("\n".join(level_log(3e-3, 1e-3)))
    result = offset.residual(levels)
    assert result["offset"] == pytest.approx(2e-3, abs=0.1e-3)
    assert result["zero_out"] == pytest.approx(1e-3, abs=1e-6)
    assert result["gain"] == pytest.approx(1.2, rel=1e-6)


def test_residual_keeps_its_sign():
    _, levels = offset.parse_log("\n".join(level_log(-4e-3, 1e-3)))
    assert offset.residual(levels)["offset"] == pytest.approx(-5e-3, abs=0.1e-3)


def test_residual_does_not_depend_on_step_order():
    lines = level_log(6e-3, -2e-3)
    first = offset.residual(offset.parse_log("\n".join(lines))[1])
    rest = lines[1:]
    random.Random(3).shuffle(rest)
    second = offset.residual(offset.parse_log("\n".join([lines[0]] + rest))[1])
    assert second["offset"] == pytest.approx(first["offset"], abs=1e-9)
    assert first["offset"] == pytest.approx(8e-3, abs=0.1e-3)


def test_bracket_takes_the_nearest_steps_in_either_order():
    # the outputs at the clock edge lie off the means, which alone must count
    lines = ["level_step 0 0 1.2 0.003 0.0 0.0 0.0",
             "level_step 0.02 1.2 1.2 0.024 0.010 0.020 0.010",
             "level_step 0.01 1.2 1.2 0.008 0.005 0.010 0.005",
             "level_step 0.004 0 1.2 0.001 0.002 0.004 0.002",
             "level_step 0.002 0 1.2 0.006 0.001 0.002 0.001"]
    for order in (lines, [lines[0]] + lines[:0:-1]):
        result = offset.residual(offset.parse_log("\n".join(order))[1])
        assert result["flip_out"] == pytest.approx(0.007)
        assert result["resolution"] == pytest.approx(0.006)


def test_trim_search_finds_the_code_below_zero():
    lsb = 1.8e-3
    # threshold crosses zero between codes 40 and 41
    trims, _ = offset.parse_log("\n".join(trim_log(lambda code: (code - 40.5) * lsb)))
    assert offset.trim_result(trims) == (40, False)
    trims, _ = offset.parse_log("\n".join(trim_log(lambda code: (code - 9.5) * lsb)))
    assert offset.trim_result(trims) == (9, False)


def test_trim_search_flags_both_rails():
    low, _ = offset.parse_log("\n".join(trim_log(lambda code: 0.1 + code * 1e-3)))
    high, _ = offset.parse_log("\n".join(trim_log(lambda code: -0.1 + code * 1e-3)))
    assert offset.trim_result(low) == (0, True)
    assert offset.trim_result(high) == (63, True)


def test_recorded_run_gives_its_offset():
    # typical, sample 1, from a run of the bench's deck: the flip lies between the steps whose
    # means are 1.645 and 1.999 mV, the gain is 1.006 and the last four steps put the output at
    # zero input at 0.567, 0.545, 0.622 and 0.624 mV
    trims, levels = offset.parse_log((CASES / "slicer_log_typ.txt").read_text())
    assert offset.trim_result(trims) == (42, False)
    result = offset.residual(levels)
    assert result["flip_out"] == pytest.approx(1.822e-3, abs=0.001e-3)
    assert result["gain"] == pytest.approx(1.006, abs=0.001)
    assert result["zero_out"] == pytest.approx(0.595e-3, abs=0.002e-3)
    assert result["offset"] == pytest.approx(1.228e-3, abs=0.003e-3)


def test_recorded_run_with_an_unsettled_first_step():
    # typical, sample 6, the worst of its corner: the first step, one period after calibration,
    # lies 0.28 mV below the others, and the flip lies between means of -3.543 and -3.194 mV
    _, levels = offset.parse_log((CASES / "slicer_log_early_steps.txt").read_text())
    result = offset.residual(levels)
    assert result["flip_out"] == pytest.approx(-3.369e-3, abs=0.001e-3)
    assert result["zero_out"] == pytest.approx(1.909e-3, abs=0.002e-3)
    assert result["offset"] == pytest.approx(-5.278e-3, abs=0.003e-3)


def test_recorded_run_whose_output_at_the_edge_spreads():
    # fast, sample 4: at the clock edge the last four steps put the output at zero input 3.23 to
    # 5.01 mV, the step after a 1 lowest, while their window means agree within 0.04 mV. The flip
    # lies between means of 2.128 and 2.410 mV.
    text = (CASES / "slicer_log_fast_sample_4.txt").read_text()
    trims, levels = offset.parse_log(text)
    assert offset.trim_result(trims) == (29, False)
    result = offset.residual(levels)
    assert result["flip_out"] == pytest.approx(2.269e-3, abs=0.001e-3)
    assert result["gain"] == pytest.approx(1.048, abs=0.001)
    assert result["zero_out"] == pytest.approx(3.779e-3, abs=0.002e-3)
    assert result["offset"] == pytest.approx(-1.509e-3, abs=0.003e-3)
    at_edge = [dict(step, v_out=step["out_at"], v_in=step["in_at"]) for step in levels]
    with pytest.raises(offset.OffsetError, match="not known"):
        offset.residual(at_edge)


def steps_with(changes, kick=None):
    lines = level_log(3e-3, 1e-3, span=0.05, steps=8, kick=kick)
    for index, change in changes.items():
        words = lines[index].split()
        words[6] = f"{float(words[6]) + change:.9g}"
        lines[index] = " ".join(words)
    return offset.parse_log("\n".join(lines))[1]


def test_first_step_and_one_late_outlier_do_not_move_the_zero():
    assert offset.residual(steps_with({0: 2e-3}))["zero_out"] == pytest.approx(1e-3, abs=1e-6)
    assert offset.residual(steps_with({-1: 0.8e-3}))["zero_out"] == pytest.approx(1e-3, abs=0.05e-3)


def test_last_steps_that_disagree_fail():
    with pytest.raises(offset.OffsetError, match="not known"):
        offset.residual(steps_with({-1: 2e-3}))
    with pytest.raises(offset.OffsetError, match="not known"):
        offset.residual(steps_with({-1: -0.8e-3, -3: 0.8e-3}))


def test_kickback_at_the_clock_edge_does_not_move_the_residual():
    # as at fast sample 4: the output at the clock edge reads 1.6 mV low after a 1 and 0.2 mV
    # high after a 0, so the last four steps spread by 1.8 mV there, while the means agree
    def kick(before):
        return -1.6e-3 if before else 0.2e-3

    levels = steps_with({}, kick=kick)
    edge_zeros = [step["out_at"] - 1.2 * step["in_at"] for step in levels[-offset.ZERO_STEPS:]]
    assert max(edge_zeros) - min(edge_zeros) == pytest.approx(1.8e-3, abs=1e-6)
    result = offset.residual(levels)
    assert result == pytest.approx(offset.residual(steps_with({})))
    assert result["zero_out"] == pytest.approx(1e-3, abs=1e-6)
    assert result["offset"] == pytest.approx(2e-3, abs=0.1e-3)


def test_gain_out_of_range_fails():
    lines = [line.split() for line in level_log(3e-3, 1e-3, span=0.05, steps=8)]
    for words in lines:
        words[6] = f"{3 * float(words[6]):.9g}"
    _, levels = offset.parse_log("\n".join(" ".join(words) for words in lines))
    with pytest.raises(offset.OffsetError, match="gain"):
        offset.residual(levels)


def test_garbled_log_fails():
    with pytest.raises(offset.OffsetError, match="not a number"):
        offset.parse_log((CASES / "slicer_log_garbled.txt").read_text())


def test_short_or_missing_steps_fail():
    trims, _ = offset.parse_log("\n".join(trim_log(lambda code: code - 30)[:4]))
    with pytest.raises(offset.OffsetError, match="incomplete"):
        offset.trim_result(trims)
    with pytest.raises(offset.OffsetError, match="at least 5"):
        offset.residual([])
    with pytest.raises(offset.OffsetError, match="expected 7 numbers"):
        offset.parse_log("level_step 0 1.2 1.2 0.001 0.0 0.001")
    # a log of the bench before the window means
    with pytest.raises(offset.OffsetError, match="expected 7 numbers"):
        offset.parse_log("level_step 0 1.2 1.2 0.001 0.0")


def test_flip_outside_range_fails():
    _, levels = offset.parse_log("\n".join(level_log(0.5, 0.0)))
    with pytest.raises(offset.OffsetError, match="outside the search range"):
        offset.residual(levels)


def test_bench_refuses_to_run_outside_signoff():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCHES / "slicer_bench.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr


def test_bench_schedule_reads_every_step():
    trims, levels = slicer_bench.schedule()
    deck = slicer_bench.control(1.2)
    assert len(trims) == offset.TRIM_BITS
    assert sum(line.startswith("echo trim_step") for line in deck) == offset.TRIM_BITS
    assert sum(line.startswith("echo level_step") for line in deck) == len(levels)
    # every read comes before the stop that ends its step
    stops = [float(line.split("=")[-1]) for line in deck if line.startswith("stop when")]
    assert stops == sorted(stops)
    assert levels[0] > trims[-1][-1] + slicer_bench.SETTLE_EDGES


def test_mean_window_lies_inside_the_held_level():
    # ph0 samples 0.18 to 0.30 ns after the node edge over the corners; with 0.1 ns either side
    # the window must start at least 0.5 ns after the level changes and end before q is read
    deck = slicer_bench.control(1.2)
    stops = [float(line.split("=")[-1]) for line in deck if line.startswith("stop when")]
    half = slicer_bench.MEAN_WINDOW / 2
    assert half >= 0.4e-9
    for index in slicer_bench.schedule()[1]:
        edge = slicer_bench.edge(index)
        change = max(stop for stop in stops if stop < edge)
        assert edge + 0.08e-9 - half > change + 0.5e-9
        assert edge + 0.4e-9 + half < edge + slicer_bench.READ_DELAY
    assert sum("avg v(" in line for line in deck) == 4 * len(slicer_bench.schedule()[1])


HEADER = """* typ sample 3
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.param vdd=1.2
"""


def netlist(skip=None):
    cells = []
    for cell in slicer_bench.BLOCKS:
        if cell == skip:
            continue
        cells.append(f".subckt {cell} a b\nxm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends {cell}")
    return "\n".join(cells) + "\n"


def test_inputs_pass_with_the_corner_and_every_block():
    slicer_bench.check_inputs(HEADER, netlist(), "tt", 1.2)


def test_inputs_fail_on_a_wrong_corner_or_supply():
    with pytest.raises(slicer_bench.BenchError, match="ss MOS models"):
        slicer_bench.check_inputs(HEADER, netlist(), "ss", 1.2)
    with pytest.raises(slicer_bench.BenchError, match="does not match"):
        slicer_bench.check_inputs(HEADER, netlist(), "tt", 1.14)


def test_inputs_fail_on_a_missing_block():
    with pytest.raises(slicer_bench.BenchError, match="no complete subcircuit ctle"):
        slicer_bench.check_inputs(HEADER, netlist(skip="ctle"), "tt", 1.2)


def test_sample_inputs_come_from_the_run_folder(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER.replace("mos_tt_mismatch", "mos_ff_mismatch")
                                           .replace("vdd=1.2", "vdd=1.26"))
    with pytest.raises(slicer_bench.BenchError, match="cells.spice: no such file"):
        slicer_bench.sample_inputs(tmp_path)
    (tmp_path / "cells.spice").write_text(netlist())
    header, cells, process, supply = slicer_bench.sample_inputs(tmp_path)
    assert (Path(header).name, Path(cells).name, process, supply) == ("header.spice", "cells.spice", "ff", 1.26)
    (tmp_path / "header.spice").write_text(HEADER + ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch\n")
    with pytest.raises(slicer_bench.BenchError, match="no single MOS corner"):
        slicer_bench.sample_inputs(tmp_path)


def test_again_needs_a_run_folder_of_its_own():
    with pytest.raises(SystemExit):
        slicer_bench.main(["--again", str(CASES)])


# figures of a run folder

def run_log(folder, threshold_out, ctle_offset_out, done=True):
    lines = trim_log(lambda code: (code - 40.5) * 1.8e-3)
    lines += level_log(threshold_out, ctle_offset_out, span=0.05, steps=9)
    lines += ["bench_done"] if done else []
    (folder / slicer_bench.LOG).write_text("\n".join(lines) + "\n")


def test_figures_keep_the_trimmed_offset_apart_from_the_ctle_offset(tmp_path):
    run_log(tmp_path, threshold_out=7e-3, ctle_offset_out=5e-3)
    figures = slicer_bench.figures(tmp_path)
    assert figures["offset_trimmed_mv"] == pytest.approx(2.0, abs=0.15)
    assert figures["ctle_offset_out_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["trim_code"] == 40 and figures["trim_at_rail"] == 0


def test_figures_print_magnitudes_of_either_sign(tmp_path):
    run_log(tmp_path, threshold_out=-3e-3, ctle_offset_out=5e-3)
    assert slicer_bench.figures(tmp_path)["offset_trimmed_mv"] == pytest.approx(8.0, abs=0.15)
    run_log(tmp_path, threshold_out=3e-3, ctle_offset_out=-5e-3)
    figures = slicer_bench.figures(tmp_path)
    assert figures["offset_trimmed_mv"] == pytest.approx(8.0, abs=0.15)
    assert figures["ctle_offset_out_mv"] == pytest.approx(5.0, abs=0.01)


def test_figures_fail_on_a_run_that_passed_a_stop(tmp_path):
    run_log(tmp_path, threshold_out=7e-3, ctle_offset_out=5e-3)
    log = tmp_path / slicer_bench.LOG
    log.write_text(log.read_text() + "Warning: command 'stop' would set breakpoint in the past, ignored!\n")
    with pytest.raises(slicer_bench.BenchError, match="passed a stop"):
        slicer_bench.figures(tmp_path)


def test_stops_move_with_the_shift():
    def stops(shift):
        text = slicer_bench.deck("header.spice", "cells.spice", "tx.sp", 1.2, shift)
        return [float(line.split()[-1]) for line in text.splitlines() if line.startswith("stop when time =")]

    plain, shifted = stops(0.0), stops(10e-12)
    assert len(plain) == len(shifted) > 10
    assert all(later - earlier == pytest.approx(10e-12, abs=0.6e-12) for earlier, later in zip(plain, shifted))


def test_figures_fail_on_a_cut_or_missing_log(tmp_path):
    with pytest.raises(slicer_bench.BenchError, match="no such file"):
        slicer_bench.figures(tmp_path)
    run_log(tmp_path, 7e-3, 5e-3, done=False)
    with pytest.raises(slicer_bench.BenchError, match="before the end"):
        slicer_bench.figures(tmp_path)
    (tmp_path / slicer_bench.LOG).write_text((CASES / "slicer_log_garbled.txt").read_text() + "bench_done\n")
    with pytest.raises(offset.OffsetError):
        slicer_bench.figures(tmp_path)


# clocks and loads of the deck

def test_phase_buffer_is_the_rings():
    lines = slicer_bench.phase_buffer()
    ring = (ROOT / "cells" / "ring.sp").read_text()
    devices = [line for line in lines if line.startswith("x")]
    assert len(devices) >= 6
    assert lines[0] == ".subckt bench_phase_buffer node clock vdd vss"
    # every device keeps the ring's sizes and reason
    for line in devices:
        size = line.split(None, 5)[5]
        assert size in ring
    gates = [line.split()[2] for line in devices]
    assert "node" in gates and "clock" not in gates


def test_phase_buffer_of_an_unknown_ring_fails(tmp_path):
    path = tmp_path / "ring.sp"
    path.write_text(".subckt ring a b\n* phase buffer 0\nxa a b vss vss sg13_lv_nmos w=1u l=0.13u\n"
                    "xb b a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends ring\n")
    with pytest.raises(slicer_bench.BenchError, match="not a chain"):
        slicer_bench.phase_buffer(path)
    path.write_text(".subckt ring a b\n.ends ring\n")
    with pytest.raises(slicer_bench.BenchError, match="no device block"):
        slicer_bench.phase_buffer(path)
    with pytest.raises(slicer_bench.BenchError, match="demux_clock"):
        slicer_bench.second_load(path)


def test_deck_clocks_eight_slicers_on_eight_phases():
    text = slicer_bench.deck("header.spice", "cells.spice", "tx.sp", 1.2)
    slicers = [line.split() for line in text.splitlines() if line.startswith("x") and line.split()[-1] == "slicer"]
    assert len(slicers) == 8
    assert sorted(words[3] for words in slicers) == [f"ph{k}" for k in range(8)]
    assert all(words[1:3] == ["outp", "outn"] for words in slicers)
    dut = next(words for words in slicers if words[0] == "xdut")
    assert dut[3] == "ph0" and dut[6:12] == ["t0", "t1", "t2", "t3", "t4", "t5"]
    for phase in range(8):
        assert f"xbuffer{phase} node{phase} ph{phase} vdd 0 bench_phase_buffer" in text
        assert f"xsecond{phase} ph{phase} vdd 0 bench_second_load" in text
    assert ".spiceinit" not in text


def test_deck_keeps_the_default_tolerances():
    # a looser reltol or trtol moved single residuals by more than 1 mV
    text = slicer_bench.deck("header.spice", "cells.spice", "tx.sp", 1.2).lower()
    options = " ".join(line for line in text.splitlines() if line.lstrip(".").startswith("option"))
    assert "klu" in options and "noopiter" in options
    for name in ("reltol", "trtol", "method", "bypass"):
        assert name not in options
