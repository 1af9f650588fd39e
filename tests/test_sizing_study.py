import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bottomrail import sizing, waveform
from bottomrail import sizing_study as study
from bottomrail.cell import load_generator

ROOT = Path(__file__).resolve().parents[1]
MARGINS = {name: 50.0 for name in study.HEADROOM_ROWS}
LIMIT = study.HEADROOM_ROWS["latch_on_vcb"]


def design(**changes):
    return study.Design("trial", **dict(study.BASE, **changes))


def row(point, corner, efficiency=1.0, self_oscillation=40.0, divides=True, rise=20.0, notch=5.0, swing=350.0,
        em=True):
    return dict(point=point, corner=corner, efficiency=efficiency, self=self_oscillation, divides=divides,
                rise=rise, notch=notch, swing=swing, em=em, nx_tail=1)


def both(point, **figures):
    return [row(point, corner, **figures) for corner in study.CORNERS]


# POINTS

def test_every_axis_value_is_one_point():
    points = study.designs()
    names = [point.name for point in points]
    assert len(names) == len(set(names))
    assert names[0] == "base"
    assert len(points) == 1 + sum(len(values) - 1 for values in study.AXES.values())
    assert set(points[0].axes) == set(study.AXES)
    for point in points[1:]:
        (axis,) = point.axes
        changed = [key for key in study.BASE if getattr(point, key) != study.BASE[key]]
        assert changed == [axis]


def test_axis_designs_are_in_value_order():
    points = study.designs({"i_tail": (0.75, 0.4, 0.7)})
    assert [point.i_tail for point in study.axis_designs("i_tail", points)] == [0.4, 0.7, 0.75]


@pytest.mark.parametrize("axes, message", [
    ({"r_load": (1, 2)}, "no design value"),
    ({"i_tail": (0.4, 0.6)}, "base value"),
    ({"swing": (150.0, 200.0, 150.0)}, "repeated"),
])
def test_bad_axes_fail(axes, message):
    with pytest.raises(study.StudyError, match=message):
        study.designs(axes)


# GENERATOR VALUES

def test_base_point_is_the_generator_default():
    generator = load_generator(study.CELL)
    values = study.generator_values(design(), generator)
    for name in ("r_deg", "r_load", "i_tail", "nx_lower", "nx_track", "nx_latch"):
        assert values[name] == pytest.approx(generator.PARAMETERS[name].default, rel=1e-3), name


def test_tail_current_sets_r_deg_and_swing_sets_r_load():
    values = study.generator_values(design(i_tail=0.6, swing=150.0))
    assert values["r_deg"] == pytest.approx(study.tail_resistance(0.6e-3), abs=0.051)
    assert values["r_deg"] > study.degeneration_drop() / 0.6e-3
    assert values["r_load"] == pytest.approx(150.0 / 0.6, abs=0.05)
    assert values["i_tail"] < study.generator_values(design(i_tail=0.7))["i_tail"]


def test_point_outside_a_generator_range_fails():
    with pytest.raises(study.StudyError, match="i_tail"):
        study.generator_values(design(i_tail=0.1))
    with pytest.raises(study.StudyError, match="i_tail"):
        study.generator_values(design(i_tail=0.73))
    assert study.generator_values(design(i_tail=0.72))["i_tail"] == pytest.approx(0.9)
    with pytest.raises(study.StudyError, match="r_load"):
        study.generator_values(design(swing=90.0))
    with pytest.raises(study.StudyError, match="swing"):
        study.generator_values(design(swing=0.0))


@pytest.mark.parametrize("current", [0.0, -0.1])
def test_point_without_tail_current_fails(current):
    with pytest.raises(study.StudyError, match="tail current"):
        study.generator_values(design(i_tail=current))


def test_tail_resistance_against_a_hand_value():
    # 1.15 V / 5 = 230 mV over 235 ohm gives a 0.9787 mA reference; a 0.7 mA tail adds
    # 25.87 mV x ln(0.9787 / 0.7) = 8.67 mV, so (230 + 8.67) mV / 0.7 mA = 341.0 ohm.
    assert study.reference_current() == pytest.approx(0.9787e-3, rel=1e-3)
    assert study.tail_resistance(0.7e-3) == pytest.approx(341.0, abs=0.2)
    assert study.tail_resistance(study.reference_current()) == pytest.approx(235.0, rel=1e-9)


def test_iref_voltage_is_read(tmp_path):
    assert 1.0 < study.iref_voltage() < 1.3
    path = tmp_path / "iref.spice"
    path.write_text(".subckt iref_ref IREF VCC VEE vref=1.2\n.ends\n")
    assert study.iref_voltage(path) == 1.2
    path.write_text(".subckt iref_ref IREF VCC VEE\n.ends\n")
    with pytest.raises(study.StudyError, match="vref"):
        study.iref_voltage(path)
    with pytest.raises(study.StudyError, match="missing"):
        study.iref_voltage(tmp_path / "none.spice")


def test_iref_voltage_in_capitals_is_read(tmp_path):
    path = tmp_path / "iref.spice"
    path.write_text(".SUBCKT IREF_REF IREF VCC VEE VREF=1.2\n.ENDS\n")
    assert study.iref_voltage(path) == 1.2


@pytest.mark.parametrize("value", ["1.2V", "1.2 0.1"])
def test_garbled_iref_voltage_fails(tmp_path, value):
    path = tmp_path / "iref.spice"
    path.write_text(f".subckt iref_ref IREF VCC VEE vref={value}\n.ends\n")
    with pytest.raises(study.StudyError, match="vref"):
        study.iref_voltage(path)


def test_iref_voltage_of_two_points_fails(tmp_path):
    path = tmp_path / "iref.spice"
    path.write_text(".subckt iref_ref IREF VCC VEE vref=1.1.5\n.ends\n")
    with pytest.raises(study.StudyError, match="vref"):
        study.iref_voltage(path)


# LADDER

def test_ladder_runs_from_the_study_clock_to_twice_the_self_oscillation_on_the_grid():
    steps = study.ladder(40.04e9)
    assert steps[0] == study.STUDY_CLOCK
    assert steps[1] == pytest.approx(12.0e9)
    assert steps[-1] == pytest.approx(80.1e9)
    assert steps == sorted(set(steps))
    assert all(math.isclose(step / study.LADDER_GRID, round(step / study.LADDER_GRID)) for step in steps)
    assert study.ladder(20e9)[:2] == [study.STUDY_CLOCK, pytest.approx(12e9)]
    with pytest.raises(study.StudyError):
        study.ladder(0.0)


@pytest.mark.parametrize("frequency", [-1e9, float("nan"), float("inf")])
def test_ladder_of_a_garbled_frequency_fails(frequency):
    with pytest.raises(study.StudyError, match="self-oscillating frequency"):
        study.ladder(frequency)


def test_full_swing_limit_stops_at_the_first_miss_in_either_order():
    pairs = [(40e9, True), (44e9, True), (48e9, False), (52e9, True)]
    assert study.full_swing_limit(pairs) == (44e9, False)
    assert study.full_swing_limit(list(reversed(pairs))) == (44e9, False)


def test_full_swing_limit_of_a_ladder_that_all_divides_is_a_bound():
    assert study.full_swing_limit([(48e9, True), (40e9, True)]) == (48e9, True)


def test_full_swing_limit_when_the_lowest_misses():
    assert study.full_swing_limit([(40e9, False), (44e9, True)]) == (None, False)
    with pytest.raises(study.StudyError):
        study.full_swing_limit([])


# HEADROOM

def test_headroom_config_holds_the_latch_bench_on_the_point(tmp_path):
    point = design()
    folder = ROOT / "build" / "tmp" / "sizing_study_test"
    path = study.headroom_config(point, folder)
    data = tomllib.loads(path.read_text())
    source = tomllib.loads(study.HEADROOM.read_text())
    assert data["name"] == "sizing-trial"
    assert [bench["name"] for bench in data["bench"]] == [study.HEADROOM_BENCH]
    assert [spec["name"] for spec in data["spec"]] == list(study.HEADROOM_ROWS)
    assert data["corner"] == source["corner"]
    assert data["library"]["layout"] == "build/tmp/sizing_study_test/points/trial/gds/{cell}.gds"
    assert data["library"]["cells"] == list(study.LIBRARY)
    assert data["library"]["schematic"] == "build/tmp/sizing_study_test/points/trial/spice/{cell}.spice"
    assert data["library"]["lef"] == ["build/tmp/sizing_study_test/points/trial/lef/{cell}.lef", "lef/cml_site.lef"]
    assert (data["kind"], data["kit"]) == (source["kind"], source["kit"])
    for spec in data["spec"]:
        entry = next(entry for entry in source["spec"] if entry["name"] == spec["name"])
        assert spec == {key: value for key, value in entry.items() if key not in ("corners", "reason", "at")} | {
            "at": study.FULL_GRID}


def test_headroom_config_runs_every_row_on_the_full_grid_and_the_staged_cells():
    source = tomllib.loads(study.HEADROOM.read_text())
    reduced = [row["name"] for row in source["spec"] if row["name"] in study.HEADROOM_ROWS and "corners" in row]
    assert reduced, "the library's headroom rows run on a reduced grid"
    path = study.headroom_config(design(), ROOT / "build" / "tmp" / "sizing_study_test")
    data = tomllib.loads(path.read_text())
    for row in data["spec"]:
        assert "corners" not in row and "reason" not in row
        assert row["at"] == {"temp": [-40, 105], "vdd": [2.85, 3.15], "vref": [1.144, 1.156]}
    assert "cml_buf_1" in source["library"]["cells"]
    assert "cml_buf_1" not in data["library"]["cells"]


def test_headroom_config_without_the_bench_fails(tmp_path):
    source = tmp_path / "headroom.toml"
    source.write_text(study.HEADROOM.read_text().replace(study.HEADROOM_BENCH, "other_bench"))
    with pytest.raises(study.StudyError, match="benches named"):
        study.headroom_config(design(), ROOT / "build" / "tmp" / "sizing_study_test", source)
    source.write_text("kind = [")
    with pytest.raises(study.StudyError, match="not readable"):
        study.headroom_config(design(), ROOT / "build" / "tmp" / "sizing_study_test", source)


@pytest.mark.parametrize("change, message", [
    (lambda text: text + f'\n[[bench]]\nname = "{study.HEADROOM_BENCH}"\ndeck = "benches/headroom/latch.cir"\n',
     "2 benches named"),
    (lambda text: text.replace('name = "bias_on_vcb"\n', 'name = "bias_on_vcb_old"\n'), "no spec row bias_on_vcb"),
    (lambda text: text.replace("[[corner]]", "[[corner_old]]"), "no corner"),
])
def test_headroom_source_with_a_part_twice_or_missing_fails(tmp_path, change, message):
    source = tmp_path / "headroom.toml"
    text = study.HEADROOM.read_text()
    source.write_text(change(text))
    assert source.read_text() != text
    with pytest.raises(study.StudyError, match=message):
        study.headroom_config(design(), ROOT / "build" / "tmp" / "sizing_study_test", source)


def test_headroom_config_outside_the_project_fails():
    with pytest.raises(study.StudyError, match="outside the project"):
        study.headroom_config(design(), ROOT.parent / "outside")


def report(tmp_path, figures):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": figures}))
    return path


def test_headroom_figures_are_read(tmp_path):
    figures = {f"spec.{name}": 40.0 + index for index, name in enumerate(study.HEADROOM_ROWS)}
    found = study.read_headroom(report(tmp_path, figures))
    assert found == {name: 40.0 + index for index, name in enumerate(study.HEADROOM_ROWS)}


@pytest.mark.parametrize("value", [None, float("nan"), True, "12"])
def test_headroom_figure_missing_or_garbled_fails(tmp_path, value):
    figures = {f"spec.{name}": 40.0 for name in study.HEADROOM_ROWS}
    if value is None:
        del figures["spec.latch_on_vcb"]
    else:
        figures["spec.latch_on_vcb"] = value
    with pytest.raises(study.StudyError, match="latch_on_vcb"):
        study.read_headroom(report(tmp_path, figures))


def test_headroom_report_missing_or_garbled_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no signoff report"):
        study.read_headroom(tmp_path / "report.json")
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(study.StudyError, match="no signoff report"):
        study.read_headroom(tmp_path / "report.json")


@pytest.mark.parametrize("text", ["[]", '{"figures": null}'])
def test_headroom_report_of_another_shape_fails(tmp_path, text):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(study.StudyError):
        study.read_headroom(tmp_path / "report.json")


# CHOICE

def test_margin_just_under_the_limit_refuses_a_point():
    margins = dict(MARGINS, latch_on_vcb=LIMIT - 0.1)
    assert study.feasible(both("a"), margins) == [f"latch_on_vcb margin {LIMIT - 0.1:.1f} mV under {LIMIT:g} mV"]
    assert study.feasible(both("a"), dict(MARGINS, latch_on_vcb=LIMIT)) == []


def test_bias_rows_keep_the_rule_only():
    assert study.HEADROOM_ROWS["latch_on_vce"] == study.HEADROOM_MARGIN
    assert study.feasible(both("a"), dict(MARGINS, bias_on_vce=0.0)) == []
    assert study.feasible(both("a"), dict(MARGINS, bias_on_vce=-0.1)) == ["bias_on_vce margin -0.1 mV under 0 mV"]


def test_rise_and_notch_just_past_their_limits_refuse_a_point():
    limit = study.RISE_LIMIT * 1e12
    assert study.feasible(both("a", rise=limit), MARGINS) == []
    assert study.feasible([row("a", "tt"), row("a", "slow", rise=limit + 0.1)], MARGINS) == [
        f"rise {limit + 0.1:.1f} ps over {limit:g} ps at slow"]
    assert study.feasible(both("a", notch=35.0, swing=350.0), MARGINS) == []
    assert study.feasible([row("a", "tt", notch=35.1, swing=350.0), row("a", "slow")], MARGINS) == [
        "notch 35.1 mV over a tenth of the 350 mV swing at tt"]


def test_point_failing_em_is_refused():
    assert study.feasible([row("a", "tt", em=False), row("a", "slow", em=False)], MARGINS) == ["fails the EM check"]


@pytest.mark.parametrize("order", [1, -1])
def test_point_failing_em_at_one_corner_is_refused(order):
    rows = [row("a", "tt", em=True), row("a", "slow", em=False)][::order]
    assert study.feasible(rows, MARGINS) == ["fails the EM check"]


def test_drive_against_the_generator_defaults():
    generator = load_generator(study.CELL)
    values = {key: generator.PARAMETERS[key].default for key in study.DRIVE_KEYS}
    assert study.default_drive(values, generator) == []
    values["nx_tail"] = 2
    assert study.default_drive(values, generator) == [("nx_tail", 2, generator.PARAMETERS["nx_tail"].default)]


def test_drive_a_tenth_of_an_ohm_off_the_default_is_listed():
    generator = load_generator(study.CELL)
    values = {key: generator.PARAMETERS[key].default for key in study.DRIVE_KEYS}
    values["r_deg"] = round(values["r_deg"] + 0.1, 1)
    assert study.default_drive(values, generator) == [("r_deg", values["r_deg"], generator.PARAMETERS["r_deg"].default)]


def test_point_without_self_oscillation_is_refused():
    assert study.feasible([row("a", "tt"), row("a", "slow", self_oscillation=None)], MARGINS) == [
        "does not self-oscillate at slow"]


def test_point_that_does_not_divide_or_lacks_a_corner_is_refused():
    rows = [row("a", "tt"), row("a", "slow", divides=False)]
    assert study.feasible(rows, MARGINS) == ["does not divide at 10 GHz at slow"]
    undivided = dict(row("a", "slow", divides=False), swing=None, rise=None, notch=None)
    assert study.feasible([row("a", "tt"), undivided], MARGINS) == ["does not divide at 10 GHz at slow"]
    assert study.feasible([row("a", "tt")], MARGINS) == ["no figures at slow"]
    assert "no headroom figure bias_on_vce" in study.feasible(both("a"), {
        name: 50.0 for name in study.HEADROOM_ROWS if name != "bias_on_vce"})


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_most_efficient_and_the_fastest_in_either_order(order):
    table = both("lean", efficiency=8.0, self_oscillation=30.0) + both("quick", efficiency=6.0,
                                                                        self_oscillation=45.0)
    table += both("broken", efficiency=20.0, self_oscillation=60.0)
    headrooms = {"lean": MARGINS, "quick": MARGINS, "broken": dict(MARGINS, latch_on_vce=-3.0)}
    assert study.choose(table[::order], headrooms) == ("lean", "quick")


def test_no_faster_point_gives_no_fastest_point():
    table = both("lean", efficiency=8.0, self_oscillation=45.0) + both("slow", efficiency=6.0,
                                                                       self_oscillation=30.0)
    assert study.choose(table, {"lean": MARGINS, "slow": MARGINS}) == ("lean", None)


def test_choice_is_judged_at_the_slow_corner():
    table = [row("a", "tt", efficiency=9.0), row("a", "slow", efficiency=5.0),
             row("b", "tt", efficiency=7.0), row("b", "slow", efficiency=6.0)]
    assert study.choose(table, {"a": MARGINS, "b": MARGINS})[0] == "b"


def test_no_feasible_point_or_missing_headroom_fails():
    with pytest.raises(study.StudyError, match="no point keeps"):
        study.choose(both("a"), {"a": dict(MARGINS, bias_on_vcb=-1.0)})
    with pytest.raises(study.StudyError, match="no headroom figures"):
        study.choose(both("a"), {})


# TABLES

def table_row(point, corner, self_oscillation, full_swing, bound=False):
    return dict(point=point, corner=corner, em=True, i_tail=0.7, swing=360.0, rise=21.0, notch=8.0,
                self=self_oscillation, full_swing=full_swing, full_swing_bound=bound, power=4.2,
                efficiency=self_oscillation / 4.2)


def test_tables_hold_drive_1_alone_and_the_full_swing_limit(tmp_path):
    points = study.designs({"i_tail": (0.7, 0.72)})
    names = [point.name for point in points]
    table = [table_row(names[0], "tt", 32.3, 29.1), table_row(names[0], "slow", 25.5, 22.9),
             table_row(names[1], "tt", 32.9, 29.6), table_row(names[1], "slow", 26.0, 23.4, bound=True)]
    headrooms = {name: {"latch_on_vcb": 61.1, "latch_on_vce": 43.9} for name in names}
    generator = load_generator(study.CELL)
    sizes = {name: {key: generator.PARAMETERS[key].default for key in study.DRIVE_KEYS} for name in names}
    path = tmp_path / "tables.rst"
    study.write_tables(path, {"i_tail": study.AXES["i_tail"]}, points, table, headrooms, tuple(names), sizes,
                       "make sizing")
    text = path.read_text()
    assert text.count("     - full-swing limit (GHz)") == 1 and "highest division" not in text
    assert "     - 23.4 or more" in text and "     - 29.1\n" in text
    chosen = text.split("Chosen point\n")[1]
    assert "   * - _1\n     - base\n" in chosen
    assert names[1] not in chosen and "_2" not in chosen
    assert chosen.endswith(f"The defaults of {study.CELL} are drive _1.\n")


# TOML

def test_toml_values_round_trip():
    entries = {"name": 'a "b"', "at": {"temp": [-40, 105], "vref": [1.169, 1.181]}, "row": True, "min": 0}
    text = "\n".join(study.table_lines("[x]", entries))
    assert tomllib.loads(text)["x"] == entries
    with pytest.raises(study.StudyError):
        study.toml_value(None)


def test_point_whose_headroom_was_not_measured_is_refused():
    reasons = study.feasible(both("a"), {"error": "no figure spec.latch_on_vce"})
    assert reasons == ["headroom not measured: no figure spec.latch_on_vce"]


def test_point_is_drawn_at_its_sizes_under_the_cell_name():
    folder = ROOT / "build" / "tmp" / "sizing_study_draw"
    values, passes = study.draw_point(design(nx_track=2, swing=250.0), folder)
    assert passes
    assert values["nx_track"] == 2 and values["r_load"] == pytest.approx(250.0 / 0.7, abs=0.05)
    point = folder / "points" / "trial"
    schematic = (point / "spice" / "cml_latch_1.spice").read_text()
    assert ".subckt cml_latch_1 " in schematic
    assert [line.split()[-1] for line in schematic.splitlines() if line.startswith("XQT")] == ["Nx=2", "Nx=2"]
    assert "MACRO cml_latch_1" in (point / "lef" / "cml_latch_1.lef").read_text()
    for cell in ("cml_bias", "cml_ef_1", "cml_mux2_1"):
        assert (point / "gds" / f"{cell}.gds").read_bytes() == (ROOT / "build" / "gds" / f"{cell}.gds").read_bytes()


# REUSE OF EARLIER RUNS

def netlist_point(tmp_path):
    netlists = {}
    for cell in sizing.CELLS:
        netlists[cell] = tmp_path / "netlists" / f"{cell}.spice"
        netlists[cell].parent.mkdir(exist_ok=True)
        netlists[cell].write_text((ROOT / "cells" / cell / f"{cell}.spice").read_text())
    return sizing.Point("trial", netlists)


def finish(deck, stdout="No. of Data Rows : 4801\n", rows=None):
    """The logs, wave and stamp of a deck that ran to the end of its window."""
    rows = rows or round((deck.stop - deck.start) / sizing.MAX_STEP) + 1
    time = np.linspace(deck.start, deck.stop, rows)
    np.savetxt(deck.wave, np.column_stack([time if column % 2 == 0 else np.full(rows, 2.9) for column in range(10)]))
    (deck.folder / "stdout.log").write_text(stdout)
    (deck.folder / "stderr.log").write_text("")
    (deck.folder / "inputs.sha256").write_text(study.deck_inputs(deck))


def test_deck_that_ran_with_the_same_inputs_is_reused(tmp_path):
    point, reusable = netlist_point(tmp_path), set()
    deck = study.write(point, "tt", "clock", tmp_path / "decks", reusable)
    assert not reusable
    finish(deck)
    assert study.write(point, "tt", "clock", tmp_path / "decks", reusable) == deck
    assert reusable == {deck.folder.resolve()}


def test_deck_whose_netlist_changed_is_run_again(tmp_path):
    point, reusable = netlist_point(tmp_path), set()
    deck = study.write(point, "tt", "clock", tmp_path / "decks", set())
    finish(deck)
    point.netlists["cml_ef_1"].write_text(point.netlists["cml_ef_1"].read_text() + "* changed\n")
    study.write(point, "tt", "clock", tmp_path / "decks", reusable)
    assert not reusable
    assert not (deck.folder / "inputs.sha256").exists()


def test_deck_whose_run_did_not_finish_is_run_again(tmp_path):
    point, reusable = netlist_point(tmp_path), set()
    deck = study.write(point, "tt", "clock", tmp_path / "decks", set())
    finish(deck)
    deck.wave.unlink()
    study.write(point, "tt", "clock", tmp_path / "decks", reusable)
    assert not reusable
    assert not (deck.folder / "inputs.sha256").exists()


@pytest.mark.parametrize("changed", ["lib", "include"])
def test_deck_digest_covers_every_included_file(tmp_path, changed):
    files = {"lib": tmp_path / "models.lib", "include": tmp_path / "cell.spice"}
    for path in files.values():
        path.write_text("* first\n")
    deck = sizing.Deck("case", tmp_path, "clock", 1e-9, 0.0)
    deck.path.write_text(f"case\n.lib {files['lib']} hbt_typ\n.include {files['include']}\n.end\n")
    before = study.deck_inputs(deck)
    files[changed].write_text("* second\n")
    assert study.deck_inputs(deck) != before


def short_deck(tmp_path):
    deck = sizing.Deck("case", tmp_path, "clock", 1e-9 + 100 * sizing.MAX_STEP, 1e-9)
    deck.path.write_text("case\n.end\n")
    return deck


def test_finished_run_is_recognised(tmp_path):
    deck = short_deck(tmp_path)
    finish(deck)
    assert study.finished(deck)


@pytest.mark.parametrize("log", ["stdout.log", "stderr.log"])
def test_run_with_a_fatal_line_is_not_finished(tmp_path, log):
    deck = short_deck(tmp_path)
    finish(deck)
    (deck.folder / log).write_text("doAnalyses: TRAN:  Timestep too small; time = 1.69e-09\n")
    assert not study.finished(deck)


def test_run_with_a_missing_log_or_a_short_wave_is_not_finished(tmp_path):
    deck = short_deck(tmp_path)
    finish(deck)
    (deck.folder / "stderr.log").unlink()
    assert not study.finished(deck)
    finish(deck, rows=99)
    assert not study.finished(deck)


# FIGURES OF A RUN

START, STOP = 1e-9, 2e-9


def wave_run(tmp_path, out, mode="free", current=2e-3, stop=STOP):
    """A run of Q - Q_N given as a function of time, 401 samples from START to STOP."""
    time = np.linspace(START, STOP, 401)
    clock = np.zeros(time.size) if mode == "free" else 0.2 * np.sin(2 * np.pi * 10e9 * time)
    vectors = (2.9 + out(time) / 2, 2.9 - out(time) / 2, 2.0 + clock / 2, 2.0 - clock / 2, np.full(time.size, current))
    np.savetxt(tmp_path / sizing.WAVE, np.column_stack([column for vector in vectors for column in (time, vector)]))
    return dict(deck=sizing.Deck("case", tmp_path, mode, stop, START), seconds=0.0, rows=time.size)


def settling(drift):
    """Q - Q_N that decays from 200 mV over the first half and drifts by drift over the last half."""
    middle = (START + STOP) / 2
    return lambda time: np.where(time < middle, 0.2 * np.exp(-(time - START) / 50e-12),
                                 drift * (time - middle) / (STOP - middle))


def test_divider_that_settles_within_the_window_is_still(tmp_path):
    result = wave_run(tmp_path, settling(0.99 * study.STILL))
    assert study.excursion(result) == pytest.approx(0.99 * study.STILL, rel=1e-3)
    assert study.free_figures(result) == dict(self=None, current=pytest.approx(2e-3))


def test_divider_that_drifts_past_still_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="case: "):
        study.free_figures(wave_run(tmp_path, settling(1.01 * study.STILL)))


@pytest.mark.parametrize("samples, passes", [(waveform.MIN_POINTS, True), (waveform.MIN_POINTS - 1, False)])
def test_excursion_needs_samples_in_the_last_half(tmp_path, samples, passes):
    step = (STOP - START) / 400
    middle = STOP - (samples - 0.5) * step
    result = wave_run(tmp_path, settling(0.0), stop=2 * middle - START)
    if passes:
        assert study.excursion(result) == pytest.approx(0.0, abs=1e-6)
    else:
        with pytest.raises(study.StudyError, match=f"{samples} samples in the last half"):
            study.excursion(result)


def test_clocked_divider_stuck_high_gives_no_edges(tmp_path):
    result = wave_run(tmp_path, lambda time: np.full(time.size, 0.2), mode="clock")
    found = study.clock_figures(result)
    assert not found["division"].divides
    assert (found["swing"], found["rise"], found["fall"], found["notch"]) == (None, None, None, None)
    assert found["current"] == pytest.approx(2e-3)


def test_clocked_divider_that_divides_without_figures_fails(tmp_path, monkeypatch):
    def unmeasured(result):
        raise sizing.SizingError("case: output does not settle")

    monkeypatch.setattr(sizing, "figures", unmeasured)
    monkeypatch.setattr(study, "division", lambda result: waveform.Division(True, 2.0, ""))
    with pytest.raises(sizing.SizingError, match="does not settle"):
        study.clock_figures(wave_run(tmp_path, lambda time: np.full(time.size, 0.2), mode="clock"))


# SUMMARY

def found_figures(self_oscillation, ladder):
    clock = dict(current=4e-3, division=waveform.Division(True, 2.0, ""), swing=0.4, rise=16e-12, fall=17e-12,
                 notch=0.01)
    return dict(clock=clock, free=dict(self=self_oscillation), ladder=ladder)


def test_summary_against_hand_values():
    found = found_figures(40e9, [(10e9, True), (44e9, True), (48e9, False)])
    summary = study.summary(design(), "slow", found, 2.85, dict(nx_tail=1), True)
    # 4 mA for both latches at 2.85 V is 11.4 mW, and 40 GHz over 11.4 mW is 3.509 GHz/mW
    assert summary == dict(point="trial", corner="slow", nx_tail=1, em=True, i_tail=pytest.approx(2.0),
                           swing_design=200.0, divides=True, swing=pytest.approx(400.0), rise=pytest.approx(16.0),
                           fall=pytest.approx(17.0), notch=pytest.approx(10.0), self=pytest.approx(40.0),
                           full_swing=pytest.approx(44.0), full_swing_bound=False, power=pytest.approx(11.4),
                           efficiency=pytest.approx(40 / 11.4))


def test_summary_without_self_oscillation_has_no_efficiency():
    found = found_figures(None, [(10e9, True), (44e9, True)])
    summary = study.summary(design(), "tt", found, 3.0, dict(nx_tail=1), False)
    assert (summary["self"], summary["efficiency"]) == (None, None)
    assert (summary["full_swing"], summary["full_swing_bound"]) == (pytest.approx(44.0), True)
    assert summary["power"] == pytest.approx(12.0)
