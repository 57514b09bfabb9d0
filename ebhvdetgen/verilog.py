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

def module_text(cell, specify=None, timing_corner=None):
    for name in [cell.name, *cell.inputs, *cell.outputs]:
        if not IDENTIFIER.fullmatch(name):
            raise VerilogError(f"{cell.name}: {name!r} is not a plain Verilog identifier")
    if cell.kind == "tap" and (cell.inputs or cell.outputs):
        raise VerilogError(f"{cell.name}: a tap cell has no signal pins")

    assigns = []
    for output in cell.outputs:
        where = f"{cell.name}: function of {output} {cell.function.get(output)!r}"
        if output not in cell.function:
            raise VerilogError(f"{where}: missing")
        value = expression(cell.function[output], cell.inputs, where)
        if cell.kind == "tie" and value not in CONSTANTS.values():
            raise VerilogError(f"{where}: a tie cell drives a constant")
        assigns.append(f"  assign {output} = {value};")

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
        lines += ["", *assigns]
    else:
        lines.append(f"module {cell.name};")
    if specify:
        lines += ["", "  specify", *(f"    {line}" for line in specify), "  endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_cell(cell, path, specify=None, timing_corner=None):
    return write_atomic(path, module_text(cell, specify, timing_corner))


# SPECIFY FROM LIBERTY

def specify(library, name):
    """Specify lines of one cell: every combinational arc at the middle of its delay tables, in ns."""
    cell = library.child("cell", name)
    lines = []
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if kind != "combinational":
                raise VerilogError(f"{name}: no specify form for timing_type {kind} yet")
            related = liberty.attribute(timing, "related_pin", f"{name} pin {pin.args[0]} timing")
            rise = liberty.middle(library, timing.child("cell_rise"))[0]
            fall = liberty.middle(library, timing.child("cell_fall"))[0]
            lines.append(f"({related} => {pin.args[0]}) = ({rise:.3f}, {fall:.3f});")
    return lines
