import itertools
import os
from pathlib import Path

import numpy as np
import pytest

from bottomrail import characterise, liberty
from bottomrail.characterise import (CELLS, CONSTRAINT_SLEWS, LOADS, SLEWS, CharacteriseError, Cell, Corner,
                                     Figures, Job, Run, Setup)

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
STOP = 400e-12                          # s
SAMPLES = 4001                          # 0.1 ps apart
START = 50e-12                          # s, input edge
INPUT_LEVELS = (2.8, 3.0)               # V, vdd - 0.2 to vdd at 3 V
OUTPUT_LOW, OUTPUT_HIGH = 2.04, 2.12    # V
CORNER = Corner("tt", "typ", "typ", "typ", 3.0, 27.0)
LATCH = CELLS["cml_latch_1"]
FOLLOWER = CELLS["cml_ef_1"]
MUX = CELLS["cml_mux2_1"]


def outcome(call, *args):
    """What a call returns, or the name of the exception it raises."""
    try:
        return call(*args)
    except Exception as error:
        return type(error).__name__


def miss(found, wanted):
    """Listed misses fail on one line without a traceback, because pytest spends a tenth of a second
    drawing the traceback of each."""
    if found != wanted:
        pytest.fail(f"got {found!r}, expected {wanted!r}", pytrace=False)


def times():
    return np.linspace(0.0, STOP, SAMPLES)


def wave(t, *corners):
    """Piecewise-linear wave through (time, value) corners."""
    corner_times, values = zip(*corners)
    return np.interp(t, corner_times, values)


def pulse(t, begin, end, charge):
    """Triangular current pulse carrying charge between begin and end."""
    peak = 2 * charge / (end - begin)
    return wave(t, (0.0, 0.0), (begin, 0.0), ((begin + end) / 2, peak), (end, 0.0), (STOP, 0.0))


# EDGE

def edge_waves(input_rising, output_rising, output_swing=OUTPUT_HIGH - OUTPUT_LOW):
    """The input ramps from 50 to 70 ps and drifts 20 mV past its drive level by 150 ps. The output ramps
    from 65 to 105 ps and overshoots by 5 mV at 120 ps before it settles."""
    t = times()
    low, high = INPUT_LEVELS
    first, last, drift = (low, high, 0.02) if input_rising else (high, low, -0.02)
    input_wave = wave(t, (0.0, first), (START, first), (70e-12, last), (150e-12, last + drift), (STOP, last + drift))
    begin, end = (OUTPUT_LOW, OUTPUT_LOW + output_swing) if output_rising else (OUTPUT_LOW + output_swing, OUTPUT_LOW)
    overshoot = 0.005 if output_rising else -0.005
    output_wave = wave(t, (0.0, begin), (65e-12, begin), (105e-12, end), (120e-12, end + overshoot),
                       (140e-12, end), (STOP, end))
    return t, input_wave, output_wave


@pytest.mark.parametrize("input_rising, output_rising", [(True, True), (False, False), (True, False), (False, True)],
                         ids=["rise to rise", "fall to fall", "rise to fall", "fall to rise"])
def test_edge_delay_and_transition(input_rising, output_rising):
    t, input_wave, output_wave = edge_waves(input_rising, output_rising)
    result = characterise.edge(t, input_wave, INPUT_LEVELS, input_rising, output_wave, START)

    # 50 % of the drive levels at 60 ps, 50 % of the output swing at 85 ps, 10 % at 69 ps and 90 % at 101 ps
    assert result["delay"] == pytest.approx(25e-12, abs=1e-18)
    assert result["transition"] == pytest.approx(32e-12, abs=1e-18)
    assert result["rising"] is output_rising
    assert result["swing"] == pytest.approx(OUTPUT_HIGH - OUTPUT_LOW)


@pytest.mark.parametrize("share, fails", [(0.0999, True), (0.1001, False)])
def test_edge_needs_a_tenth_of_the_input_swing(share, fails):
    t, input_wave, output_wave = edge_waves(True, True, output_swing=share * 0.2)
    if fails:
        with pytest.raises(CharacteriseError, match="no edge"):
            characterise.edge(t, input_wave, INPUT_LEVELS, True, output_wave, START)
    else:
        assert characterise.edge(t, input_wave, INPUT_LEVELS, True, output_wave, START)["delay"] == \
            pytest.approx(25e-12, abs=1e-18)


def test_edge_fails_on_an_input_moving_the_other_way():
    t, input_wave, output_wave = edge_waves(False, True)
    with pytest.raises(CharacteriseError, match="rising crossing"):
        characterise.edge(t, input_wave, INPUT_LEVELS, True, output_wave, START)


def test_edge_fails_on_an_input_short_of_its_threshold():
    t, _, output_wave = edge_waves(True, True)
    input_wave = wave(t, (0.0, 2.8), (START, 2.8), (70e-12, 2.899), (STOP, 2.899))
    with pytest.raises(CharacteriseError, match="no rising crossing"):
        characterise.edge(t, input_wave, INPUT_LEVELS, True, output_wave, START)


# edge takes the swing to the last sample, so it always passes its own 90 % level. The level is
# checked here on an output that stops short of the 90 % level of a swing it does not finish.
@pytest.mark.parametrize("reached, fails", [(0.899, True), (0.901, False)])
def test_crossing_of_the_90_percent_level(reached, fails):
    t = times()
    swing = OUTPUT_HIGH - OUTPUT_LOW
    output_wave = wave(t, (0.0, OUTPUT_LOW), (65e-12, OUTPUT_LOW), (105e-12, OUTPUT_LOW + reached * swing),
                       (STOP, OUTPUT_LOW + reached * swing))
    low = characterise.crossing(t, output_wave, OUTPUT_LOW + 0.1 * swing, START, 1)
    if fails:
        with pytest.raises(CharacteriseError, match="no rising crossing"):
            characterise.crossing(t, output_wave, OUTPUT_LOW + 0.9 * swing, low, 1)
    else:
        assert characterise.crossing(t, output_wave, OUTPUT_LOW + 0.9 * swing, low, 1) > low


@pytest.mark.parametrize("before_end, step, fails", [
    (25e-12, 0.0099, False), (25e-12, 0.0101, True), (25e-12, -0.0101, True),
    (55e-12, 0.5, False), (45e-12, 0.5, True)])
def test_settled_allows_one_percent_over_the_last_50_ps(before_end, step, fails):
    t = times()
    swing = 0.2
    v = np.where(t < STOP - before_end, OUTPUT_LOW, OUTPUT_LOW + step * swing)
    if fails:
        with pytest.raises(CharacteriseError, match="still moves"):
            characterise.settled(t, v, swing)
    else:
        assert characterise.settled(t, v, swing) == OUTPUT_LOW + step * swing


# TABLES

def table_values(base):
    """A grid table whose rows step by 0.01 and columns by 0.001, so a transposed table shows."""
    return base + 0.01 * np.arange(len(SLEWS))[:, None] + 0.001 * np.arange(len(LOADS))[None, :]


BASES = {True: dict(delay=1.0, transition=2.0, energy=3.0), False: dict(delay=4.0, transition=5.0, energy=6.0)}


def edge_results(order):
    """One result per grid point of Y, rising and falling, inserted in the given order of edges."""
    results = {}
    for rising in order:
        tables = {name: table_values(base) for name, base in BASES[rising].items()}
        for (row, slew), (column, load) in itertools.product(enumerate(SLEWS), enumerate(LOADS)):
            results[("Y", rising, slew, load)] = [dict(delay=tables["delay"][row, column],
                                                       transition=tables["transition"][row, column],
                                                       energy=tables["energy"][row, column] * 1e-12)]
    return results


@pytest.mark.parametrize("order", [(True, False), (False, True)], ids=["rise first", "fall first"])
def test_arc_and_energy_tables_keep_rise_and_fall_apart(order):
    arcs = characterise.arc_tables(edge_results(order))
    energies = characterise.energy_tables(edge_results(order))
    assert sorted(arcs) == [("Y", "fall"), ("Y", "rise")]
    for rising, edge_name in ((True, "rise"), (False, "fall")):
        assert np.array_equal(arcs[("Y", edge_name)]["delay"], table_values(BASES[rising]["delay"]))
        assert np.array_equal(arcs[("Y", edge_name)]["transition"], table_values(BASES[rising]["transition"]))
        assert energies[("Y", edge_name)] == pytest.approx(table_values(BASES[rising]["energy"]), rel=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["slower last", "slower first"])
@pytest.mark.parametrize("name", ["delay", "transition"])
def test_arc_tables_take_the_slowest_side_state(name, order):
    results = edge_results((True, False))
    key = ("Y", True, SLEWS[1], LOADS[2])
    faster = results[key][0]
    slower = dict(faster, **{name: faster[name] + 0.5})
    results[key] = [(faster, slower)[index] for index in order]
    table = characterise.arc_tables(results)[("Y", "rise")]
    other = "transition" if name == "delay" else "delay"
    assert table[name][1, 2] == slower[name]
    assert table[other][1, 2] == faster[other]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["larger last", "larger first"])
def test_energy_tables_take_the_largest_side_state(order):
    results = edge_results((True, False))
    key = ("Y", False, SLEWS[2], LOADS[0])
    smaller = results[key][0]
    larger = dict(smaller, energy=smaller["energy"] + 0.5e-12)
    results[key] = [(smaller, larger)[index] for index in order]
    assert characterise.energy_tables(results)[("Y", "fall")][2, 0] == pytest.approx(larger["energy"] * 1e12)


def test_arc_tables_fail_on_a_missing_grid_point():
    results = edge_results((True, False))
    del results[("Y", False, SLEWS[3], LOADS[0])]
    with pytest.raises(CharacteriseError, match="no value at some grid point"):
        characterise.arc_tables(results)


def test_arc_tables_fail_on_a_grid_point_without_runs():
    results = edge_results((True, False))
    results[("Y", True, SLEWS[0], LOADS[3])] = []
    with pytest.raises(CharacteriseError, match="no value"):
        characterise.arc_tables(results)


def test_energy_tables_fail_on_a_missing_grid_point():
    results = edge_results((True, False))
    del results[("Y", False, SLEWS[3], LOADS[0])]
    found = outcome(characterise.energy_tables, results)
    miss("tables" if isinstance(found, dict) else found, "CharacteriseError")


def test_worst():
    assert characterise.worst([1.0, 3.0, 2.0]) == 3.0
    assert characterise.worst([3.0, 1.0]) == 3.0
    with pytest.raises(CharacteriseError, match="no value"):
        characterise.worst([])


# CONSTRAINT SEARCH

OFFSETS = [index * 1e-12 for index in range(-4, 5)]


@pytest.mark.parametrize("outcomes, bracket", [
    ([-1, -1, -1, 1, 1, 1, 1, 1, 1], (2, 3)),
    ([-1, -1, 0, 0, 1, 1, 1, 1, 1], (1, 4)),
    ([-1, 1, 1, 1, 1, 1, 1, 1, 1], (0, 1)),
    ([-1, -1, -1, -1, -1, -1, -1, -1, 1], (7, 8))],
    ids=["clean", "unsettled at the change", "change after the first", "change before the last"])
def test_boundary_brackets_the_change(outcomes, bracket):
    assert characterise.boundary(OFFSETS, outcomes) == (OFFSETS[bracket[0]], OFFSETS[bracket[1]])


@pytest.mark.parametrize("outcomes", [
    [1, 1, 1, 1, 1, 1, 1, 1, 1],
    [-1, -1, -1, -1, -1, -1, -1, -1, -1],
    [0, 0, 0, 0, 0, 0, 0, 0, 0],
    [0, -1, -1, -1, 1, 1, 1, 1, 1],
    [-1, -1, -1, -1, 1, 1, 1, 1, 0],
    [-1, -1, 1, 1, -1, -1, 1, 1, 1],
    [1, 1, 1, 1, -1, -1, -1, -1, -1]],
    ids=["kept from the first offset", "lost to the last offset", "never settled", "unsettled first",
         "unsettled last", "kept then lost", "reversed"])
def test_boundary_fails(outcomes):
    with pytest.raises(CharacteriseError):
        characterise.boundary(OFFSETS, outcomes)


def test_boundary_fails_on_an_unsettled_run_away_from_the_change():
    between_losses = [-1, 0, -1, -1, 1, 1, 1, 1, 1]
    between_keeps = [-1, -1, -1, 1, 1, 0, 1, 1, 1]
    miss([outcome(characterise.boundary, OFFSETS, outcomes) for outcomes in (between_losses, between_keeps)],
         ["CharacteriseError"] * 2)


def latch_vectors(q, q_n):
    return {"v(q)": np.asarray(q, float), "v(q_n)": np.asarray(q_n, float)}


@pytest.mark.parametrize("keep", [True, False])
@pytest.mark.parametrize("difference, outcome", [(0.1001, 1), (0.0999, 0), (-0.0999, 0), (-0.1001, -1)])
def test_stored_needs_half_the_swing_at_the_right_sign(keep, difference, outcome):
    final = difference if keep else -difference
    vectors = latch_vectors([2.86, 2.86 + final], [2.86, 2.86])
    assert characterise.stored(np.array([0.0, 1e-10]), vectors, LATCH, keep, 0.2) == outcome


@pytest.mark.parametrize("moving", ["q", "q_n"])
@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("share, outcome", [(0.4999, 1), (0.5001, -1)])
def test_stood_allows_a_held_output_half_its_swing(moving, direction, share, outcome):
    t = np.array([0.0, 1e-10, 2e-10, 3e-10])
    levels = {"q": 2.96, "q_n": 2.86}
    waves = {name: [level] * 4 for name, level in levels.items()}
    waves[moving][2] += direction * share * 0.1
    assert characterise.stood(t, latch_vectors(waves["q"], waves["q_n"]), LATCH) == outcome


def test_stood_fails_on_equal_outputs():
    with pytest.raises(CharacteriseError, match="equal outputs"):
        characterise.stood(np.array([0.0, 1e-10]), latch_vectors([2.9, 2.96], [2.9, 2.86]), LATCH)


# MAXIMUM RATE

RATES = [10e9, 20e9, 30e9, 40e9]


@pytest.mark.parametrize("shares, rate", [
    ([0.95, 0.9, 0.7, 0.5], 25e9),
    ([0.9, 0.8001, 0.7999, 0.5], 25e9),
    ([0.9, 0.85, 0.8, 0.6], 30e9),
    ([0.85, 0.7, 0.9, 0.5], 13.333333333e9)])
def test_maximum_rate_interpolates_around_the_share(shares, rate):
    assert characterise.maximum_rate(RATES, shares) == pytest.approx(rate)


def test_maximum_rate_is_none_when_every_rate_keeps_more():
    assert characterise.maximum_rate(RATES, [0.95, 0.9, 0.85, 0.8]) is None


@pytest.mark.parametrize("rates, shares", [
    (RATES, [0.7999, 0.9, 0.9, 0.9]),
    ([10e9, 30e9, 20e9, 40e9], [0.95, 0.9, 0.7, 0.5]),
    ([10e9, 20e9, 20e9, 40e9], [0.95, 0.9, 0.7, 0.5]),
    (RATES, [0.95, 0.9, 0.7]),
    (RATES[:3], [0.95, 0.9, 0.7, 0.5]),
    (RATES[:1], [0.95])],
    ids=["lowest under the share", "rates out of order", "rate twice", "fewer shares", "more shares",
         "one rate"])
def test_maximum_rate_fails(rates, shares):
    with pytest.raises(CharacteriseError):
        characterise.maximum_rate(rates, shares)


# PIN CAPACITANCE, ENERGY AND STATIC POWER

@pytest.mark.parametrize("charge", [3e-15, -3e-15], ids=["into the pin", "out of the pin"])
def test_charge_capacitance_removes_the_dc_before_and_after(charge):
    t = times()
    edge_start, length = START, 50e-12
    dc = np.where(t < edge_start + length / 2, 10e-6, 14e-6)
    current = dc + pulse(t, 55e-12, 95e-12, charge)
    vectors = {"i(vd)": -current}
    levels = {"D": INPUT_LEVELS}
    value = characterise.charge_capacitance(t, vectors, "D", levels, edge_start, length)
    assert value == pytest.approx(abs(charge) / 0.2, rel=1e-9, abs=0)


def supply_vectors(t):
    """VCC draws 5 mA and a 0.2 pC pulse at 60 to 100 ps, the drive of A 1 uA and a 1 fC pulse."""
    return {"i(vvcc)": -(5e-3 + pulse(t, 60e-12, 100e-12, 0.2e-12)),
            "v(a)": np.full(t.size, 2.9),
            "i(va)": -(1e-6 + pulse(t, 55e-12, 75e-12, 1e-15))}


def test_static_power_of_the_supply_and_drives_over_the_last_50_ps():
    t = times()
    vectors = supply_vectors(t)
    vectors["i(vvcc)"] = np.where(t < STOP - 55e-12, -7e-3, vectors["i(vvcc)"])
    assert characterise.static_power(t, vectors, ["A"], 3.0) == pytest.approx(3.0 * 5e-3 + 2.9 * 1e-6, rel=1e-9)


def test_energy_beyond_the_static_power():
    t = times()
    vectors = supply_vectors(t)
    static = characterise.static_power(t, vectors, ["A"], 3.0)
    value = characterise.energy(t, vectors, ["A"], 3.0, {}, START, t[-1], static)
    assert value == pytest.approx(3.0 * 0.2e-12 + 2.9 * 1e-15, rel=1e-9, abs=0)


def test_energy_and_static_power_fail_without_samples():
    t = np.array([0.0, 100e-12, 400e-12])
    vectors = supply_vectors(t)
    with pytest.raises(CharacteriseError, match="too few samples"):
        characterise.static_power(t, vectors, ["A"], 3.0)
    with pytest.raises(CharacteriseError, match="no samples"):
        characterise.energy(t, vectors, ["A"], 3.0, {}, 150e-12, 300e-12, 0.0)


def test_energy_fails_on_a_missing_vector():
    t = times()
    vectors = supply_vectors(t)
    del vectors["i(va)"]
    with pytest.raises(CharacteriseError, match="no vector i\\(va\\)"):
        characterise.energy(t, vectors, ["A"], 3.0, {}, START, t[-1], 0.0)


# LOGIC

def state_set(states):
    return {frozenset(state.items()) for state in states}


def test_mux_function():
    for d0, d1, s in itertools.product((False, True), repeat=3):
        assert characterise.evaluate(MUX.logic, {"D0": d0, "D1": d1, "S": s}) == (d1 if s else d0)


def test_mux_side_states_and_senses():
    expected = {"D0": [{"D1": False, "S": False}, {"D1": True, "S": False}],
                "D1": [{"D0": False, "S": True}, {"D0": True, "S": True}],
                "S": [{"D0": False, "D1": True}, {"D0": True, "D1": False}]}
    for pin, states in expected.items():
        found = characterise.sensitising_states(MUX, pin)
        assert len(found) == len(states)
        assert state_set(found) == state_set(states)
    assert [characterise.sense(MUX, pin) for pin in ("D0", "D1", "S")] == \
        ["positive_unate", "positive_unate", "non_unate"]


def test_sense_of_an_inverted_input_and_an_input_without_effect():
    cell = Cell("inverting", inputs=("A", "B", "C"), output="Y", logic="B | !A")
    assert characterise.sensitising_states(cell, "A") == [{"B": False, "C": False}, {"B": False, "C": True}]
    assert [characterise.sense(cell, pin) for pin in ("A", "B")] == ["negative_unate", "positive_unate"]
    with pytest.raises(CharacteriseError, match="never follows C"):
        characterise.sense(cell, "C")


def test_evaluate_a_function_that_begins_with_an_inversion():
    miss([outcome(characterise.evaluate, logic, {"A": False, "B": False}) for logic in ("!A", "!A & B", "!(A | B)")],
         [True, False, True])


@pytest.mark.parametrize("logic", ["A & C", "A & B & C & D"])
def test_evaluate_fails_on_an_unknown_name(logic):
    with pytest.raises(CharacteriseError, match="is not an input"):
        characterise.evaluate(logic, {"A": True, "B": False})


@pytest.mark.parametrize("logic", ["A &", "(A | B", "A | B)", "A $ B", "A + B", "", "!"])
def test_evaluate_fails_on_a_garbled_function(logic):
    with pytest.raises(CharacteriseError):
        characterise.evaluate(logic, {"A": True, "B": False})


def test_evaluate_fails_on_names_without_an_operator():
    miss(outcome(characterise.evaluate, "A B", {"A": True, "B": False}), "CharacteriseError")


def test_evaluate_xor_of_three_inputs():
    states = list(itertools.product((False, True), repeat=3))
    miss([outcome(characterise.evaluate, "A ^ B ^ C", dict(zip("ABC", state))) for state in states],
         [a ^ b ^ c for a, b, c in states])


def test_evaluate_xor_with_an_inverted_operand():
    states = list(itertools.product((False, True), repeat=2))
    miss([outcome(characterise.evaluate, "A ^ !B", dict(zip("AB", state))) for state in states],
         [a == b for a, b in states])


# LEVELS

@pytest.mark.parametrize("text, value", [
    ("vdd - 0.2", 2.8), ("vdd", 3.0), (2.5, 2.5), (3, 3.0), ("2.85", 2.85), ("-(vdd / 2) + 2 * 0.5", -0.5),
    ("+vdd * 0.5 - 1.1", 0.4)])
def test_level(text, value):
    assert characterise.level(text, 3.0) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abs(vdd)", "vdd - offset", "'vdd'", "'2.8'", "vdd -", "vdd ** 2", "vdd // 2",
                                  "[vdd]", "vdd if vdd else 0", "", "vdd.real"])
def test_level_fails_on_anything_but_arithmetic_in_vdd(text):
    with pytest.raises(CharacteriseError, match="not an expression in vdd"):
        characterise.level(text, 3.0)


def test_level_fails_on_a_boolean():
    miss(outcome(characterise.level, True, 3.0), "CharacteriseError")


def test_level_fails_on_a_division_by_zero():
    miss(outcome(characterise.level, "vdd / 0", 3.0), "CharacteriseError")


# NGSPICE OUTPUT

SIGNALS = ["v(a)", "v(y)"]


def write_wrdata(path, signals, stop, count=20, edit=None):
    lines = []
    for time in np.linspace(0.0, stop, count):
        lines.append(" ".join(f"{time:.9e} {index * 0.1 + 2.0:.6e}" for index in range(len(signals))))
    if edit:
        lines = edit(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_run_reads_a_whole_run(tmp_path):
    path = write_wrdata(tmp_path / "run0.txt", SIGNALS, 19e-12)
    t, vectors = characterise.read_run(path, SIGNALS, Run({}, {}, 19e-12))
    assert t[-1] == pytest.approx(19e-12, rel=1e-9, abs=0)
    assert sorted(vectors) == sorted(SIGNALS)
    assert vectors["v(y)"][0] == pytest.approx(2.1)


def garble_word(lines):
    return lines[:5] + [lines[5].replace("2.000000e+00", "2.0O0000e+00", 1)] + lines[6:]


def drop_column(lines):
    return lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:]


@pytest.mark.parametrize("edit, stop, message", [
    (garble_word, 19e-12, "not a number"),
    (drop_column, 19e-12, "3 columns"),
    (None, 19.1e-12, "before"),
    (lambda lines: [], 19e-12, "empty")],
    ids=["word", "columns", "ends early", "empty"])
def test_read_run_fails_on_a_garbled_or_short_file(tmp_path, edit, stop, message):
    path = write_wrdata(tmp_path / "run0.txt", SIGNALS, 19e-12, edit=edit)
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_run(path, SIGNALS, Run({}, {}, stop))


def test_read_run_fails_on_a_missing_file(tmp_path):
    with pytest.raises(CharacteriseError, match="no wrdata file"):
        characterise.read_run(tmp_path / "run0.txt", SIGNALS, Run({}, {}, 19e-12))


@pytest.fixture
def job(tmp_path):
    levels = {"A": INPUT_LEVELS, "A_N": INPUT_LEVELS}
    configured = Setup(CORNER, levels, "", ("A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"),
                       (tmp_path / "netlists" / "cml_ef_1.spice",))
    run = characterise.edge_run(FOLLOWER, levels, "A", True, {}, SLEWS[0], LOADS[0])
    return Job(FOLLOWER, configured, [run], tmp_path / "run", "fake ngspice")


def fake_ngspice(tmp_path, monkeypatch, job, body):
    """An ngspice first on PATH that runs body; $GOOD names a whole wrdata file of the job's run."""
    _, signals = characterise.deck_text(job.cell, job.configured, job.runs, job.title)
    good = write_wrdata(tmp_path / "good.txt", signals, job.runs[0].stop, count=40)
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nGOOD='{good}'\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_simulate_with_a_fake_ngspice_that_runs(tmp_path, monkeypatch, job):
    fake_ngspice(tmp_path, monkeypatch, job, 'cp "$GOOD" run0.txt\nexit 0')
    (t, vectors), = characterise.simulate(job)
    assert t[-1] >= job.runs[0].stop
    assert "i(vvcc)" in vectors
    assert (job.folder / ".spiceinit").is_file()


@pytest.mark.parametrize("body, message", [
    ('cp "$GOOD" run0.txt\necho "Circuit: cml_ef_1"\nexit 1', "exited with 1"),
    ('cp "$GOOD" run0.txt\necho "Error: unknown subckt cml_ef_1"\nexit 0', "unknown subckt"),
    ('cp "$GOOD" run0.txt\necho "Error: unknown subckt cml_ef_1" >&2\nexit 0', "in stderr.log"),
    ('echo "Circuit: cml_ef_1"\nexit 0', "no wrdata file")],
    ids=["exit 1", "error on stdout", "error on stderr", "no wrdata"])
def test_simulate_fails(tmp_path, monkeypatch, job, body, message):
    fake_ngspice(tmp_path, monkeypatch, job, body)
    with pytest.raises(CharacteriseError, match=message):
        characterise.simulate(job)


def test_simulate_fails_without_ngspice(tmp_path, monkeypatch, job):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(CharacteriseError, match="ngspice not found"):
        characterise.simulate(job)


def test_printed_reads_one_value():
    text = "Circuit: cml_bias at tt\n\ncapacitance = 1.234560e-14\n"
    assert characterise.printed(text, "capacitance", "deck") == 1.23456e-14


@pytest.mark.parametrize("text, message", [
    ("Circuit: cml_bias at tt\n", "0 values"),
    ("capacitance = 1.2e-14\ncapacitance = 1.3e-14\n", "2 values"),
    ("capacitance = 1.2e-l4\n", "not a number"),
    ("capacitance = nan\n", "not finite"),
    ("capacitance = -inf\n", "not finite")],
    ids=["none", "two", "word", "nan", "infinite"])
def test_printed_fails(text, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.printed(text, "capacitance", "deck")


# LIBERTY

def test_lef_area():
    assert characterise.lef_area("one_size", CASES) == 483.84


@pytest.mark.parametrize("name, message", [("no_size", "0 SIZE"), ("two_sizes", "2 SIZE"), ("bad_size", "not a size"),
                                           ("absent", "missing")])
def test_lef_area_fails(name, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.lef_area(name, CASES)


def cell_figures(cell, senses, capacitance, leakage, bases):
    """Figures of a cell whose every table has a base of its own, 0.1 apart."""
    arcs, energies = {}, {}
    for pin in senses:
        arcs[pin], energies[pin] = {}, {}
        for output, edge_name in itertools.product(cell.outputs, ("rise", "fall")):
            arcs[pin][(output, edge_name)] = {"delay": table_values(next(bases)) * 1e-9,
                                              "transition": table_values(next(bases)) * 1e-9}
            energies[pin][(output, edge_name)] = table_values(next(bases))
    return Figures(cell.name, CORNER.name, area=483.84, arcs=arcs, senses=dict(senses), energies=energies,
                   capacitance=capacitance, leakage=leakage)


def library_figures():
    bases = (0.1 * index for index in itertools.count(1))
    follower = cell_figures(FOLLOWER, {"A": "positive_unate"}, {"A": 0.0031, "A_N": 0.0032, "VB": 0.0005},
                            {"A": 2400.0, "!A": 2401.5}, bases)
    latch = cell_figures(LATCH, {"D": "positive_unate", "CLK": "non_unate"},
                         {"D": 0.0041, "D_N": 0.0042, "CLK": 0.0051, "CLK_N": 0.0052, "VB": 0.0006},
                         {"CLK & D": 3100.0, "CLK & !D": 3101.0, "!CLK & D": 3102.0, "!CLK & !D": 3099.0}, bases)
    keys = itertools.product(("setup", "hold"), (True, False), CONSTRAINT_SLEWS, CONSTRAINT_SLEWS)
    latch.constraints = {key: 0.001 * index - 0.008 for index, key in enumerate(keys)}
    return follower, latch


def written_library(tmp_path, figures):
    path = tmp_path / "bottomrail_tt.lib"
    path.write_text(characterise.liberty_text(CORNER, figures))
    return liberty.read(path)


def test_liberty_of_a_follower(tmp_path):
    follower, latch = library_figures()
    cell = written_library(tmp_path, [follower, latch]).cells["cml_ef_1"]
    assert cell.area == 483.84
    assert cell.leakage == 2401.5
    assert [(entry.when, entry.value) for entry in cell.leakages] == [("A", 2400.0), ("!A", 2401.5)]
    assert {name: pin.capacitance for name, pin in cell.pins.items() if pin.direction == "input"} == \
        {"A": 0.0031, "A_N": 0.0032, "VB": 0.0005}
    assert (cell.pins["Y"].function, cell.pins["Y_N"].function) == ("A", "!(A)")
    for output, timing_sense in (("Y", "positive_unate"), ("Y_N", "negative_unate")):
        timing, = cell.pins[output].timings
        assert (timing.related_pin, timing.timing_type, timing.timing_sense) == ("A", "combinational", timing_sense)
        for edge_name in ("rise", "fall"):
            arc = follower.arcs["A"][(output, edge_name)]
            assert timing.tables[f"cell_{edge_name}"].values == pytest.approx(arc["delay"] * 1e9, rel=1e-9)
            assert timing.tables[f"{edge_name}_transition"].values == pytest.approx(arc["transition"] * 1e9, rel=1e-9)
    power, = cell.pins["Y"].internal_powers
    assert power.related_pin == "A"
    for edge_name in ("rise", "fall"):
        assert power.tables[f"{edge_name}_power"].values == pytest.approx(follower.energies["A"][("Y", edge_name)],
                                                                          rel=1e-9)
    assert cell.pins["Y_N"].internal_powers == []


def test_liberty_of_a_latch(tmp_path):
    follower, latch = library_figures()
    written = written_library(tmp_path, [follower, latch])
    cell = written.cells["cml_latch_1"]
    assert written.templates["constraint_template"].indices[0].tolist() == list(CONSTRAINT_SLEWS)
    assert [(group.names, group.enable, group.data_in) for group in cell.latches] == [(["IQ", "IQN"], "CLK", "D")]
    assert cell.pins["CLK"].clock and not cell.pins["D"].clock
    assert cell.leakage == 3102.0
    assert (cell.pins["Q"].function, cell.pins["Q_N"].function) == ("IQ", "IQN")

    # CONSTRAINTS
    setup, hold = cell.pins["D"].timings
    for timing, kind in ((setup, "setup"), (hold, "hold")):
        assert (timing.related_pin, timing.timing_type) == ("CLK", f"{kind}_falling")
        for rising, group in ((True, "rise_constraint"), (False, "fall_constraint")):
            expected = [[latch.constraints[(kind, rising, clock, data)] for data in CONSTRAINT_SLEWS]
                        for clock in CONSTRAINT_SLEWS]
            assert timing.tables[group].values == pytest.approx(np.array(expected), rel=1e-9)

    # ARCS AND POWER
    for output in ("Q", "Q_N"):
        timings = {timing.related_pin: timing for timing in cell.pins[output].timings}
        assert sorted(timings) == ["CLK", "D"]
        assert timings["CLK"].timing_type == "rising_edge"
        assert timings["CLK"].timing_sense == "non_unate"
        assert timings["D"].timing_sense == ("positive_unate" if output == "Q" else "negative_unate")
        for pin, edge_name in itertools.product(("D", "CLK"), ("rise", "fall")):
            assert timings[pin].tables[f"cell_{edge_name}"].values == \
                pytest.approx(latch.arcs[pin][(output, edge_name)]["delay"] * 1e9, rel=1e-9)
    powers = {power.related_pin: power for power in cell.pins["Q"].internal_powers}
    assert sorted(powers) == ["CLK", "D"]
    assert powers["CLK"].tables["fall_power"].values == pytest.approx(latch.energies["CLK"][("Q", "fall")], rel=1e-9)
    assert cell.pins["Q_N"].internal_powers == []


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_liberty_fails_on_a_value_that_is_not_finite(value):
    follower, latch = library_figures()
    latch.energies["D"][("Q", "rise")][1, 2] = value
    with pytest.raises(CharacteriseError, match="not finite"):
        characterise.liberty_text(CORNER, [follower, latch])


def test_liberty_fails_on_a_leakage_that_is_not_finite():
    follower, latch = library_figures()
    follower.leakage["!A"] = np.inf
    with pytest.raises(CharacteriseError, match="not finite"):
        characterise.liberty_text(CORNER, [follower, latch])


# FLIP-FLOP RUNS

FLOP = CELLS["cml_dff_1"]
FLOP_LEVELS = {"D": (2.8, 3.0), "D_N": (2.8, 3.0), "CLK": (1.9, 2.1), "CLK_N": (1.9, 2.1)}


def mid_crossings(points, low, high):
    """Times at which a piecewise-linear drive passes the middle of its levels, with their direction."""
    middle = (low + high) / 2
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - middle) * (v1 - middle) < 0:
            found.append((t0 + (middle - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("clock_slew, data_slew", [(0.01, 0.04), (0.04, 0.01)])
def test_flop_constraint_run_places_the_data_at_its_offset(kind, rising, clock_slew, data_slew):
    offset = 7e-12
    run = characterise.flop_constraint_run(FLOP, FLOP_LEVELS, kind, rising, offset, clock_slew, data_slew)
    clock = mid_crossings(run.drives["CLK"], *FLOP_LEVELS["CLK"])
    data = mid_crossings(run.drives["D"], *FLOP_LEVELS["D"])
    assert [direction for _, direction in clock] == [1, -1, 1]
    assert [direction for _, direction in data] == [1 if rising else -1]
    closing, moved = clock[-1][0], data[0][0]
    assert (closing - moved if kind == "setup" else moved - closing) == pytest.approx(offset, abs=1e-15)
    assert run.meta["keep"] is (rising if kind == "setup" else not rising)
    assert clock[1][0] < run.meta["ready"] <= closing


@pytest.mark.parametrize("rising_q", [True, False])
def test_flop_clock_run_changes_the_data_with_the_clock_low(rising_q):
    run = characterise.flop_clock_run(FLOP, FLOP_LEVELS, rising_q, 0.015, 0.004)
    clock = mid_crossings(run.drives["CLK"], *FLOP_LEVELS["CLK"])
    data = mid_crossings(run.drives["D"], *FLOP_LEVELS["D"])
    assert [direction for _, direction in clock] == [1, -1, 1]
    assert [direction for _, direction in data] == [1 if rising_q else -1]
    assert clock[1][0] < data[0][0] < clock[2][0]
    assert run.meta["edge"] < clock[2][0] < run.meta["edge"] + run.meta["length"]


def test_flop_pattern_clocks_half_a_bit_after_each_data_edge():
    rate = 40e9
    run = characterise.flop_pattern_run(FLOP, FLOP_LEVELS, rate)
    data = [time for time, _ in mid_crossings(run.drives["D"], *FLOP_LEVELS["D"])]
    rises = [time for time, direction in mid_crossings(run.drives["CLK"], *FLOP_LEVELS["CLK"]) if direction > 0]
    assert len(data) == len(rises) == characterise.RATE_BITS
    assert np.allclose(np.array(rises) - np.array(data), 0.5 / rate, rtol=1e-6, atol=0)


def test_flop_pattern_fails_when_a_clock_half_period_holds_no_edge():
    with pytest.raises(CharacteriseError, match="half period"):
        characterise.flop_pattern_run(FLOP, FLOP_LEVELS, 1 / (2 * characterise.ramp_length(characterise.RATE_SLEW)))


def test_capacitance_jobs_switch_the_pin_in_every_state_of_the_others(tmp_path):
    configured = characterise.Setup(Corner("tt", "typ", "typ", "typ", 3.0, 27.0), FLOP_LEVELS, "", (), ())
    jobs = characterise.capacitance_jobs(FLOP, configured, tmp_path, ["D"])
    assert [pin for pin, _ in jobs] == ["D"]
    runs = jobs[0][1].runs
    seen = {(run.meta["state"]["CLK"], run.meta["rising"]) for run in runs}
    assert seen == set(itertools.product((False, True), repeat=2))
    assert {run.meta["slew"] for run in runs} == {characterise.CAP_SLEW}
