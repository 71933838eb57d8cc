"""Long sweeps of the model and the schematic."""

import argparse
import csv
import json
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
from scipy.stats import chi2

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from checkout import checkout  # noqa: E402
from corners import header  # noqa: E402
from model.filter import Filter, Parameters  # noqa: E402
from model.large_signal import STEPS_PER_PERIOD, ConvergenceError, LargeSignal, Transfers  # noqa: E402
from model.mismatch import (ARRAY_KEYS, COPY_KEYS, FilterPart, copy_key, draw_parts, read_seed,  # noqa: E402
                            relative_deviations, sigmas)
from trim.measure import cutoff_hz  # noqa: E402
from trim.ngspice_shared import SimulationError  # noqa: E402
from trim.search import CUT_MAX, CUTOFF_HZ, Search  # noqa: E402
from trim.transistor import TRIM_TEMP, TRIM_VDD, TRIM_VICM  # noqa: E402

OUT = ROOT / "build" / "sweeps"
PARAMETERS = ROOT / "model" / "parameters"
LIMITS = ROOT / "signoff" / "saptrimlowpass.limits.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
FINE = np.logspace(4, np.log10(3e7), 1201)
REFERENCE_HZ = 1e4
ATTENUATION_HZ = 2e7

MISMATCH_SEEDS = range(1, 31)
JOBS = 4
PARTS = 1000
DRAW_SEED = 1
# Rows that every drawn part is judged by, with the figure each takes
YIELD_ROWS = {"cutoff": "cutoff_error_pct", "peaking": "peaking_db", "attenuation": "atten_20mhz_db",
              "dc_gain": "dc_gain_db"}
PART_COLUMNS = ["part", "code_cutoff", "code_comp", "out_of_range", "cutoff_error_pct", "peaking_db",
                "atten_20mhz_db", "dc_gain_db", "q_a", "q_b", "c4_c3"]

THD_HZ = 5e5
TABLE_SPAN = 0.5
TABLE_POINTS = 201
AMPLITUDE_STEP_MVPP = 100
AMPLITUDE_STEPS = 40
CHECK_MVPP = 400
THD_PERIODS = 6
THD_MEASURED = 4

# Rows of the dc bench, with the figure each judges
DC_ROWS = {"dc_gain_mismatch": "gain_db", "output_cm_mismatch": "output_cm_error_mv", "offset_sigma": "offset_mv"}
DC_FIGURE = re.compile(r"^\s*(gain_db|output_cm_error_mv|offset_mv)\s*=\s*(\S+)\s*$")


class SweepError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


def commit():
    head, changed = checkout()
    if head is None:
        raise SweepError("the project is not a git checkout, so the summary cannot name its commit")
    return head + (" with uncommitted changes in the working tree" if changed else "")


def limits(row, path=LIMITS):
    """Lower and upper limit of a row of the specification, None where it has none."""
    table = tomllib.loads(Path(path).read_text())
    for spec in table.get("spec", []):
        if spec.get("name") == row:
            if spec.get("min") is None and spec.get("max") is None:
                raise SweepError(f"the row {row} has no limit")
            return spec.get("min"), spec.get("max")
    raise SweepError(f"the specification has no row {row}")


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if high is None else f"at most {high:g}"


def margins(values, low, high):
    """Distance of each value inside its nearer limit, negative outside."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("there are no values to judge")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value to judge is not a number")
    inside = np.full(values.shape, np.inf)
    if low is not None:
        inside = np.minimum(inside, values - low)
    if high is not None:
        inside = np.minimum(inside, high - values)
    return inside


def worst(values, low, high):
    """Index of the value nearest to a limit or furthest beyond it, the first of equal ones."""
    return int(np.argmin(margins(values, low, high)))


def passing(values, low, high):
    return margins(values, low, high) >= 0


def code_ranges(codes):
    """Codes as runs, for example 3 to 5, 9."""
    runs = []
    for code in sorted(codes):
        if runs and code == runs[-1][1] + 1:
            runs[-1][1] = code
        else:
            runs.append([code, code])
    return ", ".join(f"{low} to {high}" if high > low else f"{low}" for low, high in runs) or "none"


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    say(f"wrote {path.relative_to(ROOT)} ({len(rows)} rows)")


def table_lines(columns, rows):
    """A plain-text table with aligned columns."""
    cells = [columns] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(columns))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells]


class Record:
    """One sweep's summary with its command, commit, source, run time and result, written also on a failure."""

    def __init__(self, name, title, source):
        self.name = name
        self.title = title
        self.source = source
        self.start = time.time()
        self.lines = []
        OUT.mkdir(parents=True, exist_ok=True)

    def add(self, *lines):
        for line in lines:
            self.lines.append(line)
            say(line)

    def write(self, failure=None):
        status = "complete" if failure is None else f"FAILED: {failure}"
        text = [self.title, "",
                f"Command: {' '.join(['python3', 'tools/sweeps.py', *sys.argv[1:]])}",
                f"Commit: {commit()}",
                f"Figures from: {self.source}",
                f"Run time: {time.time() - self.start:.0f} s",
                f"Status: {status}", "", *self.lines]
        path = OUT / f"{self.name}.txt"
        path.write_text("\n".join(text).rstrip() + "\n")
        say(f"{self.name}: {status}, summary in {path.relative_to(ROOT)}")
        return 0 if failure is None else 1


def load_parameters(corner):
    path = PARAMETERS / f"{corner}.json"
    if not path.is_file():
        raise SweepError(f"{path.relative_to(ROOT)} is absent: run python3 -m model fit --corner {corner}")
    return Parameters.from_json(path.read_text())


def trim(model):
    return Search(FilterPart(model), report=lambda line: None).run()


def trimmed_figures(model, cut, comp):
    """Figures of a trimmed part from a fine sweep, as the trim bench takes them."""
    response = model.response(cut, comp, FINE)
    reference = response.gain_db(REFERENCE_HZ)
    cutoff = cutoff_hz(response.frequency, response.gain, REFERENCE_HZ)
    return {"cutoff_error_pct": 100 * (cutoff / CUTOFF_HZ - 1),
            "peaking_db": max(response.peaking_db(REFERENCE_HZ, cutoff), 0.0),
            "atten_20mhz_db": reference - response.gain_db(ATTENUATION_HZ),
            "dc_gain_db": reference,
            "q_a": model.q_a(cut), "q_b": model.q_b(cut), "c4_c3": model.c4_c3(cut)}


def run_jobs(jobs, limit=JOBS):
    """Run (label, folder, arguments) jobs of this script, at most limit at a time, each logged in its folder."""
    pending = list(jobs)
    running = []
    failed = []
    while pending or running:
        while pending and len(running) < limit:
            label, folder, arguments = pending.pop(0)
            folder.mkdir(parents=True, exist_ok=True)
            log = open(folder / "run.log", "w")
            process = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), *arguments], cwd=ROOT,
                                       stdout=log, stderr=subprocess.STDOUT)
            running.append((label, folder, process, log, time.time()))
        time.sleep(0.2)
        for job in list(running):
            label, folder, process, log, start = job
            if process.poll() is None:
                continue
            log.close()
            running.remove(job)
            if process.returncode == 0:
                say(f"  {label}: done in {time.time() - start:.0f} s")
            else:
                failed.append(label)
                say(f"  {label}: FAILED with exit code {process.returncode}, see "
                    f"{(folder / 'run.log').relative_to(ROOT)}")
    if failed:
        raise SweepError(f"{len(failed)} block runs failed: {', '.join(failed)}")


# cutoff against code

def cutoff_code(args):
    record = Record("cutoff_code", "Cutoff against the cutoff code",
                    "the model, model/parameters/{tt,slow_cold,fast_hot}.json (fitted to schematic block runs at "
                    "1.80 V and 27 C of each process corner), not the schematic")
    try:
        low, high = limits("cutoff")
        rows = []
        table = []
        notes = []
        trimmed = {}
        comps = set()
        for corner in CORNERS:
            # trim, then sweep every code at compensation code 0 and at the trimmed one
            model = Filter(load_parameters(corner))
            result = trim(model)
            trimmed[corner] = code = result.code_cutoff
            comps.add(result.code_comp)
            cutoffs = {}
            for comp in sorted({0, result.code_comp}):
                cutoffs[comp] = np.array([cutoff_hz(FINE, model.gain(number, comp, FINE), REFERENCE_HZ)
                                          for number in range(CUT_MAX + 1)])
                rows += [[corner, number, comp, f"{cutoffs[comp][number] / 1e6:.5f}", "model"]
                         for number in range(CUT_MAX + 1)]

            # judge the curve at the trimmed compensation code
            curve = cutoffs[result.code_comp]
            errors = 100 * (curve / CUTOFF_HZ - 1)
            inside = [number for number in range(CUT_MAX + 1) if low <= errors[number] <= high]
            neighbour = code + 1 if code < CUT_MAX else code - 1
            step = 100 * abs(curve[code] / curve[neighbour] - 1)
            steps = 100 * np.abs(curve[:-1] / curve[1:] - 1)
            largest = int(np.argmax(steps))
            say(f"{corner}: trimmed to {code}, {result.code_comp}, cutoff {curve[code] / 1e6:.4f} MHz, "
                f"step {step:.2f} %")
            table.append([corner, f"{code}, {result.code_comp}" + (" (out of range)" if result.out_of_range else ""),
                          f"{curve[code] / 1e6:.4f} MHz", f"{errors[code]:+.2f} %", f"{curve[0] / 1e6:.3f} MHz",
                          f"{curve[-1] / 1e6:.3f} MHz", code_ranges(inside), f"{step:.2f} % (to {neighbour})"])
            notes.append(f"{corner}: largest step {steps[largest]:.2f} % (codes {largest} to {largest + 1}), and "
                         + ("the cutoff falls at every code." if np.all(np.diff(curve) < 0)
                            else "the cutoff does NOT fall at every code."))
        write_csv(OUT / "cutoff_code.csv", ["corner", "code", "comp", "cutoff_mhz", "source"], rows)

        record.add(f"Each corner's model was trimmed with the tester search (trim/search.py), and its -3.01 dB "
                   f"cutoff (reference {REFERENCE_HZ / 1e3:g} kHz, {len(FINE)} points from 10 kHz to 30 MHz) was "
                   f"taken at every cutoff code from 0 to {CUT_MAX}.", "",
                   *table_lines(["Corner", "Codes", "Cutoff", "Error", "Code 0", "Code 31", "Within the limit",
                                 "Step to neighbour"], table), "")
        if comps == {0}:
            record.add("Every corner trims to compensation code 0, so the CSV holds code 0 only.")
        else:
            record.add(f"The CSV holds compensation code 0 and each corner's trimmed code "
                       f"({', '.join(map(str, sorted(comps)))}).")
        least, most = min(trimmed.values()), max(trimmed.values())
        record.add(f"The three corners trim to codes {least} to {most} of 0 to {CUT_MAX}, which leaves {least} "
                   f"codes below and {CUT_MAX - most} above.",
                   f"The cutoff limit ({limit_text(low, high)} %) holds at the codes in the column 'Within the "
                   f"limit'. The step is taken as the trim bench takes step_pct, against the next code up (down "
                   f"at code {CUT_MAX}).", *notes,
                   "", "Not run: the schematic. The figures are the model's, at 1.80 V and 27 C only.")
        return record.write()
    except (SweepError, ValueError, OSError) as failure:
        return record.write(failure)


# mismatch block runs and the trim of drawn parts

def mismatch_run(args):
    from model.mismatch import MismatchRuns
    from trim.ngspice_shared import Session

    name = "nominal" if args.nominal else f"seed{args.seed}"
    folder = OUT / "mismatch" / name
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header("tt", temp=TRIM_TEMP, vdd=TRIM_VDD, mismatch=not args.nominal,
                                  seed=args.seed))
    say(f"block runs at tt, {'no mismatch' if args.nominal else f'mismatch seed {args.seed}'} (log in {folder})")
    try:
        session = Session(folder / "ngspice.log")
        session.command("set ngbehavior=hs")
        runs = MismatchRuns(header_path, None, session, TRIM_VDD, report=say)
        figures = {**runs.copy_g(), **runs.array_capacitance()}
    except (SimulationError, ValueError) as failure:
        print(f"block runs failed: {failure}", file=sys.stderr)
        return 1
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return 0


def mismatch_sigmas():
    """Block runs with no mismatch and at every seed, four processes at a time, and the sigmas they give."""
    # start every run clean, so that no figure of an earlier run is read
    folder = OUT / "mismatch"
    jobs = [("nominal", folder / "nominal", ["mismatch_run", "--nominal"])]
    jobs += [(f"seed {seed}", folder / f"seed{seed}", ["mismatch_run", "--seed", str(seed)])
             for seed in MISMATCH_SEEDS]
    for _, job_folder, _ in jobs:
        (job_folder / "figures.json").unlink(missing_ok=True)
    say(f"block runs: nominal and seeds {MISMATCH_SEEDS[0]} to {MISMATCH_SEEDS[-1]}, {JOBS} at a time")
    run_jobs(jobs)
    nominal = read_seed(folder / "nominal" / "figures.json")
    seeds = {seed: read_seed(folder / f"seed{seed}" / "figures.json") for seed in MISMATCH_SEEDS}
    deviations = relative_deviations(nominal, seeds)
    return deviations, sigmas(deviations)


def correlation(deviations, first, second):
    return float(np.corrcoef(deviations[first], deviations[second])[0, 1])


def trim_yield(args):
    record = Record("trim_yield", "Trim over drawn model parts",
                    "the model, model/parameters/tt.json, with mismatch sigmas from schematic block runs "
                    "(model/blocks.py decks with the kit's mismatch models at tt); the parts are not simulated "
                    "on the schematic")
    try:
        if args.parts < 1:
            raise SweepError("the number of parts must be one or more")

        # measure the sigmas
        deviations, sigma = mismatch_sigmas()
        rows = [[key, f"{100 * sigma[key]:.4f}", f"{100 * np.mean(deviations[key]):+.4f}",
                 f"{100 * sigma[key] / (np.sqrt(2) if key in ARRAY_KEYS else 1):.4f}", len(deviations[key])]
                for key in COPY_KEYS + ARRAY_KEYS]
        write_csv(OUT / "mismatch_sigma.csv", ["figure", "sigma_pct", "mean_pct", "drawn_sigma_pct", "seeds"],
                  rows)
        record.add(f"Mismatch: the transconductor deck and one instance of each array type were run at tt "
                   f"(1.80 V, 27 C) with the kit's mismatch models at seeds {MISMATCH_SEEDS[0]} to "
                   f"{MISMATCH_SEEDS[-1]}, each in its own process (build/sweeps/mismatch/seedN), and once "
                   f"without mismatch as the nominal. G is fitted as BlockRuns.transconductors fits it, the "
                   f"capacitances as BlockRuns.arrays does, but with both codes on the same instance.", "",
                   *table_lines(["Figure", "Sigma (%)", "Mean (%)", "Drawn sigma (%)", "Seeds"], rows), "")
        pairs = [("a1.o1", "a1.o2"), ("a2.o1", "a2.o2"), ("b1.o1", "b1.o2")]
        record.add("Correlation of the two copies of one transconductor over the seeds: "
                   + ", ".join(f"{first}/{second} {correlation(deviations, first, second):+.2f}"
                               for first, second in pairs)
                   + ". The draw treats every copy as independent, so where the copies share their core's "
                     "mismatch it overstates the spread of the ratios within a transconductor.")
        record.add("Correlation of the base capacitance between the array types: "
                   + ", ".join(f"{first.split('.')[0]}/{second.split('.')[0]} "
                               f"{correlation(deviations, first, second):+.2f}"
                               for first, second in [("plain.base", "damped.base"), ("plain.base", "n4.base"),
                                                     ("damped.base", "n4.base")])
                   + ". The array types share the bias and compensation bias in the deck, as every array does in "
                     "the macro, while the draw gives every node its own.",
                   "The draws are centred on the nominal, so the seeds' mean shifts (column Mean) are left out.", "")

        # draw and trim every part
        parameters = load_parameters("tt")
        say(f"drawing {args.parts} parts from model/parameters/tt.json with numpy seed {DRAW_SEED}")
        parts = draw_parts(parameters, sigma, args.parts, DRAW_SEED)
        table = []
        for number, (model, _) in enumerate(parts, start=1):
            result = trim(model)
            figures = trimmed_figures(model, result.code_cutoff, result.code_comp)
            table.append([number, result.code_cutoff, result.code_comp, int(result.out_of_range),
                          *[figures[column] for column in PART_COLUMNS[4:]]])
            if number % 100 == 0:
                say(f"  {number} parts trimmed")
        write_csv(OUT / "trim_yield.csv", PART_COLUMNS,
                  [[*row[:4], *[f"{value:.6g}" for value in row[4:]]] for row in table])

        # judge every row
        values = {column: np.array([row[position] for row in table], float)
                  for position, column in enumerate(PART_COLUMNS)}
        count = len(table)
        record.add(f"Parts: {count} drawn from model/parameters/tt.json (numpy seed {DRAW_SEED}). Every copy's G "
                   f"takes its own draw, and every node pair's base and step capacitance take theirs, with the "
                   f"sigma of one array over the square root of two because the pair's differential "
                   f"capacitance is the mean of its p and n arrays. The switches are left nominal, so a branch's "
                   f"tau scales with its capacitance. Each part was trimmed with the tester search at 1.80 V and "
                   f"27 C and measured on a sweep of {len(FINE)} points.", "")
        all_rows = np.ones(count, bool)
        yield_rows = []
        for row, column in YIELD_ROWS.items():
            low, high = limits(row)
            good = passing(values[column], low, high)
            all_rows &= good
            index = worst(values[column], low, high)
            yield_rows.append([row, column, limit_text(low, high), f"{np.count_nonzero(good)}/{count}",
                               f"{100 * np.count_nonzero(good) / count:.1f} %",
                               f"{values[column][index]:+.4f} (part {index + 1})"])
        record.add(*table_lines(["Row", "Figure", "Limit", "Passing", "Yield", "Worst"], yield_rows), "")
        met = np.count_nonzero(all_rows)
        record.add(f"Every row met: {met}/{count} ({100 * met / count:.1f} %).")
        out_of_range = int(np.count_nonzero(values["out_of_range"]))
        record.add(f"Out of range: {out_of_range} parts. Cutoff codes {int(values['code_cutoff'].min())} to "
                   f"{int(values['code_cutoff'].max())}, compensation codes "
                   f"{code_ranges(set(values['code_comp'].astype(int)))}.")
        record.add(*[f"{column}: mean {values[column].mean():.4f}, sigma {values[column].std(ddof=1):.4f}, "
                     f"{values[column].min():.4f} to {values[column].max():.4f}"
                     for column in ("cutoff_error_pct", "peaking_db", "atten_20mhz_db", "dc_gain_db", "q_a", "q_b",
                                    "c4_c3")])
        record.add("", "Note that the model carries no offset, so the spread of its DC gain comes only from the "
                       "ratios of the copies' G.",
                   "Not run: the level run of the macro (every node's fixed capacitance and conductance stay "
                   "nominal), the mismatch of the switches, CMFBs and copies' excess phase, and any part on the "
                   "schematic.")
        return record.write()
    except (SweepError, SimulationError, ValueError, OSError) as failure:
        return record.write(failure)


# THD against amplitude

def transfer_tables(args):
    from model.blocks import transconductor_deck
    from trim.ngspice_shared import Session

    folder = OUT / "tables"
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header("tt", temp=TRIM_TEMP, vdd=TRIM_VDD))
    say(f"DC sweep of every transconductor at tt, {TABLE_POINTS} points over +-{TABLE_SPAN} V (log in {folder})")
    keys = [(name, out) for name, out in (key.split(".") for key in COPY_KEYS)]
    voltage = np.linspace(-TABLE_SPAN, TABLE_SPAN, TABLE_POINTS)
    currents = {key: np.zeros(TABLE_POINTS) for key in keys}
    # step both input pairs apart around the common mode
    try:
        session = Session(folder / "ngspice.log")
        session.command("set ngbehavior=hs")
        session.load(transconductor_deck(header_path, None))
        for index, difference in enumerate(voltage):
            for source, sign in (("vinp", 1), ("vinn", -1), ("vloopp", 1), ("vloopn", -1)):
                session.command(f"alter {source} dc={TRIM_VICM + sign * difference / 2:.9g}")
            session.command("destroy all")
            session.command("op")

            # check that Gin sees the source at DC, through the input RC
            for plus, minus in (("fp", "fn"), ("lp", "ln")):
                sensed = (session.vector(plus) - session.vector(minus))[0].real
                if abs(sensed - difference) > 1e-6:
                    raise SimulationError(f"{plus}-{minus} is {sensed:.6f} V with {difference:.6f} V applied")
            for name, out in keys:
                currents[(name, out)][index] = (session.vector(f"v{name}_{out}p#branch") -
                                                session.vector(f"v{name}_{out}n#branch"))[0].real
            if index % 50 == 0:
                say(f"  {difference:+.3f} V")
    except (SimulationError, ValueError) as failure:
        print(f"DC sweep failed: {failure}", file=sys.stderr)
        return 1

    # take off each copy's current at zero input, because the model carries no offset
    centre = int(np.argmin(np.abs(voltage)))
    for key in keys:
        say(f"  {copy_key(*key)}: {currents[key][centre] * 1e9:+.3f} nA at zero input, taken off")
        currents[key] = currents[key] - currents[key][centre]
    Transfers(voltage, currents).write(folder / "transfer.csv")
    say(f"wrote {(folder / 'transfer.csv').relative_to(ROOT)}")
    return 0


def run_bench(command, log_path):
    """Run a bench, echo and log its lines, and return them; a non-zero exit fails."""
    say(f"running {' '.join(command)} (log in {log_path.relative_to(ROOT)})")
    lines = []
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            lines.append(line.rstrip("\n"))
            say(f"  {line.rstrip()}")
        process.wait()
    if process.returncode != 0:
        raise SweepError(f"{' '.join(command)} exited with {process.returncode}")
    return lines


def bench_figure(lines, pattern, what):
    found = [re.match(pattern, line) for line in lines]
    found = [match for match in found if match]
    if len(found) != 1:
        raise SweepError(f"the bench printed {len(found)} lines of {what}, not one")
    try:
        return float(found[0].group(1))
    except ValueError as failure:
        raise SweepError(f"the bench's {what} is not a number: {found[0].group(0)}") from failure


def thd_amplitude(args):
    record = Record("thd_amplitude", "THD against amplitude",
                    "the large-signal model (model/large_signal.py) from model/parameters/tt.json and DC sweeps of "
                    "the transconductor deck at tt; the check at 400 mVpp from the schematic "
                    "(benches/filter_bench.py thd)")
    try:
        thd_limit = limits("thd")[1]
        say("transfer tables:")
        run_jobs([("DC sweep", OUT / "tables", ["tables"])])
        parameters = load_parameters("tt")
        model = Filter(parameters)
        result = trim(model)
        raw = Transfers.read(OUT / "tables" / "transfer.csv")

        # scale each table to the copy's fitted G, so that the model is the linear one at small amplitude
        slopes = raw.slope_at_zero()
        factors = {(name, out): parameters.transconductors[name].copies[out].g / slopes[(name, out)]
                   for name, out in raw.keys}
        large = LargeSignal(model, result.code_cutoff, result.code_comp, raw.scaled(factors))
        gain = abs(large.gain(THD_HZ))
        say(f"trimmed codes {result.code_cutoff}, {result.code_comp}, linear gain at 500 kHz "
            f"{20 * np.log10(gain):+.4f} dB")

        # raise the amplitude until THD reaches the limit
        rows = []
        stop = (f"THD stayed under {thd_limit:g} dB up to {AMPLITUDE_STEPS * AMPLITUDE_STEP_MVPP} mVpp, the last "
                f"amplitude of the sweep")
        for step in range(1, AMPLITUDE_STEPS + 1):
            target = step * AMPLITUDE_STEP_MVPP
            try:
                thd, amplitude, peaks = large.distortion(target / 2e3 / gain, THD_HZ, THD_PERIODS, THD_MEASURED)
            except ConvergenceError as failure:
                stop = f"the model stopped converging at {target} mVpp ({failure})"
                break
            largest = max(peaks, key=peaks.get)
            rows.append([target, f"{thd:.3f}", f"{2e3 * amplitude:.2f}", f"{1e3 * peaks[largest]:.1f}",
                         copy_key(*largest)])
            say(f"  {target} mVpp: THD {thd:.2f} dB, largest copy input {1e3 * peaks[largest]:.0f} mV "
                f"({copy_key(*largest)})")
            if thd >= thd_limit:
                stop = f"THD reached {thd:.2f} dB at {target} mVpp, at or above the {thd_limit:g} dB limit"
                break
        if not rows:
            raise SweepError(stop)
        write_csv(OUT / "thd_amplitude.csv",
                  ["amplitude_mvpp", "thd_db_model", "output_mvpp", "largest_input_mv", "largest_input_copy"], rows)

        thd_values = np.array([float(row[1]) for row in rows])
        amplitudes = np.array([row[0] for row in rows], float)
        record.add(f"Model: trimmed with the tester search to codes {result.code_cutoff}, {result.code_comp}. Each "
                   f"copy's current is the cubic spline of its DC transfer ({TABLE_POINTS} points over "
                   f"+-{TABLE_SPAN} V differential at a common mode of {TRIM_VICM} V, outputs held at 0.9 V, the "
                   f"current at zero input taken off), scaled to the copy's fitted G and continued with its end "
                   f"slope beyond the table. It drives the node equations of Filter.state_space through the copy's "
                   f"lead and lag. A {THD_HZ / 1e3:g} kHz sine was integrated from rest with the trapezoidal rule "
                   f"({STEPS_PER_PERIOD} steps a period) for {THD_PERIODS} periods, and THD is taken over the last "
                   f"{THD_MEASURED} (trim.measure.thd_db) once the last two periods agree.",
                   "Table scale factors (fitted G over the table's slope at zero): "
                   + ", ".join(f"{copy_key(*key)} {factor:.4f}" for key, factor in factors.items()), "",
                   *table_lines(["Amplitude (mVpp)", "THD (dB)", "Output (mVpp)", "Largest copy input (mV)", "Copy"],
                                rows), "", f"Sweep end: {stop}.")
        above = np.nonzero(thd_values >= thd_limit)[0]
        if above.size and above[0] > 0:
            first = above[0]
            crossing = np.interp(thd_limit, thd_values[first - 1:first + 1], amplitudes[first - 1:first + 1])
            record.add(f"The model's THD crosses {thd_limit:g} dB near {crossing:.0f} mVpp (interpolated).")
        beyond = [row[0] for row in rows if float(row[3]) > 1e3 * TABLE_SPAN]
        if beyond:
            record.add(f"At {', '.join(map(str, beyond))} mVpp a copy's input passes the table's +-{TABLE_SPAN} V, "
                       f"so the model rests there on the end slope of the table and is less certain.")

        # check one point on the schematic
        lines = run_bench([sys.executable, "benches/filter_bench.py", "thd", "--corner", "tt"],
                          OUT / "thd_bench.log")
        bench_thd = bench_figure(lines, r"^thd_db = (\S+)$", "thd_db")
        bench_mvpp = bench_figure(lines, r"^output (\S+) mVpp differential$", "output amplitude")
        write_csv(OUT / "thd_check.csv", ["corner", "amplitude_mvpp", "thd_db", "source"],
                  [["tt", f"{bench_mvpp:.1f}", f"{bench_thd:.3f}", "schematic"]])
        at_check = [row for row in rows if row[0] == CHECK_MVPP]
        model_text = (f"the model gives {float(at_check[0][1]):.2f} dB at {CHECK_MVPP} mVpp "
                      f"({float(at_check[0][2]):.1f} mVpp measured)" if at_check
                      else f"the model did not reach {CHECK_MVPP} mVpp")
        record.add("", f"Schematic check: python3 benches/filter_bench.py thd --corner tt (source 400 mVpp, log in "
                       f"build/sweeps/thd_bench.log) gives {bench_thd:.2f} dB at {bench_mvpp:.1f} mVpp output, and "
                       f"{model_text}.",
                   "Note that the model's copies take their current from the sensed voltage alone. The tables "
                   "are taken with the outputs held at 0.9 V, so the swing of the node that a copy drives does not "
                   "bend its current.",
                   "Not run: any corner but tt, and the schematic at any amplitude but 400 mVpp.")
        return record.write()
    except (SweepError, SimulationError, ValueError, OSError) as failure:
        return record.write(failure)


# DC rows over mismatch samples

def read_dc_samples(spec, count):
    """Each sample's gain_db, output_cm_error_mv and offset_mv from its run.log, in sample order."""
    samples = []
    for sample in range(1, count + 1):
        log = Path(spec) / "dc" / f"tt_sample_{sample}" / "run.log"
        if not log.is_file():
            raise SweepError(f"{log} is absent")
        found = {}
        for line in log.read_text(errors="replace").splitlines():
            match = DC_FIGURE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError as failure:
                raise SweepError(f"sample {sample} printed {name} as '{text}'") from failure
            if name in found and not (found[name] == value or (np.isnan(found[name]) and np.isnan(value))):
                raise SweepError(f"sample {sample} printed {name} twice with different values")
            found[name] = value
        missing = [name for name in DC_ROWS.values() if name not in found]
        if missing:
            raise SweepError(f"sample {sample} printed no {', '.join(missing)}")
        samples.append(found)
    return samples


def check_values(spec, samples):
    """Compare the samples with the rows of signoff's values.csv."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise SweepError(f"{path} is absent")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        if row.get("row") == "offset_sigma":
            offsets = np.array([item["offset_mv"] for item in samples])
            sigma = np.std(offsets[np.isfinite(offsets)], ddof=1)
            if not np.isclose(float(row["value"]), sigma, rtol=1e-4):
                raise SweepError(f"values.csv gives an offset sigma of {row['value']}, the logs {sigma:.6g}")
            continue
        match = re.fullmatch(r"tt sample (\d+)", row.get("where", ""))
        if row.get("row") not in DC_ROWS or not match:
            continue
        number = int(match.group(1))
        if number > len(samples):
            raise SweepError(f"values.csv holds sample {number}, beyond the {len(samples)} asked for")
        figure = samples[number - 1][DC_ROWS[row["row"]]]
        value = float(row["value"])
        if not (np.isnan(figure) and np.isnan(value)) and not np.isclose(figure, value, rtol=1e-4, atol=1e-6):
            raise SweepError(f"values.csv gives {row['row']} {value} at sample {number}, the log {figure}")


def sigma_interval(count, confidence=0.95):
    """Factors on a sample sigma that bound the true sigma of normal values with the given confidence."""
    if count < 2:
        raise SweepError("a sigma needs at least two samples")
    tail = (1 - confidence) / 2
    return (float(np.sqrt((count - 1) / chi2.ppf(1 - tail, count - 1))),
            float(np.sqrt((count - 1) / chi2.ppf(tail, count - 1))))


def dc_mismatch(args):
    args.run = args.run.resolve()
    signoff_command = (f"signoff sim signoff/saptrimlowpass.toml dc --corner tt --samples {args.samples} "
                       f"--out {args.run.relative_to(ROOT) if args.run.is_relative_to(ROOT) else args.run}")
    record = Record("dc_mismatch", "DC rows over mismatch samples",
                    f"the drawn cells from their reduced extracted netlists and the other blocks from their "
                    f"schematics, simulated by '{signoff_command}' (make sweep-dc_mismatch); this command "
                    f"collects its per-sample logs")
    try:
        status = OUT / "dc_mismatch.status"
        if not status.is_file():
            raise SweepError(f"{status.relative_to(ROOT)} is absent, so signoff sim has not run from make")
        code = status.read_text().strip()
        if code != "0":
            raise SweepError(f"signoff sim exited with '{code}'")
        started = OUT / "dc_mismatch.start"
        if not started.is_file():
            raise SweepError(f"{started.relative_to(ROOT)} is absent, so signoff sim has not run from make")
        record.add(f"signoff sim ran for {status.stat().st_mtime - float(started.read_text()):.0f} s.")
        spec = args.run / "spec"
        samples = read_dc_samples(spec, args.samples)
        check_values(spec, samples)
        write_csv(OUT / "dc_mismatch.csv", ["sample", "gain_db", "output_cm_error_mv", "offset_mv", "source"],
                  [[number, *[f"{item[name]:.6g}" for name in DC_ROWS.values()], "extracted"]
                   for number, item in enumerate(samples, start=1)])

        values = {name: np.array([item[name] for item in samples]) for name in DC_ROWS.values()}
        unsettled = [number for number, item in enumerate(samples, start=1)
                     if any(np.isnan(item[name]) for name in DC_ROWS.values())]
        settled = np.array([number not in unsettled for number in range(1, len(samples) + 1)])
        if not settled.any():
            raise SweepError("no sample settled")
        record.add(f"{args.samples} mismatch samples of benches/dc.sp at tt, the kit's mismatch models with "
                   f"signoff's fixed seeds.", "")
        rows = []
        for row, name in DC_ROWS.items():
            low, high = limits(row)
            series = values[name][settled]
            if row == "offset_sigma":
                figure = float(np.std(series, ddof=1))
                rows.append([row, name, f"sigma {limit_text(low, high)}", f"{series.mean():+.4f}",
                             f"{figure:.4f}", f"{series[np.argmax(np.abs(series))]:+.4f}",
                             "met" if passing([figure], low, high)[0] else "missed"])
                continue
            index = worst(series, low, high)
            good = np.count_nonzero(passing(series, low, high))
            rows.append([row, name, limit_text(low, high), f"{series.mean():+.4f}", f"{series.std(ddof=1):.4f}",
                         f"{series[index]:+.4f}", f"{good}/{len(series)}"])
        record.add(*table_lines(["Row", "Figure", "Limit", "Mean", "Sigma", "Worst", "Yield"], rows), "")
        record.add("The sigma is the sample standard deviation. offset_sigma is a stretch row, judged on its "
                   "sigma, so its yield column gives the verdict on that sigma and its worst is the largest "
                   "offset of any sample.")
        count = int(settled.sum())
        low_factor, high_factor = sigma_interval(count)
        sigma = float(np.std(values["offset_mv"][settled], ddof=1))
        record.add("", f"The 95 % interval of the offset sigma over {count} samples is {low_factor:.2f} to "
                   f"{high_factor:.2f} times the sample sigma, {sigma * low_factor:.2f} to {sigma * high_factor:.2f} mV "
                   f"(chi-square, normal offsets). Over 20 samples it is {sigma_interval(20)[0]:.2f} to "
                   f"{sigma_interval(20)[1]:.2f} times.")
        if args.samples < 200:
            record.add(f"Not run: the full record of 200 samples. This run holds {args.samples}.")
        if unsettled:
            return record.write(f"samples {', '.join(map(str, unsettled))} did not settle and printed nan")
        return record.write()
    except (SweepError, ValueError, OSError) as failure:
        return record.write(failure)


def main():
    parser = argparse.ArgumentParser(description="Long sweeps of the model and the schematic, into build/sweeps")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("cutoff_code", help="model cutoff at every cutoff code and corner")
    yield_parser = commands.add_parser("trim_yield", help="mismatch sigmas from block runs, then drawn model parts")
    yield_parser.add_argument("--parts", type=int, default=PARTS)
    commands.add_parser("thd_amplitude", help="large-signal model THD against amplitude, and the schematic check")
    dc_parser = commands.add_parser("dc_mismatch", help="collect the DC rows of a signoff sim over samples")
    dc_parser.add_argument("--samples", type=int, required=True)
    dc_parser.add_argument("--run", type=Path, default=OUT / "dc_mismatch")
    run_parser = commands.add_parser("mismatch_run", help="one seed's block runs (run by trim_yield)")
    run_parser.add_argument("--seed", type=int, default=1)
    run_parser.add_argument("--nominal", action="store_true")
    commands.add_parser("tables", help="DC sweep of every transconductor (run by thd_amplitude)")
    args = parser.parse_args()
    actions = {"cutoff_code": cutoff_code, "trim_yield": trim_yield, "thd_amplitude": thd_amplitude,
               "dc_mismatch": dc_mismatch, "mismatch_run": mismatch_run, "tables": transfer_tables}
    return actions[args.command](args)


if __name__ == "__main__":
    sys.exit(main())
