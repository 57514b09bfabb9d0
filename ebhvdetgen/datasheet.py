import math
import os
import tempfile
from pathlib import Path

from . import characterise, kit, lef, liberty, rules as rules_module
from .lef import write_atomic

KIT = "ihp-sg13g2"
PICTURE_SIDE = 600                  # px, longer side of the layout picture
PICTURE_MARGIN = 0.05               # of the longer side of the cell box
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)
SUPPLY_DIRECTIONS = {"VDD": "power", "VSS": "ground"}
EDGES = ("rise", "fall")


class DatasheetError(Exception):
    pass


# NUMBERS

def _format(value):
    """Three significant figures, never in exponent form."""
    if value == 0:
        return "0"
    decimals = 2 - math.floor(math.log10(abs(value)))
    rounded = round(value, decimals)
    return f"{rounded:.{max(decimals, 0)}f}"


def _point(library, parent, name, where):
    """Value at the middle index of table name in parent, with that index as (slew ns, load pF)."""
    found = parent.children(name)
    if len(found) != 1:
        raise DatasheetError(f"{where}: {len(found)} {name} tables, expected one")
    group = found[0]

    # A template with its variables the other way round would swap slew and load without notice.
    template = liberty.template(library, group)
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if variables[0] not in SLEW_VARIABLES or variables[1] not in LOAD_VARIABLES:
        raise DatasheetError(f"{where} {name}: template {template.args[0]} has variables {variables}, "
                             f"expected input slew then output load")

    value, slew, load = liberty.middle(library, group)
    index_1, index_2, _ = liberty.table(library, group)
    return value, (slew, load), (len(index_1), len(index_2))


def _arcs(pin, where):
    """Timing and internal_power groups of an output pin, by related input."""
    found = {}
    for kind in ("timing", "internal_power"):
        for group in pin.children(kind):
            related = liberty.attribute(group, "related_pin", where)
            if (related, kind) in found:
                raise DatasheetError(f"{where}: two {kind} groups from {related}")
            found[related, kind] = group
    return found


# FIGURES

def _corner_figures(cell, corner, lib_dir):
    path = Path(lib_dir) / f"ebhv_{corner.name}.lib"
    library = liberty.read(path)
    where = f"{path.name} cell {cell.name}"
    view = library.child("cell", cell.name)
    pins = {group.args[0]: group for group in view.children("pin")}
    expected = cell.inputs + cell.outputs
    if sorted(pins) != sorted(expected):
        raise DatasheetError(f"{where}: pins {sorted(pins)}, the cell table has {sorted(expected)}")

    figures, points = {}, set()
    figures[corner.name, "leakage_pw", ""] = liberty.number(view, "cell_leakage_power", where)

    for name in cell.inputs:
        pin = pins[name]
        if liberty.attribute(pin, "direction", where) != "input":
            raise DatasheetError(f"{where}: pin {name} is not an input")
        figures[corner.name, "capacitance_ff", name] = liberty.number(pin, "capacitance", where) * 1000

    for name in cell.outputs:
        pin = pins[name]
        if liberty.attribute(pin, "direction", where) != "output":
            raise DatasheetError(f"{where}: pin {name} is not an output")
        function = liberty.attribute(pin, "function", where)
        if function.replace(" ", "") != cell.function[name].replace(" ", ""):
            raise DatasheetError(f"{where}: {name} is {function} in the Liberty and "
                                 f"{cell.function[name]} in the cell table")
        groups = _arcs(pin, f"{where} pin {name}")
        related = sorted({input_pin for input_pin, _ in groups})
        if cell.kind == "logic" and not related:
            raise DatasheetError(f"{where}: output {name} has no timing")
        for input_pin in related:
            arc = f"{input_pin}-{name}"
            arc_where = f"{where} arc {arc}"
            for kind in ("timing", "internal_power"):
                if (input_pin, kind) not in groups:
                    raise DatasheetError(f"{arc_where}: no {kind} group")
            tables = {
                ("delay", "ps"): ("cell_rise", "cell_fall", groups[input_pin, "timing"]),
                ("slew", "ps"): ("rise_transition", "fall_transition", groups[input_pin, "timing"]),
                ("energy", "fj"): ("rise_power", "fall_power", groups[input_pin, "internal_power"]),
            }
            for (quantity, unit), (rise, fall, group) in tables.items():
                for edge, table_name in zip(EDGES, (rise, fall)):
                    value, point, shape = _point(library, group, table_name, arc_where)
                    figures[corner.name, f"{quantity}_{edge}_{unit}", arc] = value * 1000   # ns to ps, pJ to fJ
                    points.add((point, shape))

    if len(points) > 1:
        raise DatasheetError(f"{where}: the tables disagree on their middle point {sorted(points)}")
    if points:
        (slew, load), shape = points.pop()
        figures[corner.name, "input_slew_ps", ""] = slew * 1000
        figures[corner.name, "load_ff", ""] = load * 1000
        figures[corner.name, "table_size", ""] = shape
    return figures


def figures(cell, corners, lib_dir):
    """Every number of the page, keyed (corner, quantity, pin or arc), in ps, fF, pW and fJ."""
    if not corners:
        raise DatasheetError(f"{cell.name}: no corners")
    found = {}
    for corner in corners:
        try:
            found.update(_corner_figures(cell, corner, lib_dir))
        except liberty.LibertyError as err:
            raise DatasheetError(f"{cell.name} at {corner.name}: {err}") from err

    keys = {corner.name: {key[1:] for key in found if key[0] == corner.name} for corner in corners}
    first = corners[0].name
    for corner in corners[1:]:
        if keys[corner.name] != keys[first]:
            raise DatasheetError(f"{cell.name}: {corner.name} and {first} give different figures "
                                 f"{sorted(keys[corner.name] ^ keys[first])}")
    for quantity in ("input_slew_ps", "load_ff", "table_size"):
        values = {found[corner.name, quantity, ""] for corner in corners if (corner.name, quantity, "") in found}
        if len(values) > 1:
            raise DatasheetError(f"{cell.name}: the corners differ in {quantity} {sorted(values)}")
    return found


# PAGE

def _arc_names(found, corner):
    return sorted({key[2] for key in found if key[0] == corner and key[1] == "delay_rise_ps"})


def _reference_corner(corners):
    """The typical corner at 27 C for single figures, else the first corner."""
    for corner in corners:
        if corner.process == "tt" and corner.temp == 27:
            return corner
    return corners[0]


def _summary(cell, width, height, sites, site_width, engine):
    if cell.kind == "tie":
        levels = [f"{pin} at {cell.function[pin]}" for pin in cell.outputs]
        what = f"{cell.name} is a tie cell that holds {' and '.join(levels)}."
    elif cell.kind == "tap":
        what = (f"{cell.name} ties the substrate to VSS and the NWell to VDD. "
                f"It has no signal pins.")
    else:
        functions = [f"{pin} = {cell.function[pin]}" for pin in cell.outputs]
        what = f"{cell.name} is a logic cell with {' and '.join(functions)} (Liberty syntax)."
    size = (f"It is {width:g} um wide and {height:g} um high ({sites} sites of {site_width:g} um), "
            f"and its layout is drawn by {engine}.")
    return f"{what} {size}"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def _pins_section(cell, found, reference):
    header = ["Pin", "Direction", "Function", f"Capacitance at {reference.name} (fF)"]
    rows = [[pin, "input", "", _format(found[reference.name, "capacitance_ff", pin])] for pin in cell.inputs]
    rows += [[pin, "output", cell.function[pin], ""] for pin in cell.outputs]
    rows += [[pin, SUPPLY_DIRECTIONS[pin], "", ""] for pin in SUPPLY_DIRECTIONS]
    return ["## Pins", ""] + _table(header, rows)


def _characterisation_section(cell, corners, found, run):
    first = corners[0].name
    arcs = _arc_names(found, first)
    files = ", ".join(f"ebhv_{corner.name}.lib" for corner in corners)
    lines = ["## Characterisation", "",
             f"The figures below come from the characterisation run {run} and are read from the "
             f"Liberty files {files}."]
    if arcs:
        rows, columns = found[first, "table_size", ""]
        slew = found[first, "input_slew_ps", ""]
        load = found[first, "load_ff", ""]
        lines[-1] += (f" Delay, output slew and internal energy are taken at the middle point of the "
                      f"{rows} x {columns} tables, an input slew of {slew:g} ps and an output load of "
                      f"{load:g} fF.")
        lines.append("Rise and fall name the edge of the output.")
        lines.append("Internal energy is per output edge and leaves out the C V^2 drawn from VDD to charge "
                     "the load. An input edge also moves charge into or out of VDD through the gate "
                     "capacitance, so one edge can show a negative energy, and the sum of the two is the "
                     "energy of a whole cycle.")
    states = "of every input state" if cell.inputs else "(one state, as the cell has no inputs)"
    lines.append(f"Leakage is the cell_leakage_power, the mean of the power of all sources at the DC "
                 f"operating point {states}.")
    if any(found[corner.name, "leakage_pw", ""] == 0 for corner in corners):
        lines.append(f"A leakage of 0 means less than {characterise.LEAKAGE_RESOLUTION:g} pW, below the "
                     f"resolution of the DC solution.")
    lines.append("")

    header = ["Corner"]
    quantities = []
    for arc in arcs:
        label = arc.replace("-", " to ")
        for quantity, text, unit in (("delay", "delay", "ps"), ("slew", "output slew", "ps"),
                                     ("energy", "energy", "fJ")):
            for edge in EDGES:
                header.append(f"{label} {edge} {text} ({unit})")
                quantities.append((f"{quantity}_{edge}_{unit.lower()}", arc))
    for pin in cell.inputs:
        header.append(f"{pin} capacitance (fF)")
        quantities.append(("capacitance_ff", pin))
    header.append("Leakage (pW)")
    quantities.append(("leakage_pw", ""))

    rows = [[corner.name] + [_format(found[corner.name, quantity, subject]) for quantity, subject in quantities]
            for corner in corners]
    return lines + _table(header, rows)


def _size(cell, lef_path):
    try:
        return lef.macro_size(lef_path, cell.name)
    except lef.LefError as err:
        raise DatasheetError(f"{err}; the cell size comes from it") from err


def render(cell_name, gds_path, png_path):
    """PNG of the cell's layout in the kit's colours, at most PICTURE_SIDE pixels on its longer side."""
    import klayout.lay as lay

    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise DatasheetError(f"{gds_path}: GDS not found")
    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("text-color", "#000000")
    index = view.load_layout(str(gds_path), False)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell_name):
        raise DatasheetError(f"{gds_path}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    view.load_layer_props(str(kit.layer_properties(KIT)), False)
    view.cellview(index).cell = cell
    view.max_hier()

    box = cell.dbbox()
    if box.empty():
        raise DatasheetError(f"{gds_path}: cell {cell_name} is empty")
    margin = PICTURE_MARGIN * max(box.width(), box.height())
    frame = box.enlarged(margin, margin)
    scale = PICTURE_SIDE / max(frame.width(), frame.height())
    width, height = round(frame.width() * scale), round(frame.height() * scale)

    png_path = Path(png_path)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=png_path.parent, prefix=f".{png_path.name}.", suffix=".png")
    os.close(handle)
    try:
        view.save_image_with_options(temporary, width, height, 0, 1, 0, frame, False)
        os.chmod(temporary, 0o644)
        os.replace(temporary, png_path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return png_path


def write(cell, corners, lib_dir, lef_path, gds_path, engine, run, out_dir, picture=True):
    """Write out_dir/CELL.md (and CELL.png when picture is true). Returns the markdown path."""
    out_dir = Path(out_dir)
    found = figures(cell, corners, lib_dir)
    width, height = _size(cell, lef_path)
    site_width = rules_module.load()["row.site_width"]
    sites = width / site_width
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{lef_path}: width {width:g} um is not a whole number of {site_width:g} um sites")

    lines = [f"# {cell.name}", "", _summary(cell, width, height, round(sites), site_width, engine), ""]
    if picture:
        render(cell.name, gds_path, out_dir / f"{cell.name}.png")
        lines += [f"![{cell.name} layout]({cell.name}.png)", ""]
    lines += _pins_section(cell, found, _reference_corner(corners)) + [""]
    lines += _characterisation_section(cell, corners, found, run) + [""]
    lines.append("This page is generated by ebhvdetgen.datasheet from the Liberty files.")
    return write_atomic(out_dir / f"{cell.name}.md", "\n".join(lines) + "\n")

