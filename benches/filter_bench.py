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
from trim.search import CUT_MAX, CUTOFF_HZ, Search  # noqa: E402
from trim.transistor import TRIM_TEMP, TRIM_VDD, TRIM_VICM, TransistorPart  # noqa: E402

# Block of each instance path inside the macro
BLOCKS = [("xa.xgin", "gin"), ("xa.xa1", "a1"), ("xa.xa2", "a2"), ("xb.xb1", "b1"), ("xb.xb2", "b2"),
          ("xa.xcm", "cmfb"), ("xb.xcm", "cmfb"), ("xa.xc", "cap_array"), ("xb.xc", "cap_array"),
          ("xbias", "bias"), ("xref", "vcm_ref"), ("xcomp", "comp_bias"), ("xdrv", "switch_driver")]


class Point:
    """Where the bench runs: signoff's environment, or a corner named on the command line."""

    def __init__(self, corner=None):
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
            self.vdd, self.temp, self.vicm, self.name = spec["vdd"], spec["temp"], 0.9, corner
            self.mismatch = False


def say(text):
    print(text, flush=True)


def trimmed_part(point, tag, klu=True):
    """Load the macro, trim it at 1.80 V and 27 C, and leave it at the point's own conditions."""
    say(f"{tag}: {point.name}, point {point.vdd} V {point.temp} C vicm {point.vicm} V")
    part = TransistorPart(point.header, point.netlist, point.folder / f"{tag}_ngspice.log", klu=klu)
    result = Search(part, report=say).run()
    part.set_codes(result.code_cutoff, result.code_comp)
    part.set_conditions(point.vdd, point.temp, point.vicm)
    return part, result


def bench_trim(point):
    part, result = trimmed_part(point, "trim")
    response = part.ac(1e4, 3e7, 80)
    reference = response.gain_db(1e4)
    cutoff = cutoff_hz(response.frequency, response.gain, 1e4)
    cutoff_27 = cutoff
    if abs(point.temp - TRIM_TEMP) > 0.01:
        part.set_conditions(point.vdd, TRIM_TEMP, point.vicm)
        at_trim_temp = part.ac(1e4, 3e7, 80)
        cutoff_27 = cutoff_hz(at_trim_temp.frequency, at_trim_temp.gain, 1e4)
    say(f"cutoff {cutoff / 1e6:.4f} MHz at the point, {cutoff_27 / 1e6:.4f} MHz at 27 C")
    say(f"cutoff_error_pct = {100 * (cutoff / CUTOFF_HZ - 1):.3f}")
    say(f"drift_pct = {100 * (cutoff / cutoff_27 - 1):.3f}")
    say(f"dc_gain_db = {reference:.4f}")
    say(f"peaking_db = {response.peaking_db(1e4, cutoff):.4f}")
    say(f"atten_20mhz_db = {reference - response.gain_db(2e7):.3f}")
    say(f"code_cutoff = {result.code_cutoff}")
    say(f"code_comp = {result.code_comp}")
    say(f"out_of_range = {int(result.out_of_range)}")

    # The step is taken at the trim conditions, so every point of a corner would print the same figure, and a
    # mismatch sample is not the corner's own part; only the nominal run at the trim point prints it.
    at_trim_point = abs(point.vdd - TRIM_VDD) < 1e-6 and abs(point.temp - TRIM_TEMP) < 0.01
    if point.mismatch or not at_trim_point:
        say("step_pct is printed by the nominal run at 1.80 V and 27 C")
        return

    # relative cutoff step to the next code up (down at the top code), at the trim conditions
    neighbour = result.code_cutoff + 1 if result.code_cutoff < CUT_MAX else result.code_cutoff - 1
    part.set_conditions(TRIM_VDD, TRIM_TEMP, TRIM_VICM)
    steps = {}
    for code in (result.code_cutoff, neighbour):
        part.set_codes(code, result.code_comp)
        response = part.ac(1e4, 3e7, 40)
        steps[code] = cutoff_hz(response.frequency, response.gain, 1e4)
    say(f"cutoff at code {neighbour}: {steps[neighbour] / 1e6:.4f} MHz at the trim point")
    say(f"step_pct = {100 * abs(steps[result.code_cutoff] / steps[neighbour] - 1):.3f}")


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


def bench_function(point):
    part, _ = trimmed_part(point, "function")
    # set 200 mVpp differential for each tone
    time, output = tone_transient(part, point, {1: (0.1, 1e6), 2: (0.1, 2e7)}, "tran 1n 3.5u 0 1n")
    source = (part.session.vector("srcp2") - part.session.vector("srcn2")).real
    gains = {}
    for frequency in (1e6, 2e7):
        periods = int(round(2e-6 * frequency))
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
    time, output = tone_transient(part, point, {1: (0.2, frequency)}, "tran 2n 10u 0 2n")
    amplitude, _ = tone(time, output, frequency, periods=4)
    say(f"output {2 * amplitude * 1e3:.1f} mVpp differential")
    window = time >= time[-1] - 4 / frequency
    tails = [gin_node(part, f"s{side}") - gin_node(part, f"t{side}") for side in "pn"]
    say(f"gin_tail_vds_min_v = {min(tail[window].min() for tail in tails):.4f}")
    say(f"thd_db = {thd_db(time, output, frequency, periods=4):.3f}")


def block_of(name):
    for path, block in BLOCKS:
        if f".xdut.{path}" in name:
            return block
    return "other"


def bench_noise(point):
    part, _ = trimmed_part(point, "noise", klu=False)
    part.command("destroy all")
    part.command("noise v(outp,outn) vinp dec 40 1e3 2e7")
    part.command("setplot noise1")
    frequency = part.session.vector("frequency").real
    total = integrated_noise(frequency, part.session.vector("onoise_spectrum").real, 1e4, 5e6)
    say(f"noise_uvrms = {total * 1e6:.2f}")

    # share of each block at the typical point only, from a coarser run that keeps every device's spectrum
    # The per-device run takes longer than the trim, so the other corners and temperatures skip it.
    if point.name != "tt" or abs(point.temp - TRIM_TEMP) > 0.5:
        say("block shares are printed at tt and 27 C only")
        return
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


BENCHES = {"trim": bench_trim, "function": bench_function, "thd": bench_thd, "noise": bench_noise}


def main(benches=BENCHES, description="Trimmed-filter benches"):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    point = Point(args.corner)
    try:
        benches[args.bench](point)
    except (SimulationError, ValueError) as failure:
        print(f"{args.bench} bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
