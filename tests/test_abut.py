import itertools
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

from snic import abut, layout, lef, template

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import small_block  # noqa: E402

WIDTHS = {"narrow_block": 4, "wide_block": 5, "long_block": 8}
MIRRORS = list(itertools.product((False, True), repeat=2))


def stand_ins(root, names=("narrow_block", "wide_block")):
    """Copies of small_block widened to WIDTHS, rails and bias tracks across, with a schematic each, where
    abut.build() looks for cells."""
    folder = root / "build" / "gds"
    folder.mkdir(parents=True)
    small_block.build(folder / "small_block.gds")
    for name in names:
        copy = db.Layout()
        copy.read(str(folder / "small_block.gds"))
        cell = copy.cell("small_block")
        cell.name = name
        boundary = cell.shapes(copy.layer(*template.BOUNDARY))
        boundary.clear()
        width = WIDTHS[name] * template.SITE
        boundary.insert(db.DBox(0, 0, width, template.HEIGHT))
        for layer, half, heights in ((template.METAL1, template.RAIL_WIDTH / 2, (template.VSS_Y, template.VDD_Y)),
                                     (template.METAL3, template.BIAS_WIDTH / 2, (template.VBN_Y, template.VBP_Y))):
            for y in heights:
                cell.shapes(copy.layer(*layer)).insert(db.DBox(0, y - half, width, y + half))
        copy.write(str(folder / f"{name}.gds"))
        (root / "cells" / name).mkdir(parents=True)
        (root / "cells" / name / f"{name}.cdl").write_text(f".SUBCKT {name} A VDD VSS\n.ENDS\n")
    return list(names)


def side_by_side(placed):
    row = [one for one in placed if one.row == 0]
    return [(left.cell, left.mirrored, right.cell, right.mirrored) for left, right in zip(row, row[1:])]


def stacked(placed):
    """(unflipped cell, flipped cell, offset in sites, shared rail, flipped cell mirrored) of every overlapping pair."""
    found = set()
    for lower, upper in itertools.combinations(placed, 2):
        if upper.row != lower.row + 1:
            continue
        unflipped, flipped = (lower, upper) if upper.flipped else (upper, lower)
        rail = "VDD" if flipped is upper else "VSS"
        offset = flipped.x - unflipped.x
        if offset < WIDTHS[unflipped.cell] and -offset < WIDTHS[flipped.cell]:
            found.add((unflipped.cell, flipped.cell, offset, rail, flipped.mirrored))
    return found


def test_the_circuit_takes_every_edge_once():
    path = abut.circuit(6)
    assert len(path) == 37 and path[0] == path[-1] == 0
    assert sorted(zip(path, path[1:])) == list(itertools.product(range(6), repeat=2))


def test_every_ordered_pair_abuts_side_by_side_in_every_mirror_setting():
    names = list(WIDTHS)
    junctions = side_by_side(abut.placements(names, WIDTHS))
    assert sorted(junctions) == sorted((first, one, second, two) for first, second in itertools.product(names, repeat=2)
                                       for one, two in MIRRORS)


def test_every_pair_is_stacked_across_both_rails_at_each_offset():
    names = list(WIDTHS)
    found = stacked(abut.placements(names, WIDTHS))
    for first, second in itertools.combinations_with_replacement(names, 2):
        for offset, rail, mirrored in itertools.product((0, 1, 3), ("VSS", "VDD"), (False, True)):
            assert (first, second, offset, rail, mirrored) in found, (first, second, offset, rail, mirrored)


def test_instance_counts():
    # two cells: 4 nodes give 16 junctions and 17 instances in row 0; each stack row holds
    # 1 pair x 2 mirrors x 2 cells + 2 cells x 2 mirrors = 8
    assert len(abut.placements(["narrow_block", "wide_block"], WIDTHS)) == 17 + 7 * 8
    assert len(abut.placements(list(WIDTHS), WIDTHS)) == 37 + 7 * 18


def test_rows_are_continuous_in_the_layout(tmp_path):
    names = stand_ins(tmp_path)
    gds, cdl = abut.build(names, root=tmp_path)
    result = db.Layout()
    result.read(str(gds))
    boundary = result.layer(*template.BOUNDARY)
    boxes = [instance.dbbox(boundary) for instance in result.cell(abut.NAME).each_inst()]
    assert len(boxes) == 73 == cdl.read_text().count("\nX")
    rows = {}
    for box in boxes:
        rows.setdefault(round(box.bottom / template.HEIGHT), []).append(box)
    assert sorted(rows) == list(range(8))
    for row in rows.values():
        row.sort(key=lambda box: box.left)
        for left, right in zip(row, row[1:]):
            assert right.left == pytest.approx(left.right)


def test_the_abstract_of_the_array_is_a_few_rectangles_a_layer(tmp_path):
    names = stand_ins(tmp_path, list(WIDTHS))
    gds, _ = abut.build(names, root=tmp_path)
    rows = abut.STACK_ROWS + 1
    text = lef.abstract(gds, abut.NAME, abut.ports(rows), blanket=True)
    assert f" BY {lef.number(rows * template.HEIGHT)} ;" in text
    pins = re.findall(r"LAYER (\w+) ;\n((?:        RECT .*\n)+)", text)
    obstructions = re.findall(r"    LAYER (\w+) ;\n((?:      RECT .*\n)+)", text.partition("  OBS\n")[2])
    assert [metal for metal, _ in obstructions] == ["Metal1", "Metal2", "Metal3"]
    for metal, rectangles in obstructions:
        pieces = sum(shapes.count("RECT") for layer, shapes in pins if layer == metal)
        assert rectangles.count("RECT") <= 3 * pieces + 1, metal


def test_a_cell_not_drawn_fails(tmp_path):
    names = stand_ins(tmp_path)
    (tmp_path / "build" / "gds" / "wide_block.gds").unlink()
    with pytest.raises(layout.LayoutError, match="wide_block is not drawn: there is no layout at"):
        abut.build(names, root=tmp_path)


def test_an_unknown_cell_fails(tmp_path):
    stand_ins(tmp_path)
    with pytest.raises(layout.LayoutError, match="nokit_cell is no cell of the library"):
        abut.build(["narrow_block", "nokit_cell"], root=tmp_path)
