import math
import re

from . import liberty
from .celltable import TABLE
from .lef import write_atomic
from .rules import ROOT

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
CONSTANTS = {"1": "1'b1", "0": "1'b0"}
OPERATORS = {"|": "or", "&": "and", "^": "xor"}


class VerilogError(Exception):
    pass


# LIBERTY FUNCTIONS

def _tokens(text, where):
    tokens = []
    position = 0
    while position < len(text):
        char = text[position]
        if char.isspace():
            position += 1
            continue
        match = IDENTIFIER.match(text, position)
        if match:
            tokens.append((match.group(), position))
            position = match.end()
        elif char in "!&|^()01":
            tokens.append((char, position))
            position += 1
        else:
            raise VerilogError(f"{where}: cannot read {char!r} at column {position + 1}")
    return tokens


class _Parser:
    """Liberty precedence: inversion first, then XOR, then AND, then OR."""

    def __init__(self, text, inputs, where):
        self.tokens = _tokens(text, where)
        self.position = 0
        self.inputs = inputs
        self.where = where

    def fail(self, message):
        if self.position < len(self.tokens):
            column = f"column {self.tokens[self.position][1] + 1}"
        else:
            column = "the end"
        raise VerilogError(f"{self.where}: {message} at {column}")

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def parse(self):
        if not self.tokens:
            raise VerilogError(f"{self.where}: empty function")
        tree = self.binary(0)
        if self.peek() is not None:
            self.fail(f"unexpected {self.peek()!r}")
        return tree

    def binary(self, level):
        order = ("|", "&", "^")
        if level == len(order):
            return self.unary()
        operator = order[level]
        items = [self.binary(level + 1)]
        while self.peek() == operator:
            self.position += 1
            items.append(self.binary(level + 1))
        if len(items) == 1:
            return items[0]
        flat = []
        for item in items:
            flat += item[1] if item[0] == OPERATORS[operator] else [item]
        return (OPERATORS[operator], flat)

    def unary(self):
        token = self.peek()
        if token is None:
            self.fail("missing operand")
        self.position += 1
        if token == "!":
            return ("not", self.unary())
        if token == "(":
            tree = self.binary(0)
            if self.peek() != ")":
                self.fail("missing ')'")
            self.position += 1
            return tree
        if token in CONSTANTS:
            return ("const", CONSTANTS[token])
        if IDENTIFIER.fullmatch(token):
            if token not in self.inputs:
                self.position -= 1
                self.fail(f"{token} is not an input")
            return ("name", token)
        self.position -= 1
        self.fail(f"unexpected {token!r}")


def _verilog(tree):
    kind = tree[0]
    if kind in ("name", "const"):
        return tree[1]
    if kind == "not":
        inner = _verilog(tree[1])
        return f"~{inner}" if tree[1][0] in ("name", "const") else f"~({inner})"
    symbol = {"or": "|", "and": "&", "xor": "^"}[kind]
    # Every nested operation is bracketed, because Liberty binds XOR tighter than AND and Verilog does not.
    parts = [_verilog(item) if item[0] in ("name", "const", "not") else f"({_verilog(item)})"
             for item in tree[1]]
    return f" {symbol} ".join(parts)


def parse(text, inputs, where="function"):
    if not isinstance(text, str):
        raise VerilogError(f"{where}: function must be a string, got {text!r}")
    return _Parser(text, list(inputs), where).parse()


def expression(text, inputs, where="function"):
    """Verilog expression for a Liberty function string over the given inputs."""
    return _verilog(parse(text, inputs, where))


def evaluate(tree, values):
    """0 or 1 for a parsed function, with values giving 0 or 1 for each input."""
    kind = tree[0]
    if kind == "name":
        return values[tree[1]]
    if kind == "const":
        return 1 if tree[1] == CONSTANTS["1"] else 0
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    items = [evaluate(item, values) for item in tree[1]]
    if kind == "and":
        return int(all(items))
    if kind == "or":
        return int(any(items))
    return sum(items) % 2


# MODULE

STATE = "IQ"                        # the stored bit of a flip-flop, as Liberty's ff group names it
POLARITIES = {"IQ": "+", "IQN": "-"}
EDGES = (("posedge", "rising"), ("negedge", "falling"))


def _flipflop_heads(cell):
    """Start of every specify line that a flip-flop's model must hold, in the order specify writes them."""
    heads = []
    for output in cell.outputs:
        polarity = POLARITIES[cell.function[output]]
        heads += [f"({edge} {cell.clock} => ({output} {polarity}: {cell.next_state}))" for edge, _ in EDGES]
    for edge, _ in EDGES:
        heads += [f"$setup({cell.next_state}, {edge} {cell.clock}, ", f"$hold({edge} {cell.clock}, {cell.next_state}, "]
    return heads


def _check_flipflop_specify(cell, specify):
    heads = _flipflop_heads(cell)
    matched = [next((head for head in heads if line.startswith(head)), None) for line in specify]
    missing = [head for head in heads if head not in matched]
    unexpected = [line for line, head in zip(specify, matched) if head is None]
    repeated = sorted({head for head in matched if head and matched.count(head) > 1})
    if missing or unexpected or repeated:
        found = [f"{what} {', '.join(items)}" for what, items in
                 (("missing", missing), ("unexpected", unexpected), ("repeated", repeated)) if items]
        raise VerilogError(f"{cell.name}: the specify block does not fit the cell table's flip-flop: "
                           f"{'; '.join(found)}")


def _picoseconds(value, where):
    """A pulse width in ns as whole ps, rounded up so that a pulse the Liberty calls short stays short."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise VerilogError(f"{where}: {value!r} is not a positive width")
    return math.ceil(round(value * 1000, 6))


def _flipflop_body(cell, pulse_widths):
    if STATE in cell.inputs + cell.outputs:
        raise VerilogError(f"{cell.name}: a pin may not be called {STATE}, the name of the stored bit")
    if cell.clock not in cell.inputs or cell.next_state not in cell.inputs or cell.clock == cell.next_state:
        raise VerilogError(f"{cell.name}: clock {cell.clock!r} and next_state {cell.next_state!r} "
                           f"must be two of the inputs")
    if not isinstance(pulse_widths, dict) or set(pulse_widths) != {"high", "low"}:
        raise VerilogError(f"{cell.name}: a flip-flop model needs min_pulse_width_high and _low")
    shortest = {level: _picoseconds(pulse_widths[level], f"{cell.name}: min_pulse_width_{level}")
                for level in ("high", "low")}
    clock, data = cell.clock, cell.next_state
    lines = [f"  reg {STATE};",
             "",
             "`ifdef SYNTHESIS",
             f"  always @(posedge {clock} or negedge {clock})",
             f"    {STATE} <= {data};",
             "`else",
             "  // A CLK pulse shorter than min_pulse_width_high or _low of the Liberty loses the stored bit in",
             "  // the circuit, so it stores x here. Widths are compared in whole ps to keep the floating-point",
             "  // noise of $realtime out, and Yosys, which has no $realtime, reads the plain form above.",
             "  // Each edge has a block of its own, so that a pulse of no width (two edges in one time step)",
             "  // wakes both, and only a pulse between two edges from rail to rail is measured.",
             f"  localparam MIN_HIGH_PS = {shortest['high']};",
             f"  localparam MIN_LOW_PS = {shortest['low']};",
             f"  reg level = 1'bx;                 // {clock} after the last edge",
             "  reg known = 1'b0;                 // the last edge went from one rail to the other",
             "  reg [63:0] now_ps, last_edge_ps;",
             "",
             f"  always @(posedge {clock}) clocked(1'b1);",
             f"  always @(negedge {clock}) clocked(1'b0);",
             "",
             "  task clocked(input rising);",
             "    reg lost, from_rail;",
             "    begin",
             "      now_ps = $realtime * 1000;",
             "      from_rail = level === !rising;",
             "      lost = known && from_rail && now_ps - last_edge_ps < (rising ? MIN_LOW_PS : MIN_HIGH_PS);",
             f"      known = from_rail && {clock} !== 1'bx && {clock} !== 1'bz;",
             f"      level = ({clock} === 1'bx || {clock} === 1'bz) ? 1'bx : rising;",
             "      last_edge_ps = now_ps;",
             f"      {STATE} <= lost ? 1'bx : {data};",
             "    end",
             "  endtask",
             "`endif",
             ""]
    for output in cell.outputs:
        function = cell.function.get(output)
        if function not in POLARITIES:
            raise VerilogError(f"{cell.name}: function of {output} {function!r}: a flip-flop drives IQ or IQN")
        lines.append(f"  assign {output} = {'~' if function == 'IQN' else ''}{STATE};")
    return lines


def module_text(cell, specify=None, timing_corner=None, pulse_widths=None):
    """The model of one cell; a flip-flop takes its CLK pulse widths in ns as {"high": ..., "low": ...}."""
    for name in [cell.name, *cell.inputs, *cell.outputs]:
        if not IDENTIFIER.fullmatch(name):
            raise VerilogError(f"{cell.name}: {name!r} is not a plain Verilog identifier")
    if cell.kind in ("tap", "fill") and (cell.inputs or cell.outputs):
        raise VerilogError(f"{cell.name}: a {cell.kind} cell has no signal pins")

    if cell.kind == "flipflop":
        body = _flipflop_body(cell, pulse_widths)
        if specify is not None:
            _check_flipflop_specify(cell, specify)
    else:
        body = []
        for output in cell.outputs:
            where = f"{cell.name}: function of {output} {cell.function.get(output)!r}"
            if output not in cell.function:
                raise VerilogError(f"{where}: missing")
            value = expression(cell.function[output], cell.inputs, where)
            if cell.kind == "tie" and value not in CONSTANTS.values():
                raise VerilogError(f"{where}: a tie cell drives a constant")
            body.append(f"  assign {output} = {value};")

    source = TABLE.relative_to(ROOT).as_posix()
    if specify:
        if not timing_corner:
            raise VerilogError(f"{cell.name}: specify delays need the corner they come from")
        source += f" and the {timing_corner} Liberty"
    lines = [
        f"// Generated by ebhvdetgen.verilog from {source}.",
        "`timescale 1ns/1ps",
        "",
        "`celldefine",
    ]
    ports = cell.inputs + cell.outputs
    if ports:
        lines.append(f"module {cell.name} ({', '.join(ports)});")
        lines += [f"  input {name};" for name in cell.inputs]
        lines += [f"  output {name};" for name in cell.outputs]
        lines += ["", *body]
    else:
        lines.append(f"module {cell.name};")
    if specify:
        lines += ["", "  specify", *(f"    {line}" for line in specify), "  endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_cell(cell, path, specify=None, timing_corner=None, pulse_widths=None):
    return write_atomic(path, module_text(cell, specify, timing_corner, pulse_widths))


# SPECIFY FROM LIBERTY

def _middle(library, group, table, where):
    """Middle value of one table of group, with every value of that table."""
    found = group.children(table)
    if len(found) != 1:
        raise VerilogError(f"{where}: {len(found)} {table} tables, expected one")
    try:
        value = liberty.middle(library, found[0])[0]
        values = [item for row in liberty.table(library, found[0])[2] for item in row]
    except liberty.LibertyError as err:
        raise VerilogError(f"{where} {table}: {err}") from err
    return value, values


def _ns(value, values):
    # Sign-off wants each value inside its table's range, and 1 ps rounding can leave a flat table, so such a
    # value is written in full instead.
    text = f"{value:.3f}"
    if not min(values) <= float(text) <= max(values):
        return repr(value)
    return "0.000" if float(text) == 0 else text


def _attribute(group, name, where):
    try:
        return liberty.attribute(group, name, where)
    except liberty.LibertyError as err:
        raise VerilogError(str(err)) from None


def _timings(cell, name):
    """Every timing group of the cell, keyed (pin, related pin, timing_type)."""
    found = {}
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            where = f"{name} pin {pin.args[0]} timing"
            key = (pin.args[0], _attribute(timing, "related_pin", where),
                   timing.attributes.get("timing_type", "combinational"))
            if key in found:
                raise VerilogError(f"{name} pin {key[0]}: two {key[2]} timing groups from {key[1]}")
            found[key] = timing
    return found


def _flipflop_specify(library, cell, name):
    groups = cell.children("ff")
    if len(groups) != 1:
        raise VerilogError(f"{name}: {len(groups)} ff groups, expected one")
    where = f"{name} ff"
    if groups[0].args != [STATE, f"{STATE}N"]:
        raise VerilogError(f"{where}: ff ({', '.join(groups[0].args)}), expected ff ({STATE}, {STATE}N)")
    clock = _attribute(groups[0], "clocked_on", where).strip()
    also = _attribute(groups[0], "clocked_on_also", where).replace(" ", "")
    data = _attribute(groups[0], "next_state", where).strip()
    if not IDENTIFIER.fullmatch(clock) or also != f"!{clock}":
        raise VerilogError(f"{where}: clocked_on {clock!r} and clocked_on_also {also!r} are not the two edges "
                           f"of one pin")
    if not IDENTIFIER.fullmatch(data):
        raise VerilogError(f"{where}: next_state {data!r} is not a single pin")

    pins = {pin.args[0]: pin for pin in cell.children("pin")}
    for pin in (clock, data):
        if pin not in pins:
            raise VerilogError(f"{name}: no pin {pin}, which the ff group names")
    timings = _timings(cell, name)
    used = set()

    def timing(pin, kind):
        key = (pin, clock, kind)
        if key not in timings:
            raise VerilogError(f"{name} pin {pin}: no {kind} timing group from {clock}")
        used.add(key)
        return timings[key], f"{name} pin {pin} {kind} from {clock}"

    # CLOCK TO OUTPUT
    lines = []
    outputs = [pin for pin in pins.values() if _attribute(pin, "direction", f"{name} pin {pin.args[0]}") == "output"]
    for pin in outputs:
        function = _attribute(pin, "function", f"{name} pin {pin.args[0]}").replace(" ", "")
        if function not in POLARITIES:
            raise VerilogError(f"{name} pin {pin.args[0]}: function {function!r}, expected IQ or IQN")
        for edge, kind in EDGES:
            group, arc = timing(pin.args[0], f"{kind}_edge")
            rise = _ns(*_middle(library, group, "cell_rise", arc))
            fall = _ns(*_middle(library, group, "cell_fall", arc))
            lines.append(f"({edge} {clock} => ({pin.args[0]} {POLARITIES[function]}: {data})) = ({rise}, {fall});")

    # SETUP AND HOLD
    # The larger of rise_constraint and fall_constraint is written. A negative hold stays negative, because
    # Icarus and Yosys accept it and a clamped 0 could lie outside the table's range.
    for edge, kind in EDGES:
        limits = {}
        for check in ("setup", "hold"):
            group, arc = timing(data, f"{check}_{kind}")
            limits[check] = _ns(*max(_middle(library, group, table, arc)
                                     for table in ("rise_constraint", "fall_constraint")))
        lines.append(f"$setup({data}, {edge} {clock}, {limits['setup']});")
        lines.append(f"$hold({edge} {clock}, {data}, {limits['hold']});")

    left = [f"{kind} timing group of pin {pin} from {related}" for pin, related, kind in timings
            if (pin, related, kind) not in used]
    if left:
        raise VerilogError(f"{name}: no specify form for the {', '.join(left)}")
    return lines


def _cell(library, name):
    cells = [group for group in library.children("cell") if group.args and group.args[0] == name]
    if len(cells) != 1:
        raise VerilogError(f"{name}: {len(cells)} cell groups in the {library.args[0]} Liberty, expected one")
    return cells[0]


def pulse_widths(library, name):
    """min_pulse_width_high and _low (ns) of a flip-flop's clock pin, or None for a cell without an ff group."""
    cell = _cell(library, name)
    groups = cell.children("ff")
    if not groups:
        return None
    clock = _attribute(groups[0], "clocked_on", f"{name} ff").strip()
    pins = [pin for pin in cell.children("pin") if pin.args and pin.args[0] == clock]
    if len(pins) != 1:
        raise VerilogError(f"{name}: no single pin {clock}, which the ff group names")
    found = {}
    for level in ("high", "low"):
        where = f"{name} pin {clock}"
        try:
            found[level] = liberty.number(pins[0], f"min_pulse_width_{level}", where)
        except liberty.LibertyError as err:
            raise VerilogError(f"{err}; the model needs it to give x after a shorter pulse") from None
        if not found[level] > 0:
            raise VerilogError(f"{where}: min_pulse_width_{level} {found[level]:g} is not positive")
    return found


def specify(library, name):
    """Specify lines of one cell from the middle of its tables, in ns."""
    cell = _cell(library, name)
    if cell.children("ff"):
        return _flipflop_specify(library, cell, name)

    lines = []
    for (pin, related, kind), timing in _timings(cell, name).items():
        if kind != "combinational":
            raise VerilogError(f"{name}: pin {pin} has a {kind} timing group but the cell has no ff group")
        arc = f"{name} arc {related} to {pin}"
        rise = _ns(*_middle(library, timing, "cell_rise", arc))
        fall = _ns(*_middle(library, timing, "cell_fall", arc))
        lines.append(f"({related} => {pin}) = ({rise}, {fall});")
    return lines
