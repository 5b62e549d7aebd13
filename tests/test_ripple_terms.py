import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "study"))

import ripple_terms  # noqa: E402
from ripple_terms import StudyError, larger_peak, load_resistance, replace_loads, run_figures  # noqa: E402

PROBES = {name: 1.0 for name in ripple_terms.PROBE_FIGURES}


def log(transition=99.1, delays=True, skip=(), **replaced):
    lines = [
        "high                =  2.438791e-05 at=  2.737300e-08",
        "ripple_pct = 2.193955e+01",
        "ripple_pct = 5.218400e+00",
        "ripple_mean_ua = 2.015225e+01",
        f"transition_pct = {transition}",
        "output_high         =  1.199591e+00",
    ]
    if delays:
        lines += ["delay_rise_ps = 3.078600e+02", "delay_fall_ps = 3.073100e+02"]
    lines += [f"{name} = {value}" for name, value in PROBES.items()]
    kept = []
    for line in lines:
        name = line.split("=")[0].strip()
        if name in skip:
            continue
        kept.append(f"{name} = {replaced[name]}" if name in replaced else line)
    return "\n".join(kept) + "\nNote: Simulation executed from .control section\n"


# printed figures


def test_every_figure_is_read():
    figures = run_figures(log())
    assert figures["above"] == pytest.approx(21.93955)
    assert figures["below"] == pytest.approx(5.2184)
    assert figures["transition_pct"] == pytest.approx(99.1)
    assert figures["delay_fall_ps"] == pytest.approx(307.31)
    assert figures["study_tail_ua"] == 1.0


@pytest.mark.parametrize("name", ["transition_pct", "ripple_mean_ua", "delay_fall_ps", "study_static_swing"])
def test_a_missing_figure_fails(name):
    with pytest.raises(StudyError, match=name):
        run_figures(log(skip=[name]))


def test_a_single_ripple_figure_fails():
    text = log().replace("ripple_pct = 5.218400e+00\n", "")
    with pytest.raises(StudyError, match="ripple_pct is printed 1 times"):
        run_figures(text)


@pytest.mark.parametrize("value", ["2.19e+0x", "nan", "-inf", "2,19"])
def test_a_garbled_number_fails(value):
    with pytest.raises(StudyError, match="ripple_mean_ua"):
        run_figures(log(ripple_mean_ua=value))


def test_delays_are_needed_only_where_the_output_switched():
    assert "delay_fall_ps" not in run_figures(log(transition=0, delays=False))
    with pytest.raises(StudyError, match="delay_rise_ps"):
        run_figures(log(transition=51, delays=False))


# larger peak


def test_larger_peak_above():
    assert larger_peak(21.9, 5.2) == (21.9, "above")


def test_larger_peak_below():
    assert larger_peak(5.2, 21.9) == (21.9, "below")


def test_load_resistance_from_the_operating_point():
    assert load_resistance({"study_static_swing": -0.3, "study_tail_ua": 20.0}) == pytest.approx(15e3)
    with pytest.raises(StudyError):
        load_resistance({"study_static_swing": 0.0, "study_tail_ua": 20.0})


# load replacement

NETLIST = """\
.subckt mcml_bias IREF VBN VBP VDD VSS
X3 VDD VBP low VDD sg13_lv_pmos w=0.6u l=0.5u
.ends mcml_bias
* mcml_buf
.subckt mcml_buf A A_N Y Y_N VBN VBP VDD VSS
X0 Y_N A tail VSS sg13_lv_nmos w=0.3u l=0.13u
X9 Y VBP VDD VDD sg13_lv_pmos w=0.6u l=0.5u
X12 VDD VBP Y VDD sg13_lv_pmos
+ w=0.6u l=0.5u
X13 Y_N VBP VDD VDD sg13_lv_pmos w=0.6u l=0.5u
X15 VDD VBP Y_N VDD sg13_lv_pmos w=0.6u l=0.5u
X20 VDD A Y VDD sg13_lv_pmos w=0.6u l=0.5u
Cw33 Y Y_N 1.34432e-15
.ends mcml_buf
"""


def cell_lines(text, cell):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {cell}")))
    end = lines.index(f".ends {cell}")
    return lines[start + 1 : end]


def test_loads_become_one_resistor_per_output():
    lines = cell_lines(replace_loads(NETLIST, 15175.9), "mcml_buf")
    assert [line for line in lines if line.startswith("R")] == ["Rload_Y VDD Y 15175.9", "Rload_Y_N VDD Y_N 15175.9"]
    assert not any(" VBP " in line for line in lines)
    assert "X0 Y_N A tail VSS sg13_lv_nmos w=0.3u l=0.13u" in lines
    assert "X20 VDD A Y VDD sg13_lv_pmos w=0.6u l=0.5u" in lines
    assert "Cw33 Y Y_N 1.34432e-15" in lines
    assert not any(line.startswith("+") for line in lines)


def test_other_cells_keep_their_pmos():
    assert cell_lines(replace_loads(NETLIST, 15e3), "mcml_bias") == cell_lines(NETLIST, "mcml_bias")


def test_a_load_off_vdd_fails():
    with pytest.raises(StudyError, match="X13"):
        replace_loads(NETLIST.replace("X13 Y_N VBP VDD", "X13 Y_N VBP VSS"), 15e3)


def test_a_cell_without_loads_fails():
    loads = ("X9 ", "X12 ", "X13 ", "X15 ", "+")
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(loads))
    with pytest.raises(StudyError, match="not Y and Y_N"):
        replace_loads(text, 15e3)


def test_the_own_copy_has_resistive_loads_under_its_own_name():
    text = "\n".join([".subckt mcml_buf A A_N Y Y_N VBN VBP VDD VSS", "X0 Y VBP VDD VDD sg13_lv_pmos w=1.2u l=0.5u",
                      "X1 VDD VBP Y_N VDD sg13_lv_pmos w=1.2u l=0.5u", "X2 Y A tail VSS sg13_lv_nmos w=1.8u l=0.13u",
                      ".ends mcml_buf"])
    copy = ripple_terms.own_copy(text, 15e3)
    lines = copy.splitlines()
    assert lines[0].split()[:2] == [".subckt", "mcml_buf_own"]
    assert lines[-1] == ".ends mcml_buf_own"
    assert sum(line.startswith("Rload_") for line in lines) == 2
    assert not any("sg13_lv_pmos" in line for line in lines)
    assert any("sg13_lv_nmos" in line for line in lines)


def test_pin_capacitances_from_the_extraction_rules():
    pair, ground = ripple_terms.pin_capacitances()
    assert pair == pytest.approx(40.981 / (0.28 - 0.033) * 3.36e-18, rel=1e-6)
    assert pair == pytest.approx(0.557e-15, rel=0.01)
    assert ground == pytest.approx(0.129e-15, rel=0.02)


def test_pins_only_keeps_the_devices_and_the_pins():
    lines = cell_lines(ripple_terms.pins_only(NETLIST), "mcml_buf")
    assert not any(line.startswith("Cw") for line in lines)
    assert sum(line.startswith("Cpin_") for line in lines) == 6
    assert "X0 Y_N A tail VSS sg13_lv_nmos w=0.3u l=0.13u" in lines
    assert cell_lines(ripple_terms.pins_only(NETLIST), "mcml_bias") == cell_lines(NETLIST, "mcml_bias")
