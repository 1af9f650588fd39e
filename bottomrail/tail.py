import math

from bottomrail import floorplan as fp
from bottomrail import row
from bottomrail.devices import ParameterError, rppd_length

JOG = 1.75                    # from the tail centre to the rising legs of the pair's emitter bar
LANDING = 0.9                 # collector strip raised by this for its via rows
LANDING_VIAS = 0.7


def tail_wire_width(layer, current):
    """Width of a wire that carries the tail current, at the tail's share of the EM limit."""
    width = current / row.em_current(layer, 1.0, tail=True)
    return max(0.3, math.ceil(width * 100 - 1e-6) / 100)


def tail_cuts(current, layer="Via1"):
    return math.ceil(current / row.em_current(layer, cuts=1, tail=True) - 1e-9)


def collector_landing(wiring, device, current):
    """The collector strip raised on Metal1 with Via1 rows for the current; returns their bottom."""
    strip = device["C"]
    top = strip.top + LANDING
    wiring.rect("Metal1", strip.left, strip.bottom, strip.right, top)
    cuts = wiring.vias("Via1", strip.left, top - LANDING_VIAS, strip.right, top)
    if cuts < tail_cuts(current):
        raise ParameterError(f"{device.name}: {cuts} Via1 on the collector carry less than {current} mA")
    return top - LANDING_VIAS


class Tail:
    """The degenerated tail source: its npn13G2 on the lower row and R_DEG beside the pair."""

    def __init__(self, context, q_name, r_name, nx, r_deg, w_deg, current, x_centre, left_limit):
        self.context = context
        self.current = current
        wiring, devices, cell = context.wiring, context.devices, context.cell
        yb = fp.BOTTOM_ROW_Y
        self.q = devices.npn(cell, q_name, nx, fp.npn_origin(x_centre, nx), yb)

        # R_DEG with its top terminal level with the emitter, as low as the tap strip allows
        length = rppd_length(r_deg, w_deg)
        lowest = fp.TAP_CLEAR + fp.RPPD_MARGIN_Y
        y0 = max(lowest, yb - 0.28 - length)
        highest = fp.TOP_ROW_Y + fp.NPN_BOTTOM - fp.DEVICE_GAP - fp.RPPD_MARGIN_Y - length
        if y0 > highest:
            raise ParameterError(f"parameter r_deg = {r_deg} ohm at w_deg = {w_deg} um is too long "
                                 f"({length} um) for the space beside the lower row")
        x0 = left_limit + fp.RPPD_MARGIN_X
        self.r = devices.rppd(cell, r_name, r_deg, w_deg, x0, y0)
        self.right = x0 + w_deg + fp.RPPD_MARGIN_X

    def draw_wires(self):
        wiring = self.context.wiring
        q, r, current = self.q, self.r, self.current
        m3 = tail_wire_width("Metal3", current)

        # emitter up to Metal3 and across to the top of R_DEG
        emitter = q["E"]
        wiring.vias("Via2", emitter.left, emitter.bottom, emitter.right, emitter.top)
        head = r["2"]
        x_r = head.center().x
        y_e = emitter.center().y
        wiring.hwire("Metal3", emitter.center().x, x_r + m3 / 2, y_e, m3)
        pad_top = head.top + 0.5
        wiring.rect("Metal1", head.left, head.bottom, head.right, pad_top)
        cuts = wiring.vias("Via1", head.left, head.bottom, head.right, pad_top)
        wiring.vias("Via2", head.left, head.bottom, head.right, pad_top)
        if cuts < tail_cuts(current):
            raise ParameterError(f"{r.name}: {cuts} Via1 on its head carry less than {current} mA")
        wiring.vwire("Metal3", x_r, min(y_e, head.bottom), max(y_e, pad_top), m3)

        # bottom of R_DEG down to the VEE rail
        foot = r["1"]
        wiring.rect("Metal1", foot.left, row.RAIL_WIDTH / 2 - 0.1, foot.right, foot.top)

        # base to VB
        base = q["B"]
        x = base.center().x
        wiring.rect("Metal1", x - 0.3, row.VB_Y - 0.2, x + 0.3, base.top)
        wiring.via_at("Via1", x, row.VB_Y)
        wiring.via_at("Via2", x, row.VB_Y)

    def join_pair(self, left, right):
        """Emitters of the lower pair to the tail collector, on Metal2 around the tail's emitter."""
        wiring = self.context.wiring
        width = tail_wire_width("Metal2", self.current)
        landing = collector_landing(wiring, self.q, self.current)
        x_s = self.q["C"].center().x
        y_bar = landing + LANDING_VIAS / 2
        for device, side in ((left, -1), (right, 1)):
            emitter = device["E"]
            x_leg = x_s + side * JOG
            wiring.hwire("Metal2", emitter.center().x, x_leg, emitter.center().y, width)
            wiring.vwire("Metal2", x_leg, emitter.center().y - width / 2, y_bar + width / 2, width)
        wiring.hwire("Metal2", x_s - JOG - width / 2, x_s + JOG + width / 2, y_bar, width)
