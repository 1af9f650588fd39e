import importlib.util
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "benches" / "review" / "run.py"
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
    run = review.spec("bias_latch.cir", "typ", "typ", {0: {}, 2: {}}, 3, 1, iref_rppd=0)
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
