import klayout.db as db

from bottomrail import floorplan
from bottomrail.cell import Probes
from bottomrail.devices import snap
from bottomrail.stack import LINK_WIDTH, SIDE_JOG, Pair, Part, Stack, drop_to_base, latch_parameters
from bottomrail.tail import LANDING

CELL = "cml_dff_1"

PORTS = [
    ("D", "INPUT", "SIGNAL"),
    ("D_N", "INPUT", "SIGNAL"),
    ("CLK", "INPUT", "SIGNAL"),
    ("CLK_N", "INPUT", "SIGNAL"),
    ("Q", "OUTPUT", "SIGNAL"),
    ("Q_N", "OUTPUT", "SIGNAL"),
    ("VB", "INPUT", "SIGNAL"),
    ("VCC", "INOUT", "POWER"),
    ("VEE", "INOUT", "GROUND"),
]

# Master and slave take one parameter set, so that the slave stays the master's mirror image.
PARAMETERS = latch_parameters()

CLOCK_Y = 1.62                # clock lines, between the rail band and the tails' vias to VB
CROSSING_STEP = 0.6
CROSSING_JOG = 0.8            # from the centre line to each end of the step


def line_via(wiring, x, y):
    """One Via1 no taller than a base wire, so that it fits the clock lines' height."""
    wiring.vias("Via1", x - 0.25, y - LINK_WIDTH / 2, x + 0.25, y + LINK_WIDTH / 2)


def metal2_tap(wiring, base, low):
    """A base strip joined down to a Metal2 line whose lower edge is at low."""
    x = base.center().x
    y_via = base.bottom - 0.55
    wiring.vwire("Metal2", x, low, y_via, LINK_WIDTH)
    wiring.via_at("Via1", x, y_via)
    wiring.rect("Metal1", min(base.left, x - 0.2), y_via - 0.2, max(base.right, x + 0.2), base.top)


def latch(part, p, tag, track_pins, clock_pins, out, out_n, output_pins):
    stack = Stack(part.context, dict(p, width=0.0),
                  upper=(Pair(f"X{tag}QT1", f"X{tag}QT2", "nx_track", pins=track_pins),
                         Pair(f"X{tag}QL1", f"X{tag}QL2", "nx_latch")),
                  lower=Pair(f"X{tag}QC1", f"X{tag}QC2", "nx_lower", pins=clock_pins),
                  out=out, out_n=out_n, tag=tag, framed=False, output_pins=output_pins)
    stack.draw()
    stack.cross_couple()
    return stack


def draw(context, p):
    wiring = context.wiring

    # LATCHES
    # The master is drawn as the latch and mirrored into the left half, so that the track pairs of
    # both latches meet at the centre line. Its clock pair takes CLK_N on the track side.
    master_part, slave_part = Part(context, "master"), Part(context, "slave")
    master = latch(master_part, p, "M", ("D", "D_N"), ("CLK_N", "CLK"), "MQ", "MQ_N", False)
    slave = latch(slave_part, p, "S", (), (), "Q", "Q_N", True)
    axis = master.frame.width
    context.frame(2 * axis, p["width"]).draw()
    master_part.place(db.DTrans(db.DTrans.M90, db.DVector(axis, 0)))
    slave_part.place(db.DTrans(db.DVector(axis, 0)))

    # MQ TO THE SLAVE'S TRACK PAIR ON METAL2
    x_drop = drop_to_base(wiring, slave_part.box(slave.a1["B"]), slave.out_y)
    x_bus = master_part.box(master.a2["C"]).center().x
    wiring.hwire("Metal2", x_bus, x_drop + LINK_WIDTH / 2, master.out_y, LINK_WIDTH)

    # MQ_N UNDER THE SLAVE'S TRACK PAIR ON METAL1
    # The link runs between the lower row's collector landings and the lowest a hanging load reaches.
    y_link = snap((master.c1["C"].top + LANDING + floorplan.TOP_ROW_Y + floorplan.NPN_BOTTOM) / 2)
    x_down = master_part.box(master.a1["B"]).right + SIDE_JOG
    base = slave_part.box(slave.a2["B"])
    x_up = base.center().x
    wiring.vwire("Metal1", x_down, y_link - LINK_WIDTH / 2, master.out_n_y, LINK_WIDTH)
    wiring.hwire("Metal1", x_down - LINK_WIDTH / 2, x_up + LINK_WIDTH / 2, y_link, LINK_WIDTH)
    wiring.vwire("Metal1", x_up, y_link - LINK_WIDTH / 2, base.top, LINK_WIDTH)

    # CLOCK LINES
    # Both lines run under the lower row at one height, because the tails' vias to VB leave room for
    # one wire only above the rail band. Left of the centre line CLK is on Metal1 and CLK_N on
    # Metal2, right of it the other way round, so that both clocks see the same lengths of each
    # metal. CLK steps up by CROSSING_STEP to pass over the Via1 of CLK_N.
    low, high = CLOCK_Y - LINK_WIDTH / 2, CLOCK_Y + CROSSING_STEP
    x_left, x_right = axis - CROSSING_JOG, axis + CROSSING_JOG

    pin = master_part.point(*master.pin_points["CLK"])
    wiring.vwire("Metal1", pin.x, low, pin.y, LINK_WIDTH)
    wiring.hwire("Metal1", pin.x - LINK_WIDTH / 2, x_left + LINK_WIDTH / 2, CLOCK_Y, LINK_WIDTH)
    wiring.vwire("Metal1", x_left, low, high + LINK_WIDTH / 2, LINK_WIDTH)
    wiring.hwire("Metal1", x_left - LINK_WIDTH / 2, x_right, high, LINK_WIDTH)
    line_via(wiring, x_right, high)
    wiring.vwire("Metal2", x_right, low, high, LINK_WIDTH)
    base = slave_part.box(slave.c1["B"])
    wiring.hwire("Metal2", x_right - LINK_WIDTH / 2, base.center().x + LINK_WIDTH / 2, CLOCK_Y, LINK_WIDTH)
    metal2_tap(wiring, base, low)

    pin = master_part.point(*master.pin_points["CLK_N"])
    wiring.vwire("Metal2", pin.x, low, pin.y - 0.2, LINK_WIDTH)
    wiring.hwire("Metal2", pin.x - LINK_WIDTH / 2, axis, CLOCK_Y, LINK_WIDTH)
    line_via(wiring, axis, CLOCK_Y)
    base = slave_part.box(slave.c2["B"])
    wiring.hwire("Metal1", axis, base.center().x + LINK_WIDTH / 2, CLOCK_Y, LINK_WIDTH)
    wiring.vwire("Metal1", base.center().x, low, base.top, LINK_WIDTH)

    # RAIL TOTALS
    # Each latch recorded its own, and the EM check takes one per rail.
    totals = [probe for probe in context.probes if probe["kind"] == "rail"]
    context.probes[:] = [probe for probe in context.probes if probe["kind"] != "rail"]
    for rail in Probes.RAILS:
        context.probes.rail_total(rail, sum(probe["current"] for probe in totals if probe["rail"] == rail))
