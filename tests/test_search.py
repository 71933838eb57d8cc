"""Trim search against a synthetic fourth-order response with an input pole."""

import numpy as np
import pytest
from scipy import signal

from trim.search import (COMP_CODES, COMP_POINTS, CUTOFF_HZ, REFERENCE_HZ, Reference, Response, Search,
                         butterworth_db)

FINE = np.logspace(5, np.log10(5e6), 400)
STEP = 0.019
Q_A, Q_B = 0.5412, 1.3066
# Q_B moves by this share of its design value a compensation code, about 0.03 in Q_B as in the model
Q_B_PER_CODE = 0.025


class SyntheticPart:
    """Cutoff falls by one step a code; Q_B falls with the compensation code and equals its design value at
    true_comp; an input pole at input_hz, if given, sits ahead of the biquads."""

    def __init__(self, true_cut, true_comp=3.0, input_hz=None):
        self.true_cut = true_cut
        self.true_comp = true_comp
        self.input_hz = input_hz
        self.calls = 0
        self.points = 0

    def q_b(self, comp):
        return Q_B * (1 + Q_B_PER_CODE * (self.true_comp - comp))

    def input_response(self, frequencies):
        frequencies = np.asarray(frequencies, float)
        pole = 1 / (1 + 1j * frequencies / self.input_hz) if self.input_hz else np.ones(frequencies.size)
        return Response(frequencies, pole)

    def response(self, cut, comp, frequencies=FINE):
        self.calls += 1
        self.points += len(frequencies)
        omega = 2 * np.pi * CUTOFF_HZ * (1 + STEP) ** (self.true_cut - cut)
        numerator = [omega ** 4]
        denominator = np.polymul([1, omega / Q_A, omega ** 2], [1, omega / self.q_b(comp), omega ** 2])
        _, gain = signal.freqs(numerator, denominator, 2 * np.pi * np.asarray(frequencies))
        return Response(frequencies, gain * self.input_response(frequencies).gain)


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


def test_a_cutoff_read_reuses_a_compensation_sweep_of_the_same_codes():
    part = SyntheticPart(12.2)
    search = Search(part, report=lambda line: None)
    sweep = search.measure(12, 3, COMP_POINTS)
    read = search.measure(12, 3)
    assert part.calls == 1
    assert read.relative_db() == pytest.approx(sweep.relative_db())
    search.measure(13, 3)
    assert part.calls == 2




def test_reference_is_the_butterworth_times_the_input_network():
    part = SyntheticPart(15.0, input_hz=2e7)
    reference = Reference(part.input_response(COMP_POINTS))
    # -3.01 dB at the cutoff, and the input pole's own droop at 5 MHz, 10 log10(1 + 0.25 ** 2)
    assert butterworth_db(CUTOFF_HZ) == pytest.approx(-3.0103, abs=1e-4)
    expected = -3.0103 - 10 * np.log10(1 + 0.25 ** 2) + 10 * np.log10(1 + (REFERENCE_HZ / 2e7) ** 2)
    assert reference.db(CUTOFF_HZ) == pytest.approx(expected, abs=1e-3)
    assert reference.db(REFERENCE_HZ) == pytest.approx(0.0, abs=1e-9)


def test_the_ideal_part_reads_zero():
    """A part that is the reference itself reads no deviation anywhere and no compensation error."""
    part = SyntheticPart(15.0, input_hz=2e7)
    frequencies = np.unique(np.concatenate([np.logspace(5, np.log10(5e6), 400), COMP_POINTS]))
    reference = Reference(part.input_response(frequencies))
    ideal = Response(frequencies, 10 ** (np.array([reference.db(f) for f in frequencies]) / 20))
    assert reference.comp_reading(ideal) == pytest.approx(0.0, abs=1e-9)
    assert reference.largest_deviation(ideal, 1e5, 4e6) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("input_hz", [1.6e7, 2.6e7, 1e12])
@pytest.mark.parametrize("offset", [-2, 2])
def test_q_b_five_percent_off_trims_to_the_design_q(input_hz, offset):
    """At the start code Q_B lies 5 % above (offset 2, two codes of 2.5 %) or below the design value."""
    start = 3
    part = SyntheticPart(15.0, true_comp=start + offset, input_hz=input_hz)
    assert part.q_b(start) / Q_B == pytest.approx(1 + Q_B_PER_CODE * offset)
    result = Search(part, report=lambda line: None, start_comp=start).run()
    assert result.code_comp == start + offset
    assert not result.comp_pinned and not result.out_of_range


@pytest.mark.parametrize("true_cut", [12.0, 12.25, 12.45, 12.55, 12.8])
@pytest.mark.parametrize("true_comp", [1.3, 2.7, 4.3, 5.7])
@pytest.mark.parametrize("input_hz", [1.6e7, 2.6e7])
def test_cutoff_residual_keeps_the_pick_within_half_a_code(true_cut, true_comp, input_hz):
    part = SyntheticPart(true_cut, true_comp=true_comp, input_hz=input_hz)
    result = Search(part, report=lambda line: None).run()
    assert abs(result.code_comp - true_comp) < 0.5
    assert not result.comp_pinned


@pytest.mark.parametrize("true_comp, code", [(9.0, 7), (-2.0, 0), (8.4, 7), (-1.2, 0)])
def test_a_code_beyond_either_end_is_pinned(true_comp, code):
    result = run(SyntheticPart(15.0, true_comp=true_comp))
    assert result.code_comp == code
    assert result.comp_pinned


@pytest.mark.parametrize("true_comp, code", [(7.3, 7), (-0.3, 0)])
def test_an_end_code_that_is_nearest_is_not_pinned(true_comp, code):
    result = run(SyntheticPart(15.0, true_comp=true_comp))
    assert result.code_comp == code
    assert not result.comp_pinned


def test_a_reading_that_does_not_fall_with_the_code_is_pinned():
    class Backwards(SyntheticPart):
        def q_b(self, comp):
            return Q_B * (1 + Q_B_PER_CODE * (comp - self.true_comp))

    result = run(Backwards(15.0, true_comp=-3.0))
    assert result.comp_pinned


def test_the_search_counts_its_responses():
    """The second reading lands where the nominal slope puts the crossing, and the line through both readings
    confirms it, so a part two codes away takes two readings."""
    part = SyntheticPart(15.0, true_comp=5.3)
    search = Search(part, report=lambda line: None, start_comp=3)
    result = search.run()
    readings = [step[2] for step in result.steps if step[0] == "reading"]
    assert readings == [3, 5]
    assert result.code_comp == 5
    assert result.simulated == search.simulated == part.calls


def test_a_garbled_response_fails_the_trim():
    class Garbled(SyntheticPart):
        def response(self, cut, comp, frequencies=FINE):
            response = super().response(cut, comp, frequencies)
            if len(frequencies) == len(COMP_POINTS):
                response.gain[len(frequencies) // 2] = np.nan
                return Response(response.frequency, response.gain)
            return response

    with pytest.raises(ValueError):
        run(Garbled(15.0))


@pytest.mark.parametrize("true_cut", [0.4, 3.0, 9.7, 16.0, 22.3, 29.5, 31.0])
def test_the_cutoff_estimate_needs_few_responses(true_cut):
    """Near the target the gain moves about 0.43 dB a code, so two estimates land next to the bracket."""
    search = Search(SyntheticPart(true_cut, input_hz=2e7), report=lambda line: None)
    search.cutoff(4)
    assert search.simulated <= 6
