import pytest

from conftest import ROOT
from ebhvdetgen import characterise, constcheck, pulsecheck, spice
from ebhvdetgen.pulsecheck import Case, Level, PulsecheckError

CASES = ROOT / "tests" / "cases" / "pulsecheck"
LIBERTY = CASES / "ebhv_typ_3p30V_27C.lib"
SETTINGS = characterise.settings()
VDD = 3.3


def typical():
    return next(corner for corner in spice.corners() if corner.name == pulsecheck.CORNER)


def pwl_level(pairs, at):
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if t0 <= at <= t1:
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    raise AssertionError(f"{at} outside the waveform")


# LIBERTY VALUES

def test_reads_both_widths_of_the_clock_pin():
    assert pulsecheck.liberty_widths(LIBERTY) == {"high": 0.175, "low": 0.44}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("      min_pulse_width_low : 0.44;\n", ""), "no min_pulse_width_low"),
    (lambda text: text.replace("min_pulse_width_high : 0.175", "min_pulse_width_high : -0.175"), "not positive"),
    (lambda text: text.replace("pin (CLK)", "pin (CK)"), "has 0 pin"),
])
def test_a_missing_or_wrong_width_fails(change, message, tmp_path):
    path = tmp_path / LIBERTY.name
    path.write_text(change(LIBERTY.read_text()))
    with pytest.raises(PulsecheckError, match=message):
        pulsecheck.liberty_widths(path)


def test_check_fails_on_a_liberty_without_widths_without_running_ngspice(tmp_path):
    (tmp_path / LIBERTY.name).write_text(LIBERTY.read_text().replace("      min_pulse_width_high : 0.175;\n", ""))
    netlist = ROOT / "tests" / "cases" / "characterise" / "ebhv_detff_cfi_1.spice"
    code = pulsecheck.main(["--lib-dir", str(tmp_path), "--netlist", str(netlist), "--out", str(tmp_path / "out"),
                            "--workers", "1"])
    assert code == 1
    assert "| error |" in (tmp_path / "out" / "report.md").read_text()
    assert not (tmp_path / "out" / pulsecheck.CORNER).exists()


# WAVEFORMS

@pytest.mark.parametrize("level", pulsecheck.LEVELS)
@pytest.mark.parametrize("width, clock_slew", [(0.43, 0.05), (0.155, 1.0)])
def test_plan_puts_the_pulse_crossings_width_apart_after_the_write_and_the_d_move(level, width, clock_slew):
    run = pulsecheck.plan(level, 1, width, clock_slew, SETTINGS)
    clock = run["clk0"]
    assert clock == (1 if level == "high" else 0)
    low, high = (1 - clock) * VDD, clock * VDD
    pairs = [(run["tp0"], low), (run["tp1"], low + (high - low) * run["top1"]),
             (run["tp2"], low + (high - low) * run["top2"]), (run["tp3"], low)]
    ramp = clock_slew / SETTINGS.ramp_share
    assert [t for t, _ in pairs] == sorted(t for t, _ in pairs) and len({t for t, _ in pairs}) == 4
    assert pwl_level(pairs, run["tp0"] + ramp / 2) == pytest.approx(VDD / 2)
    assert pwl_level(pairs, run["tp0"] + ramp / 2 + width) == pytest.approx(VDD / 2)
    assert run["twrite"] + run["wramp"] < run["tdata"] - run["wramp"] / 2
    assert run["tp0"] == pytest.approx(run["tdata"] + run["wramp"] / 2 + SETTINGS.data_lead)
    assert run["tjudge"] == pytest.approx(run["tp3"] + SETTINGS.constraint_check)


def test_plan_agrees_with_the_characterisation_runs():
    pulse = characterise.Pulse("low", 0)
    clock_pairs, data_pairs, begin, judged = characterise.pulse_sources(pulse, 0.3, 1.0, SETTINGS, VDD)
    run = pulsecheck.plan("low", 0, 0.3, 1.0, SETTINGS)
    assert run["tp0"] == pytest.approx(begin) and run["tjudge"] == pytest.approx(judged)
    assert run["tdata"] == pytest.approx((data_pairs[1][0] + data_pairs[2][0]) / 2)


# JUDGING

@pytest.mark.parametrize("target, judged, stored", [(1, 2.971, True), (1, 2.969, False), (0, 0.329, True),
                                                    (0, 0.331, False)])
def test_stores_just_inside_and_just_outside_the_margin(target, judged, stored):
    values = {"q_start": target * VDD, "q_before": (1 - target) * VDD, "q_judged": judged}
    assert pulsecheck.stores(values, {"target": target}, VDD, SETTINGS) is stored


@pytest.mark.parametrize("start, before, message", [(0.0, 0.0, "Q starts at 0 V"),
                                                    (3.3, 3.3, "before the pulse at 3.3 V")])
def test_a_run_whose_first_edge_did_not_write_fails(start, before, message):
    values = {"q_start": start, "q_before": before, "q_judged": VDD}
    with pytest.raises(PulsecheckError, match=message):
        pulsecheck.stores(values, {"target": 1}, VDD, SETTINGS)


def level(at_width, at_short):
    return Level("high", pulsecheck.CORNER, [Case("high", value, 0.05, 0.155, 0.1085, stored, short)
                                             for value, stored, short in zip((0, 1), at_width, at_short)])


@pytest.mark.parametrize("at_width, at_short, problem", [
    ((True, True), (True, False), None),
    ((True, False), (True, False), "high_D1_slew0.05: does not store at the Liberty value 0.155 ns"),
    ((True, True), (True, True), "every case still stores short of the value"),
])
def test_a_level_passes_when_every_case_stores_and_the_worse_one_is_lost_short(at_width, at_short, problem):
    found = level(at_width, at_short)
    assert found.passed is (problem is None)
    if problem:
        assert problem in found.problems()[0]


# NGSPICE RUNS ON THE EXTRACTED NETLIST

@pytest.fixture(scope="module")
def netlist():
    assert constcheck.NETLIST.is_file(), f"{constcheck.NETLIST}: no extracted netlist"
    return constcheck.NETLIST


def test_ngspice_cell_stores_at_the_liberty_widths_and_loses_the_bit_30_percent_short(netlist, tmp_path):
    levels = pulsecheck.check([typical()], CASES, netlist, tmp_path / "out", workers=4)
    assert [result.level for result in levels] == ["high", "low"]
    for result in levels:
        assert result.passed, result.problems()
        assert all(case.at_width for case in result.cases)
        assert result.worse


def test_ngspice_width_30_percent_short_in_the_liberty_fails(netlist, tmp_path):
    (tmp_path / LIBERTY.name).write_text(LIBERTY.read_text().replace("min_pulse_width_low : 0.44",
                                                                     "min_pulse_width_low : 0.308"))
    result = pulsecheck.check([typical()], tmp_path, netlist, tmp_path / "out", workers=4, levels=("low",))[0]
    assert not result.passed
    assert "does not store at the Liberty value 0.308 ns" in result.problems()[0]


def test_ngspice_error_fails_the_case(tmp_path):
    bench = tmp_path / "broken.sp"
    bench.write_text(pulsecheck.BENCH.read_text().replace("ebhv_detff_cfi_1\n", "ebhv_nosuch_1\n", 1))
    netlist = ROOT / "tests" / "cases" / "characterise" / "ebhv_detff_cfi_1.spice"
    result = pulsecheck.check([typical()], CASES, netlist, tmp_path / "out", workers=4, bench=bench,
                              levels=("high",))[0]
    assert not result.passed and all("ngspice failed" in case.error for case in result.cases)
