import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import model_fit  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model_fit"


# block results

def test_results_read():
    values = model_fit.read_results((CASES / "blocks.log").read_text(), ["trip_fast", "gain_fast"])
    assert values["trip_fast"] == pytest.approx(-1.04765e-4)
    assert values["gain_fast"] == pytest.approx(4.685)


def test_missing_result_fails():
    with pytest.raises(ValueError, match="level_fast"):
        model_fit.read_results((CASES / "blocks.log").read_text(), ["trip_fast", "level_fast"])


def test_garbled_result_fails():
    with pytest.raises(ValueError, match="unreadable"):
        model_fit.read_results((CASES / "garbled.log").read_text(), ["trip_fast"])


# delay error

def test_delay_error_takes_the_larger_direction_either_way():
    transistors = {"rise": 2.0, "fall": 4.0}
    assert model_fit.delay_error_pct({"rise": 2.2, "fall": 4.0}, transistors) == pytest.approx(10)
    assert model_fit.delay_error_pct({"rise": 2.0, "fall": 4.4}, transistors) == pytest.approx(10)
    assert model_fit.delay_error_pct({"rise": 2.1, "fall": 4.8}, transistors) == pytest.approx(20)
    assert model_fit.delay_error_pct({"rise": 2.4, "fall": 4.2}, transistors) == pytest.approx(20)


def test_delay_error_counts_a_fast_model_as_a_slow_one():
    transistors = {"rise": 3.0, "fall": 3.0}
    fast = model_fit.delay_error_pct({"rise": 2.4, "fall": 3.0}, transistors)
    slow = model_fit.delay_error_pct({"rise": 3.6, "fall": 3.0}, transistors)
    assert fast == pytest.approx(20)
    assert slow == pytest.approx(20)


def test_delay_error_compares_each_direction_with_its_own():
    # the model's directions swapped give the worst delay right but each direction 50% off
    transistors = {"rise": 2.0, "fall": 4.0}
    assert model_fit.delay_error_pct({"rise": 4.0, "fall": 2.0}, transistors) == pytest.approx(100)


def test_delay_error_needs_both_directions():
    with pytest.raises(ValueError):
        model_fit.delay_error_pct({"rise": 2.0}, {"rise": 2.0, "fall": 3.0})
    with pytest.raises(ValueError):
        model_fit.delay_error_pct({"rise": 2.0, "fall": 0.0}, {"rise": 2.0, "fall": 3.0})


# fits with known answers

def test_tanh_limit():
    limit = model_fit.tanh_limit(5.0, 0.2, 0.6 * math.tanh(5.0 * 0.2 / 0.6))
    assert limit == pytest.approx(0.6, rel=1e-6)
    with pytest.raises(ValueError):
        model_fit.tanh_limit(5.0, 0.2, 1.5)


def test_corner_frequency():
    frequency = np.geomspace(1e3, 1e10, 141)
    gain = 4.0 / np.abs(1 + 1j * frequency / 2e8)
    assert model_fit.corner_frequency(frequency, gain) == pytest.approx(2e8, rel=0.01)


def test_second_order_fit():
    frequency = np.geomspace(1e3, 1e10, 141)
    gain = model_fit.second_order_response(frequency, 4.7, 1e8, 1.25e8, 0.65)
    zero, natural, quality = model_fit.fit_second_order(frequency, gain)
    assert natural == pytest.approx(1.25e8, rel=0.03)
    assert quality == pytest.approx(0.65, abs=0.03)
    assert zero == pytest.approx(1e8, rel=0.1)


def test_ekv_fit():
    ut = model_fit.thermal_voltage(27)
    gate = np.array([0.4, 0.5, 0.6, 0.7, 0.9])
    current = model_fit.ekv_current(gate, 5e-6, 0.55, 1.3, ut)
    spec, threshold, slope = model_fit.fit_ekv(gate, current, ut)
    assert threshold == pytest.approx(0.55, abs=0.01)
    assert slope == pytest.approx(1.3, abs=0.03)
    assert spec == pytest.approx(5e-6, rel=0.1)


def test_supply_terms_sign_and_size():
    linear, even = model_fit.supply_terms((1e-4 - 2e-5 + 5e-6, 1e-4, 1e-4 + 2e-5 + 5e-6), 0.05)
    assert linear == pytest.approx(2e-5 / 0.05)
    assert even == pytest.approx(5e-6 / 0.05 ** 2)
    linear, _ = model_fit.supply_terms((1e-4 + 2e-5, 1e-4, 1e-4 - 2e-5), 0.05)
    assert linear < 0


def test_least_squares_within_bounds():
    target = np.array([1.0, 3.0])
    best, _ = model_fit.least_squares(lambda x: x - target, [0.0, 0.0], [-5, -5], [5, 5])
    assert best == pytest.approx(target, abs=1e-6)
    best, _ = model_fit.least_squares(lambda x: x - target, [0.0, 0.0], [-5, -5], [5, 2])
    assert best[1] == pytest.approx(2.0)


# time steps

def test_integrate_an_exponential():
    grid, states = model_fit.integrate(lambda y, u: [(u - y[0]) / 1e-9], [0.0], 0.0, 5e-9, 1e-11,
                                       np.array([0.0, 1.0]), [np.array([1.0, 1.0])])
    assert states[-1, 0] == pytest.approx(1 - math.exp(-5), rel=1e-6)
    assert grid[-1] == pytest.approx(5e-9)


def test_crossing_in_each_sense():
    time = np.linspace(0, 10, 101)
    rising = np.clip(time - 5, 0, None)
    assert model_fit.crossing(time, rising, 2.5, 0, True) == pytest.approx(7.5)
    assert model_fit.crossing(time, -rising, -2.5, 0, False) == pytest.approx(7.5)
    with pytest.raises(ValueError):
        model_fit.crossing(time, rising, 2.5, 0, False)


def test_bisect_parameter():
    assert model_fit.bisect_parameter(lambda c: 2 * c, 3.0, 0.0, 10.0) == pytest.approx(1.5, abs=1e-6)
    with pytest.raises(ValueError):
        model_fit.bisect_parameter(lambda c: 2 * c, 30.0, 0.0, 10.0)


def test_supply_shape_of_a_rising_coupling():
    frequency = np.geomspace(1e3, 1e10, 141)
    jf = 1j * frequency / 2e6
    coupling = (-1e-4 + -2e-3 * jf) / (1 + jf)
    pole, share = model_fit.supply_shape(frequency, coupling, 3e7)
    assert pole == pytest.approx(2e6, rel=0.05)
    assert share == pytest.approx(20, rel=0.02)


def test_supply_shape_of_a_falling_coupling():
    frequency = np.geomspace(1e3, 1e10, 141)
    jf = 1j * frequency / 1e5
    coupling = (3e-3 + 1e-4 * jf) / (1 + jf)
    pole, share = model_fit.supply_shape(frequency, coupling, 3e7)
    assert pole == pytest.approx(1e5, rel=0.05)
    assert share == pytest.approx(1 / 30, rel=0.05)


def test_supply_shape_needs_its_plateau():
    with pytest.raises(ValueError):
        model_fit.supply_shape([1e3, 1e6], [1e-4, 2e-4], 3e7)


# curves written by the block decks

def test_complex_curve_read(tmp_path):
    import model_bench
    path = tmp_path / "supply_fast.txt"
    path.write_text(" 1.0e+03 2.0e-04 1.0e+03 -1.0e-05\n 1.0e+04 3.0e-04 1.0e+04 -2.0e-05\n")
    frequency, values = model_bench.read_complex(path)
    assert frequency.tolist() == [1e3, 1e4]
    assert values[1] == pytest.approx(3e-4 - 2e-5j)


def test_garbled_or_empty_curve_fails(tmp_path):
    import model_bench
    path = tmp_path / "supply_fast.txt"
    path.write_text(" 1.0e+03 2.0e-04\n")
    with pytest.raises(ValueError):
        model_bench.read_complex(path)
    path.write_text("")
    with pytest.raises(ValueError):
        model_bench.read_curve(path)
