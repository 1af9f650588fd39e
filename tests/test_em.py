import io
import json
import os

import klayout.db as db
import pytest

from bottomrail import build, em, row, tail
from bottomrail.cell import load_generator
from bottomrail.library import ROOT, cell_names

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "em")
CELL = "emcase"


def write_gds(path, shapes, cell=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, shape in shapes:
        index = layout.layer(*em.layer_source(name))
        top.shapes(index).insert(db.DBox(*shape) if isinstance(shape, tuple) else shape)
    layout.write(str(path))
    return str(path)


def write_probes(path, probes, cell=CELL):
    with open(path, "w") as stream:
        json.dump({"written_by": "tests/test_em.py", "cell": cell, "probes": probes}, stream)
    return str(path)


def run(tmp_path, shapes, probes, required=()):
    out = io.StringIO()
    failures = em.check_cell(write_gds(tmp_path / "case.gds", shapes),
                             write_probes(tmp_path / "case.em.json", probes), out, required=required)
    return failures, out.getvalue()


def wire(layer, x, y, flow, current, tail=False):
    return {"kind": "wire", "what": "wire", "layer": layer, "x": x, "y": y, "flow": flow, "current": current,
            "tail": tail}


def cuts(layer, box, current, tail=False):
    return {"kind": "cuts", "what": "cuts", "layer": layer, "box": list(box), "current": current, "tail": tail}


def via_row(count, size=0.19, pitch=0.41, y=0.0):
    return [("Via1", (i * pitch, y, i * pitch + size, y + size)) for i in range(count)]


# FIGURES

def test_narrow_line_figures_and_unchanged_densities():
    assert row.em_current("Metal1", 0.16) == pytest.approx(0.288)
    assert row.em_current("Metal1", 0.36) == pytest.approx(0.288)
    assert row.em_current("Metal1", 0.365) == pytest.approx(0.292)
    assert row.em_current("Metal2", 0.3, tail=True) == pytest.approx(0.36)
    assert row.em_current("Metal3", 0.305) == pytest.approx(0.488)
    assert row.em_current("Metal1", 1.0) == pytest.approx(0.8)
    assert row.em_current("Metal2", 1.0, tail=True) == pytest.approx(1.2)
    assert row.em_current("TopVia1", cuts=2) == pytest.approx(2.24)
    assert row.em_current("TopVia2", cuts=1, tail=True) == pytest.approx(6.0)
    with pytest.raises(ValueError):
        row.em_current("Metal1", 0.155)
    with pytest.raises(ValueError):
        row.em_current("Metal2", 0.195)


# WIRES

@pytest.mark.parametrize("width, passes", [(0.96, True), (0.955, False)])
def test_tail_wire_one_grid_step_each_side(tmp_path, width, passes):
    failures, text = run(tmp_path, [("Metal2", (0, 0, 5, width))], [wire("Metal2", 2.5, width / 2, "x", 1.15, True)])
    assert (failures == 0) == passes, text
    assert f"Metal2 {width:.3f} um" in text


@pytest.mark.parametrize("width, passes", [(1.44, True), (1.435, False)])
def test_wire_across_x_one_grid_step_each_side(tmp_path, width, passes):
    failures, text = run(tmp_path, [("Metal1", (0, 0, width, 5))], [wire("Metal1", width / 2, 2.5, "y", 1.15)])
    assert (failures == 0) == passes, text


@pytest.mark.parametrize("layer, width, current, passes", [
    ("Metal1", 0.2, 0.288, True), ("Metal1", 0.2, 0.289, False),
    ("Metal1", 0.365, 0.292, True), ("Metal1", 0.365, 0.293, False),
    ("Metal2", 0.2, 0.48, True), ("Metal2", 0.2, 0.481, False),
])
def test_narrow_lines_at_their_fixed_figures(tmp_path, layer, width, current, passes):
    failures, text = run(tmp_path, [(layer, (0, 0, 4, width))], [wire(layer, 2, width / 2, "x", current)])
    assert (failures == 0) == passes, text


def test_line_under_the_narrowest_figure_fails(tmp_path):
    failures, text = run(tmp_path, [("Metal1", (0, 0, 4, 0.155))], [wire("Metal1", 2, 0.07, "x", 0.01)])
    assert failures == 1 and "ERROR" in text and "0.16 um" in text


def test_tail_share_against_normal_share(tmp_path):
    shapes = [("Metal2", (0, 0, 5, 1.0))]
    assert run(tmp_path, shapes, [wire("Metal2", 2.5, 0.5, "x", 1.5, tail=False)])[0] == 0
    failures, text = run(tmp_path, shapes, [wire("Metal2", 2.5, 0.5, "x", 1.5, tail=True)])
    assert failures == 1 and "(60 %)" in text


@pytest.mark.parametrize("y, width", [(0.5, 1.0), (3.15, 0.3)])
def test_section_through_the_probe_point_only(tmp_path, y, width):
    # a wide and a narrow arm of one polygon, both crossed by the same vertical line
    shape = db.DPolygon([db.DPoint(0, 0), db.DPoint(4, 0), db.DPoint(4, 1), db.DPoint(1, 1), db.DPoint(1, 3),
                         db.DPoint(4, 3), db.DPoint(4, 3.3), db.DPoint(0, 3.3)])
    failures, text = run(tmp_path, [("Metal2", shape)], [wire("Metal2", 3, y, "x", 0.1)])
    assert failures == 0 and f"Metal2 {width:.3f} um" in text, text


def test_section_of_merged_shapes(tmp_path):
    shapes = [("Metal2", (0, 0, 5, 0.5)), ("Metal2", (0, 0.5, 5, 1.0))]
    failures, text = run(tmp_path, shapes, [wire("Metal2", 2.5, 0.25, "x", 1.2, tail=True)])
    assert failures == 0 and "Metal2 1.000 um" in text


def test_probe_off_its_shape_fails(tmp_path):
    failures, text = run(tmp_path, [("Metal2", (0, 0, 5, 1.0))], [wire("Metal2", 2.5, 1.2, "x", 0.1)])
    assert failures == 1 and "no shape at the probe point" in text


def test_probe_on_the_corner_of_two_shapes_fails(tmp_path):
    shapes = [("Metal2", (0, 0, 1, 1)), ("Metal2", (1, 1, 2, 2))]
    failures, text = run(tmp_path, shapes, [wire("Metal2", 1, 1, "x", 0.1)])
    assert failures == 1 and "on the edge of a shape" in text


def test_probe_on_the_edge_of_its_shape_fails(tmp_path):
    failures, text = run(tmp_path, [("Metal2", (0, 0, 5, 1))], [wire("Metal2", 5, 0.5, "x", 0.1)])
    assert failures == 1 and "on the edge of a shape" in text


def test_missing_layer_fails(tmp_path):
    failures, text = run(tmp_path, [("Metal2", (0, 0, 5, 1.0))], [wire("Metal3", 2.5, 0.5, "x", 0.1)])
    assert failures == 1 and "layer Metal3 (30/0) is not in the GDS" in text


# CUTS

@pytest.mark.parametrize("count, passes", [(5, True), (4, False)])
def test_via_array_exactly_enough_and_one_short(tmp_path, count, passes):
    failures, text = run(tmp_path, via_row(count), [cuts("Via1", (-0.1, -0.1, 2.2, 0.3), 1.2, tail=True)])
    assert (failures == 0) == passes, text
    assert f"{count} Via1" in text


@pytest.mark.parametrize("current, passes", [(1.2, True), (1.200001, False)])
def test_via_array_at_a_current_just_past_its_cuts(tmp_path, current, passes):
    # probe currents are kept to 1 nA (6 decimals of a mA), so 1.200001 mA is the next one past 5 cuts
    failures, text = run(tmp_path, via_row(5), [cuts("Via1", (-0.1, -0.1, 2.2, 0.3), current, tail=True)])
    assert (failures == 0) == passes, text


@pytest.mark.parametrize("layer, current, count", [
    ("Via1", 0.24, 1), ("Via1", 0.240001, 2),
    ("Via1", 1.2, 5), ("Via1", 1.200001, 6),
    ("Via2", 2.4, 10), ("Via2", 2.400001, 11),
    ("Cont", 1.08, 6), ("Cont", 1.080001, 7),
])
def test_tail_cuts_just_past_a_whole_number(layer, current, count):
    # n cuts carry exactly n times 60 % of the figure; a current 1 nA above needs one more
    assert tail.tail_cuts(current, layer) == count


@pytest.mark.parametrize("layer, current, count", [
    ("Via1", 0.32, 1), ("Via1", 0.320001, 2),
    ("Via1", 1.6, 5), ("Via1", 1.600001, 6),
    ("Cont", 1.44, 6), ("Cont", 1.440001, 7),
])
def test_bias_cuts_just_past_a_whole_number(layer, current, count):
    # the same rounding at 80 % of the figure, in the bias cell's own count
    assert load_generator("cml_bias").cuts_for(layer, current) == count


def test_cut_across_the_box_edge_is_not_counted(tmp_path):
    failures, text = run(tmp_path, via_row(5), [cuts("Via1", (-0.1, -0.1, 1.8, 0.3), 1.2, tail=True)])
    assert failures == 1 and "4 Via1" in text


def test_cut_drawn_twice_counts_once(tmp_path):
    failures, text = run(tmp_path, via_row(5) + via_row(1), [cuts("Via1", (-0.1, -0.1, 2.2, 0.3), 1.2, tail=True)])
    assert failures == 0 and "5 Via1" in text


@pytest.mark.parametrize("length, count, passes", [(1.86, 6, True), (1.859, 5, False)])
def test_bar_contact_at_the_cut_pitch(tmp_path, length, count, passes):
    # 6 cuts of 0.16 um at 0.18 um space need 1.86 um of bar; 6 cuts at 60 % of 0.3 mA carry 1.08 mA
    shapes = [("Cont", (0, 0, length, 0.16))]
    failures, text = run(tmp_path, shapes, [cuts("Cont", (-0.1, -0.1, 2.1, 0.3), 1.08, tail=True)])
    assert (failures == 0) == passes, text
    assert f"{count} Cont, 1 bar at the cut pitch" in text


def test_bar_of_the_rppd_head(tmp_path):
    # the 1.86 um bar of an rppd 2 um wide holds 6 square cuts, so 1.08 mA at the tail's 60 %
    shapes = [("Cont", (0, 0, 1.86, 0.16))]
    assert run(tmp_path, shapes, [cuts("Cont", (-0.1, -0.1, 2, 0.3), 1.08, tail=True)])[0] == 0
    assert run(tmp_path, shapes, [cuts("Cont", (-0.1, -0.1, 2, 0.3), 1.081, tail=True)])[0] == 1


def test_square_cuts_count_one_each(tmp_path):
    shapes = [("Cont", (0, 0, 0.16, 0.16)), ("Cont", (0.34, 0, 0.5, 0.16))]
    failures, text = run(tmp_path, shapes, [cuts("Cont", (-0.1, -0.1, 0.6, 0.3), 0.48)])
    assert failures == 0 and "2 Cont" in text and "bar" not in text


def test_no_cut_in_the_box_fails(tmp_path):
    failures, text = run(tmp_path, via_row(2), [cuts("Via1", (5, 5, 6, 6), 0.1)])
    assert failures == 1 and "0 Via1" in text


# RPPD

def rppd_shapes(body, low_head, high_head):
    return [("PolyRes", body), ("pSD", body), ("SalBlock", body), ("GatPoly", low_head), ("GatPoly", high_head)]


@pytest.mark.parametrize("current, passes", [(0.48, True), (0.481, False)])
def test_rppd_at_its_limit(tmp_path, current, passes):
    shapes = rppd_shapes((0, 0, 0.5, 4), (0, -0.4, 0.5, 0), (0, 4, 0.5, 4.4))
    failures, text = run(tmp_path, shapes, [{"kind": "rppd", "what": "R", "x": 0.25, "y": 2, "current": current,
                                              "tail": False}])
    assert (failures == 0) == passes, text
    assert "rppd 0.500 um wide" in text


@pytest.mark.parametrize("narrow_head_low", [True, False])
def test_rppd_width_is_the_narrower_head(tmp_path, narrow_head_low):
    # a body 1 um wide that meets one head over only 0.6 um, either head
    narrow, wide = (0, -0.4, 0.6, 0), (0, 4, 1, 4.4)
    if not narrow_head_low:
        narrow, wide = (0, 4, 0.6, 4.4), (0, -0.4, 1, 0)
    shapes = rppd_shapes((0, 0, 1, 4), narrow, wide)
    failures, text = run(tmp_path, shapes, [{"kind": "rppd", "what": "R", "x": 0.5, "y": 2, "current": 0.5,
                                              "tail": False}])
    assert "rppd 0.600 um wide" in text, text
    assert failures == 0


def test_rppd_probe_off_the_body_fails(tmp_path):
    shapes = rppd_shapes((0, 0, 0.5, 4), (0, -0.4, 0.5, 0), (0, 4, 0.5, 4.4)) + [("PolyRes", (3, 0, 3.5, 4))]
    failures, text = run(tmp_path, shapes, [{"kind": "rppd", "what": "R", "x": 3.25, "y": 2, "current": 0.1,
                                              "tail": False}])
    assert failures == 1 and "no shape at the probe point" in text


def test_rppd_with_one_head_fails(tmp_path):
    shapes = rppd_shapes((0, 0, 0.5, 4), (0, -0.4, 0.5, 0), (2, 4, 2.5, 4.4))
    failures, text = run(tmp_path, shapes, [{"kind": "rppd", "what": "R", "x": 0.25, "y": 2, "current": 0.1,
                                              "tail": False}])
    assert failures == 1 and "meets 1 heads" in text


# RAILS

def rail_shapes(width, vee_right=None, notch=None, boundary=True):
    height = row.CELL_HEIGHT
    vee = db.Region(db.DBox(0, -1.2, width if vee_right is None else vee_right, 1.2).to_itype(0.001))
    if notch is not None:
        vee -= db.Region(db.DBox(*notch).to_itype(0.001))
    shapes = [("Metal1", (0, height - 1.2, width, height + 1.2))]
    shapes += [("Metal1", polygon.to_dtype(0.001)) for polygon in vee.each()]
    if boundary:
        shapes.append(("prBoundary", (0, 0, width, height)))
    return shapes


def total(name, current):
    return {"kind": "rail", "what": f"{name} total", "rail": name, "current": current}


def entry(name, x, current, what=None):
    return {"kind": "entry", "what": what or f"{name} at {x}", "rail": name, "x": x, "current": current}


def quiet(name, x=2.0, current=0.1):
    return [total(name, current), entry(name, x, current)]


def run_rails(tmp_path, shapes, probes):
    return run(tmp_path, shapes, probes, required=em.RAILS)


def verdicts(text, rail):
    return [line.split()[-1] for line in text.splitlines() if line.split()[:2] == [CELL, rail]]


@pytest.mark.parametrize("current, passes", [(0.384, True), (0.385, False)])
def test_rail_density_just_past(tmp_path, current, passes):
    probes = [total("VEE", current), entry("VEE", 2.4, current)] + quiet("VCC")
    failures, text = run_rails(tmp_path, rail_shapes(4.8), probes)
    assert (failures == 0) == passes, text
    assert "VEE density" in text and "cell 4.800 um wide" in text


@pytest.mark.parametrize("current, passes", [(1.92, True), (1.921, False)])
def test_one_entry_at_the_rail_capacity(tmp_path, current, passes):
    # wide enough that the density holds, so only the rail's capacity of 1.92 mA is at stake
    probes = [total("VCC", current), entry("VCC", 10.0, current)] + quiet("VEE")
    failures, text = run_rails(tmp_path, rail_shapes(48.0), probes)
    assert (failures == 0) == passes, text
    assert verdicts(text, "VCC") == ["ok", "ok", "ok" if passes else "SHORT"]


@pytest.mark.parametrize("second, passes", [(22.0, False), (22.005, True)])
@pytest.mark.parametrize("reverse", [False, True])
def test_two_entries_one_pitch_apart(tmp_path, second, passes, reverse):
    # 2 x 1.0 mA over the 1.92 mA of the rail when one window holds both
    entries = [entry("VEE", 10.0, 1.0, "first"), entry("VEE", second, 1.0, "second")]
    probes = [total("VEE", 2.0)] + (entries[::-1] if reverse else entries) + quiet("VCC")
    failures, text = run_rails(tmp_path, rail_shapes(48.0), probes)
    assert (failures == 0) == passes, text
    held = "holds first 1.000 mA at x 10.000, second" if not passes else "holds first 1.000 mA at x 10.000\n"
    assert held in text, text


@pytest.mark.parametrize("currents, start, held", [
    ((1.0, 1.0, 0.5), 2.0, "holds left 1.000 mA at x 2.000, middle 1.000 mA at x 12.000\n"),
    ((0.5, 1.0, 1.0), 12.0, "holds middle 1.000 mA at x 12.000, right 1.000 mA at x 22.000\n"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_largest_of_three_windows(tmp_path, currents, start, held, reverse):
    # the outer entries lie 20 um apart, so a window holds the middle one and one neighbour
    entries = [entry("VCC", x, current, name) for x, current, name in zip((2.0, 12.0, 22.0), currents,
                                                                          ("left", "middle", "right"))]
    probes = [total("VCC", 2.5)] + (entries[::-1] if reverse else entries) + quiet("VEE")
    failures, text = run_rails(tmp_path, rail_shapes(48.0), probes)
    assert failures == 1, text
    assert f"VCC window {start:.3f} to {start + row.STRAP_PITCH:.3f} um" in text
    assert held in text, text


@pytest.mark.parametrize("rail_total, current, passes", [(1.5, 1.5, True), (2.0, 2.0, False), (1.9, 1.9, True)])
def test_window_held_to_the_cell_total(tmp_path, rail_total, current, passes):
    # two entries of 1.5 mA that share one steered current: the window carries at most the total
    probes = [total("VCC", rail_total), entry("VCC", 10.0, 1.5), entry("VCC", 11.0, 1.5)] + quiet("VEE")
    failures, text = run_rails(tmp_path, rail_shapes(48.0), probes)
    assert (failures == 0) == passes, text
    assert f"{current:8.3f} mA  allowed    1.920 mA" in text
    assert "3.000 mA held to the cell's VCC total" in text


@pytest.mark.parametrize("rail_total, passes", [(1.0, True), (1.001, False)])
def test_entries_short_of_the_total_fail(tmp_path, rail_total, passes):
    probes = [total("VEE", rail_total), entry("VEE", 5.0, 0.6), entry("VEE", 30.0, 0.4)] + quiet("VCC")
    failures, text = run_rails(tmp_path, rail_shapes(48.0), probes)
    assert (failures == 0) == passes, text
    assert passes or "an entry is missing" in text


@pytest.mark.parametrize("x, passes", [(0.0, True), (48.0, True), (-0.005, False), (48.005, False)])
def test_entry_outside_the_cell_fails(tmp_path, x, passes):
    probes = [total("VCC", 0.5), entry("VCC", x, 0.5)] + quiet("VEE")
    failures, text = run_rails(tmp_path, rail_shapes(48.0), probes)
    assert (failures == 0) == passes, text
    assert passes or "outside the cell (0.000 to 48.000 um)" in text


@pytest.mark.parametrize("probes, message", [
    ([total("VCC", 0.5)] + quiet("VEE"), "no entry of current into VCC"),
    ([entry("VCC", 5.0, 0.5)] + quiet("VEE"), "no VCC total"),
    (quiet("VEE"), "no VCC total"),
    ([total("VCC", 0.5)] + quiet("VCC") + quiet("VEE"), "2 VCC totals"),
])
def test_rail_without_entries_or_total_fails(tmp_path, probes, message):
    failures, text = run_rails(tmp_path, rail_shapes(48.0), probes)
    assert failures == 1 and "ERROR" in text and message in text, text


def test_main_asks_for_both_rails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", rail_shapes(48.0))
    one = write_probes(tmp_path / "one.em.json", quiet("VCC"))
    both = write_probes(tmp_path / "both.em.json", quiet("VCC") + quiet("VEE"))
    assert em.main(["--gds", gds, "--probes", one]) == 1
    assert em.main(["--gds", gds, "--probes", both]) == 0


@pytest.mark.parametrize("change", [
    {"rail": "VDD"}, {"rail": None}, {"x": None}, {"x": "5"}, {"x": float("inf")}, {"current": 0},
    {"current": -0.5}, {"current": True}, {"kind": "entries"},
])
def test_garbled_entry_fails(tmp_path, change):
    probes = [total("VCC", 0.1), dict(entry("VCC", 5.0, 0.5, "garbled"), **change), entry("VCC", 20.0, 0.1)]
    failures, text = run_rails(tmp_path, rail_shapes(48.0), probes + quiet("VEE"))
    assert failures == 1, text
    assert [line.split()[:3] for line in text.splitlines() if "ERROR" in line] == [[CELL, "garbled", "ERROR"]]


@pytest.mark.parametrize("change", [{"rail": "VSS"}, {"current": None}, {"current": float("nan")}])
def test_garbled_total_fails(tmp_path, change):
    probes = [dict(total("VCC", 0.5), **change), entry("VCC", 5.0, 0.5)] + quiet("VEE")
    failures, text = run_rails(tmp_path, rail_shapes(48.0), probes)
    assert failures >= 1, text
    assert f"{CELL:<14} {'VCC total':<36} ERROR" in text, text


@pytest.mark.parametrize("notch", [(1.0, 1.0, 2.0, 1.2), (3.0, 1.0, 4.0, 1.2)])
def test_narrowest_stretch_of_the_rail(tmp_path, notch):
    # the VEE rail 0.2 um narrower over one stretch, near either end
    failures, text = run_rails(tmp_path, rail_shapes(4.8, notch=notch), quiet("VEE") + quiet("VCC"))
    assert "Metal1 2.200 um narrowest" in text, text
    assert failures == 1      # 2.2 um carries 1.76 mA, short of the 1.92 mA of two rows over one strap pitch
    assert verdicts(text, "VEE") == ["ok", "SHORT", "ok"]


def test_rail_broken_across_the_cell_fails(tmp_path):
    failures, text = run_rails(tmp_path, rail_shapes(4.8, vee_right=4.0), quiet("VEE") + quiet("VCC"))
    assert failures == 1 and "ERROR" in text


def test_rail_without_boundary_fails(tmp_path):
    failures, text = run_rails(tmp_path, rail_shapes(4.8, boundary=False), quiet("VEE") + quiet("VCC"))
    assert failures == 2 and "prBoundary" in text


# PROBE FILES AND GDS

def test_missing_probe_file_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", [("Metal2", (0, 0, 5, 1))])
    assert em.main(["--gds", gds, "--probes", str(tmp_path / "none.em.json")]) == 1


def test_garbled_probe_file_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "case.gds", [("Metal2", (0, 0, 5, 1))])
    assert em.main(["--gds", gds, "--probes", os.path.join(CASES, "garbled.em.json")]) == 1
    assert "is not JSON" in capsys.readouterr().out


@pytest.mark.parametrize("record", [
    {"cell": CELL, "probes": []},
    {"cell": CELL},
    {"probes": [wire("Metal2", 2.5, 0.5, "x", 0.1)]},
    [wire("Metal2", 2.5, 0.5, "x", 0.1)],
])
def test_probe_file_without_cell_or_probes_fails(tmp_path, record):
    gds = write_gds(tmp_path / "case.gds", [("Metal2", (0, 0, 5, 1))])
    path = tmp_path / "case.em.json"
    path.write_text(json.dumps(record))
    assert em.check_cell(gds, str(path), io.StringIO()) == 1


@pytest.mark.parametrize("change", [
    {"kind": "via"}, {"current": None}, {"current": 0}, {"current": -1.0}, {"current": "1.0"},
    {"tail": "yes"}, {"flow": "z"}, {"layer": "Via1"}, {"layer": "Metal9"}, {"x": float("nan")},
])
def test_garbled_probe_fails(tmp_path, change):
    probe = dict(wire("Metal2", 2.5, 0.5, "x", 0.1), **change)
    failures, text = run(tmp_path, [("Metal2", (0, 0, 5, 1))], [probe])
    assert failures == 1 and "ERROR" in text, text


def test_garbled_cut_box_fails(tmp_path):
    for box in ([0, 0, 1], [1, 0, 0, 1], [0, 0, "1", 1]):
        probe = dict(cuts("Via1", (0, 0, 1, 1), 0.1), box=box)
        assert run(tmp_path, via_row(1), [probe])[0] == 1


def test_gds_without_the_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", [("Metal2", (0, 0, 5, 1))], cell="other")
    probes = write_probes(tmp_path / "case.em.json", [wire("Metal2", 2.5, 0.5, "x", 0.1)])
    out = io.StringIO()
    assert em.check_cell(gds, probes, out) == 1
    assert "holds no cell emcase" in out.getvalue()


def test_missing_gds_fails(tmp_path):
    probes = write_probes(tmp_path / "case.em.json", [wire("Metal2", 2.5, 0.5, "x", 0.1)])
    assert em.main(["--gds", str(tmp_path / "none.gds"), "--probes", probes]) == 1


def test_unpaired_arguments_fail(tmp_path):
    gds = write_gds(tmp_path / "case.gds", [("Metal2", (0, 5, 5, 6))] + rail_shapes(48.0))
    rails = quiet("VCC") + quiet("VEE")
    probes = write_probes(tmp_path / "case.em.json", [wire("Metal2", 2.5, 5.5, "x", 0.1)] + rails)
    assert em.main(["--gds", gds, "--gds", gds, "--probes", probes]) == 1
    assert em.main(["--gds", gds, "--probes", probes]) == 0


def test_one_short_cell_fails_the_call(tmp_path):
    good = write_gds(tmp_path / "good.gds", [("Metal2", (0, 5, 5, 6))] + rail_shapes(48.0))
    rails = quiet("VCC") + quiet("VEE")
    good_probes = write_probes(tmp_path / "good.em.json", [wire("Metal2", 2.5, 5.5, "x", 0.1)] + rails)
    bad_probes = write_probes(tmp_path / "bad.em.json", [wire("Metal2", 2.5, 5.5, "x", 5.0)] + rails)
    assert em.main(["--gds", good, "--probes", good_probes, "--gds", good, "--probes", bad_probes]) == 1
    assert em.main(["--gds", good, "--probes", bad_probes, "--gds", good, "--probes", good_probes]) == 1


# BUILT CELLS

def build_and_check(tmp_path, cell):
    gds, probes = str(tmp_path / f"{cell}.gds"), str(tmp_path / f"{cell}.em.json")
    assert build.main([cell, "--gds", gds, "--em", probes]) == 0
    with open(probes) as stream:
        record = json.load(stream)
    assert record["cell"] == cell and record["generator"] == f"cells/{cell}/{cell}.py"
    out = io.StringIO()
    pending = em.Pending.read(os.path.join(ROOT, "signoff", "pending"))
    return em.check_cell(gds, probes, out, pending=pending), out.getvalue(), record


@pytest.mark.parametrize("cell", cell_names())
def test_cell_meets_em(tmp_path, cell):
    # every shortfall that the cell still has is an em: row of signoff/pending
    failures, text, record = build_and_check(tmp_path, cell)
    assert failures == 0, text


def test_cml_bias_records_every_kind(tmp_path):
    failures, text, record = build_and_check(tmp_path, "cml_bias")
    kinds = {probe["kind"] for probe in record["probes"]}
    assert kinds == {"wire", "cuts", "rppd", "rail", "entry"}
    assert "ERROR" not in text


@pytest.mark.parametrize("cell", cell_names())
def test_cell_records_both_rails(tmp_path, cell):
    failures, text, record = build_and_check(tmp_path, cell)
    for rail in em.RAILS:
        assert [probe["rail"] for probe in record["probes"] if probe["kind"] == "rail"].count(rail) == 1
        assert any(probe["kind"] == "entry" and probe["rail"] == rail for probe in record["probes"])
        assert f"{rail} window" in text


def test_flop_centre_loads_share_one_window(tmp_path):
    # the loads of MQ_N and Q_N stand side by side at the centre line, 2.32 um apart
    failures, text, record = build_and_check(tmp_path, "cml_dff_1")
    assert failures == 0, text
    lines = text.splitlines()
    (index,) = [number for number, line in enumerate(lines) if "VCC window" in line]
    assert " 1.750 mA " in lines[index] and lines[index].endswith("ok")
    assert "XMRL2 head 0.875 mA at x 31.480, XSRL2 head 0.875 mA at x 33.800" in lines[index + 1]
    names = [probe["what"] for probe in record["probes"] if probe["kind"] != "rail"]
    assert len(names) == len(set(names))
    assert {name[:2] for name in names if name.startswith("X")} == {"XM", "XS"}




# LEVEL-SHIFT BUFFER
# Everything from the pair's emitters down to the tail is held to the tail share, the loads and
# output wires to the wire share.

BUFFER_TAIL_SHARE = [
    "XQA1 emitter Via1", "XQA2 emitter Via1", "XQA1 emitter bar", "XQA2 emitter bar",
    "XRS head Via1", "XRS head Cont", "XRS", "XRS foot Cont", "XRS foot Via1", "XRS foot to the collector wire",
    "XQS collector to XRS", "XQS collector Via1", "XQS collector Cont", "XQS collector landing",
    "XQS emitter Via1", "XQS emitter to XRDEG", "XRDEG", "XRDEG head Cont", "XRDEG foot Cont",
]
BUFFER_WIRE_SHARE = [
    "XRL1", "XRL2", "XRL1 head Cont", "XRL2 head Cont", "XRL1 foot Cont", "XRL2 foot Cont",
    "Y wire to XQA2", "Y_N wire to XQA1", "XQA1 collector to Y_N", "XQA2 collector to Y",
    "XQA1 collector Cont", "XQA2 collector Cont",
]


def test_buffer_probes_every_branch_at_its_share(tmp_path):
    failures, text, record = build_and_check(tmp_path, "cml_buf_1")
    assert failures == 0 and "ERROR" not in text, text
    probes = {probe["what"]: probe for probe in record["probes"]}
    for what in BUFFER_TAIL_SHARE:
        assert probes[what]["tail"] is True, what
    for what in BUFFER_WIRE_SHARE:
        assert probes[what]["tail"] is False, what
    assert {probe["current"] for probe in record["probes"]} == {0.875}
    entries = sorted(probe["what"] for probe in record["probes"] if probe["kind"] == "entry")
    assert entries == ["XRDEG foot", "XRL1 head", "XRL2 head"]


@pytest.mark.parametrize("what, allowed", [
    ("XRS", 1.44),                    # 2 um of rppd at 60 % of 1.2 mA/um
    ("XQA1 emitter bar", 0.876),      # 0.73 um of Metal2 at 60 % of 2 mA/um
    ("XQS collector to XRS", 0.876),
    ("Y wire to XQA2", 0.88),         # 1.1 um of Metal1 at 80 % of 1 mA/um
])
def test_buffer_probe_at_and_just_past_its_figure(tmp_path, what, allowed):
    gds, path = str(tmp_path / "cml_buf_1.gds"), str(tmp_path / "cml_buf_1.em.json")
    assert build.main(["cml_buf_1", "--gds", gds, "--em", path]) == 0
    with open(path) as stream:
        record = json.load(stream)
    for current, failing in ((allowed, 0), (round(allowed + 1e-6, 6), 1)):
        for probe in record["probes"]:
            if probe["what"] == what:
                probe["current"] = current
        with open(path, "w") as stream:
            json.dump(record, stream)
        out = io.StringIO()
        assert em.check_cell(gds, path, out) == failing, out.getvalue()
        shorts = [line for line in out.getvalue().splitlines() if line.endswith("SHORT")]
        assert len(shorts) == failing and all(f" {what} " in line for line in shorts)


# OPEN SHORTFALLS IN THE PENDING LIST

def pending_run(tmp_path, rows, current):
    (tmp_path / "pending").write_text("".join(rows))
    pending = em.Pending.read(str(tmp_path / "pending"))
    out = io.StringIO()
    failures = em.check_cell(write_gds(tmp_path / "case.gds", via_row(3)),
                             write_probes(tmp_path / "case.em.json", [cuts("Via1", (-0.1, -0.1, 1.2, 0.3), current)]),
                             out, required=(), pending=pending)
    return failures, out.getvalue(), pending


def test_listed_shortfall_is_open_not_failed(tmp_path):
    # 3 Via1 carry 0.96 mA at 80 %
    failures, text, pending = pending_run(tmp_path, [f"em:{CELL}:cu*  known, until the sizing study\n"], 1.0)
    assert failures == 0 and "OPEN, listed as em:" in text
    assert pending.unused() == [] and pending.opened == 1


def test_unlisted_shortfall_fails(tmp_path):
    failures, text, pending = pending_run(tmp_path, ["em:othercell:cuts  another cell's\n",
                                                     "cells:logic  not ours\n"], 1.0)
    assert failures == 1 and "OPEN" not in text
    assert pending.unused() == ["em:othercell:cuts"]


def test_row_without_a_shortfall_is_left_over(tmp_path):
    failures, text, pending = pending_run(tmp_path, [f"em:{CELL}:cuts  known\n"], 0.9)
    assert failures == 0 and pending.unused() == [f"em:{CELL}:cuts"]


def test_command_line_fails_on_a_left_over_row(tmp_path, capsys):
    gds = write_gds(tmp_path / "case.gds", via_row(3) + rail_shapes(4.8))
    probes = write_probes(tmp_path / "case.em.json", [cuts("Via1", (-0.1, -0.1, 1.2, 0.3), 0.5)] + quiet("VCC")
                          + quiet("VEE"))
    (tmp_path / "pending").write_text(f"em:{CELL}:cuts  no longer short\n")
    assert em.main(["--gds", str(gds), "--probes", str(probes), "--pending", str(tmp_path / "pending")]) == 1
    assert "matches no shortfall" in capsys.readouterr().out


@pytest.mark.parametrize("row", ["em:cell  no item\n", "em:cell:item\n", "em::item  empty cell\n"])
def test_garbled_pending_row_fails(tmp_path, row):
    (tmp_path / "pending").write_text(row)
    with pytest.raises(em.EmError, match="em:CELL:ITEM followed by its reason"):
        em.Pending.read(str(tmp_path / "pending"))


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(em.EmError, match="no pending list"):
        em.Pending.read(str(tmp_path / "pending"))


def test_rows_of_a_named_block_are_left_to_the_block_check(tmp_path):
    _, _, pending = pending_run(tmp_path, ["em:blockcase:VEE_rail_y=5.040  the block check's\n",
                                           "em:othercase:VEE_rail_y=5.040  no such block\n"], 0.9)
    assert pending.unused(["blockcase"]) == ["em:othercase:VEE_rail_y=5.040"]
    assert pending.unused(["othercase"]) == ["em:blockcase:VEE_rail_y=5.040"]


def test_command_line_leaves_a_block_row_alone(tmp_path, capsys):
    gds = write_gds(tmp_path / "case.gds", via_row(3) + rail_shapes(4.8))
    probes = write_probes(tmp_path / "case.em.json", [cuts("Via1", (-0.1, -0.1, 1.2, 0.3), 0.5)] + quiet("VCC")
                          + quiet("VEE"))
    (tmp_path / "pending").write_text("em:blockcase:VEE_rail_y=5.040  the block check's\n")
    arguments = ["--gds", str(gds), "--probes", str(probes), "--pending", str(tmp_path / "pending")]
    assert em.main(arguments + ["--block", "blockcase"]) == 0
    assert em.main(arguments) == 1
