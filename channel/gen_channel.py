#!/usr/bin/env python3
"""Writes the bench package trace as a coupled RLGC ladder (channel/package_trace.sp).

Run from the project root: python3 channel/gen_channel.py [--check] [--accuracy] [OUT]
"""

import argparse
import pathlib
import sys

import numpy as np

LINES = ["a1p", "a1n", "vp", "vn", "a2p", "a2n"]
PORT_ORDER = ["vp", "vn", "a1p", "a1n", "a2p", "a2n"]
PAIRS = {"victim": ("vp", "vn"), "aggressor1": ("a1p", "a1n"), "aggressor2": ("a2p", "a2n")}

# geometry and materials
LENGTH = 40e-3
SECTIONS = 32
ODD_MODE_IMPEDANCE = 50.0
VELOCITY = 1.6e8
PAIR_COUPLING = 0.2
R_DC = 400.0
LOSS_TANGENT = 0.02

# skin and dielectric branch corners, Hz
SKIN_CORNERS = [60e6, 350e6, 2e9, 10e9, 50e9]
DIELECTRIC_CORNERS = [0.6e9, 9e9]
SKIN_BAND = (10e6, 12e9)
DIELECTRIC_BAND = (100e6, 12e9)

# design centres of the locked rows
TARGET_LOSS_DB = 6.15
TARGET_FEXT_DB = -30.0
PORT_RESISTANCE = 50.0


def skin_impedance(freqs, coefficient):
    """Internal impedance above its DC value, ohm/m. It rises as coefficient*sqrt(f)*(1+j) at high
    frequency and keeps a finite internal inductance at low frequency."""
    transition = R_DC**2 / (2 * coefficient**2)
    return R_DC * np.sqrt(1 + 1j * freqs / transition) - R_DC


def skin_branches(coefficient):
    """R||L cells (R, L in ohm/m, H/m) in series whose sum follows skin_impedance()."""
    freqs = np.geomspace(*SKIN_BAND, 200)
    omega = 2 * np.pi * freqs
    columns = []
    for corner in SKIN_CORNERS:
        # unit resistance cell with this corner
        inductance = 1.0 / (2 * np.pi * corner)
        z = 1j * omega * inductance / (1.0 + 1j * omega * inductance)
        columns.append(z)
    matrix = np.array(columns).T
    target = skin_impedance(freqs, coefficient)
    weight = 1.0 / np.abs(R_DC + target)
    system = np.vstack([(matrix.real.T * weight).T, (matrix.imag.T * weight).T])
    rhs = np.concatenate([target.real * weight, target.imag * weight])
    resistances = nonnegative_least_squares(system, rhs)
    return [(r, r / (2 * np.pi * c)) for r, c in zip(resistances, SKIN_CORNERS)]


def dielectric_branches(capacitance):
    """Series R-C branches (R in ohm*m, C in F/m) whose conductance follows w*C*tan(delta)."""
    freqs = np.geomspace(*DIELECTRIC_BAND, 200)
    columns = []
    for corner in DIELECTRIC_CORNERS:
        # unit capacitance branch with this corner
        ratio = freqs / corner
        columns.append(2 * np.pi * corner * ratio**2 / (1 + ratio**2))
    matrix = np.array(columns).T
    target = 2 * np.pi * freqs * capacitance * LOSS_TANGENT
    weight = 1.0 / target
    caps = nonnegative_least_squares(matrix * weight[:, None], target * weight)
    return [(1.0 / (2 * np.pi * corner * c), c) for c, corner in zip(caps, DIELECTRIC_CORNERS)]


def nonnegative_least_squares(matrix, rhs):
    active = list(range(matrix.shape[1]))
    while True:
        solution = np.zeros(matrix.shape[1])
        solution[active] = np.linalg.lstsq(matrix[:, active], rhs, rcond=None)[0]
        negative = [i for i in active if solution[i] < 0]
        if not negative:
            return solution
        active.remove(min(negative, key=lambda i: solution[i]))


class Trace:
    """Element values of one ladder section, all lines."""

    def __init__(self, skin_coefficient, neighbour_coupling, external_impedance, sections=SECTIONS,
                 exact_skin=False):
        self.sections = sections
        self.exact_skin = exact_skin
        self.skin_coefficient = skin_coefficient
        self.neighbour_coupling = neighbour_coupling
        self.external_impedance = external_impedance
        dx = LENGTH / sections

        # the dielectric is homogeneous, so inductive and capacitive coupling are equal
        odd_inductance = external_impedance / VELOCITY
        odd_capacitance = 1.0 / (external_impedance * VELOCITY)
        self_capacitance = odd_capacitance / (1 + PAIR_COUPLING)
        self.inductance = odd_inductance / (1 - PAIR_COUPLING) * dx
        self.resistance = R_DC * dx
        self.skin = [(r * dx, l * dx) for r, l in skin_branches(skin_coefficient)]
        self.dielectric = [(r / dx, c * dx) for r, c in dielectric_branches(self_capacitance)]
        dielectric_1ghz = sum(
            np.imag(1j * 2 * np.pi * 1e9 * c / (1 + 1j * 2 * np.pi * 1e9 * r * c)) / (2 * np.pi * 1e9)
            for r, c in self.dielectric)

        count = len(LINES)
        self.mutual = np.zeros((count, count))
        self.coupling_caps = np.zeros((count, count))
        for i in range(count - 1):
            same_pair = LINES[i][:-1] == LINES[i + 1][:-1]
            k = PAIR_COUPLING if same_pair else neighbour_coupling
            self.mutual[i, i + 1] = self.mutual[i + 1, i] = k
            self.coupling_caps[i, i + 1] = self.coupling_caps[i + 1, i] = k * self_capacitance * dx
        self.ground_caps = self_capacitance * dx - self.coupling_caps.sum(axis=1) - dielectric_1ghz
        if np.any(self.ground_caps <= 0):
            raise ValueError("coupling leaves no capacitance to ground")

    @staticmethod
    def _cell(r, l, omega):
        return 1j * omega * l * r / (r + 1j * omega * l)

    def series_matrix(self, omega):
        count = len(LINES)
        if self.exact_skin:
            skin = skin_impedance(omega / (2 * np.pi), self.skin_coefficient) * LENGTH / self.sections
        else:
            skin = sum(self._cell(r, l, omega) for r, l in self.skin)
        inductance = self.inductance * (np.eye(count) + self.mutual)
        return np.eye(count) * (self.resistance + skin) + 1j * omega * inductance

    def shunt_matrix(self, omega):
        caps = np.diag(self.ground_caps + self.coupling_caps.sum(axis=1)) - self.coupling_caps
        dielectric = sum(1j * omega * c / (1 + 1j * omega * r * c) for r, c in self.dielectric)
        return 1j * omega * caps + np.eye(len(LINES)) * dielectric

    def victim_odd_impedance(self, freq):
        """Magnitude of the victim pair's odd-mode impedance, ohm."""
        omega = 2 * np.pi * freq
        mode = np.zeros(len(LINES))
        mode[LINES.index("vp")], mode[LINES.index("vn")] = 1, -1
        series = mode @ self.series_matrix(omega) @ mode / 2
        shunt = mode @ self.shunt_matrix(omega) @ mode / 2
        return abs(np.sqrt(series / shunt))

    def far_end_voltages(self, freq, drive):
        """Far-end voltages for open-circuit source voltages `drive` (one per line) behind the ports."""
        count = len(LINES)
        identity = np.eye(count)
        omega = 2 * np.pi * freq
        half_shunt = self.shunt_matrix(omega) / 2
        shunt = np.block([[identity, np.zeros((count, count))], [half_shunt, identity]])
        series = np.block([[identity, self.series_matrix(omega)], [np.zeros((count, count)), identity]])
        section = shunt @ series @ shunt
        chain = np.linalg.matrix_power(section, self.sections)
        a, b = chain[:count, :count], chain[:count, count:]
        c, d = chain[count:, :count], chain[count:, count:]
        r0 = PORT_RESISTANCE
        current = np.linalg.solve(a * r0 + b + r0 * (c * r0 + d), drive)
        return current * r0

    def differential(self, freq, source, victim):
        drive = np.zeros(len(LINES))
        drive[LINES.index(PAIRS[source][0])] = 1.0
        drive[LINES.index(PAIRS[source][1])] = -1.0
        far = self.far_end_voltages(freq, drive)
        return far[LINES.index(PAIRS[victim][0])] - far[LINES.index(PAIRS[victim][1])]

    def figures(self, freq=1e9):
        loss = -20 * np.log10(abs(self.differential(freq, "victim", "victim")))
        fext = [20 * np.log10(abs(self.differential(freq, name, "victim"))) for name in ("aggressor1", "aggressor2")]
        return loss, fext


def calibrate(sections=SECTIONS):
    """Sets skin loss, neighbour coupling and external impedance for the design centres at 1 GHz."""
    skin, neighbour, impedance = 0.06, 0.15, 30.0
    for _ in range(40):
        trace = Trace(skin, neighbour, impedance, sections)
        loss, fext = trace.figures()
        skin *= (TARGET_LOSS_DB / loss) ** 1.2
        neighbour *= 10 ** ((TARGET_FEXT_DB - fext[0]) / 20)
        impedance *= (ODD_MODE_IMPEDANCE / trace.victim_odd_impedance(1e9)) ** 1.5
    return Trace(skin, neighbour, impedance, sections)


def netlist(trace, generator_name):
    out = []
    add = out.append
    add(f"* generated by {generator_name}, do not edit")
    add("* coupled package trace, three pairs (a1p a1n vp vn a2p a2n side by side)")
    loss, fext = trace.figures()
    add(f"* {LENGTH * 1e3:g} mm in {trace.sections} sections, predicted at 1 GHz: loss {loss:.3f} dB, "
        f"fext {fext[0]:.2f} dB and {fext[1]:.2f} dB")
    add(".subckt package_trace " + " ".join(f"{name}_in" for name in PORT_ORDER) + " "
        + " ".join(f"{name}_out" for name in PORT_ORDER) + " ref")

    def node(line, k):
        if k == 0:
            return f"{line}_in"
        if k == trace.sections:
            return f"{line}_out"
        return f"{line}_{k}"

    for k in range(1, trace.sections + 1):
        add(f"* section {k}")
        for line in LINES:
            start, end = node(line, k - 1), node(line, k)
            add(f"r_{line}_{k} {start} {line}_{k}_r {trace.resistance:.6g}")
            add(f"l_{line}_{k} {line}_{k}_r {line}_{k}_s0 {trace.inductance:.6g}")
            for m, (r, l) in enumerate(trace.skin):
                tail = end if m == len(trace.skin) - 1 else f"{line}_{k}_s{m + 1}"
                add(f"rs{m}_{line}_{k} {line}_{k}_s{m} {tail} {r:.6g}")
                add(f"ls{m}_{line}_{k} {line}_{k}_s{m} {tail} {l:.6g}")
        for i in range(len(LINES) - 1):
            a, b = LINES[i], LINES[i + 1]
            add(f"k_{a}_{b}_{k} l_{a}_{k} l_{b}_{k} {trace.mutual[i, i + 1]:.6g}")

    for k in range(trace.sections + 1):
        share = 0.5 if k in (0, trace.sections) else 1.0
        for i, line in enumerate(LINES):
            here = node(line, k)
            add(f"c_{line}_{k} {here} ref {trace.ground_caps[i] * share:.6g}")
            for m, (r, c) in enumerate(trace.dielectric):
                add(f"rd{m}_{line}_{k} {here} {line}_{k}_d{m} {r / share:.6g}")
                add(f"cd{m}_{line}_{k} {line}_{k}_d{m} ref {c * share:.6g}")
        for i in range(len(LINES) - 1):
            a, b = LINES[i], LINES[i + 1]
            add(f"cm_{a}_{b}_{k} {node(a, k)} {node(b, k)} {trace.coupling_caps[i, i + 1] * share:.6g}")
    add(".ends package_trace")
    return "\n".join(out) + "\n"


def pulse_response(trace, step=1e-12, spacing=20e6, top=40e9):
    """Far-end differential response to a 500 ps bit of 0.8 V open circuit with 100 ps ramps, by FFT."""
    freqs = np.arange(0.0, top + spacing / 2, spacing)
    # 1 Hz stands for DC, where the ABCD chain is singular
    response = np.array([trace.differential(max(freq, 1.0), "victim", "victim") for freq in freqs])
    count = int(round(1 / (spacing * step)))
    time = np.arange(count) * step
    source = np.interp(time, [0, 1e-9, 1.1e-9, 1.5e-9, 1.6e-9, time[-1]], [0, 0, 0.8, 0.8, 0, 0])
    bins = np.fft.rfftfreq(count, step)
    transfer = np.interp(bins, freqs, response.real, right=0) + 1j * np.interp(bins, freqs, response.imag, right=0)
    return time, np.fft.irfft(np.fft.rfft(source) * transfer / 2, count)


def accuracy_table(trace):
    reference = Trace(trace.skin_coefficient, trace.neighbour_coupling, trace.external_impedance, sections=400,
                      exact_skin=True)
    rows = []
    for freq in (1e9, 2e9, 5e9, 10e9, 20e9):
        ladder = trace.differential(freq, "victim", "victim")
        exact = reference.differential(freq, "victim", "victim")
        ladder_fext = trace.differential(freq, "aggressor1", "victim")
        exact_fext = reference.differential(freq, "aggressor1", "victim")
        rows.append(f"{freq / 1e9:5.1f} GHz  s21 {20 * np.log10(abs(ladder)):7.2f} dB "
                    f"(reference {20 * np.log10(abs(exact)):7.2f}), phase error {np.degrees(np.angle(ladder / exact)):7.2f} deg, "
                    f"fext {20 * np.log10(abs(ladder_fext)):7.2f} dB (reference {20 * np.log10(abs(exact_fext)):7.2f})")
    _, ladder_pulse = pulse_response(trace)
    _, exact_pulse = pulse_response(reference)
    error = 100 * np.max(np.abs(ladder_pulse - exact_pulse)) / np.max(exact_pulse)
    rows.append(f"single-bit response against the reference: {error:.2f}% of its peak")
    return rows


def same_netlist(old, new, tolerance=1e-4):
    """Equal but for the last digits of values, which can move with the linear algebra library."""
    old_lines, new_lines = old.splitlines(), new.splitlines()
    if len(old_lines) != len(new_lines):
        return False
    for old_line, new_line in zip(old_lines, new_lines):
        old_words, new_words = old_line.split(), new_line.split()
        if len(old_words) != len(new_words):
            return False
        for a, b in zip(old_words, new_words):
            if a == b:
                continue
            try:
                if abs(float(a) - float(b)) > tolerance * max(abs(float(a)), abs(float(b))):
                    return False
            except ValueError:
                return False
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default="channel/package_trace.sp")
    parser.add_argument("--check", action="store_true",
                        help="only compare the file with what the generator writes, and fail if they differ")
    parser.add_argument("--accuracy", action="store_true",
                        help="compare the ladder with 400 sections of exact skin impedance")
    args = parser.parse_args(argv)

    trace = calibrate()
    loss, fext = trace.figures()
    print(f"skin coefficient {trace.skin_coefficient:.5g} ohm/m/sqrt(Hz), neighbour coupling {trace.neighbour_coupling:.4g}, "
          f"external odd-mode impedance {trace.external_impedance:.4g} ohm")
    print(f"predicted at 1 GHz: loss {loss:.3f} dB, fext {fext[0]:.2f} dB and {fext[1]:.2f} dB")
    if args.accuracy:
        print("\n".join(accuracy_table(trace)))

    text = netlist(trace, "channel/gen_channel.py")
    path = pathlib.Path(args.out)
    if args.check:
        if not path.is_file():
            print(f"{path} is missing; run python3 channel/gen_channel.py {args.out}", file=sys.stderr)
            return 1
        if not same_netlist(path.read_text(), text):
            print(f"{path} differs from what channel/gen_channel.py writes; regenerate it", file=sys.stderr)
            return 1
        print(f"{path} is up to date")
        return 0
    path.write_text(text)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
