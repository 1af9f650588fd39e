import importlib.util
import math
import os

import klayout.db as db

from bottomrail import tech
from bottomrail.devices import DeviceMaker, ParameterError
from bottomrail.row import Frame
from bottomrail.wiring import Wiring

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class Parameter:
    """One size of a generator, with its allowed range."""

    def __init__(self, default, low, high, unit="", integer=False, grid=None, about=""):
        self.default = default
        self.low = low
        self.high = high
        self.unit = unit
        self.integer = integer
        self.grid = grid
        self.about = about

    def allowed(self):
        text = f"{self.low} to {self.high}{(' ' + self.unit) if self.unit else ''}"
        if self.integer:
            text += ", an integer"
        if self.grid:
            text += f", on the {self.grid} {self.unit} grid"
        return text

    def check(self, name, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"parameter {name} = {value!r} is not a number; allowed {self.allowed()}")
        if isinstance(value, float) and not math.isfinite(value):
            raise ParameterError(f"parameter {name} = {value!r} is not finite; allowed {self.allowed()}")
        if self.integer and value != int(value):
            raise ParameterError(f"parameter {name} = {value} is not an integer; allowed {self.allowed()}")
        if value < self.low or value > self.high:
            raise ParameterError(f"parameter {name} = {value} is outside its range; allowed {self.allowed()}")
        if self.grid:
            steps = value / self.grid
            if abs(steps - round(steps)) > 1e-6:
                raise ParameterError(f"parameter {name} = {value} is off its grid; allowed {self.allowed()}")
        return int(value) if self.integer else value


def load_generator(cell_name):
    path = os.path.join(ROOT, "cells", cell_name, f"{cell_name}.py")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no generator for {cell_name} at cells/{cell_name}/{cell_name}.py")
    spec = importlib.util.spec_from_file_location(f"bottomrail_cells.{cell_name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def resolve(generator, values=None):
    """All parameters of a generator, each checked against its range."""
    values = dict(values or {})
    unknown = sorted(set(values) - set(generator.PARAMETERS))
    if unknown:
        known = ", ".join(sorted(generator.PARAMETERS))
        raise ParameterError(f"{generator.CELL}: unknown parameter {', '.join(unknown)}; known: {known}")
    resolved = {}
    for name, parameter in generator.PARAMETERS.items():
        resolved[name] = parameter.check(name, values.get(name, parameter.default))
    return resolved


class Context:
    """What a generator draws with: the layout, its top cell, devices, wires and the row frame."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.devices = DeviceMaker(layout)
        self.wiring = Wiring(layout, cell)

    def frame(self, narrowest, width=0.0):
        """The row frame at the asked width, or at the cell's narrowest where none is asked."""
        if width and width < narrowest - 1e-6:
            raise ParameterError(f"parameter width = {width} um is under this cell's narrowest, {narrowest} um")
        return Frame(self.wiring, self.devices, width or narrowest)


def draw(generator, values=None, layout=None, name=None):
    """Check the parameters, then draw the cell into a layout; nothing is written."""
    resolved = resolve(generator, values)
    if layout is None:
        layout = db.Layout()
        layout.dbu = tech.DBU
        layout.technology_name = tech.TECH_NAME
    cell = layout.create_cell(name or generator.CELL)
    generator.draw(Context(layout, cell), resolved)
    return layout, cell


def make_static(layout, top):
    """Turn the kit's PCell variants under top into plain cells named after top.

    Two of our cells merged into one block GDS would otherwise bring two different cells of the
    same name (npn13G2$1, say)."""
    proxies = {}
    for index in top.called_cells():
        child = layout.cell(index)
        if child.is_proxy():
            proxies[index] = child
    for count, (index, proxy) in enumerate(sorted(proxies.items())):
        static = layout.convert_cell_to_static(index)
        base = proxy.basic_name() if hasattr(proxy, "basic_name") else proxy.name
        layout.rename_cell(static, f"{top.name}_{base}_{count}")
        for instance in list(top.each_inst()):
            if instance.cell_index == index:
                instance.cell_index = static
    for index in proxies:
        layout.delete_cell(index)


def write_gds(layout, cell, path):
    make_static(layout, cell)
    directory = os.path.dirname(os.path.abspath(path))
    os.makedirs(directory, exist_ok=True)
    temporary = path + ".part"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.add_cell(cell.cell_index())
    layout.write(temporary, options)
    os.replace(temporary, path)
