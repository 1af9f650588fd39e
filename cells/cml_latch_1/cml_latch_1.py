from bottomrail.cell import Parameter
from bottomrail.stack import Pair, Stack, shared_parameters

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
    "nx_lower": Parameter(1, 1, 10, integer=True,
                          about="emitters of each clock-pair device; the clock pair shares the lower row with "
                                "the tail (nx_tail), and the upper pairs move apart until both fit, so the cell "
                                "widens with nx_lower and nx_tail together"),
    "nx_track": Parameter(1, 1, 10, integer=True, about="emitters of each track-pair device"),
    "nx_latch": Parameter(1, 1, 10, integer=True, about="emitters of each latch-pair device"),
    **shared_parameters("nx_lower", "clock-pair", "upper"),
}

LINK_WIDTH = 0.3              # base wires
SIDE_JOG = 0.775              # from the outer end of a base strip to the feedback wire beside it


def draw(context, p):
    wiring = context.wiring
    stack = Stack(context, p,
                  upper=(Pair("XQT1", "XQT2", "nx_track", pins=("D", "D_N")), Pair("XQL1", "XQL2", "nx_latch")),
                  lower=Pair("XQC1", "XQC2", "nx_lower", pins=("CLK", "CLK_N")),
                  out="Q", out_n="Q_N")
    stack.draw()
    l1, l2 = stack.b1, stack.b2
    qn_y, q_y = stack.out_n_y, stack.out_y

    # Q FEEDBACK ON METAL2
    base = l1["B"]
    x_q_drop = base.left - SIDE_JOG
    wiring.rect("Metal1", x_q_drop - 0.2, base.bottom - 0.6, base.right, base.top)
    wiring.via_at("Via1", x_q_drop, base.bottom - 0.35)
    wiring.vwire("Metal2", x_q_drop, base.bottom - 0.5, q_y, LINK_WIDTH)

    # Q_N FEEDBACK ON METAL1
    x_qn_drop = l2["B"].right + SIDE_JOG
    wiring.hwire("Metal1", l1["C"].right, x_qn_drop + LINK_WIDTH / 2, qn_y, stack.load_m1)
    wiring.vwire("Metal1", x_qn_drop, l2["B"].bottom, qn_y, LINK_WIDTH)
    wiring.rect("Metal1", l2["B"].left, l2["B"].bottom, x_qn_drop + LINK_WIDTH / 2, l2["B"].top)
