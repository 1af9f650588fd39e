import argparse
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass

from bottomrail import tech

RUN_DRC = os.path.join(tech.KLAYOUT_TECH, "tech", "drc", "run_drc.py")
TOP = "pitch_sweep"
SLOT = 50000  # dbu; slot pitch, far beyond any rule distance between devices
STEP = 5  # dbu; the 0.005 um grid

# rules of the main deck and of its extra (maximal) deck that the report of
# a full run must list, ringing or not
SENTINELS = ("Act.b", "pSD.b", "M1.b", "npnG2.c", "npnG2.d1", "EXTB.c")

# key: (PCell, parameters)
DEVICES = {
    "npn1": ("npn13G2", {"Nx": 1}),
    "npn2": ("npn13G2", {"Nx": 2}),
    "rppd2x2": ("rppd", {"w": "2u", "l": "2u"}),
    "rppd0.5x2": ("rppd", {"w": "0.5u", "l": "2u"}),
    "ptap5x0.78": ("ptap1", {"w": "5u", "l": "0.78u"}),
}


@dataclass(frozen=True)
class Config:
    """Device b placed to the right of (axis x) or above (axis y) device a."""

    name: str
    a: str
    b: str
    axis: str
    mirror_b: bool = False  # b mirrored about the x axis (MX)
    gap_min: int = -1200  # dbu, bbox gap swept from gap_min to gap_max
    gap_max: int = 1000
    table: str = "npn"  # "npn": main table; "other": secondary table
    group: str = ""  # configs of one group are the two orders of one pair

    @property
    def label(self):
        return self.group or self.name


CONFIGS = [
    # name: "left | right" or "upper / lower"; b is right of or above a
    Config("npn1 | npn1", "npn1", "npn1", "x", gap_min=-1500),
    Config("npn2 | npn2", "npn2", "npn2", "x", gap_min=-1500),
    Config("npn1 | npn2", "npn1", "npn2", "x", gap_min=-1500,
           group="npn1 beside npn2"),
    Config("npn2 | npn1", "npn2", "npn1", "x", gap_min=-1500,
           group="npn1 beside npn2"),
    Config("npn1 / npn1 R0", "npn1", "npn1", "y", gap_min=-1500),
    Config("npn1 MX / npn1", "npn1", "npn1", "y", True, gap_min=-1500),
    Config("npn2 / npn2 R0", "npn2", "npn2", "y", gap_min=-1500),
    Config("npn2 MX / npn2", "npn2", "npn2", "y", True, gap_min=-1500),
    Config("npn1 | rppd2x2", "npn1", "rppd2x2", "x", table="other"),
    Config("npn1 | rppd0.5x2", "npn1", "rppd0.5x2", "x", table="other"),
    Config("rppd2x2 / npn1", "npn1", "rppd2x2", "y", table="other"),
    Config("rppd0.5x2 / npn1", "npn1", "rppd0.5x2", "y", table="other"),
    Config("npn1 / ptap5x0.78", "ptap5x0.78", "npn1", "y", table="other"),
]


# MARKERS AND PITCHES

@dataclass
class Marker:
    rule: str
    box: tuple  # (left, bottom, right, top) in dbu


@dataclass
class PitchResult:
    pitch: int  # least key that is clean with every larger tested key
    below: object  # the tested key just below pitch (dirty), or None
    clean_below: list  # clean keys below `below`: the set is not monotonic


class ReportError(RuntimeError):
    """The DRC report is missing, garbled or not what this sweep wrote."""


_NUM = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
_POINT = re.compile(rf"({_NUM}),({_NUM})")


def read_markers(path, top=TOP, require=(), dbu=tech.DBU):
    """Every marker of a KLayout .lyrdb report, as Marker(rule, box in dbu).

    Raises ReportError for a missing, empty or garbled report, a report of
    another top cell, one that lists no rule or not every rule in `require`
    (so a rule deck did not run), or a marker that is not in the top cell
    (the sweep layout is flat, so there must be none).
    """
    if not os.path.isfile(path):
        raise ReportError(f"no DRC report at {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise ReportError(f"garbled DRC report {path}: {exc}") from exc
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ReportError(f"{path} is not a KLayout report database")
    if (root.findtext("top-cell") or "").strip() != top:
        raise ReportError(f"{path} is not a report on cell {top}")
    listed = {(c.findtext("name") or "").strip().strip("'")
              for c in categories.iter("category")}
    if not listed - {""}:
        raise ReportError(f"{path} lists no rule: the deck did not run")
    missing = sorted(set(require) - listed)
    if missing:
        raise ReportError(f"{path} does not list {missing}: "
                          "a deck did not run")
    markers = []
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or "").strip()
        if not rule:
            raise ReportError(f"{path}: a marker without a rule")
        if cell.split(":")[0] != top:
            raise ReportError(f"{path}: a {rule} marker in cell {cell!r}, "
                              f"not {top}")
        points = []
        for value in item.iter("value"):
            points += _POINT.findall(value.text or "")
        if not points:
            raise ReportError(f"{path}: a {rule} marker without coordinates")
        xs = [round(float(x) / dbu) for x, _ in points]
        ys = [round(float(y) / dbu) for _, y in points]
        markers.append(Marker(rule, (min(xs), min(ys), max(xs), max(ys))))
    return markers


def attribute_markers(markers, slots):
    """Give each marker to the slot whose box holds it whole.

    slots: {slot id: (left, bottom, right, top)}.  Returns
    ({slot id: sorted list of rules}, [markers held by no slot]).
    """
    rules = {sid: set() for sid in slots}
    stray = []
    for marker in markers:
        l, b, r, t = marker.box
        owners = [sid for sid, (sl, sb, sr, st) in slots.items()
                  if sl <= l and sb <= b and r <= sr and t <= st]
        if len(owners) == 1:
            rules[owners[0]].add(marker.rule)
        else:
            stray.append(marker)
    return {sid: sorted(r) for sid, r in rules.items()}, stray


def least_clean_pitch(*sweeps):
    """The least pitch that is clean together with every larger tested one.

    Each sweep maps a tested pitch (an integer, e.g. dbu) to True (clean) or
    False, or is a list of (pitch, clean).  Several sweeps (e.g. the two
    orders of an unequal pair) must all be clean: the answer is the largest
    of their least clean pitches, whatever their order and their tested sets.
    Raises ValueError when a sweep is empty, tests one pitch twice with two
    answers, or is not clean at its largest tested pitch.
    """
    if not sweeps:
        raise ValueError("no sweep")
    results = [_least_clean_one(s) for s in sweeps]
    worst = max(results, key=lambda r: r.pitch)
    below = [r.below for r in results if r.pitch == worst.pitch]
    below = None if None in below else max(below)
    clean_below = sorted({p for r in results for p in r.clean_below})
    return PitchResult(worst.pitch, below, clean_below)


def _least_clean_one(sweep):
    pairs = list(sweep.items()) if isinstance(sweep, dict) else list(sweep)
    if not pairs:
        raise ValueError("an empty sweep")
    seen = {}
    for pitch, clean in pairs:
        if not isinstance(clean, bool):
            raise ValueError(f"pitch {pitch}: clean must be True or False")
        if seen.setdefault(pitch, clean) != clean:
            raise ValueError(f"pitch {pitch} tested twice with two answers")
    keys = sorted(seen)
    if not seen[keys[-1]]:
        raise ValueError(f"not clean at the largest tested pitch {keys[-1]}")
    i = len(keys) - 1
    while i > 0 and seen[keys[i - 1]]:
        i -= 1
    below = keys[i - 1] if i > 0 else None
    clean_below = [k for k in keys[:max(i - 1, 0)] if seen[k]]
    return PitchResult(keys[i], below, clean_below)


# LAYOUT

def _shapes(layout, cell, layers=None):
    """The merged shapes of a cell on some (default: all drawing) layers."""
    import klayout.db as db
    region = db.Region()
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if (info.layer, info.datatype) in (layers or ()) or \
                (layers is None and info.datatype == 0):
            region += db.Region(cell.begin_shapes_rec(li))
    return region.merged()


def ring(layout, cell):
    """The parts of an npn13G2 that another device must keep off: its
    Activ and pSD guard ring (those layers outside TRANS) and TRANS."""
    trans = _shapes(layout, cell, [(26, 0)])
    return {"Activ ring": _shapes(layout, cell, [(1, 0)]) - trans,
            "pSD ring": _shapes(layout, cell, [(14, 0)]) - trans,
            "TRANS": trans}


def relation(shapes, rings, trans):
    """How two placed devices meet: 'apart', or which parts of an npn's
    ring (see ring()) the other device's shapes overlap, and by how much
    (the overlap's narrower side, um), or touch.

    shapes: (a, b) merged drawing shapes; rings: (a, b) ring() or None;
    trans: the placements of a and b.
    """
    words = {}
    for me, other in ((0, 1), (1, 0)):
        if rings[me] is None:
            continue
        theirs = shapes[other].transformed(trans[other])
        parts = []
        for part, region in rings[me].items():
            mine = region.transformed(trans[me])
            overlap = mine & theirs
            if not overlap.is_empty():
                bb = overlap.bbox()
                parts.append(f"{part} overlapped "
                             f"{min(bb.width(), bb.height()) * tech.DBU:.3f}")
            elif not mine.interacting(theirs).is_empty():
                parts.append(f"{part} touched")
        if parts:
            words.setdefault(", ".join(parts), []).append("ab"[me])
    return "; ".join(f"{' and '.join(who)}: {what}"
                     for what, who in words.items()) or "apart"


def build(run_dir, configs=CONFIGS, step=STEP):
    """The flat sweep layout: singles alone, then every trial pair.

    Returns (gds path, slots {slot id: box}, trials
    {slot id: (config, gap, pitch, origin offset, relation)},
    singles {slot id: device key}).
    """
    import klayout.db as db

    tech.setup_device_library()
    layout = db.Layout()
    layout.technology_name = tech.TECH_NAME
    layout.dbu = tech.DBU
    top = layout.create_cell(TOP)
    pcells = {key: layout.create_cell(name, tech.DEVICE_LIBRARY, params)
              for key, (name, params) in DEVICES.items()}
    for key, cell in pcells.items():
        if cell is None:
            raise RuntimeError(f"the kit has no PCell for {key}")

    shapes = {key: _shapes(layout, cell) for key, cell in pcells.items()}
    rings = {key: ring(layout, cell) if DEVICES[key][0] == "npn13G2" else None
             for key, cell in pcells.items()}
    slots, trials, singles = {}, {}, {}
    mx = db.Trans(db.Trans.M0, 0, 0)  # mirror about the x axis

    def slot_box(n):
        cols = 80
        cx, cy = (n % cols) * SLOT, (n // cols) * SLOT
        return cx, cy, (cx - SLOT // 2, cy - SLOT // 2,
                        cx + SLOT // 2, cy + SLOT // 2)

    def place(cell, trans):
        top.insert(db.CellInstArray(cell.cell_index(), trans))

    n = 0
    for key in DEVICES:
        for mirrored in (False, True):
            if mirrored and DEVICES[key][0] != "npn13G2":
                continue
            cx, cy, box = slot_box(n)
            cell = pcells[key]
            base = mx if mirrored else db.Trans()
            c = base * cell.bbox()
            place(cell, db.Trans(cx - c.center().x, cy - c.center().y) * base)
            slots[n] = box
            singles[n] = key + (" MX" if mirrored else "")
            n += 1

    for cfg in configs:
        ca, cb = pcells[cfg.a], pcells[cfg.b]
        tb0 = mx if cfg.mirror_b else db.Trans()
        ba, bb = ca.bbox(), tb0 * cb.bbox()
        for gap in range(cfg.gap_min, cfg.gap_max + 1, step):
            cx, cy, box = slot_box(n)
            if cfg.axis == "x":
                dx = ba.right + gap - bb.left
                dy = _snap(ba.center().y - bb.center().y, step)
                pitch = gap + (ba.width() + bb.width()) // 2
            else:
                dx = _snap(ba.center().x - bb.center().x, step)
                dy = ba.top + gap - bb.bottom
                pitch = gap + (ba.height() + bb.height()) // 2
            ta = db.Trans(cx - ba.center().x, cy - ba.center().y)
            tb = ta * db.Trans(dx, dy) * tb0
            place(ca, ta)
            place(cb, tb)
            slots[n] = box
            offset = dx if cfg.axis == "x" else dy
            rel = "apart" if gap > 0 else relation(
                (shapes[cfg.a], shapes[cfg.b]),
                (rings[cfg.a], rings[cfg.b]), (ta, tb))
            trials[n] = (cfg, gap, pitch, offset, rel)
            n += 1

    top.flatten(-1, True)
    os.makedirs(run_dir, exist_ok=True)
    gds = os.path.join(run_dir, f"{TOP}.gds")
    layout.write(gds)
    return gds, slots, trials, singles


def _snap(value, step):
    return int(round(value / step)) * step


# DRC

def run_drc(gds, drc_dir, mp=1):
    """Run the kit's DRC runner (full rule set, no density); return
    (report path, wall seconds, command)."""
    os.makedirs(drc_dir, exist_ok=True)
    for name in os.listdir(drc_dir):  # stale output of an earlier run
        if name.endswith((".lyrdb", ".log")):
            os.remove(os.path.join(drc_dir, name))
    cmd = [sys.executable, RUN_DRC, f"--path={gds}", f"--run_dir={drc_dir}",
           f"--topcell={TOP}", "--no_density", f"--mp={mp}"]
    start = time.time()
    proc = subprocess.run(cmd, capture_output=True, text=True)
    wall = time.time() - start
    with open(os.path.join(drc_dir, "runner.out"), "w") as f:
        f.write(proc.stdout + proc.stderr)
    # The runner exits 1 for violations too, so look at what it said: it
    # logs and skips a partial report it cannot merge or a rule table that
    # failed, which would hide markers.
    out = proc.stdout + proc.stderr
    for bad in ("Traceback", "generated an exception", "Error parsing",
                "did not generate"):
        if bad in out:
            raise ReportError(f"the DRC runner failed ({bad!r}); see "
                              f"{drc_dir}/runner.out")
    if proc.returncode not in (0, 1):
        raise ReportError(f"the DRC runner exited {proc.returncode}")
    reports = sorted(n for n in os.listdir(drc_dir) if n.endswith(".lyrdb"))
    if len(reports) != 1:
        raise ReportError(f"expected one merged report in {drc_dir}, "
                          f"found {reports}")
    return os.path.join(drc_dir, reports[0]), wall, cmd


# MAIN

def summarise(slot_rules, trials, singles, step=STEP):
    """Rows of the result table, one per configuration group."""
    groups = {}
    for sid, (cfg, gap, pitch, offset, rel) in trials.items():
        groups.setdefault(cfg.label, {}).setdefault(cfg.name, {})[pitch] = \
            (sid, cfg, gap, offset, rel)
    single_rules = {k: slot_rules[s] for s, k in singles.items()}
    rows = []
    for label, by_name in groups.items():
        sweeps = [{p: not slot_rules[v[0]] for p, v in s.items()}
                  for s in by_name.values()]
        res = least_clean_pitch(*sweeps)
        fired, rels, gaps, offsets = set(), [], [], []
        for s in by_name.values():
            if res.below in s:
                fired.update(slot_rules[s[res.below][0]])
            _, cfg, gap, offset, rel = s[res.pitch]
            rels.append(rel)
            gaps.append(gap)
            offsets.append(offset)
        # the least clean pitch with no shape on or touching a ring
        apart = [{p: not slot_rules[v[0]] for p, v in s.items()
                  if v[4] == "apart"} for s in by_name.values()]
        try:
            res_apart = least_clean_pitch(*apart).pitch
        except ValueError:
            res_apart = None
        islands = []
        for lo, hi in _runs(res.clean_below, step):
            s = next(s for s in by_name.values() if lo in s and hi in s)
            islands.append(f"{_um(lo)}-{_um(hi)} (gap {_um(s[lo][2])} to "
                           f"{_um(s[hi][2])}; {s[lo][4]} ... {s[hi][4]})")
        rows.append(dict(label=label, table=cfg.table, result=res,
                         rules=sorted(fired), relation=" / ".join(
                             dict.fromkeys(rels)),
                         gap=gaps[0], offsets=offsets, apart=res_apart,
                         islands=islands))
    return rows, single_rules


def _runs(keys, step=STEP):
    """Runs of consecutive tested pitches: [(first, last), ...]."""
    runs = []
    for k in keys:
        if runs and k - runs[-1][1] <= step:
            runs[-1][1] = k
        else:
            runs.append([k, k])
    return [tuple(r) for r in runs]


def results(report, slots, trials, singles, require=SENTINELS):
    """From a DRC report to the table rows; raises for a bad report."""
    markers = read_markers(report, require=require)
    slot_rules, stray = attribute_markers(markers, slots)
    rows, single_rules = summarise(slot_rules, trials, singles)
    return rows, single_rules, stray, markers


def _um(dbu):
    return "-" if dbu is None else f"{dbu * tech.DBU:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="closest DRC-clean placement of two SG13_dev PCells")
    parser.add_argument("--run-dir", default="build/pitch_sweep")
    parser.add_argument("--mp", type=int, default=1, choices=(1, 2))
    args = parser.parse_args(argv)

    gds, slots, trials, singles = build(args.run_dir)
    print(f"{len(trials)} trial pairs + {len(singles)} single devices "
          f"in {gds}", flush=True)
    report, wall, cmd = run_drc(gds, os.path.join(args.run_dir, "drc"),
                                args.mp)
    rows, single_rules, stray, markers = results(report, slots, trials,
                                                 singles)

    print(f"DRC: {' '.join(cmd)}")
    print(f"DRC wall time {wall:.0f} s, {len(markers)} markers, "
          f"report {report}")
    for table in ("npn", "other"):
        print()
        print(f"{'configuration':22} {'pitch':>7} {'gap':>7} {'offset':>15} "
              f"{'apart':>7}  placement at pitch / rules one step below")
        for row in rows:
            if row["table"] != table:
                continue
            res = row["result"]
            print(f"{row['label']:22} {_um(res.pitch):>7} "
                  f"{_um(row['gap']):>7} "
                  f"{'/'.join(_um(o) for o in row['offsets']):>15} "
                  f"{_um(row['apart']):>7}  {row['relation']}")
            below = (f"at {_um(res.below)}: {', '.join(row['rules'])}"
                     if res.below is not None else
                     f"clean down to the sweep's end {_um(res.pitch)}")
            print(f"{'':22} {'':>7} {'':>7} {'':>15} {'':>7}  {below}")
            for island in row["islands"]:
                print(f"{'':22} NOT MONOTONIC, also clean at {island}")
    print()
    print("left | right, upper / lower; a is left or lower, b right or "
          "upper.  pitch: bbox centre to centre along the axis (um); gap: "
          "bbox edge to edge; offset: origin to origin (each order of an "
          "unequal pair); apart: least clean pitch with no shape on or "
          "touching an npn's ring or TRANS")
    for key, rules in single_rules.items():
        if rules:
            print(f"SINGLE DEVICE {key} ALONE HAS MARKERS: {', '.join(rules)}")
    if not any(single_rules.values()):
        print("single devices alone: no markers")
    for m in stray:
        print(f"MARKER IN NO SLOT: {m.rule} {m.box}")
    print("rules seen: " + ", ".join(sorted({m.rule for m in markers})))
    return 0


if __name__ == "__main__":
    sys.exit(main())
