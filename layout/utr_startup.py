# utr_startup layout

import pathlib

from draw import CONTACT_END, Layout

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "utr_startup.gds"

# devices left to right as (width, length, (left, gate, right) nets)
NMOS = [
    (0.42, 1.0, ("VSS", "active", "active_b")),     # XIN2
    (0.42, 4.0, ("VSS", "sense", "active")),        # XIN1
    (2.0, 2.0, ("VSS", "sense", "VSS")),            # XCS
    (1.0, 1.0, ("sink", "active", "sense")),        # XSW
    (5.25, 4.0, ("VSS", "bias", "sink")),           # XSX
    (0.42, 4.5, ("VSS", "bias", "sense")),          # XSS
    (0.75, 4.0, ("VSS", "bias", "bias")),           # XRN
    (3.0, 4.0, ("VSS", "bias", "pull")),            # XSK
    (1.0, 1.0, ("pull", "active", "KICK")),         # XKW
]
CHAIN_LENGTH = 5
CHAIN = [
    (0.42, 20.0, ("VDD" if index == 0 else f"bias{index}", "VSS",
                  "bias" if index == CHAIN_LENGTH - 1 else f"bias{index + 1}"))
    for index in range(CHAIN_LENGTH)
]                                                   # XRP0 to XRP4
PMOS = CHAIN + [
    (0.42, 1.0, ("VDD", "active", "active_b")),     # XIP2
    (0.42, 1.0, ("VDD", "sense", "active")),        # XIP1
]
PMOS_LVT = [
    (12.0, 8.0, ("VDD", "KICK", "sense")),          # XCP
    (0.42, 16.0, ("VDD", "active_b", "VCORE")),     # XSC
]

# Channel tracks from the NMOS row up. The chain's own lines lie on top, so no NMOS drop ever
# reaches the height of a chain drop.
TRACKS = ["sink", "pull", "active_b", "active", "bias", "sense", "KICK", "VCORE", "VSS", "chain"]

# The NMOS row sits under the end of the chain, whose drops reach only the two top tracks, and it
# ends before the last chain drain, so no NMOS drop passes near a PMOS drop.
NMOS_X = 66.0
GAP = 1.0
LVT_GAP = 1.5


def place(devices, x, rail, rail_side, gap=GAP):
    other = "up" if rail_side == "down" else "down"
    placed = []
    for width, length, nets in devices:
        drops = tuple(rail_side if net == rail else other for net in nets)
        placed.append((x, width, length, nets, drops))
        x += 2 * CONTACT_END + length + gap
    return placed, x - gap


def drain_x(device):
    x, _, length, _, _ = device
    return x + 2 * CONTACT_END + length - 0.145


def main():
    lay = Layout("utr_startup")

    # place the rows and the channel between them
    n_width = max(width for width, _, _ in NMOS)
    p_width = max(width for width, _, _ in PMOS_LVT + PMOS)
    vss_y = 0.0
    n_row = 1.0
    mid = lay.channel(n_row + n_width + 0.5 + 0.6, TRACKS)
    p_row = max(mid.values()) + 1.0
    vdd_y = p_row + p_width + 0.9

    # inner nodes of the chain share one track, because each spans only the gap between two gates
    for index in range(1, CHAIN_LENGTH):
        mid[f"bias{index}"] = mid["chain"]

    # draw the NMOS row, sources down to the p-tap line
    nmos, n_end = place(NMOS, NMOS_X, "VSS", "down")
    lay.row(n_row, nmos, {"up": mid, "down": {"VSS": vss_y}}, head="top")
    lay.box("nsdm", NMOS_X - 0.2, n_row - 0.2, n_end + 0.2, n_row + n_width + 0.2)
    lay.tap_strip(NMOS_X - 2.0, vss_y - 0.145, n_end + 0.5, vss_y + 0.145, "psdm", "VSS")

    # tie the chain gates down to the p-tap line, left of the NMOS row
    lay.drop(NMOS_X - 1.85, vss_y, "VSS", mid["VSS"])

    # draw the PMOS row, lvt group last
    regular, regular_end = place(PMOS, 0.0, "VDD", "up")
    lvt, p_end = place(PMOS_LVT, regular_end + LVT_GAP, "VDD", "up")
    lay.row(p_row, regular + lvt, {"down": mid, "up": {"VDD": vdd_y}}, head="bottom")
    lay.box("psdm", -0.2, p_row - 0.2, p_end + 0.2, p_row + p_width + 0.2)
    lay.box("lvtn", lvt[0][0] - 0.2, p_row - 0.2, p_end + 0.2, p_row + p_width + 0.2)
    lay.tap_strip(-0.3, vdd_y - 0.145, p_end + 0.3, vdd_y + 0.145, "nsdm", "VDD")
    lay.box("nwell", -0.7, p_row - 0.8, p_end + 0.7, vdd_y + 0.6)

    # label the ports and the enable, which the benches probe
    lay.label("VSS", NMOS_X, vss_y)
    lay.label("VDD", 0.0, vdd_y)
    lay.label("KICK", drain_x(nmos[-1]), mid["KICK"])
    lay.label("VCORE", drain_x(lvt[1]), mid["VCORE"])
    lay.label("active", drain_x(nmos[1]), mid["active"])

    # join the lines and write the cell
    lay.finish(-1.0, max(p_end, n_end) + 1.0)
    width, height = lay.write(GDS)
    print(f"wrote {GDS.relative_to(ROOT)}: {width:.2f} x {height:.2f} um, "
          f"{len(nmos) + len(lvt) + len(regular)} devices")


if __name__ == "__main__":
    main()
