import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import celltable, characterise, kit, liberty, spice
from .build import run_name
from .lef import write_atomic
from .rules import ROOT

CELL = "ebhv_detff_cfi_1"
CLOCK, DATA, OUTPUT = "CLK", "D", "Q"
BENCH = ROOT / "benches" / "detff_constraint.sp"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIB_DIR = ROOT / "lib"
OUT = ROOT / "build" / "constcheck"
VARIABLES = ("constrained_pin_transition", "related_pin_transition")
MEASURES = ("q_before", "q_cross", "q_judged")
CASES = ("reference", "value", "short")
NS = 1e-9
PF = 1e-12


class ConstcheckError(Exception):
    pass


# TABLES

@dataclass(frozen=True)
class Table:
    kind: str                       # setup or hold
    clock_edge: str                 # rise or fall of CLK
    data_edge: str                  # the D transition of the table

    @property
    def timing_type(self):
        return f"{self.kind}_{'rising' if self.clock_edge == 'rise' else 'falling'}"

    @property
    def group(self):
        return f"{self.data_edge}_constraint"

    @property
    def name(self):
        return f"{self.timing_type}_{self.group}"

    def levels(self):
        """CLK's level at the start, D's three levels (start, after the early move, after the last move) and
        the target of Q. The first CLK edge writes the opposite of the target."""
        clock = 1 if self.clock_edge == "rise" else 0
        moved = 1 if self.data_edge == "rise" else 0
        if self.kind == "setup":
            return clock, (1 - moved, 1 - moved, moved), moved
        return clock, (moved, 1 - moved, moved), 1 - moved


TABLES = [Table(kind, clock_edge, data_edge)
          for kind in ("setup", "hold") for clock_edge in ("rise", "fall") for data_edge in ("rise", "fall")]
BY_NAME = {table.name: table for table in TABLES}


@dataclass(frozen=True)
class Point:
    value: float                    # ns
    data_slew: float                # ns, 20 to 80 %
    clock_slew: float
    row: int = None
    column: int = None


def liberty_points(path, tables=TABLES, cell=CELL, grid=False):
    """The value of each table at the middle of both indices, or at every point with grid; a missing or
    garbled table is an error. Keys are table names, with _ROW_COLUMN added for the grid."""
    try:
        library = liberty.read(path)
        view = library.child("cell", cell)
        pin = view.child("pin", DATA)
    except liberty.LibertyError as error:
        raise ConstcheckError(f"{path}: {error}") from None
    timings = {}
    for group in pin.children("timing"):
        if group.attributes.get("related_pin") != CLOCK:
            continue
        kind = group.attributes.get("timing_type", "")
        if kind in timings:
            raise ConstcheckError(f"{path}: {cell} pin {DATA} has two {kind} groups from {CLOCK}")
        timings[kind] = group
    found = {}
    for table in tables:
        where = f"{path}: {cell} pin {DATA} {table.timing_type} {table.group}"
        if table.timing_type not in timings:
            raise ConstcheckError(f"{where}: no {table.timing_type} group from {CLOCK}")
        try:
            group = liberty.table_group(library, timings[table.timing_type], table.group,
                                        tuple((variable,) for variable in VARIABLES),
                                        f"{path}: {cell} pin {DATA} {table.timing_type}")
        except liberty.LibertyError as error:
            raise ConstcheckError(str(error)) from None
        try:
            index_1, index_2, values = liberty.table(library, group)
        except liberty.LibertyError as error:
            raise ConstcheckError(f"{where}: {error}") from None
        if len(index_1) % 2 == 0 or len(index_2) % 2 == 0:
            raise ConstcheckError(f"{where}: {len(index_1)} x {len(index_2)} has no middle point")
        if any(slew <= 0 for slew in index_1 + index_2):
            raise ConstcheckError(f"{where}: a slew index that is not positive")
        if grid:
            for row in range(len(index_1)):
                for column in range(len(index_2)):
                    found[f"{table.name}_{row}_{column}"] = Point(values[row][column], index_1[row], index_2[column],
                                                                  row, column)
        else:
            row, column = len(index_1) // 2, len(index_2) // 2
            found[table.name] = Point(values[row][column], index_1[row], index_2[column], row, column)
    return found


def short_of(value, share, floor):
    """The value moved share of its size the hard way, and at least floor: D closer to the edge for setup,
    earlier for hold."""
    return value - max(share * abs(value), floor)


# WAVEFORMS

def plan(table, value, point, settings):
    """Bench parameters of one run in ns and 0/1 levels; value is the setup or hold time under test."""
    share = (settings.slew_high_pct - settings.slew_low_pct) / 100
    data_ramp, clock_ramp = point.data_slew / share, point.clock_slew / share
    write_ramp = settings.slews[len(settings.slews) // 2] / share
    gap = settings.write_gap + settings.settle_per_pf * settings.constraint_load
    clock, (first, early, last), target = table.levels()

    twrite = settings.lead
    tearly = twrite + write_ramp + gap + write_ramp / 2
    early_end = tearly + write_ramp / 2

    # Setup keeps the edge where the reference run has it, so both runs see the same clock.
    if table.kind == "setup":
        room = max(value, settings.constraint_far) + data_ramp / 2
    else:
        room = -value + data_ramp / 2
    tedge = early_end + max(settings.data_lead + clock_ramp / 2, room + settings.constraint_max_step)
    tdata = tedge - value if table.kind == "setup" else tedge + value
    tjudge = max(tedge, tdata + data_ramp / 2) + settings.constraint_check
    return {
        "clk0": clock, "twrite": twrite, "wramp": write_ramp, "tedge": tedge, "cramp": clock_ramp,
        "d0": first, "d1": early, "tearly": tearly, "d2": last, "tdata": tdata, "dramp": data_ramp,
        "target": target, "tjudge": tjudge, "tstop": tjudge + 2 * settings.constraint_max_step,
        "tstep": settings.constraint_max_step,
    }


TIMES = ("twrite", "wramp", "tedge", "cramp", "tearly", "tdata", "dramp", "tjudge", "tstop", "tstep")


def deck(title, corner, netlist, parameters, load, bench=BENCH, times=TIMES):
    """The bench with its parameters; those named in times are in ns and written in seconds."""
    lines = characterise.header(title, corner, netlist)
    lines.append(f".param vdd={corner.vdd:g} cload={load * PF:.6g}")
    for name, number in parameters.items():
        text = f"{number * NS:.9g}" if name in times else f"{number:g}"
        lines.append(f".param {name}={text}")
    lines += [f'.include "{Path(bench).resolve()}"', ".end"]
    return "\n".join(lines) + "\n"


# MEASURES

def read_measures(log, where="ngspice log"):
    try:
        return spice.read_measures(log, MEASURES, where)
    except spice.SpiceError as error:
        raise ConstcheckError(str(error)) from None


# JUDGING

@dataclass(frozen=True)
class Outcome:
    works: bool
    clock_to_q: float               # ns from CLK's 50 % to Q's first 50 % toward the target, None if never
    why: str


def judge(values, parameters, vdd, settings, reference=None, where="run"):
    """Whether one run works: Q at the target rail at the judging time and, against a reference
    clock-to-Q, not pushed out more than constraint_pushout."""
    margin = settings.constraint_margin * vdd
    target = parameters["target"] * vdd
    old = vdd - target
    if abs(values["q_before"] - old) > margin:
        raise ConstcheckError(f"{where}: Q is at {values['q_before']:.4g} V before the edge, so the first edge "
                              f"did not write {old:g} V")
    landed = abs(values["q_judged"] - target) <= margin
    if values["q_cross"] / NS >= parameters["tjudge"]:
        if landed:
            raise ConstcheckError(f"{where}: Q ends at {values['q_judged']:.4g} V without crossing 50 % "
                                  "between the edge and the judging time")
        return Outcome(False, None, f"Q never crossed 50 %, {values['q_judged']:.3g} V at the judging time")
    delay = values["q_cross"] / NS - parameters["tedge"]
    if not landed:
        return Outcome(False, delay, f"Q at {values['q_judged']:.3g} V at the judging time, "
                                     f"not within {margin:.3g} V of {target:g} V")
    if reference is not None:
        limit = (1 + settings.constraint_pushout) * reference
        if delay > limit:
            return Outcome(False, delay, f"clock-to-Q {delay * 1000:.1f} ps, over {limit * 1000:.1f} ps")
    return Outcome(True, delay, f"clock-to-Q {delay * 1000:.1f} ps")


def reference_delay(outcome, where):
    if not outcome.works or outcome.clock_to_q is None or outcome.clock_to_q <= 0:
        raise ConstcheckError(f"{where}: the reference run does not store cleanly ({outcome.why})")
    return outcome.clock_to_q


@dataclass
class Pair:
    corner: str
    table: str
    point: Point = None
    short: float = None
    reference: float = None         # ns
    at_value: Outcome = None
    at_short: Outcome = None
    error: str = ""

    @property
    def passed(self):
        return not self.error and self.at_value.works and not self.at_short.works

    def problems(self):
        if self.error:
            return [f"{self.corner} {self.table}: {self.error}"]
        found = []
        if not self.at_value.works:
            found.append(f"{self.corner} {self.table}: disturbed at the Liberty value {self.point.value:.4g} ns "
                         f"({self.at_value.why})")
        if self.at_short.works:
            found.append(f"{self.corner} {self.table}: still works short of the value, at {self.short:.4g} ns "
                         f"({self.at_short.why})")
        return found


def judge_pair(pair, vdd, runs, logs, settings):
    """Judges the three runs of one table: the reference, the Liberty value and the value short of it."""
    where = f"{pair.corner} {pair.table}"
    outcomes = {}
    for case in CASES:
        values = read_measures(logs[case], f"{where} {case}")
        outcomes[case] = judge(values, runs[case], vdd, settings, pair.reference, f"{where} {case}")
        if case == "reference":
            pair.reference = reference_delay(outcomes[case], where)
    pair.at_value, pair.at_short = outcomes["value"], outcomes["short"]


# RUNS

def cell_pins(table_path=celltable.TABLE):
    """The bench wires CLK, D and Q by name; refuse a cell table that names them otherwise."""
    cell = celltable.load(table_path).get(CELL)
    if cell is None or cell.kind != "flipflop":
        raise ConstcheckError(f"{table_path}: no flip-flop {CELL}")
    if (cell.clock, cell.next_state, cell.outputs) != (CLOCK, DATA, [OUTPUT]) or cell.function[OUTPUT] != "IQ":
        raise ConstcheckError(f"{table_path}: {CELL} is not CLK, D to Q = IQ, which the bench is wired for")


def simulate(text, folder):
    log = spice.run(text, folder)
    return spice.converged(log, f"{folder}/ngspice.log")


def check(corners, lib_dir=LIB_DIR, tables=TABLES, netlist=NETLIST, out=OUT, workers=None, settings=None,
          bench=BENCH, grid=False):
    """Every table at every corner, at its middle point or with grid at every point; returns the pairs,
    failed or not."""
    settings = settings or characterise.settings()
    netlist, out = Path(netlist), Path(out)
    if not netlist.is_file():
        raise ConstcheckError(f"{netlist}: no extracted netlist; run signoff extract signoff/ebhv.toml {CELL}")
    if not Path(bench).is_file():
        raise ConstcheckError(f"{bench}: bench not found")

    pairs, work = [], []
    for corner in corners:
        try:
            points = liberty_points(Path(lib_dir) / f"ebhv_{corner.name}.lib", tables, grid=grid)
        except ConstcheckError as error:
            pairs += [Pair(corner.name, table.name, error=str(error)) for table in tables]
            continue
        for name, point in points.items():
            table = BY_NAME[name[:-4] if grid else name]
            short = short_of(point.value, settings.constraint_short, settings.constraint_short_floor)
            pair = Pair(corner.name, name, point, short)
            values = {"reference": settings.constraint_far, "value": point.value, "short": short}
            runs = {case: plan(table, values[case], point, settings) for case in CASES}
            decks = {case: deck(f"{CELL} {table.name} {case} {values[case]:.6g} ns", corner, netlist, runs[case],
                                settings.constraint_load, bench) for case in CASES}
            pairs.append(pair)
            work.append((pair, corner, runs, decks))

    with ThreadPoolExecutor(max_workers=workers or characterise.cores()) as pool:
        futures = [(pair, corner, runs,
                    {case: pool.submit(simulate, decks[case], out / corner.name / pair.table / case) for case in CASES})
                   for pair, corner, runs, decks in work]
        for pair, corner, runs, started in futures:
            try:
                logs = {case: future.result() for case, future in started.items()}
                judge_pair(pair, corner.vdd, runs, logs, settings)
            except (ConstcheckError, spice.SpiceError, kit.KitError, OSError) as error:
                pair.error = str(error)
    return pairs


# REPORTS

def _ps(value):
    return "-" if value is None else f"{value * 1000:.1f}"


def _outcome(outcome):
    if outcome is None:
        return "-"
    return f"{'works' if outcome.works else 'disturbed'} ({_ps(outcome.clock_to_q)})"


def rows(pairs):
    header = ["Corner", "Table", "Value (ps)", "At value (clock-to-Q ps)", "Short (ps)",
              "At short (clock-to-Q ps)", "Reference clock-to-Q (ps)", "Result"]
    body = []
    for pair in pairs:
        if pair.error or pair.at_value is None:
            value = _ps(pair.point.value) if pair.point else "-"
            body.append([pair.corner, pair.table, value, "-", "-", "-", "-", "error"])
            continue
        body.append([pair.corner, pair.table, _ps(pair.point.value), _outcome(pair.at_value), _ps(pair.short),
                     _outcome(pair.at_short), _ps(pair.reference), "pass" if pair.passed else "fail"])
    return header, body


def text_table(pairs):
    header, body = rows(pairs)
    widths = [max(len(line[n]) for line in [header] + body) for n in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in [header] + body)


def _share(value):
    return f"{value * 100:g} %"


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def floored(pairs, settings):
    """The pairs whose short value is set by the floor rather than by the share of the value."""
    return [pair for pair in pairs
            if pair.point is not None and settings.constraint_short * abs(pair.point.value) < settings.constraint_short_floor]


def report(pairs, settings, corners, lib_dir, seconds, workers, run, grid=False):
    header, body = rows(pairs)
    failures = [line for pair in pairs for line in pair.problems()]
    where = "at every point of both indices" if grid else "at the middle of both indices"
    lines = [
        f"# Setup and hold of {CELL}",
        "",
        f"Written by ebhvdetgen.constcheck from the run: {run}.",
        "",
        "Sign-off does not simulate the constraints of a cell with clocked_on_also, so we check them with our "
        f"own bench ({_shown(BENCH)}) on the extracted netlist. Every setup and hold table of pin {DATA} is "
        f"taken {where}. The cell must store at the Liberty value and must be disturbed "
        f"with the value moved {_share(settings.constraint_short)} of its size toward failing, and at least "
        f"{settings.constraint_short_floor * 1000:g} ps.",
        "",
        "A run starts with Q at the target, a first CLK edge writes the old value, and D moves around the "
        f"measured edge. The run works when Q is within {_share(settings.constraint_margin)} of the swing "
        f"from the target rail {settings.constraint_check:g} ns after the later of the edge and the end of the "
        "D ramp, and when Q's first 50 % crossing after the edge comes at most "
        f"{_share(settings.constraint_pushout)} later than in a reference run with D moved "
        f"{settings.constraint_far:g} ns away. Q is loaded with {settings.constraint_load * 1000:g} fF and the "
        f"largest time step is {settings.constraint_max_step * 1000:g} ps. Clock-to-Q is from CLK's 50 % to Q's.",
        "",
        f"We ran the Liberty files of {_shown(lib_dir)} at {', '.join(corner.name for corner in corners)}: "
        f"{len(CASES) * sum(pair.point is not None for pair in pairs)} ngspice runs on {workers} workers "
        f"in {seconds:.0f} s. {sum(pair.passed for pair in pairs)} of {len(pairs)} tables pass.",
        "",
        "| " + " | ".join(header) + " |",
        "|" + "---|" * len(header),
    ]
    lines += ["| " + " | ".join(line) + " |" for line in body]
    floor = floored(pairs, settings)
    if floor:
        lines += ["", f"The {settings.constraint_short_floor * 1000:g} ps floor sets the short value of "
                  f"{len(floor)} of {len(pairs)} tables: "
                  + ", ".join(f"{pair.corner} {pair.table}" for pair in floor) + "."]
    if failures:
        lines += ["", "## Failures", ""] + [f"- {line}" for line in failures]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ebhvdetgen.constcheck",
                                     description=f"setup and hold of {CELL} against its Liberty")
    parser.add_argument("--corner", action="extend", nargs="+", default=[])
    parser.add_argument("--lib-dir", type=Path, default=LIB_DIR)
    parser.add_argument("--table", action="extend", nargs="+", default=[], choices=sorted(BY_NAME))
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--workers", type=int, default=characterise.cores())
    parser.add_argument("--grid", action="store_true", help="every point of each table, not only the middle")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")

    started = time.monotonic()
    try:
        cell_pins()
        settings = characterise.settings()
        corners = spice.corners()
        unknown = sorted(set(arguments.corner) - {corner.name for corner in corners})
        if unknown:
            raise ConstcheckError(f"unknown corner {', '.join(unknown)}")
        if arguments.corner:
            corners = [corner for corner in corners if corner.name in arguments.corner]
        tables = [BY_NAME[name] for name in arguments.table] if arguments.table else TABLES
        pairs = check(corners, arguments.lib_dir, tables, arguments.netlist, arguments.out, arguments.workers,
                      settings, grid=arguments.grid)
    except (ConstcheckError, characterise.CharacteriseError, celltable.CellTableError, spice.SpiceError,
            kit.KitError, OSError) as error:
        print(f"constcheck: {error}", file=sys.stderr)
        return 1

    seconds = time.monotonic() - started
    print(text_table(pairs))
    text = report(pairs, settings, corners, arguments.lib_dir, seconds, arguments.workers, run_name(),
                  arguments.grid)
    write_atomic(arguments.out / "report.md", text)
    failures = [line for pair in pairs for line in pair.problems()]
    for line in failures:
        print(line)
    print(f"constcheck: {sum(pair.passed for pair in pairs)} of {len(pairs)} tables pass in {seconds:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
