from bottomrail import row
from bottomrail.cell import Parameter
from bottomrail.stack import Pair, Stack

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
    "nx_latch": Parameter(1, 1, 1, integer=True,
                          about="emitters of each latch-pair device, 1 only because the feedback wires pass "
                                "1.75 um from the device centre, which clears the emitter and collector of "
                                "Nx = 1 only"),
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
    wiring = context.wiring
    stack = Stack(context, p,
                  upper=(Pair("XQT1", "XQT2", "nx_track", pins=("D", "D_N")), Pair("XQL1", "XQL2", "nx_latch")),
                  lower=Pair("XQC1", "XQC2", "nx_lower", pins=("CLK", "CLK_N")),
                  out="Q", out_n="Q_N")
    stack.draw()
    l1, l2 = stack.b1, stack.b2
    qn_y, q_y = stack.out_n_y, stack.out_y

    # LATCH FEEDBACK: Q ON METAL2 DOWN TO THE XQL1 BASE
    x_q_drop = l1["B"].center().x - SIDE_JOG
    base = l1["B"]
    wiring.rect("Metal1", x_q_drop - 0.2, base.bottom - 0.6, base.right, base.top)
    wiring.via_at("Via1", x_q_drop, base.bottom - 0.35)
    wiring.vwire("Metal2", x_q_drop, base.bottom - 0.5, q_y, LINK_WIDTH)

    # LATCH FEEDBACK: Q_N ON METAL1 DOWN TO THE XQL2 BASE
    x_qn_drop = l2["B"].center().x + SIDE_JOG
    wiring.hwire("Metal1", l1["C"].right, x_qn_drop + LINK_WIDTH / 2, qn_y, stack.load_m1)
    wiring.vwire("Metal1", x_qn_drop, l2["B"].bottom, qn_y, LINK_WIDTH)
    wiring.rect("Metal1", l2["B"].left, l2["B"].bottom, x_qn_drop + LINK_WIDTH / 2, l2["B"].top)
