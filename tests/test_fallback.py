import klayout.db as db
import pytest

from ebhvdetgen import celltable, fallback, rules, template


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    table = rules.load()
    folder = tmp_path_factory.mktemp("gds")
    paths = {}
    for name, cell in celltable.load().items():
        paths[name] = fallback.draw(cell, table, folder / f"{name}.gds")
    return table, paths


def shapes(path, name, table, layer_name):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*table.layer(layer_name))
    cell = layout.cell(name)
    return layout, cell, index


def test_every_cell_is_on_the_site_grid(built):
    table, paths = built
    for name, path in paths.items():
        layout, cell, index = shapes(path, name, table, "prBoundary.boundary")
        box = db.Region(cell.shapes(index)).bbox()
        sites = box.width() * layout.dbu / table["row.site_width"]
        assert abs(sites - round(sites)) < 1e-9, name
        assert abs(box.height() * layout.dbu - table["row.height"]) < 1e-9


def test_signal_pins_sit_on_metal2_tracks(built):
    table, paths = built
    cells = celltable.load()
    for name, path in paths.items():
        layout, cell, index = shapes(path, name, table, "Metal1.text")
        labels = {s.text_string: s.text_pos.x * layout.dbu for s in cell.shapes(index).each() if s.is_text()}
        for pin in cells[name].inputs + cells[name].outputs:
            tracks = labels[pin] / table["tracks.m2_pitch"]
            assert abs(tracks - round(tracks)) < 1e-9, (name, pin)


def test_gates_lie_on_the_gate_pitch(built):
    table, paths = built
    layout, cell, index = shapes(paths["ebhv_inv_1"], "ebhv_inv_1", table, "GatPoly.drawing")
    region = db.Region(cell.shapes(index))
    gates = region & db.Region(cell.shapes(layout.find_layer(*table.layer("Activ.drawing"))))
    for polygon in gates.each():
        centre = polygon.bbox().center().x * layout.dbu
        assert abs(centre / table["device.gate_pitch"] - round(centre / table["device.gate_pitch"])) < 1e-9
        assert abs(polygon.bbox().width() * layout.dbu - table["device.gate_length"]) < 1e-9


def test_missing_script_fails(tmp_path):
    cell = celltable.load()["ebhv_inv_1"]
    with pytest.raises(fallback.DrawError, match="fallback script not found"):
        fallback.draw(cell, rules.load(), tmp_path / "x.gds", cells_dir=tmp_path)
    assert not (tmp_path / "x.gds").exists()


def test_script_that_leaves_out_a_pin_fails(tmp_path):
    cell = celltable.load()["ebhv_inv_1"]
    source = fallback.script_path("ebhv_inv_1").read_text()
    (tmp_path / "ebhv_inv_1_layout.py").write_text(source.replace('d.pin_vertical("A", ', 'd.vertical('))
    with pytest.raises(fallback.DrawError, match="no pin drawn for A"):
        fallback.draw(cell, rules.load(), tmp_path / "x.gds", cells_dir=tmp_path)
    assert not (tmp_path / "x.gds").exists()


def test_device_wider_than_its_band_fails(tmp_path):
    table = rules.load()
    drawer = fallback.Drawer(table, "ebhv_wide", gates=1)
    band = table["band.nmos_y1"] - table["band.nmos_y0"]
    drawer.diffusion("n", 0, 1, band)
    with pytest.raises(fallback.DrawError, match="does not fit"):
        drawer.diffusion("n", 0, 1, round(band + table["db_unit"], 6))
    with pytest.raises(fallback.DrawError, match="does not fit"):
        drawer.diffusion("p", 0, 1, round(table["device.min_width"] - table["db_unit"], 6))


# DRAWER ADDITIONS

def region(drawer, name):
    return db.Region(drawer.cell.shapes(template.layer(drawer.layout, drawer.rules, name)))


def um(units):
    return round(units * template.LAYOUT_DBU, 6)


def test_gap_aligned_devices_face_the_gap():
    table = rules.load()
    drawer = fallback.Drawer(table, "ebhv_probe", gates=1)
    assert drawer.band("n", 0.5, align="gap") == (round(table["band.nmos_y1"] - 0.5, 6), table["band.nmos_y1"])
    assert drawer.band("p", 0.5, align="gap") == (table["band.pmos_y0"], round(table["band.pmos_y0"] + 0.5, 6))
    assert drawer.band("n", 0.5) == (table["band.nmos_y0"], round(table["band.nmos_y0"] + 0.5, 6))
    with pytest.raises(fallback.DrawError, match="align must be rail or gap"):
        drawer.band("n", 0.5, align="middle")


def test_column_contact_stays_in_its_band_and_reaches_the_device():
    table = rules.load()
    drawer = fallback.Drawer(table, "ebhv_probe", gates=1)
    reach = table.rule("Cnt_a") / 2 + table.rule("Cnt_c")
    grid = table["db_unit"]
    for kind, lo, hi in (("n", table["band.nmos_y0"], table["band.nmos_y1"]),
                         ("p", table["band.pmos_y0"], table["band.pmos_y1"])):
        drawer.column_contact(kind, 0, round(lo + reach, 6), (hi - 0.3, hi))
        drawer.column_contact(kind, 1, round(hi - reach, 6), (lo, lo + 0.3))
        with pytest.raises(fallback.DrawError, match="leaves the"):
            drawer.column_contact(kind, 0, round(lo + reach - grid, 6), (hi - 0.3, hi))
        with pytest.raises(fallback.DrawError, match="leaves the"):
            drawer.column_contact(kind, 1, round(hi - reach + grid, 6), (lo, lo + 0.3))
    heights = sorted(um(polygon.bbox().height()) for polygon in region(drawer, "Activ.drawing").merged().each())
    n_band = round(table["band.nmos_y1"] - table["band.nmos_y0"], 6)
    p_band = round(table["band.pmos_y1"] - table["band.pmos_y0"], 6)
    assert heights == [n_band, n_band, p_band, p_band]


def test_bridge_spans_both_gates_as_tall_as_a_contact_pad():
    table = rules.load()
    drawer = fallback.Drawer(table, "ebhv_probe", gates=3)
    drawer.bridge(0, 2, 2.5)
    box = region(drawer, "GatPoly.drawing").bbox()
    half = table["device.gate_length"] / 2
    assert (um(box.left), um(box.right)) == (drawer.gate_x(0) - half, drawer.gate_x(2) + half)
    assert um(box.height()) == round(table.rule("Cnt_a") + 2 * table.rule("Cnt_d"), 6)


@pytest.mark.parametrize("along", ["x", "y"])
def test_via1_landings_keep_the_enclosures(along):
    table = rules.load()
    drawer = fallback.Drawer(table, "ebhv_probe", gates=1)
    drawer.via1(0.96, 2.5, along)
    via = region(drawer, "Via1.drawing").bbox()
    metal1 = region(drawer, "Metal1.drawing").bbox()
    metal2 = region(drawer, "Metal2.drawing").bbox()
    assert um(via.width()) == um(via.height()) == table.rule("V1_a")
    ends = {"x": (metal1.left, via.left), "y": (metal1.bottom, via.bottom)}[along]
    sides = {"x": (metal1.bottom, via.bottom), "y": (metal1.left, via.left)}[along]
    assert um(ends[1] - ends[0]) == table.rule("V1_c1")
    assert um(sides[1] - sides[0]) == table.rule("V1_c")
    across = metal2.height() if along == "x" else metal2.width()
    assert um(across) == table.rule("M2_a")


def test_via1_with_an_unknown_direction_fails():
    drawer = fallback.Drawer(rules.load(), "ebhv_probe", gates=1)
    with pytest.raises(fallback.DrawError, match="lies along x or y"):
        drawer.via1(0.96, 2.5, "z")


def test_metal2_covers_both_vias_in_either_order():
    table = rules.load()
    boxes = []
    for x0, x1 in ((0.96, 2.88), (2.88, 0.96)):
        drawer = fallback.Drawer(table, "ebhv_probe", gates=3)
        drawer.horizontal2(2.5, x0, x1)
        boxes.append(region(drawer, "Metal2.drawing").bbox())
    assert boxes[0] == boxes[1]
    end = table.rule("V1_a") / 2 + table.rule("M2_c1")
    assert (um(boxes[0].left), um(boxes[0].right)) == (round(0.96 - end, 6), round(2.88 + end, 6))


# EBHV_DETFF_CFI_1

def test_flip_flop_has_every_device_on_the_gate_pitch(built):
    table, paths = built
    layout, cell, index = shapes(paths["ebhv_detff_cfi_1"], "ebhv_detff_cfi_1", table, "GatPoly.drawing")
    gates = db.Region(cell.shapes(index)) & db.Region(cell.shapes(layout.find_layer(*table.layer("Activ.drawing"))))
    assert gates.count() == len(celltable.load()["ebhv_detff_cfi_1"].subckt(table).devices)
    for polygon in gates.each():
        centre = polygon.bbox().center().x * layout.dbu / table["device.gate_pitch"]
        assert abs(centre - round(centre)) < 1e-9


@pytest.mark.parametrize("old, new, message", [
    ('("MP2", None)', '("MP4", None)', "differs from the netlist"),
    ('("MI3N", "MI3P")', '("MI3N", "MI4P")', "differs from the netlist"),
    ('"a1", "D", "a2"', '"a2", "D", "a1"', "does not join columns"),
])
def test_flip_flop_placement_that_misses_the_netlist_fails(tmp_path, old, new, message):
    cell = celltable.load()["ebhv_detff_cfi_1"]
    source = fallback.script_path(cell.name).read_text()
    assert old in source
    (tmp_path / f"{cell.name}_layout.py").write_text(source.replace(old, new, 1))
    with pytest.raises(fallback.DrawError, match=message):
        fallback.draw(cell, rules.load(), tmp_path / "x.gds", cells_dir=tmp_path)
    assert not (tmp_path / "x.gds").exists()


# FILL CELLS

@pytest.mark.parametrize("name, sites", [("ebhv_fill_1", 1), ("ebhv_fill_4", 4)])
def test_fill_covers_its_sites_with_the_row_layers_and_no_device(built, name, sites):
    table, paths = built
    layout = db.Layout()
    layout.read(str(paths[name]))
    cell = layout.cell(name)
    width = sites * table["row.site_width"]

    def bbox(layer_name):
        index = layout.find_layer(*table.layer(layer_name))
        return None if index is None else db.Region(cell.shapes(index)).bbox().to_dtype(layout.dbu)

    assert bbox("prBoundary.boundary") == db.DBox(0, 0, width, table["row.height"])
    grow = table["well.tgo_grow"]
    assert bbox("ThickGateOx.drawing") == db.DBox(-grow, -grow, width + grow, table["row.height"] + grow)
    side = table["well.nwell_side"]
    assert bbox("NWell.drawing") == db.DBox(-side, table["well.nwell_y0"], width + side, table["well.nwell_y1"])
    assert bbox("pSD.drawing") == db.DBox(0, table["well.psd_y0"], width, table["well.psd_y1"])
    for layer_name in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing"):
        box = bbox(layer_name)
        assert box is None or box.empty()


@pytest.mark.parametrize("gates, sites", [(0, 0), (0, 1.5), (1, 2)])
def test_width_in_sites_needs_a_whole_number_and_no_gate(gates, sites):
    with pytest.raises(fallback.DrawError, match="whole number"):
        fallback.Drawer(rules.load(), "ebhv_fill_1", gates=gates, sites=sites)
