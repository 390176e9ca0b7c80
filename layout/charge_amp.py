import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
for folder in ("python", "python/pycell4klayout-api/source/python"):
    sys.path.insert(0, os.path.join(KIT, folder))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Via1": (19, 0), "M2": (10, 0), "Via2": (29, 0), "M3": (30, 0), "Via3": (49, 0), "M4": (50, 0),
    "Via4": (66, 0), "M5": (67, 0), "TopVia1": (125, 0), "TM1": (126, 0), "TopVia2": (133, 0), "TM2": (134, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = {"M1": "Via1", "M2": "Via2", "M3": "Via3", "M4": "Via4", "M5": "TopVia1"}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("charge_amp")
risers = []  # (net, x, y) where an M3 line starts up to the channel above


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, grid(x), grid(y))))
    return cell


def stack(x, y, one, other):
    """Vias and landing pads between two metals at one point; the end metals' own shapes must hold the vias."""
    low, high = sorted((METALS.index(one), METALS.index(other)))
    for level in METALS[low:high]:
        square(CUTS[level], x, y, 0.42 if level == "M5" else 0.19)
    for level in METALS[low + 1:high]:
        square(level, x, y, 0.62 if level == "M5" else 0.40)
    if METALS[high] == "TM1":
        square("TM1", x, y, 1.90)  # also holds a TopVia2


def rise(net, x, y, bottom):
    stack(x, y, bottom, "M3")
    risers.append((net, x, y))


# TAPS
def tap_strip(x1, x2, y, well):
    """A contacted Activ strip 0.6 um tall centred on y; well is "n" (VDD or a boost well) or "p" (substrate)."""
    box("Activ", x1, y - 0.3, x2, y + 0.3)
    box("M1", x1 + 0.02, y - 0.18, x2 - 0.02, y + 0.18)
    count = int((x2 - x1 - 0.3) / 0.36)
    for index in range(count):
        square("Cont", x1 + 0.15 + 0.08 + index * 0.36, y, 0.16)
    if well == "p":
        box("pSD", x1 - 0.1, y - 0.4, x2 + 0.1, y + 0.4)


def tap_column(x, y1, y2, well):
    box("Activ", x - 0.3, y1, x + 0.3, y2)
    box("M1", x - 0.18, y1 + 0.02, x + 0.18, y2 - 0.02)
    for index in range(int((y2 - y1 - 0.3) / 0.36)):
        square("Cont", x, y1 + 0.23 + index * 0.36, 0.16)
    if well == "p":
        box("pSD", x - 0.4, y1 - 0.1, x + 0.4, y2 + 0.1)


def ring(x1, y1, x2, y2, well):
    tap_strip(x1, x2, y1 + 0.3, well)
    tap_strip(x1, x2, y2 - 0.3, well)
    for x in (x1 + 0.3, x2 - 0.3):
        tap_column(x, y1 + 0.6, y2 - 0.6, well)
        box("M1", x - 0.18, y1 + 0.12, x + 0.18, y2 - 0.12)


# TRANSISTORS
def mos(kind, x, y, w, l, ng, drain, gate, source):
    """One multi-finger device with its Activ corner at (x, y).

    Sources are joined on Metal1 below the Activ, drains on Metal2 across it, gates by a poly bar above it.
    Returns the drawn width; the straps reach 1 um either side for the via stacks.
    """
    finger = w / ng
    pitch = l + 0.38
    width = ng * pitch + 0.3
    pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
    if kind == "pmos":
        box("pSD", x - 0.18, y + finger, x + width + 0.18, y + finger + 0.7)  # over the gate contacts too
    strips = [x + 0.15 + index * pitch for index in range(ng + 1)]

    # GATES
    contacts = [x + 0.34 + l / 2 + index * pitch for index in range(ng)]
    box("GatPoly", min(x + 0.34, contacts[0] - 0.15), y + finger + 0.12, max(x + width - 0.34, contacts[-1] + 0.15), y + finger + 0.56)
    for contact in contacts:
        square("Cont", contact, y + finger + 0.34, 0.16)
    box("M1", x + 0.34 + l / 2 - 0.13, y + finger + 0.21, x + width + 1.0, y + finger + 0.47)
    rise(gate, x + width + 0.7, y + finger + 0.34, "M1")

    # SOURCES
    for strip in strips[::2]:
        box("M1", strip - 0.08, y - 0.3, strip + 0.08, y)
    box("M1", x - 1.0, y - 0.56, strips[::2][-1] + 0.08, y - 0.26)
    rise(source, x - 0.7, y - 0.41, "M1")

    # DRAINS
    middle = y + finger / 2
    drains = strips[1::2]
    for strip in drains:
        box("M1", strip - 0.105, middle - 0.155, strip + 0.105, middle + 0.155)
        square("Via1", strip, middle, 0.19)
    box("M2", min(drains[0] - 0.2, drains[-1] - 0.3), middle - 0.15, max(drains[-1] + 0.2, drains[0] + 0.3), middle + 0.15)
    rise(drain, drains[len(drains) // 2], middle, "M2")
    return width


def mos_row(kind, x, y, devices, gap=2.4):
    """Devices side by side, (name, w, l, ng, drain, gate, source); returns the right end and the tallest finger."""
    tallest = 0
    for _name, w, l, ng, drain, gate, source in devices:
        x += mos(kind, x, y, w, l, ng, drain, gate, source) + gap
        tallest = max(tallest, w / ng)
    return x - gap, tallest


def well_row(x1, x2, y, tallest, body):
    """NWell over a PMOS row with its tie strip below."""
    box("NWell", x1, y - 2.0, x2, y + tallest + 0.6)
    tap_strip(x1 + 0.3, x2 - 0.3, y - 1.4, "n")
    rise(body, x1 + 0.9, y - 1.4, "M1")


def substrate_row(x1, x2, y):
    tap_strip(x1, x2, y - 1.4, "p")
    rise("VSS", x1 + 0.6, y - 1.4, "M1")


# RESISTORS
def resistor(kind, x, y, l, bends, first, second):
    """A 1 um poly resistor; a straight one lies on its side, a folded one stands with both ends at the bottom."""
    if bends == 0:
        pcell(kind, x + l + 0.61, y, rotation=90, w="1u", l=f"{l}u", b=0)
        rise(first, x + l + 0.61 + 0.28, y + 0.5, "M1")
        rise(second, x + 0.33, y + 0.5, "M1")
        return l + 1.22
    pcell(kind, x, y, w="1u", l=f"{l}u", b=bends)
    rise(first, x + 0.5, y - 0.28, "M1")
    rise(second, x + 0.5 + bends * 1.18, y - 0.28, "M1")
    return 1 + bends * 1.18


# CAPACITORS
def capacitor(x, y, side, plate, bottom):
    """A single MIM unit with its corner at (x, y); both plates are brought to Metal3 above it."""
    pcell("cmim", x, y, w=f"{side}u", l=f"{side}u")
    box("M5", x + 0.5, y + side + 0.6, x + 1.1, y + side + 1.6)
    rise(bottom, x + 0.8, y + side + 1.3, "M5")
    box("TM1", x + side / 2 - 0.95, y + side - 1.0, x + side / 2 + 0.95, y + side + 3.3)
    stack(x + side / 2, y + side + 2.6, "M3", "TM1")
    risers.append((plate, x + side / 2, y + side + 2.6))
    return side


# CF PAIR AND REPLICA
# Five columns of units: the replica in the outer and middle columns, the Cf pair alternating by row in
# columns 1 and 3, so each capacitor's centroid is the array's centre.
PITCH_X, PITCH_Y, SLOT = 17.05, 15.05, 14.05
CF_UNIT, REPLICA_UNIT = 12.85, 12.24


def capacitor_array(x0, y0):
    rows = 4
    height = (rows - 1) * PITCH_Y + SLOT

    # REPLICA COLUMNS
    for column in (0, 2, 4):
        centre = x0 + column * PITCH_X + SLOT / 2
        for row in range(rows):
            middle = y0 + row * PITCH_Y + SLOT / 2
            pcell("cmim", centre - REPLICA_UNIT / 2, middle - REPLICA_UNIT / 2, w=f"{REPLICA_UNIT}u", l=f"{REPLICA_UNIT}u")
        box("M5", centre - REPLICA_UNIT / 2 - 0.6, y0 - 3.0, centre + REPLICA_UNIT / 2 + 0.6, y0 + height - 0.3)
        box("TM1", centre - 2.0, y0 - 6.0, centre + 2.0, y0 + height - 1.0)
    box("M5", x0, y0 - 3.0, x0 + 4 * PITCH_X + SLOT, y0 - 1.6)  # replica bottom plates, VSS
    box("TM1", x0 + SLOT / 2 - 2.0, y0 - 6.0, x0 + 4 * PITCH_X + SLOT / 2 + 2.0, y0 - 4.0)  # replica top plates
    box("M5", x0 + 0.3, y0 + height - 0.3, x0 + 0.9, y0 + height + 1.6)
    rise("VSS", x0 + 0.6, y0 + height + 1.3, "M5")
    box("TM1", x0 + SLOT / 2 - 2.0, y0 + height - 1.0, x0 + SLOT / 2 + 2.0, y0 + height + 4.0)
    stack(x0 + SLOT / 2, y0 + height + 3.2, "M3", "TM1")
    risers.append(("rpl", x0 + SLOT / 2, y0 + height + 3.2))

    # CF COLUMNS
    for column, first in ((1, "p"), (3, "n")):
        left = x0 + column * PITCH_X
        centre = left + SLOT / 2
        lines = {"p": left - 2.2, "n": left - 1.0}  # Metal4 lines in the gap, bottom plates
        tops = {"p": centre - 3.0, "n": centre + 3.0}  # TopMetal2 lines over the column, top plates
        for row in range(rows):
            side = first if row % 2 == 0 else {"p": "n", "n": "p"}[first]
            middle = y0 + row * PITCH_Y + SLOT / 2
            pcell("cmim", centre - CF_UNIT / 2, middle - CF_UNIT / 2, w=f"{CF_UNIT}u", l=f"{CF_UNIT}u")
            box("M5", lines[side] - 0.3, middle - 0.3, left, middle + 0.3)
            square("Via4", lines[side], middle, 0.19)
            square("TopVia2", tops[side], middle, 0.9)
        for side, net in (("p", "OUTP"), ("n", "OUTN")):
            box("M4", lines[side] - 0.15, y0 + 1.0, lines[side] + 0.15, y0 + height + 1.5)
            square("Via3", lines[side], y0 + height + 1.3, 0.19)
            square("M3", lines[side], y0 + height + 1.3, 0.40)
            risers.append((net, lines[side], y0 + height + 1.3))
        for side, net, lift in (("p", "inn", 3.2), ("n", "inp", 6.4)):
            box("TM2", tops[side] - 1.0, y0 + SLOT / 2 - 1.0, tops[side] + 1.0, y0 + height + lift + 1.0)
            square("TopVia2", tops[side], y0 + height + lift, 0.9)
            stack(tops[side], y0 + height + lift, "M3", "TM1")
            risers.append((net, tops[side], y0 + height + lift))
    return 4 * PITCH_X + SLOT, height + 7.4


# CHANNELS
TRACK = 1.2
channels = []  # (net, y of its track, x of its risers), once for each channel that the net is in


def channel(y):
    """Metal4 tracks above the row just drawn, one per net, joined to that row's risers."""
    global risers
    nets = {}
    for net, x, start in risers:
        nets.setdefault(net, []).append((x, start))
    order = {net: index for index, net in enumerate(sorted(nets))}
    for net, points in nets.items():
        track = y + 0.5 + order[net] * TRACK
        for x, start in points:
            box("M3", x - 0.15, start - 0.2, x + 0.15, track + 0.2)
            square("Via3", x, track, 0.19)
        channels.append((net, track, [x for x, _ in points]))
    risers = []
    return y + 0.5 + len(order) * TRACK + 0.5


def spine(x0, ports):
    """Metal3 lines at the left that join each net's tracks in different channels."""
    tracks, lines = {}, {}
    for net, track, xs in channels:
        tracks.setdefault(net, []).append((track, xs))
    x = x0
    for net in sorted(tracks):
        rows = tracks[net]
        if len(rows) > 1:
            low, high = min(track for track, _ in rows), max(track for track, _ in rows)
            box("M3", x - 0.15, low - 0.2, x + 0.15, high + 0.2)
        for track, xs in rows:
            if len(rows) > 1:
                square("Via3", x, track, 0.19)
            ends = xs + ([x] if len(rows) > 1 else [])
            box("M4", min(ends) - 0.3, track - 0.15, max(ends) + 0.3, track + 0.15)
        if net in ports:
            layer = "M3" if len(rows) > 1 else "M4"
            track, xs = rows[0]
            at = x if len(rows) > 1 else xs[0]
            number = LAYERS[layer][0]
            top.shapes(layout.layer(number, 2)).insert(db.DBox(at - 0.15, track - 0.15, at + 0.15, track + 0.15))
            top.shapes(layout.layer(number, 25)).insert(db.DText(net, at, track))
        if len(rows) > 1:
            lines[net] = (x, low)
            x -= TRACK
    return x, lines


# FLOORPLAN
# Rows from the bottom: the Cf array, the input pair in its own well ring beside the sensing resistors,
# the switches with the CMFB capacitors, the NMOS sinks, the PMOS rows, and the OTA's capacitors beside
# the bias resistors. The summing nodes and the CMFB node are kept to the lowest channels. Every row is
# joined by risers to the channel above it.
def draw(path):
    x0 = 0.0

    # CF ARRAY
    width, height = capacitor_array(x0, 6.0)
    right = x0 + width
    y = channel(6.0 + height + 1.0)

    # INPUT PAIR
    # ABBA with a dummy at each end, each half of xm1 and xm2 drawn as eight fingers. The well is the
    # tail, so the dummies are tied off to it, and the n-tap ring that guards the row holds it there.
    base = y + 5.0
    x = x0 + 6.0
    for drain, gate in [("tail", "tail"), ("sense_n", "inp"), ("sense_p", "inn"),
                        ("sense_p", "inn"), ("sense_n", "inp"), ("tail", "tail")]:
        fingers = 1 if drain == "tail" else 8
        x += mos("pmos", x, base, 5 * fingers, 0.5, fingers, drain, gate, "tail") + 2.4
    box("NWell", x0 + 0.3, base - 3.6, x + 2.0, base + 5.0 + 2.0)
    ring(x0 + 0.6, base - 3.3, x + 1.7, base + 5.0 + 1.7, "n")
    rise("tail", x0 + 2.0, base + 5.0 + 1.4, "M1")

    # SENSING RESISTORS
    x += 5.0
    substrate_row(x - 2.0, x + 2 * (20.2 + 1.22 + 3.0) - 3.0, base + 1.0)
    for first, second in (("sense_n", "fn"), ("sense_p", "fp")):
        x += resistor("rppd", x, base + 1.0, 20.2, 0, first, second) + 3.0
    right = max(right, x)
    y = channel(base + 5.0 + 2.5)

    # SWITCHES, CASCODES AND CMFB CAPACITORS
    base = y + 3.0
    end, tallest = mos_row("nmos", x0 + 3.0, base, [
        ("xsw_mass", 8, 0.13, 2, "MASS", "CONNECT", "inn"),
        ("xsw_dummy", 8, 0.13, 2, "rpl", "CONNECT", "inp"),
        ("xrs_inn", 2, 0.13, 1, "inn", "RESETE", "VCMI"),
        ("xrs_inp", 2, 0.13, 1, "inp", "RESETE", "VCMI"),
        ("xro_n", 4, 0.5, 1, "OUTP", "RESET", "OUTN"),
        ("xm5", 16, 0.5, 4, "OUTN", "gate_fn", "fn"),
        ("xm6", 16, 0.5, 4, "OUTP", "gate_fp", "fp"),
        ("xs3", 1, 0.5, 1, "csp_l", "PH2", "OUTP"),
        ("xs7", 1, 0.5, 1, "csn_l", "PH2", "OUTN"),
        ("xs1", 0.5, 0.5, 1, "csp_l", "PH1", "VCMO"),
        ("xs5", 0.5, 0.5, 1, "csn_l", "PH1", "VCMO"),
        ("xs2", 0.5, 0.3, 1, "cs_r", "PH1", "vbn"),
        ("xs4", 0.5, 0.3, 1, "cs_r", "PH2", "cmc"),
    ])
    substrate_row(x0 + 0.5, end + 2.0, base)
    x = end + 4.0
    for plate, bottom in (("cmc", "OUTP"), ("cmc", "OUTN"), ("csp_l", "cs_r"), ("csn_l", "cs_r")):
        x += capacitor(x, base, 8.2, plate, bottom) + 4.0
    right = max(right, x)
    y = channel(base + 8.2 + 4.0)

    # FOLDING SINKS AND NMOS BIAS
    base = y + 3.0
    end, tallest = mos_row("nmos", x0 + 3.0, base, [
        ("xm3", 60, 2, 12, "fn", "vbn", "VSS"),
        ("xm3c", 20, 2, 4, "fn", "cmc", "VSS"),
        ("xm4c", 20, 2, 4, "fp", "cmc", "VSS"),
        ("xm4", 60, 2, 12, "fp", "vbn", "VSS"),
        ("xmnb", 10, 2, 2, "vbn", "vbn", "VSS"),
        ("xmns", 10, 2, 2, "vbpc", "vbn", "VSS"),
        ("xmln", 4.5, 2, 1, "gate_fn", "vbn", "VSS"),
        ("xmlp", 4.5, 2, 1, "gate_fp", "vbn", "VSS"),
    ])
    substrate_row(x0 + 0.5, end + 2.0, base)
    right = max(right, end + 2.0)
    y = channel(base + tallest + 1.5)

    # PMOS BIAS AND SWITCHES, BOOST AMPLIFIERS IN THEIR OWN WELLS
    base = y + 3.5
    end, tallest = mos_row("pmos", x0 + 3.0, base, [
        ("xs3p", 2, 0.13, 1, "csp_l", "PH1", "OUTP"),
        ("xs7p", 2, 0.13, 1, "csn_l", "PH1", "OUTN"),
        ("xro_p", 8, 0.5, 2, "OUTP", "RESETN", "OUTN"),
        ("xmpn", 15, 2, 3, "vbn", "IB", "VDD"),
        ("xmpd", 15, 1, 3, "vbpc", "vbpc", "pfold_ref"),
    ])
    well_row(x0 + 0.3, end + 2.0, base, tallest, "VDD")
    start = end + 4.5
    end, _ = mos_row("pmos", start + 2.7, base, [
        ("xmbn", 8, 1, 2, "gate_fn", "sense_n", "boost_src"),
        ("xmbp", 8, 1, 2, "gate_fp", "sense_p", "boost_src"),
    ])
    well_row(start, end + 2.0, base, tallest, "boost_src")
    start = end + 4.5
    end, _ = mos_row("pmos", start + 2.7, base, [("xmbr", 16, 1, 4, "VSS", "VSS", "boost_ref")])
    well_row(start, end + 2.0, base, tallest, "boost_ref")
    right = max(right, end + 2.0)
    y = channel(base + tallest + 2.0)

    # PMOS LOADS
    base = y + 3.5
    end, tallest = mos_row("pmos", x0 + 3.0, base, [
        ("xm9", 60, 2, 12, "sp", "IB", "VDD"),
        ("xm7", 60, 1, 12, "OUTN", "vbpc", "sp"),
        ("xm8", 60, 1, 12, "OUTP", "vbpc", "sq"),
        ("xm10", 60, 2, 12, "sq", "IB", "VDD"),
    ])
    well_row(x0 + 0.3, end + 2.0, base, tallest, "VDD")
    right = max(right, end + 2.0)
    y = channel(base + tallest + 2.0)

    # PMOS MIRROR AND TAIL
    base = y + 3.5
    end, tallest = mos_row("pmos", x0 + 3.0, base, [
        ("xmt", 120, 2, 24, "tail", "IB", "VDD"),
        ("xmib", 30, 2, 6, "IB", "IB", "VDD"),
        ("xmbt", 30, 2, 6, "boost_src", "IB", "VDD"),
    ])
    well_row(x0 + 0.3, end + 2.0, base, tallest, "VDD")
    right = max(right, end + 2.0)
    y = channel(base + tallest + 2.0)

    # OTA CAPACITORS AND BIAS RESISTORS
    x = x0 + 1.0
    for plate, bottom in (("gate_fn", "VSS"), ("sense_n", "fn"), ("sense_p", "fp"), ("gate_fp", "VSS")):
        x += capacitor(x, y + 3.0, 18.3, plate, bottom) + 4.0
    base = y + 3.6
    start = x
    for kind, l, bends, first, second in (("rhigh", 7.3, 1, "VDD", "pfold_mid"), ("rppd", 18.0, 1, "pfold_mid", "pfold_ref"),
                                          ("rhigh", 8.1, 1, "boost_src", "boost_mid"), ("rppd", 28.2, 3, "boost_mid", "boost_ref")):
        x += resistor(kind, x, base, l, bends, first, second) + 3.0
    substrate_row(start - 2.5, x - 1.0, base - 0.6)
    right = max(right, x)
    y = channel(base + 30.0 + 1.5)

    # SPINE AND OUTER RING
    ports = {"VDD", "VSS", "MASS", "OUTP", "OUTN", "IB", "VCMI", "VCMO", "CONNECT", "RESET", "RESETN", "RESETE", "PH1", "PH2"}
    left, lines = spine(x0 - 3.0, ports)
    ring(left - 3.0, -4.0, right + 3.0, y + 2.0, "p")
    ground, low = lines["VSS"]
    box("M3", ground - 0.15, -3.9, ground + 0.15, low)
    stack(ground, -3.7, "M1", "M3")
    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/charge_amp.gds")
