import dataclasses
import re

import pytest

from conftest import ROOT
from ebhvdetgen import celltable, liberty, spice

SLEWS = [0.02, 0.08, 0.3, 1.0, 3.0]
LOADS = [0.001, 0.005, 0.02, 0.06, 0.15]
TEMPLATES = {
    "delay_5x5": ("input_net_transition", "total_output_net_capacitance", SLEWS, LOADS, "lu_table_template"),
    "energy_5x5": ("input_transition_time", "total_output_net_capacitance", SLEWS, LOADS, "power_lut_template"),
}
CORNERS = [spice.Corner("typ_3p30V_27C", "tt", 3.3, 27), spice.Corner("slow_3p00V_125C", "ss", 3.0, 125)]


def grid(base):
    """Every entry differs, so a swapped row, column or table shows."""
    return [[base + 10 * row + column for column in range(5)] for row in range(5)]


def inverter(base=1.0):
    tables = {name: liberty.Table("delay_5x5", SLEWS, LOADS, grid(base + 100 * n))
              for n, name in enumerate(liberty.TIMING_TABLES)}
    power = {name: liberty.Table("energy_5x5", SLEWS, LOADS, grid(base + 1000 + 100 * n))
             for n, name in enumerate(liberty.POWER_TABLES)}
    return liberty.Cell("ebhv_inv_1", 9.6768, 0.5, states=[("!A", 0.4), ("A", 0.6)], pins=[
        liberty.Pin("A", "input", capacitance=0.005, rise_capacitance=0.0049, fall_capacitance=0.0051,
                    max_transition=3.0),
        liberty.Pin("Y", "output", function="!A", max_capacitance=0.15,
                    timing=[liberty.Timing("A", "combinational", tables, timing_sense="negative_unate")],
                    power=[liberty.Power("A", power)])])


def library(corner=CORNERS[0], cells=None):
    return liberty.Library(f"ebhv_{corner.name}", corner,
                           {"delay_pct": 50, "slew_low_pct": 20, "slew_high_pct": 80}, TEMPLATES,
                           cells or [inverter()])


def test_tables_read_back_in_index_order():
    parsed = liberty.parse(liberty.library_text(library()))
    timing = parsed.child("cell", "ebhv_inv_1").child("pin", "Y").child("timing")
    for n, name in enumerate(liberty.TIMING_TABLES):
        index_1, index_2, values = liberty.table(parsed, timing.child(name))
        assert index_1 == SLEWS and index_2 == LOADS
        assert values == grid(1.0 + 100 * n)


def test_header_states_the_corner():
    parsed = liberty.parse(liberty.library_text(library(CORNERS[1])))
    assert parsed.args == ["ebhv_slow_3p00V_125C"]
    assert liberty.number(parsed, "nom_voltage") == 3.0 and liberty.number(parsed, "nom_temperature") == 125
    assert parsed.child("operating_conditions").args == ["slow_3p00V_125C"]
    assert parsed.attributes["slew_lower_threshold_pct_rise"] == "20"


def test_one_file_per_corner(tmp_path):
    written = liberty.write_corners([library(corner) for corner in CORNERS], CORNERS, tmp_path)
    assert sorted(p.name for p in written) == ["ebhv_slow_3p00V_125C.lib", "ebhv_typ_3p30V_27C.lib"]


def test_missing_corner_writes_nothing(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no characterisation for corner slow_3p00V_125C"):
        liberty.write_corners([library(CORNERS[0])], CORNERS, tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("table", liberty.TIMING_TABLES)
def test_missing_timing_table_fails(table):
    cell = inverter()
    del cell.pins[1].timing[0].tables[table]
    with pytest.raises(liberty.LibertyError, match=f"missing {table}"):
        liberty.library_text(library(cells=[cell]))


def test_missing_power_table_fails():
    cell = inverter()
    del cell.pins[1].power[0].tables["fall_power"]
    with pytest.raises(liberty.LibertyError, match="missing fall_power"):
        liberty.library_text(library(cells=[cell]))


def test_table_off_its_template_fails():
    cell = inverter()
    timing = cell.pins[1].timing[0]
    timing.tables["cell_rise"] = dataclasses.replace(timing.tables["cell_rise"], index_1=list(reversed(SLEWS)))
    with pytest.raises(liberty.LibertyError, match="index differs"):
        liberty.library_text(library(cells=[cell]))


def test_short_row_fails():
    cell = inverter()
    cell.pins[1].timing[0].tables["cell_fall"].values[2].pop()
    with pytest.raises(liberty.LibertyError, match="not 5 x 5"):
        liberty.library_text(library(cells=[cell]))


def test_falling_index_fails():
    templates = dict(TEMPLATES, delay_5x5=("a", "b", [0.1, 0.3, 0.2, 1.0, 3.0], LOADS, "lu_table_template"))
    with pytest.raises(liberty.LibertyError, match="does not rise strictly"):
        liberty.library_text(dataclasses.replace(library(), templates=templates))


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, True])
def test_value_that_is_no_number_fails(value):
    cell = inverter()
    cell.pins[1].timing[0].tables["cell_rise"].values[0][0] = value
    with pytest.raises(liberty.LibertyError, match="not a finite number"):
        liberty.library_text(library(cells=[cell]))


def test_input_without_capacitance_fails():
    cell = inverter()
    cell.pins[0].capacitance = None
    with pytest.raises(liberty.LibertyError, match="pin A: an input needs its capacitance"):
        liberty.library_text(library(cells=[cell]))


GOOD = liberty.library_text(library())


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("delay_model : table_lookup;", "delay_model : table_lookup"),
    lambda t: t.rstrip().rstrip("}"),
    lambda t: t + "cell (extra) { }\n",
    lambda t: t.replace("library (", "libary ("),
    lambda t: t.replace('"0.02, 0.08, 0.3, 1, 3"', '"0.02, 0.08, fast, 1, 3"'),
    lambda t: t.replace("cell_rise (delay_5x5)", "cell_rise (delay_7x7)"),
])
def test_garbled_file_fails(damage):
    text = damage(GOOD)
    with pytest.raises(liberty.LibertyError):
        parsed = liberty.parse(text)
        timing = parsed.child("cell", "ebhv_inv_1").child("pin", "Y").child("timing")
        for name in liberty.TIMING_TABLES:
            liberty.table(parsed, timing.child(name))


def test_values_row_garbled_fails():
    text = GOOD.replace('"1, 2, 3, 4, 5"', '"1, 2, 3, 4"', 1)
    assert text != GOOD
    parsed = liberty.parse(text)
    timing = parsed.child("cell", "ebhv_inv_1").child("pin", "Y").child("timing")
    with pytest.raises(liberty.LibertyError, match="not 5 x 5"):
        liberty.table(parsed, timing.child("cell_rise"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="not found"):
        liberty.read(tmp_path / "ebhv_typ_3p30V_27C.lib")


# FLIP-FLOPS

CONSTRAINT_SLEWS = [0.05, 0.3, 1.5]
FF_TEMPLATES = dict(TEMPLATES, constraint_3x3=("constrained_pin_transition", "related_pin_transition",
                                              CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, "lu_table_template"))
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")


def small(base):
    return [[base + 0.1 * row + 0.01 * column for column in range(3)] for row in range(3)]


def flipflop():
    constraints = [liberty.Timing("CLK", kind, {name: liberty.Table("constraint_3x3", CONSTRAINT_SLEWS, CONSTRAINT_SLEWS,
                                                                    small(-n - 0.5 * m))
                                                for m, name in enumerate(liberty.CONSTRAINT_TABLES)})
                   for n, kind in enumerate(CONSTRAINT_TYPES)]
    edges = [liberty.Timing("CLK", kind, {name: liberty.Table("delay_5x5", SLEWS, LOADS, grid(10 * n + m))
                                          for m, name in enumerate(liberty.TIMING_TABLES)})
             for n, kind in enumerate(("rising_edge", "falling_edge"))]
    power = {name: liberty.Table("energy_5x5", SLEWS, LOADS, grid(500 + 100 * n))
             for n, name in enumerate(liberty.POWER_TABLES)}
    states = [(f"{'' if c else '!'}CLK&{'' if d else '!'}D&{'' if q else '!'}Q", 1.0 + 4 * c + 2 * d + q)
              for c in (0, 1) for d in (0, 1) for q in (0, 1)]
    return liberty.Cell("ebhv_detff_cfi_1", 55.0, 4.5, states=states, dont_use=True,
                        ff={"next_state": "D", "clocked_on": "CLK", "clocked_on_also": "!CLK"}, pins=[
                            liberty.Pin("CLK", "input", clock=True, capacitance=0.008),
                            liberty.Pin("D", "input", capacitance=0.01, timing=constraints),
                            liberty.Pin("Q", "output", function="IQ", timing=edges,
                                        power=[liberty.Power("CLK", power)])])


def ff_library(cell=None):
    return dataclasses.replace(library(cells=[cell or flipflop()]), templates=FF_TEMPLATES)


def test_flipflop_reads_back():
    parsed = liberty.parse(liberty.library_text(ff_library()))
    cell = parsed.child("cell", "ebhv_detff_cfi_1")
    assert cell.child("ff").args == ["IQ", "IQN"]
    assert cell.child("ff").attributes == {"next_state": "D", "clocked_on": "CLK", "clocked_on_also": "!CLK"}
    assert cell.attributes["dont_use"] == "true"
    assert cell.child("pin", "CLK").attributes["clock"] == "true"
    assert len(cell.children("leakage_power")) == 8
    timings = cell.child("pin", "D").children("timing")
    assert [group.attributes["timing_type"] for group in timings] == list(CONSTRAINT_TYPES)
    for n, group in enumerate(timings):
        assert "timing_sense" not in group.attributes and group.attributes["related_pin"] == "CLK"
        for m, name in enumerate(liberty.CONSTRAINT_TABLES):
            index_1, index_2, values = liberty.table(parsed, group.child(name))
            assert index_1 == CONSTRAINT_SLEWS and index_2 == CONSTRAINT_SLEWS
            assert [value for row in values for value in row] == pytest.approx(
                [value for row in small(-n - 0.5 * m) for value in row])
    edges = cell.child("pin", "Q").children("timing")
    assert [group.attributes["timing_type"] for group in edges] == ["rising_edge", "falling_edge"]
    assert liberty.table(parsed, edges[1].child("fall_transition"))[2] == grid(13)


@pytest.mark.parametrize("table", liberty.CONSTRAINT_TABLES)
def test_missing_constraint_table_fails(table):
    cell = flipflop()
    del cell.pins[1].timing[2].tables[table]
    with pytest.raises(liberty.LibertyError, match=f"pin D timing from CLK: missing {table}"):
        liberty.library_text(ff_library(cell))


def test_delay_table_in_a_constraint_fails():
    cell = flipflop()
    cell.pins[1].timing[0].tables["cell_rise"] = cell.pins[2].timing[0].tables["cell_rise"]
    with pytest.raises(liberty.LibertyError, match="cell_rise do not belong to setup_rising"):
        liberty.library_text(ff_library(cell))


def test_constraint_with_a_timing_sense_fails():
    cell = flipflop()
    cell.pins[1].timing[1].timing_sense = "positive_unate"
    with pytest.raises(liberty.LibertyError, match="does not fit hold_rising"):
        liberty.library_text(ff_library(cell))


def test_output_clock_fails():
    cell = flipflop()
    cell.pins[2].clock = True
    with pytest.raises(liberty.LibertyError, match="only an input can be a clock"):
        liberty.library_text(ff_library(cell))


def test_constraint_off_its_template_fails():
    cell = flipflop()
    cell.pins[1].timing[0].tables["rise_constraint"].index_2 = [0.05, 0.3, 1.0]
    with pytest.raises(liberty.LibertyError, match="index differs from template constraint_3x3"):
        liberty.library_text(ff_library(cell))


def test_pulse_widths_are_written_on_the_clock_pin():
    cell = flipflop()
    cell.pins[0].min_pulse_width_high, cell.pins[0].min_pulse_width_low = 0.155, 0.43
    text = liberty.library_text(ff_library(cell))
    assert "      max_transition" not in text.split("pin (CLK)")[1].split("pin (D)")[0]
    assert "      capacitance : 0.008;\n      min_pulse_width_high : 0.155;\n      min_pulse_width_low : 0.43;\n" in text
    clock = liberty.parse(text).child("cell", "ebhv_detff_cfi_1").child("pin", "CLK")
    assert liberty.number(clock, "min_pulse_width_low") == 0.43
    assert "min_pulse_width" not in liberty.library_text(ff_library())
    loaded = liberty.load(text)
    loaded.cells[0].dont_use = cell.dont_use
    assert liberty.library_text(loaded) == text


@pytest.mark.parametrize("pin, value, message", [
    (1, 0.2, "pin D: min_pulse_width_high on a pin that is not a clock"),
    (0, 0.0, "min_pulse_width_high must be positive"),
    (0, float("nan"), "is not a finite number"),
])
def test_pulse_width_off_a_clock_or_not_positive_fails(pin, value, message):
    cell = flipflop()
    cell.pins[pin].min_pulse_width_high = value
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.library_text(ff_library(cell))


# TABLES CHECKED AGAINST THEIR TEMPLATE

CONSTRAINT_CASE = ROOT / "tests" / "cases" / "constcheck" / "ebhv_typ_3p30V_27C.lib"


def setup_timing(text):
    library = liberty.parse(text, "case")
    pin = library.child("cell", "ebhv_detff_cfi_1").child("pin", "D")
    return library, next(group for group in pin.children("timing")
                         if group.attributes.get("timing_type") == "setup_rising")


def test_table_group_takes_any_allowed_variable_in_order():
    library, timing = setup_timing(CONSTRAINT_CASE.read_text())
    allowed = (("input_net_transition", "constrained_pin_transition"), ("related_pin_transition",))
    group = liberty.table_group(library, timing, "rise_constraint", allowed, "case")
    assert group.kind == "rise_constraint"
    with pytest.raises(liberty.LibertyError, match="has variables"):
        liberty.table_group(library, timing, "rise_constraint", tuple(reversed(allowed)), "case")


def test_table_group_missing_or_twice_fails():
    library, timing = setup_timing(CONSTRAINT_CASE.read_text())
    allowed = (("constrained_pin_transition",), ("related_pin_transition",))
    with pytest.raises(liberty.LibertyError, match="0 fall_power tables"):
        liberty.table_group(library, timing, "fall_power", allowed, "case")
    library, timing = setup_timing(CONSTRAINT_CASE.read_text().replace(
        "rise_constraint (", "fall_constraint (", 1))
    with pytest.raises(liberty.LibertyError, match="2 fall_constraint tables"):
        liberty.table_group(library, timing, "fall_constraint", allowed, "case")


# TABLES OF ONE INDEX

CLOCK_SLEWS = [0.02, 0.3, 1.0]


def with_pin_energy(values=(0.1, 0.2, 0.3), index=CLOCK_SLEWS):
    templates = dict(TEMPLATES, pin_energy_3=("input_transition_time", None, CLOCK_SLEWS, None, "power_lut_template"))
    cell = inverter()
    cell.pins[0].power = [liberty.Power("", {
        "rise_power": liberty.Table("pin_energy_3", index, None, [list(values)]),
        "fall_power": liberty.Table("pin_energy_3", index, None, [[v + 1 for v in values]])}, when="Y")]
    return liberty.Library("ebhv_typ_3p30V_27C", CORNERS[0], {"delay_pct": 50, "slew_low_pct": 20,
                                                              "slew_high_pct": 80}, templates, [cell])


def test_input_pin_energy_of_one_index_reads_back():
    text = liberty.library_text(with_pin_energy())
    parsed = liberty.parse(text)
    power = parsed.child("cell", "ebhv_inv_1").child("pin", "A").child("internal_power")
    assert "related_pin" not in power.attributes and power.attributes["when"] == "Y"
    assert liberty.row(parsed, power.child("rise_power")) == (CLOCK_SLEWS, [0.1, 0.2, 0.3])
    assert liberty.row(parsed, power.child("fall_power")) == (CLOCK_SLEWS, [1.1, 1.2, 1.3])
    assert "variable_2" not in parsed.child("power_lut_template", "pin_energy_3").attributes


def test_table_of_one_index_with_other_length_or_index_fails():
    with pytest.raises(liberty.LibertyError, match="values are not one row of 3"):
        liberty.library_text(with_pin_energy(values=(0.1, 0.2)))
    with pytest.raises(liberty.LibertyError, match="index differs from template pin_energy_3"):
        liberty.library_text(with_pin_energy(index=[0.02, 0.3, 1.5]))


def test_two_index_table_read_as_one_row_fails():
    parsed = liberty.parse(liberty.library_text(library()))
    power = parsed.child("cell", "ebhv_inv_1").child("pin", "Y").child("internal_power")
    with pytest.raises(liberty.LibertyError, match="has two indices"):
        liberty.row(parsed, power.child("rise_power"))


def test_garbled_row_fails():
    text = liberty.library_text(with_pin_energy()).replace('values ("0.1, 0.2, 0.3")', 'values ("0.1, 0.2")')
    parsed = liberty.parse(text)
    power = parsed.child("cell", "ebhv_inv_1").child("pin", "A").child("internal_power")
    with pytest.raises(liberty.LibertyError, match="2 values for 3 index points"):
        liberty.row(parsed, power.child("rise_power"))


def test_template_with_one_of_variable_2_and_index_2_fails():
    found = with_pin_energy()
    found.templates["pin_energy_3"] = ("input_transition_time", "total_output_net_capacitance", CLOCK_SLEWS, None,
                                       "power_lut_template")
    with pytest.raises(liberty.LibertyError, match="variable_2 and index_2 must come together"):
        liberty.library_text(found)

# LOADING A WRITTEN FILE

def with_dont_use(library):
    table = celltable.load()
    for cell in library.cells:
        cell.dont_use = table[cell.name].dont_use
    return library


@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("ebhv_*.lib")), ids=lambda path: path.stem)
def test_committed_liberty_loads_and_writes_back_the_same(path):
    assert liberty.library_text(with_dont_use(liberty.load(path))) == path.read_text()


def test_load_leaves_dont_use_to_the_caller():
    text = liberty.library_text(ff_library())
    assert "dont_use : true;" in text
    loaded = liberty.load(text)
    assert not loaded.cells[0].dont_use
    loaded.cells[0].dont_use = True
    assert liberty.library_text(loaded) == text


def test_loaded_library_keeps_every_field():
    written = ff_library(flipflop())
    written.cells.insert(0, inverter())
    text = liberty.library_text(written)
    loaded = liberty.load(text)
    inv, ff = loaded.cells
    assert loaded.corner == CORNERS[0] and loaded.templates == FF_TEMPLATES
    assert loaded.thresholds == {"delay_pct": 50, "slew_low_pct": 20, "slew_high_pct": 80}
    assert inv.states == [("!A", 0.4), ("A", 0.6)] and inv.pins[0].fall_capacitance == 0.0051
    assert inv.pins[1].timing[0].timing_sense == "negative_unate"
    assert inv.pins[1].power[0].tables["fall_power"] == written.cells[0].pins[1].power[0].tables["fall_power"]
    assert ff.ff == {"next_state": "D", "clocked_on": "CLK", "clocked_on_also": "!CLK"} and ff.pins[0].clock
    assert [timing.timing_type for timing in ff.pins[1].timing] == list(CONSTRAINT_TYPES)
    ff.dont_use = True
    assert liberty.library_text(loaded) == text


LOADED = liberty.library_text(ff_library())


@pytest.mark.parametrize("damage, message", [
    (lambda t: t.replace("    area : 55;\n", ""), "cell ebhv_detff_cfi_1: no area"),
    (lambda t: t.replace("    cell_leakage_power : 4.5;\n", ""), "no cell_leakage_power"),
    (lambda t: re.sub(r"          values \( \\\n(.*\n){3}          \);\n", "", t, count=1), "rise_constraint: no values"),
    (lambda t: t.replace('          index_2 ("0.05, 0.3, 1.5");\n', "", 1), "index differs from template"),
    (lambda t: t.replace('"-0.5, -0.49, -0.48"', '"-0.5, -0.49"', 1), "not 3 x 3"),
    (lambda t: t.replace('"-0.5, -0.49, -0.48"', '"-0.5, -0.49, x"', 1), "cannot read numbers"),
    (lambda t: t.replace("      direction : input;\n", "", 1), "pin CLK: no direction"),
    (lambda t: t.replace("      clock : true;\n", "      clock : yes;\n"), "neither true nor false"),
    (lambda t: t.replace("      clock : true;\n", "      clock : true;\n      min_period : 0.2;\n"),
     "pin CLK: load\\(\\) does not read min_period"),
    (lambda t: t.replace("        timing_type : hold_rising;\n", ""), "timing: no timing_type"),
    (lambda t: t.replace('    ff (IQ, IQN) {', '    ff (IQ) {'), "one ff \\(IQ, IQN\\)"),
    (lambda t: t.replace('time_unit : "1ns";', 'time_unit : "1ps";'), "time_unit 1ps differ"),
    (lambda t: t.replace("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 40;"), "differ"),
    (lambda t: t.replace("    voltage : 3.3;", "    voltage : 3;"), "voltage 3.0 do not fit corner typ_3p30V_27C"),
    (lambda t: t.replace("typ_3p30V_27C", "typ_3p30V_50C"), "'typ_3p30V_50C' is not a sign-off corner"),
    (lambda t: t.rstrip().rstrip("}"), "ends inside a group"),
])
def test_garbled_or_incomplete_file_fails_to_load(damage, message):
    text = damage(LOADED)
    assert text != LOADED
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.load(text)


def test_load_of_a_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="not found"):
        liberty.load(tmp_path / "ebhv_typ_3p30V_27C.lib")


def test_input_pin_energy_of_one_index_loads_back_as_written():
    text = liberty.library_text(with_pin_energy())
    assert liberty.library_text(liberty.load(text)) == text
