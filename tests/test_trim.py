"""Trim procedure tests."""

import csv
import shutil
from pathlib import Path

import numpy as np
import pytest

from trim import procedure, search, spice, tc
from trim.spice import Point, Ramp, SimulationError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def load_curve(name):
    with open(CASES / name, newline="") as handle:
        rows = list(csv.DictReader(handle))
    return {int(row["code"]): float(row["vref_v"]) for row in rows}


def counting(curve):
    calls = []

    def measure(code):
        calls.append(code)
        return curve[code]

    return measure, calls


# Check the code search

def test_search_finds_known_code():
    curve = load_curve("trim_curve_typical.csv")
    measure, calls = counting(curve)
    result = search.search_code(measure)
    assert result.code == 72
    assert result.vref == pytest.approx(0.900464, abs=1e-6)
    assert result.untrimmed == pytest.approx(0.8878, abs=1e-6)
    assert abs(result.vref - 0.9) < 0.5e-3
    assert result.code == min(curve, key=lambda code: abs(curve[code] - 0.9))
    assert len(set(calls)) <= 12


def test_search_uses_known_mid_code():
    curve = load_curve("trim_curve_typical.csv")
    measure, calls = counting(curve)
    search.search_code(measure, known={64: curve[64]})
    assert 64 not in calls


def test_search_picks_upper_neighbour_when_closer():
    curve = {code: 0.8 + 1.6e-3 * code for code in range(128)}
    curve = {code: value + (0.9 - 0.8 - 1.6e-3 * 62.3) for code, value in curve.items()}
    measure, _ = counting(curve)
    assert search.search_code(measure).code == 62
    shifted = {code: value - 1.0e-3 for code, value in curve.items()}
    measure, _ = counting(shifted)
    assert search.search_code(measure).code == 63


def test_search_refuses_swapped_polarity():
    curve = load_curve("trim_curve_typical.csv")
    swapped = {code: curve[127 - code] for code in curve}
    measure, _ = counting(swapped)
    with pytest.raises(search.CurveError, match="polarity"):
        search.search_code(measure)


@pytest.mark.parametrize("offset", [0.12, -0.12])
def test_search_refuses_target_out_of_reach(offset):
    curve = {code: value + offset for code, value in load_curve("trim_curve_typical.csv").items()}
    measure, _ = counting(curve)
    with pytest.raises(search.CurveError, match="outside the trim range"):
        search.search_code(measure)


def test_search_refuses_falling_step_near_code():
    measure, _ = counting(load_curve("trim_curve_kink.csv"))
    with pytest.raises(search.CurveError, match="falls from .* code 71 .* code 72"):
        search.search_code(measure)


def test_search_refuses_large_step_near_code():
    measure, _ = counting(load_curve("trim_curve_jump.csv"))
    with pytest.raises(search.CurveError, match="step from code 71 to 72 is 7.59 mV"):
        search.search_code(measure)


@pytest.mark.parametrize("jump, accepted", [(3.1e-3, True), (3.4e-3, False)])
def test_search_step_limit(jump, accepted):
    curve = {code: 0.8 + 1.6e-3 * code + (jump if code >= 61 else 0) for code in range(128)}
    measure, _ = counting(curve)
    if accepted:
        assert search.search_code(measure).code == 61
    else:
        with pytest.raises(search.CurveError, match="step from code 60 to 61 is 5.00 mV"):
            search.search_code(measure)


def test_search_ignores_far_step():
    curve = {code: 0.8 + 1.6e-3 * code + (6e-3 if code >= 100 else 0) for code in range(128)}
    measure, _ = counting(curve)
    assert search.search_code(measure).code == 62


@pytest.mark.parametrize("bad", [None, float("nan"), "0.9O", float("inf")])
def test_search_refuses_missing_or_garbled_value(bad):
    curve = dict(load_curve("trim_curve_typical.csv"))
    curve[96] = bad
    measure, _ = counting(curve)
    with pytest.raises(search.TrimError, match="code 96"):
        search.search_code(measure)


# Check the working state

def test_state_accepts_working_point():
    search.check_state(1.0, 0.89, 0.11)
    search.check_state(0.5, 0.6, 0.03)


@pytest.mark.parametrize("state", [0.0, 0.49])
def test_state_refuses_dead_point(state):
    with pytest.raises(search.StateError, match="working current"):
        search.check_state(state, 0.4, 0.0)


def test_state_refuses_unmeasured_node():
    with pytest.raises(search.TrimError, match="not measured"):
        search.check_state(1.0, None, 0.06)
    with pytest.raises(search.TrimError, match="not finite"):
        search.check_state(float("nan"), 0.9, 0.1)


# Check that the core is the extracted one

def test_flat_core_accepted():
    assert search.check_flat_core((CASES / "trim_core_flat.spice").read_text()) == "utr_refcore"
    assert search.check_flat_core((CASES / "trim_leaves.spice").read_text()) == "utr_refcore"


def test_flat_macro_accepted():
    assert search.check_flat_core((CASES / "macro_flat.spice").read_text()) == "ulutrimref"
    schematic_core = (ROOT / "ip" / "utr_refcore.spice").read_text()
    text = schematic_core + (CASES / "macro_flat.spice").read_text()
    assert search.check_flat_core(text) == "ulutrimref"


MACRO_SCHEMATIC = (ROOT / "ip" / "ulutrimref.spice").read_text()


@pytest.mark.parametrize("text, words", [
    ((ROOT / "ip" / "utr_refcore.spice").read_text(), "instantiates utr_ptat"),
    ("* no core\n.subckt utr_buffer a b\n.ends\n", "neither a flat ulutrimref nor utr_refcore"),
    (".subckt utr_refcore VDD VSS\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n", "no .ends"),
    (".subckt utr_refcore VDD VSS\n* nothing drawn\n.ends\n", "utr_refcore is empty"),
    (MACRO_SCHEMATIC + (CASES / "trim_core_flat.spice").read_text(), "ulutrimref instantiates utr_power"),
    (MACRO_SCHEMATIC + (ROOT / "ip" / "utr_refcore.spice").read_text(), "not the flat extraction"),
    (".subckt ulutrimref VDD VSS VREF\n.ends\n", "ulutrimref is empty"),
])
def test_flat_core_refused(text, words):
    with pytest.raises(search.TrimError, match=words):
        search.check_flat_core(text)


@pytest.mark.parametrize("netlist, levels", [
    ("trim_core_flat.spice", ["ip/ulutrimref.spice", "benches/working_state.inc"]),
    ("macro_flat.spice", ["benches/working_state.inc"]),
])
def test_bench_levels_follow_the_netlist(netlist, levels):
    found = procedure.bench_levels(CASES / netlist, ROOT)
    assert found == [ROOT / level for level in levels]
    assert all(path.is_file() for path in found)


def test_bench_levels_refuse_a_schematic_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "ip" / "utr_refcore.spice").read_text())
    with pytest.raises(search.TrimError, match="schematic"):
        procedure.bench_levels(netlist, ROOT)
    with pytest.raises(SimulationError, match="cannot read"):
        procedure.bench_levels(tmp_path / "missing.spice", ROOT)


def test_pins_follow_code():
    search.check_pins(69, [1.8, 0, 1.8, 0, 0, 0, 1.8], 1.8)
    with pytest.raises(search.TrimError, match="TRIM6 .* high"):
        search.check_pins(64, [0, 0, 0, 0, 0, 0, 0], 1.8)
    with pytest.raises(search.TrimError, match="TRIM0 .* low"):
        search.check_pins(64, [1.8, 0, 0, 0, 0, 0, 1.8], 1.8)


# Check the figures

@pytest.mark.parametrize("values, expected", [
    ([0.895, 0.902], 0.5 / 0.9),
    ([0.902, 0.895], 0.5 / 0.9),
    ([0.898, 0.904], 0.4 / 0.9),
    ([0.904, 0.898], 0.4 / 0.9),
    ([0.9], 0.0),
])
def test_worst_error_in_both_orders(values, expected):
    assert search.worst_error_pct(values) == pytest.approx(expected, rel=1e-9)


def test_worst_error_refuses_empty_or_garbled():
    with pytest.raises(search.TrimError):
        search.worst_error_pct([])
    with pytest.raises(search.TrimError):
        search.worst_error_pct([0.9, float("nan")])


TEMPERATURES = [-40, 27, 125]


@pytest.mark.parametrize("values", [
    [0.895, 0.900, 0.902],
    [0.902, 0.900, 0.895],
])
def test_box_tc_in_both_orders(values):
    expected = (0.902 - 0.895) / 0.900 / 165 * 1e6
    assert search.box_tc_ppm(TEMPERATURES, values) == pytest.approx(expected, rel=1e-9)


def test_box_tc_with_inner_extremes():
    temperatures = [-40, 0, 27, 60, 125]
    values = [0.899, 0.903, 0.901, 0.894, 0.898]
    expected = (0.903 - 0.894) / 0.901 / 165 * 1e6
    assert search.box_tc_ppm(temperatures, values) == pytest.approx(expected, rel=1e-9)
    assert search.box_tc_ppm(temperatures[::-1], values[::-1]) == pytest.approx(expected, rel=1e-9)


def test_box_tc_refuses_bad_sweep():
    with pytest.raises(search.TrimError, match="27"):
        search.box_tc_ppm([-40, 125], [0.9, 0.9])
    with pytest.raises(search.TrimError):
        search.box_tc_ppm([-40, 27, 125], [0.9, None, 0.9])


def test_figure_lines():
    assert search.figure_line("code", 69) == "code = 69"
    assert search.figure_line("vref_untrimmed_v", 0.8912964) == "vref_untrimmed_v = 0.891296"
    with pytest.raises(search.TrimError):
        search.figure_line("tc_ppm", float("nan"))


# Check the ngspice output screening

def read_log(name):
    return (CASES / name).read_text().splitlines()


def test_screen_flags_failed_op():
    errors = spice.error_lines(read_log("trim_log_failed_op.txt"))
    assert any("aborted" in line for line in errors)
    assert any("DC solution failed" in line for line in errors)
    assert not any("gmin stepping failed" in line for line in errors)


def test_screen_passes_stepped_op():
    lines = read_log("trim_log_stepped_op.txt")
    assert spice.error_lines(lines) == []
    assert spice.analysis_temperature(lines) == -40.0


def test_screen_flags_bad_deck():
    errors = spice.error_lines(read_log("trim_log_bad_deck.txt"))
    assert len(errors) == 2


def test_missing_temperature_report_is_an_error():
    with pytest.raises(SimulationError):
        spice.analysis_temperature(["stdout No. of Data Rows : 1"])


def test_user_init_replays_spiceinit(tmp_path):
    (tmp_path / ".spiceinit").write_text("* sign-off start-up\nset num_threads=1\n\nset ngbehavior=hsa\n")
    assert spice.user_init({"SPICE_USERINIT_DIR": str(tmp_path)}) == ["set num_threads=1", "set ngbehavior=hsa"]
    assert spice.user_init({}) == []
    with pytest.raises(SimulationError, match="no .spiceinit"):
        spice.user_init({"SPICE_USERINIT_DIR": str(tmp_path / "missing")})


# Run the procedure on a model bench

class ModelBench:
    def __init__(self, offset=-8.7e-3, dead=False, starts=True, fail_at=None, garble_at=None):
        self.code = 64
        self.supply = 1.8
        self.temperature = 27.0
        self.offset = offset
        self.dead = dead
        self.starts = starts
        self.fail_at = fail_at
        self.garble_at = garble_at
        self.points = 0
        self.closed = False

    def vref(self, code, supply, temperature):
        return (0.9 + self.offset + 1.6e-3 * (code - 64) + 2e-3 * (supply - 1.8)
                - 2e-6 * (temperature - 27) ** 2)

    def operating_point(self):
        self.points += 1
        if self.points == self.fail_at:
            raise SimulationError("ngspice failed on op: op simulation(s) aborted")
        vref = self.vref(self.code, self.supply, self.temperature)
        if self.points == self.garble_at:
            vref = float("nan")
        pins = [self.supply * search.bit(self.code, index) for index in range(7)]
        if self.dead:
            search.check_state(0.0, 0.4, 0.0)
        search.check_pins(self.code, pins, self.supply)
        return Point(vref=search.measured("VREF", vref), vcore=0.89, nt=0.118,
                     supply=self.supply, pins=pins)

    def power_up(self):
        if not self.starts:
            search.check_state(0.0, 0.4, 0.0)
        return {"xdut.vcore": 0.89}

    def node_voltages(self):
        return {"xdut.vcore": 0.89}

    def seed(self, nodesets):
        assert nodesets
        self.dead = False

    def supply_ramp(self, low, high):
        time = np.linspace(0, 80e-6, 81)
        supply = np.interp(time, [0, 5e-6, 35e-6, 45e-6, 75e-6, 80e-6], [low, low, high, high, low, low])
        vref = np.array([self.vref(self.code, value, self.temperature) for value in supply])
        vref[40] -= 1.5e-3
        return Ramp(time=time, supply=supply, vref=vref)

    def rejection_db(self, frequency):
        self.operating_point()
        gain = 2e-3 if frequency < 1e3 else 2e-2
        return -20 * np.log10(gain)

    def close(self):
        self.closed = True


def environment(tmp_path, vdd="1.8"):
    return {
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"),
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": vdd,
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "1",
    }


def figures(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def run_model(module, tmp_path, capsys, bench, vdd="1.8"):
    code = module.main(environment(tmp_path, vdd), tmp_path, lambda setup, root: bench)
    output = capsys.readouterr()
    return code, figures(output.out), output.err


def test_procedure_on_model_bench(tmp_path, capsys):
    bench = ModelBench()
    code, found, _ = run_model(procedure, tmp_path, capsys, bench)
    assert code == 0
    assert found["code"] == 69
    assert found["vref_untrimmed_v"] == pytest.approx(0.8913, abs=1e-9)
    assert found["vref_trimmed_v"] == pytest.approx(0.8993, abs=1e-9)
    assert found["vref_error_dc_pct"] == pytest.approx((0.9 - 0.89894) / 0.9 * 100, rel=1e-5)
    assert found["vref_error_pct"] > found["vref_error_dc_pct"]
    assert found["vref_error_pct"] == pytest.approx(found["vref_error_tran_pct"])
    assert bench.closed
    assert bench.points == 9 + len(procedure.DC_SUPPLIES_V)


def test_procedure_powers_up_dead_loop(tmp_path, capsys):
    code, found, err = run_model(procedure, tmp_path, capsys, ModelBench(dead=True))
    assert code == 0
    assert found["code"] == 69
    assert "power-up transient" in err


@pytest.mark.parametrize("model, words", [
    (dict(dead=True, starts=False), "no working state"),
    (dict(fail_at=5), "aborted"),
    (dict(garble_at=12), "not finite"),
])
def test_procedure_stops_without_figure(tmp_path, capsys, model, words):
    code, found, err = run_model(procedure, tmp_path, capsys, ModelBench(**model))
    assert code == 1
    assert found == {}
    assert words in err


def test_procedure_stops_when_out_of_reach(tmp_path, capsys):
    code, found, err = run_model(procedure, tmp_path, capsys, ModelBench(offset=0.15))
    assert code == 1
    assert "outside the trim range" in err


def test_procedure_needs_environment(tmp_path, capsys):
    environ = environment(tmp_path)
    del environ["SIGNOFF_NETLIST"]
    code = procedure.main(environ, tmp_path, lambda setup, root: ModelBench())
    assert code == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_tc_on_model_bench(tmp_path, capsys):
    code, found, _ = run_model(tc, tmp_path, capsys, ModelBench(), vdd="1.62")
    assert code == 0
    assert found["code"] == 69
    nominal = 0.9 - 8.7e-3 + 1.6e-3 * 5 + 2e-3 * (1.62 - 1.8)
    assert found["vref_27_v"] == pytest.approx(nominal, abs=1e-9)
    assert found["vref_125_v"] == pytest.approx(nominal - 2e-6 * 98 ** 2, abs=1e-9)
    assert found["vref_m40_v"] == pytest.approx(nominal - 2e-6 * 67 ** 2, abs=1e-9)
    expected = 2e-6 * 98 ** 2 / nominal / 165 * 1e6
    assert found["tc_ppm"] == pytest.approx(expected, rel=1e-5)
    assert found["psrr_dc_db"] == pytest.approx(53.98, abs=0.01)
    assert found["psrr_100k_db"] == pytest.approx(33.98, abs=0.01)


# Run ngspice on a behavioural stand-in

def standin_root(tmp_path, start):
    root = tmp_path / "root"
    (root / "ip").mkdir(parents=True)
    (root / "benches").mkdir()
    shutil.copy(CASES / "trim_top.spice", root / "ip" / "ulutrimref.spice")
    shutil.copy(ROOT / "benches" / "working_state.inc", root / "benches" / "working_state.inc")
    header = (CASES / "trim_header.spice").read_text()
    (root / "header.spice").write_text(header.replace("standin_start=1", f"standin_start={start}"))
    return root


def standin_environment(root, run, vdd="1.8"):
    return {
        "SIGNOFF_HEADER": str(root / "header.spice"),
        "SIGNOFF_NETLIST": str(CASES / "trim_leaves.spice"),
        "SIGNOFF_DIR": str(root / run),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": vdd,
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "1",
    }


def test_ngspice_on_standin(tmp_path, capsys):
    root = standin_root(tmp_path, start=1)

    # Trim a stand-in whose plain operating point is dead
    assert procedure.main(standin_environment(root, "trim"), root) == 0
    output = capsys.readouterr()
    found = figures(output.out)
    assert "power-up transient" in output.err
    assert found["code"] == 69
    assert found["vref_untrimmed_v"] == pytest.approx(0.891296, abs=2e-6)
    assert found["vref_trimmed_v"] == pytest.approx(0.899296, abs=2e-6)
    assert found["vref_error_dc_pct"] == pytest.approx(0.1181, abs=2e-4)
    assert found["vref_error_tran_pct"] == pytest.approx(0.1575, abs=2e-3)
    assert found["vref_error_pct"] == max(found["vref_error_dc_pct"], found["vref_error_tran_pct"])
    assert list((root / "trim").glob("trim_bench_*.cir"))

    # Sweep the temperature at the low supply
    assert tc.main(standin_environment(root, "tc", vdd="1.62"), root) == 0
    found = figures(capsys.readouterr().out)
    assert found["code"] == 69
    assert found["vref_27_v"] == pytest.approx(0.898936, abs=2e-6)
    assert found["vref_125_v"] < found["vref_m40_v"] < found["vref_27_v"]
    assert found["tc_ppm"] == pytest.approx(151.0, abs=0.5)
    assert found["psrr_dc_db"] == pytest.approx(53.98, abs=0.05)

    # At 100 kHz the kick capacitor of the stand-in couples the ripple into the loop too
    assert found["psrr_100k_db"] == pytest.approx(34.59, abs=0.1)

    # Trim a stand-in that starts by DC
    live = standin_root(tmp_path / "live", start=2)
    assert procedure.main(standin_environment(live, "trim"), live) == 0
    output = capsys.readouterr()
    assert "power-up" not in output.err
    assert figures(output.out)["code"] == 69
    # The plain deck, the seeded deck, and the seeded deck again without KLU, which refuses a
    # nodeset of the stand-in ("KLU mode cannot create a new element")
    assert len(list((live / "trim").glob("trim_bench_*.cir"))) == 3
    assert "reloading with the default solver" in output.err
    assert ".option klu" not in (live / "trim" / "trim_bench_3.cir").read_text()

    # Refuse a stand-in that never starts
    dead = standin_root(tmp_path / "dead", start=0)
    assert procedure.main(standin_environment(dead, "trim"), dead) == 1
    assert "no working state" in capsys.readouterr().err

    # Refuse a schematic core
    schematic = standin_root(tmp_path / "schematic", start=1)
    environ = standin_environment(schematic, "trim")
    environ["SIGNOFF_NETLIST"] = str(ROOT / "ip" / "utr_refcore.spice")
    assert procedure.main(environ, schematic) == 1
    assert "not the extracted layout" in capsys.readouterr().err

    # Refuse a netlist that does not parse
    broken = standin_root(tmp_path / "broken", start=1)
    (broken / "ip" / "ulutrimref.spice").write_text(
        (CASES / "trim_top.spice").read_text().replace("utr_buffer", "utr_missing"))
    assert procedure.main(standin_environment(broken, "trim"), broken) == 1
    assert "unknown subckt" in capsys.readouterr().err
