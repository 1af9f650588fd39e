from bottomrail import floorplan as fp
from bottomrail import row
from bottomrail.cell import Parameter
from bottomrail.devices import ParameterError
from bottomrail.tail import Tail, collector_landing, tail_wire_width

CELL = "cml_bias"

PORTS = [
    ("IREF", "INPUT", "SIGNAL"),
    ("VB", "OUTPUT", "SIGNAL"),
    ("VCC", "INOUT", "POWER"),
    ("VEE", "INOUT", "GROUND"),
]

PARAMETERS = {
    "nx_ref": Parameter(1, 1, 10, integer=True, about="emitters of the reference and its diode"),
    "nx_helper": Parameter(1, 1, 10, integer=True, about="emitters of the beta helper and its diode"),
    "i_ref": Parameter(1.15, 0.2, 3.0, "mA", about="largest reference current over the corners, which sizes the wires"),
    "r_deg": Parameter(235.0, 20.0, 5000.0, "ohm"),
    "w_deg": Parameter(2.0, 0.5, 4.0, "um", grid=0.01),
    "r_bleed": Parameter(2500.0, 1000.0, 6000.0, "ohm"),
    "w_bleed": Parameter(0.5, 0.5, 2.0, "um", grid=0.01),
    "width": Parameter(0.0, 0.0, 480.0, "um", grid=row.SITE_WIDTH, about="0 for the narrowest"),
}

VB_HIGHEST = 1.25             # V, VB over every corner, for the bleed current
SIDE = 1.75                   # from a device centre to a wire passing beside its emitter
LINK_WIDTH = 0.3
IREF_Y = (fp.BOTTOM_ROW_Y + fp.TOP_ROW_Y) / 2


def draw(context, p):
    wiring, devices, cell = context.wiring, context.devices, context.cell
    yb, yt = fp.BOTTOM_ROW_Y, fp.TOP_ROW_Y
    feed = max(0.6, round(p["i_ref"] / row.em_current("Metal1", 1.0) + 0.005, 2))
    branch = tail_wire_width("Metal2", p["i_ref"])

    # COLUMNS: REFERENCE UNDER ITS DIODE, HELPER UNDER ITS DIODE, R_DEG, BLEED
    ref_outline = fp.npn_width(p["nx_ref"])
    helper_outline = fp.npn_width(p["nx_helper"])
    x_ref, x_helper = fp.row_centres([ref_outline, helper_outline], fp.EDGE_GAP)
    helper = devices.npn(cell, "XQH", p["nx_helper"], fp.npn_origin(x_helper, p["nx_helper"]), yb)
    d1 = devices.npn(cell, "XQD1", p["nx_ref"], fp.npn_origin(x_ref, p["nx_ref"]), yt)
    d2 = devices.npn(cell, "XQD2", p["nx_helper"], fp.npn_origin(x_helper, p["nx_helper"]), yt)
    reference = Tail(context, "XQREF", "XRDEG", p["nx_ref"], p["r_deg"], p["w_deg"], p["i_ref"],
                     x_ref, helper.bbox.right + fp.DEVICE_GAP)

    # bleed stands from the VEE rail, which takes its lower head, up to about the top row
    x0 = reference.right + fp.RPPD_GAP + fp.RPPD_MARGIN_X
    y0 = fp.TAP_CLEAR + fp.RPPD_MARGIN_Y
    bleed = devices.rppd(cell, "XRBLEED", p["r_bleed"], p["w_bleed"], x0, y0)
    if y0 + bleed.length + fp.RPPD_MARGIN_Y > row.CELL_HEIGHT - row.RAIL_WIDTH / 2 - 0.5:
        raise ParameterError(f"parameter r_bleed = {p['r_bleed']} ohm at w_bleed = {p['w_bleed']} um is "
                             f"too long ({bleed.length} um) for the cell height")

    supply = p["i_ref"] + VB_HIGHEST / (fp.RES_LOWEST * p["r_bleed"]) * 1e3
    width = max(fp.cell_width(x0 + p["w_bleed"] + fp.RPPD_MARGIN_X), row.width_for_current(supply))
    frame = context.frame(width, p["width"])
    frame.draw()
    reference.draw_wires()

    # DIODE EMITTERS DOWN TO THE COLLECTORS BELOW
    for diode, device, current in ((d1, reference.q, p["i_ref"]), (d2, helper, p["i_ref"] / 4)):
        landing = collector_landing(wiring, device, current)
        wiring.vwire("Metal2", diode["E"].center().x, landing, yt, branch)

    # XQD2 COLLECTOR AND BASE TO VCC
    rail_bottom = row.CELL_HEIGHT - row.RAIL_WIDTH / 2
    collector, base = d2["C"], d2["B"]
    wiring.rect("Metal1", collector.left, collector.bottom, collector.right, rail_bottom + 0.1)
    x_side = d2["E"].center().x + SIDE
    wiring.rect("Metal1", base.left, base.bottom, x_side + LINK_WIDTH / 2, base.top)
    wiring.vwire("Metal1", x_side, base.bottom, rail_bottom + 0.1, LINK_WIDTH)

    # IREF: XQD1 COLLECTOR AND BASE, THEN THE HELPER BASE
    collector, base = d1["C"], d1["B"]
    x_side = d1["E"].center().x - SIDE
    wiring.vwire("Metal1", x_side, IREF_Y - feed / 2, collector.top, feed)
    wiring.rect("Metal1", x_side, collector.bottom, collector.right, collector.top)
    wiring.rect("Metal1", x_side, base.bottom, base.right, base.top)
    x_far = helper["E"].center().x + SIDE
    wiring.hwire("Metal1", x_side - feed / 2, x_far + LINK_WIDTH / 2, IREF_Y, LINK_WIDTH)
    wiring.hwire("Metal1", x_side - feed / 2, d1["E"].center().x - 0.6, IREF_Y, feed)
    base = helper["B"]
    wiring.vwire("Metal1", x_far, base.bottom, IREF_Y, LINK_WIDTH)
    wiring.rect("Metal1", base.left, base.bottom, x_far + LINK_WIDTH / 2, base.top)

    # HELPER EMITTER DRIVES VB
    emitter = helper["E"]
    x = emitter.center().x
    wiring.vwire("Metal2", x, row.VB_Y - 0.26, emitter.center().y, 0.6)
    wiring.via_at("Via2", x, row.VB_Y)

    # BLEED FROM VB TO VEE
    head = bleed["2"]
    wiring.vias("Via1", head.left, head.bottom, head.right, head.top, enclosure=(0.05, 0.05))
    x = head.center().x
    wiring.vwire("Metal2", x, row.VB_Y - 0.26, head.top, max(LINK_WIDTH, head.width()))
    wiring.via_at("Via2", x, row.VB_Y)
    foot = bleed["1"]
    wiring.rect("Metal1", foot.left, row.RAIL_WIDTH / 2 - 0.1, foot.right, foot.top)

    # PIN
    tracks = row.pin_tracks(frame.width)
    x = fp.nearest_track(d1["E"].center().x - 1.3, tracks)
    wiring.via_at("Via1", x, IREF_Y)
    frame.signal_pin("IREF", x, IREF_Y)
