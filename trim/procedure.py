"""UluTrimRef trim procedure."""

import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from trim import search
from trim.spice import SimulationError, TrimBench, user_init

TRIM_SUPPLY_V = 1.8
TRIM_TEMPERATURE_C = 27.0
DC_SUPPLIES_V = (1.62, 1.71, 1.80, 1.89, 1.98)
RAMP_SUPPLIES_V = (1.62, 1.98)
# An extracted utr_refcore is placed by the schematic top level, and a flat ulutrimref is the macro itself.
LEVELS = {
    "utr_refcore": ("ip/ulutrimref.spice", "benches/working_state.inc"),
    "ulutrimref": ("benches/working_state.inc",),
}


def progress(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


@dataclass
class Setup:
    header: Path
    netlist: Path
    run_dir: Path
    corner: str
    vdd: float
    temperature: float
    seed: str
    init: list

    @classmethod
    def from_environment(cls, environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                                "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise search.TrimError(f"environment lacks {', '.join(missing)}")
        return cls(
            header=Path(environ["SIGNOFF_HEADER"]).absolute(),
            netlist=Path(environ["SIGNOFF_NETLIST"]).absolute(),
            run_dir=Path(environ["SIGNOFF_DIR"]).absolute(),
            corner=environ.get("SIGNOFF_CORNER", "?"),
            vdd=search.measured("SIGNOFF_VDD", environ["SIGNOFF_VDD"]),
            temperature=search.measured("SIGNOFF_TEMP", environ.get("SIGNOFF_TEMP")),
            seed=environ.get("SIGNOFF_SEED", "?"),
            init=user_init(environ),
        )


def bench_levels(netlist, root):
    try:
        cell = search.check_flat_core(Path(netlist).read_text())
    except OSError as error:
        raise SimulationError(f"cannot read the netlist: {error}") from None
    progress(f"the netlist carries the extracted core in {cell}")
    return [Path(root, level).absolute() for level in LEVELS[cell]]


def open_bench(setup, root):
    levels = bench_levels(setup.netlist, root)
    return TrimBench(setup.header, setup.netlist, levels, setup.run_dir, log=progress, init=setup.init)


def bring_up(bench):
    bench.code = search.MID_CODE
    bench.supply = TRIM_SUPPLY_V
    bench.temperature = TRIM_TEMPERATURE_C

    # Try the plain operating point. Keep the ngspice text of a failure out of the progress
    # lines, because the sign-off scans them for errors and the retry can still succeed.
    point = None
    try:
        point = bench.operating_point()
    except search.StateError as error:
        progress(f"plain operating point refused: {error}")
    except SimulationError:
        progress("plain operating point failed, see ngspice.log")

    # Seed the later operating points from this one, because far from 27 C or at other
    # codes a plain operating point could still fall into the dead state.
    if point is not None:
        bench.seed(bench.node_voltages())
        return point

    # Seed the operating point from the end of a power-up transient
    progress("retrying from a power-up transient")
    try:
        bench.seed(bench.power_up())
        return bench.operating_point()
    except (search.StateError, SimulationError) as error:
        raise search.TrimError(
            f"no working state at code {search.MID_CODE}, {TRIM_TEMPERATURE_C:g} C, "
            f"{TRIM_SUPPLY_V:g} V, neither from the operating point nor from the power-up "
            f"transient: {error}") from None


def trim(bench):
    point = bring_up(bench)
    progress(f"working state: vcore {point.vcore:.4f} V, VNT {point.nt:.4f} V, "
             f"VREF {point.vref:.5f} V at code {search.MID_CODE}")

    def measure(code):
        bench.code = code
        vref = bench.operating_point().vref
        progress(f"code {code:3d}: VREF {vref:.5f} V")
        return vref

    result = search.search_code(measure, search.TARGET_V, known={search.MID_CODE: point.vref})
    progress(f"chose code {result.code}: VREF {result.vref:.5f} V")
    return result


def supply_accuracy(bench, code):
    bench.code = code
    bench.temperature = TRIM_TEMPERATURE_C

    # Sweep the supply by DC
    dc = []
    for supply in DC_SUPPLIES_V:
        bench.supply = supply
        dc.append(bench.operating_point().vref)
        progress(f"{supply:.2f} V: VREF {dc[-1]:.5f} V")

    # Ramp the supply up and back down
    ramp = bench.supply_ramp(*RAMP_SUPPLIES_V)
    progress(f"supply ramp: VREF {ramp.vref.min():.5f} to {ramp.vref.max():.5f} V "
             f"over {len(ramp.time)} points")

    return {
        "vref_error_dc_pct": search.worst_error_pct(dc),
        "vref_error_tran_pct": search.worst_error_pct(ramp.vref),
        "vref_error_pct": search.worst_error_pct(dc + list(ramp.vref)),
        "vref_dc_min_v": min(dc),
        "vref_dc_max_v": max(dc),
    }


def run(main_steps, environ=None, root=None, bench_factory=open_bench):
    environ = os.environ if environ is None else environ
    root = Path.cwd() if root is None else Path(root)
    started = time.monotonic()
    home = Path.cwd()
    bench = None
    try:
        setup = Setup.from_environment(environ)
        progress(f"corner {setup.corner}, seed {setup.seed}, run folder {setup.run_dir}")
        setup.run_dir.mkdir(parents=True, exist_ok=True)

        # Work inside the run folder, because the models write check logs to the current folder.
        os.chdir(setup.run_dir)
        bench = bench_factory(setup, root)
        lines = [search.figure_line(name, value) for name, value in main_steps(bench, setup).items()]
    except (search.TrimError, SimulationError) as error:
        print(f"trim: error: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        if bench is not None:
            bench.close()
        os.chdir(home)
    print("\n".join(lines), flush=True)
    progress(f"finished in {time.monotonic() - started:.1f} s")
    return 0


def procedure_steps(bench, setup):
    result = trim(bench)
    figures = {"vref_untrimmed_v": result.untrimmed, "code": result.code,
               "vref_trimmed_v": result.vref}
    figures.update(supply_accuracy(bench, result.code))
    return figures


def main(environ=None, root=None, bench_factory=open_bench):
    return run(procedure_steps, environ, root, bench_factory)


if __name__ == "__main__":
    sys.exit(main())
