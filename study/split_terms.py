"""Misses of mcml_xor2 and mcml_ao21 taken apart, one element of the extracted cell under test made ideal at a time."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ripple_terms import joined_lines  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "study" / "split_terms"
TABLE = ROOT / "build" / "study" / "split_terms.rst"
CONFIG = "signoff/mcml.toml"

I_TAIL_UA = 20.0

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    bench: str
    cell: str
    corner: str
    at: tuple
    variants: tuple
    about: str


SUPPLY_VARIANTS = ("as drawn", "ideal tails", "filter removed", "filter ideal", "ideal VBN", "linear loads")
TRANSITION_VARIANTS = ("as drawn", "linear loads", "filter ideal")

POINTS = {
    "ao21_rest_current": Point("ao21_swing", "mcml_ao21", "tt", (("temp", "125"), ("iref", "1e-05")),
                               SUPPLY_VARIANTS, "ao21_swing at tt, 125 C"),
    "ao21_ripple": Point("ao21_ripple", "mcml_ao21", "tt", (("temp", "-40"), ("fanout", "8"), ("iref", "1e-05")),
                         SUPPLY_VARIANTS, "ao21_ripple at tt, -40 C, fan-out 8"),
    "xor2_transitions": Point("xor2_ripple", "mcml_xor2", "ss", (("temp", "-40"), ("fanout", "8"), ("iref", "1e-05")),
                              TRANSITION_VARIANTS, "xor2_ripple at ss, -40 C, fan-out 8"),
    "ao21_transitions": Point("ao21_ripple", "mcml_ao21", "ss", (("temp", "-40"), ("fanout", "8"), ("iref", "1e-05")),
                              TRANSITION_VARIANTS, "ao21_ripple at ss, -40 C, fan-out 8"),
}

VARIANTS = {
    "as drawn": "the deck and netlists of signoff's run, with the study's probes",
    "ideal tails": "each tail of the cell under test an ideal sink of I_tail",
    "filter removed": "the filter PMOS of the cell under test removed and VDDF tied to VDD",
    "filter ideal": "the filter PMOS of the cell under test replaced by a source of its static drop",
    "ideal VBN": "the bench's VBN net held by an ideal source at the bias cell's value, the bias cell left on its own",
    "linear loads": "the loads of the cell under test replaced by resistors of the same swing, each gate its own",
}
NEEDS_BASELINE = ("filter ideal", "ideal VBN", "linear loads")

# outputs of each gate, by the extraction's net names
GATES = {"mcml_xor2": {"": ("Y", "Y_N")}, "mcml_ao21": {"inner": ("X", "X_N"), "": ("Y", "Y_N")}}
TAIL_NETS = {"mcml_xor2": ("tail",), "mcml_ao21": ("tail1", "tail2")}


@dataclass
class Run:
    point: str
    variant: str
    figures: dict = field(default_factory=dict)
    note: str = ""
    error: str = ""
    seconds: float = 0.0

    @property
    def folder(self):
        return RUNS / self.point / self.variant.replace(" ", "_")


# netlist edits


def subcircuit(lines, cell):
    """First and last line index of cell's definition."""
    starts = [i for i, line in enumerate(lines) if [word.lower() for word in line.split()[:2]] == [".subckt", cell]]
    if len(starts) != 1:
        raise StudyError(f"{len(starts)} definitions of {cell} in the netlist")
    end = next((i for i in range(starts[0], len(lines)) if lines[i].split()[:1] and
                lines[i].split()[0].lower() == ".ends"), None)
    if end is None:
        raise StudyError(f"{cell} has no .ends")
    return starts[0], end


def mos(line):
    """Instance, drain, gate, source and model of a transistor line, or None."""
    words = line.split()
    if len(words) < 6 or words[0][0].upper() not in "XM" or not words[5].startswith("sg13_"):
        return None
    return words[0], words[1], words[2], words[3], words[5]


def edit_cell(text, cell, edit):
    """The netlist with cell's body passed through edit, which returns the new body."""
    lines = joined_lines(text)
    start, end = subcircuit(lines, cell)
    body = edit(lines[start + 1 : end])
    return "\n".join(lines[: start + 1] + body + lines[end:]) + "\n"


def ideal_tails(text, cell, nets):
    def edit(body):
        kept, found = [], set()
        for line in body:
            device = mos(line)
            if device and device[2].upper() == "VBN" and device[4] == "sg13_lv_nmos":
                ends = {device[1].lower(), device[3].lower()}
                tail = ends - {"vss"}
                if "vss" not in ends or len(tail) != 1 or not tail <= set(nets):
                    raise StudyError(f"a VBN device of {cell} is no tail: {line.strip()}")
                found |= tail
                continue
            kept.append(line)
        if found != set(nets):
            raise StudyError(f"tails of {cell} found on {', '.join(sorted(found)) or 'no net'}, not {', '.join(nets)}")
        return [f"Istudy_{net} {net} VSS {{itail}}" for net in nets] + kept

    return edit_cell(text, cell, edit)


def filter_replaced(text, cell, drop):
    """The filter PMOS (gate on VSS, from VDD) replaced by a source holding VDDF drop below VDD."""
    def edit(body):
        kept, nodes = [], set()
        for line in body:
            device = mos(line)
            if device and device[2].upper() == "VSS" and device[4] == "sg13_lv_pmos":
                ends = {device[1], device[3]}
                if "VDD" not in ends or len(ends) != 2:
                    raise StudyError(f"a filter device of {cell} does not run from VDD: {line.strip()}")
                nodes |= ends - {"VDD"}
                continue
            kept.append(line)
        if len(nodes) != 1:
            raise StudyError(f"the filter of {cell} feeds {', '.join(sorted(nodes)) or 'nothing'}")
        return [f"Vstudy_filter VDD {nodes.pop()} {drop:.6g}"] + kept

    return edit_cell(text, cell, edit)


def linear_loads(text, cell, resistances):
    """The PMOS loads (gate on VBP) replaced by one resistor per output, from the node they run from."""
    wanted = {net.upper(): value for net, value in resistances.items()}

    def edit(body):
        kept, outputs, supplies = [], set(), set()
        for line in body:
            device = mos(line)
            if device and device[2].upper() == "VBP" and device[4] == "sg13_lv_pmos":
                ends = [device[1], device[3]]
                output = [end for end in ends if end.upper() in wanted]
                if len(output) != 1:
                    raise StudyError(f"a load of {cell} drives no known output: {line.strip()}")
                outputs.add(output[0])
                supplies.add(next(end for end in ends if end != output[0]))
                continue
            kept.append(line)
        if len(supplies) != 1:
            raise StudyError(f"the loads of {cell} run from {', '.join(sorted(supplies)) or 'nothing'}")
        if {output.upper() for output in outputs} != set(wanted):
            raise StudyError(f"the loads of {cell} drive {', '.join(sorted(outputs))}")
        supply = supplies.pop()
        return [f"Rstudy_{output} {supply} {output} {wanted[output.upper()]:.6g}" for output in sorted(outputs)] + kept

    return edit_cell(text, cell, edit)


def ideal_vbn(deck, value):
    """The bias cell's VBN on a net of its own, and the bench's VBN held by an ideal source."""
    lines = deck.splitlines()
    bias = [i for i, line in enumerate(lines) if line.split()[:1] == ["xbias"]]
    if len(bias) != 1 or lines[bias[0]].split()[2] != "vbn":
        raise StudyError("the deck has no single xbias line with vbn as its second port")
    words = lines[bias[0]].split()
    words[2] = "study_vbn_bias"
    lines[bias[0] : bias[0] + 1] = [" ".join(words), f"vstudy_vbn vbn 0 {value:.6g}"]
    return "\n".join(lines) + "\n"


# probes


def probes(deck, cell, transient):
    """The deck with the study's figures at rest, from its first op, and the supply's peaks before its .endc."""
    lines = deck.splitlines()
    control = next((i for i, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if control is None:
        raise StudyError("the deck has no .control line")
    first = next((i for i in range(control, len(lines)) if lines[i].split()[:1] in (["op"], ["dc"], ["tran"])), None)
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if first is None or len(ends) != 1:
        raise StudyError("the deck has no analysis and single .endc to place the probes")

    # a deck that starts with a sweep gets an op of its own at the sweep's start, for the probes alone
    if lines[first].strip() != "op":
        lines.insert(first, "op")
        ends[0] += 1

    tails = TAIL_NETS[cell]
    rest = [
        "let study_rest_ua = -i(vdut) * 1e6",
        "let study_tail_total_ua = i(vssdut) * 1e6",
        "let study_vbn = v(vbn)",
        "let study_drop = v(vddut) - v(xdut.vddf)",
        "let study_replica_drain = v(xbias.tr)",
        "let study_swing = v(y) - v(y_n)",
    ]
    names = ["study_rest_ua", "study_tail_total_ua", "study_vbn", "study_drop", "study_replica_drain", "study_swing"]
    if "inner" in GATES[cell]:
        rest.append("let study_swing_inner = v(xdut.x) - v(xdut.x_n)")
        names.append("study_swing_inner")
    for index, net in enumerate(tails):
        rest.append(f"let study_tail_drain_{index} = v(xdut.{net})")
        names.append(f"study_tail_drain_{index}")
    rest.append("print " + " ".join(names))

    peaks = ["let study_high_ua = high * 1e6", "let study_low_ua = low * 1e6", "print study_high_ua study_low_ua"]
    end = ends[0]
    closing = peaks if transient else []
    return "\n".join(lines[: first + 1] + rest + lines[first + 1 : end] + closing + lines[end:]) + "\n"


def read_figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        found.setdefault(name, []).append(number)
    return found


def needed(point):
    names = ["study_rest_ua", "study_tail_total_ua", "study_vbn", "study_drop", "study_swing"]
    if POINTS[point].bench.endswith("_ripple"):
        names += ["ripple_pct", "transition_pct", "study_high_ua", "study_low_ua"]
    else:
        names += ["rest_current_pct", "balance_pct"]
    return names


# figures of a run


def over_rest(figures):
    """The supply's peaks above and below the cell's own resting current, in % of I_tail."""
    rest = figures["study_rest_ua"][0]
    return (figures["study_high_ua"][0] - rest) / I_TAIL_UA * 100, (rest - figures["study_low_ua"][0]) / I_TAIL_UA * 100


def least_transitions(cell, values):
    """The least share at the output and, for mcml_ao21, at the inner gate; the deck prints them in turn."""
    if "inner" not in GATES[cell]:
        return min(values), None
    if len(values) % 2:
        raise StudyError(f"{len(values)} transition values, not pairs of output and inner gate")
    return min(values[0::2]), min(values[1::2])


def resistances(cell, figures):
    """Each gate's swing over its tail's share of the cell's VSS current."""
    tails = len(TAIL_NETS[cell])
    current = figures["study_tail_total_ua"][0] * 1e-6 / tails
    found = {}
    for gate, outputs in GATES[cell].items():
        swing = abs(figures["study_swing_inner" if gate else "study_swing"][0])
        if swing < 1e-3 or current <= 0:
            raise StudyError(f"no load resistance from a swing of {swing:g} V and {current:g} A")
        for output in outputs:
            found[output] = swing / current
    return found


# runs


def check_tools():
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            raise StudyError(f"{tool} is not on the path")


def signoff_run(point):
    """signoff's own run of the point: its deck, netlists, .spiceinit and log."""
    spec = POINTS[point]
    out = RUNS / point / "signoff"
    command = ["signoff", "sim", CONFIG, spec.bench, "--corner", spec.corner, "--samples", "0", "-j", "1",
               "--out", str(out)]
    for name, value in spec.at:
        command += ["--at", f"{name}={value}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / "signoff.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    folders = sorted((out / "spec" / spec.bench).glob("*")) if (out / "spec" / spec.bench).is_dir() else []
    if len(folders) != 1 or not (folders[0] / "run.sp").is_file():
        raise StudyError(f"signoff sim left {len(folders)} runs of {spec.bench} for {point}, see signoff.log")
    folder = folders[0]
    return {
        "deck": (folder / "run.sp").read_text(),
        "cells": (folder / "cells.spice").read_text(),
        "init": (out / "spice" / ".spiceinit").read_text(),
        "log": (folder / "run.log").read_text(),
    }


def compose(run, source, baseline):
    spec = POINTS[run.point]
    deck = probes(source["deck"], spec.cell, spec.bench.endswith("_ripple"))
    cells = source["cells"]
    if run.variant == "ideal tails":
        cells = ideal_tails(cells, spec.cell, TAIL_NETS[spec.cell])
    if run.variant == "filter removed":
        cells = filter_replaced(cells, spec.cell, 0.0)
    if run.variant == "filter ideal":
        drop = baseline["study_drop"][0]
        cells = filter_replaced(cells, spec.cell, drop)
        run.note = f"drop {drop * 1e3:.1f} mV"
    if run.variant == "ideal VBN":
        value = baseline["study_vbn"][0]
        deck = ideal_vbn(deck, value)
        run.note = f"VBN {value:.4f} V"
    if run.variant == "linear loads":
        values = resistances(spec.cell, baseline)
        cells = linear_loads(cells, spec.cell, values)
        run.note = ", ".join(f"{output} {value / 1e3:.2f} kohm" for output, value in values.items())
    return deck, cells


def simulate(run, source, baseline=None):
    start = time.monotonic()
    try:
        deck, cells = compose(run, source, baseline)
        if run.folder.exists():
            shutil.rmtree(run.folder)
        run.folder.mkdir(parents=True)
        (run.folder / "run.sp").write_text(deck)
        (run.folder / "cells.spice").write_text(cells)
        (run.folder / ".spiceinit").write_text(source["init"])
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run.folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
        log = result.stdout + result.stderr
        (run.folder / "run.log").write_text(log)
        if result.returncode != 0:
            raise StudyError(f"ngspice exited with {result.returncode}")
        figures = read_figures(log)
        names = needed(run.point)
        missing = [name for name in names if name not in figures]
        if missing:
            raise StudyError("not printed: " + ", ".join(missing))
        bad = [name for name in names if not all(map(math.isfinite, figures[name]))]
        if bad:
            raise StudyError("not finite: " + ", ".join(bad))
        run.figures = figures
    except StudyError as error:
        run.error = str(error)
    run.seconds = time.monotonic() - start
    return run


# table


def point_rows(point, runs):
    spec = POINTS[point]
    rows = []
    for variant in spec.variants:
        run = runs[point, variant]
        if run.error:
            rows.append([variant, f"error: {run.error}"])
            continue
        figures = run.figures
        if spec.bench.endswith("_swing"):
            row = [variant, f"{max(figures['rest_current_pct']):.2f}",
                   f"{figures['study_rest_ua'][0]:.3f}",
                   " / ".join(f"{value:.4f}" for name, values in figures.items()
                              if name.startswith("study_tail_drain_") for value in values),
                   f"{figures['study_replica_drain'][0]:.4f}"]
        else:
            above, below = figures["ripple_pct"]
            own_above, own_below = over_rest(figures)
            output, inner = least_transitions(spec.cell, figures["transition_pct"])
            least = f"{output:.1f}" + (f" / {inner:.1f}" if inner is not None else "")
            row = [variant, f"{above:.2f} / {below:.2f}", f"{own_above:.2f} / {own_below:.2f}",
                   f"{figures['study_rest_ua'][0]:.3f}", least]
        rows.append(row + [run.note])
    header = (["variant", "worst rest_current_pct (%)", "rest at the first state (uA)", "tail drains (V)",
               "replica tail drain (V)", "note"]
              if spec.bench.endswith("_swing") else
              ["variant", "above / below I_cell (%)", "above / below own rest (%)", "rest (uA)",
               "least transition, output" + (" / inner" if "inner" in GATES[spec.cell] else "") + " (%)", "note"])
    return header, rows


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def variant_blocked(run, baseline):
    return run.variant in NEEDS_BASELINE and bool(baseline.error)


def main(argv=None):
    epilog = "variants: " + "; ".join(f"{name}: {about}" for name, about in VARIANTS.items())
    parser = argparse.ArgumentParser(prog="python3 study/split_terms.py", description=__doc__, epilog=epilog)
    parser.add_argument("points", nargs="*", metavar="POINT", help=", ".join(POINTS))
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    unknown = [point for point in args.points if point not in POINTS]
    if unknown:
        parser.error("unknown points: " + ", ".join(unknown))
    points = args.points or list(POINTS)

    start = time.monotonic()
    check_tools()
    RUNS.mkdir(parents=True, exist_ok=True)
    runs = {}
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        sources = dict(zip(points, pool.map(signoff_run, points)))

        first = {point: Run(point, "as drawn") for point in points}
        for run in pool.map(lambda run: simulate(run, sources[run.point]), first.values()):
            runs[run.point, run.variant] = run
            print(f"{run.point}, {run.variant}: {run.error or f'{run.seconds:.0f} s'}", file=sys.stderr)

        later = [Run(point, variant) for point in points for variant in POINTS[point].variants if variant != "as drawn"]
        for run in later:
            if variant_blocked(run, first[run.point]):
                run.error = "no baseline to derive it from"
        remaining = [run for run in later if not run.error]
        for run in pool.map(lambda run: simulate(run, sources[run.point], first[run.point].figures), remaining):
            print(f"{run.point}, {run.variant}: {run.error or f'{run.seconds:.0f} s'}", file=sys.stderr)
        for run in later:
            runs[run.point, run.variant] = run

    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    core_minutes = (usage.ru_utime + usage.ru_stime) / 60
    parts = []
    for point in points:
        reference = read_figures(sources[point]["log"])
        header, rows = point_rows(point, runs)
        parts.append(list_table(POINTS[point].about, header, rows))
        figure = "rest_current_pct" if POINTS[point].bench.endswith("_swing") else "transition_pct"
        values = reference.get(figure, [])
        if values:
            parts.append(f"signoff's own run: {figure} {min(values):.3f} to {max(values):.3f}, "
                         f"ripple_pct {', '.join(f'{value:.3f}' for value in reference.get('ripple_pct', []))}\n")
    count = len(runs) + len(points)
    parts.append(f"{count} runs ({len(points)} of them signoff's own), {wall / 60:.1f} min wall time, "
                 f"{core_minutes:.1f} CPU minutes of child processes.\n")
    text = "\n".join(parts)
    TABLE.write_text(text)
    print(text, end="")
    return 1 if any(run.error for run in runs.values()) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"split terms: error: {error}", file=sys.stderr)
        sys.exit(1)
