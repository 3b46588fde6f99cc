"""Model parameters from block sweeps."""

import math
from pathlib import Path
from dataclasses import dataclass

import numpy as np

from trim import search

NOMINAL_TEMPERATURE_C = 27.0
NOMINAL_SUPPLY_V = 1.8
LEAK_REFERENCE_C = 125.0
LEAK_SCALES_K = np.arange(8.0, 20.01, 0.5)
CODE_POWER = 3
TEMPERATURE_POWER = 4

# Grid of the block sweep
SWEEP_CODES = (0, 32, 64, 96, 127)
SWEEP_TEMPERATURES_C = (-40, 0, 27, 70, 100, 125)
BIT_CODES = (1, 2, 4, 8, 16, 7, 31, 48, 63, 94)
SUPPLY_POINTS = ((0, 27), (64, 27), (127, 27), (64, -40), (64, 125))
SUPPLY_STEP_V = 0.18
PSR_FREQUENCIES_HZ = (10.0, 100.0, 1e3, 3e3, 1e4, 3e4, 1e5, 3e5)
PSR_TIME_CONSTANTS_S = np.logspace(-8, -3, 251)


class FitError(search.TrimError):
    pass


@dataclass
class Sample:
    code: int
    temperature: float
    vgs: float
    vnt: float
    vos: float


def sweep_points():
    points = [(code, temperature) for temperature in SWEEP_TEMPERATURES_C for code in SWEEP_CODES]
    points += [(code, LEAK_REFERENCE_C) for code in BIT_CODES]
    return points


def scaled(code, temperature):
    return (np.asarray(code, float) - search.MID_CODE) / search.MID_CODE, \
        (np.asarray(temperature, float) - NOMINAL_TEMPERATURE_C) / 100.0


def bits(code):
    code = np.asarray(code, int)
    return [(code >> index) & 1 for index in range(search.CODE_BITS)]


def surface_columns(code, temperature, leak_scale):
    u, t = scaled(code, temperature)
    leak = np.exp((np.asarray(temperature, float) - LEAK_REFERENCE_C) / leak_scale)
    columns, names = [], []
    for i in range(CODE_POWER + 1):
        for j in range(TEMPERATURE_POWER + 1):
            columns.append(u ** i * t ** j)
            names.append(f"{i}{j}")
    # A leakage term linear in the code would repeat the bit terms, so only the square is kept.
    columns += [leak, leak * u * u]
    names += ["l", "luu"]
    for index, bit in enumerate(bits(code)):
        columns.append(leak * bit)
        names.append(f"b{index}")
    return np.array(columns, float).T, names


def least_squares(matrix, values):
    if matrix.shape[0] < matrix.shape[1]:
        raise FitError(f"{matrix.shape[0]} points cannot fix {matrix.shape[1]} coefficients")
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError(f"the sweep fixes only {rank} of {matrix.shape[1]} coefficients")
    return coefficients


def fit_surfaces(samples):
    # Fit VGS and VNT together with one leakage scale, the one that leaves the least VCORE error.
    code = np.array([sample.code for sample in samples])
    temperature = np.array([sample.temperature for sample in samples])
    vgs = np.array([sample.vgs for sample in samples])
    vnt = np.array([sample.vnt for sample in samples])
    best = None
    for scale in LEAK_SCALES_K:
        matrix, names = surface_columns(code, temperature, scale)
        fitted = [least_squares(matrix, values) for values in (vgs, vnt)]
        residual = matrix @ fitted[0] - vgs + matrix @ fitted[1] - vnt
        worst = float(np.max(np.abs(residual)))
        if best is None or worst < best[0]:
            best = (worst, scale, names, fitted)
    worst, scale, names, (vgs_fit, vnt_fit) = best
    parameters = {"tleak": scale, "tleak_ref": LEAK_REFERENCE_C, "tnom": NOMINAL_TEMPERATURE_C}
    for prefix, fitted in (("g", vgs_fit), ("n", vnt_fit)):
        for name, value in zip(names, fitted):
            parameters[prefix + name] = float(value)
    return parameters, worst


def fit_offset(samples):
    code = np.array([sample.code for sample in samples])
    temperature = np.array([sample.temperature for sample in samples])
    u, t = scaled(code, temperature)
    matrix = np.array([np.ones_like(t), t, t * t, u]).T
    fitted = least_squares(matrix, np.array([sample.vos for sample in samples]))
    return dict(zip(("os0", "os1", "os2", "osu"), map(float, fitted)))


def fit_supply(slopes):
    # slopes: (code, temperature, dVREF/dVDD)
    code = np.array([slope[0] for slope in slopes])
    temperature = np.array([slope[1] for slope in slopes])
    u, t = scaled(code, temperature)
    matrix = np.array([np.ones_like(t), u, t, t * t]).T
    fitted = least_squares(matrix, np.array([slope[2] for slope in slopes]))
    return dict(zip(("ps0", "psu", "pst", "pstt"), map(float, fitted)))


def supply_slope(parameters, code, temperature):
    u, t = scaled(code, temperature)
    return parameters["ps0"] + parameters["psu"] * u + parameters["pst"] * t + parameters["pstt"] * t * t


def one_pole(frequency, dc_gain, fast_gain, time_constant):
    s = 2j * math.pi * np.asarray(frequency, float) * time_constant
    return dc_gain + fast_gain * s / (1 + s)


def fit_psr(frequencies, gains, dc_gain):
    # Fit the rise of the supply gain with one pole, in dB, because the gain spans decades.
    frequencies = np.asarray(frequencies, float)
    gains = np.asarray(gains, complex)
    if len(frequencies) != len(gains) or len(frequencies) < 3:
        raise FitError("the supply gain needs at least three frequencies")
    if np.any(np.abs(gains) <= 0):
        raise FitError("a supply gain of zero cannot be fitted in dB")
    measured_db = 20 * np.log10(np.abs(gains))
    best = None
    for time_constant in PSR_TIME_CONSTANTS_S:
        shape = one_pole(frequencies, 0.0, 1.0, time_constant)
        rest = gains - dc_gain
        fast = float(np.real(np.vdot(shape, rest)) / np.real(np.vdot(shape, shape)))
        model_db = 20 * np.log10(np.abs(one_pole(frequencies, dc_gain, fast, time_constant)) + 1e-30)
        worst = float(np.max(np.abs(model_db - measured_db)))
        if best is None or worst < best[0]:
            best = (worst, fast, time_constant)
    worst, fast, time_constant = best
    return {"psr_hf": fast, "tau_psr": float(time_constant)}, worst


def evaluate(parameters, code, temperature, supply=NOMINAL_SUPPLY_V):
    # The model's DC equations, for checking the compiled model
    matrix, names = surface_columns(np.atleast_1d(code), np.atleast_1d(temperature), parameters["tleak"])
    vgs = matrix @ np.array([parameters["g" + name] for name in names])
    vnt = matrix @ np.array([parameters["n" + name] for name in names])
    u, t = scaled(np.atleast_1d(code), np.atleast_1d(temperature))
    offset = parameters["os0"] + parameters["os1"] * t + parameters["os2"] * t * t + parameters["osu"] * u
    slope = supply_slope(parameters, np.atleast_1d(code), np.atleast_1d(temperature))
    return vgs + vnt + offset + slope * (supply - NOMINAL_SUPPLY_V)


def write_sweep(path, samples):
    lines = ["code,temperature_c,vgs_v,vnt_v,offset_v"]
    lines += [f"{sample.code},{sample.temperature:g},{sample.vgs:.9g},{sample.vnt:.9g},{sample.vos:.9g}"
              for sample in samples]
    Path(path).write_text("\n".join(lines) + "\n")


def model_card(name, parameters):
    # One parameter a line, so a run folder shows what each corner fitted.
    lines = [f".model {name} ulutrimref_va"]
    lines += [f"+ {key}={value:.12g}" for key, value in sorted(parameters.items())]
    return lines
