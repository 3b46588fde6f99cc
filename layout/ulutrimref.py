# UluTrimRef top level

import argparse
import math
import pathlib

from draw import LAYERS, Layout, picture, snap

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
PIN_LABELS = {"met3": (70, 5)}

CLEAR = 0.14            # met1 and met2 spacing
EXIT = 0.6              # from a cell's edge to the via stack of a port
RING_GAP = 3.0          # from the core's edge to its guard ring
RING_WIDTH = 0.8
WIRE = 0.4              # met3 and met4 signal wires
STRAP = 2.0             # VDDA and VSS straps


class Block:
    """A placed cell, with its ports reached from the top level."""

    def __init__(self, top, name, lower_left, rotation=0, mirror=False):
        self.top = top
        self.name = name
        self.cell = next(cell for cell in top.gdstk.read_gds(GDS / f"{name}.gds").cells if cell.name == name)
        self.rotation = rotation
        self.mirror = mirror
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()

        # put the turned cell's lower left corner on the given point
        self.origin = (0, 0)
        corners = [self.at(x, y) for x in (self.x0, self.x1) for y in (self.y0, self.y1)]
        self.origin = (snap(lower_left[0] - min(x for x, _ in corners)),
                       snap(lower_left[1] - min(y for _, y in corners)))
        corners = [self.at(x, y) for x in (self.x0, self.x1) for y in (self.y0, self.y1)]
        self.left, self.bottom = min(x for x, _ in corners), min(y for _, y in corners)
        self.right, self.top_edge = max(x for x, _ in corners), max(y for _, y in corners)
        top.cell.add(top.gdstk.Reference(self.cell, self.origin, rotation * math.pi / 180, x_reflection=mirror))
        top.children.append(self.cell)
        self.shapes = {layer: [polygon.bounding_box() for polygon in self.cell.polygons
                               if (polygon.layer, polygon.datatype) == LAYERS[layer]]
                       for layer in ("met1", "met2", "met3")}

    def at(self, x, y):
        if self.mirror:
            y = -y
        turn = {0: (x, y), 90: (-y, x), 180: (-x, -y), 270: (y, -x)}[self.rotation]
        return snap(self.origin[0] + turn[0]), snap(self.origin[1] + turn[1])

    def box(self, layer, x0, y0, x1, y1):
        (ax, ay), (bx, by) = self.at(x0, y0), self.at(x1, y1)
        self.top.box(layer, ax, ay, bx, by)

    def line(self, port, y=None):
        labels = [label for label in self.cell.labels if label.text == port]
        assert labels, f"{self.name} has no label {port}"
        x, y = labels[0].origin if y is None else (None, y)
        for (a, b), (c, d) in self.shapes["met1"]:
            if b < y < d and (x is None and c - a > 2.0 or x is not None and a <= x <= c):
                return a, b, c, d
        raise AssertionError(f"{self.name}: no met1 line of {port} at y = {y}")

    def clear(self, layer, x0, y0, x1, y1, own=None):
        for (a, b), (c, d) in self.shapes[layer]:
            if own and a < own[2] and c > own[0] and b < own[3] and d > own[1]:
                continue
            if a < x1 + CLEAR - 1e-6 and c > x0 - CLEAR + 1e-6 and b < y1 + CLEAR - 1e-6 and d > y0 - CLEAR + 1e-6:
                raise AssertionError(f"{self.name}: {layer} at {a:.2f},{b:.2f} is too near a wire to a port")

    def exit(self, port, side, extra=0.0, y=None, top="met3", to=None):
        """Extend a port's met1 line past the cell's edge, or to x = to, then rise to the top layer."""
        a, b, c, d = self.line(port, y)
        centre = (b + d) / 2
        if to is not None:
            x = to
            strip = (c, b, x + 0.3, d) if side == "right" else (x - 0.3, b, a, d)
        elif side == "right":
            x = self.x1 + EXIT + extra
            strip = (c, b, x + 0.3, d)
        else:
            x = self.x0 - EXIT - extra
            strip = (x - 0.3, b, a, d)
        self.clear("met1", *strip, own=(a, b, c, d))
        self.box("met1", *strip)
        point = self.at(x, centre)
        self.top.stack(*point, "met1", top)
        return point

    def reach(self, port, side, length, y=None):
        """Extend a port's met1 line past the cell's edge by the given length, with no via."""
        a, b, c, d = self.line(port, y)
        strip = (c, b, self.x1 + length, d) if side == "right" else (self.x0 - length, b, a, d)
        self.clear("met1", *strip, own=(a, b, c, d))
        self.box("met1", *strip)

    def inside(self, port, top="met3"):
        """Rise from a short port line inside the cell, where met2 leaves room for a pad."""
        a, b, c, d = self.line(port)
        centre = (b + d) / 2
        best = None
        for step in range(int((c - a - 0.4) / 0.005)):
            x = a + 0.2 + step * 0.005
            room = min(self.room(x, centre), (x - a), (c - x))
            if best is None or room > best[0]:
                best = (room, x)
        assert best and best[0] >= CLEAR + 0.185, f"{self.name}: no room to rise from {port}"
        point = self.at(best[1], centre)
        self.top.stack(*point, "met1", top)
        return point

    def room(self, x, y):
        gaps = []
        for (a, b), (c, d) in self.shapes["met2"]:
            dx = max(a - x, x - c, 0)
            dy = max(b - y, y - d, 0)
            gaps.append(math.hypot(dx, dy))
        return min(gaps)


class Macro(Layout):
    def __init__(self):
        super().__init__("ulutrimref")
        self.pins = []
        self.children = []

    def write(self, path):
        library = self.gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.children)
        library.write_gds(path)
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x1 - x0, y1 - y0

    # vias with their pads; met3 and met4 pads of 0.5 um meet the 0.24 um2 least area
    def via23(self, x, y):
        x, y = snap(x), snap(y)
        self.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via34(self, x, y):
        x, y = snap(x), snap(y)
        self.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def stack(self, x, y, bottom, top):
        x, y = snap(x), snap(y)
        order = ["met1", "met2", "met3", "met4"]
        for index in range(order.index(bottom), order.index(top)):
            if order[index] == "met1":
                self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                self.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
            else:
                (self.via23 if order[index] == "met2" else self.via34)(x, y)

    # Manhattan wire through the given corners
    def wire(self, layer, points, width=WIRE):
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            assert x0 == x1 or y0 == y1, f"{layer} wire from {x0},{y0} to {x1},{y1} is not straight"
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def pin(self, net, layer, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.pins.append((net, layer, x0, y0, x1, y1))

    def label_pins(self, width, height):
        for net, layer, x0, y0, x1, y1 in self.pins:
            assert x0 <= 0 or y0 <= 0 or x1 >= width or y1 >= height, f"pin {net} is not on the edge"
            number, texttype = PIN_LABELS[layer]
            self.cell.add(self.gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number,
                                      texttype=texttype))

    # p-tap ring with its li and met1, open nowhere
    def ring(self, x0, y0, x1, y1):
        w = RING_WIDTH
        sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
        for a, b, c, d in sides:
            self.box("tap", a, b, c, d)
            self.box("li", a, b, c, d)
            self.box("met1", a, b, c, d)
        self.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
        self.box("psdm", x0 - 0.125, y1 - w - 0.125, x1 + 0.125, y1 + 0.125)
        self.box("psdm", x0 - 0.125, y0 - 0.125, x0 + w + 0.125, y1 + 0.125)
        self.box("psdm", x1 - w - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        middle = w / 2
        for a, b, c, d in sides[:2]:
            y = b + middle
            for index in range(int((c - a - 0.6) / 0.5)):
                x = a + 0.3 + index * 0.5
                self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                self.mcon(x, y)
        for a, b, c, d in sides[2:]:
            x = a + middle
            for index in range(1, int((d - b - 0.6) / 0.5)):
                y = b + 0.3 + index * 0.5
                self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                self.mcon(x, y)


def build():
    top = Macro()

    # core along the bottom, turned so that its port lines end on its upper side
    left, bottom = 7.3, 8.0
    core = Block(top, "utr_refcore", (left, bottom), rotation=90)
    ring = (core.left - RING_GAP - RING_WIDTH, core.bottom - RING_GAP - RING_WIDTH,
            core.right + RING_GAP + RING_WIDTH, core.top_edge + RING_GAP + RING_WIDTH)
    top.ring(*ring)

    # buffer above the core's PB end, mirrored so that its output stage faces away from the core
    block_bottom = ring[3] + 14.0
    buffer = Block(top, "utr_buffer", (left + 8.0, block_bottom), mirror=True)

    # supply switch at the far end from the core's bias
    power = Block(top, "utr_power", (ring[2] - 40.0, block_bottom))

    # VSS strap along the ring's upper side, on met3 over the ring's met1
    strap_y = ring[3] - RING_WIDTH / 2
    strap = (ring[0], strap_y - 0.4, ring[2], strap_y - 0.4 + STRAP)
    top.box("met3", *strap)
    for index in range(int((ring[2] - ring[0] - 4.0) / 24.0) + 1):
        top.stack(ring[0] + 2.0 + index * 24.0, strap_y, "met1", "met3")
    vcore_y = (strap[1] + strap[3]) / 2

    # core VSS into the ring
    core.reach("VSS", "left", RING_GAP + RING_WIDTH / 2)

    # PC from the core up under the strap, then to the buffer
    pc_core = core.exit("PC", "right", y=291.565, top="met2")
    pc_buffer = buffer.exit("PC", "left", extra=1.0)
    pc_y = strap[3] + 4.0
    top.wire("met2", [pc_core, (pc_core[0], pc_y)])
    top.via23(pc_core[0], pc_y)
    top.wire("met3", [(pc_core[0], pc_y), (pc_buffer[0], pc_y), pc_buffer])

    # PB from the core to the buffer
    pb_core = core.exit("PB", "right", y=274.765, top="met2")
    pb_buffer = buffer.exit("PB", "left")
    pb_y = pc_y + 2.0
    top.wire("met2", [pb_core, (pb_core[0], pb_y)])
    top.via23(pb_core[0], pb_y)
    top.wire("met3", [pb_buffer, (pb_buffer[0], pb_y), (pb_core[0], pb_y)])

    # VCORE on met4 over VSS met3, from the core up the left side to the buffer
    vcore_core = core.exit("VCORE", "right", y=227.065, top="met4")
    vcore_buffer = buffer.exit("INP", "left", top="met4")
    left_strip = (left + 2.0, strap[1], left + 4.0, vcore_buffer[1] + 1.0)
    top.box("met3", *left_strip)
    column = (left_strip[0] + left_strip[2]) / 2
    top.wire("met4", [vcore_core, (vcore_core[0], vcore_y), (column, vcore_y), (column, vcore_buffer[1]),
                      vcore_buffer])

    # buffer VSS into the left strip
    vss_buffer = buffer.exit("VSS", "left", y=22.8)
    top.wire("met3", [vss_buffer, (left_strip[2], vss_buffer[1])])

    # INN down on met2 to the output's tab, because met3 by the capacitor breaks capm.11
    plate = next(box for box in buffer.shapes["met3"] if box[1][0] - box[0][0] > 10.0)
    tab = next(box for box in buffer.shapes["met3"] if box[0][1] < 1.0 and box[1][0] - box[0][0] < 1.0)
    tab_x, tab_y = (tab[0][0] + tab[1][0]) / 2, (tab[0][1] + tab[1][1]) / 2
    inn = buffer.exit("INN", "right", to=plate[0][0] - 1.0, top="met2")
    top.wire("met2", [inn, buffer.at(plate[0][0] - 1.0, tab_y), buffer.at(tab_x, tab_y)])

    # VDDA strap above the blocks, down the left edge to the core and the buffer
    strap_top = buffer.top_edge + 3.0
    vdda = (ring[0], strap_top, ring[2], strap_top + STRAP)
    top.box("met4", *vdda)
    vdda_x = ring[0] - 2.5
    top.box("met4", vdda_x - STRAP / 2, ring[3] - 4.0, vdda_x + STRAP / 2, vdda[3])
    top.box("met4", vdda_x - STRAP / 2, vdda[1], vdda[0], vdda[3])
    vdd_core = core.exit("VDD", "right", top="met2")
    top.wire("met2", [vdd_core, (vdd_core[0], ring[3] - 3.5), (vdda_x, ring[3] - 3.5)])
    top.stack(vdda_x, ring[3] - 3.5, "met2", "met4")
    vdd_buffer = buffer.exit("VDD", "left", y=33.3, top="met2")
    top.wire("met2", [vdd_buffer, (vdda_x, vdd_buffer[1])])
    top.stack(vdda_x, vdd_buffer[1], "met2", "met4")

    # start-up to the buffer's right, mirrored so that its kick and sense face the core's bias end
    startup = Block(top, "utr_startup", (buffer.right + 6.0, block_bottom), rotation=180, mirror=True)
    kick = startup.exit("KICK", "right", extra=1.0)
    top.wire("met3", [(pb_core[0], pb_y), (kick[0], pb_y), kick])
    vcore_startup = startup.exit("VCORE", "right", top="met4")
    top.wire("met4", [vcore_startup, (vcore_startup[0], vcore_y), (vcore_core[0], vcore_y)])
    vdd_startup = startup.exit("VDD", "left")
    top.wire("met3", [vdd_startup, (vdd_startup[0], vdda[1] + 1.0)])
    top.via34(vdd_startup[0], vdda[1] + 1.0)
    vss_startup = startup.exit("VSS", "left")
    top.wire("met3", [vss_startup, (vss_startup[0], strap[3] - 0.2)])

    # VREF from the plate to the top edge, and on met4 to the power-down switch
    height = vdda[3] + 4.0
    vref_x = buffer.at(plate[0][0] + 20.0, 0)[0]
    top.wire("met3", [(vref_x, buffer.top_edge - 1.0), (vref_x, height - 1.0)])
    top.pin("VREF", "met3", vref_x - 1.0, height - 1.0, vref_x + 1.0, height)
    vref_y = vdda[3] + 1.5

    # supply and power-down pins above the switch, its rail into the strap, VSS down to the ring's strap
    vss_power = power.exit("VSS", "left")
    top.wire("met3", [vss_power, (vss_power[0], strap[3] - 0.2)])
    vdd_power = power.exit("VDD", "left", extra=1.0)
    top.wire("met3", [vdd_power, (vdd_power[0], height - 1.0)], width=STRAP / 2)
    top.pin("VDD", "met3", vdd_power[0] - 1.0, height - 1.0, vdd_power[0] + 1.0, height)
    vdda_power = power.exit("VDDA", "left", extra=2.5)
    top.wire("met3", [vdda_power, (vdda_power[0], vdda[1] + 1.0)], width=STRAP / 2)
    top.via34(vdda_power[0], vdda[1] + 1.0)
    pd_power = power.exit("PD", "left", extra=4.0)
    top.wire("met3", [pd_power, (pd_power[0], height - 1.0)])
    top.pin("PD", "met3", pd_power[0] - 0.5, height - 1.0, pd_power[0] + 0.5, height)
    vref_power = power.exit("VREF", "right")
    top.wire("met3", [vref_power, (vref_power[0], vref_y)])
    top.via34(vref_power[0], vref_y)
    top.wire("met4", [(vref_power[0], vref_y), (vref_x, vref_y)])
    top.via34(vref_x, vref_y)

    # trim pins on the right edge
    width = ring[2] + 1.5
    for bit in range(7):
        point = core.inside(f"TRIM{bit}")
        top.wire("met3", [point, (width - 1.0, point[1])])
        top.pin(f"TRIM{bit}", "met3", width - 1.0, point[1] - 0.2, width, point[1] + 0.2)

    # VSS pin on the lower edge, from the ring
    vss_x = (ring[0] + ring[2]) / 2
    for offset in (-1.0, 0.0, 1.0):
        top.stack(vss_x + offset, ring[1] + RING_WIDTH / 2, "met1", "met3")
    top.pin("VSS", "met3", vss_x - 1.5, 0.0, vss_x + 1.5, ring[1] + RING_WIDTH)

    top.label_pins(width, height)
    size = top.write(GDS / "ulutrimref.gds")
    print(f"wrote build/gds/ulutrimref.gds: {size[0]:.2f} x {size[1]:.2f} um")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--picture", help="render the GDS to this PNG with KLayout's Python")
    args = parser.parse_args()
    if args.picture:
        picture(GDS / "ulutrimref.gds", args.picture, height=700)
    else:
        build()


if __name__ == "__main__":
    main()
