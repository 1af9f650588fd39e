import os
import shutil
import subprocess
import sys

import pytest

from bottomrail import schematic
from bottomrail.library import ROOT

BLOCK = os.path.join(ROOT, "block")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "block")
sys.path.insert(0, BLOCK)
import merge  # noqa: E402


# SCHEMATIC FROM VERILOG

def write_verilog(tmp_path, body, ports="A, A_N, IREF, Y, Y_N, VCC, VEE"):
    path = tmp_path / "case.v"
    path.write_text(f"module case_top ({ports});\n{body}\nendmodule\n")
    return str(path)


EF = "cml_ef_1 XEF (.A(A), .A_N(A_N), .Y(Y), .Y_N(Y_N), .VB(vb), .VCC(VCC), .VEE(VEE));"
BIAS = "cml_bias XBIAS (.IREF(IREF), .VB(vb), .VCC(VCC), .VEE(VEE));"
DECLARATIONS = "input A, A_N, IREF;\noutput Y, Y_N;\ninout VCC, VEE;\nwire vb;"


def test_schematic_of_the_block():
    text = schematic.write(os.path.join(BLOCK, "bottomrail_demo.v"))
    lines = text.splitlines()
    assert ".subckt bottomrail_demo CLK CLK_N IREF SEL SEL_N Y Y_N VCC VEE" in lines
    # the cell's port order, not the order of the Verilog connections
    assert "XMUX q1 q1_n q2 q2_n SEL SEL_N Y Y_N vb VCC VEE cml_mux2_1" in lines
    assert "XS2 m2 m2_n ck2_n ck2 q2 q2_n vb VCC VEE cml_latch_1" in lines
    assert "XDIV1 q1_n q1 ck1 ck1_n q1 q1_n vb VCC VEE cml_dff_1" in lines
    for cell in ("cml_bias", "cml_latch_1", "cml_ef_1", "cml_mux2_1", "cml_dff_1", "cml_buf_1"):
        assert sum(line.startswith(f".subckt {cell} ") for line in lines) == 1


def test_schematic_takes_port_order_from_the_cell(tmp_path):
    reordered = EF.replace(".A(A), .A_N(A_N), .Y(Y), .Y_N(Y_N)", ".Y_N(Y_N), .Y(Y), .A_N(A_N), .A(A)")
    text = schematic.write(write_verilog(tmp_path, f"{DECLARATIONS}\n{BIAS}\n{reordered}"))
    assert "XEF A A_N Y Y_N vb VCC VEE cml_ef_1" in text.splitlines()


@pytest.mark.parametrize("body, message", [
    (EF.replace(".VB(vb), ", ""), "leaves VB unconnected"),
    (EF.replace(".VB(vb)", ".VB()"), "pin VB of XEF is left open"),
    (EF.replace(".VB(vb)", ".VB(vb), .Z(vb)"), "cml_ef_1 has no pin Z"),
    (EF.replace("cml_ef_1 XEF", "cml_nokit_1 XEF"), "no schematic for cell cml_nokit_1"),
    (EF.replace(".A(A),", ".A(A)"), "line"),
])
def test_schematic_refuses(tmp_path, body, message):
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.write(write_verilog(tmp_path, f"{DECLARATIONS}\n{BIAS}\n{body}"))


def test_schematic_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no netlist at"):
        schematic.write(str(tmp_path / "absent.v"))


def test_schematic_of_a_cell_without_ends_fails(tmp_path):
    folder = tmp_path / "cells" / "cml_ef_1"
    folder.mkdir(parents=True)
    (folder / "cml_ef_1.spice").write_text(".subckt cml_ef_1 A A_N Y Y_N VB VCC VEE\nR1 A Y 1k\n")
    with pytest.raises(schematic.SchematicError, match="has no .ends"):
        schematic.read_cell("cml_ef_1", str(tmp_path / "cells"))


@pytest.mark.parametrize("name", ["cml_latch_1", "cml_ef_10", "cml_ef"])
def test_schematic_naming_another_cell_fails(tmp_path, name):
    folder = tmp_path / "cells" / "cml_ef_1"
    folder.mkdir(parents=True)
    (folder / "cml_ef_1.spice").write_text(f".subckt {name} A A_N Y Y_N VB VCC VEE\nR1 A Y 1k\n.ends\n")
    with pytest.raises(schematic.SchematicError, match=f"cml_ef_1.spice:1: the subcircuit is {name}, not cml_ef_1"):
        schematic.read_cell("cml_ef_1", str(tmp_path / "cells"))
    verilog = write_verilog(tmp_path, f"{DECLARATIONS}\n{EF}")
    with pytest.raises(schematic.SchematicError, match=f"the subcircuit is {name}, not cml_ef_1"):
        schematic.write(verilog, cells_dir=str(tmp_path / "cells"))


def test_schematic_of_the_cell_itself_is_read(tmp_path):
    folder = tmp_path / "cells" / "cml_ef_1"
    folder.mkdir(parents=True)
    (folder / "cml_ef_1.spice").write_text("* follower\n.subckt cml_ef_1 A A_N Y Y_N VB VCC VEE\nR1 A Y 1k\n.ends\n")
    ports, body = schematic.read_cell("cml_ef_1", str(tmp_path / "cells"))
    assert ports == ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"]
    assert body.splitlines() == [".subckt cml_ef_1 A A_N Y Y_N VB VCC VEE", "R1 A Y 1k", ".ends"]


def test_schematic_command_fails_without_writing(tmp_path):
    out = tmp_path / "out.spice"
    status = schematic.main([str(tmp_path / "absent.v"), "--out", str(out)])
    assert status == 1
    assert not out.exists()


# GDS MERGE

def test_merge_names_a_missing_def(tmp_path):
    with pytest.raises(merge.MergeError, match="missing DEF: .*absent.def"):
        merge.merge(str(tmp_path / "absent.def"), "x.lef", [], [], "x.map", str(tmp_path / "out.gds"))


def test_merge_names_a_missing_cell_gds(tmp_path):
    tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    layer_map = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map")
    with pytest.raises(merge.MergeError, match="missing cell GDS: .*cml_bias.gds"):
        merge.merge(os.path.join(CASES, "two_cells.def.txt"), tech, [], [str(tmp_path / "cml_bias.gds")],
                    layer_map, str(tmp_path / "out.gds"))


def test_merge_needs_a_gds_for_every_placed_cell(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("cml_bias")
    gds = str(tmp_path / "cml_bias.gds")
    layout.write(gds)
    tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    layer_map = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map")
    with pytest.raises(merge.MergeError, match="no GDS given for the placed cells cml_latch_1"):
        merge.merge(os.path.join(CASES, "two_cells.def.txt"), tech, [], [gds], layer_map, str(tmp_path / "out.gds"))


def def_case(tmp_path, name):
    # KLayout tells DEF by its suffix, and the cases are kept as .def.txt
    path = tmp_path / f"{name}.def"
    shutil.copy(os.path.join(CASES, f"{name}.def.txt"), path)
    return str(path)


def kit_files():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    return (os.path.join(kit, "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"),
            os.path.join(kit, "libs.tech/klayout/tech/sg13g2.map"))


def test_merge_refuses_an_empty_cell(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("cml_bias")
    gds = str(tmp_path / "cml_bias.gds")
    layout.write(gds)
    tech, layer_map = kit_files()
    lef = os.path.join(ROOT, "lef", "cml_bias.lef")
    with pytest.raises(merge.MergeError, match="cell cml_bias was not filled from its GDS"):
        merge.merge(def_case(tmp_path, "one_cell"), tech, [lef], [gds], layer_map, str(tmp_path / "out.gds"))


def test_merge_takes_the_cell_from_its_gds(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    cell = layout.create_cell("cml_bias")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, -1200, 21600, 1200))
    gds = str(tmp_path / "cml_bias.gds")
    layout.write(gds)
    tech, layer_map = kit_files()
    lef = os.path.join(ROOT, "lef", "cml_bias.lef")
    out = str(tmp_path / "out.gds")
    assert merge.merge(def_case(tmp_path, "one_cell"), tech, [lef], [gds], layer_map, out) == ("one_cell", 1)
    merged = db.Layout()
    merged.read(out)
    placed = [instance for instance in merged.top_cell().each_inst()]
    assert [instance.cell.name for instance in placed] == ["cml_bias"]
    assert placed[0].trans.disp == db.Point(4800, 5040)


def test_merge_reads_no_def_without_components(tmp_path):
    path = tmp_path / "empty.def"
    path.write_text("VERSION 5.8 ;\nDESIGN empty ;\nCOMPONENTS 0 ;\nEND COMPONENTS\nEND DESIGN\n")
    with pytest.raises(merge.MergeError, match="no placed component"):
        merge.placed_masters(str(path))


# FLOW STEPS

def copy_project(tmp_path):
    for folder in ("block", "lef", "cells", "bottomrail"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(os.path.join(ROOT, "Makefile"), tmp_path / "Makefile")
    return tmp_path


def make(project, target):
    return subprocess.run(["make", "-C", str(project), target], capture_output=True, text=True)


def test_a_failed_step_names_its_log(tmp_path):
    project = copy_project(tmp_path)
    verilog = project / "block" / "bottomrail_demo.v"
    verilog.write_text(verilog.read_text().replace("cml_mux2_1 XMUX", "cml_nokit_1 XMUX"))
    result = make(project, "build/block/1_floorplan.odb")
    assert result.returncode != 0
    assert "block: step floorplan failed, see build/block/floorplan.log" in result.stdout
    assert "cml_nokit_1" in (project / "build" / "block" / "floorplan.log").read_text()


def test_a_missing_lef_is_named(tmp_path):
    project = copy_project(tmp_path)
    os.remove(project / "lef" / "cml_ef_1.lef")
    result = make(project, "build/block/1_floorplan.odb")
    assert result.returncode != 0
    assert "lef/cml_ef_1.lef" in result.stdout + result.stderr


def test_the_floorplan_step_names_a_missing_file(tmp_path):
    environment = dict(os.environ, BLOCK_DIR=str(tmp_path), BLOCK_THREADS="1", BLOCK_TOP="bottomrail_demo",
                       BLOCK_VERILOG=os.path.join(BLOCK, "bottomrail_demo.v"),
                       BLOCK_TECH_LEF=str(tmp_path / "nokit_tech.lef"), BLOCK_LEFS="")
    result = subprocess.run(["openroad", "-exit", "-no_init", os.path.join(BLOCK, "floorplan.tcl")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert f"block: missing file {tmp_path / 'nokit_tech.lef'}" in result.stdout + result.stderr
