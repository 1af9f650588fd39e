import copy
import json
import shutil
from pathlib import Path

import pytest

from bottomrail import datasheet
from bottomrail.datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
LIB = CASES / "lib"
CHAR = CASES / "char"
R_LOAD = 285.7                 # ohm, r_load of the two-level cells' generators


@pytest.fixture
def cells(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(CASES / "cells", folder)
    return folder


def run(*options, lib=LIB, char=CHAR):
    return datasheet.main(["--lib-dir", str(lib), "--char-dir", str(char), *map(str, options)])


def rows(path):
    """Rows of the list-table of a generated part: figure to (tt, slow, source)."""
    lines = path.read_text().splitlines()
    start = lines.index(datasheet.BEGIN)
    items = [line.strip().removeprefix("* ")[2:] for line in lines[start:lines.index(datasheet.END)]
             if line.strip().removeprefix("* ").startswith("- ")]
    found = {}
    for index in range(4, len(items), 4):
        found[items[index]] = tuple(items[index + 1:index + 4])
    return found


def tt():
    return datasheet.read_corner(LIB, CHAR, "tt")


# TABLES

def test_write_fills_every_datasheet_and_keeps_the_hand_written_text(cells):
    assert run("--write", "--cells-dir", cells) == 0
    latch = (cells / "cml_latch_1" / "datasheet.rst").read_text()
    assert latch.startswith("cml_latch_1\n===========\n\nA latch of made-up figures.\n")
    assert latch.endswith(datasheet.END + "\n\nText after the generated part stays.\n")
    bias = (cells / "cml_bias" / "datasheet.rst").read_text()
    assert "An old part" not in bias
    assert "no swing, delay or maximum rate" in " ".join(bias.split())
    assert list(rows(cells / "cml_bias" / "datasheet.rst")) == ["VCC current (mA)"]
    assert rows(cells / "cml_bias" / "datasheet.rst")["VCC current (mA)"][:2] == ("1.400", "1.300")
    mux = (cells / "cml_mux2_1" / "datasheet.rst").read_text()
    assert mux.startswith("cml_mux2_1\n==========\n\nA multiplexer of made-up figures, with no generated part yet.\n\n"
                          + datasheet.BEGIN + "\n")
    assert mux.endswith(datasheet.END + "\n")
    assert run("--check", "--cells-dir", cells) == 0


def test_a_second_write_changes_nothing(cells):
    assert run("--write", "--cells-dir", cells) == 0
    first = {path: path.read_text() for path in cells.glob("*/datasheet.rst")}
    assert run("--write", "--cells-dir", cells) == 0
    assert {path: path.read_text() for path in cells.glob("*/datasheet.rst")} == first


def test_latch_rows_take_the_larger_of_q_and_q_n_edge_by_edge(cells):
    run("--write", "--cells-dir", cells)
    found = rows(cells / "cml_latch_1" / "datasheet.rst")
    assert list(found) == ["Swing of Q, single-ended (mV)", "Tail current (mA)", "Delay from D, rise / fall (ps)",
                           "Delay from CLK, rise / fall (ps)", "Maximum rate from D (Gbit/s)"]
    # From D, Q rises later (7.0 against 6.0 ps) and Q_N falls later (8.0 against 5.0 ps); from CLK the
    # other way round for the rise (9.0 at Q against 8.5 at Q_N) and again Q_N for the fall.
    assert found["Delay from D, rise / fall (ps)"][:2] == ("7.00 / 8.00", "7.50 / 8.00")
    assert found["Delay from CLK, rise / fall (ps)"][:2] == ("9.00 / 11.00", "9.00 / 11.00")
    assert found["Delay from D, rise / fall (ps)"][2] == ("``make lib``, Liberty cell_rise and cell_fall at 15 ps "
                                                          "and 4 fF, the larger of Q and Q_N")
    assert found["Swing of Q, single-ended (mV)"][:2] == ("216.0", "200.0")
    assert found["Tail current (mA)"][:2] == ("0.720", "0.660")
    assert found["Maximum rate from D (Gbit/s)"][:2] == ("50.0", "45.0")


def test_mux_rows_keep_a_later_fall_in_the_fall_column(cells):
    run("--write", "--cells-dir", cells)
    found = rows(cells / "cml_mux2_1" / "datasheet.rst")
    # Y rises at 4.0 and falls at 5.5 ps, Y_N rises at 4.5 and falls at 5.0 ps.
    assert found["Delay from D0, rise / fall (ps)"][:2] == ("4.50 / 5.50", "4.50 / 5.50")
    assert found["Tail current (mA)"][:2] == ("0.730", "0.660")


def test_a_null_maximum_reads_above_the_top_of_the_ladder(cells):
    run("--write", "--cells-dir", cells)
    assert rows(cells / "cml_mux2_1" / "datasheet.rst")["Maximum rate from D0 (Gbit/s)"][:2] == ("96.0", "above 140")


def test_the_definition_names_the_pattern_and_the_ladder(cells):
    run("--write", "--cells-dir", cells)
    text = " ".join((cells / "cml_latch_1" / "datasheet.rst").read_text().split())
    assert ("The maximum rate is the rate at which Q keeps 80 % of its static swing while a 1010 pattern with 5 ps "
            "edges drives D, with 4 fF on each output. It is interpolated on a ladder of 10 to 140 Gbit/s.") in text
    assert "``lib/bottomrail_tt.lib`` and ``lib/bottomrail_slow.lib``" in text


# CHECK

def test_one_changed_figure_fails_the_check_naming_cell_and_line(cells, capsys):
    run("--write", "--cells-dir", cells)
    path = cells / "cml_latch_1" / "datasheet.rst"
    path.write_text(path.read_text().replace("7.00 / 8.00", "7.00 / 8.01"))
    capsys.readouterr()
    assert run("--check", "--cells-dir", cells) == 1
    output = capsys.readouterr().out
    line = path.read_text().splitlines().index("     - 7.00 / 8.01") + 1
    assert f"cml_latch_1: {path}:{line} differs from the regeneration" in output
    assert "'     - 7.00 / 8.01'" in output and "'     - 7.00 / 8.00'" in output


def test_a_datasheet_with_no_generated_part_fails_the_check(cells, capsys):
    assert run("--check", "--cells-dir", cells) == 1
    assert "cml_mux2_1: " in capsys.readouterr().out


def test_a_shortened_part_fails_the_check(cells):
    run("--write", "--cells-dir", cells)
    path = cells / "cml_bias" / "datasheet.rst"
    lines = path.read_text().splitlines()
    del lines[lines.index(datasheet.END) - 2]
    path.write_text("\n".join(lines) + "\n")
    assert run("--check", "--cells-dir", cells) == 1


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(datasheet.END + "\n", ""),
    lambda text: text.replace(datasheet.BEGIN + "\n", ""),
    lambda text: text + "\n" + datasheet.BEGIN + "\n" + datasheet.END + "\n",
    lambda text: text.replace(datasheet.BEGIN, "@").replace(datasheet.END, datasheet.BEGIN).replace("@", datasheet.END),
    lambda text: text.replace(datasheet.END, datasheet.END.rstrip(".")),
], ids=["no end", "no begin", "two parts", "end before begin", "edited end"])
def test_broken_markers_fail_check_and_write(cells, edit):
    run("--write", "--cells-dir", cells)
    path = cells / "cml_latch_1" / "datasheet.rst"
    path.write_text(edit(path.read_text()))
    before = {other: other.read_text() for other in cells.glob("*/datasheet.rst")}
    assert run("--check", "--cells-dir", cells) == 1
    assert run("--write", "--cells-dir", cells) == 1
    assert {other: other.read_text() for other in cells.glob("*/datasheet.rst")} == before


def test_a_missing_datasheet_fails(cells):
    (cells / "cml_mux2_1" / "datasheet.rst").unlink()
    assert run("--check", "--cells-dir", cells) == 1
    assert run("--write", "--cells-dir", cells) == 1


# INPUTS

@pytest.mark.parametrize("mode", ["--write", "--check", "--check-figures"])
def test_a_missing_liberty_fails(cells, tmp_path, mode):
    assert run(mode, "--cells-dir", cells, lib=tmp_path / "none") == 1


@pytest.mark.parametrize("mode", ["--write", "--check", "--check-figures"])
def test_a_missing_figures_file_fails(cells, tmp_path, mode):
    assert run(mode, "--cells-dir", cells, char=tmp_path / "none") == 1


@pytest.mark.parametrize("mode", ["--write", "--check", "--check-figures"])
@pytest.mark.parametrize("case", ["not_json", "no_rate"])
def test_a_garbled_figures_file_fails(cells, mode, case, capsys):
    assert run(mode, "--cells-dir", cells, char=CASES / "garbled" / case) == 1
    assert {"not_json": "not JSON", "no_rate": "cml_latch_1 at tt: no rate record"}[case] in capsys.readouterr().err


def test_a_corner_missing_from_the_liberty_fails(tmp_path):
    shutil.copy(LIB / "bottomrail_tt.lib", tmp_path / "bottomrail_tt.lib")
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.read_corner(tmp_path, CHAR, "slow")


def test_a_liberty_of_another_corner_fails(tmp_path):
    shutil.copy(LIB / "bottomrail_slow.lib", tmp_path / "bottomrail_tt.lib")
    with pytest.raises(DatasheetError, match="operating conditions slow, not tt"):
        datasheet.read_corner(tmp_path, CHAR, "tt")


@pytest.mark.parametrize("rate, message", [
    ({"pin": "D", "swing": 0.2, "rates": [10e9, 20e9]}, "without maximum"),
    ({"pin": "D", "swing": "0.2", "rates": [10e9, 20e9], "maximum": None}, "not a number"),
    ({"pin": "D", "swing": 0.2, "rates": [20e9, 10e9], "maximum": None}, "does not rise"),
    ({"pin": "D", "swing": 0.2, "rates": [], "maximum": None}, "no ladder"),
])
def test_a_garbled_rate_record_fails(rate, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.rate_record({"rate": rate}, "cml_latch_1")


@pytest.mark.parametrize("current", [{}, {"CLK": "0.7"}, {"CLK": float("nan")}, None])
def test_a_garbled_current_fails(current):
    with pytest.raises(DatasheetError):
        datasheet.tail_current({"current": current}, "cml_latch_1")


@pytest.mark.parametrize("current, largest", [({"a": 0.70, "b": 0.72}, 0.72), ({"a": 0.72, "b": 0.70}, 0.72)])
def test_the_tail_current_is_the_largest_in_either_order(current, largest):
    assert datasheet.tail_current({"current": current}, "cml_latch_1") == largest


# SECOND CALCULATIONS

def test_the_figures_of_the_cases_compare_as_made(capsys):
    assert run("--check-figures") == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert lines[0].startswith("swing cml_latch_1 tt: 216 mV against I R_L = 0.7200 mA x 285.7 ohm = 205.7 mV, "
                               "ratio 1.050")
    assert lines[1].startswith("swing cml_mux2_1 tt: 198.1 mV against I R_L = 0.7300 mA x 285.7 ohm")
    assert "ratio 0.950" in lines[1]
    assert lines[2].startswith("maximum rate cml_latch_1 tt: 50 Gbit/s against a single pole of t = 20 ps "
                               "(rise_transition of D to Q at 5 ps and 4 fF) = 50 Gbit/s, ratio 1.000")
    assert lines[3].startswith("maximum rate cml_mux2_1 tt: 96 Gbit/s against a single pole of t = 12.5 ps "
                               "(fall_transition of D0 to Y at 5 ps and 4 fF) = 80 Gbit/s, ratio 1.200")


def test_a_single_pole_keeps_the_share_at_one_over_its_transition():
    assert datasheet.single_pole_rate(20e-12) == pytest.approx(50e9, rel=1e-12)


def with_record(corner, cell, **rate):
    changed = copy.deepcopy(corner)
    changed.records[cell]["rate"].update(rate)
    return changed


@pytest.mark.parametrize("bound", ["low", "high"])
@pytest.mark.parametrize("inside", [True, False])
@pytest.mark.parametrize("cell", ["cml_latch_1", "cml_mux2_1"])
def test_swing_ratio_just_inside_and_just_outside_each_bound(bound, inside, cell):
    corner = tt()
    current = datasheet.tail_current(corner.records[cell], cell)
    low, high = datasheet.SWING_BOUNDS
    ratio = low * (1.001 if inside else 0.999) if bound == "low" else high * (0.999 if inside else 1.001)
    comparison = datasheet.swing_comparison(with_record(corner, cell, swing=ratio * current * R_LOAD / 1e3), cell)
    assert comparison.ratio == pytest.approx(ratio)
    assert comparison.passed is inside
    assert comparison.line().endswith("pass" if inside else "FAIL")


@pytest.mark.parametrize("bound", ["low", "high"])
@pytest.mark.parametrize("inside", [True, False])
@pytest.mark.parametrize("cell, hand", [("cml_latch_1", 50e9), ("cml_mux2_1", 80e9)])
def test_rate_ratio_just_inside_and_just_outside_each_bound(bound, inside, cell, hand):
    low, high = datasheet.RATE_BOUNDS
    ratio = low * (1.001 if inside else 0.999) if bound == "low" else high * (0.999 if inside else 1.001)
    comparison = datasheet.rate_comparison(with_record(tt(), cell, maximum=ratio * hand), cell)
    assert comparison.hand == pytest.approx(hand / 1e9)
    assert comparison.ratio == pytest.approx(ratio)
    assert comparison.passed is inside


def test_the_swing_check_uses_the_generators_load():
    assert datasheet.load_resistance("cml_latch_1") == R_LOAD
    assert datasheet.load_resistance("cml_mux2_1") == R_LOAD


@pytest.mark.parametrize("rise, fall, edge", [(0.020, 0.010, "rise_transition"), (0.010, 0.020, "fall_transition")])
def test_the_rate_check_takes_the_slower_edge_in_either_order(rise, fall, edge):
    corner = tt()
    timing = next(timing for timing in corner.library.cells["cml_latch_1"].pins["Q"].timings
                  if timing.related_pin == "D")
    timing.tables["rise_transition"].values[0, 1] = rise
    timing.tables["fall_transition"].values[0, 1] = fall
    comparison = datasheet.rate_comparison(corner, "cml_latch_1")
    assert comparison.hand == pytest.approx(50.0)
    assert f"({edge} of D to Q" in comparison.how


def test_a_factor_of_two_fails_both_checks():
    corner = tt()
    for cell in datasheet.SWING_CELLS:
        record = corner.records[cell]["rate"]
        assert not datasheet.swing_comparison(with_record(corner, cell, swing=record["swing"] * 2), cell).passed
        assert not datasheet.swing_comparison(with_record(corner, cell, swing=record["swing"] / 2), cell).passed
    for cell in datasheet.RATE_CELLS:
        record = corner.records[cell]["rate"]
        assert not datasheet.rate_comparison(with_record(corner, cell, maximum=record["maximum"] * 2), cell).passed
        assert not datasheet.rate_comparison(with_record(corner, cell, maximum=record["maximum"] / 2), cell).passed


@pytest.mark.parametrize("hand, passed", [(140 / 1.33 * 1.001, True), (140 / 1.33 * 0.999, False)])
def test_a_null_maximum_can_only_fail_by_lying_too_far_above_the_hand_value(hand, passed):
    corner = with_record(tt(), "cml_mux2_1", maximum=None)
    timing = corner.library.cells["cml_mux2_1"].pins["Y"].timings[0]
    transition = 1 / (hand * 1e9) * 1e9
    timing.tables["rise_transition"].values[0, 1] = transition
    timing.tables["fall_transition"].values[0, 1] = transition
    comparison = datasheet.rate_comparison(corner, "cml_mux2_1")
    assert comparison.at_least
    assert comparison.passed is passed
    assert comparison.line().startswith("maximum rate cml_mux2_1 tt: above 140 Gbit/s")


def test_a_rate_entry_off_the_grid_fails():
    corner = tt()
    timing = corner.library.cells["cml_latch_1"].pins["Q"].timings[0]
    timing.tables["rise_transition"].indices[0][0] = 0.006
    with pytest.raises(DatasheetError, match="no entry at 5 ps and 4 fF"):
        datasheet.rate_comparison(corner, "cml_latch_1")


def test_a_checked_cell_missing_from_the_liberty_fails():
    corner = tt()
    del corner.library.cells["cml_mux2_1"]
    with pytest.raises(DatasheetError, match="no cell cml_mux2_1"):
        datasheet.comparisons(corner)


def test_the_figures_file_of_the_cases_is_what_the_tests_assume():
    records = {record["cell"]: record for record in json.loads((CHAR / "tt" / "figures.json").read_text())}
    assert records["cml_latch_1"]["rate"]["swing"] == pytest.approx(1.05 * 0.72 * R_LOAD / 1e3)
    assert records["cml_mux2_1"]["rate"]["swing"] == pytest.approx(0.95 * 0.73 * R_LOAD / 1e3)


@pytest.mark.parametrize("rise, fall", [(0.01725, 0.01484), (0.01484, 0.01725)])
def test_a_swapped_edge_fails_the_rate_check(rise, fall):
    # The latch's edges and rate at tt, from the characterisation that wrote the committed Liberty.
    corner = with_record(tt(), "cml_latch_1", maximum=62.56e9)
    timing = next(timing for timing in corner.library.cells["cml_latch_1"].pins["Q"].timings
                  if timing.related_pin == "D")
    timing.tables["rise_transition"].values[0, 1] = rise
    timing.tables["fall_transition"].values[0, 1] = fall
    assert datasheet.rate_comparison(corner, "cml_latch_1").passed
    faster = datasheet.Comparison("maximum rate", "cml_latch_1", "tt", 62.56, 1 / min(rise, fall) / 1e3, "Gbit/s",
                                  "the faster edge", datasheet.RATE_BOUNDS)
    assert not faster.passed


# GAIN

def buffer_corner(gain):
    """The case corner with a buffer that borrows the latch's Liberty cell and carries a gain record."""
    corner = copy.deepcopy(tt())
    corner.library.cells["cml_buf_1"] = corner.library.cells["cml_latch_1"]
    record = copy.deepcopy(corner.records["cml_latch_1"])
    if gain is not None:
        record["gain"] = dict(pin="A", frequency=1e9, common=2.85, value=gain)
    corner.records["cml_buf_1"] = record
    return corner


def hand_gain(corner):
    current = datasheet.tail_current(corner.records["cml_buf_1"], "cml_buf_1") / 2e3
    thermal = datasheet.BOLTZMANN_OVER_CHARGE * (float(corner.library.attributes["nom_temperature"]) + 273.15)
    return R_LOAD / (thermal / current + datasheet.EMITTER_RESISTANCE)


@pytest.mark.parametrize("bound", ["low", "high"])
@pytest.mark.parametrize("inside", [True, False])
def test_gain_ratio_just_inside_and_just_outside_each_bound(bound, inside):
    low, high = datasheet.GAIN_BOUNDS
    ratio = low * (1.001 if inside else 0.999) if bound == "low" else high * (0.999 if inside else 1.001)
    corner = buffer_corner(None)
    corner = buffer_corner(ratio * hand_gain(corner))
    comparison = datasheet.gain_comparison(corner, "cml_buf_1", r_load=R_LOAD)
    assert comparison.ratio == pytest.approx(ratio)
    assert comparison.passed is inside


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_fails_the_gain_check(factor):
    hand = hand_gain(buffer_corner(None))
    assert not datasheet.gain_comparison(buffer_corner(factor * hand), "cml_buf_1", r_load=R_LOAD).passed


def test_a_missing_gain_record_fails():
    with pytest.raises(datasheet.DatasheetError, match="no gain record"):
        datasheet.gain_comparison(buffer_corner(None), "cml_buf_1", r_load=R_LOAD)


def test_a_liberty_without_its_temperature_fails_the_gain_check():
    corner = buffer_corner(2.5)
    del corner.library.attributes["nom_temperature"]
    with pytest.raises(datasheet.DatasheetError, match="temperature"):
        datasheet.gain_comparison(corner, "cml_buf_1", r_load=R_LOAD)
