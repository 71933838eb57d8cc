"""Tail headroom of a loop transconductor with one gate at 0.67 V, at the corner of the run."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.netlist_text import NetlistError, flatten, read_subcircuits  # noqa: E402

CELL = "sapt_ota_13"
INSTANCE = "xi"
PINS = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "ib": "ib", "o1p": "op", "o1n": "on"}

DECK = """Loop transconductor tail headroom
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
ib vdd ib 5u
vcm cm 0 0.87
vid id 0 0
einp inp cm id 0 0.5
einn inn cm id 0 -0.5
{instance}
vop op 0 0.9
von on 0 0.9
.control
set num_threads=1
{saves}
dc vid -0.4 0.4 0.02
{margins}
let tail_margin_mv = 1000*{lowest}
print tail_margin_mv
.endc
.end
"""


def tails(elements):
    """Each tail transistor of the degenerated pair, with its net at the pair's sources and its net at the rail side.

    The tails are found by their wiring, so the schematic's subcircuit nets (xc.sp) and the flattened names of an
    extraction (xc_sp) serve alike, and so do renumbered devices."""
    found = []
    for gate in ("inp", "inn"):
        pair = [element for element in elements if element.is_mosfet and element.nodes[1] == gate]
        if not pair:
            raise NetlistError(f"no transistor of {CELL} has its gate on {gate}")
        pair_nets = {net for element in pair for net in element.channel()}
        side = []
        for element in elements:
            if not (element.is_mosfet and element.nodes[1] == "ib"):
                continue
            shared = [net for net in element.channel() if net in pair_nets]
            if len(shared) == 1:
                rail = next(net for net in element.channel() if net != shared[0])
                side.append((element, shared[0], rail))
        if not side:
            raise NetlistError(f"no tail transistor on ib feeds the pair device on {gate}")
        found += side
    return found


def node(net):
    return PINS[net] if net in PINS else f"{INSTANCE}.{net}"


def deck(header, netlist, found):
    vectors = sorted({node(net) for _, source, rail in found for net in (source, rail) if node(net) != "0"})
    saves = [f"save {' '.join(vectors)}"]
    margins = []
    for index, (element, source, rail) in enumerate(found):
        vdsat = f"@m.{INSTANCE}.{element.path}.m{element.model}[vdsat]"
        saves.append(f"save {vdsat}")
        low = f" - v({node(rail)})" if node(rail) != "0" else ""
        margins.append(f"let margin_{index} = v({node(source)}){low} - {vdsat}")
    lowest = "vecmin(margin_0)"
    for index in range(1, len(found)):
        lowest = f"min({lowest}, vecmin(margin_{index}))"
    instance = f"{INSTANCE} {' '.join(PINS.values())} {CELL}"
    return DECK.format(header=header, netlist=netlist, instance=instance, saves="\n".join(saves),
                       margins="\n".join(margins), lowest=lowest)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/headroom"))
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("headroom bench needs SIGNOFF_HEADER and SIGNOFF_NETLIST", file=sys.stderr)
        return 1

    # find the tails in the netlist that is simulated
    try:
        cells = read_subcircuits(Path(netlist).read_text())
        if CELL not in cells or cells[CELL].ports != list(PINS):
            raise NetlistError(f"{CELL} is missing from {netlist} or has other ports than {' '.join(PINS)}")
        found = tails(flatten(cells, CELL))
    except (OSError, NetlistError) as failure:
        print(f"headroom bench cannot read {CELL}: {failure}", file=sys.stderr)
        return 1
    for element, source, rail in found:
        print(f"tail {INSTANCE}.{element.path}: {node(source)} to {node(rail)}", flush=True)

    # run the sweep
    print(f"headroom: {CELL}, gates 0.87 V common mode, +-0.4 V differential, so one gate reaches 0.67 V", flush=True)
    (folder / "headroom.sp").write_text(deck(header, netlist, found))
    done = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "headroom.log").write_text(done.stdout + done.stderr)
    value = re.search(r"^tail_margin_mv\s*=\s*(\S+)", done.stdout, re.M)
    if done.returncode != 0 or not value or re.search(r"^error", done.stdout + done.stderr, re.I | re.M):
        print(f"headroom simulation failed; see {folder / 'headroom.log'}", file=sys.stderr)
        return 1
    print(f"tail_margin_mv = {float(value[1]):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
