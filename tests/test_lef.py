# LEF writer tests

import pathlib
import subprocess
import sys

import gdstk
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "lef.py"
MET1, LI1, NWELL = (68, 20), (67, 20), (64, 20)


def write_cell(path, labels):
    cell = gdstk.Cell("tiny")
    cell.add(gdstk.rectangle((0, 0), (10, 10), layer=NWELL[0], datatype=NWELL[1]))
    cell.add(gdstk.rectangle((0, 4), (3, 5), layer=MET1[0], datatype=MET1[1]))
    cell.add(gdstk.rectangle((1, 5), (1.5, 8), layer=MET1[0], datatype=MET1[1]))
    cell.add(gdstk.rectangle((5, 5), (6, 6), layer=MET1[0], datatype=MET1[1]))
    cell.add(gdstk.rectangle((2, 2), (8, 2.5), layer=LI1[0], datatype=LI1[1]))
    for text, origin in labels:
        cell.add(gdstk.Label(text, origin, layer=68, texttype=5))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(path)


def run(tmp_path, labels, *options, cell="tiny"):
    gds = tmp_path / "tiny.gds"
    write_cell(gds, labels)
    lef = tmp_path / "tiny.lef"
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), cell, str(lef), *options],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, lef


def test_pin_on_boundary(tmp_path):
    result, lef = run(tmp_path, [("A", (0.5, 4.5))], "--ports", "A:input")
    assert result.returncode == 0
    text = lef.read_text()
    assert "SIZE 10.000 BY 10.000 ;" in text
    pin = text.split("PIN A")[1].split("END A")[0]
    assert "DIRECTION INPUT ;" in pin
    assert "RECT 0.000 4.000 3.000 5.000 ;" in pin
    # the strip that abuts the pin's bar is part of the pin
    assert "RECT 1.000 5.000 1.500 8.000 ;" in pin
    obs = text.split("  OBS")[1]
    assert "LAYER li1 ;" in obs and "RECT 2.000 2.000 8.000 2.500 ;" in obs
    assert "RECT 5.000 5.000 6.000 6.000 ;" in obs


def test_pin_off_boundary_refused(tmp_path):
    result, lef = run(tmp_path, [("A", (0.5, 4.5)), ("B", (5.5, 5.5))])
    assert result.returncode != 0
    assert "port B of cell tiny does not reach the cell's boundary" in result.stderr
    assert not lef.exists()


def test_missing_label_refused(tmp_path):
    result, lef = run(tmp_path, [("A", (0.5, 4.5))], "--ports", "A,C")
    assert result.returncode != 0
    assert "port C has no label" in result.stderr
    assert not lef.exists()


@pytest.mark.parametrize("labels, cell, message", [
    ([("A", (0.5, 4.5))], "other", "has no cell other"),
    ([("A", (7.0, 7.0))], "tiny", "is on no met1"),
])
def test_bad_input_refused(tmp_path, labels, cell, message):
    result, _ = run(tmp_path, labels, cell=cell)
    assert result.returncode != 0
    assert message in result.stderr


def test_empty_cell_refused(tmp_path):
    gds = tmp_path / "empty.gds"
    library = gdstk.Library()
    library.add(gdstk.Cell("empty"))
    library.write_gds(gds)
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "empty", str(tmp_path / "empty.lef")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cell empty is empty" in result.stderr
