import json

import pytest

from conftest import ROOT
from ebhvdetgen import energyratio, spice
from ebhvdetgen.energyratio import EnergyRatioError

CASES = ROOT / "tests" / "cases" / "energyratio"
REPORT = CASES / "report.json"
CORNERS = [corner.name for corner in spice.corners()]
CELL = energyratio.CELL
RANGE_CORNER = "typ_3p30V_125C"


def edited(tmp_path, old, new):
    text = REPORT.read_text()
    assert text.count(old) == 1
    path = tmp_path / "report.json"
    path.write_text(text.replace(old, new))
    return path


def rewritten(tmp_path, change):
    """The fixture with change applied to its list of arcs items."""
    report = json.loads(REPORT.read_text())
    report["checks"]["arcs"]["items"] = change(report["checks"]["arcs"]["items"])
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def energy_text(ours, ngspice):
    return (f"rise_power plus fall_power from CLK, when 1, is {ours:g} fJ at slew 20 ps, load 1 fF; "
            f"in ngspice the supplies give {ngspice:g} fJ beyond leakage and the load's CV2")


def clock_to_q_report(tmp_path, pairs):
    """A report with only the Q energy item at each corner, pairs[corner] = (ours, ngspice)."""
    items = [{"name": f"{CELL}/{corner}/energy/Q", "status": "pass", "text": energy_text(*pairs[corner])}
             for corner in CORNERS]
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"version": "1.6c", "checks": {"arcs": {"status": "pass", "items": items}}}))
    return path


def items_of(path):
    _, entries = energyratio.read_report(path)
    return energyratio.energy_items(entries, CORNERS)


def run(capsys, *argv):
    code = energyratio.main([str(argument) for argument in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# READING THE ITEMS

def test_reads_every_energy_item_of_the_cell_in_corner_order():
    items = items_of(REPORT)
    assert [(item.corner, item.pin) for item in items] == [(corner, pin) for corner in CORNERS
                                                           for pin in ("CLK", "D", "Q")]
    typical = next(item for item in items if (item.corner, item.pin) == ("typ_3p30V_27C", "Q"))
    assert typical == energyratio.Item("typ_3p30V_27C", "Q", "CLK", "1", "20 ps", "1 fF", 523.1, (272.3,), "pass")
    assert typical.ratios == pytest.approx((523.1 / 272.3,))
    clock = next(item for item in items if (item.corner, item.pin) == (RANGE_CORNER, "CLK"))
    assert (clock.related, clock.when, clock.ours, clock.ngspice) == ("CLK", "!D&!Q", 102.7, (108.8,))


def test_a_range_gives_a_ratio_against_each_end():
    item = next(item for item in items_of(REPORT) if (item.corner, item.pin) == (RANGE_CORNER, "Q"))
    assert item.ngspice == (277.6, 506.0)
    assert item.ratios == pytest.approx((545.2 / 277.6, 545.2 / 506))
    text = energyratio.render(items_of(REPORT), "report.json", "test")
    assert f"| {RANGE_CORNER} | Q | CLK | 1 | 20 ps, 1 fF | 545.2 | 277.6 to 506 | 1.96 to 1.08 | pass |" in text
    assert f"- {RANGE_CORNER}: 1.96 to 1.08" in text


def test_a_when_with_an_or_keeps_the_table_whole(tmp_path):
    path = edited(tmp_path, "when D&Q, is 106.4", "when D&Q|!D&!Q, is 106.4")
    text = energyratio.render(items_of(path), "report.json", "test")
    assert "| typ_3p30V_27C | CLK | CLK | D&Q\\|!D&!Q | 20 ps, 1 fF | 106.4 |" in text


def test_other_energy_units_are_taken_to_femtojoules(tmp_path):
    path = edited(tmp_path, "give 272.3 fJ", "give 0.2723 pJ")
    item = next(item for item in items_of(path) if (item.corner, item.pin) == ("typ_3p30V_27C", "Q"))
    assert item.ngspice == pytest.approx((272.3,))


# RATIO AND EXTREMES

@pytest.mark.parametrize("ours, ngspice, ratio, shown", [(400.0, 200.0, 2.0, "2.00"), (200.0, 400.0, 0.5, "0.50")])
def test_ratio_is_ours_over_signoffs(tmp_path, capsys, ours, ngspice, ratio, shown):
    path = clock_to_q_report(tmp_path, {corner: (ours, ngspice) for corner in CORNERS})
    assert all(item.ratios == pytest.approx((ratio,)) for item in items_of(path))
    code, out, _ = run(capsys, path, "--run", "test")
    assert code == 0
    assert all(f"- {corner}: {shown}" in out for corner in CORNERS)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_smallest_and_largest_clock_to_q_ratio_in_either_order(tmp_path, order):
    factors = [1 + 0.1 * number for number in range(len(CORNERS))]
    if order == "falling":
        factors.reverse()
    path = clock_to_q_report(tmp_path, {corner: (200.0 * factor, 200.0) for corner, factor in zip(CORNERS, factors)})
    low, high = energyratio.extremes(items_of(path))
    first, last = CORNERS[0], CORNERS[-1]
    assert low == (pytest.approx(min(factors)), first if order == "rising" else last)
    assert high == (pytest.approx(max(factors)), last if order == "rising" else first)


def test_extremes_count_both_ends_of_a_range():
    low, high = energyratio.extremes(items_of(REPORT))
    assert low == (pytest.approx(545.2 / 506), RANGE_CORNER)
    assert high == (pytest.approx(416.4 / 211.9), "slow_3p00V_125C")


# THE REPORT

def test_report_names_its_source_and_run(tmp_path, capsys):
    out_path = tmp_path / "clk_energy.md"
    code, out, err = run(capsys, REPORT, "--run", "signoff at 1234abc", "--out", out_path)
    assert code == 0 and not err
    assert out_path.read_text() == out
    lines = out.splitlines()
    assert lines[0].startswith("# ")
    assert lines[2].startswith(f"Written by ebhvdetgen.energyratio from {REPORT}")
    assert "`signoff run`" in lines[2] and "signoff at 1234abc" in lines[2]
    assert sum(line.startswith("| ") and " | Q | " in line for line in lines) == len(CORNERS)
    assert [line for line in lines if line.startswith("- ")] == [
        "- typ_3p30V_m40C: 1.89", "- typ_3p30V_27C: 1.92", f"- {RANGE_CORNER}: 1.96 to 1.08",
        "- slow_3p00V_m40C: 1.89", "- slow_3p00V_27C: 1.92", "- slow_3p00V_125C: 1.97"]
    assert lines[-1] == f"Over the corners it lies between 1.08 ({RANGE_CORNER}) and 1.97 (slow_3p00V_125C)."


def test_default_run_name_is_the_commit():
    assert energyratio.run_name().startswith(("signoff run at ", "signoff run (no git commit)"))


# FAILURES

def without(predicate):
    return lambda entries: [entry for entry in entries if not predicate(entry)]


def energy_of(corner, pin=None):
    def match(entry):
        parts = entry["name"].split("/")
        return parts[0] == CELL and parts[1] == corner and parts[2] == "energy" and pin in (None, parts[3])
    return match


EDITS = {
    "garbled ours": ("is 523.1 fJ", "is 52x3.1 fJ", "cannot read"),
    "garbled ngspice": ("give 272.3 fJ", "give 272,3 fJ", "cannot read"),
    "ours without unit": ("is 523.1 fJ", "is 523.1", "cannot read"),
    "ngspice without unit": ("give 272.3 fJ", "give 272.3", "cannot read"),
    "unknown unit": ("is 523.1 fJ", "is 523.1 fW", "unknown energy unit 'fW'"),
    "half a range": ("277.6 to 506 fJ", "277.6 to fJ", "cannot read"),
    "backward range": ("277.6 to 506 fJ", "506 to 277.6 fJ", "runs backwards"),
    "other wording": ("from CLK, when 1, is 523.1 fJ", "from CLK when 1 is 523.1 fJ", "cannot read"),
    "added clause": ("give 207.1 fJ beyond leakage and the load's CV2", "give 207.1 fJ beyond leakage and the "
                     "load's CV2 (x1.92, allowed 1.35)", "cannot read"),
    "zero ours": ("is 523.1 fJ", "is 0 fJ", "not positive"),
    "zero ngspice": ("give 272.3 fJ", "give 0.0 fJ", "not positive"),
    "negative ngspice": ("give 268.3 fJ", "give -268.3 fJ", "not positive"),
    "zero end of range": ("277.6 to 506 fJ", "0 to 506 fJ", "not positive"),
    "negative input pin": ("give 47.9 fJ", "give -47.9 fJ", "not positive"),
    "unknown corner": ("slow_3p00V_27C/energy/D", "fast_3p60V_27C/energy/D", "not in the limits"),
    "longer name": ("typ_3p30V_27C/energy/Q", "typ_3p30V_27C/energy/Q/1", "unexpected energy item name"),
}

CHANGES = {
    "corner without energy": (without(energy_of("slow_3p00V_27C")), "no energy item at slow_3p00V_27C"),
    "corner without Q": (without(energy_of("typ_3p30V_m40C", "Q")), "no energy item for Q at typ_3p30V_m40C"),
    "corner without D": (without(energy_of("slow_3p00V_125C", "D")), "no energy item for D at slow_3p00V_125C"),
    "item twice": (lambda entries: entries + [entries[4]], "appears twice"),
    "item without text": (lambda entries: entries[:4] + [{**entries[4], "text": None}] + entries[5:],
                          "no text or no status"),
    "only other cells": (without(lambda entry: entry["name"].startswith(CELL)), "no energy item at typ_3p30V_m40C"),
}


def assert_fails(capsys, tmp_path, path, message):
    out_path = tmp_path / "clk_energy.md"
    out_path.write_text("earlier report\n")
    code, out, err = run(capsys, path, "--run", "test", "--out", out_path)
    assert code == 1
    assert message in err
    assert out == ""
    assert out_path.read_text() == "earlier report\n"


@pytest.mark.parametrize("old, new, message", EDITS.values(), ids=EDITS.keys())
def test_a_bad_energy_item_fails(tmp_path, capsys, old, new, message):
    assert_fails(capsys, tmp_path, edited(tmp_path, old, new), message)


@pytest.mark.parametrize("change, message", CHANGES.values(), ids=CHANGES.keys())
def test_a_missing_or_doubled_item_fails(tmp_path, capsys, change, message):
    assert_fails(capsys, tmp_path, rewritten(tmp_path, change), message)


@pytest.mark.parametrize("name, text, message", [
    ("missing.json", None, "cannot read"),
    ("cut.json", REPORT.read_text()[:500], "not JSON"),
    ("list.json", "[]", "no checks"),
])
def test_an_unreadable_report_fails(tmp_path, capsys, name, text, message):
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    assert_fails(capsys, tmp_path, path, message)


@pytest.mark.parametrize("name, message", [("no_arcs.json", "no arcs check"), ("no_items.json", "has no items")])
def test_a_report_without_arcs_items_fails(tmp_path, capsys, name, message):
    assert_fails(capsys, tmp_path, CASES / name, message)
