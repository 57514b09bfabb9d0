import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import celltable, characterise, constcheck, kit, liberty, spice
from .build import run_name
from .constcheck import CELL, CLOCK, NETLIST, LIB_DIR
from .lef import write_atomic
from .rules import ROOT

BENCH = ROOT / "benches" / "detff_pulse.sp"
OUT = ROOT / "build" / "pulsecheck"
CORNER = "typ_3p30V_27C"
LEVELS = ("high", "low")
MEASURES = ("q_start", "q_before", "q_judged")
TIMES = ("twrite", "wramp", "tdata", "tp0", "tp1", "tp2", "tp3", "tjudge", "tstop", "tstep")


class PulsecheckError(Exception):
    pass


# LIBERTY VALUES

def liberty_widths(path, cell=CELL, clock=CLOCK):
    """min_pulse_width_high and _low (ns) of the clock pin; a missing or garbled one is an error."""
    try:
        pin = liberty.read(path).child("cell", cell).child("pin", clock)
        found = {level: liberty.number(pin, f"min_pulse_width_{level}", f"{path}: {cell} pin {clock}")
                 for level in LEVELS}
    except liberty.LibertyError as error:
        raise PulsecheckError(str(error)) from None
    for level, value in found.items():
        if not value > 0:
            raise PulsecheckError(f"{path}: {cell} pin {clock} min_pulse_width_{level} {value:g} is not positive")
    return found


# WAVEFORMS

def plan(level, value, width, clock_slew, settings):
    """Bench parameters of one run in ns, 0/1 levels and shares; value is the D value the pulse must store.

    The pulse follows the edge that writes the old value, its gap, the D ramp and data_lead. A pulse no
    longer than its ramp is a triangle, whose second corner lies halfway down the falling ramp."""
    share = (settings.slew_high_pct - settings.slew_low_pct) / 100
    write_ramp = settings.slews[len(settings.slews) // 2] / share
    clock_ramp = clock_slew / share
    gap = settings.write_gap + settings.settle_per_pf * settings.constraint_load
    twrite = settings.lead
    tdata = twrite + write_ramp + gap + write_ramp / 2
    tp0 = tdata + write_ramp / 2 + settings.data_lead
    tp3 = tp0 + width + clock_ramp
    if width > clock_ramp:
        tp1, tp2, top1, top2 = tp0 + clock_ramp, tp0 + width, 1.0, 1.0
    else:
        rise = (width + clock_ramp) / 2
        top1 = rise / clock_ramp
        tp1, tp2, top2 = tp0 + rise, tp0 + rise * 1.5, top1 / 2
    tjudge = tp3 + settings.constraint_check
    return {
        "clk0": 1 if level == "high" else 0, "target": value, "twrite": twrite, "wramp": write_ramp,
        "tdata": tdata, "tp0": tp0, "tp1": tp1, "tp2": tp2, "tp3": tp3, "top1": top1, "top2": top2,
        "tjudge": tjudge, "tstop": tjudge + 2 * settings.pulse_max_step, "tstep": settings.pulse_max_step,
    }


def deck(title, corner, netlist, parameters, load, bench=BENCH):
    return constcheck.deck(title, corner, netlist, parameters, load, bench, TIMES)


# JUDGING

def stores(values, parameters, vdd, settings, where="run"):
    """Whether Q ends at the target, after checking that it started there and the first edge wrote the old
    value before the pulse."""
    target = parameters["target"]
    for name, level, moment in (("q_start", target, "starts"), ("q_before", 1 - target, "is before the pulse")):
        if abs(values[name] - level * vdd) > characterise.MARGIN_SHARE * vdd:
            raise PulsecheckError(f"{where}: Q {moment} at {values[name]:.4g} V, not at {level * vdd:g} V")
    return abs(values["q_judged"] - target * vdd) <= settings.constraint_margin * vdd


@dataclass
class Case:
    level: str
    value: int                      # D value the pulse must store
    clock_slew: float               # ns
    width: float = None             # ns, the Liberty value
    short: float = None
    at_width: bool = None           # stores
    at_short: bool = None
    error: str = ""

    @property
    def name(self):
        return f"{self.level}_D{self.value}_slew{self.clock_slew:g}"


@dataclass
class Level:
    level: str
    corner: str
    cases: list = field(default_factory=list)
    error: str = ""

    @property
    def worse(self):
        """The cases that fail short of the value, which the Liberty value rests on."""
        return [case for case in self.cases if case.at_short is False]

    def problems(self):
        where = f"{self.corner} min_pulse_width_{self.level}"
        if self.error:
            return [f"{where}: {self.error}"]
        found = [f"{where} {case.name}: {case.error}" for case in self.cases if case.error]
        if found:
            return found
        found = [f"{where} {case.name}: does not store at the Liberty value {case.width:.4g} ns"
                 for case in self.cases if not case.at_width]
        if not self.worse:
            found.append(f"{where}: every case still stores short of the value, at {self.cases[0].short:.4g} ns")
        return found

    @property
    def passed(self):
        return not self.problems()


# RUNS

def judge(case, logs, runs, vdd, settings, where):
    for name, log in logs.items():
        try:
            values = spice.read_measures(log, MEASURES, f"{where} {name}")
        except spice.SpiceError as error:
            raise PulsecheckError(str(error)) from None
        setattr(case, f"at_{name}", stores(values, runs[name], vdd, settings, f"{where} {name}"))


def check(corners, lib_dir=LIB_DIR, netlist=NETLIST, out=OUT, workers=None, settings=None, bench=BENCH,
          levels=LEVELS):
    """Every pulse level at every corner, with both D values at both CLK slews of the pulse searches, at the
    Liberty value and short of it; returns the levels, failed or not."""
    settings = settings or characterise.settings()
    netlist, out = Path(netlist), Path(out)
    if not netlist.is_file():
        raise PulsecheckError(f"{netlist}: no extracted netlist; run signoff extract signoff/ebhv.toml {CELL}")
    if not Path(bench).is_file():
        raise PulsecheckError(f"{bench}: bench not found")

    found, work = [], []
    for corner in corners:
        try:
            widths = liberty_widths(Path(lib_dir) / f"ebhv_{corner.name}.lib")
        except PulsecheckError as error:
            found += [Level(level, corner.name, error=str(error)) for level in levels]
            continue
        for level in levels:
            result = Level(level, corner.name)
            found.append(result)
            width = widths[level]
            short = constcheck.short_of(width, settings.constraint_short, settings.constraint_short_floor)
            for value in (0, 1):
                for clock_slew in characterise.pulse_slews(settings):
                    case = Case(level, value, clock_slew, width, short)
                    result.cases.append(case)
                    runs = {name: plan(level, value, at, clock_slew, settings)
                            for name, at in (("width", width), ("short", short))}
                    decks = {name: deck(f"{CELL} {case.name} {name} {runs[name]['tp3']:.6g}", corner, netlist,
                                        runs[name], settings.constraint_load, bench) for name in runs}
                    work.append((case, corner, runs, decks))

    with ThreadPoolExecutor(max_workers=workers or characterise.cores()) as pool:
        futures = [(case, corner, runs,
                    {name: pool.submit(constcheck.simulate, text, out / corner.name / case.name / name)
                     for name, text in decks.items()})
                   for case, corner, runs, decks in work]
        for case, corner, runs, started in futures:
            try:
                logs = {name: future.result() for name, future in started.items()}
                judge(case, logs, runs, corner.vdd, settings, f"{corner.name} {case.name}")
            except (PulsecheckError, spice.SpiceError, kit.KitError, OSError) as error:
                case.error = str(error)
    return found


# REPORTS

def _ps(value):
    return "-" if value is None else f"{value * 1000:.1f}"


def _stored(outcome):
    return "-" if outcome is None else ("stores" if outcome else "lost")


def rows(levels):
    header = ["Corner", "Pulse", "D", "CLK slew (ps)", "Value (ps)", "At value", "Short (ps)", "At short", "Result"]
    body = []
    for result in levels:
        if result.error:
            body.append([result.corner, result.level, "-", "-", "-", "-", "-", "-", "error"])
            continue
        verdict = "pass" if result.passed else "fail"
        for case in result.cases:
            body.append([result.corner, result.level, str(case.value), _ps(case.clock_slew), _ps(case.width),
                         "error" if case.error else _stored(case.at_width), _ps(case.short),
                         "error" if case.error else _stored(case.at_short), verdict])
    return header, body


def text_table(levels):
    header, body = rows(levels)
    widths = [max(len(line[n]) for line in [header] + body) for n in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in [header] + body)


def report(levels, settings, corners, lib_dir, seconds, workers, run):
    header, body = rows(levels)
    failures = [line for result in levels for line in result.problems()]
    runs = 2 * sum(len(result.cases) for result in levels)
    slews = characterise.pulse_slew_text(settings)
    lines = [
        f"# CLK pulse widths of {CELL}",
        "",
        f"Written by ebhvdetgen.pulsecheck from the run: {run}.",
        "",
        f"We check min_pulse_width_high and min_pulse_width_low of pin {CLOCK} with our own bench "
        f"({constcheck._shown(BENCH)}) on the extracted netlist, with both values of D and CLK slews of {slews}. "
        f"Every case must store at the Liberty value, and with the value "
        f"{constcheck._share(settings.constraint_short)} short the worse case must lose the bit.",
        "",
        "A run starts with Q at the new value, a first CLK edge writes the old value, D moves to the new value "
        f"and {settings.data_lead:g} ns after the D ramp one CLK pulse follows, its width taken from 50 % to 50 %. "
        f"The pulse stores when Q is within {constcheck._share(settings.constraint_margin)} of the swing from the "
        f"new value {settings.constraint_check:g} ns after the pulse. Q is loaded with "
        f"{settings.constraint_load * 1000:g} fF and the largest time step is {settings.pulse_max_step * 1000:g} ps.",
        "",
        f"We ran the Liberty files of {constcheck._shown(lib_dir)} at {', '.join(c.name for c in corners)}: "
        f"{runs} ngspice runs on {workers} workers in {seconds:.0f} s. "
        f"{sum(result.passed for result in levels)} of {len(levels)} pulse levels pass.",
        "",
        "| " + " | ".join(header) + " |",
        "|" + "---|" * len(header),
    ]
    lines += ["| " + " | ".join(line) + " |" for line in body]
    if failures:
        lines += ["", "## Failures", ""] + [f"- {line}" for line in failures]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ebhvdetgen.pulsecheck",
                                     description=f"CLK pulse widths of {CELL} against its Liberty")
    parser.add_argument("--corner", action="extend", nargs="+", default=[])
    parser.add_argument("--lib-dir", type=Path, default=LIB_DIR)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--workers", type=int, default=characterise.cores())
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")

    started = time.monotonic()
    try:
        constcheck.cell_pins()
        settings = characterise.settings()
        corners = spice.corners()
        names = arguments.corner or [CORNER]
        unknown = sorted(set(names) - {corner.name for corner in corners})
        if unknown:
            raise PulsecheckError(f"unknown corner {', '.join(unknown)}")
        corners = [corner for corner in corners if corner.name in names]
        levels = check(corners, arguments.lib_dir, arguments.netlist, arguments.out, arguments.workers, settings)
    except (PulsecheckError, constcheck.ConstcheckError, characterise.CharacteriseError, celltable.CellTableError,
            spice.SpiceError,
            kit.KitError, OSError) as error:
        print(f"pulsecheck: {error}", file=sys.stderr)
        return 1

    seconds = time.monotonic() - started
    print(text_table(levels))
    write_atomic(arguments.out / "report.md",
                 report(levels, settings, corners, arguments.lib_dir, seconds, arguments.workers, run_name()))
    failures = [line for result in levels for line in result.problems()]
    for line in failures:
        print(line)
    print(f"pulsecheck: {sum(result.passed for result in levels)} of {len(levels)} pulse levels pass "
          f"in {seconds:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
