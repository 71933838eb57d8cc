"""Datasheet plots."""

import argparse
import csv
import multiprocessing
import sys
import time
from pathlib import Path

import matplotlib
import numpy as np
from scipy import signal

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from checkout import checkout  # noqa: E402
from corners import CORNERS, header  # noqa: E402
from trim.measure import integrated_noise  # noqa: E402
from trim.search import CUTOFF_HZ, Search  # noqa: E402

DATA = ROOT / "build" / "plot" / "datasheet"
SWEEPS = ROOT / "build" / "sweeps"
DOC = ROOT / "doc"
PLOT_CORNERS = ["tt", "slow_cold", "fast_hot"]
PLOTS = ["response", "group_delay", "noise", "thd", "cutoff_code"]
SIMULATED = {"response", "group_delay", "noise"}
SOURCES = ("model", "schematic", "extracted")

# Inputs whose changes alter a simulated figure
NETLIST_PATHS = ["spice", "benches/ports.spice", "benches/wire_loads.spice", "trim/search.py", "tools/corners.py"]


class PlotError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


def commit():
    """Short hash of HEAD, marked when the netlist or the trim differs from it."""
    head, changed = checkout(NETLIST_PATHS)
    if head is None:
        raise PlotError("the project is not a git checkout, so the plots cannot name their commit")
    return head + (" with uncommitted changes to the netlist" if changed else "")


def simulate(corner, noise, run):
    """Trim one corner in its own process and save its response (and the noise at tt)."""
    from trim.transistor import TransistorPart

    folder = DATA / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, temp=27, vdd=1.8))
    point = CORNERS[corner]
    started = time.monotonic()

    # trim at 1.80 V and 27 C, then move to the corner's own supply and temperature
    say(f"{corner}: trimming the schematic at 1.80 V, 27 C (log in {folder.relative_to(ROOT)})")
    # ngspice's .noise is wrong under KLU, so the noise corner solves without it
    part = TransistorPart(folder / "header.spice", log_path=folder / "ngspice.log", klu=not noise)
    result = Search(part, report=lambda line: say(f"{corner}: {line}")).run()
    part.set_codes(result.code_cutoff, result.code_comp)
    part.set_conditions(point["vdd"], point["temp"], 0.9)

    # sweep densely for the group delay
    say(f"{corner}: AC at {point['vdd']} V, {point['temp']} C")
    response = part.ac(1e4, 5e7, 80)
    saved = {"frequency": response.frequency, "gain": response.gain, "code_cutoff": result.code_cutoff,
             "code_comp": result.code_comp, "out_of_range": int(result.out_of_range), "run": run,
             "vdd": point["vdd"], "temp": point["temp"]}

    if noise:
        say(f"{corner}: noise analysis")
        part.command("destroy all")
        part.command("noise v(outp,outn) vinp dec 40 1e3 2e7")
        part.command("setplot noise1")
        saved["noise_frequency"] = part.session.vector("frequency").real
        saved["noise_density"] = part.session.vector("onoise_spectrum").real

    np.savez(folder / "result.npz", **saved)
    say(f"{corner}: saved in {(folder / 'result.npz').relative_to(ROOT)} after {time.monotonic() - started:.0f} s")


def run_corner(corner, noise, run):
    """Run one simulation in a fresh process, so each ngspice session is freed before the next starts."""
    context = multiprocessing.get_context("spawn")
    process = context.Process(target=simulate, args=(corner, noise, run))
    process.start()
    process.join()
    if process.exitcode != 0:
        raise PlotError(f"the simulation at {corner} failed (exit {process.exitcode}), see "
                        f"{(DATA / corner / 'ngspice.log').relative_to(ROOT)}")


def load(corner, noise=False):
    path = DATA / corner / "result.npz"
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is absent; run without --reuse first")
    data = dict(np.load(path))
    if noise and "noise_density" not in data:
        raise PlotError(f"{path.relative_to(ROOT)} holds no noise; run with --only noise")
    return data


def runs(results):
    return " and ".join(sorted({str(result["run"]) for result in results}))


def corner_label(corner, result):
    return f"{corner} (cut {int(result['code_cutoff'])}, comp {int(result['code_comp'])})"


def butterworth(frequency):
    numerator, denominator = signal.butter(4, 2 * np.pi * CUTOFF_HZ, analog=True)
    _, gain = signal.freqs(numerator, denominator, 2 * np.pi * frequency)
    return gain


def group_delay(frequency, gain):
    phase = np.unwrap(np.angle(gain))
    return -np.gradient(phase, 2 * np.pi * frequency)


def new_figure():
    return plt.subplots(figsize=(6, 3.6), dpi=100)


def save(figure, name, title, caption):
    """Write the PNG with its caption, which tools/datasheet.py copies into the datasheet."""
    figure.tight_layout()
    path = DOC / name
    figure.savefig(path, dpi=100, metadata={"Title": title, "Description": caption})
    plt.close(figure)
    say(f"wrote {path.relative_to(ROOT)}")


def plot_response(corners):
    results = {corner: load(corner) for corner in corners}
    figure, axis = new_figure()
    for corner, result in results.items():
        gain_db = 20 * np.log10(np.abs(result["gain"]))
        axis.semilogx(result["frequency"], gain_db - gain_db[0], label=corner_label(corner, result), linewidth=1.2)
    frequency = results[corners[0]]["frequency"]
    ideal_db = 20 * np.log10(np.abs(butterworth(frequency)))
    axis.semilogx(frequency, ideal_db - ideal_db[0], "k--", label="Butterworth, 5.00 MHz", linewidth=0.9)
    axis.axvline(CUTOFF_HZ, color="grey", linewidth=0.6)
    axis.axhline(-3.01, color="grey", linewidth=0.6)
    axis.set_xlim(1e4, 5e7)
    axis.set_ylim(-60, 3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain relative to 10 kHz (dB)")
    axis.set_title("Trimmed response, schematic")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    caption = (f"Response after the trim at 1.80 V and 27 C, simulated at each corner's own supply and temperature "
               f"on the schematic, against the ideal fourth-order Butterworth response at 5.00 MHz. "
               f"Simulated by {runs(results.values())}.")
    save(figure, "response_corners.png", "Trimmed response at three corners", caption)


def plot_group_delay(corners):
    results = {corner: load(corner) for corner in corners}
    figure, axis = new_figure()
    for corner, result in results.items():
        inside = result["frequency"] <= 1e7 * (1 + 1e-9)
        delay = group_delay(result["frequency"], result["gain"])
        axis.semilogx(result["frequency"][inside], delay[inside] * 1e9, label=corner_label(corner, result),
                      linewidth=1.2)
    frequency = results[corners[0]]["frequency"]
    inside = frequency <= 1e7 * (1 + 1e-9)
    ideal = group_delay(frequency, butterworth(frequency))
    axis.semilogx(frequency[inside], ideal[inside] * 1e9, "k--", label="Butterworth, 5.00 MHz", linewidth=0.9)
    axis.set_xlim(1e4, 1e7)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("group delay (ns)")
    axis.set_title("Group delay after the trim, schematic")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    caption = (f"Group delay of the trimmed responses (80 points a decade, from the unwrapped phase) on the "
               f"schematic, against the ideal Butterworth response. Simulated by {runs(results.values())}.")
    save(figure, "group_delay.png", "Group delay at three corners", caption)


def plot_noise():
    result = load("tt", noise=True)
    frequency = result["noise_frequency"]
    density = result["noise_density"]
    total = integrated_noise(frequency, density, 1e4, 5e6)
    figure, axis = new_figure()
    axis.loglog(frequency, density * 1e9, label=f"10 kHz to 5 MHz: {total * 1e6:.1f} uVrms", linewidth=1.2)
    axis.axvline(CUTOFF_HZ, color="grey", linewidth=0.6)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.yaxis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/\u221aHz)")
    axis.set_title(f"Differential output noise, schematic, {corner_label('tt', result)}")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    caption = (f"Differential output noise density at tt after the trim, from .noise on the schematic, "
               f"{total * 1e6:.1f} uVrms from 10 kHz to 5 MHz. Simulated by {result['run']}.")
    save(figure, "noise_tt.png", "Output noise at tt", caption)


def read_csv(path, columns):
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} is absent; "
                        f"the sweep that writes it has not run")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    missing = [column for column in columns if not rows or column not in rows[0]]
    if missing:
        raise PlotError(f"{path} has no rows or lacks the columns {', '.join(missing)}")
    return rows


def plot_thd(sweeps, run):
    rows = read_csv(sweeps / "thd_amplitude.csv", ["amplitude_mvpp", "thd_db_model"])
    amplitude = np.array([float(row["amplitude_mvpp"]) for row in rows])
    thd = np.array([float(row["thd_db_model"]) for row in rows])
    order = np.argsort(amplitude)
    figure, axis = new_figure()
    axis.plot(amplitude[order], thd[order], "o-", markersize=3, label="model", linewidth=1.2)
    caption = (f"THD of a 500 kHz tone over the differential output amplitude, from the model "
               f"({sweeps.name}/thd_amplitude.csv)")

    # add the transistor points where the check has run
    check = sweeps / "thd_check.csv"
    if check.is_file():
        points = read_csv(check, ["corner", "amplitude_mvpp", "thd_db"])
        sources = sorted({row.get("source") or "schematic" for row in points})
        for row in points:
            axis.plot(float(row["amplitude_mvpp"]), float(row["thd_db"]), "s", markersize=6,
                      label=f"{row.get('source') or 'schematic'}, {row['corner']}")
        caption += f", with the points of the {' and '.join(sources)} from {sweeps.name}/thd_check.csv"
    axis.axhline(-40, color="grey", linewidth=0.6)
    axis.axvline(400, color="grey", linewidth=0.6)
    axis.set_xlabel("output amplitude (mVpp differential)")
    axis.set_ylabel("THD (dB)")
    axis.set_title("THD at 500 kHz")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    caption += f". Drawn by {run}."
    save(figure, "thd_amplitude.png", "THD over amplitude", caption)


def plot_cutoff_code(sweeps, run, source):
    path = sweeps / "cutoff_code.csv"
    rows = read_csv(path, ["corner", "code", "cutoff_mhz"])
    sources = {row.get("source") for row in rows} - {None, ""}
    if len(sources) > 1:
        raise PlotError(f"{path} mixes the sources {', '.join(sorted(sources))}")
    source = sources.pop() if sources else source
    if source not in SOURCES:
        raise PlotError(f"{path} has no source column, so name its source with --cutoff-source")
    figure, axis = new_figure()
    for corner in dict.fromkeys(row["corner"] for row in rows):
        picked = sorted((int(row["code"]), float(row["cutoff_mhz"])) for row in rows if row["corner"] == corner)
        axis.plot([code for code, _ in picked], [cutoff for _, cutoff in picked], "o-", markersize=3,
                  label=corner, linewidth=1.2)
    axis.axhline(CUTOFF_HZ / 1e6, color="grey", linewidth=0.6)
    axis.set_xlim(0, 31)
    axis.set_xlabel("cutoff code (cut4 to cut0)")
    axis.set_ylabel("cutoff (MHz)")
    axis.set_title(f"Cutoff over the code, {source}")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    caption = (f"Cutoff over the cutoff code at each corner, from the {source} ({sweeps.name}/cutoff_code.csv). "
               f"Drawn by {run}.")
    save(figure, "cutoff_code.png", "Cutoff over the code", caption)


def main():
    parser = argparse.ArgumentParser(description="Plots for doc/datasheet.rst")
    parser.add_argument("--only", choices=PLOTS, help="draw one plot")
    parser.add_argument("--corners", nargs="+", choices=PLOT_CORNERS, default=PLOT_CORNERS)
    parser.add_argument("--reuse", action="store_true", help="draw from the saved simulations in build/plot")
    parser.add_argument("--sweeps", type=Path, default=SWEEPS, help="folder of the sweep CSV files")
    parser.add_argument("--cutoff-source", choices=SOURCES, help="source of cutoff_code.csv without a source column")
    args = parser.parse_args()
    wanted = [args.only] if args.only else PLOTS
    try:
        run = " ".join(["python3 tools/plot_datasheet.py", *sys.argv[1:]]) + f" at commit {commit()}"

        # simulate one corner at a time, with the noise at tt
        if not args.reuse and SIMULATED & set(wanted):
            corners = args.corners if {"response", "group_delay"} & set(wanted) else []
            if "noise" in wanted and "tt" not in corners:
                corners = ["tt", *corners]
            for corner in corners:
                run_corner(corner, corner == "tt", run)

        # draw
        corners = args.corners
        if "response" in wanted:
            plot_response(corners)
        if "group_delay" in wanted:
            plot_group_delay(corners)
        if "noise" in wanted:
            plot_noise()
        for name, draw in (("thd", lambda: plot_thd(args.sweeps, run)),
                           ("cutoff_code", lambda: plot_cutoff_code(args.sweeps, run, args.cutoff_source))):
            if name not in wanted:
                continue
            try:
                draw()
            except PlotError as failure:
                if args.only:
                    raise
                say(f"skipped {name}: {failure}")
    except PlotError as failure:
        print(f"plot_datasheet: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
