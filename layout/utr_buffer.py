# utr_buffer layout

import pathlib

from draw import CONTACT_END, Layout, snap

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "utr_buffer.gds"

# bias units, W=2 L=4
UNIT = (2.0, 4.0)
NDUMMY = (*UNIT, ("VSS", "VSS", "VSS"))
OUT_SINK = (*UNIT, ("OUT", "nb", "VSS"))
S1_SINK = (*UNIT, ("s1", "nb", "VSS"))
S2_SINK = (*UNIT, ("s2", "nb", "VSS"))

# pair, mirror and output units, W=4 L=2, right half mirrored
PAIR = (4.0, 2.0)
LVT_DUMMY = (*PAIR, ("VSS", "VSS", "VSS"))
P_DUMMY = (*PAIR, ("VDD", "VDD", "VDD"))

# cascode units, W=6 L=0.55, four a side; 0.55 um keeps the gate drop clear of both diffusion drops
CASC = (6.0, 0.55)
CASC1 = (*CASC, ("d1", "vcn", "s1"))
CASC1_FLIPPED = (*CASC, ("s1", "vcn", "d1"))
CASC2 = (*CASC, ("g2", "vcn", "s2"))
CASC2_FLIPPED = (*CASC, ("s2", "vcn", "g2"))

# rows from the bottom as (devices, device type), each (width, length, (left, gate, right))
ROWS = [
    # output sinks
    ([NDUMMY] + [OUT_SINK] * 9 + [NDUMMY], "n"),
    # common-gate sinks, interleaved
    ([NDUMMY, S1_SINK, S2_SINK, S2_SINK, S1_SINK, S1_SINK, S2_SINK, S2_SINK, S1_SINK, NDUMMY], "n"),
    # last sinks, tail, replica tail and bias diode
    ([NDUMMY, S1_SINK, (*UNIT, ("tail", "nb", "VSS")), (*UNIT, ("rt", "nb", "VSS")), (*UNIT, ("nb", "nb", "VSS")),
      (*UNIT, ("VSS", "nb", "rt")), (*UNIT, ("VSS", "nb", "tail")), S2_SINK, NDUMMY], "n"),
    # replica pair outside, input pair common centroid
    ([(*PAIR, ("VDD", "INP", "rt")), LVT_DUMMY,
      (*PAIR, ("s1", "INN", "tail")), (*PAIR, ("s2", "INP", "tail")),
      (*PAIR, ("tail", "INP", "s2")), (*PAIR, ("tail", "INN", "s1")),
      LVT_DUMMY, (*PAIR, ("rt", "INP", "VDD"))], "nlvt"),
    # cascodes interdigitated ABBABAAB, and the cascode gate diode
    ([CASC1, CASC2_FLIPPED, CASC2, CASC1_FLIPPED, CASC2, CASC1_FLIPPED, CASC1, CASC2_FLIPPED,
      (2.0, 4.0, ("vcn", "vcn", "rt"))], "nlvt"),
    # mirror load interdigitated, output stage
    ([P_DUMMY, (*PAIR, ("d1", "d1", "VDD")), (*PAIR, ("g2", "d1", "VDD")),
      (*PAIR, ("VDD", "d1", "g2")), (*PAIR, ("VDD", "d1", "d1")), P_DUMMY,
      (*PAIR, ("OUT", "g2", "VDD")), (*PAIR, ("VDD", "g2", "OUT")), (*PAIR, ("OUT", "g2", "VDD")), P_DUMMY], "plvt"),
    # bias copy and cascode-gate copy from PB
    ([(2.4, 1.0, ("nb", "PC", "ab")), (2.4, 8.0, ("ab", "PB", "VDD")),
      (2.4, 8.0, ("VDD", "PB", "vcn"))], "plvt"),
]

LEFT_NETS = ["VSS", "VDD", "INP", "INN", "PB", "PC", "nb", "rt", "tail", "ab"]
RIGHT_NETS = ["OUT", "s1", "s2", "d1", "g2", "vcn"]
PORTS = ["VDD", "VSS", "PB", "PC", "INP", "INN", "OUT"]

GAP = 0.5               # between devices of one row
ROW_GAP = 0.6           # from a row's diffusion to the tap line above it
WELL_GAP = 1.2          # the same where the n-well starts
CAP_SIDE = 39.0
CAP_MARGIN = 0.3        # met3 bottom plate around capm


def row_width(devices):
    return sum(2 * CONTACT_END + length for _, length, _ in devices) + GAP * (len(devices) - 1)


def main():
    lay = Layout("utr_buffer")
    for net in LEFT_NETS:
        lay.side[net] = "left"
    for net in RIGHT_NETS:
        lay.side[net] = "right"

    half = max(row_width(devices) for devices, _ in ROWS) / 2 + 0.5
    x0, x1 = snap(-half), snap(half)

    # rows, each above its own channel with the tap line lowest
    # Every terminal drops into the channel below its own row, so drops from two rows never meet.
    base = 0.0
    channels = []
    well_bottom = well_top = None
    for index, (devices, kind) in enumerate(ROWS):
        tap = "VDD" if kind == "plvt" else "VSS"
        nets = [tap]
        for _, _, terminals in devices:
            nets += [net for net in terminals if net not in nets]
        channel = lay.channel(base, nets)
        channels.append(channel)
        y = max(channel.values()) + 0.9
        x = snap(-row_width(devices) / 2)
        start = x
        for width, length, terminals in devices:
            x = lay.transistor(x, y, width, length, terminals, ("down",) * 3, {"down": channel},
                               head="bottom") + GAP
        end = x - GAP
        top = y + max(width for width, _, _ in devices)

        lay.tap_strip(x0, base - 0.145, x1, base + 0.145, "nsdm" if tap == "VDD" else "psdm", tap)
        lay.box("psdm" if kind == "plvt" else "nsdm", start - 0.2, y - 0.2, end + 0.2, top + 0.2)
        if kind != "n":
            lay.box("lvtn", start - 0.2, y - 0.2, end + 0.2, top + 0.2)
        if kind == "plvt":
            well_bottom = base - 0.45 if well_bottom is None else well_bottom
            well_top = top + 0.4

        following = ROWS[index + 1][1] if index + 1 < len(ROWS) else kind
        base = top + (WELL_GAP if following == "plvt" and kind != "plvt" else ROW_GAP)
    lay.box("nwell", x0 - 0.4, well_bottom, x1 + 0.4, well_top)

    # capacitor tabs beyond the right spines
    # The bottom plate joins OUT on the lowest line and the top plate joins s2 on the highest.
    tab_x = x1 + 1.0 + 0.4 * len(RIGHT_NETS) + 1.0
    out_y = channels[0]["OUT"]
    s2_y = [channel["s2"] for channel in channels if "s2" in channel][-1]
    for net, y in (("OUT", out_y), ("s2", s2_y)):
        lay.point(net, y, tab_x)
        lay.via(tab_x, y)
        lay.box("met1", tab_x - 0.17, y - 0.17, tab_x + 0.17, y + 0.17)
        lay.box("met2", tab_x - 0.3, y - 0.3, tab_x + 0.3, y + 0.3)
        lay.box("via2", tab_x - 0.1, y - 0.1, tab_x + 0.1, y + 0.1)
        lay.box("met3", tab_x - 0.3, y - 0.3, tab_x + 0.3, y + 0.3)

    # MIM: met3 bottom plate on OUT, capm top plate to met4 through via3
    # The s2 island keeps 2 um from capm, beyond Magic's 1.34 um to unrelated met3.
    plate_x = tab_x + 2.0
    plate_y = out_y - 0.3
    cap_x0, cap_y0 = plate_x + CAP_MARGIN, plate_y + CAP_MARGIN
    cap_x1, cap_y1 = cap_x0 + CAP_SIDE, cap_y0 + CAP_SIDE
    lay.box("met3", plate_x, plate_y, cap_x1 + CAP_MARGIN, cap_y1 + CAP_MARGIN)
    lay.box("met3", tab_x, out_y - 0.3, plate_x, out_y + 0.3)
    lay.box("capm", cap_x0, cap_y0, cap_x1, cap_y1)
    assert cap_y0 + 1.0 < s2_y < cap_y1 - 1.0, "the top plate line must cross capm"
    lay.box("via3", tab_x - 0.1, s2_y - 0.1, tab_x + 0.1, s2_y + 0.1)
    lay.box("met4", tab_x - 0.3, s2_y - 0.5, cap_x1 - 0.5, s2_y + 0.5)
    for index in range(int(CAP_SIDE) - 1):
        x = cap_x0 + 0.6 + index * 1.0
        lay.box("via3", x, s2_y - 0.1, x + 0.2, s2_y + 0.1)

    # lines, spines and port labels
    lay.finish(x0 - 1.0, x1 + 1.0)
    for port in PORTS:
        y = min(y for net, y in lay.lines if net == port)
        lay.label(port, min(lay.lines[(port, y)]), y)

    width, height = lay.write(GDS)
    print(f"wrote {GDS.relative_to(ROOT)}: {width:.2f} x {height:.2f} um, "
          f"{sum(len(devices) for devices, _ in ROWS)} transistors in {len(ROWS)} rows")


if __name__ == "__main__":
    main()
