#!/usr/bin/env python3
"""Datasheet curves from the run folders of signoff sim, written as small CSV files."""
import argparse
import math
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)(?:_dcm_(?P<dcm>[0-9.]+))?_fast_(?P<fast>[0-9.]+)"
                        r"_vcm_(?P<vcm>-?[0-9.]+)(?:_sample_(?P<sample>\d+))?$")
HYSTERESIS_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)_dcm_1(?:\.0)?_fast_(?P<fast>[0-9.]+)_vcm_(?P<vcm>-?[0-9.]+)$")
CORNER_LINE = re.compile(r"^\* run at (?P<corner>[a-z0-9_]+), (?P<conditions>.+)$")
EXTRACTED_LINE = re.compile(r"^\* (\w+), extracted by")

# one-sided 95% upper bound of sigma from 40 samples: the lower 5% point of the
# chi-square distribution with 39 degrees of freedom, 25.695 (NIST/SEMATECH
# e-Handbook of Statistical Methods, section 1.3.6.7.4, Critical Values of the
# Chi-Square Distribution, lower tail)
OFFSET_SAMPLES = 40
CHI_SQUARE_LOWER_5 = 25.695

# nominal hysteresis of codes 0 to 3 at 300 K, in mV, scaled by T/300 K
HYSTERESIS_NOMINAL_MV = (0.0, 5.0, 10.0, 17.0)

FREQUENCY_FIRST_HZ = 1e3
FREQUENCY_LAST_HZ = 10e9


@dataclass(frozen=True)
class Curve:
    bench: str
    file: str
    column: str
    heading: str
    figure: str
    agrees_with: str


CURVES = {
    "preamp_gain": Curve("preamp_ac", "preamp_gain.dat", "gain", "gain", "gain", "first"),
    "zout_real": Curve("zout", "zout_real.dat", "re_z", "re_z_ohm", "re_min_ohm", "least"),
}


@dataclass
class Run:
    folder: pathlib.Path
    corner: str
    fast: float
    vcm: float
    sample: int | None


def read_figures(log_text):
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"unreadable figure: {line.strip()}") from None
            if not math.isfinite(value):
                raise ValueError(f"figure is not a number: {line.strip()}")
            figures[match.group(1)] = value
    return figures


def figure_of(run, name):
    log = run.folder / "run.log"
    figures = read_figures(log.read_text())
    if name not in figures:
        raise ValueError(f"{log}: {name} is missing, so the run failed")
    return figures[name]


def bench_runs(folder, bench):
    runs = []
    bench_folder = pathlib.Path(folder) / "spec" / bench
    if not bench_folder.is_dir():
        raise ValueError(f"{bench_folder}: no runs of bench {bench}")
    for path in sorted(bench_folder.iterdir()):
        if not path.is_dir():
            continue
        match = RUN_FOLDER.match(path.name)
        if not match:
            raise ValueError(f"{path}: no corner, fast and vcm in the run folder's name")
        # the discontinuous range's rows share the bench, and its runs are not the fast or low-power range's
        if match.group("dcm") and float(match.group("dcm")) > 0.5:
            continue
        sample = int(match.group("sample")) if match.group("sample") else None
        runs.append(Run(path, match.group("corner"), float(match.group("fast")), float(match.group("vcm")), sample))
    if not runs:
        raise ValueError(f"{bench_folder}: no run folders")
    return runs


def check_combinations(runs, fast_values, vcm_values):
    found = sorted({(run.fast, run.vcm) for run in runs})
    wanted = sorted((fast, vcm) for fast in fast_values for vcm in vcm_values)
    if found != wanted:
        raise ValueError(f"runs at fast, vcm {found}, expected {wanted}")


def corner_of(runs):
    """Corner name and conditions, read from the deck of every run."""
    corners = set()
    for run in runs:
        deck = run.folder / "run.sp"
        first = deck.read_text().splitlines()[:1]
        match = CORNER_LINE.match(first[0].strip()) if first else None
        if not match or match.group("corner") != run.corner:
            raise ValueError(f"{deck}: first line does not name the corner {run.corner}")
        corners.add((match.group("corner"), match.group("conditions")))
    if len(corners) != 1:
        raise ValueError(f"runs at more than one corner: {sorted(corners)}")
    return corners.pop()


def extracted_cells(runs):
    """Cells that every run simulated from their extracted netlists."""
    found = set()
    for run in runs:
        cells = run.folder / "cells.spice"
        found.add(tuple(sorted(match.group(1) for line in cells.read_text().splitlines()
                               if (match := EXTRACTED_LINE.match(line)))))
    if len(found) != 1:
        raise ValueError(f"runs with different extracted cells: {sorted(found)}")
    return list(found.pop())


def describe(config, bench, runs, devices):
    corner, conditions = corner_of(runs)
    cells = extracted_cells(runs)
    fast = " and ".join(f"{value:g}" for value in sorted({run.fast for run in runs}))
    vcm = " and ".join(f"{value:.1f}" for value in sorted({run.vcm for run in runs}))
    if cells:
        netlists = f"extracted {', '.join(cells)} with the other blocks on the schematic"
    else:
        netlists = "every block on the schematic"
    return (f"signoff sim {config}, bench {bench}, corner {corner} ({conditions}), fast {fast}, vcm {vcm} V, "
            f"{devices}, {netlists}")


def offset_statistics(values):
    """Mean, sigma and the 95% upper confidence bound of sigma of 40 samples."""
    values = np.asarray(values, dtype=float)
    if values.size != OFFSET_SAMPLES:
        raise ValueError(f"{values.size} samples, the confidence bound holds for {OFFSET_SAMPLES} only")
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample is not a number")
    sigma = float(np.std(values, ddof=1))
    upper = sigma * math.sqrt((OFFSET_SAMPLES - 1) / CHI_SQUARE_LOWER_5)
    return float(np.mean(values)), sigma, upper


def read_curve(path, column):
    """Frequency and one column from a wrdata file with vector names, 1 kHz to 10 GHz."""
    path = pathlib.Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["frequency", column]:
        raise ValueError(f"{path}: header is not 'frequency {column}'")
    points = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            point = [float(field) for field in fields]
        except ValueError:
            point = []
        if len(point) != 2 or not all(math.isfinite(value) for value in point):
            raise ValueError(f"{path}:{number}: unreadable line: {line.strip()}")
        points.append(point)
    if len(points) < 2:
        raise ValueError(f"{path}: fewer than two points")
    frequency, value = np.array(points).T
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    if not (math.isclose(frequency[0], FREQUENCY_FIRST_HZ, rel_tol=1e-6)
            and math.isclose(frequency[-1], FREQUENCY_LAST_HZ, rel_tol=1e-6)):
        raise ValueError(f"{path}: spans {frequency[0]:g} to {frequency[-1]:g} Hz, not 1 kHz to 10 GHz")
    return frequency, value


def check_agreement(path, values, printed, agrees_with):
    """The written curve must give the figure that the same run printed."""
    derived = {"first": values[0], "least": float(np.min(values))}[agrees_with]
    if not math.isclose(derived, printed, rel_tol=1e-4, abs_tol=1e-9):
        raise ValueError(f"{path}: {agrees_with} value {derived:g} differs from the printed {printed:g}")


def write_csv(path, header, comment, rows):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [",".join(header), f"# {comment}"]
    lines += [",".join(field if isinstance(field, str) else f"{field:.6g}" for field in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def collect_offset(folder, config, fast_values, vcm_values):
    runs = [run for run in bench_runs(folder, "offset") if run.sample is not None]
    if not runs:
        raise ValueError(f"{folder}: no mismatch samples of the offset bench")
    check_combinations(runs, fast_values, vcm_values)
    samples, summary = [], []
    for fast in fast_values:
        for vcm in vcm_values:
            group = sorted((run for run in runs if (run.fast, run.vcm) == (fast, vcm)), key=lambda run: run.sample)
            numbers = [run.sample for run in group]
            if numbers != list(range(1, OFFSET_SAMPLES + 1)):
                raise ValueError(f"fast {fast:g}, vcm {vcm:g}: samples {numbers}, expected 1 to {OFFSET_SAMPLES}")
            values = [figure_of(run, "offset_mv") for run in group]
            samples += [(f"{fast:g}", f"{vcm:.1f}", str(run.sample), value) for run, value in zip(group, values)]
            summary.append((f"{fast:g}", f"{vcm:.1f}", str(len(values)), *offset_statistics(values)))
    comment = describe(config, "offset", runs, f"{OFFSET_SAMPLES} mismatch samples each")
    return samples, summary, comment


def collect_curve(folder, config, curve, fast_values, vcm_values):
    runs = bench_runs(folder, curve.bench)
    if any(run.sample is not None for run in runs):
        raise ValueError(f"{folder}: mismatch samples among the runs, the curves need nominal devices")
    check_combinations(runs, fast_values, vcm_values)
    rows = []
    for run in sorted(runs, key=lambda run: (run.fast, run.vcm)):
        path = run.folder / curve.file
        if not path.is_file():
            raise ValueError(f"{path}: the run wrote no curve")
        frequency, values = read_curve(path, curve.column)
        check_agreement(path, values, figure_of(run, curve.figure), curve.agrees_with)
        rows += [(f"{run.fast:g}", f"{run.vcm:.1f}", f, v) for f, v in zip(frequency, values)]
    comment = describe(config, curve.bench, runs, "nominal devices")
    return rows, comment


def collect_hysteresis(folder, config, vcm_values):
    """Rising and falling trip points of every code, one run a common mode."""
    bench_folder = pathlib.Path(folder) / "spec" / "hysteresis"
    if not bench_folder.is_dir():
        raise ValueError(f"{bench_folder}: no runs of bench hysteresis")
    runs = []
    for path in sorted(bench_folder.iterdir()):
        match = HYSTERESIS_FOLDER.match(path.name) if path.is_dir() else None
        if path.is_dir() and not match:
            raise ValueError(f"{path}: not a discontinuous-range run with its corner, fast and vcm")
        if match:
            runs.append(Run(path, match.group("corner"), float(match.group("fast")), float(match.group("vcm")), None))
    if sorted(run.vcm for run in runs) != sorted(vcm_values):
        raise ValueError(f"runs at vcm {sorted(run.vcm for run in runs)}, expected {sorted(vcm_values)}")
    rows = []
    for run in sorted(runs, key=lambda run: run.vcm):
        log = run.folder / "run.log"
        figures = read_figures(log.read_text())
        for code, nominal in enumerate(HYSTERESIS_NOMINAL_MV):
            names = [f"trip_rise_mv_{code}", f"trip_fall_mv_{code}", f"hyst_mv_{code}", "kelvin"]
            missing = [name for name in names if name not in figures]
            if missing:
                raise ValueError(f"{log}: {', '.join(missing)} missing, so the run failed")
            rise, fall, printed, kelvin = (figures[name] for name in names)
            if not math.isclose(rise - fall, printed, abs_tol=1e-3):
                raise ValueError(f"{log}: code {code} trip points {rise:g} and {fall:g} mV differ from "
                                 f"the printed hysteresis {printed:g} mV")
            rows.append((f"{run.vcm:.1f}", str(code), rise, fall, rise - fall, nominal * kelvin / 300))
    comment = describe(config, "hysteresis", runs, "discontinuous range, nominal devices")
    return rows, comment


def values_of(text):
    return [float(value) for value in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("curve", choices=["offset", "hysteresis", *CURVES])
    parser.add_argument("folder", help="output folder of signoff sim")
    parser.add_argument("--config", required=True, help="configuration that the runs came from")
    parser.add_argument("--fast", type=values_of, required=True, help="values of fast, with commas")
    parser.add_argument("--vcm", type=values_of, required=True, help="values of vcm, with commas")
    parser.add_argument("--csv", required=True, help="CSV file to write")
    parser.add_argument("--summary", help="CSV file for mean, sigma and its bound (offset)")
    args = parser.parse_args(argv)

    try:
        if args.curve == "offset":
            if not args.summary:
                raise ValueError("the offset needs --summary")
            samples, summary, comment = collect_offset(args.folder, args.config, args.fast, args.vcm)
            write_csv(args.csv, ["fast", "vcm_v", "sample", "offset_mv"], comment, samples)
            write_csv(args.summary, ["fast", "vcm_v", "samples", "mean_mv", "sigma_mv", "sigma_upper_95_mv"],
                      comment, summary)
            for fast, vcm, count, mean, sigma, upper in summary:
                print(f"offset fast={fast} vcm={vcm}: mean {mean:.3f} mV, sigma {sigma:.3f} mV, "
                      f"95% bound {upper:.3f} mV ({count} samples)")
        elif args.curve == "hysteresis":
            rows, comment = collect_hysteresis(args.folder, args.config, args.vcm)
            write_csv(args.csv, ["vcm_v", "code", "rise_mv", "fall_mv", "hyst_mv", "nominal_mv"], comment, rows)
            print(f"hysteresis: {len(rows)} codes into {args.csv}")
        else:
            curve = CURVES[args.curve]
            rows, comment = collect_curve(args.folder, args.config, curve, args.fast, args.vcm)
            write_csv(args.csv, ["fast", "vcm_v", "frequency_hz", curve.heading], comment, rows)
            print(f"{args.curve}: {len(rows)} points into {args.csv}")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
