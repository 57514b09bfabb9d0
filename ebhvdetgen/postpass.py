from pathlib import Path

import klayout.db as db

from . import template


class PostPassError(Exception):
    pass


# Labels and the boundary are redrawn from the template and the cell table, so they are not copied.
REDRAWN = ("Metal1.text", "Metal2.text", "prBoundary.boundary")

# lclayout's own notch filling is switched off in the technology file (it fails on klayout 0.30),
# so steps between via enclosures and narrower wires are closed here, one polygon at a time.
NOTCH_RULES = {"Metal1.drawing": "M1_b", "Metal2.drawing": "M2_b", "GatPoly.drawing": "Gat_b"}
PIN_OF = {"Metal1.pin": "Metal1.drawing", "Metal2.pin": "Metal2.drawing"}

# lclayout can leave a lone contact or via pad under the minimum area ("Minimum area fixing failed!"
# in its log, with exit code 0). Such pads are stretched here, along the Metal2 tracks first.
AREA_RULES = {"Metal1.drawing": ("M1_d", "M1_b"), "Metal2.drawing": ("M2_d", "M2_b")}


def _read(raw_gds, cell_name):
    raw_gds = Path(raw_gds)
    layout = template.read_layout(raw_gds, PostPassError)
    top = layout.cell(cell_name)
    tops = list(layout.each_top_cell())
    if top is None and len(tops) == 1:
        top = layout.cell(tops[0])
    if top is None:
        names = ", ".join(c.name for c in layout.each_cell()) or "none"
        raise PostPassError(f"{raw_gds}: no cell {cell_name} and no single top cell (cells: {names})")
    return layout, top


def _region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _width(rules, layout, top):
    boundary = _region(layout, top, rules.layer("prBoundary.boundary"))
    if boundary.is_empty():
        raise PostPassError(f"{top.name}: the raw layout has no cell boundary")
    box = boundary.bbox()
    height = rules.nm(rules["row.height"])
    site = rules.nm(rules["row.site_width"])
    if box.left != 0 or box.bottom != 0 or box.top != height:
        raise PostPassError(f"{top.name}: boundary {box} is not the row from 0,0 with height {height} nm")
    if box.width() % site:
        raise PostPassError(f"{top.name}: width {box.width()} nm is not a whole number of sites")
    return round(box.width() * template.LAYOUT_DBU, 6)


def _pin_labels(rules, cell, layout, top):
    text_layer = rules.layer(f"{rules['pin.layer']}.text")
    pin_shapes = _region(layout, top, rules.layer(f"{rules['pin.layer']}.pin"))
    labels = template.texts(layout, top, text_layer)
    names = cell.inputs + cell.outputs
    supplies = set(cell.pins) - set(names)

    strays = sorted({name for name, _, _ in labels} - set(names) - supplies)
    if strays:
        raise PostPassError(f"{cell.name}: raw layout labels {', '.join(strays)}, which the cell table does not list")

    placed = []
    for name in names:
        spots = [(x, y) for text, x, y in labels if text == name]
        if not spots:
            raise PostPassError(f"{cell.name}: pin {name} has no label in the raw layout")
        x, y = spots[0]
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        if pin_shapes.interacting(probe).is_empty():
            raise PostPassError(f"{cell.name}: label {name} at {x},{y} nm is not on a {rules['pin.layer']}.pin shape")
        placed.append((name, x, y))
    return placed


def fill_notches(region, space_nm):
    """Close every gap narrower than space_nm inside each polygon; separate polygons never join."""
    half = space_nm // 2
    filled = db.Region()
    for polygon in region.merged().each():
        filled += db.Region(polygon).sized(half).sized(-half)
    return filled.merged()


def _stretches(box, area_nm2, grid):
    """Boxes around box with at least area_nm2: both ends, upper, lower, then the same sideways."""
    up = lambda value: -(-value // grid) * grid
    tall = up(-(-area_nm2 // box.width())) - box.height()
    wide = up(-(-area_nm2 // box.height())) - box.width()
    half_tall, half_wide = up(tall // 2), up(wide // 2)
    return [db.Box(box.left, box.bottom - half_tall, box.right, box.top + half_tall),
            db.Box(box.left, box.bottom, box.right, box.top + tall),
            db.Box(box.left, box.bottom - tall, box.right, box.top),
            db.Box(box.left - half_wide, box.bottom, box.right + half_wide, box.top),
            db.Box(box.left, box.bottom, box.right + wide, box.top),
            db.Box(box.left - wide, box.bottom, box.right, box.top)]


def grow_small_pieces(region, area_nm2, space_nm, inside, grid):
    """Stretch each polygon under area_nm2 where it keeps space_nm to the others.

    Returns the new region and the boxes of the polygons that could not be stretched."""
    pieces = list(region.merged().each())
    result, unfixed = db.Region(), []
    for number, polygon in enumerate(pieces):
        if polygon.area() >= area_nm2:
            result.insert(polygon)
            continue
        others = db.Region()
        for other, piece in enumerate(pieces):
            if other != number:
                others.insert(piece)
        for box in _stretches(polygon.bbox(), area_nm2, grid):
            grown = (db.Region(polygon) + db.Region(box)).merged()
            if (box.inside(inside) and grown.area() >= area_nm2
                    and others.overlapping(grown.sized(space_nm)).is_empty()):
                result += grown
                break
        else:
            result.insert(polygon)
            unfixed.append(polygon.bbox())
    return result.merged(), unfixed


def finish(raw_gds, cell, rules, out_gds):
    """Turn lclayout's GDS into the kit-ready cell and return the layers that were dropped."""
    raw, raw_top = _read(raw_gds, cell.name)
    width = _width(rules, raw, raw_top)
    labels = _pin_labels(rules, cell, raw, raw_top)

    # KIT LAYERS ONLY
    names = {tuple(number): name for name, number in rules.layers.items()}
    dropped = []
    regions = {}
    for index in raw.layer_indexes():
        info = raw.get_info(index)
        number = (info.layer, info.datatype)
        if number not in names:
            if not raw_top.bbox_per_layer(index).empty():
                dropped.append(number)
            continue
        if names[number] not in REDRAWN:
            regions[names[number]] = db.Region(raw_top.begin_shapes_rec(index)).merged()

    # NOTCHES, AREAS AND PINS
    for name, rule in NOTCH_RULES.items():
        if name in regions:
            regions[name] = fill_notches(regions[name], rules.nm(rules.rule(rule)))
    inside = db.Box(0, 0, rules.nm(width), rules.nm(rules["row.height"]))
    grid = rules.nm(rules["db_unit"])
    for name, (area, space) in AREA_RULES.items():
        if name in regions:
            area_nm2 = int(round(rules.rule(area) * 1e6))
            regions[name], unfixed = grow_small_pieces(regions[name], area_nm2, rules.nm(rules.rule(space)),
                                                       inside, grid)
            if unfixed:
                raise PostPassError(f"{cell.name}: {name} pieces under {rules.rule(area)} um2 that cannot be "
                                    f"stretched without breaking {space}: {', '.join(map(str, unfixed))}")
    for pin, metal in PIN_OF.items():
        if pin in regions:
            regions[pin] = regions.get(metal, db.Region()).interacting(regions[pin])

    layout = template.new_layout()
    top = layout.create_cell(cell.name)
    for name, region in regions.items():
        if not region.is_empty():
            top.shapes(template.layer(layout, rules, name)).insert(region)

    # TEMPLATE
    template.draw_template(top, layout, rules, width)

    # MERGE
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        region = db.Region(shapes)
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(region.merged())
        for text in texts:
            shapes.insert(text)

    # PIN LABELS
    text_layer = template.layer(layout, rules, f"{rules['pin.layer']}.text")
    for name, x, y in labels:
        top.shapes(text_layer).insert(db.Text(name, db.Trans(x, y)))

    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_gds))
    return sorted(dropped)
