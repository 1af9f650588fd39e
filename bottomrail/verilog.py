import argparse
import os
import re
import sys
from pathlib import Path

from bottomrail import liberty
from bottomrail.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = "cells/{cell}/{cell}.spice"

# TABLE ENTRY
# Every delay, setup and hold in a model is this one entry of its table, counting from 0. On the
# characteriser's grid that is the 15 ps slew and 4 fF load of a delay table, and the 40 ps slews of
# a constraint table, whose grid has two points.
INDEX_1 = 1
INDEX_2 = 1

TIME_UNITS = {"1ps": 1.0, "10ps": 10.0, "100ps": 100.0, "1ns": 1000.0}
LOAD_UNITS = {"ff": 1.0, "pf": 1000.0}
TIME_VARIABLES = ("input_net_transition", "related_pin_transition", "constrained_pin_transition")
LOAD_VARIABLES = ("total_output_net_capacitance",)
DIRECTIONS = ("input", "output", "inout")
EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}
CHECKS = {"setup_rising": ("$setup", "posedge"), "setup_falling": ("$setup", "negedge"),
          "hold_rising": ("$hold", "posedge"), "hold_falling": ("$hold", "negedge")}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
CELL_GROUPS = ("pin", "pg_pin", "latch", "ff", "leakage_power")


class ModelError(Exception):
    """A cell that this generator cannot model exactly as its Liberty says."""


# SCHEMATIC PORTS

def subckt_ports(path, cell):
    """Ports of the cell's .subckt line, in order, with its + continuation lines."""
    try:
        with open(path, encoding="utf-8") as stream:
            raw = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot be read ({error})") from None
    lines = []
    for number, text in enumerate(raw, start=1):
        text = re.split(r"[;$]", text, maxsplit=1)[0].rstrip()
        if text.lstrip().startswith("*") or not text.strip():
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1][1].extend(text.lstrip()[1:].split())
        else:
            lines.append((number, text.split()))
    found = [(number, words) for number, words in lines
             if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell]
    if len(found) != 1:
        raise ModelError(f"{path}: {len(found)} .subckt lines for {cell}; exactly one is needed")
    number, words = found[0]
    ports = []
    for word in words[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    if len(set(ports)) != len(ports):
        raise ModelError(f"{path}:{number}: .subckt {cell} names a port twice")
    return ports


# EXPRESSIONS

def expression(tree, top=True):
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "!":
        return "~" + expression(tree[1], top=False)
    text = f"{expression(tree[1], top=False)} {kind} {expression(tree[2], top=False)}"
    return text if top else f"({text})"


def translate(text, known, what):
    """A Liberty function or when string as a Verilog expression over the known names."""
    try:
        tree = liberty.parse_function(text)
    except LibertyError as error:
        raise ModelError(f"{what}: {error}") from None
    unknown = sorted(liberty.names(tree) - set(known))
    if unknown:
        raise ModelError(f"{what}: {text!r} names {', '.join(unknown)}, which the cell does not have")
    return tree, expression(tree)


# TABLES

def time_scale(library):
    unit = library.attributes.get("time_unit")
    if unit not in TIME_UNITS:
        raise ModelError(f"{library.path}: time_unit is {unit!r}; this generator reads {', '.join(TIME_UNITS)}")
    return TIME_UNITS[unit]


def load_scale(library):
    for name, values, line in library.complex:
        if name == "capacitive_load_unit" and len(values) == 2 and values[1].lower() in LOAD_UNITS:
            return liberty.number(values[0], library.path, line, name) * LOAD_UNITS[values[1].lower()]
    return None


def entry(table, what):
    """The value of the table at the fixed entry, and the index values that locate it."""
    position = (INDEX_1, INDEX_2)[:table.values.ndim]
    for axis, (index, spot) in enumerate(zip(table.indices, position), start=1):
        if spot >= len(index):
            raise ModelError(f"{what}: {table.kind} has {len(index)} entries in index_{axis}, "
                             f"too few for position {spot}")
    axes = tuple((variable, float(index[spot])) for variable, index, spot in zip(table.variables, table.indices, position))
    return float(table.values[position]), (table.template, axes)


def describe(point, library):
    template, axes = point
    if not axes:
        return f"{template}: single value"
    time, load = time_scale(library), load_scale(library)
    words = []
    for variable, value in axes:
        if variable in TIME_VARIABLES:
            words.append(f"{variable} {value * time:g} ps")
        elif variable in LOAD_VARIABLES and load is not None:
            words.append(f"{variable} {value * load:g} fF")
        else:
            words.append(f"{variable} {value:g}")
    return f"{template}: " + ", ".join(words)


def picoseconds(value, library):
    return f"{value * time_scale(library):.3f}"


# CELL

def place(library, line, cell, pin=None):
    """The start of an error message: the Liberty line, the cell and the pin."""
    return f"{library.path}:{line}: cell {cell.name}" + (f", pin {pin}" if pin else "")


def check_cell(library, cell, ports, schematic):
    where = place(library, cell.group.line, cell)
    for group in cell.group.groups:
        if group.kind not in CELL_GROUPS:
            raise ModelError(f"{place(library, group.line, cell)}: group {group.kind} is not modelled")
    liberty_pins = set(cell.pins) | set(cell.pg_pins)
    if set(ports) != liberty_pins:
        only_schematic = sorted(set(ports) - liberty_pins)
        only_liberty = sorted(liberty_pins - set(ports))
        raise ModelError(f"{where}: the ports of {schematic} and the Liberty pins differ "
                         f"(only in the schematic: {', '.join(only_schematic) or 'none'}; "
                         f"only in Liberty: {', '.join(only_liberty) or 'none'})")
    for name in ports:
        if not IDENTIFIER.fullmatch(name):
            raise ModelError(f"{where}: port {name} is not a plain Verilog name")
    for pin in cell.pins.values():
        if pin.direction not in DIRECTIONS:
            raise ModelError(f"{place(library, pin.line, cell, pin.name)}: direction {pin.direction!r} is not modelled")
        if pin.complementary_pin is not None and pin.complementary_pin not in cell.pins:
            raise ModelError(f"{place(library, pin.line, cell, pin.name)}: complementary_pin "
                             f"{pin.complementary_pin} is not a pin of the cell")


def latch_lines(library, cell, inputs):
    """Declarations and behaviour of every latch group, and the state names they add."""
    lines, states = [], {}
    for latch in cell.latches:
        where = place(library, latch.line, cell) + f", latch {', '.join(latch.names)}"
        extra = sorted(set(latch.attributes) - {"enable", "data_in"})
        if extra:
            raise ModelError(f"{where}: {', '.join(extra)} is not modelled")
        if not latch.enable or not latch.data_in:
            raise ModelError(f"{where}: enable and data_in are both needed")
        state, inverse = latch.names
        for name in latch.names:
            if not IDENTIFIER.fullmatch(name) or name in cell.pins or name in cell.pg_pins or name in states:
                raise ModelError(f"{where}: {name} is not a plain name, or is taken by a pin or another latch")
        _, enable = translate(latch.enable, inputs, f"{where}, enable")
        _, data = translate(latch.data_in, inputs, f"{where}, data_in")
        lines += [f"  reg {state};",
                  f"  wire {inverse};",
                  "  always @*",
                  f"    if ({enable})",
                  f"      {state} = {data};",
                  f"  assign {inverse} = ~{state};"]
        states[state] = latch
        states[inverse] = latch
    for flop in cell.flops:
        where = place(library, flop.line, cell) + f", ff {', '.join(flop.names)}"
        extra = sorted(set(flop.attributes) - {"clocked_on", "next_state"})
        if extra:
            raise ModelError(f"{where}: {', '.join(extra)} is not modelled")
        if not flop.clocked_on or not flop.next_state:
            raise ModelError(f"{where}: clocked_on and next_state are both needed")
        if flop.clocked_on not in inputs:
            raise ModelError(f"{where}: clocked_on must be one input pin, not {flop.clocked_on!r}")
        state, inverse = flop.names
        for name in flop.names:
            if not IDENTIFIER.fullmatch(name) or name in cell.pins or name in cell.pg_pins or name in states:
                raise ModelError(f"{where}: {name} is not a plain name, or is taken by a pin or another state")
        _, data = translate(flop.next_state, inputs, f"{where}, next_state")
        lines += [f"  reg {state};",
                  f"  wire {inverse};",
                  f"  always @(posedge {flop.clocked_on})",
                  f"    {state} <= {data};",
                  f"  assign {inverse} = ~{state};"]
        states[state] = flop
        states[inverse] = flop
    return lines, states


def delay_pair(timing, where, library, points):
    for kind in ("cell_rise", "cell_fall"):
        if kind not in timing.tables:
            raise ModelError(f"{where}: {kind} is missing")
    rise, rise_point = entry(timing.tables["cell_rise"], where)
    fall, fall_point = entry(timing.tables["cell_fall"], where)
    if rise < 0 or fall < 0:
        raise ModelError(f"{where}: a negative delay cannot be a Verilog path delay")
    points.update((rise_point, fall_point))
    return f"({picoseconds(rise, library)}, {picoseconds(fall, library)})"


def path_lines(library, cell, inputs, states, points):
    """One module path for each timing arc of an output."""
    lines = []
    for output in cell.pins.values():
        for timing in output.timings:
            where = place(library, timing.line, cell, output.name) + f", arc from {timing.related_pin}"
            if output.direction == "input":
                if timing.timing_type not in CHECKS:
                    raise ModelError(f"{where}: timing_type {timing.timing_type} on an input is not modelled")
                continue
            if timing.related_pin not in inputs:
                raise ModelError(f"{where}: related_pin {timing.related_pin} is not an input of the cell")
            condition = ""
            if timing.when is not None:
                condition = f"if ({translate(timing.when, inputs + list(states), where + ', when')[1]}) "
            delay = delay_pair(timing, where, library, points)
            if timing.timing_type == "combinational":
                lines.append(f"    {condition}({timing.related_pin} => {output.name}) = {delay};")
            elif timing.timing_type in EDGES:
                function = liberty.parse_function(output.function) if output.function else ("constant", "0")
                latches = {id(states[name]): states[name] for name in liberty.names(function) if name in states}
                if len(latches) != 1:
                    raise ModelError(f"{where}: an edge arc needs an output that is the state of exactly one latch")
                data = translate(next(iter(latches.values())).data_in, inputs, where)[1]
                edge = EDGES[timing.timing_type]
                lines.append(f"    {condition}({edge} {timing.related_pin} => ({output.name} : {data})) = {delay};")
            else:
                raise ModelError(f"{where}: timing_type {timing.timing_type} on an output is not modelled")
    return lines


def check_lines(library, cell, inputs, points):
    """A $setup or $hold for each constraint arc of an input, at the larger of rise and fall."""
    lines = []
    for pin in cell.pins.values():
        if pin.direction != "input":
            continue
        for timing in pin.timings:
            where = place(library, timing.line, cell, pin.name) + f", {timing.timing_type} to {timing.related_pin}"
            if timing.when is not None:
                raise ModelError(f"{where}: a when on a constraint is not modelled")
            if timing.related_pin not in inputs:
                raise ModelError(f"{where}: related_pin {timing.related_pin} is not an input of the cell")
            limits = []
            for kind in ("rise_constraint", "fall_constraint"):
                if kind in timing.tables:
                    value, point = entry(timing.tables[kind], where)
                    limits.append(value)
                    points.add(point)
            if not limits:
                raise ModelError(f"{where}: no rise_constraint or fall_constraint")
            task, edge = CHECKS[timing.timing_type]
            limit = picoseconds(max(limits), library)
            if task == "$setup":
                lines.append(f"    $setup({pin.name}, {edge} {timing.related_pin}, {limit});")
            else:
                lines.append(f"    $hold({edge} {timing.related_pin}, {pin.name}, {limit});")
    return lines


def model(library, cell, ports, schematic):
    """The Verilog text of one cell."""
    check_cell(library, cell, ports, schematic)
    inputs = [name for name in ports if name in cell.pins and cell.pins[name].direction in ("input", "inout")]
    body, states = latch_lines(library, cell, inputs)
    if body:
        body = ["", "  // STATE"] + body

    outputs = []
    for name in ports:
        pin = cell.pins.get(name)
        if pin is None or pin.direction == "input" or pin.function is None:
            continue
        _, text = translate(pin.function, inputs + list(states), f"{place(library, pin.line, cell, name)}, function")
        outputs.append(f"  assign {name} = {text};")
    if outputs:
        body += ["", "  // OUTPUTS"] + outputs

    points = set()
    arcs = path_lines(library, cell, inputs, states, points) + check_lines(library, cell, inputs, points)
    if arcs:
        body += ["", "  // TIMING", "  specify"] + arcs + ["  endspecify"]

    corner = library.corner
    if corner is None:
        raise ModelError(f"{library.path}: no default_operating_conditions, so the corner is unknown")
    header = [f"// Verilog model of {cell.name}.",
              f"// This file is generated by bottomrail/verilog.py from Liberty library {library.name}, "
              f"corner {corner}, and must not be edited.",
              f"// Each delay, setup and hold is the table entry at index_1 position {INDEX_1} and "
              f"index_2 position {INDEX_2}, counting from 0" + (":" if points else ". The cell has no timing arc.")]
    header += [f"//   {describe(point, library)}" for point in sorted(points)]
    if any(timing.timing_type in CHECKS for pin in cell.pins.values() for timing in pin.timings):
        header.append("// A setup or hold is the larger of its rise and fall constraint.")

    declarations = []
    for direction in DIRECTIONS:
        names = [name for name in ports if (cell.pins[name].direction if name in cell.pins else "inout") == direction]
        if names:
            declarations.append(f"  {direction} {', '.join(names)};")
    return "\n".join(header + ["`timescale 1ps/1fs", "", f"module {cell.name} ({', '.join(ports)});"]
                     + declarations + body + ["endmodule"]) + "\n"


# FILES

def schematic_path(pattern, cell):
    path = Path(pattern.format(cell=cell))
    return path if path.is_absolute() else ROOT / path


def generate(library_path, cells=None, schematic=SCHEMATIC):
    """{cell: Verilog text} for the named cells of a Liberty file, or for all of them."""
    library = liberty.read(library_path)
    names = list(library.cells) if not cells else list(cells)
    missing = [name for name in names if name not in library.cells]
    if missing:
        raise ModelError(f"{library_path}: no cell {', '.join(missing)}")
    if not names:
        raise ModelError(f"{library_path}: the library has no cell")
    texts = {}
    for name in names:
        path = schematic_path(schematic, name)
        texts[name] = model(library, library.cells[name], subckt_ports(path, name), path)
    return texts


def write(texts, folder):
    os.makedirs(folder, exist_ok=True)
    for name, text in texts.items():
        path = os.path.join(folder, f"{name}.v")
        temporary = f"{path}.{os.getpid()}.tmp"
        with open(temporary, "w", newline="\n") as stream:
            stream.write(text)
        os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bottomrail.verilog",
                                     description="Verilog models of the cells of a Liberty file")
    parser.add_argument("lib", metavar="LIB", help="Liberty file of one corner")
    parser.add_argument("--out", required=True, metavar="DIR", help="folder for the CELL.v files")
    parser.add_argument("--cell", action="append", metavar="NAME", help="only this cell (repeatable)")
    parser.add_argument("--schematic", default=SCHEMATIC, metavar="PATTERN",
                        help=f"schematic of each cell, whose .subckt line gives the port order (default {SCHEMATIC})")
    args = parser.parse_args(argv)
    try:
        write(generate(args.lib, args.cell, args.schematic), args.out)
    except (LibertyError, ModelError, OSError) as error:
        print(f"bottomrail.verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
