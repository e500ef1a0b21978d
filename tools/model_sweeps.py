#!/usr/bin/env python3
"""Delay, trip error and ripple shift of the fitted Verilog-A model over a sweep, and their collection."""
import argparse
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import curves  # noqa: E402
import model_bench  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
OSDI = ROOT / "build/model/narzcd.osdi"

OVERDRIVES_MV = [1, 2, 5, 10, 20, 50, 100]
SLOPES_MV_PER_NS = [0.01, 0.03, 0.1, 0.3, 1, 3, 10]
RIPPLE_MHZ = [1, 2, 5, 10, 20, 50, 100]

# the delay bench's step starts this far on the other side of the trip point
BEFORE_MV = 50


@dataclass(frozen=True)
class Sweep:
    file: str
    key: str
    points: tuple
    values: tuple


SWEEPS = {
    "delay_overdrive": Sweep("delay_overdrive.csv", "overdrive_mv", tuple(OVERDRIVES_MV),
                             ("delay_rise_ns", "delay_fall_ns", "delay_ns")),
    "trip_slope": Sweep("trip_slope.csv", "slope_mv_per_ns", tuple(SLOPES_MV_PER_NS),
                        ("error_rise_mv", "error_fall_mv", "lag_mean_mv")),
    "ripple": Sweep("ripple.csv", "frequency_hz", tuple(f * 1e6 for f in RIPPLE_MHZ),
                    ("trip_quiet_mv", "trip_ripple_mv", "shift_mv")),
}


class PointFailure(Exception):
    """A point that ran but gave no answer; it is recorded, not dropped."""


# measurements

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def figures(text, names):
    """The named 'name = value' lines of a log, each once and a finite number."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise PointFailure(f"{name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise PointFailure(f"{name} is not a number: {value}") from None
            if not math.isfinite(found[name]):
                raise PointFailure(f"{name} is not a number: {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise PointFailure("printed no " + ", ".join(missing))
    return found


def worst_delay(rise, fall):
    return max(rise, fall)


def trip_errors(input_rise, input_fall, trip_up, trip_down):
    """Input at the decision minus the slow trip point of the same direction, and the mean lag.

    The lag is taken in the direction of travel, so the falling error counts with its sign turned.
    """
    error_rise = input_rise - trip_up
    error_fall = input_fall - trip_down
    return error_rise, error_fall, (error_rise - error_fall) / 2


def ripple_shift(quiet, rippled):
    return abs(rippled - quiet)


# decks around the model

bench_parts = model_bench.bench_parts
inline = model_bench.inline


def model_deck(env, params, bench, title, control=None, parameters=()):
    """A bench deck with the model in place of the transistors, and control lines of its own if given."""
    return model_bench.bench_deck(env, bench, model_bench.model_dut(params), [f"pre_osdi {OSDI}"], title,
                                  control, parameters)


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise SystemExit(f"error: '{old}' is not in the delay bench's control text exactly once")
    return text.replace(old, new)


def delay_control(overdrive_mv):
    _, control = bench_parts("delay.sp")
    text = "\n".join(inline(control))
    text = replace_once(text, "let low_end = vcmv + $trip_up + 10m",
                        f"let low_end = vcmv + $trip_up + {overdrive_mv:g}m")
    text = replace_once(text, "let high_end = vcmv + $trip_down - 10m",
                        f"let high_end = vcmv + $trip_down - {overdrive_mv:g}m")
    return text.splitlines()


def range_limit(fast, dcm=0):
    """The range's delay limit, which sets the time scales as in the delay bench."""
    return (1 - dcm) * (40e-9 - 32e-9 * fast) + dcm * 100e-9


def number(value):
    return f"{value:.9g}"


def slope_control(slope_mv_per_ns, fast, dcm=0):
    rate = slope_mv_per_ns * 1e6
    limit = range_limit(fast, dcm)
    before = BEFORE_MV * 1e-3
    # the ramp goes past the trip point by the lag that a decision taking 1.5 delay limits leaves
    after = max(30e-3, 1.5 * rate * limit)
    ramp = (before + after) / rate
    hold = 20 * limit
    t0, t1 = hold, hold + ramp
    t2 = t1 + hold
    t3 = t2 + hold
    t4 = t3 + ramp
    stop = t4 + hold
    # the largest step moves the source by 2 uV, or by the ramp over a thousandth of the limit
    step = max(2e-6 / rate, limit / 1000)
    corners = [("0", "up_start"), (t0, "up_start"), (t1, "up_start + span"), (t2, "up_start + span"),
               (t2 + 1e-9, "down_start"), (t3, "down_start"), (t4, "down_start - span")]
    trip = model_bench.control_text("trip.ctl").splitlines()

    lines = ["set num_threads=1",
             "let half = vddv/2",
             "",
             "* trip points on a slow ramp, coarse then fine",
             "set trip_centre = 0", "set trip_span = 60m", "set trip_rate = 1e4", *trip,
             "set trip_centre = $trip_mid", "set trip_span = 6m", "set trip_rate = 1e3", *trip,
             "",
             "* ramps from 50 mV before each trip point, up then down",
             f"let span = {number(before)} + {number(after)}",
             f"let up_start = vcmv + $trip_up - {number(before)}",
             f"let down_start = vcmv + $trip_down + {number(before)}",
             f"let ramp = vector({2 * len(corners)})"]
    for index, (time, level) in enumerate(corners):
        time = time if isinstance(time, str) else number(time)
        lines += [f"let ramp[{2 * index}] = {time}", f"let ramp[{2 * index + 1}] = {level}"]
    lines += ["alter @vinp[pwl] = ramp",
              f"tran {number(step)} {number(stop)}",
              "",
              "let out_before_rise = -1",
              f"meas tran out_before_rise find v(out) at={number(t0)}",
              "let out_before_fall = -1",
              f"meas tran out_before_fall find v(out) at={number(t3)}",
              "let t_rise = -1",
              f"meas tran t_rise when v(out)=$&half rise=1 from={number(t0)}",
              "let t_fall = -1",
              f"meas tran t_fall when v(out)=$&half fall=1 from={number(t3)}",
              "if (out_before_rise gt 0.1*vddv) or (out_before_rise lt -0.5)",
              "  echo \"error: OUT is not low before the rising ramp\"", "  quit 1", "end",
              "if out_before_fall lt 0.9*vddv",
              "  echo \"error: OUT is not high before the falling ramp\"", "  quit 1", "end",
              f"if (t_rise lt {number(t0)}) or (t_rise gt {number(t1)})",
              "  echo \"error: no rising decision on the rising ramp\"", "  quit 1", "end",
              f"if (t_fall lt {number(t3)}) or (t_fall gt {number(t4)})",
              "  echo \"error: no falling decision on the falling ramp\"", "  quit 1", "end",
              "",
              "* source level at each decision, against the common mode",
              f"let input_rise = ($trip_up - {number(before)} + {number(rate)}*(t_rise - {number(t0)}))*1e3",
              f"let input_fall = ($trip_down + {number(before)} - {number(rate)}*(t_fall - {number(t3)}))*1e3",
              "let trip_up_mv = $trip_up*1e3",
              "let trip_down_mv = $trip_down*1e3",
              "echo \"trip_up_mv = $&trip_up_mv\"",
              "echo \"trip_down_mv = $&trip_down_mv\"",
              "echo \"input_rise_mv = $&input_rise\"",
              "echo \"input_fall_mv = $&input_fall\""]
    return lines


# ngspice runs of single points

CHECK = re.compile(r"^error: (.+?)\s*$", re.M)
MEASURE = re.compile(r"Error: measure\s+(\S+)\s+(.*?)\s*$", re.M)
BROKEN = re.compile(r"Error:|Fatal|^error", re.M | re.I)


def classify(status, log, notes):
    """The reason a point failed, or None; a deck that can't run at all stops the command."""
    checks = CHECK.findall(log)
    measures = [f"measure {name} failed ({why})" for name, why in MEASURE.findall(notes)]
    rest = MEASURE.sub("", notes)
    rest = CHECK.sub("", log) + "\n" + rest
    if BROKEN.search(rest) or (status != 0 and not checks):
        tail = "\n".join((log + notes).splitlines()[-15:])
        raise SystemExit(f"error: ngspice could not run the deck (exit {status}):\n{tail}")
    reasons = checks + measures
    return "; ".join(reasons).replace(",", ";") if reasons else None


def run_point(deck, folder, name):
    status, text, notes = model_bench.run_deck(deck, folder, name)
    reason = classify(status, text, notes)
    if reason:
        raise PointFailure(reason)
    return text


def label(value):
    return f"{value:g}".replace(".", "p").replace("+", "")


def delay_point(env, params, folder, overdrive_mv):
    title = f"narzcd model delay at {overdrive_mv:g} mV overdrive after 50 mV the other way"
    deck = model_deck(env, params, "delay.sp", title, delay_control(overdrive_mv))
    text = run_point(deck, folder, f"delay_{label(overdrive_mv)}mv")
    found = figures(text, ["delay_rise_ns", "delay_fall_ns", "delay_ns"])
    worst = worst_delay(found["delay_rise_ns"], found["delay_fall_ns"])
    if not math.isclose(worst, found["delay_ns"], rel_tol=1e-6, abs_tol=1e-6):
        raise PointFailure(f"the deck's worst delay {found['delay_ns']:g} ns is not the worse of both directions")
    return found["delay_rise_ns"], found["delay_fall_ns"], worst


def slope_point(env, params, folder, slope):
    title = f"narzcd model trip error on a {slope:g} mV/ns ramp"
    deck = model_deck(env, params, "delay.sp", title,
                      slope_control(slope, float(env["SIGNOFF_FAST"]), float(env["SIGNOFF_DCM"])))
    text = run_point(deck, folder, f"slope_{label(slope)}")
    found = figures(text, ["trip_up_mv", "trip_down_mv", "input_rise_mv", "input_fall_mv"])
    return trip_errors(found["input_rise_mv"], found["input_fall_mv"], found["trip_up_mv"], found["trip_down_mv"])


def ripple_point(env, params, folder, frequency):
    title = f"narzcd model trip-point shift under a 100 mVpp square ripple at {frequency / 1e6:g} MHz"
    deck = model_deck(env, params, "ripple.sp", title, parameters=[("fripple", frequency)])
    text = run_point(deck, folder, f"ripple_{label(frequency / 1e6)}mhz")
    found = figures(text, ["trip_quiet_mv", "trip_ripple_mv", "shift_mv"])
    quiet, rippled = found["trip_quiet_mv"], found["trip_ripple_mv"]
    # the trip points are printed to six digits, the shift from their full values
    if not math.isclose(ripple_shift(quiet, rippled), found["shift_mv"],
                        abs_tol=1e-5 * max(abs(quiet), abs(rippled), 1e-3)):
        raise PointFailure(f"the deck's shift {found['shift_mv']:g} mV is not its two trip points apart")
    return quiet, rippled, found["shift_mv"]


# per-run tables

def conditions(env):
    fast = float(env["SIGNOFF_FAST"])
    dcm, code = float(env.get("SIGNOFF_DCM", "0")), float(env.get("SIGNOFF_HYS", "0"))
    # the discontinuous range is named ahead of FAST, which it overrides
    selection = f"dcm {dcm:g} hys {code:g}, fast {fast:g}" if dcm else f"fast {fast:g}"
    return (f"{env['SIGNOFF_CORNER']} ({env['SIGNOFF_PROCESS']}, {float(env['SIGNOFF_VDD']):g} V, "
            f"{float(env['SIGNOFF_TEMP']):g} C, res {env['SIGNOFF_RES']}, cap {env['SIGNOFF_CAP']}), "
            f"{selection}, vcm {float(env['SIGNOFF_VCM']):.1f} V")


def write_run_table(path, sweep, comment, results):
    lines = [",".join([sweep.key, *sweep.values, "failure"]), f"# {comment}"]
    for point, result in results:
        if isinstance(result, str):
            lines.append(",".join([f"{point:g}", *[""] * len(sweep.values), result]))
        else:
            lines.append(",".join([f"{point:g}", *[f"{value:.6g}" for value in result], ""]))
    path.write_text("\n".join(lines) + "\n")


def sweep_points(function, points):
    results = []
    for point in points:
        try:
            results.append((point, function(point)))
        except PointFailure as failure:
            results.append((point, str(failure) or "no reason given"))
    return results


def summary(name, results, point, column):
    for at, result in results:
        if math.isclose(at, point) and not isinstance(result, str):
            print(f"{name} = {result[column]:.4g}")
            return


def run():
    env = model_bench.environment()
    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP"):
        if not os.environ.get(name):
            raise SystemExit(f"error: not set: {name}")
        env[name] = os.environ[name]
    if not OSDI.exists():
        raise SystemExit(f"error: {OSDI.relative_to(ROOT)} is not built (make model)")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    _, params = model_bench.fitted_model(env, folder)

    comment = (f"bench sweeps at {conditions(env)}, Verilog-A model fitted to the run's own block runs, "
               f"ngspice decks on the model alone")
    runs = {
        "delay_overdrive": sweep_points(lambda od: delay_point(env, params, folder, od), OVERDRIVES_MV),
        "trip_slope": sweep_points(lambda slope: slope_point(env, params, folder, slope), SLOPES_MV_PER_NS),
        "ripple": sweep_points(lambda f: ripple_point(env, params, folder, f), SWEEPS["ripple"].points),
    }
    for name, results in runs.items():
        write_run_table(folder / SWEEPS[name].file, SWEEPS[name], comment, results)

    for overdrive in (1, 10, 100):
        summary(f"delay_{overdrive}mv_ns", runs["delay_overdrive"], overdrive, 2)
    for slope, text in ((0.01, "0d01"), (1, "1"), (10, "10")):
        summary(f"trip_error_{text}mv_per_ns_mv", runs["trip_slope"], slope, 2)
    for frequency in (10, 50):
        summary(f"ripple_shift_{frequency}mhz_mv", runs["ripple"], frequency * 1e6, 2)
    failed = sum(isinstance(result, str) for results in runs.values() for _, result in results)
    print(f"failed_points = {failed}")


# collection into doc/data

MODEL_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)(?:_dcm_(?P<dcm>[0-9.]+))?_fast_(?P<fast>[0-9.]+)"
                          r"_vcm_(?P<vcm>-?[0-9.]+)$")
RIPPLE_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)(?:_dcm_(?P<dcm>[0-9.]+))?_fast_(?P<fast>[0-9.]+)"
                           r"_fripple_(?P<fripple>[0-9.e+]+)_vcm_(?P<vcm>-?[0-9.]+)$")
CONDITIONS = re.compile(r"^bench sweeps at (?P<corner>[a-z0-9_]+) \((?P<conditions>[^)]+)\), "
                        r"(?:dcm (?P<dcm>\S+) hys (?P<hys>\S+), )?fast (?P<fast>\S+), vcm (?P<vcm>\S+) V,")
RUN_LINE = re.compile(r"^\* run at (?P<process>[a-z]+), (?P<conditions>.+)$")
RANGE_ORDER = ["fast", "low", "dcm"]
RANGE_WORDS = {"fast": "fast", "low": "low-power", "dcm": "discontinuous"}


@dataclass
class Run:
    folder: pathlib.Path
    corner: str
    fast: float
    dcm: float
    vcm: float
    fripple: float | None = None

    @property
    def range(self):
        """The range that FAST and DCM select; DCM wins whatever FAST is."""
        return "dcm" if self.dcm > 0.5 else "fast" if self.fast > 0.5 else "low"


def find_runs(folders, bench, pattern):
    runs = []
    for folder in folders:
        bench_folder = pathlib.Path(folder) / "spec" / bench
        if not bench_folder.is_dir():
            raise ValueError(f"{bench_folder}: no runs of bench {bench}")
        for path in sorted(p for p in bench_folder.iterdir() if p.is_dir()):
            match = pattern.match(path.name)
            if not match:
                raise ValueError(f"{path}: the run folder's name does not give its corner and parameters")
            fripple = float(match.group("fripple")) if "fripple" in pattern.groupindex else None
            runs.append(Run(path, match.group("corner"), float(match.group("fast")), float(match.group("dcm") or 0),
                            float(match.group("vcm")), fripple))
    return runs


def check_runs(runs, wanted, what):
    found = sorted((run.corner, run.range, run.vcm, run.fripple) for run in runs)
    if found != sorted(wanted):
        raise ValueError(f"{what}: runs {found}, expected {sorted(wanted)}")


def read_run_table(path, sweep):
    """A sweep's own table: every point once, in order, each with values or a reason."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: the run wrote no table")
    lines = path.read_text().splitlines()
    header = [sweep.key, *sweep.values, "failure"]
    if not lines or lines[0].split(",") != header:
        raise ValueError(f"{path}:1: header is not {','.join(header)}")
    if len(lines) < 2 or not lines[1].startswith("# "):
        raise ValueError(f"{path}:2: no comment line")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: unreadable row: {line}")
        try:
            point = float(fields[0])
            if fields[-1]:
                if any(fields[1:-1]):
                    raise ValueError
                values = None
            else:
                values = [float(field) for field in fields[1:-1]]
                if not all(math.isfinite(value) for value in values):
                    raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable row: {line}") from None
        rows.append((point, values, fields[-1]))
    points = [row[0] for row in rows]
    if len(points) != len(sweep.points) or not all(math.isclose(a, b) for a, b in zip(points, sweep.points)):
        raise ValueError(f"{path}: points {points}, expected {list(sweep.points)}")
    return lines[1][2:], rows


def model_conditions(comment, run, path):
    match = CONDITIONS.search(comment)
    if (not match or match.group("corner") != run.corner or float(match.group("fast")) != run.fast
            or float(match.group("dcm") or 0) != run.dcm or float(match.group("vcm")) != run.vcm):
        raise ValueError(f"{path}: the comment does not name the run's corner {run.corner}, range and vcm")
    if float(match.group("hys") or 0) != 0:
        raise ValueError(f"{path}: the sweeps stand at hysteresis code 0")
    return match.group("conditions")


def transistor_conditions(run):
    deck = run.folder / "run.sp"
    first = deck.read_text().splitlines()[:1] if deck.is_file() else []
    match = RUN_LINE.match(first[0].strip()) if first else None
    if not match:
        raise ValueError(f"{deck}: no '* run at' line")
    return f"{match.group('process')}, {match.group('conditions')}"


def corner_conditions(corner, texts):
    """Conditions as the transistors' decks name them, the process left out where it is the corner's name."""
    text = next(iter(texts[corner]))
    return text.removeprefix(f"{corner}, ")


def supply_and_temperature(text):
    match = re.search(r"^(\w+), (\S+) V, (\S+) C", text)
    if not match:
        raise ValueError(f"no process, supply and temperature in '{text}'")
    return match.group(1), float(match.group(2)), float(match.group(3))


def transistor_shift(run):
    """The ripple bench's shift, or the reason that the run gave none."""
    try:
        return curves.figure_of(run, "shift_mv"), ""
    except ValueError as error:
        return None, f"transistors: {error}".replace(",", ";")


def join(values, form):
    return " and ".join(form(value) for value in values)


def netlists(cells):
    """What a run simulated, from the cells that it took extracted."""
    blocks = [cell for cell in cells if cell != "narzcd"]
    if "narzcd" not in cells:
        return f"extracted {', '.join(blocks)} with the other blocks on the schematic"
    if blocks:
        return f"the flat extracted macro narzcd, its blocks extracted ({', '.join(blocks)})"
    return "the flat extracted macro narzcd"


def collect(model_folders, ripple_folders, config, corners, ranges, vcm_values, frequencies):
    model_runs = find_runs(model_folders, "sweeps", MODEL_FOLDER)
    check_runs(model_runs, [(c, r, v, None) for c in corners for r in ranges for v in vcm_values],
               ", ".join(map(str, model_folders)))
    ripple_runs = find_runs(ripple_folders, "ripple", RIPPLE_FOLDER)
    check_runs(ripple_runs, [(c, r, v, f) for c in corners for r in ranges for v in vcm_values
                             for f in frequencies], ", ".join(map(str, ripple_folders)))
    model_cells = curves.extracted_cells(model_runs)
    ripple_cells = curves.extracted_cells(ripple_runs)

    order = {corner: index for index, corner in enumerate(corners)}
    model_runs.sort(key=lambda run: (order[run.corner], RANGE_ORDER.index(run.range), run.vcm))
    tables = {name: [] for name in SWEEPS}
    corner_text, transistor_text = {}, {}
    for run in model_runs:
        for name, sweep in SWEEPS.items():
            path = run.folder / sweep.file
            comment, rows = read_run_table(path, sweep)
            corner_text.setdefault(run.corner, set()).add(model_conditions(comment, run, path))
            keys = [run.corner, f"{run.fast:g}", f"{run.dcm:g}", f"{run.vcm:.1f}"]
            for point, values, failure in rows:
                if name == "ripple":
                    tables[name].append((keys, point, values, failure, run))
                else:
                    fields = [""] * len(sweep.values) if values is None else [f"{v:.6g}" for v in values]
                    tables[name].append([*keys, f"{point:g}", *fields, failure])
    for run in ripple_runs:
        transistor_text.setdefault(run.corner, set()).add(transistor_conditions(run))
    for corner in corners:
        model_set, transistor_set = corner_text.get(corner, set()), transistor_text.get(corner, set())
        if (len(model_set) != 1 or len(transistor_set) != 1
                or supply_and_temperature(*model_set) != supply_and_temperature(*transistor_set)):
            raise ValueError(f"corner {corner}: the model's runs and the transistors' name different conditions "
                             f"({sorted(model_set)}, {sorted(transistor_set)})")

    ripple_rows = []
    for keys, point, values, failure, run in tables["ripple"]:
        match = [r for r in ripple_runs if (r.corner, r.range, r.vcm) == (run.corner, run.range, run.vcm)
                 and math.isclose(r.fripple, point)]
        transistors, transistor_failure = transistor_shift(match[0]) if match else (None, "")
        model = "" if values is None else f"{values[2]:.6g}"
        shift = "" if transistors is None else f"{transistors:.6g}"
        reasons = "; ".join(reason for reason in (failure and f"model: {failure}", transistor_failure) if reason)
        ripple_rows.append([*keys, f"{point:g}", model, shift, reasons])

    corners_text = join(corners, lambda corner: f"{corner} ({corner_conditions(corner, transistor_text)})")
    ranges_text = join([r for r in RANGE_ORDER if r in ranges], lambda r: RANGE_WORDS[r])
    vcm_text = join(sorted(vcm_values), lambda value: f"{value:.1f}")
    model_comment = (f"signoff sim {config}, bench sweeps, corners {corners_text}, ranges {ranges_text} "
                     f"(hysteresis code 0), vcm {vcm_text} V, Verilog-A model only, fitted at each corner to "
                     f"block runs of its range, {netlists(model_cells)}")
    transistors_text = "the same netlists" if ripple_cells == model_cells else netlists(ripple_cells)
    transistor_comment = (f"transistors from bench ripple at the same corners, ranges and vcm, "
                          f"fripple {join(frequencies, lambda f: f'{f / 1e6:g}')} MHz, nominal devices, "
                          f"{transistors_text}")
    keys = ["corner", "fast", "dcm", "vcm_v"]
    written = {
        "sweep_delay_overdrive.csv": ([*keys, "overdrive_mv", "delay_rise_ns", "delay_fall_ns", "delay_ns",
                                       "failure"], model_comment, tables["delay_overdrive"]),
        "sweep_trip_slope.csv": ([*keys, "slope_mv_per_ns", "error_rise_mv", "error_fall_mv", "lag_mean_mv",
                                  "failure"], model_comment, tables["trip_slope"]),
        "sweep_ripple.csv": ([*keys, "frequency_hz", "model_shift_mv", "transistor_shift_mv", "failure"],
                             f"{model_comment}; {transistor_comment}", ripple_rows),
    }
    return written


def write_table(path, header, comment, rows):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([",".join(header), f"# {comment}", *(",".join(row) for row in rows)]) + "\n")


def values_of(text):
    return [float(value) for value in text.split(",")]


def range_names(text):
    names = text.split(",")
    unknown = [name for name in names if name not in RANGE_ORDER]
    if unknown or len(set(names)) != len(names):
        raise argparse.ArgumentTypeError(f"ranges are fast, low and dcm, each once: {text}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("run", help="the sweeps at the corner and range that signoff set")
    gather = commands.add_parser("collect", help="the sweeps' tables and the transistors' ripple runs into CSV files")
    gather.add_argument("--model", nargs="+", required=True, help="output folders of signoff sim for bench sweeps")
    gather.add_argument("--ripple", nargs="+", required=True, help="output folders of signoff sim for bench ripple")
    gather.add_argument("--config", required=True)
    gather.add_argument("--corners", type=lambda text: text.split(","), required=True)
    gather.add_argument("--ranges", type=range_names, required=True, help="fast, low and dcm, comma-separated")
    gather.add_argument("--vcm", type=values_of, required=True)
    gather.add_argument("--fripple", type=values_of, required=True, help="ripple frequencies of the transistors (Hz)")
    gather.add_argument("--out", required=True, help="folder for the CSV files")
    args = parser.parse_args(argv)

    if args.command == "run":
        run()
        return 0
    try:
        written = collect(args.model, args.ripple, args.config, args.corners, args.ranges, args.vcm, args.fripple)
        for name, (header, comment, rows) in written.items():
            write_table(pathlib.Path(args.out) / name, header, comment, rows)
            failed = sum(1 for row in rows if row[-1])
            print(f"{name}: {len(rows)} points, {failed} failed")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
