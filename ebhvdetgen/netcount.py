import re
from collections import Counter
from pathlib import Path

PHYSICAL = ("ebhv_tap_1", "ebhv_fill_1", "ebhv_fill_4")
POWER_PINS = ("VDD", "VSS")
DECLARATIONS = {"input", "output", "inout", "wire", "tri", "supply0", "supply1"}
# Words that can open a statement in Verilog but never name a cell.
KEYWORDS = DECLARATIONS | {
    "module", "endmodule", "assign", "reg", "integer", "real", "parameter", "localparam", "defparam", "always",
    "initial", "begin", "end", "generate", "endgenerate", "genvar", "function", "task", "specify", "primitive",
    "if", "else", "case", "for", "signed", "logic",
}
# Conditional and macro directives would change what is counted, so only these are passed over.
DIRECTIVES = {"timescale", "celldefine", "endcelldefine", "default_nettype", "resetall"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<directive>`[^\n]*)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=\#])
""", re.VERBOSE | re.DOTALL)


class NetlistError(Exception):
    pass


def tokens(text, path):
    """(kind, text, line) of every token, without spaces, comments and compiler directives."""
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        if match.lastgroup == "directive" and (match.group()[1:].split() or [""])[0] not in DIRECTIVES:
            raise NetlistError(f"{path}:{line}: directive {match.group().strip()!r} not supported")
        if match.lastgroup not in ("space", "comment", "directive"):
            found.append((match.lastgroup, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


def statements(found, path):
    """Every statement of the one module in the file, its header first, as tokens without the semicolon."""
    modules, inside, current = 0, False, []
    for token in found:
        kind, word, line = token
        if word == "endmodule" and kind == "name":
            if not inside:
                raise NetlistError(f"{path}:{line}: endmodule without a module")
            if current:
                raise NetlistError(f"{path}:{line}: endmodule where a statement is still open")
            inside = False
        elif word == "module" and kind == "name":
            if inside or current:
                raise NetlistError(f"{path}:{line}: module inside a module or an open statement")
            modules += 1
            inside = True
            current = [token]
        elif not inside:
            raise NetlistError(f"{path}:{line}: {word!r} outside a module")
        elif word == ";":
            if not current:
                raise NetlistError(f"{path}:{line}: empty statement")
            yield current
            current = []
        else:
            current.append(token)
    if inside or current:
        raise NetlistError(f"{path}: module not closed by endmodule")
    if modules != 1:
        raise NetlistError(f"{path}: {modules} modules, expected one flat module")


OPEN = {"(", "[", "{"}
CLOSE = {")", "]", "}"}


def closing(statement, start):
    """Index of the bracket that closes the one at start, or None."""
    depth = 0
    for index in range(start, len(statement)):
        word = statement[index][1]
        if word in OPEN:
            depth += 1
        elif word in CLOSE:
            depth -= 1
            if depth == 0:
                return index
    return None


def split_commas(items):
    parts, current, depth = [], [], 0
    for token in items:
        word = token[1]
        depth += (word in OPEN) - (word in CLOSE)
        if word == "," and depth == 0:
            parts.append(current)
            current = []
        else:
            current.append(token)
    return parts + [current]


def net_end(expression, start):
    """Index after the net, bit, part select, constant or concatenation at start, or None."""
    if start >= len(expression):
        return None
    kind, word, _ = expression[start]
    if kind == "number":
        return start + 1
    if word == "{":
        position = start
        while True:
            position = net_end(expression, position + 1)
            if position is None or position >= len(expression):
                return None
            if expression[position][1] == "}":
                return position + 1
            if expression[position][1] != ",":
                return None
    if kind == "escaped" or (kind == "name" and word not in KEYWORDS):
        return select_end(expression, start + 1)
    return None


def select_end(expression, start):
    """Index after an optional [n] or [n:m] at start, or None if it is garbled."""
    if start >= len(expression) or expression[start][1] != "[":
        return start
    words = [word for _, word, _ in expression[start:start + 5]]
    kinds = [kind for kind, _, _ in expression[start:start + 5]]
    if words[2:3] == ["]"] and kinds[1] == "number":
        return start + 3
    if words[2:3] == [":"] and words[4:5] == ["]"] and kinds[1] == kinds[3] == "number":
        return start + 5
    return None


def is_net(expression):
    return bool(expression) and net_end(expression, 0) == len(expression)


def connection(item):
    if not item:
        return False
    if item[0][1] != ".":
        return is_net(item)
    if len(item) < 4 or item[1][0] not in ("name", "escaped") or item[2][1] != "(" or item[-1][1] != ")":
        return False
    if closing(item, 2) != len(item) - 1:
        return False
    return len(item) == 4 or is_net(item[3:-1])


def instances(statement, path):
    """Cell type of one instance statement, and the name and connection tokens of every instance in it."""
    kind, cell, line = statement[0]
    if kind != "name" or cell in KEYWORDS:
        raise NetlistError(f"{path}:{line}: {cell!r} does not open a cell instance")
    if len(statement) > 1 and statement[1][1] == "#":
        raise NetlistError(f"{path}:{line}: {cell} with parameters, not a cell instance")
    names, position = [], 1
    while True:
        if position >= len(statement) or statement[position][0] not in ("name", "escaped"):
            raise NetlistError(f"{path}:{line}: {cell} without an instance name")
        if position + 1 < len(statement) and statement[position + 1][1] == "[":
            raise NetlistError(f"{path}:{line}: instance array of {cell}")
        if position + 1 >= len(statement) or statement[position + 1][1] != "(":
            raise NetlistError(f"{path}:{line}: {cell} {statement[position][1]} without a connection list")
        end = closing(statement, position + 1)
        if end is None:
            raise NetlistError(f"{path}:{line}: unbalanced brackets in {cell} {statement[position][1]}")
        inner = statement[position + 2:end]
        if inner and not all(connection(item) for item in split_commas(inner)):
            raise NetlistError(f"{path}:{line}: garbled connections of {cell} {statement[position][1]}")
        names.append((statement[position][1], inner))
        if end == len(statement) - 1:
            return cell, names
        if statement[end + 1][1] != ",":
            raise NetlistError(f"{path}:{line}: {statement[end + 1][1]!r} after {cell} {statement[position][1]}")
        position = end + 2


def check_header(statement, path):
    line = statement[0][2]
    if len(statement) < 2 or statement[1][0] not in ("name", "escaped"):
        raise NetlistError(f"{path}:{line}: module without a name")
    if len(statement) > 2:
        end = closing(statement, 2) if statement[2][1] == "(" else None
        if end != len(statement) - 1:
            raise NetlistError(f"{path}:{line}: garbled header of module {statement[1][1]}")


def check_declaration(statement, path):
    line = statement[0][2]
    rest = statement[1:]
    if rest and rest[0][1] == "signed":
        rest = rest[1:]
    if rest and rest[0][1] == "[":
        end = select_end(rest, 0)
        if end is None:
            raise NetlistError(f"{path}:{line}: garbled range in {statement[0][1]}")
        rest = rest[end:]
    names = split_commas(rest)
    if not rest or not all(len(name) == 1 and name[0][0] in ("name", "escaped") for name in names):
        raise NetlistError(f"{path}:{line}: garbled {statement[0][1]} declaration")


def check_assign(statement, path):
    line = statement[0][2]
    for part in split_commas(statement[1:]):
        words = [word for _, word, _ in part]
        if words.count("=") != 1 or not is_net(part[:words.index("=")]) or not is_net(part[words.index("=") + 1:]):
            raise NetlistError(f"{path}:{line}: garbled assign")


def count(path):
    """Instances by cell type in a flat structural netlist: hand-written, or OpenROAD's write_verilog."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    cells = Counter()
    for statement in statements(tokens(path.read_text(), path), path):
        first = statement[0][1]
        if first == "module":
            check_header(statement, path)
        elif first in DECLARATIONS:
            check_declaration(statement, path)
        elif first == "assign":
            check_assign(statement, path)
        else:
            cell, found = instances(statement, path)
            cells[cell] += len(found)
    if not cells:
        raise NetlistError(f"{path}: no cell instances")
    return cells


def disagreements(written, routed, ignore=PHYSICAL):
    """One line for every cell type whose count differs, taps and fills left out."""
    lines = []
    for cell in sorted((set(written) | set(routed)) - set(ignore)):
        before, after = written.get(cell, 0), routed.get(cell, 0)
        if before != after:
            where = " (only routed)" if not before else " (only written)" if not after else ""
            lines.append(f"{cell}: {before} written, {after} routed{where}")
    return lines


def compare(written_path, routed_path, ignore=PHYSICAL):
    """Raise NetlistError unless both netlists hold the same cells apart from taps and fills."""
    lines = disagreements(count(written_path), count(routed_path), ignore)
    if lines:
        raise NetlistError(f"{routed_path} disagrees with {written_path}:\n" + "\n".join(lines))


# CONNECTION MAP

def identifier(word):
    """An escaped identifier names the same net as the plain one without its backslash."""
    return word[1:] if word.startswith("\\") else word


def declared_nets(statement, path):
    """Every name of one checked declaration, with its (first, last) range or None for a single bit."""
    line = statement[0][2]
    rest = statement[1:]
    if rest and rest[0][1] == "signed":
        rest = rest[1:]
    bits = None
    if rest and rest[0][1] == "[":
        words = [word for _, word, _ in rest[:5]]
        if len(words) < 5 or words[2] != ":" or not (words[1].isdigit() and words[3].isdigit()):
            raise NetlistError(f"{path}:{line}: range {' '.join(words[:5])!r} is not [n:m] in decimal")
        bits = (int(words[1]), int(words[3]))
        rest = rest[5:]
    return [(identifier(name[0][1]), bits) for name in split_commas(rest)]


def net_name(expression, nets, path, line, where):
    """The net of one pin as a name that both netlists share: a bus bit as name[n], whether escaped or not."""
    words = [word for _, word, _ in expression]
    if len(expression) == 1 and expression[0][0] == "number":
        return words[0]
    if expression[0][0] not in ("name", "escaped"):
        raise NetlistError(f"{path}:{line}: {where} is connected to {' '.join(words)!r}, not to one net")
    name = identifier(words[0])
    if name not in nets:
        raise NetlistError(f"{path}:{line}: {where} is connected to {name}, which is not declared")
    bits = nets[name]
    if len(expression) == 1:
        if bits is not None:
            raise NetlistError(f"{path}:{line}: {where} is connected to the whole bus {name}")
        return name
    if len(expression) != 4 or not words[2].isdigit():
        raise NetlistError(f"{path}:{line}: {where} is connected to {' '.join(words)!r}, not to one net")
    if bits is None or not min(bits) <= int(words[2]) <= max(bits):
        raise NetlistError(f"{path}:{line}: {where} is connected to {name}[{words[2]}], outside its declaration")
    return f"{name}[{int(words[2])}]"


def connections(path):
    """Cell and pin-to-net map of every instance, None for a pin written as unconnected."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    nets, placed = {}, []
    for statement in statements(tokens(path.read_text(), path), path):
        first, line = statement[0][1], statement[0][2]
        if first == "module":
            check_header(statement, path)
        elif first in DECLARATIONS:
            check_declaration(statement, path)
            for name, bits in declared_nets(statement, path):
                if nets.get(name, bits) != bits:
                    raise NetlistError(f"{path}:{line}: {name} declared again with another range")
                nets[name] = bits
        elif first == "assign":
            # An assign makes two names one net, and the map would have to guess which name to keep.
            raise NetlistError(f"{path}:{line}: assign joins two nets, which the connection map does not follow")
        else:
            cell, found = instances(statement, path)
            placed += [(cell, name, inner, line) for name, inner in found]

    # A single-bit net spelt name[n] would read the same as bit n of a bus called name.
    for name, bits in nets.items():
        base, _, index = name[:-1].partition("[")
        if bits is None and name.endswith("]") and index.isdigit() and nets.get(base) is not None \
                and min(nets[base]) <= int(index) <= max(nets[base]):
            raise NetlistError(f"{path}: net \\{name} and bit {index} of bus {base} both read as {name}")

    found = {}
    for cell, name, inner, line in placed:
        name = identifier(name)
        if name in found:
            raise NetlistError(f"{path}:{line}: instance {name} appears twice")
        pins = {}
        for item in split_commas(inner) if inner else []:
            if item[0][1] != ".":
                raise NetlistError(f"{path}:{line}: {cell} {name} is connected by position, not by pin name")
            pin = identifier(item[1][1])
            if pin in pins:
                raise NetlistError(f"{path}:{line}: pin {pin} of {name} connected twice")
            pins[pin] = net_name(item[3:-1], nets, path, line, f"{name} {pin}") if len(item) > 4 else None
        found[name] = (cell, pins)
    if not found:
        raise NetlistError(f"{path}: no cell instances")
    return found


def connection_disagreements(written, routed, ignore=PHYSICAL, ignore_pins=POWER_PINS):
    """One line for every instance or pin whose cell or net differs, taps, fills and power pins left out."""
    lines = []
    for name in sorted(set(written) | set(routed)):
        before, after = written.get(name), routed.get(name)
        if all(entry is None or entry[0] in ignore for entry in (before, after)):
            continue
        if after is None:
            lines.append(f"{name}: {before[0]} only written")
            continue
        if before is None:
            lines.append(f"{name}: {after[0]} only routed")
            continue
        if before[0] != after[0]:
            lines.append(f"{name}: {before[0]} written, {after[0]} routed")
            continue
        for pin in sorted((set(before[1]) | set(after[1])) - set(ignore_pins)):
            nets = [entry[1].get(pin) for entry in (before, after)]
            if nets[0] != nets[1]:
                shown = [net or "unconnected" for net in nets]
                lines.append(f"{name} {pin}: {shown[0]} written, {shown[1]} routed")
    return lines


def compare_connections(written_path, routed_path, ignore=PHYSICAL, ignore_pins=POWER_PINS):
    """Raise NetlistError unless every pin of both netlists is on the same net, taps, fills and power pins apart."""
    lines = connection_disagreements(connections(written_path), connections(routed_path), ignore, ignore_pins)
    if lines:
        raise NetlistError(f"{routed_path} is wired differently from {written_path}:\n" + "\n".join(lines))
