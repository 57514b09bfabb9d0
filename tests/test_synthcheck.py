import shlex
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from ebhvdetgen import celltable, liberty, synthcheck

TYPICAL = ROOT / "lib" / "ebhv_typ_3p30V_27C.lib"
DONT_USE = "    dont_use : true;\n"


def rewritten(tmp_path):
    """The typical 27 C Liberty as the writer writes it today, with dont_use from the cell table."""
    library = liberty.load(TYPICAL)
    table = celltable.load()
    for cell in library.cells:
        cell.dont_use = table[cell.name].dont_use
    path = tmp_path / TYPICAL.name
    path.write_text(liberty.library_text(library))
    return path


def test_posedge_register_intact_maps_to_no_detff(tmp_path):
    cells = synthcheck.check(rewritten(tmp_path), tmp_path / "run")
    assert not any(name.startswith("ebhv_detff") for name in cells)
    assert cells == {"$_DFF_P_": 1}


@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("ebhv_*.lib")), ids=lambda path: path.stem)
def test_committed_liberty_maps_to_no_detff(tmp_path, path):
    assert synthcheck.check(path, tmp_path) == {"$_DFF_P_": 1}


def test_liberty_without_dont_use_maps_to_detff(tmp_path):
    text = rewritten(tmp_path).read_text()
    assert text.count(DONT_USE) == 1
    path = tmp_path / "without_dont_use.lib"
    path.write_text(text.replace(DONT_USE, ""))
    assert synthcheck.synthesise(path, tmp_path / "bare") == {"ebhv_detff_cfi_1": 1}
    with pytest.raises(synthcheck.SynthCheckError, match="posedge register mapped onto ebhv_detff_cfi_1"):
        synthcheck.check(path, tmp_path / "run")
    assert synthcheck.main([str(path), "--out", str(tmp_path / "out")]) == 1


# A CHECK THAT CANNOT RUN

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(synthcheck.SynthCheckError, match="Liberty file not found"):
        synthcheck.check(tmp_path / "ebhv_typ_3p30V_27C.lib", tmp_path / "run")
    assert synthcheck.main([str(tmp_path / "ebhv_typ_3p30V_27C.lib"), "--out", str(tmp_path / "out")]) == 1


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(synthcheck.SynthCheckError, match="yosys not found on PATH"):
        synthcheck.check(TYPICAL, tmp_path / "run")


def test_yosys_error_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(TYPICAL.read_text().replace("cell (ebhv_inv_1) {", "cell (ebhv_inv_1) {{", 1))
    with pytest.raises(synthcheck.SynthCheckError, match="yosys exited 1"):
        synthcheck.check(path, tmp_path / "run")


def test_library_that_loses_the_register_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(synthcheck, "synthesise", lambda lib, run_dir: {})
    with pytest.raises(synthcheck.SynthCheckError, match="no register was checked"):
        synthcheck.check(TYPICAL, tmp_path)


@pytest.mark.parametrize("text, message", [
    ("", "cannot read the statistics"),
    ('{"modules": {"\\\\reg1": {"num_cells": 1, "num_cells_by_type": {"$_DFF_P_": 1}}', "cannot read the statistics"),
    ('{"modules": {"\\\\other": {"num_cells": 0, "num_cells_by_type": {}}}}', "no module reg1"),
    ('{"modules": {"\\\\reg1": {"num_cells": 2, "num_cells_by_type": {"$_DFF_P_": 1}}}}', "cannot read the cell counts"),
    ('{"modules": {"\\\\reg1": {"num_cells": 1, "num_cells_by_type": {"$_DFF_P_": "1"}}}}', "cannot read the cell counts"),
    ('{"modules": {"\\\\reg1": {"num_cells_by_type": {"$_DFF_P_": 1}}}}', "cannot read the cell counts"),
    ("[1, 2]", "no module reg1"),
])
def test_garbled_statistics_fail(text, message):
    with pytest.raises(synthcheck.SynthCheckError, match=message):
        synthcheck.cells_used(text)


def test_statistics_read():
    text = '{"modules": {"\\\\reg1": {"num_cells": 3, "num_cells_by_type": {"ebhv_inv_1": 2, "$_DFF_P_": 1}}}}'
    assert synthcheck.cells_used(text) == {"ebhv_inv_1": 2, "$_DFF_P_": 1}


# PLANTED FAULT

def test_writer_without_dont_use_fault_is_caught(tmp_path):
    faults = {fault["name"]: fault for fault in tomllib.loads((ROOT / "signoff" / "ebhv.toml").read_text())["fault"]}
    fault = faults["liberty_no_dont_use"]
    copy = tmp_path / "copy"
    for folder in ("ebhvdetgen", "cells", "lib", "signoff", "tech", "tests/faults"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("conftest.py", "test_synthcheck.py"):
        shutil.copy(ROOT / "tests" / name, copy / "tests" / name)

    def intact_test():
        command = [sys.executable, *shlex.split(fault["command"])[1:]]
        return subprocess.run(command, cwd=copy, capture_output=True, text=True, timeout=300)

    clean = intact_test()
    assert clean.returncode == 0 and fault["says"] not in clean.stdout, clean.stdout + clean.stderr

    patched = subprocess.run(["patch", "-p1", "--batch", "--input", str(ROOT / fault["patch"])], cwd=copy,
                             capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert "dont_use : true" not in (copy / "ebhvdetgen" / "liberty.py").read_text()
    caught = intact_test()
    assert caught.returncode == 1 and fault["says"] in caught.stdout, caught.stdout + caught.stderr
