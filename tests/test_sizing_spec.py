import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bottomrail import sizing, sizing_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "sizing_spec"

# SYNTHETIC WAVEFORMS
# Every case starts at the bench's settling time, 1 ns, and is sampled every 5 ps. The clock is a 10 GHz
# sine of 100 mV peak per side at 2 V, and Q - Q_N steps between -200 and +200 mV with linear edges, so
# a 20 ps edge has a 16 ps rise. Each plateau carries a triangular notch at its middle.

VDD = 3.0
START = 1e-9
STEP = 5e-12
STOP = 2.2e-9
CLOCK = 10e9
HALF = 100e-12  # s, half an output period
FIRST_EDGE = 1.05e-9
RAMP = 20e-12
SWING = 0.4
NOTCH = 0.010
CURRENT = 2e-3


def time_axis(stop=STOP):
    return START + STEP * np.arange(round((stop - START) / STEP) + 1)


def steps(t, ramps, half=HALF, swing=SWING, tops=None, first_edge=FIRST_EDGE):
    """Q - Q_N starting low, with one edge per half period and the ramp of each edge given in turn."""
    corners = [(t[0], -swing / 2)]
    level = -swing / 2
    for index, ramp in enumerate(ramps):
        edge = first_edge + index * half
        target = swing / 2 if index % 2 == 0 else -swing / 2
        if tops and index in tops:
            target = -swing / 2 + tops[index] * swing
        corners += [(edge, level), (edge + ramp, target)]
        level = target
    corners.append((t[-1], level))
    times, values = zip(*corners)
    return np.interp(t, times, values)


def notches(t, v, depths, half=HALF, first_edge=FIRST_EDGE, width=10e-12):
    """A triangular dip toward the other level at the middle of each plateau, depths in turn."""
    v = v.copy()
    for index, depth in enumerate(depths):
        center = first_edge + index * half + half / 2
        shape = np.clip(1 - np.abs(t - center) / width, 0.0, None)
        v -= np.sign(v[np.argmin(np.abs(t - center))]) * depth * shape
    return v


def clocked(ramps=None, depths=None, **options):
    t = time_axis()
    count = round((STOP - FIRST_EDGE) / options.get("half", HALF))
    out = steps(t, [RAMP] * count if ramps is None else ramps, **options)
    out = notches(t, out, [NOTCH] * count if depths is None else depths, half=options.get("half", HALF))
    phase = np.sin(2 * math.pi * CLOCK * t)
    return t, dict(out=out, clk=2.0 + 0.1 * phase, current=CURRENT + 0.3e-3 * phase)


def free(ramps):
    t = time_axis()
    out = steps(t, ramps)
    return t, dict(out=out, clk=np.full(t.size, 2.0), current=np.full(t.size, CURRENT))


def wrdata(t, signals):
    q, q_n = VDD - 0.1 + signals["out"] / 2, VDD - 0.1 - signals["out"] / 2
    clk = signals["clk"]
    clk_n = 4.0 - clk
    rows = []
    for index, time in enumerate(t):
        values = (q[index], q_n[index], clk[index], clk_n[index], signals["current"][index])
        rows.append(" ".join(f"{time:.6g} {value:.6g}" for value in values))
    return "\n".join(rows) + "\n"


def reversed_current(t, signals):
    return t, dict(signals, current=-signals["current"])


def case_texts():
    """The committed case files, by name. python -m tests.test_sizing_spec writes them again."""
    twelve = [RAMP] * 12
    runt_depths = [NOTCH] * 4 + [0.0] + [NOTCH] * 7
    clean = wrdata(*clocked())
    lines = clean.splitlines(keepends=True)
    texts = {
        "clean": clean,
        "rise_slower": wrdata(*clocked(ramps=[RAMP, RAMP, 30e-12] + [RAMP] * 9,
                                       depths=[18e-3] + [NOTCH] * 11)),
        "fall_slower": wrdata(*clocked(ramps=[RAMP] * 9 + [30e-12, RAMP, RAMP],
                                       depths=[NOTCH] * 10 + [18e-3, NOTCH])),
        "ratio_inside": wrdata(*clocked(half=HALF / 1.009)),
        "ratio_outside": wrdata(*clocked(half=HALF / 1.011)),
        "ratio_slow_inside": wrdata(*clocked(half=HALF * 1.009)),
        "ratio_slow_outside": wrdata(*clocked(half=HALF * 1.011)),
        "clock_rate": wrdata(*clocked(half=HALF / 2, depths=[])),
        "swing_inside": wrdata(*clocked(swing=0.202)),
        "swing_outside": wrdata(*clocked(swing=0.198)),
        "runt_inside": wrdata(*clocked(tops={4: 0.91}, depths=runt_depths)),
        "runt_outside": wrdata(*clocked(tops={4: 0.89}, depths=runt_depths)),
        "stuck": wrdata(*clocked(ramps=[], depths=[])),
        "current_reversed": wrdata(*reversed_current(*clocked())),
        "free": wrdata(*free(twelve)),
        "free_three_periods": wrdata(*free(twelve[:7])),
        "short": "".join(lines[:15]),
        "garbled": "".join(lines[:5]) + lines[5].replace("e-09", "e-O9", 1) + "".join(lines[6:20]),
        "missing_column": "".join(" ".join(line.split()[:8]) + "\n" for line in lines[:20]),
    }
    return texts


def write_cases(folder=CASES):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in case_texts().items():
        (folder / f"{name}.txt").write_text(text)


def measure(capsys, mode, name, environ=None):
    environ = {"SIGNOFF_VDD": "3.0"} if environ is None else environ
    code = sizing_spec.main([mode, "--wave", str(CASES / f"{name}.txt")], environ)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        figures[name] = float(value)
    return code, figures, captured.err


# CASE FILES

def same_line(committed, generated):
    """Equal text, or equal numbers to the sixth digit where another libm rounds a last digit apart."""
    if committed == generated:
        return True
    try:
        pairs = list(zip(map(float, committed.split()), map(float, generated.split()), strict=True))
    except ValueError:
        return False
    return all(math.isclose(first, second, rel_tol=2e-6, abs_tol=1e-12) for first, second in pairs)


def test_committed_cases_match_their_generator():
    texts = case_texts()
    assert sorted(path.stem for path in CASES.glob("*.txt")) == sorted(texts)
    for name, text in texts.items():
        committed = (CASES / f"{name}.txt").read_text().splitlines()
        generated = text.splitlines()
        assert len(committed) == len(generated), name
        for number, (first, second) in enumerate(zip(committed, generated), 1):
            assert same_line(first, second), f"{name}.txt:{number}"


# BENCH DECKS

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[fpnumkgt])?(?![\w.])", re.I)


def evaluate(text, names):
    """Value of a SPICE number or a braced expression of numbers and the names given."""
    text = NUMBER.sub(lambda match: repr(float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1)),
                      text.strip("{}"))
    assert re.fullmatch(r"[\w\s.+\-*/()]*", text), text
    return float(eval(text, {"__builtins__": {}}, names))


def element_lines(text, names):
    """Lines of a deck that simulate, each as words with numbers evaluated, without title, models and comments."""
    lines = []
    for line in text.splitlines()[1:]:
        line = line.split("$ ")[0].strip()
        if not line or line.startswith("*") or line.split()[0].lower() in (".lib", ".include", ".temp"):
            continue
        if line.lower().startswith((".param", ".csparam")):
            name, _, value = line.split(None, 1)[1].partition("=")
            names[name.strip()] = evaluate(value.strip(), names)
            continue
        line = re.sub(r"\$&(\w+)", lambda match: str(names[match.group(1)]), line)
        line = re.sub(r"\{[^}]*\}", lambda match: repr(evaluate(match.group(0), names)), line)
        words = []
        for word in re.sub(r"[()=]", " ", line).split():
            try:
                words.append(evaluate(word, names))
            except (AssertionError, NameError, SyntaxError):
                words.append(word.lower())
        lines.append(words)
    return lines


@pytest.mark.parametrize("corner", ["tt", "slow"])
@pytest.mark.parametrize("mode", sizing_spec.MODES)
def test_bench_deck_is_the_study_deck(tmp_path, corner, mode):
    schematic = sizing.Point("schematic", {cell: ROOT / "cells" / cell / f"{cell}.spice" for cell in sizing.CELLS})
    study = sizing.write_deck(schematic, corner, mode, tmp_path).path.read_text()
    vdd = sizing.corner_settings(corner)["vdd"]
    bench = (ROOT / "benches" / "sizing" / f"divider_{mode}.cir").read_text()
    expected = element_lines(study, {})
    found = element_lines(bench, {"vdd": vdd})
    assert len(found) == len(expected)
    for words, wanted in zip(found, expected):
        assert words == [pytest.approx(word, rel=1e-12) if isinstance(word, float) else word for word in wanted]


# CLOCKED FIGURES

def test_clean_divider(capsys):
    code, figures, error = measure(capsys, "clock", "clean")
    assert code == 0, error
    assert list(figures) == ["divides", "division_ratio", "swing_mv", "rise_ps", "fall_ps", "notch_mv", "power_mw"]
    assert figures["divides"] == 1
    assert figures["division_ratio"] == pytest.approx(2.0, rel=1e-4)
    assert figures["swing_mv"] == pytest.approx(400, abs=0.01)
    assert figures["rise_ps"] == pytest.approx(16, abs=0.01)
    assert figures["fall_ps"] == pytest.approx(16, abs=0.01)
    assert figures["notch_mv"] == pytest.approx(10, abs=0.01)
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-4)


def test_slowest_rising_edge_is_the_rise(capsys):
    code, figures, error = measure(capsys, "clock", "rise_slower")
    assert code == 0, error
    assert figures["rise_ps"] == pytest.approx(24, abs=0.01)
    assert figures["fall_ps"] == pytest.approx(16, abs=0.01)
    assert figures["notch_mv"] == pytest.approx(18, abs=0.01)


def test_slowest_falling_edge_is_the_fall(capsys):
    code, figures, error = measure(capsys, "clock", "fall_slower")
    assert code == 0, error
    assert figures["rise_ps"] == pytest.approx(16, abs=0.01)
    assert figures["fall_ps"] == pytest.approx(24, abs=0.01)
    assert figures["notch_mv"] == pytest.approx(18, abs=0.01)


@pytest.mark.parametrize("name, ratio, divides", [("ratio_inside", 2 / 1.009, 1), ("ratio_outside", 2 / 1.011, 0),
                                                  ("ratio_slow_inside", 2 * 1.009, 1),
                                                  ("ratio_slow_outside", 2 * 1.011, 0),
                                                  ("swing_inside", 2.0, 1), ("swing_outside", 2.0, 0)])
def test_division_limits(capsys, name, ratio, divides):
    code, figures, error = measure(capsys, "clock", name)
    assert code == 0, error
    assert figures["divides"] == divides
    assert figures["division_ratio"] == pytest.approx(ratio, rel=1e-4)
    assert ("no division by 2" in error) == (not divides)


def test_output_at_the_clock_frequency_does_not_divide(capsys):
    code, figures, error = measure(capsys, "clock", "clock_rate")
    assert code == 0, error
    assert figures["divides"] == 0
    assert figures["division_ratio"] == pytest.approx(1.0, rel=1e-4)
    assert "clock to output frequency ratio 1.000" in error


def test_output_that_does_not_reach_the_upper_threshold_fails(capsys):
    code, figures, error = measure(capsys, "clock", "runt_inside")
    assert code == 0, error
    # the runt rises 91 % of the swing in 20 ps, so its 10 to 90 % rise is 20 ps * 0.8 / 0.91
    assert figures["rise_ps"] == pytest.approx(20 * 0.8 / 0.91, abs=0.01)
    assert figures["notch_mv"] == pytest.approx(10, abs=0.01)

    code, figures, error = measure(capsys, "clock", "runt_outside")
    assert code == 1
    assert "rise_ps" not in figures and "notch_mv" not in figures
    assert "rise_ps: edge at" in error and "notch_mv: output does not settle" in error


def test_stuck_output_prints_no_division_and_fails_on_the_swing(capsys):
    code, figures, error = measure(capsys, "clock", "stuck")
    assert code == 1
    assert figures == {"divides": 0, "power_mw": pytest.approx(6.0, rel=1e-4)}
    assert "division_ratio: no swing" in error and "swing_mv: no swing" in error


def test_static_clock_fails_the_clocked_figures(capsys):
    code, figures, error = measure(capsys, "clock", "free")
    assert code == 1
    assert "divides" not in figures and "division_ratio" not in figures
    assert "divides: clock" in error and "division_ratio: " in error


# FREE-RUNNING FIGURES

def test_self_oscillation(capsys):
    code, figures, error = measure(capsys, "free", "free")
    assert code == 0, error
    assert figures == {"sof_ghz": pytest.approx(10.0, rel=1e-6), "power_mw": pytest.approx(6.0, rel=1e-9)}


def test_three_periods_give_no_self_oscillation(capsys):
    code, figures, error = measure(capsys, "free", "free_three_periods")
    assert code == 1
    assert "sof_ghz" not in figures
    assert "3 whole periods" in error


# POWER

@pytest.mark.parametrize("t, mean", [([0.0, 1.0, 1.1, 1.2, 3.0], (3 + 0.2) / 3),
                                     ([0.0, 0.1, 1.5, 2.9, 3.0], (3 + 2.8) / 3)])
def test_power_is_time_weighted(t, mean):
    # a 2 A peak on a 1 A floor, crowded into steps or spread over them; the sample mean is 1.4 A in both
    current = np.array([1.0, 1.0, 3.0, 1.0, 1.0])
    assert sizing_spec.mean_current(np.array(t), current, 0.0) == pytest.approx(mean)


def test_reversed_current_fails(capsys):
    code, figures, error = measure(capsys, "clock", "current_reversed")
    assert code == 1
    assert "power_mw" not in figures and "draws nothing" in error


@pytest.mark.parametrize("current, draws", [(1e-9, True), (0.0, False), (-1e-9, False)])
def test_current_at_zero_fails(current, draws):
    t = np.array([0.0, 1.0, 2.0])
    if draws:
        assert sizing_spec.mean_current(t, np.full(3, current), 0.0) == pytest.approx(current)
    else:
        with pytest.raises(sizing_spec.SpecError, match="draws nothing"):
            sizing_spec.mean_current(t, np.full(3, current), 0.0)


@pytest.mark.parametrize("environ, says", [({}, "SIGNOFF_VDD not set"), ({"SIGNOFF_VDD": "3.0V"}, "not a number"),
                                           ({"SIGNOFF_VDD": "0"}, "not a supply"),
                                           ({"SIGNOFF_VDD": "nan"}, "not a supply"),
                                           ({"SIGNOFF_VDD": "inf"}, "not a supply")])
def test_missing_or_garbled_supply_fails(capsys, environ, says):
    code, figures, error = measure(capsys, "free", "free", environ)
    assert code == 1
    assert "power_mw" not in figures and says in error


# UNREADABLE WAVEFORMS

@pytest.mark.parametrize("name, says", [("absent", "no wrdata file"), ("garbled", ":6: not a number"),
                                        ("missing_column", "8 columns, 10 expected"),
                                        ("short", "15 points, at least 16")])
@pytest.mark.parametrize("mode", sizing_spec.MODES)
def test_unreadable_waveform_fails_without_figures(capsys, mode, name, says):
    code, figures, error = measure(capsys, mode, name)
    assert code == 1
    assert figures == {}
    assert says in error


def test_post_reads_the_run_folder(tmp_path):
    (tmp_path / "wave.txt").write_text((CASES / "free.txt").read_text())
    environ = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.0")
    result = subprocess.run([sys.executable, "-m", "bottomrail.sizing_spec", "free"], cwd=ROOT, env=environ,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["sof_ghz = 10", "power_mw = 6"]

    del environ["SIGNOFF_DIR"]
    result = subprocess.run([sys.executable, "-m", "bottomrail.sizing_spec", "free"], cwd=ROOT, env=environ,
                            capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""
    assert "SIGNOFF_DIR not set" in result.stderr


if __name__ == "__main__":
    write_cases()
