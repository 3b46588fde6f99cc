"""Trim search and figures."""

import math
from dataclasses import dataclass, field

TARGET_V = 0.900
CODE_BITS = 7
CODE_COUNT = 1 << CODE_BITS
MID_CODE = 64
EXPECTED_STEP_V = 1.6e-3
STEP_LIMIT_V = 3 * EXPECTED_STEP_V
PIN_HIGH = 0.9
PIN_LOW = 0.1


class TrimError(Exception):
    pass


class StateError(TrimError):
    pass


class CurveError(TrimError):
    pass


def measured(name, value):
    if value is None:
        raise TrimError(f"{name} was not measured")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise TrimError(f"{name} is not finite: {number}")
    return number


def bit(code, index):
    return (code >> index) & 1


# Judge the working state

def check_state(state, vcore, nt):
    # The window itself lives in benches/working_state.inc, which every deck shares.
    state = measured("v(state)", state)
    vcore = measured("v(xdut.vcore)", vcore)
    nt = measured("v(xdut.nt)", nt)
    if state < 0.5:
        raise StateError(
            f"the working-state check refuses VCORE = {vcore:.4f} V and VNT = {nt:.4f} V, "
            "so the generator is not at its working current")


# Check the simulated core

CORE_CHILDREN = ("utr_ptat", "utr_mr", "utr_core", "utr_trim")
MACRO_BLOCKS = ("utr_refcore", *CORE_CHILDREN, "utr_buffer", "utr_startup", "utr_power")


def subckt_body(lines, name):
    start = next((index for index, words in enumerate(lines)
                  if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name), None)
    if start is None:
        return None
    for index in range(start + 1, len(lines)):
        if lines[index] and lines[index][0].lower() == ".ends":
            return lines[start + 1:index]
    raise TrimError(f"{name} has no .ends")


def instantiated(body, names):
    found = []
    for words in body:
        if words and words[0][0] in "xX":
            models = [word for word in words[1:] if "=" not in word]
            if models and models[-1] in names:
                found.append(models[-1])
    return found


def has_elements(body):
    return any(words and words[0][0] not in ".*+" for words in body)


def core_cell(text):
    # Name the cell that carries the core and the core blocks that it still instantiates
    lines = [line.split(";")[0].split() for line in text.splitlines()]
    macro = subckt_body(lines, "ulutrimref")
    if macro is not None:
        blocks = instantiated(macro, MACRO_BLOCKS)
        if blocks:
            raise TrimError(f"ulutrimref instantiates {blocks[0]}, so it is not the flat extraction of the "
                            "macro, and the macro would be defined twice")
        if not has_elements(macro):
            raise TrimError("ulutrimref is empty")
        return "ulutrimref", []
    core = subckt_body(lines, "utr_refcore")
    if core is None:
        raise TrimError("the netlist holds neither a flat ulutrimref nor utr_refcore")
    children = instantiated(core, CORE_CHILDREN)
    if not children and not has_elements(core):
        raise TrimError("utr_refcore is empty")
    return "utr_refcore", children


def check_flat_core(text):
    # Accept the flat macro, or an extracted utr_refcore that ip/ulutrimref.spice places
    cell, children = core_cell(text)
    if children:
        raise TrimError(
            f"utr_refcore instantiates {children[0]}, so it is the schematic and not the "
            "extracted layout")
    return cell


def check_pins(code, pins, supply):
    if len(pins) != CODE_BITS:
        raise TrimError(f"expected {CODE_BITS} trim pins, got {len(pins)}")
    supply = measured("supply", supply)
    for index, voltage in enumerate(pins):
        voltage = measured(f"v(t{index})", voltage)
        if bit(code, index) and voltage < PIN_HIGH * supply:
            raise TrimError(f"TRIM{index} is at {voltage:.3f} V but code {code} sets it high")
        if not bit(code, index) and voltage > PIN_LOW * supply:
            raise TrimError(f"TRIM{index} is at {voltage:.3f} V but code {code} sets it low")


# Search the trim code

@dataclass
class Trim:
    code: int
    vref: float
    untrimmed: float
    curve: dict = field(default_factory=dict)


class Curve:
    def __init__(self, measure, known=None):
        self.measure = measure
        self.values = {}
        for code, value in (known or {}).items():
            self.values[code] = measured(f"VREF at code {code}", value)

    def __call__(self, code):
        if not 0 <= code < CODE_COUNT:
            raise CurveError(f"code {code} is outside 0 to {CODE_COUNT - 1}")
        if code not in self.values:
            self.values[code] = measured(f"VREF at code {code}", self.measure(code))
        return self.values[code]


def successive_approximation(curve, target):
    code = 0
    for index in reversed(range(CODE_BITS)):
        trial = code | (1 << index)
        if curve(trial) <= target:
            code = trial
    return code


def check_reach(curve, target):
    low, high = curve(0), curve(CODE_COUNT - 1)
    if high <= low:
        raise CurveError(
            f"VREF falls with the code ({low:.4f} V at code 0, {high:.4f} V at code "
            f"{CODE_COUNT - 1}), so the trim polarity is swapped")
    if not low <= target <= high:
        raise CurveError(
            f"target {target:.4f} V is outside the trim range {low:.4f} to {high:.4f} V")


def check_curve(values, code):
    codes = sorted(values)
    for lower, upper in zip(codes, codes[1:]):
        if values[upper] < values[lower]:
            raise CurveError(
                f"VREF falls from {values[lower]:.5f} V at code {lower} "
                f"to {values[upper]:.5f} V at code {upper}")
    for lower in (code - 1, code):
        upper = lower + 1
        if lower in values and upper in values:
            step = values[upper] - values[lower]
            if step > STEP_LIMIT_V:
                raise CurveError(
                    f"the step from code {lower} to {upper} is {step * 1e3:.2f} mV, "
                    f"more than {STEP_LIMIT_V * 1e3:.1f} mV")


def search_code(measure, target=TARGET_V, known=None):
    curve = Curve(measure, known)
    untrimmed = curve(MID_CODE)
    check_reach(curve, target)
    code = successive_approximation(curve, target)

    # Compare the neighbours and check the steps around the winner
    candidates = [code] + ([code + 1] if code + 1 < CODE_COUNT else [])
    code = min(candidates, key=lambda candidate: (abs(curve(candidate) - target), candidate))
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour < CODE_COUNT:
            curve(neighbour)
    check_curve(curve.values, code)
    return Trim(code=code, vref=curve(code), untrimmed=untrimmed, curve=dict(curve.values))


# Work out the figures

def worst_error_pct(values, target=TARGET_V):
    values = [measured("VREF", value) for value in values]
    if not values:
        raise TrimError("no VREF values to judge")
    return max(abs(value - target) for value in values) / target * 100


def box_tc_ppm(temperatures, values, reference=27.0):
    temperatures = [measured("temperature", value) for value in temperatures]
    values = [measured("VREF", value) for value in values]
    if len(temperatures) != len(values) or len(values) < 2:
        raise TrimError("the temperature sweep needs matching temperatures and values")
    if reference not in temperatures:
        raise TrimError(f"the temperature sweep lacks {reference} C")
    span = max(temperatures) - min(temperatures)
    if span <= 0:
        raise TrimError("the temperature sweep has no span")
    nominal = values[temperatures.index(reference)]
    return (max(values) - min(values)) / nominal / span * 1e6


def figure_line(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {measured(name, value):.6g}"
