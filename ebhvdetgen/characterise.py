import itertools
import math
import os
import queue
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import celltable, kit, lef, liberty, spice, verilog
from .lef import write_atomic
from .rules import ROOT, TABLE as RULE_TABLE, read_toml

NS = 1e-9
PF = 1e-12
DELAY_TEMPLATE = "delay_5x5"
ENERGY_TEMPLATE = "energy_5x5"
CONSTRAINT_TEMPLATE = "constraint_3x3"
CLOCK_DELAY_TEMPLATE = "clock_delay_5x5"
CLOCK_ENERGY_TEMPLATE = "clock_energy_5x5"
CLOCK_PIN_TEMPLATE = "clock_pin_energy_5"
DATA_PIN_TEMPLATE = "data_pin_energy_3"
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
    constraint_slews: tuple         # D transition, index_1 of setup and hold tables
    constraint_clock_slews: tuple   # CLK transition, index_2 of setup and hold tables
    clock_slews: tuple              # CLK transition, index_1 of a flip-flop's clock-to-Q tables
    constraint_steps: int
    delay_pct: float
    slew_low_pct: float
    slew_high_pct: float
    max_step: float
    lead: float
    settle: float
    settle_per_pf: float
    settled_share: float
    energy_check: float             # ns before the end of a window over which the supply current must be still
    energy_settled_share: float     # of the peak supply current
    verilog_corner: str
    constraint_seed: float
    constraint_step: float
    constraint_step_share: float
    constraint_check: float
    constraint_margin: float
    constraint_pushout: float
    constraint_resolution: float
    constraint_max_step: float
    constraint_far: float
    constraint_short: float
    constraint_short_floor: float
    constraint_load: float
    data_lead: float
    write_gap: float
    leakage_hold: float             # seconds
    pulse_shortest: float           # ends of a CLK pulse search, 50 % to 50 %
    pulse_longest: float
    pulse_resolution: float
    pulse_steps: int
    pulse_max_step: float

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


def _finite(data, key, where):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacteriseError(f"{where}: {key} must be a number")
    return float(value)


def settings(path=RULE_TABLE):
    data = read_toml(path, CharacteriseError, "rule table").get("characterise")
    where = f"{path} [characterise]"
    if not isinstance(data, dict):
        raise CharacteriseError(f"{where}: missing")
    found = Settings(
        slews=_index(data, "slews", 5, where),
        loads=_index(data, "loads", 5, where),
        constraint_slews=_index(data, "constraint_slews", 3, where),
        constraint_clock_slews=_index(data, "constraint_clock_slews", 3, where),
        clock_slews=_index(data, "clock_slews", 5, where),
        constraint_steps=_positive(data, "constraint_steps", where, int),
        delay_pct=_positive(data, "delay_pct", where),
        slew_low_pct=_positive(data, "slew_low_pct", where),
        slew_high_pct=_positive(data, "slew_high_pct", where),
        max_step=_positive(data, "max_step", where),
        lead=_positive(data, "lead", where),
        settle=_positive(data, "settle", where),
        settle_per_pf=_positive(data, "settle_per_pf", where),
        settled_share=_positive(data, "settled_share", where),
        energy_check=_positive(data, "energy_check", where),
        energy_settled_share=_positive(data, "energy_settled_share", where),
        verilog_corner=data.get("verilog_corner"),
        constraint_seed=_finite(data, "constraint_seed", where),
        constraint_step=_positive(data, "constraint_step", where),
        constraint_step_share=_positive(data, "constraint_step_share", where),
        constraint_check=_positive(data, "constraint_check", where),
        constraint_margin=_positive(data, "constraint_margin", where),
        constraint_pushout=_positive(data, "constraint_pushout", where),
        constraint_resolution=_positive(data, "constraint_resolution", where),
        constraint_max_step=_positive(data, "constraint_max_step", where),
        constraint_far=_positive(data, "constraint_far", where),
        constraint_short=_positive(data, "constraint_short", where),
        constraint_short_floor=_positive(data, "constraint_short_floor", where),
        constraint_load=_positive(data, "constraint_load", where),
        data_lead=_positive(data, "data_lead", where),
        write_gap=_positive(data, "write_gap", where),
        leakage_hold=_positive(data, "leakage_hold", where),
        pulse_shortest=_positive(data, "pulse_shortest", where),
        pulse_longest=_positive(data, "pulse_longest", where),
        pulse_resolution=_positive(data, "pulse_resolution", where),
        pulse_steps=_positive(data, "pulse_steps", where, int),
        pulse_max_step=_positive(data, "pulse_max_step", where),
    )
    if not found.slew_low_pct < found.delay_pct < found.slew_high_pct < 100:
        raise CharacteriseError(f"{where}: thresholds must lie 0 < slew_low_pct < delay_pct < slew_high_pct < 100")
    if not found.settled_share < found.slew_low_pct / 100:
        raise CharacteriseError(f"{where}: settled_share must lie below the lower slew threshold")
    if not found.energy_check < found.settle:
        raise CharacteriseError(f"{where}: energy_check must lie within settle")
    if not found.energy_settled_share < 1:
        raise CharacteriseError(f"{where}: energy_settled_share must lie below 1")
    if not found.constraint_margin < 0.5:
        raise CharacteriseError(f"{where}: constraint_margin must lie below half the swing")
    if not found.constraint_short < 1:
        raise CharacteriseError(f"{where}: constraint_short must lie below 1")
    if found.constraint_clock_slews[-1] > found.clock_slews[-1]:
        raise CharacteriseError(f"{where}: constraint_clock_slews must end within clock_slews, "
                                f"whose last value is CLK's max_transition")
    if reached(found.pulse_longest - found.pulse_shortest, found.pulse_resolution):
        raise CharacteriseError(f"{where}: pulse_longest must lie more than pulse_resolution above pulse_shortest")
    needed = pulse_runs(found)
    if found.pulse_steps < needed:
        raise CharacteriseError(f"{where}: pulse_steps must be at least {needed}, the two bracket ends and "
                                f"{needed - 2} halvings down to pulse_resolution")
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


def transient_deck(title, cell, corner, netlist, points, settings, start=()):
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
    lines += list(start) + [".control"]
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
                f"meas tran qin_{key} integ i(v{related}) from={start * NS:.9g} to={stop * NS:.9g}",
            ] + supply_measures(key, start, stop, settings)
            points.append(Point(key, sources, loads, stop, measures))
    return points


SUPPLY_MEASURES = ("qdd", "istart", "iend", "icheck", "ilow", "ihigh")
EDGE_MEASURES = ("tin", "tout", "tfirst", "tsecond", "vend", "qin") + SUPPLY_MEASURES


def supply_measures(key, start, stop, settings):
    """Charge from VDD over the window (ns), its current at both ends and before the end, and its extremes."""
    end = stop - settings.max_step
    return [f"meas tran qdd_{key} integ i(vvdd) from={start * NS:.9g} to={stop * NS:.9g}",
            f"meas tran istart_{key} find i(vvdd) at={start * NS:.9g}",
            f"meas tran iend_{key} find i(vvdd) at={end * NS:.9g}",
            f"meas tran icheck_{key} find i(vvdd) at={(end - settings.energy_check) * NS:.9g}",
            f"meas tran ilow_{key} min i(vvdd) from={start * NS:.9g} to={stop * NS:.9g}",
            f"meas tran ihigh_{key} max i(vvdd) from={start * NS:.9g} to={stop * NS:.9g}"]


def switching_energy(get, vdd, start, stop, split, settings, where, key):
    """Energy (J) from VDD over the window beyond the current that the states hold on either side of split.

    The held current is read in the run itself, at the window's start and end, and not taken from the DC
    leakage: behind a degraded high it is a crowbar current of microamps that decays over microseconds,
    which Liberty has no form for and the clocked power bench measures apart."""
    peak = max(abs(get["ilow"]), abs(get["ihigh"]))
    moved = abs(get["iend"] - get["icheck"])
    if moved > settings.energy_settled_share * peak:
        raise CharacteriseError(f"{where}: supply current still moves by {moved * 1e6:.4g} uA over the last "
                                f"{settings.energy_check:g} ns of the window, against a peak of {peak * 1e6:.4g} uA, "
                                f"at point {key}")
    held = -vdd * (get["istart"] * (split - start) + get["iend"] * (stop - split))
    return -get["qdd"] * vdd - held


@dataclass
class EdgeResult:
    """Tables of one transition at one corner, in ns, pJ and pF, rows by slew and columns by load."""
    delay: list
    slew: list
    energy: list
    capacitance: float              # of the related input, at the middle point


def edge_result(values, variant, corner, settings, where, offset=0.0, settled=None, slews=None):
    """The tables of one transition; offset (ns) is how much later than the lead the measured edge starts.

    offset may also be a function of the load. settled (V) is how far from its rail the output may end;
    the default is settled_share of VDD."""
    vdd = corner.vdd
    settled = settings.settled_share * vdd if settled is None else settled
    slews = slews or settings.slews
    rows, columns = len(settings.slews), len(settings.loads)
    delay = [[0.0] * columns for _ in range(rows)]
    slew = [[0.0] * columns for _ in range(rows)]
    energy = [[0.0] * columns for _ in range(rows)]
    for row, column in itertools.product(range(rows), range(columns)):
        key = f"{row}_{column}"
        get = {name: values[f"{name}_{key}"] for name in EDGE_MEASURES}
        rail = vdd if variant.output_edge == "rise" else 0.0
        if abs(get["vend"] - rail) > settled:
            raise CharacteriseError(f"{where}: output at {get['vend']:.4g} V, not settled at its rail, at point {key}")
        delay[row][column] = (get["tout"] - get["tin"]) / NS
        slew[row][column] = (get["tsecond"] - get["tfirst"]) / NS
        if slew[row][column] <= 0:
            raise CharacteriseError(f"{where}: output slew {slew[row][column]:.4g} ns at point {key}")
        shift = offset(settings.loads[column]) if callable(offset) else offset
        start = (settings.lead + shift) * NS
        stop = (settings.stop(slews[row], settings.loads[column]) + shift) * NS
        load = settings.loads[column] * PF * vdd * vdd if variant.output_edge == "rise" else 0.0
        energy[row][column] = (switching_energy(get, vdd, start, stop, get["tout"], settings, where, key)
                               - load) / 1e-12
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
    points: int = None              # transients run, where the job could not know them in advance

    def __post_init__(self):
        if self.points is None:
            self.points = self.job.points


def run_job(job):
    if not isinstance(job, Job):
        return job.run()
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
    if cell.kind == "flipflop":
        return flipflop_jobs(cell, corner, netlist, settings, folder)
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


# FLIP-FLOPS

# Inner nodes of each flip-flop as functions of its inputs and the stored value IQ. They give the .ic of
# each stored state, which a plain .op would put on either value of Q.
INNER_NODES = {
    "ebhv_detff_cfi_1": {
        "clkb": "!CLK",
        "a1": "!CLK & D | CLK & IQ",
        "b1": "!CLK & !D | CLK & !IQ",
        "a2": "CLK & D | !CLK & IQ",
        "b2": "CLK & !D | !CLK & !IQ",
        "x": "!IQ",
        "fb": "IQ",
    },
}
STORED = "IQ"
MARGIN_SHARE = 0.1              # an output within this share of the swing from a rail holds that level


def stored_output(cell):
    """The output that shows the stored value; only the IQ form is characterised."""
    if cell.kind != "flipflop":
        raise CharacteriseError(f"{cell.name}: not a flip-flop")
    if sorted(cell.inputs) != sorted([cell.clock, cell.next_state]):
        raise CharacteriseError(f"{cell.name}: a flip-flop with inputs besides {cell.clock} and {cell.next_state} "
                                "is not characterised yet")
    found = [pin for pin in cell.outputs if cell.function[pin] == STORED]
    if len(found) != 1 or len(cell.outputs) != 1:
        raise CharacteriseError(f"{cell.name}: a flip-flop needs exactly one output, with function {STORED}")
    return found[0]


def stored_states(cell):
    """Every input vector with each stored value, in counting order with IQ as the lowest bit."""
    names = cell.inputs + [STORED]
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def stored_when(cell, state):
    output = stored_output(cell)
    return when({(output if pin == STORED else pin): value for pin, value in state.items()})


def netlist_nodes(netlist, name):
    """Lower-case names of every token in the subcircuit, which covers its nodes."""
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise CharacteriseError(f"{netlist}: netlist not found")
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\b(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    if not match:
        raise CharacteriseError(f"{netlist}: no .subckt {name}")
    return {token.lower() for line in match.group(1).splitlines() if not line.lstrip().startswith("*")
            for token in line.split()}


def inner_levels(cell, netlist, nodes=None):
    """For each state, the level (0 or 1) of every inner node and of the output."""
    nodes = INNER_NODES.get(cell.name) if nodes is None else nodes
    if not nodes:
        raise CharacteriseError(f"{cell.name}: no inner nodes are known for its stored states")
    present = netlist_nodes(netlist, cell.name)
    missing = [node for node in nodes if node.lower() not in present]
    if missing:
        raise CharacteriseError(f"{netlist}: no node {', '.join(missing)} in {cell.name}, "
                                "which the stored states are solved from")
    trees = {node: verilog.parse(text, cell.inputs + [STORED], f"{cell.name}: node {node}")
             for node, text in nodes.items()}
    output = stored_output(cell)
    return [{**{node: verilog.evaluate(tree, state) for node, tree in trees.items()}, output: state[STORED]}
            for state in stored_states(cell)]


# Every flip-flop transient starts its stored state from .ic, which pins those nodes while the first
# operating point is solved. From a .nodeset alone it failed at -40 C and fell back to a pseudo-transient.
# A degraded high then starts at the rail, because its pass device is off above VDD less a threshold.
def initial_conditions(prefix, levels, outputs, vdd, suffix=""):
    parts = [f"v({pin.lower()}{suffix})={level * vdd:g}" if pin in outputs
             else f"v({prefix}.{pin.lower()})={level * vdd:g}" for pin, level in levels.items()]
    return [".ic " + " ".join(parts)]


def stored_leakage_deck(title, cell, corner, netlist, nodes=None, settings=None, numbers=None):
    """A copy of the cell for each stored state, held with its inputs still for leakage_hold seconds.

    Each copy starts from .ic at the logic levels of its state, as if just clocked in. A plain .op of
    this loop lands on either value of Q, and in 8 of 48 states even a release of clamps by a DC sweep
    either lost the starting point or the state. A degraded node creeps by subthreshold conduction
    over seconds (a2 of ebhv_detff_cfi_1 with Q = 1 and D = 0 fell from 3.0 V at 1 ms to 2.33 V at
    1 s and 2.32 V at 10 s at typ 27 C), so the hold lasts leakage_hold seconds and the power is read
    at its end. Nothing checks that the power has settled: at -40 C a node started at its rail is
    still moving after 10 s (design review R5-1).
    """
    settings = settings or globals()["settings"]()
    states = stored_states(cell)
    levels = inner_levels(cell, netlist, nodes)
    numbers = list(range(len(states))) if numbers is None else list(numbers)
    lines = header(title, corner, netlist, LEAKAGE_OPTIONS)
    for number in numbers:
        state, level = states[number], levels[number]
        ports = " ".join(f"{pin.lower()}_{number}" for pin in cell.pins)
        lines += [f"x{number} {ports} {cell.name}",
                  f"vvdd_{number} vdd_{number} 0 {corner.vdd:g}",
                  f"vvss_{number} vss_{number} 0 0"]
        lines += [f"v{pin.lower()}_{number} {pin.lower()}_{number} 0 {state[pin] * corner.vdd:g}"
                  for pin in cell.inputs]
        lines += initial_conditions(f"x{number}", level, cell.outputs, corner.vdd, f"_{number}")
    hold = settings.leakage_hold
    lines += [".control", f"tran {hold / 1e9:g} {hold:g} 0 {hold / 100:g}", "let end = length(time) - 1"]
    for number in numbers:
        power = f"-v(vdd_{number})*i(vvdd_{number}) - v(vss_{number})*i(vvss_{number})" + "".join(
            f" - v({pin.lower()}_{number})*i(v{pin.lower()}_{number})" for pin in cell.inputs)
        lines += [f"let power_{number} = {power}", f"let leak_{number} = power_{number}[end]",
                  f"print leak_{number}"]
        for pin in cell.outputs:
            lines += [f"let level_{pin.lower()}_{number} = v({pin.lower()}_{number})[end]",
                      f"print level_{pin.lower()}_{number}"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def stored_leakage_of(cell, corner, values, where):
    """Power of each stored state in pW, after checking that Q solved to the stored value."""
    output = stored_output(cell)
    found = []
    for number, state in enumerate(stored_states(cell)):
        level = values[f"level_{output.lower()}_{number}"]
        expected = state[STORED] * corner.vdd
        if abs(level - expected) > MARGIN_SHARE * corner.vdd:
            raise CharacteriseError(f"{where}: {output} solved to {level:.4g} V in state {stored_when(cell, state)}, "
                                    f"which stores {expected:g} V")
        power = values[f"leak_{number}"] / 1e-12
        if power < -LEAKAGE_RESOLUTION:
            raise CharacteriseError(f"{where}: negative leakage {power:.4g} pW in state {stored_when(cell, state)}")
        found.append((state, power if power >= LEAKAGE_RESOLUTION else 0.0))
    return found


# CLOCK TO Q

@dataclass(frozen=True)
class ClockArc:
    clock_edge: str                 # rise or fall
    output_edge: str

    def start(self):
        """Clock, data and stored value before anything moves; D takes the new value before the edge."""
        clock = 0 if self.clock_edge == "rise" else 1
        new = 1 if self.output_edge == "rise" else 0
        return clock, 1 - new, 1 - new

    def name(self, cell):
        return f"{cell.clock}-{stored_output(cell)}-{self.clock_edge}_{stored_output(cell)}{self.output_edge}"


CLOCK_ARCS = [ClockArc(clock_edge, output_edge) for clock_edge in ("rise", "fall") for output_edge in ("rise", "fall")]
CLOCK_MEASURES = EDGE_MEASURES + ("qdata", "vfrom")


def write_ramp(settings):
    """Ramp of the clock edge that writes the old value, and of every D move: the middle slew."""
    return settings.slews[settings.middle()[0]] / settings.ramp_share


def write_gap(settings, load):
    """From the edge that writes the old value to the D move: long enough for Q to settle on its load."""
    return settings.write_gap + settings.settle_per_pf * load


def data_offset(settings, load):
    """Time from the lead to the measured clock ramp: the edge that writes the old value, its gap, the D
    ramp, then data_lead."""
    return 2 * write_ramp(settings) + write_gap(settings, load) + settings.data_lead


def clock_points(cell, arc, corner, settings):
    """The 5 x 5 points of one clock arc: clock slew by Q load, D moved to its new value well before."""
    vdd = corner.vdd
    output = stored_output(cell)
    low, high = settings.slew_low_pct / 100 * vdd, settings.slew_high_pct / 100 * vdd
    threshold = settings.delay_pct / 100 * vdd
    clock, data, _ = arc.start()
    ramp_in = write_ramp(settings)
    points = []
    for row, slew in enumerate(settings.clock_slews):
        ramp = slew / settings.ramp_share
        for column, load in enumerate(settings.loads):
            offset = data_offset(settings, load)
            edge = settings.lead + offset
            data_start = settings.lead + ramp_in + write_gap(settings, load)
            stop = settings.stop(slew, load) + offset
            # The run starts with the new value stored and the clock at its other level, and a first edge
            # writes the old value, so that the node behind the pass device starts from the degraded level
            # that a write leaves rather than from the rail of the .ic.
            sources = {
                cell.clock: [(0, (1 - clock) * vdd), (settings.lead, (1 - clock) * vdd),
                             (settings.lead + ramp_in, clock * vdd), (edge, clock * vdd),
                             (edge + ramp, (1 - clock) * vdd), (stop * 10, (1 - clock) * vdd)],
                cell.next_state: [(0, data * vdd), (data_start, data * vdd),
                                  (data_start + ramp_in, (1 - data) * vdd), (stop * 10, (1 - data) * vdd)],
            }
            key = f"{row}_{column}"
            out_first, out_second = (low, high) if arc.output_edge == "rise" else (high, low)
            pin, related, data_pin = output.lower(), cell.clock.lower(), cell.next_state.lower()
            measures = [
                f"meas tran tin_{key} when v({related})={threshold:.6g} {arc.clock_edge}=1",
                f"meas tran tout_{key} when v({pin})={threshold:.6g} {arc.output_edge}=1",
                f"meas tran tfirst_{key} when v({pin})={out_first:.6g} {arc.output_edge}=1",
                f"meas tran tsecond_{key} when v({pin})={out_second:.6g} {arc.output_edge}=1",
                f"meas tran vend_{key} find v({pin}) at={(stop - settings.max_step) * NS:.9g}",
                f"meas tran qin_{key} integ i(v{related}) from={edge * NS:.9g} to={stop * NS:.9g}",
                f"meas tran qdata_{key} integ i(v{data_pin}) from={data_start * NS:.9g} to={edge * NS:.9g}",
                f"meas tran vfrom_{key} find v({pin}) at={edge * NS:.9g}",
            ] + supply_measures(key, edge, stop, settings)
            points.append(Point(key, sources, {output: load}, stop, measures))
    return points


# INPUT EDGES THAT LEAVE Q

@dataclass(frozen=True)
class InputEdge:
    """A CLK edge with D equal to Q, or a D edge with CLK held; either leaves the stored value."""
    pin: str                        # clock or data
    edge: str                       # rise or fall of that pin
    clock: int                      # CLK's level while D moves; unused for a clock edge
    stored: int

    def name(self, cell):
        if self.pin == "clock":
            return f"{cell.clock}-{self.edge}_{stored_output(cell)}{self.stored}"
        return f"{cell.next_state}-{self.edge}_{cell.clock}{self.clock}_{stored_output(cell)}{self.stored}"

    def start(self):
        """Levels of CLK and D at the start; a first move of the pin writes the level the measured edge leaves."""
        first = 1 if self.edge == "rise" else 0
        if self.pin == "clock":
            return first, self.stored
        return self.clock, first


INPUT_EDGES = ([InputEdge("clock", edge, 0, stored) for stored in (0, 1) for edge in ("rise", "fall")]
               + [InputEdge("data", edge, clock, stored)
                  for clock in (0, 1) for stored in (0, 1) for edge in ("rise", "fall")])
INPUT_EDGE_MEASURES = ("tin", "vfrom", "vend") + SUPPLY_MEASURES


def input_edge_window(settings, slew):
    """Start of the measured edge and end of its window (ns): after the first move, its gap on the least load."""
    load = settings.loads[0]
    moment = settings.lead + write_ramp(settings) + write_gap(settings, load)
    return moment, moment - settings.lead + settings.stop(slew, load)


def input_edge_points(cell, edge, corner, settings):
    """One point a slew of the moving pin (clock_slews for CLK, constraint_slews for D), Q on the least load."""
    vdd = corner.vdd
    output = stored_output(cell)
    threshold = settings.delay_pct / 100 * vdd
    moving = cell.clock if edge.pin == "clock" else cell.next_state
    slews = settings.clock_slews if edge.pin == "clock" else settings.constraint_slews
    clock, data = edge.start()
    start_level = clock if edge.pin == "clock" else data
    load = settings.loads[0]
    ramp_in = write_ramp(settings)
    points = []
    for row, slew in enumerate(slews):
        ramp = slew / settings.ramp_share
        moment, stop = input_edge_window(settings, slew)
        sources = {
            moving: [(0, start_level * vdd), (settings.lead, start_level * vdd),
                     (settings.lead + ramp_in, (1 - start_level) * vdd), (moment, (1 - start_level) * vdd),
                     (moment + ramp, start_level * vdd), (stop * 10, start_level * vdd)]}
        held = cell.next_state if edge.pin == "clock" else cell.clock
        level = data if edge.pin == "clock" else clock
        sources[held] = [(0, level * vdd), (stop * 10, level * vdd)]
        key = f"{row}_0"
        measures = [
            f"meas tran tin_{key} when v({moving.lower()})={threshold:.6g} {edge.edge}=1",
            f"meas tran vfrom_{key} find v({output.lower()}) at={moment * NS:.9g}",
            f"meas tran vend_{key} find v({output.lower()}) at={(stop - settings.max_step) * NS:.9g}",
        ] + supply_measures(key, moment, stop, settings)
        points.append(Point(key, sources, {output: load}, stop, measures))
    return points


def input_edge_energy(cell, edge, corner, settings, values, where):
    """Energy (pJ) of each point of one input edge, after checking that Q held its value throughout."""
    vdd = corner.vdd
    slews = settings.clock_slews if edge.pin == "clock" else settings.constraint_slews
    found = []
    for row, slew in enumerate(slews):
        key = f"{row}_0"
        moment, stop = input_edge_window(settings, slew)
        get = {name: values[f"{name}_{key}"] for name in INPUT_EDGE_MEASURES}
        for instant in ("vfrom", "vend"):
            if abs(get[instant] - edge.stored * vdd) > MARGIN_SHARE * vdd:
                raise CharacteriseError(f"{where}: {stored_output(cell)} at {get[instant]:.4g} V, not at the "
                                        f"stored {edge.stored * vdd:g} V, at point {key}")
        found.append(switching_energy(get, vdd, moment * NS, stop * NS, get["tin"], settings, where, key) / 1e-12)
    return found


# SETUP AND HOLD

@dataclass(frozen=True)
class Constraint:
    kind: str                       # setup or hold
    clock_edge: str                 # rise or fall
    data_edge: str                  # the D transition that the table is for

    @property
    def timing_type(self):
        return f"{self.kind}_{'rising' if self.clock_edge == 'rise' else 'falling'}"

    @property
    def table(self):
        return f"{self.data_edge}_constraint"

    @property
    def name(self):
        return f"{self.timing_type}_D{self.data_edge}"

    def start(self):
        """Clock, data and stored value before anything moves, and the value Q must end on to pass.

        Setup passes when Q takes the new D; hold passes when Q takes the D from before the late move.
        Q starts on the other value, so that passing always takes a write."""
        clock = 0 if self.clock_edge == "rise" else 1
        data = 0 if self.data_edge == "rise" else 1
        target = 1 - data if self.kind == "setup" else data
        return clock, data, 1 - target, target


CONSTRAINTS = [Constraint(kind, clock_edge, data_edge)
               for kind in ("setup", "hold") for clock_edge in ("rise", "fall") for data_edge in ("rise", "fall")]


def constraint_times(constraint, value, data_slew, clock_slew, settings):
    """Clock 50 %, data 50 % and judging time (ns) of one run; value is the setup or hold time.

    The measured edge follows the edge that writes the old value, its gap and, for hold, the early move of D
    to the value that must be kept. A setup run keeps its edge where the reference run has it, because
    clock to Q still drifts with the time since the write, and a push-out must not include that drift."""
    data_ramp, clock_ramp = data_slew / settings.ramp_share, clock_slew / settings.ramp_share
    ready = settings.lead + write_ramp(settings) + write_gap(settings, settings.constraint_load)
    if constraint.kind == "hold":
        ready += write_ramp(settings) + settings.data_lead
    shift = -value if constraint.kind == "setup" else value
    room = data_ramp / 2 + max(value, settings.constraint_far) if constraint.kind == "setup" else data_ramp / 2 - shift
    clock_half = ready + max(clock_ramp / 2, room)
    data_half = clock_half + shift
    judged = max(clock_half, data_half + data_ramp / 2) + settings.constraint_check
    return clock_half, data_half, judged


def constraint_sources(constraint, value, data_slew, clock_slew, settings, vdd):
    """PWL pairs of CLK and D for one run, and its clock 50 % and judging time (ns).

    CLK starts at its level after the measured edge and a first edge writes the old value, so that the
    node behind the pass device starts from the level that a write leaves rather than from the .ic."""
    clock, data, stored, _ = constraint.start()
    clock_half, data_half, judged = constraint_times(constraint, value, data_slew, clock_slew, settings)
    data_ramp, clock_ramp, ramp_in = (data_slew / settings.ramp_share, clock_slew / settings.ramp_share,
                                      write_ramp(settings))
    stop = (judged + 2 * settings.constraint_max_step) * 10
    written = settings.lead + ramp_in
    clock_pairs = [(0, (1 - clock) * vdd), (settings.lead, (1 - clock) * vdd), (written, clock * vdd),
                   (clock_half - clock_ramp / 2, clock * vdd), (clock_half + clock_ramp / 2, (1 - clock) * vdd),
                   (stop, (1 - clock) * vdd)]
    data_pairs = [(0, stored * vdd)]
    if stored != data:
        early = written + write_gap(settings, settings.constraint_load)
        data_pairs += [(early, stored * vdd), (early + ramp_in, data * vdd)]
    data_pairs += [(data_half - data_ramp / 2, data * vdd), (data_half + data_ramp / 2, (1 - data) * vdd),
                   (stop, (1 - data) * vdd)]
    return clock_pairs, data_pairs, clock_half, judged


def constraint_verdict(delay, reference, level, target, vdd, settings):
    """A run works when Q ends on the target rail and crossed 50 % no later than the push-out allows.

    delay is Q's first 50 % crossing after the clock's 50 %, None when Q never crossed."""
    if delay is None or abs(level - target * vdd) > settings.constraint_margin * vdd:
        return False
    return delay <= (1 + settings.constraint_pushout) * reference


def search(passes, seed, step, steps, where, resolution=0.0):
    """Least passing value of a pass/fail test that passes above some boundary.

    Runs go out from the seed, doubling the step, until one passes and one fails, and then halve that
    bracket until it is no wider than resolution; steps counts every run and bounds them. Returns the
    least passing and the greatest failing value."""
    passing = failing = None
    value = seed
    for _ in range(steps):
        if passing is not None and failing is not None:
            if passing - failing <= resolution:
                break
            value = (passing + failing) / 2
        if passes(value):
            passing = value
        else:
            failing = value
        if passing is None or failing is None:
            value += -step if failing is None else step
            step *= 2
    if passing is None or failing is None:
        outcome = "passed" if failing is None else "failed"
        raise CharacteriseError(f"{where}: undecided, every one of {steps} runs from {seed:.4g} ns {outcome}")
    return passing, failing


def guarded(passing, failing):
    """The Liberty value of a search: one bracket width past the least passing run.

    The boundary lies somewhere in the bracket, so a second simulation with other time points can see the
    least passing run fail; a bracket on the safe side keeps the value working there."""
    if not failing < passing:
        raise CharacteriseError(f"bracket {failing:.4g} to {passing:.4g} ns is not a search result")
    return round(passing + (passing - failing), 7)


def seeds(found, row, column, settings):
    """Seed and first step of a point from the points before it in row order."""
    rows, columns = settings.constraint_slews, settings.constraint_clock_slews

    def middle(key):
        return sum(found[key]) / 2

    if row == 0 and column == 0:
        return settings.constraint_seed, settings.constraint_step
    if row and column:
        seed = middle((row - 1, column)) + middle((row, column - 1)) - middle((row - 1, column - 1))
        change = max(rows[row] - rows[row - 1], columns[column] - columns[column - 1])
    elif column:
        seed, change = middle((row, column - 1)), columns[column] - columns[column - 1]
    else:
        seed, change = middle((row - 1, column)), rows[row] - rows[row - 1]
    return seed, max(settings.constraint_step, settings.constraint_step_share * change)


def search_table(passes, settings, where):
    """Every point of one 3 x 3 table in row order, each seeded from the points before it.

    passes(value, data_slew, clock_slew) runs one trial. Returns {(row, column): (passing, failing)}."""
    rows, columns = settings.constraint_slews, settings.constraint_clock_slews
    found = {}
    for row, column in itertools.product(range(len(rows)), range(len(columns))):
        seed, step = seeds(found, row, column, settings)
        found[row, column] = search(lambda value: passes(value, rows[row], columns[column]), seed, step,
                                    settings.constraint_steps, f"{where} at point {row}_{column}",
                                    settings.constraint_resolution)
    return found


# NGSPICE SESSIONS

class Session:
    """One ngspice process in pipe mode, so that a search can pick each run from the ones before it."""

    MARK = "@@ebhvdetgen-step-done"

    def __init__(self, deck, run_dir, timeout=600):
        self.folder = Path(run_dir)
        self.folder.mkdir(parents=True, exist_ok=True)
        init = kit.file("ihp-sg13g2", "libs.tech/ngspice/.spiceinit").read_text()
        (self.folder / ".spiceinit").write_text("set num_threads=1\n" + init)
        (self.folder / "deck.sp").write_text(deck)
        if shutil.which("ngspice") is None:
            raise spice.SpiceError("ngspice not found on PATH")
        self.timeout = timeout
        self.log = []
        self.lines = queue.Queue()
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, env=env, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def ask(self, commands, may_fail=()):
        """Output of the commands; an ngspice error or an operating point by pseudo-transient fails.

        may_fail names measures whose own error (a level never crossed) the caller reads as an outcome."""
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {self.MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise spice.SpiceError(f"{self.folder}: ngspice has stopped; see ngspice.log") from None
        reply = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty:
                raise spice.SpiceError(f"{self.folder}: ngspice did not answer in {self.timeout} s") from None
            if line is None:
                self.log += reply
                raise spice.SpiceError(f"{self.folder}: ngspice has stopped; see ngspice.log")
            if line.strip() == self.MARK:
                break
            reply.append(line)
        self.log += reply
        text = "".join(reply)
        checked = text
        for name in may_fail:
            checked = re.sub(rf"^\s*Error: measure\s+{re.escape(name)}\s.*$", "", checked, flags=re.M)
        if re.search(r"^\s*(ngspice \d+ -> )?Error", checked, re.M):
            raise spice.SpiceError(f"{self.folder}: ngspice failed; see ngspice.log")
        return spice.converged(text, f"{self.folder}/ngspice.log")

    def close(self):
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            self.process.wait(timeout=self.timeout)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        while True:
            try:
                line = self.lines.get(timeout=1)
            except queue.Empty:
                break
            if line is None:
                break
            self.log.append(line)
        (self.folder / "ngspice.log").write_text("".join(self.log))


def constraint_deck(title, cell, corner, netlist, constraint, settings, nodes=None):
    """The cell, its supplies, the Q load and the .ic of the state before the first clock edge.

    Q starts on the other value, so that the first edge really writes the old one."""
    clock, _, stored, _ = constraint.start()
    state = {cell.clock: 1 - clock, cell.next_state: stored, STORED: 1 - stored}
    return session_deck(title, cell, corner, netlist, state, settings, nodes)


def session_deck(title, cell, corner, netlist, state, settings, nodes=None):
    """The cell with its supplies, the Q load, CLK and D at the levels of state and the .ic of state."""
    levels = inner_levels(cell, netlist, nodes)[stored_states(cell).index(state)]
    output = stored_output(cell)
    lines = header(title, corner, netlist) + [
        f"xdut {' '.join(pin.lower() for pin in cell.pins)} {cell.name}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        f"v{cell.clock.lower()} {cell.clock.lower()} 0 {state[cell.clock] * corner.vdd:g}",
        f"v{cell.next_state.lower()} {cell.next_state.lower()} 0 {state[cell.next_state] * corner.vdd:g}",
        f"c{output.lower()} {output.lower()} 0 {settings.constraint_load * PF:.6g}"]
    lines += initial_conditions("xdut", levels, cell.outputs, corner.vdd)
    return "\n".join(lines + [".end"]) + "\n"


def crossing(reply, name, where):
    """A when-measure's time, or None where ngspice reports that the level was never crossed."""
    if re.search(rf"^\s*meas\S*\s+tran\s+{re.escape(name)}\s.*failed!?\s*$", reply, re.M | re.I):
        return None
    return spice.read_measures(reply, [name], where)[name]


@dataclass
class SearchJob:
    """The searches of one setup or hold table, in one ngspice session."""
    cell: object
    corner: object
    name: str
    deck: str
    folder: Path
    constraint: Constraint
    settings: Settings
    points: int = 0
    references: dict = field(default_factory=dict)

    def simulate(self, session, value, data_slew, clock_slew):
        """Q's 50 % crossing after the clock's 50 % (None if none) and Q at the judging time."""
        settings, vdd = self.settings, self.corner.vdd
        _, _, stored, target = self.constraint.start()
        clock_pairs, data_pairs, clock_half, judged = constraint_sources(
            self.constraint, value, data_slew, clock_slew, settings, vdd)
        step = settings.constraint_max_step
        stop = judged + 2 * step
        output = stored_output(self.cell).lower()
        direction = "rise" if target else "fall"
        reply = session.ask([
            f"alter @v{self.cell.clock.lower()}[pwl] = [ {_pwl(clock_pairs)} ]",
            f"alter @v{self.cell.next_state.lower()}[pwl] = [ {_pwl(data_pairs)} ]",
            f"tran {step * NS:.6g} {stop * NS:.9g} 0 {step * NS:.6g}",
            f"meas tran vstart find v({output}) at={settings.lead / 2 * NS:.9g}",
            f"meas tran vfrom find v({output}) at={(clock_half - clock_slew / settings.ramp_share / 2) * NS:.9g}",
            f"meas tran vjudged find v({output}) at={judged * NS:.9g}",
            f"meas tran tq when v({output})={settings.delay_pct / 100 * vdd:.6g} {direction}=1 "
            f"td={clock_half * NS:.9g}",
            "destroy all"], may_fail=("tq",))
        self.points += 1
        where = f"{self.folder}/ngspice.log"
        values = spice.read_measures(reply, ["vstart", "vfrom", "vjudged"], where)
        for name, level, moment in (("vstart", 1 - stored, "starts"), ("vfrom", stored, "is before the edge")):
            if abs(values[name] - level * vdd) > MARGIN_SHARE * vdd:
                raise CharacteriseError(f"{self.cell.name} {self.name} at {self.corner.name}: Q {moment} at "
                                        f"{values[name]:.4g} V, not at {level * vdd:g} V")
        arrival = crossing(reply, "tq", where)
        delay = None if arrival is None else arrival / NS - clock_half
        return delay, values["vjudged"]

    def reference(self, session, clock_slew):
        """Clock-to-Q with D long settled, one run a CLK slew; it must store."""
        if clock_slew not in self.references:
            data_slew = self.settings.constraint_slews[len(self.settings.constraint_slews) // 2]
            delay, level = self.simulate(session, self.settings.constraint_far, data_slew, clock_slew)
            target = self.constraint.start()[3]
            stored = abs(level - target * self.corner.vdd) <= self.settings.constraint_margin * self.corner.vdd
            if stored and (delay is None or delay <= 0):
                raise CharacteriseError(f"{self.cell.name} {self.name} at {self.corner.name}: Q crosses 50 % "
                                        f"before CLK does at CLK slew {clock_slew:g} ns, so a push-out has no "
                                        f"reference to be measured against")
            if delay is None or not stored:
                raise CharacteriseError(f"{self.cell.name} {self.name} at {self.corner.name}: the reference run "
                                        f"at CLK slew {clock_slew:g} ns does not store")
            self.references[clock_slew] = delay
        return self.references[clock_slew]

    def trial(self, session, value, data_slew, clock_slew):
        reference = self.reference(session, clock_slew)
        delay, level = self.simulate(session, value, data_slew, clock_slew)
        return constraint_verdict(delay, reference, level, self.constraint.start()[3], self.corner.vdd,
                                  self.settings)

    def run(self):
        started = time.monotonic()
        session = Session(self.deck, self.folder)
        try:
            found = search_table(lambda value, data_slew, clock_slew: self.trial(session, value, data_slew, clock_slew),
                                 self.settings, f"{self.cell.name} {self.name} at {self.corner.name}")
        finally:
            session.close()
        values = {}
        for (row, column), (passing, failing) in found.items():
            values[f"passing_{row}_{column}"] = passing
            values[f"failing_{row}_{column}"] = failing
        for number, clock_slew in enumerate(self.settings.constraint_clock_slews):
            values[f"reference_{number}"] = self.references[clock_slew]
        return JobResult(self, values, time.monotonic() - started, self.points)


# MINIMUM PULSE WIDTH

@dataclass(frozen=True)
class Pulse:
    level: str                      # high or low, CLK's level inside the pulse
    value: int                      # the D value that the pulse has to store

    @property
    def name(self):
        return f"min_pulse_width_{self.level}_D{self.value}"

    def start(self):
        """CLK, D and stored value of the .ic: CLK at the pulse level, D at the old value and the new one
        stored, so that the first edge really writes the old value."""
        return (1 if self.level == "high" else 0), 1 - self.value, self.value


PULSES = [Pulse(level, value) for level in ("high", "low") for value in (0, 1)]


def pulse_slews(settings):
    """CLK slews of the pulse searches: every point of the clock-to-Q index, because the least storing
    width of a high pulse peaks inside the range (0.165 ns at 0.5 to 0.7 ns against 0.155 ns at both ends,
    typ_3p30V_27C)."""
    return tuple(settings.clock_slews)


def pulse_slew_text(settings):
    """The pulse searches' CLK slews for a sentence, such as "20, 80, 300, 600 and 1000 ps"."""
    names = [f"{slew * 1000:g}" for slew in pulse_slews(settings)]
    return f"{', '.join(names[:-1])} and {names[-1]} ps" if len(names) > 1 else f"{names[0]} ps"


def pulse_runs(settings):
    """Runs that one search takes: both bracket ends, then halvings down to pulse_resolution."""
    width, runs = settings.pulse_longest - settings.pulse_shortest, 2
    while not reached(width, settings.pulse_resolution):
        width, runs = width / 2, runs + 1
    return runs


def reached(width, resolution):
    # Widths are halved in floating point, so a bracket within a millionth of the resolution counts.
    return width <= resolution * (1 + 1e-6)


def pulse_pairs(begin, width, ramp, base, peak):
    """PWL pairs of one pulse from base to peak and back on straight ramps, its 50 % crossings width apart.

    A pulse no longer than its ramp is a triangle that stops short of peak."""
    end = begin + width + ramp
    if width > ramp:
        return [(begin, base), (begin + ramp, peak), (begin + width, peak), (end, base)]
    rise = (width + ramp) / 2
    return [(begin, base), (begin + rise, base + (peak - base) * rise / ramp), (end, base)]


def pulse_sources(pulse, width, clock_slew, settings, vdd):
    """PWL pairs of CLK and D for one run, with the start of the pulse and the judging time (ns).

    A first edge leaves the pulse level and writes the old value, D then moves to the new value, and
    the pulse follows data_lead after the D ramp, so that nothing but the pulse decides."""
    clock, old, new = pulse.start()
    ramp_in, ramp = write_ramp(settings), clock_slew / settings.ramp_share
    written = settings.lead + ramp_in
    moved = written + write_gap(settings, settings.constraint_load)
    begin = moved + ramp_in + settings.data_lead
    judged = begin + width + ramp + settings.constraint_check
    stop = (judged + 2 * settings.pulse_max_step) * 10
    clock_pairs = ([(0, clock * vdd), (settings.lead, clock * vdd), (written, (1 - clock) * vdd)]
                   + pulse_pairs(begin, width, ramp, (1 - clock) * vdd, clock * vdd)
                   + [(stop, (1 - clock) * vdd)])
    data_pairs = [(0, old * vdd), (moved, old * vdd), (moved + ramp_in, new * vdd), (stop, new * vdd)]
    return clock_pairs, data_pairs, begin, judged


def bisect(stores, shortest, longest, steps, resolution, where):
    """Least storing width between a shortest width and a longest one that must store.

    Returns the least storing and the greatest failing width, or the shortest width and None where that
    already stores. Every run counts against steps, and a bracket still wider than resolution after steps
    runs fails."""
    if steps < 2:
        raise CharacteriseError(f"{where}: {steps} runs cannot try both ends of the bracket")
    if not stores(longest):
        raise CharacteriseError(f"{where}: no bracket, the longest pulse of {longest:g} ns does not store")
    if stores(shortest):
        return shortest, None
    storing, failing, runs = longest, shortest, 2
    while not reached(storing - failing, resolution):
        if runs == steps:
            raise CharacteriseError(f"{where}: bracket {failing:.4g} to {storing:.4g} ns still wider than "
                                    f"{resolution:g} ns after {steps} runs")
        width = (storing + failing) / 2
        runs += 1
        if stores(width):
            storing = width
        else:
            failing = width
    return storing, failing


def pulse_width(brackets, where):
    """The Liberty value: the largest least storing width of the cases, because every case must store.

    brackets holds (storing, failing) of each case, failing None where the shortest pulse already stored.
    Such a case cannot set the value, so a level where every case stored at the shortest pulse has no
    bracket at all and fails. The value is rounded up to 1 fs."""
    if not brackets:
        raise CharacteriseError(f"{where}: no pulse search")
    for storing, failing in brackets:
        if failing is not None and not failing < storing:
            raise CharacteriseError(f"{where}: bracket {failing:.4g} to {storing:.4g} ns is not a search result")
    if all(failing is None for _, failing in brackets):
        raise CharacteriseError(f"{where}: every case stored at the shortest pulse, so no search saw the bit lost")
    return max(math.ceil(round(storing * 1e6, 3)) / 1e6 for storing, _ in brackets)


@dataclass
class PulseJob:
    """The searches of one pulse level and D value at both CLK slews, in one ngspice session."""
    cell: object
    corner: object
    name: str
    deck: str
    folder: Path
    pulse: Pulse
    settings: Settings
    points: int = 0

    def stores(self, session, width, clock_slew):
        """Whether Q ends at the new value after one pulse, once the first edge has written the old one."""
        settings, vdd = self.settings, self.corner.vdd
        _, old, new = self.pulse.start()
        clock_pairs, data_pairs, begin, judged = pulse_sources(self.pulse, width, clock_slew, settings, vdd)
        step = settings.pulse_max_step
        output = stored_output(self.cell).lower()
        reply = session.ask([
            f"alter @v{self.cell.clock.lower()}[pwl] = [ {_pwl(clock_pairs)} ]",
            f"alter @v{self.cell.next_state.lower()}[pwl] = [ {_pwl(data_pairs)} ]",
            f"tran {step * NS:.6g} {(judged + 2 * step) * NS:.9g} 0 {step * NS:.6g}",
            f"meas tran vstart find v({output}) at={settings.lead / 2 * NS:.9g}",
            f"meas tran vfrom find v({output}) at={begin * NS:.9g}",
            f"meas tran vjudged find v({output}) at={judged * NS:.9g}",
            "destroy all"])
        self.points += 1
        values = spice.read_measures(reply, ["vstart", "vfrom", "vjudged"], f"{self.folder}/ngspice.log")
        for name, level, moment in (("vstart", new, "starts"), ("vfrom", old, "is before the pulse")):
            if abs(values[name] - level * vdd) > MARGIN_SHARE * vdd:
                raise CharacteriseError(f"{self.cell.name} {self.name} at {self.corner.name}: Q {moment} at "
                                        f"{values[name]:.4g} V, not at {level * vdd:g} V")
        return abs(values["vjudged"] - new * vdd) <= settings.constraint_margin * vdd

    def run(self):
        started = time.monotonic()
        settings = self.settings
        session = Session(self.deck, self.folder)
        values = {}
        try:
            for number, clock_slew in enumerate(pulse_slews(settings)):
                where = f"{self.cell.name} {self.name} at {self.corner.name} at CLK slew {clock_slew:g} ns"
                storing, failing = bisect(lambda width: self.stores(session, width, clock_slew),
                                          settings.pulse_shortest, settings.pulse_longest, settings.pulse_steps,
                                          settings.pulse_resolution, where)
                values[f"storing_{number}"] = storing
                if failing is not None:
                    values[f"failing_{number}"] = failing
        finally:
            session.close()
        return JobResult(self, values, time.monotonic() - started, self.points)


def pulse_job(cell, corner, netlist, pulse, settings, folder, nodes=None):
    clock, old, new = pulse.start()
    state = {cell.clock: clock, cell.next_state: old, STORED: new}
    deck = session_deck(f"{cell.name} {pulse.name}", cell, corner, netlist, state, settings, nodes)
    return PulseJob(cell, corner, pulse.name, deck, folder / pulse.name, pulse, settings)


def flipflop_jobs(cell, corner, netlist, settings, folder, nodes=None):
    states = stored_states(cell)
    jobs = []
    for number in range(len(states)):
        deck = stored_leakage_deck(f"{cell.name} stored-state leakage", cell, corner, netlist, nodes, settings,
                                   [number])
        measures = [f"leak_{number}"] + [f"level_{pin.lower()}_{number}" for pin in cell.outputs]
        jobs.append(Job(cell.name, corner.name, f"leakage_{number}", deck, measures,
                        folder / f"leakage_{number}", 1))
    for arc in CLOCK_ARCS:
        clock, data, stored = arc.start()
        state = {cell.clock: 1 - clock, cell.next_state: data, STORED: 1 - stored}
        levels = inner_levels(cell, netlist, nodes)[states.index(state)]
        points = clock_points(cell, arc, corner, settings)
        deck = transient_deck(f"{cell.name} {arc.name(cell)}", cell, corner, netlist, points, settings,
                              initial_conditions("xdut", levels, cell.outputs, corner.vdd))
        measures = [f"{measure}_{point.key}" for point in points for measure in CLOCK_MEASURES]
        jobs.append(Job(cell.name, corner.name, arc.name(cell), deck, measures, folder / arc.name(cell), len(points)))
    for edge in INPUT_EDGES:
        clock, data = edge.start()
        state = {cell.clock: clock, cell.next_state: data, STORED: edge.stored}
        levels = inner_levels(cell, netlist, nodes)[states.index(state)]
        points = input_edge_points(cell, edge, corner, settings)
        deck = transient_deck(f"{cell.name} {edge.name(cell)}", cell, corner, netlist, points, settings,
                              initial_conditions("xdut", levels, cell.outputs, corner.vdd))
        measures = [f"{measure}_{point.key}" for point in points for measure in INPUT_EDGE_MEASURES]
        jobs.append(Job(cell.name, corner.name, edge.name(cell), deck, measures, folder / edge.name(cell), len(points)))
    for constraint in CONSTRAINTS:
        deck = constraint_deck(f"{cell.name} {constraint.name}", cell, corner, netlist, constraint, settings, nodes)
        jobs.append(SearchJob(cell, corner, constraint.name, deck, folder / constraint.name, constraint, settings))
    jobs += [pulse_job(cell, corner, netlist, pulse, settings, folder, nodes) for pulse in PULSES]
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


def _table(template, settings, values, slews=None):
    return liberty.Table(template, list(slews or settings.slews), list(settings.loads), values)


def _constraint_table(settings, values):
    return liberty.Table(CONSTRAINT_TEMPLATE, list(settings.constraint_slews), list(settings.constraint_clock_slews),
                         values)


def restored_limit(path=ROOT / "signoff" / "ebhv.limits.toml"):
    """The specification's bound (V) on an inverter output behind a degraded high (row weak_high_restored)."""
    rows = [row for row in read_toml(path, CharacteriseError, "limits").get("spec", [])
            if row.get("name") == "weak_high_restored"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)) or rows[0]["max"] <= 0:
        raise CharacteriseError(f"{path}: no single row weak_high_restored with a positive max")
    return float(rows[0]["max"])


def input_powers(cell, corner, settings, by_name, where):
    """internal_power of CLK for edges with D equal to Q, one group a stored value, and of D at each CLK level.

    The energy of a D edge depends little on Q, so each entry is the larger of the two stored values."""
    energy = {}
    for edge in INPUT_EDGES:
        name = edge.name(cell)
        if name not in by_name:
            raise CharacteriseError(f"{where}: no run of {name}")
        energy[edge] = input_edge_energy(cell, edge, corner, settings, by_name[name], f"{where} {name}")
    output, data = stored_output(cell), cell.next_state

    clock_powers = []
    for stored in (0, 1):
        tables = {f"{edge}_power": liberty.Table(CLOCK_PIN_TEMPLATE, list(settings.clock_slews), None,
                                                 [energy[InputEdge("clock", edge, 0, stored)]])
                  for edge in ("rise", "fall")}
        condition = f"{data}&{output}" if stored else f"!{data}&!{output}"
        clock_powers.append(liberty.Power("", tables, when=condition))

    data_powers = []
    for clock in (0, 1):
        tables = {}
        for edge in ("rise", "fall"):
            first, second = (energy[InputEdge("data", edge, clock, stored)] for stored in (0, 1))
            tables[f"{edge}_power"] = liberty.Table(DATA_PIN_TEMPLATE, list(settings.constraint_slews), None,
                                                    [[max(a, b) for a, b in zip(first, second)]])
        data_powers.append(liberty.Power("", tables, when=cell.clock if clock else f"!{cell.clock}"))
    return clock_powers, data_powers


def flipflop_view(cell, corner, area, settings, by_name, where):
    """The Liberty cell of a double-edge flip-flop.

    The energy from CLK to Q has a group for each clock edge, told apart by CLK's level while Q moves
    (when CLK after a rising edge, !CLK after a falling one), because the falling edge draws about
    twice the rising one."""
    output = stored_output(cell)
    leakage = {}
    for number in range(len(stored_states(cell))):
        if f"leakage_{number}" not in by_name:
            raise CharacteriseError(f"{where}: no leakage run of state {number}")
        leakage.update(by_name[f"leakage_{number}"])
    states = stored_leakage_of(cell, corner, leakage, where)
    middle = "_".join(str(n) for n in settings.middle())

    edges, clock_charge, data_charge = {}, {}, {}
    # Q sits behind the degraded high at x, so it may end as far from its rail as the specification allows
    settled = max(settings.settled_share * corner.vdd, restored_limit())
    for arc in CLOCK_ARCS:
        name = arc.name(cell)
        if name not in by_name:
            raise CharacteriseError(f"{where}: no run of {name}")
        values = by_name[name]
        clock, data, stored = arc.start()
        for key in (f"{row}_{column}" for row in range(len(settings.slews)) for column in range(len(settings.loads))):
            if abs(values[f"vfrom_{key}"] - stored * corner.vdd) > MARGIN_SHARE * corner.vdd:
                raise CharacteriseError(f"{where} {name}: {output} at {values[f'vfrom_{key}']:.4g} V before the "
                                        f"clock edge, not at the stored {stored * corner.vdd:g} V, at point {key}")
        edges[arc] = edge_result(values, Variant(arc.clock_edge, arc.output_edge, ()), corner, settings,
                                 f"{where} {name}", lambda load: data_offset(settings, load),
                                 settled, settings.clock_slews)
        clock_charge.setdefault(arc.clock_edge, []).append(edges[arc].capacitance)
        charge = values[f"qdata_{middle}"]
        capacitance = (-charge if arc.output_edge == "rise" else charge) / corner.vdd / PF
        if capacitance <= 0:
            raise CharacteriseError(f"{where} {name}: {cell.next_state} charge {charge:.4g} C has the wrong sign")
        data_charge.setdefault(arc.output_edge, []).append(capacitance)

    pins = {
        cell.clock: liberty.Pin(cell.clock, "input", clock=True, max_transition=settings.clock_slews[-1],
                                rise_capacitance=max(clock_charge["rise"]), fall_capacitance=max(clock_charge["fall"])),
        cell.next_state: liberty.Pin(cell.next_state, "input", max_transition=settings.constraint_slews[-1],
                                     rise_capacitance=max(data_charge["rise"]),
                                     fall_capacitance=max(data_charge["fall"])),
        output: liberty.Pin(output, "output", function=cell.function[output], max_capacitance=settings.loads[-1]),
    }
    for pin in (cell.clock, cell.next_state):
        pins[pin].capacitance = (pins[pin].rise_capacitance + pins[pin].fall_capacitance) / 2

    pins[cell.clock].power, pins[cell.next_state].power = input_powers(cell, corner, settings, by_name, where)

    for clock_edge, timing_type in (("rise", "rising_edge"), ("fall", "falling_edge")):
        rise, fall = edges[ClockArc(clock_edge, "rise")], edges[ClockArc(clock_edge, "fall")]
        tables = {"cell_rise": rise.delay, "cell_fall": fall.delay,
                  "rise_transition": rise.slew, "fall_transition": fall.slew}
        pins[output].timing.append(liberty.Timing(
            cell.clock, timing_type,
            {k: _table(CLOCK_DELAY_TEMPLATE, settings, v, settings.clock_slews) for k, v in tables.items()}))

    for clock_edge, condition in (("rise", cell.clock), ("fall", f"!{cell.clock}")):
        pins[output].power.append(liberty.Power(cell.clock, {
            f"{output_edge}_power": _table(CLOCK_ENERGY_TEMPLATE, settings,
                                           edges[ClockArc(clock_edge, output_edge)].energy, settings.clock_slews)
            for output_edge in ("rise", "fall")}, when=condition))

    rows, columns = len(settings.constraint_slews), len(settings.constraint_clock_slews)
    for kind in ("setup", "hold"):
        for clock_edge in ("rise", "fall"):
            tables = {}
            for data_edge in ("rise", "fall"):
                constraint = Constraint(kind, clock_edge, data_edge)
                if constraint.name not in by_name:
                    raise CharacteriseError(f"{where}: no search of {constraint.name}")
                values = by_name[constraint.name]
                found = [[guarded(values[f"passing_{row}_{column}"], values[f"failing_{row}_{column}"])
                          for column in range(columns)] for row in range(rows)]
                tables[constraint.table] = _constraint_table(settings, found)
            pins[cell.next_state].timing.append(liberty.Timing(cell.clock, constraint.timing_type, tables))

    for level in ("high", "low"):
        brackets = []
        for pulse in (pulse for pulse in PULSES if pulse.level == level):
            if pulse.name not in by_name:
                raise CharacteriseError(f"{where}: no search of {pulse.name}")
            values = by_name[pulse.name]
            for number in range(len(pulse_slews(settings))):
                if f"storing_{number}" not in values:
                    raise CharacteriseError(f"{where} {pulse.name}: no least storing width at CLK slew "
                                            f"{pulse_slews(settings)[number]:g} ns")
                brackets.append((values[f"storing_{number}"], values.get(f"failing_{number}")))
        setattr(pins[cell.clock], f"min_pulse_width_{level}",
                pulse_width(brackets, f"{where} min_pulse_width_{level}"))

    values = [power for _, power in states]
    return liberty.Cell(
        cell.name, area, sum(values) / len(values),
        states=[(stored_when(cell, state), power) for state, power in states],
        pins=[pins[pin] for pin in cell.inputs + cell.outputs],
        ff={"next_state": cell.next_state, "clocked_on": cell.clock, "clocked_on_also": f"!{cell.clock}"},
        dont_use=cell.dont_use)


def cell_view(cell, corner, area, settings, results):
    """The Liberty cell of one corner from the job results of that cell and corner."""
    by_name = {result.job.name: result.values for result in results}
    where = f"{cell.name} at {corner.name}"
    if cell.kind == "flipflop":
        return flipflop_view(cell, corner, area, settings, by_name, where)
    if "leakage" not in by_name:
        raise CharacteriseError(f"{where}: no leakage run")
    states = leakage_of(cell, corner, by_name["leakage"], where)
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
            result = edge_result(by_name[name], variant, corner, settings, f"{where} {name}")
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
        pins=[pins[pin] for pin in cell.inputs + cell.outputs], dont_use=cell.dont_use)


def templates(settings):
    return {
        DELAY_TEMPLATE: ("input_net_transition", "total_output_net_capacitance",
                         list(settings.slews), list(settings.loads), "lu_table_template"),
        ENERGY_TEMPLATE: ("input_transition_time", "total_output_net_capacitance",
                          list(settings.slews), list(settings.loads), "power_lut_template"),
        CLOCK_DELAY_TEMPLATE: ("input_net_transition", "total_output_net_capacitance",
                               list(settings.clock_slews), list(settings.loads), "lu_table_template"),
        CLOCK_ENERGY_TEMPLATE: ("input_transition_time", "total_output_net_capacitance",
                                list(settings.clock_slews), list(settings.loads), "power_lut_template"),
        CONSTRAINT_TEMPLATE: ("constrained_pin_transition", "related_pin_transition",
                              list(settings.constraint_slews), list(settings.constraint_clock_slews),
                              "lu_table_template"),
        CLOCK_PIN_TEMPLATE: ("input_transition_time", None, list(settings.clock_slews), None, "power_lut_template"),
        DATA_PIN_TEMPLATE: ("input_transition_time", None, list(settings.constraint_slews), None,
                            "power_lut_template"),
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


def widest_bracket(results):
    """The widest bracket (ns) of the setup and hold searches among results, with its table and point."""
    found = []
    for result in results:
        for key, passing in result.values.items():
            if key.startswith("passing_"):
                point = key[len("passing_"):]
                found.append((passing - result.values[f"failing_{point}"], _name(result.job), point))
    return max(found) if found else None


def _name(item):
    """A job names its cell and corner by string, a search job by the objects themselves."""
    return getattr(item, "name", item)


def characterise(out_dir=ROOT / "build", table=celltable.TABLE, corners=None, log=print, netlists=None, workers=None):
    """Every cell of the table at every corner; a library always holds the whole family.

    netlists names a stand-in netlist for a cell that has no layout yet; every other cell is extracted."""
    rules_settings = settings()
    corners = corners or spice.corners()
    cells = celltable.load(table)
    out_dir = Path(out_dir)
    stand_ins = {name: Path(path) for name, path in (netlists or {}).items()}
    unknown = [name for name in stand_ins if name not in cells]
    if unknown:
        raise CharacteriseError(f"stand-in netlist for {', '.join(unknown)}, which the cell table does not hold")
    netlists = extract([name for name in cells if name not in stand_ins]) if len(stand_ins) < len(cells) else {}
    netlists.update(stand_ins)
    areas = {name: lef_area(out_dir / "lef" / f"{name}.lef", name) for name in cells}

    jobs = []
    for name, cell in cells.items():
        shutil.rmtree(out_dir / "char" / name, ignore_errors=True)
        for corner in corners:
            jobs += cell_jobs(cell, corner, netlists[name], rules_settings, out_dir / "char" / name / corner.name)
    started = time.monotonic()
    results = run_jobs(jobs, workers)
    wall = time.monotonic() - started

    libraries, times, lines = [], [], []
    for corner in corners:
        mine = [r for r in results if _name(r.job.corner) == corner.name]
        views = [cell_view(cell, corner, areas[name], rules_settings, [r for r in mine if _name(r.job.cell) == name])
                 for name, cell in cells.items()]
        libraries.append(liberty.Library(f"ebhv_{corner.name}", corner,
                                         {"delay_pct": rules_settings.delay_pct,
                                          "slew_low_pct": rules_settings.slew_low_pct,
                                          "slew_high_pct": rules_settings.slew_high_pct},
                                         templates(rules_settings), views))
        times.append(CornerTime(corner.name, sum(r.points for r in mine), sum(r.seconds for r in mine)))
        lines.append(f"{corner.name}: {times[-1].points} points, {times[-1].seconds:.1f} s of ngspice")
        widest = widest_bracket(mine)
        if widest:
            lines.append(f"{corner.name}: widest setup or hold bracket {widest[0] * 1000:.2f} ps "
                         f"({widest[1]} {widest[2]})")
        for view in views:
            for pin in view.pins:
                if pin.min_pulse_width_high is not None:
                    lines.append(f"{corner.name}: {view.name} min_pulse_width_high {pin.min_pulse_width_high:g} ns, "
                                 f"min_pulse_width_low {pin.min_pulse_width_low:g} ns")
        unbracketed = [f"{_name(r.job.cell)} {r.job.name} at CLK slew {slew:g} ns" for r in mine
                       if isinstance(r.job, PulseJob)
                       for number, slew in enumerate(pulse_slews(rules_settings))
                       if f"failing_{number}" not in r.values]
        if unbracketed:
            lines.append(f"{corner.name}: stored at the shortest pulse: {', '.join(unbracketed)}")
    lines.append(f"{len(jobs)} ngspice runs on {cores()} cores in {wall:.1f} s")
    for line in lines:
        log(line)

    liberty.write_corners(libraries, corners, out_dir / "lib")
    write_atomic(out_dir / "char" / "characterise.log", "\n".join(lines) + "\n")
    write_atomic(out_dir / "char" / "corners.tsv",
                 "".join(f"{t.corner}\t{t.points}\t{t.seconds:.1f}\n" for t in times))
    return libraries, times
