"""Hand checks of a series-gated cell at one point: a tail's VDSAT by the square law and the unshifted lower
pair's drop by the triode equation, each against the cell's swing bench."""

import argparse
import math
import sys
import tempfile
from pathlib import Path

from .devices import DeviceError, read_cdl
from .handcheck import HandCheckError, gate_sweep, read_figures

ROOT = Path(__file__).resolve().parent.parent
CELL = "mcml_and2"
TAIL = "MT"
LOWER = "MA"
TOLERANCE = 0.25
FIGURES = ["tail_vbn", "tail_node", "tail_vdsat", "tail_ua", "lower_gate", "lower_drop"]

# gate voltages of the two points of each fit, about the operating point
SATURATION_STEP = 0.05
TRIODE_DRAIN = 0.02
TRIODE_STEP = 0.05


def size(schematic, name):
    """w and l in um and the finger count of one NMOS of the cell."""
    if name not in schematic.devices:
        raise HandCheckError(f"{schematic.name} has no {name}")
    model, w, l, fingers, m, _ = schematic.devices[name]
    if model != "sg13_lv_nmos" or m != 1:
        raise HandCheckError(f"{name} is {model} with m={m}, not one sg13_lv_nmos")
    return w, l, fingers


def square_law_fit(points):
    """beta and threshold from two (VGS, I) points in saturation, by I = beta / 2 (VGS - VT)^2."""
    (vgs1, current1), (vgs2, current2) = points
    if vgs2 == vgs1 or current1 <= 0 or current2 <= 0:
        raise HandCheckError(f"no square-law fit from {current1:g} A at {vgs1:g} V and {current2:g} A at {vgs2:g} V")
    slope = (math.sqrt(current2) - math.sqrt(current1)) / (vgs2 - vgs1)
    if slope <= 0:
        raise HandCheckError("the tail's current does not rise with its gate voltage")
    return 2 * slope**2, vgs1 - math.sqrt(current1) / slope


def triode_fit(points, vds):
    """beta and threshold from two (VGS, I) points at one small VDS, by I = beta (VGS - VT - VDS/2) VDS."""
    (vgs1, current1), (vgs2, current2) = points
    if vds <= 0 or vgs2 == vgs1:
        raise HandCheckError(f"no triode fit from VDS {vds:g} V and VGS {vgs1:g} and {vgs2:g} V")
    beta = (current2 - current1) / ((vgs2 - vgs1) * vds)
    if beta <= 0:
        raise HandCheckError("the lower pair's current does not rise with its gate voltage")
    return beta, vgs1 - vds / 2 - current1 / (beta * vds)


def hand_vdsat(vgs, threshold):
    if vgs <= threshold:
        raise HandCheckError(f"the tail's gate at {vgs:g} V is under its fitted threshold {threshold:g} V")
    return vgs - threshold


def hand_drop(current, vgs, beta, threshold):
    """The VDS at which a device in triode carries current, the smaller root of the triode equation."""
    overdrive = vgs - threshold
    root = overdrive**2 - 2 * current / beta
    if overdrive <= 0 or root < 0:
        raise HandCheckError(f"no triode operating point for {current:g} A at {overdrive:g} V of overdrive")
    return overdrive - math.sqrt(root)


def check(hand, simulated, tolerance=TOLERANCE):
    return simulated > 0 and abs(hand - simulated) <= tolerance * simulated


def currents(device, source, drain, gates, temp, folder):
    """(VGS, drain current) of one kit NMOS at each gate voltage, with the source and drain held, tt models."""
    bias = {"d": drain, "s": source, "b": 0}
    found = gate_sweep(folder, "one NMOS of the cell at two gate voltages", temp, ("sg13_lv_nmos", *device), bias, gates)
    return [(gate - source, -current) for gate, current in zip(gates, found)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snic.and2check")
    parser.add_argument("log", help="run.log of the cell's swing bench at tt")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--tail", default=TAIL, help="the tail device that the bench's figures describe")
    parser.add_argument("--lower", default=LOWER, help="the lower pair's device that is on at that point")
    parser.add_argument("--temp", type=float, default=25)
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    args = parser.parse_args(argv)

    try:
        path = Path(args.log)
        if not path.is_file():
            raise HandCheckError(f"there is no file {path}")
        found = read_figures(path.read_text(errors="replace"), FIGURES)
        try:
            schematic = read_cdl(ROOT / "cells" / args.cell / f"{args.cell}.cdl", args.cell)
            tail, lower = size(schematic, args.tail), size(schematic, args.lower)
        except DeviceError as error:
            raise HandCheckError(str(error)) from None
        current = found["tail_ua"] * 1e-6
        with tempfile.TemporaryDirectory() as folder:
            vbn = found["tail_vbn"]
            points = currents(tail, 0.0, found["tail_node"], (vbn - SATURATION_STEP, vbn + SATURATION_STEP), args.temp, Path(folder))
            _, threshold = square_law_fit(points)
            vdsat = hand_vdsat(vbn, threshold)
            source = found["tail_node"]
            gate = source + found["lower_gate"]
            points = currents(lower, source, source + TRIODE_DRAIN, (gate - TRIODE_STEP, gate), args.temp, Path(folder))
            beta, lower_threshold = triode_fit(points, TRIODE_DRAIN)
            drop = hand_drop(current, found["lower_gate"], beta, lower_threshold)
    except HandCheckError as error:
        print(f"{args.cell} hand check: error: {error}", file=sys.stderr)
        return 2

    results = []
    for name, hand, simulated, note in (
        ("tail VDSAT", vdsat, found["tail_vdsat"], f"square law, VT {threshold:.3f} V at VBN {vbn:.3f} V"),
        ("lower pair drop", drop, found["lower_drop"],
         f"triode equation, beta {beta * 1e6:.0f} uA/V2, VT {lower_threshold:.3f} V, {found['tail_ua']:.2f} uA"),
    ):
        held = check(hand, simulated, args.tolerance)
        results.append(held)
        print(f"{args.cell} hand check of the {name} {'holds' if held else 'FAILS'}: simulated {simulated * 1e3:.1f} mV, "
              f"{note}: {hand * 1e3:.1f} mV, allowed {args.tolerance * 100:.0f} %")
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
