"""UluTrimRef temperature coefficient after trim."""

import sys

from trim import search
from trim.procedure import open_bench, progress, run, trim

TEMPERATURES_C = (-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125)
REJECTION_HZ = {"psrr_dc_db": 10.0, "psrr_100k_db": 100e3}


def temperature_sweep(bench, code, supply):
    bench.code = code
    bench.supply = supply
    values = []
    for temperature in TEMPERATURES_C:
        bench.temperature = float(temperature)
        values.append(bench.operating_point().vref)
        progress(f"{temperature:4d} C: VREF {values[-1]:.5f} V")
    return values


def rejection(bench, code, supply, temperature):
    bench.code = code
    bench.supply = supply
    bench.temperature = temperature
    figures = {}
    for name, frequency in REJECTION_HZ.items():
        figures[name] = bench.rejection_db(frequency)
        progress(f"supply rejection at {frequency:g} Hz, code {code}: {figures[name]:.2f} dB")
    return figures


def tc_steps(bench, setup):
    result = trim(bench)
    values = temperature_sweep(bench, result.code, setup.vdd)
    by_temperature = dict(zip(TEMPERATURES_C, values))
    return {
        **rejection(bench, result.code, setup.vdd, setup.temperature),
        "tc_ppm": search.box_tc_ppm(TEMPERATURES_C, values),
        "vref_m40_v": by_temperature[-40],
        "vref_27_v": by_temperature[27],
        "vref_125_v": by_temperature[125],
        "code": result.code,
    }


def main(environ=None, root=None, bench_factory=open_bench):
    return run(tc_steps, environ, root, bench_factory)


if __name__ == "__main__":
    sys.exit(main())
