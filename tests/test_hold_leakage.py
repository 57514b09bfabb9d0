import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from conftest import ROOT
from ebhvdetgen import liberty, spice

BENCH = ROOT / "benches" / "detff_held.sp"
CELL = "ebhv_detff_cfi_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"
CORNERS = ("typ_3p30V_27C", "typ_3p30V_125C")
FACTOR = 1.35                               # Liberty leakage against the held-state bench
CLOSED_FORM_CORNER = "typ_3p30V_125C"
CLOSED_FORM_FACTOR = 2
STATES = [{"CLK": clock, "D": data, "Q": stored} for clock in (0, 1) for data in (0, 1) for stored in (0, 1)]


def state_of(when):
    """{pin: 0 or 1} of a Liberty when string such as CLK&!D&!Q; anything else is refused."""
    state = {}
    for term in when.split("&"):
        name = term.strip().lstrip("!")
        if not name.isidentifier() or name in state:
            raise ValueError(f"cannot read when {when!r}")
        state[name] = 0 if term.strip().startswith("!") else 1
    return state


def leakage_pw(library, cell, state):
    found = [liberty.number(group, "value") for group in library.child("cell", cell).children("leakage_power")
             if state_of(liberty.attribute(group, "when")) == state]
    if len(found) != 1:
        raise ValueError(f"{cell}: {len(found)} leakage_power groups for {state}")
    return found[0]


def within(value, reference, factor):
    """True if value is within factor of reference either way; a value that is not positive and finite is out."""
    if not (0 < value < math.inf and 0 < reference < math.inf):
        return False
    return 1 / factor <= value / reference <= factor


def corner_named(name):
    return next(corner for corner in spice.corners() if corner.name == name)


# HELD-STATE BENCH FOR NGSPICE ALONE

def standalone(text, corner, netlist):
    """The signoff deck at one corner: the kit's models, the extracted cell, the temperature and vdd added."""
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise ValueError("the deck has no title line")
    if re.search(r"(?im)^\.(lib|temp)\b", body):
        raise ValueError("the deck sets its own models or temperature, which signoff supplies")
    body, count = re.subn(r"(?m)^\.param vdd=\{vdd\}", f".param vdd={corner.vdd:g}", body)
    if count != 1:
        raise ValueError(f"the deck has {count} lines '.param vdd={{vdd}}', not one")
    return "\n".join([title, f".lib cornerMOShv.lib {corner.model}", f'.include "{netlist}"',
                      f".temp {corner.temp:g}", body])


def figure(state):
    return "cfi_state_clk{CLK}_d{D}_q{Q}_nw".format(**state)


def held_nw(log):
    """nW of every stored state, in the order of STATES, after checking that cfi_power_nw is the largest."""
    names = [figure(state) for state in STATES]
    values = spice.read_measures(log, names + ["cfi_power_nw"], "held-state bench")
    powers = [values[name] for name in names]
    if not math.isclose(values["cfi_power_nw"], max(powers), rel_tol=1e-6):
        raise spice.SpiceError(f"held-state bench: cfi_power_nw = {values['cfi_power_nw']:g}, "
                               f"but the largest state draws {max(powers):g} nW")
    return powers


def run_all(decks, folder):
    """Every deck in a folder of its own, as parallel ngspice processes."""
    with ThreadPoolExecutor(len(decks)) as pool:
        jobs = {name: pool.submit(spice.run, text, folder / name, 120) for name, text in decks.items()}
    return {name: job.result() for name, job in jobs.items()}


@pytest.fixture(scope="module")
def netlist():
    done = subprocess.run(["signoff", "extract", "signoff/ebhv.toml", CELL], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return ROOT / "build" / "extracted" / f"{CELL}.spice"


@pytest.fixture(scope="module")
def held(netlist, tmp_path_factory):
    text = BENCH.read_text()
    decks = {name: standalone(text, corner_named(name), netlist) for name in CORNERS}
    logs = run_all(decks, tmp_path_factory.mktemp("held"))
    return {name: held_nw(spice.converged(log, name)) for name, log in logs.items()}


# LIBERTY AGAINST THE BENCH

@pytest.mark.parametrize("name", CORNERS)
def test_liberty_leakage_of_every_state_matches_the_held_bench(held, name):
    library = liberty.read(ROOT / "lib" / f"ebhv_{name}.lib")
    misses = []
    for state, bench_nw in zip(STATES, held[name]):
        table_pw = leakage_pw(library, CELL, state)
        if not within(table_pw, bench_nw * 1e3, FACTOR):
            misses.append(f"{figure(state)}: Liberty {table_pw:.4g} pW, bench {bench_nw * 1e3:.4g} pW")
    assert not misses, misses


# In the state CLK = 1, D = 1, Q = 0 at 125 C the D driver supplies about 13 % of the power, and Liberty sums
# every source, so a bench that left the input drivers out would miss it by more than this.
SOURCES_FACTOR = 1.05


def test_the_bench_sums_the_input_drivers_as_liberty_does(held):
    library = liberty.read(ROOT / "lib" / f"ebhv_{CLOSED_FORM_CORNER}.lib")
    table_pw = leakage_pw(library, CELL, CLOSED_FORM_STATE)
    bench_pw = held[CLOSED_FORM_CORNER][STATES.index(CLOSED_FORM_STATE)] * 1e3
    assert within(table_pw, bench_pw, SOURCES_FACTOR), (table_pw, bench_pw)


def test_sources_comparison_refuses_the_driver_share():
    assert within(1.049, 1, SOURCES_FACTOR) and within(1, 1.049, SOURCES_FACTOR)
    assert not within(1.051, 1, SOURCES_FACTOR) and not within(1, 1.051, SOURCES_FACTOR)
    assert not within(1.860, 1.608, SOURCES_FACTOR)


def test_a_bit_not_written_or_not_held_voids_the_run(netlist, tmp_path):
    text = BENCH.read_text()
    source = "Vd_c1d1q1 d_c1d1q1 0 pwl(0 0 {data1} 0 {data1 + ramp} {vdd})"
    assert text.count(source) == 1
    corner = corner_named("typ_3p30V_27C")
    broken = {"last_edge_stores_0": "Vd_c1d1q1 d_c1d1q1 0 0",
              "first_edge_stores_1": "Vd_c1d1q1 d_c1d1q1 0 {vdd}"}
    decks = {name: standalone(text.replace(source, line), corner, netlist) for name, line in broken.items()}
    with ThreadPoolExecutor(len(decks)) as pool:
        jobs = {name: pool.submit(spice.run, deck, tmp_path / name, 120) for name, deck in decks.items()}
    for name, job in jobs.items():
        with pytest.raises(spice.SpiceError):
            job.result()
        log = (tmp_path / name / "ngspice.log").read_text()
        assert re.search(r"(?m)^\s*meas tran power_c1d1q1 .*failed", log), name


# READING AND COMPARING

def test_within_a_factor_both_ways():
    assert within(1.349, 1, FACTOR) and within(1, 1.349, FACTOR)
    assert not within(1.351, 1, FACTOR) and not within(1, 1.351, FACTOR)
    for value in (0, -1, math.nan, math.inf):
        assert not within(value, 1, FACTOR) and not within(1, value, FACTOR)


def held_log(powers, largest=None):
    lines = [f"{figure(state)} = {power:g}" for state, power in zip(STATES, powers)]
    return "\n".join(lines + [f"cfi_power_nw = {max(powers) if largest is None else largest:g}"]) + "\n"


def test_held_figures_read_with_the_largest_first_or_last():
    rising = [0.1 * (number + 1) for number in range(len(STATES))]
    assert held_nw(held_log(rising)) == pytest.approx(rising)
    assert held_nw(held_log(rising[::-1])) == pytest.approx(rising[::-1])
    for powers in (rising, rising[::-1]):
        with pytest.raises(spice.SpiceError):
            held_nw(held_log(powers, largest=min(powers)))


GOOD_LOG = held_log([1.0] * len(STATES))


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace(f"{figure(STATES[3])} = 1\n", ""),
    GOOD_LOG.replace("cfi_power_nw = 1\n", ""),
    GOOD_LOG.replace(f"{figure(STATES[5])} = 1", f"{figure(STATES[5])} = 1.0.3"),
    GOOD_LOG.replace("cfi_power_nw = 1", "cfi_power_nw = "),
    GOOD_LOG + "cfi_power_nw = 1\n",
], ids=["missing state", "missing largest", "garbled number", "empty echo", "printed twice"])
def test_held_figures_missing_or_garbled_fail(log):
    assert held_nw(GOOD_LOG) == [1.0] * len(STATES)
    with pytest.raises(spice.SpiceError):
        held_nw(log)


def test_standalone_deck_takes_the_corner(tmp_path):
    corner = corner_named("typ_3p30V_125C")
    bench = BENCH.read_text()
    text = standalone(bench, corner, tmp_path / "cell.spice")
    assert text.splitlines()[0] == bench.splitlines()[0]
    assert ".lib cornerMOShv.lib mos_tt" in text and ".temp 125" in text
    assert re.search(r"(?m)^\.param vdd=3\.3 ramp=", text) and ".param vdd={vdd}" not in text
    for garbled in (bench.replace(".param vdd={vdd}", ".param vdd=3.3"), bench + ".temp 27\n", bench.lstrip("*")):
        with pytest.raises(ValueError):
            standalone(garbled, corner, tmp_path / "cell.spice")


# CLOSED FORM AT ONE STATE
# In the state CLK = 1, D = 1, Q = 0, the high CLK closes the loop of path 1, which holds Q: a1 = fb = Q = 0 and
# b1 = x = VDD. Path 2 samples D through TG2, so a2 = VDD and b2 = 0, and clkb = 0. The supply power is then VDD
# times the off currents of the devices below, each off with VDD between drain and source. Every other device of
# the cell is on.
LEVELS = {"CLK": 1, "clkb": 0, "D": 1, "a1": 0, "b1": 1, "a2": 1, "b2": 0, "x": 1, "fb": 0, "Q": 0, "VDD": 1, "VSS": 0}
CLOSED_FORM_STATE = {"CLK": 1, "D": 1, "Q": 0}
OFF_DEVICES = {                             # device: why it is off with VDD across it
    "MCKP": "gate CLK high, clkb low",
    "MTG1N": "gate clkb low, D high against a1 low",
    "MTG1P": "gate CLK high, D high against a1 low",
    "MI1N": "gate a1 low, b1 high",
    "MI2P0": "gate a2 high, b2 low",
    "MI2P1": "gate a2 high, b2 low",
    "MP3": "gate clkb low, x high against b2 low",
    "MP4": "gate clkb low, a2 high against fb low",
    "MI3P": "gate x high, fb low",
    "MI4P": "gate x high, Q low",
    "MKA1": "gate b1 high, a1 low",
}


@dataclass(frozen=True)
class Device:
    kind: str                               # nmos or pmos
    drain: str
    gate: str
    source: str
    width: float                            # um, at L = 0.45 um


def devices(path=SCHEMATIC):
    found = {}
    for line in path.read_text().splitlines():
        if not line.startswith("M"):
            continue
        match = re.fullmatch(r"(M\w+) (\w+) (\w+) (\w+) \w+ sg13_hv_(nmos|pmos) w=([\d.]+)u l=0\.45u ng=1", line)
        if not match:
            raise ValueError(f"{path.name}: cannot read {line!r}")
        name, drain, gate, source, kind, width = match.groups()
        found[name] = Device(kind, drain, gate, source, float(width))
    return found


def off_with_vdd_across(cell_devices, levels):
    return sorted(name for name, device in cell_devices.items()
                  if levels[device.gate] == (0 if device.kind == "nmos" else 1)
                  and levels[device.drain] != levels[device.source])


def off_current_deck(corner, sizes):
    """Single devices with the gate at its off level, the source and bulk at their rail and |Vds| = VDD."""
    lines = ["* off currents of single sg13_hv devices", f".lib cornerMOShv.lib {corner.model}",
             f".temp {corner.temp:g}", ".options abstol=1e-15 gmin=1e-15", f"vvdd vdd 0 {corner.vdd:g}"]
    control = [".control", "op"]
    for kind, width in sizes:
        name = f"{kind}_{round(width * 100):03d}"
        if kind == "nmos":
            lines += [f"vd_{name} d_{name} 0 {corner.vdd:g}", f"x{name} d_{name} 0 0 0 sg13_hv_nmos w={width:g}u l=0.45u"]
            control += [f"let off_{name} = -i(vd_{name})", f"print off_{name}"]
        else:
            lines += [f"vd_{name} d_{name} 0 0", f"x{name} d_{name} vdd vdd vdd sg13_hv_pmos w={width:g}u l=0.45u"]
            control += [f"let off_{name} = i(vd_{name})", f"print off_{name}"]
    return "\n".join(lines + control + ["quit", ".endc", ".end"]) + "\n"


def off_currents(log, sizes):
    """{(kind, width): amperes}; a current that is not positive fails."""
    names = {size: f"off_{size[0]}_{round(size[1] * 100):03d}" for size in sizes}
    values = spice.read_measures(log, list(names.values()), "off-current run")
    for size, name in names.items():
        if not values[name] > 0:
            raise spice.SpiceError(f"off-current run: {name} = {values[name]:g} A is not positive")
    return {size: values[name] for size, name in names.items()}


def test_off_devices_follow_from_the_schematic():
    assert {pin: LEVELS[pin] for pin in CLOSED_FORM_STATE} == CLOSED_FORM_STATE
    assert off_with_vdd_across(devices(), LEVELS) == sorted(OFF_DEVICES)


def test_closed_form_power_of_one_state_matches_the_held_bench(held, tmp_path):
    corner = corner_named(CLOSED_FORM_CORNER)
    cell_devices = devices()
    sizes = sorted({(device.kind, device.width) for device in cell_devices.values()})
    currents = off_currents(spice.run(off_current_deck(corner, sizes), tmp_path / "off", 60), sizes)
    closed_nw = corner.vdd * 1e9 * sum(currents[cell_devices[name].kind, cell_devices[name].width]
                                       for name in OFF_DEVICES)
    bench_nw = held[CLOSED_FORM_CORNER][STATES.index(CLOSED_FORM_STATE)]
    assert within(closed_nw, bench_nw, CLOSED_FORM_FACTOR), (closed_nw, bench_nw)


def test_closed_form_comparison_refuses_a_factor_of_2():
    assert within(1.999 * 1.86, 1.86, CLOSED_FORM_FACTOR) and within(1.86 / 1.999, 1.86, CLOSED_FORM_FACTOR)
    assert not within(2.001 * 1.86, 1.86, CLOSED_FORM_FACTOR) and not within(1.86 / 2.001, 1.86, CLOSED_FORM_FACTOR)


def test_off_currents_missing_or_not_positive_fail():
    sizes = [("nmos", 0.3), ("pmos", 1.8)]
    assert off_currents("off_nmos_030 = 2.7e-11\noff_pmos_180 = 8.4e-11\n", sizes) == {
        ("nmos", 0.3): 2.7e-11, ("pmos", 1.8): 8.4e-11}
    for log in ("off_nmos_030 = 2.7e-11\n", "off_nmos_030 = 2.7e-11\noff_pmos_180 = -8.4e-11\n",
                "off_nmos_030 = 2.7e-11\noff_pmos_180 = 0\n", "off_nmos_030 = 2.7e-1.1\noff_pmos_180 = 8.4e-11\n"):
        with pytest.raises(spice.SpiceError):
            off_currents(log, sizes)


def test_when_strings_read_and_garbled_fail():
    assert state_of("CLK&!D&!Q") == {"CLK": 1, "D": 0, "Q": 0}
    assert state_of("!Q&CLK&!D") == state_of("CLK&!D&!Q")
    for garbled in ("CLK&&D", "CLK|D", "CLK&CLK"):
        with pytest.raises(ValueError):
            state_of(garbled)
