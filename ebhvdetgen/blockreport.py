import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import lef, rules as rules_module, spice
from .rules import ROOT

BLOCK = "shiftreg16"
CHECKS = {"setup": "max", "hold": "min"}
EDGES = ("rise", "fall")
SLACK_ROUNDING = 1.5e-4         # ns, three figures printed to four digits
AREA_ROUNDING = 0.5             # um2 and percent, OpenROAD prints whole numbers


class ReportError(Exception):
    pass


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: {what} not found")
    return path.read_text()


# TIMING REPORT
@dataclass(frozen=True)
class TimingPath:
    startpoint: str
    endpoint: str
    path_type: str
    corner: str
    capture_edge: str
    arrival: float
    required: float
    slack: float


NUMBER = r"-?\d+\.\d+"
SECTION = re.compile(r"==== corner (\S+) check (setup|hold) capture (rise|fall)")
PATH_LINES = [
    ("start", re.compile(r"Startpoint: (.+)")),
    ("end", re.compile(r"Endpoint: (.+)")),
    ("group", re.compile(r"Path Group: \S+")),
    ("type", re.compile(r"Path Type: (max|min)")),
    ("corner", re.compile(r"Corner: (\S+)")),
    ("heading", re.compile(r"\s+Delay\s+Time\s+Description")),
    ("rule", re.compile(r"-+")),
    ("total", re.compile(rf"\s+({NUMBER})\s+data (arrival|required) time")),
    ("slack", re.compile(rf"\s+({NUMBER})\s+slack \((MET|VIOLATED)\)")),
    ("clock", re.compile(rf"\s*{NUMBER}\s+{NUMBER}\s+clock \S+ \((rise|fall) edge\)")),
    ("step", re.compile(rf"\s*{NUMBER}\s+{NUMBER}\s+(?:[\^v] )?\S.*")),
]


def _path_line(line):
    for kind, pattern in PATH_LINES:
        match = pattern.fullmatch(line)
        if match:
            return kind, match
    return None, None


def _finish_path(fields, where):
    for key in ("start", "end", "type", "corner", "arrival", "required", "slack"):
        if key not in fields:
            raise ReportError(f"{where}: path without its {key} line")
    if not fields["edges"]:
        raise ReportError(f"{where}: path without a capture clock edge")
    slack_text, tag = fields["slack"]
    slack = float(slack_text)
    if (tag == "VIOLATED") != slack_text.startswith("-"):
        raise ReportError(f"{where}: slack {slack_text} is marked {tag}")
    if fields["type"] == "max":
        expected = fields["required"] - fields["arrival"]
    else:
        expected = fields["arrival"] - fields["required"]
    if abs(expected - slack) > SLACK_ROUNDING + 1e-9:
        raise ReportError(f"{where}: slack {slack_text} does not follow from arrival {fields['arrival']} "
                          f"and required {fields['required']}")
    return TimingPath(fields["start"], fields["end"], fields["type"], fields["corner"], fields["edges"][-1],
                      fields["arrival"], fields["required"], slack)


def _parse_paths(lines, where):
    paths, fields = [], None
    for number, line in lines:
        here = f"{where} line {number}"
        if not line.strip():
            continue
        kind, match = _path_line(line)
        if kind is None:
            raise ReportError(f"{here}: line not understood: {line.strip()!r}")
        if kind == "start":
            if fields is not None:
                paths.append(_finish_path(fields, here))
            fields = {"start": match.group(1), "edges": []}
            continue
        if fields is None:
            raise ReportError(f"{here}: {line.strip()!r} before any Startpoint")
        if kind == "end":
            fields["end"] = match.group(1)
        elif kind == "type":
            fields["type"] = match.group(1)
        elif kind == "corner":
            fields["corner"] = match.group(1)
        elif kind == "clock":
            fields["edges"].append(match.group(1))
        elif kind == "total":
            # The summary under the path repeats both times, with arrival negated.
            value, name = float(match.group(1)), match.group(2)
            if name not in fields:
                fields[name] = value
            elif value != (-fields[name] if name == "arrival" else fields[name]):
                raise ReportError(f"{here}: data {name} time {value} differs from {fields[name]} above")
        elif kind == "slack":
            if "slack" in fields:
                raise ReportError(f"{here}: second slack line in one path")
            fields["slack"] = (match.group(1), match.group(2))
    if fields is None:
        raise ReportError(f"{where}: no path reported")
    paths.append(_finish_path(fields, where))
    return paths


LIMIT_SECTION = re.compile(r"==== corner (\S+) limits")
OTHER_SECTIONS = ("==== annotation", "==== unloaded")


def split_sections(text, source):
    """Body lines of every ==== section by its title line, which must all stand before ==== end."""
    sections, current, ended = {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("===="):
            if ended:
                raise ReportError(f"{source} line {number}: text after ==== end")
            if line == "==== end":
                ended = True
                continue
            if not (SECTION.fullmatch(line) or LIMIT_SECTION.fullmatch(line) or line in OTHER_SECTIONS):
                raise ReportError(f"{source} line {number}: section line not understood: {line!r}")
            if line in sections:
                raise ReportError(f"{source} line {number}: section {line[5:]} given twice")
            current = sections[line] = []
            continue
        if ended:
            if line.strip():
                raise ReportError(f"{source} line {number}: text after ==== end")
            continue
        if current is None:
            if line.strip():
                raise ReportError(f"{source} line {number}: text before the first section")
            continue
        current.append((number, line))
    if not ended:
        raise ReportError(f"{source}: report ends without ==== end")
    return sections


def _check_corners(sections, source, corners):
    for title in sections:
        match = SECTION.fullmatch(title) or LIMIT_SECTION.fullmatch(title)
        if match and match.group(1) not in corners:
            raise ReportError(f"{source}: corner {match.group(1)} is not one of {', '.join(corners)}")


def parse_timing(text, source, corners):
    """Paths of each (corner, check, capture edge) section of the report that sta.tcl writes."""
    sections = split_sections(text, source)
    _check_corners(sections, source, corners)
    parsed = {}
    for corner in corners:
        for check, path_type in CHECKS.items():
            for edge in EDGES:
                key = (corner, check, edge)
                title = f"==== corner {corner} check {check} capture {edge}"
                if title not in sections:
                    raise ReportError(f"{source}: section corner {corner} check {check} capture {edge} is missing")
                where = f"{source} section {' '.join(key)}"
                paths = _parse_paths(sections[title], where)
                for path in paths:
                    if path.corner != corner or path.path_type != path_type or path.capture_edge != edge:
                        raise ReportError(f"{where}: path to {path.endpoint} is {path.path_type} at "
                                          f"{path.corner}, captured on {path.capture_edge}")
                parsed[key] = paths
    return parsed


# SLEW AND LOAD LIMITS
@dataclass(frozen=True)
class Limit:
    pin: str
    limit: float
    value: float
    slack: float


LIMIT_KINDS = {"max slew": "Slew", "max capacitance": "Cap"}


def _parse_limit_tables(lines, where):
    tables, current, state = {}, None, None
    for number, line in lines:
        here = f"{where} line {number}"
        text = line.strip()
        if not text:
            continue
        if text in LIMIT_KINDS:
            if text in tables:
                raise ReportError(f"{here}: second {text} table")
            current, state = text, "heading"
            tables[current] = []
            continue
        if current is None:
            raise ReportError(f"{here}: {text!r} before any limit table")
        if state == "heading":
            if not re.fullmatch(rf"Pin\s+Limit\s+{LIMIT_KINDS[current]}\s+Slack", text):
                raise ReportError(f"{here}: heading of the {current} table not understood: {text!r}")
            state = "rule"
        elif state == "rule":
            if not re.fullmatch(r"-+", text):
                raise ReportError(f"{here}: line not understood: {text!r}")
            state = "rows"
        else:
            match = re.fullmatch(rf"(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)", text)
            if not match:
                raise ReportError(f"{here}: line not understood: {text!r}")
            limit, value, slack = (float(match.group(i)) for i in (2, 3, 4))
            if abs(limit - value - slack) > SLACK_ROUNDING + 1e-9:
                raise ReportError(f"{here}: slack {slack} does not follow from limit {limit} and {value}")
            if (match.group(5) == "VIOLATED") != (slack < 0):
                raise ReportError(f"{here}: slack {slack} is marked {match.group(5)}")
            tables[current].append(Limit(match.group(1), limit, value, slack))
    for kind in LIMIT_KINDS:
        if not tables.get(kind):
            raise ReportError(f"{where}: no {kind} table with a pin")
    return {kind: min(rows, key=lambda row: row.slack) for kind, rows in tables.items()}


def parse_limits(text, source, corners):
    """The pin of least max-slew and max-capacitance slack at each corner."""
    sections = split_sections(text, source)
    _check_corners(sections, source, corners)
    found = {}
    for corner in corners:
        title = f"==== corner {corner} limits"
        if title not in sections:
            raise ReportError(f"{source}: section corner {corner} limits is missing")
        found[corner] = _parse_limit_tables(sections[title], f"{source} section corner {corner} limits")
    return found


def check_limits(limits):
    failing = [f"{corner} {kind} at {row.pin} {row.slack:.4f}" for corner, tables in limits.items()
               for kind, row in tables.items() if row.slack < 0]
    if failing:
        raise ReportError(f"limit violated: {'; '.join(failing)}")


# PARASITICS
def _pins_after_count(lines, where, heading):
    """The pins listed under OpenSTA's 'Found N ... drivers.' line, and the lines after them."""
    if not lines:
        raise ReportError(f"{where}: no line 'Found N {heading} drivers.'")
    number, line = lines[0]
    match = re.fullmatch(rf"Found (\d+) {heading} drivers\.", line.strip())
    if not match:
        raise ReportError(f"{where} line {number}: expected 'Found N {heading} drivers.', got {line.strip()!r}")
    count = int(match.group(1))
    pins = [text.strip() for _, text in lines[1:1 + count]]
    if len(pins) != count or any(not re.fullmatch(r"\S+/\S+", pin) for pin in pins):
        raise ReportError(f"{where} line {number}: {count} {heading} drivers announced, not listed")
    return pins, lines[1 + count:]


def parse_annotation(text, source):
    """Drivers without parasitics, drivers with part of them, and drivers of nets with no load."""
    sections = split_sections(text, source)
    for title in OTHER_SECTIONS:
        if title not in sections:
            raise ReportError(f"{source}: section {title[5:]} is missing")
    where = f"{source} section annotation"
    lines = [(number, line) for number, line in sections["==== annotation"] if line.strip()]
    unannotated, rest = _pins_after_count(lines, where, "unannotated")
    partial, rest = _pins_after_count(rest, where, "partially unannotated")
    if rest:
        raise ReportError(f"{where} line {rest[0][0]}: line not understood: {rest[0][1].strip()!r}")
    unloaded = []
    for number, line in sections["==== unloaded"]:
        if line.strip():
            if not re.fullmatch(r"\S+/\S+", line.strip()):
                raise ReportError(f"{source} section unloaded line {number}: not a pin: {line.strip()!r}")
            unloaded.append(line.strip())
    return unannotated, partial, unloaded


def check_annotation(unannotated, partial, unloaded):
    missing = [pin for pin in unannotated if pin not in unloaded] + partial
    if missing:
        raise ReportError(f"drivers with a load and no parasitics from the SPEF: {', '.join(missing)}")


def worst_path(paths):
    if not paths:
        raise ReportError("no path to take the worst slack of")
    return min(paths, key=lambda path: path.slack)


def check_slacks(worst):
    failing = [f"{' '.join(key)} {path.slack:.4f} ns" for key, path in worst.items() if path.slack < 0]
    if failing:
        raise ReportError(f"negative slack: {'; '.join(failing)}")


# LEF AND DEF
def read_macros(paths):
    """Cell LEFs as ebhvdetgen.lef reads them, one macro a file, by name."""
    macros = {}
    for path in paths:
        try:
            macro = lef.parse_lef(read_text(path, "LEF"), path)
        except lef.LefError as err:
            raise ReportError(str(err)) from None
        if macro.name in macros:
            raise ReportError(f"{path}: {macro.name} is in another LEF too")
        macros[macro.name] = macro
    return macros


@dataclass(frozen=True)
class Floorplan:
    die: tuple                  # width, height in um
    rows: list                  # (site, count, step in um)
    components: list            # (instance, master)


def parse_def(text, source):
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;$", text, re.M)
    if not units:
        raise ReportError(f"{source}: no UNITS DISTANCE MICRONS line")
    scale = int(units.group(1))
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;$", text, re.M)
    if not die:
        raise ReportError(f"{source}: no rectangular DIEAREA")
    x0, y0, x1, y1 = (int(value) for value in die.groups())

    rows = []
    for line in re.findall(r"^ROW .*$", text, re.M):
        match = re.fullmatch(r"ROW \S+ (\S+) -?\d+ -?\d+ \S+ DO (\d+) BY 1 STEP (\d+) 0 ;", line)
        if not match:
            raise ReportError(f"{source}: ROW not understood: {line!r}")
        rows.append((match.group(1), int(match.group(2)), int(match.group(3)) / scale))
    if not rows:
        raise ReportError(f"{source}: no ROW lines")

    block = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS$", text, re.M | re.S)
    if not block:
        raise ReportError(f"{source}: no COMPONENTS section")
    components = []
    for line in block.group(2).splitlines():
        match = re.fullmatch(r"\s*- (\S+) (\S+) (?:\+ SOURCE \w+ )?\+ (?:PLACED|FIXED) \( -?\d+ -?\d+ \) \w+ ;", line)
        if not match:
            raise ReportError(f"{source}: component line not understood: {line.strip()!r}")
        components.append(match.groups())
    if len(components) != int(block.group(1)):
        raise ReportError(f"{source}: COMPONENTS gives {block.group(1)} and lists {len(components)}")
    return Floorplan(((x1 - x0) / scale, (y1 - y0) / scale), rows, components)


# OPENROAD REPORTS
def parse_design_area(text, source):
    found = re.findall(r"^Design area (\d+) um\^2 (\d+)% utilization\.$", text, re.M)
    if len(found) != 1 or len(text.strip().splitlines()) != 1:
        raise ReportError(f"{source}: expected one line 'Design area N um^2 P% utilization.'")
    return float(found[0][0]), float(found[0][1])


def parse_wire_length(text, source):
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 4 or "Detailed route wire length by layer" not in lines[0] \
            or not re.fullmatch(r"Layer\s+Wire length\s+Percentage", lines[1]):
        raise ReportError(f"{source}: not a detailed-route wire length table")
    layers, rules = {}, 0
    for line in lines[2:]:
        if re.fullmatch(r"-+", line):
            rules += 1
            continue
        match = re.fullmatch(rf"(\w+)\s+({NUMBER}|\d+)um\s+\d+%", line)
        if not match or rules != 1 or match.group(1) in layers:
            raise ReportError(f"{source}: line not understood: {line!r}")
        layers[match.group(1)] = float(match.group(2))
    if rules != 2 or not layers:
        raise ReportError(f"{source}: wire length table is incomplete")
    return layers


def parse_period(text, source):
    found = re.findall(r"^create_clock .*-period (\d+(?:\.\d+)?)", text, re.M)
    if len(found) != 1:
        raise ReportError(f"{source}: expected one create_clock with -period")
    return float(found[0])


# FIGURES
@dataclass(frozen=True)
class Area:
    die: float
    die_size: tuple
    core: float
    rows: int
    logic: float
    taps: float
    fill: float
    cells: dict                 # master: (count, area)

    @property
    def placed(self):
        return self.logic + self.taps

    @property
    def utilisation(self):
        return 100 * self.placed / self.core


def block_area(floorplan, macros, site, design_area):
    """Areas from the DEF, the LEF sizes and the site (name, width, height in um), held to OpenROAD's own
    rounded figures."""
    name, width, height = site
    core = 0.0
    for row_site, count, step in floorplan.rows:
        if row_site != name:
            raise ReportError(f"a row is on site {row_site}, not on {name}")
        if abs(step - width) > 1e-6:
            raise ReportError(f"row step {step} um differs from site {name} ({width} um)")
        core += count * width * height

    counts = Counter(master for _, master in floorplan.components)
    cells, sums = {}, {"logic": 0.0, "taps": 0.0, "fill": 0.0}
    for master, count in sorted(counts.items()):
        if master not in macros:
            raise ReportError(f"cell {master} of the DEF is in no LEF")
        macro = macros[master]
        area = count * macro.size[0] * macro.size[1] / lef.DATABASE ** 2
        cells[master] = (count, area)
        group = {"CORE": "logic", "CORE WELLTAP": "taps", "CORE SPACER": "fill"}.get(macro.cls)
        if group is None:
            raise ReportError(f"cell {master} has CLASS {macro.cls}, not a row cell")
        sums[group] += area

    area = Area(floorplan.die[0] * floorplan.die[1], floorplan.die, core, len(floorplan.rows),
                sums["logic"], sums["taps"], sums["fill"], cells)
    if abs(area.placed + area.fill - core) > 1e-6:
        raise ReportError(f"rows are not filled: cells cover {area.placed + area.fill:.4f} of {core:.4f} um2")
    reported_area, reported_percent = design_area
    if abs(area.placed - reported_area) > AREA_ROUNDING + 1e-9 \
            or abs(area.utilisation - reported_percent) > AREA_ROUNDING + 1e-9:
        raise ReportError(f"cell area {area.placed:.3f} um2 at {area.utilisation:.2f} % disagrees with OpenROAD's "
                          f"{reported_area:.0f} um2 at {reported_percent:.0f} %")
    return area


# REPORT
def render(area, wire, period, worst, limits, annotation, run):
    lines = [
        f"# Routed block {BLOCK}",
        "",
        f"{BLOCK} is the 16-bit double-edge shift register of blocks/{BLOCK}, placed and routed by "
        "blocks/shiftreg16/run (`make block`) with the OpenROAD script pnr.tcl and the platform "
        "platform/ebhv, without resizing or clock tree synthesis. All figures are from "
        f"{run}, read from the files in build/block.",
        "",
        "## Area and wiring",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Die | {area.die_size[0]:.2f} x {area.die_size[1]:.2f} um, {area.die:.1f} um2 |",
        f"| Core | {area.rows} rows, {area.core:.1f} um2 |",
        f"| Cell area | {area.placed:.1f} um2, of which taps and endcaps {area.taps:.1f} um2 |",
        f"| Utilisation | {area.utilisation:.1f} % of the core, taps counted |",
        f"| Fill | {area.fill:.1f} um2 |",
        f"| Wire length, detailed route | {sum(wire.values()):.1f} um |",
        "",
        "| Cell | Instances | Area (um2) |",
        "|---|---|---|",
    ]
    lines += [f"| {master} | {count} | {cell_area:.2f} |" for master, (count, cell_area) in area.cells.items()]
    lines += ["", "| Layer | Wire length (um) |", "|---|---|"]
    lines += [f"| {layer} | {length:.2f} |" for layer, length in wire.items()]
    lines += [
        "",
        "## Timing",
        "",
        f"OpenSTA (in OpenROAD) times the routed block at the SDC's period of {period:g} ns with the SPEF that "
        "OpenRCX extracted with the kit's nominal rules. Every corner uses that one extraction. A path is listed under "
        "the edge of clk that captures it, so a setup path between flip-flops, which spans half a period, "
        "stands under the edge opposite its launch, and a hold path under its launch edge.",
        "",
        "| Corner | Check | Capture edge | Worst slack (ns) | Startpoint | Endpoint |",
        "|---|---|---|---|---|---|",
    ]
    for (corner, check, edge), path in worst.items():
        start, end = path.startpoint.split(" ")[0], path.endpoint.split(" ")[0]
        lines.append(f"| {corner} | {check} | {edge} | {path.slack:.4f} | {start} | {end} |")
    lines += [
        "",
        "The pin of least slack against each Liberty limit (max_transition on inputs, max_capacitance on "
        "outputs):",
        "",
        "| Corner | Limit | Pin | Limit value | Value | Slack |",
        "|---|---|---|---|---|---|",
    ]
    units = {"max slew": "ns", "max capacitance": "pF"}
    for corner, tables in limits.items():
        for kind, row in tables.items():
            lines.append(f"| {corner} | {kind} | {row.pin} | {row.limit:.4f} {units[kind]} | "
                         f"{row.value:.4f} {units[kind]} | {row.slack:.4f} {units[kind]} |")
    unannotated, partial, _ = annotation
    if unannotated or partial:
        left = ", ".join(unannotated + partial)
        lines += ["", f"Drivers without parasitics: {left}. Each drives a net with no load."]
    else:
        lines += ["", "Every driver has its parasitics from the SPEF."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ebhvdetgen.blockreport",
                                     description="Writes the short report of the routed block from build/block.")
    parser.add_argument("--block-dir", default=str(ROOT / "build" / "block"))
    parser.add_argument("--lef-dir", default=str(ROOT / "build" / "lef"))
    parser.add_argument("--sdc", default=str(ROOT / "blocks" / BLOCK / f"{BLOCK}.sdc"))
    parser.add_argument("--out", default=str(ROOT / "build" / "block" / f"block_{BLOCK}.md"))
    parser.add_argument("--run", help="run name for the report; default: ebhvdetgen.build.run_name()")
    parser.add_argument("--corners", nargs="+", help="corners the timing report must hold; default: the sign-off corners")
    args = parser.parse_args(argv)
    block = Path(args.block_dir)

    try:
        lefs = sorted(path for path in Path(args.lef_dir).glob("ebhv_*.lef") if path.stem != "ebhv_site")
        if not lefs:
            raise ReportError(f"{args.lef_dir}: no cell LEF files")
        macros = read_macros(lefs)
        table = rules_module.load()
        site = (table["row.site"], table["row.site_width"], table["row.height"])
        floorplan = parse_def(read_text(block / "6_final.def", "DEF"), block / "6_final.def")
        design_area = parse_design_area(read_text(block / "3_area.rpt", "area report"), block / "3_area.rpt")
        area = block_area(floorplan, macros, site, design_area)
        wire = parse_wire_length(read_text(block / "5_wire_length.rpt", "wire length report"),
                                 block / "5_wire_length.rpt")
        period = parse_period(read_text(args.sdc, "SDC"), args.sdc)
        corners = args.corners or [corner.name for corner in spice.corners()]
        timing = read_text(block / "6_timing.rpt", "timing report")
        paths = parse_timing(timing, block / "6_timing.rpt", corners)
        worst = {key: worst_path(found) for key, found in paths.items()}
        limits = parse_limits(timing, block / "6_timing.rpt", corners)
        annotation = parse_annotation(timing, block / "6_timing.rpt")
    except ReportError as err:
        print(f"blockreport: {err}", file=sys.stderr)
        return 1

    if args.run is None:
        from .build import run_name
        args.run = run_name()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(area, wire, period, worst, limits, annotation, args.run))
    print(f"blockreport: wrote {out}")
    try:
        check_slacks(worst)
        check_limits(limits)
        check_annotation(*annotation)
    except ReportError as err:
        print(f"blockreport: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
