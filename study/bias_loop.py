"""The VBP loop of mcml_bias with few gates on its row: loop gain at MRL's gate, one element made ideal at a time."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "study" / "bias_loop"
CONFIG = "signoff/mcml.toml"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CORNERS = {"tt": 1.20, "ss": 1.08, "ff": 1.32}

TERMS = {
    "as drawn": "the extracted cells",
    "ideal mirrors": "the OTA's mirrors MO3, MO4 and MO6 to MO9 ideal current copies with the drawn output resistance",
    "ideal replica": "the OTA's input MO2 driven from VBP through an ideal amplifier of the replica's DC gain",
    "ideal reference": "MO1's gate on an ideal source at the swing reference",
    "ideal replica supply": "MRF removed and the replica's VDDF an ideal source",
    "ideal VBN": "MNR removed and VBN an ideal source",
}

class StudyError(Exception):
    pass


def models():
    """The kit's ngspice folder under PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        raise StudyError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    iref: float
    gates: int

    def label(self):
        return f"{self.corner} {self.temp:g} C {self.iref * 1e6:g} uA {self.gates} gates"


def subcircuit(text, name):
    """The lines of one subcircuit, from its .subckt line to its .ends line."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if len(starts) != 1:
        raise StudyError(f"the netlist holds {len(starts)} subcircuits {name}")
    end = next((index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise StudyError(f"the subcircuit {name} has no .ends")
    return lines[starts[0]:end + 1]


def device(line):
    """(name, terminals d g s b, model, the rest) of an extracted MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or not words[5].startswith("sg13_lv_"):
        return None
    return words[0], words[1:5], words[5], words[6:]


def join(name, terminals, model, rest):
    return " ".join([name, *terminals, model, *rest])


def is_pmos(model):
    return model == "sg13_lv_pmos"


def edit(lines, variant, values):
    """The mcml_bias lines with the loop opened at MRL's gate (port mrlg) and one variant applied."""
    head, body, tail = lines[0], lines[1:-1], lines[-1]
    out, loads, extra = [], 0, []
    for line in body:
        parsed = device(line)
        if parsed is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, rest = parsed
        if is_pmos(model) and gate == "VBP":
            gate = "mrlg"
            loads += 1
        mirror = (is_pmos(model) and gate in ("a1", "a2")) or (not is_pmos(model) and gate == "b")
        if variant == "ideal mirrors" and mirror:
            continue
        if variant == "ideal replica" and not is_pmos(model) and gate == "low":
            gate = "lowi"
        if variant == "ideal reference" and not is_pmos(model) and gate == "ref" and "ot" in (drain, source):
            gate = "refi"
        if variant == "ideal replica supply" and is_pmos(model) and gate == "VSS" and "vddf" in (drain, source):
            continue
        if variant == "ideal VBN" and gate == "VDD" and "VBN" in (drain, source):
            continue
        out.append(join(name, [drain, gate, source, bulk], model, rest))
    if not loads:
        raise StudyError("mcml_bias has no PMOS with its gate on VBP, so the loop has nowhere to open")

    # the ideal copies stop at the rails as the real mirrors do, or the operating point runs away
    if variant == "ideal mirrors":
        extra += [f"va1 VDD a1 {values['vdd'] - values['a1']:.6g}", f"va2 VDD a2 {values['vdd'] - values['a2']:.6g}",
                  "bmirror VDD VBP i = i(va2) - i(va1) - 1m * max(v(VBP) - v(VDD), 0) + 1m * max(v(VSS) - v(VBP), 0)",
                  f"vro vro VSS {values['vbp']:.6g}", f"rro VBP vro {values['ro']:.6g}", "rb b VSS 1g"]
    elif variant == "ideal replica":
        extra += [f"elow lowi VSS vol = '{values['low']:.6g} + {values['arep']:.6g} * (v(mrlg) - {values['vbp']:.6g})'"]
    elif variant == "ideal reference":
        extra += [f"vrefi refi VSS {values['ref']:.6g}"]
    elif variant == "ideal replica supply":
        extra += [f"vvddf vddf VSS {values['vddf']:.6g}"]
    elif variant == "ideal VBN":
        extra += [f"vvbn VBN VSS {values['vbn']:.6g}"]
    elif variant != "as drawn":
        raise StudyError(f"no variant {variant}")
    return [head + " mrlg", *out, *extra, tail]


def unwrapped(points):
    """The loop gain's phase in radians at each point, continued across the +-180 degree cut."""
    phases = [cmath.phase(points[0][1])]
    for _, gain in points[1:]:
        step = (cmath.phase(gain) - phases[-1] + math.pi) % (2 * math.pi) - math.pi
        phases.append(phases[-1] + step)
    return phases


def between(points, index, share):
    """The frequency a share of the way from point index - 1 to point index, on a log scale."""
    low, high = points[index - 1][0], points[index][0]
    return math.exp(math.log(low) + share * math.log(high / low))


def phase_crossing(points):
    """The frequency at which the loop gain's phase has turned by 180 degrees from DC, and its gain there in dB."""
    phases = unwrapped(points)
    for index in range(1, len(points)):
        if phases[0] - phases[index] >= math.pi:
            share = (phases[0] - math.pi - phases[index - 1]) / (phases[index] - phases[index - 1])
            low, high = (20 * math.log10(abs(points[at][1])) for at in (index - 1, index))
            return between(points, index, share), low + share * (high - low)
    raise StudyError("the loop gain's phase does not turn by 180 degrees within the sweep")


def ringing_deck(point, netlist):
    """The closed loop's transient, with the frequency of a lasting ring of VBP from ten of its periods."""
    text = deck(point, netlist, "tran")
    measures = ["meas tran vbp_mean avg v(vbp) from=500n to=800n",
                "meas tran first when v(vbp)=vbp_mean rise=1 from=500n",
                "meas tran last when v(vbp)=vbp_mean rise=11 from=500n",
                "let ring_mhz = 10 / (last - first) / 1e6", "print ring_mhz"]
    return text.replace("print vbp_pp_mv", "print vbp_pp_mv\n" + "\n".join(measures))


def deck(point, netlist, analysis, values=None):
    vdd = CORNERS[point.corner]
    lines = [f"* bias loop, {point.label()}",
             f".lib {models()}/models/cornerMOSlv.lib mos_{point.corner}",
             f".temp {point.temp:g}", netlist,
             f"vdd vdd 0 {vdd}", f"iref vdd iref {point.iref:g}",
             "xbias iref vbn vbp vdd 0 mrlg mcml_bias",
             f"va a 0 {vdd - 0.04:.4g}", f"van a_n 0 {vdd - 0.36:.4g}"]
    if point.gates:
        lines += [f"vrow vrow 0 {vdd}", f"xrow a a_n y y_n vbn vbp vrow 0 mcml_buf m={point.gates}"]

    # an ideal element has no compliance, so the operating point starts from the drawn one
    if values:
        lines.append(".nodeset " + " ".join(f"v({net})={values[key]:.6g}" for net, key in
                                            (("vbp", "vbp"), ("xbias.low", "low"), ("xbias.ref", "ref"),
                                             ("vbn", "vbn"))))
    if analysis == "tran":
        # the loop closed, IREF stepped by 5 % at 100 ns as in the bench bias_gates
        lines[5] = f"iref vdd iref pwl(0 {point.iref:g} 100n {point.iref:g} 100.1n {1.05 * point.iref:g})"
        lines += ["vclose vbp mrlg 0", ".option method=gear", ".control", "set num_threads=1",
                  "tran 0.1n 800n 0 0.2n",
                  "meas tran vbp_max max v(vbp) from=500n to=800n",
                  "meas tran vbp_min min v(vbp) from=500n to=800n",
                  "let vbp_pp_mv = (vbp_max - vbp_min) * 1e3", "print vbp_pp_mv", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    lines += ["lbreak vbp mrlg 1e6", "cbreak inject mrlg 1", "vinject inject 0 dc 0 ac 1", "iout 0 vbp dc 0 ac 0",
              ".control", "set num_threads=1", "op"]
    for net in ("vbp", "xbias.low", "xbias.ref", "xbias.a1", "xbias.a2", "xbias.vddf", "vbn"):
        name = net.split(".")[-1]
        lines += [f"let {name} = v({net})", f"print {name}"]
    lines += ["ac dec 40 1k 10g", "let t = -v(vbp) / v(mrlg)", "let tr = real(t)", "let ti = imag(t)",
              "wrdata loop.txt tr ti", "let arep = real(v(xbias.low)[0] / v(mrlg)[0])", "print arep",
              "alter @vinject[acmag] = 0", "alter @iout[acmag] = 1", "ac lin 1 1k 1k",
              "let ro = real(v(vbp))", "print ro", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def read_loop(path):
    """Frequencies and complex loop gains from wrdata's columns (frequency, real, frequency, imaginary)."""
    points = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise StudyError(f"{path}: the line '{line}' does not hold four columns")
        frequency, real, _, imaginary = (float(word) for word in words)
        points.append((frequency, complex(real, imaginary)))
    if len(points) < 2:
        raise StudyError(f"{path} holds no sweep")
    return points


def margin(points):
    """(phase margin in degrees, crossover in Hz, DC gain in dB) of a loop gain sampled over frequency."""
    dc = points[0][1]
    if abs(dc) <= 1:
        raise StudyError("the loop gain is under 1 at the lowest frequency, so it has no crossover")
    phases = unwrapped(points)
    for index in range(1, len(points)):
        before, after = abs(points[index - 1][1]), abs(points[index][1])
        if after <= 1 < before:
            share = math.log(before) / (math.log(before) - math.log(after))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return (math.degrees(phase) + 360) % 360 - 180, between(points, index, share), 20 * math.log10(abs(dc))
    raise StudyError("the loop gain does not fall to 1 within the sweep")


def least(results):
    """The (key, figures) of the least phase margin among results."""
    if not results:
        raise StudyError("no result to compare")
    return min(results.items(), key=lambda item: item[1][0])


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        (models() / ".spiceinit").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$PDK", "ihp-sg13g2"))
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode or re.search(r"^\s*error", output, re.I | re.M):
        raise StudyError(f"ngspice failed in {folder}")
    return output


def netlists(folder):
    bias = (folder / "mcml_bias.spice").read_text()
    buffer = (folder / "mcml_buf.spice").read_text()
    return subcircuit(bias, "mcml_bias"), "\n".join(subcircuit(buffer, "mcml_buf"))


def operating_values(point, sources, runs):
    """Node voltages, the replica's DC gain and the OTA's output resistance of the drawn loop."""
    bias, buffer = sources
    folder = runs / point.label().replace(" ", "_") / "as_drawn_values"
    values = printed(simulate(folder, deck(point, "\n".join([*edit(bias, "as drawn", {}), buffer]), "ac")))
    missing = {"vbp", "low", "ref", "a1", "a2", "vddf", "vbn", "arep", "ro"} - set(values)
    if missing:
        raise StudyError(f"{folder}: the drawn run printed no {', '.join(sorted(missing))}")
    values["vdd"] = CORNERS[point.corner]
    return values


def study_point(point, variant, sources, values, runs, transient):
    bias, buffer = sources
    folder = runs / point.label().replace(" ", "_") / variant.replace(" ", "_")
    netlist = "\n".join([*edit(bias, variant, values), buffer])
    simulate(folder, deck(point, netlist, "ac", values))
    figures = margin(read_loop(folder / "loop.txt"))
    if transient:
        ringing = printed(simulate(folder / "tran", deck(point, netlist, "tran", values))).get("vbp_pp_mv")
        if ringing is None:
            raise StudyError(f"{folder / 'tran'}: no vbp_pp_mv")
        figures = (*figures, ringing)
    return figures


def run_all(points, variants, sources, runs, transient, jobs):
    with ThreadPoolExecutor(jobs) as pool:
        values = dict(zip(points, pool.map(lambda point: operating_values(point, sources, runs), points)))
        work = [(point, variant) for variant in variants for point in points]
        figures = pool.map(lambda job: study_point(job[0], job[1], sources, values[job[0]], runs, transient), work)
        return dict(zip(work, figures))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", type=Path, help="a folder with mcml_bias.spice and mcml_buf.spice, "
                        "as signoff sim leaves in its netlists folder")
    parser.add_argument("--sweep", action="store_true", help="phase margins of the drawn cell over corners, "
                        "temperatures, both ends of the IREF range and gate counts")
    parser.add_argument("--second", action="store_true", help="for a loop that rings at ss, -40 C, 9 uA and no gate: "
                        "the frequency where the opened loop's phase has turned by 180 degrees against the ring's")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    sources = netlists(args.netlists)

    if args.second:
        point = Point("ss", -40, 9e-6, 0)
        bias, buffer = sources
        netlist = "\n".join([*edit(bias, "as drawn", {}), buffer])
        folder = RUNS / "second"
        simulate(folder, deck(point, netlist, "ac"))
        frequency, gain = phase_crossing(read_loop(folder / "loop.txt"))
        ring = printed(simulate(folder / "tran", ringing_deck(point, netlist)))
        if "ring_mhz" not in ring:
            raise StudyError(f"{folder / 'tran'}: VBP does not ring, so there is no frequency to compare")
        print(f"{point.label()}: the opened loop turns by 180 degrees at {frequency / 1e6:.1f} MHz with "
              f"{gain:.1f} dB of gain; the closed loop rings at {ring['ring_mhz']:.1f} MHz, "
              f"{ring['vbp_pp_mv']:.1f} mV peak to peak")
        return 0

    if not args.sweep:
        points = [Point("ss", -40, 9e-6, 0), Point("ss", -40, 9e-6, 1)]
        results = run_all(points, list(TERMS), sources, RUNS / "terms", True, args.jobs)
        print("| term | " + " | ".join(f"{point.label()}: margin deg, crossover MHz, DC dB, VBP p-p mV"
                                        for point in points) + " |")
        for term in TERMS:
            cells = [results[(point, term)] for point in points]
            print(f"| {term} | " + " | ".join(f"{a:.1f}, {b / 1e6:.1f}, {c:.1f}, {d:.2f}" for a, b, c, d in cells) + " |")
        return 0

    points = [Point(corner, temp, iref, gates) for corner in CORNERS for temp in (-40, 25, 125)
              for iref in (9e-6, 11e-6) for gates in (0, 1, 2, 5, 10, 20, 52, 200)]
    results = run_all(points, ["as drawn"], sources, RUNS / "sweep", False, args.jobs)
    mine = {point: results[(point, "as drawn")] for point in points}
    for point, (pm, crossover, dc) in mine.items():
        print(f"{point.label()}: margin {pm:.1f} deg, crossover {crossover / 1e6:.2f} MHz, DC gain {dc:.1f} dB")
    point, (pm, crossover, _) = least(mine)
    print(f"least margin {pm:.1f} deg at {point.label()}, crossover {crossover / 1e6:.1f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
