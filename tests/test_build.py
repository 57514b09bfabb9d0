import shutil

import pytest

from ebhvdetgen import build, celltable, cdl, kit, spice


def copy_cells(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(celltable.TABLE.parent, folder)
    return folder


def test_unknown_device_stops_before_any_view(tmp_path):
    folder = copy_cells(tmp_path)
    netlist = folder / "ebhv_tie_1.cdl"
    netlist.write_text(netlist.read_text().replace("MP1 HI LO VDD VDD sg13_hv_pmos", "MP1 HI LO VDD VDD sg13_lv_pmos"))
    out = tmp_path / "build"
    with pytest.raises(cdl.NetlistError, match=r"ebhv_tie_1.cdl:\d+: unknown device 'sg13_lv_pmos'"):
        build.build(out_dir=out, table=folder / "cells.toml")
    assert not (out / "lef").exists() and not (out / "verilog").exists() and not (out / "gds").exists()


def test_missing_kit_file_names_the_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(kit.KitError, match="nowhere/ihp-sg13g2: kit folder not found"):
        build.build(out_dir=tmp_path / "build")
    assert not (tmp_path / "build").exists()


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        build.build(out_dir=tmp_path / "build")


def test_publish_needs_every_view(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "ROOT", tmp_path)
    with pytest.raises(build.BuildError, match="nothing published"):
        build.publish(out_dir=tmp_path / "build")
    assert not (tmp_path / "lef").exists() and not (tmp_path / "verilog").exists()


def test_report_names_engine_and_quotes_error(tmp_path):
    results = [
        build.CellResult("ebhv_a_1", "lclayout", "lclayout exited 0 with its own LVS passing", tmp_path, 1.92, 5.04, 1.0),
        build.CellResult("ebhv_b_1", "klayout.db", "lclayout failed", tmp_path, 2.88, 5.04, 2.0,
                         lclayout_error="Graph has been disconnected by removal of reserved nodes", stale=True),
    ]
    build.write_report(results, tmp_path / "report.md", "a test run")
    text = (tmp_path / "report.md").read_text()
    assert "| ebhv_a_1 | lclayout |" in text
    assert "| ebhv_b_1 | klayout.db | lclayout failed (stale placement, retried without it) | 2.88 x 5.04 |" in text
    assert "Graph has been disconnected by removal of reserved nodes" in text


def test_cell_lclayout_cannot_route_ends_on_the_fallback(tmp_path):
    import tomllib

    from ebhvdetgen import lctech, rules
    from test_lclayout_engine import CASES, table_with

    case = tomllib.loads((CASES / "unroutable.toml").read_text())
    unroutable = rules.load(table_with(tmp_path, case["section"], case["line"]))
    tech = lctech.write_tech(unroutable, tmp_path / "unroutable_tech.py")
    folder = copy_cells(tmp_path)
    for placement in folder.glob("*.placement.json"):
        placement.unlink()
    cell = celltable.load(folder / "cells.toml")[case["cell"]]

    result = build.build_cell(cell, rules.load(), tmp_path / "build", tech_path=tech, cells_dir=folder)
    assert result.engine == "klayout.db" and result.why == "lclayout failed"
    assert "routing terminal" in result.lclayout_error
    assert result.gds.is_file()
    assert list(folder.glob("*.placement.json")) == []

    build.write_report([result], tmp_path / "report.md", "a test run")
    text = (tmp_path / "report.md").read_text()
    assert f"| {case['cell']} | klayout.db | lclayout failed |" in text
    assert "routing terminal" in text


def test_absent_lclayout_stops_the_build(tmp_path, monkeypatch):
    from ebhvdetgen import lclayout_engine

    monkeypatch.setattr(lclayout_engine, "executable", lambda: tmp_path / "bin" / "lclayout")
    with pytest.raises(build.BuildError, match=r"lclayout not found at .*bin/lclayout"):
        build.build(out_dir=tmp_path / "build")
    assert not (tmp_path / "build" / "gds").exists()


def test_lclayout_time_out_stops_the_build(tmp_path, monkeypatch):
    from ebhvdetgen import lclayout_engine, rules

    def timed_out(cell, table, run_dir, **_):
        return lclayout_engine.Outcome(False, None, "lclayout did not finish within 900 s", False,
                                       run_dir / "x.log", timed_out=True)

    monkeypatch.setattr(lclayout_engine, "run", timed_out)
    cell = celltable.load()["ebhv_inv_1"]
    with pytest.raises(build.BuildError, match="did not finish"):
        build.build_cell(cell, rules.load(), tmp_path / "build")
    assert not (tmp_path / "build" / "gds").exists()


def layer_digest(gds):
    import hashlib

    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    parts = []
    for index in sorted(layout.layer_indexes(), key=lambda i: str(layout.get_info(i))):
        region = db.Region(top.begin_shapes_rec(index)).merged()
        parts.append(f"{layout.get_info(index)}: " + " ".join(sorted(str(p) for p in region.each())))
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


@pytest.mark.parametrize("name", ["ebhv_tie_1", "ebhv_inv_4_probe"])
def test_lclayout_gives_the_same_layout_every_run(tmp_path, name):
    from pathlib import Path

    from ebhvdetgen import lclayout_engine, rules

    table = rules.load()
    if name in celltable.load():
        cell = celltable.load()[name]
    else:
        netlist = Path(__file__).parent / "cases" / "lclayout" / f"{name}.cdl"
        cell = celltable.Cell(name, "logic", ["A"], ["Y"], {"Y": "!A"}, "auto", "", netlist)
    placement = tmp_path / "placement.json"
    digests = []
    for run in range(3):
        outcome = lclayout_engine.run(cell, table, tmp_path / f"run{run}", placement, True)
        assert outcome.ok, outcome.error
        digests.append(layer_digest(outcome.gds))
    assert digests[0] == digests[1] == digests[2]


def test_failed_publish_leaves_no_partial_view(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "ROOT", tmp_path)
    out = tmp_path / "build"
    views = (("lef", "lef"), ("verilog", "v"), ("doc/cells", "md"), ("doc/cells", "png"))
    for name in ["lef/ebhv_site.lef", "layout_engines.md", "block/block_shiftreg16.md"] + \
            [f"lib/ebhv_{corner.name}.lib" for corner in spice.corners()] + \
            [f"{kind}/{cell}.{ext}" for cell in celltable.load() for kind, ext in views]:
        (out / name).parent.mkdir(parents=True, exist_ok=True)
        (out / name).write_text("built\n")
    (tmp_path / "verilog").mkdir()
    (tmp_path / "verilog" / "ebhv_tap_1.v.partial").mkdir()     # a folder in the way stops the copy
    with pytest.raises(OSError):
        build.publish(out_dir=out)
    left = sorted(p.name for p in tmp_path.rglob("*.partial") if p.is_file())
    assert left == [] and not (tmp_path / "lef" / "ebhv_site.lef").exists()


def test_engines_read_back_from_the_short_report(tmp_path):
    results = [build.CellResult("ebhv_a_1", "lclayout", "lclayout exited 0 with its own LVS passing", tmp_path,
                                1.92, 5.04, 1.0),
               build.CellResult("ebhv_b_1", "klayout.db", "pinned in the cell table: no transistor", tmp_path,
                                0.96, 5.04, 1.0)]
    build.write_report(results, tmp_path / "layout_engines.md", "a test run", short=True)
    assert build.engines(tmp_path) == {"ebhv_a_1": "lclayout", "ebhv_b_1": "klayout.db"}
    with pytest.raises(build.BuildError, match="not built"):
        build.engines(tmp_path / "elsewhere")
