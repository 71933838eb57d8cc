"""Schematic cell files with the drawn cells swapped for their extracted netlists."""

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "saptrimlowpass.toml"
SUBCKT = re.compile(r"^\.subckt\s+(\S+)[^\n]*\n.*?^\.ends\b[^\n]*(\n|$)", re.M | re.S | re.I)
INCLUDE = re.compile(r"^(\.include\s+)(\S+/spice/\w+\.spice)\s*$", re.M | re.I)


class DrawnError(ValueError):
    pass


def extracted_netlists(config=CONFIG):
    """Each drawn cell of the sign-off configuration with the netlist that it simulates."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    netlists = {}
    for cell in settings.get("cell", []):
        if not cell.get("layout"):
            continue
        path = ROOT / cell.get("extracted", f"build/extracted/{cell['name']}.spice")
        if not path.is_file():
            raise DrawnError(f"{path} is missing: run make layout")
        netlists[cell["name"].lower()] = path
    if not netlists:
        raise DrawnError(f"{config} names no drawn cell")
    return netlists


def swap(text, netlists):
    """The text without the drawn cells' subcircuits, followed by the extracted netlists of those it held."""
    held = [match.group(1).lower() for match in SUBCKT.finditer(text)]
    kept = SUBCKT.sub(lambda match: "" if match.group(1).lower() in netlists else match.group(0), text)
    swapped = [name for name in held if name in netlists]
    return kept + "".join("\n" + netlists[name].read_text() for name in swapped), swapped


def library(paths, target, netlists=None):
    """One file of every given cell file with the drawn cells swapped in, written to target."""
    netlists = netlists or extracted_netlists()
    text, swapped = swap("\n".join(Path(path).read_text() for path in paths), netlists)
    missing = sorted(set(netlists) - set(swapped))
    if missing:
        raise DrawnError(f"no schematic of {', '.join(missing)} in the cell files")
    Path(target).write_text(text)
    return target


def swap_includes(deck, folder, netlists=None):
    """A deck whose includes of spice/ read copies in folder with the drawn cells swapped in."""
    netlists = netlists or extracted_netlists()

    def copy(match):
        source = Path(match.group(2))
        text, _ = swap(source.read_text(), netlists)
        target = Path(folder) / f"drawn_{source.name}"
        target.write_text(text)
        return f"{match.group(1)}{target}"

    deck = INCLUDE.sub(copy, deck)

    # name inner nets of drawn instances as the flat extraction does (xa.xc.sp becomes xa.xc_sp)
    for instance in drawn_instances(deck, netlists):
        deck = re.sub(rf"(?<![\w.]){re.escape(instance)}\.([\w.]+)",
                      lambda match: f"{instance}.{match.group(1).replace('.', '_')}", deck, flags=re.I)
    return deck


def drawn_instances(deck, netlists):
    """Top-level instances of drawn cells in a deck."""
    instances = []
    for line in deck.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 2 and words[0][0] in "xX" and words[-1].lower() in netlists:
            instances.append(words[0])
    return instances
