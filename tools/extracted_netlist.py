"""Reduced netlists of the drawn cells, for simulation."""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "extracted"
TARGET = ROOT / "build" / "netlist"
RAILS = ("vss", "vdd")
# Coupling below this value is folded to ground at both of its nets
FOLD_FF = 1.0
MOSFET = re.compile(r"sky130_fd_pr__[np]fet\w*$")
BIPOLAR = re.compile(r"sky130_fd_pr__(npn|pnp)\w*$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
# Magic's coupling between a MIM's plates through its own top plate, in fF by drawn side in um, or by width
# and length for an oblong one
# The kit's MIM model already holds it (tools/mim_unit.tcl, design notes on the MIM units' extracted coupling).
MIM_SHADOW_FF = {7.56: 4.820, 6.5: 3.559, 7.0: 4.099, 14.0: 16.367, 22.3: 41.656, 31.0: 80.500, 40.0: 134.160,
                 (20.0, 25.0): 41.766}


class NetlistError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    capacitors: list


def parse(text):
    """Read one flat subcircuit: kit devices as X lines and plain capacitors."""
    cells = re.findall(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if len(cells) != 1:
        raise NetlistError(f"expected one subcircuit, found {len(cells)}")
    name, ports, body = cells[0]
    devices, capacitors = [], []
    for line in body.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0][0] in "Cc" and len(fields) == 4:
            capacitors.append((fields[1], fields[2], _value(fields[3])))
        elif fields[0][0] in "Xx":
            model_at = next((index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__")), None)
            if model_at is None:
                raise NetlistError(f"no kit device in '{line}'")
            params = dict(_param(field, line) for field in fields[model_at + 1:])
            devices.append((fields[1:model_at], fields[model_at], params))
        else:
            raise NetlistError(f"unexpected line '{line}'")
    return Cell(name, ports.split(), devices, capacitors)


def _value(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    try:
        if text[-1].lower() in units:
            return float(text[:-1]) * units[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise NetlistError(f"unreadable capacitance '{text}'") from None


def _param(field, line):
    key, _, value = field.partition("=")
    if not value:
        raise NetlistError(f"unreadable parameter '{field}' in '{line}'")
    return key.lower(), value


def dummy(terminals, model):
    """A device whose terminals all sit on one net carries no current."""
    signal = terminals[:3] if MOSFET.match(model) or BIPOLAR.match(model) else terminals[:2]
    return len(set(signal)) == 1


def merge_mosfets(devices):
    """Parallel fingers of one size on the same nets become one device with m and the kit's mult."""
    groups = defaultdict(list)
    others = []
    for terminals, model, params in devices:
        if not MOSFET.match(model):
            others.append((terminals, model, params))
            continue
        drain, gate, source, body = terminals
        # a finger drawn the other way round is the same device with its drain and source areas swapped
        key = (gate, body, model, params["w"], params["l"], frozenset((drain, source)))
        first = groups[key][0][0] if groups[key] else drain
        flip = drain != first
        area = (float(params["as" if flip else "ad"]), float(params["ps" if flip else "pd"]),
                float(params["ad" if flip else "as"]), float(params["pd" if flip else "ps"]))
        if flip:
            drain, source = source, drain
        groups[key].append((drain, source, area))
    merged = []
    for (gate, body, model, width, length, _), fingers in groups.items():
        drain, source, _ = fingers[0]
        areas = [area for *_, area in fingers]
        count = len(areas)
        ad, pd, as_, ps = (sum(area[index] for area in areas) / count for index in range(4))
        params = {"ad": f"{ad:.6g}", "pd": f"{pd:.6g}", "as": f"{as_:.6g}", "ps": f"{ps:.6g}",
                  "w": width, "l": length}
        if count > 1:
            params.update(m=str(count), mult=str(count))
        merged.append(([drain, gate, source, body], model, params))
    return merged + others


def fold_capacitors(capacitors, fold=FOLD_FF * 1e-15, removed=None):
    """Sum the capacitance on each pair of nets, take out what removed lists, and fold small coupling to ground.

    Returns the kept capacitors and the folded total."""
    pairs = defaultdict(float)
    for first, second, value in capacitors:
        if first != second:
            pairs[tuple(sorted((first, second)))] += value
    for pair, value in (removed or {}).items():
        key = tuple(sorted(pair))
        if pairs.get(key, 0.0) < value * (1 - 1e-6):
            raise NetlistError(f"cannot take {value * 1e15:.2f} fF from {key}, which holds "
                               f"{pairs.get(key, 0.0) * 1e15:.2f} fF")
        pairs[key] -= value
    kept = defaultdict(float)
    folded = 0.0
    for (first, second), value in pairs.items():
        if value <= 0:
            continue
        rails = [net for net in (first, second) if net in RAILS]
        if rails or value >= fold:
            kept[(first, second)] += value
            continue
        kept[(first, "vss")] += value
        kept[(second, "vss")] += value
        folded += value
    return dict(kept), folded


def mim_shadow(cell):
    """Coupling that Magic puts between every MIM's plates through its top plate, as {(net, net): farads}."""
    removed = defaultdict(float)
    for terminals, model, params in cell.devices:
        if model != MIM or terminals[0] == terminals[1]:
            continue
        width, length = round(float(params["w"]), 3), round(float(params["l"]), 3)
        key = width if length == width else (width, length)
        if key not in MIM_SHADOW_FF:
            raise NetlistError(f"no shadow figure for a {params['w']} x {params['l']} um MIM")
        removed[tuple(sorted(terminals[:2]))] += MIM_SHADOW_FF[key] * 1e-15
    return dict(removed)


def write(cell, devices, capacitors, source_name):
    lines = [f"* {cell.name}: generated by tools/extracted_netlist.py from {source_name}",
             "* parallel fingers merged, dummies dropped, coupling through each MIM's top plate left out,",
             f"* coupling under {FOLD_FF:g} fF folded to ground",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    for index, (terminals, model, params) in enumerate(devices):
        text = " ".join(f"{key}={value}" for key, value in params.items())
        lines.append(f"X{index} {' '.join(terminals)} {model} {text}")
    for index, ((first, second), value) in enumerate(sorted(capacitors.items())):
        lines.append(f"C{index} {first} {second} {value:.6g}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def reduce(text, removed=None):
    """The reduced netlist of one cell, with a summary of what changed."""
    cell = parse(text)
    removed = mim_shadow(cell) if removed is None else removed
    live = [device for device in cell.devices if not dummy(device[0], device[1])]
    devices = merge_mosfets(live)
    kept, folded = fold_capacitors(cell.capacitors, removed=removed)
    total = sum(value for *_, value in cell.capacitors)
    summary = {"devices_in": len(cell.devices), "dummies": len(cell.devices) - len(live),
               "devices_out": len(devices), "capacitors_in": len(cell.capacitors),
               "capacitors_out": len(kept), "total_ff": total * 1e15, "folded_ff": folded * 1e15,
               "removed_ff": sum((removed or {}).values()) * 1e15}
    return cell, devices, kept, summary


def main():
    parser = argparse.ArgumentParser(description="Write reduced netlists of the drawn cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--source", default=str(SOURCE))
    parser.add_argument("--target", default=str(TARGET))
    args = parser.parse_args()
    target = Path(args.target)
    target.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        source = Path(args.source) / f"{name}.spice"
        if not source.exists():
            print(f"missing extraction {source}", file=sys.stderr)
            return 1
        try:
            cell, devices, kept, summary = reduce(source.read_text())
        except NetlistError as failure:
            print(f"{name}: {failure}", file=sys.stderr)
            return 1
        if cell.name != name:
            print(f"{source} holds {cell.name}, not {name}", file=sys.stderr)
            return 1
        (target / f"{name}.spice").write_text(write(cell, devices, kept, source.name))
        print(f"{name}: {summary['devices_in']} devices, {summary['dummies']} dummies dropped, "
              f"{summary['devices_out']} written; {summary['capacitors_in']} capacitors into "
              f"{summary['capacitors_out']}, {summary['folded_ff']:.1f} of {summary['total_ff']:.1f} fF "
              f"({100 * summary['folded_ff'] / summary['total_ff']:.1f} %) folded to ground, "
              f"{summary['removed_ff']:.1f} fF ({100 * summary['removed_ff'] / summary['total_ff']:.1f} %) "
              "of MIM coupling left out", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
