from dataclasses import dataclass
from pathlib import Path

from . import cdl
from .rules import ROOT, read_toml

TABLE = ROOT / "cells" / "cells.toml"
VARIANTS = ROOT / "variants" / "variants.toml"     # study variants: drawn and signed off, never in lib/ or lef/
KINDS = ("logic", "tie", "tap", "fill", "flipflop")
ENGINES = ("auto", "fallback")
SUPPLIES = ["VDD", "VSS"]


class CellTableError(Exception):
    pass


@dataclass
class Cell:
    name: str
    kind: str
    inputs: list
    outputs: list
    function: dict
    engine: str
    reason: str
    netlist: Path
    clock: str = ""                 # flip-flops: the pin whose every edge stores next_state
    next_state: str = ""
    dont_use: bool = False          # dont_use : true in every Liberty file
    script: Path = None             # a drawing shared with another cell (drawn_by); else cells/CELL_layout.py
    base: str = ""                  # a study variant: the library cell it is made from
    without: tuple = ()             # the devices of base that the variant leaves out

    @property
    def pins(self):
        return self.inputs + self.outputs + SUPPLIES

    def subckt(self, rules):
        models = (rules["device.nmos"], rules["device.pmos"])
        found = cdl.read(self.netlist, models)
        if self.name not in found:
            raise cdl.NetlistError(f"{self.netlist}: no .SUBCKT {self.name}")
        sub = found[self.name]
        missing = [p for p in sub.ports if p not in self.pins]
        if missing:
            raise CellTableError(f"{self.netlist}: pin {', '.join(missing)} of {self.name} is missing from {TABLE.name}")
        if sub.ports != self.pins:
            raise CellTableError(f"{self.netlist}: ports {sub.ports} differ from the cell table's {self.pins}")
        return sub


def _strings(value, where):
    if not isinstance(value, list) or not all(isinstance(v, str) and v for v in value):
        raise CellTableError(f"{where} must be a list of names")
    return list(value)


def load(path=TABLE, cells_dir=None):
    path = Path(path)
    cells_dir = Path(cells_dir) if cells_dir else path.parent
    data = read_toml(path, CellTableError, "cell table")
    cells = {}
    for entry in data.get("cell", []):
        name = entry.get("name")
        where = f"{path}: cell {name!r}"
        if not isinstance(name, str) or not name.startswith("ebhv_"):
            raise CellTableError(f"{where}: names start with ebhv_")
        kind = entry.get("kind")
        if kind not in KINDS:
            raise CellTableError(f"{where}: kind must be one of {KINDS}")
        engine = entry.get("engine", "auto")
        if engine not in ENGINES:
            raise CellTableError(f"{where}: engine must be one of {ENGINES}")
        reason = entry.get("reason", "")
        if engine == "fallback" and not reason:
            raise CellTableError(f"{where}: a cell pinned to the fallback needs a written reason")
        inputs = _strings(entry.get("inputs", []), f"{where} inputs")
        outputs = _strings(entry.get("outputs", []), f"{where} outputs")
        function = entry.get("function", {})
        if not isinstance(function, dict) or set(function) != set(outputs):
            raise CellTableError(f"{where}: function must give every output and nothing else")
        clock, next_state = entry.get("clock", ""), entry.get("next_state", "")
        if kind == "flipflop":
            if clock not in inputs or next_state not in inputs or clock == next_state:
                raise CellTableError(f"{where}: a flip-flop names its clock and next_state among its inputs")
            if any(expression not in ("IQ", "IQN") for expression in function.values()):
                raise CellTableError(f"{where}: a flip-flop's outputs are IQ or IQN")
        elif clock or next_state:
            raise CellTableError(f"{where}: only a flip-flop has a clock or next_state")
        dont_use = entry.get("dont_use", False)
        if not isinstance(dont_use, bool):
            raise CellTableError(f"{where}: dont_use must be true or false, not {dont_use!r}")
        # Every flip-flop of the family stores on both edges, which dfflibmap cannot tell from a posedge one.
        if kind == "flipflop" and not dont_use:
            raise CellTableError(f"{where}: a double-edge flip-flop needs dont_use = true")
        drawn_by = entry.get("drawn_by", "")
        if not isinstance(drawn_by, str):
            raise CellTableError(f"{where}: drawn_by must be a path")
        if drawn_by and engine != "fallback":
            raise CellTableError(f"{where}: a cell drawn by another cell's script is pinned to the fallback")
        base = entry.get("base", "")
        without = entry.get("without", [])
        if not isinstance(base, str) or (without and not base):
            raise CellTableError(f"{where}: without needs the name of a base cell")
        without = tuple(_strings(without, f"{where} without")) if without else ()
        cells[name] = Cell(name, kind, inputs, outputs, dict(function), engine, reason,
                           cells_dir / f"{name}.cdl", clock, next_state, dont_use,
                           (path.parent / drawn_by).resolve() if drawn_by else None, base, without)
    if not cells:
        raise CellTableError(f"{path}: no cells")
    return cells


def check_variant(variant, base, rules):
    """A study variant must be its base cell with exactly the devices of its without list left out."""
    where = f"{variant.netlist}: {variant.name}"
    ours, theirs = variant.subckt(rules), base.subckt(rules)
    if ours.ports != theirs.ports:
        raise CellTableError(f"{where}: ports {ours.ports} differ from {base.name}'s {theirs.ports}")
    mine = {d.name: d for d in ours.devices}
    kept = {d.name: d for d in theirs.devices}
    absent = [name for name in variant.without if name not in kept]
    if absent:
        raise CellTableError(f"{where}: {base.name} has no {', '.join(absent)} to leave out")
    still = [name for name in variant.without if name in mine]
    if still:
        raise CellTableError(f"{where}: still holds {', '.join(still)}, which it leaves out of {base.name}")
    for name in variant.without:
        del kept[name]
    problems = [f"{name} only in {base.name}" for name in sorted(set(kept) - set(mine))]
    problems += [f"{name} only in the variant" for name in sorted(set(mine) - set(kept))]
    for name in sorted(set(kept) & set(mine)):
        a, b = mine[name], kept[name]
        fields = ("drain", "gate", "source", "bulk", "model", "width_um", "length_um")
        differ = [field for field in fields if getattr(a, field) != getattr(b, field)]
        if differ:
            problems.append(f"{name} differs in {', '.join(differ)}")
    if problems:
        raise CellTableError(f"{where} is not {base.name} without {', '.join(variant.without)}: "
                             + "; ".join(problems))
