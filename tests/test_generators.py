import json
import os
import subprocess
import sys

import pytest

from bottomrail import em, floorplan, range_check
from bottomrail.cell import ROOT, Parameter, Probes, draw, load_generator, resolve, value_text, variant_name
from bottomrail.devices import ParameterError
from bottomrail.library import cell_names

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
# and that narrowest (0.98 um at the default 2500 ohm) is refused, because it carries too little.

INSIDE_STEPS = 8


def inside_cases():
    ends = set(range_check.range_ends())
    for cell, name, value in range_check.range_ends(steps=INSIDE_STEPS):
        if (cell, name, value) in ends:
            continue
        marks = []
        if (cell, name) == ("cml_bias", "w_bleed") and value < 0.98:
            marks = [pytest.mark.xfail(strict=True, raises=ParameterError,
                                       reason="w_bleed under the narrowest bleed is refused; 0 stands for it")]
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
