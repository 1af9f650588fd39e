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


def draw(context, p):
    stack = Stack(context, p,
                  upper=(Pair("XQT1", "XQT2", "nx_track", pins=("D", "D_N")), Pair("XQL1", "XQL2", "nx_latch")),
                  lower=Pair("XQC1", "XQC2", "nx_lower", pins=("CLK", "CLK_N")),
                  out="Q", out_n="Q_N")
    stack.draw()
    stack.cross_couple()
