"""Run one phase of the build and print its wall time and core-minutes."""

import argparse
import resource
import subprocess
import sys
import time


def core_minutes(before, after):
    used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return used / 60.0


def run(name, command, budget=None):
    if not command:
        raise ValueError(f"phase {name}: no command given")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        status = subprocess.call(command)
    except OSError as error:
        print(f"phase {name}: cannot start {command[0]}: {error}", file=sys.stderr)
        status = 127
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    used = core_minutes(before, after)
    line = f"phase {name}: wall {wall:.0f} s, {used:.1f} core-minutes"
    if budget is not None:
        line += f" (budget {budget:g})"
    if status != 0:
        line += f", exit {status}"
    print(line, flush=True)
    return status


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--" not in argv:
        print("usage: python3 -m snic.phase NAME [--budget CORE_MINUTES] -- COMMAND ...", file=sys.stderr)
        return 2
    split = argv.index("--")

    parser = argparse.ArgumentParser(prog="python3 -m snic.phase")
    parser.add_argument("name")
    parser.add_argument("--budget", type=float, help="core-minutes planned for the phase")
    args = parser.parse_args(argv[:split])

    try:
        return run(args.name, argv[split + 1:], args.budget)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 2

if __name__ == "__main__":
    sys.exit(main())
