"""Large-signal model of the filter."""

import copy
import csv
from dataclasses import replace

import numpy as np
from scipy.interpolate import CubicSpline

from model.filter import COPIES, Transconductor
from trim.measure import thd_db, tone

STEPS_PER_PERIOD = 2048
NEWTON_LIMIT = 30


class ConvergenceError(RuntimeError):
    pass


class Transfers:
    """Every copy's differential output current against its sensed differential voltage, on one voltage grid.

    Beyond the grid the current goes on with its end slope, which keeps Newton's iteration smooth there. The
    model is not valid beyond the grid, so a run reports each copy's largest input for the caller to judge."""

    def __init__(self, voltage, currents):
        voltage = np.asarray(voltage, float)
        if voltage.ndim != 1 or voltage.size < 4 or not np.all(np.isfinite(voltage)):
            raise ValueError("a transfer table needs a finite voltage grid of four points or more")
        if np.any(np.diff(voltage) <= 0):
            raise ValueError("the voltages of a transfer table must rise")
        missing = [f"{name} {out}" for name, out, *_ in COPIES if (name, out) not in currents]
        if missing:
            raise ValueError(f"the transfer tables lack {', '.join(missing)}")
        self.voltage = voltage
        self.keys = [(name, out) for name, out, *_ in COPIES]
        self.currents = {}
        coefficients = []
        for key in self.keys:
            current = np.asarray(currents[key], float)
            if current.shape != voltage.shape or not np.all(np.isfinite(current)):
                raise ValueError(f"the table of {' '.join(key)} does not match its voltage grid")
            self.currents[key] = current
            coefficients.append(CubicSpline(voltage, current).c)
        # cubic coefficients as (power, interval, copy)
        self.coefficients = np.stack(coefficients, axis=-1)
        self.copies = np.arange(len(self.keys))

    @classmethod
    def linear(cls, gains, span=0.5, points=101):
        voltage = np.linspace(-span, span, points)
        return cls(voltage, {key: gain * voltage for key, gain in gains.items()})

    @classmethod
    def read(cls, path):
        """Tables from a CSV file with the columns input_v and one current column a copy (NAME.OUT, in A)."""
        try:
            with open(path, newline="") as handle:
                rows = list(csv.DictReader(handle))
        except OSError as failure:
            raise ValueError(f"the transfer tables cannot be read: {failure}") from failure
        if not rows or "input_v" not in rows[0]:
            raise ValueError(f"{path} holds no input_v column")
        try:
            voltage = [float(row["input_v"]) for row in rows]
            currents = {(name, out): [float(row[f"{name}.{out}"]) for row in rows] for name, out, *_ in COPIES}
        except (KeyError, TypeError, ValueError) as failure:
            raise ValueError(f"{path} has a missing or unreadable value: {failure}") from failure
        return cls(voltage, currents)

    def write(self, path):
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["input_v", *[f"{name}.{out}" for name, out in self.keys]])
            for row, voltage in enumerate(self.voltage):
                writer.writerow([f"{voltage:.6g}", *[f"{self.currents[key][row]:.9e}" for key in self.keys]])

    def scaled(self, factors):
        return Transfers(self.voltage, {key: self.currents[key] * factors.get(key, 1.0) for key in self.keys})

    def evaluate(self, voltage):
        """Current and slope of every copy at its own sensed voltage."""
        clipped = np.clip(voltage, self.voltage[0], self.voltage[-1])
        interval = np.clip(np.searchsorted(self.voltage, clipped) - 1, 0, self.voltage.size - 2)
        offset = clipped - self.voltage[interval]
        c3, c2, c1, c0 = (self.coefficients[power, interval, self.copies] for power in range(4))
        current = ((c3 * offset + c2) * offset + c1) * offset + c0
        slope = (3 * c3 * offset + 2 * c2) * offset + c1
        return current + slope * (voltage - clipped), slope

    def slope_at_zero(self):
        _, slope = self.evaluate(np.zeros(len(self.keys)))
        return dict(zip(self.keys, slope))


def with_gains(model, gains):
    """A copy of a filter whose copies have the given G and nothing else changed."""
    changed = copy.copy(model)
    transconductors = {}
    for name, item in model.p.transconductors.items():
        copies = {out: replace(part, g=gains.get((name, out), 0.0)) for out, part in item.copies.items()}
        transconductors[name] = Transconductor(copies, item.core_noise)
    changed.p = replace(model.p, transconductors=transconductors)
    return changed


class LargeSignal:
    """Node equations of Filter.state_space with each copy's G v replaced by its tabulated current.

    The linear matrix is split by building it with every G at zero and then with one G at a time at 1 S, so
    each copy adds one column (the sensed state) times its current."""

    def __init__(self, model, cut, comp, transfers):
        self.transfers = transfers
        system, inputs = model.state_space(cut, comp)
        if inputs[0] != ("source",):
            raise ValueError("the state-space model does not take the source as its first input")
        self.a = np.asarray(system.A)
        self.b = np.asarray(system.B)[:, 0]
        self.c = np.asarray(system.C)[0]
        zero, _ = with_gains(model, {}).state_space(cut, comp)
        self.a_rest = np.asarray(zero.A)
        columns, sensed = [], []
        for key in transfers.keys:
            unit, _ = with_gains(model, {key: 1.0}).state_space(cut, comp)
            delta = np.asarray(unit.A) - self.a_rest
            used = np.nonzero(np.any(delta != 0, axis=0))[0]
            if used.size != 1:
                raise ValueError(f"the copy {' '.join(key)} acts on {used.size} states, not one")
            sensed.append(int(used[0]))
            columns.append(delta[:, used[0]])
        self.columns = np.array(columns).T
        self.sensed = np.array(sensed)

        # check the split against the linear matrix
        rebuilt = self.a_rest.copy()
        for position, (name, out) in enumerate(transfers.keys):
            rebuilt[:, self.sensed[position]] += model.p.transconductors[name].copies[out].g * self.columns[:, position]
        if not np.allclose(rebuilt, self.a, rtol=1e-9, atol=0):
            raise ValueError("the copies' columns do not rebuild the linear state matrix")
        self.system = system

    def gain(self, frequency):
        return complex(np.asarray(self.system(2j * np.pi * frequency)).reshape(-1)[0])

    def derivative(self, state, drive):
        current, slope = self.transfers.evaluate(state[self.sensed])
        value = self.a_rest @ state + self.b * drive + self.columns @ current
        jacobian = self.a_rest.copy()
        np.add.at(jacobian.T, self.sensed, (self.columns * slope).T)
        return value, jacobian

    def run(self, amplitude, frequency, periods):
        """Trapezoidal integration from rest of a source sine of the given peak; returns time, output and the
        largest sensed voltage of each copy over the last period."""
        step = 1 / (frequency * STEPS_PER_PERIOD)
        count = periods * STEPS_PER_PERIOD
        time = np.arange(count + 1) * step
        drive = amplitude * np.sin(2 * np.pi * frequency * time)
        states = np.zeros((count + 1, self.a.shape[0]))
        identity = np.eye(self.a.shape[0])
        value, _ = self.derivative(states[0], drive[0])
        for index in range(count):
            # predict from the last two steps, then solve the trapezoidal step by Newton's method
            previous = states[index]
            guess = previous if index == 0 else 2 * previous - states[index - 1]
            known = previous + 0.5 * step * value
            for _ in range(NEWTON_LIMIT):
                new_value, jacobian = self.derivative(guess, drive[index + 1])
                residual = guess - known - 0.5 * step * new_value
                update = np.linalg.solve(identity - 0.5 * step * jacobian, residual)
                guess = guess - update
                if np.all(np.abs(update) <= 1e-12 + 1e-9 * np.abs(guess)):
                    break
            else:
                raise ConvergenceError(f"Newton did not converge at {time[index + 1] * 1e6:.4f} us")
            states[index + 1] = guess
            value, _ = self.derivative(guess, drive[index + 1])
        last = time >= time[-1] - 1 / frequency - step / 2
        peaks = np.max(np.abs(states[last][:, self.sensed]), axis=0)
        return time, states @ self.c, dict(zip(self.transfers.keys, peaks))

    def distortion(self, amplitude, frequency, periods=6, measured=4):
        """THD and output amplitude at a source peak amplitude, after checking that the last periods repeat."""
        time, output, peaks = self.run(amplitude, frequency, periods)
        per_period = STEPS_PER_PERIOD
        last, before = output[-per_period - 1:], output[-2 * per_period - 1:-per_period]
        swing = np.ptp(last)
        if swing <= 0 or np.max(np.abs(last - before)) > 1e-5 * swing:
            raise ConvergenceError("the output has not reached a periodic steady state")
        amplitude_out, _ = tone(time, output, frequency, periods=measured)
        return thd_db(time, output, frequency, periods=measured), amplitude_out, peaks
