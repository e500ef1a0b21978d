import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import cell_effect  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "cell_effect"


def test_known_saving_each_common_mode():
    rows = cell_effect.compare(cell_effect.bench_runs(CASES / "on"), cell_effect.bench_runs(CASES / "off"))
    assert [row[0] for row in rows] == [0.0, 0.3]
    # 3 ns against 4 ns saves a quarter; a slower cell shows as a negative saving
    assert rows[0][1:5] == (3.0, 200.0, 4.0, 190.0)
    assert rows[0][5] == pytest.approx(25.0)
    assert rows[1][5] == pytest.approx(-20.0)


def test_swapped_folders_change_sign():
    rows = cell_effect.compare(cell_effect.bench_runs(CASES / "off"), cell_effect.bench_runs(CASES / "on"))
    assert rows[0][5] == pytest.approx(-100.0 / 3.0)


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
        cell_effect.compare(cell_effect.bench_runs(CASES / "on"), {0.0: {"delay_ns": 4.0, "supply_ua": 190.0}})


def test_command_line_prints_table(capsys):
    assert cell_effect.main([str(CASES / "on"), str(CASES / "off")]) == 0
    out = capsys.readouterr().out
    assert "| 0.0 | 3.00 | 200.0 | 4.00 | 190.0 | 25% |" in out


def test_command_line_fails_on_missing_folder(tmp_path, capsys):
    assert cell_effect.main([str(tmp_path / "none"), str(CASES / "off")]) == 1
    assert "error" in capsys.readouterr().err
