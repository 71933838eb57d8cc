"""Block bench runner for work outside signoff."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corners import CORNERS, header  # noqa: E402
from drawn import DrawnError, swap_includes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FATAL = re.compile(r"error|singular|timestep too small|could not find|no such", re.I)


def run(deck, corner, temp=None, vdd=None, mismatch=False, seed=1, folder=None, timeout=1800, extracted=False):
    """Run one deck at one corner in its own folder and return its printed figures."""
    deck = Path(deck)
    tag = f"{deck.stem}_{corner}"
    if temp is not None:
        tag += f"_t{temp:g}"
    if vdd is not None:
        tag += f"_v{vdd:g}"
    if mismatch:
        tag += f"_s{seed}"
    if extracted:
        tag += "_drawn"
    folder = Path(folder) if folder else ROOT / "build" / "blocks" / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, temp, vdd, mismatch, seed))
    text = deck.read_text().replace("$ROOT", str(ROOT))
    if extracted:
        text = swap_includes(text, folder)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if FATAL.search(line) and "warning" not in line.lower()]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"{deck} at {corner} failed ({folder / 'run.log'}): {bad[:3]}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures, folder


def main():
    parser = argparse.ArgumentParser(description="Run a block bench at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--extracted", action="store_true", help="drawn cells from their extracted netlists")
    args = parser.parse_args()
    try:
        figures, folder = run(args.deck, args.corner, args.temp, args.vdd, args.mismatch, args.seed,
                              extracted=args.extracted)
    except (RuntimeError, subprocess.TimeoutExpired, DrawnError) as failure:
        print(failure, file=sys.stderr)
        return 1
    print(f"# {args.deck} at {args.corner}, run in {folder}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
