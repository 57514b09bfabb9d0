import csv
import re
import shutil
import subprocess

import pytest

from ebhvdetgen import spice
from ebhvdetgen.rules import ROOT

CONFIG = ROOT / "tests" / "cases" / "sizing" / "benches.toml"
MINIMUM = "tests/cases/sizing"
SLOW_COLD = "slow_3p00V_m40C"


def simulate(tmp_path, bench, corner, schematics="cells", config=CONFIG, meets=True):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path / f"{bench}-{corner}"
    done = subprocess.run(["signoff", "sim", str(config), bench, "--schematic", "--corner", corner,
                           "-D", f"schematics={schematics}", "--out", str(out), "-j", "1"],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)
    # signoff sim exits 1 when a row is missed or not measured
    assert done.returncode == (0 if meets else 1), done.stdout + done.stderr
    with open(out / "spec" / "values.csv") as handle:
        values = {row["row"]: float(row["value"]) for row in csv.DictReader(handle)}
    return values, out / "spec" / bench / corner, done.stdout


# WRITE RATIO
def test_minimum_sizing_loses_the_write(tmp_path):
    values, _, _ = simulate(tmp_path, "write", SLOW_COLD, schematics=MINIMUM, meets=False)
    assert values["write_cfi_margin"] < 0
    assert values["write_cfi_q"] > 2.5


def test_sized_cell_writes_with_margin(tmp_path):
    values, _, _ = simulate(tmp_path, "write", SLOW_COLD)
    assert values["write_cfi_margin"] >= 0.5
    assert values["write_cfi_q"] < 0.3


def test_missing_node_gives_no_figure(tmp_path):
    deck = tmp_path / "weakhigh.sp"
    deck.write_text((ROOT / "benches" / "detff_cfi_weakhigh.sp").read_text().replace('".a1"', '".a9"'))
    config = tmp_path / "benches.toml"
    config.write_text(CONFIG.read_text().replace('"benches/detff_cfi_weakhigh.sp"', f'"{deck}"'))
    values, _, text = simulate(tmp_path, "weakhigh", SLOW_COLD, config=config, meets=False)
    assert "weak_high_margin" not in values and "weak_high_restored" not in values
    assert "not measured" in text


# THRESHOLDS AGAINST A DC SWEEP
DC_DECK = """* switching thresholds of I1, I3 and I4 by DC sweeps, to compare with the weakhigh bench's ramps
.lib cornerMOShv.lib mos_tt
.include {cells}
.temp 27
VDD vdd 0 3.3
VCLK clk 0 3.3
VD d 0 0
X1 clk d q1 vdd 0 ebhv_detff_cfi_1
X2 clk d q2 vdd 0 ebhv_detff_cfi_1
VA x1.a1 0 0
VX x2.x 0 0
.control
dc VA 0 3.3 0.001
meas dc sweep_i1 find v(x1.a1) when v(x1.b1)=v(x1.a1)
dc VX 0 3.3 0.001
meas dc sweep_i3 find v(x2.x) when v(x2.fb)=v(x2.x)
meas dc sweep_i4 find v(x2.x) when v(q2)=v(x2.x)
.endc
.end
"""


def test_bench_thresholds_match_dc_sweeps(tmp_path):
    _, run_dir, _ = simulate(tmp_path, "weakhigh", "typ_3p30V_27C")
    log = (run_dir / "run.log").read_text()
    names = [f"vm_{name}_{way}" for name in ("i1", "i3", "i4") for way in ("up", "down")]
    crossings = spice.read_measures(log, names, where="weakhigh")
    bench = {f"vm_{name}": (crossings[f"vm_{name}_up"] + crossings[f"vm_{name}_down"]) / 2
             for name in ("i1", "i3", "i4")}
    text = DC_DECK.format(cells=run_dir / "cells.spice")
    swept = spice.read_measures(spice.run(text, tmp_path / "dc"), ["sweep_i1", "sweep_i3", "sweep_i4"])
    for name in ("i1", "i3", "i4"):
        assert abs(bench[f"vm_{name}"] - swept[f"sweep_{name}"]) < 0.01, name
    # I1 has two PMOS fingers and I3 one minimum pair, so a swap of the two would show
    assert bench["vm_i1"] - bench["vm_i3"] > 0.2
