"""Model characterisation tests."""

import subprocess

import numpy as np
import pytest

from model import characterise
from model.bench import SOURCE

def synthetic_parameters(scale, seed=7):
    rng = np.random.default_rng(seed)
    _, names = characterise.surface_columns(np.array([0]), np.array([27.0]), scale)
    parameters = {"tleak": scale, "tleak_ref": characterise.LEAK_REFERENCE_C,
                  "tnom": characterise.NOMINAL_TEMPERATURE_C}
    for prefix, base in (("g", 0.75), ("n", 0.11)):
        for name in names:
            parameters[prefix + name] = float(rng.normal(0, 0.01))
        parameters[prefix + "00"] = base
    parameters.update({"os0": 1e-4, "os1": 2e-5, "os2": -1e-5, "osu": 3e-5,
                       "ps0": 3.3e-3, "psu": 8e-4, "pst": -2e-4, "pstt": 5e-4,
                       "psr_hf": 0.01, "tau_psr": 2e-6})
    return parameters


def sweep_samples(parameters):
    samples = []
    for code, temperature in characterise.sweep_points():
        matrix, names = characterise.surface_columns(np.array([code]), np.array([temperature]),
                                                     parameters["tleak"])
        vgs = float((matrix @ np.array([parameters["g" + name] for name in names]))[0])
        vnt = float((matrix @ np.array([parameters["n" + name] for name in names]))[0])
        samples.append(characterise.Sample(code, float(temperature), vgs, vnt, 0.0))
    return samples


# Fit the surfaces

def test_fit_recovers_surfaces():
    print("fitting a known surface from the sweep grid")
    parameters = synthetic_parameters(12.0)
    fitted, worst = characterise.fit_surfaces(sweep_samples(parameters))
    assert worst < 1e-9
    assert fitted["tleak"] == pytest.approx(12.0)
    for key in ("g00", "n13", "gb3", "nluu"):
        assert fitted[key] == pytest.approx(parameters[key], abs=1e-7)


def test_fit_refuses_short_sweep():
    print("fitting from one temperature only")
    samples = [sample for sample in sweep_samples(synthetic_parameters(12.0))
               if sample.temperature == characterise.LEAK_REFERENCE_C]
    with pytest.raises(characterise.FitError):
        characterise.fit_surfaces(samples)


def test_fit_recovers_supply_pole():
    print("fitting a known supply gain")
    frequencies = np.array(characterise.PSR_FREQUENCIES_HZ)
    gains = characterise.one_pole(frequencies, 3.3e-3, 0.012, 4e-6)
    fitted, worst = characterise.fit_psr(frequencies, gains, 3.3e-3)
    assert worst < 0.05
    assert fitted["psr_hf"] == pytest.approx(0.012, rel=0.05)
    assert fitted["tau_psr"] == pytest.approx(4e-6, rel=0.05)


def test_fit_refuses_zero_gain():
    with pytest.raises(characterise.FitError):
        characterise.fit_psr([10, 100, 1000], [0, 1e-3, 1e-3], 1e-3)


# Compare the compiled model with its equations

def run_point(tmp_path, library, parameters, code, temperature, supply, power_down=False):
    lines = ["ulutrimref model equations", *characterise.model_card("fitted", parameters),
             f".temp {temperature}", f"vsupply supply 0 {supply}"]
    for bit in range(7):
        lines.append(f"vpin{bit} pin{bit} 0 {supply if (code >> bit) & 1 else 0}")
    lines.append(f"vpd pd 0 {supply if power_down else 0}")
    lines.append("nref supply 0 " + " ".join(f"pin{bit}" for bit in range(7)) + " out pd fitted")
    lines += [".control", f"pre_osdi {library}", "op", "echo out = $&v(out)", ".endc", ".end"]
    deck = tmp_path / "equations.cir"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    printed = [line for line in result.stdout.splitlines() if line.startswith("out = ")]
    assert len(printed) == 1, result.stdout + result.stderr
    return float(printed[0].split("=")[1])


def test_compiled_model_follows_equations(tmp_path):
    print("compiling the model and running it in ngspice")
    library = tmp_path / "ulutrimref.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(library)], check=True, capture_output=True)
    parameters = synthetic_parameters(11.0)
    for code, temperature, supply in ((0, -40.0, 1.8), (79, 27.0, 1.62), (94, 125.0, 1.98),
                                      (63, 110.0, 1.8), (127, 5.0, 1.7)):
        expected = float(characterise.evaluate(parameters, code, temperature, supply)[0])
        simulated = run_point(tmp_path, library, parameters, code, temperature, supply)
        print(f"code {code}, {temperature:g} C, {supply:g} V: {simulated:.6f} V")
        assert simulated == pytest.approx(expected, abs=1e-6)

    # Hold VREF at VSS in power-down
    simulated = run_point(tmp_path, library, parameters, 64, 27.0, 1.8, power_down=True)
    print(f"power-down: {simulated:.6f} V")
    assert abs(simulated) < 1e-6


# Sweep every code through the model

def test_long_sweep_reports_every_corner(tmp_path):
    from model import long

    print("sweeping a known model at every code and temperature")
    fit_dir = tmp_path / "fit"
    parameters = synthetic_parameters(12.0)
    parameters.update({"n10": 0.12, "g10": 0.0})
    for corner in long.CORNERS:
        (fit_dir / corner).mkdir(parents=True)
        (fit_dir / corner / "ulutrimref_model.lib").write_text(
            "\n".join(characterise.model_card("ulutrimref_fitted", parameters)) + "\n")
    report = tmp_path / "long.rst"
    assert long.main([str(fit_dir), str(report), "--work", str(tmp_path / "work")]) == 0
    text = report.read_text()
    for corner in long.CORNERS:
        assert f"\n{corner} " in text


def test_long_sweep_refuses_missing_card(tmp_path):
    from model import long

    (tmp_path / "fit" / "tt").mkdir(parents=True)
    assert long.main([str(tmp_path / "fit"), str(tmp_path / "long.rst"), "--work", str(tmp_path / "work")]) == 1
    assert not (tmp_path / "long.rst").exists()
