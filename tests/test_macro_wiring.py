import pathlib
import shutil

import pytest

from tools import macro_wiring

CASES = pathlib.Path(__file__).parent / "cases" / "macro_wiring"


def copy_cases(tmp_path):
    for path in CASES.glob("*.spice"):
        shutil.copy(path, tmp_path / path.name)
    return tmp_path


def figures(folder):
    macro = macro_wiring.read_netlist(folder / "narzcd.spice")
    blocks = {cell: macro_wiring.read_netlist(folder / f"{cell}.spice")
              for cell in ["narzcd_preamp", "narzcd_ncap", "narzcd_stage2", "narzcd_outstage",
                           "sky130_fd_sc_hd__inv_2"]}
    return macro_wiring.wiring(macro, blocks)


def test_known_answer():
    result = figures(CASES)
    assert result["OP"] == pytest.approx(5.0)
    assert result["OM"] == pytest.approx(4.7)
    assert result["X"] == pytest.approx(2.75)
    assert result["XB"] == pytest.approx(0.5)
    assert result["OUT"] == pytest.approx(3.5)


def run(folder, pending=None):
    pending = pending or CASES / "pending"
    return macro_wiring.main(["--folder", str(folder), "--pending", str(pending)])


def test_within_budget_passes():
    assert run(CASES) == 0


@pytest.mark.parametrize("net, added, larger", [("OP", "0.9f", "OP"), ("OM", "1f", "OM")])
def test_unequal_pair_fails_either_way(tmp_path, net, added, larger):
    folder = copy_cases(tmp_path)
    path = folder / "narzcd.spice"
    path.write_text(path.read_text().replace(".ends", f"Cw9 {net} VSS {added}\n.ends"))
    result = figures(folder)
    assert max(result, key=lambda name: result[name] if name in ("OP", "OM") else -1) == larger
    lines, missed = macro_wiring.judge(result)
    assert missed == 1
    assert "over" in [line for line in lines if "apart" in line][0]


def test_over_budget_fails(tmp_path):
    folder = copy_cases(tmp_path)
    path = folder / "narzcd.spice"
    path.write_text(path.read_text().replace("Cw4 X VSS 3.5f", "Cw4 X VSS 7f"))
    assert run(folder) == 1


def test_missing_netlist_fails(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "narzcd_ncap.spice").unlink()
    with pytest.raises(SystemExit):
        run(folder)


def test_garbled_capacitor_fails(tmp_path):
    folder = copy_cases(tmp_path)
    path = folder / "narzcd.spice"
    path.write_text(path.read_text().replace("Cw5 XB VSS 1.2f", "Cw5 XB VSS one"))
    with pytest.raises(SystemExit):
        run(folder)


def test_missing_net_fails(tmp_path):
    folder = copy_cases(tmp_path)
    path = folder / "narzcd.spice"
    path.write_text(path.read_text().replace("Cw6 OUT VSS 4.5f\n", ""))
    with pytest.raises(SystemExit):
        run(folder)


def test_lower_case_flat_names(tmp_path):
    folder = copy_cases(tmp_path)
    path = folder / "narzcd.spice"
    path.write_text(path.read_text().lower())
    assert figures(folder)["OM"] == pytest.approx(4.7)


def test_listed_miss_passes_and_unlisted_fails(tmp_path):
    folder = copy_cases(tmp_path)
    path = folder / "narzcd.spice"
    path.write_text(path.read_text().replace("Cw6 OUT VSS 4.5f", "Cw6 OUT VSS 9.5f"))
    assert run(folder) == 1
    (folder / "pending").write_text("macro_wiring_OUT   9.5 fF against 8 fF\n")
    assert run(folder, folder / "pending") == 0


def test_listed_but_met_fails(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "pending").write_text("macro_wiring_X   no longer missed\n")
    assert run(folder, folder / "pending") == 1


def test_missing_pending_fails(tmp_path):
    folder = copy_cases(tmp_path)
    with pytest.raises(SystemExit):
        run(folder, folder / "no_such_file")
