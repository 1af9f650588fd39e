import argparse
import hashlib
import io
import json
import os
import re
import subprocess
import sys
import time

from bottomrail import em, lef
from bottomrail.build import write_probes
from bottomrail.cell import ROOT, Probes, draw, load_generator, resolve, variant_name, write_gds
from bottomrail.devices import ParameterError, rppd_length
from bottomrail.library import cell_names

CONFIG_NAME = "range"
SITE_LEF = "lef/cml_site.lef"
CHECKS = ("drc", "lvs")
EMITTERS_PER_RUN = 4000       # npn13G2.bR of the kit's deck counts the emitters of a whole run as one chip


class RangeCheckError(Exception):
    """An input that the range check cannot read, which fails it."""


# DEVICES EACH PARAMETER SIZES

def nx(*devices):
    return ("Nx", None, devices)


def rppd(resistance, width, *devices, narrowest=None):
    """An rppd sized by a resistance and a width parameter; `narrowest` gives the width where the
    width parameter is 0."""
    return ("rppd", (resistance, width, narrowest), devices)


WIRES = ("wires", None, ())   # sizes wires and the cell outline, no device of the schematic


def bleed_narrowest(generator, p):
    return generator.bleed_width(generator.bleed_current(p["r_bleed"]))


STACK = {                     # the tail, loads and outline of the two-level stack
    "nx_tail": nx("XQS"),
    "i_tail": WIRES,
    "r_load": rppd("r_load", "w_load", "XRL1", "XRL2"),
    "w_load": rppd("r_load", "w_load", "XRL1", "XRL2"),
    "r_deg": rppd("r_deg", "w_deg", "XRDEG"),
    "w_deg": rppd("r_deg", "w_deg", "XRDEG"),
    "width": WIRES,
}

SIZES = {
    "cml_bias": {
        "nx_ref": nx("XQD1", "XQREF"),
        "nx_helper": nx("XQD2", "XQH"),
        "i_ref": WIRES,
        "r_deg": rppd("r_deg", "w_deg", "XRDEG"),
        "w_deg": rppd("r_deg", "w_deg", "XRDEG"),
        "r_bleed": rppd("r_bleed", "w_bleed", "XRBLEED", narrowest=bleed_narrowest),
        "w_bleed": rppd("r_bleed", "w_bleed", "XRBLEED", narrowest=bleed_narrowest),
        "width": WIRES,
    },
    "cml_ef_1": {
        "nx_follower": nx("XQF1", "XQF2"),
        "nx_pull": nx("XQP1", "XQP2"),
        "i_pull": WIRES,
        "r_shift": rppd("r_shift", "w_shift", "XRS1", "XRS2"),
        "w_shift": rppd("r_shift", "w_shift", "XRS1", "XRS2"),
        "r_deg": rppd("r_deg", "w_deg", "XRDEG1", "XRDEG2"),
        "w_deg": rppd("r_deg", "w_deg", "XRDEG1", "XRDEG2"),
        "width": WIRES,
    },
    "cml_latch_1": {
        "nx_lower": nx("XQC1", "XQC2"),
        "nx_track": nx("XQT1", "XQT2"),
        "nx_latch": nx("XQL1", "XQL2"),
        **STACK,
    },
    "cml_mux2_1": {
        "nx_select": nx("XQS1", "XQS0"),
        "nx_d1": nx("XQD1A", "XQD1B"),
        "nx_d0": nx("XQD0A", "XQD0B"),
        **STACK,
    },
    "cml_dff_1": {
        "nx_lower": nx("XMQC1", "XMQC2", "XSQC1", "XSQC2"),
        "nx_track": nx("XMQT1", "XMQT2", "XSQT1", "XSQT2"),
        "nx_latch": nx("XMQL1", "XMQL2", "XSQL1", "XSQL2"),
        "nx_tail": nx("XMQS", "XSQS"),
        "i_tail": WIRES,
        "r_load": rppd("r_load", "w_load", "XMRL1", "XMRL2", "XSRL1", "XSRL2"),
        "w_load": rppd("r_load", "w_load", "XMRL1", "XMRL2", "XSRL1", "XSRL2"),
        "r_deg": rppd("r_deg", "w_deg", "XMRDEG", "XSRDEG"),
        "w_deg": rppd("r_deg", "w_deg", "XMRDEG", "XSRDEG"),
        "width": WIRES,
    },
    "cml_buf_1": {
        "nx_pair": nx("XQA1", "XQA2"),
        "r_shift": rppd("r_shift", "w_shift", "XRS"),
        "w_shift": rppd("r_shift", "w_shift", "XRS"),
        **STACK,
    },
}


def microns(value):
    return f"{value:g}e-6"


def device_sizes(generator, p, sizes=None):
    """The instance parameters of every sized schematic device: {device: {"Nx": "2"}} and so on.

    Fails on a parameter of the generator that the map does not name, and on one that it names
    and the generator does not have."""
    sizes = SIZES.get(generator.CELL) if sizes is None else sizes
    if sizes is None:
        raise RangeCheckError(f"{generator.CELL}: no map from its parameters to its schematic devices")
    unmapped = sorted(set(generator.PARAMETERS) - set(sizes))
    if unmapped:
        raise RangeCheckError(f"{generator.CELL}: parameter {', '.join(unmapped)} sizes no schematic device "
                              f"in the map")
    stale = sorted(set(sizes) - set(generator.PARAMETERS))
    if stale:
        raise RangeCheckError(f"{generator.CELL}: the map names {', '.join(stale)}, which is no parameter")
    result = {}
    for name, (kind, source, devices) in sizes.items():
        if kind == "Nx":
            values = {"Nx": str(p[name])}
        elif kind == "rppd":
            resistance_name, width_name, narrowest = source
            width = p[width_name] or (narrowest(generator, p) if narrowest else 0)
            if not width:
                raise RangeCheckError(f"{generator.CELL}: {width_name} = 0 gives no rppd width")
            values = {"w": microns(width), "l": microns(rppd_length(p[resistance_name], width))}
        elif kind == "wires":
            continue
        else:
            raise RangeCheckError(f"{generator.CELL}: parameter {name} maps to {kind!r}, neither Nx nor rppd")
        for device in devices:
            result.setdefault(device, {}).update(values)
    return result


def variant_schematic(text, cell, variant, sizes):
    """The cell's schematic with the subcircuit renamed to the variant and each sized device set."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"* {cell}":
        raise RangeCheckError(f"{cell}: the schematic's title line is not '* {cell}'")
    found = set()
    subckt = ends = 0
    result = [f"* {variant}"]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            line = " ".join([".subckt", variant] + words[2:])
            subckt += 1
        elif words[:2] == [".ends", cell]:
            line = f".ends {variant}"
            ends += 1
        elif words and words[0].startswith("."):
            raise RangeCheckError(f"{cell}: line {number}: {words[0]} where only .subckt {cell} and .ends {cell} "
                                  f"are read")
        elif words and words[0] in sizes:
            device = words[0]
            for key, value in sizes[device].items():
                pattern = re.compile(rf"^{re.escape(key)}=\S+$")
                hits = [index for index, word in enumerate(words) if pattern.match(word)]
                if len(hits) != 1:
                    raise RangeCheckError(f"{cell}: line {number}: {device} has {len(hits)} {key}= instead of one")
                words[hits[0]] = f"{key}={value}"
            line = " ".join(words)
            found.add(device)
        result.append(line)
    if subckt != 1 or ends != 1:
        raise RangeCheckError(f"{cell}: the schematic holds {subckt} '.subckt {cell}' and {ends} '.ends {cell}'")
    missing = sorted(set(sizes) - found)
    if missing:
        raise RangeCheckError(f"{cell}: no device {', '.join(missing)} in the schematic")
    return "\n".join(result) + "\n"


# RANGE ENDS

def inside(parameter, steps):
    """Values strictly inside a range: every integer, or steps - 1 evenly spaced values on the
    parameter's grid (to 0.001 where it has none)."""
    if parameter.integer:
        return list(range(parameter.low + 1, parameter.high))
    grid = parameter.grid or 0.001
    values = []
    for step in range(1, steps):
        value = parameter.low + (parameter.high - parameter.low) * step / steps
        value = round(round(value / grid) * grid, 6)
        if parameter.low < value < parameter.high and value not in values:
            values.append(value)
    return values


def range_ends(cells=None, steps=0):
    """(cell, parameter, value) for both ends of every stated range, and with steps > 1 for the
    values inside it too (see inside)."""
    ends = []
    for cell in cells or cell_names():
        for name, parameter in load_generator(cell).PARAMETERS.items():
            values = [parameter.low, parameter.high]
            if steps > 1:
                values[1:1] = inside(parameter, steps)
            for value in values:
                if (cell, name, value) not in ends:
                    ends.append((cell, name, value))
    return ends


def build_variant(cell, name, value, run_dir):
    """Draw one range end and write its GDS, LEF, EM probes and schematic; returns its variant name,
    or the error that stopped the drawing."""
    generator = load_generator(cell)
    values = resolve(generator, {name: value})
    variant = variant_name(generator, values)
    paths = variant_paths(run_dir, variant)
    for path in paths.values():
        if os.path.exists(path):
            os.remove(path)
    try:
        probes = Probes()
        layout, top = draw(generator, values, probes=probes)
    except ParameterError as error:
        return variant, str(error)
    write_gds(layout, top, paths["gds"])
    lef.write_cell_lef(paths["gds"], variant, generator.PORTS, paths["lef"])
    write_probes(paths["em"], cell, variant, values, probes)
    with open(os.path.join(ROOT, "cells", cell, f"{cell}.spice")) as stream:
        text = variant_schematic(stream.read(), cell, variant, device_sizes(generator, values))
    os.makedirs(os.path.dirname(paths["spice"]), exist_ok=True)
    with open(paths["spice"], "w") as stream:
        stream.write(text)
    return variant, None


def variant_paths(run_dir, variant):
    return {
        "gds": os.path.join(run_dir, "gds", f"{variant}.gds"),
        "lef": os.path.join(run_dir, "lef", f"{variant}.lef"),
        "em": os.path.join(run_dir, "em", f"{variant}.em.json"),
        "spice": os.path.join(run_dir, "spice", f"{variant}.spice"),
    }


# SIGNOFF CONFIGURATION

def emitters(text):
    """npn13G2 emitters of a schematic: the sum of Nx over its npn13G2 instances."""
    total = 0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words and not words[0].startswith(("*", ".")) and "npn13G2" in words:
            sizes = [word for word in words if word.startswith("Nx=")]
            if len(sizes) != 1 or not sizes[0][3:].isdigit():
                raise RangeCheckError(f"line {number}: an npn13G2 without one whole Nx")
            total += int(sizes[0][3:])
    return total


def batches(counts, limit=EMITTERS_PER_RUN):
    """The variants in runs of at most `limit` emitters each, in their order; counts is a list of
    (variant, emitters). A variant over the limit runs alone."""
    runs, run, total = [], [], 0
    for variant, count in counts:
        if run and total + count > limit:
            runs.append(run)
            run, total = [], 0
        run.append(variant)
        total += count
    if run:
        runs.append(run)
    return runs


def config_name(index):
    return CONFIG_NAME if index == 0 else f"{CONFIG_NAME}-{index + 1}"


def config_text(variants, run_dir):
    """A cells configuration over the variants, with paths relative to the project root."""
    if not variants:
        raise RangeCheckError("no variant to check")
    folder = os.path.relpath(os.path.abspath(run_dir), ROOT)
    if folder.startswith(".."):
        raise RangeCheckError(f"{run_dir} is outside the project, where signoff cannot read it")
    cells = ", ".join(f'"{variant}"' for variant in variants)
    return "\n".join([
        "# Written by bottomrail.range_check: the cells it drew, each with one parameter at a value of its",
        "# range and the others at their defaults.",
        'kind = "cells"',
        'kit = "ihp-sg13g2"',
        "",
        "[library]",
        f"cells = [{cells}]",
        f'layout = "{folder}/gds/{{cell}}.gds"',
        f'schematic = "{folder}/spice/{{cell}}.spice"',
        f'lef = ["{folder}/lef/{{cell}}.lef", "{SITE_LEF}"]',
        'joined = ["VCC", "VEE"]',
        "",
    ])


def digest(path):
    with open(path, "rb") as stream:
        return hashlib.sha256(stream.read()).hexdigest()


def read_report(path, variants, inputs):
    """{variant: {check: (status, text)}} from a signoff report.json; anything missing fails.

    `inputs` maps each file that the run must have read, as the report names it, to its path here;
    a file missing from the report, or read with other contents, fails, so that a report of an
    earlier run is never taken."""
    try:
        with open(path) as stream:
            report = json.load(stream)
    except OSError as error:
        raise RangeCheckError(f"no signoff report at {path}: {error}")
    except ValueError as error:
        raise RangeCheckError(f"{path}: not JSON: {error}")
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise RangeCheckError(f"{path}: no checks")
    read = report.get("inputs")
    if not isinstance(read, dict):
        raise RangeCheckError(f"{path}: no inputs")
    for name, local in inputs.items():
        if name not in read:
            raise RangeCheckError(f"{path}: the run did not read {name}")
        if read[name] != digest(local):
            raise RangeCheckError(f"{path}: the run read another {name} than the one here")
    results = {variant: {} for variant in variants}
    for check in CHECKS:
        section = checks.get(check)
        if not isinstance(section, dict) or not isinstance(section.get("items"), list):
            raise RangeCheckError(f"{path}: no {check} section with items")
        for variant in variants:
            items = [item for item in section["items"] if isinstance(item, dict)
                     and (item.get("name") == variant or str(item.get("name", "")).startswith(variant + "/"))]
            if not items:
                raise RangeCheckError(f"{path}: {check} has no item for {variant}")
            failed = [item for item in items if item.get("status") != "pass"]
            if failed:
                results[variant][check] = ("fail", "; ".join(f"{item.get('name')}: {item.get('text', '')}"
                                                             for item in failed))
            else:
                results[variant][check] = ("pass", "")
    return results


def run_signoff(config, report_path, variants, inputs):
    start = time.monotonic()
    try:
        done = subprocess.run(["signoff", "run", config, "--only", ",".join(CHECKS)], cwd=ROOT,
                              capture_output=True, text=True)
    except OSError as error:
        raise RangeCheckError(f"signoff cannot run: {error}")
    seconds = time.monotonic() - start
    if done.returncode not in (0, 1):
        raise RangeCheckError(f"signoff run {config} ended with {done.returncode}: {done.stdout[-2000:]}"
                              f"{done.stderr[-2000:]}")
    return read_report(report_path, variants, inputs), seconds, done.stdout


# EM

class VariantPending(em.Pending):
    """The em: rows of the pending list, matched by the name of the generator a variant comes from."""

    def listed(self, cell, what):
        return super().listed(cell.split("__")[0], what)


def em_result(run_dir, variant, pending_rows):
    out = io.StringIO()
    paths = variant_paths(run_dir, variant)
    failures = em.check_cell(paths["gds"], paths["em"], out=out, pending=VariantPending(pending_rows))
    if failures == 0:
        return "pass", ""
    lines = [line for line in out.getvalue().splitlines()
             if ("SHORT" in line and "OPEN" not in line) or "ERROR" in line]
    return "fail", "; ".join(" ".join(line.split()) for line in lines)


# TABLE

def table(ends, drawn, results, ems):
    """The result as an RST simple table: one row per range end."""
    rows = [["Cell", "Range end", "Drew", "drc", "lvs", "EM"]]
    for cell, name, value in ends:
        variant, error = drawn[(cell, name, value)]
        row = [cell, f"{name} = {value:g}"]
        if error:
            row += ["no", "not run", "not run", "not run"]
        else:
            row += ["yes"] + [results[variant][check][0] for check in CHECKS] + [ems[variant][0]]
        rows.append(row)
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(entry.ljust(width) for entry, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([rule, lines[0], rule] + lines[1:] + [rule]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bottomrail.range_check",
                                     description="Draw both ends of every generator's ranges, then run signoff "
                                                 "drc and lvs and the EM check on them")
    parser.add_argument("--run-dir", default="build/range")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--steps", type=int, default=0,
                        help="also the values inside each range, in this many steps (0: the ends only)")
    args = parser.parse_args(argv)
    run_dir = os.path.abspath(args.run_dir)

    try:
        pending_rows = em.Pending.read(args.pending).rows
        ends = range_ends(steps=args.steps)
        drawn = {end: build_variant(*end, run_dir) for end in ends}
        variants = sorted({variant for variant, error in drawn.values() if not error})
        counts = []
        for variant in variants:
            with open(variant_paths(run_dir, variant)["spice"]) as stream:
                counts.append((variant, emitters(stream.read())))
        results, seconds, log = {}, 0.0, ""
        runs = batches(counts)
        for index, run in enumerate(runs):
            name = config_name(index)
            config = os.path.join(run_dir, f"{name}.toml")
            with open(config, "w") as stream:
                stream.write(config_text(run, run_dir))
            report_path = os.path.join(ROOT, "build", "signoff", name, "report.json")
            if os.path.exists(report_path):
                os.remove(report_path)
            inputs = {}
            for variant in run:
                paths = variant_paths(run_dir, variant)
                for kind in ("gds", "lef", "spice"):
                    inputs[os.path.relpath(paths[kind], ROOT)] = paths[kind]
            found, taken, printed = run_signoff(os.path.relpath(config, ROOT), report_path, run, inputs)
            results.update(found)
            seconds += taken
            log += printed
        ems = {variant: em_result(run_dir, variant, pending_rows) for variant in variants}
    except (RangeCheckError, em.EmError, lef.LefError) as error:
        print(f"range check: ERROR {error}", file=sys.stderr)
        return 1

    text = table(ends, drawn, results, ems)
    with open(os.path.join(run_dir, "range.rst"), "w") as stream:
        stream.write(text)
    print(log, end="")
    failures = 0
    for end in ends:
        variant, error = drawn[end]
        problems = [f"did not draw: {error}"] if error else []
        if not error:
            problems += [f"{check}: {results[variant][check][1]}" for check in CHECKS
                         if results[variant][check][0] != "pass"]
            if ems[variant][0] != "pass":
                problems.append(f"EM: {ems[variant][1]}")
        failures += bool(problems)
        cell, name, value = end
        verdict = "FAIL " + " | ".join(problems) if problems else "pass"
        print(f"{cell:<12} {name:<12} {value:>8g}  {variant:<40} {verdict}")
    print(f"range check: {len(ends)} values, {len(variants)} cells drawn, {failures} failing; "
          f"{len(runs)} signoff run(s) of drc and lvs took {seconds:.0f} s; "
          f"table in {os.path.relpath(run_dir, ROOT)}/range.rst")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
