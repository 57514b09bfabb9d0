import klayout.db as db
import pytest

from ebhvdetgen import celltable, fallback, rules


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
