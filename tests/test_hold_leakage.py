import subprocess

import pytest

from conftest import ROOT
from ebhvdetgen import liberty, spice

DECK = ROOT / "benches" / "detff_hold_leakage.sp"
CELL = "ebhv_detff_cfi_1"
CORNER = "slow_3p00V_m40C"                  # where the crowbar behind the degraded high at x decays slowest
STATE = {"CLK": 1, "D": 0, "Q": 0}          # the bench's state at its end: x high through P1
FACTOR = 1.35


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


def test_when_strings_read_and_garbled_fail():
    assert state_of("CLK&!D&!Q") == {"CLK": 1, "D": 0, "Q": 0}
    assert state_of("!Q&CLK&!D") == state_of("CLK&!D&!Q")
    for garbled in ("CLK&&D", "CLK|D", "CLK&CLK"):
        with pytest.raises(ValueError):
            state_of(garbled)


@pytest.mark.xfail(strict=True, reason="listed miss: at slow_3p00V_m40C the crowbar behind the degraded high at x has not "
                   "decayed after a 10 ms hold (0.17 uW against 0.38 pW in Liberty); plan:case:x_high_hold_leakage")
def test_dc_leakage_of_the_x_high_state_matches_a_10_ms_hold():
    done = subprocess.run(["signoff", "extract", "signoff/ebhv.toml", CELL], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    corner = next(c for c in spice.corners() if c.name == CORNER)
    text = DECK.read_text()
    for key, value in (("@MODEL@", corner.model), ("@NETLIST@", str(ROOT / "build" / "extracted" / f"{CELL}.spice")),
                       ("@TEMP@", f"{corner.temp:g}"), ("@VDD@", f"{corner.vdd:g}")):
        text = text.replace(key, value)
    values = spice.read_measures(spice.run(text, ROOT / "build" / "char" / "hold_leakage"), ["q_end", "x_end", "i_end"])
    assert values["q_end"] < 0.1 * corner.vdd and values["x_end"] > 0.5 * corner.vdd
    held_pw = -values["i_end"] * corner.vdd * 1e12
    library = liberty.read(ROOT / "lib" / f"ebhv_{CORNER}.lib")
    table_pw = leakage_pw(library, CELL, STATE)
    assert held_pw > 0 and table_pw > 0
    assert 1 / FACTOR <= table_pw / held_pw <= FACTOR, (table_pw, held_pw)
