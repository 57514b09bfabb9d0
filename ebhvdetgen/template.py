from pathlib import Path

import klayout.db as db

LAYOUT_DBU = 0.001


def read_layout(path, error):
    """A GDS in the views' database unit; anything else raises error naming the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: GDS not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise error(f"{path}: not readable as GDS ({err})") from None
    if abs(layout.dbu - LAYOUT_DBU) > 1e-12:
        raise error(f"{path}: database unit {layout.dbu} um, the views are written for {LAYOUT_DBU} um")
    return layout


def new_layout():
    layout = db.Layout()
    layout.dbu = LAYOUT_DBU
    return layout


def texts(layout, cell, number):
    """Every text on one (layer, datatype) below cell, as (string, x, y) in database units."""
    index = layout.find_layer(*number)
    found = []
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found.append((text.string, text.x, text.y))
        shapes.next()
    return found


def layer(layout, rules, name):
    number, datatype = rules.layer(name)
    return layout.layer(number, datatype, name)


def box(rules, x0, y0, x1, y1):
    return db.Box(rules.nm(x0), rules.nm(y0), rules.nm(x1), rules.nm(y1))


def width_um(rules, sites):
    return round(sites * rules["row.site_width"], 6)


def label(cell, layout, rules, text, x, y, purpose="Metal1.text"):
    cell.shapes(layer(layout, rules, purpose)).insert(db.Text(text, db.Trans(rules.nm(x), rules.nm(y))))


def draw_rails(cell, layout, rules, width):
    half = rules["rail.width"] / 2
    height = rules["row.height"]
    metal = rules["rail.layer"]
    for net, y in (("VSS", 0.0), ("VDD", height)):
        rail = box(rules, 0.0, y - half, width, y + half)
        cell.shapes(layer(layout, rules, f"{metal}.drawing")).insert(rail)
        cell.shapes(layer(layout, rules, f"{metal}.pin")).insert(rail)
        label(cell, layout, rules, net, width / 2, y, f"{metal}.text")


def draw_boundary(cell, layout, rules, width):
    cell.shapes(layer(layout, rules, "prBoundary.boundary")).insert(box(rules, 0.0, 0.0, width, rules["row.height"]))


def draw_thick_oxide(cell, layout, rules, width):
    grow = rules["well.tgo_grow"]
    cell.shapes(layer(layout, rules, "ThickGateOx.drawing")).insert(
        box(rules, -grow, -grow, width + grow, rules["row.height"] + grow))


def draw_nwell(cell, layout, rules, width, side=None):
    side = rules["well.nwell_side"] if side is None else side
    cell.shapes(layer(layout, rules, "NWell.drawing")).insert(
        box(rules, -side, rules["well.nwell_y0"], width + side, rules["well.nwell_y1"]))


def draw_psd_band(cell, layout, rules, width):
    cell.shapes(layer(layout, rules, "pSD.drawing")).insert(
        box(rules, 0.0, rules["well.psd_y0"], width, rules["well.psd_y1"]))


def draw_template(cell, layout, rules, width, *, psd=True, nwell_side=None):
    """Rails, boundary, thick oxide, NWell and the PMOS-band pSD of one row cell."""
    draw_boundary(cell, layout, rules, width)
    draw_rails(cell, layout, rules, width)
    draw_thick_oxide(cell, layout, rules, width)
    draw_nwell(cell, layout, rules, width, nwell_side)
    if psd:
        draw_psd_band(cell, layout, rules, width)
