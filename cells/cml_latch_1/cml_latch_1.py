from bottomrail import floorplan as fp
from bottomrail import row
from bottomrail.cell import Parameter
from bottomrail.devices import ParameterError
from bottomrail.tail import Tail, collector_landing, tail_wire_width

CELL = "cml_latch_1"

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

PARAMETERS = {
    "nx_lower": Parameter(1, 1, 10, integer=True, about="emitters of each clock-pair device"),
    "nx_track": Parameter(1, 1, 10, integer=True, about="emitters of each track-pair device"),
    "nx_latch": Parameter(1, 1, 10, integer=True, about="emitters of each latch-pair device"),
    "nx_tail": Parameter(1, 1, 10, integer=True, about="emitters of the tail source"),
    "i_tail": Parameter(1.15, 0.2, 3.0, "mA", about="largest tail current over the corners, which sizes the wires"),
    "r_load": Parameter(200.0, 50.0, 1000.0, "ohm"),
    "w_load": Parameter(1.5, 0.5, 4.0, "um", grid=0.01),
    "r_deg": Parameter(235.0, 20.0, 5000.0, "ohm"),
    "w_deg": Parameter(2.0, 0.5, 4.0, "um", grid=0.01),
    "width": Parameter(0.0, 0.0, 480.0, "um", grid=row.SITE_WIDTH, about="0 for the narrowest"),
}

LINK_WIDTH = 0.3              # base wires
SIDE_JOG = 1.75               # from a device centre to a wire passing beside its emitter


def draw(context, p):
    wiring, devices, cell = context.wiring, context.devices, context.cell
    i_load = p["i_tail"]
    load_m1 = max(0.6, round(i_load / row.em_current("Metal1", 1.0) + 0.005, 2))
    load_m2 = max(0.5, round(i_load / row.em_current("Metal2", 1.0) + 0.005, 2))
    bar = tail_wire_width("Metal2", p["i_tail"])

    # TOP ROW: LOAD, TRACK PAIR, LATCH PAIR, LOAD
    load_outline = p["w_load"] + 2 * fp.RPPD_MARGIN_X
    widths = ([load_outline] + [fp.npn_width(p["nx_track"])] * 2 + [fp.npn_width(p["nx_latch"])] * 2
              + [load_outline])
    x_rl_qn, x_t1, x_t2, x_l1, x_l2, x_rl_q = fp.row_centres(widths, fp.EDGE_GAP)

    # BOTTOM ROW: CLOCK PAIR WITH THE TAIL BETWEEN
    x_c1 = (x_t1 + x_t2) / 2
    x_c2 = (x_l1 + x_l2) / 2
    x_s = (x_c1 + x_c2) / 2
    lower = fp.npn_width(p["nx_lower"])
    tail_outline = fp.npn_width(p["nx_tail"])
    if x_s - x_c1 < (lower + tail_outline) / 2 + fp.DEVICE_GAP - 1e-6:
        raise ParameterError(
            f"nx_lower = {p['nx_lower']} with nx_tail = {p['nx_tail']} does not fit under the upper "
            f"pairs of nx_track = {p['nx_track']} and nx_latch = {p['nx_latch']}")

    yb, yt = fp.BOTTOM_ROW_Y, fp.TOP_ROW_Y
    t1 = devices.npn(cell, "XQT1", p["nx_track"], fp.npn_origin(x_t1, p["nx_track"]), yt)
    t2 = devices.npn(cell, "XQT2", p["nx_track"], fp.npn_origin(x_t2, p["nx_track"]), yt)
    l1 = devices.npn(cell, "XQL1", p["nx_latch"], fp.npn_origin(x_l1, p["nx_latch"]), yt)
    l2 = devices.npn(cell, "XQL2", p["nx_latch"], fp.npn_origin(x_l2, p["nx_latch"]), yt)
    c1 = devices.npn(cell, "XQC1", p["nx_lower"], fp.npn_origin(x_c1, p["nx_lower"]), yb)
    c2 = devices.npn(cell, "XQC2", p["nx_lower"], fp.npn_origin(x_c2, p["nx_lower"]), yb)
    tail = Tail(context, "XQS", "XRDEG", p["nx_tail"], p["r_deg"], p["w_deg"], p["i_tail"],
                x_s, c2.bbox.right + fp.DEVICE_GAP)

    # Q_N bus clears the collector strips; each load sits just above it with its head in the VCC rail
    strip_top = max(device["C"].top for device in (t1, t2, l1, l2))
    qn_bottom = strip_top + 0.25
    qn_y = qn_bottom + load_m1 / 2
    load_y = qn_bottom + load_m1
    loads = {}
    for name, x in (("XRL2", x_rl_qn), ("XRL1", x_rl_q)):
        loads[name] = devices.rppd(cell, name, p["r_load"], p["w_load"], x - p["w_load"] / 2, load_y)
    rl_qn, rl_q = loads["XRL2"], loads["XRL1"]
    load_top = load_y + rl_q.length + fp.RPPD_MARGIN_Y
    if load_top > row.CELL_HEIGHT - fp.EDGE_GAP:
        raise ParameterError(f"parameter r_load = {p['r_load']} ohm at w_load = {p['w_load']} um is too "
                             f"long ({rl_q.length} um) for the space under the VCC rail")

    width = fp.cell_width(max(x_rl_q + load_outline / 2, tail.right))
    frame = context.frame(width, p["width"])
    frame.draw()
    tail.draw_wires()

    # LOAD HEADS INTO THE VCC RAIL
    rail_bottom = row.CELL_HEIGHT - row.RAIL_WIDTH / 2
    for load in (rl_qn, rl_q):
        head = load["2"]
        if head.top < rail_bottom + 0.1:
            wiring.rect("Metal1", head.left, head.bottom, head.right, rail_bottom + 0.1)

    # Q_N ON METAL1: LOAD, XQT1 AND XQL1 COLLECTORS, DOWN TO THE XQL2 BASE
    x_qn_drop = l2["B"].center().x + SIDE_JOG
    wiring.hwire("Metal1", rl_qn["1"].left, x_qn_drop + LINK_WIDTH / 2, qn_y, load_m1)
    for device in (t1, l1):
        strip = device["C"]
        wiring.rect("Metal1", strip.left, strip.bottom, strip.right, qn_y)
    wiring.vwire("Metal1", x_qn_drop, l2["B"].bottom, qn_y, LINK_WIDTH)
    wiring.rect("Metal1", l2["B"].left, l2["B"].bottom, x_qn_drop + LINK_WIDTH / 2, l2["B"].top)

    # Q ON METAL2: XQT2 AND XQL2 COLLECTORS TO ITS LOAD
    q_y = qn_y
    for device in (t2, l2):
        strip = device["C"]
        wiring.vias("Via1", strip.left, strip.bottom, strip.right, strip.top, enclosure=(0.05, 0.025))
        wiring.vwire("Metal2", strip.center().x, strip.bottom, q_y + load_m2 / 2, load_m2)
    foot = rl_q["1"]
    wiring.vias("Via1", foot.left, foot.bottom, foot.right, foot.top, enclosure=(0.05, 0.05))
    wiring.hwire("Metal2", t2["C"].center().x - load_m2 / 2, foot.right, q_y, load_m2)
    wiring.rect("Metal2", foot.left, min(foot.bottom, q_y - load_m2 / 2), foot.right, foot.top)

    # LATCH FEEDBACK: Q TO THE XQL1 BASE
    x_q_drop = l1["B"].center().x - SIDE_JOG
    base = l1["B"]
    wiring.rect("Metal1", x_q_drop - 0.2, base.bottom - 0.6, base.right, base.top)
    wiring.via_at("Via1", x_q_drop, base.bottom - 0.35)
    wiring.vwire("Metal2", x_q_drop, base.bottom - 0.5, q_y, LINK_WIDTH)

    # UPPER-PAIR EMITTERS DOWN TO THE CLOCK PAIR
    for left, right, lower_device in ((t1, t2, c1), (l1, l2, c2)):
        wiring.hwire("Metal2", left["E"].center().x, right["E"].center().x, yt, bar)
        landing = collector_landing(wiring, lower_device, p["i_tail"])
        wiring.vwire("Metal2", lower_device["C"].center().x, landing, yt, bar)

    # CLOCK-PAIR EMITTERS TO THE TAIL
    tail.join_pair(c1, c2)

    # PINS
    tracks = row.pin_tracks(frame.width)
    base_pin(frame, wiring, "D", t1, tracks)
    base_pin(frame, wiring, "D_N", t2, tracks)
    base_pin(frame, wiring, "CLK", c1, tracks)
    base_pin(frame, wiring, "CLK_N", c2, tracks)
    x = fp.nearest_track(t2["C"].center().x + 1.5, tracks)
    frame.signal_pin("Q", x, q_y)
    x = fp.nearest_track(t1["C"].center().x, tracks)
    wiring.via_at("Via1", x, qn_y)
    frame.signal_pin("Q_N", x, qn_y)


def base_pin(frame, wiring, name, device, tracks):
    """A Metal2 pin on the nearest track under a base strip, joined by Metal1 and one Via1."""
    base = device["B"]
    x = fp.nearest_track(base.center().x, tracks)
    y = base.bottom - 0.55
    wiring.rect("Metal1", min(base.left, x - 0.2), y - 0.2, max(base.right, x + 0.2), base.top)
    wiring.via_at("Via1", x, y)
    frame.signal_pin(name, x, y - 0.2)
