# Pin table of the macro from its LEF

import argparse
import pathlib
import re
import sys


def read_pins(text):
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not size:
        raise ValueError("the LEF has no SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    pins = []
    for match in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = match.group(1), match.group(2)
        direction = re.search(r"DIRECTION\s+(\w+)", body).group(1)
        layer = None
        edges = []
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                x0, y0, x1, y1 = map(float, words[1:5])
                for side, touches, centre in (("left", x0 <= 0.0, (y0 + y1) / 2), ("bottom", y0 <= 0.0, (x0 + x1) / 2),
                                              ("right", x1 >= width, (y0 + y1) / 2),
                                              ("top", y1 >= height, (x0 + x1) / 2)):
                    if touches:
                        edges.append((side, layer, centre, x0, y0, x1, y1))
        if not edges:
            raise ValueError(f"pin {name} reaches no edge of the macro")
        pins.append((name, direction, edges[0]))
    if not pins:
        raise ValueError("the LEF has no PIN")
    return width, height, pins


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("lef", type=pathlib.Path)
    args = parser.parse_args()
    try:
        width, height, pins = read_pins(args.lef.read_text())
    except (OSError, ValueError, AttributeError) as error:
        print(f"pin_table.py: error: {error}", file=sys.stderr)
        return 1

    # print the table in Markdown
    print(f"Macro {width:.3f} by {height:.3f} um, origin at the lower left corner.\n")
    print("| Pin | Direction | Side | Layer | Position along the side (um) | Pin shape (um) |")
    print("|---|---|---|---|---|---|")
    for name, direction, (side, layer, centre, x0, y0, x1, y1) in pins:
        print(f"| {name} | {direction.lower()} | {side} | {layer} | {centre:.3f} | "
              f"{x1 - x0:.2f} by {y1 - y0:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
