# StrongARM comparator layout for SG13G2, written to the GDS named by -rd output
import pya

DBU = 0.001

layout = pya.Layout()
layout.dbu = DBU
layout.technology_name = "sg13g2"
top = layout.create_cell("comparator")

LAYERS = {
    "active": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "m1.text": (8, 25), "m2.text": (10, 25),
}
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

CONT = 0.16
VIA = 0.19
PAD = 0.29
M1_PAD = 0.31
WIRE = 0.2
GRID = 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(layer, points, width=WIRE):
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def vias(x, y, upto):
    square("m1", x, y, M1_PAD)
    if upto >= 2:
        square("via1", x, y, VIA)
        square("m2", x, y, PAD)
    if upto >= 3:
        square("via2", x, y, VIA)
        square("m3", x, y, PAD)


def gate_contact(x, y, upto=1):
    square("poly", x, y, CONT + 0.14)
    square("cont", x, y, CONT)
    if upto >= 2:
        vias(x, y, upto)
    else:
        box("m1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def contact_line(x1, y1, x2, y2, pitch=0.36):
    length = abs(x2 - x1) + abs(y2 - y1)
    count = int((length - CONT) / pitch) + 1
    for step in range(count):
        offset = round((step - (count - 1) / 2) * pitch / GRID) * GRID
        if x1 == x2:
            square("cont", x1, round((y1 + y2) / 2 / GRID) * GRID + offset, CONT)
        else:
            square("cont", round((x1 + x2) / 2 / GRID) * GRID + offset, y1, CONT)


def label(layer, text, x, y):
    top.shapes(index[layer]).insert(pya.DText(text, pya.DTrans(x, y)))


# Two nets swap tracks on the axis. The first runs from lower left to upper right on
# Metal2 and the second mirrors it, hopping over on Metal3 within 0.5 um of the axis.
# Only that short bridge differs between the two nets.
def twist(first_start, first_end, second_start, second_end):
    (x1, low), (x2, high) = first_start, first_end
    wire("m2", [(x1, low), (0, low), (0, high), (x2, high)])
    (x3, _), (x4, _) = second_start, second_end
    middle = (low + high) / 2
    wire("m2", [(x3, low), (0.5, low)])
    wire("m2", [(-0.5, high), (x4, high)])
    for x, y in ((0.5, low), (-0.5, high)):
        for layer, size in (("m2", PAD), ("via2", VIA), ("m3", PAD)):
            square(layer, x, y, size)
    wire("m3", [(0.5, low), (0.5, middle), (-0.5, middle), (-0.5, high)], PAD)


# Each PCell variant is built once. With mirror=True the device is reflected about the
# axis (x = 0), which gives the left copy of a right-half device.
cache = {}


def device(kind, x, y, mirror=False, rotate=0, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = layout.create_cell(kind, "SG13_dev", {name: str(value) for name, value in params.items()})
        if cache[key] is None:
            raise RuntimeError(f"the kit has no PCell {kind}")
    place = pya.DCplxTrans(1, rotate, False, x, y)
    if mirror:
        place = pya.DCplxTrans(pya.DTrans.M90) * place
    top.insert(pya.DCellInstArray(cache[key].cell_index(), place))


def mirrored(layer, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    box(layer, -x1, y1, -x2, y2)


# Input pair in two rows of 2 um fingers, XM1 (A) and XM2 (B) placed AB over BA
# The lower row's strips are dn, tail and dp from left to right, the upper row's dp, tail and dn.
ROW1 = 0.0
ROW2 = 3.2
FINGER = 2.0
STRIP = 2.38
GATE = 1.19
for row in (ROW1, ROW2):
    device("nmos", -2.53, row, w="4u", l="2u", ng="2")

# End dummies sit on islands of their own with every terminal on vss. On the pair's
# diffusion their gate capacitance would hang on dp or dn.
DUMMY_X = 2.74
DUMMY_STRIPS = (2.89, 5.27)
DUMMY_GATE = 4.08
for row in (ROW1, ROW2):
    device("nmos", DUMMY_X, row, w="2u", l="2u", ng="1")
    device("nmos", DUMMY_X, row, mirror=True, w="2u", l="2u", ng="1")

# Tail switch, turned so that its drain faces the pair on the axis
TAIL_GATE_Y = -1.8
device("nmos", 0.15, -2.64, rotate=90, w="0.3u", l="1u", ng="1")

# Latch, reset and output inverters, right half (xb side) and its mirror (xa side)
LATCH_N = 5.9
PMOS_ROW = 8.9
INVERTER_N = 6.0
for mirror in (False, True):
    device("nmos", 1.45, LATCH_N, mirror=mirror, w="1u", l="0.4u", ng="1")
    device("pmos", 1.45, PMOS_ROW, mirror=mirror, w="0.6u", l="0.4u", ng="1")
    device("pmos", 0.37, PMOS_ROW, mirror=mirror, w="0.15u", l="0.13u", ng="1")
    device("nmos", 3.03, INVERTER_N, mirror=mirror, w="0.15u", l="0.13u", ng="1")
    device("pmos", 3.06, PMOS_ROW, mirror=mirror, w="0.3u", l="0.13u", ng="1")

# Well tie and well
NTAP_Y = 10.0
device("ntap1", -4.0, NTAP_Y, w="8u", l="1u")
box("nwell", -4.24, 8.5, 4.24, NTAP_Y + 1.24)
box("psd", -4.08, 8.6, 4.08, 9.8)

# Substrate ring
RING_IN_X = 5.77
RING_IN_Y = (-2.99, 11.48)
RING = 0.36
outer = pya.DBox(-RING_IN_X - RING, RING_IN_Y[0] - RING, RING_IN_X + RING, RING_IN_Y[1] + RING)
inner = pya.DBox(-RING_IN_X, RING_IN_Y[0], RING_IN_X, RING_IN_Y[1])
ring = pya.Region(outer.to_itype(DBU)) - pya.Region(inner.to_itype(DBU))
top.shapes(index["active"]).insert(ring)
top.shapes(index["psd"]).insert(ring.sized(int(0.03 / DBU)))
metal_ring = pya.Region(outer.enlarged(-0.03, -0.03).to_itype(DBU)) - pya.Region(inner.enlarged(0.03, 0.03).to_itype(DBU))
top.shapes(index["m1"]).insert(metal_ring)
middle = RING_IN_X + RING / 2
for side in (-1, 1):
    contact_line(side * middle, RING_IN_Y[0], side * middle, RING_IN_Y[1])
for y in (RING_IN_Y[0] - RING / 2, RING_IN_Y[1] + RING / 2):
    contact_line(-RING_IN_X, y, RING_IN_X, y)

# Pair gates, lower row contacted below and upper row above
for side in (-1, 1):
    gate_contact(side * GATE, -0.5, 2)
    box("poly", side * GATE - 0.15, -0.5, side * GATE + 0.15, ROW1 - 0.18)
    gate_contact(side * GATE, 5.6, 2)
    box("poly", side * GATE - 0.15, ROW2 + FINGER + 0.18, side * GATE + 0.15, 5.6)

# inp and inn risers, twisted under the lower row
for side in (-1, 1):
    wire("m2", [(side * 4.2, -1.1), (side * 4.2, 5.6), (side * GATE, 5.6)])
twist((-4.2, -1.1), (GATE, -0.5), (4.2, -1.1), (-GATE, -0.5))
label("m2.text", "inp", -4.2, 2.6)
label("m2.text", "inn", 4.2, 2.6)

# tail through both rows
wire("m1", [(0, -1.11), (0, ROW2)], 0.16)

# dp and dn cross between the rows
LOW, HIGH = 2.3, 2.9
for side in (-1, 1):
    box("m1", side * STRIP - M1_PAD / 2, ROW1 + FINGER - 0.1, side * STRIP + M1_PAD / 2, LOW)
    box("m1", side * STRIP - M1_PAD / 2, HIGH, side * STRIP + M1_PAD / 2, ROW2 + 0.1)
    vias(side * STRIP, LOW, 2)
    vias(side * STRIP, HIGH, 2)
twist((-STRIP, LOW), (STRIP, HIGH), (STRIP, LOW), (-STRIP, HIGH))

# upper row drains to the latch sources
mirrored("m1", STRIP - 0.08, ROW2 + FINGER - 0.1, STRIP + 0.08, LATCH_N + 0.1)

# Dummy ties to the ring
for bar_y, gate_end in ((-0.45, ROW1 - 0.18), (5.6, ROW2 + FINGER + 0.18)):
    for side in (-1, 1):
        gate_contact(side * DUMMY_GATE, bar_y)
        box("poly", side * DUMMY_GATE - 0.15, gate_end, side * DUMMY_GATE + 0.15, bar_y)
        box("m1", side * (DUMMY_STRIPS[0] - 0.08), bar_y - 0.15, side * (RING_IN_X + 0.1), bar_y + 0.15)
        for strip in DUMMY_STRIPS:
            row_edge = ROW1 + 0.1 if bar_y < 0 else ROW2 + FINGER - 0.1
            box("m1", side * (strip - 0.08), row_edge, side * (strip + 0.08), bar_y)

# Tail switch gate and source
for side in (-1, 1):
    box("poly", 0, TAIL_GATE_Y - 0.15, side * 0.85, TAIL_GATE_Y + 0.15)
    gate_contact(side * 0.7, TAIL_GATE_Y, 2)
box("m1", -0.15, -2.57, 0.15, RING_IN_Y[0] - 0.1)

# clk under the tail switch and up both edges to the reset gates
CLK_X = 5.0
CLK_RESET_Y = 7.35
wire("m2", [(-CLK_X, CLK_RESET_Y), (-CLK_X, TAIL_GATE_Y), (CLK_X, TAIL_GATE_Y), (CLK_X, CLK_RESET_Y)])
label("m2.text", "clk", 0, TAIL_GATE_Y)
for side in (-1, 1):
    wire("m2", [(side * CLK_X, CLK_RESET_Y), (side * 0.805, CLK_RESET_Y)])
    gate_contact(side * 0.805, CLK_RESET_Y, 2)
    box("poly", side * 0.74, CLK_RESET_Y, side * 0.87, PMOS_ROW + 0.075 - 0.18)

# Latch gates, xa on the right (XM5, XM7) and xb on the left (XM4, XM6)
DRAIN_TAP, GATE_TAP = 7.85, 8.45
mirrored("poly", 1.79, LATCH_N + 1.0 + 0.18, 2.19, PMOS_ROW - 0.18)
for side in (-1, 1):
    square("cont", side * 1.99, GATE_TAP, CONT)
    box("m1", side * 1.87, GATE_TAP - 0.165, side * 2.16, GATE_TAP + 0.165)
    for layer, size in (("via1", VIA), ("m2", PAD)):
        square(layer, side * 2.015, GATE_TAP, size)

# Latch drains, nmos to pmos to reset
mirrored("m1", 1.52, LATCH_N + 0.9, 1.68, PMOS_ROW + 0.1)
mirrored("m1", 1.09, PMOS_ROW + 0.07, 1.60, PMOS_ROW + 0.23)
for side in (-1, 1):
    vias(side * 1.60, DRAIN_TAP, 2)

# xa and xb cross on the axis
twist((-1.60, DRAIN_TAP), (2.015, GATE_TAP), (1.60, DRAIN_TAP), (-2.015, GATE_TAP))

# Output inverters, each driven from the latch node beside it
mirrored("poly", 3.40, INVERTER_N + 0.075 + 0.15 + 0.18, 3.53, PMOS_ROW - 0.18)
for side in (-1, 1):
    box("poly", side * 3.23, DRAIN_TAP - 0.15, side * 3.53, DRAIN_TAP + 0.15)
    square("cont", side * 3.38, DRAIN_TAP, CONT)
    box("m1", side * 3.30, DRAIN_TAP - 0.13, side * 3.46, DRAIN_TAP + 0.13)
    box("m1", side * 1.60, DRAIN_TAP - 0.08, side * 3.46, DRAIN_TAP + 0.08)
mirrored("m1", 3.64, INVERTER_N + 0.1, 3.83, PMOS_ROW + 0.1)
label("m1.text", "outn", 3.75, DRAIN_TAP)
label("m1.text", "outp", -3.75, DRAIN_TAP)

# Inverter nmos sources down to the dummy bar
mirrored("m1", 3.10, 5.6, 3.26, INVERTER_N + 0.1)

# pmos sources up to the well tie
for x in (2.38, 0.52, 3.21):
    mirrored("m1", x - 0.08, PMOS_ROW + 0.1, x + 0.08, NTAP_Y + 0.1)

label("m1.text", "vdda", 0, NTAP_Y + 0.5)
label("m1.text", "vss", 0, RING_IN_Y[0] - RING / 2)

layout.write(output)
