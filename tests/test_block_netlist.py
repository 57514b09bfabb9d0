import re
from collections import Counter

import pytest

from conftest import ROOT
from ebhvdetgen import netcount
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


def variant(name, folder):
    text = ROUTED.read_text()
    for old, new in VARIANTS[name]:
        assert old in text, f"edit {old!r} of variant {name} does not apply to {ROUTED.name}"
        text = text.replace(old, new, 1)
    path = folder / f"routed_{name}.v"
    path.write_text(text)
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
    text = ROUTED.read_text()
    assert old in text
    path = tmp_path / "6_final.v"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(NetlistError, match=re.escape(message)):
        netcount.count(path)


def test_module_without_cells_fails(tmp_path):
    path = tmp_path / "6_final.v"
    path.write_text("module shiftreg16 (clk);\n input clk;\nendmodule\n")
    with pytest.raises(NetlistError, match="no cell instances"):
        netcount.count(path)


def test_real_block_holds_sixteen_flip_flops():
    assert netcount.count(ROOT / "blocks" / "shiftreg16" / "shiftreg16.v")["ebhv_detff_cfi_1"] == 16


# ROUTED BLOCK
# build/block/6_final.v is written by `make block`, and this test fails until that has been run.
def test_routed_block_holds_the_written_cells():
    netcount.compare(ROOT / "blocks" / "shiftreg16" / "shiftreg16.v", ROOT / "build" / "block" / "6_final.v")
