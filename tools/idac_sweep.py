"""DC sweep of the idac over every code with the bias block as its reference."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

BITS = 10
CODES = 1 << BITS
MID_CODE = 512
CTLE_VOLTS = 0.6

CORNERS = {
    "typ": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2, "temp": 27},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.14, "temp": 105},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.26, "temp": -40},
}

CODE_LINE = re.compile(r"^\s*code\s+(\d+)\s*$")
CURRENT_LINE = re.compile(r"^\s*i\(vmeas\)\s*=\s*(.*?)\s*$", re.I)
SUPPLY_LINE = re.compile(r"^\s*i\(vsupply\)\s*=\s*(.*?)\s*$", re.I)
ERROR_LINE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"Timestep too small|no such command|^Undefined parameter|Unable to open input file|"
    r"^Too (few|many) parameters for subcircuit|singular matrix|no convergence",
    re.M,
)


class SweepError(Exception):
    pass


def fail(message):
    print(f"idac_sweep: {message}", file=sys.stderr)
    sys.exit(1)


# deck

def kit_header(pdk_root, corner):
    settings = CORNERS[corner]
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} {settings['mos']}",
        f".lib {models / 'cornerRES.lib'} {settings['res']}",
        f".lib {models / 'cornerCAP.lib'} {settings['cap']}",
        f".temp {settings['temp']}",
    ])


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def deck(includes, header, vdd, load):
    lines = ["idac sweep: every code into the ring's diode stand-in", header]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        f"vsupply vdd 0 {vdd}",
        f"vbias vdd_bias 0 {vdd}",
        f"vctle ictle 0 {CTLE_VOLTS}",
        "xbias ictle iref vdd_bias 0 bias",
    ]
    lines += [f"vc{bit} c{bit} 0 0" for bit in range(BITS)]
    lines += [
        "xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 iout iref vdd 0 idac",
        "vmeas iout load 0",
    ]
    if load is None:
        lines.append("xdiode load load 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u")
    else:
        lines.append(f"vload load 0 {load}")

    lines += ["", ".control", "set num_threads=1", "option numdgt=10"]
    previous = code_bits(0)
    for code in range(CODES):
        bits = code_bits(code)
        for bit in range(BITS):
            if code == 0 or bits[bit] != previous[bit]:
                lines.append(f"alter vc{bit} dc={bits[bit] * vdd}")
        previous = bits
        lines += ["op", f"echo code {code}", "print i(vmeas)"]
        if code == MID_CODE:
            lines.append("print i(vsupply)")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def header_vdd(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.M | re.I)
    return float(match.group(1)) if match else None


# parsing and figures

def parse_log(text):
    """Currents into the load for every code, and the supply current at mid-scale."""
    currents = {}
    supply = None
    code = None
    for line in text.splitlines():
        match = CODE_LINE.match(line)
        if match:
            code = int(match.group(1))
            continue
        match = CURRENT_LINE.match(line)
        if match:
            if code is None:
                raise SweepError(f"current printed before any code: '{line.strip()}'")
            try:
                currents[code] = float(match.group(1))
            except ValueError:
                raise SweepError(f"garbled current at code {code}: '{line.strip()}'") from None
            code = None
            continue
        match = SUPPLY_LINE.match(line)
        if match:
            try:
                supply = -float(match.group(1))
            except ValueError:
                raise SweepError(f"garbled supply current: '{line.strip()}'") from None
    missing = [code for code in range(CODES) if code not in currents]
    if missing:
        raise SweepError(f"{len(missing)} codes have no current, the first is code {missing[0]}")
    return np.array([currents[code] for code in range(CODES)]), supply


def dnl(currents):
    """DNL in LSB of every one-code step, entry k - 1 for the step into code k, and the LSB."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 2 or not np.all(np.isfinite(currents)):
        raise SweepError("the currents are too few or not finite")
    lsb = (currents[-1] - currents[0]) / (currents.size - 1)
    if lsb <= 0:
        raise SweepError("the current does not rise from the first code to the last")
    return np.diff(currents) / lsb - 1.0, lsb


def figures(currents):
    """DNL extremes in LSB, span around mid-scale in % and LSB in ppm of mid-scale."""
    currents = np.asarray(currents, dtype=float)
    if currents.size != CODES:
        raise SweepError(f"{currents.size} currents instead of {CODES}")
    steps, lsb = dnl(currents)
    worst_low = int(np.argmin(steps))
    worst_high = int(np.argmax(steps))
    mid = currents[MID_CODE]
    return {
        "dnl_min_lsb": float(steps[worst_low]),
        "dnl_min_code": worst_low + 1,
        "dnl_max_lsb": float(steps[worst_high]),
        "dnl_max_code": worst_high + 1,
        "span_low_pct": (currents[0] / mid - 1.0) * 100.0,
        "span_high_pct": (currents[-1] / mid - 1.0) * 100.0,
        "lsb_ppm": lsb / mid * 1e6,
        "mid_ua": mid * 1e6,
    }


# run

def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"), help="kit root, used without SIGNOFF_HEADER")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typ")
    parser.add_argument("--cells", nargs="+", help="idac and bias netlists, used without SIGNOFF_NETLIST")
    parser.add_argument("--vout", type=float, help="hold iout at this voltage instead of the diode")
    parser.add_argument("--dir", default=".", help="folder for the deck and the log")
    return parser.parse_args()


def main():
    args = arguments()
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        header_path = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        header = f".include {header_path}"
        includes = [Path(os.environ["SIGNOFF_NETLIST"]).resolve()]
        vdd = os.environ.get("SIGNOFF_VDD") or header_vdd(header_path.read_text())
        if vdd is None:
            fail(f"no SIGNOFF_VDD and no .param vdd in {header_path}")
        vdd = float(vdd)
    else:
        if not args.pdk_root:
            fail("neither SIGNOFF_HEADER nor --pdk-root (or PDK_ROOT) is given")
        if not args.cells:
            fail("neither SIGNOFF_NETLIST nor --cells is given")
        header = kit_header(args.pdk_root, args.corner)
        includes = [Path(path).resolve() for path in args.cells]
        vdd = CORNERS[args.corner]["vdd"]
    for path in includes:
        if not path.exists():
            fail(f"{path} does not exist")

    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        if not args.pdk_root:
            fail(f"{spiceinit} is missing and no --pdk-root is given to copy it from")
        source = Path(args.pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        spiceinit.write_text(source.read_text() + "\nset num_threads=1\n")

    deck_path = folder / "idac_sweep.sp"
    log_path = folder / "idac_sweep.log"
    deck_path.write_text(deck(includes, header, vdd, args.vout))
    with open(log_path, "w") as log:
        run = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                             env={**os.environ, "PDK": "ihp-sg13g2"})
    text = log_path.read_text(errors="replace")
    if run.returncode != 0:
        fail(f"ngspice exited with {run.returncode}, see {log_path}")
    match = ERROR_LINE.search(text)
    if match:
        fail(f"ngspice reported '{match.group(0).strip()}', see {log_path}")

    try:
        currents, supply = parse_log(text)
        results = figures(currents)
    except SweepError as error:
        fail(f"{error}, see {log_path}")
    if supply is not None:
        results["supply_mw"] = supply * vdd * 1e3
    np.savetxt(folder / "idac_sweep.txt", np.column_stack([np.arange(CODES), currents]), fmt=["%d", "%.9e"])
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
