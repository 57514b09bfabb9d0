import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from ebhvdetgen import blockinputs

BLOCK = "blocks/shiftreg16/shiftreg16.v"
MODELS = "verilog"
BENCH = ROOT / "tests" / "cases" / "block" / "shiftreg16_bench.v"
FAULT = ROOT / "tests" / "faults" / "shiftreg16_swap_d.patch"
EDGES = 40
BITS = 16
# A bit is compared from the edge that clocks it in, so the first 15 edges compare fewer than 16 bits.
COMPARISONS = sum(min(edge, BITS) for edge in range(1, EDGES + 1))
RESULT = re.compile(r"^shiftreg16 edges=(\d+) compared=(\d+) mismatches=(\d+) unknown=(\d+)$", re.MULTILINE)


def run(command, cwd):
    assert shutil.which(command[0]), f"{command[0]} is not on PATH"
    result = subprocess.run(command, capture_output=True, text=True, timeout=120, cwd=cwd)
    assert result.returncode == 0, f"{' '.join(command)} exited {result.returncode}:\n{result.stdout}{result.stderr}"
    return result.stdout


def simulate(root, work, bench=BENCH, netlist=None):
    """Shift the bench pattern through the block under root and return the bench's counts and log."""
    # Specify path delays are switched on, so q moves about 0.6 to 0.9 ns after clk as in the typical Liberty.
    # Icarus still ignores the timing checks, which is why the bench keeps sin away from the edges.
    run(["iverilog", "-g2012", "-gspecify", "-o", str(work / "bench.vvp"), "-y", str(root / MODELS), "-Y", ".v",
         str(bench), str(netlist or root / BLOCK)], cwd=work)
    log = run(["vvp", "-n", str(work / "bench.vvp")], cwd=work)
    found = RESULT.findall(log)
    assert len(found) == 1, f"no single result line from the bench:\n{log}"
    edges, compared, mismatches, unknown = map(int, found[0])
    return edges, compared, mismatches, unknown, log


def copy_block(tmp_path):
    copy = tmp_path / "copy"
    (copy / BLOCK).parent.mkdir(parents=True)
    shutil.copy(ROOT / BLOCK, copy / BLOCK)
    shutil.copytree(ROOT / MODELS, copy / MODELS)
    return copy


def test_intact_block_shifts_the_pattern(tmp_path):
    edges, compared, mismatches, unknown, log = simulate(ROOT, tmp_path)
    assert (edges, compared) == (EDGES, COMPARISONS), f"bench ran {edges} edges and {compared} comparisons:\n{log}"
    assert mismatches == 0 and unknown == 0, \
        f"shiftreg16 function FAILED: {mismatches} mismatches and {unknown} unknown of {compared} bits\n{log}"


def test_routed_block_shifts_the_pattern(tmp_path):
    # The instance counts of tests/test_block_netlist.py cannot see a swapped net; this run can.
    blockinputs.check()
    routed = ROOT / "build" / "block" / "6_final.v"
    assert routed.is_file(), f"{routed} not found; run make block first"
    edges, compared, mismatches, unknown, log = simulate(ROOT, tmp_path, netlist=routed)
    assert (edges, compared) == (EDGES, COMPARISONS), f"bench ran {edges} edges and {compared} comparisons:\n{log}"
    assert mismatches == 0 and unknown == 0, \
        f"routed shiftreg16 FAILED: {mismatches} mismatches and {unknown} unknown of {compared} bits\n{log}"


def test_swapped_d_fault_is_caught(tmp_path):
    copy = copy_block(tmp_path)
    run(["patch", "-p1", "--batch", "--input", str(FAULT)], cwd=copy)
    assert (copy / BLOCK).read_text() != (ROOT / BLOCK).read_text()

    edges, compared, mismatches, unknown, log = simulate(copy, tmp_path)
    assert (edges, compared) == (EDGES, COMPARISONS), f"bench ran {edges} edges and {compared} comparisons:\n{log}"
    assert mismatches > 0 and unknown > 0, f"the swapped D nets went unseen:\n{log}"


# A CHECK THAT CANNOT RUN

def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="iverilog is not on PATH"):
        simulate(ROOT, tmp_path)


def test_compile_error_fails(tmp_path):
    copy = copy_block(tmp_path)
    (copy / BLOCK).write_text((ROOT / BLOCK).read_text().replace("endmodule", ""))
    with pytest.raises(AssertionError, match="iverilog .* exited"):
        simulate(copy, tmp_path)


def test_bench_without_result_line_fails(tmp_path):
    silent = tmp_path / "silent_bench.v"
    silent.write_text("module silent_bench;\n  shiftreg16 dut (.clk(1'b0), .sin(1'b0), .q());\nendmodule\n")
    with pytest.raises(AssertionError, match="no single result line"):
        simulate(ROOT, tmp_path, bench=silent)
