"""The transistor netlist as a trimmable part, in one loaded ngspice session."""

from collections import Counter
from pathlib import Path

import numpy as np

from trim.ngspice_shared import Session, SimulationError
from trim.search import START_COMP, Response
from trim.wire_loads import OUTPUT as WIRE_LOADS

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["sapt_biquad_a.spice", "sapt_biquad_b.spice", "saptrimlowpass.spice"]
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
TRIM_VICM = 0.9
# Outputs of the input network inside the macro, which drive Gin
INPUT_NETWORK = ("xdut.inpf", "xdut.innf")


def leaf_files():
    return sorted(path for path in (ROOT / "spice").glob("*.spice") if path.name not in LEVELS)


def filter_netlist(header, netlist=None, levels=None, wire_loads=None, klu=True):
    """Header, cells, levels, the bench ports of the whole macro and the wire loads of its drawn cells."""
    cells = [f".include {netlist}"] if netlist else [f".include {path}" for path in leaf_files()]
    lines = [".title saptrimlowpass bench", f".include {header}", *cells]
    # KLU solves the extracted macro about 1.5 times faster, but ngspice's .noise is wrong under it
    if klu:
        lines.append(".option klu")
    lines += [levels] if levels else [f".include {ROOT / 'spice' / name}" for name in LEVELS]
    lines.append((ROOT / "benches" / "ports.spice").read_text())
    lines.append(wire_loads if wire_loads is not None else f".include {WIRE_LOADS}")
    return "\n".join(lines)


class TransistorPart:
    """Sets pins, supply, temperature and input common mode, and returns AC responses."""

    def __init__(self, header, netlist=None, log_path=None, levels=None, wire_loads=None, klu=True, session=None,
                 extra="", conditions=None, codes=None, starts=None):
        self.session = session or Session(log_path)
        # the input network's own response from the last AC analysis
        self.input = None
        # ngspice's HSPICE mode expands the kit's binned devices about five times faster than its default mode.
        # The two modes bin a device with nf > 1 differently, so every schematic device is one finger (nf = 1,
        # copies by m), and both modes then give the same operating point and response (design notes, Bench speed).
        self.session.command("set ngbehavior=hs")
        self.netlist = filter_netlist(header, netlist, levels, wire_loads, klu) + ("\n" + extra if extra else "")
        self.conditions = conditions or (TRIM_VDD, TRIM_TEMP, TRIM_VICM)
        self.codes = codes or (16, START_COMP)
        self.requests = Counter()
        if starts:
            self.load(starts)
        else:
            self.session.load(self.netlist)
            self.vdd = None
            self.set_conditions(*self.conditions)
            self.reload_from_operating_point()

    def reload_from_operating_point(self):
        """Solve the operating point at the present pins and conditions, then reload with the named nodes set to it.

        Without a start, each operating point needs gmin stepping (about 2100 iterations, 10 s on the extracted
        macro). From a start at the same compensation code the Newton iteration converges directly after a cutoff
        code change (about 20 iterations, 1.5 s on the extracted macro). A nodeset only starts the iteration: the
        solution is the same within ngspice's tolerances. A start from another compensation code may fall back to
        gmin stepping (4 to 2 at tt: 2100 iterations, 13 s), as does a move to another supply or temperature, so the
        search reloads when it stays at a new code.
        """
        starts = self.operating_point()
        self.command("remcirc")
        self.load(starts)

    def operating_point(self):
        """Solve the operating point at the present pins and conditions, as nodesets on the macro's named nodes.

        In each iteration that holds the nodesets, ngspice's CKTload looks up the matrix row of every nodeset node
        against every node of the circuit (ZeroNoncurRow), so their cost grows with their count times the circuit's
        size: on the extracted macro (11532 equations) the 2734 nodes of the macro took about 1.1 s an iteration,
        10 s an operating point in 9 iterations. The nodes that the schematic or a drawn label names hold the state
        (bias, common modes, tap string, array bottom plates); the nets that Magic names by position (net_...) and
        the kit resistors' inner body nodes (.rb) follow from them within a few iterations. On the extracted macro at tt the 178 named
        nodes converge in 17 iterations and 1.5 s to the same solution (largest node difference 3.5e-11 V), see the
        design notes (Bench speed).
        """
        self.command("destroy all")
        self.command("op")
        nodes = [name for name in self.session.names() if name.startswith("xdut.") and "#" not in name
                 and not name.endswith(".rb") and ".net_" not in name]
        if not nodes:
            raise SimulationError("the operating point holds no node of the macro")
        return "\n".join(f".nodeset v({name})={self.session.vector(name)[0].real:.9g}" for name in nodes)

    def load(self, starts):
        """Load the netlist with nodesets and set the pins and conditions."""
        self.session.load(self.netlist + "\n" + starts)
        self.vdd = None
        self.set_conditions(*self.conditions)
        self.start_comp = self.codes[1]

    def command(self, text, quiet=False):
        return self.session.command(text, quiet)

    def set_conditions(self, vdd, temp, vicm):
        self.conditions = (vdd, temp, vicm)
        self.vdd = vdd
        self.command(f"alter vsupply dc={vdd}")
        self.command(f"option temp={temp}")
        self.command(f"alter vinp dc={vicm}")
        self.command(f"alter vinn dc={vicm}")
        self.set_codes(*self.codes)

    def set_codes(self, cut, comp):
        self.codes = (cut, comp)
        for bit in range(5):
            self.command(f"alter vcut{bit} dc={self.vdd if cut >> bit & 1 else 0}")
        for bit in range(3):
            self.command(f"alter vcomp{bit} dc={self.vdd if comp >> bit & 1 else 0}")

    def ac(self, start=1e4, stop=3e7, points=40):
        """Differential gain from the sources to the outputs."""
        self.command("destroy all")
        self.command(f"ac dec {points} {start} {stop}")
        return self._gain()

    def _gain(self):
        """Gain of the last AC analysis to the outputs; the input network's own gain is kept beside it."""
        frequency = self.session.vector("frequency").real
        source = self.session.vector("srcp") - self.session.vector("srcn")
        gain = (self.session.vector("outp") - self.session.vector("outn")) / source
        network = (self.session.vector(INPUT_NETWORK[0]) - self.session.vector(INPUT_NETWORK[1])) / source
        if not np.all(np.isfinite(gain)) or not np.all(np.isfinite(network)):
            raise SimulationError("the AC response holds a value that is not finite")
        self.input = Response(frequency, network)
        return Response(frequency, gain)

    def input_response(self, frequencies):
        """The input network's own gain, from the source to Gin's inputs, read in the last AC analysis when that
        analysis swept these frequencies, or in one of its own. It does not depend on the codes."""
        frequencies = np.asarray(frequencies, float)
        held = self.input
        if held is None or held.frequency.shape != frequencies.shape or not np.allclose(held.frequency, frequencies):
            self.response(*self.codes, frequencies)
        return self.input

    def response(self, cut, comp, frequencies):
        """Gain at the given frequencies, which must form one linear sweep."""
        frequencies = np.asarray(frequencies, float)
        steps = np.diff(frequencies)
        if frequencies.size < 2 or not np.allclose(steps, steps[0], rtol=1e-9):
            raise ValueError("the trim frequencies must form a linear sweep")
        self.set_codes(cut, comp)
        if comp != self.start_comp:
            self.requests[comp] += 1
            if self.requests[comp] > 1:
                self.reload_from_operating_point()
        self.command("destroy all")
        # ngspice returns one point for a two-point linear sweep, so ask for the midpoint too and drop it
        count = max(frequencies.size, 3)
        self.command(f"ac lin {count} {frequencies[0]} {frequencies[-1]}")
        response = self._gain()
        picked = [int(np.argmin(np.abs(response.frequency - frequency))) for frequency in frequencies]
        if not np.allclose(response.frequency[picked], frequencies, rtol=1e-6):
            raise SimulationError("ngspice swept other frequencies than the trim asked for")
        return Response(response.frequency[picked], response.gain[picked])
