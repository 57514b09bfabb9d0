import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .lef import write_atomic

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = ("combinational", "rising_edge", "falling_edge", "setup_rising", "setup_falling",
                "hold_rising", "hold_falling")

# UNITS: ns, pF, V, pW; energy in pF * V^2 = pJ
UNITS = {
    "time_unit": '"1ns"',
    "voltage_unit": '"1V"',
    "current_unit": '"1mA"',
    "pulling_resistance_unit": '"1kohm"',
    "leakage_power_unit": '"1pW"',
}


class LibertyError(Exception):
    pass


@dataclass
class Table:
    template: str
    index_1: list
    index_2: list                   # None in a table of one index, whose values hold one row
    values: list                    # values[i][j] at index_1[i], index_2[j]


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    tables: dict                    # name -> Table
    timing_sense: str = ""
    when: str = ""


@dataclass
class Power:
    related_pin: str
    tables: dict
    when: str = ""


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    clock: bool = False
    capacitance: float = None       # pF
    rise_capacitance: float = None
    fall_capacitance: float = None
    max_transition: float = None    # ns
    max_capacitance: float = None   # pF
    min_pulse_width_high: float = None  # ns, on a clock pin
    min_pulse_width_low: float = None
    timing: list = field(default_factory=list)
    power: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float                     # um2
    leakage: float                  # pW, cell_leakage_power
    states: list = field(default_factory=list)      # (when, pW)
    pins: list = field(default_factory=list)
    ff: dict = None                 # next_state, clocked_on, clocked_on_also
    dont_use: bool = False


@dataclass
class Library:
    name: str
    corner: object                  # spice.Corner
    thresholds: dict                # delay_pct, slew_low_pct, slew_high_pct
    templates: dict                 # name -> (variable_1, variable_2, index_1, index_2, kind)
    cells: list


# WRITER

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: {value!r} is not a finite number")
    return f"{value:.6g}"


def _list(values, where):
    return ", ".join(_number(v, where) for v in values)


def _check_index(values, where):
    if not values:
        raise LibertyError(f"{where}: empty index")
    for low, high in zip(values, values[1:]):
        if not high > low:
            raise LibertyError(f"{where}: index {values} does not rise strictly")


def _table_lines(name, table, templates, where, indent):
    where = f"{where} {name}"
    if table.template not in templates:
        raise LibertyError(f"{where}: template {table.template} is not in the library")
    _, _, index_1, index_2, _ = templates[table.template]
    if (list(table.index_1) != list(index_1)
            or (index_2 is None) != (table.index_2 is None)
            or (index_2 is not None and list(table.index_2) != list(index_2))):
        raise LibertyError(f"{where}: index differs from template {table.template}")
    pad = " " * indent
    if index_2 is None:
        if len(table.values) != 1 or len(table.values[0]) != len(index_1):
            raise LibertyError(f"{where}: values are not one row of {len(index_1)}")
        return [f"{pad}{name} ({table.template}) {{",
                f'{pad}  index_1 ("{_list(index_1, where)}");',
                f'{pad}  values ("{_list(table.values[0], where)}");',
                f"{pad}}}"]
    if len(table.values) != len(index_1) or any(len(row) != len(index_2) for row in table.values):
        raise LibertyError(f"{where}: values are not {len(index_1)} x {len(index_2)}")
    rows = [f'{pad}    "{_list(row, where)}"' for row in table.values]
    return ([f"{pad}{name} ({table.template}) {{",
             f'{pad}  index_1 ("{_list(index_1, where)}");',
             f'{pad}  index_2 ("{_list(index_2, where)}");',
             f"{pad}  values ( \\"]
            + [row + (", \\" if n < len(rows) - 1 else " \\") for n, row in enumerate(rows)]
            + [f"{pad}  );", f"{pad}}}"])


def _timing_lines(timing, templates, where):
    where = f"{where} timing from {timing.related_pin}"
    if timing.timing_type not in TIMING_TYPES:
        raise LibertyError(f"{where}: unknown timing_type {timing.timing_type!r}")
    constraint = timing.timing_type.startswith(("setup", "hold"))
    needed = CONSTRAINT_TABLES if constraint else TIMING_TABLES
    missing = [name for name in needed if name not in timing.tables]
    if missing:
        raise LibertyError(f"{where}: missing {', '.join(missing)}")
    extra = [name for name in timing.tables if name not in needed]
    if extra:
        raise LibertyError(f"{where}: {', '.join(extra)} do not belong to {timing.timing_type}")
    lines = ["      timing () {", f'        related_pin : "{timing.related_pin}";',
             f"        timing_type : {timing.timing_type};"]
    if timing.timing_type == "combinational" or timing.timing_sense:
        if constraint or timing.timing_sense not in SENSES:
            raise LibertyError(f"{where}: timing_sense {timing.timing_sense!r} does not fit {timing.timing_type}")
        lines.append(f"        timing_sense : {timing.timing_sense};")
    return lines + _arc_tail(timing.when, needed, timing.tables, templates, where)


def _power_lines(power, templates, where):
    where = f"{where} internal_power from {power.related_pin or 'the pin itself'}"
    missing = [name for name in POWER_TABLES if name not in power.tables]
    if missing:
        raise LibertyError(f"{where}: missing {', '.join(missing)}")
    lines = ["      internal_power () {"]
    if power.related_pin:
        lines.append(f'        related_pin : "{power.related_pin}";')
    return lines + _arc_tail(power.when, POWER_TABLES, power.tables, templates, where)


def _arc_tail(when, names, tables, templates, where):
    lines = [f'        when : "{when}";'] if when else []
    for name in names:
        lines += _table_lines(name, tables[name], templates, where, 8)
    return lines + ["      }"]


def _pin_lines(pin, templates, where):
    where = f"{where} pin {pin.name}"
    if pin.direction not in ("input", "output"):
        raise LibertyError(f"{where}: direction must be input or output")
    lines = [f"    pin ({pin.name}) {{", f"      direction : {pin.direction};"]
    if pin.clock:
        if pin.direction != "input":
            raise LibertyError(f"{where}: only an input can be a clock")
        lines.append("      clock : true;")
    if pin.direction == "input":
        if pin.capacitance is None:
            raise LibertyError(f"{where}: an input needs its capacitance")
        lines.append(f"      capacitance : {_number(pin.capacitance, where)};")
        for name in ("rise_capacitance", "fall_capacitance", "max_transition"):
            if getattr(pin, name) is not None:
                lines.append(f"      {name} : {_number(getattr(pin, name), where)};")
        for name in ("min_pulse_width_high", "min_pulse_width_low"):
            value = getattr(pin, name)
            if value is None:
                continue
            if not pin.clock:
                raise LibertyError(f"{where}: {name} on a pin that is not a clock")
            text = _number(value, where)
            if value <= 0:
                raise LibertyError(f"{where}: {name} must be positive")
            lines.append(f"      {name} : {text};")
    else:
        if not pin.function:
            raise LibertyError(f"{where}: an output needs its function")
        lines.append(f'      function : "{pin.function}";')
        if pin.max_capacitance is not None:
            lines.append(f"      max_capacitance : {_number(pin.max_capacitance, where)};")
    for timing in pin.timing:
        lines += _timing_lines(timing, templates, where)
    for power in pin.power:
        lines += _power_lines(power, templates, where)
    return lines + ["    }"]


def _cell_lines(cell, templates):
    where = f"cell {cell.name}"
    lines = [f"  cell ({cell.name}) {{", f"    area : {_number(cell.area, where)};"]
    if cell.dont_use:
        lines.append("    dont_use : true;")
    lines.append(f"    cell_leakage_power : {_number(cell.leakage, where)};")
    for when, value in cell.states:
        lines += ["    leakage_power () {", f"      value : {_number(value, where)};",
                  f'      when : "{when}";', "    }"]
    if cell.ff:
        lines += ['    ff (IQ, IQN) {', f'      next_state : "{cell.ff["next_state"]}";',
                  f'      clocked_on : "{cell.ff["clocked_on"]}";']
        if cell.ff.get("clocked_on_also"):
            lines.append(f'      clocked_on_also : "{cell.ff["clocked_on_also"]}";')
        lines.append("    }")
    for pin in cell.pins:
        lines += _pin_lines(pin, templates, where)
    return lines + ["  }"]


def library_text(library):
    corner = library.corner
    thresholds = library.thresholds
    lines = [f"/* Generated by ebhvdetgen.characterise from ngspice runs on the extracted cells. */",
             f"library ({library.name}) {{",
             "  delay_model : table_lookup;"]
    lines += [f"  {key} : {value};" for key, value in UNITS.items()]
    lines += ["  capacitive_load_unit (1, pf);",
              "  nom_process : 1;",
              f"  nom_voltage : {_number(corner.vdd, library.name)};",
              f"  nom_temperature : {_number(corner.temp, library.name)};",
              f"  operating_conditions ({corner.name}) {{",
              "    process : 1;",
              f"    voltage : {_number(corner.vdd, library.name)};",
              f"    temperature : {_number(corner.temp, library.name)};",
              "  }",
              f"  default_operating_conditions : {corner.name};"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {_number(thresholds['delay_pct'], library.name)};",
                  f"  output_threshold_pct_{edge} : {_number(thresholds['delay_pct'], library.name)};",
                  f"  slew_lower_threshold_pct_{edge} : {_number(thresholds['slew_low_pct'], library.name)};",
                  f"  slew_upper_threshold_pct_{edge} : {_number(thresholds['slew_high_pct'], library.name)};"]
    lines.append("  slew_derate_from_library : 1;")
    for name, (variable_1, variable_2, index_1, index_2, kind) in library.templates.items():
        if (variable_2 is None) != (index_2 is None):
            raise LibertyError(f"template {name}: variable_2 and index_2 must come together")
        _check_index(index_1, f"template {name}")
        lines += [f"  {kind} ({name}) {{", f"    variable_1 : {variable_1};"]
        if variable_2 is not None:
            _check_index(index_2, f"template {name}")
            lines.append(f"    variable_2 : {variable_2};")
        lines.append(f'    index_1 ("{_list(index_1, name)}");')
        if index_2 is not None:
            lines.append(f'    index_2 ("{_list(index_2, name)}");')
        lines.append("  }")
    if not library.cells:
        raise LibertyError(f"{library.name}: no cells")
    for cell in library.cells:
        lines += _cell_lines(cell, library.templates)
    return "\n".join(lines + ["}"]) + "\n"


def write_library(library, path):
    return write_atomic(path, library_text(library))


def write_corners(libraries, corners, folder, prefix="ebhv"):
    """One whole library per corner; a corner without its library stops before any file is written."""
    by_corner = {library.corner.name: library for library in libraries}
    missing = [corner.name for corner in corners if corner.name not in by_corner]
    if missing:
        raise LibertyError(f"no characterisation for corner {', '.join(missing)}")
    extra = [name for name in by_corner if name not in {corner.name for corner in corners}]
    if extra:
        raise LibertyError(f"characterised corner {', '.join(extra)} is not a sign-off corner")
    texts = {corner.name: library_text(by_corner[corner.name]) for corner in corners}
    return [write_atomic(Path(folder) / f"{prefix}_{name}.lib", text) for name, text in texts.items()]


# READER

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    line: int = 0

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name=None):
        found = [group for group in self.children(kind) if name is None or (group.args and group.args[0] == name)]
        if len(found) != 1:
            what = f"{kind} ({name})" if name else kind
            raise LibertyError(f"line {self.line}: {self.kind} {' '.join(self.args)} has {len(found)} {what}")
        return found[0]


TOKEN = re.compile(r'\s+|/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)


def _tokenise(text, where):
    tokens, line, position = [], 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{where}:{line}: cannot read {text[position:position + 20]!r}")
        token = match.group()
        if not (token.isspace() or token.startswith("/*") or token == "\\\n"):
            tokens.append((token, line))
        line += token.count("\n")
        position = match.end()
    return tokens


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text, where="Liberty"):
    tokens = _tokenise(text, where)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"{where}: ends inside a group")
        token, line = tokens[position]
        if expected and token != expected:
            raise LibertyError(f"{where}:{line}: expected {expected!r}, found {token!r}")
        position += 1
        return token, line

    def group_body(group):
        while True:
            token, line = take()
            if token == "}":
                return group
            name = token
            following, _ = take()
            if following == ":":
                value, _ = take()
                if value in "{}();:,":
                    raise LibertyError(f"{where}:{line}: {name} has no value")
                take(";")
                group.attributes[name] = _unquote(value)
            elif following == "(":
                args = []
                while True:
                    token, _ = take()
                    if token == ")":
                        break
                    if token != ",":
                        args.append(_unquote(token))
                token, _ = take()
                if token == "{":
                    group.groups.append(group_body(Group(name, args, line=line)))
                elif token == ";":
                    group.complex.setdefault(name, []).append(args)
                else:
                    raise LibertyError(f"{where}:{line}: {name} (...) is followed by {token!r}")
            else:
                raise LibertyError(f"{where}:{line}: {name} is followed by {following!r}")

    token, line = take()
    if token != "library":
        raise LibertyError(f"{where}:{line}: a Liberty file starts with library, not {token!r}")
    take("(")
    name, _ = take()
    take(")")
    take("{")
    library = group_body(Group("library", [_unquote(name)], line=line))
    if position != len(tokens):
        raise LibertyError(f"{where}:{tokens[position][1]}: text after the library")
    return library


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file not found")
    return parse(path.read_text(), str(path))


def numbers(text, where):
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        raise LibertyError(f"{where}: cannot read numbers {text!r}") from None
    if not all(math.isfinite(v) for v in values):
        raise LibertyError(f"{where}: {text!r} holds a value that is not finite")
    return values


def template(library, group):
    """The lu_table_template or power_lut_template that a table group names."""
    for kind in ("lu_table_template", "power_lut_template"):
        for candidate in library.children(kind):
            if group.args and candidate.args and candidate.args[0] == group.args[0]:
                return candidate
    raise LibertyError(f"line {group.line}: {group.kind}: template {group.args} not found")


def table_group(library, parent, name, variables, where):
    """The one table name in parent, whose template has variable_1 and variable_2 among those allowed.

    variables holds the allowed names of each, in order."""
    found = parent.children(name)
    if len(found) != 1:
        raise LibertyError(f"{where}: {len(found)} {name} tables, expected one")
    group = found[0]

    # A template with its variables the other way round would swap the two indices without notice.
    template_group = template(library, group)
    found_variables = (template_group.attributes.get("variable_1"), template_group.attributes.get("variable_2"))
    if not all(variable in allowed for variable, allowed in zip(found_variables, variables)):
        raise LibertyError(f"{where} {name}: template {template_group.args[0]} has variables {found_variables}, "
                           f"expected {' then '.join(' or '.join(allowed) for allowed in variables)}")
    return group


def table(library, group):
    """(index_1, index_2, values) of a table group, with the index taken from its template where absent."""
    where = f"line {group.line}: {group.kind}"
    template_group = template(library, group)
    index = {}
    for key in ("index_1", "index_2"):
        source = group.complex.get(key) or template_group.complex.get(key)
        if not source:
            raise LibertyError(f"{where}: no {key}")
        index[key] = numbers(source[0][0], where)
    rows = group.complex.get("values")
    if not rows:
        raise LibertyError(f"{where}: no values")
    values = [numbers(row, where) for row in rows[0]]
    if len(values) != len(index["index_1"]) or any(len(row) != len(index["index_2"]) for row in values):
        raise LibertyError(f"{where}: values are not {len(index['index_1'])} x {len(index['index_2'])}")
    return index["index_1"], index["index_2"], values


def row(library, group):
    """(index_1, values) of a table of one index, such as the energy of an input pin."""
    where = f"line {group.line}: {group.kind}"
    template_group = template(library, group)
    if "variable_2" in template_group.attributes or template_group.complex.get("index_2"):
        raise LibertyError(f"{where}: template {template_group.args[0]} has two indices")
    source = group.complex.get("index_1") or template_group.complex.get("index_1")
    if not source:
        raise LibertyError(f"{where}: no index_1")
    index_1 = numbers(source[0][0], where)
    rows = group.complex.get("values")
    if not rows or len(rows[0]) != 1:
        raise LibertyError(f"{where}: values must be one row")
    values = numbers(rows[0][0], where)
    if len(values) != len(index_1):
        raise LibertyError(f"{where}: {len(values)} values for {len(index_1)} index points")
    return index_1, values


def middle(library, group):
    """Value of a table at the middle of each index, with the index values it was taken at."""
    index_1, index_2, values = table(library, group)
    row, column = (len(index_1) - 1) // 2, (len(index_2) - 1) // 2
    return values[row][column], index_1[row], index_2[column]


def attribute(group, name, where=""):
    if name not in group.attributes:
        raise LibertyError(f"{where or group.kind}: no {name}")
    return group.attributes[name]


def number(group, name, where=""):
    text = attribute(group, name, where)
    return numbers(text, f"{where or group.kind} {name}")[0]


# LOADER

def _text(value, where):
    return value


def _flag(value, where):
    if value not in ("true", "false"):
        raise LibertyError(f"{where}: {value!r} is neither true nor false")
    return value == "true"


def _value(value, where):
    found = numbers(value, where)
    if len(found) != 1:
        raise LibertyError(f"{where}: {value!r} is not one number")
    return found[0]


# Simple attributes taken over by the dataclass field of the same name. A new field of the writer needs its
# line here too, because load() refuses an attribute it would drop.
CELL_FIELDS = {"area": _value, "cell_leakage_power": _value}
FF_FIELDS = {"next_state": _text, "clocked_on": _text, "clocked_on_also": _text}
PIN_FIELDS = {
    "direction": _text,
    "clock": _flag,
    "function": _text,
    "capacitance": _value,
    "rise_capacitance": _value,
    "fall_capacitance": _value,
    "max_transition": _value,
    "max_capacitance": _value,
    "min_pulse_width_high": _value,
    "min_pulse_width_low": _value,
}
TIMING_FIELDS = {"related_pin": _text, "timing_type": _text, "timing_sense": _text, "when": _text}
POWER_FIELDS = {"related_pin": _text, "when": _text}
LEAKAGE_FIELDS = {"value": _value, "when": _text}
TEMPLATE_FIELDS = {"variable_1": _text, "variable_2": _text}
RENAMED = {"cell_leakage_power": "leakage"}

# Library attributes that the writer fixes, and those it writes twice from one value
FIXED = dict({name: value.strip('"') for name, value in UNITS.items()},
             delay_model="table_lookup", nom_process="1", slew_derate_from_library="1")
THRESHOLDS = {
    "delay_pct": ("input_threshold_pct_rise", "output_threshold_pct_rise",
                  "input_threshold_pct_fall", "output_threshold_pct_fall"),
    "slew_low_pct": ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
    "slew_high_pct": ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"),
}
TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")


def _fields(group, readers, where, required=(), groups=(), complex=(), ignored=()):
    """Simple attributes of group read by readers, keyed by field name, after refusing anything load() drops."""
    unknown = [name for name in group.attributes if name not in readers and name not in ignored]
    unknown += [name for name in group.complex if name not in complex]
    unknown += [child.kind for child in group.groups if child.kind not in groups]
    if unknown:
        raise LibertyError(f"{where}: load() does not read {', '.join(dict.fromkeys(unknown))}")
    missing = [name for name in required if name not in group.attributes]
    if missing:
        raise LibertyError(f"{where}: no {', '.join(missing)}")
    return {RENAMED.get(name, name): read(group.attributes[name], f"{where} {name}")
            for name, read in readers.items() if name in group.attributes}


def _one(group, key, where):
    found = group.complex.get(key, [])
    if len(found) != 1 or len(found[0]) != 1:
        raise LibertyError(f"{where}: {key} must be given once as one quoted list")
    return numbers(found[0][0], f"{where} {key}")


def _index(group, where):
    """index_1 and index_2 of a table or template; index_2 is None in one of a single index."""
    return _one(group, "index_1", where), _one(group, "index_2", where) if "index_2" in group.complex else None


def _load_table(group, where):
    where = f"{where} {group.kind}"
    _fields(group, {}, where, complex=("index_1", "index_2", "values"))
    if len(group.args) != 1:
        raise LibertyError(f"{where}: a table names one template")
    index_1, index_2 = _index(group, where)
    rows = group.complex.get("values", [])
    if len(rows) != 1 or not rows[0]:
        raise LibertyError(f"{where}: no values")
    return Table(group.args[0], index_1, index_2, [numbers(row, f"{where} values") for row in rows[0]])


def _load_tables(group, where):
    tables = {}
    for child in group.groups:
        if child.kind in tables:
            raise LibertyError(f"{where}: two {child.kind} tables")
        tables[child.kind] = _load_table(child, where)
    return tables


def _load_pin(group, where):
    where = f"{where} pin {group.args[0]}"
    fields = _fields(group, PIN_FIELDS, where, required=("direction",), groups=("timing", "internal_power"))
    pin = Pin(group.args[0], **fields)
    for child in group.children("timing"):
        arc = f"{where} timing"
        fields = _fields(child, TIMING_FIELDS, arc, required=("related_pin", "timing_type"),
                         groups=TIMING_TABLES + CONSTRAINT_TABLES)
        pin.timing.append(Timing(tables=_load_tables(child, arc), **fields))
    for child in group.children("internal_power"):
        arc = f"{where} internal_power"
        fields = {"related_pin": "", **_fields(child, POWER_FIELDS, arc, groups=POWER_TABLES)}
        pin.power.append(Power(tables=_load_tables(child, arc), **fields))
    return pin


def _load_cell(group, where):
    where = f"{where} cell {group.args[0]}"
    # dont_use comes from the cell table, not from the file.
    fields = _fields(group, CELL_FIELDS, where, required=("area", "cell_leakage_power"),
                     groups=("leakage_power", "ff", "pin"), ignored=("dont_use",))
    cell = Cell(group.args[0], **fields)
    for child in group.children("leakage_power"):
        state = _fields(child, LEAKAGE_FIELDS, f"{where} leakage_power", required=tuple(LEAKAGE_FIELDS))
        cell.states.append((state["when"], state["value"]))
    for child in group.children("ff"):
        if cell.ff is not None or child.args != ["IQ", "IQN"]:
            raise LibertyError(f"{where}: the writer gives one ff (IQ, IQN), not ff ({', '.join(child.args)})")
        cell.ff = _fields(child, FF_FIELDS, f"{where} ff", required=("next_state", "clocked_on"))
    cell.pins = [_load_pin(child, where) for child in group.children("pin")]
    return cell


def _corner(root, where):
    conditions = root.child("operating_conditions")
    found = _fields(conditions, {"process": _text, "voltage": _value, "temperature": _value},
                    f"{where} operating_conditions", required=("process", "voltage", "temperature"))
    name = conditions.args[0] if conditions.args else ""
    corner = {corner.name: corner for corner in spice.corners()}.get(name)
    if corner is None:
        raise LibertyError(f"{where}: operating_conditions {name!r} is not a sign-off corner")
    checks = [("default_operating_conditions", attribute(root, "default_operating_conditions", where), name),
              ("process", found["process"], "1"),
              ("voltage", found["voltage"], corner.vdd),
              ("nom_voltage", number(root, "nom_voltage", where), corner.vdd),
              ("temperature", found["temperature"], corner.temp),
              ("nom_temperature", number(root, "nom_temperature", where), corner.temp)]
    wrong = [f"{key} {value}" for key, value, expected in checks if value != expected]
    if wrong:
        raise LibertyError(f"{where}: {', '.join(wrong)} do not fit corner {name} of the corner table")
    return corner


def load(source):
    """The Library that library_text() wrote into a file or text, with dont_use left for the caller to set."""
    if isinstance(source, Path) or "{" not in source:
        root, where = read(source), Path(source).name
    else:
        root, where = parse(source), "Liberty"

    header = [*FIXED, *(name for names in THRESHOLDS.values() for name in names),
              "nom_voltage", "nom_temperature", "default_operating_conditions"]
    fields = _fields(root, dict.fromkeys(header, _text), where, required=header, complex=("capacitive_load_unit",),
                     groups=("operating_conditions", "cell") + TEMPLATE_KINDS)
    wrong = [f"{name} {fields[name]}" for name, value in FIXED.items() if fields[name] != value]
    if root.complex["capacitive_load_unit"] != [["1", "pf"]]:
        wrong.append("capacitive_load_unit")
    if wrong:
        raise LibertyError(f"{where}: {', '.join(wrong)} differ from what the writer gives")

    thresholds = {}
    for key, names in THRESHOLDS.items():
        values = {_value(fields[name], f"{where} {name}") for name in names}
        if len(values) != 1:
            raise LibertyError(f"{where}: {' and '.join(names)} differ")
        thresholds[key] = values.pop()

    templates = {}
    for group in root.groups:
        if group.kind in TEMPLATE_KINDS:
            template_where = f"{where} {group.kind} {' '.join(group.args)}"
            variables = _fields(group, TEMPLATE_FIELDS, template_where, required=("variable_1",),
                                complex=("index_1", "index_2"))
            if len(group.args) != 1 or group.args[0] in templates:
                raise LibertyError(f"{template_where}: a template has one name, used once")
            templates[group.args[0]] = (variables["variable_1"], variables.get("variable_2"),
                                        *_index(group, template_where), group.kind)

    library = Library(root.args[0], _corner(root, where), thresholds, templates,
                      [_load_cell(group, where) for group in root.children("cell")])

    # The writer's checks (templates, table shapes, what each pin needs) also hold for what was read.
    library_text(library)
    return library
