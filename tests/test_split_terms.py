import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import mismatch_terms  # noqa: E402
import split_terms as study  # noqa: E402
from split_terms import StudyError  # noqa: E402

NETLIST = """* extracted
.subckt mcml_buf A A_N Y Y_N VBN VBP VDD VSS
X0 tail VBN VSS VSS sg13_lv_nmos w=3u l=3u
.ends mcml_buf
.subckt mcml_ao21 A1 A1_N A2 A2_N B B_N Y Y_N VBN VBP VDD VSS
X0 tail1 VBN VSS VSS sg13_lv_nmos ad=0.57p w=3u l=3u
X1 VSS VBN tail1 VSS sg13_lv_nmos ad=1.02p w=3u l=3u
X2 VSS VBN tail2 VSS sg13_lv_nmos ad=1.02p w=3u l=3u
X3 vddf VSS VDD VDD sg13_lv_pmos w=1u l=0.13u
X4 VDD VSS vddf VDD sg13_lv_pmos w=1u l=0.13u
X5 x VBP vddf VDD sg13_lv_pmos w=1u l=0.83u
X6 vddf VBP x_n VDD sg13_lv_pmos w=1u l=0.83u
X7 Y VBP vddf VDD sg13_lv_pmos w=1u l=0.83u
X8 vddf VBP Y_N VDD sg13_lv_pmos w=1u l=0.83u
X9 VSS vddf VSS VSS sg13_lv_nmos w=4u l=3u
X10 s11 A1 tail1 VSS sg13_lv_nmos w=1.8u l=0.13u
C0 x VSS 1.5f
.ends mcml_ao21
"""

DECK = """* run at tt
.include cells.spice
xbias iref vbn vbp vdd 0 mcml_bias
xdut a1 a1_n a2 a2_n b b_n y y_n vbn vbp vddut ssdut mcml_ao21
.control
save all
op
let level = v(vdd)
op
tran 20p 10n
meas tran high max supply
.endc
.end
"""


def body(text, cell="mcml_ao21"):
    lines = study.joined_lines(text)
    start, end = study.subcircuit(lines, cell)
    return lines[start + 1 : end]


def test_tails_become_ideal_sinks_of_the_tail_current():
    lines = body(study.ideal_tails(NETLIST, "mcml_ao21", ("tail1", "tail2")))
    assert "Istudy_tail1 tail1 VSS {itail}" in lines and "Istudy_tail2 tail2 VSS {itail}" in lines
    assert not any(" VBN " in line for line in lines)
    assert "X10 s11 A1 tail1 VSS sg13_lv_nmos w=1.8u l=0.13u" in lines


def test_the_other_cells_keep_their_tails():
    text = study.ideal_tails(NETLIST, "mcml_ao21", ("tail1", "tail2"))
    assert "X0 tail VBN VSS VSS sg13_lv_nmos w=3u l=3u" in body(text, "mcml_buf")


def test_a_tail_missing_from_the_netlist_fails():
    with pytest.raises(StudyError, match="tail3"):
        study.ideal_tails(NETLIST, "mcml_ao21", ("tail1", "tail2", "tail3"))


@pytest.mark.parametrize("drop", [0.0, 0.0365])
def test_the_filter_becomes_a_source_of_the_drop(drop):
    lines = body(study.filter_replaced(NETLIST, "mcml_ao21", drop))
    assert f"Vstudy_filter VDD vddf {drop:.6g}" in lines
    assert not any(line.startswith(("X3 ", "X4 ")) for line in lines)
    assert any(line.startswith("X9 ") for line in lines)


def test_each_gate_gets_its_own_load_resistors_from_the_filtered_supply():
    values = {"X": 16.77e3, "X_N": 16.77e3, "Y": 16.75e3, "Y_N": 16.75e3}
    lines = body(study.linear_loads(NETLIST, "mcml_ao21", values))
    assert {"Rstudy_x vddf x 16770", "Rstudy_x_n vddf x_n 16770", "Rstudy_Y vddf Y 16750",
            "Rstudy_Y_N vddf Y_N 16750"} <= set(lines)
    assert not any(" VBP " in line for line in lines)


def test_a_load_on_an_unknown_output_fails():
    with pytest.raises(StudyError, match="no known output"):
        study.linear_loads(NETLIST, "mcml_ao21", {"Y": 1e4, "Y_N": 1e4})


def test_the_bias_cell_drives_only_itself_under_an_ideal_vbn():
    lines = study.ideal_vbn(DECK, 0.4546).splitlines()
    assert "xbias iref study_vbn_bias vbp vdd 0 mcml_bias" in lines
    assert "vstudy_vbn vbn 0 0.4546" in lines
    assert lines.count("xdut a1 a1_n a2 a2_n b b_n y y_n vbn vbp vddut ssdut mcml_ao21") == 1


def test_probes_follow_the_first_op_and_the_peaks_close_the_control_block():
    lines = study.probes(DECK, "mcml_ao21", transient=True).splitlines()
    first = lines.index("op")
    assert lines[first + 1] == "let study_rest_ua = -i(vdut) * 1e6"
    assert "let study_swing_inner = v(xdut.x) - v(xdut.x_n)" in lines
    assert "let study_tail_drain_1 = v(xdut.tail2)" in lines
    assert lines[lines.index(".endc") - 1] == "print study_high_ua study_low_ua"
    assert lines.index("let level = v(vdd)") > first


def test_a_static_deck_gets_no_peaks():
    assert "study_high_ua" not in study.probes(DECK, "mcml_xor2", transient=False)


def test_peaks_are_taken_over_the_cells_own_resting_current():
    figures = {"study_rest_ua": [40.441], "study_high_ua": [42.145], "study_low_ua": [39.472]}
    above, below = study.over_rest(figures)
    assert above == pytest.approx(8.52)
    assert below == pytest.approx(4.845)


def test_transitions_of_ao21_alternate_between_output_and_inner_gate():
    assert study.least_transitions("mcml_ao21", [95.0, 99.0, 80.3, 98.0, 97.0, 87.2]) == (80.3, 87.2)
    assert study.least_transitions("mcml_xor2", [95.0, 83.6, 97.0]) == (83.6, None)
    with pytest.raises(StudyError):
        study.least_transitions("mcml_ao21", [95.0, 99.0, 80.3])


def test_load_resistance_is_each_gates_swing_over_its_tails_share():
    figures = {"study_tail_total_ua": [40.0], "study_swing": [-0.3], "study_swing_inner": [0.32]}
    values = study.resistances("mcml_ao21", figures)
    assert values["Y"] == pytest.approx(15e3) and values["X_N"] == pytest.approx(16e3)


def test_figures_are_read_by_name_in_order():
    log = ("ripple_pct = 1.0724e+01\nhigh                =  4.2e-05 at=  3.5e-08\n"
           "ripple_pct = 2.64e+00\nstudy_vbn = 4.5e-01\n")
    figures = study.read_figures(log)
    assert figures["ripple_pct"] == [10.724, 2.64] and "high" not in figures


# mismatch study of the two new cells

LIMITS = """kind = "cells"

[[corner]]
name = "tt"

[[spec]]
name = "xor2_balance"
max = 10

[[spec]]
name = "xor2_balance_mismatch"
samples = 30
"""


def test_only_the_studied_rows_stay_in_the_copy():
    text = mismatch_terms.only_rows(LIMITS, {"xor2_balance_mismatch": None})
    assert 'name = "xor2_balance_mismatch"' in text and 'name = "xor2_balance"\n' not in text
    assert text.startswith('kind = "cells"') and '[[corner]]\nname = "tt"' in text


def test_a_row_missing_from_the_limits_fails():
    with pytest.raises(mismatch_terms.StudyError, match="xor2_ripple"):
        mismatch_terms.only_rows(LIMITS, {"xor2_ripple": None})


def test_faults_leave_the_copy():
    text = '[library]\ncells = []\n\n[[fault]]\nname = "x"\nfails = "spec:ripple"\n\n[[bench]]\nname = "swing"\n'
    assert mismatch_terms.without_faults(text) == '[library]\ncells = []\n\n[[bench]]\nname = "swing"\n'


@pytest.mark.parametrize("study", ["mcml_xor2", "mcml_xor2_tt", "mcml_ao21", "mcml_ao21_tt"])
def test_every_group_names_devices_of_the_drawn_schematics(study):
    groups, rows, corner, trimmed = mismatch_terms.STUDIES[study]
    assert trimmed and corner in ("tt", "ss")
    for cells in groups.values():
        for cell, devices in cells.items():
            text = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
            assert "mm_ok=0" in mismatch_terms.without_mismatch(text, devices)


def test_a_sample_counts_once_however_many_of_its_values_are_outside(tmp_path):
    path = tmp_path / "values.csv"
    records = [("tt sample 1", 3.2), ("tt sample 1", 3.5), ("tt sample 2", 2.9), ("tt sample 3", 0.4)]
    path.write_text("row,where,value,unit,netlist\n" + "".join(
        f"ao21_rest_current_mismatch,{where},{value},%,schematic\n" for where, value in records))
    found = mismatch_terms.samples_outside(path, mismatch_terms.AO21_TT_ROWS)
    assert found["ao21_rest_current_mismatch"] == (1, 3)
    assert found["ao21_balance_mismatch"] == (0, 0)


def test_a_deck_that_starts_with_a_sweep_gets_an_op_for_the_probes():
    deck = DECK.replace("op\nlet level = v(vdd)\nop\n", "dc vwalk 0 7 0.1\n")
    lines = study.probes(deck, "mcml_ao21", transient=False).splitlines()
    first = lines.index("op")
    assert lines[first - 1] == "save all" and lines[first + 1].startswith("let study_rest_ua")
    assert lines.index("dc vwalk 0 7 0.1") > first
    assert lines.count("op") == 1
