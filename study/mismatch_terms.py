"""Mismatch rows of mcml_buf, mcml_and2, mcml_xor2 or mcml_ao21 taken apart by device group, on the schematics."""

import argparse
import csv
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "study" / "mismatch_terms"
TABLE = ROOT / "build" / "study" / "mismatch_terms.md"
CONFIG = "signoff/mcml.toml"
COPIED = ("benches", "cells", "signoff")

# device names of the two CDLs, by group
GROUPS = {
    "loads": {"mcml_buf": ("MLA", "MLB")},
    "pair": {"mcml_buf": ("MA", "MB")},
    "tail": {"mcml_buf": ("MT",)},
    "filter": {"mcml_buf": ("MF", "MC1", "MC2")},
    "bias": {"mcml_bias": "*"},
    "bias mirror": {"mcml_bias": ("MNT", "MNP", "MNR", "MNC")},
    "bias replica": {"mcml_bias": ("MRF", "MRL", "MRP", "MRT")},
    "bias amplifier": {"mcml_bias": ("MO1", "MO2", "MO3", "MO4", "MO5", "MO6", "MO7", "MO8", "MO9", "MCR", "MCB")},
    "swing reference": {"mcml_bias": ("MS1", "MS2")},
}

ROWS = {
    "balance_mismatch": ("swing", 10, "max"),
    "rest_current_mismatch": ("swing", 3, "max"),
    "swing_margin_mismatch": ("dc_switch", 0, "min"),
}

# mcml_and2's cold rows, at ss and -40 C
AND2_GROUPS = {
    "loads": {"mcml_and2": ("MLA", "MLB")},
    "lower pair": {"mcml_and2": ("MA", "MAN")},
    "upper pairs": {"mcml_and2": ("MB", "MBN", "MD", "MDN", "ME", "MEN")},
    "tail": {"mcml_and2": ("MT",)},
    "filter": {"mcml_and2": ("MF", "MC1", "MC2")},
    "bias": {"mcml_bias": "*"},
}

AND2_ROWS = {
    "and2_balance_mismatch_cold": ("and2_swing", 10, "max"),
    "and2_rest_current_mismatch_cold": ("and2_swing", 3, "max"),
}

AND2_TT_ROWS = {
    "and2_balance_mismatch": ("and2_swing", 10, "max"),
    "and2_rest_current_mismatch": ("and2_swing", 3, "max"),
}

BIAS_GROUPS = {name: GROUPS[name] for name in
               ("bias", "bias mirror", "bias replica", "bias amplifier", "swing reference")}

XOR2_GROUPS = {
    "loads": {"mcml_xor2": ("MLA", "MLB")},
    "lower pair": {"mcml_xor2": ("MA", "MAN")},
    "upper pairs": {"mcml_xor2": ("MB", "MBN", "MD", "MDN")},
    "tail": {"mcml_xor2": ("MT",)},
    "filter": {"mcml_xor2": ("MF", "MC1", "MC2")},
    **BIAS_GROUPS,
}

AO21_GROUPS = {
    "loads": {"mcml_ao21": ("MLA1", "MLB1", "MLA2", "MLB2")},
    "lower pairs": {"mcml_ao21": ("MA1", "MAN1", "MA2", "MAN2")},
    "upper and balancing pairs": {"mcml_ao21": ("MB1", "MBN1", "MD1", "MDN1", "ME1", "MEN1",
                                                "MB2", "MBN2", "MD2", "MDN2", "ME2", "MEN2")},
    "tails": {"mcml_ao21": ("MT1", "MT2")},
    "filter": {"mcml_ao21": ("MF1", "MF2", "MC1", "MC2", "MC3", "MC4")},
    **BIAS_GROUPS,
}

# only the rows that missed on the extraction, so the copies keep no other row
XOR2_ROWS = {"xor2_balance_mismatch_cold": ("xor2_swing", 10, "max")}

XOR2_TT_ROWS = {
    "xor2_balance_mismatch": ("xor2_swing", 10, "max"),
    "xor2_rest_current_mismatch": ("xor2_swing", 3, "max"),
}

AO21_ROWS = {
    "ao21_balance_mismatch_cold": ("ao21_swing", 10, "max"),
    "ao21_rest_current_mismatch_cold": ("ao21_swing", 3, "max"),
}

AO21_TT_ROWS = {
    "ao21_balance_mismatch": ("ao21_swing", 10, "max"),
    "ao21_rest_current_mismatch": ("ao21_swing", 3, "max"),
}

# groups, rows, corner, and whether the copies keep the study's rows alone
STUDIES = {
    "mcml_buf": (GROUPS, ROWS, "tt", False),
    "mcml_and2": (AND2_GROUPS, AND2_ROWS, "ss", False),
    "mcml_and2_tt": (AND2_GROUPS, AND2_TT_ROWS, "tt", False),
    "mcml_xor2": (XOR2_GROUPS, XOR2_ROWS, "ss", True),
    "mcml_xor2_tt": (XOR2_GROUPS, XOR2_TT_ROWS, "tt", True),
    "mcml_ao21": (AO21_GROUPS, AO21_ROWS, "ss", True),
    "mcml_ao21_tt": (AO21_GROUPS, AO21_TT_ROWS, "tt", True),
}

HEADER = re.compile(r"^\[\[?([A-Za-z_.]+)\]\]?\s*$")
NAME = re.compile(r'^name\s*=\s*"([^"]*)"', re.MULTILINE)


class StudyError(Exception):
    pass


def without_mismatch(text, devices):
    """The CDL with mm_ok=0 on the named devices, or on every device for '*'."""
    lines = text.splitlines()
    found = set()
    for index, line in enumerate(lines):
        name = line.split()[0] if line.strip() else ""
        if not name.upper().startswith("M"):
            continue
        if devices == "*" or name in devices:
            lines[index] = line + " mm_ok=0"
            found.add(name)
    missing = set() if devices == "*" else set(devices) - found
    if missing:
        raise StudyError("not in the schematic: " + ", ".join(sorted(missing)))
    if not found:
        raise StudyError("the schematic has no device")
    return "\n".join(lines) + "\n"


def blocks(text):
    """The TOML text cut before each table header, as (header, text) pairs; the first header is ''."""
    found = [["", []]]
    for line in text.splitlines(keepends=True):
        match = HEADER.match(line)
        if match:
            found.append([match.group(1), []])
        found[-1][1].append(line)
    return [(header, "".join(lines)) for header, lines in found]


def only_rows(text, rows):
    """A limits file with only the named [[spec]] rows."""
    kept, seen = [], set()
    for header, block in blocks(text):
        if header == "spec":
            name = NAME.search(block)
            if not name or name.group(1) not in rows:
                continue
            seen.add(name.group(1))
        kept.append(block)
    missing = set(rows) - seen
    if missing:
        raise StudyError("no such row: " + ", ".join(sorted(missing)))
    return "".join(kept)


def without_faults(text):
    """A configuration without its [[fault]] entries, whose rows the copy may no longer hold."""
    return "".join(block for header, block in blocks(text) if header != "fault")


def prepare(folder, group, groups, rows=None):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name)
    for cell, devices in groups.get(group, {}).items():
        path = folder / "cells" / cell / f"{cell}.cdl"
        path.write_text(without_mismatch(path.read_text(), devices))
    if rows:
        limits = folder / "signoff" / "mcml.limits.toml"
        limits.write_text(only_rows(limits.read_text(), rows))
        config = folder / CONFIG
        config.write_text(without_faults(config.read_text()))


def simulate(folder, benches, cores, corner="tt"):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--schematic", "-j", str(cores),
               "--out", str(folder / "out")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    # a missed row exits 1 too, so the run is judged by its closing line
    lines = result.stdout.strip().splitlines()
    if result.returncode not in (0, 1) or not lines or not lines[-1].startswith("Not a sign-off"):
        raise StudyError(f"signoff sim failed in {folder}, see sim.log")
    return folder / "out" / "spec" / "values.csv"


def read_values(path, rows=ROWS):
    values = {row: [] for row in rows}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] in values:
                try:
                    number = float(record["value"])
                except ValueError:
                    raise StudyError(f"{record['row']} reads {record['value']!r} in {path}") from None
                if not math.isfinite(number):
                    raise StudyError(f"{record['row']} reads {number} in {path}")
                values[record["row"]].append(number)
    empty = [row for row, numbers in values.items() if len(numbers) < 2]
    if empty:
        raise StudyError(f"fewer than two values for {', '.join(empty)} in {path}")
    return values


def samples_outside(path, rows):
    """For each row, how many samples print a value outside its limit, and how many samples it has."""
    outside = {row: set() for row in rows}
    every = {row: set() for row in rows}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            row = record["row"]
            if row not in rows:
                continue
            _, limit, sense = rows[row]
            value = float(record["value"])
            every[row].add(record["where"])
            if value > limit if sense == "max" else value < limit:
                outside[row].add(record["where"])
    return {row: (len(outside[row]), len(every[row])) for row in rows}


def summary(numbers, limit, sense):
    outside = sum(1 for value in numbers if (value > limit if sense == "max" else value < limit))
    worst = max(numbers) if sense == "max" else min(numbers)
    return statistics.mean(numbers), statistics.stdev(numbers), worst, outside


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("groups", nargs="*")
    parser.add_argument("-j", "--cores", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--cell", choices=list(STUDIES), default="mcml_buf",
                        help="mcml_buf's rows at tt, a two-level cell's cold rows at ss, or with _tt its rows at tt")
    args = parser.parse_args(argv)
    groups, rows, corner, trimmed = STUDIES[args.cell]
    args.groups = args.groups or ["none", *groups]
    unknown = [group for group in args.groups if group != "none" and group not in groups]
    if unknown:
        parser.error("unknown groups: " + ", ".join(unknown))
    if shutil.which("signoff") is None:
        raise StudyError("signoff is not on the path")

    benches = sorted({bench for bench, _, _ in rows.values()})
    lines = ["| without mismatch | row | mean | sigma | worst | values outside | samples outside |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    # every copy is taken before the first run, so the sources may change while the study runs
    runs = RUNS / args.cell
    for group in args.groups:
        prepare(runs / group, group, groups, rows if trimmed else None)
    for group in args.groups:
        path = simulate(runs / group, benches, args.cores, corner)
        values = read_values(path, rows)
        samples = samples_outside(path, rows)
        for row, (bench, limit, sense) in rows.items():
            mean, sigma, worst, outside = summary(values[row], limit, sense)
            line = (f"| {group} | {row} | {mean:.4g} | {sigma:.4g} | {worst:.4g} | {outside} of {len(values[row])} "
                    f"| {samples[row][0]} of {samples[row][1]} |")
            lines.append(line)
            print(line, flush=True)
    table = TABLE.with_name(f"mismatch_terms_{args.cell}.md")
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
