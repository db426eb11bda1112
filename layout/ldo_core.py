# -----------------------------------------------------------------------------
# ldo_core.py  layout of the drawn core from the kit's PCells
# -----------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/ldo_core.py build/gds/ldo_core.gds"""
import os
import sys

PYTHON_LIB = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PYTHON_LIB, os.path.join(PYTHON_LIB, "pycell4klayout-api/source/python")]

import klayout.db as db      # noqa: E402
import sg13g2_pycell_lib     # noqa: E402,F401  registers SG13_dev

# -----------------------------------------------------------------------------
# Layers and rules
# -----------------------------------------------------------------------------

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

VIA        = 0.19
VIA_PAD    = 0.30
STRAP      = 0.30
TRACK      = 0.50
POWER      = 1.00
PITCH      = 1.20
GAP        = 1.00
ROW_TO_BUS = 3.00
BUS_TO_LOW = 6.00
ROW_HEIGHT = 11.00

# MOS PCell geometry: first gate edge, stripe centre and gap between gates
GATE_START = 0.34
STRIPE     = 0.15
GATE_GAP   = 0.38

PORTS = "VIN VSS VR FB Y SENSE NB PB XO XG NFD NFG D T".split()
NETS = PORTS + ["PT", "YLS", "F"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ldo_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
straps = []      # (net, x, bottom, top) of every Metal3 strap, checked for clashes


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, lower, upper):
    """Stacked vias from one metal to another, with pads on every metal between."""
    for level in range(METALS.index(lower), METALS.index(upper)):
        square(f"Via{level + 1}", x, y, VIA)
        square(METALS[level], x, y, VIA_PAD)
        if METALS[level + 1] == "Metal2":
            box("Metal2", x - VIA_PAD / 2, y - 0.30, x + VIA_PAD / 2, y + 0.30)
        else:
            square(METALS[level + 1], x, y, VIA_PAD)


def place(pcell, params, x, y, rotation=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))


# -----------------------------------------------------------------------------
# Row of devices
# -----------------------------------------------------------------------------

pins = []        # (net, x, y, layer) of every pin in the row


def mos(kind, nets, w, l, ng, x):
    """MOS at x: even stripes to the first net, odd ones to the second, gate bar below."""
    first, second, gate = nets
    finger = w / ng
    place("nmosHV" if kind == "n" else "pmosHV", {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, 0)
    pitch = l + GATE_GAP
    for stripe in range(ng + 1):
        pins.append((first if stripe % 2 == 0 else second, x + STRIPE + stripe * pitch, finger / 2, "Metal1"))

    # gate bar
    start, end = x + GATE_START, x + GATE_START + (ng - 1) * pitch + l
    box("GatPoly", start, -1.00, end, -0.18)
    box("Metal1", start, -0.90, end, -0.50)
    for index in range(ng):
        square("Cont", start + index * pitch + l / 2, -0.70, 0.16)
    pins.append((gate, start + l / 2, -0.70, "Metal1"))
    return x + ng * pitch + 2 * STRIPE + GAP


def dummy(w, l, x):
    """Shorted nmos dummy: stripes and gate joined on Metal1 to VSS."""
    place("nmosHV", {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x, 0)
    box("GatPoly", x + GATE_START, -1.00, x + GATE_START + l, -0.18)
    square("Cont", x + GATE_START + l / 2, -0.70, 0.16)
    box("Metal1", x + STRIPE - 0.08, -0.90, x + STRIPE + l + GATE_GAP + 0.08, -0.50)
    for stripe in (0, 1):
        centre = x + STRIPE + stripe * (l + GATE_GAP)
        box("Metal1", centre - 0.08, -0.90, centre + 0.08, 0.10)
    pins.append(("VSS", x + STRIPE, w / 2, "Metal1"))
    return x + l + GATE_GAP + 2 * STRIPE + GAP


def tap(kind, x, height):
    """Vertical tap strip beside the devices, one pin to its supply."""
    if kind == "n":
        place("ntap1", {"w": "1u", "l": f"{height}u"}, x + 0.24, -1.00)
        pins.append(("VIN", x + 0.74, height / 2 - 1.00, "Metal1"))
        return x + 1.48 + GAP
    place("ptap1", {"w": "1u", "l": f"{height}u"}, x, -1.00)
    pins.append(("VSS", x + 0.50, height / 2 - 1.00, "Metal1"))
    return x + 1.00 + GAP


x = 0.0

# pmos group in one well
well_left = x
x = tap("n", x, ROW_HEIGHT)
x = mos("p", ("VIN", "D", "D"), 4, 4, 1, x)                 # mirror diode M3
x = mos("p", ("VIN", "XO", "D"), 4, 4, 1, x)                # mirror output M4
x = tap("n", x, ROW_HEIGHT)
x = mos("p", ("VIN", "Y", "PB"), 60, 2, 6, x)               # standing load MPL
x = tap("n", x, ROW_HEIGHT)
x = mos("p", ("VIN", "Y", "PT"), 20, 1, 2, x)               # tracking load MPT
x = mos("p", ("VIN", "PT", "PT"), 20, 1, 2, x)              # tracking diode MPD
x = tap("n", x, ROW_HEIGHT)
x = mos("p", ("F", "NFD", "YLS"), 20, 1, 2, x)              # follower MF1
x = mos("p", ("VIN", "F", "NFG"), 2, 1, 1, x)               # shunt MF2
x = tap("n", x, ROW_HEIGHT)
well_right = x - GAP
box("NWell", well_left - 0.50, -2.00, well_right + 0.50, ROW_HEIGHT + 0.50)
x += 4.0

# input pair, common centroid D A B B A D
x = tap("p", x, ROW_HEIGHT)
x = dummy(10, 2, x)
for unit in "ABBA":
    x = mos("n", ("T", "D", "VR") if unit == "A" else ("T", "XO", "FB"), 10, 2, 1, x)
x = dummy(10, 2, x)
x = tap("p", x, ROW_HEIGHT)

# tails, stage 2, sense mirror, follower sinks
for nets, w, l, ng in [
        (("VSS", "T", "NB"), 1, 20, 1),            # MT0
        (("VSS", "T", "SENSE"), 16, 6, 2),         # MT1
        (("VSS", "Y", "XG"), 10, 1, 1),            # M5
        (("VSS", "PT", "SENSE"), 32, 1, 4),        # MNT
        (("VSS", "SENSE", "SENSE"), 32, 1, 4),     # MNS
        (("VSS", "YLS", "NB"), 2, 2, 1),           # MLS
        (("VSS", "NFD", "NB"), 2, 2, 1),           # MFB
        (("VSS", "NFD", "SENSE"), 16, 1, 2)]:      # MFT
    x = mos("n", nets, w, l, ng, x)
    x = tap("p", x, ROW_HEIGHT)
row_right = x - GAP
box("ThickGateOx", -1.00, -2.00, row_right + 1.00, ROW_HEIGHT + 0.50)

# -----------------------------------------------------------------------------
# Bus
# -----------------------------------------------------------------------------

track_y = {}
y = -ROW_TO_BUS
for net in NETS:
    width = POWER if net in ("VIN", "VSS") else TRACK
    track_y[net] = y - width / 2
    y -= width + PITCH - TRACK
bus_bottom = y


def strap(net, x, y_pin, pin_layer):
    via(x, y_pin, pin_layer, "Metal3")
    box("Metal3", x - STRAP / 2, y_pin, x + STRAP / 2, track_y[net])
    via(x, track_y[net], "Metal3", "Metal4")
    straps.append((net, x, min(y_pin, track_y[net]), max(y_pin, track_y[net])))


for net, x, y, pin_layer in pins:
    strap(net, x, y, pin_layer)

# -----------------------------------------------------------------------------
# Resistor and capacitors below the bus
# -----------------------------------------------------------------------------

low = bus_bottom - BUS_TO_LOW
plate_straps = []


def mim(top_net, bottom_net, size, x, split=1):
    """cap_cmim, or split by split units a side, with its top corner at (x, low).

    Both plates rise on Metal5 to the bus, the top plate through TopVia1.
    """
    unit = size / split
    pitch = unit + 1.20
    for column in range(split):
        for row in range(split):
            place("cmim", {"w": f"{unit:g}u", "l": f"{unit:g}u"}, x + 0.60 + column * pitch, low - 0.60 - unit - row * pitch)

    # top plates joined across the gaps
    centre = [0.60 + unit / 2 + index * pitch for index in range(split)]
    for first in centre[:-1]:
        for other in centre:
            box("TopMetal1", x + first, low - other - 1.00, x + first + pitch, low - other + 1.00)
            box("TopMetal1", x + other - 1.00, low - first - pitch, x + other + 1.00, low - first)

    # bottom plate
    bottom_x = x + 2.0
    box("Metal5", bottom_x - 0.50, low - 1.00, bottom_x + 0.50, track_y[bottom_net] + 0.50)
    square("Via4", bottom_x, track_y[bottom_net], VIA)
    plate_straps.append((bottom_net, bottom_x))

    # top plate out through TopVia1
    top_x = x + unit - 2.0
    box("TopMetal1", top_x - 1.00, low - 2.00, top_x + 1.00, low + 2.50)
    square("TopVia1", top_x, low + 1.50, 0.42)
    box("Metal5", top_x - 0.50, low + 1.00, top_x + 0.50, track_y[top_net] + 0.50)
    square("Via4", top_x, track_y[top_net], VIA)
    plate_straps.append((top_net, top_x))
    return x + split * pitch + 4.0


# C_C in four units, since one MIM may not exceed 5625 um2 (MIM.g)
x = mim("F", "XO", 115, 0.0, split=2)
x = mim("Y", "YLS", 26, x)                  # level-shift bypass CLS
x = mim("NFG", "VIN", 18, x)                # shunt gate CNF

# level-shift resistor, turned so that both ends face the bus
place("rppd", {"w": "0.5u", "l": "38.35u", "b": 9, "ps": "0.18u"}, x + 6.62, low, 180)
for net, end in (("Y", 0.25), ("YLS", 6.37)):
    strap(net, x + 6.62 - end, low + 0.28, "Metal1")

# tracks only as long as their taps, which keeps the follower's nets light
for net, y in track_y.items():
    width = POWER if net in ("VIN", "VSS") else TRACK
    taps = [x for other, x, *_ in straps + plate_straps if other == net]
    left = -1.00 if net in PORTS else min(taps) - 1.00
    box("Metal4", left, y - width / 2, max(taps) + 1.00, y + width / 2)

# -----------------------------------------------------------------------------
# Port labels
# -----------------------------------------------------------------------------

for net in PORTS:
    y = track_y[net]
    box("Metal4.pin", -1.00, y - TRACK / 2, 1.00, y + TRACK / 2)
    top.shapes(layer["Metal4.text"]).insert(db.DText(net, db.DTrans(0.0, y)))

# -----------------------------------------------------------------------------
# Clash check and output
# -----------------------------------------------------------------------------

for index, (net, x, bottom, upper) in enumerate(straps):
    for other, x2, bottom2, upper2 in straps[index + 1:]:
        if other != net and abs(x - x2) < STRAP + 0.30 and bottom < upper2 + 0.30 and bottom2 < upper + 0.30:
            sys.exit(f"Metal3 straps of {net} and {other} clash at x = {x:.2f}")
for index, (net, x) in enumerate(plate_straps):
    for other, x2 in plate_straps[index + 1:]:
        if abs(x - x2) < 2.0:
            sys.exit(f"Metal5 straps of {net} and {other} clash at x = {x:.2f}")

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ldo_core.gds"
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
print(f"{output}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
