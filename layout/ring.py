import os
import sys

import klayout.db as db

# outside klayout the kit's PCell library is not loaded yet
if db.Library.library_by_name("SG13_dev") is None:
    kit = os.path.join(os.environ["KLAYOUT_PATH"], "python")
    sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401

ly = db.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell("ring")
numbers = dict(activ=1, poly=5, cont=6, psd=14, nwell=31, m1=8, via1=19, m2=10, via2=29, m3=30, via3=49,
               m4=50, via4=66, m5=67, topvia1=125, tm1=126)
layer = {name: ly.layer(number, 0) for name, number in numbers.items()}
frame = [db.DCplxTrans()]

# units of the devices that retune the ring, each drawn as one finger
UNITS = dict(stage_starve=20, latch_starve=5, bias_diode=8)

# device wiring, in um from the activ's gate edge
GATE = (-0.70, -0.40)
STRAP = (0.30, 0.60)
TAP = 0.15


def box(name, x1, y1, x2, y2, trans=None):
    shape = frame[-1] * (trans or db.DCplxTrans()) * db.DBox(x1, y1, x2, y2)
    top.shapes(layer[name]).insert(shape)
    return shape


def hline(name, x1, x2, y, width=0.2):
    return box(name, x1, y - width / 2, x2, y + width / 2)


def vline(name, x, y1, y2, width=0.2):
    return box(name, x - width / 2, min(y1, y2) - 0.19, x + width / 2, max(y1, y2) + 0.19)


def stack(x, y, low, high, pads=True):
    for level in range(low, high + 1):
        size = 0.30 if level == 1 else 0.38
        if pads:
            box(f"m{level}", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        if level < high:
            box(f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def drop(x, y1, y2, low1=0, low2=0):
    """metal 3 from y1 to y2 with vias down to metal low1 and low2 at its ends, where 4 lands on a control track"""
    vline("m3", x, y1, y2)
    for y, low in ((y1, low1), (y2, low2)):
        if low == 4:
            stack(x, y, 3, 4, pads=False)
        elif low:
            stack(x, y, min(low, 3), max(low, 3))


def label(name, text, x, y):
    point = frame[-1] * db.DPoint(x, y)
    top.shapes(ly.layer(numbers[name], 25)).insert(db.DText(text, point.x, point.y))


class Mos:
    """kit transistor with its gates strapped on metal 1 beyond the gate edge, its sources strapped beyond the far
    edge and its drains on metal 2 bars. y is the gate edge, flip puts the gate above and reverse runs the fingers
    leftwards from x."""

    def __init__(self, kind, w, l, ng, x, y, flip=False, drains=None, reverse=False):
        cell = ly.create_cell(kind + "mos", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        self.t = db.DCplxTrans(1, 180 if reverse else 0, flip != reverse, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), frame[-1] * self.t))
        metal = db.Region(cell.begin_shapes_rec(layer["m1"])).merged()
        poly = db.Region(cell.begin_shapes_rec(layer["poly"])).merged()
        centers = sorted(shape.bbox().center().x * ly.dbu for shape in metal.each())
        fingers = sorted((shape.bbox().to_dtype(ly.dbu) for shape in poly.each()), key=lambda finger: finger.left)
        height = round(cell.dbbox_per_layer(layer["activ"]).top, 3)
        self.columns = [x - center if reverse else x + center for center in centers]

        gates = [finger.center().x for finger in fingers]
        for finger in fingers:
            self.put("poly", finger.left, GATE[0], finger.right, finger.bottom)
        self.put("poly", gates[0] - 0.15, GATE[0], gates[-1] + 0.15, GATE[1])
        for gate in gates:
            self.put("cont", gate - 0.08, -0.63, gate + 0.08, -0.47)
        self.gate = self.put("m1", gates[0] - 0.15, GATE[0], gates[-1] + 0.15, GATE[1])

        sources = centers[::2]
        for center in sources:
            self.put("m1", center - 0.08, height - 0.05, center + 0.08, height + STRAP[0])
        self.source = self.put("m1", sources[0] - 0.15, height + STRAP[0], sources[-1] + 0.15, height + STRAP[1])

        # drains in groups of columns, one bar each
        self.drains, columns = [], centers[1::2]
        for group in drains or [len(columns)]:
            part, columns = columns[:group], columns[group:]
            for center in part:
                self.put("m1", center - 0.15, TAP - 0.16, center + 0.15, TAP + 0.16)
                self.put("via1", center - 0.095, TAP - 0.095, center + 0.095, TAP + 0.095)
            self.drains.append(self.put("m2", part[0] - 0.19, TAP - 0.19, part[-1] + 0.19, TAP + 0.19))

    def put(self, name, x1, y1, x2, y2):
        box(name, x1, y1, x2, y2, self.t)
        return self.t * db.DBox(x1, y1, x2, y2)


def rail(kind, y):
    hline("m1", LEFT, RIGHT, y, 0.6)
    box("activ", LEFT + 0.1, y - 0.18, RIGHT - 0.1, y + 0.18)
    if kind == "vss":
        box("psd", LEFT, y - 0.3, RIGHT, y + 0.3)
    for k in range(int((RIGHT - LEFT - 0.6) / 0.5)):
        box("cont", LEFT + 0.2 + 0.5 * k, y - 0.08, LEFT + 0.36 + 0.5 * k, y + 0.08)
    stack(LEFT + 0.5 if kind == "vdd" else RIGHT - 0.5, y, 1, 2)


def inverter(x, y_p, y_n, p, n, rails):
    """p over n with their gates joined between them, returning both and the x of the joined drains"""
    up = Mos("p", *p, x, y_p)
    down = Mos("n", *n, x, y_n, flip=True)
    box("m1", up.source.left, up.source.bottom, up.source.right, rails[0])
    box("m1", down.source.left, rails[1], down.source.right, down.source.top)
    box("m1", min(up.gate.left, down.gate.left), down.gate.top, max(up.gate.right, down.gate.right), up.gate.bottom)
    out = max(up.drains[-1].right, down.drains[-1].right, up.gate.right, down.gate.right) + 0.4
    for bar in up.drains + down.drains:
        box("m2", bar.left, bar.bottom, out + 0.19, bar.top)
    vline("m2", out, y_n - TAP, y_p + TAP, 0.38)
    return up, down, out


# rows of the upper stage pairs from the top, the lower pairs being their mirror image below the phase band
VDD = [14.2, -10.3, -24.6]
VSS = [7.2, -5.9, -23.5, -31.6]
WELLS = [(9.95, 14.74), (-18.15, -9.6), (-28.35, -24.05)]
CONTROL = dict(vbp=0.6, iin=1.6, kick=2.6) | {net: 3.1 + 0.5 * k for k, net in enumerate(
    ["kickb", "b0", "b1", "b2", "b3", "bb0", "bb1", "bb2", "bb3"])}
STARVE_PITCH = 0.88
# the starving rows start in the gap at the core, so that the starving fingers fit the half
STARVE_EDGE = -0.35
HALF = 21.6
PAIR = 2 * HALF + 1.0
WIDTH = 2 * PAIR + 1.0
LEFT, RIGHT = -2.5, WIDTH + 1.5

# the band between the rows is set so that a link between the rows is as long as one along a row
BAND = 14.0
MIRROR = 2 * (VSS[3] - 0.3) - BAND
ROWS = [db.DCplxTrans(), db.DCplxTrans(1, 0, True, 0, MIRROR)]

# each row's four phase lines evenly between its shield and the shared one in the middle
UPPER_PHASES, LOWER_PHASES = ["ph0", "ph1", "ph4", "ph5"], ["ph2", "ph3", "ph6", "ph7"]
PHASE_SHIELDS = [-32.5]
PHASE_PITCH = (PHASE_SHIELDS[0] - MIRROR / 2) / 5
PHASE_TRACKS = {phase: PHASE_SHIELDS[0] - PHASE_PITCH * (k % 4 + 1)
                for k, phase in enumerate(UPPER_PHASES + LOWER_PHASES)}

# node tracks on metal 5 beside the cores, far and near for links along a row, low and lower for links to the other row
# lower is kept 2 um off low because a stage's two links to the other row run side by side there
TRACKS = dict(far=-13.0, near=-16.3, low=-20.0, lower=-22.0)
phase_taps = {}


def half(x, mirror, node, kick_p, kick_n, phase):
    """one half stage with its band bank and phase buffer, returning where its node and gates are tapped"""
    frame.append(frame[-1] * db.DCplxTrans(1, 180 if mirror else 0, mirror, x + (HALF if mirror else 0), 0))
    channel = dict(out=16.3, vbp=19.6, kp=20.1, kn=20.6, iin=21.1)

    # the node lands on the lower strip to shorten its column, a little right to clear that row's bottom plates
    island = (channel["out"] + 0.05, -4.55)

    # band units, top plates joined on top metal strips along the two rows and up the node's side
    banks = [([0.6], -1.9), ([3.4, 5.3], -1.9), ([8.1, 10.0, 11.9, 13.8], -1.9), ([0.6 + 1.9 * k for k in range(8)], -5.2)]
    unit = ly.create_cell("cmim", "SG13_dev", {"w": "1.3u", "l": "1.3u"})
    for places, y in banks:
        for place in places:
            top.insert(db.DCellInstArray(unit.cell_index(), frame[-1] * db.DCplxTrans(place, y)))
    for y in (-1.25, -4.55):
        box("tm1", 0.5, y - 0.82, channel["out"] + 0.7, y + 0.82)
    box("tm1", channel["out"] - 0.99, -5.37, channel["out"] + 0.7, -0.43)
    box("m5", island[0] - 0.31, island[1] - 0.31, island[0] + 0.31, island[1] + 0.31)
    box("topvia1", island[0] - 0.21, island[1] - 0.21, island[0] + 0.21, island[1] + 0.21)

    # band switches over their equalisers
    equalisers = []
    for bit, left in enumerate([0.3, 3.0, 7.7, 11.2]):
        switch = Mos("n", 0.3 * 2 ** bit, 0.13, 2 ** bit, left + 0.6, -7.1)
        equaliser = Mos("n", 0.15, 0.13, 1, left + 0.6, -8.8, flip=True)
        plate, source, bar = left + 0.2, equaliser.source, switch.drains[0]
        box("m1", plate - 0.15, source.bottom, source.right, source.top)
        box("m2", plate - 0.19, bar.bottom, bar.right, bar.top)
        box("m1", switch.gate.left, switch.gate.bottom, left + 1.7, switch.gate.top)
        drop(plate, source.center().y, banks[bit][1] - 0.3, 1, 5)
        stack(plate, bar.center().y, 2, 3)
        drop(left + 1.035, equaliser.gate.center().y, CONTROL[f"b{bit}"], 1, 4)
        drop(left + 1.55, switch.gate.center().y, CONTROL[f"bb{bit}"], 1, 4)
        equalisers.append(equaliser.drains[0])
    hline("m2", equalisers[0].left, channel["out"] + 0.19, equalisers[0].center().y)

    # starving devices, the latch's fingers and the stage's on one diffusion from the core outwards
    # the stage's even group comes first in the cell, so that the latch's odd group ends on the last drain and no
    # finger is shared, and the cell is reversed to put the latch's fingers at the core beside their inverter
    starve = {}
    for kind, width, y, flip, bias_net in (("p", 2.5, -13.7, False, "vbp"), ("n", 1.0, -21.6, True, "iin")):
        latch_units, stage_units = UNITS["latch_starve"], UNITS["stage_starve"]
        assert stage_units % 2 == 0, "the stage's starving units must be even to end on a source"
        fingers = latch_units + stage_units
        starve[kind] = Mos(kind, width * fingers, 0.5, fingers, STARVE_EDGE + STARVE_PITCH * fingers + 0.3, y, flip,
                           drains=[stage_units // 2, (latch_units + 1) // 2], reverse=True)
        box("m1", starve[kind].gate.left, starve[kind].gate.bottom, channel[bias_net] + 0.15, starve[kind].gate.top)

    # inverter, latch and kick devices
    p_latch, n_latch = Mos("p", 1, 0.13, 1, 1.2, -17.3), Mos("n", 0.5, 0.13, 1, 1.2, -19.0, flip=True)
    p_main, n_main = Mos("p", 16, 0.13, 8, 3.0, -17.3), Mos("n", 8, 0.13, 8, 3.0, -19.0, flip=True)
    p_kick, n_kick = Mos("p", 0.3, 1, 1, 8.3, -17.3), Mos("n", 0.3, 1, 1, 8.3, -19.0, flip=True)
    gates = (p_main.gate.bottom + n_main.gate.top) / 2
    for up, down in ((p_latch, n_latch), (p_main, n_main)):
        box("m1", up.gate.left, down.gate.top, up.gate.right, up.gate.bottom)
    box("m1", p_kick.gate.right, p_kick.gate.bottom, channel["kp"] + 0.15, p_kick.gate.top)
    box("m1", n_kick.gate.right, n_kick.gate.bottom, channel["kn"] + 0.15, n_kick.gate.top)
    outputs = [equalisers[0].center().y, p_main.drains[0].center().y, n_main.drains[0].center().y]
    hline("m2", p_latch.drains[0].left, channel["out"] + 0.19, outputs[1])
    hline("m2", n_latch.drains[0].left, n_kick.drains[0].right, outputs[2], 0.38)
    for kind, source in (("p", (p_latch.source, p_main.source)), ("n", (n_latch.source, n_main.source))):
        names = ("ltop", "top") if kind == "p" else ("lbot", "bot")
        for bar, strap, column, name in zip(starve[kind].drains[::-1], source, (1.45, 6.0), names):
            column = max(column, bar.left + 0.2)
            box("m1", strap.left, strap.bottom, max(strap.right, column + 0.15), strap.top)
            vline("m2", column, bar.center().y, strap.center().y, 0.3)
            label("m2", f"{name}_{node}", column, bar.center().y)
            stack(column, strap.center().y, 1, 2)
    drop(p_kick.columns[0], p_kick.source.center().y, VDD[1], 1, 1)
    drop(n_kick.columns[0], n_kick.source.center().y, VSS[2], 1, 1)

    # phase buffer under the channel, mirrored to start at the node
    frame.append(frame[-1] * db.DCplxTrans(1, 180, True, 2 * channel["out"], 0))
    rails = (VDD[2] - 0.3, VSS[3] + 0.3)
    first = inverter(channel["out"] - 0.49, -27.5, -29.2, (2, 0.3, 1), (1, 0.3, 1), rails)
    second = inverter(channel["out"] + 1.31, -27.5, -29.2, (3, 0.13, 2), (1.5, 0.13, 1), rails)
    last = inverter(channel["out"] + 3.41, -27.5, -29.2, (8, 0.13, 4), (4, 0.13, 4), rails)
    buffer = (first[0].gate.bottom + first[1].gate.top) / 2
    for (_, _, joint), (up, down, _), name in ((first, second, "pa"), (second, last, "pb")):
        box("m1", joint - 0.15, down.gate.top, up.gate.left, up.gate.bottom)
        stack(joint, buffer, 1, 2)
        label("m2", name + phase[2:], joint, buffer)
    drop(last[2], last[1].drains[0].center().y, PHASE_TRACKS[phase], 2, 4)
    phase_taps[phase] = frame[-1] * db.DPoint(last[2], 0)
    frame.pop()

    # channel, with the node from its top plates down to its phase buffer
    drop(channel["out"], island[1], buffer, 5, 1)
    for y in outputs[:2]:
        stack(channel["out"], y, 2, 3)
    drop(channel["vbp"], starve["p"].gate.center().y, CONTROL["vbp"], 1, 4)
    drop(channel["iin"], starve["n"].gate.center().y, CONTROL["iin"], 1, 4)
    for column, device, net in ((channel["kp"], p_kick, kick_p), (channel["kn"], n_kick, kick_n)):
        end, low = (CONTROL[net], 4) if net in CONTROL else ({"vdd": VDD[1], "vss": VSS[2]}[net], 1)
        drop(column, device.gate.center().y, end, 1, low)

    # ring node and gate taps at the core, for the routes between the halves
    # the benches probe the node and the nets around it by name, so they carry labels
    sites = dict(latch=(1.605, gates), input=(5.0, gates), out=(3.3, outputs[1]))
    label("m3", node, 3.3, outputs[1])
    stack(1.605, gates, 1, 3)
    stack(5.0, gates, 1, 3)
    drop(3.3, outputs[1], outputs[2], 2, 2)
    sites = {name: frame[-1] * db.DPoint(*place) for name, place in sites.items()}
    frame.pop()
    return sites


def bias():
    """starving bias, enable, kick and band inverters"""
    p_row, n_row = 10.8, 9.1
    rails = (VDD[0] - 0.3, VSS[0] + 0.3)
    p_diode = Mos("p", 80, 0.5, 32, 1.0, p_row)
    leg = Mos("n", 32, 0.5, 32, 1.0, n_row, flip=True)
    diode_units = UNITS["bias_diode"]
    n_diode = Mos("n", diode_units, 0.5, diode_units, 30.3, n_row, flip=True)
    shift = STARVE_PITCH * max(diode_units - 8, 0)
    pull_up = Mos("p", 2, 0.13, 1, 30.3, p_row)
    pull_down = Mos("n", 4, 0.13, 4, 38.3 + shift, n_row, flip=True)
    p_drains, n_drains = p_row + TAP, n_row - TAP
    box("m1", leg.gate.right, leg.gate.bottom, n_diode.gate.left, leg.gate.top)
    hline("m2", p_diode.drains[0].right, pull_up.drains[0].left, p_drains, 0.38)
    hline("m2", n_diode.drains[0].right, pull_down.drains[0].left, n_drains, 0.38)
    for x, y1, y2 in ((2.0, p_drains, p_diode.gate.center().y), (15.0, n_drains, p_drains), (32.0, n_drains, n_diode.gate.center().y)):
        vline("m2", x, y1, y2, 0.3)
    stack(2.0, p_diode.gate.center().y, 1, 2)
    stack(32.0, n_diode.gate.center().y, 1, 2)
    box("m1", pull_up.source.left, pull_up.source.top, pull_up.source.right, rails[0])
    for device in (n_diode, pull_down):
        box("m1", device.source.left, rails[1], device.source.right, device.source.bottom)
    drop(16.0, n_drains, CONTROL["vbp"], 2, 4)
    drop(36.0, n_drains, CONTROL["iin"], 2, 4)

    # enable inverter driving the pull-down
    up, down, out = inverter(42.0 + shift, p_row, n_row, (0.6, 0.13, 1), (0.3, 0.13, 1), rails)
    gates = (up.gate.bottom + down.gate.top) / 2
    box("m1", pull_up.gate.right, pull_up.gate.bottom, up.gate.left, pull_up.gate.top)
    box("m1", pull_down.gate.right, pull_down.gate.bottom, 41.4 + shift, pull_down.gate.top)
    hline("m2", 41.25 + shift, out, pull_down.gate.center().y, 0.3)
    stack(41.4 + shift, pull_down.gate.center().y, 1, 2)
    drop(36.0, pull_up.gate.center().y, WELLS[0][1] - 0.19, 1)
    label("m3", "en", 36.0, WELLS[0][1])

    # kick and band inverters, placed where their bus drops clear those of the stages below
    for x, (net, size) in zip([47.6, 49.5, 51.4, 81.0, 82.9], [("kick", (0.6, 0.3))] + [(f"b{bit}", (1, 0.5)) for bit in range(4)]):
        up, down, out = inverter(x, p_row, n_row, (size[0], 0.13, 1), (size[1], 0.13, 1), rails)
        box("m1", up.gate.left - 0.4, down.gate.top, up.gate.left, up.gate.bottom)
        drop(up.gate.left - 0.25, gates, CONTROL[net], 1, 4)
        drop(out, n_drains, CONTROL["kickb" if net == "kick" else "b" + net], 2, 4)


# rails, wells and control bus of each row, the bias on top
for row, rows in zip(ROWS, (slice(None), slice(1, None))):
    frame.append(row)
    for y in VDD[rows]:
        rail("vdd", y)
    for y in VSS[rows]:
        rail("vss", y)
    for bottom, upper in WELLS[rows]:
        box("nwell", LEFT - 0.3, bottom, RIGHT + 0.3, upper)
    for y in CONTROL.values():
        hline("m4", LEFT, RIGHT + 1.0 + 0.5 * len(CONTROL), y)
    frame.pop()
bias()
label("m1", "vdd", LEFT + 0.5, VDD[1])
label("m1", "vss", RIGHT - 0.5, VSS[2])
for net in ["iin", "kick", "b0", "b1", "b2", "b3"]:
    label("m4", net, LEFT + 0.1, CONTROL[net])

# supply spines and control straps from row to row
box("m2", LEFT, MIRROR - VDD[1] - 0.3, LEFT + 1.0, VDD[0] + 0.3)
box("m2", RIGHT - 1.0, MIRROR - VSS[1] - 0.3, RIGHT, VSS[0] + 0.3)
for k, y in enumerate(CONTROL.values()):
    drop(RIGHT + 0.8 + 0.5 * k, MIRROR - y, y, 4, 4)

# phase band shields
hline("m4", LEFT, RIGHT - 0.3, MIRROR / 2)
stack(RIGHT - 0.5, MIRROR / 2, 2, 4)
for row in ROWS:
    for y in PHASE_SHIELDS:
        y = (row * db.DPoint(0, y)).y
        hline("m4", LEFT, RIGHT - 0.3, y)
        stack(RIGHT - 0.5, y, 2, 4)
# stage pairs with their cores facing: 0 and 1 above, 3 and 2 below
phases = {"n0": "ph0", "p1": "ph1", "n2": "ph2", "p3": "ph3", "p0": "ph4", "n1": "ph5", "p2": "ph6", "n3": "ph7"}
places = {0: (0, 0.0), 1: (0, PAIR + 1.0), 2: (1, PAIR + 1.0), 3: (1, 0.0)}
sites = {}
for stage, (row, x) in places.items():
    frame.append(ROWS[row])
    p, n = f"p{stage}", f"n{stage}"
    sites[p] = half(x, True, p, "vdd", "kick" if stage == 0 else "vss", phases[p])
    sites[n] = half(x + HALF + 1.0, False, n, "kickb" if stage == 0 else "vdd", "vss", phases[n])
    frame.pop()

# phase lines, all from the left edge to just past the last buffer's tap
end = round(max(point.x for point in phase_taps.values()) + 0.3, 2)
for phase, y in PHASE_TRACKS.items():
    row = ROWS[phase in LOWER_PHASES]
    y = (row * db.DPoint(0, y)).y
    hline("m4", LEFT, end, y)
    label("m4", phase, LEFT + 0.1, y)


def route(row, track, taps, trunk=None):
    """a node on one metal 5 track of its row, each tap dropped to it on metal 3, and a metal 5 trunk straight to
    the gate it drives in the other row"""
    y = (ROWS[row] * db.DPoint(0, TRACKS[track])).y
    points = taps + ([trunk] if trunk else [])
    hline("m5", min(point.x for point in points) - 0.2, max(point.x for point in points) + 0.2, y)
    for point in taps:
        drop(point.x, point.y, y, 0, 5)
    if trunk:
        vline("m5", trunk.x, trunk.y, y)
        stack(trunk.x, trunk.y, 3, 5)


# links along a row take the far track for the shorter and the near one for the longer node
route(0, "far", [sites["p0"]["out"], sites["n0"]["latch"], sites["p1"]["input"]])
route(0, "near", [sites["n0"]["out"], sites["p0"]["latch"], sites["n1"]["input"]])
route(1, "near", [sites["p2"]["out"], sites["n2"]["latch"], sites["p3"]["input"]])
route(1, "far", [sites["n2"]["out"], sites["p2"]["latch"], sites["n3"]["input"]])

# links between the rows, the last stage crossed into the first
route(0, "low", [sites["p1"]["out"], sites["n1"]["latch"]], sites["p2"]["input"])
route(0, "lower", [sites["n1"]["out"], sites["p1"]["latch"]], sites["n2"]["input"])
route(1, "low", [sites["p3"]["out"], sites["n3"]["latch"]], sites["n0"]["input"])
route(1, "lower", [sites["n3"]["out"], sites["p3"]["latch"]], sites["p0"]["input"])

os.makedirs("build/layout", exist_ok=True)
ly.write("build/layout/ring.gds")
