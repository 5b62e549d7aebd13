"""Candidate gate styles of mcml_buf in the ripple bench, on the extracted cell with the style's devices added."""

import argparse
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ripple_terms import (  # noqa: E402
    Corner, StudyError, check_tools, digest, joined_lines, larger_peak, ngspice, read_figures, spice_init,
)

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ripple.sp"
BIAS = ROOT / "cells" / "mcml_bias" / "mcml_bias.cdl"
RUNS = ROOT / "build" / "study" / "gate_style"
TABLE = ROOT / "build" / "study" / "gate_style.md"

I_TAIL = 20e-6
LIMIT_PCT = 10

POINTS = [
    (Corner(process, f"mos_{process}", vdd, temp), fanout)
    for process, vdd in (("tt", 1.2), ("ss", 1.08))
    for temp in (-40, 125)
    for fanout in (1, 4, 8)
] + [(Corner("ff", "mos_ff", 1.32, -40), 8)]


@dataclass(frozen=True)
class Style:
    """Devices added to every mcml_buf of the bench; sizes are w, l in um and fingers."""

    about: str
    filter: tuple = None
    filter_cap: tuple = None
    tail_cap: tuple = None

    def area(self):
        return sum(size[0] * size[1] for size in (self.filter_cap, self.tail_cap) if size)


STYLES = {
    "today": Style("the extracted cell as drawn"),
    "held tail 6": Style("NMOS gate capacitor from the tail node to VSS", tail_cap=(6, 1, 2)),
    "held tail 12": Style("the same, twice the area", tail_cap=(6, 2, 2)),
    "held tail 24": Style("the same, four times the area", tail_cap=(12, 2, 4)),
    "filter 2/0.13, 36": Style("PMOS from VDD, gate on VSS, and an NMOS gate capacitor on the inner supply",
                               filter=(2, 0.13, 1), filter_cap=(24, 1.5, 6)),
    "filter 1/0.13, 36": Style("the same with half the filter PMOS", filter=(1, 0.13, 1), filter_cap=(24, 1.5, 6)),
    "filter 2/0.13, 72": Style("twice the capacitor", filter=(2, 0.13, 1), filter_cap=(48, 1.5, 12)),
    "filter 1/0.13, 72": Style("half the PMOS, twice the capacitor", filter=(1, 0.13, 1), filter_cap=(48, 1.5, 12)),
    "filter 1/0.13, 54": Style("half the PMOS, one and a half times the capacitor", filter=(1, 0.13, 1),
                               filter_cap=(36, 1.5, 9)),
    "filter 1/0.13, 72, l 3": Style("half the PMOS, twice the capacitor in fingers 3 um long", filter=(1, 0.13, 1),
                                    filter_cap=(24, 3, 6)),
    "filter 1.5/0.13, 72": Style("three quarters of the PMOS, twice the capacitor", filter=(1.5, 0.13, 1),
                                 filter_cap=(48, 1.5, 12)),
    "filter 1.5/0.13, 96": Style("three quarters of the PMOS, 96 um2 of capacitor", filter=(1.5, 0.13, 1),
                                 filter_cap=(64, 1.5, 16)),
    "filter 2/0.13, 144": Style("four times the capacitor", filter=(2, 0.13, 1), filter_cap=(96, 1.5, 24)),
    "filter 2/0.13, 36, held tail 6": Style("filter and held tail together", filter=(2, 0.13, 1),
                                            filter_cap=(24, 1.5, 6), tail_cap=(6, 1, 2)),
}

FIGURES = {"ripple_pct": 2, "transition_pct": 1, "ripple_mean_ua": 1}
DELAYS = {"delay_rise_ps": 1, "delay_fall_ps": 1}
PROBES = {"study_inner_drop": 1, "study_tail_node": 1}
SWITCHED_PCT = 50


@dataclass
class Run:
    corner: Corner
    fanout: int
    style: str
    figures: dict = field(default_factory=dict)
    error: str = ""
    seconds: float = 0.0

    @property
    def folder(self):
        corner = f"{self.corner.name}_{self.corner.temp}"
        return RUNS / self.style.replace(" ", "_").replace("/", "_").replace(",", "") / f"{corner}_fanout_{self.fanout}"


def device(name, model, drain, gate, source, bulk, size):
    w, l, fingers = size
    return f"X{name} {drain} {gate} {source} {bulk} {model} w={w:g}u l={l:g}u ng={fingers}"


def styled_buffer(text, style):
    """The extracted mcml_buf with the style's devices; with a filter the loads' sources move to VDDF."""
    lines = joined_lines(text)
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", "mcml_buf"]]
    if len(starts) != 1:
        raise StudyError(f"{len(starts)} definitions of mcml_buf in the netlist")
    end = next((i for i in range(starts[0], len(lines)) if lines[i].split()[:1] == [".ends"]), None)
    if end is None:
        raise StudyError("mcml_buf has no .ends")

    body = lines[starts[0] + 1 : end]
    added = []
    if style.filter:
        moved = 0
        for index, line in enumerate(body):
            words = line.split()
            if len(words) > 5 and words[5] == "sg13_lv_pmos" and words[2] == "VBP":
                for terminal in (1, 3):
                    if words[terminal] == "VDD":
                        words[terminal] = "VDDF"
                        moved += 1
                body[index] = " ".join(words)
        if moved != 4:
            raise StudyError(f"{moved} load terminals on VDD, not 4")
        added.append(device("MF", "sg13_lv_pmos", "VDDF", "VSS", "VDD", "VDD", style.filter))
        added.append(device("MC", "sg13_lv_nmos", "VSS", "VDDF", "VSS", "VSS", style.filter_cap))
    if style.tail_cap:
        if not any("tail" in line.split()[1:5] for line in body):
            raise StudyError("mcml_buf has no net tail")
        added.append(device("MCT", "sg13_lv_nmos", "VSS", "tail", "VSS", "VSS", style.tail_cap))
    return "\n".join(lines[: starts[0] + 1] + body + added + lines[end:]) + "\n"


def spice_bias(text, style):
    """mcml_bias from its schematic, with the replica's filter as the style's or a short without one."""
    lines = []
    filters = 0
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        if words[0] == "MRF":
            filters += 1
            if style.filter:
                lines.append(device("MRF", "sg13_lv_pmos", "VDDF", "VSS", "VDD", "VDD", style.filter))
            else:
                lines.append("VRF VDDF VDD 0")
            continue
        if words[0].startswith("M"):
            words = ["X" + words[0]] + [word for word in words[1:] if word != "m=1"]
        lines.append(" ".join(words))
    if filters != 1:
        raise StudyError(f"mcml_bias has {filters} replica filters, not 1")
    return "\n".join(lines) + "\n"


def probed(bench):
    """The bench with the inner supply's drop and the tail node at rest printed."""
    lines = bench.splitlines()
    operating = [i for i, line in enumerate(lines) if line.strip().lower() == "op"]
    if len(operating) != 1:
        raise StudyError("the bench has no single op line")
    probes = [
        "let study_inner_drop = v(vddut) - v(xdut.vddf)",
        "let study_tail_node = v(xdut.tail)",
        "print study_inner_drop study_tail_node",
    ]
    return "\n".join(lines[: operating[0] + 1] + probes + lines[operating[0] + 1 :]) + "\n"


def compose(bench, corner, fanout, style):
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
    head = [
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib {corner.section}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd:g}",
        f".param itail={I_TAIL:g}",
        f".param icell_mcml_buf={I_TAIL:g}",
        f".param fanout={fanout}",
        ".include cells.spice",
    ]
    lines = probed(bench).splitlines()
    if not STYLES[style].filter:
        lines = [line.replace("v(xdut.vddf)", "v(vddut)") for line in lines]
    return "\n".join(lines[:1] + head + lines[1:]) + "\n"


def figures_of(log):
    found = read_figures(log, {**FIGURES, **PROBES})
    if found["transition_pct"][0] > SWITCHED_PCT:
        found.update(read_figures(log, DELAYS))
    figures = {name: values[0] for name, values in found.items() if name != "ripple_pct"}
    figures["above"], figures["below"] = found["ripple_pct"]
    return figures


def simulate(run, bench, cells, init):
    start = time.monotonic()
    try:
        log = ngspice(run.folder, compose(bench, run.corner, run.fanout, run.style), cells[run.style], init)
        run.figures = figures_of(log)
    except StudyError as error:
        run.error = str(error)
    run.seconds = time.monotonic() - start
    return run


def table(runs, styles, sources, wall, core_minutes):
    lines = [
        "## Gate styles of mcml_buf in the ripple bench",
        "",
        f"Ripple bench {sources['bench']}, extracted mcml_buf {sources['buffer']}, mcml_bias from its schematic "
        f"{sources['bias']} with the replica's filter as in the style. Every mcml_buf of the bench (driver, cell "
        "under test, fan-out) carries the style's devices. Ripple is the larger peak of the VDD current of the "
        f"cell under test away from I_cell, over I_tail, limit {LIMIT_PCT} %. Drop is VDD less the inner supply "
        "at rest, tail the tail node at rest. Area counts the added capacitors' gates only.",
        "",
    ]
    lines += [f"- {name}: {STYLES[name].about}" for name in styles]
    lines += [
        "",
        "| style | corner | fan-out | above (%) | below (%) | ripple (%) | transition (%) | fall delay (ps) "
        "| rise delay (ps) | drop (mV) | tail node (V) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    summary = []
    for name in styles:
        worst, met, count = 0.0, 0, 0
        for corner, fanout in POINTS:
            run = runs[name, corner.name, corner.temp, fanout]
            where = [name, f"{corner.name} {corner.temp} C", str(fanout)]
            if run.error:
                lines.append("| " + " | ".join(where + ["error"] * 7 + [run.error]) + " |")
                continue
            figures = run.figures
            peak, side = larger_peak(figures["above"], figures["below"])
            count += 1
            met += peak <= LIMIT_PCT
            worst = max(worst, peak)
            delays = [figures.get(key) for key in ("delay_fall_ps", "delay_rise_ps")]
            lines.append("| " + " | ".join(where + [
                f"{figures['above']:.2f}", f"{figures['below']:.2f}", f"{peak:.2f} {side}",
                f"{figures['transition_pct']:.1f}",
                *[f"{delay:.0f}" if delay is not None else "not switched" for delay in delays],
                f"{figures['study_inner_drop'] * 1e3:.1f}", f"{figures['study_tail_node']:.3f}",
            ]) + " |")
        summary.append(f"| {name} | {STYLES[name].area():.0f} | {met} of {count} | {worst:.2f} |")
    lines += ["", "| style | added capacitor (um2) | points met | worst (%) |", "|---|---|---|---|", *summary]
    failed = sum(1 for run in runs.values() if run.error)
    lines += ["", f"{len(runs)} runs, {failed} failed; {wall / 60:.1f} min wall time, {core_minutes:.1f} core-minutes."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/gate_style.py")
    parser.add_argument("--buffer", type=Path, required=True,
                        help="extracted mcml_buf without a filter of its own, such as the layout of commit 2cb575c")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--style", action="append", choices=list(STYLES))
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        check_tools()
        if not args.buffer.is_file():
            raise StudyError(f"no netlist {args.buffer}")
        buffer, bias, bench = args.buffer.read_text(), BIAS.read_text(), BENCH.read_text()
        styles = args.style or list(STYLES)
        cells = {name: spice_bias(bias, STYLES[name]) + styled_buffer(buffer, STYLES[name]) for name in styles}
        init = spice_init()
        for name in styles:
            shutil.rmtree(Run(POINTS[0][0], 0, name).folder.parent, ignore_errors=True)
    except StudyError as error:
        print(f"gate style: error: {error}", file=sys.stderr)
        return 2

    runs = {}
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = []
        for name in styles:
            for corner, fanout in POINTS:
                run = Run(corner, fanout, name)
                runs[name, corner.name, corner.temp, fanout] = run
                futures.append(pool.submit(simulate, run, bench, cells, init))
        for future in futures:
            run = future.result()
            state = f"error: {run.error}" if run.error else f"{run.seconds:.0f} s"
            print(f"{run.style}, {run.corner.name} {run.corner.temp} C, fan-out {run.fanout}: {state}", file=sys.stderr)

    wall = time.monotonic() - start
    core_minutes = sum(run.seconds for run in runs.values()) / 60
    sources = {
        "bench": f"benches/ripple.sp ({digest(bench)})",
        "buffer": f"{args.buffer} ({digest(buffer)})",
        "bias": f"cells/mcml_bias/mcml_bias.cdl ({digest(bias)})",
    }
    text = table(runs, styles, sources, wall, core_minutes)
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(text)
    print(text, end="")
    return 1 if any(run.error for run in runs.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
