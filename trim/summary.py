"""UluTrimRef production trim summary."""

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from trim import procedure, search

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 30
FIGURES = ("vref_untrimmed_v", "code", "vref_trimmed_v", "vref_error_pct")
BIN_CODES = 16
LAST_CODE = search.CODE_COUNT - 1

RUN_NAME = re.compile(r"(?P<corner>[a-z]\w*?)_temp_(?P<temp>-?[0-9.]+)(?:_sample_(?P<sample>[0-9]+))?")
FIGURE_LIKE = re.compile(r"[A-Za-z_]\w*\s*=")
FIGURE = re.compile(r"(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)")
INTEGER = re.compile(r"[0-9]+")
START = re.compile(r"trim: corner (?P<corner>\S*), seed (?P<seed>\S*), run folder (?P<folder>.*)")
MEASURE = re.compile(r"trim: code +(?P<code>[0-9]+): VREF (?P<vref>\S+) V")
CHOSEN = re.compile(r"trim: chose code (?P<code>[0-9]+): VREF (?P<vref>\S+) V")
RETRY = re.compile(r"trim: (?P<text>plain operating point (?:refused|failed).*)")
ERROR = re.compile(r"trim: error: (?P<text>.*)")


class SummaryError(Exception):
    pass


@dataclass
class Run:
    folder: Path
    corner: str
    sample: int
    figures: dict = field(default_factory=dict)
    texts: dict = field(default_factory=dict)
    ends: dict = field(default_factory=dict)
    chosen: int = None
    reason: str = None
    retries: list = field(default_factory=list)
    core: str = None

    @property
    def name(self):
        return f"{self.corner} sample {self.sample}" if self.sample else f"{self.corner} nominal"

    @property
    def finished(self):
        return self.reason is None


@dataclass
class Corner:
    name: str
    nominal: Run
    samples: list

    @property
    def finished(self):
        return [run for run in self.samples if run.finished]

    def values(self, figure):
        return np.array([run.figures[figure] for run in self.finished], dtype=float)


def say(message):
    print(f"trim summary: {message}", flush=True)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SummaryError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SummaryError(f"{what} is not finite: {text!r}")
    return value


# Read one run folder

def read_log(run):
    log = run.folder / "command.log"
    if not log.is_file():
        raise SummaryError(f"{run.folder} holds no command.log")
    lines = log.read_text(errors="replace").splitlines()
    started = False

    for index, line in enumerate(lines, 1):
        where = f"{log}:{index}"
        if line.startswith("Traceback"):
            last = next((text.strip() for text in reversed(lines) if text.strip()), line)
            run.reason = run.reason or f"the procedure crashed ({last})"
            break
        if line.startswith("trim: "):
            read_progress(run, line, where)
            started = started or START.fullmatch(line) is not None
            continue
        first = re.match(r"\w*", line)[0]
        if FIGURE_LIKE.match(line) or first in FIGURES:
            read_figure(run, line, where)

    # Count a run that ends in the procedure's own error as a result with its reason. A log with
    # neither figures nor an error was cut short, for example by the sign-off's time-out.
    if run.reason is not None:
        if run.figures:
            raise SummaryError(f"{log} holds figures and also the error {run.reason!r}")
        return

    # Check the figures against the progress lines
    if not started:
        raise SummaryError(f"{log} has no start line, so its corner and seed are unknown")
    missing = [name for name in FIGURES if name not in run.figures]
    if missing:
        last = next((text for text in reversed(lines) if text.startswith("trim: ")), "nothing")
        raise SummaryError(f"{log} lacks {', '.join(missing)} and gives no error, last progress line: {last!r}")
    code = run.figures["code"]
    if not INTEGER.fullmatch(run.texts["code"]) or not 0 <= code <= LAST_CODE:
        raise SummaryError(f"{log} gives code = {run.texts['code']}, not a code from 0 to {LAST_CODE}")
    run.figures["code"] = int(code)
    if run.chosen is None:
        raise SummaryError(f"{log} has no 'chose code' progress line")
    if run.chosen != run.figures["code"]:
        raise SummaryError(f"{log} chose code {run.chosen} but gives code = {run.figures['code']}")
    for end in (0, LAST_CODE):
        if end not in run.ends:
            raise SummaryError(f"{log} never measured code {end}, so the range margin is unknown")


def read_progress(run, line, where):
    if match := START.fullmatch(line):
        seed = str(run.sample) if run.sample else ""
        if match["corner"] != run.corner or match["seed"] != seed:
            raise SummaryError(
                f"{where} ran corner {match['corner']} seed {match['seed'] or 'none'}, "
                f"but the folder is {run.name}")
    elif match := MEASURE.fullmatch(line):
        code = int(match["code"])
        if code in (0, LAST_CODE):
            run.ends[code] = number(match["vref"], f"VREF at code {code} in {where}")
    elif match := CHOSEN.fullmatch(line):
        run.chosen = int(match["code"])
    elif match := RETRY.fullmatch(line):
        run.retries.append(match["text"])
    elif match := ERROR.fullmatch(line):
        run.reason = match["text"]


def read_figure(run, line, where):
    match = FIGURE.fullmatch(line)
    if match is None:
        raise SummaryError(f"{where} does not parse as a figure line: {line!r}")
    name = match["name"]
    if name in run.figures:
        raise SummaryError(f"{where} gives {name} a second time")
    try:
        run.figures[name] = number(match["value"], name)
    except SummaryError as error:
        raise SummaryError(f"{where} does not parse: {error}") from None
    run.texts[name] = match["value"]


def read_core(run):
    cells = run.folder / "cells.spice"
    if not cells.is_file():
        raise SummaryError(f"{run.folder} holds no cells.spice, so the simulated core is unknown")
    text = cells.read_text(errors="replace")
    try:
        cell, children = search.core_cell(text)
    except search.TrimError as error:
        raise SummaryError(f"{cells}: {error}") from None

    # Tell the schematic from the extraction by the blocks it instantiates
    if children:
        run.core = f"the schematic {cell}"
        return
    tool = re.search(rf"^\* {cell}, extracted by (.+?)\s*$", text, re.MULTILINE)
    run.core = f"{cell} as extracted by {tool[1]}" if tool else f"{cell} as extracted"


# Find the run folders

def find_runs(root, corners, samples):
    if not root.is_dir():
        raise SummaryError(f"{root} is not a folder")
    trim_dir = root / "spec" / "trim"
    if not trim_dir.is_dir():
        raise SummaryError(f"{root} holds no spec/trim, so the trim bench did not run there")

    found = {}
    for folder in sorted(path for path in trim_dir.iterdir() if path.is_dir()):
        match = RUN_NAME.fullmatch(folder.name)
        if match is None:
            raise SummaryError(f"{folder} is not named like a trim run (corner_temp_27_sample_1)")
        corner, sample = match["corner"], int(match["sample"] or 0)
        if corner not in corners:
            raise SummaryError(f"{folder} is at corner {corner}, which is not among {', '.join(corners)}")
        if (corner, sample) in found:
            raise SummaryError(f"{folder} repeats {found[corner, sample].name}")
        found[corner, sample] = folder

    result = {}
    for corner in corners:
        numbers = sorted(sample for name, sample in found if name == corner and sample)
        lacking = sorted(set(range(1, samples + 1)) - set(numbers))
        extra = [sample for sample in numbers if sample > samples]
        if lacking:
            raise SummaryError(
                f"corner {corner} has {len(numbers)} of {samples} samples in {trim_dir}, "
                f"lacking sample {', '.join(map(str, lacking))}")
        if extra:
            raise SummaryError(f"corner {corner} has sample {extra[0]}, beyond the {samples} expected")
        if (corner, 0) not in found:
            raise SummaryError(f"corner {corner} has no nominal run (folder {corner}_temp_27) in {trim_dir}")
        result[corner] = [Run(found[corner, sample], corner, sample) for sample in range(samples + 1)]
    return result


def read_corner(name, runs):
    for run in runs:
        read_log(run)
        read_core(run)
        if not run.finished:
            say(f"{run.name} was refused or failed: {run.reason}")
        for retry in run.retries:
            say(f"{run.name} retried after: {retry}")
    corner = Corner(name, runs[0], runs[1:])
    say(f"{name}: read {plural(len(corner.samples), 'sample')} and the nominal run, "
        f"{len(corner.finished)} finished")
    return corner


def read_report(root):
    path = root / "report.json"
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SummaryError(f"{path} does not parse: {error}") from None


def find_commit(report):
    if isinstance(report, dict):
        for key, value in report.items():
            if "commit" in key.lower() and isinstance(value, str):
                return value
            if found := find_commit(value):
                return found
    if isinstance(report, list):
        for value in report:
            if found := find_commit(value):
                return found
    return None


# Work out the figures

def statistics(corner):
    finished = corner.finished
    if not finished:
        return None
    untrimmed = corner.values("vref_untrimmed_v")
    codes = corner.values("code").astype(int)
    trimmed = corner.values("vref_trimmed_v")
    errors = corner.values("vref_error_pct")
    # Take the sample sigma (n - 1), because the sign-off's untrimmed row uses it.
    sigma = untrimmed.std(ddof=1) if len(untrimmed) > 1 else None
    worst = finished[int(np.argmax(errors))]
    bins = np.bincount(codes // BIN_CODES, minlength=search.CODE_COUNT // BIN_CODES)
    spread = [f"{index * BIN_CODES}-{index * BIN_CODES + BIN_CODES - 1}: {count}"
              for index, count in enumerate(bins) if count]
    reach = [min(search.TARGET_V - run.ends[0], run.ends[LAST_CODE] - search.TARGET_V) for run in finished]
    return {
        "count": len(finished),
        "mean": untrimmed.mean(),
        "sigma": sigma,
        "low": untrimmed.mean() - 3 * sigma if sigma is not None else None,
        "high": untrimmed.mean() + 3 * sigma if sigma is not None else None,
        "least": untrimmed.min(),
        "greatest": untrimmed.max(),
        "code_least": int(codes.min()),
        "code_median": float(np.median(codes)),
        "code_greatest": int(codes.max()),
        "spread": ", ".join(spread),
        "below": int(codes.min()),
        "above": LAST_CODE - int(codes.max()),
        "reach_mv": min(reach) * 1e3,
        "trimmed_least": trimmed.min(),
        "trimmed_greatest": trimmed.max(),
        "error_mean": errors.mean(),
        "error_worst": errors.max(),
        "worst_run": worst.name,
    }


def show(value, digits, unit=""):
    return "n/a" if value is None else f"{value:.{digits}f}{unit}"


def report_corner(corner, figures):
    nominal = corner.nominal
    if figures is None:
        say(f"{corner.name}: no sample finished")
    else:
        say(f"{corner.name}: untrimmed VREF at code {search.MID_CODE}: mean {figures['mean']:.5f} V, "
            f"sigma {show(figures['sigma'] and figures['sigma'] * 1e3, 2, ' mV')}, "
            f"3 sigma {show(figures['low'], 5, ' V')} to {show(figures['high'], 5, ' V')}, "
            f"samples {figures['least']:.5f} to {figures['greatest']:.5f} V")
        say(f"{corner.name}: codes {figures['code_least']} to {figures['code_greatest']} "
            f"(median {figures['code_median']:g}; {figures['spread']}), "
            f"{figures['below']} codes left below and {figures['above']} above, "
            f"range margin {figures['reach_mv']:.1f} mV")
        say(f"{corner.name}: trimmed VREF {figures['trimmed_least']:.5f} to "
            f"{figures['trimmed_greatest']:.5f} V, worst error over supply "
            f"{figures['error_worst']:.4f} % at {figures['worst_run']}")
    if nominal.finished:
        say(f"{corner.name}: nominal run: untrimmed {nominal.figures['vref_untrimmed_v']:.5f} V, "
            f"code {nominal.figures['code']}, trimmed {nominal.figures['vref_trimmed_v']:.5f} V, "
            f"error {nominal.figures['vref_error_pct']:.4f} %")
    else:
        say(f"{corner.name}: nominal run refused or failed: {nominal.reason}")
    refused = len(corner.samples) - len(corner.finished)
    say(f"{corner.name}: {refused} of {len(corner.samples)} samples refused or failed")


# Write the Markdown

def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def runs_of(count):
    return "1 run holds" if count == 1 else f"{count} runs hold"


def describe_core(corners):
    runs = [run for corner in corners for run in [corner.nominal, *corner.samples]]
    kinds = {}
    for run in runs:
        kinds.setdefault(run.core, []).append(run)
    if len(kinds) == 1:
        kind = next(iter(kinds))
        if "extracted" in kind:
            return (f"The cells file (`cells.spice`) of every one of the {len(runs)} runs holds {kind} "
                    "from the drawn layout, so these figures are those of the extracted core.")
        return (f"The cells file (`cells.spice`) of every one of the {len(runs)} runs holds {kind}, "
                "so these figures are not those of the extracted core.")
    parts = [f"{runs_of(len(found))} {kind}" for kind, found in sorted(kinds.items())]
    return ("The cells files (`cells.spice`) of the runs differ: " + " and ".join(parts)
            + ", so the corners below do not all describe the same core.")


def describe_run(root, report):
    if report is None:
        return f"These figures were read from `{root}`, which holds no report.json, so the commit is not known."
    commit = find_commit(report)
    verdict = report.get("verdict")
    version = report.get("version")
    text = f"These figures were read from the sign-off output `{root}`"
    if version:
        text += f" (sign-off {version}"
        text += f", verdict {verdict})" if verdict else ")"
    text += "."
    if commit:
        text += f" Its report.json records commit {commit}."
    else:
        text += " Its report.json records no commit."
    return text


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def nominal_cell(run, figure, digits):
    if not run.finished:
        return "refused"
    value = run.figures[figure]
    return str(value) if figure == "code" else f"{value:.{digits}f}"


def markdown(root, report, corners, stats, samples, histogram):
    supplies = procedure.DC_SUPPLIES_V
    lines = [
        "# Production trim summary",
        "",
        f"The production trim (`python3 -m trim.procedure`) sets the {search.CODE_BITS}-bit code of each "
        f"UluTrimRef so that VREF is as close as it can be to {search.TARGET_V:.3f} V at "
        f"{procedure.TRIM_TEMPERATURE_C:g} C and {procedure.TRIM_SUPPLY_V:g} V. It starts at code "
        f"{search.MID_CODE}, searches the code by successive approximation, and then measures the "
        f"trimmed VREF at supplies from {min(supplies):.2f} to {max(supplies):.2f} V and during a supply "
        "ramp. These tables give what you can expect from it over the "
        f"{samples} fixed-seed mismatch samples of each corner. The nominal run of each corner, "
        "without mismatch, is listed separately and is not part of the sample statistics.",
        "",
        describe_run(root, report) + " " + describe_core(corners),
        "",
        "## Untrimmed VREF",
        "",
        f"This is VREF at code {search.MID_CODE} before the trim. Sigma is the sample standard "
        "deviation (n - 1) over the samples that finished, as in the sign-off's untrimmed row.",
        "",
    ]

    header = ["Corner", "Samples", "Mean (V)", "Sigma (mV)", "Mean - 3 sigma (V)", "Mean + 3 sigma (V)",
              "Least (V)", "Greatest (V)", "Nominal run (V)"]
    rows = []
    for corner in corners:
        figures = stats[corner.name]
        nominal = nominal_cell(corner.nominal, "vref_untrimmed_v", 5)
        if figures is None:
            rows.append([corner.name, f"0 of {len(corner.samples)}", *["n/a"] * 6, nominal])
            continue
        rows.append([corner.name, f"{figures['count']} of {len(corner.samples)}", f"{figures['mean']:.5f}",
                     show(figures["sigma"] and figures["sigma"] * 1e3, 2), show(figures["low"], 5),
                     show(figures["high"], 5), f"{figures['least']:.5f}", f"{figures['greatest']:.5f}", nominal])
    lines += [table(header, rows), ""]

    lines += [
        "## Trim codes",
        "",
        f"The codes run from 0 to {LAST_CODE}. The margins give how many codes are left below the "
        f"lowest chosen code and above the highest one. The range margin is the smallest distance from "
        f"{search.TARGET_V:.3f} V to VREF at code 0 or code {LAST_CODE} in any sample. The distribution "
        f"counts the chosen codes in groups of {BIN_CODES}.",
        "",
    ]
    header = ["Corner", "Least", "Median", "Greatest", "Margin to 0", f"Margin to {LAST_CODE}",
              "Range margin (mV)", "Distribution", "Nominal run"]
    rows = []
    for corner in corners:
        figures = stats[corner.name]
        nominal = nominal_cell(corner.nominal, "code", 0)
        if figures is None:
            rows.append([corner.name, *["n/a"] * 7, nominal])
            continue
        rows.append([corner.name, figures["code_least"], f"{figures['code_median']:g}", figures["code_greatest"],
                     figures["below"], figures["above"], f"{figures['reach_mv']:.1f}", figures["spread"], nominal])
    lines += [table(header, rows), ""]

    lines += [
        "## Trimmed VREF",
        "",
        "The trimmed VREF is read at the trim supply. The error is vref_error_pct, the largest "
        f"deviation from {search.TARGET_V:.3f} V over the supply points and the supply ramp, in percent.",
        "",
    ]
    header = ["Corner", "Least (V)", "Greatest (V)", "Mean error (%)", "Worst error (%)", "Worst run",
              "Nominal run (V)", "Nominal run error (%)"]
    rows = []
    for corner in corners:
        figures = stats[corner.name]
        nominal = [nominal_cell(corner.nominal, "vref_trimmed_v", 5),
                   nominal_cell(corner.nominal, "vref_error_pct", 4)]
        if figures is None:
            rows.append([corner.name, *["n/a"] * 5, *nominal])
            continue
        rows.append([corner.name, f"{figures['trimmed_least']:.5f}", f"{figures['trimmed_greatest']:.5f}",
                     f"{figures['error_mean']:.4f}", f"{figures['error_worst']:.4f}", figures["worst_run"],
                     *nominal])
    lines += [table(header, rows), ""]

    lines += ["## Refused and failed runs", ""]
    stopped = [run for corner in corners for run in [corner.nominal, *corner.samples] if not run.finished]
    if stopped:
        lines += [f"The procedure refused or failed on {plural(len(stopped), 'run')}. The reason is taken from the "
                  "run's command.log. These runs are left out of the statistics above.", "",
                  table(["Run", "Reason"], [[run.name, run.reason.replace("|", "\\|")] for run in stopped]), ""]
    else:
        lines += ["The procedure finished every run, and it refused none.", ""]
    retried = [run for corner in corners for run in [corner.nominal, *corner.samples] if run.retries]
    if retried:
        lines += [f"In {plural(len(retried), 'run')} the plain operating point was refused or failed, and the procedure "
                  "retried from a power-up transient:", ""]
        lines += [f"- {run.name}: {'; '.join(run.retries)}" for run in retried]
        lines += [""]

    if histogram is not None:
        lines += ["## Histogram", "",
                  "The histogram shows the untrimmed and the trimmed VREF of the samples at each corner.", "",
                  f"![Untrimmed and trimmed VREF]({histogram})", ""]
    return "\n".join(lines)


# Draw the histogram

def draw(corners, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(6.4, 4.2), dpi=100)
    shown = [corner for corner in corners if corner.finished]
    untrimmed = {corner.name: corner.values("vref_untrimmed_v") for corner in shown}
    trimmed = {corner.name: (corner.values("vref_trimmed_v") - search.TARGET_V) * 1e3 for corner in shown}

    # Share the bins across the corners
    for axes, values, label in ((left, untrimmed, f"Untrimmed VREF at code {search.MID_CODE} (V)"),
                                (right, trimmed, f"Trimmed VREF - {search.TARGET_V:.3f} V (mV)")):
        every = np.concatenate(list(values.values()))
        bins = np.linspace(every.min(), every.max(), 16) if np.ptp(every) > 0 else 16
        for name, data in values.items():
            axes.hist(data, bins=bins, histtype="step", linewidth=1.5, label=name)
        axes.set_xlabel(label, fontsize=9)
        axes.set_ylabel("Samples", fontsize=9)
        axes.tick_params(labelsize=8)
        axes.grid(alpha=0.3)
    right.axvline(0, color="black", linewidth=0.8, linestyle="--")
    left.legend(fontsize=8)
    figure.suptitle("UluTrimRef trim over the mismatch samples", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


# Run the summary

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.summary",
                                     description="Summarise the trim bench of a sign-off output folder.")
    parser.add_argument("folder", type=Path, help="sign-off output folder, for example build/signoff/ulutrimref")
    parser.add_argument("--markdown", type=Path, help="Markdown file to write")
    parser.add_argument("--histogram", type=Path, help="PNG file to write")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples per corner")
    arguments = parser.parse_args(argv)
    corners = [name for name in arguments.corners.split(",") if name]

    try:
        if arguments.samples < 1 or not corners:
            raise SummaryError("at least one corner and one sample are needed")
        say(f"reading {arguments.folder}")
        report = read_report(arguments.folder) if arguments.folder.is_dir() else None
        runs = find_runs(arguments.folder, corners, arguments.samples)
        read = [read_corner(name, runs[name]) for name in corners]
        stats = {corner.name: statistics(corner) for corner in read}
        for corner in read:
            report_corner(corner, stats[corner.name])
        if report is None:
            say(f"{arguments.folder} holds no report.json, so the commit is not known")
        else:
            commit = find_commit(report)
            say(f"report.json records commit {commit}" if commit else "report.json records no commit")

        # Write the files only once every run has been read
        if arguments.histogram is not None:
            if not any(corner.finished for corner in read):
                raise SummaryError("no sample finished at any corner, so there is nothing to draw")
            arguments.histogram.parent.mkdir(parents=True, exist_ok=True)
            draw(read, arguments.histogram)
            say(f"wrote {arguments.histogram} ({arguments.histogram.stat().st_size // 1024} kB)")
        if arguments.markdown is not None:
            link = None
            if arguments.histogram is not None:
                link = os.path.relpath(arguments.histogram, arguments.markdown.parent)
            text = markdown(arguments.folder, report, read, stats, arguments.samples, link)
            arguments.markdown.parent.mkdir(parents=True, exist_ok=True)
            arguments.markdown.write_text(text)
            say(f"wrote {arguments.markdown}")
    except SummaryError as error:
        print(f"trim summary: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
