# utr_startup layout

import importlib.util
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "utr_startup.gds"

# devices left to right as (width, length, (left, gate, right) nets)
NMOS = [
    (0.42, 1.0, ("VSS", "active", "active_b")),     # XIN2
    (0.42, 2.0, ("VSS", "sense", "active")),        # XIN1
    (4.0, 4.0, ("VSS", "sense", "VSS")),            # XCS
    (1.8, 4.0, ("VSS", "bias", "sense")),           # XSS
    (4.0, 4.0, ("VSS", "bias", "KICK")),            # XSK
    (0.42, 1.0, ("VSS", "active_b", "bias")),       # XBD
    (2.0, 4.0, ("VSS", "bias", "bias")),            # XRN
]
PMOS = [
    (0.42, 1.0, ("VDD", "active", "active_b")),     # XIP2
    (0.42, 2.0, ("VDD", "sense", "active")),        # XIP1
]
PMOS_LVT = [
    (1.0, 8.0, ("VDD", "KICK", "sense")),           # XCP
    (0.42, 8.0, ("VDD", "active_b", "VCORE")),      # XSC
    (0.42, 20.0, ("bias", "active_b", "bias_mid")), # XRP2
    (0.42, 20.0, ("bias_mid", "active_b", "VDD")),  # XRP1
]

# Channel tracks from the NMOS row up. KICK and sense keep away from the inverter outputs, because
# coupling into sense delays the release and lengthens the settling.
TRACKS = ["active_b", "active", "bias", "sense", "bias_mid", "VCORE", "KICK"]

# The NMOS row starts 2.3 um in. Wherever one of its drops then passes within 0.45 um of a PMOS drop,
# the NMOS track lies at least two below the PMOS track, so the two drops never overlap.
NMOS_X = 2.3
GAP = 1.0
LVT_GAP = 1.5


def load_core():
    spec = importlib.util.spec_from_file_location("utr_refcore_layout", ROOT / "layout" / "utr_refcore.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def place(core, devices, x, rail, rail_side, gap=GAP):
    other = "up" if rail_side == "down" else "down"
    placed = []
    for width, length, nets in devices:
        drops = tuple(rail_side if net == rail else other for net in nets)
        placed.append((x, width, length, nets, drops))
        x += 2 * core.CONTACT_END + length + gap
    return placed, x - gap


def drain_x(core, device):
    x, _, length, _, _ = device
    return x + 2 * core.CONTACT_END + length - 0.145


def main():
    core = load_core()
    lay = core.Layout(gdstk)
    lay.cell = gdstk.Cell("utr_startup")

    # place the rows and the channel between them
    n_width = max(width for width, _, _ in NMOS)
    p_width = max(width for width, _, _ in PMOS_LVT + PMOS)
    vss_y = 0.0
    n_row = 1.0
    mid = lay.channel(n_row + n_width + 0.5 + 0.6, TRACKS)
    p_row = max(mid.values()) + 1.0
    vdd_y = p_row + p_width + 0.9

    # draw the NMOS row, sources down to the p-tap line
    nmos, n_end = place(core, NMOS, NMOS_X, "VSS", "down")
    lay.row(n_row, nmos, {"up": mid, "down": {"VSS": vss_y}}, head="top")
    lay.box("nsdm", NMOS_X - 0.2, n_row - 0.2, n_end + 0.2, n_row + n_width + 0.2)
    lay.tap_strip(NMOS_X - 0.5, vss_y - 0.145, n_end + 0.5, vss_y + 0.145, "psdm", "VSS")

    # draw the PMOS row, lvt group last
    regular, regular_end = place(core, PMOS, 0.0, "VDD", "up")
    lvt, p_end = place(core, PMOS_LVT, regular_end + LVT_GAP, "VDD", "up")
    lay.row(p_row, regular + lvt, {"down": mid, "up": {"VDD": vdd_y}}, head="bottom")
    lay.box("psdm", -0.2, p_row - 0.2, p_end + 0.2, p_row + p_width + 0.2)
    lay.box("lvtn", lvt[0][0] - 0.2, p_row - 0.2, p_end + 0.2, p_row + p_width + 0.2)
    lay.tap_strip(-0.3, vdd_y - 0.145, p_end + 0.3, vdd_y + 0.145, "nsdm", "VDD")
    lay.box("nwell", -0.7, p_row - 0.8, p_end + 0.7, vdd_y + 0.6)

    # label the ports
    lay.label("VSS", NMOS_X, vss_y)
    lay.label("VDD", 0.0, vdd_y)
    lay.label("KICK", drain_x(core, nmos[4]), mid["KICK"])
    lay.label("VCORE", drain_x(core, lvt[1]), mid["VCORE"])

    # join the lines and write the cell
    lay.finish(-1.0, p_end + 1.0)
    width, height = lay.write(GDS)
    print(f"wrote {GDS.relative_to(ROOT)}: {width:.2f} x {height:.2f} um, "
          f"{len(nmos) + len(lvt) + len(regular)} devices")


if __name__ == "__main__":
    main()
