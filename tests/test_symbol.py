"""Schematic symbol tests."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).parents[1]
SYMBOL = ROOT / "xschem" / "ulutrimref.sym"
SHEET = Path(__file__).parent / "cases" / "ulutrimref_sheet.sch"

DIRECTIONS = {"VDD": "inout", "VSS": "inout", "VREF": "out", "PD": "in"}
DIRECTIONS.update({f"TRIM{bit}": "in" for bit in range(7)})

SHEET_NETS = {"VDD": "vdd_ana", "VSS": "vss_ana", "VREF": "vref", "PD": "ref_pd"}
SHEET_NETS.update({f"TRIM{bit}": f"ref_trim{bit}" for bit in range(7)})

COMPLAINT = re.compile(r"error|warning|not found|missing|unable", re.IGNORECASE)


def subckt_pins():
    text = (ROOT / "ip" / "ulutrimref.spice").read_text()
    match = re.search(r"^\.subckt\s+ulutrimref\s+(.+)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, "no .subckt ulutrimref in ip/ulutrimref.spice"
    return match.group(1).split()


def test_symbol_pins_follow_subckt():
    print("reading the pins of", SYMBOL.relative_to(ROOT))
    text = SYMBOL.read_text()
    pins = re.findall(r"^B 5 [-\d. ]+\{name=(\w+) dir=(\w+)\}", text, re.MULTILINE)
    order = subckt_pins()
    assert [name for name, _ in pins] == order
    assert dict(pins) == DIRECTIONS

    format_match = re.search(r'^format="@name (.+) ulutrimref"$', text, re.MULTILINE)
    assert format_match, "no format line that ends in ulutrimref"
    assert format_match.group(1).split() == ["@@" + name for name in order]
    properties = re.search(r"^K \{(.*?)^\}", text, re.MULTILINE | re.DOTALL)
    assert properties, "no K block in the symbol"
    assert properties.group(1).split("\n")[0] == "type=subcircuit"
    assert "\nspice_primitive=true\n" in properties.group(1)


def test_sheet_netlists_the_macro(tmp_path):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"

    # isolate xschem from the user's setup
    # The home gets its .xschem folder beforehand and undo stays in memory, because xschem runs that start
    # together from a home without that folder can exit 1 with no netlist.
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    netlist_dir = tmp_path / "netlist"
    netlist_dir.mkdir()
    rcfile = tmp_path / "xschemrc"
    rcfile.write_text("set XSCHEM_LIBRARY_PATH "
                      f"${{XSCHEM_SHAREDIR}}/xschem_library/devices:{SYMBOL.parent}\n")
    env = dict(os.environ, HOME=str(home))
    env.pop("DISPLAY", None)

    # netlist the sheet in batch mode
    command = [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
               "-o", str(netlist_dir), "-N", "sheet.spice", str(SHEET)]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, env=env, cwd=tmp_path,
                            stdin=subprocess.DEVNULL, timeout=60)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0, f"xschem exited with {result.returncode}"
    complaints = [line for line in output.splitlines() if COMPLAINT.search(line)]
    assert not complaints, f"xschem complained: {complaints}"

    # check the instance against the subcircuit
    netlist = (netlist_dir / "sheet.spice").read_text()
    print(netlist)
    assert not COMPLAINT.search(netlist), "the netlist marks a missing symbol"
    instances = [line.split() for line in netlist.splitlines()
                 if line.lower().startswith("x") and line.split()[-1] == "ulutrimref"]
    assert len(instances) == 1, f"expected one ulutrimref instance, found {len(instances)}"
    expected = [SHEET_NETS[pin] for pin in subckt_pins()]
    assert instances[0][0] == "x1"
    assert instances[0][1:-1] == expected
    assert re.search(r"^C1 vref vss_ana 100p\b", netlist, re.MULTILINE)

    # the subcircuit must come from the macro's own netlist
    assert not re.search(r"^\.subckt\s+ulutrimref\b", netlist, re.MULTILINE | re.IGNORECASE)
    print("x1 follows the pin order of ip/ulutrimref.spice")
