import math

import pytest

from snic import and2check
from snic.devices import read_cdl
from snic.handcheck import HandCheckError

BETA = 8e-3
THRESHOLD = 0.5
SQUARE_BETA = 700e-6
SQUARE_THRESHOLD = 0.2


def saturated(vgs):
    return SQUARE_BETA / 2 * (vgs - SQUARE_THRESHOLD) ** 2


def triode(vgs, vds):
    return BETA * (vgs - THRESHOLD - vds / 2) * vds


@pytest.mark.parametrize("order", [1, -1])
def test_square_law_fit_recovers_beta_and_threshold_in_either_order(order):
    points = [(vgs, saturated(vgs)) for vgs in (0.4, 0.5)][::order]
    beta, threshold = and2check.square_law_fit(points)
    assert beta == pytest.approx(SQUARE_BETA)
    assert threshold == pytest.approx(SQUARE_THRESHOLD)


@pytest.mark.parametrize("order", [1, -1])
def test_triode_fit_recovers_beta_and_threshold_in_either_order(order):
    points = [(vgs, triode(vgs, 0.02)) for vgs in (0.57, 0.62)][::order]
    beta, threshold = and2check.triode_fit(points, 0.02)
    assert beta == pytest.approx(BETA)
    assert threshold == pytest.approx(THRESHOLD)


def test_hand_drop_puts_the_tail_current_through_the_device_in_triode():
    drop = and2check.hand_drop(20e-6, 0.62, BETA, THRESHOLD)
    assert triode(0.62, drop) == pytest.approx(20e-6)
    assert drop < 0.62 - THRESHOLD


def test_hand_vdsat_is_the_overdrive():
    assert and2check.hand_vdsat(0.455, 0.2) == pytest.approx(0.255)


@pytest.mark.parametrize("simulated, held", [(0.2001, True), (0.1999, False), (0.4 / 1.25 + 1e-4, True), (0.4 / 1.25 - 1e-4, False)])
def test_check_allows_a_quarter_either_way(simulated, held):
    # each hand value lies 25 % over its simulated one, just inside or just outside the limit
    hand = 0.25 if simulated < 0.3 else 0.4
    assert and2check.check(hand, simulated) is held


def test_check_catches_a_factor_of_two():
    assert not and2check.check(0.05, 0.025)
    assert not and2check.check(0.0125, 0.025)


@pytest.mark.parametrize("points", [[(0.4, 2e-5), (0.5, 1e-5)], [(0.4, 2e-5), (0.4, 3e-5)], [(0.4, 0.0), (0.5, 1e-5)]])
def test_square_law_fit_refuses_a_falling_single_or_empty_point(points):
    with pytest.raises(HandCheckError):
        and2check.square_law_fit(points)


@pytest.mark.parametrize("vgs, current", [(0.45, 20e-6), (0.52, 20e-3)])
def test_hand_drop_refuses_a_device_off_or_out_of_triode(vgs, current):
    with pytest.raises(HandCheckError):
        and2check.hand_drop(current, vgs, BETA, THRESHOLD)


@pytest.mark.parametrize("text", ["tail_vbn = 0.45\n", "tail_vbn = 0.45\ntail_node = 0.54\ntail_vdsat = 0.22\ntail_ua = 20\n"
                                  "lower_gate = 0.61\nlower_drop = nan\n",
                                  "tail_vbn = 0.45\ntail_node = 0.54\ntail_vdsat = x\ntail_ua = 20\nlower_gate = 0.61\n"
                                  "lower_drop = 0.02\n"])
def test_a_log_without_every_figure_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    assert and2check.main([str(log)]) == 2


def test_a_missing_log_fails(tmp_path):
    assert and2check.main([str(tmp_path / "run.log")]) == 2


def test_the_kit_gives_a_tail_in_saturation(tmp_path):
    schematic = read_cdl(and2check.ROOT / "cells" / "mcml_and2" / "mcml_and2.cdl", "mcml_and2")
    points = and2check.currents(and2check.size(schematic, "MT"), 0.0, 0.55, (0.405, 0.505), 25, tmp_path)
    beta, threshold = and2check.square_law_fit(points)
    assert 0.1 < threshold < 0.4
    assert 20e-6 < beta < 5e-3
    assert not math.isnan(beta)


def test_a_device_the_cell_does_not_have_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tail_vbn = 0.45\ntail_node = 0.5\ntail_vdsat = 0.2\ntail_ua = 20\nlower_gate = 0.6\nlower_drop = 0.03\n")
    assert and2check.main([str(log), "--cell", "mcml_ao21", "--tail", "MT"]) == 2
