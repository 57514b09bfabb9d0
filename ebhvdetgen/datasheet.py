import math
import os
import tempfile
from pathlib import Path

from . import characterise, clocktoq, kit, lef, liberty, power, rules as rules_module
from .lef import write_atomic

KIT = "ihp-sg13g2"
PICTURE_SIDE = 600                  # px, longer side of the layout picture
PICTURE_MARGIN = 0.05               # of the longer side of the cell box
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)
SUPPLY_DIRECTIONS = {"VDD": "power", "VSS": "ground"}
EDGES = ("rise", "fall")
CLOCK_EDGES = ("rising", "falling")
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
CHECKS = ("setup", "hold")
PULSE_LEVELS = ("high", "low")
STORED = {"IQ": ("the value", "D at the last CLK edge"), "IQN": ("the inverse", "inverse of D at the last CLK edge")}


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


def _lookup(library, parent, name, where, variables):
    """The one table name in parent, checked to have the template variables given."""
    try:
        return liberty.table_group(library, parent, name, variables, where)
    except liberty.LibertyError as err:
        raise DatasheetError(str(err)) from None


def _point(library, parent, name, where):
    """Value at the middle index of table name in parent, with that index as (slew ns, load pF)."""
    group = _lookup(library, parent, name, where, (SLEW_VARIABLES, LOAD_VARIABLES))
    value, slew, load = liberty.middle(library, group)
    index_1, index_2, _ = liberty.table(library, group)
    return value, (slew, load), (len(index_1), len(index_2))


def _constraint_point(library, parent, name, where):
    """Value at the middle index of a constraint table, with that index as (data slew ns, clock slew ns)."""
    group = _lookup(library, parent, name, where, tuple((variable,) for variable in CONSTRAINT_VARIABLES))
    value, data_slew, clock_slew = liberty.middle(library, group)
    index_1, index_2, _ = liberty.table(library, group)
    return value, (data_slew, clock_slew), (len(index_1), len(index_2))


# FIGURES

def _groups(pin, kind, where):
    """Groups kind of a pin keyed by related pin, and for timing also by timing_type."""
    found = {}
    for group in pin.children(kind):
        key = liberty.attribute(group, "related_pin", where)
        if kind == "timing":
            key = (key, group.attributes.get("timing_type", "combinational"))
        elif "when" in group.attributes:
            key = (key, group.attributes["when"])
        if key in found:
            raise DatasheetError(f"{where}: two {kind} groups {key}")
        found[key] = group
    return found


def _expect_timings(timings, expected, where):
    for related, kind in sorted(set(expected) - set(timings)):
        raise DatasheetError(f"{where}: no {kind} timing group from {related}")
    for related, kind in sorted(set(timings) - set(expected)):
        raise DatasheetError(f"{where}: the page has no place for the {kind} timing group from {related}")


def _output_arcs(cell, name, timings, powers, where):
    """(subject, timing group) of each delay arc and (subject, power group) of each energy arc of one output."""
    if cell.kind == "flipflop":
        _expect_timings(timings, [(cell.clock, f"{edge}_edge") for edge in CLOCK_EDGES], where)
        conditions = {"rising": cell.clock, "falling": f"!{cell.clock}"}
        expected = {(cell.clock, condition) for condition in conditions.values()}
        if set(powers) != expected:
            raise DatasheetError(f"{where}: internal_power from {sorted(map(str, powers))}, a flip-flop has it "
                                 f"from {cell.clock} when {cell.clock} and when !{cell.clock}")
        delays = [(f"{cell.clock} {edge} edge-{name}", timings[cell.clock, f"{edge}_edge"]) for edge in CLOCK_EDGES]
        return delays, [(f"{cell.clock} {edge} edge-{name}", powers[cell.clock, conditions[edge]])
                        for edge in CLOCK_EDGES]

    for related, kind in timings:
        if kind != "combinational":
            raise DatasheetError(f"{where}: {kind} timing from {related} in a {cell.kind} cell")
    related = sorted({input_pin for input_pin, _ in timings} | set(powers))
    if cell.kind == "logic" and not related:
        raise DatasheetError(f"{where}: output {name} has no timing")
    for input_pin in related:
        if (input_pin, "combinational") not in timings:
            raise DatasheetError(f"{where} arc {input_pin}-{name}: no timing group")
        if input_pin not in powers:
            raise DatasheetError(f"{where} arc {input_pin}-{name}: no internal_power group")
    arcs = [(f"{input_pin}-{name}", timings[input_pin, "combinational"], powers[input_pin]) for input_pin in related]
    return [(arc, timing) for arc, timing, _ in arcs], [(arc, power) for arc, _, power in arcs]


def _flipflop_figures(library, cell, view, pins, corner, where):
    """Setup and hold of the data pin at both clock edges, after checking the ff group against the cell table."""
    groups = view.children("ff")
    if len(groups) != 1:
        raise DatasheetError(f"{where}: {len(groups)} ff groups, expected one")
    ff = {key: liberty.attribute(groups[0], key, f"{where} ff").replace(" ", "")
          for key in ("next_state", "clocked_on", "clocked_on_also")}
    expected = {"next_state": cell.next_state, "clocked_on": cell.clock, "clocked_on_also": f"!{cell.clock}"}
    if ff != expected:
        raise DatasheetError(f"{where}: ff group {ff}, the cell table gives {expected}")
    if pins[cell.clock].attributes.get("clock") != "true":
        raise DatasheetError(f"{where}: pin {cell.clock} is not marked clock : true")

    data = cell.next_state
    timings = _groups(pins[data], "timing", f"{where} pin {data}")
    _expect_timings(timings, [(cell.clock, f"{check}_{edge}") for check in CHECKS for edge in CLOCK_EDGES],
                    f"{where} pin {data}")

    found, points = {}, set()
    for edge in CLOCK_EDGES:
        subject = f"{data}-{cell.clock} {edge} edge"
        for check in CHECKS:
            group = timings[cell.clock, f"{check}_{edge}"]
            for data_edge in EDGES:
                value, point, shape = _constraint_point(library, group, f"{data_edge}_constraint",
                                                        f"{where} pin {data} {check}_{edge}")
                found[corner, f"{check}_{data_edge}_ps", subject] = value * 1000
                points.add((point, shape))
    if len(points) > 1:
        raise DatasheetError(f"{where}: the constraint tables disagree on their middle point {sorted(points)}")
    for level in PULSE_LEVELS:
        name = f"min_pulse_width_{level}"
        found[corner, f"{name}_ps", cell.clock] = liberty.number(pins[cell.clock], name,
                                                                 f"{where} pin {cell.clock}") * 1000
    (data_slew, clock_slew), shape = points.pop()
    found[corner, "constraint_data_slew_ps", ""] = data_slew * 1000
    found[corner, "constraint_clock_slew_ps", ""] = clock_slew * 1000
    found[corner, "constraint_table_size", ""] = shape
    return found


def _input_energies(library, cell, pin, name, corner, where):
    """Energy of a flip-flop's input edge that leaves Q, at the middle of its slew index, for each when."""
    found = {}
    for group in pin.children("internal_power"):
        if "related_pin" in group.attributes:
            raise DatasheetError(f"{where}: internal_power on input pin {name} names a related pin")
        condition = liberty.attribute(group, "when", f"{where} pin {name} internal_power")
        for edge in EDGES:
            tables = group.children(f"{edge}_power")
            if len(tables) != 1:
                raise DatasheetError(f"{where} pin {name} when {condition}: {len(tables)} {edge}_power tables")
            index, values = liberty.row(library, tables[0])
            middle = (len(index) - 1) // 2
            found[corner, f"pin_energy_{edge}_fj", f"{name} when {condition}"] = values[middle] * 1000
            found[corner, f"pin_slew_ps", name] = index[middle] * 1000
    return found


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
    figures[corner.name, "dont_use", ""] = 1 if view.attributes.get("dont_use") == "true" else 0

    for name in cell.inputs:
        pin = pins[name]
        if liberty.attribute(pin, "direction", where) != "input":
            raise DatasheetError(f"{where}: pin {name} is not an input")
        figures[corner.name, "capacitance_ff", name] = liberty.number(pin, "capacitance", where) * 1000
        if pin.children("internal_power"):
            if cell.kind != "flipflop":
                raise DatasheetError(f"{where}: the page has no place for internal_power on input pin {name}")
            figures.update(_input_energies(library, cell, pin, name, corner.name, where))
        if pin.children("timing") and not (cell.kind == "flipflop" and name == cell.next_state):
            raise DatasheetError(f"{where}: the page has no place for timing on input pin {name}")
    if cell.kind == "flipflop":
        figures.update(_flipflop_figures(library, cell, view, pins, corner.name, where))

    for name in cell.outputs:
        pin = pins[name]
        if liberty.attribute(pin, "direction", where) != "output":
            raise DatasheetError(f"{where}: pin {name} is not an output")
        function = liberty.attribute(pin, "function", where)
        if function.replace(" ", "") != cell.function[name].replace(" ", ""):
            raise DatasheetError(f"{where}: {name} is {function} in the Liberty and "
                                 f"{cell.function[name]} in the cell table")
        pin_where = f"{where} pin {name}"
        delays, energies = _output_arcs(cell, name, _groups(pin, "timing", pin_where),
                                        _groups(pin, "internal_power", pin_where), pin_where)
        tables = [(arc, group, "delay", "ps", ("cell_rise", "cell_fall")) for arc, group in delays]
        tables += [(arc, group, "slew", "ps", ("rise_transition", "fall_transition")) for arc, group in delays]
        tables += [(arc, group, "energy", "fj", ("rise_power", "fall_power")) for arc, group in energies]
        for arc, group, quantity, unit, names in tables:
            for edge, table_name in zip(EDGES, names):
                value, point, shape = _point(library, group, table_name, f"{where} arc {arc}")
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
    for quantity in ("input_slew_ps", "load_ff", "table_size", "constraint_data_slew_ps", "constraint_clock_slew_ps",
                     "constraint_table_size", "dont_use"):
        values = {found[corner.name, quantity, ""] for corner in corners if (corner.name, quantity, "") in found}
        if len(values) > 1:
            raise DatasheetError(f"{cell.name}: the corners differ in {quantity} {sorted(values)}")
    return found


# PAGE

def _subjects(found, corner, quantities):
    """Pins or arcs that have any of the quantities, in the order they were read."""
    return list(dict.fromkeys(key[2] for key in found if key[0] == corner and key[1] in quantities))


def _reference_corner(corners):
    """The typical corner at 27 C for single figures, else the first corner."""
    for corner in corners:
        if corner.process == "tt" and corner.temp == 27:
            return corner
    return corners[0]


def _summary(cell, width, height, sites, site_width, engine, devices=0):
    if cell.kind == "tie":
        levels = [f"{pin} at {cell.function[pin]}" for pin in cell.outputs]
        what = f"{cell.name} is a tie cell that holds {' and '.join(levels)}."
    elif cell.kind == "tap":
        what = (f"{cell.name} ties the substrate to VSS and the NWell to VDD. "
                f"It has no signal pins.")
    elif cell.kind == "fill":
        what = (f"{cell.name} fills a gap in a row. It carries the rails, ThickGateOx, NWell and pSD across the "
                f"gap, holds no device and has no signal pins.")
    elif cell.kind == "flipflop":
        stores = [f"{pin} takes {STORED[cell.function[pin]][0]} of {cell.next_state}" for pin in cell.outputs]
        what = (f"{cell.name} is a double-edge flip-flop. {' and '.join(stores)} on every rising and every "
                f"falling edge of {cell.clock}.")
    else:
        functions = [f"{pin} = {cell.function[pin]}" for pin in cell.outputs]
        what = f"{cell.name} is a logic cell with {' and '.join(functions)} (Liberty syntax)."
    area = round(width * height, 3)
    count = f", holds {devices} transistors" if devices else ""
    size = (f"It is {width:g} um wide and {height:g} um high ({sites} sites of {site_width:g} um, {area:g} um2)"
            f"{count}, and its layout is drawn by {engine}.")
    return f"{what} {size}"


def _use(cell, found, corners):
    """The paragraph on a dont_use cell, after checking the Liberty files against the cell table."""
    in_liberty = all(found[corner.name, "dont_use", ""] for corner in corners)
    if cell.dont_use != in_liberty:
        raise DatasheetError(f"{cell.name}: dont_use is {str(cell.dont_use).lower()} in the cell table and "
                             f"{str(in_liberty).lower()} in the Liberty files")
    if not cell.dont_use:
        return []
    what = "a register" if cell.kind == "flipflop" else "any logic"
    text = (f"{cell.name} carries dont_use in every Liberty file, so synthesis never maps {what} onto it, and it "
            f"is instantiated by hand.")
    if cell.kind == "flipflop":
        text += (" Yosys's dfflibmap reads clocked_on and ignores clocked_on_also. Without dont_use it would map a "
                 "posedge register onto the cell, which also stores on the falling edge.")
    return [text]


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def _pin_function(cell, pin):
    if cell.kind != "flipflop":
        return cell.function.get(pin, "")
    if pin == cell.clock:
        return "clock, both edges"
    if pin == cell.next_state:
        return "data"
    return f"{cell.function[pin]} ({STORED[cell.function[pin]][1]})"


def _pins_section(cell, found, reference):
    header = ["Pin", "Direction", "Function", f"Capacitance at {reference.name} (fF)"]
    rows = [[pin, "input", _pin_function(cell, pin),
             _format(found[reference.name, "capacitance_ff", pin])] for pin in cell.inputs]
    rows += [[pin, "output", _pin_function(cell, pin), ""] for pin in cell.outputs]
    rows += [[pin, SUPPLY_DIRECTIONS[pin], "", ""] for pin in SUPPLY_DIRECTIONS]
    return ["## Pins", ""] + _table(header, rows)


def _columns(found, corner):
    """Headings and figure keys of the arc, constraint and pin columns, as three groups."""
    arcs = []
    for subject in _subjects(found, corner, {"delay_rise_ps", "energy_rise_fj"}):
        label = subject.replace("-", " to ")
        for quantity, text, unit in (("delay", "delay", "ps"), ("slew", "output slew", "ps"),
                                     ("energy", "energy", "fJ")):
            for edge in EDGES:
                key = (f"{quantity}_{edge}_{unit.lower()}", subject)
                if (corner, *key) in found:
                    arcs.append((f"{label} {edge} {text} ({unit})", key))

    constraints = []
    for subject in _subjects(found, corner, {"setup_rise_ps"}):
        data, clock_edge = subject.split("-", 1)
        for check in CHECKS:
            for edge in EDGES:
                constraints.append((f"{data} {edge} {check} at {clock_edge} (ps)", (f"{check}_{edge}_ps", subject)))
    for clock in _subjects(found, corner, {"min_pulse_width_high_ps"}):
        for level in PULSE_LEVELS:
            constraints.append((f"Minimum {clock} {level} pulse (ps)", (f"min_pulse_width_{level}_ps", clock)))

    inputs = [(f"{subject} {edge} energy (fJ)", (f"pin_energy_{edge}_fj", subject))
              for subject in _subjects(found, corner, {"pin_energy_rise_fj"}) for edge in EDGES]
    pins = [(f"{pin} capacitance (fF)", ("capacitance_ff", pin))
            for pin in _subjects(found, corner, {"capacitance_ff"})]
    pins.append(("Leakage (pW)", ("leakage_pw", "")))
    return arcs, constraints, inputs, pins


def _characterisation_section(cell, corners, found, run):
    first = corners[0].name
    arcs, constraints, inputs, pins = _columns(found, first)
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
    if constraints:
        rows, columns = found[first, "constraint_table_size", ""]
        lines[-1] += (f" Setup and hold are taken at the middle point of the {rows} x {columns} tables, a "
                      f"{cell.next_state} slew of {found[first, 'constraint_data_slew_ps', '']:g} ps and a "
                      f"{cell.clock} slew of {found[first, 'constraint_clock_slew_ps', '']:g} ps.")
        lines.append(f"Rise and fall name the edge of the output, and in setup and hold the edge of "
                     f"{cell.next_state}.")
        slews = characterise.pulse_slew_text(characterise.settings())
        lines.append(f"The minimum {cell.clock} pulses are taken from 50 % to 50 % and store either value of "
                     f"{cell.next_state} at {cell.clock} slews of {slews}. A shorter pulse can lose the stored bit "
                     f"even where setup and hold are met.")
    elif arcs:
        lines.append("Rise and fall name the edge of the output.")
    if arcs:
        lines.append("Internal energy is per output edge and leaves out the C V^2 drawn from VDD to charge "
                     "the load. An input edge also moves charge into or out of VDD through the gate "
                     "capacitance, so one edge can show a negative energy, and the sum of the two is the "
                     "energy of a whole cycle.")
    if cell.kind == "flipflop":
        lines.append(f"An input edge that leaves the output unchanged has internal energy on its own pin: a "
                     f"{cell.clock} edge with {cell.next_state} equal to the stored value, for each stored value, "
                     f"and a {cell.next_state} edge at each level of {cell.clock}. These are taken at the middle "
                     f"of each pin's slew index.")
        lines.append(f"Leakage is the cell_leakage_power, the mean of the power of all sources over every "
                     f"state of the inputs and the stored bit, each held with its inputs still for "
                     f"{characterise.settings().leakage_hold:g} s from its logic levels.")
    else:
        states = "of every input state" if cell.inputs else "(one state, as the cell has no inputs)"
        lines.append(f"Leakage is the cell_leakage_power, the mean of the power of all sources at the DC "
                     f"operating point {states}.")
    if any(found[corner.name, "leakage_pw", ""] == 0 for corner in corners):
        lines.append(f"A leakage of 0 means less than {characterise.LEAKAGE_RESOLUTION:g} pW, below the "
                     f"resolution of the DC solution.")

    # A flip-flop has too many columns for one table, so its arcs, checks and pins get one table each.
    groups = [arcs, constraints, inputs[:len(inputs) // 2], inputs[len(inputs) // 2:], pins] \
        if cell.kind == "flipflop" else [arcs + pins]
    for columns in filter(None, groups):
        header = ["Corner"] + [heading for heading, _ in columns]
        rows = [[corner.name] + [_format(found[(corner.name, *key)]) for _, key in columns] for corner in corners]
        lines += [""] + _table(header, rows)
    return lines


def _worst_section(cell, corners, lib_dir):
    """Worst clock-to-Q of each clock edge over the corners, at the middle point of the tables."""
    names = [corner.name for corner in corners]
    rows, point = [], set()
    for output in cell.outputs:
        try:
            found = clocktoq.worst(clocktoq.library_paths(lib_dir, names), names, cell.name, cell.clock, output)
        except clocktoq.ClockToQError as err:
            raise DatasheetError(f"{cell.name}: {err}") from err
        for edge, kind in zip(CLOCK_EDGES, clocktoq.TIMING_TYPES):
            entry = found[kind]
            rows.append([f"{cell.clock} {edge} edge to {output}", _format(entry.value * 1000), entry.output_edge,
                         entry.corner])
            point.add((entry.slew, entry.load))
    if len(point) != 1:
        raise DatasheetError(f"{cell.name}: the outputs' clock-to-Q tables disagree on their middle point")
    slew, load = point.pop()
    lines = ["## Worst clock-to-Q", "",
             f"The worst clock-to-Q of each {cell.clock} edge is taken over the {len(corners)} corners and both "
             f"output edges, at the middle point of the tables ({cell.clock} slew {slew * 1000:g} ps, output "
             f"load {load * 1000:g} fF).", ""]
    return lines + _table(["Arc", "Delay (ps)", "Output edge", "Corner"], rows)


def _power_section(cell, corners, lib_dir, pending=power.PENDING):
    """Energy of a clock period at 1, 10 and 100 MHz, predicted from Liberty for the clocked bench's pattern."""
    rows = []
    for corner in corners:
        try:
            found = power.energies(Path(lib_dir) / f"ebhv_{corner.name}.lib", power.CLOCK_SLEW, power.DATA_SLEW,
                                   power.LOAD, cell.name)
        except power.PowerError as err:
            raise DatasheetError(f"{cell.name}: {err}") from err
        rows.append([corner.name] + [_format(found.cycle_pj(mhz)) for mhz in power.FREQUENCIES_MHZ])
    lines = ["## Power", "",
             f"The energy of one {cell.clock} period is predicted from the Liberty files for the pattern of the "
             f"clocked power bench: {cell.next_state} toggles at half the clock rate, so that {cell.outputs[0]} "
             f"rises at a rising {cell.clock} edge and falls at a falling one, and the two other edges find "
             f"{cell.next_state} equal to the stored value. The {cell.clock} slew is {power.CLOCK_SLEW * 1000:g} ps, "
             f"the {cell.next_state} slew {power.DATA_SLEW * 1000:g} ps and the load {power.LOAD * 1000:g} fF. The "
             f"figure holds the internal energy of every edge, the C V^2 that charges the load and the leakage of "
             f"the states held. Liberty leakage is the DC value of each held state, so a current that a state "
             f"draws for a while after each write is not in it.", ""]
    lines += _table(["Corner"] + [f"{mhz} MHz (pJ)" for mhz in power.FREQUENCIES_MHZ], rows)
    try:
        reason = power.pending_reason(pending)
    except power.PowerError as err:
        raise DatasheetError(f"{cell.name}: {err}") from err
    lines.append("")
    if reason is None:
        lines.append("The row power_prediction of the sign-off holds this prediction within 15 % of the supply "
                     "power that the bench measures at 1 and 10 MHz, at every corner.")
    else:
        lines.append("The row power_prediction, which compares this prediction with the supply power that the "
                     "bench measures at 1 and 10 MHz, is open, and signoff/pending gives the measured ratios.")
    return lines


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
    rules = rules_module.load()
    site_width = rules["row.site_width"]
    sites = width / site_width
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{lef_path}: width {width:g} um is not a whole number of {site_width:g} um sites")

    devices = len(cell.subckt(rules).devices)
    lines = [f"# {cell.name}", "", _summary(cell, width, height, round(sites), site_width, engine, devices), ""]
    use = _use(cell, found, corners)
    if use:
        lines += use + [""]
    if picture:
        render(cell.name, gds_path, out_dir / f"{cell.name}.png")
        lines += [f"![{cell.name} layout]({cell.name}.png)", ""]
    lines += _pins_section(cell, found, _reference_corner(corners)) + [""]
    if cell.kind == "flipflop":
        lines += _worst_section(cell, corners, lib_dir) + [""]
    lines += _characterisation_section(cell, corners, found, run) + [""]
    if cell.kind == "flipflop":
        lines += _power_section(cell, corners, lib_dir) + [""]
    lines.append("This page is generated by ebhvdetgen.datasheet from the Liberty files.")
    return write_atomic(out_dir / f"{cell.name}.md", "\n".join(lines) + "\n")

