import re
import shutil
from pathlib import Path

import pytest

from ebhvdetgen import blockreport
from ebhvdetgen.blockreport import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "blockreport"
CASE_CORNERS = ("typ_3p30V_27C", "slow_3p00V_27C")       # the corners of the case report
BLOCK_FILES = {"3_area.rpt": "3_area.rpt", "5_wire_length.rpt": "5_wire_length.rpt",
               "6_timing.rpt": "6_timing.rpt", "6_final.def": "6_final_def.txt"}


def case(name):
    return (CASES / name).read_text()


def parse_timing(text, source):
    return blockreport.parse_timing(text, source, CASE_CORNERS)


def make_block(tmp_path, **texts):
    """A build/block folder from the cases, with some files replaced (text) or left out (None)."""
    block = tmp_path / "block"
    block.mkdir()
    lefs = tmp_path / "lef"
    lefs.mkdir()
    for path in (CASES / "lef").glob("*.lef"):
        shutil.copy(path, lefs / path.name)
    for name, source in BLOCK_FILES.items():
        key = name.replace(".", "_")
        text = texts.get(key, case(source))
        if text is not None:
            (block / name).write_text(text)
    return block


def run_main(tmp_path, block):
    out = tmp_path / "report.md"
    status = blockreport.main(["--block-dir", str(block), "--lef-dir", str(tmp_path / "lef"),
                               "--sdc", str(CASES / "clock.sdc"),
                               "--out", str(out), "--run", "make at 0000000", "--corners", *CASE_CORNERS])
    return status, out


def swap_paths(text, section):
    """The report with the two paths of one section in the other order."""
    start = text.index(section)
    end = text.index("====", start + 4)
    body = text[start + len(section) + 1:end]
    first, second = body.split("\nStartpoint: ")
    return text[:start + len(section) + 1] + "Startpoint: " + second + "\n" + first + "\n" + text[end:]


# TIMING REPORT
def test_timing_report_reads_every_section():
    paths = parse_timing(case("6_timing.rpt"), "case")
    assert len(paths) == 8
    assert all(path.capture_edge == key[2] for key, found in paths.items() for path in found)


@pytest.mark.parametrize("section,slack,endpoint", [
    ("==== corner typ_3p30V_27C check setup capture rise", 6.9592, "q[12]"),
    ("==== corner typ_3p30V_27C check hold capture fall", 0.3708, "u_bit8"),
])
def test_worst_slack_in_both_orders(section, slack, endpoint):
    text = case("6_timing.rpt")
    swapped = swap_paths(text, section)
    assert swapped != text
    key = tuple(section.split()[i] for i in (2, 4, 6))
    for report in (text, swapped):
        found = parse_timing(report, "case")[key]
        assert len(found) == 2
        worst = blockreport.worst_path(found)
        assert worst.slack == slack and worst.endpoint.startswith(endpoint)


def test_worst_path_of_unequal_slacks():
    low = blockreport.TimingPath("a", "b", "max", "typ", "rise", 1.0, 2.0, 1.0)
    high = blockreport.TimingPath("c", "d", "max", "typ", "rise", 1.0, 3.0, 2.0)
    assert blockreport.worst_path([low, high]) is low
    assert blockreport.worst_path([high, low]) is low


def test_garbled_line_fails():
    with pytest.raises(ReportError, match="not understood"):
        parse_timing(case("timing_garbled.rpt"), "case")


def test_missing_section_fails():
    with pytest.raises(ReportError, match="slow_3p00V_27C check hold capture fall is missing"):
        parse_timing(case("timing_missing_section.rpt"), "case")


def test_section_without_a_path_fails():
    text = case("6_timing.rpt")
    start = text.index("==== corner slow_3p00V_27C check setup capture fall")
    end = text.index("==== corner slow_3p00V_27C check hold capture rise")
    header = "==== corner slow_3p00V_27C check setup capture fall\nNo paths found.\n"
    with pytest.raises(ReportError, match="not understood"):
        parse_timing(text[:start] + header + text[end:], "case")
    with pytest.raises(ReportError, match="no path"):
        parse_timing(text[:start] + header.splitlines()[0] + "\n" + text[end:], "case")


def test_report_without_its_end_fails():
    with pytest.raises(ReportError, match="without ==== end"):
        parse_timing(case("6_timing.rpt").replace("==== end\n", ""), "case")


def test_path_of_the_wrong_edge_fails():
    text = case("6_timing.rpt")
    start = text.index("==== corner typ_3p30V_27C check setup capture fall")
    edited = text[:start] + text[start:].replace("clock clk (fall edge)", "clock clk (rise edge)", 1)
    with pytest.raises(ReportError, match="captured on rise"):
        parse_timing(edited, "case")


# Slacks are printed to four digits, so a slack one digit off its arrival and required times is
# rounding and two digits off is a garbled report.
@pytest.mark.parametrize("printed,fails", [("6.9593", False), ("6.9594", True)])
def test_slack_arithmetic_just_past_rounding(printed, fails):
    text = case("6_timing.rpt").replace("6.9592   slack (MET)", f"{printed}   slack (MET)", 1)
    if fails:
        with pytest.raises(ReportError, match="does not follow"):
            parse_timing(text, "case")
    else:
        parse_timing(text, "case")


def test_slack_marked_against_its_sign_fails():
    text = case("6_timing.rpt").replace("6.9592   slack (MET)", "6.9592   slack (VIOLATED)", 1)
    with pytest.raises(ReportError, match="marked VIOLATED"):
        parse_timing(text, "case")


@pytest.mark.parametrize("slack,fails", [(0.0, False), (-0.0001, True)])
def test_negative_slack_just_past_zero(slack, fails):
    path = blockreport.TimingPath("a", "b", "min", "typ_3p30V_27C", "rise", 1.0, 1.0 - slack, slack)
    worst = {("typ_3p30V_27C", "hold", "rise"): path}
    if fails:
        with pytest.raises(ReportError, match="negative slack"):
            blockreport.check_slacks(worst)
    else:
        blockreport.check_slacks(worst)


def test_corner_outside_the_list_fails():
    with pytest.raises(ReportError, match="corner typ_3p30V_27C is not one of"):
        blockreport.parse_timing(case("6_timing.rpt"), "case", ("slow_3p00V_27C",))


def test_sign_off_corners_are_asked_for_by_default(tmp_path):
    status = blockreport.main(["--block-dir", str(make_block(tmp_path)), "--lef-dir", str(tmp_path / "lef"),
                               "--sdc", str(CASES / "clock.sdc"),
                               "--out", str(tmp_path / "report.md"), "--run", "make at 0000000"])
    assert status == 1 and not (tmp_path / "report.md").exists()


# SLEW AND LOAD LIMITS
LIMIT_ROW = "u_bit6/CLK                              1.0000    0.3453    0.6547 (MET)"


def limits(text):
    return blockreport.parse_limits(text, "case", CASE_CORNERS)


def test_limits_of_every_corner():
    found = limits(case("6_timing.rpt"))
    assert found["typ_3p30V_27C"]["max slew"] == blockreport.Limit("u_bit6/CLK", 1.0, 0.3453, 0.6547)
    assert found["slow_3p00V_27C"]["max capacitance"].slack == 0.099
    blockreport.check_limits(found)


@pytest.mark.parametrize("order", ["as violators", "reversed"])
def test_least_limit_slack_in_both_orders(order):
    rows = [LIMIT_ROW, "u_bit7/CLK                              1.0000    0.9000    0.1000 (MET)"]
    if order == "reversed":
        rows.reverse()
    text = case("6_timing.rpt").replace(LIMIT_ROW, "\n".join(rows), 1)
    assert limits(text)["typ_3p30V_27C"]["max slew"].pin == "u_bit7/CLK"


@pytest.mark.parametrize("value,slack,mark,fails", [
    ("1.0000", "0.0000", "MET", False), ("1.0001", "-0.0001", "VIOLATED", True)])
def test_limit_just_past_its_value(value, slack, mark, fails):
    row = f"u_bit6/CLK                              1.0000    {value}    {slack} ({mark})"
    found = limits(case("6_timing.rpt").replace(LIMIT_ROW, row, 1))
    if fails:
        with pytest.raises(ReportError, match="limit violated: typ_3p30V_27C max slew at u_bit6/CLK"):
            blockreport.check_limits(found)
    else:
        blockreport.check_limits(found)


@pytest.mark.parametrize("row,message", [
    ("u_bit6/CLK                              1.0000    0.3453    0.6549 (MET)", "does not follow"),
    ("u_bit6/CLK                              1.0000    1.3453   -0.3453 (MET)", "marked MET"),
    ("u_bit6/CLK                              1.0000    0.3453", "not understood"),
])
def test_garbled_limit_row_fails(row, message):
    with pytest.raises(ReportError, match=message):
        limits(case("6_timing.rpt").replace(LIMIT_ROW, row, 1))


def test_missing_limit_section_or_table_fails():
    text = case("6_timing.rpt")
    start, end = text.index("==== corner slow_3p00V_27C limits"), text.index("==== annotation")
    with pytest.raises(ReportError, match="slow_3p00V_27C limits is missing"):
        limits(text[:start] + text[end:])
    with pytest.raises(ReportError, match="second max slew table"):
        limits(text.replace("==== corner slow_3p00V_27C limits\n", "", 1))
    start = text.index("==== corner typ_3p30V_27C limits")
    cut = text.index("max capacitance", start)
    end = text.index("==== corner slow_3p00V_27C limits")
    with pytest.raises(ReportError, match="no max capacitance table"):
        limits(text[:cut] + text[end:])


def test_limit_violation_fails_the_run_after_the_report(tmp_path):
    row = "u_bit6/CLK                              1.0000    1.6500   -0.6500 (VIOLATED)"
    status, out = run_main(tmp_path, make_block(tmp_path, **{"6_timing_rpt": case("6_timing.rpt").replace(LIMIT_ROW, row, 1)}))
    assert status == 1
    assert "| typ_3p30V_27C | max slew | u_bit6/CLK | 1.0000 ns | 1.6500 ns | -0.6500 ns |" in out.read_text()


# PARASITICS
def annotation(text):
    return blockreport.parse_annotation(text, "case")


def test_unannotated_drivers_without_load_pass():
    unannotated, partial, unloaded = annotation(case("6_timing.rpt"))
    assert unannotated == ["u_spare_inv0/Y", "u_spare_inv1/Y"] == unloaded and partial == []
    blockreport.check_annotation(unannotated, partial, unloaded)


def test_unannotated_driver_with_a_load_fails():
    text = case("6_timing.rpt").replace("Found 2 unannotated drivers.\n", "Found 3 unannotated drivers.\n u_clk_root/Y\n")
    with pytest.raises(ReportError, match="no parasitics from the SPEF: u_clk_root/Y"):
        blockreport.check_annotation(*annotation(text))


def test_partially_unannotated_driver_fails():
    text = case("6_timing.rpt").replace("Found 0 partially unannotated drivers.",
                                        "Found 1 partially unannotated drivers.\n u_bit3/Q")
    with pytest.raises(ReportError, match="u_bit3/Q"):
        blockreport.check_annotation(*annotation(text))


@pytest.mark.parametrize("old,new,message", [
    ("Found 2 unannotated drivers.", "Found 4 unannotated drivers.", "announced, not listed"),
    ("Found 2 unannotated drivers.", "Found two unannotated drivers.", "expected 'Found N unannotated"),
    ("==== unloaded\n", "", "section unloaded is missing"),
    ("==== annotation\n", "", "section annotation is missing"),
])
def test_garbled_or_missing_annotation_fails(old, new, message):
    text = case("6_timing.rpt")
    assert old in text
    with pytest.raises(ReportError, match=message):
        annotation(text.replace(old, new, 1))


# AREA AND WIRING
SITE = ("ebhvSite", 0.48, 5.04)


def floorplan_and_cells(def_text=None):
    macros = blockreport.read_macros(sorted((CASES / "lef").glob("*.lef")))
    floorplan = blockreport.parse_def(def_text or case("6_final_def.txt"), "case")
    return floorplan, macros, SITE


def test_garbled_or_repeated_cell_lef_fails(tmp_path):
    garbled = tmp_path / "ebhv_inv_1.lef"
    garbled.write_text(case("lef/ebhv_inv_1.lef").replace("SIZE 1.92 BY 5.04 ;", "SIZE 1.92 5.04 ;"))
    with pytest.raises(ReportError, match="ebhv_inv_1.lef"):
        blockreport.read_macros([garbled])
    with pytest.raises(ReportError, match="in another LEF too"):
        blockreport.read_macros([CASES / "lef" / "ebhv_inv_1.lef"] * 2)


def test_row_on_another_site_fails():
    with pytest.raises(ReportError, match="a row is on site ebhvSite, not on otherSite"):
        blockreport.block_area(*floorplan_and_cells()[:2], ("otherSite", 0.48, 5.04), (29.0, 60.0))


def test_area_of_the_small_block():
    area = blockreport.block_area(*floorplan_and_cells(), (29.0, 60.0))
    assert area.rows == 2
    assert area.die == pytest.approx(6.72 * 15.12)
    assert area.core == pytest.approx(20 * 0.48 * 5.04)
    assert area.logic == pytest.approx(4 * 0.48 * 5.04)
    assert area.taps == pytest.approx(8 * 0.48 * 5.04)
    assert area.fill == pytest.approx(8 * 0.48 * 5.04)
    assert area.utilisation == pytest.approx(60.0)


@pytest.mark.parametrize("reported,fails", [
    ((29.0304 - 0.5, 60.0), False), ((29.0304 - 0.501, 60.0), True),
    ((29.0, 60.5), False), ((29.0, 60.501), True),
])
def test_area_against_openroad_just_past_rounding(reported, fails):
    if fails:
        with pytest.raises(ReportError, match="disagrees"):
            blockreport.block_area(*floorplan_and_cells(), reported)
    else:
        blockreport.block_area(*floorplan_and_cells(), reported)


def test_unfilled_row_fails():
    text = case("6_final_def.txt").replace("COMPONENTS 10 ;", "COMPONENTS 9 ;")
    text = text.replace("    - FILLER_1_7 ebhv_fill_1 + SOURCE DIST + PLACED ( 4320 10080 ) FS ;\n", "")
    with pytest.raises(ReportError, match="not filled"):
        blockreport.block_area(*floorplan_and_cells(text), (29.0, 60.0))


def test_garbled_component_fails():
    text = case("6_final_def.txt").replace("+ PLACED ( 1920 5040 ) N ;", "+ PLACED ( 1920 5040 N ;")
    with pytest.raises(ReportError, match="component line not understood"):
        blockreport.parse_def(text, "case")


def test_def_without_components_fails():
    text = case("6_final_def.txt")
    text = text[:text.index("COMPONENTS 10")] + text[text.index("END COMPONENTS") + len("END COMPONENTS\n"):]
    with pytest.raises(ReportError, match="no COMPONENTS"):
        blockreport.parse_def(text, "case")


def test_wire_length_table():
    assert blockreport.parse_wire_length(case("5_wire_length.rpt"), "case") == {"Metal2": 12.48, "Metal3": 7.56}


def test_garbled_wire_length_fails():
    text = case("5_wire_length.rpt").replace("7.56um", "7.56 um")
    with pytest.raises(ReportError, match="not understood"):
        blockreport.parse_wire_length(text, "case")


def test_garbled_area_line_fails():
    with pytest.raises(ReportError, match="Design area"):
        blockreport.parse_design_area("Design area 29 um^2 60 utilization.\n", "case")


# WHOLE REPORT
def test_report_of_the_small_block(tmp_path):
    status, out = run_main(tmp_path, make_block(tmp_path))
    assert status == 0
    text = out.read_text()
    assert "make at 0000000" in text
    assert "| Utilisation | 60.0 % of the core, taps counted |" in text
    assert "| Wire length, detailed route | 20.0 um |" in text
    assert "| typ_3p30V_27C | setup | rise | 6.9592 | u_bit12 | q[12] |" in text
    assert "| slow_3p00V_27C | hold | fall |" in text
    assert "period of 20 ns" in text


@pytest.mark.parametrize("missing", ["3_area_rpt", "5_wire_length_rpt", "6_timing_rpt", "6_final_def"])
def test_missing_file_fails(tmp_path, missing):
    status, out = run_main(tmp_path, make_block(tmp_path, **{missing: None}))
    assert status == 1
    assert not out.exists()


def test_negative_slack_fails_the_run(tmp_path):
    text = case("6_timing.rpt")
    path = parse_timing(text, "case")[("slow_3p00V_27C", "hold", "rise")][0]
    start = text.index("==== corner slow_3p00V_27C check hold capture rise")
    end = text.index("==== corner slow_3p00V_27C check hold capture fall")
    body = text[start:end].replace(f"{path.required:.4f}   data required time",
                                   f"{path.arrival + 0.0001:.4f}   data required time")
    body = body.replace(f"{path.slack:.4f}   slack (MET)", "-0.0001   slack (VIOLATED)")
    status, out = run_main(tmp_path, make_block(tmp_path, **{"6_timing_rpt": text[:start] + body + text[end:]}))
    assert status == 1
    assert "| slow_3p00V_27C | hold | rise | -0.0001 |" in out.read_text()


# COMMITTED REPORT
def test_committed_report_matches_the_build():
    from ebhvdetgen.rules import ROOT
    built, committed = ROOT / "build" / "block" / "block_shiftreg16.md", ROOT / "reports" / "block_shiftreg16.md"
    assert built.is_file(), f"{built} not found; run make block first"
    run = re.compile(r"All figures are from make at [0-9a-f]+( with local changes)?,")
    texts = [run.subn("All figures are from RUN,", path.read_text()) for path in (built, committed)]
    assert [count for _, count in texts] == [1, 1], "a report does not name its run"
    assert texts[0][0] == texts[1][0], f"{committed} differs from {built}; run make views"
