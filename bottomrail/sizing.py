import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bottomrail import waveform
from bottomrail.cell import load_generator

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ROOT / "signoff" / "cells.toml"
IREF = ROOT / "benches" / "iref.spice"
CELLS = ("cml_bias", "cml_latch_1", "cml_ef_1")
MODES = ("clock", "free")
ADMITTANCE = "admittance"

# LEVELS
L2_DROP = 1.0  # V below VCC, clock common mode
L2_HALF_SWING = 0.1  # V, L2 inputs span VCC - 1.1 to VCC - 0.9
AMPLITUDE = 0.1  # V peak per side, exactly the L2 window
L1_SWING = 0.2  # V per side, D inputs span VCC - 0.2 to VCC

# TRANSIENT
SETTLE = 1e-9
OUTPUT_PERIODS = 12  # ten for the figures, two spare for edge alignment
FREE_FLOOR = 5e9  # Hz, lowest self-oscillation the free window holds twelve periods of
MAX_STEP = 0.5e-12

# SECOND CALCULATIONS
AC_SWEEP = "dec 10 1e8 1e11"
CAPACITANCE_FREQUENCY = 10e9  # Hz, where Im(Y) / omega gives C_out
KICK = 20e-6  # A out of Q_N and MQ, 4 mV on 200 ohm

# A CML output is not a pure RC step. The switching current has its own edge and the follower and load latch
# draw base charge, so the Q rise may be up to 1.6 times 2.2 R_C C_out, and under 0.6 times means a wrong node.
RISE_BOUNDS = (0.6, 1.6)  # Q rise over 2.2 R_C C_out

BALANCE = 0.01  # V, largest Q - Q_N at the balanced operating point
TRACKING_FILE = "ac_tracking.txt"

# The clock pair's own edge adds to the RC rise, so the ratio sits a little over 1 at 10 GHz. A factor of 2 in
# C_out or a probe on the wrong node still falls outside.
TRACKING_RISE_BOUNDS = (0.6, 1.4)  # Q rise over 2.2 R_out C_out at the tracking, balanced point

# Both bounds sit at a factor of 2, and a feedthrough of the wrong sign leaves no dip to divide by.
NOTCH_BOUNDS = (0.5, 2.0)  # divider notch over held-data dip

# At 10 GHz the divider's output never reaches the held level within a plateau, so its notch is taken from a
# lower level than the held dip. The held run gives the trough only, at the edge where the divider's notch lies.
NOTCH_TROUGH_BOUNDS = (0.5, 2.0)  # divider notch over divider high level less held trough

WAVE = "wave.txt"
ADMITTANCE_FILES = {"q": "ac_q.txt", "q_n": "ac_q_n.txt"}
SIGNALS = ("v(q)", "v(q_n)", "v(clk)", "v(clk_n)", "i(vidiv)")
FATAL = re.compile(r"\berror\b|aborted|singular matrix|timestep too small|no simulations run|"
                   r"no such vector|can't find|unknown subckt|could not find", re.I)


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    netlists: dict  # cell name to extracted netlist


def default_point(extracted=ROOT / "build" / "extracted"):
    return Point("default", {cell: Path(extracted) / f"{cell}.spice" for cell in CELLS})


@dataclass(frozen=True)
class Deck:
    name: str
    folder: Path
    mode: str
    stop: float  # s, end of the transient
    start: float  # s, first time written

    @property
    def path(self):
        return self.folder / "deck.cir"

    @property
    def wave(self):
        return self.folder / WAVE


# CORNERS AND PORTS

def corner_table(path=CORNERS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: corners not readable ({error})") from None
    return {entry["name"]: entry for entry in data.get("corner", [])}


def corner_settings(corner, path=CORNERS):
    table = corner_table(path)
    if corner not in table:
        raise SizingError(f"corner {corner!r} not defined in {path} (defined: {', '.join(table) or 'none'})")
    entry = table[corner]
    try:
        return dict(hbt=entry["hbt"], res=entry["res"], vdd=float(entry["vdd"]), temp=float(entry["temp"]))
    except (KeyError, ValueError) as error:
        raise SizingError(f"{path}: corner {corner!r} incomplete ({error})") from None


def subckt_ports(path, cell):
    try:
        text = Path(path).read_text()
    except OSError:
        raise SizingError(f"{path}: netlist of {cell} missing (make extract writes build/extracted)") from None
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise SizingError(f"{path}: no .subckt {cell}")


def cell_ports(point):
    ports = {}
    for cell in CELLS:
        if cell not in point.netlists:
            raise SizingError(f"point {point.name}: no netlist given for {cell}")
        schematic = subckt_ports(ROOT / "cells" / cell / f"{cell}.spice", cell)
        extracted = subckt_ports(point.netlists[cell], cell)
        if [port.upper() for port in extracted] != [port.upper() for port in schematic]:
            raise SizingError(f"{point.netlists[cell]}: ports {' '.join(extracted)} differ from the "
                              f"schematic's {' '.join(schematic)}")
        ports[cell] = schematic
    return ports


def instance(name, cell, ports, **nets):
    if set(nets) != set(ports[cell]):
        raise SizingError(f"{name}: nets for {sorted(nets)}, ports of {cell} are {ports[cell]}")
    return f"{name} " + " ".join(nets[port] for port in ports[cell]) + f" {cell}"


# DECK

def window(mode, frequency):
    """End of the transient, on the grid of the largest step, so the deck states it exactly."""
    if mode == "clock":
        stop = SETTLE + OUTPUT_PERIODS * 2 / frequency
    else:
        stop = SETTLE + OUTPUT_PERIODS / FREE_FLOOR
    return math.ceil(round(stop / MAX_STEP, 6)) * MAX_STEP


def deck_name(point, corner, mode, frequency, held=False):
    if mode == "clock":
        return f"{point.name}_{corner}_clock_{frequency / 1e9:g}g" + ("_held" if held else "")
    return f"{point.name}_{corner}_{mode}"


def write_deck(point, corner, mode, run_dir, frequency=10e9, amplitude=AMPLITUDE, pdk_root=None, held=False):
    if mode not in MODES + (ADMITTANCE,):
        raise SizingError(f"mode {mode!r} unknown (modes: {', '.join(MODES + (ADMITTANCE,))})")
    if held and mode != "clock":
        raise SizingError(f"held data applies to the clocked deck, not to mode {mode!r}")
    if mode == "clock" and not (frequency > 0 and amplitude > 0):
        raise SizingError(f"clock of {frequency} Hz and {amplitude} V is not a clock")
    settings = corner_settings(corner)
    ports = cell_ports(point)
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for needed in (models / "models" / "cornerHBT.lib", models / "models" / "cornerRES.lib",
                   models / ".spiceinit", IREF):
        if not needed.is_file():
            raise SizingError(f"{needed} missing")

    vdd = settings["vdd"]
    common = vdd - L2_DROP
    stop = window(mode, frequency)
    title = {"clock": f"clocked at {frequency / 1e9:g} GHz, {amplitude * 1e3:g} mV peak per side",
             "free": "clock pair held at its common mode",
             ADMITTANCE: "output admittance with the clock static and the slave holding"}[mode]
    bench = "Divide-by-2 of two extracted cml_latch_1"
    if held:
        bench += " with the slave data held at L1"
    lines = [
        f"{bench}, point {point.name}, corner {corner}, {title}",
        f".lib {models / 'models' / 'cornerHBT.lib'} hbt_{settings['hbt']}",
        f".lib {models / 'models' / 'cornerRES.lib'} res_{settings['res']}",
        f".include {IREF}",
        *(f".include {Path(point.netlists[cell]).resolve()}" for cell in CELLS),
        f".temp {settings['temp']:g}",
        "* Gear integration: the trapezoidal rule stops with a time step too small in some clocked runs.",
        ".option method=gear",
        "",
        "* SUPPLY",
        f"VCC VCC 0 {vdd:g}",
        "VEE VEE 0 0",
        "VIDIV VCC VCC_DIV 0  $ divider current",
        "",
        "* BIAS",
        "XREF IREF VCC VEE iref_ref",
        instance("XBIAS", "cml_bias", ports, IREF="IREF", VB="VB", VCC="VCC", VEE="VEE"),
        "",
        "* CLOCK AT L2",
    ]
    if mode == "clock":
        lines += [f"VCLK CLK 0 SIN({common:g} {amplitude:g} {frequency:g} 0 0 0)",
                  f"VCLK_N CLK_N 0 SIN({common:g} {amplitude:g} {frequency:g} 0 0 180)"]
    elif mode == ADMITTANCE:
        lines += [f"VCLK CLK 0 {common + L2_HALF_SWING:g}", f"VCLK_N CLK_N 0 {common - L2_HALF_SWING:g}"]
    else:
        lines += [f"VCLK CLK 0 {common:g}", f"VCLK_N CLK_N 0 {common:g}"]
    slave_data = ("DH", "DL") if held else ("MQ", "MQ_N")
    lines += [
        "",
        "* DIVIDER",
        instance("XMASTER", "cml_latch_1", ports, D="Q_N", D_N="Q", CLK="CLK", CLK_N="CLK_N",
                 Q="MQ", Q_N="MQ_N", VB="VB", VCC="VCC_DIV", VEE="VEE"),
        instance("XSLAVE", "cml_latch_1", ports, D=slave_data[0], D_N=slave_data[1], CLK="CLK_N", CLK_N="CLK",
                 Q="Q", Q_N="Q_N", VB="VB", VCC="VCC_DIV", VEE="VEE"),
        "",
        "* LOAD",
        "* The load latch is held tracking, where its input pair conducts and loads Q and Q_N most.",
        instance("XEF", "cml_ef_1", ports, A="Q", A_N="Q_N", Y="Y", Y_N="Y_N", VB="VB", VCC="VCC", VEE="VEE"),
        f"VLCK LCK 0 {common + L2_HALF_SWING:g}",
        f"VLCK_N LCK_N 0 {common - L2_HALF_SWING:g}",
        instance("XLOAD", "cml_latch_1", ports, D="Q", D_N="Q_N", CLK="LCK", CLK_N="LCK_N",
                 Q="LQ", Q_N="LQ_N", VB="VB", VCC="VCC", VEE="VEE"),
        "",
    ]
    if held:
        lines += ["", "* HELD DATA", f"VDH DH 0 {vdd:g}", f"VDL DL 0 {vdd - L1_SWING:g}"]
    if mode == ADMITTANCE:
        lines += admittance_lines(vdd)
    else:
        lines += [
            "",
            "* START",
            "* The master output is set apart at the operating point, so every run starts from one",
            "* state instead of from whatever imbalance the solver leaves at the balanced point.",
            f".ic v(MQ)={vdd - 0.05:g} v(MQ_N)={vdd - 0.15:g}",
            "",
            ".control",
            "set num_threads = 1",
            f"tran {MAX_STEP:g} {stop:g} {SETTLE:g} {MAX_STEP:g}",
            f"wrdata {WAVE} " + " ".join(SIGNALS),
            ".endc",
        ]
    lines.append(".end")
    text = "\n".join(lines) + "\n"

    folder = Path(run_dir) / deck_name(point, corner, mode, frequency, held)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(text)
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    return Deck(folder.name, folder, mode, stop, SETTLE)


def admittance_lines(vdd):
    return [
        "",
        "* START",
        "* Both latches are bistable with the clock static, and the solver settles at the balanced point",
        "* even with a .nodeset. The DC sinks keep Q high and MQ low instead and add no AC admittance.",
        f".nodeset v(Q)={vdd:g} v(Q_N)={vdd - L1_SWING:g} v(MQ)={vdd - L1_SWING:g} v(MQ_N)={vdd:g}",
        f"IKICK Q_N 0 DC {KICK:g}",
        f"IKICK_M MQ 0 DC {KICK:g}",
        "",
        "* PROBES",
        "IQ 0 Q DC 0 AC 1",
        "IQ_N 0 Q_N DC 0 AC 0",
        "",
        ".control",
        "set num_threads = 1",
        "op",
        "print v(q) v(q_n)",
        f"ac {AC_SWEEP}",
        f"wrdata {ADMITTANCE_FILES['q']} v(q) v(q_n)",
        "alter IQ acmag=0",
        "alter IQ_N acmag=1",
        f"ac {AC_SWEEP}",
        f"wrdata {ADMITTANCE_FILES['q_n']} v(q) v(q_n)",
        ".endc",
    ]


# SIMULATION

def check_wave(deck):
    """Rows of a deck's wrdata file, read by the waveform reader, that cover the whole window."""
    if not deck.wave.is_file():
        raise SizingError(f"{deck.name}: {deck.wave} not written")
    least = round((deck.stop - deck.start) / MAX_STEP)
    try:
        times, _ = waveform.read_wrdata(deck.wave, SIGNALS, min_points=least)
    except waveform.WaveformError as error:
        raise SizingError(str(error)) from None
    if times[0] > deck.start + MAX_STEP or times[-1] < deck.stop * (1 - 1e-9):
        raise SizingError(f"{deck.wave}: spans {times[0]:.4g} to {times[-1]:.4g} s, "
                          f"{deck.start:.4g} to {deck.stop:.4g} s expected")
    return len(times)


def fatal_line(text):
    """The first line of an ngspice log that voids the run, or None.

    Gmin stepping hits singular steps on its way to the operating point; a singular matrix there is
    no fault once the stepping completes. Anywhere else it is."""
    stepping = None
    for line in text.splitlines():
        if line.startswith("Note: Starting dynamic gmin stepping"):
            stepping = []
        elif line.startswith(("Note: Dynamic gmin stepping completed", "Note: True gmin stepping completed")):
            stepping = None
        elif stepping is not None and line.startswith("Warning: singular matrix"):
            stepping.append(line.strip())
            continue
        if FATAL.search(line):
            return line.strip()
    return stepping[0] if stepping else None


def run(deck):
    if not shutil.which("ngspice"):
        raise SizingError("ngspice not found")
    deck.wave.unlink(missing_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    start = time.monotonic()
    with open(deck.folder / "stdout.log", "w") as out, open(deck.folder / "stderr.log", "w") as err:
        code = subprocess.run(["ngspice", "-b", deck.path.name], cwd=deck.folder, env=env,
                              stdout=out, stderr=err).returncode
    seconds = time.monotonic() - start
    if code:
        raise SizingError(f"{deck.name}: ngspice exited with {code}, see {deck.folder / 'stdout.log'}")
    for log in ("stdout.log", "stderr.log"):
        line = fatal_line((deck.folder / log).read_text(errors="replace"))
        if line is not None:
            raise SizingError(f"{deck.name}: ngspice reported '{line}' in {log}")
    rows = check_wave(deck) if deck.mode in MODES else None
    return dict(deck=deck, seconds=seconds, rows=rows)


def run_all(decks, cores):
    if cores < 1:
        raise SizingError(f"{cores} cores given")
    folders = [deck.folder.resolve() for deck in decks]
    if len(set(folders)) != len(folders):
        raise SizingError("two decks share one run folder")
    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(cores, len(decks)) or 1) as pool:
        futures = {pool.submit(run, deck): folder for deck, folder in zip(decks, folders)}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except (SizingError, OSError) as error:
                errors.append(str(error))
    if errors:
        raise SizingError("\n".join(sorted(errors)))
    return [results[folder] for folder in folders]


# FIGURES

def figures(result):
    deck = result["deck"]
    try:
        time_axis, vectors = waveform.read_wrdata(deck.wave, SIGNALS)
        out = vectors["v(q)"] - vectors["v(q_n)"]
        clock = vectors["v(clk)"] - vectors["v(clk_n)"]
        found = dict(frequency=waveform.frequency(time_axis, out, deck.start),
                     swing=waveform.swing(time_axis, out, deck.start),
                     rise=waveform.rise_time(time_axis, out, deck.start)[1],
                     fall=waveform.fall_time(time_axis, out, deck.start)[1],
                     current=waveform.mean(time_axis, vectors["i(vidiv)"], deck.start))
        if deck.mode == "clock":
            found["division"] = waveform.divides(time_axis, out, time_axis, clock, deck.start, 2 * L1_SWING)
            found["notch"] = waveform.notch(time_axis, out, deck.start)[1]
        else:
            found["self"] = waveform.self_oscillating_frequency(time_axis, out, deck.start)
    except waveform.WaveformError as error:
        raise SizingError(f"{deck.name}: {error}") from None
    return found


def table_rows(results, found):
    rows = []
    for result, figure in zip(results, found):
        division = figure.get("division")
        if division is None:
            divides = "-"
        else:
            divides = "yes" if division.divides else f"no ({division.reason})"
        rows.append([result["deck"].name, divides, f"{figure['frequency'] / 1e9:.3f}",
                     f"{figure['self'] / 1e9:.2f}" if "self" in figure else "-",
                     f"{figure['swing'] * 1e3:.0f}", f"{figure['rise'] * 1e12:.1f}", f"{figure['fall'] * 1e12:.1f}",
                     f"{figure['notch'] * 1e3:.1f}" if "notch" in figure else "-",
                     f"{figure['current'] * 1e3:.3f}", f"{result['seconds']:.1f}"])
    return rows


# SECOND CALCULATIONS

def load_resistance():
    return float(load_generator("cml_latch_1").PARAMETERS["r_load"].default)


def printed_levels(deck, names):
    try:
        text = (deck.folder / "stdout.log").read_text(errors="replace")
    except OSError:
        raise SizingError(f"{deck.name}: no stdout.log") from None
    found = {}
    for name in names:
        match = re.search(rf"^v\({name}\) = (\S+)$", text, re.M)
        try:
            found[name] = float(match.group(1))
        except (AttributeError, ValueError):
            raise SizingError(f"{deck.name}: operating point of v({name}) not printed") from None
        if not math.isfinite(found[name]):
            raise SizingError(f"{deck.name}: operating point of v({name}) is {match.group(1)}")
    return found


def operating_levels(deck):
    found = printed_levels(deck, ("q", "q_n"))
    if found["q"] - found["q_n"] < waveform.SWING_FRACTION * L1_SWING:
        raise SizingError(f"{deck.name}: operating point has Q - Q_N = {(found['q'] - found['q_n']) * 1e3:.1f} mV, "
                          f"Q is not held high")
    return found


def read_admittance(path, points):
    try:
        rows = Path(path).read_text().split("\n")
    except OSError:
        raise SizingError(f"{path}: not written") from None
    table = []
    for number, row in enumerate(rows, 1):
        if not row.strip():
            continue
        try:
            values = [float(word) for word in row.split()]
        except ValueError:
            raise SizingError(f"{path}:{number}: not a number row") from None
        if len(values) != 6 or not all(math.isfinite(value) for value in values) or values[3] != values[0]:
            raise SizingError(f"{path}:{number}: frequency and two complex values expected")
        table.append(values)
    if len(table) < points:
        raise SizingError(f"{path}: {len(table)} frequencies, {points} expected")
    table = np.array(table)
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]


def capacitance(frequency, impedance, at=CAPACITANCE_FREQUENCY):
    """C and R of the parallel RC with the admittance of the node at one frequency."""
    index = np.flatnonzero(np.isclose(frequency, at, rtol=1e-6))
    if not index.size:
        raise SizingError(f"no admittance at {at:g} Hz")
    impedance = impedance[index[0]]
    if impedance == 0:
        raise SizingError(f"zero impedance at {at:g} Hz")
    admittance = 1 / impedance
    if admittance.imag <= 0 or admittance.real <= 0:
        raise SizingError(f"admittance {admittance:.4g} S at {at:g} Hz is not a resistor and capacitor")
    return admittance.imag / (2 * math.pi * at), 1 / admittance.real


def sweep_points(sweep=AC_SWEEP):
    _, per_decade, start, stop = sweep.split()
    return int(per_decade) * round(math.log10(float(stop) / float(start))) + 1


def output_capacitance(deck):
    operating_levels(deck)
    found = {}
    for name, file in ADMITTANCE_FILES.items():
        frequency, z_q, z_q_n = read_admittance(deck.folder / file, sweep_points())
        found[name] = capacitance(frequency, z_q if name == "q" else z_q_n)
    return found


def within(ratio, bounds, what):
    low, high = bounds
    if not low <= ratio <= high:
        raise SizingError(f"{what} ratio {ratio:.2f} outside {low:g} to {high:g}")
    return ratio


def output_rises(deck):
    try:
        time_axis, vectors = waveform.read_wrdata(deck.wave, SIGNALS)
        return {name: waveform.rise_time(time_axis, vectors[f"v({name})"], deck.start)[1] for name in ("q", "q_n")}
    except waveform.WaveformError as error:
        raise SizingError(f"{deck.name}: {error}") from None


def rise_check(point, corner, run_dir, frequency=10e9, cores=2):
    decks = [write_deck(point, corner, ADMITTANCE, run_dir),
             write_deck(point, corner, "clock", run_dir, frequency=frequency)]
    results = run_all(decks, cores)
    found = output_capacitance(decks[0])
    rise = output_rises(decks[1])
    resistance = load_resistance()
    estimate = 2.2 * resistance * found["q"][0]
    return dict(r_load=resistance, c_q=found["q"][0], c_q_n=found["q_n"][0], r_q=found["q"][1],
                r_q_n=found["q_n"][1], estimate=estimate, estimate_q_n=2.2 * resistance * found["q_n"][0],
                rise_q=rise["q"], rise_q_n=rise["q_n"], rise=figures(results[1])["rise"],
                ratio=rise["q"] / estimate, seconds=max(result["seconds"] for result in results))


def find_line(lines, name):
    found = [number for number, text in enumerate(lines) if text.split()[:1] == [name]]
    if len(found) != 1:
        raise SizingError(f"{len(found)} lines for {name} in the admittance deck, one expected")
    return found[0]


def replace_line(lines, name, line):
    lines[find_line(lines, name)] = line


def write_tracking_admittance(point, corner, run_dir, pdk_root=None):
    # Derived from the held admittance deck, so the divider, bias and loads stay those of write_deck.
    base = write_deck(point, corner, ADMITTANCE, run_dir, pdk_root=pdk_root)
    lines = base.path.read_text().splitlines()
    if "* START" not in lines:
        raise SizingError(f"{base.path}: no START block")
    lines = lines[:lines.index("* START")]
    vdd = corner_settings(corner)["vdd"]
    common = vdd - L2_DROP

    lines[0] = (f"Divide-by-2 of two extracted cml_latch_1, point {point.name}, corner {corner}, output admittance "
                f"with the slave tracking balanced data and the master holding")

    # The Q edge comes with the slave tracking and the master holding, and Q passes through balance halfway, where
    # the load latch's track pair holds the most diffusion charge. Q_N falls while Q rises, so the probe drives
    # both in opposite phase and every capacitance between them counts twice.
    replace_line(lines, "VCLK", f"VCLK CLK 0 {common - L2_HALF_SWING:g}")
    replace_line(lines, "VCLK_N", f"VCLK_N CLK_N 0 {common + L2_HALF_SWING:g}")
    ports = cell_ports(point)
    slave = lines[find_line(lines, "XSLAVE")].split()
    nets = dict(zip(ports["cml_latch_1"], slave[1:-1]), D="DB", D_N="DB_N")
    replace_line(lines, "XSLAVE", instance("XSLAVE", "cml_latch_1", ports, **nets))
    lines += [
        "* DATA AT BALANCE",
        f"VDB DB 0 {vdd - L1_SWING / 2:g}",
        f"VDB_N DB_N 0 {vdd - L1_SWING / 2:g}",
        "",
        "* START",
        "* A DC sink sets the holding master's state, as in the held deck.",
        f".nodeset v(MQ)={vdd - L1_SWING:g} v(MQ_N)={vdd:g}",
        f"IKICK_M MQ 0 DC {KICK:g}",
        "",
        "* PROBES IN OPPOSITE PHASE",
        "IQ 0 Q DC 0 AC 1",
        "IQ_N Q_N 0 DC 0 AC 1",
        "",
        ".control",
        "set num_threads = 1",
        "op",
        "print v(q) v(q_n) v(mq) v(mq_n)",
        f"ac {AC_SWEEP}",
        f"wrdata {TRACKING_FILE} v(q) v(q_n)",
        ".endc",
        ".end",
    ]

    folder = Path(run_dir) / f"{point.name}_{corner}_admittance_tracking"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text("\n".join(lines) + "\n")
    shutil.copy(base.folder / ".spiceinit", folder / ".spiceinit")
    return Deck(folder.name, folder, ADMITTANCE, 0.0, 0.0)


def balanced_levels(deck):
    found = printed_levels(deck, ("q", "q_n", "mq", "mq_n"))
    if abs(found["q"] - found["q_n"]) > BALANCE:
        raise SizingError(f"{deck.name}: operating point has Q - Q_N = {(found['q'] - found['q_n']) * 1e3:.1f} mV, "
                          f"Q is not balanced")
    if abs(found["mq"] - found["mq_n"]) < waveform.SWING_FRACTION * L1_SWING:
        raise SizingError(f"{deck.name}: operating point has MQ - MQ_N = "
                          f"{(found['mq'] - found['mq_n']) * 1e3:.1f} mV, the master is not holding")
    return found


def tracking_capacitance(deck):
    """C and R at Q and at Q_N, each the half circuit of the opposite-phase probe."""
    balanced_levels(deck)
    frequency, z_q, z_q_n = read_admittance(deck.folder / TRACKING_FILE, sweep_points())
    return dict(q=capacitance(frequency, z_q), q_n=capacitance(frequency, -z_q_n))


def tracking_rise_check(point, corner, run_dir, frequency=10e9, cores=2):
    decks = [write_tracking_admittance(point, corner, run_dir),
             write_deck(point, corner, "clock", run_dir, frequency=frequency)]
    results = run_all(decks, cores)
    found = tracking_capacitance(decks[0])
    rise = output_rises(decks[1])

    # R_out of the same run stands for R_C, so the estimate follows a re-sized load.
    estimate = {name: 2.2 * resistance * value for name, (value, resistance) in found.items()}
    return dict(r_load=load_resistance(), c_q=found["q"][0], c_q_n=found["q_n"][0], r_q=found["q"][1],
                r_q_n=found["q_n"][1], estimate=estimate["q"], estimate_q_n=estimate["q_n"], rise_q=rise["q"],
                rise_q_n=rise["q_n"], rise=figures(results[1])["rise"], ratio=rise["q"] / estimate["q"],
                seconds=max(result["seconds"] for result in results))


def feedthrough(t, v, start):
    """Settled level of a held output and its deepest dip and highest bump about it."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    inside = t >= start
    t, v = t[inside], v[inside]
    if t.size < waveform.MIN_POINTS:
        raise SizingError(f"{t.size} samples after {start:g} s, at least {waveform.MIN_POINTS} needed")
    if v.min() <= 0:
        raise SizingError(f"output reaches {v.min() * 1e3:.1f} mV, not held high")
    span = np.diff(t)
    weights = np.concatenate(([0.0], span)) / 2 + np.concatenate((span, [0.0])) / 2
    level = waveform.weighted_median(v, weights)
    return dict(level=float(level), dip=float(level - v.min()), bump=float(v.max() - level))


def notch_check(point, corner, run_dir, frequency=10e9, cores=2):
    decks = [write_deck(point, corner, "clock", run_dir, frequency=frequency),
             write_deck(point, corner, "clock", run_dir, frequency=frequency, held=True)]
    results = run_all(decks, cores)
    notch = figures(results[0])["notch"]
    deck = decks[1]
    try:
        time_axis, vectors = waveform.read_wrdata(deck.wave, SIGNALS)
    except waveform.WaveformError as error:
        raise SizingError(f"{deck.name}: {error}") from None
    try:
        held = feedthrough(time_axis, vectors["v(q)"] - vectors["v(q_n)"], deck.start)
    except SizingError as error:
        raise SizingError(f"{deck.name}: {error}") from None
    if held["dip"] <= 0:
        raise SizingError(f"{deck.name}: no dip in the held output")
    return dict(notch=notch, **held, ratio=notch / held["dip"], seconds=max(result["seconds"] for result in results))


def edge_trough(t, v, clock, start):
    """Lowest held output between a track-to-hold crossing of the slave's clock and the next crossing.

    The slave's CLK pin is on CLK_N, so it holds while v(clk) - v(clk_n) is above zero."""
    t, v, clock = np.asarray(t, float), np.asarray(v, float), np.asarray(clock, float)
    holds = waveform.crossings(t, clock, 0.0, 1)
    tracks = waveform.crossings(t, clock, 0.0, -1)
    troughs = []
    for opening in holds[holds > start]:
        closing = tracks[tracks > opening]
        if not closing.size:
            continue
        inside = (t > opening) & (t < closing[0])
        if not inside.any():
            raise SizingError(f"no sample between the clock crossings at {opening:g} s and {closing[0]:g} s")
        troughs.append(v[inside].min())
    if not troughs:
        raise SizingError(f"no whole track-to-hold window of the slave's clock after {start:g} s")
    trough = float(min(troughs))
    if trough <= 0:
        raise SizingError(f"output reaches {trough * 1e3:.1f} mV after a track-to-hold edge, not held high")
    return trough


def held_trough(deck):
    try:
        time_axis, vectors = waveform.read_wrdata(deck.wave, SIGNALS)
        return edge_trough(time_axis, vectors["v(q)"] - vectors["v(q_n)"], vectors["v(clk)"] - vectors["v(clk_n)"],
                           deck.start)
    except (waveform.WaveformError, SizingError) as error:
        raise SizingError(f"{deck.name}: {error}") from None


def divider_high(deck):
    try:
        time_axis, vectors = waveform.read_wrdata(deck.wave, SIGNALS)
        return float(waveform.levels(time_axis, vectors["v(q)"] - vectors["v(q_n)"], deck.start)[0])
    except waveform.WaveformError as error:
        raise SizingError(f"{deck.name}: {error}") from None


def trough_ratio(notch, high, trough):
    if high <= trough:
        raise SizingError(f"held trough {trough * 1e3:.1f} mV is not below the divider's high level "
                          f"{high * 1e3:.1f} mV")
    return notch / (high - trough)


def notch_trough_check(point, corner, run_dir, frequency=10e9, cores=2):
    decks = [write_deck(point, corner, "clock", run_dir, frequency=frequency),
             write_deck(point, corner, "clock", run_dir, frequency=frequency, held=True)]
    results = run_all(decks, cores)
    notch = figures(results[0])["notch"]
    high = divider_high(decks[0])
    trough = held_trough(decks[1])
    return dict(notch=notch, high=high, trough=trough, estimate=high - trough,
                ratio=trough_ratio(notch, high, trough), seconds=max(result["seconds"] for result in results))


def print_check(check, found, corner, frequency):
    if check in ("rise", "rise-tracking"):
        held = check == "rise"
        r_c = "R_C" if held else "R_out"
        bounds = RISE_BOUNDS if held else TRACKING_RISE_BOUNDS
        rows = [("R_C, r_load default of cml_latch_1", f"{found['r_load']:.0f} ohm"),
                ("operating point", "slave holding, Q high" if held else "slave tracking, Q and Q_N balanced"),
                ("probe", "Q alone, then Q_N alone" if held else "Q and Q_N in opposite phase"),
                (f"C_out at Q, {CAPACITANCE_FREQUENCY / 1e9:g} GHz", f"{found['c_q'] * 1e15:.1f} fF"),
                (f"C_out at Q_N, {CAPACITANCE_FREQUENCY / 1e9:g} GHz", f"{found['c_q_n'] * 1e15:.1f} fF"),
                ("R_out at Q and Q_N", f"{found['r_q']:.0f} and {found['r_q_n']:.0f} ohm"),
                (f"2.2 {r_c} C_out at Q", f"{found['estimate'] * 1e12:.1f} ps"),
                (f"2.2 {r_c} C_out at Q_N", f"{found['estimate_q_n'] * 1e12:.1f} ps"),
                ("rise of Q", f"{found['rise_q'] * 1e12:.1f} ps"),
                ("rise of Q_N", f"{found['rise_q_n'] * 1e12:.1f} ps"),
                ("rise of Q - Q_N", f"{found['rise'] * 1e12:.1f} ps"),
                (f"rise of Q over 2.2 {r_c} C_out", f"{found['ratio']:.2f} (bounds {bounds[0]:g} to {bounds[1]:g})")]
    elif check == "notch-trough":
        rows = [("divider notch of Q - Q_N", f"{found['notch'] * 1e3:.1f} mV"),
                ("divider high level of Q - Q_N", f"{found['high'] * 1e3:.1f} mV"),
                ("held trough after the slave's track-to-hold edge", f"{found['trough'] * 1e3:.1f} mV"),
                ("divider high level less held trough", f"{found['estimate'] * 1e3:.1f} mV"),
                ("divider notch over high level less held trough", f"{found['ratio']:.2f} (bounds "
                                                                   f"{NOTCH_TROUGH_BOUNDS[0]:g} to "
                                                                   f"{NOTCH_TROUGH_BOUNDS[1]:g})")]
    else:
        rows = [("divider notch of Q - Q_N", f"{found['notch'] * 1e3:.1f} mV"),
                ("held level of Q - Q_N", f"{found['level'] * 1e3:.1f} mV"),
                ("held dip", f"{found['dip'] * 1e3:.1f} mV"),
                ("held bump", f"{found['bump'] * 1e3:.1f} mV"),
                ("divider notch over held dip", f"{found['ratio']:.2f} (bounds {NOTCH_BOUNDS[0]:g} to "
                                                f"{NOTCH_BOUNDS[1]:g})")]
    print(f"{check} check, corner {corner}, clock {frequency / 1e9:g} GHz")
    print("| figure | value |")
    print("|---|---|")
    for name, value in rows:
        print(f"| {name} | {value} |")
    print(f"\nngspice, longest run: {found['seconds']:.1f} s")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="divide-by-2 of the extracted latches, one point")
    parser.add_argument("--run-dir", required=True, type=Path)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--mode", choices=MODES)
    parser.add_argument("--check", choices=("rise", "rise-tracking", "notch", "notch-trough"),
                        help="second calculation of one figure")
    parser.add_argument("--frequency", type=float, action="append", help="clock, Hz")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE, help="clock, V peak per side")
    parser.add_argument("--cores", type=int, default=1)
    args = parser.parse_args(argv)

    if (args.mode is None) == (args.check is None):
        parser.error("give either --mode or --check")
    if args.check:
        if len(args.corner or []) > 1 or len(args.frequency or []) > 1:
            parser.error("--check takes one corner and one frequency")
        corner, frequency = (args.corner or ["tt"])[0], (args.frequency or [10e9])[0]
        check = {"rise": (rise_check, RISE_BOUNDS, "rise"),
                 "rise-tracking": (tracking_rise_check, TRACKING_RISE_BOUNDS, "rise at the tracking point"),
                 "notch": (notch_check, NOTCH_BOUNDS, "notch"),
                 "notch-trough": (notch_trough_check, NOTCH_TROUGH_BOUNDS, "notch against the held trough")}
        calculate, bounds, what = check[args.check]
        try:
            found = calculate(default_point(), corner, args.run_dir, frequency=frequency, cores=args.cores)
            print_check(args.check, found, corner, frequency)
            within(found["ratio"], bounds, what)
        except (SizingError, OSError) as error:
            print(f"sizing check FAILED: {error}", file=sys.stderr)
            return 1
        return 0

    if args.mode == "free" and args.frequency:
        parser.error("--frequency applies to --mode clock")
    frequencies = (args.frequency or [10e9]) if args.mode == "clock" else [0.0]
    point = default_point()
    try:
        decks = [write_deck(point, corner, args.mode, args.run_dir, frequency=frequency, amplitude=args.amplitude)
                 for corner in args.corner or ["tt"] for frequency in frequencies]
        results = run_all(decks, args.cores)
        found = [figures(result) for result in results]
    except (SizingError, OSError) as error:
        print(f"sizing FAILED: {error}", file=sys.stderr)
        return 1

    header = ["deck", "divides", "f_out (GHz)", "self-oscillation (GHz)", "swing (mV)", "rise (ps)",
              "fall (ps)", "notch (mV)", "I_DIV (mA)", "ngspice (s)"]
    print("| " + " | ".join(header) + " |")
    print("|" + "|".join("---" for _ in header) + "|")
    for row in table_rows(results, found):
        print("| " + " | ".join(row) + " |")
    print("\nSwing, edges and notch are of Q - Q_N. Rise and fall run from 10 to 90 % of the swing, and the "
          "self-oscillation is twice the free-running output frequency. I_DIV is the mean current of both latches.")
    for deck in decks:
        print(f"{deck.name}: {deck.path}, {deck.wave} ({' '.join(SIGNALS)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
