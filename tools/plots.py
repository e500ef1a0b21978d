#!/usr/bin/env python3
"""Datasheet figures from the CSV files of doc/data."""
import argparse
import io
import math
import pathlib
import sys
import textwrap
from dataclasses import dataclass

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402
import PIL.Image  # noqa: E402

WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 100
LARGEST_PNG_BYTES = 60_000
RANGES = {1.0: "fast range", 0.0: "low-power range"}

# text columns of the sweep tables; a row that names a failure leaves its figures blank,
# and the transistors' ripple shift is blank at the frequencies where they did not run
TEXT_COLUMNS = ("corner", "failure")
BLANK_COLUMNS = ("transistor_shift_mv",)
KEY_COLUMNS = ("fast", "dcm", "vcm_v", "sample", "code", "frequency_hz", "overdrive_mv", "slope_mv_per_ns")


@dataclass
class Table:
    path: pathlib.Path
    comment: str
    columns: dict

    def column(self, name):
        if name not in self.columns:
            raise ValueError(f"{self.path}: no column {name}")
        return self.columns[name]

    def groups(self, *names):
        """Row masks for each combination of the named columns, in sorted order."""
        keys = np.column_stack([self.column(name) for name in names])
        return {tuple(key): np.all(keys == key, axis=1) for key in sorted({tuple(row) for row in keys})}


def read_table(path):
    """A header line, a '#' line naming the run, then rows of numbers."""
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: needs a header, a comment and at least one row")
    header = [name.strip() for name in lines[0].split(",")]
    if lines[0].startswith("#") or not all(header) or len(set(header)) != len(header):
        raise ValueError(f"{path}:1: unreadable header: {lines[0]}")
    if not lines[1].startswith("#") or not lines[1][1:].strip():
        raise ValueError(f"{path}:2: no comment line naming the run")
    texts = [index for index, name in enumerate(header) if name in TEXT_COLUMNS]
    failure = header.index("failure") if "failure" in header else None
    rows, words = [], []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        row, blank = [], []
        if len(fields) == len(header):
            failed = failure is not None and fields[failure].strip() != ""
            blank = [index for index, field in enumerate(fields)
                     if not field.strip() and index not in texts and header[index] not in KEY_COLUMNS
                     and (failed or header[index] in BLANK_COLUMNS)]
            try:
                row = [math.nan if index in blank else 0.0 if index in texts else float(field)
                       for index, field in enumerate(fields)]
            except ValueError:
                row = []
        numbers = [value for index, value in enumerate(row) if index not in texts and index not in blank]
        if (len(row) != len(header) or not all(math.isfinite(value) for value in numbers)
                or any(not fields[index].strip() for index in texts if index != failure)):
            raise ValueError(f"{path}:{number}: unreadable row: {line}")
        rows.append(row)
        words.append([fields[index].strip() for index in texts])
    values = np.array(rows)
    columns = {name: values[:, index] for index, name in enumerate(header)}
    for position, index in enumerate(texts):
        columns[header[index]] = np.array([row[position] for row in words], dtype=object)
    return Table(path, lines[1][1:].strip(), columns)


FIGURES = {}


def figure(*stems):
    """Register a figure drawn from the tables of these CSV stems; the PNG takes the first stem."""
    def register(function):
        FIGURES[stems] = function
        return function
    return register


def new_figure(title, comment, rows=1, columns=1):
    fig, axes = plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, squeeze=False)
    fig.suptitle(title, fontsize=10)
    fig.text(0.01, 0.01, textwrap.fill(comment, 125), fontsize=6, va="bottom", color="0.3")
    return fig, axes


def layout_above_caption(fig):
    """Axes laid out above the caption of new_figure, whose 6 pt lines take about 0.1 inch each."""
    lines = max(text.get_text().count("\n") + 1 for text in fig.texts)
    fig.tight_layout(rect=(0, 0.02 + lines * 0.1 / HEIGHT_IN, 1, 1))


def range_label(fast, dcm=0.0):
    if dcm == 1.0:
        return "discontinuous range"
    if fast not in RANGES or dcm != 0.0:
        raise ValueError(f"fast = {fast:g}, dcm = {dcm:g} is no range")
    return RANGES[fast]


@figure("offset_tt", "offset_tt_summary")
def offset_histogram(samples, summary):
    offset = samples.column("offset_mv")
    sample_groups = samples.groups("fast", "vcm_v")
    summary_groups = summary.groups("fast", "vcm_v")
    if list(sample_groups) != list(summary_groups):
        raise ValueError(f"{samples.path} and {summary.path} hold different combinations")
    fast_values = sorted({fast for fast, _ in sample_groups}, reverse=True)
    vcm_values = sorted({vcm for _, vcm in sample_groups})

    step = 0.5
    low = math.floor(offset.min() / step) * step
    high = math.ceil(offset.max() / step) * step
    edges = np.arange(low, high + step / 2, step) if high > low else np.array([low - step, low + step])

    fig, axes = new_figure("Input offset at tt, mismatch samples, extracted", samples.comment,
                           len(fast_values), len(vcm_values))
    for (fast, vcm), mask in sample_groups.items():
        row = summary_groups[(fast, vcm)]
        if np.count_nonzero(row) != 1 or summary.column("samples")[row][0] != np.count_nonzero(mask):
            raise ValueError(f"{summary.path}: sample count of fast {fast:g}, vcm {vcm:g} does not match")
        mean, sigma, upper = (summary.column(name)[row][0] for name in ("mean_mv", "sigma_mv", "sigma_upper_95_mv"))
        axis = axes[fast_values.index(fast)][vcm_values.index(vcm)]
        axis.hist(offset[mask], bins=edges, color="tab:blue", edgecolor="white")
        axis.axvline(mean, color="black", linestyle="--", linewidth=0.8)
        axis.set_title(f"{range_label(fast)}, CM {vcm:.1f} V", fontsize=8)
        axis.text(0.02, 0.95, f"mean {mean:+.2f} mV\nsigma {sigma:.2f} mV\n95% bound {upper:.2f} mV",
                  transform=axis.transAxes, fontsize=7, va="top")
        axis.tick_params(labelsize=7)
    for axis in axes[-1]:
        axis.set_xlabel("offset (mV)", fontsize=8)
    for row in axes:
        row[0].set_ylabel("samples", fontsize=8)
    layout_above_caption(fig)
    return fig


@figure("hysteresis_tt")
def hysteresis_codes(table):
    code = table.column("code")
    fig, axes = new_figure("Trip points against the hysteresis code at tt, discontinuous range", table.comment)
    axis = axes[0][0]
    for (vcm,), mask in table.groups("vcm_v").items():
        if sorted(code[mask]) != [0, 1, 2, 3]:
            raise ValueError(f"{table.path}: CM {vcm:.1f} V does not hold codes 0 to 3 once each")
        codes = code[mask]
        rise, fall = table.column("rise_mv")[mask], table.column("fall_mv")[mask]
        target = rise[codes == 0][0] - table.column("nominal_mv")[mask]
        line, = axis.plot(codes, rise, marker="^", label=f"rising, CM {vcm:.1f} V")
        axis.plot(codes, fall, marker="v", color=line.get_color(), linestyle="--", label=f"falling, CM {vcm:.1f} V")
        axis.plot(codes, target, marker="x", color=line.get_color(), linestyle="none",
                  label=f"nominal falling, CM {vcm:.1f} V")
    axis.set_xticks([0, 1, 2, 3])
    axis.set_xlabel("code (HYS1, HYS0)", fontsize=8)
    axis.set_ylabel("trip point, INP minus INM (mV)", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7)
    layout_above_caption(fig)
    return fig


def frequency_plot(table, heading, title, ylabel, scale=None):
    frequency = table.column("frequency_hz")
    values = table.column(heading) if scale is None else scale(table.column(heading))
    fig, axes = new_figure(title, table.comment)
    axis = axes[0][0]
    for (fast, vcm), mask in table.groups("fast", "vcm_v").items():
        axis.plot(frequency[mask], values[mask], label=f"{range_label(fast)}, CM {vcm:.1f} V")
    axis.set_xscale("log")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7)
    return fig, axis


@figure("preamp_gain_tt")
def preamp_gain(table):
    if np.any(table.column("gain") <= 0):
        raise ValueError(f"{table.path}: a gain magnitude is not positive")
    fig, _ = frequency_plot(table, "gain", "Preamplifier differential gain at tt, extracted preamplifier",
                            "gain (dB)", lambda gain: 20 * np.log10(gain))
    layout_above_caption(fig)
    return fig


@figure("zout_real_tt")
def output_impedance(table):
    fig, axis = frequency_plot(table, "re_z_ohm", "Real part of the differential output impedance at tt, extracted",
                               "Re Z at OP, OM (ohm)")
    # a negative real part must show, so the log axis gets a linear band around zero
    if np.all(table.column("re_z_ohm") > 0):
        axis.set_yscale("log")
    else:
        axis.set_yscale("symlog", linthresh=1.0)
    layout_above_caption(fig)
    return fig


def sweep_lines(table, x_name, y_name, failed):
    """Points of each corner and range, in the table's order, with the failed points apart.

    Tables written before the discontinuous range have no dcm column, and their rows are all dcm = 0.
    """
    corners, fast, x, y = (table.column(name) for name in ("corner", "fast", x_name, y_name))
    dcm = table.columns["dcm"] if "dcm" in table.columns else np.zeros_like(fast)
    lines = {}
    ranges = sorted({(float(f), float(d)) for f, d in zip(fast, dcm)}, key=lambda key: (key[1], -key[0]))
    for corner in dict.fromkeys(corners):
        for value, discontinuous in ranges:
            mask = (corners == corner) & (fast == value) & (dcm == discontinuous)
            if np.any(mask):
                good = mask & np.isfinite(y)
                lines[(corner, value, discontinuous)] = (x[good], y[good], x[mask & failed & ~np.isfinite(y)])
    return lines


def sweep_plot(table, x_name, y_name, title, xlabel, ylabel):
    fig, axes = new_figure(title, table.comment)
    axis = axes[0][0]
    failures = []
    lines = sweep_lines(table, x_name, y_name, table.column("failure") != "")
    for index, ((corner, fast, dcm), (x, y, failed)) in enumerate(lines.items()):
        axis.plot(x, y, marker="o", markersize=3, linewidth=1, color=f"C{index}",
                  label=f"{corner}, {range_label(fast, dcm)}")
        failures += [(value, f"C{index}") for value in failed]
    axis.set_xscale("log")
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.grid(True, which="major", linewidth=0.3)
    axis.tick_params(labelsize=7)
    return fig, axis, failures


def mark_failures(axis, failures):
    """Failed points stand as crosses on the lower edge, since they have no value."""
    for index, (value, color) in enumerate(failures):
        axis.plot([value], [0.02], marker="x", color=color, linestyle="none",
                  transform=axis.get_xaxis_transform(), label="failed" if index == 0 else None)


def finish(fig, axis, failures, **legend):
    """Failures marked, legend and layout set, for the sweep plots."""
    mark_failures(axis, failures)
    axis.legend(fontsize=legend.pop("fontsize", 7), **legend)
    layout_above_caption(fig)
    return fig


def positive_scale(axis, values, threshold):
    if np.all(values[np.isfinite(values)] > 0):
        axis.set_yscale("log")
    else:
        axis.set_yscale("symlog", linthresh=threshold)


@figure("sweep_delay_overdrive")
def sweep_delay_overdrive(table):
    fig, axis, failures = sweep_plot(table, "overdrive_mv", "delay_ns",
                                     "Verilog-A model delay against overdrive, worse direction",
                                     "overdrive (mV)", "delay (ns)")
    positive_scale(axis, table.column("delay_ns"), 0.1)
    plain = matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}")
    axis.yaxis.set_minor_locator(matplotlib.ticker.LogLocator(subs=(2, 3, 5)))
    axis.yaxis.set_major_formatter(plain)
    axis.yaxis.set_minor_formatter(plain)
    axis.tick_params(which="both", labelsize=7)
    return finish(fig, axis, failures)


@figure("sweep_trip_slope")
def sweep_trip_slope(table):
    fig, axis, failures = sweep_plot(table, "slope_mv_per_ns", "lag_mean_mv",
                                     "Verilog-A model trip error against input slope, mean of both directions",
                                     "input slope (mV/ns)", "trip error past the trip point (mV)")
    positive_scale(axis, table.column("lag_mean_mv"), 0.01)
    return finish(fig, axis, failures)


@figure("sweep_ripple")
def sweep_ripple(table):
    frequency = table.column("frequency_hz") / 1e6
    table.columns["frequency_mhz"] = frequency
    fig, axis, failures = sweep_plot(table, "frequency_mhz", "model_shift_mv",
                                     "Mean trip shift under 100 mVpp supply ripple, model and transistors",
                                     "ripple frequency (MHz)", "trip shift (mV)")
    failed = np.array(["transistors:" in text for text in table.column("failure")], dtype=bool)
    lines = sweep_lines(table, "frequency_mhz", "transistor_shift_mv", failed)
    for index, (x, y, missed) in enumerate(lines.values()):
        axis.plot(x, y, marker="s", markersize=5, linestyle="none", color=f"C{index}", fillstyle="none",
                  label="extracted transistors" if index == 0 else None)
        failures += [(value, f"C{index}") for value in missed]
    both = np.concatenate([table.column("model_shift_mv"), table.column("transistor_shift_mv")])
    positive_scale(axis, both, 1e-4)
    return finish(fig, axis, failures, fontsize=6, ncol=3)


def save_png(fig, path):
    """The figure as a PNG of at most 256 colours, which keeps a plot of many lines small."""
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    buffer.seek(0)
    with PIL.Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=256).save(path, optimize=True)


def draw(tables, out):
    """Every registered figure whose tables are given; every given table must be drawn."""
    unused = set(tables)
    written = []
    for stems, function in FIGURES.items():
        present = [stem for stem in stems if stem in tables]
        if not present:
            continue
        if len(present) != len(stems):
            missing = sorted(set(stems) - set(present))
            raise ValueError(f"{function.__name__} needs {', '.join(missing)} as well")
        fig = function(*(tables[stem] for stem in stems))
        path = pathlib.Path(out) / f"{stems[0]}.png"
        path.parent.mkdir(parents=True, exist_ok=True)
        save_png(fig, path)
        plt.close(fig)
        if path.stat().st_size > LARGEST_PNG_BYTES:
            raise ValueError(f"{path}: {path.stat().st_size} bytes, more than {LARGEST_PNG_BYTES}")
        unused -= set(stems)
        written.append(path)
    if unused:
        raise ValueError(f"no figure reads {', '.join(sorted(unused))}")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("tables", nargs="+", help="CSV files")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        tables = {pathlib.Path(path).stem: read_table(path) for path in args.tables}
        for path in draw(tables, args.out):
            print(f"{path}: {path.stat().st_size} bytes")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
