#!/usr/bin/env python3
"""Delay and supply current with and without the negative-capacitance cell."""
import argparse
import pathlib
import re
import sys

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
RUN_FOLDER = re.compile(r"vcm_([0-9.]+)$")


def read_figures(log_text):
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"unreadable figure: {line.strip()}") from None
    return figures


def bench_runs(folder):
    runs = {}
    for log in sorted(pathlib.Path(folder).glob("*/run.log")):
        match = RUN_FOLDER.search(log.parent.name)
        if not match:
            raise ValueError(f"{log.parent}: no common mode in the run folder's name")
        figures = read_figures(log.read_text())
        for name in ("delay_ns", "supply_ua"):
            if name not in figures:
                raise ValueError(f"{log}: {name} is missing, so the run failed")
        runs[float(match.group(1))] = figures
    if not runs:
        raise ValueError(f"{folder}: no run.log found")
    return runs


def compare(with_cell, without_cell):
    if sorted(with_cell) != sorted(without_cell):
        raise ValueError("the two benches ran at different common modes")
    rows = []
    for vcm in sorted(with_cell):
        on, off = with_cell[vcm], without_cell[vcm]
        saving = 100.0 * (off["delay_ns"] - on["delay_ns"]) / off["delay_ns"]
        rows.append((vcm, on["delay_ns"], on["supply_ua"], off["delay_ns"], off["supply_ua"], saving))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("with_cell", help="run folder of the delay bench")
    parser.add_argument("without_cell", help="run folder of the delay_cell_off bench")
    args = parser.parse_args(argv)
    try:
        rows = compare(bench_runs(args.with_cell), bench_runs(args.without_cell))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| CM (V) | Delay, cell on (ns) | Supply, cell on (uA) | Delay, cell off (ns) | Supply, cell off (uA) | Delay saved |")
    print("|---|---|---|---|---|---|")
    for vcm, on_delay, on_supply, off_delay, off_supply, saving in rows:
        print(f"| {vcm:.1f} | {on_delay:.2f} | {on_supply:.1f} | {off_delay:.2f} | {off_supply:.1f} | {saving:.0f}% |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
