"""Supply-current ripple of mcml_buf in the ripple bench, taken apart term by term."""

import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ripple.sp"
NETLISTS = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "study" / "ripple_terms"
TABLE = ROOT / "build" / "study" / "ripple_terms.md"
KIT = "ihp-sg13g2"
CELLS = ("mcml_bias", "mcml_buf")

I_TAIL = 20e-6
LIMIT_PCT = 10
HOLD_PF = 10
FANOUTS = (1, 4, 8)

# the levels are read at the end of a half period, where the bench reads its output
HIGH_AT = "25.9n"
LOW_AT = "19.9n"
EDGES = 3

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: int


CORNERS = (Corner("tt", "mos_tt", 1.2, 25), Corner("ss", "mos_ss", 1.08, 125))

VARIANTS = {
    "baseline": "the bench as it stands",
    "loads": "in every mcml_buf of the bench (driver, cell under test and fan-out), the two PMOS loads "
    "(gate on VBP) replaced by linear resistors from VDD to Y and to Y_N; R is the static swing over the tail "
    "current of the cell under test at the baseline's operating point",
    "own loads": "the same in the cell under test alone, as a copy of mcml_buf that only xdut instantiates",
    "driven tails": f"the tail node of the fan-out load gates (xload.tail) held by {HOLD_PF} pF to ground",
    "own tail": f"the tail node of the cell under test (xdut.tail) held by {HOLD_PF} pF to ground",
    "driver": "xdrv replaced by ideal linear ramps on d and d_n with the high and low levels and the 10 to "
    "90 % edge times of the baseline's d and d_n, each edge centred on the baseline's crossing of d and d_n",
    "both tails": "driven tails and own tail together",
    "pins only": "every extracted wire capacitance of mcml_buf removed but the Metal2 pins' own, from the kit's "
    "Magic extraction rules: {pair:.2f} fF between the two pins of a pair and {ground:.2f} fF from each pin to VSS",
}

# pins of the template and Metal2 coefficients of ihp-sg13g2-extract.tech (aF/um, aF/um2)
PIN_LENGTH = 5.46 - 2.10
PIN_WIDTH = 0.20
PIN_GAP = 0.48 - PIN_WIDTH
METAL2_SIDEWALL = (40.981, -0.033)
METAL2_FRINGE = 34.798
METAL2_AREA = 18.180


def pin_capacitances():
    """Between the two pins of a pair, and from one pin to the substrate on its free side, in F."""
    pair = METAL2_SIDEWALL[0] / (PIN_GAP + METAL2_SIDEWALL[1]) * PIN_LENGTH * 1e-18
    ground = (METAL2_FRINGE * PIN_LENGTH + METAL2_AREA * PIN_LENGTH * PIN_WIDTH) * 1e-18
    return pair, ground


def pins_only(text, cell="mcml_buf"):
    """The netlist with the wire capacitors of cell replaced by those of its pins alone."""
    lines = joined_lines(text)
    start = next((i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise StudyError(f"no definition of {cell} in the netlist")
    end = next(i for i in range(start, len(lines)) if lines[i].split()[:1] == [".ends"])
    kept = [line for line in lines[start + 1 : end] if not line.split()[:1] or not line.split()[0].upper().startswith("C")]
    pair, ground = pin_capacitances()
    pins = [f"Cpin_pair_a A A_N {pair:.4g}", f"Cpin_pair_y Y Y_N {pair:.4g}"]
    pins += [f"Cpin_{net} {net} VSS {ground:.4g}" for net in ("A", "A_N", "Y", "Y_N")]
    return "\n".join(lines[: start + 1] + kept + pins + lines[end:]) + "\n"
NEEDS_BASELINE = ("loads", "own loads", "driver")

BENCH_FIGURES = {"ripple_pct": 2, "transition_pct": 1, "ripple_mean_ua": 1}
DELAY_FIGURES = {"delay_rise_ps": 1, "delay_fall_ps": 1}
SWITCHED_PCT = 50
LEVELS = ("study_d_high", "study_d_low", "study_dn_high", "study_dn_low")
CROSSINGS = tuple(f"study_cross_{edge}_{count}_ns" for edge in ("rise", "fall") for count in range(1, EDGES + 1))
PROBE_FIGURES = dict.fromkeys(
    ("study_static_swing", "study_tail_ua", *LEVELS, "study_edge_rise_ps", "study_edge_fall_ps", *CROSSINGS), 1
)


class StudyError(Exception):
    pass


@dataclass
class Run:
    corner: Corner
    fanout: int
    variant: str
    figures: dict = field(default_factory=dict)
    error: str = ""
    seconds: float = 0.0
    note: str = ""

    @property
    def folder(self):
        return RUNS / f"{self.corner.name}_fanout_{self.fanout}" / self.variant.replace(" ", "_")


# post-processing


def read_figures(text, counts):
    """The values printed under each name, as many as counts asks for."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in counts:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise StudyError(f"{name} is printed as {value!r}, not a number") from None
        if not math.isfinite(number):
            raise StudyError(f"{name} is printed as {value}")
        found.setdefault(name, []).append(number)

    missing = [name for name in counts if name not in found]
    if missing:
        raise StudyError("not printed: " + ", ".join(missing))
    for name, count in counts.items():
        if len(found[name]) != count:
            raise StudyError(f"{name} is printed {len(found[name])} times, not {count}")
    return found


def run_figures(text):
    """Every figure a run must print; the bench prints its delays only where the output switched."""
    figures = read_figures(text, {**BENCH_FIGURES, **PROBE_FIGURES})
    if figures["transition_pct"][0] > SWITCHED_PCT:
        figures.update(read_figures(text, DELAY_FIGURES))
    return {
        "above": figures["ripple_pct"][0],
        "below": figures["ripple_pct"][1],
        **{name: values[0] for name, values in figures.items() if name != "ripple_pct"},
    }


def larger_peak(above, below):
    if above >= below:
        return above, "above"
    return below, "below"


def load_resistance(figures):
    swing = abs(figures["study_static_swing"])
    tail = figures["study_tail_ua"] * 1e-6
    if swing < 1e-3 or tail <= 0:
        raise StudyError(f"no load resistance from a swing of {swing:g} V and a tail of {tail:g} A")
    return swing / tail


# deck composition


def joined_lines(text):
    """Netlist lines with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def replace_loads(text, resistance, cell="mcml_buf"):
    """The netlist with the PMOS loads of cell, gate on VBP, replaced by one resistor per output."""
    lines = joined_lines(text)
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise StudyError(f"{len(starts)} definitions of {cell} in the netlist")
    start = starts[0]
    end = next((i for i in range(start, len(lines)) if lines[i].split()[:1] == [".ends"]), None)
    if end is None:
        raise StudyError(f"{cell} has no .ends")

    pins = {pin.upper(): pin for pin in lines[start].split()[2:] if "=" not in pin}
    for pin in ("VDD", "VBP", "Y", "Y_N"):
        if pin not in pins:
            raise StudyError(f"{cell} has no pin {pin}")
    supply = pins["VDD"].upper()

    kept = []
    outputs = []
    for line in lines[start + 1 : end]:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] != "sg13_lv_pmos":
            kept.append(line)
            continue
        drain, gate, source = (word.upper() for word in words[1:4])
        if gate != pins["VBP"].upper():
            kept.append(line)
            continue
        if supply not in (drain, source) or drain == source:
            raise StudyError(f"load {words[0]} of {cell} does not run from VDD: {line.strip()}")
        output = words[1] if drain != supply else words[3]
        if output.upper() not in (name.upper() for name in outputs):
            outputs.append(output)

    if sorted(name.upper() for name in outputs) != ["Y", "Y_N"]:
        raise StudyError(f"the loads of {cell} drive {', '.join(outputs) or 'nothing'}, not Y and Y_N")
    resistors = [f"Rload_{output} {pins['VDD']} {output} {resistance:.6g}" for output in outputs]
    return "\n".join(lines[: start + 1] + resistors + kept + lines[end:]) + "\n"


def own_copy(text, resistance, cell="mcml_buf", copy="mcml_buf_own"):
    """A copy of cell under the name copy with its loads replaced, to be added to the netlist."""
    lines = joined_lines(replace_loads(text, resistance, cell))
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    end = next(i for i in range(start, len(lines)) if lines[i].split()[:1] == [".ends"])
    block = lines[start : end + 1]
    block[0] = block[0].replace(cell, copy, 1)
    block[-1] = f".ends {copy}"
    return "\n".join(block) + "\n"


def ramp_sources(baseline):
    """Ideal ramps on d and d_n, each edge centred on the baseline's crossing."""
    length = {
        "rise": baseline["study_edge_rise_ps"] * 1e-12 / 0.8,
        "fall": baseline["study_edge_fall_ps"] * 1e-12 / 0.8,
    }
    edges = sorted(
        (baseline[f"study_cross_{edge}_{count}_ns"] * 1e-9, edge)
        for edge in ("rise", "fall")
        for count in range(1, EDGES + 1)
    )
    levels = {
        "d": (baseline["study_d_high"], baseline["study_d_low"]),
        "d_n": (baseline["study_dn_low"], baseline["study_dn_high"]),
    }

    sources = []
    for node, (high, low) in levels.items():
        points = [(0.0, high)]
        for centre, edge in edges:
            start, stop = centre - length[edge] / 2, centre + length[edge] / 2
            if start <= points[-1][0]:
                raise StudyError(f"the ramps of d overlap at {centre * 1e9:.3f} ns")
            before, after = (low, high) if edge == "rise" else (high, low)
            points += [(start, before), (stop, after)]
        text = " ".join(f"{moment * 1e12:.3f}p {value:.6f}" for moment, value in points)
        sources.append(f"vramp_{node} {node} 0 pwl({text})")
    return sources


def probes(body):
    """The bench with the study's own figures added; they change none of the bench's figures."""
    operating = [i for i, line in enumerate(body) if line.strip().lower() == "op"]
    ends = [i for i, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(operating) != 1 or len(ends) != 1:
        raise StudyError("the bench has no single op line and .endc to place the study's probes")

    at_rest = [
        "let study_static_swing = v(y) - v(y_n)",
        "let study_tail_ua = -i(vdut) * 1e6",
        "print study_static_swing study_tail_ua",
    ]
    driven = [
        "* driver levels, edges and crossings",
        "let study_input = v(d) - v(d_n)",
        f"meas tran probe_d_high find v(d) at={HIGH_AT}",
        f"meas tran probe_d_low find v(d) at={LOW_AT}",
        f"meas tran probe_dn_high find v(d_n) at={LOW_AT}",
        f"meas tran probe_dn_low find v(d_n) at={HIGH_AT}",
        "let study_d_high = probe_d_high",
        "let study_d_low = probe_d_low",
        "let study_dn_high = probe_dn_high",
        "let study_dn_low = probe_dn_low",
        "let study_top = probe_d_high - probe_dn_low",
        "let study_bottom = probe_d_low - probe_dn_high",
        "let study_level_10 = study_bottom + 0.1 * (study_top - study_bottom)",
        "let study_level_50 = study_bottom + 0.5 * (study_top - study_bottom)",
        "let study_level_90 = study_bottom + 0.9 * (study_top - study_bottom)",
        "meas tran probe_rise trig study_input val=$&study_level_10 rise=2 targ study_input val=$&study_level_90 rise=2",
        "meas tran probe_fall trig study_input val=$&study_level_90 fall=2 targ study_input val=$&study_level_10 fall=2",
        "let study_edge_rise_ps = probe_rise * 1e12",
        "let study_edge_fall_ps = probe_fall * 1e12",
    ]
    for name in CROSSINGS:
        edge, count = name.split("_")[2:4]
        driven += [
            f"meas tran probe_{edge}_{count} when study_input=$&study_level_50 {edge}={count}",
            f"let {name} = probe_{edge}_{count} * 1e9",
        ]
    driven.append("print " + " ".join([*LEVELS, "study_edge_rise_ps", "study_edge_fall_ps", *CROSSINGS]))

    end = ends[0]
    return body[: operating[0] + 1] + at_rest + body[operating[0] + 1 : end] + driven + body[end:]


def compose(bench, netlist, corner, fanout, variant, baseline=None):
    """run.sp and cells.spice of one run, and a note on what was derived for it."""
    lines = bench.splitlines()
    body = probes(lines[1:])
    cells = netlist
    note = ""

    if variant == "loads":
        resistance = load_resistance(baseline)
        cells = replace_loads(netlist, resistance)
        note = f"R = {resistance / 1e3:.2f} kohm"
    if variant == "own loads":
        resistance = load_resistance(baseline)
        cells = netlist + own_copy(netlist, resistance)
        duts = [i for i, line in enumerate(body) if line.split()[:1] == ["xdut"]]
        if len(duts) != 1 or body[duts[0]].split()[-1] != "mcml_buf":
            raise StudyError("the bench has no single xdut line ending in mcml_buf")
        body[duts[0]] = body[duts[0]].rsplit(None, 1)[0] + " mcml_buf_own"
        note = f"R = {resistance / 1e3:.2f} kohm"
    if variant == "pins only":
        cells = pins_only(netlist)
    held = {"driven tails": ["xload"], "own tail": ["xdut"], "both tails": ["xload", "xdut"]}.get(variant, [])
    if held:
        control = next((i for i, line in enumerate(body) if line.strip().lower() == ".control"), None)
        if control is None:
            raise StudyError("the bench has no .control line")
        body[control:control] = [f"chold_{instance} {instance}.tail 0 {HOLD_PF}p" for instance in held]
    if variant == "driver":
        drivers = [i for i, line in enumerate(body) if line.split()[:1] == ["xdrv"]]
        if len(drivers) != 1:
            raise StudyError(f"{len(drivers)} xdrv lines in the bench")
        body[drivers[0] : drivers[0] + 1] = ramp_sources(baseline)
        note = (
            f"edges {baseline['study_edge_rise_ps']:.1f} / {baseline['study_edge_fall_ps']:.1f} ps, "
            f"d {baseline['study_d_high']:.3f} / {baseline['study_d_low']:.3f} V, "
            f"d_n {baseline['study_dn_high']:.3f} / {baseline['study_dn_low']:.3f} V"
        )

    kit = os.environ["PDK_ROOT"] + "/" + KIT
    head = [
        lines[0],
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib {corner.section}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd:g}",
        f".param itail={I_TAIL:g}",
        f".param icell_mcml_buf={I_TAIL:g}",
        f".param fanout={fanout}",
        ".include cells.spice",
    ]
    return "\n".join(head + body) + "\n", cells, note


def spice_init():
    root = os.environ["PDK_ROOT"]
    text = Path(root, KIT, "libs.tech", "ngspice", ".spiceinit").read_text()
    lines = []
    for line in text.splitlines():
        if line.split()[:1] != ["osdi"]:
            continue
        path = line.split(None, 1)[1].strip().strip("'\"")
        lines.append("osdi " + path.replace("$PDK_ROOT", root).replace("$PDK", KIT))
    if len(lines) != 4:
        raise StudyError(f"the kit's .spiceinit has {len(lines)} osdi lines, not 4")
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


# runs


def check_tools():
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on the path")


def ngspice(folder, deck, cells, init):
    """Runs deck in a new folder beside cells.spice and the kit's .spiceinit; returns the log."""
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    (folder / ".spiceinit").write_text(init)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"],
        cwd=folder,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"ngspice exited with {result.returncode}")
    return log


def simulate(run, bench, netlist, init, baseline=None):
    start = time.monotonic()
    try:
        deck, cells, run.note = compose(bench, netlist, run.corner, run.fanout, run.variant, baseline)
        log = ngspice(run.folder, deck, cells, init)
        run.figures = run_figures(log)
    except StudyError as error:
        run.error = str(error)
    run.seconds = time.monotonic() - start
    return run


def run_all(points, variants, bench, netlist, init, jobs):
    runs = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = set()

        def submit(corner, fanout, variant, baseline=None):
            run = Run(corner, fanout, variant)
            runs[corner.name, fanout, variant] = run
            pending.add(pool.submit(simulate, run, bench, netlist, init, baseline))

        for corner, fanout in points:
            submit(corner, fanout, "baseline")
        for corner, fanout in points:
            for variant in variants:
                if variant != "baseline" and variant not in NEEDS_BASELINE:
                    submit(corner, fanout, variant)

        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                run = future.result()
                state = f"error: {run.error}" if run.error else f"{run.seconds:.0f} s"
                print(f"{run.corner.name} fan-out {run.fanout} {run.variant}: {state}", file=sys.stderr)
                if run.variant != "baseline":
                    continue
                for variant in variants:
                    if variant not in NEEDS_BASELINE:
                        continue
                    if run.error:
                        runs[run.corner.name, run.fanout, variant] = Run(
                            run.corner, run.fanout, variant, error="no baseline to derive it from"
                        )
                    else:
                        submit(run.corner, run.fanout, variant, run.figures)
    return runs


# table


def number(value, digits):
    return f"{value:.{digits}f}"


def table(runs, points, variants, sources, wall, core_minutes):
    lines = [
        "## Ripple of mcml_buf, term by term",
        "",
        f"Ripple bench {sources['bench']}, netlists {sources['netlists']}. I_cell = I_tail = 20 uA; "
        f"ripple is the peak deviation of the VDD current of xdut from I_cell, over I_tail, limit {LIMIT_PCT} %. "
        "Change is the larger peak of the variant less that of the baseline, in points of I_tail. "
        "Transition is the swing each half period ends with, over the static swing. "
        "The note gives R of the loads variant, and the edge times (10 to 90 % of d - d_n, rise / fall) and "
        "levels (high / low) that the driver variant takes from the baseline at the same corner and fan-out.",
        "",
        "Each variant replaces one element of the bench by an ideal one:",
        "",
    ]
    pair, ground = pin_capacitances()
    lines += [f"- {variant}: " + VARIANTS[variant].format(pair=pair * 1e15, ground=ground * 1e15) for variant in variants]
    lines += [
        "",
        "| corner | fan-out | variant | above I_cell (%) | below I_cell (%) | larger peak (%) | change (points) "
        "| transition (%) | fall delay (ps) | note |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]

    for corner, fanout in points:
        baseline = runs[corner.name, fanout, "baseline"]
        for variant in variants:
            run = runs[corner.name, fanout, variant]
            where = [f"{corner.name} {corner.temp} C", str(fanout), variant]
            if run.error:
                cells = ["error"] * 6 + [f"{run.error} ({run.folder.relative_to(ROOT)})"]
            else:
                figures = run.figures
                peak, side = larger_peak(figures["above"], figures["below"])
                if baseline.error:
                    change = "no baseline"
                else:
                    change = f"{peak - larger_peak(baseline.figures['above'], baseline.figures['below'])[0]:+.2f}"
                delay = figures.get("delay_fall_ps")
                cells = [
                    number(figures["above"], 2),
                    number(figures["below"], 2),
                    f"{peak:.2f} {side}",
                    change,
                    number(figures["transition_pct"], 1),
                    number(delay, 0) if delay is not None else "not switched",
                    run.note,
                ]
            lines.append("| " + " | ".join(where + cells) + " |")

    count = len(runs)
    failed = sum(1 for run in runs.values() if run.error)
    lines += [
        "",
        f"{count} runs, {failed} failed; {wall / 60:.1f} min wall time, {core_minutes:.1f} core-minutes.",
    ]
    return "\n".join(lines) + "\n"


# netlists and main


def digest(text):
    return hashlib.sha1(text.encode()).hexdigest()[:10]


def read_netlists(folder, default):
    paths = [folder / f"{cell}.spice" for cell in CELLS]
    if default and not all(path.is_file() for path in paths):
        print("extracting mcml_buf and mcml_bias", file=sys.stderr)
        subprocess.run(["signoff", "extract", "signoff/mcml.toml", "mcml_buf", "mcml_bias"], cwd=ROOT, check=False)
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise StudyError("no netlist " + ", ".join(missing))
    return {path.name: path.read_text() for path in paths}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/ripple_terms.py")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--netlists", type=Path, help="folder of mcml_bias.spice and mcml_buf.spice")
    parser.add_argument("--corner", action="append", choices=[corner.name for corner in CORNERS])
    parser.add_argument("--fanout", action="append", type=int, choices=FANOUTS)
    parser.add_argument("--variant", action="append", choices=list(VARIANTS))
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        check_tools()
        folder = (args.netlists or NETLISTS).resolve()
        netlists = read_netlists(folder, args.netlists is None)
        bench = BENCH.read_text()
        init = spice_init()

        # copy the inputs first, since the netlists are rewritten by other builds while the study runs
        if RUNS.exists():
            shutil.rmtree(RUNS)
        (RUNS / "netlists").mkdir(parents=True)
        for name, text in netlists.items():
            (RUNS / "netlists" / name).write_text(text)
        (RUNS / "ripple.sp").write_text(bench)
    except StudyError as error:
        print(f"ripple terms: error: {error}", file=sys.stderr)
        return 2

    netlist = "".join(netlists[f"{cell}.spice"] for cell in CELLS)
    corners = [corner for corner in CORNERS if not args.corner or corner.name in args.corner]
    fanouts = [fanout for fanout in FANOUTS if not args.fanout or fanout in args.fanout]
    points = [(corner, fanout) for corner in corners for fanout in fanouts]
    variants = [
        variant for variant in VARIANTS if variant == "baseline" or not args.variant or variant in args.variant
    ]

    runs = run_all(points, variants, bench, netlist, init, max(1, args.jobs))

    wall = time.monotonic() - start
    core_minutes = sum(run.seconds for run in runs.values()) / 60
    named = str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)
    sources = {
        "bench": f"benches/ripple.sp ({digest(bench)})",
        "netlists": named + " (" + ", ".join(f"{name} {digest(text)}" for name, text in netlists.items()) + ")",
    }
    text = table(runs, points, variants, sources, wall, core_minutes)
    TABLE.write_text(text)
    print(text, end="")
    print(f"ripple terms: {wall / 60:.1f} min wall time, {core_minutes:.1f} core-minutes", file=sys.stderr)
    return 1 if any(run.error for run in runs.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
