import re

import pytest

from conftest import ROOT
from ebhvdetgen import power, spice

BENCH = power.BENCH
NETLIST = ROOT / "build" / "extracted" / "ebhv_detff_cfi_1.spice"


def deck(max_step=None):
    """The power bench at typ_3p30V_27C on the extracted netlist, as signoff would wrap it."""
    text = BENCH.read_text()
    lines = text.splitlines()
    body = "\n".join(lines[1:]).replace(".param vdd={vdd}", ".param vdd=3.3")
    if max_step:
        body, count = re.subn(r"^tran 0\.5n \$&stop 0 0\.5n$", f"tran {max_step} $&stop 0 {max_step}", body, flags=re.M)
        assert count == 1
    return "\n".join([lines[0], ".lib cornerMOShv.lib mos_tt", f'.include "{NETLIST}"', ".temp 27", body]) + "\n"


def test_bench_sits_on_the_liberty_points_the_prediction_reads():
    text = BENCH.read_text()
    assert f"clk_slew={power.CLOCK_SLEW * 1000:g}p" in text.replace("0.08n", "80p")
    assert f"d_slew={power.DATA_SLEW * 1000:g}p" in text.replace("0.3n", "300p")
    assert f"load={power.LOAD * 1000:g}f" in text


def test_bench_power_against_a_run_at_a_finer_step(tmp_path):
    # A second simulation with 0.2 ns between edges in place of 0.5 ns; the two agreed within 0.5 %.
    found = {}
    for name, step in (("bench", None), ("fine", "0.2n")):
        spice.run(deck(step), tmp_path / name, timeout=300)
        found[name] = power.read_figures(tmp_path / name / "power.txt")
    for figure in ("power_1mhz_uw", "power_10mhz_uw"):
        assert found["bench"][figure] == pytest.approx(found["fine"][figure], rel=0.02)
    assert found["bench"]["power_10mhz_uw"] > found["bench"]["power_1mhz_uw"]
