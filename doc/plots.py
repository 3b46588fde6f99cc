#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
SIZE = (6.4, 4.2)
DPI = 100
MAX_BYTES = 80_000

# Data file, columns and rows of each bench that has a curve (no row count where it varies)
CURVES = {
    "noise": ("noise_density.dat", 2, 81),
    "psrrsweep": ("psrr_sweep.dat", 2, 71),
    "tcsweep": ("tc_sweep.dat", 2, 34),
    "trimcurvewave": ("trim_curve.dat", 2, 128),
    "startupwave": ("startup_wave.dat", 3, None),
}

# Figures of the table, by run group and bench
SECTIONS = [
    {
        "title": "Noise",
        "group": "code64",
        "bench": "noise",
        "text": "Output noise at code 64 into 10 pF, from a small-signal .noise analysis about the operating point.",
        "rows": [
            ("density_1k_nv_rthz", "Spot noise density at 1 kHz", "nV/rtHz"),
            ("noise_0p1_10hz_uv_rms", "Noise from 0.1 to 10 Hz", "uV rms"),
        ],
    },
    {
        "title": "Supply rejection",
        "group": "code64",
        "bench": "psrrsweep",
        "text": "Rejection from VDD to VREF at code 64 into 10 pF, by AC analysis.",
        "rows": [
            ("psrr_10_db", "Rejection at 10 Hz", "dB"),
            ("psrr_100k_db", "Rejection at 100 kHz", "dB"),
        ],
    },
    {
        "title": "Line and load regulation",
        "group": "code64",
        "bench": "regulation",
        "text": "DC regulation at code 64. The line figures sweep VDD from 1.62 to 1.98 V at no load. "
                "The load figures draw up to 10 uA from VREF and push up to 1 uA into it, "
                "at the corner supply.",
        "rows": [
            ("line_mv_per_v", "Line regulation, 1.62 to 1.98 V", "mV/V"),
            ("line_span_mv", "VREF span, 1.62 to 1.98 V", "mV"),
            ("load_source_mv_per_ua", "Load regulation, 0 to 10 uA drawn", "mV/uA"),
            ("load_sink_mv_per_ua", "Load regulation, 0 to 1 uA pushed in", "mV/uA"),
        ],
    },
    {
        "title": "Supply step",
        "group": "supplystep",
        "bench": "supplystep",
        "text": "VDD steps from 1.8 to 1.9 V and back with 10 ns edges at the process and temperature of "
                "each corner, code 64. "
                "The settling time is the time until VREF stays within 1 mV of its new level.",
        "rows": [
            ("up_peak_10p_mv", "Peak deviation, step up, 10 pF", "mV"),
            ("down_peak_10p_mv", "Peak deviation, step down, 10 pF", "mV"),
            ("up_settle_10p_us", "Settling to 1 mV, step up, 10 pF", "us"),
            ("down_settle_10p_us", "Settling to 1 mV, step down, 10 pF", "us"),
            ("up_peak_100p_mv", "Peak deviation, step up, 100 pF", "mV"),
            ("down_peak_100p_mv", "Peak deviation, step down, 100 pF", "mV"),
            ("up_settle_100p_us", "Settling to 1 mV, step up, 100 pF", "us"),
            ("down_settle_100p_us", "Settling to 1 mV, step down, 100 pF", "us"),
        ],
    },
    {
        "title": "Sampled load",
        "group": "sampledload",
        "bench": "sampledload",
        "text": "A 1 pF capacitor, precharged to VSS or to VDD, is switched onto VREF at 1 MHz through "
                "transmission gates, with 10 or 100 pF on VREF, code 64, at the corner supply. The droop is the "
                "largest deviation from VREF before sampling, and the sample error is VREF at the end of "
                "a sampling phase less VREF before sampling.",
        "rows": [
            ("droop_10p_vss_mv", "Droop, 10 pF, precharged to VSS", "mV"),
            ("sample_error_10p_vss_mv", "Sample error, 10 pF, precharged to VSS", "mV"),
            ("mean_shift_10p_vdd_mv", "Mean shift, 10 pF, precharged to VDD", "mV"),
            ("droop_100p_vss_mv", "Droop, 100 pF, precharged to VSS", "mV"),
            ("sample_error_100p_vss_mv", "Sample error, 100 pF, precharged to VSS", "mV"),
            ("droop_100p_vdd_mv", "Droop, 100 pF, precharged to VDD", "mV"),
            ("sample_error_100p_vdd_mv", "Sample error, 100 pF, precharged to VDD", "mV"),
            ("mean_shift_100p_vdd_mv", "Mean shift, 100 pF, precharged to VDD", "mV"),
        ],
    },
    {
        "title": "Temperature",
        "group": "tcsweep_{corner}",
        "bench": "tcsweep",
        "text": "VREF from -40 to 125 C in 5 C steps at the trimmed code of each corner and the corner supply. "
                "The box-method TC divides the VREF span by VREF at 25 C and by 165 C.",
        "rows": [
            ("code", "Trim code", ""),
            ("vref_m40_v", "VREF at -40 C", "V"),
            ("vref_25_v", "VREF at 25 C", "V"),
            ("vref_125_v", "VREF at 125 C", "V"),
            ("span_mv", "VREF span, -40 to 125 C", "mV"),
            ("tc_box_ppm", "Box-method TC", "ppm/C"),
        ],
    },
    {
        "title": "Trim curve",
        "group": "trimcurve",
        "bench": "trimcurvewave",
        "text": "VREF at every code at 27 C and 1.8 V, by DC.",
        "rows": [
            ("vref_code0_v", "VREF at code 0", "V"),
            ("vref_code64_v", "VREF at code 64", "V"),
            ("vref_code127_v", "VREF at code 127", "V"),
        ],
    },
    {
        "title": "Start-up",
        "group": "startup",
        "bench": "startupwave",
        "text": "Settling to 1% of the operating point after a 5 us supply ramp to 1.8 V into 100 pF, "
                "code 64, at -40 and 125 C. The time is measured as in benches/startup.sp.",
        "rows": [
            ("settle_us", "Start-up time", "us"),
            ("vref_peak_v", "Highest VREF during start-up", "V"),
        ],
    },
]


def fail(message):
    sys.exit(f"plots: {message}")


def corner_of(folder):
    for corner in sorted(CORNERS, key=len, reverse=True):
        if folder.name == corner or folder.name.startswith(corner + "_"):
            return corner
    fail(f"{folder} belongs to none of the corners {', '.join(CORNERS)}")


def read_conditions(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        fail(f"{deck} is missing")
    lines = deck.read_text().splitlines()
    temperature = next((line.split()[1] for line in lines if line.startswith(".temp ")), None)
    supply = next((line.split("=")[1] for line in lines if line.startswith(".param vdd=")), None)
    if temperature is None or supply is None:
        fail(f"{deck} sets no temperature or no supply")
    return float(temperature), float(supply)


def read_figures(folder):
    log = folder / "run.log"
    if not log.is_file():
        fail(f"{log} is missing")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                fail(f"{log}: {match.group(1)} is not a number: {match.group(2)!r}")
            figures[match.group(1)] = value
    return figures


DRAWN_CELLS = ("utr_refcore", "utr_buffer", "utr_startup")


def read_core(folder):
    # Name the drawn cells that the run simulated as schematics, from the cells file, which holds
    # either the whole macro or its blocks
    cells = folder / "cells.spice"
    if not cells.is_file():
        fail(f"{cells} is missing")
    found = {}
    for line in cells.read_text().splitlines():
        if line.startswith("* ulutrimref"):
            return "extracted" if "extracted" in line else "schematic ulutrimref"
        for name in DRAWN_CELLS:
            if line.startswith(f"* {name}"):
                found[name] = "extracted" in line
    missing = [name for name in DRAWN_CELLS if name not in found]
    if missing:
        fail(f"{cells} does not hold {', '.join(missing)}")
    schematic = [name for name in DRAWN_CELLS if not found[name]]
    return "extracted" if not schematic else "schematic " + ", ".join(schematic)


def read_table(path, columns, rows):
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        fail(f"{path} cannot be read: {error}")
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        fail(f"{path} does not hold {columns} columns of finite numbers")
    if rows is not None and data.shape[0] != rows:
        fail(f"{path} holds {data.shape[0]} rows, not {rows}")
    return data


def find_runs(root, section):
    runs = []
    for corner in CORNERS:
        group = root / section["group"].format(corner=corner) / "spec" / section["bench"]
        if not group.is_dir():
            fail(f"{group} is missing; run make datasheet-data first")
        found = [folder for folder in sorted(group.iterdir()) if folder.is_dir() and corner_of(folder) == corner]
        if not found:
            fail(f"{group} holds no run at {corner}")
        for folder in found:
            temperature, supply = read_conditions(folder)
            run = {"folder": folder, "corner": corner, "temp": temperature, "vdd": supply,
                   "figures": read_figures(folder), "core": read_core(folder), "bench": section["bench"]}
            missing = [name for name, _, _ in section["rows"] if name not in run["figures"]]
            if missing:
                fail(f"{folder}/run.log prints no {', '.join(missing)}")
            if section["bench"] in CURVES:
                name, columns, rows = CURVES[section["bench"]]
                run["data"] = read_table(folder / name, columns, rows)
            if section["bench"] == "noise" and np.any(run["data"][:, 1] <= 0):
                fail(f"{folder}/{name} holds a density that is not positive")
            runs.append(run)
    return runs


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        fail(f"{path} is {size} bytes, more than {MAX_BYTES}")
    print(f"plots: wrote {path} ({size // 1000} kB)")


def label(run):
    return f"{run['corner']}, {run['temp']:g} C, {run['vdd']:g} V"


def plot_temperature(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for run in runs:
        data = run["data"]
        code = int(run["figures"]["code"])
        axes.plot(data[:, 0], data[:, 1], color=COLOURS[run["corner"]],
                  label=f"{run['corner']}, code {code}, {run['vdd']:g} V")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (V)")
    axes.set_title("VREF over temperature at the trimmed code")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, out / "vref_temperature.png")


def plot_trim(runs, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for run in runs:
        data = run["data"]
        steps = np.diff(data[:, 1]) * 1e3
        colour = COLOURS[run["corner"]]
        upper.plot(data[:, 0], data[:, 1], color=colour, label=run["corner"])
        lower.plot(data[1:, 0], steps, color=colour, marker=".", markersize=3, linewidth=0.6)
    upper.set_ylabel("VREF (V)")
    upper.set_title("Trim curve at 27 C and 1.8 V")
    upper.grid(True, alpha=0.3)
    upper.legend()
    lower.set_xlabel("Code")
    lower.set_ylabel("Step (mV)")
    lower.grid(True, alpha=0.3)
    save(figure, out / "trim_curve.png")


def plot_psrr(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for run in runs:
        data = run["data"]
        axes.semilogx(data[:, 0], data[:, 1], color=COLOURS[run["corner"]], label=label(run))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at code 64 into 10 pF")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, out / "psrr.png")


def plot_startup(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for run in sorted(runs, key=lambda item: (CORNERS.index(item["corner"]), item["temp"])):
        data = run["data"]
        style = "-" if run["temp"] < 27 else "--"
        axes.plot(data[:, 0] * 1e6, data[:, 2], style, color=COLOURS[run["corner"]],
                  label=f"{run['corner']}, {run['temp']:g} C")
    axes.plot(data[:, 0] * 1e6, data[:, 1], color="grey", linewidth=0.8, label="VDD")
    axes.set_xlim(0, 80)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title("Start-up after a 5 us ramp to 1.8 V into 100 pF")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", ncol=2, loc="lower right")
    save(figure, out / "startup.png")


def plot_noise(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for run in runs:
        data = run["data"]
        axes.loglog(data[:, 0], data[:, 1] * 1e-3, color=COLOURS[run["corner"]], label=label(run))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (uV/rtHz)")
    axes.set_title("VREF noise at code 64 into 10 pF (.noise)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, out / "noise.png")


def run_key(run):
    return run["corner"] if run["bench"] != "startupwave" else f"{run['corner']}, {run['temp']:g} C"


def write_table(root, sections, out):
    path = out / "datasheet_figures.md"
    every_run = [run for section in sections for run in section["runs"]]
    schematic = [str(run["folder"]) for run in every_run if run["core"] != "extracted"]
    corners = {}
    for run in sections[0]["runs"]:
        corners[run["corner"]] = run

    lines = [
        "# UluTrimRef datasheet figures",
        "",
        f"These figures and the plots listed here are made from the runs in `{root}`. You make the runs with",
        "`make datasheet-data` and then this page and the plots with `make plots`. The sign-off does not",
        "read them, because it judges its own rows with its own benches.",
        "",
        "| Plot | Contents |",
        "|---|---|",
        "| `doc/vref_temperature.png` | VREF from -40 to 125 C at the trimmed code of each corner |",
        "| `doc/trim_curve.png` | VREF at all 128 codes and the step from each code to the next |",
        "| `doc/psrr.png` | Supply rejection from 1 Hz to 10 MHz |",
        "| `doc/startup.png` | VDD and VREF during start-up, hot and cold |",
        "| `doc/noise.png` | Output noise density from 0.1 Hz to 10 MHz |",
        "",
    ]
    if schematic:
        lines += [
            "Note that some drawn cells were simulated as schematics in these runs, not as the extraction",
            "of their layouts:",
            "",
        ] + [f"- `{run['folder']}`: {run['core']}" for run in every_run if run["core"] != "extracted"] + [""]
    else:
        lines += [
            f"In all {len(every_run)} runs the whole macro, ulutrimref, is the extraction of its drawn",
            "layout, as the `cells.spice` file of every run folder shows.",
            "",
        ]
    lines += [
        "The corners set the process, the supply and the temperature below unless a section says",
        "otherwise.",
        "",
        "| Corner | Process | Supply | Temperature |",
        "|---|---|---|---|",
    ]
    for corner, run in corners.items():
        header = (run["folder"] / "run.sp").read_text().splitlines()[0]
        process = header.split()[3].rstrip(",") if header.startswith("* run at ") else ""
        lines.append(f"| {corner} | {process} | {run['vdd']:g} V | {run['temp']:g} C |")
    lines.append("")

    for section in sections:
        keys = []
        for run in section["runs"]:
            if run_key(run) not in keys:
                keys.append(run_key(run))
        by_key = {run_key(run): run for run in section["runs"]}
        lines += [
            f"## {section['title']}",
            "",
            section["text"],
            f"The last row names the run folder of each column under `{root}`.",
            "",
            "| Figure | Unit | " + " | ".join(keys) + " |",
            "|---|---|" + "---|" * len(keys),
        ]
        for name, description, unit in section["rows"]:
            values = [f"{by_key[key]['figures'][name]:.4g}" for key in keys]
            lines.append(f"| {description} | {unit} | " + " | ".join(values) + " |")
        folders = [f"`{by_key[key]['folder'].relative_to(root)}`" for key in keys]
        lines += ["| Run folder | | " + " | ".join(folders) + " |", ""]

    path.write_text("\n".join(lines))
    print(f"plots: wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="folder that make datasheet-data fills (build/datasheet)")
    parser.add_argument("out", type=Path, help="folder for the PNG files and the figure table")
    arguments = parser.parse_args()
    if not arguments.runs.is_dir():
        fail(f"{arguments.runs} is missing; run make datasheet-data first")

    # read every run first
    sections = []
    for section in SECTIONS:
        print(f"plots: reading {section['bench']}")
        runs = find_runs(arguments.runs, section)
        sections.append(dict(section, runs=runs))
    by_bench = {section["bench"]: section["runs"] for section in sections}

    # curves
    arguments.out.mkdir(parents=True, exist_ok=True)
    plot_temperature(by_bench["tcsweep"], arguments.out)
    plot_trim(by_bench["trimcurvewave"], arguments.out)
    plot_psrr(by_bench["psrrsweep"], arguments.out)
    plot_startup(by_bench["startupwave"], arguments.out)
    plot_noise(by_bench["noise"], arguments.out)

    # figure table
    write_table(arguments.runs, sections, arguments.out)


if __name__ == "__main__":
    main()
