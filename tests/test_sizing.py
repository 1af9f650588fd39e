import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from bottomrail import sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "sizing"
SCHEMATIC = sizing.Point("schematic", {cell: ROOT / "cells" / cell / f"{cell}.spice" for cell in sizing.CELLS})


def deck_text(tmp_path, corner="tt", mode="clock", **options):
    deck = sizing.write_deck(SCHEMATIC, corner, mode, tmp_path, **options)
    return deck.path.read_text()


def nets(text, name):
    line = next(line for line in text.splitlines() if line.split()[:1] == [name])
    words = line.split()
    ports = sizing.subckt_ports(ROOT / "cells" / words[-1] / f"{words[-1]}.spice", words[-1])
    return words[-1], dict(zip(ports, words[1:-1]))


def source(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name]).split(None, 3)[3]


# DECK COMPOSITION

def test_deck_includes_cells_and_reference(tmp_path):
    text = deck_text(tmp_path)
    includes = re.findall(r"^\.include (\S+)$", text, re.M)
    assert includes == [str(sizing.IREF)] + [str(SCHEMATIC.netlists[cell]) for cell in sizing.CELLS]
    assert text.splitlines()[0].startswith("Divide-by-2 of two extracted cml_latch_1")
    assert "XREF IREF VCC VEE iref_ref" in text.splitlines()
    assert nets(text, "XBIAS") == ("cml_bias", dict(IREF="IREF", VB="VB", VCC="VCC", VEE="VEE"))


def test_feedback_from_slave_to_master(tmp_path):
    text = deck_text(tmp_path)
    cell, master = nets(text, "XMASTER")
    assert cell == "cml_latch_1"
    assert (master["D"], master["D_N"]) == ("Q_N", "Q")
    cell, slave = nets(text, "XSLAVE")
    assert cell == "cml_latch_1"
    assert (slave["D"], slave["D_N"]) == (master["Q"], master["Q_N"])
    assert (slave["Q"], slave["Q_N"]) == ("Q", "Q_N")


def test_clock_pair_swapped_on_slave(tmp_path):
    text = deck_text(tmp_path)
    master, slave = nets(text, "XMASTER")[1], nets(text, "XSLAVE")[1]
    assert (master["CLK"], master["CLK_N"]) == ("CLK", "CLK_N")
    assert (slave["CLK"], slave["CLK_N"]) == ("CLK_N", "CLK")


def test_output_drives_load_cells(tmp_path):
    text = deck_text(tmp_path)
    cell, follower = nets(text, "XEF")
    assert cell == "cml_ef_1" and (follower["A"], follower["A_N"]) == ("Q", "Q_N")
    cell, load = nets(text, "XLOAD")
    assert cell == "cml_latch_1" and (load["D"], load["D_N"]) == ("Q", "Q_N")
    assert float(source(text, "VLCK")) == pytest.approx(3.0 - 0.9)
    assert float(source(text, "VLCK_N")) == pytest.approx(3.0 - 1.1)
    for name in ("XMASTER", "XSLAVE", "XEF", "XLOAD"):
        assert nets(text, name)[1]["VB"] == "VB"


@pytest.mark.parametrize("corner, vdd, models, temp", [("tt", 3.0, ("hbt_typ", "res_typ"), "27"),
                                                       ("slow", 2.85, ("hbt_wcs", "res_wcs"), "105")])
def test_clock_at_l2_common_mode(tmp_path, corner, vdd, models, temp):
    text = deck_text(tmp_path, corner, frequency=10e9)
    assert source(text, "VCLK") == f"SIN({vdd - 1.0:g} 0.1 1e+10 0 0 0)"
    assert source(text, "VCLK_N") == f"SIN({vdd - 1.0:g} 0.1 1e+10 0 0 180)"
    assert float(source(text, "VCC")) == vdd
    assert [line.split()[-1] for line in text.splitlines() if line.startswith(".lib ")] == list(models)
    assert f".temp {temp}" in text.splitlines()


def test_free_mode_holds_clock_at_common_mode(tmp_path):
    text = deck_text(tmp_path, "slow", "free")
    assert float(source(text, "VCLK")) == pytest.approx(1.85)
    assert float(source(text, "VCLK_N")) == pytest.approx(1.85)


def test_transient_control(tmp_path):
    deck = sizing.write_deck(SCHEMATIC, "tt", "clock", tmp_path, frequency=5e9)
    lines = deck.path.read_text().splitlines()
    assert "set num_threads = 1" in lines
    assert f"tran 5e-13 {1e-9 + 12 / 2.5e9:g} 1e-09 5e-13" in lines
    assert "wrdata wave.txt v(q) v(q_n) v(clk) v(clk_n) i(vidiv)" in lines
    assert (deck.folder / ".spiceinit").is_file()


def test_free_window_holds_twelve_periods_at_floor():
    assert sizing.window("free", 0.0) == pytest.approx(1e-9 + 12 / sizing.FREE_FLOOR)


def test_clock_window_rounds_up_to_the_step():
    # 1 ns + 24 / 7 GHz is 8857.14 steps
    assert sizing.window("clock", 7e9) == 8858 * sizing.MAX_STEP
    # 1 ns + 24 / 12 GHz is 6000 steps, and 6000.000000000001 in floating point
    assert sizing.window("clock", 12e9) == 6000 * sizing.MAX_STEP


# BAD INPUTS

def test_missing_netlist_named(tmp_path):
    missing = tmp_path / "cml_ef_1.spice"
    point = sizing.Point("gap", dict(SCHEMATIC.netlists, cml_ef_1=missing))
    with pytest.raises(sizing.SizingError, match=re.escape(str(missing))):
        sizing.write_deck(point, "tt", "free", tmp_path)


def test_netlist_without_cell_fails(tmp_path):
    point = sizing.Point("gap", dict(SCHEMATIC.netlists, cml_ef_1=CASES / "rc.cir"))
    with pytest.raises(sizing.SizingError, match="no .subckt cml_ef_1"):
        sizing.write_deck(point, "tt", "free", tmp_path)


def test_port_order_differing_from_schematic_fails(tmp_path):
    point = sizing.Point("swapped", dict(SCHEMATIC.netlists, cml_latch_1=CASES / "cml_latch_1_ports_swapped.spice"))
    with pytest.raises(sizing.SizingError, match="cml_latch_1_ports_swapped.spice: ports"):
        sizing.write_deck(point, "tt", "free", tmp_path)


def test_unknown_corner_named_with_file(tmp_path):
    with pytest.raises(sizing.SizingError, match=r"corner 'ff' not defined in .*signoff/cells.toml"):
        sizing.write_deck(SCHEMATIC, "ff", "free", tmp_path)


def test_unknown_mode_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="mode 'step' unknown"):
        sizing.write_deck(SCHEMATIC, "tt", "step", tmp_path)


def test_clock_without_frequency_fails(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.write_deck(SCHEMATIC, "tt", "clock", tmp_path, frequency=0.0)


def test_missing_kit_named(tmp_path):
    with pytest.raises(sizing.SizingError, match="cornerHBT.lib missing"):
        sizing.write_deck(SCHEMATIC, "tt", "free", tmp_path, pdk_root=str(tmp_path / "nokit"))


# WRDATA CHECK

def wave_deck(tmp_path, rows, start_time=None, stop_time=None, columns=10, start=1e-9,
              stop=1e-9 + 100 * sizing.MAX_STEP):
    times = np.linspace(start if start_time is None else start_time, stop if stop_time is None else stop_time, rows)
    table = np.column_stack([times if column % 2 == 0 else np.full(rows, 2.9) for column in range(columns)])
    np.savetxt(tmp_path / sizing.WAVE, table)
    return sizing.Deck("case", tmp_path, "clock", stop, start)


def test_wave_at_least_rows_passes(tmp_path):
    assert sizing.check_wave(wave_deck(tmp_path, 100)) == 100


def test_wave_one_row_short_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="99 points, at least 100 needed"):
        sizing.check_wave(wave_deck(tmp_path, 99))


def test_wave_ending_early_fails(tmp_path):
    stop = 1e-9 + 100 * sizing.MAX_STEP
    with pytest.raises(sizing.SizingError, match="spans"):
        sizing.check_wave(wave_deck(tmp_path, 200, stop_time=stop - 1e-15))


def test_wave_starting_late_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="spans"):
        sizing.check_wave(wave_deck(tmp_path, 200, start_time=1e-9 + 1.01 * sizing.MAX_STEP))


def test_wave_starting_within_a_step_passes(tmp_path):
    assert sizing.check_wave(wave_deck(tmp_path, 200, start_time=1e-9 + 0.99 * sizing.MAX_STEP)) == 200


def test_wave_missing_column_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="9 columns, 10 expected"):
        sizing.check_wave(wave_deck(tmp_path, 100, columns=9))


def test_wave_not_a_number_fails(tmp_path):
    deck = wave_deck(tmp_path, 100)
    text = deck.wave.read_text().splitlines()
    words = text[50].split()
    text[50] = " ".join(words[:3] + ["nan"] + words[4:])
    deck.wave.write_text("\n".join(text))
    with pytest.raises(sizing.SizingError, match=":51: value is not finite"):
        sizing.check_wave(deck)


def test_wave_garbled_fails(tmp_path):
    deck = wave_deck(tmp_path, 100)
    deck.wave.write_text(deck.wave.read_text() + "No. of Data Rows : 100\n")
    with pytest.raises(sizing.SizingError, match=":101: 6 columns, 10 expected"):
        sizing.check_wave(deck)


def test_wave_missing_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="not written"):
        sizing.check_wave(sizing.Deck("case", tmp_path, "clock", 1e-10, 0.0))


# NGSPICE RUNS

def case_deck(tmp_path, case, name=None):
    folder = tmp_path / (name or Path(case).stem)
    folder.mkdir()
    shutil.copy(CASES / case, folder / "deck.cir")
    return sizing.Deck(folder.name, folder, "clock", 100e-12, 0.0)


def test_rc_case_runs(tmp_path):
    result = sizing.run(case_deck(tmp_path, "rc.cir"))
    assert result["rows"] >= 200


def test_ngspice_exit_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="ngspice exited with 1"):
        sizing.run(case_deck(tmp_path, "unknown_subckt.cir"))


def test_ngspice_error_line_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such vector nope"):
        sizing.run(case_deck(tmp_path, "missing_vector.cir"))


@pytest.mark.parametrize("order", [1, -1])
def test_pool_keeps_deck_order_and_reports_failure(tmp_path, order):
    decks = [case_deck(tmp_path, "rc.cir"), case_deck(tmp_path, "missing_vector.cir")][::order]
    with pytest.raises(sizing.SizingError, match="missing_vector: ngspice reported"):
        sizing.run_all(decks, 2)
    good = [case_deck(tmp_path, "rc.cir", "first"), case_deck(tmp_path, "rc.cir", "second")][::order]
    assert [result["deck"] for result in sizing.run_all(good, 2)] == good


def test_pool_refuses_shared_folder(tmp_path):
    deck = case_deck(tmp_path, "rc.cir")
    with pytest.raises(sizing.SizingError, match="share one run folder"):
        sizing.run_all([deck, deck], 2)


def test_pool_without_cores_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="0 cores"):
        sizing.run_all([case_deck(tmp_path, "rc.cir")], 0)


# FIGURES

def test_flat_output_fails_figures(tmp_path):
    result = sizing.run(case_deck(tmp_path, "rc.cir"))
    with pytest.raises(sizing.SizingError, match="rc: no swing"):
        sizing.figures(result)


def test_garbled_wave_fails_figures(tmp_path):
    deck = wave_deck(tmp_path, 100)
    deck.wave.write_text(deck.wave.read_text() + "No. of Data Rows : 100\n")
    with pytest.raises(sizing.SizingError, match=r"case: .*wave.txt:101: "):
        sizing.figures(dict(deck=deck, seconds=0.0, rows=100))


# EXTRACTED DIVIDER

def test_free_running_divider_oscillates(tmp_path):
    deck = sizing.write_deck(sizing.default_point(), "tt", "free", tmp_path)
    result = sizing.run(deck)
    table = np.loadtxt(deck.wave)
    time, out = table[:, 0], table[:, 1] - table[:, 3]
    rising = np.flatnonzero((out[:-1] < 0) & (out[1:] >= 0))
    assert len(rising) >= 12
    assert np.ptp(out) > 0.1
    assert np.ptp(table[:, 5]) == 0 and np.ptp(table[:, 7]) == 0
    assert time[0] == pytest.approx(sizing.SETTLE, abs=sizing.MAX_STEP)

    found = sizing.figures(result)
    assert found["self"] == pytest.approx(2 * found["frequency"])
    assert "division" not in found


def test_clocked_divider_divides(tmp_path):
    deck = sizing.write_deck(sizing.default_point(), "tt", "clock", tmp_path, frequency=10e9)
    found = sizing.figures(sizing.run(deck))
    assert found["division"].divides
    assert found["frequency"] == pytest.approx(5e9, rel=1e-3)
    assert found["notch"] >= 0


# SECOND CALCULATION DECKS

def test_admittance_deck_holds_slave_and_probes_q(tmp_path):
    deck = sizing.write_deck(SCHEMATIC, "tt", sizing.ADMITTANCE, tmp_path)
    text = deck.path.read_text()
    lines = text.splitlines()
    assert lines[0].endswith("output admittance with the clock static and the slave holding")
    assert float(source(text, "VCLK")) == pytest.approx(2.1)
    assert float(source(text, "VCLK_N")) == pytest.approx(1.9)
    assert nets(text, "XSLAVE")[1]["CLK"] == "CLK_N"
    assert "IQ 0 Q DC 0 AC 1" in lines and "IQ_N 0 Q_N DC 0 AC 0" in lines
    assert "IKICK Q_N 0 DC 2e-05" in lines and "IKICK_M MQ 0 DC 2e-05" in lines
    assert "ac dec 10 1e8 1e11" in lines and "set num_threads = 1" in lines
    assert not any(line.startswith("tran") for line in lines)


def test_held_deck_ties_slave_data_at_l1(tmp_path):
    deck = sizing.write_deck(SCHEMATIC, "slow", "clock", tmp_path, frequency=5e9, held=True)
    text = deck.path.read_text()
    assert deck.name == "schematic_slow_clock_5g_held"
    _, slave = nets(text, "XSLAVE")
    assert (slave["D"], slave["D_N"]) == ("DH", "DL")
    assert float(source(text, "VDH")) == pytest.approx(2.85)
    assert float(source(text, "VDL")) == pytest.approx(2.65)
    assert nets(text, "XMASTER")[1]["D_N"] == "Q"
    assert "wrdata wave.txt v(q) v(q_n) v(clk) v(clk_n) i(vidiv)" in text.splitlines()


def test_held_data_without_clock_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="held data applies to the clocked deck"):
        sizing.write_deck(SCHEMATIC, "tt", "free", tmp_path, held=True)


def test_tracking_deck_holds_master_and_probes_in_opposite_phase(tmp_path):
    deck = sizing.write_tracking_admittance(SCHEMATIC, "tt", tmp_path)
    text = deck.path.read_text()
    lines = text.splitlines()
    assert deck.name == "schematic_tt_admittance_tracking"
    assert lines[0].endswith("output admittance with the slave tracking balanced data and the master holding")
    assert float(source(text, "VCLK")) == pytest.approx(1.9)
    assert float(source(text, "VCLK_N")) == pytest.approx(2.1)
    _, slave = nets(text, "XSLAVE")
    assert (slave["D"], slave["D_N"], slave["CLK"], slave["Q"]) == ("DB", "DB_N", "CLK_N", "Q")
    assert float(source(text, "VDB")) == pytest.approx(2.9) and float(source(text, "VDB_N")) == pytest.approx(2.9)
    assert nets(text, "XMASTER")[1]["D"] == "Q_N" and nets(text, "XLOAD")[1]["D"] == "Q"
    assert "IQ 0 Q DC 0 AC 1" in lines and "IQ_N Q_N 0 DC 0 AC 1" in lines
    assert "IKICK_M MQ 0 DC 2e-05" in lines and not any(line.startswith("IKICK ") for line in lines)
    assert [line for line in lines if line.startswith("ac ")] == ["ac dec 10 1e8 1e11"]
    assert "print v(q) v(q_n) v(mq) v(mq_n)" in lines and "set num_threads = 1" in lines
    assert lines[-1] == ".end" and text.count(".end\n") == 1
    assert (deck.folder / ".spiceinit").is_file()


@pytest.mark.parametrize("lines, count", [(["VCLK CLK 0 2.1"], 0), (["VCLK_N CLK_N 0 1.9", "VCLK CLK 0 2.1",
                                                                      "VCLK_N CLK_N 0 1.9"], 2)])
def test_replaced_line_must_be_single(lines, count):
    with pytest.raises(sizing.SizingError, match=f"^{count} lines for VCLK_N in the admittance deck, one expected"):
        sizing.replace_line(list(lines), "VCLK_N", "VCLK_N CLK_N 0 2.1")


def test_load_resistance_from_generator():
    assert sizing.load_resistance() == sizing.load_generator("cml_latch_1").PARAMETERS["r_load"].default


# ADMITTANCE

def test_parallel_rc_gives_its_capacitance():
    frequency, z_q, z_q_n = sizing.read_admittance(CASES / "ac_rc.txt", sizing.sweep_points())
    assert sizing.capacitance(frequency, z_q) == pytest.approx((20e-15, 200.0), rel=1e-6)
    assert sizing.capacitance(frequency, z_q_n) == pytest.approx((30e-15, 200.0), rel=1e-6)


def test_sweep_points_counted():
    assert sizing.sweep_points("dec 10 1e8 1e11") == 31


def test_capacitance_frequency_outside_sweep_fails():
    frequency, z_q, _ = sizing.read_admittance(CASES / "ac_rc.txt", 31)
    with pytest.raises(sizing.SizingError, match="no admittance at 2e\\+11 Hz"):
        sizing.capacitance(frequency, z_q, at=200e9)


def test_inductive_node_fails():
    frequency = np.array([1e10])
    with pytest.raises(sizing.SizingError, match="not a resistor and capacitor"):
        sizing.capacitance(frequency, np.array([100 + 50j]))


def test_admittance_one_frequency_short_fails():
    with pytest.raises(sizing.SizingError, match="31 frequencies, 32 expected"):
        sizing.read_admittance(CASES / "ac_rc.txt", 32)


def test_admittance_garbled_fails(tmp_path):
    path = tmp_path / "ac.txt"
    rows = (CASES / "ac_rc.txt").read_text().splitlines()
    path.write_text("\n".join(rows[:5] + [rows[5].rsplit(None, 1)[0]] + rows[6:]))
    with pytest.raises(sizing.SizingError, match="ac.txt:6: frequency and two complex values expected"):
        sizing.read_admittance(path, 31)
    path.write_text("\n".join(rows + ["No. of Data Rows : 31"]))
    with pytest.raises(sizing.SizingError, match="ac.txt:32: not a number row"):
        sizing.read_admittance(path, 31)


def test_admittance_missing_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="not written"):
        sizing.read_admittance(tmp_path / "ac.txt", 31)


def op_deck(tmp_path, log):
    if log:
        shutil.copy(CASES / log, tmp_path / "stdout.log")
    return sizing.Deck("case", tmp_path, sizing.ADMITTANCE, 0.0, 0.0)


def test_held_operating_point_passes(tmp_path):
    assert sizing.operating_levels(op_deck(tmp_path, "op_held.txt")) == dict(q=2.99811, q_n=2.796249)


def test_balanced_operating_point_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="Q - Q_N = 0.0 mV, Q is not held high"):
        sizing.operating_levels(op_deck(tmp_path, "op_balanced.txt"))


def test_operating_point_not_printed_fails(tmp_path):
    (tmp_path / "stdout.log").write_text("v(q) = 2.998110e+00\n")
    with pytest.raises(sizing.SizingError, match="operating point of v\\(q_n\\) not printed"):
        sizing.operating_levels(op_deck(tmp_path, None))


def test_level_not_a_number_fails(tmp_path):
    (tmp_path / "stdout.log").write_text("v(q) = nan\nv(q_n) = 2.796249e+00\n")
    with pytest.raises(sizing.SizingError, match="operating point of v\\(q\\) is nan"):
        sizing.operating_levels(op_deck(tmp_path, None))


# TRACKING ADMITTANCE

def tracking_log(tmp_path, q=2.9, q_n=2.9, mq=2.8, mq_n=3.0):
    (tmp_path / "stdout.log").write_text("".join(f"v({name}) = {value:.6e}\n" for name, value in
                                                 dict(q=q, q_n=q_n, mq=mq, mq_n=mq_n).items()))
    return op_deck(tmp_path, None)


def test_tracking_operating_point_passes(tmp_path):
    assert sizing.balanced_levels(op_deck(tmp_path, "op_tracking.txt")) == dict(q=2.899494, q_n=2.899494,
                                                                                 mq=2.79632, mq_n=2.999225)


@pytest.mark.parametrize("offset", [0.0099, -0.0099])
def test_offset_inside_balance_passes(tmp_path, offset):
    assert sizing.balanced_levels(tracking_log(tmp_path, q=2.9 + offset))["q"] == pytest.approx(2.9 + offset)


@pytest.mark.parametrize("offset, shown", [(0.0101, "10.1"), (-0.0101, "-10.1")])
def test_offset_past_balance_fails(tmp_path, offset, shown):
    with pytest.raises(sizing.SizingError, match=f"Q - Q_N = {shown} mV, Q is not balanced"):
        sizing.balanced_levels(tracking_log(tmp_path, q=2.9 + offset))


@pytest.mark.parametrize("mq, mq_n", [(2.9, 2.9), (2.95, 2.851), (2.851, 2.95)])
def test_master_not_holding_fails(tmp_path, mq, mq_n):
    with pytest.raises(sizing.SizingError, match="the master is not holding"):
        sizing.balanced_levels(tracking_log(tmp_path, mq=mq, mq_n=mq_n))


def test_master_level_not_printed_fails(tmp_path):
    (tmp_path / "stdout.log").write_text((CASES / "op_tracking.txt").read_text().replace("v(mq_n)", "v(mqn)"))
    with pytest.raises(sizing.SizingError, match="operating point of v\\(mq_n\\) not printed"):
        sizing.balanced_levels(op_deck(tmp_path, None))


def opposite_phase(tmp_path, sign):
    table = np.loadtxt(CASES / "ac_rc.txt")
    table[:, 4:] *= sign
    np.savetxt(tmp_path / sizing.TRACKING_FILE, table)
    return op_deck(tmp_path, "op_tracking.txt")


def test_opposite_phase_probe_gives_both_halves(tmp_path):
    found = sizing.tracking_capacitance(opposite_phase(tmp_path, -1))
    assert found["q"] == pytest.approx((20e-15, 200.0), rel=1e-6)
    assert found["q_n"] == pytest.approx((30e-15, 200.0), rel=1e-6)


def test_in_phase_probe_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="not a resistor and capacitor"):
        sizing.tracking_capacitance(opposite_phase(tmp_path, 1))


def test_tracking_admittance_missing_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="ac_tracking.txt: not written"):
        sizing.tracking_capacitance(op_deck(tmp_path, "op_tracking.txt"))


# RATIO BOUNDS

@pytest.mark.parametrize("bounds", [sizing.RISE_BOUNDS, sizing.TRACKING_RISE_BOUNDS, sizing.NOTCH_BOUNDS,
                                    sizing.NOTCH_TROUGH_BOUNDS])
def test_ratio_bounds(bounds):
    low, high = bounds
    assert sizing.within(low, bounds, "case") == low
    assert sizing.within(high, bounds, "case") == high
    for ratio in (low * (1 - 1e-9), high * (1 + 1e-9), -1.0):
        with pytest.raises(sizing.SizingError, match="case ratio .* outside"):
            sizing.within(ratio, bounds, "case")


# CHECK TABLE

@pytest.mark.parametrize("check, resistance, bounds", [("rise", "R_C", sizing.RISE_BOUNDS),
                                                        ("rise-tracking", "R_out", sizing.TRACKING_RISE_BOUNDS)])
def test_rise_table_names_its_estimate(capsys, check, resistance, bounds):
    found = dict(r_load=200.0, c_q=43.4e-15, c_q_n=46.0e-15, r_q=194.0, r_q_n=196.0, estimate=18.6e-12,
                 estimate_q_n=19.9e-12, rise_q=20.0e-12, rise_q_n=20.5e-12, rise=16.9e-12, ratio=1.08, seconds=9.3)
    sizing.print_check(check, found, "tt", 10e9)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"{check} check, corner tt, clock 10 GHz"
    assert f"| 2.2 {resistance} C_out at Q | 18.6 ps |" in lines
    assert f"| rise of Q over 2.2 {resistance} C_out | 1.08 (bounds {bounds[0]:g} to {bounds[1]:g}) |" in lines


# HELD OUTPUT

def held_output(depths):
    time = np.linspace(0.0, 1e-9, 1001)
    out = np.full(time.size, 0.2)
    for center, depth in zip((300, 700), depths):
        out[center - 2:center + 3] -= depth * np.array([0.5, 0.8, 1.0, 0.8, 0.5])
    out[500] += 0.004
    return time, out


@pytest.mark.parametrize("depths", [(0.02, 0.01), (0.01, 0.02)])
def test_feedthrough_takes_deepest_dip(depths):
    found = sizing.feedthrough(*held_output(depths), 0.0)
    assert found == pytest.approx(dict(level=0.2, dip=0.02, bump=0.004))


def test_feedthrough_of_swapped_output_fails():
    time, out = held_output((0.02, 0.01))
    with pytest.raises(sizing.SizingError, match="not held high"):
        sizing.feedthrough(time, -out, 0.0)


def test_feedthrough_after_record_fails():
    time, out = held_output((0.02, 0.01))
    with pytest.raises(sizing.SizingError, match="samples after"):
        sizing.feedthrough(time, out, time[-10])


# HELD TROUGH AT THE TRACK-TO-HOLD EDGE

def clocked_held_output(on_hold, on_track, clock_sign=1):
    """Held Q - Q_N at 200 mV with one dip 10 ps after a track-to-hold and one after a hold-to-track crossing."""
    time = np.linspace(0.0, 1e-9, 2001)
    clock = clock_sign * 0.2 * np.sin(2 * np.pi * 5e9 * (time - 50e-12))
    out = np.full(time.size, 0.2)
    for center, depth in ((520, on_hold), (720, on_track)):
        out[center - 2:center + 3] -= depth * np.array([0.5, 0.8, 1.0, 0.8, 0.5])
    return time, out, clock


@pytest.mark.parametrize("depths", [(0.03, 0.01), (0.01, 0.03)])
def test_trough_taken_at_track_to_hold_edge(depths):
    assert sizing.edge_trough(*clocked_held_output(*depths), 0.0) == pytest.approx(0.2 - depths[0])


@pytest.mark.parametrize("depths", [(0.03, 0.01), (0.01, 0.03)])
def test_swapped_clock_moves_trough_to_other_edge(depths):
    assert sizing.edge_trough(*clocked_held_output(*depths, clock_sign=-1), 0.0) == pytest.approx(0.2 - depths[1])


@pytest.mark.parametrize("notch, inside", [(0.005 * (1 + 1e-6), True), (0.02 * (1 - 1e-6), True),
                                           (0.005 * (1 - 1e-6), False), (0.02 * (1 + 1e-6), False)])
def test_held_trough_against_bounds(notch, inside):
    trough = sizing.edge_trough(*clocked_held_output(0.03, 0.01), 0.0)
    ratio = sizing.trough_ratio(notch, trough + 0.01, trough)
    if inside:
        assert sizing.within(ratio, sizing.NOTCH_TROUGH_BOUNDS, "case") == pytest.approx(ratio)
    else:
        with pytest.raises(sizing.SizingError, match="case ratio .* outside 0.5 to 2"):
            sizing.within(ratio, sizing.NOTCH_TROUGH_BOUNDS, "case")


def test_trough_above_divider_high_level_fails():
    with pytest.raises(sizing.SizingError, match="held trough 180.0 mV is not below the divider's high level"):
        sizing.trough_ratio(0.01, 0.175, 0.18)


def test_held_output_without_clock_edge_fails():
    time, out, clock = clocked_held_output(0.03, 0.01)
    with pytest.raises(sizing.SizingError, match="no whole track-to-hold window"):
        sizing.edge_trough(time, out, np.full(time.size, -0.2), 0.0)
    with pytest.raises(sizing.SizingError, match="no whole track-to-hold window"):
        sizing.edge_trough(time, out, clock, 0.9e-9)


def test_trough_of_swapped_output_fails():
    time, out, clock = clocked_held_output(0.03, 0.01)
    with pytest.raises(sizing.SizingError, match="not held high"):
        sizing.edge_trough(time, -out, clock, 0.0)


def held_wave(tmp_path):
    time, out, clock = clocked_held_output(0.03, 0.01)
    vectors = (3.0 + out / 2, 3.0 - out / 2, 2.0 + clock / 2, 2.0 - clock / 2, np.full(time.size, -3e-3))
    np.savetxt(tmp_path / sizing.WAVE, np.column_stack([column for vector in vectors for column in (time, vector)]))
    return sizing.Deck("case", tmp_path, "clock", 1e-9, 0.0)


def test_held_wave_file_gives_trough(tmp_path):
    assert sizing.held_trough(held_wave(tmp_path)) == pytest.approx(0.17)


def test_garbled_held_wave_fails(tmp_path):
    deck = held_wave(tmp_path)
    rows = deck.wave.read_text().splitlines()
    deck.wave.write_text("\n".join(rows[:99] + [rows[99].rsplit(None, 1)[0]] + rows[100:]) + "\n")
    with pytest.raises(sizing.SizingError, match="case: .*wave.txt:100: 9 columns, 10 expected"):
        sizing.held_trough(deck)


def test_missing_held_wave_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="case: .*wave.txt: no wrdata file"):
        sizing.held_trough(sizing.Deck("case", tmp_path, "clock", 1e-9, 0.0))


def test_trough_table_names_its_edge(capsys):
    found = dict(notch=11.4e-3, high=177.5e-3, trough=170.3e-3, estimate=7.2e-3, ratio=1.58, seconds=10.4)
    sizing.print_check("notch-trough", found, "tt", 10e9)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "notch-trough check, corner tt, clock 10 GHz"
    assert "| held trough after the slave's track-to-hold edge | 170.3 mV |" in lines
    assert "| divider notch over high level less held trough | 1.58 (bounds 0.5 to 2) |" in lines


# SECOND CALCULATIONS ON THE EXTRACTED DIVIDER

@pytest.fixture(scope="module")
def rise(tmp_path_factory):
    return sizing.rise_check(sizing.default_point(), "tt", tmp_path_factory.mktemp("rise"))


def test_rise_check_holds_output_node(rise):
    assert rise["r_q"] == pytest.approx(rise["r_load"], rel=0.1)
    assert rise["r_q_n"] == pytest.approx(rise["r_load"], rel=0.1)
    assert 0 < rise["c_q"] < rise["c_q_n"]
    assert rise["estimate"] == pytest.approx(2.2 * rise["r_load"] * rise["c_q"])


@pytest.mark.xfail(strict=True, reason="Q rises in 22.7 ps at tt 10 GHz against 13.1 ps for 2.2 R_C C_out "
                                       "(ratio 1.74), as C_out is taken with the slave holding and Q probed alone; "
                                       "the tracking, balanced point with both outputs driven gives 41.9 fF")
def test_rise_within_bounds_of_rc(rise):
    sizing.within(rise["ratio"], sizing.RISE_BOUNDS, "rise")


@pytest.fixture(scope="module")
def tracking_rise(tmp_path_factory):
    return sizing.tracking_rise_check(sizing.default_point(), "tt", tmp_path_factory.mktemp("tracking_rise"))


def test_tracking_check_sees_load_and_more_capacitance(tracking_rise, rise):
    assert tracking_rise["r_q"] == pytest.approx(tracking_rise["r_load"], rel=0.1)
    assert tracking_rise["r_q_n"] == pytest.approx(tracking_rise["r_load"], rel=0.1)
    assert tracking_rise["c_q"] > rise["c_q"]
    assert tracking_rise["estimate"] == pytest.approx(2.2 * tracking_rise["r_q"] * tracking_rise["c_q"])
    assert tracking_rise["rise_q"] == rise["rise_q"]


def test_rise_within_bounds_of_rc_at_tracking_point(tracking_rise):
    sizing.within(tracking_rise["ratio"], sizing.TRACKING_RISE_BOUNDS, "rise at the tracking point")


def test_rise_within_bounds_of_rc_at_tracking_point_5g(tmp_path):
    found = sizing.tracking_rise_check(sizing.default_point(), "tt", tmp_path, frequency=5e9)
    sizing.within(found["ratio"], sizing.TRACKING_RISE_BOUNDS, "rise at the tracking point")


@pytest.mark.parametrize("frequency", [
    pytest.param(10e9, marks=pytest.mark.xfail(strict=True, reason="divider notch 11.4 mV against a held dip of 31.1 "
                                                                   "mV at tt 10 GHz (ratio 0.37); the divider's Q - "
                                                                   "Q_N reaches only 177.5 mV against the held 201.4 "
                                                                   "mV, while the troughs after the slave's "
                                                                   "track-to-hold edge agree (166.1 and 170.3 mV)")),
    5e9,
])
def test_notch_within_bounds_of_held_feedthrough(tmp_path, frequency):
    found = sizing.notch_check(sizing.default_point(), "tt", tmp_path, frequency=frequency)
    assert found["level"] == pytest.approx(sizing.L1_SWING, rel=0.1)
    sizing.within(found["ratio"], sizing.NOTCH_BOUNDS, "notch")


@pytest.mark.parametrize("corner", [
    "tt",
    pytest.param("slow", marks=pytest.mark.xfail(strict=True, reason="held trough 165.7 mV lies above the divider's "
                                                                     "high level of 161.3 mV at slow 10 GHz, whose "
                                                                     "own trough is 154.9 mV; the divider's Q - Q_N "
                                                                     "settles even less within a plateau than at tt")),
])
def test_notch_within_bounds_of_held_trough(tmp_path, corner):
    found = sizing.notch_trough_check(sizing.default_point(), corner, tmp_path)
    assert 0 < found["trough"] < found["high"]
    sizing.within(found["ratio"], sizing.NOTCH_TROUGH_BOUNDS, "notch against the held trough")


# NGSPICE LOGS

GMIN = ["Note: Starting dynamic gmin stepping",
        "Warning: singular matrix:  check nodes q.xslave.xqc2.qnpn13g2#baseBI and xslave.xqc2.s1",
        "", "Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping"]


def test_singular_step_of_completed_gmin_stepping_is_no_fault():
    assert sizing.fatal_line("\n".join(GMIN + ["Note: True gmin stepping completed", "No. of Data Rows : 4801"])) is None


def test_singular_step_of_unfinished_gmin_stepping_is_a_fault():
    assert sizing.fatal_line("\n".join(GMIN)) == GMIN[1]


def test_singular_step_of_completed_dynamic_gmin_stepping_is_no_fault():
    assert sizing.fatal_line("\n".join(GMIN[:2] + ["Note: Dynamic gmin stepping completed"])) is None


@pytest.mark.parametrize("line", ["Error on line 14 : xmaster q_n q clk clk_n mq mq_n vb vcc_div vee cml_latch",
                                  "Error: unknown subckt: xmaster.x1 a b c cml_pair",
                                  "run simulation(s) aborted",
                                  "Note: No \".plot\", \".print\", or \".fourier\" lines; no simulations run",
                                  "could not find a valid modelname",
                                  "can't find model npn13g2"])
def test_every_fatal_phrase_voids_the_run(line):
    assert sizing.fatal_line("\n".join(["Circuit: divide-by-2", line, "ngspice-42 done"])) == line


def test_singular_matrix_outside_gmin_stepping_is_a_fault():
    line = "Warning: singular matrix:  check nodes q and q_n"
    assert sizing.fatal_line("\n".join(GMIN + ["Note: True gmin stepping completed", line])) == line
    assert sizing.fatal_line(line) == line
    assert sizing.fatal_line("doAnalyses: TRAN:  Timestep too small; time = 1.69e-09") is not None
