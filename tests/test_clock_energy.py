import re

from conftest import ROOT
from ebhvdetgen import liberty

LIB = ROOT / "lib" / "ebhv_typ_3p30V_27C.lib"
NETLIST = ROOT / "build" / "extracted" / "ebhv_detff_cfi_1.spice"
VDD = 3.3

# HAND VALUES FROM THE KIT'S PSP PARAMETERS (sg13g2_moshv_parm.lib, typical)
EPSILON_OX = 3.9 * 8.854e-12            # F/m
TOX = {"sg13_hv_nmos": 7.4256e-9, "sg13_hv_pmos": 6.945e-9}
JUNCTION_AREA = {"sg13_hv_nmos": 0.85856e-3, "sg13_hv_pmos": 0.8095e-3}           # F/m2 at zero bias
JUNCTION_EDGE = {"sg13_hv_nmos": 2.4557e-11, "sg13_hv_pmos": 4.2583e-11}         # F/m at zero bias
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    assert match, f"cannot read {text!r}"
    return float(match.group(1)) * SI[match.group(2)]


def node_capacitance(netlist, node):
    """Wiring, gate and zero-bias junction capacitance (F) on one node of the extracted flip-flop."""
    wiring = gate = junction = 0.0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower().startswith("c") and node in fields[1:3]:
            wiring += value(fields[3])
        elif fields[0].lower().startswith("x") and len(fields) > 5 and fields[5] in TOX:
            drain, gate_node, source, model = fields[1], fields[2], fields[3], fields[5]
            parameters = dict(part.split("=", 1) for part in fields[6:] if "=" in part)
            if gate_node == node:
                gate += EPSILON_OX / TOX[model] * value(parameters["w"]) * value(parameters["l"])
            for terminal, side in ((drain, "d"), (source, "s")):
                if terminal == node:
                    junction += (JUNCTION_AREA[model] * value(parameters[f"a{side}"])
                                 + JUNCTION_EDGE[model] * value(parameters[f"p{side}"]))
    return wiring, gate, junction


def clock_energies(path):
    """Rise and fall energy (J) of CLK with D equal to Q, the mean of both stored values, at the least slew."""
    library = liberty.read(path)
    pin = library.child("cell", "ebhv_detff_cfi_1").child("pin", "CLK")
    found = {"rise": [], "fall": []}
    for group in pin.children("internal_power"):
        for edge in found:
            _, values = liberty.row(library, group.child(f"{edge}_power"))
            found[edge].append(values[0] * 1e-12)
    assert all(len(values) == 2 for values in found.values()), "expected one group for each stored value"
    return {edge: sum(values) / 2 for edge, values in found.items()}


def test_clock_energy_against_the_charge_of_the_inverted_clock():
    # A falling CLK raises clkb, whose charge comes from VDD; a rising CLK empties it into VSS. The CLK pin
    # drives the other pass gates straight from its own driver, so they cost VDD nothing.
    wiring, gate, junction = node_capacitance(NETLIST, "clkb")
    hand = (wiring + gate + junction) * VDD ** 2
    assert 8e-15 < wiring + gate + junction < 14e-15
    energy = clock_energies(LIB)
    assert 0.7 < energy["fall"] / hand < 1.4
    assert abs(energy["rise"]) < 0.2 * hand
    assert 0.7 < (energy["rise"] + energy["fall"]) / hand < 1.4
