# utr_refcore layout

import argparse
import importlib.util
import pathlib

from draw import CONTACT_END, GATE_GAP, TRACK, Layout, picture, snap

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "utr_refcore.gds"

# M1 grid of utr_core
M1_STRINGS = 4
M1_SERIES = 4
M1_W, M1_L = 0.42, 0.5


# hand-drawn matched devices of utr_ptat and utr_core
MIRROR_W, MIRROR_L = 12.0, 8.0
MN_W, MN_L = 15.0, 3.8
BIAS_X = -24.0          # XPB of utr_ptat, left of the PMOS cascodes

ROW_SPACE = 1.0         # between the diffusions of array rows
PIECE_GAP = 1.0         # between pieces that share an array row
DUMMY_GAP = 0.3         # from an end dummy's own diffusion to its piece


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_netlists", ROOT / "ip" / "gen_netlists.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# MR, base and segment pieces as the generator cuts them, pieces paired for mirrored rows
def chain_pieces(gen, name, low, high, count, width, length):
    sizes = gen.piece_sizes(count)
    nets = [low] + [f"{name}_{index}" for index in range(1, len(sizes))] + [high]
    return [dict(units=size, low=nets[index], high=nets[index + 1], flip=index % 2 == 1,
                 width=width, length=length)
            for index, size in enumerate(sizes)]


def array_groups(gen):
    chains = [("mr", "VSS", "VS", gen.MR_UNITS, gen.UNIT_W),
              ("base", f"s{gen.BITS}", "NT", gen.BASE_UNITS, gen.UNIT_W)]
    for bit in range(gen.BITS):
        chains.append((f"g{bit}", gen.segment_nodes(bit)[0], f"m{bit}", gen.SEGMENT_SCALE * 2 ** bit, gen.SEGMENT_W))
    groups = []
    for name, low, high, count, width in chains:
        pieces = chain_pieces(gen, name, low, high, count, width, gen.UNIT_L)
        if len(pieces) == 1:
            groups.append(dict(centre=pieces, pairs=[]))
        else:
            groups.append(dict(centre=[], pairs=[tuple(pieces[index:index + 2]) for index in range(0, len(pieces), 2)]))
    return groups


def piece_width(units, length):
    return 6 * CONTACT_END + 2 * length + 2 * DUMMY_GAP + units * length + (units - 1) * GATE_GAP


def span(piece):
    return piece_width(piece["units"], piece["length"])


def array_rows(gen):
    # Every pair sits point-symmetric about the array centre, one piece above and one below, so
    # each chain has its centroid there. An odd chain sits whole in the middle of a centre row.
    capacity = piece_width(gen.ROW_UNITS, gen.UNIT_L)
    groups = array_groups(gen)
    centre = [piece for group in groups for piece in group["centre"]]
    assert len({piece["width"] for piece in centre}) <= 1, "centre pieces of one width only"

    # interleave the groups so that each spreads over the distances from the centre
    groups.sort(key=lambda group: len(group["pairs"]), reverse=True)
    order = []
    for index in range(max(len(group["pairs"]) for group in groups)):
        order += [group["pairs"][index] for group in groups if index < len(group["pairs"])]

    # fill the centre row, then rows of one device width each
    middle = None
    if centre:
        used = sum(span(piece) for piece in centre) + PIECE_GAP * (len(centre) - 1)
        middle = dict(width=centre[0]["width"], centre=centre, pairs=[], used=used / 2)
    upper = []
    for pair in order:
        size = span(pair[0])
        if middle and pair[0]["width"] == middle["width"] and middle["used"] + PIECE_GAP + size <= capacity / 2:
            middle["pairs"].append(pair)
            middle["used"] += PIECE_GAP + size
            continue
        for row in upper:
            if row["width"] == pair[0]["width"] and row["used"] + PIECE_GAP + size <= capacity:
                row["pairs"].append(pair)
                row["used"] += PIECE_GAP + size
                break
        else:
            upper.append(dict(width=pair[0]["width"], pairs=[pair], used=size))

    # spread each device width evenly from the centre outwards
    counts = {}
    for row in upper:
        row["rank"] = counts.get(row["width"], 0)
        counts[row["width"]] = row["rank"] + 1
    upper.sort(key=lambda row: (row["rank"] + 0.5) / counts[row["width"]])

    above, below = [], []
    for row in upper:
        x = -row["used"] / 2
        top, bottom = [], []
        for first, second in row["pairs"]:
            top.append((snap(x), first))
            bottom.append((snap(-x - span(second)), second))
            x += span(first) + PIECE_GAP
        above.append((row["width"], top))
        below.append((row["width"], bottom))
    rows = below[::-1]
    if middle:
        x = -sum(span(piece) for piece in centre) / 2 - PIECE_GAP * (len(centre) - 1) / 2
        placed = []
        for piece in centre:
            placed.append((snap(x), piece))
            x += span(piece) + PIECE_GAP
        for first, second in middle["pairs"]:
            placed.append((snap(x), first))
            placed.append((snap(-x - span(second)), second))
            x += span(first) + PIECE_GAP
        rows.append((middle["width"], placed))
    return rows + above


def piece_ends(x, piece):
    dummy_w = 2 * CONTACT_END + piece["length"]
    ends = [x + dummy_w + DUMMY_GAP + 0.145, x + span(piece) - dummy_w - DUMMY_GAP - 0.145]
    nets = [piece["high"], piece["low"]] if piece["flip"] else [piece["low"], piece["high"]]
    return list(zip(ends, nets))


def draw_piece(lay, x, y, piece, lanes):
    units = piece["units"]
    width = span(piece)
    unit_w, unit_l = piece["width"], piece["length"]
    dummy_w = 2 * CONTACT_END + unit_l
    start, end = x + dummy_w + DUMMY_GAP, x + width - dummy_w - DUMMY_GAP

    # devices on their own diffusion, contacted at the two end nodes only
    lay.box("diff", start, y, end, y + unit_w)
    gates = [start + CONTACT_END + index * (unit_l + GATE_GAP) for index in range(units)]
    for gate in gates:
        lay.box("poly", gate, y - 0.13, gate + unit_l, y + unit_w + 0.63)
    lay.box("poly", gates[0], y + unit_w + 0.30, gates[-1] + unit_l, y + unit_w + 0.63)
    heads = [gate + unit_l / 2 for gate in gates[::2]]
    for centre in heads:
        lay.box("licon", centre - 0.085, y + unit_w + 0.38, centre + 0.085, y + unit_w + 0.55)
        lay.mcon(centre, y + unit_w + 0.465)
        lay.point("VCORE", y + unit_w + 0.465, centre)
    lay.box("npc", gates[0] - 0.1, y + unit_w + 0.28, gates[-1] + unit_l + 0.1, y + unit_w + 0.65)
    lay.box("li", heads[0] - 0.085, y + unit_w + 0.30, heads[-1] + 0.085, y + unit_w + 0.63)
    for left in (start + 0.06, end - 0.23):
        lay.licons(left, y, y + unit_w)
        lay.box("li", left, y, left + 0.17, y + unit_w)

    # End dummies sit on diffusion of their own with every terminal on VSS, so no chain node
    # gains their junction and LVS drops them.
    for left in (x, end + DUMMY_GAP):
        lay.box("diff", left, y, left + dummy_w, y + unit_w)
        gate = left + CONTACT_END
        lay.box("poly", gate, y - 0.13, gate + unit_l, y + unit_w + 0.63)
        centre = gate + unit_l / 2
        lay.box("licon", centre - 0.085, y + unit_w + 0.38, centre + 0.085, y + unit_w + 0.55)
        lay.box("npc", centre - 0.185, y + unit_w + 0.28, centre + 0.185, y + unit_w + 0.65)
        for strip in (left + 0.06, left + CONTACT_END + unit_l + 0.06):
            lay.licons(strip, y, y + unit_w)
        lay.box("li", left + 0.06, y, left + dummy_w - 0.06, y + unit_w + 0.63)
        if "VSS" not in lanes:
            lanes.append("VSS")
        lane = y + 0.3 + TRACK * lanes.index("VSS")
        lay.mcon(left + 0.145, lane)
        lay.point("VSS", lane, left + 0.145)

    for end_x, net in piece_ends(x, piece):
        lane = y + 0.3 + TRACK * len(lanes)
        assert lane < y + unit_w - 0.3, "too many pieces in one row for their end lanes"
        lanes.append(net)
        lay.mcon(end_x, lane)
        lay.point(net, lane, end_x)


def build(gen):
    lay = Layout("utr_refcore")
    rows = array_rows(gen)
    half = piece_width(gen.ROW_UNITS, gen.UNIT_L) / 2
    tap_left = snap(-half - 0.45 - 0.29)
    tap_right = snap(half + 0.45)
    lay.taps = [tap_left + 0.145, tap_right + 0.145]

    # spine sides
    for net in ("VDD", "VSS", "VS", "d4", "bd"):
        lay.side[net] = "left"
    for net in ("VCORE", "NT", "PB", "PC", "n3"):
        lay.side[net] = "right"
    for _, placed in rows:
        for x, piece in placed:
            for end_x, net in piece_ends(x, piece):
                lay.side.setdefault(net, "left" if end_x < 0 else "right")

    # inverters: p row on the VDD rail, n row above
    column = 3.2
    columns = [snap(-column * gen.BITS / 2 + column * bit) for bit in range(gen.BITS)]
    inverter_x = [x + 2.2 for x in columns]
    vdd_rail = 0.4
    p_row = vdd_rail + 0.9
    mid = lay.channel(p_row + gen.INVERTER_P_W + 0.8, ["TRIM", "TRIMB"])
    n_row = mid["TRIMB"] + 0.8
    low = lay.channel(n_row + gen.INVERTER_N_W + 0.5, ["VSS", "TRIM", "TRIMB"])
    switch_row = low["TRIMB"] + 0.8
    nets = []
    for bit in range(gen.BITS):
        nets += [f"s{bit}", f"m{bit}"]
    # The lowest segment starts on VSS. Its bypass switch keeps the name of its bit, whose line the tap columns join to VSS.
    lay.vss_alias = f"s{gen.BITS - 1}"
    stack = lay.channel(switch_row + gen.SWITCH_W + 0.5, nets + [f"s{gen.BITS}"])
    switch_l = 2 * CONTACT_END + gen.SWITCH_L
    for bit in range(gen.BITS):
        trim, trimb = f"TRIM{bit}", f"TRIMB{bit}"
        high = gen.segment_nodes(bit)[1]
        channels = {"up": {trim: mid["TRIM"], trimb: mid["TRIMB"]}, "down": {"VDD": vdd_rail}}
        lay.transistor(inverter_x[bit], p_row, gen.INVERTER_P_W, gen.INVERTER_L,
                       ("VDD", trim, trimb), ("down", "up", "up"), channels, jog=0.25)
        channels = {"up": {"VSS": low["VSS"]}, "down": {trim: mid["TRIM"], trimb: mid["TRIMB"]}}
        lay.transistor(inverter_x[bit], n_row, gen.INVERTER_N_W, gen.INVERTER_L,
                       ("VSS", trim, trimb), ("up", "down", "down"), channels, head="bottom", jog=0.25)
        lay.label(trim, inverter_x[bit] + CONTACT_END + gen.INVERTER_L / 2, mid["TRIM"])

        # switch gates straight down to the inverter lines
        bypass_gate = columns[bit] + CONTACT_END + gen.SWITCH_L / 2
        series_gate = bypass_gate + switch_l + 0.5
        for net, x, key in ((trimb, bypass_gate, "TRIMB"), (trim, series_gate, "TRIM")):
            lay.drop(x, mid[key], net, low[key], pad=False)
            lay.via(x, mid[key])
            lay.point(net, mid[key], x)
        channels = {"up": {f"s{bit}": stack[f"s{bit}"], f"m{bit}": stack[f"m{bit}"], high: stack[high]},
                    "down": {trim: low["TRIM"], trimb: low["TRIMB"]}}
        lay.row(switch_row, [
            (columns[bit], gen.SWITCH_W, gen.SWITCH_L, (f"s{bit}", trimb, high), ("up", "down", "up")),
            (columns[bit] + switch_l + 0.5, gen.SWITCH_W, gen.SWITCH_L, (high, trim, f"m{bit}"), ("up", "down", "up")),
        ], channels, head="bottom")
    strip_end = columns[-1] + 2 * switch_l + 0.5
    lay.tap_strip(columns[0], low["VSS"] - 0.145, strip_end, low["VSS"] + 0.145, "psdm", "VSS")
    ntap_x0, ntap_x1 = inverter_x[0] - 0.3, inverter_x[-1] + 1.0
    lay.tap_strip(ntap_x0, vdd_rail - 0.145, ntap_x1, vdd_rail + 0.145, "nsdm", "VDD")
    lay.box("nwell", ntap_x0 - 0.4, vdd_rail - 0.6, ntap_x1 + 0.4, p_row + gen.INVERTER_P_W + 0.4)
    inverter_end = inverter_x[-1] + switch_l
    lay.box("psdm", inverter_x[0] - 0.2, p_row - 0.2, inverter_end + 0.2, p_row + gen.INVERTER_P_W + 0.2)
    lay.box("nsdm", inverter_x[0] - 0.2, n_row - 0.2, inverter_end + 0.2, n_row + gen.INVERTER_N_W + 0.2)
    lay.box("nsdm", columns[0] - 0.2, switch_row - 0.2, strip_end + 0.2, switch_row + gen.SWITCH_W + 0.2)

    # MR, base and segment array, rows mirrored about the centre
    first_row = max(stack.values()) + 0.6
    y = first_row
    for device_w, placed in rows:
        lanes = []
        for x, piece in placed:
            draw_piece(lay, x, y, piece, lanes)
        y += device_w + ROW_SPACE
    array_top = y - ROW_SPACE
    lay.box("lvtn", -half - 0.18, first_row - 0.18, half + 0.18, array_top + 0.18)

    # M1 grid, strings side by side on shared gates
    m1_l, m1_w, m1_space = M1_L, M1_W, 0.3
    m1_width = 2 * CONTACT_END + M1_SERIES * m1_l + (M1_SERIES - 1) * GATE_GAP
    m1_x = snap(-m1_width / 2)
    m1_y = array_top + 1.5
    for string in range(M1_STRINGS):
        y = m1_y + string * (m1_w + m1_space)
        lay.box("diff", m1_x, y, m1_x + m1_width, y + m1_w)
        lay.licons(m1_x + 0.06, y, y + m1_w)
        lay.licons(m1_x + m1_width - 0.23, y, y + m1_w)
    m1_top = m1_y + M1_STRINGS * (m1_w + m1_space) - m1_space
    bar = m1_top + 0.3
    gates = [m1_x + CONTACT_END + index * (m1_l + GATE_GAP) for index in range(M1_SERIES)]
    for gate in gates:
        lay.box("poly", gate, m1_y - 0.13, gate + m1_l, bar + 0.33)
    lay.box("poly", gates[0], bar, gates[-1] + m1_l, bar + 0.33)
    heads = [gate + m1_l / 2 for gate in gates]
    for centre in heads:
        lay.box("licon", centre - 0.085, bar + 0.08, centre + 0.085, bar + 0.25)
        lay.box("npc", centre - 0.185, bar - 0.02, centre + 0.185, bar + 0.35)
        lay.box("li", centre - 0.165, bar, centre + 0.165, bar + 0.33)
        lay.mcon(centre, bar + 0.165)
        lay.point("VCORE", bar + 0.165, centre)
    lay.box("li", m1_x + 0.06, m1_y, m1_x + 0.23, bar + 0.33)
    lay.box("li", m1_x + 0.06, bar, heads[0] + 0.165, bar + 0.33)
    lay.mcon(m1_x + 0.145, bar + 0.165)
    lay.point("VCORE", bar + 0.165, m1_x + 0.145)
    lay.box("li", m1_x + m1_width - 0.23, m1_y, m1_x + m1_width - 0.06, m1_top)
    nt_line = bar + 0.165 + TRACK
    lay.drop(m1_x + m1_width - 0.145, m1_top - 0.2, "NT", nt_line)

    # MN3 and MN4, 3 by 3 common centroid in a ring of dummies, a p-tap under every VSS line
    mn_pitch = MN_W + 1.0
    mn_x = snap(-(5 * mn_pitch - 1.0) / 2 + 0.25)
    mn_left, mn_right = mn_x - 0.5, mn_x + 5 * mn_pitch - 1.0
    below = lay.channel(nt_line + 0.6, ["VSS"])
    lay.tap_strip(mn_left, below["VSS"] - 0.145, mn_right, below["VSS"] + 0.145, "psdm", "VSS")
    for row in range(5):
        y = max(below.values()) + 0.6
        top = y + 2 * CONTACT_END + MN_L
        above = lay.channel(top + 0.6, ["VSS", "d4", "n3", "VS"] if row < 4 else ["VSS", "d4"])
        lay.tap_strip(mn_left, above["VSS"] - 0.145, mn_right, above["VSS"] + 0.145, "psdm", "VSS")
        for col in range(5):
            x = mn_x + col * mn_pitch
            if row in (1, 2, 3) and col in (1, 2, 3):
                nets = ("VSS", "n3", "n3") if row == col == 2 else ("VS", "n3", "d4")
            else:
                nets = ("VSS", "VSS", "VSS")
            lay.vertical(x, y, MN_W, MN_L, nets, ("down", "up", "up"), {"down": below, "up": above},
                         x + MN_W - 1.0, x + 1.0)
        lay.box("nsdm", mn_x - 0.2, y - 0.2, mn_right + 0.2, top + 0.2)
        below = above

    # MN4 cascode and cascode bias
    # Drops into a shared channel must miss the ones from the other side, hence the odd x.
    n1 = max(below.values()) + 0.8
    p23 = lay.channel(n1 + 12.0 + 0.8, ["PB", "VCORE", "bd", "PC", "n3"])
    channels = {"up": p23, "down": below}
    lay.row(n1, [
        (-6.335, 12.0, 1.0, ("PB", "VCORE", "d4"), ("up", "up", "down")),
        (-3.5, 2.0, 4.0, ("bd", "bd", "VSS"), ("up", "up", "down")),
        (2.08, 2.0, 4.0, ("PC", "bd", "VSS"), ("up", "up", "down")),
    ], channels)
    lay.box("lvtn", -6.335 - 0.18, n1 - 0.18, -6.335 + 1.58 + 0.18, n1 + 12.18)
    lay.box("nsdm", -6.335 - 0.2, n1 - 0.2, 2.08 + 4.58 + 0.2, n1 + 12.2)

    # PMOS cascodes and cascode bias, an n-tap under the VDD line above them
    p2 = max(p23.values()) + 0.8
    p12 = lay.channel(p2 + 12.0 + 0.8, ["VDD", "a3", "a4", "a5", "PC", "PB"])
    channels = {"up": p12, "down": p23}
    lay.row(p2, [
        (BIAS_X, 2.0, 8.0, ("VDD", "PB", "bd"), ("up", "up", "down")),
        (-9.0, 12.0, 1.0, ("a3", "PC", "n3"), ("up", "up", "down")),
        (-3.9, 12.0, 1.0, ("a4", "PC", "PB"), ("up", "up", "down")),
        (1.0, 0.5, 4.0, ("VDD", "PC", "PC"), ("up", "up", "up")),
        (6.5, 12.0, 1.0, ("a5", "PC", "VCORE"), ("up", "up", "down")),
    ], channels)
    lay.box("psdm", BIAS_X - 0.2, p2 - 0.2, 6.5 + 1.58 + 0.2, p2 + 12.2)
    lay.box("lvtn", BIAS_X - 0.2, p2 - 0.2, 6.5 + 1.58 + 0.2, p2 + 12.2)

    # PMOS mirror, interdigitated between dummies
    mirror_pitch = MIRROR_W + 1.0
    mirror_x = snap(-(5 * mirror_pitch - 1.0) / 2 + 0.25)
    mirror_end = mirror_x + 5 * mirror_pitch - 1.0
    lay.tap_strip(min(BIAS_X, mirror_x - 0.5), p12["VDD"] - 0.145, mirror_end, p12["VDD"] + 0.145, "nsdm", "VDD")
    p1 = max(p12.values()) + 0.6
    p1_top = p1 + 2 * CONTACT_END + MIRROR_L
    p0 = lay.channel(p1_top + 0.6, ["PB", "VDD"])
    # drains step along their strips to miss the cascode drops below
    for index, (drain, drain_x) in enumerate((("VDD", -25.0), ("a3", -12.0), ("a4", -1.0), ("a5", 12.0),
                                               ("VDD", 26.0))):
        x = mirror_x + index * mirror_pitch
        gate = "VDD" if drain == "VDD" else "PB"
        lay.vertical(x, p1, MIRROR_W, MIRROR_L, (drain, gate, "VDD"), ("down", "up", "up"),
                     {"down": p12, "up": p0}, drain_x, x + MIRROR_W / 2)
    lay.box("psdm", mirror_x - 0.2, p1 - 0.2, mirror_end + 0.2, p1_top + 0.2)
    lay.box("lvtn", mirror_x - 0.2, p1 - 0.2, mirror_end + 0.2, p1_top + 0.2)
    lay.tap_strip(mirror_x - 0.5, p0["VDD"] - 0.145, mirror_end, p0["VDD"] + 0.145, "nsdm", "VDD")
    lay.box("nwell", min(BIAS_X, mirror_x - 0.5) - 0.4, p2 - 0.6, mirror_end + 0.4, p0["VDD"] + 0.6)

    # p-tap columns beside the array
    for left in (tap_left, tap_right):
        lay.tap_strip(left, low["VSS"] - 0.145, left + 0.29, m1_top, "psdm")
    lay.tap_span = (low["VSS"] - 0.2, m1_top)

    # ports
    lay.label("VDD", mirror_x + 0.5, p0["VDD"])
    lay.label("VSS", columns[0] + 0.3, low["VSS"])
    lay.label("PB", mirror_x + mirror_pitch - 0.335, p0["PB"])
    lay.label("PC", -9.0 + 0.79, p12["PC"])
    lay.label("VCORE", m1_x + 0.145, bar + 0.165)
    lay.label("NT", m1_x + m1_width - 0.145, nt_line)

    lay.box("nsdm", -half - 0.2, first_row - 0.5, half + 0.2, m1_top + 0.2)
    edge = max(half + 1.0, -mn_left + 0.6, -BIAS_X + 0.6, mirror_end + 0.6)
    spines = lay.finish(snap(-edge), snap(edge))
    width, height = lay.write(GDS)
    print(f"wrote {GDS.relative_to(ROOT)}: {width:.2f} x {height:.2f} um, "
          f"{len(rows)} array rows, {len(spines)} spines")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--picture", help="render the GDS to this PNG with klayout's Python")
    args = parser.parse_args()
    if args.picture:
        picture(GDS, args.picture)
    else:
        build(load_generator())


if __name__ == "__main__":
    main()
