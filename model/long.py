"""Every code at every temperature, through the model."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.bench import MODEL_NAME, ModelBench, compile_model
from trim import search
from trim.spice import SimulationError

CORNERS = ("tt", "ss_cold", "ff_hot")
SUPPLIES_V = (1.62, 1.8, 1.98)
TEMPERATURE_START_C = -40
TEMPERATURE_STOP_C = 125
TEMPERATURE_STEP_C = 1
STEP_LIMIT_MV = 2.5
TC_LIMIT_PPM = 300
ERROR_LIMIT_PCT = 1.0


def progress(message):
    print(f"model-long: {message}", file=sys.stderr, flush=True)


def temperatures():
    return np.arange(TEMPERATURE_START_C, TEMPERATURE_STOP_C + 0.5 * TEMPERATURE_STEP_C, TEMPERATURE_STEP_C)


def sweep(model, code, supply):
    model.code = code
    model.supply = supply
    values = model.temperature_sweep(TEMPERATURE_START_C, TEMPERATURE_STOP_C, TEMPERATURE_STEP_C)
    if len(values) != len(temperatures()):
        raise SimulationError(f"the temperature sweep at code {code} gave {len(values)} points")
    return values


def corner_table(model):
    # table[supply][code] holds VREF over temperature
    return {supply: np.array([sweep(model, code, supply) for code in range(search.CODE_COUNT)])
            for supply in SUPPLIES_V}


def judge(corner, table, model):
    grid = temperatures()
    nominal = table[1.8]
    failures = []

    # Trim the model at 27 C, 1.8 V the way the production procedure does
    model.temperature = 27.0
    model.supply = 1.8

    def measure(code):
        model.code = code
        return model.operating_point().vref

    chosen = search.search_code(measure, search.TARGET_V)
    code = chosen.code

    # Steps at 27 C against the specification, and over every temperature as a record
    steps = 1e3 * np.diff(nominal, axis=0)
    at_trim = steps[:, grid == 27.0][:, 0]
    if at_trim.max() > STEP_LIMIT_MV:
        failures.append(f"{corner}: step {at_trim.max():.3f} mV at 27 C from code {int(at_trim.argmax())}")
    worst_step = float(steps.max())
    least_step = float(steps.min())
    where_worst = np.unravel_index(int(steps.argmax()), steps.shape)
    where_least = np.unravel_index(int(steps.argmin()), steps.shape)
    if least_step <= 0:
        failures.append(f"{corner}: the curve is not monotonic, step {least_step:.3f} mV from code "
                        f"{where_least[0]} at {grid[where_least[1]]:g} C")
    wide = grid[np.any(steps > STEP_LIMIT_MV, axis=0)]
    wide_from = float(wide.min()) if len(wide) else None

    # TC at every code, and at the trimmed one
    tc = np.array([search.box_tc_ppm(list(grid), list(row)) for row in nominal])
    if tc[code] > TC_LIMIT_PPM:
        failures.append(f"{corner}: TC {tc[code]:.1f} ppm/C at the trimmed code {code}")

    # Error over supply at 27 C as the specification takes it, and the whole band as a record
    at_27 = np.array([table[supply][code][grid == 27.0][0] for supply in SUPPLIES_V])
    error = 100 * float(np.max(np.abs(at_27 - search.TARGET_V))) / search.TARGET_V
    if error > ERROR_LIMIT_PCT:
        failures.append(f"{corner}: error {error:.3f} % over supply at 27 C at code {code}")
    values = np.concatenate([table[supply][code] for supply in SUPPLIES_V])
    band = 100 * float(np.max(np.abs(values - search.TARGET_V))) / search.TARGET_V

    summary = {
        "corner": corner, "code": code, "vref_27": chosen.vref, "tc": float(tc[code]),
        "tc_best": float(tc.min()), "tc_best_code": int(tc.argmin()), "error": error, "band": band,
        "step_27": float(at_trim.max()), "wide_from": wide_from,
        "step_max": worst_step, "step_max_at": (int(where_worst[0]), float(grid[where_worst[1]])),
        "step_min": least_step, "step_min_at": (int(where_least[0]), float(grid[where_least[1]])),
        "reach_down": 1e3 * float(chosen.vref - nominal[0][grid == 27][0]),
        "reach_up": 1e3 * float(nominal[-1][grid == 27][0] - chosen.vref),
    }
    progress(f"{corner}: code {code}, TC {tc[code]:.1f} ppm/C, error {error:.3f} % at 27 C, steps "
             f"{least_step:.3f} to {worst_step:.3f} mV, {len(failures)} failures")
    return summary, failures


def commit_of(folder):
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True, cwd=folder).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def write_report(path, fit_dir, summaries, failures):
    grid = temperatures()
    lines = [
        "Model sweep of every code at every temperature",
        "==============================================",
        "",
        f"These figures come from the Verilog-A model alone, with the parameters that the model bench "
        f"fitted to the macro with its extracted core, buffer and start-up in {fit_dir} "
        f"(commit {commit_of(Path.cwd())}). The model "
        f"ran every one of the {search.CODE_COUNT} codes from {grid[0]:g} to {grid[-1]:g} C in steps of "
        f"{TEMPERATURE_STEP_C} C at {', '.join(f'{v:g}' for v in SUPPLIES_V)} V. It was trimmed at 27 C "
        "and 1.8 V by the production search. The run is `make model-long` and is not part of CI.",
        "",
        "=========  ====  ======  ============  =======  =======  ==========  =========  ============  ===========",
        "Corner     Code  TC       Best TC      Error    Band     Reach      Step 27 C  Largest step  Least step",
        "=========  ====  ======  ============  =======  =======  ==========  =========  ============  ===========",
    ]
    for item in summaries:
        lines.append(
            f"{item['corner']:<9}  {item['code']:<4}  {item['tc']:<6.1f}  "
            f"{item['tc_best']:5.1f} at {item['tc_best_code']:<3}  {item['error']:<7.3f}  {item['band']:<7.3f}  "
            f"-{item['reach_down']:<3.0f} +{item['reach_up']:<4.0f}  {item['step_27']:<9.3f}  "
            f"{item['step_max']:<12.3f}  {item['step_min']:.3f}")
    lines += ["=========  ====  ======  ============  =======  =======  ==========  =========  ============  ===========", ""]
    lines += [
        "TC is the box TC in ppm/C at the trimmed code, and Best TC the lowest over all codes with its code. "
        "Error is the worst VREF error in % over supply at 27 C, as the specification takes it, and Band "
        "the same over supply and temperature together. Reach is the span in mV from the trimmed VREF "
        "to codes 0 and 127 at 27 C. Steps are in mV, at 27 C and then over every temperature.", ""]
    for item in summaries:
        if item["wide_from"] is not None:
            lines.append(
                f"At {item['corner']} the steps pass {STEP_LIMIT_MV} mV from {item['wide_from']:g} C up. "
                f"The largest is {item['step_max']:.3f} mV from code {item['step_max_at'][0]} at "
                f"{item['step_max_at'][1]:g} C. The specification limits the step at 27 C only.")
    lines.append("")
    lines += ["Failures", "--------", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fit_dir", type=Path, help="model bench runs, one folder a corner")
    parser.add_argument("report", type=Path)
    parser.add_argument("--work", type=Path, default=Path("build/model-long/work"))
    arguments = parser.parse_args(argv)

    summaries, failures = [], []
    try:
        for corner in CORNERS:
            card = arguments.fit_dir / corner / "ulutrimref_model.lib"
            if not card.is_file():
                raise SimulationError(f"{card} is missing, so the model has no parameters at {corner}")
            if MODEL_NAME not in card.read_text():
                raise SimulationError(f"{card} holds no model {MODEL_NAME}")
            work = arguments.work / corner
            work.mkdir(parents=True, exist_ok=True)
            model = ModelBench(compile_model(work), card.absolute(), work)
            try:
                progress(f"{corner}: sweeping {search.CODE_COUNT} codes at {len(SUPPLIES_V)} supplies")
                summary, found = judge(corner, corner_table(model), model)
            finally:
                model.close()
            summaries.append(summary)
            failures += found
    except (SimulationError, search.TrimError) as error:
        progress(f"error: {error}")
        return 1
    write_report(arguments.report, arguments.fit_dir, summaries, failures)
    progress(f"wrote {arguments.report} with {len(failures)} failures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
