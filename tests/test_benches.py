import csv
import re
import shutil
import subprocess

import pytest

from ebhvdetgen import spice
from ebhvdetgen.rules import ROOT

CONFIG = ROOT / "tests" / "cases" / "sizing" / "benches.toml"
MINIMUM = "tests/cases/sizing"
WIDE_I3 = "tests/cases/weakhigh"
SLOW_COLD = "slow_3p00V_m40C"


class Run:
    """One signoff sim started at once, so that the module's runs share the cores."""

    def __init__(self, folder, bench, corner, schematics="cells", config=CONFIG, meets=True, variants="variants"):
        if shutil.which("signoff") is None:
            pytest.fail("signoff is not on PATH")
        self.out, self.bench, self.corner, self.meets = folder / f"{bench}-{corner}", bench, corner, meets
        self.process = subprocess.Popen(["signoff", "sim", str(config), bench, "--schematic", "--corner", corner,
                                         "-D", f"schematics={schematics}", "-D", f"variants={variants}",
                                         "--out", str(self.out), "-j", "1"],
                                        cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.text = None

    def result(self):
        if self.text is None:
            self.text, _ = self.process.communicate(timeout=900)
        # signoff sim exits 1 when a row is missed or not measured
        assert self.process.returncode == (0 if self.meets else 1), self.text
        with open(self.out / "spec" / "values.csv") as handle:
            values = {row["row"]: float(row["value"]) for row in csv.DictReader(handle)}
        return values, self.out / "spec" / self.bench / self.corner, self.text


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    deck = folder / "weakhigh.sp"
    deck.write_text((ROOT / "benches" / "detff_cfi_weakhigh.sp").read_text().replace('".a1"', '".a9"'))
    garbled = folder / "benches.toml"
    garbled.write_text(CONFIG.read_text().replace('"benches/detff_cfi_weakhigh.sp"', f'"{deck}"'))
    started = {
        "minimum": Run(folder / "minimum", "write", SLOW_COLD, schematics=MINIMUM, meets=False),
        "sized": Run(folder / "sized", "write", SLOW_COLD),
        "missing_node": Run(folder / "missing_node", "weakhigh", SLOW_COLD, config=garbled, meets=False),
        "thresholds": Run(folder / "thresholds", "weakhigh", "typ_3p30V_27C"),
        "wide_i3": Run(folder / "wide_i3", "weakhigh", SLOW_COLD, variants=WIDE_I3, meets=False),
    }
    yield started
    for run in started.values():
        if run.process.poll() is None:
            run.process.kill()
            run.process.wait()


# WRITE RATIO
def test_minimum_sizing_loses_the_write(runs):
    values, _, _ = runs["minimum"].result()
    assert values["write_cfi_margin"] < 0
    assert values["write_cfi_q"] > 2.5


def test_sized_cell_writes_with_margin(runs):
    values, _, _ = runs["sized"].result()
    assert values["write_cfi_margin"] >= 0.5
    assert values["write_cfi_q"] < 0.3


def test_missing_node_gives_no_figure(runs):
    values, _, text = runs["missing_node"].result()
    assert "weak_high_margin" not in values and "weak_high_restored" not in values
    assert "not measured" in text


# DEGRADED HIGH ON THE VARIANT WITHOUT KEEPERS
def test_i3_threshold_near_the_degraded_high_misses_the_margin(runs):
    values, _, text = runs["wide_i3"].result()
    assert values["weak_high_margin"] < 0.5, text
    assert values["weak_high_restored"] < 0.15


# THRESHOLDS AGAINST A DC SWEEP
DC_DECK = """* switching thresholds of I1, I3 and I4 by DC sweeps, to compare with the weakhigh bench's ramps
.lib cornerMOShv.lib mos_tt
.include {cells}
.temp 27
VDD vdd 0 3.3
VCLK clk 0 3.3
VD d 0 0
X1 clk d q1 vdd 0 ebhv_detff_cfi_bare_1
X2 clk d q2 vdd 0 ebhv_detff_cfi_bare_1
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


def test_bench_thresholds_match_dc_sweeps(runs, tmp_path):
    _, run_dir, _ = runs["thresholds"].result()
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
