"""Compare ngspice's default and HSPICE compatibility modes on the whole macro at one corner.

The trimmed benches load the macro in HSPICE mode, which expands the kit's binned devices faster; the plain
decks run in the default mode. This loads the schematic once in each mode (one process each, since a process
holds one ngspice library), solves the operating point at codes 16 and 0 and prints the largest difference of any
node voltage and of the AC response from 10 kHz to 30 MHz.
"""

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))


def solve(mode, header, log):
    from trim.ngspice_shared import Session
    from trim.transistor import filter_netlist
    session = Session(log)
    if mode == "hs":
        session.command("set ngbehavior=hs")
    start = time.time()
    session.load(filter_netlist(header))
    loaded = time.time() - start
    for bit in range(5):
        session.command(f"alter vcut{bit} dc={1.8 if 16 >> bit & 1 else 0}")
    for bit in range(3):
        session.command(f"alter vcomp{bit} dc=0")
    session.command("op")
    nodes = {name: session.vector(name)[0].real for name in session.names()
             if name.startswith("xdut.") and "#" not in name}
    session.command("destroy all")
    session.command("ac dec 20 1e4 3e7")
    gain = (session.vector("outp") - session.vector("outn")) / (session.vector("srcp") - session.vector("srcn"))
    return {"load_s": loaded, "nodes": nodes, "gain": [[value.real, value.imag] for value in gain]}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mode", choices=["default", "hs"], help=argparse.SUPPRESS)
    args = parser.parse_args()
    from corners import header
    folder = ROOT / "build" / "mode_check" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    if args.mode:
        result = solve(args.mode, header_path, folder / f"{args.mode}.log")
        (folder / f"{args.mode}.json").write_text(json.dumps(result))
        return 0
    header_path.write_text(header(args.corner))
    jobs = [subprocess.Popen([sys.executable, __file__, "--corner", args.corner, "--mode", mode])
            for mode in ("default", "hs")]
    if any(job.wait() != 0 for job in jobs):
        print("mode check failed: a simulation did not finish", file=sys.stderr)
        return 1
    default, hs = (json.loads((folder / f"{mode}.json").read_text()) for mode in ("default", "hs"))
    if set(default["nodes"]) != set(hs["nodes"]):
        print("mode check failed: the two modes hold different nodes", file=sys.stderr)
        return 1
    worst = max(default["nodes"], key=lambda name: abs(default["nodes"][name] - hs["nodes"][name]))
    node_mv = abs(default["nodes"][worst] - hs["nodes"][worst]) * 1e3
    gain_d, gain_h = (np.array(run["gain"]) @ np.array([1, 1j]) for run in (default, hs))
    relative = float(np.max(np.abs(gain_h - gain_d) / np.abs(gain_d)))
    print(f"{args.corner}: load {default['load_s']:.1f} s in the default mode, {hs['load_s']:.1f} s in HSPICE mode")
    print(f"largest node difference {node_mv:.4f} mV at {worst}, of {len(default['nodes'])} nodes")
    print(f"largest relative AC difference {relative:.2e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
