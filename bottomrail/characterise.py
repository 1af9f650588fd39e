import argparse
import ast
import concurrent.futures
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bottomrail import liberty, sizing, waveform
from bottomrail.sizing import fatal_line

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "cells.toml"
EXTRACTED = ROOT / "build" / "extracted"
LIBRARY = "bottomrail"

# TABLE GRID
# Slews are 10 to 90 % of the pin's swing, loads sit on each pin of an output pair.
SLEWS = (0.005, 0.015, 0.04, 0.1)        # ns
LOADS = (0.001, 0.004, 0.012, 0.03)      # pF
CONSTRAINT_SLEWS = (0.01, 0.04)          # ns, clock and data
DEFAULT_SLEW = 0.015                     # ns, edges that set a state and are not measured
ENERGY_POINT = (2, 1)                    # index of the delay run whose supply charge the energy table takes

# THRESHOLDS, SHARES OF A PIN'S OWN SWING
INPUT_THRESHOLD = 0.5
OUTPUT_THRESHOLD = 0.5
SLEW_LOW = 0.1
SLEW_HIGH = 0.9
RAMP = SLEW_HIGH - SLEW_LOW              # a straight ramp passes 10 to 90 % in this share of its length

# TRANSIENT
EDGE_AT = 50e-12                         # s, first edge of a run
SETTLE = 300e-12                         # s, after the last edge
MAX_STEP = 1e-12                         # s
SETTLED = 0.01                           # share of the swing an output may still move over the last TAIL
TAIL = 50e-12                            # s
HOLD_GAP = 100e-12                       # s, between the edges that set a latch's state
CONSTRAINT_SETTLE = 200e-12              # s, after the last edge of a setup or hold run

# CONSTRAINT SEARCH
# Each round simulates POINTS offsets across the bracket in one ngspice run and keeps the two around
# the change; ROUNDS rounds narrow 60 ps to 0.28 ps.
SEARCH = (-30e-12, 30e-12)               # s, data edge against clock edge, 50 % to 50 %
POINTS = 7
ROUNDS = 3
STORED = 0.5                             # share of the swing Q - Q_N must hold, at the right sign, to count as stored
STAND = 0.5                              # share of its swing a held output may move by

# MAXIMUM RATE
# A 1010 pattern on the data arc at each rate of the ladder; the rate where the output keeps RATE_SHARE of
# its static swing is the maximum rate.
RATES = (10e9, 20e9, 30e9, 40e9, 50e9, 60e9, 70e9, 80e9, 100e9, 120e9, 140e9)    # bit/s, the last bit still longer than an edge
RATE_SLEW = SLEWS[0]                     # ns, pattern edges
RATE_LOAD = LOADS[1]                     # pF on each output
RATE_SHARE = 0.8
RATE_BITS = 16                           # bits of a run, the last half measured
RATE_ARCS = {"cml_latch_1": ("D", {"CLK": True}), "cml_ef_1": ("A", {}),
             "cml_mux2_1": ("D0", {"S": False, "D1": False}), "cml_dff_1": ("D", {}), "cml_buf_1": ("A", {})}

# SMALL-SIGNAL GAIN
# Differential gain at the input crossing, with both pins of the pair at the common level of the lines
# of cml_term50, 150 mV below VCC. 1 GHz lies above the thermal corner of the HBT model, where
# self-heating no longer follows the signal, and far below the output pole.
GAIN_PINS = {"cml_buf_1": "A"}
GAIN_COMMON = 0.15                       # V below VCC
GAIN_FREQUENCY = 1e9                     # Hz

# PIN CAPACITANCE
CAP_FREQUENCY = 1e9                      # Hz, where Im(Y) / omega gives a bias pin's capacitance
CAP_SLEW = 0.04                          # ns, input edge whose charge gives a signal pin's capacitance

SUPPLIES = ("VCC", "VEE")
MODELS = ("cornerHBT.lib", "cornerRES.lib", "cornerCAP.lib")


class CharacteriseError(Exception):
    pass


# CELLS
# Every input and output is a pair, the complement named NAME_N. A logic string is the Liberty function of
# the primary output, with ! & | ^ and parentheses; a latch stores data while its enable is high.

@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple = ()
    output: str = ""
    logic: str = ""
    enable: str = ""
    data: str = ""
    bias_pins: tuple = ("VB",)
    flop: bool = False                   # stores on the rising edge of enable instead of while it is high

    @property
    def latch(self):
        return bool(self.enable) and not self.flop

    @property
    def sequential(self):
        return bool(self.enable)

    @property
    def outputs(self):
        return (self.output, self.output + "_N") if self.output else ()

    @property
    def signal_pins(self):
        return tuple(pin for name in self.inputs for pin in (name, name + "_N"))


CELLS = {
    "cml_bias": Cell("cml_bias", bias_pins=("IREF",)),
    "cml_latch_1": Cell("cml_latch_1", inputs=("D", "CLK"), output="Q", enable="CLK", data="D"),
    "cml_ef_1": Cell("cml_ef_1", inputs=("A",), output="Y", logic="A"),
    "cml_mux2_1": Cell("cml_mux2_1", inputs=("D0", "D1", "S"), output="Y", logic="(S & D1) | (!S & D0)"),
    "cml_dff_1": Cell("cml_dff_1", inputs=("D", "CLK"), output="Q", enable="CLK", data="D", flop=True),
    "cml_buf_1": Cell("cml_buf_1", inputs=("A",), output="Y", logic="A"),
}

def evaluate(logic, state):
    """Value of a Liberty function for a state {pin: bool}; a name outside the state fails."""
    try:
        tree = liberty.parse_function(logic)
    except liberty.LibertyError as error:
        raise CharacteriseError(f"function {logic!r}: {error}") from None

    def value(node):
        kind = node[0]
        if kind == "name":
            if node[1] not in state:
                raise CharacteriseError(f"function {logic!r}: {node[1]} is not an input")
            return bool(state[node[1]])
        if kind == "constant":
            return node[1] == "1"
        if kind == "!":
            return not value(node[1])
        left, right = value(node[1]), value(node[2])
        return {"&": left and right, "|": left or right, "^": left != right}[kind]

    return value(tree)


def sensitising_states(cell, pin):
    """States of the other inputs under which the output follows pin, each as {input: bool}."""
    others = [name for name in cell.inputs if name != pin]
    states = []
    for values in itertools.product((False, True), repeat=len(others)):
        state = dict(zip(others, values))
        if evaluate(cell.logic, {**state, pin: False}) != evaluate(cell.logic, {**state, pin: True}):
            states.append(state)
    return states


def sense(cell, pin):
    senses = {evaluate(cell.logic, {**state, pin: True}) for state in sensitising_states(cell, pin)}
    if not senses:
        raise CharacteriseError(f"{cell.name}: the output never follows {pin}")
    return {frozenset({True}): "positive_unate", frozenset({False}): "negative_unate"}.get(frozenset(senses),
                                                                                            "non_unate")


# CONFIGURATION

def level(text, vdd):
    """A level of signoff/cells.toml, a number or an expression in vdd."""
    if isinstance(text, bool):
        raise CharacteriseError(f"level {text!r} is not a voltage")
    if isinstance(text, (int, float)):
        return float(text)
    try:
        tree = ast.parse(str(text), mode="eval")
    except SyntaxError:
        raise CharacteriseError(f"level {text!r} is not an expression in vdd") from None
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load, ast.Add, ast.Sub,
               ast.Mult, ast.Div, ast.USub, ast.UAdd)
    for node in ast.walk(tree):
        if not isinstance(node, allowed) or (isinstance(node, ast.Name) and node.id != "vdd") or \
                (isinstance(node, ast.Constant) and (isinstance(node.value, bool) or not isinstance(node.value, (int, float)))):
            raise CharacteriseError(f"level {text!r} is not an expression in vdd")
    try:
        return float(eval(compile(tree, "level", "eval"), {"__builtins__": {}}, {"vdd": vdd}))
    except ZeroDivisionError:
        raise CharacteriseError(f"level {text!r} divides by zero") from None


@dataclass(frozen=True)
class Corner:
    name: str
    hbt: str
    res: str
    cap: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Setup:
    corner: Corner
    levels: dict                     # pin: (low, high) in V
    fixture: str
    ports: tuple
    netlists: tuple                  # files the deck includes
    area: float = 0.0


def read_config(path=CONFIG):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: not readable ({error})") from None


def corners(config):
    found = {}
    for entry in config.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["hbt"], entry["res"], entry["cap"],
                                          float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"corner {entry.get('name', '?')}: incomplete ({error})") from None
    return found


def cell_entry(config, name):
    for entry in config.get("cell", []):
        if entry.get("name") == name:
            return entry
    raise CharacteriseError(f"{name}: no [[cell]] entry in the configuration")


def subckt_ports(path, name):
    try:
        return tuple(sizing.subckt_ports(path, name))
    except sizing.SizingError as error:
        raise CharacteriseError(str(error)) from None


def setup(config, cell, corner, extracted=EXTRACTED):
    entry = cell_entry(config, cell.name)
    schematic = subckt_ports(ROOT / "cells" / cell.name / f"{cell.name}.spice", cell.name)
    netlist = Path(extracted) / f"{cell.name}.spice"
    ports = subckt_ports(netlist, cell.name)
    if [port.upper() for port in ports] != [port.upper() for port in schematic]:
        raise CharacteriseError(f"{netlist}: ports {' '.join(ports)} differ from the schematic's {' '.join(schematic)}")
    levels = {}
    for pin in cell.signal_pins:
        pair = entry.get("levels", {}).get(pin)
        if not isinstance(pair, list) or len(pair) != 2:
            raise CharacteriseError(f"{cell.name}: no drive levels for {pin} in the configuration")
        low, high = (level(value, corner.vdd) for value in pair)
        if not high > low:
            raise CharacteriseError(f"{cell.name}: levels of {pin} do not rise ({low:g} to {high:g} V)")
        levels[pin] = (low, high)
    includes = [ROOT / path for path in config.get("spice", {}).get("include", [])]
    used = {word.lower() for line in entry.get("fixture", "").splitlines() for word in line.split()[-1:]}
    others = [Path(extracted) / f"{name}.spice" for name in config.get("library", {}).get("cells", [])
              if name.lower() in used and name != cell.name]
    for path in includes + others:
        if not path.is_file():
            raise CharacteriseError(f"{path}: missing")
    return Setup(corner, levels, entry.get("fixture", ""), ports, tuple(includes + others + [netlist]))


# RUNS

@dataclass
class Run:
    """One transient: piecewise-linear drives by pin, a load on each output, and its end."""
    drives: dict
    loads: dict
    stop: float
    meta: dict = field(default_factory=dict)


def ramp_length(slew):
    return slew * 1e-9 / RAMP


def pair_drive(levels, pin, steps):
    """Points of a pin and its complement for steps [(start, length, value)], from the first value."""
    low, high = levels[pin]
    low_n, high_n = levels[pin + "_N"]
    value = steps[0][2]
    points = [(0.0, value)]
    for start, length, new in steps[1:]:
        points += [(start, value), (start + length, new)]
        value = new
    main = [(time, high if bit else low) for time, bit in points]
    complement = [(time, low_n if bit else high_n) for time, bit in points]
    return {pin: main, pin + "_N": complement}


def static(levels, pin, bit):
    return pair_drive(levels, pin, [(0.0, 0.0, bit)])


def edge_run(cell, levels, pin, rising, state, slew, load, extra=()):
    """The input pin switches once at EDGE_AT, the other inputs held at state."""
    drives = {}
    for name, bit in state.items():
        drives.update(static(levels, name, bit))
    length = ramp_length(slew)
    drives.update(pair_drive(levels, pin, [(0.0, 0.0, not rising), (EDGE_AT, length, rising)]))
    return Run(drives, {output: load * 1e-12 for output in cell.outputs}, EDGE_AT + length + SETTLE,
               dict(pin=pin, rising=rising, state=dict(state), slew=slew, load=load, edge=EDGE_AT, length=length,
                    **dict(extra)))


def clock_run(cell, levels, rising_q, slew, load):
    """A latch opens on a rising clock edge of the given slew and passes new data to Q.

    It tracks the old data while the clock is high at the start, holds it once the clock falls, sees the
    data change while it holds, and opens again."""
    fall = EDGE_AT
    change = fall + HOLD_GAP
    opening = change + HOLD_GAP
    setting = ramp_length(DEFAULT_SLEW)
    length = ramp_length(slew)
    drives = {}
    drives.update(pair_drive(levels, cell.enable, [(0.0, 0.0, True), (fall, setting, False),
                                                   (opening, length, True)]))
    drives.update(pair_drive(levels, cell.data, [(0.0, 0.0, not rising_q), (change, setting, rising_q)]))
    return Run(drives, {output: load * 1e-12 for output in cell.outputs}, opening + length + SETTLE,
               dict(pin=cell.enable, rising=True, state={cell.data: rising_q}, slew=slew, load=load,
                    edge=opening, length=length))


def flop_preset(levels, cell, bit, setting):
    """Steps that leave a flip-flop holding bit at Q with its clock low, and the time they end.

    The clock starts low, so the master tracks bit, rises to pass it to Q and falls again."""
    rise = EDGE_AT
    fall = rise + HOLD_GAP
    clock = [(0.0, 0.0, False), (rise, setting, True), (fall, setting, False)]
    return clock, [(0.0, 0.0, bit)], fall + HOLD_GAP


def flop_clock_run(cell, levels, rising_q, slew, load):
    """A flip-flop holding the old data sees new data with its clock low and takes it on a rising edge."""
    setting = ramp_length(DEFAULT_SLEW)
    clock, data, ready = flop_preset(levels, cell, not rising_q, setting)
    change = ready
    edge_at = change + HOLD_GAP
    length = ramp_length(slew)
    drives = {}
    drives.update(pair_drive(levels, cell.enable, clock + [(edge_at, length, True)]))
    drives.update(pair_drive(levels, cell.data, data + [(change, setting, rising_q)]))
    return Run(drives, {output: load * 1e-12 for output in cell.outputs}, edge_at + length + SETTLE,
               dict(pin=cell.enable, rising=True, state={cell.data: rising_q}, slew=slew, load=load,
                    edge=edge_at, length=length))


def flop_constraint_run(cell, levels, kind, rising_d, offset, clock_slew, data_slew):
    """A flip-flop's data moves offset before (setup) or after (hold) the rising clock edge, 50 % to 50 %.

    For setup Q holds the old data and must take the new; for hold Q already holds the data and the
    master must keep it while the data moves away, so Q stands."""
    setting = ramp_length(DEFAULT_SLEW)
    clock_length, data_length = ramp_length(clock_slew), ramp_length(data_slew)
    clock, data, ready = flop_preset(levels, cell, not rising_d, setting)
    closing = ready + max(SEARCH[1], -SEARCH[0]) + data_length
    clock_mid = closing + clock_length / 2
    data_mid = clock_mid - offset if kind == "setup" else clock_mid + offset
    drives = {}
    drives.update(pair_drive(levels, cell.enable, clock + [(closing, clock_length, True)]))
    drives.update(pair_drive(levels, cell.data, data + [(data_mid - data_length / 2, data_length, rising_d)]))
    stop = max(closing + clock_length, data_mid + data_length) + CONSTRAINT_SETTLE
    return Run(drives, {output: LOADS[0] * 1e-12 for output in cell.outputs}, stop,
               dict(kind=kind, rising=rising_d, offset=offset, keep=rising_d if kind == "setup" else not rising_d,
                    clock_slew=clock_slew, data_slew=data_slew, ready=ready))


def constraint_run(cell, levels, kind, rising_d, offset, clock_slew, data_slew):
    """A latch closes on a falling clock edge while its data moves, offset after (hold) or before (setup)
    the clock edge, 50 % to 50 %.

    For setup the latch tracks the old data and must store the new one; for hold it tracks the data it
    must keep while the data moves away."""
    if cell.flop:
        return flop_constraint_run(cell, levels, kind, rising_d, offset, clock_slew, data_slew)
    clock_length, data_length = ramp_length(clock_slew), ramp_length(data_slew)
    closing = EDGE_AT + max(SEARCH[1], -SEARCH[0]) + data_length
    clock_mid = closing + clock_length / 2
    if kind == "setup":
        data_mid = clock_mid - offset
        old, new, keep = not rising_d, rising_d, rising_d
    else:
        data_mid = clock_mid + offset
        old, new, keep = not rising_d, rising_d, not rising_d
    drives = {}
    drives.update(pair_drive(levels, cell.enable, [(0.0, 0.0, True), (closing, clock_length, False)]))
    drives.update(pair_drive(levels, cell.data, [(0.0, 0.0, old), (data_mid - data_length / 2, data_length, new)]))
    stop = max(closing + clock_length, data_mid + data_length) + CONSTRAINT_SETTLE
    return Run(drives, {output: LOADS[0] * 1e-12 for output in cell.outputs}, stop,
               dict(kind=kind, rising=rising_d, offset=offset, keep=keep, clock_slew=clock_slew,
                    data_slew=data_slew))


def pattern_run(cell, levels, pin, state, rate):
    """A 1010 pattern at rate on pin, the other inputs held at state."""
    bit = 1 / rate
    length = ramp_length(RATE_SLEW)
    if length >= bit:
        raise CharacteriseError(f"rate {rate / 1e9:g} Gbit/s: its bit is shorter than an edge of "
                                f"{RATE_SLEW * 1e3:g} ps")
    drives = {}
    for name, value in state.items():
        drives.update(static(levels, name, value))
    steps = [(0.0, 0.0, False)] + [(EDGE_AT + number * bit, length, number % 2 == 0) for number in range(RATE_BITS)]
    drives.update(pair_drive(levels, pin, steps))
    return Run(drives, {output: RATE_LOAD * 1e-12 for output in cell.outputs}, EDGE_AT + RATE_BITS * bit,
               dict(pin=pin, rate=rate, measured_from=EDGE_AT + RATE_BITS * bit / 2))


def flop_pattern_run(cell, levels, rate):
    """A 1010 pattern at rate on the data of a flip-flop, clocked once a bit, half a bit after each data
    edge, so Q repeats the pattern a bit later."""
    bit = 1 / rate
    length = ramp_length(RATE_SLEW)
    if 2 * length >= bit:
        raise CharacteriseError(f"rate {rate / 1e9:g} Gbit/s: its clock's half period is shorter than an edge of "
                                f"{RATE_SLEW * 1e3:g} ps")
    data = [(0.0, 0.0, False)] + [(EDGE_AT + number * bit, length, number % 2 == 0) for number in range(RATE_BITS)]
    clock = [(0.0, 0.0, False)]
    for number in range(RATE_BITS):
        start = EDGE_AT + number * bit + bit / 2
        clock += [(start, length, True), (start + bit / 2, length, False)]
    drives = {}
    drives.update(pair_drive(levels, cell.data, data))
    drives.update(pair_drive(levels, cell.enable, clock))
    return Run(drives, {output: RATE_LOAD * 1e-12 for output in cell.outputs}, EDGE_AT + (RATE_BITS + 1) * bit,
               dict(pin=cell.data, rate=rate, measured_from=EDGE_AT + RATE_BITS * bit / 2))


def state_run(cell, levels, state, held=False):
    """Inputs held at state; a latch that holds first tracks its data with the clock high."""
    drives = {}
    for name, bit in state.items():
        drives.update(static(levels, name, bit))
    if cell.flop:
        setting = ramp_length(DEFAULT_SLEW)
        clock, _, ready = flop_preset(levels, cell, state[cell.data], setting)
        if state[cell.enable]:
            clock = clock + [(ready, setting, True)]
        drives.update(pair_drive(levels, cell.enable, clock))
        return Run(drives, {output: LOADS[0] * 1e-12 for output in cell.outputs}, ready + SETTLE,
                   dict(state=dict(state), held=held))
    if held:
        drives.update(pair_drive(levels, cell.enable, [(0.0, 0.0, True), (EDGE_AT, ramp_length(DEFAULT_SLEW), False)]))
    return Run(drives, {output: LOADS[0] * 1e-12 for output in cell.outputs}, EDGE_AT + SETTLE,
               dict(state=dict(state), held=held))


# DECK

def pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def source_name(pin):
    return f"V{pin}"


def deck_header(cell, configured, title):
    """Title, models of the corner, netlists, supplies and the fixture of a deck of the cell."""
    corner = configured.corner
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    for model in MODELS:
        if not (models / model).is_file():
            raise CharacteriseError(f"{models / model} missing")
    return [
        f"{cell.name} at {corner.name}, {title}",
        f".lib {models / 'cornerHBT.lib'} hbt_{corner.hbt}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        *(f".include {path}" for path in configured.netlists),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]


def deck_text(cell, configured, runs, title):
    corner = configured.corner
    pins = list(runs[0].drives)
    outputs = list(runs[0].loads)
    signals = [f"v({pin.lower()})" for pin in pins + outputs] + \
              [f"i({source_name(pin).lower()})" for pin in pins + list(SUPPLIES)]
    lines = deck_header(cell, configured, title) + [
        ".option method=gear reltol=1e-4",
        "",
        "* SUPPLY AND FIXTURE",
        f"VVCC VCC 0 {corner.vdd:g}",
        "VVEE VEE 0 0",
        configured.fixture.strip(),
        "",
        "* CELL",
        "XDUT " + " ".join(configured.ports) + f" {cell.name}",
        "",
        "* DRIVES AND LOADS",
    ]
    for pin in pins:
        lines.append(f"{source_name(pin)} {pin} 0 PWL({pwl(runs[0].drives[pin])})")
    for output in outputs:
        lines.append(f"CLOAD_{output} {output} 0 {runs[0].loads[output]:g}")
    lines += ["", ".control", "set num_threads = 1"]
    for number, run in enumerate(runs):
        if set(run.drives) != set(pins) or set(run.loads) != set(outputs):
            raise CharacteriseError(f"{title}: run {number} drives other pins than the first")
        if number:
            lines += [f"alter @{source_name(pin).lower()}[pwl] = [ {pwl(run.drives[pin])} ]" for pin in pins]
            lines += [f"alter CLOAD_{output} = {run.loads[output]:g}" for output in outputs]
        lines += [f"tran {MAX_STEP:g} {run.stop:.9g} 0 {MAX_STEP:g}",
                  f"wrdata run{number}.txt " + " ".join(signals),
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", signals


@dataclass
class Job:
    cell: Cell
    configured: Setup
    runs: list
    folder: Path
    title: str
    signals: list = field(default_factory=list)


def write_job(job):
    text, job.signals = deck_text(job.cell, job.configured, job.runs, job.title)
    job.folder.mkdir(parents=True, exist_ok=True)
    for old in job.folder.glob("run*.txt"):
        old.unlink()
    (job.folder / "deck.cir").write_text(text)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise CharacteriseError(f"{init} missing")
    shutil.copy(init, job.folder / ".spiceinit")


def simulate(job):
    """Runs a job's deck in its own folder with one thread and returns its waveforms, one per run."""
    if not shutil.which("ngspice"):
        raise CharacteriseError("ngspice not found")
    write_job(job)
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    with open(job.folder / "stdout.log", "w") as out, open(job.folder / "stderr.log", "w") as err:
        code = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=job.folder, env=env, stdout=out,
                              stderr=err).returncode
    if code:
        raise CharacteriseError(f"{job.folder}: ngspice exited with {code}, see stdout.log")
    for log in ("stdout.log", "stderr.log"):
        line = fatal_line((job.folder / log).read_text(errors="replace"))
        if line is not None:
            raise CharacteriseError(f"{job.folder}: ngspice reported '{line}' in {log}")
    return [read_run(job.folder / f"run{number}.txt", job.signals, run) for number, run in enumerate(job.runs)]


def read_run(path, signals, run):
    try:
        t, vectors = waveform.read_wrdata(path, signals, keep_last=True)
    except waveform.WaveformError as error:
        raise CharacteriseError(str(error)) from None
    if t[-1] < run.stop * (1 - 1e-6):
        raise CharacteriseError(f"{path}: ends at {t[-1]:.4g} s, before {run.stop:.4g} s")
    return t, vectors


def simulate_all(jobs, cores):
    if cores < 1:
        raise CharacteriseError(f"{cores} cores given")
    folders = [job.folder.resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise CharacteriseError("two jobs share one run folder")
    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(cores, len(jobs)) or 1) as pool:
        futures = {pool.submit(simulate, job): index for index, job in enumerate(jobs)}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except (CharacteriseError, OSError) as error:
                errors.append(str(error))
    if errors:
        raise CharacteriseError("\n".join(sorted(errors)))
    return [results[index] for index in range(len(jobs))]


# MEASUREMENTS

def vector(vectors, name):
    try:
        return vectors[name]
    except KeyError:
        raise CharacteriseError(f"no vector {name}") from None


def crossing(t, v, level, after, direction):
    """First time after `after` at which v passes level in the given direction (+1 up, -1 down)."""
    times = waveform.crossings(t, v, level, direction)
    times = times[times >= after]
    if not times.size:
        raise CharacteriseError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.4g} V "
                                f"after {after:.4g} s")
    return float(times[0])


def settled(t, v, swing):
    """The final value, once the last TAIL moves less than SETTLED of the swing."""
    tail = v[t >= t[-1] - TAIL]
    if tail.size < 2 or tail.max() - tail.min() > SETTLED * abs(swing):
        raise CharacteriseError(f"output still moves {tail.max() - tail.min():.3g} V over the last "
                                f"{TAIL * 1e12:.0f} ps")
    return float(v[-1])


def edge(t, input_wave, input_levels, input_rising, output_wave, start):
    """Delay and 10 to 90 % transition of one output edge after an input edge.

    The input threshold is a share of the input pin's drive levels; the output's thresholds are shares of
    its own swing, from the value where the input edge starts to its settled end."""
    low, high = input_levels
    begin = float(np.interp(start, t, output_wave))
    end = settled(t, output_wave, high - low)
    swing = end - begin
    if abs(swing) < 0.1 * (high - low):
        raise CharacteriseError(f"output moves {swing * 1e3:.3g} mV, no edge")
    direction = 1 if swing > 0 else -1
    t_in = crossing(t, input_wave, low + INPUT_THRESHOLD * (high - low), start, 1 if input_rising else -1)
    t_out = crossing(t, output_wave, begin + OUTPUT_THRESHOLD * swing, start, direction)
    t_low = crossing(t, output_wave, begin + SLEW_LOW * swing, start, direction)
    t_high = crossing(t, output_wave, begin + SLEW_HIGH * swing, t_low, direction)
    return dict(delay=t_out - t_in, transition=t_high - t_low, rising=direction > 0, swing=abs(swing))


def energy(t, vectors, pins, vdd, levels, start, stop, static_power):
    """Energy the supplies and drives deliver between start and stop beyond the static power."""
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise CharacteriseError("no samples inside the energy window")
    power = np.zeros(inside.sum())
    for pin in pins:
        power -= vector(vectors, f"v({pin.lower()})")[inside] * vector(vectors, f"i({source_name(pin).lower()})")[inside]
    power -= vdd * vector(vectors, "i(vvcc)")[inside]
    times = t[inside]
    return float(np.sum((power[1:] + power[:-1]) * np.diff(times)) / 2 - static_power * (times[-1] - times[0]))


def static_power(t, vectors, pins, vdd):
    """Mean power of the supplies and drives over the last TAIL of a run."""
    inside = t >= t[-1] - TAIL
    if inside.sum() < 2:
        raise CharacteriseError("too few samples for the static power")
    power = -vdd * vector(vectors, "i(vvcc)")[inside]
    for pin in pins:
        power -= vector(vectors, f"v({pin.lower()})")[inside] * vector(vectors, f"i({source_name(pin).lower()})")[inside]
    times = t[inside]
    return float(np.sum((power[1:] + power[:-1]) * np.diff(times)) / 2 / (times[-1] - times[0]))


def charge_capacitance(t, vectors, pin, levels, start, length):
    """Charge into a pin across its edge over its swing, less the DC current before and after."""
    current = -vector(vectors, f"i({source_name(pin).lower()})")
    middle = start + length / 2
    before = float(np.interp(start, t, current))
    after = float(current[-1])
    baseline = np.where(t < middle, before, after)
    inside = t >= start
    times, flow = t[inside], (current - baseline)[inside]
    charge = float(np.sum((flow[1:] + flow[:-1]) * np.diff(times)) / 2)
    low, high = levels[pin]
    return abs(charge) / (high - low)


def stored(t, vectors, cell, keep, swing):
    """+1 when a latch holds keep at the end with at least STORED of its swing, -1 when it holds the other."""
    difference = vector(vectors, f"v({cell.output.lower()})") - vector(vectors, f"v({cell.output.lower()}_n)")
    final = float(difference[-1]) * (1 if keep else -1)
    if abs(final) < STORED * swing:
        return 0
    return 1 if final > 0 else -1


def stood(t, vectors, cell, start=0.0):
    """+1 when neither output of a latch moves from its level at start by STAND of its swing, else -1."""
    inside = t >= start
    output = vector(vectors, f"v({cell.output.lower()})")[inside]
    complement = vector(vectors, f"v({cell.output.lower()}_n)")[inside]
    swing = abs(float(output[0] - complement[0]))
    if swing <= 0:
        raise CharacteriseError("the latch starts with equal outputs")
    moved = max(float(np.abs(output - output[0]).max()), float(np.abs(complement - complement[0]).max()))
    return 1 if moved < STAND * swing else -1


# TABLES

def worst(values):
    """Largest of a list, which must not be empty."""
    if not values:
        raise CharacteriseError("no value to take the worst of")
    return max(values)


def arc_tables(results):
    """Delay and transition tables of each output and edge from edge results keyed by (slew, load).

    A table entry is the slowest of the runs at its grid point, over side states and input edges."""
    tables = {}
    for (output, output_rising, slew, load), found in results.items():
        key = (output, "rise" if output_rising else "fall")
        table = tables.setdefault(key, {"delay": np.full((len(SLEWS), len(LOADS)), np.nan),
                                        "transition": np.full((len(SLEWS), len(LOADS)), np.nan)})
        row, column = SLEWS.index(slew), LOADS.index(load)
        table["delay"][row, column] = worst([entry["delay"] for entry in found])
        table["transition"][row, column] = worst([entry["transition"] for entry in found])
    for key, table in tables.items():
        for name, values in table.items():
            if np.isnan(values).any():
                raise CharacteriseError(f"{key[0]} {key[1]}: {name} table has no value at some grid point")
    return tables


# JOBS

def grid_runs(cell, levels, pin, rising, state):
    return [edge_run(cell, levels, pin, rising, state, slew, load) for slew in SLEWS for load in LOADS]


def state_label(state):
    return "_".join(f"{name.lower()}{int(bit)}" for name, bit in sorted(state.items())) or "none"


def arc_jobs(cell, configured, folder):
    """Jobs of every delay arc: (related pin, job) pairs."""
    jobs = []
    levels = configured.levels
    if cell.flop:
        for rising in (True, False):
            runs = [flop_clock_run(cell, levels, rising, slew, load) for slew in SLEWS for load in LOADS]
            title = f"{cell.enable} rising onto {cell.data} = {int(rising)}"
            jobs.append((cell.enable, Job(cell, configured, runs,
                                          folder / f"arc_{cell.enable.lower()}_q{int(rising)}", title)))
        return jobs
    if cell.latch:
        for rising in (True, False):
            title = f"{cell.data} {'rising' if rising else 'falling'} while {cell.enable} is high"
            jobs.append((cell.data, Job(cell, configured, grid_runs(cell, levels, cell.data, rising, {cell.enable: True}),
                                        folder / f"arc_{cell.data.lower()}_{'rise' if rising else 'fall'}", title)))
            runs = [clock_run(cell, levels, rising, slew, load) for slew in SLEWS for load in LOADS]
            title = f"{cell.enable} opening onto {cell.data} = {int(rising)}"
            jobs.append((cell.enable, Job(cell, configured, runs,
                                          folder / f"arc_{cell.enable.lower()}_q{int(rising)}", title)))
        return jobs
    for pin in cell.inputs:
        for state in sensitising_states(cell, pin):
            for rising in (True, False):
                title = f"{pin} {'rising' if rising else 'falling'} with {state_label(state)}"
                name = f"arc_{pin.lower()}_{state_label(state)}_{'rise' if rising else 'fall'}"
                jobs.append((pin, Job(cell, configured, grid_runs(cell, levels, pin, rising, state), folder / name,
                                      title)))
    return jobs


def leakage_states(cell):
    """Liberty when strings and the states behind them, with whether a latch holds."""
    states = []
    if cell.sequential:
        for enable, data in itertools.product((True, False), repeat=2):
            when = f"{'' if enable else '!'}{cell.enable} & {'' if data else '!'}{cell.data}"
            if cell.flop:
                states.append((when, {cell.enable: enable, cell.data: data}, False))
            else:
                states.append((when, {cell.enable: True, cell.data: data}, not enable))
        return states
    for values in itertools.product((True, False), repeat=len(cell.inputs)):
        state = dict(zip(cell.inputs, values))
        states.append((" & ".join(f"{'' if bit else '!'}{name}" for name, bit in state.items()), state, False))
    return states


def leakage_job(cell, configured, folder):
    runs = [state_run(cell, configured.levels, state, held) for _, state, held in leakage_states(cell)]
    return Job(cell, configured, runs, folder / "leakage", "static power in each state")


def ac_capacitance_text(cell, configured, pin):
    """Deck of the small-signal capacitance of a bias pin, the fixture feeding it through a sense source."""
    corner = configured.corner
    ports = [f"{port}_DUT" if port == pin else port for port in configured.ports]
    lines = deck_header(cell, configured, f"capacitance of {pin}") + [
        f"VVCC VCC 0 {corner.vdd:g}",
        "VVEE VEE 0 0",
        configured.fixture.strip(),
        f"VSENSE {pin} {pin}_DUT 0",
        f"IAC 0 {pin}_DUT DC 0 AC 1",
        "XDUT " + " ".join(ports) + f" {cell.name}",
    ]
    state = {name: True for name in cell.inputs}
    for name, bit in state.items():
        for signal, points in static(configured.levels, name, bit).items():
            lines.append(f"{source_name(signal)} {signal} 0 {points[0][1]:g}")
    for output in cell.outputs:
        lines.append(f"CLOAD_{output} {output} 0 {LOADS[0] * 1e-12:g}")
    lines += [".control", "set num_threads = 1", f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
              f"let admittance = (1 + i(vsense)) / v({pin.lower()}_dut)",
              "let capacitance = real(imag(admittance) / (2 * pi * frequency))",
              "print capacitance", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_gain_text(cell, configured, pin):
    """Deck of the differential gain of a pair at its input crossing."""
    corner = configured.corner
    common = corner.vdd - GAIN_COMMON
    lines = deck_header(cell, configured, f"differential gain from {pin} at the crossing") + [
        f"VVCC VCC 0 {corner.vdd:g}",
        "VVEE VEE 0 0",
        configured.fixture.strip(),
        "XDUT " + " ".join(configured.ports) + f" {cell.name}",
        f"{source_name(pin)} {pin} 0 DC {common:g} AC 0.5",
        f"{source_name(pin + '_N')} {pin}_N 0 DC {common:g} AC 0.5 180",
    ]
    for output in cell.outputs:
        lines.append(f"CLOAD_{output} {output} 0 {LOADS[1] * 1e-12:g}")
    output = cell.output.lower()
    lines += [".control", "set num_threads = 1", f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
              f"let gain = real(mag(v({output}) - v({output}_n)))", "print gain", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_gain(cell, configured, pin, folder):
    return run_printed(folder, ac_gain_text(cell, configured, pin), "gain")


def ac_capacitance(cell, configured, pin, folder):
    return run_printed(folder, ac_capacitance_text(cell, configured, pin), "capacitance")


def run_printed(folder, text, name):
    """Runs a deck in its own folder and returns the one value it prints under name."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(text)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "stdout.log").write_text(result.stdout)
    (folder / "stderr.log").write_text(result.stderr)
    if result.returncode:
        raise CharacteriseError(f"{folder}: ngspice exited with {result.returncode}")
    line = fatal_line(result.stdout) or fatal_line(result.stderr)
    if line is not None:
        raise CharacteriseError(f"{folder}: ngspice reported '{line}'")
    return printed(result.stdout, name, folder)


def printed(text, name, where):
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M | re.I)
    if len(values) != 1:
        raise CharacteriseError(f"{where}: {len(values)} values of {name} printed, one expected")
    try:
        value = float(values[0].rstrip(","))
    except ValueError:
        raise CharacteriseError(f"{where}: {name} = {values[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"{where}: {name} is not finite")
    return value


def pattern_swing(t, vectors, output, start):
    """Peak-to-peak swing of an output after start."""
    wave = vector(vectors, f"v({output.lower()})")[t >= start]
    if wave.size < 2:
        raise CharacteriseError(f"{output}: no samples after {start:.4g} s")
    return float(wave.max() - wave.min())


def maximum_rate(rates, shares, share=RATE_SHARE):
    """Rate at which the kept share of the swing falls through share, by linear interpolation between the
    two rates around it; None when every rate keeps more."""
    if len(rates) != len(shares) or len(rates) < 2:
        raise CharacteriseError("a maximum rate needs at least two rates, each with its share")
    if list(rates) != sorted(set(rates)):
        raise CharacteriseError("rates must rise")
    if shares[0] < share:
        raise CharacteriseError(f"the lowest rate, {rates[0] / 1e9:g} Gbit/s, keeps only {shares[0]:.2f} of the swing")
    for rate, kept, next_rate, next_kept in zip(rates, shares, rates[1:], shares[1:]):
        if next_kept < share:
            return rate + (kept - share) / (kept - next_kept) * (next_rate - rate)
    return None


def rate_figures(cell, configured, folder, cores):
    """Maximum rate of a cell's data arc, with the share of the static swing kept at each rate."""
    pin, state = RATE_ARCS[cell.name]
    if cell.flop:
        rates = [rate for rate in RATES if 2 * ramp_length(RATE_SLEW) < 1 / rate]
        runs = [flop_pattern_run(cell, configured.levels, rate) for rate in rates]
        statics = [state_run(cell, configured.levels, {cell.enable: False, pin: bit}) for bit in (False, True)]
    else:
        rates = list(RATES)
        runs = [pattern_run(cell, configured.levels, pin, state, rate) for rate in rates]
        statics = [state_run(cell, configured.levels, {**state, pin: bit}) for bit in (False, True)]
    pattern = Job(cell, configured, runs, folder / "rate", f"1010 pattern on {pin} at {len(rates)} rates")
    for run in statics:
        run.loads = {output: RATE_LOAD * 1e-12 for output in cell.outputs}
    levels = Job(cell, configured, statics, folder / "rate_levels", f"static levels with {pin} low and high")
    pattern_results, level_results = simulate_all([pattern, levels], cores)
    name = f"v({cell.output.lower()})"
    swing = abs(float(vector(level_results[1][1], name)[-1] - vector(level_results[0][1], name)[-1]))
    if swing <= 0:
        raise CharacteriseError(f"{cell.name}: {cell.output} does not follow {pin}")
    shares = [pattern_swing(t, vectors, cell.output, run.meta["measured_from"]) / swing
              for run, (t, vectors) in zip(pattern.runs, pattern_results)]
    return dict(pin=pin, swing=swing, rates=rates, shares=shares, maximum=maximum_rate(rates, shares))


# CONSTRAINTS

def search_job(cell, configured, folder, kind, rising, clock_slew, data_slew, bracket):
    offsets = np.linspace(bracket[0], bracket[1], POINTS)
    runs = [constraint_run(cell, configured.levels, kind, rising, float(offset), clock_slew, data_slew)
            for offset in offsets]
    title = (f"{kind} of {cell.data} {'rising' if rising else 'falling'} against {cell.enable} "
             f"{'rising' if cell.flop else 'falling'}, "
             f"slews {clock_slew * 1e3:g} and {data_slew * 1e3:g} ps, {bracket[0] * 1e12:.4g} to "
             f"{bracket[1] * 1e12:.4g} ps")
    name = f"{kind}_{'rise' if rising else 'fall'}_{clock_slew * 1e3:g}_{data_slew * 1e3:g}"
    return Job(cell, configured, runs, folder / name, title)


def boundary(offsets, outcomes):
    """The bracket around the change from a lost to a kept state, offsets rising.

    Every outcome is +1 (kept), -1 (lost) or 0 (unsettled); the latch must lose at the first offset, keep at
    the last, and change only once, with unsettled runs only next to the change."""
    if outcomes[0] != -1 or outcomes[-1] != 1:
        raise CharacteriseError(f"no change inside {offsets[0] * 1e12:.4g} to {offsets[-1] * 1e12:.4g} ps "
                                f"(outcomes {outcomes[0]:+d} and {outcomes[-1]:+d} at its ends)")
    first_kept = next(index for index, outcome in enumerate(outcomes) if outcome == 1)
    last_lost = max(index for index, outcome in enumerate(outcomes) if outcome == -1)
    if last_lost > first_kept:
        raise CharacteriseError("the latch keeps and then loses its state again as the offset grows")
    if any(outcome != -1 for outcome in outcomes[:last_lost]) or any(outcome != 1 for outcome in outcomes[first_kept:]):
        raise CharacteriseError("an unsettled run lies away from the change")
    return offsets[last_lost], offsets[first_kept]


def constraints(cell, configured, folder, cores):
    """Setup and hold of a latch's data against its closing clock edge, by rounds of narrowing brackets.

    The constraint is the smallest offset at which the latch keeps the right data, taken at the kept end of
    the last bracket."""
    low, high = configured.levels[cell.data]
    swing = high - low
    keys = [(kind, rising, clock_slew, data_slew) for kind in ("setup", "hold") for rising in (True, False)
            for clock_slew in CONSTRAINT_SLEWS for data_slew in CONSTRAINT_SLEWS]
    brackets = {key: SEARCH for key in keys}
    for _ in range(ROUNDS):
        jobs = [search_job(cell, configured, folder, *key, brackets[key]) for key in keys]
        for key, job, results in zip(keys, jobs, simulate_all(jobs, cores)):
            # Setup counts the new data once stored; hold also refuses a glitch of half the swing on the held output.
            outcomes = [stored(t, vectors, cell, run.meta["keep"], swing) if key[0] == "setup"
                        else stood(t, vectors, cell, run.meta.get("ready", 0.0))
                        for run, (t, vectors) in zip(job.runs, results)]
            offsets = [run.meta["offset"] for run in job.runs]
            try:
                brackets[key] = boundary(offsets, outcomes)
            except CharacteriseError as error:
                raise CharacteriseError(f"{job.folder}: {error}") from None
    return {key: bracket[1] for key, bracket in brackets.items()}


# ONE CELL

@dataclass
class Figures:
    cell: str
    corner: str
    area: float = 0.0
    arcs: dict = field(default_factory=dict)          # related pin: {(output, edge): {delay, transition}}
    senses: dict = field(default_factory=dict)        # related pin: Liberty timing sense
    energies: dict = field(default_factory=dict)      # related pin: {(output, edge): table}
    capacitance: dict = field(default_factory=dict)   # pin: pF
    leakage: dict = field(default_factory=dict)       # when: uW
    constraints: dict = field(default_factory=dict)   # (kind, rising, clock slew, data slew): ns
    swing: dict = field(default_factory=dict)         # output: V
    rate: dict = field(default_factory=dict)          # maximum rate of the data arc and its ladder
    current: dict = field(default_factory=dict)       # when: VCC current in mA
    gain: dict = field(default_factory=dict)          # differential gain at the input crossing


def arc_results(cell, configured, job, results):
    """Edges of both outputs for every run of an arc job, keyed by (output, output rising, slew, load)."""
    found = {}
    for run, (t, vectors) in zip(job.runs, results):
        meta = run.meta
        for output in cell.outputs:
            try:
                result = edge(t, vector(vectors, f"v({meta['pin'].lower()})"), configured.levels[meta["pin"]],
                              meta["rising"], vector(vectors, f"v({output.lower()})"), meta["edge"])
            except CharacteriseError as error:
                raise CharacteriseError(f"{job.folder}, slew {meta['slew']} ns, load {meta['load']} pF, "
                                        f"{output}: {error}") from None
            # The load on the pin that rises is charged by the tools as C VCC squared, so it leaves the table.
            vdd = configured.corner.vdd
            supplied = energy(t, vectors, list(run.drives), vdd, configured.levels, meta["edge"], t[-1],
                              static_power(t, vectors, list(run.drives), vdd))
            rising_pin = output if result["rising"] else (output[:-2] if output.endswith("_N") else output + "_N")
            result["energy"] = supplied - run.loads[rising_pin] * vdd ** 2
            found.setdefault((output, result["rising"], meta["slew"], meta["load"]), []).append(result)
    return found


def pin_capacitances(cell, configured, jobs, results):
    """Largest charge over swing of each signal pin, over the runs at CAP_SLEW and the least load."""
    values = {}
    for (pin, job), result in zip(jobs, results):
        for run, (t, vectors) in zip(job.runs, result):
            meta = run.meta
            if meta["slew"] != CAP_SLEW or meta["load"] != LOADS[0]:
                continue
            for name in (pin, pin + "_N"):
                value = charge_capacitance(t, vectors, name, configured.levels, meta["edge"], meta["length"])
                values[name] = max(values.get(name, 0.0), value)
    missing = [name for name in cell.signal_pins if name not in values]
    if missing:
        raise CharacteriseError(f"{cell.name}: no capacitance run for {', '.join(missing)}")
    return {name: value * 1e12 for name, value in values.items()}


def capacitance_jobs(cell, configured, folder, pins):
    """Edges on pins that no delay arc drives, in every state of the other inputs, for their capacitance."""
    jobs = []
    for pin in pins:
        others = [name for name in cell.inputs if name != pin]
        runs = [edge_run(cell, configured.levels, pin, rising, dict(zip(others, values)), CAP_SLEW, LOADS[0])
                for values in itertools.product((False, True), repeat=len(others)) for rising in (True, False)]
        jobs.append((pin, Job(cell, configured, runs, folder / f"cap_{pin.lower()}_edges",
                              f"edges on {pin} for its capacitance")))
    return jobs


def characterise_cell(cell, configured, folder, cores):
    figures = Figures(cell.name, configured.corner.name)
    if cell.output:
        jobs = arc_jobs(cell, configured, folder)
        results = simulate_all([job for _, job in jobs], cores)
        by_pin = {}
        for (pin, job), result in zip(jobs, results):
            for key, found in arc_results(cell, configured, job, result).items():
                by_pin.setdefault(pin, {}).setdefault(key, []).extend(found)
        for pin, found in by_pin.items():
            figures.arcs[pin] = arc_tables(found)
            figures.energies[pin] = energy_tables(found)
            figures.senses[pin] = "non_unate" if cell.sequential and pin == cell.enable else (
                "positive_unate" if cell.sequential else sense(cell, pin))
        driven = {pin for pin, _ in jobs}
        extra = capacitance_jobs(cell, configured, folder, [pin for pin in cell.inputs if pin not in driven])
        figures.capacitance.update(pin_capacitances(cell, configured, jobs + extra,
                                                    results + simulate_all([job for _, job in extra], cores)
                                                    if extra else results))
        for output in cell.outputs:
            figures.swing[output] = worst([entry["swing"] for pin in by_pin for (name, _, _, _), found
                                           in by_pin[pin].items() if name == output for entry in found])
        figures.rate = rate_figures(cell, configured, folder, cores)
        if cell.name in GAIN_PINS:
            pin = GAIN_PINS[cell.name]
            figures.gain = dict(pin=pin, frequency=GAIN_FREQUENCY, common=configured.corner.vdd - GAIN_COMMON,
                                value=ac_gain(cell, configured, pin, folder / f"gain_{pin.lower()}"))
        if cell.sequential:
            figures.constraints = {key: value * 1e9 for key, value in constraints(cell, configured, folder,
                                                                                  cores).items()}
    for pin in cell.bias_pins:
        figures.capacitance[pin] = ac_capacitance(cell, configured, pin, folder / f"cap_{pin.lower()}") * 1e12
    job = leakage_job(cell, configured, folder)
    for (when, _, _), run, (t, vectors) in zip(leakage_states(cell), job.runs, simulate(job)):
        figures.leakage[when] = static_power(t, vectors, list(run.drives), configured.corner.vdd) * 1e6
        figures.current[when] = -float(vector(vectors, "i(vvcc)")[-1]) * 1e3
    return figures


def energy_tables(found):
    """Energy of each output edge at each grid point, the largest over side states, in pJ."""
    tables = {}
    for (output, output_rising, slew, load), entries in found.items():
        key = (output, "rise" if output_rising else "fall")
        table = tables.setdefault(key, np.full((len(SLEWS), len(LOADS)), np.nan))
        table[SLEWS.index(slew), LOADS.index(load)] = worst([entry["energy"] for entry in entries]) * 1e12
    for (output, edge_name), table in tables.items():
        if np.isnan(table).any():
            raise CharacteriseError(f"{output} {edge_name}: energy table has no value at some grid point")
    return tables


# LIBERTY

def lef_area(cell, lef_dir=ROOT / "lef"):
    path = Path(lef_dir) / f"{cell}.lef"
    try:
        text = path.read_text()
    except OSError:
        raise CharacteriseError(f"{path}: missing") from None
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if len(sizes) != 1:
        raise CharacteriseError(f"{path}: {len(sizes)} SIZE statements, one expected")
    try:
        return round(float(sizes[0][0]) * float(sizes[0][1]), 4)
    except ValueError:
        raise CharacteriseError(f"{path}: SIZE {' '.join(sizes[0])} is not a size") from None


def number(value):
    if not math.isfinite(value):
        raise CharacteriseError(f"value {value} is not finite")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def values_lines(table, indent):
    rows = [", ".join(number(value) for value in row) for row in np.atleast_2d(table)]
    return [f"{indent}values ( \\"] + [f'{indent}  "{row}"' + (", \\" if index < len(rows) - 1 else " \\")
                                       for index, row in enumerate(rows)] + [f"{indent});"]


def table_group(name, template, table, indent):
    return [f"{indent}{name} ({template}) {{", *values_lines(table, indent + "  "), f"{indent}}}"]


def index_text(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def output_function(cell, output):
    if cell.sequential:
        return "IQ" if output == cell.output else "IQN"
    return cell.logic if output == cell.output else f"!({cell.logic})"


def liberty_cell(cell, figures):
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(figures.area)};"]
    lines.append(f"    cell_leakage_power : {number(max(figures.leakage.values()))};")
    lines += ["    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }",
              "    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }"]
    for when, value in figures.leakage.items() if len(figures.leakage) > 1 else ():
        lines.append(f'    leakage_power () {{ when : "{when}"; value : {number(value)}; }}')
    if cell.flop:
        lines.append(f'    ff (IQ, IQN) {{ clocked_on : "{cell.enable}"; next_state : "{cell.data}"; }}')
    elif cell.latch:
        lines.append(f'    latch (IQ, IQN) {{ enable : "{cell.enable}"; data_in : "{cell.data}"; }}')

    # INPUTS
    for name in cell.inputs:
        lines += [f"    pin ({name}) {{", "      direction : input;",
                  f"      capacitance : {number(figures.capacitance[name])};",
                  f'      complementary_pin : "{name}_N";']
        if cell.sequential and name == cell.enable:
            lines.append("      clock : true;")
        if cell.sequential and name == cell.data:
            for kind in ("setup", "hold"):
                lines += ["      timing () {", f'        related_pin : "{cell.enable}";',
                          f"        timing_type : {kind}_{'rising' if cell.flop else 'falling'};"]
                for rising, group in ((True, "rise_constraint"), (False, "fall_constraint")):
                    table = [[figures.constraints[(kind, rising, clock, data)] for data in CONSTRAINT_SLEWS]
                             for clock in CONSTRAINT_SLEWS]
                    lines += table_group(group, "constraint_template", table, "        ")
                lines.append("      }")
        lines.append("    }")
        lines += [f"    pin ({name}_N) {{", "      direction : input;",
                  f"      capacitance : {number(figures.capacitance[name + '_N'])};", "    }"]
    for name in cell.bias_pins:
        lines += [f"    pin ({name}) {{", "      direction : input;",
                  f"      capacitance : {number(figures.capacitance[name])};", "    }"]
    if not cell.output:
        lines += ["    pin (VB) {", "      direction : output;", "    }"]

    # OUTPUTS
    for output in cell.outputs:
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f'      function : "{output_function(cell, output)}";']
        for pin, tables in figures.arcs.items():
            timing_sense = figures.senses[pin]
            if output != cell.output and timing_sense != "non_unate":
                timing_sense = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[timing_sense]
            lines += ["      timing () {", f'        related_pin : "{pin}";']
            if cell.sequential and pin == cell.enable:
                lines.append("        timing_type : rising_edge;")
            lines.append(f"        timing_sense : {timing_sense};")
            for edge_name in ("rise", "fall"):
                lines += table_group(f"cell_{edge_name}", "delay_template", tables[(output, edge_name)]["delay"] * 1e9,
                                     "        ")
                lines += table_group(f"{edge_name}_transition", "delay_template",
                                     tables[(output, edge_name)]["transition"] * 1e9, "        ")
            lines.append("      }")
        # The whole event's energy stands on the primary output, so a pair is not counted twice.
        for pin, tables in figures.energies.items() if output == cell.output else ():
            lines += ["      internal_power () {", f'        related_pin : "{pin}";']
            for edge_name in ("rise", "fall"):
                lines += table_group(f"{edge_name}_power", "energy_template", tables[(output, edge_name)],
                                     "        ")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def liberty_text(corner, figures_list, cells=CELLS):
    name = f"{LIBRARY}_{corner.name}"
    lines = [
        f"/* {name}: generated by bottomrail/characterise.py (make lib) from the netlists of signoff extract.",
        "   Do not edit; rebuild it with make lib and copy it with make views. */",
        f"library ({name}) {{",
        '  comment : "Generated by bottomrail/characterise.py; do not edit.";',
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1uW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  nom_temperature : {number(corner.temp)};",
    ]
    for edge_name in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge_name} : {number(INPUT_THRESHOLD * 100)};",
                  f"  output_threshold_pct_{edge_name} : {number(OUTPUT_THRESHOLD * 100)};",
                  f"  slew_lower_threshold_pct_{edge_name} : {number(SLEW_LOW * 100)};",
                  f"  slew_upper_threshold_pct_{edge_name} : {number(SLEW_HIGH * 100)};"]
    lines += [
        "  slew_derate_from_library : 1;",
        f"  voltage_map (VCC, {number(corner.vdd)});",
        "  voltage_map (VEE, 0);",
        f"  operating_conditions ({corner.name}) {{ process : 1; voltage : {number(corner.vdd)}; "
        f"temperature : {number(corner.temp)}; }}",
        f"  default_operating_conditions : {corner.name};",
        "  lu_table_template (delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index_text(SLEWS)});",
        f"    index_2 ({index_text(LOADS)});",
        "  }",
        "  lu_table_template (constraint_template) {",
        "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        f"    index_1 ({index_text(CONSTRAINT_SLEWS)});",
        f"    index_2 ({index_text(CONSTRAINT_SLEWS)});",
        "  }",
        "  power_lut_template (energy_template) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index_text(SLEWS)});",
        f"    index_2 ({index_text(LOADS)});",
        "  }",
    ]
    for figures in figures_list:
        lines += liberty_cell(cells[figures.cell], figures)
    lines.append("}")
    return "\n".join(lines) + "\n"


# FIGURES FILE

def figures_record(figures):
    def tables(entry):
        return {pin: {f"{output}/{edge_name}": {name: values.tolist() for name, values in table.items()}
                      if isinstance(table, dict) else table.tolist()
                      for (output, edge_name), table in found.items()} for pin, found in entry.items()}
    return dict(cell=figures.cell, corner=figures.corner, area=figures.area, arcs=tables(figures.arcs),
                senses=figures.senses, energies=tables(figures.energies), capacitance=figures.capacitance,
                leakage=figures.leakage, current=figures.current, swing=figures.swing, rate=figures.rate, gain=figures.gain,
                constraints=[dict(kind=kind, rising=rising, clock_slew=clock, data_slew=data, value=value)
                             for (kind, rising, clock, data), value in figures.constraints.items()])


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bottomrail.characterise",
                                     description="Liberty of the row cells from their extracted netlists")
    parser.add_argument("--corner", action="append", required=True, help="corner of signoff/cells.toml")
    parser.add_argument("--cell", action="append", help="cells to characterise (default: those of the configuration)")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "char")
    parser.add_argument("--lib-dir", type=Path, default=ROOT / "build" / "lib")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--cores", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        config = read_config(args.config)
        table = corners(config)
        names = args.cell or config.get("library", {}).get("cells", [])
        if not names:
            raise CharacteriseError(f"{args.config}: no cells in [library]")
        for name in names:
            if name not in CELLS:
                raise CharacteriseError(f"cell {name!r} unknown to the characteriser (cells: {', '.join(CELLS)})")
        for corner_name in args.corner:
            if corner_name not in table:
                raise CharacteriseError(f"corner {corner_name!r} not in {args.config}")
            corner = table[corner_name]
            found = []
            for name in names:
                cell = CELLS[name]
                configured = setup(config, cell, corner, args.extracted)
                figures = characterise_cell(cell, configured, args.run_dir / corner.name / name, args.cores)
                figures.area = lef_area(name)
                found.append(figures)
                print(f"characterise: {name} at {corner.name}")
            args.lib_dir.mkdir(parents=True, exist_ok=True)
            path = args.lib_dir / f"{LIBRARY}_{corner.name}.lib"
            path.write_text(liberty_text(corner, found))
            record = args.run_dir / corner.name / "figures.json"
            record.write_text(json.dumps([figures_record(figures) for figures in found], indent=1) + "\n")
            print(f"characterise: wrote {path}")
    except CharacteriseError as error:
        print(f"characterise FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
