import json
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from bottomrail import em, floorplan, range_check, row, stack, tech
from bottomrail.cell import (ROOT, Context, Parameter, Probes, draw, load_generator, resolve, value_text,
                             variant_name)
from bottomrail.devices import ParameterError, rppd_length, rppd_resistance
from bottomrail.library import cell_names
from bottomrail.wiring import Wiring

CELLS = cell_names()


def past_limits(parameter):
    step = 1 if parameter.integer else (parameter.grid or 0.01)
    return parameter.low - step, parameter.high + step


def cases():
    for cell in CELLS:
        generator = load_generator(cell)
        for name, parameter in generator.PARAMETERS.items():
            yield cell, name, parameter


@pytest.mark.parametrize("cell,name,parameter", list(cases()), ids=lambda value: str(value)[:24])
def test_just_past_each_limit_fails(cell, name, parameter):
    generator = load_generator(cell)
    for value in past_limits(parameter):
        with pytest.raises(ParameterError, match=rf"parameter {name} = .*allowed {parameter.low} to"):
            resolve(generator, {name: value})


@pytest.mark.parametrize("cell,name,parameter", list(cases()), ids=lambda value: str(value)[:24])
def test_each_limit_is_accepted(cell, name, parameter):
    generator = load_generator(cell)
    for value in (parameter.low, parameter.high):
        assert resolve(generator, {name: value})[name] == value


@pytest.mark.parametrize("cell", CELLS)
def test_bad_values(cell):
    generator = load_generator(cell)
    for values, message in (
        ({"width": 20.0}, "parameter width = 20.0 is off its grid"),
        ({"width": "wide"}, "parameter width = 'wide' is not a number"),
        ({"width": float("nan")}, "is not finite"),
        ({"r_deg": -250.0}, "parameter r_deg = -250.0 is outside its range"),
        ({"r_deg": 250.0, "colour": 1}, "unknown parameter colour"),
    ):
        with pytest.raises(ParameterError, match=message):
            resolve(generator, values)


def test_integer_sizes():
    generator = load_generator("cml_latch_1")
    with pytest.raises(ParameterError, match="nx_track = 1.5 is not an integer"):
        resolve(generator, {"nx_track": 1.5})
    with pytest.raises(ParameterError, match="nx_track = 0 is outside its range; allowed 1 to 10"):
        resolve(generator, {"nx_track": 0})
    with pytest.raises(ParameterError, match="nx_track = 11 is outside its range; allowed 1 to 10"):
        resolve(generator, {"nx_track": 11})


def test_combinations_that_do_not_fit():
    latch = load_generator("cml_latch_1")
    with pytest.raises(ParameterError, match="width = 0.48 um is under this cell's narrowest"):
        draw(latch, {"width": 0.48})
    with pytest.raises(ParameterError, match="r_load = 1000.0 ohm at w_load = 4.0 um is too long .* load column"):
        draw(latch, {"r_load": 1000.0, "w_load": 4.0})
    with pytest.raises(ParameterError, match="r_load = 133.0 ohm at w_load = 1.32 um is under the shortest rppd"):
        draw(latch, {"r_load": 133.0, "w_load": 1.32})
    with pytest.raises(ParameterError, match="r_deg = 855.0 ohm at w_deg = 4.0 um is too long"):
        draw(latch, {"r_deg": 855.0, "w_deg": 4.0})
    bias = load_generator("cml_bias")
    with pytest.raises(ParameterError, match="r_bleed = 5400.0 ohm at w_bleed = 1.38 um is too long"):
        draw(bias, {"r_bleed": 5400.0, "w_bleed": 1.38})
    with pytest.raises(ParameterError, match="w_deg = 1.6 um carries less than i_ref = 1.2 mA"):
        draw(bias, {"w_deg": 1.6, "i_ref": 1.2})


def outline_width(layout, cell):
    return cell.dbbox(layout.layer(189, 4)).width()


@pytest.mark.parametrize("cell,lower", [("cml_latch_1", "nx_lower"), ("cml_mux2_1", "nx_select")])
def test_lower_row_moves_the_upper_pairs_apart(cell, lower):
    generator = load_generator(cell)
    widths = {}
    for nx_lower, nx_tail in ((1, 1), (4, 1), (1, 4), (4, 4), (10, 10)):
        layout, top = draw(generator, {lower: nx_lower, "nx_tail": nx_tail})
        widths[nx_lower, nx_tail] = outline_width(layout, top)
    assert widths[1, 1] == pytest.approx(32.64)
    assert widths[1, 1] < widths[4, 1] < widths[4, 4] < widths[10, 10]
    assert widths[1, 1] < widths[1, 4] < widths[4, 4]


def upper_row_emitters(top):
    """Nx of the npn13G2 in the upper row, left to right."""
    devices = []
    for instance in top.each_inst():
        child = instance.cell
        if child.is_pcell_variant() and child.pcell_declaration().name() == "npn13G2":
            origin = instance.dcplx_trans.disp
            if abs(origin.y - floorplan.TOP_ROW_Y) < 1e-6:
                devices.append((origin.x, instance.pcell_parameters_by_name()["Nx"]))
    return [nx for x, nx in sorted(devices)]


@pytest.mark.parametrize("nx_latch", [2, 3])
def test_latch_pair_above_one_emitter(nx_latch):
    latch = load_generator("cml_latch_1")
    layout, top = draw(latch, {"nx_latch": nx_latch})
    assert top.name == f"cml_latch_1__nx_latch_{nx_latch}"
    assert upper_row_emitters(top) == [1, 1, nx_latch, nx_latch]
    assert outline_width(layout, top) > 32.64

    sizes = range_check.device_sizes(latch, resolve(latch, {"nx_latch": nx_latch}))
    text = range_check.variant_schematic(schematic("cml_latch_1"), "cml_latch_1", top.name, sizes)
    assert f"XQL1 Q_N Q NL VEE npn13G2 Nx={nx_latch}" in text
    assert f"XQL2 Q Q_N NL VEE npn13G2 Nx={nx_latch}" in text
    assert "XQT1 Q_N D NT VEE npn13G2 Nx=1" in text and "XQC1 NT CLK NS VEE npn13G2 Nx=1" in text
    assert range_check.emitters(text) == 5 + 2 * nx_latch


@pytest.mark.parametrize("values", [
    {"nx_lower": 3, "nx_track": 4, "nx_latch": 2},
    {"nx_lower": 10, "nx_latch": 3},
    {"nx_lower": 10, "nx_track": 10, "nx_latch": 10, "nx_tail": 10},
], ids=lambda values: "-".join(f"{name}_{value}" for name, value in values.items()))
def test_latch_pair_with_the_other_pairs_larger(values):
    layout, top = draw(load_generator("cml_latch_1"), values)
    assert upper_row_emitters(top) == [values.get("nx_track", 1)] * 2 + [values["nx_latch"]] * 2


def test_long_load_hangs_beside_the_pairs():
    latch = load_generator("cml_latch_1")
    found = {}
    for resistance in (200.0, 1000.0):
        probes = Probes()
        layout, top = draw(latch, {"r_load": resistance}, probes=probes)
        assert outline_width(layout, top) == pytest.approx(32.64)
        found[resistance] = {probe["what"]: probe for probe in probes}
    assert "XRL2 foot up to Q_N" not in found[200.0] and "XRL1 foot up to Q" not in found[200.0]
    assert "XRL2 foot up to Q_N" in found[1000.0] and "XRL1 foot up to Q" in found[1000.0]
    assert found[1000.0]["XRL1"]["y"] < found[200.0]["XRL1"]["y"] - 1.5


def test_wider_cell_on_the_site_grid():
    layout, cell = draw(load_generator("cml_latch_1"), {"width": 48.0})
    assert cell.dbbox(layout.layer(189, 4)).width() == pytest.approx(48.0)


# FLIP-FLOP
# The master is the latch mirrored into the left half and the slave the latch shifted into the right
# half, so that the track pairs meet at the centre line.

FLOP = "cml_dff_1"
FLOP_CASES = [{}, {"nx_track": 3}, {"nx_lower": 4, "nx_tail": 2}, {"r_load": 1000.0}, {"width": 96.0}]


def placed_devices(top):
    """(kind and sizes, outline in dbu) of every npn13G2 and rppd placed in a drawn cell."""
    found = []
    for instance in top.each_inst():
        child = instance.cell
        if child.is_pcell_variant() and child.pcell_declaration().name() in ("npn13G2", "rppd"):
            values = child.pcell_parameters_by_name()
            sizes = tuple(str(values[key]) for key in ("Nx", "w", "l") if key in values)
            box = instance.bbox()
            found.append(((child.pcell_declaration().name(),) + sizes, (box.left, box.bottom, box.right, box.top)))
    return found


def half_faults(flop_devices, latch_devices, axis, mirrored):
    """The devices of one half of the flip-flop that the latch lacks, and the latch's devices that
    the half lacks, with the half taken back into the latch's own coordinates."""
    half = []
    for kind, (left, bottom, right, top) in flop_devices:
        if mirrored and right <= axis:
            half.append((kind, (axis - right, bottom, axis - left, top)))
        elif not mirrored and left >= axis:
            half.append((kind, (left - axis, bottom, right - axis, top)))
    extra = sorted(set(half) - set(latch_devices)) + sorted({item for item in half if half.count(item) > 1})
    return extra, sorted(set(latch_devices) - set(half))


def flop_halves(values):
    """The flip-flop and the latch of the same sizes, drawn into one layout, and the x of the
    flip-flop's centre line at its narrowest, in dbu."""
    layout, flop = draw(load_generator(FLOP), values)
    latch_values = {name: value for name, value in values.items() if name != "width"}
    _, latch = draw(load_generator("cml_latch_1"), latch_values, layout=layout)
    return layout, flop, latch, latch.bbox_per_layer(layout.layer(189, 4)).width()


@pytest.mark.parametrize("values", FLOP_CASES, ids=lambda values: str(values))
def test_flop_halves_are_the_latch_and_its_mirror_image(values):
    layout, flop, latch, axis = flop_halves(values)
    latch_devices = placed_devices(latch)
    assert len(latch_devices) == 10
    assert half_faults(placed_devices(flop), latch_devices, axis, mirrored=True) == ([], [])
    assert half_faults(placed_devices(flop), latch_devices, axis, mirrored=False) == ([], [])
    assert len(placed_devices(flop)) == 20


def test_flop_width_is_two_latches():
    layout, flop, latch, axis = flop_halves({})
    assert outline_width(layout, flop) == pytest.approx(65.28)
    assert axis == round(65.28 / 2 / tech.DBU)


def moved_instance(top, step, kind="npn13G2"):
    """Shift the rightmost instance of this kind by step dbu."""
    instances = [instance for instance in top.each_inst()
                 if instance.cell.is_pcell_variant() and instance.cell.pcell_declaration().name() == kind]
    instance = max(instances, key=lambda instance: instance.bbox().right)
    instance.transform(db.Trans(db.Vector(step, 0)))


@pytest.mark.parametrize("step", [5, -5])
def test_half_check_finds_a_device_one_grid_step_off(step):
    layout, flop, latch, axis = flop_halves({})
    moved_instance(flop, step)
    extra, missing = half_faults(placed_devices(flop), placed_devices(latch), axis, mirrored=False)
    assert len(extra) == len(missing) == 1 and extra[0][0] == missing[0][0]
    assert extra[0][1][0] - missing[0][1][0] == step
    assert half_faults(placed_devices(flop), placed_devices(latch), axis, mirrored=True) == ([], [])


def test_half_check_finds_a_missing_device_and_other_sizes():
    layout, flop, latch, axis = flop_halves({})
    instances = [instance for instance in flop.each_inst()
                 if instance.cell.is_pcell_variant() and instance.cell.pcell_declaration().name() == "rppd"]
    flop.erase(min(instances, key=lambda instance: instance.bbox().left))
    extra, missing = half_faults(placed_devices(flop), placed_devices(latch), axis, mirrored=True)
    assert extra == [] and [kind[0] for kind, _ in missing] == ["rppd"]

    _, wider = draw(load_generator("cml_latch_1"), {"nx_latch": 2})
    extra, missing = half_faults(placed_devices(flop), placed_devices(wider), axis, mirrored=False)
    assert len([kind for kind, _ in missing if kind[:2] == ("npn13G2", "2")]) == 2
    assert [kind for kind, _ in extra if kind[:2] == ("npn13G2", "1")]


def terminals(top):
    """{"upper" or "lower": npn13G2 terminals, left to right}, each {"B": Box, "C": Box} in dbu."""
    layout = top.layout()
    pins = layout.layer(*tech.LAYERS["Metal1.pin"])
    rows = {"upper": [], "lower": []}
    for instance in top.each_inst():
        child = instance.cell
        if not (child.is_pcell_variant() and child.pcell_declaration().name() == "npn13G2"):
            continue
        boxes = sorted((polygon.bbox() for polygon in db.Region(child.begin_shapes_rec(pins)).merged().each()),
                       key=lambda box: box.bottom)
        strips = {"B": boxes[0].transformed(instance.trans), "C": boxes[1].transformed(instance.trans)}
        level = "upper" if abs(instance.dcplx_trans.disp.y - floorplan.TOP_ROW_Y) < 1e-6 else "lower"
        rows[level].append((strips["B"].center().x, strips))
    return {level: [strips for _, strips in sorted(found, key=lambda item: item[0])]
            for level, found in rows.items()}


def net_at(top, seed):
    """The Metal1 and Metal2 joined through Via1 to a box, as one region of both metals."""
    layout = top.layout()
    metals = {name: db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
              for name in ("Metal1", "Metal2", "Via1")}
    seed = db.Region(seed)
    net = {name: metals[name].interacting(seed) for name in ("Metal1", "Metal2")}
    size = -1
    while size != sum(region.count() for region in net.values()):
        size = sum(region.count() for region in net.values())
        cuts = metals["Via1"].interacting(net["Metal1"]) + metals["Via1"].interacting(net["Metal2"])
        for name in ("Metal1", "Metal2"):
            net[name] = metals[name].interacting(cuts) + net[name]
            net[name].merge()
    return net["Metal1"] + net["Metal2"]


def reaches(net, box):
    return not (net & db.Region(box)).is_empty()


def label_box(top, port):
    for shape in top.shapes(top.layout().layer(*tech.LAYERS["Metal2.text"])).each():
        if shape.is_text() and shape.text.string == port:
            return db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
    raise AssertionError(f"no label {port}")


def flop_nets(top):
    """Which bases of the flip-flop each of MQ, MQ_N, CLK and CLK_N reaches on Metal1 and Metal2."""
    rows = terminals(top)
    upper, lower = rows["upper"], rows["lower"]
    assert len(upper) == 8 and len(lower) == 6
    bases = {
        "XMQL2": upper[0]["B"], "XMQL1": upper[1]["B"], "XMQT2": upper[2]["B"], "XMQT1": upper[3]["B"],
        "XSQT1": upper[4]["B"], "XSQT2": upper[5]["B"], "XSQL1": upper[6]["B"], "XSQL2": upper[7]["B"],
        "XMQC2": lower[0]["B"], "XMQC1": lower[2]["B"], "XSQC1": lower[3]["B"], "XSQC2": lower[5]["B"],
    }
    seeds = {"MQ": upper[2]["C"], "MQ_N": upper[3]["C"], "CLK": label_box(top, "CLK"),
             "CLK_N": label_box(top, "CLK_N")}
    found = {}
    for net, seed in seeds.items():
        region = net_at(top, seed)
        found[net] = sorted(name for name, box in bases.items() if reaches(region, box))
    return found


FLOP_BASES = {
    "MQ": ["XMQL1", "XSQT1"],
    "MQ_N": ["XMQL2", "XSQT2"],
    "CLK": ["XMQC2", "XSQC1"],
    "CLK_N": ["XMQC1", "XSQC2"],
}


@pytest.mark.parametrize("values", FLOP_CASES, ids=lambda values: str(values))
def test_master_outputs_reach_the_slave_track_pair(values):
    layout, top = draw(load_generator(FLOP), values)
    assert flop_nets(top) == FLOP_BASES


def test_cut_link_is_found():
    layout, top = draw(load_generator(FLOP))
    axis = round(outline_width(layout, top) / 2 / tech.DBU)
    metal2 = top.shapes(layout.layer(*tech.LAYERS["Metal2"]))
    crossing = [shape for shape in metal2.each() if shape.bbox().left < axis < shape.bbox().right
                and shape.bbox().bottom > round(floorplan.TOP_ROW_Y / tech.DBU)]
    assert len(crossing) == 1
    metal2.erase(crossing[0])
    assert flop_nets(top) == dict(FLOP_BASES, MQ=["XMQL1"])


def test_clock_lines_swap_metals_at_the_centre_line():
    layout, top = draw(load_generator(FLOP))
    axis = outline_width(layout, top) / 2
    line = db.Region(db.DBox(0, 1.5, 2 * axis, 1.74).to_itype(tech.DBU))
    lengths = {}
    for name in ("Metal1", "Metal2"):
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged() & line
        for side, box in (("left", db.DBox(0, 0, axis, 3)), ("right", db.DBox(axis, 0, 2 * axis, 3))):
            lengths[name, side] = (drawn & db.Region(box.to_itype(tech.DBU))).area() / (0.24 / tech.DBU) * tech.DBU
    assert lengths["Metal1", "left"] == pytest.approx(lengths["Metal1", "right"], abs=1.0)
    assert lengths["Metal2", "left"] == pytest.approx(lengths["Metal2", "right"], abs=1.0)


def test_flop_rail_totals_are_both_tails():
    probes = Probes()
    draw(load_generator(FLOP), {"i_tail": 0.8}, probes=probes)
    totals = [(probe["rail"], probe["current"]) for probe in probes if probe["kind"] == "rail"]
    assert sorted(totals) == [("VCC", 1.6), ("VEE", 1.6)]


# PARTS

def test_part_moves_its_probes():
    trans = db.DTrans(db.DTrans.M90, db.DVector(10.0, 0))
    box = stack.moved_probe({"kind": "cuts", "box": [1.0, 2.0, 3.0, 4.0]}, trans)["box"]
    assert box == [7.0, 2.0, 9.0, 4.0]
    assert stack.moved_probe({"kind": "wire", "x": 1.5, "y": 2.0, "flow": "x"}, trans) == \
        {"kind": "wire", "x": 8.5, "y": 2.0, "flow": "x"}
    shifted = stack.moved_probe({"kind": "entry", "x": 1.5}, db.DTrans(db.DVector(10.0, 0)))
    assert shifted == {"kind": "entry", "x": 11.5}


@pytest.mark.parametrize("trans", [db.DTrans(db.DTrans.R90, db.DVector(10.0, 0)), db.DTrans(db.DTrans.M0),
                                   db.DTrans(db.DVector(0, 0.42))], ids=["turned", "flipped", "raised"])
def test_part_moves_only_along_the_row(trans):
    layout = db.Layout()
    context = Context(layout, layout.create_cell("case"))
    part = stack.Part(context, "part")
    with pytest.raises(ValueError, match="moves along the row"):
        part.place(trans)


def build(tmp_path, cell, *settings):
    gds = tmp_path / f"{cell}.gds"
    lef = tmp_path / f"{cell}.lef"
    command = [sys.executable, "-m", "bottomrail.build", cell, "--gds", str(gds), "--lef", str(lef)]
    for setting in settings:
        command += ["--set", setting]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))
    return done, gds, lef


@pytest.mark.parametrize("setting,message", [
    ("nx_track=0", "nx_track = 0 is outside its range; allowed 1 to 10"),
    ("nx_track=11", "nx_track = 11 is outside its range; allowed 1 to 10"),
    ("r_load=-200", "r_load = -200 is outside its range; allowed 133.0 to 1000.0 ohm"),
    ("width=33", "width = 33 is off its grid"),
    ("nx_track=abc", "nx_track = 'abc' is not a number"),
    ("speed=3", "unknown parameter speed"),
])
def test_build_stops_and_writes_nothing(tmp_path, setting, message):
    done, gds, lef = build(tmp_path, "cml_latch_1", setting)
    assert done.returncode == 1
    assert message in done.stderr
    assert not gds.exists() and not lef.exists()


def test_build_unknown_cell(tmp_path):
    done, gds, lef = build(tmp_path, "nokit_cell")
    assert done.returncode == 1
    assert "no generator for nokit_cell" in done.stderr
    assert not gds.exists()


def test_build_writes_both_views(tmp_path):
    done, gds, lef = build(tmp_path, "cml_bias")
    assert done.returncode == 0, done.stderr
    assert gds.stat().st_size > 0
    assert "MACRO cml_bias" in lef.read_text()


def test_bias_cell_widens_with_its_current():
    bias = load_generator("cml_bias")
    widths = []
    for bleed in (5400.0, 1850.0):
        layout, cell = draw(bias, {"r_bleed": bleed})
        widths.append(cell.dbbox(layout.layer(189, 4)).width())
    # 5.4 kohm: set by the devices; 1.85 kohm: 1.15 mA + 1.25 V / 1.665 kohm = 1.90 mA at 0.08 mA/um
    assert widths[0] == pytest.approx(18.72)
    assert widths[1] == pytest.approx(24.0)


# RANGE ENDS
# Every stated range end draws with the other parameters at their defaults. make range-check runs
# signoff drc and lvs and the EM check on the same ends (doc/row.rst, Range check).

@pytest.mark.parametrize("cell,name,value", range_check.range_ends(), ids=lambda value: str(value))
def test_each_range_end_draws(cell, name, value):
    layout, top = draw(load_generator(cell), {name: value})
    assert top.dbbox().width() > 0


# Values inside each range draw too. A w_bleed between 0, which stands for the narrowest bleed,
# and that narrowest (0.98 um at the default 2500 ohm) is refused, because it carries too little,
# and so is a width under the cell's narrowest (the flip-flop's 65.28 um against the step of 60 um).

INSIDE_STEPS = 8
NARROWEST = {}


def narrowest(cell):
    if cell not in NARROWEST:
        layout, top = draw(load_generator(cell))
        NARROWEST[cell] = outline_width(layout, top)
    return NARROWEST[cell]


def inside_cases():
    ends = set(range_check.range_ends())
    for cell, name, value in range_check.range_ends(steps=INSIDE_STEPS):
        if (cell, name, value) in ends:
            continue
        marks = []
        if (cell, name) == ("cml_bias", "w_bleed") and value < 0.98:
            marks = [pytest.mark.xfail(strict=True, raises=ParameterError,
                                       reason="w_bleed under the narrowest bleed is refused; 0 stands for it")]
        if name == "width" and value < narrowest(cell):
            marks = [pytest.mark.xfail(strict=True, raises=ParameterError,
                                       reason="a width under the cell's narrowest is refused; 0 stands for it")]
        yield pytest.param(cell, name, value, marks=marks, id=f"{cell}-{name}-{value}")


@pytest.mark.parametrize("cell,name,value", list(inside_cases()))
def test_each_value_inside_a_range_draws(cell, name, value):
    layout, top = draw(load_generator(cell), {name: value})
    assert top.dbbox().width() > 0


def test_range_ends_cover_both_ends_once():
    ends = range_check.range_ends(["cml_latch_1"])
    assert ("cml_latch_1", "nx_lower", 1) in ends and ("cml_latch_1", "nx_lower", 10) in ends
    assert ("cml_latch_1", "width", 0.0) in ends and ("cml_latch_1", "width", 480.0) in ends
    assert ("cml_latch_1", "nx_latch", 1) in ends and ("cml_latch_1", "nx_latch", 10) in ends
    assert len(ends) == 20


def test_range_of_one_value_gives_one_end(monkeypatch):
    generator = FakeGenerator()
    generator.PARAMETERS = {"nx_a": Parameter(1, 1, 1, integer=True)}
    monkeypatch.setattr(range_check, "load_generator", lambda cell: generator)
    assert range_check.range_ends(["cml_case"]) == [("cml_case", "nx_a", 1)]
    assert range_check.range_ends(["cml_case"], steps=4) == [("cml_case", "nx_a", 1)]


def test_values_inside_a_range():
    latch = load_generator("cml_latch_1").PARAMETERS
    assert range_check.inside(latch["nx_lower"], 4) == [2, 3, 4, 5, 6, 7, 8, 9]
    assert range_check.inside(latch["nx_latch"], 4) == [2, 3, 4, 5, 6, 7, 8, 9]
    assert range_check.inside(Parameter(1, 1, 1, integer=True), 4) == []
    assert range_check.inside(latch["w_load"], 4) == [1.99, 2.66, 3.33]
    assert range_check.inside(latch["r_load"], 3) == [422.0, 711.0]
    assert range_check.inside(latch["i_tail"], 1) == []
    bias = load_generator("cml_bias").PARAMETERS
    assert range_check.inside(bias["w_bleed"], 3) == [0.46, 0.92]
    ends = range_check.range_ends(["cml_latch_1"], steps=2)
    assert ends[:4] == [("cml_latch_1", "nx_lower", 1)] + [("cml_latch_1", "nx_lower", 2)] + \
        [("cml_latch_1", "nx_lower", 3), ("cml_latch_1", "nx_lower", 4)]
    assert ("cml_latch_1", "r_deg", 477.5) in ends and ("cml_latch_1", "r_deg", 855.0) in ends


# VARIANT NAMES

def test_default_variant_keeps_the_cell_name():
    for cell in CELLS:
        layout, top = draw(load_generator(cell))
        assert top.name == cell


def test_variant_names_its_parameters():
    latch = load_generator("cml_latch_1")
    assert variant_name(latch, resolve(latch, {"nx_lower": 10})) == "cml_latch_1__nx_lower_10"
    assert variant_name(latch, resolve(latch, {"i_tail": 0.9, "r_load": 1000})) == \
        "cml_latch_1__i_tail_0p9__r_load_1000"
    assert variant_name(latch, resolve(latch, {"r_load": 285.7})) == "cml_latch_1"


def test_value_text():
    for value, text in ((10, "10"), (1000.0, "1000"), (1.2, "1p2"), (0.48, "0p48"), (1e-05, "0p00001"),
                        (133.25, "133p25")):
        assert value_text(value) == text


def test_two_variants_share_one_layout():
    latch = load_generator("cml_latch_1")
    layout, first = draw(latch, {"nx_lower": 2})
    layout, second = draw(latch, {"nx_lower": 3}, layout=layout)
    assert {first.name, second.name} == {"cml_latch_1__nx_lower_2", "cml_latch_1__nx_lower_3"}


def test_build_names_the_variant(tmp_path):
    done, gds, lef = build(tmp_path, "cml_latch_1", "nx_lower=2")
    assert done.returncode == 0, done.stderr
    assert "MACRO cml_latch_1__nx_lower_2" in lef.read_text()


# VARIANT SCHEMATICS

def schematic(cell):
    with open(os.path.join(ROOT, "cells", cell, f"{cell}.spice")) as stream:
        return stream.read()


@pytest.mark.parametrize("cell", CELLS)
def test_default_sizes_give_the_cell_schematic(cell):
    generator = load_generator(cell)
    sizes = range_check.device_sizes(generator, resolve(generator))
    assert range_check.variant_schematic(schematic(cell), cell, cell, sizes) == schematic(cell)


def test_variant_schematic_sets_nx_and_name():
    latch = load_generator("cml_latch_1")
    values = resolve(latch, {"nx_lower": 10, "r_load": 1000.0})
    sizes = range_check.device_sizes(latch, values)
    text = range_check.variant_schematic(schematic("cml_latch_1"), "cml_latch_1", "cml_latch_1__x", sizes)
    assert ".subckt cml_latch_1__x D D_N CLK CLK_N Q Q_N VB VCC VEE" in text
    assert ".ends cml_latch_1__x" in text and text.startswith("* cml_latch_1__x\n")
    assert "XQC1 NT CLK NS VEE npn13G2 Nx=10" in text and "XQC2 NL CLK_N NS VEE npn13G2 Nx=10" in text
    assert "XQS NS VB NE VEE npn13G2 Nx=1" in text
    assert "XRL1 VCC Q VEE rppd w=1.5e-6 l=5.52e-6" in text


def test_bleed_width_zero_takes_the_narrowest():
    bias = load_generator("cml_bias")
    assert range_check.device_sizes(bias, resolve(bias))["XRBLEED"] == {"w": "0.98e-6", "l": "9.21e-6"}
    assert range_check.device_sizes(bias, resolve(bias, {"w_bleed": 1.2}))["XRBLEED"]["w"] == "1.2e-6"


class FakeGenerator:
    CELL = "cml_latch_1"

    def __init__(self, *names):
        self.PARAMETERS = {name: None for name in names}


def test_unmapped_parameter_fails():
    sizes = range_check.SIZES["cml_latch_1"]
    generator = FakeGenerator(*sizes, "nx_spare")
    with pytest.raises(range_check.RangeCheckError, match="parameter nx_spare sizes no schematic device"):
        range_check.device_sizes(generator, {})


def test_stale_map_entry_fails():
    names = [name for name in range_check.SIZES["cml_latch_1"] if name != "nx_tail"]
    with pytest.raises(range_check.RangeCheckError, match="the map names nx_tail, which is no parameter"):
        range_check.device_sizes(FakeGenerator(*names), {})


def test_cell_without_map_fails():
    generator = FakeGenerator("nx_a")
    generator.CELL = "nokit_cell"
    with pytest.raises(range_check.RangeCheckError, match="nokit_cell: no map"):
        range_check.device_sizes(generator, {})


def test_unknown_kind_and_missing_width_fail():
    with pytest.raises(range_check.RangeCheckError, match="maps to 'gate', neither Nx nor rppd"):
        range_check.device_sizes(FakeGenerator("nx_a"), {"nx_a": 1}, {"nx_a": ("gate", None, ("XQA",))})
    sizes = {"r_a": range_check.rppd("r_a", "w_a", "XRA"), "w_a": range_check.rppd("r_a", "w_a", "XRA")}
    with pytest.raises(range_check.RangeCheckError, match="w_a = 0 gives no rppd width"):
        range_check.device_sizes(FakeGenerator("r_a", "w_a"), {"r_a": 200.0, "w_a": 0.0}, sizes)


@pytest.mark.parametrize("change,message", [
    (lambda text: text.replace("* cml_latch_1\n", "* cml_other\n"), "title line is not"),
    (lambda text: text.replace(".subckt cml_latch_1", ".subckt cml_other"), ".subckt where only"),
    (lambda text: text.replace("* LOADS", ".subckt cml_latch_1 D"), "holds 2 '.subckt cml_latch_1'"),
    (lambda text: text.replace(".ends cml_latch_1\n", ""), "and 0 '.ends cml_latch_1'"),
    (lambda text: text.replace("XQC2 NL CLK_N NS VEE npn13G2 Nx=1\n", ""), "no device XQC2 in the schematic"),
    (lambda text: text.replace("XQC1 NT CLK NS VEE npn13G2 Nx=1", "XQC1 NT CLK NS VEE npn13G2"), "XQC1 has 0 Nx="),
    (lambda text: text.replace("XQC1 NT CLK NS VEE npn13G2 Nx=1", "XQC1 NT CLK NS VEE npn13G2 Nx=1 Nx=2"),
     "XQC1 has 2 Nx="),
    (lambda text: text.replace("* TAIL", ".include nokit.lib"), ".include where only"),
    (lambda text: "", "title line is not"),
])
def test_garbled_schematic_fails(change, message):
    latch = load_generator("cml_latch_1")
    sizes = range_check.device_sizes(latch, resolve(latch))
    with pytest.raises(range_check.RangeCheckError, match=message):
        range_check.variant_schematic(change(schematic("cml_latch_1")), "cml_latch_1", "v", sizes)


# SIGNOFF CONFIGURATION AND REPORT

def test_config_lists_the_variants():
    text = range_check.config_text(["cml_latch_1", "cml_latch_1__nx_lower_10"], os.path.join(ROOT, "build", "range"))
    assert 'cells = ["cml_latch_1", "cml_latch_1__nx_lower_10"]' in text
    assert 'layout = "build/range/gds/{cell}.gds"' in text
    assert 'schematic = "build/range/spice/{cell}.spice"' in text
    assert 'lef = ["build/range/lef/{cell}.lef", "lef/cml_site.lef"]' in text
    with pytest.raises(range_check.RangeCheckError, match="no variant"):
        range_check.config_text([], os.path.join(ROOT, "build", "range"))
    with pytest.raises(range_check.RangeCheckError, match="outside the project"):
        range_check.config_text(["cml_latch_1"], os.path.dirname(ROOT))


CASES = os.path.join(ROOT, "tests", "cases", "range")
VARIANTS = ["cml_case", "cml_case__nx_a_2"]
INPUTS = {f"tests/cases/range/cml_case__nx_a_2.{kind}": os.path.join(CASES, f"cml_case__nx_a_2.{kind}")
          for kind in ("layout", "spice")}


def report_case(tmp_path, change=None):
    with open(os.path.join(CASES, "report_pass.json")) as stream:
        report = json.load(stream)
    if change:
        change(report)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return str(path)


def test_report_that_passes(tmp_path):
    results = range_check.read_report(report_case(tmp_path), VARIANTS, INPUTS)
    assert results == {variant: {"drc": ("pass", ""), "lvs": ("pass", "")} for variant in VARIANTS}


def test_report_with_a_failing_item(tmp_path):
    def fail(report):
        report["checks"]["lvs"]["items"][3] = {"name": "cml_case__nx_a_2/port_order", "status": "fail",
                                               "text": "Y before A"}
    results = range_check.read_report(report_case(tmp_path, fail), VARIANTS, INPUTS)
    assert results["cml_case__nx_a_2"]["lvs"] == ("fail", "cml_case__nx_a_2/port_order: Y before A")
    assert results["cml_case"]["lvs"] == ("pass", "")
    assert results["cml_case__nx_a_2"]["drc"] == ("pass", "")


def test_report_where_a_cell_breaks_a_rule(tmp_path):
    def fail(report):
        report["checks"]["drc"]["items"][1] = {"name": "cml_case__nx_a_2/M2.b", "status": "fail",
                                               "text": "1 of M2.b"}
    results = range_check.read_report(report_case(tmp_path, fail), VARIANTS, INPUTS)
    assert results["cml_case__nx_a_2"]["drc"] == ("fail", "cml_case__nx_a_2/M2.b: 1 of M2.b")
    assert results["cml_case"]["drc"] == ("pass", "")


def test_emitters_of_a_schematic():
    assert range_check.emitters(schematic("cml_latch_1")) == 7
    assert range_check.emitters(schematic("cml_ef_1")) == 6
    with pytest.raises(range_check.RangeCheckError, match="line 2: an npn13G2 without one whole Nx"):
        range_check.emitters("* case\nXQ1 C B E VEE npn13G2 Nx=two\n")
    with pytest.raises(range_check.RangeCheckError, match="line 1: an npn13G2 without one whole Nx"):
        range_check.emitters("XQ1 C B E VEE npn13G2\n")


def test_batches_keep_each_run_under_the_emitter_count():
    assert range_check.batches([("a", 3000), ("b", 2000), ("c", 500)]) == [["a"], ["b", "c"]]
    assert range_check.batches([("b", 2000), ("a", 3000), ("c", 500)]) == [["b"], ["a", "c"]]
    assert range_check.batches([("a", 2000), ("b", 2000)]) == [["a", "b"]]
    assert range_check.batches([("a", 2000), ("b", 2001)]) == [["a"], ["b"]]
    assert range_check.batches([("a", 5000), ("b", 10)]) == [["a"], ["b"]]
    assert range_check.batches([]) == []
    assert [range_check.config_name(index) for index in range(3)] == ["range", "range-2", "range-3"]


def drop_lvs(report):
    del report["checks"]["lvs"]


def drop_item(report):
    report["checks"]["drc"]["items"] = report["checks"]["drc"]["items"][:1]


def drop_input(report):
    del report["inputs"]["tests/cases/range/cml_case__nx_a_2.spice"]


def stale_input(report):
    report["inputs"]["tests/cases/range/cml_case__nx_a_2.layout"] = "0" * 64


@pytest.mark.parametrize("change,message", [
    (drop_lvs, "no lvs section"),
    (drop_item, "drc has no item for cml_case__nx_a_2"),
    (drop_input, "did not read tests/cases/range/cml_case__nx_a_2.spice"),
    (stale_input, "read another tests/cases/range/cml_case__nx_a_2.layout"),
    (lambda report: report.pop("checks"), "no checks"),
    (lambda report: report.pop("inputs"), "no inputs"),
])
def test_report_that_lacks_a_part_fails(tmp_path, change, message):
    with pytest.raises(range_check.RangeCheckError, match=message):
        range_check.read_report(report_case(tmp_path, change), VARIANTS, INPUTS)


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(range_check.RangeCheckError, match="no signoff report"):
        range_check.read_report(str(tmp_path / "report.json"), VARIANTS, INPUTS)
    with pytest.raises(range_check.RangeCheckError, match="not JSON"):
        range_check.read_report(os.path.join(CASES, "report_garbled.json"), VARIANTS, INPUTS)


def test_pending_rows_match_by_generator():
    pending = range_check.VariantPending([("em:cml_bias:XQREF_collector_Cont", "cml_bias", "XQREF_collector_Cont")])
    assert pending.listed("cml_bias__i_ref_1p2", "XQREF collector Cont")
    assert pending.listed("cml_bias", "XQREF collector Cont")
    assert not pending.listed("cml_ef_1__nx_pull_2", "XQREF collector Cont")
    assert not pending.listed("cml_bias_x", "XQREF collector Cont")


def test_table_rows():
    ends = [("cml_case", "nx_a", 1), ("cml_case", "nx_a", 2), ("cml_case", "nx_a", 3)]
    drawn = {ends[0]: ("cml_case", None), ends[1]: ("cml_case__nx_a_2", None),
             ends[2]: ("cml_case__nx_a_3", "too wide")}
    results = {"cml_case": {"drc": ("pass", ""), "lvs": ("pass", "")},
               "cml_case__nx_a_2": {"drc": ("pass", ""), "lvs": ("fail", "npn13g2: 1 against 2")}}
    ems = {"cml_case": ("pass", ""), "cml_case__nx_a_2": ("fail", "short")}
    lines = range_check.table(ends, drawn, results, ems).splitlines()
    assert lines[0] == lines[2] == lines[-1] and set(lines[0]) == {"=", " "}
    assert lines[1].split() == ["Cell", "Range", "end", "Drew", "drc", "lvs", "EM"]
    assert [line.split() for line in lines[3:-1]] == [
        ["cml_case", "nx_a", "=", "1", "yes", "pass", "pass", "pass"],
        ["cml_case", "nx_a", "=", "2", "yes", "pass", "fail", "fail"],
        ["cml_case", "nx_a", "=", "3", "no", "not", "run", "not", "run", "not", "run"],
    ]


def test_variant_views_and_em(tmp_path):
    variant, error = range_check.build_variant("cml_bias", "i_ref", 0.9, str(tmp_path))
    assert (variant, error) == ("cml_bias__i_ref_0p9", None)
    paths = range_check.variant_paths(str(tmp_path), variant)
    assert "MACRO cml_bias__i_ref_0p9" in open(paths["lef"]).read()
    assert ".subckt cml_bias__i_ref_0p9 IREF VB VCC VEE" in open(paths["spice"]).read()
    assert range_check.em_result(str(tmp_path), variant, []) == ("pass", "")

    # A collector probe raised past its bar fails, unless a row of the generator's name lists it.
    record = json.loads(open(paths["em"]).read())
    for probe in record["probes"]:
        if probe["what"] == "XQREF collector Cont":
            probe["current"] = 1.2
    with open(paths["em"], "w") as stream:
        json.dump(record, stream)
    status, text = range_check.em_result(str(tmp_path), variant, [])
    assert status == "fail" and "XQREF collector Cont" in text
    rows = [("em:cml_bias:XQREF_collector_Cont", "cml_bias", "XQREF_collector_Cont")]
    assert range_check.em_result(str(tmp_path), variant, rows) == ("pass", "")

    with open(paths["em"], "w") as stream:
        stream.write("{")
    status, text = range_check.em_result(str(tmp_path), variant, rows)
    assert status == "fail" and "ERROR" in text


# LEVEL-SHIFT BUFFER
# R_S stands in a column of its own between the pair devices, with its head on the emitter bar
# until its foot reaches the column floor; a longer R_S keeps its foot there and its head rises.

BUFFER = "cml_buf_1"


def buffer_probes(values=None):
    probes = Probes()
    layout, top = draw(load_generator(BUFFER), values, probes=probes)
    return layout, top, {probe["what"]: probe for probe in probes}


def test_buffer_follows_its_input():
    # A is on the device whose collector is Y_N, so Y rises with A
    text = schematic(BUFFER)
    assert "XQA1 Y_N A NP VEE npn13G2 Nx=1" in text
    assert "XQA2 Y A_N NP VEE npn13G2 Nx=1" in text
    assert "XRS NP NS VEE rppd w=2e-6 l=9.1e-6" in text
    assert "XQS NS VB NE VEE npn13G2 Nx=1" in text
    assert range_check.emitters(text) == 3


def test_buffer_shift_drop_at_the_unit_current():
    parameters = load_generator(BUFFER).PARAMETERS
    assert parameters["r_shift"].default * 0.7e-3 == pytest.approx(0.85, abs=5e-4)
    assert parameters["w_shift"].default == parameters["w_deg"].default


def test_buffer_variant_schematic_sizes_r_shift():
    generator = load_generator(BUFFER)
    values = resolve(generator, {"r_shift": 1000.0, "nx_pair": 3})
    sizes = range_check.device_sizes(generator, values)
    text = range_check.variant_schematic(schematic(BUFFER), BUFFER, "cml_buf_1__v", sizes)
    assert f"XRS NP NS VEE rppd w=2e-6 l={rppd_length(1000.0, 2.0):g}e-6" in text
    assert "XQA1 Y_N A NP VEE npn13G2 Nx=3" in text and "XQS NS VB NE VEE npn13G2 Nx=1" in text


@pytest.mark.parametrize("r_shift", [100.0, 1214.3])
def test_buffer_shift_head_on_the_emitter_bar(r_shift):
    _, _, probes = buffer_probes({"r_shift": r_shift})
    head = probes["XRS head Cont"]["box"]
    assert (head[1] + head[3]) / 2 == pytest.approx(floorplan.TOP_ROW_Y)
    assert "emitter bar up to XRS" not in probes


def test_buffer_long_shift_stands_on_the_column_floor():
    generator = load_generator(BUFFER)
    _, _, probes = buffer_probes({"r_shift": 1460.7})
    foot, head = probes["XRS foot Cont"]["box"], probes["XRS head Cont"]["box"]
    assert foot[1] - generator.HEAD_PAD == pytest.approx(row.RAIL_BAND)
    assert head[1] > floorplan.TOP_ROW_Y
    assert "emitter bar up to XRS" in probes


def test_buffer_longest_shift_and_one_step_more():
    generator = load_generator(BUFFER)
    parameter = generator.PARAMETERS["r_shift"]
    width = generator.PARAMETERS["w_shift"].high
    longest = generator.SHIFT_LONGEST
    past_length = round(longest + tech.GRID, 6)
    inside, past = (round(rppd_resistance(length, width), 3) for length in (longest, past_length))
    assert rppd_length(inside, width) == longest and rppd_length(past, width) == past_length
    assert parameter.low <= inside < past <= parameter.high

    _, _, probes = buffer_probes({"r_shift": inside, "w_shift": width})
    foot, head = probes["XRS foot Cont"]["box"], probes["XRS head Cont"]["box"]
    assert foot[1] - generator.HEAD_PAD == pytest.approx(row.RAIL_BAND)
    assert head[3] + generator.HEAD_PAD == pytest.approx(row.CELL_HEIGHT - row.RAIL_BAND)
    with pytest.raises(ParameterError, match=re.escape(
            f"parameter r_shift = {past} ohm at w_shift = {width} um is too long ({past_length} um)")):
        draw(generator, {"r_shift": past, "w_shift": width})


def joint(gap, above):
    """The Metal2 that the buffer's join draws from a wire (5.0 to 5.73 um) to a pad 1.96 um wide."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("case")
    wire = (5.0, 5.73)
    if above:
        pad = db.DBox(1.0, wire[1] + gap, 2.96, wire[1] + gap + 0.8)
    else:
        pad = db.DBox(1.0, wire[0] - gap - 0.8, 2.96, wire[0] - gap)
    box = load_generator(BUFFER).join(Wiring(layout, cell), 1.98, wire, pad, 0.73, 0.24)
    shapes = [shape.dbox for shape in cell.shapes(layout.layer(*tech.LAYERS["Metal2"])).each()]
    return box, shapes, pad, wire


@pytest.mark.parametrize("above", [True, False], ids=["pad above", "pad below"])
@pytest.mark.parametrize("gap, width", [(0.24, 1.96), (0.245, 0.73)], ids=["at the space", "one step more"])
def test_buffer_join_fills_a_gap_up_to_the_metal2_space(gap, width, above):
    box, shapes, pad, wire = joint(gap, above)
    assert len(shapes) == 1 and shapes[0] == box
    assert box.width() == pytest.approx(width)
    assert box.bottom == pytest.approx(min(pad.bottom, wire[0]))
    assert box.top == pytest.approx(max(pad.top, wire[1]))


@pytest.mark.parametrize("gap", [0.0, -0.3])
def test_buffer_join_of_a_pad_on_the_wire_draws_nothing(gap):
    for above in (True, False):
        box, shapes, pad, wire = joint(gap, above)
        assert shapes == [] and box == pad


def test_buffer_widens_where_the_tail_passes_the_right_load():
    generator = load_generator(BUFFER)
    widths = {}
    for key, values in (("default", {}), ("tail 2", {"nx_tail": 2}), ("tail 3", {"nx_tail": 3}),
                        ("pair 2", {"nx_pair": 2})):
        layout, top = draw(generator, values)
        widths[key] = outline_width(layout, top)
    assert widths["default"] == pytest.approx(21.6)
    assert widths["tail 2"] == pytest.approx(21.6)
    assert widths["default"] < widths["tail 3"]
    assert widths["default"] < widths["pair 2"]


def lef_pins(text):
    """{pin: (layers, rects)} of a LEF macro."""
    pins = {}
    for block in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        name, body = block
        pins[name] = (re.findall(r"LAYER (\S+) ;", body), re.findall(r"RECT ([\d. -]+) ;", body), body)
    return pins


def test_buffer_lef(tmp_path):
    done, gds, lef = build(tmp_path, BUFFER)
    assert done.returncode == 0, done.stderr
    text = lef.read_text()
    assert "MACRO cml_buf_1" in text and "  SIZE 21.600 BY 16.800 ;" in text
    pins = lef_pins(text)
    assert sorted(pins) == sorted(name for name, _, _ in load_generator(BUFFER).PORTS)
    for name in ("A", "A_N", "Y", "Y_N"):
        assert set(pins[name][0]) == {"Metal2"}, name
        assert "SHAPE ABUTMENT" not in pins[name][2]
    layers, rects, body = pins["VB"]
    assert layers == ["Metal3"] and "0.000 2.210 21.600 2.410" in rects and "SHAPE ABUTMENT" in body
