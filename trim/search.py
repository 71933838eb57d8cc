"""Tester trim search over the cutoff and compensation codes."""

from dataclasses import dataclass, field

import numpy as np

TARGET_DB = -3.01
CUTOFF_HZ = 5.0e6
REFERENCE_HZ = 1.0e5
# The compensation code that the cutoff is first set at and the compensation walk starts from
START_COMP = 4
CUT_BITS = 5
COMP_CODES = range(8)
CUT_MAX = (1 << CUT_BITS) - 1
ORDER = 4

# The compensation reading: the gain near biquad B's peak, where it moves about 2.9 dB per unit Q_B, against the
# reference there, less the part of it that the cutoff code's residual explains. At 0.825 of the cutoff a fourth-order
# Butterworth moves 6.15 dB per unit ln f0 and at the cutoff 17.4 dB, so the residual at 5 MHz weighs 6.15 / 17.4.
COMP_READ_HZ = 0.825 * CUTOFF_HZ
RESIDUAL_WEIGHT = 0.35
# The reading's change a compensation code on the extracted core, -0.11 to -0.14 dB at every corner (model and
# transistors), which places the second reading; the search takes the slope from its own readings after that
NOMINAL_SLOPE_DB = -0.125
MAX_READINGS = 5

# The gain at 5 MHz falls by about 0.43 dB a cutoff code near the target (17.4 dB per unit ln f and a 2.5 % step),
# which places the cutoff search's second reading
NOMINAL_CUT_SLOPE_DB = -0.43
CUT_ESTIMATES = 3

# Frequencies that each step reads, as a tester would set its source. The compensation sweep's 29 points fall on
# 100 kHz, 4.125 MHz and 5 MHz.
CUTOFF_POINTS = np.array([REFERENCE_HZ, CUTOFF_HZ])
COMP_POINTS = np.linspace(REFERENCE_HZ, CUTOFF_HZ, 29)


def butterworth_db(frequency, cutoff=CUTOFF_HZ, order=ORDER):
    """Gain of the ideal Butterworth lowpass, 0 dB at DC."""
    return -10 * np.log10(1 + (np.asarray(frequency, float) / cutoff) ** (2 * order))


@dataclass
class Response:
    """Gain of the part at one code pair, over frequency."""

    frequency: np.ndarray
    gain: np.ndarray

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, float)
        self.gain = np.asarray(self.gain)
        if self.frequency.ndim != 1 or self.frequency.size < 2 or self.frequency.shape != self.gain.shape:
            raise ValueError("a response needs matching frequency and gain vectors of two points or more")
        if not np.all(np.isfinite(self.frequency)) or not np.all(np.isfinite(self.gain)):
            raise ValueError("a response holds a value that is not finite")
        if np.any(np.diff(self.frequency) <= 0):
            raise ValueError("response frequencies must rise")

    def gain_db(self, frequency):
        """Gain in dB at a frequency inside the sweep, interpolated on a log axis."""
        if frequency < self.frequency[0] * (1 - 1e-9) or frequency > self.frequency[-1] * (1 + 1e-9):
            raise ValueError(f"{frequency:g} Hz lies outside the sweep")
        magnitude = 20 * np.log10(np.abs(self.gain))
        return float(np.interp(np.log10(frequency), np.log10(self.frequency), magnitude))

    def relative_db(self, frequency=CUTOFF_HZ, reference=REFERENCE_HZ):
        return self.gain_db(frequency) - self.gain_db(reference)

    def peaking_db(self, low=REFERENCE_HZ, high=CUTOFF_HZ):
        """Largest gain from low to high over the gain at low."""
        inside = (self.frequency >= low * (1 - 1e-9)) & (self.frequency <= high * (1 + 1e-9))
        magnitude = 20 * np.log10(np.abs(self.gain[inside]))
        return float(max(magnitude.max(), self.gain_db(high)) - self.gain_db(low))


class Reference:
    """The response the trim aims at: the ideal Butterworth at 5.00 MHz times the input network's own response.

    The input network (16 to 26 MHz) is a pole of its own ahead of the loops, so the biquads aim at their design Q
    and the reference carries its droop."""

    def __init__(self, input_response):
        self.input = input_response

    def db(self, frequency, reference=REFERENCE_HZ):
        """Reference gain at a frequency relative to the reference frequency."""
        return float(butterworth_db(frequency) - butterworth_db(reference)
                     + self.input.gain_db(frequency) - self.input.gain_db(reference))

    def deviation(self, response, frequency, reference=REFERENCE_HZ):
        """Gain of a response less the reference, both relative to the reference frequency."""
        return response.relative_db(frequency, reference) - self.db(frequency, reference)

    def largest_deviation(self, response, low, high, points=200):
        """Largest magnitude of the deviation on a log grid from low to high, normalised at low."""
        grid = np.logspace(np.log10(low), np.log10(high), points)
        return max(abs(self.deviation(response, frequency, low)) for frequency in grid)

    def comp_reading(self, response):
        """Gain at 0.825 of the cutoff against the reference, corrected by the cutoff code's residual at 5 MHz.

        The residual is taken against the reference at 5 MHz, so that the input network's droop there, which the
        cutoff trim puts into the loops' cutoff, is not read as Q."""
        return self.deviation(response, COMP_READ_HZ) - RESIDUAL_WEIGHT * self.deviation(response, CUTOFF_HZ)


@dataclass
class Walk:
    """Where a secant walk stopped: the code that it names, the line's crossing, and whether the readings rose."""

    code: int
    crossing: float
    readings: dict
    rising: bool = False


def secant_walk(read, start, target, nominal_slope, limit, lowest, highest, stop_when_rising, log=None):
    """Read codes along the line through the readings until it names a code already read, or after limit readings.

    The first step takes the nominal slope, each later one the line through the last two readings. The readings
    should fall as the code rises; where the last two do not, the walk either keeps the nominal slope or, with
    stop_when_rising, stops at the last code read. log(code, reading, crossing) sees each step."""
    readings = {start: read(start)}
    order = [start]
    while True:
        last = order[-1]
        slope = nominal_slope
        if len(order) > 1:
            before = order[-2]
            measured = (readings[last] - readings[before]) / (last - before)
            if measured < 0:
                slope = measured
            elif stop_when_rising:
                return Walk(last, float("nan"), readings, rising=True)
        crossing = last + (target - readings[last]) / slope
        following = int(min(max(round(crossing), lowest), highest))
        if log:
            log(last, readings[last], crossing)
        if following in readings or len(order) == limit:
            return Walk(following, crossing, readings)
        readings[following] = read(following)
        order.append(following)


@dataclass
class Result:
    code_cutoff: int
    code_comp: int
    out_of_range: bool
    comp_pinned: bool = False
    simulated: int = 0
    steps: list = field(default_factory=list)


class Search:
    """Cutoff and compensation search against any part that returns a Response for a code pair."""

    def __init__(self, part, report=print, start_comp=START_COMP):
        self.part = part
        self.start_comp = start_comp
        self.report = report
        self.cache = {}
        self.steps = []
        self.simulated = 0
        self.points = 0

    def measure(self, cut, comp, frequencies=CUTOFF_POINTS):
        if not (0 <= cut <= CUT_MAX and comp in COMP_CODES):
            raise ValueError(f"code pair {cut}, {comp} is outside the trim range")
        key = (cut, comp, len(frequencies))
        if key not in self.cache:
            self.cache[key] = self._held(cut, comp, frequencies)
        if self.cache[key] is None:
            self.cache[key] = self.part.response(cut, comp, frequencies)
            self.simulated += 1
            self.points += len(frequencies)
        return self.cache[key]

    def _held(self, cut, comp, frequencies):
        """A response already simulated at this code pair that holds every frequency asked for, or None."""
        for (held_cut, held_comp, _), response in self.cache.items():
            if (held_cut, held_comp) != (cut, comp) or response is None:
                continue
            picked = [int(np.argmin(np.abs(response.frequency - frequency))) for frequency in frequencies]
            if np.allclose(response.frequency[picked], frequencies, rtol=1e-9):
                return Response(response.frequency[picked], response.gain[picked])
        return None

    def _log(self, phase, cut, comp, value, decision):
        self.steps.append((phase, cut, comp, value, decision))
        self.report(f"{phase:<11} cut={cut:2d} comp={comp} {value:+8.3f} dB  {decision}")

    def cutoff(self, comp):
        """Estimate the code from the middle of the range along the line through the readings, then walk to the
        two codes that bracket the target and take the nearer.

        The estimate is a secant walk (the nominal slope first, kept where two readings do not fall) that stops
        when it names a code already read or after CUT_ESTIMATES readings."""
        walk = secant_walk(lambda code: self.measure(code, comp).relative_db(), (CUT_MAX + 1) // 2, TARGET_DB,
                           NOMINAL_CUT_SLOPE_DB, CUT_ESTIMATES, 0, CUT_MAX, stop_when_rising=False,
                           log=lambda code, value, estimate: self._log("cutoff", code, comp, value,
                                                                       f"estimate {estimate:.2f}"))
        return self.recheck(comp, walk.code)

    def recheck(self, comp, start):
        """Walk from a known code to the first pair of neighbours that brackets the target at this compensation.

        On a part whose cutoff falls with the code this finds the bracket that the full search finds."""
        code = start
        if self.measure(code, comp).relative_db() > TARGET_DB:
            while code < CUT_MAX and self.measure(code + 1, comp).relative_db() > TARGET_DB:
                code += 1
        else:
            while code > 0 and self.measure(code, comp).relative_db() <= TARGET_DB:
                code -= 1
        self._log("recheck", code, comp, self.measure(code, comp).relative_db(), f"from {start}")
        return self._bracket(code, comp)

    def _bracket(self, code, comp):
        """Take the nearer of the code and the next one, or clamp at either end of the range."""
        low_gain = self.measure(code, comp).relative_db()
        if code == CUT_MAX and low_gain > TARGET_DB:
            self._log("bracket", code, comp, low_gain, "out_of_range high, clamped at 31")
            return code, True
        if code == 0 and low_gain <= TARGET_DB:
            self._log("bracket", code, comp, low_gain, "out_of_range low, clamped at 0")
            return code, True
        high_gain = self.measure(code + 1, comp).relative_db()
        chosen = code if abs(low_gain - TARGET_DB) <= abs(high_gain - TARGET_DB) else code + 1
        self._log("bracket", code, comp, low_gain, f"against {code + 1} at {high_gain:+.3f} dB, take {chosen}")
        return chosen, False

    def reference(self):
        """The reference response, from the part's input network at the compensation reading's frequencies."""
        return Reference(self.part.input_response(COMP_POINTS))

    def compensation(self, cut):
        """The compensation code nearest to where the reading crosses zero, and whether it lies beyond the range.

        The reading falls as the compensation rises (a longer Rd C takes more of the copies' excess phase and
        lowers Q). From the start code the search steps along the line through its readings (the nominal slope
        while it has one reading, then the last two): each step reads the code nearest to where that line crosses
        zero, and the search stops when that code has been read. A part is pinned when the line crosses zero more
        than half a code beyond either end of the range."""
        # the first reading's sweep also gives the input network's response at the same frequencies
        self.measure(cut, self.start_comp, COMP_POINTS)
        reference = self.reference()
        lowest, highest = min(COMP_CODES), max(COMP_CODES)
        walk = secant_walk(lambda code: self.reference_reading(reference, cut, code), self.start_comp, 0.0,
                           NOMINAL_SLOPE_DB, MAX_READINGS, lowest, highest, stop_when_rising=True)
        if walk.rising:
            self._log("comp", cut, walk.code, walk.readings[walk.code],
                      "pinned: the reading does not fall with the code")
            return walk.code, True
        pinned = not (lowest - 0.5 <= walk.crossing <= highest + 0.5)
        last = list(walk.readings)[-1]
        self._log("comp", cut, walk.code, walk.readings.get(walk.code, walk.readings[last]),
                  f"crossing at code {walk.crossing:.2f}" + (", pinned" if pinned else ""))
        return walk.code, pinned

    def reference_reading(self, reference, cut, comp):
        value = reference.comp_reading(self.measure(cut, comp, COMP_POINTS))
        self._log("reading", cut, comp, value, "high Q" if value > 0 else "low Q")
        return value

    def run(self):
        cut, _ = self.cutoff(self.start_comp)
        comp, pinned = self.compensation(cut)
        cut, out_of_range = self.recheck(comp, cut)
        self.report(f"trimmed: code_cutoff={cut} code_comp={comp} out_of_range={int(out_of_range)} "
                    f"comp_pinned={int(pinned)}, {self.simulated} responses, {self.points} frequency points")
        return Result(cut, comp, bool(out_of_range), bool(pinned), self.simulated, list(self.steps))
