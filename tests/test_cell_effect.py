import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import cell_effect  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "cell_effect"


def rows_of(with_cell, without_cell):
    return cell_effect.compare(cell_effect.bench_runs(CASES / with_cell), cell_effect.bench_runs(CASES / without_cell))


def test_known_rows_each_common_mode_and_reference():
    rows = rows_of("on", "off")
    assert [row[:3] for row in rows] == [
        (0.0, "on", 10.0), (0.0, "off", 10.0), (0.0, "off", 16.0), (0.3, "on", 10.0), (0.3, "off", 10.0)]
    assert rows[0][3:5] == (3.0, 200.0)
    assert rows[2][3:5] == (2.5, 310.0)
    # 4 ns against the cell's 3 ns is a third slower, 2.5 ns a sixth faster
    assert rows[1][5] == pytest.approx(100.0 / 3.0)
    assert rows[2][5] == pytest.approx(-100.0 / 6.0)
    assert rows[4][5] == pytest.approx(-100.0 / 6.0)


def test_swapped_folders_change_sign():
    rows = rows_of("off", "on")
    assert rows[1][5] == pytest.approx(-25.0)


def test_reference_read_from_folder_name():
    runs = cell_effect.bench_runs(CASES / "off")
    assert sorted(runs) == [(0.0, 10.0), (0.0, 16.0), (0.3, 10.0)]
    assert runs[(0.0, 16.0)]["supply_ua"] == 310.0


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="delay_ns is missing"):
        cell_effect.bench_runs(CASES / "missing")


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="unreadable figure: delay_ns = 4.0e"):
        cell_effect.bench_runs(CASES / "garbled")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no run.log"):
        cell_effect.bench_runs(tmp_path)


def test_mismatched_common_modes_fail():
    with pytest.raises(ValueError, match="different common modes"):
        cell_effect.compare(cell_effect.bench_runs(CASES / "on"), {(0.0, 10.0): {"delay_ns": 4.0, "supply_ua": 190.0}})


def test_cell_run_at_another_reference_fails():
    with pytest.raises(ValueError, match="no run with the cell at 10 uA"):
        cell_effect.compare({(0.0, 12.0): {"delay_ns": 3.0, "supply_ua": 200.0}},
                            {(0.0, 10.0): {"delay_ns": 4.0, "supply_ua": 190.0}})


def test_command_line_prints_table(capsys):
    assert cell_effect.main([str(CASES / "on"), str(CASES / "off")]) == 0
    out = capsys.readouterr().out
    assert "| 0.0 | on | 10 | 3.00 | 200.0 |  |" in out
    assert "| 0.0 | off | 16 | 2.50 | 310.0 | -17% |" in out


def test_command_line_fails_on_missing_folder(tmp_path, capsys):
    assert cell_effect.main([str(tmp_path / "none"), str(CASES / "off")]) == 1
    assert "error" in capsys.readouterr().err
