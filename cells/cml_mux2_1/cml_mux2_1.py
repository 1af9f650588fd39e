from bottomrail.cell import Parameter
from bottomrail.stack import Pair, Stack, shared_parameters

CELL = "cml_mux2_1"

PORTS = [
    ("D0", "INPUT", "SIGNAL"),
    ("D0_N", "INPUT", "SIGNAL"),
    ("D1", "INPUT", "SIGNAL"),
    ("D1_N", "INPUT", "SIGNAL"),
    ("S", "INPUT", "SIGNAL"),
    ("S_N", "INPUT", "SIGNAL"),
    ("Y", "OUTPUT", "SIGNAL"),
    ("Y_N", "OUTPUT", "SIGNAL"),
    ("VB", "INPUT", "SIGNAL"),
    ("VCC", "INOUT", "POWER"),
    ("VEE", "INOUT", "GROUND"),
]

PARAMETERS = {
    "nx_select": Parameter(1, 1, 10, integer=True,
                           about="emitters of each select-pair device; the select pair shares the lower row "
                                 "with the tail (nx_tail), and the data pairs move apart until both fit, so the "
                                 "cell widens with nx_select and nx_tail together"),
    "nx_d1": Parameter(1, 1, 10, integer=True, about="emitters of each D1-pair device"),
    "nx_d0": Parameter(1, 1, 10, integer=True, about="emitters of each D0-pair device"),
    **shared_parameters("nx_select", "select", "data"),
}


def draw(context, p):
    stack = Stack(context, p,
                  upper=(Pair("XQD1A", "XQD1B", "nx_d1", pins=("D1", "D1_N")),
                         Pair("XQD0A", "XQD0B", "nx_d0", pins=("D0", "D0_N"))),
                  lower=Pair("XQS1", "XQS0", "nx_select", pins=("S", "S_N")),
                  out="Y", out_n="Y_N")
    stack.draw()
