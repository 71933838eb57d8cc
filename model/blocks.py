"""Block and level runs that the model takes its parameters from."""

import re
from pathlib import Path

import numpy as np

from benches.netlist_text import flatten, reach, read_subcircuits
from model.filter import ADC_CAPACITANCE, ADC_RESISTANCE, ARRAY_OF_NODE, COMP_CODES, COPIES, NODES, Array, Copy, \
    Filter, Node, Parameters, Transconductor
from trim.ngspice_shared import GENERATOR, SimulationError
from trim.search import START_COMP
from trim.transistor import ROOT, TransistorPart, leaf_files
from trim.wire_loads import extracted_cells, parse_subcircuits, wire_load_lines

# Variant and wiring of each transconductor in the macro
VARIANTS = {"gin": ("sapt_ota_13", ["o1"]), "a1": ("sapt_ota_13_24", ["o1", "o2"]),
            "a2": ("sapt_ota_13_13", ["o1", "o2"]), "b1": ("sapt_ota_13_10", ["o1", "o2"]),
            "b2": ("sapt_ota_13", ["o1"])}
ARRAY_CELLS = {"plain": "sapt_cap_array", "damped": "sapt_cap_array_damped", "n4": "sapt_cap_array_n4"}
CMFB_OF_NODE = {"n1": "sapt_cmfb_50", "n2": "sapt_cmfb_13", "n3": "sapt_cmfb_36", "n4": "sapt_cmfb_13"}
NOISE_SWEEP = "dec 5 1e3 2e7"

# Node pairs of the macro, as the bench ports flatten them
NODE_NAMES = {"n1": "xdut.xa.n1", "n2": "xdut.n2", "n3": "xdut.n3", "n4": "out"}

# Frequencies where the copies' excess phase is fitted, around the cutoff and up to the 20 MHz row
FIT_BAND = (1e6, 2e7)
ARRAY_HZ = 5e6
LEVEL_CODES = (0, 31)
LEVEL_HZ = (1e4, 5e6)
# The macro's own node capacitance is taken at one mid code, so that the agreement at cutoff codes 2 and 29 tests
# the arrays' steps away from where the fixed part was fitted
LEVEL_RUN_CODE = 16


def cell_lines(netlist):
    return [f".include {netlist}"] if netlist else [f".include {path}" for path in leaf_files()]


def device_groups(netlist):
    """Transconductor and part (a copy's output, or core) of every device under the deck's transconductors.

    Each copy is the set of legs that its output pair reaches through drains, sources and resistor ends, so the
    groups follow the wiring and hold for the schematic's legs and for an extraction's renumbered devices alike."""
    paths = [netlist] if netlist else leaf_files()
    cells = read_subcircuits("\n".join(Path(path).read_text() for path in paths))
    groups = {}
    for name, (variant, outputs) in VARIANTS.items():
        elements = flatten(cells, variant)
        parts = {element.path: "core" for element in elements}
        for out in outputs:
            sides = [reach(elements, {f"{out}{side}"}, cells[variant].ports) for side in "pn"]
            if not sides[0] or len(sides[0]) != len(sides[1]):
                raise SimulationError(f"the legs of {variant} {out} are {len(sides[0])} and {len(sides[1])} "
                                      f"devices a side")
            for element in sides[0] + sides[1]:
                parts[element.path] = out
        groups.update({f"x{name}.{path}": (name, part) for path, part in parts.items()})
    return groups


def noise_path(vector):
    """Instance path of a device noise vector: onoise.m.xgin.x0.msky130_fd_pr__pfet_01v8_lvt gives xgin.x0.msky..."""
    found = re.fullmatch(r"onoise[._](?:[a-z]\.)?(.+)", vector)
    if not found:
        raise SimulationError(f"{vector} is not a device noise vector")
    return found[1]


def group_of(path, groups):
    """Transconductor and part of the device at a path, or None for a device outside the transconductors."""
    words = path.split(".")
    for count in range(1, len(words) + 1):
        found = groups.get(".".join(words[:count]))
        if found:
            return found
    return None


def with_wire_loads(lines):
    """A deck's lines with the benches' estimated wire loads of every instance of a leaf block.

    The loads sit on the block's own hierarchical node names, as they do under the macro."""
    cells = parse_subcircuits("\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.spice"))))
    extracted = extracted_cells()
    loads = []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in cells and words[-1] not in extracted:
            loads += wire_load_lines(cells, top=words[-1], path=words[0].lower(), top_nets=words[1:-1],
                                     extracted=extracted)
    return lines + ["* wire loads, as under the macro", *loads]


def bias_lines():
    """The bench current into the macro's own mirror, with the outputs that a deck does not use held."""
    lines = ["vsupply vdd 0 dc {vdd}", "iref vdd iref 10u", "rref vdd iref 10meg",
             "xbias vdd 0 iref ib_gin ib_a1 ib_a2 ib_b1 ib_b2 ib_cm1 ib_cm2 ib_cm3 ib_cm4 ib_comp sapt_bias"]
    return lines


def transconductor_deck(header, netlist):
    lines = [".title transconductor blocks", f".include {header}", *cell_lines(netlist), *bias_lines()]
    lines += [f"vhold_{name} ib_{name} 0 dc 0.7" for name in ("cm1", "cm2", "cm3", "cm4", "comp")]

    # input pole ahead of Gin, driven like the bench
    lines += ["vinp srcp 0 dc {vicm} ac 0.5", "vinn srcn 0 dc {vicm} ac 0.5 180",
              "rsrcp srcp inp 200", "rsrcn srcn inn 200", "xin inp inn fp fn 0 sapt_input_rc"]

    # loop transconductors sense a node pair at 0.9 V
    lines += ["vloopp lp 0 dc 0.9 ac 0.5", "vloopn ln 0 dc 0.9 ac 0.5 180"]
    for name, (cell, outputs) in VARIANTS.items():
        inputs = "fp fn" if name == "gin" else "lp ln"
        pins = " ".join(f"{name}_{out}{side}" for out in outputs for side in "pn")
        lines.append(f"x{name} vdd 0 {inputs} ib_{name} {pins} {cell}")
        lines += [f"v{name}_{out}{side} {name}_{out}{side} 0 dc 0.9 ac 0" for out in outputs for side in "pn"]
        # differential output current as a voltage, for .noise
        for out in outputs:
            lines += [f"hp_{name}_{out} sp_{name}_{out} 0 v{name}_{out}p 1",
                      f"hn_{name}_{out} sp_{name}_{out} sd_{name}_{out} v{name}_{out}n 1"]
    return "\n".join(with_wire_loads(lines))


def cmfb_deck(header, netlist):
    lines = [".title common-mode control blocks", f".include {header}", *cell_lines(netlist), *bias_lines()]
    lines += [f"vhold_{name} ib_{name} 0 dc 0.7" for name in ("gin", "a1", "a2", "b1", "b2", "comp")]
    lines.append("vref vref 0 dc 0.9 ac 1")
    for number, node in enumerate(CMFB_OF_NODE, start=1):
        lines += [f"x{node} vdd 0 {node}p {node}n vref ib_cm{number} {CMFB_OF_NODE[node]}",
                  f"v{node}p {node}p 0 dc 0.9", f"v{node}n {node}n 0 dc 0.9",
                  f"hp_{node} sp_{node} 0 v{node}p 1", f"hn_{node} sp_{node} sd_{node} v{node}n 1"]
    return "\n".join(with_wire_loads(lines))


def compensation_lines(title, header, netlist):
    """Head of an array deck: the bias mirror and the compensation bias on pins vc0 to vc2, driving vp."""
    lines = [f".title {title}", f".include {header}", *cell_lines(netlist), *bias_lines()]
    lines += [f"vhold_{name} ib_{name} 0 dc 0.7" for name in ("gin", "a1", "a2", "b1", "b2", "cm1", "cm2", "cm3",
                                                              "cm4")]
    return lines + ["vc0 c0 0 dc 0", "vc1 c1 0 dc 0", "vc2 c2 0 dc 0", "xcomp vdd 0 ib_comp c0 c1 c2 vp sapt_comp_bias"]


def array_deck(header, netlist):
    lines = compensation_lines("array blocks", header, netlist)
    for kind, cell in ARRAY_CELLS.items():
        for code in LEVEL_CODES:
            bits = " ".join("vp" if code >> bit & 1 else "0" for bit in range(5))
            lines += [f"v{kind}_{code} top_{kind}_{code} 0 dc 0.9 ac 1",
                      f"x{kind}_{code} top_{kind}_{code} 0 vp {bits} {cell}"]
    return "\n".join(lines)


def level_lines():
    """Differential current injections into every node pair of the macro, off until a run turns one on."""
    lines = []
    for node, name in NODE_NAMES.items():
        lines.append(f"iinj_{node}p 0 {name}p dc 0 ac 0")
        lines.append(f"iinj_{node}n 0 {name}n dc 0 ac 0 180")
    return "\n".join(lines)


def lead_lag(frequency, ratio):
    """Lead and lag time constants of (1 + s lead)/(1 + s lag) that fit a response ratio by least squares.

    With the ratio H, H (1 + s lag) = 1 + s lead is linear in both."""
    s = 2j * np.pi * np.asarray(frequency)
    ratio = np.asarray(ratio)
    matrix = np.column_stack([s * ratio, -s])
    rhs = 1 - ratio
    stacked = np.vstack([matrix.real, matrix.imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([rhs.real, rhs.imag]), rcond=None)
    lag, lead = solution
    if lag <= 0:
        raise SimulationError(f"the excess phase fit gave a lag of {lag:g} s")
    return float(lead), float(lag)


def branch(admittance, omega):
    """Capacitance and time constant of C in series with R from one admittance."""
    impedance = 1 / admittance
    capacitance = -1 / (omega * impedance.imag)
    return float(capacitance), float(impedance.real * capacitance)


class BlockRuns:
    """Runs every block of the model in one ngspice session, then the macro level for the node capacitance."""

    def __init__(self, header, netlist, session, vdd, report=print):
        self.header = header
        self.vdd = vdd
        self.netlist = netlist
        self.session = session
        self.report = report
        self.figures = {}
        self.currents = {}
        self.noise_frequency = []

    def note(self, name, value, unit=""):
        self.figures[name] = value
        self.report(f"{name}: {value:.6g}{(' ' + unit) if unit else ''}")

    def transconductors(self):
        self.report("block run: transconductors with the bias mirror and the input pole")
        self.session.load(transconductor_deck(self.header, self.netlist))
        self.session.command("ac dec 20 1e3 3e7")
        frequency = self.session.vector("frequency").real
        band = (frequency >= FIT_BAND[0] * 0.999) & (frequency <= FIT_BAND[1] * 1.001)
        source = self.session.vector("srcp") - self.session.vector("srcn")
        at_gin = self.session.vector("fp") - self.session.vector("fn")
        loop = self.session.vector("lp") - self.session.vector("ln")

        # input pole from the source to Gin's gates
        ratio = at_gin / source
        input_gain = float(abs(ratio[0]))
        _, input_tau = lead_lag(frequency[band], ratio[band] / input_gain)
        self.note("input_tau_ns", input_tau * 1e9, "ns")
        self.note("input_pole_mhz", 1e-6 / (2 * np.pi * input_tau), "MHz")
        result = {}
        for name, (_, outputs) in VARIANTS.items():
            copies = {}
            for out in outputs:
                drive = at_gin if name == "gin" else loop
                self.currents[(name, out)] = (self.session.vector(f"v{name}_{out}p#branch") -
                                              self.session.vector(f"v{name}_{out}n#branch"))
                current = self.currents[(name, out)] / drive
                g = float(current[0].real)
                if g <= 0:
                    raise SimulationError(f"{name} {out} has a transconductance of {g:g} S")
                lead, lag = lead_lag(frequency[band], current[band] / g)
                copies[out] = Copy(g, lead, lag)
                self.note(f"{name}_{out}_g_us", g * 1e6, "uS")
                self.note(f"{name}_{out}_delay_ns", (lag - lead) * 1e9, "ns")
            result[name] = Transconductor(copies)
        transfers = {"source": (frequency, source), "gin": (frequency, at_gin), "loop": (frequency, loop)}

        # output conductance, every hold driven at once with the inputs quiet
        self.session.command("alter @vinp[acmag]=0")
        self.session.command("alter @vinn[acmag]=0")
        self.session.command("alter @vloopp[acmag]=0")
        self.session.command("alter @vloopn[acmag]=0")
        for name, (_, outputs) in VARIANTS.items():
            for out in outputs:
                for side in "pn":
                    self.session.command(f"alter @v{name}_{out}{side}[acmag]=1")
        self.session.command("ac lin 1 1e4 1e4")
        for name, (_, outputs) in VARIANTS.items():
            for out in outputs:
                sides = [-self.session.vector(f"v{name}_{out}{side}#branch")[0].real for side in "pn"]
                result[name].copies[out].conductance = float(np.mean(sides))
                self.note(f"{name}_{out}_output_conductance_ns", np.mean(sides) * 1e9, "nS")
        self.session.command("alter @vinp[acmag]=0.5")
        self.session.command("alter @vinn[acmag]=0.5")
        self.session.command("alter @vloopp[acmag]=0.5")
        self.session.command("alter @vloopn[acmag]=0.5")
        for name, (_, outputs) in VARIANTS.items():
            for out in outputs:
                for side in "pn":
                    self.session.command(f"alter @v{name}_{out}{side}[acmag]=0")
        input_noise = self.transconductor_noise(result, transfers)
        self.session.command("remcirc")
        return result, input_gain, input_tau, input_noise

    def noise_run(self, output, source):
        """Output noise density and each device's own, on the noise grid."""
        self.session.command("destroy all")
        self.session.command(f"noise v({output}) {source} {NOISE_SWEEP} 1", quiet=True)
        self.session.command("setplot noise1")
        frequency = self.session.vector("frequency").real
        devices = {name: self.session.vector(name).real for name in self.session.names("noise1")
                   if name.startswith("onoise") and name != "onoise_spectrum" and not GENERATOR.search(name)}
        total = self.session.vector("onoise_spectrum").real
        if not devices:
            raise SimulationError(f"the noise run of {output} names no device")
        self.session.command("destroy all")
        return frequency, total, devices

    def transconductor_noise(self, transconductors, transfers):
        """Core noise of each transconductor at its input, each copy's own noise current, and the input network's.

        The core (pair, tails, degeneration, diode legs and its bias) reaches every copy together, so it is referred
        to the input; each copy's legs are independent current sources at its output."""
        self.report("block run: transconductor noise")
        devices_of = device_groups(self.netlist)
        self.session.command("option noisy=1")
        input_noise = None
        for name, (_, outputs) in VARIANTS.items():
            for out in outputs:
                source = "vinp" if name == "gin" else "vloopp"
                frequency, total, devices = self.noise_run(f"sd_{name}_{out}", source)
                groups = {group: np.zeros_like(total) for group in ("core", "copy", "input", "other")}
                for device, density in devices.items():
                    path = noise_path(device.lower())
                    owner = group_of(path, devices_of)
                    if owner == (name, "core") or path.startswith("xbias."):
                        group = "core"
                    elif owner == (name, out):
                        group = "copy"
                    elif path.startswith(("xin.", "rsrc")):
                        group = "input"
                    else:
                        group = "other"
                    groups[group] = groups[group] + density ** 2
                for group in ("core", "copy"):
                    if not np.any(groups[group] > 0):
                        raise SimulationError(f"the noise run of {name} {out} holds no noise of its {group}")
                summed = sum(groups.values())
                if not np.allclose(summed, total ** 2, rtol=0.02, atol=0):
                    raise SimulationError(f"the device noise of {name} {out} does not add up to its total")
                copy = transconductors[name].copies[out]
                copy.noise = np.sqrt(groups["copy"]).tolist()
                if out == "o1":
                    drive = transfers["gin" if name == "gin" else "loop"]
                    current = self.copy_transfer(name, out, drive, frequency)
                    transconductors[name].core_noise = (np.sqrt(groups["core"]) / abs(current)).tolist()
                if name == "gin":
                    source_drive = self.copy_transfer(name, out, transfers["source"], frequency)
                    input_noise = (np.sqrt(groups["input"]) / abs(source_drive)).tolist()
                at = int(np.argmin(abs(frequency - 1e6)))
                self.report(f"{name} {out} noise at 1 MHz: core {np.sqrt(groups['core'][at]) * 1e12:.2f} pA/rtHz, "
                            f"copy {np.sqrt(groups['copy'][at]) * 1e12:.2f} pA/rtHz")
        self.noise_frequency = frequency.tolist()
        return input_noise

    def copy_transfer(self, name, out, drive, frequency):
        """Differential output current of a copy over a drive voltage, on the noise grid."""
        grid, voltage = drive
        current = self.currents[(name, out)] / voltage
        return np.interp(np.log10(frequency), np.log10(grid), current.real) + \
            1j * np.interp(np.log10(frequency), np.log10(grid), current.imag)

    def cmfb_noise(self):
        self.report("block run: common-mode control noise into its node pair")
        self.session.load(cmfb_deck(self.header, self.netlist))
        self.session.command("option noisy=1")
        sinks = {}
        for node in CMFB_OF_NODE:
            frequency, total, _ = self.noise_run(f"sd_{node}", "vref")
            sinks[node] = total.tolist()
            at = int(np.argmin(abs(frequency - 1e6)))
            self.report(f"{node} {CMFB_OF_NODE[node]} noise at 1 MHz: {total[at] * 1e12:.2f} pA/rtHz")
        self.session.command("remcirc")
        return sinks

    def arrays(self):
        self.report("block run: arrays at codes 0 and 31 under the compensation bias at every compensation code")
        self.session.load(array_deck(self.header, self.netlist))
        omega = 2 * np.pi * ARRAY_HZ
        taus = {kind: {"base": [], "step": []} for kind in ARRAY_CELLS}
        capacitance = {kind: {"base": [], "step": []} for kind in ARRAY_CELLS}
        for comp in range(COMP_CODES):
            for bit in range(3):
                self.session.command(f"alter vc{bit} dc={self.vdd if comp >> bit & 1 else 0}")
            self.session.command("destroy all")
            self.session.command("op")
            vp = float(self.session.vector("vp")[0].real)
            self.session.command("destroy all")
            self.session.command(f"ac lin 1 {ARRAY_HZ} {ARRAY_HZ}")
            for kind in ARRAY_CELLS:
                low = -self.session.vector(f"v{kind}_0#branch")[0]
                high = -self.session.vector(f"v{kind}_31#branch")[0]
                base_c, base_tau = branch(low, omega)
                step_c, step_tau = branch((high - low) / 31, omega)
                capacitance[kind]["base"].append(base_c)
                capacitance[kind]["step"].append(step_c)
                taus[kind]["base"].append(base_tau)
                taus[kind]["step"].append(step_tau)
            self.report(f"  comp {comp}: vp {vp:.4f} V, unit tau {taus['plain']['step'][-1] * 1e9:.3f} ns")
            self.note(f"branch_tau_comp{comp}_ns", taus["plain"]["step"][-1] * 1e9, "ns")
        self.session.command("remcirc")
        result = {}
        for kind in ARRAY_CELLS:
            base_c = float(np.mean(capacitance[kind]["base"]))
            step_c = float(np.mean(capacitance[kind]["step"]))
            result[kind] = Array(base_c, taus[kind]["base"], step_c, taus[kind]["step"])
            self.note(f"{kind}_base_pf", base_c * 1e12, "pF")
            self.note(f"{kind}_step_ff", step_c * 1e15, "fF")
        return result

    def level(self, part, transconductors, arrays, comp=START_COMP):
        """Admittance of each node pair inside the macro, with the other pairs held by their own admittance.

        Injecting a differential current into each pair in turn gives the impedance matrix of the four pairs, whose
        inverse is the admittance matrix. Its diagonal less the array, the damping copy and the ADC load is the
        fixed capacitance and conductance of the node: device, wiring and every capacitor that no switch reaches.
        """
        self.report(f"level run: node admittance inside the macro at cutoff code {LEVEL_RUN_CODE}")
        part.command("alter @vinp[acmag]=0")
        part.command("alter @vinn[acmag]=0")
        fixed = {node: [] for node in NODES}
        conductance = {node: [] for node in NODES}
        shell = Parameters(transconductors, arrays, {node: Node(1e-12, 0.0) for node in NODES}, 1.0, 1e-9)
        for cut in (LEVEL_RUN_CODE,):
            part.set_codes(cut, comp)
            columns = []
            for node in NODES:
                part.command(f"alter @iinj_{node}p[acmag]=0.5")
                part.command(f"alter @iinj_{node}n[acmag]=0.5")
                part.command("destroy all")
                # three points, because ngspice returns one for a two-point linear sweep
                part.command(f"ac lin 3 {LEVEL_HZ[0]} {LEVEL_HZ[1]}")
                frequency = part.session.vector("frequency").real
                columns.append([part.session.vector(f"{NODE_NAMES[other]}p") -
                                part.session.vector(f"{NODE_NAMES[other]}n") for other in NODES])
                part.command(f"alter @iinj_{node}p[acmag]=0")
                part.command(f"alter @iinj_{node}n[acmag]=0")
            impedance = np.array(columns).transpose(2, 1, 0)
            model = Filter(shell)
            known = [self.known_admittance(model, node, cut, comp, frequency) for node in NODES]
            for node, (capacitance, loss) in zip(NODES, node_rest(impedance, frequency, known)):
                fixed[node].append(capacitance)
                conductance[node].append(loss)
        part.command("alter @vinp[acmag]=0.5")
        part.command("alter @vinn[acmag]=0.5")
        nodes = {}
        for node in NODES:
            nodes[node] = Node(float(np.mean(fixed[node])), float(np.mean(conductance[node])))
            self.note(f"{node}_fixed_pf", nodes[node].fixed_c * 1e12, "pF")
            self.note(f"{node}_conductance_ns", nodes[node].conductance * 1e9, "nS")
        return nodes

    @staticmethod
    def known_admittance(model, node, cut, comp, frequency):
        """Admittance that the model already carries on a node: its array, its damping copy and the ADC."""
        s = 2j * np.pi * np.asarray(frequency)
        total = np.zeros_like(s)
        for capacitance, resistance in model.node_branches(node, cut, comp):
            total += s * capacitance / (1 + s * resistance * capacitance)
        for name, out, sensed, driven, sign in COPIES:
            if sensed == node and driven == node:
                copy = model.p.transconductors[name].copies[out]
                total += -sign * copy.g * (1 + s * copy.lead) / (1 + s * copy.lag)
        if node == "n4":
            total += s * ADC_CAPACITANCE / (1 + s * ADC_RESISTANCE * ADC_CAPACITANCE)
        return total


def node_rest(impedance, frequency, known):
    """Fixed capacitance and conductance of each node pair: the diagonal of the pairs' admittance matrix, the
    inverse of the impedance matrix (frequency, driven pair, sensed pair), less the admittance that the model
    already carries on the pair. The capacitance comes from the highest frequency, the conductance from the lowest."""
    admittance = np.linalg.inv(np.asarray(impedance))
    rest = []
    for position, carried in enumerate(known):
        left = admittance[:, position, position] - carried
        rest.append((float(left[-1].imag / (2 * np.pi * frequency[-1])), float(left[0].real)))
    return rest


def fit(header, netlist, session, vdd, temp, report=print, log_path=None):
    """Every block run, then the level run, into one set of parameters; returns them and the loaded macro."""
    runs = BlockRuns(header, netlist, session, vdd, report)
    transconductors, input_gain, input_tau, input_noise = runs.transconductors()
    sinks = runs.cmfb_noise()
    arrays = runs.arrays()
    # start the macro at the corner's own point, so that its nodesets hold for every analysis that follows
    part = TransistorPart(header, netlist, log_path, session=session, extra=level_lines(), conditions=(vdd, temp, 0.9))
    nodes = runs.level(part, transconductors, arrays)
    for node in NODES:
        nodes[node].sink_noise = sinks[node]
    parameters = Parameters(transconductors, arrays, nodes, input_gain, input_tau, input_noise,
                            runs.noise_frequency, temp=temp)
    return parameters, part, runs.figures
