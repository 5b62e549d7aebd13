import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from . import devices, template
from .layout import DBU, TURNS, LayoutError
from .template import BOUNDARY, METAL1, METAL3, PIN, TEXT

ROOT = Path(__file__).resolve().parent.parent
NAME = "mcml_abut"
STACK_ROWS = 7

# left end of each stack row in sites, which puts a flipped cell 0 sites right of the unflipped one beside it
# at row 2, 1 site at row 4 and 3 sites at row 6
SHIFTS = {1: 0, 2: 0, 3: 0, 4: -1, 5: 0, 6: -3, 7: 0}


@dataclasses.dataclass(frozen=True)
class Placement:
    cell: str
    row: int
    x: int
    mirrored: bool
    flipped: bool


def circuit(count):
    """An Eulerian circuit of the complete directed graph on count nodes with self-loops, from node 0,
    taking each node's unused edges in ascending order (Hierholzer)."""
    unused = {node: list(range(count - 1, -1, -1)) for node in range(count)}
    stack, found = [0], []
    while stack:
        if unused[stack[-1]]:
            stack.append(unused[stack[-1]].pop())
        else:
            found.append(stack.pop())
    return found[::-1]


def units(names):
    """(unflipped part, flipped part, mirror of the flipped part) for every unordered pair and mirror setting."""
    found = []
    for index, first in enumerate(names):
        for second in names[index:]:
            for mirror in (False, True):
                if first == second:
                    found.append(([first], [first], mirror))
                else:
                    found.append(([first, second], [second, first], mirror))
    return found


def placements(names, widths):
    """Every instance of the array as a Placement, row by row from the left, for widths in sites."""
    if len(set(names)) != len(names):
        raise LayoutError(f"the array names a cell twice: {' '.join(names)}")
    if missing := [name for name in names if name not in widths]:
        raise LayoutError(f"no width for {', '.join(missing)}")
    placed = []

    # row 0, side by side
    nodes = [(name, mirrored) for name in names for mirrored in (False, True)]
    x = 0
    for index in circuit(len(nodes)):
        name, mirrored = nodes[index]
        placed.append(Placement(name, 0, x, mirrored, False))
        x += widths[name]

    # rows 1 to 7, stacks
    sequence = units(names)
    for row in range(1, STACK_ROWS + 1):
        flipped = row % 2 == 1
        x = SHIFTS[row]
        for unflipped, upside_down, mirror in sequence:
            for name in upside_down if flipped else unflipped:
                placed.append(Placement(name, row, x, mirror and flipped, flipped))
                x += widths[name]
    return placed


def cell_paths(names, root=ROOT):
    """{name: (schematic, layout)}, refusing names that are no cell of the library and cells not drawn yet."""
    found = {}
    for name in names:
        cdl = root / "cells" / name / f"{name}.cdl"
        gds = root / "build" / "gds" / f"{name}.gds"
        if not cdl.is_file():
            raise LayoutError(f"{name} is no cell of the library: there is no {cdl}")
        if not gds.is_file():
            raise LayoutError(f"{name} is not drawn: there is no layout at {gds} (make views draws it)")
        found[name] = (cdl, gds)
    return found


def read_masters(paths, layout):
    """{name: (its cell in layout, its width in sites)}, copied from each drawn cell's GDS and sized by its boundary."""
    masters = {}
    for name, (_, path) in paths.items():
        source = db.Layout()
        source.read(str(path))
        if not source.has_cell(name):
            raise LayoutError(f"{path} holds no cell {name}")
        outline = db.Region(source.cell(name).begin_shapes_rec(source.layer(*BOUNDARY))).bbox().to_dtype(source.dbu)
        if outline.empty():
            raise LayoutError(f"{path} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
        if abs(outline.height() - template.HEIGHT) > 1e-6:
            raise LayoutError(f"{name} is {outline.height():g} um high, not one row of {template.HEIGHT:g} um")
        master = layout.create_cell(name)
        master.copy_tree(source.cell(name))
        masters[name] = (master, template.sites(outline.width()))
    return masters


def rails(placed, widths):
    """(net, layer, y, left, right) of every supply rail and bias track, over the extent of a row that draws it."""
    extent = {}
    for one in placed:
        left, right = extent.get(one.row, (one.x, one.x))
        extent[one.row] = (min(left, one.x), max(right, one.x + widths[one.cell]))
    height = template.HEIGHT
    found = []
    for row, (left, right) in sorted(extent.items()):
        left, right = left * template.SITE, right * template.SITE
        bottom, top = row * height, (row + 1) * height
        if row == 0:
            found.append(("VSS", METAL1, bottom, left, right))
        found.append(("VSS" if row % 2 else "VDD", METAL1, top, left, right))
        for net, y in (("VBN", template.VBN_Y), ("VBP", template.VBP_Y)):
            found.append((f"{net}_{row}", METAL3, top - y if row % 2 else bottom + y, left, right))
    return found


def write_layout(layout, masters, placed, out):
    top = layout.create_cell(NAME)
    height = template.HEIGHT
    for one in placed:
        master, sites = masters[one.cell]
        shift = db.DVector((one.x + sites * one.mirrored) * template.SITE, (one.row + one.flipped) * height)
        top.insert(db.DCellInstArray(master.cell_index(), db.DCplxTrans(shift) * TURNS[one.mirrored, one.flipped]))

    # labels only, since the rails and tracks of abutted cells join by themselves
    widths = {name: sites for name, (_, sites) in masters.items()}
    for net, layer, y, left, right in rails(placed, widths):
        half = (template.RAIL_WIDTH if layer == METAL1 else template.BIAS_WIDTH) / 2
        top.shapes(layout.layer(*PIN[layer])).insert(db.DBox(left, y - half, right, y + half))
        top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(net, (left + right) / 2, y))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def ports(count):
    return ["VDD", "VSS"] + [f"{net}_{row}" for row in range(count) for net in ("VBN", "VBP")]


def schematic(names, placed, orders):
    """The array's CDL: one subcircuit call per placement, each cell's other pins on nets of their own."""
    rows = max(one.row for one in placed) + 1
    lines = [f"* Generated by python3 -m snic.abut {' '.join(names)} (make views); edits are lost on the next build.",
             f".SUBCKT {NAME} {' '.join(ports(rows))}"]
    for index, one in enumerate(placed):
        shared = {"VDD": "VDD", "VSS": "VSS", "VBN": f"VBN_{one.row}", "VBP": f"VBP_{one.row}"}
        nets = [shared.get(port, f"X{index}_{port}") for port in orders[one.cell]]
        lines.append(f"X{index} {' '.join(nets)} {one.cell}")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def build(names, root=ROOT, gds=None, cdl=None):
    paths = cell_paths(names, root)
    orders = {name: devices.read_cdl(path, name).ports for name, (path, _) in paths.items()}
    layout = db.Layout()
    layout.dbu = DBU
    masters = read_masters(paths, layout)
    placed = placements(names, {name: sites for name, (_, sites) in masters.items()})
    gds = write_layout(layout, masters, placed, gds or root / "build" / "gds" / f"{NAME}.gds")
    cdl = Path(cdl or root / "build" / "cdl" / f"{NAME}.cdl")
    cdl.parent.mkdir(parents=True, exist_ok=True)
    cdl.write_text(schematic(names, placed, orders))
    return gds, cdl


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snic.abut",
                                     description="Lays the drawn cells into the abutment array mcml_abut, with its schematic.")
    parser.add_argument("cell", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        paths = build(arguments.cell)
    except (LayoutError, devices.DeviceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(str(path) for path in paths))
    return 0


if __name__ == "__main__":
    sys.exit(main())
