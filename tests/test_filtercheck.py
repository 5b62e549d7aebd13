import pytest

from snic import filtercheck

LOG = """
Circuit: swing: static levels, balance and resting current of mcml_buf
filter_drop = {drop}
filter_supply_ua = {supply}
inner_crossing      =  2.890419e-09
filter_tau_ns = {tau}
"""

SCHEMATIC = """.SUBCKT mcml_buf A A_N Y Y_N VBN VBP VDD VSS
MT tail VBN VSS VSS sg13_lv_nmos m=1 w=6u l=3u ng=2
MLA Y_N VBP VDDF VDD sg13_lv_pmos m=1 w=1.2u l=0.5u ng=2
MF VDDF VSS VDD VDD sg13_lv_pmos m=1 w=1u l=130n ng=1
{capacitors}.ENDS
"""
HALVES = "MC1 VSS VDDF VSS VSS sg13_lv_nmos m=1 w=12u l=3u ng=3\nMC2 VSS VDDF VSS VSS sg13_lv_nmos m=1 w=8u l=3u ng=2\n"
AREA = 60.0


def files(tmp_path, tau, drop="0.04", supply="20", capacitors=HALVES):
    log = tmp_path / "run.log"
    log.write_text(LOG.format(drop=drop, supply=supply, tau=tau))
    schematic = tmp_path / "mcml_buf.cdl"
    schematic.write_text(SCHEMATIC.format(capacitors=capacitors))
    return [str(log), "--schematic", str(schematic)]


def hand_ns(drop=0.04, supply=20e-6, area=AREA):
    return filtercheck.hand_tau(drop, supply, area) * 1e9


def test_oxide_capacitance_of_the_kit_model():
    assert filtercheck.COX * 1e3 == pytest.approx(15.41, abs=0.01)


def test_both_halves_count_and_nothing_else(tmp_path):
    path = tmp_path / "mcml_buf.cdl"
    path.write_text(SCHEMATIC.format(capacitors=HALVES))
    assert filtercheck.capacitor_area(filtercheck.read_cdl(path, "mcml_buf")) == pytest.approx(AREA)


def test_near_the_hand_value_holds(tmp_path):
    assert filtercheck.main(files(tmp_path, 0.87 * hand_ns())) == 0


def test_just_inside_and_just_past_each_limit():
    hand = filtercheck.hand_tau(0.04, 20e-6, AREA)
    assert filtercheck.check(hand * 1.39, 0.04, 20e-6, AREA)[2]
    assert not filtercheck.check(hand * 1.41, 0.04, 20e-6, AREA)[2]
    assert filtercheck.check(hand / 1.39, 0.04, 20e-6, AREA)[2]
    assert not filtercheck.check(hand / 1.41, 0.04, 20e-6, AREA)[2]


def test_factor_of_two_fails_either_way(tmp_path):
    assert filtercheck.main(files(tmp_path, 2 * hand_ns())) == 1
    assert filtercheck.main(files(tmp_path, hand_ns() / 2)) == 1


def test_a_missing_half_is_caught(tmp_path):
    one_half = HALVES.splitlines()[0] + "\n"
    assert filtercheck.main(files(tmp_path, hand_ns(), capacitors=one_half)) == 1


def test_no_capacitor_fails(tmp_path):
    assert filtercheck.main(files(tmp_path, hand_ns(), capacitors="")) == 2


def test_missing_figure_fails(tmp_path):
    arguments = files(tmp_path, hand_ns())
    (tmp_path / "run.log").write_text("filter_drop = 0.04\nfilter_tau_ns = 2\n")
    assert filtercheck.main(arguments) == 2


def test_missing_files_fail(tmp_path):
    assert filtercheck.main([str(tmp_path / "absent.log")]) == 2
    arguments = files(tmp_path, hand_ns())
    (tmp_path / "mcml_buf.cdl").unlink()
    assert filtercheck.main(arguments) == 2


@pytest.mark.parametrize("tau, drop, supply", [("nan", "0.04", "20"), ("2", "abc", "20"), ("-2", "0.04", "20"), ("2", "0", "20"), ("2", "0.04", "0")])
def test_garbled_or_impossible_values_fail(tmp_path, tau, drop, supply):
    assert filtercheck.main(files(tmp_path, tau, drop, supply)) == 2
