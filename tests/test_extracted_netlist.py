"""Reduced netlists of drawn cells."""

import re
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ["sapt_ota_13", "sapt_ota_13_13", "sapt_ota_13_24", "sapt_ota_13_10", "sapt_cmfb_13", "sapt_cmfb_36",
         "sapt_cmfb_50", "sapt_cap_array", "sapt_cap_array_damped", "sapt_cap_array_n4", "sapt_bias",
         "sapt_comp_bias", "sapt_switch_driver", "sapt_vcm_ref"]
sys.path.insert(0, str(ROOT / "tools"))

from extracted_netlist import NetlistError, reduce  # noqa: E402

CELL = """* small cell, extracted
.subckt pair vdd vss inp out
X0 out inp tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.2 ps=1.5 w=1 l=0.5
X1 tail inp out vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.4 ps=2.5 w=1 l=0.5
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X3 out inp tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.2 ps=1.5 w=2 l=0.5
X4 out vss sky130_fd_pr__cap_mim_m3_1 w=7.56 l=7.56
C0 out vss 3f
C1 out inp 0.4f
C2 inp out 0.2f
C3 out vss 6.82f
C4 tail inp 2f
.ends
"""


def test_fingers_merge_and_dummies_drop():
    _, devices, _, summary = reduce(CELL)
    assert summary["dummies"] == 1
    mosfets = [device for device in devices if "fet" in device[1]]
    assert len(mosfets) == 2
    merged = next(params for _, _, params in mosfets if params["w"] == "1")
    # the second finger runs the other way, so its source area counts as the first finger's drain area
    assert merged["m"] == "2" and merged["mult"] == "2"
    assert float(merged["ad"]) == pytest.approx(0.35) and float(merged["as"]) == pytest.approx(0.15)
    wide = next(params for _, _, params in mosfets if params["w"] == "2")
    assert "m" not in wide


def test_small_coupling_folds_and_mim_shadow_goes():
    _, _, capacitors, summary = reduce(CELL)
    # 0.6 fF between inp and out folds to ground at both ends, 4.82 fF leaves the MIM's plates
    assert ("inp", "out") not in capacitors and ("out", "inp") not in capacitors
    assert summary["folded_ff"] == pytest.approx(0.6)
    assert summary["removed_ff"] == pytest.approx(4.82)
    assert capacitors[("out", "vss")] == pytest.approx((3 + 6.82 - 4.82 + 0.6) * 1e-15)
    assert capacitors[("inp", "vss")] == pytest.approx(0.6e-15)
    assert capacitors[("inp", "tail")] == pytest.approx(2e-15)


def test_a_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        reduce(CELL.replace("3f", "three"))
    with pytest.raises(NetlistError):
        reduce(CELL.replace("w=7.56 l=7.56", "w=5 l=5"))
    with pytest.raises(NetlistError):
        reduce(CELL.replace("C3 out vss 6.82f", "C3 out vss 1f"))
    with pytest.raises(NetlistError):
        reduce(CELL.replace(".ends", ""))


def read_subcircuits(text):
    """Each subcircuit's default parameters and instance lines."""
    subcircuits = {}
    for header, body in re.findall(r"^\.subckt\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I):
        words = header.split()
        defaults = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
        lines = [line.split(" $ ")[0].split() for line in body.splitlines() if line.strip() and line[0] in "xX"]
        subcircuits[words[0].lower()] = (defaults, lines)
    return subcircuits


def evaluate(value, scope):
    value = value.strip("{}")
    return float(eval(value, {}, scope)) if re.search(r"[a-z]", value, re.I) else float(value)


def kit_devices(subcircuits, cell, multiplier=1, values=None):
    """Kit MOSFETs under a cell: {(model, w, l): total mult}, with m and mult checked equal."""
    defaults, lines = subcircuits[cell]
    scope = {key: evaluate(value, {}) for key, value in defaults.items()}
    scope.update(values or {})
    totals = Counter()
    for words in lines:
        params = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
        model = [word for word in words if "=" not in word][-1].lower()
        count = int(params.get("m", 1))
        if model in subcircuits:
            inner = {key: evaluate(value, scope) for key, value in params.items() if key != "m"}
            totals.update(kit_devices(subcircuits, model, multiplier * count, inner))
        elif re.fullmatch(r"sky130_fd_pr__[np]fet\w*", model):
            assert int(params.get("mult", 1)) == count, f"{cell}: {' '.join(words)} has m other than mult"
            size = (model, round(evaluate(params["w"], scope), 4), round(evaluate(params["l"], scope), 4))
            totals[size] += multiplier * count
    return totals


@pytest.mark.parametrize("cell", DRAWN)
def test_reduced_cells_draw_the_schematic_mismatch(cell):
    # each kit device takes one draw scaled by 1/sqrt(l w mult): equal totals of mult per size give equal spread
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make layout"
    schematic = "\n".join(source.read_text() for source in sorted((ROOT / "spice").glob("*.spice")))
    reduced = path.read_text()
    assert kit_devices(read_subcircuits(reduced), cell) == kit_devices(read_subcircuits(schematic), cell)
    # the extraction adds capacitors only, so no element can move an operating point
    elements = {line[0].lower() for line in reduced.splitlines() if line and line[0] not in "*.+"}
    assert elements <= {"x", "c"}
