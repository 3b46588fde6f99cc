"""Loop-break netlist tests"""

import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("loopbreak", ROOT / "benches" / "loopbreak.py")
loopbreak = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loopbreak)

GOOD_LOG = """\
vcore_dc = 9.0283719588e-01
nt_dc = 1.2369684972e-01
vout_dc = 9.0282352012e-01
state_dc = 1.0000000000e+00
crossing 459411 Hz, margin 88.4172 deg
lf_gain_db = 71.7549
crossings = 1
ugf_hz = 459411
pm_deg = 88.4172
gain_margin_db = 20.0288
"""


def flat(name):
    return loopbreak.macro_from((CASES / name).read_text())


def tokens_named(cell, name):
    return next(tokens for tokens in cell.lines if tokens[0] == name)


# Derive the nets from the schematic

def test_loop_nets_come_from_the_schematic():
    assert loopbreak.loop_nets() == ("VREF", "xbuf_s1", 2)


# Open the loop in a flat macro

def test_flat_pair_gates_move_to_a_new_port():
    macro = flat("macro_flat.spice")
    opened, devices = loopbreak.open_loop(macro, "VREF", "xbuf_s1", 2)
    assert [macro.lines[index][0] for index in devices] == ["X4", "X7"]
    assert opened.name == loopbreak.OPEN_CELL
    assert opened.ports == [*macro.ports, "inn"]
    assert tokens_named(opened, "X4")[1:5] == ["xbuf_tail", "inn", "xbuf_s1", "VSS"]
    assert tokens_named(opened, "X7")[1:5] == ["xbuf_s1", "inn", "xbuf_tail", "VSS"]
    changed = [old for old, new in zip(macro.lines, opened.lines) if old != new]
    assert [tokens[0] for tokens in changed] == ["X4", "X7"]
    assert tokens_named(opened, "X11")[-1] == "m=1"


def test_pair_is_found_by_nets_not_by_names():
    text = (CASES / "macro_flat.spice").read_text().replace("X4 ", "X40 ").replace("X7 ", "X4 ")
    macro = loopbreak.macro_from(text)
    _, devices = loopbreak.open_loop(macro, "VREF", "xbuf_s1", 2)
    assert sorted(macro.lines[index][0] for index in devices) == ["X4", "X40"]


def test_flat_macro_without_pair_is_refused():
    with pytest.raises(loopbreak.LoopError, match="no device .* gate on VREF and xbuf_s1"):
        loopbreak.open_loop(flat("macro_flat_no_pair.spice"), "VREF", "xbuf_s1", 2)


def test_pair_of_another_size_is_refused():
    extra = "X13 xbuf_s1 VREF xbuf_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2\n.ends"
    text = (CASES / "macro_flat.spice").read_text().replace(".ends", extra)
    with pytest.raises(loopbreak.LoopError, match="3 devices .* the drawn pair has 2"):
        loopbreak.open_loop(loopbreak.macro_from(text), "VREF", "xbuf_s1", 2)


def test_taken_port_name_is_refused():
    text = (CASES / "macro_flat.spice").read_text().replace("xbuf_nb", "inn")
    with pytest.raises(loopbreak.LoopError, match="already has a net inn"):
        loopbreak.open_loop(loopbreak.macro_from(text), "VREF", "xbuf_s1", 2)


# Flatten the blocks as the top level places them

def test_blocks_are_flattened_with_instance_prefixes():
    macro = flat("macro_blocks.spice")
    assert macro.name == "ulutrimref"
    assert macro.ports == ["VDD", "VSS", *(f"TRIM{index}" for index in range(7)), "VREF", "PD"]
    assert tokens_named(macro, "Xxbuf_X0")[1:6] == ["xbuf_s1", "VREF", "xbuf_tail", "VSS",
                                                     "sky130_fd_pr__nfet_01v8_lvt"]
    assert tokens_named(macro, "Xxbuf_X2")[2] == "vcore"
    assert tokens_named(macro, "Cxbuf_C0")[1:] == ["VREF", "xbuf_s1", "1.62f"]
    assert tokens_named(macro, "Xxref_xptat_XMN3")[1:4] == ["pb", "pb", "xref_vs"]
    assert tokens_named(macro, "Xxpower_XPH")[1] == "vdda"
    models = {tokens[-1] for tokens in macro.lines if tokens[0][0] in "xX" and "=" not in tokens[-1]}
    assert not {"utr_power", "utr_refcore", "utr_ptat", "utr_startup", "utr_buffer", "utr_wireload"} & models


def test_flattened_blocks_open_like_a_flat_macro():
    _, devices = loopbreak.open_loop(flat("macro_blocks.spice"), "VREF", "xbuf_s1", 2)
    assert len(devices) == 2


def test_missing_block_is_refused():
    text = (CASES / "macro_blocks.spice").read_text()
    text = text[:text.index("* utr_startup")] + text[text.index("* utr_refcore"):]
    with pytest.raises(loopbreak.LoopError, match="instantiates utr_startup, which neither"):
        loopbreak.macro_from(text)


def test_block_parameters_are_refused():
    text = (CASES / "macro_blocks.spice").read_text().replace(
        ".subckt utr_ptat VDD VSS VCORE PB PC VS", ".subckt utr_ptat VDD VSS VCORE PB PC VS mult=1")
    with pytest.raises(loopbreak.LoopError, match="passes parameters to utr_ptat"):
        loopbreak.macro_from(text)


# Read the run

def test_log_gives_figures():
    figures = loopbreak.read_log(GOOD_LOG, 0)
    assert figures["pm_deg"] == pytest.approx(88.4172)
    assert figures["crossings"] == 1
    assert figures["gain_margin_db"] == pytest.approx(20.0288)


@pytest.mark.parametrize("log, status, words", [
    (GOOD_LOG.replace("state_dc = 1.0000000000e+00", "state_dc = 0.0000000000e+00"), 0, "working-state"),
    ("stability: the operating point has no working generator, no figure\n", 1, "no working generator"),
    (GOOD_LOG.replace("pm_deg = 88.4172\n", ""), 0, "printed no pm_deg"),
    (GOOD_LOG + "Error: unknown subckt: xdut\n", 0, "ngspice reported"),
    ("Note: Transient op started\n" + GOOD_LOG, 0, "transient fallback"),
    (GOOD_LOG, 1, "status 1"),
    (GOOD_LOG.replace("ugf_hz = 459411", "ugf_hz = 4.59e+O5"), 0, "not a number"),
])
def test_log_is_refused(log, status, words):
    with pytest.raises(loopbreak.LoopError, match=words):
        loopbreak.read_log(log, status)


def test_missing_gain_margin_is_not_a_refusal():
    log = GOOD_LOG.replace("gain_margin_db = 20.0288\n",
                           "stability: the phase never reaches -180 degrees, no gain margin\n")
    assert "gain_margin_db" not in loopbreak.read_log(log, 0)


# Run the command around a stand-in ngspice

def environment(tmp_path, netlist, header=".param vdd=1.8\n.param cload=33p\n"):
    (tmp_path / "header.spice").write_text(header)
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(CASES / netlist),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt", "SIGNOFF_CLOAD": "33p"}


def stand_in(log, status=0):
    def run(command, cwd, stdout, stderr):
        assert command[:2] == ["ngspice", "-b"]
        stdout.write(log)
        return subprocess.CompletedProcess(command, status)
    return run


def test_command_writes_the_opened_netlist(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(loopbreak.subprocess, "run", stand_in(GOOD_LOG))
    assert loopbreak.main(environment(tmp_path, "macro_flat.spice")) == 0
    assert "pm_deg = 88.4172" in capsys.readouterr().out
    opened = (tmp_path / "run" / "open_loop.spice").read_text()
    assert ".subckt ulutrimref_open VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VREF PD inn" in opened
    deck = (tmp_path / "run" / "loop.sp").read_text()
    assert f".include {CASES / 'macro_flat.spice'}" in deck
    assert ".param code=64" in deck
    assert "Vinj inn out dc 0 ac 1" in deck


def test_command_keeps_the_row_code(tmp_path, monkeypatch):
    monkeypatch.setattr(loopbreak.subprocess, "run", stand_in(GOOD_LOG))
    environ = environment(tmp_path, "macro_flat.spice", ".param vdd=1.8\n.param cload=33p\n.param code=127\n")
    assert loopbreak.main(environ) == 0
    assert ".param code=" not in (tmp_path / "run" / "loop.sp").read_text()


@pytest.mark.parametrize("netlist, header, log, words", [
    ("macro_flat_no_pair.spice", None, GOOD_LOG, "no device of ulutrimref"),
    ("macro_flat.spice", ".param vdd=1.8\n", GOOD_LOG, "sets no cload"),
    ("macro_flat.spice", None, "stability: the loop gain never crosses unity, no figure\n", "never crosses"),
])
def test_command_fails_without_figures(tmp_path, capsys, monkeypatch, netlist, header, log, words):
    monkeypatch.setattr(loopbreak.subprocess, "run", stand_in(log, 1))
    environ = environment(tmp_path, netlist, *([header] if header else []))
    assert loopbreak.main(environ) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert words in output.err
