"""Mismatch of the model's copies and arrays."""

import json
from dataclasses import replace

import numpy as np

from model.blocks import ARRAY_CELLS, ARRAY_HZ, BlockRuns, branch, compensation_lines
from model.filter import ADC_CAPACITANCE, ARRAY_OF_NODE, COMP_CODES, COPIES, NODES, Filter, Transconductor

FULL_CODE = 31


def copy_key(name, out):
    return f"{name}.{out}"


COPY_KEYS = [copy_key(name, out) for name, out, *_ in COPIES]
ARRAY_KEYS = [f"{kind}.{part}" for kind in ARRAY_CELLS for part in ("base", "step")]


def single_array_deck(header, netlist):
    """One instance of each array type, its bits on their own sources so that one instance gives both codes."""
    lines = compensation_lines("array mismatch", header, netlist)
    for kind, cell in ARRAY_CELLS.items():
        bits = " ".join(f"b_{kind}{bit}" for bit in range(5))
        lines += [f"v{kind} top_{kind} 0 dc 0.9 ac 1", f"x{kind} top_{kind} 0 vp {bits} {cell}"]
        lines += [f"vb_{kind}{bit} b_{kind}{bit} 0 dc 0" for bit in range(5)]
    return "\n".join(lines)


class MismatchRuns(BlockRuns):
    """The transconductor block run of the fit, and the arrays measured on one instance each.

    The fit's array deck takes codes 0 and 31 from two instances, so under mismatch the difference of their base
    capacitance over 31 would land on the step, and at tt that is larger than the step's own spread."""

    def array_capacitance(self):
        self.report("block run: one array of each type at codes 0 and 31, every compensation code")
        self.session.load(single_array_deck(self.header, self.netlist))
        omega = 2 * np.pi * ARRAY_HZ
        values = {key: [] for key in ARRAY_KEYS}
        for comp in range(COMP_CODES):
            for bit in range(3):
                self.session.command(f"alter vc{bit} dc={self.vdd if comp >> bit & 1 else 0}")
            self.session.command("destroy all")
            self.session.command("op")
            vp = float(self.session.vector("vp")[0].real)

            # admittance at code 0, then the same instance at code 31
            admittance = {}
            for code in (0, FULL_CODE):
                for kind in ARRAY_CELLS:
                    for bit in range(5):
                        self.session.command(f"alter vb_{kind}{bit} dc={vp if code >> bit & 1 else 0}")
                self.session.command("destroy all")
                self.session.command(f"ac lin 1 {ARRAY_HZ} {ARRAY_HZ}")
                for kind in ARRAY_CELLS:
                    admittance[(kind, code)] = -self.session.vector(f"v{kind}#branch")[0]
            for kind in ARRAY_CELLS:
                low, high = admittance[(kind, 0)], admittance[(kind, FULL_CODE)]
                values[f"{kind}.base"].append(branch(low, omega)[0])
                values[f"{kind}.step"].append(branch((high - low) / FULL_CODE, omega)[0])
            for kind in ARRAY_CELLS:
                for bit in range(5):
                    self.session.command(f"alter vb_{kind}{bit} dc=0")
        self.session.command("remcirc")
        result = {key: float(np.mean(series)) for key, series in values.items()}
        for key, value in result.items():
            self.note(f"{key.replace('.', '_')}_ff", value * 1e15, "fF")
        return result

    def copy_g(self):
        transconductors, *_ = self.transconductors()
        return {copy_key(name, out): transconductors[name].copies[out].g for name, out, *_ in COPIES}


def relative_deviations(nominal, seeds):
    """Each figure of each seed relative to its nominal, as a list a figure in seed order."""
    keys = list(nominal)
    for seed, figures in seeds.items():
        missing = [key for key in keys if key not in figures]
        if missing:
            raise ValueError(f"seed {seed} lacks {', '.join(missing)}")
        bad = [key for key in keys if not np.isfinite(figures[key]) or figures[key] <= 0]
        if bad:
            raise ValueError(f"seed {seed} holds a value that is not a positive number for {', '.join(bad)}")
    return {key: np.array([seeds[seed][key] / nominal[key] - 1 for seed in sorted(seeds)]) for key in keys}


def sigmas(deviations):
    """Sample standard deviation of every figure's relative deviation."""
    result = {}
    for key, values in deviations.items():
        if len(values) < 2:
            raise ValueError(f"{key} has {len(values)} sample, and a sigma needs two or more")
        result[key] = float(np.std(values, ddof=1))
    return result


def read_seed(path):
    """One seed's figures, as the seed run wrote them."""
    try:
        figures = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as failure:
        raise ValueError(f"{path} cannot be read: {failure}") from failure
    if not isinstance(figures, dict) or not all(isinstance(value, (int, float)) for value in figures.values()):
        raise ValueError(f"{path} does not hold a table of numbers")
    return {key: float(value) for key, value in figures.items()}


class PartFilter(Filter):
    """The filter with one array a node, so that every node pair takes its own draw."""

    def __init__(self, parameters, node_arrays):
        super().__init__(parameters)
        self.node_arrays = node_arrays

    def node_branches(self, node, cut, comp):
        array = self.node_arrays[node]
        branches = [(array.base_c, array.base_tau[comp])]
        if cut:
            branches.append((cut * array.step_c, array.step_tau[comp]))
        return [(capacitance, tau / capacitance) for capacitance, tau in branches]

    def node_capacitance(self, node, cut):
        array = self.node_arrays[node]
        total = self.p.nodes[node].fixed_c + array.base_c + cut * array.step_c
        return total + (ADC_CAPACITANCE if node == "n4" else 0.0)


class FilterPart:
    """Any filter object as a trimmable part."""

    def __init__(self, model):
        self.filter = model

    def response(self, cut, comp, frequencies):
        return self.filter.response(cut, comp, frequencies)


def scaled_array(array, base, step):
    """An array with its capacitors scaled and its switches unchanged, so each branch's tau scales too."""
    return replace(array, base_c=array.base_c * base, base_tau=[tau * base for tau in array.base_tau],
                   step_c=array.step_c * step, step_tau=[tau * step for tau in array.step_tau])


def draw_parts(parameters, sigma, count, seed):
    """Filters with every copy's G and every node's array capacitance drawn from the sigmas.

    A node pair's differential capacitance is the mean of its p and n arrays, so its draw takes the array's
    sigma over the square root of two. Returns the filters with the draws of each."""
    missing = [key for key in COPY_KEYS + ARRAY_KEYS if key not in sigma]
    if missing:
        raise ValueError(f"no sigma for {', '.join(missing)}")
    generator = np.random.default_rng(seed)
    parts = []
    for _ in range(count):
        draws = {}
        transconductors = {}
        for name, item in parameters.transconductors.items():
            copies = {}
            for out, copy in item.copies.items():
                key = copy_key(name, out)
                draws[key] = 1 + sigma[key] * generator.standard_normal()
                copies[out] = replace(copy, g=copy.g * draws[key])
            transconductors[name] = Transconductor(copies, item.core_noise)
        node_arrays = {}
        for node in NODES:
            kind = ARRAY_OF_NODE[node]
            base = 1 + sigma[f"{kind}.base"] / np.sqrt(2) * generator.standard_normal()
            step = 1 + sigma[f"{kind}.step"] / np.sqrt(2) * generator.standard_normal()
            draws[f"{node}.base"], draws[f"{node}.step"] = base, step
            node_arrays[node] = scaled_array(parameters.arrays[kind], base, step)
        parts.append((PartFilter(replace(parameters, transconductors=transconductors), node_arrays), draws))
    return parts
