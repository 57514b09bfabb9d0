import math
import re
import subprocess
from dataclasses import dataclass

import pytest

from conftest import ROOT
from ebhvdetgen import liberty, spice

CELL = "ebhv_detff_cfi_1"
CORNER = "typ_3p30V_27C"
LIB = ROOT / "lib" / f"ebhv_{CORNER}.lib"
TOLERANCE = 0.05                            # share of the table value, either way
GROUPS = {"CLK": "rise", "!CLK": "fall"}    # when of the group: the CLK edge that moved Q
EDGES = [(clock, output) for clock in ("rise", "fall") for output in ("rise", "fall")]

# DECK TIMES (ns)
WRITE = 0.5                                 # CLK edge that writes the old value
DATA = 2.0                                  # D ramp to the new value
EDGE = 3.5                                  # measured CLK edge, start of the window
SETTLE = 2.5                                # window after the end of the CLK ramp
STILL = 0.2                                 # the supply current is still over this long at both ends
STILL_SHARE = 0.01                          # of its peak
MAX_STEP = 0.002
SETTLED_SHARE = 0.05                        # of VDD, for Q before the edge and at the window's end
SLEW_SHARE = 0.01                           # simulated CLK slew against the table's


def key(clock, output):
    return f"clk{clock}_q{output}"


def corner_named(name):
    return next(corner for corner in spice.corners() if corner.name == name)


# LIBERTY

@dataclass(frozen=True)
class Entry:
    slew: float                             # ns
    load: float                             # pF
    energy: float                           # pJ


def table_entries(library, cell=CELL, pin="Q"):
    """{(CLK edge, Q edge): Entry} at the first slew and load of each CLK-to-Q energy table."""
    found = {}
    for group in library.child("cell", cell).child("pin", pin).children("internal_power"):
        if group.attributes.get("related_pin") != "CLK":
            continue
        when = liberty.attribute(group, "when", f"{cell} {pin} internal_power")
        if when not in GROUPS:
            raise liberty.LibertyError(f"{cell} {pin}: internal_power from CLK with when {when!r}")
        if any(clock == GROUPS[when] for clock, _ in found):
            raise liberty.LibertyError(f"{cell} {pin}: two internal_power groups with when {when!r}")
        for output in ("rise", "fall"):
            table = liberty.table_group(library, group, f"{output}_power",
                                        (("input_transition_time",), ("total_output_net_capacitance",)),
                                        f"{cell} {pin} when {when}")
            slews, loads, values = liberty.table(library, table)
            found[GROUPS[when], output] = Entry(slews[0], loads[0], values[0][0])
    if sorted(found) != sorted(EDGES):
        raise liberty.LibertyError(f"{cell} {pin}: CLK-to-Q energy of {sorted(found)}, expected {EDGES}")
    if len({(entry.slew, entry.load) for entry in found.values()}) != 1:
        raise liberty.LibertyError(f"{cell} {pin}: the energy tables start at different slews or loads")
    return found


def slew_thresholds(library):
    """(low, high, derate): the slew thresholds as shares of VDD, equal for both edges, and the derate."""
    found = set()
    for edge in ("rise", "fall"):
        found.add(tuple(liberty.number(library, f"slew_{side}_threshold_pct_{edge}") / 100
                        for side in ("lower", "upper")))
    if len(found) != 1:
        raise liberty.LibertyError(f"rising and falling slew thresholds differ: {sorted(found)}")
    low, high = found.pop()
    derate = liberty.number(library, "slew_derate_from_library") if (
        "slew_derate_from_library" in library.attributes) else 1.0
    if not (0 <= low < high <= 1 and derate > 0):
        raise liberty.LibertyError(f"slew thresholds {low:g} to {high:g} or derate {derate:g} out of range")
    return low, high, derate


# DECK

def deck(corner, netlist, ramp, load, low, high):
    """Four copies of the cell, one for each measured edge, each with its own VDD, CLK, D and load."""
    vdd = corner.vdd
    stop = EDGE + ramp + SETTLE
    end = stop - MAX_STEP
    lines = [f"* {CELL} CLK-to-Q energy of both CLK edges and both Q edges at {corner.name}",
             f".lib cornerMOShv.lib {corner.model}",
             f'.include "{netlist}"',
             f".temp {corner.temp:g}",
             "vvss vss 0 0"]
    control = [".control", f"tran {MAX_STEP}n {stop:.6g}n 0 {MAX_STEP}n"]
    for clock, output in EDGES:
        name = key(clock, output)
        before, after = (0, vdd) if clock == "rise" else (vdd, 0)
        old, new = (0, vdd) if output == "rise" else (vdd, 0)

        # The first CLK edge writes the old value, so that the nodes behind the pass devices start from
        # the levels that a write leaves rather than from the rails of the .ic.
        clk = [(0, after), (WRITE, after), (WRITE + ramp, before), (EDGE, before), (EDGE + ramp, after)]
        data = [(0, old), (DATA, old), (DATA + ramp, new)]
        lines += [
            "",
            f"* {name.upper()}",
            f"vvdd_{name} vdd_{name} 0 {vdd:g}",
            f"vclk_{name} clk_{name} 0 pwl({' '.join(f'{time:.6g}n {level:g}' for time, level in clk)})",
            f"vd_{name} d_{name} 0 pwl({' '.join(f'{time:.6g}n {level:g}' for time, level in data)})",
            f"x{name} clk_{name} d_{name} q_{name} vdd_{name} vss {CELL}",
            f"cq_{name} q_{name} 0 {load:g}p"]
        inverted = vdd - old
        levels = {"a1": old, "a2": old, "fb": old, "b1": inverted, "b2": inverted, "x": inverted}
        lines.append(".ic " + " ".join(f"v(x{name}.{node})={level:g}" for node, level in levels.items()))

        first, second = (low, high) if clock == "rise" else (high, low)
        supply = f"i(vvdd_{name})"
        control += [
            f"meas tran tclk_{name} when v(clk_{name})={vdd / 2:g} {clock}=1 td={EDGE - STILL:g}n",
            f"meas tran slew_{name} trig v(clk_{name}) val={first * vdd:g} {clock}=1 td={EDGE - STILL:g}n "
            f"targ v(clk_{name}) val={second * vdd:g} {clock}=1 td={EDGE - STILL:g}n",
            f"meas tran tq_{name} when v(q_{name})={vdd / 2:g} {output}=1 td={EDGE:g}n",
            f"meas tran vqfrom_{name} find v(q_{name}) at={EDGE:g}n",
            f"meas tran vqend_{name} find v(q_{name}) at={end:.6g}n",
            f"meas tran qdd_{name} integ {supply} from={EDGE:g}n to={end:.6g}n",
            f"meas tran ibefore_{name} find {supply} at={EDGE - STILL:g}n",
            f"meas tran istart_{name} find {supply} at={EDGE - MAX_STEP:g}n",
            f"meas tran icheck_{name} find {supply} at={end - STILL:.6g}n",
            f"meas tran iend_{name} find {supply} at={end:.6g}n",
            f"meas tran ilow_{name} min {supply} from={EDGE:g}n to={end:.6g}n",
            f"meas tran ihigh_{name} max {supply} from={EDGE:g}n to={end:.6g}n"]
    return "\n".join(lines + ["", ".options reltol=1e-4 abstol=1e-13 chgtol=1e-17"]
                     + control + ["quit", ".endc", ".end"]) + "\n"


# ENERGY OF ONE EDGE

MEASURES = ("tclk", "slew", "tq", "vqfrom", "vqend", "qdd", "ibefore", "istart", "icheck", "iend", "ilow", "ihigh")


def window(ramp):
    return EDGE * 1e-9, (EDGE + ramp + SETTLE - MAX_STEP) * 1e-9


def edge_energy(values, clock, output, vdd, load, slew, ramp):
    """Energy (pJ) that one CLK edge draws from VDD beyond the held current, less C V^2 of a rising Q.

    values are the deck's measures in SI units; slew (ns) is the time between the slew thresholds."""
    name = key(clock, output)
    get = {measure: values[f"{measure}_{name}"] for measure in MEASURES}
    old, new = (0, vdd) if output == "rise" else (vdd, 0)
    if abs(get["vqfrom"] - old) > SETTLED_SHARE * vdd or abs(get["vqend"] - new) > SETTLED_SHARE * vdd:
        raise spice.SpiceError(f"{name}: Q went from {get['vqfrom']:.4g} V to {get['vqend']:.4g} V, "
                               f"not from {old:g} V to {new:g} V")
    if not math.isclose(get["slew"], slew * 1e-9, rel_tol=SLEW_SHARE):
        raise spice.SpiceError(f"{name}: CLK slew {get['slew'] * 1e9:.4g} ns, not the table's {slew:g} ns")
    peak = max(abs(get["ilow"]), abs(get["ihigh"]))
    for first, second in (("ibefore", "istart"), ("icheck", "iend")):
        if not abs(get[second] - get[first]) <= STILL_SHARE * peak:
            raise spice.SpiceError(f"{name}: supply current moves from {get[first]:.4g} A to {get[second]:.4g} A "
                                   f"over {STILL:g} ns, against a peak of {peak:.4g} A")
    start, end = window(ramp)
    if not start < get["tclk"] < get["tq"] < end:
        raise spice.SpiceError(f"{name}: CLK crosses 50 % at {get['tclk']:.4g} s and Q at {get['tq']:.4g} s, "
                               f"not in that order inside the window {start:.4g} to {end:.4g} s")

    # Held current of the old state up to Q's 50 % crossing, of the new state after it
    held = get["istart"] * (get["tq"] - start) + get["iend"] * (end - get["tq"])
    energy = -vdd * (get["qdd"] - held)
    if output == "rise":
        energy -= load * 1e-12 * vdd ** 2
    return energy / 1e-12


def measured_energies(log, vdd, load, slew, ramp):
    """{(CLK edge, Q edge): pJ} from the log of the deck."""
    names = [f"{measure}_{key(*edge)}" for edge in EDGES for measure in MEASURES]
    values = spice.read_measures(log, names, "CLK-to-Q energy deck")
    return {edge: edge_energy(values, *edge, vdd, load, slew, ramp) for edge in EDGES}


def within(value, reference, tolerance=TOLERANCE):
    """True if value lies within tolerance of reference, as a share of it; a reference not positive is out."""
    if not (0 < reference < math.inf and math.isfinite(value)):
        return False
    return abs(value / reference - 1) <= tolerance


def misses(measured, entries):
    return [f"CLK {clock} Q {output}: simulated {measured[clock, output] * 1e3:.4g} fJ, "
            f"Liberty {entries[clock, output].energy * 1e3:.4g} fJ"
            for clock, output in EDGES if not within(measured[clock, output], entries[clock, output].energy)]


# SECOND SIMULATION

@pytest.fixture(scope="module")
def netlist():
    done = subprocess.run(["signoff", "extract", "signoff/ebhv.toml", CELL], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return ROOT / "build" / "extracted" / f"{CELL}.spice"


def test_clock_to_q_energy_of_both_clock_edges_matches_liberty(netlist, tmp_path):
    # Simulated at 20 ps and 1 fF: 109.3, 284.0, 229.8 and 378.2 fJ (CLK rise Q rise, CLK rise Q fall,
    # CLK fall Q rise, CLK fall Q fall) against Liberty's 109.3, 284.5, 229.9 and 378.3 fJ.
    corner = corner_named(CORNER)
    library = liberty.read(LIB)
    entries = table_entries(library)
    slew, load = entries["rise", "rise"].slew, entries["rise", "rise"].load
    low, high, derate = slew_thresholds(library)
    ramp = slew * derate / (high - low)
    log = spice.run(deck(corner, netlist, ramp, load, low, high), tmp_path / "energy", 120)
    measured = measured_energies(spice.converged(log, "CLK-to-Q energy deck"), corner.vdd, load, slew * derate, ramp)
    assert not misses(measured, entries), misses(measured, entries)


# READING THE LIBERTY

def edited_library(tmp_path, *changes):
    text = LIB.read_text()
    for old, new in changes:
        assert text.count(old) >= 1, old
        text = text.replace(old, new)
    path = tmp_path / LIB.name
    path.write_text(text)
    return liberty.read(path)


def swapped(text_a, text_b):
    return [(text_a, "@swap@"), (text_b, text_a), ("@swap@", text_b)]


def test_first_point_of_each_table():
    entries = table_entries(liberty.read(LIB))
    assert {(entry.slew, entry.load) for entry in entries.values()} == {(0.02, 0.001)}
    assert {edge: entry.energy for edge, entry in entries.items()} == {
        ("rise", "rise"): 0.109276, ("rise", "fall"): 0.28451, ("fall", "rise"): 0.229937, ("fall", "fall"): 0.37831}
    assert slew_thresholds(liberty.read(LIB)) == (0.2, 0.8, 1.0)


def test_swapped_clock_edges_or_output_edges_fail(tmp_path):
    entries = table_entries(liberty.read(LIB))
    measured = {edge: entry.energy for edge, entry in entries.items()}
    assert not misses(measured, entries)
    for changes in (swapped('when : "CLK";', 'when : "!CLK";'), swapped("rise_power (", "fall_power (")):
        assert len(misses(measured, table_entries(edited_library(tmp_path, *changes)))) == len(EDGES)


@pytest.mark.parametrize("changes, message", [
    ([('when : "!CLK";', 'when : "CLK";')], "two internal_power groups"),
    ([('when : "!CLK";', 'when : "!CLK&D";')], "with when"),
    ([('when : "!CLK";\n', "")], "no when"),
    ([("0.229937", "0.2299x7")], "cannot read numbers"),
], ids=["one edge twice", "other when", "no when", "garbled value"])
def test_broken_energy_tables_fail(tmp_path, changes, message):
    with pytest.raises(liberty.LibertyError, match=message):
        table_entries(edited_library(tmp_path, *changes))


@pytest.mark.parametrize("changes, message", [
    ([("slew_lower_threshold_pct_fall : 20;", "slew_lower_threshold_pct_fall : 10;")], "slew thresholds differ"),
    ([("slew_upper_threshold_pct_rise : 80;", "")], "no slew_upper_threshold_pct_rise"),
    ([("slew_derate_from_library : 1;", "slew_derate_from_library : 0;")], "out of range"),
], ids=["thresholds differ", "no threshold", "zero derate"])
def test_broken_slew_thresholds_fail(tmp_path, changes, message):
    with pytest.raises(liberty.LibertyError, match=message):
        slew_thresholds(edited_library(tmp_path, *changes))


# COMPARING

def test_five_percent_either_way():
    assert within(1.0499, 1) and within(0.9501, 1)
    assert not within(1.0501, 1) and not within(0.9499, 1)
    assert not within(2, 1) and not within(0.5, 1)
    for value, reference in ((1, 0), (1, -1), (math.nan, 1), (math.inf, 1), (1, math.nan), (1, math.inf)):
        assert not within(value, reference)


def test_one_edge_just_past_the_tolerance_fails():
    entries = table_entries(liberty.read(LIB))
    for edge in EDGES:
        for factor, count in ((1.0499, 0), (1.0501, 1), (0.9501, 0), (0.9499, 1)):
            measured = {other: entry.energy * (factor if other == edge else 1) for other, entry in entries.items()}
            assert len(misses(measured, entries)) == count, (edge, factor)


# READING THE LOG

VDD = 3.3
SLEW, LOAD = 0.02, 0.001
RAMP = SLEW / 0.6
ENERGY = {("rise", "rise"): 0.11, ("rise", "fall"): 0.28, ("fall", "rise"): 0.23, ("fall", "fall"): 0.38}
HELD = -2e-9                                # A drawn from VDD throughout


def values_of(energies=ENERGY, **changes):
    """Measures of a deck whose supply draws energies (pJ) plus HELD over the window."""
    start, end = window(RAMP)
    found = {}
    for (clock, output), energy in energies.items():
        drawn = energy * 1e-12 + (LOAD * 1e-12 * VDD ** 2 if output == "rise" else 0)
        old, new = (0, VDD) if output == "rise" else (VDD, 0)
        found.update({f"{measure}_{key(clock, output)}": value for measure, value in {
            "tclk": (EDGE + RAMP / 2) * 1e-9, "slew": SLEW * 1e-9, "tq": (EDGE + 0.2) * 1e-9,
            "vqfrom": old, "vqend": new, "qdd": -drawn / VDD + HELD * (end - start),
            "ibefore": HELD, "istart": HELD, "icheck": HELD, "iend": HELD, "ilow": -5e-4, "ihigh": 4e-4}.items()})
    found.update(changes)
    return found


def log_of(values):
    return "".join(f"{name:<20}=  {value:.6e}\n" for name, value in values.items())


def test_energies_read_back_from_the_log():
    measured = measured_energies(log_of(values_of()), VDD, LOAD, SLEW, RAMP)
    assert measured == {edge: pytest.approx(energy, rel=1e-6) for edge, energy in ENERGY.items()}


GOOD_LOG = log_of(values_of())


def replaced(measure, edge, line):
    """GOOD_LOG with the line of one measure replaced, or removed where line is empty."""
    name = f"{measure}_{key(*edge)}"
    lines = [line if re.match(rf"{name}\s*=", text) else text for text in GOOD_LOG.splitlines()]
    return "".join(text + "\n" for text in lines if text)


@pytest.mark.parametrize("log", [
    replaced("qdd", ("fall", "rise"), ""),
    replaced("tq", ("fall", "fall"), ""),
    replaced("iend", ("rise", "fall"), f"iend_{key('rise', 'fall')} = -2.0.0e-09"),
    replaced("qdd", ("rise", "rise"), f"qdd_{key('rise', 'rise')} ="),
    replaced("qdd", ("rise", "rise"), f"meas tran qdd_{key('rise', 'rise')} integ failed!"),
    GOOD_LOG + f"qdd_{key('fall', 'fall')} = 1e-14\n",
    log_of(values_of(**{f"vqend_{key('fall', 'rise')}": 0.1})),
    log_of(values_of(**{f"vqfrom_{key('rise', 'fall')}": 0.2})),
    log_of(values_of(**{f"slew_{key('rise', 'rise')}": SLEW * 1.02e-9})),
    log_of(values_of(**{f"iend_{key('fall', 'fall')}": HELD - 6e-6})),
    log_of(values_of(**{f"istart_{key('fall', 'rise')}": HELD + 6e-6})),
    log_of(values_of(**{f"tq_{key('rise', 'rise')}": (EDGE - 0.1) * 1e-9})),
], ids=["missing charge", "missing Q crossing", "garbled current", "empty value", "failed measure",
        "printed twice", "Q not flipped", "Q not at the old value", "CLK slew off",
        "current still moving at the end", "current moving before the edge", "Q before CLK"])
def test_missing_garbled_or_unsettled_measures_fail(log):
    assert log != GOOD_LOG and measured_energies(GOOD_LOG, VDD, LOAD, SLEW, RAMP)
    with pytest.raises(spice.SpiceError):
        measured_energies(log, VDD, LOAD, SLEW, RAMP)
