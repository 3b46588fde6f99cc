"""Trim summary tests."""

import math
import shutil
from pathlib import Path

import pytest

from trim import summary

CASES = Path(__file__).parent / "cases" / "trim_summary"


def run(capsys, case, *options):
    code = summary.main([str(CASES / case), *options])
    out, err = capsys.readouterr()
    print(out + err)
    return code, out, err


# Summarise a complete folder

def test_good_case_gives_every_figure(capsys, tmp_path):
    markdown, histogram = tmp_path / "doc" / "summary.md", tmp_path / "doc" / "histogram.png"
    code, out, err = run(capsys, "good", "--corners", "tt,ff_hot", "--samples", "2",
                         "--markdown", str(markdown), "--histogram", str(histogram))
    assert code == 0, err
    assert "tt: read 2 samples and the nominal run, 2 finished" in out
    assert "tt: codes 78 to 83" in out
    assert "78 codes left below and 44 above, range margin 84.9 mV" in out
    assert "worst error over supply 0.2231 % at tt sample 2" in out
    assert "tt sample 2 retried after: plain operating point failed" in out
    assert "ff_hot: nominal run: untrimmed 0.84202 V, code 94" in out

    text = markdown.read_text()
    sigma = abs(0.878 - 0.864212) / math.sqrt(2) * 1e3
    assert f"| tt | 2 of 2 | 0.87111 | {sigma:.2f} |" in text
    assert "| ff_hot | 90 | 92.5 | 95 | 90 | 32 | 61.8 | 80-95: 2 | 94 |" in text
    assert str(CASES / "good") in text
    assert "records no commit" in text
    assert "extracted by Magic" in text
    assert "finished every run" in text
    assert "![Untrimmed and trimmed VREF](histogram.png)" in text

    assert histogram.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert histogram.stat().st_size < 80_000


def test_refused_run_is_counted_with_its_reason(capsys, tmp_path):
    markdown = tmp_path / "summary.md"
    code, out, err = run(capsys, "refused", "--corners", "tt", "--samples", "2", "--markdown", str(markdown))
    assert code == 0, err
    assert "tt sample 2 was refused or failed: target 0.9000 V is outside the trim range" in out
    assert "tt: 1 of 2 samples refused or failed" in out
    text = markdown.read_text()
    assert "| tt | 1 of 2 |" in text
    assert "| tt sample 2 | target 0.9000 V is outside the trim range 0.7521 to 0.8957 V |" in text
    assert "holds the schematic utr_refcore" in text


# Read the core of each run

def with_cells(tmp_path, text):
    folder = tmp_path / "good"
    shutil.copytree(CASES / "good", folder)
    for cells in folder.glob("spec/trim/*/cells.spice"):
        cells.write_text(text)
    return folder


def test_flat_macro_counts_as_extracted(capsys, tmp_path):
    folder = with_cells(tmp_path, "* The cells of bench trim\n" + (CASES.parent / "macro_flat.spice").read_text())
    markdown = tmp_path / "summary.md"
    code = summary.main([str(folder), "--corners", "tt,ff_hot", "--samples", "2", "--markdown", str(markdown)])
    assert code == 0, capsys.readouterr().err
    assert "holds ulutrimref as extracted by Magic" in markdown.read_text()


def test_hierarchical_macro_fails(capsys, tmp_path):
    text = "\n".join((Path(summary.__file__).parents[1] / "ip" / name).read_text()
                     for name in ("ulutrimref.spice", "utr_refcore.spice"))
    folder = with_cells(tmp_path, text)
    code = summary.main([str(folder), "--corners", "tt,ff_hot", "--samples", "2"])
    assert code == 1
    assert "ulutrimref instantiates utr_power, so it is not the flat extraction" in capsys.readouterr().err


# Refuse incomplete folders

@pytest.mark.parametrize("case, message", [
    ("missing_figure", "tt_temp_27_sample_2/command.log lacks vref_error_pct"),
    ("unparsed_line", "sample_1/command.log:12 does not parse: vref_trimmed_v is not a number: '0.90O562'"),
    ("missing_sample", "corner tt has 1 of 2 samples"),
    ("no_such_folder", "is not a folder"),
])
def test_incomplete_folder_fails(capsys, tmp_path, case, message):
    markdown = tmp_path / "summary.md"
    code, out, err = run(capsys, case, "--corners", "tt", "--samples", "2", "--markdown", str(markdown))
    assert code == 1
    assert message in err
    assert not markdown.exists()


def test_corner_without_its_samples_fails(capsys):
    code, _, err = run(capsys, "good", "--corners", "tt,ff_hot", "--samples", "3")
    assert code == 1
    assert "lacking sample 3" in err


def test_unexpected_corner_fails(capsys):
    code, _, err = run(capsys, "good", "--corners", "tt", "--samples", "2")
    assert code == 1
    assert "corner ff_hot, which is not among tt" in err
