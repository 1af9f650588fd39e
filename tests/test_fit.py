import math
import re
from collections import namedtuple

import pytest

from bottomrail import floorplan
from bottomrail import row, tech
from bottomrail.cell import draw, load_generator
from bottomrail.devices import ParameterError, rppd_length, rppd_resistance
from bottomrail.library import cell_names

CELLS = cell_names()
STACK_CELLS = [cell for cell in CELLS if "r_load" in load_generator(cell).PARAMETERS]
LOADS = {"cml_dff_1": 4}      # two stacks; every other stacked cell has one pair of loads
TAIL_CELLS = [cell for cell in CELLS if "r_deg" in load_generator(cell).PARAMETERS]

Resistor = namedtuple("Resistor", "x y width length outline")


def resistors(drawn):
    """Every rppd placed in a drawn (layout, cell), with its PCell origin, w and l and its outline (um)."""
    _, cell = drawn
    found = []
    for instance in cell.each_inst():
        child = instance.cell
        if child.is_pcell_variant() and child.basic_name() == "rppd":
            values = child.pcell_parameters_by_name()
            origin = instance.dcplx_trans.disp
            found.append(Resistor(origin.x, origin.y, float(values["w"].rstrip("u")),
                                  float(values["l"].rstrip("u")), instance.dbbox()))
    return found


def cell_width(layout, cell):
    return round(cell.dbbox(layout.layer(*tech.LAYERS["prBoundary"])).width(), 6)


def steps_down(length):
    """Whole steps of the drawing grid in a length."""
    return math.floor(round(length / tech.GRID, 6))


def longest_and_one_step_more(length):
    return round(length, 6), round(length + tech.GRID, 6)


def resistances(lengths, width, parameter):
    """The resistances of two body lengths at one width, both inside the parameter's own range."""
    values = [round(rppd_resistance(length, width), 3) for length in lengths]
    for length, value in zip(lengths, values):
        assert rppd_length(value, width) == length
        assert parameter.low <= value <= parameter.high, (value, parameter.allowed())
    return values


# LOAD BESIDE THE UPPER PAIRS
# A load may reach from the bottom of the upper row's outlines up to EDGE_GAP under the cell top.

@pytest.mark.parametrize("w_load", [2.0, 4.0])
@pytest.mark.parametrize("cell", STACK_CELLS)
def test_load_one_step_past_its_column(cell, w_load):
    generator = load_generator(cell)
    floor = floorplan.TOP_ROW_Y + floorplan.NPN_BOTTOM
    ceiling = row.CELL_HEIGHT - floorplan.EDGE_GAP
    longest, past_length = longest_and_one_step_more(
        steps_down(ceiling - floor - 2 * floorplan.RPPD_MARGIN_Y) * tech.GRID)
    inside, past = resistances((longest, past_length), w_load, generator.PARAMETERS["r_load"])

    loads = [load for load in resistors(draw(generator, {"r_load": inside, "w_load": w_load}))
             if load.width == w_load and load.length == longest]
    assert len(loads) == LOADS.get(cell, 2)
    for load in loads:
        assert load.outline.bottom >= floor - 1e-9 and load.outline.top <= ceiling + 1e-9

    with pytest.raises(ParameterError, match=re.escape(
            f"parameter r_load = {past} ohm at w_load = {w_load} um is too long ({past_length} um)")):
        draw(generator, {"r_load": past, "w_load": w_load})


# R_DEG BESIDE THE LOWER ROW
# R_DEG stands between the tap strip clearance and the upper row's outlines less DEVICE_GAP. The
# widest R_DEG is used, whose limit lies inside every cell's r_deg range.

def r_deg_limit(generator):
    w_deg = generator.PARAMETERS["w_deg"].high
    floor = floorplan.TAP_CLEAR
    ceiling = floorplan.TOP_ROW_Y + floorplan.NPN_BOTTOM - floorplan.DEVICE_GAP
    lengths = longest_and_one_step_more(steps_down(ceiling - floor - 2 * floorplan.RPPD_MARGIN_Y) * tech.GRID)
    return w_deg, floor, ceiling, lengths, resistances(lengths, w_deg, generator.PARAMETERS["r_deg"])


@pytest.mark.parametrize("cell", TAIL_CELLS)
def test_r_deg_of_the_longest_body_that_fits_draws(cell):
    generator = load_generator(cell)
    w_deg, floor, ceiling, (longest, _), (inside, _) = r_deg_limit(generator)
    degenerations = [resistor for resistor in resistors(draw(generator, {"r_deg": inside, "w_deg": w_deg}))
                     if resistor.width == w_deg and resistor.length == longest]
    assert degenerations
    for resistor in degenerations:
        assert resistor.outline.bottom >= floor - 1e-9 and resistor.outline.top <= ceiling + 1e-9


@pytest.mark.parametrize("cell", TAIL_CELLS)
def test_r_deg_one_step_under_the_longest_draws(cell):
    generator = load_generator(cell)
    w_deg, floor, ceiling, (longest, _), _ = r_deg_limit(generator)
    shorter = round(longest - tech.GRID, 6)
    value = round(rppd_resistance(shorter, w_deg), 3)
    degenerations = [resistor for resistor in resistors(draw(generator, {"r_deg": value, "w_deg": w_deg}))
                     if resistor.width == w_deg and resistor.length == shorter]
    assert degenerations
    for resistor in degenerations:
        assert resistor.outline.bottom >= floor - 1e-9 and resistor.outline.top <= ceiling - tech.GRID + 1e-9


@pytest.mark.parametrize("cell", TAIL_CELLS)
def test_r_deg_one_step_past_the_longest_fails(cell):
    generator = load_generator(cell)
    w_deg, _, _, (_, past_length), (_, past) = r_deg_limit(generator)
    with pytest.raises(ParameterError, match=re.escape(
            f"parameter r_deg = {past} ohm at w_deg = {w_deg} um is too long ({past_length} um)")):
        draw(generator, {"r_deg": past, "w_deg": w_deg})


# NARROWEST CELL WIDTH
# The width at 0 is the cell's narrowest; the same width asked for draws, one site less fails.
# The bias cell is taken where its devices set the width and where its supply current does.

NARROWEST_CASES = [(cell, {}) for cell in CELLS] + [("cml_bias", {"r_bleed": 5400.0}),
                                                    ("cml_bias", {"r_bleed": 1850.0})]


@pytest.mark.parametrize("cell, values", NARROWEST_CASES, ids=lambda value: str(value))
def test_width_one_site_under_the_narrowest(cell, values):
    generator = load_generator(cell)
    narrowest = cell_width(*draw(generator, values))
    assert cell_width(*draw(generator, dict(values, width=narrowest))) == narrowest

    past = round(narrowest - row.SITE_WIDTH, 6)
    with pytest.raises(ParameterError, match="is under this cell's narrowest") as error:
        draw(generator, dict(values, width=past))
    asked, stated = re.search(r"width = ([\d.]+) um is under this cell's narrowest, ([\d.]+) um",
                              str(error.value)).groups()
    assert float(asked) == past
    assert float(stated) == pytest.approx(narrowest, abs=1e-9)


def test_bias_width_set_by_devices_and_by_current_differ():
    bias = load_generator("cml_bias")
    widths = [cell_width(*draw(bias, values)) for _, values in NARROWEST_CASES[-2:]]
    assert widths[0] != widths[1]


# NARROWEST BLEED RESISTOR

@pytest.mark.parametrize("r_bleed", [1850.0, 2500.0, 5400.0])
def test_bleed_one_step_under_its_narrowest(r_bleed):
    bias = load_generator("cml_bias")
    width_parameter = bias.PARAMETERS["w_bleed"]
    bleed = max(resistors(draw(bias, {"r_bleed": r_bleed})), key=lambda resistor: resistor.x)
    narrowest = bleed.width
    drawn = max(resistors(draw(bias, {"r_bleed": r_bleed, "w_bleed": narrowest})),
                key=lambda resistor: resistor.x)
    assert drawn.width == narrowest

    past = round(narrowest - width_parameter.grid, 2)
    with pytest.raises(ParameterError, match=re.escape(f"parameter w_bleed = {past} um is under the {narrowest} um")):
        draw(bias, {"r_bleed": r_bleed, "w_bleed": past})
