import re
from collections import Counter

import pytest

from conftest import ROOT
from ebhvdetgen import blockinputs, netcount
from ebhvdetgen.blockinputs import StaleBlock
from ebhvdetgen.netcount import NetlistError

CASES = ROOT / "tests" / "cases" / "block"
# The cases hold shiftreg16 as first routed, so they stay valid as the block grows.
WRITTEN = CASES / "written.v"
ROUTED = CASES / "routed.v"

# ROUTED VARIANTS
# Each is routed.v with these edits: a resizer's clock buffer, an extra inverter, a lost flip-flop,
# tie outputs replaced by constants, and a lost closing bracket.
VARIANTS = {
    "buffer": [(" wire tie_hi;\n", " wire clknet_0_clk;\n wire tie_hi;\n"),
               (" ebhv_inv_1 u_clk_root (.A(clk),",
                " ebhv_buf_2 clkbuf_0_clk (.A(clk),\n    .X(clknet_0_clk));\n ebhv_inv_1 u_clk_root (.A(clknet_0_clk),")],
    "extra_inv": [(" wire tie_hi;\n", " wire clk_extra;\n wire tie_hi;\n"),
                  (" ebhv_tie_1 u_tie (", " ebhv_inv_1 u_clk_extra (.A(clk_b),\n    .Y(clk_extra));\n ebhv_tie_1 u_tie (")],
    "lost_bit": [(" ebhv_detff_cfi_1 u_bit15 (.CLK(\\clk_leaf[3] ),\n    .D(q[14]),\n    .Q(q[15]));\n", "")],
    "no_tie": [(" wire tie_hi;\n wire tie_lo;\n", ""),
               (" ebhv_tie_1 u_tie (.HI(tie_hi),\n    .LO(tie_lo));\n", ""),
               ("(.A(tie_lo),", "(.A(1'b0),"), ("(.A(tie_hi),", "(.A(1'b1),")],
    "garbled": [("    .Q(q[7]));", "    .Q(q[7])")],
}
# Edits that keep every count: clock and spare-cell wiring, unconnected pins, bus bits written plainly
# and power pins on the instances.
WIRING = {
    "bit4_on_leaf0": [(" u_bit4 (.CLK(\\clk_leaf[1] ),", " u_bit4 (.CLK(\\clk_leaf[0] ),")],
    "bit7_on_clk_b": [(" u_bit7 (.CLK(\\clk_leaf[1] ),", " u_bit7 (.CLK(clk_b),")],
    "leaf3_from_clk": [(" u_clk_leaf3 (.A(clk_b),", " u_clk_leaf3 (.A(clk),")],
    "spare_on_tie_hi": [(" u_spare_inv0 (.A(tie_lo),", " u_spare_inv0 (.A(tie_hi),")],
    "spare_open": [(".Y(\\spare_y[0] ));", ".Y());")],
    "spare_pin_left_out": [("(.A(tie_lo),\n    .Y(\\spare_y[0] ));", "(.A(tie_lo));")],
    "plain_bus": [(" wire \\clk_leaf[0] ;\n wire \\clk_leaf[1] ;\n wire \\clk_leaf[2] ;\n wire \\clk_leaf[3] ;\n",
                   " wire [3:0] clk_leaf;\n")]
                 + [(f"\\clk_leaf[{bit}] )", f"clk_leaf[{bit}])") for bit in range(4) for _ in range(5)],
    "power_pins": [(" u_tie (.HI(tie_hi),", " u_tie (.VDD(VDD),\n    .VSS(VSS),\n    .HI(tie_hi),")],
}


def variant(name, folder, edits=VARIANTS):
    text = ROUTED.read_text()
    for old, new in edits[name]:
        assert old in text, f"edit {old!r} of variant {name} does not apply to {ROUTED.name}"
        text = text.replace(old, new, 1)
    path = folder / f"routed_{name}.v"
    path.write_text(text)
    return path



def edited_routed(folder, old, new):
    text = ROUTED.read_text()
    assert old in text, f"{old!r} is not in {ROUTED.name}"
    path = folder / "6_final.v"
    path.write_text(text.replace(old, new, 1))
    return path

def test_written_and_routed_cases_agree_apart_from_taps_and_fills():
    written, routed = netcount.count(WRITTEN), netcount.count(ROUTED)
    assert written == {"ebhv_detff_cfi_1": 16, "ebhv_inv_1": 7, "ebhv_tie_1": 1}
    assert routed == written + Counter(ebhv_tap_1=8, ebhv_fill_1=3, ebhv_fill_4=3)
    assert netcount.disagreements(written, routed) == []
    netcount.compare(WRITTEN, ROUTED)


@pytest.mark.parametrize("case, line", [
    ("extra_inv", "ebhv_inv_1: 7 written, 8 routed"),
    ("lost_bit", "ebhv_detff_cfi_1: 16 written, 15 routed"),
    ("buffer", "ebhv_buf_2: 0 written, 1 routed (only routed)"),
    ("no_tie", "ebhv_tie_1: 1 written, 0 routed (only written)"),
])
def test_unequal_counts_are_reported(case, line, tmp_path):
    path = variant(case, tmp_path)
    assert netcount.disagreements(netcount.count(WRITTEN), netcount.count(path)) == [line]
    with pytest.raises(NetlistError, match="disagrees with"):
        netcount.compare(WRITTEN, path)


def test_counts_are_compared_in_both_directions(tmp_path):
    written, routed = netcount.count(WRITTEN), netcount.count(ROUTED)
    swapped = netcount.disagreements(netcount.count(variant("lost_bit", tmp_path)), routed)
    assert swapped == ["ebhv_detff_cfi_1: 15 written, 16 routed"]
    assert netcount.disagreements(routed + Counter(ebhv_tie_1=1), written) == ["ebhv_tie_1: 2 written, 1 routed"]
    assert netcount.disagreements({"ebhv_inv_1": 7}, {"ebhv_inv_1": 6}) == ["ebhv_inv_1: 7 written, 6 routed"]


def test_taps_and_fills_are_left_out_only_when_named():
    written, routed = netcount.count(WRITTEN), netcount.count(ROUTED)
    assert netcount.disagreements(written, routed, ignore=("ebhv_tap_1",)) == [
        "ebhv_fill_1: 0 written, 3 routed (only routed)", "ebhv_fill_4: 0 written, 3 routed (only routed)"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="6_final.v: netlist not found"):
        netcount.count(tmp_path / "6_final.v")
    with pytest.raises(NetlistError, match="netlist not found"):
        netcount.compare(WRITTEN, tmp_path / "6_final.v")


def test_garbled_case_names_its_line(tmp_path):
    with pytest.raises(NetlistError, match=r"routed_garbled.v:61: unbalanced brackets in ebhv_detff_cfi_1 u_bit7"):
        netcount.count(variant("garbled", tmp_path))


@pytest.mark.parametrize("old, new, message", [
    (" ebhv_tie_1 u_tie (", " ebhv_tie_1 (", "ebhv_tie_1 without an instance name"),
    (" ebhv_tie_1 u_tie (", " ebhv_tie_1 u_tie[1:0] (", "instance array of ebhv_tie_1"),
    (" wire tie_hi;\n", " ebhv_tie_1 u_tie2;\n wire tie_hi;\n", "ebhv_tie_1 u_tie2 without a connection list"),
    (" ebhv_tie_1 u_tie (", " ebhv_tie_1 #(1) u_tie (", "with parameters"),
    (".LO(tie_lo));", ".LO(tie_lo);", "unbalanced brackets"),
    (".LO(tie_lo));", ".LO(tie_lo)) u_tie2;", "'u_tie2' after ebhv_tie_1 u_tie"),
    (".LO(tie_lo));", ".LO(tie_lo), .HI);", "garbled connections of ebhv_tie_1 u_tie"),
    (".LO(tie_lo));", ".LO(tie_lo tie_hi));", "garbled connections of ebhv_tie_1 u_tie"),
    (" wire tie_hi;\n", " wire tie_hi\n", "garbled wire declaration"),
    (" wire tie_hi;\n", " wire [1:] tie_hi;\n", "garbled range in wire"),
    (" wire tie_hi;\n", " assign tie_hi = ;\n", "garbled assign"),
    (" wire tie_hi;\n", " always @(clk) tie_hi = 1;\n", "cannot read '@"),
    (" wire tie_hi;\n", " reg tie_hi;\n", "'reg' does not open a cell instance"),
    (" wire tie_hi;\n", "`ifdef SPARE\n wire tie_hi;\n`endif\n", "directive '`ifdef SPARE' not supported"),
    ("    VDD);\n", "    VDD)\n", "garbled header of module shiftreg16"),
    ("endmodule\n", "", "module not closed by endmodule"),
    ("endmodule\n", "endmodule\nmodule spare;\nendmodule\n", "2 modules, expected one flat module"),
    ("module shiftreg16", "wire x;\nmodule shiftreg16", "'wire' outside a module"),
])
def test_garbled_line_fails(old, new, message, tmp_path):
    with pytest.raises(NetlistError, match=re.escape(message)):
        netcount.count(edited_routed(tmp_path, old, new))


def test_module_without_cells_fails(tmp_path):
    path = tmp_path / "6_final.v"
    path.write_text("module shiftreg16 (clk);\n input clk;\nendmodule\n")
    with pytest.raises(NetlistError, match="no cell instances"):
        netcount.count(path)


def test_real_block_holds_sixteen_flip_flops():
    assert netcount.count(ROOT / "blocks" / "shiftreg16" / "shiftreg16.v")["ebhv_detff_cfi_1"] == 16


# CONNECTION MAP

def test_written_and_routed_cases_are_wired_alike():
    written, routed = netcount.connections(WRITTEN), netcount.connections(ROUTED)
    assert written["u_bit4"] == ("ebhv_detff_cfi_1", {"CLK": "clk_leaf[1]", "D": "q[3]", "Q": "q[4]"})
    assert routed["u_spare_inv1"] == ("ebhv_inv_1", {"A": "tie_hi", "Y": "spare_y[1]"})
    assert routed["TAP_TAPCELL_ROW_0_0"] == ("ebhv_tap_1", {})
    assert len(written) == 24 and len(routed) == 24 + 14
    assert netcount.connection_disagreements(written, routed) == []
    netcount.compare_connections(WRITTEN, ROUTED)


@pytest.mark.parametrize("case, line", [
    ("bit4_on_leaf0", "u_bit4 CLK: clk_leaf[1] written, clk_leaf[0] routed"),
    ("bit7_on_clk_b", "u_bit7 CLK: clk_leaf[1] written, clk_b routed"),
    ("leaf3_from_clk", "u_clk_leaf3 A: clk_b written, clk routed"),
    ("spare_on_tie_hi", "u_spare_inv0 A: tie_lo written, tie_hi routed"),
    ("spare_open", "u_spare_inv0 Y: spare_y[0] written, unconnected routed"),
    ("spare_pin_left_out", "u_spare_inv0 Y: spare_y[0] written, unconnected routed"),
])
def test_rewired_pin_is_reported(case, line, tmp_path):
    path = variant(case, tmp_path, WIRING)
    assert netcount.count(path) == netcount.count(ROUTED)
    assert netcount.connection_disagreements(netcount.connections(WRITTEN), netcount.connections(path)) == [line]
    with pytest.raises(NetlistError, match=re.escape(f"is wired differently from {WRITTEN}:\n{line}")):
        netcount.compare_connections(WRITTEN, path)


def test_unconnected_pin_is_reported_in_both_directions(tmp_path):
    routed, opened = netcount.connections(ROUTED), netcount.connections(variant("spare_open", tmp_path, WIRING))
    assert netcount.connection_disagreements(opened, routed) == [
        "u_spare_inv0 Y: unconnected written, spare_y[0] routed"]
    assert opened["u_spare_inv0"][1]["Y"] is None


def test_escaped_and_plain_bus_bits_are_the_same_net(tmp_path):
    plain = variant("plain_bus", tmp_path, WIRING)
    assert "\\clk_leaf" not in plain.read_text()
    assert netcount.connections(plain) == netcount.connections(ROUTED)
    netcount.compare_connections(WRITTEN, plain)


def test_power_pins_are_left_out_only_when_named(tmp_path):
    path = variant("power_pins", tmp_path, WIRING)
    netcount.compare_connections(WRITTEN, path)
    assert netcount.connection_disagreements(netcount.connections(WRITTEN), netcount.connections(path),
                                             ignore_pins=()) == ["u_tie VDD: unconnected written, VDD routed",
                                                                 "u_tie VSS: unconnected written, VSS routed"]


def test_instances_and_cells_are_compared():
    written, routed = netcount.connections(WRITTEN), netcount.connections(ROUTED)
    lost = {name: entry for name, entry in routed.items() if name != "u_bit15"}
    assert netcount.connection_disagreements(written, lost) == ["u_bit15: ebhv_detff_cfi_1 only written"]
    assert netcount.connection_disagreements(lost, written) == ["u_bit15: ebhv_detff_cfi_1 only routed"]
    resized = dict(routed, u_clk_root=("ebhv_inv_2", routed["u_clk_root"][1]))
    assert netcount.connection_disagreements(written, resized) == ["u_clk_root: ebhv_inv_1 written, ebhv_inv_2 routed"]
    assert netcount.connection_disagreements(written, routed, ignore=("ebhv_tap_1",))[:1] == \
        ["FILLER_0_12: ebhv_fill_4 only routed"]


def test_missing_or_garbled_netlist_has_no_connection_map(tmp_path):
    with pytest.raises(NetlistError, match="6_final.v: netlist not found"):
        netcount.connections(tmp_path / "6_final.v")
    with pytest.raises(NetlistError, match="netlist not found"):
        netcount.compare_connections(WRITTEN, tmp_path / "6_final.v")
    with pytest.raises(NetlistError, match=r"routed_garbled.v:61: unbalanced brackets in ebhv_detff_cfi_1 u_bit7"):
        netcount.connections(variant("garbled", tmp_path))


@pytest.mark.parametrize("old, new, message", [
    (" wire tie_hi;\n", " wire [3:0] clk_leaf;\n wire tie_hi;\n",
     "net \\clk_leaf[0] and bit 0 of bus clk_leaf both read as clk_leaf[0]"),
    (" wire tie_hi;\n", " wire tie_hi;\n wire [1:0] tie_hi;\n", "tie_hi declared again with another range"),
    (" wire tie_hi;\n", " wire [4'd3:0] tie_hi;\n", "is not [n:m] in decimal"),
    (" wire tie_hi;\n", " wire tie_hi;\n assign tie_hi = tie_lo;\n", "assign joins two nets"),
    (".HI(tie_hi),\n    .LO(tie_lo));", "tie_hi, tie_lo);", "ebhv_tie_1 u_tie is connected by position"),
    (".HI(tie_hi),\n    .LO(tie_lo));", ".HI(tie_hi),\n    .HI(tie_lo));", "pin HI of u_tie connected twice"),
    (" u_tie (.HI(tie_hi),", " u_tie (.HI(tie_up),", "u_tie HI is connected to tie_up, which is not declared"),
    (" u_bit0 (.CLK(\\clk_leaf[0] ),", " u_bit0 (.CLK(clk_b[0]),", "u_bit0 CLK is connected to clk_b[0], outside"),
    (".D(q[14]),", ".D(q[16]),", "u_bit15 D is connected to q[16], outside its declaration"),
    (".D(q[14]),", ".D(q),", "u_bit15 D is connected to the whole bus q"),
    (".D(q[14]),", ".D(q[14:13]),", "u_bit15 D is connected to 'q [ 14 : 13 ]', not to one net"),
    (".D(q[14]),", ".D({q[14]}),", "u_bit15 D is connected to '{ q [ 14 ] }', not to one net"),
    (" ebhv_tie_1 u_tie (", " ebhv_tie_1 u_bit0 (", "instance u_bit0 appears twice"),
])
def test_connection_that_cannot_be_mapped_fails(old, new, message, tmp_path):
    with pytest.raises(NetlistError, match=re.escape(message)):
        netcount.connections(edited_routed(tmp_path, old, new))


# BLOCK INPUTS

def block_tree(root):
    """A tree with one file for every input pattern, and its record."""
    for pattern in blockinputs.INPUTS:
        path = root / pattern.replace("*", "ebhv_x")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"{pattern}\n")
    blockinputs.write(root)
    return root


def test_unchanged_inputs_pass(tmp_path):
    root = block_tree(tmp_path)
    blockinputs.check(root)
    lines = (root / blockinputs.RECORD).read_text().splitlines()
    assert len(lines) == len(blockinputs.INPUTS)
    assert lines[0].endswith("  blocks/shiftreg16/def2gds.py")


@pytest.mark.parametrize("change, message", [
    (lambda root: (root / "blocks/shiftreg16/ebhv_x.v").write_text("swapped D\n"),
     "blocks/shiftreg16/ebhv_x.v: changed since build/block was made"),
    (lambda root: (root / "build/lib/ebhv_x.lib").unlink(),
     "build/lib/ebhv_x.lib: missing since build/block was made"),
    (lambda root: (root / "build/lef/ebhv_y.lef").write_text("new cell\n"),
     "build/lef/ebhv_y.lef: not recorded when build/block was made"),
    (lambda root: (root / blockinputs.RECORD).unlink(), "no record of the block inputs"),
    (lambda root: (root / blockinputs.RECORD).write_text(""), "no files recorded"),
    (lambda root: (root / blockinputs.RECORD).write_text("0123 lef/ebhv_site.lef\n"), "inputs.sha256:1: cannot read"),
    (lambda root: (root / blockinputs.RECORD).write_text((root / blockinputs.RECORD).read_text() * 2),
     "recorded twice"),
])
def test_stale_block_fails(change, message, tmp_path):
    root = block_tree(tmp_path)
    change(root)
    with pytest.raises(StaleBlock, match=re.escape(message)):
        blockinputs.check(root)


def test_input_pattern_without_files_fails(tmp_path):
    root = block_tree(tmp_path)
    (root / "platform/ebhv/ebhv_x.tcl").unlink()
    with pytest.raises(StaleBlock, match=r"platform/ebhv/\*.tcl: no input file of the block"):
        blockinputs.inputs(root)
    with pytest.raises(StaleBlock, match="platform/ebhv/ebhv_x.tcl: missing since"):
        blockinputs.check(root)


# ROUTED BLOCK
# build/block/6_final.v is written by `make block`, and these tests fail until it has been run with the
# inputs as they are now.
def test_routed_block_holds_the_written_cells():
    blockinputs.check()
    netcount.compare(ROOT / "blocks" / "shiftreg16" / "shiftreg16.v", ROOT / "build" / "block" / "6_final.v")


def test_routed_block_keeps_the_written_connections():
    blockinputs.check()
    netcount.compare_connections(ROOT / "blocks" / "shiftreg16" / "shiftreg16.v",
                                 ROOT / "build" / "block" / "6_final.v")
