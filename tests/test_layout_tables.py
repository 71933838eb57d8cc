"""Layout tables of doc/layout.rst."""

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
sys.path.insert(0, str(ROOT / "tools"))

from layout_tables import (LayoutTableError, array_figures, bus_lines, check_array_sizes, cmfb_sizes,  # noqa: E402
                           instance_pins, layer_box, leg_orders, mim_pitch, placements, read_extraction,
                           read_gds, read_mim_model, replace_blocks, tcl_variables)

UNIT_FF = 2.00 * 7.535 ** 2 + 0.19 * 2 * (2 * 7.535)


def write_gds(path, build):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = build(layout)
    layout.write(str(path))
    return top


def box(layout, cell, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(kdb.DBox(left, bottom, right, top))


def named(layout, name):
    return layout.properties_id([[61, name]])


# Extracted netlists

def test_net_totals_add_every_coupling_once_and_drop_self_coupling():
    extraction = read_extraction((CASES / "pair.spice").read_text(), "pair")
    assert extraction.ports == ["vdd", "vss", "inp", "out"]
    assert extraction.total("out") * 1e15 == pytest.approx(3.6)
    assert extraction.total("inp") * 1e15 == pytest.approx(2.6)
    assert extraction.total("tail") * 1e15 == pytest.approx(4.5)
    assert extraction.total("vss") * 1e15 == pytest.approx(5.5)
    assert extraction.total("vdd") == 0
    assert extraction.between("inp", "out") == extraction.between("out", "inp")
    assert extraction.between("out", "inp") * 1e15 == pytest.approx(0.6)


def test_a_garbled_or_misnamed_extraction_fails():
    with pytest.raises(LayoutTableError, match="unreadable"):
        read_extraction((CASES / "garbled.spice").read_text(), "pair")
    with pytest.raises(LayoutTableError, match="not other"):
        read_extraction((CASES / "pair.spice").read_text(), "other")
    with pytest.raises(LayoutTableError, match="no capacitor"):
        read_extraction(".subckt bare a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 w=7 l=7\n.ends bare\n", "bare")


def test_the_kit_model_gives_the_unit_capacitance():
    model = read_mim_model(CASES / "kit")
    assert model.capacitance(7.56, 7.56) * 1e15 == pytest.approx(UNIT_FF, rel=1e-9)
    assert UNIT_FF == pytest.approx(119.279, abs=1e-3)


def test_a_kit_without_its_files_fails(tmp_path):
    with pytest.raises(LayoutTableError, match="missing"):
        read_mim_model(tmp_path / "nokit")


def array_text(coupling_ff):
    """An extracted array of 31 bit units and two base units, with the given plate coupling by gate line."""
    lines = [".subckt array top vss vp b0 b1 b2 b3 b4"]
    units = [("vp", 0), ("vp", 1)] + [(f"b{bit}", index) for bit in range(5) for index in range(2 ** bit)]
    for number, (gate, index) in enumerate(units):
        plate = f"plate_{gate}_{index}"
        lines.append(f"XM{number} top {plate} sky130_fd_pr__cap_mim_m3_1 l=7.56 w=7.56")
        lines.append(f"XS{number} {plate} {gate} vss vss sky130_fd_pr__nfet_01v8 ad=0.1 as=0.1 pd=1 ps=1 "
                     "w=0.5 l=2.29")
        lines.append(f"CP{number} top {plate} {coupling_ff[gate]}f")
        lines.append(f"CV{number} {plate} vss 2f")
    lines += ["XD top top sky130_fd_pr__cap_mim_m3_1 l=7.56 w=7.56", "C0 top vss 50f", "C1 top b0 3f",
              "C2 b0 b1 70f", "C3 b3 b4 75f", ".ends array"]
    return "\n".join(lines) + "\n"


def test_array_figures_group_the_plates_by_their_switch():
    coupling = {"vp": 5, "b0": 5, "b1": 5, "b2": 5, "b3": 5, "b4": 6}
    figures = array_figures(read_extraction(array_text(coupling), "array"), read_mim_model(CASES / "kit"))
    assert len(figures["units"]) == 33
    assert {gate: group["count"] for gate, group in figures["groups"].items()} == \
        {"vp": 2, "b0": 1, "b1": 2, "b2": 4, "b3": 8, "b4": 16}
    assert figures["rest"] == pytest.approx({"vss": 50e-15, "b0": 3e-15})
    assert figures["units"][0]["total"] * 1e15 == pytest.approx(7)
    assert sorted(figures["neighbour_lines"]) == pytest.approx([0, 0, 70e-15, 75e-15])
    assert min(figures["excess"]) == pytest.approx(5 / UNIT_FF)
    assert max(figures["excess"]) == pytest.approx(6 / UNIT_FF)

    # b4 is heavier by 1 fF a unit, which every bit's share of the five bits sees
    bits = [2 ** bit * (UNIT_FF + 5) for bit in range(4)] + [16 * (UNIT_FF + 6)]
    share = sum(bits) / 31
    assert figures["binary"] == pytest.approx(max(abs(value / (2 ** bit * share) - 1)
                                                  for bit, value in enumerate(bits)))
    assert figures["binary"] > 0.004


def test_an_array_with_a_wrong_bit_weight_fails():
    text = array_text({gate: 5 for gate in ["vp", "b0", "b1", "b2", "b3", "b4"]})
    text = text.replace("plate_b2_3 b2 vss", "plate_b2_3 b3 vss")
    with pytest.raises(LayoutTableError, match="b2 switches 3 units"):
        array_figures(read_extraction(text, "array"), read_mim_model(CASES / "kit"))


def test_array_sizes_must_match_the_script():
    figures = array_figures(read_extraction(array_text({gate: 5 for gate in ["vp", "b0", "b1", "b2", "b3", "b4"]}),
                                            "array"), read_mim_model(CASES / "kit"))
    sizes = {"unit_side": "7.56", "base_units": "2", "damped_base_units": "1", "switch_width": "0.5",
             "switch_length": "2.29", "n4_base_units": "1", "n4_switch_length": "2.55", "n4_part_side": "6.5",
             "n4_part_switch_length": "3.41"}
    check_array_sizes("sapt_cap_array", figures, sizes)
    with pytest.raises(LayoutTableError, match="run make layout"):
        check_array_sizes("sapt_cap_array", figures, dict(sizes, switch_length="2.55"))
    with pytest.raises(LayoutTableError, match="run make layout"):
        check_array_sizes("sapt_cap_array", figures, dict(sizes, base_units="4"))
    with pytest.raises(LayoutTableError, match="run make layout"):
        check_array_sizes("sapt_cap_array_n4", figures, sizes)


# GDS

def small_level(layout):
    leaf = layout.create_cell("leaf")
    box(layout, leaf, (68, 20), 0, 0, 10, 5)
    top = layout.create_cell("level")
    top.insert(kdb.DCellInstArray(leaf.cell_index(), kdb.DTrans(kdb.DTrans.R0, 0, 0)), named(layout, "xa"))
    top.insert(kdb.DCellInstArray(leaf.cell_index(), kdb.DTrans(kdb.DTrans.M0, 20, 10)), named(layout, "xb"))
    top.insert(kdb.DCellInstArray(leaf.cell_index(), kdb.DTrans(kdb.DTrans.R180, 50, 5)), named(layout, "xc"))
    return top


def test_placements_give_names_orientations_and_extents(tmp_path):
    write_gds(tmp_path / "level.gds", small_level)
    drawn = read_gds(tmp_path / "level.gds", "level")
    assert drawn.size() == pytest.approx((50, 10))
    found = [(place["name"], place["cell"], place["orientation"], tuple(round(value, 3) for value in (
        place["box"].left, place["box"].bottom, place["box"].right, place["box"].top))) for place in placements(drawn)]
    assert found == [("xa", "leaf", "as drawn", (0, 0, 10, 5)),
                     ("xb", "leaf", "upside down", (20, 5, 30, 10)),
                     ("xc", "leaf", "rotated by 180 degrees", (40, 0, 50, 5))]
    assert layer_box(drawn, "met1").top == pytest.approx(10)
    with pytest.raises(LayoutTableError, match="no met5"):
        layer_box(drawn, "met5")


def test_an_unnamed_instance_fails(tmp_path):
    def level(layout):
        leaf = layout.create_cell("leaf")
        box(layout, leaf, (68, 20), 0, 0, 1, 1)
        top = layout.create_cell("level")
        top.insert(kdb.DCellInstArray(leaf.cell_index(), kdb.DTrans()))
        return top

    write_gds(tmp_path / "level.gds", level)
    with pytest.raises(LayoutTableError, match="has no name"):
        placements(read_gds(tmp_path / "level.gds", "level"))


def test_a_missing_garbled_or_misnamed_gds_fails(tmp_path):
    with pytest.raises(LayoutTableError, match="missing"):
        read_gds(tmp_path / "level.gds", "level")
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x00\x03" + bytes(range(200)))
    with pytest.raises(LayoutTableError, match="not a readable GDS"):
        read_gds(tmp_path / "garbled.gds", "level")
    write_gds(tmp_path / "level.gds", small_level)
    with pytest.raises(LayoutTableError, match="not other"):
        read_gds(tmp_path / "level.gds", "other")


def test_the_tile_pitch_comes_from_the_unit_mims(tmp_path):
    def array(layout):
        unit = layout.create_cell("sky130_fd_pr__cap_mim_m3_1_UNIT")
        part = layout.create_cell("sky130_fd_pr__cap_mim_m3_1_PART")
        box(layout, unit, (89, 44), 0, 0, 7.96, 7.96)
        box(layout, part, (89, 44), 0, 0, 6.9, 6.9)
        top = layout.create_cell("array")
        for row in range(3):
            for column in range(2):
                origin = kdb.DVector(0.6 + column * 10.62, row * 14.71)
                top.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(origin)))
        top.insert(kdb.DCellInstArray(part.cell_index(), kdb.DTrans(kdb.DVector(1.13, 30.0))))
        return top

    write_gds(tmp_path / "array.gds", array)
    assert mim_pitch(read_gds(tmp_path / "array.gds", "array")) == pytest.approx((10.62, 14.71))


def bus_level(label_positions):
    def level(layout):
        top = layout.create_cell("level")
        for index in range(7):
            box(layout, top, (72, 20), 0, 10 + 4 * index - 0.8, 100, 10 + 4 * index + 0.8)
        box(layout, top, (72, 20), 50, 0, 51.6, 40)
        for name, y in label_positions:
            top.shapes(layout.layer(72, 5)).insert(kdb.DText(name, kdb.DTrans(kdb.DVector(5, y))))
        return top
    return level


def test_bus_lines_are_named_from_the_bottom(tmp_path):
    write_gds(tmp_path / "level.gds", bus_level([("n2n", 26), ("n2p", 30)]))
    lines = bus_lines(read_gds(tmp_path / "level.gds", "level"))
    assert [name for name, _ in lines] == ["vss shield", "n1n", "n1p", "vss shield", "n2n", "n2p", "vss shield"]
    assert [round(line.center().y, 3) for _, line in lines] == [10, 14, 18, 22, 26, 30, 34]


def test_a_label_on_the_wrong_bus_line_fails(tmp_path):
    write_gds(tmp_path / "level.gds", bus_level([("n2n", 30), ("n2p", 26)]))
    with pytest.raises(LayoutTableError, match="n2n is not on"):
        bus_lines(read_gds(tmp_path / "level.gds", "level"))


# Sizes from the scripts and schematics

def test_script_sizes_are_read_as_written():
    text = "set unit_side 7.56\nset base_units 19\nset plate $unit_side\n"
    assert tcl_variables(text, ["unit_side", "base_units"]) == {"unit_side": "7.56", "base_units": "19"}
    with pytest.raises(LayoutTableError, match="found 0"):
        tcl_variables(text, ["switch_length"])
    with pytest.raises(LayoutTableError, match="found 2"):
        tcl_variables(text + "set unit_side 7.0\n", ["unit_side"])
    with pytest.raises(LayoutTableError, match="not a number"):
        tcl_variables(text, ["plate"])


def test_leg_orders_run_the_script_procedure():
    orders = leg_orders((CASES / "legs.tcl").read_text(), ["small", "large"])
    assert orders == {"small": {"slots": "DAA", "counts": {"D": 1, "A": 2}},
                      "large": {"slots": "DAABB", "counts": {"D": 1, "A": 2, "B": 2}}}
    with pytest.raises(LayoutTableError, match="no variant"):
        leg_orders((CASES / "legs.tcl").read_text(), ["other"])


def test_a_failing_leg_procedure_fails():
    text = (CASES / "legs.tcl").read_text().replace("incr slot\n", "incr slot\n            error broken\n")
    with pytest.raises(LayoutTableError, match="broken"):
        leg_orders(text, ["small"])


CMFB = """.subckt sapt_cmfb_sense vdd vss np nn vref ib vg vc rdeg=16
XRA1_1 a b vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA1_2 b c vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA2_1 a b vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB1_1 a b vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB2_1 a b vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRP1_1 vdd a vss sky130_fd_pr__res_high_po w=0.69 l=156.86 $ comment
XRP2_1 vdd a vss sky130_fd_pr__res_high_po w=0.69 l=156.86
XRR_1 a vss vss sky130_fd_pr__res_high_po w=0.69 l=109.33
.ends sapt_cmfb_sense
.subckt sapt_cmfb_finger vss out vg vc
XRS s vss vss sky130_fd_pr__res_high_po w=0.69 l=164.56
.ends sapt_cmfb_finger
.subckt sapt_cmfb_7 vdd vss np nn vref ib
xsense vdd vss np nn vref ib vg vc sapt_cmfb_sense rdeg=320 $ note
xsink vss np nn vg vc sapt_cmfb_sink_7
.ends sapt_cmfb_7
"""


def test_cmfb_sizes_are_read_as_the_script_reads_them():
    sizes = cmfb_sizes(CMFB, ["sapt_cmfb_7"])
    assert sizes["cells"] == {"sapt_cmfb_7": {"rdeg": 320.0, "fingers": 7}}
    assert sizes["sink"] == "164.56"
    assert [len(sizes["chains"][chain]) for chain in ("RA1", "RA2", "RP1", "RR")] == [2, 1, 1, 1]
    assert sizes["chains"]["RP1"] == ["156.86"]
    with pytest.raises(LayoutTableError, match="no subcircuit sapt_cmfb_9"):
        cmfb_sizes(CMFB, ["sapt_cmfb_9"])
    with pytest.raises(LayoutTableError, match="XRS"):
        cmfb_sizes(CMFB.replace("XRS", "XRT"), ["sapt_cmfb_7"])


def test_level_nets_map_to_leaf_pins():
    text = ".subckt level a b vss\nx1 a b vss leaf\nx2 b a vss leaf\n.ends level\n"
    pins = instance_pins(text, "level", {"leaf": ["in", "out", "vss"]})
    assert pins["a"] == [("x1", "leaf", "in"), ("x2", "leaf", "out")]
    assert pins["vss"] == [("x1", "leaf", "vss"), ("x2", "leaf", "vss")]
    with pytest.raises(LayoutTableError, match="joins 2 nets"):
        instance_pins(".subckt level a b\nx1 a b leaf\n.ends level\n", "level", {"leaf": ["in", "out", "vss"]})
    with pytest.raises(LayoutTableError, match="not drawn"):
        instance_pins(text, "level", {"other": ["in", "out", "vss"]})


# Replacement between the markers

def test_blocks_replace_only_the_lines_between_their_markers():
    text = (CASES / "doc.rst").read_text()
    result = replace_blocks(text, {"sizes": ["new table"], "note": ["A new sentence."]})
    assert "stale" not in result and "An old sentence." not in result
    assert result.count("new table") == 1 and result.count("A new sentence.") == 1
    assert "Text between the blocks stays as it is." in result and result.endswith("The last line stays too.\n")
    lines = result.splitlines()
    start = lines.index(".. generated by tools/layout_tables.py: sizes")
    assert lines[start:start + 5] == [".. generated by tools/layout_tables.py: sizes", "", "new table", "",
                                      ".. end of sizes"]
    assert replace_blocks(result, {"sizes": ["new table"], "note": ["A new sentence."]}) == result


def test_a_missing_or_unknown_marker_fails():
    text = (CASES / "doc.rst").read_text()
    with pytest.raises(LayoutTableError, match="no marker for extra"):
        replace_blocks(text, {"sizes": [], "note": [], "extra": []})
    with pytest.raises(LayoutTableError, match="no known block: note"):
        replace_blocks(text, {"sizes": []})
    with pytest.raises(LayoutTableError, match="found 0"):
        replace_blocks(text.replace(".. end of note", ""), {"sizes": [], "note": []})
    with pytest.raises(LayoutTableError, match="appears twice"):
        replace_blocks(text + ".. generated by tools/layout_tables.py: note\n", {"sizes": [], "note": []})
    nested = text.replace(".. end of sizes\n", "").replace("The last line", ".. end of sizes\nThe last line")
    with pytest.raises(LayoutTableError, match="sizes holds the marker of note"):
        replace_blocks(nested, {"sizes": [], "note": []})


def test_the_check_fails_without_a_build(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "layout_tables.py"), "--check",
                             "--build", str(tmp_path), "--kit", str(CASES / "kit")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "missing: run make layout" in result.stderr
