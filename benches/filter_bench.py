"""Trimmed-filter benches: trim, function, thd and noise."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from trim.measure import cutoff_hz, integrated_noise, thd_db, tone  # noqa: E402
from trim.ngspice_shared import GENERATOR, SimulationError  # noqa: E402
from trim.search import CUT_MAX, CUTOFF_HZ, Reference, Search  # noqa: E402
from trim.transistor import TRIM_TEMP, TRIM_VDD, TRIM_VICM, TransistorPart  # noqa: E402

# Block of each instance path inside the macro
BLOCKS = [("xa.xgin", "gin"), ("xa.xa1", "a1"), ("xa.xa2", "a2"), ("xb.xb1", "b1"), ("xb.xb2", "b2"),
          ("xa.xcm", "cmfb"), ("xb.xcm", "cmfb"), ("xa.xc", "cap_array"), ("xb.xc", "cap_array"),
          ("xbias", "bias"), ("xref", "vcm_ref"), ("xcomp", "comp_bias"), ("xdrv", "switch_driver"),
          ("xin", "input_rc")]
# Noisy devices of the bench around the macro (benches/ports.spice): the source resistors, the ADC inputs'
# resistors, the bias source's resistor and the trim pins' series resistors
BENCH_DEVICES = ("rsrcp", "rsrcn", "radcp", "radcn", "rref", *(f"rcut{bit}" for bit in range(5)),
                 *(f"rcomp{bit}" for bit in range(3)))


class Point:
    """Where the bench runs: signoff's environment, or a corner named on the command line."""

    def __init__(self, corner=None, extracted=False):
        if "SIGNOFF_DIR" in os.environ:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vicm = float(os.environ.get("SIGNOFF_VICM", "0.9"))
            self.name = os.environ.get("SIGNOFF_CORNER", "?")
            self.mismatch = "MC_MM_SWITCH=1" in Path(self.header).read_text()
        else:
            from corners import CORNERS, header
            spec = CORNERS[corner]
            self.folder = ROOT / "build" / "benches" / corner
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = str(self.folder / "header.spice")
            Path(self.header).write_text(header(corner))
            self.netlist = None
            if extracted:
                from drawn import library
                from trim.transistor import leaf_files
                self.netlist = str(library(leaf_files(), self.folder / "cells_drawn.spice"))
            self.vdd, self.temp, self.vicm, self.name = spec["vdd"], spec["temp"], 0.9, corner
            self.mismatch = False


def say(text):
    print(text, flush=True)


def trimmed_part(point, tag, conditions=True):
    """Load the macro, trim it at 1.80 V and 27 C, and leave it at its codes and, by default, the point's own
    conditions."""
    say(f"{tag}: {point.name}, point {point.vdd} V {point.temp} C vicm {point.vicm} V")
    part = TransistorPart(point.header, point.netlist, point.folder / f"{tag}_ngspice.log")
    result = Search(part, report=say).run()
    part.set_codes(result.code_cutoff, result.code_comp)
    if conditions:
        part.set_conditions(point.vdd, point.temp, point.vicm)
    return part, result


# Points that the trim bench reads after the trim: supplies at 27 C, temperatures at the corner's supply
TRIM_SUPPLIES = (1.62, 1.8, 1.98)
TRIM_TEMPERATURES = (-40.0, 27.0, 85.0)


def read_response(part, vdd, temp, vicm, points=80):
    """AC response of the trimmed part at one supply and temperature, with its -3 dB frequency."""
    part.set_conditions(vdd, temp, vicm)
    response = part.ac(1e4, 3e7, points)
    return response, cutoff_hz(response.frequency, response.gain, 1e4)


# The shape row's band: above 4 MHz the cutoff code's half step alone moves the gain by up to about 0.28 dB
SHAPE_LOW_HZ = 1e5
SHAPE_HIGH_HZ = 4e6


def shape(part, response):
    """The trimmed response against the reference (the ideal Butterworth times the input network's own response
    from the same AC analysis), at the trim point."""
    reference = Reference(part.input)
    say(f"shape_dev_db = {reference.largest_deviation(response, SHAPE_LOW_HZ, SHAPE_HIGH_HZ):.4f}")
    for frequency in (5e6, 7.5e6, 2e7):
        say(f"dev_{frequency / 1e6:g}mhz_db = {reference.deviation(response, frequency, SHAPE_LOW_HZ):+.4f}")
    for frequency in (4e6, 5e6):
        say(f"input_droop_{frequency / 1e6:g}mhz_db = {part.input.relative_db(frequency, SHAPE_LOW_HZ):+.4f}")


def bench_trim(point):
    part, result = trimmed_part(point, "trim", conditions=False)
    say(f"code_cutoff = {result.code_cutoff}")
    say(f"code_comp = {result.code_comp}")
    say(f"out_of_range = {int(result.out_of_range)}")
    say(f"comp_pinned = {int(result.comp_pinned)}")
    say(f"responses = {result.simulated}")

    # a mismatch sample is read at the trim point alone
    if point.mismatch:
        response, cutoff = read_response(part, TRIM_VDD, TRIM_TEMP, TRIM_VICM)
        reference = response.gain_db(1e4)
        say(f"cutoff {cutoff / 1e6:.4f} MHz at the trim point")
        say(f"cutoff_error_pct = {100 * (cutoff / CUTOFF_HZ - 1):.3f}")
        say(f"dc_gain_db = {reference:.4f}")
        say(f"peaking_db = {response.peaking_db(1e4, cutoff):.4f}")
        say(f"atten_20mhz_db = {reference - response.gain_db(2e7):.3f}")
        shape(part, response)
        return

    # cutoff at each supply, 27 C
    cutoffs, responses = {}, {}
    for vdd in TRIM_SUPPLIES:
        response, cutoffs[vdd] = responses[vdd] = read_response(part, vdd, TRIM_TEMP, point.vicm)
        say(f"{vdd:.2f} V, 27 C: cutoff {cutoffs[vdd] / 1e6:.4f} MHz")
        say(f"cutoff_error_pct = {100 * (cutoffs[vdd] / CUTOFF_HZ - 1):.3f}")
        if abs(vdd - TRIM_VDD) < 1e-6 and abs(point.vicm - TRIM_VICM) < 1e-6:
            shape(part, response)

    # drift and response at each temperature, the corner's supply
    cutoff_27 = next((cutoff for vdd, cutoff in cutoffs.items() if abs(vdd - point.vdd) < 1e-6), None)
    if cutoff_27 is None:
        cutoff_27 = read_response(part, point.vdd, TRIM_TEMP, point.vicm)[1]
    for temp in TRIM_TEMPERATURES:
        # the corner's supply at 27 C was read with the supplies
        held = next((read for vdd, read in responses.items() if abs(vdd - point.vdd) < 1e-6), None)
        if abs(temp - TRIM_TEMP) < 1e-6 and held:
            response, cutoff = held
        else:
            response, cutoff = read_response(part, point.vdd, temp, point.vicm)
        reference = response.gain_db(1e4)
        say(f"{point.vdd:.2f} V, {temp:g} C: cutoff {cutoff / 1e6:.4f} MHz")
        say(f"drift_pct = {100 * (cutoff / cutoff_27 - 1):.3f}")
        say(f"dc_gain_db = {reference:.4f}")
        say(f"peaking_db = {response.peaking_db(1e4, cutoff):.4f}")
        say(f"atten_20mhz_db = {reference - response.gain_db(2e7):.3f}")

    # relative cutoff step to the next code up (down at the top code), at the trim point
    neighbour = result.code_cutoff + 1 if result.code_cutoff < CUT_MAX else result.code_cutoff - 1
    part.set_codes(neighbour, result.code_comp)
    _, step_cutoff = read_response(part, TRIM_VDD, TRIM_TEMP, TRIM_VICM, 40)
    say(f"cutoff at code {neighbour}: {step_cutoff / 1e6:.4f} MHz at the trim point")
    say(f"step_pct = {100 * abs(cutoffs[TRIM_VDD] / step_cutoff - 1):.3f}")


def tone_transient(part, point, tones, analysis):
    """Set the tone sources (tone number: peak differential amplitude and frequency), return to the point's
    conditions and run one transient."""
    for number, (peak, frequency) in tones.items():
        for side, sign in (("p", 1), ("n", -1)):
            part.command(f"alter @vtone{number}{side}[sin] = [ 0 {sign * peak / 2:.9g} {frequency:.9g} ]")
    part.set_conditions(point.vdd, point.temp, point.vicm)
    part.command("destroy all")
    part.command(analysis)
    time = part.session.vector("time").real
    return time, (part.session.vector("outp") - part.session.vector("outn")).real


# Tone transients: the filter settles within a few hundred nanoseconds of the tones' start, and each figure is read
# over whole periods at the end of the record
FUNCTION_WINDOW_S = 1e-6
FUNCTION_SETTLE_S = 0.5e-6
THD_PERIODS = 2
THD_SETTLE_S = 2e-6


def bench_function(point):
    part, _ = trimmed_part(point, "function")
    # set 200 mVpp differential for each tone
    span = FUNCTION_SETTLE_S + FUNCTION_WINDOW_S
    time, output = tone_transient(part, point, {1: (0.1, 1e6), 2: (0.1, 2e7)}, f"tran 1n {span:.9g} 0 1n")
    source = (part.session.vector("srcp2") - part.session.vector("srcn2")).real
    gains = {}
    for frequency in (1e6, 2e7):
        periods = int(round(FUNCTION_WINDOW_S * frequency))
        out_amplitude, _ = tone(time, output, frequency, periods=periods)
        in_amplitude, _ = tone(time, source, frequency, periods=periods)
        gains[frequency] = 20 * np.log10(out_amplitude / in_amplitude)
        say(f"tone {frequency / 1e6:g} MHz: in {in_amplitude * 1e3:.2f} mV, out {out_amplitude * 1e3:.3f} mV")
    say(f"rejection_db = {gains[1e6] - gains[2e7]:.3f}")
    say(f"passband_gain_db = {gains[1e6]:.4f}")


def gin_node(part, name):
    """A node inside Gin's core: a subcircuit node on the schematic, a flattened name on the extracted cell."""
    names = set(part.session.names())
    for path in (f"xdut.xa.xgin.xc.{name}", f"xdut.xa.xgin.xc_{name}"):
        if path in names:
            return part.session.vector(path).real
    raise SimulationError(f"Gin's core node {name} is in neither the schematic's nor the extraction's form")


def bench_thd(point):
    part, _ = trimmed_part(point, "thd")
    frequency = 5e5
    # set 400 mVpp differential at the output
    span = THD_SETTLE_S + THD_PERIODS / frequency
    time, output = tone_transient(part, point, {1: (0.2, frequency)}, f"tran 5n {span:.9g} 0 5n")
    amplitude, _ = tone(time, output, frequency, periods=THD_PERIODS)
    say(f"output {2 * amplitude * 1e3:.1f} mVpp differential")
    window = time >= time[-1] - THD_PERIODS / frequency
    tails = [gin_node(part, f"s{side}") - gin_node(part, f"t{side}") for side in "pn"]
    say(f"gin_tail_vds_min_v = {min(tail[window].min() for tail in tails):.4f}")
    say(f"thd_db = {thd_db(time, output, frequency, periods=THD_PERIODS):.3f}")


def block_of(name):
    """The block of a device's noise vector (onoise_ and the device's path), or a failure for a device of none."""
    for path, block in BLOCKS:
        if f".xdut.{path}" in name:
            return block
    if name.removeprefix("onoise_").split(".")[-1].lower() in BENCH_DEVICES:
        return "bench"
    raise SimulationError(f"noise device {name} belongs to no block of the macro or the bench")


def noise_session(part, point, temp):
    """The trimmed part again, without KLU, whose .noise is wrong, started from the KLU session's solution."""
    codes = part.codes
    part.set_conditions(point.vdd, temp, point.vicm)
    starts = part.operating_point()
    part.command("remcirc")
    return TransistorPart(point.header, point.netlist, session=part.session, klu=False,
                          conditions=(point.vdd, temp, point.vicm), codes=codes, starts=starts)


def output_noise(part, points_per_decade=40):
    part.command("destroy all")
    part.command(f"noise v(outp,outn) vinp dec {points_per_decade} 1e3 2e7")
    part.command("setplot noise1")
    frequency = part.session.vector("frequency").real
    return integrated_noise(frequency, part.session.vector("onoise_spectrum").real, 1e4, 5e6)


def bench_noise(point):
    part, _ = trimmed_part(point, "noise", conditions=False)

    # the corner's own temperature first, then the others from its solution
    temperatures = [point.temp] + [temp for temp in TRIM_TEMPERATURES if abs(temp - point.temp) > 0.5]
    part = noise_session(part, point, temperatures[0])
    for temp in temperatures:
        part.set_conditions(point.vdd, temp, point.vicm)
        total = output_noise(part)
        say(f"{point.vdd:.2f} V, {temp:g} C: {total * 1e6:.2f} uVrms")
        if temp == temperatures[0]:
            say(f"noise_uvrms = {total * 1e6:.2f}")
        if any(abs(temp - listed) < 0.5 for listed in TRIM_TEMPERATURES):
            say(f"noise_temperature_uvrms = {total * 1e6:.2f}")

    # share of each block at the typical point only, from a coarser run that keeps every device's spectrum
    # The per-device run takes longer than the trim, so the other corners skip it.
    if point.name != "tt" or abs(point.temp - TRIM_TEMP) > 0.5:
        say("block shares are printed at tt and 27 C only")
        return
    part.set_conditions(point.vdd, point.temp, point.vicm)
    part.command("option noisy=1")
    part.command("destroy all")
    part.command("noise v(outp,outn) vinp dec 10 1e3 2e7 1", quiet=True)
    part.command("setplot noise1")
    frequency = part.session.vector("frequency").real
    coarse = integrated_noise(frequency, part.session.vector("onoise_spectrum").real, 1e4, 5e6)
    shares = {}
    for name in part.session.names("noise1"):
        if not name.startswith("onoise") or name == "onoise_spectrum" or GENERATOR.search(name):
            continue
        block = block_of(name)
        shares[block] = shares.get(block, 0.0) + integrated_noise(frequency, part.session.vector(name).real, 1e4, 5e6) ** 2
    say(f"coarse run {coarse * 1e6:.2f} uVrms, device sum {np.sqrt(sum(shares.values())) * 1e6:.2f} uVrms")
    for block, power in sorted(shares.items(), key=lambda item: -item[1]):
        say(f"noise_share_{block}_pct = {100 * power / coarse ** 2:.2f}")


# Differential source impedances that the source bench reads, the bench's own 400 Ohm first
SOURCE_OHMS = (400.0, 1000.0, 5000.0)


def bench_source(point):
    """Trim behind the bench's 200 Ohm a side, then read the response behind larger differential sources."""
    part, result = trimmed_part(point, "source", conditions=False)
    base = None
    for ohms in SOURCE_OHMS:
        for side in ("rsrcp", "rsrcn"):
            part.command(f"alter {side} {ohms / 2:g}")
        response, cutoff = read_response(part, TRIM_VDD, TRIM_TEMP, TRIM_VICM)
        base = base or cutoff
        say(f"source {ohms:g} ohm: cutoff {cutoff / 1e6:.4f} MHz")
        say(f"source_cutoff_shift_pct = {100 * (cutoff / base - 1):.3f}")
        say(f"source_gain_1mhz_db = {response.relative_db(1e6, 1e4):+.4f}")
        say(f"source_gain_4mhz_db = {response.relative_db(4e6, 1e4):+.4f}")


BENCHES = {"trim": bench_trim, "function": bench_function, "thd": bench_thd, "noise": bench_noise,
           "source": bench_source}


def main(benches=BENCHES, description="Trimmed-filter benches"):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--extracted", action="store_true", help="drawn cells from their extracted netlists")
    args = parser.parse_args()
    point = Point(args.corner, args.extracted)
    try:
        benches[args.bench](point)
    except (SimulationError, ValueError) as failure:
        print(f"{args.bench} bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
