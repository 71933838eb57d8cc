"""Model bench: block runs, fit, model trim and the transistor check."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from filter_bench import Point, say  # noqa: E402
from model.blocks import fit  # noqa: E402
from model.filter import Filter, ModelPart  # noqa: E402
from trim.measure import cutoff_hz, integrated_noise  # noqa: E402
from trim.ngspice_shared import Session, SimulationError  # noqa: E402
from trim.search import Search  # noqa: E402

SWEEP = (1e4, 3e7, 80)
# The cutoff codes that bound every trim of the corners, crossings and mismatch samples
AGREEMENT_CODES = (2, 29)


def agreement(part, model, cut, comp):
    """The transistors' and the model's cutoff at one code pair, from one AC sweep each."""
    measured = part.ac(*SWEEP)
    modelled = model.response(cut, comp, measured.frequency)
    cutoffs = [cutoff_hz(response.frequency, response.gain, SWEEP[0]) for response in (measured, modelled)]
    for label, response, cutoff in zip(("transistors", "model"), (measured, modelled), cutoffs):
        reference = response.gain_db(SWEEP[0])
        say(f"  {label:<11} cutoff {cutoff / 1e6:.4f} MHz, peaking {response.peaking_db(SWEEP[0], cutoff):.3f} dB, "
            f"20 MHz {reference - response.gain_db(2e7):.2f} dB down, dc {reference:+.3f} dB")
    say(f"cutoff_agreement_pct = {100 * (cutoffs[1] / cutoffs[0] - 1):.3f}")


def run(point):
    say(f"model: {point.name}, {point.vdd} V, {point.temp} C")
    session = Session(point.folder / "model_ngspice.log")
    session.command("set ngbehavior=hs")
    parameters, part, _ = fit(point.header, point.netlist, session, point.vdd, point.temp,
                              report=lambda line: say(f"  {line}"))
    model = Filter(parameters)

    # trim the model with the tester's search
    say("model trim")
    result = Search(ModelPart(parameters), report=lambda line: say(f"  {line}")).run()
    cut, comp = result.code_cutoff, result.code_comp
    say(f"comp_pinned = {int(result.comp_pinned)}")
    # Q of each biquad from the model's poles at its trimmed codes, with the excess phase and the switches in them
    q_a, q_b = model.pole_q(cut, comp)
    say(f"q_a = {q_a:.5f}")
    say(f"q_b = {q_b:.5f}")
    say(f"  G/C ratios without the excess phase or the switches: Q_A {model.q_a(cut):.5f}, Q_B {model.q_b(cut):.5f}")
    say(f"c4_c3 = {model.c4_c3(cut):.5f}")

    # transistors at the model's codes, one full sweep for both cutoffs; then at the top compensation code and at
    # the ends of the cutoff codes that a trim may take (AGREEMENT_CODES), away from the code where the model's
    # fixed node capacitance was taken from the same macro
    for label, (at_cut, at_comp) in [("trimmed", (cut, comp)), ("lowest cutoff", (AGREEMENT_CODES[0], comp)),
                                     ("highest cutoff", (AGREEMENT_CODES[1], comp)), ("top compensation", (cut, 7))]:
        say(f"transistor AC at cutoff code {at_cut}, compensation code {at_comp} ({label})")
        part.set_codes(at_cut, at_comp)
        agreement(part, model, at_cut, at_comp)

    # model noise, with the output pair's kT/C beside it
    frequency = np.logspace(3, np.log10(2e7), 200)
    density, shares = model.noise_density(cut, comp, frequency)
    total = integrated_noise(frequency, density, 1e4, 5e6)
    for group, power in sorted(shares.items(), key=lambda item: -item[1].sum()):
        share = integrated_noise(frequency, np.sqrt(power), 1e4, 5e6) ** 2 / total ** 2
        say(f"  noise share {group}: {100 * share:.1f} %")
    say(f"noise_uvrms = {total * 1e6:.2f}")
    say(f"ktc_floor_uvrms = {model.ktc_floor(cut) * 1e6:.2f}")


def main():
    parser = argparse.ArgumentParser(description="Model fit, model trim and the transistor check")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    point = Point(args.corner)
    try:
        run(point)
    except (SimulationError, ValueError, np.linalg.LinAlgError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
