import math

import pytest

from benchrun import ROOT, bench_sizes, figures, run
from snic.devices import read_cdl



def test_ripple_is_the_peak_over_one_tail_in_both_orders(tmp_path):
    up = figures(run("ripple", tmp_path, bump=3e-6, dip=1e-6), "ripple_pct")
    down = figures(run("ripple", tmp_path, bump=1e-6, dip=3e-6), "ripple_pct")
    assert max(up) == pytest.approx(15.0, rel=0.01)
    assert max(down) == pytest.approx(15.0, rel=0.01)
    assert sorted(up) == pytest.approx(sorted(down), rel=0.01)


@pytest.mark.parametrize("fanout", [1, 4, 8])
@pytest.mark.parametrize("load_gain", [1, -1])
def test_ripple_follows_the_fan_out_above_and_below(tmp_path, fanout, load_gain):
    # each load input of 0.4 fF takes 0.4 fF x 0.3 V / 800 ps on each wire at an edge, 1.5 % of the tail
    # for the pair, and the stand-in adds it to its supply current or takes it away; the stand-in's
    # edge starts at full slope, so it must be many of the bench's 20 ps steps long for its peak to be read
    ripple = figures(run("ripple", tmp_path, fanout=fanout, load_gain=load_gain, input_c=0.4e-15,
                         rise_r=16e3, fall_r=16e3), "ripple_pct")
    assert len(ripple) == 2
    above, below = ripple
    worst, other = (above, below) if load_gain > 0 else (below, above)
    assert worst == pytest.approx(1.5 * fanout, rel=0.05)
    assert other < 0.01


def test_a_run_without_a_fan_out_fails(tmp_path):
    text = run("ripple", tmp_path, fanout=None)
    assert "fanout" in text
    assert figures(text, "ripple_pct") == []
    assert figures(text, "transition_pct") == []


def test_delay_is_taken_at_the_crossings_of_each_edge(tmp_path):
    # a single pole behind a switch crosses half way after ln 2 time constants of 50 fF, which are many
    # times the bench's 20 ps time step
    text = run("ripple", tmp_path, rise_r=4e3, fall_r=8e3)
    assert figures(text, "delay_rise_ps") == [pytest.approx(4e3 * 50e-3 * math.log(2), rel=0.03)]
    assert figures(text, "delay_fall_ps") == [pytest.approx(8e3 * 50e-3 * math.log(2), rel=0.03)]


def test_a_gate_that_does_not_switch_has_its_ripple_judged_without_a_delay(tmp_path):
    text = run("ripple", tmp_path, done=0)
    assert figures(text, "transition_pct") == [0]
    assert len(figures(text, "ripple_pct")) == 2
    assert figures(text, "delay_rise_ps") == []
    assert figures(text, "delay_fall_ps") == []


@pytest.mark.parametrize("done", [0.89, 0.91])
def test_ripple_reports_the_share_of_the_swing_each_half_period_ends_with(tmp_path, done):
    text = run("ripple", tmp_path, done=done, bump=1e-6)
    assert figures(text, "transition_pct") == [pytest.approx(100 * done, abs=0.2)]
    assert max(figures(text, "ripple_pct")) == pytest.approx(5.0, rel=0.01)


def test_bias_settling_matches_a_single_time_constant(tmp_path):
    text = run("bias", tmp_path)
    settle = figures(text, "settle_ns")
    assert len(settle) == 9

    # each step ramps over 10 ns, which delays a single pole's tail by half the ramp
    ramp = 5
    assert settle[3] == pytest.approx(ramp + 50 * math.log(0.05 / 2e-3), rel=0.03)
    assert settle[6] == pytest.approx(ramp + 50 * math.log(0.0225 / 2e-3), rel=0.03)
    assert settle[4] == pytest.approx(ramp + 20 * math.log(0.02 / 5e-3), rel=0.03)


@pytest.mark.parametrize("vbp_iref, settled_at_once", [(0.45, True), (0.55, False)])
def test_bias_counts_a_signal_inside_its_band_as_settled(tmp_path, vbp_iref, settled_at_once):
    # the IREF step moves the IREF node by 10 mV, so VBP steps by 4.5 or 5.5 mV against a 5 mV band
    settle = figures(run("bias", tmp_path, vbp_iref=vbp_iref), "settle_ns")
    assert len(settle) == 9
    if settled_at_once:
        assert settle[4] == 0
    else:
        assert settle[4] == pytest.approx(5 + 20 * math.log(5.5 / 5), abs=1.0)


@pytest.mark.parametrize("resistance, capacitance", [(2e3, 1e-12), (1e3, 0.5e-12)])
def test_swing_bench_takes_the_filter_drop_and_time_constant(tmp_path, resistance, capacitance):
    # the stand-in draws 20 uA through a plain RC, so the drop is 20 uA x R and the time constant R x C
    text = run("swing", tmp_path, filter_r=resistance, filter_c=capacitance)
    assert figures(text, "filter_drop") == [pytest.approx(20e-6 * resistance, rel=0.01)]
    assert figures(text, "filter_tau_ns") == [pytest.approx(resistance * capacitance * 1e9, rel=0.02)]

    # the stand-in replica drops 40 mV, so the offset is negative for the smaller resistance
    assert figures(text, "filter_offset_mv") == [pytest.approx((20e-6 * resistance - 0.04) * 1e3, abs=0.2)]


@pytest.mark.parametrize("width", [5.4e-6, 6.6e-6])
def test_swing_bench_reads_the_tail_of_a_device_unlike_its_probe_copy(tmp_path, width):
    # the stand-in's tail is 10 % narrower or wider than the bench's probe copy, as a mismatch sample
    # would make it, and the bench still reads the current that the stand-in draws
    text = run("swing", tmp_path, tail_w=width)
    assert "error" not in text
    assert figures(text, "tail_current_ua") == [pytest.approx(20.0, rel=0.01)] * 2
    assert len(figures(text, "stack_headroom")) == 2


def test_swing_bench_gives_no_headroom_for_a_tail_that_cannot_carry_the_current(tmp_path):
    # a bare tail node sits at 20 uV, where no copy of the tail carries 20 uA
    text = run("swing", tmp_path)
    assert "error: the tail probe copy" in text
    assert figures(text, "stack_headroom") == []


def test_swing_bench_gives_no_headroom_for_a_reversed_tail_current(tmp_path):
    text = run("swing", tmp_path, tail_w=6e-6, stub_supply=-20e-6)
    assert "error: the tail probe copy" in text
    assert figures(text, "stack_headroom") == []


@pytest.mark.parametrize("iref, node_step", [(9e-6, 0.009), (11e-6, -0.011)])
def test_bias_steps_iref_towards_the_middle_of_its_range(tmp_path, iref, node_step):
    # the stand-in's IREF node is IREF x 10 kohm and VBP follows it twice over
    settle = figures(run("bias", tmp_path, iref=iref), "settle_ns")
    assert len(settle) == 9
    assert settle[4] == pytest.approx(5 + 20 * math.log(abs(2 * node_step) / 5e-3), rel=0.03)


def test_bias_from_the_mirror_delivers_iref(tmp_path):
    # the stand-in's VBN is 0.45 V plus 5 V/V of the IREF node's offset from 0.1 V
    text = run("bias", tmp_path, mirror=1)
    assert figures(text, "vbn") == [pytest.approx(0.45, abs=0.01)]


def test_bias_reports_the_start_up_overshoot_and_its_length(tmp_path):
    # behind a 1 ns ramp the stand-in's swing starts near 0.3 x 1.38 V and falls to 0.3 V with the
    # 20 ns time constant of VBP, so it stays above 110 % for 20 ns x ln(0.114 / 0.03)
    text = run("bias", tmp_path, ramp=1e-9)
    (overshoot,) = figures(text, "overshoot")
    (length,) = figures(text, "overshoot_ns")
    (valid,) = figures(text, "valid_ns")
    assert overshoot == pytest.approx(1.0 + 0.114 / 0.3 * math.exp(-0.9 / 20), rel=0.03)
    assert length == pytest.approx(20 * math.log(0.114 / 0.03) - 0.9, abs=1.5)
    assert valid == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("bench, prefix, device", [("swing", "tail", "MT"), ("dc_switch", "pair", "MA"), ("dc_switch", "pair", "MB")])
def test_probe_copies_have_the_sizes_of_the_cell(bench, prefix, device):
    # the copies carry the copied device's current whatever their size, so a size that drifts from
    # the schematic would go unnoticed in the benches themselves
    model, w, l, fingers, m, _ = read_cdl(ROOT / "cells" / "mcml_buf" / "mcml_buf.cdl", "mcml_buf").devices[device]
    assert model == "sg13_lv_nmos" and m == 1
    assert bench_sizes(bench, prefix) == (pytest.approx(w), pytest.approx(l), fingers)


@pytest.mark.parametrize("step", [0.7e-6, -0.7e-6])
def test_and2_swing_judges_the_resting_current_of_each_state(tmp_path, step):
    # the stand-in draws 0.7 uA more or less in state 01 alone, 3.5 % of the tail, just past the limit
    rest = figures(run("and2_swing", tmp_path, tail_w=6e-6, state_step=step), "rest_current_pct")
    assert len(rest) == 4
    assert rest[1] == pytest.approx(3.5, abs=0.05)
    assert max(rest[0], rest[2], rest[3]) < 0.05


@pytest.mark.parametrize("low_step", [0.005, -0.005])
def test_and2_swing_compares_each_low_level_of_y_with_that_of_y_n(tmp_path, low_step):
    # the low level of Y moves by 5 mV in state 00 alone, about 1.7 % of a 0.3 V swing either way
    text = run("and2_swing", tmp_path, tail_w=6e-6, low_step=low_step)
    balance = figures(text, "balance_pct")
    (swing,) = figures(text, "swing")
    assert len(balance) == 3
    assert balance[1] == pytest.approx(0.5 / swing, rel=0.02)
    assert balance[0] < 0.01 and balance[2] < 0.01


def test_and2_swing_gives_no_headroom_for_a_tail_that_cannot_carry_the_current(tmp_path):
    text = run("and2_swing", tmp_path)
    assert "the tail copies do not carry the cell's VSS current: no stack headroom" in text
    assert figures(text, "stack_headroom") == []
    assert len(figures(text, "tail_current_ua")) == 4


def test_and2_ripple_is_the_peak_over_one_tail_in_both_orders(tmp_path):
    up = figures(run("and2_ripple", tmp_path, tail_w=6e-6, bump=3e-6, dip=1e-6, rise_r=4e3, fall_r=4e3), "ripple_pct")
    down = figures(run("and2_ripple", tmp_path, tail_w=6e-6, bump=1e-6, dip=3e-6, rise_r=4e3, fall_r=4e3), "ripple_pct")
    assert max(up) == pytest.approx(15.0, rel=0.02)
    assert max(down) == pytest.approx(15.0, rel=0.02)
    assert sorted(up) == pytest.approx(sorted(down), rel=0.02)


@pytest.mark.parametrize("done", [0.89, 0.91])
def test_and2_ripple_reports_the_share_of_the_swing_each_state_ends_with(tmp_path, done):
    # after 1 ns the stand-in's swing is cut to done of its static value, in every state
    transitions = figures(run("and2_ripple", tmp_path, tail_w=6e-6, done=done), "transition_pct")
    assert len(transitions) == 12
    assert transitions == [pytest.approx(100 * done, abs=0.3)] * 12


def test_and2_ripple_gives_a_stuck_gate_no_share_of_its_swing(tmp_path):
    text = run("and2_ripple", tmp_path, tail_w=6e-6, done=0)
    assert figures(text, "transition_pct") == [0] * 12
    assert len(figures(text, "ripple_pct")) == 2


def test_and2_ripple_takes_the_delay_from_the_input_that_switches(tmp_path):
    # a single pole of 50 fF behind a switch crosses half way after ln 2 time constants, 16 and 32 kohm;
    # the stand-in switches at once, so its edge is made many of the bench's 100 ps steps long
    text = run("and2_ripple", tmp_path, tail_w=6e-6, rise_r=16e3, fall_r=32e3)
    rise, fall = 16e3 * 50e-3 * math.log(2), 32e3 * 50e-3 * math.log(2)
    assert sorted(figures(text, "delay_a_ps")) == [pytest.approx(rise, rel=0.05), pytest.approx(fall, rel=0.05)]
    assert sorted(figures(text, "delay_b_ps")) == [pytest.approx(rise, rel=0.05), pytest.approx(fall, rel=0.05)]


def test_and2_ripple_gives_no_crossing_headroom_without_a_settled_tail_copy(tmp_path):
    text = run("and2_ripple", tmp_path)
    assert "error: the tail probe copy" in text
    assert figures(text, "stack_headroom_crossing") == []


def test_and2_ripple_takes_the_least_tail_voltage_against_vdsat(tmp_path):
    # the stand-in's tail is a kit device with a steady current, so its least drain voltage over the
    # transitions is its settled one, well above its VDSAT
    text = run("and2_ripple", tmp_path, tail_w=6e-6)
    (headroom,) = figures(text, "stack_headroom_crossing")
    (least,) = figures(text, "tail_least")
    (vdsat,) = figures(text, "vdsat")
    assert 0.05 < vdsat < least
    assert headroom == pytest.approx(least - vdsat, abs=1e-6)


@pytest.mark.parametrize("bench, prefix, device", [("and2_swing", "tail", "MT"), ("and2_ripple", "tail", "MT"),
                                                   ("and2_dc_switch", "pair", "MB")])
def test_and2_probe_copies_have_the_sizes_of_the_cell(bench, prefix, device):
    model, w, l, fingers, m, _ = read_cdl(ROOT / "cells" / "mcml_and2" / "mcml_and2.cdl", "mcml_and2").devices[device]
    assert model == "sg13_lv_nmos" and m == 1
    assert bench_sizes(bench, prefix) == (pytest.approx(w), pytest.approx(l), fingers)


def test_and2_ripple_crossing_headroom_follows_a_dip_of_the_tail(tmp_path):
    # 2 uA less into the stand-in's kit tail at each falling edge pulls its drain down for a while
    (steady,) = figures(run("and2_ripple", tmp_path, tail_w=6e-6), "stack_headroom_crossing")
    (dipped,) = figures(run("and2_ripple", tmp_path, tail_w=6e-6, dip=2e-6, rise_r=4e3, fall_r=4e3), "stack_headroom_crossing")
    assert dipped < steady - 0.01


def test_and2_benches_without_a_stated_current_or_fan_out_print_nothing_to_judge(tmp_path):
    text = run("and2_swing", tmp_path, tail_w=6e-6, icell_mcml_and2=None)
    assert "icell_mcml_and2" in text
    assert figures(text, "rest_current_pct") == []
    text = run("and2_ripple", tmp_path, tail_w=6e-6, fanout=None)
    assert figures(text, "ripple_pct") == [] and figures(text, "transition_pct") == []


@pytest.mark.parametrize("ring, pp_mv", [(0.45e-3, 0.9), (0.55e-3, 1.1)])
def test_bias_gates_takes_the_peak_to_peak_of_a_lasting_ring_of_vbp(tmp_path, ring, pp_mv):
    # a ring of amplitude a reads 2a peak to peak, just under and just over the row's 1 mV
    text = run("bias_gates", tmp_path, vbp_ring=ring, gates=0)
    assert figures(text, "vbp_pp_mv") == [pytest.approx(pp_mv, rel=0.01)]


def test_bias_gates_reads_a_settled_step_of_vbp_as_still(tmp_path):
    # the stand-in's VBP follows the IREF step through 20 ns, so 300 ns later it has settled
    text = run("bias_gates", tmp_path, gates=2)
    assert figures(text, "vbp_pp_mv") == [pytest.approx(0, abs=1e-3)]


@pytest.mark.parametrize("gates, printed", [(0, 0), (1, 1), (2, 1), (5, 1)])
def test_bias_gates_reads_the_first_gate_only_where_there_is_one(tmp_path, gates, printed):
    # the stand-in's swing follows VBP, so a ring of VBP moves its output and the output's ring is printed
    text = run("bias_gates", tmp_path, vbp_ring=1e-3, gates=gates)
    assert len(figures(text, "out_pp_mv")) == printed
    if printed:
        assert figures(text, "out_pp_mv")[0] == pytest.approx(0.3 * 2, rel=0.02)


def test_bias_gates_without_a_gate_count_prints_nothing_to_judge(tmp_path):
    text = run("bias_gates", tmp_path, gates=None)
    assert figures(text, "vbp_pp_mv") == []
