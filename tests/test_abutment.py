import sys
from pathlib import Path

import klayout.db as db
import pytest

from snic import layout, template

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import small_block  # noqa: E402


def two_blocks(root):
    """small_block and a copy of it named other_block, where abutment() looks for drawn cells."""
    folder = root / "build" / "gds"
    folder.mkdir(parents=True)
    small_block.build(folder / "small_block.gds")
    copy = db.Layout()
    copy.read(str(folder / "small_block.gds"))
    copy.rename_cell(copy.cell("small_block").cell_index(), "other_block")
    copy.write(str(folder / "other_block.gds"))
    return ["small_block", "other_block"]


def boxes(path):
    """Each placed cell's boundary, in the order placed."""
    result = db.Layout()
    result.read(str(path))
    boundary = result.layer(*template.BOUNDARY)
    return [instance.dbbox(boundary) for instance in result.top_cell().each_inst()]


def test_every_pair_abuts_side_by_side_and_across_both_rails(tmp_path):
    names = two_blocks(tmp_path)
    placed = boxes(layout.abutment(names, tmp_path / "abutment.gds", root=tmp_path, offsets=(0, 1)))

    # 4 ordered pairs in 4 mirror settings, then 4 ordered pairs at 2 offsets, mirrored or not, in stacks of 3
    assert len(placed) == 4 * 4 * 2 + 4 * 2 * 2 * 3
    height = template.HEIGHT
    side = placed[:32]
    for first, second in zip(side[0::2], side[1::2]):
        assert second.left == pytest.approx(first.right)
        assert (first.bottom, second.bottom) == pytest.approx((0, 0))
    stacks = placed[32:]
    for middle, below, above in zip(stacks[0::3], stacks[1::3], stacks[2::3]):
        assert below.top == pytest.approx(middle.bottom)
        assert above.bottom == pytest.approx(middle.top)
        assert middle.height() == pytest.approx(height)
        assert (below.left - middle.left) / template.SITE in (pytest.approx(0), pytest.approx(1))


def test_a_cell_not_drawn_fails(tmp_path):
    two_blocks(tmp_path)
    with pytest.raises(layout.LayoutError, match="no layout"):
        layout.abutment(["small_block", "absent_block"], tmp_path / "abutment.gds", root=tmp_path)
