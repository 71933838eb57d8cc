"""Netlist reading for the loop, headroom and model benches."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from benches.netlist_text import (NetlistError, flatten, open_gates, reach, read_subcircuits,  # noqa: E402
                                  split_element, statements)
from model.blocks import device_groups, group_of, noise_path  # noqa: E402
from ota_headroom import tails  # noqa: E402
from trim.ngspice_shared import SimulationError  # noqa: E402

# a transconductor in miniature: a pair with tails, one diode leg and one copy leg a side
SCHEMATIC = """* miniature transconductor
.subckt leg vdd vss g c d
XR vdd s vss sky130_fd_pr__res_high_po w=0.69 l=71 $ source resistor
XMC x g s vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.6
XMK d c x vdd sky130_fd_pr__pfet_01v8_lvt W=12
+ L=1
.ends leg
.subckt core vdd vss inp inn ib dp dn c
XMTP sp ib tp vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2
XRTP tp vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XMTN sn ib tn vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2
XRTN tn vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XMP dp inp sp vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5
XMN dn inn sn vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5
XLP vdd vss dp c dp leg
XLN vdd vss dn c dn leg
.ends core
.subckt sapt_ota_13 vdd vss inp inn ib o1p o1n
XC vdd vss inp inn ib dp dn c core
XAP vdd vss dp c o1p leg
XAN vdd vss dn c o1n leg
.ends sapt_ota_13
"""

# the same cell flat, as an extraction names it: renumbered devices, drain and source swapped on one tail
EXTRACTED = """.subckt sapt_ota_13 vdd vss inp inn ib o1p o1n
X7 xc_tp ib xc_sp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
X3 xc_sn ib xc_tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
X1 dp inp xc_sp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X2 dn inn xc_sn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X4 net_1 dp net_2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6
X5 net_1 c o1p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1
X6 vdd net_2 vss sky130_fd_pr__res_high_po_0p69 l=71
X8 net_3 dn net_4 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6
X9 o1n c net_3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1
X10 net_4 vdd vss sky130_fd_pr__res_high_po_0p69 l=71
C0 o1p o1n 4.4e-15
C1 xc_sp vss 2e-14
.ends
"""

# a CMFB in miniature: the sense drives vg, the sink's gates sit on it
CMFB = """.subckt sense vdd vss np vg
XMA vg np vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2
XCF np vg sky130_fd_pr__cap_mim_m3_1 W=14 L=14
.ends
.subckt sink vss np vg
XMS np vg vss vss sky130_fd_pr__nfet_01v8 W=4 L=2
.ends
.subckt mixed vss np vg
XMS np vg vss vss sky130_fd_pr__nfet_01v8 W=4 L=2
C1 vg vss 1f
.ends
.subckt cmfb vdd vss np
xsense vdd vss np vg sense
xsink vss np vg sink
.ends
.subckt cmfb_mixed vdd vss np
xsense vdd vss np vg sense
xsink vss np vg mixed
.ends
.subckt cmfb_flat vdd vss np
X1 vg np vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2
X2 np vg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
C3 vg np 2e-14
.ends
"""


def test_statements_join_continuations_and_drop_comments():
    print("reading logical lines")
    assert statements("* title\nXA a b $ note\n+ c\n\nR1 a 0 1k ; end") == ["xa a b c", "r1 a 0 1k"]


def test_a_leading_continuation_fails():
    with pytest.raises(NetlistError, match="continuation"):
        statements("+ a b\nR1 a 0 1")


def test_subcircuits_are_read_with_ports_and_parameters():
    print("reading the miniature transconductor")
    cells = read_subcircuits(SCHEMATIC + ".subckt p a b params: w=2\nR1 a b {w}\n.ends")
    assert sorted(cells) == ["core", "leg", "p", "sapt_ota_13"]
    assert cells["leg"].ports == ["vdd", "vss", "g", "c", "d"]
    assert cells["leg"].lines[-1].endswith("w=12 l=1")
    assert cells["p"].ports == ["a", "b"] and cells["p"].parameters == ["w=2"]


def test_a_repeated_identical_subcircuit_is_kept_once():
    assert list(read_subcircuits(CMFB + CMFB)) == list(read_subcircuits(CMFB))


@pytest.mark.parametrize("garbled, reason", [
    (".subckt a x\nR1 x 0 1\n", "no .ends"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "opens inside"),
    ("R1 x 0 1\n.ends\n", "without a .subckt"),
    (".subckt a x\nR1 x 0 1\n.ends\n.subckt a x\nR1 x 0 2\n.ends\n", "defined twice"),
])
def test_garbled_subcircuits_fail(garbled, reason):
    print(f"garbled netlist, expecting: {reason}")
    with pytest.raises(NetlistError, match=reason):
        read_subcircuits(garbled)


@pytest.mark.parametrize("line", ["q1 c b e npn", "r1 a", "x1 sub"])
def test_unreadable_element_lines_fail(line):
    with pytest.raises(NetlistError):
        split_element(line)


def test_flatten_names_devices_and_nets_as_ngspice_does():
    print("flattening the miniature transconductor")
    elements = {element.path: element for element in flatten(read_subcircuits(SCHEMATIC), "sapt_ota_13")}
    assert len(elements) == 18
    assert elements["xc.xmtp"].nodes == ["xc.sp", "ib", "xc.tp", "vss"]
    assert elements["xap.xmk"].nodes == ["o1p", "c", "xap.x", "vdd"]
    assert elements["xc.xlp.xr"].channel() == ("vdd", "xc.xlp.s")
    assert elements["xc.xmp"].is_mosfet and not elements["xc.xrtp"].is_mosfet


@pytest.mark.parametrize("garbled, reason", [
    (".subckt t a\nxa a b leaf\n.ends\n.subckt leaf p\nR1 p 0 1\n.ends\n", "nodes for the 1 ports"),
    (".subckt t a\nxa a missing_cell\n.ends\n", "neither in the netlist nor a kit device"),
    (".subckt t a\nxm a b a sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "3 terminals"),
])
def test_garbled_hierarchy_fails(garbled, reason):
    with pytest.raises(NetlistError, match=reason):
        flatten(read_subcircuits(garbled), "t")


def test_reach_follows_a_leg_to_the_rail_and_stops_there():
    print("following the copy legs from the outputs")
    cells = read_subcircuits(SCHEMATIC)
    elements = flatten(cells, "sapt_ota_13")
    legs = reach(elements, {"o1p"}, cells["sapt_ota_13"].ports)
    assert sorted(element.path for element in legs) == ["xap.xmc", "xap.xmk", "xap.xr"]
    flat = read_subcircuits(EXTRACTED)
    legs = reach(flatten(flat, "sapt_ota_13"), {"o1n"}, flat["sapt_ota_13"].ports)
    assert sorted(element.path for element in legs) == ["x10", "x8", "x9"]


def test_tails_are_found_by_wiring_in_either_form():
    print("finding the tails on the schematic and on the flat cell")
    found = tails(flatten(read_subcircuits(SCHEMATIC), "sapt_ota_13"))
    assert [(element.path, source, rail) for element, source, rail in found] == [
        ("xc.xmtp", "xc.sp", "xc.tp"), ("xc.xmtn", "xc.sn", "xc.tn")]
    found = tails(flatten(read_subcircuits(EXTRACTED), "sapt_ota_13"))
    assert [(element.path, source, rail) for element, source, rail in found] == [
        ("x7", "xc_sp", "xc_tp"), ("x3", "xc_sn", "xc_tn")]


def test_a_cell_without_tails_fails():
    garbled = EXTRACTED.replace(" ib xc_", " nb xc_")
    with pytest.raises(NetlistError, match="no tail transistor"):
        tails(flatten(read_subcircuits(garbled), "sapt_ota_13"))


def test_the_project_transconductor_has_one_tail_a_side():
    cells = read_subcircuits((ROOT / "spice" / "sapt_ota.spice").read_text())
    found = tails(flatten(cells, "sapt_ota_13"))
    assert [element.path for element, _, _ in found] == ["xc.xmtp", "xc.xmtn"]


def test_open_gates_moves_a_sink_whole():
    print("opening the miniature CMFB at its sink gates")
    text = open_gates(read_subcircuits(CMFB), "cmfb", "vg", "cmfb_open", "lx", ["vprobe lx vg dc 0"])
    assert text.splitlines() == [".subckt cmfb_open vdd vss np", "xsense vdd vss np vg sense",
                                 "xsink vss np lx sink", "vprobe lx vg dc 0", ".ends cmfb_open"]


def test_open_gates_copies_a_child_that_mixes_gates_and_wiring():
    opened = read_subcircuits(open_gates(read_subcircuits(CMFB), "cmfb_mixed", "vg", "cmfb_open", "lx", as_port=True))
    assert opened["cmfb_open"].ports == ["vdd", "vss", "np", "lx"]
    assert opened["cmfb_open"].lines[1] == "xsink vss np vg lx mixed_open_vg"
    assert opened["mixed_open_vg"].lines == ["xms np vg_gates vss vss sky130_fd_pr__nfet_01v8 w=4 l=2", "c1 vg vss 1f"]


def test_open_gates_on_a_flat_cell_leaves_wiring_on_the_driver():
    opened = read_subcircuits(open_gates(read_subcircuits(CMFB), "cmfb_flat", "vg", "cmfb_open", "lx"))
    assert opened["cmfb_open"].lines == ["x1 vg np vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2",
                                         "x2 np lx vss vss sky130_fd_pr__nfet_01v8 w=4 l=2", "c3 vg np 2e-14"]


@pytest.mark.parametrize("cell, net, reason", [
    ("sink", "vg", "nothing but gates"), ("sink", "vss", "no transistor gate"), ("nokit_cell", "vg", "no subcircuit")])
def test_open_gates_fails_where_no_loop_opens(cell, net, reason):
    with pytest.raises(NetlistError, match=reason):
        open_gates(read_subcircuits(CMFB), cell, net, "opened", "lx")


def test_every_project_cmfb_opens_at_its_sink():
    cells = read_subcircuits((ROOT / "spice" / "sapt_cmfb.spice").read_text())
    for variant, fingers in (("sapt_cmfb_13", 13), ("sapt_cmfb_36", 36), ("sapt_cmfb_50", 50)):
        print(f"opening {variant}")
        opened = read_subcircuits(open_gates(cells, variant, "vg", "opened", "lx"))["opened"]
        assert opened.lines[1].split() == ["xsink", "vss", "np", "nn", "lx", "vc", f"sapt_cmfb_sink_{fingers}"]


def test_noise_vectors_name_their_devices():
    print("reading device paths from noise vectors")
    assert noise_path("onoise.m.xgin.x0.msky130_fd_pr__pfet_01v8_lvt") == "xgin.x0.msky130_fd_pr__pfet_01v8_lvt"
    assert noise_path("onoise_r.xa1.x207.x0.rbody") == "xa1.x207.x0.rbody"
    assert noise_path("onoise_rsrcp") == "rsrcp"
    with pytest.raises(SimulationError):
        noise_path("inoise_spectrum")


def test_noise_groups_follow_the_schematic_legs():
    print("grouping the schematic transconductors' devices")
    groups = device_groups(None)
    counts = {}
    for owner in groups.values():
        counts[owner] = counts.get(owner, 0) + 1
    # three devices a leg, both sides
    assert counts[("a1", "o2")] == 24 * 2 * 3
    assert counts[("b1", "o2")] == 10 * 2 * 3
    assert counts[("gin", "o1")] == 13 * 2 * 3
    assert group_of("xa1.xbp7.xmk.msky130_fd_pr__pfet_01v8_lvt", groups) == ("a1", "o2")
    assert group_of("xa1.xc.xmtp.msky130_fd_pr__nfet_01v8_lvt", groups) == ("a1", "core")
    assert group_of("xbias.xm1.msky130_fd_pr__nfet_01v8_lvt", groups) is None
