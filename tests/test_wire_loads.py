"""Wire loads placed on hierarchical node names."""

import pytest

from trim.wire_loads import (OUTPUT, ExtractionError, bench_file, interconnect_loads, level_loads,
                             parse_subcircuits, wire_load_lines)

SCHEMATIC = """
.subckt sapt_cap_unit top g vss side=8.885
XC top bottom sky130_fd_pr__cap_mim_m3_1 W={side} L={side} $ unit
XM bottom g vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1.45
.ends
.subckt sapt_cap_array top vss vp b0
Xbase0 top vp vss sapt_cap_unit
Xpart top b0 vss sapt_cap_unit side=4
.ends
.subckt level n1 vss vp
xc1 n1 vss vp vss sapt_cap_array
.ends
.subckt saptrimlowpass in vss vp
xa in vss vp level
.ends
"""

EXTRACTED = """
.subckt sapt_cap_array top vss vp b0
XC0 top a0 sky130_fd_pr__cap_mim_m3_1 W=8 L=8
C0 top vss 3f
.ends
""" + SCHEMATIC.split(".subckt sapt_cap_array")[1].split(".ends", 1)[1]


def bottom_load(side):
    return 12.37e-18 * (side + 0.28) ** 2 + 40.99e-18 * 4 * (side + 0.28)


def test_loads_follow_ports_up_to_the_bench_nets():
    lines = wire_load_lines(parse_subcircuits(SCHEMATIC), top_nets=["src", "0", "bias"])
    nodes = {line.split()[1]: float(line.split()[3]) for line in lines}
    assert nodes["src"] == pytest.approx(20e-15)
    assert nodes["xdut.xa.xc1.xbase0.bottom"] == pytest.approx(bottom_load(8.885), rel=1e-3)
    assert nodes["xdut.xa.xc1.xpart.bottom"] == pytest.approx(bottom_load(4), rel=1e-3)
    assert len(lines) == 3


def test_an_extracted_cell_keeps_only_its_own_parasitics():
    assert wire_load_lines(parse_subcircuits(EXTRACTED), top_nets=["src", "0", "bias"],
                           extracted={"sapt_cap_array"}) == []


def test_committed_wire_loads_are_current():
    assert OUTPUT.read_text() == bench_file(), "run python3 -m trim.wire_loads"


def test_a_missing_top_cell_fails():
    with pytest.raises(KeyError):
        wire_load_lines(parse_subcircuits(SCHEMATIC), top="nokit_top")


LEVEL = """
.subckt leaf a b vss
XM a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
.ends
.subckt level n1 n2 vss
x1 n1 mid vss leaf
x2 mid n2 vss leaf
.ends
"""

LEAF_EXTRACTED = """.subckt leaf a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 a vss 2f
C1 b vss 3f
C2 a b 0.5f
.ends
"""

LEVEL_EXTRACTED = """.subckt level n1 n2 vss
X0 n1 mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X1 mid n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 n1 vss 2f
C1 mid vss 16.5f
C2 n1 mid 0.5f
C3 mid n2 0.5f
C4 n2 vss 3f
.ends
"""


def test_level_wiring_is_its_extraction_less_its_cells_own():
    loads = interconnect_loads(parse_subcircuits(LEVEL), "level", LEVEL_EXTRACTED, {"leaf": LEAF_EXTRACTED})
    # the net between the two cells carries wiring: 17.5 fF on mid, less 3.5 and 2.5 fF of the cells; the ports'
    # nets carry none beyond their cells' own
    assert set(loads) == {"mid", "n1", "n2"}
    assert loads["mid"] == pytest.approx(11.5e-15)
    assert loads["n1"] == pytest.approx(0.0, abs=1e-20)
    assert loads["n2"] == pytest.approx(0.0, abs=1e-20)


def test_a_ports_wire_to_the_levels_edge_counts():
    extracted = LEVEL_EXTRACTED.replace("C4 n2 vss 3f", "C4 n2 vss 3f\nC5 n1 vss 4f")
    loads = interconnect_loads(parse_subcircuits(LEVEL), "level", extracted, {"leaf": LEAF_EXTRACTED})
    assert loads["n1"] == pytest.approx(4e-15)
    assert "vss" not in loads


def test_a_garbled_extraction_fails():
    with pytest.raises(ExtractionError):
        interconnect_loads(parse_subcircuits(LEVEL), "level", LEVEL_EXTRACTED.replace("16.5f", "sixteen"),
                           {"leaf": LEAF_EXTRACTED})
    with pytest.raises(ExtractionError):
        interconnect_loads(parse_subcircuits(LEVEL), "level", LEVEL_EXTRACTED.replace("mid", "other"),
                           {"leaf": LEAF_EXTRACTED})


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(ExtractionError):
        level_loads(parse_subcircuits(SCHEMATIC.replace("level", "sapt_biquad_a")), folder=tmp_path)
