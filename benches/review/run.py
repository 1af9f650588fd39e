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
ON_FLOOR = 1e-6  # a device whose largest current stays at or below this is never on

# DEGENERATION AND REFERENCE
DEG_WINDOW = (0.21, 0.24)
DEG_DESIGN = 0.23
VREF = 1.15
VREF_TOLERANCE = 0.005
REF_UNITS = 5  # R_REF in units of R_DEG
VREF_POINTS = tuple(f"{VREF * scale:.6f}" for scale in (1 - VREF_TOLERANCE, 1, 1 + VREF_TOLERANCE))
VREF_NOMINAL = VREF_POINTS[1]
EF_DESIGN = 1.0  # V_S + I*R_DEG of cml_ef_1
REFERENCES = {0: "fixed 1 mA", 1: "V/rppd", 2: "plain 1.2 kohm"}

# The latch deck sweeps its state from 0 to 7 in steps of 0.05, so that the DC solution follows
# each state; at 0.25 a latch falls into the wrong state at some corners.
STATE_STEP = 0.05
STATE_POINTS = round(7 / STATE_STEP) + 1
LATCH_STATES = {round(value / STATE_STEP): text for value, text in (
    (0.0, "track D=1"), (1.0, "hold Q=1 D=1"), (2.0, "hold Q=1 D=0"), (5.0, "track D=0"),
    (6.0, "hold Q=0 D=0"), (7.0, "hold Q=0 D=1"), (0.5, "CLK crossing, falling, D=1"),
    (3.5, "CLK crossing, rising, D=1"), (5.5, "CLK crossing, falling, D=0"))}
Q_HIGH_STATES = ("track D=1", "hold Q=1 D=1", "hold Q=1 D=0")
FATAL = re.compile(r"\bError\b|aborted|DC solution failed|[Tt]imestep too small|no simulations run")
VECTOR = re.compile(r"^(\S+) = (?:\(\s*([^()]*?)\s*\)|(\S+))$")


class StudyError(Exception):
    pass


# RUN SPECIFICATIONS

def spec(deck, hbt, res, samples, length, points, mos=None, **params):
    name = "_".join([Path(deck).stem, hbt, res or "none"] + ([mos] if mos else [])
                    + [f"{key}{setting}" for key, setting in sorted(params.items())])
    return dict(name=name, deck=deck, hbt=hbt, res=res, mos=mos, samples=samples, length=length,
                points=points, params=params)


def latch_run(hbt, res, reference, vref=VREF_NOMINAL):
    samples = {index: {"state": text} for index, text in LATCH_STATES.items()}
    params = dict(reference=reference, vref=vref) if reference == 1 else dict(reference=reference)
    return spec("bias_latch.cir", hbt, res, samples, STATE_POINTS, 9, **params)


def ef_run(hbt, res, reference):
    samples = {0: {"vcc": "2.85"}, 3: {"vcc": "3.15"}}
    return spec("ef.cir", hbt, res, samples, 4, 2, reference=reference)


def drv_run(hbt, mos, feed):
    samples = {0: {"state": "EN high"}, 4: {"state": "EN low"}}
    return spec("drv.cir", hbt, "typ", samples, 5, 9, mos=mos, feed=feed)


def vbe_run(hbt):
    return spec("vbe.cir", hbt, None, {0: {}}, 1, 4)


def study_runs(study):
    if study == 1:
        return ([latch_run(hbt, res, 1, vref) for vref in VREF_POINTS for hbt in HBT for res in RES]
                + [vbe_run(hbt) for hbt in HBT])
    if study == 2:
        return [latch_run(hbt, res, reference) for reference in REFERENCES for hbt in HBT for res in RES]
    if study == 3:
        return [ef_run(hbt, res, reference) for reference in (0, 1) for hbt in HBT for res in RES]
    return ([drv_run(hbt, "tt", feed) for feed in (0, 1) for hbt in HBT]
            + [drv_run(hbt, mos, 2) for mos in MOS for hbt in HBT])


# DECK AND SIMULATION

def set_corner(text, deck, library, prefix, corner):
    text, count = re.subn(rf"({library}\.lib ){prefix}_\w+", rf"\g<1>{prefix}_{corner}", text)
    if count != 1:
        raise StudyError(f"{deck}: no {library}.lib line")
    return text


def write_deck(run, run_dir, pdk_root):
    deck = BENCHES / run["deck"]
    text = deck.read_text().replace("$PDK_ROOT", pdk_root).replace("$ROOT", str(ROOT))
    text = set_corner(text, run["deck"], "cornerHBT", "hbt", run["hbt"])
    if run["res"]:
        text = set_corner(text, run["deck"], "cornerRES", "res", run["res"])
    if run["mos"]:
        text = set_corner(text, run["deck"], "cornerMOShv", "mos", run["mos"])
    text = re.sub(r"^\.include (cells/\S+)", lambda match: f".include {ROOT / match.group(1)}", text, flags=re.M)
    for target in re.findall(r"^\.include\s+(\S+)", text, flags=re.M | re.I):
        if not Path(target).is_file():
            raise StudyError(f"{run['deck']}: included file {target} missing")
    for name, setting in run["params"].items():
        text, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {setting}", text, flags=re.M)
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
    points, current_point = [], None
    for line in text.splitlines():
        if line.startswith("POINT "):
            if current_point is not None:
                raise StudyError("point without END")
            keys = dict(item.split("=", 1) for item in line.split()[1:])
            current_point = (keys, {})
        elif line.strip() == "END":
            if current_point is None or not current_point[1]:
                raise StudyError("END without values")
            points.append(current_point)
            current_point = None
        elif current_point is not None and line.strip():
            match = VECTOR.match(line.strip())
            if not match:
                raise StudyError(f"unparsed line: {line[:80]}")
            words = (match.group(2) if match.group(2) is not None else match.group(3)).split()
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise StudyError(f"unparsable value: {line[:80]}") from None
            if not values or not all(math.isfinite(number) for number in values):
                raise StudyError(f"missing or non-finite value: {line[:80]}")
            current_point[1][match.group(1)] = values
    if current_point is not None:
        raise StudyError("output ends inside a point")
    return points


def to_samples(run, points):
    samples = []
    for keys, vectors in points:
        lengths = {len(vector) for vector in vectors.values()}
        if lengths != {run["length"]}:
            raise StudyError(f"{run['name']}: vector lengths {sorted(lengths)}, {run['length']} expected")
        for index, extra in run["samples"].items():
            cond = dict(hbt=run["hbt"], res=run["res"], **run["params"], **keys, **extra)
            if run["mos"]:
                cond["mos"] = run["mos"]
            state = cond.pop("state", "")
            samples.append(dict(cond=cond, state=state,
                                v={name: vector[index] for name, vector in vectors.items()}))
    return samples


def value(sample, name):
    if name == "0":
        return 0.0
    try:
        return sample["v"][name]
    except KeyError:
        raise StudyError(f"vector {name} missing") from None


# NETLIST DEVICES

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
    subckts, top, body = {}, [], None
    params = dict(re.findall(r"^\.param (\w+) = (\S+)$", text, re.M))
    for line in netlist_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            body = subckts[words[1].lower()] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            body = None
        else:
            (body[1] if body else top).append(line)
    devices = []

    def walk(lines, prefix, nets):
        for line in lines:
            words = [word.lower() for word in line.split() if "=" not in word]
            if not words[0].startswith("x"):
                continue
            model = words[-1]
            nodes = [nets.get(node, node if node == "0" else prefix + node) for node in words[1:-1]]
            if model == "npn13g2":
                devices.append((prefix + words[0],) + tuple(nodes[:3]))
            elif model in subckts:
                ports, lines_inside = subckts[model]
                walk(lines_inside, prefix + words[0] + ".", dict(zip(ports, nodes)))

    walk(active(top, params), "", {})
    return devices


def instance_params(text):
    out = {}
    for line in netlist_lines(text):
        if line[0] in "xX":
            out[line.split()[0].lower()] = dict(re.findall(r"(\w+)=([^\s{}]+)", line))
    return out


# HEADROOM MARGINS

def margins(vc, vb, ve, ic, bias):
    if bias > ON_FLOOR and ic > ON_FRACTION * bias:
        return {"on V_CE": VCE_MAX - (vc - ve), "on V_CB": (vc - vb) - VCB_MIN}
    return {"off V_CB": VCB_OFF_MAX - (vc - vb), "off V_EB": VEB_OFF_MAX - (ve - vb)}


def current(sample, device):
    return value(sample, f"@q.{device}.qnpn13g2[ic]")


def condition_key(cond):
    return tuple(sorted(cond.items()))


def headroom(samples, devices):
    # The bias of a device is its largest collector current over the states of one condition.
    bias = {}
    for sample in samples:
        for device, *_ in devices:
            key = (condition_key(sample["cond"]), device)
            bias[key] = max(bias.get(key, -math.inf), current(sample, device))
    records = []
    for sample in samples:
        for device, collector, base, emitter in devices:
            found = margins(value(sample, collector), value(sample, base), value(sample, emitter),
                            current(sample, device), bias[(condition_key(sample["cond"]), device)])
            records.append((dict(device=device, state=sample["state"], cond=sample["cond"]), found))
    return records


def worst(records):
    found = {}
    for tag, parts in records:
        for part, margin in parts.items():
            if part not in found or margin < found[part][0]:
                found[part] = (margin, tag)
    return found


# LIMIT CHECKS

def reference_failures(vref=VREF, tolerance=VREF_TOLERANCE, window=DEG_WINDOW):
    failures = []
    for end in (vref * (1 - tolerance), vref * (1 + tolerance)):
        drop = end / REF_UNITS
        if not window[0] <= drop <= window[1]:
            failures.append(f"V_REF / {REF_UNITS} = {drop * 1e3:.2f} mV at V_REF = {end:.4f} V, "
                            f"outside the degeneration window {window[0]:.2f} to {window[1]:.2f} V")
    return failures


def drop_extremes(samples):
    low = min(samples, key=lambda sample: value(sample, "xlatch.ne"))
    high = max(samples, key=lambda sample: value(sample, "xlatch.ne"))
    return low, high


def drop_failures(samples, prefix):
    failures = []
    low, high = drop_extremes(samples)
    for sample, outside in ((low, value(low, "xlatch.ne") < DEG_WINDOW[0]),
                            (high, value(high, "xlatch.ne") > DEG_WINDOW[1])):
        if outside:
            failures.append(f"{prefix}: I_TAIL*R_DEG {value(sample, 'xlatch.ne') * 1e3:.1f} mV at "
                            f"{label(sample['cond'])} {sample['state']}, outside the degeneration window "
                            f"{DEG_WINDOW[0]:.2f} to {DEG_WINDOW[1]:.2f} V")
    return failures


def margin_failures(records, prefix):
    failures = []
    for part, (margin, tag) in sorted(worst(records).items()):
        if margin < 0:
            where = " ".join(word for word in (tag["device"], tag["state"], label(tag["cond"])) if word)
            failures.append(f"{prefix}: {part} margin {margin * 1e3:+.1f} mV at {where}")
    return failures


# REPORT TABLES

def label(cond, skip=()):
    formats = {"inputs": "{} inputs,", "hbt": "hbt_{}", "res": "res_{}", "mos": "mos_{}", "reference": "IREF {}",
               "vref": "V_REF {} V", "feed": "feed {}", "temp": "{} C", "vcc": "{} V"}
    words = []
    for key, form in formats.items():
        if key in cond and key not in skip and cond[key] is not None:
            text = str(cond[key])
            if key == "reference":
                text = REFERENCES.get(int(text), text)
            elif key == "vref":
                text = f"{float(text):.4f}"
            words.append(form.format(text))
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
    return [device for device in result["devices"] if device[0].startswith(cell + ".")]


# STUDIES 1 AND 2

def crossing(tag):
    return tag["state"].startswith("CLK crossing")


def check_states(samples):
    for sample in samples:
        if crossing(sample):
            continue
        high = value(sample, "q") > value(sample, "q_n")
        if high != (sample["state"] in Q_HIGH_STATES):
            raise StudyError(f"latch in the wrong state: {sample['state']} at {label(sample['cond'])}")


def latch_summary(results):
    # one row per HBT and RES corner, over every run of that corner
    corners, records = {}, {"xbias": [], "xlatch": []}
    for result in results:
        check_states(result["samples"])
        corners.setdefault((result["run"]["hbt"], result["run"]["res"]), []).extend(result["samples"])
        for cell in records:
            records[cell] += headroom(result["samples"], cell_devices(result, cell))
    rows = []
    for every in corners.values():
        samples = [sample for sample in every if not crossing(sample)]
        tail = [current(sample, "xlatch.xqs") for sample in samples]
        drop = [value(sample, "xlatch.ne") for sample in every]
        vb = [value(sample, "vb") for sample in samples]
        swing = [abs(value(sample, "q") - value(sample, "q_n")) for sample in samples]
        rows.append([label(samples[0]["cond"], ("temp", "vcc", "reference", "vref")), span(tail, 1e3),
                     span(drop, 1e3, 1), span(vb), span(swing, 1e3, 1)])
    return rows, records


def split_states(records):
    return [record for record in records if not crossing(record[0])], [record for record in records if crossing(record[0])]


def vee_current(sample):
    return value(sample, "vmbias#branch") + value(sample, "vmlatch#branch")


def nominal(sample):
    cond = sample["cond"]
    return (cond["hbt"], cond["res"], cond["temp"], cond["vcc"], cond.get("vref", VREF_NOMINAL)) == \
        ("typ", "typ", "27", "3.0", VREF_NOMINAL)


def study1(results):
    latch = [result for result in results if result["run"]["deck"] == "bias_latch.cir"]
    rows, records = latch_summary(latch)
    table(f"Study 1: bias and latch over temperature, supply, logic state and V_REF {VREF} V +-"
          f"{VREF_TOLERANCE * 100:.1f} % (IREF over five R_DEG units of rppd)",
          ["corner", "I_TAIL (mA)", "I_TAIL*R_DEG, crossings too (mV)", "VB (V)", "swing (mV)"], rows)
    every = [sample for result in latch for sample in result["samples"]]
    low, high = drop_extremes(every)
    print(f"\nI_TAIL*R_DEG lowest {value(low, 'xlatch.ne') * 1e3:.1f} mV at {label(low['cond'])} {low['state']}")
    print(f"I_TAIL*R_DEG highest {value(high, 'xlatch.ne') * 1e3:.1f} mV at {label(high['cond'])} {high['state']}")
    print(f"Degeneration window {DEG_WINDOW[0]:.2f} to {DEG_WINDOW[1]:.2f} V, V_REF / {REF_UNITS} "
          f"{VREF * (1 - VREF_TOLERANCE) / REF_UNITS * 1e3:.2f} to {VREF * (1 + VREF_TOLERANCE) / REF_UNITS * 1e3:.2f} mV")
    logic = [sample for sample in every if not crossing(sample)]
    tail = max(logic, key=lambda sample: current(sample, "xlatch.xqs"))
    print(f"I_TAIL largest {current(tail, 'xlatch.xqs') * 1e3:.3f} mA at {label(tail['cond'])} {tail['state']}")

    typical = max([sample for sample in every if nominal(sample)], key=vee_current)
    cold = max([sample for sample in every if sample["cond"]["res"] == "bcs" and sample["cond"]["temp"] == "-40"],
               key=vee_current)
    largest = max(every, key=vee_current)
    print("VEE current of cml_bias and cml_latch_1 together, the most that the two cells can put into one "
          "VEE rail segment (design review C1):")
    for name, sample in (("typical", typical), ("res_bcs, -40 C", cold), ("largest", largest)):
        print(f"  {name}: {vee_current(sample) * 1e3:.3f} mA (cml_bias {value(sample, 'vmbias#branch') * 1e3:.3f}, "
              f"cml_latch_1 {value(sample, 'vmlatch#branch') * 1e3:.3f}) at {label(sample['cond'])} {sample['state']}")

    states = {cell: split_states(found) for cell, found in records.items()}
    table("Study 1: smallest headroom margin per cell over the logic states (mV, negative breaks the rule)",
          ["cell", "rule", "margin", "device", "state", "condition"],
          headroom_rows(states["xbias"][0], "cml_bias") + headroom_rows(states["xlatch"][0], "cml_latch_1"))
    table("Study 1: the same at the clock crossings, where both clock devices carry half the tail (mV)",
          ["cell", "rule", "margin", "device", "state", "condition"],
          headroom_rows(states["xbias"][1], "cml_bias") + headroom_rows(states["xlatch"][1], "cml_latch_1"))

    vbe = {result["run"]["hbt"]: result["samples"] for result in results if result["run"]["deck"] == "vbe.cir"}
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

    return (reference_failures() + drop_failures(every, "study 1")
            + margin_failures(records["xbias"], "study 1 cml_bias")
            + margin_failures(records["xlatch"], "study 1 cml_latch_1"))


def study2(results):
    latch = [result for result in results if result["run"]["deck"] == "bias_latch.cir"]
    check_states([sample for result in latch for sample in result["samples"]])
    at_nominal, rows, failures = {}, [], []
    for reference in REFERENCES:
        for res in ("bcs", "typ", "wcs"):
            found = [sample for result in latch for sample in result["samples"]
                     if result["run"]["params"]["reference"] == reference and result["run"]["res"] == res
                     and sample["cond"]["hbt"] == "typ" and sample["cond"]["temp"] == "27"
                     and sample["cond"]["vcc"] == "3.0" and sample["state"] == "track D=1"]
            if len(found) != 1:
                raise StudyError("nominal point missing")
            at_nominal[(reference, res)] = value(found[0], "xlatch.ne")
    for reference in REFERENCES:
        for res in ("bcs", "typ", "wcs"):
            group = [result for result in latch
                     if result["run"]["params"]["reference"] == reference and result["run"]["res"] == res]
            samples = [sample for result in group for sample in result["samples"]]
            tail, lower = [], []
            for result in group:
                tail += headroom(result["samples"], [device for device in result["devices"] if device[0] == "xlatch.xqs"])
                lower += headroom(result["samples"], [device for device in result["devices"]
                                                      if device[0] in ("xlatch.xqc1", "xlatch.xqc2")])
            (tail_states, tail_crossing), (lower_states, _) = split_states(tail), split_states(lower)
            tail_worst, lower_worst = worst(tail_states), worst(lower_states)
            drop = at_nominal[(reference, res)]
            rows.append([REFERENCES[reference], f"res_{res}",
                         span([value(sample, "xlatch.ne") for sample in samples], 1e3, 1),
                         f"{drop * 1e3:.1f}", f"{(drop / at_nominal[(reference, 'typ')] - 1) * 100:+.1f}",
                         f"{tail_worst['on V_CE'][0] * 1e3:+.0f}", f"{tail_worst['on V_CB'][0] * 1e3:+.0f}",
                         f"{worst(tail_crossing)['on V_CB'][0] * 1e3:+.0f}",
                         f"{lower_worst['on V_CE'][0] * 1e3:+.0f}", f"{lower_worst['on V_CB'][0] * 1e3:+.0f}"])
            if reference == 1:
                failures += drop_failures(samples, f"study 2 res_{res}")
                failures += margin_failures(tail + lower, f"study 2 res_{res} tail and lower pair")
    table(f"Study 2: IREF definition against the resistor corner at V_REF {VREF} V "
          "(ranges over HBT corner, temperature, supply, state and crossing)",
          ["IREF", "RES", "I_TAIL*R_DEG (mV)", "at hbt_typ 27 C 3.0 V (mV)", "vs res_typ (%)",
           "tail V_CE margin (mV)", "tail V_CB margin (mV)", "tail V_CB margin, clock crossing (mV)",
           "lower pair V_CE margin (mV)", "lower pair V_CB margin (mV)"], rows)
    print("\nOnly the V/rppd rows are held to the limits. The fixed 1 mA and the plain 1.2 kohm rppd "
          "(1.2 V across it) are the references that design review findings 1 and C3 replaced.")
    return failures


# STUDY 3

EF_GROUPS = {"xsl1h": ("separate", "L1"), "xsl1l": ("separate", "L1"), "xspdh": ("separate", "pad"),
             "xspdl": ("separate", "pad"), "xspdm": ("separate", "pad"), "xjl1": ("joined", "L1"),
             "xjpd": ("joined", "pad"), "xjpdm": ("joined", "pad")}


def ef_curves(results):
    # (reference, topology, input, condition) -> {vs: {part: margin}} for the pull-downs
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
            key = (cond["reference"], topology, inputs, condition_key(cond))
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


def least_margin(curves, vs):
    # (margin, part, condition) of the least margin over every condition at one level shift
    return min(((interpolate(curve, vs, part), part, cond) for cond, curve in curves.items()
                for part in curve[min(curve)]), key=lambda item: item[0])


def window(curves):
    grid = sorted({vs for curve in curves.values() for vs in curve})
    steps = round((grid[-1] - grid[0]) / 0.001)
    feasible, binding = [], {}
    for step in range(steps + 1):
        least = least_margin(curves, grid[0] + step * 0.001)
        binding[step] = least
        if least[0] >= 0:
            feasible.append(step)
    if not feasible:
        margin, _, _ = max(binding.values(), key=lambda item: item[0])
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
            limits.append(f"{side}: {part} at {label(dict(cond), ('reference',))}")
    return text, "; ".join(limits)


def select_curves(curves, reference, topology, inputs):
    return {condition_key(dict(key[3], inputs=key[2])): curve for key, curve in curves.items()
            if key[0] == reference and key[1] == topology and key[2] in inputs}


def ef_design(curves):
    margin, part, cond = least_margin(select_curves(curves, 1, "joined", ("L1", "pad")), EF_DESIGN - DEG_DESIGN)
    line = (f"cml_ef_1 as drawn (joined, V_S + I*R_DEG = {EF_DESIGN:.3f} V, IREF V/rppd): smallest pull-down "
            f"margin {margin * 1e3:+.0f} mV, {part} at {label(dict(cond), ('reference',))}")
    if margin < 0:
        return line, [f"study 3 cml_ef_1 pull-down: {part} margin {margin * 1e3:+.1f} mV at {label(dict(cond))}"]
    return line, []


def study3(results):
    curves, followers = ef_curves(results)
    rows = []
    for reference in (0, 1):
        for topology in ("separate", "joined"):
            for inputs in (("L1",), ("pad",), ("L1", "pad")):
                chosen = select_curves(curves, reference, topology, inputs)
                brief = {cond: curve for cond, curve in chosen.items()
                         if dict(cond)["hbt"] in ("bcs", "wcs") and dict(cond)["res"] == "typ"
                         and (dict(cond)["temp"], dict(cond)["vcc"]) in (("105", "3.15"), ("-40", "2.85"))}
                if not chosen or not brief:
                    raise StudyError("level-shift conditions missing")
                brief_window, _ = window(brief)
                full_window, limits = window(chosen)
                rows.append([REFERENCES[reference], topology, " and ".join(inputs), brief_window,
                             full_window, limits])
    table("Study 3: window of V_S + I*R_DEG (V, R_S sized at 1 mA and res_typ) keeping the pull-down inside the rule",
          ["IREF", "pull-downs", "inputs", "hbt_bcs/wcs, res_typ, 3.15 V 105 C and 2.85 V -40 C",
           "every HBT and RES corner, both supplies and temperatures", "edges set by"], rows)

    line, failures = ef_design(curves)
    print(f"\n{line}")
    table("Study 3: followers, smallest margin over every level shift and condition",
          ["group", "rule", "margin", "device", "state", "condition"], headroom_rows(followers, "followers"))
    return failures + margin_failures(followers, "study 3 followers")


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
    rows, failures = [], []
    for feed, mos, _ in sketches:
        records = []
        for result in results:
            if result["run"]["params"]["feed"] == feed and result["run"]["mos"] == mos:
                records += headroom(result["samples"], cell_devices(result, "xdrv"))
        rows += headroom_rows(records, f"feed {feed} mos_{mos}")
        if feed == 2:
            failures += margin_failures(records, f"study 4 feed 2 mos_{mos}")
    table("Study 4: smallest headroom margin of the driver sketch devices (mV)",
          ["sketch", "rule", "margin", "device", "state", "condition"], rows)
    print("\nOnly feed 2 is held to the rule. Feed 1 is the failing case of the second review, case 3.")
    return failures


# COMMAND LINE

def report(studies, results):
    failures = []
    for study in studies:
        failures += REPORTS[study]([results[run["name"]] for run in study_runs(study)])
    return failures


REPORTS = {1: study1, 2: study2, 3: study3, 4: study4}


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
    results, errors = {}, []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except (StudyError, OSError) as error:
            errors.append(str(error))
    if errors:
        print("\n".join(errors), file=sys.stderr)
        sys.exit(1)
    try:
        failures = report(studies, results)
    except StudyError as error:
        sys.exit(f"study failed: {error}")
    print(f"\n{len(runs)} ngspice runs, wall time {time.monotonic() - start:.0f} s")
    if failures:
        print("\nLimits not met\n")
        print("\n".join(f"- {failure}" for failure in failures))
        sys.exit(1)
    print("\nEvery held figure is inside its limit.")


if __name__ == "__main__":
    main()
