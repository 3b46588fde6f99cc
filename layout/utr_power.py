# utr_power layout

import pathlib

from draw import CONTACT_END, Layout, snap

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "utr_power.gds"

# supply switch XPH, fingers on one diffusion with VDD at both ends
SWITCH_IMPLANT = "hvtp"
FINGERS = 8
FINGER_WIDTH = 10.0
SWITCH_LENGTH = 0.35
PITCH = SWITCH_LENGTH + CONTACT_END

# pull-downs XNR (VDDA) and XNV (VREF), channel along y under one gate line
PULL_WIDTH = 1.0
PULL_LENGTH = 0.5
PULL_X = (1.5, 3.5)

RAIL = 1.0              # VSS, VDDA and VDD straps
LINE = 0.4              # PD and VREF lines
STRAP_X = 0.5           # poly strap from the pull-down gates up to the switch gates
SWITCH_X = 1.5
WELL_MARGIN = 0.6       # n-well past the switch diffusion


def mcon_column(lay, x, y0, y1):
    count = int((y1 - y0 - 0.3 + 0.19) / 0.36)
    start = snap((y0 + y1) / 2 - (count * 0.36 - 0.19) / 2 + 0.085)
    for index in range(count):
        lay.mcon(x, start + index * 0.36)


def main():
    lay = Layout("utr_power")

    # stack the heights from the VSS strap up
    tap_y = RAIL / 2 - 0.145
    pull_y = snap(tap_y + 0.29 + 0.5)
    pull_top = pull_y + 2 * CONTACT_END + PULL_LENGTH
    gate_y = pull_y + CONTACT_END
    pd_y = gate_y + PULL_LENGTH / 2
    vref_y = pull_top - 0.29
    vdda_y = snap(vref_y + LINE + 0.3)
    bar_y = vdda_y + RAIL + 0.3
    switch_y = bar_y + 0.33 + 0.27
    switch_top = switch_y + FINGER_WIDTH
    ntap_y = switch_top + 0.75
    vdd_y = snap(ntap_y + 0.145 - RAIL / 2)

    # set the widths from the left edge
    switch_end = SWITCH_X + FINGERS * PITCH + CONTACT_END
    pull_end = PULL_X[-1] + PULL_WIDTH + 0.13
    right = snap(max(switch_end + WELL_MARGIN, pull_end + 0.5))

    # draw the switch fingers with contacted strips between the gates
    lay.box("diff", SWITCH_X, switch_y, switch_end, switch_top)
    for index in range(FINGERS):
        gate = SWITCH_X + CONTACT_END + index * PITCH
        lay.box("poly", gate, bar_y, gate + SWITCH_LENGTH, switch_top + 0.13)
    for index in range(FINGERS + 1):
        strip = SWITCH_X + index * PITCH + 0.06
        centre = strip + 0.085
        lay.licons(strip, switch_y, switch_top)
        lay.box("li", strip, switch_y, strip + 0.17, switch_top)
        mcon_column(lay, centre, switch_y, switch_top)
        if index % 2 == 0:
            lay.box("met1", centre - 0.145, switch_y, centre + 0.145, vdd_y)
        else:
            lay.box("met1", centre - 0.145, vdda_y + RAIL, centre + 0.145, switch_top)
    lay.box("psdm", SWITCH_X - 0.2, switch_y - 0.2, switch_end + 0.2, switch_top + 0.2)
    lay.box(SWITCH_IMPLANT, SWITCH_X - 0.2, switch_y - 0.2, switch_end + 0.2, switch_top + 0.2)

    # draw the n-tap strip under the VDD strap, and the well
    lay.tap_strip(SWITCH_X - 0.3, ntap_y, switch_end + 0.3, ntap_y + 0.29, "nsdm", "VDD")
    lay.box("nwell", SWITCH_X - WELL_MARGIN, vdda_y + 0.4, right, ntap_y + 0.29 + 0.3)

    # draw the pull-downs on one gate line, sources down to the p-tap strip
    lay.box("poly", STRAP_X, gate_y, pull_end, gate_y + PULL_LENGTH)
    for x in PULL_X:
        lay.box("diff", x, pull_y, x + PULL_WIDTH, pull_top)
        for row in (pull_y + 0.06, pull_top - 0.23):
            for licon_x in (x + 0.165, x + 0.665):
                lay.box("licon", licon_x, row, licon_x + 0.17, row + 0.17)
        lay.box("li", x, tap_y + 0.06, x + PULL_WIDTH, pull_y + 0.23)
        lay.box("li", x, pull_top - 0.23, x + PULL_WIDTH, pull_top - 0.06)
        lay.mcon(x + 0.25, pull_top - 0.145)
        lay.mcon(x + 0.75, pull_top - 0.145)
    lay.box("nsdm", PULL_X[0] - 0.2, pull_y - 0.2, PULL_X[-1] + PULL_WIDTH + 0.2, pull_top + 0.2)
    lay.tap_strip(0.3, tap_y, right - 0.3, tap_y + 0.29, "psdm", "VSS")

    # join every gate in poly, with one contact to PD
    strap_centre = STRAP_X + 0.165
    lay.box("poly", STRAP_X, gate_y, STRAP_X + 0.33, bar_y + 0.33)
    lay.box("poly", STRAP_X, bar_y, switch_end - CONTACT_END, bar_y + 0.33)
    lay.box("licon", strap_centre - 0.085, pd_y - 0.085, strap_centre + 0.085, pd_y + 0.085)
    lay.box("npc", strap_centre - 0.185, pd_y - 0.185, strap_centre + 0.185, pd_y + 0.185)
    lay.box("li", strap_centre - 0.085, pd_y - 0.165, strap_centre + 0.085, pd_y + 0.165)
    lay.mcon(strap_centre, pd_y)

    # run the straps and lines to the cell edges
    lay.box("met1", 0.0, 0.0, right, RAIL)
    lay.box("met1", 0.0, pd_y - LINE / 2, strap_centre + 0.145, pd_y + LINE / 2)
    lay.box("met1", PULL_X[0], vref_y, PULL_X[0] + PULL_WIDTH, vdda_y)
    lay.box("met1", PULL_X[1], vref_y, right, vref_y + LINE)
    lay.box("met1", 0.0, vdda_y, right, vdda_y + RAIL)
    lay.box("met1", 0.0, vdd_y, right, vdd_y + RAIL)

    # label VDD, VDDA and PD on the left edge and VREF on the right
    lay.label("VSS", 0.2, RAIL / 2)
    lay.label("PD", 0.2, pd_y)
    lay.label("VDDA", 0.2, vdda_y + RAIL / 2)
    lay.label("VDD", 0.2, vdd_y + RAIL / 2)
    lay.label("VREF", right - 0.2, vref_y + LINE / 2)

    width, height = lay.write(GDS)
    print(f"wrote {GDS.relative_to(ROOT)}: {width:.2f} x {height:.2f} um, "
          f"switch {FINGERS} x {FINGER_WIDTH:g} um in {SWITCH_IMPLANT}")


if __name__ == "__main__":
    main()
