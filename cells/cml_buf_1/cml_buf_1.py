import math

from bottomrail import floorplan, row, tech
from bottomrail.cell import Parameter
from bottomrail.devices import ParameterError, rppd_body, snap
from bottomrail.stack import shared_parameters
from bottomrail.tail import LANDING_VIAS, Tail, collector_landing, tail_cuts, tail_wire_width

CELL = "cml_buf_1"

PORTS = [
    ("A", "INPUT", "SIGNAL"),
    ("A_N", "INPUT", "SIGNAL"),
    ("Y", "OUTPUT", "SIGNAL"),
    ("Y_N", "OUTPUT", "SIGNAL"),
    ("VB", "INPUT", "SIGNAL"),
    ("VCC", "INOUT", "POWER"),
    ("VEE", "INOUT", "GROUND"),
]

# R_S COLUMN
# R_S stands in a column of its own between the two pair devices. Its upper head lies on the
# emitter bar, and its lower head moves down as it grows. A body longer than the space above the
# foot limit is placed with its foot at that limit and its head above the bar.
HEAD_REACH = 0.43             # rppd head edge beyond its body
HEAD_PAD = 0.5                # Metal1 beyond a head, away from the body, for a second row of Via1
HEAD_CENTRE = 0.28            # head centre above the body top
SHIFT_BOTTOM = row.RAIL_BAND + HEAD_REACH + HEAD_PAD
SHIFT_TOP = row.CELL_HEIGHT - row.RAIL_BAND - HEAD_REACH - HEAD_PAD
SHIFT_LONGEST = round(SHIFT_TOP - SHIFT_BOTTOM, 6)

STACK = shared_parameters("nx_pair", "input-pair", "input")

PARAMETERS = {
    "nx_pair": Parameter(1, 1, 10, integer=True, about="emitters of each input-pair device"),
    "nx_tail": Parameter(1, 1, 10, integer=True,
                         about="emitters of the tail source, which stands on the lower row right of R_S; "
                               "the cell widens where the tail reaches past the right load"),
    "i_tail": STACK["i_tail"],
    "r_load": Parameter(285.7, 133.0, 1000.0, "ohm",
                        about="load resistance; at 1.5 um wide 133 ohm gives the shortest rppd body, and a "
                              "load too long for the space above its output wire hangs beside the pair, "
                              "whose height holds a body of 6.78 um (r_load with w_load)"),
    "w_load": STACK["w_load"],
    "r_shift": Parameter(1214.3, 100.0, 1598.0, "ohm",
                         about="level-shift resistor R_S between the pair's emitters and the tail's "
                               "collector, 0.85 V at 0.7 mA; at 2 um wide 100 ohm gives the shortest rppd "
                               "body and 1598 ohm the longest (12.06 um) that fits the column between the "
                               "pair (r_shift with w_shift)"),
    "w_shift": Parameter(2.0, 1.66, 2.63, "um", grid=0.01,
                         about="width of R_S; under 1.66 um its contact bars hold four square cuts, less than "
                               "the tail current at the tail's share of the EM figure, and above 2.63 um an "
                               "R_S of 1214.3 ohm is too long for its column (w_shift with i_tail and "
                               "r_shift)"),
    "r_deg": STACK["r_deg"],
    "w_deg": STACK["w_deg"],
    "width": STACK["width"],
}

PIN_DROP = 0.55               # input via centre under the base strip


def draw(context, p):
    wiring, devices, cell, probes = context.wiring, context.devices, context.cell, context.probes
    current = p["i_tail"]
    bar = tail_wire_width("Metal2", current)
    bus = max(0.6, math.ceil(current / row.em_current("Metal1", 1.0) * 100 - 1e-6) / 100)
    space = max(tech.RULES["Mn.b"], tech.RULES["Mn.e"])

    for name, width, tail in (("w_load", p["w_load"], False), ("w_shift", p["w_shift"], True)):
        if row.em_current("rppd", width, tail=tail) < current - 1e-9:
            share = "tail share" if tail else "share"
            raise ParameterError(f"parameter {name} = {width} um carries less than i_tail = {current} mA "
                                 f"at the {share} of the rppd EM figure")

    # COLUMNS
    # Upper row from the left: RL2, XQA1, R_S, XQA2, RL1. The tail stands on the lower row right of
    # R_S, and R_DEG left of it, one SalBlock space from R_S.
    load_outline = p["w_load"] + 2 * floorplan.RPPD_MARGIN_X
    shift_outline = p["w_shift"] + 2 * floorplan.RPPD_MARGIN_X
    deg_outline = p["w_deg"] + 2 * floorplan.RPPD_MARGIN_X
    pair_outline = floorplan.npn_width(p["nx_pair"])
    tail_outline = floorplan.npn_width(p["nx_tail"])
    x_load_n, x_a1, x_shift, x_a2, x_load = floorplan.row_centres(
        [load_outline, pair_outline, shift_outline, pair_outline, load_outline], floorplan.EDGE_GAP)
    x_tail = x_shift + shift_outline / 2 + floorplan.DEVICE_GAP + tail_outline / 2
    deg_left = x_shift - shift_outline / 2 - floorplan.RPPD_GAP - deg_outline

    # DEVICES
    top_y = floorplan.TOP_ROW_Y
    nx_pair = p["nx_pair"]
    a1 = devices.npn(cell, "XQA1", nx_pair, floorplan.npn_origin(x_a1, nx_pair), top_y)
    a2 = devices.npn(cell, "XQA2", nx_pair, floorplan.npn_origin(x_a2, nx_pair), top_y)
    tail = Tail(context, "XQS", "XRDEG", p["nx_tail"], p["r_deg"], p["w_deg"], current, x_tail, deg_left)

    length = rppd_body(p["r_shift"], p["w_shift"], "r_shift", "w_shift")
    if length > SHIFT_LONGEST + 1e-6:
        raise ParameterError(f"parameter r_shift = {p['r_shift']} ohm at w_shift = {p['w_shift']} um is too long "
                             f"({length} um) for the R_S column, which holds {SHIFT_LONGEST} um")
    shift_bottom = snap(max(SHIFT_BOTTOM, top_y - HEAD_CENTRE - length))
    shift = devices.rppd(cell, "XRS", p["r_shift"], p["w_shift"], x_shift - p["w_shift"] / 2, shift_bottom)

    # LOADS
    # Each load sits on its output wire with its head in the VCC rail. One too long for that hangs
    # from under the cell top, down beside the pair, and a Metal1 riser over its body joins its foot
    # to the output wire.
    strip_top = max(a1["C"].top, a2["C"].top)
    bus_bottom = strip_top + 0.25
    out_y = bus_bottom + bus / 2
    load_length = rppd_body(p["r_load"], p["w_load"], "r_load", "w_load")
    load_y = bus_bottom + bus
    highest = snap(row.CELL_HEIGHT - floorplan.EDGE_GAP - floorplan.RPPD_MARGIN_Y - load_length)
    hanging = load_y > highest + 1e-6
    if hanging:
        load_y = highest
        if load_y < top_y + floorplan.NPN_BOTTOM + floorplan.RPPD_MARGIN_Y - 1e-6:
            raise ParameterError(f"parameter r_load = {p['r_load']} ohm at w_load = {p['w_load']} um is too "
                                 f"long ({load_length} um) for the load column beside the pair")
    load_n = devices.rppd(cell, "XRL2", p["r_load"], p["w_load"], x_load_n - p["w_load"] / 2, load_y)
    load = devices.rppd(cell, "XRL1", p["r_load"], p["w_load"], x_load - p["w_load"] / 2, load_y)

    natural = floorplan.cell_width(max(x_load + load_outline / 2, x_tail + tail_outline / 2))
    frame = context.frame(natural, p["width"])
    frame.draw()
    tail.draw_wires()

    # LOAD HEADS TO VCC
    rail_bottom = row.CELL_HEIGHT - row.RAIL_WIDTH / 2
    for resistor in (load_n, load):
        head = resistor["2"]
        if head.top < rail_bottom + 0.1:
            wiring.rect("Metal1", head.left, head.bottom, head.right, rail_bottom + 0.1)

    # OUTPUT WIRES ON METAL1
    # The pair has one device on each side, so both outputs run outward on Metal1 and never cross.
    risers = []
    for resistor, device, outer in ((load_n, a1, "right"), (load, a2, "left")):
        foot, strip = resistor["1"], device["C"]
        if outer == "right":
            wiring.hwire("Metal1", foot.left, strip.right, out_y, bus)
        else:
            wiring.hwire("Metal1", strip.left, foot.right, out_y, bus)
        wiring.rect("Metal1", strip.left, strip.bottom, strip.right, out_y)
        riser = max(foot.width(), bus)
        risers.append(riser)
        if hanging:
            wiring.vwire("Metal1", foot.center().x, min(foot.bottom, bus_bottom), out_y, riser)

    # R_S PADS
    head, foot = shift["2"], shift["1"]
    head_pad = wiring.rect("Metal1", head.left, head.bottom, head.right, head.top + HEAD_PAD)
    foot_pad = wiring.rect("Metal1", foot.left, foot.bottom - HEAD_PAD, foot.right, foot.top)
    for pad in (head_pad, foot_pad):
        cuts = wiring.vias("Via1", pad.left, pad.bottom, pad.right, pad.top)
        if cuts < tail_cuts(current):
            raise ParameterError(f"XRS: {cuts} Via1 on a head carry less than {current} mA")

    # PAIR EMITTERS TO THE HEAD OF R_S
    wiring.hwire("Metal2", a1["E"].center().x, a2["E"].center().x, top_y, bar)
    head_riser = join(wiring, x_shift, (top_y - bar / 2, top_y + bar / 2), head_pad, bar, space)

    # TAIL COLLECTOR TO THE FOOT OF R_S
    y_collector = collector_landing(wiring, tail.q, current) + LANDING_VIAS / 2
    strip = tail.q["C"]
    wiring.hwire("Metal2", x_shift - bar / 2, strip.center().x, y_collector, bar)
    foot_riser = join(wiring, x_shift, (y_collector - bar / 2, y_collector + bar / 2), foot_pad, bar, space)

    # PINS
    tracks = row.pin_tracks(frame.width)
    for name, device in (("A", a1), ("A_N", a2)):
        base = device["B"]
        x = floorplan.nearest_track(base.center().x, tracks)
        y = base.bottom - PIN_DROP
        wiring.rect("Metal1", min(base.left, x - 0.2), y - 0.2, max(base.right, x + 0.2), base.top)
        wiring.via_at("Via1", x, y)
        frame.signal_pin(name, x, y - 0.2)
    for name, device in (("Y_N", a1), ("Y", a2)):
        x = floorplan.nearest_track(device["C"].center().x, tracks)
        wiring.via_at("Via1", x, out_y)
        frame.signal_pin(name, x, out_y)

    # EM PROBES
    # Loads and output wires are held to the wire share. Everything from the pair's emitters down
    # carries the tail current next to the tail source, so it is held to the tail share.
    probes.rail_total("VCC", current)
    probes.rail_total("VEE", current)

    # LOADS AND OUTPUT WIRES
    for resistor, device, riser in ((load_n, a1, risers[0]), (load, a2, risers[1])):
        head, foot, strip = resistor["2"], resistor["1"], device["C"]
        net = "Y_N" if resistor is load_n else "Y"
        probes.rail_entry("VCC", f"{resistor.name} head", head.center().x, current)
        probes.cuts(f"{resistor.name} head Cont", "Cont", head, current)
        if head.center().y < rail_bottom:
            probes.wire(f"{resistor.name} head to VCC", "Metal1", head.center().x, (head.center().y + rail_bottom) / 2,
                        "y", current)
        probes.rppd(resistor.name, head.center().x, (foot.top + head.bottom) / 2, current)
        probes.cuts(f"{resistor.name} foot Cont", "Cont", foot, current)
        if hanging and foot.top < bus_bottom:
            probes.wire(f"{resistor.name} foot up to {net}", "Metal1", foot.center().x,
                        (foot.top + bus_bottom) / 2, "y", current)
        near = foot.center().x + riser / 2 if resistor is load_n else foot.center().x - riser / 2
        far = strip.left if resistor is load_n else strip.right
        probes.wire(f"{net} wire to {device.name}", "Metal1", (near + far) / 2, out_y, "x", current)
        probes.wire(f"{device.name} collector to {net}", "Metal1", strip.center().x, (strip.top + bus_bottom) / 2,
                    "y", current)
        probes.cuts(f"{device.name} collector Cont", "Cont", strip, current)

    # PAIR EMITTERS AND R_S
    # Each side of the emitter bar carries the whole tail current while its device is on.
    for device in (a1, a2):
        probes.cuts(f"{device.name} emitter Via1", "Via1", device["E"], current, tail=True)
    joint_left, joint_right = head_riser.left, head_riser.right
    probes.wire(f"{a1.name} emitter bar", "Metal2", (a1.layer_box("Metal2").right + joint_left) / 2, top_y, "x",
                current, tail=True)
    probes.wire(f"{a2.name} emitter bar", "Metal2", (joint_right + a2.layer_box("Metal2").left) / 2, top_y, "x",
                current, tail=True)
    riser_probe(probes, "emitter bar up to XRS", x_shift, (top_y - bar / 2, top_y + bar / 2), head_pad, current)
    head, foot = shift["2"], shift["1"]
    probes.cuts("XRS head Via1", "Via1", head_pad, current, tail=True)
    probes.cuts("XRS head Cont", "Cont", head, current, tail=True)
    probes.rppd("XRS", head.center().x, (foot.top + head.bottom) / 2, current, tail=True)
    probes.cuts("XRS foot Cont", "Cont", foot, current, tail=True)
    probes.cuts("XRS foot Via1", "Via1", foot_pad, current, tail=True)
    riser_probe(probes, "XRS foot to the collector wire", x_shift,
                (y_collector - bar / 2, y_collector + bar / 2), foot_pad, current)
    landing = tail.q["C"]
    probes.wire(f"{tail.q.name} collector to XRS", "Metal2", (foot_riser.right + landing.left) / 2, y_collector,
                "x", current, tail=True)


def join(wiring, x, wire, pad, width, space):
    """Metal2 from a horizontal wire (bottom, top) to a Via1 pad above or below it; returns the
    joint's outline.

    A pad that ends less than the Metal2 space from the wire is joined at its full width, because a
    narrower riser would leave a notch beside it."""
    bottom, top = wire
    gap = max(pad.bottom - top, bottom - pad.top)
    if gap <= 0:
        return pad
    if gap < space + 1e-6:
        return wiring.rect("Metal2", pad.left, min(pad.bottom, bottom), pad.right, max(pad.top, top))
    return wiring.vwire("Metal2", x, min(pad.bottom, bottom), max(pad.top, top), width)


def riser_probe(probes, what, x, wire, pad, current):
    """An EM probe halfway along a riser that join drew, where there is one."""
    bottom, top = wire
    if pad.bottom > top:
        probes.wire(what, "Metal2", x, (top + pad.bottom) / 2, "y", current, tail=True)
    elif pad.top < bottom:
        probes.wire(what, "Metal2", x, (pad.top + bottom) / 2, "y", current, tail=True)
