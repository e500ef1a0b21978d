#!/usr/bin/env python3
"""Delay and supply current with the negative-capacitance cell and without it."""
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from curves import read_figures  # noqa: E402

RUN_FOLDER = re.compile(r"(?:_iref_ua_([0-9.]+))?_vcm_([0-9.]+)$")
REFERENCE_UA = 10.0


def bench_runs(folder):
    """Figures of each run, keyed by common mode and reference current."""
    runs = {}
    for log in sorted(pathlib.Path(folder).glob("*/run.log")):
        match = RUN_FOLDER.search(log.parent.name)
        if not match:
            raise ValueError(f"{log.parent}: no common mode in the run folder's name")
        reference = float(match.group(1)) if match.group(1) else REFERENCE_UA
        figures = read_figures(log.read_text())
        for name in ("delay_ns", "supply_ua"):
            if name not in figures:
                raise ValueError(f"{log}: {name} is missing, so the run failed")
        runs[(float(match.group(2)), reference)] = figures
    if not runs:
        raise ValueError(f"{folder}: no run.log found")
    return runs


def compare(with_cell, without_cell):
    """Rows of common mode, cell, reference, delay, supply and delay against the cell's."""
    modes = sorted({vcm for vcm, _ in with_cell})
    if modes != sorted({vcm for vcm, _ in without_cell}):
        raise ValueError("the two benches ran at different common modes")
    rows = []
    for vcm in modes:
        if (vcm, REFERENCE_UA) not in with_cell:
            raise ValueError(f"no run with the cell at {REFERENCE_UA:g} uA and CM {vcm:g} V")
        on = with_cell[(vcm, REFERENCE_UA)]
        rows.append((vcm, "on", REFERENCE_UA, on["delay_ns"], on["supply_ua"], 0.0))
        for key in sorted(k for k in without_cell if k[0] == vcm):
            off = without_cell[key]
            slower = 100.0 * (off["delay_ns"] - on["delay_ns"]) / on["delay_ns"]
            rows.append((vcm, "off", key[1], off["delay_ns"], off["supply_ua"], slower))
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
    print("| CM (V) | Cell | IBIAS (uA) | Delay (ns) | Supply (uA) | Delay against the cell's |")
    print("|---|---|---|---|---|---|")
    for vcm, cell, reference, delay, supply, slower in rows:
        against = "" if cell == "on" else f"{slower:+.0f}%"
        print(f"| {vcm:.1f} | {cell} | {reference:g} | {delay:.2f} | {supply:.1f} | {against} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
