"""Checks on the schematic netlists that the benches rely on."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^X\S+\s.*\bsky130_fd_pr__[np]fet\w*\s(?P<params>.*)$", re.I)


def mosfet_lines():
    for path in sorted((ROOT / "spice").glob("*.spice")):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            match = DEVICE.match(line.split(" $ ")[0])
            if match:
                yield path.name, number, match.group("params")


def test_the_schematics_hold_mosfets():
    assert sum(1 for _ in mosfet_lines()) > 100


def test_every_schematic_mosfet_is_one_finger():
    """The trimmed benches load in ngspice's HSPICE mode, which bins a device with nf > 1 otherwise than the
    default mode of the plain decks; with nf = 1 everywhere both modes simulate the same circuit."""
    wrong = [(name, number) for name, number, params in mosfet_lines()
             if not re.search(r"\bnf=1\b", params, re.I)]
    assert wrong == []


def test_copies_by_m_carry_the_kit_mult():
    """m copies share one mismatch draw, so the kit's mult must scale its mismatch term by the same count."""
    wrong = []
    for name, number, params in mosfet_lines():
        m = re.search(r"\bm=(\d+)", params)
        mult = re.search(r"\bmult=(\d+)", params)
        if (m and m.group(1) != "1") or mult:
            if not (m and mult and m.group(1) == mult.group(1)):
                wrong.append((name, number))
    assert wrong == []
