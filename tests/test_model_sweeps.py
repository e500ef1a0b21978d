import pathlib
import shutil
import sys

import matplotlib.image
import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import model_sweeps  # noqa: E402
import plots  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "model_sweeps"
CORNERS = {"tt": "tt, 1.8 V, 27 C", "ss_hot": "ss, 1.62 V, 125 C, res high, cap high"}
MODEL_CONDITIONS = {"tt": "tt, 1.8 V, 27 C, res typical, cap typical", "ss_hot": CORNERS["ss_hot"]}


def case(name):
    return (CASES / name).read_text()


# figures printed by a deck

def test_figures_known_answer():
    found = model_sweeps.figures(case("delay.log"), ["delay_rise_ns", "delay_fall_ns", "delay_ns"])
    assert found == {"delay_rise_ns": 2.4484, "delay_fall_ns": 3.5901, "delay_ns": 3.5901}


def test_figure_missing_fails():
    with pytest.raises(model_sweeps.PointFailure, match="printed no shift_mv"):
        model_sweeps.figures(case("delay.log"), ["delay_ns", "shift_mv"])


@pytest.mark.parametrize("text, message", [
    ("delay_ns = 3.2\ndelay_ns = 3.3\n", "printed twice"),
    ("delay_ns = abc\n", "not a number"),
    ("delay_ns = nan\n", "not a number"),
])
def test_garbled_figure_fails(text, message):
    with pytest.raises(model_sweeps.PointFailure, match=message):
        model_sweeps.figures(text, ["delay_ns"])


# measurements

@pytest.mark.parametrize("rise, fall", [(2.0, 5.0), (5.0, 2.0)])
def test_worst_delay_either_order(rise, fall):
    assert model_sweeps.worst_delay(rise, fall) == 5.0


def test_trip_errors_known_answer():
    # decisions 1 mV above the rising trip and 3 mV below the falling one
    error_rise, error_fall, lag = model_sweeps.trip_errors(1.5, -3.25, 0.5, -0.25)
    assert error_rise == pytest.approx(1.0)
    assert error_fall == pytest.approx(-3.0)
    assert lag == pytest.approx(2.0)


def test_trip_errors_early_decision_counts_against_the_lag():
    _, _, lag = model_sweeps.trip_errors(0.0, 0.0, 1.0, 0.0)
    assert lag == pytest.approx(-0.5)


@pytest.mark.parametrize("quiet, rippled", [(0.25, 0.1), (0.1, 0.25)])
def test_ripple_shift_either_order(quiet, rippled):
    assert model_sweeps.ripple_shift(quiet, rippled) == pytest.approx(0.15)


# ngspice outcomes

def test_clean_run_has_no_failure():
    assert model_sweeps.classify(0, case("delay.log"), case("delay.err")) is None


def test_failed_check_is_a_point_failure():
    assert model_sweeps.classify(1, case("check_failure.log"), case("check_failure.err")) \
        == "no rising decision on the rising ramp"


def test_failed_measure_is_named():
    reason = model_sweeps.classify(1, case("measure_failure.log"), case("measure_failure.err"))
    assert reason.startswith("no rising decision on the rising ramp; measure t_rise failed")


def test_failed_measure_alone_still_fails_the_point():
    reason = model_sweeps.classify(0, case("delay.log"), case("measure_failure.err"))
    assert reason.startswith("measure t_rise failed")


@pytest.mark.parametrize("status, log, notes", [
    (1, "broken.log", "broken.err"),
    (0, "delay.log", "broken.err"),
    (1, "delay.log", "delay.err"),
])
def test_deck_that_cannot_run_stops_the_command(status, log, notes):
    with pytest.raises(SystemExit, match="could not run"):
        model_sweeps.classify(status, case(log), case(notes))


# control text

def test_delay_control_sets_the_overdrive_both_ways():
    text = "\n".join(model_sweeps.delay_control(2))
    assert "let low_end = vcmv + $trip_up + 2m" in text
    assert "let high_end = vcmv + $trip_down - 2m" in text
    assert "10m" not in text.replace("trip_span", "")


def test_delay_control_fails_if_the_bench_changed(monkeypatch):
    monkeypatch.setattr(model_sweeps, "inline", lambda lines: ["let low_end = vcmv + $trip_up + 20m"])
    with pytest.raises(SystemExit, match="exactly once"):
        model_sweeps.delay_control(5)


def test_slope_control_ramp_has_the_slope():
    lines = model_sweeps.slope_control(0.5, 1.0)
    values = {line.split(" = ")[0]: line.split(" = ")[1] for line in lines if line.startswith("let ramp[")}
    start, end = float(values["let ramp[2]"]), float(values["let ramp[4]"])
    span = next(line for line in lines if line.startswith("let span")).split(" = ")[1]
    before, after = (float(part) for part in span.split(" + "))
    assert before == pytest.approx(0.05)
    assert (before + after) / (end - start) == pytest.approx(0.5e6)


# run tables

def run_results(scale):
    return {name: [(point, (1.0 * scale, 2.0 * scale, 3.0 * scale)) for point in sweep.points]
            for name, sweep in model_sweeps.SWEEPS.items()}


def write_run(folder, corner, fast, dcm, scale, failures=()):
    run = folder / f"{corner}_dcm_{dcm:.1f}_fast_{fast:.1f}_vcm_0.0"
    run.mkdir(parents=True)
    shutil.copy(CASES / "cells.spice", run)
    selection = f"dcm {dcm:g} hys 0, fast {fast:g}" if dcm else f"fast {fast:g}"
    comment = (f"bench sweeps at {corner} ({MODEL_CONDITIONS[corner]}), {selection}, vcm 0.0 V, "
               f"Verilog-A model fitted to the run's own block runs")
    for name, results in run_results(scale).items():
        results = [(point, failures[0] if (name, point) in failures[1:] else result) for point, result in results]
        sweep = model_sweeps.SWEEPS[name]
        model_sweeps.write_run_table(run / sweep.file, sweep, comment, results)
    return run


def test_run_table_round_trip_with_a_failure(tmp_path):
    sweep = model_sweeps.SWEEPS["delay_overdrive"]
    results = [(point, (1.0, 2.5, 2.5)) for point in sweep.points]
    results[0] = (1, "no rising decision after the rising step")
    model_sweeps.write_run_table(tmp_path / "t.csv", sweep, "bench sweeps at tt", results)
    comment, rows = model_sweeps.read_run_table(tmp_path / "t.csv", sweep)
    assert comment == "bench sweeps at tt"
    assert rows[0] == (1.0, None, "no rising decision after the rising step")
    assert rows[3] == (10.0, [1.0, 2.5, 2.5], "")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "points"),
    (lambda lines: lines[:3] + lines[4:], "points"),
    (lambda lines: lines[:3] + ["2,1.0,x,2.0,"] + lines[4:], "unreadable row"),
    (lambda lines: lines[:3] + ["2,1.0,2.0,"] + lines[4:], "unreadable row"),
    (lambda lines: lines[:3] + ["2,1.0,2.0,2.0,no decision"] + lines[4:], "unreadable row"),
    (lambda lines: lines[:3] + ["2,,,,"] + lines[4:], "unreadable row"),
    (lambda lines: [lines[0]] + lines[2:], "no comment line"),
    (lambda lines: ["overdrive_mv,delay_ns,failure"] + lines[1:], "header"),
])
def test_bad_run_table_fails(tmp_path, edit, message):
    sweep = model_sweeps.SWEEPS["delay_overdrive"]
    model_sweeps.write_run_table(tmp_path / "t.csv", sweep, "bench sweeps at tt",
                                 [(point, (1.0, 2.0, 2.0)) for point in sweep.points])
    lines = (tmp_path / "t.csv").read_text().splitlines()
    (tmp_path / "t.csv").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(ValueError, match=message):
        model_sweeps.read_run_table(tmp_path / "t.csv", sweep)


def test_missing_run_table_fails(tmp_path):
    with pytest.raises(ValueError, match="wrote no table"):
        model_sweeps.read_run_table(tmp_path / "absent.csv", model_sweeps.SWEEPS["ripple"])


# collection

FREQUENCIES = [10e6, 50e6]
# FAST and DCM of each range as the Makefile runs it, and the folder that holds its runs
RANGES = {"fast": (1.0, 0.0, ""), "low": (0.0, 0.0, ""), "dcm": (0.0, 1.0, "_dcm")}
SCALES = {("tt", "fast"): 2, ("tt", "low"): 1, ("tt", "dcm"): 5,
          ("ss_hot", "fast"): 4, ("ss_hot", "low"): 3, ("ss_hot", "dcm"): 6}


def ripple_runs(folder, shifts):
    for (corner, name, frequency), shift in shifts.items():
        fast, dcm, part = RANGES[name]
        run = (folder.with_name(folder.name + part) / "spec" / "ripple"
               / f"{corner}_dcm_{dcm:.1f}_fast_{fast:.1f}_fripple_{frequency:.1f}_vcm_0.0")
        run.mkdir(parents=True)
        shutil.copy(CASES / "cells.spice", run)
        (run / "run.sp").write_text(f"* run at {CORNERS[corner]}\n.param MC_MM_SWITCH=0\n")
        log = case("ripple_run.log")
        (run / "run.log").write_text(log.replace("{shift}", repr(shift)) if shift is not None
                                     else log.replace("shift_mv = {shift}\n", ""))


def folders(tmp_path, failures=(), shifts=None, failed_run=("tt", "fast")):
    model = tmp_path / "model"
    for (corner, name), scale in SCALES.items():
        fast, dcm, part = RANGES[name]
        write_run(model.with_name("model" + part) / "spec" / "sweeps", corner, fast, dcm, scale,
                  failures if (corner, name) == failed_run else ())
    if shifts is None:
        shifts = {(corner, name, f): 0.01 * scale + f / 1e10 for (corner, name), scale in SCALES.items()
                  for f in FREQUENCIES}
    ripple_runs(tmp_path / "ripple", shifts)
    return [model, tmp_path / "model_dcm"], [tmp_path / "ripple", tmp_path / "ripple_dcm"]


def collect(model, ripple, ranges=("fast", "low", "dcm")):
    return model_sweeps.collect(model, ripple, "signoff/narzcd.toml", ["tt", "ss_hot"], list(ranges), [0.0],
                                FREQUENCIES)


def test_collect_known_rows(tmp_path):
    written = collect(*folders(tmp_path))
    header, comment, rows = written["sweep_delay_overdrive.csv"]
    assert header[:5] == ["corner", "fast", "dcm", "vcm_v", "overdrive_mv"]
    assert comment.startswith("signoff sim signoff/narzcd.toml, bench sweeps, corners tt (1.8 V, 27 C) and "
                              "ss_hot (ss, 1.62 V, 125 C, res high, cap high), ranges fast and low-power and "
                              "discontinuous (hysteresis code 0), vcm 0.0 V, Verilog-A model only")
    assert "extracted narzcd_bias, narzcd_ncap, narzcd_preamp with the other blocks on the schematic" in comment
    points = len(model_sweeps.OVERDRIVES_MV)
    assert len(rows) == 6 * points
    assert rows[0] == ["tt", "1", "0", "0.0", "1", "2", "4", "6", ""]
    assert rows[points][:3] == ["tt", "0", "0"]
    assert rows[2 * points] == ["tt", "0", "1", "0.0", "1", "5", "10", "15", ""]
    assert rows[-1] == ["ss_hot", "0", "1", "0.0", "100", "6", "12", "18", ""]

    header, comment, rows = written["sweep_ripple.csv"]
    assert header == ["corner", "fast", "dcm", "vcm_v", "frequency_hz", "model_shift_mv", "transistor_shift_mv",
                      "failure"]
    assert "transistors from bench ripple" in comment and "fripple 10 and 50 MHz" in comment
    by_frequency = {row[4]: row for row in rows if row[:3] == ["tt", "1", "0"]}
    assert by_frequency["1e+06"][5:] == ["6", "", ""]
    assert by_frequency["1e+07"][5:] == ["6", "0.021", ""]
    assert by_frequency["5e+07"][5:] == ["6", "0.025", ""]
    by_frequency = {row[4]: row for row in rows if row[:3] == ["ss_hot", "0", "1"]}
    assert by_frequency["1e+07"][5:] == ["18", "0.061", ""]


def test_collect_keeps_the_ranges_apart(tmp_path):
    # the discontinuous range runs with FAST low, as the low-power range does, and keeps its own figures
    rows = collect(*folders(tmp_path))["sweep_trip_slope.csv"][2]
    low = [row for row in rows if row[:3] == ["tt", "0", "0"]]
    dcm = [row for row in rows if row[:3] == ["tt", "0", "1"]]
    assert len(low) == len(dcm) == len(model_sweeps.SLOPES_MV_PER_NS)
    assert {row[-2] for row in low} == {"3"} and {row[-2] for row in dcm} == {"15"}


def test_collect_keeps_failed_points(tmp_path):
    failures = ("no rising decision on the rising ramp", ("trip_slope", 10), ("ripple", 50e6))
    written = collect(*folders(tmp_path, failures=failures, failed_run=("tt", "dcm")))
    rows = written["sweep_trip_slope.csv"][2]
    failed = [row for row in rows if row[-1]]
    assert failed == [["tt", "0", "1", "0.0", "10", "", "", "", "no rising decision on the rising ramp"]]
    rows = written["sweep_ripple.csv"][2]
    failed = [row for row in rows if row[-1]]
    assert failed == [["tt", "0", "1", "0.0", "5e+07", "", "0.055", "model: no rising decision on the rising ramp"]]


def test_collect_records_a_failed_transistor_run(tmp_path):
    shifts = {(corner, name, f): 0.02 for corner, name in SCALES for f in FREQUENCIES}
    shifts[("ss_hot", "low", 50e6)] = None
    rows = collect(*folders(tmp_path, shifts=shifts))["sweep_ripple.csv"][2]
    failed = [row for row in rows if row[-1]]
    assert len(failed) == 1
    assert failed[0][:7] == ["ss_hot", "0", "0", "0.0", "5e+07", "9", ""]
    assert failed[0][7].startswith("transistors: ") and "shift_mv is missing" in failed[0][7]


def test_collect_fails_on_a_missing_run(tmp_path):
    model, ripple = folders(tmp_path)
    shutil.rmtree(ripple[1] / "spec" / "ripple" / "tt_dcm_1.0_fast_0.0_fripple_50000000.0_vcm_0.0")
    with pytest.raises(ValueError, match="expected"):
        collect(model, ripple)


def test_collect_fails_on_a_missing_folder(tmp_path):
    model, ripple = folders(tmp_path)
    with pytest.raises(ValueError, match="expected"):
        collect(model[:1], ripple)
    with pytest.raises(ValueError, match="no runs of bench ripple"):
        collect(model, [*ripple, tmp_path / "nothing"])


def test_collect_fails_on_a_missing_table(tmp_path):
    model, ripple = folders(tmp_path)
    (model[0] / "spec" / "sweeps" / "ss_hot_dcm_0.0_fast_0.0_vcm_0.0" / "trip_slope.csv").unlink()
    with pytest.raises(ValueError, match="wrote no table"):
        collect(model, ripple)


def test_collect_fails_when_the_corners_disagree(tmp_path):
    model, ripple = folders(tmp_path)
    deck = ripple[0] / "spec" / "ripple" / "tt_dcm_0.0_fast_0.0_fripple_10000000.0_vcm_0.0" / "run.sp"
    deck.write_text("* run at tt, 1.62 V, 27 C\n")
    with pytest.raises(ValueError, match="corner tt"):
        collect(model, ripple)


def test_collect_fails_on_a_run_of_another_corner(tmp_path):
    model, ripple = folders(tmp_path)
    table = model[0] / "spec" / "sweeps" / "tt_dcm_0.0_fast_0.0_vcm_0.0" / "ripple.csv"
    table.write_text(table.read_text().replace("bench sweeps at tt", "bench sweeps at ss_hot"))
    with pytest.raises(ValueError, match="does not name the run's corner tt"):
        collect(model, ripple)


@pytest.mark.parametrize("old, new", [("dcm 1 hys 0, fast 0", "fast 0"), ("dcm 1 hys 0", "dcm 1 hys 3")])
def test_collect_fails_on_a_run_of_another_range_or_code(tmp_path, old, new):
    model, ripple = folders(tmp_path)
    table = model[1] / "spec" / "sweeps" / "tt_dcm_1.0_fast_0.0_vcm_0.0" / "delay_overdrive.csv"
    table.write_text(table.read_text().replace(old, new))
    with pytest.raises(ValueError, match="range and vcm|hysteresis code 0"):
        collect(model, ripple)


def test_command_writes_tables_and_plots(tmp_path, capsys):
    failures = ("no falling decision on the falling ramp", ("delay_overdrive", 1), ("trip_slope", 0.01))
    model, ripple = folders(tmp_path, failures=failures)
    out = tmp_path / "data"
    arguments = ["collect", "--model", *map(str, model), "--ripple", *map(str, ripple),
                 "--config", "signoff/narzcd.toml", "--corners", "tt,ss_hot", "--ranges", "fast,low,dcm",
                 "--vcm", "0.0", "--fripple", "10e6,50e6", "--out", str(out)]
    assert model_sweeps.main(arguments) == 0
    tables = {path.stem: plots.read_table(path) for path in sorted(out.glob("sweep_*.csv"))}
    assert sorted(tables) == ["sweep_delay_overdrive", "sweep_ripple", "sweep_trip_slope"]
    delay = tables["sweep_delay_overdrive"]
    assert delay.column("corner")[0] == "tt"
    assert np.isnan(delay.column("delay_ns")[0])
    assert delay.column("failure")[0] == "no falling decision on the falling ramp"
    assert delay.column("delay_ns")[1] == 6.0
    assert sorted(set(delay.column("dcm"))) == [0.0, 1.0]
    ripple_table = tables["sweep_ripple"]
    assert np.count_nonzero(np.isfinite(ripple_table.column("transistor_shift_mv"))) == 12

    written = plots.draw(tables, tmp_path / "img")
    assert sorted(path.name for path in written) == ["sweep_delay_overdrive.png", "sweep_ripple.png",
                                                     "sweep_trip_slope.png"]
    for path in written:
        assert matplotlib.image.imread(path).shape[:2] == (400, 640)
        assert path.stat().st_size < 60_000

    arguments[2] = str(tmp_path / "nothing")
    assert model_sweeps.main(arguments) == 1
    assert "error: " in capsys.readouterr().err


def test_command_refuses_an_unknown_range(capsys):
    with pytest.raises(SystemExit):
        model_sweeps.main(["collect", "--model", "m", "--ripple", "r", "--config", "c", "--corners", "tt",
                           "--ranges", "fast,dcm2", "--vcm", "0.0", "--fripple", "10e6", "--out", "o"])
    assert "ranges are fast, low and dcm" in capsys.readouterr().err


# sweep tables in the plots' reader

def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_blank_figure_only_where_a_failure_is_named(tmp_path):
    header = "corner,fast,vcm_v,overdrive_mv,delay_rise_ns,delay_fall_ns,delay_ns,failure"
    good = write_lines(tmp_path / "good.csv", [header, "# by hand", "tt,1,0.0,1,,,,no decision",
                                               "tt,1,0.0,2,1,2,2,"])
    table = plots.read_table(good)
    assert table.column("failure").tolist() == ["no decision", ""]
    assert table.column("delay_ns")[1] == 2.0
    bad = write_lines(tmp_path / "bad.csv", [header, "# by hand", "tt,1,0.0,1,1,,2,"])
    with pytest.raises(ValueError, match="bad.csv:3: unreadable row"):
        plots.read_table(bad)
    unnamed = write_lines(tmp_path / "unnamed.csv", [header, "# by hand", ",1,0.0,1,1,2,2,"])
    with pytest.raises(ValueError, match="unnamed.csv:3: unreadable row"):
        plots.read_table(unnamed)
    keyless = write_lines(tmp_path / "keyless.csv", [header, "# by hand", "tt,,0.0,1,,,,no decision"])
    with pytest.raises(ValueError, match="keyless.csv:3: unreadable row"):
        plots.read_table(keyless)
    short = write_lines(tmp_path / "short.csv", [header, "# by hand", "tt,1,0.0,1,1,2"])
    with pytest.raises(ValueError, match="short.csv:3: unreadable row"):
        plots.read_table(short)


@pytest.mark.parametrize("cells, text", [
    (["narzcd_bias", "narzcd_preamp"], "extracted narzcd_bias, narzcd_preamp with the other blocks on the schematic"),
    (["narzcd", "narzcd_bias"], "the flat extracted macro narzcd, its blocks extracted (narzcd_bias)"),
    (["narzcd"], "the flat extracted macro narzcd"),
])
def test_netlists_name_the_flat_macro(cells, text):
    assert model_sweeps.netlists(cells) == text


def test_sweep_lines_keep_the_discontinuous_range_apart(tmp_path):
    path = tmp_path / "sweep_delay_overdrive.csv"
    path.write_text("corner,fast,dcm,vcm_v,overdrive_mv,delay_ns,failure\n# hand-written\n"
                    "tt,0,0,0.0,10,20.0,\ntt,0,1,0.0,10,50.0,\ntt,1,0,0.0,10,5.0,\n")
    table = plots.read_table(path)
    lines = plots.sweep_lines(table, "overdrive_mv", "delay_ns", table.column("failure") != "")
    assert {key: list(value[1]) for key, value in lines.items()} == {
        ("tt", 1.0, 0.0): [5.0], ("tt", 0.0, 0.0): [20.0], ("tt", 0.0, 1.0): [50.0]}
    assert plots.range_label(0.0, 1.0) == "discontinuous range"
    assert plots.range_label(1.0, 1.0) == "discontinuous range"
    with pytest.raises(ValueError):
        plots.range_label(0.5, 0.0)
