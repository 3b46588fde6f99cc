# LEF abstract of a drawn cell

import argparse
import pathlib
import sys

import gdstk

METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}
DRAWING = 20
TEXT_TYPES = (5, 16)    # label and pin purposes
KINDS = {
    "power": ("INOUT", "POWER"),
    "ground": ("INOUT", "GROUND"),
    "input": ("INPUT", "SIGNAL"),
    "output": ("OUTPUT", "ANALOG"),
    "inout": ("INOUT", "ANALOG"),
}
TOLERANCE = 1e-4


class LefError(Exception):
    pass


def default_kind(name):
    if name.startswith("VDD"):
        return "power"
    if name.startswith("VSS"):
        return "ground"
    return "inout"


def parse_ports(text):
    ports = {}
    for item in text.split(","):
        name, _, kind = item.strip().partition(":")
        if not name:
            raise LefError(f"empty port name in --ports {text!r}")
        kind = kind or default_kind(name)
        if kind not in KINDS:
            raise LefError(f"port {name}: kind {kind!r} is none of {', '.join(KINDS)}")
        ports[name] = kind
    return ports


def rectangles(polygon):
    # cut a rectilinear polygon on the grid of its own vertices, then join the pieces
    xs = sorted({round(x, 4) for x, _ in polygon.points})
    ys = sorted({round(y, 4) for _, y in polygon.points})
    columns = gdstk.slice(polygon, xs[1:-1], "x") if len(xs) > 2 else [[polygon]]
    pieces = []
    for column in columns:
        cells = gdstk.slice(column, ys[1:-1], "y") if len(ys) > 2 else [column]
        for piece in (piece for row in cells for piece in row):
            (x0, y0), (x1, y1) = piece.bounding_box()
            if abs(piece.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
                raise LefError(f"a metal shape at ({x0:.3f}, {y0:.3f}) is not rectilinear")
            pieces.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))

    return join(join(pieces, along=0), along=1)


# join boxes that abut along one axis (0 for x, 1 for y) and share their extent on the other
def join(boxes, along):
    other = 1 - along
    joined = []
    for box in sorted(boxes, key=lambda box: (box[other], box[other + 2], box[along])):
        last = joined[-1] if joined else None
        if (last and (last[other], last[other + 2]) == (box[other], box[other + 2])
                and abs(last[along + 2] - box[along]) < TOLERANCE):
            last[along + 2] = box[along + 2]
        else:
            joined.append(list(box))
    return joined


def touches(pieces, box):
    (left, bottom), (right, top) = box
    for piece in pieces:
        (x0, y0), (x1, y1) = piece.bounding_box()
        if min(abs(x0 - left), abs(y0 - bottom), abs(x1 - right), abs(y1 - top)) < TOLERANCE:
            return True
    return False


def islands(polygons):
    # Group the exact union by a union grown 1 nm, because gdstk's union can leave shapes that only
    # abut as separate polygons although they are one conductor.
    grown = gdstk.offset(polygons, 0.001, join="miter", use_union=True, precision=1e-4)
    groups = [[] for _ in grown]
    for piece in gdstk.boolean(polygons, [], "or", precision=1e-4):
        for group, region in zip(groups, grown):
            if gdstk.inside(piece.points[:1], region)[0]:
                group.append(piece)
                break
        else:
            raise LefError(f"a metal shape at {tuple(piece.points[0])} belongs to no region")
    return list(zip(grown, groups))


def read_cell(gds, name):
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise LefError(f"{gds} has no cell {name} (it has {', '.join(sorted(cells)) or 'none'})")
    cell = cells[name]
    box = cell.bounding_box()
    if box is None:
        raise LefError(f"cell {name} is empty")
    # flatten the metal, layer by layer
    metal = {}
    for polygon in cell.get_polygons(include_paths=True):
        for layer, number in METALS.items():
            if (polygon.layer, polygon.datatype) == (number, DRAWING):
                metal.setdefault(layer, []).append(polygon)
    if not metal:
        raise LefError(f"cell {name} has no metal on {', '.join(METALS)}")
    merged = {layer: islands(polygons) for layer, polygons in metal.items()}
    labels = [label for label in cell.get_labels(depth=0) if label.texttype in TEXT_TYPES
              and label.layer in METALS.values()]
    return box, merged, labels


def find_pins(name, ports, box, merged, labels):
    layer_names = {number: layer for layer, number in METALS.items()}
    if ports is None:
        ports = {label.text: default_kind(label.text) for label in labels}
    pins = {}
    owner = {}
    for port in ports:
        found = [label for label in labels if label.text == port]
        if not found:
            raise LefError(f"port {port} has no label on metal in cell {name}")
        shapes = []
        for label in found:
            layer = layer_names[label.layer]
            under = [index for index, (region, _) in enumerate(merged.get(layer, []))
                     if gdstk.inside([label.origin], region)[0]]
            if not under:
                raise LefError(f"label {port} at {tuple(round(v, 3) for v in label.origin)} is on no {layer}")
            for index in under:
                if owner.setdefault((layer, index), port) != port:
                    raise LefError(f"ports {owner[(layer, index)]} and {port} share one {layer} shape")
                shapes.append((layer, index))
        # keep the labelled shapes on the boundary
        on_edge = [shape for shape in shapes if touches(merged[shape[0]][shape[1]][1], box)]
        if not on_edge:
            raise LefError(f"port {port} of cell {name} does not reach the cell's boundary")
        for layer, index in shapes:
            if (layer, index) not in on_edge:
                print(f"  {port}: a labelled {layer} shape off the boundary goes into OBS")
                del owner[(layer, index)]
        pins[port] = on_edge
    return ports, pins, set(owner)


def write_lef(path, name, box, ports, pins, taken, merged):
    (left, bottom), (right, top) = box
    lines = [
        f"# LEF abstract of {name}, written by layout/lef.py from its drawn GDS; rebuild it, do not edit it",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {name} ;",
        f"  ORIGIN {0.0 - left:.3f} {0.0 - bottom:.3f} ;",
        f"  SIZE {right - left:.3f} BY {top - bottom:.3f} ;",
        "  SYMMETRY X Y ;",
    ]

    # write the pins
    for port, kind in ports.items():
        direction, use = KINDS[kind]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer in METALS:
            rects = [rect for shape_layer, index in pins[port] if shape_layer == layer
                     for piece in merged[layer][index][1] for rect in rectangles(piece)]
            if rects:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in rects]
        lines += ["    END", f"  END {port}"]

    # cover the rest of the metal with OBS
    lines.append("  OBS")
    for layer in METALS:
        rects = [rect for index, (_, pieces) in enumerate(merged.get(layer, [])) if (layer, index) not in taken
                 for piece in pieces for rect in rectangles(piece)]
        if rects:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in rects]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a drawn cell from its GDS.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("cell")
    parser.add_argument("lef", type=pathlib.Path)
    parser.add_argument("--ports", help="NAME[:KIND],... with KIND one of " + ", ".join(KINDS)
                        + "; by default every label on metal, VDD* power, VSS* ground, others inout")
    args = parser.parse_args(argv)

    try:
        ports = parse_ports(args.ports) if args.ports else None
        if not args.gds.is_file():
            raise LefError(f"no GDS at {args.gds}")
        box, merged, labels = read_cell(args.gds, args.cell)
        (left, bottom), (right, top) = box
        print(f"read {args.cell}: {right - left:.3f} x {top - bottom:.3f} um, metal on {', '.join(merged)}")
        ports, pins, taken = find_pins(args.cell, ports, box, merged, labels)
        if not ports:
            raise LefError(f"cell {args.cell} has no port label on metal")
        write_lef(args.lef, args.cell, box, ports, pins, taken, merged)
    except LefError as error:
        # remove an older abstract, so that no stale view survives a refused cell
        args.lef.unlink(missing_ok=True)
        print(f"lef.py: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.lef}: {len(ports)} pins ({', '.join(ports)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
