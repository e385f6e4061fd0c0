# Switched MIM bank cap_bank: KLayout script, run with -rd out=build/gds/cap_bank.gds
import os
import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
HERE = os.path.dirname(os.path.abspath(__file__))

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cap_bank")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2, side=1):
    """A rectangle in um; side -1 draws its mirror image on the n half."""
    top.shapes(layer[name]).insert(pya.DBox(x1, side * y1, x2, side * y2))


def vias(name, x, y, columns=1, rows=1, size=0.19, space=0.22, side=1):
    """A via array centred on (x, y)."""
    pitch = size + space
    for column in range(columns):
        for row in range(rows):
            cx = x + (column - (columns - 1) / 2) * pitch
            cy = y + (row - (rows - 1) / 2) * pitch
            box(name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2, side)


def stack(x, y, low, high, side=1):
    """Vias from metal low up to metal high at (x, y), with a 0.4 um pad on each metal between."""
    for level in range(low, high):
        vias("Via%d" % level, x, y, side=side)
        if level > low:
            box("Metal%d" % level, x - 0.2, y - 0.2, x + 0.2, y + 0.2, side)


def port(name, metal, x, y, width=0.4, height=0.4):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, x, y))


def device(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


# Kit cells
# Unit side: 1.905 um (5.7 fF) puts the extracted steps on the design's now that the
# switch node carries only the top plate.
UNIT = 1.905
unit_cap = {"model": "cap_cmim", "w": "%.3fu" % UNIT, "l": "%.3fu" % UNIT}
UNIT_LEFT = 0.005 * round(UNIT / 0.01)  # centre to left edge, on the 5 nm grid
switch = {"model": "sg13_lv_nmos", "w": "2u", "l": "0.13u", "ng": "1"}
pull_up = {"model": "res_rhigh", "w": "0.5u", "l": "30u", "b": "0"}
tap = {"w": "0.78u", "l": "0.78u"}

library = pya.Layout()
library.read(PDK + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
inverter = layout.create_cell("sg13g2_inv_1")
inverter.copy_tree(library.cell("sg13g2_inv_1"))

# Array plan
# One row of 63 units with a dummy at each end. A unit stands vertically: its switch on
# the centre line, then the node strip, the band of pull-ups and links, the cap and the
# tank bus, and the n half is the mirror image about y = 0. Each bit is a run of neighbours
# on both sides of the middle unit (bit 0), so its centroid is the middle.
# The caps are turned so that the top plate is the switch node. The Metal5 bottom plate
# and its 0.6 um border then load the tank bus as fixed capacitance instead of the node.
PITCH = 3.3
UNITS = 65
MIDDLE = UNITS // 2
BITS = range(6)


def bit_of(index):
    """Bit of unit index, None for a dummy."""
    offset = abs(index - MIDDLE)
    if offset >= 32:
        return None
    return offset.bit_length()


# Neighbouring units of two bits couple, which acts as node capacitance on whichever bit
# is open. So every change of bit along the row (a dummy included) gets 2 um more space.
BIT_GAP = 2.0
units = [0.0]
for index in range(1, UNITS):
    units.append(units[-1] + PITCH + (BIT_GAP if bit_of(index) != bit_of(index - 1) else 0.0))
gate_y = {5: 0.21, 3: 0.63, 1: 1.05, 4: -0.21, 2: -0.63, 0: -1.05}
TAP_Y = 1.89
STACK_Y = 2.75
NODE_BOTTOM, NODE_TOP = 2.45, 3.3
BAND_TOP = NODE_TOP + 7.37
# The caps stand 2.6 um above the band, because the top link couples to the bottom plates'
# sheet and lifts bit 5 against the other bits when it is closer.
MIM_Y = BAND_TOP + 2.95
MIM_TOP = MIM_Y + UNIT
ISLAND_Y = MIM_Y - 1.16
# Tank bus: 3 um of TopMetal2, the top metal farthest from the substrate. It is 0.33 ohm
# from the middle port to its ends, about 0.1 ohm seen from the port with the caps spread
# along it, against about 3.5 kohm of one unit at 7.8 GHz. It meets the Metal5 sheet of the
# bottom plates through TopMetal1 pads on 14 units only, because a TopMetal1 strip along the
# row adds about 18 fF of edge capacitance to each tank node. The outer seven units reach
# the last pad through 0.7 ohm of sheet.
# A pad lifts the step of its unit by about 2 %, and we use that to even out the bits. The
# small bits lose more to the links and pull-ups that cross them, so bit 1 has a pad on
# each unit, bit 2 on three units of four, bits 3 and 4 on one of four and bit 5 on one
# of sixteen. The pads sit 3 um above the top plates.
PADS = (-1, 1, -2, 2, 3, -6, 6, -14, -10, 10, 14, -24, 24)
BUS_Y = MIM_TOP + 2.9
BUS_CENTRE = BUS_Y + 0.95
BUS_WIDTH = 3.0

# Units
for index, x in enumerate(units):
    bit = bit_of(index)
    for side in (1, -1):
        device("cmim", unit_cap, x - UNIT_LEFT, MIM_Y if side > 0 else -MIM_TOP)
        device("ptap1", tap, x - 0.39, side * TAP_Y - 0.39)

        # drain or source up to the node strip
        box("Metal1", x - 0.8, 0.155, x - 0.5, 0.365, side)
        vias("Via1", x - 0.65, 0.26, side=side)
        box("Metal2", x - 0.75, 0.105, x - 0.55, STACK_Y + 0.15, side)
        stack(x - 0.65, STACK_Y, 2, 5, side)
        box("Metal5", x - 1.0, NODE_BOTTOM, x + 1.0, NODE_TOP, side)
        if bit is not None and bit_of(index + 1) == bit:
            box("Metal5", x + 1.0, NODE_BOTTOM, units[index + 1] - 1.0, NODE_TOP, side)

        # top plate down to the node strip
        # A 0.3 um Metal5 riser crosses the band, because a TopMetal1 strip there (1.64 um
        # at least) has more edge capacitance and couples to the next bit's strip.
        box("Metal5", x - 0.15, NODE_TOP - 0.1, x + 0.15, ISLAND_Y, side)
        box("Metal5", x - 0.31, ISLAND_Y - 0.31, x + 0.31, ISLAND_Y + 0.31, side)
        vias("TopVia1", x, ISLAND_Y, size=0.42, space=0.42, side=side)
        high = MIM_TOP + 1.83 if bit is None else MIM_TOP - 0.26
        box("TopMetal1", x - 0.82, ISLAND_Y - 0.63, x + 0.82, high, side)

        if bit is None:
            # dummy: switch and both plates on vss
            box("Metal1", x - 0.8, 0.155, x - 0.5, TAP_Y, side)
            box("Metal5", x - 1.49, MIM_TOP + 0.1, x + 1.49, MIM_TOP + 1.8, side)
            vias("TopVia1", x, MIM_TOP + 1.2, size=0.42, space=0.42, side=side)
            continue

        # bottom plate up to the bus
        if index - MIDDLE in PADS:
            box("Metal5", x - 0.31, MIM_TOP + 0.5, x + 0.31, BUS_CENTRE + 0.31, side)
            vias("TopVia1", x, BUS_CENTRE, size=0.42, space=0.42, side=side)
            reach = units[index + 1] - 0.63 if index + 1 - MIDDLE in PADS else x + 2.0
            box("TopMetal1", x - 0.63, BUS_Y, reach, BUS_Y + 1.9, side)
            vias("TopVia2", x + 1.05, BUS_CENTRE, size=0.9, space=1.06, side=side)

    # switch, gate contact at its right end
    device("nmos", switch, x + 1.0, -0.405, rotation=1)
    box("GatPoly", x + 1.1, -0.065, x + 1.3, 0.065)
    box("GatPoly", x + 1.28, -0.15, x + 1.58, 0.15)
    box("Cont", x + 1.35, -0.08, x + 1.51, 0.08)
    box("Metal1", x + 1.27, -0.16, x + 1.6, 0.16)
    if bit is None:
        box("Metal1", x + 1.27, -TAP_Y, x + 1.6, TAP_Y)
        continue
    y = gate_y[bit]
    vias("Via1", x + 1.435, 0)
    box("Metal2", x + 1.285, min(y, 0) - 0.15, x + 1.585, max(y, 0) + 0.15)
    vias("Via2", x + 1.435, y)

# Substrate rails
left, right = units[0] - 1.65, units[-1] + 1.65
for side in (1, -1):
    box("Metal1", left, TAP_Y - 0.3, right, TAP_Y + 0.3, side)

# Tank buses
bus_left, bus_right = units[MIDDLE - 24] - 0.63, units[MIDDLE + 24] + 2.0
for side, name in ((1, "outp"), (-1, "outn")):
    # bottom plates as one sheet
    box("Metal5", units[1] - 1.49, MIM_Y - 0.6, units[-2] + 1.49, MIM_TOP + 0.6, side)
    box("TopMetal2", bus_left, BUS_CENTRE - BUS_WIDTH / 2, bus_right, BUS_CENTRE + BUS_WIDTH / 2, side)
    port(name, "TopMetal2", units[MIDDLE], side * BUS_CENTRE, 2.0, 2.0)

# Node links and pull-ups
# In the band above the node strips each bit's two runs are joined by one Metal4 wire,
# reached on the risers of the runs' inner units. The pull-ups lie in three rows there,
# each with its node end on a riser, so no node wire runs along the row.
ROW_Y = {bit: NODE_TOP + (0.97, 2.57, 4.17)[bit // 2] for bit in BITS}
# Links sit 1.2 um or more apart, because two of them side by side along the row couple
# their bits like the strips do.
LINK_Y = {bit: NODE_TOP + offset for bit, offset in ((1, 0.47), (2, 2.02), (3, 3.62), (4, 5.97), (5, 7.17))}
INPUT_LEFT = -13.0
for bit in BITS:
    inner = 2 ** (bit - 1) if bit else 0
    left_riser, right_riser = units[MIDDLE - inner], units[MIDDLE + inner]
    head_y = ROW_Y[bit] + 0.25
    # even bits run their pull-ups to the left, odd bits to the right
    riser = right_riser if bit % 2 else left_riser
    input_y = ROW_Y[bit] + (1.25 if bit % 2 else 0.8)
    column = INPUT_LEFT - 0.6 * bit
    for side in (1, -1):
        if bit:
            box("Metal4", left_riser - 0.2, LINK_Y[bit] - 0.1, right_riser + 0.2, LINK_Y[bit] + 0.1, side)
            vias("Via4", left_riser, LINK_Y[bit], side=side)
            vias("Via4", right_riser, LINK_Y[bit], side=side)

        # pull-up, node head on the riser
        if bit % 2:
            device("rhigh", pull_up, riser + 0.28, side * ROW_Y[bit] + (0.5 if side > 0 else 0), rotation=3)
            input_x = riser + 0.28 + 30.28
        else:
            device("rhigh", pull_up, riser - 0.28, side * ROW_Y[bit] - (0 if side > 0 else 0.5), rotation=1)
            input_x = riser - 0.28 - 30.28
        stack(riser, head_y, 1, 5, side)

        # input head to the bit's column on the left
        vias("Via1", input_x, head_y, side=side)
        box("Metal2", input_x - 0.2, head_y - 0.2, input_x + 0.2, input_y + 0.2, side)
        vias("Via2", input_x, input_y, side=side)
        box("Metal3", column - 0.2, input_y - 0.1, input_x + 0.2, input_y + 0.1, side)
        vias("Via2", column, input_y, side=side)
    box("Metal2", column - 0.15, -input_y - 0.2, column + 0.15, input_y + 0.2)
    port("b%d" % bit, "Metal2", column, 0.5 * (input_y + ROW_Y[bit]), 0.3, 0.3)

# Inverters
# One kit inverter a bit, abutted in the centre band; its rails sit on the substrate
# rail lines and its own taps tie the nwell to vdd.
INVERTER_LEFT = -11.5
for order, bit in enumerate(BITS):
    x = INVERTER_LEFT + 1.44 * order
    top.insert(pya.DCellInstArray(inverter.cell_index(), pya.DTrans(x, -TAP_Y)))
    y = gate_y[bit]
    column = INPUT_LEFT - 0.6 * bit

    # input from the bit's column
    vias("Via1", x + 0.465, -0.205)
    box("Metal2", x + 0.0, min(y, -0.205) - 0.15, x + 0.57, max(y, -0.205) + 0.15)
    vias("Via2", x + 0.2, y)
    vias("Via2", column, y)
    box("Metal3", column - 0.15, y - 0.1, x + 0.35, y + 0.1)

    # output to the gate track
    vias("Via1", x + 0.97, y)
    box("Metal2", x + 0.825, y - 0.3, x + 1.115, y + 0.3)
    vias("Via2", x + 0.97, y)
    last = max(units[index] for index in range(UNITS) if bit_of(index) == bit)
    box("Metal3", x + 0.82, y - 0.1, last + 1.59, y + 0.1)
box("Metal1", INVERTER_LEFT, -TAP_Y - 0.3, left, -TAP_Y + 0.3)
port("vdd", "Metal1", INVERTER_LEFT + 0.72, TAP_Y, 0.4, 0.4)
port("vss", "Metal1", INVERTER_LEFT + 0.72, -TAP_Y, 0.4, 0.4)

layout.write(out)

# Plot
view = pya.LayoutView()
view.load_layout(out)
view.load_layer_props(PDK + "/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(HERE, "..", "doc", "plots", "layout_cap_bank.png"), 800, 240)
