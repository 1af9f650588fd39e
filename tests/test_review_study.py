import importlib.util
import os
import sys
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "benches" / "review" / "run.py"
CASES = Path(__file__).resolve().parent / "cases" / "review"
loader = importlib.util.spec_from_file_location("review_run", SOURCE)
review = importlib.util.module_from_spec(loader)
loader.loader.exec_module(review)


# MARGINS

def test_on_device_just_past_vce_limit():
    assert review.margins(vc=1.651, vb=1.0, ve=0.25, ic=1e-3, bias=1e-3)["on V_CE"] < 0
    assert review.margins(vc=1.649, vb=1.0, ve=0.25, ic=1e-3, bias=1e-3)["on V_CE"] > 0


def test_on_device_just_past_vcb_floor():
    assert review.margins(vc=0.699, vb=1.0, ve=0.25, ic=1e-3, bias=1e-3)["on V_CB"] < 0
    assert review.margins(vc=0.701, vb=1.0, ve=0.25, ic=1e-3, bias=1e-3)["on V_CB"] > 0


def test_off_device_just_past_vcb_limit():
    assert review.margins(vc=4.801, vb=1.0, ve=0.5, ic=0.0, bias=1e-3)["off V_CB"] < 0
    assert review.margins(vc=4.799, vb=1.0, ve=0.5, ic=0.0, bias=1e-3)["off V_CB"] > 0


def test_off_device_just_past_reverse_veb_limit():
    assert review.margins(vc=3.0, vb=1.0, ve=2.001, ic=0.0, bias=1e-3)["off V_EB"] < 0
    assert review.margins(vc=3.0, vb=1.0, ve=1.999, ic=0.0, bias=1e-3)["off V_EB"] > 0


def test_on_fraction_boundary():
    assert "on V_CE" in review.margins(1.5, 1.0, 0.25, ic=1.01e-4, bias=1e-3)
    assert "off V_CB" in review.margins(1.5, 1.0, 0.25, ic=0.99e-4, bias=1e-3)


def test_device_never_biased_counts_as_off():
    assert "off V_CB" in review.margins(1.5, 1.0, 0.25, ic=1e-9, bias=1e-9)


def test_on_floor_edge():
    assert "off V_CB" in review.margins(1.5, 1.0, 0.25, ic=review.ON_FLOOR, bias=review.ON_FLOOR)
    assert "on V_CE" in review.margins(1.5, 1.0, 0.25, ic=1.01 * review.ON_FLOOR, bias=1.01 * review.ON_FLOOR)


# WORST PICKER

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_least_margin_in_either_order(order):
    records = [({"device": "a"}, {"on V_CE": 0.10, "on V_CB": 0.02}),
               ({"device": "b"}, {"on V_CE": 0.05, "on V_CB": 0.30})][::order]
    found = review.worst(records)
    assert found["on V_CE"] == (0.05, {"device": "b"})
    assert found["on V_CB"] == (0.02, {"device": "a"})


def sample(state, ic, vc=1.5):
    return {"cond": {"temp": "27"}, "state": state,
            "v": {"c": vc, "b": 1.0, "e": 0.25, "@q.xq.qnpn13g2[ic]": ic}}


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_takes_largest_state_current_as_bias(order):
    samples = [sample("on", 1e-3), sample("off", 5e-5)][::order]
    records = review.headroom(samples, [("xq", "c", "b", "e")])
    classes = {tag["state"]: sorted(parts) for tag, parts in records}
    assert classes["on"] == ["on V_CB", "on V_CE"]
    assert classes["off"] == ["off V_CB", "off V_EB"]


def test_headroom_fails_on_missing_vector():
    broken = sample("on", 1e-3)
    del broken["v"]["e"]
    with pytest.raises(review.StudyError):
        review.headroom([broken], [("xq", "c", "b", "e")])


# LEVEL-SHIFT WINDOW

def curve(offset):
    # inside the rule from offset to offset + 0.3 V
    return {vs: {"on V_CE": vs - offset, "on V_CB": offset + 0.3 - vs} for vs in (0.5, 0.7, 0.9, 1.1)}


@pytest.mark.parametrize("order", [1, -1])
def test_window_is_set_by_the_least_margin_in_either_order(order):
    conditions = [((("temp", "105"),), curve(0.60)), ((("temp", "-40"),), curve(0.70))][::order]
    text, limits = review.window(dict(conditions))
    low, high = (float(word) for word in text.split(" to "))
    assert low == pytest.approx(0.70 + review.DEG_DESIGN, abs=1.5e-3)
    assert high == pytest.approx(0.90 + review.DEG_DESIGN, abs=1.5e-3)
    assert limits == "low: on V_CE at -40 C; high: on V_CB at 105 C"


def test_selected_curves_keep_every_input_class():
    condition = (("temp", "105"),)
    curves = {(0, "joined", "L1", condition): curve(0.60), (0, "joined", "pad", condition): curve(0.70),
              (1, "joined", "pad", condition): curve(0.50), (0, "separate", "L1", condition): curve(0.50)}
    chosen = review.select_curves(curves, 0, "joined", ("L1", "pad"))
    assert len(chosen) == 2
    low, high = (float(word) for word in review.window(chosen)[0].split(" to "))
    assert (low, high) == (pytest.approx(0.70 + review.DEG_DESIGN, abs=1.5e-3),
                           pytest.approx(0.90 + review.DEG_DESIGN, abs=1.5e-3))


def test_window_reports_none_when_conditions_do_not_overlap():
    text, _ = review.window({(("temp", "105"),): curve(0.50), (("temp", "-40"),): curve(0.85)})
    assert text.startswith("none")


# OUTPUT PARSING

GOOD = """Circuit: bench
POINT temp=27 vcc=3.0
vb = (  1.1e+00\t1.2e+00 )
q = (  2.9e+00\t2.8e+00 )
END
"""


def test_parse_points_reads_vectors():
    points = review.parse_points(GOOD)
    assert points == [({"temp": "27", "vcc": "3.0"}, {"vb": [1.1, 1.2], "q": [2.9, 2.8]})]


@pytest.mark.parametrize("broken", [
    GOOD.replace("1.2e+00", "1.2e+0x"),
    GOOD.replace("1.2e+00", "nan"),
    GOOD.replace("END\n", ""),
    GOOD.replace("q = (", "q ="),
    GOOD.replace("vb = (  1.1e+00\t1.2e+00 )", "vb = ( )"),
    "POINT temp=27\nEND\n",
])
def test_parse_points_fails_on_garbled_output(broken):
    with pytest.raises(review.StudyError):
        review.parse_points(broken)


def test_samples_fail_on_short_vector():
    run = review.spec("bias_latch.cir", "typ", "typ", {0: {}, 2: {}}, 3, 1, reference=0)
    with pytest.raises(review.StudyError):
        review.to_samples(run, review.parse_points(GOOD))


# NETLIST

def test_devices_follow_the_selected_branch():
    deck = """bench
.param feed = 2
.subckt pair A B VEE
XQ1 A B N VEE npn13G2 Nx=1
.ends pair
.if (feed == 1)
X1 P Q 0 pair
.elseif (feed == 2)
X2 P Q 0 pair
.endif
"""
    assert review.npn_devices(deck) == [("x2.xq1", "p", "q", "x2.n")]


# DEGENERATION WINDOW AND REFERENCE

def test_window_top_is_240_mv_and_holds_the_reference_tolerance():
    assert review.DEG_WINDOW == (0.21, 0.24)
    assert review.reference_failures() == []


def test_reference_tolerance_just_past_the_window_fails():
    # 1.15 V * 1.044 / 5 = 240.1 mV, 1.15 V * 1.043 / 5 = 239.9 mV
    assert len(review.reference_failures(tolerance=0.044)) == 1
    assert review.reference_failures(tolerance=0.043) == []
    assert len(review.reference_failures(vref=1.045, tolerance=0.005)) == 1  # 208.0 mV at the low end


def drop_sample(drop, state="track D=1", temp="27"):
    return {"cond": {"hbt": "typ", "res": "typ", "temp": temp}, "state": state, "v": {"xlatch.ne": drop}}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("drop, broken", [(0.2401, True), (0.2399, False), (0.2099, True), (0.2101, False)])
def test_drop_just_past_the_window_fails_in_either_order(drop, broken, order):
    samples = [drop_sample(0.235, temp="-40"), drop_sample(drop, temp="105")][::order]
    failures = review.drop_failures(samples, "case")
    assert bool(failures) == broken
    if broken:
        assert "105 C" in failures[0] and f"{drop * 1e3:.1f} mV" in failures[0]


@pytest.mark.parametrize("order", [1, -1])
def test_drop_extremes_in_either_order(order):
    samples = [drop_sample(0.2338, temp="-40"), drop_sample(0.2397, temp="105"), drop_sample(0.236)][::order]
    low, high = review.drop_extremes(samples)
    assert (low["cond"]["temp"], high["cond"]["temp"]) == ("-40", "105")


@pytest.mark.parametrize("margin, broken", [(-1e-4, True), (1e-4, False), (0.0, False)])
def test_negative_margin_fails(margin, broken):
    records = [({"device": "xlatch.xqs", "state": "CLK crossing, falling, D=1", "cond": {"temp": "-40"}},
                {"on V_CE": 0.1, "on V_CB": margin})]
    failures = review.margin_failures(records, "case")
    assert bool(failures) == broken
    if broken:
        assert "on V_CB" in failures[0] and "xlatch.xqs" in failures[0]


# SPAN AND LATCH SUMMARY

@pytest.mark.parametrize("order", [1, -1])
def test_span_in_either_order(order):
    assert review.span([0.2338, 0.2397, 0.236][::order], 1e3, 1) == "233.8 to 239.7"


def latch_sample(state, drop, q_high, tail=1e-3, vee=(1.45e-3, 1.0e-3), temp="27"):
    q, q_n = (3.0, 2.8) if q_high else (2.8, 3.0)
    return {"cond": {"hbt": "typ", "res": "typ", "reference": 1, "temp": temp, "vcc": "3.0"}, "state": state,
            "v": {"q": q, "q_n": q_n, "vb": 1.1, "xlatch.ne": drop, "@q.xlatch.xqs.qnpn13g2[ic]": tail,
                  "vmbias#branch": vee[0], "vmlatch#branch": vee[1]}}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_span_takes_every_run_and_state_of_a_corner_in_either_order(order):
    corner = {"hbt": "typ", "res": "typ"}
    low_vref = [latch_sample("track D=1", 0.2338, True, tail=0.99e-3)]
    high_vref = [latch_sample("track D=0", 0.2397, False, tail=1.01e-3),
                 latch_sample("CLK crossing, falling, D=1", 0.2399, False)]
    results = [{"run": corner, "samples": low_vref, "devices": []},
               {"run": corner, "samples": high_vref, "devices": []}][::order]
    rows, _ = review.latch_summary(results)
    assert len(rows) == 1
    assert rows[0][1] == "0.990 to 1.010"
    assert rows[0][2] == "233.8 to 239.9"


@pytest.mark.parametrize("state, q_high", [("track D=1", False), ("hold Q=1 D=0", False),
                                           ("track D=0", True), ("hold Q=0 D=1", True)])
def test_latch_in_the_wrong_state_fails(state, q_high):
    with pytest.raises(review.StudyError, match="wrong state"):
        review.check_states([latch_sample(state, 0.236, q_high)])


def test_latch_state_guard_passes_the_right_states_and_skips_crossings():
    review.check_states([latch_sample("track D=1", 0.236, True), latch_sample("hold Q=0 D=0", 0.236, False),
                         latch_sample("CLK crossing, rising, D=1", 0.236, False)])


@pytest.mark.parametrize("order", [1, -1])
def test_vee_current_picks_the_greatest_in_either_order(order):
    samples = [latch_sample("track D=1", 0.236, True, vee=(1.45e-3, 1.0e-3), temp="27"),
               latch_sample("track D=1", 0.236, True, vee=(1.70e-3, 1.1e-3), temp="-40")][::order]
    found = max(samples, key=review.vee_current)
    assert found["cond"]["temp"] == "-40"
    assert review.vee_current(found) == pytest.approx(2.8e-3)


# PULL-DOWN MARGINS

def pull_down_result(margins_by_device):
    # one condition, two separate pull-downs on pad inputs at V_S = 0.5 V
    vectors, devices = {}, []
    for index, (circuit, vce_margin) in enumerate(margins_by_device):
        device = f"xv050.{circuit}.xqp"
        vectors.update({f"c{index}": 1.4 - vce_margin, f"b{index}": 1.0, f"e{index}": 0.0,
                        f"@q.{device}.qnpn13g2[ic]": 1e-3})
        devices.append((device, f"c{index}", f"b{index}", f"e{index}"))
    sample = {"cond": {"hbt": "typ", "res": "typ", "reference": 1, "temp": "105", "vcc": "3.15"}, "state": "",
              "v": vectors}
    return {"samples": [sample], "devices": devices, "instances": {"xv050": {"vs": "0.50"}}}


@pytest.mark.parametrize("order", [1, -1])
def test_pull_down_margin_is_the_least_of_the_group_in_either_order(order):
    result = pull_down_result([("xspdh", 0.030), ("xspdl", -0.012)][::order])
    curves, followers = review.ef_curves([result])
    assert followers == []
    (key, curve), = curves.items()
    assert key[:3] == (1, "separate", "pad")
    assert curve[0.5]["on V_CE"] == pytest.approx(-0.012)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_at_one_level_shift_in_either_order(order):
    conditions = [((("temp", "105"),), curve(0.60)), ((("temp", "-40"),), curve(0.70))][::order]
    margin, part, cond = review.least_margin(dict(conditions), 0.65)
    assert margin == pytest.approx(-0.05)
    assert (part, cond) == ("on V_CE", (("temp", "-40"),))


@pytest.mark.parametrize("order", [1, -1])
def test_best_margin_without_a_window_in_either_order(order):
    # 105 C holds 0.50 to 0.80 V and -40 C 0.85 to 1.15 V, so the best level shift (0.825 V) misses by 25 mV
    conditions = [((("temp", "105"),), curve(0.50)), ((("temp", "-40"),), curve(0.85))][::order]
    assert review.window(dict(conditions)) == ("none (best margin -25 mV)", "")


# DECKS

def fake_pdk(tmp_path):
    init = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("set ngbehavior=hsa\n")
    return str(tmp_path / "pdk")


@pytest.mark.parametrize("deck, message", [("no_res_corner.cir", "cornerRES"),
                                           ("missing_include.cir", "absent_reference.spice missing")])
def test_broken_deck_fails(tmp_path, deck, message):
    run = review.spec(str(CASES / deck), "typ", "typ", {0: {}}, 1, 1, reference=1)
    with pytest.raises(review.StudyError, match=message):
        review.write_deck(run, tmp_path / "run", fake_pdk(tmp_path))


def test_missing_parameter_fails(tmp_path):
    run = review.spec("bias_latch.cir", "typ", "typ", {0: {}}, 1, 1, nokit_corner=1)
    with pytest.raises(review.StudyError, match="no .param nokit_corner"):
        review.write_deck(run, tmp_path / "run", fake_pdk(tmp_path))


@pytest.mark.parametrize("reference", [0, 1, 2])
def test_latch_deck_takes_the_shared_reference(tmp_path, reference):
    text = review.write_deck(review.latch_run("typ", "bcs", reference), tmp_path / "run", fake_pdk(tmp_path))
    assert f".include {review.ROOT}/benches/iref.spice" in text
    assert "res_bcs" in text and f".param reference = {reference}" in text
    devices = [device[0] for device in review.npn_devices(text)]
    assert "xlatch.xqs" in devices and "xbias.xqref" in devices


def test_review_decks_hold_no_copy_of_the_reference():
    for deck in ("bias_latch.cir", "ef.cir"):
        text = (review.BENCHES / deck).read_text()
        assert ".include $ROOT/benches/iref.spice" in text
        assert "iref_ref" in text
        assert "1.545e-6" not in text.split("* REFERENCE CURRENT")[1].split(".endif")[0]


# NGSPICE RUN

FAKE_NGSPICE = """#!/bin/sh
cat "$REVIEW_FAKE_OUTPUT"
exit "$REVIEW_FAKE_CODE"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def run(output, code=0):
        monkeypatch.setenv("REVIEW_FAKE_OUTPUT", str(CASES / output))
        monkeypatch.setenv("REVIEW_FAKE_CODE", str(code))
        return review.simulate(review.vbe_run("typ"), tmp_path / "runs", fake_pdk(tmp_path))
    return run


def test_ngspice_good_output_is_read(fake_ngspice):
    result = fake_ngspice("vbe_good_out.txt")
    assert [sample["cond"]["temp"] for sample in result["samples"]] == ["-40", "27", "105", "125"]
    assert result["devices"] == [("xq", "c", "b", "e")]


@pytest.mark.parametrize("output, code, message", [
    ("vbe_good_out.txt", 1, "ngspice exited with 1"),
    ("vbe_error_out.txt", 0, "ngspice reported 'Error'"),
    ("vbe_three_points_out.txt", 0, "3 points printed, 4 expected"),
])
def test_ngspice_failure_fails_the_run(fake_ngspice, output, code, message):
    with pytest.raises(review.StudyError, match=message):
        fake_ngspice(output, code)


# EXIT CODE

def fake_latch_result(run, drop, tail_vcb_margin):
    samples = []
    for state in review.LATCH_STATES.values():
        cond = dict(hbt=run["hbt"], res=run["res"], **run["params"], temp="27", vcc="3.0")
        q_high = state in review.Q_HIGH_STATES
        vb = 1.1
        vectors = {"q": 3.0 if q_high else 2.8, "q_n": 2.8 if q_high else 3.0, "vb": vb, "clk": 1.9,
                   "xlatch.ne": drop, "xlatch.ns": vb - 0.3 + tail_vcb_margin, "xlatch.nt": 2.0,
                   "@q.xlatch.xqs.qnpn13g2[ic]": 1e-3, "@q.xlatch.xqc1.qnpn13g2[ic]": 1e-3}
        samples.append({"cond": cond, "state": state, "v": vectors})
    devices = [("xlatch.xqs", "xlatch.ns", "vb", "xlatch.ne"), ("xlatch.xqc1", "xlatch.nt", "clk", "xlatch.ns")]
    return {"run": run, "samples": samples, "devices": devices, "instances": {}}


def run_study2(tmp_path, monkeypatch, fake_pdk_root, drops, tail_vcb_margin=0.05):
    def simulate(run, base, pdk_root):
        return fake_latch_result(run, drops[run["params"]["reference"]], tail_vcb_margin)
    monkeypatch.setattr(review, "simulate", simulate)
    monkeypatch.setenv("PDK_ROOT", fake_pdk_root)
    monkeypatch.setattr(review.shutil, "which", lambda name: "/usr/bin/" + name)
    monkeypatch.setattr(sys, "argv", ["run.py", "--run-dir", str(tmp_path / "runs"), "--study", "2"])
    try:
        review.main()
    except SystemExit as stop:
        return stop.code
    return 0


def test_study_exits_zero_inside_every_limit(tmp_path, monkeypatch, capsys):
    code = run_study2(tmp_path, monkeypatch, fake_pdk(tmp_path), {0: 0.256, 1: 0.236, 2: 0.236})
    assert code == 0
    assert "Limits not met" not in capsys.readouterr().out


@pytest.mark.parametrize("drop", [0.2401, 0.2099])
def test_study_exits_non_zero_on_a_drop_outside_the_window(tmp_path, monkeypatch, capsys, drop):
    assert run_study2(tmp_path, monkeypatch, fake_pdk(tmp_path), {0: 0.236, 1: drop, 2: 0.236}) == 1
    assert "outside the degeneration window" in capsys.readouterr().out


def test_study_exits_non_zero_on_a_negative_margin(tmp_path, monkeypatch, capsys):
    assert run_study2(tmp_path, monkeypatch, fake_pdk(tmp_path), {0: 0.236, 1: 0.236, 2: 0.236}, -0.001) == 1
    assert "on V_CB margin -1.0 mV" in capsys.readouterr().out


@pytest.mark.parametrize("offset, broken", [(0.7705, True), (0.7695, False)])
def test_ef_design_point_just_outside_the_pull_down_rule_fails(offset, broken):
    # cml_ef_1 sits at V_S = 1.0 V - 0.23 V = 0.77 V, and curve(offset) holds V_S from offset up.
    # The fixed-reference curve breaks the rule there but is not the drawn design.
    condition = (("temp", "105"),)
    curves = {(1, "joined", "pad", condition): curve(offset), (0, "joined", "pad", condition): curve(0.0)}
    line, failures = review.ef_design(curves)
    assert line.startswith("cml_ef_1 as drawn")
    assert bool(failures) == broken
    if broken:
        assert "on V_CE margin -0.5 mV" in failures[0]
