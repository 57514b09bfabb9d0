import dataclasses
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


def edge(cell, folder, leak_pw=0.0):
    arc = characterise.combinational_arcs(cell)[0]
    variant = next(v for v in arc.variants if v.input_edge == "rise")
    points = characterise.edge_points(cell, arc, variant, TYPICAL, SETTINGS)
    deck = characterise.transient_deck("stub", cell, TYPICAL, cell.netlist, points, SETTINGS)
    measures = [f"{m}_{p.key}" for p in points for m in characterise.EDGE_MEASURES]
    job = characterise.Job(cell.name, TYPICAL.name, "edge", deck, measures, folder, len(points))
    values = characterise.run_job(job).values
    return variant, characterise.edge_result(values, variant, TYPICAL, SETTINGS, leak_pw, leak_pw, "stub")


def window_ns(row, column):
    """From the start of the input ramp to the end of the transient."""
    return SETTINGS.slews[row] / 0.6 + SETTINGS.settle + SETTINGS.settle_per_pf * SETTINGS.loads[column]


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
            # Only the resistor draws from VDD; a falling output adds no load energy.
            assert result.energy[row][column] == pytest.approx(SUPPLY_W * window_ns(row, column) * 1e3, rel=1e-3)
    assert result.capacitance == pytest.approx(0.005, rel=1e-3)


def test_rising_output_takes_the_load_energy_off(tmp_path):
    variant, result = edge(stub("ebhv_stubrise_1", "A"), tmp_path)
    assert (variant.input_edge, variant.output_edge) == ("rise", "rise")
    for row, column in [(0, 0), (2, 2), (4, 4)]:
        load_pj = SETTINGS.loads[column] * 3.3 ** 2
        assert result.energy[row][column] == pytest.approx(
            SUPPLY_W * window_ns(row, column) * 1e3 - load_pj, rel=1e-3)
        assert result.slew[row][column] == pytest.approx(1.2, abs=1e-4)


def test_leakage_is_taken_off_the_energy(tmp_path):
    _, result = edge(stub("ebhv_stub_1", "!A"), tmp_path, leak_pw=SUPPLY_W * 1e12)
    assert max(abs(value) for row in result.energy for value in row) < 1e-5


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
    with pytest.raises(characterise.CharacteriseError, match="not settled at its rail, at point 2_2"):
        characterise.edge_result(values, variant, TYPICAL, SETTINGS, 0.0, 0.0, "stub")
    values["vend_2_2"] = 0.01 * 3.3 - 0.001
    values["qin_2_2"] = -1e-15
    characterise.edge_result(values, variant, TYPICAL, SETTINGS, 0.0, 0.0, "stub")


def test_input_charge_of_the_wrong_sign_fails():
    values = {f"{m}_{r}_{c}": 1e-9 for m in characterise.EDGE_MEASURES for r in range(5) for c in range(5)}
    values.update({f"tsecond_{r}_{c}": 2e-9 for r in range(5) for c in range(5)})
    values.update({f"vend_{r}_{c}": 0.0 for r in range(5) for c in range(5)})
    values["qin_2_2"] = 1e-15
    with pytest.raises(characterise.CharacteriseError, match="wrong sign"):
        characterise.edge_result(values, characterise.Variant("rise", "fall", ()), TYPICAL, SETTINGS, 0, 0, "stub")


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
])
def test_settings_just_past_a_limit_fail(tmp_path, changes, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.settings(table(tmp_path, **changes))


def test_settings_at_the_limits_pass(tmp_path):
    found = characterise.settings(table(tmp_path, slew_low_pct=49.9, slew_high_pct=99.9, settled_share=0.199))
    assert found.slew_low_pct == 49.9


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
