import pytest

from snic import vbpcheck
from snic.devices import read_cdl
from snic.handcheck import HandCheckError

BETA = 230e-6
THRESHOLD = 0.38
SWING = 0.31


def current(vsg, vsd=SWING):
    return BETA * (vsg - THRESHOLD - vsd / 2) * vsd


@pytest.mark.parametrize("order", [1, -1])
def test_triode_fit_recovers_beta_and_threshold_in_either_order(order):
    points = [(vsg, current(vsg)) for vsg in (0.7, 1.0)][::order]
    beta, threshold = vbpcheck.triode_fit(points, SWING)
    assert beta == pytest.approx(BETA)
    assert threshold == pytest.approx(THRESHOLD)


def test_hand_vbp_puts_the_tail_current_through_the_load():
    vddf = 1.16
    vbp = vbpcheck.hand_vbp(vddf, SWING, 22e-6, BETA, THRESHOLD)
    assert current(vddf - vbp) == pytest.approx(22e-6)


@pytest.mark.parametrize("offset, held", [(0.0149, True), (0.0151, False), (-0.0149, True), (-0.0151, False)])
def test_check_allows_15_mv_either_way(offset, held):
    assert vbpcheck.check(0.3 + offset, 0.3) is held


@pytest.mark.parametrize("points", [[(0.7, 2e-5), (1.0, 1e-5)], [(0.7, 2e-5), (0.7, 3e-5)]])
def test_triode_fit_refuses_a_falling_or_single_point(points):
    with pytest.raises(HandCheckError):
        vbpcheck.triode_fit(points, SWING)


@pytest.mark.parametrize("swing, tail", [(0, 2e-5), (0.3, 0), (-0.3, 2e-5)])
def test_hand_vbp_refuses_a_missing_swing_or_current(swing, tail):
    with pytest.raises(HandCheckError):
        vbpcheck.hand_vbp(1.16, swing, tail, BETA, THRESHOLD)


@pytest.mark.parametrize("text", ["vbp = 0.3\nvddf = 1.16\nswing = 0.31\n", "vbp = 0.3\nvddf = 1.16\nswing = 0.31\ntail_ua = nan\n",
                                  "vbp = 0.3\nvddf = 1.16\nswing = abc\ntail_ua = 22\n"])
def test_a_log_without_every_figure_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    assert vbpcheck.main([str(log)]) == 2


def test_a_missing_log_fails(tmp_path):
    assert vbpcheck.main([str(tmp_path / "run.log")]) == 2


def test_the_kit_gives_a_load_in_triode(tmp_path):
    size = vbpcheck.load_size(read_cdl(vbpcheck.SCHEMATIC, vbpcheck.CELL))
    points = vbpcheck.measure(size, 1.2, 1.16, SWING, 25, tmp_path)
    beta, threshold = vbpcheck.triode_fit(points, SWING)
    assert 50e-6 < beta < 1e-3
    assert 0.2 < threshold < 0.6
