#!/usr/bin/env python3
"""Crossings report"""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROWS = ("startup", "startup_low_supply", "pm", "psrr_dc", "psrr_100k")
CONFIGS = ("signoff/ulutrimref.limits.toml", "signoff/ulutrimref.toml")
DRAWN_CELLS = ("utr_refcore", "utr_buffer", "utr_startup")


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
        for name in DRAWN_CELLS:
            if f"* {name}, extracted" not in text:
                raise SystemExit(f"crossings: {folder} did not simulate the extracted {name}")
    return len(folders)


def write_report(rows, corners, out, runs):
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
        "The netlist column is the sign-off's own label. In all " + str(runs) + " runs utr_refcore, utr_buffer",
        "and utr_startup are the extractions of their drawn layouts and utr_power and the top level are",
        "schematics, as the cells file of every run folder shows. The startup rows set their own",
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
    Path(out).write_text("\n".join(lines))
    print(f"crossings: wrote {out}, {len(misses)} of {len(rows)} values miss")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values")
    parser.add_argument("out")
    parser.add_argument("--corners", required=True)
    args = parser.parse_args()
    runs = check_cells(Path(args.values).parent)
    write_report(read_values(args.values), args.corners.split(","), args.out, runs)


if __name__ == "__main__":
    sys.exit(main())
