import argparse
import bisect
import collections
import os
import re
import sys

import numpy

from bottomrail import em, row

STACK = ("Via1", "Via2", "Via3", "Via4", "TopVia1")   # Metal1 rail up to a TopMetal1 strap
RAIL_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")   # a followpin's layer, the cells' own first
STRAP_LAYER = "TopMetal1"
ORIENTATIONS = ("N", "FS", "FN", "S")                 # the orientations of a row cell
READ_SECTIONS = {"VIAS": "read_via", "COMPONENTS": "read_component", "SPECIALNETS": "read_special_net"}
VIA_FIELDS = {"VIARULE": 1, "CUTSIZE": 2, "LAYERS": 3, "CUTSPACING": 2, "ENCLOSURE": 4, "ROWCOL": 2,
              "ORIGIN": 2, "OFFSET": 4}
SLACK = 1e-9
SINGULAR = 1e-12              # least pivot of a rail solve, as a share of its diagonal term

# RESISTANCE

# SG13G2 process specification, Section 2.13: RSMET1 of Metal1, typical 110 and maximum 135 mohm/sq, and
# RSMET2 to RSMET5, typical 88 and maximum 103 mohm/sq. Section 2.14: RVIA1 to RVIA4, typical 9 and maximum
# 20 ohm per cut, and RTV1, typical 2.2 and maximum 4 ohm per cut.
RAIL_SHEET = (0.110, 0.135)   # ohm/sq, typical and maximum
UPPER_SHEET = (0.088, 0.103)  # Metal2 to Metal5
CUT_OHMS = {
    "Via1": (9.0, 20.0),
    "Via2": (9.0, 20.0),
    "Via3": (9.0, 20.0),
    "Via4": (9.0, 20.0),
    "TopVia1": (2.2, 4.0),
}
# Section 2.13 gives TC1RSMET1 = 3400 ppm/K about T0 = 300 K (appendix A.af of the same specification),
# so Metal1 at 105 C is 1.266 times its figure at T0. Section 2.14 gives the vias no coefficient. We scale
# them by the Metal1 figure too, so the whole network of the hot solve scales and only its potentials grow.
HOT = 1 + 3400e-6 * (105 + 273.15 - 300)
HOT_UPPER = 1 + 3500e-6 * (105 + 273.15 - 300)   # TC1RSMET2 to TC1RSMET5, 3500 ppm/K

# The split of a rail's current between its stacks follows the ratio of stack to rail resistance,
# which the two corners of equal sense do not bound, so a third takes the hot rail with typical vias.
# Where a rail has followpins on more than one layer, the split between the layers follows the ratio of
# their sheets, and two more solves take Metal1 and the upper layers apart. The upper layers of a corner
# are the last two fields, so a corner given with five keeps them typical.
Corner = collections.namedtuple("Corner", "name sheet cuts scale cut_scale upper upper_scale",
                                defaults=(UPPER_SHEET[0], 1.0))
TYPICAL_CUTS = {level: ohms[0] for level, ohms in CUT_OHMS.items()}
CORNERS = (
    Corner("typical", RAIL_SHEET[0], TYPICAL_CUTS, 1.0, 1.0),
    Corner("maximum at 105 C", RAIL_SHEET[1], {level: ohms[1] for level, ohms in CUT_OHMS.items()}, HOT, HOT,
           UPPER_SHEET[1], HOT_UPPER),
    Corner("maximum Metal1 at 105 C, typical vias", RAIL_SHEET[1], TYPICAL_CUTS, HOT, 1.0, UPPER_SHEET[1], HOT_UPPER),
)
LAYER_CORNERS = (
    Corner("typical Metal1, maximum upper metal at 105 C, typical vias", RAIL_SHEET[0], TYPICAL_CUTS, 1.0, 1.0,
           UPPER_SHEET[1], HOT_UPPER),
    Corner("maximum Metal1 at 105 C, typical upper metal and vias", RAIL_SHEET[1], TYPICAL_CUTS, HOT, 1.0),
)

BIAS_MASTER = "cml_bias"
FOOT = "XRDEG"                # the degeneration resistor of every tail and of the bias cell's reference
DROP_LIMIT = 5.0              # mV, the row template's VEE budget from the bias cell to any tail (design review C8)

RULES = (
    "Rails: each rail is a chain of Metal1 resistors (sheet x length / width) between its entries and its "
    "feed points, and each feed point is a resistor to its strap (ohm per cut / cuts, summed over the via "
    "levels). The straps are ideal and at one potential per net, so every rail is solved on its own. The "
    "entries of both rows on a rail are added.",
    "Doubled rails: followpins of the same net and y on Metal2 and up are chains of their own, joined to the "
    "layer below by every column of cuts of the via arrays between them (ohm per cut / cuts in the column), "
    "and the feed points stand on the top layer with the via levels above it. Every layer is held to its "
    "own limit and every column to its cuts. Entries land on Metal1.",
    "Corners: typical metal and via resistance, maximum resistance at 105 C (the Metal1 coefficient "
    "applied to the vias as well), and maximum metal at 105 C with typical vias; with doubled rails also "
    "typical Metal1 against maximum upper metal at 105 C and the reverse, both with typical vias. Every "
    "current is the largest of the solves, and each line names the solve that gives it.",
    "Via stacks: every level carries the current of its stack; the weakest level is printed.",
    "Straps: each carries the sum of its feed points, all taken toward one end. Their own resistance "
    "(TopMetal1, about 7 mohm per um of a 2.48 um strap at typical) is left out of the solve.",
    f"Row ends: a feed point within {row.STRAP_PITCH / 2} um, half the strap pitch, of every rail end.",
    f"VEE drop: the VEE potential at every tail's {FOOT} foot less that at the {FOOT} foot of the bias cell "
    f"({BIAS_MASTER}), in every solve; the largest magnitude is held to {DROP_LIMIT} mV. With several bias "
    f"cells a tail is measured from the one that gives the largest drop. The VB drop, which the same budget "
    f"holds, is not computed, as VB is a routed signal net.",
    "Pending rows: em:BLOCK:ITEM with the DEF's design name as BLOCK; rows that name a cell or a pattern "
    "are left to the cell check.",
)

Component = collections.namedtuple("Component", "name master x y orientation line")
Rail = collections.namedtuple("Rail", "net y left right width")
Strap = collections.namedtuple("Strap", "net x low high width")
Via = collections.namedtuple("Via", "net name x y line")
ViaShape = collections.namedtuple("ViaShape", "bottom cut top rows columns pitch origin")
Row = collections.namedtuple("Row", "name x y orientation sites step")
Entry = collections.namedtuple("Entry", "x current component what")


# DEF

def statements(path):
    """The statements of a DEF file as lists of (word, line number); END lines, which have no ;, stand alone."""
    if not os.path.isfile(path):
        raise em.EmError(f"no DEF at {path}")
    statement = []
    try:
        with open(path) as stream:
            for number, text in enumerate(stream, start=1):
                words = iter(text.split("#", 1)[0].split())
                for word in words:
                    if word == ";":
                        if not statement:
                            raise em.EmError(f"{path}:{number}: a ; with no statement before it")
                        yield statement
                        statement = []
                    elif word == "END" and not statement:
                        yield [(word, number), (next(words, ""), number)]
                    elif word == "PROPERTYDEFINITIONS" and not statement:
                        yield [(word, number)]
                    else:
                        statement.append((word, number))
    except (OSError, UnicodeDecodeError) as error:
        raise em.EmError(f"cannot read the DEF {path}: {error}")
    if statement:
        raise em.EmError(f"{path}:{statement[0][1]}: the statement is not closed by ;")


class Cursor:
    """One DEF statement, read word by word; every error names its line."""

    def __init__(self, path, statement):
        self.path, self.words, self.index = path, statement, 0

    def line(self):
        return self.words[min(self.index, len(self.words) - 1)][1]

    def fail(self, message):
        raise em.EmError(f"{self.path}:{self.line()}: {message}")

    def peek(self, ahead=0):
        index = self.index + ahead
        return self.words[index][0] if index < len(self.words) else None

    def word(self, what="a name"):
        if self.index >= len(self.words):
            self.fail(f"the statement ends where {what} is expected")
        self.index += 1
        return self.words[self.index - 1][0]

    def expect(self, keyword):
        if self.word(keyword) != keyword:
            self.index -= 1
            self.fail(f"{self.peek()} where {keyword} is expected")

    def integer(self, what="a number", previous=None):
        text = self.word(what)
        if text == "*" and previous is not None:
            return previous
        try:
            return int(text)
        except ValueError:
            self.index -= 1
            self.fail(f"{text} where {what} is expected")

    def done(self):
        if self.peek() is not None:
            self.fail(f"{self.peek()} is not read here")

    def point(self, last=None):
        self.expect("(")
        x = self.integer("x", last and last[0])
        y = self.integer("y", last and last[1])
        if self.peek() != ")":
            self.integer("an extension")
        self.expect(")")
        return x, y


class Block:
    """The placed cells, the rails, the straps and the via stacks of a routed DEF, in DEF units."""

    def __init__(self, path):
        self.path = path
        self.design, self.units = None, None
        self.components, self.straps, self.vias, self.pieces, self.rows = [], [], [], [], []
        self.upper_pieces = {layer: [] for layer in RAIL_LAYERS[1:]}
        self.via_shapes = {}
        self.ignored = 0
        self.read()
        self.rails = self.join_pieces()
        if not self.rails or not self.straps:
            raise em.EmError(f"{path}: the block has no {row.RAIL_LAYER} followpins or no {STRAP_LAYER} stripes")
        self.layers = self.stack_layers()

    def read(self):
        section, announced, count, ended, properties = None, 0, 0, False, False
        for statement in statements(self.path):
            cursor = Cursor(self.path, statement)
            head = cursor.word()
            if ended:
                cursor.fail("text after END DESIGN")
            elif properties:
                properties = not (head == "END" and cursor.word() == "PROPERTYDEFINITIONS")
            elif head == "PROPERTYDEFINITIONS":
                # its lines begin with object types such as DESIGN, so the section is skipped whole
                properties = True
            elif head == "END":
                name = cursor.word()
                if section is not None and name != section:
                    cursor.fail(f"END {name} inside {section}")
                if section is None and name in READ_SECTIONS:
                    cursor.fail(f"END {name} without the {name} line that opens it")
                if section is not None and count != announced:
                    cursor.fail(f"{name} holds {count} items, not the {announced} it announces")
                section, ended = None, name == "DESIGN"
            elif section is not None:
                if head != "-":
                    cursor.fail(f"{head} where an item of {section} is expected")
                getattr(self, READ_SECTIONS[section])(cursor)
                count += 1
            elif head in READ_SECTIONS:
                section, announced, count = head, cursor.integer("a count"), 0
                cursor.done()
            elif head == "DESIGN":
                self.design = cursor.word()
                cursor.done()
            elif head == "ROW":
                self.read_row(cursor)
            elif head == "UNITS":
                cursor.expect("DISTANCE")
                cursor.expect("MICRONS")
                self.units = cursor.integer("the units")
                cursor.done()
        if not ended:
            raise em.EmError(f"{self.path}: no END DESIGN, so the DEF is cut short")
        if self.design is None or not self.units:
            raise em.EmError(f"{self.path}: no DESIGN or no UNITS DISTANCE MICRONS")
        for via in self.vias:
            if via.name not in self.via_shapes:
                raise em.EmError(f"{self.path}:{via.line}: via {via.name} has no definition in VIAS")

    def read_row(self, cursor):
        name, _ = cursor.word(), cursor.word("a site")
        x, y = cursor.integer("x"), cursor.integer("y")
        orientation = cursor.word("an orientation")
        if orientation not in ORIENTATIONS:
            cursor.fail(f"orientation {orientation} is not one of {', '.join(ORIENTATIONS)}")
        cursor.expect("DO")
        sites = cursor.integer("a site count")
        cursor.expect("BY")
        if cursor.integer("a row count") != 1:
            cursor.fail(f"row {name} is more than one site high")
        cursor.expect("STEP")
        step = cursor.integer("a step")
        cursor.integer("a step")
        cursor.done()
        if sites < 1 or step < 1:
            cursor.fail(f"row {name} holds no sites")
        self.rows.append(Row(name, x, y, orientation, sites, step))

    def read_via(self, cursor):
        name = cursor.word()
        fields = {}
        while cursor.peek() is not None:
            cursor.expect("+")
            keyword = cursor.word()
            if keyword not in VIA_FIELDS:
                cursor.fail(f"+ {keyword} is not read in VIAS")
            read = cursor.word if keyword in ("VIARULE", "LAYERS") else cursor.integer
            fields[keyword] = [read() for _ in range(VIA_FIELDS[keyword])]
        if "LAYERS" not in fields or "ROWCOL" not in fields or min(fields["ROWCOL"]) < 1:
            cursor.fail(f"via {name} gives no LAYERS or no ROWCOL of its cut array")
        if name in self.via_shapes:
            cursor.fail(f"via {name} is defined twice")
        rows, columns = fields["ROWCOL"]
        pitch = fields["CUTSIZE"][0] + fields["CUTSPACING"][0] if "CUTSIZE" in fields and "CUTSPACING" in fields \
            else None
        self.via_shapes[name] = ViaShape(*fields["LAYERS"], rows, columns, pitch, fields.get("ORIGIN", (0, 0))[0])

    def read_component(self, cursor):
        line, name, master = cursor.line(), cursor.word(), cursor.word()
        place = None
        while cursor.peek() is not None:
            cursor.expect("+")
            status = cursor.word()
            if status not in ("PLACED", "FIXED"):
                cursor.fail(f"+ {status} is not read in COMPONENTS")
            x, y = cursor.point()
            orientation = cursor.word("an orientation")
            if orientation not in ORIENTATIONS:
                cursor.fail(f"orientation {orientation} is not one of {', '.join(ORIENTATIONS)}")
            place = (x, y, orientation)
        if place is None:
            cursor.fail(f"{name} is not placed")
        self.components.append(Component(name, master, *place, line))

    def read_special_net(self, cursor):
        net = cursor.word()
        while cursor.peek() == "(":
            cursor.word()
            cursor.word()
            cursor.word()
            cursor.expect(")")
        while cursor.peek() is not None:
            cursor.expect("+")
            keyword = cursor.word()
            if keyword == "USE":
                cursor.word()
            elif keyword in ("ROUTED", "FIXED", "COVER"):
                self.read_wiring(cursor, net)
            else:
                cursor.fail(f"+ {keyword} is not read in SPECIALNETS")

    def read_wiring(self, cursor, net):
        while True:
            line, layer = cursor.line(), cursor.word("a layer")
            width = cursor.integer("a width")
            shape = None
            if cursor.peek() == "+" and cursor.peek(1) == "SHAPE":
                cursor.index += 2
                shape = cursor.word("a shape")
            points, via = [], None
            while cursor.peek() not in (None, "+", "NEW"):
                if cursor.peek() == "(":
                    points.append(cursor.point(points[-1] if points else None))
                elif points and via is None:
                    via = cursor.word()
                else:
                    cursor.fail(f"{cursor.peek()} is not read in a special wire")
            if not points or (via is None and len(points) < 2) or (via and len(points) > 1):
                cursor.fail("a special wire is read as a path of two or more points, or one point and a via")
            if via:
                self.vias.append(Via(net, via, *points[0], line))
            for (x1, y1), (x2, y2) in zip(points, points[1:]):
                if layer in RAIL_LAYERS and shape == "FOLLOWPIN":
                    if y1 != y2:
                        cursor.fail(f"a {layer} followpin that does not run along x")
                    piece = Rail(net, y1, min(x1, x2), max(x1, x2), width)
                    (self.pieces if layer == row.RAIL_LAYER else self.upper_pieces[layer]).append(piece)
                elif layer == STRAP_LAYER and shape == "STRIPE":
                    if x1 != x2:
                        cursor.fail(f"a {layer} stripe that does not run along y")
                    self.straps.append(Strap(net, x1, min(y1, y2), max(y1, y2), width))
                else:
                    self.ignored += 1
            if cursor.peek() != "NEW":
                return
            cursor.word()

    def join_pieces(self, pieces=None, layer=row.RAIL_LAYER):
        """Followpins of one net at one y that overlap or touch, joined into one rail."""
        rails = {}
        named = "" if layer == row.RAIL_LAYER else f" {layer}"
        pieces = self.pieces if pieces is None else pieces
        for piece in sorted(pieces, key=lambda piece: (piece.net, piece.y, piece.left)):
            rail = rails.get((piece.net, piece.y))
            if rail and piece.left > rail.right:
                raise em.EmError(f"{self.path}: the {piece.net}{named} followpins at y {self.um(piece.y):.3f} um "
                                 f"leave a gap, which this check does not model")
            if rail:
                piece = Rail(rail.net, rail.y, rail.left, max(rail.right, piece.right), min(rail.width, piece.width))
            rails[(piece.net, piece.y)] = piece
        return rails

    def stack_layers(self):
        """The followpins of every rail from Metal1 up, as [(layer, Rail)] by (net, y)."""
        layers = {key: [(row.RAIL_LAYER, rail)] for key, rail in self.rails.items()}
        for index, layer in enumerate(RAIL_LAYERS[1:], start=1):
            for key, rail in sorted(self.join_pieces(self.upper_pieces[layer], layer).items()):
                below = layers.get(key, [])
                if len(below) != index:
                    raise em.EmError(f"{self.path}: the {key[0]} {layer} followpins at y {self.um(key[1]):.3f} um lie "
                                     f"over no {RAIL_LAYERS[len(below)]} followpin")
                below.append((layer, rail))
        return layers

    def um(self, value):
        return value / self.units


# CELL VIEWS

def read_sizes(paths):
    """Width and height (um) of every macro in the LEF files."""
    sizes = {}
    for path in paths:
        try:
            with open(path) as stream:
                text = "".join(line.split("#", 1)[0] for line in stream)
        except (OSError, UnicodeDecodeError) as error:
            raise em.EmError(f"cannot read the LEF {path}: {error}")
        macros = re.findall(r"\bMACRO\s+(\S+)(.*?)\bEND\s+\1(?!\S)", text, re.S)
        if not macros:
            raise em.EmError(f"{path}: no MACRO ... END")
        for name, body in macros:
            size = re.search(r"\sSIZE\s+(\d+(?:\.\d*)?)\s+BY\s+(\d+(?:\.\d*)?)\s+;", body)
            if size is None or name in sizes:
                raise em.EmError(f"{path}: macro {name} has no 'SIZE w BY h ;' or is given twice")
            sizes[name] = (float(size[1]), float(size[2]))
    return sizes


def read_entries(paths):
    """The entry probes of every cell, as (rail, x, current, what)."""
    entries = {}
    for path in paths:
        cell, probes = em.read_probes(path)
        if cell in entries:
            raise em.EmError(f"{path}: the probes of {cell} are given twice")
        entries[cell] = []
        for index, probe in enumerate(probes):
            probe = probe if isinstance(probe, dict) else {}
            what = probe.get("what") if isinstance(probe.get("what"), str) else f"probe {index + 1}"
            try:
                if probe.get("kind") not in em.KINDS:
                    raise em.EmError(f"unknown kind of probe {probe.get('kind')!r}")
                if probe["kind"] == "entry":
                    entries[cell].append(em.read_entry(probe, what))
            except em.EmError as error:
                raise em.EmError(f"{path}: {what}: {error}")
        if not entries[cell]:
            raise em.EmError(f"{path}: no entry probes")
    return entries


def read_pending(path, design):
    if not path:
        return em.Pending()
    return em.Pending([entry for entry in em.Pending.read(path).rows if entry[1] == design])


# MODEL

def place(component, size, rail, x, units):
    """Where an entry at x (um, in the cell) lies in the block, in DEF units."""
    width, height = size
    mirrored_x = component.orientation in ("FN", "S")
    mirrored_y = component.orientation in ("FS", "S")
    at_top = (rail == "VCC") != mirrored_y
    at_x = component.x + (width - x if mirrored_x else x) * units
    return at_x, component.y + (round(height * units) if at_top else 0)


class Flow:
    """The solution of one rail: the Metal1 potentials (mV above the strap) at its nodes and entries, the
    current of every stack, and the segments of every layer and the columns as arrays, from, to and
    current toward larger x (for a column, its x and its current upward)."""

    def __init__(self, places, metal1, off_nodes, stack, layers, columns):
        self.places, self.metal1, self.off_nodes = places, metal1, off_nodes
        self.stack, self.bounds, self.column_currents = stack, layers, columns

    @property
    def potential(self):
        return {**dict(zip(self.places, self.metal1.tolist())), **self.off_nodes}

    def at(self, x):
        """The Metal1 potential at a node or an entry."""
        if x in self.off_nodes:
            return self.off_nodes[x]
        return float(self.metal1[self.places.index(x)])

    @property
    def layers(self):
        return [list(zip(low.tolist(), high.tolist(), current.tolist())) for low, high, current in self.bounds]

    @property
    def segments(self):
        return self.layers[0]

    def largest(self, layer):
        """The segment of a layer that carries the most, as (current, from, to); of segments within the slack
        of the most, the first in x."""
        low, high, current = self.bounds[layer]
        if not len(current):
            first = min([self.places[0], *self.off_nodes])
            return 0.0, first, first
        size = numpy.abs(current)
        chosen = int(numpy.argmax(size >= size.max() / (1 + SLACK)))
        return float(size[chosen]), float(low[chosen]), float(high[chosen])


def stack_ohms(levels, corner):
    return corner.cut_scale * sum(corner.cuts[level] / cuts for level, cuts in levels.items())


class RailNetwork:
    """One rail at one corner, solved once for a unit current into every Metal1 node, so that any set of
    entries costs one product.

    layers are (left, right, resistance per unit of x) from Metal1 up, where Metal1 runs the whole rail;
    columns are (x, lower layer, ohm) joining a layer to the one above; stacks are {x: ohm from the top
    layer to the strap}. The nodes lie at the columns and stacks. An entry between two nodes of Metal1 is
    taken by its two neighbours in proportion to their distance, which leaves every node potential exact,
    and the current and potential inside the segment follow from the entry's place."""

    def __init__(self, layers, columns, stacks):
        self.places = sorted({x for x, _, _ in columns} | set(stacks))
        self.layers, self.columns, self.stacks = layers, columns, stacks
        index = {}
        for x in self.places:
            for layer, (left, right, _) in enumerate(layers):
                if not layer or left <= x <= right:
                    index[(layer, x)] = len(index)
        top = len(layers) - 1

        def node(layer, x):
            if (layer, x) not in index:
                raise em.EmError(f"a cut or stack at x {x} lies off the followpin of layer {layer + 1}")
            return index[(layer, x)]

        self.held = []
        links = []
        for layer, (_, _, ohms) in enumerate(layers):
            held = [x for x in self.places if (layer, x) in index]
            self.held.append((numpy.array(held, dtype=float), [index[(layer, x)] for x in held], ohms))
            links += [(index[(layer, low)], index[(layer, high)], 1 / (ohms * (high - low)))
                      for low, high in zip(held, held[1:])]
        joints = [(node(layer, x), node(layer + 1, x), ohms) for x, layer, ohms in columns]
        links += [(lower, upper, 1 / ohms) for lower, upper, ohms in joints]
        self.joints = tuple(numpy.array(part) for part in zip(*joints)) if joints else None
        self.grounds = [(node(top, x), ohms) for x, ohms in stacks.items()]
        if not self.grounds:
            raise em.EmError("the rail network is singular: no feed point holds part of it")

        # A dense solve does not fail on a network that is singular only to round-off, so the band
        # elimination checks its pivots first.
        solve_band(len(index), links, [(at, 1 / ohms) for at, ohms in self.grounds], [])

        matrix = numpy.zeros((len(index), len(index)))
        for a, b, conductance in links:
            matrix[a, a] += conductance
            matrix[b, b] += conductance
            matrix[a, b] -= conductance
            matrix[b, a] -= conductance
        for at, ohms in self.grounds:
            matrix[at, at] += 1 / ohms
        self.metal1 = self.held[0][1]
        units = numpy.zeros((len(index), len(self.metal1)))
        units[self.metal1, range(len(self.metal1))] = 1.0
        self.response = numpy.linalg.solve(matrix, units)
        self.lows, self.highs = numpy.array(self.places[:-1], dtype=float), numpy.array(self.places[1:], dtype=float)

    def solve(self, entries):
        """Potentials (mV above the strap) and currents (mA) with these entries as (x, current)."""
        places, ohms = self.places, self.layers[0][2]
        count = len(places)
        injected = numpy.zeros(count)
        inside = collections.defaultdict(list)
        before, after = [], []
        merged = collections.defaultdict(float)
        for x, current in entries:
            merged[x] += current
        for x, current in merged.items():
            at = bisect.bisect_left(places, x)
            if at < count and places[at] == x:
                injected[at] += current
            elif at == 0:
                before.append((x, current))
                injected[0] += current
            elif at == count:
                after.append((x, current))
                injected[-1] += current
            else:
                low, high = places[at - 1], places[at]
                injected[at - 1] += current * (high - x) / (high - low)
                injected[at] += current * (x - low) / (high - low)
                inside[at - 1].append((x, current))
        loaded = numpy.flatnonzero(injected)
        volts = self.response[:, loaded] @ injected[loaded]

        # Metal1, with the entries that lie off its nodes
        metal1 = volts[self.metal1]
        potential = {places[0]: float(metal1[0]), places[-1]: float(metal1[-1])}
        base = (metal1[:-1] - metal1[1:]) / (ohms * (self.highs - self.lows))
        extra = self.outside(sorted(before), places[0], potential, ohms, toward=1)
        for at in sorted(inside):
            low, high = places[at], places[at + 1]
            held = sorted(inside[at])
            current = float(base[at]) - sum(amount * (high - x) / (high - low) for x, amount in held)
            start, volt = low, float(metal1[at])
            for x, amount in held:
                extra.append((start, x, current))
                volt -= ohms * current * (x - start)
                potential[x] = volt
                start, current = x, current + amount
            extra.append((start, high, current))
        extra += self.outside(sorted(after, reverse=True), places[-1], potential, ohms, toward=-1)
        keep = numpy.ones(len(base), dtype=bool)
        keep[list(inside)] = False
        added = list(zip(*extra)) if extra else ([], [], [])
        low, high, current = (numpy.concatenate([part[keep], numpy.array(more, dtype=float)])
                              for part, more in zip((self.lows, self.highs, base), added))
        order = numpy.lexsort((high, low))
        layers = [(low[order], high[order], current[order])]

        for held, nodes, layer_ohms in self.held[1:]:
            drop = volts[nodes]
            layers.append((held[:-1], held[1:], (drop[:-1] - drop[1:]) / (layer_ohms * numpy.diff(held))))
        columns = (volts[self.joints[0]] - volts[self.joints[1]]) / self.joints[2] if self.joints else numpy.zeros(0)
        stack = {x: float(volts[at]) / ohms_stack for x, (at, ohms_stack) in zip(self.stacks, self.grounds)}
        potential.pop(places[0])
        potential.pop(places[-1], None)
        return Flow(places, metal1, potential, stack, layers, columns)

    @staticmethod
    def outside(entries, edge, potential, ohms, toward):
        """Segments and potentials of the entries beyond the outermost node, which send all their current to
        it; entries are taken from the far end in, and toward is +1 left of the node and -1 right of it."""
        segments, flowing = [], 0.0
        for (x, current), (following, _) in zip(entries, entries[1:] + [(edge, 0.0)]):
            flowing += current
            segments.append((min(x, following), max(x, following), toward * flowing))
        volt = potential[edge]
        for (low, high, current), (x, _) in zip(reversed(segments), reversed(entries)):
            volt += ohms * abs(current) * (high - low)
            potential[x] = volt
        return segments


def solve_band(size, links, grounds, injected):
    """Node potentials of a conductance network whose links join nodes a few places apart in their order.

    Gaussian elimination on the band, without pivoting, since the matrix is symmetric and diagonally
    dominant; a pivot that falls to round-off of its diagonal term means part of the network holds no
    ground."""
    width = max((abs(a - b) for a, b, _ in links), default=0)
    band = [[0.0] * (width + 1) for _ in range(size)]
    for a, b, conductance in links:
        low, high = min(a, b), max(a, b)
        band[low][0] += conductance
        band[high][0] += conductance
        band[low][high - low] -= conductance
    for node, conductance in grounds:
        band[node][0] += conductance
    right = [0.0] * size
    for node, current in injected:
        right[node] += current
    diagonal = [terms[0] for terms in band]

    # forward elimination
    for index in range(size):
        terms = band[index]
        pivot = terms[0]
        if pivot <= diagonal[index] * SINGULAR:
            raise em.EmError("the rail network is singular: no feed point holds part of it")
        for step in range(1, min(width, size - 1 - index) + 1):
            if terms[step]:
                factor = terms[step] / pivot
                below = band[index + step]
                for other in range(step, width + 1):
                    below[other - step] -= factor * terms[other]
                right[index + step] -= factor * right[index]

    # back substitution
    volts = [0.0] * size
    for index in reversed(range(size)):
        terms = band[index]
        total = right[index]
        for step in range(1, min(width, size - 1 - index) + 1):
            total -= terms[step] * volts[index + step]
        volts[index] = total / terms[0]
    return volts


def solve_rail(entries, stacks, ohms):
    """Potentials (mV above the strap) and currents (mA) of a Metal1 rail alone, from its entries as (x,
    current), its feed points as {x: ohm to the strap} and its resistance per unit of x (ohm). The segments
    are (from, to, current toward larger x)."""
    return RailNetwork([(None, None, ohms)], [], stacks).solve(entries)


def worst(values):
    """Index of the largest value; a later value must pass an earlier one by more than the slack."""
    found = 0
    for index, value in enumerate(values):
        if value > values[found] * (1 + SLACK):
            found = index
    return found


def corners_of(block):
    """The solves of a block: the rail corners, and the layer corners where a rail is doubled."""
    doubled = any(len(layers) > 1 for layers in block.layers.values())
    return CORNERS + (LAYER_CORNERS if doubled else ())


# REPORT

class Report:
    """Prints one line per item; a quiet report keeps the failures and the item nearest its limit only."""

    def __init__(self, design, pending, out, quiet=False):
        self.design, self.pending, self.out, self.quiet = design, pending, out, quiet
        self.failures = 0
        self.nearest = None       # (share of the limit, line) of the item nearest its limit
        self.faults = []

    def note(self, text):
        if not self.quiet:
            print(f"{self.design} {text}", file=self.out)

    def error(self, what, message):
        self.faults.append(f"{what:<32} ERROR {message}")
        self.note(self.faults[-1])
        self.failures += 1

    def item(self, what, measured, value, allowed, unit, basis, shortfall="SHORT"):
        good = value <= allowed * (1 + SLACK)
        text = (f"{what:<32} {measured:<52} {value:8.3f} {unit}  allowed {allowed:8.3f} {unit} ({basis})  "
                f"margin {allowed - value:+8.3f} {unit}  {'ok' if good else shortfall}")
        key = None if good else self.pending.listed(self.design, what)
        self.note(text + (f"  OPEN, listed as {key}" if key else ""))
        self.failures += not good and not key
        if not good and not key:
            self.faults.append(text)
        if unit == "mA" and (self.nearest is None or value / allowed > self.nearest[0] * (1 + SLACK)):
            self.nearest = (value / allowed, text)


def place_entries(block, sizes, cell_entries, report, components=None):
    """The entries of every component on the rail of their own net, by rail."""
    taken = {key: [] for key in block.rails}
    for component in block.components if components is None else components:
        if component.master not in sizes or component.master not in cell_entries:
            report.error(component.name, f"master {component.master} has no LEF macro or no probe file")
            continue
        for rail, x, current, what in cell_entries[component.master]:
            if not -em.POSITION_SLACK <= x <= sizes[component.master][0] + em.POSITION_SLACK:
                report.error(component.name, f"{what} lies at x {x:.3f} um, outside the cell")
                continue
            at_x, at_y = place(component, sizes[component.master], rail, x, block.units)
            found = block.rails.get((rail, at_y))
            slack = em.POSITION_SLACK * block.units
            if found is None or not found.left - slack <= at_x <= found.right + slack:
                report.error(component.name, f"{what} at ({block.um(at_x):.3f}, {block.um(at_y):.3f}) lands on "
                                             f"no {rail} rail")
                continue
            taken[(rail, at_y)].append(Entry(at_x, current, component, what))
    return taken


Grid = collections.namedtuple("Grid", "feeds columns networks")   # networks: the solved rails, by rail and corner


def feed_points(block, report):
    """The complete via stacks that join a rail's top layer to one strap of the same net, as {x: (cuts by
    level, strap)} by rail, and the columns of cuts that join the layers of a doubled rail, as [(x, lower
    layer, cut level, cuts)] by rail."""
    stacks = collections.defaultdict(dict)
    columns = collections.defaultdict(list)
    for via in block.vias:
        shape = block.via_shapes[via.name]
        names = [layer for layer, _ in block.layers.get((via.net, via.y), [])]
        what = f"{via.net} stack x={block.um(via.x):.3f} y={block.um(via.y):.3f}"
        if shape.bottom in names and shape.top in names:
            lower = names.index(shape.bottom)
            if names.index(shape.top) != lower + 1 or shape.cut not in STACK:
                report.error(what, f"via {via.name} (line {via.line}) joins {shape.bottom} to {shape.top} through "
                                   f"{shape.cut}, which are not neighbouring layers of the rail")
                continue
            if shape.columns > 1 and shape.pitch is None:
                report.error(what, f"via {via.name} (line {via.line}) gives no CUTSIZE or CUTSPACING to place its "
                                   f"columns")
                continue
            for column in range(shape.columns):
                x = via.x + shape.origin + (column - (shape.columns - 1) / 2) * (shape.pitch or 0)
                layers = block.layers[(via.net, via.y)][lower:lower + 2]
                if not all(rail.left <= x <= rail.right for _, rail in layers):
                    report.error(what, f"a column of via {via.name} (line {via.line}) at x {block.um(x):.3f} lies "
                                       f"off the {shape.bottom} or {shape.top} followpin")
                    break
                columns[(via.net, via.y)].append((x, lower, shape.cut, shape.rows))
        elif shape.cut not in STACK:
            report.error(what, f"via {via.name} (line {via.line}) cuts {shape.cut}, which is no level of the stack")
        elif shape.cut in stacks[(via.net, via.x, via.y)]:
            report.error(what, f"via {via.name} (line {via.line}) is a second {shape.cut} at the same point")
        else:
            stacks[(via.net, via.x, via.y)][shape.cut] = shape.rows * shape.columns

    feeds = collections.defaultdict(dict)
    for (net, x, y), levels in sorted(stacks.items()):
        what = f"{net} stack x={block.um(x):.3f} y={block.um(y):.3f}"
        layers = block.layers.get((net, y))
        needed = STACK[len(layers) - 1:] if layers else STACK
        missing = [level for level in needed if level not in levels]
        extra = [level for level in levels if level not in needed]
        rail = layers[-1][1] if layers else None
        straps = [index for index, strap in enumerate(block.straps) if strap.net == net
                  and abs(strap.x - x) <= strap.width / 2 and strap.low <= y <= strap.high]
        if missing:
            report.error(what, f"the via stack has no {', '.join(missing)}")
        elif rail is None or not rail.left <= x <= rail.right:
            report.error(what, f"the via stack lands on no {net} rail")
        elif extra:
            report.error(what, f"the via stack holds {', '.join(extra)} below the rail's top layer, "
                               f"{layers[-1][0]}")
        elif len(straps) != 1:
            report.error(what, f"the via stack lies on {len(straps)} {net} straps, not one")
        else:
            feeds[(net, y)][x] = (levels, straps[0])
    return Grid(feeds, columns, {})


def check_drop(block, cell_entries, taken, flows, report, corners, components):
    """The VEE potential at every tail's foot less that at the foot of the bias cell, in every solve."""
    for component in components:
        if component.master == BIAS_MASTER and component.master in cell_entries and not any(
                rail == "VEE" and FOOT in what for rail, _, _, what in cell_entries[component.master]):
            report.error(component.name, f"the bias cell has no {FOOT} entry on VEE to measure the drop from")

    references, tails = [], []
    for key, entries in sorted(taken.items()):
        for entry in entries:
            if key[0] != "VEE" or FOOT not in entry.what:
                continue
            label = f"{entry.component.name} {entry.what}"
            if key not in flows:
                report.error("VEE drop", f"{label} lies on a rail that is not solved")
                continue
            potentials = [flow.at(entry.x) for flow in flows[key]]
            (references if entry.component.master == BIAS_MASTER else tails).append((label, potentials))
    if not tails:
        report.note(f"VEE drop: no tail foot to measure, {BIAS_MASTER} {FOOT} feet: {len(references)}")
        return
    if not references:
        report.error("VEE drop", f"tail {FOOT} feet: {len(tails)}, and no {BIAS_MASTER} {FOOT} foot to measure them "
                                 f"from")
        return

    largest = None
    for label, potentials in tails:
        drops = [[tail - reference for tail, reference in zip(potentials, base)] for _, base in references]
        chosen = worst([max(abs(drop) for drop in corner_drops) for corner_drops in drops])
        report.note(f"VEE drop {label} from {references[chosen][0]}: " +
                    ", ".join(f"{drop:+.3f} mV {corner.name}" for drop, corner in zip(drops[chosen], corners)))
        for drop, corner in zip(drops[chosen], corners):
            if largest is None or abs(drop) > largest[0] * (1 + SLACK):
                largest = (abs(drop), f"{label}, {corner.name}")
    report.item("VEE drop", largest[1], largest[0], DROP_LIMIT, "mV", "design review C8")


def network(block, key, grid, corner):
    """The rail's network at the corner, built once for every placement on the same grid."""
    if (key, corner.name) not in grid.networks:
        rail, layers, columns = block.rails[key], block.layers[key], grid.columns[key]
        spans = [(None, None, corner.scale * corner.sheet / rail.width)]
        spans += [(piece.left, piece.right, corner.upper_scale * corner.upper / piece.width) for _, piece in layers[1:]]
        joints = [(x, lower, corner.cut_scale * corner.cuts[cut] / cuts) for x, lower, cut, cuts in columns]
        stacks = {x: stack_ohms(levels, corner) for x, (levels, _) in grid.feeds[key].items()}
        try:
            grid.networks[(key, corner.name)] = RailNetwork(spans, joints, stacks)
        except em.EmError as error:
            grid.networks[(key, corner.name)] = error
    found = grid.networks[(key, corner.name)]
    if isinstance(found, em.EmError):
        raise found
    return found


def check_rail(block, key, entries, grid, corners, report):
    """Solve one rail at every corner and report its layers, columns, ends and via stacks; returns the flows,
    or None where the rail cannot be solved."""
    um, share = block.um, f"{round(100 * row.EM_USE)} %"
    rail = block.rails[key]
    layers = block.layers[key]
    name = f"{rail.net} rail y={um(rail.y):.3f}"
    points = sorted(grid.feeds[key])
    columns = grid.columns[key]
    listed = "".join(f", {entry.component.name} {entry.what} {entry.current:.3f} mA at x {um(entry.x):.3f}"
                     for entry in entries)
    upper = "".join(f", {layer} {um(piece.width):.3f} um x {um(piece.left):.3f} to {um(piece.right):.3f}"
                    for layer, piece in layers[1:])
    if columns and not report.quiet:
        counts = collections.Counter((cut, cuts) for _, _, cut, cuts in columns)
        upper += "".join(f", {count} {cut} columns of {cuts} cuts" for (cut, cuts), count in sorted(counts.items()))
    report.note(f"{name} x {um(rail.left):.3f} to {um(rail.right):.3f}, {row.RAIL_LAYER} {um(rail.width):.3f} "
                f"um{upper}, feed points: {len(points)}, entries taken: {len(entries) or 'none'}{listed}")
    if not points:
        report.error(name, "no feed point joins the rail to a strap")
        return None
    try:
        flows = [network(block, key, grid, corner).solve([(entry.x, entry.current) for entry in entries])
                 for corner in corners]
    except em.EmError as error:
        report.error(name, str(error))
        return None

    if entries:
        for index, (layer, piece) in enumerate(layers):
            largest = [flow.largest(index) for flow in flows]
            chosen = worst([found[0] for found in largest])
            current, low, high = largest[chosen]
            report.item(name if not index else f"{name} {layer}", f"{layer} {um(piece.width):.3f} um, x {um(low):.3f} "
                        f"to {um(high):.3f}, {corners[chosen].name}", current, row.em_current(layer, um(piece.width)),
                        "mA", share)
        if ("capacity", key) not in grid.networks:
            levels = {cut for _, _, cut, _ in columns}
            grid.networks[("capacity", key)] = (
                numpy.array([row.em_current(cut, cuts=cuts) for _, _, cut, cuts in columns]),
                {cut: numpy.array([found == cut for _, _, found, _ in columns]) for cut in levels})
        capacity, levels = grid.networks[("capacity", key)]
        for cut, level in sorted(levels.items()):
            uses = [numpy.where(level, numpy.abs(flow.column_currents) / capacity, -1.0) for flow in flows]
            chosen = worst([float(use.max()) for use in uses])
            at = int(numpy.argmax(uses[chosen] >= uses[chosen].max() / (1 + SLACK)))
            x, _, _, cuts = columns[at]
            report.item(f"{name} {cut}", f"{cut} column of {cuts} cuts at x {um(x):.3f}, {corners[chosen].name}",
                        abs(float(flows[chosen].column_currents[at])), float(capacity[at]), "mA", share)
    for end, edge, feed in (("left", rail.left, points[0]), ("right", rail.right, points[-1])):
        report.item(f"{name} {end} end", f"end x {um(edge):.3f}, feed x {um(feed):.3f}", um(abs(feed - edge)),
                    row.STRAP_PITCH / 2, "um", "half the strap pitch", "TOO FAR")
    for x in points:
        levels, strap = grid.feeds[key][x]
        weakest = min(levels, key=lambda level: row.em_current(level, cuts=levels[level]))
        currents = [flow.stack[x] for flow in flows]
        chosen = worst(currents)
        report.item(f"{rail.net} stack x={um(x):.3f} y={um(rail.y):.3f}", f"{weakest} {levels[weakest]} cuts, "
                    f"the weakest level, {corners[chosen].name}", currents[chosen],
                    row.em_current(weakest, cuts=levels[weakest]), "mA", share)
    return flows


def check_grid(block, sizes, cell_entries, report, components=None, grid=None, drop=True):
    """Every rail, row end, via stack and strap of the block with the components given (the block's own
    by default), and the VEE drop."""
    components = block.components if components is None else components
    corners = corners_of(block)
    share = f"{round(100 * row.EM_USE)} %"
    taken = place_entries(block, sizes, cell_entries, report, components)
    grid = grid or feed_points(block, report)
    flows = {}
    strap_current = [[0.0] * len(block.straps) for _ in corners]
    strap_feeds = [0] * len(block.straps)

    # rails, their ends and their via stacks
    for key in sorted(block.rails):
        found = check_rail(block, key, sorted(taken[key]), grid, corners, report)
        if found is None:
            continue
        flows[key] = found
        for x, (_, strap) in grid.feeds[key].items():
            for total, flow in zip(strap_current, found):
                total[strap] += flow.stack[x]
            strap_feeds[strap] += 1

    # straps
    for index, strap in enumerate(block.straps):
        currents = [total[index] for total in strap_current]
        chosen = worst(currents)
        report.item(f"{strap.net} strap x={block.um(strap.x):.3f}", f"{STRAP_LAYER} {block.um(strap.width):.3f} um, "
                    f"feed points: {strap_feeds[index]}, {corners[chosen].name}", currents[chosen],
                    row.em_current(STRAP_LAYER, block.um(strap.width)), "mA", share)

    if drop:
        check_drop(block, cell_entries, taken, flows, report, corners, components)
    return corners


def check_block(def_path, lef_paths, probe_paths, pending_path=None, out=None):
    """Print one line per rail, rail end, via stack, strap and tail; returns the number of failures."""
    out = out or sys.stdout
    try:
        block = Block(def_path)
        sizes = read_sizes(lef_paths)
        cell_entries = read_entries(probe_paths)
        pending = read_pending(pending_path, block.design)
    except em.EmError as error:
        print(f"ERROR {error}", file=out)
        print("block EM not checked: an input could not be read", file=out)
        return 1
    report = Report(block.design, pending, out)
    corners = check_grid(block, sizes, cell_entries, report)

    for key in pending.unused():
        report.error("pending", f"row {key} matches no shortfall: remove it")
    report.note(f"block EM at {round(100 * row.EM_USE)} % of the SG13G2 105 C figures, rails solved at "
                f"{len(corners)} corners of resistance ({', '.join(corner.name for corner in corners)}) with ideal "
                f"straps: {len(block.rails)} rails, {len(block.straps)} straps, {block.ignored} other special wires "
                f"not read; {report.failures} shortfall(s) or unmeasured item(s), {pending.opened} open shortfall(s) "
                f"listed in the pending list")
    for rule in RULES:
        print(rule, file=out)
    return report.failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bottomrail.block_em",
                                     description="EM check of the rails, via stacks and straps of a routed block, "
                                                 "and its VEE drop")
    parser.add_argument("--def", dest="def_path", required=True, help="the routed block's DEF")
    parser.add_argument("--lef", action="append", required=True, help="a cell LEF, once per master")
    parser.add_argument("--probes", action="append", required=True, help="the EM probes of a master")
    parser.add_argument("--pending", help="the project's pending list, whose em:BLOCK: rows are open shortfalls")
    args = parser.parse_args(argv)
    return 1 if check_block(args.def_path, args.lef, args.probes, args.pending) else 0


if __name__ == "__main__":
    sys.exit(main())
