"""CPU time of each sign-off bench, sampled from /proc while the runs go."""

import argparse
import os
import re
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

RUN = re.compile(r"build/signoff/([^/]+)/spec/([^/]+)/([^/\s]+)")
TICKS = os.sysconf("SC_CLK_TCK")


def run_of(pid):
    """The sign-off run that a process belongs to, from its environment or its folder."""
    try:
        environment = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
        for entry in environment:
            if entry.startswith(b"SIGNOFF_DIR="):
                match = RUN.search(entry.decode(errors="replace"))
                if match:
                    return match.groups()
        match = RUN.search(os.readlink(f"/proc/{pid}/cwd"))
        return match.groups() if match else None
    except OSError:
        return None


def cpu_seconds(pid):
    """User and system time of a process, from the fields after its name in /proc/PID/stat."""
    text = Path(f"/proc/{pid}/stat").read_text()
    fields = text[text.rindex(")") + 2:].split()
    return (int(fields[11]) + int(fields[12])) / TICKS


def sample(seen):
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        pid = int(entry.name)
        try:
            key = seen[pid][0] if pid in seen else run_of(pid)
            if key is None:
                continue
            seen[pid] = (key, max(cpu_seconds(pid), seen.get(pid, (key, 0.0))[1]))
        except (OSError, ValueError, IndexError):
            continue


def table(seen):
    """CPU minutes and run count of each configuration's bench."""
    minutes, runs = defaultdict(float), defaultdict(set)
    for (config, bench, run), seconds in seen.values():
        minutes[(config, bench)] += seconds / 60
        runs[(config, bench)].add(run)
    lines = ["| configuration | bench | runs | CPU minutes |", "|---|---|---|---|"]
    for key in sorted(minutes, key=lambda key: (key[0], -minutes[key])):
        lines.append(f"| {key[0]} | {key[1]} | {len(runs[key])} | {minutes[key]:.1f} |")
    lines.append(f"| all | | {sum(len(value) for value in runs.values())} | {sum(minutes.values()):.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Sample the CPU time of sign-off runs until stopped")
    parser.add_argument("--out", required=True, help="markdown table written when stopped")
    parser.add_argument("--interval", type=float, default=1.0)
    args = parser.parse_args()
    seen = {}
    stopped = []
    signal.signal(signal.SIGTERM, lambda *_: stopped.append(True))
    while not stopped:
        sample(seen)
        time.sleep(args.interval)
    sample(seen)
    Path(args.out).write_text(table(seen) + "\n")
    print(f"wrote {args.out}: {len({key[:2] for key, _ in seen.values()})} benches, "
          "each process counted up to its last sample", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
