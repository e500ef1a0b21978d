import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import noise_share  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "noise_share"


def share_of(case, **options):
    return noise_share.load_share(*noise_share.read_raw(CASES / case), **options)


def test_known_share_at_1_mhz():
    # loads of 3 and 4 nV against 10 nV: 25% of the power, where amplitudes would
    # give 70%, the thermal parts counted twice 50%, and the bench and stage2
    # resistors 30%
    assert share_of("known.raw") == pytest.approx(25.0)


def test_point_chosen_by_frequency_not_order():
    # the 2 MHz point comes first in the file and gives 50%
    assert share_of("known.raw", frequency=2e6) == pytest.approx(50.0)


def test_schematic_and_extracted_names_both_count():
    names, points = noise_share.read_raw(CASES / "known.raw")
    schematic_only = [n for n in names if ".x6.x0." not in n]
    columns = [names.index(n) for n in schematic_only]
    reduced = [[point[c] for c in columns] for point in points]
    assert noise_share.load_share(schematic_only, reduced) == pytest.approx(9.0)


def test_no_load_resistors_fails():
    with pytest.raises(ValueError, match="no noise contribution under onoise_r.xdut.xpre."):
        share_of("no_loads.raw")


def test_no_point_at_1_mhz_fails():
    with pytest.raises(ValueError, match="no point at 1e\\+06 Hz"):
        share_of("no_1meg.raw")


def test_silent_output_fails():
    with pytest.raises(ValueError, match="output noise is not positive"):
        share_of("zero_output.raw")


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="unreadable value"):
        noise_share.read_raw(CASES / "garbled.raw")


def test_truncated_values_fail():
    with pytest.raises(ValueError, match="do not fill points of 12 vectors"):
        noise_share.read_raw(CASES / "truncated.raw")


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "noise_devices.raw"
    path.write_text("load_noise_pct = 25\n")
    with pytest.raises(ValueError, match="not an ngspice ASCII raw file"):
        noise_share.read_raw(path)


def test_command_line_prints_figure(capsys):
    assert noise_share.main([str(CASES / "known.raw")]) == 0
    assert capsys.readouterr().out == "load_noise_pct = 25\n"


def test_command_line_reads_run_folder(monkeypatch, tmp_path, capsys):
    (tmp_path / "noise_devices.raw").write_text((CASES / "known.raw").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_share.main([]) == 0
    assert capsys.readouterr().out == "load_noise_pct = 25\n"


def test_command_line_fails_on_missing_file(tmp_path, capsys):
    assert noise_share.main([str(tmp_path / "none.raw")]) == 1
    assert capsys.readouterr().out.startswith("error: ")
