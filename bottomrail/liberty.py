import re
from dataclasses import dataclass, field

import numpy as np


class LibertyError(Exception):
    """A Liberty file that cannot be read, or a group that does not have the shape we need."""


# SYNTAX

@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)      # name -> (value, line)
    complex: list = field(default_factory=list)         # (name, values, line)
    groups: list = field(default_factory=list)

    def value(self, name, default=None):
        return self.attributes[name][0] if name in self.attributes else default

    def complexes(self, name):
        return [entry for entry in self.complex if entry[0] == name]

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


WORD = re.compile(r"[A-Za-z0-9_.+\-]+")
PUNCTUATION = "(){}:;,"
TOKEN_NAMES = {"word": "a name or number", "string": "a string", "end": "the end of the file"}


def tokens(text, path):
    """(kind, text, line) for every word, string and punctuation mark, after comments and continuations."""
    position, line, size = 0, 1, len(text)
    while position < size:
        char = text[position]
        if char == "\n":
            line += 1
            position += 1
        elif char in " \t\r\f":
            position += 1
        elif char == "\\":
            end = position + 1
            if text.startswith("\r\n", end):
                end += 1
            if end >= size or text[end] != "\n":
                raise LibertyError(f"{path}:{line}: a backslash that does not end the line")
            line += 1
            position = end + 1
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"{path}:{line}: a comment that is never closed")
            line += text.count("\n", position, end)
            position = end + 2
        elif text.startswith("//", position):
            end = text.find("\n", position)
            position = size if end < 0 else end
        elif char == '"':
            start_line = line
            parts, position = [], position + 1
            while True:
                if position >= size:
                    raise LibertyError(f"{path}:{start_line}: a string that is never closed")
                char = text[position]
                if char == '"':
                    position += 1
                    break
                if char == "\n":
                    raise LibertyError(f"{path}:{line}: a string that runs past the end of the line")
                if char == "\\":
                    end = position + 1
                    if text.startswith("\r\n", end):
                        end += 1
                    if end < size and text[end] == "\n":
                        line += 1
                        position = end + 1
                        continue
                parts.append(char)
                position += 1
            yield "string", "".join(parts), start_line
        elif char in PUNCTUATION:
            yield char, char, line
            position += 1
        else:
            match = WORD.match(text, position)
            if not match:
                raise LibertyError(f"{path}:{line}: unexpected character {char!r}")
            yield "word", match.group(), line
            position = match.end()


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = list(tokens(text, path))
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else ("end", "", self.last_line())

    def last_line(self):
        return self.tokens[-1][2] if self.tokens else 1

    def take(self, *kinds):
        token = self.peek()
        if token[0] not in kinds:
            found = "the end of the file" if token[0] == "end" else repr(token[1])
            wanted = " or ".join(TOKEN_NAMES.get(kind, repr(kind)) for kind in kinds)
            raise LibertyError(f"{self.path}:{token[2]}: expected {wanted}, found {found}")
        self.position += 1
        return token

    def statements(self, group):
        while self.peek()[0] not in ("}", "end"):
            self.statement(group)

    def statement(self, group):
        _, name, line = self.take("word")
        kind = self.peek()[0]
        if kind == ":":
            self.take(":")
            value = self.take("word", "string")[1]
            self.take(";")
            if name in group.attributes:
                raise LibertyError(f"{self.path}:{line}: attribute {name} is given twice in {group.kind} ({', '.join(group.args)})")
            group.attributes[name] = (value, line)
            return
        self.take("(")
        args = []
        if self.peek()[0] != ")":
            args.append(self.take("word", "string")[1])
            while self.peek()[0] == ",":
                self.take(",")
                args.append(self.take("word", "string")[1])
        self.take(")")
        if self.peek()[0] == "{":
            self.take("{")
            child = Group(name, args, line)
            self.statements(child)
            self.take("}")
            group.groups.append(child)
        else:
            self.take(";")
            group.complex.append((name, args, line))


def parse_text(text, path="<text>"):
    """The library group of a Liberty text, as a tree of Group."""
    parser = Parser(text, path)
    top = Group("", [], 0)
    parser.statements(top)
    parser.take("end")
    if top.attributes or top.complex or len(top.groups) != 1 or top.groups[0].kind != "library":
        raise LibertyError(f"{path}: the file must hold exactly one library group and nothing else")
    return top.groups[0]


# MODEL

@dataclass
class Template:
    name: str
    kind: str
    variables: list
    indices: list


@dataclass
class Table:
    kind: str
    template: str
    variables: list
    indices: list            # numpy arrays, index_1 first
    values: np.ndarray       # one axis per index; a scalar table has none
    line: int

    @property
    def index_1(self):
        return self.indices[0] if len(self.indices) > 0 else None

    @property
    def index_2(self):
        return self.indices[1] if len(self.indices) > 1 else None


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    tables: dict
    line: int


@dataclass
class InternalPower:
    related_pin: str
    when: str
    tables: dict
    line: int


@dataclass
class Pin:
    name: str
    direction: str
    function: str
    capacitance: float
    complementary_pin: str
    clock: bool
    timings: list
    internal_powers: list
    attributes: dict
    line: int


@dataclass
class PgPin:
    name: str
    voltage_name: str
    pg_type: str
    line: int


@dataclass
class Latch:
    names: list              # the internal state and its inverse, IQ and IQN
    enable: str
    data_in: str
    attributes: dict
    line: int


@dataclass
class Flop:
    names: list              # the internal state and its inverse, IQ and IQN
    clocked_on: str
    next_state: str
    attributes: dict
    line: int

    @property
    def data_in(self):
        return self.next_state


@dataclass
class Leakage:
    when: str
    value: float
    line: int


@dataclass
class Cell:
    name: str
    area: float
    leakage: float           # cell_leakage_power
    leakages: list           # leakage_power groups
    pins: dict
    pg_pins: dict
    latches: list
    group: Group
    flops: list = field(default_factory=list)


@dataclass
class Library:
    name: str
    path: str
    attributes: dict         # simple attributes, name -> text
    complex: list            # (name, values, line)
    templates: dict
    cells: dict
    group: Group

    @property
    def corner(self):
        """The default operating conditions, or the only ones."""
        if "default_operating_conditions" in self.attributes:
            return self.attributes["default_operating_conditions"]
        conditions = self.group.children("operating_conditions")
        if len(conditions) == 1 and conditions[0].args:
            return conditions[0].args[0]
        return None


TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")
BUILT_IN_TEMPLATES = {"scalar": Template("scalar", "lu_table_template", [], [])}


def number(text, path, line, what):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{path}:{line}: {what} is {text!r}, not a number") from None


def numbers(text, path, line, what):
    fields = [field.strip() for field in text.split(",")]
    return [number(field, path, line, what) for field in fields]


def single_arg(group, path):
    if len(group.args) != 1 or not group.args[0]:
        raise LibertyError(f"{path}:{group.line}: {group.kind} needs exactly one name")
    return group.args[0]


def read_indices(group, path, count):
    indices = {}
    for name, values, line in group.complex:
        match = re.fullmatch(r"index_([1-9])", name)
        if not match:
            continue
        position = int(match.group(1))
        if position > count:
            raise LibertyError(f"{path}:{line}: {name} in a table of {count} variables")
        if position in indices:
            raise LibertyError(f"{path}:{line}: {name} is given twice")
        if len(values) != 1:
            raise LibertyError(f"{path}:{line}: {name} takes one string of numbers")
        indices[position] = np.array(numbers(values[0], path, line, name))
    return indices


def read_template(group, path):
    name = single_arg(group, path)
    if "variable_3" in group.attributes:
        raise LibertyError(f"{path}:{group.line}: template {name} has three variables, which is not supported")
    variables = [group.value(key) for key in ("variable_1", "variable_2") if key in group.attributes]
    if variables and "variable_1" not in group.attributes:
        raise LibertyError(f"{path}:{group.line}: template {name} has variable_2 but no variable_1")
    indices = read_indices(group, path, count=len(variables))
    if sorted(indices) != list(range(1, len(variables) + 1)):
        raise LibertyError(f"{path}:{group.line}: template {name} has {len(variables)} variables but indices {sorted(indices)}")
    return Template(name, group.kind, variables, [indices[position] for position in sorted(indices)])


def read_table(group, templates, path):
    template_name = single_arg(group, path)
    if template_name not in templates:
        raise LibertyError(f"{path}:{group.line}: {group.kind} uses template {template_name}, which the library does not define")
    template = templates[template_name]
    overrides = read_indices(group, path, count=len(template.variables))
    indices = [overrides.get(position + 1, index) for position, index in enumerate(template.indices)]
    entries = group.complexes("values")
    if len(entries) != 1:
        raise LibertyError(f"{path}:{group.line}: {group.kind} needs exactly one values attribute")
    _, rows, line = entries[0]
    if not rows:
        raise LibertyError(f"{path}:{line}: {group.kind} has no values")
    parsed = [numbers(row, path, line, f"a value of {group.kind}") for row in rows]
    shape = tuple(len(index) for index in indices)
    if len(shape) == 0:
        if len(parsed) != 1 or len(parsed[0]) != 1:
            raise LibertyError(f"{path}:{line}: {group.kind} on template {template_name} needs one value")
        values = np.array(parsed[0][0])
    elif len(shape) == 1:
        flat = [value for row in parsed for value in row]
        if len(flat) != shape[0]:
            raise LibertyError(f"{path}:{line}: {group.kind} has {len(flat)} values for an index of {shape[0]}")
        values = np.array(flat)
    else:
        if len(parsed) != shape[0] or any(len(row) != shape[1] for row in parsed):
            found = "x".join(str(len(row)) for row in parsed)
            raise LibertyError(f"{path}:{line}: {group.kind} has rows of {found} values; index_1 and index_2 need {shape[0]} rows of {shape[1]}")
        values = np.array(parsed)
    return Table(group.kind, template_name, list(template.variables), indices, values, group.line)


def read_tables(group, templates, path):
    tables = {}
    for child in group.groups:
        if not child.complexes("values"):
            raise LibertyError(f"{path}:{child.line}: group {child.kind} in {group.kind} is not a table")
        if child.kind in tables:
            raise LibertyError(f"{path}:{child.line}: table {child.kind} is given twice")
        tables[child.kind] = read_table(child, templates, path)
    return tables


def read_timing(group, templates, path):
    related = group.value("related_pin")
    if not related:
        raise LibertyError(f"{path}:{group.line}: timing group without related_pin")
    return Timing(related, group.value("timing_type", "combinational"), group.value("timing_sense"),
                  group.value("when"), read_tables(group, templates, path), group.line)


def read_power(group, templates, path):
    return InternalPower(group.value("related_pin"), group.value("when"),
                         read_tables(group, templates, path), group.line)


def read_pin(group, templates, path):
    name = single_arg(group, path)
    capacitance = group.value("capacitance")
    if capacitance is not None:
        capacitance = number(capacitance, path, group.attributes["capacitance"][1], "capacitance")
    clock = group.value("clock", "false")
    if clock not in ("true", "false"):
        raise LibertyError(f"{path}:{group.attributes['clock'][1]}: clock is {clock!r}, not true or false")
    timings, powers = [], []
    for child in group.groups:
        if child.kind == "timing":
            timings.append(read_timing(child, templates, path))
        elif child.kind == "internal_power":
            powers.append(read_power(child, templates, path))
    return Pin(name, group.value("direction"), group.value("function"), capacitance,
               group.value("complementary_pin"), clock == "true", timings, powers,
               {key: value for key, (value, _) in group.attributes.items()}, group.line)


def read_cell(group, templates, path):
    name = single_arg(group, path)
    area = group.value("area")
    if area is not None:
        area = number(area, path, group.attributes["area"][1], "area")
    leakage = group.value("cell_leakage_power")
    if leakage is not None:
        leakage = number(leakage, path, group.attributes["cell_leakage_power"][1], "cell_leakage_power")
    pins, pg_pins, latches, leakages, flops = {}, {}, [], [], []
    for child in group.groups:
        if child.kind in ("pin", "pg_pin"):
            pin_name = single_arg(child, path)
            if pin_name in pins or pin_name in pg_pins:
                raise LibertyError(f"{path}:{child.line}: pin {pin_name} of cell {name} is given twice")
            if child.kind == "pin":
                pins[pin_name] = read_pin(child, templates, path)
            else:
                pg_pins[pin_name] = PgPin(pin_name, child.value("voltage_name"), child.value("pg_type"), child.line)
        elif child.kind == "latch":
            if len(child.args) != 2 or not all(child.args):
                raise LibertyError(f"{path}:{child.line}: latch needs two names, such as (IQ, IQN)")
            latches.append(Latch(list(child.args), child.value("enable"), child.value("data_in"),
                                 {key: value for key, (value, _) in child.attributes.items()}, child.line))
        elif child.kind == "ff":
            if len(child.args) != 2 or not all(child.args):
                raise LibertyError(f"{path}:{child.line}: ff needs two names, such as (IQ, IQN)")
            flops.append(Flop(list(child.args), child.value("clocked_on"), child.value("next_state"),
                              {key: value for key, (value, _) in child.attributes.items()}, child.line))
        elif child.kind == "leakage_power":
            if "value" not in child.attributes:
                raise LibertyError(f"{path}:{child.line}: leakage_power without a value")
            value = number(child.value("value"), path, child.attributes["value"][1], "leakage_power value")
            leakages.append(Leakage(child.value("when"), value, child.line))
    return Cell(name, area, leakage, leakages, pins, pg_pins, latches, group, flops)


def read_library(group, path):
    name = single_arg(group, path)
    templates = dict(BUILT_IN_TEMPLATES)
    cells = {}
    for child in group.groups:
        if child.kind in TEMPLATE_KINDS:
            template = read_template(child, path)
            if template.name in templates and template.name != "scalar":
                raise LibertyError(f"{path}:{child.line}: template {template.name} is defined twice")
            templates[template.name] = template
    for child in group.groups:
        if child.kind == "cell":
            cell = read_cell(child, templates, path)
            if cell.name in cells:
                raise LibertyError(f"{path}:{child.line}: cell {cell.name} is given twice")
            cells[cell.name] = cell
    attributes = {key: value for key, (value, _) in group.attributes.items()}
    return Library(name, path, attributes, list(group.complex), templates, cells, group)


def read(path):
    """The library in a Liberty file."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot be read ({error})") from None
    return read_library(parse_text(text, path), str(path))


# FUNCTIONS

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])\b|([!&|^()]))")


def function_tokens(text):
    position, found = 0, []
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = FUNCTION_TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"unexpected {text[position:].strip()[0]!r} in {text!r}")
        name, constant, operator = match.groups()
        found.append(("name", name) if name else ("constant", constant) if constant else (operator, operator))
        position = match.end()
    return found


def parse_function(text):
    """A Liberty function or when string as a tree: ("name", n), ("constant", c), ("!", x) or (op, a, b).

    Inversion binds tightest, then ^, then &, then |, as in Liberty.
    """
    found = function_tokens(text)
    position = 0

    def peek():
        return found[position][0] if position < len(found) else None

    def take(kind):
        nonlocal position
        if peek() != kind:
            seen = "the end" if peek() is None else repr(found[position][1])
            raise LibertyError(f"expected {kind!r} in {text!r}, found {seen}")
        position += 1
        return found[position - 1]

    def binary(operator, operand):
        def rule():
            left = operand()
            while peek() == operator:
                take(operator)
                left = (operator, left, operand())
            return left
        return rule

    def unary():
        kind = peek()
        if kind == "!":
            take("!")
            return ("!", unary())
        if kind == "(":
            take("(")
            inner = either()
            take(")")
            return inner
        if kind in ("name", "constant"):
            return take(kind)
        seen = "the end" if kind is None else repr(found[position][1])
        raise LibertyError(f"expected a name, '!' or '(' in {text!r}, found {seen}")

    either = binary("|", binary("&", binary("^", unary)))
    tree = either()
    if position != len(found):
        raise LibertyError(f"unexpected {found[position][1]!r} in {text!r}")
    return tree


def names(tree):
    """Every name in a function tree."""
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(names(branch) for branch in tree[1:]))
