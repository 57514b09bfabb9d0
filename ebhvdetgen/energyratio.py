import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import build, spice

CELL = "ebhv_detff_cfi_1"
CLOCK_TO_Q = "Q"
KIND = "energy"
TO_FJ = {"aJ": 1e-3, "fJ": 1.0, "pJ": 1e3, "nJ": 1e6}

# TEXT OF AN ENERGY ITEM
TEXT = re.compile(
    r"rise_power plus fall_power from (?P<related>\w+), when (?P<when>[^,;]+), "
    rf"is (?P<ours>{spice.NUMBER}) (?P<ours_unit>[a-zA-Z]+) "
    rf"at slew (?P<slew>{spice.NUMBER} \w+), load (?P<load>{spice.NUMBER} \w+); "
    rf"in ngspice the supplies give (?P<low>{spice.NUMBER})(?: to (?P<high>{spice.NUMBER}))? "
    r"(?P<ngspice_unit>[a-zA-Z]+) beyond leakage(?: and the load's CV2)?")


class EnergyRatioError(Exception):
    pass


@dataclass(frozen=True)
class Item:
    corner: str
    pin: str
    related: str
    when: str
    slew: str
    load: str
    ours: float                 # fJ
    ngspice: tuple              # fJ, one value or the two ends of a range
    status: str

    @property
    def ratios(self):
        return tuple(self.ours / value for value in self.ngspice)


def energy(number, unit, where):
    if unit not in TO_FJ:
        raise EnergyRatioError(f"{where}: unknown energy unit {unit!r}")
    value = float(number) * TO_FJ[unit]
    if value <= 0:
        raise EnergyRatioError(f"{where}: energy {number} {unit} is not positive, so no ratio can be taken")
    return value


def parse_item(entry, corner, pin):
    where = entry["name"]
    text, status = entry.get("text"), entry.get("status")
    if not isinstance(text, str) or not isinstance(status, str) or not status:
        raise EnergyRatioError(f"{where}: item has no text or no status")
    match = TEXT.fullmatch(text)
    if not match:
        raise EnergyRatioError(f"{where}: cannot read {text!r}")

    ours = energy(match["ours"], match["ours_unit"], where)
    ends = [match["low"]] + ([match["high"]] if match["high"] else [])
    ngspice = tuple(energy(end, match["ngspice_unit"], where) for end in ends)
    if len(ngspice) == 2 and ngspice[0] > ngspice[1]:
        raise EnergyRatioError(f"{where}: ngspice range {ends[0]} to {ends[1]} runs backwards")
    return Item(corner, pin, match["related"], match["when"], match["slew"], match["load"], ours, ngspice, status)


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise EnergyRatioError(f"{path}: cannot read ({error.strerror or error})") from None
    except ValueError as error:
        raise EnergyRatioError(f"{path}: not JSON ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise EnergyRatioError(f"{path}: no checks, so not a signoff report")
    arcs = checks.get("arcs")
    if not isinstance(arcs, dict):
        raise EnergyRatioError(f"{path}: no arcs check")
    if not isinstance(arcs.get("items"), list) or not arcs["items"]:
        raise EnergyRatioError(f"{path}: the arcs check has no items")
    return report, arcs["items"]


def energy_items(entries, corners, cell=CELL):
    """Every energy item of the cell in corner order. Each corner must have the same pins, Q among them."""
    found, names = [], set()
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise EnergyRatioError(f"arcs item {entry!r} has no name")
        parts = entry["name"].split("/")
        if parts[0] != cell or len(parts) < 3 or parts[2] != KIND:
            continue
        if len(parts) != 4:
            raise EnergyRatioError(f"{entry['name']}: unexpected energy item name")
        if parts[1] not in corners:
            raise EnergyRatioError(f"{entry['name']}: corner {parts[1]} is not in the limits")
        if entry["name"] in names:
            raise EnergyRatioError(f"{entry['name']}: item appears twice")
        names.add(entry["name"])
        found.append(parse_item(entry, parts[1], parts[3]))

    every = {item.pin for item in found}
    for corner in corners:
        pins = {item.pin for item in found if item.corner == corner}
        if not pins:
            raise EnergyRatioError(f"{cell}: no energy item at {corner}")
        if CLOCK_TO_Q not in pins:
            raise EnergyRatioError(f"{cell}: no energy item for {CLOCK_TO_Q} at {corner}")
        if pins != every:
            raise EnergyRatioError(f"{cell}: no energy item for {', '.join(sorted(every - pins))} at {corner}")
    return sorted(found, key=lambda item: corners.index(item.corner))


def clock_to_q(items):
    return [item for item in items if item.pin == CLOCK_TO_Q]


def extremes(items):
    """Smallest and largest CLK-to-Q ratio, each as (ratio, corner), over both ends of a range."""
    ratios = [(ratio, item.corner) for item in clock_to_q(items) for ratio in item.ratios]
    return min(ratios, key=lambda pair: pair[0]), max(ratios, key=lambda pair: pair[0])


# REPORT

def cell_text(text):
    return text.replace("|", "\\|")


def figures(values, digits):
    return " to ".join(f"{value:.{digits}}" for value in values)


def run_name():
    """The commit this runs at, as ebhvdetgen.build names a make run."""
    return build.run_name().replace("make", "signoff run", 1)


def render(items, source, run, version=None):
    signoff = f" (signoff {version})" if isinstance(version, str) and version else ""
    lines = [f"# Energy of {CELL} against sign-off", "",
             f"Written by ebhvdetgen.energyratio from {source}, the report of one `signoff run`{signoff}. "
             f"Run: {run}.", "",
             f"We read the {len(items)} energy items of {CELL} in the arcs check and ran no simulation. "
             "Ours is rise_power plus fall_power of the Liberty table at the point given, and ngspice is "
             "the energy that signoff's simulation draws from the supplies beyond leakage and the load's C V^2. "
             "The ratio is ours over ngspice, given against each end where signoff reports a range. "
             "Status is signoff's verdict on the item.", "",
             "| Corner | Pin | From | When | Slew, load | Ours (fJ) | ngspice (fJ) | Ratio | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for item in items:
        cells = [item.corner, item.pin, item.related, cell_text(item.when), f"{item.slew}, {item.load}",
                 f"{item.ours:.4g}", figures(item.ngspice, "4g"), figures(item.ratios, "2f"), cell_text(item.status)]
        lines.append(f"| {' | '.join(cells)} |")

    (low, low_corner), (high, high_corner) = extremes(items)
    lines += ["", "## CLK to Q", "",
              f"Ratio of the CLK-to-Q energy (item {CELL}/CORNER/{KIND}/{CLOCK_TO_Q}) at each corner:", ""]
    lines += [f"- {item.corner}: {figures(item.ratios, '2f')}" for item in clock_to_q(items)]
    lines += ["", f"Over the corners it lies between {low:.2f} ({low_corner}) and {high:.2f} ({high_corner})."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ebhvdetgen.energyratio",
                                     description=f"energy tables of {CELL} against signoff's ngspice runs")
    parser.add_argument("report", type=Path, help="report.json of a signoff run")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--run", help="run name for the report; default: signoff at the current commit")
    arguments = parser.parse_args(argv)

    try:
        corners = [corner.name for corner in spice.corners()]
        report, entries = read_report(arguments.report)
        items = energy_items(entries, corners)
    except (EnergyRatioError, spice.SpiceError) as error:
        print(f"energyratio: {error}", file=sys.stderr)
        return 1

    text = render(items, arguments.report, arguments.run or run_name(), report.get("version"))
    if arguments.out:
        from .lef import write_atomic
        try:
            write_atomic(arguments.out, text)
        except OSError as error:
            print(f"energyratio: cannot write {arguments.out} ({error.strerror or error})", file=sys.stderr)
            return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
