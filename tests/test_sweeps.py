"""Sweep measurements, mismatch draws and the large-signal model."""

import sys
from pathlib import Path

import control
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from model.filter import COPIES, Filter, Parameters  # noqa: E402
from model.large_signal import LargeSignal, Transfers  # noqa: E402
from model.mismatch import (ARRAY_KEYS, COPY_KEYS, PartFilter, draw_parts, read_seed, relative_deviations,  # noqa: E402
                            sigmas)
from sweeps import (SweepError, bench_figure, sigma_interval, check_values, code_ranges, limits, margins, passing,  # noqa: E402
                    read_dc_samples, worst)

CASES = ROOT / "tests" / "cases" / "sweeps"
TONE_HZ = 5e5


@pytest.fixture(scope="module")
def parameters():
    return Parameters.from_json((ROOT / "model" / "parameters" / "tt.json").read_text())


def gains(parameters):
    return {(name, out): parameters.transconductors[name].copies[out].g for name, out, *_ in COPIES}


def zero_sigma():
    return {key: 0.0 for key in COPY_KEYS + ARRAY_KEYS}


# limits, worst values and yield

@pytest.mark.parametrize("values, low, high, expected", [
    ([1.0, -2.0], -2.5, 2.5, 1), ([-2.0, 1.0], -2.5, 2.5, 0),
    ([0.1, 0.3], None, 0.5, 1), ([0.3, 0.1], None, 0.5, 0),
    ([45.0, 41.0], 40, None, 1), ([41.0, 45.0], 40, None, 0),
    ([3.0, -2.0], -2.5, 2.5, 0), ([-2.0, 3.0], -2.5, 2.5, 1),
])
def test_worst_is_nearest_to_or_furthest_beyond_a_limit(values, low, high, expected):
    assert worst(values, low, high) == expected


def test_a_value_on_the_limit_passes():
    assert list(passing([2.5, -2.5, 2.6], -2.5, 2.5)) == [True, True, False]
    assert list(margins([39.0, 41.5], 40, None)) == pytest.approx([-1.0, 1.5])


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_judging_no_values_or_a_nan_fails(values):
    with pytest.raises(ValueError):
        worst(values, -1, 1)


def test_limits_come_from_the_specification():
    assert limits("cutoff") == (-2.5, 2.5)
    assert limits("peaking") == (None, 0.5)
    assert limits("attenuation") == (40, None)
    assert limits("thd") == (None, -40)
    with pytest.raises(SweepError):
        limits("no_such_row")


def test_code_ranges():
    assert code_ranges([15, 3, 4, 5, 9]) == "3 to 5, 9, 15"
    assert code_ranges([]) == "none"


# mismatch sigmas and draws

def test_sigma_of_known_deviations():
    nominal = {"gin.o1": 2.0, "plain.base": 4.0}
    seeds = {1: {"gin.o1": 2.02, "plain.base": 4.0}, 2: {"gin.o1": 1.98, "plain.base": 4.04},
             3: {"gin.o1": 2.0, "plain.base": 3.96}}
    deviations = relative_deviations(nominal, seeds)
    assert deviations["gin.o1"] == pytest.approx([0.01, -0.01, 0.0])
    assert sigmas(deviations) == pytest.approx({"gin.o1": 0.01, "plain.base": 0.01})


def test_a_seed_without_a_figure_or_with_a_bad_one_fails():
    with pytest.raises(ValueError):
        relative_deviations({"gin.o1": 2.0, "a1.o1": 2.0}, {1: {"gin.o1": 2.0}})
    with pytest.raises(ValueError):
        relative_deviations({"gin.o1": 2.0}, {1: {"gin.o1": float("nan")}})
    with pytest.raises(ValueError):
        sigmas({"gin.o1": np.array([0.01])})


def test_a_garbled_or_missing_seed_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_seed(CASES / "seed_garbled.json")
    with pytest.raises(ValueError):
        read_seed(tmp_path / "figures.json")


def test_draws_without_mismatch_give_the_nominal_filter(parameters):
    (model, draws), = draw_parts(parameters, zero_sigma(), 1, seed=3)
    frequencies = np.logspace(5, 7.3, 50)
    nominal = Filter(parameters).gain(14, 0, frequencies)
    assert np.allclose(model.gain(14, 0, frequencies), nominal, rtol=1e-12)
    assert set(draws.values()) == {1.0}


def test_draws_spread_by_their_sigma_and_repeat_with_the_seed(parameters):
    sigma = zero_sigma()
    sigma["gin.o1"] = 0.01
    sigma["damped.base"] = 0.02
    parts = draw_parts(parameters, sigma, 2000, seed=5)
    gin = np.array([draws["gin.o1"] for _, draws in parts])
    n1 = np.array([draws["n1.base"] for _, draws in parts])
    n3 = np.array([draws["n3.base"] for _, draws in parts])
    assert np.std(gin, ddof=1) == pytest.approx(0.01, rel=0.05)
    assert np.std(n1, ddof=1) == pytest.approx(0.02 / np.sqrt(2), rel=0.05)
    assert abs(np.corrcoef(n1, n3)[0, 1]) < 0.1
    assert np.all(np.array([draws["a1.o1"] for _, draws in parts]) == 1.0)
    again = draw_parts(parameters, sigma, 3, seed=5)
    assert [draws for _, draws in again] == [draws for _, draws in parts[:3]]


def test_draws_need_every_sigma(parameters):
    sigma = zero_sigma()
    del sigma["n4.step"]
    with pytest.raises(ValueError):
        draw_parts(parameters, sigma, 1, seed=1)


def test_a_node_array_draw_changes_that_node_alone(parameters):
    (model, _), = draw_parts(parameters, zero_sigma(), 1, seed=1)
    array = model.node_arrays["n3"]
    model.node_arrays["n3"] = type(array)(array.base_c * 1.1, [tau * 1.1 for tau in array.base_tau],
                                          array.step_c, array.step_tau)
    nominal = Filter(parameters)
    assert model.node_capacitance("n3", 10) - nominal.node_capacitance("n3", 10) == pytest.approx(0.1 * array.base_c)
    assert model.node_capacitance("n1", 10) == nominal.node_capacitance("n1", 10)
    (_, resistance), _ = model.node_branches("n3", 10, 0)
    assert resistance == pytest.approx(nominal.node_branches("n3", 10, 0)[0][1])
    assert isinstance(model, PartFilter)


# large-signal model

def test_linear_tables_give_the_linear_response_and_no_distortion(parameters):
    large = LargeSignal(Filter(parameters), 14, 0, Transfers.linear(gains(parameters)))
    peak = 0.2
    thd, amplitude, _ = large.distortion(peak, TONE_HZ)
    assert thd < -80
    assert amplitude == pytest.approx(peak * abs(large.gain(TONE_HZ)), rel=1e-6)


def test_the_jacobian_matches_finite_differences(parameters):
    voltage = np.linspace(-0.5, 0.5, 101)
    currents = {key: gain * np.tanh(3 * voltage) / 3 for key, gain in gains(parameters).items()}
    large = LargeSignal(Filter(parameters), 14, 0, Transfers(voltage, currents))
    state = np.random.default_rng(2).normal(0, 0.1, large.a.shape[0])
    _, jacobian = large.derivative(state, 0.1)
    for column in range(state.size):
        nudge = np.zeros_like(state)
        nudge[column] = 1e-6
        difference = (large.derivative(state + nudge, 0.1)[0] - large.derivative(state - nudge, 0.1)[0]) / 2e-6
        assert np.allclose(difference, jacobian[:, column], rtol=1e-5, atol=1e-6 * np.abs(jacobian).max())


def test_a_cubic_term_gives_the_expected_third_harmonic(parameters):
    g = gains(parameters)
    cubic = -5e-5
    voltage = np.linspace(-0.5, 0.5, 101)
    currents = {key: gain * voltage for key, gain in g.items()}
    currents[("gin", "o1")] = g[("gin", "o1")] * voltage + cubic * voltage ** 3
    large = LargeSignal(Filter(parameters), 14, 0, Transfers(voltage, currents))
    peak = 0.2
    thd, amplitude, _ = large.distortion(peak, TONE_HZ)

    # third harmonic of Gin's current, carried to the output by the linear filter
    column = large.columns[:, large.transfers.keys.index(("gin", "o1"))]
    injection = control.ss(large.a, column.reshape(-1, 1), large.c.reshape(1, -1), 0)
    at_gin = peak * parameters.input_gain / abs(1 + 2j * np.pi * TONE_HZ * parameters.input_tau)
    third = abs(injection(2j * np.pi * 3 * TONE_HZ)) * abs(cubic) * at_gin ** 3 / 4
    expected = 20 * np.log10(third / amplitude)
    assert expected == pytest.approx(-53, abs=5)
    assert thd == pytest.approx(expected, abs=1.0)


def test_tables_that_are_short_unsorted_or_incomplete_fail(parameters):
    g = gains(parameters)
    with pytest.raises(ValueError):
        Transfers([0.0, 0.1, 0.2], {key: [0, 1, 2] for key in g})
    with pytest.raises(ValueError):
        Transfers([0.0, 0.2, 0.1, 0.3], {key: [0, 1, 2, 3] for key in g})
    partial = dict(g)
    del partial[("b2", "o1")]
    with pytest.raises(ValueError):
        Transfers.linear(partial)


def test_a_garbled_or_missing_table_file_fails(tmp_path):
    path = tmp_path / "transfer.csv"
    columns = ["input_v", *COPY_KEYS]
    rows = [[f"{value:g}", *[f"{1e-4 * value:g}"] * len(COPY_KEYS)] for value in np.linspace(-0.5, 0.5, 5)]
    rows[2][3] = "1.0e-4.5"
    path.write_text("\n".join(",".join(row) for row in [columns, *rows]) + "\n")
    with pytest.raises(ValueError):
        Transfers.read(path)
    with pytest.raises(ValueError):
        Transfers.read(tmp_path / "absent.csv")


# dc samples and bench output

def test_dc_samples_are_read_from_their_logs():
    samples = read_dc_samples(CASES / "dc" / "spec", 2)
    assert samples == [{"gain_db": -0.0372211, "output_cm_error_mv": 4.7439, "offset_mv": -4.3624},
                       {"gain_db": -0.0596749, "output_cm_error_mv": -8.70185, "offset_mv": 2.4862}]
    check_values(CASES / "dc" / "spec", samples)


def test_a_missing_or_garbled_dc_sample_fails():
    with pytest.raises(SweepError):
        read_dc_samples(CASES / "dc" / "spec", 3)
    with pytest.raises(SweepError):
        read_dc_samples(CASES / "dc_garbled" / "spec", 1)


def test_dc_values_that_disagree_with_the_log_fail():
    samples = read_dc_samples(CASES / "dc_disagree" / "spec", 1)
    with pytest.raises(SweepError):
        check_values(CASES / "dc_disagree" / "spec", samples)


def test_a_bench_figure_must_be_printed_exactly_once():
    assert bench_figure(["thd_db = -55.120"], r"^thd_db = (\S+)$", "thd_db") == pytest.approx(-55.12)
    with pytest.raises(SweepError):
        bench_figure(["output 400.1 mVpp differential"], r"^thd_db = (\S+)$", "thd_db")
    with pytest.raises(SweepError):
        bench_figure(["thd_db = -55", "thd_db = -54"], r"^thd_db = (\S+)$", "thd_db")
    with pytest.raises(SweepError):
        bench_figure(["thd_db = nan-ish"], r"^thd_db = (\S+)$", "thd_db")


def test_sigma_interval_of_twenty_and_two_hundred_samples():
    assert sigma_interval(20) == pytest.approx((0.7605, 1.4606), abs=1e-4)
    assert sigma_interval(200) == pytest.approx((0.9107, 1.1089), abs=1e-4)
    with pytest.raises(SweepError):
        sigma_interval(1)
