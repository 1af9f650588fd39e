import decimal
import importlib.util
import math
import os

import klayout.db as db

from bottomrail import row, tech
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


def value_text(value):
    """A parameter value as it appears in a cell name: 1.2 as 1p2, 1000.0 as 1000."""
    text = format(decimal.Decimal(repr(value)), "f")
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text.replace(".", "p")


def variant_name(generator, values):
    """Top-cell name of a parameter set: the generator's own at its defaults, else that name with
    each changed parameter and its value (cml_latch_1__nx_lower_10__r_load_1000).

    Two variants of one generator can then sit in one GDS."""
    changed = [f"{name}_{value_text(values[name])}" for name, parameter in generator.PARAMETERS.items()
               if values[name] != parameter.default]
    return "__".join([generator.CELL] + changed)


class Probes(list):
    """Where current flows in a cell and how much, recorded while drawing for the EM check.

    Coordinates are um in the cell's own frame and currents are the worst over the corners, in mA.
    A tail probe is held to the tail's share of the limit."""

    RAILS = ("VCC", "VEE")

    @staticmethod
    def _current(what, current):
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current) \
                or current <= 0:
            raise ValueError(f"EM probe {what}: current {current!r} is not a positive number of mA")
        return round(float(current), 6)

    @staticmethod
    def _layer(what, layer, cut):
        metals = [name for name in row.EM_LIMITS if name not in row.EM_CUTS and name != "rppd"]
        if layer not in (row.EM_CUTS if cut else metals):
            kind = "cut" if cut else "metal"
            raise ValueError(f"EM probe {what}: {layer!r} is not a {kind} layer with an EM figure")
        return layer

    @staticmethod
    def _rail(what, rail):
        if rail not in Probes.RAILS:
            raise ValueError(f"EM probe {what}: rail {rail!r} is neither VCC nor VEE")
        return rail

    def wire(self, what, layer, x, y, flow, current, tail=False):
        if flow not in ("x", "y"):
            raise ValueError(f"EM probe {what}: flow {flow!r} is neither x nor y")
        self.append({"kind": "wire", "what": what, "layer": self._layer(what, layer, False),
                     "x": round(x, 6), "y": round(y, 6), "flow": flow,
                     "current": self._current(what, current), "tail": bool(tail)})

    def cuts(self, what, layer, box, current, tail=False):
        left, bottom, right, top = (box.left, box.bottom, box.right, box.top) if hasattr(box, "left") else box
        self.append({"kind": "cuts", "what": what, "layer": self._layer(what, layer, True),
                     "box": [round(value, 6) for value in (left, bottom, right, top)],
                     "current": self._current(what, current), "tail": bool(tail)})

    def rppd(self, what, x, y, current, tail=False):
        self.append({"kind": "rppd", "what": what, "x": round(x, 6), "y": round(y, 6),
                     "current": self._current(what, current), "tail": bool(tail)})

    def rail_entry(self, rail, what, x, current):
        """A place where current enters a rail: x is the centre of the wire or contact that meets it."""
        self.append({"kind": "entry", "what": what, "rail": self._rail(what, rail), "x": round(x, 6),
                     "current": self._current(what, current)})

    def rail_total(self, rail, current):
        """The cell's whole current on a rail, which the density line uses.

        The sum of a rail's entries can overstate it, because entries that share one steered
        current (the two loads of a tail, say) are each recorded at their worst."""
        self.append({"kind": "rail", "what": f"{rail} total", "rail": self._rail(rail, rail),
                     "current": self._current(rail, current)})


class Context:
    """What a generator draws with: the layout, its top cell, devices, wires and the row frame."""

    def __init__(self, layout, cell, probes=None):
        self.layout = layout
        self.cell = cell
        self.devices = DeviceMaker(layout)
        self.wiring = Wiring(layout, cell)
        self.probes = Probes() if probes is None else probes
        self.wiring.probes = self.probes    # for helpers that are handed only the wiring

    def frame(self, narrowest, width=0.0):
        """The row frame at the asked width, or at the cell's narrowest where none is asked."""
        if width and width < narrowest - 1e-6:
            raise ParameterError(f"parameter width = {width} um is under this cell's narrowest, {narrowest} um")
        return Frame(self.wiring, self.devices, width or narrowest)


def draw(generator, values=None, layout=None, name=None, probes=None):
    """Check the parameters, then draw the cell into a layout; nothing is written.

    The top cell takes the variant name of its parameters unless `name` is given. EM probes go into
    `probes` where a Probes list is given."""
    resolved = resolve(generator, values)
    if layout is None:
        layout = db.Layout()
        layout.dbu = tech.DBU
        layout.technology_name = tech.TECH_NAME
    cell = layout.create_cell(name or variant_name(generator, resolved))
    generator.draw(Context(layout, cell, probes), resolved)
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
    options.gds2_write_timestamps = False  # the same cell gives the same bytes, so reruns can be recognised
    options.add_cell(cell.cell_index())
    layout.write(temporary, options)
    os.replace(temporary, path)
