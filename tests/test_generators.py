import os
import subprocess
import sys

import pytest

from bottomrail.cell import ROOT, draw, load_generator, resolve
from bottomrail.devices import ParameterError
from bottomrail.library import cell_names

CELLS = cell_names()


def past_limits(parameter):
    step = 1 if parameter.integer else (parameter.grid or 0.01)
    return parameter.low - step, parameter.high + step


def cases():
    for cell in CELLS:
        generator = load_generator(cell)
        for name, parameter in generator.PARAMETERS.items():
            yield cell, name, parameter


@pytest.mark.parametrize("cell,name,parameter", list(cases()), ids=lambda value: str(value)[:24])
def test_just_past_each_limit_fails(cell, name, parameter):
    generator = load_generator(cell)
    for value in past_limits(parameter):
        with pytest.raises(ParameterError, match=rf"parameter {name} = .*allowed {parameter.low} to"):
            resolve(generator, {name: value})


@pytest.mark.parametrize("cell,name,parameter", list(cases()), ids=lambda value: str(value)[:24])
def test_each_limit_is_accepted(cell, name, parameter):
    generator = load_generator(cell)
    for value in (parameter.low, parameter.high):
        assert resolve(generator, {name: value})[name] == value


@pytest.mark.parametrize("cell", CELLS)
def test_bad_values(cell):
    generator = load_generator(cell)
    for values, message in (
        ({"width": 20.0}, "parameter width = 20.0 is off its grid"),
        ({"width": "wide"}, "parameter width = 'wide' is not a number"),
        ({"width": float("nan")}, "is not finite"),
        ({"r_deg": -250.0}, "parameter r_deg = -250.0 is outside its range"),
        ({"r_deg": 250.0, "colour": 1}, "unknown parameter colour"),
    ):
        with pytest.raises(ParameterError, match=message):
            resolve(generator, values)


def test_integer_sizes():
    generator = load_generator("cml_latch_1")
    with pytest.raises(ParameterError, match="nx_track = 1.5 is not an integer"):
        resolve(generator, {"nx_track": 1.5})
    with pytest.raises(ParameterError, match="nx_track = 0 is outside its range; allowed 1 to 10"):
        resolve(generator, {"nx_track": 0})
    with pytest.raises(ParameterError, match="nx_track = 11 is outside its range; allowed 1 to 10"):
        resolve(generator, {"nx_track": 11})


def test_combinations_that_do_not_fit():
    latch = load_generator("cml_latch_1")
    with pytest.raises(ParameterError, match="width = 0.48 um is under this cell's narrowest"):
        draw(latch, {"width": 0.48})
    with pytest.raises(ParameterError, match="parameter r_load = 1000.0 ohm .* is too long"):
        draw(latch, {"r_load": 1000.0})
    with pytest.raises(ParameterError, match="nx_lower = 4 with nx_tail = 4 does not fit"):
        draw(latch, {"nx_lower": 4, "nx_tail": 4})
    bias = load_generator("cml_bias")
    with pytest.raises(ParameterError, match="r_bleed = 6000.0 ohm at w_bleed = 2.0 um is too long"):
        draw(bias, {"r_bleed": 6000.0, "w_bleed": 2.0})


def test_wider_cell_on_the_site_grid():
    layout, cell = draw(load_generator("cml_latch_1"), {"width": 48.0})
    assert cell.dbbox(layout.layer(189, 4)).width() == pytest.approx(48.0)


def build(tmp_path, cell, *settings):
    gds = tmp_path / f"{cell}.gds"
    lef = tmp_path / f"{cell}.lef"
    command = [sys.executable, "-m", "bottomrail.build", cell, "--gds", str(gds), "--lef", str(lef)]
    for setting in settings:
        command += ["--set", setting]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))
    return done, gds, lef


@pytest.mark.parametrize("setting,message", [
    ("nx_track=0", "nx_track = 0 is outside its range; allowed 1 to 10"),
    ("nx_track=11", "nx_track = 11 is outside its range; allowed 1 to 10"),
    ("r_load=-200", "r_load = -200 is outside its range; allowed 50.0 to 1000.0 ohm"),
    ("width=33", "width = 33 is off its grid"),
    ("nx_track=abc", "nx_track = 'abc' is not a number"),
    ("speed=3", "unknown parameter speed"),
])
def test_build_stops_and_writes_nothing(tmp_path, setting, message):
    done, gds, lef = build(tmp_path, "cml_latch_1", setting)
    assert done.returncode == 1
    assert message in done.stderr
    assert not gds.exists() and not lef.exists()


def test_build_unknown_cell(tmp_path):
    done, gds, lef = build(tmp_path, "nokit_cell")
    assert done.returncode == 1
    assert "no generator for nokit_cell" in done.stderr
    assert not gds.exists()


def test_build_writes_both_views(tmp_path):
    done, gds, lef = build(tmp_path, "cml_bias")
    assert done.returncode == 0, done.stderr
    assert gds.stat().st_size > 0
    assert "MACRO cml_bias" in lef.read_text()


def test_bias_cell_widens_with_its_current():
    bias = load_generator("cml_bias")
    widths = []
    for bleed in (6000.0, 1850.0):
        layout, cell = draw(bias, {"r_bleed": bleed})
        widths.append(cell.dbbox(layout.layer(189, 4)).width())
    # 6 kohm: set by the devices; 1.85 kohm: 1.15 mA + 1.25 V / 1.665 kohm = 1.90 mA at 0.08 mA/um
    assert widths[0] == pytest.approx(18.24)
    assert widths[1] == pytest.approx(24.0)


# RANGE ENDS
# Every stated range end draws with the other parameters at their defaults. The ends below do not
# yet, and stand in signoff/pending as review:H3.

NOT_DRAWN = {
    ("cml_bias", "i_ref", 3.0), ("cml_bias", "r_deg", 20.0), ("cml_bias", "r_deg", 5000.0),
    ("cml_bias", "w_deg", 0.5), ("cml_bias", "w_bleed", 2.0),
    ("cml_latch_1", "nx_lower", 10), ("cml_latch_1", "nx_tail", 10), ("cml_latch_1", "i_tail", 3.0),
    ("cml_latch_1", "r_load", 50.0), ("cml_latch_1", "r_load", 1000.0), ("cml_latch_1", "w_load", 0.5),
    ("cml_latch_1", "w_load", 4.0), ("cml_latch_1", "r_deg", 20.0), ("cml_latch_1", "r_deg", 5000.0),
    ("cml_latch_1", "w_deg", 0.5),
}


def range_ends():
    for cell in CELLS:
        for name, parameter in load_generator(cell).PARAMETERS.items():
            for value in (parameter.low, parameter.high):
                if name == "width" and value == 0:
                    continue
                marks = ([pytest.mark.xfail(strict=True, raises=ParameterError, reason="review:H3")]
                         if (cell, name, value) in NOT_DRAWN else [])
                yield pytest.param(cell, name, value, marks=marks, id=f"{cell}-{name}-{value}")


@pytest.mark.parametrize("cell,name,value", list(range_ends()))
def test_each_range_end_draws(cell, name, value):
    layout, top = draw(load_generator(cell), {name: value})
    assert top.dbbox().width() > 0
