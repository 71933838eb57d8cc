"""Figures taken from simulated waveforms and spectra."""

import numpy as np


def _check(*arrays):
    arrays = [np.asarray(a) for a in arrays]
    if any(a.ndim != 1 or a.size < 2 for a in arrays) or len({a.size for a in arrays}) != 1:
        raise ValueError("vectors must be one-dimensional, of equal length and of two points or more")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("a vector holds a value that is not finite")
    return arrays


def cutoff_hz(frequency, gain, reference_hz, drop_db=3.01):
    """First frequency above the reference where the gain has fallen by drop_db, log-interpolated."""
    frequency, gain = _check(frequency, gain)
    magnitude = 20 * np.log10(np.abs(gain))
    reference = float(np.interp(np.log10(reference_hz), np.log10(frequency), magnitude))
    level = reference - drop_db
    for index in np.nonzero(frequency > reference_hz)[0]:
        if magnitude[index] <= level:
            if index == 0:
                break
            f0, f1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
            m0, m1 = magnitude[index - 1], magnitude[index]
            return float(10 ** (f0 + (level - m0) * (f1 - f0) / (m1 - m0)))
    raise ValueError("the gain never falls by the drop inside the sweep")


def tone(time, signal, frequency, periods=None):
    """Amplitude and phase of one tone over a whole number of its periods at the end of the record."""
    time, signal = _check(time, signal)
    span = time[-1] - time[0]
    count = int(np.floor(span * frequency + 1e-9)) if periods is None else periods
    if count < 1 or count / frequency > span * (1 + 1e-9):
        raise ValueError("the record is shorter than the periods asked for")
    start = time[-1] - count / frequency
    samples = max(64 * count, 4096)
    grid = start + np.arange(samples) * (count / frequency) / samples
    values = np.interp(grid, time, signal)
    phasor = 2 * np.mean(values * np.exp(-2j * np.pi * frequency * (grid - start)))
    return float(abs(phasor)), float(np.angle(phasor))


def thd_db(time, signal, fundamental_hz, periods, harmonics=9):
    """Total harmonic distortion over the last whole periods of a record, from harmonics 2 up."""
    time, signal = _check(time, signal)
    if periods < 1 or periods / fundamental_hz > (time[-1] - time[0]) * (1 + 1e-9):
        raise ValueError("the record is shorter than the periods asked for")
    samples = 256 * periods
    start = time[-1] - periods / fundamental_hz
    grid = start + np.arange(samples) * (periods / fundamental_hz) / samples
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, signal))) * 2 / samples
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ValueError("the record has no fundamental")
    distortion = np.sqrt(sum(spectrum[periods * k] ** 2 for k in range(2, harmonics + 1)))
    return float(20 * np.log10(distortion / fundamental))


def integrated_noise(frequency, density, low_hz, high_hz):
    """RMS of a density (per root hertz) integrated from low_hz to high_hz, log-interpolated."""
    frequency, density = _check(frequency, density)
    if low_hz < frequency[0] * (1 - 1e-9) or high_hz > frequency[-1] * (1 + 1e-9) or low_hz >= high_hz:
        raise ValueError("the band lies outside the noise sweep")
    grid = np.logspace(np.log10(low_hz), np.log10(high_hz), 2000)
    # a silent device's density underflows when squared, so take the logarithm first
    power = 10 ** np.interp(np.log10(grid), np.log10(frequency), 2 * np.log10(np.maximum(density, 1e-150)))
    return float(np.sqrt(np.trapezoid(power, grid)))


def tian_loop_gain(current_v, voltage_v, current_i, voltage_i):
    """Loop gain from Tian's two injections at one probe.

    The first pair is the probe current and receiving-side voltage with the voltage source driven, the second
    with the current source driven."""
    current_v, voltage_v, current_i, voltage_i = (np.asarray(a, complex) for a in
                                                  (current_v, voltage_v, current_i, voltage_i))
    if not all(np.all(np.isfinite(a)) for a in (current_v, voltage_v, current_i, voltage_i)):
        raise ValueError("a probe vector holds a value that is not finite")
    return -1 / (1 - 1 / (2 * (current_v * voltage_i - voltage_v * current_i) + voltage_v + current_i))


def phase_margin(frequency, loop_gain):
    """Phase margin and crossover at the last unity crossing of a loop gain."""
    frequency, loop_gain = _check(frequency, loop_gain)
    magnitude = 20 * np.log10(np.abs(loop_gain))
    above = magnitude > 0
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if magnitude[0] <= 0 or crossings.size == 0:
        raise ValueError("the loop gain never falls through unity inside the sweep")
    index = crossings[-1]
    f0, f1 = np.log10(frequency[index]), np.log10(frequency[index + 1])
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    crossover = 10 ** (f0 + share * (f1 - f0))
    phase = np.unwrap(np.angle(loop_gain))
    at_crossover = np.degrees(phase[index] + share * (phase[index + 1] - phase[index]))
    margin = (180 + at_crossover) % 360
    return float(margin), float(crossover)


def settle_time(time, signal, start, tolerance):
    """Time after start from which the signal stays within tolerance of its final value."""
    time, signal = _check(time, signal)
    if start >= time[-1]:
        raise ValueError("the record ends before the settling window starts")
    error = np.abs(signal - signal[-1])
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    if np.any(error[tail] > tolerance):
        raise ValueError("the signal has not settled by the end of the record")
    outside = np.nonzero((error > tolerance) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    return float(time[outside[-1] + 1] - start)
