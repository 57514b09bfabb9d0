import os
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import cdl, celltable, template
from .rules import RuleError
from .template import LAYOUT_DBU

LEF_VERSION = "5.8"
DATABASE = round(1 / LAYOUT_DBU)            # database units per um, equal to the layout's
DECIMALS = len(str(DATABASE)) - 1
MACRO_SYMMETRY = "X Y"
OBSTRUCTION_LAYERS = ("Via1", "Metal2")     # drawn inside a cell only where Metal1 cannot route it
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
ANTENNA_MODEL = "OXIDE1"                    # the kit's tech LEF holds antenna rules for OXIDE1 only
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")


class LefError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shape: str = ""
    rects: dict = field(default_factory=dict)      # layer -> [(x0, y0, x1, y1)] in database units
    gate_area: int = 0                             # square database units, 0 when not written
    diff_area: int = 0


@dataclass
class Macro:
    name: str
    cls: str
    size: tuple
    site: str
    pins: list = field(default_factory=list)
    obstructions: dict = field(default_factory=dict)

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(name)


# FILES

def write_atomic(path, text):
    """Write text to path through a temporary file in the same folder, so a reader never sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", newline="\n") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def write_site(rules, path):
    site = rules["row.site"]
    lines = _preamble("tech/sg13g2_hv.toml") + [
        f"SITE {site}",
        "  CLASS CORE ;",
        f"  SYMMETRY {rules['row.symmetry']} ;",
        f"  SIZE {_um(rules.nm(rules['row.site_width']))} BY {_um(rules.nm(rules['row.height']))} ;",
        f"END {site}",
        "",
        "END LIBRARY",
    ]
    return write_atomic(path, "\n".join(lines) + "\n")


def write_cell(gds_path, cell, rules, path):
    text = format_lef(read_gds(gds_path, cell, rules))
    return write_atomic(path, text)


# GDS

def _region(layout, top, rules, name):
    index = layout.find_layer(*rules.layer(name))
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def _labels(layout, top, rules, name):
    return sorted(template.texts(layout, top, rules.layer(name)))


def _rects(region, where):
    rects = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_vtrapezoids):
            if not part.is_box():
                raise LefError(f"{where}: shape {part} is not a rectangle; only Manhattan geometry is written")
            box = part.bbox()
            rects.append((box.left, box.bottom, box.right, box.top))
    return sorted(rects)


def _point(x, y):
    return f"({_um(x)}, {_um(y)})"


def read_gds(gds_path, cell, rules):
    """Pins, obstructions and size of one cell, taken from its GDS and checked against the rule table."""
    gds_path = Path(gds_path)
    layout = template.read_layout(gds_path, LefError)
    top = layout.cell(cell.name)
    if top is None:
        names = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise LefError(f"{gds_path}: no cell {cell.name} (top cells: {names})")

    metal = rules["pin.layer"]
    if rules["rail.layer"] != metal:
        raise LefError(f"{rules.source}: rail.layer and pin.layer differ; the LEF writer reads one pin layer")

    # BOUNDARY
    boundary = _region(layout, top, rules, "prBoundary.boundary")
    if boundary.is_empty():
        raise LefError(f"{gds_path}: no prBoundary shape in {cell.name}")
    if boundary.count() != 1 or not boundary[0].is_box():
        raise LefError(f"{gds_path}: prBoundary of {cell.name} is not one rectangle")
    box = boundary.bbox()
    if (box.left, box.bottom) != (0, 0):
        raise LefError(f"{gds_path}: prBoundary of {cell.name} starts at {_point(box.left, box.bottom)}, "
                       "not at the origin")
    site = rules.nm(rules["row.site_width"])
    if box.width() % site:
        raise LefError(f"{gds_path}: prBoundary width {_um(box.width())} um of {cell.name} is not a whole "
                       f"number of {_um(site)} um sites")
    if box.height() != rules.nm(rules["row.height"]):
        raise LefError(f"{gds_path}: prBoundary height {_um(box.height())} um of {cell.name} is not the "
                       f"row height {rules['row.height']} um")

    # PIN SHAPES UNDER LABELS
    drawn = _region(layout, top, rules, f"{metal}.drawing")
    pin_shapes = list(_region(layout, top, rules, f"{metal}.pin").each())
    labels = _labels(layout, top, rules, f"{metal}.text")
    stray = sorted({text for text, _, _ in labels if text not in cell.pins})
    if stray:
        raise LefError(f"{gds_path}: label {', '.join(stray)} on {metal}.text names no pin of {cell.name}")

    owner = {}
    regions = {}
    for name in cell.pins:
        points = [(x, y) for text, x, y in labels if text == name]
        if not points:
            raise LefError(f"{gds_path}: pin {name} of {cell.name} has no label on {metal}.text")
        region = db.Region()
        for x, y in points:
            under = [i for i, shape in enumerate(pin_shapes) if shape.inside(db.Point(x, y))]
            if not under:
                raise LefError(f"{gds_path}: label {name} at {_point(x, y)} lies on no {metal}.pin shape")
            for i in under:
                if owner.setdefault(i, name) != name:
                    raise LefError(f"{gds_path}: one {metal}.pin shape lies under labels {owner[i]} and {name}")
                region.insert(pin_shapes[i])
        region.merge()
        bare = region - drawn
        if not bare.is_empty():
            corner = bare.bbox().p1
            raise LefError(f"{gds_path}: {metal}.pin shape of {name} at {_point(corner.x, corner.y)} "
                           f"has no {metal} under it")
        regions[name] = region

    # MACRO
    where = f"{gds_path}: {cell.name}"
    pins = []
    for name in cell.pins:
        if name in SUPPLY_USE:
            pin = Pin(name, "INOUT", SUPPLY_USE[name], "ABUTMENT")
        else:
            pin = Pin(name, "INPUT" if name in cell.inputs else "OUTPUT", "SIGNAL")
        pin.rects[metal] = _rects(regions[name], where)
        pins.append(pin)

    used = db.Region()
    for region in regions.values():
        used += region
    obstructions = {}
    rects = _rects((drawn - used).merged(), where)
    if rects:
        obstructions[metal] = rects
    for name in OBSTRUCTION_LAYERS:
        rects = _rects(_region(layout, top, rules, f"{name}.drawing"), where)
        if rects:
            obstructions[name] = rects

    # METAL INSIDE THE BOX
    # Only the rails may reach past the cell box, by half their width, where they merge with the
    # neighbouring row. Anything else there would touch the cell above or below.
    for name, rects in [(pin.name, pin.rects[metal]) for pin in pins if pin.use == "SIGNAL"] + \
            [(f"OBS {layer}", rects) for layer, rects in obstructions.items()]:
        for x0, y0, x1, y1 in rects:
            if x0 < 0 or y0 < 0 or x1 > box.width() or y1 > box.height():
                raise LefError(f"{gds_path}: {name} of {cell.name} reaches past the cell box at "
                               f"{_point(x0, y0)} to {_point(x1, y1)}")

    # ANTENNA
    gates = gate_areas(cell, rules)
    diffusion = diffusion_areas(layout, top, cell, rules, labels, gds_path)
    for pin in pins:
        pin.gate_area = gates.get(pin.name, 0)
        pin.diff_area = diffusion.get(pin.name, 0)

    cls = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}.get(cell.kind, "CORE")
    return Macro(cell.name, cls, (box.width(), box.height()), rules["row.site"], pins, obstructions)


# ANTENNA AREAS

def _subckt(cell, rules):
    try:
        return cell.subckt(rules)
    except (cdl.NetlistError, celltable.CellTableError) as err:
        raise LefError(f"{cell.name}: {err}") from None


def gate_areas(cell, rules):
    """Gate area on each input pin in square database units, summed over the CDL devices whose gate is
    on the pin. cdl.read refuses ng other than 1, so every finger is a device of its own and W is its
    width. Outputs get none even where they drive a gate of the cell (ebhv_tie_1), which leaves
    check_antennas on the safe side."""
    subckt = _subckt(cell, rules)
    areas = {}
    for device in subckt.devices:
        if device.gate not in cell.inputs:
            continue
        try:
            area = rules.nm(device.width_um) * rules.nm(device.length_um)
        except RuleError as err:
            raise LefError(f"{subckt.path}:{device.line}: {device.name}: {err}") from None
        areas[device.gate] = areas.get(device.gate, 0) + area
    return areas


def diffusion_areas(layout, top, cell, rules, labels, where):
    """Area of Activ outside GatPoly that each signal pin reaches through Cont, in square database
    units, checked against the source and drain nets of the CDL."""
    if rules["pin.layer"] not in DEVICE_LAYERS:
        raise LefError(f"{rules.source}: pin.layer {rules['pin.layer']} is not among the layers traced for diffusion")
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in DEVICE_LAYERS:
        # A layer the cell does not draw gets an empty layer by name. Passing None as its index
        # shorted every net of the cell in a trial.
        index = layout.find_layer(*rules.layer(f"{name}.drawing"))
        layers[name] = netlist.make_layer(index, name) if index is not None else netlist.make_layer(name)
    diffusion = layers["Activ"] - layers["GatPoly"]
    netlist.register(diffusion, "diffusion")

    # Diffusion is never joined to GatPoly, so a channel does not join source to drain or to the gate.
    conductors = [diffusion, layers["GatPoly"], layers["Cont"], layers["Metal1"], layers["Via1"], layers["Metal2"]]
    for layer in conductors:
        netlist.connect(layer)
    for lower, upper in (("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2")):
        netlist.connect(layers[lower], layers[upper])
    netlist.connect(diffusion, layers["Cont"])
    netlist.connect(layers["GatPoly"], layers["Cont"])
    netlist.extract_netlist()
    metal = layers[rules["pin.layer"]]

    junctions = {}
    for device in _subckt(cell, rules).devices:
        for net in (device.drain, device.source):
            junctions.setdefault(net, []).append(device.name)

    areas = {}
    for name in cell.inputs + cell.outputs:
        nets = {}
        for text, x, y in labels:
            if text == name:
                net = netlist.probe_net(metal, db.Point(x, y))
                if net is None:
                    raise LefError(f"{where}: label {name} at {_point(x, y)} lies on no {rules['pin.layer']} net")
                nets[net.cluster_id] = net
        region = db.Region()
        for net in nets.values():
            region += netlist.shapes_of_net(net, diffusion, True)
        area = region.merged().area()
        devices = sorted(set(junctions.get(name, [])))
        if devices and not area:
            raise LefError(f"{where}: pin {name} of {cell.name} reaches the source or drain of "
                           f"{', '.join(devices)} in {cell.netlist.name} but no Activ through Cont in the layout")
        if area and not devices:
            raise LefError(f"{where}: pin {name} of {cell.name} reaches Activ through Cont in the layout but "
                           f"no source or drain in {cell.netlist.name}")
        if area:
            areas[name] = area
    return areas


# WRITING

def _um(units):
    text = f"{units / DATABASE:.{DECIMALS}f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def _area(units):
    text = f"{units / DATABASE ** 2:.{2 * DECIMALS}f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def _preamble(source):
    return [
        f"# Generated by ebhvdetgen.lef from {source}.",
        f"VERSION {LEF_VERSION} ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]


def _layer_lines(layers, indent):
    lines = []
    for layer, rects in layers.items():
        lines.append(f"{indent}LAYER {layer} ;")
        for rect in sorted(rects):
            lines.append(f"{indent}  RECT {' '.join(_um(v) for v in rect)} ;")
    return lines


def format_lef(macro):
    name = macro.name
    lines = _preamble(f"the layout of {name} and tech/sg13g2_hv.toml") + [
        "UNITS",
        f"  DATABASE MICRONS {DATABASE} ;",
        "END UNITS",
        "",
        f"MACRO {name}",
        f"  CLASS {macro.cls} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_um(macro.size[0])} BY {_um(macro.size[1])} ;",
        f"  SYMMETRY {MACRO_SYMMETRY} ;",
        f"  SITE {macro.site} ;",
    ]
    for pin in macro.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.shape:
            lines.append(f"    SHAPE {pin.shape} ;")
        layer = next(iter(pin.rects), "")
        if pin.diff_area:
            lines.append(f"    ANTENNADIFFAREA {_area(pin.diff_area)} LAYER {layer} ;")
        if pin.gate_area:
            lines += [f"    ANTENNAMODEL {ANTENNA_MODEL} ;",
                      f"      ANTENNAGATEAREA {_area(pin.gate_area)} LAYER {layer} ;"]
        lines += ["    PORT", *_layer_lines(pin.rects, "      "), "    END", f"  END {pin.name}"]
    if macro.obstructions:
        lines += ["  OBS", *_layer_lines(macro.obstructions, "    "), "  END"]
    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


# READING BACK

class _Tokens:
    def __init__(self, text, source):
        text = re.sub(r"#[^\n]*", "", text)
        self.words = re.findall(r'"[^"]*"|;|[^\s;]+', text)
        self.position = 0
        self.source = source

    def fail(self, message):
        raise LefError(f"{self.source}: {message} (word {self.position})")

    def peek(self):
        return self.words[self.position] if self.position < len(self.words) else None

    def next(self):
        word = self.peek()
        if word is None:
            self.fail("unexpected end of text")
        self.position += 1
        return word

    def expect(self, word):
        found = self.next()
        if found != word:
            self.fail(f"expected {word!r}, found {found!r}")

    def statement(self):
        words = []
        while (word := self.next()) != ";":
            words.append(word)
        return words

    def number(self):
        word = self.next()
        try:
            value = float(word) * DATABASE
        except ValueError:
            self.fail(f"expected a number, found {word!r}")
        if abs(value - round(value)) > 1e-6:
            self.fail(f"{word} is off the {LAYOUT_DBU} um database grid")
        return int(round(value))

    def area(self):
        word = self.next()
        try:
            value = float(word) * DATABASE ** 2
        except ValueError:
            self.fail(f"expected an area, found {word!r}")
        if abs(value - round(value)) > 1e-3:
            self.fail(f"area {word} is off the {LAYOUT_DBU} um database grid")
        if round(value) <= 0:
            self.fail(f"area {word} is not positive")
        return int(round(value))


def _geometry(tokens, layers):
    layer = None
    while (word := tokens.next()) != "END":
        if word == "LAYER":
            layer = tokens.statement()[0]
            layers.setdefault(layer, [])
        elif word == "RECT":
            if layer is None:
                tokens.fail("RECT before LAYER")
            rect = tuple(tokens.number() for _ in range(4))
            tokens.expect(";")
            if rect[0] >= rect[2] or rect[1] >= rect[3]:
                tokens.fail(f"empty RECT {rect}")
            layers[layer].append(rect)
        else:
            tokens.fail(f"{word} is not read in a PORT or OBS")


def parse_lef(text, source="LEF text"):
    """The one MACRO of a LEF file written by format_lef."""
    tokens = _Tokens(text, source)
    macros = []
    while (word := tokens.peek()) is not None:
        tokens.next()
        if word == "MACRO":
            macros.append(_macro(tokens))
        elif word in ("UNITS", "SITE"):
            name = "UNITS" if word == "UNITS" else tokens.next()
            while tokens.next() != "END":
                pass
            tokens.expect(name)
        elif word == "END":
            tokens.expect("LIBRARY")
            break
        else:
            tokens.position -= 1
            tokens.statement()
    if len(macros) != 1:
        raise LefError(f"{source}: {len(macros)} MACROs, expected one")
    return macros[0]


def macro_size(path, name):
    """Width and height in um of the macro name in a cell's LEF file."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: LEF not found")
    macro = parse_lef(path.read_text(), str(path))
    if macro.name != name:
        raise LefError(f"{path}: MACRO {macro.name}, expected {name}")
    if macro.size is None:
        raise LefError(f"{path}: MACRO {name} has no SIZE")
    return macro.size[0] / DATABASE, macro.size[1] / DATABASE


def _macro(tokens):
    macro = Macro(tokens.next(), "", None, "")
    while (word := tokens.next()) != "END":
        if word == "PIN":
            macro.pins.append(_pin(tokens))
        elif word == "OBS":
            _geometry(tokens, macro.obstructions)
        elif word == "SIZE":
            width = tokens.number()
            tokens.expect("BY")
            macro.size = (width, tokens.number())
            tokens.expect(";")
        elif word == "CLASS":
            macro.cls = " ".join(tokens.statement())
        elif word == "SITE":
            macro.site = tokens.statement()[0]
        else:
            tokens.statement()
    tokens.expect(macro.name)
    if macro.size is None:
        tokens.fail(f"MACRO {macro.name} has no SIZE")
    return macro


def _pin(tokens):
    pin = Pin(tokens.next(), "", "SIGNAL")
    model = ANTENNA_MODEL
    antenna_layers = []
    while (word := tokens.next()) != "END":
        if word == "PORT":
            _geometry(tokens, pin.rects)
        elif word in ("DIRECTION", "USE", "SHAPE"):
            setattr(pin, word.lower(), " ".join(tokens.statement()))
        elif word == "ANTENNAMODEL":
            model = " ".join(tokens.statement())
        elif word in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            attribute = "gate_area" if word == "ANTENNAGATEAREA" else "diff_area"
            if getattr(pin, attribute):
                tokens.fail(f"second {word} in PIN {pin.name}")
            if word == "ANTENNAGATEAREA" and model != ANTENNA_MODEL:
                tokens.fail(f"ANTENNAGATEAREA under ANTENNAMODEL {model}; only {ANTENNA_MODEL} is read")
            setattr(pin, attribute, tokens.area())
            tokens.expect("LAYER")
            antenna_layers.append(tokens.next())
            tokens.expect(";")
        elif word.startswith("ANTENNA"):
            tokens.fail(f"{word} is not read in a PIN")
        else:
            tokens.statement()
    tokens.expect(pin.name)
    for layer in antenna_layers:
        if layer not in pin.rects:
            tokens.fail(f"antenna area of PIN {pin.name} on {layer}, which holds no PORT shape of it")
    return pin


# PIN ACCESS

def _free(low, high, blocked):
    """True when part of the closed span low..high lies outside every open interval in blocked."""
    point = low
    for start, stop in sorted(blocked):
        if start >= point:
            break
        point = max(point, stop)
    return point <= high


def _landing(rect, rules, obstructions=None):
    """True when a Via1 on some Metal2 track fits inside rect with its Metal1 enclosure, and its
    Metal2 pad and the via itself keep their spacing to the cell's own Metal2 and Via1."""
    via = rules.nm(rules["pin.via"])
    side = rules.nm(rules["pin.via_side"])
    end = rules.nm(rules["pin.via_end"])
    pitch = rules.nm(rules["tracks.m2_pitch"])
    offset = rules.nm(rules["tracks.m2_offset"])
    obstructions = obstructions or {}

    # Keep-outs around the via centre: (rects, half width across, half height along the track, space)
    pad_across = (max(rules.nm(rules.rule("M2_a")), via) + 1) // 2
    pad_along = (via + 1) // 2 + rules.nm(rules.rule("M2_c1"))
    keep = [(obstructions.get("Metal2", []), pad_across, pad_along, rules.nm(rules.rule("M2_b"))),
            (obstructions.get("Via1", []), (via + 1) // 2, (via + 1) // 2, rules.nm(rules.rule("V1_b")))]
    x0, y0, x1, y1 = rect

    # Either orientation of the enclosure is legal, because V1.c1 asks for it on two opposite sides only.
    for across, along in ((side, end), (end, side)):
        if y1 - y0 < via + 2 * along:
            continue
        # Twice the via centre, to stay in whole units for an odd via size.
        low = 2 * x0 + via + 2 * across - 2 * offset
        high = 2 * x1 - via - 2 * across - 2 * offset
        track = -(-low // (2 * pitch))
        while track * 2 * pitch <= high:
            x = track * pitch + offset
            bottom, top = y0 + along + (via + 1) // 2, y1 - along - (via + 1) // 2
            blocked = []
            for rects, half_x, half_y, space in keep:
                for ox0, oy0, ox1, oy1 in rects:
                    if ox0 - space < x + half_x and x - half_x < ox1 + space:
                        blocked.append((oy0 - space - half_y, oy1 + space + half_y))
            if _free(bottom, top, blocked):
                return True
            track += 1
    return False


def check_pin_access(source, rules):
    """Signal pins of a LEF text, LEF file or Macro with no Via1 landing on a Metal2 track."""
    if isinstance(source, Macro):
        macro = source
    elif isinstance(source, Path):
        if not source.is_file():
            raise LefError(f"{source}: LEF not found")
        macro = parse_lef(source.read_text(), str(source))
    else:
        macro = parse_lef(source)
    layer = rules["pin.layer"]
    return [pin.name for pin in macro.pins
            if pin.use == "SIGNAL"
            and not any(_landing(rect, rules, macro.obstructions) for rect in pin.rects.get(layer, []))]
