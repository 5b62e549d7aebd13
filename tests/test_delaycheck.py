import pytest

from snic import delaycheck
from snic.delaycheck import COX, HandCheckError, check, fanout_of, gate_area, load_capacitance, subcircuit, wire_capacitance

NETLIST = """\
* mcml_bias, extracted by Magic
.subckt mcml_bias IREF VBN VBP VDD VSS
X0 VDD A a2 VDD sg13_lv_pmos w=9u l=9u
Cw0 A VSS 1e-12
.ends mcml_bias
.subckt mcml_buf A A_N Y Y_N VBN VBP VDD VSS
X0 Y_N A tail VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.45u l=0.13u pre_layout=0
X1 tail A Y_N VSS sg13_lv_nmos w=0.45u
+ l=0.13u
X2 Y A_N tail VSS sg13_lv_nmos w=0.45u l=0.13u
X3 VSS VBN tail VSS sg13_lv_nmos w=3u l=3u
Cw0 A A_N 0.5f
Cw1 A VSS 0.2f
Cw2 Y Y_N 0.4f
Cw3 VDD Y 0.3f
Cw4 A_N VSS 9f
.ends mcml_buf
"""

LOG = """\
output_high         =  1.199591e+00
output_low          =  8.940000e-01
delay_rise_ps = 2.800000e+02
delay_fall_ps = 2.700000e+02
"""


def test_partner_coupling_counts_twice():
    lines = subcircuit(NETLIST, "mcml_buf")
    assert wire_capacitance(lines, "A", "A_N") == pytest.approx(1.2e-15)
    assert wire_capacitance(lines, "Y", "Y_N") == pytest.approx(1.1e-15)


def test_gate_area_sums_the_fingers_on_the_node():
    assert gate_area(subcircuit(NETLIST, "mcml_buf"), "A") == pytest.approx(2 * 0.45e-6 * 0.13e-6)


def test_load_is_own_wires_and_each_load_input():
    gate = COX * 2 * 0.45e-6 * 0.13e-6
    assert load_capacitance(NETLIST, 4) == pytest.approx(1.1e-15 + 4 * (1.2e-15 + gate))


def test_the_hand_figure_is_point_69_of_r_times_c():
    hand, ratio, held = check((200.0, 100.0), 0.3, 20e-15)
    assert hand == pytest.approx(0.6931 * 0.3 / 20e-6 * 20e-15 * 1e12, rel=1e-3)
    assert ratio == pytest.approx(200.0 / hand)


@pytest.mark.parametrize("delays", [(250.0, 150.0), (150.0, 250.0)])
def test_the_slower_edge_is_judged_in_both_orders(delays):
    _, ratio, _ = check(delays, 0.3, 20e-15)
    assert ratio == pytest.approx(250.0 / (0.6931 * 0.3 / 20e-6 * 20e-15 * 1e12), rel=1e-3)


@pytest.mark.parametrize("scale, held", [(1.29, True), (1.31, False), (1 / 1.29, True), (1 / 1.31, False)])
def test_limits_of_the_ratio(scale, held):
    hand = 0.6931 * 0.3 / 20e-6 * 20e-15 * 1e12
    assert check((hand * scale, hand * scale), 0.3, 20e-15)[2] is held


def test_a_factor_of_two_fails():
    hand = 0.6931 * 0.3 / 20e-6 * 20e-15 * 1e12
    assert not check((2 * hand, 2 * hand), 0.3, 20e-15)[2]
    assert not check((hand / 2, hand / 2), 0.3, 20e-15)[2]


def test_fanout_is_read_from_the_deck():
    assert fanout_of("* run at tt\n.param vdd=1.2\n.param fanout=4\n") == 4
    with pytest.raises(HandCheckError, match="no fanout"):
        fanout_of(".param vdd=1.2\n")
    with pytest.raises(HandCheckError, match="not a number"):
        fanout_of(".param fanout=four\n")
    with pytest.raises(HandCheckError, match="whole number"):
        fanout_of(".param fanout=2.5\n")


def test_a_missing_cell_or_gate_fails():
    with pytest.raises(HandCheckError, match="no subcircuit mcml_buf"):
        load_capacitance(NETLIST.replace("mcml_buf", "other"), 4)
    with pytest.raises(HandCheckError, match="gate on Q"):
        gate_area(subcircuit(NETLIST, "mcml_buf"), "Q")


def test_a_garbled_capacitor_fails():
    with pytest.raises(HandCheckError, match="SPICE number"):
        load_capacitance(NETLIST.replace("Cw1 A VSS 0.2f", "Cw1 A VSS zero"), 4)
    with pytest.raises(HandCheckError, match="garbled"):
        load_capacitance(NETLIST.replace("Cw1 A VSS 0.2f", "Cw1 A VSS"), 4)


def write_run(folder, log=LOG, netlist=NETLIST, deck=".param fanout=4\n"):
    for name, text in (("run.log", log), ("cells.spice", netlist), ("run.sp", deck)):
        if text is not None:
            (folder / name).write_text(text)
    return str(folder)


def test_main_holds_on_a_consistent_run(tmp_path, capsys):
    load = load_capacitance(NETLIST, 4)
    delay = 0.6931 * (1.199591 - 0.894) / 20e-6 * load * 1e12
    log = LOG.replace("2.800000e+02", f"{delay:.6e}").replace("2.700000e+02", f"{delay * 0.9:.6e}")
    assert delaycheck.main([write_run(tmp_path, log=log)]) == 0
    assert "holds" in capsys.readouterr().out


@pytest.mark.parametrize("missing", ["run.log", "cells.spice", "run.sp"])
def test_main_fails_on_a_missing_file(tmp_path, missing):
    folder = write_run(tmp_path)
    (tmp_path / missing).unlink()
    assert delaycheck.main([folder]) == 2


def test_main_fails_on_a_missing_delay(tmp_path):
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith("delay_fall_ps"))
    assert delaycheck.main([write_run(tmp_path, log=log)]) == 2


def test_main_fails_on_a_garbled_delay(tmp_path):
    assert delaycheck.main([write_run(tmp_path, log=LOG.replace("2.700000e+02", "2.7e+0x"))]) == 2
