"""Model equations, block-run fits and the model trim."""

import numpy as np
import pytest

from model.blocks import branch, lead_lag, node_rest
from model.filter import ADC_CAPACITANCE, BOLTZMANN, COPIES, NODES, Array, Copy, Filter, ModelPart, Node, \
    Parameters, Transconductor
from trim.ngspice_shared import SimulationError
from trim.search import START_COMP, Search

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
    print("trimming the ideal model placed at codes 9 and 22; it is the reference, so it reads within half a code "
          "of zero at the start code and keeps it")
    for code in (9, 22):
        result = Search(ModelPart(ideal(code)), report=lambda line: None).run()
        assert (result.code_cutoff, result.code_comp, result.out_of_range, result.comp_pinned) == \
            (code, START_COMP, False, False)


def test_pole_q_of_the_ideal_model():
    print("Q of each biquad from the poles of the ideal model")
    q_a, q_b = Filter(ideal()).pole_q(16, 0)
    assert q_a == pytest.approx(13 / 24, rel=2e-3)
    assert q_b == pytest.approx(1.3, rel=2e-3)


def test_pole_q_sees_the_switch_resistance():
    print("a series resistance on n3's branches lowers Q_B in the poles but not in the G/C ratio")
    parameters = ideal()
    parameters.arrays["damped"] = Array(parameters.arrays["damped"].base_c, [2e-9] * 8,
                                        parameters.arrays["damped"].step_c, [2e-9] * 8)
    model = Filter(parameters)
    assert model.q_b(16) == pytest.approx(1.3, rel=1e-9)
    assert model.pole_q(16, 0)[1] < 1.3 * 0.98


def test_each_noise_source_density():
    print("known densities of every kind of noise source")
    density = 3e-12
    noise = {("a1", "o2"): [density] * 4, ("gin", "core"): [2 * density] * 4, "input": [4 * density] * 4}
    parameters = ideal(noise=noise)
    parameters.nodes["n2"].sink_noise = [5 * density] * 4
    model = Filter(parameters)
    frequencies = np.array([1e4, 1e6])
    assert np.allclose(model.source_density(("a1", "o2", "noise"), 16, 0, frequencies), density ** 2)
    assert np.allclose(model.source_density(("gin", "core"), 16, 0, frequencies), (2 * density) ** 2)
    assert np.allclose(model.source_density(("input", "noise"), 16, 0, frequencies), (4 * density) ** 2)
    assert np.allclose(model.source_density(("n2", "sink"), 16, 0, frequencies), (5 * density) ** 2)
    # each switch branch: 4kT Rd a side, both sides in the differential voltage
    capacitance, resistance = model.node_branches("n1", 16, 0)[1]
    expected = 2 * 4 * BOLTZMANN * (27 + 273.15) * resistance
    assert np.allclose(model.source_density(("n1", 1, "noise"), 16, 0, frequencies), expected)


def test_node_rest_recovers_a_known_network():
    print("fixed capacitance and conductance of four coupled node pairs from their impedance matrix")
    frequency = np.array([1e5, 3e6])
    capacitance = np.array([1.0e-12, 1.5e-12, 2.0e-12, 2.5e-12])
    conductance = np.array([1e-6, 2e-6, 3e-6, 4e-6])
    carried = np.array([0.5e-12, 0.25e-12, 0.0, 1.0e-12])
    coupling = np.array([[0, -150e-6, 0, 0], [160e-6, 0, 0, 0], [0, 170e-6, 0, -80e-6], [0, 0, 90e-6, 0]])
    impedance, known = [], []
    for f in frequency:
        s = 2j * np.pi * f
        admittance = np.diag(conductance + s * (capacitance + carried)) + coupling
        impedance.append(np.linalg.inv(admittance))
    known = [s_known for s_known in (2j * np.pi * frequency[:, None] * carried).T]
    rest = node_rest(np.array(impedance), frequency, known)
    for (found_c, found_g), c, g in zip(rest, capacitance, conductance):
        assert found_c == pytest.approx(c, rel=1e-9)
        assert found_g == pytest.approx(g, rel=1e-6)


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
