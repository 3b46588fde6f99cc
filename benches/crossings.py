#!/usr/bin/env python3
"""Crossings report"""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROWS = ("startup", "startup_low_supply", "pm", "psrr_dc", "psrr_100k")
CONFIGS = ("signoff/ulutrimref.limits.toml", "signoff/ulutrimref.toml")
MACRO = "ulutrimref"
DRAWN_CELLS = ("utr_refcore", "utr_buffer", "utr_startup")
HEADROOM_TITLE = "Headroom at 1.62 V, 125 C and code 127"
HEADROOM_LINE = re.compile(r"^headroom_(\w+?)_mv = (\S+)$", re.MULTILINE)


def read_limits(root):
    limits = {}
    for name in CONFIGS:
        with open(Path(root, name), "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if spec["name"] in ROWS:
                    kind = "max" if "max" in spec else "min"
                    limits[spec["name"]] = (kind, float(spec[kind]))
    missing = [row for row in ROWS if row not in limits]
    if missing:
        raise SystemExit(f"crossings: no limit found for {', '.join(missing)}")
    return limits


LIMITS = read_limits(Path(__file__).resolve().parents[1])


def judge(row, value):
    kind, limit = LIMITS[row]
    return value <= limit if kind == "max" else value >= limit


def read_values(path):
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] in LIMITS]
    if not rows:
        raise SystemExit(f"crossings: {path} holds no value of {', '.join(LIMITS)}")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise SystemExit(f"crossings: {row['row']} at {row['where']} is not a number: {row['value']!r}")
    return rows


def check_cells(spec_dir):
    # Refuse runs in which a drawn cell was simulated as its schematic
    folders = sorted(path.parent for path in Path(spec_dir).glob("*/*/cells.spice"))
    if not folders:
        raise SystemExit(f"crossings: {spec_dir} holds no run folder with a cells file")
    for folder in folders:
        text = (folder / "cells.spice").read_text()
        if f"* {MACRO}, extracted" in text:
            continue
        for name in DRAWN_CELLS:
            if f"* {name}, extracted" not in text:
                raise SystemExit(f"crossings: {folder} did not simulate the extracted {MACRO} or {name}")
    return len(folders)


def read_headroom(run_dir, corners):
    # Take every device's VDS - VDSAT from the run logs of the schematic operating points
    folders = sorted(path.parent for path in Path(run_dir).glob("spec/headroom/*/run.log"))
    found = {}
    for folder in folders:
        matches = [name for name in corners if folder.name.startswith(name + "_")]
        corner = max(matches, key=len, default=None)
        if corner is None:
            raise SystemExit(f"crossings: {folder} is at none of the corners {', '.join(corners)}")
        text = (folder / "cells.spice").read_text()
        for name in (MACRO, *DRAWN_CELLS):
            if f"* {name}, extracted" in text:
                raise SystemExit(f"crossings: {folder} simulated the extracted {name}, whose devices have no @m probe")
        values = {}
        for name, value in HEADROOM_LINE.findall((folder / "run.log").read_text()):
            try:
                values[name] = float(value)
            except ValueError:
                raise SystemExit(f"crossings: headroom of {name} at {corner} is not a number: {value!r}")
        if "min" not in values:
            raise SystemExit(f"crossings: {folder} printed no headroom_min_mv, so its operating point failed")
        found[corner] = values
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise SystemExit(f"crossings: no headroom run at {', '.join(missing)} in {run_dir}")
    devices = [name for name in found[corners[0]] if name != "min"]
    for corner in corners:
        if sorted(name for name in found[corner] if name != "min") != sorted(devices):
            raise SystemExit(f"crossings: the headroom run at {corner} lists other devices than at {corners[0]}")
    return devices, found


def headroom_section(devices, found, corners):
    lines = [
        HEADROOM_TITLE,
        "-" * len(HEADROOM_TITLE),
        "",
        "Each value is VDS - VDSAT of a bias or cascode device in mV (magnitudes for PMOS), from an",
        "operating point of the schematic cells at 1.62 V, 125 C and code 127 (``benches/headroom.sp``).",
        "The schematic is used because the extraction renames the devices. A negative value means that",
        "the device is out of saturation. The names give the block and the instance.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Device",
    ]
    lines += [f"     - {corner}" for corner in corners]
    lines += ["     - Smallest", "     - Where"]
    for device in devices:
        values = {corner: found[corner][device] for corner in corners}
        worst = min(corners, key=lambda corner: values[corner])
        lines.append(f"   * - {device}")
        lines += [f"     - {values[corner]:.1f}" for corner in corners]
        lines += [f"     - {values[worst]:.1f}", f"     - {worst}"]
    worst = min(corners, key=lambda corner: found[corner]["min"])
    lines += ["", f"The smallest margin of all is {found[worst]['min']:.1f} mV, at {worst}.", ""]
    return lines


def write_report(rows, corners, out, runs, headroom):
    grouped = defaultdict(list)
    for row in rows:
        grouped[row["row"]].append(row)

    lines = [
        "Crossings",
        "=========",
        "",
        "These figures come from ``make crossings``, which runs the shortest bench of each block",
        "once at the crossings of the specification's ranges, outside CI. The corners are defined in",
        "``benches/crossings.toml``: " + ", ".join(corners) + ".",
        "The netlist column is the sign-off's own label. In all " + str(runs) + " runs the whole macro,",
        "ulutrimref, is the extraction of its drawn layout, as the cells file of every run folder shows.",
        "The startup rows set their own",
        "supply and temperature, so the names",
        "ending in _cold and _hot give the same startup figures at each of -40 and 125 C.",
        "",
    ]
    misses = [row for row in rows if not judge(row["row"], row["value"])]
    lines.append(f"{len(rows)} values were read, and {len(misses)} miss the limit of their row.")
    lines.append("")
    for name, items in grouped.items():
        kind, limit = LIMITS[name]
        title = f"{name} ({'at most' if kind == 'max' else 'at least'} {limit:g} {items[0]['unit']})"
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Where", "     - Value", "     - Netlist", "     - Met"]
        for item in sorted(items, key=lambda entry: entry["where"]):
            met = "yes" if judge(name, item["value"]) else "no"
            lines += [f"   * - {item['where']}", f"     - {item['value']:.4g}", f"     - {item['netlist']}",
                      f"     - {met}"]
        lines.append("")
    lines += headroom
    Path(out).write_text("\n".join(lines))
    print(f"crossings: wrote {out}, {len(misses)} of {len(rows)} values miss")


def replace_headroom(out, headroom):
    # Keep the other sections of an earlier report and put the new headroom table in place of the old one
    text = Path(out).read_text()
    start = text.find(HEADROOM_TITLE)
    kept = (text if start < 0 else text[:start]).rstrip("\n").split("\n")
    Path(out).write_text("\n".join(kept + [""] + headroom))
    print(f"crossings: replaced the headroom table of {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out")
    parser.add_argument("--values", help="values.csv of the crossings run; without it only the headroom table is replaced")
    parser.add_argument("--corners")
    parser.add_argument("--headroom", required=True, help="output folder of the headroom runs")
    parser.add_argument("--headroom-corners", required=True)
    args = parser.parse_args()

    # read the headroom runs first, so a failed one stops the report
    headroom_corners = args.headroom_corners.split(",")
    devices, found = read_headroom(args.headroom, headroom_corners)
    headroom = headroom_section(devices, found, headroom_corners)
    print(f"crossings: read the headroom of {len(devices)} devices at {len(headroom_corners)} corners")

    if args.values is None:
        replace_headroom(args.out, headroom)
        return
    if args.corners is None:
        raise SystemExit("crossings: --values needs --corners")
    runs = check_cells(Path(args.values).parent)
    write_report(read_values(args.values), args.corners.split(","), args.out, runs, headroom)


if __name__ == "__main__":
    sys.exit(main())
