import subprocess

import pytest

from ebhvdetgen import spice, weakhigh

HEADER = "* typ_3p30V_27C\n.lib cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=3.3\n"
BENCH = "* title line\n.param vdd={vdd} half=40n\nVDD vdd 0 {vdd}\n.end\n"


def test_deck_puts_header_and_both_netlists_before_the_bench(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "bench.sp").write_text(BENCH)
    text = weakhigh.deck(tmp_path / "header.spice", "cells.spice", "variant.spice", tmp_path / "bench.sp")
    lines = text.splitlines()
    assert lines[0] == "* title line"
    assert lines.index(".param vdd=3.3") < lines.index(".include cells.spice") < lines.index(".include variant.spice")
    assert ".param half=40n" in lines and "VDD vdd 0 {vdd}" in lines
    assert "vdd={vdd}" not in text


def test_deck_needs_the_corner_vdd(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER.replace(".param vdd=3.3\n", ""))
    (tmp_path / "bench.sp").write_text(BENCH)
    with pytest.raises(weakhigh.WeakHighError, match="no .param vdd"):
        weakhigh.deck(tmp_path / "header.spice", "cells.spice", "variant.spice", tmp_path / "bench.sp")


def test_figures_read_and_a_missing_or_garbled_one_fails():
    assert weakhigh.figures("cfi_margin_v = 0.541\ncfi_restored_v = 2e-07\n") == {
        "cfi_margin_v": 0.541, "cfi_restored_v": 2e-07}
    with pytest.raises(spice.SpiceError, match="cfi_restored_v is missing"):
        weakhigh.figures("cfi_margin_v = 0.541\n")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        weakhigh.figures("cfi_margin_v = 0.5.41\ncfi_restored_v = 2e-07\n")
    with pytest.raises(spice.SpiceError, match="printed 2 times"):
        weakhigh.figures("cfi_margin_v = 0.5\ncfi_margin_v = 0.6\ncfi_restored_v = 2e-07\n")


def test_outside_signoff_the_command_fails(monkeypatch, capsys):
    for name in weakhigh.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert weakhigh.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_failed_or_empty_extraction_fails(tmp_path, monkeypatch):
    def failed(*args, **kwargs):
        return subprocess.CompletedProcess(args, 1, "", "no such configuration")

    monkeypatch.setattr(weakhigh.subprocess, "run", failed)
    with pytest.raises(weakhigh.WeakHighError, match="failed"):
        weakhigh.extract_variant(tmp_path, tmp_path)

    def wrong_cell(*args, **kwargs):
        built = tmp_path / "build" / "extracted" / f"{weakhigh.VARIANT}.spice"
        built.write_text(".subckt ebhv_detff_cfi_1 CLK D Q VDD VSS\n.ends\n")
        return subprocess.CompletedProcess(args, 0, "", "")

    monkeypatch.setattr(weakhigh.subprocess, "run", wrong_cell)
    with pytest.raises(weakhigh.WeakHighError, match=f"no .subckt {weakhigh.VARIANT}"):
        weakhigh.extract_variant(tmp_path, tmp_path)
