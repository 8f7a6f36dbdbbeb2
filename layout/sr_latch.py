# NOR SR latch for IHP SG13G2, drawn as two mirrored NOR2 gates
import pya

CELL = "sr_latch"
AXIS = 1.80  # the two gates mirror about this x (um)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(CELL)

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_text": (8, 25),
    "via1": (19, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
}
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def to_dbu(value):
    return int(round(value / layout.dbu))


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2)))


def mirrored_rect(layer, x1, y1, x2, y2, mirror):
    if mirror:
        x1, x2 = 2 * AXIS - x2, 2 * AXIS - x1
    rect(layer, x1, y1, x2, y2)


def via1(x, y):
    half = 0.095
    rect("via1", x - half, y - half, x + half, y + half)


def port(name, layer, x1, y1, x2, y2):
    rect(layer + "_pin", x1, y1, x2, y2)
    label = pya.Text(name, pya.Trans(to_dbu((x1 + x2) / 2), to_dbu((y1 + y2) / 2)))
    label.size = to_dbu(0.1)
    top.shapes(index[layer + "_text"]).insert(label)


def place_pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found in SG13_dev")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(to_dbu(x), to_dbu(y))))


# One NOR2 in the coordinates of the left gate, whose outer input is r and
# feedback input qb. The right gate is the same drawing flipped about AXIS.
def nor2(mirror):
    def draw(layer, x1, y1, x2, y2):
        mirrored_rect(layer, x1, y1, x2, y2, mirror)

    # diffusion, NMOS in parallel and PMOS in series from vdda through outer and feedback
    draw("activ", 0.00, 0.00, 1.32, 0.30)
    draw("activ", 0.00, 0.95, 1.32, 1.55)
    draw("psd", -0.18, 0.65, 1.50, 1.85)

    # gates with their contact pads
    draw("gatpoly", 0.34, -0.18, 0.47, 1.73)
    draw("gatpoly", 0.10, 0.39, 0.47, 0.69)
    draw("gatpoly", 0.85, -0.18, 0.98, 1.73)
    draw("gatpoly", 0.85, 0.39, 1.22, 0.69)
    draw("cont", 0.17, 0.46, 0.33, 0.62)
    draw("cont", 0.99, 0.46, 1.15, 0.62)

    # source and drain contacts
    for left in (0.07, 0.58, 1.09):
        draw("cont", left, 0.07, left + 0.16, 0.23)
    for left in (0.07, 1.09):
        draw("cont", left, 1.17, left + 0.16, 1.33)

    # supply straps
    draw("metal1", 0.07, -0.60, 0.23, 0.28)
    draw("metal1", 1.09, -0.60, 1.25, 0.28)
    draw("metal1", 0.07, 1.12, 0.23, 2.20)

    # output from the NMOS drain between the pads, over the feedback pad to the PMOS drain
    draw("metal1", 0.58, 0.02, 0.74, 0.96)
    draw("metal1", 0.58, 0.80, 1.28, 0.96)
    draw("metal1", 1.07, 0.80, 1.28, 1.50)

    # outer input pad, widened to the cell edge for the port
    draw("metal1", -0.20, 0.46, 0.38, 0.62)

    # feedback pad, carried inward to its riser
    draw("metal1", 0.94, 0.46, 1.68, 0.62)


# the two gates
nor2(mirror=False)
nor2(mirror=True)

# The q and qb links must cross. Each feedback riser climbs to its own height,
# so the two Metal2 runs lie one above the other and only cross Metal1.
rect("metal1", 1.47, 0.46, 1.68, 1.50)
rect("metal1", 2 * AXIS - 1.68, 0.46, 2 * AXIS - 1.47, 1.09)

# q, low run
via1(1.175, 0.945)
via1(2 * AXIS - 1.575, 0.945)
rect("metal2", 1.03, 0.845, 2 * AXIS - 1.43, 1.045)

# qb, high run
via1(2 * AXIS - 1.175, 1.355)
via1(1.575, 1.355)
rect("metal2", 1.43, 1.255, 2 * AXIS - 1.03, 1.455)

# wells and taps
rect("nwell", -0.31, 0.64, 2 * AXIS + 0.31, 3.29)
place_pcell("ntap1", {"w": "1u", "l": "1u"}, AXIS - 0.50, 2.05)
place_pcell("ptap1", {"w": "3.6u", "l": "0.78u"}, 0.00, -1.30)

# rails
rect("metal1", -0.20, 2.08, 2 * AXIS + 0.20, 2.48)
rect("metal1", -0.20, -1.25, 2 * AXIS + 0.20, -0.57)

# ports
port("vdda", "metal1", -0.20, 2.08, 2 * AXIS + 0.20, 2.48)
port("vss", "metal1", -0.20, -1.25, 2 * AXIS + 0.20, -0.57)
port("r", "metal1", -0.20, 0.46, 0.38, 0.62)
port("s", "metal1", 2 * AXIS - 0.38, 0.46, 2 * AXIS + 0.20, 0.62)
port("q", "metal1", 1.07, 1.05, 1.28, 1.50)
port("qb", "metal1", 2 * AXIS - 1.28, 1.05, 2 * AXIS - 1.07, 1.50)

layout.write(output)
