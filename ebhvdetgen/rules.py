import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tech" / "sg13g2_hv.toml"


class RuleError(Exception):
    pass


# KEY SCHEMA: (kind, least, greatest)
LENGTH = ("um", 0.0, 100.0)
SCHEMA = {
    "kit": ("str", None, None),
    "db_unit": ("um", 0.001, 0.01),
    "row.site": ("str", None, None),
    "row.site_width": ("um", 0.2, 2.0),
    "row.height": ("um", 2.0, 20.0),
    "row.symmetry": ("str", None, None),
    "device.nmos": ("str", None, None),
    "device.pmos": ("str", None, None),
    "device.gate_length": ("um", 0.40, 2.0),
    "device.gate_pitch": ("um", 0.5, 5.0),
    "device.min_width": ("um", 0.15, 1.0),
    "device.max_fingers": ("int", 1, 64),
    "band.nmos_y0": ("um", 0.0, 20.0),
    "band.nmos_y1": ("um", 0.0, 20.0),
    "band.pmos_y0": ("um", 0.0, 20.0),
    "band.pmos_y1": ("um", 0.0, 20.0),
    "rail.layer": ("str", None, None),
    "rail.width": ("um", 0.16, 2.0),
    "well.nwell_y0": ("um", 0.0, 20.0),
    "well.nwell_y1": ("um", 0.0, 25.0),
    "well.nwell_side": ("um", 0.0, 2.0),
    "well.psd_y0": ("um", 0.0, 20.0),
    "well.psd_y1": ("um", 0.0, 25.0),
    "well.tgo_grow": ("um", 0.27, 2.0),
    "tracks.m1_pitch": ("um", 0.2, 2.0),
    "tracks.m1_offset": ("um", 0.0, 2.0),
    "tracks.m1_blocked": ("intlist", 0, 100),
    "tracks.m2_pitch": ("um", 0.2, 2.0),
    "tracks.m2_offset": ("um", 0.0, 2.0),
    "tracks.m3_pitch": ("um", 0.2, 2.0),
    "tracks.m3_offset": ("um", 0.0, 2.0),
    "tracks.m4_pitch": ("um", 0.2, 2.0),
    "tracks.m4_offset": ("um", 0.0, 2.0),
    "tracks.m5_pitch": ("um", 0.2, 2.0),
    "tracks.m5_offset": ("um", 0.0, 2.0),
    "tracks.tm1_pitch": ("um", 1.0, 10.0),
    "tracks.tm1_offset": ("um", 0.0, 10.0),
    "tracks.tm2_pitch": ("um", 1.0, 10.0),
    "tracks.tm2_offset": ("um", 0.0, 10.0),
    "pin.layer": ("str", None, None),
    "pin.via": ("um", 0.1, 1.0),
    "pin.via_side": ("um", 0.0, 0.5),
    "pin.via_end": ("um", 0.0, 0.5),
    "tap.max_spacing": ("um", 1.0, 40.0),
    "lclayout.orientation_change_penalty": ("int", 0, 100000),
    "lclayout.weight_poly": ("int", 1, 1000),
    "lclayout.weight_metal1": ("int", 1, 1000),
    "lclayout.weight_metal2": ("int", 1, 1000),
    "lclayout.via_weight_contact": ("int", 0, 1000000),
    "lclayout.via_weight_via1": ("int", 0, 1000000),
    "lclayout.place_max_candidates": ("int", 1, 100),
    "lclayout.route_max_iter": ("int", 1, 100000),
    "lclayout.time_limit": ("int", 1, 7200),
}
RULE_RANGE = ("um", 0.0, 50.0)
REQUIRED_RULES = (
    "Act_a Act_b Act_c Gat_a3 Gat_a4 Gat_b Gat_b1 Gat_c Gat_d Gat_e Cnt_a Cnt_b Cnt_c Cnt_d "
    "Cnt_e Cnt_f Cnt_g1 Cnt_g2 M1_a M1_b M1_c1 M1_d M1_e M1_e_width V1_a V1_b V1_c V1_c1 M2_a "
    "M2_b M2_c1 M2_d NW_a NW_c1 NW_d1 NW_e1 NW_f1 pSD_a pSD_c pSD_c1 pSD_d pSD_d1 pSD_i1 pSD_j1 "
    "pSD_k TGO_a TGO_c TGO_e TGO_f LU_a LU_b"
).split()
REQUIRED_LAYERS = (
    "Activ.drawing GatPoly.drawing Cont.drawing nSD.drawing Metal1.drawing Metal1.pin Metal1.text "
    "Metal2.drawing Metal2.pin Metal2.text pSD.drawing Via1.drawing NWell.drawing "
    "ThickGateOx.drawing prBoundary.boundary"
).split()
TRACK_LAYERS = ("m1", "m2", "m3", "m4", "m5", "tm1", "tm2")   # [tracks] prefixes, bottom up
AREA_RULES = ("Gat_e", "M1_d", "M2_d", "pSD_k")   # um2, not lengths
KNOWN_KITS = ("ihp-sg13g2",)


def _lookup(data, dotted):
    node = data
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            return None, False
        node = node[part]
    return node, True


def _check_value(source, key, value, kind, least, greatest):
    if kind == "str":
        if not isinstance(value, str) or not value:
            raise RuleError(f"{source}: {key} must be a non-empty string, got {value!r}")
        return value
    if kind == "int":
        if isinstance(value, bool) or not isinstance(value, int):
            raise RuleError(f"{source}: {key} must be a whole number, got {value!r}")
    elif kind == "intlist":
        if not isinstance(value, list) or not all(isinstance(v, int) and not isinstance(v, bool) for v in value):
            raise RuleError(f"{source}: {key} must be a list of whole numbers, got {value!r}")
        for v in value:
            if not least <= v <= greatest:
                raise RuleError(f"{source}: {key} entry {v} is outside {least} to {greatest}")
        return list(value)
    else:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError(f"{source}: {key} must be a number in um, got {value!r}")
        value = float(value)
    if not least <= value <= greatest:
        raise RuleError(f"{source}: {key} = {value} is outside {least} to {greatest}")
    return value


@dataclass(frozen=True)
class Rules:
    values: dict
    rules: dict
    layers: dict
    source: str

    def __getitem__(self, key):
        return self.values[key]

    def rule(self, name):
        return self.rules[name]

    def layer(self, name):
        return tuple(self.layers[name])

    def nm(self, um):
        """Length in um to whole nm (the layout's database unit), refusing values off the kit grid."""
        steps = um / self.values["db_unit"]
        if abs(steps - round(steps)) > 1e-6:
            raise RuleError(f"{um} um is off the {self.values['db_unit']} um grid")
        return int(round(um * 1000))

    # DERIVED FIGURES
    def m1_tracks(self):
        pitch, offset = self["tracks.m1_pitch"], self["tracks.m1_offset"]
        count = int(round((self["row.height"] - offset) / pitch))
        return [round(offset + i * pitch, 6) for i in range(count + 1)]

    def signal_tracks(self):
        blocked = set(self["tracks.m1_blocked"])
        tracks = self.m1_tracks()
        return [y for i, y in enumerate(tracks) if i not in blocked and 0 < i < len(tracks) - 1]

    def m1_wire_width(self):
        return max(self.rule("M1_a"), self["pin.via"] + 2 * self["pin.via_side"])


def _consistency(r: Rules):
    src = r.source
    height, site = r["row.height"], r["row.site_width"]
    if abs(height / r["tracks.m1_pitch"] - round(height / r["tracks.m1_pitch"])) > 1e-6:
        raise RuleError(f"{src}: row.height {height} is not a whole number of Metal1 tracks")
    if abs(r["device.gate_pitch"] / site - round(r["device.gate_pitch"] / site)) > 1e-6:
        raise RuleError(f"{src}: device.gate_pitch is not a whole number of sites")
    if abs(r["tracks.m2_pitch"] - site) > 1e-6 or r["tracks.m2_offset"] != 0.0:
        raise RuleError(f"{src}: Metal2 tracks must lie on the site boundaries")
    if r["device.gate_length"] < max(r.rule("Gat_a3"), r.rule("Gat_a4")):
        raise RuleError(f"{src}: device.gate_length is below Gat.a3 or Gat.a4")
    order = ["band.nmos_y0", "band.nmos_y1", "well.nwell_y0", "band.pmos_y0", "band.pmos_y1"]
    values = [r[k] for k in order]
    if values != sorted(values) or not 0 < values[0] or not values[-1] < height:
        raise RuleError(f"{src}: device bands and the NWell edge are out of order: {dict(zip(order, values))}")
    if r["band.nmos_y1"] - r["band.nmos_y0"] < r["device.min_width"]:
        raise RuleError(f"{src}: the NMOS band is narrower than device.min_width")
    if r["band.pmos_y1"] - r["band.pmos_y0"] < r["device.min_width"]:
        raise RuleError(f"{src}: the PMOS band is narrower than device.min_width")
    if r["well.nwell_y0"] - r["band.nmos_y1"] < r.rule("NW_d1") - 1e-9:
        raise RuleError(f"{src}: NWell lower edge breaks NW.d1 against the NMOS band")
    if r["band.pmos_y0"] - r["well.nwell_y0"] < r.rule("NW_c1") - 1e-9:
        raise RuleError(f"{src}: NWell lower edge breaks NW.c1 against the PMOS band")
    if r["well.nwell_y1"] - r["band.pmos_y1"] < r.rule("NW_c1") - 1e-9:
        raise RuleError(f"{src}: NWell upper edge breaks NW.c1 against the PMOS band")
    if r["well.psd_y0"] - r["band.nmos_y1"] < r.rule("pSD_j1") - 1e-9:
        raise RuleError(f"{src}: pSD lower edge breaks pSD.j1 against the NMOS band")
    if r["band.pmos_y0"] - r["well.psd_y0"] < r.rule("pSD_i1") - 1e-9:
        raise RuleError(f"{src}: pSD lower edge breaks pSD.i1 against the PMOS band")
    if 2 * r["well.tgo_grow"] < r.rule("TGO_f") or r["well.tgo_grow"] < r.rule("TGO_a"):
        raise RuleError(f"{src}: well.tgo_grow is too small for TGO.f or TGO.a")
    for layer in TRACK_LAYERS:
        if r[f"tracks.{layer}_offset"] >= r[f"tracks.{layer}_pitch"]:
            raise RuleError(f"{src}: tracks.{layer}_offset is not less than its pitch")
    for index in r["tracks.m1_blocked"]:
        if index >= len(r.m1_tracks()):
            raise RuleError(f"{src}: blocked Metal1 track {index} is past the row")
    for key in SCHEMA:
        if SCHEMA[key][0] == "um":
            r.nm(r[key])
    for name, value in r.rules.items():
        if name not in AREA_RULES:
            r.nm(value)


def check_kit(name):
    if name not in KNOWN_KITS:
        raise RuleError(f"kit {name!r} is not supported; ebhv is drawn for {', '.join(KNOWN_KITS)} only")
    return name


def read_toml(path, error, what):
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {what} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise error(f"{path}: not readable as TOML ({err})") from None


def load(path=TABLE) -> Rules:
    source = str(path)
    data = read_toml(path, RuleError, "rule table")

    values = {}
    for key, (kind, least, greatest) in SCHEMA.items():
        value, found = _lookup(data, key)
        if not found:
            raise RuleError(f"{source}: missing key {key}")
        values[key] = _check_value(source, key, value, kind, least, greatest)

    rules = {}
    table = data.get("rules")
    if not isinstance(table, dict):
        raise RuleError(f"{source}: missing table [rules]")
    for name in REQUIRED_RULES:
        if name not in table:
            raise RuleError(f"{source}: missing key rules.{name}")
    for name, value in table.items():
        rules[name] = _check_value(source, f"rules.{name}", value, *RULE_RANGE)

    layers = {}
    table = data.get("layers")
    if not isinstance(table, dict):
        raise RuleError(f"{source}: missing table [layers]")
    for name in REQUIRED_LAYERS:
        if name not in table:
            raise RuleError(f"{source}: missing key layers.{name}")
    for name, value in table.items():
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) and 0 <= v < 65536 for v in value)):
            raise RuleError(f"{source}: layers.{name} must be [layer, datatype], got {value!r}")
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9]*\.[a-z]+", name):
            raise RuleError(f"{source}: layer name {name!r} is not of the form Layer.purpose")
        layers[name] = tuple(value)

    check_kit(values["kit"])
    result = Rules(values=values, rules=rules, layers=layers, source=source)
    _consistency(result)
    return result


def kit_layer_map(lyp_path):
    """Layer names and numbers from the kit's KLayout layer properties."""
    text = Path(lyp_path).read_text()
    found = {}
    for name, src in re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", text):
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", src.strip())
        if match:
            found[name] = (int(match.group(1)), int(match.group(2)))
    if not found:
        raise RuleError(f"{lyp_path}: no layers read")
    return found


def check_layers(rules: Rules, lyp_path):
    kit = kit_layer_map(lyp_path)
    for name, number in rules.layers.items():
        if name not in kit:
            raise RuleError(f"{rules.source}: layer {name} is not in {lyp_path}")
        if kit[name] != number:
            raise RuleError(f"{rules.source}: layer {name} is {number}, the kit has {kit[name]}")
