from pathlib import Path

import numpy as np
import pytest

from bottomrail import liberty
from bottomrail.liberty import LibertyError

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
DELAY_INDEX_1 = [0.005, 0.015, 0.04]
DELAY_INDEX_2 = [0.001, 0.004, 0.012, 0.03]
LATCH_D_Q_RISE = [[0.020, 0.021, 0.022, 0.023],
                  [0.030, 0.031, 0.032, 0.033],
                  [0.040, 0.041, 0.042, 0.043]]


@pytest.fixture(scope="module")
def cases():
    return liberty.read(CASES / "cases_tt.lib")


# LIBRARY

def test_library_attributes_and_templates(cases):
    assert cases.name == "cases_tt"
    assert cases.corner == "tt"
    assert cases.attributes["time_unit"] == "1ns"
    assert cases.attributes["nom_voltage"] == "3"
    assert [values for name, values, _ in cases.complex if name == "voltage_map"] == [["VCC", "3"], ["VEE", "0"]]
    assert [values for name, values, _ in cases.complex if name == "capacitive_load_unit"] == [["1", "pf"]]
    delay = cases.templates["delay_template"]
    assert delay.variables == ["input_net_transition", "total_output_net_capacitance"]
    assert delay.indices[0].tolist() == DELAY_INDEX_1
    assert delay.indices[1].tolist() == DELAY_INDEX_2
    assert cases.templates["energy_template"].kind == "power_lut_template"
    assert cases.templates["constraint_template"].indices[0].tolist() == [0.01, 0.04]


def test_cells_area_leakage_and_pins(cases):
    assert list(cases.cells) == ["cml_bias", "cml_ef_1", "cml_latch_1", "cml_mux2_1"]
    ef = cases.cells["cml_ef_1"]
    assert ef.area == 483.84
    assert ef.leakage == 2400.0
    assert [(leak.when, leak.value) for leak in ef.leakages] == [("A", 2400.0), ("!A", 2401.5)]
    assert list(ef.pins) == ["VB", "A", "A_N", "Y", "Y_N"]
    assert {name: (pin.voltage_name, pin.pg_type) for name, pin in ef.pg_pins.items()} == {
        "VCC": ("VCC", "primary_power"), "VEE": ("VEE", "primary_ground")}
    assert ef.pins["A"].direction == "input"
    assert ef.pins["A"].capacitance == 0.0032
    assert ef.pins["A"].complementary_pin == "A_N"
    assert ef.pins["A_N"].complementary_pin is None
    assert ef.pins["Y"].function == "A"
    assert ef.pins["Y_N"].function == "!A"
    latch = cases.cells["cml_latch_1"]
    assert latch.pins["CLK"].clock is True
    assert latch.pins["D"].clock is False
    assert [(group.names, group.enable, group.data_in) for group in latch.latches] == [(["IQ", "IQN"], "CLK", "D")]
    assert cases.cells["cml_bias"].pins["VB"].function is None


def test_timing_groups_and_their_tables(cases):
    latch = cases.cells["cml_latch_1"]
    data, clock = latch.pins["Q"].timings
    assert (data.related_pin, data.timing_type, data.timing_sense, data.when) == ("D", "combinational", "positive_unate", None)
    assert (clock.related_pin, clock.timing_type, clock.timing_sense) == ("CLK", "rising_edge", "non_unate")
    rise = data.tables["cell_rise"]
    assert rise.template == "delay_template"
    assert rise.values.shape == (3, 4)
    assert rise.index_1.tolist() == DELAY_INDEX_1
    assert rise.index_2.tolist() == DELAY_INDEX_2
    assert np.array_equal(rise.values, np.array(LATCH_D_Q_RISE))
    assert data.tables["cell_fall"].values[0, 3] == 0.053
    setup, hold = latch.pins["D"].timings
    assert (setup.timing_type, hold.timing_type) == ("setup_falling", "hold_falling")
    assert setup.tables["rise_constraint"].values.tolist() == [[0.011, 0.012], [0.013, 0.014]]
    assert hold.tables["fall_constraint"].values.tolist() == [[-0.004, -0.003], [-0.002, -0.001]]
    mux = cases.cells["cml_mux2_1"]
    assert [timing.when for timing in mux.pins["Y"].timings] == ["!S", "S", None]


def test_internal_power(cases):
    (power,) = cases.cells["cml_ef_1"].pins["Y"].internal_powers
    assert power.related_pin == "A"
    assert power.when is None
    assert power.tables["rise_power"].template == "energy_template"
    assert power.tables["rise_power"].values[2, 1] == 0.0032
    assert power.tables["fall_power"].values[0, 0] == 0.0041


def test_scalar_tables_own_indices_and_continuations():
    small = liberty.read(CASES / "small_tt.lib")
    y, y_n = small.cells["cml_ef_1"].pins["Y"], small.cells["cml_ef_1"].pins["Y_N"]
    rise = y.timings[0].tables["cell_rise"]
    assert rise.index_1.tolist() == [0.01, 0.02]
    assert rise.index_2.tolist() == [0.002, 0.008]
    assert y.timings[0].tables["cell_fall"].index_2.tolist() == [0.001, 0.004]
    assert y.timings[0].tables["cell_fall"].values.tolist() == [[0.031, 0.032], [0.041, 0.042]]
    scalar = y_n.timings[0].tables["cell_rise"]
    assert scalar.template == "scalar"
    assert scalar.values.shape == ()
    assert float(scalar.values) == 0.017
    assert small.cells["cml_ef_1"].area == 483.84


# FILES THAT MUST FAIL

def test_a_missing_file_fails():
    with pytest.raises(LibertyError, match="nothing_tt.lib"):
        liberty.read(CASES / "nothing_tt.lib")


def test_a_garbled_line_fails_with_its_line():
    with pytest.raises(LibertyError, match=r"garbled\.lib:18: unexpected character '='"):
        liberty.read(CASES / "garbled.lib")


def test_a_truncated_file_fails():
    with pytest.raises(LibertyError, match=r"truncated\.lib:30: .*end of the file"):
        liberty.read(CASES / "truncated.lib")


@pytest.mark.parametrize("text, message", [
    ("library (a) { area : 1 }", r":1: expected ';'"),
    ("library (a) {\n  area : 1;\n  area : 2;\n}", r":3: attribute area is given twice"),
    ("library (a) {\n/* open\n}", r":2: a comment that is never closed"),
    ('library (a) {\n  comment : "open;\n}', r":2: a string that runs past the end of the line"),
    ("library (a) {\n  area : 1; \\ x\n}", r":2: a backslash that does not end the line"),
    ("library (a) { }\nlibrary (b) { }", r"exactly one library group"),
    ("area : 1;\nlibrary (a) { }", r"exactly one library group"),
    ("library (a) { } }", r":1: expected the end of the file, found '}'"),
    ("library (a) {\n  area : ;\n}", r":2: expected a name or number or a string, found ';'"),
    ("library (a) {\n  cell (x) { pin (A) { timing () { related_pin : B;\n"
     "    cell_rise (none) { values (\"1\"); } } } }\n}", r":3: cell_rise uses template none"),
])
def test_syntax_errors_name_the_line(text, message):
    with pytest.raises(LibertyError, match=message):
        liberty.read_library(liberty.parse_text(text, "case.lib"), "case.lib")


def test_a_table_of_the_wrong_size_fails():
    text = ('library (a) {\n  lu_table_template (t) { variable_1 : input_net_transition;\n'
            '    variable_2 : total_output_net_capacitance; index_1 ("1, 2"); index_2 ("1, 2, 3"); }\n'
            '  cell (x) { pin (Y) { timing () { related_pin : A;\n'
            '    cell_rise (t) { values ("1, 2", "3, 4"); } } } }\n}')
    with pytest.raises(LibertyError, match=r":5: cell_rise has rows of 2x2 values; index_1 and index_2 need 2 rows of 3"):
        liberty.read_library(liberty.parse_text(text, "case.lib"), "case.lib")


def test_a_value_that_is_no_number_fails():
    text = 'library (a) {\n  cell (x) {\n    area : wide;\n  }\n}'
    with pytest.raises(LibertyError, match=r":3: area is 'wide', not a number"):
        liberty.read_library(liberty.parse_text(text, "case.lib"), "case.lib")


# FUNCTIONS

@pytest.mark.parametrize("text, tree", [
    ("A", ("name", "A")),
    ("!A", ("!", ("name", "A"))),
    ("A & B ^ C", ("&", ("name", "A"), ("^", ("name", "B"), ("name", "C")))),
    ("A ^ B & C", ("&", ("^", ("name", "A"), ("name", "B")), ("name", "C"))),
    ("A | B & C", ("|", ("name", "A"), ("&", ("name", "B"), ("name", "C")))),
    ("(A | B) & !C", ("&", ("|", ("name", "A"), ("name", "B")), ("!", ("name", "C")))),
    ("!(A)", ("!", ("name", "A"))),
])
def test_function_precedence_is_libertys(text, tree):
    assert liberty.parse_function(text) == tree


@pytest.mark.parametrize("text", ["A + B", "A * B", "A'", "A B", "(A", "A &", "", "A & 2", "A ~ B", "A && B"])
def test_function_with_unknown_operator_or_bad_shape_fails(text):
    with pytest.raises(LibertyError):
        liberty.parse_function(text)
