"""Idac settling bench: the clock path's current over the search's count window after a range step."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import link_bench  # noqa: E402
import range_settle  # noqa: E402

CELLS = ("idac", "bias", "ring")
# the range search keeps 4 or 5 at every locked corner and crossing, and the detector and the bypass
# switch do not depend on the range
RANGE = 4


def main():
    try:
        corner = link_bench.Corner()
        corner.check(CELLS)
        results, cpu = range_settle.measure(corner.header, corner.netlist, corner.vdd, RANGE, corner.folder)
    except (link_bench.BenchError, range_settle.SettleError, OSError) as error:
        print(f"idac_settle: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
