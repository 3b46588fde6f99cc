# gm/ID arithmetic and parsing tests

from pathlib import Path

import numpy as np
import pytest

from gmid import sweep

CASES = Path(__file__).resolve().parent / "cases"
VECTORS = ["@m.xs0.msky130_fd_pr__nfet_01v8[id]", "@m.xs0.msky130_fd_pr__nfet_01v8[gm]", "v(k0)"]
BOLTZMANN_OVER_CHARGE = 8.617333e-5


def grid():
    return np.round(np.arange(181) * 0.01, 6)


# Arithmetic

def test_weak_inversion_gm_over_id():
    slope_factor = 1.4
    thermal = BOLTZMANN_OVER_CHARGE * 300.15
    vgs = grid()
    current = 1e-18 * np.exp(vgs / (slope_factor * thermal))
    expected = 1 / (slope_factor * thermal)
    assert sweep.gm_over_id(vgs, current) == pytest.approx(np.full(vgs.size, expected), rel=1e-3)


def test_square_law_gm_over_id_and_threshold():
    threshold = 0.453
    vgs = grid()
    current = 2e-4 * np.clip(vgs - threshold, 0, None) ** 2 + 1e-15
    assert sweep.extrapolated_vth(vgs, current) == pytest.approx(threshold, abs=1e-3)

    strong = vgs > threshold + 0.2
    expected = 2 / (vgs[strong] - threshold)
    assert sweep.gm_over_id(vgs, current)[strong] == pytest.approx(expected, rel=1e-3)


def test_current_crossing():
    vgs = grid()
    current = 1e-12 * np.exp(vgs / 0.05)
    lower, fraction = sweep.crossing(vgs, current, 1e-6)
    assert sweep.interpolate(vgs, lower, fraction) == pytest.approx(0.05 * np.log(1e6), abs=1e-6)

    with pytest.raises(sweep.SweepError):
        sweep.crossing(vgs, current, 1e5)


def test_zero_kelvin_intercept():
    temperatures = [-40.0, 27.0, 125.0]
    voltages = [0.9 - 0.2e-3 * (temperature + 273.15) for temperature in temperatures]
    slope, intercept = sweep.linear_fit(temperatures, voltages)
    assert slope == pytest.approx(-0.2e-3, rel=1e-9)
    assert intercept == pytest.approx(0.9, abs=1e-9)


def test_current_must_be_positive():
    with pytest.raises(sweep.SweepError):
        sweep.gm_over_id([0.0, 0.1, 0.2], [1e-9, 0.0, 1e-8])


# Parsing

def test_read_good_result():
    data = sweep.read_wrdata(CASES / "gmid_wrdata_good.txt", VECTORS, 4)
    assert data["sweep"] == pytest.approx([0.0, 0.01, 0.02, 0.03])
    assert data[VECTORS[0]][0] == pytest.approx(4.52965627e-16)
    assert data["v(k0)"][3] == pytest.approx(0.661583169)


@pytest.mark.parametrize("name", ["gmid_wrdata_missing.txt", "gmid_wrdata_garbled.txt",
                                  "gmid_wrdata_nan.txt", "gmid_wrdata_truncated.txt",
                                  "gmid_wrdata_short.txt"])
def test_bad_result_raises(name):
    with pytest.raises(sweep.SweepError):
        sweep.read_wrdata(CASES / name, VECTORS, 4)


def test_absent_result_raises(tmp_path):
    with pytest.raises(sweep.SweepError, match="no result file"):
        sweep.read_wrdata(tmp_path / "gmid_absent.txt", VECTORS, 4)


@pytest.mark.parametrize("name", ["gmid_log_error.txt", "gmid_log_vector.txt"])
def test_failed_log_raises(name):
    with pytest.raises(sweep.SweepError):
        sweep.check_log((CASES / name).read_text(), 0, name)


def test_clean_log_passes():
    sweep.check_log((CASES / "gmid_log_clean.txt").read_text(), 0, "clean")
    with pytest.raises(sweep.SweepError):
        sweep.check_log((CASES / "gmid_log_clean.txt").read_text(), 1, "exit code")


def test_shifted_gate_sweep_raises():
    flavour = sweep.FLAVOURS[0]
    rows = sweep.VGS_POINTS * len(sweep.VDS_VALUES)
    data = {name: np.full(rows, 1e-6) for name in sweep.deck_vectors(flavour)}
    data["sweep"] = np.tile(grid(), len(sweep.VDS_VALUES))
    assert len(sweep.split_curves(data, flavour, 2.0, 27.0)) == len(flavour.widths)

    data["sweep"] = data["sweep"] + 0.005
    with pytest.raises(sweep.SweepError):
        sweep.split_curves(data, flavour, 2.0, 27.0)


def test_deck_sets_one_thread_and_junctions():
    text = sweep.deck_text(sweep.FLAVOURS[3], 0.35, sweep.TEMPERATURES)
    assert "set num_threads=1" in text
    assert "sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58" in text
    assert text.count("wrdata ") == len(sweep.TEMPERATURES)
