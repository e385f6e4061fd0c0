# Self-controlled varactor block layout (varactor_main, varactor_small0..2), run with -rd cell=NAME -rd out=GDS
import os
import pya

# bias capacitor side, varactor width and fingers
SIZES = {
    "varactor_main": ("4.42u", "4.88u", 4),
    "varactor_small0": ("1.75u", "0.37u", 1),
    "varactor_small1": ("1.71u", "0.33u", 1),
    "varactor_small2": ("1.69u", "0.31u", 1),
}

name = globals().get("cell", "varactor_main")
out = globals().get("out", f"build/gds/{name}.gds")
cap_size, varactor_width, fingers = SIZES[name]
cap = float(cap_size[:-1])

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(name)
half = layout.create_cell(name + "_half")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def layer(key):
    return layout.layer(*LAYERS[key])


def box(cell, key, x0, y0, x1, y1):
    cell.shapes(layer(key)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def stack(cell, x, y, low, high, low_pad=True):
    """Vias from metal low to metal high (1..5), with 0.4 um pads."""
    for level in range(low, high + 1):
        if level > low or low_pad:
            box(cell, METALS[level - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if level < high:
            box(cell, VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def device(cell, pcell, params, x, y, rotation=0):
    master = layout.create_cell(pcell, "SG13_dev", params)
    transform = pya.DCplxTrans(1, rotation, False, x, y)
    cell.insert(pya.DCellInstArray(master.cell_index(), transform))
    return master, transform


def metal1_of(master, transform):
    """The device's own Metal1 boxes, left to right then bottom to top, in the parent's um."""
    found = [shape.dbox.transformed(transform) for shape in master.each_shape(layer("Metal1")) if shape.is_box()]
    return sorted({(b.left, b.bottom, b.right, b.top): b for b in found}.values(), key=lambda b: (round(b.center().x, 3), b.center().y))


def label(key, text, x, y, size=0.4):
    pin = layout.layer(LAYERS[key][0], 2)
    top.shapes(pin).insert(pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    top.shapes(pin).insert(pya.DText(text, x, y))


# vertical plan: switch band at the bottom, bias lines above it, then the three cells
switch_top = 9.64
line_y = {"vdd": 10.3, "vhalf": 11.0, "vss": 11.7}
row_pitch = cap + 2.0
row_bottom = 12.6 + (cap + 1.2) / 2
row_y = [row_bottom + 2 * row_pitch, row_bottom + row_pitch, row_bottom]
bias = ["vdd", "vhalf", "vss"]

# places in the n half (x > 0); the p half is its mirror image
varactor_x = 0.6
finger = float(varactor_width[:-1]) / fingers
active_width = 0.68 * fingers + 0.3 if fingers > 1 else 1.04
resistor_x = varactor_x + active_width + 0.4
gate_x = resistor_x + 0.33
cap_x = gate_x + 0.5
column_x = [resistor_x + 11.9 + 0.7 * row for row in range(3)]

# one half: varactors, bias capacitors, resistors and their wiring
for row in range(3):
    y_center = row_y[row]
    active_bottom = y_center - finger / 2
    master, transform = device(half, "nmos", {"w": varactor_width, "l": "0.3u", "ng": str(fingers)}, varactor_x, active_bottom)
    strips = sorted({round(b.left, 3): b for b in metal1_of(master, transform)}.values(), key=lambda b: b.left)
    gates = sorted((shape.dbox.transformed(transform) for shape in master.each_shape(layer("GatPoly")) if shape.is_box()), key=lambda b: b.left)

    # ctrl strap below the channel, across the centre line
    strap_bottom, strap_top = active_bottom - 0.6, active_bottom - 0.2
    box(half, "Metal1", 0, strap_bottom, varactor_x + active_width, strap_top)
    for strip in strips:
        box(half, "Metal1", strip.left, strap_bottom, strip.right, active_bottom + 0.01)
    box(half, "Via1", -0.095, (strap_bottom + strap_top) / 2 - 0.095, 0.095, (strap_bottom + strap_top) / 2 + 0.095)

    # gate strap above the channel
    poly_bottom = active_bottom + finger + 0.15
    box(half, "GatPoly", gates[0].left, poly_bottom, gates[-1].right, poly_bottom + 0.36)
    for gate in gates:
        middle = gate.center().x
        box(half, "Cont", middle - 0.08, poly_bottom + 0.12, middle + 0.08, poly_bottom + 0.28)
    gate_y = poly_bottom + 0.2
    box(half, "Metal1", gates[0].left, gate_y - 0.13, gate_x, gate_y + 0.13)

    # bias resistor, 0.5 um x 10 um rhigh, runs outward under its capacitor
    # Its gate end sits on the capacitor's via stack, because every fF of wire on the gate
    # node divides the small cells' swing (a small varactor is only about 1 fF).
    master, transform = device(half, "rhigh", {"w": "0.5u", "l": "10u"}, resistor_x + 0.61, gate_y + 0.25, rotation=270)
    pads = metal1_of(master, transform)
    outer_pad = max(pads, key=lambda b: b.left)
    stack(half, gate_x, gate_y, 1, 5)

    # bias capacitor, its bottom plate is the gate node
    device(half, "cmim", {"w": cap_size, "l": cap_size}, cap_x, y_center - cap / 2)

    # resistor's far end to its bias line
    x_column, y_line = column_x[row], line_y[bias[row]]
    box(half, "Metal1", outer_pad.left, gate_y - 0.2, x_column, gate_y + 0.2)
    stack(half, x_column, gate_y, 1, 2)
    box(half, "Metal2", x_column - 0.2, y_line - 0.2, x_column + 0.2, gate_y)
    stack(half, x_column, y_line, 2, 3)

# bias lines across both halves
for y in line_y.values():
    box(half, "Metal3", 0, y - 0.2, column_x[-1] + 0.2, y + 0.2)

# tank bus on TopMetal1 over the three top plates
# It is 3.78 um wide in the main block and 1.64 um (the TopMetal1 minimum) in the small ones.
# At 0.018 ohm/sq that is about 0.08 ohm end to end over 17 um or 8.6 um, far below the few
# ohms that would matter beside 3 to 27 fF at 7.8 GHz, and the mA of swing current is no load for it.
bus_width = max(cap - 0.5, 1.64)
bus_left = cap_x + cap / 2 - bus_width / 2
bus_bottom = row_y[2] - cap / 2
bus_top = row_y[0] + cap / 2
box(half, "TopMetal1", bus_left, bus_bottom, bus_left + bus_width, bus_top)

top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.R0, 0, 0)))
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, 0, 0)))

# ctrl spine from the switch pair to the top cell's strap
# Metal2 0.6 um wide over 16 um (small) to 22 um (main) is 2 to 3 ohm, small beside the
# switches and the varactors' several hundred ohms at the second harmonic.
top_strap = row_y[0] - finger / 2 - 0.4
box(top, "Metal2", -0.3, 5.0, 0.3, top_strap + 0.2)

# substrate ties above the cells and in the switch band, joined by vss on Metal5
tie_y = row_y[0] + cap / 2 + 1.0
device(top, "ptap1", {"w": "1u", "l": "1u"}, -0.5, tie_y)
box(top, "Metal1", -1.05, tie_y, 1.05, tie_y + 1.0)
for side in (-1, 1):
    box(top, "Metal5", side * 0.85 - 0.2, 0.3, side * 0.85 + 0.2, tie_y + 0.7)
    stack(top, side * 0.85, tie_y + 0.5, 1, 5)
    stack(top, side * 0.85, line_y["vss"], 3, 5)
    stack(top, side * 0.85, 0.5, 1, 5)

# vdd line down to the vdd rail
for side in (-1, 1):
    stack(top, side * 1.2, line_y["vdd"], 1, 3)
    box(top, "Metal1", side * 1.2 - 0.2, 9.0, side * 1.2 + 0.2, line_y["vdd"])

# switch pair: nmos below, pmos above, left column gate sel, right column gate selb
nmos_y, pmos_y = 2.0, 5.6
left_x, right_x = -1.31, 0.5
device(top, "nmos", {"w": "2u", "l": "0.13u"}, left_x, nmos_y)
device(top, "nmos", {"w": "2u", "l": "0.13u"}, right_x, nmos_y)
device(top, "pmos", {"w": "2u", "l": "0.13u"}, left_x, pmos_y)
device(top, "pmos", {"w": "2u", "l": "0.13u"}, right_x, pmos_y)
left_outer, left_inner, left_gate = left_x + 0.15, left_x + 0.66, left_x + 0.405
right_inner, right_outer, right_gate = right_x + 0.15, right_x + 0.66, right_x + 0.405

# shared gates with contacts between the rows
for gate, outer in ((left_gate, left_outer), (right_gate, right_outer)):
    box(top, "GatPoly", gate - 0.065, nmos_y + 2.0, gate + 0.065, pmos_y)
    box(top, "GatPoly", min(gate, outer) - 0.18, 4.4, max(gate, outer) + 0.18, 4.76)
    box(top, "Cont", outer - 0.08, 4.5, outer + 0.08, 4.66)
    box(top, "Metal1", outer - 0.13, 4.45, outer + 0.13, 4.71)

# ctrl between the columns
for inner in (left_inner, right_inner):
    box(top, "Metal1", inner - 0.08, nmos_y + 1.9, inner + 0.08, pmos_y + 0.1)
box(top, "Metal1", left_inner - 0.08, 5.0, right_inner + 0.08, 5.3)
box(top, "Via1", -0.095, 5.055, 0.095, 5.245)

# vtune: left nmos and right pmos outer strips, on Metal2
box(top, "Metal1", left_outer - 0.08, 1.25, left_outer + 0.08, nmos_y + 0.1)
stack(top, left_outer, 1.5, 1, 2)
box(top, "Metal2", left_outer - 0.2, 1.3, 2.0, 1.7)
box(top, "Metal2", 1.6, 1.3, 2.0, 6.8)
stack(top, right_outer, 6.6, 1, 2)
box(top, "Metal2", right_outer, 6.4, 2.0, 6.8)

# vfix: right nmos and left pmos outer strips, on Metal4
stack(top, right_outer, 3.0, 1, 4)
stack(top, left_outer, 6.6, 1, 4)
box(top, "Metal4", left_outer - 0.2, 2.8, right_outer + 0.2, 3.2)
box(top, "Metal4", left_outer - 0.2, 2.8, left_outer + 0.2, 6.8)

# select inverter from the kit's cells
library = pya.Layout()
library.read(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
inverter = layout.create_cell("sg13g2_inv_1")
inverter.copy_tree(library.cell("sg13g2_inv_1"))
inverter_x, inverter_y = -3.39, 3.0
top.insert(pya.DCellInstArray(inverter.cell_index(), pya.DTrans(inverter_x, inverter_y)))
pin_a = (inverter_x + 0.47, inverter_y + 1.685)
pin_y = (inverter_x + 0.97, inverter_y + 2.5)

# sel on Metal2 to the inverter input
stack(top, left_outer, 4.58, 1, 2)
stack(top, pin_a[0], pin_a[1], 1, 2)
box(top, "Metal2", pin_a[0] - 0.2, 4.38, left_outer + 0.2, 4.78)

# selb on Metal3 from the inverter output
# The via lands on the output pin itself, because a Metal1 pad there would come too close to the supply.
stack(top, right_outer, 4.58, 1, 3)
stack(top, pin_y[0], 5.5, 1, 3, low_pad=False)
box(top, "Metal3", right_outer - 0.2, 4.38, right_outer + 0.2, 5.7)
box(top, "Metal3", pin_y[0] - 0.2, 5.3, right_outer + 0.2, 5.7)

# rails and wells
box(top, "Metal1", inverter_x, 0.0, 2.6, 1.0)
box(top, "Metal1", inverter_x, 8.4, 2.6, 9.4)
box(top, "Metal1", inverter_x, 0.0, inverter_x + 0.4, inverter_y)
box(top, "Metal1", inverter_x, inverter_y + 3.78, inverter_x + 0.4, 9.4)
box(top, "NWell", inverter_x - 0.24, inverter_y + 1.75, 1.62, switch_top)
device(top, "ptap1", {"w": "1u", "l": "1u"}, -0.5, 0.0)
device(top, "ntap1", {"w": "1u", "l": "1u"}, -0.5, 8.4)

# port labels
bus_middle = (bus_bottom + bus_top) / 2
bus_center = bus_left + bus_width / 2
label("Metal1", "vss", -2.0, 0.5)
label("Metal1", "vdd", -2.0, 8.9)
label("Metal3", "vhalf", 0.0, line_y["vhalf"])
label("Metal2", "vtune", 1.8, 3.0)
label("Metal4", "vfix", left_outer, 5.5)
label("Metal2", "sel", -2.0, 4.58)
label("TopMetal1", "outn", bus_center, bus_middle, 1.0)
label("TopMetal1", "outp", -bus_center, bus_middle, 1.0)

layout.write(out)

# picture of the main block
if name == "varactor_main":
    view = pya.LayoutView()
    view.load_layout(out, "sg13g2")
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    extent = top.dbbox()
    height = round(800 * extent.height() / extent.width())
    os.makedirs("doc/plots", exist_ok=True)
    view.save_image("doc/plots/layout_varactor_main.png", 800, height)
