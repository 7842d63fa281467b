# Thiloq DCO core layout: kit PCells placed and wired for circuits/dco_core.sp
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/dco_core.py -rd out=build/gds/dco_core.gds

import os
import pya

STDCELL_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# cut size, cut space, lower and upper metal enclosure
CUT_RULES = {
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}


def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value * 200) / 200


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = min(x1, x2), max(x1, x2)
        self.y1, self.y2 = min(y1, y2), max(y1, y2)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def transformed(self, trans):
        b = pya.DBox(self.x1, self.y1, self.x2, self.y2).transformed(trans)
        return Box(b.left, b.bottom, b.right, b.top)


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.ly.create_cell(name)
        self.name = name

    def box(self, layer, x1, y1, x2, y2):
        b = Box(snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(self.layout.layer(layer)).insert(pya.Box(um(b.x1), um(b.y1), um(b.x2), um(b.y2)))
        return b

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        index = self.layout.ly.layer(number, 25)
        self.cell.shapes(index).insert(pya.Text(text, pya.Trans(um(x), um(y))))
        pin = self.layout.ly.layer(number, 2)
        self.cell.shapes(pin).insert(pya.Box(um(x) - 50, um(y) - 50, um(x) + 50, um(y) + 50))

    def place(self, child, x=0.0, y=0.0, rotation=0, mirror=False):
        target = child.cell if isinstance(child, Cell) else child
        trans = pya.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(target.cell_index(), trans))
        return trans

    # cuts filling a box, with the given enclosure left around them
    def cuts(self, cut, b, enclosure):
        size, space, _, _ = CUT_RULES[cut]
        inner = Box(b.x1 + enclosure, b.y1 + enclosure, b.x2 - enclosure, b.y2 - enclosure)
        columns = max(1, int((inner.x2 - inner.x1 + space + 1e-6) // (size + space)))
        rows = max(1, int((inner.y2 - inner.y1 + space + 1e-6) // (size + space)))
        if inner.x2 - inner.x1 < size - 1e-6 or inner.y2 - inner.y1 < size - 1e-6:
            raise ValueError(f"{self.name}: no room for {cut} in {b.x1, b.y1, b.x2, b.y2}")
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        x0 = snap(inner.cx - width / 2)
        y0 = snap(inner.cy - height / 2)
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.box(cut, x, y, x + size, y + size)

    # metal on every layer from bottom to top over one box, with the cuts between
    def stack(self, b, bottom, top):
        low, high = METALS.index(bottom), METALS.index(top)
        for k in range(low, high + 1):
            self.box(METALS[k], b.x1, b.y1, b.x2, b.y2)
        for k in range(low, high):
            cut = CUTS[k]
            _, _, below, above = CUT_RULES[cut]
            self.cuts(cut, b, max(below, above))
        return b


class Layout:
    def __init__(self, top):
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.top = Cell(self, top)
        self.indices = {}
        self.library = None

    def layer(self, name):
        if name not in self.indices:
            self.indices[name] = self.ly.layer(*LAYERS[name])
        return self.indices[name]

    def pcell(self, name, **params):
        cell = self.ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        return cell

    def stdcell(self, name):
        existing = self.ly.cell(name)
        if existing is not None:
            return existing
        if self.library is None:
            self.library = pya.Layout()
            self.library.read(STDCELL_GDS)
        source = self.library.cell(name)
        if source is None:
            raise RuntimeError(f"the kit has no standard cell {name}")
        target = self.ly.create_cell(name)
        target.copy_tree(source)
        return target

    def shapes_of(self, cell, layer):
        index = self.layer(layer)
        found = []
        for shape in cell.each_shape(index):
            b = shape.dbbox()
            found.append(Box(b.left, b.bottom, b.right, b.top))
        return found


# A MOS device with its fingers strapped: gate bar above the active (Metal1), sources joined
# below it (Metal1), drains joined over it (Metal2). Terminals are boxes in the device's frame.
class Mos:
    def __init__(self, layout, name, kind, width, length, fingers):
        self.cell = Cell(layout, name)
        finger = width / fingers
        device = layout.pcell(kind, w=f"{width:.4g}u", l=f"{length:.4g}u", ng=str(fingers))
        self.cell.place(device)
        strips = sorted({(round(b.x1, 3), round(b.x2, 3)) for b in layout.shapes_of(device, "Metal1")
                         if abs(b.y2 - b.y1 - finger) < 0.02})
        gates = sorted({(round(b.x1, 3), round(b.x2, 3)) for b in layout.shapes_of(device, "GatPoly")})
        if len(strips) != fingers + 1 or len(gates) != fingers:
            raise RuntimeError(f"{name}: unexpected PCell ({len(strips)} strips, {len(gates)} gates)")
        top = max(finger, 0.30)
        self.active = Box(0, 0, strips[-1][1] + 0.07, finger)

        c = self.cell
        c.box("GatPoly", gates[0][0] - 0.15, finger + 0.12, gates[-1][1] + 0.15, finger + 0.48)
        for x1, x2 in gates:
            mid = (x1 + x2) / 2
            c.box("Cont", mid - 0.08, finger + 0.22, mid + 0.08, finger + 0.38)
        self.gate = c.box("Metal1", gates[0][0] - 0.13, finger + 0.20, gates[-1][1] + 0.13, finger + 0.40)

        for x1, x2 in strips[0::2]:
            c.box("Metal1", x1, -0.60, x2, finger / 2)
        self.source = c.box("Metal1", strips[0][0], -0.60, strips[-1][1] if fingers % 2 == 0 else strips[-2][1], -0.30)

        drains = strips[1::2]
        mid = min(finger, top) / 2
        for x1, x2 in drains:
            centre = (x1 + x2) / 2
            c.box("Metal1", centre - 0.155, mid - 0.155, centre + 0.155, mid + 0.155)
            c.box("Via1", centre - 0.095, mid - 0.095, centre + 0.095, mid + 0.095)
        self.drain = c.box("Metal2", (drains[0][0] + drains[0][1]) / 2 - 0.2, mid - 0.2,
                           (drains[-1][0] + drains[-1][1]) / 2 + 0.2, mid + 0.2)
        self.width = self.active.x2
        self.finger = finger



# Frame of the banks: tank buses on TopMetal2 over the inner ends of the capacitors
XB = 50.0          # inner edge of each tank bus from the axis
BUS = 10.0         # bus width: 45 mA rms of tank current at the coil end, about 4.5 mA/um on 3 um of TopMetal2
EDGE = XB + 180.0  # control pins on the left edge
XB_SMALL = 12.0   # the acquisition and tracking rows, whose switches are small
VSS_TRUNK = (-70.6, -69.4)
VDD_TRUNK = (69.4, 70.6)
CLOCK_TRUNK = (27.85, 28.15)


def tap(cell, kind, x, y, width, height):
    device = cell.layout.pcell(kind, w=f"{width:.4g}u", l=f"{height:.4g}u")
    cell.place(device, x, y)
    return Box(x, y, x + width, y + height)


def capacitor(cell, side, inner, bottom, width, height):
    device = cell.layout.pcell("cmim", w=f"{width:.4g}u", l=f"{height:.4g}u")
    x = inner - width if side < 0 else inner
    cell.place(device, x, bottom)
    mim = Box(x, bottom, x + width, bottom + height)
    top = Box(mim.x1 - 0.02, mim.y1 - 0.02, mim.x2 + 0.02, mim.y2 + 0.02)
    plate = Box(mim.x1 - 0.6, mim.y1 - 0.6, mim.x2 + 0.6, mim.y2 + 0.6)
    return mim, top, plate


# top plate up to a tank bus through TopVia2, on a pad of TopMetal1 wide enough for one cut
def to_bus(cell, top, bus_x1, bus_x2):
    x1, x2 = max(top.x1, bus_x1), min(top.x2, bus_x2)
    y1, y2 = top.y1, top.y2
    if x2 - x1 < 2.0:
        centre = min(max((x1 + x2) / 2, bus_x1 + 1.0), bus_x2 - 1.0)
        x1, x2 = centre - 1.0, centre + 1.0
    if y2 - y1 < 2.0:
        centre = (y1 + y2) / 2
        y1, y2 = centre - 1.0, centre + 1.0
    pad = cell.box("TopMetal1", x1, y1, x2, y2)
    cell.box("TopMetal2", x1, y1, x2, y2)
    cell.cuts("TopVia2", pad, 0.5)


def resistor(cell, kind, x, y, length, width=0.5):
    device = cell.layout.pcell(kind, w=f"{width:.4g}u", l=f"{length:.4g}u")
    cell.place(device, x - width / 2, y)
    bottom = Box(x - width / 2 + 0.02, y - 0.41, x + width / 2 - 0.02, y - 0.15)
    top = Box(x - width / 2 + 0.02, y + length + 0.15, x + width / 2 - 0.02, y + length + 0.41)
    return bottom, top


def via1_pad(cell, x, y):
    cell.box("Metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    cell.box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    cell.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# One bit of a switched-capacitor bank: a capacitor each side of the axis, the switch between
# the bottom plates, the plate bias inverter and its two resistors.
def bank_bit(layout, name, cap_width, cap_height, switch_width, switch_fingers, bias_length, inner):
    cell = Cell(layout, name)
    switch = Mos(layout, name + "_switch", "nmos", switch_width, 0.13, switch_fingers)
    y_switch = 1.2
    x_switch = -switch.width / 2
    cell.place(switch.cell, x_switch, y_switch)
    source = switch.source.moved(x_switch, y_switch)
    drain = switch.drain.moved(x_switch, y_switch)
    gate = switch.gate.moved(x_switch, y_switch)
    y_mid = drain.cy

    # capacitors, mirrored about the axis
    left_mim, left_top, left_plate = capacitor(cell, -1, -inner, 0.6, cap_width, cap_height)
    right_mim, right_top, right_plate = capacitor(cell, 1, inner, 0.6, cap_width, cap_height)
    to_bus(cell, left_top, -inner - BUS, -inner)
    to_bus(cell, right_top, inner, inner + BUS)

    # bottom plates down to the switch
    left_stack = cell.stack(Box(-inner + 0.5, 0.3, -inner + 2.1, 0.9), "Metal1", "Metal5")
    cell.box("Metal5", -inner, 0.3, -inner + 2.1, 0.9)
    cell.box("Metal1", left_stack.x1, source.y1, source.x1 + 0.2, source.y2)
    right_stack = cell.stack(Box(inner - 2.1, y_mid - 0.3, inner - 0.5, y_mid + 0.3), "Metal1", "Metal5")
    cell.box("Metal5", inner - 2.1, y_mid - 0.3, inner, y_mid + 0.3)
    cell.box("Metal2", drain.x2 - 0.2, drain.y1, right_stack.x2, drain.y2)

    # plate bias inverter above the switch
    inverter = layout.stdcell("sg13g2_inv_1")
    y_inverter = gate.y2 + 0.5 + 0.22
    cell.place(inverter, -0.72, y_inverter)
    x_a, y_a = -0.72 + 0.4675, y_inverter + 1.685
    x_y, y_bias = -0.72 + 0.97, y_inverter + 2.8
    cell.box("Metal1", min(gate.x1, x_a - 0.2, -4.6), gate.y1, max(gate.x2, x_a + 0.2), gate.y2)
    via1_pad(cell, x_a, gate.y1 + 0.2)
    via1_pad(cell, x_a, y_a)
    cell.box("Metal2", x_a - 0.2, gate.y1 + 0.2, x_a + 0.2, y_a)

    # resistors from each plate to the inverter output
    x_resistor = inner - 3.0
    y_resistor = 1.0
    left_low, left_high = resistor(cell, "rhigh", -x_resistor, y_resistor, bias_length)
    right_low, right_high = resistor(cell, "rhigh", x_resistor, y_resistor, bias_length)
    cell.box("Metal1", left_low.x1, left_low.y1, left_low.x2, source.y2)
    cell.box("Metal1", right_low.x1, right_low.y1, right_low.x2, y_mid + 0.3)
    cell.box("Metal1", right_low.x1, y_mid - 0.3, right_stack.x2, y_mid + 0.3)
    y_line = max(y_bias, left_high.cy)
    for high, x in ((left_high, -x_resistor), (right_high, x_resistor)):
        via1_pad(cell, x, high.cy)
        cell.box("Metal2", x - 0.2, high.cy, x + 0.2, y_line + 0.2)
    via1_pad(cell, x_y, y_bias)
    cell.box("Metal2", x_y - 0.2, y_bias - 0.2, x_y + 0.2, y_line + 0.2)
    cell.box("Metal2", -x_resistor - 0.2, y_line - 0.2, x_resistor + 0.2, y_line + 0.2)

    # substrate ties beside the switch, on a Metal3 line to the ground trunk
    tie_height = max(switch.finger, 0.6)
    for x in (x_switch - 1.4, x_switch + switch.width + 0.9):
        tap(cell, "ptap1", x, y_switch, 0.5, tie_height)
        cell.stack(Box(x + 0.05, y_switch + 0.05, x + 0.45, y_switch + 0.6), "Metal1", "Metal3")
    cell.box("Metal3", VSS_TRUNK[0], y_switch + 0.05, x_switch + switch.width + 1.35, y_switch + 0.6)

    # inverter rails to the trunks
    cell.box("Metal1", VSS_TRUNK[0], y_inverter - 0.22, 0, y_inverter + 0.22)
    cell.stack(Box(VSS_TRUNK[0], y_inverter - 0.22, VSS_TRUNK[1], y_inverter + 0.22), "Metal1", "Metal3")
    cell.box("Metal1", 0, y_inverter + 3.56, VDD_TRUNK[1], y_inverter + 4.0)
    cell.stack(Box(VDD_TRUNK[0], y_inverter + 3.56, VDD_TRUNK[1], y_inverter + 4.0), "Metal1", "Metal4")

    # control line to the left edge
    control = cell.stack(Box(-4.6, gate.y1, -3.8, gate.y1 + 0.4), "Metal1", "Metal4")
    cell.box("Metal4", -EDGE, control.y1, -3.8, control.y2)

    cell.height = snap(max(left_plate.y2, y_line + 0.2, y_inverter + 4.0, left_high.y2) + 1.7)
    cell.control_y = gate.cy
    return cell



# A row of small devices for the tracking flop: gates contacted below the active, every used
# source or drain strip taken up on Metal2, gates taken down on Metal2.
class Finger:
    def __init__(self, layout, parent, kind, width, fingers, x, y, strips, gates, length=0.13):
        finger = width / fingers
        device = layout.pcell(kind, w=f"{width:.4g}u", l=f"{length:.4g}u", ng=str(fingers))
        parent.place(device, x, y)
        found = sorted({(round(b.x1, 3), round(b.x2, 3)) for b in layout.shapes_of(device, "Metal1")
                        if abs(b.y2 - b.y1 - finger) < 0.02})
        poly = sorted({(round(b.x1, 3), round(b.x2, 3)) for b in layout.shapes_of(device, "GatPoly")})
        if len(found) != fingers + 1 or len(poly) != fingers:
            raise RuntimeError(f"unexpected {kind} PCell")
        self.pins = []
        mid = y + finger / 2
        for (x1, x2), net in zip(found, strips):
            centre = x + (x1 + x2) / 2
            parent.box("Metal1", centre - 0.155, mid - 0.155, centre + 0.155, mid + 0.155)
            if net is None:
                continue
            parent.box("Via1", centre - 0.095, mid - 0.095, centre + 0.095, mid + 0.095)
            self.pins.append(("up", net, centre, mid - 0.145))
        for (x1, x2), net in zip(poly, gates):
            centre = x + (x1 + x2) / 2
            parent.box("GatPoly", centre - 0.15, y - 0.60, centre + 0.15, y - 0.12)
            parent.box("Cont", centre - 0.08, y - 0.50, centre + 0.08, y - 0.34)
            parent.box("Metal1", centre - 0.155, y - 0.54, centre + 0.155, y - 0.23)
            parent.box("Via1", centre - 0.095, y - 0.48, centre + 0.095, y - 0.29)
            self.pins.append(("down", net, centre, y - 0.24))
        self.x2 = x + found[-1][1] + 0.07
        self.top = y + finger


def tracking_cell(layout, name, inner):
    cell = Cell(layout, name)

    # unit capacitors under the buses and the bridge on the axis
    left_mim, left_top, left_plate = capacitor(cell, -1, -inner, 0.6, 1.815, 1.815)
    right_mim, right_top, right_plate = capacitor(cell, 1, inner, 0.6, 1.815, 1.815)
    to_bus(cell, left_top, -inner - BUS, -inner)
    to_bus(cell, right_top, inner, inner + BUS)
    bridge, bridge_top, bridge_plate = capacitor(cell, 1, -0.745, 0.6, 1.49, 1.49)

    # left plate: Metal5 to the bridge's top plate through TopVia1; right plate: Metal5 to the bridge's bottom plate
    cell.box("Metal5", -inner, 0.6, -1.85, 2.0)
    pad = cell.box("Metal5", -3.45, 0.6, -1.85, 2.0)
    cell.box("TopMetal1", -3.45, 0.5, bridge_top.x2, 2.2)
    cell.cuts("TopVia1", pad, 0.42)
    cell.box("Metal5", bridge_plate.x2 - 0.1, 0.6, inner, 2.0)

    # Bias resistors run outwards from the capacitors, so that each plate's own wiring stays
    # short; their far ends come back to b on its gate track.
    length = 35.0
    x_near = inner + 3.3
    far_heads = []
    for side in (-1, 1):
        device = layout.pcell("rhigh", w="0.5u", l=f"{length:.4g}u")
        # the PCell runs along y; turned by 90 degrees it runs along -x from its origin
        if side < 0:
            cell.place(device, -x_near, 1.05, rotation=90)
            near, far = -x_near + 0.28, -x_near - length - 0.28
        else:
            cell.place(device, x_near + length, 1.05, rotation=90)
            near, far = x_near - 0.28, x_near + length + 0.28
        cell.stack(Box(near - 0.4, 1.05, near + 0.4, 1.55), "Metal1", "Metal5")
        cell.box("Metal5", min(near - 0.4, side * (inner + 2.0)), 1.05, max(near + 0.4, side * (inner + 2.0)), 1.55)
        cell.stack(Box(far - 0.4, 1.05, far + 0.4, 1.55), "Metal1", "Metal3")
        cell.box("Metal3", far - 0.15, 1.05, far + 0.15, 2.75)
        far_heads.append(far)
        cell.stack(Box(2.65 * side - 0.4, 0.7, 2.65 * side + 0.4, 1.9), "Metal4", "Metal5")

    # flop and switch in one row
    y_device = 6.4
    devices = [
        ("nmos", 1.0, 1, ["left", "right"], ["on"]),
        (None, 0.6),
        ("nmos", 0.3, 1, ["vss", "x"], ["trk"]),
        ("nmos", 0.6, 2, ["vss", None, "y"], ["clock", "x"]),
        ("nmos", 0.6, 2, ["vss", None, "b"], ["clock", "y"]),
        ("nmos", 0.3, 1, ["vss", "on"], ["b"]),
        ("ptap1", "vss"),
        (None, 1.3),
        ("pmos", 0.9, 2, ["vdd", None, "x"], ["trk", "clock"]),
        ("pmos", 0.45, 1, ["vdd", "y"], ["clock"]),
        ("pmos", 0.45, 1, ["vdd", "b"], ["y"]),
        ("pmos", 0.45, 1, ["vdd", "on"], ["b"]),
        ("ntap1", "vdd"),
    ]
    # tracks: gate nets below the row, source and drain nets above it
    gate_tracks = {"b": 2.6, "on": 3.2, "x": 3.8, "y": 4.4, "clock": 5.0, "trk": 5.6}
    strip_tracks = {"left": 7.6, "right": 8.2, "x": 8.8, "y": 9.4, "b": 10.0, "on": 10.6, "vss": 11.2, "vdd": 11.8}
    links = {"x": None, "y": None, "on": None, "b": 5.92}
    extra = [(("up", "left"), -2.65), (("up", "right"), 2.65), (("down", "clock"), CLOCK_TRUNK[1]),
             (("up", "vdd"), VDD_TRUNK[1]), (("up", "vss"), VSS_TRUNK[0])]
    extra += [(("down", "b"), far) for far in far_heads]
    _, spans = device_row(layout, cell, devices, -0.405, y_device, gate_tracks, strip_tracks, links, extra)
    riser(cell, "Metal4", -2.65, 0.7, strip_tracks["left"] + 0.2, [strip_tracks["left"]])
    riser(cell, "Metal4", 2.65, 0.7, strip_tracks["right"] + 0.2, [strip_tracks["right"]])
    cell.box("Via3", CLOCK_TRUNK[0] + 0.055, gate_tracks["clock"] - 0.095, CLOCK_TRUNK[1] - 0.055, gate_tracks["clock"] + 0.095)
    cell.box("Via3", VDD_TRUNK[0] + 0.3, strip_tracks["vdd"] - 0.095, VDD_TRUNK[0] + 0.49, strip_tracks["vdd"] + 0.095)

    # code input out to the left edge on Metal5
    trk_left = min(spans[("down", "trk")]) - 0.2
    cell.stack(Box(trk_left - 0.8, gate_tracks["trk"] - 0.2, trk_left, gate_tracks["trk"] + 0.2), "Metal3", "Metal5")
    cell.box("Metal5", -EDGE, gate_tracks["trk"] - 0.2, trk_left, gate_tracks["trk"] + 0.2)

    cell.height = 12.4
    cell.input_y = gate_tracks["trk"]
    return cell



# A row of Finger devices and taps with its two channels of Metal3 tracks. Entries are
# (kind, width, fingers, strip nets, gate nets[, length]), (tap kind, net) or (None, gap).
# Each link is a Metal4 riser joining a net's two tracks; one at None goes after the row.
def device_row(layout, cell, entries, x, y_device, gate_tracks, strip_tracks, links, extra=()):
    pins = []
    wells = []
    well = None
    for entry in entries:
        if entry[0] is None:
            x += entry[1]
            continue
        if entry[0] in ("ptap1", "ntap1"):
            size = 0.6 if entry[0] == "ptap1" else 1.0
            tap(cell, entry[0], x, y_device, size, size)
            centre = x + size / 2
            cell.box("Metal1", centre - 0.155, y_device + size / 2 - 0.155, centre + 0.155, y_device + size / 2 + 0.155)
            cell.box("Via1", centre - 0.095, y_device + size / 2 - 0.095, centre + 0.095, y_device + size / 2 + 0.095)
            pins.append(("up", entry[1], centre, y_device + size / 2 - 0.145))
            if entry[0] == "ntap1" and well is None:
                well = x - 0.3
            elif entry[0] == "ntap1":
                wells.append((well, x + size + 0.3))
                well = None
            x += size + 0.8
            continue
        kind, width, fingers, strips, gates = entry[:5]
        length = entry[5] if len(entry) > 5 else 0.13
        if kind == "pmos" and well is None:
            well = x - 0.5
        device = Finger(layout, cell, kind, width, fingers, x, y_device, strips, gates, length)
        pins += device.pins
        top = device.top
        x = device.x2 + 0.9
    for x1, x2 in wells:
        cell.box("NWell", x1, y_device - 0.75, x2, top + 0.85)
    after = [net for net, rx in links.items() if rx is None]
    links = dict(links, **{net: x + 0.2 + 0.8 * index for index, net in enumerate(after)})

    spans = {}
    for direction, net, px, py in pins:
        track = (strip_tracks if direction == "up" else gate_tracks)[net]
        cell.box("Metal2", px - 0.12, min(py, track - 0.145), px + 0.12, max(py, track + 0.145))
        cell.box("Via2", px - 0.095, track - 0.095, px + 0.095, track + 0.095)
        spans.setdefault((direction, net), []).append(px)
    for key, px in extra:
        spans.setdefault(key, []).append(px)
    for net, rx in links.items():
        spans[("up", net)].append(rx)
        spans[("down", net)].append(rx)
        cell.box("Metal4", rx - 0.15, gate_tracks[net] - 0.2, rx + 0.15, strip_tracks[net] + 0.2)
        for vy in (gate_tracks[net], strip_tracks[net]):
            cell.box("Via3", rx - 0.095, vy - 0.095, rx + 0.095, vy + 0.095)
    for (direction, net), xs in spans.items():
        track = (strip_tracks if direction == "up" else gate_tracks)[net]
        cell.box("Metal3", min(xs) - 0.2, track - 0.15, max(xs) + 0.2, track + 0.15)
    return x, spans


def riser(cell, layer, x, y1, y2, vias=(), cut="Via3"):
    cell.box(layer, x - 0.15, y1, x + 0.15, y2)
    for vy in vias:
        cell.box(cut, x - 0.095, vy - 0.095, x + 0.095, vy + 0.095)


def place_mos(cell, mos, x, y, flip=False):
    trans = cell.place(mos.cell, x, y, mirror=flip)
    return {name: getattr(mos, name).transformed(trans) for name in ("gate", "source", "drain")}



# Cross-coupled pair, ABBA in each row: PMOS above the tank bands, NMOS below, tail under them
def core(layout, top):
    c = top
    pmos = Mos(layout, "pair_pmos", "pmos", 160.0, 0.13, 32)      # half of each 320 um device
    nmos = Mos(layout, "pair_nmos", "nmos", 80.0, 0.13, 16)       # half of each 160 um device
    tail = Mos(layout, "tail_unit", "nmos", 136.0, 0.5, 68)       # a tenth of the 1360 um tail
    gap = 2.6

    # PMOS row, turned over so that its gates face the bands
    y_p = -1.0
    width = pmos.width
    xs = [-2 * width - 1.5 * gap, -width - 0.5 * gap, 0.5 * gap, width + 1.5 * gap]
    order = ["L", "R", "R", "L"]
    p_terms = [place_mos(c, pmos, x, y_p, flip=True) for x in xs]
    for i in range(5):
        x = xs[0] - gap / 2 - 0.5 + i * (width + gap)
        tap(c, "ntap1", x, y_p - 3.5, 1.0, 3.0)
        c.box("Metal1", x + 0.08, y_p - 3.5, x + 0.92, y_p + 0.6)
    c.box("NWell", xs[0] - gap, y_p - 5.6, xs[-1] + width + gap, y_p + 0.35)
    c.box("Metal1", xs[0] - gap, y_p + 0.3, VDD_TRUNK[1], y_p + 0.6)
    c.stack(Box(VDD_TRUNK[0], y_p + 0.2, VDD_TRUNK[1], y_p + 0.7), "Metal1", "Metal4")
    c.box("Metal4", VDD_TRUNK[0], y_p + 0.2, VDD_TRUNK[1], 0.0)

    # tank bands: tank_p on Metal3, tank_n on Metal4, under the same rows
    band = Box(0, -10.5, 0, -7.5)
    c.box("Metal3", -XB - BUS + 0.5, band.y1, xs[-1] + width, band.y2)
    c.box("Metal4", xs[0], band.y1, XB + BUS - 0.5, band.y2)
    c.stack(Box(-XB - BUS + 0.5, band.y1, -XB - 0.5, band.y2), "Metal3", "TopMetal2")
    c.stack(Box(XB + 0.5, band.y1, XB + BUS - 0.5, band.y2), "Metal4", "TopMetal2")

    def tank_risers(terms, x0, device, side, y_edge_drain, y_edge_gate, flip):
        net_drain = "tank_p" if side == "L" else "tank_n"
        net_gate = None
        count = int(device.width // 2.04)
        for k in range(count):
            xd = x0 + 0.66 + 2.04 * k
            drain = terms["drain"]
            if net_drain == "tank_p":
                c.box("Via2", xd - 0.095, drain.cy - 0.095, xd + 0.095, drain.cy + 0.095)
                riser(c, "Metal3", xd, min(drain.cy - 0.2, y_edge_drain), max(drain.cy + 0.2, y_edge_drain))
            else:
                c.box("Metal3", xd - 0.2, drain.cy - 0.2, xd + 0.2, drain.cy + 0.2)
                c.box("Via2", xd - 0.095, drain.cy - 0.095, xd + 0.095, drain.cy + 0.095)
                c.box("Via3", xd - 0.095, drain.cy - 0.095, xd + 0.095, drain.cy + 0.095)
                riser(c, "Metal4", xd, min(drain.cy - 0.2, y_edge_drain), max(drain.cy + 0.2, y_edge_drain))

    # PMOS drains and cross-coupled gates to the bands
    for x, side, terms in zip(xs, order, p_terms):
        tank_risers(terms, x, pmos, side, band.y2, None, True)
        gate = terms["gate"]
        count = int(pmos.width // 2.04)
        for k in range(count):
            xg = x + 0.66 + 1.02 + 2.04 * k
            if xg > x + pmos.width - 0.3:
                continue
            pad = Box(xg - 0.2, gate.y1 - 0.2, xg + 0.2, gate.y2)
            if side == "L":
                c.stack(pad, "Metal1", "Metal4")
                riser(c, "Metal4", xg, band.y2 - 0.1, pad.y2)
            else:
                c.stack(pad, "Metal1", "Metal3")
                riser(c, "Metal3", xg, band.y2 - 0.1, pad.y2)

    # NMOS row below the bands
    y_n = -17.5
    nwidth = nmos.width
    nxs = [-2 * nwidth - 1.5 * gap, -nwidth - 0.5 * gap, 0.5 * gap, nwidth + 1.5 * gap]
    n_terms = [place_mos(c, nmos, x, y_n) for x in nxs]
    for x, side, terms in zip(nxs, order, n_terms):
        tank_risers(terms, x, nmos, side, band.y1, None, False)
    for i in range(5):
        x = nxs[0] - gap / 2 - 0.3 + i * (nwidth + gap)
        tap(c, "ptap1", x, y_n, 0.6, 5.0)
        c.stack(Box(x + 0.1, y_n + 0.2, x + 0.5, y_n + 0.6), "Metal1", "Metal5")
        c.box("Metal5", x + 0.1, y_n + 0.2, x + 0.5, y_n + 0.6)
    c.box("Metal5", nxs[0] - gap / 2 - 0.2, y_n + 0.2, nxs[-1] + nwidth + gap / 2 + 0.4, y_n + 0.6)
    c.box("Metal1", nxs[0] - gap / 2 + 0.5, y_n - 0.6, nxs[-1] + nwidth + gap / 2 - 0.5, y_n - 0.3)

    # NMOS gates: the inner pair joined on Metal1 and out on Metal5, the outer pair on Metal2
    right_gate = Box(n_terms[1]["gate"].x1, n_terms[1]["gate"].y1, n_terms[2]["gate"].x2, n_terms[1]["gate"].y2)
    c.box("Metal1", right_gate.x1, right_gate.y1, right_gate.x2, right_gate.y2)
    for terms in (n_terms[1], n_terms[2]):
        g = terms["gate"]
        c.stack(Box(g.x1 + 1.0, g.y1, g.x1 + 1.8, g.y2 + 0.2), "Metal1", "Metal5")
    y_right = right_gate.y1
    c.box("Metal5", -XB + 8.0, y_right, n_terms[2]["gate"].x1 + 1.8, y_right + 0.4)
    y_left = right_gate.y2 + 0.7
    for terms in (n_terms[0], n_terms[3]):
        g = terms["gate"]
        for xg in (g.x1 + 1.0, g.cx, g.x2 - 1.0):
            via1_pad(c, xg, g.y1 + 0.2)
            c.box("Metal2", xg - 0.2, g.y1 + 0.2, xg + 0.2, y_left + 0.4)
    c.box("Metal2", n_terms[0]["gate"].x1 + 0.8, y_left, XB - 8.0 + 0.4, y_left + 0.4)

    # tail column under the pair, its drains up to the pair's sources
    y_t = -21.2
    pitch = 3.9
    tail_x = -tail.width / 2
    lines_tail = [-15.0, -5.0, 5.0, 15.0]
    lines_gate = [-10.0, 0.0, 10.0]
    lines_vss = [-12.5, 2.5, 12.5]
    bottom = y_t - 9 * pitch - 0.8
    for k in range(10):
        y = y_t - k * pitch
        terms = place_mos(c, tail, tail_x, y)
        for side in (-1, 1):
            x = tail_x - 1.3 if side < 0 else tail_x + tail.width + 0.7
            tap(c, "ptap1", x, y, 0.6, 2.0)
            c.box("Metal1", x + 0.17, y - 0.6, x + 0.43, y + 1.8)
        # a substrate tie the length of the row under its source line, 0.35 um below the
        # active: the row is 43 um long, and ties at its ends alone would leave the middle
        # 21.5 um of it beyond 20 um from a tie (LU.b)
        tap(c, "ptap1", tail_x, y - 0.95, tail.width, 0.6)
        c.box("Metal1", tail_x - 1.3, y - 0.7, tail_x + tail.width + 1.3, y - 0.3)
        for xl in lines_tail:
            c.box("Via2", xl - 0.095, terms["drain"].cy - 0.095, xl + 0.095, terms["drain"].cy + 0.095)
        for xl in lines_gate:
            c.stack(Box(xl - 0.3, terms["gate"].y1, xl + 0.3, terms["gate"].y2 + 0.2), "Metal1", "Metal4")
        for xl in lines_vss:
            c.stack(Box(xl - 0.3, y - 0.7, xl + 0.3, y - 0.3), "Metal1", "Metal5")
    for xl in lines_tail:
        c.stack(Box(xl - 0.3, y_n - 0.6, xl + 0.3, y_n - 0.3), "Metal1", "Metal3")
        riser(c, "Metal3", xl, bottom, y_n - 0.3)
    for xl in lines_gate:
        riser(c, "Metal4", xl, bottom - 19.0, y_t + 2.6)
    for xl in lines_vss:
        riser(c, "Metal5", xl, bottom - 3.0, y_n + 0.6)
    # ground: the tail's Metal5 lines to the bank trunk
    y_vss = bottom - 3.0
    c.box("Metal5", lines_vss[0] - 0.4, y_vss - 0.4, 30.4, y_vss + 0.4)
    c.box("Metal5", 29.6, y_vss - 0.4, 30.4, -1.1)
    c.box("Metal5", VSS_TRUNK[0], -1.9, 30.4, -1.1)
    c.stack(Box(VSS_TRUNK[0], -1.9, VSS_TRUNK[1], -1.1), "Metal3", "Metal5")
    c.box("Metal3", VSS_TRUNK[0], -1.9, VSS_TRUNK[1], 0.0)

    # coupling capacitors under the buses, gate resistors beside them
    y_cap = -80.0
    left_mim, left_top, left_plate = capacitor(c, -1, -XB, y_cap, 51.6, 51.6)
    right_mim, right_top, right_plate = capacitor(c, 1, XB, y_cap, 51.6, 51.6)
    to_bus(c, left_top, -XB - BUS, -XB)
    to_bus(c, right_top, XB, XB + BUS)
    c.box("Metal5", -42.4, y_right, -XB + 8.0, y_right + 0.4)
    c.box("Metal5", -42.4, left_plate.y2 - 3.0, -42.0, y_right + 0.4)
    c.box("Metal5", left_plate.x2 - 0.1, left_plate.y2 - 3.0, -42.0, left_plate.y2 - 2.6)
    c.stack(Box(XB - 8.0 - 0.4, y_left, XB - 8.0 + 0.4, y_left + 0.4), "Metal2", "Metal5")
    c.box("Metal5", XB - 8.0, left_plate.y2 - 3.0, XB - 8.0 + 0.4, y_left + 0.4)
    c.box("Metal5", XB - 8.0, left_plate.y2 - 3.0, right_plate.x1 + 0.1, left_plate.y2 - 2.6)
    y_nbias = bottom - 1.5
    for side in (-1, 1):
        x = side * (XB - 4.0)
        low, high = resistor(c, "rppd", x, left_plate.y2 - 14.0, 10.0)
        gate_x = side * (XB - 8.0) + (0.2 if side > 0 else -0.2)
        c.stack(Box(x - 0.3, high.cy - 0.2, x + 0.3, high.cy + 0.2), "Metal1", "Metal5")
        c.box("Metal5", min(x, gate_x) - 0.3, high.cy - 0.2, max(x, gate_x) + 0.3, high.cy + 0.2)
        c.box("Metal5", gate_x - 0.2, high.cy - 0.2, gate_x + 0.2, left_plate.y2 - 2.6)
        c.stack(Box(x - 0.3, low.cy - 0.2, x + 0.3, low.cy + 0.2), "Metal1", "Metal2")
        c.box("Metal2", x - 0.3, y_nbias - 0.2, x + 0.3, low.cy + 0.2)
    c.box("Metal2", -(XB - 4.0) - 0.3, y_nbias - 0.2, XB - 4.0 + 0.3, y_nbias + 0.2)
    return {"bottom": bottom, "vss_y": y_vss, "nbias_y": y_nbias, "lines_gate": lines_gate}


# Tail mirror, gate filter, fast switch and the NMOS gate replica, below the tail
def bias_group(layout, top, info):
    c = top
    y_device = info["vss_y"] - 14.5
    gate_tracks = {"tail_gate": y_device - 0.8, "ib": y_device - 1.4, "tail_fast": y_device - 2.0,
                   "nbias": y_device - 2.6, "rep_mirror": y_device - 3.2}
    base = y_device + 8.0 + 0.9
    strip_tracks = {"rep_tail": base, "nbias": base + 0.6, "rep_mirror": base + 1.2, "tail_gate": base + 1.8,
                    "ib": base + 2.4, "vdd": base + 3.0, "vss": base + 3.6}
    vss, vdd = "vss", "vdd"
    entries = [
        ("ptap1", vss),
        ("nmos", 16.0, 8, [vss, "ib"] * 4 + [vss], ["ib"] * 8, 0.5),
        ("nmos", 10.0, 2, ["ib", "tail_gate", "ib"], ["tail_fast"] * 2),
        ("nmos", 16.0, 8, [vss, "rep_mirror"] * 4 + [vss], ["tail_gate"] * 8, 0.5),
        ("nmos", 3.76, 2, ["rep_tail", "nbias", "rep_tail"], ["nbias"] * 2),
        ("ptap1", vss),
        (None, 0.8),
        ("ntap1", vdd),
        ("pmos", 64.0, 8, [vdd, "rep_mirror"] * 4 + [vdd], ["rep_mirror"] * 8, 1.0),
        ("pmos", 64.0, 8, [vdd, "nbias"] * 4 + [vdd], ["rep_mirror"] * 8, 1.0),
        ("ntap1", vdd),
    ]
    x_start = 20.0
    x_end = x_start + 75.0
    links = {"ib": x_end, "tail_gate": x_end + 0.8, "rep_mirror": x_end + 1.6, "nbias": x_end + 2.4}
    extra = [(("down", "tail_gate"), x) for x in info["lines_gate"]]
    extra += [(("up", "vss"), 30.0), (("up", "vdd"), x_end + 6.0), (("up", "nbias"), x_end + 4.0),
              (("up", "rep_tail"), x_end + 5.0), (("down", "tail_gate"), x_end + 7.0),
              (("up", "ib"), x_end + 8.0)]
    x, spans = device_row(layout, c, entries, x_start, y_device, gate_tracks, strip_tracks, links, extra)
    if x > x_end:
        raise RuntimeError(f"bias row ends at {x}")
    for xl in info["lines_gate"]:
        c.box("Via3", xl - 0.095, gate_tracks["tail_gate"] - 0.095, xl + 0.095, gate_tracks["tail_gate"] + 0.095)

    # ground and supply
    c.stack(Box(29.6, strip_tracks["vss"] - 0.15, 30.4, strip_tracks["vss"] + 0.15), "Metal3", "Metal5")
    c.box("Metal5", 29.6, strip_tracks["vss"] - 0.15, 30.4, info["vss_y"])
    xv = x_end + 6.0
    c.box("Via3", xv - 0.095, strip_tracks["vdd"] - 0.095, xv + 0.095, strip_tracks["vdd"] + 0.095)
    riser(c, "Metal4", xv, strip_tracks["vdd"] - 0.2, -0.2)
    c.box("Metal1", VDD_TRUNK[1], -0.7, xv + 0.4, -0.4)
    c.stack(Box(xv - 0.4, -0.7, xv + 0.4, -0.2), "Metal1", "Metal4")

    # replica resistor and nbias
    xn = x_end + 4.0
    c.stack(Box(xn - 0.3, info["nbias_y"] - 0.2, xn + 0.3, info["nbias_y"] + 0.2), "Metal2", "Metal4")
    c.box("Metal2", XB - 4.0, info["nbias_y"] - 0.2, xn + 0.3, info["nbias_y"] + 0.2)
    riser(c, "Metal4", xn, strip_tracks["nbias"] - 0.2, info["nbias_y"], [strip_tracks["nbias"]])
    xr = x_end + 5.0
    y_r = gate_tracks["rep_mirror"] - 12.0
    low, high = resistor(c, "rppd", xr, y_r, 9.5)
    c.stack(Box(xr - 0.3, high.cy - 0.2, xr + 0.3, high.cy + 0.2), "Metal1", "Metal4")
    c.box("Via3", xr - 0.095, strip_tracks["rep_tail"] - 0.095, xr + 0.095, strip_tracks["rep_tail"] + 0.095)
    riser(c, "Metal4", xr, high.y1, strip_tracks["rep_tail"] + 0.2)
    c.stack(Box(xr - 0.3, low.cy - 0.2, xr + 0.3, low.cy + 0.2), "Metal1", "Metal5")
    return {"gate_tracks": gate_tracks, "strip_tracks": strip_tracks, "x_end": x_end, "y_low": y_r - 1.0,
            "resistor_low": low, "spans": spans}



# Filter capacitor as nine MIMs under one Metal5 plate, tops joined on TopMetal2; filter
# resistor and the NMOS gate bias capacitor beside it
def filter_group(layout, top, info, bias):
    c = top
    size = 68.665
    space = 1.7
    x0 = -(3 * size + 2 * space) / 2
    y_top = -88.0
    for row in range(3):
        for column in range(3):
            x = x0 + column * (size + space)
            y = y_top - (row + 1) * size - row * space
            capacitor(c, 1, x, y, size, size)
    plate = Box(x0 - 0.6, y_top - 3 * size - 2 * space - 0.6, -x0 + 0.6, y_top + 0.6)
    c.box("Metal5", plate.x1, plate.y1, plate.x2, plate.y2)
    x_strap = (110.0, 114.0)
    for row in range(3):
        y = y_top - (row + 0.5) * size - row * space
        c.box("TopMetal2", x0, y - 2.0, x_strap[1], y + 2.0)
        for column in range(3):
            x = x0 + column * (size + space)
            pad = Box(x + 2.0, y - 2.0, x + size - 2.0, y + 2.0)
            c.box("TopMetal1", pad.x1, pad.y1, pad.x2, pad.y2)
            c.cuts("TopVia2", pad, 0.5)
    y_track = bias["gate_tracks"]["tail_gate"]
    c.box("TopMetal2", x_strap[0], y_top - 2.5 * size - 2 * space - 2.0, x_strap[1], y_track + 1.0)
    c.stack(Box(x_strap[0], y_track - 1.0, x_strap[1], y_track + 1.0), "Metal3", "TopMetal2")
    c.box("Metal3", bias["x_end"] + 6.8, y_track - 0.15, x_strap[0] + 0.5, y_track + 0.15)

    # ground: plate up to the tail's ground line
    c.box("Metal5", -30.4, plate.y2 - 0.5, -29.6, info["vss_y"] + 0.4)
    c.box("Metal5", -30.4, info["vss_y"] - 0.4, -12.5, info["vss_y"] + 0.4)

    # filter resistor: ib at the top, tail_gate at the bottom through the strap
    x_r = 107.0
    y_ib = bias["gate_tracks"]["ib"]
    low, high = resistor(c, "rhigh", x_r, y_ib - 80.0, 77.0)
    c.stack(Box(x_r - 0.3, high.cy - 0.2, x_r + 0.3, high.cy + 0.2), "Metal1", "Metal4")
    riser(c, "Metal4", x_r, high.cy - 0.2, y_ib + 0.2, [y_ib])
    c.box("Metal3", bias["x_end"] - 0.2, y_ib - 0.15, x_r + 0.2, y_ib + 0.15)
    c.stack(Box(x_r - 0.3, low.cy - 1.0, x_r + 2.0, low.cy + 1.0), "Metal1", "TopMetal2")
    c.box("TopMetal2", x_r - 0.3, low.cy - 1.0, x_strap[1], low.cy + 1.0)

    # NMOS gate bias capacitor, its top plate down to the nbias line
    mim, cap_top, cap_plate = capacitor(c, 1, -40.0, -84.0, 20.0, 20.0)
    c.box("Metal5", -30.4, cap_plate.y2 - 0.5, -29.6, info["vss_y"])
    c.box("TopMetal1", -46.0, -63.0, -19.98, -61.0)
    c.box("TopMetal1", -40.02, -66.0, -19.98, -61.0)
    c.stack(Box(-46.0, -63.0, -44.0, -61.0), "Metal2", "TopMetal1")
    c.box("Metal2", -45.4, -61.0, -44.6, info["nbias_y"] + 0.2)
    return plate


def main():
    out = globals().get("out", "build/gds/dco_core.gds")
    layout = Layout("dco_core")
    top = layout.top
    info = core(layout, top)
    bias = bias_group(layout, top, info)
    plate = filter_group(layout, top, info, bias)

    # Fixed tank capacitance: two MIMs between the buses, one above the other and turned
    # about the axis. Each bottom plate climbs into the nearer bus and each top plate reaches
    # the far bus as a TopMetal1 strap as wide as the capacitor.
    side_fixed = 35.8
    y_fixed = 4.5
    for index, side in enumerate((1, -1)):
        y0 = y_fixed + index * (side_fixed + 2.2)
        x_inner = 12.0
        mim, cap_top, plate = capacitor(top, side, side * x_inner, y0, side_fixed, side_fixed)
        near = Box(side * (XB + 0.5), y0 + 4.0, side * (XB + BUS - 0.5), y0 + side_fixed - 4.0)
        top.box("Metal5", side * (x_inner + side_fixed), y0 + 4.0, near.x2 if side > 0 else near.x1, y0 + side_fixed - 4.0)
        top.stack(near, "Metal5", "TopMetal2")
        strap = Box(-side * (XB + BUS - 0.5), y0 + 5.4, side * (x_inner + 1.0), y0 + side_fixed - 5.4)  # under the 30 um slit rule
        top.box("TopMetal1", strap.x1, strap.y1, strap.x2, strap.y2)
        far = Box(-side * (XB + BUS - 0.5), y0 + 5.4, -side * (XB + 0.5), y0 + side_fixed - 5.4)
        top.box("TopMetal2", far.x1, far.y1, far.x2, far.y2)
        top.cuts("TopVia2", far, 0.5)
    y_fixed_end = y_fixed + 2 * side_fixed + 2.2

    # banks, then the tracking cells in thermometer order
    y = y_fixed_end + 2.0
    controls = []
    pvt = {4: (167.52, 10.5, 512, 128, 7), 3: (83.765, 10.5, 256, 64, 7), 2: (41.895, 10.5, 128, 32, 7),
           1: (20.96, 10.5, 64, 16, 7), 0: (10.5, 10.5, 32, 8, 7)}
    acq = {4: (51.985, 3.355, 51.2, 16, 7), 3: (26.19, 3.355, 25.6, 8, 7), 2: (13.34, 3.355, 12.8, 4, 7),
           1: (6.94, 3.355, 6.4, 2, 14), 0: (3.555, 3.555, 3.2, 1, 28)}
    for prefix, bank, inner in (("pvt", pvt, XB), ("acq", acq, XB_SMALL)):
        if prefix == "acq":
            y_step = y
            y += 5.0
        for bit in (4, 3, 2, 1, 0):
            row = bank_bit(layout, f"{prefix}{bit}_bit", *bank[bit], inner)
            top.place(row, 0, y)
            controls.append((f"{prefix}{bit}", "Metal4", y + row.control_y))
            y += row.height
    y_tracking = y
    unit = tracking_cell(layout, "tracking_unit", XB_SMALL)
    for k in range(16):
        top.place(unit, 0, y)
        controls.append((f"trk{k}", "Metal5", y + unit.input_y))
        y += unit.height

    # tracking clock buffer
    buffer = layout.stdcell("sg13g2_buf_4")
    y_buffer = y + 0.5
    top.place(buffer, 26.0, y_buffer)
    via1_pad(top, 26.66, y_buffer + 1.68)
    top.box("Metal2", 26.66, y_buffer + 1.48, CLOCK_TRUNK[1] + 0.25, y_buffer + 1.88)
    top.stack(Box(CLOCK_TRUNK[0] - 0.25, y_buffer + 1.48, CLOCK_TRUNK[1] + 0.25, y_buffer + 1.88), "Metal2", "Metal4")
    top.box("Metal4", CLOCK_TRUNK[0], y_tracking, CLOCK_TRUNK[1], y_buffer + 1.88)
    via1_pad(top, 28.925, y_buffer + 1.68)
    top.box("Metal2", 28.725, y_buffer + 1.48, 29.125, y_buffer + 6.0)
    top.label("Metal2", "clk125", 28.925, y_buffer + 5.5)
    top.box("Metal1", VSS_TRUNK[0], y_buffer - 0.22, 26.0, y_buffer + 0.22)
    top.stack(Box(VSS_TRUNK[0], y_buffer - 0.22, VSS_TRUNK[1], y_buffer + 0.22), "Metal1", "Metal3")
    top.box("Metal1", 29.84, y_buffer + 3.56, VDD_TRUNK[1], y_buffer + 4.0)
    top.stack(Box(VDD_TRUNK[0], y_buffer + 3.56, VDD_TRUNK[1], y_buffer + 4.0), "Metal1", "Metal4")
    y_end = y_buffer + 6.0

    # trunks and tank buses
    top.box("Metal3", VSS_TRUNK[0], 0.0, VSS_TRUNK[1], y_buffer + 0.22)
    top.box("Metal4", VDD_TRUNK[0], 0.0, VDD_TRUNK[1], y_buffer + 4.0)
    y_bus = -80.6
    # tank buses: over the PVT banks and the core at XB, over the small banks at XB_SMALL
    y_last = y_tracking + 15 * unit.height + 3.0
    for side in (-1, 1):
        top.box("TopMetal2", side * XB, y_bus, side * (XB + BUS), y_step + 4.5)
        top.box("TopMetal2", side * XB_SMALL, y_step + 0.5, side * (XB + BUS), y_step + 4.5)
        top.box("TopMetal2", side * XB_SMALL, y_step + 0.5, side * (XB_SMALL + BUS), y_last)

    # ports
    top.label("TopMetal2", "tank_p", -XB - BUS / 2, y_bus + 2.0)
    top.label("TopMetal2", "tank_n", XB + BUS / 2, y_bus + 2.0)
    top.label("Metal3", "vss", VSS_TRUNK[0] + 0.6, 20.0)
    top.label("Metal4", "vdd", VDD_TRUNK[0] + 0.6, 20.0)
    top.label("Metal3", "ib", bias["x_end"] + 8.0, bias["strip_tracks"]["ib"])
    top.label("Metal3", "tail_fast", min(bias["spans"][("down", "tail_fast")]), bias["gate_tracks"]["tail_fast"])
    for name, layer, y_pin in controls:
        top.box(layer, -EDGE, y_pin - 0.2, -EDGE + 1.0, y_pin + 0.2)
        top.label(layer, name, -EDGE + 0.5, y_pin)

    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.ly.write(out)


main()
