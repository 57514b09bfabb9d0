import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width_um: float
    length_um: float
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    path: str = ""


def parse_length(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read length {text!r}")
    return round(float(match.group(1)) * SUFFIX[match.group(2)] * 1e6, 6)


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((number, line))
    return lines


def read(path, allowed_models):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    subckts = {}
    current = None
    for number, line in _logical_lines(path.read_text()):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .SUBCKT inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            current = Subckt(words[1], words[2:], path=str(path))
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            subckts[current.name] = current
            current = None
        elif head.startswith("m"):
            if current is None:
                raise NetlistError(f"{where}: device outside a .SUBCKT")
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if len(nodes) != 5:
                raise NetlistError(f"{where}: a MOS line needs drain, gate, source, bulk and model")
            model = nodes[4]
            if model not in allowed_models:
                raise NetlistError(f"{where}: unknown device {model!r}; the family uses {', '.join(allowed_models)}")
            if "m" in params and params["m"] != "1":
                raise NetlistError(f"{where}: m= is not used in ebhv netlists; repeat the device")
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{where}: {words[0]} needs w= and l=")
            if params.get("ng", "1") != "1":
                raise NetlistError(f"{where}: ng= other than 1; draw fingers as devices")
            current.devices.append(Device(words[0], *nodes[:4], model,
                                          parse_length(params["w"], where),
                                          parse_length(params["l"], where), number))
        elif head.startswith("."):
            continue
        else:
            raise NetlistError(f"{where}: unknown element {words[0]!r}")
    if current is not None:
        raise NetlistError(f"{path}: .SUBCKT {current.name} has no .ENDS")
    return subckts
