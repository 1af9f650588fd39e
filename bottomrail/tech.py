import os
import sys

# KIT

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
KLAYOUT_TECH = os.path.join(KIT, "libs.tech", "klayout")
TECH_NAME = "sg13g2"
DEVICE_LIBRARY = "SG13_dev"
DBU = 0.001

# LAYERS (name: layer, datatype)

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "prBoundary": (189, 4),
}

ROUTING_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# DESIGN RULES (um), by the names of the kit's DRC deck

RULES = {
    "M1.a": 0.16,   # Metal1 width
    "M1.b": 0.18,   # Metal1 space
    "M1.e": 0.22,   # Metal1 space beside a wide (> 0.3 um) wire
    "Mn.a": 0.20,   # Metal2 to Metal5 width
    "Mn.b": 0.21,   # Metal2 to Metal5 space
    "Mn.e": 0.24,   # Metal2 to Metal5 space beside a wide (> 0.39 um) wire
    "V1.a": 0.19,   # Via1 size
    "V1.b": 0.22,   # Via1 space
    "V1.c": 0.01,   # Metal1 enclosure of Via1
    "V1.c1": 0.05,  # Metal1 end enclosure of Via1
    "Vn.a": 0.19,   # Via2 to Via4 size
    "Vn.b": 0.22,   # Via2 to Via4 space
    "Mn.c": 0.005,  # Metal2 to Metal5 enclosure of a via
    "Mn.c1": 0.05,  # Metal2 to Metal5 end enclosure of a via
    "Cnt.a": 0.16,  # contact size
    "Cnt.b": 0.18,  # contact space
}

GRID = 0.005


def setup_device_library():
    """Load the kit's SG13_dev PCell library into this interpreter."""
    import pya  # noqa: F401  (the kit's PCell code imports pya)

    if DEVICE_LIBRARY in pya.Library.library_names():
        return
    python_dir = os.path.join(KLAYOUT_TECH, "python")
    api_dir = os.path.join(python_dir, "pycell4klayout-api", "source", "python")
    if not os.path.isdir(python_dir):
        raise RuntimeError(f"the kit's KLayout PCells are not at {python_dir}")
    for path in (python_dir, api_dir):
        if path not in sys.path:
            sys.path.insert(0, path)
    import sg13g2_pycell_lib  # noqa: F401
    if DEVICE_LIBRARY not in pya.Library.library_names():
        raise RuntimeError(f"the kit did not register the {DEVICE_LIBRARY} library")
