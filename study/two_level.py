"""Two-level and summing prototypes of mcml_and2 and mcml_xor2 behind the in-cell supply filter, in a ripple testbench."""

import argparse
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gate_style import Style, device, spice_bias, styled_buffer  # noqa: E402
from ripple_terms import (  # noqa: E402
    Corner, StudyError, check_tools, digest, joined_lines, ngspice, read_figures, spice_init,
)

ROOT = Path(__file__).resolve().parent.parent
BIAS = ROOT / "cells" / "mcml_bias" / "mcml_bias.cdl"
RUNS = ROOT / "build" / "study" / "two_level"
TABLE = ROOT / "build" / "study" / "two_level.md"

I_TAIL = 20e-6
LIMIT_PCT = 10
MAX_SIMULATORS = 3

CORNERS = (Corner("tt", "mos_tt", 1.2, 25), Corner("ss", "mos_ss", 1.08, 125), Corner("ss", "mos_ss", 1.08, -40))
FANOUTS = (4, 1, 8)

# schematic sizes as w, l in um and fingers; a current source's share of I_tail goes with its width
TAIL = (6, 3, 2)
PAIR = (1.8, 0.13, 4)
LOAD = (1.2, 0.5, 2)


@dataclass(frozen=True)
class Filter:
    """Sizes for 20 uA of cell current, scaled with the cell's stated current."""

    pmos: tuple = (1, 0.13, 1)
    cap: tuple = (24, 3, 6)

    def scaled(self, units):
        def grow(size):
            w, l, fingers = size
            return (round(w * units, 3), l, max(1, math.ceil(fingers * units - 1e-9)))

        return grow(self.pmos), grow(self.cap)


@dataclass(frozen=True)
class Topology:
    about: str
    function: str
    shift_tail: tuple = (3.9, 3, 1)
    shift_sink: tuple = (3.9, 3, 1)
    shift_load: tuple = LOAD
    keep_alive: tuple = None
    sum_load: tuple = (1.5, 0.5, 2)
    restore_pair: tuple = PAIR
    filtered: bool = True
    fanouts: tuple = FANOUTS


TOPOLOGIES = {
    "and2 series": Topology(
        "series-gated, A below through the shifter, dummy B pair on the A_N branch, no keep-alive", "and2"),
    "and2 series kept": Topology(
        "the same with keep-alive sinks on both upper common-source nodes, balanced on Y and Y_N", "and2",
        keep_alive=(0.3, 3, 1)),
    "xor2 series": Topology("series-gated, A below through the shifter, no keep-alive", "xor2"),
    "xor2 series kept": Topology(
        "the same with keep-alive sinks on both upper common-source nodes", "xor2", keep_alive=(0.3, 3, 1)),
    "xor2 series small shift": Topology(
        "xor2 series kept with half the shifter's sinks, for a shift near 0.12 V", "xor2", keep_alive=(0.3, 3, 1),
        shift_sink=(1.95, 3, 1), fanouts=(4,)),
    "and2 summing": Topology(
        "single level, pairs A and B with their own 10 uA tails and a 10 uA offset summing into shared "
        "loads, then a restoring pair with a 20 uA tail", "and2_sum"),
    "xor2 series kept unfiltered": Topology(
        "xor2 series kept with no filter in any gate of the testbench", "xor2", keep_alive=(0.3, 3, 1),
        filtered=False, fanouts=(4,)),
    "and2 summing unfiltered": Topology("and2 summing with no filter in any gate of the testbench", "and2_sum",
                                        filtered=False, fanouts=(4,)),
}


def units_of(size):
    """Share of I_tail that a VBN-gated source of this size carries, by width at the tail's length."""
    w, l, _ = size
    if l != TAIL[1]:
        raise StudyError(f"a current source of length {l} um is not scaled from the tail")
    return w / TAIL[0]


# cell under test


class Cell:
    def __init__(self, name):
        self.name = name
        self.lines = []
        self.pairs = []
        self.sources = []
        self.gate_area = 0.0

    def nmos(self, name, drain, gate, source, size):
        self.lines.append(device(name, "sg13_lv_nmos", drain, gate, source, "VSS", size))
        self.gate_area += size[0] * size[1]

    def pmos(self, name, drain, gate, source, size):
        self.lines.append(device(name, "sg13_lv_pmos", drain, gate, source, "VDD", size))
        self.gate_area += size[0] * size[1]

    def source(self, name, node, size):
        self.nmos(name, node, "VBN", "VSS", size)
        self.sources.append(size)

    def pair(self, name, positive, negative, drain_positive, drain_negative, common, size=PAIR):
        """Gate positive pulls drain_positive, as A pulls Y_N in mcml_buf."""
        self.nmos(f"{name}P", drain_positive, positive, common, size)
        self.nmos(f"{name}N", drain_negative, negative, common, size)
        self.pairs.append({"A": positive, "A_N": negative, "Y_N": drain_positive, "Y": drain_negative, "tail": common})

    def units(self):
        return sum(units_of(size) for size in self.sources)


def shifter(cell, topology):
    """A and A_N copied by a pair whose loads also carry a fixed sink each, which sets the shift."""
    cell.source("MST", "shift_tail", topology.shift_tail)
    cell.pair("MS", "A", "A_N", "AS_N", "AS", "shift_tail")
    cell.pmos("MSLA", "AS_N", "VBP", "VDDF", topology.shift_load)
    cell.pmos("MSLB", "AS", "VBP", "VDDF", topology.shift_load)
    cell.source("MSKA", "AS_N", topology.shift_sink)
    cell.source("MSKB", "AS", topology.shift_sink)


def loads(cell, positive="Y", negative="Y_N", size=LOAD):
    cell.pmos("MLA", negative, "VBP", "VDDF", size)
    cell.pmos("MLB", positive, "VBP", "VDDF", size)


def and2_series(cell, topology):
    shifter(cell, topology)
    cell.source("MT", "tail", TAIL)
    cell.pair("MA", "AS", "AS_N", "S1", "S2", "tail")
    cell.pair("MB", "B", "B_N", "Y_N", "Y", "S1")
    cell.pair("MD", "B", "B_N", "Y", "Y", "S2")
    if topology.keep_alive:
        # the dummy's keep-alive always ends on Y and the upper pair's follows B, so a crossed pair and a
        # sink on Y_N carry the same current to hold both outputs' share equal in every state
        size = topology.keep_alive
        cell.source("MK1", "S1", size)
        cell.source("MK2", "S2", size)
        cell.source("MK3", "S3", size)
        cell.source("MK4", "Y_N", size)
        cell.nmos("MXP", "Y", "B", "S3", (size[0], 0.13, 1))
        cell.nmos("MXN", "Y_N", "B_N", "S3", (size[0], 0.13, 1))
    loads(cell)


def xor2_series(cell, topology):
    shifter(cell, topology)
    cell.source("MT", "tail", TAIL)
    cell.pair("MA", "AS", "AS_N", "S1", "S2", "tail")
    cell.pair("MB", "B", "B_N", "Y", "Y_N", "S1")
    cell.pair("MC", "B", "B_N", "Y_N", "Y", "S2")
    if topology.keep_alive:
        cell.source("MK1", "S1", topology.keep_alive)
        cell.source("MK2", "S2", topology.keep_alive)
    loads(cell)


def and2_sum(cell, topology):
    half = (TAIL[0] / 2, TAIL[1], 1)
    small_pair = (PAIR[0] / 2, PAIR[1], PAIR[2] // 2)
    cell.source("MTA", "tail_a", half)
    cell.source("MTB", "tail_b", half)
    cell.source("MO", "Q", half)
    cell.pair("MA", "A", "A_N", "P", "Q", "tail_a", small_pair)
    cell.pair("MB", "B", "B_N", "P", "Q", "tail_b", small_pair)
    cell.pmos("MLP", "P", "VBP", "VDDF", topology.sum_load)
    cell.pmos("MLQ", "Q", "VBP", "VDDF", topology.sum_load)
    cell.source("MT", "tail", TAIL)
    cell.pair("MR", "Q", "P", "Y_N", "Y", "tail", topology.restore_pair)
    loads(cell)


BUILDERS = {"and2": and2_series, "xor2": xor2_series, "and2_sum": and2_sum}
TAILS = {"and2": ("tail",), "xor2": ("tail",), "and2_sum": ("tail_a", "tail_b", "tail")}


def wire_capacitors(buffer_text, pairs):
    """The extracted buffer's wire capacitors once for every pair, with its nets renamed to the pair's."""
    capacitors = []
    for line in joined_lines(buffer_text):
        words = line.split()
        if words and words[0].upper().startswith("C") and len(words) >= 4:
            capacitors.append((words[1], words[2], float(words[3])))
    if not capacitors:
        raise StudyError("the extracted buffer has no wire capacitors")

    lines = []
    for index, nets in enumerate(pairs):
        for number, (first, second, value) in enumerate(capacitors):
            first, second = nets.get(first, first), nets.get(second, second)
            if first != second:
                lines.append(f"Cw{index}_{number} {first} {second} {value:.5g}")
    return lines


def cell_under_test(topology, filter_sizes, buffer_text):
    cell = Cell("dut")
    BUILDERS[topology.function](cell, topology)
    units = cell.units()
    pmos, cap = filter_sizes.scaled(units)
    if topology.filtered:
        cell.pmos("MF", "VDDF", "VSS", "VDD", pmos)
        cell.nmos("MC", "VSS", "VDDF", "VSS", cap)
        body = cell.lines
    else:
        pmos, cap = (0, 0, 0), (0, 0, 0)
        body = cell.lines + ["VF VDDF VDD 0"]
    body = body + wire_capacitors(buffer_text, cell.pairs)
    text = "\n".join([".subckt dut A A_N B B_N Y Y_N VBN VBP VDD VSS", *body, ".ends dut"]) + "\n"
    return text, cell, units, (pmos, cap)


# testbench

# A toggles at 2, 7, 12 ns and B 2.5 ns later, so the inputs walk 11, 01, 00, 10 every 10 ns
STATES = (("11", 11.9), ("01", 14.4), ("00", 16.9), ("10", 19.4))
EDGES = {"A": (12.0, 17.0), "B": (14.5, 19.5)}
WINDOW = (11.5e-9, 32e-9)


def expected(function, state):
    a, b = (int(bit) for bit in state)
    return a ^ b if function == "xor2" else a & b


def deck(corner, fanout, topology, units):
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
    low = f"'{corner.vdd:g}-0.3'"
    lines = [
        f"two_level: {topology.function} behind filtered mcml_buf drivers, fan-out {fanout}",
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib {corner.section}",
        f".temp {corner.temp}",
        ".include cells.spice",
        "",
        f"vdd vdd 0 {corner.vdd:g}",
        "iref vdd iref 10u",
        "xbias iref vbn vbp vdd 0 mcml_bias",
        "",
        f"vina ina 0 pulse({corner.vdd:g} {low} 2n 100p 100p 4.9n 10n)",
        f"vina_n ina_n 0 pulse({low} {corner.vdd:g} 2n 100p 100p 4.9n 10n)",
        f"vinb inb 0 pulse({corner.vdd:g} {low} 4.5n 100p 100p 4.9n 10n)",
        f"vinb_n inb_n 0 pulse({low} {corner.vdd:g} 4.5n 100p 100p 4.9n 10n)",
        f"vdrva vdda 0 {corner.vdd:g}",
        f"vdrvb vddb 0 {corner.vdd:g}",
        "xdrva ina ina_n a a_n vbn vbp vdda 0 mcml_buf",
        "xdrvb inb inb_n b b_n vbn vbp vddb 0 mcml_buf",
        "",
        f"vdut vddut 0 {corner.vdd:g}",
        "xdut a a_n b b_n y y_n vbn vbp vddut 0 dut",
        f"xload y y_n l l_n vbn vbp vdd 0 mcml_buf m={fanout}",
        "",
        ".control",
        "set num_threads=1",
    ]
    tails = TAILS[topology.function]
    lines.append("save all " + " ".join(f"@n.xdut.x{source}.nsg13_lv_nmos[vdss]" for source in tail_devices(topology)))
    lines += [
        "op",
        "let study_rest_dut_ua = -i(vdut) * 1e6",
        "let study_rest_drva_ua = -i(vdrva) * 1e6",
        "let study_rest_drvb_ua = -i(vdrvb) * 1e6",
        "let study_drop_mv = (v(vddut) - v(xdut.vddf)) * 1e3",
        "let study_driver_drop_mv = (v(vdda) - v(xdrva.vddf)) * 1e3" if topology.filtered
        else "let study_driver_drop_mv = 0",
        "let study_replica_drop_mv = (v(vdd) - v(xbias.vddf)) * 1e3",
        "print study_rest_dut_ua study_rest_drva_ua study_rest_drvb_ua",
        "print study_drop_mv study_driver_drop_mv study_replica_drop_mv",
    ]
    if topology.function != "and2_sum":
        lines += ["let study_shift_mv = (v(xdut.vddf) - v(xdut.as)) * 1e3",
                  "let study_shifted_swing_mv = (v(xdut.as) - v(xdut.as_n)) * 1e3",
                  "print study_shift_mv study_shifted_swing_mv"]
    lines += [
        "tran 2p 32n 0 2p",
        f"let icell = {units * I_TAIL:.6g}",
        f"let itail = {I_TAIL:g}",
    ]
    for name, source in (("dut", "vdut"), ("drva", "vdrva"), ("drvb", "vdrvb")):
        lines += [
            f"let supply_{name} = -i({source})",
            f"meas tran high_{name} max supply_{name} from={WINDOW[0]:g} to={WINDOW[1]:g}",
            f"meas tran low_{name} min supply_{name} from={WINDOW[0]:g} to={WINDOW[1]:g}",
            f"meas tran mean_{name} avg supply_{name} from={WINDOW[0]:g} to={WINDOW[1]:g}",
        ]
    lines += [
        "let study_above_dut = (high_dut - icell) / itail * 100",
        "let study_below_dut = (icell - low_dut) / itail * 100",
        "let study_mean_dut_ua = mean_dut * 1e6",
    ]
    for name in ("drva", "drvb"):
        lines += [
            f"let study_above_{name} = (high_{name} - itail) / itail * 100",
            f"let study_below_{name} = (itail - low_{name}) / itail * 100",
        ]
    lines.append("print study_above_dut study_below_dut study_mean_dut_ua study_above_drva study_below_drva "
                 "study_above_drvb study_below_drvb")

    # charge drawn over each state less I_cell, so that a filter that only spreads the peak shows here
    for period in (1, 2):
        for index, (state, _) in enumerate(STATES):
            start = 9.5 + 2.5 * index + 10 * (period - 1)
            tag = f"{state}_{period}"
            lines += [
                f"meas tran integral_{tag} integ supply_dut from={start:g}n to={start + 2.5:g}n",
                f"let study_charge_{tag}_fc = (integral_{tag} - icell * 2.5e-9) * 1e15",
                f"print study_charge_{tag}_fc",
            ]

    for state, at in STATES:
        lines += [
            f"meas tran study_y_{state} find v(y) at={at}n",
            f"meas tran study_yn_{state} find v(y_n) at={at}n",
        ]

    lines += [
        "let da = v(a) - v(a_n)",
        "let db = v(b) - v(b_n)",
        "let dy = v(y) - v(y_n)",
    ]
    for input_name, times in EDGES.items():
        difference = "da" if input_name == "A" else "db"
        for at in times:
            tag = f"{input_name.lower()}{int(at * 10)}"
            lines += [
                f"meas tran in_{tag} when {difference}=0 cross=1 from={at - 0.5:g}n to={at + 1.5:g}n",
                f"meas tran out_{tag} when dy=0 cross=1 from={at - 0.5:g}n to={at + 2.4:g}n",
                f"let study_delay_{tag}_ps = (out_{tag} - in_{tag}) * 1e12",
                f"print study_delay_{tag}_ps",
            ]

    for tail, source in zip(tails, tail_devices(topology)):
        name = f"study_headroom_{tail}"
        lines += [
            f"let {name} = v(xdut.{tail}) - @n.xdut.x{source}.nsg13_lv_nmos[vdss]",
            f"meas tran {name}_min min {name} from={WINDOW[0]:g} to={WINDOW[1]:g}",
            f"let {name}_min_mv = {name}_min * 1e3",
            f"print {name}_min_mv",
        ]
    if topology.function != "and2_sum":
        lines.append("let ds = v(xdut.as) - v(xdut.as_n)")
        for at in EDGES["A"]:
            tag = int(at * 10)
            lines += [
                f"meas tran shifted_{tag} when ds=0 cross=1 from={at - 0.5:g}n to={at + 1.5:g}n",
                f"meas tran study_crossing_{tag} find study_headroom_tail at=shifted_{tag}",
                f"let study_crossing_{tag}_mv = study_crossing_{tag} * 1e3",
                f"print study_crossing_{tag}_mv",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tail_devices(topology):
    return {"and2": ("mt",), "xor2": ("mt",), "and2_sum": ("mta", "mtb", "mt")}[topology.function]


# runs


@dataclass
class Run:
    topology: str
    corner: Corner
    fanout: int
    figures: dict = field(default_factory=dict)
    error: str = ""
    seconds: float = 0.0

    @property
    def folder(self):
        corner = f"{self.corner.name}_{self.corner.temp}"
        return RUNS / self.topology.replace(" ", "_") / f"{corner}_fanout_{self.fanout}"


def figure_names(topology):
    names = [
        "study_rest_dut_ua", "study_rest_drva_ua", "study_rest_drvb_ua", "study_drop_mv", "study_driver_drop_mv",
        "study_replica_drop_mv", "study_above_dut", "study_below_dut", "study_mean_dut_ua", "study_above_drva",
        "study_below_drva", "study_above_drvb", "study_below_drvb",
    ]
    names += [f"study_charge_{state}_{period}_fc" for period in (1, 2) for state, _ in STATES]
    names += [f"study_y_{state}" for state, _ in STATES] + [f"study_yn_{state}" for state, _ in STATES]
    names += [f"study_headroom_{tail}_min_mv" for tail in TAILS[topology.function]]
    if topology.function != "and2_sum":
        names += ["study_shift_mv", "study_shifted_swing_mv"] + [f"study_crossing_{int(at * 10)}_mv" for at in EDGES["A"]]
    return names


def read_delays(log):
    delays = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].startswith("study_delay_") and words[1] == "=":
            try:
                delays[words[0][len("study_delay_"):-len("_ps")]] = float(words[2])
            except ValueError:
                raise StudyError(f"{words[0]} is printed as {words[2]!r}, not a number") from None
    return delays


def levels(figures, function):
    """Swing per state and the low level of each output, with the logic checked against the function."""
    swings, lows, wrong = [], {"y": [], "yn": []}, []
    for state, _ in STATES:
        y, yn = figures[f"study_y_{state}"], figures[f"study_yn_{state}"]
        swings.append(abs(y - yn))
        if (y > yn) != bool(expected(function.replace("_sum", ""), state)):
            wrong.append(state)
        lows["y" if y < yn else "yn"].append(min(y, yn))
    return min(swings), max(swings), lows, wrong


def simulate(run, cells, init, units):
    start = time.monotonic()
    topology = TOPOLOGIES[run.topology]
    try:
        log = ngspice(run.folder, deck(run.corner, run.fanout, topology, units[run.topology]), cells[run.topology], init)
        found = read_figures(log, dict.fromkeys(figure_names(topology), 1))
        run.figures = {name: values[0] for name, values in found.items()}
        run.figures["delays"] = read_delays(log)
    except StudyError as error:
        run.error = str(error)
    run.seconds = time.monotonic() - start
    return run


# report


def number(value, digits=1):
    return "n/a" if value is None else f"{value:.{digits}f}"


def ripple_rows(runs):
    lines = [
        "| topology | corner | fan-out | own above (%) | own below (%) | driver A above (%) | driver A below (%) "
        "| driver B above (%) | driver B below (%) | worst (%) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        where = [run.topology, f"{run.corner.name} {run.corner.temp} C", str(run.fanout)]
        if run.error:
            lines.append("| " + " | ".join(where + ["error"] * 6 + [run.error]) + " |")
            continue
        f = run.figures
        values = [f[f"study_{side}_{name}"] for name in ("dut", "drva", "drvb") for side in ("above", "below")]
        peak = max(values)
        lines.append("| " + " | ".join(where + [f"{value:.2f}" for value in values] + [f"{peak:.2f}"]) + " |")
    return lines


def level_rows(runs):
    lines = [
        "| topology | corner | fan-out | swing min (mV) | swing max (mV) | Y low (V) | Y_N low (V) | logic "
        "| rest current (uA) | filter drop, cell / driver / replica (mV) | shift (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        if run.error:
            continue
        f = run.figures
        smallest, largest, lows, wrong = levels(f, TOPOLOGIES[run.topology].function)
        low_text = {key: ", ".join(f"{value:.3f}" for value in sorted(set(round(v, 3) for v in values))) or "none"
                    for key, values in lows.items()}
        drops = f"{f['study_drop_mv']:.1f} / {f['study_driver_drop_mv']:.1f} / {f['study_replica_drop_mv']:.1f}"
        lines.append("| " + " | ".join([
            run.topology, f"{run.corner.name} {run.corner.temp} C", str(run.fanout),
            f"{smallest * 1e3:.0f}", f"{largest * 1e3:.0f}", low_text["y"], low_text["yn"],
            "ok" if not wrong else "wrong in " + ", ".join(wrong),
            f"{f['study_rest_dut_ua']:.2f}", drops, number(f.get("study_shift_mv"), 0),
        ]) + " |")
    return lines


def timing_rows(runs):
    lines = [
        "| topology | corner | fan-out | delays (ps) | tail headroom, least over the window (mV) "
        "| tail headroom at the lower crossings (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for run in runs:
        if run.error:
            continue
        f = run.figures
        delays = ", ".join(f"{edge} {value:.0f}" for edge, value in sorted(f["delays"].items())) or "none"
        least = ", ".join(f"{name.split('_headroom_')[1][:-len('_min_mv')]} {value:.0f}"
                          for name, value in f.items() if isinstance(value, float) and "_headroom_" in name)
        crossings = ", ".join(f"{value:.0f}" for name, value in f.items() if name.startswith("study_crossing_"))
        lines.append("| " + " | ".join([run.topology, f"{run.corner.name} {run.corner.temp} C", str(run.fanout),
                                         delays, least, crossings or "single level"]) + " |")
    return lines


def charge_rows(runs):
    lines = [
        "| topology | corner | fan-out | charge per state less I_cell (fC) | spread (fC) | spread over I_tail x 2.5 ns (%) |",
        "|---|---|---|---|---|---|",
    ]
    for run in runs:
        if run.error:
            continue
        charges = [value for name, value in run.figures.items() if name.startswith("study_charge_")]
        spread = max(charges) - min(charges)
        lines.append("| " + " | ".join([
            run.topology, f"{run.corner.name} {run.corner.temp} C", str(run.fanout),
            ", ".join(f"{value:.1f}" for value in charges), f"{spread:.1f}", f"{spread / (I_TAIL * 2.5e-9 * 1e15) * 100:.1f}",
        ]) + " |")
    return lines


def device_rows(cells):
    lines = ["| topology | stated I_cell (uA) | devices | gate area (um2) | of it, filter capacitor (um2) | filter PMOS |",
             "|---|---|---|---|---|---|"]
    for name, (cell, units, (pmos, cap)) in cells.items():
        lines.append(f"| {name} | {units * I_TAIL * 1e6:.1f} | {len(cell.lines)} | {cell.gate_area:.1f} "
                     f"| {cap[0] * cap[1]:.1f} | w={pmos[0]:g}u l={pmos[1]:g}u ng={pmos[2]} |")
    return lines


def table(runs, cells, netlists, sources, wall, core_minutes):
    lines = [
        "# Two-level prototypes behind the supply filter",
        "",
        "Every cell under test is a schematic netlist written by study/two_level.py, with the filter PMOS and "
        "capacitor scaled with its stated current and the extracted mcml_buf's wire capacitors added once for "
        "every differential pair, the buffer's nets renamed to the pair's. Drivers and fan-out loads are the "
        f"extracted mcml_buf ({sources['buffer']}) with the filter of 20 uA added, and mcml_bias is its schematic "
        f"({sources['bias']}) with the replica's filter. The cell's figures are therefore schematic with estimated "
        "wiring, the drivers' carry the buffer's extraction.",
        "",
        "Each input pair is driven by its own filtered mcml_buf. A toggles at 2, 7 and 12 ns and B 2.5 ns later, "
        "with 100 ps edges into the drivers. Ripple is taken from 11.5 to 32 ns, against the cell's stated I_cell "
        "for the cell and against I_tail for each driver, over I_tail. The limit is 10 %.",
        "",
    ]
    lines += [f"- {name}: {TOPOLOGIES[name].about}" for name in cells]
    lines += ["", "## Devices", ""] + device_rows(cells)
    lines += ["", "## Ripple", ""] + ripple_rows(runs)
    lines += ["", "## Levels", "",
              "Levels are read 0.1 ns before each input change. Swing counts every state, low levels every state "
              "in which the output is low.", ""] + level_rows(runs)
    lines += ["", "## Delay and headroom", "",
              "Delays run from the crossing of the driving input's wires to the crossing of Y and Y_N, named by the "
              "input and the edge's time in tenths of a ns (a120 is A falling at 12 ns, b195 is B rising at 19.5 ns). "
              "Headroom is the tail node less the tail's VDSAT.", ""] + timing_rows(runs)
    lines += ["", "## Charge per state", "",
              "The VDD current of the cell is integrated over each 2.5 ns state of the second and third period "
              "(states 11, 01, 00, 10, starting at 9.5 ns) and I_cell times 2.5 ns is taken off. A filter that "
              "lowers the peak but leaves the spread between states as it is hides the data from the ripple row, "
              "not from an attack that integrates the current.", ""] + charge_rows(runs)
    failed = sum(1 for run in runs if run.error)
    lines += ["", f"{len(runs)} runs, {failed} failed, {wall / 60:.1f} min wall time, {core_minutes:.1f} core-minutes. "
              "Netlists: " + ", ".join(f"{name} {digest(text)}" for name, text in netlists.items()) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/two_level.py")
    parser.add_argument("--buffer", type=Path, required=True,
                        help="extracted mcml_buf without a filter of its own, such as the layout of commit 2cb575c")
    parser.add_argument("--jobs", type=int, default=MAX_SIMULATORS)
    parser.add_argument("--topology", action="append", choices=list(TOPOLOGIES))
    parser.add_argument("--fanout", action="append", type=int, choices=FANOUTS)
    parser.add_argument("--filter-pmos", type=float, nargs=3, metavar=("W", "L", "NG"))
    parser.add_argument("--filter-cap", type=float, nargs=3, metavar=("W", "L", "NG"))
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        check_tools()
        if not args.buffer.is_file():
            raise StudyError(f"no netlist {args.buffer}")
        sizes = Filter()
        if args.filter_pmos:
            sizes = replace(sizes, pmos=(args.filter_pmos[0], args.filter_pmos[1], int(args.filter_pmos[2])))
        if args.filter_cap:
            sizes = replace(sizes, cap=(args.filter_cap[0], args.filter_cap[1], int(args.filter_cap[2])))
        unit_style = Style("filter of one unit gate", filter=sizes.pmos, filter_cap=sizes.cap)

        buffer, bias = args.buffer.read_text(), BIAS.read_text()
        bare_style = Style("no filter")
        shared = {True: spice_bias(bias, unit_style) + styled_buffer(buffer, unit_style),
                  False: spice_bias(bias, bare_style) + styled_buffer(buffer, bare_style)}
        names = args.topology or list(TOPOLOGIES)
        cells, netlists, described, units = {}, {}, {}, {}
        for name in names:
            text, cell, count, filter_sizes = cell_under_test(TOPOLOGIES[name], sizes, buffer)
            cells[name] = shared[TOPOLOGIES[name].filtered] + text
            netlists[name] = text
            described[name] = (cell, count, filter_sizes)
            units[name] = count
        init = spice_init()
        RUNS.mkdir(parents=True, exist_ok=True)
        for name in names:
            shutil.rmtree(RUNS / name.replace(" ", "_"), ignore_errors=True)
    except StudyError as error:
        print(f"two level: error: {error}", file=sys.stderr)
        return 2

    fanouts = args.fanout or list(FANOUTS)
    runs = [Run(name, corner, fanout) for fanout in fanouts for name in names for corner in CORNERS
            if fanout in TOPOLOGIES[name].fanouts]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for run in pool.map(lambda item: simulate(item, cells, init, units), runs):
            state = f"error: {run.error}" if run.error else f"{run.seconds:.0f} s"
            print(f"{run.topology}, {run.corner.name} {run.corner.temp} C, fan-out {run.fanout}: {state}",
                  file=sys.stderr)

    wall = time.monotonic() - start
    core_minutes = sum(run.seconds for run in runs) / 60
    sources = {"buffer": f"{args.buffer} ({digest(buffer)})", "bias": f"cells/mcml_bias/mcml_bias.cdl ({digest(bias)})"}
    order = {name: index for index, name in enumerate(names)}
    runs.sort(key=lambda run: (order[run.topology], FANOUTS.index(run.fanout), CORNERS.index(run.corner)))
    text = table(runs, described, netlists, sources, wall, core_minutes)
    TABLE.write_text(text)
    print(text, end="")
    return 1 if any(run.error for run in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
