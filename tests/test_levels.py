import ast
import os
import subprocess
import sys

import pytest

from bottomrail import levels

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "levels")

# Used only while a cell's generator is missing, so that the netlist tests do not wait for it.
# Once cells/<cell>/<cell>.py exists its own PORTS take over.
STAND_INS = {
    "cml_ef_1": [
        ("A", "INPUT", "SIGNAL"), ("A_N", "INPUT", "SIGNAL"),
        ("Y", "OUTPUT", "SIGNAL"), ("Y_N", "OUTPUT", "SIGNAL"),
        ("VB", "INPUT", "SIGNAL"), ("VCC", "INOUT", "POWER"), ("VEE", "INOUT", "GROUND"),
    ],
    "cml_mux2_1": [
        ("D0", "INPUT", "SIGNAL"), ("D0_N", "INPUT", "SIGNAL"),
        ("D1", "INPUT", "SIGNAL"), ("D1_N", "INPUT", "SIGNAL"),
        ("S", "INPUT", "SIGNAL"), ("S_N", "INPUT", "SIGNAL"),
        ("Y", "OUTPUT", "SIGNAL"), ("Y_N", "OUTPUT", "SIGNAL"),
        ("VB", "INPUT", "SIGNAL"), ("VCC", "INOUT", "POWER"), ("VEE", "INOUT", "GROUND"),
    ],
}

LATCH_PORTS = [
    ("D", "INPUT", "SIGNAL"), ("D_N", "INPUT", "SIGNAL"),
    ("CLK", "INPUT", "SIGNAL"), ("CLK_N", "INPUT", "SIGNAL"),
    ("Q", "OUTPUT", "SIGNAL"), ("Q_N", "OUTPUT", "SIGNAL"),
    ("VB", "INPUT", "SIGNAL"), ("VCC", "INOUT", "POWER"), ("VEE", "INOUT", "GROUND"),
]


def case(name):
    return os.path.join(CASES, name)


def library():
    ports, unreadable = {}, {}
    for cell, path in levels.find_generators().items():
        try:
            ports[cell] = levels.read_ports(path)
        except levels.LevelError as exc:
            unreadable[cell] = str(exc)
    for cell, stand_in in STAND_INS.items():
        if cell not in ports and cell not in unreadable:
            ports[cell] = stand_in
    return levels.Library(ports, unreadable=unreadable)


def messages(name, top=None):
    return [message for _, message in levels.check_file(case(name), top, library()).faults]


def write_generator(cells_dir, cell, body):
    folder = cells_dir / cell
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.py").write_text(body)


def ports_source(ports):
    return "PORTS = [\n" + "".join(f"    {port!r},\n" for port in ports) + "]\n"


# TABLE AND GENERATORS

AGREEMENT = levels.agreement()


@pytest.mark.parametrize("cell", sorted(AGREEMENT))
def test_table_agrees_with_generator(cell):
    assert AGREEMENT[cell] == []


def test_every_generator_is_compared():
    assert set(levels.find_generators()) <= set(AGREEMENT)
    assert set(levels.PIN_LEVELS) <= set(AGREEMENT)


def test_ast_reader_matches_the_imported_generator():
    from bottomrail.cell import load_generator
    for cell, path in levels.find_generators().items():
        assert levels.read_ports(path) == [tuple(port) for port in load_generator(cell).PORTS]


def test_stand_ins_agree_with_the_table():
    for cell, ports in STAND_INS.items():
        assert levels.compare(cell, ports, levels.PIN_LEVELS[cell]) == []


def test_agreement_of_a_matching_folder(tmp_path):
    write_generator(tmp_path, "cml_latch_1", ports_source(LATCH_PORTS))
    table = {"cml_latch_1": levels.PIN_LEVELS["cml_latch_1"]}
    assert levels.agreement(str(tmp_path), table) == {"cml_latch_1": []}


@pytest.mark.parametrize("ports,row,message", [
    (LATCH_PORTS + [("EN", "INPUT", "SIGNAL")], None, "signal port EN has no level in the table"),
    (LATCH_PORTS[1:], None, "the level table names pin D, which the generator does not have"),
    (LATCH_PORTS, {"VCC": "L1"}, "port VCC is a POWER supply and takes no level"),
    (LATCH_PORTS, {"VEE": "L1"}, "port VEE is a GROUND supply and takes no level"),
    (LATCH_PORTS, {"CLK": "L3"}, "pin CLK has level 'L3', not one of L1, L2, bias, ref, static"),
    (LATCH_PORTS, {"CLK": None}, "pin CLK has level None"),
    (LATCH_PORTS + [("P", "INOUT", "SIGNAL")], {"P": "L1"}, "port P is INOUT SIGNAL"),
    ([("CLK", "INPUT", "CLOCK")] + LATCH_PORTS[:2] + LATCH_PORTS[3:], None, None),
    (LATCH_PORTS, {"D_N": "L2"}, "pins D and D_N form a pair but have levels L1 and L2"),
    (LATCH_PORTS, {"Q": "L2"}, "pins Q and Q_N form a pair but have levels L2 and L1"),
    (LATCH_PORTS + [("E", "INPUT", "SIGNAL"), ("E_N", "OUTPUT", "SIGNAL")], {"E": "L1", "E_N": "L2"}, None),
])
def test_disagreement(tmp_path, ports, row, message):
    write_generator(tmp_path, "cml_latch_1", ports_source(ports))
    levels_row = dict(levels.PIN_LEVELS["cml_latch_1"], **(row or {}))
    result = levels.agreement(str(tmp_path), {"cml_latch_1": levels_row})["cml_latch_1"]
    if message is None:
        assert result == []
    else:
        assert any(message in problem for problem in result), result


def test_table_row_without_generator_is_reported(tmp_path):
    write_generator(tmp_path, "cml_latch_1", ports_source(LATCH_PORTS))
    table = {"cml_latch_1": levels.PIN_LEVELS["cml_latch_1"], "cml_ef_1": levels.PIN_LEVELS["cml_ef_1"]}
    result = levels.agreement(str(tmp_path), table)
    assert result["cml_latch_1"] == []
    assert result["cml_ef_1"] == ["cml_ef_1: in the level table, but there is no generator cells/cml_ef_1/cml_ef_1.py"]


def test_generator_without_table_row_is_reported(tmp_path):
    write_generator(tmp_path, "cml_latch_1", ports_source(LATCH_PORTS))
    write_generator(tmp_path, "cml_buf_1", ports_source(STAND_INS["cml_ef_1"]))
    result = levels.agreement(str(tmp_path), {"cml_latch_1": levels.PIN_LEVELS["cml_latch_1"]})
    assert result["cml_buf_1"] == ["cml_buf_1: the generator cells/cml_buf_1/cml_buf_1.py has no row in the level table"]


def test_folder_without_generator_is_not_a_cell(tmp_path):
    write_generator(tmp_path, "cml_latch_1", ports_source(LATCH_PORTS))
    (tmp_path / "notes").mkdir()
    (tmp_path / "notes" / "other.py").write_text(ports_source(LATCH_PORTS))
    assert list(levels.find_generators(str(tmp_path))) == ["cml_latch_1"]


def test_missing_or_empty_cells_folder(tmp_path):
    with pytest.raises(levels.LevelError, match="no cells folder"):
        levels.find_generators(str(tmp_path / "cells"))
    with pytest.raises(levels.LevelError, match="no generator in"):
        levels.find_generators(str(tmp_path))


@pytest.mark.parametrize("body,message", [
    ("def draw(:\n", "not valid Python"),
    ("CELL = 'x'\n", "no module-level assignment PORTS"),
    ("PORTS = [(name, 'INPUT', 'SIGNAL') for name in 'AB']\n", "PORTS is not a literal list"),
    ("PORTS = [('A', 'INPUT', 'SIGNAL')]\nPORTS.append(('B', 'INPUT', 'SIGNAL'))\n", "changed by append()"),
    ("PORTS = [('A', 'INPUT', 'SIGNAL')]\nPORTS += [('B', 'INPUT', 'SIGNAL')]\n", "bound more than once"),
    ("PORTS = [('A', 'INPUT', 'SIGNAL')]\nPORTS[0] = ('B', 'INPUT', 'SIGNAL')\n", "an item of PORTS"),
    ("PORTS = [('A', 'INPUT', 'SIGNAL')]\nPORTS = [('B', 'INPUT', 'SIGNAL')]\n", "bound more than once"),
    ("PORTS = [('A', 'INPUT', 'SIGNAL')]\ndef f():\n    global PORTS\n    PORTS = []\n", "bound more than once"),
    ("from elsewhere import PORTS\nPORTS = [('A', 'INPUT', 'SIGNAL')]\n", "bound more than once"),
    ("PORTS = []\n", "PORTS is not a non-empty list"),
    ("PORTS = [('A', 'INPUT')]\n", "is not (name, direction, use)"),
    ("PORTS = [('A', 'IN', 'SIGNAL')]\n", "port A has direction IN"),
    ("PORTS = [('A', 'INPUT', 'DATA')]\n", "port A has use DATA"),
    ("PORTS = [('A', 'INPUT', 'SIGNAL'), ('A', 'OUTPUT', 'SIGNAL')]\n", "port A is listed twice"),
    ("PORTS = [('A[0]', 'INPUT', 'SIGNAL')]\n", "not a plain identifier"),
])
def test_garbled_generator(tmp_path, body, message):
    path = tmp_path / "cell.py"
    path.write_text(body)
    with pytest.raises(levels.LevelError, match=message.replace("(", r"\(").replace(")", r"\)")
                       .replace("[", r"\[").replace("+", r"\+")):
        levels.read_ports(str(path))


def test_missing_generator_file(tmp_path):
    with pytest.raises(levels.LevelError, match="cannot read generator"):
        levels.read_ports(str(tmp_path / "cell.py"))


def test_unreadable_generator_fails_its_instances(tmp_path):
    write_generator(tmp_path, "cml_bias", ports_source([("IREF", "INPUT", "SIGNAL"), ("VB", "OUTPUT", "SIGNAL"),
                                                        ("VCC", "INOUT", "POWER"), ("VEE", "INOUT", "GROUND")]))
    write_generator(tmp_path, "cml_latch_1", "PORTS = [\n")
    result = levels.check_file(case("bias_div2.v"), library=levels.load_library(str(tmp_path)))
    assert any("XMASTER (cml_latch_1) cannot be checked" in message and "not valid Python" in message
               for _, message in result.faults)


# CORRECT BLOCKS

def test_divide_by_2():
    report = levels.check_file(case("div2.v"), library=library())
    assert report.faults == []
    assert (report.module, report.instances, report.pins) == ("div2", 5, 4 + 2 * 7 + 2 * 9)


def test_divide_by_4_with_selector():
    report = levels.check_file(case("div4_mux.v"), library=library())
    assert report.faults == []
    assert (report.instances, report.pins) == (10, 4 + 4 * 7 + 4 * 9 + 11)


def test_latches_clocked_from_an_l2_pair():
    report = levels.check_file(case("bias_div2.v"), library=library())
    assert report.faults == []
    assert (report.instances, report.pins) == (3, 22)


# LEVELS

def test_l1_output_into_l2_input():
    assert messages("l1_into_l2.v") == [
        "XM2 (cml_latch_1) pin CLK_N (L2) on net q1_n is driven at L1 by XS1.Q_N",
        "XM2 (cml_latch_1) pin CLK (L2) on net q1 is driven at L1 by XS1.Q",
        "XS2 (cml_latch_1) pin CLK (L2) on net q1_n is driven at L1 by XS1.Q_N",
        "XS2 (cml_latch_1) pin CLK_N (L2) on net q1 is driven at L1 by XS1.Q",
    ]


def test_l2_output_into_l1_input():
    assert messages("l2_into_l1.v") == [
        "XMASTER (cml_latch_1) pin D (L1) on net fb is driven at L2 by XEF.Y",
        "XMASTER (cml_latch_1) pin D_N (L1) on net fb_n is driven at L2 by XEF.Y_N",
    ]


def test_bias_line_from_an_l1_input():
    assert messages("bias_from_top.v") == [
        "XMASTER (cml_latch_1) pin VB (bias) on net vb_in is driven at L1 by top input vb_in",
        "XSLAVE (cml_latch_1) pin VB (bias) on net vb_in is driven at L1 by top input vb_in",
    ]


def test_each_level_against_every_other():
    for driven in levels.LEVELS:
        for pin_level in levels.LEVELS:
            ports = {"src": [("Y", "OUTPUT", "SIGNAL")], "dst": [("A", "INPUT", "SIGNAL")]}
            table = {"src": {"Y": driven}, "dst": {"A": pin_level}}
            text = ("module t (); wire n;\n src XS (.Y(n));\n dst XD (.A(n));\nendmodule\n")
            faults = levels.check_text(text, library=levels.Library(ports, table)).faults
            if driven == pin_level:
                assert faults == []
            else:
                assert faults == [(3, f"XD (dst) pin A ({pin_level}) on net n is driven at {driven} by XS.Y")]


def test_top_input_without_level():
    assert messages("top_without_level.v") == [
        "top input clk has no cml_level attribute, and it drives XMASTER.CLK, XSLAVE.CLK_N",
        "top input clk_n has no cml_level attribute, and it drives XMASTER.CLK_N, XSLAVE.CLK",
    ]


def test_top_input_with_an_unknown_level():
    assert messages("bad_level_value.v") == [
        "top input clk has cml_level 'L3', not one of L1, L2, bias, ref, static",
        "top input clk_n has cml_level 'L3', not one of L1, L2, bias, ref, static",
    ]


def test_unused_top_input_needs_no_level():
    text = "module t (a); input a;\nendmodule\n"
    assert levels.check_text(text, library=library()).faults == []


# DRIVERS

def test_undriven_l2_input():
    assert messages("undriven_l2.v") == ["XSLAVE (cml_latch_1) pin CLK_N (L2) on net ck_spare is not driven"]


def test_unconnected_l2_input():
    assert messages("unconnected_l2.v") == ["XSLAVE (cml_latch_1) pin CLK_N (L2) is not connected"]
    assert messages("empty_l2.v") == ["XSLAVE (cml_latch_1) pin CLK_N (L2) is not connected"]


def test_two_drivers():
    assert messages("two_drivers.v") == [
        "net q has 2 drivers: XMASTER.Q, XSLAVE.Q",
        "XSLAVE (cml_latch_1) pin D (L1) on net m is not driven",
    ]


def test_top_input_and_cell_output_on_one_net():
    assert messages("top_and_cell_drive.v") == ["net m has 2 drivers: XMASTER.Q, top input m"]


def test_undriven_top_output():
    assert messages("undriven_output.v") == ["top output spare is not driven: no cell pin is on net spare"]


def test_undeclared_net():
    assert messages("undeclared_net.v") == [
        "net ck_typo is not declared",
        "XSLAVE (cml_latch_1) pin CLK_N (L2) on net ck_typo is not driven",
    ]


# PAIRS

PAIR_PORTS = {
    "src": [("Y", "OUTPUT", "SIGNAL"), ("Y_N", "OUTPUT", "SIGNAL"),
            ("Z", "OUTPUT", "SIGNAL"), ("Z_N", "OUTPUT", "SIGNAL"), ("W", "OUTPUT", "SIGNAL")],
    "dst": [("A", "INPUT", "SIGNAL"), ("A_N", "INPUT", "SIGNAL")],
}
PAIR_TABLE = {"src": {"Y": "L1", "Y_N": "L1", "Z": "L1", "Z_N": "L1", "W": "L1"},
              "dst": {"A": "L1", "A_N": "L1"}}


def pair_faults(body, inputs=()):
    header = "module t (" + ", ".join(inputs) + ");"
    if inputs:
        header += ' (* cml_level = "L1" *) input ' + ", ".join(inputs) + ";"
    text = header + " wire y, y_n, z, z_n, w;\n src XS (.Y(y), .Y_N(y_n), .Z(z), .Z_N(z_n), .W(w));\n" + body + "\nendmodule\n"
    report = levels.check_text(text, library=levels.Library(PAIR_PORTS, PAIR_TABLE))
    return [message for _, message in report.faults]


def test_pairs_from_port_names():
    assert levels.pairs_of(LATCH_PORTS) == [("D", "D_N"), ("CLK", "CLK_N"), ("Q", "Q_N")]
    ports = [("A", "INPUT", "SIGNAL"), ("A_N", "OUTPUT", "SIGNAL"), ("V", "INOUT", "POWER"),
             ("V_N", "INOUT", "POWER"), ("B", "INPUT", "SIGNAL"), ("B_N", "INOUT", "GROUND"),
             ("C", "INPUT", "SIGNAL"), ("C_N", "INPUT", "POWER"), ("G", "INOUT", "GROUND"),
             ("G_N", "INOUT", "SIGNAL"), ("EN", "INPUT", "SIGNAL")]
    assert levels.pairs_of(ports) == []


def test_split_pair_of_two_emitter_followers():
    assert messages("split_pair.v") == [
        "XMASTER (cml_latch_1) pair CLK, CLK_N is driven by XEF_A.Y and XEF_B.Y_N, "
        "which are not the two pins of one output pair of one instance",
    ]


def test_pair_on_one_net():
    assert messages("one_net_pair.v") == ["XMASTER (cml_latch_1) pair D, D_N has both pins on net q_n"]


def test_pair_from_two_unrelated_cells():
    assert messages("unrelated_pair.v") == [
        "XMUX (cml_mux2_1) pair D0, D0_N is driven by XS1.Q and XS2.Q_N, "
        "which are not the two pins of one output pair of one instance",
    ]


def test_inverted_feedback_is_legal():
    # the master's D and D_N take the slave's Q_N and Q, and the slave's clock is the pair crossed
    report = levels.check_file(case("bias_div2.v"), library=library())
    assert report.faults == []
    assert report.pairs == 4
    report = levels.check_file(case("div2.v"), library=library())
    assert report.faults == []
    assert report.pairs == 6


def test_top_input_pair():
    report = levels.check_file(case("top_pair.v"), library=library())
    assert report.faults == []
    assert report.pairs == 2


def test_top_input_pair_with_wrong_names():
    rule = "a top input pair is two inputs named N and N_N (or N_n)"
    assert messages("top_pair_misnamed.v") == [
        f"XLATCH (cml_latch_1) pair D, D_N is driven by top inputs d and db, which are not a pair; {rule}",
        f"XLATCH (cml_latch_1) pair CLK, CLK_N is driven by top inputs clkp and clkn, which are not a pair; {rule}",
    ]


@pytest.mark.parametrize("true,complement,paired", [
    ("a", "a_N", True),
    ("a", "a_n", True),
    ("a_N", "a", True),
    ("a_n", "a", True),
    ("a_n", "a_n_n", True),
    ("a", "an", False),
    ("a", "a_", False),
    ("a", "a_nn", False),
    ("a", "a_b", False),
    ("a", "A_N", False),
    ("a", "b_n", False),
    ("a_n", "a_N", False),
])
def test_top_pair_names(true, complement, paired):
    found = pair_faults(f" dst XD (.A({true}), .A_N({complement}));", inputs=(true, complement))
    if paired:
        assert found == []
    else:
        assert found == [f"XD (dst) pair A, A_N is driven by top inputs {true} and {complement}, "
                         f"which are not a pair; {levels.TOP_PAIR_RULE}"]


@pytest.mark.parametrize("true,complement,fault", [
    ("y", "y_n", None),
    ("y_n", "y", None),
    ("z_n", "z", None),
    ("y", "z_n", "XS.Y and XS.Z_N"),
    ("z_n", "y", "XS.Z_N and XS.Y"),
    ("w", "y_n", "XS.W and XS.Y_N"),
    ("y", "w", "XS.Y and XS.W"),
])
def test_output_pairs_of_one_instance(true, complement, fault):
    found = pair_faults(f" dst XD (.A({true}), .A_N({complement}));")
    if fault is None:
        assert found == []
    else:
        assert found == [f"XD (dst) pair A, A_N is driven by {fault}, "
                         "which are not the two pins of one output pair of one instance"]


def test_pair_from_another_instance_of_the_same_cell():
    body = (" src XT (.Y(t), .Y_N(t_n)); wire t, t_n;\n"
            " dst XD (.A(y), .A_N(t_n));\n dst XE (.A(t), .A_N(y_n));")
    assert pair_faults(body) == [
        "XD (dst) pair A, A_N is driven by XS.Y and XT.Y_N, which are not the two pins of one output pair of one instance",
        "XE (dst) pair A, A_N is driven by XT.Y and XS.Y_N, which are not the two pins of one output pair of one instance",
    ]


@pytest.mark.parametrize("true,complement", [("a", "y_n"), ("y", "a_n")])
def test_pair_from_a_top_input_and_a_cell(true, complement):
    inputs = ("a",) if true == "a" else ("a_n",)
    first = "top input a" if true == "a" else "XS.Y"
    second = "XS.Y_N" if true == "a" else "top input a_n"
    assert pair_faults(f" dst XD (.A({true}), .A_N({complement}));", inputs=inputs) == [
        f"XD (dst) pair A, A_N is driven by {first} and {second}; a pair is driven by one output pair "
        f"of one instance or by a top input pair, and {levels.TOP_PAIR_RULE}",
    ]


@pytest.mark.parametrize("data,fault", [
    (".D(), .D_N(d_n)", "XL (cml_latch_1) pin D (L1) is not connected"),
    (".D(spare), .D_N(d_n)", "XL (cml_latch_1) pin D (L1) on net spare is not driven"),
    (".D(d_n), .D_N(d_n)", "XL (cml_latch_1) pair D, D_N has both pins on net d_n"),
])
def test_every_pair_of_an_instance_is_checked(data, fault):
    text = ("module t (d_n, clkp, clkn, iref, q, q_n);\n"
            "  (* cml_level = \"L1\" *) input d_n;\n"
            "  (* cml_level = \"L2\" *) input clkp, clkn;\n"
            "  (* cml_level = \"ref\" *) input iref;\n"
            "  output q, q_n; wire vb, spare;\n"
            "  cml_bias XB (.IREF(iref), .VB(vb));\n"
            f"  cml_latch_1 XL ({data}, .CLK(clkp), .CLK_N(clkn), .Q(q), .Q_N(q_n), .VB(vb));\n"
            "endmodule\n")
    faults = [message for _, message in levels.check_text(text, library=library()).faults]
    assert faults == [fault, "XL (cml_latch_1) pair CLK, CLK_N is driven by top inputs clkp and clkn, "
                             f"which are not a pair; {levels.TOP_PAIR_RULE}"]


def test_pair_on_one_top_input():
    assert pair_faults(" dst XD (.A(a), .A_N(a));", inputs=("a",)) == ["XD (dst) pair A, A_N has both pins on net a"]


def test_pair_with_a_pin_left_open():
    text = "module t (); wire y, y_n;\n src XS (.Y(y), .Y_N(y_n));\n dst XD (.A(y), .A_N());\nendmodule\n"
    report = levels.check_text(text, library=levels.Library(PAIR_PORTS, PAIR_TABLE))
    assert report.faults == [(3, "XD (dst) pin A_N (L1) is not connected")]
    assert report.pairs == 0


# CELLS AND PINS

def test_unknown_cell():
    found = messages("unknown_cell.v")
    assert "XSLAVE (cml_latch_9): unknown cell cml_latch_9" in found
    assert "XMASTER (cml_latch_1) pin D (L1) on net q_n is not driven" in found


def test_unknown_pin():
    assert messages("unknown_pin.v") == [
        "XMASTER (cml_latch_1) has no pin CK (net clk)",
        "XMASTER (cml_latch_1) pin CLK (L2) is not connected",
    ]


def test_pin_connected_twice():
    assert messages("pin_twice.v") == ["XMASTER (cml_latch_1) pin D is connected twice (nets q_n and q)"]


def test_cell_in_the_table_without_a_generator():
    ports = {"cml_bias": [("IREF", "INPUT", "SIGNAL"), ("VB", "OUTPUT", "SIGNAL"),
                          ("VCC", "INOUT", "POWER"), ("VEE", "INOUT", "GROUND")],
             "cml_latch_1": LATCH_PORTS}
    report = levels.check_file(case("l2_into_l1.v"), library=levels.Library(ports))
    assert report.faults[0] == (10, "XEF (cml_ef_1) cannot be checked: cml_ef_1: in the level table, "
                                    "but there is no generator cells/cml_ef_1/cml_ef_1.py")


def test_hierarchy_is_refused():
    assert messages("hierarchy.v", top="hierarchy") == [
        "top output q is not driven: no cell pin is on net q",
        "top output q_n is not driven: no cell pin is on net q_n",
        "XSTAGE (stage): instance of module stage of this file; the level check reads flat blocks only",
    ]


def test_module_named_as_a_library_cell():
    text = ("module cml_latch_1 (); endmodule\n"
            "module t (); endmodule\n")
    faults = levels.check_text(text, top="t", library=library()).faults
    assert faults == [(1, "module cml_latch_1 has the name of a library cell")]


# SUPPLIES

def test_supply_pin_on_signal_net():
    assert messages("supply_on_signal.v") == ["XSLAVE (cml_latch_1) supply pin VEE is on signal net m"]


def test_signal_pin_on_supply_net():
    assert messages("signal_on_supply.v") == ["XMASTER (cml_latch_1) pin D_N (L1) is on supply net VCC"]


def test_supply_and_signal_in_both_orders():
    table = {"src": {"Y": "L1"}, "dst": {"A": "L1"}}
    ports = {"src": [("Y", "OUTPUT", "SIGNAL"), ("VCC", "INOUT", "POWER")],
             "dst": [("A", "INPUT", "SIGNAL"), ("VCC", "INOUT", "POWER")]}
    lines = [" src XS (.Y(n), .VCC(p));", " dst XD (.A(n), .VCC(n));"]
    for order in (lines, lines[::-1]):
        text = "module t (p); inout p; wire n;\n" + "\n".join(order) + "\nendmodule\n"
        faults = levels.check_text(text, library=levels.Library(ports, table)).faults
        assert [message for _, message in faults] == ["XD (dst) supply pin VCC is on signal net n"]
    lines = [" dst XD (.A(p), .VCC(p));", " dst XE (.A(n), .VCC(p));", " src XS (.Y(n), .VCC(p));"]
    for order in (lines, lines[::-1]):
        text = "module t (p); inout p; wire n;\n" + "\n".join(order) + "\nendmodule\n"
        faults = levels.check_text(text, library=levels.Library(ports, table)).faults
        assert [message for _, message in faults] == ["XD (dst) pin A (L1) is on supply net p"]


def test_power_and_ground_joined():
    assert messages("power_ground_short.v") == [
        "supply net VCC joins POWER pins XBIAS.VCC, XMASTER.VCC, XSLAVE.VCC and GROUND pins XSLAVE.VEE",
    ]


def test_supply_with_a_level():
    assert messages("supply_with_level.v") == ["supply net VCC has cml_level 'L1'; a supply takes no level"]


def test_supply_pins_may_be_left_to_the_power_grid():
    text = ("module t (d, d_n, clk, clk_n, iref, q, q_n);\n"
            "  (* cml_level = \"L1\" *) input d, d_n;\n"
            "  (* cml_level = \"L2\" *) input clk, clk_n;\n"
            "  (* cml_level = \"ref\" *) input iref;\n"
            "  output q, q_n; wire vb;\n"
            "  cml_bias XB (.IREF(iref), .VB(vb));\n"
            "  cml_latch_1 XL (.D(d), .D_N(d_n), .CLK(clk), .CLK_N(clk_n), .Q(q), .Q_N(q_n), .VB(vb));\n"
            "endmodule\n")
    report = levels.check_text(text, library=library())
    assert report.faults == []
    assert report.pins == 9


# NETLIST SUBSET

@pytest.mark.parametrize("name,message", [
    ("positional.v", "line 10: instance XMASTER uses a positional connection; only named connections .PIN(net) are read"),
    ("garbled.v", "line 12: expected '(' after .CL in instance XSLAVE, found the end of the file"),
    ("missing_semicolon.v", "line 8: expected ';' after instance XBIAS, found 'endmodule'"),
    ("bus.v", "line 3: a bus or bit select is outside the netlist subset"),
    ("assign.v", "line 9: 'assign' is outside the netlist subset"),
    ("escaped.v", "line 7: an escaped name is outside the netlist subset"),
    ("expression.v", "line 10: an expression ('~') is outside the netlist subset"),
    ("concatenation.v", "line 10: a concatenation is outside the netlist subset"),
    ("constant.v", "line 10: a number is outside the netlist subset"),
    ("parameter.v", "line 10: a parameter or delay is outside the netlist subset"),
    ("level_on_output.v", "line 5: cml_level is read only on an input, not on output"),
])
def test_outside_the_subset(name, message):
    with pytest.raises(levels.LevelError) as caught:
        levels.check_file(case(name), library=library())
    assert str(caught.value) == message


@pytest.mark.parametrize("text,message", [
    ("", "no module in the file"),
    ("// only a comment\n", "no module in the file"),
    ("module t (a);\n", "line 2: module t has no endmodule"),
    ("module t (a); input a;\n/* open\nendmodule\n", "line 2: an unterminated comment"),
    ("module t (a);\nendmodule\n", "line 1: port a of module t has no input, output or inout declaration"),
    ("module t (); input a;\nendmodule\n", "line 1: input a is not in the port list of module t"),
    ("module t (a, a); input a;\nendmodule\n", "line 1: port a is listed twice"),
    ("module t (a); input a; output a;\nendmodule\n", "line 1: port a is declared twice"),
    ("module t (); wire n; wire n;\nendmodule\n", "line 1: wire n is declared twice"),
    ("module t (); wire n;\n cml_bias X (.VB(n));\n cml_bias X (.VB());\nendmodule\n", "line 3: instance X is defined twice"),
    ("module t (); endmodule\nmodule t (); endmodule\n", "line 2: module t is defined twice"),
    ("module t (input a);\nendmodule\n", "port declarations in the module header"),
    ("module t (); (* cml_level *) input a;\nendmodule\n", "line 1: cml_level needs a value"),
    ("module t (a); (* cml_level = L1 *) input a;\nendmodule\n", "line 1: attribute cml_level needs a string value"),
    ("module t (a); (* cml_level = \"L1\", cml_level = \"L2\" *) input a;\nendmodule\n", "is given twice"),
    ("module t (a); (* cml_level = \"L1\" input a;\nendmodule\n", "expected '*)' to close the attribute"),
    ("module t (); wire n;\n (* cml_level = \"L1\" *) cml_bias X (.VB(n));\nendmodule\n", "not on an instance"),
    ("module t (); wire n;\n cml_bias X (.VB(n), VB);\nendmodule\n", "uses a positional connection"),
    ("module t (); wire n;\n cml_bias X (.VB(n) .IREF(n));\nendmodule\n", "expected ')' after the connections"),
    ("module t (); wire n;\n cml_bias X (.VB(\"n\"));\nendmodule\n", "expected a net name for pin VB"),
    ("module t (); reg n;\nendmodule\n", "line 1: 'reg' is outside the netlist subset"),
    ("module t (); supply1 VCC;\nendmodule\n", "'supply1' is outside the netlist subset"),
    ("module t (); wire input;\nendmodule\n", "found the keyword 'input'"),
    ("endmodule\n", "line 1: expected 'module', found 'endmodule'"),
    ("module t (); endmodule\nwire n;\n", "line 2: expected 'module', found 'wire'"),
])
def test_garbled_netlist(text, message):
    with pytest.raises(levels.LevelError, match=message.replace("(", r"\(").replace(")", r"\)")
                       .replace("*", r"\*")):
        levels.check_text(text, library=library())


def test_missing_file(tmp_path):
    with pytest.raises(levels.LevelError, match="no netlist at"):
        levels.check_file(str(tmp_path / "absent.v"), library=library())


def test_comments_and_attributes_are_read_around():
    text = ("/* block\n   comment */ module t (a, /* inline */ y); // header\n"
            "  (* cml_level = \"L1\", src = \"x.v:1\" *) (* keep *) input a;\n"
            "  output y; wire y;\n"
            "  cml_ef_1 XE (.A(a), .A_N(a), .Y(y), .Y_N(), .VB(vb)); wire vb;\n"
            "  cml_bias XB (.IREF(r), .VB(vb)); (* cml_level = \"ref\" *) input r;\nendmodule\n")
    with pytest.raises(levels.LevelError, match="line 6: input r is not in the port list of module t"):
        levels.check_text(text, library=library())
    text = text.replace("module t (a,", "module t (r, a,")
    report = levels.check_text(text, library=library())
    assert report.faults == [(5, "XE (cml_ef_1) pair A, A_N has both pins on net a")]
    assert (report.instances, report.pins) == (2, 7)


# TOP MODULE

def two_modules_reversed():
    text = open(case("two_modules.v")).read()
    first = text.index("module good")
    second = text.index("module bad")
    return text[:first] + text[second:] + "\n" + text[first:second]


def test_top_is_named_when_the_file_holds_several():
    for text in (open(case("two_modules.v")).read(), two_modules_reversed()):
        with pytest.raises(levels.LevelError, match="the file holds modules bad, good; name one with --top"):
            levels.check_text(text, library=library())
        assert levels.check_text(text, top="good", library=library()).faults == []
        bad = [message for _, message in levels.check_text(text, top="bad", library=library()).faults]
        assert len(bad) == 4
        assert all("is driven at L1 by top input" in message for message in bad)
        with pytest.raises(levels.LevelError, match="no module other in the file; it holds bad, good"):
            levels.check_text(text, top="other", library=library())


# COMMAND LINE

def run(*args, block_klayout=False):
    command = [sys.executable]
    if block_klayout:
        command += ["-c", "import runpy, sys; sys.modules['klayout'] = None; sys.modules['klayout.db'] = None; "
                          "sys.argv[0] = 'levels'; runpy.run_module('bottomrail.levels', run_name='__main__')"]
    else:
        command += ["-m", "bottomrail.levels"]
    return subprocess.run(command + list(args), cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, PYTHONPATH=ROOT))


@pytest.mark.parametrize("block_klayout", [False, True])
def test_command_line_pass(block_klayout):
    result = run("tests/cases/levels/bias_div2.v", block_klayout=block_klayout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == ("tests/cases/levels/bias_div2.v: module bias_div2, 3 instances, "
                             "22 pins and 4 input pairs checked, every input at its level "
                             "and every pair driven by one pair\n")


def test_command_line_pair_fault():
    result = run("tests/cases/levels/split_pair.v")
    assert result.returncode == 1
    assert result.stdout == ("tests/cases/levels/split_pair.v:12: XMASTER (cml_latch_1) pair CLK, CLK_N is driven "
                             "by XEF_A.Y and XEF_B.Y_N, which are not the two pins of one output pair of one instance\n")


def test_command_line_help_states_the_top_pair_rule():
    result = run("--help")
    assert result.returncode == 0
    assert levels.TOP_PAIR_RULE in " ".join(result.stdout.split())


@pytest.mark.parametrize("block_klayout", [False, True])
def test_command_line_faults(block_klayout):
    result = run("tests/cases/levels/l1_into_l2.v", block_klayout=block_klayout)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert len(lines) == 4
    assert lines[0] == "tests/cases/levels/l1_into_l2.v:12: XM2 (cml_latch_1) pin CLK_N (L2) on net q1_n is driven at L1 by XS1.Q_N"


def test_command_line_top():
    result = run("tests/cases/levels/two_modules.v", "--top", "good")
    assert result.returncode == 0
    assert "module good, 3 instances" in result.stdout
    result = run("tests/cases/levels/two_modules.v")
    assert result.returncode == 1
    assert result.stdout == "tests/cases/levels/two_modules.v: the file holds modules bad, good; name one with --top\n"


@pytest.mark.parametrize("path,expected", [
    ("tests/cases/levels/absent.v", "tests/cases/levels/absent.v: no netlist at tests/cases/levels/absent.v\n"),
    ("tests/cases/levels/garbled.v", "tests/cases/levels/garbled.v:12: expected '(' after .CL in instance XSLAVE, "
                                     "found the end of the file\n"),
])
def test_command_line_unreadable(path, expected):
    result = run(path)
    assert result.returncode == 1
    assert result.stdout == expected


def test_standard_library_only():
    # the check may lean on bottomrail.library, which itself imports only the standard library
    for module in ("levels", "library"):
        tree = ast.parse(open(os.path.join(ROOT, "bottomrail", f"{module}.py")).read())
        imported = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                imported |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                imported.add(node.module or "")
        allowed = {"bottomrail.library"} if module == "levels" else set()
        outside = {name for name in imported if name not in allowed}
        assert {name.split(".")[0] for name in outside} <= set(sys.stdlib_module_names), module