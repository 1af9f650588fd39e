import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from bottomrail import waveform
from bottomrail.cell import ROOT
from bottomrail.waveform import WaveformError

CASES = os.path.join(ROOT, "tests", "cases", "waveform")
STEP = 0.1e-12
HALF = 100e-12
RAMP = 20e-12


def sample(corners):
    times, values = zip(*corners)
    t = np.arange(0.0, times[-1] + STEP / 2, STEP)
    return t, np.interp(t, times, values)


def trapezoid(slots, ramps=None, half=HALF, ramp=RAMP, low=0.0, high=1.0):
    """Slots of one half period each at 0 or 1, with a linear edge at the start of every slot that changes."""
    ramps = list(ramps or [])
    level = [low, high]
    corners = [(0.0, level[slots[0]])]
    for index in range(1, len(slots)):
        if slots[index] != slots[index - 1]:
            width = ramps.pop(0) if ramps else ramp
            corners += [(index * half, level[slots[index - 1]]), (index * half + width, level[slots[index]])]
    corners.append((len(slots) * half, level[slots[-1]]))
    return sample(corners)


def dip(t, v, center, depth, width=5e-12):
    """Triangular excursion of depth toward the other level, centered on a sample."""
    shape = np.clip(1 - np.abs(t - center) / width, 0.0, None)
    upper = v[np.argmin(np.abs(t - center))] > (v.max() + v.min()) / 2
    return v - depth * shape if upper else v + depth * shape


def alternating(count, first=0):
    return [(index + first) % 2 for index in range(count)]


# CROSSINGS AND LEVELS

def test_crossings_interpolate_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert waveform.crossings(t, v, 0.25, 1) == pytest.approx([0.25, 2.25])
    assert waveform.crossings(t, v, 0.25, -1) == pytest.approx([1.75])
    assert waveform.crossings(t, v, 0.25) == pytest.approx([0.25, 1.75, 2.25])


def test_levels_ignore_the_notch_and_crowded_edge_samples():
    coarse = np.arange(0.0, 8 * HALF, 5e-12)
    fine = np.concatenate([np.arange(0.0, RAMP, 0.05e-12) + index * HALF for index in range(1, 8)])
    t = np.union1d(coarse, fine)
    _, shape = trapezoid(alternating(8), low=0.2, high=0.45)
    v = np.interp(t, np.arange(shape.size) * STEP, dip(np.arange(shape.size) * STEP, shape, 1.5 * HALF, 0.05))
    assert waveform.levels(t, v, 0.0) == pytest.approx((0.45, 0.2))
    assert waveform.swing(t, v, 0.0) == pytest.approx(0.25)


def test_flat_waveform_has_no_levels():
    t = np.arange(100) * STEP
    with pytest.raises(WaveformError, match="no swing"):
        waveform.levels(t, np.full(100, 0.3), 0.0)


# EDGES

@pytest.mark.parametrize("first", [0, 1])
def test_starting_high_or_low_gives_the_same_figures(first):
    t, v = trapezoid(alternating(12, first))
    for center in np.arange(1.5, 12, 1.0) * HALF:
        v = dip(t, v, center, 0.05)
    rises, worst_rise = waveform.rise_time(t, v, HALF / 2)
    falls, worst_fall = waveform.fall_time(t, v, HALF / 2)
    assert len(rises) + len(falls) == 11
    assert rises == pytest.approx([0.8 * RAMP] * len(rises)) and worst_rise == pytest.approx(0.8 * RAMP)
    assert falls == pytest.approx([0.8 * RAMP] * len(falls)) and worst_fall == pytest.approx(0.8 * RAMP)
    assert waveform.notch(t, v, HALF / 2)[1] == pytest.approx(0.05)
    assert waveform.frequency(t, v, HALF / 2) == pytest.approx(1 / (2 * HALF))


def runt(peak, rising):
    """Full edges around one edge that turns back at peak, a share of the swing."""
    corners = [(0.0, 0.0), (HALF, 0.0), (HALF + RAMP, 1.0), (2 * HALF, 1.0), (2 * HALF + RAMP, 0.0),
               (3 * HALF, 0.0), (3 * HALF + peak * RAMP, peak), (3 * HALF + peak * RAMP + 5e-12, peak),
               (3 * HALF + 2 * peak * RAMP + 5e-12, 0.0), (4 * HALF, 0.0), (4 * HALF + RAMP, 1.0),
               (6 * HALF, 1.0), (6 * HALF + RAMP, 0.0), (8 * HALF, 0.0)]
    t, v = sample(corners)
    return (t, v) if rising else (t, 1 - v)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("peak,passes", [(0.89, False), (0.91, True)])
def test_edge_must_reach_both_thresholds(peak, passes, rising):
    t, v = runt(peak, rising)
    measure = waveform.rise_time if rising else waveform.fall_time
    if not passes:
        with pytest.raises(WaveformError, match="does not pass both"):
            measure(t, v, HALF / 2)
        return
    values, worst = measure(t, v, HALF / 2)
    assert values == pytest.approx([0.8 * RAMP] * 3) and worst == pytest.approx(0.8 * RAMP)


@pytest.mark.parametrize("ramps", [(20e-12, 40e-12), (40e-12, 20e-12)])
def test_worst_of_unequal_edges_in_both_orders(ramps):
    t, v = trapezoid([0, 1, 0, 1, 0], ramps=[ramps[0], RAMP, ramps[1], RAMP])
    values, worst = waveform.rise_time(t, v, HALF / 2)
    assert values == pytest.approx([0.8 * ramps[0], 0.8 * ramps[1]])
    assert worst == pytest.approx(32e-12)
    falls, worst = waveform.fall_time(t, 1 - v, HALF / 2)
    assert falls == pytest.approx([0.8 * ramps[0], 0.8 * ramps[1]]) and worst == pytest.approx(32e-12)


def test_edges_cut_by_the_record_are_left_out():
    t, v = trapezoid([0, 1, 0, 1])
    keep = (t > HALF + 0.5 * RAMP) & (t < 3 * HALF + 0.5 * RAMP)
    values, worst = waveform.fall_time(t[keep], v[keep], 0.0)
    assert values == pytest.approx([0.8 * RAMP])
    with pytest.raises(WaveformError, match="no whole edge"):
        waveform.rise_time(t[keep], v[keep], 0.0)


# NOTCH

def test_notch_on_high_and_low_plateaus():
    t, v = trapezoid(alternating(6))
    v = dip(t, dip(t, v, 1.5 * HALF, 0.05), 2.5 * HALF, 0.03)
    values, worst = waveform.notch(t, v, HALF / 2)
    assert values == pytest.approx([0.05, 0.03, 0.0, 0.0])
    assert worst == pytest.approx(0.05)


@pytest.mark.parametrize("depth", [0.09, 0.11])
def test_notch_just_under_and_over_the_settling_level(depth):
    t, v = trapezoid(alternating(6))
    v = dip(t, dip(t, v, 1.5 * HALF, depth), 2.5 * HALF, depth)
    values, worst = waveform.notch(t, v, HALF / 2)
    assert values == pytest.approx([depth, depth, 0.0, 0.0])
    assert waveform.rise_time(t, v, HALF / 2)[0] == pytest.approx([0.8 * RAMP] * 3)
    assert waveform.fall_time(t, v, HALF / 2)[0] == pytest.approx([0.8 * RAMP] * 2)


@pytest.mark.parametrize("depths", [(0.04, 0.07), (0.07, 0.04)])
def test_worst_notch_in_both_orders(depths):
    t, v = trapezoid(alternating(6))
    v = dip(t, dip(t, v, 1.5 * HALF, depths[0]), 3.5 * HALF, depths[1])
    values, worst = waveform.notch(t, v, HALF / 2)
    assert values == pytest.approx([depths[0], 0.0, depths[1], 0.0])
    assert worst == pytest.approx(0.07)


def test_edges_and_plateaus_before_start_are_left_out():
    t, v = trapezoid(alternating(8), ramps=[40e-12])
    v = dip(t, v, 1.5 * HALF, 0.08)
    start = 2 * HALF + RAMP
    assert waveform.rise_time(t, v, start)[1] == pytest.approx(0.8 * RAMP)
    assert waveform.notch(t, v, start) == ([0.0] * 4, 0.0)
    assert waveform.notch(t, v, HALF / 2)[1] == pytest.approx(0.08)


def test_settling_tails_are_no_notch():
    t = np.arange(0.0, 8 * HALF, STEP)
    phase = np.floor(t / HALF).astype(int) % 2
    since = t - np.floor(t / HALF) * HALF
    v = np.where(phase == 1, 1 - np.exp(-since / 8e-12), np.exp(-since / 8e-12))
    v[t < HALF] = 0.0
    values, worst = waveform.notch(t, v, HALF / 2)
    assert worst == 0.0 and len(values) == 6


def test_notch_through_mid_level_fails():
    t, v = trapezoid(alternating(6))
    v = dip(t, v, 1.5 * HALF, 0.6, width=10e-12)
    with pytest.raises(WaveformError, match="does not settle"):
        waveform.notch(t, v, HALF / 2)


# FREQUENCY

def sine(frequency, periods, amplitude=1.0):
    t = np.arange(0.0, (periods + 0.9) / frequency, STEP)
    return t, amplitude * np.sin(2 * math.pi * (frequency * t - 0.25))


def test_frequency_of_a_sine():
    t, v = sine(27e9, 12)
    assert waveform.frequency(t, v, 0.0) == pytest.approx(27e9, rel=1e-6)
    assert waveform.self_oscillating_frequency(t, v, 0.0) == pytest.approx(54e9, rel=1e-6)


@pytest.mark.parametrize("periods,passes", [(waveform.MIN_PERIODS, True), (waveform.MIN_PERIODS - 1, False)])
def test_frequency_needs_whole_periods(periods, passes):
    t, v = sine(10e9, periods)
    if passes:
        assert waveform.frequency(t, v, 0.0) == pytest.approx(10e9, rel=1e-6)
    else:
        with pytest.raises(WaveformError, match="whole periods"):
            waveform.frequency(t, v, 0.0)


# DIVISION

CLOCK = 5e9
EXPECTED = 0.2


def clock():
    return sine(CLOCK, 16, amplitude=0.3)


def output(frequency, size=EXPECTED):
    half = 1 / (2 * frequency)
    return trapezoid(alternating(int(16 * CLOCK / frequency) + 2), half=half, high=size)


def test_divider_output_divides():
    t, v = output(CLOCK / 2)
    result = waveform.divides(t, v, *clock(), HALF, EXPECTED)
    assert result.divides and result.ratio == pytest.approx(2.0, rel=1e-4) and result.reason == ""


@pytest.mark.parametrize("name,ratio", [("clock copy", 1.0), ("divide by 3", 3.0)])
def test_output_at_the_wrong_ratio_does_not_divide(name, ratio):
    t, v = output(CLOCK / ratio)
    result = waveform.divides(t, v, *clock(), HALF, EXPECTED)
    assert not result.divides and result.ratio == pytest.approx(ratio, rel=1e-3)
    assert "ratio" in result.reason


def test_stuck_output_does_not_divide():
    t, _ = clock()
    result = waveform.divides(t, np.full(t.size, 0.2), *clock(), HALF, EXPECTED)
    assert not result.divides and result.ratio is None and "no swing" in result.reason


def test_stuck_output_with_feedthrough_does_not_divide():
    t, ripple = clock()
    result = waveform.divides(t, 0.2 + 0.01 * ripple, t, ripple, HALF, EXPECTED)
    assert not result.divides and result.ratio == pytest.approx(1.0, rel=1e-4)
    assert "swing" in result.reason


@pytest.mark.parametrize("error,passes", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_frequency_tolerance(error, passes, sign):
    t, v = output(CLOCK / 2 * (1 + sign * error * waveform.DIVIDE_TOLERANCE))
    assert waveform.divides(t, v, *clock(), HALF, EXPECTED).divides == passes


@pytest.mark.parametrize("share,passes", [(1.01, True), (0.99, False)])
def test_swing_fraction(share, passes):
    t, v = output(CLOCK / 2, size=share * waveform.SWING_FRACTION * EXPECTED)
    assert waveform.divides(t, v, *clock(), HALF, EXPECTED).divides == passes


def test_clock_that_cannot_be_measured_fails():
    t, v = output(CLOCK / 2)
    with pytest.raises(WaveformError, match="no swing"):
        waveform.divides(t, v, t, np.zeros(t.size), HALF, EXPECTED)


# WRDATA FILES

def test_wrdata_file_is_read():
    t, vectors = waveform.read_wrdata(os.path.join(CASES, "good_wrdata.txt"), ["v(q)", "v(q_n)"])
    assert t.size == waveform.MIN_POINTS and t[1] == pytest.approx(1e-12)
    assert vectors["v(q)"][:4] == pytest.approx([0.0, 0.1, 0.2, 0.3])
    assert vectors["v(q_n)"][:4] == pytest.approx([0.3, 0.2, 0.1, 0.0])


@pytest.mark.parametrize("name,where,message", [
    ("missing_wrdata.txt", "", "no wrdata file"),
    ("empty_wrdata.txt", "", "empty"),
    ("short_wrdata.txt", ":15", "15 points"),
    ("garbled_wrdata.txt", ":8", "not a number"),
    ("columns_wrdata.txt", ":8", "3 columns"),
    ("nan_wrdata.txt", ":8", "not finite"),
    ("nonincreasing_wrdata.txt", ":8", "does not increase"),
    ("timecolumns_wrdata.txt", ":8", "time columns disagree"),
])
def test_bad_wrdata_file_fails(name, where, message):
    path = os.path.join(CASES, name)
    with pytest.raises(WaveformError) as error:
        waveform.read_wrdata(path, ["v(q)", "v(q_n)"])
    assert str(error.value).startswith(f"{path}{where}: ") and message in str(error.value)


# NGSPICE

def test_rc_rise_time_from_ngspice(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    shutil.copy(os.path.join(CASES, "rc_step.sp"), tmp_path / "rc_step.sp")
    done = subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    t, vectors = waveform.read_wrdata(tmp_path / "rc_wrdata.txt", ["v(in)", "v(out)"])

    hand = 2.2 * 1e3 * 100e-15
    rises, worst_rise = waveform.rise_time(t, vectors["v(out)"], 0.1e-9)
    falls, worst_fall = waveform.fall_time(t, vectors["v(out)"], 0.1e-9)
    assert len(rises) == 2 and len(falls) == 2
    for value in rises + falls:
        assert value == pytest.approx(hand, rel=0.02)
    assert waveform.rise_time(t, vectors["v(in)"], 0.1e-9)[1] < 0.01 * hand


# MEAN

def test_mean_is_weighted_by_time():
    t = np.array([0.0, 1.0, 1.1, 1.2, 3.0])
    v = np.array([1.0, 1.0, 5.0, 1.0, 1.0])
    assert waveform.mean(t, v, 0.0) == pytest.approx((1.0 + 0.3 + 0.3 + 1.8) / 3.0)
    assert waveform.mean(t, v, 1.2) == pytest.approx(1.0)


def test_mean_without_a_span_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.mean([0.0, 1.0], [1.0, 1.0], 1.0)


# REPEATED ROWS

def test_exact_repeated_row_is_dropped_and_a_changed_one_fails(tmp_path):
    rows = [f"{index * 1e-12:.8e} {index * 1e-3:.8e}" for index in range(20)]
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(rows[:10] + [rows[9]] + rows[10:]) + "\n")
    times, vectors = waveform.read_wrdata(path, ["v(q)"])
    assert len(times) == 20
    path.write_text("\n".join(rows[:10] + [f"{9e-12:.8e} {5e-3:.8e}"] + rows[10:]) + "\n")
    with pytest.raises(waveform.WaveformError, match="does not increase"):
        waveform.read_wrdata(path, ["v(q)"])


def test_repeat_of_an_earlier_row_fails(tmp_path):
    rows = [f"{index * 1e-12:.8e} {index * 1e-3:.8e}" for index in range(20)]
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(rows[:10] + [rows[5]] + rows[10:]) + "\n")
    with pytest.raises(waveform.WaveformError, match=":11: time 5e-12 s does not increase"):
        waveform.read_wrdata(path, ["v(q)"])


def test_a_repeated_time_with_other_values_fails_unless_the_last_is_kept(tmp_path):
    path = tmp_path / "wave.txt"
    rows = [f"{index * 1e-12:.6e} {index * 0.1:.6e}" for index in range(20)]
    rows.insert(10, f"{9e-12:.6e} {5.0:.6e}")
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(waveform.WaveformError, match="does not increase"):
        waveform.read_wrdata(path, ["v(a)"])
    t, vectors = waveform.read_wrdata(path, ["v(a)"], keep_last=True)
    assert t.size == 20
    assert vectors["v(a)"][9] == 5.0


def test_a_step_back_in_time_fails_even_when_the_last_is_kept(tmp_path):
    path = tmp_path / "wave.txt"
    rows = [f"{index * 1e-12:.6e} {index * 0.1:.6e}" for index in range(20)]
    rows.insert(10, f"{8e-12:.6e} {5.0:.6e}")
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(waveform.WaveformError, match="does not increase"):
        waveform.read_wrdata(path, ["v(a)"], keep_last=True)
