import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import noise_share  # noqa: E402

# vectors as the noise bench writes them: a schematic load (xrp1), an extracted one (x6.x0)
# with their split parts, and resistors outside the preamplifier that must not count
NAMES = ["frequency", "inoise_spectrum", "onoise.m.xdut.xpre.xm1.msky130_fd_pr__pfet_01v8",
         "onoise_r.xdut.xpre.xrp1.rbody", "onoise_r.xdut.xpre.xrp1.rbody_1overf",
         "onoise_r.xdut.xpre.xrp1.rbody_thermal", "onoise_r.xdut.xpre.x6.x0.rhead",
         "onoise_r.xdut.xpre.x6.x0.rhead_1overf", "onoise_r.xdut.xpre.x6.x0.rhead_thermal",
         "onoise_rinp", "onoise_r.xdut.xstage2.r1", "onoise_spectrum"]
AT_2MHZ = [2e6, 1e-9, 8e-9, 5e-9, 0.0, 5e-9, 5e-9, 0.0, 5e-9, 2e-9, 1e-9, 1e-8]
AT_1MHZ = [1e6, 1e-9, 8e-9, 3e-9, 0.0, 3e-9, 4e-9, 0.0, 4e-9, 2e-9, 1e-9, 1e-8]


def raw_text(names, points):
    """An ngspice ASCII raw file of real vectors, values as strings or numbers."""
    lines = ["Title: * noise_share test case", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]}")
        lines += [f"\t{value}" for value in point[1:]]
    return "\n".join(lines) + "\n"


def without(names, point, dropped):
    kept = [k for k, name in enumerate(names) if name not in dropped]
    return [names[k] for k in kept], [point[k] for k in kept]


NO_LOAD_NAMES, NO_LOAD_POINT = without(NAMES, AT_1MHZ, NAMES[3:9])
CASES = {
    "known": raw_text(NAMES, [AT_2MHZ, AT_1MHZ]),
    "no_1meg": raw_text(NAMES, [AT_2MHZ]),
    "no_loads": raw_text(NO_LOAD_NAMES, [NO_LOAD_POINT]),
    "zero_output": raw_text(NAMES, [AT_1MHZ[:-1] + [0.0]]),
    "garbled": raw_text(NAMES, [AT_1MHZ[:8] + ["4.0e"] + AT_1MHZ[9:]]),
    "truncated": raw_text(NAMES, [AT_1MHZ[:-1]]),
}


@pytest.fixture
def case(tmp_path):
    def write(name):
        path = tmp_path / f"{name}.raw"
        path.write_text(CASES[name])
        return path
    return write


def share_of(path, **options):
    return noise_share.load_share(*noise_share.read_raw(path), **options)


def test_known_share_at_1_mhz(case):
    # loads of 3 and 4 nV against 10 nV: 25% of the power, where amplitudes would
    # give 70%, the thermal parts counted twice 50%, and the bench and stage2
    # resistors 30%
    assert share_of(case("known")) == pytest.approx(25.0)


def test_point_chosen_by_frequency_not_order(case):
    # the 2 MHz point comes first in the file and gives 50%
    assert share_of(case("known"), frequency=2e6) == pytest.approx(50.0)


def test_schematic_and_extracted_names_both_count(case):
    names, points = noise_share.read_raw(case("known"))
    schematic_only = [n for n in names if ".x6.x0." not in n]
    columns = [names.index(n) for n in schematic_only]
    reduced = [[point[c] for c in columns] for point in points]
    assert noise_share.load_share(schematic_only, reduced) == pytest.approx(9.0)


def test_flat_macro_names_count(case):
    names, points = noise_share.read_raw(case("known"))
    flat = [name.replace("xdut.xpre.x6.x0.", "xdut.x17.x0.") for name in names]
    assert noise_share.load_share(flat, points) == pytest.approx(25.0)


def test_no_load_resistors_fails(case):
    with pytest.raises(ValueError, match="no res_high_po noise contribution under onoise_r.xdut."):
        share_of(case("no_loads"))


def test_no_point_at_1_mhz_fails(case):
    with pytest.raises(ValueError, match="no point at 1e\\+06 Hz"):
        share_of(case("no_1meg"))


def test_silent_output_fails(case):
    with pytest.raises(ValueError, match="output noise is not positive"):
        share_of(case("zero_output"))


def test_garbled_value_fails(case):
    with pytest.raises(ValueError, match="unreadable value"):
        noise_share.read_raw(case("garbled"))


def test_truncated_values_fail(case):
    with pytest.raises(ValueError, match="do not fill points of 12 vectors"):
        noise_share.read_raw(case("truncated"))


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "noise_devices.raw"
    path.write_text("load_noise_pct = 25\n")
    with pytest.raises(ValueError, match="not an ngspice ASCII raw file"):
        noise_share.read_raw(path)


def test_command_line_prints_figure(case, capsys):
    assert noise_share.main([str(case("known"))]) == 0
    assert capsys.readouterr().out == "load_noise_pct = 25\n"


def test_command_line_reads_run_folder(monkeypatch, tmp_path, capsys):
    (tmp_path / "noise_devices.raw").write_text(CASES["known"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_share.main([]) == 0
    assert capsys.readouterr().out == "load_noise_pct = 25\n"


def test_command_line_fails_on_missing_file(tmp_path, capsys):
    assert noise_share.main([str(tmp_path / "none.raw")]) == 1
    assert capsys.readouterr().out.startswith("error: ")
