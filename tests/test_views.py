import re

import pytest

from conftest import ROOT
from ebhvdetgen import build, celltable, characterise, datasheet, liberty, spice, verilog

CELLS = celltable.load()
CORNERS = spice.corners()
SETTINGS = characterise.settings()


@pytest.mark.parametrize("name", CELLS)
def test_committed_verilog_delays_come_from_the_committed_liberty(name):
    library = liberty.read(ROOT / "lib" / f"ebhv_{SETTINGS.verilog_corner}.lib")
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    found = re.findall(r"^    (\(.*\);)$", text, re.M)
    assert found == verilog.specify(library, name)


@pytest.mark.parametrize("name", CELLS)
def test_committed_datasheet_is_what_the_committed_liberty_gives(name, tmp_path):
    committed = (ROOT / "doc" / "cells" / f"{name}.md").read_text()
    run = re.search(r"characterisation run (.+?) and are read", committed)
    assert run, "the datasheet names no run"
    engine = build.engines(ROOT / "reports")[name]
    made = datasheet.write(CELLS[name], CORNERS, ROOT / "lib", ROOT / "lef" / f"{name}.lef", None, engine,
                           run.group(1), tmp_path, picture=False).read_text()
    picture = f"![{name} layout]({name}.png)\n\n"
    assert picture in committed and (ROOT / "doc" / "cells" / f"{name}.png").is_file()
    assert committed.replace(picture, "") == made


def test_every_corner_has_a_committed_liberty():
    assert sorted(p.name for p in (ROOT / "lib").glob("*.lib")) == sorted(f"ebhv_{c.name}.lib" for c in CORNERS)
