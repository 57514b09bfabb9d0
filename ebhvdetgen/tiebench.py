from pathlib import Path

from . import spice
from .rules import ROOT

DECK = ROOT / "benches" / "tie_powerup.sp"
MEASURES = ("vdd_ramp", "hi_ramp", "lo_ramp", "vdd_end", "hi_end", "lo_end")
SHARE = 0.1                     # an output counts as settled within 10 % of its rail


def deck(corner, netlist):
    text = DECK.read_text()
    for key, value in (("@MODEL@", corner.model), ("@NETLIST@", str(Path(netlist).resolve())),
                       ("@TEMP@", f"{corner.temp:g}"), ("@VDD@", f"{corner.vdd:g}")):
        if key not in text:
            raise spice.SpiceError(f"{DECK}: placeholder {key} missing")
        text = text.replace(key, value)
    return text


def judge(values):
    """Failures of the power-up: HI below 90 % of VDD or LO above 10 % of VDD, mid-ramp or settled."""
    failures = []
    for stage in ("ramp", "end"):
        vdd = values[f"vdd_{stage}"]
        if vdd <= 0:
            raise spice.SpiceError(f"VDD at {stage} is {vdd} V; the ramp did not run")
        if values[f"hi_{stage}"] < (1 - SHARE) * vdd:
            failures.append(f"HI is {values[f'hi_{stage}']:.3f} V of {vdd:.3f} V at {stage}")
        if values[f"lo_{stage}"] > SHARE * vdd:
            failures.append(f"LO is {values[f'lo_{stage}']:.3f} V of {vdd:.3f} V at {stage}")
    return failures


def run(corner, netlist, run_dir):
    log = spice.converged(spice.run(deck(corner, netlist), run_dir), f"{run_dir}/ngspice.log")
    return spice.read_measures(log, MEASURES, f"{run_dir}/ngspice.log")
