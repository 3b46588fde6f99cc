"""Ngspice driver and trim testbench."""

import ctypes
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from trim import search

LIBRARY = "/usr/local/lib/libngspice.so"

# Lines that void a command. Gmin and source stepping print "failed" warnings on the way to
# a good solution, so only the final verdicts and parser complaints count.
ERROR_LINE = re.compile(
    r"\berror\b|aborted|interrupted|solution failed|too small|can't find|cannot find|unable to open|"
    r"unknown|undefined|not found|no such|not a valid|too few|too many",
    re.IGNORECASE)
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")
TRANSIENT_OP_LINE = re.compile(r"Transient op started")
KLU_NODESET = "KLU mode cannot create a new element"


class SimulationError(RuntimeError):
    pass


class ConvergenceError(SimulationError):
    pass


def user_init(environ):
    # Replay the .spiceinit that the sign-off prepares, because the shared library does not read it.
    folder = environ.get("SPICE_USERINIT_DIR")
    if not folder:
        return []
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"SPICE_USERINIT_DIR names {folder}, which holds no .spiceinit")
    lines = [line.strip() for line in path.read_text().splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


def error_lines(lines):
    return [line for line in lines if ERROR_LINE.search(line)]


def analysis_temperature(lines):
    found = [float(match.group(1)) for match in map(TEMPERATURE_LINE.search, lines) if match]
    if not found:
        raise SimulationError("ngspice did not report the analysis temperature")
    return found[-1]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Library:
    # The shared library keeps one global state, so every session in a process shares it.
    instance = None

    def __init__(self, path):
        self.lib = ctypes.CDLL(path)
        self.sink = None
        self.callbacks = (_SendChar(self._output), _SendStat(self._status),
                          _ControlledExit(self._exit))
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngSpice_Init(*self.callbacks, None, None, None, None)

    @classmethod
    def get(cls, path):
        if cls.instance is None:
            cls.instance = cls(path)
        return cls.instance

    def _output(self, text, ident, user):
        if self.sink is not None:
            self.sink.received(text.decode(errors="replace"))
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        if self.sink is not None:
            self.sink.exited(status)
        return 0


class Ngspice:
    def __init__(self, log_path=None, library=LIBRARY, init=()):
        self.log = open(log_path, "w", encoding="utf-8") if log_path else None
        self.buffer = []
        self.exit_status = None
        self.library = _Library.get(library)
        self.library.sink = self
        for line in init:
            self.command(line)
        self.command("set num_threads=1")

    def received(self, line):
        self.buffer.append(line)
        if self.log:
            self.log.write(line + "\n")

    def exited(self, status):
        self.exit_status = status

    def close(self):
        if self.library.sink is self:
            self.library.sink = None
        if self.log:
            self.log.close()
            self.log = None

    def _run(self, call, description):
        self.buffer = []
        if self.log:
            self.log.write(f"> {description}\n")
            self.log.flush()
        status = call()
        lines = self.buffer
        if self.log:
            self.log.flush()
        if self.exit_status is not None:
            raise SimulationError(f"ngspice quit with status {self.exit_status} on {description}")
        errors = error_lines(lines)
        if status != 0 or errors:
            detail = "; ".join(errors[:4]) or f"status {status}"
            raise SimulationError(f"ngspice failed on {description}: {detail}")
        return lines

    def command(self, text):
        return self._run(lambda: self.library.lib.ngSpice_Command(text.encode()), text)

    def load(self, lines):
        title = lines[0].strip()
        encoded = [line.encode() for line in lines] + [None]
        array = (ctypes.c_char_p * len(encoded))(*encoded)
        output = self._run(lambda: self.library.lib.ngSpice_Circ(array), f"load {title}")

        # Look for the new title, because a deck that does not parse leaves the previous circuit current.
        if not any(line.lower().endswith(f"circuit: {title.lower()}") for line in output):
            raise SimulationError(f"ngspice did not load the circuit {title!r}")
        return output

    def current_plot(self):
        name = self.library.lib.ngSpice_CurPlot()
        return name.decode() if name else ""

    def analysis(self, text):
        self.command("destroy all")
        lines = self.command(text)
        kind = text.split()[0]
        plot = self.current_plot()
        if not plot.startswith(kind):
            raise SimulationError(f"{text} left no {kind} plot (current plot {plot!r})")
        return lines

    def vector_names(self):
        names = self.library.lib.ngSpice_AllVecs(self.current_plot().encode())
        found = []
        index = 0
        while names and names[index]:
            found.append(names[index].decode())
            index += 1
        return found

    def vector(self, name):
        pointer = self.library.lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SimulationError(f"ngspice has no vector {name}")
        info = pointer.contents
        if info.length <= 0 or not info.real:
            raise SimulationError(f"vector {name} is empty")
        values = np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"vector {name} holds values that are not finite")
        return values


# Set up the trim testbench

SUPPLY_RESISTANCE = 1.0
PIN_RESISTANCE = 1e3
LOAD_CAPACITANCE = 10e-12
POWER_UP = {"ramp": 5e-6, "stop": 100e-6, "step": 0.1e-6}
RAMP = {"hold": 5e-6, "ramp": 30e-6, "top": 10e-6, "step": 0.1e-6}
NODE_VCORE = "xdut.vcore"
NODE_NT = "xdut.nt"
NODE_STATE = "state"


@dataclass
class Point:
    vref: float
    vcore: float
    nt: float
    supply: float
    pins: list


@dataclass
class Ramp:
    time: np.ndarray
    supply: np.ndarray
    vref: np.ndarray


class TrimBench:
    title = "ulutrimref trim bench"

    def __init__(self, header, netlist, levels, run_dir, log=print, init=()):
        self.includes = [Path(path).absolute() for path in (header, netlist, *levels)]
        for path in self.includes:
            if not path.is_file():
                raise SimulationError(f"missing SPICE file {path}")
        self.run_dir = Path(run_dir)
        self.say = log
        self.code = search.MID_CODE
        self.supply = 1.8
        self.temperature = 27.0
        self.nodesets = {}
        self.loads = 0
        self.klu = True
        self.ngspice = Ngspice(self.run_dir / "ngspice.log", init=init)
        self.load()

    def close(self):
        self.ngspice.close()

    def deck(self):
        lines = [f"{self.title} {self.loads}"]
        lines += [f".include {path}" for path in self.includes]
        lines += [
            f".param code={search.MID_CODE}",
            f"vsup vsrc 0 dc {{vdd}} ac 1 pwl(0 0 {POWER_UP['ramp']:g} {{vdd}})",
            f"rsup vsrc vdd {SUPPLY_RESISTANCE:g}",
            "xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref",
            f"rpd pd 0 {PIN_RESISTANCE:g}",
            f"cload vref 0 {LOAD_CAPACITANCE:g}",
        ]

        # Drive each pin from the supply so that it follows the supply ramp
        for index in range(search.CODE_BITS):
            lines.append(
                f"epin{index} s{index} 0 vsrc 0 "
                f"{{floor(code/2^{index})-2*floor(code/2^{index + 1})}}")
            lines.append(f"rpin{index} s{index} t{index} {PIN_RESISTANCE:g}")

        lines += [f".nodeset v({node})={value:.9g}" for node, value in sorted(self.nodesets.items())]
        # KLU factors the extracted netlist faster than the default solver, with the same figures
        if self.klu:
            lines.append(".option klu")
        lines.append(".end")
        return lines

    def load(self):
        self.loads += 1
        lines = self.deck()
        (self.run_dir / f"trim_bench_{self.loads}.cir").write_text("\n".join(lines) + "\n")
        self.ngspice.load(lines)

    def seed(self, nodesets):
        self.nodesets = dict(nodesets)
        self.load()

    def _apply(self, supply_waveform=None):
        for index in range(search.CODE_BITS):
            self.ngspice.command(f"alter epin{index} gain={search.bit(self.code, index)}")
        self.ngspice.command(f"alter vsup dc={self.supply:.6g}")
        if supply_waveform is not None:
            pairs = " ".join(f"{time:.6g} {value:.6g}" for time, value in supply_waveform)
            self.ngspice.command(f"alter @vsup[pwl] = [ {pairs} ]")
        self.ngspice.command(f"option temp={self.temperature:.6g}")

    def _check_temperature(self, lines):
        reported = analysis_temperature(lines)
        if not math.isclose(reported, self.temperature, abs_tol=1e-6):
            raise SimulationError(
                f"ngspice ran at {reported} C instead of {self.temperature} C")

    def _scalar(self, name):
        values = self.ngspice.vector(name)
        if len(values) != 1:
            raise SimulationError(f"operating point vector {name} has {len(values)} values")
        return float(values[0])

    def _analysis(self, text, apply):
        # KLU cannot add a matrix element for a nodeset on a node that has none, and ngspice then
        # aborts the analysis. Reload once with the default solver and run it again.
        try:
            return self.ngspice.analysis(text)
        except SimulationError:
            if not (self.klu and any(KLU_NODESET in line for line in self.ngspice.buffer)):
                raise
        self.say("KLU cannot place a nodeset in this deck, reloading with the default solver")
        self.klu = False
        self.load()
        apply()
        return self.ngspice.analysis(text)

    def operating_point(self):
        self._apply()
        lines = self._analysis("op", self._apply)
        self._check_temperature(lines)

        # Refuse the pseudo-transient fallback of ngspice because its end point need not be
        # a DC solution, and it can leave the trim pins and the loops anywhere.
        if any(TRANSIENT_OP_LINE.search(line) for line in lines):
            raise ConvergenceError("the operating point did not converge "
                                   "(ngspice fell back to a transient operating point)")
        point = Point(
            vref=self._scalar("vref"),
            vcore=self._scalar(NODE_VCORE),
            nt=self._scalar(NODE_NT),
            supply=self._scalar("vdd"),
            pins=[self._scalar(f"t{index}") for index in range(search.CODE_BITS)],
        )
        search.check_pins(self.code, point.pins, point.supply)
        search.check_state(self._scalar(NODE_STATE), point.vcore, point.nt)
        return point

    def rejection_db(self, frequency):
        # The pins follow the supply source, so the ripple reaches them as it would on the chip.
        self.operating_point()
        lines = self._analysis(f"ac lin 1 {frequency:g} {frequency:g}", self._apply)
        self._check_temperature(lines)
        self.ngspice.command("let rejection_db = -db(v(vref) / v(vdd))")
        return self._scalar("rejection_db")

    def _transient(self, waveform, stop, step, settled_start):
        self._apply(waveform)
        lines = self._analysis(f"tran {step:g} {stop:g} 0 {2 * step:g}", lambda: self._apply(waveform))
        self._check_temperature(lines)
        if settled_start and any(TRANSIENT_OP_LINE.search(line) for line in lines):
            raise ConvergenceError("the operating point at the start of the transient did not converge")
        time = self.ngspice.vector("time")
        if time[-1] < stop * (1 - 1e-6):
            raise SimulationError(f"transient stopped at {time[-1]:g} s instead of {stop:g} s")
        return time

    def power_up(self):
        self._transient(
            [(0, 0), (POWER_UP["ramp"], self.supply), (POWER_UP["stop"], self.supply)],
            POWER_UP["stop"], POWER_UP["step"], settled_start=False)
        search.check_state(self.ngspice.vector(NODE_STATE)[-1], self.ngspice.vector(NODE_VCORE)[-1],
                           self.ngspice.vector(NODE_NT)[-1])
        return self.node_voltages()

    def node_voltages(self):
        nodes = [name for name in self.ngspice.vector_names()
                 if "#" not in name and (name.startswith("xdut.") or name == "vref")]
        return {node: float(self.ngspice.vector(node)[-1]) for node in nodes}

    def supply_ramp(self, low, high):
        hold, ramp, top = RAMP["hold"], RAMP["ramp"], RAMP["top"]
        corners = [0, hold, hold + ramp, hold + ramp + top, hold + 2 * ramp + top,
                   2 * hold + 2 * ramp + top]
        levels = [low, low, high, high, low, low]
        self.supply = low
        time = self._transient(list(zip(corners, levels)), corners[-1], RAMP["step"],
                               settled_start=True)
        state = self.ngspice.vector(NODE_STATE)
        vcore = self.ngspice.vector(NODE_VCORE)
        nt = self.ngspice.vector(NODE_NT)

        # Check the state at every time point
        index = int(np.argmin(state))
        search.check_state(state[index], vcore[index], nt[index])
        return Ramp(time=time, supply=self.ngspice.vector("vdd"), vref=self.ngspice.vector("vref"))
