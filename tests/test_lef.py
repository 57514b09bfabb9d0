import dataclasses
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from ebhvdetgen import celltable, lef, rules as rules_module, template
from ebhvdetgen.rules import ROOT

CASES = Path(__file__).parent / "cases" / "lef"
RULES = rules_module.load()
CELLS = celltable.load()
DRAWN = {case["name"]: case for case in tomllib.loads((CASES / "cells.toml").read_text())["case"]}
FAILING = [name for name, case in DRAWN.items() if "error" in case]


def draw(case, folder):
    layout = template.new_layout()
    top = layout.create_cell(case["cell"])
    width = case["width"]

    def put(name, rect):
        top.shapes(template.layer(layout, RULES, name)).insert(template.box(RULES, *rect))

    template.draw_rails(top, layout, RULES, width)
    if case.get("boundary", True):
        x, y = case.get("origin", [0.0, 0.0])
        put("prBoundary.boundary", [x, y, x + width, y + case.get("height", RULES["row.height"])])
    for key, name in (("metal", "Metal1.drawing"), ("via1", "Via1.drawing"), ("metal2", "Metal2.drawing"),
                      ("activ", "Activ.drawing"), ("gatpoly", "GatPoly.drawing"), ("cont", "Cont.drawing")):
        for rect in case.get(key, []):
            put(name, rect)
    for pin in case.get("pins", []):
        x0, y0, x1, y1 = pin["rect"]
        if pin.get("drawn", True):
            put("Metal1.drawing", pin["rect"])
        if pin.get("pin_shape", True):
            put("Metal1.pin", pin["rect"])
        if pin.get("label", True):
            template.label(top, layout, RULES, pin["name"], (x0 + x1) / 2, (y0 + y1) / 2)
    for extra in case.get("labels", []):
        template.label(top, layout, RULES, extra["text"], *extra["at"])

    path = folder / f"{case['name']}.gds"
    layout.write(str(path))
    return path


def build(name, tmp_path):
    case = DRAWN[name]
    gds = draw(case, tmp_path)
    out = tmp_path / "lef" / f"{case['cell']}.lef"
    lef.write_cell(gds, CELLS[case["cell"]], RULES, out)
    return gds, out


# SITE AND MACRO

def test_site(tmp_path):
    text = lef.write_site(RULES, tmp_path / "ebhv_site.lef").read_text()
    assert "SITE ebhvSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 5.04 ;\nEND ebhvSite" in text


def test_size_is_the_boundary_on_the_site_grid(tmp_path):
    _, out = build("inverter", tmp_path)
    text = out.read_text()
    macro = lef.parse_lef(text)
    width, height = macro.size
    assert (width, height) == (RULES.nm(DRAWN["inverter"]["width"]), RULES.nm(RULES["row.height"]))
    assert width % RULES.nm(RULES["row.site_width"]) == 0
    assert "  SIZE 1.44 BY 5.04 ;\n" in text and "  CLASS CORE ;\n" in text
    assert [(p.name, p.direction, p.use, p.shape) for p in macro.pins] == [
        ("A", "INPUT", "SIGNAL", ""), ("Y", "OUTPUT", "SIGNAL", ""),
        ("VDD", "INOUT", "POWER", "ABUTMENT"), ("VSS", "INOUT", "GROUND", "ABUTMENT")]
    assert macro.pin("A").rects == {"Metal1": [(375, 1680, 585, 2520)]}


def test_every_metal_shape_is_under_a_pin_or_obs(tmp_path):
    gds, out = build("inverter", tmp_path)
    macro = lef.parse_lef(out.read_text())
    layout = db.Layout()
    layout.read(str(gds))
    for name in ("Metal1", "Via1", "Metal2"):
        drawn = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*RULES.layer(f"{name}.drawing"))))
        written = db.Region()
        for rects in [pin.rects.get(name, []) for pin in macro.pins] + [macro.obstructions.get(name, [])]:
            for rect in rects:
                written.insert(db.Box(*rect))
        assert (drawn ^ written).is_empty(), name


def test_output_is_stable(tmp_path):
    _, first = build("inverter", tmp_path)
    text = first.read_bytes()
    _, second = build("inverter", tmp_path)
    assert second.read_bytes() == text
    assert lef.format_lef(lef.parse_lef(text.decode())) == text.decode()


def test_tap_is_a_welltap(tmp_path):
    _, out = build("tap", tmp_path)
    text = out.read_text()
    assert "  CLASS CORE WELLTAP ;\n" in text and "  SIZE 0.48 BY 5.04 ;\n" in text
    assert lef.check_pin_access(text, RULES) == []


def test_fill_is_a_spacer_with_rails_only(tmp_path):
    _, out = build("fill", tmp_path)
    text = out.read_text()
    assert "  CLASS CORE SPACER ;\n" in text and "  SIZE 0.48 BY 5.04 ;\n" in text
    assert "OBS" not in text and "DIRECTION INPUT" not in text and "DIRECTION OUTPUT" not in text


# ANTENNA AREAS

UM2 = 1_000_000         # square database units per um2


def netlist(tmp_path, *devices):
    path = tmp_path / "ebhv_inv_1.cdl"
    path.write_text("\n".join([".SUBCKT ebhv_inv_1 A Y VDD VSS", *devices, ".ENDS", ""]))
    return dataclasses.replace(CELLS["ebhv_inv_1"], netlist=path)


def test_gate_area_of_the_inverter():
    # MN0 w=0.80u, MP0 w=1.80u, both l=0.45u
    assert lef.gate_areas(CELLS["ebhv_inv_1"], RULES) == {"A": round((0.80 + 1.80) * 0.45 * UM2)}


def test_gate_area_of_the_flipflop():
    # CLK: MCKN 0.80u, MCKP 1.80u, MTG1P 0.50u, MTG2N 0.50u, MP1 1.10u, MP2 0.30u, all l=0.45u.
    # D reaches the sources of the transmission gates and no gate.
    clock = (0.80 + 1.80 + 0.50 + 0.50 + 1.10 + 0.30) * 0.45
    assert lef.gate_areas(CELLS["ebhv_detff_cfi_1"], RULES) == {"CLK": round(clock * UM2)}


def test_gate_areas_of_two_devices_are_summed(tmp_path):
    cell = netlist(tmp_path, "MN0 Y A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1",
                   "MP0 Y A VDD VDD sg13_hv_pmos w=0.70u l=0.50u ng=1")
    assert lef.gate_areas(cell, RULES) == {"A": round((0.50 * 0.45 + 0.70 * 0.50) * UM2)}


def test_gate_on_no_pin_writes_no_gate_area(tmp_path):
    cell = netlist(tmp_path, "MN0 Y n1 VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1",
                   "MP0 Y n1 VDD VDD sg13_hv_pmos w=1.80u l=0.45u ng=1",
                   "MN1 n1 n1 VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1")
    assert lef.gate_areas(cell, RULES) == {}
    gds = draw(DRAWN["inverter"], tmp_path)
    text = lef.write_cell(gds, cell, RULES, tmp_path / "ebhv_inv_1.lef").read_text()
    assert "ANTENNAGATEAREA" not in text and lef.parse_lef(text).pin("A").gate_area == 0


@pytest.mark.parametrize("width, error", [
    ("w=0.8x", "cannot read length '0.8x'"),
    ("", "MN0 needs w= and l="),
    ("w=0.8005u", "MN0: 0.8005 um is off the"),
], ids=["garbled", "missing", "off grid"])
def test_bad_width_fails_and_leaves_no_file(width, error, tmp_path):
    cell = netlist(tmp_path, f"MN0 Y A VSS VSS sg13_hv_nmos {width} l=0.45u ng=1".replace("  ", " "),
                   "MP0 Y A VDD VDD sg13_hv_pmos w=1.80u l=0.45u ng=1")
    gds = draw(DRAWN["inverter"], tmp_path)
    out = tmp_path / "lef" / "ebhv_inv_1.lef"
    with pytest.raises(lef.LefError, match=error):
        lef.write_cell(gds, cell, RULES, out)
    assert not out.exists()


def test_antenna_areas_are_written_and_read_back(tmp_path):
    _, out = build("inverter", tmp_path)
    text = out.read_text()
    # Y reaches the drain sides of the two drawn Activ boxes: 0.45 x 0.8 and 0.45 x 1.0 um
    assert "    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 1.17 LAYER Metal1 ;\n    PORT\n" in text
    assert "    USE SIGNAL ;\n    ANTENNADIFFAREA 0.81 LAYER Metal1 ;\n    PORT\n" in text
    macro = lef.parse_lef(text)
    assert [(p.name, p.gate_area, p.diff_area) for p in macro.pins] == [
        ("A", round(1.17 * UM2), 0), ("Y", 0, round((0.45 * 0.8 + 0.45 * 1.0) * UM2)), ("VDD", 0, 0), ("VSS", 0, 0)]


def test_cells_without_devices_get_no_antenna_areas(tmp_path):
    for name in ("tap", "fill"):
        _, out = build(name, tmp_path)
        assert "ANTENNA" not in out.read_text()


@pytest.mark.parametrize("folder", ["lef", "lef_fallback"])
def test_built_lef_carries_the_gate_areas(folder):
    # Hand sums of the CDL as in the tests above
    expected = {("ebhv_inv_1", "A"): 1.17, ("ebhv_detff_cfi_1", "CLK"): 2.25}
    for (name, pin), area in expected.items():
        path = ROOT / "build" / folder / f"{name}.lef"
        assert path.is_file(), f"{path} is not built (python -m ebhvdetgen build)"
        assert lef.parse_lef(path.read_text(), str(path)).pin(pin).gate_area == round(area * UM2)
    for name in sorted(CELLS):
        path = ROOT / "build" / folder / f"{name}.lef"
        macro = lef.parse_lef(path.read_text(), str(path))
        for pin in macro.pins:
            if pin.use == "SIGNAL" and pin.direction == "OUTPUT":
                assert pin.diff_area > 0, f"{name} {pin.name}"
            if pin.use != "SIGNAL":
                assert (pin.gate_area, pin.diff_area) == (0, 0), f"{name} {pin.name}"


@pytest.mark.parametrize("line, error", [
    ("    ANTENNAGATEAREA 1.1x LAYER Metal1 ;", "expected an area"),
    ("    ANTENNAGATEAREA 0.0000001 LAYER Metal1 ;", "off the 0.001 um database grid"),
    ("    ANTENNAGATEAREA 0 LAYER Metal1 ;", "is not positive"),
    ("    ANTENNAGATEAREA 1.17 LAYER Metal2 ;", "on Metal2, which holds no PORT shape"),
    ("    ANTENNAGATEAREA 1.17 ;", "expected 'LAYER'"),
    ("    ANTENNAMODEL OXIDE2 ;\n    ANTENNAGATEAREA 1.17 LAYER Metal1 ;", "under ANTENNAMODEL OXIDE2"),
    ("    ANTENNADIFFAREA 1 LAYER Metal1 ;\n    ANTENNADIFFAREA 1 LAYER Metal1 ;", "second ANTENNADIFFAREA"),
    ("    ANTENNAPARTIALMETALAREA 1 LAYER Metal1 ;", "ANTENNAPARTIALMETALAREA is not read"),
], ids=["garbled", "off grid", "zero", "other layer", "no layer", "other model", "twice", "unknown"])
def test_bad_antenna_statement_fails(line, error):
    text = one_pin((375, 1680, 585, 2520)).replace("    USE SIGNAL ;\n", f"    USE SIGNAL ;\n{line}\n", 1)
    with pytest.raises(lef.LefError, match=error):
        lef.parse_lef(text)


# FAILURES

@pytest.mark.parametrize("name", FAILING)
def test_bad_cell_fails_and_leaves_no_file(name, tmp_path):
    gds = draw(DRAWN[name], tmp_path)
    out = tmp_path / "lef"
    out.mkdir()
    with pytest.raises(lef.LefError) as failure:
        lef.write_cell(gds, CELLS[DRAWN[name]["cell"]], RULES, out / "ebhv_inv_1.lef")
    assert str(gds) in str(failure.value)
    assert DRAWN[name]["error"] in str(failure.value)
    assert list(out.iterdir()) == []


def test_missing_gds_fails(tmp_path):
    gds = tmp_path / "ebhv_inv_1.gds"
    with pytest.raises(lef.LefError, match="GDS not found") as failure:
        lef.write_cell(gds, CELLS["ebhv_inv_1"], RULES, tmp_path / "ebhv_inv_1.lef")
    assert str(gds) in str(failure.value)
    assert list(tmp_path.iterdir()) == []


def test_failed_write_keeps_the_old_view(tmp_path):
    path = tmp_path / "ebhv_inv_1.lef"
    path.write_text("old\n")
    with pytest.raises(UnicodeEncodeError):
        lef.write_atomic(path, "new \ud800\n")
    assert path.read_text() == "old\n"
    assert list(tmp_path.iterdir()) == [path]


def test_garbled_lef_fails():
    with pytest.raises(lef.LefError, match="expected a number"):
        lef.check_pin_access(CASES / "garbled.lef", RULES)


# PIN ACCESS

def one_pin(rect, obstructions=None):
    pins = [lef.Pin("A", "INPUT", "SIGNAL", rects={"Metal1": [rect]}),
            lef.Pin("VDD", "INOUT", "POWER", "ABUTMENT", {"Metal1": [(0, 4820, 1440, 5260)]})]
    return lef.format_lef(lef.Macro("ebhv_inv_1", "CORE", (1440, 5040), "ebhvSite", pins, obstructions or {}))


TRACK = 2 * RULES.nm(RULES["tracks.m2_pitch"]) + RULES.nm(RULES["tracks.m2_offset"])
VIA = RULES.nm(RULES["pin.via"])
SIDE = VIA + 2 * RULES.nm(RULES["pin.via_side"])    # narrowest pin across the track
END = VIA + 2 * RULES.nm(RULES["pin.via_end"])      # shortest pin along the track
STEP = 10                                           # 0.01 um


@pytest.mark.parametrize("width, height, centre, offending", [
    (SIDE, 840, TRACK, []),
    (SIDE - STEP, 840, TRACK, ["A"]),
    (SIDE, END, TRACK, []),
    (SIDE, END - STEP, TRACK, ["A"]),
    (840, SIDE, TRACK, []),
    (840, SIDE - STEP, TRACK, ["A"]),
    (SIDE, 840, TRACK + RULES.nm(RULES["tracks.m2_pitch"]) // 2, ["A"]),
], ids=["side exact", "side short", "end exact", "end short", "lying exact", "lying short", "between tracks"])
def test_pin_access(width, height, centre, offending):
    left = centre - width // 2
    text = one_pin((left, 1680, left + width, 1680 + height))
    assert lef.check_pin_access(text, RULES) == offending


M2_SPACE = RULES.nm(RULES.rule("M2_b"))
PAD_ALONG = VIA // 2 + RULES.nm(RULES.rule("M2_c1"))     # Metal2 pad over the via, half length
PAD_ACROSS = max(RULES.nm(RULES.rule("M2_a")), VIA) // 2
V1_SPACE = RULES.nm(RULES.rule("V1_b"))
PIN = (TRACK - SIDE // 2, 1680, TRACK + SIDE // 2, 1680 + END)     # one via position only
CENTRE_Y = 1680 + END // 2


@pytest.mark.parametrize("layer, rect, offending", [
    ("Metal2", (TRACK - 100, 200, TRACK + 100, 4800), ["A"]),
    ("Metal2", (TRACK - 100, CENTRE_Y + PAD_ALONG + M2_SPACE, TRACK + 100, 4800), []),
    ("Metal2", (TRACK - 100, CENTRE_Y + PAD_ALONG + M2_SPACE - STEP, TRACK + 100, 4800), ["A"]),
    ("Metal2", (TRACK + PAD_ACROSS + M2_SPACE, 200, TRACK + 600, 4800), []),
    ("Metal2", (TRACK + PAD_ACROSS + M2_SPACE - STEP, 200, TRACK + 600, 4800), ["A"]),
    ("Via1", (TRACK - VIA // 2, CENTRE_Y + VIA // 2 + V1_SPACE, TRACK + VIA // 2, CENTRE_Y + VIA // 2 + V1_SPACE + VIA), []),
    ("Via1", (TRACK - VIA // 2, CENTRE_Y + VIA // 2 + V1_SPACE - STEP, TRACK + VIA // 2,
              CENTRE_Y + VIA // 2 + V1_SPACE - STEP + VIA), ["A"]),
], ids=["metal2 over the track", "metal2 at spacing above", "metal2 just inside above",
        "metal2 at spacing beside", "metal2 just inside beside", "via1 at spacing", "via1 just inside"])
def test_pin_access_respects_the_cells_own_metal2(layer, rect, offending):
    assert lef.check_pin_access(one_pin(PIN), RULES) == []
    assert lef.check_pin_access(one_pin(PIN, {layer: [rect]}), RULES) == offending


def test_pin_reached_beside_an_obstruction_passes():
    tall = (TRACK - SIDE // 2, 600, TRACK + SIDE // 2, 3600)
    below = (TRACK - 100, 200, TRACK + 100, 1500)
    assert lef.check_pin_access(one_pin(tall, {"Metal2": [below]}), RULES) == []


@pytest.mark.parametrize("folder", ["lef", "lef_fallback"])
@pytest.mark.parametrize("name", sorted(CELLS))
def test_built_lef_has_pin_access(name, folder):
    path = ROOT / "build" / folder / f"{name}.lef"
    assert path.is_file(), f"{path} is not built (python -m ebhvdetgen build)"
    assert lef.check_pin_access(path, RULES) == []


def test_metal_up_to_the_cell_edge_passes(tmp_path):
    _, out = build("metal2_at_top", tmp_path)
    macro = lef.parse_lef(out.read_text())
    assert max(y1 for _, _, _, y1 in macro.obstructions["Metal2"]) == RULES.nm(RULES["row.height"])
