import math

from bottomrail import floorplan as fp
from bottomrail import row
from bottomrail.devices import ParameterError
from bottomrail.tail import LANDING, Tail, collector_landing, tail_wire_width
from bottomrail.wiring import VIA_ENCLOSURE, VIA_SIZE, VIA_SPACE

LARGE_ARRAY = 3               # rows and columns above which V1.b1 asks for a wider space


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
    upper pair, its right device the second."""

    def __init__(self, context, p, upper, lower, out, out_n):
        self.context = context
        self.p = p
        self.out = out
        self.out_n = out_n
        wiring, devices, cell = context.wiring, context.devices, context.cell
        first, second = upper
        self.first, self.second, self.lower = first, second, lower
        self.load_m1 = max(0.6, round(p["i_tail"] / row.em_current("Metal1", 1.0) + 0.005, 2))
        self.load_m2 = max(0.5, round(p["i_tail"] / row.em_current("Metal2", 1.0) + 0.005, 2))
        self.bar = tail_wire_width("Metal2", p["i_tail"])
        self.load_cuts = math.ceil(p["i_tail"] / row.em_current("Via1", cuts=1) - 1e-9)

        # TOP ROW: LOAD, FIRST PAIR, SECOND PAIR, LOAD
        self.load_outline = p["w_load"] + 2 * fp.RPPD_MARGIN_X
        widths = ([self.load_outline] + [fp.npn_width(p[first.nx])] * 2 + [fp.npn_width(p[second.nx])] * 2
                  + [self.load_outline])
        x_rl_n, x_a1, x_a2, x_b1, x_b2, x_rl = fp.row_centres(widths, fp.EDGE_GAP)

        # BOTTOM ROW: LOWER PAIR WITH THE TAIL BETWEEN
        x_c1 = (x_a1 + x_a2) / 2
        x_c2 = (x_b1 + x_b2) / 2
        x_s = (x_c1 + x_c2) / 2
        lower_outline = fp.npn_width(p[lower.nx])
        tail_outline = fp.npn_width(p["nx_tail"])
        if x_s - x_c1 < (lower_outline + tail_outline) / 2 + fp.DEVICE_GAP - 1e-6:
            raise ParameterError(
                f"{lower.nx} = {p[lower.nx]} with nx_tail = {p['nx_tail']} does not fit under the upper "
                f"pairs of {first.nx} = {p[first.nx]} and {second.nx} = {p[second.nx]}")

        yb, yt = fp.BOTTOM_ROW_Y, fp.TOP_ROW_Y
        self.a1 = devices.npn(cell, first.left, p[first.nx], fp.npn_origin(x_a1, p[first.nx]), yt)
        self.a2 = devices.npn(cell, first.right, p[first.nx], fp.npn_origin(x_a2, p[first.nx]), yt)
        self.b1 = devices.npn(cell, second.left, p[second.nx], fp.npn_origin(x_b1, p[second.nx]), yt)
        self.b2 = devices.npn(cell, second.right, p[second.nx], fp.npn_origin(x_b2, p[second.nx]), yt)
        self.c1 = devices.npn(cell, lower.left, p[lower.nx], fp.npn_origin(x_c1, p[lower.nx]), yb)
        self.c2 = devices.npn(cell, lower.right, p[lower.nx], fp.npn_origin(x_c2, p[lower.nx]), yb)
        self.tail = Tail(context, "XQS", "XRDEG", p["nx_tail"], p["r_deg"], p["w_deg"], p["i_tail"],
                         x_s, self.c2.bbox.right + fp.DEVICE_GAP)

        # out_n bus clears the collector strips; each load sits just above it with its head in the VCC rail
        strip_top = max(device["C"].top for device in (self.a1, self.a2, self.b1, self.b2))
        bus_bottom = strip_top + 0.25
        self.out_n_y = bus_bottom + self.load_m1 / 2
        self.out_y = self.out_n_y
        load_y = bus_bottom + self.load_m1
        loads = {}
        for name, x in (("XRL2", x_rl_n), ("XRL1", x_rl)):
            loads[name] = devices.rppd(cell, name, p["r_load"], p["w_load"], x - p["w_load"] / 2, load_y)
        self.load_n, self.load = loads["XRL2"], loads["XRL1"]
        load_top = load_y + self.load.length + fp.RPPD_MARGIN_Y
        if load_top > row.CELL_HEIGHT - fp.EDGE_GAP:
            raise ParameterError(f"parameter r_load = {p['r_load']} ohm at w_load = {p['w_load']} um is too "
                                 f"long ({self.load.length} um) for the space under the VCC rail")

        width = fp.cell_width(max(x_rl + self.load_outline / 2, self.tail.right))
        self.frame = context.frame(width, p["width"])
        self.tracks = row.pin_tracks(self.frame.width)

    def draw(self):
        wiring, p = self.context.wiring, self.p
        a1, a2, b1, b2, c1, c2 = self.a1, self.a2, self.b1, self.b2, self.c1, self.c2
        self.frame.draw()
        self.tail.draw_wires()

        # LOAD HEADS INTO THE VCC RAIL
        rail_bottom = row.CELL_HEIGHT - row.RAIL_WIDTH / 2
        for load in (self.load_n, self.load):
            head = load["2"]
            if head.top < rail_bottom + 0.1:
                wiring.rect("Metal1", head.left, head.bottom, head.right, rail_bottom + 0.1)

        # OUT_N ON METAL1: LOAD TO THE LEFT COLLECTOR OF EACH UPPER PAIR
        wiring.hwire("Metal1", self.load_n["1"].left, b1["C"].right, self.out_n_y, self.load_m1)
        for device in (a1, b1):
            strip = device["C"]
            wiring.rect("Metal1", strip.left, strip.bottom, strip.right, self.out_n_y)

        # OUT ON METAL2: RIGHT COLLECTOR OF EACH UPPER PAIR TO ITS LOAD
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
        wiring.rect("Metal2", foot.left, min(foot.bottom, self.out_y - self.load_m2 / 2), foot.right, foot.top)

        # UPPER-PAIR EMITTERS DOWN TO THE LOWER PAIR
        for left, right, lower_device in ((a1, a2, c1), (b1, b2, c2)):
            wiring.hwire("Metal2", left["E"].center().x, right["E"].center().x, fp.TOP_ROW_Y, self.bar)
            landing = collector_landing(wiring, lower_device, p["i_tail"], tail=False)
            wiring.vwire("Metal2", lower_device["C"].center().x, landing, fp.TOP_ROW_Y, self.bar)

        # LOWER-PAIR EMITTERS TO THE TAIL
        self.tail.join_pair(c1, c2)

        # PINS
        for pair, left, right in ((self.first, a1, a2), (self.second, b1, b2), (self.lower, c1, c2)):
            if pair.pins:
                self.base_pin(pair.pins[0], left)
                self.base_pin(pair.pins[1], right)
        x = fp.nearest_track(a2["C"].center().x + 1.5, self.tracks)
        self.frame.signal_pin(self.out, x, self.out_y)
        x = fp.nearest_track(a1["C"].center().x, self.tracks)
        wiring.via_at("Via1", x, self.out_n_y)
        self.frame.signal_pin(self.out_n, x, self.out_n_y)

        self.record_probes()

    def load_foot_pad(self, foot):
        """Metal1 below the foot of the out load, deep enough for the Via1 rows of its current."""
        wiring = self.context.wiring
        pitch = VIA_SIZE + VIA_SPACE
        columns = max(1, int(math.floor((foot.width() - 2 * VIA_ENCLOSURE + VIA_SPACE) / pitch + 1e-9)))
        rows = math.ceil(self.load_cuts / columns)
        height = max(foot.height(), round(rows * pitch - VIA_SPACE + 2 * VIA_ENCLOSURE, 6))
        bottom = foot.top - height
        strip_top = max(device["C"].top for device in (self.a1, self.a2, self.b1, self.b2))
        if (rows > LARGE_ARRAY and columns > LARGE_ARRAY) or bottom < strip_top:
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

        # UPPER-PAIR EMITTERS, EACH SIDE CARRYING THE TAIL CURRENT WHILE IT IS ON
        half = self.bar / 2
        for left, right, lower_device in ((a1, a2, c1), (b1, b2, c2)):
            x_drop = lower_device["C"].center().x
            for device in (left, right):
                probes.cuts(f"{device.name} emitter Via1", "Via1", device["E"], current)
            x_left = (left.layer_box("Metal2").right + x_drop - half) / 2
            x_right = (right.layer_box("Metal2").left + x_drop + half) / 2
            probes.wire(f"{left.name} emitter bar", "Metal2", x_left, fp.TOP_ROW_Y, "x", current)
            probes.wire(f"{right.name} emitter bar", "Metal2", x_right, fp.TOP_ROW_Y, "x", current)
            probes.wire(f"{left.name} and {right.name} down to {lower_device.name}", "Metal2", x_drop,
                        (lower_device["C"].top + LANDING + fp.TOP_ROW_Y - half) / 2, "y", current)

    def base_pin(self, name, device):
        """A Metal2 pin on the nearest track under a base strip, joined by Metal1 and one Via1."""
        wiring = self.context.wiring
        base = device["B"]
        x = fp.nearest_track(base.center().x, self.tracks)
        y = base.bottom - 0.55
        wiring.rect("Metal1", min(base.left, x - 0.2), y - 0.2, max(base.right, x + 0.2), base.top)
        wiring.via_at("Via1", x, y)
        self.frame.signal_pin(name, x, y - 0.2)
