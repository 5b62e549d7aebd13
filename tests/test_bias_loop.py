import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import bias_loop as study  # noqa: E402
from bias_loop import StudyError  # noqa: E402

BIAS = """* extracted
.subckt mcml_bias IREF VBN VBP VDD VSS
X0 ot low a2 VSS sg13_lv_nmos w=2u l=0.5u
X1 ot ref a1 VSS sg13_lv_nmos w=2u l=0.5u
X2 VBP a2 VDD VDD sg13_lv_pmos w=1u l=1u
X3 VBP b VSS VSS sg13_lv_nmos w=2u l=1u
X4 VBP VDD VBP VSS sg13_lv_nmos w=4u l=3u
X5 vddf VBP low VDD sg13_lv_pmos w=1u l=0.83u
X6 vddf VSS VDD VDD sg13_lv_pmos w=1u l=0.13u
X7 VBN VDD IREF VSS sg13_lv_nmos w=2u l=0.5u
C0 VBP VSS 1f
.ends
"""

VALUES = {"vdd": 1.08, "vbp": 0.226, "low": 0.696, "ref": 0.702, "a1": 0.563, "a2": 0.572, "vddf": 1.035,
          "vbn": 0.488, "arep": -12.5, "ro": 4.3e5}


def two_poles(gain, first, second, frequencies):
    return [(f, gain / ((1 + 1j * f / first) * (1 + 1j * f / second))) for f in frequencies]


def sweep():
    return [10 ** (3 + step / 40) for step in range(281)]


@pytest.mark.parametrize("second", [1e8, 3e7])
def test_margin_of_two_poles_matches_the_closed_form(second):
    points = two_poles(250, 3e5, second, sweep())
    pm, crossover, dc = study.margin(points)

    # |T| = 1 solved exactly, then the phase there
    low, high = 1e5, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = abs(250 / ((1 + 1j * middle / 3e5) * (1 + 1j * middle / second)))
        low, high = (middle, high) if value > 1 else (low, middle)
    exact = 180 + math.degrees(cmath.phase(250 / ((1 + 1j * low / 3e5) * (1 + 1j * low / second))))
    assert crossover == pytest.approx(low, rel=0.01)
    assert pm == pytest.approx(exact, abs=0.3)
    assert dc == pytest.approx(20 * math.log10(250), abs=0.01)


def test_margin_follows_the_phase_past_minus_180_degrees():
    # three equal poles: the phase passes -180 degrees before the gain falls to 1, so the margin is negative
    points = [(f, 100 / (1 + 1j * f / 1e6) ** 3) for f in sweep()]
    pm, _, _ = study.margin(points)
    assert pm < 0


def test_margin_is_folded_into_one_turn():
    # a loop whose phase has turned by a whole turn more reads the same margin
    points = [(f, gain * cmath.exp(-2j * math.pi * min(f / 1e5, 1))) for f, gain in two_poles(250, 3e5, 1e8, sweep())]
    assert study.margin(points)[0] == pytest.approx(study.margin(two_poles(250, 3e5, 1e8, sweep()))[0], abs=0.5)


def test_margin_fails_without_gain_or_crossover():
    with pytest.raises(StudyError):
        study.margin(two_poles(0.9, 1e6, 1e8, sweep()))
    with pytest.raises(StudyError):
        study.margin(two_poles(250, 1e12, 1e13, sweep()))


@pytest.mark.parametrize("order", [1, -1])
def test_least_picks_the_smaller_margin_in_either_order(order):
    results = dict(list({"a": (59.6, 4e7, 48.0), "b": (61.0, 3e7, 36.0)}.items())[::order])
    assert study.least(results)[0] == "a"
    with pytest.raises(StudyError):
        study.least({})


def test_edit_opens_the_loop_at_the_load_gate_only():
    lines = study.edit(study.subcircuit(BIAS, "mcml_bias"), "as drawn", {})
    assert lines[0].endswith(" mrlg")
    assert "X5 vddf mrlg low VDD" in "\n".join(lines)
    assert "X2 VBP a2 VDD VDD" in "\n".join(lines)


@pytest.mark.parametrize("variant, gone, added", [
    ("ideal mirrors", ["X2 ", "X3 "], "va1 VDD a1 0.517"),
    ("ideal replica supply", ["X6 "], "vvddf vddf VSS 1.035"),
    ("ideal VBN", ["X7 "], "vvbn VBN VSS 0.488"),
])
def test_each_term_removes_its_own_devices(variant, gone, added):
    text = "\n".join(study.edit(study.subcircuit(BIAS, "mcml_bias"), variant, VALUES))
    for device in gone:
        assert f"\n{device}" not in text
    assert added in text
    assert "\nX0 " in text and "\nX5 " in text


def test_ideal_replica_and_reference_move_only_the_amplifier_inputs():
    replica = "\n".join(study.edit(study.subcircuit(BIAS, "mcml_bias"), "ideal replica", VALUES))
    assert "X0 ot lowi a2" in replica and "X5 vddf mrlg low" in replica
    reference = "\n".join(study.edit(study.subcircuit(BIAS, "mcml_bias"), "ideal reference", VALUES))
    assert "X1 ot refi a1" in reference


def test_a_netlist_without_the_cell_or_the_load_fails():
    with pytest.raises(StudyError):
        study.subcircuit(BIAS, "mcml_buf")
    without_load = BIAS.replace("X5 vddf VBP low VDD", "X5 vddf vbx low VDD")
    with pytest.raises(StudyError):
        study.edit(study.subcircuit(without_load, "mcml_bias"), "as drawn", {})
    with pytest.raises(StudyError):
        study.edit(study.subcircuit(BIAS, "mcml_bias"), "linear loads", {})


def test_a_garbled_sweep_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" 1.0e3 250 1.0e3 -0.3\n 1.1e3 249\n")
    with pytest.raises(StudyError):
        study.read_loop(path)
    path.write_text(" 1.0e3 250 1.0e3 -0.3\n")
    with pytest.raises(StudyError):
        study.read_loop(path)


@pytest.mark.parametrize("pole", [1e6, 3e6])
def test_phase_crossing_of_three_equal_poles(pole):
    # each pole turns by 60 degrees at sqrt(3) times its frequency, where the gain has fallen by 8
    points = [(f, 100 / (1 + 1j * f / pole) ** 3) for f in sweep()]
    frequency, gain = study.phase_crossing(points)
    assert frequency == pytest.approx(math.sqrt(3) * pole, rel=0.01)
    assert gain == pytest.approx(20 * math.log10(100 / 8), abs=0.3)


def test_phase_crossing_fails_for_a_loop_that_never_turns_so_far():
    with pytest.raises(StudyError):
        study.phase_crossing(two_poles(250, 3e5, 1e12, sweep()))


def test_ringing_deck_counts_ten_periods_after_the_step():
    point = study.Point("ss", -40, 9e-6, 0)
    text = study.ringing_deck(point, "* netlist")
    assert "rise=1 from=500n" in text and "rise=11 from=500n" in text
    assert "let ring_mhz = 10 / (last - first) / 1e6" in text


def test_a_deck_without_the_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(StudyError):
        study.deck(study.Point("ss", -40, 9e-6, 0), "* netlist", "ac")
