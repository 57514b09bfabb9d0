import dataclasses
import itertools
import os
import stat

import pytest

from conftest import ROOT
from ebhvdetgen import celltable, characterise, spice

CASES = ROOT / "tests" / "cases" / "characterise"
TYPICAL = spice.Corner("typ_3p30V_27C", "tt", 3.3, 27)
SETTINGS = dataclasses.replace(characterise.settings(), slews=(0.06, 0.12, 0.3, 0.6, 1.2), settle=5.0)
SUPPLY_W = 3.3 ** 2 / 1e6                        # the stubs' 1 Mohm across the supply


def stub(name, function, netlist=None):
    return celltable.Cell(name, "logic", ["A"], ["Y"], {"Y": function}, "auto", "",
                          CASES / f"{netlist or name}.spice")


def edge(cell, folder):
    arc = characterise.combinational_arcs(cell)[0]
    variant = next(v for v in arc.variants if v.input_edge == "rise")
    points = characterise.edge_points(cell, arc, variant, TYPICAL, SETTINGS)
    deck = characterise.transient_deck("stub", cell, TYPICAL, cell.netlist, points, SETTINGS)
    measures = [f"{m}_{p.key}" for p in points for m in characterise.EDGE_MEASURES]
    job = characterise.Job(cell.name, TYPICAL.name, "edge", deck, measures, folder, len(points))
    values = characterise.run_job(job).values
    return variant, characterise.edge_result(values, variant, TYPICAL, SETTINGS, "stub")


PULSE_PJ = 3.3 * 10e-6 * 0.3e-9 / 1e-12          # the stubs' 10 uA pulse from VDD


# THRESHOLD CROSSINGS ON RAMPS WITH KNOWN ANSWERS

def test_falling_output_on_a_known_ramp(tmp_path):
    variant, result = edge(stub("ebhv_stub_1", "!A"), tmp_path)
    assert (variant.input_edge, variant.output_edge) == ("rise", "fall")
    for row, slew in enumerate(SETTINGS.slews):
        # The input crosses 50 % halfway along its full ramp of slew / 0.6; Y crosses 50 % at 1.5 ns.
        input_half = SETTINGS.lead + slew / 0.6 / 2
        for column in range(5):
            assert result.delay[row][column] == pytest.approx(1.5 - input_half, abs=1e-4)
            assert result.slew[row][column] == pytest.approx(0.6 * 2.0, abs=1e-4)
            # The resistor's current is held on both sides of the edge and is taken off with it.
            assert result.energy[row][column] == pytest.approx(PULSE_PJ, rel=2e-3)
    assert result.capacitance == pytest.approx(0.005, rel=1e-3)


def test_rising_output_takes_the_load_energy_off(tmp_path):
    variant, result = edge(stub("ebhv_stubrise_1", "A"), tmp_path)
    assert (variant.input_edge, variant.output_edge) == ("rise", "rise")
    for row, column in [(0, 0), (2, 2), (4, 4)]:
        load_pj = SETTINGS.loads[column] * 3.3 ** 2
        assert result.energy[row][column] == pytest.approx(PULSE_PJ - load_pj, rel=2e-3)
        assert result.slew[row][column] == pytest.approx(1.2, abs=1e-4)


def test_held_current_is_taken_off_on_each_side_of_the_output_edge(tmp_path):
    # 3 uA before Y falls and 1 uA after; taking either one for the whole window misses by about 30 fJ.
    _, result = edge(stub("ebhv_stubheld_1", "!A"), tmp_path)
    for row, column in [(0, 0), (2, 2), (4, 4)]:
        assert result.energy[row][column] == pytest.approx(PULSE_PJ, abs=2e-4)


@pytest.mark.xfail(strict=True, reason="design review R8-2: the settled check compares the current's last move "
                                       "with its peak, so a tail that decays over tens of ns passes as held")
def test_supply_current_decaying_over_tens_of_ns_is_not_taken_as_settled(tmp_path):
    # Most of the tail's 500 fC comes after any window of a few ns, so no energy read there is the edge's own.
    with pytest.raises(characterise.CharacteriseError, match="still moves"):
        edge(stub("ebhv_stubtail_1", "!A"), tmp_path)


def settled_values(moved_share):
    """Measures of a falling edge whose supply current moves by moved_share of its 100 uA peak at the end."""
    values = {f"{m}_{r}_{c}": 1e-9 for m in characterise.EDGE_MEASURES for r in range(5) for c in range(5)}
    values.update({f"tsecond_{r}_{c}": 2e-9 for r in range(5) for c in range(5)})
    values.update({f"vend_{r}_{c}": 0.0 for r in range(5) for c in range(5)})
    values.update({f"qin_{r}_{c}": -1e-15 for r in range(5) for c in range(5)})
    for r, c in itertools.product(range(5), range(5)):
        values.update({f"ilow_{r}_{c}": -100e-6, f"ihigh_{r}_{c}": 1e-6, f"iend_{r}_{c}": -5e-6,
                       f"istart_{r}_{c}": -5e-6, f"icheck_{r}_{c}": -5e-6, f"qdd_{r}_{c}": -1e-14})
    values["icheck_3_1"] = -5e-6 - moved_share * 100e-6
    return values


def test_supply_current_still_moving_at_the_window_end_fails():
    variant = characterise.Variant("rise", "fall", ())
    share = SETTINGS.energy_settled_share
    characterise.edge_result(settled_values(share * 0.99), variant, TYPICAL, SETTINGS, "stub")
    with pytest.raises(characterise.CharacteriseError, match="still moves .* at point 3_1"):
        characterise.edge_result(settled_values(share * 1.01), variant, TYPICAL, SETTINGS, "stub")


def test_peak_current_of_either_sign_sets_the_settled_bound():
    variant = characterise.Variant("rise", "fall", ())
    values = settled_values(SETTINGS.energy_settled_share * 1.5)
    values.update({"ilow_3_1": -1e-6, "ihigh_3_1": 200e-6})
    characterise.edge_result(values, variant, TYPICAL, SETTINGS, "stub")


def test_output_moving_against_its_function_fails(tmp_path):
    # The function says Y falls as A rises, and the stub's Y rises, so the falling crossings are never found.
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        edge(stub("ebhv_stubrise_1", "!A"), tmp_path)
    assert "tout_0_0" in (tmp_path / "ngspice.log").read_text()


def test_output_short_of_its_rail_fails():
    values = {f"{m}_{r}_{c}": 1e-9 for m in characterise.EDGE_MEASURES for r in range(5) for c in range(5)}
    values.update({f"tsecond_{r}_{c}": 2e-9 for r in range(5) for c in range(5)})
    values["vend_2_2"] = 0.01 * 3.3 + 0.001
    variant = characterise.Variant("rise", "fall", ())
    values.update({f"ilow_{r}_{c}": -1e-4 for r in range(5) for c in range(5)})
    with pytest.raises(characterise.CharacteriseError, match="not settled at its rail, at point 2_2"):
        characterise.edge_result(values, variant, TYPICAL, SETTINGS, "stub")
    values["vend_2_2"] = 0.01 * 3.3 - 0.001
    values["qin_2_2"] = -1e-15
    characterise.edge_result(values, variant, TYPICAL, SETTINGS, "stub")


def test_input_charge_of_the_wrong_sign_fails():
    values = {f"{m}_{r}_{c}": 1e-9 for m in characterise.EDGE_MEASURES for r in range(5) for c in range(5)}
    values.update({f"tsecond_{r}_{c}": 2e-9 for r in range(5) for c in range(5)})
    values.update({f"vend_{r}_{c}": 0.0 for r in range(5) for c in range(5)})
    values.update({f"ilow_{r}_{c}": -1e-4 for r in range(5) for c in range(5)})
    values["qin_2_2"] = 1e-15
    with pytest.raises(characterise.CharacteriseError, match="wrong sign"):
        characterise.edge_result(values, characterise.Variant("rise", "fall", ()), TYPICAL, SETTINGS, "stub")


# LEAKAGE

def leakage(cell, folder):
    states = characterise.input_states(cell)
    deck = characterise.leakage_deck("stub", cell, TYPICAL, cell.netlist, states)
    measures = [f"leak_{n}" for n in range(len(states))] + [f"level_y_{n}" for n in range(len(states))]
    job = characterise.Job(cell.name, TYPICAL.name, "leakage", deck, measures, folder, len(states))
    return characterise.leakage_of(cell, TYPICAL, characterise.run_job(job).values, "stub")


def test_leakage_of_each_state(tmp_path):
    found = leakage(stub("ebhv_stubdc_1", "!A"), tmp_path)
    assert [characterise.when(state) for state, _ in found] == ["!A", "A"]
    for _, power in found:
        assert power == pytest.approx(SUPPLY_W * 1e12, rel=1e-6)


def test_output_against_its_function_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="Y at 3.3 V in state !A, the function gives 0 V"):
        leakage(stub("ebhv_stubdc_1", "A"), tmp_path)


@pytest.mark.parametrize("power, written", [(-2e-4, None), (-0.5e-4, 0.0), (0.5e-4, 0.0), (2e-4, 2e-4)])
def test_leakage_around_the_resolution(power, written):
    cell = stub("ebhv_stubdc_1", "!A")
    values = {"leak_0": power * 1e-12, "leak_1": 1e-12, "level_y_0": 3.3, "level_y_1": 0.0}
    if written is None:
        with pytest.raises(characterise.CharacteriseError, match="negative leakage"):
            characterise.leakage_of(cell, TYPICAL, values, "stub")
    else:
        assert characterise.leakage_of(cell, TYPICAL, values, "stub")[0][1] == pytest.approx(written)


# ARCS FROM THE FUNCTION

def arcs(function, inputs):
    cell = celltable.Cell("ebhv_x_1", "logic", inputs, ["Y"], {"Y": function}, "auto", "", CASES)
    return {arc.related: arc for arc in characterise.combinational_arcs(cell)}


def test_inverter_arc():
    arc = arcs("!A", ["A"])["A"]
    assert arc.sense == "negative_unate"
    assert {(v.input_edge, v.output_edge) for v in arc.variants} == {("rise", "fall"), ("fall", "rise")}


def test_nand_arc_needs_the_other_input_high():
    found = arcs("!(A & B)", ["A", "B"])
    assert {v.side for v in found["A"].variants} == {(("B", 1),)}
    assert found["B"].sense == "negative_unate"


def test_mux_select_is_not_unate():
    found = arcs("(S & A1) | (!S & A0)", ["A0", "A1", "S"])
    assert found["S"].sense == "non_unate"
    assert {v.side for v in found["S"].variants} == {(("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))}
    assert found["A0"].sense == "positive_unate"


def test_arc_with_several_side_states_is_refused(tmp_path):
    cell = celltable.Cell("ebhv_x_1", "logic", ["A0", "A1", "S"], ["Y"], {"Y": "(S & A1) | (!S & A0)"}, "auto", "",
                          CASES / "ebhv_stub_1.spice")
    with pytest.raises(characterise.CharacteriseError, match="arc A0 to Y has 2 side states"):
        characterise.cell_jobs(cell, TYPICAL, cell.netlist, SETTINGS, tmp_path)
    nand = dataclasses.replace(cell, inputs=["A", "B"], function={"Y": "!(A & B)"})
    assert [job.name for job in characterise.cell_jobs(nand, TYPICAL, cell.netlist, SETTINGS, tmp_path)] == [
        "leakage", "A-Y-rise_B1", "A-Y-fall_B1", "B-Y-rise_A1", "B-Y-fall_A1"]


def test_constant_output_has_no_arc():
    assert arcs("1", []) == {}


# SETTINGS FROM THE RULE TABLE

def table(tmp_path, **changes):
    text = (ROOT / "tech" / "sg13g2_hv.toml").read_text()
    for key, value in changes.items():
        lines = [line for line in text.splitlines() if line.startswith(f"{key} =")]
        assert len(lines) == 1, key
        text = text.replace(lines[0], f"{key} = {value}" if value is not None else "")
    path = tmp_path / "table.toml"
    path.write_text(text)
    return path


def test_rule_table_settings_read():
    found = characterise.settings()
    assert found.slews == (0.02, 0.08, 0.3, 1.0, 3.0) and found.middle() == (2, 2)
    assert found.ramp_share == pytest.approx(0.6)
    assert found.clock_slews[-1] == 1.0 and found.leakage_hold == 10.0


@pytest.mark.parametrize("changes, message", [
    ({"slew_low_pct": 50}, "thresholds"),
    ({"slew_high_pct": 50}, "thresholds"),
    ({"slew_high_pct": 100}, "thresholds"),
    ({"settled_share": 0.2}, "settled_share"),
    ({"slews": "[0.02, 0.08, 0.3, 1.0]"}, "list of 5"),
    ({"slews": "[0.02, 0.08, 0.08, 1.0, 3.0]"}, "rise strictly"),
    ({"loads": "[0.0, 0.005, 0.02, 0.06, 0.15]"}, "positive"),
    ({"constraint_slews": "[0.05, 0.3]"}, "list of 3"),
    ({"constraint_steps": 6.5}, "whole number"),
    ({"max_step": 0}, "positive"),
    ({"max_step": "'fast'"}, "positive"),
    ({"verilog_corner": None}, "verilog_corner"),
    ({"constraint_margin": 0.5}, "below half the swing"),
    ({"constraint_seed": "'early'"}, "constraint_seed must be a number"),
    ({"constraint_step": 0}, "positive"),
    ({"constraint_load": None}, "constraint_load must be a positive number"),
    ({"clock_slews": "[0.02, 0.08, 0.3, 1.0]"}, "list of 5"),
    ({"clock_slews": "[0.02, 0.3, 0.3, 0.6, 1.0]"}, "rise strictly"),
    ({"write_gap": 0}, "positive"),
    ({"leakage_hold": None}, "leakage_hold must be a positive number"),
    ({"constraint_short": 1.0}, "constraint_short must lie below 1"),
    ({"constraint_clock_slews": "[0.05, 0.3, 1.001]"}, "must end within clock_slews"),
    ({"constraint_pushout": 0}, "positive"),
    ({"constraint_resolution": None}, "constraint_resolution must be a positive number"),
    ({"constraint_max_step": -0.01}, "positive"),
    ({"pulse_steps": 9}, "pulse_steps must be at least 10"),
    ({"pulse_steps": 10.5}, "whole number"),
    ({"pulse_longest": 0.025}, "more than pulse_resolution above pulse_shortest"),
    ({"pulse_shortest": 0}, "pulse_shortest must be a positive number"),
    ({"pulse_max_step": None}, "pulse_max_step must be a positive number"),
])
def test_settings_just_past_a_limit_fail(tmp_path, changes, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.settings(table(tmp_path, **changes))


def test_settings_at_the_limits_pass(tmp_path):
    found = characterise.settings(table(tmp_path, slew_low_pct=49.9, slew_high_pct=99.9, settled_share=0.199))
    assert found.slew_low_pct == 49.9
    found = characterise.settings(table(tmp_path, constraint_short=0.999, constraint_clock_slews="[0.05, 0.3, 1.0]"))
    assert found.constraint_short == 0.999 and found.constraint_clock_slews[-1] == found.clock_slews[-1]
    found = characterise.settings(table(tmp_path, pulse_longest=0.0251))
    assert found.pulse_steps == 10 and characterise.pulse_runs(found) == 3


def test_missing_settings_fail(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text('kit = "ihp-sg13g2"\n')
    with pytest.raises(characterise.CharacteriseError, match="missing"):
        characterise.settings(path)


# EXTRACTION

def fake_signoff(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "signoff"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def layout_and_netlist(root, netlist_first):
    (root / "build" / "gds").mkdir(parents=True)
    (root / "build" / "extracted").mkdir(parents=True)
    netlist, layout = root / "build" / "extracted" / "ebhv_x_1.spice", root / "build" / "gds" / "ebhv_x_1.gds"
    netlist.write_text("* netlist\n")
    layout.write_text("layout")
    stamps = (1000, 2000) if netlist_first else (2000, 1000)
    os.utime(netlist, (stamps[0], stamps[0]))
    os.utime(layout, (stamps[1], stamps[1]))


def test_netlist_older_than_its_layout_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "exit 0\n")
    layout_and_netlist(tmp_path, netlist_first=True)
    with pytest.raises(characterise.CharacteriseError, match="older than"):
        characterise.extract(["ebhv_x_1"], root=tmp_path)


def test_fresh_netlist_passes(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "exit 0\n")
    layout_and_netlist(tmp_path, netlist_first=False)
    assert characterise.extract(["ebhv_x_1"], root=tmp_path)["ebhv_x_1"].name == "ebhv_x_1.spice"


def test_failed_extraction_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "echo no layout; exit 3\n")
    with pytest.raises(characterise.CharacteriseError, match="signoff extract failed:\nno layout"):
        characterise.extract(["ebhv_x_1"], root=tmp_path)


def test_extraction_that_writes_nothing_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(characterise.CharacteriseError, match="wrote no netlist"):
        characterise.extract(["ebhv_x_1"], root=tmp_path)


def test_lef_area(tmp_path):
    path = tmp_path / "cell.lef"
    text = "MACRO ebhv_x_1\n  CLASS CORE ;\n  SIZE 1.92 BY 5.04 ;\n  SITE ebhvSite ;\nEND ebhv_x_1\n\nEND LIBRARY\n"
    path.write_text(text)
    assert characterise.lef_area(path, "ebhv_x_1") == pytest.approx(9.6768)
    with pytest.raises(characterise.CharacteriseError, match="MACRO ebhv_x_1, expected ebhv_y_1"):
        characterise.lef_area(path, "ebhv_y_1")
    for damaged in (text.replace("SIZE 1.92 BY 5.04", "SIZE 1.92 5.04"), text.replace("  SIZE 1.92 BY 5.04 ;\n", "")):
        path.write_text(damaged)
        with pytest.raises(characterise.CharacteriseError):
            characterise.lef_area(path, "ebhv_x_1")
    with pytest.raises(characterise.CharacteriseError, match="LEF not found"):
        characterise.lef_area(tmp_path / "none.lef", "ebhv_x_1")


# SETUP AND HOLD SEARCH

def boundary(at, calls=None):
    """A pass/fail test that passes at and above at, recording each value it is asked about."""
    def passes(value):
        if calls is not None:
            calls.append(value)
        return value >= at
    return passes


@pytest.mark.parametrize("at", [0.123, -0.123, 0.0101, -0.0101])
def test_search_brackets_a_known_boundary_on_either_side_of_its_seed(at):
    calls = []
    passing, failing = characterise.search(boundary(at, calls), 0.0, 0.04, 6, "stub")
    assert failing < at <= passing
    assert len(calls) == 6
    assert calls[0] == 0.0


def test_search_stops_once_its_bracket_is_narrow_enough():
    calls = []
    passing, failing = characterise.search(boundary(0.0101, calls), 0.0, 0.04, 8, "stub", 0.003)
    assert failing < 0.0101 <= passing
    assert passing - failing <= 0.003
    assert calls == pytest.approx([0.0, 0.04, 0.02, 0.01, 0.015, 0.0125])
    calls.clear()
    characterise.search(boundary(0.0101, calls), 0.0, 0.04, 8, "stub", 0.0)
    assert len(calls) == 8


def test_search_reach_from_its_seed():
    # Five doublings from a 0.04 ns step reach 31 steps out.
    reach = 0.04 * 31
    passing, failing = characterise.search(boundary(reach - 1e-6), 0.0, 0.04, 6, "stub")
    assert failing < reach <= passing + 1e-6
    with pytest.raises(characterise.CharacteriseError, match="undecided, every one of 6 runs from 0 ns failed"):
        characterise.search(boundary(reach + 1e-6), 0.0, 0.04, 6, "stub")


def test_search_that_never_fails_raises():
    with pytest.raises(characterise.CharacteriseError, match="every one of 6 runs from 0.2 ns passed"):
        characterise.search(lambda value: True, 0.2, 0.04, 6, "stub")


def test_search_that_never_passes_raises():
    with pytest.raises(characterise.CharacteriseError, match="failed"):
        characterise.search(lambda value: False, 0.2, 0.04, 6, "stub")


def plane(data_slew, clock_slew):
    return 0.1 + 0.3 * data_slew - 0.2 * clock_slew


def test_table_search_seeds_each_point_from_those_before_it():
    first = {}

    def passes(value, data_slew, clock_slew):
        first.setdefault((data_slew, clock_slew), value)
        return value >= plane(data_slew, clock_slew)

    found = characterise.search_table(passes, SETTINGS, "stub")
    rows, columns = SETTINGS.constraint_slews, SETTINGS.constraint_clock_slews
    middle = {key: sum(bracket) / 2 for key, bracket in found.items()}
    for (row, column), (passing, failing) in found.items():
        assert failing < plane(rows[row], columns[column]) <= passing
    assert first[rows[0], columns[0]] == SETTINGS.constraint_seed
    assert first[rows[0], columns[1]] == pytest.approx(middle[0, 0])
    assert first[rows[1], columns[0]] == pytest.approx(middle[0, 0])
    assert first[rows[1], columns[1]] == pytest.approx(middle[0, 1] + middle[1, 0] - middle[0, 0])
    assert first[rows[2], columns[2]] == pytest.approx(middle[1, 2] + middle[2, 1] - middle[1, 1])


@pytest.mark.parametrize("passing, failing, value", [(0.3, 0.297, 0.303), (-0.05, -0.06, -0.04), (0.001, -0.002, 0.004)])
def test_liberty_value_lies_one_bracket_past_the_least_passing_run(passing, failing, value):
    assert characterise.guarded(passing, failing) == pytest.approx(value)


def test_liberty_value_carries_no_floating_point_noise():
    assert characterise.guarded(-0.0025, -0.005) == 0.0
    assert str(characterise.guarded(0.1 + 0.2, 0.29)) == "0.31"


def test_widest_bracket_is_picked_in_either_order():
    def result(name, widths):
        job = characterise.Job(FLIPFLOP.name, TYPICAL.name, name, "", [], CASES, 1)
        values = {}
        for point, width in widths.items():
            values[f"passing_{point}"], values[f"failing_{point}"] = 0.1, 0.1 - width
        return characterise.JobResult(job, values, 0)

    first, second = result("setup_rising_Drise", {"0_0": 0.003, "2_1": 0.015}), result("hold_rising_Dfall", {"1_1": 0.004})
    for order in ([first, second], [second, first]):
        width, name, point = characterise.widest_bracket(order)
        assert (name, point) == ("setup_rising_Drise", "2_1") and width == pytest.approx(0.015)
    assert characterise.widest_bracket([]) is None


@pytest.mark.parametrize("passing, failing", [(0.3, 0.3), (0.29, 0.3)])
def test_bracket_that_is_not_a_search_result_fails(passing, failing):
    with pytest.raises(characterise.CharacteriseError, match="not a search result"):
        characterise.guarded(passing, failing)


def test_table_search_puts_the_clock_slews_on_the_columns():
    seen = set()

    def passes(value, data_slew, clock_slew):
        seen.add((data_slew, clock_slew))
        return value >= 0.1

    characterise.search_table(passes, SETTINGS, "stub")
    assert {clock for _, clock in seen} == set(SETTINGS.constraint_clock_slews)
    assert {data for data, _ in seen} == set(SETTINGS.constraint_slews)
    assert max(SETTINGS.constraint_clock_slews) <= SETTINGS.clock_slews[-1]


def test_table_search_stops_at_an_undecided_point():
    def passes(value, data_slew, clock_slew):
        return value >= (1000.0 if data_slew == SETTINGS.constraint_slews[2] else 0.1)

    with pytest.raises(characterise.CharacteriseError, match="stub at point 2_0: undecided"):
        characterise.search_table(passes, SETTINGS, "stub")


@pytest.mark.parametrize("kind, shift", [("setup", -0.2), ("hold", 0.2)])
def test_constraint_times_place_d_on_the_right_side_of_the_clock(kind, shift):
    constraint = characterise.Constraint(kind, "rise", "rise")
    clock_half, data_half, judged = characterise.constraint_times(constraint, 0.2, 0.3, 1.0, SETTINGS)
    ready = (SETTINGS.lead + characterise.write_ramp(SETTINGS)
             + characterise.write_gap(SETTINGS, SETTINGS.constraint_load))
    if kind == "hold":
        ready += characterise.write_ramp(SETTINGS) + SETTINGS.data_lead
    assert data_half - clock_half == pytest.approx(shift)
    if kind == "hold":
        assert min(clock_half - 1.0 / 0.6 / 2, data_half - 0.3 / 0.6 / 2) == pytest.approx(ready)
    else:
        assert clock_half == pytest.approx(ready + 0.3 / 0.6 / 2 + SETTINGS.constraint_far)
    assert judged == pytest.approx(max(clock_half, data_half + 0.25) + SETTINGS.constraint_check)


def test_setup_runs_keep_the_edge_of_the_reference_run():
    constraint = characterise.Constraint("setup", "fall", "rise")
    edges = {value: characterise.constraint_times(constraint, value, 0.3, 0.3, SETTINGS)[0]
             for value in (-0.1, 0.0, 0.4, SETTINGS.constraint_far)}
    assert len(set(round(edge, 9) for edge in edges.values())) == 1
    later = characterise.constraint_times(constraint, SETTINGS.constraint_far + 0.5, 0.3, 0.3, SETTINGS)[0]
    assert later == pytest.approx(edges[0.0] + 0.5)


def pwl_level(pairs, at):
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if t0 <= at <= t1:
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0) if t1 > t0 else v1
    raise AssertionError(f"{at} outside the waveform")


@pytest.mark.parametrize("kind, clock_edge, data_edge", [
    ("setup", "rise", "rise"), ("setup", "fall", "fall"), ("hold", "rise", "fall"), ("hold", "fall", "rise")])
def test_constraint_run_writes_the_old_value_first(kind, clock_edge, data_edge):
    constraint = characterise.Constraint(kind, clock_edge, data_edge)
    clock, data, stored, target = constraint.start()
    clock_pairs, data_pairs, clock_half, judged = characterise.constraint_sources(
        constraint, 0.1, 0.3, 0.3, SETTINGS, 3.3)
    times = [t for t, _ in clock_pairs]
    assert times == sorted(times) and [t for t, _ in data_pairs] == sorted(t for t, _ in data_pairs)
    written = SETTINGS.lead + characterise.write_ramp(SETTINGS)
    assert pwl_level(clock_pairs, 0) == (1 - clock) * 3.3
    assert pwl_level(clock_pairs, written) == clock * 3.3
    assert pwl_level(data_pairs, written) == stored * 3.3
    assert pwl_level(clock_pairs, clock_half) == pytest.approx(3.3 / 2)
    shift = -0.1 if kind == "setup" else 0.1
    assert pwl_level(data_pairs, clock_half + shift) == pytest.approx(3.3 / 2)
    assert pwl_level(data_pairs, clock_half + shift - 0.3) == data * 3.3
    assert pwl_level(data_pairs, judged) == (1 - data) * 3.3


@pytest.mark.parametrize("delay, level, works", [
    (1.1 * 0.4 - 1e-6, 3.3, True),
    (1.1 * 0.4 + 1e-6, 3.3, False),
    (0.3, 3.3 - 0.33 + 1e-6, True),
    (0.3, 3.3 - 0.33 - 1e-6, False),
    (None, 3.3, False),
])
def test_constraint_verdict_just_either_side_of_each_limit(delay, level, works):
    assert characterise.constraint_verdict(delay, 0.4, level, 1, 3.3, SETTINGS) is works


def test_a_crossing_that_ngspice_reports_failed_is_none_and_a_garbled_one_raises():
    assert characterise.crossing("meas tran tq when v(q)=1.65 rise=1 td=1e-9 failed!\n", "tq", "stub") is None
    assert characterise.crossing("tq                  =  5.000000e-10\n", "tq", "stub") == pytest.approx(5e-10)
    with pytest.raises(spice.SpiceError):
        characterise.crossing("tq = garbled\n", "tq", "stub")
    with pytest.raises(spice.SpiceError, match="missing"):
        characterise.crossing("", "tq", "stub")


@pytest.mark.parametrize("constraint, start", [
    (characterise.Constraint("setup", "rise", "rise"), (0, 0, 0, 1)),
    (characterise.Constraint("setup", "fall", "fall"), (1, 1, 1, 0)),
    (characterise.Constraint("hold", "rise", "rise"), (0, 0, 1, 0)),
    (characterise.Constraint("hold", "fall", "fall"), (1, 1, 0, 1)),
])
def test_constraint_start_makes_passing_take_a_write(constraint, start):
    assert constraint.start() == start


# STORED STATES OF A FLIP-FLOP

FLIPFLOP = celltable.Cell("ebhv_detff_cfi_1", "flipflop", ["CLK", "D"], ["Q"], {"Q": "IQ"}, "auto", "",
                          CASES / "ebhv_detff_cfi_1.spice", "CLK", "D", dont_use=True)
OTHER_VALUE = {node: text.replace("IQ", "!IQ") for node, text in characterise.INNER_NODES["ebhv_detff_cfi_1"].items()}


def stored_leakage(folder, nodes=None):
    values = {}
    for number in range(8):
        deck = characterise.stored_leakage_deck("stand-in", FLIPFLOP, TYPICAL, FLIPFLOP.netlist, nodes, None, [number])
        job = characterise.Job(FLIPFLOP.name, TYPICAL.name, f"leakage_{number}", deck,
                               [f"leak_{number}", f"level_q_{number}"], folder / str(number), 1)
        values.update(characterise.run_job(job).values)
    return characterise.stored_leakage_of(FLIPFLOP, TYPICAL, values, "stand-in")


def test_every_stored_state_holds_its_q(tmp_path):
    found = stored_leakage(tmp_path)
    assert [characterise.stored_when(FLIPFLOP, state) for state, _ in found][:3] == [
        "!CLK&!D&!Q", "!CLK&!D&Q", "!CLK&D&!Q"]
    assert all(power > 0 for _, power in found)


def test_hold_started_at_the_other_q_fails(tmp_path):
    # Inner nodes set for the other stored value: the hold keeps that Q, and the check of Q stops the run.
    with pytest.raises(characterise.CharacteriseError, match="solved to"):
        stored_leakage(tmp_path, OTHER_VALUE)


def test_stored_q_just_past_the_margin_fails():
    values = {f"leak_{n}": 1e-12 for n in range(8)}
    values.update({f"level_q_{n}": (n % 2) * 3.3 for n in range(8)})
    values["level_q_1"] = 0.9 * 3.3 - 0.001
    with pytest.raises(characterise.CharacteriseError, match="in state !CLK&!D&Q"):
        characterise.stored_leakage_of(FLIPFLOP, TYPICAL, values, "stub")
    values["level_q_1"] = 0.9 * 3.3 + 0.001
    assert len(characterise.stored_leakage_of(FLIPFLOP, TYPICAL, values, "stub")) == 8


def test_inner_node_missing_from_the_netlist_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(FLIPFLOP.netlist.read_text().replace(" fb ", " fbx ").replace("Cw6 fb", "Cw6 fbx"))
    with pytest.raises(characterise.CharacteriseError, match="no node fb in ebhv_detff_cfi_1"):
        characterise.inner_levels(FLIPFLOP, netlist)
    with pytest.raises(characterise.CharacteriseError, match="netlist not found"):
        characterise.inner_levels(FLIPFLOP, tmp_path / "none.spice")


def test_flipflop_without_known_inner_nodes_fails():
    other = dataclasses.replace(FLIPFLOP, name="ebhv_detff_x_1")
    with pytest.raises(characterise.CharacteriseError, match="no inner nodes are known"):
        characterise.inner_levels(other, FLIPFLOP.netlist)


# THE FLIP-FLOP'S LIBERTY CELL FROM RUN RESULTS

def clock_values(arc, energy_pj):
    """Measures of one clock arc as a run would give them, with its supply charge set for energy_pj."""
    vdd, values = 3.3, {}
    clock, data, stored = arc.start()
    for row, column in itertools.product(range(5), range(5)):
        key = f"{row}_{column}"
        load = SETTINGS.loads[column] * 1e-12 * vdd * vdd if arc.output_edge == "rise" else 0.0
        values.update({
            f"tin_{key}": 3e-9, f"tout_{key}": 3.2e-9, f"tfirst_{key}": 3.1e-9, f"tsecond_{key}": 3.3e-9,
            f"vend_{key}": (1 - stored) * vdd, f"vfrom_{key}": stored * vdd,
            f"qdd_{key}": -(energy_pj[row][column] * 1e-12 + load) / vdd,
            f"qin_{key}": (-1e-14 if arc.clock_edge == "rise" else 1e-14) * (2 if arc.output_edge == "fall" else 1),
            f"qdata_{key}": -2e-14 if arc.output_edge == "rise" else 2e-14,
            f"istart_{key}": 0.0, f"iend_{key}": 0.0, f"icheck_{key}": 0.0, f"ilow_{key}": -1e-4,
            f"ihigh_{key}": 0.0})
    return values


def input_edge_values(edge, energy_pj):
    """Measures of one input edge that leaves Q, with its supply charge set for energy_pj at every slew."""
    vdd, values = 3.3, {}
    slews = SETTINGS.clock_slews if edge.pin == "clock" else SETTINGS.constraint_slews
    for row in range(len(slews)):
        key = f"{row}_0"
        values.update({f"tin_{key}": 3e-9, f"vfrom_{key}": edge.stored * vdd, f"vend_{key}": edge.stored * vdd,
                       f"qdd_{key}": -energy_pj * 1e-12 / vdd, f"istart_{key}": 0.0, f"iend_{key}": 0.0,
                       f"icheck_{key}": 0.0, f"ilow_{key}": -1e-4, f"ihigh_{key}": 0.0})
    return values


def flipflop_results(energy, input_energy=None):
    results = [characterise.JobResult(characterise.Job(FLIPFLOP.name, TYPICAL.name, f"leakage_{n}", "", [], CASES, 1), {
        f"leak_{n}": (n + 1) * 1e-12, f"level_q_{n}": (n % 2) * 3.3}, 0) for n in range(8)]
    for arc in characterise.CLOCK_ARCS:
        job = characterise.Job(FLIPFLOP.name, TYPICAL.name, arc.name(FLIPFLOP), "", [], CASES, 25)
        results.append(characterise.JobResult(job, clock_values(arc, energy[arc]), 0))
    for number, edge in enumerate(characterise.INPUT_EDGES):
        job = characterise.Job(FLIPFLOP.name, TYPICAL.name, edge.name(FLIPFLOP), "", [], CASES, 5)
        results.append(characterise.JobResult(job, input_edge_values(edge, (input_energy or {}).get(edge, 0.01)), 0))
    for number, constraint in enumerate(characterise.CONSTRAINTS):
        job = characterise.Job(FLIPFLOP.name, TYPICAL.name, constraint.name, "", [], CASES, 0)
        values = {f"passing_{row}_{column}": number + 0.1 * row + 0.01 * column for row in range(3) for column in range(3)}
        values.update({f"failing_{row}_{column}": number + 0.1 * row + 0.01 * column - 0.002
                       for row in range(3) for column in range(3)})
        results.append(characterise.JobResult(job, values, 0, 54))
    for number, pulse in enumerate(characterise.PULSES):
        job = characterise.Job(FLIPFLOP.name, TYPICAL.name, pulse.name, "", [], CASES, 0)
        values = {}
        for slew in range(len(characterise.pulse_slews(SETTINGS))):
            values.update({f"storing_{slew}": 0.1 + 0.05 * slew + 0.01 * number,
                           f"failing_{slew}": 0.095 + 0.05 * slew + 0.01 * number})
        results.append(characterise.JobResult(job, values, 0, 20))
    return results


def test_flipflop_cell_keeps_the_energy_of_each_clock_edge_apart():
    energy = {arc: [[1.0] * 5 for _ in range(5)] for arc in characterise.CLOCK_ARCS}
    energy[characterise.ClockArc("rise", "rise")][0][0] = 0.03
    energy[characterise.ClockArc("fall", "rise")][0][0] = 0.15
    energy[characterise.ClockArc("rise", "fall")][4][4] = 0.22
    energy[characterise.ClockArc("fall", "fall")][4][4] = 0.32
    view = characterise.cell_view(FLIPFLOP, TYPICAL, 20.0, SETTINGS, flipflop_results(energy))
    groups = {power.when: power for power in view.pins[2].power}
    assert sorted(groups) == ["!CLK", "CLK"] and {power.related_pin for power in groups.values()} == {"CLK"}
    # After a rising edge CLK is high while Q moves, after a falling one it is low
    assert groups["CLK"].tables["rise_power"].values[0][0] == pytest.approx(0.03, rel=1e-6)
    assert groups["!CLK"].tables["rise_power"].values[0][0] == pytest.approx(0.15, rel=1e-6)
    assert groups["CLK"].tables["fall_power"].values[4][4] == pytest.approx(0.22, rel=1e-6)
    assert groups["!CLK"].tables["fall_power"].values[4][4] == pytest.approx(0.32, rel=1e-6)
    assert view.ff == {"next_state": "D", "clocked_on": "CLK", "clocked_on_also": "!CLK"} and view.dont_use
    assert [pin.name for pin in view.pins] == ["CLK", "D", "Q"] and view.pins[0].clock
    assert view.pins[0].rise_capacitance == pytest.approx(2e-14 / 3.3 / 1e-12)
    assert view.pins[1].rise_capacitance == pytest.approx(2e-14 / 3.3 / 1e-12)
    assert [timing.timing_type for timing in view.pins[2].timing] == ["rising_edge", "falling_edge"]
    assert [timing.timing_type for timing in view.pins[1].timing] == [
        "setup_rising", "setup_falling", "hold_rising", "hold_falling"]
    setup = view.pins[1].timing[0]
    assert setup.tables["rise_constraint"].values[2][1] == pytest.approx(0.212)
    assert setup.tables["fall_constraint"].values[0][0] == pytest.approx(1.002)
    assert view.leakage == pytest.approx(4.5)
    assert [when for when, _ in view.states][-1] == "CLK&D&Q"
    # PULSES holds high D0, high D1, low D0, low D1; the largest CLK slew of D1 sets each level
    assert view.pins[0].min_pulse_width_high == pytest.approx(0.31)
    assert view.pins[0].min_pulse_width_low == pytest.approx(0.33)


def test_flipflop_cell_takes_dont_use_from_the_cell_table():
    energy = {arc: [[1.0] * 5 for _ in range(5)] for arc in characterise.CLOCK_ARCS}
    cell = dataclasses.replace(FLIPFLOP, dont_use=False)
    assert not characterise.cell_view(cell, TYPICAL, 20.0, SETTINGS, flipflop_results(energy)).dont_use


def test_flipflop_cell_without_a_constraint_search_fails():
    energy = {arc: [[1.0] * 5 for _ in range(5)] for arc in characterise.CLOCK_ARCS}
    results = [r for r in flipflop_results(energy) if r.job.name != "hold_falling_Drise"]
    with pytest.raises(characterise.CharacteriseError, match="no search of hold_falling_Drise"):
        characterise.cell_view(FLIPFLOP, TYPICAL, 20.0, SETTINGS, results)


def test_flipflop_cell_without_a_pulse_search_or_its_width_fails():
    energy = {arc: [[1.0] * 5 for _ in range(5)] for arc in characterise.CLOCK_ARCS}
    results = [r for r in flipflop_results(energy) if r.job.name != "min_pulse_width_low_D1"]
    with pytest.raises(characterise.CharacteriseError, match="no search of min_pulse_width_low_D1"):
        characterise.cell_view(FLIPFLOP, TYPICAL, 20.0, SETTINGS, results)
    results = flipflop_results(energy)
    del next(r for r in results if r.job.name == "min_pulse_width_high_D0").values["storing_4"]
    with pytest.raises(characterise.CharacteriseError, match="min_pulse_width_high_D0: no least storing width at "
                                                             "CLK slew 1 ns"):
        characterise.cell_view(FLIPFLOP, TYPICAL, 20.0, SETTINGS, results)


def test_flipflop_q_off_its_stored_value_before_the_edge_fails():
    energy = {arc: [[1.0] * 5 for _ in range(5)] for arc in characterise.CLOCK_ARCS}
    results = flipflop_results(energy)
    results[8].values["vfrom_3_1"] = 1.8
    with pytest.raises(characterise.CharacteriseError, match="before the clock edge, not at the stored 0 V, at point 3_1"):
        characterise.cell_view(FLIPFLOP, TYPICAL, 20.0, SETTINGS, results)


def test_clock_to_q_run_writes_the_old_value_first():
    found = characterise.settings()
    arc = characterise.ClockArc("rise", "fall")
    points = characterise.clock_points(FLIPFLOP, arc, TYPICAL, found)
    light, heavy = points[0], points[len(found.loads) - 1]
    clock = [level for _, level in light.sources["CLK"]]
    assert clock[:5] == [TYPICAL.vdd, TYPICAL.vdd, 0.0, 0.0, TYPICAL.vdd]
    first_edge, data_move, measured_edge = (light.sources["CLK"][2][0], light.sources["D"][1][0],
                                            light.sources["CLK"][3][0])
    assert first_edge < data_move < measured_edge
    # Q settles on its load before D moves, so a heavier load waits longer
    assert heavy.sources["D"][1][0] - light.sources["D"][1][0] == pytest.approx(
        found.settle_per_pf * (found.loads[-1] - found.loads[0]))


# INPUT EDGES THAT LEAVE Q

def data_edge(edge, clock, stored):
    return characterise.InputEdge("data", edge, clock, stored)


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_data_pin_energy_takes_the_larger_of_the_two_stored_values(first, second):
    energy = {arc: [[1.0] * 5 for _ in range(5)] for arc in characterise.CLOCK_ARCS}
    inputs = {data_edge("rise", 1, 0): first, data_edge("rise", 1, 1): second}
    view = characterise.cell_view(FLIPFLOP, TYPICAL, 20.0, SETTINGS, flipflop_results(energy, inputs))
    groups = {power.when: power for power in view.pins[1].power}
    assert sorted(groups) == ["!CLK", "CLK"]
    assert groups["CLK"].tables["rise_power"].values == [[pytest.approx(max(first, second))] * 3]
    assert groups["CLK"].tables["fall_power"].values == [[pytest.approx(0.01)] * 3]
    assert groups["CLK"].related_pin == "" and groups["CLK"].tables["rise_power"].index_2 is None


def test_clock_pin_energy_has_a_group_for_each_stored_value():
    energy = {arc: [[1.0] * 5 for _ in range(5)] for arc in characterise.CLOCK_ARCS}
    inputs = {characterise.InputEdge("clock", "fall", 0, 1): 0.11, characterise.InputEdge("clock", "rise", 0, 0): -0.006}
    view = characterise.cell_view(FLIPFLOP, TYPICAL, 20.0, SETTINGS, flipflop_results(energy, inputs))
    groups = {power.when: power for power in view.pins[0].power}
    assert sorted(groups) == ["!D&!Q", "D&Q"]
    assert groups["D&Q"].tables["fall_power"].values[0] == [pytest.approx(0.11)] * 5
    assert groups["!D&!Q"].tables["rise_power"].values[0] == [pytest.approx(-0.006)] * 5


def test_input_edge_that_moves_q_fails():
    energy = {arc: [[1.0] * 5 for _ in range(5)] for arc in characterise.CLOCK_ARCS}
    results = flipflop_results(energy)
    edge = characterise.InputEdge("clock", "rise", 0, 1)
    result = next(r for r in results if r.job.name == edge.name(FLIPFLOP))
    result.values["vend_2_0"] = 1.2
    with pytest.raises(characterise.CharacteriseError, match="CLK-rise_Q1: Q at 1.2 V, not at the stored 3.3 V"):
        characterise.cell_view(FLIPFLOP, TYPICAL, 20.0, SETTINGS, results)


def test_flipflop_cell_without_an_input_edge_run_fails():
    energy = {arc: [[1.0] * 5 for _ in range(5)] for arc in characterise.CLOCK_ARCS}
    results = [r for r in flipflop_results(energy) if r.job.name != "D-fall_CLK0_Q1"]
    with pytest.raises(characterise.CharacteriseError, match="no run of D-fall_CLK0_Q1"):
        characterise.cell_view(FLIPFLOP, TYPICAL, 20.0, SETTINGS, results)


def test_input_edge_run_writes_the_level_it_leaves_first():
    found = characterise.settings()
    points = characterise.input_edge_points(FLIPFLOP, data_edge("rise", 0, 1), TYPICAL, found)
    assert len(points) == len(found.constraint_slews)
    data = [level for _, level in points[0].sources["D"]]
    assert data[:5] == [TYPICAL.vdd, TYPICAL.vdd, 0.0, 0.0, TYPICAL.vdd]
    assert {level for _, level in points[0].sources["CLK"]} == {0.0}

# MINIMUM PULSE WIDTH

def test_pulse_search_brackets_a_known_boundary():
    calls = []
    storing, failing = characterise.bisect(boundary(0.2337, calls), 0.02, 1.30, 10, 0.005, "stub")
    assert failing < 0.2337 <= storing and storing - failing == pytest.approx(0.005)
    assert calls[:3] == [1.30, 0.02, 0.66] and len(calls) == 10


def test_pulse_search_that_stores_at_its_shortest_pulse_gives_that_pulse():
    calls = []
    assert characterise.bisect(boundary(0.0, calls), 0.02, 1.30, 10, 0.005, "stub") == (0.02, None)
    assert calls == [1.30, 0.02]


def test_pulse_search_that_does_not_store_at_its_longest_pulse_fails():
    with pytest.raises(characterise.CharacteriseError, match="the longest pulse of 1.3 ns does not store"):
        characterise.bisect(boundary(1.31), 0.02, 1.30, 10, 0.005, "stub")


def test_pulse_search_that_runs_out_of_steps_fails():
    calls = []
    with pytest.raises(characterise.CharacteriseError, match="still wider than 0.005 ns after 9 runs"):
        characterise.bisect(boundary(0.2337, calls), 0.02, 1.30, 9, 0.005, "stub")
    assert len(calls) == 9


def test_largest_of_unequal_pulse_widths_is_picked_in_either_order():
    cases = [(0.155, 0.15), (0.43, 0.425), (0.02, None), (0.1, 0.095)]
    for order in (cases, cases[::-1]):
        assert characterise.pulse_width(order, "stub") == 0.43
    assert characterise.pulse_width([(0.2000004, 0.195)], "stub") == 0.200001
    assert characterise.pulse_width([(0.02 + 82 * 0.005, 0.425)], "stub") == 0.43


@pytest.mark.parametrize("brackets, message", [
    ([(0.02, None), (0.02, None)], "every case stored at the shortest pulse"),
    ([(0.1, 0.1), (0.2, 0.15)], "not a search result"),
    ([], "no pulse search"),
])
def test_pulse_width_without_a_real_bracket_fails(brackets, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.pulse_width(brackets, "stub")


@pytest.mark.parametrize("width, ramp", [(0.4, 0.083), (0.1, 1.667), (1.667, 1.667)])
def test_pulse_crossings_lie_width_apart_at_half_the_swing(width, ramp):
    pairs = characterise.pulse_pairs(2.0, width, ramp, 0.0, 3.3)
    times = [t for t, _ in pairs]
    assert times == sorted(times) and len(set(times)) == len(times) == (4 if width > ramp else 3)
    assert pwl_level(pairs, 2.0 + ramp / 2) == pytest.approx(1.65)
    assert pwl_level(pairs, 2.0 + ramp / 2 + width) == pytest.approx(1.65)
    assert max(level for _, level in pairs) <= 3.3 and pairs[-1] == (2.0 + width + ramp, 0.0)


@pytest.mark.parametrize("pulse", characterise.PULSES, ids=lambda pulse: pulse.name)
def test_pulse_run_writes_the_old_value_then_moves_d_well_before_the_pulse(pulse):
    clock, old, new = pulse.start()
    assert (clock == 1) is (pulse.level == "high") and old == 1 - pulse.value and new == pulse.value
    clock_pairs, data_pairs, begin, judged = characterise.pulse_sources(pulse, 0.2, 1.0, SETTINGS, 3.3)
    assert [t for t, _ in clock_pairs] == sorted(t for t, _ in clock_pairs)
    written = SETTINGS.lead + characterise.write_ramp(SETTINGS)
    assert pwl_level(clock_pairs, 0) == clock * 3.3 and pwl_level(clock_pairs, written) == (1 - clock) * 3.3
    assert pwl_level(data_pairs, written) == old * 3.3
    assert pwl_level(data_pairs, begin - SETTINGS.data_lead) == new * 3.3
    assert pwl_level(data_pairs, begin - SETTINGS.data_lead - 1e-6) != new * 3.3
    ramp = 1.0 / SETTINGS.ramp_share
    assert pwl_level(clock_pairs, begin + ramp / 2) == pytest.approx(1.65)
    assert pwl_level(clock_pairs, begin + ramp / 2 + 0.2) == pytest.approx(1.65)
    assert judged == pytest.approx(begin + 0.2 + ramp + SETTINGS.constraint_check)


class Reply:
    """A session that answers every run with the text given."""

    def __init__(self, text):
        self.text = text

    def ask(self, commands, may_fail=()):
        return self.text


def pulse_job():
    pulse = characterise.Pulse("high", 1)
    return characterise.PulseJob(FLIPFLOP, TYPICAL, pulse.name, "", CASES, pulse, SETTINGS)


@pytest.mark.parametrize("judged, stores", [(2.98, True), (2.96, False)])
def test_pulse_run_stores_within_the_margin_of_the_new_value(judged, stores):
    reply = Reply(f"vstart = 3.3\nvfrom = 0.001\nvjudged = {judged}\n")
    assert pulse_job().stores(reply, 0.2, 0.05) is stores


@pytest.mark.parametrize("text, error, message", [
    ("vstart = 3.3\nvfrom = 0.001\n", spice.SpiceError, "measure vjudged is missing"),
    ("vstart = 3.3\nvfrom = 0.001\nvjudged = failed\n", spice.SpiceError, "cannot read"),
    ("vstart = 3.3\nvfrom = 3.3\nvjudged = 3.3\n", characterise.CharacteriseError, "before the pulse at 3.3 V"),
    ("vstart = 0\nvfrom = 0\nvjudged = 3.3\n", characterise.CharacteriseError, "Q starts at 0 V"),
])
def test_pulse_run_with_a_missing_measure_or_a_first_edge_that_did_not_write_fails(text, error, message):
    with pytest.raises(error, match=message):
        pulse_job().stores(Reply(text), 0.2, 0.05)


def test_flipflop_jobs_hold_one_pulse_search_of_each_level_and_value(tmp_path):
    jobs = characterise.flipflop_jobs(FLIPFLOP, TYPICAL, FLIPFLOP.netlist, SETTINGS, tmp_path)
    pulses = [job for job in jobs if isinstance(job, characterise.PulseJob)]
    assert [job.name for job in pulses] == ["min_pulse_width_high_D0", "min_pulse_width_high_D1",
                                            "min_pulse_width_low_D0", "min_pulse_width_low_D1"]
    assert all(job.folder == tmp_path / job.name for job in pulses)
    # high D1: CLK high, D at the old 0 and Q holding the new 1 in the .ic
    deck = pulses[1].deck
    assert "vclk clk 0 3.3\n" in deck and "vd d 0 0\n" in deck and "v(q)=3.3" in deck


def test_pulse_search_in_a_session_that_ngspice_refuses_fails(tmp_path):
    job = characterise.pulse_job(FLIPFLOP, TYPICAL, FLIPFLOP.netlist, characterise.Pulse("low", 1), SETTINGS, tmp_path)
    job.deck = job.deck.replace(" ebhv_detff_cfi_1\n", " ebhv_nosuch_1\n", 1)
    assert "ebhv_nosuch_1" in job.deck
    with pytest.raises(spice.SpiceError):
        job.run()
    assert (tmp_path / job.name / "ngspice.log").is_file()
