import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from snic.devices import read_cdl

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ao21_dc_switch.sp"
CELL = ROOT / "cells" / "mcml_ao21" / "mcml_ao21.cdl"

# each level steers its tail linearly from one side to the other over +-ramp_*, so it steers 98 % of the
# tail at 0.96 ramp_*; the loads are off while VBP is at VDD, as in the cell, and 1 Gohm keeps each
# output defined then
STAND_INS = """
.subckt mcml_bias iref vbn vbp vdd vss
rref iref vss 10k
vbn vbn vss 0.5
vbp vbp vss 0.4
.ends

.subckt mcml_buf a a_n y y_n vbn vbp vdd vss
by y vss v = v(vdd) - 0.3 * (v(a) < v(a_n))
by_n y_n vss v = v(vdd) - 0.3 * (v(a) > v(a_n))
.ends

.subckt mcml_ao21 a1 a1_n a2 a2_n b b_n y y_n vbn vbp vdd vss
bload_x vdd x i = (v(vdd) - v(x)) / 15k * (v(vdd) - v(vbp) > 0.1)
bload_xn vdd x_n i = (v(vdd) - v(x_n)) / 15k * (v(vdd) - v(vbp) > 0.1)
bload_y vdd y i = (v(vdd) - v(y)) / 15k * (v(vdd) - v(vbp) > 0.1)
bload_yn vdd y_n i = (v(vdd) - v(y_n)) / 15k * (v(vdd) - v(vbp) > 0.1)
rkeep_x x vss 1g
rkeep_xn x_n vss 1g
rkeep_y y vss 1g
rkeep_yn y_n vss 1g
bsteer_a1 sa1 vss v = min(max(0.5 + (v(a1) - v(a1_n)) / (2 * ramp_a1), 0), 1)
bsteer_a2 sa2 vss v = min(max(0.5 + (v(a2) - v(a2_n)) / (2 * ramp_a2), 0), 1)
bsteer_x sx vss v = min(max(0.5 + (v(x) - v(x_n)) / (2 * ramp_x), 0), 1)
bsteer_b sb vss v = min(max(0.5 + (v(b) - v(b_n)) / (2 * ramp_b), 0), 1)
bdrain_x x vss i = 20u * (1 - v(sa1) * v(sa2))
bdrain_xn x_n vss i = 20u * v(sa1) * v(sa2)
bdrain_y y vss i = 20u * (1 - v(sx)) * (1 - v(sb))
bdrain_yn y_n vss i = 20u * (v(sx) + (1 - v(sx)) * v(sb))
bs11 s11 vss v = max(v(a2), v(a2_n)) - pair_vgs
bs21 s21 vss v = max(v(b), v(b_n)) - pair_vgs
.ends
"""


def run(tmp_path, **params):
    """The bench's deck around the stand-in cells; returns what it printed."""
    assert shutil.which("ngspice"), "ngspice is not on the path"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    init = (models / ".spiceinit").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$PDK", "ihp-sg13g2")
    (tmp_path / ".spiceinit").write_text(init)
    values = {"vdd": 1.2, "iref": 10e-6, "ramp_a1": 0.20, "ramp_a2": 0.22, "ramp_x": 0.24, "ramp_b": 0.26,
              "pair_vgs": 0.5}
    values.update(params)
    lines = BENCH.read_text().splitlines()
    deck = [lines[0], f".lib {models}/models/cornerMOSlv.lib mos_tt",
            ".param " + " ".join(f"{key}={value:g}" for key, value in values.items()), STAND_INS, *lines[1:]]
    path = tmp_path / "ao21_dc_switch.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    return result.stdout + result.stderr


def figures(text, name):
    return [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)]


def test_each_level_is_read_on_its_own_instance_and_judged_against_its_swing(tmp_path):
    text = run(tmp_path)
    assert "error" not in text.lower()
    ramps = {"a1": 0.20, "a2": 0.22, "x": 0.24, "b": 0.26}
    for level, ramp in ramps.items():
        assert figures(text, f"vsw_up_{level}") == [pytest.approx(0.96 * ramp, abs=1e-4)]
        assert figures(text, f"vsw_down_{level}") == [pytest.approx(-0.96 * ramp, abs=1e-4)]
    # the stand-in's swing is 0.3 V for X and Y alike, in both states
    margins = [0.3 - 0.96 * ramp for ramp in ramps.values() for _ in range(2)]
    assert figures(text, "swing_margin") == [pytest.approx(margin, abs=2e-4) for margin in margins]


def test_a_level_that_never_steers_98_percent_leaves_no_read_and_no_figure(tmp_path):
    # at +-0.6 V a ramp of 0.7 V steers 86 % of the tail, so the sweep finds no crossing of B
    text = run(tmp_path, ramp_b=0.7)
    assert "error" in text.lower()
    assert all(figures(text, f"vsw_{side}_{level}") == [] for side in ("up", "down") for level in ("a1", "a2", "x", "b"))
    assert figures(text, "swing_margin") == [] and figures(text, "swing_headroom") == []


def test_upper_edges_follow_the_source_of_each_on_device(tmp_path):
    # the on devices' sources sit pair_vgs under VDD, so V_sw,max moves with it, less the probe copy's VDSAT
    near = figures(run(tmp_path, pair_vgs=0.5), "swing_headroom")
    far = figures(run(tmp_path, pair_vgs=0.55), "swing_headroom")
    assert len(near) == len(far) == 4
    assert [b - a for a, b in zip(near, far)] == [pytest.approx(0.05, abs=5e-3)] * 4


@pytest.mark.parametrize("device", ["MB1", "MBN1", "MB2", "MBN2"])
def test_probe_copies_have_the_sizes_of_the_upper_pairs(device):
    model, w, l, fingers, m, _ = read_cdl(CELL, "mcml_ao21").devices[device]
    assert model == "sg13_lv_nmos" and m == 1
    line = next(line for line in BENCH.read_text().splitlines() if line.startswith(".param"))
    values = dict(word.split("=") for word in line.split()[1:])
    scale = {"u": 1.0, "n": 1e-3}
    size = [float(values[key][:-1]) * scale[values[key][-1]] for key in ("pair_w", "pair_l")]
    assert size == [pytest.approx(w), pytest.approx(l)]
    assert int(values["pair_ng"]) == fingers


def test_inner_nets_named_by_the_bench_are_nets_of_the_cell():
    # a renamed net would leave a source holding a node of its own, away from the cell
    nets = {net.lower() for device in read_cdl(CELL, "mcml_ao21").devices.values() for net in device[5]}
    lines = [line for line in BENCH.read_text().splitlines() if not line.startswith("*")]
    named = set(re.findall(r"\bx(?:sw\w+|mx|dut)\.(\w+)", "\n".join(lines)))
    assert named and named <= nets
