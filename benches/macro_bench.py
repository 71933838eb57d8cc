"""Macro benches with loop probes and transients: cmfb, bias, startup, power and dc."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from benches.netlist_text import open_gates, read_subcircuits  # noqa: E402
from filter_bench import main as run_benches, say  # noqa: E402
from trim.measure import settle_time, tian_loop_gain, phase_margin  # noqa: E402
from trim.ngspice_shared import SimulationError  # noqa: E402
from trim.transistor import LEVELS, TransistorPart, leaf_files  # noqa: E402

# CMFB instances that the probes open
CMFB_LOOPS = {
    "n1": ("sapt_biquad_a", "xcm1 vdd vss n1p n1n vref ib_cm1 sapt_cmfb_50"),
    "n2": ("sapt_biquad_a", "xcm2 vdd vss n2p n2n vref ib_cm2 sapt_cmfb_13"),
    "n3": ("sapt_biquad_b", "xcm3 vdd vss n3p n3n vref ib_cm3 sapt_cmfb_36"),
    "n4": ("sapt_biquad_b", "xcm4 vdd vss n4p n4n vref ib_cm4 sapt_cmfb_13"),
}
LEVEL_PATHS = {"sapt_biquad_a": "xa", "sapt_biquad_b": "xb"}


def cell_text(point):
    """Text of the cells that the point simulates: signoff's netlist, or every schematic."""
    paths = [point.netlist] if point.netlist else leaf_files()
    return "\n".join(Path(path).read_text() for path in paths)


def opened_levels(replacements, cells=""):
    """Level netlists with some instance lines replaced, after the text of any opened cells."""
    text = [cells] if cells else []
    for file_name in LEVELS:
        name = file_name.removesuffix(".spice")
        level = (ROOT / "spice" / file_name).read_text()
        for old, new in replacements.get(name, []):
            if old not in level:
                raise SimulationError(f"no instance '{old}' in {name}")
            level = level.replace(old, new)
        text.append(level)
    return "\n".join(text)


def probe_lines(tag, driver=None):
    """Tian probe: a zero-volt source from the driving side into the receiving side lx."""
    return (f"vprobe_{tag} lx_{tag} {driver or f'ly_{tag}'} dc 0 ac 0\n"
            f"iprobe_{tag} vss lx_{tag} dc 0 ac 0")


def loop_part(point, tag, replacements, cells="", codes=None):
    """Load the macro with opened levels and cells.

    The part starts at the point's conditions and the first codes that the bench reads, so that the nodesets of its
    operating point hold for the analyses that follow."""
    return TransistorPart(point.header, point.netlist, point.folder / f"{tag}_ngspice.log",
                          levels=opened_levels(replacements, cells), conditions=(point.vdd, point.temp, point.vicm),
                          codes=codes)


def measure_loop(part, tag, path):
    """Tian's double injection at one probe, then the phase margin."""
    prefix = f"xdut.{path}." if path else "xdut."
    source, current = f"v.{prefix}vprobe_{tag}", f"i.{prefix}iprobe_{tag}"
    runs = []
    for inject in (source, current):
        part.command(f"alter {inject} acmag=1")
        part.command("destroy all")
        part.command("ac dec 40 1e3 1e9")
        runs.append((part.session.vector(f"{source}#branch"), part.session.vector(f"{prefix}lx_{tag}"),
                     part.session.vector("frequency").real))
        part.command(f"alter {inject} acmag=0")
    (current_v, voltage_v, frequency), (current_i, voltage_i, _) = runs
    gain = tian_loop_gain(current_v, voltage_v, current_i, voltage_i)
    return phase_margin(frequency, gain)


def open_instance(cells, line, net, tag):
    """A copy of an instance's cell with the gates on net opened behind a probe, and the instance line swapped to
    it, so that schematic and extracted cells open alike."""
    instance, *pins, cell = line.split()
    opened = f"{cell}_open_{tag}"
    copy = open_gates(cells, cell, net, opened, f"lx_{tag}", probe_lines(tag, net).splitlines())
    return copy, (line, " ".join([instance, *pins, opened]))


def bench_cmfb(point):
    # open every loop inside a copy of its CMFB cell
    cells = read_subcircuits(cell_text(point))
    replacements, copies = {}, []
    for node, (level, line) in CMFB_LOOPS.items():
        copy, swap = open_instance(cells, line, "vg", node)
        copies.append(copy)
        replacements.setdefault(level, []).append(swap)
    say(f"cmfb: {point.name}, {point.vdd} V {point.temp} C, four CMFB loops opened at the sink gates")
    part = loop_part(point, "cmfb", replacements, "\n".join(copies), codes=(0, 4))

    for code in (0, 31):
        part.set_codes(code, 4)
        part.command("op")
        outp, outn = part.session.vector("outp")[0].real, part.session.vector("outn")[0].real
        say(f"cutoff code {code}: output common mode {(outp + outn) / 2:.4f} V")
        say(f"output_cm_error_mv = {((outp + outn) / 2 - 0.9) * 1e3:.2f}")
        for node, (level, line) in CMFB_LOOPS.items():
            margin, crossover = measure_loop(part, node, f"{LEVEL_PATHS[level]}.{line.split()[0]}")
            say(f"loop {node} at cutoff code {code}: crossover {crossover / 1e6:.2f} MHz")
            say(f"phase_margin_deg = {margin:.2f}")


# Loops that the bias bench opens: the replica loop at the replica's gates on vp, and the reference's loop at
# the mirror gates on pg
BIAS_LOOPS = {
    "rep": ("xcomp vdd vss ib_comp comp0 comp1 comp2 vp sapt_comp_bias", "vp"),
    "ref": ("xref vdd vss vref sapt_vcm_ref", "pg"),
}


def bench_bias(point):
    # open each loop inside a copy of its cell
    cells = read_subcircuits(cell_text(point))
    copies, swaps = zip(*(open_instance(cells, line, net, tag) for tag, (line, net) in BIAS_LOOPS.items()))
    replacements = {"saptrimlowpass": list(swaps)}
    say(f"bias: {point.name}, {point.vdd} V {point.temp} C, replica loop and reference loop opened")
    part = loop_part(point, "bias", replacements, "\n".join(copies), codes=(0, 0))
    for comp in (0, 7):
        # a new compensation code moves every switch gate, and the operating point then converges slowly from
        # the old nodesets, so the part starts again from its own solution there
        if comp != part.start_comp:
            part.set_codes(0, comp)
            part.reload_from_operating_point()
        for cut in (0, 31):
            part.set_codes(cut, comp)
            margin, crossover = measure_loop(part, "rep", "xcomp")
            say(f"replica loop at compensation code {comp}, cutoff code {cut}: crossover {crossover / 1e6:.3f} MHz")
            say(f"phase_margin_deg = {margin:.2f}")
    part.set_codes(16, 4)
    margin, crossover = measure_loop(part, "ref", "xref")
    say(f"reference loop: crossover {crossover / 1e6:.3f} MHz")
    say(f"phase_margin_deg = {margin:.2f}")


def ramp_sources(part, vdd, vicm, ramp, codes):
    """Ramp the supply, bench current, input common mode and high pins together from zero."""
    part.command(f"alter @vsupply[pwl] = [ 0 0 {ramp} {vdd} ]")
    part.command(f"alter @iref[pwl] = [ 0 0 {ramp} 10u ]")
    for source in ("vinp", "vinn"):
        part.command(f"alter @{source}[pwl] = [ 0 0 {ramp} {vicm} ]")
    cut, comp = codes
    for bit in range(5):
        part.command(f"alter @vcut{bit}[pwl] = [ 0 0 {ramp} {vdd if cut >> bit & 1 else 0} ]")
    for bit in range(3):
        part.command(f"alter @vcomp{bit}[pwl] = [ 0 0 {ramp} {vdd if comp >> bit & 1 else 0} ]")


def point_transient(point, tag, analysis, ramp=None):
    """Load the macro at mid codes and the point's conditions, optionally ramp it up, and run one transient."""
    part = TransistorPart(point.header, point.netlist, point.folder / f"{tag}_ngspice.log",
                          conditions=(point.vdd, point.temp, point.vicm))
    if ramp:
        ramp_sources(part, point.vdd, point.vicm, ramp, (16, 4))
    part.command("destroy all")
    part.command(analysis)
    return part, part.session.vector("time").real


def bench_startup(point):
    ramp, span = 10e-6, 40e-6
    say(f"startup: {point.name}, supply ramp 0 to {point.vdd} V in 10 us, codes 16 and 4")
    part, time = point_transient(point, "startup", f"tran 10n {span} 0 20n", ramp)
    signals = {"output_cm": (part.session.vector("outp").real + part.session.vector("outn").real) / 2,
               "vp": part.session.vector("xdut.vp").real, "vref": part.session.vector("xdut.vref").real}
    for bit in range(5):
        signals[f"b{bit}"] = part.session.vector(f"xdut.b{bit}").real
    times = {}
    for name, signal in signals.items():
        times[name] = settle_time(time, signal, ramp, max(0.01 * abs(signal[-1]), 5e-3))
        say(f"{name}: final {signal[-1]:.4f} V, settled {times[name] * 1e6:.3f} us after the ramp")
    say(f"settle_us = {max(times.values()) * 1e6:.3f}")


def bench_power(point):
    say(f"power: {point.name}, idle at codes 16 and 4")
    part, time = point_transient(point, "power", "tran 5n 2u 0 10n")
    current = -part.session.vector("vsupply#branch").real
    window = time >= 1e-6
    average = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    say(f"supply current {average * 1e3:.4f} mA, including the 10 uA bench current")
    say(f"supply_mw = {average * point.vdd * 1e3:.4f}")


def bench_dc(point):
    say(f"dc: {point.name}, codes 16 and 4, operating point from a transient")
    part, time = point_transient(point, "dc", "tran 20n 40u 0 50n", 10e-6)
    outp = part.session.vector("outp").real
    outn = part.session.vector("outn").real
    tail = time >= 38e-6
    if np.ptp(outp[tail]) > 1e-3 or np.ptp(outn[tail]) > 1e-3:
        raise SimulationError("the outputs still move at the end of the transient")
    common, offset = (outp[-1] + outn[-1]) / 2, outp[-1] - outn[-1]
    part.command("op")
    op_common = (part.session.vector("outp")[0].real + part.session.vector("outn")[0].real) / 2
    if abs(op_common - common) > 2e-3:
        raise SimulationError(f"operating point {op_common:.4f} V disagrees with the transient's {common:.4f} V")
    say(f"reference {part.session.vector('xdut.vref')[0].real:.4f} V")
    response = part.ac(1e3, 1e5, 20)
    say(f"gain_db = {response.gain_db(1e4):.4f}")
    say(f"output_cm_error_mv = {(common - 0.9) * 1e3:.3f}")
    say(f"offset_mv = {offset * 1e3:.3f}")


BENCHES = {"cmfb": bench_cmfb, "bias": bench_bias, "startup": bench_startup, "power": bench_power, "dc": bench_dc}


if __name__ == "__main__":
    sys.exit(run_benches(BENCHES, "Macro benches with loop probes and transients"))
