"""Node equations of the filter in state-space form."""

import json
from dataclasses import asdict, dataclass, field

import control
import numpy as np

from trim.search import Response

BOLTZMANN = 1.380649e-23
NODES = ["n1", "n2", "n3", "n4"]
ARRAY_OF_NODE = {"n1": "damped", "n2": "plain", "n3": "damped", "n4": "n4"}
COMP_CODES = 8

# Signal-flow graph: transconductor, output, sensed node, driven node, sign of the copy
COPIES = [
    ("gin", "o1", "in", "n1", +1),
    ("a1", "o1", "n1", "n2", +1),
    ("a1", "o2", "n1", "n1", -1),
    ("a2", "o1", "n2", "n1", -1),
    ("a2", "o2", "n2", "n3", +1),
    ("b1", "o1", "n3", "n4", +1),
    ("b1", "o2", "n3", "n3", -1),
    ("b2", "o1", "n4", "n3", -1),
]

# ADC input that every bench hangs on each output
ADC_RESISTANCE = 300.0
ADC_CAPACITANCE = 0.5e-12


@dataclass
class Copy:
    """One current copy: i_out = sign * g * (1 + s lead) / (1 + s lag) * v_in, plus its own noise.

    The copy's output conductance is kept for the record only, because the node conductance from the level run
    holds it already."""

    g: float
    lead: float
    lag: float
    conductance: float = 0.0
    noise: list = field(default_factory=list)


@dataclass
class Transconductor:
    copies: dict
    core_noise: list = field(default_factory=list)


@dataclass
class Array:
    """Node admittance of one array: base branch plus code times the step branch, each C in series with Rd."""

    base_c: float
    base_tau: list
    step_c: float
    step_tau: list


@dataclass
class Node:
    fixed_c: float
    conductance: float
    sink_noise: list = field(default_factory=list)


@dataclass
class Parameters:
    transconductors: dict
    arrays: dict
    nodes: dict
    input_gain: float
    input_tau: float
    input_noise: list = field(default_factory=list)
    noise_frequency: list = field(default_factory=list)
    temp: float = 27.0
    source: dict = field(default_factory=dict)

    def to_json(self):
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        raw = json.loads(text)
        raw["transconductors"] = {name: Transconductor({out: Copy(**copy) for out, copy in item["copies"].items()},
                                                       item["core_noise"])
                                  for name, item in raw["transconductors"].items()}
        raw["arrays"] = {name: Array(**item) for name, item in raw["arrays"].items()}
        raw["nodes"] = {name: Node(**item) for name, item in raw["nodes"].items()}
        return cls(**raw)


class Filter:
    """The four integrator pairs with the input pole, the arrays, the copies' excess phase and the ADC load.

    Voltages are differential and element values are per side, so a grounded capacitor C on each side gives
    s C v = i with i the difference of the side currents, and a copy of transconductance G gives i = G v_in.
    """

    def __init__(self, parameters):
        self.p = parameters

    def node_branches(self, node, cut, comp):
        """Capacitance and series resistance of each compensated branch on a node."""
        array = self.p.arrays[ARRAY_OF_NODE[node]]
        branches = [(array.base_c, array.base_tau[comp])]
        if cut:
            branches.append((cut * array.step_c, array.step_tau[comp]))
        return [(capacitance, tau / capacitance) for capacitance, tau in branches]

    def node_capacitance(self, node, cut):
        """Low-frequency capacitance of a node at a cutoff code, with the ADC on n4."""
        array = self.p.arrays[ARRAY_OF_NODE[node]]
        total = self.p.nodes[node].fixed_c + array.base_c + cut * array.step_c
        return total + (ADC_CAPACITANCE if node == "n4" else 0.0)

    def state_space(self, cut, comp, noise=False):
        """State-space system from the source voltage (and, with noise, every noise source) to v(n4)."""
        states = ["in"] + NODES
        for node in NODES:
            states += [(node, index) for index in range(len(self.node_branches(node, cut, comp)))]
        states += [(name, out) for name, out, *_ in COPIES]
        states.append("adc")
        index = {name: position for position, name in enumerate(states)}
        inputs = [("source",)]
        if noise:
            inputs += [(name, "core") for name in self.p.transconductors]
            inputs += [(name, out, "noise") for name, out, *_ in COPIES]
            inputs += [(node, "sink") for node in NODES]
            for node in NODES:
                inputs += [(node, number, "noise") for number in range(len(self.node_branches(node, cut, comp)))]
            inputs.append(("input", "noise"))
        column = {name: position for position, name in enumerate(inputs)}
        size = len(states)
        a = np.zeros((size, size))
        b = np.zeros((size, len(inputs)))
        # node rows hold currents first and are divided by the node capacitance at the end
        current = {node: np.zeros(size) for node in NODES}
        current_in = {node: np.zeros(len(inputs)) for node in NODES}

        # input pole
        a[index["in"], index["in"]] = -1 / self.p.input_tau
        b[index["in"], column[("source",)]] = self.p.input_gain / self.p.input_tau
        if noise:
            b[index["in"], column[("input", "noise")]] = self.p.input_gain / self.p.input_tau

        # copies: y = g lead/lag v + w, lag dw/dt = g (1 - lead/lag) v - w
        for name, out, sensed, driven, sign in COPIES:
            copy = self.p.transconductors[name].copies[out]
            gain = sign * copy.g
            row = index[(name, out)]
            a[row, index[sensed]] = gain * (1 - copy.lead / copy.lag) / copy.lag
            a[row, row] = -1 / copy.lag
            current[driven][row] += 1
            current[driven][index[sensed]] += gain * copy.lead / copy.lag
            if noise:
                core = column[(name, "core")]
                b[row, core] = gain * (1 - copy.lead / copy.lag) / copy.lag
                current_in[driven][core] += gain * copy.lead / copy.lag
                current_in[driven][column[(name, out, "noise")]] += 1

        # node conductance, sinks and compensated branches
        for node in NODES:
            position = index[node]
            current[node][position] -= self.p.nodes[node].conductance
            if noise:
                current_in[node][column[(node, "sink")]] += 1
            for number, (capacitance, resistance) in enumerate(self.node_branches(node, cut, comp)):
                branch = index[(node, number)]
                # branch current (v - q - e)/R charges its capacitor and leaves the node
                a[branch, position] += 1 / (resistance * capacitance)
                a[branch, branch] -= 1 / (resistance * capacitance)
                current[node][position] -= 1 / resistance
                current[node][branch] += 1 / resistance
                if noise:
                    noise_column = column[(node, number, "noise")]
                    b[branch, noise_column] -= 1 / (resistance * capacitance)
                    current_in[node][noise_column] += 1 / resistance

        # ADC input on n4
        adc = index["adc"]
        a[adc, index["n4"]] = 1 / (ADC_RESISTANCE * ADC_CAPACITANCE)
        a[adc, adc] = -1 / (ADC_RESISTANCE * ADC_CAPACITANCE)
        current["n4"][index["n4"]] -= 1 / ADC_RESISTANCE
        current["n4"][adc] += 1 / ADC_RESISTANCE

        for node in NODES:
            fixed = self.p.nodes[node].fixed_c
            a[index[node]] += current[node] / fixed
            b[index[node]] += current_in[node] / fixed
        c = np.zeros((1, size))
        c[0, index["n4"]] = 1
        system = control.ss(a, b, c, np.zeros((1, len(inputs))), outputs=["n4"])
        return system, inputs

    def gain(self, cut, comp, frequencies):
        system, _ = self.state_space(cut, comp)
        return np.asarray(system(2j * np.pi * np.asarray(frequencies, float))).reshape(-1)

    def response(self, cut, comp, frequencies):
        frequencies = np.asarray(frequencies, float)
        return Response(frequencies, self.gain(cut, comp, frequencies))

    def input_response(self, frequencies):
        """The input network's own response: its gain over one pole."""
        frequencies = np.asarray(frequencies, float)
        return Response(frequencies, self.p.input_gain / (1 + 2j * np.pi * frequencies * self.p.input_tau))

    def pole_q(self, cut, comp):
        """Q of biquad A and biquad B from the model's poles, with the copies' excess phase and the switches' series
        resistance in them: the two complex pairs near the cutoff, the lower Q first."""
        system, _ = self.state_space(cut, comp)
        pairs = sorted(abs(pole) / (-2 * pole.real) for pole in system.poles()
                       if pole.imag > 0 and 2 * np.pi * 2e6 < abs(pole) < 2 * np.pi * 1.2e7)
        if len(pairs) != 2:
            raise ValueError(f"expected two pole pairs near the cutoff at codes {cut} and {comp}, found {len(pairs)}")
        return pairs[0], pairs[1]

    def q_a(self, cut):
        """Q of biquad A from its copies' G and its node capacitances, without excess phase or losses."""
        a1, a2 = self.p.transconductors["a1"].copies, self.p.transconductors["a2"].copies
        ratio = self.node_capacitance("n1", cut) / self.node_capacitance("n2", cut)
        return np.sqrt(a1["o1"].g * a2["o1"].g * ratio) / a1["o2"].g

    def q_b(self, cut):
        b1, b2 = self.p.transconductors["b1"].copies, self.p.transconductors["b2"].copies
        ratio = self.node_capacitance("n3", cut) / self.node_capacitance("n4", cut)
        return np.sqrt(b1["o1"].g * b2["o1"].g * ratio) / b1["o2"].g

    def c4_c3(self, cut):
        return self.node_capacitance("n4", cut) / self.node_capacitance("n3", cut)

    def noise_density(self, cut, comp, frequencies):
        """Output noise density (V per root hertz) and the power density of each group of sources."""
        system, inputs = self.state_space(cut, comp, noise=True)
        frequencies = np.asarray(frequencies, float)
        transfer = np.asarray(system(2j * np.pi * frequencies)).reshape(len(inputs), -1)
        power = {}
        for position, source in enumerate(inputs):
            if source == ("source",):
                continue
            group = self.noise_group(source)
            density = self.source_density(source, cut, comp, frequencies)
            power[group] = power.get(group, 0) + np.abs(transfer[position]) ** 2 * density
        return np.sqrt(sum(power.values())), power

    @staticmethod
    def noise_group(source):
        if source[-1] == "sink":
            return "cmfb"
        if source[0] in NODES:
            return "switch"
        if source[0] == "input":
            return "input_rc"
        return source[0]

    def source_density(self, source, cut, comp, frequencies):
        """Power density of one noise input, differential (V^2/Hz for voltages, A^2/Hz for currents).

        Block runs give each density on a grid of frequencies, interpolated here on log axes."""
        if source[0] in NODES and source[-1] == "noise":
            _, resistance = self.node_branches(source[0], cut, comp)[source[1]]
            # each side's switch makes 4kT Rd, and the differential voltage carries both
            return np.full(len(frequencies), 2 * 4 * BOLTZMANN * (self.p.temp + 273.15) * resistance)
        if source == ("input", "noise"):
            density = self.p.input_noise
        elif source[-1] == "core":
            density = self.p.transconductors[source[0]].core_noise
        elif source[-1] == "sink":
            density = self.p.nodes[source[0]].sink_noise
        else:
            density = self.p.transconductors[source[0]].copies[source[1]].noise
        if len(density) != len(self.p.noise_frequency) or not density:
            raise ValueError(f"the parameters hold no noise density for {' '.join(map(str, source))}")
        grid = np.log10(self.p.noise_frequency)
        return 10 ** np.interp(np.log10(frequencies), grid, 2 * np.log10(np.maximum(density, 1e-300)))

    def ktc_floor(self, cut):
        """kT/C of the output node pair, differential, as a check on the integrated noise."""
        return np.sqrt(2 * BOLTZMANN * (self.p.temp + 273.15) / self.node_capacitance("n4", cut))


class ModelPart:
    """The model as a trimmable part for the tester search."""

    def __init__(self, parameters):
        self.filter = Filter(parameters)

    def response(self, cut, comp, frequencies):
        return self.filter.response(cut, comp, frequencies)

    def input_response(self, frequencies):
        return self.filter.input_response(frequencies)
