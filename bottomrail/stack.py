import math

import klayout.db as db

from bottomrail import floorplan, row
from bottomrail.cell import Context, Parameter
from bottomrail.devices import ParameterError, rppd_body, snap
from bottomrail.tail import LANDING, Tail, collector_landing, tail_wire_width
from bottomrail.wiring import VIA_ENCLOSURE, VIA_SIZE, VIA_SPACE

LARGE_ARRAY = 3               # rows and columns above which V1.b1 asks for a wider space
LINK_WIDTH = 0.3              # base wires
SIDE_JOG = 0.775              # from the outer end of a base strip to the feedback wire beside it


def shared_parameters(lower, lower_pair, upper_pairs):
    """The tail, load and width parameters of a cell drawn on the stack, in the order of its dialog."""
    return {
        "nx_tail": Parameter(1, 1, 10, integer=True,
                             about=f"emitters of the tail source, which stands between the {lower_pair} devices "
                                   f"({lower}); the {upper_pairs} pairs move apart until both fit"),
        "i_tail": Parameter(0.875, 0.2, 0.9, "mA",
                            about="largest tail current over the corners, which sizes the wires; above 0.9 mA "
                                  "the collector bar of an Nx = 1 tail source, five square cuts, carries less "
                                  "than the tail's share of the EM figure (i_tail with nx_tail)"),
        "r_load": Parameter(285.7, 133.0, 1000.0, "ohm",
                            about=f"load resistance; at 1.5 um wide 133 ohm gives the shortest rppd body, and a "
                                  f"load too long for the space above the output bus hangs beside the "
                                  f"{upper_pairs} pairs, whose height holds a body of 6.78 um (r_load with w_load)"),
        "w_load": Parameter(1.5, 1.32, 4.0, "um", grid=0.01,
                            about="load width; under 1.32 um the contact bars hold three square cuts, less than "
                                  "the tail current (w_load with i_tail)"),
        "r_deg": Parameter(341.0, 100.0, 855.0, "ohm",
                           about="degeneration resistance; at 2 um wide 100 ohm gives the shortest rppd "
                                 "body and 855 ohm the longest that fits beside the lower row (r_deg with w_deg)"),
        "w_deg": Parameter(2.0, 1.66, 4.0, "um", grid=0.01,
                           about="degeneration width; under 1.66 um the contact bars hold four square cuts, less "
                                 "than the tail current at the tail's share of the EM figure (w_deg with i_tail)"),
        "width": Parameter(0.0, 0.0, 480.0, "um", grid=row.SITE_WIDTH,
                           about="0 for the narrowest, which the other parameters set; any other width must be "
                                 "at least that"),
    }

def latch_parameters():
    """The parameters of one latch stack: clock, track and latch pairs, with the shared tail and loads."""
    return {
        "nx_lower": Parameter(1, 1, 10, integer=True,
                              about="emitters of each clock-pair device; the clock pair shares the lower row with "
                                    "the tail (nx_tail), and the upper pairs move apart until both fit, so the "
                                    "cell widens with nx_lower and nx_tail together"),
        "nx_track": Parameter(1, 1, 10, integer=True, about="emitters of each track-pair device"),
        "nx_latch": Parameter(1, 1, 10, integer=True, about="emitters of each latch-pair device"),
        **shared_parameters("nx_lower", "clock-pair", "upper"),
    }


class Pair:
    """A differential pair: its two device names, the parameter that sets their Nx and their base pins."""

    def __init__(self, left, right, nx, pins=()):
        self.left = left
        self.right = right
        self.nx = nx
        self.pins = pins


class Stack:
    """Two upper pairs over a lower pair, with the tail source between the lower devices.

    The left device of each upper pair has its collector on the left load (output out_n), the
    right device on the right load (output out). The lower pair's left device feeds the first
    upper pair, its right device the second. The tail and the loads are named with the tag after
    their X (XMQS, XMRL1 for tag M)."""

    def __init__(self, context, p, upper, lower, out, out_n, tag="", framed=True, output_pins=True):
        self.context = context
        self.p = p
        self.out = out
        self.out_n = out_n
        self.framed = framed            # False for a stack that shares the frame of a larger cell
        self.output_pins = output_pins
        self.pin_points = {}
        wiring, devices, cell = context.wiring, context.devices, context.cell
        first, second = upper
        self.first, self.second, self.lower = first, second, lower
        self.load_m1 = max(0.6, round(p["i_tail"] / row.em_current("Metal1", 1.0) + 0.005, 2))
        self.load_m2 = max(0.5, round(p["i_tail"] / row.em_current("Metal2", 1.0) + 0.005, 2))
        self.bar = tail_wire_width("Metal2", p["i_tail"])
        self.load_cuts = math.ceil(p["i_tail"] / row.em_current("Via1", cuts=1) - 1e-9)

        if row.em_current("rppd", p["w_load"]) < p["i_tail"] - 1e-9:
            raise ParameterError(f"parameter w_load = {p['w_load']} um carries less than i_tail = {p['i_tail']} mA "
                                 f"at the wire share of the rppd EM figure")

        # TOP ROW OF PAIRS AND LOADS
        self.load_outline = p["w_load"] + 2 * floorplan.RPPD_MARGIN_X
        widths = ([self.load_outline] + [floorplan.npn_width(p[first.nx])] * 2 + [floorplan.npn_width(p[second.nx])] * 2
                  + [self.load_outline])
        x_rl_n, x_a1, x_a2, x_b1, x_b2, x_rl = floorplan.row_centres(widths, floorplan.EDGE_GAP)

        # LOWER PAIR AND TAIL
        # Each lower device stays centred under its upper pair. Where the lower pair and the tail are
        # wider than the upper pairs, the pairs move right (shift) and apart (spread) to make room.
        lower_outline = floorplan.npn_width(p[lower.nx])
        tail_outline = floorplan.npn_width(p["nx_tail"])
        shift = max(0.0, floorplan.EDGE_GAP + lower_outline / 2 - (x_a1 + x_a2) / 2)
        spread = max(0.0, lower_outline + tail_outline + 2 * floorplan.DEVICE_GAP - ((x_b1 + x_b2) - (x_a1 + x_a2)) / 2)
        shift, spread = floorplan.snap_up(shift), floorplan.snap_up(spread)
        x_a1, x_a2 = x_a1 + shift, x_a2 + shift
        x_b1, x_b2, x_rl = (x + shift + spread for x in (x_b1, x_b2, x_rl))
        x_c1 = (x_a1 + x_a2) / 2
        x_c2 = (x_b1 + x_b2) / 2
        x_tail = (x_c1 + x_c2) / 2

        bottom_y, top_y = floorplan.BOTTOM_ROW_Y, floorplan.TOP_ROW_Y
        self.a1 = devices.npn(cell, first.left, p[first.nx], floorplan.npn_origin(x_a1, p[first.nx]), top_y)
        self.a2 = devices.npn(cell, first.right, p[first.nx], floorplan.npn_origin(x_a2, p[first.nx]), top_y)
        self.b1 = devices.npn(cell, second.left, p[second.nx], floorplan.npn_origin(x_b1, p[second.nx]), top_y)
        self.b2 = devices.npn(cell, second.right, p[second.nx], floorplan.npn_origin(x_b2, p[second.nx]), top_y)
        self.c1 = devices.npn(cell, lower.left, p[lower.nx], floorplan.npn_origin(x_c1, p[lower.nx]), bottom_y)
        self.c2 = devices.npn(cell, lower.right, p[lower.nx], floorplan.npn_origin(x_c2, p[lower.nx]), bottom_y)
        self.tail = Tail(context, f"X{tag}QS", f"X{tag}RDEG", p["nx_tail"], p["r_deg"], p["w_deg"], p["i_tail"],
                         x_tail, self.c2.bbox.right + floorplan.DEVICE_GAP)

        # LOADS
        # The out_n bus clears the collector strips, and each load sits just above it with its head in
        # the VCC rail. A load too long for that hangs from the top of the cell instead, down beside the
        # upper pairs, and a riser joins its foot to the bus.
        strip_top = max(device["C"].top for device in (self.a1, self.a2, self.b1, self.b2))
        self.bus_bottom = strip_top + 0.25
        self.out_n_y = self.bus_bottom + self.load_m1 / 2
        self.out_y = self.out_n_y
        length = rppd_body(p["r_load"], p["w_load"], "r_load", "w_load")
        load_y = self.bus_bottom + self.load_m1
        highest = snap(row.CELL_HEIGHT - floorplan.EDGE_GAP - floorplan.RPPD_MARGIN_Y - length)
        self.hanging = load_y > highest + 1e-6
        if self.hanging:
            load_y = highest
            if load_y < floorplan.TOP_ROW_Y + floorplan.NPN_BOTTOM + floorplan.RPPD_MARGIN_Y - 1e-6:
                raise ParameterError(f"parameter r_load = {p['r_load']} ohm at w_load = {p['w_load']} um is too "
                                     f"long ({length} um) for the load column beside the upper pairs")
        self.load_n = devices.rppd(cell, f"X{tag}RL2", p["r_load"], p["w_load"], x_rl_n - p["w_load"] / 2, load_y)
        self.load = devices.rppd(cell, f"X{tag}RL1", p["r_load"], p["w_load"], x_rl - p["w_load"] / 2, load_y)
        self.riser_m1 = max(self.load_n["1"].width(), self.load_m1)

        width = floorplan.cell_width(max(x_rl + self.load_outline / 2, self.tail.right))
        self.frame = context.frame(width, p["width"])
        self.tracks = row.pin_tracks(self.frame.width)

    def draw(self):
        wiring, p = self.context.wiring, self.p
        a1, a2, b1, b2, c1, c2 = self.a1, self.a2, self.b1, self.b2, self.c1, self.c2
        if self.framed:
            self.frame.draw()
        self.tail.draw_wires()

        # LOAD HEADS TO VCC
        rail_bottom = row.CELL_HEIGHT - row.RAIL_WIDTH / 2
        for load in (self.load_n, self.load):
            head = load["2"]
            if head.top < rail_bottom + 0.1:
                wiring.rect("Metal1", head.left, head.bottom, head.right, rail_bottom + 0.1)

        # OUT_N BUS ON METAL1
        foot = self.load_n["1"]
        wiring.hwire("Metal1", foot.left, b1["C"].right, self.out_n_y, self.load_m1)
        if self.hanging:
            wiring.vwire("Metal1", foot.center().x, min(foot.bottom, self.bus_bottom), self.out_n_y, self.riser_m1)
        for device in (a1, b1):
            strip = device["C"]
            wiring.rect("Metal1", strip.left, strip.bottom, strip.right, self.out_n_y)

        # OUT BUS ON METAL2
        for device in (a2, b2):
            strip = device["C"]
            cuts = wiring.vias("Via1", strip.left, strip.bottom, strip.right, strip.top, enclosure=(0.05, 0.025))
            if cuts < self.load_cuts:
                raise ParameterError(f"{device.name}: {cuts} Via1 on its collector carry less than "
                                     f"{p['i_tail']} mA")
            wiring.vwire("Metal2", strip.center().x, strip.bottom, self.out_y + self.load_m2 / 2, self.load_m2)
        foot = self.load["1"]
        self.foot_pad = self.load_foot_pad(foot)
        wiring.hwire("Metal2", a2["C"].center().x - self.load_m2 / 2, foot.right, self.out_y, self.load_m2)
        if self.hanging:
            wiring.rect("Metal2", foot.left, self.foot_pad.bottom, foot.right, self.out_y + self.load_m2 / 2)
        else:
            wiring.rect("Metal2", foot.left, min(foot.bottom, self.out_y - self.load_m2 / 2), foot.right, foot.top)

        # UPPER EMITTERS TO LOWER PAIR
        for left, right, lower_device in ((a1, a2, c1), (b1, b2, c2)):
            wiring.hwire("Metal2", left["E"].center().x, right["E"].center().x, floorplan.TOP_ROW_Y, self.bar)
            landing = collector_landing(wiring, lower_device, p["i_tail"], tail=False)
            wiring.vwire("Metal2", lower_device["C"].center().x, landing, floorplan.TOP_ROW_Y, self.bar)

        # LOWER-PAIR EMITTERS TO THE TAIL
        self.tail.join_pair(c1, c2)

        # PINS
        for pair, left, right in ((self.first, a1, a2), (self.second, b1, b2), (self.lower, c1, c2)):
            if pair.pins:
                self.base_pin(pair.pins[0], left)
                self.base_pin(pair.pins[1], right)
        if self.output_pins:
            x = floorplan.nearest_track(a2["C"].center().x + 1.5, self.tracks)
            self.frame.signal_pin(self.out, x, self.out_y)
            x = floorplan.nearest_track(a1["C"].center().x, self.tracks)
            wiring.via_at("Via1", x, self.out_n_y)
            self.frame.signal_pin(self.out_n, x, self.out_n_y)

        self.record_probes()

    def cross_couple(self):
        """Joins the bases of the second pair to the outputs, the left one to out and the right one to
        out_n, which makes it the latch pair."""
        wiring = self.context.wiring
        left, right = self.b1["B"], self.b2["B"]

        # OUT ON METAL2
        drop_to_base(wiring, left, self.out_y)

        # OUT_N ON METAL1
        x_drop = right.right + SIDE_JOG
        wiring.hwire("Metal1", self.b1["C"].right, x_drop + LINK_WIDTH / 2, self.out_n_y, self.load_m1)
        wiring.vwire("Metal1", x_drop, right.bottom, self.out_n_y, LINK_WIDTH)
        wiring.rect("Metal1", right.left, right.bottom, x_drop + LINK_WIDTH / 2, right.top)

    def load_foot_pad(self, foot):
        """Metal1 below the foot of the out load, deep enough for the Via1 rows of its current."""
        wiring = self.context.wiring
        pitch = VIA_SIZE + VIA_SPACE
        columns = max(1, int(math.floor((foot.width() - 2 * VIA_ENCLOSURE + VIA_SPACE) / pitch + 1e-9)))
        rows = math.ceil(self.load_cuts / columns)
        height = max(foot.height(), round(rows * pitch - VIA_SPACE + 2 * VIA_ENCLOSURE, 6))
        bottom = foot.top - height
        if self.hanging:
            floor = floorplan.TOP_ROW_Y + floorplan.NPN_BOTTOM
        else:
            floor = max(device["C"].top for device in (self.a1, self.a2, self.b1, self.b2))
        if (rows > LARGE_ARRAY and columns > LARGE_ARRAY) or bottom < floor:
            raise ParameterError(f"parameter w_load = {self.p['w_load']} um leaves no room under the foot of "
                                 f"{self.load.name} for the Via1 of {self.p['i_tail']} mA")
        pad = wiring.rect("Metal1", foot.left, bottom, foot.right, foot.top)
        if wiring.vias("Via1", pad.left, pad.bottom, pad.right, pad.top) < self.load_cuts:
            raise ParameterError(f"{self.load.name}: its foot holds fewer than {self.load_cuts} Via1")
        return pad

    def record_probes(self):
        """EM probes of every branch: loads and output buses at the wire share, the rest at the tail share."""
        probes, p = self.context.probes, self.p
        current = p["i_tail"]
        a1, a2, b1, b2, c1, c2 = self.a1, self.a2, self.b1, self.b2, self.c1, self.c2
        probes.rail_total("VCC", current)
        probes.rail_total("VEE", current)

        # LOADS
        rail_bottom = row.CELL_HEIGHT - row.RAIL_WIDTH / 2
        for load in (self.load_n, self.load):
            head, foot = load["2"], load["1"]
            probes.rail_entry("VCC", f"{load.name} head", head.center().x, current)
            probes.cuts(f"{load.name} head Cont", "Cont", head, current)
            if head.center().y < rail_bottom:
                probes.wire(f"{load.name} head to VCC", "Metal1", head.center().x,
                            (head.center().y + rail_bottom) / 2, "y", current)
            probes.rppd(load.name, head.center().x, (foot.top + head.bottom) / 2, current)
            probes.cuts(f"{load.name} foot Cont", "Cont", foot, current)
        probes.cuts(f"{self.load.name} foot Via1", "Via1", self.foot_pad, current)

        # OUT_N ON METAL1
        bus_bottom = self.out_n_y - self.load_m1 / 2
        foot = self.load_n["1"]
        if self.hanging and foot.top < bus_bottom:
            probes.wire(f"{self.load_n.name} foot up to {self.out_n}", "Metal1", foot.center().x,
                        (foot.top + bus_bottom) / 2, "y", current)
        probes.wire(f"{self.out_n} bus to {a1.name}", "Metal1", (foot.right + a1["C"].left) / 2, self.out_n_y,
                    "x", current)
        probes.wire(f"{self.out_n} bus {a1.name} to {b1.name}", "Metal1", (a1["C"].right + b1["C"].left) / 2,
                    self.out_n_y, "x", current)
        for device in (a1, b1):
            strip = device["C"]
            probes.wire(f"{device.name} collector to {self.out_n}", "Metal1", strip.center().x,
                        (strip.top + bus_bottom) / 2, "y", current)

        # OUT ON METAL2
        half = self.load_m2 / 2
        foot = self.load["1"]
        if self.hanging and foot.top < self.out_y - half:
            probes.wire(f"{self.load.name} foot up to {self.out}", "Metal2", foot.center().x,
                        (foot.top + self.out_y - half) / 2, "y", current)
        probes.wire(f"{self.out} bus to {b2.name}", "Metal2", (b2["C"].center().x + half + self.foot_pad.left) / 2,
                    self.out_y, "x", current)
        probes.wire(f"{self.out} bus {a2.name} to {b2.name}", "Metal2",
                    (a2["C"].center().x + b2["C"].center().x) / 2, self.out_y, "x", current)
        for device in (a2, b2):
            strip = device["C"]
            probes.cuts(f"{device.name} collector Via1", "Via1", strip, current)
            probes.wire(f"{device.name} collector to {self.out}", "Metal2", strip.center().x,
                        (strip.top + self.out_y - half) / 2, "y", current)
        for device in (a1, a2, b1, b2):
            probes.cuts(f"{device.name} collector Cont", "Cont", device["C"], current)

        # UPPER-PAIR EMITTERS
        # Each side carries the whole tail current while it is on.
        half = self.bar / 2
        for left, right, lower_device in ((a1, a2, c1), (b1, b2, c2)):
            x_drop = lower_device["C"].center().x
            for device in (left, right):
                probes.cuts(f"{device.name} emitter Via1", "Via1", device["E"], current)
            x_left = (left.layer_box("Metal2").right + x_drop - half) / 2
            x_right = (right.layer_box("Metal2").left + x_drop + half) / 2
            probes.wire(f"{left.name} emitter bar", "Metal2", x_left, floorplan.TOP_ROW_Y, "x", current)
            probes.wire(f"{right.name} emitter bar", "Metal2", x_right, floorplan.TOP_ROW_Y, "x", current)
            probes.wire(f"{left.name} and {right.name} down to {lower_device.name}", "Metal2", x_drop,
                        (lower_device["C"].top + LANDING + floorplan.TOP_ROW_Y - half) / 2, "y", current)

    def base_pin(self, name, device):
        """A Metal2 pin on the nearest track under a base strip, joined by Metal1 and one Via1."""
        wiring = self.context.wiring
        base = device["B"]
        x = floorplan.nearest_track(base.center().x, self.tracks)
        y = base.bottom - 0.55
        wiring.rect("Metal1", min(base.left, x - 0.2), y - 0.2, max(base.right, x + 0.2), base.top)
        wiring.via_at("Via1", x, y)
        self.frame.signal_pin(name, x, y - 0.2)
        self.pin_points[name] = (x, y)


def drop_to_base(wiring, base, y_top):
    """A base strip joined by a Metal2 drop, SIDE_JOG beyond its left end, to a wire above it at
    y_top. Returns the x of the drop."""
    x_drop = base.left - SIDE_JOG
    wiring.rect("Metal1", x_drop - 0.2, base.bottom - 0.6, base.right, base.top)
    wiring.via_at("Via1", x_drop, base.bottom - 0.35)
    wiring.vwire("Metal2", x_drop, base.bottom - 0.5, y_top, LINK_WIDTH)
    return x_drop


# PARTS

class Part:
    """A piece of a cell drawn in its own coordinates into a cell of its own, then flattened into
    the cell under a transformation that may mirror it about a vertical line and shift it along the
    row. Its shapes, devices, labels and EM probes move with it."""

    def __init__(self, context, name):
        self.parent = context
        self.cell = context.layout.create_cell(f"{context.cell.name}${name}")
        self.context = Context(context.layout, self.cell)
        self.context.devices = context.devices
        self.trans = None

    def place(self, trans):
        if trans.rot not in (db.DTrans.R0.rot, db.DTrans.M90.rot) or abs(trans.disp.y) > 1e-9:
            raise ValueError(f"a part moves along the row, mirrored about a vertical line or not, not by {trans}")
        layout = self.parent.layout
        self.parent.cell.insert(db.DCellInstArray(self.cell.cell_index(), trans)).flatten(1)
        layout.delete_cell(self.cell.cell_index())
        self.trans = trans
        for probe in self.context.probes:
            self.parent.probes.append(moved_probe(probe, trans))

    def box(self, box):
        """A box of the part, such as a device terminal, where it lies in the cell."""
        return box.transformed(self.trans)

    def point(self, x, y):
        return self.trans * db.DPoint(x, y)


def moved_probe(probe, trans):
    """An EM probe of a part as it lies after the part is placed under trans."""
    probe = dict(probe)
    if "box" in probe:
        left, bottom, right, top = probe["box"]
        box = db.DBox(left, bottom, right, top).transformed(trans)
        probe["box"] = [round(value, 6) for value in (box.left, box.bottom, box.right, box.top)]
    if "x" in probe:
        point = trans * db.DPoint(probe["x"], probe.get("y", 0.0))
        probe["x"] = round(point.x, 6)
        if "y" in probe:
            probe["y"] = round(point.y, 6)
    return probe
