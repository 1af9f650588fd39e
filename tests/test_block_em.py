import io
import json
import os
import re
import shutil
import subprocess

import pytest

from bottomrail import block_em, em, row

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "block_em")
LEVELS = {                    # cut layer: the via's name, rule and layers, as the router writes them
    "Via1": ("via1_2", "via1Array", "Metal1 Via1 Metal2"),
    "Via2": ("via2_3", "via2Array", "Metal2 Via2 Metal3"),
    "Via3": ("via3_4", "via3Array", "Metal3 Via3 Metal4"),
    "Via4": ("via4_5", "via4Array", "Metal4 Via4 Metal5"),
    "TopVia1": ("via5_6", "viaTop1Array", "Metal5 TopVia1 TopMetal1"),
}
CUTS = {"Via1": (5, 3), "Via2": (5, 3), "Via3": (5, 3), "Via4": (5, 3), "TopVia1": (4, 1)}
VEE_STRAPS = (2.0, 14.0, 26.0, 38.0)
VCC_STRAPS = (5.0, 17.0, 29.0, 41.0)


def dbu(value):
    return int(round(value * 1000))


def via_name(level, cuts):
    return f"{LEVELS[level][0]}_{cuts[0]}_{cuts[1]}"


def block_text(components, vee=VEE_STRAPS, vcc=VCC_STRAPS, rows=("FS", "N"), width=43.2, cuts=None,
               strap_width=1.64, drop=(), design="case"):
    """A routed block of rows 16.8 um tall, with its rails, straps and a via stack at every crossing of a
    strap and a rail of its net; drop names (net, x, y, level) stacks that leave out a level."""
    cuts = dict(CUTS, **(cuts or {}))
    height = row.CELL_HEIGHT * len(rows)
    rails = {"VCC": [], "VEE": []}
    for index, orientation in enumerate(rows):
        bottom, top = ("VEE", "VCC") if orientation == "N" else ("VCC", "VEE")
        for net, y in ((bottom, index * row.CELL_HEIGHT), (top, (index + 1) * row.CELL_HEIGHT)):
            if dbu(y) not in rails[net]:
                rails[net].append(dbu(y))

    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {design} ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {dbu(width)} {dbu(height)} ) ;"]
    for index, orientation in enumerate(rows):
        lines.append(f"ROW ROW_{index} cml_site 0 {dbu(index * row.CELL_HEIGHT)} {orientation} "
                     f"DO {round(width / row.SITE_WIDTH)} BY 1 STEP 480 0 ;")
    lines.append(f"VIAS {len(LEVELS)} ;")
    for level, (_, rule, layers) in LEVELS.items():
        lines.append(f"    - {via_name(level, cuts[level])} + VIARULE {rule} + CUTSIZE 190 190  + LAYERS {layers}  "
                     f"+ CUTSPACING 290 290  + ROWCOL {cuts[level][0]} {cuts[level][1]}  ;")
    lines += ["END VIAS", f"COMPONENTS {len(components)} ;"]
    for name, master, x, y, orientation in components:
        lines.append(f"    - {name} {master} + PLACED ( {dbu(x)} {dbu(y)} ) {orientation} ;")
    lines += ["END COMPONENTS", "SPECIALNETS 2 ;"]
    for net, straps in (("VCC", vcc), ("VEE", vee)):
        wires = [f"{dbu(strap_width)} + SHAPE STRIPE ( {dbu(x)} 0 ) ( {dbu(x)} {dbu(height)} )" for x in straps]
        wires += [f"2400 + SHAPE FOLLOWPIN ( 0 {y} ) ( {dbu(width)} {y} )" for y in rails[net]]
        layers = ["TopMetal1"] * len(straps) + ["Metal1"] * len(rails[net])
        for x in straps:
            for y in rails[net]:
                for level, (_, _, via_layers) in reversed(LEVELS.items()):
                    if (net, x, y / 1000, level) not in drop:
                        layers.append(via_layers.split()[0])
                        wires.append(f"0 + SHAPE STRIPE ( {dbu(x)} {y} ) {via_name(level, cuts[level])}")
        use = "POWER" if net == "VCC" else "GROUND"
        lines.append(f"    - {net} ( PIN {net} ) + USE {use}")
        for index, (layer, wire) in enumerate(zip(layers, wires)):
            lines.append(f"      {'+ ROUTED' if index == 0 else 'NEW'} {layer} {wire}")
        lines[-1] += " ;"
    lines += ["END SPECIALNETS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def write_lef(directory, master, width):
    path = directory / f"{master}.lef"
    path.write_text(f"VERSION 5.8 ;\nMACRO {master}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE {width:.3f} BY 16.800 ;\n"
                    f"  SITE cml_site ;\nEND {master}\n\nEND LIBRARY\n")
    return str(path)


def write_probes(directory, master, entries):
    """Entry probes of a master from (what, rail, x, current)."""
    probes = [{"kind": "entry", "what": what, "rail": rail, "x": x, "current": current}
              for what, rail, x, current in entries]
    path = directory / f"{master}.em.json"
    path.write_text(json.dumps({"written_by": "tests/test_block_em.py", "cell": master, "probes": probes}))
    return str(path)


def run(tmp_path, components, masters, pending=None, **layout):
    """Check a generated block; masters maps a master to (width, entries)."""
    def_path = tmp_path / "case.def.txt"
    def_path.write_text(block_text(components, **layout))
    lefs = [write_lef(tmp_path, master, width) for master, (width, _) in masters.items()]
    probes = [write_probes(tmp_path, master, entries) for master, (_, entries) in masters.items()]
    return check(str(def_path), lefs, probes, pending)


def check(def_path, lefs, probes, pending=None):
    out = io.StringIO()
    failures = block_em.check_block(def_path, lefs, probes, pending, out)
    return failures, out.getvalue()


def item(text, what):
    """The printed line of one item, found by its name."""
    found = [line for line in text.splitlines() if line.split(" ", 1)[1].split("  ")[0] == what]
    assert len(found) == 1, text
    return found[0]


def rail(text, net, y):
    """The line that lists what a rail takes."""
    found = [line for line in text.splitlines() if f" {net} rail y={y:.3f} x " in line]
    assert len(found) == 1, text
    return found[0]


def case(name):
    return os.path.join(CASES, name)


CLEAN = (case("two_rows.def.txt"), [case("case_cell.lef")], [case("case_cell.em.json")])
FACING = (case("facing_bias.def.txt"), [case("cml_bias.lef")], [case("cml_bias.em.json")])
LONG = {"width": 52.8, "vee": (2.0, 50.0), "vcc": (5.0, 47.8)}    # one stack 2 um in from each rail end
TYPICAL, MAXIMUM, MIXED = "typical", "maximum at 105 C", "maximum Metal1 at 105 C, typical vias"


# HAND FIGURES

# SG13G2 process specification: Section 2.13 gives Metal1 at 110 and 135 mohm/sq and 3400 ppm/K from
# 300 K, which is 1.266 at 105 C; Section 2.14 gives Via1 to Via4 at 9 and 20 ohm per cut and TopVia1
# at 2.2 and 4 ohm per cut. The generated stacks hold 15 cuts of each via and 4 of TopVia1.
HOT = 1 + 0.0034 * 78.15
RAIL_OHMS = {TYPICAL: 0.110 / 2.4, MAXIMUM: 0.135 * HOT / 2.4, MIXED: 0.135 * HOT / 2.4}   # per um of a 2.4 um rail
CUT_OHMS = {TYPICAL: (9.0, 2.2, 1.0), MAXIMUM: (20.0, 4.0, HOT), MIXED: (9.0, 2.2, 1.0)}


def stack_ohms(corner, via1=15):
    via, top, factor = CUT_OHMS[corner]
    return factor * (via / via1 + 3 * via / 15 + top / 4)


def two_stacks(corner, x, current, stacks=(2.0, 50.0), via1=15):
    """One entry between the only two stacks of a rail: the current to each and the potential (mV) at
    the entry, as the two paths to the straps in parallel."""
    left = stack_ohms(corner, via1) + RAIL_OHMS[corner] * (x - stacks[0])
    right = stack_ohms(corner, via1) + RAIL_OHMS[corner] * (stacks[1] - x)
    to_left = current * right / (left + right)
    return to_left, current - to_left, to_left * left


def ideal_stacks(monkeypatch):
    corner = block_em.Corner("ideal stacks", 0.110, dict.fromkeys(block_em.STACK, 1e-9), 1.0, 1.0)
    monkeypatch.setattr(block_em, "CORNERS", (corner,))


def corner_of(line):
    """The corner an item line names at the end of its measurement."""
    measured = line.split("  allowed")[0].rsplit(None, 2)[0]
    found = [name for name in (TYPICAL, MAXIMUM, MIXED) if measured.endswith(", " + name)]
    assert len(found) == 1, line
    return found[0]


def drop_note(text, name):
    """The drops of one tail by corner, from the note ahead of the VEE drop item."""
    found = [line for line in text.splitlines() if f" VEE drop {name} XRDEG foot from " in line]
    assert len(found) == 1, text
    drops = re.findall(r"([+-]\d+\.\d{3}) mV (.+?)(?=, [+-]\d|$)", found[0].split(": ", 1)[1])
    return {corner: float(drop) for drop, corner in drops}


# CLEAN BLOCK

def test_clean_two_rows_pass():
    failures, text = check(*CLEAN)
    assert failures == 0, text
    assert "3 rails, 8 straps, 0 other special wires not read; 0 shortfall(s)" in text
    assert f"rails solved at 3 corners of resistance ({TYPICAL}, {MAXIMUM}, {MIXED})" in text
    assert "two_rows VEE rail y=16.800 x 0.000 to 43.200, Metal1 2.400 um, feed points: 4, entries taken: 4" in text
    assert "U2 foot 0.500 mA at x 34.000" in rail(text, "VEE", 16.8)
    # U2 and U4 enter at x 34, 8 um right of the strap at 26. The split between the two nearest stacks
    # gave 0.667 mA to the stack at 38 (test_ideal_stacks_give_the_split_by_distance); with 2.95 ohm
    # stacks the 1 mA spreads over all four, and the most, 0.508 mA, reaches it with the hot rail and
    # typical vias
    line = item(text, "VEE stack x=38.000 y=16.800")
    assert corner_of(line) == MIXED and "    0.508 mA  allowed" in line, line
    assert "VEE drop: no tail foot to measure, cml_bias XRDEG feet: 0" in text


def test_generated_clean_block_matches_the_case(tmp_path):
    components = [("U1", "case_cell", 0, 0, "FS"), ("U2", "case_cell", 24.0, 0, "S"),
                  ("U3", "case_cell", 0, 16.8, "N"), ("U4", "case_cell", 24.0, 16.8, "FN")]
    with open(CLEAN[0]) as stream:
        assert block_text(components, design="two_rows") == stream.read()


VEE_FOLLOWPIN = "NEW Metal1 2400 + SHAPE FOLLOWPIN ( 0 16800 ) ( 43200 16800 )"


def split_rail(tmp_path, pieces):
    """The clean block with its VEE rail drawn as the followpins given as (left, right, width) in DEF units."""
    with open(CLEAN[0]) as stream:
        text = stream.read()
    assert VEE_FOLLOWPIN in text
    drawn = "\n      ".join(f"NEW Metal1 {width} + SHAPE FOLLOWPIN ( {left} 16800 ) ( {right} 16800 )"
                             for left, right, width in pieces)
    path = tmp_path / "split.def.txt"
    path.write_text(text.replace(VEE_FOLLOWPIN, drawn))
    return str(path)


@pytest.mark.parametrize("pieces", [
    [(0, 20000, 2400), (20000, 43200, 2400)],
    [(20000, 43200, 2400), (0, 20000, 2400)],
])
def test_touching_followpins_join_into_one_rail(tmp_path, pieces):
    path = split_rail(tmp_path, pieces)
    assert block_em.Block(path).rails[("VEE", 16800)] == block_em.Rail("VEE", 16800, 0, 43200, 2400)
    failures, text = check(path, *CLEAN[1:])
    assert failures == 0 and "ERROR" not in text, text
    assert "VEE rail y=16.800 x 0.000 to 43.200, Metal1 2.400 um, feed points: 4" in text


@pytest.mark.parametrize("pieces", [
    [(0, 30000, 2400), (20000, 43200, 1200)],
    [(0, 30000, 1200), (20000, 43200, 2400)],
    [(20000, 43200, 1200), (0, 30000, 2400)],
    [(0, 43200, 2400), (10000, 20000, 1200)],
])
def test_overlapping_followpins_take_the_narrower_width(tmp_path, pieces):
    path = split_rail(tmp_path, pieces)
    assert block_em.Block(path).rails[("VEE", 16800)] == block_em.Rail("VEE", 16800, 0, 43200, 1200)
    failures, text = check(path, *CLEAN[1:])
    assert "VEE rail y=16.800 x 0.000 to 43.200, Metal1 1.200 um" in text
    line = item(text, "VEE rail y=16.800")
    assert "Metal1 1.200 um" in line and "allowed    0.960 mA" in line


def test_followpins_with_a_gap_fail(tmp_path):
    path = split_rail(tmp_path, [(0, 20000, 2400), (20001, 43200, 2400)])
    failures, text = check(path, *CLEAN[1:])
    assert failures == 1 and "the VEE followpins at y 16.800 um leave a gap" in text, text


def test_rail_without_entries_is_reported(tmp_path):
    failures, text = run(tmp_path, [], {})
    assert failures == 0, text
    assert "entries taken: none" in rail(text, "VCC", 0)
    assert "VCC stack x=5.000 y=0.000" in text


# RAIL CURRENT

@pytest.mark.parametrize("second, passes", [(0.96, True), (0.961, False)])
def test_two_rows_past_the_end_feed_at_the_rail_limit(tmp_path, second, passes):
    # both rows enter the shared VEE rail 1 um left of its first feed point, so that metre of rail carries
    # their sum at any stack resistance
    components = [("A", "cell_a", 0, 0, "FS"), ("B", "cell_b", 0, 16.8, "N")]
    masters = {"cell_a": (12.0, [("foot", "VEE", 1.0, 0.96)]), "cell_b": (12.0, [("foot", "VEE", 1.0, second)])}
    failures, text = run(tmp_path, components, masters)
    assert (failures == 0) == passes, text
    line = item(text, "VEE rail y=16.800")
    assert "x 1.000 to 2.000" in line and f"{0.96 + second:8.3f} mA  allowed    1.920 mA" in line
    assert line.endswith("ok" if passes else "SHORT")


@pytest.mark.parametrize("x, near, far, stretch", [
    (14.0, "VEE stack x=2.000", "VEE stack x=50.000", "x 2.000 to 14.000"),
    (38.0, "VEE stack x=50.000", "VEE stack x=2.000", "x 38.000 to 50.000"),
])
def test_split_between_two_stacks_by_hand(tmp_path, x, near, far, stretch):
    # 1.2 mA, 12 um from one stack and 36 um from the other. Hot rail, typical vias: 2.95 ohm stacks and
    # 0.854 + 2.563 ohm of rail, so 1.2 x (2.95 + 2.563) / 9.317 = 0.710 mA to the near stack (0.681 mA
    # at typical). Maximum at 105 C: 8.016 ohm stacks and the same rail, so 1.2 x (8.016 + 0.854) /
    # 19.450 = 0.547 mA to the far one. The near side is worst with the hot rail and typical vias, the far
    # stack at maximum, where the stacks weigh most.
    masters = {"cell_a": (12.0, [("foot", "VEE", 5.0, 1.2)])}
    failures, text = run(tmp_path, [("A", "cell_a", x - 5.0, 16.8, "N")], masters, **LONG)
    assert failures == 0, text
    assert two_stacks(MIXED, 14.0, 1.2)[0] == pytest.approx(0.7100, abs=5e-5)
    assert two_stacks(MAXIMUM, 14.0, 1.2)[1] == pytest.approx(0.5473, abs=5e-5)
    for stack, corner, current in ((near, MIXED, "0.710"), (far, MAXIMUM, "0.547")):
        for what in (stack + " y=16.800", "VEE strap " + stack.split()[-1]):
            line = item(text, what)
            assert corner_of(line) == corner and f"   {current} mA  allowed" in line, line
    line = item(text, "VEE rail y=16.800")
    assert f"{stretch}, {MIXED}" in line and "   0.710 mA  allowed" in line, line


def test_rail_beside_a_loaded_stack_by_hand(tmp_path):
    # 1.2 mA on the stack at 2 of four, 12 um apart. What the rail takes toward x 14 is set by the ladder
    # beyond: typical 0.55 + 2.95 || (0.55 + 2.95 || (0.55 + 2.95)) = 1.794 ohm, so 1.2 x 2.95 / 4.744 =
    # 0.746 mA; maximum at 105 C 0.854 + 8.016 || (0.854 + 8.016 || (0.854 + 8.016)) = 3.958 ohm, so
    # 1.2 x 8.016 / 11.974 = 0.803 mA. The stacks weigh most at maximum, which is the worst for the rail.
    # The loaded stack keeps the most with the hot rail and typical vias: 0.854 + 2.95 || (0.854 + 2.95 ||
    # (0.854 + 2.95)) = 2.212 ohm, so the rail takes 1.2 x 2.95 / 5.162 = 0.686 mA and the stack 0.514 mA.
    masters = {"cell_a": (12.0, [("foot", "VEE", 2.0, 1.2)])}
    failures, text = run(tmp_path, [("A", "cell_a", 0, 16.8, "N")], masters)
    assert failures == 0, text
    line = item(text, "VEE rail y=16.800")
    assert f"x 2.000 to 14.000, {MAXIMUM}" in line and "   0.803 mA  allowed" in line, line
    line = item(text, "VEE stack x=2.000 y=16.800")
    assert corner_of(line) == MIXED and f"   {1.2 - 0.686:.3f} mA  allowed" in line, line


@pytest.mark.parametrize("second, passes", [(1.554, True), (1.556, False)])
def test_rail_between_two_stacks_at_the_limit(tmp_path, second, passes):
    # both rows enter 12 um right of the stack at 2, so with the hot rail and typical vias 5.513 / 9.317
    # of their sum flows left: 1.919 mA from 3.244 mA and 1.921 mA from 3.246 mA
    components = [("A", "cell_a", 9.0, 0, "FS"), ("B", "cell_b", 9.0, 16.8, "N")]
    masters = {"cell_a": (12.0, [("foot", "VEE", 5.0, 1.69)]), "cell_b": (12.0, [("foot", "VEE", 5.0, second)])}
    failures, text = run(tmp_path, components, masters, **LONG)
    assert (failures == 0) == passes, text
    line = item(text, "VEE rail y=16.800")
    expected = two_stacks(MIXED, 14.0, 1.69 + second)[0]
    assert f"x 2.000 to 14.000, {MIXED}" in line and f"{expected:8.3f} mA  allowed    1.920 mA" in line
    assert line.endswith("ok" if passes else "SHORT")


@pytest.mark.parametrize("orientation, y, vee_x, vcc_y, vcc_x", [
    ("N", 16.8, 14.0, 33.6, 15.0),
    ("FS", 0, 14.0, 0, 15.0),
    ("FN", 16.8, 22.0, 33.6, 21.0),
    ("S", 0, 22.0, 0, 21.0),
])
def test_orientation_places_the_entries(tmp_path, orientation, y, vee_x, vcc_y, vcc_x):
    masters = {"cell_a": (12.0, [("foot", "VEE", 2.0, 0.5), ("head", "VCC", 3.0, 0.4)])}
    failures, text = run(tmp_path, [("A", "cell_a", 12.0, y, orientation)], masters)
    assert failures == 0, text
    assert f"A foot 0.500 mA at x {vee_x:.3f}" in rail(text, "VEE", 16.8)
    assert f"A head 0.400 mA at x {vcc_x:.3f}" in rail(text, "VCC", vcc_y)


@pytest.mark.parametrize("component", [("A", "cell_a", 12.0, 0, "N"), ("A", "cell_a", 40.0, 16.8, "N")])
def test_entry_on_no_rail_fails(tmp_path, component):
    # an N cell in the FS row puts its VEE foot on the VCC rail at y 0; the other runs past the rail's end
    masters = {"cell_a": (12.0, [("foot", "VEE", 6.0, 0.5)])}
    failures, text = run(tmp_path, [component], masters)
    assert failures == 1 and "lands on no VEE rail" in text, text


# ROW ENDS

@pytest.mark.parametrize("first, end, passes", [
    (6.0, "left", True), (6.005, "left", False), (1.2, "right", True), (1.195, "right", False),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_row_end_within_half_a_strap_pitch(tmp_path, first, end, passes, reverse):
    # four VEE straps 12 um apart on a rail 43.2 um long
    straps = [first + 12.0 * index for index in range(4)]
    failures, text = run(tmp_path, [], {}, vee=straps[::-1] if reverse else straps)
    assert (failures == 0) == passes, text
    assert item(text, f"VEE rail y=16.800 {end} end").endswith("ok" if passes else "TOO FAR")


def test_rail_without_a_feed_point_fails(tmp_path):
    failures, text = run(tmp_path, [], {}, drop={("VEE", x, 16.8, "Via2") for x in VEE_STRAPS})
    assert "no feed point joins the rail to a strap" in text
    assert failures == 5, text


# VIA STACKS AND STRAPS

@pytest.mark.parametrize("cuts, passes, current", [((3, 2), True, 1.621), ((5, 1), False, 1.602)])
def test_via_stack_one_cut_short(tmp_path, cuts, passes, current):
    # 1.24 mA from each row on the stack at 2, whose Via1 cuts set its resistance: with the hot rail
    # (3.417 ohm to the other stack) and typical vias it takes (3.417 + R) / (3.417 + 2 R) of their sum,
    # with R = 9 / 6 + 2.35 = 3.85 ohm for 6 cuts (1.621 mA of 1.92 mA) and 9 / 5 + 2.35 = 4.15 ohm for 5
    # (1.602 mA of 1.6 mA)
    components = [("A", "cell_a", 0, 0, "FS"), ("B", "cell_a", 0, 16.8, "N")]
    masters = {"cell_a": (12.0, [("foot", "VEE", 2.0, 1.24)])}
    failures, text = run(tmp_path, components, masters, cuts={"Via1": cuts}, **LONG)
    assert (failures == 0) == passes, text
    assert two_stacks(MIXED, 2.0, 2.48, via1=cuts[0] * cuts[1])[0] == pytest.approx(current, abs=5e-4)
    line = item(text, "VEE stack x=2.000 y=16.800")
    assert f"Via1 {cuts[0] * cuts[1]} cuts, the weakest level, {MIXED}" in line and corner_of(line) == MIXED
    assert f"{current:8.3f} mA" in line and line.endswith("ok" if passes else "SHORT")


@pytest.mark.parametrize("cuts, weakest", [
    ({"Via1": (5, 1), "TopVia1": (2, 1)}, "Via1 5 cuts"),
    ({"Via1": (5, 3), "TopVia1": (1, 1)}, "TopVia1 1 cuts"),
    ({"Via3": (2, 2), "Via4": (3, 1)}, "Via4 3 cuts"),
    ({"Via3": (3, 1), "Via4": (2, 2)}, "Via3 3 cuts"),
])
def test_weakest_level_of_the_stack(tmp_path, cuts, weakest):
    failures, text = run(tmp_path, [], {}, cuts=cuts)
    assert f"{weakest}, the weakest level" in item(text, "VEE stack x=14.000 y=16.800")


def test_missing_via_level_fails(tmp_path):
    failures, text = run(tmp_path, [], {}, drop={("VEE", 14.0, 16.8, "Via3")})
    assert failures == 1, text
    assert "VEE stack x=14.000 y=16.800" in text and "the via stack has no Via3" in text


@pytest.mark.parametrize("second, passes", [(1.66, True), (1.665, False)])
def test_strap_carries_its_feed_points(tmp_path, second, passes):
    # a VCC strap 0.2 um wide carries 2.4 mA at 80 %. Each row's VCC entry sits on its stack at 5, which
    # takes (3.047 + 2.95) / (3.047 + 5.9) = 0.6703 of it with the hot rail and typical vias: 2.400 mA of
    # 3.58 mA, 2.403 mA of 3.585 mA
    components = [("A", "cell_a", 0, 0, "FS"), ("B", "cell_b", 0, 16.8, "N")]
    masters = {"cell_a": (12.0, [("head", "VCC", 5.0, 1.92)]), "cell_b": (12.0, [("head", "VCC", 5.0, second)])}
    failures, text = run(tmp_path, components, masters, strap_width=0.2, **LONG)
    assert (failures == 0) == passes, text
    line = item(text, "VCC strap x=5.000")
    expected = two_stacks(MIXED, 5.0, 1.92 + second, stacks=(5.0, 47.8))[0]
    assert f"TopMetal1 0.200 um, feed points: 2, {MIXED}" in line and corner_of(line) == MIXED
    assert f"{expected:8.3f} mA  allowed    2.400 mA" in line and line.endswith("ok" if passes else "SHORT")


# DESIGN REVIEW C1

def test_facing_bias_cells_fail_the_rail_limit():
    # the hot rail with typical vias puts 1.927 mA between the strap at 14 um and R_DEG's foot; typical
    # alone gives 1.865 mA, under the limit
    failures, text = check(*FACING)
    line = item(text, "VEE rail y=16.800")
    assert "x 14.000 to 15.430" in line and corner_of(line) == MIXED, text
    assert "   1.927 mA  allowed    1.920 mA" in line and line.endswith("SHORT"), text
    assert failures == 1, text


# IDEAL STACKS

def test_ideal_stacks_give_the_split_by_distance(monkeypatch):
    # stacks of almost no resistance hold the rail at the strap's potential, so each entry splits
    # between its two nearest stacks by distance, as the check did before it solved the stacks
    ideal_stacks(monkeypatch)
    failures, text = check(*CLEAN)
    assert failures == 0, text
    assert "    0.667 mA  allowed" in item(text, "VEE stack x=38.000 y=16.800")

    # design review C1: 2 x (1.15 x 10.57 + 0.556 x 8.26) / 12 = 2.791 mA between the strap and the feet
    failures, text = check(*FACING)
    line = item(text, "VEE rail y=16.800")
    assert "x 14.000 to 15.430" in line and "   2.791 mA  allowed    1.920 mA" in line, text
    assert line.endswith("SHORT") and failures == 1, text


# RAIL SOLVE

@pytest.mark.parametrize("x, stacks, to_stacks, potentials", [
    (3.0, {0.0: 2.7, 12.0: 1.5}, {0.0: 0.8, 12.0: 1.0}, {0.0: 2.16, 3.0: 2.4, 12.0: 1.5}),
    (9.0, {0.0: 1.5, 12.0: 2.7}, {0.0: 1.0, 12.0: 0.8}, {0.0: 1.5, 9.0: 2.4, 12.0: 2.16}),
    (3.0, {0.0: 1.5, 12.0: 2.7}, {0.0: 1.2, 12.0: 0.6}, {0.0: 1.8, 3.0: 2.16, 12.0: 1.62}),
])
def test_rail_solve_by_hand(x, stacks, to_stacks, potentials):
    # 1.8 mA on a rail of 0.1 ohm per unit between stacks at 0 and 12. In the first case the paths are
    # 2.7 + 0.3 = 3.0 and 1.5 + 0.9 = 2.4 ohm, so 1.8 x 2.4 / 5.4 = 0.8 mA goes left and the entry sits
    # at 0.8 x 3.0 = 2.4 mV; the second is its mirror and the third swaps the stacks (1.8 and 3.6 ohm)
    flow = block_em.solve_rail([(x, 1.8)], stacks, 0.1)
    assert flow.stack == pytest.approx(to_stacks)
    assert flow.potential == pytest.approx(potentials)
    low, high = sorted(to_stacks)
    assert [segment[:2] for segment in flow.segments] == [(low, x), (x, high)]
    assert [segment[2] for segment in flow.segments] == pytest.approx([-to_stacks[low], to_stacks[high]])


def test_rail_solve_adds_entries_at_one_point():
    flow = block_em.solve_rail([(4.0, 0.5), (4.0, 0.7), (0.0, 0.3)], {0.0: 1.0}, 0.1)
    assert flow.stack == pytest.approx({0.0: 1.5})
    assert flow.potential == pytest.approx({0.0: 1.5, 4.0: 1.5 + 1.2 * 0.4})


@pytest.mark.parametrize("x, to_stacks", [(3.0, {0.0: 0.9, 12.0: 0.3, 24.0: 0.0}),
                                          (27.0, {0.0: 0.0, 12.0: 0.0, 24.0: 1.2})])
def test_rail_solve_with_ideal_stacks(x, to_stacks):
    # 1.2 mA 3 um right of a stack: 1.2 x 9 / 12 = 0.9 mA to it; past the last stack all of it
    flow = block_em.solve_rail([(x, 1.2)], dict.fromkeys(to_stacks, 1e-9), 0.1)
    assert flow.stack == pytest.approx(to_stacks, abs=1e-6)


@pytest.mark.parametrize("places, ohms", [((3.0, 8.0), 0.1), ((4135, 7727, 8805, 16716, 37303), 0.110 / 2400)])
def test_rail_solve_without_a_stack_fails(places, ohms):
    # in the second, round-off leaves the last pivot at +1e-15 of a diagonal term of 1.06 rather than 0
    with pytest.raises(em.EmError, match="singular"):
        block_em.solve_rail([(x, 0.5) for x in places], {}, ohms)


# VEE DROP

def drop_run(tmp_path, tails, biases, tail_current=1.15, bias_current=0.5, bias_what="XRDEG foot", pending=None,
             **layout):
    """Tails in the N row on the VEE rail at 16.8 um and bias cells in the FS row above, on the VEE rail at
    50.4 um, each given as (name, x of its foot)."""
    components = [(name, "tail_cell", x - 2.0, 16.8, "N") for name, x in tails]
    components += [(name, "cml_bias", x - 2.0, 33.6, "FS") for name, x in biases]
    masters = {"tail_cell": (12.0, [("XRDEG foot", "VEE", 2.0, tail_current)]),
               "cml_bias": (12.0, [(bias_what, "VEE", 2.0, bias_current)])}
    return run(tmp_path, components, masters, pending, rows=("FS", "N", "FS"), **dict(LONG, **layout))


def test_drop_by_hand(tmp_path):
    # each foot is alone on its rail between stacks at 2 and 50. Typical: the tail's foot at 14 sits at
    # 1.15 x 3.5 x 4.6 / 8.1 = 2.286 mV and the bias cell's at 26 at 0.5 x 4.05 / 2 = 1.013 mV, so +1.273
    # mV. Maximum at 105 C: 1.15 x 8.871 x 10.579 / 19.450 = 5.549 mV and 0.5 x 9.725 / 2 = 2.431 mV, so
    # +3.117 mV. Hot rail, typical vias: 1.15 x 3.804 x 5.513 / 9.317 = 2.589 mV and 0.5 x 4.659 / 2 =
    # 1.165 mV, so +1.424 mV. The tail sits above the bias cell, so the drop is positive.
    failures, text = drop_run(tmp_path, [("XT", 14.0)], [("XB", 26.0)])
    assert failures == 0, text
    for corner, drop in ((TYPICAL, 1.273), (MAXIMUM, 3.117), (MIXED, 1.424)):
        assert two_stacks(corner, 14.0, 1.15)[2] - two_stacks(corner, 26.0, 0.5)[2] == pytest.approx(drop, abs=5e-4)
    assert (f"VEE drop XT XRDEG foot from XB XRDEG foot: +1.273 mV {TYPICAL}, +3.117 mV {MAXIMUM}, "
            f"+1.424 mV {MIXED}\n") in text
    line = item(text, "VEE drop")
    assert f"XT XRDEG foot, {MAXIMUM}" in line and "   3.117 mV  allowed    5.000 mV (design review C8)" in line
    assert corner_of(line) == MAXIMUM


@pytest.mark.parametrize("tail, bias, drop, passes", [
    (1.540, 0.5, "+4.999", True), (1.541, 0.5, "+5.004", False),
    (0.980, 2.0, "-4.996", True), (0.978, 2.0, "-5.006", False),
])
def test_drop_at_the_limit(tmp_path, tail, bias, drop, passes):
    # as in test_drop_by_hand, at maximum the tail's foot rises 4.825 mV per mA and the bias cell's 4.862,
    # so 1.540 x 4.825 - 0.5 x 4.862 = 4.999 mV. With 2 mA in the bias cell its foot sits above the tail's,
    # and the magnitude counts.
    failures, text = drop_run(tmp_path, [("XT", 14.0)], [("XB", 26.0)], tail_current=tail, bias_current=bias)
    assert (failures == 0) == passes, text
    assert drop_note(text, "XT")[MAXIMUM] == float(drop)
    line = item(text, "VEE drop")
    assert corner_of(line) == MAXIMUM and f"{abs(float(drop)):8.3f} mV" in line
    assert line.endswith("ok" if passes else "SHORT")


@pytest.mark.parametrize("tails, largest", [((14.0, 30.0), "XT2"), ((22.0, 38.0), "XT1")])
def test_largest_drop_in_either_order(tmp_path, tails, largest):
    # the foot nearer the middle of the two stacks sits higher; it comes second in one case and first in
    # the other
    failures, text = drop_run(tmp_path, [("XT1", tails[0]), ("XT2", tails[1])], [("XB", 26.0)], tail_current=0.5)
    assert failures == 0, text
    drops = {}
    for name in ("XT1", "XT2"):
        assert f" VEE drop {name} XRDEG foot from XB XRDEG foot: " in text
        found = drop_note(text, name)
        assert set(found) == {TYPICAL, MAXIMUM, MIXED}, text
        drops[name] = max(abs(drop) for drop in found.values())
    assert drops[largest] == max(drops.values()) > min(drops.values())
    line = item(text, "VEE drop")
    assert f"{largest} XRDEG foot, {MAXIMUM}" in line and corner_of(line) == MAXIMUM
    assert f"{drops[largest]:8.3f} mV" in line


@pytest.mark.parametrize("biases, reference", [((14.0, 30.0), "XB1"), ((22.0, 38.0), "XB2")])
def test_tail_measured_from_the_farthest_bias_cell(tmp_path, biases, reference):
    # the tail's foot in the middle sits above both bias feet; the one farther from the middle sits lowest
    failures, text = drop_run(tmp_path, [("XT", 26.0)], [("XB1", biases[0]), ("XB2", biases[1])])
    assert failures == 0, text
    assert f"VEE drop XT XRDEG foot from {reference} XRDEG foot: " in text


def test_tails_without_a_bias_cell_fail(tmp_path):
    failures, text = drop_run(tmp_path, [("XT", 14.0)], [])
    assert failures == 1, text
    assert "no cml_bias XRDEG foot to measure them from" in item(text, "VEE drop")


def test_bias_cell_without_a_tail_passes(tmp_path):
    failures, text = drop_run(tmp_path, [], [("XB", 26.0)])
    assert failures == 0, text
    assert "VEE drop: no tail foot to measure, cml_bias XRDEG feet: 1" in text


def test_bias_cell_without_its_foot_fails(tmp_path):
    failures, text = drop_run(tmp_path, [("XT", 14.0)], [("XB", 26.0)], bias_what="XRBLEED foot")
    assert failures == 2, text
    assert "the bias cell has no XRDEG entry on VEE to measure the drop from" in item(text, "XB")
    assert "no cml_bias XRDEG foot to measure them from" in item(text, "VEE drop")


def test_tail_on_a_rail_without_a_feed_point_fails(tmp_path):
    drop = {("VEE", 2.0, 16.8, "Via2"), ("VEE", 50.0, 16.8, "Via2")}
    failures, text = drop_run(tmp_path, [("XT", 14.0)], [("XB", 26.0)], drop=drop)
    assert "XT XRDEG foot lies on a rail that is not solved" in item(text, "VEE drop")
    assert failures == 4, text


def test_listed_drop_is_open(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("em:case:VEE_drop  the bias cell sits at the far end of the block\n")
    failures, text = drop_run(tmp_path, [("XT", 14.0)], [("XB", 26.0)], tail_current=1.6, pending=str(pending))
    assert failures == 0, text
    assert item(text, "VEE drop").endswith("SHORT  OPEN, listed as em:case:VEE_drop")


# INPUTS THAT CANNOT BE CHECKED

def test_missing_def_fails(tmp_path):
    failures, text = check(str(tmp_path / "none.def"), *CLEAN[1:])
    assert failures == 1 and "no DEF at" in text and "block EM not checked" in text


def test_missing_probe_file_fails(tmp_path):
    failures, text = check(CLEAN[0], CLEAN[1], [str(tmp_path / "none.em.json")])
    assert failures == 1 and "cannot read the probe file" in text


def test_missing_lef_fails(tmp_path):
    failures, text = check(CLEAN[0], [str(tmp_path / "none.lef")], CLEAN[2])
    assert failures == 1 and "cannot read the LEF" in text


@pytest.mark.parametrize("size", ["SIZE 12.000 16.800 ;", "SIZE 12.000 BY ;", "SIZE 12,0 BY 16.800 ;", ""])
def test_garbled_lef_fails(tmp_path, size):
    path = tmp_path / "case_cell.lef"
    with open(CLEAN[1][0]) as stream:
        path.write_text(stream.read().replace("SIZE 12.000 BY 16.800 ;", size))
    failures, text = check(CLEAN[0], [str(path)], CLEAN[2])
    assert failures == 1 and "macro case_cell has no 'SIZE w BY h ;'" in text, text


def test_lef_without_a_macro_fails(tmp_path):
    path = tmp_path / "site.lef"
    path.write_text("VERSION 5.8 ;\nSITE cml_site\n  SIZE 0.480 BY 16.800 ;\nEND cml_site\nEND LIBRARY\n")
    failures, text = check(CLEAN[0], [str(path)] + CLEAN[1], CLEAN[2])
    assert failures == 1 and "no MACRO" in text, text


def test_probe_file_that_is_not_json_fails(tmp_path):
    path = tmp_path / "case_cell.em.json"
    with open(CLEAN[2][0]) as stream:
        path.write_text(stream.read()[:60])
    failures, text = check(CLEAN[0], CLEAN[1], [str(path)])
    assert failures == 1 and "is not JSON" in text, text


def test_probes_of_one_master_twice_fail():
    failures, text = check(CLEAN[0], CLEAN[1], CLEAN[2] * 2)
    assert failures == 1 and "the probes of case_cell are given twice" in text, text


def test_master_without_lef_or_probes_fails(tmp_path):
    lef = write_lef(tmp_path, "other", 12.0)
    probes = write_probes(tmp_path, "other", [("foot", "VEE", 1.0, 0.1)])
    assert check(CLEAN[0], [lef], CLEAN[2])[0] == 4
    failures, text = check(CLEAN[0], CLEAN[1], [probes])
    assert failures == 4 and "master case_cell has no LEF macro or no probe file" in text


def test_garbled_def_line_fails():
    failures, text = check(case("garbled.def.txt"), *CLEAN[1:])
    assert failures == 1 and "garbled.def.txt:19: N where an extension is expected" in text, text


def test_unknown_via_name_fails():
    failures, text = check(case("unknown_via.def.txt"), *CLEAN[1:])
    assert failures == 1, text
    assert "unknown_via.def.txt:42: via via3_4_5_2 has no definition in VIAS" in text


@pytest.mark.parametrize("old, new, message", [
    ("COMPONENTS 4 ;", "COMPONENTS 5 ;", "COMPONENTS holds 4 items, not the 5 it announces"),
    ("+ PLACED ( 0 0 ) FS", "+ UNPLACED", "+ UNPLACED is not read in COMPONENTS"),
    ("( 0 0 ) FS", "( 0 0 ) W", "orientation W is not one of N, FS, FN, S"),
    ("ROWCOL 5 3", "ROWCOL 5", "where a number is expected"),
    ("+ ROWCOL 4 1", "+ PATTERN 4 1", "+ PATTERN is not read in VIAS"),
    ("END DESIGN", "", "no END DESIGN"),
    ("END COMPONENTS", "END COMPONENT", "END COMPONENT inside COMPONENTS"),
    ("UNITS DISTANCE MICRONS 1000", "UNITS DISTANCE MICRONS", "where the units is expected"),
    ("( 0 16800 ) ( 43200 16800 )", "( 0 16800 ) ( 43200 16801 )", "followpin that does not run along x"),
    ("( 5000 0 ) ( 5000 33600 )", "( 5000 0 ) ( 5001 33600 )", "stripe that does not run along y"),
    ("+ SHAPE STRIPE ( 2000 16800 ) via5_6_4_1", "+ SHAPE STRIPE ( 2000 16800 ) via5_6_4_1 DO 2 BY 1",
     "DO is not read in a special wire"),
    ("+ USE GROUND", "+ USE GROUND + VOLTAGE 0", "+ VOLTAGE is not read in SPECIALNETS"),
    ("- U3 case_cell", "U3 case_cell", "U3 where an item of COMPONENTS is expected"),
])
def test_garbled_def_constructs_fail(tmp_path, old, new, message):
    with open(CLEAN[0]) as stream:
        text = stream.read()
    assert old in text
    path = tmp_path / "case.def.txt"
    path.write_text(text.replace(old, new, 1))
    failures, text = check(str(path), *CLEAN[1:])
    assert failures == 1 and message in text, text


def test_block_without_straps_fails(tmp_path):
    failures, text = run(tmp_path, [], {}, vee=(), vcc=())
    assert failures == 1 and "no Metal1 followpins or no TopMetal1 stripes" in text


@pytest.mark.parametrize("change", [{"x": "1.0"}, {"rail": "VDD"}, {"current": 0}, {"kind": "entries"}])
def test_garbled_probe_fails(tmp_path, change):
    probes = write_probes(tmp_path, "case_cell", [("foot", "VEE", 2.0, 0.5)])
    with open(probes) as stream:
        record = json.load(stream)
    record["probes"][0].update(change)
    (tmp_path / "case_cell.em.json").write_text(json.dumps(record))
    failures, text = check(CLEAN[0], CLEAN[1], [probes])
    assert failures == 1 and "ERROR" in text and "foot" in text, text


def test_probe_file_without_entries_fails(tmp_path):
    probes = tmp_path / "case_cell.em.json"
    probes.write_text(json.dumps({"cell": "case_cell", "probes": [{"kind": "rail", "what": "VEE total", "rail": "VEE",
                                                                   "current": 0.5}]}))
    failures, text = check(CLEAN[0], CLEAN[1], [str(probes)])
    assert failures == 1 and "no entry probes" in text, text


@pytest.mark.parametrize("x, passes", [(0.0, True), (12.0, True), (-0.005, False), (12.005, False)])
def test_entry_outside_its_cell_fails(tmp_path, x, passes):
    probes = write_probes(tmp_path, "case_cell", [("foot", "VEE", x, 0.5)])
    failures, text = check(CLEAN[0], CLEAN[1], [probes])
    assert failures == (0 if passes else 4), text
    assert passes or "outside the cell" in text


# OPEN SHORTFALLS IN THE PENDING LIST

def pending_run(tmp_path, rows):
    (tmp_path / "pending").write_text("".join(rows))
    components = [("A", "cell_a", 0, 0, "FS"), ("B", "cell_a", 0, 16.8, "N")]
    masters = {"cell_a": (12.0, [("foot", "VEE", 1.0, 1.0)])}
    return run(tmp_path, components, masters, pending=str(tmp_path / "pending"))


def test_listed_shortfall_is_open_not_failed(tmp_path):
    # 2.0 mA past the end feed point; the cell rows and the other block's row belong to other checks
    rows = ["em:case:VEE_rail_y=16.800  both rows at the end of the rail, until the cells move\n",
            "em:*:XRDEG*_Cont  a cell row\n", "em:other:VEE_rail_y=16.800  another block\n", "cells:logic  not EM\n"]
    failures, text = pending_run(tmp_path, rows)
    assert failures == 0, text
    assert item(text, "VEE rail y=16.800").endswith("SHORT  OPEN, listed as em:case:VEE_rail_y=16.800")
    assert "1 open shortfall(s)" in text


def test_unlisted_shortfall_fails(tmp_path):
    failures, text = pending_run(tmp_path, ["em:case:VCC_rail_*  not this one\n"])
    assert failures == 2, text
    assert "row em:case:VCC_rail_* matches no shortfall: remove it" in text


def test_unused_row_fails(tmp_path):
    (tmp_path / "pending").write_text("em:two_rows:VEE_stack_*  no longer short\n")
    failures, text = check(*CLEAN, str(tmp_path / "pending"))
    assert failures == 1 and "matches no shortfall" in text


def test_garbled_pending_row_fails(tmp_path):
    (tmp_path / "pending").write_text("em:two_rows:VEE_stack_*\n")
    failures, text = check(*CLEAN, str(tmp_path / "pending"))
    assert failures == 1 and "em:CELL:ITEM followed by its reason" in text


def test_command_line_exit_status(tmp_path):
    arguments = ["--def", CLEAN[0], "--lef", CLEAN[1][0], "--probes", CLEAN[2][0]]
    assert block_em.main(arguments) == 0
    assert block_em.main(arguments[:2] + ["--lef", str(tmp_path / "none.lef"), "--probes", CLEAN[2][0]]) == 1


# DOUBLED RAILS

def doubled_text(stacks=(6.0,), columns=((3.0, 5, 1),), width=12.0, metal2=2.4, metal2_span=None, metal3=False,
                 levels=("Via2", "Via3", "Via4", "TopVia1"), cut_size=True):
    """One N row 16.8 um tall whose VEE and VCC rails both carry a Metal2 followpin over the Metal1 one, the
    Via1 arrays given as (x, rows, columns) and via stacks of the levels given at the stacks."""
    left, right = metal2_span or (0.0, width)
    definitions = {f"col_{rows}_{count}": (rows, count) for _, rows, count in columns}
    shape = "+ CUTSIZE 190 190  " if cut_size else ""
    lines = ["VERSION 5.8 ;", "DESIGN doubled ;", "UNITS DISTANCE MICRONS 1000 ;",
             f"ROW ROW_0 cml_site 0 0 N DO {round(width / row.SITE_WIDTH)} BY 1 STEP 480 0 ;",
             f"VIAS {len(definitions) + len(levels)} ;"]
    for name, (rows, count) in definitions.items():
        lines.append(f"    - {name} + VIARULE via1Array {shape}+ LAYERS Metal1 Via1 Metal2  + CUTSPACING 290 290  "
                     f"+ ROWCOL {rows} {count}  ;")
    for level in levels:
        lines.append(f"    - {via_name(level, CUTS[level])} + VIARULE {LEVELS[level][1]} + CUTSIZE 190 190  + LAYERS "
                     f"{LEVELS[level][2]}  + CUTSPACING 290 290  + ROWCOL {CUTS[level][0]} {CUTS[level][1]}  ;")
    lines += ["END VIAS", "COMPONENTS 0 ;", "END COMPONENTS", "SPECIALNETS 2 ;"]
    for net, y in (("VCC", 16800), ("VEE", 0)):
        wires = [f"TopMetal1 1640 + SHAPE STRIPE ( {dbu(x)} 0 ) ( {dbu(x)} 16800 )" for x in stacks]
        wires += [f"Metal1 2400 + SHAPE FOLLOWPIN ( 0 {y} ) ( {dbu(width)} {y} )",
                  f"Metal2 {dbu(metal2)} + SHAPE FOLLOWPIN ( {dbu(left)} {y} ) ( {dbu(right)} {y} )"]
        if metal3:
            wires.append(f"Metal3 2400 + SHAPE FOLLOWPIN ( 0 {y} ) ( {dbu(width)} {y} )")
        wires += [f"Metal1 0 + SHAPE FOLLOWPIN ( {dbu(x)} {y} ) col_{rows}_{count}" for x, rows, count in columns]
        for x in stacks:
            wires += [f"{LEVELS[level][2].split()[0]} 0 + SHAPE STRIPE ( {dbu(x)} {y} ) {via_name(level, CUTS[level])}"
                      for level in reversed(levels)]
        use = "POWER" if net == "VCC" else "GROUND"
        lines.append(f"    - {net} ( PIN {net} ) + USE {use}")
        lines += [f"      {'+ ROUTED' if index == 0 else 'NEW'} {wire}" for index, wire in enumerate(wires)]
        lines[-1] += " ;"
    lines += ["END SPECIALNETS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def doubled_run(tmp_path, entries, **layout):
    """Check a doubled block with one cell 12 um wide at the row's start, whose VEE entries are (x, current)."""
    path = tmp_path / "doubled.def.txt"
    text = doubled_text(**layout)
    if entries:
        text = text.replace("COMPONENTS 0 ;\nEND COMPONENTS",
                            "COMPONENTS 1 ;\n    - A cell_a + PLACED ( 0 0 ) N ;\nEND COMPONENTS")
    path.write_text(text)
    masters = {"cell_a": (12.0, [(f"foot {index}", "VEE", x, current) for index, (x, current) in enumerate(entries)])}
    lefs = [write_lef(tmp_path, master, size) for master, (size, _) in masters.items()]
    probes = [write_probes(tmp_path, master, found) for master, (_, found) in masters.items()]
    return check(str(path), lefs, probes)


LAYER_TYPICAL = "typical Metal1, maximum upper metal at 105 C, typical vias"
LAYER_HOT = "maximum Metal1 at 105 C, typical upper metal and vias"


def test_doubled_rail_carries_the_entry_through_its_only_path(tmp_path):
    # the foot at 1 reaches the stack at 6 only through Metal1 to the column at 3 and Metal2 beyond it
    failures, text = doubled_run(tmp_path, [(1.0, 0.8)])
    assert failures == 0, text
    assert "rails solved at 5 corners of resistance" in text and LAYER_TYPICAL in text and LAYER_HOT in text
    assert ("doubled VEE rail y=0.000 x 0.000 to 12.000, Metal1 2.400 um, Metal2 2.400 um x 0.000 to 12.000, "
            "1 Via1 columns of 5 cuts, feed points: 1, entries taken: 1") in text
    assert "x 1.000 to 3.000" in item(text, "VEE rail y=0.000") and "   0.800 mA  allowed    1.920 mA" in item(
        text, "VEE rail y=0.000")
    assert "x 3.000 to 6.000" in item(text, "VEE rail y=0.000 Metal2")
    assert "   0.800 mA  allowed    3.840 mA" in item(text, "VEE rail y=0.000 Metal2")
    line = item(text, "VEE rail y=0.000 Via1")
    assert "Via1 column of 5 cuts at x 3.000" in line and "   0.800 mA  allowed    1.600 mA" in line
    line = item(text, "VEE stack x=6.000 y=0.000")
    assert "TopVia1 4 cuts, the weakest level" in line and "   0.800 mA  allowed    4.480 mA" in line


@pytest.mark.parametrize("metal2, cuts, current, short", [
    (0.6, 5, 0.96, None), (0.6, 5, 0.961, "VEE rail y=0.000 Metal2"),
    (2.4, 3, 0.96, None), (2.4, 3, 0.961, "VEE rail y=0.000 Via1"),
])
def test_doubled_rail_limits(tmp_path, metal2, cuts, current, short):
    # 0.6 um of Metal2 holds 0.96 mA at 80 %, and so do three cuts of Via1
    failures, text = doubled_run(tmp_path, [(1.0, current)], metal2=metal2, columns=((3.0, cuts, 1),))
    assert failures == (0 if short is None else 1), text
    for what in ("VEE rail y=0.000 Metal2", "VEE rail y=0.000 Via1"):
        assert item(text, what).endswith("SHORT" if what == short else "ok")


@pytest.mark.parametrize("left, right, column, segment", [
    (0.5, 0.7, "x 9.000", "x 6.000 to 9.000"), (0.7, 0.5, "x 3.000", "x 3.000 to 6.000"),
])
def test_doubled_rail_names_the_larger_column_and_segment(tmp_path, left, right, column, segment):
    # the feet at 1 and 11 mirror each other about the stack at 6, so the column nearer the greater foot
    # carries the most, the same 0.610 mA in either order, and so does the Metal2 segment from it to the stack
    failures, text = doubled_run(tmp_path, [(1.0, left), (11.0, right)], columns=((3.0, 5, 1), (9.0, 5, 1)))
    assert failures == 0, text
    line = item(text, "VEE rail y=0.000 Via1")
    assert f"column of 5 cuts at {column}" in line and "   0.610 mA" in line
    line = item(text, "VEE rail y=0.000 Metal2")
    assert segment in line and "   0.610 mA" in line


def test_columns_of_an_array_lie_about_its_centre(tmp_path):
    # an array of 3 columns at 3 has them at 2.52, 3.00 and 3.48; the one nearest the foot at 1 takes most
    failures, text = doubled_run(tmp_path, [(1.0, 0.8)], columns=((3.0, 5, 3),))
    assert failures == 0, text
    assert "3 Via1 columns of 5 cuts" in text
    assert "Via1 column of 5 cuts at x 2.520" in item(text, "VEE rail y=0.000 Via1")
    assert "x 1.000 to 2.520" in item(text, "VEE rail y=0.000")


def test_doubled_rail_splits_by_layer_at_the_layer_corners(tmp_path):
    # 1 mA enters at 0, where a column of 25 cuts joins Metal2, and leaves by the stack at 12 over a second
    # column, so Metal1 and Metal2 run in parallel, each path with one column (0.36 ohm at typical). Metal1
    # takes (Rc + R2) / (R1 + R2 + 2 Rc): with Metal1 typical (0.55 ohm) and Metal2 at maximum and 105 C
    # (0.103 x 1.2735 x 5 = 0.656 ohm) that is 1.016 / 1.926 = 0.527 mA, the most it takes. Metal2 takes the
    # most, 0.603 mA, with Metal1 at maximum and 105 C (0.135 x 1.2657 x 5 = 0.854 ohm) and Metal2 typical
    # (0.44 ohm): 1.214 / 2.014. The single stack leaves each rail's left end too far from a feed point.
    failures, text = doubled_run(tmp_path, [(0.0, 1.0)], stacks=(12.0,), columns=((0.0, 25, 1), (12.0, 25, 1)))
    line = item(text, "VEE rail y=0.000")
    assert line.endswith("ok") and f"x 0.000 to 12.000, {LAYER_TYPICAL}" in line and "   0.527 mA" in line, text
    line = item(text, "VEE rail y=0.000 Metal2")
    assert line.endswith("ok") and f"x 0.000 to 12.000, {LAYER_HOT}" in line and "   0.603 mA" in line, text
    assert "TOO FAR" in item(text, "VEE rail y=0.000 left end") and failures == 2, text


@pytest.mark.parametrize("layout, message", [
    ({"metal2_span": (0.0, 6.0), "columns": ((9.0, 5, 1),)}, "lies off the Metal1 or Metal2 followpin"),
    ({"columns": ((3.0, 5, 2),), "cut_size": False}, "gives no CUTSIZE or CUTSPACING"),
    ({"levels": ("Via3", "Via4", "TopVia1")}, "the via stack has no Via2"),
    ({"columns": ()}, "the rail network is singular"),
])
def test_doubled_rail_faults_fail(tmp_path, layout, message):
    failures, text = doubled_run(tmp_path, [(1.0, 0.5)], **layout)
    assert failures >= 1 and message in text, text


def test_upper_followpin_without_its_rail_fails(tmp_path):
    old = "Metal2 2400 + SHAPE FOLLOWPIN ( 0 0 ) ( 12000 0 )"
    path = tmp_path / "doubled.def.txt"
    path.write_text(doubled_text().replace(old, old.replace(" 0 )", " 8400 )")))
    failures, output = check(str(path), [], [])
    assert failures == 1 and "the VEE Metal2 followpins at y 8.400 um lie over no Metal1 followpin" in output, output


def test_metal3_followpin_without_metal2_fails(tmp_path):
    path = tmp_path / "doubled.def.txt"
    path.write_text(doubled_text(metal3=True).replace("Metal2 2400 + SHAPE FOLLOWPIN", "Metal2 2400 + SHAPE STRIPE"))
    failures, output = check(str(path), [], [])
    assert failures == 1 and "the VCC Metal3 followpins at y 16.800 um lie over no Metal2 followpin" in output, output


def test_a_single_rail_keeps_three_corners(tmp_path):
    failures, text = check(*CLEAN)
    assert "rails solved at 3 corners" in text and LAYER_TYPICAL not in text


# WORST ORDERINGS

from bottomrail import orderings  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STAND_INS = {"cml_dff_1": ["cml_latch_1", "cml_latch_1"], "cml_buf_1": ["cml_mux2_1"]}
PLACED = [("XBIAS", "cml_bias", 4.80, 5.04, "N"), ("XDIV1", "cml_dff_1", 26.40, 5.04, "N"),
          ("XEF1", "cml_ef_1", 37.44, 38.64, "N"), ("XEF2", "cml_ef_1", 66.24, 38.64, "FN"),
          ("XLIM1", "cml_buf_1", 48.00, 55.44, "S"), ("XLIM2", "cml_buf_1", 26.40, 55.44, "S"),
          ("XM2", "cml_latch_1", 4.80, 38.64, "FN"), ("XMUX", "cml_mux2_1", 37.44, 21.84, "FS"),
          ("XS2", "cml_latch_1", 4.80, 21.84, "S")]
OLD_PLACED = [("XBIAS", "cml_bias", 4.80, 5.04, "N"), ("XEF1", "cml_ef_1", 37.44, 38.64, "N"),
              ("XEF2", "cml_ef_1", 66.24, 38.64, "FN"), ("XM1", "cml_latch_1", 37.44, 21.84, "S"),
              ("XM2", "cml_latch_1", 4.80, 21.84, "S"), ("XMUX", "cml_mux2_1", 4.80, 38.64, "N"),
              ("XS1", "cml_latch_1", 59.04, 5.04, "N"), ("XS2", "cml_latch_1", 26.40, 5.04, "N")]

# The grid of doc/block.rst (Power grid): followpin and strap widths in DEF units, and the cut arrays
# that pdngen draws, rows by columns
DRAWN = {"Metal1": 2400, "Metal2": 2100, "TopMetal1": 2480,
         "Via1": (4, 189), "Via2": (4, 5), "Via3": (4, 5), "Via4": (4, 5), "TopVia1": (2, 2)}
METAL1 = "add_pdn_stripe -grid grid -layer Metal1 -width 2.4 -followpins"


def old_design_text(components=OLD_PLACED):
    """The routed block's rows, cells and power grid as the floorplan step drew them before design review
    B1: three rows of 189 sites from (4.80, 5.04), Metal1 rails of 2.4 um alone, and TopMetal1 straps 2.48 um
    wide every 12 um (VCC from 5.80, VEE from 9.92) with stacks of 25 cuts of Via1 to Via4 and 4 of TopVia1."""
    rails = {"VCC": (21840, 55440), "VEE": (5040, 38640)}
    straps = {"VCC": [5800 + 12000 * index for index in range(8)], "VEE": [9920 + 12000 * index for index in range(8)]}
    stack = [("Metal5", "via5_6_2480_2400_2_2_840_840", "viaTop1Array", "Metal5 TopVia1 TopMetal1", "420", "2 2"),
             ("Metal4", "via4_5_2480_2400_5_5_480_480", "via4Array", "Metal4 Via4 Metal5", "190", "5 5"),
             ("Metal3", "via3_4_2480_2400_5_5_480_480", "via3Array", "Metal3 Via3 Metal4", "190", "5 5"),
             ("Metal2", "via2_3_2480_2400_5_5_480_480", "via2Array", "Metal2 Via2 Metal3", "190", "5 5"),
             ("Metal1", "via1_2_2480_2400_5_5_480_480", "via1Array", "Metal1 Via1 Metal2", "190", "5 5")]
    lines = ["VERSION 5.8 ;", "DESIGN bottomrail_demo ;", "UNITS DISTANCE MICRONS 1000 ;",
             "DIEAREA ( 0 0 ) ( 100320 60480 ) ;"]
    lines += [f"ROW ROW_{index} cml_site 4800 {y} {'FS' if index % 2 else 'N'} DO 189 BY 1 STEP 480 0 ;"
              for index, y in enumerate((5040, 21840, 38640))]
    lines.append(f"VIAS {len(stack)} ;")
    for _, name, rule, layers, size, grid in stack:
        spacing = "420 420" if size == "420" else "290 290"
        lines.append(f"    - {name} + VIARULE {rule} + CUTSIZE {size} {size}  + LAYERS {layers}  "
                     f"+ CUTSPACING {spacing}  + ROWCOL {grid}  ;")
    lines += ["END VIAS", f"COMPONENTS {len(components)} ;"]
    lines += [f"    - {name} {master} + PLACED ( {dbu(x)} {dbu(y)} ) {orientation} ;"
              for name, master, x, y, orientation in components]
    lines += ["END COMPONENTS", "SPECIALNETS 2 ;"]
    for net, use in (("VCC", "POWER"), ("VEE", "GROUND")):
        wires = [f"TopMetal1 2480 + SHAPE STRIPE ( {x} 3840 ) ( {x} 56640 )" for x in straps[net]]
        start = 4560 if net == "VCC" else 4800
        wires += [f"Metal1 2400 + SHAPE FOLLOWPIN ( {start} {y} ) ( 95520 {y} )" for y in rails[net]]
        wires += [f"{layer} 0 + SHAPE STRIPE ( {x} {y} ) {name}" for x in straps[net] for y in rails[net]
                  for layer, name, *_ in stack]
        lines.append(f"    - {net} ( PIN {net} ) + USE {use}")
        lines += [f"      {'+ ROUTED' if index == 0 else 'NEW'} {wire}" for index, wire in enumerate(wires)]
        lines[-1] += " ;"
    lines += ["END SPECIALNETS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def row_cells():
    return sorted(name for name in os.listdir(os.path.join(ROOT, "cells"))
                  if os.path.isfile(os.path.join(ROOT, "cells", name, f"{name}.py")))


def floorplan_text(folder, changes=()):
    """The DEF of the block's floorplan step, block/floorplan.tcl with the changes given as (old, new), run
    with the inputs that make block gives it. The cells other than the bias cell are not placed yet."""
    with open(os.path.join(ROOT, "block", "floorplan.tcl")) as stream:
        script = stream.read()
    for old, new in changes:
        assert script.count(old) == 1, f"block/floorplan.tcl does not hold {old!r} once"
        script = script.replace(old, new)
    (folder / "block").mkdir(parents=True)
    (folder / "block" / "floorplan.tcl").write_text(script)
    shutil.copy(os.path.join(ROOT, "block", "common.tcl"), folder / "block" / "common.tcl")
    (folder / "run.tcl").write_text("source [file join [file dirname [info script]] block floorplan.tcl]\n"
                                    "write_def [file join $dir floorplan.def]\n")

    lefs = [os.path.join(ROOT, "lef", f"{name}.lef") for name in ["cml_site"] + row_cells()]
    environment = dict(os.environ, BLOCK_DIR=str(folder), BLOCK_THREADS="1", BLOCK_TOP="bottomrail_demo",
                       BLOCK_VERILOG=os.path.join(ROOT, "block", "bottomrail_demo.v"),
                       BLOCK_TECH_LEF=os.path.join(KIT, "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"),
                       BLOCK_LEFS=" ".join(lefs))
    result = subprocess.run(["openroad", "-exit", "-no_init", str(folder / "run.tcl")], capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 0 and (folder / "floorplan.def").is_file(), result.stdout + result.stderr
    return (folder / "floorplan.def").read_text()


def with_cells(text, components):
    """The DEF with its components replaced by those given as (name, master, x, y, orientation)."""
    lines = [f"COMPONENTS {len(components)} ;"]
    lines += [f"    - {name} {master} + PLACED ( {dbu(x)} {dbu(y)} ) {orientation} ;"
              for name, master, x, y, orientation in components]
    lines.append("END COMPONENTS")
    found, count = re.subn(r"^COMPONENTS \d+ ;$.*?^END COMPONENTS$", lambda _: "\n".join(lines), text,
                           flags=re.S | re.M)
    assert count == 1, "the DEF holds no COMPONENTS section"
    return found


@pytest.fixture(scope="module")
def floorplans(tmp_path_factory):
    """The floorplan's DEF as drawn, and with the cells' Metal1 rail at 3.6 um."""
    folder = tmp_path_factory.mktemp("floorplans")
    return {"drawn": floorplan_text(folder / "drawn"),
            "wide": floorplan_text(folder / "wide", [(METAL1, METAL1.replace("2.4", "3.6"))])}


def library_cells():
    """Every row cell from its own LEF and EM probes, and the stand-ins of cells not built yet."""
    names = row_cells()
    built = [name for name in names if os.path.isfile(os.path.join(ROOT, "build", "gds", f"{name}.em.json"))]
    missing = [name for name in names if name not in built and name not in STAND_INS]
    assert not missing, f"no EM probes of {', '.join(missing)} in build/gds (make library)"
    cells = orderings.read_cells([os.path.join(ROOT, "lef", f"{name}.lef") for name in built],
                                 [os.path.join(ROOT, "build", "gds", f"{name}.em.json") for name in built])
    return orderings.with_stand_ins(cells, [(name, parts) for name, parts in STAND_INS.items()])[0]


def run_orders(tmp_path, text, cells):
    path = tmp_path / "design.def.txt"
    path.write_text(text)
    out = io.StringIO()
    failures = orderings.check_orderings(block_em.Block(str(path)), cells, out)
    return failures, out.getvalue()


def nearest(text):
    """The share of its limit of the worst item over every placement."""
    found = re.findall(r"worst orderings: .* fail; nearest its limit: .*, ([\d.]+) of the limit", text)
    assert len(found) == 1, text
    return float(found[0])


def test_floorplan_draws_the_grid_of_the_document(tmp_path, floorplans):
    # doc/block.rst quotes this grid, so a floorplan that draws another fails here until both are brought up
    # to date
    path = tmp_path / "drawn.def.txt"
    path.write_text(with_cells(floorplans["drawn"], PLACED))
    block = block_em.Block(str(path))
    assert sorted((site_row.y, site_row.sites) for site_row in block.rows) == [
        (5040, 189), (21840, 189), (38640, 189), (55440, 189)]
    assert sorted(block.layers) == [("VCC", 21840), ("VCC", 55440), ("VEE", 5040), ("VEE", 38640), ("VEE", 72240)]
    for layers in block.layers.values():
        assert [(layer, rail.width) for layer, rail in layers] == [(name, DRAWN[name]) for name in ("Metal1", "Metal2")]
    assert len(block.straps) == 16 and {strap.width for strap in block.straps} == {DRAWN["TopMetal1"]}
    arrays = {(block.via_shapes[via.name].cut, block.via_shapes[via.name].rows, block.via_shapes[via.name].columns)
              for via in block.vias}
    assert arrays == {(level, *DRAWN[level]) for level in block_em.STACK}


def test_old_rail_fails_the_worst_orderings(tmp_path):
    # the grid before design review B1: Metal1 rails alone
    failures, text = run_orders(tmp_path, old_design_text(), library_cells())
    assert failures > 0 and nearest(text) > 1.5, text
    assert "order placed" in text and " ok, 0 of 1 placements fail" in text.split("order placed", 1)[1].split("\n")[0]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="design review B1: under the block's 2.0 um Metal2 rails a 2.4 um Metal1 rail still carries "
                          "up to 2.391 mA against 1.92 mA (VEE descending, mirrored); the row template's Metal1 rail "
                          "must widen")
def test_block_rail_holds_the_worst_orderings(tmp_path, floorplans):
    failures, text = run_orders(tmp_path, with_cells(floorplans["drawn"], PLACED), library_cells())
    assert failures == 0, text


def test_wider_cell_rail_under_the_block_rail_holds_the_worst_orderings(tmp_path, floorplans):
    failures, text = run_orders(tmp_path, with_cells(floorplans["wide"], PLACED), library_cells())
    assert failures == 0 and nearest(text) < 0.9, text


# DESIGN REVIEW Y1

# A few cells beside empty sites, as (master, x in um, row, mirrored), with the Metal1 segment that fails
# under a 3.6 um Metal1 rail and its current
FEW_CELLS = {
    "two followers": ([("cml_ef_1", 37.92, "ROW_0", False), ("cml_ef_1", 66.72, "ROW_0", False),
                       ("cml_ef_1", 37.92, "ROW_1", False), ("cml_ef_1", 66.72, "ROW_1", False)],
                      "VCC rail y=21.840", "x 44.880 to 45.115, maximum at 105 C", 2.884),
    "follower and bias cell": ([("cml_ef_1", 4.80, "ROW_1", False), ("cml_bias", 33.60, "ROW_1", True),
                                ("cml_ef_1", 4.80, "ROW_2", False), ("cml_bias", 33.60, "ROW_2", True)],
                               "VEE rail y=38.640", "x 39.770 to 40.080, maximum at 105 C", 3.149),
}


@pytest.fixture(scope="module")
def wide_block(floorplans, tmp_path_factory):
    path = tmp_path_factory.mktemp("wide") / "wide.def.txt"
    path.write_text(with_cells(floorplans["wide"], PLACED))
    block = block_em.Block(str(path))
    report = block_em.Report(block.design, em.Pending(), io.StringIO(), quiet=True)
    grid = block_em.feed_points(block, report)
    assert not report.failures, report.faults
    return block, grid


def check_few_cells(wide_block, case):
    """The block EM check of one case on the wider rail, the VEE drop left out as the list leaves it out."""
    block, grid = wide_block
    rows = {site_row.name: site_row for site_row in block.rows}
    components = []
    for index, (master, x, name, mirrored) in enumerate(FEW_CELLS[case][0]):
        site_row = rows[name]
        orientation = orderings.FLIPPED[site_row.orientation] if mirrored else site_row.orientation
        components.append(block_em.Component(f"U{index}", master, dbu(x), site_row.y, orientation, 0))
    return orderings.check_placement(block, library_cells(), grid, components)


@pytest.fixture(scope="module")
def listed_worst(wide_block):
    """The largest share of its limit over every placement of the fixed list on the wider rail."""
    block, grid = wide_block
    cells = library_cells()
    return max(orderings.check_placement(block, cells, grid, orderings.place(block, pattern, offset)).nearest[0]
               for pattern in orderings.patterns(cells) for offset in orderings.offsets(block))


@pytest.mark.parametrize("case", sorted(FEW_CELLS))
def test_few_cells_beside_empty_sites_fail_the_wider_rail(wide_block, case):
    _, rail, where, current = FEW_CELLS[case]
    report = check_few_cells(wide_block, case)
    assert report.failures == 1, report.faults
    fault = report.faults[0]
    assert fault.split("  ")[0] == rail and f"Metal1 3.600 um, {where}" in fault, fault
    assert f"{current:8.3f} mA  allowed    2.880 mA" in fault and fault.endswith("SHORT"), fault


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="design review Y1: the list misses groups of a few cells beside empty sites; on the 3.6 um "
                          "rail it peaks at 0.928 of a limit, two followers in each of two rows reach 1.037 and a "
                          "follower beside a bias cell in each row 1.124")
@pytest.mark.parametrize("case", sorted(FEW_CELLS))
def test_list_holds_a_placement_as_bad_as_a_few_cells(wide_block, listed_worst, case):
    share = check_few_cells(wide_block, case).nearest[0]
    assert listed_worst >= share, f"the list peaks at {listed_worst:.3f} of a limit, the case at {share:.3f}"


def empty_block(tmp_path):
    """The grid of the clean block, with no cells placed."""
    path = tmp_path / "empty.def.txt"
    path.write_text(block_text([], design="two_rows"))
    return block_em.Block(str(path))


def centre_cells(tmp_path, currents):
    """Cells 12 um wide, each with one VEE entry at its centre, from {name: current}."""
    lefs = [write_lef(tmp_path, name, 12.0) for name in currents]
    probes = [write_probes(tmp_path, name, [("XRDEG foot", "VEE", 6.0, current)]) for name, current in currents.items()]
    return orderings.read_cells(lefs, probes)


@pytest.mark.parametrize("current, failed", [(0.972, 0), (0.974, 6)])
def test_worst_ordering_at_the_rail_limit(tmp_path, monkeypatch, current, failed):
    # with ideal stacks every centre splits between its two nearest stacks by distance. Both rows put their
    # centres at 6 + 0.48 k + 12 m, so at offset 17 (or 23 from the row's end) a centre lies 0.16 um right
    # of a stack and 2 I x 11.84 / 12 flows between them: 1.918 mA at 0.972 mA, 1.922 mA at 0.974 mA, in
    # the six patterns of one cell
    ideal_stacks(monkeypatch)
    out = io.StringIO()
    assert orderings.check_orderings(empty_block(tmp_path), centre_cells(tmp_path, {"cell_c": current}), out) == failed
    text = out.getvalue()
    assert f"6 patterns at 25 offsets and the placed block, 151 placements, {failed} fail; nearest its limit" in text
    assert f"{2 * current * 11.84 / 12 / 1.92:.3f} of the limit" in text
    assert "order cell_c | cell_c" in text and "at offset 17: VEE rail y=16.800" in text


@pytest.mark.parametrize("currents, first, second", [({"cell_a": 0.9, "cell_b": 0.5}, "cell_a", "cell_b"),
                                                     ({"cell_a": 0.5, "cell_b": 0.9}, "cell_b", "cell_a")])
def test_list_ranks_the_cells_by_their_entries(tmp_path, currents, first, second):
    listed = orderings.patterns(centre_cells(tmp_path, currents))
    names = [pattern.name for pattern in listed]
    assert names == ["VCC descending", "VCC descending, mirrored", "VEE descending", "VEE descending, mirrored",
                     f"{first} | {first}", f"{first} | {first} mirrored", f"{first} | {second}",
                     f"{first} | {second} mirrored", f"{second} | {second}", f"{second} | {second} mirrored"]
    assert [cell.name for cell, _ in listed[2].cells] == [first, second]
    assert [cell.name for cell, _ in listed[3].cells] == [second, first]


@pytest.mark.parametrize("at, flipped", [(11.0, [False, True]), (1.0, [True, False])])
def test_largest_entries_face_each_other(tmp_path, at, flipped):
    lef = write_lef(tmp_path, "cell_e", 12.0)
    probes = write_probes(tmp_path, "cell_e", [("foot", "VEE", at, 0.9), ("head", "VCC", 6.0, 0.2)])
    cells = orderings.read_cells([lef], [probes])
    cell = cells["cell_e"]
    assert [flip for _, flip in orderings.facing([cell, cell], "VEE")] == flipped
    placed = orderings.place(empty_block(tmp_path), orderings.Pattern("facing", orderings.facing([cell, cell], "VEE"),
                                                                      "start"), 0)
    assert sorted((component.x, component.y, component.orientation) for component in placed) == [
        (0, 0, "S" if flipped[0] else "FS"), (0, 16800, "FN" if flipped[0] else "N"),
        (12000, 0, "S" if flipped[1] else "FS"), (12000, 16800, "FN" if flipped[1] else "N")]

    # a pattern anchored at the end fills the row up to its last site
    placed = orderings.place(empty_block(tmp_path), orderings.Pattern("end", [(cell, False)], "end"), 0)
    assert sorted((component.x, component.y) for component in placed) == [(31200, 0), (31200, 16800)]


def test_stand_in_places_its_parts_side_by_side(tmp_path):
    cells = centre_cells(tmp_path, {"cell_a": 0.5})
    found, used = orderings.with_stand_ins(cells, [("cell_pair", ["cell_a", "cell_a"]), ("cell_a", ["cell_a"])])
    assert used == ["cell_pair"] and found["cell_a"] == cells["cell_a"]
    assert found["cell_pair"].width == 24.0
    assert [(x, current) for _, x, current, _ in found["cell_pair"].entries] == [(6.0, 0.5), (18.0, 0.5)]


@pytest.mark.parametrize("fault, message", [
    ("missing", "cannot read the probe file"), ("garbled", "is not JSON"),
    ("no macro", "has EM probes but no LEF macro"), ("bad stand-in", "is not NAME=CELL"),
    ("stand-in of nothing", "stand-in cml_dff_1: no probes or LEF of cml_nokit_1"),
])
def test_orderings_refuse_missing_or_garbled_views(tmp_path, capsys, fault, message):
    lef = write_lef(tmp_path, "cell_a", 12.0)
    probes = write_probes(tmp_path, "cell_a", [("foot", "VEE", 6.0, 0.5)])
    arguments = ["--def", CLEAN[0], "--lef", lef, "--probes", probes]
    if fault == "missing":
        arguments[-1] = str(tmp_path / "none.em.json")
    elif fault == "garbled":
        (tmp_path / "cell_a.em.json").write_text('{"cell": "cell_a", "probes": [')
    elif fault == "no macro":
        arguments[3] = write_lef(tmp_path, "cell_z", 12.0)
    elif fault == "bad stand-in":
        arguments += ["--stand-in", "cml_dff_1"]
    else:
        arguments += ["--stand-in", "cml_dff_1=cml_nokit_1"]
    assert orderings.main(arguments) == 1
    text = capsys.readouterr().out
    assert message in text and "orderings not checked" in text, text


@pytest.mark.parametrize("changes, message", [
    ([("ROW ROW_0 cml_site 0 0 FS", "ROW ROW_0 cml_site 0 0 FN")], "row ROW_0 is FN, not N or FS"),
    ([("ROW ROW_0", "# ROW ROW_0"), ("ROW ROW_1", "# ROW ROW_1")], "the DEF holds no ROW statements"),
    ([("ROW ROW_1 cml_site 0 16800 N DO 90 BY 1 STEP 480 0", "ROW ROW_1 cml_site 0 16800 N DO 45 BY 1 STEP 960 0")],
     "differ in site step"),
])
def test_orderings_need_rows_of_sites(tmp_path, changes, message):
    text = block_text([], design="two_rows")
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "rows.def.txt"
    path.write_text(text)
    out = io.StringIO()
    assert orderings.check_orderings(block_em.Block(str(path)), centre_cells(tmp_path, {"cell_a": 0.5}), out) == 1
    assert message in out.getvalue(), out.getvalue()


def test_cell_wider_than_the_rows_is_refused(tmp_path):
    lef = write_lef(tmp_path, "cell_w", 48.0)
    probes = write_probes(tmp_path, "cell_w", [("foot", "VEE", 6.0, 0.5)])
    out = io.StringIO()
    cells = {**orderings.read_cells([lef], [probes]), **centre_cells(tmp_path, {"cell_a": 0.5})}
    assert orderings.check_orderings(empty_block(tmp_path), cells, out) == 1
    assert "cell_w fits in no row of the block" in out.getvalue()


def test_cell_off_the_site_grid_is_refused(tmp_path):
    lef = write_lef(tmp_path, "cell_w", 12.1)
    probes = write_probes(tmp_path, "cell_w", [("foot", "VEE", 6.0, 0.5)])
    out = io.StringIO()
    cells = orderings.read_cells([lef], [probes])
    assert orderings.check_orderings(empty_block(tmp_path), cells, out) == 1
    assert "cell_w is 12.1 um wide, not a whole number of 0.48 um sites" in out.getvalue()


def test_orderings_command_line(tmp_path):
    lef = write_lef(tmp_path, "cell_a", 12.0)
    probes = write_probes(tmp_path, "cell_a", [("foot", "VEE", 6.0, 0.2)])
    arguments = ["--def", CLEAN[0], "--lef", lef, "--probes", probes]
    assert orderings.main(arguments + ["--lef", CLEAN[1][0], "--probes", CLEAN[2][0]]) == 0
    # the placed cells must be among those given
    assert orderings.main(arguments) == 1


@pytest.mark.parametrize("currents", [{"cell_a": 0.5, "cell_b": 0.9}, {"cell_a": 0.9, "cell_b": 0.5}])
def test_worst_of_each_pattern_and_of_all(tmp_path, monkeypatch, currents):
    # as at the rail limit above: each pattern of one cell peaks at 2 I x 11.84 / 12 at offset 17
    ideal_stacks(monkeypatch)
    out = io.StringIO()
    assert orderings.check_orderings(empty_block(tmp_path), centre_cells(tmp_path, currents), out) == 0
    text = out.getvalue()
    for name, current in currents.items():
        line = [line for line in text.splitlines() if f" order {name} | {name} " in line][0]
        assert "at offset 17: VEE rail y=16.800" in line and f"{2 * current * 11.84 / 12:8.3f} mA" in line, line
    assert f"{2 * 0.9 * 11.84 / 12 / 1.92:.3f} of the limit" in text.splitlines()[-2]
