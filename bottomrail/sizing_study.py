import argparse
import concurrent.futures
import hashlib
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from bottomrail import em, lef, sizing, waveform
from bottomrail.build import write_probes
from bottomrail.cell import Probes, draw, load_generator, resolve, value_text, write_gds
from bottomrail.devices import ParameterError
from bottomrail.range_check import device_sizes, variant_schematic

ROOT = sizing.ROOT
CELL = "cml_latch_1"
LIBRARY = ("cml_bias", "cml_latch_1", "cml_ef_1", "cml_mux2_1")
HEADROOM = ROOT / "signoff" / "headroom.toml"
HEADROOM_BENCH = "headroom_latch"
CORNERS = ("tt", "slow")

# DESIGN AXES
# Each axis moves one design value from the base point, the others stay at the base.
# The tail current stops at 0.72 mA, where the wire-sizing current i_tail reaches the 0.9 mA that
# the collector bar of an Nx = 1 tail source carries.
BASE = dict(i_tail=0.7, swing=200.0, nx_lower=1, nx_track=1, nx_latch=1)
AXES = {
    "i_tail": (0.4, 0.5, 0.6, 0.7, 0.72),  # mA at tt, set by R_DEG against the shared VB
    "swing": (150.0, 200.0, 250.0, 300.0),  # mV, R_C times I_TAIL
    "nx_lower": (1, 2, 3),
    "nx_track": (1, 2, 3),
    "nx_latch": (1, 2, 3),
}
UNITS = {"i_tail": "mA", "swing": "mV", "nx_lower": "", "nx_track": "", "nx_latch": ""}
TITLES = {"i_tail": "tail current I_TAIL", "swing": "swing R_C I_TAIL", "nx_lower": "Nx of the clock pair",
          "nx_track": "Nx of the track pair", "nx_latch": "Nx of the latch pair"}

# CLOCKS
STUDY_CLOCK = 10e9  # Hz, rise, notch, swing and power are taken here
LADDER = tuple(round(0.3 + step / 10, 1) for step in range(18))  # times the self-oscillating frequency
LADDER_GRID = 0.1e9  # Hz
THERMAL_VOLTAGE = 8.617e-5 * 300.15  # V at 27 C
STILL = 0.01  # V, largest Q - Q_N excursion of a free-running divider that has settled

# An edge may take a quarter of the output's half period at the study clock, so the eye of the
# divided clock stays three quarters open, and the notch a tenth of the swing.
RISE_LIMIT = 0.25 / STUDY_CLOCK  # s, 25 ps at 10 GHz
NOTCH_FRACTION = 0.1

# CHOICE
# The tail's V_CB margin at the clock crossing was 1 mV in the design review (H2), and mismatch takes
# about 30 mV of the V_CB margin and 23 mV of the V_CE margin, so the latch keeps 35 mV on both over
# every corner of the headroom bench. The bias cell is the same at every point and keeps the rule.
HEADROOM_MARGIN = 35.0  # mV
FULL_GRID = {"temp": [-40, 105], "vdd": [2.85, 3.15], "vref": [1.144, 1.156]}
HEADROOM_ROWS = {  # row of the headroom bench and the margin a point keeps on it, mV
    "latch_on_vce": HEADROOM_MARGIN,
    "latch_on_vcb": HEADROOM_MARGIN,
    "latch_off_vcb": 0.0,
    "latch_off_veb": 0.0,
    "bias_on_vce": 0.0,
    "bias_on_vcb": 0.0,
}


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Design:
    name: str
    i_tail: float  # mA at tt
    swing: float  # mV
    nx_lower: int
    nx_track: int
    nx_latch: int
    axes: tuple = field(default=(), compare=False)


# POINTS

def iref_voltage(path=sizing.IREF):
    """vref of the iref_ref subcircuit: five R_DEG units carry it, so each R_DEG drops a fifth."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise StudyError(f"{path}: IREF reference missing") from None
    match = re.search(r"^\.subckt\s+iref_ref\b.*\bvref=([0-9.eE+-]+)\s*$", text, re.M | re.I)
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        raise StudyError(f"{path}: no .subckt iref_ref with a vref= number") from None


def degeneration_drop():
    return iref_voltage() / 5


# The wire-sizing current i_tail is the tail current at tt times this: the largest tail current
# over the headroom bench's conditions with 100 mismatch samples was 1.24 times it at 0.7 mA.
WIRE_FACTOR = 1.25


def reference_current():
    """The current of cml_bias's reference, A, whose degeneration takes V_REF / 5."""
    return degeneration_drop() / load_generator("cml_bias").PARAMETERS["r_deg"].default


def tail_resistance(current):
    """R_DEG that sets a tail current against the bias cell's reference at 27 C.

    The tail device runs at another current than the reference device of equal size, so its V_BE
    differs by V_T ln(I_REF / I) and its degeneration takes that difference beside V_REF / 5."""
    return (degeneration_drop() + THERMAL_VOLTAGE * math.log(reference_current() / current)) / current


def generator_values(design, generator=None):
    """Generator parameters of a design: R_DEG from the tail current, R_C from the swing."""
    generator = generator or load_generator(CELL)
    if design.i_tail <= 0 or design.swing <= 0:
        raise StudyError(f"{design.name}: tail current {design.i_tail} mA and swing {design.swing} mV")
    current = design.i_tail * 1e-3
    values = dict(nx_lower=design.nx_lower, nx_track=design.nx_track, nx_latch=design.nx_latch,
                  r_deg=round(tail_resistance(current), 1), r_load=round(design.swing * 1e-3 / current, 1),
                  i_tail=round(design.i_tail * WIRE_FACTOR, 3))
    try:
        return resolve(generator, values)
    except ParameterError as error:
        raise StudyError(f"{design.name}: {error}") from None


def design_name(axis, value):
    if axis is None:
        return "base"
    return f"{axis}_{value_text(value)}"


def designs(axes=None, base=None):
    """The base point and one point for every other value of each axis, each named once."""
    axes = AXES if axes is None else axes
    base = dict(BASE if base is None else base)
    unknown = sorted(set(axes) - set(base))
    if unknown:
        raise StudyError(f"axis {', '.join(unknown)} is no design value ({', '.join(base)})")
    found = {"base": Design("base", axes=tuple(axes), **base)}
    for axis, values in axes.items():
        if base[axis] not in values:
            raise StudyError(f"axis {axis}: the base value {base[axis]} is not among {values}")
        if len(set(values)) != len(values):
            raise StudyError(f"axis {axis}: a value is repeated in {values}")
        for value in values:
            if value == base[axis]:
                continue
            name = design_name(axis, value)
            found[name] = Design(name, axes=(axis,), **dict(base, **{axis: value}))
    return list(found.values())


def axis_designs(axis, points):
    """The designs of one axis in the order of their value, base included."""
    chosen = [point for point in points if axis in point.axes]
    return sorted(chosen, key=lambda point: getattr(point, axis))


# LAYOUT AND EXTRACTION

def point_folder(study_dir, design):
    return Path(study_dir) / "points" / design.name


def draw_point(design, study_dir):
    """The latch at the design's sizes as cml_latch_1, beside the other cells as built, with its
    schematic, LEF and EM probes. Returns the generator values and whether the EM check passes."""
    folder = point_folder(study_dir, design)
    for sub in ("gds", "spice", "lef"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    generator = load_generator(CELL)
    gds = folder / "gds" / f"{CELL}.gds"
    probes_path = folder / "gds" / f"{CELL}.em.json"
    values = generator_values(design, generator)
    probes = Probes()
    layout, top = draw(generator, values, name=CELL, probes=probes)
    write_gds(layout, top, str(gds))
    write_probes(str(probes_path), CELL, CELL, values, probes)
    report = io.StringIO()
    failures = em.check_cell(str(gds), str(probes_path), out=report, pending=em.Pending())
    (folder / "em.txt").write_text(report.getvalue())
    lef.write_cell_lef(str(gds), CELL, generator.PORTS, str(folder / "lef" / f"{CELL}.lef"))
    schematic = (ROOT / "cells" / CELL / f"{CELL}.spice").read_text()
    (folder / "spice" / f"{CELL}.spice").write_text(
        variant_schematic(schematic, CELL, CELL, device_sizes(generator, values)))
    for cell in LIBRARY:
        if cell == CELL:
            continue
        for source, target in ((ROOT / "build" / "gds" / f"{cell}.gds", folder / "gds" / f"{cell}.gds"),
                               (ROOT / "cells" / cell / f"{cell}.spice", folder / "spice" / f"{cell}.spice"),
                               (ROOT / "lef" / f"{cell}.lef", folder / "lef" / f"{cell}.lef")):
            if not source.is_file():
                raise StudyError(f"{source} missing (make library builds it)")
            shutil.copy(source, target)
    (folder / "values.json").write_text(json.dumps(dict(values, em_failures=failures), indent=1, sort_keys=True) + "\n")
    return values, failures == 0


def relative(path):
    text = os.path.relpath(os.path.abspath(path), ROOT)
    if text.startswith(".."):
        raise StudyError(f"{path} is outside the project, where signoff cannot read it")
    return text


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise StudyError(f"no TOML form for {value!r}")


def table_lines(header, entries):
    lines = [header]
    lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    return lines + [""]


def headroom_config(design, study_dir, source=HEADROOM):
    """The headroom configuration for the latch bench alone, on the point's cells."""
    try:
        data = tomllib.loads(Path(source).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{source}: not readable ({error})") from None
    benches = [bench for bench in data.get("bench", []) if bench.get("name") == HEADROOM_BENCH]
    if len(benches) != 1:
        raise StudyError(f"{source}: {len(benches)} benches named {HEADROOM_BENCH}")
    rows = {row["name"]: row for row in data.get("spec", []) if row.get("name") in HEADROOM_ROWS}
    missing = [name for name in HEADROOM_ROWS if name not in rows]
    if missing:
        raise StudyError(f"{source}: no spec row {', '.join(missing)}")
    if not data.get("corner"):
        raise StudyError(f"{source}: no corner")
    folder = relative(point_folder(study_dir, design))
    library = dict(data.get("library", {}), cells=list(LIBRARY), layout=f"{folder}/gds/{{cell}}.gds",
                   schematic=f"{folder}/spice/{{cell}}.spice", lef=[f"{folder}/lef/{{cell}}.lef", "lef/cml_site.lef"])
    lines = ["# Written by bottomrail.sizing_study from signoff/headroom.toml: the latch bench alone, with the",
             f"# latch of point {design.name}.",
             f'name = "sizing-{design.name}"', f'kind = {toml_value(data["kind"])}', f'kit = {toml_value(data["kit"])}',
             ""]
    if "spice" in data:
        lines += table_lines("[spice]", data["spice"])
    lines += table_lines("[library]", library)
    for corner in data["corner"]:
        lines += table_lines("[[corner]]", corner)
    lines += table_lines("[[bench]]", benches[0])

    # The library's reduced grid was shown to hold each row's least for the library's own cells only, so
    # a point runs every row on the full grid of conditions.
    for name in HEADROOM_ROWS:
        row = {key: value for key, value in rows[name].items() if key not in ("corners", "reason")}
        row["at"] = dict(FULL_GRID)
        lines += table_lines("[[spec]]", row)
    path = point_folder(study_dir, design) / "headroom.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def command(arguments, log, what):
    with open(log, "w") as stream:
        try:
            done = subprocess.run(arguments, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"))
        except OSError as error:
            raise StudyError(f"{what}: {error}") from None
    return done.returncode


def extract_point(design, study_dir):
    folder = point_folder(study_dir, design)
    config = folder / "extract.toml"
    text = (folder / "headroom.toml").read_text()
    config.write_text(re.sub(r'^name = ".*"$', f'name = "sizing-{design.name}-extract"', text, count=1, flags=re.M))
    netlist = folder / "extracted" / f"{CELL}.spice"
    netlist.unlink(missing_ok=True)
    code = command(["signoff", "extract", relative(config), CELL, "-j", "1", "--to", relative(folder / "extracted"),
                    "--out", relative(folder / "extract")], folder / "extract.txt", design.name)
    if code or not netlist.is_file():
        raise StudyError(f"{design.name}: signoff extract ended with {code}, see {folder / 'extract.txt'}")
    return netlist


def read_headroom(report):
    """Smallest margin of every headroom row from a signoff report; a row missing or not run fails."""
    try:
        data = json.loads(Path(report).read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"{report}: no signoff report ({error})") from None
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict):
        raise StudyError(f"{report}: no figures in the signoff report")
    found = {}
    for name in HEADROOM_ROWS:
        value = figures.get(f"spec.{name}")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise StudyError(f"{report}: no figure spec.{name}")
        found[name] = float(value)
    return found


def digest(texts=(), paths=()):
    hashed = hashlib.sha256()
    for text in texts:
        hashed.update(text.encode())
    for path in paths:
        hashed.update(Path(path).read_bytes())
    return hashed.hexdigest()


def headroom_inputs(design, study_dir):
    """Digest of what the point's headroom run reads: its configuration, deck and reference, its
    extracted latch standing for the latch layout, and the other cells' layouts and schematics."""
    folder = point_folder(study_dir, design)
    config = tomllib.loads((folder / "headroom.toml").read_text())
    bench = ROOT / config["bench"][0]["deck"]
    others = [folder / sub / f"{cell}.{kind}" for cell in LIBRARY if cell != CELL
              for sub, kind in (("gds", "gds"), ("spice", "spice"))]
    return digest([(folder / "headroom.toml").read_text()],
                  [bench, sizing.IREF, ROOT / "bottomrail" / "headroom.py", folder / "extracted" / f"{CELL}.spice",
                   folder / "spice" / f"{CELL}.spice", *others])


def headroom_point(design, study_dir, reuse=True):
    """Margins of the headroom rows at the point; an earlier run's are taken where everything it read
    is unchanged."""
    folder = point_folder(study_dir, design)
    out, stamp = folder / "headroom", folder / "headroom.sha256"
    inputs = headroom_inputs(design, study_dir)
    if not (reuse and stamp.is_file() and stamp.read_text() == inputs):
        stamp.unlink(missing_ok=True)
        command(["signoff", "run", relative(folder / "headroom.toml"), "--only", "spec", "-j", "1",
                 "--out", relative(out)], folder / "headroom.txt", design.name)
        stamp.write_text(inputs)
    try:
        return read_headroom(out / "report.json")
    except StudyError as error:
        # A bench that gave no figure leaves the point undecided, which refuses it.
        return dict(error=f"{error}, see {folder / 'headroom.txt'}")


# SIMULATION

def sim_point(design, netlist):
    netlists = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in sizing.CELLS}
    netlists[CELL] = Path(netlist)
    return sizing.Point(design.name, netlists)


def ladder(self_oscillation):
    """The study clock, then clocks from 0.3 to 2 times the self-oscillating frequency above it, on a
    0.1 GHz grid."""
    if not (math.isfinite(self_oscillation) and self_oscillation > 0):
        raise StudyError(f"self-oscillating frequency {self_oscillation} Hz")
    steps = {round(self_oscillation * factor / LADDER_GRID) * LADDER_GRID for factor in LADDER}
    return [STUDY_CLOCK] + sorted(step for step in steps if step > STUDY_CLOCK * (1 + 1e-9))


def full_swing_limit(results):
    """Highest clock of the ladder up to which every clock from the lowest divides at full swing, from
    (frequency, divides) pairs.

    None where the lowest does not divide; the flag says the top of the ladder divided, so the
    figure is a lower bound."""
    if not results:
        raise StudyError("no clock of the ladder was run")
    ordered = sorted(results)
    best = None
    for frequency, divides in ordered:
        if not divides:
            return best, False
        best = frequency
    return best, True


def deck_inputs(deck):
    """Digest of a deck and of every file it includes."""
    text = deck.path.read_text()
    paths = re.findall(r"^\.(?:include|lib)\s+(\S+)", text, re.M | re.I)
    return digest([text], paths)


def write(point, corner, mode, run_dir, reusable, frequency=STUDY_CLOCK):
    """A deck, noted as reusable where the same deck and the same files it includes already ran to the
    end of its window."""
    deck = sizing.write_deck(point, corner, mode, run_dir, frequency=frequency)
    stamp = deck.folder / "inputs.sha256"
    if stamp.is_file() and stamp.read_text() == deck_inputs(deck) and finished(deck):
        reusable.add(deck.folder.resolve())
    else:
        stamp.unlink(missing_ok=True)
    return deck


def finished(deck):
    try:
        for log in ("stdout.log", "stderr.log"):
            if sizing.fatal_line((deck.folder / log).read_text(errors="replace")) is not None:
                return False
        sizing.check_wave(deck)
    except (OSError, sizing.SizingError):
        return False
    return True


def run_decks(decks, cores, reusable=()):
    unique = {}
    for deck in decks:
        unique.setdefault(deck.folder.resolve(), deck)
    kept = {folder: dict(deck=deck, seconds=0.0, rows=None) for folder, deck in unique.items() if folder in reusable}
    results = sizing.run_all([deck for folder, deck in unique.items() if folder not in kept], cores)
    for result in results:
        (result["deck"].folder / "inputs.sha256").write_text(deck_inputs(result["deck"]))
        kept[result["deck"].folder.resolve()] = result
    return kept


def simulate(points, run_dir, cores, reuse=True):
    """Free-running and study-clock figures, then the ladder, for every point and corner."""
    first, reusable = [], set()
    for design, point in points:
        for corner in CORNERS:
            first.append(write(point, corner, "free", run_dir, reusable, frequency=0))
            first.append(write(point, corner, "clock", run_dir, reusable))
    done = run_decks(first, cores, reusable if reuse else ())
    figures = {}
    for (design, point) in points:
        for corner in CORNERS:
            free = done[Path(run_dir, sizing.deck_name(point, corner, "free", 0)).resolve()]
            clock = done[Path(run_dir, sizing.deck_name(point, corner, "clock", STUDY_CLOCK)).resolve()]
            figures[design.name, corner] = dict(free=free_figures(free), clock=clock_figures(clock))

    bases = {}
    for design, point in points:
        for corner in CORNERS:
            bases[design.name, corner] = ladder_base(figures[design.name, corner]["free"]["self"],
                                                     figures[design.name, "tt"]["free"]["self"])
    second = []
    for design, point in points:
        for corner in CORNERS:
            for frequency in ladder(bases[design.name, corner]):
                second.append(write(point, corner, "clock", run_dir, reusable, frequency=frequency))
    done = run_decks(second, cores, reusable if reuse else ())
    for design, point in points:
        for corner in CORNERS:
            pairs = []
            for frequency in ladder(bases[design.name, corner]):
                result = done[Path(run_dir, sizing.deck_name(point, corner, "clock", frequency)).resolve()]
                pairs.append((frequency, division(result).divides))
            figures[design.name, corner]["ladder"] = pairs
    return figures


def ladder_base(self_oscillation, typical):
    """The ladder starts at the self-oscillating frequency, at the typical corner's where the divider
    does not self-oscillate at this one, and at the study clock where it does at neither."""
    return self_oscillation or typical or STUDY_CLOCK


def read_wave(result):
    deck = result["deck"]
    try:
        return waveform.read_wrdata(deck.wave, sizing.SIGNALS)
    except waveform.WaveformError as error:
        raise StudyError(f"{deck.name}: {error}") from None


def excursion(result):
    """Peak-to-peak Q - Q_N over the last half of the window."""
    deck = result["deck"]
    times, vectors = read_wave(result)
    out = (vectors["v(q)"] - vectors["v(q_n)"])[times >= (deck.start + deck.stop) / 2]
    if out.size < waveform.MIN_POINTS:
        raise StudyError(f"{deck.name}: {out.size} samples in the last half of the window")
    return float(out.max() - out.min())


def division(result):
    deck = result["deck"]
    times, vectors = read_wave(result)
    try:
        return waveform.divides(times, vectors["v(q)"] - vectors["v(q_n)"], times,
                                vectors["v(clk)"] - vectors["v(clk_n)"], deck.start, 2 * sizing.L1_SWING)
    except waveform.WaveformError as error:
        raise StudyError(f"{deck.name}: {error}") from None


def free_figures(result):
    """Figures of a free-running divider; self is None where it settles instead of oscillating."""
    try:
        return sizing.figures(result)
    except sizing.SizingError:
        if excursion(result) >= STILL:
            raise
    times, vectors = read_wave(result)
    return dict(self=None, current=waveform.mean(times, vectors["i(vidiv)"], result["deck"].start))


def clock_figures(result):
    """Figures of a clocked divider; only the division and the current where it does not divide."""
    try:
        return sizing.figures(result)
    except sizing.SizingError:
        found = division(result)
        if found.divides:
            raise
    times, vectors = read_wave(result)
    return dict(division=found, swing=None, rise=None, fall=None, notch=None,
                current=waveform.mean(times, vectors["i(vidiv)"], result["deck"].start))


def scaled(value, scale):
    return None if value is None else float(value) * scale


def summary(design, corner, found, vdd, values, em_passes):
    clock, free = found["clock"], found["free"]
    full_swing, bound = full_swing_limit(found["ladder"])
    power = clock["current"] * vdd * 1e3
    self_oscillation = scaled(free["self"], 1e-9)
    return dict(point=design.name, corner=corner, nx_tail=values["nx_tail"], em=em_passes,
                i_tail=clock["current"] / 2 * 1e3,
                swing_design=design.swing, divides=bool(clock["division"].divides),
                swing=scaled(clock["swing"], 1e3), rise=scaled(clock["rise"], 1e12),
                fall=scaled(clock["fall"], 1e12), notch=scaled(clock["notch"], 1e3), self=self_oscillation,
                full_swing=scaled(full_swing, 1e-9), full_swing_bound=bound, power=power,
                efficiency=None if self_oscillation is None else self_oscillation / power)


# CHOICE

def feasible(rows, headroom, margins=HEADROOM_ROWS):
    """Why a point is refused, or an empty list: it divides at the study clock at both corners and
    keeps its margin on every headroom row."""
    reasons = []
    corners = {row["corner"] for row in rows}
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        reasons.append(f"no figures at {', '.join(missing)}")
    if not all(row["em"] for row in rows):
        reasons.append("fails the EM check")
    for row in rows:
        if not row["divides"]:
            reasons.append(f"does not divide at {STUDY_CLOCK / 1e9:g} GHz at {row['corner']}")
            continue
        if row["self"] is None:
            reasons.append(f"does not self-oscillate at {row['corner']}")
        if row["rise"] > RISE_LIMIT * 1e12:
            reasons.append(f"rise {row['rise']:.1f} ps over {RISE_LIMIT * 1e12:g} ps at {row['corner']}")
        if row["notch"] > NOTCH_FRACTION * row["swing"]:
            reasons.append(f"notch {row['notch']:.1f} mV over a tenth of the {row['swing']:.0f} mV swing at "
                           f"{row['corner']}")
    if "error" in headroom:
        return reasons + [f"headroom not measured: {headroom['error']}"]
    for name, margin in margins.items():
        if name not in headroom:
            reasons.append(f"no headroom figure {name}")
        elif headroom[name] < margin:
            reasons.append(f"{name} margin {headroom[name]:.1f} mV under {margin:g} mV")
    return reasons


def choose(table, headrooms, margins=HEADROOM_ROWS, corner="slow"):
    """Drive _1, the feasible point with the best efficiency at the corner, and the feasible point with
    the highest self-oscillating frequency there if it is faster than _1.

    The faster point is no drive of its own: a drive is a step in strength, and no point of the
    study's axes reaches one."""
    by_point = {}
    for row in table:
        by_point.setdefault(row["point"], []).append(row)
    candidates = {}
    for name, rows in by_point.items():
        if name not in headrooms:
            raise StudyError(f"point {name}: no headroom figures")
        if not feasible(rows, headrooms[name], margins):
            candidates[name] = {row["corner"]: row for row in rows}[corner]
    if not candidates:
        raise StudyError("no point keeps every limit")
    first = max(candidates, key=lambda name: (candidates[name]["efficiency"], name))
    fastest = max(candidates, key=lambda name: (candidates[name]["self"], name))
    return first, fastest if candidates[fastest]["self"] > candidates[first]["self"] else None


# TABLES AND PLOTS

def number(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def axis_rows(axis, points, table, headrooms):
    rows = []
    for design in axis_designs(axis, points):
        for corner in CORNERS:
            row = next(row for row in table if row["point"] == design.name and row["corner"] == corner)
            headroom = headrooms[design.name]
            full_swing = number(row["full_swing"], 1) + (" or more" if row["full_swing_bound"] else "")
            rows.append([f"{getattr(design, axis):g}", corner, "pass" if row["em"] else "fail",
                         number(row["i_tail"], 3), number(row["swing"], 0),
                         number(row["rise"], 1), number(row["notch"], 1), number(row["self"], 1), full_swing,
                         number(row["power"], 2), number(row["efficiency"], 2),
                         number(headroom.get("latch_on_vcb"), 1), number(headroom.get("latch_on_vce"), 1)])
    return rows


HEADER = ["value", "corner", "EM", "I_TAIL (mA)", "swing (mV)", "rise (ps)", "notch (mV)", "self-oscillation (GHz)",
          "full-swing limit (GHz)", "power (mW)", "efficiency (GHz/mW)", "V_CB margin (mV)", "V_CE margin (mV)"]


DRIVE_KEYS = ("i_tail", "r_deg", "r_load", "nx_tail", "nx_lower", "nx_track", "nx_latch")


def default_drive(values, generator=None):
    """The parameters of a drive that differ from the generator's defaults, as (name, drive, default)."""
    generator = generator or load_generator(CELL)
    return [(key, values[key], generator.PARAMETERS[key].default) for key in DRIVE_KEYS
            if not math.isclose(values[key], generator.PARAMETERS[key].default, rel_tol=1e-9)]


def write_tables(path, axes, points, table, headrooms, chosen, sizes, command_line):
    lines = [f".. Written by bottomrail.sizing_study ({command_line}); do not edit.", ""]
    for axis in axes:
        unit = f" ({UNITS[axis]})" if UNITS[axis] else ""
        lines += [f"{TITLES[axis][0].upper()}{TITLES[axis][1:]}{unit}", "~" * (len(TITLES[axis]) + len(unit)), ""]
        lines += rst_table(HEADER, axis_rows(axis, points, table, headrooms)) + [""]
    first = chosen[0]
    lines += ["Chosen point", "~~~~~~~~~~~~", ""]
    rows = [["_1", first] + [f"{sizes[first][key]:g}" for key in DRIVE_KEYS]]
    lines += rst_table(["drive", "point", *DRIVE_KEYS], rows) + [""]
    differ = default_drive(sizes[first])
    if differ:
        lines.append(f"The defaults of {CELL} differ from drive _1 in " +
                     ", ".join(f"{key} ({value:g} against {default:g})" for key, value, default in differ) + ".")
    else:
        lines.append(f"The defaults of {CELL} are drive _1.")
    Path(path).write_text("\n".join(lines) + "\n")


def plot_axis(path, axis, points, table, command_line):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    chosen = axis_designs(axis, points)
    x = [getattr(design, axis) for design in chosen]
    figure, panels = pyplot.subplots(2, 2, figsize=(6.4, 4.6), dpi=80)
    for panel, (key, label) in zip(panels.flat, (("rise", "rise (ps)"), ("notch", "notch (mV)"),
                                                 ("self", "self-oscillation (GHz)"),
                                                 ("efficiency", "efficiency (GHz/mW)"))):
        for corner, style in zip(CORNERS, ("o-", "s--")):
            y = [next(row[key] for row in table if row["point"] == design.name and row["corner"] == corner)
                 for design in chosen]
            y = [math.nan if value is None else value for value in y]
            panel.plot(x, y, style, label=corner)
        panel.set_ylabel(label, fontsize=8)
        panel.tick_params(labelsize=7)
        panel.grid(alpha=0.3)
    unit = f" ({UNITS[axis]})" if UNITS[axis] else ""
    for panel in panels[1]:
        panel.set_xlabel(TITLES[axis] + unit, fontsize=8)
    panels[0][0].legend(fontsize=7)
    figure.text(0.99, 0.005, command_line, ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


# STUDY

def prepare(points, study_dir, cores):
    """Draw and extract every point; {name: (netlist, generator values, whether EM passes)}."""
    sizes = {}
    for design in points:
        sizes[design.name] = draw_point(design, study_dir)
        headroom_config(design, study_dir)
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores) as pool:
        futures = {design.name: pool.submit(extract_point, design, study_dir) for design in points}
        return {name: (future.result(), *sizes[name]) for name, future in futures.items()}


def headrooms_of(points, study_dir, cores, reuse):
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores) as pool:
        futures = {design.name: pool.submit(headroom_point, design, study_dir, reuse) for design in points}
        return {name: future.result() for name, future in futures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizing study of cml_latch_1 on the divide-by-2")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "sizing")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--axis", action="append", choices=sorted(AXES), help="only these axes")
    parser.add_argument("--fresh", action="store_true", help="rerun every deck and headroom bench")
    args = parser.parse_args(argv)
    command_line = "make sizing"
    start = time.monotonic()
    try:
        axes = {axis: AXES[axis] for axis in args.axis} if args.axis else AXES
        points = designs(axes)
        prepared = prepare(points, args.run_dir, args.cores)
        print(f"drawn and extracted {len(points)} points after {time.monotonic() - start:.0f} s", flush=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as side:
            share = args.cores // 2
            pending = side.submit(headrooms_of, points, args.run_dir, max(1, share), not args.fresh)
            found = simulate([(design, sim_point(design, prepared[design.name][0])) for design in points],
                             args.run_dir / "decks", max(1, args.cores - share), reuse=not args.fresh)
            headrooms = pending.result()
        print(f"simulated after {time.monotonic() - start:.0f} s", flush=True)
        table = [summary(design, corner, found[design.name, corner], sizing.corner_settings(corner)["vdd"],
                         *prepared[design.name][1:]) for design in points for corner in CORNERS]
        refused = {design.name: feasible([row for row in table if row["point"] == design.name],
                                         headrooms[design.name]) for design in points}
        (args.run_dir / "study.json").write_text(json.dumps(dict(
            table=table, headroom=headrooms, refused=refused,
            designs=[dict(design.__dict__, axes=list(design.axes)) for design in points]), indent=1) + "\n")
        for name, reasons in refused.items():
            print(f"{name}: {'; '.join(reasons) or 'keeps every limit'}")
        chosen = choose(table, headrooms)
    except (StudyError, sizing.SizingError, waveform.WaveformError, OSError) as error:
        print(f"sizing study FAILED: {error}", file=sys.stderr)
        return 1

    args.doc.mkdir(parents=True, exist_ok=True)
    sizes = {name: entry[1] for name, entry in prepared.items()}
    write_tables(args.doc / "tables.rst", axes, points, table, headrooms, chosen, sizes, command_line)
    for axis in axes:
        plot_axis(args.doc / f"{axis}.png", axis, points, table, command_line)
    print(f"drive _1: {chosen[0]}, fastest eligible point: {chosen[1]} (not a drive)")
    for key, value, default in default_drive(sizes[chosen[0]]):
        print(f"the default {key} of {CELL} is {default:g}, drive _1 has {value:g}")
    print(f"sizing study of {len(points)} points took {time.monotonic() - start:.0f} s on {args.cores} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
