import math

# SITE AND GRID

SITE_NAME = "cml_site"
SITE_WIDTH = 0.48
TRACK_X = 0.48                # Metal2 and Metal4 pin tracks
TRACK_Y = 0.42                # Metal1, Metal3 and Metal5 tracks
TRACK_X_OFFSET = 0.24         # tracks lie half a pitch in from the cell origin
TRACK_Y_OFFSET = 0.21
CELL_HEIGHT = 16.8            # 40 y tracks, set by the latch floorplan

# RAILS AND BIAS LINE

RAIL_WIDTH = 2.4              # Metal1, centred on the bottom (VEE) and top (VCC) edges
RAIL_LAYER = "Metal1"
STRAP_PITCH = 12.0            # grid straps of each supply, 25 sites apart
VB_LAYER = "Metal3"
VB_WIDTH = 0.2
VB_Y = 2.31                   # centre, on y track 5

# PINS

PIN_LAYER = "Metal2"
PIN_WIDTH = 0.2
PIN_LENGTH = 0.84             # two y tracks
PIN_SIDE_TRACKS = 1           # x tracks kept free at each side of a cell

# TAPS

TAP_WIDTH = 0.78              # ptap1 strip under VEE, across the whole cell

# KEEP-OUT

RAIL_BAND = RAIL_WIDTH / 2 + 0.24   # from each edge: no cell metal above Metal1 here

# EM LIMITS AT 105 C (SG13G2 process specification, Section 2.15)

EM_LIMITS = {
    "Metal1": 1.0,            # mA per um of width
    "Metal2": 2.0,
    "Metal3": 2.0,
    "Metal4": 2.0,
    "Metal5": 2.0,
    "TopMetal1": 15.0,
    "TopMetal2": 16.0,
    "Cont": 0.3,              # mA per cut
    "Via1": 0.4,
    "Via2": 0.4,
    "Via3": 0.4,
    "Via4": 0.4,
    "TopVia1": 1.4,
    "TopVia2": 10.0,
    "rppd": 1.2,              # mA per um of resistor width
}
EM_NARROW = {                 # narrowest and widest line (um) of the fixed figure, and that figure (mA)
    "Metal1": (0.16, 0.36, 0.36),
    "Metal2": (0.2, 0.3, 0.6),
    "Metal3": (0.2, 0.3, 0.6),
    "Metal4": (0.2, 0.3, 0.6),
    "Metal5": (0.2, 0.3, 0.6),
}
EM_CUTS = ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
EM_USE = 0.8                  # share of a limit for every wire
EM_USE_TAIL = 0.6             # share for the wires of a tail source
ROW_CURRENT_DENSITY = 0.08    # mA per um of cell width, the most that any row cell draws


def x_track(index):
    return round(TRACK_X_OFFSET + index * TRACK_X, 6)


def y_track(index):
    return round(TRACK_Y_OFFSET + index * TRACK_Y, 6)


def x_tracks(width):
    count = int(round(width / TRACK_X))
    return [x_track(i) for i in range(count)]


def pin_tracks(width):
    """The x tracks where a signal pin may stand in a cell of this width."""
    tracks = x_tracks(width)
    return tracks[PIN_SIDE_TRACKS:len(tracks) - PIN_SIDE_TRACKS]


def em_current(layer, width_um=None, cuts=None, tail=False):
    """Allowed current (mA) of a wire of this width, or of this many cuts, at our share of the limit."""
    share = EM_USE_TAIL if tail else EM_USE
    limit = EM_LIMITS[layer]
    if cuts is not None:
        return share * limit * cuts
    if layer in EM_NARROW:
        narrowest, widest, current = EM_NARROW[layer]
        if width_um < narrowest - 1e-9:
            raise ValueError(f"a {layer} line {width_um} um wide is under the {narrowest} um that the "
                             f"EM figures start at")
        if width_um <= widest + 1e-9:
            return share * current
    return share * limit * width_um


def width_for_current(current):
    """Narrowest cell width, on the site grid, that keeps a supply current (mA) at the row density."""
    sites = math.ceil(round(current / ROW_CURRENT_DENSITY / SITE_WIDTH, 6))
    return round(sites * SITE_WIDTH, 6)


def strap_pitch_limit():
    """Widest strap pitch at which no rail segment exceeds its limit with both rows that share it at
    the row current density.

    A cell's current enters the rail at a few contacts, so the segment beside a strap can carry
    the whole current of both rows over one full pitch, not over half of it."""
    return em_current(RAIL_LAYER, RAIL_WIDTH) / (2 * ROW_CURRENT_DENSITY)


class Frame:
    """The row template around one cell: outline, rails, tap strip, VB line and pins."""

    def __init__(self, wiring, devices, width):
        self.wiring = wiring
        self.devices = devices
        self.width = width
        self.height = CELL_HEIGHT

    def pin(self, metal, text, left, bottom, right, top):
        self.wiring.rect(metal, left, bottom, right, top)
        self.wiring.rect(metal + ".pin", left, bottom, right, top)
        self.wiring.label(metal, text, (left + right) / 2, (bottom + top) / 2)

    def draw(self, has_vb=True):
        width, height = self.width, self.height
        self.wiring.rect("prBoundary", 0, 0, width, height)

        # rails
        half = RAIL_WIDTH / 2
        self.pin(RAIL_LAYER, "VEE", 0, -half, width, half)
        self.pin(RAIL_LAYER, "VCC", 0, height - half, width, height + half)

        # tap strip under VEE, one ptap1 per site so that the contacts of any two cells that share
        # the rail fall on the same 0.48 um grid and either coincide or keep their space
        for site in range(int(round(width / SITE_WIDTH))):
            self.devices.ptap(self.wiring.cell, "TAP", SITE_WIDTH, site * SITE_WIDTH, -TAP_WIDTH / 2)

        # bias line
        if has_vb:
            self.pin(VB_LAYER, "VB", 0, VB_Y - VB_WIDTH / 2, width, VB_Y + VB_WIDTH / 2)

    def signal_pin(self, name, x, y_centre):
        """A Metal2 pin on the x track at x, centred near y_centre."""
        if abs(round((x - TRACK_X_OFFSET) / TRACK_X) * TRACK_X + TRACK_X_OFFSET - x) > 1e-6:
            raise ValueError(f"pin {name} at x = {x} is off the {TRACK_X} um tracks")
        low = y_centre - PIN_LENGTH / 2
        self.pin(PIN_LAYER, name, x - PIN_WIDTH / 2, low, x + PIN_WIDTH / 2, low + PIN_LENGTH)
