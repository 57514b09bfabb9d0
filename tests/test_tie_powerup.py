import subprocess

import pytest

from conftest import ROOT
from ebhvdetgen import spice, tiebench

GOOD = {"vdd_ramp": 1.5, "hi_ramp": 1.5, "lo_ramp": 0.0, "vdd_end": 3.0, "hi_end": 3.0, "lo_end": 0.0}


def test_settled_outputs_pass():
    assert tiebench.judge(GOOD) == []


@pytest.mark.parametrize("name,edge,past", [
    ("hi_ramp", 1.35, 1.349), ("lo_ramp", 0.15, 0.151), ("hi_end", 2.7, 2.699), ("lo_end", 0.3, 0.301)])
def test_each_limit_just_past_fails(name, edge, past):
    assert tiebench.judge(dict(GOOD, **{name: edge})) == []
    assert len(tiebench.judge(dict(GOOD, **{name: past}))) == 1


def test_ramp_that_did_not_run_fails():
    with pytest.raises(spice.SpiceError, match="did not run"):
        tiebench.judge(dict(GOOD, vdd_ramp=0.0))


LOG = "hi_ramp             =  1.499969e+00\nlo_ramp             =  2.7e-06\n"


def test_measures_read():
    assert spice.read_measures(LOG, ["hi_ramp", "lo_ramp"]) == {"hi_ramp": 1.499969, "lo_ramp": 2.7e-06}


@pytest.mark.parametrize("text,message", [
    (LOG.replace("lo_ramp", "lo_rump"), "is missing"),
    (LOG + "lo_ramp = 3.0\n", "printed 2 times"),
    ("hi_ramp = 1.5\nError: measure  lo_ramp  : failed\n", "failed"),
    (LOG.replace("2.7e-06", "nan"), "cannot read"),
    (LOG.replace("2.7e-06", "2.7e-06x"), "cannot read"),
])
def test_missing_failed_or_garbled_measure_fails(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_measures(text, ["hi_ramp", "lo_ramp"])


@pytest.mark.parametrize("text", [
    "Warning: source stepping failed\nNote: Transient op started\n",
    "Note: Transient op started\nNote: Transient op finished successfully\n",
])
def test_operating_point_from_the_last_fallback_fails(text):
    with pytest.raises(spice.SpiceError, match="did not converge"):
        spice.converged("Note: Starting dynamic gmin stepping\n" + text)


def test_operating_point_after_gmin_stepping_passes():
    log = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
    assert spice.converged(log) == log


@pytest.fixture(scope="module")
def netlist():
    done = subprocess.run(["signoff", "extract", "signoff/ebhv.toml", "ebhv_tie_1"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return ROOT / "build" / "extracted" / "ebhv_tie_1.spice"


@pytest.mark.parametrize("corner", spice.corners(), ids=lambda c: c.name)
def test_tie_powers_up_right(netlist, corner, tmp_path):
    values = tiebench.run(corner, netlist, tmp_path / corner.name)
    assert tiebench.judge(values) == []
