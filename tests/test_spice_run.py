import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import spice_run  # noqa: E402

DIVIDER = """* divider
v1 a 0 1.2
r1 a b 3k
r2 b 0 1k
c1 b 0 1p
.meas tran vb find v(b) at=5n
{extra}
.control
set filetype=binary
tran 10p {stop}
write wave.raw
wrdata table.txt v(b)
.endc
.end
"""


def divider(extra="", stop="10n"):
    return DIVIDER.format(extra=extra, stop=stop)


def test_divider_runs(tmp_path):
    result = spice_run.run(tmp_path, "divider", divider(), expect=["table.txt"], raw="wave.raw", tstop=10e-9)
    assert result.vectors["v(b)"][-1] == pytest.approx(0.3, rel=1e-3)
    assert result.vectors["time"][-1] == pytest.approx(10e-9)
    assert "vb" in result.log
    assert result.cpu_s >= 0 and result.failed == []
    assert (tmp_path / "divider.sp").is_file() and (tmp_path / "divider.log").is_file()


def test_deck_with_an_error(tmp_path):
    deck = divider().replace("r2 b 0 1k", "x2 b 0 nosuch")
    with pytest.raises(spice_run.SpiceError, match="unknown subckt"):
        spice_run.run(tmp_path, "divider", deck)


def test_run_that_stops_short(tmp_path):
    with pytest.raises(spice_run.SpiceError, match="stopped at 5e-09 s of 1e-08"):
        spice_run.run(tmp_path, "divider", divider(stop="5n"), raw="wave.raw", tstop=10e-9)
    with pytest.raises(spice_run.SpiceError, match="in table.txt"):
        spice_run.run(tmp_path, "divider", divider(stop="5n"), expect=["table.txt"], tstop=10e-9)


def test_failed_measure(tmp_path):
    deck = divider(".meas tran never when v(b)=2")
    with pytest.raises(spice_run.SpiceError, match="never"):
        spice_run.run(tmp_path, "divider", deck)
    result = spice_run.run(tmp_path, "divider", deck, may_fail=["never"])
    assert result.failed == ["never"]


def test_failed_measure_in_control(tmp_path):
    deck = divider().replace("write wave.raw", "write wave.raw\nmeas tran late when v(b)=1")
    with pytest.raises(spice_run.SpiceError, match="late"):
        spice_run.run(tmp_path, "divider", deck)


def test_missing_expected_file(tmp_path):
    (tmp_path / "other.txt").write_text("stale\n")
    with pytest.raises(spice_run.SpiceError, match="wrote no other.txt"):
        spice_run.run(tmp_path, "divider", divider(), expect=["table.txt", "other.txt"])


def test_local_spiceinit_refused(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(spice_run.SpiceError, match="override"):
        spice_run.run(tmp_path, "divider", divider())


def test_time_out_by_cpu(tmp_path):
    deck = divider(stop="100u").replace("tran 10p", "tran 1p")
    with pytest.raises(spice_run.SpiceError, match="CPU minutes"):
        spice_run.run(tmp_path, "divider", deck, minutes=1 / 60)


def test_printed_table_end(tmp_path):
    deck = divider().replace("wrdata table.txt v(b)", "print v(b)")
    spice_run.run(tmp_path, "divider", deck, tstop=10e-9)
    with pytest.raises(spice_run.SpiceError, match="printed table"):
        spice_run.run(tmp_path, "divider", deck, tstop=20e-9)


def test_cpu_is_counted(tmp_path):
    before = spice_run.spent
    result = spice_run.run(tmp_path, "divider", divider(stop="2u"))
    assert result.cpu_s > 0
    assert spice_run.spent == pytest.approx(before + result.cpu_s)


def test_error_lines():
    log = "\n".join([
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"b\"",
        "tran simulation(s) aborted",
        "vb = 3.0e-01",
        "fit_error_db = 0.3",
        "Note: can't find the initialization file spinit.",
        "Error: measure  never  when(WHEN) : out of interval",
        " .meas tran never when v(b)=2 failed!",
    ])
    found = spice_run.errors(log, may_fail=["never"])
    assert len(found) == 2 and "Timestep too small" in found[0]
    assert len(spice_run.errors(log)) == 4


def test_raw_reader_rejects_garbled(tmp_path):
    spice_run.run(tmp_path, "divider", divider(), raw="wave.raw")
    data = (tmp_path / "wave.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:len(data) - 100])
    with pytest.raises(spice_run.SpiceError, match="points"):
        spice_run.read_raw(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n")
    with pytest.raises(spice_run.SpiceError, match="not a binary"):
        spice_run.read_raw(tmp_path / "text.raw")
    with pytest.raises(spice_run.SpiceError, match="no rawfile"):
        spice_run.read_raw(tmp_path / "none.raw")


def test_raw_reader_ac(tmp_path):
    deck = """* rc low pass
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1p
.control
set filetype=binary
ac dec 10 1meg 10g
write ac.raw
.endc
.end
"""
    result = spice_run.run(tmp_path, "rc", deck, raw="ac.raw")
    frequency = result.vectors["frequency"]
    gain = numpy.abs(result.vectors["v(b)"])
    corner = 1 / (2 * numpy.pi * 1e3 * 1e-12)
    assert numpy.interp(corner, frequency, gain) == pytest.approx(2 ** -0.5, rel=0.05)


def test_kit_transistor_outside_signoff(tmp_path):
    deck = """* kit inverter
.lib cornerMOSlv.lib mos_tt
vdd vdd 0 1.2
vin in 0 0.6
xn out in 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.control
op
print v(out)
.endc
.end
"""
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    env = spice_run.kit_startup(tmp_path / "startup")
    assert not (run_folder / ".spiceinit").exists()
    result = spice_run.run(run_folder, "inverter", deck, env=env)
    assert 0.1 < float(result.log.split("v(out) = ")[1].split()[0]) < 1.1
    with pytest.raises(spice_run.SpiceError, match="start-up file"):
        spice_run.run(tmp_path / "startup", "inverter", deck, env=env)
    with pytest.raises(spice_run.SpiceError, match="no start-up file"):
        spice_run.kit_startup(tmp_path / "other", pdk_root=tmp_path / "nokit")


def test_deck_that_quits_and_deck_without_control(tmp_path):
    spice_run.run(tmp_path, "quits", divider().replace(".endc", "quit\n.endc"), raw="wave.raw", tstop=10e-9)
    plain = "* plain divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.tran 1n 10n\n.print tran v(b)\n.end\n"
    spice_run.run(tmp_path, "plain", plain, tstop=10e-9)


def test_kit_startup_without_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice_run.SpiceError, match="PDK_ROOT is not set"):
        spice_run.kit_startup(tmp_path / "startup")


# the fallback when no operating point is found

def test_second_runs_only_when_the_first_finds_no_operating_point():
    def stuck():
        raise spice_run.SpiceError("deck: ngspice: Error: The operating point could not be simulated successfully.")
    calls = []
    assert spice_run.unless_no_operating_point(lambda: "first", lambda: calls.append(1)) == ("first", False)
    assert calls == []
    assert spice_run.unless_no_operating_point(stuck, lambda: "second") == ("second", True)


def test_other_errors_and_a_second_failure_go_on_up():
    def broken():
        raise spice_run.SpiceError("deck: ngspice: Error: no such file")
    def stuck():
        raise spice_run.SpiceError("deck: ngspice: Error: The operating point could not be simulated successfully.")
    with pytest.raises(spice_run.SpiceError, match="no such file"):
        spice_run.unless_no_operating_point(broken, lambda: "second")
    with pytest.raises(spice_run.SpiceError, match="operating point"):
        spice_run.unless_no_operating_point(stuck, stuck)
