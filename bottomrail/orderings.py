import argparse
import collections
import io
import sys

from bottomrail import block_em, em, row

Cell = collections.namedtuple("Cell", "name width height entries")
Pattern = collections.namedtuple("Pattern", "name cells anchor")   # cells: [(Cell, flipped)], left to right

FLIPPED = {"N": "FN", "FS": "S"}      # a cell mirrored about y in a row of each orientation
EDGE = 1e-6                           # um, the rounding of a cell's width against the site grid


# CELL VIEWS

def read_cells(lef_paths, probe_paths):
    """Width, height and rail entries of every cell that has a probe file, by name."""
    sizes = block_em.read_sizes(lef_paths)
    cells = {}
    for name, entries in block_em.read_entries(probe_paths).items():
        if name not in sizes:
            raise em.EmError(f"cell {name} has EM probes but no LEF macro")
        cells[name] = Cell(name, *sizes[name], tuple(entries))
    return cells


def parse_stand_in(text):
    """NAME=PART+PART... as (name, [parts])."""
    name, equals, parts = text.partition("=")
    parts = parts.split("+")
    if not equals or not name or not all(parts):
        raise em.EmError(f"stand-in {text!r} is not NAME=CELL or NAME=CELL+CELL...")
    return name, parts


def stand_in(name, parts, cells):
    """A cell not drawn yet, taken as the cells named placed side by side, the first at the left."""
    x, entries = 0.0, []
    for index, part in enumerate(parts, start=1):
        if part not in cells:
            raise em.EmError(f"stand-in {name}: no probes or LEF of {part}")
        entries += [(rail, round(x + at, 6), current, f"{part} {index} {what}")
                    for rail, at, current, what in cells[part].entries]
        x += cells[part].width
    heights = {cells[part].height for part in parts}
    if len(heights) != 1:
        raise em.EmError(f"stand-in {name}: its parts differ in height")
    return Cell(name, round(x, 6), heights.pop(), tuple(entries))


def with_stand_ins(cells, stand_ins):
    """The cells, with a stand-in for every named cell that has no views of its own; returns the cells and
    the stand-ins used."""
    cells = dict(cells)
    used = []
    for name, parts in stand_ins:
        if name not in cells:
            cells[name] = stand_in(name, parts, cells)
            used.append(name)
    return cells, used


# THE LIST

def largest(cell, rail):
    return max((current for net, _, current, _ in cell.entries if net == rail), default=0.0)


def distinct(cells):
    """One cell of every set with the same width and entries, with the names of the others."""
    kept, aliases = {}, collections.defaultdict(list)
    for name in sorted(cells):
        cell = cells[name]
        shape = (cell.width, cell.height, tuple(sorted((rail, x, current) for rail, x, current, _ in cell.entries)))
        if shape in kept:
            aliases[kept[shape].name].append(name)
        else:
            kept[shape] = cell
    return list(kept.values()), aliases


def facing(order, rail):
    """The cells in order, each mirrored as needed so that its largest entry on the rail lies toward its
    neighbour of the same pair: the first of each pair at its right side, the second at its left."""
    placed = []
    for index, cell in enumerate(order):
        heaviest = max((current, x) for net, x, current, _ in cell.entries if net == rail) if largest(cell, rail) \
            else (0.0, cell.width / 2)
        at_right = heaviest[1] > cell.width / 2
        placed.append((cell, at_right == bool(index % 2)))
    return placed


def patterns(cells):
    """The fixed list of worst orderings of a row, from the entry currents of the cells.

    For each rail, the cells by their largest entry on it, greatest first, facing in pairs and placed from
    the row's start, and the same row mirrored. Then every pair of cells, the one with the greater largest
    entry first, repeated along the row as it is and with the second mirrored, which between them put every
    side of one cell against every side of the other."""
    kept, _ = distinct(cells)
    found = []
    for rail in em.RAILS:
        order = sorted(kept, key=lambda cell: (-largest(cell, rail), cell.name))
        row_cells = facing(order, rail)
        found.append(Pattern(f"{rail} descending", row_cells, "start"))
        found.append(Pattern(f"{rail} descending, mirrored", [(cell, not flip) for cell, flip in reversed(row_cells)],
                             "end"))
    ranked = sorted(kept, key=lambda cell: (-max(largest(cell, rail) for rail in em.RAILS), cell.name))
    for index, first in enumerate(ranked):
        for second in ranked[index:]:
            found.append(Pattern(f"{first.name} | {second.name}", [(first, False), (second, False)], None))
            found.append(Pattern(f"{first.name} | {second.name} mirrored", [(first, False), (second, True)], None))
    return found


def sites_of(cell, step):
    sites = round(cell.width / step)
    if abs(sites * step - cell.width) > EDGE:
        raise em.EmError(f"{cell.name} is {cell.width} um wide, not a whole number of {step} um sites")
    return sites


def place(block, pattern, offset):
    """Components that fill every row of the block with the pattern, all rows alike, shifted by offset
    sites. A pattern anchored at the start runs once from the row's start, one anchored at the end once up to
    the row's end, and any other repeats from before the row's start. Cells that do not fit are left out."""
    components = []
    for number, site_row in enumerate(block.rows):
        if site_row.orientation not in FLIPPED:
            raise em.EmError(f"row {site_row.name} is {site_row.orientation}, not N or FS")
        step = site_row.step / block.units
        widths = [sites_of(cell, step) for cell, _ in pattern.cells]
        period = sum(widths)
        at = {"start": offset, "end": site_row.sites - offset - period}.get(pattern.anchor, offset - period)
        index = 0
        while at < site_row.sites:
            cell, flipped = pattern.cells[index % len(pattern.cells)]
            width = widths[index % len(pattern.cells)]
            if at >= 0 and at + width <= site_row.sites:
                orientation = FLIPPED[site_row.orientation] if flipped else site_row.orientation
                components.append(block_em.Component(f"{cell.name}_{number}_{index}", cell.name,
                                                     site_row.x + at * site_row.step, site_row.y, orientation, 0))
            at += width
            index += 1
            if pattern.anchor and index == len(pattern.cells):
                break
    return components


def offsets(block):
    """Site offsets that move a junction over one strap pitch."""
    steps = {site_row.step for site_row in block.rows}
    if len(steps) != 1:
        raise em.EmError(f"the rows of {block.path} differ in site step")
    return range(round(row.STRAP_PITCH * block.units / steps.pop()))


# CHECK

Result = collections.namedtuple("Result", "pattern offset failures nearest faults")


def check_placement(block, cells, grid, components, drop=False):
    sizes = {cell.name: (cell.width, cell.height) for cell in cells.values()}
    entries = {cell.name: list(cell.entries) for cell in cells.values()}
    report = block_em.Report(block.design, em.Pending(), io.StringIO(), quiet=True)
    block_em.check_grid(block, sizes, entries, report, components, grid, drop)
    return report


def check_orderings(block, cells, out=None):
    """Run the block EM check on the placed block and on every pattern at every offset; print one line per
    pattern and return the number of placements that fail."""
    out = out or sys.stdout
    if not block.rows:
        print(f"{block.design} ERROR the DEF holds no ROW statements, so no ordering can be placed", file=out)
        return 1
    grid_report = block_em.Report(block.design, em.Pending(), io.StringIO(), quiet=True)
    grid = block_em.feed_points(block, grid_report)
    if grid_report.failures:
        for fault in grid_report.faults:
            print(f"{block.design} {fault}", file=out)
        print(f"{block.design} orderings not checked: the power grid has {grid_report.failures} fault(s)", file=out)
        return grid_report.failures

    results = [Result("placed", None, *summary(check_placement(block, cells, grid, block.components, drop=True)))]
    listed = patterns(cells)
    placed = set()
    try:
        for pattern in listed:
            for offset in offsets(block):
                components = place(block, pattern, offset)
                placed |= {component.master for component in components}
                results.append(Result(pattern.name, offset, *summary(check_placement(block, cells, grid, components))))
        unplaced = sorted({cell.name for cell in distinct(cells)[0]} - placed)
        if unplaced:
            raise em.EmError(f"{', '.join(unplaced)} fit{'s' if len(unplaced) == 1 else ''} in no row of the block")
    except em.EmError as error:
        print(f"{block.design} ERROR {error}", file=out)
        print(f"{block.design} orderings not checked: a pattern cannot be placed", file=out)
        return 1
    _, aliases = distinct(cells)
    for name, others in sorted(aliases.items()):
        print(f"{block.design} {', '.join(others)} {'has' if len(others) == 1 else 'have'} the width and entries of "
              f"{name}, which stands for {'it' if len(others) == 1 else 'them'}", file=out)

    for name in ["placed"] + [pattern.name for pattern in listed]:
        runs = [result for result in results if result.pattern == name]
        chosen = runs[block_em.worst([result.nearest[0] for result in runs])]
        failed = sum(1 for result in runs if result.failures)
        where = "" if chosen.offset is None else f" at offset {chosen.offset}"
        print(f"{block.design} order {name:<40} {'FAIL' if failed else 'ok'}, {failed} of {len(runs)} placements "
              f"fail; nearest{where}: {chosen.nearest[1]}", file=out)
        for fault in chosen.faults[:3]:
            print(f"{block.design}   {fault}", file=out)
    failed = sum(1 for result in results if result.failures)
    chosen = results[block_em.worst([result.nearest[0] for result in results])]
    print(f"{block.design} worst orderings: {len(listed)} patterns at {len(offsets(block))} offsets and the placed "
          f"block, {len(results)} placements, {failed} fail; nearest its limit: {chosen.pattern}"
          f"{'' if chosen.offset is None else f' at offset {chosen.offset}'}, {chosen.nearest[0]:.3f} of the limit",
          file=out)
    print("The VEE drop is checked on the placed block only, as it depends on where the bias cell sits, which "
          "the floorplan fixes.", file=out)
    return failed


def summary(report):
    return report.failures, report.nearest or (0.0, "no item"), report.faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bottomrail.orderings",
                                     description="block EM check of the worst orderings of the cells on a block's "
                                                 "rows and power grid")
    parser.add_argument("--def", dest="def_path", required=True, help="a block DEF, whose rows and grid are used")
    parser.add_argument("--lef", action="append", required=True, help="a cell LEF, once per cell")
    parser.add_argument("--probes", action="append", required=True, help="the EM probes of a cell")
    parser.add_argument("--stand-in", action="append", default=[],
                        help="NAME=CELL+CELL: the cells placed side by side stand in for NAME while it has no probes")
    args = parser.parse_args(argv)
    try:
        block = block_em.Block(args.def_path)
        stand_ins = [parse_stand_in(text) for text in args.stand_in]
        cells, used = with_stand_ins(read_cells(args.lef, args.probes), stand_ins)
    except em.EmError as error:
        print(f"ERROR {error}")
        print("orderings not checked: an input could not be read")
        return 1
    for name in used:
        print(f"{block.design} {name} has no probes of its own; its stand-in is used")
    return 1 if check_orderings(block, cells) else 0


if __name__ == "__main__":
    sys.exit(main())
