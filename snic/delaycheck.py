"""Hand check of the ripple bench's delay: 0.69 x (V_sw / I_tail) x C_load from the extracted load."""

import argparse
import math
import re
import sys
from pathlib import Path

from .devices import DeviceError, spice_number
from .handcheck import HandCheckError, read_figures

FACTOR = 1.3
LN2 = math.log(2)
I_TAIL = 20e-6

# gate oxide of the kit's lv devices at tt (toxo of sg13g2_moslv_mod.lib)
TOX = 2.2404e-9
EPSILON_OX = 3.9 * 8.854e-12
COX = EPSILON_OX / TOX


def subcircuit(text, cell):
    """The lines of one subcircuit, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
            continue
        words = raw.split()
        if words[:2] == [".subckt", cell]:
            inside, found = True, True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside:
            lines.append(raw)
    if not found:
        raise HandCheckError(f"the netlist holds no subcircuit {cell}")
    return lines


def wire_capacitance(lines, node, partner):
    """Capacitance of the extracted wires on node; the coupling to its partner wire counts twice,
    because the two move in opposite directions."""
    total = 0.0
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise HandCheckError(f"the capacitor line {line.strip()!r} is garbled")
        ends = words[1:3]
        if node not in ends or ends[0] == ends[1]:
            continue
        try:
            value = spice_number(words[3])
        except DeviceError as error:
            raise HandCheckError(str(error)) from None
        other = ends[1] if ends[0] == node else ends[0]
        total += 2 * value if other == partner else value
    return total


def gate_area(lines, node):
    """Sum of w x l of the devices whose gate is node, in m2."""
    area = 0.0
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith(("X", "M")) or len(words) < 6 or words[2] != node:
            continue
        settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            area += spice_number(settings["w"]) * spice_number(settings["l"])
        except KeyError as error:
            raise HandCheckError(f"the device line {line.strip()!r} has no {error.args[0]}") from None
        except DeviceError as error:
            raise HandCheckError(str(error)) from None
    if area <= 0:
        raise HandCheckError(f"no device has its gate on {node}")
    return area


def fanout_of(deck):
    match = re.search(r"^\.param\s+fanout\s*=\s*(\S+)", deck, re.M | re.I)
    if not match:
        raise HandCheckError("the deck sets no fanout")
    try:
        value = float(match.group(1))
    except ValueError:
        raise HandCheckError(f"the fanout is set as {match.group(1)!r}, not a number") from None
    if value < 1 or value != round(value):
        raise HandCheckError(f"a fanout of {value:g} is no whole number of loads")
    return round(value)


def load_capacitance(netlist, fanout, cell="mcml_buf"):
    """The output's own wires plus, for each load, its input wires and the gate of one pair device."""
    lines = subcircuit(netlist, cell)
    output = wire_capacitance(lines, "Y", "Y_N")
    load = wire_capacitance(lines, "A", "A_N") + COX * gate_area(lines, "A")
    return output + fanout * load


def check(delays_ps, swing, load, factor=FACTOR, tail=I_TAIL):
    """The slower edge against the hand figure; returns (hand, ratio, held)."""
    if swing <= 0:
        raise HandCheckError(f"a swing of {swing:g} V is not positive")
    if any(delay <= 0 for delay in delays_ps):
        raise HandCheckError("a delay that is not positive: " + ", ".join(f"{delay:g}" for delay in delays_ps))
    hand = LN2 * swing / tail * load * 1e12
    ratio = max(delays_ps) / hand
    return hand, ratio, 1 / factor <= ratio <= factor


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snic.delaycheck")
    parser.add_argument("run", help="folder of one ripple run: run.sp, run.log and cells.spice")
    parser.add_argument("--factor", type=float, default=FACTOR)
    args = parser.parse_args(argv)

    try:
        folder = Path(args.run)
        paths = {name: folder / name for name in ("run.sp", "run.log", "cells.spice")}
        for path in paths.values():
            if not path.is_file():
                raise HandCheckError(f"there is no file {path}")
        figures = read_figures(paths["run.log"].read_text(errors="replace"),
                               ["delay_rise_ps", "delay_fall_ps", "output_high", "output_low"])
        fanout = fanout_of(paths["run.sp"].read_text())
        load = load_capacitance(paths["cells.spice"].read_text(), fanout)
        swing = figures["output_high"] - figures["output_low"]
        delays = (figures["delay_rise_ps"], figures["delay_fall_ps"])
        hand, ratio, held = check(delays, swing, load, args.factor)
    except HandCheckError as error:
        print(f"delay hand check: error: {error}", file=sys.stderr)
        return 2

    verdict = "holds" if held else "FAILS"
    print(f"delay hand check {verdict}: simulated {max(delays):.1f} ps at a fan-out of {fanout}, "
          f"0.69 x {swing:.3f} V / 20 uA x {load * 1e15:.2f} fF = {hand:.1f} ps, ratio {ratio:.3f}, "
          f"allowed {1 / args.factor:.3f} to {args.factor:.3f}")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
