import math
import sys

import pytest

from benchrun import ROOT, bench_sizes, figures, run
from snic.devices import read_cdl

sys.path.insert(0, str(ROOT / "benches"))
from ao21_states import multi_input_walk, output  # noqa: E402


def per_tail(values):
    """The values that the ao21 benches print for tail1 and tail2 in turn, as one list for each tail."""
    return values[0::2], values[1::2]


@pytest.mark.parametrize("bench, prefix, cell, device", [
    ("xor2_swing", "tail", "mcml_xor2", "MT"), ("xor2_ripple", "tail", "mcml_xor2", "MT"),
    ("xor2_dc_switch", "pair", "mcml_xor2", "MB"),
    ("ao21_swing", "tail", "mcml_ao21", "MT1"), ("ao21_swing", "tail", "mcml_ao21", "MT2"),
    ("ao21_ripple", "tail", "mcml_ao21", "MT1"), ("ao21_ripple", "tail", "mcml_ao21", "MT2")])
def test_probe_copies_have_the_sizes_of_the_cell(bench, prefix, cell, device):
    model, w, l, fingers, m, _ = read_cdl(ROOT / "cells" / cell / f"{cell}.cdl", cell).devices[device]
    assert model == "sg13_lv_nmos" and m == 1
    assert bench_sizes(bench, prefix) == (pytest.approx(w), pytest.approx(l), fingers)


@pytest.mark.parametrize("bench, missing", [
    ("xor2_swing", "icell_mcml_xor2"), ("xor2_ripple", "icell_mcml_xor2"), ("xor2_ripple", "fanout"),
    ("ao21_swing", "icell_mcml_ao21"), ("ao21_ripple", "icell_mcml_ao21"), ("ao21_ripple", "fanout"),
    ("ao21_multi", "icell_mcml_ao21"), ("ao21_multi", "itail"), ("ao21_multi", "fanout")])
def test_benches_without_a_stated_current_or_fan_out_print_nothing_to_judge(tmp_path, bench, missing):
    text = run(bench, tmp_path, tail_w=6e-6, **{missing: None})
    assert missing in text
    judged = ("balance_pct", "rest_current_pct", "tail_current_ua", "stack_headroom", "ripple_pct", "transition_pct",
              "stack_headroom_crossing", "move_pct")
    assert all(figures(text, name) == [] for name in judged)


@pytest.mark.parametrize("low_step, over", [(0.0311, True), (0.0304, False), (-0.0296, True), (-0.0290, False)])
def test_xor2_swing_compares_the_low_levels_of_y_and_y_n_against_the_limit(tmp_path, low_step, over):
    # the low level of Y moves in state 00 alone, which lies in the last two of the four comparisons
    text = run("xor2_swing", tmp_path, tail_w=6e-6, low_step=low_step)
    balance = figures(text, "balance_pct")
    (swing,) = figures(text, "swing")
    assert len(balance) == 4
    assert balance[2:] == [pytest.approx(100 * abs(low_step) / swing, rel=1e-3)] * 2
    assert (balance[2] > 10) == over
    assert max(balance[:2]) < 0.01


@pytest.mark.parametrize("step", [0.62e-6, -0.62e-6, 0.58e-6, -0.58e-6])
def test_xor2_swing_judges_the_resting_current_of_each_state(tmp_path, step):
    text = run("xor2_swing", tmp_path, tail_w=6e-6, state_step=step)
    rest = figures(text, "rest_current_pct")
    assert len(rest) == 4
    assert rest[1] == pytest.approx(100 * abs(step) / 20e-6, abs=0.01)
    assert max(rest[0], rest[2], rest[3]) < 0.01
    assert figures(text, "tail_current_ua") == [pytest.approx(20 + 1e6 * step * (state == 1), abs=1e-3) for state in range(4)]


def test_xor2_swing_gives_a_gate_that_does_not_switch_no_balance(tmp_path):
    text = run("xor2_swing", tmp_path, tail_w=6e-6, stuck=1)
    assert "a gate of the cell does not switch: no balance" in text
    assert figures(text, "balance_pct") == []
    assert len(figures(text, "rest_current_pct")) == 4


@pytest.mark.parametrize("tail_w, stub_supply", [(None, 20e-6), (6e-6, -20e-6)])
def test_xor2_swing_gives_no_headroom_for_a_tail_that_cannot_carry_the_current(tmp_path, tail_w, stub_supply):
    text = run("xor2_swing", tmp_path, tail_w=tail_w, stub_supply=stub_supply)
    assert "the tail copies do not carry the cell's VSS current: no stack headroom" in text
    assert figures(text, "stack_headroom") == []
    assert len(figures(text, "tail_current_ua")) == 4


@pytest.mark.parametrize("bump, dip", [(2.02e-6, 1.98e-6), (1.98e-6, 2.02e-6)])
def test_xor2_ripple_prints_the_peaks_above_and_below_in_their_own_places(tmp_path, bump, dip):
    ripple = figures(run("xor2_ripple", tmp_path, bump=bump, dip=dip, rise_r=20e3, fall_r=20e3), "ripple_pct")
    assert ripple == [pytest.approx(100 * bump / 20e-6, abs=0.03), pytest.approx(100 * dip / 20e-6, abs=0.03)]


@pytest.mark.parametrize("done", [0.89, 0.91])
def test_xor2_ripple_reports_the_share_of_the_swing_each_state_ends_with(tmp_path, done):
    transitions = figures(run("xor2_ripple", tmp_path, tail_w=6e-6, done=done), "transition_pct")
    assert transitions == [pytest.approx(100 * done, abs=0.3)] * 12


def test_xor2_ripple_gives_a_stuck_gate_no_share_of_its_swing(tmp_path):
    text = run("xor2_ripple", tmp_path, tail_w=6e-6, done=0)
    assert figures(text, "transition_pct") == [0] * 12
    assert len(figures(text, "ripple_pct")) == 2


def test_xor2_ripple_takes_the_delay_from_the_input_that_switches(tmp_path):
    # the stand-in's comparators switch at a time step, and the bench steps up to 100 ps
    text = run("xor2_ripple", tmp_path, tail_w=6e-6, rise_r=4e3, fall_r=12e3)
    rise, fall = 4e3 * 50e-3 * math.log(2), 12e3 * 50e-3 * math.log(2)
    assert sorted(figures(text, "delay_a_ps")) == [pytest.approx(rise, abs=100), pytest.approx(rise, abs=100),
                                                   pytest.approx(fall, abs=100), pytest.approx(fall, abs=100)]
    assert sorted(figures(text, "delay_b_ps")) == [pytest.approx(rise, abs=100), pytest.approx(rise, abs=100),
                                                   pytest.approx(fall, abs=100), pytest.approx(fall, abs=100)]


def test_xor2_ripple_gives_no_crossing_headroom_without_a_settled_tail_copy(tmp_path):
    text = run("xor2_ripple", tmp_path)
    assert "error: the tail probe copy" in text
    assert figures(text, "stack_headroom_crossing") == []


def test_xor2_ripple_takes_the_tail_at_its_least_not_its_greatest(tmp_path):
    # more current into the kit tail lifts its drain and less pulls it down, for a while at each edge
    text = run("xor2_ripple", tmp_path, tail_w=6e-6)
    (steady,) = figures(text, "stack_headroom_crossing")
    (least,) = figures(text, "tail_least")
    (vdsat,) = figures(text, "vdsat")
    assert steady == pytest.approx(least - vdsat, abs=1e-6)
    (bumped,) = figures(run("xor2_ripple", tmp_path, tail_w=6e-6, bump=2e-6, rise_r=4e3, fall_r=4e3),
                        "stack_headroom_crossing")
    (dipped,) = figures(run("xor2_ripple", tmp_path, tail_w=6e-6, dip=2e-6, rise_r=4e3, fall_r=4e3),
                        "stack_headroom_crossing")
    assert bumped == pytest.approx(steady, abs=2e-3)
    assert dipped < steady - 0.01


def test_xor2_dc_switch_steers_each_level_the_way_its_state_is_judged(tmp_path):
    # each pair of the stand-in steers as tanh over 20 mV, so 96 % lies 20 mV x atanh(0.96) from the
    # middle; a level read on its other side would add that to the swing instead
    text = run("xor2_dc_switch", tmp_path, output_r=15e3, steer_v=20e-3)
    (swing,) = figures(text, "swing")
    margins = figures(text, "swing_margin")
    assert margins == [pytest.approx(swing - 20e-3 * math.atanh(0.96), abs=1e-3)] * 4


def test_xor2_dc_switch_takes_the_upper_edge_from_s1(tmp_path):
    # s1 sits pair_vgs under the gates of the upper pair's on device, so its drain reaches VDSAT over
    # s1 after a swing that grows with pair_vgs
    near = figures(run("xor2_dc_switch", tmp_path, output_r=15e3, steer_v=20e-3, pair_vgs=0.5), "swing_headroom")
    far = figures(run("xor2_dc_switch", tmp_path, output_r=15e3, steer_v=20e-3, pair_vgs=0.55), "swing_headroom")
    assert len(near) == 2 and len(far) == 2
    assert far[0] - near[0] == pytest.approx(0.05, abs=5e-3)


@pytest.mark.parametrize("low_step, over", [(0.0307, True), (0.0300, False), (-0.0298, True), (-0.0293, False)])
def test_ao21_swing_compares_the_low_levels_of_y_against_the_limit(tmp_path, low_step, over):
    # the low level of Y moves in state 000 alone, the first of its three low states against each of
    # its five high ones; the inner gate's twelve comparisons come first
    text = run("ao21_swing", tmp_path, tail_w=6e-6, low_step=low_step)
    balance = figures(text, "balance_pct")
    (swing,) = figures(text, "swing")
    assert len(balance) == 12 + 15
    inner, output = balance[:12], balance[12:]
    assert output[:5] == [pytest.approx(100 * abs(low_step) / swing, rel=1e-3)] * 5
    assert (output[0] > 10) == over
    assert max(output[5:] + inner) < 0.01


@pytest.mark.parametrize("inner_low_step, over", [(0.0307, True), (0.0300, False), (-0.0298, True), (-0.0293, False)])
def test_ao21_swing_compares_the_low_levels_of_x_against_the_limit(tmp_path, inner_low_step, over):
    # the low level of X_N moves in state 111 alone, the second high state of X against each of its
    # six low ones
    text = run("ao21_swing", tmp_path, tail_w=6e-6, inner_low_step=inner_low_step)
    balance = figures(text, "balance_pct")
    (xswing,) = figures(text, "xswing")
    assert len(balance) == 12 + 15
    inner, output = balance[:12], balance[12:]
    assert inner[1::2] == [pytest.approx(100 * abs(inner_low_step) / xswing, rel=1e-3)] * 6
    assert (inner[1] > 10) == over
    assert max(inner[0::2] + output) < 0.01


@pytest.mark.parametrize("stuck, inner_stuck", [(1, 0), (0, 1)])
def test_ao21_swing_never_passes_the_balance_of_a_gate_that_does_not_switch(tmp_path, stuck, inner_stuck):
    # a gate held low reads a swing of the wrong sign in its high states
    text = run("ao21_swing", tmp_path, tail_w=6e-6, stuck=stuck, inner_stuck=inner_stuck)
    assert "a gate of the cell does not switch: no balance" in text
    assert figures(text, "balance_pct") == []


@pytest.mark.parametrize("step", [0.62e-6, -0.62e-6, 0.58e-6, -0.58e-6])
def test_ao21_swing_judges_the_resting_current_of_each_state_over_one_tail(tmp_path, step):
    # the step flows through tail2 in state 011 alone
    text = run("ao21_swing", tmp_path, tail_w=6e-6, state_step=step)
    rest = figures(text, "rest_current_pct")
    assert len(rest) == 8
    assert rest[3] == pytest.approx(100 * abs(step) / 20e-6, abs=0.01)
    assert max(rest[:3] + rest[4:]) < 0.01
    first, second = per_tail(figures(text, "tail_current_ua"))
    assert first == [pytest.approx(20, abs=1e-3)] * 8
    assert second == [pytest.approx(20 + 1e6 * step * (state == 3), abs=1e-3) for state in range(8)]


@pytest.mark.parametrize("split", [0.025, -0.025])
def test_ao21_swing_reads_each_tail_on_its_own(tmp_path, split):
    # the tail with the larger current sits higher on its kit device, with the larger headroom
    text = run("ao21_swing", tmp_path, tail_w=6e-6, tail_split=split)
    first, second = per_tail(figures(text, "tail_current_ua"))
    assert first == [pytest.approx(20 * (1 + split), rel=1e-3)] * 8
    assert second == [pytest.approx(20 * (1 - split), rel=1e-3)] * 8
    first, second = per_tail(figures(text, "stack_headroom"))
    higher, lower = (first, second) if split > 0 else (second, first)
    assert len(higher) == 8 and len(lower) == 8
    assert all(high > low + 0.1 for high, low in zip(higher, lower))
    assert figures(text, "rest_current_pct") == [pytest.approx(0, abs=0.01)] * 8


@pytest.mark.parametrize("bypass, apart", [(2.2e-6, True), (2.0e-6, False), (-2.2e-6, True), (-1.8e-6, False)])
def test_ao21_swing_checks_the_tail_copies_against_the_vss_current(tmp_path, bypass, apart):
    # bypass flows to VSS past both tails, 5.2 %, 4.8 %, 5.8 % and 4.7 % of the cell's VSS current
    text = run("ao21_swing", tmp_path, tail_w=6e-6, bypass=bypass)
    assert ("the tail copies do not carry the cell's VSS current: no stack headroom" in text) == apart
    assert len(figures(text, "stack_headroom")) == (0 if apart else 16)
    assert len(figures(text, "tail_current_ua")) == 16


def test_ao21_swing_gives_no_headroom_for_tails_that_cannot_carry_the_current(tmp_path):
    # bare tail nodes sit at 20 uV, where the copies carry next to nothing
    text = run("ao21_swing", tmp_path)
    assert "the tail copies do not carry the cell's VSS current: no stack headroom" in text
    assert figures(text, "stack_headroom") == []


@pytest.mark.parametrize("stub_supply, bypass", [(-20e-6, 0), (20e-6, -60e-6)])
def test_ao21_swing_gives_no_headroom_for_a_reversed_vss_current(tmp_path, stub_supply, bypass):
    # reversed tails, or healthy tails beside 60 uA that flows back out of VSS
    text = run("ao21_swing", tmp_path, tail_w=6e-6, stub_supply=stub_supply, bypass=bypass)
    assert "the tail copies do not carry the cell's VSS current: no stack headroom" in text
    assert figures(text, "stack_headroom") == []


def test_ao21_swing_reads_a_reversed_tail_as_reversed(tmp_path):
    currents = figures(run("ao21_swing", tmp_path, tail_w=6e-6, stub_supply=-20e-6), "tail_current_ua")
    assert len(currents) == 16
    assert max(currents) < 0


@pytest.mark.parametrize("bump, dip", [(2.02e-6, 1.98e-6), (1.98e-6, 2.02e-6)])
def test_ao21_ripple_prints_the_peaks_above_and_below_in_their_own_places(tmp_path, bump, dip):
    ripple = figures(run("ao21_ripple", tmp_path, bump=bump, dip=dip, rise_r=20e3, fall_r=20e3), "ripple_pct")
    assert ripple == [pytest.approx(100 * bump / 20e-6, abs=0.03), pytest.approx(100 * dip / 20e-6, abs=0.03)]


@pytest.mark.parametrize("done, inner_done", [(0.89, 0.91), (0.91, 0.89)])
def test_ao21_ripple_reports_the_share_of_each_gate_after_each_transition(tmp_path, done, inner_done):
    transitions = figures(run("ao21_ripple", tmp_path, tail_w=6e-6, done=done, inner_done=inner_done), "transition_pct")
    assert len(transitions) == 24 + 24
    assert transitions[0::2] == [pytest.approx(100 * done, abs=0.3)] * 24
    assert transitions[1::2] == [pytest.approx(100 * inner_done, abs=0.3)] * 24


def test_ao21_ripple_gives_a_stuck_inner_gate_no_share_of_its_swing(tmp_path):
    text = run("ao21_ripple", tmp_path, tail_w=6e-6, inner_done=0)
    transitions = figures(text, "transition_pct")
    assert transitions[1::2] == [0] * 24
    assert transitions[0::2] == [pytest.approx(100, abs=0.1)] * 24
    assert len(figures(text, "ripple_pct")) == 2


def test_ao21_ripple_takes_the_delay_from_the_input_that_switches(tmp_path):
    # Y switches on ten of the 24 transitions: A1 and A2 each once up and once down, B three times
    # each way; the stand-in's comparators switch at a time step, and the bench steps up to 100 ps
    text = run("ao21_ripple", tmp_path, tail_w=6e-6, rise_r=4e3, fall_r=12e3)
    rise, fall = 4e3 * 50e-3 * math.log(2), 12e3 * 50e-3 * math.log(2)
    for pin, each in (("a1", 1), ("a2", 1), ("b", 3)):
        expected = [pytest.approx(rise, abs=100)] * each + [pytest.approx(fall, abs=100)] * each
        assert sorted(figures(text, f"delay_{pin}_ps")) == expected


@pytest.mark.parametrize("split", [0.025, -0.025])
def test_ao21_ripple_takes_each_tail_at_its_own_least(tmp_path, split):
    first, second = figures(run("ao21_ripple", tmp_path, tail_w=6e-6, tail_split=split), "stack_headroom_crossing")
    higher, lower = (first, second) if split > 0 else (second, first)
    assert higher > lower + 0.1


def test_ao21_ripple_takes_the_output_tail_at_its_least_not_its_greatest(tmp_path):
    # bump and dip follow the transitions of Y, on tail2 alone
    steady = figures(run("ao21_ripple", tmp_path, tail_w=6e-6), "stack_headroom_crossing")
    bumped = figures(run("ao21_ripple", tmp_path, tail_w=6e-6, bump=2e-6, rise_r=4e3, fall_r=4e3), "stack_headroom_crossing")
    dipped = figures(run("ao21_ripple", tmp_path, tail_w=6e-6, dip=2e-6, rise_r=4e3, fall_r=4e3), "stack_headroom_crossing")
    assert len(steady) == 2
    assert bumped == [pytest.approx(value, abs=2e-3) for value in steady]
    assert dipped[0] == pytest.approx(steady[0], abs=2e-3)
    assert dipped[1] < steady[1] - 0.01


def test_ao21_ripple_never_passes_the_headroom_of_tails_that_cannot_carry_the_current(tmp_path):
    # the bench has no check of its copies; bare tail nodes at 20 uV must still read below VDSAT
    headroom = figures(run("ao21_ripple", tmp_path), "stack_headroom_crossing")
    assert len(headroom) == 2
    assert max(headroom) < 0


def multi_transitions():
    walk = multi_input_walk()
    return list(zip(walk, walk[1:]))


def test_ao21_multi_walks_each_change_of_two_or_three_inputs_once():
    transitions = multi_transitions()
    assert multi_input_walk()[0] == multi_input_walk()[-1] == 0
    assert sorted(transitions) == sorted((a, b) for a in range(8) for b in range(8) if bin(a ^ b).count("1") >= 2)


@pytest.mark.parametrize("bump, dip", [(2.2e-6, 1.8e-6), (1.8e-6, 2.2e-6)])
def test_ao21_multi_takes_each_move_the_way_it_is_larger(tmp_path, bump, dip):
    # bump and dip follow the transitions of Y, rising and falling; the stand-in's peaks read up to
    # 0.12 points high at ngspice's default reltol on the cell's 40 uA
    text = run("ao21_multi", tmp_path, bump=bump, dip=dip, rise_r=20e3, fall_r=20e3)
    moves = figures(text, "move_pct")
    expected = [100 * (bump if output(b) > output(a) else dip if output(b) < output(a) else 0) / 20e-6
                for a, b in multi_transitions()]
    assert moves == [pytest.approx(value, abs=0.15) for value in expected]
    assert figures(text, "ripple_pct") == [pytest.approx(100 * bump / 20e-6, abs=0.15),
                                           pytest.approx(100 * dip / 20e-6, abs=0.15)]


@pytest.mark.parametrize("step", [1.1e-6, -1.1e-6])
def test_ao21_multi_takes_each_move_from_the_current_settled_before_it(tmp_path, step):
    # state_step flows in state 011 alone, so only the moves into and out of it read it, either way
    moves = figures(run("ao21_multi", tmp_path, state_step=step), "move_pct")
    expected = [100 * abs(step) / 20e-6 * (0b011 in (a, b)) for a, b in multi_transitions()]
    assert moves == [pytest.approx(value, abs=0.01) for value in expected]
    assert sum(value > 1 for value in expected) == 8
