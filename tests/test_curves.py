import math
import pathlib
import shutil
import sys

import matplotlib.image
import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import curves  # noqa: E402
import plots  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "curves"
TEMPLATE = CASES / "template"


def spread(centre, sigma):
    """40 values with a known mean and sample sigma: half above, half below."""
    half = sigma * math.sqrt(39 / 40)
    return [centre + half * sign for sign in (1, -1) * 20]


def offset_runs(folder, groups):
    """A signoff sim output folder of the offset bench, one run a sample."""
    log = (TEMPLATE / "offset.log").read_text()
    for (fast, vcm), values in groups.items():
        for sample, value in enumerate(values, start=1):
            run = folder / "spec" / "offset" / f"tt_fast_{fast}_vcm_{vcm}_sample_{sample}"
            run.mkdir(parents=True)
            shutil.copy(TEMPLATE / "run.sp", run)
            shutil.copy(TEMPLATE / "cells.spice", run)
            (run / "run.log").write_text(log.replace("{offset}", repr(value)))
    return folder


# offset statistics

def test_sigma_and_bound_known_answer():
    mean, sigma, upper = curves.offset_statistics([2 + 3 * sign for sign in (1, -1) * 20])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(3 * math.sqrt(40 / 39))
    assert upper == pytest.approx(3 * math.sqrt(40 / 25.695))


def test_sigma_independent_of_order_and_sign_of_mean():
    values = spread(-1.5, 2.0)
    forward = curves.offset_statistics(values)
    backward = curves.offset_statistics(values[::-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(-1.5)
    assert forward[1] == pytest.approx(2.0)


def test_chi_square_point_is_the_lower_five_percent():
    degrees = 39
    x = np.linspace(1e-9, curves.CHI_SQUARE_LOWER_5, 400_001)
    log_pdf = (degrees / 2 - 1) * np.log(x) - x / 2 - degrees / 2 * math.log(2) - math.lgamma(degrees / 2)
    assert np.trapezoid(np.exp(log_pdf), x) == pytest.approx(0.05, abs=2e-4)


def test_bound_needs_forty_samples():
    with pytest.raises(ValueError, match="39 samples"):
        curves.offset_statistics(spread(0, 1)[:39])


def test_bound_rejects_a_missing_value():
    values = spread(0, 1)
    values[7] = float("nan")
    with pytest.raises(ValueError, match="not a number"):
        curves.offset_statistics(values)


# offset runs

GROUPS = {("0.0", "0.0"): spread(0.5, 1.0), ("0.0", "0.3"): spread(0.25, 2.0),
          ("1.0", "0.0"): spread(-0.5, 3.0), ("1.0", "0.3"): spread(-0.25, 4.0)}


def test_offset_runs_each_combination(tmp_path):
    samples, summary, comment = curves.collect_offset(offset_runs(tmp_path, GROUPS), "signoff/narzcd.toml",
                                                      [0, 1], [0.0, 0.3])
    assert len(samples) == 160
    assert samples[0] == ("0", "0.0", "1", pytest.approx(0.5 + math.sqrt(39 / 40)))
    assert [row[:3] for row in summary] == [("0", "0.0", "40"), ("0", "0.3", "40"), ("1", "0.0", "40"),
                                            ("1", "0.3", "40")]
    assert [row[3] for row in summary] == pytest.approx([0.5, 0.25, -0.5, -0.25])
    assert [row[4] for row in summary] == pytest.approx([1.0, 2.0, 3.0, 4.0])
    assert "corner tt (1.8 V, 27 C)" in comment
    assert "40 mismatch samples" in comment
    assert "extracted narzcd_bias, narzcd_ncap, narzcd_preamp with the other blocks on the schematic" in comment


def test_offset_missing_sample_fails(tmp_path):
    folder = offset_runs(tmp_path, GROUPS)
    shutil.rmtree(folder / "spec" / "offset" / "tt_fast_1.0_vcm_0.3_sample_17")
    with pytest.raises(ValueError, match="expected 1 to 40"):
        curves.collect_offset(folder, "signoff/narzcd.toml", [0, 1], [0.0, 0.3])


def test_offset_failed_run_fails(tmp_path):
    folder = offset_runs(tmp_path, GROUPS)
    (folder / "spec" / "offset" / "tt_fast_0.0_vcm_0.0_sample_3" / "run.log").write_text("error: no trip\n")
    with pytest.raises(ValueError, match="offset_mv is missing"):
        curves.collect_offset(folder, "signoff/narzcd.toml", [0, 1], [0.0, 0.3])


def test_offset_garbled_figure_fails(tmp_path):
    folder = offset_runs(tmp_path, GROUPS)
    (folder / "spec" / "offset" / "tt_fast_0.0_vcm_0.0_sample_3" / "run.log").write_text("offset_mv = 1.2.3\n")
    with pytest.raises(ValueError, match="unreadable figure: offset_mv = 1.2.3"):
        curves.collect_offset(folder, "signoff/narzcd.toml", [0, 1], [0.0, 0.3])


def test_offset_unexpected_combination_fails(tmp_path):
    folder = offset_runs(tmp_path, GROUPS)
    with pytest.raises(ValueError, match="expected"):
        curves.collect_offset(folder, "signoff/narzcd.toml", [0, 1], [0.0])


def test_offset_without_runs_fails(tmp_path):
    with pytest.raises(ValueError, match="no runs of bench offset"):
        curves.collect_offset(tmp_path, "signoff/narzcd.toml", [0, 1], [0.0, 0.3])


# frequency curves

def copy_case(name, tmp_path):
    return shutil.copytree(CASES / name, tmp_path / name)


def test_impedance_curve_known_points():
    rows, comment = curves.collect_curve(CASES / "zout", "signoff/narzcd.toml", curves.CURVES["zout_real"],
                                         [0, 1], [0.0])
    assert len(rows) == 8
    assert rows[0] == ("0", "0.0", 1e3, 4.7e4)
    assert rows[-1] == ("1", "0.0", 1e10, 15.0)
    assert "bench zout, corner tt (1.8 V, 27 C), fast 0 and 1, vcm 0.0 V, nominal devices" in comment


def test_gain_curve_agrees_with_printed_gain():
    rows, comment = curves.collect_curve(CASES / "preamp", "signoff/preamp.toml", curves.CURVES["preamp_gain"],
                                         [0, 1], [0.0])
    assert [row[3] for row in rows if row[0] == "1"] == [4.7, 3.3, 0.05]
    assert "extracted narzcd_preamp with the other blocks on the schematic" in comment


def test_curve_that_disagrees_with_its_run_fails(tmp_path):
    folder = copy_case("zout", tmp_path)
    log = folder / "spec" / "zout" / "tt_fast_1.0_vcm_0.0" / "run.log"
    log.write_text(log.read_text().replace("re_min_ohm = 15", "re_min_ohm = 30"))
    with pytest.raises(ValueError, match="differs from the printed 30"):
        curves.collect_curve(folder, "signoff/narzcd.toml", curves.CURVES["zout_real"], [0, 1], [0.0])


def test_missing_curve_file_fails(tmp_path):
    folder = copy_case("zout", tmp_path)
    (folder / "spec" / "zout" / "tt_fast_0.0_vcm_0.0" / "zout_real.dat").unlink()
    with pytest.raises(ValueError, match="wrote no curve"):
        curves.collect_curve(folder, "signoff/narzcd.toml", curves.CURVES["zout_real"], [0, 1], [0.0])


@pytest.mark.parametrize("old, new, message", [
    ("1.0000000000e+06  1.9000000000e+04", "1.0000000000e+06  1.90000e+0x", "unreadable line"),
    ("1.0000000000e+06  1.9000000000e+04", "1.0000000000e+06", "unreadable line"),
    ("re_z", "re_y", "header is not"),
    ("1.0000000000e+10  1.5000000000e+01", "", "not 1 kHz to 10 GHz"),
    ("1.0000000000e+06  1.9000000000e+04", "1.0000000000e+11  1.9000000000e+04", "do not rise"),
])
def test_garbled_curve_file_fails(tmp_path, old, new, message):
    folder = copy_case("zout", tmp_path)
    curve = folder / "spec" / "zout" / "tt_fast_1.0_vcm_0.0" / "zout_real.dat"
    curve.write_text(curve.read_text().replace(old, new))
    with pytest.raises(ValueError, match=message):
        curves.collect_curve(folder, "signoff/narzcd.toml", curves.CURVES["zout_real"], [0, 1], [0.0])


def test_curve_from_mismatch_samples_fails(tmp_path):
    folder = copy_case("zout", tmp_path)
    runs = folder / "spec" / "zout"
    (runs / "tt_fast_1.0_vcm_0.0").rename(runs / "tt_fast_1.0_vcm_0.0_sample_1")
    with pytest.raises(ValueError, match="nominal devices"):
        curves.collect_curve(folder, "signoff/narzcd.toml", curves.CURVES["zout_real"], [0, 1], [0.0])


def test_command_writes_csv_and_fails_on_a_bad_folder(tmp_path, capsys):
    csv = tmp_path / "zout_real_tt.csv"
    arguments = ["zout_real", str(CASES / "zout"), "--config", "signoff/narzcd.toml", "--fast", "0,1",
                 "--vcm", "0.0", "--csv", str(csv)]
    assert curves.main(arguments) == 0
    table = plots.read_table(csv)
    assert table.comment.startswith("signoff sim signoff/narzcd.toml, bench zout")
    assert list(table.columns) == ["fast", "vcm_v", "frequency_hz", "re_z_ohm"]
    assert table.column("re_z_ohm")[-1] == 15.0
    arguments[1] = str(tmp_path / "nothing")
    assert curves.main(arguments) == 1
    assert "error: " in capsys.readouterr().err


# tables and figures

def test_table_known_columns_and_comment():
    table = plots.read_table(CASES / "data" / "preamp_gain_tt.csv")
    assert table.comment == "gain for the plot tests, written by hand"
    assert table.column("gain").tolist() == [4.8, 3.4, 0.06, 4.7, 3.3, 0.05]
    groups = table.groups("fast", "vcm_v")
    assert list(groups) == [(0.0, 0.0), (1.0, 0.0)]
    assert table.column("frequency_hz")[groups[(1.0, 0.0)]].tolist() == [1e3, 2e8, 1e10]


@pytest.mark.parametrize("name, message", [
    ("garbled_row.csv", "garbled_row.csv:4: unreadable row"),
    ("short_row.csv", "short_row.csv:4: unreadable row"),
    ("no_comment.csv", "no comment line"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(ValueError, match=message):
        plots.read_table(CASES / "bad" / name)


def test_missing_table_fails(tmp_path):
    assert plots.main([str(tmp_path / "absent.csv"), "--out", str(tmp_path)]) == 1


def test_missing_column_fails():
    table = plots.read_table(CASES / "data" / "preamp_gain_tt.csv")
    with pytest.raises(ValueError, match="no column re_z_ohm"):
        table.column("re_z_ohm")


def tables(*stems):
    return {stem: plots.read_table(CASES / "data" / f"{stem}.csv") for stem in stems}


def test_every_figure_drawn_small(tmp_path):
    written = plots.draw(tables("offset_tt", "offset_tt_summary", "preamp_gain_tt", "zout_real_tt"), tmp_path)
    assert sorted(path.name for path in written) == ["offset_tt.png", "preamp_gain_tt.png", "zout_real_tt.png"]
    for path in written:
        assert matplotlib.image.imread(path).shape[:2] == (400, 640)
        assert path.stat().st_size < 60_000


def test_figure_without_all_its_tables_fails(tmp_path):
    with pytest.raises(ValueError, match="offset_histogram needs offset_tt_summary"):
        plots.draw(tables("offset_tt"), tmp_path)


def test_table_that_no_figure_reads_fails(tmp_path):
    given = tables("zout_real_tt")
    given["model_sweep"] = given["zout_real_tt"]
    with pytest.raises(ValueError, match="no figure reads model_sweep"):
        plots.draw(given, tmp_path)


def test_summary_of_other_samples_fails(tmp_path):
    given = tables("offset_tt", "offset_tt_summary")
    given["offset_tt_summary"].columns["samples"] = np.array([3.0, 4.0])
    with pytest.raises(ValueError, match="sample count of fast 1, vcm 0 does not match"):
        plots.draw(given, tmp_path)


# hysteresis runs

def hysteresis_runs(folder, trips, kelvin=300.0, corner="tt"):
    """A signoff sim output folder of the hysteresis bench; trips maps vcm to four (rise, fall) pairs in mV."""
    for vcm, pairs in trips.items():
        run = folder / "spec" / "hysteresis" / f"{corner}_dcm_1.0_fast_0.0_vcm_{vcm}"
        run.mkdir(parents=True)
        shutil.copy(TEMPLATE / "run.sp", run)
        shutil.copy(TEMPLATE / "cells.spice", run)
        lines = [f"kelvin = {kelvin}"]
        for code, (rise, fall) in enumerate(pairs):
            lines += [f"trip_rise_mv_{code} = {rise}", f"trip_fall_mv_{code} = {fall}",
                      f"hyst_mv_{code} = {rise - fall}"]
        (run / "run.log").write_text("\n".join(lines) + "\n")
    return folder


TRIPS = {"0.0": [(0.2, 0.0), (0.25, -4.75), (0.15, -9.85), (0.3, -16.7)],
         "0.3": [(-0.1, -0.3), (-0.1, -5.3), (-0.05, -10.4), (-0.2, -17.5)]}


def test_hysteresis_known_answer(tmp_path):
    rows, comment = curves.collect_hysteresis(hysteresis_runs(tmp_path, TRIPS, kelvin=398.15),
                                              "signoff/narzcd.toml", [0.0, 0.3])
    assert [(vcm, code) for vcm, code, *_ in rows] == [(vcm, str(code)) for vcm in ("0.0", "0.3") for code in range(4)]
    vcm, code, rise, fall, hyst, nominal = rows[3]
    assert (rise, fall) == (0.3, -16.7)
    assert hyst == pytest.approx(17.0)
    assert nominal == pytest.approx(17 * 398.15 / 300)
    assert rows[5][4] == pytest.approx(5.2)
    assert rows[5][5] == pytest.approx(5 * 398.15 / 300)
    assert rows[0][5] == 0.0
    assert "bench hysteresis" in comment and "discontinuous range" in comment


@pytest.mark.parametrize("vcm, old, new, message", [
    ("0.3", "trip_fall_mv_2", "trip_fall_mv_x", "trip_fall_mv_2 missing"),
    ("0.0", "kelvin = 300.0", "kelvin = 3oo", "unreadable figure"),
    ("0.0", "trip_fall_mv_1 = -4.75", "trip_fall_mv_1 = 4.75", "code 1 trip points"),
])
def test_hysteresis_bad_log_fails(tmp_path, vcm, old, new, message):
    folder = hysteresis_runs(tmp_path, TRIPS)
    log = folder / "spec" / "hysteresis" / f"tt_dcm_1.0_fast_0.0_vcm_{vcm}" / "run.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(ValueError, match=message):
        curves.collect_hysteresis(folder, "signoff/narzcd.toml", [0.0, 0.3])


def test_hysteresis_outside_the_discontinuous_range_fails(tmp_path):
    folder = hysteresis_runs(tmp_path, TRIPS)
    (folder / "spec" / "hysteresis" / "tt_fast_0.0_vcm_0.0").mkdir()
    with pytest.raises(ValueError, match="not a discontinuous-range run"):
        curves.collect_hysteresis(folder, "signoff/narzcd.toml", [0.0, 0.3])


def test_hysteresis_missing_common_mode_fails(tmp_path):
    folder = hysteresis_runs(tmp_path, {"0.0": TRIPS["0.0"]})
    with pytest.raises(ValueError, match="expected"):
        curves.collect_hysteresis(folder, "signoff/narzcd.toml", [0.0, 0.3])


def test_hysteresis_plot(tmp_path):
    rows, comment = curves.collect_hysteresis(hysteresis_runs(tmp_path / "runs", TRIPS),
                                              "signoff/narzcd.toml", [0.0, 0.3])
    path = tmp_path / "hysteresis_tt.csv"
    curves.write_csv(path, ["vcm_v", "code", "rise_mv", "fall_mv", "hyst_mv", "nominal_mv"], comment, rows)
    written = plots.draw({"hysteresis_tt": plots.read_table(path)}, tmp_path)
    assert [item.name for item in written] == ["hysteresis_tt.png"]
    assert matplotlib.image.imread(written[0]).shape[:2] == (400, 640)

    table = plots.read_table(path)
    table.columns["code"] = np.where(table.columns["code"] == 3, 2, table.columns["code"])
    with pytest.raises(ValueError, match="does not hold codes 0 to 3"):
        plots.draw({"hysteresis_tt": table}, tmp_path)


def test_offset_leaves_out_the_discontinuous_range(tmp_path):
    folder = offset_runs(tmp_path, GROUPS)
    for sample in range(1, 41):
        run = folder / "spec" / "offset" / f"tt_dcm_1_fast_0.0_vcm_0.0_sample_{sample}"
        shutil.copytree(folder / "spec" / "offset" / f"tt_fast_0.0_vcm_0.0_sample_{sample}", run)
        (run / "run.log").write_text("offset_mv = 9.0\n")
    samples, summary, _ = curves.collect_offset(folder, "signoff/narzcd.toml", [0.0, 1.0], [0.0, 0.3])
    assert len(samples) == 160
    assert all(value != 9.0 for *_, value in samples)
