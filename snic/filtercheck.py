"""Hand check of mcml_buf's supply filter: the swing bench's time constant against R x C from the schematic."""

import argparse
import sys
from pathlib import Path

from .devices import DeviceError, read_cdl
from .handcheck import HandCheckError, read_figures

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "mcml_buf" / "mcml_buf.cdl"
CELL = "mcml_buf"
INNER = "VDDF"
FACTOR = 1.4

# oxide of sg13_lv_nmos, toxo and epsroxo of the kit's model
EPSILON_0 = 8.854e-12
EPSILON_OXIDE = 3.9
TOX_NMOS = 2.2404e-9
COX = EPSILON_0 * EPSILON_OXIDE / TOX_NMOS


def capacitor_area(schematic):
    """Gate area in um2 of every NMOS of the cell with its gate on the inner supply and all else on VSS."""
    area = 0.0
    for model, w, l, _, m, (drain, gate, source, bulk) in schematic.devices.values():
        if model == "sg13_lv_nmos" and gate.upper() == INNER and {drain, source, bulk} == {"VSS"}:
            area += w * l * m
    if area <= 0:
        raise HandCheckError(f"{schematic.name} has no gate capacitor on {INNER}")
    return area


def hand_tau(drop, supply, area):
    """R x C in s, R from the drop at rest over the cell's current, C from the oxide over the gate area."""
    if drop <= 0 or supply <= 0:
        raise HandCheckError(f"no filter resistance from a drop of {drop:g} V at {supply:g} A")
    return drop / supply * COX * area * 1e-12


def check(tau, drop, supply, area, factor=FACTOR):
    if tau <= 0:
        raise HandCheckError(f"the simulated time constant of {tau:g} s is not positive")
    hand = hand_tau(drop, supply, area)
    ratio = tau / hand
    return hand, ratio, 1 / factor <= ratio <= factor


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snic.filtercheck")
    parser.add_argument("log", help="run.log of the swing bench at one corner")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--factor", type=float, default=FACTOR)
    args = parser.parse_args(argv)

    try:
        path = Path(args.log)
        if not path.is_file():
            raise HandCheckError(f"there is no file {path}")
        figures = read_figures(path.read_text(errors="replace"), ["filter_drop", "filter_supply_ua", "filter_tau_ns"])
        area = capacitor_area(read_cdl(args.schematic, CELL))
        drop, supply, tau = figures["filter_drop"], figures["filter_supply_ua"] * 1e-6, figures["filter_tau_ns"] * 1e-9
        hand, ratio, held = check(tau, drop, supply, area, args.factor)
    except (HandCheckError, DeviceError) as error:
        print(f"filter hand check: error: {error}", file=sys.stderr)
        return 2

    verdict = "holds" if held else "FAILS"
    print(
        f"filter hand check {verdict}: simulated {tau * 1e9:.3f} ns, hand {hand * 1e9:.3f} ns "
        f"({drop * 1e3:.1f} mV / {supply * 1e6:.2f} uA x {COX * 1e3:.2f} fF/um2 x {area:g} um2), "
        f"ratio {ratio:.3f}, allowed {1 / args.factor:.3f} to {args.factor:.3f}"
    )
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
