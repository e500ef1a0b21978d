import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


# range of a run

def environment(fast="0", dcm=None, hys=None):
    env = {"SIGNOFF_FAST": fast}
    if dcm is not None:
        env["SIGNOFF_DCM"] = dcm
    if hys is not None:
        env["SIGNOFF_HYS"] = hys
    env.setdefault("SIGNOFF_DCM", "0")
    env.setdefault("SIGNOFF_HYS", "0")
    return env


@pytest.mark.parametrize("fast, dcm, hys, expected", [
    ("1", "0", "0", ("fast", 0)),
    ("0.0", "0", "0", ("low", 0)),
    ("0", "1", "3", ("dcm", 3)),
    ("1.0", "1.0", "2.0", ("dcm", 2)),
])
def test_run_range(fast, dcm, hys, expected):
    assert model_bench.run_range(environment(fast, dcm, hys)) == expected


@pytest.mark.parametrize("fast, dcm, hys", [("x", "0", "0"), ("0", "1", "5"), ("0.5", "0", "0"), ("0", "1", "")])
def test_garbled_range_fails(fast, dcm, hys):
    with pytest.raises(SystemExit):
        model_bench.run_range(environment(fast, dcm, hys))


def test_block_names_of_one_range():
    dcm = model_bench.block_names("dcm")
    fast = model_bench.block_names("fast")
    assert all(name.endswith("_dcm") for name in dcm)
    assert all(name.endswith("_fast") for name in fast)
    assert "hys_input_3_dcm" in dcm and "hys_miss_0_dcm" in dcm
    assert not any(name.startswith("hys_") for name in fast)


# hysteresis steps from the balance inputs

def balance_inputs(inputs, misses=(0, 0, 0, 0)):
    values = {f"hys_input_{code}_dcm": value for code, value in enumerate(inputs)}
    values.update({f"hys_miss_{code}_dcm": miss for code, miss in enumerate(misses)})
    return values


def test_hysteresis_steps_known_answer():
    steps = model_bench.hysteresis_steps(balance_inputs([0.2e-3, -4.8e-3, -9.8e-3, -16.8e-3]))
    assert steps["hys1_d"] == pytest.approx(5e-3)
    assert steps["hys2_d"] == pytest.approx(10e-3)
    assert steps["hys3_d"] == pytest.approx(17e-3)


def test_hysteresis_step_of_the_wrong_sign_fails():
    with pytest.raises(SystemExit, match="code 2"):
        model_bench.hysteresis_steps(balance_inputs([0.0, -5e-3, 10e-3, -17e-3]))


def test_hysteresis_search_that_missed_fails():
    with pytest.raises(SystemExit, match="code 3"):
        model_bench.hysteresis_steps(balance_inputs([0.0, -5e-3, -10e-3, -17e-3], (0, 0, 0, 1e-3)))


def test_hysteresis_steps_need_every_code():
    values = balance_inputs([0.0, -5e-3, -10e-3, -17e-3])
    del values["hys_input_2_dcm"]
    with pytest.raises(KeyError):
        model_bench.hysteresis_steps(values)


# decks around the model

def test_model_takes_the_macro_pins_in_order():
    dut = model_bench.model_dut({"a1_d": 4.0})
    ports = dut[0].split()[2:]
    assert ports == "VDD VSS INP INM FAST DCM HYS1 HYS0 IBIAS OUT".split()
    assert dut[1].split()[1:-1] == ports
    text = (ROOT / "model/narzcd.va").read_text()
    assert "module narzcd_va(VDD, VSS, INP, INM, FAST, DCM, HYS1, HYS0, IBIAS, OUT);" in text


def test_run_parameters_follow_the_fixture_defaults():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_DCM": "1", "SIGNOFF_HYS": "3"}
    lines = model_bench.bench_deck(env, "delay.sp", ["* dut"]).splitlines()
    default = next(k for k, line in enumerate(lines) if line.startswith(".param dcm=0 hys=0"))
    assert lines.index(".param dcm=1") > default
    assert lines.index(".param hys=3") > default


# fits with known answers

def test_pole_pair_fit():
    frequency = np.geomspace(1e3, 1e10, 141)
    gain = model_fit.second_order_response(frequency, 3.9, math.inf, 2.6e7, 0.55)
    natural, quality = model_fit.fit_pole_pair(frequency, gain)
    assert natural == pytest.approx(2.6e7, rel=0.01)
    assert quality == pytest.approx(0.55, rel=0.01)


def test_pole_pair_fit_needs_a_corner():
    frequency = np.geomspace(1e3, 1e6, 61)
    with pytest.raises(ValueError):
        model_fit.fit_pole_pair(frequency, np.full(frequency.size, 3.9))


def rc_rate(tau):
    return lambda y, u: (u - y) / tau


@pytest.mark.parametrize("rising", [True, False])
def test_node_crossing_of_an_exponential(rising):
    # from the far rail towards the input, half way at tau ln 2 after the start
    time = np.array([0.0, 1e-6])
    target, start = (1.0, 0.0) if rising else (0.0, 1.0)
    crossing = model_fit.integrate_node(rc_rate(1e-9), start, 0.0, 10e-9, 1e-12, time,
                                        [np.full(2, target)], 0.5, 0.0, rising)
    assert crossing == pytest.approx(1e-9 * math.log(2), rel=1e-3)


def test_node_crossing_in_the_wrong_sense_fails():
    time = np.array([0.0, 1e-6])
    with pytest.raises(ValueError):
        model_fit.integrate_node(rc_rate(1e-9), 0.0, 0.0, 10e-9, 1e-11, time, [np.ones(2)], 0.5, 0.0, False)


def test_node_crossing_agrees_with_the_integration_grid():
    time = np.linspace(0, 10e-9, 101)
    drive = np.where(time > 2e-9, 1.0, 0.0)
    grid, states = model_fit.integrate(lambda y, u: [(u - y[0]) / 1e-9], [0.0], 0.0, 10e-9, 5e-11, time, [drive])
    expected = model_fit.crossing(grid, states[:, 0], 0.3, 1e-9, True)
    found = model_fit.integrate_node(rc_rate(1e-9), 0.0, 0.0, 10e-9, 5e-11, time, [drive], 0.3, 1e-9, True)
    assert found == pytest.approx(expected, rel=1e-9)


def test_node_crossing_prepares_its_input():
    time = np.array([0.0, 1e-6])
    crossing = model_fit.integrate_node(rc_rate(1e-9), 0.0, 0.0, 10e-9, 1e-12, time, [np.full(2, 0.5)], 0.5, 0.0,
                                        True, prepare=lambda u: [2 * u])
    assert crossing == pytest.approx(1e-9 * math.log(2), rel=1e-3)


def test_search_parameter_agrees_with_bisection():
    def delay(c):
        return 1e-9 * math.log(2) * c / 1e-14
    target = delay(3.7e-14)
    found = model_fit.search_parameter(delay, target, 2e-15, 1e-12, 20)
    assert found == pytest.approx(model_fit.bisect_parameter(delay, target, 2e-15, 1e-12, 20), abs=2e-18)
    assert found == pytest.approx(3.7e-14, abs=1e-18)


def test_search_parameter_takes_fewer_trials():
    calls = []

    def delay(c):
        calls.append(c)
        return c ** 1.5
    assert model_fit.search_parameter(delay, 8.0, 0.0, 10.0, 20) == pytest.approx(4.0, abs=1e-5)
    assert len(calls) < 20


def test_search_parameter_past_a_trial_that_never_crosses():
    def delay(c):
        if c > 6.0:
            raise ValueError("no crossing after the step")
        return 2 * c
    assert model_fit.search_parameter(delay, 3.0, 0.0, 10.0, 30) == pytest.approx(1.5, abs=1e-6)


def test_search_parameter_outside_its_reach_fails():
    with pytest.raises(ValueError):
        model_fit.search_parameter(lambda c: 2 * c, 30.0, 0.0, 10.0)
    with pytest.raises(ValueError):
        model_fit.search_parameter(lambda c: 2 * c, -1.0, 0.0, 10.0)


# sweeps in the discontinuous range

def test_sweep_time_scale_of_each_range():
    import model_sweeps
    assert model_sweeps.range_limit(1) == pytest.approx(8e-9)
    assert model_sweeps.range_limit(0) == pytest.approx(40e-9)
    assert model_sweeps.range_limit(0, 1) == pytest.approx(100e-9)
    assert model_sweeps.range_limit(1, 1) == pytest.approx(100e-9)


def test_sweep_conditions_name_the_discontinuous_range():
    import model_sweeps
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
           "SIGNOFF_RES": "typical", "SIGNOFF_CAP": "typical", "SIGNOFF_FAST": "0", "SIGNOFF_VCM": "0.0"}
    assert model_sweeps.conditions(env).endswith("), fast 0, vcm 0.0 V")
    env.update(SIGNOFF_DCM="1", SIGNOFF_HYS="3")
    assert model_sweeps.conditions(env).endswith("), dcm 1 hys 3, fast 0, vcm 0.0 V")


# top-level wiring of the flat macro

WIRING = ROOT / "tests" / "cases" / "model_wiring"


def wiring_environment(netlist):
    return {"SIGNOFF_NETLIST": str(WIRING / netlist)}


def test_wiring_is_the_macro_less_its_blocks():
    wires = model_bench.wiring_loads(wiring_environment("run_netlist.spice"), WIRING)
    values = {net: float(value.removesuffix("f")) for _, net, ground, value in wires if ground == "VSS"}
    assert values == pytest.approx({"OP": 5.5, "OM": 5.0, "X": 2.5, "XB": 1.5, "OUT": 4.0})
    assert [name for name, *_ in wires] == ["cwire_op", "cwire_om", "cwire_x", "cwire_xb", "cwire_out"]


def test_no_wiring_without_the_macro():
    env = wiring_environment("blocks_netlist.spice")
    assert not model_bench.holds_macro(env)
    assert model_bench.wiring_loads(env, WIRING) == []
    assert model_bench.transistor_dut(env)[-1].endswith("spice/narzcd.spice")


def test_macro_stands_alone_for_the_transistors():
    env = wiring_environment("run_netlist.spice")
    assert model_bench.transistor_dut(env) == [f".include {WIRING / 'run_netlist.spice'}"]


def test_wiring_needs_the_named_extraction(tmp_path):
    shutil.copy(WIRING / "narzcd.spice", tmp_path)
    with pytest.raises(SystemExit, match="narzcd_ncap.spice is missing"):
        model_bench.wiring_loads(wiring_environment("run_netlist.spice"), tmp_path)


def test_garbled_wiring_fails(tmp_path):
    for path in WIRING.glob("*.spice"):
        shutil.copy(path, tmp_path)
    macro = tmp_path / "narzcd.spice"
    macro.write_text(macro.read_text().replace("C4 x VSS 3f", "C4 x VSS 3q"))
    with pytest.raises(SystemExit, match="unreadable capacitance"):
        model_bench.wiring_loads(wiring_environment("run_netlist.spice"), tmp_path)


def test_fixture_takes_the_wires_on_its_own_nets():
    wires = [("cwire_op", "OP", "VSS", "5.5f"), ("cwire_x", "X", "VSS", "2.5f"), ("cwire_out", "OUT", "VSS", "5f")]
    lines = model_bench.fixture("b", ["xstage2", "xout", "xinv"], shared=["PB1", "PB2", "PB3"], wires=wires)
    assert "cb_wire_x b_x 0 2.5f" in lines
    assert "cb_wire_op b_op 0 5.5f" in lines
    assert "cb_wire_out b_out 0 5f" in lines
    lines = model_bench.fixture("c", ["xout", "xinv"], shared=["PB1", "PB2", "PB3"], wires=wires)
    assert not any(line.startswith("cc_wire_op") for line in lines)


# searches written into the decks

@pytest.mark.parametrize("rising, above, below", [(True, "high", "low"), (False, "low", "high")])
def test_bisection_moves_the_edge_that_out_is_past(rising, above, below):
    lines = model_bench.bisection([("c", "0", "vddv", ["alter vc_x dc = $c_mid"], rising, "threshold", "")],
                                  0.9, "dcm")
    branch = lines.index("  if v(c_out) gt 0.9")
    assert lines[branch + 1] == f"    set c_{above} = \"$c_mid\""
    assert lines[branch + 3] == f"    set c_{below} = \"$c_mid\""
    assert lines[-1] == "echo \"fit threshold_dcm $&value\""
    assert f"repeat {model_bench.BISECTIONS}" in lines


def test_chain_and_block_runs_leave_different_values():
    for r in ("fast", "low", "dcm"):
        chain, blocks = set(model_bench.chain_names(r)), set(model_bench.block_names(r))
        assert not chain & blocks
        assert {f"trip_{r}", f"level_{r}"} <= chain and {f"balance_{r}", f"cmiller_{r}"} <= blocks


def test_block_deck_starts_from_the_chain(tmp_path):
    values = {name: 0.001 * k for k, name in enumerate(model_bench.chain_names("dcm"))}
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_VCM": "0.3", "SIGNOFF_FAST": "0", "SIGNOFF_DCM": "1",
           "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(WIRING / "blocks_netlist.spice")}
    lines = model_bench.block_deck(env, values, "dcm").splitlines()
    assert f"set trip = \"{values['trip_dcm']:.9g}\"" in lines
    assert f"set pre_m0d05 = \"{values['pre_m0d05_dcm']:.9g}\"" in lines
    assert "option noopiter" in lines
    assert not any(line.startswith("xa_") for line in lines)


# kick scales from two windows

def test_window_scales_known_answer():
    grid = np.linspace(0, 1, 50)
    first, second = np.exp(-3 * grid), grid * np.exp(-5 * grid)
    windows = [([first, second], 2 * first - 0.5 * second),
               ([first[:20], second[:20]], 2 * first[:20] - 0.5 * second[:20])]
    assert model_fit.window_scales(windows) == pytest.approx([2, -0.5])
    swapped = [([b, a], m) for (a, b), m in windows]
    assert model_fit.window_scales(swapped) == pytest.approx([-0.5, 2])


def test_window_scales_weigh_each_window_by_its_peak():
    # one term: the first window asks for 1 and the second, a hundredth as large, for 2
    windows = [([np.ones(4)], np.ones(4)), ([np.full(4, 0.01)], np.full(4, 0.02))]
    assert model_fit.window_scales(windows) == pytest.approx([1.2])
    assert model_fit.window_scales(windows[::-1]) == pytest.approx([1.2])


@pytest.mark.parametrize("windows", [
    [([np.ones(4)], np.ones(3))],
    [([np.ones(4)], np.array([1.0, np.nan, 1.0, 1.0]))],
    [([np.ones(4), np.ones(4)], np.ones(4))],
    [([np.ones(4)], np.ones(4)), ([np.ones(4), np.ones(4)], np.ones(4))],
    [],
])
def test_window_scales_of_garbled_windows_fail(windows):
    with pytest.raises(ValueError):
        model_fit.window_scales(windows)


# second stage beyond its rails

def test_length_factor_is_linear_inside_and_positive_beyond():
    assert model_fit.length_factor(1.5, -0.44) == pytest.approx(0.34, abs=1e-9)
    assert model_fit.length_factor(1.5, 0.5) == pytest.approx(1.75, abs=1e-9)
    beyond = model_fit.length_factor(1.5, np.array([-0.8, -2.0, -10.0]))
    assert np.all(beyond > 0) and np.all(beyond < 1e-6)


def test_x_below_its_lower_rail_is_pulled_back_up():
    # fitted at ss_hot in the discontinuous range; the linear factor had a false balance at X = -0.48 V
    stage2 = {"i2": 5.14e-6, "gm2": 3.27e-5, "vos2": 0.006, "knee_up": 0.15, "knee_down": 0.02, "xtop": 0.82,
              "clm_up": 0.0, "clm_down": 1.5, "xbal": 0.39}
    levels = np.linspace(-0.8, -0.01, 80)
    for drive in (-0.2, 0.0, 0.2):
        assert np.all(model_fit.stage2_current(stage2, drive, levels) > 0)
    above = np.linspace(0.83, 1.6, 80)
    assert np.all(model_fit.stage2_current(stage2, 0.2, above) < 0)
