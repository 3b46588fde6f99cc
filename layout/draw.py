# Shared drawing primitives of the UluTrimRef cells

import pathlib

LAYER_COLOURS = pathlib.Path("/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44), "npc": (95, 20),
}
LABEL = (68, 5)

CONTACT_END = 0.29      # diffusion past a gate, with one licon column
GATE_GAP = 0.21         # uncontacted gap between series gates
TRACK = 0.40            # met1 lines and met2 spines


def snap(value):
    return round(value / 0.005) * 0.005


class Layout:
    def __init__(self, name):
        import gdstk

        self.gdstk = gdstk
        self.cell = gdstk.Cell(name)
        self.lines = {}         # (net, y) -> x points on a met1 line
        self.side = {}          # net -> "left" or "right" spine
        self.taps = []          # x of the p-tap columns, which every VSS line between them contacts
        self.tap_span = (0, 0)
        self.vss_alias = None   # a stack line that the tap columns join to VSS

    def box(self, layer, x0, y0, x1, y1):
        layer, datatype = LAYERS[layer]
        self.cell.add(self.gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                           (snap(max(x0, x1)), snap(max(y0, y1))),
                                           layer=layer, datatype=datatype))

    # contacts and vias
    def licons(self, x, y0, y1):
        count = int((y1 - y0 - 0.16 + 0.17) / 0.34)
        start = snap((y0 + y1) / 2 - (count * 0.34 - 0.17) / 2)
        for index in range(count):
            y = start + index * 0.34
            self.box("licon", x, y, x + 0.17, y + 0.17)

    def mcon(self, x, y):
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def via(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def pad(self, x, y):
        self.mcon(x, y)
        self.box("met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
        self.via(x, y)
        self.box("met2", x - 0.13, y - 0.17, x + 0.13, y + 0.17)

    # connections
    def point(self, net, y, x):
        self.lines.setdefault((net, round(y, 3)), []).append(x)

    def drop(self, x, y, net, line_y, pad=True):
        if pad:
            self.pad(x, y)
        self.box("met2", x - 0.13, min(y, line_y) - 0.17, x + 0.13, max(y, line_y) + 0.17)
        self.via(x, line_y)
        self.point(net, line_y, x)

    def channel(self, base, nets):
        return {net: base + index * TRACK for index, net in enumerate(nets)}

    # one transistor with a contacted end each side and a gate head above or below
    def transistor(self, x, y, width, length, nets, drops, channels, head="top", jog=0.0):
        self.box("diff", x, y, x + 2 * CONTACT_END + length, y + width)
        strips = [x + 0.06, x + CONTACT_END + length + 0.06]
        for left in strips:
            self.licons(left, y, y + width)
            self.box("li", left, y, left + 0.17, y + width)
        gate = x + CONTACT_END
        centre = gate + length / 2
        half = max(length, 0.33) / 2
        if head == "top":
            bottom = y + width + 0.17
            self.box("poly", gate, y - 0.13, gate + length, bottom + 0.33)
        else:
            bottom = y - 0.5
            self.box("poly", gate, bottom, gate + length, y + width + 0.13)
        self.box("poly", centre - half, bottom, centre + half, bottom + 0.33)
        self.box("licon", centre - 0.085, bottom + 0.08, centre + 0.085, bottom + 0.25)
        self.box("npc", centre - 0.185, bottom - 0.02, centre + 0.185, bottom + 0.35)
        self.box("li", centre - 0.165, bottom, centre + 0.165, bottom + 0.33)
        terminals = [(strips[0] + 0.085, None), (centre, bottom + 0.165), (strips[1] + 0.085 + jog, None)]
        for (tx, ty), net, direction in zip(terminals, nets, drops):
            line_y = channels[direction][net]
            if ty is None:
                ty = y + width - 0.2 if direction == "up" else y + 0.2
                ty = y + width / 2 if width < 0.6 else ty
            if tx > strips[1] + 0.085:
                # short gates leave no room for three drops, so the drain pad steps aside on li
                self.box("li", strips[1], ty - 0.085, tx + 0.085, ty + 0.085)
            self.drop(tx, ty, net, line_y)
        return x + 2 * CONTACT_END + length

    # transistor with its channel along y and the gate head at its left
    def vertical(self, x, y, width, length, nets, drops, channels, bottom_x, top_x):
        top = y + 2 * CONTACT_END + length
        self.box("diff", x, y, x + width, top)
        count = int((width - 0.16 + 0.17) / 0.34)
        start = snap(x + width / 2 - (count * 0.34 - 0.17) / 2)
        for row in (y + 0.06, top - 0.23):
            for index in range(count):
                self.box("licon", start + index * 0.34, row, start + index * 0.34 + 0.17, row + 0.17)
            self.box("li", x, row, x + width, row + 0.17)
        gate = y + CONTACT_END
        centre = gate + length / 2
        self.box("poly", x - 0.13, gate, x + width + 0.13, gate + length)
        self.box("poly", x - 0.5, centre - 0.165, x - 0.13, centre + 0.165)
        self.box("licon", x - 0.42, centre - 0.085, x - 0.25, centre + 0.085)
        self.box("npc", x - 0.52, centre - 0.185, x - 0.15, centre + 0.185)
        self.box("li", x - 0.5, centre - 0.165, x - 0.17, centre + 0.165)
        terminals = [(bottom_x, y + 0.145), (x - 0.335, centre), (top_x, top - 0.145)]
        for (tx, ty), net, direction in zip(terminals, nets, drops):
            self.drop(tx, ty, net, channels[direction][net])
        return top

    def row(self, y, devices, channels, head="top"):
        for x, width, length, nets, drops in devices:
            end = self.transistor(x, y, width, length, nets, drops, channels, head)
        return end

    # p-tap or n-tap strip, horizontal or vertical, with its li
    def tap_strip(self, x0, y0, x1, y1, implant, net=None):
        self.box("tap", x0, y0, x1, y1)
        self.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if x1 - x0 > y1 - y0:
            count = int((x1 - x0 - 0.24 + 0.17) / 0.34)
            start = snap((x0 + x1) / 2 - (count * 0.34 - 0.17) / 2)
            for index in range(count):
                self.box("licon", start + index * 0.34, y0 + 0.06, start + index * 0.34 + 0.17, y0 + 0.23)
            self.box("li", x0, y0 + 0.06, x1, y0 + 0.23)
            for index in range(int((x1 - x0 - 0.3) / 1.0) + 1):
                self.mcon(x0 + 0.15 + index * 1.0, y0 + 0.145)
                self.point(net, y0 + 0.145, x0 + 0.15 + index * 1.0)
        else:
            self.licons(x0 + 0.06, y0 + 0.04, y1 - 0.04)
            self.box("li", x0 + 0.06, y0, x0 + 0.23, y1)

    def label(self, net, x, y):
        self.cell.add(self.gdstk.Label(net, (snap(x), snap(y)), layer=LABEL[0], texttype=LABEL[1]))

    # met1 lines to their spines, spines in met2
    def write(self, path):
        library = self.gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x1 - x0, y1 - y0

    def finish(self, left_edge, right_edge, outer_left=("VSS", "VDD")):
        spans = {}
        for (net, y), xs in self.lines.items():
            if net in self.side:
                low, high = spans.get(net, (y, y))
                spans[net] = (min(low, y), max(high, y))
        spine_x = {}
        for side, edge, step in (("left", left_edge, -TRACK), ("right", right_edge, TRACK)):
            nets = sorted((net for net in spans if self.side[net] == side and spans[net][0] < spans[net][1]),
                          key=lambda net: spans[net][0])
            fixed = [net for net in outer_left if net in nets] if side == "left" else []
            columns = []
            for net in nets:
                if net in fixed:
                    continue
                for column in columns:
                    if spans[column[-1]][1] + 0.6 < spans[net][0]:
                        column.append(net)
                        break
                else:
                    columns.append([net])
            columns += [[net] for net in fixed]
            for index, column in enumerate(columns):
                for net in column:
                    spine_x[net] = edge + step * index
        for (net, y), xs in self.lines.items():
            points = list(xs)
            if net in spine_x:
                points.append(spine_x[net])
                self.via(spine_x[net], y)
            if net in ("VSS", self.vss_alias) and self.tap_span[0] < y < self.tap_span[1]:
                for tap in self.taps:
                    points.append(tap)
                    self.mcon(tap, y)
            self.box("met1", min(points) - 0.17, y - 0.13, max(points) + 0.17, y + 0.13)
        for net, x in spine_x.items():
            low, high = spans[net]
            self.box("met2", x - 0.13, low - 0.17, x + 0.13, high + 0.17)
        return spine_x


# render a GDS to a PNG with KLayout's Python, sized to the cell
def picture(gds, path, height=1400):
    import klayout.lay

    view = klayout.lay.LayoutView()
    view.load_layout(str(gds))
    if LAYER_COLOURS.exists():
        view.load_layer_props(str(LAYER_COLOURS))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(str(path), round(height * 1.1 * box.width() / box.height()), height)
    print(f"wrote {path}")
