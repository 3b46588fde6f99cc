"""UluTrimRef model against the transistors."""

import math
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import characterise
from trim import search
from trim.procedure import open_bench, progress, run, trim
from trim.spice import Ngspice, SimulationError, analysis_temperature
from trim.tc import TEMPERATURES_C, rejection, temperature_sweep

SOURCE = Path(__file__).with_name("ulutrimref.va")
MODEL_NAME = "ulutrimref_fitted"
LOAD_CAPACITANCE = 10e-12
PIN_RESISTANCE = 1e3
SUPPLY_RESISTANCE = 1.0


# Transistor side

def block_sweep(bench):
    samples = []
    bench.supply = characterise.NOMINAL_SUPPLY_V
    for code, temperature in characterise.sweep_points():
        bench.code = code
        bench.temperature = float(temperature)
        point = bench.operating_point()
        samples.append(characterise.Sample(code=code, temperature=float(temperature),
                                           vgs=point.vcore - point.nt, vnt=point.nt,
                                           vos=point.vref - point.vcore))
        progress(f"sweep code {code:3d}, {temperature:4g} C: VGS {samples[-1].vgs:.5f} V, "
                 f"VNT {samples[-1].vnt:.5f} V, offset {1e3 * samples[-1].vos:+.3f} mV")
    return samples


def supply_slopes(bench):
    slopes = []
    step = characterise.SUPPLY_STEP_V
    for code, temperature in characterise.SUPPLY_POINTS:
        bench.code = code
        bench.temperature = float(temperature)
        values = []
        for supply in (characterise.NOMINAL_SUPPLY_V - step, characterise.NOMINAL_SUPPLY_V + step):
            bench.supply = supply
            values.append(bench.operating_point().vref)
        slopes.append((code, float(temperature), (values[1] - values[0]) / (2 * step)))
        progress(f"supply slope at code {code}, {temperature} C: {1e3 * slopes[-1][2]:.3f} mV/V")
    return slopes


def supply_gain(ngspice, frequencies):
    gains = []
    for frequency in frequencies:
        ngspice.analysis(f"ac lin 1 {frequency:g} {frequency:g}")
        ngspice.command("let gain_real = real(v(vref) / v(vdd))")
        ngspice.command("let gain_imag = imag(v(vref) / v(vdd))")
        gains.append(complex(ngspice.vector("gain_real")[0], ngspice.vector("gain_imag")[0]))
    return gains


def transistor_supply_gain(bench, code, supply, temperature):
    bench.code = code
    bench.supply = supply
    bench.temperature = temperature
    bench.operating_point()
    gains = supply_gain(bench.ngspice, characterise.PSR_FREQUENCIES_HZ)
    for frequency, gain in zip(characterise.PSR_FREQUENCIES_HZ, gains):
        progress(f"transistors, supply gain at {frequency:g} Hz: {20 * math.log10(abs(gain)):.2f} dB")
    return gains


# Model side

def compile_model(run_dir):
    compiler = shutil.which("openvaf")
    if compiler is None:
        raise SimulationError("openvaf is not installed")
    target = run_dir / "ulutrimref.osdi"
    result = subprocess.run([compiler, str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    (run_dir / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed on {SOURCE.name}, see openvaf.log")
    progress(f"compiled {SOURCE.name} into {target}")
    return target


@dataclass
class ModelPoint:
    vref: float


class ModelBench:
    title = "ulutrimref model bench"

    def __init__(self, library, card, run_dir, init=()):
        self.ngspice = Ngspice(run_dir / "model_ngspice.log", init=init)
        self.ngspice.command(f"osdi {library}")
        self.code = search.MID_CODE
        self.supply = characterise.NOMINAL_SUPPLY_V
        self.temperature = characterise.NOMINAL_TEMPERATURE_C
        lines = [self.title, f".include {card}",
                 f"vsup vsrc 0 dc {self.supply:g} ac 1",
                 f"rsup vsrc vdd {SUPPLY_RESISTANCE:g}",
                 "nref vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd " + MODEL_NAME,
                 f"rpd pd 0 {PIN_RESISTANCE:g}",
                 f"cload vref 0 {LOAD_CAPACITANCE:g}"]
        for index in range(search.CODE_BITS):
            lines.append(f"epin{index} s{index} 0 vsrc 0 0")
            lines.append(f"rpin{index} s{index} t{index} {PIN_RESISTANCE:g}")
        lines.append(".end")
        (run_dir / "model_bench.cir").write_text("\n".join(lines) + "\n")
        self.ngspice.load(lines)

    def close(self):
        self.ngspice.close()

    def _apply(self):
        for index in range(search.CODE_BITS):
            self.ngspice.command(f"alter epin{index} gain={search.bit(self.code, index)}")
        self.ngspice.command(f"alter vsup dc={self.supply:.6g}")
        self.ngspice.command(f"option temp={self.temperature:.6g}")

    def operating_point(self):
        self._apply()
        lines = self.ngspice.analysis("op")
        reported = analysis_temperature(lines)
        if not math.isclose(reported, self.temperature, abs_tol=1e-6):
            raise SimulationError(f"ngspice ran the model at {reported} C instead of {self.temperature} C")
        return ModelPoint(vref=float(self.ngspice.vector("vref")[0]))

    def temperature_sweep(self, start, stop, step):
        # One DC sweep at the present code and supply, for the long run over every code
        self._apply()
        self.ngspice.analysis(f"dc temp {start:g} {stop:g} {step:g}")
        return self.ngspice.vector("vref")

    def rejection_db(self, frequency):
        self._apply()
        gain = supply_gain(self.ngspice, [frequency])[0]
        return -20 * math.log10(abs(gain))


# Bench

def model_steps(bench, setup):
    run_dir = setup.run_dir

    # Trim the transistors and sweep them over temperature
    transistors = trim(bench)
    transistor_values = temperature_sweep(bench, transistors.code, setup.vdd)

    # Sweep the blocks and fit the model
    samples = block_sweep(bench)
    slopes = supply_slopes(bench)
    gains = transistor_supply_gain(bench, search.MID_CODE, setup.vdd, setup.temperature)
    parameters, fit_error = characterise.fit_surfaces(samples)
    parameters.update(characterise.fit_offset(samples))
    parameters.update(characterise.fit_supply(slopes))
    corner_slope = float(characterise.supply_slope(parameters, search.MID_CODE, setup.temperature))
    psr, psr_error = characterise.fit_psr(characterise.PSR_FREQUENCIES_HZ, gains, corner_slope)
    parameters.update(psr)
    progress(f"fit: worst VCORE error {1e3 * fit_error:.3f} mV over the sweep, leakage scale "
             f"{parameters['tleak']:g} K, supply gain within {psr_error:.2f} dB")
    card = run_dir / "ulutrimref_model.lib"
    card.write_text("\n".join(characterise.model_card(MODEL_NAME, parameters)) + "\n")
    characterise.write_sweep(run_dir / "block_sweep.csv", samples)

    # Trim the model the same way and sweep it
    bench.close()
    model = ModelBench(compile_model(run_dir), card, run_dir, init=setup.init)
    try:
        def measure(code):
            model.code = code
            model.supply = characterise.NOMINAL_SUPPLY_V
            model.temperature = characterise.NOMINAL_TEMPERATURE_C
            value = model.operating_point().vref
            progress(f"model, code {code:3d}: VREF {value:.5f} V")
            return value

        chosen = search.search_code(measure, search.TARGET_V)
        model_values = temperature_sweep(model, chosen.code, setup.vdd)
        model_rejection = rejection(model, chosen.code, setup.vdd, setup.temperature)
    finally:
        model.close()

    # Compare
    errors = np.array(model_values) - np.array(transistor_values)
    for temperature, ours, theirs in zip(TEMPERATURES_C, model_values, transistor_values):
        progress(f"{temperature:4d} C: model {ours:.5f} V, transistors {theirs:.5f} V, "
                 f"difference {1e3 * (ours - theirs):+.3f} mV")
    return {
        "vref_error_mv": 1e3 * float(np.max(np.abs(errors))),
        "code_transistors": transistors.code,
        "code_model": chosen.code,
        "tc_ppm": search.box_tc_ppm(TEMPERATURES_C, model_values),
        "tc_transistors_ppm": search.box_tc_ppm(TEMPERATURES_C, transistor_values),
        **model_rejection,
        "fit_error_mv": 1e3 * fit_error,
    }


def main(environ=None, root=None, bench_factory=open_bench):
    return run(model_steps, environ, root, bench_factory)


if __name__ == "__main__":
    sys.exit(main())
