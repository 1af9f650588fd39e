from bottomrail.stack import Pair, Stack, latch_parameters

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

PARAMETERS = latch_parameters()


def draw(context, p):
    stack = Stack(context, p,
                  upper=(Pair("XQT1", "XQT2", "nx_track", pins=("D", "D_N")), Pair("XQL1", "XQL2", "nx_latch")),
                  lower=Pair("XQC1", "XQC2", "nx_lower", pins=("CLK", "CLK_N")),
                  out="Q", out_n="Q_N")
    stack.draw()
    stack.cross_couple()
