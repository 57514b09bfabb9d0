import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import liberty
from .rules import ROOT

CELL = "ebhv_detff_cfi_1"
CLOCK, DATA, OUTPUT = "CLK", "D", "Q"
LIB_DIR = ROOT / "build" / "lib"
FIGURES = ("power_1mhz_uw", "power_10mhz_uw", "clk_slew_ps", "d_slew_ps", "load_ff", "slow_ns", "fast_ns")
FREQUENCIES_MHZ = (1, 10, 100)
BENCH = ROOT / "benches" / "detff_power.sp"
CLOCK_SLEW, DATA_SLEW, LOAD = 0.08, 0.3, 0.005   # ns, ns and pF, as the bench's .param line sets them
PENDING = ROOT / "signoff" / "pending"
ROW = "ebhv:spec:power_prediction"


class PowerError(Exception):
    pass


# THE BENCH'S PATTERN

# One data period is two clock periods. Q rises at a rising CLK edge and falls at a falling one, the two other
# CLK edges find D equal to Q (both with Q = 1), D rises with CLK low and falls with CLK high. Each state is
# (CLK, D, Q) with its share of the data period.
STATES = (((0, 0, 0), 0.125), ((0, 1, 0), 0.125), ((1, 1, 1), 0.375), ((0, 1, 1), 0.25), ((1, 0, 1), 0.125))


@dataclass(frozen=True)
class Energies:
    """Liberty energies (pJ) of one data period of the bench, and the supply power (pW) of each state."""
    q_rise: float                   # CLK rises and Q rises
    q_fall: float                   # CLK falls and Q falls
    clock_rise_idle: float          # CLK rises with D and Q high
    clock_fall_idle: float
    data_rise: float                # with CLK low
    data_fall: float                # with CLK high
    load: float                     # the supply's charge of Q's load, once a period
    states: dict                    # (CLK, D, Q) -> pW

    def per_period(self):
        return (self.q_rise + self.q_fall + self.clock_rise_idle + self.clock_fall_idle + self.data_rise
                + self.data_fall + self.load)

    def leakage(self):
        """Mean leakage (pW) over the bench's states."""
        return sum(self.states[state] * share for state, share in STATES)

    def power_uw(self, clock_mhz):
        """Liberty's prediction of the average supply power at a clock of clock_mhz."""
        data_period_s = 2 / (clock_mhz * 1e6)
        return (self.per_period() * 1e-12 / data_period_s + self.leakage() * 1e-12) * 1e6

    def cycle_pj(self, clock_mhz):
        """Energy of one clock period, half a data period, including leakage."""
        return self.power_uw(clock_mhz) * 1e-6 / (clock_mhz * 1e6) / 1e-12


# LIBERTY

def _point(index, value, where):
    """Position of value in an index; the bench sits on index points, so no interpolation is needed."""
    for number, entry in enumerate(index):
        if math.isclose(entry, value, rel_tol=1e-6):
            return number
    raise PowerError(f"{where}: {value:g} is no index point of {index}")


def _power_group(pin, related, when, where):
    found = [group for group in pin.children("internal_power")
             if group.attributes.get("related_pin", "") == related and group.attributes.get("when", "") == when]
    if len(found) != 1:
        raise PowerError(f"{where}: {len(found)} internal_power groups with related_pin {related!r} and "
                         f"when {when!r}, expected one")
    return found[0]


def _row_entry(library, group, name, slew, where):
    tables = group.children(name)
    if len(tables) != 1:
        raise PowerError(f"{where}: {len(tables)} {name} tables")
    index, values = liberty.row(library, tables[0])
    return values[_point(index, slew, f"{where} {name}")]


def energies(path, clock_slew, data_slew, load, cell=CELL):
    """The energies of one data period of the bench from a Liberty file; slews in ns, load in pF."""
    try:
        library = liberty.read(path)
        view = library.child("cell", cell)
        vdd = liberty.number(library, "nom_voltage")
        pins = {name: view.child("pin", name) for name in (CLOCK, DATA, OUTPUT)}
        where = f"{path} {cell}"

        # Q rises at a rising CLK edge and falls at a falling one
        arcs = {"rise_power": _power_group(pins[OUTPUT], CLOCK, CLOCK, f"{where} pin {OUTPUT}"),
                "fall_power": _power_group(pins[OUTPUT], CLOCK, f"!{CLOCK}", f"{where} pin {OUTPUT}")}
        found = {}
        for name, arc in arcs.items():
            tables = arc.children(name)
            if len(tables) != 1:
                raise PowerError(f"{where} pin {OUTPUT}: {len(tables)} {name} tables")
            index_1, index_2, values = liberty.table(library, tables[0])
            found[name] = values[_point(index_1, clock_slew, f"{where} {name}")][_point(index_2, load, f"{where} {name}")]

        idle = _power_group(pins[CLOCK], "", f"{DATA}&{OUTPUT}", f"{where} pin {CLOCK}")
        low = _power_group(pins[DATA], "", f"!{CLOCK}", f"{where} pin {DATA}")
        high = _power_group(pins[DATA], "", CLOCK, f"{where} pin {DATA}")

        states = {}
        for group in view.children("leakage_power"):
            condition = liberty.attribute(group, "when", f"{where} leakage_power")
            states[_state(condition, f"{where} leakage_power")] = liberty.number(group, "value", where)
        missing = [state for state, _ in STATES if state not in states]
        if missing:
            raise PowerError(f"{where}: no leakage_power for state {missing[0]}")

        return Energies(
            q_rise=found["rise_power"], q_fall=found["fall_power"],
            clock_rise_idle=_row_entry(library, idle, "rise_power", clock_slew, f"{where} pin {CLOCK}"),
            clock_fall_idle=_row_entry(library, idle, "fall_power", clock_slew, f"{where} pin {CLOCK}"),
            data_rise=_row_entry(library, low, "rise_power", data_slew, f"{where} pin {DATA}"),
            data_fall=_row_entry(library, high, "fall_power", data_slew, f"{where} pin {DATA}"),
            load=load * vdd * vdd, states=states)
    except liberty.LibertyError as err:
        raise PowerError(str(err)) from None


def _state(condition, where):
    """(CLK, D, Q) of a when such as "!CLK&D&Q"."""
    levels = {}
    for term in condition.replace(" ", "").split("&"):
        name = term.lstrip("!")
        if name not in (CLOCK, DATA, OUTPUT) or name in levels or term.count("!") > 1:
            raise PowerError(f"{where}: cannot read when {condition!r}")
        levels[name] = 0 if term.startswith("!") else 1
    if len(levels) != 3:
        raise PowerError(f"{where}: when {condition!r} does not name {CLOCK}, {DATA} and {OUTPUT}")
    return levels[CLOCK], levels[DATA], levels[OUTPUT]


def pending_reason(path=PENDING, row=ROW):
    """The reason of the row in the pending list, or None when it is not there."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"{path}: pending list not found")
    for line in path.read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key == row:
            return reason.strip()
    return None


# THE BENCH'S OUTPUT

def read_figures(path):
    """Figures that the deck printed into power.txt, every one of FIGURES exactly once."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"{path}: bench output not found")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in FIGURES:
            raise PowerError(f"{path}:{number}: cannot read {line.strip()!r}")
        if name in found:
            raise PowerError(f"{path}:{number}: {name} given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise PowerError(f"{path}:{number}: {value.strip()!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise PowerError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise PowerError(f"{path}: no {', '.join(missing)}")
    for name in ("power_1mhz_uw", "power_10mhz_uw"):
        if found[name] <= 0:
            raise PowerError(f"{path}: {name} is {found[name]:g}, not a supply power")
    if not (math.isclose(found["slow_ns"], 1000) and math.isclose(found["fast_ns"], 100)):
        raise PowerError(f"{path}: clock periods {found['slow_ns']:g} and {found['fast_ns']:g} ns, "
                         "expected 1000 and 100")
    return found


@dataclass(frozen=True)
class Comparison:
    bench_uw: dict                  # MHz -> uW
    predicted_uw: dict

    def ratio(self, clock_mhz):
        return self.predicted_uw[clock_mhz] / self.bench_uw[clock_mhz]

    def error_pct(self):
        """The larger distance of the prediction from the bench, over both clock rates."""
        return max(abs(self.ratio(clock_mhz) - 1) for clock_mhz in self.bench_uw) * 100


def compare(figures, found):
    bench = {1: figures["power_1mhz_uw"], 10: figures["power_10mhz_uw"]}
    return Comparison(bench, {clock_mhz: found.power_uw(clock_mhz) for clock_mhz in bench})


def post(run_dir, corner, lib_dir=LIB_DIR, out=sys.stdout):
    figures = read_figures(Path(run_dir) / "power.txt")
    found = energies(Path(lib_dir) / f"ebhv_{corner}.lib", figures["clk_slew_ps"] / 1000,
                     figures["d_slew_ps"] / 1000, figures["load_ff"] / 1000)
    comparison = compare(figures, found)
    print(f"ratio_1mhz = {comparison.ratio(1):.6g}", file=out)
    print(f"ratio_10mhz = {comparison.ratio(10):.6g}", file=out)
    print(f"prediction_error_pct = {comparison.error_pct():.6g}", file=out)
    return comparison


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ebhvdetgen.power",
                                     description="Liberty's power prediction against the clocked power bench.")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--lib-dir", default=str(LIB_DIR))
    args = parser.parse_args(argv)
    if not args.run_dir or not args.corner:
        print("power: no run folder or corner (SIGNOFF_DIR, SIGNOFF_CORNER)", file=sys.stderr)
        return 2
    try:
        post(args.run_dir, args.corner, args.lib_dir)
    except PowerError as err:
        print(f"power: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
