
import klayout.db as db
import pytest

from ebhvdetgen import celltable, lclayout_engine, postpass, rules

STRAY_LAYER = (100, 0)                    # not a kit layer


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def inverter():
    return celltable.load()["ebhv_inv_1"]


def raw_layout(path, table, *, width=1920, labels=("A", "Y", "VDD", "VSS"), pins=True, pad=False):
    """A small stand-in for lclayout's output: two pin wires, rails, labels and a stray layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ebhv_inv_1")
    shapes = lambda name: top.shapes(layout.layer(*table.layer(name)))
    shapes("prBoundary.boundary").insert(db.Box(0, 0, width, 5040))
    wires = {"A": db.Box(855, 1550, 1065, 2650), "Y": db.Box(1335, 920, 1545, 3120)}
    # A contact enclosure 25 nm wider than the Y wire leaves a 100 nm notch below it.
    notch = [db.Box(1310, 1800, 1570, 2060), db.Box(1545, 1600, 1570, 1700)]
    # A lone contact pad of 0.26 x 0.26 um is under M1.d.
    lone = [db.Box(350, 2400, 610, 2660)] if pad else []
    for box in list(wires.values()) + notch + lone:
        shapes("Metal1.drawing").insert(box)
    for box in wires.values():
        if pins:
            shapes("Metal1.pin").insert(box)
    for y in (0, 5040):
        rail = db.Box(0, y - 220, width, y + 220)
        shapes("Metal1.drawing").insert(rail)
        shapes("Metal1.pin").insert(rail)
    spots = {"A": (960, 1680), "Y": (1440, 1050), "VSS": (960, 0), "VDD": (960, 5040), "Z": (1440, 3000)}
    for name in labels:
        shapes("Metal1.text").insert(db.Text(name, db.Trans(*spots[name])))
    top.shapes(layout.layer(*STRAY_LAYER)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))
    return path


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, top, number):
    index = layout.find_layer(*number)
    return db.Region() if index is None else db.Region(top.shapes(index))


def test_template_labels_and_stray_layers(tmp_path, table, inverter):
    raw = raw_layout(tmp_path / "raw.gds", table)
    dropped = postpass.finish(raw, inverter, table, tmp_path / "out.gds")
    assert dropped == [STRAY_LAYER]

    layout, top = read(tmp_path / "out.gds")
    assert top.name == "ebhv_inv_1"
    assert layout.find_layer(*STRAY_LAYER) is None or region(layout, top, STRAY_LAYER).is_empty()
    box = lambda name: region(layout, top, table.layer(name)).bbox()
    assert box("ThickGateOx.drawing") == db.Box(-430, -430, 2350, 5470)
    assert box("NWell.drawing") == db.Box(-310, 2140, 2230, 5350)
    assert box("pSD.drawing") == db.Box(0, 2140, 1920, 5350)
    assert region(layout, top, table.layer("prBoundary.boundary")).count() == 1

    pins = region(layout, top, table.layer("Metal1.pin"))
    texts = {shape.text.string: shape.text for shape in top.shapes(layout.find_layer(8, 25)).each() if shape.is_text()}
    assert set(texts) == {"A", "Y", "VDD", "VSS"}
    for name in ("A", "Y"):
        spot = db.Box(texts[name].x - 1, texts[name].y - 1, texts[name].x + 1, texts[name].y + 1)
        assert not pins.interacting(db.Region(spot)).is_empty()

    metal = region(layout, top, table.layer("Metal1.drawing"))
    assert metal.notch_check(table.nm(table.rule("M1_b"))).is_empty()
    assert (metal ^ pins).is_empty()


def test_small_pad_is_stretched_along_the_track(tmp_path, table, inverter):
    raw = raw_layout(tmp_path / "raw.gds", table, pad=True)
    postpass.finish(raw, inverter, table, tmp_path / "out.gds")
    layout, top = read(tmp_path / "out.gds")
    metal = region(layout, top, table.layer("Metal1.drawing"))
    pad = metal.interacting(db.Region(db.Box(470, 2520, 490, 2540)))
    assert pad.count() == 1 and pad.area() >= table.rule("M1_d") * 1e6
    assert pad.bbox().width() == 260
    assert metal.space_check(table.nm(table.rule("M1_b"))).is_empty()


def test_boxed_in_pad_is_left_and_reported(table):
    space = table.nm(table.rule("M1_b"))
    pad = db.Box(1000, 1000, 1260, 1260)
    walls = [db.Box(pad.left - space - 300, 0, pad.left - space, 3000),
             db.Box(pad.right + space, 0, pad.right + space + 300, 3000),
             db.Box(pad.left, pad.top + space, pad.right, pad.top + space + 400),
             db.Box(pad.left, pad.bottom - space - 400, pad.right, pad.bottom - space)]
    metal = db.Region([pad] + walls)
    grown, unfixed = postpass.grow_small_pieces(metal, int(table.rule("M1_d") * 1e6), space,
                                                db.Box(0, 0, 5000, 5000), 5)
    assert unfixed == [pad]
    assert (grown ^ metal).is_empty()


def test_missing_pin_label_fails(tmp_path, table, inverter):
    raw = raw_layout(tmp_path / "raw.gds", table, labels=("A", "VDD", "VSS"))
    with pytest.raises(postpass.PostPassError, match="pin Y has no label"):
        postpass.finish(raw, inverter, table, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_label_off_pin_shape_fails(tmp_path, table, inverter):
    raw = raw_layout(tmp_path / "raw.gds", table, pins=False)
    with pytest.raises(postpass.PostPassError, match="not on a Metal1.pin shape"):
        postpass.finish(raw, inverter, table, tmp_path / "out.gds")


def test_label_outside_cell_table_fails(tmp_path, table, inverter):
    raw = raw_layout(tmp_path / "raw.gds", table, labels=("A", "Y", "Z", "VDD", "VSS"))
    with pytest.raises(postpass.PostPassError, match="labels Z"):
        postpass.finish(raw, inverter, table, tmp_path / "out.gds")


def test_width_off_site_grid_fails(tmp_path, table, inverter):
    raw = raw_layout(tmp_path / "raw.gds", table, width=1900)
    with pytest.raises(postpass.PostPassError, match="whole number of sites"):
        postpass.finish(raw, inverter, table, tmp_path / "out.gds")


def test_missing_or_garbled_raw_fails(tmp_path, table, inverter):
    with pytest.raises(postpass.PostPassError, match="not found"):
        postpass.finish(tmp_path / "none.gds", inverter, table, tmp_path / "out.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(postpass.PostPassError, match="not readable"):
        postpass.finish(garbled, inverter, table, tmp_path / "out.gds")


@pytest.mark.parametrize("name", ["ebhv_inv_1", "ebhv_tie_1"])
def test_lclayout_cell_needs_no_unfixable_pad(tmp_path, table, name):
    cell = celltable.load()[name]
    outcome = lclayout_engine.run(cell, table, tmp_path / "run", None, False)
    assert outcome.ok, outcome.error
    assert postpass.finish(outcome.gds, cell, table, tmp_path / f"{name}.gds") == []
