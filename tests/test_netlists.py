import re
import shutil

import pytest

from ebhvdetgen import cdl, celltable, rules

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


def test_every_cell_reads():
    table = rules.load()
    for cell in celltable.load().values():
        sub = cell.subckt(table)
        assert sub.ports == cell.pins
        for device in sub.devices:
            assert device.length_um == table["device.gate_length"]
            assert device.width_um >= table["device.min_width"]


def test_unknown_device_names_file_and_line(tmp_path):
    path = tmp_path / "bad.cdl"
    path.write_text(".SUBCKT ebhv_x A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    with pytest.raises(cdl.NetlistError, match=r"bad.cdl:2: unknown device 'sg13_lv_nmos'"):
        cdl.read(path, MODELS)


@pytest.mark.parametrize("line,message", [
    ("MN0 Y A VSS VSS sg13_hv_nmos w=1u", "needs w= and l="),
    ("MN0 Y A VSS sg13_hv_nmos w=1u l=0.45u", "drain, gate, source, bulk"),
    ("MN0 Y A VSS VSS sg13_hv_nmos w=1x l=0.45u", "cannot read length"),
    ("MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u m=2", "m= is not used"),
    ("R0 A Y 1k", "unknown element"),
])
def test_garbled_device_fails(tmp_path, line, message):
    path = tmp_path / "bad.cdl"
    path.write_text(f".SUBCKT ebhv_x A Y VDD VSS\n{line}\n.ENDS\n")
    with pytest.raises(cdl.NetlistError, match=message):
        cdl.read(path, MODELS)


def test_missing_ends_and_missing_file_fail(tmp_path):
    path = tmp_path / "open.cdl"
    path.write_text(".SUBCKT ebhv_x A Y VDD VSS\n")
    with pytest.raises(cdl.NetlistError, match="no .ENDS"):
        cdl.read(path, MODELS)
    with pytest.raises(cdl.NetlistError, match="not found"):
        cdl.read(tmp_path / "none.cdl", MODELS)


def copy_cells(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(celltable.TABLE.parent, folder, ignore=shutil.ignore_patterns("*.py", "__pycache__"))
    return folder


def test_pin_missing_from_table_names_file(tmp_path):
    folder = copy_cells(tmp_path)
    netlist = folder / "ebhv_inv_1.cdl"
    netlist.write_text(netlist.read_text().replace(".SUBCKT ebhv_inv_1 A Y VDD VSS", ".SUBCKT ebhv_inv_1 A B Y VDD VSS"))
    cells = celltable.load(folder / "cells.toml")
    with pytest.raises(celltable.CellTableError, match=r"ebhv_inv_1.cdl: pin B of ebhv_inv_1 is missing"):
        cells["ebhv_inv_1"].subckt(rules.load())


def test_fallback_without_reason_fails(tmp_path):
    folder = copy_cells(tmp_path)
    table = folder / "cells.toml"
    table.write_text(table.read_text().replace('reason = "lclayout draws transistor cells only; a tap has no transistor"\n', ""))
    with pytest.raises(celltable.CellTableError, match="written reason"):
        celltable.load(table)


def test_function_must_cover_outputs(tmp_path):
    folder = copy_cells(tmp_path)
    table = folder / "cells.toml"
    table.write_text(table.read_text().replace('function = { Y = "!A" }', "function = {}"))
    with pytest.raises(celltable.CellTableError, match="every output"):
        celltable.load(table)


def test_flipflop_carries_dont_use():
    assert {name: cell.dont_use for name, cell in celltable.load().items() if cell.kind == "flipflop"} == {
        "ebhv_detff_cfi_1": True}
    assert not celltable.load()["ebhv_inv_1"].dont_use


@pytest.mark.parametrize("line, message", [
    ("", "a double-edge flip-flop needs dont_use = true"),
    ("dont_use = false\n", "a double-edge flip-flop needs dont_use = true"),
    ('dont_use = "true"\n', "dont_use must be true or false"),
    ("dont_use = 1\n", "dont_use must be true or false"),
])
def test_flipflop_without_dont_use_fails(tmp_path, line, message):
    folder = copy_cells(tmp_path)
    table = folder / "cells.toml"
    text = table.read_text()
    table.write_text(re.sub(r"^dont_use = true.*\n", line, text, count=1, flags=re.M))
    assert table.read_text() != text
    with pytest.raises(celltable.CellTableError, match=f"ebhv_detff_cfi_1'?: {message}"):
        celltable.load(table)


def test_garbled_dont_use_on_another_kind_fails(tmp_path):
    folder = copy_cells(tmp_path)
    table = folder / "cells.toml"
    table.write_text(table.read_text().replace('function = { Y = "!A" }', 'function = { Y = "!A" }\ndont_use = "yes"'))
    with pytest.raises(celltable.CellTableError, match="ebhv_inv_1'?: dont_use must be true or false"):
        celltable.load(table)
    table.write_text(table.read_text().replace('dont_use = "yes"', "dont_use = true"))
    assert celltable.load(table)["ebhv_inv_1"].dont_use
