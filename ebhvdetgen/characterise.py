import itertools
import math
import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import celltable, lef, liberty, spice, verilog
from .lef import write_atomic
from .rules import ROOT, TABLE as RULE_TABLE, read_toml

NS = 1e-9
PF = 1e-12
DELAY_TEMPLATE = "delay_5x5"
ENERGY_TEMPLATE = "energy_5x5"
CONFIG = ROOT / "signoff" / "ebhv.toml"
# The default gmin of 1e-12 S put 110 pW into the tie cell at 27 C, where the devices leak nothing.
# An abstol of 1e-18 A made the operating point of ebhv_inv_1 wrong by 7 times at the slow corner.
LEAKAGE_OPTIONS = "abstol=1e-15 gmin=1e-15"
LEAKAGE_RESOLUTION = 1e-4       # pW; a state that leaks less is written as 0, one below minus this fails


class CharacteriseError(Exception):
    pass


# SETTINGS FROM THE RULE TABLE

@dataclass(frozen=True)
class Settings:
    slews: tuple
    loads: tuple
    constraint_slews: tuple
    constraint_steps: int
    delay_pct: float
    slew_low_pct: float
    slew_high_pct: float
    max_step: float
    lead: float
    settle: float
    settle_per_pf: float
    settled_share: float
    verilog_corner: str

    @property
    def ramp_share(self):
        """Share of the full swing that the slew index spans."""
        return (self.slew_high_pct - self.slew_low_pct) / 100

    def middle(self):
        return (len(self.slews) - 1) // 2, (len(self.loads) - 1) // 2

    def stop(self, slew, load):
        """End of the transient of one point: the lead, the full input ramp and the settling time."""
        return self.lead + slew / self.ramp_share + self.settle + self.settle_per_pf * load


def _index(data, key, length, where):
    values = data.get(key)
    if (not isinstance(values, list) or len(values) != length
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values)):
        raise CharacteriseError(f"{where}: {key} must be a list of {length} numbers")
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise CharacteriseError(f"{where}: {key} must hold positive numbers")
    if any(high <= low for low, high in zip(values, values[1:])):
        raise CharacteriseError(f"{where}: {key} must rise strictly")
    return tuple(float(v) for v in values)


def _positive(data, key, where, kind=float):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CharacteriseError(f"{where}: {key} must be a positive number")
    if kind is int and value != int(value):
        raise CharacteriseError(f"{where}: {key} must be a whole number")
    return kind(value)


def settings(path=RULE_TABLE):
    data = read_toml(path, CharacteriseError, "rule table").get("characterise")
    where = f"{path} [characterise]"
    if not isinstance(data, dict):
        raise CharacteriseError(f"{where}: missing")
    found = Settings(
        slews=_index(data, "slews", 5, where),
        loads=_index(data, "loads", 5, where),
        constraint_slews=_index(data, "constraint_slews", 3, where),
        constraint_steps=_positive(data, "constraint_steps", where, int),
        delay_pct=_positive(data, "delay_pct", where),
        slew_low_pct=_positive(data, "slew_low_pct", where),
        slew_high_pct=_positive(data, "slew_high_pct", where),
        max_step=_positive(data, "max_step", where),
        lead=_positive(data, "lead", where),
        settle=_positive(data, "settle", where),
        settle_per_pf=_positive(data, "settle_per_pf", where),
        settled_share=_positive(data, "settled_share", where),
        verilog_corner=data.get("verilog_corner"),
    )
    if not found.slew_low_pct < found.delay_pct < found.slew_high_pct < 100:
        raise CharacteriseError(f"{where}: thresholds must lie 0 < slew_low_pct < delay_pct < slew_high_pct < 100")
    if not found.settled_share < found.slew_low_pct / 100:
        raise CharacteriseError(f"{where}: settled_share must lie below the lower slew threshold")
    if not isinstance(found.verilog_corner, str) or not found.verilog_corner:
        raise CharacteriseError(f"{where}: verilog_corner must name a corner")
    unknown = set(data) - set(Settings.__dataclass_fields__)
    if unknown:
        raise CharacteriseError(f"{where}: unknown key {', '.join(sorted(unknown))}")
    return found


# ARCS AND STATES OF A CELL

def _functions(cell):
    return {output: verilog.parse(cell.function[output], cell.inputs, f"{cell.name}: function of {output}")
            for output in cell.outputs}


def input_states(cell):
    """Every input vector, as {pin: 0 or 1}, in counting order with the first input as the highest bit."""
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def when(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


@dataclass(frozen=True)
class Variant:
    """One sensitised transition: the related input moves from 1 - start to start's opposite, sides held."""
    input_edge: str                 # rise or fall
    output_edge: str
    side: tuple                     # ((pin, value), ...)


@dataclass
class Arc:
    related: str
    output: str
    variants: list = field(default_factory=list)

    @property
    def sense(self):
        same = {variant.input_edge == variant.output_edge for variant in self.variants}
        if same == {True}:
            return "positive_unate"
        if same == {False}:
            return "negative_unate"
        return "non_unate"


def combinational_arcs(cell):
    """Every input to output pair that some side state sensitises, with each such transition."""
    functions = _functions(cell)
    arcs = []
    for output in cell.outputs:
        for related in cell.inputs:
            arc = Arc(related, output)
            sides = [pin for pin in cell.inputs if pin != related]
            for bits in itertools.product((0, 1), repeat=len(sides)):
                side = dict(zip(sides, bits))
                low = verilog.evaluate(functions[output], {**side, related: 0})
                high = verilog.evaluate(functions[output], {**side, related: 1})
                if low == high:
                    continue
                for input_edge in ("rise", "fall"):
                    after = high if input_edge == "rise" else low
                    arc.variants.append(Variant(input_edge, "rise" if after else "fall", tuple(side.items())))
            if arc.variants:
                arcs.append(arc)
    return arcs


# DECKS

@dataclass
class Point:
    """One transient: a PWL (time in ns, volts) for every input, a load in pF for every output."""
    key: str
    sources: dict
    loads: dict
    stop: float
    measures: list


def header(title, corner, netlist, options="abstol=1e-12"):
    return [f"* {title} at {corner.name}",
            f".lib cornerMOShv.lib {corner.model}",
            f'.include "{Path(netlist).resolve()}"',
            f".temp {corner.temp:g}",
            f".options method=gear reltol=1e-4 chgtol=1e-16 {options}"]


def _pwl(pairs):
    return " ".join(f"{t * NS:.9g} {v:.6g}" for t, v in pairs)


def transient_deck(title, cell, corner, netlist, points, settings):
    """One ngspice process for many points: the sources and loads are altered between transients."""
    if not points:
        raise CharacteriseError(f"{title}: no points")
    first = points[0]
    for point in points:
        if set(point.sources) != set(cell.inputs) or set(point.loads) != set(cell.outputs):
            raise CharacteriseError(f"{title}: point {point.key} does not drive every input and load every output")
        if any(len(point.sources[pin]) != len(first.sources[pin]) for pin in cell.inputs):
            raise CharacteriseError(f"{title}: point {point.key} has a PWL of another length")
    nodes = " ".join(pin.lower() for pin in cell.pins)
    lines = header(title, corner, netlist) + [
        f"xdut {nodes} {cell.name}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl({_pwl(first.sources[pin])})" for pin in cell.inputs]
    lines += [f"c{pin.lower()} {pin.lower()} 0 {first.loads[pin] * PF:.6g}" for pin in cell.outputs]
    lines += [".control"]
    for point in points:
        for pin in cell.inputs:
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {_pwl(point.sources[pin])} ]")
        for pin in cell.outputs:
            lines.append(f"alter c{pin.lower()} = {point.loads[pin] * PF:.6g}")
        lines.append(f"tran {settings.max_step * NS:.6g} {point.stop * NS:.9g} 0 {settings.max_step * NS:.6g}")
        lines += point.measures
        lines.append("destroy all")
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def leakage_deck(title, cell, corner, netlist, states):
    """A DC operating point for each input state, with the power of all sources and every output level."""
    nodes = " ".join(pin.lower() for pin in cell.pins)
    lines = header(title, corner, netlist, LEAKAGE_OPTIONS) + [
        f"xdut {nodes} {cell.name}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 dc 0" for pin in cell.inputs]
    lines += [".control"]
    for number, state in enumerate(states):
        for pin, value in state.items():
            lines.append(f"alter v{pin.lower()} dc = {value * corner.vdd:g}")
        lines.append("op")
        power = "-v(vdd)*i(vvdd) - v(vss)*i(vvss)" + "".join(
            f" - v({pin.lower()})*i(v{pin.lower()})" for pin in cell.inputs)
        lines += [f"let leak_{number} = {power}", f"print leak_{number}"]
        for pin in cell.outputs:
            lines += [f"let level_{pin.lower()}_{number} = v({pin.lower()})", f"print level_{pin.lower()}_{number}"]
        lines.append("destroy all")
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


# MEASUREMENTS OF ONE EDGE

def edge_points(cell, arc, variant, corner, settings):
    """The 5 x 5 points of one transition: input slew by output load."""
    vdd = corner.vdd
    low, high = settings.slew_low_pct / 100 * vdd, settings.slew_high_pct / 100 * vdd
    threshold = settings.delay_pct / 100 * vdd
    side = dict(variant.side)
    related, output = arc.related.lower(), arc.output.lower()
    start = settings.lead
    before, after = (0.0, vdd) if variant.input_edge == "rise" else (vdd, 0.0)
    points = []
    for row, slew in enumerate(settings.slews):
        ramp = slew / settings.ramp_share
        for column, load in enumerate(settings.loads):
            stop = settings.stop(slew, load)
            sources = {pin: [(0, level), (start, level), (start + ramp, level), (stop * 10, level)]
                       for pin, level in ((pin, value * vdd) for pin, value in side.items())}
            sources[arc.related] = [(0, before), (start, before), (start + ramp, after), (stop * 10, after)]
            loads = {pin: settings.loads[0] for pin in cell.outputs}
            loads[arc.output] = load
            key = f"{row}_{column}"
            out_first, out_second = (low, high) if variant.output_edge == "rise" else (high, low)
            measures = [
                f"meas tran tin_{key} when v({related})={threshold:.6g} {variant.input_edge}=1",
                f"meas tran tout_{key} when v({output})={threshold:.6g} {variant.output_edge}=1",
                f"meas tran tfirst_{key} when v({output})={out_first:.6g} {variant.output_edge}=1",
                f"meas tran tsecond_{key} when v({output})={out_second:.6g} {variant.output_edge}=1",
                f"meas tran vend_{key} find v({output}) at={(stop - settings.max_step) * NS:.9g}",
                f"meas tran qdd_{key} integ i(vvdd) from={start * NS:.9g} to={stop * NS:.9g}",
                f"meas tran qin_{key} integ i(v{related}) from={start * NS:.9g} to={stop * NS:.9g}",
            ]
            points.append(Point(key, sources, loads, stop, measures))
    return points


EDGE_MEASURES = ("tin", "tout", "tfirst", "tsecond", "vend", "qdd", "qin")


@dataclass
class EdgeResult:
    """Tables of one transition at one corner, in ns, pJ and pF, rows by slew and columns by load."""
    delay: list
    slew: list
    energy: list
    capacitance: float              # of the related input, at the middle point


def edge_result(values, variant, corner, settings, leak_before, leak_after, where):
    vdd = corner.vdd
    rows, columns = len(settings.slews), len(settings.loads)
    delay = [[0.0] * columns for _ in range(rows)]
    slew = [[0.0] * columns for _ in range(rows)]
    energy = [[0.0] * columns for _ in range(rows)]
    for row, column in itertools.product(range(rows), range(columns)):
        key = f"{row}_{column}"
        get = {name: values[f"{name}_{key}"] for name in EDGE_MEASURES}
        rail = vdd if variant.output_edge == "rise" else 0.0
        if abs(get["vend"] - rail) > settings.settled_share * vdd:
            raise CharacteriseError(f"{where}: output at {get['vend']:.4g} V, not settled at its rail, at point {key}")
        delay[row][column] = (get["tout"] - get["tin"]) / NS
        slew[row][column] = (get["tsecond"] - get["tfirst"]) / NS
        if slew[row][column] <= 0:
            raise CharacteriseError(f"{where}: output slew {slew[row][column]:.4g} ns at point {key}")
        start, stop = settings.lead * NS, settings.stop(settings.slews[row], settings.loads[column]) * NS
        leakage = (leak_before * (get["tout"] - start) + leak_after * (stop - get["tout"])) * 1e-12
        load = settings.loads[column] * PF * vdd * vdd if variant.output_edge == "rise" else 0.0
        energy[row][column] = (-get["qdd"] * vdd - leakage - load) / 1e-12
    middle = "_".join(str(n) for n in settings.middle())
    charge = values[f"qin_{middle}"]
    capacitance = (-charge if variant.input_edge == "rise" else charge) / vdd / PF
    if capacitance <= 0:
        raise CharacteriseError(f"{where}: input charge {charge:.4g} C has the wrong sign for a {variant.input_edge}")
    return EdgeResult(delay, slew, energy, capacitance)


# JOBS

@dataclass
class Job:
    cell: str
    corner: str
    name: str
    deck: str
    measures: list
    folder: Path
    points: int


@dataclass
class JobResult:
    job: Job
    values: dict
    seconds: float


def run_job(job):
    started = time.monotonic()
    log = spice.converged(spice.run(job.deck, job.folder), f"{job.folder}/ngspice.log")
    values = spice.read_measures(log, job.measures, f"{job.folder}/ngspice.log")
    return JobResult(job, values, time.monotonic() - started)


def cores():
    return len(os.sched_getaffinity(0))


def run_jobs(jobs, workers=None):
    """Every job in a pool sized to the cores; the failures are reported together once all jobs have ended."""
    with ThreadPoolExecutor(max_workers=workers or cores()) as pool:
        futures = [pool.submit(run_job, job) for job in jobs]
        results, errors = [], []
        for future in futures:
            try:
                results.append(future.result())
            except (spice.SpiceError, CharacteriseError) as err:
                errors.append(str(err))
    if errors:
        raise CharacteriseError("; ".join(errors))
    return results


def variant_name(arc, variant):
    side = "".join(f"_{pin}{value}" for pin, value in variant.side)
    return f"{arc.related}-{arc.output}-{variant.input_edge}{side}"


def cell_jobs(cell, corner, netlist, settings, folder):
    jobs = []
    states = input_states(cell)
    deck = leakage_deck(f"{cell.name} leakage", cell, corner, netlist, states)
    measures = [f"leak_{n}" for n in range(len(states))]
    measures += [f"level_{pin.lower()}_{n}" for n in range(len(states)) for pin in cell.outputs]
    jobs.append(Job(cell.name, corner.name, "leakage", deck, measures, folder / "leakage", len(states)))
    for arc in combinational_arcs(cell):
        sides = {variant.side for variant in arc.variants}
        if len(sides) > 1:
            # Per-point maxima over side states would pair a delay with another state's slew and energy.
            raise CharacteriseError(f"{cell.name}: arc {arc.related} to {arc.output} has {len(sides)} side states; "
                                    "one timing and power group per state, with its when, is not written yet")
        for variant in arc.variants:
            name = variant_name(arc, variant)
            points = edge_points(cell, arc, variant, corner, settings)
            deck = transient_deck(f"{cell.name} {name}", cell, corner, netlist, points, settings)
            measures = [f"{measure}_{point.key}" for point in points for measure in EDGE_MEASURES]
            jobs.append(Job(cell.name, corner.name, name, deck, measures, folder / name, len(points)))
    return jobs


# TABLES INTO LIBERTY

def leakage_of(cell, corner, values, where):
    """Power of each input state in pW, after checking that the outputs sit where the function puts them."""
    functions = _functions(cell)
    found = []
    for number, state in enumerate(input_states(cell)):
        for pin in cell.outputs:
            level = values[f"level_{pin.lower()}_{number}"]
            expected = verilog.evaluate(functions[pin], state) * corner.vdd
            if abs(level - expected) > 0.1 * corner.vdd:
                raise CharacteriseError(f"{where}: {pin} at {level:.4g} V in state {when(state) or 'none'}, "
                                        f"the function gives {expected:g} V")
        power = values[f"leak_{number}"] / 1e-12
        if power < -LEAKAGE_RESOLUTION:
            raise CharacteriseError(f"{where}: negative leakage {power:.4g} pW in state {when(state) or 'none'}")
        if power < LEAKAGE_RESOLUTION:
            power = 0.0
        found.append((state, power))
    return found


def _table(template, settings, values):
    return liberty.Table(template, list(settings.slews), list(settings.loads), values)


def cell_view(cell, corner, area, settings, results):
    """The Liberty cell of one corner from the job results of that cell and corner."""
    by_name = {result.job.name: result.values for result in results}
    where = f"{cell.name} at {corner.name}"
    if "leakage" not in by_name:
        raise CharacteriseError(f"{where}: no leakage run")
    states = leakage_of(cell, corner, by_name["leakage"], where)
    power_of = {tuple(sorted(state.items())): power for state, power in states}
    pins = {pin: liberty.Pin(pin, "input", max_transition=settings.slews[-1]) for pin in cell.inputs}
    for pin in cell.outputs:
        pins[pin] = liberty.Pin(pin, "output", function=cell.function[pin], max_capacitance=settings.loads[-1])
    capacitance = {pin: {} for pin in cell.inputs}

    for arc in combinational_arcs(cell):
        edges = {}
        for variant in arc.variants:
            name = variant_name(arc, variant)
            if name not in by_name:
                raise CharacteriseError(f"{where}: no run of {name}")
            side = dict(variant.side)
            before = {**side, arc.related: 0 if variant.input_edge == "rise" else 1}
            after = {**side, arc.related: 1 - before[arc.related]}
            result = edge_result(by_name[name], variant, corner, settings,
                                 power_of[tuple(sorted(before.items()))], power_of[tuple(sorted(after.items()))],
                                 f"{where} {name}")
            if variant.output_edge in edges:
                raise CharacteriseError(f"{where}: arc {arc.related} to {arc.output} has two {variant.output_edge}s")
            edges[variant.output_edge] = result
            capacitance[arc.related].setdefault(variant.input_edge, []).append(result.capacitance)
        if set(edges) != {"rise", "fall"}:
            raise CharacteriseError(f"{where}: arc {arc.related} to {arc.output} lacks an output edge")
        tables = {
            "cell_rise": edges["rise"].delay,
            "cell_fall": edges["fall"].delay,
            "rise_transition": edges["rise"].slew,
            "fall_transition": edges["fall"].slew,
        }
        pins[arc.output].timing.append(liberty.Timing(
            arc.related, "combinational", {k: _table(DELAY_TEMPLATE, settings, v) for k, v in tables.items()},
            timing_sense=arc.sense))
        pins[arc.output].power.append(liberty.Power(arc.related, {
            "rise_power": _table(ENERGY_TEMPLATE, settings, edges["rise"].energy),
            "fall_power": _table(ENERGY_TEMPLATE, settings, edges["fall"].energy)}))

    for pin in cell.inputs:
        measured = capacitance[pin]
        if set(measured) != {"rise", "fall"}:
            raise CharacteriseError(f"{where}: no capacitance measured on {pin}")
        pins[pin].rise_capacitance = max(measured["rise"])
        pins[pin].fall_capacitance = max(measured["fall"])
        pins[pin].capacitance = (pins[pin].rise_capacitance + pins[pin].fall_capacitance) / 2

    values = [power for _, power in states]
    return liberty.Cell(
        cell.name, area, sum(values) / len(values),
        states=[(when(state), power) for state, power in states] if cell.inputs else [],
        pins=[pins[pin] for pin in cell.inputs + cell.outputs])


def templates(settings):
    return {
        DELAY_TEMPLATE: ("input_net_transition", "total_output_net_capacitance",
                         list(settings.slews), list(settings.loads), "lu_table_template"),
        ENERGY_TEMPLATE: ("input_transition_time", "total_output_net_capacitance",
                          list(settings.slews), list(settings.loads), "power_lut_template"),
    }


# EXTRACTION

def extract(names, config=CONFIG, root=ROOT, layouts="gds"):
    """Extract with signoff, then refuse any netlist older than its layout."""
    if shutil.which("signoff") is None:
        raise CharacteriseError("signoff not found on PATH; it writes the extracted netlists")
    done = subprocess.run(["signoff", "extract", str(config), *names], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise CharacteriseError(f"signoff extract failed:\n{done.stdout}{done.stderr}")
    netlists = {}
    for name in names:
        netlist = Path(root) / "build" / "extracted" / f"{name}.spice"
        layout = Path(root) / "build" / layouts / f"{name}.gds"
        if not netlist.is_file():
            raise CharacteriseError(f"{netlist}: signoff extract wrote no netlist")
        if layout.is_file() and netlist.stat().st_mtime < layout.stat().st_mtime:
            raise CharacteriseError(f"{netlist}: older than {layout}")
        netlists[name] = netlist
    return netlists


def lef_area(path, name):
    """Width times height of a cell's LEF macro, in um2."""
    try:
        width, height = lef.macro_size(path, name)
    except lef.LefError as err:
        raise CharacteriseError(f"{err}; the Liberty area comes from it") from None
    return round(width * height, 6)


# THE WHOLE RUN

@dataclass
class CornerTime:
    corner: str
    points: int
    seconds: float                  # ngspice wall time summed over the corner's jobs


def characterise(out_dir=ROOT / "build", table=celltable.TABLE, corners=None, log=print):
    """Every cell of the table at every corner; a library always holds the whole family."""
    rules_settings = settings()
    corners = corners or spice.corners()
    cells = celltable.load(table)
    out_dir = Path(out_dir)
    netlists = extract(list(cells))
    areas = {name: lef_area(out_dir / "lef" / f"{name}.lef", name) for name in cells}

    jobs = []
    for name, cell in cells.items():
        shutil.rmtree(out_dir / "char" / name, ignore_errors=True)
        for corner in corners:
            jobs += cell_jobs(cell, corner, netlists[name], rules_settings, out_dir / "char" / name / corner.name)
    started = time.monotonic()
    results = run_jobs(jobs)
    wall = time.monotonic() - started

    libraries, times, lines = [], [], []
    for corner in corners:
        mine = [r for r in results if r.job.corner == corner.name]
        views = [cell_view(cell, corner, areas[name], rules_settings, [r for r in mine if r.job.cell == name])
                 for name, cell in cells.items()]
        libraries.append(liberty.Library(f"ebhv_{corner.name}", corner,
                                         {"delay_pct": rules_settings.delay_pct,
                                          "slew_low_pct": rules_settings.slew_low_pct,
                                          "slew_high_pct": rules_settings.slew_high_pct},
                                         templates(rules_settings), views))
        times.append(CornerTime(corner.name, sum(r.job.points for r in mine), sum(r.seconds for r in mine)))
        lines.append(f"{corner.name}: {times[-1].points} points, {times[-1].seconds:.1f} s of ngspice")
    lines.append(f"{len(jobs)} ngspice runs on {cores()} cores in {wall:.1f} s")
    for line in lines:
        log(line)

    liberty.write_corners(libraries, corners, out_dir / "lib")
    write_atomic(out_dir / "char" / "characterise.log", "\n".join(lines) + "\n")
    write_atomic(out_dir / "char" / "corners.tsv",
                 "".join(f"{t.corner}\t{t.points}\t{t.seconds:.1f}\n" for t in times))
    return libraries, times
