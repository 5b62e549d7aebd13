import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STUBS = ROOT / "tests" / "cases" / "bench_stubs.sp"


def run(bench, tmp_path, tail_w=None, **params):
    """The bench's deck around the stand-in cells, with the corner's parameters; returns what it printed."""
    assert shutil.which("ngspice"), "ngspice is not on the path"
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    head = []
    if tail_w or any(re.match(r"^x\w+ .* sg13_lv_[np]mos ", line) for line in lines):
        models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        head = [f".lib {models}/models/cornerMOSlv.lib mos_tt"]
        init = (models / ".spiceinit").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$PDK", "ihp-sg13g2")
        (tmp_path / ".spiceinit").write_text(init)
    values = {"vdd": 1.2, "itail": 20e-6, "icell_mcml_buf": 20e-6, "done": 1, "bump": 0, "dip": 0, "fanout": 4,
              "rise_r": 1e3, "fall_r": 1e3, "input_c": 1e-15, "load_gain": 0,
              "tau_vbn": 50e-9, "tau_vbp": 20e-9, "vbp_iref": 2, "vbp_ring": 0, "gates": 1, "filter_r": 1, "filter_c": 1e-18,
              "stub_supply": 20e-6, "iref": 10e-6, "ramp": 10e-9, "mirror": 0, "icell_mcml_and2": 20e-6,
              "state_step": 0, "low_step": 0, "icell_mcml_xor2": 20e-6, "icell_mcml_ao21": 40e-6,
              "stuck": 0, "steer_v": 1e-3, "output_r": 100, "pair_vgs": 0.5,
              "inner_done": 1, "inner_stuck": 0, "inner_low_step": 0, "tail_split": 0, "bypass": 0}
    values.update(params)
    values = {key: value for key, value in values.items() if value is not None}
    stubs = STUBS.read_text()
    if tail_w:
        # every stand-in tail becomes a kit NMOS of that width on VBN
        stubs = re.sub(r"^rtail(\d*) tail(\d*) vss 1$", rf"xtail\1 tail\2 vbn vss vss sg13_lv_nmos w={tail_w:g} l=3u ng=2",
                       stubs, flags=re.M)
    deck = [lines[0], *head, ".param " + " ".join(f"{key}={value:g}" for key, value in values.items()), stubs]
    deck += lines[1:]
    path = tmp_path / f"{bench}.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    return result.stdout + result.stderr


def figures(text, name):
    return [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)]


def bench_sizes(bench, prefix):
    """w, l in um and the finger count of a bench's probe copy, from its .param line."""
    line = next(line for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines() if line.startswith(".param"))
    values = dict(word.split("=") for word in line.split()[1:])
    scale = {"u": 1.0, "n": 1e-3}
    size = [float(values[f"{prefix}_{key}"][:-1]) * scale[values[f"{prefix}_{key}"][-1]] for key in ("w", "l")]
    return (*size, int(values[f"{prefix}_ng"]))
