import os
import random

import pytest

from bottomrail import pitch_sweep as ps

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CASES = os.path.join(ROOT, "tests", "cases", "pitch_sweep")


def case(name):
    return os.path.join(CASES, name)


def sweep(clean_from, lo=6700, hi=7300, step=5, extra_clean=()):
    """Pitches lo..hi (dbu), clean from clean_from up and at extra_clean."""
    return {p: p >= clean_from or p in extra_clean
            for p in range(lo, hi + 1, step)}


# ------------------------------------------------------- least clean pitch

def test_just_past_the_limit():
    res = ps.least_clean_pitch(sweep(7010))
    assert res.pitch == 7010
    assert res.below == 7005
    assert res.clean_below == []


def test_only_the_largest_clean():
    res = ps.least_clean_pitch({7000: False, 7005: True})
    assert (res.pitch, res.below, res.clean_below) == (7005, 7000, [])


def test_clean_down_to_the_sweeps_end():
    res = ps.least_clean_pitch({7000: True, 7005: True})
    assert (res.pitch, res.below) == (7000, None)


def test_input_order_does_not_matter():
    items = list(sweep(7010).items())
    want = ps.least_clean_pitch(dict(items))
    for order in (sorted(items), sorted(items, reverse=True),
                  random.Random(1).sample(items, len(items))):
        assert ps.least_clean_pitch(order) == want


def test_unequal_pair_in_both_orders():
    # npn1 | npn2 and npn2 | npn1: unequal limits, unequal tested sets
    left = sweep(7650, lo=7000, hi=8000, step=5)
    right = sweep(7660, lo=7300, hi=7900, step=10)
    one = ps.least_clean_pitch(left, right)
    two = ps.least_clean_pitch(right, left)
    assert one == two
    assert one.pitch == 7660
    assert one.below == 7650  # the tested pitch below, in that sweep
    assert ps.least_clean_pitch(left).pitch == 7650


def test_non_monotonic_set_is_reported():
    islands = set(range(5800, 5815, 5)) | {6600}
    res = ps.least_clean_pitch(sweep(7010, lo=5500, extra_clean=islands))
    assert res.pitch == 7010
    assert res.below == 7005
    assert res.clean_below == sorted(islands)


def test_non_monotonic_in_either_order_of_a_pair():
    a = sweep(7010, lo=5500, extra_clean={5800})
    b = sweep(7000, lo=5500, extra_clean={6000})
    for sweeps in ((a, b), (b, a)):
        res = ps.least_clean_pitch(*sweeps)
        assert res.pitch == 7010
        assert res.clean_below == [5800, 6000]


@pytest.mark.parametrize("bad", [
    {},  # nothing tested
    {7000: True, 7005: False},  # dirty at the largest tested pitch
    [(7000, True), (7000, False), (7005, True)],  # two answers for one
    {7000: "clean"},
])
def test_bad_sweeps_raise(bad):
    with pytest.raises(ValueError):
        ps.least_clean_pitch(bad)


def test_no_sweep_raises():
    with pytest.raises(ValueError):
        ps.least_clean_pitch()


# ------------------------------------------------------------- reports

def test_read_markers():
    markers = ps.read_markers(case("two_markers.lyrdb"),
                              require=("Act.b", "pSD.b"))
    assert [m.rule for m in markers] == ["Act.b", "pSD.b"]
    assert markers[0].box == (3150, -3355, 3350, 3355)
    assert markers[1].box == (53350, -3330, 53450, 3780)


@pytest.mark.parametrize("name", [
    "does_not_exist.lyrdb",
    "garbled.lyrdb",  # cut off in the middle, as a killed run leaves it
    "no_rules.lyrdb",  # no rule listed: the deck did not run
    "marker_in_child_cell.lyrdb",  # the sweep layout is flat: no cells
])
def test_bad_reports_raise(name):
    with pytest.raises(ps.ReportError):
        ps.read_markers(case(name))


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.lyrdb"
    path.write_text("")
    with pytest.raises(ps.ReportError):
        ps.read_markers(str(path))


def test_a_deck_that_did_not_run_raises():
    with pytest.raises(ps.ReportError):
        ps.read_markers(case("two_markers.lyrdb"), require=("npnG2.d1",))


def test_a_report_of_another_cell_raises():
    with pytest.raises(ps.ReportError):
        ps.read_markers(case("two_markers.lyrdb"), top="another_top")


# ------------------------------------------------------------ attribution

SLOTS = {0: (-25000, -25000, 25000, 25000), 1: (25000, -25000, 75000, 25000)}


def test_attribute_markers():
    markers = [ps.Marker("Act.b", (3150, -3355, 3350, 3355)),
               ps.Marker("pSD.b", (53350, -3330, 53450, 3780)),
               ps.Marker("Act.b", (53000, 0, 53100, 100)),
               ps.Marker("pSD.b", (24000, 0, 26000, 100)),  # on a border
               ps.Marker("M1.b", (0, 90000, 10, 90010))]  # in no slot
    rules, stray = ps.attribute_markers(markers, SLOTS)
    assert rules == {0: ["Act.b"], 1: ["Act.b", "pSD.b"]}
    assert [m.rule for m in stray] == ["pSD.b", "M1.b"]


def _trials(gaps_clean):
    """Slots, trials and singles of a toy sweep: one config, slot n at
    pitch 7000 + 5 n; slot 100 holds a single device."""
    cfg = ps.Config("npn1 | npn1", "npn1", "npn1", "x")
    slots, trials = {}, {}
    for n, _ in enumerate(gaps_clean):
        slots[n] = (n * 50000 - 25000, -25000, n * 50000 + 25000, 25000)
        trials[n] = (cfg, 300 + 5 * n, 7000 + 5 * n, 7000 + 5 * n, "apart")
    slots[100] = (-25000, 50000 - 25000, 25000, 75000)
    return slots, trials, {100: "npn1"}


def test_report_to_pitch():
    # two_markers.lyrdb: Act.b in slot 0, pSD.b in slot 1
    slots, trials, singles = _trials([False, False, True, True])
    rows, single_rules, stray, _ = ps.results(
        case("two_markers.lyrdb"), slots, trials, singles, require=())
    (row,) = rows
    assert row["result"].pitch == 7010
    assert row["rules"] == ["pSD.b"]
    assert single_rules == {"npn1": []}
    assert stray == []


@pytest.mark.parametrize("name", ["does_not_exist.lyrdb", "garbled.lyrdb",
                                  "no_rules.lyrdb"])
def test_a_bad_report_never_gives_a_pitch(name):
    slots, trials, singles = _trials([True, True, True, True])
    with pytest.raises(ps.ReportError):
        ps.results(case(name), slots, trials, singles, require=())
