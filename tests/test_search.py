"""Trim search against a synthetic fourth-order response."""

import numpy as np
import pytest
from scipy import signal

from trim.search import COMP_CODES, CUTOFF_HZ, PEAKING_LIMIT_DB, PEAKING_POINTS, Response, Search

FINE = np.logspace(5, np.log10(5e6), 400)
STEP = 0.019
Q_A, Q_B = 0.5412, 1.3066


class SyntheticPart:
    """Cutoff falls by one step a code; compensation below code 3 raises Q_B."""

    def __init__(self, true_cut, true_comp=3.0):
        self.true_cut = true_cut
        self.true_comp = true_comp
        self.calls = 0
        self.points = 0

    def response(self, cut, comp, frequencies=FINE):
        self.calls += 1
        self.points += len(frequencies)
        omega = 2 * np.pi * CUTOFF_HZ * (1 + STEP) ** (self.true_cut - cut)
        q_b = Q_B * (1 + 0.04 * max(self.true_comp - comp, 0) - 0.03 * max(comp - self.true_comp, 0))
        numerator = [omega ** 4]
        denominator = np.polymul([1, omega / Q_A, omega ** 2], [1, omega / q_b, omega ** 2])
        _, gain = signal.freqs(numerator, denominator, 2 * np.pi * np.asarray(frequencies))
        return Response(frequencies, gain)


def run(part):
    return Search(part, report=lambda line: None).run()


@pytest.mark.parametrize("true_cut, expected", [(12.2, 12), (12.8, 13), (17.45, 17), (17.55, 18), (3.0, 3)])
def test_nearest_code_in_both_directions(true_cut, expected):
    result = run(SyntheticPart(true_cut))
    assert result.code_cutoff == expected
    assert not result.out_of_range


@pytest.mark.parametrize("true_cut, expected", [(-1, 0), (32, 31)])
def test_codes_outside_the_range_are_clamped(true_cut, expected):
    result = run(SyntheticPart(true_cut))
    assert result.code_cutoff == expected
    assert result.out_of_range


@pytest.mark.parametrize("true_cut, expected", [(0, 0), (30.9, 31), (0.4, 0), (30.6, 31)])
def test_end_codes_inside_the_range(true_cut, expected):
    result = run(SyntheticPart(true_cut))
    assert result.code_cutoff == expected
    assert not result.out_of_range


def test_least_compensation_within_peaking_limit():
    result = run(SyntheticPart(15.0, true_comp=5.0))
    assert result.code_comp == 5
    assert run(SyntheticPart(15.0, true_comp=2.0)).code_comp == 2


@pytest.mark.parametrize("true_comp", [0.0, 2.0, 3.5, 5.0, 6.5])
def test_coarse_peaking_picks_the_code_a_fine_sweep_picks(true_comp):
    part = SyntheticPart(15.0, true_comp=true_comp)
    fine = [part.response(15, comp).peaking_db() for comp in COMP_CODES]
    expected = next(comp for comp in COMP_CODES if fine[comp] <= PEAKING_LIMIT_DB)
    assert run(part).code_comp == expected


@pytest.mark.parametrize("true_comp, walk", [(2.0, [4, 3, 2, 1]), (4.0, [4, 3]), (6.0, [4, 5, 6]),
                                             (0.0, [4, 3, 2, 1, 0])])
def test_compensation_walks_from_the_start_code(true_comp, walk):
    part = SyntheticPart(15.0, true_comp=true_comp)
    search = Search(part, report=lambda line: None, start_comp=4)
    result = search.run()
    peaking_steps = [step for step in result.steps if step[0] == "peaking"]
    assert [step[2] for step in peaking_steps] == walk
    assert result.code_comp == round(true_comp)
    assert search.points == part.points
    assert search.simulated == part.calls
    assert search.points < 22 * 40


def test_no_compensation_code_meets_the_limit():
    result = run(SyntheticPart(15.0, true_comp=12.0))
    assert result.code_comp == 7
    assert result.out_of_range


def test_response_rejects_garbled_input():
    with pytest.raises(ValueError):
        Response([1e5, 1e6], [1.0])
    with pytest.raises(ValueError):
        Response([1e6, 1e5], [1.0, 0.5])
    with pytest.raises(ValueError):
        Response([1e5, 1e6], [1.0, np.nan])


def test_failed_measurement_stops_the_search():
    class Broken:
        def response(self, cut, comp, frequencies):
            raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError):
        run(Broken())


@pytest.mark.parametrize("true_cut", [0.3, 4.6, 12.2, 17.55, 30.7, -1, 32])
@pytest.mark.parametrize("start", [0, 9, 31])
def test_recheck_finds_the_bracket_of_the_full_search(true_cut, start):
    full = Search(SyntheticPart(true_cut), report=lambda line: None).cutoff(4)
    walk = Search(SyntheticPart(true_cut), report=lambda line: None).recheck(4, start)
    assert walk == full


def test_recheck_near_its_start_needs_few_responses():
    part = SyntheticPart(17.4)
    Search(part, report=lambda line: None).recheck(4, 16)
    assert part.calls <= 3


def test_a_cutoff_read_reuses_a_peaking_sweep_of_the_same_codes():
    part = SyntheticPart(12.2)
    search = Search(part, report=lambda line: None)
    sweep = search.measure(12, 3, PEAKING_POINTS)
    read = search.measure(12, 3)
    assert part.calls == 1
    assert read.relative_db() == pytest.approx(sweep.relative_db())
    search.measure(13, 3)
    assert part.calls == 2


@pytest.mark.parametrize("true_comp, walk", [(0.0, [0]), (2.0, [0, 1, 2])])
def test_compensation_walk_from_the_default_start(true_comp, walk):
    result = run(SyntheticPart(15.0, true_comp=true_comp))
    assert [step[2] for step in result.steps if step[0] == "peaking"] == walk
