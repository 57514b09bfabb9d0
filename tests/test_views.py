import re

import pytest

from conftest import ROOT
from ebhvdetgen import build, celltable, characterise, datasheet, liberty, spice, verilog

CELLS = celltable.load()
CORNERS = spice.corners()
SETTINGS = characterise.settings()


def committed_library(corner):
    return liberty.read(ROOT / "lib" / f"ebhv_{corner}.lib")


# A cell that is in the cell table but has not been characterised and published yet fails here with the
# files it lacks, rather than with the reader's error on the first of them.
def require_published(name, paths, corners):
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
    for corner in corners:
        path = ROOT / "lib" / f"ebhv_{corner}.lib"
        if path.is_file() and name not in [group.args[0] for group in liberty.read(path).children("cell")]:
            missing.append(f"cell {name} in {path.relative_to(ROOT)}")
    assert not missing, f"{name} is in the cell table but not published: no {', no '.join(missing)}"


@pytest.mark.parametrize("name", CELLS)
def test_committed_verilog_is_what_the_committed_liberty_gives(name):
    path = ROOT / "verilog" / f"{name}.v"
    require_published(name, [path], [SETTINGS.verilog_corner])
    library = committed_library(SETTINGS.verilog_corner)
    lines = verilog.specify(library, name)
    assert path.read_text() == verilog.module_text(CELLS[name], lines, SETTINGS.verilog_corner,
                                                   verilog.pulse_widths(library, name))


@pytest.mark.parametrize("name", CELLS)
def test_committed_datasheet_is_what_the_committed_liberty_gives(name, tmp_path):
    folder = ROOT / "doc" / "cells"
    require_published(name, [folder / f"{name}.md", folder / f"{name}.png", ROOT / "lef" / f"{name}.lef"],
                      [corner.name for corner in CORNERS])
    engines = build.engines(ROOT / "reports")
    assert name in engines, f"{name} is in the cell table but not in reports/layout_engines.md"

    committed = (folder / f"{name}.md").read_text()
    run = re.search(r"characterisation run (.+?) and are read", committed)
    assert run, "the datasheet names no run"
    made = datasheet.write(CELLS[name], CORNERS, ROOT / "lib", ROOT / "lef" / f"{name}.lef", None, engines[name],
                           run.group(1), tmp_path, picture=False).read_text()
    picture = f"![{name} layout]({name}.png)\n\n"
    assert picture in committed
    assert committed.replace(picture, "") == made


def test_every_corner_has_a_committed_liberty():
    assert sorted(p.name for p in (ROOT / "lib").glob("*.lib")) == sorted(f"ebhv_{c.name}.lib" for c in CORNERS)
