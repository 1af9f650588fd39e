import argparse
import csv
import itertools
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

# HEADROOM RULE

VCE_MAX = 1.4                 # V, a device that carries current
VCB_MIN = -0.3                # V, a device that carries current
VCB_OFF_MAX = 3.8             # V, an off device (BV_CBO)
VEB_OFF_MAX = 1.0             # V, reverse emitter-base voltage of an off device (BV_EBO)
ON_SHARE = 0.1                # a device is on above this share of its bias current
ON_FLOOR = 1e-6               # A, a device whose largest current stays below this is never on

RULES = ("on_vce", "on_vcb", "off_vcb", "off_veb")
NPN_MODEL = "npn13g2"
RESULT_FILE = "headroom.json"


class HeadroomError(Exception):
    """An operating point or netlist that the bench cannot read."""


# RAW FILE

def read_raw(path):
    """Vectors of an ngspice ASCII raw file with one plot, as {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise HeadroomError(f"{path}: no operating-point file")
    lines = path.read_text(errors="replace").splitlines()
    header, index = {}, 0
    while index < len(lines) and lines[index] != "Variables:":
        key, colon, text = lines[index].partition(":")
        if not colon:
            raise HeadroomError(f"{path}:{index + 1}: unparsed header line {lines[index][:60]!r}")
        header[key.strip()] = text.strip()
        index += 1
    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise HeadroomError(f"{path}: header has no '{key}'")
    if header["Flags"] != "real":
        raise HeadroomError(f"{path}: flags '{header['Flags']}', only real ASCII data is read")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except ValueError:
        raise HeadroomError(f"{path}: variable or point count is not a number") from None
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) != 3 or words[0] != str(len(names)):
            raise HeadroomError(f"{path}: unparsed variable line {line[:60]!r}")
        names.append(words[1].lower())
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index] != "Values:":
        raise HeadroomError(f"{path}: variable list cut short or 'Values:' missing")
    values = [line for line in lines[index + 1:] if line.strip()]
    if len(values) != count * points:
        raise HeadroomError(f"{path}: {len(values)} values for {count} variables at {points} points")
    numbers = []
    for position, line in enumerate(values):
        words = line.split()
        point, first = divmod(position, count)
        expected = 2 if first == 0 else 1
        if len(words) != expected or (expected == 2 and words[0] != str(point)):
            raise HeadroomError(f"{path}: unparsed value line {line.strip()[:60]!r}")
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise HeadroomError(f"{path}: unparsed value {words[-1]!r}") from None
    if not all(math.isfinite(number) for number in numbers):
        raise HeadroomError(f"{path}: a value is not finite")
    return {name: numbers[position::count] for position, name in enumerate(names)}


# NETLIST

def netlist_lines(path, seen=(), title=True):
    """Statements of a deck and its includes, continuations joined, .control blocks dropped.

    Only the deck itself begins with a title line; an included file does not."""
    path = Path(path)
    if not path.is_file():
        raise HeadroomError(f"{path}: netlist missing")
    if path.resolve() in seen:
        raise HeadroomError(f"{path}: included twice in one chain")
    statements, control = [], False
    lines = path.read_text(errors="replace").splitlines()
    first = 1 if title else 0
    for number, raw in enumerate(lines[first:], start=first + 1):
        line = raw.strip()
        lower = line.lower()
        if control:
            control = not lower.startswith(".endc")
            continue
        if not line or line.startswith("*"):
            continue
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".include"):
            words = line.split()
            if len(words) != 2:
                raise HeadroomError(f"{path}:{number}: unparsed include")
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            statements += netlist_lines(target, seen + (path.resolve(),), title=False)
        elif line.startswith("+"):
            if not statements:
                raise HeadroomError(f"{path}:{number}: continuation without a statement")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def npn_devices(deck):
    """Every npn13G2 of a deck, flattened: (path, collector, base, emitter) in ngspice's names."""
    subcircuits, top, current = {}, [], None
    for line in netlist_lines(deck):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = subcircuits[words[1].lower()] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif head.startswith("x"):
            (current[1] if current else top).append([w.lower() for w in words if "=" not in w])
    devices = []

    def walk(instances, prefix, nets, depth):
        if depth > 20:
            raise HeadroomError("subcircuits nest too deep")
        for words in instances:
            name, nodes, model = words[0], words[1:-1], words[-1]
            mapped = [nets.get(node, node if node == "0" else prefix + node) for node in nodes]
            if model == NPN_MODEL:
                if len(mapped) < 3:
                    raise HeadroomError(f"{prefix + name}: npn13G2 with {len(mapped)} nodes")
                devices.append((prefix + name,) + tuple(mapped[:3]))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(mapped):
                    raise HeadroomError(f"{prefix + name}: {len(mapped)} nodes for the {len(ports)} ports of {model}")
                walk(body, prefix + name + ".", dict(zip(ports, mapped)), depth + 1)

    walk(top, "", {}, 0)
    return devices


# MARGINS

def voltage(vectors, node):
    if node == "0":
        return None
    try:
        return vectors[f"v({node})"]
    except KeyError:
        raise HeadroomError(f"no voltage of node {node} in the operating points") from None


def collector_current(vectors, device):
    try:
        return vectors[f"i(@q.{device}.q{NPN_MODEL}[ic])"]
    except KeyError:
        raise HeadroomError(f"no collector current of {device} in the operating points") from None


def margins(vc, vb, ve, on):
    """Margins (V) to the rule at one point; negative breaks it."""
    if on:
        return {"on_vce": VCE_MAX - (vc - ve), "on_vcb": (vc - vb) - VCB_MIN}
    return {"off_vcb": VCB_OFF_MAX - (vc - vb), "off_veb": VEB_OFF_MAX - (ve - vb)}


def device_record(vectors, device, points):
    name, collector, base, emitter = device
    series = []
    for node in (collector, base, emitter):
        values = voltage(vectors, node)
        series.append(values if values is not None else [0.0] * points)
    current = collector_current(vectors, name)
    bias = max(current)
    record = {"device": name, "nodes": [collector, base, emitter], "bias_ma": bias * 1e3, "on_points": 0,
              "worst": {}}
    ranges = {}
    for point in range(points):
        vc, vb, ve = (values[point] for values in series)
        on = bias > ON_FLOOR and current[point] > ON_SHARE * bias
        record["on_points"] += on
        for rule, margin in margins(vc, vb, ve, on).items():
            if rule not in record["worst"] or margin < record["worst"][rule][0]:
                record["worst"][rule] = (margin, point)
        if on:
            for quantity, value in (("vce", vc - ve), ("vcb", vc - vb), ("vbe", vb - ve)):
                low, high = ranges.get(quantity, (math.inf, -math.inf))
                ranges[quantity] = (min(low, value), max(high, value))
    record["on_ranges"] = ranges
    return record


def cell_headroom(vectors, devices, instance):
    """Worst margin per rule over the devices under one instance, with the device and point."""
    prefix = instance.lower() + "."
    chosen = [device for device in devices if device[0].startswith(prefix)]
    if not chosen:
        raise HeadroomError(f"no npn13G2 under instance {instance}")
    lengths = {len(values) for values in vectors.values()}
    if len(lengths) != 1:
        raise HeadroomError("vectors of unequal length")
    points = lengths.pop()
    records = [device_record(vectors, device, points) for device in chosen]
    worst = {}
    for record in records:
        for rule, (margin, point) in record["worst"].items():
            if rule not in worst or margin < worst[rule]["margin"]:
                worst[rule] = {"margin": margin, "device": record["device"], "point": point}
    return worst, records


# BENCH POST-PROCESSING

def condition():
    keys = ("CORNER", "HBT", "RES", "TEMP", "VDD", "VREF")
    return {key.lower(): os.environ.get(f"SIGNOFF_{key}", "") for key in keys}


def state_errors(vectors, expect, steps):
    """Whole states at which a differential output is on the wrong side."""
    positive, negative, levels = expect
    high, low = voltage(vectors, positive), voltage(vectors, negative)
    if high is None or low is None:
        raise HeadroomError("an expected output is ground")
    errors = []
    for state, level in enumerate(levels):
        point = state * steps
        if (high[point] > low[point]) != (level == "1"):
            errors.append(state)
    return errors


def run_post(run_dir, reports, states, steps, expect=None, raw_name="headroom.raw", deck_name="run.sp"):
    """Figures of one bench run: the smallest margin (mV) per rule for each reported instance."""
    run_dir = Path(run_dir)
    points = (states - 1) * steps + 1
    vectors = read_raw(run_dir / raw_name)
    found = {len(values) for values in vectors.values()}
    if found != {points}:
        raise HeadroomError(f"{run_dir / raw_name}: {sorted(found)} points, {points} expected "
                            f"for {states} states in {steps} steps each")
    devices = npn_devices(run_dir / deck_name)
    figures, result = {}, {"condition": condition(), "cells": {}}
    for instance, prefix in reports:
        worst, records = cell_headroom(vectors, devices, instance)
        result["cells"][prefix] = {"instance": instance, "worst": worst, "devices": records}
        for rule in RULES:
            if rule in worst:
                figures[f"{prefix}_{rule}_margin_mv"] = round(worst[rule]["margin"] * 1e3, 2)
    if expect:
        if len(expect[2]) != states:
            raise HeadroomError(f"{len(expect[2])} expected levels for {states} states")
        errors = state_errors(vectors, expect, steps)
        result["state_errors"] = errors
        figures[f"{reports[0][1]}_state_errors"] = len(errors)
    (run_dir / RESULT_FILE).write_text(json.dumps(result, indent=1))
    return figures


# TABLE OF RANGES

# V_CE of each device from the plan's hand table (V_BE 0.79 V hot, 0.92 V cold, swing 200 mV,
# degeneration 250 mV), 2.85 V cold to 3.15 V hot
HAND_VCE = {
    ("latch", "xqt1"): "0.59 to 0.92", ("latch", "xqt2"): "0.59 to 0.92",
    ("latch", "xql1"): "0.59 to 0.92", ("latch", "xql2"): "0.59 to 0.92",
    ("latch", "xqc1"): "0.79 to 0.92", ("latch", "xqc2"): "0.79 to 0.92",
    ("latch", "xqs"): "0.76 to 1.32",
    ("mux2", "xqd1a"): "0.59 to 0.92", ("mux2", "xqd1b"): "0.59 to 0.92",
    ("mux2", "xqd0a"): "0.59 to 0.92", ("mux2", "xqd0b"): "0.59 to 0.92",
    ("mux2", "xqs1"): "0.79 to 0.92", ("mux2", "xqs0"): "0.79 to 0.92",
    ("mux2", "xqs"): "0.76 to 1.32",
    ("ef", "xqf1"): "0.79 to 1.12", ("ef", "xqf2"): "0.79 to 1.12",
    ("ef", "xqp1"): "inside 1.4", ("ef", "xqp2"): "inside 1.4", ("ef", "collector nc"): "inside 1.4",
    ("bias", "xqref"): "about V_BE", ("bias", "xqh"): "0.76 to 1.32",
    ("buf", "xqa1"): "0.59 to 0.92", ("buf", "xqa2"): "0.59 to 0.92",
}

# cml_dff_1 as two latches, master xmq and slave xsq
for stage in ("xmq", "xsq"):
    for device, span in (("t1", "0.59 to 0.92"), ("t2", "0.59 to 0.92"), ("l1", "0.59 to 0.92"),
                         ("l2", "0.59 to 0.92"), ("c1", "0.79 to 0.92"), ("c2", "0.79 to 0.92"),
                         ("s", "0.76 to 1.32")):
        HAND_VCE[("dff", stage + device)] = span


def device_label(record):
    """The schematic name of a device, or its collector net where extraction could not keep the name.

    Two devices that the schematic cannot tell apart (the pull-downs of cml_ef_1) are extracted
    under Magic's names, X5 and X7 say, which change from one layout to the next."""
    name = record["device"].split(".")[-1]
    if re.fullmatch(r"x\d+", name):
        return "collector " + record["nodes"][0].split(".")[-1]
    return name


def collect(spec_dir):
    """Per cell and device, the on-state ranges over the nominal runs under spec_dir, and per cell and
    rule the worst margin, nominal and under mismatch (runs whose folder names a sample)."""
    files = sorted(Path(spec_dir).glob(f"*/*/{RESULT_FILE}"))
    if not files:
        raise HeadroomError(f"{spec_dir}: no bench results")
    devices, worst, counts = {}, {}, {"nominal": 0, "mismatch": 0}
    for path in files:
        try:
            result = json.loads(path.read_text())
            where = result["condition"]
            cells = result["cells"].items()
        except (ValueError, KeyError, AttributeError):
            raise HeadroomError(f"{path}: garbled result") from None
        kind = "mismatch" if "_sample_" in path.parent.name else "nominal"
        counts[kind] += 1
        for prefix, cell in cells:
            labels = {record["device"]: device_label(record) for record in cell["devices"]}
            if kind == "nominal":
                for record in cell["devices"]:
                    entry = devices.setdefault((prefix, labels[record["device"]]), {})
                    for quantity, (low, high) in record["on_ranges"].items():
                        old = entry.get(quantity, (math.inf, -math.inf))
                        entry[quantity] = (min(old[0], low), max(old[1], high))
            for rule, found in cell["worst"].items():
                key = (prefix, rule, kind)
                if key not in worst or found["margin"] < worst[key][0]:
                    worst[key] = (found["margin"], labels[found["device"]], where)
    return counts, devices, worst


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def label(device):
    return device if device.startswith("collector") else device.upper()


def number_text(text):
    """A setting as signoff gave it, without the trailing .0 that some of its commands add."""
    try:
        return f"{float(text):g}"
    except ValueError:
        return text


def table(spec_dir):
    counts, devices, worst = collect(spec_dir)
    rows = []
    for (prefix, device), entry in sorted(devices.items()):
        spans = [f"{entry[q][0]:.3f} to {entry[q][1]:.3f}" if q in entry else "never on"
                 for q in ("vce", "vcb", "vbe")]
        rows.append([prefix, label(device)] + spans + [HAND_VCE.get((prefix, device), "")])
    text = [f"Generated by python3 -m bottomrail.headroom table from {counts['nominal']} nominal runs and "
            f"{counts['mismatch']} mismatch samples.", "",
            rst_table(["Cell", "Device", "V_CE on (V)", "V_CB on (V)", "V_BE on (V)", "Plan hand V_CE (V)"], rows),
            ""]
    rows = []
    for (prefix, rule, kind), (margin, device, where) in sorted(worst.items()):
        temp, vdd, vref = (number_text(where[key]) for key in ("temp", "vdd", "vref"))
        at = f"{where['corner']}, {temp} C, {vdd} V, V_REF {vref} V"
        rows.append([prefix, rule.replace("_", " "), kind, f"{margin * 1e3:+.0f}", label(device), at])
    text.append(rst_table(["Cell", "Rule", "Model", "Smallest margin (mV)", "Device", "Condition"], rows))
    return "\n".join(text)


# REDUCED GRID

# The specification's conditions, taken at every corner of the configuration
FULL_AT = {"temp": (-40.0, 105.0), "vdd": (2.85, 3.15), "vref": (1.144, 1.156)}


def parse_where(text):
    """Condition of one values-file entry, (corner, temp, vdd, vref), and its sample number or None."""
    words = text.split()
    if len(words) not in (4, 6) or (len(words) == 6 and words[4] != "sample"):
        raise HeadroomError(f"unparsed condition {text!r}")
    settings = {}
    for word in words[1:4]:
        key, equals, number = word.partition("=")
        try:
            settings[key] = float(number)
        except ValueError:
            raise HeadroomError(f"unparsed condition {text!r}") from None
        if not equals or not math.isfinite(settings[key]):
            raise HeadroomError(f"unparsed condition {text!r}")
    if sorted(settings) != sorted(FULL_AT):
        raise HeadroomError(f"condition {text!r} does not give temp, vdd and vref")
    sample = None
    if len(words) == 6:
        if not words[5].isdigit():
            raise HeadroomError(f"unparsed sample in {text!r}")
        sample = int(words[5])
    return (words[0],) + tuple(settings[key] for key in FULL_AT), sample


def read_values(path):
    """Nominal figures of a signoff values file, as {row: {condition: value}}; samples are left out."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            entries = list(csv.DictReader(stream))
    except OSError as error:
        raise HeadroomError(f"{path}: no values file ({error.strerror})") from None
    except csv.Error as error:
        raise HeadroomError(f"{path}: garbled values file ({error})") from None
    values = {}
    for line, entry in enumerate(entries, start=2):
        try:
            row, where, text = entry["row"], entry["where"], entry["value"]
        except KeyError:
            raise HeadroomError(f"{path}: no row, where and value columns") from None
        if None in (row, where, text) or None in entry:
            raise HeadroomError(f"{path}:{line}: wrong number of fields")
        try:
            condition, sample = parse_where(where)
        except HeadroomError as error:
            raise HeadroomError(f"{path}:{line}: {error}") from None
        try:
            value = float(text)
        except ValueError:
            raise HeadroomError(f"{path}:{line}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise HeadroomError(f"{path}:{line}: value {text!r} is not finite")
        if sample is not None:
            continue
        if condition in values.setdefault(row, {}):
            raise HeadroomError(f"{path}:{line}: {row} at {where} twice")
        values[row][condition] = value
    if not values:
        raise HeadroomError(f"{path}: no nominal figures")
    return values


def listed(value):
    return list(value) if isinstance(value, list) else [value]


def row_conditions(row, corners):
    """Every condition at which a spec row runs: its corners, each at every combination of its at."""
    name = row.get("name", "?")
    at = row.get("at")
    if not isinstance(at, dict) or sorted(at) != sorted(FULL_AT):
        raise HeadroomError(f"spec row {name}: at must set temp, vdd and vref")
    chosen = row.get("corners", corners)
    unknown = [corner for corner in listed(chosen) if corner not in corners]
    if unknown:
        raise HeadroomError(f"spec row {name}: no corner {', '.join(map(str, unknown))}")
    settings = []
    for key in FULL_AT:
        numbers = listed(at[key])
        if not numbers or not all(isinstance(number, (int, float)) and not isinstance(number, bool)
                                  for number in numbers):
            raise HeadroomError(f"spec row {name}: {key} is not a number or a list of numbers")
        settings.append([float(number) for number in numbers])
    return {(corner,) + combination for corner in listed(chosen) for combination in itertools.product(*settings)}


def read_grid(path):
    """Spec rows of a headroom configuration, grouped by figure: {figure: {"worst": "min" or "max",
    "nominal": {row: conditions}, "sampled": {row: conditions}}}, and the full grid."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except OSError as error:
        raise HeadroomError(f"{path}: no configuration ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise HeadroomError(f"{path}: garbled configuration ({error})") from None
    corners = [corner.get("name") for corner in config.get("corner", [])]
    if not corners:
        raise HeadroomError(f"{path}: no corner")
    full = {(corner,) + combination for corner in corners for combination in itertools.product(*FULL_AT.values())}
    figures = {}
    for row in config.get("spec", []):
        name, figure = row.get("name"), row.get("figure")
        if not name or not figure:
            raise HeadroomError(f"{path}: a spec row without a name or figure")
        bounds = [bound for bound in ("min", "max") if bound in row]
        if len(bounds) != 1:
            raise HeadroomError(f"spec row {name}: needs exactly one of min and max")
        group = figures.setdefault(figure, {"worst": bounds[0], "nominal": {}, "sampled": {}})
        if group["worst"] != bounds[0]:
            raise HeadroomError(f"spec rows of {figure} bound it from both sides")
        group["sampled" if row.get("samples") else "nominal"][name] = row_conditions(row, corners)
    if not figures:
        raise HeadroomError(f"{path}: no spec rows")
    return figures, full


def condition_text(condition):
    corner, temp, vdd, vref = condition
    return f"{corner}, {temp:g} C, {vdd:g} V, V_REF {vref:g} V"


def check_grid(values_path, config_path):
    """Each figure's extreme over the full grid of a values file against the rows' reduced grid.

    Returns a summary per figure and the list of misses. The reduced grid of a figure is the union of
    its nominal rows' conditions; it must hold the figure's least (or, for a max row, greatest) value
    over the full grid, and where the figure has sampled rows, one of them must run where that lies."""
    values = read_values(values_path)
    figures, full = read_grid(config_path)
    summaries, misses = [], []
    for figure, group in figures.items():
        if not group["nominal"]:
            misses.append(f"{figure}: sampled rows {', '.join(group['sampled'])} have no nominal row")
            continue
        merged = {}
        for row in group["nominal"]:
            if row not in values:
                raise HeadroomError(f"{values_path}: no row {row}")
            lacking = full - set(values[row])
            if lacking:
                raise HeadroomError(f"{values_path}: {row} lacks {len(lacking)} of the {len(full)} conditions "
                                    f"of the full grid, {condition_text(min(lacking))} among them")
            for condition in full:
                if merged.setdefault(condition, values[row][condition]) != values[row][condition]:
                    raise HeadroomError(f"{values_path}: rows of {figure} differ at {condition_text(condition)}")
        sign = 1.0 if group["worst"] == "min" else -1.0
        reduced = set().union(*group["nominal"].values())
        outside = reduced - full
        if not reduced:
            misses.append(f"{figure}: its rows run at no condition")
            continue
        if outside:
            misses.append(f"{figure}: runs at {condition_text(min(outside))}, outside the full grid")
            continue
        worst = min(full, key=lambda condition: (sign * merged[condition], condition))
        found = min(reduced, key=lambda condition: (sign * merged[condition], condition))
        dropped = [merged[condition] for condition in full - reduced]
        nearest = min(dropped, key=lambda value: sign * value) if dropped else None
        summaries.append({"figure": figure, "rows": sorted(group["nominal"]), "worst": merged[worst],
                          "at": worst, "found": merged[found], "found_at": found, "runs": len(reduced),
                          "nearest_dropped": nearest})
        if merged[found] != merged[worst]:
            misses.append(f"{figure}: {merged[worst]:g} at {condition_text(worst)} over the full grid, "
                          f"{merged[found]:g} at best on the reduced grid")
        holding = {condition for condition in full if merged[condition] == merged[worst]}
        sampled = set().union(*group["sampled"].values())
        if sampled and not sampled & holding:
            misses.append(f"{', '.join(sorted(group['sampled']))}: samples at {condition_text(min(sampled))}, "
                          f"but {figure} is {merged[worst]:g} at {condition_text(worst)}")
    return summaries, misses


# COMMAND LINE

def parse_report(text):
    instance, equals, prefix = text.partition("=")
    if not equals or not re.fullmatch(r"\w+", instance) or not re.fullmatch(r"[a-z]\w*", prefix):
        raise argparse.ArgumentTypeError(f"'{text}' is not INSTANCE=PREFIX")
    return instance, prefix


def parse_expect(text):
    match = re.fullmatch(r"(\w+),(\w+)=([01]+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not POSITIVE,NEGATIVE=LEVELS")
    return match.group(1).lower(), match.group(2).lower(), match.group(3)


def print_grid(summaries, misses):
    for summary in summaries:
        nearest = summary["nearest_dropped"]
        dropped = "nothing dropped" if nearest is None else f"nearest dropped {nearest:g}"
        print(f"{summary['figure']}: {summary['found']:g} at {condition_text(summary['found_at'])}, "
              f"{summary['runs']} conditions, {dropped}")
    for miss in misses:
        print(f"headroom: {miss}", file=sys.stderr)
    return 1 if misses else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bottomrail.headroom")
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("post", help="headroom margins of one bench run, as figures")
    post.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"))
    post.add_argument("--states", type=int, required=True, help="logic states the deck sweeps")
    post.add_argument("--steps", type=int, required=True, help="sweep steps from one state to the next")
    post.add_argument("--report", type=parse_report, action="append", required=True,
                      metavar="INSTANCE=PREFIX", help="an instance whose devices are judged")
    post.add_argument("--expect", type=parse_expect, metavar="POSITIVE,NEGATIVE=LEVELS",
                      help="the output pair's level at each whole state, for the first report's cell")
    summary = commands.add_parser("table", help="ranges and worst margins over a run's results")
    summary.add_argument("spec_dir", help="the spec folder of a signoff run of signoff/headroom.toml")
    reduced = commands.add_parser("grid", help="the reduced grid of a configuration against a full-grid run")
    reduced.add_argument("values", help="spec/values.csv of a run over the full grid")
    reduced.add_argument("config", help="the headroom configuration with the reduced grid")
    args = parser.parse_args(argv)

    if args.command == "post":
        if not args.run_dir:
            parser.error("no run folder: give --run-dir or set SIGNOFF_DIR")
        if args.states < 1 or args.steps < 1:
            parser.error("--states and --steps must be at least 1")
    try:
        if args.command == "table":
            print(table(args.spec_dir))
            return 0
        if args.command == "grid":
            return print_grid(*check_grid(args.values, args.config))
        figures = run_post(args.run_dir, args.report, args.states, args.steps, args.expect)
    except (HeadroomError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
