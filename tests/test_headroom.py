import json
import math
import os
import shutil
import subprocess

import pytest

from bottomrail import headroom
from bottomrail.cell import ROOT
from bottomrail.headroom import HeadroomError

CASES = os.path.join(ROOT, "tests", "cases", "headroom")
PAIR = os.path.join(CASES, "pair.sp")


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: headroom test", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            lines.append(f"{' ' + str(point) if index == 0 else ''}\t{vectors[name][point]!r}")
    path.write_text("\n".join(lines) + "\n")


def pair_vectors(first, second, current=(1e-3, 1e-3)):
    """Operating points of the two devices under XDUT in pair.sp, each given as (V_C, V_B, V_E)."""
    c1, b1, e1 = first
    c2, b2, e2 = second
    return {
        "v(v-sweep)": [0.0], "v(c1)": [c1], "v(b1)": [b1], "v(e1)": [e1], "v(xdut.inner)": [c2],
        "v(b2)": [b2], "v(e2)": [e2], "v(vee)": [0.0],
        "i(@q.xdut.xq1.qnpn13g2[ic])": [current[0]], "i(@q.xdut.xq2.qnpn13g2[ic])": [current[1]],
    }


def run_pair(tmp_path, vectors, states=1, steps=1, expect=None):
    shutil.copy(PAIR, tmp_path / "run.sp")
    write_raw(tmp_path / "headroom.raw", vectors)
    return headroom.run_post(tmp_path, [("XDUT", "dut")], states, steps, expect)


SAFE = (2.0, 1.5, 0.7)   # V_CE 1.3 V, V_CB 0.5 V


# LIMITS

@pytest.mark.parametrize("vce,sign", [(1.399, 1), (1.401, -1)])
def test_vce_just_inside_and_past(tmp_path, vce, sign):
    figures = run_pair(tmp_path, pair_vectors((0.7 + vce, 1.0, 0.7), SAFE))
    assert figures["dut_on_vce_margin_mv"] == pytest.approx(sign * 1.0, abs=1e-6)


@pytest.mark.parametrize("vcb,sign", [(-0.299, 1), (-0.301, -1)])
def test_vcb_just_inside_and_past(tmp_path, vcb, sign):
    figures = run_pair(tmp_path, pair_vectors((1.5 + vcb, 1.5, 0.7), SAFE))
    assert figures["dut_on_vcb_margin_mv"] == pytest.approx(sign * 1.0, abs=1e-6)


def off_vectors(off_device, other_current=1e-3):
    vectors = pair_vectors(off_device, SAFE, current=(1e-3, other_current))
    vectors["v(v-sweep)"] = [0.0, 1.0]
    for name in vectors:
        if name != "v(v-sweep)":
            vectors[name] = vectors[name] * 2
    vectors["i(@q.xdut.xq1.qnpn13g2[ic])"] = [1e-3, 1e-9]
    return vectors


@pytest.mark.parametrize("vcb,sign", [(3.799, 1), (3.801, -1)])
def test_off_vcb_just_inside_and_past(tmp_path, vcb, sign):
    figures = run_pair(tmp_path, off_vectors((vcb, 0.0, 0.0)), states=2)
    assert figures["dut_off_vcb_margin_mv"] == pytest.approx(sign * 1.0, abs=1e-6)


@pytest.mark.parametrize("veb,sign", [(0.999, 1), (1.001, -1)])
def test_off_veb_just_inside_and_past(tmp_path, veb, sign):
    figures = run_pair(tmp_path, off_vectors((2.0, 0.0, veb)), states=2)
    assert figures["dut_off_veb_margin_mv"] == pytest.approx(sign * 1.0, abs=1e-6)


def test_on_share_edge(tmp_path):
    # XQ1 carries 1 mA, then 0.1001 mA (on) or 0.0999 mA (off) with V_CB of -0.5 V
    for low, on in ((1.001e-4, True), (0.999e-4, False)):
        vectors = off_vectors(SAFE)
        vectors["v(c1)"] = [2.0, 1.0]
        vectors["i(@q.xdut.xq1.qnpn13g2[ic])"] = [1e-3, low]
        figures = run_pair(tmp_path, vectors, states=2)
        assert (figures["dut_on_vcb_margin_mv"] < 0) == on


def test_device_under_the_floor_is_never_on(tmp_path):
    vectors = pair_vectors((1.0, 1.5, 0.7), SAFE, current=(0.9e-6, 1e-3))
    figures = run_pair(tmp_path, vectors)
    assert figures["dut_on_vcb_margin_mv"] > 0
    assert figures["dut_off_vcb_margin_mv"] > 0


# WORST OF SEVERAL

@pytest.mark.parametrize("order", [0, 1])
def test_smaller_margin_is_reported_in_either_order(tmp_path, order):
    tight = (0.7 + 1.38, 1.0, 0.7)    # 20 mV of V_CE margin
    loose = (0.7 + 1.30, 1.0, 0.7)    # 100 mV
    first, second = (tight, loose) if order == 0 else (loose, tight)
    figures = run_pair(tmp_path, pair_vectors(first, second))
    assert figures["dut_on_vce_margin_mv"] == pytest.approx(20.0, abs=1e-6)
    result = json.loads((tmp_path / headroom.RESULT_FILE).read_text())
    assert result["cells"]["dut"]["worst"]["on_vce"]["device"] == ("xdut.xq1" if order == 0 else "xdut.xq2")


def test_other_instance_is_not_judged(tmp_path):
    vectors = pair_vectors(SAFE, SAFE)
    vectors["i(@q.xother.xq1.qnpn13g2[ic])"] = [1e-3]
    figures = run_pair(tmp_path, vectors)
    assert figures["dut_on_vce_margin_mv"] == pytest.approx(100.0, abs=1e-6)


# LOGIC STATES

def test_state_errors_count_the_wrong_states(tmp_path):
    vectors = pair_vectors(SAFE, SAFE)
    for name in vectors:
        vectors[name] = vectors[name] * 5
    vectors["v(c1)"] = [2.0, 2.0, 2.0, 1.9, 1.9]
    vectors["v(b1)"] = [1.9, 1.9, 1.9, 2.0, 2.0]
    right = run_pair(tmp_path, vectors, states=3, steps=2, expect=("c1", "b1", "110"))
    wrong = run_pair(tmp_path, vectors, states=3, steps=2, expect=("c1", "b1", "101"))
    assert right["dut_state_errors"] == 0
    assert wrong["dut_state_errors"] == 2


def test_expected_levels_must_match_the_states(tmp_path):
    with pytest.raises(HeadroomError, match="2 expected levels for 1 states"):
        run_pair(tmp_path, pair_vectors(SAFE, SAFE), expect=("c1", "b1", "10"))


# BROKEN INPUTS

def test_point_count_must_match(tmp_path):
    with pytest.raises(HeadroomError, match=r"\[1\] points, 5 expected"):
        run_pair(tmp_path, pair_vectors(SAFE, SAFE), states=2, steps=4)


def test_missing_operating_points(tmp_path):
    shutil.copy(PAIR, tmp_path / "run.sp")
    with pytest.raises(HeadroomError, match="no operating-point file"):
        headroom.run_post(tmp_path, [("XDUT", "dut")], 1, 1)


@pytest.mark.parametrize("case,message", [("garbled_raw.txt", "unparsed value line 'one point two'"),
                                          ("short_raw.txt", "3 values for 2 variables at 2 points")])
def test_garbled_operating_points(case, message):
    with pytest.raises(HeadroomError, match=message):
        headroom.read_raw(os.path.join(CASES, case))


def test_missing_vector(tmp_path):
    vectors = pair_vectors(SAFE, SAFE)
    del vectors["i(@q.xdut.xq2.qnpn13g2[ic])"]
    with pytest.raises(HeadroomError, match="no collector current of xdut.xq2"):
        run_pair(tmp_path, vectors)


def test_missing_deck(tmp_path):
    write_raw(tmp_path / "headroom.raw", pair_vectors(SAFE, SAFE))
    with pytest.raises(HeadroomError, match="netlist missing"):
        headroom.run_post(tmp_path, [("XDUT", "dut")], 1, 1)


def test_instance_without_devices(tmp_path):
    shutil.copy(PAIR, tmp_path / "run.sp")
    write_raw(tmp_path / "headroom.raw", pair_vectors(SAFE, SAFE))
    with pytest.raises(HeadroomError, match="no npn13G2 under instance XNONE"):
        headroom.run_post(tmp_path, [("XNONE", "none")], 1, 1)


def test_command_line_fails_on_a_broken_run(tmp_path, capsys):
    assert headroom.main(["post", "--run-dir", str(tmp_path), "--states", "1", "--steps", "1",
                          "--report", "XDUT=dut"]) == 1
    assert "no operating-point file" in capsys.readouterr().err


def test_command_line_prints_figures(tmp_path, capsys):
    shutil.copy(PAIR, tmp_path / "run.sp")
    write_raw(tmp_path / "headroom.raw", pair_vectors(SAFE, SAFE))
    assert headroom.main(["post", "--run-dir", str(tmp_path), "--states", "1", "--steps", "1",
                          "--report", "XDUT=dut"]) == 0
    assert "dut_on_vce_margin_mv = 100.0" in capsys.readouterr().out


# HAND CHECK
# The latch tail at hbt_typ, res_typ, 105 C and 3.15 V, on the extracted cells. By hand its
# collector sits under VCC by the V_BE of the clock follower of cml_ef_1 (two emitters at the
# reference current, so kT/q ln 2 under one emitter's) and of the clock pair at the tail current.
# Its emitter sits at VB less its own V_BE, that is V_REF / 5 plus kT/q ln(I_REF / I_TAIL).

VBE_HOT = 0.812               # self-heated V_BE of one emitter at 1 mA and 105 C, hbt_typ (doc/headroom.rst)
KT_Q_HOT = 8.617e-5 * (105 + 273.15)
VREF = 1.15
TAIL = 0.7e-3                 # A, the sized tail current (doc/sizing.rst)


def hand_deck(tmp_path):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
    lines = ["* latch tail hand check",
             f".lib {kit}/models/cornerHBT.lib hbt_typ",
             f".lib {kit}/models/cornerRES.lib res_typ",
             ".temp 105", ".param vdd=3.15", f".param vref={VREF}"]
    for cell in ("cml_bias", "cml_ef_1", "cml_latch_1"):
        path = os.path.join(ROOT, "build", "extracted", f"{cell}.spice")
        if not os.path.isfile(path):
            pytest.fail(f"{path} is missing: run make extract first")
        lines.append(f".include {path}")
    deck = open(os.path.join(ROOT, "benches", "headroom", "latch.cir")).read().splitlines()
    body = [line.replace("$ROOT", ROOT) for line in deck[1:]]
    body = [line for line in body if not line.startswith(".param vref")]
    (tmp_path / "run.sp").write_text("\n".join(lines + body) + "\n")
    shutil.copy(os.path.join(kit, ".spiceinit"), tmp_path / ".spiceinit")


def test_latch_tail_against_the_hand_value(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    hand_deck(tmp_path)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = headroom.run_post(tmp_path, [("XDUT", "latch")], 8, 20, ("q", "q_n", "11111000"))
    result = json.loads((tmp_path / headroom.RESULT_FILE).read_text())
    reference = VREF / 5 / 235.0
    follower = VBE_HOT + KT_Q_HOT * math.log(reference / 1e-3) - KT_Q_HOT * math.log(2)
    clock = VBE_HOT + KT_Q_HOT * math.log(TAIL / 1e-3)
    emitter = VREF / 5 + KT_Q_HOT * math.log(reference / TAIL)
    hand = 3.15 - follower - clock - emitter
    assert result["state_errors"] == []
    assert result["cells"]["latch"]["worst"]["on_vce"]["device"] == "xdut.xqs"
    assert figures["latch_on_vce_margin_mv"] == pytest.approx((headroom.VCE_MAX - hand) * 1e3, abs=20)


# TABLE OF A WHOLE RUN

def write_result(folder, margin, device, vce):
    folder.mkdir(parents=True)
    record = {"device": f"xdut.{device}", "nodes": ["xdut.ns", "vb", "xdut.ne"], "bias_ma": 1.0, "on_points": 1,
              "worst": {"on_vce": [margin, 0]}, "on_ranges": {"vce": [vce, vce]}}
    result = {"condition": {"corner": folder.name, "temp": "105", "vdd": "3.15", "vref": "1.175"},
              "cells": {"latch": {"instance": "XDUT", "devices": [record],
                                  "worst": {"on_vce": {"margin": margin, "device": f"xdut.{device}", "point": 0}}}}}
    (folder / headroom.RESULT_FILE).write_text(json.dumps(result))


@pytest.mark.parametrize("order", [0, 1])
def test_table_keeps_the_smallest_margin_and_widest_range(tmp_path, order):
    runs = [("a", 0.05, "xqs", 1.35), ("b", 0.20, "xqs", 1.20)]
    if order:
        runs.reverse()
    for name, margin, device, vce in runs:
        write_result(tmp_path / "bench" / name, margin, device, vce)
    text = headroom.table(tmp_path)
    assert "from 2 nominal runs and 0 mismatch samples" in text
    assert "1.200 to 1.350" in text
    assert "+50" in text and "+200" not in text
    assert "a, 105 C, 3.15 V, V_REF 1.175 V" in text


def test_table_gives_the_flip_flop_the_latch_hand_values(tmp_path):
    write_result(tmp_path / "bench" / "a", 0.05, "xsqs", 1.35)
    path = tmp_path / "bench" / "a" / headroom.RESULT_FILE
    result = json.loads(path.read_text())
    result["cells"] = {"dff": result["cells"]["latch"]}
    path.write_text(json.dumps(result))
    assert "   * - dff\n     - XSQS\n     - 1.350 to 1.350\n     - never on\n     - never on\n     - 0.76 to 1.32" \
        in headroom.table(tmp_path)


def test_table_of_nothing_fails(tmp_path):
    with pytest.raises(HeadroomError, match="no bench results"):
        headroom.table(tmp_path)


def test_table_of_a_garbled_result_fails(tmp_path):
    folder = tmp_path / "bench" / "run"
    folder.mkdir(parents=True)
    (folder / headroom.RESULT_FILE).write_text('{"cells": ')
    with pytest.raises(HeadroomError, match="garbled result"):
        headroom.table(tmp_path)


def test_table_names_an_unnamed_device_by_its_collector(tmp_path):
    write_result(tmp_path / "bench" / "a", 0.1, "x5", 1.3)
    text = headroom.table(tmp_path)
    assert "collector ns" in text and "X5" not in text


def test_table_keeps_mismatch_apart(tmp_path):
    write_result(tmp_path / "bench" / "a", 0.10, "xqs", 1.30)
    write_result(tmp_path / "bench" / "a_sample_1", 0.02, "xqs", 1.38)
    text = headroom.table(tmp_path)
    assert "from 1 nominal runs and 1 mismatch samples" in text
    assert "1.300 to 1.300" in text and "1.380" not in text
    assert "mismatch\n     - +20" in text and "nominal\n     - +100" in text


def test_non_finite_operating_point_fails(tmp_path):
    vectors = pair_vectors(SAFE, SAFE)
    vectors["v(c1)"] = [float("nan")]
    write_raw(tmp_path / "headroom.raw", vectors)
    with pytest.raises(HeadroomError, match="not finite"):
        headroom.read_raw(tmp_path / "headroom.raw")


# REDUCED GRID

FULL_GRID = os.path.join(CASES, "full_grid.csv")
CONFIG = os.path.join(ROOT, "signoff", "headroom.toml")
COLD = ("hbt_wcs_res_bcs", -40.0, 2.85, 1.156)
HOT = ("tt", 105.0, 3.15, 1.144)

GRID_CONFIG = """
[[corner]]
name = "tt"

[[corner]]
name = "hbt_wcs_res_bcs"

[[spec]]
name = "tail_on_vcb"
figure = "bench.tail_on_vcb_margin_mv"
min = 0
corners = ["hbt_wcs_res_bcs"]
at = {temp = -40, vdd = 2.85, vref = [1.144, 1.156]}

[[spec]]
name = "tail_states"
figure = "bench.tail_state_errors"
max = 0
corners = ["hbt_wcs_res_bcs"]
at = {temp = -40, vdd = 2.85, vref = [1.144, 1.156]}
"""

MISMATCH_ROW = """
[[spec]]
name = "tail_on_vcb_mismatch"
figure = "bench.tail_on_vcb_margin_mv"
min = 0
samples = 30
corners = ["hbt_wcs_res_bcs"]
at = {temp = -40, vdd = 2.85, vref = 1.156}
"""


def where(condition):
    corner, temp, vdd, vref = condition
    return f"{corner} temp={temp} vdd={vdd} vref={vref}"


def write_grid(tmp_path, changes=None, extra=""):
    """A full grid of two corners with tail_on_vcb 100 mV and no state errors, except where changes
    says; returns the values file and the configuration."""
    changes = changes or {}
    lines = ["row,where,value,unit,netlist"]
    for corner in ("tt", "hbt_wcs_res_bcs"):
        for temp in (-40.0, 105.0):
            for vdd in (2.85, 3.15):
                for vref in (1.144, 1.156):
                    condition = (corner, temp, vdd, vref)
                    for row, normal in (("tail_on_vcb", 100.0), ("tail_states", 0)):
                        value = changes.get((row, condition), normal)
                        lines.append(f"{row},{where(condition)},{value},mV,layout")
    values = tmp_path / "values.csv"
    values.write_text("\n".join(lines) + "\n")
    config = tmp_path / "headroom.toml"
    config.write_text(GRID_CONFIG + extra)
    return values, config


def test_committed_full_grid_holds_every_least_on_the_reduced_grid():
    summaries, misses = headroom.check_grid(FULL_GRID, CONFIG)
    assert misses == []
    found = {summary["figure"]: summary for summary in summaries}
    assert found["headroom_latch.latch_on_vcb_margin_mv"]["found"] == pytest.approx(61.13)
    assert found["headroom_latch.latch_on_vce_margin_mv"]["found"] == pytest.approx(43.93)
    assert found["headroom_buf.buf_on_vcb_margin_mv"]["found"] == pytest.approx(38.75)
    assert found["headroom_dff.dff_on_vce_margin_mv"]["found"] == pytest.approx(43.96)
    assert found["headroom_dff.dff_on_vcb_margin_mv"]["found"] == pytest.approx(61.12)


def test_committed_grid_without_the_least_corner_fails(tmp_path):
    config = tmp_path / "headroom.toml"
    text = open(CONFIG).read()
    reduced = 'corners = ["hbt_wcs_res_typ", "hbt_wcs_res_wcs"]'
    config.write_text(text.replace('corners = ["hbt_wcs_res_bcs", "hbt_wcs_res_typ", "hbt_wcs_res_wcs"]', reduced, 1))
    assert config.read_text() != text
    summaries, misses = headroom.check_grid(FULL_GRID, config)
    assert len(misses) == 1
    assert "latch_on_vcb_margin_mv: 61.13 at hbt_wcs_res_bcs, -40 C, 2.85 V, V_REF 1.156 V" in misses[0]


def test_least_on_the_grid_passes(tmp_path):
    summaries, misses = headroom.check_grid(*write_grid(tmp_path, {("tail_on_vcb", COLD): 40.0}))
    assert misses == []
    assert summaries[0]["found"] == 40.0 and summaries[0]["found_at"] == COLD
    assert summaries[0]["runs"] == 2 and summaries[0]["nearest_dropped"] == 100.0


@pytest.mark.parametrize("dropped,missed", [(39.99, True), (40.0, False), (40.01, False)])
def test_least_just_off_the_grid(tmp_path, dropped, missed):
    changes = {("tail_on_vcb", COLD): 40.0, ("tail_on_vcb", HOT): dropped}
    summaries, misses = headroom.check_grid(*write_grid(tmp_path, changes))
    assert bool(misses) == missed
    if missed:
        assert "39.99 at tt, 105 C, 3.15 V, V_REF 1.144 V over the full grid, 40 at best" in misses[0]


@pytest.mark.parametrize("on_grid,off_grid,missed", [(10.0, 20.0, False), (20.0, 10.0, True)])
def test_unequal_margins_in_both_orders(tmp_path, on_grid, off_grid, missed):
    changes = {("tail_on_vcb", COLD): on_grid, ("tail_on_vcb", HOT): off_grid}
    summaries, misses = headroom.check_grid(*write_grid(tmp_path, changes))
    assert bool(misses) == missed
    assert summaries[0]["found"] == (10.0 if not missed else 20.0)


@pytest.mark.parametrize("on_grid,off_grid,missed", [(1, 0, False), (0, 1, True)])
def test_greatest_state_count_in_both_orders(tmp_path, on_grid, off_grid, missed):
    changes = {("tail_states", COLD): on_grid, ("tail_states", HOT): off_grid}
    summaries, misses = headroom.check_grid(*write_grid(tmp_path, changes))
    assert bool(misses) == missed
    assert [miss.startswith("bench.tail_state_errors") for miss in misses] == [True] * missed


@pytest.mark.parametrize("least,missed", [(COLD, False), (("hbt_wcs_res_bcs", -40.0, 2.85, 1.144), True)])
def test_samples_must_sit_at_the_least(tmp_path, least, missed):
    changes = {("tail_on_vcb", least): 40.0}
    summaries, misses = headroom.check_grid(*write_grid(tmp_path, changes, MISMATCH_ROW))
    assert [miss.startswith("tail_on_vcb_mismatch: samples at") for miss in misses] == [True] * missed


SECOND_MISMATCH_ROW = MISMATCH_ROW.replace('"tail_on_vcb_mismatch"', '"tail_on_vcb_hot_mismatch"').replace(
    'corners = ["hbt_wcs_res_bcs"]\nat = {temp = -40, vdd = 2.85, vref = 1.156}',
    'corners = ["tt"]\nat = {temp = 105, vdd = 3.15, vref = 1.144}')


@pytest.mark.parametrize("rows,missed", [(MISMATCH_ROW + SECOND_MISMATCH_ROW, False),
                                         (SECOND_MISMATCH_ROW + MISMATCH_ROW, False), (SECOND_MISMATCH_ROW, True)])
def test_one_of_several_sampled_rows_must_sit_at_the_least(tmp_path, rows, missed):
    values, config = write_grid(tmp_path, {("tail_on_vcb", COLD): 40.0}, rows)
    assert "tail_on_vcb_hot_mismatch" in config.read_text()
    summaries, misses = headroom.check_grid(values, config)
    assert [miss.startswith("tail_on_vcb_hot_mismatch") and "samples at tt, 105 C" in miss
            for miss in misses] == [True] * missed


def test_samples_without_a_nominal_row_fail(tmp_path):
    values, config = write_grid(tmp_path, extra=MISMATCH_ROW.replace("tail_on_vcb_margin", "other_margin"))
    summaries, misses = headroom.check_grid(values, config)
    assert misses == ["bench.other_margin_mv: sampled rows tail_on_vcb_mismatch have no nominal row"]


def test_grid_outside_the_full_grid_fails(tmp_path):
    values, config = write_grid(tmp_path)
    config.write_text(config.read_text().replace("temp = -40, vdd = 2.85, vref = [1.144, 1.156]",
                                                 "temp = 27, vdd = 2.85, vref = [1.144, 1.156]", 1))
    summaries, misses = headroom.check_grid(values, config)
    assert misses == ["bench.tail_on_vcb_margin_mv: runs at hbt_wcs_res_bcs, 27 C, 2.85 V, V_REF 1.144 V, "
                      "outside the full grid"]


def test_grid_of_no_conditions_fails(tmp_path):
    values, config = write_grid(tmp_path)
    config.write_text(config.read_text().replace('corners = ["hbt_wcs_res_bcs"]', "corners = []", 1))
    summaries, misses = headroom.check_grid(values, config)
    assert misses == ["bench.tail_on_vcb_margin_mv: its rows run at no condition"]


def test_samples_in_the_values_file_are_left_out(tmp_path):
    values, config = write_grid(tmp_path)
    with open(values, "a") as stream:
        stream.write(f"tail_on_vcb,{where(COLD)} sample 3,5.0,mV,layout\n")
    summaries, misses = headroom.check_grid(values, config)
    assert misses == [] and summaries[0]["found"] == 100.0


# BROKEN GRID INPUTS

def test_missing_values_file_fails(tmp_path):
    values, config = write_grid(tmp_path)
    with pytest.raises(HeadroomError, match="no values file"):
        headroom.check_grid(tmp_path / "none.csv", config)


@pytest.mark.parametrize("line,message", [
    ("tail_on_vcb,tt temp=-40 vdd=2.85,1.0,mV,layout", "unparsed condition"),
    ("tail_on_vcb,tt temp=-40 vdd=2.85 vref=x,1.0,mV,layout", "unparsed condition"),
    ("tail_on_vcb,tt temp=-40 vdd=2.85 cload=2,1.0,mV,layout", "does not give temp, vdd and vref"),
    ("tail_on_vcb,tt temp=-40 vdd=2.85 vref=1.144 sample x,1.0,mV,layout", "unparsed sample"),
    ("tail_on_vcb,tt temp=-40.0 vdd=2.85 vref=1.144,one,mV,layout", "value 'one' is not a number"),
    ("tail_on_vcb,tt temp=-40.0 vdd=2.85 vref=1.144,nan,mV,layout", "is not finite"),
    ("tail_on_vcb,tt temp=-40.0 vdd=2.85 vref=1.144", "wrong number of fields"),
    ("tail_on_vcb,tt temp=-40.0 vdd=2.85 vref=1.144,1.0,mV,layout,x", "wrong number of fields"),
    ("tail_on_vcb,tt temp=-40.0 vdd=2.85 vref=1.144,100.0,mV,layout", "twice"),
])
def test_garbled_values_fail(tmp_path, line, message):
    values, config = write_grid(tmp_path)
    with open(values, "a") as stream:
        stream.write(line + "\n")
    with pytest.raises(HeadroomError, match=message):
        headroom.check_grid(values, config)


def test_values_file_without_its_columns_fails(tmp_path):
    values, config = write_grid(tmp_path)
    values.write_text("name,value\nx,1\n")
    with pytest.raises(HeadroomError, match="no row, where and value columns"):
        headroom.check_grid(values, config)
    values.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(HeadroomError, match="no nominal figures"):
        headroom.check_grid(values, config)


def test_values_lacking_a_condition_or_row_fail(tmp_path):
    values, config = write_grid(tmp_path)
    lines = values.read_text().splitlines()
    values.write_text("\n".join(line for line in lines if not line.startswith(f"tail_on_vcb,{where(HOT)}")) + "\n")
    with pytest.raises(HeadroomError, match="tail_on_vcb lacks 1 of the 16 conditions of the full grid"):
        headroom.check_grid(values, config)
    values.write_text("\n".join(line for line in lines if not line.startswith("tail_states,")) + "\n")
    with pytest.raises(HeadroomError, match="no row tail_states"):
        headroom.check_grid(values, config)


HOT_ROW = """
[[spec]]
name = "tail_on_vcb_hot"
figure = "bench.tail_on_vcb_margin_mv"
min = 0
corners = ["tt"]
at = {temp = 105, vdd = 3.15, vref = 1.144}
"""


@pytest.mark.parametrize("other,differ", [(100.0, False), (99.0, True)])
def test_rows_of_one_figure_must_agree(tmp_path, other, differ):
    values, config = write_grid(tmp_path, extra=HOT_ROW)
    lines = [line for line in values.read_text().splitlines() if line.startswith("tail_on_vcb,")]
    copies = [line.replace("tail_on_vcb,", "tail_on_vcb_hot,") for line in lines]
    copies[-1] = copies[-1].replace(",100.0,", f",{other},")
    with open(values, "a") as stream:
        stream.write("\n".join(copies) + "\n")
    if differ:
        with pytest.raises(HeadroomError, match="rows of bench.tail_on_vcb_margin_mv differ"):
            headroom.check_grid(values, config)
    else:
        summaries, misses = headroom.check_grid(values, config)
        assert misses == [] and summaries[0]["runs"] == 3


@pytest.mark.parametrize("change,message", [
    (lambda text: text.replace("at = {temp = -40, vdd = 2.85, vref = [1.144, 1.156]}\n", "", 1), "at must set temp, vdd and vref"),
    (lambda text: text.replace("vref = [1.144, 1.156]", "vref = [1.144, 1.156], cload = 1", 1), "at must set temp, vdd and vref"),
    (lambda text: text.replace("vdd = 2.85,", 'vdd = "high",', 1), "vdd is not a number"),
    (lambda text: text.replace("vdd = 2.85,", "vdd = [],", 1), "vdd is not a number"),
    (lambda text: text.replace('corners = ["hbt_wcs_res_bcs"]', 'corners = ["nokit_slow"]', 1), "no corner nokit_slow"),
    (lambda text: text.replace("min = 0\n", "min = 0\nmax = 500\n", 1), "exactly one of min and max"),
    (lambda text: text.replace('max = 0', 'min = 0', 1).replace('"bench.tail_state_errors"', '"bench.tail_on_vcb_margin_mv"', 1).replace("min = 0", "max = 0", 1), "from both sides"),
    (lambda text: text.replace("[[corner]]", "[[other]]"), "no corner"),
    (lambda text: text.replace("[[spec]]", "[[other_spec]]"), "no spec rows"),
    (lambda text: text + "\n[[spec\n", "garbled configuration"),
])
def test_broken_configuration_fails(tmp_path, change, message):
    values, config = write_grid(tmp_path)
    text = config.read_text()
    config.write_text(change(text))
    assert config.read_text() != text
    with pytest.raises(HeadroomError, match=message):
        headroom.check_grid(values, config)


def test_missing_configuration_fails(tmp_path):
    values, config = write_grid(tmp_path)
    with pytest.raises(HeadroomError, match="no configuration"):
        headroom.check_grid(values, tmp_path / "none.toml")


def test_grid_command_line(tmp_path, capsys):
    values, config = write_grid(tmp_path, {("tail_on_vcb", COLD): 40.0})
    assert headroom.main(["grid", str(values), str(config)]) == 0
    assert "bench.tail_on_vcb_margin_mv: 40 at hbt_wcs_res_bcs, -40 C, 2.85 V, V_REF 1.156 V" in capsys.readouterr().out
    values, config = write_grid(tmp_path, {("tail_on_vcb", HOT): 40.0})
    assert headroom.main(["grid", str(values), str(config)]) == 1
    assert "40 at tt, 105 C, 3.15 V, V_REF 1.144 V over the full grid" in capsys.readouterr().err
    assert headroom.main(["grid", str(tmp_path / "none.csv"), str(config)]) == 1
    assert "no values file" in capsys.readouterr().err


def test_table_drops_a_trailing_zero_of_a_setting(tmp_path):
    write_result(tmp_path / "bench" / "a", 0.05, "xqs", 1.35)
    path = tmp_path / "bench" / "a" / headroom.RESULT_FILE
    result = json.loads(path.read_text())
    result["condition"].update(temp="105.0", vdd="3.15", vref="1.156")
    path.write_text(json.dumps(result))
    assert "a, 105 C, 3.15 V, V_REF 1.156 V" in headroom.table(tmp_path)
