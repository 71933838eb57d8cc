"""Estimated wire loads of the drawn cells, placed on hierarchical node names."""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "benches" / "wire_loads.spice"
EXTRACTED = ROOT / "build" / "extracted"
# Drawn levels whose wiring between cells comes from their own extraction
LEVELS = ("sapt_biquad_a", "sapt_biquad_b", "saptrimlowpass")
RAILS = {"vdd", "vss"}

# Estimated wire loads inside the drawn families, by subcircuit
# A drawn cell carries no ideal element, so its estimates live here and apply only while the cell is a schematic.
WIRE_LOADS = {
    "sapt_cap_unit": [("bottom", lambda params: 12.37e-18 * (params["side"] + 0.28) ** 2
                       + 40.99e-18 * 4 * (params["side"] + 0.28))],
    "sapt_cap_array": [("top", lambda params: 20e-15)],
    "sapt_cap_array_damped": [("top", lambda params: 20e-15)],
    "sapt_cap_array_n4": [("top", lambda params: 20e-15)],
    "sapt_ota_core": [("inn", lambda params: 15e-15), ("inp", lambda params: 15e-15),
                      ("dp", lambda params: 20e-15), ("dn", lambda params: 20e-15)],
    "sapt_cmfb_sense": [("vg", lambda params: 90e-15), ("vc", lambda params: 30e-15)],
    "sapt_input_rc": [("outp", lambda params: 7e-15), ("outn", lambda params: 7e-15)],
    "sapt_comp_bias_core": [("vp", lambda params: 35e-15)],
    "sapt_bias": [("pg", lambda params: 50e-15), ("pc", lambda params: 50e-15)],
    "sapt_vcm_ref_core": [("vref", lambda params: 20e-15)],
    "sapt_vcm_ref_amp": [("pg", lambda params: 20e-15)],
}

PARAMETER = re.compile(r"^(\w+)=\{?([^{}\s]+)\}?$")
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractionError(ValueError):
    pass


def farads(text):
    """A capacitance written with or without an SPI suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise ExtractionError(f"unreadable capacitance {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def net_capacitance(text):
    """Total parasitic capacitance on each net of a flat extracted netlist."""
    totals = {}
    lines = [line for line in text.splitlines() if CAPACITOR.match(line)]
    if ".subckt" not in text.lower():
        raise ExtractionError("no subcircuit in the extracted netlist")
    for line in lines:
        first, second, value = CAPACITOR.match(line).groups()
        for net in (first.lower(), second.lower()):
            totals[net] = totals.get(net, 0.0) + farads(value)
    return totals


def interconnect_loads(cells, level, level_text, leaf_texts):
    """Wiring capacitance of each net between a level's cells, and of each port's net out to the level's edge: the
    level's extraction less its cells' own."""
    totals = net_capacitance(level_text)
    shared = {}
    for name, nodes, subcircuit, _ in cells[level]["instances"]:
        if subcircuit not in leaf_texts:
            raise ExtractionError(f"{level}: no extraction of {subcircuit} ({name})")
        own = net_capacitance(leaf_texts[subcircuit])
        for port, net in zip(cells[subcircuit]["ports"], nodes):
            shared.setdefault(net, []).append(own.get(port, 0.0))
    loads = {}
    for net, parts in shared.items():
        if net in RAILS or (len(parts) < 2 and net not in cells[level]["ports"]):
            continue
        if net not in totals:
            raise ExtractionError(f"{level}: net {net} is missing from the extraction")
        loads[net] = max(totals[net] - sum(parts), 0.0)
    return loads


def level_loads(cells, folder=EXTRACTED):
    """Wire loads of every drawn level, read from the extractions in folder."""
    loads = {}
    for level in LEVELS:
        path = folder / f"{level}.spice"
        if not path.exists():
            raise ExtractionError(f"{path} is missing: run make layout")
        leaves = {cell for _, _, cell, _ in cells[level]["instances"]}
        leaf_texts = {}
        for leaf in leaves:
            leaf_path = folder / f"{leaf}.spice"
            if not leaf_path.exists():
                raise ExtractionError(f"{leaf_path} is missing: run make layout")
            leaf_texts[leaf] = leaf_path.read_text()
        values = interconnect_loads(cells, level, path.read_text(), leaf_texts)
        loads[level] = [(net, lambda params, value=value: value) for net, value in sorted(values.items())]
    return loads


def parse_subcircuits(text):
    """Ports, default parameters and subcircuit instances of every .subckt in a netlist."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(PARAMETER.match(word).groups() for word in words[2:] if PARAMETER.match(word))
            current = cells[words[1]] = {"ports": ports, "defaults": defaults, "instances": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(PARAMETER.match(word).groups() for word in words[1:] if PARAMETER.match(word))
            current["instances"].append((words[0].lower(), nodes[:-1], nodes[-1], params))
    return cells


def wire_load_lines(cells, top="saptrimlowpass", path="xdut", top_nets=None, extracted=(), levels=None):
    """Capacitors to ground for every wire load under the top instance, on hierarchical node names.

    Cells named in extracted run from their own extraction, so nothing is added below them."""
    lines = []

    def visit(cell, prefix, nets):
        body = cells[cell]
        params = {name: float(value) for name, value in body["defaults"].items()}
        params.update(nets.pop("__params__", {}))
        # a cell without the estimate's net, such as a reduced top cell, takes none
        own = set(body["ports"]) | {node for _, nodes, _, _ in body["instances"] for node in nodes}
        for node, value in WIRE_LOADS.get(cell, []) + (levels or {}).get(cell, []):
            if node not in own:
                continue
            net = nets.get(node, f"{prefix}.{node}")
            lines.append(f"cw_{prefix.replace('.', '_')}_{node} {net} 0 {value(params):.4g}")
        for name, nodes, subcircuit, values in body["instances"]:
            if subcircuit not in cells or subcircuit in extracted:
                continue
            child = cells[subcircuit]
            mapping = {port: nets.get(node, f"{prefix}.{node}") for port, node in zip(child["ports"], nodes)}
            mapping["__params__"] = {key: float(value) for key, value in values.items()
                                     if re.fullmatch(r"[-+0-9.eE]+", value)}
            visit(subcircuit, f"{prefix}.{name}", mapping)

    nets = dict(zip(cells[top]["ports"], top_nets or cells[top]["ports"]))
    visit(top, path, nets)
    return lines


def extracted_cells(config=ROOT / "signoff" / "saptrimlowpass.toml"):
    """Cells that the sign-off configuration simulates from their layout."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    return {cell["name"] for cell in settings.get("cell", []) if cell.get("layout")}


def bench_file():
    """Text of the bench-only wire-load file for the macro under the bench ports."""
    text = "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.spice")))
    ports = (ROOT / "benches" / "ports.spice").read_text()
    dut = next(line.split()[1:-1] for line in ports.splitlines() if line.startswith("xdut "))
    cells = parse_subcircuits(text)
    lines = ["* Wire loads of drawn cells that run as schematics, and the extracted wiring between the cells of each",
             "* drawn level",
             "* Generated by trim/wire_loads.py from spice/, signoff/saptrimlowpass.toml and build/extracted/",
             "* (make layout); do not edit"]
    lines += wire_load_lines(cells, top_nets=dut, extracted=extracted_cells(), levels=level_loads(cells))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    OUTPUT.write_text(bench_file())
    print(f"wrote {OUTPUT.relative_to(ROOT)}", file=sys.stderr)
