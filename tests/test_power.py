import io

import pytest

from ebhvdetgen import characterise, liberty, power, spice

SETTINGS = characterise.settings()
CORNER = spice.Corner("typ_3p30V_27C", "tt", 3.3, 27)
CLOCK_SLEW, DATA_SLEW, LOAD = 0.08, 0.3, 0.005
FIGURES = {"power_1mhz_uw": 2.0, "power_10mhz_uw": 8.0, "clk_slew_ps": 80, "d_slew_ps": 300, "load_ff": 5,
           "slow_ns": 1000, "fast_ns": 100}


def grid(value, rows, columns):
    return [[value] * columns for _ in range(rows)]


def flipflop(q_rise=0.06, q_fall=0.25, idle_rise=-0.006, idle_fall=0.11, data_rise=-0.005, data_fall=0.12,
             leakage=None):
    """A flip-flop cell whose every energy table holds one value, so that the point read does not matter."""
    clock_slews, data_slews = list(SETTINGS.clock_slews), list(SETTINGS.constraint_slews)
    loads = list(SETTINGS.loads)

    def pin_table(template, index, value):
        return liberty.Table(template, index, None, [[value] * len(index)])

    clock = liberty.Pin("CLK", "input", clock=True, capacitance=0.01, power=[
        liberty.Power("", {"rise_power": pin_table(characterise.CLOCK_PIN_TEMPLATE, clock_slews, idle_rise),
                           "fall_power": pin_table(characterise.CLOCK_PIN_TEMPLATE, clock_slews, idle_fall)},
                      when="D&Q"),
        liberty.Power("", {"rise_power": pin_table(characterise.CLOCK_PIN_TEMPLATE, clock_slews, 1.0),
                           "fall_power": pin_table(characterise.CLOCK_PIN_TEMPLATE, clock_slews, 1.0)},
                      when="!D&!Q")])
    data = liberty.Pin("D", "input", capacitance=0.005, power=[
        liberty.Power("", {"rise_power": pin_table(characterise.DATA_PIN_TEMPLATE, data_slews, data_rise),
                           "fall_power": pin_table(characterise.DATA_PIN_TEMPLATE, data_slews, 2.0)}, when="!CLK"),
        liberty.Power("", {"rise_power": pin_table(characterise.DATA_PIN_TEMPLATE, data_slews, 2.0),
                           "fall_power": pin_table(characterise.DATA_PIN_TEMPLATE, data_slews, data_fall)},
                      when="CLK")])
    def clock_table(value):
        return liberty.Table(characterise.CLOCK_ENERGY_TEMPLATE, clock_slews, loads, grid(value, 5, 5))

    # The bench's Q rises at a rising CLK edge and falls at a falling one; the other entries must stay unread.
    output = liberty.Pin("Q", "output", function="IQ", power=[
        liberty.Power("CLK", {"rise_power": clock_table(q_rise), "fall_power": clock_table(3.0)}, when="CLK"),
        liberty.Power("CLK", {"rise_power": clock_table(3.0), "fall_power": clock_table(q_fall)}, when="!CLK")])
    states = leakage or {state: 1000.0 * (1 + number) for number, state in enumerate(
        (c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1))}
    whens = [(f"{'' if c else '!'}CLK&{'' if d else '!'}D&{'' if q else '!'}Q", value)
             for (c, d, q), value in states.items()]
    cell = liberty.Cell("ebhv_detff_cfi_1", 40.0, 1000.0, states=whens, pins=[clock, data, output],
                        ff={"next_state": "D", "clocked_on": "CLK", "clocked_on_also": "!CLK"}, dont_use=True)
    return liberty.Library("ebhv_typ_3p30V_27C", CORNER, {"delay_pct": 50, "slew_low_pct": 20, "slew_high_pct": 80},
                           characterise.templates(SETTINGS), [cell])


def write(tmp_path, library=None, text=None):
    path = tmp_path / "ebhv_typ_3p30V_27C.lib"
    path.write_text(text if text is not None else liberty.library_text(library or flipflop()))
    return path


def bench_output(tmp_path, figures=FIGURES, extra=""):
    (tmp_path / "power.txt").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()) + extra)
    return tmp_path


# PREDICTION IN CLOSED FORM

def test_prediction_adds_every_edge_of_a_data_period_and_the_leakage_of_its_states(tmp_path):
    found = power.energies(write(tmp_path), CLOCK_SLEW, DATA_SLEW, LOAD)
    edges_pj = 0.06 + 0.25 - 0.006 + 0.11 - 0.005 + 0.12 + 0.005 * 3.3 ** 2
    # States in counting order CLK, D, Q draw 1000 pW times one more than their number.
    leakage_pw = 1000 * (1 * 0.125 + 3 * 0.125 + 8 * 0.375 + 4 * 0.25 + 6 * 0.125)
    assert found.per_period() == pytest.approx(edges_pj)
    assert found.leakage() == pytest.approx(leakage_pw)
    # 10 MHz: one data period is 200 ns
    assert found.power_uw(10) == pytest.approx(edges_pj * 1e-12 / 200e-9 * 1e6 + leakage_pw * 1e-6)
    assert found.power_uw(1) == pytest.approx(edges_pj * 1e-12 / 2e-6 * 1e6 + leakage_pw * 1e-6)
    assert found.cycle_pj(10) == pytest.approx(found.power_uw(10) * 1e-6 * 100e-9 / 1e-12)


def test_state_shares_fill_the_data_period():
    assert sum(share for _, share in power.STATES) == pytest.approx(1.0)


def test_rise_and_fall_are_read_from_their_own_tables(tmp_path):
    found = power.energies(write(tmp_path, flipflop(q_rise=0.3, q_fall=0.01)), CLOCK_SLEW, DATA_SLEW, LOAD)
    assert (found.q_rise, found.q_fall) == (pytest.approx(0.3), pytest.approx(0.01))
    assert (found.clock_rise_idle, found.clock_fall_idle) == (pytest.approx(-0.006), pytest.approx(0.11))
    assert (found.data_rise, found.data_fall) == (pytest.approx(-0.005), pytest.approx(0.12))


# COMPARISON

@pytest.mark.parametrize("slow, fast, expected", [(2.0, 5.0, 60.0), (5.0, 2.0, 60.0)])
def test_error_is_the_larger_of_both_clock_rates(slow, fast, expected):
    comparison = power.Comparison({1: slow, 10: fast}, {1: 2.0 * 0.9, 10: 2.0 * 0.9})
    # 1.8 against 5 is 64 % short; against 2 it is 10 % short
    assert comparison.error_pct() == pytest.approx(64.0)
    assert comparison.ratio(1) == pytest.approx(1.8 / slow)


def test_prediction_just_past_the_row_shows_above_it():
    comparison = power.Comparison({1: 1.0, 10: 1.0}, {1: 1.151, 10: 0.9})
    assert comparison.error_pct() == pytest.approx(15.1) and comparison.error_pct() > 15


def test_post_prints_the_figures(tmp_path):
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    write(lib_dir)
    run = bench_output(tmp_path)
    out = io.StringIO()
    comparison = power.post(run, "typ_3p30V_27C", lib_dir, out)
    lines = out.getvalue().splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["ratio_1mhz", "ratio_10mhz", "prediction_error_pct"]
    assert float(lines[2].split(" = ")[1]) == pytest.approx(comparison.error_pct(), rel=1e-5)


# INPUTS THAT MUST FAIL

def test_missing_bench_output_fails(tmp_path):
    with pytest.raises(power.PowerError, match="bench output not found"):
        power.read_figures(tmp_path / "power.txt")


@pytest.mark.parametrize("extra, message", [
    ("garbage line\n", "cannot read 'garbage line'"),
    ("power_1mhz_uw = 3\n", "power_1mhz_uw given twice"),
    ("other_uw = 3\n", "cannot read"),
])
def test_garbled_bench_output_fails(tmp_path, extra, message):
    with pytest.raises(power.PowerError, match=message):
        power.read_figures(bench_output(tmp_path, extra=extra) / "power.txt")


def test_bench_output_without_a_figure_or_with_a_bad_value_fails(tmp_path):
    figures = dict(FIGURES)
    del figures["power_10mhz_uw"]
    with pytest.raises(power.PowerError, match="no power_10mhz_uw"):
        power.read_figures(bench_output(tmp_path, figures) / "power.txt")
    with pytest.raises(power.PowerError, match="not a supply power"):
        power.read_figures(bench_output(tmp_path, dict(FIGURES, power_1mhz_uw=-1.0)) / "power.txt")
    with pytest.raises(power.PowerError, match="is not a number"):
        power.read_figures(bench_output(tmp_path, dict(FIGURES, load_ff="five")) / "power.txt")
    with pytest.raises(power.PowerError, match="clock periods"):
        power.read_figures(bench_output(tmp_path, dict(FIGURES, fast_ns=50)) / "power.txt")


def test_bench_off_the_liberty_index_fails(tmp_path):
    with pytest.raises(power.PowerError, match="0.1 is no index point"):
        power.energies(write(tmp_path), 0.1, DATA_SLEW, LOAD)


def test_liberty_without_an_input_pin_group_fails(tmp_path):
    library = flipflop()
    library.cells[0].pins[0].power = library.cells[0].pins[0].power[1:]
    with pytest.raises(power.PowerError, match="0 internal_power groups with related_pin '' and when 'D&Q'"):
        power.energies(write(tmp_path, library), CLOCK_SLEW, DATA_SLEW, LOAD)


def test_liberty_without_a_state_or_with_a_garbled_when_fails(tmp_path):
    text = liberty.library_text(flipflop())
    with pytest.raises(power.PowerError, match="no leakage_power for state"):
        power.energies(write(tmp_path, text=text.replace('when : "CLK&D&Q";', 'when : "CLK&D&!Q";', 1)
                             .replace('when : "CLK&D&!Q";', 'when : "!CLK&!D&!Q";', 1)), CLOCK_SLEW, DATA_SLEW, LOAD)
    with pytest.raises(power.PowerError, match="cannot read when"):
        power.energies(write(tmp_path, text=text.replace('when : "CLK&D&Q";', 'when : "CLK&D&QQ";')),
                       CLOCK_SLEW, DATA_SLEW, LOAD)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(power.PowerError, match="not found"):
        power.energies(tmp_path / "none.lib", CLOCK_SLEW, DATA_SLEW, LOAD)


def test_post_without_a_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert power.main([]) == 2
