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
