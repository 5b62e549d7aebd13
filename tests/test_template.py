import re
from pathlib import Path

import pytest

from snic import abut, template

ROOT = Path(__file__).resolve().parent.parent


def test_height_is_eighteen_tracks():
    assert template.TRACKS == 18
    assert template.HEIGHT == pytest.approx(18 * 0.42)
    assert template.HEIGHT == pytest.approx(7.56)


def test_template_lines_sit_on_tracks():
    for value in (template.VBN_Y, template.VBP_Y, template.VDDC_Y, template.PIN_BOTTOM, template.PIN_TOP, template.NWELL_BOTTOM):
        assert value / template.TRACK == pytest.approx(round(value / template.TRACK))


def test_every_abstract_is_whole_sites_wide_and_one_row_high_but_the_array():
    sizes = re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", "".join(path.read_text() for path in sorted((ROOT / "lef").glob("*.lef"))), re.S)
    assert sizes, "no LEF abstract in lef/"
    for name, width, height in sizes:
        rows = abut.STACK_ROWS + 1 if name == abut.NAME else 1
        assert template.sites(float(width)) >= template.MIN_SITES, name
        assert float(height) == pytest.approx(rows * template.HEIGHT), name


@pytest.mark.parametrize("width", [0.48, 4.8, 8.64])
def test_whole_sites_pass(width):
    assert template.sites(width) * template.SITE == pytest.approx(width)


@pytest.mark.parametrize("width", [0.5, 4.81, 0.0, -0.48])
def test_a_width_off_the_sites_fails(width):
    with pytest.raises(ValueError, match="whole number"):
        template.sites(width)


def test_a_cell_too_narrow_for_its_taps_fails():
    with pytest.raises(ValueError, match="taps"):
        template.tap_tracks(2)


def test_layers_are_the_kits():
    layers = template.read_layer_properties()
    assert template.METAL1 == layers["Metal1.drawing"] == (8, 0)
    assert template.TEXT[template.METAL2] == layers["Metal2.text"]
    assert template.PIN[template.METAL3] == layers["Metal3.pin"]
    assert template.PSD == layers["pSD.drawing"]


@pytest.mark.parametrize("count", [3, 4, 18, 95])
def test_tap_pattern_maps_onto_itself_under_an_x_mirror(count):
    width = count * template.SITE
    centres = sorted(round(template.track_x(index), 6) for index in template.tap_tracks(count))
    mirrored = sorted(round(width - x, 6) for x in centres)
    assert centres == mirrored


@pytest.mark.parametrize("count, offset", [(18, 1), (95, 3), (4, 1)])
def test_tap_contacts_of_two_cells_meet_on_the_same_grid(count, offset):
    shift = offset * template.SITE
    own = {round(template.track_x(index), 6) for index in template.tap_tracks(count)}
    moved = {round(template.track_x(index) + shift, 6) for index in template.tap_tracks(count)}
    for x in moved:
        assert all(abs(x - y) < 1e-6 or abs(x - y) >= template.SITE - 1e-6 for y in own)


def test_vddc_well_margin_is_half_the_different_net_well_space():
    assert template.VDDC_NWELL_MARGIN == pytest.approx(1.8 / 2)
