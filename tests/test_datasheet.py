import dataclasses
import struct
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT
from ebhvdetgen import datasheet, liberty
from ebhvdetgen.celltable import Cell
from ebhvdetgen.spice import Corner
from test_verilog import drop_group

CORNERS = [Corner("typ_3p30V_27C", "tt", 3.3, 27.0), Corner("slow_3p00V_125C", "ss", 3.0, 125.0)]
SLEWS = [0.01, 0.05, 0.25, 1.0, 3.0]        # ns, middle 250 ps
LOADS = [0.001, 0.004, 0.03, 0.06, 0.15]    # pF, middle 30 fF
TEMPLATES = {
    "delay_5x5": ("input_net_transition", "total_output_net_capacitance", SLEWS, LOADS, "lu_table_template"),
    "energy_5x5": ("input_transition_time", "total_output_net_capacitance", SLEWS, LOADS, "power_lut_template"),
}
INV = Cell("ebhv_inv_1", "logic", ["A"], ["Y"], {"Y": "!A"}, "auto", "", ROOT / "cells" / "ebhv_inv_1.cdl")
TAP = Cell("ebhv_tap_1", "tap", [], [], {}, "fallback", "no transistor", ROOT / "cells" / "ebhv_tap_1.cdl")
FILL = Cell("ebhv_fill_4", "fill", [], [], {}, "fallback", "no transistor", ROOT / "cells" / "ebhv_fill_4.cdl")
FLIPFLOP = Cell("ebhv_detff_cfi_1", "flipflop", ["CLK", "D"], ["Q"], {"Q": "IQ"}, "auto", "",
                ROOT / "cells" / "ebhv_detff_cfi_1.cdl", clock="CLK", next_state="D", dont_use=True)
FIXTURES = [ROOT / "tests" / "cases" / "verilog" / "ebhv_typ_3p30V_27C.lib",
            ROOT / "tests" / "cases" / "datasheet" / "ebhv_slow_3p00V_125C.lib"]

# BASE VALUES: the middle point is base + 0.022, scaled by the corner
BASES = {"cell_rise": 0.1, "cell_fall": 0.2, "rise_transition": 0.3, "fall_transition": 0.4,
         "rise_power": 0.05, "fall_power": 0.001}


def table(template, base, scale):
    values = [[(base + 0.01 * row + 0.001 * column) * scale for column in range(5)] for row in range(5)]
    return liberty.Table(template, SLEWS, LOADS, values)


def library(corner, scale):
    delays = {name: table("delay_5x5", BASES[name], scale)
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    timing = liberty.Timing("A", "combinational", delays, timing_sense="negative_unate")
    power = liberty.Power("A", {name: table("energy_5x5", BASES[name], scale)
                                for name in ("rise_power", "fall_power")})
    inv = liberty.Cell("ebhv_inv_1", 9.6768, 0.547 * scale, states=[("!A", 0.363), ("A", 0.731)], pins=[
        liberty.Pin("A", "input", capacitance=0.00506 * scale),
        liberty.Pin("Y", "output", function="!A", timing=[timing], power=[power])])
    tap = liberty.Cell("ebhv_tap_1", 4.8384, 0.0)
    fill = liberty.Cell("ebhv_fill_4", 9.6768, 0.0)
    thresholds = {"delay_pct": 50, "slew_low_pct": 20, "slew_high_pct": 80}
    return liberty.Library(f"ebhv_{corner.name}", corner, thresholds, TEMPLATES, [inv, tap, fill])


@pytest.fixture
def views(tmp_path):
    libs = tmp_path / "lib"
    liberty.write_corners([library(corner, scale) for corner, scale in zip(CORNERS, (1, 2))], CORNERS, libs)
    for name, width in (("ebhv_inv_1", 1.92), ("ebhv_tap_1", 0.96), ("ebhv_fill_4", 1.92)):
        (tmp_path / f"{name}.lef").write_text(f"MACRO {name}\n  CLASS CORE ;\n  SIZE {width} BY 5.04 ;\n"
                                              f"  SITE ebhvSite ;\nEND {name}\n\nEND LIBRARY\n")
    return tmp_path


def page(cell, folder, picture=False):
    path = datasheet.write(cell, CORNERS, folder / "lib", folder / f"{cell.name}.lef", folder / f"{cell.name}.gds",
                           "lclayout", "make at 1a2b3c4", folder / "out", picture=picture)
    return path.read_text()


def rows(text):
    """Cells of the characterisation table by corner and column heading."""
    table = [line for line in text.split("## Characterisation")[1].splitlines() if line.startswith("|")]
    header = [word.strip() for word in table[0].strip("|").split("|")]
    found = {}
    for line in table[2:]:
        words = [word.strip() for word in line.strip("|").split("|")]
        found[words[0]] = dict(zip(header, words))
    return found


def test_figures_are_the_middle_point_in_page_units(views):
    found = datasheet.figures(INV, CORNERS, views / "lib")
    typical, slow = (corner.name for corner in CORNERS)
    assert found[typical, "input_slew_ps", ""] == pytest.approx(250)
    assert found[typical, "load_ff", ""] == pytest.approx(30)
    assert found[typical, "delay_rise_ps", "A-Y"] == pytest.approx(122)
    assert found[typical, "delay_fall_ps", "A-Y"] == pytest.approx(222)
    assert found[typical, "slew_rise_ps", "A-Y"] == pytest.approx(322)
    assert found[typical, "energy_rise_fj", "A-Y"] == pytest.approx(72)
    assert found[typical, "energy_fall_fj", "A-Y"] == pytest.approx(23)
    assert found[typical, "capacitance_ff", "A"] == pytest.approx(5.06)
    assert found[slow, "delay_fall_ps", "A-Y"] == pytest.approx(444)
    assert found[slow, "leakage_pw", ""] == pytest.approx(1.094)

    text = page(INV, views)
    printed = rows(text)
    assert printed[typical]["A to Y rise delay (ps)"] == "122"
    assert printed[typical]["A to Y fall delay (ps)"] == "222"
    assert printed[slow]["A to Y fall output slew (ps)"] == "844"
    assert printed[typical]["A to Y rise energy (fJ)"] == "72.0"
    assert printed[slow]["A capacitance (fF)"] == "10.1"
    assert printed[typical]["Leakage (pW)"] == "0.547"
    assert "input slew of 250 ps and an output load of 30 fF" in text
    assert "make at 1a2b3c4" in text and "ebhv_slow_3p00V_125C.lib" in text
    assert "| A | input |  | 5.06 |" in text


def test_missing_corner_file_fails(views):
    (views / "lib" / "ebhv_slow_3p00V_125C.lib").unlink()
    with pytest.raises(datasheet.DatasheetError, match="slow_3p00V_125C"):
        page(INV, views)


def test_missing_table_fails(views):
    path = views / "lib" / "ebhv_typ_3p30V_27C.lib"
    path.write_text(path.read_text().replace("cell_fall (delay_5x5)", "cell_gone (delay_5x5)"))
    with pytest.raises(datasheet.DatasheetError, match="cell_fall"):
        datasheet.figures(INV, CORNERS, views / "lib")


def test_missing_cell_fails(views):
    other = Cell("ebhv_buf_1", "logic", ["A"], ["Y"], {"Y": "A"}, "auto", "", Path("ebhv_buf_1.cdl"))
    with pytest.raises(datasheet.DatasheetError, match="ebhv_buf_1"):
        datasheet.figures(other, CORNERS, views / "lib")


def test_tap_page_has_leakage_only(views):
    text = page(TAP, views)
    assert "delay" not in text.lower() and "energy" not in text.lower()
    assert rows(text)["slow_3p00V_125C"] == {"Corner": "slow_3p00V_125C", "Leakage (pW)": "0"}
    assert "2 sites of 0.48 um" in text and "no signal pins" in text


def test_fill_page_says_what_it_carries(views):
    text = page(FILL, views)
    assert "delay" not in text.lower() and "energy" not in text.lower()
    assert rows(text)["slow_3p00V_125C"] == {"Corner": "slow_3p00V_125C", "Leakage (pW)": "0"}
    assert "4 sites of 0.48 um" in text and "no device" in text and "no signal pins" in text


def test_picture_is_small(views):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ebhv_inv_1")
    top.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, 1.92, 5.04))
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, -0.3, 1.92, 0.3))
    layout.write(str(views / "ebhv_inv_1.gds"))

    text = page(INV, views, picture=True)
    assert "![ebhv_inv_1 layout](ebhv_inv_1.png)" in text
    data = (views / "out" / "ebhv_inv_1.png").read_bytes()
    width, height = struct.unpack(">II", data[16:24])
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and max(width, height) == 600 and len(data) < 100_000


# FLIP-FLOP

AREA = "    area : 62.8992;\n"
DONT_USE = "    dont_use : true;\n"


@pytest.fixture
def flipflop_views(tmp_path):
    (tmp_path / "lib").mkdir()
    for fixture in FIXTURES:
        (tmp_path / "lib" / fixture.name).write_text(fixture.read_text().replace(AREA, AREA + DONT_USE))
    (tmp_path / "ebhv_detff_cfi_1.lef").write_text("MACRO ebhv_detff_cfi_1\n  CLASS CORE ;\n  SIZE 12.48 BY 5.04 ;\n"
                                                  "  SITE ebhvSite ;\nEND ebhv_detff_cfi_1\n\nEND LIBRARY\n")
    return tmp_path


def edit(folder, corner, change):
    path = folder / "lib" / f"ebhv_{corner}.lib"
    path.write_text(change(path.read_text()))


def tables(text):
    """Every table of the characterisation section as {corner: {heading: cell}}."""
    found, current = [], None
    for line in text.split("## Characterisation")[1].split("## Power")[0].splitlines():
        if not line.startswith("|"):
            current = None
            continue
        words = [word.strip() for word in line.strip("|").split("|")]
        if current is None:
            current = {"header": words}
            found.append(current)
        elif not set(line) <= set("|-"):
            current[words[0]] = dict(zip(current["header"], words))
    return found


def test_flipflop_page_gives_both_clock_edges(flipflop_views):
    found = datasheet.figures(FLIPFLOP, CORNERS, flipflop_views / "lib")
    typical, slow = (corner.name for corner in CORNERS)
    assert found[typical, "delay_rise_ps", "CLK rising edge-Q"] == pytest.approx(421.5)
    assert found[typical, "delay_fall_ps", "CLK falling edge-Q"] == pytest.approx(351)
    assert found[typical, "energy_rise_fj", "CLK rising edge-Q"] == pytest.approx(73.4)
    assert found[typical, "energy_rise_fj", "CLK falling edge-Q"] == pytest.approx(2 * 73.4)
    assert found[typical, "setup_fall_ps", "D-CLK rising edge"] == pytest.approx(167)
    assert found[typical, "hold_rise_ps", "D-CLK falling edge"] == pytest.approx(-28)
    assert found[slow, "setup_rise_ps", "D-CLK falling edge"] == pytest.approx(191 * 1.46)
    assert found[typical, "constraint_data_slew_ps", ""] == pytest.approx(300)

    text = page(FLIPFLOP, flipflop_views)
    arcs, checks, clock_pin, data_pin, pins = tables(text)
    assert arcs[typical]["CLK rising edge to Q rise delay (ps)"] == "422"
    assert arcs[typical]["CLK falling edge to Q fall delay (ps)"] == "351"
    assert arcs[slow]["CLK falling edge to Q rise output slew (ps)"] == "255"
    assert arcs[typical]["CLK rising edge to Q fall energy (fJ)"] == "55.6"
    assert arcs[typical]["CLK falling edge to Q fall energy (fJ)"] == "111"
    assert checks[typical]["D fall setup at CLK rising edge (ps)"] == "167"
    assert checks[typical]["D fall hold at CLK falling edge (ps)"] == "-6.00"
    assert checks[slow]["D rise hold at CLK rising edge (ps)"] == "26.3"
    assert found[typical, "min_pulse_width_low_ps", "CLK"] == pytest.approx(430.2)
    assert checks[typical]["Minimum CLK high pulse (ps)"] == "155"
    assert checks[typical]["Minimum CLK low pulse (ps)"] == "430"
    assert checks[slow]["Minimum CLK high pulse (ps)"] == "315"
    assert checks[slow]["Minimum CLK low pulse (ps)"] == "560"
    assert pins[typical] == {"Corner": typical, "CLK capacitance (fF)": "7.42", "D capacitance (fF)": "3.18",
                             "Leakage (pW)": "21.5"}
    assert clock_pin[typical]["CLK when D&Q fall energy (fJ)"] == "133"
    assert clock_pin[slow]["CLK when !D&!Q rise energy (fJ)"] == "1.18"
    assert data_pin[typical]["D when CLK rise energy (fJ)"] == "16.7"
    assert data_pin[slow]["D when !CLK rise energy (fJ)"] == "-17.5"
    assert "These are taken at the middle of each pin's slew index." in text
    assert "Q takes the value of D on every rising and every falling edge of CLK" in text
    assert ("ebhv_detff_cfi_1 carries dont_use in every Liberty file, so synthesis never maps a register onto it, "
            "and it is instantiated by hand.") in text
    assert "a D slew of 300 ps and a CLK slew of 300 ps" in text and "26 sites of 0.48 um" in text
    assert "(26 sites of 0.48 um, 62.899 um2), holds 23 transistors," in text
    assert "store either value of D at CLK slews of 20, 80, 300, 600 and 1000 ps" in text
    assert "| CLK | input | clock, both edges | 7.42 |" in text
    assert "| Q | output | IQ (D at the last CLK edge) |  |" in text


def test_flipflop_page_says_why_it_carries_dont_use(flipflop_views):
    text = page(FLIPFLOP, flipflop_views)
    paragraph = text.split("\n\n")[2]
    assert paragraph.startswith("ebhv_detff_cfi_1 carries dont_use in every Liberty file")
    assert "Without dont_use it would map a posedge register onto the cell" in paragraph


def test_dont_use_missing_from_the_liberty_fails(flipflop_views):
    for corner in CORNERS:
        edit(flipflop_views, corner.name, lambda text: text.replace(DONT_USE, ""))
    with pytest.raises(datasheet.DatasheetError, match="dont_use is true in the cell table and false in the Liberty"):
        page(FLIPFLOP, flipflop_views)
    assert not (flipflop_views / "out").exists()


def test_dont_use_missing_from_the_cell_table_fails(flipflop_views):
    with pytest.raises(datasheet.DatasheetError, match="dont_use is false in the cell table and true in the Liberty"):
        page(dataclasses.replace(FLIPFLOP, dont_use=False), flipflop_views)


def test_logic_cell_page_says_dont_use_only_when_the_table_gives_it(views):
    assert "dont_use" not in page(INV, views)
    with pytest.raises(datasheet.DatasheetError, match="dont_use is true in the cell table and false"):
        page(dataclasses.replace(INV, dont_use=True), views)
    for corner in CORNERS:
        path = views / "lib" / f"ebhv_{corner.name}.lib"
        path.write_text(path.read_text().replace("    area : 9.6768;\n", "    area : 9.6768;\n" + DONT_USE, 1))
    text = page(dataclasses.replace(INV, dont_use=True), views)
    assert ("ebhv_inv_1 carries dont_use in every Liberty file, so synthesis never maps any logic onto it, and it "
            "is instantiated by hand.\n") in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(DONT_USE, ""), "differ in dont_use"),
    (lambda text: drop_group(text, "    ff (IQ, IQN) {"), "0 ff groups"),
    (lambda text: text.replace('clocked_on_also : "!CLK"', 'clocked_on_also : "CLK"'), "ff group"),
    (lambda text: text.replace("      clock : true;\n", ""), "pin CLK is not marked clock"),
    (lambda text: drop_group(text, "      timing () {", "timing_type : hold_falling;"),
     "pin D: no hold_falling timing group from CLK"),
    (lambda text: drop_group(text, "      timing () {", "timing_type : falling_edge;"),
     "pin Q: no falling_edge timing group from CLK"),
    (lambda text: text.replace("timing_type : falling_edge;", "timing_type : combinational;"),
     "pin Q: no falling_edge timing group from CLK"),
    (lambda text: text.replace("      clock : true;\n", "      clock : true;\n      timing () {\n"
                               '        related_pin : "CLK";\n        timing_type : min_pulse_width;\n      }\n'),
     "no place for timing on input pin CLK"),
    (lambda text: drop_group(text, "        fall_constraint (constraint_3x3) {", after="setup_falling;"),
     "setup_falling: 0 fall_constraint tables"),
    (lambda text: text.replace("      min_pulse_width_low : 0.56;\n", ""),
     "slow_3p00V_125C: .*pin CLK: no min_pulse_width_low"),
    (lambda text: text.replace("min_pulse_width_high : 0.315", "min_pulse_width_high : 0.3x5"),
     "min_pulse_width_high: cannot read numbers"),
    (lambda text: drop_group(text, "        rise_transition (delay_5x5) {", after="falling_edge;"),
     "arc CLK falling edge-Q: 0 rise_transition tables"),
    (lambda text: drop_group(text, "      internal_power () {", containing='related_pin : "CLK"'),
     "a flip-flop has it from CLK when CLK and when !CLK"),
    (lambda text: drop_group(text, "      internal_power () {", containing='when : "D&Q"'),
     "different figures"),
    (lambda text: text.replace('when : "CLK";', 'when : "CLK";\n        related_pin : "CLK";'),
     "internal_power on input pin D names a related pin"),
    (lambda text: text.replace("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                               "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;"),
     "template constraint_3x3 has variables"),
    (lambda text: text.replace('"0.20586, 0.19856, 0.16352"', '"0.20586, 0.1x856, 0.16352"'), "cannot read numbers"),
    (lambda text: text.replace("      clock : true;\n", "      clock : true;\n      internal_power () {\n"
                               '        related_pin : "CLK";\n      }\n'), "internal_power on input pin CLK"),
])
def test_broken_flipflop_liberty_fails(flipflop_views, change, message):
    edit(flipflop_views, "slow_3p00V_125C", change)
    with pytest.raises(datasheet.DatasheetError, match=message):
        page(FLIPFLOP, flipflop_views)
    assert not (flipflop_views / "out").exists()


def test_flipflop_constraints_at_another_point_fail(flipflop_views):
    edit(flipflop_views, "typ_3p30V_27C", lambda text: text.replace(
        '        rise_constraint (constraint_3x3) {\n          index_1 ("0.05, 0.3, 1.5");',
        '        rise_constraint (constraint_3x3) {\n          index_1 ("0.05, 0.4, 1.5");', 1))
    with pytest.raises(datasheet.DatasheetError, match="constraint tables disagree on their middle point"):
        datasheet.figures(FLIPFLOP, CORNERS, flipflop_views / "lib")


def test_flipflop_page_gives_worst_clock_to_q_of_each_edge(flipflop_views):
    edit(flipflop_views, "typ_3p30V_27C", lambda text: text.replace(
        '"0.3016, 0.312, 0.351, 0.455, 0.689"', '"0.3016, 0.312, 0.701, 0.455, 0.689"'))
    text = page(FLIPFLOP, flipflop_views)
    section = text.split("## Worst clock-to-Q")[1].split("## Characterisation")[0]
    assert "over the 2 corners and both output edges" in section
    assert "(CLK slew 300 ps, output load 20 fF)" in section
    assert "| CLK rising edge to Q | 615 | rise | slow_3p00V_125C |" in section
    assert "| CLK falling edge to Q | 701 | fall | typ_3p30V_27C |" in section



# POWER

def power_rows(text):
    table = [line for line in text.split("## Power")[1].splitlines() if line.startswith("|")]
    return {line.strip("|").split("|")[0].strip(): [word.strip() for word in line.strip("|").split("|")[1:]]
            for line in table[2:]}


def test_flipflop_page_gives_the_energy_of_a_clock_period(flipflop_views, tmp_path):
    text = page(FLIPFLOP, flipflop_views)
    rows = power_rows(text)
    assert list(rows) == [corner.name for corner in CORNERS]
    # The fixture's typical leakage (21.5 pW) adds under 0.01 pJ a period even at 1 MHz.
    assert rows["typ_3p30V_27C"] == ["0.231", "0.231", "0.231"]
    assert "Liberty leakage is the DC value of each held state" in text

    pending = tmp_path / "pending"
    pending.write_text("ebhv:spec:power_prediction  the prediction is 10 % of the bench\n")
    lines = datasheet._power_section(FLIPFLOP, CORNERS, flipflop_views / "lib", pending)
    assert "is open, and signoff/pending gives the measured ratios" in lines[-1]
    pending.write_text("ebhv:spec:other_row  open\n")
    lines = datasheet._power_section(FLIPFLOP, CORNERS, flipflop_views / "lib", pending)
    assert "holds this prediction within 15 %" in lines[-1]


def test_power_section_without_a_pending_list_or_input_energy_fails(flipflop_views, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="pending list not found"):
        datasheet._power_section(FLIPFLOP, CORNERS, flipflop_views / "lib", tmp_path / "none")
    edit(flipflop_views, "typ_3p30V_27C",
         lambda text: drop_group(text, "      internal_power () {", containing='when : "!CLK"'))
    with pytest.raises(datasheet.DatasheetError, match="0 internal_power groups with related_pin '' and when '!CLK'"):
        datasheet._power_section(FLIPFLOP, CORNERS, flipflop_views / "lib")
