#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = Path(__file__).resolve().parent

HBT = ("typ", "wcs", "bcs")
RES = ("typ", "wcs", "bcs")
MOS = ("tt", "ss", "ff")

# HEADROOM RULE
VCE_MAX = 1.4
VCB_MIN = -0.3
VCB_OFF_MAX = 3.8
VEB_OFF_MAX = 1.0
ON_FRACTION = 0.1
ON_FLOOR = 1e-6  # a device whose largest current stays below this is never on

DEG_WINDOW = (0.21, 0.26)
DEG_DESIGN = 0.235

LATCH_STATES = {0: "track D=1", 4: "hold Q=1 D=1", 8: "hold Q=1 D=0", 20: "track D=0",
                24: "hold Q=0 D=0", 28: "hold Q=0 D=1", 2: "CLK crossing, falling, D=1",
                14: "CLK crossing, rising, D=1", 22: "CLK crossing, falling, D=0"}
FATAL = re.compile(r"\bError\b|aborted|DC solution failed|[Tt]imestep too small|no simulations run")
VECTOR = re.compile(r"^(\S+) = (?:\(\s*([^()]*?)\s*\)|(\S+))$")


class StudyError(Exception):
    pass


# RUN SPECIFICATIONS

def spec(deck, hbt, res, samples, length, points, mos=None, **params):
    name = "_".join([Path(deck).stem, hbt, res or "none"] + ([mos] if mos else [])
                    + [f"{k}{v}" for k, v in sorted(params.items())])
    return dict(name=name, deck=deck, hbt=hbt, res=res, mos=mos, samples=samples, length=length,
                points=points, params=params)


def latch_run(hbt, res, iref_rppd):
    samples = {index: {"state": label} for index, label in LATCH_STATES.items()}
    return spec("bias_latch.cir", hbt, res, samples, 29, 9, iref_rppd=iref_rppd)


def ef_run(hbt, res, iref_rppd):
    samples = {0: {"vcc": "2.85"}, 3: {"vcc": "3.15"}}
    return spec("ef.cir", hbt, res, samples, 4, 2, iref_rppd=iref_rppd)


def drv_run(hbt, mos, feed):
    samples = {0: {"state": "EN high"}, 4: {"state": "EN low"}}
    return spec("drv.cir", hbt, "typ", samples, 5, 9, mos=mos, feed=feed)


def vbe_run(hbt):
    return spec("vbe.cir", hbt, None, {0: {}}, 1, 4)


def study_runs(study):
    if study == 1:
        return [latch_run(h, r, 1) for h in HBT for r in RES] + [vbe_run(h) for h in HBT]
    if study == 2:
        return [latch_run(h, r, i) for i in (0, 1) for h in HBT for r in RES]
    if study == 3:
        return [ef_run(h, r, i) for i in (0, 1) for h in HBT for r in RES]
    return [drv_run(h, "tt", f) for f in (0, 1) for h in HBT] + [drv_run(h, m, 2) for m in MOS for h in HBT]


# DECK AND SIMULATION

def write_deck(run, run_dir, pdk_root):
    text = (BENCHES / run["deck"]).read_text()
    text = text.replace("$PDK_ROOT", pdk_root)
    text, count = re.subn(r"(cornerHBT\.lib )hbt_\w+", r"\g<1>hbt_" + run["hbt"], text)
    if count != 1:
        raise StudyError(f"{run['deck']}: no cornerHBT.lib line")
    if run["res"]:
        text, count = re.subn(r"(cornerRES\.lib )res_\w+", r"\g<1>res_" + run["res"], text)
        if count != 1:
            raise StudyError(f"{run['deck']}: no cornerRES.lib line")
    if run["mos"]:
        text, count = re.subn(r"(cornerMOShv\.lib )mos_\w+", r"\g<1>mos_" + run["mos"], text)
        if count != 1:
            raise StudyError(f"{run['deck']}: no cornerMOShv.lib line")
    text = re.sub(r"^\.include (cells/\S+)", lambda m: f".include {ROOT / m.group(1)}", text, flags=re.M)
    for name, value in run["params"].items():
        text, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value}", text, flags=re.M)
        if count != 1:
            raise StudyError(f"{run['deck']}: no .param {name}")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "deck.cir").write_text(text)
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run_dir / ".spiceinit")
    return text


def simulate(run, base, pdk_root):
    run_dir = base / run["name"]
    text = write_deck(run, run_dir, pdk_root)
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(run_dir / "stdout.log", "w") as out, open(run_dir / "stderr.log", "w") as err:
        code = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=run_dir, env=env,
                              stdout=out, stderr=err).returncode
    stdout = (run_dir / "stdout.log").read_text(errors="replace")
    stderr = (run_dir / "stderr.log").read_text(errors="replace")
    if code:
        raise StudyError(f"{run['name']}: ngspice exited with {code}")
    fatal = FATAL.search(stdout + stderr)
    if fatal:
        raise StudyError(f"{run['name']}: ngspice reported '{fatal.group(0)}'")
    points = parse_points(stdout)
    if len(points) != run["points"]:
        raise StudyError(f"{run['name']}: {len(points)} points printed, {run['points']} expected")
    samples = to_samples(run, points)
    return dict(run=run, samples=samples, devices=npn_devices(text), instances=instance_params(text))


# OUTPUT PARSING

def parse_points(text):
    points, current = [], None
    for line in text.splitlines():
        if line.startswith("POINT "):
            if current is not None:
                raise StudyError("point without END")
            keys = dict(item.split("=", 1) for item in line.split()[1:])
            current = (keys, {})
        elif line.strip() == "END":
            if current is None or not current[1]:
                raise StudyError("END without values")
            points.append(current)
            current = None
        elif current is not None and line.strip():
            match = VECTOR.match(line.strip())
            if not match:
                raise StudyError(f"unparsed line: {line[:80]}")
            words = (match.group(2) if match.group(2) is not None else match.group(3)).split()
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise StudyError(f"unparsable value: {line[:80]}") from None
            if not values or not all(math.isfinite(v) for v in values):
                raise StudyError(f"missing or non-finite value: {line[:80]}")
            current[1][match.group(1)] = values
    if current is not None:
        raise StudyError("output ends inside a point")
    return points


def to_samples(run, points):
    samples = []
    for keys, vectors in points:
        lengths = {len(v) for v in vectors.values()}
        if lengths != {run["length"]}:
            raise StudyError(f"{run['name']}: vector lengths {sorted(lengths)}, {run['length']} expected")
        for index, extra in run["samples"].items():
            cond = dict(hbt=run["hbt"], res=run["res"], **run["params"], **keys, **extra)
            if run["mos"]:
                cond["mos"] = run["mos"]
            state = cond.pop("state", "")
            samples.append(dict(cond=cond, state=state, v={n: vec[index] for n, vec in vectors.items()}))
    return samples


def value(sample, name):
    if name == "0":
        return 0.0
    try:
        return sample["v"][name]
    except KeyError:
        raise StudyError(f"vector {name} missing") from None


# NETLIST

def netlist_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        include = re.match(r"\.include\s+(\S+)", line, re.I)
        if include:
            lines += netlist_lines(Path(include.group(1)).read_text())
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(re.sub(r"\{[^}]*\}", "{}", line))
    return lines


def active(lines, params):
    out, stack = [], []
    for line in lines:
        words = line.split(None, 1)
        head = words[0].lower()
        if head in (".if", ".elseif"):
            match = re.fullmatch(r"\(\s*(\w+)\s*==\s*([\w.]+)\s*\)", words[1].strip())
            if not match:
                raise StudyError(f"condition not understood: {line}")
            holds = float(params[match.group(1)]) == float(match.group(2))
            if head == ".if":
                stack.append([holds, holds])
            else:
                stack[-1] = [holds and not stack[-1][1], stack[-1][1] or holds]
        elif head == ".else":
            stack[-1] = [not stack[-1][1], True]
        elif head == ".endif":
            stack.pop()
        elif all(taking for taking, _ in stack):
            out.append(line)
    return out


def npn_devices(text):
    subckts, top, current = {}, [], None
    params = dict(re.findall(r"^\.param (\w+) = (\S+)$", text, re.M))
    for line in netlist_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = subckts[words[1].lower()] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            current = None
        else:
            (current[1] if current else top).append(line)
    devices = []

    def walk(lines, prefix, nets):
        for line in lines:
            words = [w.lower() for w in line.split() if "=" not in w]
            if not words[0].startswith("x"):
                continue
            model = words[-1]
            nodes = [nets.get(n, n if n == "0" else prefix + n) for n in words[1:-1]]
            if model == "npn13g2":
                devices.append((prefix + words[0],) + tuple(nodes[:3]))
            elif model in subckts:
                ports, body = subckts[model]
                walk(body, prefix + words[0] + ".", dict(zip(ports, nodes)))

    walk(active(top, params), "", {})
    return devices


def instance_params(text):
    out = {}
    for line in netlist_lines(text):
        if line[0] in "xX":
            out[line.split()[0].lower()] = dict(re.findall(r"(\w+)=([^\s{}]+)", line))
    return out


# HEADROOM

def margins(vc, vb, ve, ic, bias):
    if bias > ON_FLOOR and ic > ON_FRACTION * bias:
        return {"on V_CE": VCE_MAX - (vc - ve), "on V_CB": (vc - vb) - VCB_MIN}
    return {"off V_CB": VCB_OFF_MAX - (vc - vb), "off V_EB": VEB_OFF_MAX - (ve - vb)}


def current(sample, device):
    return value(sample, f"@q.{device}.qnpn13g2[ic]")


def condition_key(cond):
    return tuple(sorted(cond.items()))


def headroom(samples, devices):
    # the bias of a device is its largest collector current over the states of one condition
    bias = {}
    for sample in samples:
        for device, *_ in devices:
            key = (condition_key(sample["cond"]), device)
            bias[key] = max(bias.get(key, -math.inf), current(sample, device))
    records = []
    for sample in samples:
        for device, c, b, e in devices:
            found = margins(value(sample, c), value(sample, b), value(sample, e), current(sample, device),
                            bias[(condition_key(sample["cond"]), device)])
            records.append((dict(device=device, state=sample["state"], cond=sample["cond"]), found))
    return records


def worst(records):
    found = {}
    for tag, parts in records:
        for part, margin in parts.items():
            if part not in found or margin < found[part][0]:
                found[part] = (margin, tag)
    return found


# REPORT

def label(cond, skip=()):
    order = ("inputs", "hbt", "res", "mos", "iref_rppd", "feed", "temp", "vcc")
    words = []
    for key in order:
        if key in cond and key not in skip and cond[key] is not None:
            text = str(cond[key])
            words.append({"hbt": f"hbt_{text}", "res": f"res_{text}", "iref_rppd": "IREF " + ("V/rppd" if text == "1" else "fixed"),
                          "mos": f"mos_{text}", "feed": f"feed {text}", "inputs": f"{text} inputs,", "temp": f"{text} C", "vcc": f"{text} V"}[key])
    return " ".join(words)


def table(title, header, rows):
    print(f"\n{title}\n")
    print("| " + " | ".join(header) + " |")
    print("|" + "|".join("---" for _ in header) + "|")
    for row in rows:
        print("| " + " | ".join(str(cell) for cell in row) + " |")


def span(values, scale=1.0, digits=3):
    return f"{min(values) * scale:.{digits}f} to {max(values) * scale:.{digits}f}"


def headroom_rows(records, prefix):
    rows = []
    found = worst(records)
    for part in ("on V_CE", "on V_CB", "off V_CB", "off V_EB"):
        if part not in found:
            rows.append([prefix, part, "-", "no device in this class", "-", "-"])
            continue
        margin, tag = found[part]
        rows.append([prefix, part, f"{margin * 1e3:+.0f}", tag["device"], tag["state"] or "-", label(tag["cond"])])
    return rows


def cell_devices(result, cell):
    return [d for d in result["devices"] if d[0].startswith(cell + ".")]


# STUDY 1 AND 2

def crossing(tag):
    return tag["state"].startswith("CLK crossing")


def latch_summary(results):
    rows, records = [], {"xbias": [], "xlatch": []}
    for result in results:
        samples = [s for s in result["samples"] if not crossing(s)]
        for sample in samples:
            high = value(sample, "q") > value(sample, "q_n")
            if high != (sample["state"] in ("track D=1", "hold Q=1 D=1", "hold Q=1 D=0")):
                raise StudyError(f"latch in the wrong state: {sample['state']} at {label(sample['cond'])}")
        tail = [current(s, "xlatch.xqs") for s in samples]
        drop = [value(s, "xlatch.ne") for s in samples]
        vb = [value(s, "vb") for s in samples]
        swing = [abs(value(s, "q") - value(s, "q_n")) for s in samples]
        rows.append([label(samples[0]["cond"], ("temp", "vcc", "iref_rppd")), span(tail, 1e3), span(drop, 1e3, 1),
                     span(vb), span(swing, 1e3, 1)])
        for cell in records:
            records[cell] += headroom(result["samples"], cell_devices(result, cell))
    return rows, records


def split_states(records):
    return [r for r in records if not crossing(r[0])], [r for r in records if crossing(r[0])]


def study1(results):
    latch = [r for r in results if r["run"]["deck"] == "bias_latch.cir" and r["run"]["params"]["iref_rppd"] == 1]
    rows, records = latch_summary(latch)
    table("Study 1: bias and latch over temperature, supply and logic state (IREF 1.175 V over five R_DEG units of rppd)",
          ["corner", "I_TAIL (mA)", "I_TAIL*R_DEG (mV)", "VB (V)", "swing (mV)"], rows)
    every = [s for r in latch for s in r["samples"] if not crossing(s)]
    low = min(every, key=lambda s: value(s, "xlatch.ne"))
    high = max(every, key=lambda s: value(s, "xlatch.ne"))
    print(f"\nI_TAIL*R_DEG lowest {value(low, 'xlatch.ne') * 1e3:.1f} mV at {label(low['cond'])} {low['state']}, "
          f"highest {value(high, 'xlatch.ne') * 1e3:.1f} mV at {label(high['cond'])} {high['state']}; "
          f"hand window {DEG_WINDOW[0]:.2f} to {DEG_WINDOW[1]:.2f} V")
    states = {cell: split_states(found) for cell, found in records.items()}
    table("Study 1: smallest headroom margin per cell over the logic states (mV, negative breaks the rule)",
          ["cell", "rule", "margin", "device", "state", "condition"],
          headroom_rows(states["xbias"][0], "cml_bias") + headroom_rows(states["xlatch"][0], "cml_latch_1"))
    table("Study 1: the same at the clock crossings, where both clock devices carry half the tail (mV)",
          ["cell", "rule", "margin", "device", "state", "condition"],
          headroom_rows(states["xbias"][1], "cml_bias") + headroom_rows(states["xlatch"][1], "cml_latch_1"))
    vbe = {r["run"]["hbt"]: r["samples"] for r in results if r["run"]["deck"] == "vbe.cir"}
    plan = {"-40": "0.92", "27": "0.87", "105": "0.79 (hand table, hot)", "125": "0.79"}
    rows = []
    for index, temp in enumerate(("-40", "27", "105", "125")):
        row = [temp]
        for hbt in HBT:
            sample = vbe[hbt][index]
            if sample["cond"]["temp"] != temp:
                raise StudyError("V_BE points out of order")
            row.append(f"{value(sample, 'b') - value(sample, 'e'):.3f}")
        row += [f"{value(vbe['typ'][index], 'xq.t'):.1f}", plan[temp]]
        rows.append(row)
    table("Study 1: V_BE of one npn13G2 at I_E = 1 mA, V_CE = 1.2 V, self-heated",
          ["ambient (C)", "typ (V)", "wcs (V)", "bcs (V)", "self-heating typ (K)", "plan (V)"], rows)


def study2(results):
    latch = [r for r in results if r["run"]["deck"] == "bias_latch.cir"]
    nominal, rows = {}, []
    for iref in (0, 1):
        for res in ("bcs", "typ", "wcs"):
            found = [s for r in latch for s in r["samples"] if r["run"]["params"]["iref_rppd"] == iref
                     and r["run"]["res"] == res and s["cond"]["hbt"] == "typ" and s["cond"]["temp"] == "27"
                     and s["cond"]["vcc"] == "3.0" and s["state"] == "track D=1"]
            if len(found) != 1:
                raise StudyError("nominal point missing")
            nominal[(iref, res)] = value(found[0], "xlatch.ne")
    for iref in (0, 1):
        for res in ("bcs", "typ", "wcs"):
            group = [r for r in latch if r["run"]["params"]["iref_rppd"] == iref and r["run"]["res"] == res]
            tail, lower = [], []
            for r in group:
                tail += headroom(r["samples"], [d for d in r["devices"] if d[0] == "xlatch.xqs"])
                lower += headroom(r["samples"], [d for d in r["devices"] if d[0] in ("xlatch.xqc1", "xlatch.xqc2")])
            (tail, tail_crossing), (lower, _) = split_states(tail), split_states(lower)
            tail_worst, lower_worst = worst(tail), worst(lower)
            drop = nominal[(iref, res)]
            rows.append(["V/rppd" if iref else "fixed 1 mA", f"res_{res}",
                         span([value(s, "xlatch.ne") for r in group for s in r["samples"] if not crossing(s)], 1e3, 1),
                         f"{drop * 1e3:.1f}", f"{(drop / nominal[(iref, 'typ')] - 1) * 100:+.1f}",
                         f"{tail_worst['on V_CE'][0] * 1e3:+.0f}", f"{tail_worst['on V_CB'][0] * 1e3:+.0f}",
                         f"{worst(tail_crossing)['on V_CB'][0] * 1e3:+.0f}",
                         f"{lower_worst['on V_CE'][0] * 1e3:+.0f}", f"{lower_worst['on V_CB'][0] * 1e3:+.0f}"])
    table("Study 2: IREF definition against the resistor corner (ranges over HBT corner, temperature, supply, state)",
          ["IREF", "RES", "I_TAIL*R_DEG (mV)", "at hbt_typ 27 C 3.0 V (mV)", "vs res_typ (%)",
           "tail V_CE margin (mV)", "tail V_CB margin (mV)", "tail V_CB margin, clock crossing (mV)",
           "lower pair V_CE margin (mV)",
           "lower pair V_CB margin (mV)"], rows)


# STUDY 3

EF_GROUPS = {"xsl1h": ("separate", "L1"), "xsl1l": ("separate", "L1"), "xspdh": ("separate", "pad"),
             "xspdl": ("separate", "pad"), "xspdm": ("separate", "pad"), "xjl1": ("joined", "L1"),
             "xjpd": ("joined", "pad"), "xjpdm": ("joined", "pad")}


def ef_curves(results):
    # (iref, topology, input, condition) -> {vs: {part: margin}} for the pull-downs
    curves, followers = {}, []
    for result in results:
        for tag, parts in headroom(result["samples"], result["devices"]):
            path = tag["device"].split(".")
            if len(path) != 3 or path[1] not in EF_GROUPS:
                continue
            top, circuit, device = path
            if not device.startswith("xqp"):
                followers.append((tag, parts))
                continue
            vs = float(result["instances"][top]["vs"])
            topology, inputs = EF_GROUPS[circuit]
            cond = tag["cond"]
            key = (cond["iref_rppd"], topology, inputs, condition_key(cond))
            point = curves.setdefault(key, {}).setdefault(vs, {})
            for part, margin in parts.items():
                point[part] = min(point.get(part, math.inf), margin)
    return curves, followers


def interpolate(curve, vs, part):
    grid = sorted(curve)
    if not grid[0] <= vs <= grid[-1]:
        raise StudyError("level shift outside the swept range")
    for low, high in zip(grid, grid[1:]):
        if low <= vs <= high:
            fraction = (vs - low) / (high - low)
            return curve[low][part] + fraction * (curve[high][part] - curve[low][part])
    return curve[grid[0]][part]


def window(curves):
    grid = sorted({vs for curve in curves.values() for vs in curve})
    steps = round((grid[-1] - grid[0]) / 0.001)
    feasible, binding = [], {}
    for step in range(steps + 1):
        vs = grid[0] + step * 0.001
        least = min(((interpolate(curve, vs, part), part, cond) for cond, curve in curves.items()
                     for part in curve[grid[0]]), key=lambda item: item[0])
        binding[step] = least
        if least[0] >= 0:
            feasible.append(step)
    if not feasible:
        margin, part, cond = max(binding.values(), key=lambda item: item[0])
        return f"none (best margin {margin * 1e3:+.0f} mV)", ""
    if feasible != list(range(feasible[0], feasible[-1] + 1)):
        raise StudyError("level-shift window is not contiguous")
    low, high = feasible[0], feasible[-1]
    text = f"{grid[0] + low * 0.001 + DEG_DESIGN:.3f} to {grid[0] + high * 0.001 + DEG_DESIGN:.3f}"
    limits = []
    for step, side in ((low - 1, "low"), (high + 1, "high")):
        if step < 0 or step > steps:
            limits.append(f"{side}: end of sweep")
        else:
            _, part, cond = binding[step]
            limits.append(f"{side}: {part} at {label(dict(cond), ('iref_rppd',))}")
    return text, "; ".join(limits)


def select_curves(curves, iref, topology, inputs):
    return {condition_key(dict(key[3], inputs=key[2])): curve for key, curve in curves.items()
            if key[0] == iref and key[1] == topology and key[2] in inputs}


def study3(results):
    curves, followers = ef_curves(results)
    rows = []
    for iref in (0, 1):
        for topology in ("separate", "joined"):
            for inputs in (("L1",), ("pad",), ("L1", "pad")):
                chosen = select_curves(curves, iref, topology, inputs)
                brief = {cond: curve for cond, curve in chosen.items()
                         if dict(cond)["hbt"] in ("bcs", "wcs") and dict(cond)["res"] == "typ"
                         and (dict(cond)["temp"], dict(cond)["vcc"]) in (("105", "3.15"), ("-40", "2.85"))}
                if not chosen or not brief:
                    raise StudyError("level-shift conditions missing")
                brief_window, _ = window(brief)
                full_window, limits = window(chosen)
                rows.append(["V/rppd" if iref else "fixed 1 mA", topology, " and ".join(inputs), brief_window,
                             full_window, limits])
    table("Study 3: window of V_S + I*R_DEG (V, R_S sized at 1 mA and res_typ) keeping the pull-down inside the rule",
          ["IREF", "pull-downs", "inputs", "hbt_bcs/wcs, res_typ, 3.15 V 105 C and 2.85 V -40 C",
           "every HBT and RES corner, both supplies and temperatures", "edges set by"], rows)
    table("Study 3: followers, smallest margin over every level shift and condition",
          ["group", "rule", "margin", "device", "state", "condition"], headroom_rows(followers, "followers"))


# STUDY 4

def study4(results):
    grouped = {}
    for result in results:
        for sample in result["samples"]:
            cond = sample["cond"]
            key = (cond["hbt"], cond["temp"], cond["vcc"])
            grouped.setdefault((int(cond["feed"]), cond["mos"]), {}).setdefault(key, {})[sample["state"]] = sample
    rows = []
    sketches = [(1, "tt", "npn on VB into npn mirror")] + [(2, mos, "npn on VB, hv PMOS mirror") for mos in MOS]
    for feed, mos, text in sketches:
        drive_high, drive_low, vb_step, tail_step, feed_vce = [], [], [], [], []
        for key, states in grouped[(feed, mos)].items():
            high, low = states["EN high"], states["EN low"]
            reference = grouped[(0, "tt")][key]["EN high"] if feed == 1 else low
            drive_high.append(current(high, "xdrv.xqt"))
            drive_low.append(current(low, "xdrv.xqt"))
            vb_step.append(value(high, "vb") - value(reference, "vb"))
            tail_step.append(current(high, "xlatch.xqs") / current(reference, "xlatch.xqs") - 1)
            for sample in (high, low):
                feed_vce.append(value(sample, "xdrv.nf" if feed == 2 else "xdrv.nm") - value(sample, "xdrv.nef"))
        rows.append([text, f"mos_{mos}", span(drive_high, 1e3), f"{max(drive_low) * 1e3:.3g}",
                     f"{max(vb_step, key=abs) * 1e3:+.3f}", f"{max(tail_step, key=abs) * 100:+.4f}",
                     span(feed_vce)])
    table("Study 4: driver tail fed from VB (every HBT corner, -40/27/105 C, 2.85/3.0/3.15 V, res_typ)",
          ["feed", "MOS", "I_DRV EN high (mA)", "I_DRV EN low, largest (mA)", "VB step, largest (mV)",
           "neighbour tail change, largest (%)", "feed device V_CE (V)"], rows)
    print("\nFor the direct feed the VB step and tail change are taken against the same bench without a driver.")
    rows = []
    for feed, mos, _ in sketches:
        records = []
        for result in results:
            if result["run"]["params"]["feed"] == feed and result["run"]["mos"] == mos:
                records += headroom(result["samples"], cell_devices(result, "xdrv"))
        rows += headroom_rows(records, f"feed {feed} mos_{mos}")
    table("Study 4: smallest headroom margin of the driver sketch devices (mV)",
          ["sketch", "rule", "margin", "device", "state", "condition"], rows)


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run-dir", required=True, type=Path)
    parser.add_argument("--study", type=int, choices=(1, 2, 3, 4), action="append")
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / "ihp-sg13g2").is_dir():
        sys.exit("PDK_ROOT does not hold ihp-sg13g2")
    if not shutil.which("ngspice"):
        sys.exit("ngspice not found")
    studies = args.study or [1, 2, 3, 4]
    start = time.monotonic()
    runs = {}
    for study in studies:
        for run in study_runs(study):
            runs[run["name"]] = run
    base = args.run_dir.resolve()
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(simulate, run, base, pdk_root) for name, run in runs.items()}
    results = {}
    failed = []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except (StudyError, OSError) as error:
            failed.append(str(error))
    if failed:
        print("\n".join(failed), file=sys.stderr)
        sys.exit(1)
    report = {1: study1, 2: study2, 3: study3, 4: study4}
    try:
        for study in studies:
            report[study]([results[run["name"]] for run in study_runs(study)])
    except StudyError as error:
        sys.exit(f"study failed: {error}")
    print(f"\n{len(runs)} ngspice runs, wall time {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
