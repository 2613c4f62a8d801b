#!/usr/bin/env python3
"""Run rx_logic_io in ngspice d_cosim with static late-clock bits and check the pins."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import logic_start  # noqa: E402
import spice_run  # noqa: E402

BUILD = ROOT / "build" / "logic"
DECK = Path(__file__).with_name("cosim_smoke.sp")
MEASURE_NS = 395.0
POR_RELEASE_NS = 20.0
START = logic_start.default_start(band=5, range=6, code=512, integral_q8=512 * 256 + 200, sigma=9, locked=1,
                                   **{f"trim{k}": value for k, value in enumerate([1, 2, 4, 8, 16, 32, 63, 0])})


def run(run_dir, shared_trims):
    logic_start.stage(run_dir, START)
    io_netlist = ROOT / "lane" / "rx_logic_io.sp"
    if shared_trims:
        io_netlist = run_dir / "rx_logic_io_shared.sp"
        logic_start.write_io_netlist(io_netlist, START)
    (run_dir / ".spiceinit").unlink(missing_ok=True)
    startup = spice_run.kit_startup(BUILD / "spiceinit")
    deck = DECK.read_text().replace("../../../lane/rx_logic_io.sp", str(io_netlist))
    try:
        result = spice_run.run(run_dir, "smoke", deck, minutes=30, env=startup)
    except spice_run.SpiceError as error:
        sys.exit(f"cosim smoke: {error}")
    values = {}
    for match in re.finditer(r"^v_(\w+)\s*=\s*([-+0-9.eE]+)", result.log, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


def main():
    shared_trims = "--shared-trims" in sys.argv[1:]
    run_dir = BUILD / ("cosim_shared" if shared_trims else "cosim")
    values = run(run_dir, shared_trims)
    vdd = 1.2
    bits = {name: value > vdd / 2 for name, value in values.items()}
    checks = []

    def check(name, ok):
        checks.append(ok)
        print(("pass " if ok else "FAIL ") + name)

    expected_pins = [f"c{i}" for i in range(10)] + [f"b{i}" for i in range(4)] + [f"r{i}" for i in range(3)]
    expected_pins += ["kick", "ring_en", "cal", "rstn"]
    expected_pins += [f"s{s}t{t}" for s in range(8) for t in range(6)]
    missing = [name for name in expected_pins if name not in values]
    check("every pin measured", not missing)
    if missing:
        print("missing:", " ".join(missing))
        print(f"0 passed, {len(checks)} failed")
        sys.exit(1)

    full_swing = all(value < 0.05 * vdd or value > 0.95 * vdd for value in values.values())
    check("every pin at a rail through its kit buffer", full_swing)
    band = sum(bits[f"b{i}"] << i for i in range(4))
    check(f"band {band} is the start band", band == START["band"])
    dac_range = sum(bits[f"r{i}"] << i for i in range(3))
    check(f"range {dac_range} is the start range", dac_range == START["range"])
    for slicer in range(8):
        read = sum(bits[f"s{slicer}t{t}"] << t for t in range(6))
        check(f"slicer {slicer} trim {read}", read == START[f"trim{slicer}"])
    check("kick released", not bits["kick"])
    check("ring enabled", bits["ring_en"])
    check("cal low", not bits["cal"])
    check("rstn released", bits["rstn"])

    rows = logic_start.read_trace(run_dir / logic_start.TRACE_NAME)
    differing = logic_start.compare_first_row(rows, START)
    check("first trace row is the start state" + (f" (differs in {', '.join(differing)})" if differing else ""),
          not differing)
    # the first vote reaches the loop at the rising edge after the first row
    closed_ns = rows[0]["time_ns"] + 4.0 - POR_RELEASE_NS
    check(f"loop closed {closed_ns:.1f} ns after por release, within 40 ns", closed_ns <= 40.0)
    if shared_trims:
        check("trims never leave the start state", not logic_start.changed_trims(rows, START))
    after = [row for row in rows if row["time_ns"] > MEASURE_NS]
    check("trace reaches the measure time", bool(after))
    code = sum(bits[f"c{i}"] << i for i in range(10))
    if after:
        check(f"dac pins read code {code} as the trace", code == after[0]["code"])
    check("late votes raise the code", code > START["code"])
    check("every traced vote is late", all(row["vote"] == 1 for row in rows[1:]))
    check("track step and lock held", all(row["step"] == 5 and row["locked"] == 1 for row in rows))
    check("range held in every traced cycle", all(row["range"] == START["range"] for row in rows))
    print(f"code at {MEASURE_NS:.0f} ns = {code}")

    failed = checks.count(False)
    print(f"{len(checks) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
