"""Model equations, block-run fits and the model trim."""

import numpy as np
import pytest

from model.blocks import branch, lead_lag
from model.filter import ADC_CAPACITANCE, COPIES, NODES, Array, Copy, Filter, ModelPart, Node, Parameters, \
    Transconductor
from trim.ngspice_shared import SimulationError
from trim.search import Search

G = 160e-6
UNIT = 100e-15
BASE = 3.0e-12
FIXED = 1.0e-12
RATIOS = {("a1", "o2"): 24 / 13, ("b1", "o2"): 10 / 13}
GRID = [1e3, 1e5, 1e7, 1e9]


def ideal(code_at_cutoff=16, noise=None):
    """Equal nodes, no excess phase, branch tau negligible, and the ADC load taken off n4's fixed part."""
    capacitance = G / (2 * np.pi * 5e6)
    base = capacitance - FIXED - code_at_cutoff * UNIT
    noise = noise or {}
    transconductors = {}
    for name, out, *_ in COPIES:
        copies = transconductors.setdefault(name, Transconductor({}, noise.get((name, "core"), [0.0] * 4))).copies
        copies[out] = Copy(G * RATIOS.get((name, out), 1.0), 0.0, 1e-15, noise=noise.get((name, out), [0.0] * 4))
    arrays = {kind: Array(base, [1e-15] * 8, UNIT, [1e-15] * 8) for kind in ("plain", "damped", "n4")}
    nodes = {node: Node(FIXED - (ADC_CAPACITANCE if node == "n4" else 0.0), 0.0, [0.0] * 4) for node in NODES}
    return Parameters(transconductors, arrays, nodes, 1.0, 1e-15, noise.get("input", [0.0] * 4), GRID)


def butterworth_pairs(frequency, omega, q_a, q_b):
    s = 2j * np.pi * frequency
    return omega ** 4 / ((s * s + s * omega / q_a + omega ** 2) * (s * s + s * omega / q_b + omega ** 2))


def test_ideal_model_is_two_biquads():
    print("comparing the ideal model with the analytic cascade")
    model = Filter(ideal())
    frequency = np.array([1e4, 1e6, 3e6, 5e6, 8e6, 2e7])
    omega = G / model.node_capacitance("n1", 16)
    expected = butterworth_pairs(frequency, omega, 13 / 24, 13 / 10)
    assert np.allclose(model.gain(16, 0, frequency), expected, rtol=2e-3)
    assert model.q_a(16) == pytest.approx(13 / 24, rel=1e-9)
    assert model.q_b(16) == pytest.approx(1.3, rel=1e-9)
    assert model.c4_c3(16) == pytest.approx(1.0, rel=1e-9)


def test_q_follows_each_node():
    print("checking the direction of each capacitance in Q")
    parameters = ideal()
    parameters.nodes["n1"].fixed_c *= 1.2
    parameters.nodes["n4"].fixed_c *= 1.5
    model = Filter(parameters)
    assert model.q_a(16) > 13 / 24
    assert model.q_b(16) < 1.3
    assert model.c4_c3(16) > 1.0


def test_model_trims_to_its_code():
    print("trimming the ideal model placed at codes 9 and 22")
    for code in (9, 22):
        result = Search(ModelPart(ideal(code)), report=lambda line: None).run()
        assert (result.code_cutoff, result.code_comp, result.out_of_range) == (code, 0, False)


def test_noise_of_the_input_and_of_gin():
    print("checking the low-frequency output noise of two white sources")
    density = 10e-9
    for source in ("input", ("gin", "core")):
        model = Filter(ideal(noise={source: [density] * 4}))
        output, _ = model.noise_density(16, 0, [1e4])
        assert output[0] == pytest.approx(density, rel=1e-2)


def test_noise_needs_every_density():
    print("checking that a missing density fails")
    parameters = ideal()
    parameters.nodes["n2"].sink_noise = []
    with pytest.raises(ValueError):
        Filter(parameters).noise_density(16, 0, [1e5])


def test_parameters_round_trip():
    parameters = ideal()
    again = Parameters.from_json(parameters.to_json())
    assert np.allclose(Filter(again).gain(12, 3, [1e6, 5e6]), Filter(parameters).gain(12, 3, [1e6, 5e6]))


def test_lead_lag_fit():
    print("fitting lead and lag to a known ratio")
    frequency = np.logspace(6, np.log10(2e7), 12)
    s = 2j * np.pi * frequency
    for lead, lag in ((1e-9, 4e-9), (-0.5e-9, 2e-9)):
        assert lead_lag(frequency, (1 + s * lead) / (1 + s * lag)) == pytest.approx((lead, lag), rel=1e-6)
    with pytest.raises(SimulationError):
        lead_lag(frequency, (1 + s * 4e-9) * (1 + s * 2e-9))


def test_branch_from_admittance():
    omega = 2 * np.pi * 5e6
    capacitance, tau = 2e-12, 6e-9
    admittance = 1j * omega * capacitance / (1 + 1j * omega * tau)
    assert branch(admittance, omega) == pytest.approx((capacitance, tau), rel=1e-9)
