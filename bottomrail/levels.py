import argparse
import ast
import os
import re
import sys
from dataclasses import dataclass, field

from bottomrail.library import CELLS_DIR, ROOT, cell_names

LEVELS = ("L1", "L2", "bias", "ref", "static")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "CLOCK", "POWER", "GROUND")
SUPPLY_USES = ("POWER", "GROUND")
LEVEL_ATTRIBUTE = "cml_level"
COMPLEMENT = "_N"  # a cell pin X and its complement X_N
TOP_COMPLEMENTS = ("_N", "_n")  # a top input N and its complement N_N or N_n
TOP_PAIR_RULE = "a top input pair is two inputs named N and N_N (or N_n)"

# Directions and uses come from each generator's PORTS, so this table holds levels only.
PIN_LEVELS = {
    "cml_bias": {
        "IREF": "ref",
        "VB": "bias",
    },
    "cml_latch_1": {
        "D": "L1", "D_N": "L1",
        "CLK": "L2", "CLK_N": "L2",
        "Q": "L1", "Q_N": "L1",
        "VB": "bias",
    },
    "cml_ef_1": {
        "A": "L1", "A_N": "L1",
        "Y": "L2", "Y_N": "L2",
        "VB": "bias",
    },
    "cml_mux2_1": {
        "D0": "L1", "D0_N": "L1", "D1": "L1", "D1_N": "L1",
        "S": "L2", "S_N": "L2",
        "Y": "L1", "Y_N": "L1",
        "VB": "bias",
    },
    "cml_buf_1": {
        "A": "L1", "A_N": "L1",
        "Y": "L1", "Y_N": "L1",
        "VB": "bias",
    },
    "cml_dff_1": {
        "D": "L1", "D_N": "L1",
        "CLK": "L2", "CLK_N": "L2",
        "Q": "L1", "Q_N": "L1",
        "VB": "bias",
    },
}


class LevelError(Exception):
    """An input the level check cannot read: a missing file, a garbled generator or netlist."""


# GENERATOR PORTS

def find_generators(cells_dir=CELLS_DIR):
    """{cell: path} for every folder cells/<cell>/ that holds <cell>.py."""
    if not os.path.isdir(cells_dir):
        raise LevelError(f"no cells folder at {cells_dir}")
    found = {name: os.path.join(cells_dir, name, f"{name}.py") for name in cell_names(cells_dir)}
    if not found:
        raise LevelError(f"no generator in {cells_dir}")
    return found


MUTATORS = {"append", "extend", "insert", "remove", "pop", "clear", "sort", "reverse"}


def read_ports(path):
    """The PORTS list of a generator, read with ast so that klayout is not imported.

    Only one module-level assignment of a literal list is accepted; any other
    binding or change of PORTS makes the list unreadable.
    """
    try:
        with open(path, encoding="utf-8") as stream:
            source = stream.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise LevelError(f"cannot read generator {path}: {exc}") from exc
    try:
        tree = ast.parse(source, path)
    except SyntaxError as exc:
        raise LevelError(f"{path}:{exc.lineno}: not valid Python: {exc.msg}") from exc

    assignments = [node for node in tree.body if isinstance(node, ast.Assign)
                   and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name)
                   and node.targets[0].id == "PORTS"]
    bindings = 0
    for node in ast.walk(tree):
        if isinstance(node, ast.Name) and node.id == "PORTS" and not isinstance(node.ctx, ast.Load):
            bindings += 1
        elif isinstance(node, ast.alias) and (node.asname or node.name) == "PORTS":
            bindings += 1
        elif isinstance(node, (ast.Global, ast.Nonlocal)) and "PORTS" in node.names:
            bindings += 1
        elif (isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name)
              and node.value.id == "PORTS" and node.attr in MUTATORS):
            raise LevelError(f"{path}:{node.lineno}: PORTS is changed by {node.attr}(); "
                             "the level check reads only a literal list")
        elif (isinstance(node, ast.Subscript) and isinstance(node.value, ast.Name)
              and node.value.id == "PORTS" and not isinstance(node.ctx, ast.Load)):
            raise LevelError(f"{path}:{node.lineno}: an item of PORTS is assigned or deleted; "
                             "the level check reads only a literal list")
    if not assignments:
        raise LevelError(f"{path}: no module-level assignment PORTS = [...]")
    if len(assignments) > 1 or bindings > 1:
        raise LevelError(f"{path}: PORTS is bound more than once; the level check reads only one literal list")
    try:
        ports = ast.literal_eval(assignments[0].value)
    except ValueError as exc:
        raise LevelError(f"{path}:{assignments[0].lineno}: PORTS is not a literal list") from exc
    return check_ports(ports, path)


def check_ports(ports, where):
    """PORTS as a list of (name, direction, use), or LevelError naming the first bad entry."""
    if not isinstance(ports, (list, tuple)) or not ports:
        raise LevelError(f"{where}: PORTS is not a non-empty list")
    checked, seen = [], set()
    for entry in ports:
        if (not isinstance(entry, (list, tuple)) or len(entry) != 3
                or not all(isinstance(item, str) for item in entry)):
            raise LevelError(f"{where}: port entry {entry!r} is not (name, direction, use)")
        name, direction, use = entry
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise LevelError(f"{where}: port name {name!r} is not a plain identifier")
        if name in seen:
            raise LevelError(f"{where}: port {name} is listed twice")
        if direction not in DIRECTIONS:
            raise LevelError(f"{where}: port {name} has direction {direction}, not one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LevelError(f"{where}: port {name} has use {use}, not one of {', '.join(USES)}")
        seen.add(name)
        checked.append((name, direction, use))
    return checked


# TABLE AGAINST GENERATORS

def pairs_of(ports):
    """(X, X_N) for every signal pin X whose complement X_N has the same direction."""
    by_name = {name: (direction, use) for name, direction, use in ports}
    found = []
    for name, direction, use in ports:
        complement = by_name.get(name + COMPLEMENT)
        if use in SUPPLY_USES or complement is None or complement[1] in SUPPLY_USES:
            continue
        if complement[0] == direction:
            found.append((name, name + COMPLEMENT))
    return found


def compare(cell, ports, levels):
    """Every disagreement between a cell's PORTS (None: no generator) and its table row (None: no row)."""
    if levels is None:
        return [f"{cell}: the generator cells/{cell}/{cell}.py has no row in the level table"]
    if ports is None:
        return [f"{cell}: in the level table, but there is no generator cells/{cell}/{cell}.py"]
    if not isinstance(levels, dict):
        return [f"{cell}: its row in the level table is not a mapping of pin to level"]
    problems = []
    names = set()
    for name, direction, use in ports:
        names.add(name)
        if use in SUPPLY_USES:
            if name in levels:
                problems.append(f"{cell}: port {name} is a {use} supply and takes no level")
        elif direction not in ("INPUT", "OUTPUT"):
            problems.append(f"{cell}: port {name} is {direction} {use}; the level check has a rule "
                            "only for INPUT and OUTPUT signal ports")
        elif name not in levels:
            problems.append(f"{cell}: signal port {name} has no level in the table")
    for name, level in levels.items():
        if name not in names:
            problems.append(f"{cell}: the level table names pin {name}, which the generator does not have")
        elif level not in LEVELS:
            problems.append(f"{cell}: pin {name} has level {level!r}, not one of {', '.join(LEVELS)}")
    for true, complement in pairs_of(ports):
        first, second = levels.get(true), levels.get(complement)
        if first in LEVELS and second in LEVELS and first != second:
            problems.append(f"{cell}: pins {true} and {complement} form a pair but have levels {first} and {second}")
    return problems


def agreement(cells_dir=CELLS_DIR, table=None):
    """{cell: [disagreements]} for every cell of the table and every generator."""
    table = PIN_LEVELS if table is None else table
    generators = find_generators(cells_dir)
    result = {}
    for cell in sorted(set(table) | set(generators)):
        if cell in generators:
            try:
                ports = read_ports(generators[cell])
            except LevelError as exc:
                result[cell] = [str(exc)]
                continue
        else:
            ports = None
        result[cell] = compare(cell, ports, table.get(cell))
    return result


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str
    level: object  # None for a supply, or for a signal pin the table lacks

    @property
    def supply(self):
        return self.use in SUPPLY_USES


class Library:
    """Pins of the library's cells: directions and uses from PORTS, levels from the table."""

    def __init__(self, ports, table=None, unreadable=None):
        table = PIN_LEVELS if table is None else table
        unreadable = unreadable or {}
        self.cells = {}
        self.pairs = {}  # cell: [(X, X_N)]
        self.problems = {}
        for cell in sorted(set(table) | set(ports) | set(unreadable)):
            if cell in unreadable:
                self.problems[cell] = [unreadable[cell]]
                continue
            cell_ports = check_ports(ports[cell], cell) if cell in ports else None
            levels = table.get(cell)
            problems = compare(cell, cell_ports, levels)
            if problems:
                self.problems[cell] = problems
            if cell_ports is not None:
                row = levels if isinstance(levels, dict) else {}
                self.cells[cell] = {
                    name: Pin(name, direction, use, None if use in SUPPLY_USES else row.get(name))
                    for name, direction, use in cell_ports}
                self.pairs[cell] = pairs_of(cell_ports)

    def knows(self, cell):
        return cell in self.cells or cell in self.problems


def load_library(cells_dir=CELLS_DIR, table=None):
    ports, unreadable = {}, {}
    for cell, path in find_generators(cells_dir).items():
        try:
            ports[cell] = read_ports(path)
        except LevelError as exc:
            unreadable[cell] = str(exc)
    return Library(ports, table, unreadable)


# NETLIST READER

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire"}

# Verilog words outside the structural subset; none can name a cell, instance or net
OUTSIDE = {
    "always", "and", "assign", "automatic", "begin", "buf", "bufif0", "bufif1", "case", "casex",
    "casez", "cell", "cmos", "config", "deassign", "default", "defparam", "design", "disable",
    "edge", "else", "end", "endcase", "endconfig", "endfunction", "endgenerate", "endprimitive",
    "endspecify", "endtable", "endtask", "event", "for", "force", "forever", "fork", "function",
    "generate", "genvar", "highz0", "highz1", "if", "ifnone", "include", "initial", "instance",
    "integer", "join", "large", "liblist", "library", "localparam", "logic", "macromodule",
    "medium", "nand", "negedge", "nmos", "nor", "not", "notif0", "notif1", "or", "parameter",
    "pmos", "posedge", "primitive", "pull0", "pull1", "pulldown", "pullup", "rcmos", "real",
    "realtime", "reg", "release", "repeat", "rnmos", "rpmos", "rtran", "rtranif0", "rtranif1",
    "scalared", "signed", "small", "specify", "specparam", "strong0", "strong1", "supply0",
    "supply1", "table", "task", "time", "tran", "tranif0", "tranif1", "tri", "tri0", "tri1",
    "triand", "trior", "trireg", "use", "vectored", "wait", "wand", "weak0", "weak1", "while",
    "wor", "xnor", "xor",
}

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f\v]+)
  | (?P<newline>\n)
  | (?P<comment>//[^\n]*)
  | (?P<block>/\*.*?\*/)
  | (?P<attr_open>\(\*(?!\)))
  | (?P<attr_close>\*\))
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<string>"[^"\n]*")
  | (?P<punct>[(),;.=])
""", re.VERBOSE | re.DOTALL)

UNSUPPORTED = {
    "[": "a bus or bit select",
    "{": "a concatenation",
    "\\": "an escaped name",
    "#": "a parameter or delay",
    "`": "a compiler directive",
    "'": "a sized constant",
    "/*": "an unterminated comment",
}
OPERATORS = "~!&|^+-*/%<>?:@"


@dataclass
class Token:
    kind: str
    text: str
    line: int


def tokens(text):
    line, position, found = 1, 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            rest = text[position:]
            if rest.startswith("/*"):
                what = UNSUPPORTED["/*"]
            elif rest[0].isdigit():
                what = "a number"
            elif rest[0] in OPERATORS:
                what = f"an expression ({rest[0]!r})"
            else:
                what = UNSUPPORTED.get(rest[0], f"the character {rest[0]!r}")
            raise LevelError(f"line {line}: {what} is outside the netlist subset")
        kind = match.lastgroup
        if kind not in ("space", "newline", "comment", "block"):
            found.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    found.append(Token("end", "", line))
    return found


@dataclass
class Declaration:
    name: str
    direction: str  # input, output, inout or wire
    line: int
    level: object = None  # the cml_level attribute of an input, if any


@dataclass
class Instance:
    cell: str
    name: str
    line: int
    connections: list = field(default_factory=list)  # (pin, net or None, line)


@dataclass
class Module:
    name: str
    line: int
    ports: list
    declarations: dict = field(default_factory=dict)
    wires: dict = field(default_factory=dict)  # name: line
    instances: list = field(default_factory=list)
    used: dict = field(default_factory=dict)  # net: first line it is connected on


class Parser:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.index = 0

    @property
    def token(self):
        return self.tokens[self.index]

    def take(self):
        token = self.token
        self.index += 1
        return token

    def fail(self, message, token=None):
        token = token or self.token
        raise LevelError(f"line {token.line}: {message}")

    def describe(self, token):
        return "the end of the file" if token.kind == "end" else repr(token.text)

    def expect(self, text, after):
        if self.token.text != text or self.token.kind == "string":
            self.fail(f"expected '{text}' {after}, found {self.describe(self.token)}")
        return self.take()

    def name(self, what):
        token = self.token
        if token.kind != "name":
            self.fail(f"expected {what}, found {self.describe(token)}")
        if token.text in OUTSIDE:
            self.fail(f"'{token.text}' is outside the netlist subset")
        if token.text in KEYWORDS:
            self.fail(f"expected {what}, found the keyword '{token.text}'")
        return self.take()

    def modules(self):
        found = {}
        while self.token.kind != "end":
            module = self.module()
            if module.name in found:
                self.fail(f"module {module.name} is defined twice", Token("name", module.name, module.line))
            found[module.name] = module
        if not found:
            raise LevelError("no module in the file")
        return found

    def module(self):
        attributes = self.attributes()
        if attributes:
            self.fail("attributes on a module are outside the netlist subset")
        if self.token.text != "module" or self.token.kind != "name":
            if self.token.kind == "name" and self.token.text in OUTSIDE:
                self.fail(f"'{self.token.text}' is outside the netlist subset")
            self.fail(f"expected 'module', found {self.describe(self.token)}")
        start = self.take()
        name = self.name("a module name").text
        ports = []
        if self.token.text == "(":
            self.take()
            if self.token.text != ")":
                while True:
                    if self.token.text in ("input", "output", "inout"):
                        self.fail("port declarations in the module header are outside the netlist subset")
                    ports.append(self.name("a port name"))
                    if self.token.text != ",":
                        break
                    self.take()
            self.expect(")", "after the port list")
        self.expect(";", f"after the header of module {name}")
        module = Module(name, start.line, [token.text for token in ports])
        seen = set()
        for token in ports:
            if token.text in seen:
                self.fail(f"port {token.text} is listed twice in the header of module {name}", token)
            seen.add(token.text)

        while True:
            attributes = self.attributes()
            token = self.token
            if token.kind == "end":
                self.fail(f"module {name} has no endmodule")
            if token.kind == "name" and token.text == "endmodule":
                if attributes:
                    self.fail("an attribute before endmodule")
                self.take()
                break
            if token.kind == "name" and token.text in ("input", "output", "inout", "wire"):
                self.declaration(module, attributes)
            else:
                self.instance(module, attributes)

        for port in ports:
            declared = module.declarations.get(port.text)
            if declared is None:
                self.fail(f"port {port.text} of module {name} has no input, output or inout declaration", port)
        return module

    def attributes(self):
        found = {}
        while self.token.kind == "attr_open":
            self.take()
            while True:
                key = self.name("an attribute name")
                value = None
                if self.token.text == "=":
                    self.take()
                    if self.token.kind != "string":
                        self.fail(f"attribute {key.text} needs a string value")
                    value = self.take().text[1:-1]
                if key.text in found:
                    self.fail(f"attribute {key.text} is given twice", key)
                found[key.text] = (value, key)
                if self.token.text != ",":
                    break
                self.take()
            if self.token.kind != "attr_close":
                self.fail(f"expected '*)' to close the attribute, found {self.describe(self.token)}")
            self.take()
        return found

    def declaration(self, module, attributes):
        kind = self.take()
        direction = kind.text
        if direction != "wire" and self.token.text == "wire" and self.token.kind == "name":
            self.take()
        level = None
        if LEVEL_ATTRIBUTE in attributes:
            value, key = attributes[LEVEL_ATTRIBUTE]
            if direction != "input":
                self.fail(f"{LEVEL_ATTRIBUTE} is read only on an input, not on {direction}", key)
            if value is None:
                self.fail(f"{LEVEL_ATTRIBUTE} needs a value", key)
            level = value
        while True:
            token = self.name("a net name")
            net = token.text
            if direction == "wire":
                if net in module.wires:
                    self.fail(f"wire {net} is declared twice", token)
                module.wires[net] = token.line
            else:
                if net not in module.ports:
                    self.fail(f"{direction} {net} is not in the port list of module {module.name}", token)
                if net in module.declarations:
                    self.fail(f"port {net} is declared twice", token)
                module.declarations[net] = Declaration(net, direction, token.line, level)
            if self.token.text != ",":
                break
            self.take()
        self.expect(";", f"after the {direction} declaration")

    def instance(self, module, attributes):
        if LEVEL_ATTRIBUTE in attributes:
            self.fail(f"{LEVEL_ATTRIBUTE} is read only on an input, not on an instance", attributes[LEVEL_ATTRIBUTE][1])
        cell = self.name("a declaration, an instance or endmodule")
        if self.token.text == "#":
            self.fail("a parameter override is outside the netlist subset")
        name = self.name(f"an instance name after cell {cell.text}")
        if any(instance.name == name.text for instance in module.instances):
            self.fail(f"instance {name.text} is defined twice", name)
        instance = Instance(cell.text, name.text, name.line)
        self.expect("(", f"after instance {name.text}")
        if self.token.text != ")":
            while True:
                if self.token.text != ".":
                    self.fail(f"instance {name.text} uses a positional connection; "
                              "only named connections .PIN(net) are read")
                self.take()
                pin = self.name(f"a pin name in instance {name.text}")
                self.expect("(", f"after .{pin.text} in instance {name.text}")
                net = None
                if self.token.text != ")":
                    token = self.name(f"a net name for pin {pin.text} of instance {name.text}")
                    net = token.text
                    module.used.setdefault(net, token.line)
                self.expect(")", f"after the net of pin {pin.text} in instance {name.text}; "
                                 "expressions are outside the netlist subset")
                instance.connections.append((pin.text, net, pin.line))
                if self.token.text != ",":
                    break
                self.take()
        self.expect(")", f"after the connections of instance {name.text}")
        self.expect(";", f"after instance {name.text}")
        module.instances.append(instance)


def parse(text):
    """{name: Module} of a structural Verilog netlist, or LevelError naming the line."""
    return Parser(text).modules()


# CHECK

@dataclass
class Report:
    module: str
    faults: list  # (line, message)
    instances: int = 0
    pins: int = 0
    pairs: int = 0


@dataclass
class Terminal:
    instance: Instance
    pin: Pin

    def __str__(self):
        return f"{self.instance.name}.{self.pin.name}"

    def describe(self):
        level = f" ({self.pin.level})" if self.pin.level else ""
        return f"{self.instance.name} ({self.instance.cell}) pin {self.pin.name}{level}"


@dataclass(frozen=True)
class Source:
    net: str
    terminal: object = None  # None for a top input

    @property
    def top(self):
        return self.terminal is None

    def __str__(self):
        return f"top input {self.net}" if self.top else str(self.terminal)


def top_pair(first, second):
    return any(second == first + suffix or first == second + suffix for suffix in TOP_COMPLEMENTS)


def pair_fault(where, pair, first, second, library):
    """Why the pins of an input pair are not driven by one pair, or None when they are."""
    if first.top and second.top:
        if top_pair(first.net, second.net):
            return None
        return (f"{where} pair {pair} is driven by top inputs {first.net} and {second.net}, "
                f"which are not a pair; {TOP_PAIR_RULE}")
    if first.top or second.top:
        return (f"{where} pair {pair} is driven by {first} and {second}; a pair is driven by one output "
                f"pair of one instance or by a top input pair, and {TOP_PAIR_RULE}")
    if first.terminal.instance is second.terminal.instance:
        driving = {first.terminal.pin.name, second.terminal.pin.name}
        if any(driving == set(output) for output in library.pairs[first.terminal.instance.cell]):
            return None
    return (f"{where} pair {pair} is driven by {first} and {second}, "
            f"which are not the two pins of one output pair of one instance")


def choose_top(modules, top):
    if top is not None:
        if top not in modules:
            raise LevelError(f"no module {top} in the file; it holds {', '.join(sorted(modules))}")
        return modules[top]
    if len(modules) > 1:
        raise LevelError(f"the file holds modules {', '.join(sorted(modules))}; name one with --top")
    return next(iter(modules.values()))


def check_module(module, library, modules=()):
    faults = []
    terminals = {}  # net: [Terminal]
    report = Report(module.name, faults, len(module.instances))
    reported_cells = set()
    placed = []  # (instance, where, pins, {pin: net})
    source_of = {}  # net: its one Source

    for cell_name in modules:
        if library.knows(cell_name):
            faults.append((modules[cell_name].line, f"module {cell_name} has the name of a library cell"))

    # DECLARED NETS
    for net, line in module.used.items():
        if net not in module.declarations and net not in module.wires:
            faults.append((line, f"net {net} is not declared"))

    # INSTANCE PINS
    for instance in module.instances:
        where = f"{instance.name} ({instance.cell})"
        if instance.cell in modules:
            faults.append((instance.line, f"{where}: instance of module {instance.cell} of this file; "
                                          "the level check reads flat blocks only"))
            continue
        if not library.knows(instance.cell):
            faults.append((instance.line, f"{where}: unknown cell {instance.cell}"))
            continue
        if instance.cell in library.problems and instance.cell not in reported_cells:
            reported_cells.add(instance.cell)
            for problem in library.problems[instance.cell]:
                faults.append((instance.line, f"{where} cannot be checked: {problem}"))
        pins = library.cells.get(instance.cell)
        if pins is None:
            continue
        connected = {}
        for pin_name, net, line in instance.connections:
            pin = pins.get(pin_name)
            if pin is None:
                faults.append((line, f"{where} has no pin {pin_name} (net {net or 'unconnected'})"))
                continue
            if pin_name in connected:
                faults.append((line, f"{where} pin {pin_name} is connected twice "
                                     f"(nets {connected[pin_name] or 'unconnected'} and {net or 'unconnected'})"))
                continue
            connected[pin_name] = net
            report.pins += 1
            if net is not None:
                terminals.setdefault(net, []).append(Terminal(instance, pin))
        placed.append((instance, where, pins, connected))
        for pin in pins.values():
            if pin.direction == "INPUT" and not pin.supply and connected.get(pin.name) is None:
                level = f" ({pin.level})" if pin.level else ""
                faults.append((instance.line, f"{where} pin {pin.name}{level} is not connected"))

    # TOP PORTS
    for name, declaration in module.declarations.items():
        if declaration.level is not None and declaration.level not in LEVELS:
            faults.append((declaration.line, f"top input {name} has {LEVEL_ATTRIBUTE} "
                                             f"{declaration.level!r}, not one of {', '.join(LEVELS)}"))
        if declaration.direction == "output" and not terminals.get(name):
            faults.append((declaration.line, f"top output {name} is not driven: no cell pin is on net {name}"))

    # NETS
    for net, on_net in terminals.items():
        declaration = module.declarations.get(net)
        supplies = [terminal for terminal in on_net if terminal.pin.supply]
        signals = [terminal for terminal in on_net if not terminal.pin.supply]
        drivers = [terminal for terminal in signals if terminal.pin.direction == "OUTPUT"]
        top_input = declaration is not None and declaration.direction == "input"

        if supplies:
            if signals and (drivers or (top_input and declaration.level is not None)):
                for terminal in supplies:
                    faults.append((terminal.instance.line,
                                   f"{terminal.instance.name} ({terminal.instance.cell}) supply pin "
                                   f"{terminal.pin.name} is on signal net {net}"))
                continue
            for terminal in signals:
                faults.append((terminal.instance.line, f"{terminal.describe()} is on supply net {net}"))
            uses = sorted({terminal.pin.use for terminal in supplies})
            if len(uses) > 1:
                power = [str(t) for t in supplies if t.pin.use == "POWER"]
                ground = [str(t) for t in supplies if t.pin.use == "GROUND"]
                faults.append((supplies[0].instance.line, f"supply net {net} joins POWER pins "
                                                          f"{', '.join(power)} and GROUND pins {', '.join(ground)}"))
            if top_input and declaration.level is not None:
                faults.append((declaration.line, f"supply net {net} has {LEVEL_ATTRIBUTE} "
                                                 f"{declaration.level!r}; a supply takes no level"))
            continue

        sources = [str(terminal) for terminal in drivers] + ([f"top input {net}"] if top_input else [])
        loads = [terminal for terminal in signals if terminal.pin.direction == "INPUT"]
        if not sources:
            for terminal in loads:
                faults.append((terminal.instance.line, f"{terminal.describe()} on net {net} is not driven"))
            continue
        if len(sources) > 1:
            faults.append((on_net[0].instance.line, f"net {net} has {len(sources)} drivers: {', '.join(sources)}"))
            continue
        source_of[net] = Source(net, drivers[0] if drivers else None)
        if drivers:
            level, source = drivers[0].pin.level, f"{drivers[0]}"
        else:
            if declaration.level is None:
                faults.append((declaration.line, f"top input {net} has no {LEVEL_ATTRIBUTE} attribute, "
                                                 f"and it drives {', '.join(str(t) for t in loads)}"))
                continue
            level, source = declaration.level, f"top input {net}"
        if level not in LEVELS:
            continue  # reported with its cell or its declaration
        for terminal in loads:
            if terminal.pin.level in LEVELS and terminal.pin.level != level:
                faults.append((terminal.instance.line,
                               f"{terminal.describe()} on net {net} is driven at {level} by {source}"))

    # INPUT PAIRS
    for instance, where, pins, connected in placed:
        for true, complement in library.pairs[instance.cell]:
            if pins[true].direction != "INPUT":
                continue
            net, net_n = connected.get(true), connected.get(complement)
            if net is None or net_n is None:
                continue  # reported as not connected
            report.pairs += 1
            pair = f"{true}, {complement}"
            if net == net_n:
                faults.append((instance.line, f"{where} pair {pair} has both pins on net {net}"))
                continue
            first, second = source_of.get(net), source_of.get(net_n)
            if first is None or second is None:
                continue  # an undriven, doubly driven or supply net, reported with the net
            fault = pair_fault(where, pair, first, second, library)
            if fault:
                faults.append((instance.line, fault))

    faults.sort(key=lambda fault: fault[0])
    return report


def check_text(text, top=None, library=None):
    library = load_library() if library is None else library
    modules = parse(text)
    module = choose_top(modules, top)
    others = {name: other for name, other in modules.items() if name != module.name}
    return check_module(module, library, others)


def check_file(path, top=None, library=None):
    """A Report of the netlist at path; LevelError when it cannot be read or parsed."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except FileNotFoundError as exc:
        raise LevelError(f"no netlist at {path}") from exc
    except (OSError, UnicodeDecodeError) as exc:
        raise LevelError(f"cannot read {path}: {exc}") from exc
    return check_text(text, top, library)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bottomrail.levels",
                                     description="signal levels and differential pairs of a flat block netlist "
                                                 "of bottomrail cells",
                                     epilog=f"Both pins of a cell's input pair X, X_N must be driven by one output "
                                            f"pair of one instance, in either order, or by a top input pair; "
                                            f"{TOP_PAIR_RULE}.")
    parser.add_argument("netlist", help="structural Verilog")
    parser.add_argument("--top", help="module to check, when the file holds several")
    args = parser.parse_args(argv)
    try:
        report = check_file(args.netlist, args.top)
    except LevelError as exc:
        message = str(exc)
        if message.startswith("line "):
            number, _, rest = message[5:].partition(": ")
            print(f"{args.netlist}:{number}: {rest}")
        else:
            print(f"{args.netlist}: {message}")
        return 1
    for line, message in report.faults:
        print(f"{args.netlist}:{line}: {message}")
    if report.faults:
        return 1
    print(f"{args.netlist}: module {report.module}, {report.instances} instances, "
          f"{report.pins} pins and {report.pairs} input pairs checked, every input at its level "
          f"and every pair driven by one pair")
    return 0


if __name__ == "__main__":
    sys.exit(main())
