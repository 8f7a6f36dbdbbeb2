# Dither cell layout: one unit-switch finger and its inverter, KLayout with the SG13_dev PCells
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
cell = layout.create_cell("dither_cell")

metal1 = layout.layer(8, 0)
metal1_pin = layout.layer(8, 2)
poly = layout.layer(5, 0)
contact = layout.layer(6, 0)


def place(name, params, x, y):
    device = layout.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))


def box(layer, left, bottom, right, top):
    cell.shapes(layer).insert(pya.DBox(left, bottom, right, top))


def poly_contact(x, y):
    # One contact, poly pad and metal pad around its centre
    box(contact, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(poly, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(metal1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)


def port(name, left, bottom, right, top):
    box(metal1, left, bottom, right, top)
    box(metal1_pin, left, bottom, right, top)
    cell.shapes(metal1_pin).insert(pya.DText(name, (left + right) / 2, (bottom + top) / 2))


# The pass device must stay exactly one finger of the unit switch (same PCell, w and l),
# because the dither step is set by the unit-to-cell current ratio of 8.
pass_width = 0.52

# The gate strap runs above the pass device, one Metal1 space clear of its contact rows,
# and its poly contact stays the Cnt.e distance off the Activ.
gate_strap = pass_width + 0.34

# Devices
# Each device is placed at the lower left corner of its Activ.
place("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}, 0.0, 0.0)
place("nmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}, 1.45, 0.0)
place("pmos", {"w": f"{pass_width}u", "l": "0.25u", "ng": "1"}, 3.31, 0.0)

# Taps
# The pass device's well sits on vin and the driver's on vddd, so each gets its own well
# and ntap1. Both ntap1 carry nBuLay, and they are kept at the outer sides, away from the
# NMOS and from the other well.
place("ntap1", {"w": "1u", "l": "0.78u"}, -1.40, -0.24)
place("ntap1", {"w": "1u", "l": "0.78u"}, 4.64, -0.13)
place("ptap1", {"w": "0.78u", "l": "0.78u"}, 1.75, -1.40)

# Driver input
box(poly, 0.34, -0.40, 1.95, -0.17)
box(poly, 1.82, -0.40, 1.95, -0.10)
poly_contact(1.10, -0.40)
port("on", 1.00, -1.40, 1.20, -0.27)

# Driver output to the pass gate
box(poly, 3.65, pass_width, 3.90, gate_strap)
poly_contact(3.775, gate_strap)
box(metal1, 0.58, 0.30, 0.74, gate_strap + 0.13)
box(metal1, 1.52, 0.28, 1.68, gate_strap + 0.13)
box(metal1, 0.58, gate_strap - 0.13, 3.855, gate_strap + 0.13)

# Supplies and output
box(metal1, -0.50, 0.0, 0.23, 0.30)
port("vddd", -1.32, -0.15, -0.48, 0.45)
box(metal1, 2.09, -0.71, 2.25, 0.28)
port("vss", 1.89, -1.31, 2.39, -0.71)
box(metal1, 4.01, 0.0, 4.72, pass_width)
port("vin", 4.72, -0.04, 5.56, 0.56)
port("vout", 3.38, -1.40, 3.54, 0.0)

# Origin at the lower left corner
corner = cell.dbbox().p1
cell.transform(pya.DTrans(-corner.x, -corner.y))

layout.write(output)
