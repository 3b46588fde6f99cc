"""Buffer loop on the flat macro"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
MACRO = "ulutrimref"
MACRO_SOURCE = ROOT / "ip" / "ulutrimref.spice"
BUFFER = "utr_buffer"
BUFFER_SOURCE = ROOT / "ip" / "utr_buffer.spice"
INVERTING_INPUT = "INN"
PAIR_SIDE = "s1"
OPEN_CELL = "ulutrimref_open"
OPEN_PORT = "inn"
KIT_PREFIX = "sky130_"
NETLIST_NAME = "open_loop.spice"
DECK_NAME = "loop.sp"
LOG_NAME = "loop.log"
FIGURES = ("vcore_dc", "nt_dc", "vout_dc", "state_dc", "lf_gain_db", "crossings", "ugf_hz", "pm_deg")
OPTIONAL_FIGURES = ("gain_margin_db",)
FIGURE_LINE = re.compile(r"^\s*(\w+) = (\S+)\s*$")
ERROR_LINE = re.compile(r"\berror\b|aborted|can't find|cannot find|unable to open|not found|no such|"
                        r"solution failed|undefined", re.IGNORECASE)
FALLBACK_LINE = "Transient op started"
REFUSAL_LINE = re.compile(r"^stability: (.+)$")


class LoopError(Exception):
    pass


def progress(message):
    print(f"stability: {message}", file=sys.stderr, flush=True)


# Read subcircuits

@dataclass
class Subckt:
    name: str
    ports: list
    lines: list
    params: list


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LoopError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(text, where):
    found = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LoopError(f"{where}: {tokens[1]} is defined inside {current.name}")
            if len(tokens) < 2:
                raise LoopError(f"{where}: a .subckt line has no name")
            ports, params = [], []
            for token in tokens[2:]:
                (params if params or "=" in token or token.lower() == "params:" else ports).append(token)
            current = Subckt(tokens[1], ports, [], params)
        elif keyword == ".ends":
            if current is None:
                raise LoopError(f"{where}: .ends outside a subcircuit")
            if current.name.lower() in found:
                raise LoopError(f"{where} defines {current.name} twice")
            found[current.name.lower()] = current
            current = None
        elif current is not None:
            current.lines.append(tokens)
    if current is not None:
        raise LoopError(f"{where}: {current.name} has no .ends")
    return found


def terminals(tokens):
    kind = tokens[0][0].lower()
    if kind == "x":
        positional = []
        for token in tokens[1:]:
            if "=" in token:
                break
            positional.append(token)
        if len(positional) < 2:
            raise LoopError(f"instance {tokens[0]} names no subcircuit")
        return positional[:-1], tokens[len(positional):]
    counts = {"m": 4, "c": 2, "d": 2, "l": 2, "r": 2}
    if kind not in counts or len(tokens) <= counts[kind]:
        return None
    return tokens[1:1 + counts[kind]], tokens[1 + counts[kind]:]


# Flatten the macro

def flatten(cell, definitions):
    body = []

    def expand(subckt, nets, prefix):
        for tokens in subckt.lines:
            if tokens[0].startswith("."):
                raise LoopError(f"{subckt.name} holds {tokens[0]}, which cannot be flattened")
            split = terminals(tokens)
            if split is None:
                raise LoopError(f"{subckt.name} holds {tokens[0]}, an element that cannot be flattened")
            nodes, rest = split
            mapped = [nets.get(node.lower(), node if node == "0" else prefix + node) for node in nodes]
            child = definitions.get(rest[0].lower()) if tokens[0][0] in "xX" else None
            if child is None:
                name = tokens[0][0] + prefix + tokens[0] if prefix else tokens[0]
                body.append([name, *mapped, *rest])
                continue
            if len(rest) > 1 or child.params:
                raise LoopError(f"{tokens[0]} in {subckt.name} passes parameters to {child.name}")
            if len(mapped) != len(child.ports):
                raise LoopError(f"{tokens[0]} in {subckt.name} gives {len(mapped)} nets to the "
                                f"{len(child.ports)} ports of {child.name}")
            inner = {port.lower(): node for port, node in zip(child.ports, mapped)}
            expand(child, inner, f"{prefix}{tokens[0]}_")

    expand(cell, {port.lower(): port for port in cell.ports}, "")
    for tokens in body:
        if tokens[0][0] in "xX":
            model = terminals(tokens)[1][0]
            if not model.lower().startswith(KIT_PREFIX):
                raise LoopError(f"{cell.name} instantiates {model}, which neither the netlist nor "
                                f"{MACRO_SOURCE.name} defines")
    return Subckt(cell.name, list(cell.ports), body, list(cell.params))


def macro_from(netlist_text):
    definitions = read_subckts(netlist_text, "the netlist")
    if MACRO in definitions:
        progress(f"the netlist holds {MACRO} itself")
        return flatten(definitions[MACRO], definitions)
    progress(f"the netlist holds no {MACRO}, so its blocks are placed as {MACRO_SOURCE.name} places them")
    top = read_subckts(MACRO_SOURCE.read_text(), MACRO_SOURCE.name)
    return flatten(top[MACRO], {**top, **definitions})


# Find the inverting half of the input pair

def mos_nets(tokens):
    if tokens[0][0] not in "xXmM":
        return None
    split = terminals(tokens)
    if split is None or len(split[0]) != 4 or "fet" not in split[1][0].lower():
        return None
    return [node.lower() for node in split[0]]


def pair_devices(cell, gate, side):
    found = []
    for index, tokens in enumerate(cell.lines):
        nets = mos_nets(tokens)
        if nets and nets[1] == gate.lower() and side.lower() in (nets[0], nets[2]):
            found.append(index)
    return found


def loop_nets():
    # Take the nets from the schematic, whose names the flat extraction keeps.
    buffer = read_subckts(BUFFER_SOURCE.read_text(), BUFFER_SOURCE.name)[BUFFER]
    expected = len(pair_devices(buffer, INVERTING_INPUT, PAIR_SIDE))
    if expected == 0:
        raise LoopError(f"{BUFFER} has no device with its gate on {INVERTING_INPUT} and {PAIR_SIDE} "
                        "at its drain or source")
    top = read_subckts(MACRO_SOURCE.read_text(), MACRO_SOURCE.name)[MACRO]
    instances = [tokens for tokens in top.lines
                 if tokens[0][0] in "xX" and terminals(tokens)[1][0].lower() == BUFFER]
    if len(instances) != 1:
        raise LoopError(f"{MACRO} places {len(instances)} instances of {BUFFER}, not one")
    nodes = terminals(instances[0])[0]
    ports = [port.lower() for port in buffer.ports]
    gate = nodes[ports.index(INVERTING_INPUT.lower())]
    return gate, f"{instances[0][0]}_{PAIR_SIDE}", expected


def open_loop(cell, gate, side, expected):
    devices = pair_devices(cell, gate, side)
    if not devices:
        raise LoopError(f"no device of {cell.name} has its gate on {gate} and {side} at its drain or source")
    if len(devices) != expected:
        raise LoopError(f"{len(devices)} devices of {cell.name} have their gate on {gate} and {side} at "
                        f"their drain or source, but the drawn pair has {expected} on that side")
    used = {port.lower() for port in cell.ports}
    for tokens in cell.lines:
        split = terminals(tokens)
        if split:
            used.update(node.lower() for node in split[0])
    if OPEN_PORT in used:
        raise LoopError(f"{cell.name} already has a net {OPEN_PORT}")

    # Move the gate terminals alone
    lines = [list(tokens) for tokens in cell.lines]
    for index in devices:
        lines[index][2] = OPEN_PORT
    return Subckt(OPEN_CELL, [*cell.ports, OPEN_PORT], lines, list(cell.params)), devices


def subckt_text(cell):
    lines = [f".subckt {' '.join([cell.name, *cell.ports, *cell.params])}"]
    lines += [" ".join(tokens) for tokens in cell.lines]
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


# Write the deck

# The loop is broken by a voltage source in series with the moved gates, as the block-level deck
# broke it at INN. This break is chosen over Tian's method because the gates draw no DC current and
# VREF drives them from a low impedance, so one AC run gives the loop gain that the old deck gave,
# while Tian's method needs two injections and a probe source cut into the flat netlist as well.
CONTROL = """\
.control
set num_threads=1
save v(out) v(inn) v(xdut.vcore) v(xdut.nt) v(state)

* refuse a dead generator
op
let vcore_dc = v(xdut.vcore)
let nt_dc = v(xdut.nt)
let vout_dc = v(out)
let state_dc = v(state)
print vcore_dc nt_dc vout_dc state_dc
if v(state) lt 0.5
  echo "stability: the operating point has no working generator, no figure"
  quit 1
end

* loop gain
ac dec 50 0.1 1g
let loop = -v(out) / v(inn)
let gain_db = db(loop)
let phase = cph(loop) * 180 / pi
let freq = real(frequency)
let points = length(gain_db)

* refuse a loop without gain
let lf_gain_db = 0
let lf_gain_db = gain_db[0]
if lf_gain_db le 0
  echo "stability: the low-frequency loop gain is below 1, no figure"
  quit 1
end

* refuse positive feedback at low frequency
let lf_phase = phase[0]
if abs(lf_phase) gt 90
  echo "stability: the low-frequency loop phase is $&lf_phase deg, not negative feedback, no figure"
  quit 1
end

* margin at every unity-gain crossing
let crossings = 0
let pm = 1000
let ugf = 0
let index = 1
while index lt points
  let before = gain_db[index - 1]
  let after = gain_db[index]
  let crossed = 0
  let crossed = (before ge 0 and after lt 0) or (before lt 0 and after ge 0)
  if crossed
    let share = before / (before - after)
    let phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    let freq_at = freq[index - 1] * (freq[index] / freq[index - 1]) ^ share
    let margin = 180 + phase_at
    while margin gt 180
      let margin = margin - 360
    end
    while margin le -180
      let margin = margin + 360
    end
    echo "crossing $&freq_at Hz, margin $&margin deg"
    if crossings eq 0
      let ugf = freq_at
    end
    let crossings = crossings + 1
    if margin lt pm
      let pm = margin
    end
  end
  let index = index + 1
end
if crossings eq 0
  echo "stability: the loop gain never crosses unity, no figure"
  quit 1
end

* gain margin at every crossing of -180 degrees
let gain_margin = 1000
let index = 1
while index lt points
  let before = phase[index - 1] + 180
  let after = phase[index] + 180
  let crossed = 0
  let crossed = (before ge 0 and after lt 0) or (before lt 0 and after ge 0)
  if crossed
    let share = before / (before - after)
    let margin = -(gain_db[index - 1] + share * (gain_db[index] - gain_db[index - 1]))
    if margin lt gain_margin
      let gain_margin = margin
    end
  end
  let index = index + 1
end

echo "lf_gain_db = $&lf_gain_db"
echo "crossings = $&crossings"
echo "ugf_hz = $&ugf"
echo "pm_deg = $&pm"
if gain_margin lt 1000
  echo "gain_margin_db = $&gain_margin"
else
  echo "stability: the phase never reaches -180 degrees, no gain margin"
end
.endc
"""


def deck_text(header, netlist, opened, code):
    lines = [
        "UluTrimRef buffer loop gain, opened at the pair gates",
        f".include {header}",
        f".include {netlist}",
        f".include {opened}",
        f".include {ROOT / 'benches' / 'working_state.inc'}",
    ]
    if code is not None:
        lines.append(f".param code={code}")
    lines += [
        "",
        "* supply and load",
        "Vsup vsrc 0 {vdd}",
        "Rsup vsrc vdd 1",
        "Cload out 0 {cload}",
        "",
        "* macro with the inverting gates on their own port",
        f"Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 out pd {OPEN_PORT} {OPEN_CELL}",
        "Rpd pd 0 1k",
        f"Vinj {OPEN_PORT} out dc 0 ac 1",
        "",
        "* pins follow the supply",
        f".include {ROOT / 'benches' / 'trim_pins.inc'}",
        "",
        CONTROL.rstrip(),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Read the run

def read_log(text, returncode):
    lines = text.splitlines()
    refusals = [match[1] for match in map(REFUSAL_LINE.match, lines) if match]
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match and match[1] in FIGURES + OPTIONAL_FIGURES:
            if match[1] in figures:
                raise LoopError(f"the run printed {match[1]} twice")
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise LoopError(f"{match[1]} is not a number: {match[2]!r}") from None
    errors = [line.strip() for line in lines if ERROR_LINE.search(line)]
    if errors:
        raise LoopError(f"ngspice reported: {'; '.join(errors[:4])}")
    if any(FALLBACK_LINE in line for line in lines):
        raise LoopError("the operating point came from ngspice's transient fallback, not a DC solution")
    stopping = [reason for reason in refusals if "no gain margin" not in reason]
    if stopping:
        raise LoopError(stopping[0])
    if returncode != 0:
        raise LoopError(f"ngspice exited with status {returncode}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LoopError(f"the run printed no {', '.join(missing)}")
    if figures["state_dc"] < 0.5:
        raise LoopError("the working-state check failed")
    return figures


def defined(header, name):
    return re.search(rf"^\.param\s+{name}\s*=", header, re.IGNORECASE | re.MULTILINE) is not None


def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environ.get(name)]
        if missing:
            raise LoopError(f"environment lacks {', '.join(missing)}")
        header = Path(environ["SIGNOFF_HEADER"]).absolute()
        netlist = Path(environ["SIGNOFF_NETLIST"]).absolute()
        run_dir = Path(environ["SIGNOFF_DIR"]).absolute()
        run_dir.mkdir(parents=True, exist_ok=True)
        progress(f"corner {environ.get('SIGNOFF_CORNER', '?')}, cload {environ.get('SIGNOFF_CLOAD', '?')}, "
                 f"run folder {run_dir}")

        # Check the row's parameters
        header_text = header.read_text()
        if not defined(header_text, "cload"):
            raise LoopError("the header sets no cload, so the row names no load")
        code = None if defined(header_text, "code") else environ.get("SIGNOFF_CODE") or "64"

        # Open the loop in a flat copy of the macro
        gate, side, expected = loop_nets()
        macro = macro_from(netlist.read_text())
        opened, devices = open_loop(macro, gate, side, expected)
        for index in devices:
            tokens = macro.lines[index]
            progress(f"moved the gate of {tokens[0]} ({' '.join(tokens[1:5])}) from {gate} to {OPEN_PORT}")
        opened_path = run_dir / NETLIST_NAME
        opened_path.write_text(f"* {MACRO}, flat, with the inverting pair gates on port {OPEN_PORT}\n"
                               + subckt_text(opened))

        # Run the loop deck
        deck = run_dir / DECK_NAME
        deck.write_text(deck_text(header, netlist, opened_path, code))
        progress(f"running ngspice on {deck}")
        with open(run_dir / LOG_NAME, "w") as log:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, stdout=log,
                                    stderr=subprocess.STDOUT)
        text = (run_dir / LOG_NAME).read_text(errors="replace")
        for line in text.splitlines():
            if line.startswith("crossing "):
                progress(line)
        figures = read_log(text, result.returncode)
    except (LoopError, OSError) as error:
        print(f"stability: error: {error}", file=sys.stderr, flush=True)
        return 1
    for name in FIGURES + OPTIONAL_FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
