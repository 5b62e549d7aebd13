import math

import pytest

from snic import handcheck
from snic.handcheck import HandCheckError

LOG = """
Circuit: dc_switch: swing limits of the mcml_buf pair level
swing = 3.0576154044e-01
vov_pair = {vov}
vfull_square_law = 1.8953e-01
vsw_up              =  {vsw}
vsw_down            = -{vsw}
swing_margin = 1.0297100000e-01
"""


def write(tmp_path, vsw, vov):
    path = tmp_path / "run.log"
    path.write_text(LOG.format(vsw=vsw, vov=vov))
    return str(path)


def test_square_law_full_and_98_percent_points():
    assert handcheck.square_law_vsw_min(0.1, steered=1.0) == pytest.approx(math.sqrt(2) * 0.1)
    assert handcheck.square_law_vsw_min(0.1) == pytest.approx(0.12)


def test_sweep_near_the_square_law_holds(tmp_path):
    assert handcheck.main([write(tmp_path, 0.2028, 0.134)]) == 0


def test_just_inside_and_just_past_each_limit():
    hand = handcheck.square_law_vsw_min(0.1)
    assert handcheck.check(hand * 1.39, 0.1)[2]
    assert not handcheck.check(hand * 1.41, 0.1)[2]
    assert handcheck.check(hand / 1.39, 0.1)[2]
    assert not handcheck.check(hand / 1.41, 0.1)[2]


def test_factor_of_two_fails_either_way(tmp_path):
    hand = handcheck.square_law_vsw_min(0.134)
    assert handcheck.main([write(tmp_path, 2 * hand, 0.134)]) == 1
    assert handcheck.main([write(tmp_path, hand / 2, 0.134)]) == 1


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("vsw_min = 0.2\n")
    assert handcheck.main([str(path)]) == 2


def test_missing_file_fails(tmp_path):
    assert handcheck.main([str(tmp_path / "absent.log")]) == 2


@pytest.mark.parametrize("vsw, vov", [("nan", "0.134"), ("0.2", "abc"), ("-0.2", "0.134"), ("0.2", "0")])
def test_garbled_or_impossible_values_fail(tmp_path, vsw, vov):
    assert handcheck.main([write(tmp_path, vsw, vov)]) == 2


def test_two_different_values_fail():
    with pytest.raises(HandCheckError):
        handcheck.read_figures("vsw_min = 0.2\nvsw_min = 0.3\nvov_pair = 0.1\n", ["vsw_min", "vov_pair"])
