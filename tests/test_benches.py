import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STUBS = ROOT / "tests" / "cases" / "bench_stubs.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run(bench, tmp_path, kit=False, **params):
    """The bench's deck around the stand-in cells, with the corner's parameters; returns what it printed.
    With kit, the kit's tt models are included for a bench that probes a kit device of its own."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    head = []
    if kit:
        models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        head = [f".lib {models}/models/cornerMOSlv.lib mos_tt"]
        init = (models / ".spiceinit").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$PDK", "ihp-sg13g2")
        (tmp_path / ".spiceinit").write_text(init)
    values = {"vdd": 1.2, "itail": 20e-6, "icell_mcml_buf": 20e-6, "done": 1, "bump": 0, "dip": 0, "fanout": 4,
              "rise_r": 1e3, "fall_r": 1e3, "input_c": 1e-15, "load_gain": 0,
              "tau_vbn": 50e-9, "tau_vbp": 20e-9, "vbp_iref": 2, "filter_r": 1, "filter_c": 1e-18}
    values.update(params)
    values = {key: value for key, value in values.items() if value is not None}
    deck = [lines[0], *head, ".param " + " ".join(f"{key}={value:g}" for key, value in values.items()), STUBS.read_text()]
    deck += lines[1:]
    path = tmp_path / f"{bench}.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    return result.stdout + result.stderr


def figures(text, name):
    return [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)]


def test_ripple_is_the_peak_over_one_tail_in_both_orders(tmp_path):
    up = figures(run("ripple", tmp_path, bump=3e-6, dip=1e-6), "ripple_pct")
    down = figures(run("ripple", tmp_path, bump=1e-6, dip=3e-6), "ripple_pct")
    assert max(up) == pytest.approx(15.0, rel=0.01)
    assert max(down) == pytest.approx(15.0, rel=0.01)
    assert sorted(up) == pytest.approx(sorted(down), rel=0.01)


@pytest.mark.parametrize("fanout", [1, 4, 8])
@pytest.mark.parametrize("load_gain", [1, -1])
def test_ripple_follows_the_fan_out_above_and_below(tmp_path, fanout, load_gain):
    # each load input of 0.1 fF takes 0.1 fF x 0.3 V / 50 ps on each wire at an edge, 6 % of the tail
    # for the pair, and the stand-in adds it to its supply current or takes it away
    ripple = figures(run("ripple", tmp_path, fanout=fanout, load_gain=load_gain, input_c=0.1e-15), "ripple_pct")
    assert len(ripple) == 2
    above, below = ripple
    worst, other = (above, below) if load_gain > 0 else (below, above)
    assert worst == pytest.approx(6.0 * fanout, rel=0.05)
    assert other < 0.01


def test_a_run_without_a_fan_out_fails(tmp_path):
    text = run("ripple", tmp_path, fanout=None)
    assert "fanout" in text
    assert figures(text, "ripple_pct") == []
    assert figures(text, "transition_pct") == []


def test_delay_is_taken_at_the_crossings_of_each_edge(tmp_path):
    # a single pole behind a switch crosses half way after ln 2 time constants of 50 fF
    text = run("ripple", tmp_path, rise_r=1e3, fall_r=2e3)
    assert figures(text, "delay_rise_ps") == [pytest.approx(1e3 * 50e-3 * math.log(2), rel=0.03)]
    assert figures(text, "delay_fall_ps") == [pytest.approx(2e3 * 50e-3 * math.log(2), rel=0.03)]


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
    text = run("swing", tmp_path, kit=True, filter_r=resistance, filter_c=capacitance)
    assert figures(text, "filter_drop") == [pytest.approx(20e-6 * resistance, rel=0.01)]
    assert figures(text, "filter_tau_ns") == [pytest.approx(resistance * capacitance * 1e9, rel=0.02)]
