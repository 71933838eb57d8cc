"""Tester trim search over the cutoff and compensation codes."""

from dataclasses import dataclass, field

import numpy as np

TARGET_DB = -3.01
CUTOFF_HZ = 5.0e6
REFERENCE_HZ = 1.0e5
PEAKING_LIMIT_DB = 0.05
# The compensation code that the cutoff is first set at: the code that parts trim to (design notes, Trim speed)
START_COMP = 0
CUT_BITS = 5
COMP_CODES = range(8)
CUT_MAX = (1 << CUT_BITS) - 1

# Frequencies that each step reads, as a tester would set its source
CUTOFF_POINTS = np.array([REFERENCE_HZ, CUTOFF_HZ])
PEAKING_POINTS = np.linspace(REFERENCE_HZ, CUTOFF_HZ, 11)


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


@dataclass
class Result:
    code_cutoff: int
    code_comp: int
    out_of_range: bool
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
        """Set the cutoff bits from the MSB down, then take the nearer code of the bracket."""
        code = 0
        for bit in reversed(range(CUT_BITS)):
            trial = code | (1 << bit)
            gain = self.measure(trial, comp).relative_db()
            keep = gain > TARGET_DB
            self._log("cutoff", trial, comp, gain, "keep" if keep else "clear")
            if keep:
                code = trial
        return self._bracket(code, comp)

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

    def compensation(self, cut):
        """Keep the least compensation code whose peaking is within the limit.

        Peaking falls as the compensation rises, so the walk starts at the code the cutoff was set at: down while
        the next lower code still passes, or up to the first code that passes. Each code then costs one response,
        and a part that trims near the start code needs two or three."""
        peaks = {}

        def passes(comp):
            peaks[comp] = self.measure(cut, comp, PEAKING_POINTS).peaking_db()
            passing = peaks[comp] <= PEAKING_LIMIT_DB
            self._log("peaking", cut, comp, peaks[comp], "ok" if passing else "high")
            return passing

        comp = self.start_comp
        if passes(comp):
            while comp > min(COMP_CODES) and passes(comp - 1):
                comp -= 1
            return comp, False
        while comp < max(COMP_CODES):
            comp += 1
            if passes(comp):
                return comp, False
        best = min(peaks, key=peaks.get)
        self._log("peaking", cut, best, peaks[best], "no code within the limit, least peaking taken")
        return best, True

    def run(self):
        cut, _ = self.cutoff(self.start_comp)
        comp, comp_range = self.compensation(cut)
        cut, last_range = self.recheck(comp, cut)
        self.report(f"trimmed: code_cutoff={cut} code_comp={comp} out_of_range={int(last_range or comp_range)}, "
                    f"{self.simulated} responses, {self.points} frequency points")
        return Result(cut, comp, bool(last_range or comp_range), list(self.steps))
